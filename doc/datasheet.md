# Konref datasheet

Konref is a trimmable 1.2 V bandgap reference hard macro for SKY130. It runs from an unregulated 2.5 to 4.0 V rail, draws about 30 uA and drives gate loads of about 10 pF. You trim it once at 27 C from three readings on its test pin, and it then holds its output near 1.200 V from -40 to 125 C.

## Design

The reference is current-mode. A 1:8 pair of pnp_05v5 devices and the error amplifier A1 make a PTAT current across RT in parallel with a tapped divider. A second amplifier, A2, copies the unit pnp's VBE onto node V across R2 and makes a VBE current. Cascoded PMOS mirrors add twice each current into the output resistor R3:

    VREF = R3 (2 IPTAT + 2 IVBE),   IPTAT = dVBE / (f RT'),   IVBE = VBE1 / R2

The 5-bit trim code picks the divider tap f that A1 senses, so it sets the PTAT gain. No trim switch carries current, so the switches' resistance does not reach VREF. A start-up circuit kicks the core until it conducts and then draws under 100 nA. With EN low, every gate line goes to its rail and VREF, VPTAT and the core nodes are pulled to VSS. The output has a source resistance of about 136 kohm (R3), so VREF must drive gates only. Buffer it for a switched-capacitor load.

The core (pnp array, resistor rows and A1's input pair) is drawn in `layout/konref_core.py`. Every figure below that says "extracted" comes from Magic's extraction of that layout, with capacitance, and the other blocks as schematics.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.5 to 4.0 V, unregulated |
| VSS | ground | substrate and pnp collectors |
| EN | input | 1 runs the reference, 0 powers it down |
| TRIM[4:0] | input | PTAT-gain code 0 to 31, untrimmed default 16 (10000) |
| SEL[1:0] | input | 00 test off, 01 VREF, 10 VBE (node V), 11 VPTAT |
| VREF | output | 1.200 V after trim, gate loads only |
| VTEST | output | test pin, pulled to VSS when the test is off |

The control inputs are CMOS levels of VDD. The reference must start before any 1.8 V domain exists, so drive EN and TRIM from the 3.3 V side of the die, or tie EN to VDD.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 2.5 to 4.0 V |
| Temperature | -40 to 125 C |
| Load on VREF | 10 pF of gates, no DC load |
| Load on VTEST | production tester, 1 kohm into 100 pF |
| Trim conditions | 27 C and 3.3 V |
| Process corners signed off | tt (3.3 V, 27 C), ss_cold (ss, high R and C, 2.5 V, -40 C), ff_hot (ff, low R and C, 4.0 V, 125 C) |

## Electrical characteristics

The figures come from the project's CI run of `make test` recorded in the README's results table: the extracted figure (ext) from `signoff run signoff/konref.toml`, which ended SIGNOFF PASS, and the schematic figure (sch) from `signoff sim signoff/konref.toml BENCH --corner C --schematic`. The schematic figures were taken before the pin logic's restored nodes were renamed apart from its pins (`doc/notes.md`). A figure is the worst over the row's conditions (supply, temperature, test selection, mismatch samples) at that corner. The report of `signoff run` calls every figure "met on the schematic", although each run simulates the extracted core, and `signoff/pending` keeps that as a `tool:` row.

| Row | Limit | tt sch | tt ext | ss_cold sch | ss_cold ext | ff_hot sch | ff_hot ext |
|---|---|---|---|---|---|---|---|
| VREF at code 16, typical | 1.18 to 1.22 V | 1.1993 V | 1.1993 V | | | | |
| VREF at code 16, corners | 1.16 to 1.24 V | 1.1993 V | 1.1993 V | 1.1961 V | 1.1961 V | 1.1956 V | 1.1956 V |
| Output after trim at 27 C and 3.3 V, 30 mismatch samples | at most 4 mV from 1.200 V | 1.44 mV | 1.41 mV | 1.43 mV | 1.35 mV | 1.25 mV | 1.35 mV |
| Box temperature coefficient after trim, 2.5 to 4.0 V | at most 60 ppm/C | 24.9 ppm/C | 24.9 ppm/C | 25.5 ppm/C | 25.5 ppm/C | 29.9 ppm/C | 29.6 ppm/C |
| Box temperature coefficient after trim, 3.3 V (stretch) | at most 30 ppm/C | 24.6 ppm/C | 24.6 ppm/C | | | | |
| Line regulation, 2.5 to 4.0 V | at most 2 mV/V | 0.029 mV/V | 0.029 mV/V | 0.035 mV/V | 0.035 mV/V | 0.059 mV/V | 0.059 mV/V |
| PSRR at 1 kHz, 10 pF on VREF | at least 50 dB | 67.0 dB | 67.0 dB | 65.6 dB | 65.6 dB | 65.3 dB | 65.3 dB |
| Supply current, 3.3 V, 27 C | at most 40 uA | 29.4 uA | 29.5 uA | | | | |
| Power-down current, 125 C (stretch) | at most 100 nA | 2.2 nA | 2.3 nA | 1.6 nA | 1.7 nA | 3.1 nA | 3.2 nA |
| Output shift 200 us after a test selection | at most 0.5 mV | 0.004 mV | 0.003 mV | 0.009 mV | 0.009 mV | 0.011 mV | 0.011 mV |
| Start-up after EN, to within 1 mV | at most 50 us | 24.8 us | 26.7 us | 35.8 us | 36.5 us | 24.4 us | 22.7 us |
| Start-up after a 10 us supply ramp, to within 1 mV | at most 50 us | 29.9 us | 29.3 us | 37.8 us | 37.9 us | 28.4 us | 29.2 us |
| Start-up circuit current once running | at most 100 nA | 38.2 nA | 38.2 nA | 18.4 nA | 18.4 nA | 53.6 nA | 53.6 nA |
| Start-up circuit current, ff devices at -40 C and 4.0 V | at most 100 nA | | | | | 87.6 nA | 87.6 nA |
| Trim reach below code 16 | at least 40 mV | 44.9 mV | 44.9 mV | 44.9 mV | 44.9 mV | 45.0 mV | 45.0 mV |
| Trim reach above code 16 | at least 40 mV | 42.0 mV | 42.0 mV | 42.0 mV | 42.0 mV | 42.1 mV | 42.1 mV |
| Largest trim step | at most 3 mV | 2.81 mV | 2.81 mV | 2.81 mV | 2.81 mV | 2.81 mV | 2.81 mV |
| A1 input offset, sigma of 30 samples | at most 1.2 mV | 0.32 mV | 0.44 mV | 0.34 mV | | 0.31 mV | |
| Core loop phase margin, tester off and on | at least 45 deg | 55.7 deg | 55.7 deg | 57.6 deg | 57.6 deg | 55.1 deg | 55.1 deg |
| VBE loop phase margin, tester off and on | at least 45 deg | 61.7 deg | 61.8 deg | 70.3 deg | 70.4 deg | 54.7 deg | 54.8 deg |
| Model against the extracted output across temperature | at most 1.5 mV | | 0.045 mV | | 0.155 mV | | 0.045 mV |
| Model yield over 2,000 mismatch instances meeting both trimmed rows (stretch) | none | | 97.95 % | | | | |
| Noise density at 10 Hz (estimate from .noise) | none | | 13.3 uV/sqrt(Hz) | | | | |
| Noise density at 1 kHz (estimate from .noise) | none | | 1.48 uV/sqrt(Hz) | | | | |
| Noise, 0.1 to 10 Hz (estimate from .noise) | none | | 89.7 uV rms | | | | |

The supply current, the typical VREF and the stretch coefficient at 3.3 V are held at tt alone, as the specification sets them. Outside CI, `make crossings` reads a largest trim step of 3.008 mV at fast devices, 2.5 V and 27 C, from operating points that converged by gmin stepping. The same deck with every code solved by a transient reads 2.810 mV, and the case stays listed in `signoff/pending`.

The model's rows come from the bench `model` (`signoff sim signoff/konref.toml model --corner C`, run on 2026-12-25), which builds the model from block runs on the extracted core at each corner and compares it with the whole reference; they have no schematic figure. `doc/model.md` describes the model.

### Noise

The three noise figures are estimates from ngspice's `.noise` at tt, 3.3 V and 27 C, code 16 with the test off, on the extracted core. They come from `python3 -m konref.noise` inside `make datasheet` (`doc/datasheet_record.md`), and the same command on the header and cells of `signoff sim signoff/konref.toml tc --corner tt --at vdd=3.3` gave the same figures. The kit's flicker noise of the pnp_05v5 sets them: the unit pnp Q1 alone gives 65 % of the noise power at 10 Hz and the eight units of Q2 31 %. Above about 10 kHz the MOS channel noise, chiefly of A1's load, and the resistors' thermal noise take over, until the density rolls off above 100 kHz.

The kit's MOS model gets the channel noise of a switch wrong. At zero drain voltage a channel makes 4kT gds, while the kit gives 16 fully-on NMOS in the pin logic a negative noise and the five NMOS of the trim selector, which sit in A1's input path, 29 times less than 4kT gds. The estimate therefore takes each conducting MOS at zero drain voltage (82 at this point) as 4kT gds times its transfer to VREF, which `konref/noise.py` measures by a unit current across the device. This raises the density at 1 kHz from the kit's 1.467 to 1.475 uV/sqrt(Hz) and leaves 10 Hz unchanged. The run also checks that one res_high_po segment makes 4kTR in `.noise` (ratio 1.000).

## Mismatch

A single trim at 27 C removes the PTAT errors and leaves every constant error as a tilt of about 2.8 ppm/C a millivolt. A1's offset, which reaches VREF about ten times, and the ratio of the VBE copies set the spread of the trimmed box. `make tc-mismatch` trims 30 fixed seeds at tt and 3.3 V with the product's trim procedure (`signoff sim signoff/konref.toml tc --corner tt --samples 30 --at vdd=3.3`):

| Record | Netlist | Box over the 30 seeds | Mean | Sigma | Seeds over 60 ppm/C |
|---|---|---|---|---|---|
| `doc/tc_mismatch_after.md` | schematic | 19.1 to 42.0 ppm/C | 29.0 ppm/C | 7.0 ppm/C | none |
| `doc/tc_mismatch_extracted.md` | extracted core | 18.6 to 67.5 ppm/C | 30.5 ppm/C | 11.4 ppm/C | seed 6 (67.5 ppm/C), a listed miss |
| model, 2,000 instances at 3.3 V (`doc/model.md`) | model of the extracted core | up to 77.9 ppm/C | 31.1 ppm/C | 10.2 ppm/C | 2.05 % |

The two netlists list their devices in another order, so the same seed draws another circuit in each. Seed 6 of the extracted record has A1's offset and the PTAT branches' ratio both about two sigma out, with the same sign. `doc/mismatch.md` breaks that seed down and ranks every source. Over the same seeds the trimmed output stays within 1.41 mV of 1.200 V on the extracted core at tt (trimmed_output above). The model trims 2,000 instances with the same procedure; 97.95 % of them meet both trimmed rows, with the box taken at 2.5, 3.3 and 4.0 V, and A1's offset adds the most to the box.

## Trim and test mode

A production tester trims each part at 27 C and 3.3 V, through the test pin and the trim pins:

1. Power the part at 3.3 V and 27 C with EN high and TRIM[4:0] = 10000 (code 16).
2. Set SEL[1:0] = 01, wait at least 200 us, and read VTEST. This is VREF at code 16.
3. Set SEL[1:0] = 10, wait 200 us, and read VTEST. This is VBE, node V, where A2 holds the unit pnp's VBE.
4. Set SEL[1:0] = 11, wait 200 us, and read VTEST. This is VPTAT, the PTAT part of VREF.
5. Run `python3 -m konref.trim --vref VREF --vbe VBE --vptat VPTAT` with the three readings in volts. It prints `code = N` and the predicted VREF.
6. Program TRIM[4:0] with N (binary, TRIM4 the most significant bit) and set SEL[1:0] = 00.

The procedure holds each reading to its own window at 27 C (VREF 1.10 to 1.30 V, VBE 0.62 to 0.78 V, VPTAT 0.44 to 0.60 V), so two swapped readings are caught. It also requires VREF to agree with a VBE + VPTAT within 15 mV, where a = 2 R3/R2 = 0.9714. It then predicts VREF at every code from the tap table and returns the code nearest 1.200 V. A missing, garbled, out-of-window or inconsistent reading prints `trim error: ...` and exits with status 2, and the part must not be programmed. The readings of the nominal extracted core are VREF 1.1993 V, VBE 0.6966 V and VPTAT 0.5226 V, which give code 16.

The tester's load (1 kohm into 100 pF) on node V or on VREF moves VREF by at most 0.011 mV 200 us after a selection, and the VBE loop keeps at least 54.7 degrees of margin with it.

## Views for chip-level work

| View | File | What it gives |
|---|---|---|
| Transistor netlist | `circuit/konref.spice` and its blocks | the macro as simulated here |
| Behavioural SystemVerilog | `verilog/konref.sv` | the pin decoding as the transistor logic does it, VREF of each code and the test readings as reals from the model's tap table at 27 C and tt; no start-up time, no temperature or supply dependence |
| Layout | `make layout` builds the core's GDS | the drawn core; the other blocks are not drawn |

## Curves

`make datasheet` simulates these curves at tt, 27 C and 3.3 V unless stated, on the extracted core, one simulation at a time, in about 9 minutes. It writes the PNGs into `doc/` and their figures into `doc/datasheet_record.md`. Each curve below comes from the run of 2026-12-25.

![Trimmed VREF against temperature](curve_temperature.png)

Trimmed by the procedure above (code 16), VREF stays within 1.1946 to 1.1995 V from -40 to 125 C at each supply, a box of 24.6 to 24.9 ppm/C, with each temperature settled by a transient.

![VREF against supply](curve_supply.png)

From 2.5 to 4.0 V, VREF at code 16 moves by 9 uV (0.006 mV/V at 27 C), each point settled by a transient.

![Supply rejection](curve_psrr.png)

The rejection is 77.4 dB at 1 kHz and 3.3 V. It falls to -1.1 dB near 160 kHz, above the loops' crossover, where VREF follows supply ripple.

![Start-up after a supply ramp](curve_startup.png)

After a 10 us ramp of VDD to 3.3 V, with EN and code 16 following the supply through 1 kohm, VREF stays within 1 mV of its final 1.1993 V from 29.6 us.

![VREF against trim code](curve_trim.png)

VREF runs from 1.1544 V at code 0 to 1.2413 V at code 31, with the largest step 2.82 mV.

![Output noise density](curve_noise.png)

The density falls with the pnps' flicker noise from 130 uV/sqrt(Hz) at 0.1 Hz to about 0.7 uV/sqrt(Hz) at 10 kHz, and the estimate lies on the kit's own reading except for the switches' share.

The drawn core is shown in `doc/konref_core.png` (`make layout-png`).
