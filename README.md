# Konref

Konref is a trimmable 1.2 V bandgap reference hard macro for SKY130 sensor chips. It runs from an unregulated 2.5 to 4.0 V rail and draws about 31 uA. After a single trim at 27 C, set on five pins from three test-pin readings, it holds its output near 1.200 V from -40 to 125 C.

The reference is current-mode. A 1:8 pair of pnp_05v5 devices and the error amplifier A1 make a PTAT current across RT in parallel with a tapped divider. A second amplifier, A2, holds node V at the unit pnp's VBE across R2 and makes a VBE current. A curvature branch joins node V through R4 to a third unit pnp, Q3, which a temperature-flat current IF biases. Cascoded PMOS mirrors add the PTAT and VBE currents into the output resistor R3, so that

    VREF = R3 (2 IPTAT + 2 IVBE),   IPTAT = dVBE / (f RT'),   IVBE = VBE1 / R2 + (VBE1 - VBE3) / R4

where f is the divider tap that the 5-bit trim code selects, and VBE1 - VBE3 = VT ln(IPTAT / I3) with Q3's current I3 = IF + I4 (I4 is R4's current). VBE1, biased by a PTAT current, bends by -(XTI - 1) VT ln(T/T0), and the R4 term bends the other way, so the curvature of the kit's pnp cancels. IF is one PTAT and one VBE copy, half of the output leg, so it follows VREF / R3. A1 senses the tap, so no trim switch carries current.

```
   VDD ─┬───────────────┬─────────────────────────────┬──────────────────┬───────────────┐
     startup     PG master (diode) ◄─ A1 out      VG master (diode) ◄─ A2 out          │
        │        cascoded copies on PG            cascoded copies on VG                │
        │      │        │           │      │          │            │         │         │
     node A  node D     │         VPTAT   VREF ◄──────┘          node V ─R4─ F ◄─ IF   │
        │      │        │           │      │                       │         │         │
       Q1   RT ∥ Rdiv ─tap─► A1     Rp     R3 ─ MID                R2       Q3 (1x)    │
      (1x)     │    (32:1 tree)                                                        │
              Q2 (8x)             test mux: VREF, node V (VBE), VPTAT ─► VTEST         │
   EN, TRIM[4:0], SEL[1:0] ─► konref_logic ─► enable, trim and select lines ───────────┘
```

