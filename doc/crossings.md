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

`signoff sim benches/crossings/konref_crossings.toml dc --corner ss_cold_low_rc` (core and mirrors), ran, signoff exit 0 in 12 s:

    dc ss_cold_low_rc: vref_late=1.2009, vref_end=1.2009, a_end=0.81157, vref_v=1.2009
    row function_typical, met on the schematic: 1.20086 V (at least 1.18, at most 1.22) at ss_cold_low_rc
    row function_corners, met on the schematic: 1.20086 V (at least 1.16, at most 1.24) at ss_cold_low_rc

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=0` (A1 and A2), ran, signoff exit 0 in 28 s:

    loop ss_cold_low_rc sel=0.0: f_core=67827, phase_core=-129.46, f_vbe=1.3397e+05, phase_vbe=-115.51, pm_core_deg=50.536, pm_vbe_deg=64.485
    row loop_core_margin, met on the schematic: 50.5357 deg (at least 45) at ss_cold_low_rc sel=0.0
    row loop_vbe_margin, met on the schematic: 64.4854 deg (at least 45) at ss_cold_low_rc sel=0.0

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=2` (A1 and A2), ran, signoff exit 0 in 25 s:

    loop ss_cold_low_rc sel=2.0: f_core=67701, phase_core=-129.4, f_vbe=85056, phase_vbe=-117.85, pm_core_deg=50.597, pm_vbe_deg=62.148
    row loop_core_margin, met on the schematic: 50.5966 deg (at least 45) at ss_cold_low_rc sel=2.0
    row loop_vbe_margin, met on the schematic: 62.148 deg (at least 45) at ss_cold_low_rc sel=2.0

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_cold_low_rc` (A1 and A2), ran, signoff exit 0 in 50 s:

    psrr ss_cold_low_rc temp=-40 vdd=2.5: psrr_db=63.429
    psrr ss_cold_low_rc temp=-40 vdd=3.3: psrr_db=74.98
    psrr ss_cold_low_rc temp=-40 vdd=4.0: psrr_db=74.636
    psrr ss_cold_low_rc temp=27 vdd=2.5: psrr_db=70.588
    psrr ss_cold_low_rc temp=27 vdd=3.3: psrr_db=73.478
    psrr ss_cold_low_rc temp=27 vdd=4.0: psrr_db=73.349
    psrr ss_cold_low_rc temp=125 vdd=2.5: psrr_db=67.44
    psrr ss_cold_low_rc temp=125 vdd=3.3: psrr_db=67.498
    psrr ss_cold_low_rc temp=125 vdd=4.0: psrr_db=68.094
    row psrr_1khz, met on the schematic: 63.4289 dB (at least 50) at ss_cold_low_rc temp=-40 vdd=2.5; 9 values from 63.429 to 74.98

`signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc` (start-up), ran, signoff exit 1 in 11 s:

    startup ss_cold_low_rc: vref_final=1.2009, vref_late=1.2009, a_final=0.81157..0.81157, leak=1.2258e-08, t_enable=6.7515e-05, t_ramp=4.749e-05, enable_us=62.515, leak_na=12.258, ramp_us=47.49
    row startup_enable, missed on the schematic: 62.515 us (at most 50) at ss_cold_low_rc
    row startup_ramp, met on the schematic: 47.49 us (at most 50) at ss_cold_low_rc
    row startup_release, met on the schematic: 12.2583 nA (at most 100) at ss_cold_low_rc
    startup: enable run, VREF 1.20086 V, drift 0 V, node A 0.811574 V
    startup: ramp run, VREF 1.20086 V, drift 0 V, node A 0.811574 V

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=1` (test multiplexer), ran, signoff exit 0 in 12 s:

    testmode ss_cold_low_rc sel=1.0: vref_off=1.2009, vref_from_off=1.2009, vref_from_first=1.2009, vref_from_second=1.2009, a_least=0.80671, shift_mv=0.001
    row test_mode_shift, met on the schematic: 0.001 mV (at most 0.5) at ss_cold_low_rc sel=1.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=2` (test multiplexer), ran, signoff exit 0 in 13 s:

    testmode ss_cold_low_rc sel=2.0: vref_off=1.2009, vref_from_off=1.2009, vref_from_first=1.2009, vref_from_second=1.2009, a_least=0.63996, shift_mv=0.001
    row test_mode_shift, met on the schematic: 0.001 mV (at most 0.5) at ss_cold_low_rc sel=2.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=3` (test multiplexer), ran, signoff exit 0 in 12 s:

    testmode ss_cold_low_rc sel=3.0: vref_off=1.2009, vref_from_off=1.2009, vref_from_first=1.2009, vref_from_second=1.2009, a_least=0.76682, shift_mv=0.001
    row test_mode_shift, met on the schematic: 0.001 mV (at most 0.5) at ss_cold_low_rc sel=3.0

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc` (trim tree and logic), ran, signoff exit 0 in 127 s:

    trimrange ss_cold_low_rc temp=27: low_mv=45.832, high_mv=42.658, step_max_mv=2.8789
    row trim_span_low, met on the schematic: 45.8322 mV (at least 40) at ss_cold_low_rc temp=27
    row trim_span_high, met on the schematic: 42.6584 mV (at least 40) at ss_cold_low_rc temp=27
    row trim_step, met on the schematic: 2.87892 mV (at most 3) at ss_cold_low_rc temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ss_cold_low_rc` (power-down), ran, signoff exit 0 in 13 s:

    powerdown ss_cold_low_rc temp=125: vref_on=1.2023, a_on=0.51274, vref_off=6.9692e-07, a_off=8.3116e-07, idd=-1.6761e-09, ipd_na=1.6761
    row powerdown_hot, met on the schematic: 1.67614 nA (at most 100) at ss_cold_low_rc temp=125

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 10 s:

    ramp_1ms ss_cold_low_rc: vref_final=1.2009, vref_late=1.2009, a_final=0.81157, kick_final=0.016115, t_settle=0.0010063, supply_settle=2.4997, settle_us=1006.3, late_us=6.288, vref_v=1.2009

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 20 s:

    ramp_10ms ss_cold_low_rc: vref_final=1.2009, vref_late=1.2009, a_final=0.81157, kick_final=0.016115, t_settle=0.0089655, supply_settle=2.241, settle_us=8965.5, late_us=0, vref_v=1.2009

`signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 13 s:

    dip ss_cold_low_rc: vref_before=1.2009, vref_early=1.2009, a_before=0.81157, vref_least=2.2512e-06, vref_final=1.2009, vref_late=1.2009, a_final=0.81157, kick_final=0.016115, t_back=0.00017877, recovery_us=27.771, shift_mv=0, vref_v=1.2009

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 13 s:

    toggle ss_cold_low_rc: vref_before=1.2009, vref_early=1.2009, a_before=0.81157, vref_least=3.9183e-05, vref_final=1.2009, vref_late=1.2009, a_final=0.81157, kick_final=0.016114, t_back=0.0001442, enable_us=39.202, shift_mv=0, vref_v=1.2009

## ff_hot_low_supply

`signoff sim benches/crossings/konref_crossings.toml dc --corner ff_hot_low_supply` (core and mirrors), ran, signoff exit 0 in 12 s:

    dc ff_hot_low_supply: vref_late=1.1997, vref_end=1.1997, a_end=0.51195, vref_v=1.1997
    row function_typical, met on the schematic: 1.19965 V (at least 1.18, at most 1.22) at ff_hot_low_supply
    row function_corners, met on the schematic: 1.19965 V (at least 1.16, at most 1.24) at ff_hot_low_supply

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=0` (A1 and A2), ran, signoff exit 0 in 21 s:

    loop ff_hot_low_supply sel=0.0: f_core=49565, phase_core=-126.09, f_vbe=75677, phase_vbe=-120.94, pm_core_deg=53.907, pm_vbe_deg=59.06
    row loop_core_margin, met on the schematic: 53.9067 deg (at least 45) at ff_hot_low_supply sel=0.0
    row loop_vbe_margin, met on the schematic: 59.0603 deg (at least 45) at ff_hot_low_supply sel=0.0

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=2` (A1 and A2), ran, signoff exit 0 in 18 s:

    loop ff_hot_low_supply sel=2.0: f_core=49433, phase_core=-125.98, f_vbe=47670, phase_vbe=-123.37, pm_core_deg=54.023, pm_vbe_deg=56.629
    row loop_core_margin, met on the schematic: 54.0227 deg (at least 45) at ff_hot_low_supply sel=2.0
    row loop_vbe_margin, met on the schematic: 56.6286 deg (at least 45) at ff_hot_low_supply sel=2.0

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ff_hot_low_supply` (A1 and A2), ran, signoff exit 0 in 52 s:

    psrr ff_hot_low_supply temp=-40 vdd=2.5: psrr_db=71.023
    psrr ff_hot_low_supply temp=-40 vdd=3.3: psrr_db=70.843
    psrr ff_hot_low_supply temp=-40 vdd=4.0: psrr_db=70.572
    psrr ff_hot_low_supply temp=27 vdd=2.5: psrr_db=68.872
    psrr ff_hot_low_supply temp=27 vdd=3.3: psrr_db=69.6
    psrr ff_hot_low_supply temp=27 vdd=4.0: psrr_db=69.5
    psrr ff_hot_low_supply temp=125 vdd=2.5: psrr_db=64.757
    psrr ff_hot_low_supply temp=125 vdd=3.3: psrr_db=64.792
    psrr ff_hot_low_supply temp=125 vdd=4.0: psrr_db=64.814
    row psrr_1khz, met on the schematic: 64.7571 dB (at least 50) at ff_hot_low_supply temp=125 vdd=2.5; 9 values from 64.757 to 71.023

`signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply` (start-up), ran, signoff exit 1 in 14 s:

    startup ff_hot_low_supply: vref_final=1.1997..1.1997, vref_late=1.1997, a_final=0.51195..0.51195, leak=1.1418e-08, t_enable=6.9932e-05, t_ramp=5.9199e-05, enable_us=64.932, leak_na=11.418, ramp_us=59.199
    row startup_enable, missed on the schematic: 64.9317 us (at most 50) at ff_hot_low_supply
    row startup_ramp, missed on the schematic: 59.199 us (at most 50) at ff_hot_low_supply
    row startup_release, met on the schematic: 11.4182 nA (at most 100) at ff_hot_low_supply
    startup: enable run, VREF 1.19965 V, drift 1E-06 V, node A 0.511949 V
    startup: ramp run, VREF 1.19965 V, drift 0 V, node A 0.511949 V

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=1` (test multiplexer), ran, signoff exit 0 in 11 s:

    testmode ff_hot_low_supply sel=1.0: vref_off=1.1997, vref_from_off=1.1996, vref_from_first=1.1996, vref_from_second=1.1996, a_least=0.50694, shift_mv=0.039
    row test_mode_shift, met on the schematic: 0.039 mV (at most 0.5) at ff_hot_low_supply sel=1.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=2` (test multiplexer), ran, signoff exit 0 in 12 s:

    testmode ff_hot_low_supply sel=2.0: vref_off=1.1997, vref_from_off=1.1997, vref_from_first=1.1997, vref_from_second=1.1997, a_least=0.4609, shift_mv=0.003
    row test_mode_shift, met on the schematic: 0.003 mV (at most 0.5) at ff_hot_low_supply sel=2.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=3` (test multiplexer), ran, signoff exit 0 in 13 s:

    testmode ff_hot_low_supply sel=3.0: vref_off=1.1997, vref_from_off=1.1996, vref_from_first=1.1996, vref_from_second=1.1996, a_least=0.50798, shift_mv=0.008
    row test_mode_shift, met on the schematic: 0.008 mV (at most 0.5) at ff_hot_low_supply sel=3.0

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply` (trim tree and logic), ran, signoff exit 0 in 112 s:

    trimrange ff_hot_low_supply temp=27: low_mv=45.392, high_mv=42.153, step_max_mv=2.8538
    row trim_span_low, met on the schematic: 45.3924 mV (at least 40) at ff_hot_low_supply temp=27
    row trim_span_high, met on the schematic: 42.1531 mV (at least 40) at ff_hot_low_supply temp=27
    row trim_step, met on the schematic: 2.85384 mV (at most 3) at ff_hot_low_supply temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ff_hot_low_supply` (power-down), ran, signoff exit 0 in 9 s:

    powerdown ff_hot_low_supply temp=125: vref_on=1.1997, a_on=0.51195, vref_off=9.5069e-07, a_off=8.5526e-07, idd=-2.809e-09, ipd_na=2.809
    row powerdown_hot, met on the schematic: 2.80901 nA (at most 100) at ff_hot_low_supply temp=125

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 12 s:

    ramp_1ms ff_hot_low_supply: vref_final=1.1997, vref_late=1.1997, a_final=0.51195, kick_final=0.012995, t_settle=0.0010152, supply_settle=2.4997, settle_us=1015.2, late_us=15.18, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 26 s:

    ramp_10ms ff_hot_low_supply: vref_final=1.1997, vref_late=1.1997, a_final=0.51195, kick_final=0.012995, t_settle=0.0082308, supply_settle=2.0574, settle_us=8230.8, late_us=0, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 13 s:

    dip ff_hot_low_supply: vref_before=1.1997, vref_early=1.1997, a_before=0.51195, vref_least=0.0067294, vref_final=1.1997, vref_late=1.1997, a_final=0.51195, kick_final=0.012995, t_back=0.00019152, recovery_us=40.523, shift_mv=0, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 11 s:

    toggle ff_hot_low_supply: vref_before=1.1997, vref_early=1.1997, a_before=0.51195, vref_least=-7.3873e-05, vref_final=1.1997, vref_late=1.1997, a_final=0.51195, kick_final=0.012994, t_back=0.00016844, enable_us=63.444, shift_mv=0, vref_v=1.1997

## ss_hot

`signoff sim benches/crossings/konref_crossings.toml dc --corner ss_hot` (core and mirrors), ran, signoff exit 0 in 11 s:

    dc ss_hot: vref_late=1.2019, vref_end=1.2019, a_end=0.51308, vref_v=1.2019
    row function_typical, met on the schematic: 1.20193 V (at least 1.18, at most 1.22) at ss_hot
    row function_corners, met on the schematic: 1.20193 V (at least 1.16, at most 1.24) at ss_hot

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=0` (A1 and A2), ran, signoff exit 0 in 21 s:

    loop ss_hot sel=0.0: f_core=49716, phase_core=-127.15, f_vbe=74886, phase_vbe=-121.46, pm_core_deg=52.847, pm_vbe_deg=58.542
    row loop_core_margin, met on the schematic: 52.8475 deg (at least 45) at ss_hot sel=0.0
    row loop_vbe_margin, met on the schematic: 58.5422 deg (at least 45) at ss_hot sel=0.0

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=2` (A1 and A2), ran, signoff exit 0 in 16 s:

    loop ss_hot sel=2.0: f_core=49578, phase_core=-127.04, f_vbe=46321, phase_vbe=-125.2, pm_core_deg=52.965, pm_vbe_deg=54.804
    row loop_core_margin, met on the schematic: 52.9649 deg (at least 45) at ss_hot sel=2.0
    row loop_vbe_margin, met on the schematic: 54.8036 deg (at least 45) at ss_hot sel=2.0

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_hot` (A1 and A2), ran, signoff exit 0 in 53 s:

    psrr ss_hot temp=-40 vdd=2.5: psrr_db=68.314
    psrr ss_hot temp=-40 vdd=3.3: psrr_db=70.808
    psrr ss_hot temp=-40 vdd=4.0: psrr_db=70.554
    psrr ss_hot temp=27 vdd=2.5: psrr_db=68.966
    psrr ss_hot temp=27 vdd=3.3: psrr_db=69.575
    psrr ss_hot temp=27 vdd=4.0: psrr_db=69.465
    psrr ss_hot temp=125 vdd=2.5: psrr_db=65.342
    psrr ss_hot temp=125 vdd=3.3: psrr_db=65.735
    psrr ss_hot temp=125 vdd=4.0: psrr_db=66.178
    row psrr_1khz, met on the schematic: 65.3417 dB (at least 50) at ss_hot temp=125 vdd=2.5; 9 values from 65.342 to 70.808

