# Design notes

Failures met while the timer was designed, each with its cause and the fix that was made. Figures are from scratch ngspice runs on the kit's typical models unless a corner is named.

## Switch leakage grew with channel length

A first switch of W/L = 1 um/1 um leaked 3.8 nA at ff, 1.32 V, 70 C with 0.2 V across it, which is 8% of the 50 nA ramp current and far above the 20 pA budget. The halo implants of the kit raise the threshold of short devices, so leakage falls as the channel gets shorter (0.5 um/0.13 um leaked 29 pA at tt and 70 C, against 400 pA for 0.5 um/0.5 um). The switches are now stacks of two minimum-length devices, 0.3 um or 0.4 um wide, which leak 8 pA at tt and 70 C and 53 pA at ff and 70 C. The ff figure is still above the budget. It shortens the half period by about 0.1%.

## Break-before-make dead time of 0.17 ns

The first non-overlap generator fed the switch gates straight back into the opposite NOR gate. S6 was still above its threshold when S2 had started to turn on, because three fast gates gave only 0.17 ns between the two 50% points. Two inverters of 2 um channel length now sit in each feedback path, which gives 2.6 ns between S1 falling through 0.4 V and S5 rising through 0.4 V.

## TRIP pulse of 0.24 us

The test-mode one-shot first gave 0.24 us instead of about 1 us. The starved pull-up was lengthened to 40 um and the gate capacitor grown to 6 um by 6 um, which gives 1.05 us at tt.

## Time step too small on the control inputs

The whole timer stopped within the first two periods with "timestep too small" at node en or test, which are driven through 1 kOhm. The default absolute current tolerance of 1 pA is coarse for nanoamp branches. Setting abstol to 0.1 pA and chgtol to 1e-17 C (or gmin to 1e-15) lets every run finish, and these options are given to every simulation.

## Bias reference leaked at the fast corner

With EN low the reference first drew 12 nA to 48 nA at ff, 1.32 V, 70 C, because a low-voltage NMOS with its gate at 0 V and the full supply across it leaks about 2 nA there, and the wide NMOS of the beta multiplier leaked through the resistor. A switch under the resistor, no enable inverter, and PCAS gated by the start-up node brought the off current to 6.6 nA at fast and 0.4 nA at tt. An NMOS pull-down on the NMOS gate line leaked about 1 nA into a 10 nA node and moved the fast-corner current by 5%, so it was removed.

## Bias start-up overshoot and bootstrapping

PCAS first overshot to 0.67 V against 0.49 V final, because its diode was released before the sink ran. It is now held at VSS until the start-up pulse ends. The start-up node bootstrapped to 1.58 V at fast through the injector's gate capacitance, which was cured by a longer injector, a smaller precharge device and a shorter pulse. The pulse length is a compromise: a short pulse leaves a slow self-growth phase, and a 120 um detector overshot by up to four times at fast. A 20 um detector gives no overshoot at any corner. Without the injector the reference still starts from leakage, but takes 107 us at the slow corner, which the planted fault startup_injector_grounded reproduces.

## Comparator too slow on the real ramp

A classic mirror-loaded first stage took 330 ns to 500 ns, because its output sat at ground and had to slew about 0.2 V on nanoamps of signal current. Loads of half mirror and half diode keep the first-stage output near its trip level with a gain of about 1.6. The Miller capacitance of a second-stage NMOS with a gain of about 30 loaded that node with 16 fF against 3 fF of its own, so the second stage was cut to two small units. A cascoded second stage removed the Miller load but raised the gain to about 600 and the delay above 400 ns, so it was dropped. A single output inverter gave COMP edges of 100 ns to 200 ns and 45 nA to 70 nA of crossover current, so a long-legged inverter and a small buffer drive COMP.

## Comparator offset from mixed load units

Load units 0.15 um wide have an intrinsic gain near 56, and mixing them with a 0.6 um second-stage device gave an offset of −13 mV to +25 mV over the corners. Identical 0.22 um by 0.25 um units, with the second-stage unit count set for the drain-bias effect, removed it.

## Test-mode ramp ends lost in d_cosim

