.subckt cuatick_sources VDD PBIAS PCAS OUT1 OUT2

* mirror devices, two 1u/16u units in series each, 32 um2 for 1% matching
* The halves of the two sources are drawn in the order A B B A, and the bias diode is built
* from the same units, so every ratio on PBIAS comes from one unit.
xm1a MID1A PBIAS VDD VDD sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1b MID1 PBIAS MID1A VDD sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2a MID2A PBIAS VDD VDD sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2b MID2 PBIAS MID2A VDD sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascodes, weak inversion for a low saturation voltage
xc1 OUT1 PCAS MID1 VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 OUT2 PCAS MID2 VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
