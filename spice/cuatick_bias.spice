.subckt cuatick_bias VDD VSS EN PBIAS PCAS PBIASC

* beta multiplier
* left mirror, 1/207 of the unit, about 9 nA
xmp1 NBIAS PBIAS VDD VDD sg13_lv_pmos w=0.3u l=62u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pbias diode, about 39 nA, sets the slow pole on pbias
xmp2 PBIAS PBIAS VDD VDD sg13_lv_pmos w=0.5u l=22.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak inversion pair, 32 to 1 in width
xmn1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 PBIAS NBIAS DEGEN VSS sg13_lv_nmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* about 2.6 MOhm of rppd, the same material as the timing resistor
xr1 DEGEN RLOW VSS rppd w=0.5u l=5070u
* off switch under the resistor, the stack cuts leakage
xmne3 RLOW EN VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode bias
* sink, about 8 nA
xmn3 PCAS NBIAS VSS VSS sg13_lv_nmos w=0.35u l=8u as=0.119p ad=0.119p ps=1.38u pd=1.38u
* long diode, one cascode vsg plus about 0.3 V
xmb PCAS PCAS CASTOP VDD sg13_lv_pmos w=0.15u l=160u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpe2 CASTOP START VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pcas is held at vss until the start-up pulse ends, so it rises from below and never starves the mirror.
xmne2 PCAS START VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* start-up
* precharge while en is low, small to limit charge injection
xmx START EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* injects from pbias into nbias
xms PBIAS START INJECT VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmse INJECT EN NBIAS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the detector discharges start once nbias runs and then carries no current.
* its length sets the pulse, long enough for slow and short enough to avoid overshoot at fast.
xmd START NBIAS VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* comparator bias branch
* six sink units of the nbias diode, about 54 nA into one pbiasc diode unit
xmnc1 PBIASC NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnc2 PBIASC NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnc3 PBIASC NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnc4 PBIASC NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnc5 PBIASC NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnc6 PBIASC NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc PBIASC PBIASC VDD VDD sg13_lv_pmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* disable
xmpe1 PBIAS EN VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpe4 PBIASC EN VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
