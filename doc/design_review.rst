Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given
only the requirements and the plan. A second set of cases came from another reading of the
plan and the specification. Each case below is a failing case found by hand calculation; the
"Covered by" column names the row of ``signoff/konref.toml`` or the test that holds the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Selecting node A onto the discharged tester (SEL 00 to 10, tt) pulls node A to about
       20 mV, the PTAT loop loses its operating point and VREF falls to 0 V.
     - serious
     - The VBE test signal is node V, which A2 holds at VBE across R2 and recovers when the
       tester pulls it low. Node A is never switched to VTEST.
     - test_mode_shift at sel 2, loop_vbe_margin at sel 2
   * - DR2
     - Amplifier outputs driving the PMOS gate lines directly put VDD ripple on every mirror's
       VSG, giving 20 to 33 dB of PSRR at 1 kHz.
     - serious
     - PG and VG are diode-connected cascoded PMOS masters, sunk by each amplifier's NMOS
       output device; PV is cascoded like its copies.
     - psrr_1khz, line_regulation
   * - DR3
     - A single-stage A2 cannot lift VG above its tail node (about 1.7 V at tt), so PV is driven
       fully on and VREF rises to the top of its mirror.
     - serious
     - A2 is a two-stage amplifier like A1, its output device sinking the VG master.
     - function_corners, line_regulation, loop_vbe_margin
   * - DR4
     - A step of 0.566 % of 1/f gives 3.12 mV a code against the 3 mV limit.
     - serious
     - The tap table steps 1/f by 0.51 % a code: about 2.83 mV a step, reach -45 and +42 mV.
     - trim_step, trim_span_low, trim_span_high
   * - DR5
     - Predicting the trimmed VREF with VBE1 held at its code-16 reading is off by +2.4 mV at
       code 0 and -2.05 mV at code 31.
     - serious
     - The trim procedure predicts VREF(c) = VREF16 + VPTAT16 (g - 1) + a VT ln g, anchored on the
       VREF reading.
     - tests/test_trim.py end codes, trimmed_output
   * - DR6
     - The VREF test switch has about 0.1 V of overdrive at ss, -40 C, 2.5 V; VREF is still
       0.6 to 2.2 mV off 200 us after selection.
     - serious
     - The VREF channel is an NMOS in an isolated p-well with its body on the switch's VTEST
       side, 8/4, under 10 kohm at ss_cold.
     - test_mode_shift at sel 1
   * - DR7
     - RT 30 kohm and R3 130 kohm tilt the trimmed output by +192 uV/K, a box of 146 ppm/C.
     - serious
     - RT 33.5 kohm, R3 136 kohm, a = 0.97; the nominal curvature of about 22 ppm/C is in the
       budget.
     - trimmed_tc, trimmed_tc_typical
   * - DR8
     - Mirror ratio errors scale as 1/Vov(T) and are nearly constant over temperature, so the
       trim leaves them; quantisation tilt was missing from the budget.
     - minor
     - The budget carries branch A to B, kp, kv and half a step of quantisation.
     - amp_offset, model_yield (not built yet)
   * - DR9
     - Swapping V(node V) and VPTAT moves the residual of VREF = a V + VPTAT by only about 5 mV.
     - minor
     - Each reading has its own window at 27 C, and the VBE and VPTAT windows do not overlap.
     - tests/test_trim.py swapped inputs
   * - DR10
     - The tap RC (about 1.5 pF behind 110 to 130 kohm) costs 10 to 13 degrees at crossover.
     - minor
     - The 60 degree target counts this pole; the tree keeps its resistance low.
     - loop_core_margin
   * - DR11
     - About 256 runs, several decks for each trim sample, approach the 30-minute CI aim.
     - minor
     - One deck a trim sample; benches save only the nodes they measure.
     - the wall time that ``.ci/run`` prints
   * - S1
     - A Miller capacitor from A1's first-stage output to PG, which follows VDD, injects ripple
       current that the first stage must absorb; about 30 dB of PSRR at 1 kHz. A stand-alone
       run of the analog blocks at tt with the capacitor moved to PG gave 38 dB against 75 dB.
     - serious
     - Both amplifiers keep their Miller capacitor and get an equal capacitor from VDD into the
       load mirror's diode side, which the mirror subtracts at the first-stage output (RV2).
       The first cut's capacitor to VSS was no Miller amplifier.
     - psrr_1khz, loop_core_margin, loop_vbe_margin; the planted fault miller_to_gate_line,
       which returns A1's cancelling capacitor to VSS
   * - S2
     - With the tester on node V, R2 and 100 pF put a pole at 5.7 kHz; no single compensation
       suits both loads and the 50 us start-up.
     - serious
     - About 50 kohm of res_high_po between node V and its test switch, whose zero with the
       tester's 100 pF restores the phase; the reading is unchanged because the tester draws no
       DC current.
     - loop_vbe_margin at sel 2, startup_ramp, startup_enable