`signoff sim benches/crossings/konref_crossings.toml startup --corner ss_hot` (start-up), ran, signoff exit 0 in 10 s:

    startup ss_hot: vref_final=1.2019, vref_late=1.2019, a_final=0.51308..0.51308, leak=2.8729e-08, t_enable=5.1765e-05, t_ramp=4.7704e-05, enable_us=46.765, leak_na=28.729, ramp_us=47.704
    row startup_enable, met on the schematic: 46.7649 us (at most 50) at ss_hot
    row startup_ramp, met on the schematic: 47.7042 us (at most 50) at ss_hot
    row startup_release, met on the schematic: 28.7291 nA (at most 100) at ss_hot

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=1` (test multiplexer), ran, signoff exit 0 in 11 s:

    testmode ss_hot sel=1.0: vref_off=1.2019, vref_from_off=1.2019, vref_from_first=1.2019, vref_from_second=1.2019, a_least=0.50607, shift_mv=0.019
    row test_mode_shift, met on the schematic: 0.019 mV (at most 0.5) at ss_hot sel=1.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=2` (test multiplexer), ran, signoff exit 0 in 12 s:

    testmode ss_hot sel=2.0: vref_off=1.2019, vref_from_off=1.2019, vref_from_first=1.2019, vref_from_second=1.2019, a_least=0.45801, shift_mv=0.006
    row test_mode_shift, met on the schematic: 0.006 mV (at most 0.5) at ss_hot sel=2.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=3` (test multiplexer), ran, signoff exit 0 in 11 s:

    testmode ss_hot sel=3.0: vref_off=1.2019, vref_from_off=1.2019, vref_from_first=1.2019, vref_from_second=1.2019, a_least=0.50886, shift_mv=0.004
    row test_mode_shift, met on the schematic: 0.004 mV (at most 0.5) at ss_hot sel=3.0

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot` (trim tree and logic), ran, signoff exit 0 in 82 s:

    trimrange ss_hot temp=27: low_mv=45.5, high_mv=42.268, step_max_mv=2.86
    row trim_span_low, met on the schematic: 45.4998 mV (at least 40) at ss_hot temp=27
    row trim_span_high, met on the schematic: 42.2678 mV (at least 40) at ss_hot temp=27
    row trim_step, met on the schematic: 2.86004 mV (at most 3) at ss_hot temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ss_hot` (power-down), ran, signoff exit 0 in 8 s:

    powerdown ss_hot temp=125: vref_on=1.2019, a_on=0.51308, vref_off=5.5797e-07, a_off=2.9712e-07, idd=-2.0298e-09, ipd_na=2.0298
    row powerdown_hot, met on the schematic: 2.02982 nA (at most 100) at ss_hot temp=125

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_hot` (whole reference), ran, signoff exit 0 in 16 s:

    ramp_1ms ss_hot: vref_final=1.2019, vref_late=1.2019, a_final=0.51308, kick_final=0.044347, t_settle=0.0010171, supply_settle=3.9997, settle_us=1017.1, late_us=17.082, vref_v=1.2019

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_hot` (whole reference), ran, signoff exit 0 in 22 s:

    ramp_10ms ss_hot: vref_final=1.2019, vref_late=1.2019, a_final=0.51308, kick_final=0.044347, t_settle=0.0051729, supply_settle=2.0689, settle_us=5172.9, late_us=0, vref_v=1.2019

`signoff sim benches/crossings/konref_crossings.toml dip --corner ss_hot` (whole reference), ran, signoff exit 0 in 15 s:

    dip ss_hot: vref_before=1.2019, vref_early=1.2019, a_before=0.51308, vref_least=0.00014361, vref_final=1.2019, vref_late=1.2019, a_final=0.51308, kick_final=0.044347, t_back=0.0001828, recovery_us=31.798, shift_mv=0, vref_v=1.2019

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_hot` (whole reference), ran, signoff exit 0 in 12 s:

    toggle ss_hot: vref_before=1.2019, vref_early=1.2019, a_before=0.51308, vref_least=-0.00014221, vref_final=1.2019, vref_late=1.2019, a_final=0.51308, kick_final=0.044347, t_back=0.0001514, enable_us=46.405, shift_mv=0, vref_v=1.2019

