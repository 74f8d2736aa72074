.subckt cuatick_bias VDD VSS EN PBIAS PCAS PBIASC

* beta multiplier
* core mirror, three units to two
xmp1 PMIRROR PMIRROR VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 PMIRROR PMIRROR VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp3 PMIRROR PMIRROR VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp4 NBIAS PMIRROR VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp5 NBIAS PMIRROR VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nbias diode, the unit of every nmos ratio
xmn1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sixteen units against one, weak inversion
xmk1 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk2 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk3 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk4 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk5 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk6 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk7 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk8 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk9 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk10 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk11 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk12 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk13 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk14 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk15 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk16 PMIRROR NBIAS DEGEN VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 27 segments of 0.5u/362u rppd, the timing resistor's material, about 5 MOhm
xr1 DEGEN r1 VSS rppd w=0.5u l=362u
xr2 r1 r2 VSS rppd w=0.5u l=362u
xr3 r2 r3 VSS rppd w=0.5u l=362u
xr4 r3 r4 VSS rppd w=0.5u l=362u
xr5 r4 r5 VSS rppd w=0.5u l=362u
xr6 r5 r6 VSS rppd w=0.5u l=362u
xr7 r6 r7 VSS rppd w=0.5u l=362u
xr8 r7 r8 VSS rppd w=0.5u l=362u
xr9 r8 r9 VSS rppd w=0.5u l=362u
xr10 r9 r10 VSS rppd w=0.5u l=362u
xr11 r10 r11 VSS rppd w=0.5u l=362u
xr12 r11 r12 VSS rppd w=0.5u l=362u
xr13 r12 r13 VSS rppd w=0.5u l=362u
xr14 r13 r14 VSS rppd w=0.5u l=362u
xr15 r14 r15 VSS rppd w=0.5u l=362u
xr16 r15 r16 VSS rppd w=0.5u l=362u
xr17 r16 r17 VSS rppd w=0.5u l=362u
xr18 r17 r18 VSS rppd w=0.5u l=362u
xr19 r18 r19 VSS rppd w=0.5u l=362u
xr20 r19 r20 VSS rppd w=0.5u l=362u
xr21 r20 r21 VSS rppd w=0.5u l=362u
xr22 r21 r22 VSS rppd w=0.5u l=362u
xr23 r22 r23 VSS rppd w=0.5u l=362u
xr24 r23 r24 VSS rppd w=0.5u l=362u
xr25 r24 r25 VSS rppd w=0.5u l=362u
xr26 r25 r26 VSS rppd w=0.5u l=362u
xr27 r26 RLOW VSS rppd w=0.5u l=362u
* off switch under the resistor
xmne3 RLOW EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* source bias
* two sink units into four source units in series, so a source of two such units carries four sink units' current
xmb1 SINK NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2 SINK NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the switch keeps the sinks from drawing on the pull-up while EN is low
xmne4 PBIAS EN SINK VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd1 DIODE1 PBIAS VDD VDD sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2 DIODE2 PBIAS DIODE1 VDD sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd3 DIODE3 PBIAS DIODE2 VDD sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd4 PBIAS PBIAS DIODE3 VDD sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode bias
* two sink units in series, about half a unit's current
xmc1 PCAS NBIAS CASMID VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2 CASMID NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long diode, one cascode vsg plus about 0.3 V
xmcd PCAS PCAS CASTOP VDD sg13_lv_pmos w=0.15u l=160u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpe2 CASTOP START VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pcas is held at vss until the start-up pulse ends, so it rises from below and never starves the mirror.
xmne2 PCAS START VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* start-up
* START is precharged while EN is low and lifted with the supply through the capacitor,
* so the reference also starts when the supply rises with EN already high.
xcs START VDD cap_cmim w=8u l=8u
xmx START EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* The injector pulls pmirror into the top of the resistor, which bounds its current, so the
* reference starts without overshoot. Minimum length leaks least under the halo implants,
* and the small gates keep gate tunnelling out of the core.
xms PMIRROR START INJECT VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmse INJECT EN DEGEN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the detector discharges START once nbias runs and then carries no current.
* two sink units wide, so START falls within a microsecond at every corner
xmde START EN DETECT VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdet DETECT NBIAS VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator bias branch, one sink unit into one 1u/8u diode, about 14 nA
* The capacitor holds PBIASC against the comparator's decisions.
xmnc PBIASC NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc PBIASC PBIASC VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcpc PBIASC VDD cap_cmim w=12u l=12u

* disable
xmpe0 PMIRROR EN VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpe1 PBIAS EN VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpe4 PBIASC EN VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
