# Error and noise model

The model predicts VREF over temperature, at any trim code and supply, from the blocks' own simulations at the same corner. `konref/model.py` holds its equations, `konref/blocks.py` the block runs that give its parameters, and `benches/model.py` is the bench `model` of `signoff/konref.toml`, which runs both and compares the model with the whole reference.

## Equations

At each temperature T the model solves

    f RT' IPTAT  = VBE1(rab IPTAT) - VBE2(IPTAT) - Vos1     A1 holds node A on the tap
    V(node V)    = VBE1 + Vos2                              A2 holds node V on node A
    IPV          = V(node V) / R2 + I4                      the VBE leg into node V
    I4           = (V(node V) - VBE3(I3)) / R4,  I3 = IF + I4
    IF           = kfp IPTAT + kfv IPV                      the flat current into F
    VREF         = R3 (kp IPTAT + kv IPV)
    VPTAT        = Rp kpp IPTAT

VBE1 is Q1's VBE at branch A's current and VBE2 the VBE of Q2's eight units at branch B's, so dVBE = VBE1 - VBE2 is VT ln 8 plus what the pnps add. VBE3 is Q3's VBE at its own current I3. f is the tap fraction of the code, RT' is RT in parallel with the divider, kp and kv are the PTAT and VBE copies into R3 over their masters' branches, kfp and kfv the PTAT and VBE copies into F, kpp the PTAT copy into Rp, and rab branch A over branch B. The first equation is solved for IPTAT by bisection. With IPTAT and V(node V) known, I4 R4 - V(node V) + VBE3(I3) rises with I4, so I4 has a single root, which a second bisection finds over the range of Q3's run; a point whose I3 falls outside that range fails. Both bisections run over every instance at once. Each device law between the run's points is interpolated in log current (the pnps) or in current (the resistors). I4 is negative, about -0.3 uA at tt, since Q3 carries about twice Q1's current.

The series metal that the drawing puts in series with each matched resistor (below) is a term of its own: each of f RT', R2, R4, R3 and Rp is multiplied by 1 + m (1 + c (T - 27 C)), where m is its metal over its poly at 27 C and c the metal's coefficient against res_high_po's.

## Parameters

Every parameter comes from a block run that the bench makes at the corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the drawn core is its Magic extraction, as in every other bench.

| Block run | What it simulates | What it gives |
|---|---|---|
| core | konref_core with the tap selector at code 16 and the test multiplexer off; one forced current (0.8 to 3.6 uA) fed into node A and node D, 6 times it into node V, 4.5 times into VREF and once into VPTAT; F held at 0 V by a zero-volt source; 35 temperatures | VBE1 at node A, VBE2 at Q2's emitter b, RT' = (V(D) - V(b)) / I, every tap's fraction (code 16 through the selector), R4 as V(V) over the holding source's current, R2 as V(V) over the rest of node V's current, and R3 and Rp as V / I at their ports, which carries each resistor's value, its temperature coefficients and the leakage at its node |
| Q3 | konref_core with a forced current (2.0 to 7.0 uA) into F and node V held at V(F) by a voltage-controlled source, so that R4 carries nothing; 35 temperatures | VBE3 against Q3's current |
| mirror | konref_mirror with ideal sinks on PG and VG and every output held at its voltage, F among them | kp, kv, kfp, kfv, kpp and rab; the currents into VREF and into F are each split into their two parts by a second point with VG tied to VDD |
| A1 | the core's pair, konref_ea and the mirrors, the loop opened at PG: an ideal sink holds PG where branch B carries its current, A1's output sits at PG's level, and a servo on the tap, read at three shifts, finds where A1 sinks the master's current | Vos1 = V(A) - V(TAP) |
| A2 | konref_vi driving node V through the VBE copy into R2 and R4, the core with Q3, the mirrors and the start-up, PG sunk at its current | Vos2 = V(V) - V(A) |