Review of the first landing
---------------------------

The first landing was run one bench at a time on the schematic, and the changed plan (Miller
amplifiers, offset budget, start-up, drawn core) was read again by a reviewer who worked by
hand from the first cut's sizes. RV1 to RV3 come from runs, RV4 to RV7 from that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The tc bench at tt and 3.3 V over the fixed seeds gave a trimmed box up to 101.4 ppm/C
       (seeds 4, 15 and 23 over 60). The PTAT trim leaves each constant error as 2.8 ppm/C a
       millivolt, and A1's offset (0.97 mV sigma) reaches VREF ten times.
     - serious
     - A1's pair is eight 20/15 units a side (0.42 mV sigma over 100 seeds, pair and load), the
       VBE copies are 10/40 stacks at lower gm/I (0.19 % ratio sigma over 100 seeds), and the cascode
       bias sits lower to give them drain voltage at ss_cold. ``doc/mismatch.md`` has each
       term's sensitivity and sigma.
     - ``make tc-mismatch`` records before (19.1 to 101.4 ppm/C), after (19.1 to 42.0) and on
       the extracted core (18.6 to 67.5, seed 6 a listed miss); ``make error-budget``;
       amp_offset
   * - RV2
     - Both amplifiers were compensated by a capacitor to VSS, which is no Miller amplifier.
     - serious
     - Miller capacitor to the gate line with an equal cancelling capacitor from VDD into the
       load mirror's diode side; A1's tail gate is filtered from PG so that the cancelling
       capacitor's lower mirror pole does not cost the core margin.
     - psrr_1khz, loop_core_margin, loop_vbe_margin; the fault miller_to_gate_line
   * - RV3
     - At ss_cold A2's first stage slewed its 9.8 pF for about 17 us while VG held at VDD;
       startup_ramp was 32.3 us.
     - minor
     - See RV6. The start-up also kicks A1's filtered tail gate. The aim of 25 us is not met:
       the core conducts only once the PG injector has pulled PG about 1.5 V down through its
       gate load and the Miller capacitor, about 10 us after enable at ss_cold.
     - startup_enable, startup_ramp; ``doc/crossings.md``
   * - RV4
     - A2's second stage has a gain of about 1.6, so a bare Miller capacitor puts its
       right-half-plane zero just above crossover (about 16 degrees by hand).
     - serious
     - A 150 kohm nulling resistor (about 2/gm of the output device) in series with A2's Miller
       capacitor, and an equal one in series with its cancelling capacitor.
     - loop_vbe_margin at sel 0 and 2
   * - RV5
     - Matching the VBE copies by area alone (5 to 7 times) would put 6 to 8 pF on VG and leave
       A2 no stable window.
     - serious
     - The copies gain match by overdrive: 10/40 units at gm/I near 3, twice the first cut's
       gate area, with the cascode bias re-derived for ss, -40 C, 2.5 V (0.7 V on the mains).
     - loop_vbe_margin, line_regulation, function_corners at ss_cold
   * - RV6
     - With Miller compensation VG floats up through the capacitor while A2's output device is
       off, and DA2 charges through the cancelling capacitor.
     - medium
     - An injector pulls VG and a follower lifts DA2 while KICK is high, both inside A2.
     - startup_enable, startup_ramp at ss_cold
   * - RV7
     - A 97 % yield leaves the worst of 30 seeds near the limit.
     - medium
     - The constant error is budgeted for the worst seed: about 5.1 mV sigma at VREF now,
       against 10.5 mV in the first cut. The locked row is judged on the nominal circuit; the
       seeds' record and the model judge the spread.
     - ``doc/tc_mismatch_after.md``; model_yield (not built yet)

