# Mismatch budget

A single trim at 27 C scales the PTAT part of VREF and so removes every error that is proportional to absolute temperature. An error that is constant over temperature is not removed. A seed's constant error E is the constant part of its untrimmed VREF(T) less the nominal VREF(T), fitted to E + P T/T0 with T in kelvin and T0 = 300.15 K. The trim cancels E + P at 27 C by a change of PTAT gain, which leaves about E (1 - T/T0) over temperature: a tilt of 0.55 E from -40 to 125 C, or 2.78 ppm/C for each millivolt of E, on top of the nominal curvature.

A sensitivity taken at 27 C alone mixes E with P and misranks the sources (Konref architecture, "Constant errors"). A ratio error of the VBE copies scales a VBE(T) whose constant part is near the bandgap voltage, so its gain to E is about twice its 27 C sensitivity. A current ratio that a threshold mismatch sets shrinks as the temperature rises, roughly as gm/I does; on a PTAT current such an error is nearly constant, although a width error of the same size would be PTAT and trimmed out. The PTAT branches and the PTAT copies into VREF therefore leave a constant error even though their gain to a constant ratio error is near zero.

## How the budget is made

`make error-budget` runs `benches/error_budget.py` (benches/README.md, "Mismatch records"). It sweeps the whole reference at tt and 3.3 V, code 16, untrimmed, with the schematic cells, over 12 temperatures from -40 to 125 C, 27 C among them. Each circuit is one ngspice run, continued from -40 C in 5 C steps, and every point must end running with VREF still. It sweeps:

| Circuit | Change |
|---|---|
| nominal | none |
| A1 offset | a 1 mV source in series with the tap input of all sixteen XPT units |
| A2 offset | a 1 mV source in series with the node V input of all eight XPV units |
| VBE copies | the copy into R2 (XMV_1 and XMV_2) 0.5 % wider |
| PTAT branches | branch A (XMA) 0.5 % wider |
| IF copies | XMF, XMFV_1 and XMFV_2 0.5 % wider |
| PTAT copies into VREF | XMR1 and XMR2 0.5 % wider |
| seeds 1 to 30 | the kit's mismatch on, `.option seed=N` |

Each run reads each source's deviation at every temperature: V(A) - V(TAP) for A1, V(V) - V(A) for A2, and the drain currents of the mirror devices for the ratios (the VBE copies into VREF against the copy into R2, branch A against branch B, the IF copies against half the output leg, and the PTAT copies into VREF against branch B). A perturbed circuit gives that source's sensitivity at each temperature, the change of VREF over the change of its own probe. Its gain to E is the fitted constant of that sensitivity, the E that a deviation constant over temperature leaves. A seed's part of E from a source is its deviation times the sensitivity at each temperature, fitted the same way, so a deviation that drifts with temperature is followed. The record lists each seed's E, P and parts.

## With the curvature branch

`make error-budget` on the present schematic, 2026-12-25 (record "Constant-error budget"):

| Source | Deviation sigma at 27 C | Gain to E | Gain at 27 C alone | E part sigma (mV) | Box of the E part (ppm/C) |
|---|---|---|---|---|---|
| A1 offset, V(A) - V(TAP) | 0.261 mV | -12.50 mV per mV | -11.44 mV per mV | 3.35 | 9.3 |
| A2 offset, V(V) - V(A) | 0.337 mV | +5.66 mV per mV | +4.89 mV per mV | 1.95 | 5.4 |
| VBE copies, into VREF against into R2 | 0.231 % | +11.37 mV per % | +5.96 mV per % | 2.72 | 7.5 |
| PTAT branches, A against B | 0.545 % | +0.45 mV per % | +4.26 mV per % | 2.51 | 7.0 |
| IF copies against half the output leg | 0.256 % | -0.25 mV per % | -1.11 mV per % | 0.13 | 0.4 |
| PTAT copies into VREF against branch B | 0.502 % | -0.03 mV per % | +5.42 mV per % | 2.64 | 7.3 |
| Sum of squares of the parts | | | | 5.97 | 16.6 |
| Sum of the parts, seed by seed | | | | 5.33 | 14.8 |
| Fitted E of the seeds | | | | 7.70 | 21.4 |
| Fitted E less the sum of the parts | | | | 5.91 | 16.4 |

Over the 30 seeds E has a sigma of 7.70 mV, 21.4 ppm/C of tilt at one sigma, and its largest magnitude is -23.94 mV at seed 27, which the trim would turn into about 66.5 ppm/C of tilt on top of the curvature: over the 60 ppm/C limit. The nominal VREF at code 16 moves by only 0.55 mV from -40 to 125 C with the curvature branch, so the tilt of E sets the box.