With F held at 0 V, node V sits at about 0.25 to 1.1 V and R2 carries 0.9 to 4 uA at tt, which spans node V and R2's current in the reference at every corner. R4 carries -0.3 uA in the reference, outside any forced current, so the model takes it at one value a temperature; the kit's res_high_po has no voltage coefficient, and the model refuses an R4 that moves by more than 0.01 % over the run. The mirror and amplifier runs hold their nodes at the state that the core run and ideal gains (kfp = kfv = 1) give; their ratios and offsets move that state by well under a percent. The core and Q3 runs solve at reltol 1e-6 and the others at 1e-5, since at ngspice's default of 1e-3 the mirror ratios jitter by 0.1 %, about 1 mV at VREF.

At tt, 3.3 V, on the extracted core (`signoff sim signoff/konref.toml model --corner tt`, 2026-12-25, after `make all`):

| | -40 C | 27 C | 125 C |
|---|---|---|---|
| IPTAT | 1.4136 uA | 1.7701 uA | 2.2210 uA |
| IPV | 2.6395 uA | 2.1686 uA | 1.4922 uA |
| I4 | -0.3244 uA | -0.2993 uA | -0.2275 uA |
| IF, I3 | 4.0471 uA, 3.7228 uA | 3.9326 uA, 3.6334 uA | 3.7075 uA, 3.4800 uA |
| VBE1, VBE3 | 0.81116 V, 0.83088 V | 0.69454 V, 0.71344 V | 0.51243 V, 0.52815 V |
| dVBE (VT ln 8) | 42.247 mV (41.779) | 54.436 mV (53.785) | 72.382 mV (71.346) |
| kp, kv | 1.99160, 1.99996 | 1.99312, 1.99999 | 1.99480, 1.99996 |
| kfp, kfv | 0.99581, 1.00000 | 0.99657, 1.00000 | 0.99742, 0.99999 |
| kpp, rab | 0.99582, 1.00000 | 0.99658, 1.00000 | 0.99741, 1.00000 |
| Vos1, Vos2 | -0.039 mV, -0.252 mV | -0.043 mV, -0.056 mV | -0.075 mV, +0.445 mV |

The resistors, fitted at their operating currents from -40 to 125 C: RT' 33.973 kohm, R2 281.406 kohm, R4 63.344 kohm, R3 152.790 kohm and Rp 305.580 kohm at 27 C, each with tc1 of 490 to 494 ppm/C and tc2 of about 1.19 ppm/C2. In the kit's pnp model dVBE runs 1.1 to 1.5 % above VT ln 8 at equal branch currents.

## Series metal

Extraction takes capacitance only, so the extracted reference has no metal resistance. `make layout` prints the metal that the drawing puts in series with each matched resistor (Konref, section Metal in series with the matched resistors) and keeps its printed lines in `build/layout/konref_core.txt`, which the bench reads; it fails when that file is missing, garbled or older than the core's or the divider's netlist. The model takes f RT' (RT and the divider folded at tap 16, with Q2's emitter metal less Q1's), R2, R4, R3 and Rp, and the largest of the three metals' coefficients against res_high_po, 2,910 ppm/K (met3), since the report does not split a resistor's metal by layer.

| Resistor | Metal at 27 C |
|---|---|
| f RT' | 0.0729 % |
| R2 | 0.0772 % |
| R4 | 0.0862 % |
| R3 | 0.0753 % |
| Rp | 0.0727 % |

At each corner the bench prints what the metal moves VREF at code 16 and its box by. At tt it moves VREF by -0.0097 mV at 27 C (-0.0132 to -0.0080 mV from -40 to 125 C) and the box by +0.024 ppm/C; at ss_cold by -0.0096 mV and +0.024 ppm/C; at ff_hot by -0.0099 mV and +0.023 ppm/C (the runs named under Agreement). The agreement is taken without the metal, and the tap table, the readings and the yield with it.

## Agreement

The bench compares the model's VREF at code 16 with the whole reference's, each temperature of -40 to 125 C in 5 C steps continued from the last one's end state, as in the tc bench, at the corner's supply. `agreement_mv` is the largest difference.

