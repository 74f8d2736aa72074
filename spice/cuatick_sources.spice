.subckt cuatick_sources VDD PBIAS PCAS OUT1 OUT2

* mirror devices, 32 um2 each for 1% matching
xm1 MID1 PBIAS VDD VDD sg13_lv_pmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 MID2 PBIAS VDD VDD sg13_lv_pmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascodes, weak inversion for a low saturation voltage
xc1 OUT1 PCAS MID1 VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 OUT2 PCAS MID2 VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
