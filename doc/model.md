# Error and noise model

The model predicts VREF over temperature, at any trim code and supply, from the blocks' own simulations at the same corner. `konref/model.py` holds its equations, `konref/blocks.py` the block runs that give its parameters, and `benches/model.py` is the bench `model` of `signoff/konref.toml`, which runs both and compares the model with the whole reference.

## Equations

At each temperature T the model solves

    f RT' IPTAT  = VBE1(rab IPTAT) - VBE2(IPTAT) - Vos1     A1 holds node A on the tap
    V(node V)    = VBE1 + Vos2                              A2 holds node V on node A
    IVBE         = V(node V) / R2
    VREF         = R3 (kp IPTAT + kv IVBE)
    VPTAT        = Rp kpp IPTAT

VBE1 is Q1's VBE at branch A's current and VBE2 the VBE of Q2's eight units at branch B's, so dVBE = VBE1 - VBE2 is VT ln 8 plus what the pnps add. f is the tap fraction of the code, RT' is RT in parallel with the divider, kp and kv are the PTAT and VBE copies into R3 over their masters' branches, kpp the PTAT copy into Rp, and rab branch A over branch B. The first equation is solved for IPTAT by bisection; each device law between the run's points is interpolated in log current (the pnps) or in current (the resistors).

## Parameters

Every parameter comes from a block run that the bench makes at the corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the drawn core is its Magic extraction, as in every other bench.

| Block run | What it simulates | What it gives |
|---|---|---|
| core | konref_core with the tap selector at code 16 and the test multiplexer off; one forced current (0.8 to 3.6 uA) fed into node A and node D, 1.25 times it into node V, 4.5 times into VREF and once into VPTAT; 35 temperatures | VBE1 at node A, VBE2 at Q2's emitter b, RT' = (V(D) - V(b)) / I, every tap's fraction (code 16 through the selector), and R2, R3 and Rp as V / I at their ports, which carries each resistor's value, its temperature and voltage coefficients and the leakage at its node |
| mirror | konref_mirror with ideal sinks on PG and VG and every output held at its voltage | kp, kv, kpp and rab; VREF's current is split into its two parts by a second point with VG tied to VDD |
| A1 | the core's pair, konref_ea, the mirrors and the start-up, with a servo on the tap that holds branch B at its current | Vos1 = V(A) - V(TAP) |
| A2 | konref_vi driving node V through the VBE copy into R2, the core, the mirrors and the start-up, PG sunk at its current | Vos2 = V(V) - V(A) |

The mirror and amplifier runs hold their nodes at the state that the core run and ideal gains give; their ratios and offsets move that state by well under a percent. The core run solves at reltol 1e-6 and the others at 1e-5, since at ngspice's default of 1e-3 the mirror ratios jitter by 0.1 %, about 1 mV at VREF.

At tt, 3.3 V (`signoff sim signoff/konref.toml model --corner tt`, 2026-12-25):

| | -40 C | 27 C | 125 C |
|---|---|---|---|
| IPTAT | 1.5409 uA | 1.9302 uA | 2.4228 uA |
| IVBE | 2.9891 uA | 2.4914 uA | 1.7407 uA |
| VBE1 | 0.81291 V | 0.69681 V | 0.51547 V |
| dVBE (VT ln 8) | 42.247 mV (41.779) | 54.441 mV (53.785) | 72.398 mV (71.346) |
| kp, kv | 1.9919, 1.99997 | 1.9934, 1.99999 | 1.9950, 1.99998 |
| kpp, rab | 0.99597, 1.00000 | 0.99670, 1.00000 | 0.99753, 1.00000 |
| Vos1, Vos2 | -0.004 mV, -0.332 mV | -0.004 mV, -0.170 mV | -0.007 mV, +0.385 mV |

The resistors, fitted at their operating currents from -40 to 125 C: RT' 31.337 kohm, R2 279.615 kohm, R3 135.813 kohm and Rp 271.627 kohm at 27 C, each with tc1 of about 494 ppm/C and tc2 of about 1.19 ppm/C2. In the kit's pnp model dVBE runs 1.1 to 1.5 % above VT ln 8 at equal branch currents.

## Agreement

The bench compares the model's VREF at code 16 with the whole reference's, each temperature of -40 to 125 C in 5 C steps settled by a transient as in the tc bench, at the corner's supply. `agreement_mv` is the largest difference.

| Corner | Supply | Largest difference | Where |
|---|---|---|---|
| tt | 3.3 V | 0.045 mV | -40 C |
| ss_cold | 2.5 V | 0.155 mV | 120 C, where the reference's own settle reads 0.15 mV above its neighbours |
| ff_hot | 4.0 V | 0.045 mV | -35 C |

These come from `signoff run signoff/konref.toml` in `.ci/run` on 2026-12-25, and `signoff sim signoff/konref.toml model --corner C` gave the same; the locked row asks for at most 1.5 mV. Away from that one point the model follows the reference within 0.05 mV at every corner.

## Noise

At tt the bench states the output noise from `.noise` of the whole reference at code 16, 3.3 V and 27 C (`konref/noise.py`), as an estimate; its tt run in `.ci/run` on 2026-12-25 gave 13.3 uV/sqrt(Hz) at 10 Hz, 1.48 uV/sqrt(Hz) at 1 kHz and 89.7 uV rms from 0.1 to 10 Hz. The pnps' flicker noise sets it. The run checks that one res_high_po segment makes 4kTR, and takes each MOS that conducts at zero drain voltage at 4kT gds, since the kit gives those switches a channel noise that is negative or 29 times low. The datasheet gives the details.