## ff_cold_high_rc

`signoff sim benches/crossings/konref_crossings.toml dc --corner ff_cold_high_rc` (core and mirrors), ran, signoff exit 0 in 11 s:

    dc ff_cold_high_rc: vref_late=1.1997, vref_end=1.1997, a_end=0.81093, vref_v=1.1997
    row function_typical, met on the schematic: 1.19974 V (at least 1.18, at most 1.22) at ff_cold_high_rc
    row function_corners, met on the schematic: 1.19974 V (at least 1.16, at most 1.24) at ff_cold_high_rc

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=0` (A1 and A2), ran, signoff exit 0 in 19 s:

    loop ff_cold_high_rc sel=0.0: f_core=54247, phase_core=-119, f_vbe=1.0935e+05, phase_vbe=-106.83, pm_core_deg=61.002, pm_vbe_deg=73.175
    row loop_core_margin, met on the schematic: 61.0023 deg (at least 45) at ff_cold_high_rc sel=0.0
    row loop_vbe_margin, met on the schematic: 73.1746 deg (at least 45) at ff_cold_high_rc sel=0.0

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=2` (A1 and A2), ran, signoff exit 0 in 21 s:

    loop ff_cold_high_rc sel=2.0: f_core=54125, phase_core=-118.9, f_vbe=63232, phase_vbe=-114.14, pm_core_deg=61.095, pm_vbe_deg=65.863
    row loop_core_margin, met on the schematic: 61.0953 deg (at least 45) at ff_cold_high_rc sel=2.0
    row loop_vbe_margin, met on the schematic: 65.8627 deg (at least 45) at ff_cold_high_rc sel=2.0

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ff_cold_high_rc` (A1 and A2), ran, signoff exit 0 in 45 s:

    psrr ff_cold_high_rc temp=-40 vdd=2.5: psrr_db=67.904
    psrr ff_cold_high_rc temp=-40 vdd=3.3: psrr_db=67.436
    psrr ff_cold_high_rc temp=-40 vdd=4.0: psrr_db=67.221
    psrr ff_cold_high_rc temp=27 vdd=2.5: psrr_db=65.769
    psrr ff_cold_high_rc temp=27 vdd=3.3: psrr_db=66.307
    psrr ff_cold_high_rc temp=27 vdd=4.0: psrr_db=66.248
    psrr ff_cold_high_rc temp=125 vdd=2.5: psrr_db=62.83
    psrr ff_cold_high_rc temp=125 vdd=3.3: psrr_db=63.04
    psrr ff_cold_high_rc temp=125 vdd=4.0: psrr_db=63.018
    row psrr_1khz, met on the schematic: 62.8298 dB (at least 50) at ff_cold_high_rc temp=125 vdd=2.5; 9 values from 62.83 to 67.904

`signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc` (start-up), ran, signoff exit 1 in 11 s:

    startup ff_cold_high_rc: vref_final=1.1997, vref_late=1.1997, a_final=0.81093..0.81093, leak=5.8367e-08, t_enable=4.1121e-05, t_ramp=7.206e-05, enable_us=36.121, leak_na=58.367, ramp_us=72.06
    row startup_enable, met on the schematic: 36.1211 us (at most 50) at ff_cold_high_rc
    row startup_ramp, missed on the schematic: 72.06 us (at most 50) at ff_cold_high_rc
    row startup_release, met on the schematic: 58.3675 nA (at most 100) at ff_cold_high_rc
    startup: enable run, VREF 1.19974 V, drift 0 V, node A 0.810927 V
    startup: ramp run, VREF 1.19974 V, drift 0 V, node A 0.810928 V

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=1` (test multiplexer), ran, signoff exit 0 in 18 s:

    testmode ff_cold_high_rc sel=1.0: vref_off=1.1997, vref_from_off=1.1997, vref_from_first=1.1997, vref_from_second=1.1997, a_least=0.80318, shift_mv=0.03
    row test_mode_shift, met on the schematic: 0.03 mV (at most 0.5) at ff_cold_high_rc sel=1.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=2` (test multiplexer), ran, signoff exit 0 in 17 s:

    testmode ff_cold_high_rc sel=2.0: vref_off=1.1997, vref_from_off=1.1997, vref_from_first=1.1997, vref_from_second=1.1997, a_least=0.62981, shift_mv=0.003
    row test_mode_shift, met on the schematic: 0.003 mV (at most 0.5) at ff_cold_high_rc sel=2.0

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=3` (test multiplexer), ran, signoff exit 0 in 11 s:

    testmode ff_cold_high_rc sel=3.0: vref_off=1.1997, vref_from_off=1.1997, vref_from_first=1.1997, vref_from_second=1.1997, a_least=0.76131, shift_mv=0.002
    row test_mode_shift, met on the schematic: 0.002 mV (at most 0.5) at ff_cold_high_rc sel=3.0

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc` (trim tree and logic), ran, signoff exit 0 in 102 s:

    trimrange ff_cold_high_rc temp=27: low_mv=45.231, high_mv=41.973, step_max_mv=2.8443
    row trim_span_low, met on the schematic: 45.2312 mV (at least 40) at ff_cold_high_rc temp=27
    row trim_span_high, met on the schematic: 41.9729 mV (at least 40) at ff_cold_high_rc temp=27
    row trim_step, met on the schematic: 2.84434 mV (at most 3) at ff_cold_high_rc temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ff_cold_high_rc` (power-down), ran, signoff exit 0 in 8 s:

    powerdown ff_cold_high_rc temp=125: vref_on=1.1998, a_on=0.51248, vref_off=7.2413e-07, a_off=1.9353e-07, idd=-3.2581e-09, ipd_na=3.2581
    row powerdown_hot, met on the schematic: 3.25812 nA (at most 100) at ff_cold_high_rc temp=125

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 10 s:

    ramp_1ms ff_cold_high_rc: vref_final=1.1997, vref_late=1.1997, a_final=0.81093, kick_final=0.078721, t_settle=0.0010151, supply_settle=3.9997, settle_us=1015.1, late_us=15.072, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 20 s:

    ramp_10ms ff_cold_high_rc: vref_final=1.1997, vref_late=1.1997, a_final=0.81093, kick_final=0.078721, t_settle=0.0050386, supply_settle=2.0152, settle_us=5038.6, late_us=0, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml dip --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 13 s:

    dip ff_cold_high_rc: vref_before=1.1997, vref_early=1.1997, a_before=0.81093, vref_least=2.9761e-05, vref_final=1.1997, vref_late=1.1997, a_final=0.81093, kick_final=0.078721, t_back=0.00021422, recovery_us=63.217, shift_mv=0, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 11 s:

    toggle ff_cold_high_rc: vref_before=1.1997, vref_early=1.1997, a_before=0.81093, vref_least=-6.9181e-05, vref_final=1.1997, vref_late=1.1997, a_final=0.81093, kick_final=0.078721, t_back=0.00014145, enable_us=36.445, shift_mv=0.001, vref_v=1.1997

