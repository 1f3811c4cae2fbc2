# PSRR at 1 kHz over mismatch seeds at ss_cold

Made by `signoff sim signoff/konref.toml psrr --corner ss_cold --samples 30 -j 2` on 2026-12-25, on the extracted curvature-corrected core with the other blocks as schematics, outside CI. Each seed runs at the corner's own point (ss devices, high R and C, -40 C, 2.5 V) with the 10 pF load. The table was typed out from each seed's run log by `grep -h '^psrr_db' build/signoff/.../ss_cold_sample_N/run.log`.

Over the 30 seeds PSRR runs from 64.18 to 67.97 dB, mean 66.86 and sigma 0.81 dB, against the specification's 50 dB. The nominal circuit's worst point over the row's nine supplies and temperatures at ss_cold is 62.84 dB (125 C, 2.5 V).

| Seed | PSRR (dB) |
|---|---|
| 1 | 67.19 |
| 2 | 64.18 |
| 3 | 67.37 |
| 4 | 65.93 |
| 5 | 67.83 |
| 6 | 67.11 |
| 7 | 66.80 |
| 8 | 67.18 |
| 9 | 66.20 |
| 10 | 66.41 |
| 11 | 65.65 |
| 12 | 66.94 |
| 13 | 67.45 |
| 14 | 66.94 |
| 15 | 67.09 |
| 16 | 67.89 |
| 17 | 67.07 |
| 18 | 67.54 |
| 19 | 65.90 |
| 20 | 66.50 |
| 21 | 66.62 |
| 22 | 66.51 |
| 23 | 65.93 |
| 24 | 67.97 |
| 25 | 67.95 |
| 26 | 66.52 |
| 27 | 67.25 |
| 28 | 67.50 |
| 29 | 67.44 |
| 30 | 66.89 |