## Yield

The bench runs every block again over the fixed seeds 1 to 24 with the kit's mismatch on, at tt, 3.3 V and -40, 27 and 125 C, and takes each seed's deviation from the nominal at the nominal operating point: Q1's and Q2's VBE, RT', R2, R3, Rp and every tap fraction from the core run, kp, kv, kpp and rab from the mirror run, and the two offsets. A parabola through the three temperatures carries each deviation over the sweep. An instance draws, for each block, a normal mix of its seeds' deviations (the sum of w_s d_s over the root of the seed count, w_s standard normal), which keeps each block's spread and the correlations between its parameters and temperatures; the blocks are drawn independently.

Each of 2,000 instances is trimmed by the product's trim procedure, `konref.trim.trim_code`, from its own modelled readings at 27 C and 3.3 V, and counts if its trimmed VREF is within 4 mV of 1.200 V and its box from -40 to 125 C is at most 60 ppm/C at 2.5, 3.3 and 4.0 V.

From the bench's tt run in `.ci/run` on 2026-12-25:

| Figure | Model, 2,000 instances |
|---|---|
| yield_pct, both trimmed rows | 97.95 % |
| trimmed output | within 1.53 mV of 1.200 V, none refused by the trim |
| worst box over the three supplies | median 28.7, 95 % 51.6, 99 % 64.7, largest 78.2 ppm/C; 41 instances over 60 |
| untrimmed VREF at code 16 | mean 1.19918 V, sigma 6.35 mV; codes 8 to 23 |

Each source alone, the rest nominal (nominal box 25.05 ppm/C at code 16), from the bench's tt run in `.ci/run` on 2026-12-25:

| Source | Sigma over 24 seeds at 27 C | Box median | Box 95 % | Largest | rms added to the box |
|---|---|---|---|---|---|
| A1 offset | 0.368 mV | 25.9 | 38.4 | 51.6 | 6.1 ppm/C |
| A2 offset | 2.216 mV | 25.1 | 34.7 | 41.2 | 4.0 ppm/C |
| VBE copies (kv) | 0.205 % | 25.0 | 33.2 | 42.0 | 4.3 ppm/C |
| PTAT copies (kp, kpp) | 0.526 %, 0.527 % | 25.1 | 34.8 | 46.1 | 4.9 ppm/C |
| PTAT branches A and B (rab) | 0.571 % | 25.0 | 29.8 | 34.8 | 3.2 ppm/C |
| pnps | 0.070 mV (Q1), 0.018 mV (Q2) | 25.7 | 35.4 | 46.5 | 4.8 ppm/C |
| resistors and divider | 0.15 % (RT'), 0.06 % (R2), 0.09 % (R3) | 25.8 | 30.3 | 37.1 | 2.7 ppm/C |

A1's offset is the largest source, with 27 % of the summed squares of what each source adds, ahead of the PTAT copies, the pnps and the VBE copies. A PTAT ratio error would trim out if it stayed PTAT, but a mirror's ratio error is its gm/I times its threshold mismatch, and gm/I changes with temperature, so part of it stays as tilt.

## Against the transistor record

`doc/tc_mismatch_extracted.md` trims 30 seeds of the whole reference on the extracted core at tt and sweeps each at 3.3 V. The model's box at 3.3 V alone, over its 2,000 instances, compares so:

| | Box mean | Sigma | Over 60 ppm/C |
|---|---|---|---|
| Transistor record, 30 seeds | 30.5 ppm/C | 11.4 ppm/C | 1 of 30 (3 %), seed 6 at 67.5 ppm/C |
| Model, 2,000 instances | 31.1 ppm/C | 10.2 ppm/C | 2.05 % |

The two agree within the record's own uncertainty: a sigma from 30 seeds is uncertain by about 13 %, and one miss in 30 is between 0.1 % and 17 % at 95 % confidence. Where they differ, it is for these reasons:

- The model's spread is the spread of 24 seeds of each block, so each source's sigma is itself uncertain by about 15 %. A2's offset sigma reads 2.2 mV in its block run and 1.83 mV over 100 seeds of the whole reference (`doc/mismatch.md`).
- The model's draws are normal mixes of the seeds, so its tails are Gaussian, while the record has whatever its 30 circuits have. Its seed 6, at 67.5 ppm/C, carries A1's offset and the PTAT branches' ratio both about two sigma out with the same sign.
- The deviations are taken at 3.3 V and at three temperatures; the model carries them to 2.5 and 4.0 V unchanged and over temperature on a parabola.
- The model's box includes the 27 C point beside the 5 C grid; the record's does not.
- yield_pct counts the worst of three supplies, while the record sweeps 3.3 V only. At nominal the three supplies' boxes differ by under 0.5 ppm/C.

## Planted fault

`tests/faults/vbe_copy_left_out.patch` leaves out one of the two VBE copies into VREF (XMQ2 with its series half and cascode). The model's mirror run on the patched netlist reads kv 0.99999 against 1.99998, so the model's VREF follows the netlist and not a typed constant (`tests/test_model_fault.py` runs both). In `signoff run` the fault fails function_typical.

## What the model leaves out

The mismatch runs are at 3.3 V only. The model takes no load on VREF beyond the test multiplexer and the 10 pF, and no leakage other than at the core's ports, the selector and the multiplexer, which its core run includes. It knows nothing of start-up or dynamics.