## tt

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` (whole reference), ran, signoff exit 0 in 9 s:

    ramp_1ms tt: vref_final=1.2005, vref_late=1.2005, a_final=0.69461, kick_final=0.032616, t_settle=0.0010141, supply_settle=3.2997, settle_us=1014.1, late_us=14.09, vref_v=1.2005

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` (whole reference), ran, signoff exit 0 in 18 s:

    ramp_10ms tt: vref_final=1.2005, vref_late=1.2005, a_final=0.69461, kick_final=0.032616, t_settle=0.0062174, supply_settle=2.0515, settle_us=6217.4, late_us=0, vref_v=1.2005

`signoff sim benches/crossings/konref_crossings.toml dip --corner tt` (whole reference), ran, signoff exit 0 in 17 s:

    dip tt: vref_before=1.2005, vref_early=1.2005, a_before=0.69461, vref_least=0.00057998, vref_final=1.2005, vref_late=1.2005, a_final=0.69461, kick_final=0.032616, t_back=0.00020542, recovery_us=54.416, shift_mv=0, vref_v=1.2005

`signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` (whole reference), ran, signoff exit 0 in 13 s:

    toggle tt: vref_before=1.2005, vref_early=1.2005, a_before=0.69461, vref_least=-5.0388e-05, vref_final=1.2005, vref_late=1.2005, a_final=0.69461, kick_final=0.032618, t_back=0.00014914, enable_us=44.14, shift_mv=0, vref_v=1.2005

