# Konref crossing runs

The locked corners pair slow transistors with the cold end and high resistors, and fast transistors with the hot end and low resistors. The specification's ranges also allow the crossings below, where a block can stop working while every locked corner passes. Each block's shortest bench runs once at each crossing corner, and the supply benches (ramps of 1 ms and 10 ms, a dip to 0.8 V for 50 us and enable off for 5 us) run at the crossing and the locked corners. These runs are outside CI. You repeat them with

    make crossings

which runs `benches/crossings.py`, one `signoff sim` of `benches/crossings/konref_crossings.toml` at a time, and rewrites this file. That configuration holds the corners and bench entries only. Every figure is held to the locked row of `signoff/konref.limits.toml` that judges it in CI, and every figure comes from the schematic.

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 2.5 V | -40 C | low R, low C |
| ff_hot_low_supply | ff | 2.5 V | 125 C | nominal |
| ss_hot | ss | 4 V | 125 C | nominal |
| ff_cold_high_rc | ff | 4 V | -40 C | high R, high C |

The locked corners tt, ss_cold and ff_hot are in the same configuration, with the values of the locked file, for the supply benches alone.

## Benches

| Block | Bench | What shows it working |
|---|---|---|
| core and mirrors | dc | VREF at code 16 settled, and an operating point that agrees |
| A1 and A2 | loop at sel 0 and 2, psrr | both loops' phase margins without and with the tester on node V, and the supply rejection at 1 kHz |
| start-up | startup | start-up after enable and after a 10 us ramp, and the released cell's current |
| test multiplexer | testmode at sel 1, 2 and 3 | VREF shift after each selection |
| trim tree and logic | trimrange | VREF at all 32 codes, at the corner's temperature and at 27 C, where the trim rows hold |
| power-down | powerdown | supply current with EN low |
| whole reference | ramp_1ms, ramp_10ms, dip, toggle | start-up on slow ramps, recovery from a dip and from enable off |

A result of pass or miss is against the row named beside it. "Nearest" marks a row that is held at another stimulus (the start-up rows are for a 10 us ramp), so its limit is a reference only. "Row held at" gives the row's own conditions where the run was made at others, such as the trim rows at 27 C. "No figure" means that the bench printed none, because a check in it failed, and the bench's own line says which. "No row" marks a figure that no locked row judges.

