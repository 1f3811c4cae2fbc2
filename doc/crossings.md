# Konref crossing runs

The locked corners pair slow transistors with the cold end and high resistors, and fast transistors with the hot end and low resistors. The specification's ranges also allow the crossings below, where a block can stop working while every locked corner passes. Each block's shortest bench runs once at each crossing corner, and the supply benches (ramps of 1 ms and 10 ms, a dip to 0.8 V for 50 us and enable off for 5 us) run at the crossing and the locked corners. Every run simulates the drawn core's extraction with the other blocks as schematics. These runs are outside CI. You repeat them with

    make crossings

which runs `benches/crossings.py` and rewrites this file. Its configuration, `benches/crossings/konref_crossings.toml`, includes the locked limits and adds the crossing corners, so that signoff judges each row at them. `signoff sim` prints every row that a bench's figures feed, at the corner it is given, whatever corners the row names, although function_typical is held at tt alone in CI. signoff exits 1 from a run in which a row is missed. The lines below are signoff's, as it printed them. The supply benches have no row of their own; their nearest rows are startup_ramp and startup_enable (50 us) for the settling times and function_corners for the final VREF.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 2.5 V | -40 C | low |
| ff_hot_low_supply | ff | 2.5 V | 125 C | nominal |
| ss_hot | ss | 4.0 V | 125 C | nominal |
| ff_cold_high_rc | ff | 4.0 V | -40 C | high |

| Block | Bench |
|---|---|
| core and mirrors | dc |
| A1 and A2 | loop at sel 0 and 2, psrr |
| start-up | startup |
| test multiplexer | testmode at sel 1, 2 and 3 |
| trim tree and logic | trimrange, which signoff runs at 27 C, where the trim rows hold |
| power-down | powerdown |
| whole reference | ramp_1ms, ramp_10ms, dip, toggle |

## ss_cold_low_rc

