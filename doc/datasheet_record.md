# Datasheet curves record

Written by `make datasheet` (`python3 doc/datasheet.py`) on 2026-12-25, at tt on the extracted core with the other blocks as schematics, in 16.7 minutes. The cells netlist comes from `signoff sim signoff/konref.toml dc --corner tt`, which read VREF 1.2005 V at code 16.

| Curve | Figure |
|---|---|
| trim readings at 27 C and 3.3 V, code 16 | VREF 1.2005 V, VBE 0.6946 V, VPTAT 0.5405 V |
| trim code from `konref.trim` | 16 |
| trimmed VREF, -40 to 125 C at 2.5 V | 1.2002 to 1.2007 V, box 2.8 ppm/C |
| trimmed VREF, -40 to 125 C at 3.3 V | 1.2002 to 1.2008 V, box 2.8 ppm/C |
| trimmed VREF, -40 to 125 C at 4.0 V | 1.2002 to 1.2008 V, box 3.0 ppm/C |
| VREF at code 16, 2.5 to 4.0 V, 27 C | 1.20046 to 1.20055 V, 0.057 mV/V |
| PSRR at 1 kHz, 3.3 V | 69.6 dB |
| start-up after a 10 us ramp to 3.3 V, within 1 mV of final | 39.4 us |
| VREF at codes 0, 16 and 31, 27 C | 1.1551, 1.2005 and 1.2427 V, largest step 2.86 mV |
| noise density at 10 Hz (estimate) | 18744 nV/sqrt(Hz) |
| noise density at 1 kHz (estimate) | 1996 nV/sqrt(Hz) |
| noise over 0.1 to 10 Hz (estimate) | 127.0 uV rms |
