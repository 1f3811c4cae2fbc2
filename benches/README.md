# Konref testbenches

Each bench simulates the whole reference, every block as transistors, around the top `konref` in `circuit/konref.spice`. The sign-off configuration `signoff/konref.toml` names one bench for each row of the specification's limits, and signoff supplies the models, the corner's temperature, the supply `{vdd}`, the seed and the row's `at` parameters (`sel`). You run one bench at one corner with

    signoff sim signoff/konref.toml BENCH --corner tt

Once the core is drawn, both configurations simulate its extraction. The drawn core's own configuration, `signoff/konref_core.toml`, swaps only the core for its extraction, so the dc deck includes every other block's schematic itself; in `signoff/konref.toml` signoff drops those copies and supplies its listed cells.

## Common set-up

Every bench drives VDD from `{vdd}` through 10 ohm and every control pin (EN, TRIM4 to TRIM0, SEL1 and SEL0) through 1 kohm. A pin that switches has 100 ns edges. A pin that stays put is held by a DC source, and the mid code 16 is TRIM4 high. VREF carries its 10 pF gate load and VTEST the tester, 1 kohm into 100 pF.

An operating point of a self-biased loop can land in the dead state, so every bench starts from nodesets near the running levels (the start-up gate KICK at 0 V, the cascode bias VC at VDD - 2.55 V and NBIAS at 1.1 V among them) and checks that the core conducts (VREF above 0.5 V and node A above 0.3 V) before it prints a figure. The benches built on an operating point (psrr, offset, loop) and the trimrange bench also require VREF between 1.1 and 1.3 V and the start-up gate KICK below 0.3 V, well under the injectors' threshold (it reaches 0.135 V at ss_cold and 4.0 V). Under ngspice's HSPICE compatibility mode (`ngbehavior=hsa`), in which the sign-off runs the decks and the readout runs its sessions, an operating point above about 55 C can end on a state that the circuit never holds, with the start-up half on and VREF near 0.93 V, and DC sweeps of temperature or supply are worse, because each of their points restarts from gmin stepping. The line and tc benches therefore step the supply or the temperature and settle each point by transient. Where gmin and source stepping both fail, ngspice falls back on a transient operating point of 10 us, which ends before the start-up releases, so the benches built on an operating point set `optran 1 1 1 100n 300u 0` to make that fallback 300 us long. A measure that finds no event keeps its old value in ngspice, so each bench also checks its measures. When a check fails, the bench prints a line saying so and no figure, and the run fails.

## Benches