`signoff sim benches/crossings/konref_crossings.toml dc --corner ss_cold_low_rc` (core and mirrors), ran, signoff exit 0 in 9 s:

    dc ss_cold_low_rc: vref_late=1.1954, vref_end=1.1954, a_end=0.81327, vref_v=1.1954
    row function_typical, met on the schematic: 1.19541 V (at least 1.18, at most 1.22) at ss_cold_low_rc
    row function_corners, met on the schematic: 1.19541 V (at least 1.16, at most 1.24) at ss_cold_low_rc

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=0` (A1 and A2), ran, signoff exit 0 in 16 s:

    loop ss_cold_low_rc sel=0.0: f_core=82368, phase_core=-124.44, f_vbe=3.3265e+05, phase_vbe=-111.36, pm_core_deg=55.556, pm_vbe_deg=68.639
    row loop_core_margin, met on the schematic: 55.5556 deg (at least 45) at ss_cold_low_rc sel=0.0
    row loop_vbe_margin, met on the schematic: 68.6386 deg (at least 45) at ss_cold_low_rc sel=0.0

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=2` (A1 and A2), ran, signoff exit 0 in 15 s:

    loop ss_cold_low_rc sel=2.0: f_core=82370, phase_core=-124.42, f_vbe=75697, phase_vbe=-112.49, pm_core_deg=55.584, pm_vbe_deg=67.509
    row loop_core_margin, met on the schematic: 55.5836 deg (at least 45) at ss_cold_low_rc sel=2.0
    row loop_vbe_margin, met on the schematic: 67.509 deg (at least 45) at ss_cold_low_rc sel=2.0

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_cold_low_rc` (A1 and A2), ran, signoff exit 0 in 18 s:

    psrr ss_cold_low_rc temp=-40 vdd=2.5: psrr_db=55.655
    psrr ss_cold_low_rc temp=-40 vdd=3.3: psrr_db=80.209
    psrr ss_cold_low_rc temp=-40 vdd=4.0: psrr_db=79.775
    psrr ss_cold_low_rc temp=27 vdd=2.5: psrr_db=60.703
    psrr ss_cold_low_rc temp=27 vdd=3.3: psrr_db=79.803
    psrr ss_cold_low_rc temp=27 vdd=4.0: psrr_db=80.143
    psrr ss_cold_low_rc temp=125 vdd=2.5: psrr_db=68.524
    psrr ss_cold_low_rc temp=125 vdd=3.3: psrr_db=77.222
    psrr ss_cold_low_rc temp=125 vdd=4.0: psrr_db=82.827
    row psrr_1khz, met on the schematic: 55.6553 dB (at least 50) at ss_cold_low_rc temp=-40 vdd=2.5; 9 values from 55.655 to 82.827

`signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc` (start-up), ran, signoff exit 0 in 8 s:

    startup ss_cold_low_rc: vref_final=1.1954, vref_late=1.1954, a_final=0.81327..0.81327, leak=1.8384e-08, t_enable=3.9894e-05, t_ramp=2.872e-05, enable_us=34.894, leak_na=18.384, ramp_us=28.72
    row startup_enable, met on the schematic: 34.8944 us (at most 50) at ss_cold_low_rc
    row startup_ramp, met on the schematic: 28.7195 us (at most 50) at ss_cold_low_rc
    row startup_release, met on the schematic: 18.3837 nA (at most 100) at ss_cold_low_rc

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=1` (test multiplexer), ran, signoff exit 0 in 10 s:

    testmode ss_cold_low_rc sel=1.0: vref_off=1.1954, vref_from_off=1.1954, vref_from_first=1.1954, vref_from_second=1.1954, a_least=0.81248, shift_mv=0
    row test_mode_shift, met on the schematic: 0 mV (at most 0.5) at ss_cold_low_rc sel=1.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=2` (test multiplexer), ran, signoff exit 0 in 10 s:

    testmode ss_cold_low_rc sel=2.0: vref_off=1.1954, vref_from_off=1.1954, vref_from_first=1.1954, vref_from_second=1.1954, a_least=0.76762, shift_mv=0.001
    row test_mode_shift, met on the schematic: 0.001 mV (at most 0.5) at ss_cold_low_rc sel=2.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=3` (test multiplexer), ran, signoff exit 0 in 12 s:

    testmode ss_cold_low_rc sel=3.0: vref_off=1.1954, vref_from_off=1.1954, vref_from_first=1.1954, vref_from_second=1.1954, a_least=0.79507, shift_mv=0
    row test_mode_shift, met on the schematic: 0 mV (at most 0.5) at ss_cold_low_rc sel=3.0

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc` (trim tree and logic), ran, signoff exit 0 in 76 s:

    trimrange ss_cold_low_rc temp=27: low_mv=45.118, high_mv=42.214, step_max_mv=2.8241
    row trim_span_low, met on the schematic: 45.1183 mV (at least 40) at ss_cold_low_rc temp=27
    row trim_span_high, met on the schematic: 42.2138 mV (at least 40) at ss_cold_low_rc temp=27
    row trim_step, met on the schematic: 2.82407 mV (at most 3) at ss_cold_low_rc temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ss_cold_low_rc` (power-down), ran, signoff exit 0 in 9 s:

    powerdown ss_cold_low_rc temp=125: vref_on=1.1985, a_on=0.51569, vref_off=6.8821e-07, a_off=1.5994e-06, idd=-1.6208e-09, ipd_na=1.6208
    row powerdown_hot, met on the schematic: 1.62082 nA (at most 100) at ss_cold_low_rc temp=125

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 8 s:

    ramp_1ms ss_cold_low_rc: vref_final=1.1954, vref_late=1.1954, a_final=0.81327, kick_final=0.015336, t_settle=0.0010039, supply_settle=2.4997, settle_us=1003.9, late_us=3.898, vref_v=1.1954

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 18 s:

    ramp_10ms ss_cold_low_rc: vref_final=1.1954, vref_late=1.1954, a_final=0.81327, kick_final=0.015336, t_settle=0.0090628, supply_settle=2.2654, settle_us=9062.8, late_us=0, vref_v=1.1954

`signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 10 s:

    dip ss_cold_low_rc: vref_before=1.1954, vref_early=1.1954, a_before=0.81327, vref_least=1.9943e-05, vref_final=1.1954, vref_late=1.1954, a_final=0.81327, kick_final=0.015336, t_back=0.00017759, recovery_us=26.586, shift_mv=0, vref_v=1.1954

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 10 s:

    toggle ss_cold_low_rc: vref_before=1.1954, vref_early=1.1954, a_before=0.81327, vref_least=2.5436e-06, vref_final=1.1954, vref_late=1.1954, a_final=0.81327, kick_final=0.015335, t_back=0.0001354, enable_us=30.402, shift_mv=0, vref_v=1.1954

## ff_hot_low_supply

`signoff sim benches/crossings/konref_crossings.toml dc --corner ff_hot_low_supply` (core and mirrors), ran, signoff exit 0 in 11 s:

    dc ff_hot_low_supply: vref_late=1.1956, vref_end=1.1956, a_end=0.5149, vref_v=1.1955
    row function_typical, met on the schematic: 1.19555 V (at least 1.18, at most 1.22) at ff_hot_low_supply
    row function_corners, met on the schematic: 1.19555 V (at least 1.16, at most 1.24) at ff_hot_low_supply

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=0` (A1 and A2), ran, signoff exit 0 in 32 s:

    loop ff_hot_low_supply sel=0.0: f_core=62465, phase_core=-124.75, f_vbe=1.7471e+05, phase_vbe=-120.46, pm_core_deg=55.251, pm_vbe_deg=59.543
    row loop_core_margin, met on the schematic: 55.251 deg (at least 45) at ff_hot_low_supply sel=0.0
    row loop_vbe_margin, met on the schematic: 59.5434 deg (at least 45) at ff_hot_low_supply sel=0.0

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=2` (A1 and A2), ran, signoff exit 0 in 28 s:

    loop ff_hot_low_supply sel=2.0: f_core=62457, phase_core=-124.71, f_vbe=43279, phase_vbe=-121.39, pm_core_deg=55.289, pm_vbe_deg=58.612
    row loop_core_margin, met on the schematic: 55.2894 deg (at least 45) at ff_hot_low_supply sel=2.0
    row loop_vbe_margin, met on the schematic: 58.6116 deg (at least 45) at ff_hot_low_supply sel=2.0

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ff_hot_low_supply` (A1 and A2), ran, signoff exit 0 in 18 s:

    psrr ff_hot_low_supply temp=-40 vdd=2.5: psrr_db=75.321
    psrr ff_hot_low_supply temp=-40 vdd=3.3: psrr_db=77.635
    psrr ff_hot_low_supply temp=-40 vdd=4.0: psrr_db=77.135
    psrr ff_hot_low_supply temp=27 vdd=2.5: psrr_db=84.266
    psrr ff_hot_low_supply temp=27 vdd=3.3: psrr_db=77.451
    psrr ff_hot_low_supply temp=27 vdd=4.0: psrr_db=77.174
    psrr ff_hot_low_supply temp=125 vdd=2.5: psrr_db=76.936
    psrr ff_hot_low_supply temp=125 vdd=3.3: psrr_db=75.817
    psrr ff_hot_low_supply temp=125 vdd=4.0: psrr_db=77.435
    row psrr_1khz, met on the schematic: 75.3209 dB (at least 50) at ff_hot_low_supply temp=-40 vdd=2.5; 9 values from 75.321 to 84.266

`signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply` (start-up), ran, signoff exit 0 in 10 s:

    startup ff_hot_low_supply: vref_final=1.1954, vref_late=1.1954, a_final=0.51489..0.51489, leak=1.7064e-08, t_enable=4.4279e-05, t_ramp=4.2051e-05, enable_us=39.279, leak_na=17.064, ramp_us=42.051
    row startup_enable, met on the schematic: 39.2792 us (at most 50) at ff_hot_low_supply
    row startup_ramp, met on the schematic: 42.0509 us (at most 50) at ff_hot_low_supply
    row startup_release, met on the schematic: 17.0641 nA (at most 100) at ff_hot_low_supply

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=1` (test multiplexer), ran, signoff exit 0 in 12 s:

    testmode ff_hot_low_supply sel=1.0: vref_off=1.1956, vref_from_off=1.1955, vref_from_first=1.1955, vref_from_second=1.1955, a_least=0.51289, shift_mv=0.022
    row test_mode_shift, met on the schematic: 0.022 mV (at most 0.5) at ff_hot_low_supply sel=1.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=2` (test multiplexer), ran, signoff exit 0 in 12 s:

    testmode ff_hot_low_supply sel=2.0: vref_off=1.1956, vref_from_off=1.1956, vref_from_first=1.1956, vref_from_second=1.1956, a_least=0.49317, shift_mv=0.005
    row test_mode_shift, met on the schematic: 0.005 mV (at most 0.5) at ff_hot_low_supply sel=2.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=3` (test multiplexer), ran, signoff exit 0 in 11 s:

    testmode ff_hot_low_supply sel=3.0: vref_off=1.1956, vref_from_off=1.1955, vref_from_first=1.1955, vref_from_second=1.1955, a_least=0.5126, shift_mv=0.007
    row test_mode_shift, met on the schematic: 0.007 mV (at most 0.5) at ff_hot_low_supply sel=3.0

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply` (trim tree and logic), ran, signoff exit 1 in 92 s:

    trimrange ff_hot_low_supply temp=27: low_mv=44.879, high_mv=41.955, step_max_mv=3.0084
    row trim_span_low, met on the schematic: 44.879 mV (at least 40) at ff_hot_low_supply temp=27
    row trim_span_high, met on the schematic: 41.9549 mV (at least 40) at ff_hot_low_supply temp=27
    row trim_step, missed on the schematic: 3.00844 mV (at most 3) at ff_hot_low_supply temp=27
    trimrange: VREF 1.15317 V at code 0, 1.19805 V at 16, 1.24 V at 31, node A at least 0.693994 V, start-up gate at most 0.0142786 V

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ff_hot_low_supply` (power-down), ran, signoff exit 0 in 10 s:

    powerdown ff_hot_low_supply temp=125: vref_on=1.1956, a_on=0.5149, vref_off=9.1076e-07, a_off=9.1353e-07, idd=-4.9566e-09, ipd_na=4.9566
    row powerdown_hot, met on the schematic: 4.95658 nA (at most 100) at ff_hot_low_supply temp=125

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 10 s:

    ramp_1ms ff_hot_low_supply: vref_final=1.1954, vref_late=1.1954, a_final=0.51489, kick_final=0.012348, t_settle=0.0010059, supply_settle=2.4997, settle_us=1005.9, late_us=5.897, vref_v=1.1954

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 139 s:

    ramp_10ms ff_hot_low_supply: vref_final=1.1954, vref_late=1.1954, a_final=0.51489, kick_final=0.012348, t_settle=0.008425, supply_settle=2.1059, settle_us=8425, late_us=0, vref_v=1.1954

`signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 12 s:

    dip ff_hot_low_supply: vref_before=1.1956, vref_early=1.1956, a_before=0.5149, vref_least=0.0050928, vref_final=1.1956, vref_late=1.1956, a_final=0.5149, kick_final=0.012266, t_back=0.00018023, recovery_us=29.228, shift_mv=0, vref_v=1.1955

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 10 s:

    toggle ff_hot_low_supply: vref_before=1.1956, vref_early=1.1956, a_before=0.5149, vref_least=-0.00063091, vref_final=1.1956, vref_late=1.1956, a_final=0.5149, kick_final=0.012268, t_back=0.00014296, enable_us=37.959, shift_mv=0, vref_v=1.1955

## ss_hot