Review of the drawn core, the curvature correction and the buffer
----------------------------------------------------------------

The landed design with the drawn core was read as netlists, layout script and CI records (L
cases). The plan's curvature correction and buffered output were then read by hand with a
behavioural model of the kit's pnp (R3 cases). The buffer's cases wait for the buffer itself.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The trimmed box was held on the nominal circuit only; over 30 seeds of the extracted core
       it reached 67.5 ppm/C.
     - serious
     - The curvature branch cancels the pnp's curvature (under 3 ppm/C nominal at tt), and A1's
       pair and load, A2's load and the IF copies were enlarged. Over the same 30 seeds of the
       extracted corrected core the box runs from 2.6 to 58.3 ppm/C.
     - trimmed_tc_mismatch; ``doc/tc_mismatch_curvature.md``
   * - L2
     - The pending list called the report's label "met on the schematic" a tool fault, while
       signoff documents that label for any configuration with a listed cell that has no layout.
     - serious as a record
     - The row is removed; the README says that only konref_core is extracted in each figure.
     - the pending list
   * - L3
     - Extraction takes capacitance only, so the metal in series with the matched resistors, and
       its temperature coefficient, reach no bench.
     - serious
     - The layout script sums the drawn metal and vias in series with each matched resistor and
       refuses a ratio error over 0.05 %; the worst is 0.0105 % (R3 against R4). The model carries
       the metal and its coefficient.
     - ``make layout``; the model bench
   * - L4
     - At ss, -40 C and 2.5 V, A2's tail has 0.269 V across it against a Vdsat of 0.299 V.
     - serious
     - A2's pair of eight 20/15 units a side needs less gate drive, which leaves the tail
       208 mV beyond its Vdsat at ss_cold. The cascode bias diode went from 1/20 to 1.06/20, so
       that its sinks keep 72 mV there. The diode-connected masters are printed but not judged:
       their cascodes have about 0.1 V at ff_hot, which sets no ratio.
     - saturation_margin
   * - L5
     - DC points above about 55 C landed with the start-up half on and VREF near 0.93 V, and no
       bench started the circuit there.
     - serious
     - A transient at 125 C from KICK held at 1.2 V and VREF at 0.93 V must settle within 50 us;
       the psrr and line benches require a running core with its start-up released. The
       corrected core settles in 36.5 to 38.6 us except at ff_hot and 4.0 V, where it needs
       86.6 us and the row is listed in ``signoff/pending``.
     - false_state_recovery at ff_hot and ss_cold, 2.5 and 4.0 V
   * - L6
     - The start-up draws 87.6 nA at ff, -40 C and 4.0 V, a margin of 12 % to 100 nA.
     - minor
     - A pull-up stack of 60 devices and a release device of 0.42/15: 58.4 nA there. The
       corrected core's start-up holds its rows at the corners with under 3 us to spare and
       misses 50 us at three crossings, which are listed.
     - startup_release_fast_cold, startup_enable, startup_ramp
   * - L7
     - The loop margins were shown at code 16 only, while the tap's source resistance and node
       V's load change with the code.
     - minor
     - The loop bench takes the code.
     - loop_core_margin_end_codes, loop_vbe_margin_end_codes
   * - R3-1
     - The curvature branch pulls VREF about 76 mV low at zero slope.
     - serious
     - R3 of 18 units (153 kohm), a = 2 R3/R2 = 1.081, R4 of 63.7 kohm and f RT' of 30.7 kohm,
       derived together on the schematic; VREF at code 16 is 1.2005 V at tt. The R4 term moves
       the trim step to 0.67 V per unit of ln g, so 1/f steps by 0.454 % a code (steps near
       2.86 mV, reach 45.4 and 42.3 mV), and the trim procedure predicts with the R4 term and
       its change with the code (about 4 mV at code 0).
     - function_typical, function_corners, trim_step, trim_span_low, trim_span_high,
       trimmed_output; the trim procedure's known-answer tests
   * - R3-2
     - A PMOS-input first stage cannot drive a PMOS output device.
     - serious
     - Belongs to the buffer, which is not built yet.
     - the buffer's rows, when built
   * - R3-3
     - The buffer's settling does not fit inside the 40 uA supply row.
     - serious
     - Belongs to the buffer, which is not built yet.
     - the buffer's rows, when built
   * - R3-4
     - The bench's ADC switch barely conducts at ss_cold.
     - serious
     - Belongs to the buffer, which is not built yet.
     - the buffer's settling bench, when built
   * - R3-5
     - The first constant-error budget is out of reach by the stated means.
     - serious
     - A1 is at 0.26 mV sigma with its load (sixteen units a side), A2 at 0.34 mV (eight units a
       side, since sixteen slowed its start-up at ss_cold to 67 us), and the VBE copies stay at
       about 0.23 %, because larger copies left A2's loop 20 degrees of margin. E is fitted over
       temperature for each seed in the error budget: 7.70 mV sigma over the 30 seeds on the
       schematic, of which the measured sources make 5.97 mV. Most of the rest is the pnps' own
       mismatch, which the kit's card applies to XTI as well as to the saturation current
       (5.80 mV of E sigma with only the pnps' mismatch on, a run by hand).
     - ``doc/error_budget.md``, trimmed_tc_mismatch, model_yield
   * - R3-6
     - VREFB cannot hold 0.3 mV sigma against VREF.
     - minor
     - Belongs to the buffer, which is not built yet.
     - the buffer's DC row, when built

Review of the curvature-corrected core and of the supply-step plan
------------------------------------------------------------------

The landed curvature-corrected core was read as netlists and CI records and run at its corners
over the specification's supply and temperature range (L cases). The plan's section on supply
steps and start-up was then read by hand (R4 cases). The figures below come from
``signoff sim signoff/konref.toml BENCH --corner tt,ss_cold,ff_hot`` runs of the design as it
stands on 2026-12-26, with the extracted core and the other blocks as schematics, unless a case
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L8
     - A 1 us fall of VDD from 3.3 to 2.5 V at tt and -40 C drops VREF to 0.14 V for about
       75 us, and the rise back swings it between 1.6 and 0.53 V.
     - serious
     - Partly made. The cascode bias leg no longer feeds itself (an uncascoded PTAT copy sets
       NBIAS, 4 pF carries VC with the supply), and the start-up watches the core at all times.
       The worst recovery fell from 106.4 to 50.6 us, but the amplifiers' Miller capacitors
       still tie PG and VG to their first stages. The Miller return that would cure it was
       tried three times and is not landed (``doc/notes.md``); the rows are listed in
       ``signoff/pending`` with their figures. The line bench steps down as well as up.
     - supply_step_recovery, supply_step_excursion, gate_line_tracking_pg, _vg and _vc at
       every corner at -40 and 125 C; line_regulation
   * - L9
     - The start-up held its locked rows with 2 % to spare, and false_state_recovery read
       86.6 us at ff_hot and 4.0 V.
     - serious
     - Partly made: the start-up watches the core, the amplifiers' kick devices take a limited
       copy of KICK, and A1's tail is fed while KICK is high. The 25 us target is not reached,
       and the false state at ff_hot and 4.0 V still takes 87.3 us; both are listed.
     - startup_enable, startup_ramp, false_state_recovery, crossing_startup
   * - L10
     - Noise rose to 127 uV rms from 0.1 to 10 Hz with no breakdown by device.
     - medium
     - The noise estimate splits the output noise by device group at 1 Hz and 1 kHz; ``make
       noise`` writes it, and ``make datasheet`` gives it in the datasheet's record. It runs
       outside CI, since no row judges it.
     - the noise record and ``doc/datasheet_record.md``
   * - L11
     - The kit's pnp card ties each unit's XTI to its saturation-current draw, about 5 mV of E
       sigma.
     - medium
     - None in this round; the issue on mismatch margin takes it.
     - the error budget's pnp term, trimmed_tc_mismatch
   * - L12
     - The tc bench is 23 times the dc bench.
     - minor
     - None asked; the CI wall time is given in each closing note.
     - CI wall time
   * - L13
     - trimmed_tc_mismatch is met with 3 % to spare on the project's seeds.
     - minor
     - None in this round; the issue on mismatch margin takes it. Each netlist change
       reorders the draw, so the row is run again on each change.
     - trimmed_tc_mismatch
   * - L14
     - The locked start-up rows judged only each corner's own supply and temperature.
     - serious
     - The lock sweeps the start-up rows and the release current over -40, 27 and 125 C and
       2.5, 3.3 and 4.0 V; startup_enable and startup_ramp miss inside that range and are
       listed with their figures.
     - startup_enable, startup_ramp, startup_release over the range
   * - L15
     - The start-up bench could time a start-up that ends in the wrong state.
     - serious
     - Both start-up runs require VREF between 1.1 and 1.3 V and KICK below 0.3 V at the end,
       and VREF low before the enable; a run that does not end so prints no figure, which
       fails its row.
     - startup_enable, startup_ramp
   * - L16
     - Power-down was judged only by a stretch row, and the Python benches took any operating
       point.
     - minor
     - The powerdown bench holds VREF, node A and every gate line at their rails and the
       current under 1 uA at every corner, and the Python benches' batch runner fails a run
       whose log shows ngspice's transient fallback.
     - powerdown_rails, powerdown_current; ``tests/test_runner.py``
   * - R4-1
     - No remedy of the first plan carries a 0.8 V/us step at ss_cold.
     - serious
     - Tried three times, not landed. The third try (Miller capacitor returned to a regulated
       common-gate source) met the recovery and PG tracking at every corner but left a
       large-signal oscillation after the enable at ss, -40 C and 4.0 V, so it was taken back
       out (``doc/notes.md``).
     - supply_step rows, loop rows, psrr_1khz
   * - R4-2
     - The cancelling capacitors fail on both edges.
     - serious
     - Goes with R4-1: XCN and XRN stay until a Miller return lands.
     - supply_step rows, psrr_1khz
   * - R4-3
     - The planned supply-step bench could pass the failure that it exists to catch.
     - serious
     - Every step counts, a step without recovery prints the rest of the run, the limits are
       25 us and 50 mV, the injectors are held off only after the core has settled (a record
       outside CI), and the bench was first run on the circuit that it had to fail.
     - ``doc/supply_step.md``, ``doc/held_injectors.md``
   * - R4-4
     - More capacitance to VDD does not make a gate line follow VDD.
     - medium
     - Judged as a tracking error: each gate line's distance from VDD stays within 50 mV of its
       settled value during an edge. VC meets it only with the Miller return; PG and VG wait
       for R4-1.
     - gate_line_tracking_pg, _vg and _vc
   * - R4-5
     - The start-up's response rests on a pull-up current that is not there at 2.5 V.
     - medium
     - The sensing node carries 10.4 to 11.1 fF with its wire, the blanking delay is 1.26 to
       2.04 us (res_high_po and MIM) and the response 1.59 to 3.94 us in the start-up's block
       bench at tt, ss and ff (``benches/blocks/startup.sp``, run by hand).
     - false_state_recovery with its detection time; the start-up block bench
