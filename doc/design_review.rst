Design review
=============

The plan of the timer was reviewed before design work started, and a second set of cases against the plan and the specification followed. Each finding below was worked as a concrete case. The table gives the failing case, its severity, the fix or the reason for none, and the run that covers it in this project.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each test-mode ramp started on a TCLK edge, so all 16 ramps of a phase gave the same count and the difference moved only in steps of 16. A true difference of 5.2 counts read 0.
     - high
     - The phase block ends each ramp's discharge with its own one-shot (TRIP), so the ramps chain asynchronously to TCLK, and the logic counts TCLK continuously over 16 chained ramps.
     - testmode bench (row testmode_counts), and the logic testbench cases with differences of 5.2, 2.6 and 1.3 counts (row logic_failures)
   * - R2
     - In phase B the ramp ends on a falling comparator edge. Logic that waited for a rising edge never discharged C2 and no count came out.
     - high
     - A ramp ends when COMP XOR PHT rises, and TRIP marks it in both phases. The first ramp end after each phase change is the start mark of the count.
     - testmode bench, which prints no figure when SYNC does not frame 32 bits
   * - R3
     - A reset taken through TCLK never acts in the field, where TCLK is idle. A flop that woke holding the phase would stop CLK.
     - high
     - Reset is asserted asynchronously while EN or TEST is low and released through a two-stage synchroniser. The phase block gates PHT with TEST.
     - reset test in Icarus with TCLK stopped (row logic_unknowns), and the period bench, which runs the whole timer with TEST low and PHT held high
   * - R4
     - The first frame ran while the bias was still settling, so NA came out 80 to 210 counts long.
     - high
     - The logic waits 2,048 TCLK cycles after reset before the first frame.
     - testmode bench, which starts from EN low and reads the first frame, and the logic testbench cases on the last cycle of the wait (row logic_failures)
   * - R5
     - The test logic's leakage was missing from the power budget, and a bench running the logic in d_cosim cannot see it.
     - high
     - The logic is budgeted at 48 nW. The power bench includes the routed netlist from the flow, held in reset with TCLK idle, and the flow places sg13g2_fill cells only. The routed logic (272 cells) read 47.9 nW at tt in `signoff sim` at commit 4a671c1, and the whole timer 464.7 nW in the CI run on commit 44eeeb5.
     - power bench (row power_typ)
   * - R6
     - A nanoamp reference settling in about 55 us at tt takes 83 to 100 us at the slow corner, against the 60 us row.
     - medium
     - The bias is budgeted at 40 us at tt and is closed only when its bench passes at every corner.
     - bias bench at every corner (row bias_startup)
   * - R7
     - The offset sensitivity of test mode is 40 counts per mV at tt, and 28 to 53 over the corners, not 50.
     - low
     - The model prints the sensitivity at each corner from its own half periods (testmode_counts_per_mv): 40.2, 58.8 and 26.1 counts per mV at tt, slow and fast in the CI run on commit 661cab6. The screen limit on NA − NB comes from the model's drift at 0 C and 70 C, not from a sensitivity.
     - the datasheet's test-mode table and screen limit, from the model bench (screen_limit_counts)
   * - R8
     - With the input ramping at 13 mV/us, a 100 ns delay leaves only 1.3 mV of overdrive, and a high-gain first stage takes 0.2 to 0.3 us.
     - medium
     - The comparator may take up to 160 nA, and its bench is run first.
     - comparator bench at every corner (row comparator_delay)

Cases against the plan and the specification
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With nominal devices, offset and mismatch are zero, so NA − NB and the expected difference are both near zero. A test mode with PHT stuck at 0 would read 0 and still meet the 3-count row, which is exactly the die that test mode must expose.
     - high
     - The testmode bench runs normal mode and then test mode in one transient, so both see the same devices. The project's own row testmode_counts_mismatch runs it on fixed mismatch samples.
     - testmode bench, rows testmode_counts and testmode_counts_mismatch
   * - C2
     - An error or drift figure taken with its sign meets a lone maximum when the error is negative, such as a fourth period 5% short giving −5 against 1.
     - high
     - Every error and drift figure is a magnitude: cycle4_error_pct, drift_pct (the largest over the temperature points against 27 C), span_pct and count_error. The model's period_error_pct must be written the same way when the model is built.
     - measurement tests in tests/cases with negative errors beyond the limit in both directions (startup, tempco, supply, testmode)
   * - C3
     - With a systematic offset of 1.5 mV on a 13 mV/us ramp, a delay of 200 ns reads 85 ns on one edge and 315 ns on the other when measured from equal inputs, so a bench that measures one edge passes.
     - medium
     - The comparator bench finds the comparator's own trip point on the same devices (a coarse dc sweep, then V1 moved through it at 0.1 mV/us), ramps each input in turn, measures both output edges from that trip point, and prints the larger delay.
     - comparator bench (row comparator_delay) and its measurement tests with the rise or the fall slower and with offsets of both signs