`signoff sim benches/crossings/konref_crossings.toml dc --corner ss_hot` (core and mirrors), ran, signoff exit 0 in 8 s:

    dc ss_hot: vref_late=1.1983, vref_end=1.1983, a_end=0.51603, vref_v=1.1983
    row function_typical, met on the schematic: 1.19833 V (at least 1.18, at most 1.22) at ss_hot
    row function_corners, met on the schematic: 1.19833 V (at least 1.16, at most 1.24) at ss_hot

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=0` (A1 and A2), ran, signoff exit 0 in 8 s:

    loop ss_hot sel=0.0: f_core=62161, phase_core=-125.13, f_vbe=1.6944e+05, phase_vbe=-121.29, pm_core_deg=54.873, pm_vbe_deg=58.711
    row loop_core_margin, met on the schematic: 54.8735 deg (at least 45) at ss_hot sel=0.0
    row loop_vbe_margin, met on the schematic: 58.7105 deg (at least 45) at ss_hot sel=0.0

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=2` (A1 and A2), ran, signoff exit 0 in 14 s:

    loop ss_hot sel=2.0: f_core=62151, phase_core=-125.09, f_vbe=40718, phase_vbe=-124.93, pm_core_deg=54.915, pm_vbe_deg=55.071
    row loop_core_margin, met on the schematic: 54.9146 deg (at least 45) at ss_hot sel=2.0
    row loop_vbe_margin, met on the schematic: 55.0709 deg (at least 45) at ss_hot sel=2.0

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_hot` (A1 and A2), ran, signoff exit 0 in 18 s:

    psrr ss_hot temp=-40 vdd=2.5: psrr_db=61.132
    psrr ss_hot temp=-40 vdd=3.3: psrr_db=77.566
    psrr ss_hot temp=-40 vdd=4.0: psrr_db=77.118
    psrr ss_hot temp=27 vdd=2.5: psrr_db=70.422
    psrr ss_hot temp=27 vdd=3.3: psrr_db=77.254
    psrr ss_hot temp=27 vdd=4.0: psrr_db=77.04
    psrr ss_hot temp=125 vdd=2.5: psrr_db=76.271
    psrr ss_hot temp=125 vdd=3.3: psrr_db=74.569
    psrr ss_hot temp=125 vdd=4.0: psrr_db=77.847
    row psrr_1khz, met on the schematic: 61.1316 dB (at least 50) at ss_hot temp=-40 vdd=2.5; 9 values from 61.132 to 77.847

`signoff sim benches/crossings/konref_crossings.toml startup --corner ss_hot` (start-up), ran, signoff exit 0 in 11 s:

    startup ss_hot: vref_final=1.1983, vref_late=1.1983, a_final=0.51603, leak=4.3073e-08, t_enable=3.1416e-05, t_ramp=2.9841e-05, enable_us=26.416, leak_na=43.073, ramp_us=29.841
    row startup_enable, met on the schematic: 26.4158 us (at most 50) at ss_hot
    row startup_ramp, met on the schematic: 29.8406 us (at most 50) at ss_hot
    row startup_release, met on the schematic: 43.0733 nA (at most 100) at ss_hot

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=1` (test multiplexer), ran, signoff exit 0 in 9 s:

    testmode ss_hot sel=1.0: vref_off=1.1983, vref_from_off=1.1983, vref_from_first=1.1983, vref_from_second=1.1983, a_least=0.51444, shift_mv=0.006
    row test_mode_shift, met on the schematic: 0.006 mV (at most 0.5) at ss_hot sel=1.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=2` (test multiplexer), ran, signoff exit 0 in 9 s:

    testmode ss_hot sel=2.0: vref_off=1.1983, vref_from_off=1.1983, vref_from_first=1.1983, vref_from_second=1.1983, a_least=0.49409, shift_mv=0.005
    row test_mode_shift, met on the schematic: 0.005 mV (at most 0.5) at ss_hot sel=2.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=3` (test multiplexer), ran, signoff exit 0 in 9 s:

    testmode ss_hot sel=3.0: vref_off=1.1983, vref_from_off=1.1983, vref_from_first=1.1983, vref_from_second=1.1983, a_least=0.49518, shift_mv=0.002
    row test_mode_shift, met on the schematic: 0.002 mV (at most 0.5) at ss_hot sel=3.0

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot` (trim tree and logic), ran, signoff exit 0 in 63 s:

    trimrange ss_hot temp=27: low_mv=44.972, high_mv=42.064, step_max_mv=2.8149
    row trim_span_low, met on the schematic: 44.9717 mV (at least 40) at ss_hot temp=27
    row trim_span_high, met on the schematic: 42.0641 mV (at least 40) at ss_hot temp=27
    row trim_step, met on the schematic: 2.81493 mV (at most 3) at ss_hot temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ss_hot` (power-down), ran, signoff exit 0 in 8 s:

    powerdown ss_hot temp=125: vref_on=1.1983, a_on=0.51603, vref_off=5.5956e-07, a_off=7.3349e-06, idd=-1.9677e-09, ipd_na=1.9677
    row powerdown_hot, met on the schematic: 1.96766 nA (at most 100) at ss_hot temp=125

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_hot` (whole reference), ran, signoff exit 0 in 7 s:

    ramp_1ms ss_hot: vref_final=1.1983, vref_late=1.1983, a_final=0.51603, kick_final=0.042077, t_settle=0.0010064, supply_settle=3.9997, settle_us=1006.4, late_us=6.412, vref_v=1.1983

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_hot` (whole reference), ran, signoff exit 0 in 107 s:

    ramp_10ms ss_hot: vref_final=1.1983, vref_late=1.1983, a_final=0.51603, kick_final=0.042077, t_settle=0.0052999, supply_settle=2.1197, settle_us=5299.9, late_us=0, vref_v=1.1983

