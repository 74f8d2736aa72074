.subckt cuatick_caps C1 C2 VSS

* 25.12 um square units of 0.95 pF, drawn ABBA / BAAB
xa1 C1 VSS cap_cmim w=25.12u l=25.12u
xa2 C1 VSS cap_cmim w=25.12u l=25.12u
xa3 C1 VSS cap_cmim w=25.12u l=25.12u
xa4 C1 VSS cap_cmim w=25.12u l=25.12u
xb1 C2 VSS cap_cmim w=25.12u l=25.12u
xb2 C2 VSS cap_cmim w=25.12u l=25.12u
xb3 C2 VSS cap_cmim w=25.12u l=25.12u
xb4 C2 VSS cap_cmim w=25.12u l=25.12u

.ends cuatick_caps