Findings on the first circuit and the revised plan
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Mismatch sample 30 of the period bench stayed in phase 1 with V2 at the supply, because the comparator's second stage could not pull down against its load when small units mismatched.
     - high
     - The second stage steers one tail current between two NMOS diodes whose mirrors fold into one output node, so a mismatch can only move the balance point. No fixed load sits on the high-gain node.
     - row period_sigma on 30 samples, row comparator_offset on 30 samples, and the 200-sample run of the comparator bench (make comparator-mc), whose count of samples that failed to trip is in the design notes
   * - R10
     - The comparator's input offset had a sigma of about 20 mV, so a test-mode screen limit had no use.
     - high
     - The first stage has a symmetric load and units sized from the kit's coefficients. Three sizings were run, and only the one with 9.8 mV of offset sigma keeps the delay row with margin, so the offset row stays open with those three attempts in the design notes.
     - row comparator_offset (offset sigma over 30 samples, at most 6 mV) and the 200-sample run
   * - R11
     - The comparator hung on the source pair's PBIAS and moved it by 0.65 mV between the phases, enough for the 10 to 16 counts by which both test-mode rows missed.
     - high
     - The comparator is biased from its own diode branch PBIASC, and PBIAS carries only the source mirror gates and the bias diode. The design notes name the two testmode runs that showed the cause (13.7 counts before, 0.57 after, at tt).
     - rows testmode_counts at every corner and testmode_counts_mismatch on three samples
   * - R12
     - Test mode sees unequal parasitic capacitance on V1 and V2 at 1.05 counts per fF.
     - high once drawn
     - V1 and V2 are drawn as mirror images in cuatick_timing. In the signoff run of the drawn core's configuration at commit 8f328d3 they differ by 0.030 fF at tt and 0.052 fF at slow.
     - row ramp_balance of the drawn core, and the testmode rows on the extracted core
   * - R13
     - The power bench took 13 of CI's minutes, because the 213 logic cells shared the timer's transient.
     - medium
     - The power bench is a command bench that runs the timer and the logic in reset as two transients and sums them. It took 96 s at tt in the CI run on commit a0bb8aa.
     - row power_typ
   * - R14
     - The comparator bench ran on an ideal bias, ideal ramp sources and a stand-in resistor.
     - medium
     - The bench drives the comparator inside cuatick_timing with the real bias, resistor, sources, switches and capacitors, and loads COMP with the phase block's input.
     - row comparator_delay in both configurations
   * - R15
     - With EN high as the supply rose, the reference started from leakage.
     - medium
     - A capacitor from VDD lifts the start-up node as the supply rises, so the injector fires without an EN edge.
     - the startup bench with supply_ramp=1 at every corner (make modes)
   * - R16
     - The period barely sees a low bias at cycle 4.
     - low
     - The startup bench also prints i4_error_pct, the source current at cycle 4 against cycle 12, from the slope of V1.
     - rows bias_startup and startup
   * - R17
     - The loop delay is more than the comparator's own delay.
     - medium
     - The period model adds the phase block's delay, the charge the ramp node hands to its capacitor at the swap, the switch drives and the held node's lift by the ramp, each measured by a block run at the corner. It matched the timer within 0.0077%, 0.050% and 0.052% at tt, slow and fast in the CI run on commit 44eeeb5.
     - row model_period at every corner
   * - R18
     - The crossings of the specification's ranges had not been run.
     - medium
     - Each block's shortest bench was run at the four crossings.
     - doc/crossings.md (make crossings)
   * - R19
     - Ratios in the bias and the comparator came from unequal geometries.
     - low
     - Every ratio on NBIAS comes from the 0.5u/8u unit, every ratio on PBIAS from the 1u/16u unit of the sources, and the comparator's ratios from its own repeated units.
     - rows bias_startup and drift_temp
   * - R20
     - The test-mode error budget overran its own allowance.
     - high
     - The budget was split again: 0.2 fF on V1 and V2, 0.3 mV on PBIASC, 0.05 fC of kickback and 0.7 ns of skew. The budget had no line for coupling between C1 and C2, and the first drawn array coupled them by 24 fF, which made test mode read the offset 0.6% higher than normal mode (the design notes name the run that showed it). The array is now shielded to 1.32 fF, and the testmode bench read 0 counts at tt and 0.555, 0.097 and 0.725 counts on its samples at commit 8f328d3.
     - rows testmode_counts and testmode_counts_mismatch on the extracted core
   * - R21
     - The wires between the blocks belonged to no layout.
     - high
     - One drawn core, cuatick_timing, places the four blocks and draws the wires between them. Nets that leave it keep floorplan estimates in cuatick_core.
     - every row of the main configuration, which runs on the extracted core, and row ramp_balance
   * - R22
     - Rows on single blocks could not fail for a layout reason.
     - medium
     - The drawn core has its own configuration with comparator_delay and ramp_balance, and the layout fault aims at LVS.
     - the layout fault quad_gate_via_missing
   * - R23
     - CI would overrun 30 minutes.
     - medium
     - The power split, transients that end after their last edge (periods 4 and 5 in the period, tempco and supply benches), a comparator bench that no longer sweeps across the fold in dc, capacitance-only extraction, the test-mode runs started first, and the two configurations run side by side. CI took 1660 s on commit a0bb8aa. The testmode bench now pauses before TEST rises, takes periods 3 and 4, and runs on only until its frame must be out, so its longest run took 616 s instead of about 870 s, and CI took 1362 s on commit 2b5283a. With the logic's flow and the model bench added, CI took 1344 s on commit 44eeeb5.
     - CI's time, which .ci/run prints
   * - R24
     - Offset, delay and current targets did not close together.
     - medium
     - Three sizings were run (design notes). The kept one meets the delay row on the extracted core at every corner (0.888%, 0.996% and 0.792% at tt, slow and fast, comparator bench, above the 0.8% target at tt and slow) with a fourth second-stage tail unit, and its offset sigma misses 6 mV, so row comparator_offset stays in signoff/pending with its figure.
     - row comparator_offset and row comparator_delay at every corner