## ss_cold

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold` (whole reference), ran, signoff exit 0 in 10 s:

    ramp_1ms ss_cold: vref_final=1.2017, vref_late=1.2017, a_final=0.8121, kick_final=0.019304, t_settle=0.0010089, supply_settle=2.4997, settle_us=1008.9, late_us=8.895, vref_v=1.2017

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold` (whole reference), ran, signoff exit 0 in 19 s:

    ramp_10ms ss_cold: vref_final=1.2017, vref_late=1.2017, a_final=0.8121, kick_final=0.019304, t_settle=0.0086175, supply_settle=2.1541, settle_us=8617.5, late_us=0, vref_v=1.2017

`signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold` (whole reference), ran, signoff exit 0 in 15 s:

    dip ss_cold: vref_before=1.2017, vref_early=1.2017, a_before=0.8121, vref_least=5.7804e-06, vref_final=1.2017, vref_late=1.2017, a_final=0.8121, kick_final=0.019304, t_back=0.00018081, recovery_us=29.808, shift_mv=0, vref_v=1.2017

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold` (whole reference), ran, signoff exit 0 in 13 s:

    toggle ss_cold: vref_before=1.2017, vref_early=1.2017, a_before=0.8121, vref_least=6.9067e-05, vref_final=1.2017, vref_late=1.2017, a_final=0.8121, kick_final=0.019306, t_back=0.00014909, enable_us=44.095, shift_mv=0, vref_v=1.2017

## ff_hot

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot` (whole reference), ran, signoff exit 0 in 13 s:

    ramp_1ms ff_hot: vref_final=1.2006, vref_late=1.2006, a_final=0.51162, kick_final=0.038898, t_settle=0.0010146, supply_settle=3.9996, settle_us=1014.6, late_us=14.587, vref_v=1.2006

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot` (whole reference), ran, signoff exit 0 in 207 s:

    ramp_10ms ff_hot: vref_final=1.2006, vref_late=1.2006, a_final=0.51162, kick_final=0.038898, t_settle=0.0053399, supply_settle=2.1356, settle_us=5339.9, late_us=0, vref_v=1.2006

`signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot` (whole reference), ran, signoff exit 0 in 11 s:

    dip ff_hot: vref_before=1.2006, vref_early=1.2006, a_before=0.51162, vref_least=0.00020972, vref_final=1.2006, vref_late=1.2006, a_final=0.51162, kick_final=0.038898, t_back=0.00019345, recovery_us=42.446, shift_mv=0, vref_v=1.2006

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot` (whole reference), ran, signoff exit 0 in 11 s:

    toggle ff_hot: vref_before=1.2006, vref_early=1.2006, a_before=0.51162, vref_least=-0.00011122, vref_final=1.2006, vref_late=1.2006, a_final=0.51162, kick_final=0.038898, t_back=0.00014952, enable_us=44.518, shift_mv=0, vref_v=1.2006

## Misses

- signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc: row startup_enable, missed on the schematic: 62.515 us (at most 50) at ss_cold_low_rc
- signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply: row startup_enable, missed on the schematic: 64.9317 us (at most 50) at ff_hot_low_supply
- signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply: row startup_ramp, missed on the schematic: 59.199 us (at most 50) at ff_hot_low_supply
- signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc: row startup_ramp, missed on the schematic: 72.06 us (at most 50) at ff_cold_high_rc

## Run time

The 68 runs took 8.9 minutes, 4 benches side by side.