`signoff sim benches/crossings/konref_crossings.toml dip --corner ss_hot` (whole reference), ran, signoff exit 0 in 13 s:

    dip ss_hot: vref_before=1.1983, vref_early=1.1983, a_before=0.51603, vref_least=0.00029654, vref_final=1.1983, vref_late=1.1983, a_final=0.51603, kick_final=0.042077, t_back=0.00017383, recovery_us=22.828, shift_mv=0, vref_v=1.1983

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_hot` (whole reference), ran, signoff exit 0 in 10 s:

    toggle ss_hot: vref_before=1.1983, vref_early=1.1983, a_before=0.51603, vref_least=-0.0010138, vref_final=1.1983, vref_late=1.1983, a_final=0.51603, kick_final=0.042075, t_back=0.00013101, enable_us=26.009, shift_mv=0, vref_v=1.1983

## ff_cold_high_rc

`signoff sim benches/crossings/konref_crossings.toml dc --corner ff_cold_high_rc` (core and mirrors), ran, signoff exit 0 in 6 s:

    dc ff_cold_high_rc: vref_late=1.1939, vref_end=1.1939, a_end=0.81263, vref_v=1.1939
    row function_typical, met on the schematic: 1.1939 V (at least 1.18, at most 1.22) at ff_cold_high_rc
    row function_corners, met on the schematic: 1.1939 V (at least 1.16, at most 1.24) at ff_cold_high_rc

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=0` (A1 and A2), ran, signoff exit 0 in 8 s:

    loop ff_cold_high_rc sel=0.0: f_core=65469, phase_core=-122.16, f_vbe=3.5971e+05, phase_vbe=-100.7, pm_core_deg=57.841, pm_vbe_deg=79.302
    row loop_core_margin, met on the schematic: 57.8413 deg (at least 45) at ff_cold_high_rc sel=0.0
    row loop_vbe_margin, met on the schematic: 79.3022 deg (at least 45) at ff_cold_high_rc sel=0.0

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=2` (A1 and A2), ran, signoff exit 0 in 11 s:

    loop ff_cold_high_rc sel=2.0: f_core=65459, phase_core=-122.11, f_vbe=61649, phase_vbe=-112.19, pm_core_deg=57.892, pm_vbe_deg=67.813
    row loop_core_margin, met on the schematic: 57.8916 deg (at least 45) at ff_cold_high_rc sel=2.0
    row loop_vbe_margin, met on the schematic: 67.8134 deg (at least 45) at ff_cold_high_rc sel=2.0

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ff_cold_high_rc` (A1 and A2), ran, signoff exit 0 in 15 s:

    psrr ff_cold_high_rc temp=-40 vdd=2.5: psrr_db=87.056
    psrr ff_cold_high_rc temp=-40 vdd=3.3: psrr_db=75.034
    psrr ff_cold_high_rc temp=-40 vdd=4.0: psrr_db=74.523
    psrr ff_cold_high_rc temp=27 vdd=2.5: psrr_db=75.211
    psrr ff_cold_high_rc temp=27 vdd=3.3: psrr_db=74.448
    psrr ff_cold_high_rc temp=27 vdd=4.0: psrr_db=74.234
    psrr ff_cold_high_rc temp=125 vdd=2.5: psrr_db=73.993
    psrr ff_cold_high_rc temp=125 vdd=3.3: psrr_db=73.524
    psrr ff_cold_high_rc temp=125 vdd=4.0: psrr_db=73.646
    row psrr_1khz, met on the schematic: 73.5243 dB (at least 50) at ff_cold_high_rc temp=125 vdd=3.3; 9 values from 73.524 to 87.056

`signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc` (start-up), ran, signoff exit 0 in 8 s:

    startup ff_cold_high_rc: vref_final=1.1939..1.1939, vref_late=1.1939..1.1939, a_final=0.81263, leak=8.7572e-08, t_enable=3.9121e-05, t_ramp=4.3693e-05, enable_us=34.121, leak_na=87.572, ramp_us=43.693
    row startup_enable, met on the schematic: 34.1214 us (at most 50) at ff_cold_high_rc
    row startup_ramp, met on the schematic: 43.6932 us (at most 50) at ff_cold_high_rc
    row startup_release, met on the schematic: 87.572 nA (at most 100) at ff_cold_high_rc

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=1` (test multiplexer), ran, signoff exit 0 in 9 s:

    testmode ff_cold_high_rc sel=1.0: vref_off=1.1939, vref_from_off=1.1939, vref_from_first=1.1939, vref_from_second=1.1939, a_least=0.80828, shift_mv=0.007
    row test_mode_shift, met on the schematic: 0.007 mV (at most 0.5) at ff_cold_high_rc sel=1.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=2` (test multiplexer), ran, signoff exit 0 in 9 s:

    testmode ff_cold_high_rc sel=2.0: vref_off=1.1939, vref_from_off=1.1939, vref_from_first=1.1939, vref_from_second=1.1939, a_least=0.76405, shift_mv=0.003
    row test_mode_shift, met on the schematic: 0.003 mV (at most 0.5) at ff_cold_high_rc sel=2.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=3` (test multiplexer), ran, signoff exit 0 in 7 s:

    testmode ff_cold_high_rc sel=3.0: vref_off=1.1939, vref_from_off=1.1939, vref_from_first=1.1939, vref_from_second=1.1939, a_least=0.79225, shift_mv=0.001
    row test_mode_shift, met on the schematic: 0.001 mV (at most 0.5) at ff_cold_high_rc sel=3.0

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc` (trim tree and logic), ran, signoff exit 0 in 33 s:

    trimrange ff_cold_high_rc temp=27: low_mv=44.778, high_mv=41.867, step_max_mv=2.8032
    row trim_span_low, met on the schematic: 44.7776 mV (at least 40) at ff_cold_high_rc temp=27
    row trim_span_high, met on the schematic: 41.8669 mV (at least 40) at ff_cold_high_rc temp=27
    row trim_step, met on the schematic: 2.80317 mV (at most 3) at ff_cold_high_rc temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ff_cold_high_rc` (power-down), ran, signoff exit 0 in 6 s:

    powerdown ff_cold_high_rc temp=125: vref_on=1.1957, a_on=0.51542, vref_off=7.2032e-07, a_off=5.2151e-06, idd=-3.1404e-09, ipd_na=3.1404
    row powerdown_hot, met on the schematic: 3.14036 nA (at most 100) at ff_cold_high_rc temp=125

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 8 s:

    ramp_1ms ff_cold_high_rc: vref_final=1.1939, vref_late=1.1939, a_final=0.81263, kick_final=0.072655, t_settle=0.0010063, supply_settle=3.9998, settle_us=1006.3, late_us=6.322, vref_v=1.1939

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 16 s:

    ramp_10ms ff_cold_high_rc: vref_final=1.1939, vref_late=1.1939, a_final=0.81263, kick_final=0.072655, t_settle=0.0052124, supply_settle=2.0847, settle_us=5212.4, late_us=0, vref_v=1.1939

`signoff sim benches/crossings/konref_crossings.toml dip --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 11 s:

    dip ff_cold_high_rc: vref_before=1.1939, vref_early=1.1939, a_before=0.81263, vref_least=2.0478e-05, vref_final=1.1939, vref_late=1.1939, a_final=0.81262, kick_final=0.072655, t_back=0.00018573, recovery_us=34.729, shift_mv=0, vref_v=1.1939

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 9 s:

    toggle ff_cold_high_rc: vref_before=1.1939, vref_early=1.1939, a_before=0.81263, vref_least=-0.00050264, vref_final=1.1939, vref_late=1.1939, a_final=0.81262, kick_final=0.072655, t_back=0.00014246, enable_us=37.461, shift_mv=0.001, vref_v=1.1939

## tt

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` (whole reference), ran, signoff exit 0 in 8 s:

    ramp_1ms tt: vref_final=1.1993, vref_late=1.1993, a_final=0.69681, kick_final=0.030886, t_settle=0.0010055, supply_settle=3.2997, settle_us=1005.5, late_us=5.533, vref_v=1.1993

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` (whole reference), ran, signoff exit 0 in 19 s:

    ramp_10ms tt: vref_final=1.1993, vref_late=1.1993, a_final=0.69681, kick_final=0.030886, t_settle=0.0063941, supply_settle=2.1098, settle_us=6394.1, late_us=0, vref_v=1.1993

