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
