# Konref crossing runs

The locked corners pair slow transistors with the cold end and high resistors, and fast transistors with the hot end and low resistors. The specification's ranges also allow the crossings below, where a block can stop working while every locked corner passes. Each block's shortest bench runs once at each crossing corner, and the supply benches (ramps of 1 ms and 10 ms, a dip to 0.8 V for 50 us and enable off for 5 us) run at the crossing and the locked corners. These runs are outside CI. You repeat them with

    make crossings

which runs `benches/crossings.py`, one `signoff sim` of `benches/crossings/konref_crossings.toml` at a time, and rewrites this file. That configuration holds the corners and bench entries only. Every figure is held to the locked row of `signoff/konref.limits.toml` that judges it in CI, and every run simulates the drawn core's extraction with the other blocks as schematics.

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
| core and mirrors | dc | vref_v | 1.1954 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dc --corner ss_cold_low_rc` |
| A1 and A2 | loop (sel 0) | pm_core_deg | 55.556 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=0` |
| A1 and A2 | loop (sel 0) | pm_vbe_deg | 68.639 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=0` |
| A1 and A2 | loop (sel 2) | pm_core_deg | 55.584 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=2` |
| A1 and A2 | loop (sel 2) | pm_vbe_deg | 67.509 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=2` |
| A1 and A2 | psrr | psrr_db | 55.655 | psrr_1khz | at least 50 dB | pass | `signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_cold_low_rc` |
| start-up | startup | enable_us | 34.894 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc` |
| start-up | startup | ramp_us | 28.72 | startup_ramp | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc` |
| start-up | startup | leak_na | 18.384 | startup_release | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc` |
| test multiplexer | testmode (sel 1) | shift_mv | 0 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=1` |
| test multiplexer | testmode (sel 2) | shift_mv | 0.001 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=2` |
| test multiplexer | testmode (sel 3) | shift_mv | 0 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=3` |
| trim tree and logic | trimrange | low_mv | 35.013 | trim_span_low | at least 40 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc` |
| trim tree and logic | trimrange | high_mv | 32.785 | trim_span_high | at least 40 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc` |
| trim tree and logic | trimrange | step_max_mv | 2.1908 | trim_step | at most 3 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc` |
| trim tree and logic | trimrange (temp 27) | low_mv | 45.118 | trim_span_low | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc --at temp=27` |
| trim tree and logic | trimrange (temp 27) | high_mv | 42.214 | trim_span_high | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc --at temp=27` |
| trim tree and logic | trimrange (temp 27) | step_max_mv | 2.8241 | trim_step | at most 3 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc --at temp=27` |
| power-down | powerdown | ipd_na | 1.7985 | powerdown_hot (stretch) | at most 100 nA | pass, row held at temp 125 | `signoff sim benches/crossings/konref_crossings.toml powerdown --corner ss_cold_low_rc` |
| whole reference | ramp_1ms | settle_us | 1003.9 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold_low_rc` |
| whole reference | ramp_1ms | late_us | 3.898 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold_low_rc` |
| whole reference | ramp_1ms | vref_v | 1.1954 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold_low_rc` |
| whole reference | ramp_10ms | settle_us | 9062.8 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold_low_rc` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold_low_rc` |
| whole reference | ramp_10ms | vref_v | 1.1954 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold_low_rc` |
| whole reference | dip | recovery_us | 26.586 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold_low_rc` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold_low_rc` |
| whole reference | dip | vref_v | 1.1954 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold_low_rc` |
| whole reference | toggle | enable_us | 30.402 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold_low_rc` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold_low_rc` |
| whole reference | toggle | vref_v | 1.1954 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold_low_rc` |

The benches' own lines for the runs with a miss, a missing figure or a failure:

- `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc`: trimrange: VREF 1.16039 V at code 0, 1.19541 V at 16, 1.22819 V at 31, node A at least 0.811536 V, start-up gate at most 0.0161608 V

## ff_hot_low_supply

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| core and mirrors | dc | vref_v | 1.1955 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dc --corner ff_hot_low_supply` |
| A1 and A2 | loop (sel 0) | pm_core_deg | 55.251 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=0` |
| A1 and A2 | loop (sel 0) | pm_vbe_deg | 59.543 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=0` |
| A1 and A2 | loop (sel 2) | pm_core_deg | 55.289 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=2` |
| A1 and A2 | loop (sel 2) | pm_vbe_deg | 58.612 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=2` |
| A1 and A2 | psrr | psrr_db | 76.936 | psrr_1khz | at least 50 dB | pass | `signoff sim benches/crossings/konref_crossings.toml psrr --corner ff_hot_low_supply` |
| start-up | startup | enable_us | 39.279 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply` |
| start-up | startup | ramp_us | 42.051 | startup_ramp | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply` |
| start-up | startup | leak_na | 17.064 | startup_release | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply` |
| test multiplexer | testmode (sel 1) | shift_mv | 0.022 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=1` |
| test multiplexer | testmode (sel 2) | shift_mv | 0.005 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=2` |
| test multiplexer | testmode (sel 3) | shift_mv | 0.007 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=3` |
| trim tree and logic | trimrange | low_mv | 59.758 | trim_span_low | at least 40 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply` |
| trim tree and logic | trimrange | high_mv | 55.65 | trim_span_high | at least 40 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply` |
| trim tree and logic | trimrange | step_max_mv | 3.8799 | trim_step | at most 3 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply` |
| trim tree and logic | trimrange (temp 27) | low_mv | 44.879 | trim_span_low | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply --at temp=27` |
| trim tree and logic | trimrange (temp 27) | high_mv | 41.955 | trim_span_high | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply --at temp=27` |
| trim tree and logic | trimrange (temp 27) | step_max_mv | 3.0084 | trim_step | at most 3 mV | miss | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply --at temp=27` |
| power-down | powerdown | ipd_na | 4.9566 | powerdown_hot (stretch) | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml powerdown --corner ff_hot_low_supply` |
| whole reference | ramp_1ms | settle_us | 1005.9 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot_low_supply` |
| whole reference | ramp_1ms | late_us | 5.897 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot_low_supply` |
| whole reference | ramp_1ms | vref_v | 1.1954 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot_low_supply` |
| whole reference | ramp_10ms | settle_us | 8425 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot_low_supply` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot_low_supply` |
| whole reference | ramp_10ms | vref_v | 1.1954 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot_low_supply` |
| whole reference | dip | recovery_us | 29.228 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot_low_supply` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot_low_supply` |
| whole reference | dip | vref_v | 1.1955 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot_low_supply` |
| whole reference | toggle | enable_us | 37.959 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot_low_supply` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot_low_supply` |
| whole reference | toggle | vref_v | 1.1955 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot_low_supply` |

The benches' own lines for the runs with a miss, a missing figure or a failure:

- `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply`: trimrange: VREF 1.13565 V at code 0, 1.1954 V at 16, 1.25105 V at 31, node A at least 0.511914 V, start-up gate at most 0.0129285 V
- `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply --at temp=27`: trimrange: VREF 1.15317 V at code 0, 1.19805 V at 16, 1.24 V at 31, node A at least 0.693994 V, start-up gate at most 0.0142786 V

## ss_hot

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| core and mirrors | dc | vref_v | 1.1983 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dc --corner ss_hot` |
| A1 and A2 | loop (sel 0) | pm_core_deg | 54.873 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=0` |
| A1 and A2 | loop (sel 0) | pm_vbe_deg | 58.711 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=0` |
| A1 and A2 | loop (sel 2) | pm_core_deg | 54.915 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=2` |
| A1 and A2 | loop (sel 2) | pm_vbe_deg | 55.071 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=2` |
| A1 and A2 | psrr | psrr_db | 77.847 | psrr_1khz | at least 50 dB | pass | `signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_hot` |
| start-up | startup | enable_us | 26.416 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_hot` |
| start-up | startup | ramp_us | 29.841 | startup_ramp | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_hot` |
| start-up | startup | leak_na | 43.073 | startup_release | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ss_hot` |
| test multiplexer | testmode (sel 1) | shift_mv | 0.006 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=1` |
| test multiplexer | testmode (sel 2) | shift_mv | 0.005 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=2` |
| test multiplexer | testmode (sel 3) | shift_mv | 0.002 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=3` |
| trim tree and logic | trimrange | low_mv | 59.903 | trim_span_low | at least 40 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot` |
| trim tree and logic | trimrange | high_mv | 55.856 | trim_span_high | at least 40 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot` |
| trim tree and logic | trimrange | step_max_mv | 3.8913 | trim_step | at most 3 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot` |
| trim tree and logic | trimrange (temp 27) | low_mv | 44.972 | trim_span_low | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot --at temp=27` |
| trim tree and logic | trimrange (temp 27) | high_mv | 42.064 | trim_span_high | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot --at temp=27` |
| trim tree and logic | trimrange (temp 27) | step_max_mv | 2.8149 | trim_step | at most 3 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot --at temp=27` |
| power-down | powerdown | ipd_na | 1.9677 | powerdown_hot (stretch) | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml powerdown --corner ss_hot` |
| whole reference | ramp_1ms | settle_us | 1006.4 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_hot` |
| whole reference | ramp_1ms | late_us | 6.412 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_hot` |
| whole reference | ramp_1ms | vref_v | 1.1983 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_hot` |
| whole reference | ramp_10ms | settle_us | 5299.9 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_hot` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_hot` |
| whole reference | ramp_10ms | vref_v | 1.1983 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_hot` |
| whole reference | dip | recovery_us | 22.828 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_hot` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_hot` |
| whole reference | dip | vref_v | 1.1983 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_hot` |
| whole reference | toggle | enable_us | 26.009 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_hot` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_hot` |
| whole reference | toggle | vref_v | 1.1983 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_hot` |

The benches' own lines for the runs with a miss, a missing figure or a failure:

- `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot`: trimrange: VREF 1.13843 V at code 0, 1.19833 V at 16, 1.25419 V at 31, node A at least 0.513053 V, start-up gate at most 0.0443319 V

## ff_cold_high_rc

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| core and mirrors | dc | vref_v | 1.1939 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dc --corner ff_cold_high_rc` |
| A1 and A2 | loop (sel 0) | pm_core_deg | 57.841 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=0` |
| A1 and A2 | loop (sel 0) | pm_vbe_deg | 79.302 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=0` |
| A1 and A2 | loop (sel 2) | pm_core_deg | 57.892 | loop_core_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=2` |
| A1 and A2 | loop (sel 2) | pm_vbe_deg | 67.813 | loop_vbe_margin | at least 45 deg | pass | `signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=2` |
| A1 and A2 | psrr | psrr_db | 74.523 | psrr_1khz | at least 50 dB | pass | `signoff sim benches/crossings/konref_crossings.toml psrr --corner ff_cold_high_rc` |
| start-up | startup | enable_us | 34.121 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc` |
| start-up | startup | ramp_us | 43.693 | startup_ramp | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc` |
| start-up | startup | leak_na | 87.572 | startup_release | at most 100 nA | pass | `signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc` |
| test multiplexer | testmode (sel 1) | shift_mv | 0.007 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=1` |
| test multiplexer | testmode (sel 2) | shift_mv | 0.003 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=2` |
| test multiplexer | testmode (sel 3) | shift_mv | 0.001 | test_mode_shift | at most 0.5 mV | pass | `signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=3` |
| trim tree and logic | trimrange | low_mv | 34.772 | trim_span_low | at least 40 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc` |
| trim tree and logic | trimrange | high_mv | 32.54 | trim_span_high | at least 40 mV | miss, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc` |
| trim tree and logic | trimrange | step_max_mv | 2.1767 | trim_step | at most 3 mV | pass, row held at temp 27 | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc` |
| trim tree and logic | trimrange (temp 27) | low_mv | 44.778 | trim_span_low | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc --at temp=27` |
| trim tree and logic | trimrange (temp 27) | high_mv | 41.867 | trim_span_high | at least 40 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc --at temp=27` |
| trim tree and logic | trimrange (temp 27) | step_max_mv | 2.8032 | trim_step | at most 3 mV | pass | `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc --at temp=27` |
| power-down | powerdown | ipd_na | 2.0735 | powerdown_hot (stretch) | at most 100 nA | pass, row held at temp 125 | `signoff sim benches/crossings/konref_crossings.toml powerdown --corner ff_cold_high_rc` |
| whole reference | ramp_1ms | settle_us | 1006.3 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_cold_high_rc` |
| whole reference | ramp_1ms | late_us | 6.322 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_cold_high_rc` |
| whole reference | ramp_1ms | vref_v | 1.1939 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_cold_high_rc` |
| whole reference | ramp_10ms | settle_us | 5212.4 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_cold_high_rc` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_cold_high_rc` |
| whole reference | ramp_10ms | vref_v | 1.1939 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_cold_high_rc` |
| whole reference | dip | recovery_us | 34.729 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_cold_high_rc` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_cold_high_rc` |
| whole reference | dip | vref_v | 1.1939 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_cold_high_rc` |
| whole reference | toggle | enable_us | 37.461 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_cold_high_rc` |
| whole reference | toggle | shift_mv | 0.001 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_cold_high_rc` |
| whole reference | toggle | vref_v | 1.1939 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_cold_high_rc` |