## ss_cold_low_rc

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| core and mirrors | dc | vref_v | 1.1945 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dc --corner ss_cold_low_rc` |
| A1 and A2 | loop (sel 0) | pm_core_deg | 61.696 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=0` |
| A1 and A2 | loop (sel 0) | pm_vbe_deg | 66.507 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=0` |
| A1 and A2 | loop (sel 2) | pm_core_deg | 61.707 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=2` |
| A1 and A2 | loop (sel 2) | pm_vbe_deg | 74.271 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=2` |
| A1 and A2 | psrr | psrr_db | 48.992 | psrr_1khz | at least 50 dB | miss | `signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_cold_low_rc` |
| start-up | startup | enable_us | 25.001 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc` |
| start-up | startup | ramp_us | 26.605 | startup_ramp | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc` |
| start-up | startup | leak_na | 22.997 | startup_release | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc` |
| test multiplexer | testmode (sel 1) | shift_mv | 0 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=1` |
| test multiplexer | testmode (sel 2) | shift_mv | 0.001 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=2` |
| test multiplexer | testmode (sel 3) | shift_mv | 0 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=3` |
| trim tree and logic | trimrange | low_mv | 34.999 | trim_span_low | at least 40 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc` |
| trim tree and logic | trimrange | high_mv | 32.744 | trim_span_high | at least 40 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc` |
| trim tree and logic | trimrange | step_max_mv | 2.1902 | trim_step | at most 3 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc` |
| trim tree and logic | trimrange (temp 27) | low_mv | 45.093 | trim_span_low | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc --at temp=27` |
| trim tree and logic | trimrange (temp 27) | high_mv | 42.151 | trim_span_high | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc --at temp=27` |
| trim tree and logic | trimrange (temp 27) | step_max_mv | 2.8233 | trim_step | at most 3 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc --at temp=27` |
| power-down | powerdown | ipd_na | 1.3708 | powerdown_hot (stretch) | at most 100 nA | pass, row held at temp 125 | `signoff sim benches/crossings/konref_crossings.toml powerdown --corner ss_cold_low_rc` |
| whole reference | ramp_1ms | settle_us | 868.58 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold_low_rc` |
| whole reference | ramp_1ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold_low_rc` |
| whole reference | ramp_1ms | vref_v | 1.1945 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold_low_rc` |
| whole reference | ramp_10ms | settle_us | 9374.9 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold_low_rc` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold_low_rc` |
| whole reference | ramp_10ms | vref_v | 1.1945 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold_low_rc` |
| whole reference | dip | recovery_us | 9.517 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold_low_rc` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold_low_rc` |
| whole reference | dip | vref_v | 1.1945 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold_low_rc` |
| whole reference | toggle | enable_us | 22.418 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold_low_rc` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold_low_rc` |
| whole reference | toggle | vref_v | 1.1945 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold_low_rc` |

The benches' own lines for the runs with a miss, a missing figure or a failure:

- `signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_cold_low_rc`: psrr: VREF 1.19452 V, node A 0.813252 V, start-up gate 0.0194296 V
- `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc`: trimrange: VREF 1.15952 V at code 0, 1.19452 V at 16, 1.22726 V at 31, node A at least 0.811516 V

## ff_hot_low_supply

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| core and mirrors | dc | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dc --corner ff_hot_low_supply` |
| A1 and A2 | loop (sel 0) | pm_core_deg | 59.818 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=0` |
| A1 and A2 | loop (sel 0) | pm_vbe_deg | 80.272 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=0` |
| A1 and A2 | loop (sel 2) | pm_core_deg | 59.849 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=2` |
| A1 and A2 | loop (sel 2) | pm_vbe_deg | 68.078 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=2` |
| A1 and A2 | psrr | psrr_db | 70.065 | psrr_1khz | at least 50 dB | pass | `signoff sim benches/crossings/konref_crossings.toml psrr --corner ff_hot_low_supply` |
| start-up | startup | enable_us | 14.536 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply` |
| start-up | startup | ramp_us | 24.064 | startup_ramp | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply` |
| start-up | startup | leak_na | 21.345 | startup_release | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply` |
| test multiplexer | testmode (sel 1) | shift_mv | 0.022 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=1` |
| test multiplexer | testmode (sel 2) | shift_mv | 0.004 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=2` |
| test multiplexer | testmode (sel 3) | shift_mv | 0.006 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=3` |
| trim tree and logic | trimrange | low_mv | 227.7 | trim_span_low | at least 40 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply` |
| trim tree and logic | trimrange | high_mv | 55.709 | trim_span_high | at least 40 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply` |
| trim tree and logic | trimrange | step_max_mv | 227.86 | trim_step | at most 3 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply` |
| trim tree and logic | trimrange (temp 27) | low_mv | 44.886 | trim_span_low | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply --at temp=27` |
| trim tree and logic | trimrange (temp 27) | high_mv | 41.945 | trim_span_high | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply --at temp=27` |
| trim tree and logic | trimrange (temp 27) | step_max_mv | 2.8109 | trim_step | at most 3 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply --at temp=27` |
| power-down | powerdown | ipd_na | 4.6931 | powerdown_hot (stretch) | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml powerdown --corner ff_hot_low_supply` |
| whole reference | ramp_1ms | settle_us | 820.29 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot_low_supply` |
| whole reference | ramp_1ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot_low_supply` |
| whole reference | ramp_1ms | vref_v | 1.1951 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot_low_supply` |
| whole reference | ramp_10ms | settle_us | 8357.4 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot_low_supply` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot_low_supply` |
| whole reference | ramp_10ms | vref_v | 1.1951 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot_low_supply` |
| whole reference | dip | recovery_us | 12.01 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot_low_supply` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot_low_supply` |
| whole reference | dip | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot_low_supply` |
| whole reference | toggle | enable_us | 14.495 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot_low_supply` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot_low_supply` |
| whole reference | toggle | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot_low_supply` |

The benches' own lines for the runs with a miss, a missing figure or a failure:

- `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply`: trimrange: VREF 0.967445 V at code 0, 1.19515 V at 16, 1.25086 V at 31, node A at least 0.512 V

## ss_hot

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| core and mirrors | dc | vref_v | 1.1981 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dc --corner ss_hot` |
| A1 and A2 | loop (sel 0) | pm_core_deg | 59.432 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=0` |
| A1 and A2 | loop (sel 0) | pm_vbe_deg | 79.883 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=0` |
| A1 and A2 | loop (sel 2) | pm_core_deg | 59.463 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=2` |
| A1 and A2 | loop (sel 2) | pm_vbe_deg | 64.44 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=2` |
| A1 and A2 | psrr | psrr_db | 70.291 | psrr_1khz | at least 50 dB | pass | `signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_hot` |
| start-up | startup | enable_us | 11.161 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_hot` |
| start-up | startup | ramp_us | 19.926 | startup_ramp | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_hot` |
| start-up | startup | leak_na | 53.871 | startup_release | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_hot` |
| test multiplexer | testmode (sel 1) | shift_mv | 0.007 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=1` |
| test multiplexer | testmode (sel 2) | shift_mv | 0.006 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=2` |
| test multiplexer | testmode (sel 3) | shift_mv | 0.003 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=3` |
| trim tree and logic | trimrange | low_mv | 59.935 | trim_span_low | at least 40 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot` |
| trim tree and logic | trimrange | high_mv | 55.873 | trim_span_high | at least 40 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot` |
| trim tree and logic | trimrange | step_max_mv | 3.7583 | trim_step | at most 3 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot` |
| trim tree and logic | trimrange (temp 27) | low_mv | 44.983 | trim_span_low | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot --at temp=27` |
| trim tree and logic | trimrange (temp 27) | high_mv | 42.035 | trim_span_high | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot --at temp=27` |
| trim tree and logic | trimrange (temp 27) | step_max_mv | 2.9681 | trim_step | at most 3 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot --at temp=27` |
| power-down | powerdown | ipd_na | 1.9357 | powerdown_hot (stretch) | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml powerdown --corner ss_hot` |
| whole reference | ramp_1ms | settle_us | 489.63 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_hot` |
| whole reference | ramp_1ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_hot` |
| whole reference | ramp_1ms | vref_v | 1.1981 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_hot` |
| whole reference | ramp_10ms | settle_us | 5385 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_hot` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_hot` |
| whole reference | ramp_10ms | vref_v | 1.1981 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_hot` |
| whole reference | dip | recovery_us | 11.758 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_hot` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_hot` |
| whole reference | dip | vref_v | 1.1981 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_hot` |
| whole reference | toggle | enable_us | 11.17 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_hot` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_hot` |
| whole reference | toggle | vref_v | 1.1981 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_hot` |

The benches' own lines for the runs with a miss, a missing figure or a failure:

- `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot`: trimrange: VREF 1.13818 V at code 0, 1.19811 V at 16, 1.25399 V at 31, node A at least 0.512947 V

## ff_cold_high_rc

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| core and mirrors | dc | vref_v | 1.1932 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dc --corner ff_cold_high_rc` |
| A1 and A2 | loop (sel 0) | pm_core_deg | 60.308 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=0` |
| A1 and A2 | loop (sel 0) | pm_vbe_deg | 66.066 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=0` |
| A1 and A2 | loop (sel 2) | pm_core_deg | 60.325 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=2` |
| A1 and A2 | loop (sel 2) | pm_vbe_deg | 75.406 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=2` |
| A1 and A2 | psrr | psrr_db | 69.454 | psrr_1khz | at least 50 dB | pass | `signoff sim benches/crossings/konref_crossings.toml psrr --corner ff_cold_high_rc` |
| start-up | startup | enable_us | 25.311 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc` |
| start-up | startup | ramp_us | 37.035 | startup_ramp | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc` |
| start-up | startup | leak_na | 109.49 | startup_release | at most 100 nA | miss | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc` |
| test multiplexer | testmode (sel 1) | shift_mv | 0.007 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=1` |
| test multiplexer | testmode (sel 2) | shift_mv | 0.002 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=2` |
| test multiplexer | testmode (sel 3) | shift_mv | 0 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=3` |
| trim tree and logic | trimrange | low_mv | 34.807 | trim_span_low | at least 40 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc` |
| trim tree and logic | trimrange | high_mv | 32.572 | trim_span_high | at least 40 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc` |
| trim tree and logic | trimrange | step_max_mv | 2.1816 | trim_step | at most 3 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc` |
| trim tree and logic | trimrange (temp 27) | low_mv | 44.781 | trim_span_low | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc --at temp=27` |
| trim tree and logic | trimrange (temp 27) | high_mv | 41.858 | trim_span_high | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc --at temp=27` |
| trim tree and logic | trimrange (temp 27) | step_max_mv | 2.8041 | trim_step | at most 3 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc --at temp=27` |
| power-down | powerdown | ipd_na | 1.6791 | powerdown_hot (stretch) | at most 100 nA | pass, row held at temp 125 | `signoff sim benches/crossings/konref_crossings.toml powerdown --corner ff_cold_high_rc` |
| whole reference | ramp_1ms | settle_us | 546.02 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_cold_high_rc` |
| whole reference | ramp_1ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_cold_high_rc` |
| whole reference | ramp_1ms | vref_v | 1.1932 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_cold_high_rc` |
| whole reference | ramp_10ms | settle_us | 5557.7 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_cold_high_rc` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_cold_high_rc` |
| whole reference | ramp_10ms | vref_v | 1.1932 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_cold_high_rc` |
| whole reference | dip | recovery_us | 24.024 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_cold_high_rc` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_cold_high_rc` |
| whole reference | dip | vref_v | 1.1932 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_cold_high_rc` |
| whole reference | toggle | enable_us | 26.565 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_cold_high_rc` |
| whole reference | toggle | shift_mv | 0.002 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_cold_high_rc` |
| whole reference | toggle | vref_v | 1.1932 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_cold_high_rc` |