NA and NB first came out 17 ramps long. An ADC bridge with a gap between its low and high thresholds outputs an unknown value on a slow edge, and an unknown TRIP caught by the synchroniser loses the ramp end in the logic. The bridges now have one threshold at VDD/2.

## ngspice control-section comparisons

In a .control section a bare `>` redirects output, so `let bit = level > threshold` wrote a file instead of comparing. Comparisons in the benches use `gt` and `lt`.

## Phase flipped back during the swap

At ff, 1.32 V and 27 C the clock showed an extra pulse on every falling edge, which halved the period read by the tempco bench. COMP was still at about 0.5 V when the phase block's input stage switched, and opening S2 and S3 kicked both ramp nodes down by about 30 mV with a few millivolts of difference between them. COMP rose back to 0.62 V for 4 ns and the phase followed it. The race depended on which of COMP's two inverters carried the test-mode gate, so it came and went with PHT. The phase is now held by a latch that closes on every phase change and opens again about 20 ns later, when a delayed copy of the phase agrees with it, so COMP is ignored while the swap settles.

## Comparator stuck high in one mismatch sample

In the sign-off run on commit 9d7d52c, mismatch sample 30 of the period bench started in phase 1 and never left it. V2 ramped past V1 and on to the supply while COMP stayed high. With all of the tail current, the first-stage output rose only to 0.245 V, which was not enough for the second-stage NMOS to pull its output down against the PBIAS load. The first-stage diode and the second-stage NMOS are units of 0.22 um by 0.25 um, so their threshold mismatch is tens of millivolts and can undo the current ratio between them. The other 29 samples give a period sigma of 0.050%. The comparator is being reworked with larger units and a load on PBIAS that does not change with its state, and the row stays open until then.

## Test-mode counts about 12 counts high

The testmode bench read NA − NB about 12 counts above 16·fT·(t0 − t1) at every corner and on three mismatch samples whose differences spanned −1267 to +1305 counts, so the error was systematic. The cause was shown with two runs of the testmode bench at tt, with the bias lines saved and measured (scratch copies of bench/testmode.spice, run with `signoff sim signoff/cuatick.toml testmode --corner tt`).

| Run | PBIAS, phase 1 against phase 0 in normal mode | PBIAS peak to peak, test phase A | PBIAS peak to peak, test phase B | count_error |
|---|---|---|---|---|
| commit 9b3dc00, comparator tail and second-stage load on PBIAS | 382 uV | 155 uV | 842 uV | 13.7 |
| commit 6701baf, the same comparator on its own branch PBIASC | 0.2 uV | 3.4 uV | 4.9 uV | 0.57 |

The comparator's second-stage load sat on the source pair's gate line and drew a different current in each output state. In normal mode the comparator changes state once a half period, so each ramp ran while PBIAS settled towards the other phase's level. In test mode the two decisions of a ramp fall within one TRIP pulse, so the ramp runs on an undisturbed PBIAS. The comparator is now biased only from PBIASC, a diode branch of its own, and PBIAS carries the source mirror gates and the bias diode alone. In the second run PBIASC itself still moved by 1.9 mV peak to peak in phase B, which the remade comparator must bring under 0.3 mV.

## Icarus stepped back in time under d_cosim

The first testmode runs printed "time reversal in Icarus Shim VPI" at each PHT change and all through the shift of the frame, which voids the run. d_cosim cannot abandon a time step. When the logic changed an output inside an analog step, ngspice cut the step back to the event, and a rejected retry then asked Icarus for a time before the one it had reached. The logic's outputs now take 50 ns, which is more than any analog step here because TCLK edges come every 30.5 ns, so d_cosim schedules them directly. SDO and SYNC also stay digital, and the frame is written with eprint and decoded by bench/testmode_counts.py.

## Power bench too slow with the kit cells

With the 213 cells of the test logic in the netlist, every time point cost about 85 ms, and the first power bench (400 us with a 40 ns step) ran for more than 14 minutes without finishing. The bench now averages over whole periods 3 and 4, ends at 190 us and lets the step grow to 200 ns between edges. It finishes in about 12 minutes at tt, and the logic has a supply of its own so that its share is printed too.