The benches' own lines for the runs with a miss, a missing figure or a failure:

- `signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc`: trimrange: VREF 1.15913 V at code 0, 1.19391 V at 16, 1.22645 V at 31, node A at least 0.810896 V, start-up gate at most 0.0780018 V

## tt

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| whole reference | ramp_1ms | settle_us | 1005.5 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` |
| whole reference | ramp_1ms | late_us | 5.533 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` |
| whole reference | ramp_1ms | vref_v | 1.1993 | function_typical | 1.18 to 1.22 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` |
| whole reference | ramp_1ms | vref_v | 1.1993 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` |
| whole reference | ramp_10ms | settle_us | 6394.1 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` |
| whole reference | ramp_10ms | vref_v | 1.1993 | function_typical | 1.18 to 1.22 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` |
| whole reference | ramp_10ms | vref_v | 1.1993 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` |
| whole reference | dip | recovery_us | 19.959 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner tt` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner tt` |
| whole reference | dip | vref_v | 1.1993 | function_typical | 1.18 to 1.22 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner tt` |
| whole reference | dip | vref_v | 1.1993 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner tt` |
| whole reference | toggle | enable_us | 25.856 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` |
| whole reference | toggle | vref_v | 1.1993 | function_typical | 1.18 to 1.22 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` |
| whole reference | toggle | vref_v | 1.1993 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` |