The benches' own lines for the runs with a miss, a missing figure or a failure:

- `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc`: startup: enable run, VREF 1.19321 V, drift 0 V, node A 0.812586 V
- `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc`: startup: ramp run, VREF 1.19321 V, drift 0 V, node A 0.812591 V
- `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc`: trimrange: VREF 1.1584 V at code 0, 1.19321 V at 16, 1.22578 V at 31, node A at least 0.810863 V

## tt

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| whole reference | ramp_1ms | settle_us | 599.62 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` |
| whole reference | ramp_1ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` |
| whole reference | ramp_1ms | vref_v | 1.1989 | function_typical | 1.18 to 1.22 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` |
| whole reference | ramp_1ms | vref_v | 1.1989 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` |
| whole reference | ramp_10ms | settle_us | 6648.1 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` |
| whole reference | ramp_10ms | vref_v | 1.1989 | function_typical | 1.18 to 1.22 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` |
| whole reference | ramp_10ms | vref_v | 1.1989 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` |
| whole reference | dip | recovery_us | 11.859 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner tt` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner tt` |
| whole reference | dip | vref_v | 1.1989 | function_typical | 1.18 to 1.22 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner tt` |
| whole reference | dip | vref_v | 1.1989 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner tt` |
| whole reference | toggle | enable_us | 11.574 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` |
| whole reference | toggle | vref_v | 1.1989 | function_typical | 1.18 to 1.22 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` |
| whole reference | toggle | vref_v | 1.1989 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` |

