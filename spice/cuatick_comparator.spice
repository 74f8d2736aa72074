.subckt cuatick_comparator VDD VSS EN PBIASC INP INN COMP

* tail, two bias units for 100 nA
xtail1 tail PBIASC VDD VDD sg13_lv_pmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtail2 tail PBIASC VDD VDD sg13_lv_pmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, weak inversion at 50 nA each, one shared well
xm1 mirror INN tail tail sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 stage1 INP tail tail sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first stage loads, half mirror and half diode, small units for low node capacitance
* The diode half holds stage1 near its trip level with a gain of about 1.6, so the
* slow ramp finds both stages already positioned and the miller load of xm5 stays small.
xm3a mirror mirror VSS VSS sg13_lv_nmos w=0.22u l=0.25u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xm3b mirror mirror VSS VSS sg13_lv_nmos w=0.22u l=0.25u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xm4a stage1 mirror VSS VSS sg13_lv_nmos w=0.22u l=0.25u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xm4b stage1 stage1 VSS VSS sg13_lv_nmos w=0.22u l=0.25u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u

* second stage
* Two load units match the 60 nA of xm6 once drain bias has raised their current.
xm5a stage2 stage1 VSS VSS sg13_lv_nmos w=0.22u l=0.25u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xm5b stage2 stage1 VSS VSS sg13_lv_nmos w=0.22u l=0.25u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
* xm6 keeps the w/l of the bias unit at a sixteenth of its gate area. It drops into
* triode whenever stage2 goes high, and two full units there kicked PBIAS by about
* 20 mV in the comparator bench, which would also move the source pair currents.
xm6 stage2 PBIASC VDD VDD sg13_lv_pmos w=0.25u l=8u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* output inverter with long-channel legs
* stage2 crosses the threshold slowly, so the long devices cap the crossover current
* at about 0.3 uA while the short gates keep the load on stage2 small.
xinv_n drive stage2 leg_n VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleg_n leg_n EN VSS VSS sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinv_p drive stage2 leg_p VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xleg_p leg_p VSS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* disable, en low opens leg_n and pulls drive high, so comp is low
xoff drive EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* comp buffer, restores 12 ns edges for the phase block
xbuf_n COMP drive VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbuf_p COMP drive VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends cuatick_comparator
