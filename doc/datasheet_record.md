# Datasheet curves record

Written by `make datasheet` (`python3 doc/datasheet.py`) on 2026-12-25, at tt on the extracted core with the other blocks as schematics, in 8.9 minutes. The cells netlist comes from `signoff sim signoff/konref.toml dc --corner tt`, which read VREF 1.1993 V at code 16.

| Curve | Figure |
|---|---|
| trim readings at 27 C and 3.3 V, code 16 | VREF 1.1993 V, VBE 0.6966 V, VPTAT 0.5226 V |
| trim code from `konref.trim` | 16 |
| trimmed VREF, -40 to 125 C at 2.5 V | 1.1946 to 1.1995 V, box 24.9 ppm/C |
| trimmed VREF, -40 to 125 C at 3.3 V | 1.1947 to 1.1995 V, box 24.6 ppm/C |
| trimmed VREF, -40 to 125 C at 4.0 V | 1.1947 to 1.1995 V, box 24.6 ppm/C |
| VREF at code 16, 2.5 to 4.0 V, 27 C | 1.19930 to 1.19931 V, 0.006 mV/V |
| PSRR at 1 kHz, 3.3 V | 77.4 dB |
| start-up after a 10 us ramp to 3.3 V, within 1 mV of final | 29.6 us |
| VREF at codes 0, 16 and 31, 27 C | 1.1544, 1.1993 and 1.2413 V, largest step 2.82 mV |
| noise density at 10 Hz (estimate) | 13286 nV/sqrt(Hz) |
| noise density at 1 kHz (estimate) | 1475 nV/sqrt(Hz) |
| noise over 0.1 to 10 Hz (estimate) | 89.7 uV rms |
