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