## ss_cold

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| whole reference | ramp_1ms | settle_us | 1005.9 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold` |
| whole reference | ramp_1ms | late_us | 5.929 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold` |
| whole reference | ramp_1ms | vref_v | 1.1961 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold` |
| whole reference | ramp_10ms | settle_us | 8768.6 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold` |
| whole reference | ramp_10ms | vref_v | 1.1961 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold` |
| whole reference | dip | recovery_us | 44.537 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold` |
| whole reference | dip | shift_mv | 0.001 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold` |
| whole reference | dip | vref_v | 1.1961 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold` |
| whole reference | toggle | enable_us | 34.456 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold` |
| whole reference | toggle | vref_v | 1.1961 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold` |

## ff_hot

| Block | Bench | Figure | Value | Row | Limit | Result | Command |
|---|---|---|---|---|---|---|---|
| whole reference | ramp_1ms | settle_us | 1005.3 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot` |
| whole reference | ramp_1ms | late_us | 5.302 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot` |
| whole reference | ramp_1ms | vref_v | 1.1956 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot` |
| whole reference | ramp_10ms | settle_us | 5446.4 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot` |
| whole reference | ramp_10ms | late_us | 0 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot` |
| whole reference | ramp_10ms | vref_v | 1.1956 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot` |
| whole reference | dip | recovery_us | 15.493 | startup_ramp (nearest) | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot` |
| whole reference | dip | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot` |
| whole reference | dip | vref_v | 1.1956 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot` |
| whole reference | toggle | enable_us | 22.511 | startup_enable | at most 50 us | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot` |
| whole reference | toggle | shift_mv | 0 | none |  | no row | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot` |
| whole reference | toggle | vref_v | 1.1956 | function_corners | 1.16 to 1.24 V | pass | `signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot` |

## Misses

A miss whose row is held at other conditions is not a miss of that row, but it shows how far the figure moves with them (the trim rows' reach and step scale with absolute temperature). The trimrange bench takes an operating point at each code, and above about 55 C such a point can fail to converge and end on a state that the circuit does not hold (see `benches/README.md`), so a trimrange figure at 125 C must be confirmed by a transient before it counts against the circuit.

- ss_cold_low_rc trimrange: low_mv 35.013 against trim_span_low, at least 40 mV, miss, row held at temp 27
- ss_cold_low_rc trimrange: high_mv 32.785 against trim_span_high, at least 40 mV, miss, row held at temp 27
- ff_hot_low_supply trimrange: step_max_mv 3.8799 against trim_step, at most 3 mV, miss, row held at temp 27
- ff_hot_low_supply trimrange (temp 27): step_max_mv 3.0084 against trim_step, at most 3 mV, miss
- ss_hot trimrange: step_max_mv 3.8913 against trim_step, at most 3 mV, miss, row held at temp 27
- ff_cold_high_rc trimrange: low_mv 34.772 against trim_span_low, at least 40 mV, miss, row held at temp 27
- ff_cold_high_rc trimrange: high_mv 32.54 against trim_span_high, at least 40 mV, miss, row held at temp 27

## Run time

The whole run of 72 simulations took 24.7 minutes, one at a time.