`signoff sim benches/crossings/konref_crossings.toml dip --corner tt` (whole reference), ran, signoff exit 0 in 9 s:

    dip tt: vref_before=1.1993, vref_early=1.1993, a_before=0.69681, vref_least=0.00065822, vref_final=1.1993, vref_late=1.1993, a_final=0.69681, kick_final=0.030886, t_back=0.00017096, recovery_us=19.959, shift_mv=0, vref_v=1.1993

`signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` (whole reference), ran, signoff exit 0 in 8 s:

    toggle tt: vref_before=1.1993, vref_early=1.1993, a_before=0.69681, vref_least=-0.0004827, vref_final=1.1993, vref_late=1.1993, a_final=0.69681, kick_final=0.030887, t_back=0.00013086, enable_us=25.856, shift_mv=0, vref_v=1.1993

## ss_cold

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold` (whole reference), ran, signoff exit 0 in 8 s:

    ramp_1ms ss_cold: vref_final=1.1961, vref_late=1.1961, a_final=0.8138, kick_final=0.018342, t_settle=0.0010059, supply_settle=2.4998, settle_us=1005.9, late_us=5.929, vref_v=1.1961

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold` (whole reference), ran, signoff exit 0 in 15 s:

    ramp_10ms ss_cold: vref_final=1.1961, vref_late=1.1961, a_final=0.8138, kick_final=0.018342, t_settle=0.0087686, supply_settle=2.1919, settle_us=8768.6, late_us=0, vref_v=1.1961

`signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold` (whole reference), ran, signoff exit 0 in 12 s:

    dip ss_cold: vref_before=1.1961, vref_early=1.1961, a_before=0.8138, vref_least=1.4135e-05, vref_final=1.1961, vref_late=1.1961, a_final=0.81381, kick_final=0.018342, t_back=0.00019554, recovery_us=44.537, shift_mv=0.001, vref_v=1.1961

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold` (whole reference), ran, signoff exit 0 in 11 s:

    toggle ss_cold: vref_before=1.1961, vref_early=1.1961, a_before=0.8138, vref_least=1.589e-05, vref_final=1.1961, vref_late=1.1961, a_final=0.8138, kick_final=0.018343, t_back=0.00013946, enable_us=34.456, shift_mv=0, vref_v=1.1961

## ff_hot

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot` (whole reference), ran, signoff exit 0 in 8 s:

    ramp_1ms ff_hot: vref_final=1.1956, vref_late=1.1956, a_final=0.51455, kick_final=0.036877, t_settle=0.0010053, supply_settle=3.9996, settle_us=1005.3, late_us=5.302, vref_v=1.1956

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot` (whole reference), ran, signoff exit 0 in 17 s:

    ramp_10ms ff_hot: vref_final=1.1956, vref_late=1.1956, a_final=0.51455, kick_final=0.036877, t_settle=0.0054464, supply_settle=2.1782, settle_us=5446.4, late_us=0, vref_v=1.1956

`signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot` (whole reference), ran, signoff exit 0 in 10 s:

    dip ff_hot: vref_before=1.1956, vref_early=1.1956, a_before=0.51455, vref_least=0.00040908, vref_final=1.1956, vref_late=1.1956, a_final=0.51455, kick_final=0.036877, t_back=0.00016649, recovery_us=15.493, shift_mv=0, vref_v=1.1956

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot` (whole reference), ran, signoff exit 0 in 8 s:

    toggle ff_hot: vref_before=1.1956, vref_early=1.1956, a_before=0.51455, vref_least=-0.00091623, vref_final=1.1956, vref_late=1.1956, a_final=0.51454, kick_final=0.036876, t_back=0.00012751, enable_us=22.511, shift_mv=0, vref_v=1.1956

## Misses

- signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply: row trim_step, missed on the schematic: 3.00844 mV (at most 3) at ff_hot_low_supply temp=27

## Run time

The 68 runs took 7.7 minutes, 4 benches side by side.