| Corner | Supply | Largest difference | Where |
|---|---|---|---|
| tt | 3.3 V | -0.132 mV | -40 C |
| ss_cold | 2.5 V | -0.132 mV | -40 C; -0.114 mV at 125 C |
| ff_hot | 4.0 V | -0.133 mV | -40 C |

These come from `signoff sim signoff/konref.toml model --corner C` on the extracted core, one corner at a time, on 2026-12-25; the whole `signoff run` was not made with this model. The locked row asks for at most 1.5 mV. At every corner the difference falls smoothly from about -0.13 mV at -40 C to near zero above 95 C (+0.020 mV at 125 C at tt, +0.006 mV at ff_hot); at ss_cold the reference's 125 C point sits 0.1 mV off that trend. Before the curvature branch the same bench read 0.045 mV at tt. A transient of the reference deck of the ss_cold run at -40 C (reltol 1e-6, 100 us, its node voltages printed) gives VBE1, VBE3 and A1's offset within 1 uV of the model's, but A2's offset V(V) - V(A) at -0.238 mV, against -0.257 mV in A2's block run. A2's offset reaches VREF about five times through R2 and R4, so that 19 uV accounts for about 0.1 mV of the 0.132 mV; why A2's run reads it lower at cold has not been found.

## Noise

At tt the bench states the output noise from `.noise` of the whole reference at code 16, 3.3 V and 27 C (`konref/noise.py`), as an estimate; its tt run above gave 18.8 uV/sqrt(Hz) at 10 Hz, 2.00 uV/sqrt(Hz) at 1 kHz and 127.1 uV rms from 0.1 to 10 Hz on the curvature-corrected core, against 13.3 uV/sqrt(Hz), 1.48 uV/sqrt(Hz) and 89.7 uV rms before the curvature branch; which device sets it was not looked at again. The run checks that one res_high_po segment makes 4kTR, and takes each MOS that conducts at zero drain voltage at 4kT gds, since the kit gives those switches a channel noise that is negative or 29 times low. The datasheet gives the details.

## Yield

The bench runs every block again over the fixed seeds 1 to 24 with the kit's mismatch on, at tt, 3.3 V and -40, 27 and 125 C, and takes each seed's deviation from the nominal at the nominal operating point: Q1's, Q2's and Q3's VBE, RT', R2, R4, R3, Rp and every tap fraction from the core and Q3 runs, kp, kv, kfp, kfv, kpp and rab from the mirror run, and the two offsets. A parabola through the three temperatures carries each deviation over the sweep. An instance draws, for each block, a normal mix of its seeds' deviations (the sum of w_s d_s over the root of the seed count, w_s standard normal), which keeps each block's spread and the correlations between its parameters and temperatures; the blocks are drawn independently.

Each of 2,000 instances, with the drawing's series metal, is trimmed by the product's trim procedure, `konref.trim.trim_code`, from its own modelled readings at 27 C and 3.3 V, and counts if its trimmed VREF is within 4 mV of 1.200 V and its box from -40 to 125 C is at most 60 ppm/C at 2.5, 3.3 and 4.0 V. The bench prints the share of the same instances whose box is at most 30 ppm/C on a line of its own; no row judges it.

From the bench's tt run above:

| Figure | Model, 2,000 instances |
|---|---|
| yield_pct, both trimmed rows, boxes at most 60 ppm/C | 97.95 % |
| the same at 30 ppm/C (printed, not judged) | 75.60 % |
| trimmed output | within 1.64 mV of 1.200 V, none refused by the trim |
| worst box over the three supplies | median 17.86, 95 % 49.68, 99 % 65.00, largest 89.21 ppm/C; 41 instances over 60, 488 over 30 |
| untrimmed VREF at code 16 | mean 1.20148 V, sigma 6.47 mV; codes 7 to 23 |

Each source alone, the rest nominal (nominal box 16.14 ppm/C at code 15, the code that the trim picks for the nominal readings), from the same run:

| Source | Sigma over 24 seeds at 27 C | Box median | Box 95 % | Largest | rms added to the box |
|---|---|---|---|---|---|
| A1 offset | 0.282 mV | 15.20 | 24.76 | 39.48 | 7.63 ppm/C |
| A2 offset | 0.408 mV | 15.90 | 24.04 | 32.42 | 6.01 ppm/C |
| VBE copies (kv) | 0.220 % | 16.19 | 21.83 | 34.23 | 6.89 ppm/C |
| PTAT copies (kp, kpp) | 0.552 %, 0.553 % | 16.10 | 22.96 | 36.31 | 7.17 ppm/C |
| IF copies (kfp, kfv) | 0.635 %, 0.281 % | 15.80 | 16.75 | 17.44 | 2.54 ppm/C |
| PTAT branches A and B (rab) | 0.599 % | 16.15 | 24.05 | 38.60 | 7.12 ppm/C |
| pnps Q1 and Q2 | 0.071 mV (Q1), 0.025 mV (Q2) | 14.89 | 35.69 | 57.94 | 10.29 ppm/C |
| Q3 | 0.080 mV | 15.68 | 19.89 | 23.71 | 3.35 ppm/C |
| R4 | 0.119 % | 16.13 | 16.38 | 16.62 | 0.15 ppm/C |
| resistors and divider | 0.12 % (RT'), 0.04 % (R2), 0.08 % (R3), 0.05 % (Rp) | 14.19 | 18.36 | 25.93 | 4.08 ppm/C |

Q1's and Q2's VBE are the largest source, with 28 % of the summed squares of what each source adds, ahead of A1's offset, the PTAT copies, the PTAT branches and the VBE copies. A PTAT ratio error would trim out if it stayed PTAT, but a mirror's ratio error is its gm/I times its threshold mismatch, and gm/I changes with temperature, so part of it stays as tilt. Q3, R4 and the IF copies enter through the R4 term alone, which is a small part of VREF, so they add the least. Each source alone can lower the median box below the nominal, since the nominal's curvature and a source's tilt partly cancel.

## Against the transistor record

`doc/tc_mismatch_extracted.md` trims 30 seeds of the whole reference at tt and sweeps each at 3.3 V, but on the first drawn core, before the curvature branch. No such record of the present core has been made, so the model's box at 3.3 V alone stands beside the old record only as a reference:

| | Core | Box mean | Sigma | Over 60 ppm/C |
|---|---|---|---|---|
| Transistor record, 30 seeds | first drawn core | 30.5 ppm/C | 11.4 ppm/C | 1 of 30 (3 %), seed 6 at 67.5 ppm/C |
| Model, 2,000 instances, tt run above | curvature-corrected core | 21.09 ppm/C | 14.91 ppm/C | 2.05 % |

When a record of the present core is made, these will set the two apart:

- The model's spread is the spread of 24 seeds of each block, so each source's sigma is itself uncertain by about 15 %.
- The model's draws are normal mixes of the seeds, so its tails are Gaussian, while a record has whatever its 30 circuits have.
- The deviations are taken at 3.3 V and at three temperatures; the model carries them to 2.5 and 4.0 V unchanged and over temperature on a parabola.
- The model's box includes the 27 C point beside the 5 C grid; the record's does not.
- yield_pct counts the worst of three supplies, while the record sweeps 3.3 V only.
- The model's instances carry the drawing's series metal, and the record's extracted core does not.

## Planted fault

`tests/faults/vbe_copy_left_out.patch` leaves out one of the two VBE copies into VREF (XMQ2_1 and XMQ2_2 with their cascode XMQ2C). The model's mirror run on the patched netlist reads kv 0.99999 against 1.99998, with kfv 1.00000 in both, so the model's VREF follows the netlist and not a typed constant (`python3 -m pytest -q -s tests/test_model_fault.py` runs both and prints them). The whole `signoff run`, in which the fault must fail function_typical, was not made with the regenerated patch.

## What the model leaves out

The mismatch runs are at 3.3 V only. The series metal's coefficient is the largest metal's, not each resistor's own mix of layers, and the metal in series with Q3's emitter is not counted. The model takes no load on VREF beyond the test multiplexer and the 10 pF, and no leakage other than at the core's ports, the selector and the multiplexer, which its core run includes. It knows nothing of start-up or dynamics.