A1's offset is still the largest listed part, at 0.261 mV sigma and 12.5 mV of E a millivolt. The VBE copies' gain to E, 11.4 mV a percent, is nearly twice their 27 C sensitivity, as expected. The PTAT branches and the PTAT copies into VREF have gains near zero for a constant ratio error, yet each leaves about 2.6 mV of E, since their threshold-driven ratios fall with temperature. The IF copies' part is small.

The listed parts do not make up E: their sum of squares is 5.97 mV against the fitted 7.70 mV, and E less the sum of the parts, seed by seed, has a sigma of 5.91 mV. The pnps' mismatch makes most of that remainder (below).

## The pnps' mismatch

The kit's pnp_05v5 card draws one saturation-current error mm_is for each unit and applies it to XTI as well, xti = 5.0 (1 + mm_is). A unit's VBE error is then about -VT (mm_is + 5 mm_is ln(T/Tref)), with Tref = 30 C. The first term is PTAT and the trim removes it; the second vanishes near 30 C and is not PTAT, and its fitted constant is about 5 mm_is VT0, some 0.28 mV for a one-sigma unit (mm_is 0.22 %). On Q1, a single unit, that acts as an offset at A1's input and reaches E about twelve times. Q2 averages eight units, and Q3 acts through R4.

No probe of the budget sees this error, so the script does not split it out. It was measured by hand: the budget's own sweep (`sweep` of `benches/error_budget.py`, the same circuit, seeds and temperatures) run on 2026-12-25 with a copy of the kit's `models_global.spice` in which every mismatch coefficient other than the two pnp ones was set to zero, against the nominal sweep of the same run.

| Run | E sigma over the 30 seeds | Largest E |
|---|---|---|
| pnp mismatch alone | 5.80 mV | -15.82 mV (seed 27) |
| every mismatch (record "Constant-error budget") | 7.70 mV | -23.94 mV (seed 27) |
| every mismatch, less the listed parts and the pnp alone, seed by seed | 0.97 mV | |

The pnp run's E follows the record's remainder (E less the sum of the listed parts) with a correlation of 0.99, so the listed parts and the pnps together account for the seeds' E to within about 1 mV sigma, which leaves room for the resistors and the cross terms. For seed 27 alone, the pnps' Is coefficient gave -14.71 mV of E and their beta coefficient -1.10 mV; the MOS coefficients gave -7.87 mV and the resistors' -0.33 mV, which add to the -23.94 mV of the whole seed. The pnps are the largest single source of E in the present design. By the 2.78 ppm/C rule seed 27 would leave a trimmed box over 60 ppm/C; the tc bench was not run on it here.

## Earlier budgets from 27 C sensitivities

The tables below came from an earlier form of `make error-budget`, before the curvature branch. It simulated the whole reference at tt, 3.3 V and 27 C, code 16, as stand-alone ngspice operating points. It found each source's sensitivity on a copy of the circuit with one change: a 1 mV source in series with A1's tap input, a 1 mV source in series with A2's node V input, the unit that copies the VBE current into R2 made 0.5 % wider, and branch A's mirror device made 0.5 % wider. It then ran the unchanged circuit over the fixed seeds 1 to 30 with the kit's mismatch switched on, and took each source's sigma from the operating point: V(A) - V(TAP) for A1, V(V) - V(A) for A2, and the measured current ratios of the mirror devices. The error at VREF was the sensitivity times the sigma, and the box was 2.78 ppm/C a millivolt.

The kit's MOS mismatch is a threshold shift of 12 mV um (PMOS) and 8.2 mV um (NMOS) over the square root of the gate area, so a unit's current error is its gm/I times that shift.

### First cut

Run on the circuit of the first cut with `python3 benches/error_budget.py OUT --circuit FOLDER`:

| Source | Sensitivity of VREF | Sigma over seeds | VREF error sigma (mV) | Box after trim (ppm/C) |
|---|---|---|---|---|
| A1 offset, in series with the tap input | -10.12 mV per mV | 0.973 mV | 9.85 | 27.3 |
| A2 offset, in series with the node V input | -0.97 mV per mV | 1.595 mV | 1.55 | 4.3 |
| VBE copies, into VREF against into R2 | -6.62 mV per % | 0.413 % | 2.73 | 7.6 |
| PTAT branches, A against B | +2.86 mV per % | 0.641 % | 1.83 | 5.1 |
| Sum of squares | | | 10.50 | 29.1 |

A1's offset made up 88 % of the variance. Its pair (two 10/20 units a side, 400 um2) alone gives 0.85 mV of the 0.97 mV, and the NMOS load the rest. The 30-seed tc record of the first cut, `doc/tc_mismatch_before.md`, has a box from 19.1 to 101.4 ppm/C, with seeds 4, 15 and 23 over 60 ppm/C.

