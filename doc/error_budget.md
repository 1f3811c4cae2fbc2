# Constant-error budget

Made by `python3 benches/error_budget.py build/error_budget.md` on 2026-12-25 23:21 UTC (11.4 minutes), on the schematic cells at tt and 3.3 V, code 16, untrimmed.
Each circuit's VREF was taken at 12 temperatures (-40, -25, -10, 5, 15, 27, 40, 55, 70, 85, 105, 125 C) of a continued sweep from -40 to 125 C in 5 C steps and 27 C: a 100 us transient from the operating point at the first, then a 60 us uic transient from the last point's node voltages at each later one, every point checked for the running state and a still VREF.
A seed's E is the constant of its VREF(T) minus the nominal VREF(T), fitted to E + P T/T0 with T0 = 300.15 K.

## Seeds

Over the fixed seeds 1 to 30, E has a sigma of 7.70 mV and its largest magnitude is -23.94 mV (seed 27). At 2.78 ppm/C a millivolt the trim turns these into a tilt of 21.4 ppm/C at one sigma and 66.5 ppm/C at the largest, on top of the nominal curvature.

## By source

Each source's deviation is read in the seed's own run. Its gain is the constant part of the fitted VREF change of the nominal circuit with that source perturbed alone (a 1 mV source at the amplifier's input, or the VBE copy into R2, branch A, the IF copies or the PTAT copies into VREF 0.5 % wider), per unit of the probe's own change. A seed's E part is its deviation times the sensitivity at each temperature, fitted the same way, so it follows a deviation that drifts with temperature.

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

The PTAT copy into Rp against those into VREF spreads by 0.480 % sigma at 27 C; it moves the VPTAT reading that the trim procedure takes, and not VREF.
The nominal VREF at code 16 runs from 1.200201 to 1.200746 V, 1.200501 V at 27 C, and the seeds' untrimmed VREF at 27 C spreads by 5.39 mV sigma.

## Each seed

| Seed | E (mV) | P (mV) | Largest fit residual (mV) | Sum of the parts (mV) | a1_offset (mV) | a2_offset (mV) | vbe_copy (mV) | branch (mV) | if_copy (mV) | ptat_copy (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | +11.31 | -9.16 | 0.160 | +2.49 | +3.82 | +1.08 | -0.75 | +0.07 | +0.17 | -1.88 |
| 2 | +11.47 | -6.88 | 0.038 | +4.53 | +0.99 | +0.71 | +0.71 | +1.02 | -0.06 | +1.16 |
| 3 | +15.90 | -3.63 | 0.059 | +11.92 | +5.39 | +2.19 | -3.31 | +3.54 | +0.15 | +3.96 |
| 4 | +2.59 | -1.63 | 0.071 | +0.92 | +5.47 | +0.11 | -0.69 | -2.27 | +0.10 | -1.80 |
| 5 | -1.56 | +3.14 | 0.054 | +4.40 | +2.18 | +1.73 | +2.03 | -0.21 | -0.22 | -1.12 |
| 6 | +0.44 | +4.27 | 0.133 | +5.95 | +1.72 | -0.74 | -0.05 | +1.68 | -0.07 | +3.40 |
| 7 | +9.86 | -6.78 | 0.076 | +1.67 | -0.79 | +2.80 | +1.51 | +0.44 | +0.13 | -2.42 |
| 8 | +2.28 | -2.60 | 0.032 | +1.87 | +3.58 | +0.37 | +1.48 | -0.17 | -0.06 | -3.34 |
| 9 | +2.27 | -3.74 | 0.090 | -1.35 | -0.32 | +2.59 | -1.84 | -0.26 | -0.20 | -1.32 |
| 10 | +5.27 | -3.96 | 0.112 | +1.28 | +2.57 | -2.84 | +0.78 | +1.02 | -0.05 | -0.20 |
| 11 | +4.11 | -0.74 | 0.098 | +4.57 | -1.96 | +0.72 | +2.32 | +0.75 | +0.07 | +2.66 |
| 12 | -3.94 | -0.64 | 0.019 | -1.06 | -4.71 | -2.50 | -0.45 | +4.25 | -0.19 | +2.56 |
| 13 | -6.88 | +1.67 | 0.149 | -1.94 | +0.98 | -2.25 | +3.18 | +0.05 | -0.03 | -3.87 |
| 14 | +2.58 | -6.88 | 0.209 | -3.38 | +6.02 | +0.73 | -4.54 | -2.43 | -0.01 | -3.15 |
| 15 | -7.71 | +2.55 | 0.045 | -5.48 | -4.41 | +2.16 | +2.24 | -4.09 | +0.14 | -1.52 |
| 16 | -0.61 | -0.09 | 0.070 | +0.42 | +4.35 | -3.06 | +4.04 | -4.31 | -0.10 | -0.50 |
| 17 | +8.83 | -2.82 | 0.032 | +3.57 | +1.70 | -0.22 | +1.02 | +0.78 | +0.14 | +0.16 |
| 18 | +5.40 | -0.08 | 0.091 | +4.29 | +3.40 | +0.45 | -2.41 | -0.04 | +0.02 | +2.88 |
| 19 | +9.02 | -1.28 | 0.043 | +11.25 | +1.92 | -1.67 | +3.08 | +3.40 | -0.01 | +4.53 |
| 20 | +7.11 | -2.36 | 0.038 | +4.22 | -0.92 | +1.12 | -0.98 | +4.02 | -0.02 | +1.00 |
| 21 | +8.28 | -6.70 | 0.135 | -0.29 | -3.75 | +0.99 | -0.44 | +1.21 | -0.15 | +1.85 |
| 22 | +10.65 | -2.07 | 0.180 | +9.02 | +8.82 | -3.96 | +2.52 | +1.95 | +0.12 | -0.42 |
| 23 | -2.81 | -2.61 | 0.053 | -1.53 | -2.98 | +0.84 | +3.20 | -0.31 | -0.16 | -2.11 |
| 24 | -1.45 | -3.31 | 0.041 | +0.36 | -4.18 | +1.53 | +1.92 | +0.77 | +0.04 | +0.28 |
| 25 | -2.14 | -0.33 | 0.153 | -4.21 | +0.61 | +3.39 | -3.08 | -3.21 | -0.18 | -1.75 |
| 26 | -3.12 | -8.75 | 0.200 | -11.60 | +0.22 | -2.07 | -0.61 | -2.89 | +0.05 | -6.30 |
| 27 | -23.94 | +17.96 | 0.134 | -7.91 | +1.46 | -1.46 | -6.97 | +0.96 | -0.24 | -1.65 |
| 28 | +5.61 | -12.72 | 0.220 | -6.63 | -0.95 | +1.33 | +1.34 | -3.95 | +0.01 | -4.41 |
| 29 | +5.27 | -1.26 | 0.018 | +4.82 | +2.02 | +3.07 | +5.32 | -5.44 | +0.26 | -0.41 |
| 30 | -2.64 | +5.42 | 0.179 | +5.31 | -2.50 | +0.73 | +3.36 | +0.95 | +0.16 | +2.61 |
