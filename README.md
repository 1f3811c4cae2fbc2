# Konref

Konref is a trimmable 1.2 V bandgap reference hard macro for SKY130 sensor chips. It runs from an unregulated 2.5 to 4.0 V rail and draws about 30 uA. After a single trim at 27 C, set on five pins from three test-pin readings, it holds its output near 1.200 V from -40 to 125 C.

The reference is current-mode. A 1:8 pair of pnp_05v5 devices and the error amplifier A1 make a PTAT current across RT in parallel with a tapped divider. A second amplifier, A2, copies the unit pnp's VBE onto node V across R2 and makes a VBE current. Cascoded PMOS mirrors add both currents into the output resistor R3, so that

    VREF = R3 (2 IPTAT + 2 IVBE),   IPTAT = dVBE / (f RT'),   IVBE = VBE1 / R2

where f is the divider tap that the 5-bit trim code selects. A1 senses the tap, so no trim switch carries current.

```
   VDD ─┬───────────────┬─────────────────────────────┬──────────────┬─────────────┐
     startup     PG master (diode) ◄─ A1 out      VG master (diode) ◄─ A2 out    │
        │        cascoded copies on PG            cascoded copies on VG          │
        │      │        │           │      │          │            │             │
     node A  node D     │         VPTAT   VREF ◄──────┘          node V          │
        │      │        │           │      │                       │             │
       Q1   RT ∥ Rdiv ─tap─► A1     Rp     R3          A2 (senses node A) ─► R2  │
      (1x)     │    (32:1 tree)                                                  │
              Q2 (8x)             test mux: VREF, node V (VBE), VPTAT ─► VTEST   │
   EN, TRIM[4:0], SEL[1:0] ─► konref_logic ─► enable, trim and select lines ─────┘
```

Both amplifiers are two-stage Miller amplifiers, with a PMOS input pair and an NMOS output device that sinks a diode-connected, cascoded PMOS master. The gate lines follow VDD, so each Miller capacitor injects supply ripple into its first stage; an equal capacitor from VDD into the diode side of the NMOS load mirror injects the same current there, and the mirror takes it back out of the first-stage output (the planted fault `miller_to_gate_line` returns that capacitor to VSS). A2's second stage has a gain of only about 1.6, so its Miller capacitor has a nulling resistor of about 2/gm of the output device, and its cancelling capacitor an equal one. A1's tail gate takes PG through an RC filter to VDD, because PG carries the core loop's own signal; the start-up bypasses the filter and kicks A2's VG line and load.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.5 to 4.0 V, unregulated |
| VSS | ground | substrate and pnp collectors |
| EN | input | 1 runs the reference, 0 powers it down |
| TRIM[4:0] | input | PTAT-gain code 0 to 31, untrimmed default 16 |
| SEL[1:0] | input | 00 test off, 01 VREF, 10 VBE (node V), 11 VPTAT |
| VREF | output | 1.200 V after trim, for gates only (10 pF), about 136 kohm source |
| VTEST | output | test pin for a tester of 1 kohm into 100 pF, pulled to VSS when test is off |

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads), run one bench at one corner by `signoff sim signoff/konref.toml BENCH --corner C`. A figure is the worst over the row's conditions (supply, temperature, test selection) at that corner. The whole `signoff run` of `.ci/run` on a clean clone of these sources gave the same worst figure for every row and ended SIGNOFF OPEN. Nothing has been drawn or extracted yet.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, VREF at code 16 | 1.18 to 1.22 V | 1.1989 V | | |
| function_corners, VREF at code 16 | 1.16 to 1.24 V | 1.1989 V | 1.1953 V | 1.1953 V |
| trimmed_output, 30 mismatch samples | at most 4 mV | 1.42 mV | 1.73 mV | 1.44 mV |
| trimmed_tc, 2.5 to 4.0 V | at most 60 ppm/C | 27.5 ppm/C | 27.7 ppm/C | 31.7 ppm/C |
| trimmed_tc_typical (stretch), 3.3 V | at most 30 ppm/C | 26.3 ppm/C | | |
| line_regulation | at most 2 mV/V | 0.124 mV/V | 0.119 mV/V | 0.140 mV/V |
| psrr_1khz | at least 50 dB | 58.5 dB | 57.1 dB | 58.7 dB |
| supply_current | at most 40 uA | 29.4 uA | | |
| powerdown_hot (stretch), 125 C | at most 100 nA | 2.2 nA | 1.6 nA | 3.1 nA |
| test_mode_shift | at most 0.5 mV | 0.002 mV | 0.009 mV | 0.011 mV |
| startup_enable | at most 50 us | 11.4 us | 28.2 us | 11.2 us |
| startup_ramp | at most 50 us | 22.6 us | 32.3 us | 16.8 us |
| startup_release | at most 100 nA | 47.7 nA | 23.0 nA | 67.1 nA |
| trim_span_low | at least 40 mV | 44.9 mV | 45.0 mV | 45.0 mV |
| trim_span_high | at least 40 mV | 41.9 mV | 42.0 mV | 42.1 mV |
| trim_step | at most 3 mV | 2.85 mV | 2.88 mV | 2.88 mV |
| amp_offset, sigma of 30 samples | at most 1.2 mV | 0.97 mV | 0.99 mV | 0.97 mV |
| loop_core_margin, tester off and on | at least 45 deg | 59.2 deg | 61.9 deg | 58.5 deg |
| loop_vbe_margin, tester off and on | at least 45 deg | 70.8 deg | 69.0 deg | 63.7 deg |
| model_agreement | at most 1.5 mV | not built | | |

The rows that the specification holds at typical alone (function_typical, supply_current, trimmed_tc_typical) have only a tt figure. `signoff/pending` lists what is not built yet (the drawn core and its extraction, the model and its yield run, the datasheet, two planted faults) with the reasons.

## Set-up

You need the SKY130 kit under `$PDK_ROOT`, ngspice, GNU make, patch, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the reference at typical (VREF and supply current) with

    make reference

and the tests, then the whole sign-off over all three corners, with

    make test

`.ci/run` installs the packages and runs `make test`, then prints `signoff/pending` and its own wall time.

Outside CI, you run each block's shortest bench and the supply ramp, dip and enable benches at the crossing corners (slow transistors hot or with low resistors, fast transistors cold with high resistors or hot at 2.5 V) with

    make crossings

which takes about 14 minutes and rewrites `doc/crossings.md`, the record of those runs.

The macro has no clocked logic. Its pin logic is static CMOS of 5 V devices on VDD, because the kit's standard cells are 1.8 V cells and the pins swing to the 2.5 to 4.0 V rail. No OpenROAD flow, Icarus reset test or slack row therefore applies.

## Layout of the project

| Path | Contents |
|---|---|
| `circuit/` | one subcircuit a file: `konref_core`, `konref_ea`, `konref_vi`, `konref_mirror`, `konref_trim`, `konref_startup`, `konref_testmux`, `konref_logic`, and the top `konref` |
| `konref/` | design ratios and tap table (`design.py`), the generators of the divider and tap tree netlists, the trim procedure (`trim.py`, `python3 -m konref.trim --vref ... --vbe ... --vptat ...`) and the readouts of the trim and tc benches |
| `benches/` | one ngspice bench for each row, the supply benches and the crossing runs, described in `benches/README.md` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the design review table, the notes on failures met, the switch blocks and the crossing record |
