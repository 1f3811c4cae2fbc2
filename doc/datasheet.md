# Konref datasheet

Konref is a trimmable 1.2 V bandgap reference hard macro for SKY130. It runs from an unregulated 2.5 to 4.0 V rail, draws about 31 uA and drives gate loads of about 10 pF. You trim it once at 27 C from three readings on its test pin, and it then holds its output near 1.200 V from -40 to 125 C.

## Design

The reference is current-mode. A 1:8 pair of pnp_05v5 devices and the error amplifier A1 make a PTAT current across RT in parallel with a tapped divider. A second amplifier, A2, holds node V at the unit pnp's VBE across R2 and makes a VBE current. A curvature branch joins node V through R4 to a third unit pnp, Q3, biased by a flat current IF. Cascoded PMOS mirrors add twice each current into the output resistor R3:

    VREF = R3 (2 IPTAT + 2 IVBE),   IPTAT = dVBE / (f RT'),   IVBE = VBE1 / R2 + (VBE1 - VBE3) / R4

The R4 term bends against the curvature of VBE1, so the output's curvature cancels and the trimmed box is set by constant errors. The 5-bit trim code picks the divider tap f that A1 senses, so it sets the PTAT gain. No trim switch carries current, so the switches' resistance does not reach VREF. A start-up circuit kicks the core until it conducts and then draws under 100 nA. With EN low, every gate line goes to its rail and VREF, VPTAT and the core nodes are pulled to VSS. The output has a source resistance of about 153 kohm (R3), so VREF must drive gates only. Buffer it for a switched-capacitor load.

The core (pnp array with Q3, resistor rows with R4 and A1's input pair) is drawn in `layout/konref_core.py`. Every figure below that says "extracted" comes from Magic's extraction of that layout, with capacitance, and the other blocks as schematics.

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

The figures come from the whole `signoff run signoff/konref.toml` inside `.ci/run` on a clean clone of commit 5a3d7ef on 2026-12-26, the run that the README's results table gives, with the extracted core and the other blocks as schematics. A figure is the worst over the row's conditions (supply, temperature, test selection, code, mismatch samples) and the three corners, and the Where column names the point that gave it.

| Row | Limit | Worst | Where | Met |
|---|---|---|---|---|
| function_typical, VREF at code 16 | 1.18 to 1.22 V | 1.2005 V | tt | yes |
| function_corners, VREF at code 16 | 1.16 to 1.24 V | 1.2017 V | ss_cold | yes |
| trimmed_output, 30 mismatch samples | at most 4 mV | 1.54 mV | ff_hot, 27 C, 3.3 V, sample 10 | yes |
| trimmed_tc, 2.5 to 4.0 V | at most 60 ppm/C | 8.14 ppm/C | ff_hot, 4.0 V | yes |
| trimmed_tc_mismatch, 30 seeds at 3.3 V | at most 60 ppm/C | 58.3 ppm/C | tt, 3.3 V, sample 12 | yes |
| trimmed_tc_typical (stretch), 3.3 V | at most 30 ppm/C | 2.83 ppm/C | tt, 3.3 V | yes |
| line_regulation | at most 2 mV/V | 0.155 mV/V | ff_hot, 125 C | yes |
| psrr_1khz | at least 50 dB | 62.8 dB | ss_cold, 125 C, 2.5 V | yes |
| supply_current | at most 40 uA | 30.6 uA | tt | yes |
| powerdown_hot (stretch), 125 C | at most 100 nA | 8.80 nA | ff_hot, 125 C, 4.0 V | yes |
| powerdown_current, EN low | at most 1 uA | 8.80 nA | ff_hot, 125 C, 4.0 V | yes |
| powerdown_rails, EN low | at most 10 mV | 0.285 mV | ss_cold, -40 C, 4.0 V | yes |
| test_mode_shift | at most 0.5 mV | 0.086 mV | ss_cold, SEL 01, 125 C, 2.5 V | yes |
| startup_enable | at most 50 us | 52.9 us, no upper bound (below) | ss_cold, -40 C, 4.0 V | no, missed |
| startup_ramp | at most 50 us | 64.5 us | ss_cold, 27 C, 2.5 V | no, missed |
| startup_release | at most 100 nA | 56.5 nA | ff_hot, -40 C, 4.0 V | yes |
| startup_release_fast_cold, ff devices at -40 C and 4.0 V | at most 100 nA | 56.5 nA | ff_hot, -40 C, 4.0 V | yes |
| trim_span_low | at least 40 mV | 45.4 mV | ss_cold, 27 C | yes |
| trim_span_high | at least 40 mV | 42.1 mV | ss_cold, 27 C | yes |
| trim_step | at most 3 mV | 2.87 mV | ff_hot, 27 C | yes |
| amp_offset, sigma of 30 samples | at most 1.2 mV | 0.271 mV | tt | yes |
| loop_core_margin, tester off and on | at least 45 deg | 49.8 deg | ff_hot, SEL 00, 125 C, 2.5 V | yes |
| loop_vbe_margin, tester off and on | at least 45 deg | 53.3 deg | ff_hot, SEL 10, 125 C, 4.0 V | yes |
| loop_core_margin_end_codes, codes 0 and 31 | at least 45 deg | 48.6 deg | ff_hot, code 0, SEL 00 | yes |
| loop_vbe_margin_end_codes, codes 0 and 31 | at least 45 deg | 53.0 deg | ff_hot, code 0, SEL 10 | yes |
| saturation_margin, worst Vds minus Vdsat | at least 50 mV | 66.3 mV | ss_cold | yes |
| false_state_recovery, 125 C | at most 50 us | 87.3 us | ff_hot, 125 C, 4.0 V | no, missed |
| supply_step_recovery, 0.8 V step | at most 25 us | 50.6 us | ss_cold, -40 C | no, missed |
| supply_step_excursion, 0.8 V step | at most 50 mV | 843 mV | ss_cold, -40 C | no, missed |
| gate_line_tracking_pg | at most 50 mV | 326 mV | ss_cold, -40 C | no, missed |
| gate_line_tracking_vg | at most 50 mV | 483 mV | ss_cold, -40 C | no, missed |
| gate_line_tracking_vc | at most 50 mV | 444 mV | ff_hot, -40 C | no, missed |
| model_agreement, model against the extracted reference, -40 to 125 C | at most 1.5 mV | no figure in this run (below) | tt | not measured |
| model_yield (stretch), 2,000 instances | printed | no figure in this run (below) | tt | not measured |

The start-up misses its 50 us, and no figure here bounds it, so don't plan a power-up wait on 50 us. The start-up after enable reads 52.9 us at ss_cold, -40 C and 4.0 V at the startup bench's 200 ns step, and it is no upper bound: there the start-up fires several times before the core holds, so the time moves with the simulator's step. The start-up after a 10 us supply ramp reads up to 64.5 us. At four crossings outside the signed-off corners, `make crossings` reads the start-up after a ramp at 58.7 to 63.6 us, while the start-up after enable meets its 50 us there (`doc/crossings.md`, run of 2026-12-26). The supply-step rows (a 0.8 V step of VDD, with 1 us edges or a 100 us ramp) are the project's own: on a 1 us edge VREF moves by up to 843 mV and takes up to 50.6 us to come back within 1 mV. Every missed row is listed in `signoff/pending` with its figures and reason.

The supply current, the typical VREF and the stretch coefficient at 3.3 V are held at tt alone, as the specification sets them. The model's rows come from the bench `model`, which builds the model from block runs on the extracted core at each corner and compares it with the whole reference; `doc/model.md` describes the model. In this run the bench gave no figure at tt, because its sweep of the whole reference needed ngspice's transient fallback. After the next commit, a565afa, `signoff sim signoff/konref.toml model --corner tt` read model_agreement 0.326 mV and model_yield 99.35 %.

### Noise

The noise figures are estimates from ngspice's `.noise` at tt, 3.3 V and 27 C, code 16 with the test off, on the extracted core. They come from `python3 -m konref.noise` inside `make datasheet` on 2026-12-25 (`doc/datasheet_record.md`), on the circuit before its present start-up cell and cascode bias leg, and were not run again. The pnps' flicker noise sets them. With the curvature branch the density at 10 Hz rose from 13.3 to 18.7 uV/sqrt(Hz) (the first drawn core against this one), since Q3's noise reaches VREF through R4 as well; the share of each device was not run again for this core.

| Noise | Estimate |
|---|---|
| Density at 10 Hz | 18.7 uV/sqrt(Hz) |
| Density at 1 kHz | 2.00 uV/sqrt(Hz) |
| 0.1 to 10 Hz | 127.0 uV rms |

The kit's MOS model gets the channel noise of a switch wrong. At zero drain voltage a channel makes 4kT gds, while the kit gives fully-on NMOS a negative noise and the trim selector's NMOS far less than 4kT gds. The estimate therefore takes each conducting MOS at zero drain voltage (82 at this point) as 4kT gds times its transfer to VREF, which `konref/noise.py` measures by a unit current across the device. The run also checks that one res_high_po segment makes 4kTR in `.noise` (ratio 1.000).

## Mismatch

A single trim at 27 C removes the PTAT errors and leaves every constant error as a tilt of about 2.8 ppm/C a millivolt. A1's offset, the pnps' own mismatch (which the kit's card applies to XTI as well as to the saturation current) and the mirror ratios into VREF set the spread of the trimmed box. `make tc-mismatch` trims 30 fixed seeds at tt and 3.3 V with the product's trim procedure (`signoff sim signoff/konref.toml tc --corner tt --samples 30 --at vdd=3.3`), and the locked row trimmed_tc_mismatch judges the same seeds:

| Record | Netlist | Box over the 30 seeds | Mean | Sigma | Seeds over 60 ppm/C |
|---|---|---|---|---|---|
| `doc/tc_mismatch_extracted.md` | first drawn core, extracted | 18.6 to 67.5 ppm/C | 30.5 ppm/C | 11.4 ppm/C | seed 6 (67.5 ppm/C) |
| `doc/tc_mismatch_curvature.md` | curvature-corrected core, extracted | 2.6 to 58.3 ppm/C | 18.5 ppm/C | 14.7 ppm/C | none |

The two netlists list their devices in another order, so the same seed draws another circuit in each. The fitted constant error of the corrected core has 7.70 mV sigma over the seeds on the schematic (`doc/error_budget.md`). The model trims 2,000 instances with the same procedure (`doc/model.md`); `signoff sim signoff/konref.toml model --corner tt` on commit a565afa read 99.35 % of them meeting both trimmed rows at 60 ppm/C.

## Trim and test mode

A production tester trims each part at 27 C and 3.3 V, through the test pin and the trim pins:

1. Power the part at 3.3 V and 27 C with EN high and TRIM[4:0] = 10000 (code 16).
2. Set SEL[1:0] = 01, wait at least 200 us, and read VTEST. This is VREF at code 16.
3. Set SEL[1:0] = 10, wait 200 us, and read VTEST. This is VBE, node V, where A2 holds the unit pnp's VBE.
4. Set SEL[1:0] = 11, wait 200 us, and read VTEST. This is VPTAT, the PTAT part of VREF.
5. Run `python3 -m konref.trim --vref VREF --vbe VBE --vptat VPTAT` with the three readings in volts. It prints `code = N` and the predicted VREF.
6. Program TRIM[4:0] with N (binary, TRIM4 the most significant bit) and set SEL[1:0] = 00.

The procedure holds each reading to its own window at 27 C (VREF 1.10 to 1.30 V, VBE 0.62 to 0.78 V, VPTAT 0.44 to 0.60 V), so two swapped readings are caught. It also requires VREF to agree with a VBE + VPTAT + T within 15 mV, where a = 2 R3/R2 = 1.0807 and T = -90.3 mV is the R4 term of the design, which no reading shows (its mean over the 30 seeds of the extracted core, sigma 3.0 mV). It then predicts VREF at every code from the tap table, with the R4 term's change with the code (about 4 mV at code 0), and returns the code nearest 1.200 V. A missing, garbled, out-of-window or inconsistent reading prints `trim error: ...` and exits with status 2, and the part must not be programmed. The readings of the nominal extracted core are VREF 1.2005 V, VBE 0.6946 V and VPTAT 0.5405 V, which give code 16.

The tester's load (1 kohm into 100 pF) on node V or on VREF moves VREF by at most 0.011 mV 200 us after a selection, and the VBE loop keeps at least 54.7 degrees of margin with it.

## Views for chip-level work

| View | File | What it gives |
|---|---|---|
| Transistor netlist | `circuit/konref.spice` and its blocks | the macro as simulated here |
| Behavioural SystemVerilog | `verilog/konref.sv` | the pin decoding as the transistor logic does it, VREF of each code and the test readings as reals from the model's tap table at 27 C and tt; no start-up time, no temperature or supply dependence |
| Layout | `make layout` builds the core's GDS | the drawn core; the other blocks are not drawn |

## Curves

`make datasheet` simulates these curves at tt, 27 C and 3.3 V unless stated, on the extracted core, one simulation at a time, in about 9 minutes. It writes the PNGs into `doc/` and their figures into `doc/datasheet_record.md`. Each curve below comes from the run of 2026-12-25, on the circuit before its present start-up cell and cascode bias leg; the curves were not made again.

![Trimmed VREF against temperature](curve_temperature.png)

Trimmed by the procedure above (code 16), VREF stays within 1.2002 to 1.2008 V from -40 to 125 C at each supply, a box of 2.8 to 3.0 ppm/C, with each temperature settled by a transient. The curve has the S shape of a curvature-corrected bandgap; the rise above 110 C is the pnps' and junctions' leakage.

![VREF against supply](curve_supply.png)

From 2.5 to 4.0 V, VREF at code 16 moves by 0.09 mV (0.057 mV/V at 27 C), each point settled by a transient.

![Supply rejection](curve_psrr.png)

The rejection is 69.6 dB at 1 kHz and 3.3 V. It falls to -1.1 dB near 160 kHz, above the loops' crossover, where VREF follows supply ripple.

![Start-up after a supply ramp](curve_startup.png)

After a 10 us ramp of VDD to 3.3 V, with EN and code 16 following the supply through 1 kohm, VREF stays within 1 mV of its final 1.2005 V from 39.4 us. That is the earlier circuit at tt, 27 C and 3.3 V; the start-up rows under Electrical characteristics give the present circuit's worst, which misses 50 us.

![VREF against trim code](curve_trim.png)

VREF runs from 1.1551 V at code 0 to 1.2427 V at code 31, with the largest step 2.86 mV.

![Output noise density](curve_noise.png)

The density falls with the pnps' flicker noise from 130 uV/sqrt(Hz) at 0.1 Hz to about 0.7 uV/sqrt(Hz) at 10 kHz, and the estimate lies on the kit's own reading except for the switches' share.

The drawn core is shown in `doc/konref_core.png` (`make layout-png`).