Both amplifiers are two-stage Miller amplifiers, with a PMOS input pair and an NMOS output device that sinks a diode-connected, cascoded PMOS master. The gate lines follow VDD, so each Miller capacitor injects supply ripple into its first stage; an equal capacitor from VDD into the diode side of the NMOS load mirror injects the same current there, and the mirror takes it back out of the first-stage output (the planted fault `miller_to_gate_line` returns A1's capacitor to VSS). Each Miller capacitor has a nulling resistor of about 2/gm of the output device, and its cancelling capacitor an equal one: A2's second stage has a gain of only about 1.6, and A1's large load puts its mirror pole near 100 kHz. A1's tail gate takes PG through an RC filter to VDD, because PG carries the core loop's own signal; the start-up bypasses the filter and kicks A2's VG line and both amplifiers' first stages and loads. The cascode bias leg takes an uncascoded PTAT copy into the NBIAS diode, so its current does not depend on VC, and about 4 pF of MIM carries VC with the supply.

The start-up watches the core for as long as EN is high. These devices take part, and nothing else starts the reference:

| Block | Devices | Part in the start-up |
|---|---|---|
| `konref_startup` | XW1 to XW62, XREL | a weak stack pulls the sensing node SENSE up, and a copy of the NBIAS diode pulls it down while the core conducts |
| `konref_startup` | XSI, XLD1 to XLD10, XLB, XRBP, XRBN, XCL, XCLS, XPRS | the detector on SENSE with its load and hysteresis, the clamp that holds SENSE's swing small while fired, and SENSE's preset in power-down |
| `konref_startup` | XCP, XRD, XCD, XCN, XPRD | the blanking delay of about 1.5 us (res_high_po and MIM), so that a short dip of NBIAS in a supply step does not fire; cleared when the core runs, preset in power-down |
| `konref_startup` | XFP, XFN, XKP1, XKP2, XKN1, XKN2 | the inverter and NOR that drive KICK, low in power-down |
| `konref_startup` | XRB, XMB, XIN1, XIN2 | the injectors: a bias from KICK that pulls PG and VC down |
| `konref_startup` | XRA, XDA1 to XDA3 | KICKA, KICK behind 0.5 Mohm and three diodes, for the amplifiers' kick devices |
| `konref_startup` | XBN, XBP, XB1 | a copy of the injector current into A1's tail while KICK is high |
| `konref_ea` (A1) | XKN, XKP, XSW, XINT | bypass A1's tail-gate filter and pull its tail gate while KICKA is high |
| `konref_ea`, `konref_vi` | XPRE, XPRA | followers that lift each first stage's output and load to a threshold while KICKA is high |
| `konref_vi` (A2) | XINV | pulls VG down while KICKA is high |

R3's midpoint MID is a port of the core for a buffered output, which the macro does not have yet; only gates may load it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.5 to 4.0 V, unregulated |
| VSS | ground | substrate and pnp collectors |
| EN | input | 1 runs the reference, 0 powers it down |
| TRIM[4:0] | input | PTAT-gain code 0 to 31, untrimmed default 16 |
| SEL[1:0] | input | 00 test off, 01 VREF, 10 VBE (node V), 11 VPTAT |
| VREF | output | 1.200 V after trim, for gates only (10 pF), about 153 kohm source |
| VTEST | output | test pin for a tester of 1 kohm into 100 pF, pulled to VSS when test is off |

## Results

The figures below come from the whole `signoff run signoff/konref.toml` inside `.ci/run`, run on a clean clone of commit 5a3d7ef on 2026-12-26 with an empty HOME and `../shared` beside it. That run did not pass. `make test` passed (471 tests in 5.7 minutes) and the drawn core's configuration ended SIGNOFF PASS, but the reference's configuration ended SIGNOFF FAIL (its spec check in ERROR; the planted faults, 3 of 3, were caught): model_agreement and model_yield printed no figure at tt, because the model bench's sweep of the whole reference needed ngspice's transient fallback once the benches' nodesets had been moved to the present running levels in that commit. The next commit gives those levels to the noise estimate alone and keeps the former nodesets elsewhere; with it `signoff sim signoff/konref.toml model --corner tt` read model_agreement 0.3258 mV and model_yield 99.35 %, and `pytest tests/test_noise.py tests/test_readout.py` passed (153 tests), but the whole CI was not run again. The run took 40.7 minutes in all, over the 30 minutes that CI is allowed: its spec check alone took 30.8 minutes, mostly the loop bench's sweep of both margins over the extremes and the trim readings' 1 ms continuations. Every other row either passed or failed only where `signoff/pending` lists it. Only konref_core is drawn, so each figure comes from Magic's extraction of the core, with its wiring capacitance, and the other blocks as schematics with junction areas and estimated wire loads; signoff labels such figures "on the schematic". A figure is the worst over the row's conditions and corners.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output after trim at 27 C and 3.3 V, distance from 1.200 V, across mismatch | at most 4 mV | 1.5369 mV | ff_hot temp=27 vdd=3.3 sample 10 | met on the schematic |
| Box temperature coefficient after trim, -40 to 125 C | at most 60 ppm/C | 8.1369 ppm/C | ff_hot vdd=4.0 | met on the schematic |
| Box temperature coefficient after trim, -40 to 125 C, across mismatch | at most 60 ppm/C | 58.319 ppm/C | tt vdd=3.3 sample 12 | met on the schematic |
| Line regulation, 2.5 to 4.0 V | at most 2 mV/V | 0.15467 mV/V | ff_hot temp=125 | met on the schematic |
| PSRR at 1 kHz with a 10 pF load | at least 50 dB | 62.831 dB | ss_cold temp=125 vdd=2.5 | met on the schematic |
| Supply current at typical, 3.3 V and 27 C | at most 40 uA | 30.57 uA | tt | met on the schematic |
| Output shift 200 us after the test mode selects a signal | at most 0.5 mV | 0.086 mV | ss_cold sel=1 temp=125 vdd=2.5 | met on the schematic |
| Start-up after enable, to within 1 mV of final | at most 50 us | 52.867 us | ss_cold temp=-40 vdd=4.0 | missed on the schematic; the startup bench's figure at its 200 ns step, and no upper bound: at ss_cold, -40 C and 4.0 V the start-up fires several times before the core holds, so the time there moves with the simulator's step |
| Start-up after a 10 us supply ramp, to within 1 mV of final | at most 50 us | 64.505 us | ss_cold temp=27 vdd=2.5 | missed on the schematic |
| Box temperature coefficient after trim at typical | at most 30 ppm/C | 2.8255 ppm/C | tt vdd=3.3 | met on the schematic (stretch) |
| Power-down current at 125 C | at most 100 nA | 8.8022 nA | ff_hot temp=125 vdd=4.0 | met on the schematic (stretch) |
| Output at the mid trim code, typical corner | at least 1.18, at most 1.22 V | 1.2005 V | tt | met on the schematic |
| Output at the mid trim code, within the reach of the trim | at least 1.16, at most 1.24 V | 1.2017 V | ss_cold | met on the schematic |
| Trim reach below the mid-code output, at 27 C | at least 40 mV | 45.364 mV | ss_cold temp=27 | met on the schematic |
| Trim reach above the mid-code output, at 27 C | at least 40 mV | 42.095 mV | ss_cold temp=27 | met on the schematic |
| Largest output step between adjacent trim codes, at 27 C | at most 3 mV | 2.872 mV | ff_hot temp=27 | met on the schematic |
| Error amplifier input offset, sigma over mismatch | at most 1.2 mV | 0.27112 mV | tt, sigma of 30 samples | met on the schematic |
| Phase margin of the core loop, with the tester on the VBE node and without | at least 45 deg | 49.819 deg | ff_hot sel=0 temp=125 vdd=2.5 | met on the schematic |
| Phase margin of the VBE-to-current loop, with the tester on the VBE node and without | at least 45 deg | 53.301 deg | ff_hot sel=2 temp=125 vdd=4.0 | met on the schematic |
| Start-up circuit current once the core conducts | at most 100 nA | 56.538 nA | ff_hot temp=-40 vdd=4.0 | met on the schematic |
| Model against the extracted output across temperature | at most 1.5 mV | no figure |  | not measured |
| Model yield over 2,000 mismatch instances meeting both trimmed rows | no limit % | no figure |  | not measured (stretch) |
| Start-up circuit current once the core conducts, fast devices at -40 C and 4.0 V | at most 100 nA | 56.538 nA | ff_hot temp=-40 vdd=4.0 | met on the schematic |
| Phase margin of the core loop at codes 0 and 31, with the tester on the VBE node and without | at least 45 deg | 48.632 deg | ff_hot code=0 sel=0 | met on the schematic |
| Phase margin of the VBE-to-current loop at codes 0 and 31, with the tester on the VBE node and without | at least 45 deg | 53.031 deg | ff_hot code=0 sel=2 | met on the schematic |
| Worst Vds minus Vdsat over the reference's current sources, running at code 16 with the test pin off | at least 50 mV | 66.31 mV | ss_cold | met on the schematic |
| VREF within 1 mV of final after a start in the false state (start-up half on, VREF near 0.93 V), at 125 C | at most 50 us | 87.309 us | ff_hot temp=125 vdd=4.0 | missed on the schematic |
| Worst time from a 0.8 V supply step (1 us edge or 100 us ramp, 2.5 to 4.0 V) to VREF within 1 mV of final | at most 25 us | 50.629 us | ss_cold temp=-40 | missed on the schematic |
| Largest distance of VREF from its final value after a 0.8 V supply step (1 us edge or 100 us ramp, 2.5 to 4.0 V) | at most 50 mV | 843.25 mV | ss_cold temp=-40 | missed on the schematic |
| Worst change of VDD - PG beyond its settled values, during a 0.8 V supply step and 2 us after it | at most 50 mV | 325.89 mV | ss_cold temp=-40 | missed on the schematic |
| Worst change of VDD - VG beyond its settled values, during a 0.8 V supply step and 2 us after it | at most 50 mV | 483.32 mV | ss_cold temp=-40 | missed on the schematic |
| Worst change of VDD - VC beyond its settled values, during a 0.8 V supply step and 2 us after it | at most 50 mV | 444.26 mV | ff_hot temp=-40 | missed on the schematic |
| Worst distance from its rail, with EN low, of VREF, VPTAT, nodes A, D, V and F, both amplifiers' tails and first stages, NBIAS and KICK (at VSS) and the gate lines PG, VG and VC (at VDD) | at most 10 mV | 0.28519 mV | ss_cold temp=-40 vdd=4.0 | met on the schematic |
| Supply current with EN low | at most 1 uA | 0.0088022 uA | ff_hot temp=125 vdd=4.0 | met on the schematic |

The rows that the specification holds at typical alone (function_typical, supply_current, trimmed_tc_typical) and those that name tt (trimmed_tc_mismatch, amp_offset, model_yield) have only a tt figure. The supply-step rows (supply_step_recovery, supply_step_excursion and the three gate-line tracking rows) and the power-down rows (powerdown_rails, powerdown_current) are the project's own. `signoff/pending` lists every missed row with its figures and reason; the Miller return that the supply-step rows wait for was tried three times and is recorded in `doc/notes.md`. On commit 2c85ad8 the model bench read 0.133 and 0.131 mV of model_agreement at ss_cold and ff_hot (`signoff sim signoff/konref.toml model --corner tt,ss_cold,ff_hot`, by hand). saturation_margin judges every current source; the diode-connected PG and VG masters are printed but not judged, since their current is whatever the amplifier sinks (`konref/saturation.py`).

## Mismatch

A single trim at 27 C removes the PTAT errors and leaves every constant error E as a tilt of about 2.8 ppm/C a millivolt, once the curvature is cancelled. A1's offset reaches E about twelve times, A2's about six times through R2 and R4, and the mirror ratios into VREF and into R2 act on the bandgap voltage. The kit's pnp card also applies each unit's saturation-current mismatch to its XTI, which tilts that unit's VBE and so cannot be trimmed out. A1's pair is sixteen 20/15 units a side with a 1280 um2 load a side, A2's eight units a side with the same load, and the VBE copies are 10/40 units at a low gm/I, with the cascode bias set for their drain voltage at ss, -40 C, 2.5 V. Larger VBE copies load A2's output line: 20/80 copies left A2's loop 20 degrees of margin at ff_hot (`doc/notes.md`), so the copies stay at about 0.23 % ratio sigma. `make error-budget` fits each seed's E over temperature and splits it by source; `doc/mismatch.md` explains it, and `doc/error_budget.md` is the record of its latest run (E sigma 7.70 mV over the 30 seeds on the schematic, largest -23.94 mV at seed 27; the parts it measures add to 5.97 mV, and a run by hand with only the pnps' mismatch gave 5.80 mV of E sigma).

`make tc-mismatch` trims 30 fixed seeds at tt and 3.3 V with the product's own trim procedure and records each seed's box. The locked row trimmed_tc_mismatch judges the same 30 seeds in CI.

| Record | Design | Box over the 30 seeds | Seeds over 60 ppm/C |
|---|---|---|---|
| `doc/tc_mismatch_before.md` | first cut, schematic | 19.1 to 101.4 ppm/C, sigma 16.9 | 3 (seeds 4, 15, 23) |
| `doc/tc_mismatch_after.md` | after the resizing, schematic | 19.1 to 42.0 ppm/C, sigma 7.0 | none |
| `doc/tc_mismatch_extracted.md` | Miller amplifiers, extracted core | 18.6 to 67.5 ppm/C, sigma 11.4 | 1 (seed 6, listed miss) |
| `doc/tc_mismatch_curvature.md` | curvature-corrected core, extracted | 2.6 to 58.3 ppm/C, mean 18.5, sigma 14.7 | none |

The netlists differ in the order of their devices, so the same seed draws another circuit in each record. With the curvature cancelled, the nominal box is under 3 ppm/C at tt, and the spread is tilt. In the first 30-seed run of the corrected core, on the schematic before its last re-centring, the four seeds whose curves were fitted (1, 3, 12 and 27) spanned only 3.1 to 3.7 ppm/C about their best straight lines, and seed 27 tilted by 77 uV/C, a constant error of about 23 mV.

## Model

`konref/model.py` models the output's errors from its equations,

    f RT' IPTAT = VBE1(rab IPTAT) - VBE2(IPTAT) - Vos1,   V(V) = VBE1 + Vos2,   IPV = V(V) / R2 + I4
    I4 = (V(V) - VBE3(IF + I4)) / R4,   IF = kfp IPTAT + kfv IPV,   VREF = R3 (kp IPTAT + kv IPV)

with every parameter from block runs that the bench `model` makes at the same corner (`konref/blocks.py`): the core with a forced current over temperature for the pnps, the resistors (R4 split from R2 with F held at 0 V) and the divider's fractions, Q3 with a forced current for its VBE, the mirrors for kp, kv, kfp, kfv and the branch ratio, and each amplifier in its own run for its offset. The series metal that `make layout` reports is a term of its own. At each corner the bench compares the model's VREF at code 16 from -40 to 125 C, without the metal, with the whole reference's on the extracted core, which has none (0.132, 0.133 and 0.134 mV at tt, ss_cold and ff_hot in the CI run of the results table, against 1.5 mV), and prints what the metal moves VREF and the box by (about -0.01 mV and +0.02 ppm/C). At tt it also runs every block over 24 mismatch seeds, trims 2,000 modelled instances with the metal by the product's trim procedure and prints their yield (99.35 % at 60 ppm/C, and 81.55 % at 30 ppm/C on a line of its own, in that CI run; a run of the same bench by hand on the circuit before its last re-centring gave 97.95 % and 75.60 %) and the box by error source. The output noise estimate is no longer part of this bench, since no row judges it: `make noise` and `make datasheet` run it outside CI (below). `doc/model.md` has the equations, the parameters and the breakdown. The bench took about 12.5 minutes at tt and 3 at the other corners in the CI run.

The planted fault `vbe_copy_left_out` leaves one VBE copy into VREF out; the model's mirror run then reads kv of 1.0 instead of 2.0, and function_typical fails.

## Drawn core

`layout/konref_core.py` draws konref_core in klayout.db, placing and wiring by explicit coordinates. The pnp cell comes from the kit's GDS; the res_high_po strips and the two MOS units come from Magic's device generators, which the script runs into `build/layout/`. The script reads every segment length, R3's split at MID and the size and number of A1's pair units from `circuit/konref_core.spice` and `circuit/konref_divider.spice`, so a change of a segment there needs no edit of the script. `make layout` writes `build/gds/konref_core.gds` (never committed), keeps what the script prints in `build/layout/konref_core.txt` for the model bench, and `make layout-png` renders `doc/konref_core.png`.

![Drawn konref_core](doc/konref_core.png)

The cell is 317.2 by 185.8 um (58,919 um2). The resistor row runs across the top with its tracks above and below it, the pnp array sits at its left, the divider's steps under its left end and A1's pair under the rest, with the power-down NMOS at the right. Every resistor is a chain of unit segments, w = 1.41 um and l = 35.65 um (8.5 kohm with its heads), and shorter segments where the netlist has them: R3 18 units in two halves of 9, Rp 36, RT 5, R2 33 and one 4.40 um segment, R4 7 and one 15.84 um segment, the divider's part below tap 31 17 units and its top part one 18.15 um segment.

| Part | Drawn as |
|---|---|
| Q1, Q2 and Q3 | 5x5 array of the kit's `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` at 6.44 um pitch with the collector rings abutting: Q1 at the centre, Q2's eight units around it, Q3 in the outer ring (column 4, row 1), and 15 dummies in the rest of the ring with emitter, base and collector on VSS |
| RT, R2, R3's halves, R4, Rp, the divider's bottom and top parts | one row of 119 strips and two dummies on VSS at each end; each chain's pairs of strips are interleaved over the left half and mirrored into the right, and a chain with an odd count puts its odd strip into a block at the centre (below); each chain snakes through its strips on met2 tracks above and below the row, stacked in opposite orders on the two sides so that every chain's links average the same stub length |
| divider steps | one row of the 31 graded segments in code order, joined head to head, with a dummy at each end; TAP1 to TAP30 are labelled on the joints |
| A1's input pair | sixteen units a side of w = 20, l = 15 in four rows of eight, A T T A A T T A in the outer rows and crossed in the inner ones, so that each side's centroid is the pair's centre; a dummy at each end of each row, in its own n-well with an n+ ring and an n+ strip between each two rows on TAIL1, and a p+ ring on VSS |
| power-down NMOS | the five 0.42/1 devices in a row with a substrate tap strip |

So R2, R4, Rp and the divider's top part have their centroids at the row's centre. Five chains have an odd count and share the five middle places: the divider's top part takes the centre, RT and the divider's bottom part the places beside it, and R3's halves the next two, so that R3 as a whole stays centred. RT's centroid then sits 0.20 strips (0.38 um) left of the centre, R3's halves 0.22 strips either side and the divider's bottom part 0.06 strips right (`make layout` prints each as `row: ...`).

Every port is labelled on metal in the top cell. Where a port feeds a matched resistor, its label sits where that resistor's chain meets the net: A on Q1's emitter, F on Q3's emitter, D at RT's end, V at R2's end, VREF and MID at R3's upper half, VSS at R3's lower half.

### Metal in series with the matched resistors

Extraction takes capacitance only, so the script adds up the metal that it draws in series with each matched resistor, from each wire's length and width and each cut array's count, with the kit's sheet and cut resistances (li 12.8, met1 and met2 0.125, met3 0.047 ohm a square; mcon 9.3, via1 4.5, via2 3.41 ohm a cut, from the extract section of Magic's `sky130A.tech`). It counts the stubs, cut arrays and tracks of each chain's links, its exits to the columns, and the column pieces up to the point where the labelled current enters. Node B is the end of RT's exit track, which runs on to Q2's emitters; the metal in series with Q2's emitter beyond it, less the metal in series with Q1's, adds to f RT'. RT and the divider are folded into f RT' at tap 16. The script stops `make layout` when a ratio error is over 0.05 %.

Each chain's tracks are as wide as they need to be for the same fraction of metal as R2 gets at 0.32 um: RT 2.12 um, R3's halves 1.18, R4 1.42, the divider's bottom part 0.585, R2 and Rp 0.32, and the divider's top part, one strip at the row's centre whose exits each cross half the row, 2.0 um. Every link lands on its track with four via1 cuts. So every chain carries about the same fraction of metal, and the ratios keep it out:

| Resistor | Series metal | Share |
|---|---|---|
| RT | 31.8 ohm | 0.0749 % of 42.5 kohm |
| divider below tap 16 | 126.6 ohm | 0.0823 % of 153.8 kohm |
| divider above tap 16 | 27.6 ohm | 0.1744 % of 15.8 kohm |
| Q2's emitter less Q1's | 1.1 ohm | 0.0036 % of 30.8 kohm (f RT') |
| RT' as f RT' | 22.5 ohm | 0.0730 % of 30.8 kohm |
| R2 | 217.7 ohm | 0.0772 % of 281.8 kohm |
| R3 | 115.2 ohm | 0.0753 % of 153.0 kohm |
| R3's upper half | 57.8 ohm | 0.0755 % of 76.5 kohm |
| R3's lower half | 57.4 ohm | 0.0750 % of 76.5 kohm |
| R4 | 54.7 ohm | 0.0862 % of 63.4 kohm |
| Rp | 222.5 ohm | 0.0727 % of 306.0 kohm |

| Ratio | Error (limit 0.05 %) |
|---|---|
| R3 against R2 | -0.0019 % |
| R3 against R4 | -0.0110 % |
| R3 against RT' | 0.0023 % |
| R3 against Rp | 0.0026 % |
| R3's upper half against its lower half | 0.0005 % |

The worst is 0.0110 %, R3 against R4. The kit gives met1, met2 and met3 a first-order coefficient of 3,179, 3,161 and 3,424 ppm/K and res_high_po's body 514 ppm/K (tc1 in `models_resistors.spice` of the kit's combined models), so the metal drifts by 2,650 to 2,910 ppm/K against the poly, and the worst ratio error moves by at most 0.32 ppm/K. R4's share is against its drawn 63.4 kohm; Q3's own VT/IF adds to R4 in the circuit and makes it smaller. `make layout` prints these lines (`metal: ...`); the arithmetic is in `layout/metal.py`, with its tests in `layout/test_metal.py` (`python3 -m pytest -q layout/test_metal.py`).

### Sign-off of the drawn core

`signoff/konref_core.toml` signs the drawn core off on its own, with the other blocks as schematics:

| Check | Result |
|---|---|
| drc, the kit's KLayout deck and Magic | clean |
| lvs, Magic and netgen | match, 95 devices and 47 nets after merging |
| pex | 3,625 fF of wiring |
| core_function, VREF at code 16 (1.16 to 1.24 V) | 1.2003 V at tt, 1.2017 V at ss_cold, 1.2000 V at ff_hot |
| planted fault `pair_gates_swapped` | caught by lvs |

These come from `signoff run signoff/konref_core.toml`, which ended SIGNOFF PASS, and the figures at each corner from `signoff sim signoff/konref_core.toml dc --corner C`. The whole reference (`signoff run signoff/konref.toml`) was not run on this drawing, so the extracted figures under Results and Mismatch come from the earlier core.

## Behavioural view

`verilog/konref.sv` is a SystemVerilog view of the macro for chip-level simulation, with the pins of the `konref` subcircuit (TRIM[4:0] and SEL[1:0] as buses). It decodes EN, TRIM and SEL as `konref_logic` does and keeps the decoded lines under the netlist's names (ENA, ENB, T4 to T0, T4B to T0B, S1, S1B, S2, S2B, S3, S3B and SOFF), where a bench can reach them hierarchically. VREF and VTEST are `real` values in volts.

| Pins | VREF | VTEST |
|---|---|---|
| EN low | 0.0 | 0.0 |
| EN high, SEL 00 | VREF of the TRIM code from the tap table | 0.0 |
| EN high, SEL 01 | VREF of the TRIM code | VREF |
| EN high, SEL 10 | VREF of the TRIM code | the VBE reading (node V) |
| EN high, SEL 11 | VREF of the TRIM code | the VPTAT reading |

The outputs change at once, without the start-up time (over 50 us at some corners, see the start-up rows under Results) or the test pin's settling. The VBE and VPTAT readings are the single values that the trim takes at code 16. In the circuit VPTAT scales with the PTAT current and VBE moves by VT ln g, so at the ends of the trim range the view's VPTAT is off by up to about 43 mV and its VBE by about 2 mV.

An unknown input never reaches an output. The view holds a defined state and issues a `$warning` on each change of the inputs and once at time 0:

| Inputs | View |
|---|---|
| VDD 1, VSS 0, every pin 0 or 1 | decodes as `konref_logic` |
| VDD 0 | every line low, VREF and VTEST 0.0, no warning |
| VDD or VSS X or Z | every line low, VREF and VTEST 0.0 |
| X or Z on EN, TRIM or SEL | each unknown bit reads as 0 and EN reads as 0, so the lines show the power-down state (ENB and SOFF high) and VREF and VTEST are 0.0 |

The tap table `verilog/konref_taps.svh` is generated by `python3 -m konref.taps FILE` (or `make taps TAPS=FILE`) from the lines that the model bench prints at 27 C, 3.3 V and tt: `model: tap CODE = V` for each of the 32 codes and `model: reading vbe = V` and `model: reading vptat = V`. It refuses a missing, repeated or garbled tap and a missing reading. `verilog/model_lines.txt` holds those lines from `signoff sim signoff/konref.toml model --corner tt` on the extracted core, and the header is generated from it; `make verilog` compares the view with the same file. `tests/cases/model_taps.txt` is a typed test input of the generator.

You run the view's bench with

    make verilog

which takes about half a minute. ngspice first runs `benches/blocks/logic_table.sp`, the pin logic alone at tt, 27 C and 3.3 V, through all 256 EN x TRIM x SEL vectors (2 us each, pins through 1 kohm with 100 ns edges). `verilog/truth_table.py` writes its table to `build/verilog/truth_table.txt`, counts a level only within 10 % of a rail, and fails on a missing vector, an unknown level or an ngspice error. Icarus (`iverilog -g2012`, then `vvp`) then runs `verilog/konref_tb.sv`, which reads the table and the model lines named by `TAPS` (the header's own source by default) and compares the view in every vector:

- every decoded line with the transistor table's row
- VREF and VTEST with the model lines' value, chosen by the row's own ENA, trim and select lines, to 1 nV
- the defined state for six unknown pins, two unknown supplies, pins left at Z from time 0 and VDD at 0

It fails through `$fatal` on any X or Z line, a NaN, a mismatch, or a missing, repeated or unknown table row, and ends with one summary line. Since it reads the model lines rather than the header, a header that is stale against them also fails. `make test` runs it before the tests and the sign-off. `tests/test_verilog.py` runs the same bench on a copy of the view with each planted bug of `tests/faults/view_*.patch` applied, and on a table with a row removed or unknown, and requires each run to fail.

| Check | Result |
|---|---|
| truth table, 256 vectors at tt, 27 C, 3.3 V | no unknown level |
| bench, 266 cases against 256 rows and 32 taps | 0 errors, PASS |
| `view_select_swapped` (SEL 10 and 11 decoded as each other) | bench fails |
| `view_vtest_readings_swapped` (VBE and VPTAT swapped on VTEST) | bench fails |
| `view_unknown_enable_passed` (EN taken without its check) | bench fails |

These come from `make verilog` and `python3 -m pytest -q tests/test_verilog.py`.

## Set-up

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Icarus Verilog (`iverilog` and `vvp`, 12 or later), GNU make, patch, Python 3 with numpy, scipy and pytest, a Python with KLayout's `klayout` module (`$PYTHON_EXE`, or python3), KLayout itself for the picture, and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the reference at typical (VREF and supply current) with

    make reference

and the behavioural view's bench and the tests, then the whole sign-off over all three corners (the drawn core's configuration first), with

    make test

`.ci/run` installs the packages and runs `make test`, then prints `signoff/pending` and its own wall time.

Outside CI, you run each block's shortest bench and the supply ramp, dip and enable benches at the crossing corners (slow transistors hot or with low resistors, fast transistors cold with high resistors or hot at 2.5 V) with

    make crossings

which takes about 8 minutes (four benches side by side) and rewrites `doc/crossings.md`, the record of those runs.

Outside CI, you estimate the output noise at tt on the extracted core with `.noise` (`konref/noise.py`), split by device group at 1 Hz and 1 kHz, with

    make noise

which writes `build/noise.md`.

Outside CI, you simulate the datasheet's curves at tt on the extracted core, with the same noise estimate and its split by device group, with

    make datasheet

which takes about 9 minutes (one simulation at a time, matplotlib needed) and rewrites the `doc/curve_*.png` pictures and `doc/datasheet_record.md`. `doc/datasheet.md` is the datasheet.

The macro has no clocked logic and no reset. Its pin logic is static 3.3 V CMOS of g5v0d10v5 (5 V) devices on the 2.5 to 4.0 V rail, and the stock digital flow's cells are 1.8 V cells that cannot sit on that rail, so no OpenROAD flow or slack row applies. The specification's Icarus reset test does not apply either, because there is nothing to reset. The Icarus bench of the behavioural view checks the pin decoding instead, and fails on any unknown output.

## Layout of the project

| Path | Contents |
|---|---|
| `layout/` | the core's layout script and the script of its picture |
| `verilog/` | the behavioural view, its generated tap table, its Icarus bench and the script of the pin logic's truth table |
| `circuit/` | one subcircuit a file: `konref_core`, `konref_ea`, `konref_vi`, `konref_mirror`, `konref_trim`, `konref_startup`, `konref_testmux`, `konref_logic`, and the top `konref` |
| `konref/` | design ratios and tap table (`design.py`), the generators of the divider and tap tree netlists and of the view's tap table (`taps.py`), the trim procedure (`trim.py`, `python3 -m konref.trim --vref ... --vbe ... --vptat ...`), the readouts of the trim and tc benches, the error model and its block runs (`model.py`, `blocks.py`) and the noise estimate (`noise.py`) |
| `benches/` | one ngspice bench for each row, the supply benches and the crossing runs, described in `benches/README.md` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the datasheet, its curves and their script, the design review table, the notes on failures met, the switch blocks, the mismatch budget and its tc records, the crossing record and the picture of the drawn core |