### Changes

| Part | First cut | Now | Why |
|---|---|---|---|
| A1 input pair | 2 x 10/20 a side | 4 x 40/15 a side | 2400 um2 a side takes the pair to about 0.35 mV, and W/L 2.7 a unit raises its gm against the load's |
| VBE copies (PV, two into VREF) | 10/20 | two 10/20 in series, 10/40 | lower gm/I and twice the area: ratio sigma 0.41 % to about 0.22 % |
| VBE master | 4/8 | two 4/8 in series | same W/L as the copies, so it carries their current |
| Cascode bias diode | 2/14 | 1/20 | VC about 2.3 V below VDD at ss, -40 C, 2.5 V, so the longer VBE copies keep 0.7 V of drain voltage |

The NMOS load of A1 was left alone. Source degeneration of the load and the output devices (150 kohm each) moved the 30-seed sigma only from 0.495 mV to 0.475 mV, within the run's own spread, and left the pair 0.11 V of drain voltage at ff, 125 C, 4.0 V. The PTAT branch mirror was left alone too, since a longer unit at the same W/L adds about 80 % to the PG line's gate area.

### After the resizing

`make error-budget` on the schematic after the resizing:

| Source | Sensitivity of VREF | Sigma over seeds | VREF error sigma (mV) | Box after trim (ppm/C) |
|---|---|---|---|---|
| A1 offset, in series with the tap input | -10.10 mV per mV | 0.424 mV | 4.28 | 11.9 |
| A2 offset, in series with the node V input | -0.97 mV per mV | 1.606 mV | 1.56 | 4.3 |
| VBE copies, into VREF against into R2 | -6.70 mV per % | 0.219 % | 1.46 | 4.1 |
| PTAT branches, A against B | +2.86 mV per % | 0.620 % | 1.77 | 4.9 |
| Sum of squares | | | 5.11 | 14.2 |

The untrimmed VREF at code 16 spreads by 6.14 mV sigma over the same seeds, against 13.06 mV in the first cut. The record after the change, `doc/tc_mismatch_after.md`, has a box from 19.1 to 42.0 ppm/C (sigma 7.0, against 16.9 before) and no seed over 60 ppm/C.

### With the Miller amplifiers and the drawn core

The Miller compensation and the pair's split into eight 20/15 units a side changed no DC size, but they change the order of the devices in the netlist, and each instance draws its mismatch in turn, so the same seed gives another circuit. `python3 benches/error_budget.py OUT --seeds 100` on the schematic of that time:

| Source | Sensitivity of VREF | Sigma over 100 seeds | VREF error sigma (mV) | Box after trim (ppm/C) |
|---|---|---|---|---|
| A1 offset, in series with the tap input | -10.10 mV per mV | 0.422 mV | 4.26 | 11.8 |
| A2 offset, in series with the node V input | -0.96 mV per mV | 1.831 mV | 1.76 | 4.9 |
| VBE copies, into VREF against into R2 | -6.70 mV per % | 0.188 % | 1.26 | 3.5 |
| PTAT branches, A against B | +2.86 mV per % | 0.564 % | 1.61 | 4.5 |
| Sum of squares | | | 5.05 | 14.0 |

The record on the extracted core, `doc/tc_mismatch_extracted.md`, has a box from 18.6 to 67.5 ppm/C (sigma 11.4), and seed 6 is over 60 ppm/C. It stays in the record as a listed miss. An operating point of that seed's netlist at 27 C and 3.3 V (the run's own header and extracted cells, code 16) gives A1's offset as 0.93 mV and the branch ratio as -1.29 %, both about two sigma out and of the same sign at VREF: about -9.4 mV and -3.7 mV of constant error, which the trim turns into about 36 ppm/C of tilt on top of the curvature. The next largest terms, A2 (0.32 mV) and the VBE copies (-0.06 %), are small there.

A longer branch mirror was tried for that term: two 16/16 in series for each of branch A and B, at the same W/L as the 8/16 units. The stacked units do not carry the current of one unit of the same W/L, so the copies' ratio to the branches moved and VREF at code 16 rose from 1.1993 V to 1.2305 V, out of function_typical, and the core margin fell by 3.4 degrees. It was taken out. A branch match that keeps the copies' unit (10/20, stacked and paralleled) would add about 1,300 um2 to the PG line.

A sigma from 30 seeds is itself uncertain by about 13 %, and the tilt adds to the nominal curvature of about 26 ppm/C at tt rather than by squares, so the table ranks the sources but does not predict the worst seed. The model's 2,000-instance run gives the yield.
