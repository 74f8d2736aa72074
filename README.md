# cuatick

Cuatick is a 32.768 kHz sleep timer for a power-management chip on IHP SG13G2. It is an RC relaxation oscillator with comparator offset cancellation, drawing under 500 nW from a 1.08 V to 1.32 V supply over 0 C to 70 C, untrimmed. A test mode exposes the comparator offset and the current mismatch that the swap hides from a tester that measures only the period.

One comparator, two matched 50 nA current sources and two 3.8 pF capacitors share one 3.85 MOhm resistor. In phase 0, source 1 charges C1 on node V1 while source 2 develops the threshold I2·R across the resistor on node V2. In phase 1 the roles swap. The comparator output is the phase itself, so no flip-flop sits in the loop. With C1 = C(1+α), C2 = C(1−α), I1 = I(1−β), I2 = I(1+β) and an offset Vos, the half periods keep the offset while the full period cancels it to first order:

    t0 = (I2·R + Vos)·C1/I1 + td        t1 = (I1·R − Vos)·C2/I2 + td
    T  = t0 + t1 ≈ 2RC·(1 + 2αβ + (Vos/IR)·(α+β)) + 2td

This follows *An RC Oscillator With Comparator Offset Cancellation* (A. Paidimarri et al., IEEE Journal of Solid-State Circuits, vol. 51, no. 8, 2016), Section II.

The [datasheet](doc/datasheet.md) gives the pins, the operating conditions and the characteristics with their curves.

## Block diagram

    EN ──► bias ──PBIAS,PCAS──► sources ──I1──► V1 ──┬──────────► comparator(+) ──COMP──► phase ──► CLK
                                         └─I2──► V2 ──┼──────────► comparator(−)             ▲ │ │
                                                      switches ◄── S1..S6 ◄──────────────────┘ │ │
                                           C1, C2 ◄───┘  └──► R (rppd + rhigh)                 │ TRIP
    TEST ───────────────────────────────────────────────────────────────────────────────► phase │
    TCLK, EN, TEST ──► test logic (SystemVerilog) ──PHT──────────────────────────────────► phase │
                            ▲        └──► SDO, SYNC                                              │
                            └────────────────────────────────────────────────────────────────────┘

## Results

The figures below are those that `signoff run` printed when `.ci/run` ran on a fresh clone of commit 661cab6. Corner tt is typical at 1.2 V and 27 C, slow is ss at 1.08 V and 0 C with wcs passives, and fast is ff at 1.32 V and 70 C with bcs passives. The timing core (comparator, source pair, switches and capacitors with the wires between them) ran as its drawn and extracted netlist in every row. The bias, the resistor and the phase block ran as schematics with floorplan wire loads on the nets between the blocks, which is why signoff calls the rows of the whole timer "met on the schematic". The margin is the distance from the worst figure to the limit.

| Row | Limit | tt | slow | fast | Worst, margin | Status |
|---|---|---|---|---|---|---|
| frequency (kHz) | 29.49 to 36.04 at tt | 33.15 | | | 33.15, 2.89 below the maximum | met |
| frequency at every corner (kHz) | 21.30 to 44.24 | 33.15 | 27.11 | 41.35 | 41.35 at fast, 2.89 | met |
| duty cycle (%) | 45 to 55 at tt | 50.90 | | | 50.90, 4.10 | met |
| drift over 0 C to 70 C (%) | at most 2 | 0.128 | 0.204 | 0.069 | 0.204 at slow, 1.80 | met |
| change over 1.08 V to 1.32 V at 27 C (%) | at most 0.5 | 0.104 | 0.121 | 0.127 | 0.127 at fast, 0.37 | met |
| period sigma/mean over 30 mismatch samples | at most 0.003 | 0.00235 | | | 0.00235, 0.00065 | met |
| fourth period against the final one (%) | at most 1 | 3.5e-14 | 2.7e-4 | 2.1e-4 | 2.7e-4 at slow, 1.0 | met |
| power, routed test logic in reset (nW) | at most 500 at tt | 464.7 | | | 464.7, 35.3 | met |
| test-mode count error (counts) | at most 3 | 0 | 0.684 | 0.501 | 0.684 at slow, 2.32 | met |
| test-mode count error on three mismatch samples (counts) | at most 3 | 0.555, 0.097, 0.725 | | | 0.725 on sample 3, 2.28 | met |
| comparator delay (% of the half period) | at most 1 | 0.885 | 0.992 | 0.788 | 0.992 at slow, 0.008 | met |
| bias settling after EN (us) | at most 60 | 23.12 | 27.38 | 19.97 | 27.38 at slow, 32.6 | met |
| model period against the timer (%) | at most 0.5 | 0.0074 | 0.050 | 0.052 | 0.052 at fast, 0.45 | met |
| Allan deviation at 1 s, model estimate from .noise (ppm) | at most 50 (stretch) | 15.1 | 20.0 | 11.2 | 20.0 at slow, 30.0 | met |
| logic testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | met |
| routed test logic: slack at slow, slack at fast (ns), violations | at least 0, at least 0, 0 | 0.394, 0.133, 0 | | | 0.133 at fast (hold) | met |

The configuration of the whole timer, signoff/cuatick.toml, ended in SIGNOFF PASS, with its three planted faults caught (startup_injector_grounded by bias_startup, comparator_diode_doubled by comparator_delay, short_settle_wait by logic_failures). The drawn core's own configuration, signoff/cuatick_timing.toml, ran in the same CI run and ended in SIGNOFF OPEN:

| Check or row | Limit | Figure | Status |
|---|---|---|---|
| DRC, LVS | zero errors, match | 0, match | met |
| comparator delay, extracted core (% of the half period) | at most 1 | 0.885, 0.992, 0.788 (tt, slow, fast) | met |
| V1 against V2 capacitance, mirrored switch states (fF) | at most 0.2 | 0.030, 0.052, 0.032 (tt, slow, fast) | met |
| comparator offset sigma, 30 samples at tt (mV) | at most 6 | 10.07 | open |
| layout fault quad_gate_via_missing | caught by LVS | caught | met |

CI took 1536 s on this machine's 8 cores, against 1344 s and 1432 s on commits 44eeeb5 and 14d89f6. The model bench now runs its blocks at 0 C, 27 C and 70 C for the screen limit, and its whole-timer run took 126 s to 181 s in this run against 63 s to 87 s in the runs at commit 62a4130 described in doc/model.md. A second CI run on commit 62a6bee, which changed only the documents and made CI print signoff/pending at its end, printed the same figures and verdicts in 1492 s. A third, on commit d191fe5, after the power and model benches came to compose their decks through one function, printed the same figures and verdicts in 1750 s, close to the 30-minute aim. In that run the drawn core's benches, which the change did not touch, also took longer than in the second (125 s against 108 s). The comparator offset over 200 samples (`make comparator-mc` at commit 8f328d3) has a sigma of 10.85 mV, and no sample failed to trip. The capacitor array is shielded, so that C1 and C2 couple by 1.32 fF instead of 24 fF, and the design notes tell how that coupling made test mode misread the offset. Since the array changed, the extracted devices come in a new order and the mismatch samples draw new values. period_sigma reads 0.00235 against 0.00140 before, and these runs do not tell the new draws apart from the change of the array. The open row above and the comparator delay at two crossings of the specification's ranges (doc/crossings.md) are listed in signoff/pending with their reasons. The datasheet gives the test-mode screen limit, |NA − NB| at most 1,509 counts at 27 C, which the model derives from the drift that offset and mismatch add over 0 C to 70 C. The model and its figures are described in doc/model.md.

## Use

`make sim` runs the period and power benches at the typical corner and prints their figures. `make test` builds the test logic, places and routes it (`make flow`), draws the timing core, runs the tests of the benches' own measurements, and then runs `signoff run` on both configurations in signoff/: cuatick.toml for the whole timer and cuatick_timing.toml for the drawn core alone. `make test` is the project's test command, and `.ci/run` calls it and prints how long it took.

`make flow` runs the kit's stock OpenROAD-flow-scripts flow (`FLOW_HOME`, platform ihp-sg13g2) on the test logic into build/flow, about a minute on three cores, and converts the routed netlist to SPICE for the power bench.

`python3 doc/datasheet_plots.py build/signoff/cuatick/spec LABEL` redraws the datasheet's curves from the run folders of a `signoff run` of cuatick.toml, with LABEL naming that run.

Four targets are run by hand and are not part of CI. `make modes` runs the mode changes (the supply rising with EN high at every corner, EN dropped in each phase, TEST raised and dropped in both phases of a frame, and TEST high with TCLK idle). `make crossings` runs the bias, comparator and period benches at the four crossings of the specification's ranges listed in doc/crossings.md. `make comparator-mc` runs the comparator's trip search on 200 mismatch samples of the drawn core, and `make matching-mc` measures α and β on 200 mismatch samples, which bound the dies of the datasheet's screen limit.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 (with XSPICE d_cosim and Icarus), Icarus Verilog, Yosys, KLayout with its Python (`PYTHON_EXE`), the IHP SG13G2 kit under `PDK_ROOT`, and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending with its reason.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | |
| EN | input | high runs the timer; low turns every current off and discharges both capacitors |
| TEST | input | high selects test mode (held phases and counting) |
| TCLK | input | 16.384 MHz tester clock, used only in test mode and idle low otherwise |
| CLK | output | 32.768 kHz clock, equal to the phase; in test mode it carries TRIP |
| SDO | output | the two counts, MSB first, 16 bits each, changing on the rising TCLK edge |
| SYNC | output | high while SDO carries the 32 count bits |

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: cuatick_bias (PBIAS and PCAS for the sources, PBIASC for the comparator), cuatick_sources, cuatick_switches, cuatick_resistor, cuatick_caps, cuatick_comparator, cuatick_phase, the drawn core cuatick_timing and the analog top level cuatick_core |
| layout/ | the KLayout script that draws cuatick_timing (`make layout`, into build/gds) and the script of its picture (`make picture`) |
| flow/ | the stock flow's configuration for the test logic: config.mk, the SDC (TCLK at 61.035 ns, 5% derate), the tracks and routing adjustment, and run.sh, which `make flow` calls |
| rtl/ | the test logic (cuatick_test.sv) and the converter that writes the routed netlist as a SPICE subcircuit |
| model/ | the period model (cuatick_model.py), its command bench (bench.py) and the block decks that bench runs: statics, swap and noise |
| bench/ | ngspice testbenches, the mode-change decks (bench/modes), the configuration of the runs outside CI (outside_ci.toml), the Icarus testbenches of the logic, the decoder of the test-mode frame and the flow bench (bench/flow), which times and checks the routed logic |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| tests/ | tests of the benches' measurements (tests/cases) and the planted faults (tests/faults) |
| doc/ | the datasheet with its plot script and plots, the design review, design notes, the crossings and the picture of the drawn core |