Findings on the drawn timer
---------------------------

The drawn and signed-off timer was reviewed again, and the findings R25 to R32 and R38 below came from that review. R36 and R37 came from the review of the plan for the switched logic supply. R33 to R35 concern the temperature-corrected mode and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The period spread over mismatch (0.235% against 0.3%) was the comparator's. Its delay, which the swap does not cancel, moved by about a quarter from die to die.
     - high
     - The spread was broken down by device group on the extracted core (design notes, "Period spread by device group"), and the second stage's mirrors and the first-stage loads set it. A third diode on each first-stage load halves the load mismatch's effect on the first stage's gain, and the delay-sum sigma over 30 samples fell from 46.7 ns to 26.0 ns (``make spread``, group all). period_sigma reads 0.00159 against 0.00235. The design targets of 15 ns and 0.1% are still missed and stand in signoff/pending, with about 110 variants of the comparator recorded in the design notes.
     - row period_sigma on 30 samples (0.00159 in the CI run on commit 933b835); ``make spread``; ``make period-mc`` (0.00149 over 100 samples, working tree at commit 933b835)
   * - R26
     - The comparator delay had no margin at slow and missed 1% at two crossings.
     - high
     - Partly. The third diode shortened the delay to 0.845%, 0.958% and 0.776% at tt, slow and fast, and to 1.065% and 1.041% at slow_cold and ss_bcs. Every variant that reached 0.5% drew 1.4 to 2.6 times the comparator's present current, over the power row's headroom, because the first stage alone takes about 50 ns (design notes, "Comparator within its current: variants tried"). The 0.5% target and the two crossings stand in signoff/pending.
     - row comparator_delay at every corner; ``make crossings`` (doc/crossings.md)
   * - R27
     - The comparator offset sigma misses 6 mV.
     - medium
     - Not fixed, and worse. With the third diode the first stage's gain fell from about three to two, so the second stage's mismatch reaches the input less divided, and the offset sigma rose from 10.85 mV to 14.16 mV over 200 samples. The change was kept for R25 and R26, which weigh more, and row comparator_offset stays in signoff/pending.
     - row comparator_offset (12.97 mV over 30 samples); ``make comparator-mc`` (14.16 mV over 200 samples, every sample tripped)
   * - R28
     - Normal mode powered an idle test logic, 47.9 nW at tt and 1,652.6 nW at fast.
     - high
     - cuatick_header switches the logic's supply VDDT from VDD with a PMOS header that EN and TEST close, holds PHT, SDO and SYNC low while VDDT is off, and resets the logic until VDDT is up. The header leaks 0.32 nW at tt and 9.35 nW at fast with the routed logic behind it, and the power row fell from 464.7 nW to 424.8 nW.
     - row power_typ (424.8 nW at tt); the power bench at slow and fast in the datasheet; the testmode rows with the header in place
   * - R29
     - A screen limit in counts is scaled to one corner, so good slow dies would fail the fast corner's limit.
     - medium
     - The model bench derives a limit on (NA − NB)/(NA + NB) from the same drift criterion at each corner. The datasheet's section "Screen limit" gives both limits from one CI run and tells a tester to screen on the ratio.
     - the model bench's screen figures
   * - R30
     - The second stage's mirrors are drawn in a plain row without dummies, and the first-stage loads mirrored instead of interleaved.
     - medium
     - Not fixed. The third diodes were drawn in the present mirrored arrangement, because interleaving the loads would take a and b into both rows and lengthen both nets. The drawing stands in signoff/pending.
     - LVS and row comparator_offset on the extracted core
   * - R31
     - The balance bench's operating point converged only by ngspice's transient fallback.
     - low
     - The bench closes S5 and S6 in the open state, so that no capacitor plate floats at dc.
     - row ramp_balance, whose runs hold no transient operating point
   * - R32
     - CI left no room for a smaller machine.
     - medium
     - .ci/run prints its CPU time beside its wall time. The period, tempco, supply and startup benches end a fraction of a period after their last edge, placed from the first period, instead of at a fixed time that fits the slow corner.
     - .ci/run's printed times (172 min 52 s of CPU time in the CI run on commit 933b835)
   * - R36
     - With VDDT switched by TEST, EN and TEST are high while VDDT ramps, so the logic would wake in any state.
     - high
     - The header releases RSTN from a delay charged from VDDT, 1.9 us to 3.6 us after TEST, with VDDT above 99.5% of VDD at every corner. The logic takes rstn as a reset input, and the output clamps follow RSTN rather than TEST.
     - the logic's power-up test from random flop states (rows logic_failures and logic_unknowns); ``make modes`` with TEST rising and falling
   * - R37
     - A header that leaks under 1 nA cannot also hold VDDT at a TCLK edge.
     - medium
     - The header is sized for the logic's average current (ten 4u/0.5u units), and 23.4 pF of cap_cmim on VDDT carries each edge's charge. VDDT dips by at most 24.7 mV at slow and 41.7 mV at fast.
     - ``make droop``; the power bench's header figure
   * - R38
     - Power was known at tt only, and the power bench stopped at slow.
     - high
     - The timer's transient takes a 100 ns step limit, as the period bench does, and runs to 200 us. The power bench gives 424.8 nW, 268.9 nW and 875.4 nW at tt, slow and fast (working tree after commit 933b835).
     - the power bench at every corner, in the datasheet
   * - R39
     - The screen's 0.1% drift bound ignored the delay spread; a whole-timer mismatch sample inside the screen exceeded it.
     - low
     - The datasheet bounds the model's dies only and names the delay spread as outside.
     - none; NA − NB hides it

