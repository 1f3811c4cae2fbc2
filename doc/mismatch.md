# Mismatch budget

A single trim at 27 C scales the PTAT part of VREF and so removes every error that is proportional to absolute temperature. An error that is constant over temperature is not removed. If it moves VREF by E at 27 C, the trim cancels it there by a change of PTAT gain, which leaves E (1 - T/T0) over temperature. From -40 to 125 C that is a tilt of 0.55 E, or 2.78 ppm/C for each millivolt of E. The trimmed box over mismatch is therefore set by the constant errors, chiefly A1's offset, which reaches VREF about ten times.

## How the table is made

`make error-budget` runs `benches/error_budget.py`, which simulates the whole reference at tt, 3.3 V and 27 C, code 16, as stand-alone ngspice operating points. It finds each source's sensitivity on a copy of the circuit with one change: a 1 mV source in series with A1's tap input, a 1 mV source in series with A2's node V input, the unit that copies the VBE current into R2 made 0.5 % wider, and branch A's mirror device made 0.5 % wider. It then runs the unchanged circuit over the fixed seeds 1 to 30 with the kit's mismatch switched on, and takes each source's sigma from the operating point: V(A) - V(TAP) for A1, V(V) - V(A) for A2, and the measured current ratios of the mirror devices. The error at VREF is the sensitivity times the sigma, and the box is 2.78 ppm/C a millivolt.

The kit's MOS mismatch is a threshold shift of 12 mV um (PMOS) and 8.2 mV um (NMOS) over the square root of the gate area, so a unit's current error is its gm/I times that shift.

## First cut

Run on the circuit of the first cut with `python3 benches/error_budget.py OUT --circuit FOLDER`:

| Source | Sensitivity of VREF | Sigma over seeds | VREF error sigma (mV) | Box after trim (ppm/C) |
|---|---|---|---|---|
| A1 offset, in series with the tap input | -10.12 mV per mV | 0.973 mV | 9.85 | 27.3 |
| A2 offset, in series with the node V input | -0.97 mV per mV | 1.595 mV | 1.55 | 4.3 |
| VBE copies, into VREF against into R2 | -6.62 mV per % | 0.413 % | 2.73 | 7.6 |
| PTAT branches, A against B | +2.86 mV per % | 0.641 % | 1.83 | 5.1 |
| Sum of squares | | | 10.50 | 29.1 |

A1's offset made up 88 % of the variance. Its pair (two 10/20 units a side, 400 um2) alone gives 0.85 mV of the 0.97 mV, and the NMOS load the rest. The 30-seed tc record of the first cut, `doc/tc_mismatch_before.md`, has a box from 19.1 to 101.4 ppm/C, with seeds 4, 15 and 23 over 60 ppm/C.

## Changes

| Part | First cut | Now | Why |
|---|---|---|---|
| A1 input pair | 2 x 10/20 a side | 4 x 40/15 a side | 2400 um2 a side takes the pair to about 0.35 mV, and W/L 2.7 a unit raises its gm against the load's |
| VBE copies (PV, two into VREF) | 10/20 | two 10/20 in series, 10/40 | lower gm/I and twice the area: ratio sigma 0.41 % to about 0.22 % |
| VBE master | 4/8 | two 4/8 in series | same W/L as the copies, so it carries their current |
| Cascode bias diode | 2/14 | 1/20 | VC about 2.3 V below VDD at ss, -40 C, 2.5 V, so the longer VBE copies keep 0.7 V of drain voltage |

The NMOS load of A1 was left alone. Source degeneration of the load and the output devices (150 kohm each) moved the 30-seed sigma only from 0.495 mV to 0.475 mV, within the run's own spread, and left the pair 0.11 V of drain voltage at ff, 125 C, 4.0 V. The PTAT branch mirror was left alone too, since a longer unit at the same W/L adds about 80 % to the PG line's gate area.

## Now

`make error-budget` on the present schematic:

| Source | Sensitivity of VREF | Sigma over seeds | VREF error sigma (mV) | Box after trim (ppm/C) |
|---|---|---|---|---|
| A1 offset, in series with the tap input | -10.10 mV per mV | 0.424 mV | 4.28 | 11.9 |
| A2 offset, in series with the node V input | -0.97 mV per mV | 1.606 mV | 1.56 | 4.3 |
| VBE copies, into VREF against into R2 | -6.70 mV per % | 0.219 % | 1.46 | 4.1 |
| PTAT branches, A against B | +2.86 mV per % | 0.620 % | 1.77 | 4.9 |
| Sum of squares | | | 5.11 | 14.2 |

The untrimmed VREF at code 16 spreads by 6.14 mV sigma over the same seeds, against 13.06 mV in the first cut. The record after the change, `doc/tc_mismatch_after.md`, has a box from 19.1 to 42.0 ppm/C (sigma 7.0, against 16.9 before) and no seed over 60 ppm/C.

## With the Miller amplifiers and the drawn core

The Miller compensation and the pair's split into eight 20/15 units a side changed no DC size, but they change the order of the devices in the netlist, and each instance draws its mismatch in turn, so the same seed gives another circuit. `python3 benches/error_budget.py OUT --seeds 100` on the present schematic:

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
