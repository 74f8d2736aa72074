# Period model

model/cuatick_model.py gives the timer's period from parameters that block simulations measure at the corner, and the command bench `model` (model/bench.py) runs those simulations, the model and the whole timer in one run. The equations follow Section II-B of *An RC Oscillator With Comparator Offset Cancellation*, equations (5) and (6), with the ramp integrated over measured curves and every part of the loop delay taken as its own term.

## Equations

In phase 0, V1 ramps on C1 while V2 holds the threshold through S4 and the resistor. The comparator trips when V1 − V2 reaches its offset Vos:

    Vtrip,0 = I2·(R + Rs4) + Vos + k0·I1/(C1 + Cp1)
    t0      = ∫ (C1(V) + Cp1(V)) / (I1(V) − Ileak,1(V)) dV, from I1·Rs1 to Vtrip,0
              + td,rise + tphase,0 + tshare,0 + tdrive,0

Phase 1 is the mirror image, with −Vos and the falling decision's delay td,fall, and the period is T = t0 + t1. The integral starts at I1·Rs1, the level of V1 over an empty C1, so that the capacitor's own voltage at the trip is I2·(R + Rs4) − I1·Rs1 + Vos as in equation (5). The bench also prints equation (9) with the measured values (first_order_us) and the mismatch factors α and β.

The last term of Vtrip is the lift of the held node. While V1 ramps below V2, the common source of the comparator's PMOS input pair follows V1, and the gate capacitance of the V2 device carries about 85 pA (at tt) into the held node. The node then sits about 0.3 mV above its dc level at the trip, which is 25 ns of ramp at tt. Without this term the model's period was 0.17% to 0.22% short of the timer's.

## Parameters

Every parameter comes from a simulation made in the same run, at the corner, with the timing core as its drawn and extracted netlist and the bias, the resistor and the phase block as schematics. Phase 1's runs are phase 0's with the core's ports mirrored.

| Parameter | Symbol | Run | Measurement |
|---|---|---|---|
| resistor | R | statics | V(RT) over the current through the resistor, in phase 0 held at the threshold |
| source currents | I1(V), I2(V) | statics | dc sweep of the ramp node from 0 to 0.45 V, its switch to the capacitor open |
| source gain | gm/I | statics | change of the threshold current for ±1 mV on the sources' PBIAS, over the current |
| switch leakage | Ileak(V) | statics | the same sweep with the switch closed, less the current with it open (S5 or S6 and the capacitor side) |
| ramp capacitance | C1(V) + Cp1(V), Cp1(V) | statics | current beyond the dc sweep's while the node is forced up at 14 mV/us, switch closed and open, at six levels up to 90% of the threshold |
| switch resistance | Rs3, Rs4 | statics | (V(hold) − V(RT)) over the current. Rs1 and Rs2 are taken as Rs3 and Rs4, the same stack at the same voltage and current at a decision |
| held-node lift | k0, k1 | statics | V(hold) at the trip of the forced ramp, less its dc level, over the forced slope |
| offset, delays | Vos, td,rise, td,fall | comparator | bench/comparator.spice on the extracted core, with COMP's edge time added for the swap run |
| phase delay | tphase | swap | COMP at VDD/2 to S3 or S4 at VDD/2, with the phase block driving the core |
| charge sharing | tshare | model | the ramp node's charge at the held level, handed to the empty capacitor, over the current |
| switch drives | tdrive | swap | the rest up to the ramp's effective start, which is where the ramp seen 2 us after COMP would have left I·Rs by the model's own C(V)/I(V) |

The swap run opens the loop at COMP. The core's comparator drives a copy of the phase block's input stage, and the phase block takes a COMP edge of the comparator's own 10% to 90% time through 1 kOhm, placed where the model expects the core's decision (the printed swap_lag_ns is the distance between the two).

## Results

The model bench printed these figures in the CI run on commit 661cab6, one run a corner, on the extracted timing core:

| Figure | tt | slow | fast |
|---|---|---|---|
| R (MOhm) | 3.839 | 4.273 | 3.417 |
| I1 = I2 at 0.1 V, leakage included (nA) | 50.86 | 38.05 | 70.85 |
| C1 = C2 (pF) | 3.887 | 4.261 | 3.508 |
| Cp1, Cp2 (fF) | 9.98, 9.99 | 10.05, 10.01 | 11.96, 12.00 |
| Rs3 = Rs4 (kOhm) | 5.60 | 8.41 | 4.77 |
| Vos (mV) | −3.56 | −1.35 | −9.15 |
| td,rise, td,fall (ns) | 128.8, 130.2 | 170.8, 179.9 | 90.4, 91.2 |
| tphase,0, tphase,1 (ns) | 1.70, 0.81 | 2.27, 1.77 | 2.07, −0.02 |
| tshare,0, tshare,1 (ns) | −38.1, −38.1 | −42.7, −42.6 | −40.7, −40.8 |
| tdrive,0, tdrive,1 (ns) | 8.3, 7.7 | 13.3, 15.7 | 13.8, 12.4 |
| held-node lift, phase 0 and 1 (mV) | 0.326, 0.292 | 0.285, 0.267 | 0.681, 0.642 |
| Vtrip,0, Vtrip,1 (mV) | 192.27, 199.36 | 161.84, 164.53 | 233.46, 251.72 |
| t0 model, timer (us) | 14.810, 14.810 | 18.275, 18.285 | 11.645, 11.637 |
| T model, timer (us) | 30.163, 30.165 | 36.863, 36.881 | 24.196, 24.183 |
| period_error_pct (limit 0.5) | 0.0074 | 0.050 | 0.052 |
| allan_ppm at 1 s (stretch limit 50) | 15.1 | 20.0 | 11.2 |
| Allan deviation at 1 ms, 10 s (ppm) | 428, 6.0 | 524, 7.6 | 343, 5.8 |
| at 1 s: comparator, resistor, sources alone (ppm) | 6.9, 2.2, 9.7 | 7.8, 3.0, 12.2 | 5.2, 2.3, 8.2 |
| NA − NB for each mV of offset (counts) | 40.2 | 58.8 | 26.1 |
| sources' gm/I (1/V) | 9.68 | 11.51 | 7.79 |
| drift of the nominal die over 0 C to 70 C (%) | 0.123 | 0.197 | 0.054 |
| screen limit on abs(NA − NB) at 27 C (counts) | 2,243 | 2,714 | 1,509 |
| offset of the die at the limit, from nominal (mV) | 54.1 | 47.8 | 49.8 |
| whole-timer run (s) | 181 | 131 | 126 |

The change of NA − NB for each millivolt of comparator offset (testmode_counts_per_mv) comes from the model's own half periods with the offset moved by 0.1 mV in both phases. At every corner the die at the screen limit has α and β at their upper bounds. The model's drift of the nominal die is within 0.015% of the drift row's 0.128%, 0.204% and 0.069% in the same run.

The whole timer's transient (bench/period.spice) takes most of each run and runs beside the block runs, which take two temperatures at a time. Before the runs at 0 C and 70 C were added (commit 62a4130), period_error_pct read 0.0077% at tt, and the switch resistance and the drive delays at slow and fast differed from the figures above by up to 0.4% and 0.2 ns.

Leakage is left out of the table because its split from the source current is not clean. With the switch to the capacitor open, the capacitor floats and the open sweep still loses a few picoamperes through S1 and S5 in series, so leakage_pa reads −14 pA to 0.4 pA. The ramp itself uses the closed sweep, which is the ramp's own condition.

## Allan deviation

allan_ppm is an estimate from .noise, which is all that ngspice offers for a clocked circuit, and it is printed as one. The noise run measures at the corner:

- the comparator's noise referred to its input, at the first stage's output with V1 0.5 mV short of the trip (the later stages are left out),
- the resistor's own noise with a noiseless current through it, checked against 4kTR (resistor_noise_ratio),
- the current noise of each source into a noiseless load, and their common part from the noise of the difference.

The model draws 2^22 half periods (about a minute of the clock) with seed 1. The slow part of each noise, up to half the half-period rate, is one sequence shaped by its spectrum, and it enters equations (5) and (6) in both phases, so the swap cancels a common current and the comparator's offset to first order as it does in the timer. A decision also sees the resistor's and the comparator's noise from half the half-period rate up to the comparator's noise bandwidth, taken as ln 2/(4·td), and this is added as white noise at each decision. The source current is averaged over its own ramp, but the held node follows the other source's current through R up to the node's own corner, which is taken from the roll-off of the resistor's thermal noise. That part, mostly the bias reference's noise common to both sources, does not cancel between threshold and ramp and is the largest term at 1 s. The Allan deviation is equation (10) of Section II-D over averaging times from 1 ms to 10 s, and allan.csv in the run's folder holds the curve for each term alone and for all of them.