| Bench | Figures | How |
|---|---|---|
| dc | `vref_v` | VREF at code 16 after a 60 us transient, which must have settled to 0.1 mV over its last 10 us; an operating point must then agree within 1 mV |
| supply | `idd_ua` | VDD current averaged over 30 to 40 us of a transient, EN high |
| powerdown | `ipd_na`, `rails_mv`, `idd_ua` | EN falls at 20 us after the core has run; VDD current averaged over 60 to 80 us, once VREF and node A are below 50 mV (`ipd_na` for the stretch row, `idd_ua` for the project's own), and the largest distance at the end of VREF, VPTAT, nodes A, D, V and F, both tails, both first stages, NBIAS and KICK from VSS, and of PG, VG and VC from VDD |
| line | `reg_mv_per_v` | One transient that powers up from 0 V at 2.5 V, or at the corner's supply if that is lower (`uic`), and holds it for 300 us, then steps VDD from 2.5 to 4.0 V in 0.1 V steps (1 us edges, 100 us at each level), EN and TRIM4 tied to the supply; VREF is read at the end of each level and must lie within 1.1 to 1.3 V with node A above 0.3 V and KICK below 0.3 V, and must have moved under 20 uV over its last 20 us; the spread of VREF divided by 1.5 V |
| psrr | `psrr_db` | AC on the supply source, -20 log10 of VREF over VDD at 1 kHz |
| trimrange | `low_mv`, `high_mv`, `step_max_mv` | One transient that starts from the operating point at code 0 and steps the code from 0 to 31, one code every 50 us, as a tester trims a running part; each code is read at the end of its 50 us and must have moved under 10 uV over its last 10 us; the reach below and above code 16 and the largest step between adjacent codes |
| trim | `error_mv` | Command bench `benches/trim.py`, one ngspice run a sample (below) |
| tc | `box_ppm` | Command bench `benches/tc.py`, one ngspice run a supply (below) |
| saturation | `margin_mv` | Command bench `benches/saturation.py`: an operating point at code 16 with the test pin off, which must be the running state; Vds minus Vdsat (magnitudes, from the kit's BSIM4 devices) of every current source in mV, each printed, and the worst named before the figure (below) |
| model | `agreement_mv`, `yield_pct` | Command bench `benches/model.py`: block runs (core, Q3, mirror, A1, A2), the model with the curvature branch, and the whole reference at code 16 from -40 to 125 C settled by transients as in tc; the agreement is without the drawing's series metal, and what the metal moves VREF and the box by is printed beside it; at tt also 24 mismatch seeds of every block, 2,000 trimmed instances with the metal (the yield at 30 ppm/C printed on its own line, not judged) and the `.noise` estimate (below) |
| testmode | `shift_mv` | One transient: the test pin off for 60 us, then the row's selection, one other signal, the selection, the last signal and the selection again, each held 200 us; the worst VREF shift 200 us after each entry against VREF settled with the test off |
| startup | `enable_us`, `ramp_us`, `leak_na` | Two transients on the probed top: EN rising at 5 us with VDD up, then VDD ramping from 0 in 10 us with EN and TRIM4 following it; the time after which VREF stays within 1 mV of its final value, and the start-up cell's current (VDD pin plus the PG and VC injectors) over the last 10 us of the first run |
| offset | `vos_mv` | V(node A) minus V(TAP) in mV from an operating point; the row takes sigma over 30 mismatch samples |
| loop | `pm_core_deg`, `pm_vbe_deg` | Tian's method on the probed top, a series voltage and a shunt current injection, two AC runs for each loop; A1's loop is broken between AOUT and PG, A2's between VOUT and VG, with the row's `sel` 0 or 2 and `code` (16 unless the row sets it, TRIM4 to TRIM0 from its bits) |
| falsestate | `recovery_us`, `detect_us` | A transient at the row's 125 C from the false state (KICK held at 1.2 V and VREF at 0.93 V by `.ic` without `uic`, every other node solved around them and both released at t = 0), which must start there (VREF 0.85 to 1.0 V, KICK above 0.3 V at t = 0) and end running (VREF 1.1 to 1.3 V, node A above 0.3 V, KICK below 0.3 V, drift under 0.1 mV over the last 10 us of 200 us); the time after which VREF stays within 1 mV of final (below); `detect_us`, the time from the release to KICK above half the supply, is printed when the start-up fires, and the bench says so when it does not |
| ramp_1ms, ramp_10ms | `settle_us`, `late_us`, `vref_v` | VDD ramps from 0 to the corner's level in 1 ms or 10 ms with EN and TRIM4 tied to it through 1 kohm, then holds for 300 us; the time from the ramp's start after which VREF stays within 1 mV of its final value, the part of it after the ramp's end (0 when VREF settled earlier), and the final VREF with the start-up released |
| dip | `recovery_us`, `shift_mv`, `vref_v` | VDD falls from the corner's level to 0.8 V at 100 us for 50 us with 1 us edges, EN and TRIM4 tied to it; the time from the supply's return after which VREF stays within 1 mV of final, the change of VREF across the dip, and the final VREF |
| toggle | `enable_us`, `shift_mv`, `vref_v` | EN is low from 100 to 105 us with 100 ns edges while the reference runs; the time from EN's rise after which VREF stays within 1 mV of final, the change of VREF, and the final VREF |
| supplystep | `recovery_us`, `excursion_mv`, `pg_track_mv`, `vg_track_mv`, `vc_track_mv` | One transient of 2244 us: power-up to 3.3 V through 10 ohm, then eleven 0.8 V changes of VDD (1 us edges, 10 us moves and 100 us ramps, inside 2.5 to 3.3 V and 3.2 to 4.0 V), each held 150 us, 10 pF on VREF and the tester on VTEST; the worst time from a step to VREF within 1 mV of final, the deepest excursion of VREF, and how far each gate line's distance from VDD leaves its settled band during an edge; a step after which the core does not run counts the rest of the run (`doc/supply_step.md`) |

The model bench runs its block decks (`konref/blocks.py`) one after the other in its own run folder, and at tt the 24 mismatch seeds two at a time, each seed in a folder of its own, one thread an ngspice run. Each block deck prints one row a temperature, which the bench reads and refuses when a row is missing, repeated or garbled, and an operating point that ends outside its range (the start-up not released, A1's servo off its target, node V off node A) fails the run, as does a model point outside a block run's range (Q3's current outside 2.0 to 7.0 uA among them). The series metal comes from `build/layout/konref_core.txt`, the lines that `make layout` printed; the bench fails when that file is missing, garbled or older than the core's or the divider's netlist. `doc/model.md` describes the model and its figures. The model meets the reference within tens of microvolts, so the bench's entry lists `agreement_mv` in `as_printed`.

The testmode bench prints its figure as measured, though it is far below its limit, so its entry in `signoff/konref.toml` lists it in `as_printed`.

Operating points and DC sweeps above about 55 C once landed on a false state, with the start-up half on and VREF near 0.93 V. On the present circuit none of those tried at 125 C lands there (an op with and without the nodesets, `dc temp` from 27 C and from -40 C up to 125 C, and `dc vsupply` from 2.5 to 4.0 V, with ss and ff devices at 2.5 and 4.0 V, under `ngbehavior=hsa`), so the falsestate bench sets the state by its two levels instead. Where ngspice finds no initial point with both held, the transient starts elsewhere and the bench prints no figure.

The saturation bench judges the mirror's masters, copies and cascodes, the cascode bias devices, both amplifiers' tails, loads and output devices, and both input pairs, 55 devices in all; `konref/saturation.py` names them. A series stack of two equal units is judged at its drain-side unit, since the source-side unit runs in triode by design. konref_core's extraction renumbers its devices, so the bench finds A1's pair by its nets (gate on node A or the tap, drain or source on the tail, dummies left out) and fails unless both sides have the same number of units. A listed device that the netlist does not hold fails the run, so a device added to a block must be added to the list to be judged.

## Crossing runs

The supply benches and each block's shortest bench also run outside CI at the crossing corners, which the locked corners do not cover (slow transistors hot or with low resistors, fast transistors cold with high resistors or hot at 2.5 V). Their configuration is `benches/crossings/konref_crossings.toml`, kept out of `signoff/` so that CI does not run it. It includes the locked limits and adds the crossing corners, so signoff judges the rows there itself. You run one bench there with

    signoff sim benches/crossings/konref_crossings.toml dip --corner ss_hot

and the whole record with `make crossings`, which runs `benches/crossings.py` (four benches side by side, each bench's runs in turn, since they share its run folder) and writes signoff's printed lines into `doc/crossings.md`. The supply benches have no rows of their own, so signoff prints their figures unjudged, and the record names their nearest rows. `make crossings` fails only when a run gives no figure line.

## Held start-up run

`benches/records/supplystep_held.sp` repeats the supplystep bench with KICK and the injectors' gate KBIAS pulled to VSS from 150 us, after the core has settled, so that the reference must come back from every step on its own bias. Its configuration, `benches/records/konref_records.toml`, is kept out of `signoff/` so that CI does not run it, and its bench has no rows, so signoff prints the figures unjudged. You run it one corner at a time with

    signoff sim benches/records/konref_records.toml supplystep_held --corner tt --at temp=-40,27,125

`doc/held_injectors.md` holds the record.

## Probed top

`benches/konref_probed.spice` holds the top's instances with five joints brought out as ports: A1's output AOUT apart from PG, A2's output VOUT apart from VG, and the start-up cell's VDD, PG and VC pins. The startup bench ties each pair through an ammeter or directly, and the loop bench inserts its probes there. `tests/test_probed.py` fails when the probed top differs from `circuit/konref.spice` in anything else, so you must edit both files together.

Tian's loop gain is formed as

    T = (va ia - vp ip) / (2 vp ip - va ip - vp ia)

where va and vp are the voltages on the amplifier and the load side of the probe in the voltage run, and ia and ip the currents from the amplifier side and into the load side in the current run. This form needs no division by a probe voltage, which is zero where an output is an ideal current source. The phase margin is 180 degrees plus the unwrapped phase of T where its magnitude first falls through 1.

## Trim and temperature benches

`benches/trim.py` and `benches/tc.py` write a deck from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, the top and the bench circuit of `konref/readout.py`, and drive a single interactive ngspice run on it. The trim procedure sits between the readings and the simulation that uses its code, so the run takes commands one group at a time. Each script exits non-zero on any ngspice error, a missing or garbled value, a dead core or a reading that the trim procedure refuses.

| Script | Steps |
|---|---|
| trim | Reads V(VTEST) with SEL = 01, 10 and 11 at code 16, at the row's 27 C and 3.3 V; `konref.trim.trim_code` picks the code; VREF at that code, and the figure is its distance from 1.200 V in mV. The first reading powers up from 0 V in a 500 us transient with `uic`, and each later one, the VREF at the code among them, continues from the last state for 1 ms (below); each must end running and settled |
| tc | The same readings and code at 27 C and 3.3 V, then the temperature from -40 to 125 C in 5 C steps, at the code and the row's supply. A 100 us transient continues from the readings' state to -40 C. Each later temperature holds every node by `.ic` at a start state, solves the devices' inner nodes around it, and releases it into a transient: 60 us from the node voltages that -40 C ended on for the first step, then 30 us from each node's end voltage stepped on by its change over the last step. Each point must end with the core running and VREF moving under 20 uV over its last 20 us (5 us for the continued points); the figure is (max - min) / (mean x 165 C) in ppm/C |

The trim bench simulates only the chosen code, since the trimrange bench covers every code. No reading of either bench solves an operating point from scratch: with some mismatch seeds gmin and source stepping fail at a reading, and only ngspice's transient fallback, which the benches refuse, found the running state (record "Trim readings that needed the transient fallback" in `doc/notes.md`). The tc bench carries each temperature's end state into the next as parameters of one `.ic` line a node (`alterparam`, then `reset`, which rebuilds the circuit from memory in about 0.3 s), since an operating point at a new temperature needs gmin stepping and a DC sweep of temperature falls back on it after a few points. The `.ic` lines work without `uic`, so the nodes inside the devices, which take no `.ic`, are solved at the start. The loops ring for about 40 us after a step of the temperature, so a start from the last end state alone needs a 60 us run; the stepped-on start lies within microvolts of the new state and settles in 30 us. `python3 benches/tc.py --method transient` runs the former sweep, a 100 us transient from its own operating point at every temperature, for comparison; the record "tc bench run time" compares the two. The deck writing, the parsing of printed values and the figures' arithmetic are in `konref/readout.py`, with its tests in `tests/test_readout.py`.

## Mismatch records

Two scripts record the spread over mismatch outside CI, both on the fixed seeds 1 to 30 that the rows' `samples` use.

| Target | Script | What it writes |
|---|---|---|
| `make tc-mismatch` | `benches/tc_mismatch.py` | runs `signoff sim signoff/konref.toml tc --corner tt --samples 30 --at vdd=3.3` and writes each seed's readings, trim code and box to the record named by `RECORD` (default `doc/tc_mismatch_after.md`); a seed without a code or a box fails the record |
| `make error-budget` | `benches/error_budget.py` | sweeps the schematic at tt, 3.3 V and code 16, untrimmed, over 12 temperatures from -40 to 125 C (27 C among them), each circuit in one ngspice run: the nominal circuit, the same with each source perturbed alone (a 1 mV source at A1's or A2's input, or the VBE copy into R2, branch A, the IF copies or the PTAT copies into VREF 0.5 % wider, on copies of the circuit in `build/error_budget/`) and the fixed seeds, two runs at a time. Each seed's VREF(T) less the nominal's is fitted to E + P T/T0 (T in kelvin, T0 = 300.15 K); each source's deviation in the seed's own run, times the perturbed circuit's sensitivity at each temperature, is fitted the same way into that source's part of E. Writes the record named on the command line (`build/error_budget.md`); `--circuit` budgets another folder of block files and `--seeds` takes more seeds |

The budget's sweep starts at -40 C from a 100 us transient and continues in 5 C steps, each a 60 us `uic` transient from the last point's node voltages, as the tc bench does ("Trim and temperature benches") but twice as long, since a 30 us point still rang by 39 uV at -35 C on the present schematic. Every point must end running and with VREF moving under 20 uV over its last 10 us, every probed device must be in the rawfile, and each perturbation must change exactly its own devices; anything else fails the run. `doc/mismatch.md` explains the budget, and `doc/error_budget.md` is the record of its latest run.

## Run time

Each operating point of the present circuit needs ngspice's gmin stepping, and so does each point of a DC sweep, which costs about 3 s and 7 s of one core respectively. The line bench, built on many such points, and the trimrange bench, a 1.8 ms transient, take minutes, while the transient and AC benches take seconds, and tc about half a minute. The latest figures and wall times are in the sign-off report.