## ss_cold

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| whole reference | ramp_1ms | settle_us | 880.88 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold` |
| whole reference | ramp_1ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold` |
| whole reference | ramp_1ms | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold` |
| whole reference | ramp_10ms | settle_us | 9186.7 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold` |
| whole reference | ramp_10ms | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold` |
| whole reference | dip | recovery_us | 12.411 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold` |
| whole reference | dip | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold` |
| whole reference | toggle | enable_us | 26.422 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold` |
| whole reference | toggle | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold` |

## ff_hot

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| whole reference | ramp_1ms | settle_us | 525.39 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot` |
| whole reference | ramp_1ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot` |
| whole reference | ramp_1ms | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot` |
| whole reference | ramp_10ms | settle_us | 5438.6 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot` |
| whole reference | ramp_10ms | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot` |
| whole reference | dip | recovery_us | 9.3333 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot` |
| whole reference | dip | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot` |
| whole reference | toggle | enable_us | 11.113 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot` |
| whole reference | toggle | vref_v | 1.1953 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot` |

## Misses

A miss whose row is held at other conditions is not a miss of that row, but it shows how far the figure moves with them (the trim rows' reach and step scale with absolute temperature). The trimrange bench takes an operating point at each code, and above about 55 C such a point can fail to converge and end on a state that the circuit does not hold (see `benches/README.md`), so a trimrange figure at 125 C must be confirmed by a transient before it counts against the circuit.

- ss_cold_low_rc psrr: psrr_db 48.992 against psrr_1khz, at least 50 dB, miss
- ss_cold_low_rc trimrange: low_mv 34.999 against trim_span_low, at least 40 mV, miss, row held at temp 27
- ss_cold_low_rc trimrange: high_mv 32.744 against trim_span_high, at least 40 mV, miss, row held at temp 27
- ff_hot_low_supply trimrange: step_max_mv 227.86 against trim_step, at most 3 mV, miss, row held at temp 27
- ss_hot trimrange: step_max_mv 3.7583 against trim_step, at most 3 mV, miss, row held at temp 27
- ff_cold_high_rc startup: leak_na 109.49 against startup_release, at most 100 nA, miss
- ff_cold_high_rc trimrange: low_mv 34.807 against trim_span_low, at least 40 mV, miss, row held at temp 27
- ff_cold_high_rc trimrange: high_mv 32.572 against trim_span_high, at least 40 mV, miss, row held at temp 27

## Run time

The whole run of 72 simulations took 13.2 minutes, one at a time.