The figure is for the nominal die, whose α and β are near zero, so the flicker of the offset and of the differential current cancels almost completely. A die with mismatch reads higher. The switches, the phase block and the bias reference's own noise outside the sources and PBIASC are not in the estimate.

## Temperature and the screen limit

Mismatch and offset leave a residue in the period, T ≈ 2RC·(1 + 2αβ + 2β² + (Vos/IR)·(α+β)), with C1 = C(1+α), C2 = C(1−α), I1 = I(1−β) and I2 = I(1+β). It is small, but it changes with temperature as IR, β and the comparator's own offset do, so a die with a large offset drifts differently from the nominal die. The bench therefore runs the statics, comparator and swap runs at 0 C, 27 C and 70 C at the corner's process and supply, the corner's own temperature with signoff's header and the others with a copy of it at the new temperature. The noise run and the whole timer run only at the corner.

A die is the nominal phases at each temperature with the capacitor curves scaled by 1 ± α, the source curves and the held currents by 1 ∓ β, and the offset moved by the same amount in both phases. The comparator's delays stay the nominal die's at each temperature. The offset is held over temperature, as a threshold mismatch of the input pair would be, and β follows the sources' gm/I, as a threshold mismatch of the sources would. The residue's drift is the largest change, over 0 C and 70 C, of the die's period against its own period at 27 C, less the nominal die's.

The screen limit is the smallest |NA − NB| at 27 C of any die whose residue drift reaches 0.1% of the period, a twentieth of the drift limit. The search runs over |α| up to 0.056% and |β| up to 1.32%, four times their sigma over 200 mismatch samples of the extracted core at tt (`make matching-mc` at commit 661cab6: 0.0139% and 0.331%), and over offsets of either sign up to half the smaller threshold. Above 90% of the threshold the capacitance curve holds its last point. The error is small, because the kit models the MIM capacitor without a voltage coefficient and the node's own 10 fF to 12 fF are under 0.3% of it. A die that reaches the end of the offset span within the budget limits the screen there, and the bench then prints screen_bounded = 0.


## Screen limit on the ratio

A limit on NA − NB scales with the half periods, so one offset reads more counts at slow than at fast. The ratio (NA − NB)/(NA + NB) is about Vos/IR + α + 2β. TCLK, the number of ramps and the period cancel from it, and IR at 27 C, taken as the inverse of the ratio's change for each millivolt of offset, spans only 181 mV to 210 mV over the three corners. The bench reads both limits from the same dies, one for α and β each at zero or at either bound and each sign of offset, at the offset where the die's residue drift reaches the budget. Each limit is the smallest reading of those dies at 27 C, and at every corner the same die sets both.

The model bench printed these figures in `signoff sim signoff/cuatick.toml model --corner tt,slow,fast --samples 0 -j 1` on commit 8c6aa6e, after `make logic layout flow`. The whole-timer runs took 125 s to 144 s a corner. The counts limits are the same as in the CI run on commit 661cab6.

| Figure | tt | slow | fast |
|---|---|---|---|
| screen limit on abs(NA − NB) at 27 C (counts) | 2,243 | 2,714 | 1,509 |
| screen limit on abs(NA − NB)/(NA + NB) at 27 C | 0.2825 | 0.2803 | 0.2372 |
| die at both limits: α, β, offset from nominal | 0.056%, 1.32%, 54.1 mV | 0.056%, 1.32%, 47.8 mV | 0.056%, 1.32%, 49.8 mV |
| change of the ratio for each mV of offset at 27 C | 0.00508 | 0.00553 | 0.00476 |
| NA + NB of that die at 27 C (counts) | 7,938 | 9,682 | 6,362 |
| smallest counts limit, share of the corner's own | 67% | 56% | 100% |
| smallest ratio limit, share of the corner's own | 84% | 85% | 100% |

A tester cannot tell a die's process corner, so it must apply the smallest of the three limits to every die, and should screen on the ratio. The datasheet's section "Screen limit" gives the tester's limit, from the CI run that it names. On counts, the smallest limit (1,509 at fast) lets a slow die with α and β at their bounds pass only about 25 mV of offset from nominal, against the 47.8 mV that its drift allows, and a tt die about 36 mV against 54.1 mV. On the ratio, the smallest limit lets the same dies pass about 40 mV at slow and 45 mV at tt. These offsets are converted with the changes for each millivolt in the table and are approximate. The ratio also does not depend on TCLK's frequency. Its remaining spread comes from the drift budget itself, which allows 47.8 mV to 54.1 mV of offset, and from IR, which is largest at fast.
