.subckt cuatick_switches V1 V2 C1 C2 RT S1 S2 S3 S4 S5 S6 VSS

* halo implants make minimum length the lowest-leakage choice here
* the stack halves leakage again, 8 pA at tt and 70 C
* S1 to S4 identical: 12 kOhm at ss, 1.08 V, 0 C
xs1a V1 S1 s1m VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs1b s1m S1 C1 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs2a V2 S2 s2m VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs2b s2m S2 C2 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs3a V1 S3 s3m VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs3b s3m S3 RT VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs4a V2 S4 s4m VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs4b s4m S4 RT VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* discharge, 17 kOhm at slow, so Ron*C stays near 65 ns
xs5a C1 S5 s5m VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5b s5m S5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6a C2 S6 s6m VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6b s6m S6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends cuatick_switches