Mode changes
------------

Each mode change of the plan was run once on the whole timer, with the timing core drawn and extracted and the bias, resistor and phase block as schematics, by ``make modes`` at commit 8f328d3, with the shielded capacitor array. The decks are in bench/modes and the supply ramp is a parameter of the startup bench. Each case must leave the timer running normally, or in the stated test-mode state, within four cycles.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Result
     - Run
   * - The supply rises from 0 V with EN already high
     - The start-up node peaks at 0.49 V, 0.64 V and 0.25 V (tt, slow, fast), and the fourth period is within 9.9e-5% of the twelfth at every corner. The source current at cycle 4 is within 0.0011% of its value at cycle 12.
     - startup bench with supply_ramp=1 at tt, slow and fast
   * - EN dropped for 1 us in phase 0 and in phase 1
     - The first drop falls in phase 0 and the second in phase 1. Both stop the clock and restart it from EN, and the fourth period after each restart is within 4e-13% of the eleventh.
     - bench/modes/en_drop.spice at tt
   * - TEST raised in the middle of a ramp and dropped in phase A of a frame
     - The ramps chain with a 15.89 us ramp, and the fourth ramp equals the final one to the printed digit. After TEST falls the fourth period is within 0.0003% of the settled 30.165 us.
     - bench/modes/test_phase_a.spice at tt
   * - TEST dropped in phase B, with COMP and PHT high
     - The phase select dips to 0.61 V for 0.1 ns, the phase latch holds, C2 keeps its charge (0 mV dip) and CLK shows no extra pulse. The fourth period after the drop equals the settled 30.165 us to the printed digit.
     - bench/modes/test_phase_b.spice at tt
   * - TEST high with TCLK idle
     - PHT stays at 0.4 mV and SYNC low, S2 stays off (1.8 mV), and the ramps chain with 1.05 us TRIP pulses, the fourth within 0.0006% of the final one.
     - bench/modes/test_idle.spice at tt
