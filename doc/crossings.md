# Konref crossing runs

The locked corners pair slow transistors with the cold end and high resistors, and fast transistors with the hot end and low resistors. The specification's ranges also allow the crossings below, where a block can stop working while every locked corner passes. Each block's shortest bench runs once at each crossing corner, and the supply benches (ramps of 1 ms and 10 ms, a dip to 0.8 V for 50 us and enable off for 5 us) run at the crossing and the locked corners, and the supply-step bench at the crossings (CI runs it at the locked ones). Every run simulates the drawn core's extraction with the other blocks as schematics. These runs are outside CI. You repeat them with

    make crossings

which runs `benches/crossings.py` and rewrites this file. Its configuration, `benches/crossings/konref_crossings.toml`, includes the locked limits and adds the crossing corners, so that signoff judges each row at them. `signoff sim` prints every row that a bench's figures feed, at the corner it is given, whatever corners the row names, although function_typical is held at tt alone in CI. signoff exits 1 from a run in which a row is missed. The lines below are signoff's, as it printed them. The supply benches have no row of their own; their nearest rows are startup_ramp and startup_enable (50 us) for the settling times and function_corners for the final VREF. The supply-step bench's rows, supply_step_recovery and supply_step_excursion, are the project's own and are copied into the crossings' configuration.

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
| whole reference | ramp_1ms, ramp_10ms, dip, toggle, supplystep |

## ss_cold_low_rc

`signoff sim benches/crossings/konref_crossings.toml dc --corner ss_cold_low_rc` (core and mirrors), ran, signoff exit 0 in 19 s:

    dc ss_cold_low_rc: vref_late=1.2009, vref_end=1.2009, a_end=0.81157, vref_v=1.2009
    row function_typical, met on the schematic: 1.20087 V (at least 1.18, at most 1.22) at ss_cold_low_rc
    row function_corners, met on the schematic: 1.20087 V (at least 1.16, at most 1.24) at ss_cold_low_rc

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=0` (A1 and A2), ran, signoff exit 0 in 76 s:

    loop ss_cold_low_rc sel=0.0 temp=-40 vdd=2.5: f_core=67827, phase_core=-129.5, f_vbe=1.3399e+05, phase_vbe=-115.51, pm_core_deg=50.498, pm_vbe_deg=64.489
    loop ss_cold_low_rc sel=0.0 temp=-40 vdd=4.0: f_core=68057, phase_core=-129.2, f_vbe=1.3905e+05, phase_vbe=-115.28, pm_core_deg=50.798, pm_vbe_deg=64.722
    loop ss_cold_low_rc sel=0.0 temp=125 vdd=2.5: f_core=56145, phase_core=-132.31, f_vbe=86204, phase_vbe=-124.41, pm_core_deg=47.692, pm_vbe_deg=55.592
    loop ss_cold_low_rc sel=0.0 temp=125 vdd=4.0: f_core=56363, phase_core=-132.22, f_vbe=86876, phase_vbe=-124.61, pm_core_deg=47.783, pm_vbe_deg=55.385
    row loop_core_margin, met on the schematic: 47.6918 deg (at least 45) at ss_cold_low_rc sel=0.0 temp=125 vdd=2.5; 4 values from 47.692 to 50.798
    row loop_vbe_margin, met on the schematic: 55.3851 deg (at least 45) at ss_cold_low_rc sel=0.0 temp=125 vdd=4.0; 4 values from 55.385 to 64.722

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_cold_low_rc --at sel=2` (A1 and A2), ran, signoff exit 0 in 150 s:

    loop ss_cold_low_rc sel=2.0 temp=-40 vdd=2.5: f_core=67701, phase_core=-129.44, f_vbe=85074, phase_vbe=-117.85, pm_core_deg=50.559, pm_vbe_deg=62.15
    loop ss_cold_low_rc sel=2.0 temp=-40 vdd=4.0: f_core=67913, phase_core=-129.14, f_vbe=83999, phase_vbe=-119.57, pm_core_deg=50.857, pm_vbe_deg=60.429
    loop ss_cold_low_rc sel=2.0 temp=125 vdd=2.5: f_core=56009, phase_core=-132.22, f_vbe=55508, phase_vbe=-125.28, pm_core_deg=47.784, pm_vbe_deg=54.721
    loop ss_cold_low_rc sel=2.0 temp=125 vdd=4.0: f_core=54457, phase_core=-131.97, f_vbe=54114, phase_vbe=-126.93, pm_core_deg=48.026, pm_vbe_deg=53.075
    row loop_core_margin, met on the schematic: 47.7839 deg (at least 45) at ss_cold_low_rc sel=2.0 temp=125 vdd=2.5; 4 values from 47.784 to 50.857
    row loop_vbe_margin, met on the schematic: 53.0749 deg (at least 45) at ss_cold_low_rc sel=2.0 temp=125 vdd=4.0; 4 values from 53.075 to 62.15

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_cold_low_rc` (A1 and A2), ran, signoff exit 0 in 134 s:

    psrr ss_cold_low_rc temp=-40 vdd=2.5: psrr_db=63.496
    psrr ss_cold_low_rc temp=-40 vdd=3.3: psrr_db=74.936
    psrr ss_cold_low_rc temp=-40 vdd=4.0: psrr_db=74.607
    psrr ss_cold_low_rc temp=27 vdd=2.5: psrr_db=70.598
    psrr ss_cold_low_rc temp=27 vdd=3.3: psrr_db=73.429
    psrr ss_cold_low_rc temp=27 vdd=4.0: psrr_db=72.729
    psrr ss_cold_low_rc temp=125 vdd=2.5: psrr_db=67.417
    psrr ss_cold_low_rc temp=125 vdd=3.3: psrr_db=67.478
    psrr ss_cold_low_rc temp=125 vdd=4.0: psrr_db=68.079
    row psrr_1khz, met on the schematic: 63.4959 dB (at least 50) at ss_cold_low_rc temp=-40 vdd=2.5; 9 values from 63.496 to 74.936

`signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc` (start-up), ran, signoff exit 1 in 111 s:

    startup ss_cold_low_rc temp=-40 vdd=2.5: vref_before=1.2344e-07, kick_final=-0.00086049..-2.5853e-05, vref_final=1.2009, vref_late=1.2009, a_final=0.81157, leak=1.1881e-08, t_enable=3.7328e-05, t_ramp=4.7513e-05, enable_us=32.328, leak_na=11.881, ramp_us=47.513
    startup ss_cold_low_rc temp=-40 vdd=3.3: vref_before=1.2389e-07, kick_final=-0.0019152..-5.0901e-06, vref_final=1.201, vref_late=1.201, a_final=0.81158..0.81158, leak=2.7409e-08, t_enable=3.749e-05, t_ramp=3.6148e-05, enable_us=32.49, leak_na=27.409, ramp_us=36.148
    startup ss_cold_low_rc temp=-40 vdd=4.0: vref_before=1.2992e-07, kick_final=-3.0227e-06..0.0049267, vref_final=1.201, vref_late=1.201, a_final=0.81158..0.81158, leak=4.5129e-08, t_enable=4.2438e-05, t_ramp=4.1401e-05, enable_us=37.438, leak_na=45.129, ramp_us=41.401
    startup ss_cold_low_rc temp=27 vdd=2.5: vref_before=1.6457e-07, kick_final=1.2718e-05..0.00083136, vref_final=1.2014, vref_late=1.2014, a_final=0.69489..0.69489, leak=9.9441e-09, t_enable=4.0679e-05, t_ramp=5.4017e-05, enable_us=35.679, leak_na=9.9441, ramp_us=54.017
    startup ss_cold_low_rc temp=27 vdd=3.3: vref_before=1.651e-07, kick_final=-4.7536e-06..0.0044866, vref_final=1.2015, vref_late=1.2015, a_final=0.69489..0.69489, leak=2.1818e-08, t_enable=4.9318e-05, t_ramp=4.1383e-05, enable_us=44.318, leak_na=21.818, ramp_us=41.383
    startup ss_cold_low_rc temp=27 vdd=4.0: vref_before=1.7152e-07, kick_final=5.9949e-06..0.0068529, vref_final=1.2015, vref_late=1.2015, a_final=0.69489..0.69489, leak=3.5279e-08, t_enable=4.4248e-05, t_ramp=4.2166e-05, enable_us=39.248, leak_na=35.279, ramp_us=42.166
    startup ss_cold_low_rc temp=125 vdd=2.5: vref_before=3.857e-07, kick_final=-0.00064228..5.5113e-06, vref_final=1.2023, vref_late=1.2023, a_final=0.51274..0.51274, leak=8.7837e-09, t_enable=4.8638e-05, t_ramp=5.8719e-05, enable_us=43.638, leak_na=8.7836, ramp_us=58.719
    startup ss_cold_low_rc temp=125 vdd=3.3: vref_before=3.5369e-07, kick_final=-0.00094596..1.3582e-05, vref_final=1.2023, vref_late=1.2023, a_final=0.51274..0.51274, leak=1.7976e-08, t_enable=4.8223e-05, t_ramp=4.618e-05, enable_us=43.223, leak_na=17.976, ramp_us=46.18
    startup ss_cold_low_rc temp=125 vdd=4.0: vref_before=3.4417e-07, kick_final=-0.0022836..7.6989e-06, vref_final=1.2024, vref_late=1.2024, a_final=0.51274..0.51274, leak=2.8358e-08, t_enable=4.95e-05, t_ramp=4.5401e-05, enable_us=44.5, leak_na=28.358, ramp_us=45.401
    row startup_enable, met on the schematic: 44.5001 us (at most 50) at ss_cold_low_rc temp=125 vdd=4.0; 9 values from 32.328 to 44.5
    row startup_ramp, missed on the schematic: 58.7191 us (at most 50) at ss_cold_low_rc temp=125 vdd=2.5; 9 values from 36.148 to 58.719, 2 outside
    row startup_release, met on the schematic: 45.1292 nA (at most 100) at ss_cold_low_rc temp=-40 vdd=4.0; 9 values from 8.7836 to 45.129
    startup: enable run, VREF 1.2344E-07 V before the enable and 1.20087 V at the end, drift 0 V, node A 0.811574 V, start-up gate -0.000860488 V
    startup: ramp run, VREF 1.20087 V at the end, drift 0 V, node A 0.811574 V, start-up gate -2.58532E-05 V
    startup: enable run, VREF 1.64572E-07 V before the enable and 1.20145 V at the end, drift 0 V, node A 0.694893 V, start-up gate 0.000831359 V
    startup: ramp run, VREF 1.20145 V at the end, drift 0 V, node A 0.694893 V, start-up gate 1.27178E-05 V
    startup: enable run, VREF 1.2992E-07 V before the enable and 1.20104 V at the end, drift 0 V, node A 0.811576 V, start-up gate 0.00492672 V
    startup: ramp run, VREF 1.20104 V at the end, drift 0 V, node A 0.811576 V, start-up gate -3.02274E-06 V
    startup: enable run, VREF 1.23888E-07 V before the enable and 1.20099 V at the end, drift 0 V, node A 0.811577 V, start-up gate -0.00191521 V
    startup: ramp run, VREF 1.20099 V at the end, drift 0 V, node A 0.811576 V, start-up gate -5.09009E-06 V
    startup: enable run, VREF 3.53694E-07 V before the enable and 1.2023 V at the end, drift 0 V, node A 0.512737 V, start-up gate -0.000945963 V
    startup: ramp run, VREF 1.2023 V at the end, drift 0 V, node A 0.512737 V, start-up gate 1.35822E-05 V
    startup: enable run, VREF 1.65104E-07 V before the enable and 1.20149 V at the end, drift 0 V, node A 0.694894 V, start-up gate 0.00448659 V
    startup: ramp run, VREF 1.20149 V at the end, drift 0 V, node A 0.694894 V, start-up gate -4.75357E-06 V
    startup: enable run, VREF 3.85704E-07 V before the enable and 1.20228 V at the end, drift 0 V, node A 0.512736 V, start-up gate -0.000642277 V
    startup: ramp run, VREF 1.20228 V at the end, drift 0 V, node A 0.512737 V, start-up gate 5.51126E-06 V
    startup: enable run, VREF 1.71524E-07 V before the enable and 1.20154 V at the end, drift 0 V, node A 0.694893 V, start-up gate 0.00685289 V
    startup: ramp run, VREF 1.20154 V at the end, drift 0 V, node A 0.694894 V, start-up gate 5.99487E-06 V
    startup: enable run, VREF 3.44168E-07 V before the enable and 1.20237 V at the end, drift 0 V, node A 0.512738 V, start-up gate -0.0022836 V
    startup: ramp run, VREF 1.20237 V at the end, drift 0 V, node A 0.512739 V, start-up gate 7.69892E-06 V

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=1` (test multiplexer), ran, signoff exit 0 in 56 s:

    testmode ss_cold_low_rc sel=1.0 temp=-40 vdd=2.5: vref_off=1.2009, vref_from_off=1.2009, vref_from_first=1.2009, vref_from_second=1.2009, a_least=0.80669, shift_mv=0.001
    testmode ss_cold_low_rc sel=1.0 temp=-40 vdd=4.0: vref_off=1.201, vref_from_off=1.201, vref_from_first=1.201, vref_from_second=1.201, a_least=0.80494, shift_mv=0
    testmode ss_cold_low_rc sel=1.0 temp=125 vdd=2.5: vref_off=1.2023, vref_from_off=1.2023, vref_from_first=1.2023, vref_from_second=1.2023, a_least=0.50931, shift_mv=0.006
    testmode ss_cold_low_rc sel=1.0 temp=125 vdd=4.0: vref_off=1.2025, vref_from_off=1.2025, vref_from_first=1.2025, vref_from_second=1.2025, a_least=0.50675, shift_mv=0.006
    row test_mode_shift, met on the schematic: 0.006 mV (at most 0.5) at ss_cold_low_rc sel=1.0 temp=125 vdd=2.5; 4 values from 0 to 0.006

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=2` (test multiplexer), ran, signoff exit 0 in 61 s:

    testmode ss_cold_low_rc sel=2.0 temp=-40 vdd=2.5: vref_off=1.2009, vref_from_off=1.2009, vref_from_first=1.2009, vref_from_second=1.2009, a_least=0.64001, shift_mv=0.001
    testmode ss_cold_low_rc sel=2.0 temp=-40 vdd=4.0: vref_off=1.201, vref_from_off=1.201, vref_from_first=1.201, vref_from_second=1.201, a_least=0.63976, shift_mv=0.002
    testmode ss_cold_low_rc sel=2.0 temp=125 vdd=2.5: vref_off=1.2023, vref_from_off=1.2023, vref_from_first=1.2023, vref_from_second=1.2023, a_least=0.4625, shift_mv=0.004
    testmode ss_cold_low_rc sel=2.0 temp=125 vdd=4.0: vref_off=1.2025, vref_from_off=1.2025, vref_from_first=1.2025, vref_from_second=1.2025, a_least=0.46046, shift_mv=0.003
    row test_mode_shift, met on the schematic: 0.004 mV (at most 0.5) at ss_cold_low_rc sel=2.0 temp=125 vdd=2.5; 4 values from 0.001 to 0.004

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_cold_low_rc --at sel=3` (test multiplexer), ran, signoff exit 0 in 56 s:

    testmode ss_cold_low_rc sel=3.0 temp=-40 vdd=2.5: vref_off=1.2009, vref_from_off=1.2009, vref_from_first=1.2009, vref_from_second=1.2009, a_least=0.76682, shift_mv=0
    testmode ss_cold_low_rc sel=3.0 temp=-40 vdd=4.0: vref_off=1.201, vref_from_off=1.201, vref_from_first=1.201, vref_from_second=1.201, a_least=0.76391, shift_mv=0
    testmode ss_cold_low_rc sel=3.0 temp=125 vdd=2.5: vref_off=1.2023, vref_from_off=1.2023, vref_from_first=1.2023, vref_from_second=1.2023, a_least=0.50895, shift_mv=0.003
    testmode ss_cold_low_rc sel=3.0 temp=125 vdd=4.0: vref_off=1.2025, vref_from_off=1.2025, vref_from_first=1.2025, vref_from_second=1.2025, a_least=0.50862, shift_mv=0.002
    row test_mode_shift, met on the schematic: 0.003 mV (at most 0.5) at ss_cold_low_rc sel=3.0 temp=125 vdd=2.5; 4 values from 0 to 0.003

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_cold_low_rc` (trim tree and logic), ran, signoff exit 0 in 120 s:

    trimrange ss_cold_low_rc temp=27: vref_end=1.1557..1.2443, vref_early=1.1557..1.2443, a_end=0.6929..0.69665, kick_end=-3.9296e-09..2.103e-08, low_mv=45.851, high_mv=42.667, step_max_mv=2.881
    row trim_span_low, met on the schematic: 45.851 mV (at least 40) at ss_cold_low_rc temp=27
    row trim_span_high, met on the schematic: 42.667 mV (at least 40) at ss_cold_low_rc temp=27
    row trim_step, met on the schematic: 2.881 mV (at most 3) at ss_cold_low_rc temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ss_cold_low_rc` (power-down), ran, signoff exit 0 in 31 s:

    powerdown ss_cold_low_rc temp=125 vdd=2.5: vref_on=1.2023, a_on=0.51274, vref_off=6.2235e-07, a_off=6.091e-07, idd=-3.519e-09, ipd_na=3.519, rails_mv=0.041655, idd_ua=0.003519
    powerdown ss_cold_low_rc temp=125 vdd=3.3: vref_on=1.2023, a_on=0.51274, vref_off=4.9423e-07, a_off=2.5704e-07, idd=-3.1744e-09, ipd_na=3.1744, rails_mv=0.010582, idd_ua=0.0031744
    powerdown ss_cold_low_rc temp=125 vdd=4.0: vref_on=1.2025, a_on=0.51274, vref_off=4.7393e-07, a_off=3.8621e-07, idd=-7.7434e-09, ipd_na=7.7434, rails_mv=0.19338, idd_ua=0.0077434
    row powerdown_hot, met on the schematic: 7.74342 nA (at most 100) at ss_cold_low_rc temp=125 vdd=4.0; 3 values from 3.1744 to 7.7434

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 19 s:

    ramp_1ms ss_cold_low_rc: vref_final=1.2009, vref_late=1.2009, a_final=0.81157, kick_final=3.755e-06, t_settle=0.0010063, supply_settle=2.4997, settle_us=1006.3, late_us=6.279, vref_v=1.2009

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 64 s:

    ramp_10ms ss_cold_low_rc: vref_final=1.2009, vref_late=1.2009, a_final=0.81157, kick_final=-7.6254e-07, t_settle=0.0089653, supply_settle=2.241, settle_us=8965.3, late_us=0, vref_v=1.2009

`signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 16 s:

    dip ss_cold_low_rc: vref_before=1.2009, vref_early=1.2009, a_before=0.81157, vref_least=4.8936e-06, vref_final=1.2009, vref_late=1.2009, a_final=0.81157, kick_final=-0.00041789, t_back=0.00017686, recovery_us=25.855, shift_mv=0, vref_v=1.2009

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold_low_rc` (whole reference), ran, signoff exit 0 in 15 s:

    toggle ss_cold_low_rc: vref_before=1.2009, vref_early=1.2009, a_before=0.81157, vref_least=-9.0941e-05, vref_final=1.2009, vref_late=1.2009, a_final=0.81157, kick_final=-0.00030785, t_back=0.00013384, enable_us=28.838, shift_mv=0, vref_v=1.2009

`signoff sim benches/crossings/konref_crossings.toml supplystep --corner ss_cold_low_rc` (whole reference), ran, signoff exit 1 in 73 s:

    supplystep ss_cold_low_rc: vref_final=1.2009..1.201, vref_early=1.2009..1.201, a_final=0.81157..0.81158, kick_final=-1.3629e-05..2.9947e-05, excursion=0.012908..0.78753, error_after=0.012791..0.78753, t_last=0.00019253..0.0021069, pg_before=1.5654..1.5658, pg_after=1.5654..1.5658, pg_top=1.5646..1.8284, pg_bottom=1.2531..1.5616, vg_before=1.9675..1.9688, vg_after=1.9675..1.9688, vg_top=1.9668..2.2631, vg_bottom=1.4997..1.9629, vc_before=2.3407..2.4835, vc_after=2.3407..2.4835, vc_top=2.4737..2.9329, vc_bottom=2.0056..2.4725, dt_least=0.88888..1.1505, da_least=0.97269..1.1608, dt2_least=0.8748..1.2336, da2_least=0.81354..1.1608, recovery_us=34.818, excursion_mv=787.53, pg_track_mv=312.33, vg_track_mv=467.92, vc_track_mv=449.43
    row supply_step_recovery, missed on the schematic: 34.8183 us (at most 25) at ss_cold_low_rc
    row supply_step_excursion, missed on the schematic: 787.53 mV (at most 50) at ss_cold_low_rc
    supplystep: step 1, 3.3 to 2.5 V in 1 us: recovery 32.5296 us, excursion 787.53 mV, tracking PG 312.333 mV, VG 467.916 mV, VC 335.064 mV, least DT 0.888875 V, DA 0.972691 V, DT2 0.949529 V, DA2 0.813538 V; final VREF 1.20087 V, node A 0.811574 V, start-up gate -1.36287E-05 V, drift 0 V, running 1
    supplystep: step 2, 2.5 to 3.3 V in 1 us: recovery 34.8183 us, excursion 652.748 mV, tracking PG 262.579 mV, VG 294.31 mV, VC 407.258 mV, least DT 0.977385 V, DA 1.15928 V, DT2 0.874802 V, DA2 1.15909 V; final VREF 1.20099 V, node A 0.811576 V, start-up gate 5.88782E-09 V, drift 0 V, running 1
    supplystep: step 3, 3.3 to 3.2 V in 10 us: recovery 13.0642 us, excursion 17.4869 mV, tracking PG 5.412 mV, VG 6.095 mV, VC 11.491 mV, least DT 1.15016 V, DA 1.15371 V, DT2 1.23327 V, DA2 1.15158 V; final VREF 1.20098 V, node A 0.811575 V, start-up gate 5.8585E-09 V, drift 0 V, running 1
    supplystep: step 4, 3.2 to 4 V in 1 us: recovery 34.5708 us, excursion 645.216 mV, tracking PG 261.134 mV, VG 287.272 mV, VC 449.429 mV, least DT 0.978258 V, DA 1.16084 V, DT2 0.879656 V, DA2 1.16077 V; final VREF 1.20104 V, node A 0.811576 V, start-up gate 6.44876E-09 V, drift 0 V, running 1
    supplystep: step 5, 4 to 3.2 V in 1 us: recovery 27.1895 us, excursion 730.805 mV, tracking PG 312.1 mV, VG 467.572 mV, VC 409.173 mV, least DT 0.938577 V, DA 0.97387 V, DT2 0.950171 V, DA2 0.814902 V; final VREF 1.20098 V, node A 0.811575 V, start-up gate 2.99469E-05 V, drift 0 V, running 1
    supplystep: step 6, 3.2 to 3.3 V in 10 us: recovery 13.1787 us, excursion 17.1876 mV, tracking PG 5.292 mV, VG 5.921 mV, VC 11.211 mV, least DT 1.14748 V, DA 1.1606 V, DT2 1.23114 V, DA2 1.15918 V; final VREF 1.20099 V, node A 0.811576 V, start-up gate 5.71324E-09 V, drift 0 V, running 1
    supplystep: step 7, 3.3 to 2.5 V in 100 us: recovery 12.822 us, excursion 13.1245 mV, tracking PG 3.941 mV, VG 4.86 mV, VC 0.629 mV, least DT 1.15049 V, DA 1.15515 V, DT2 1.23363 V, DA2 1.15344 V; final VREF 1.20087 V, node A 0.811574 V, start-up gate 5.33017E-09 V, drift 0 V, running 1
    supplystep: step 8, 2.5 to 3.3 V in 100 us: recovery 12.951 us, excursion 13.2925 mV, tracking PG 3.928 mV, VG 4.866 mV, VC 0.207 mV, least DT 1.1486 V, DA 1.15922 V, DT2 1.23189 V, DA2 1.15904 V; final VREF 1.20099 V, node A 0.811576 V, start-up gate 1.39838E-08 V, drift 0 V, running 1
    supplystep: step 9, 3.3 to 3.2 V in 10 us: recovery 13.064 us, excursion 17.4869 mV, tracking PG 5.412 mV, VG 6.095 mV, VC 11.491 mV, least DT 1.15016 V, DA 1.15371 V, DT2 1.23327 V, DA2 1.15158 V; final VREF 1.20098 V, node A 0.811575 V, start-up gate 1.37224E-08 V, drift 0 V, running 1
    supplystep: step 10, 3.2 to 4 V in 100 us: recovery 12.893 us, excursion 12.9077 mV, tracking PG 3.865 mV, VG 4.75 mV, VC 0.485 mV, least DT 1.14848 V, DA 1.16066 V, DT2 1.23155 V, DA2 1.16059 V; final VREF 1.20104 V, node A 0.811576 V, start-up gate 1.55872E-08 V, drift 0 V, running 1
    supplystep: step 11, 4 to 3.2 V in 100 us: recovery 12.866 us, excursion 13.066 mV, tracking PG 3.894 mV, VG 4.823 mV, VC 0.993 mV, least DT 1.15037 V, DA 1.15647 V, DT2 1.23328 V, DA2 1.15476 V; final VREF 1.20098 V, node A 0.811575 V, start-up gate 1.01365E-08 V, drift 0 V, running 1
    supplystep: 11 of 11 steps, 0 not running at the end of their hold, 0 measures without their event

## ff_hot_low_supply

`signoff sim benches/crossings/konref_crossings.toml dc --corner ff_hot_low_supply` (core and mirrors), ran, signoff exit 0 in 15 s:

    dc ff_hot_low_supply: vref_late=1.1997, vref_end=1.1997, a_end=0.51195, vref_v=1.1997
    row function_typical, met on the schematic: 1.19965 V (at least 1.18, at most 1.22) at ff_hot_low_supply
    row function_corners, met on the schematic: 1.19965 V (at least 1.16, at most 1.24) at ff_hot_low_supply

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=0` (A1 and A2), ran, signoff exit 0 in 141 s:

    loop ff_hot_low_supply sel=0.0 temp=-40 vdd=2.5: f_core=60027, phase_core=-123.53, f_vbe=1.2086e+05, phase_vbe=-110.85, pm_core_deg=56.47, pm_vbe_deg=69.151
    loop ff_hot_low_supply sel=0.0 temp=-40 vdd=4.0: f_core=60799, phase_core=-123.05, f_vbe=1.2374e+05, phase_vbe=-110.76, pm_core_deg=56.948, pm_vbe_deg=69.235
    loop ff_hot_low_supply sel=0.0 temp=125 vdd=2.5: f_core=49565, phase_core=-126.1, f_vbe=75677, phase_vbe=-120.94, pm_core_deg=53.898, pm_vbe_deg=59.06
    loop ff_hot_low_supply sel=0.0 temp=125 vdd=4.0: f_core=49982, phase_core=-125.87, f_vbe=76345, phase_vbe=-121.13, pm_core_deg=54.127, pm_vbe_deg=58.87
    row loop_core_margin, met on the schematic: 53.8976 deg (at least 45) at ff_hot_low_supply sel=0.0 temp=125 vdd=2.5; 4 values from 53.898 to 56.948
    row loop_vbe_margin, met on the schematic: 58.8701 deg (at least 45) at ff_hot_low_supply sel=0.0 temp=125 vdd=4.0; 4 values from 58.87 to 69.235

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_hot_low_supply --at sel=2` (A1 and A2), ran, signoff exit 0 in 164 s:

    loop ff_hot_low_supply sel=2.0 temp=-40 vdd=2.5: f_core=59902, phase_core=-123.45, f_vbe=74056, phase_vbe=-115.11, pm_core_deg=56.546, pm_vbe_deg=64.888
    loop ff_hot_low_supply sel=2.0 temp=-40 vdd=4.0: f_core=59665, phase_core=-122.92, f_vbe=72919, phase_vbe=-116.49, pm_core_deg=57.081, pm_vbe_deg=63.511
    loop ff_hot_low_supply sel=2.0 temp=125 vdd=2.5: f_core=49433, phase_core=-125.99, f_vbe=47669, phase_vbe=-123.37, pm_core_deg=54.014, pm_vbe_deg=56.629
    loop ff_hot_low_supply sel=2.0 temp=125 vdd=4.0: f_core=49838, phase_core=-125.75, f_vbe=46982, phase_vbe=-124.81, pm_core_deg=54.252, pm_vbe_deg=55.186
    row loop_core_margin, met on the schematic: 54.0135 deg (at least 45) at ff_hot_low_supply sel=2.0 temp=125 vdd=2.5; 4 values from 54.014 to 57.081
    row loop_vbe_margin, met on the schematic: 55.1859 deg (at least 45) at ff_hot_low_supply sel=2.0 temp=125 vdd=4.0; 4 values from 55.186 to 64.888

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ff_hot_low_supply` (A1 and A2), ran, signoff exit 0 in 121 s:

    psrr ff_hot_low_supply temp=-40 vdd=2.5: psrr_db=70.999
    psrr ff_hot_low_supply temp=-40 vdd=3.3: psrr_db=70.811
    psrr ff_hot_low_supply temp=-40 vdd=4.0: psrr_db=70.565
    psrr ff_hot_low_supply temp=27 vdd=2.5: psrr_db=68.845
    psrr ff_hot_low_supply temp=27 vdd=3.3: psrr_db=69.57
    psrr ff_hot_low_supply temp=27 vdd=4.0: psrr_db=69.475
    psrr ff_hot_low_supply temp=125 vdd=2.5: psrr_db=64.734
    psrr ff_hot_low_supply temp=125 vdd=3.3: psrr_db=64.769
    psrr ff_hot_low_supply temp=125 vdd=4.0: psrr_db=64.802
    row psrr_1khz, met on the schematic: 64.7345 dB (at least 50) at ff_hot_low_supply temp=125 vdd=2.5; 9 values from 64.734 to 70.999

`signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply` (start-up), ran, signoff exit 1 in 116 s:

    startup ff_hot_low_supply temp=-40 vdd=2.5: vref_before=1.0007e-07, kick_final=-0.0010227..-1.1001e-05, vref_final=1.1992, vref_late=1.1992, a_final=0.81061..0.81061, leak=1.5627e-08, t_enable=4.0305e-05, t_ramp=3.8313e-05, enable_us=35.305, leak_na=15.627, ramp_us=38.313
    startup ff_hot_low_supply temp=-40 vdd=3.3: vref_before=1.0275e-07, kick_final=-4.753e-06..0.0032964, vref_final=1.1992, vref_late=1.1992, a_final=0.81061..0.81061, leak=3.4869e-08, t_enable=4.2612e-05, t_ramp=3.8164e-05, enable_us=37.611, leak_na=34.869, ramp_us=38.164
    startup ff_hot_low_supply temp=-40 vdd=4.0: vref_before=1.091e-07, kick_final=0.0043796..0.0063028, vref_final=1.1993, vref_late=1.1993, a_final=0.81061..0.81061, leak=5.6539e-08, t_enable=4.5525e-05, t_ramp=6.3551e-05, enable_us=40.525, leak_na=56.539, ramp_us=63.55
    startup ff_hot_low_supply temp=27 vdd=2.5: vref_before=1.3323e-07, kick_final=5.2996e-06..0.00098978, vref_final=1.1993, vref_late=1.1993, a_final=0.69403..0.69403, leak=1.3006e-08, t_enable=3.7047e-05, t_ramp=4.6837e-05, enable_us=32.047, leak_na=13.006, ramp_us=46.837
    startup ff_hot_low_supply temp=27 vdd=3.3: vref_before=1.3604e-07, kick_final=-0.00060897..1.6798e-05, vref_final=1.1994, vref_late=1.1994, a_final=0.69403..0.69403, leak=2.7676e-08, t_enable=4.6315e-05, t_ramp=3.7966e-05, enable_us=41.315, leak_na=27.676, ramp_us=37.966
    startup ff_hot_low_supply temp=27 vdd=4.0: vref_before=1.4284e-07, kick_final=6.7661e-06..0.0033945, vref_final=1.1994, vref_late=1.1994, a_final=0.69403..0.69403, leak=4.4113e-08, t_enable=4.1871e-05, t_ramp=4.7534e-05, enable_us=36.871, leak_na=44.113, ramp_us=47.534
    startup ff_hot_low_supply temp=125 vdd=2.5: vref_before=3.272e-07, kick_final=8.8812e-08..0.00052575, vref_final=1.1997, vref_late=1.1997, a_final=0.51195..0.51195, leak=1.2373e-08, t_enable=4.9608e-05, t_ramp=5.0556e-05, enable_us=44.608, leak_na=12.373, ramp_us=50.556
    startup ff_hot_low_supply temp=125 vdd=3.3: vref_before=3.0206e-07, kick_final=-6.7921e-06..0.0015829, vref_final=1.1997, vref_late=1.1997, a_final=0.51195..0.51195, leak=2.4138e-08, t_enable=4.6965e-05, t_ramp=4.62e-05, enable_us=41.965, leak_na=24.138, ramp_us=46.2
    startup ff_hot_low_supply temp=125 vdd=4.0: vref_before=2.9541e-07, kick_final=-0.0052248..5.2732e-06, vref_final=1.1998, vref_late=1.1998, a_final=0.51195..0.51195, leak=3.7419e-08, t_enable=4.1247e-05, t_ramp=5.1074e-05, enable_us=36.247, leak_na=37.419, ramp_us=51.074
    row startup_enable, met on the schematic: 44.6077 us (at most 50) at ff_hot_low_supply temp=125 vdd=2.5; 9 values from 32.047 to 44.608
    row startup_ramp, missed on the schematic: 63.5505 us (at most 50) at ff_hot_low_supply temp=-40 vdd=4.0; 9 values from 37.966 to 63.55, 3 outside
    row startup_release, met on the schematic: 56.5388 nA (at most 100) at ff_hot_low_supply temp=-40 vdd=4.0; 9 values from 12.373 to 56.539
    startup: enable run, VREF 1.4284E-07 V before the enable and 1.19942 V at the end, drift 0 V, node A 0.694028 V, start-up gate 0.00339451 V
    startup: ramp run, VREF 1.19942 V at the end, drift 0 V, node A 0.694028 V, start-up gate 6.76614E-06 V
    startup: enable run, VREF 1.09098E-07 V before the enable and 1.19928 V at the end, drift 0 V, node A 0.810612 V, start-up gate 0.0063028 V
    startup: ramp run, VREF 1.19928 V at the end, drift 0 V, node A 0.810613 V, start-up gate 0.00437957 V
    startup: enable run, VREF 3.02063E-07 V before the enable and 1.19972 V at the end, drift 0 V, node A 0.51195 V, start-up gate 0.00158289 V
    startup: ramp run, VREF 1.19972 V at the end, drift 0 V, node A 0.51195 V, start-up gate -6.79211E-06 V
    startup: enable run, VREF 1.36037E-07 V before the enable and 1.19938 V at the end, drift 0 V, node A 0.694027 V, start-up gate -0.000608973 V
    startup: ramp run, VREF 1.19938 V at the end, drift 0 V, node A 0.694027 V, start-up gate 1.67982E-05 V
    startup: enable run, VREF 1.33227E-07 V before the enable and 1.19933 V at the end, drift 0 V, node A 0.694027 V, start-up gate 0.000989777 V
    startup: ramp run, VREF 1.19933 V at the end, drift 0 V, node A 0.694027 V, start-up gate 5.29957E-06 V
    startup: enable run, VREF 1.00074E-07 V before the enable and 1.19916 V at the end, drift 0 V, node A 0.810611 V, start-up gate -0.00102268 V
    startup: ramp run, VREF 1.19916 V at the end, drift 0 V, node A 0.810611 V, start-up gate -1.10011E-05 V
    startup: enable run, VREF 2.95409E-07 V before the enable and 1.19981 V at the end, drift 0 V, node A 0.511952 V, start-up gate -0.00522476 V
    startup: ramp run, VREF 1.19981 V at the end, drift 0 V, node A 0.511953 V, start-up gate 5.27322E-06 V
    startup: enable run, VREF 3.27196E-07 V before the enable and 1.19965 V at the end, drift 0 V, node A 0.511949 V, start-up gate 0.000525753 V
    startup: ramp run, VREF 1.19965 V at the end, drift 0 V, node A 0.511949 V, start-up gate 8.88124E-08 V
    startup: enable run, VREF 1.02753E-07 V before the enable and 1.19924 V at the end, drift 0 V, node A 0.81061 V, start-up gate 0.00329637 V
    startup: ramp run, VREF 1.19924 V at the end, drift 0 V, node A 0.810612 V, start-up gate -4.75299E-06 V

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=1` (test multiplexer), ran, signoff exit 0 in 65 s:

    testmode ff_hot_low_supply sel=1.0 temp=-40 vdd=2.5: vref_off=1.1992, vref_from_off=1.1992, vref_from_first=1.1992, vref_from_second=1.1992, a_least=0.80482, shift_mv=0.009
    testmode ff_hot_low_supply sel=1.0 temp=-40 vdd=4.0: vref_off=1.1993, vref_from_off=1.1993, vref_from_first=1.1993, vref_from_second=1.1993, a_least=0.80319, shift_mv=0.006
    testmode ff_hot_low_supply sel=1.0 temp=125 vdd=2.5: vref_off=1.1997, vref_from_off=1.1996, vref_from_first=1.1996, vref_from_second=1.1996, a_least=0.50694, shift_mv=0.039
    testmode ff_hot_low_supply sel=1.0 temp=125 vdd=4.0: vref_off=1.1998, vref_from_off=1.1998, vref_from_first=1.1998, vref_from_second=1.1998, a_least=0.50483, shift_mv=0.033
    row test_mode_shift, met on the schematic: 0.039 mV (at most 0.5) at ff_hot_low_supply sel=1.0 temp=125 vdd=2.5; 4 values from 0.006 to 0.039

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=2` (test multiplexer), ran, signoff exit 0 in 66 s:

    testmode ff_hot_low_supply sel=2.0 temp=-40 vdd=2.5: vref_off=1.1992, vref_from_off=1.1992, vref_from_first=1.1992, vref_from_second=1.1992, a_least=0.63359, shift_mv=0.002
    testmode ff_hot_low_supply sel=2.0 temp=-40 vdd=4.0: vref_off=1.1993, vref_from_off=1.1993, vref_from_first=1.1993, vref_from_second=1.1993, a_least=0.63397, shift_mv=0.002
    testmode ff_hot_low_supply sel=2.0 temp=125 vdd=2.5: vref_off=1.1997, vref_from_off=1.1997, vref_from_first=1.1997, vref_from_second=1.1997, a_least=0.4609, shift_mv=0.003
    testmode ff_hot_low_supply sel=2.0 temp=125 vdd=4.0: vref_off=1.1998, vref_from_off=1.1998, vref_from_first=1.1998, vref_from_second=1.1998, a_least=0.45904, shift_mv=0.001
    row test_mode_shift, met on the schematic: 0.003 mV (at most 0.5) at ff_hot_low_supply sel=2.0 temp=125 vdd=2.5; 4 values from 0.001 to 0.003

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_hot_low_supply --at sel=3` (test multiplexer), ran, signoff exit 0 in 57 s:

    testmode ff_hot_low_supply sel=3.0 temp=-40 vdd=2.5: vref_off=1.1992, vref_from_off=1.1992, vref_from_first=1.1992, vref_from_second=1.1992, a_least=0.76384, shift_mv=0.001
    testmode ff_hot_low_supply sel=3.0 temp=-40 vdd=4.0: vref_off=1.1993, vref_from_off=1.1993, vref_from_first=1.1993, vref_from_second=1.1993, a_least=0.7616, shift_mv=0.001
    testmode ff_hot_low_supply sel=3.0 temp=125 vdd=2.5: vref_off=1.1997, vref_from_off=1.1996, vref_from_first=1.1996, vref_from_second=1.1996, a_least=0.50798, shift_mv=0.008
    testmode ff_hot_low_supply sel=3.0 temp=125 vdd=4.0: vref_off=1.1998, vref_from_off=1.1998, vref_from_first=1.1998, vref_from_second=1.1998, a_least=0.50768, shift_mv=0.008
    row test_mode_shift, met on the schematic: 0.008 mV (at most 0.5) at ff_hot_low_supply sel=3.0 temp=125 vdd=2.5; 4 values from 0.001 to 0.008

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_hot_low_supply` (trim tree and logic), ran, signoff exit 0 in 116 s:

    trimrange ff_hot_low_supply temp=27: vref_end=1.1541..1.2417, vref_early=1.1541..1.2417, a_end=0.69205..0.69576, kick_end=-2.5004e-09..1.7587e-08, low_mv=45.415, high_mv=42.163, step_max_mv=2.857
    row trim_span_low, met on the schematic: 45.415 mV (at least 40) at ff_hot_low_supply temp=27
    row trim_span_high, met on the schematic: 42.163 mV (at least 40) at ff_hot_low_supply temp=27
    row trim_step, met on the schematic: 2.857 mV (at most 3) at ff_hot_low_supply temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ff_hot_low_supply` (power-down), ran, signoff exit 0 in 33 s:

    powerdown ff_hot_low_supply temp=125 vdd=2.5: vref_on=1.1997, a_on=0.51195, vref_off=7.2523e-07, a_off=2.4635e-07, idd=-4.1526e-09, ipd_na=4.1526, rails_mv=0.10956, idd_ua=0.0041526
    powerdown ff_hot_low_supply temp=125 vdd=3.3: vref_on=1.1998, a_on=0.51196, vref_off=5.8734e-07, a_off=7.8619e-07, idd=-7.8711e-09, ipd_na=7.8711, rails_mv=0.14402, idd_ua=0.0078711
    powerdown ff_hot_low_supply temp=125 vdd=4.0: vref_on=1.1998, a_on=0.51195, vref_off=5.5532e-07, a_off=4.6954e-07, idd=-4.0369e-09, ipd_na=4.0369, rails_mv=0.11627, idd_ua=0.0040369
    row powerdown_hot, met on the schematic: 7.8711 nA (at most 100) at ff_hot_low_supply temp=125 vdd=3.3; 3 values from 4.0369 to 7.8711

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 19 s:

    ramp_1ms ff_hot_low_supply: vref_final=1.1997, vref_late=1.1997, a_final=0.51195, kick_final=9.0548e-08, t_settle=0.0010152, supply_settle=2.4997, settle_us=1015.2, late_us=15.182, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 47 s:

    ramp_10ms ff_hot_low_supply: vref_final=1.1997, vref_late=1.1997, a_final=0.51195, kick_final=9.7787e-08, t_settle=0.008231, supply_settle=2.0574, settle_us=8231, late_us=0, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 19 s:

    dip ff_hot_low_supply: vref_before=1.1998, vref_early=1.1998, a_before=0.51195, vref_least=0.0075896, vref_final=1.1998, vref_late=1.1998, a_final=0.51195, kick_final=-5.6445e-07, t_back=0.00019715, recovery_us=46.15, shift_mv=0, vref_v=1.1998

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot_low_supply` (whole reference), ran, signoff exit 0 in 17 s:

    toggle ff_hot_low_supply: vref_before=1.1997, vref_early=1.1997, a_before=0.51195, vref_least=-0.00017386, vref_final=1.1997, vref_late=1.1997, a_final=0.51195, kick_final=0.00015826, t_back=0.00014876, enable_us=43.762, shift_mv=0, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml supplystep --corner ff_hot_low_supply` (whole reference), ran, signoff exit 1 in 82 s:

    supplystep ff_hot_low_supply: vref_final=1.1997..1.1998, vref_early=1.1997..1.1998, a_final=0.51195..0.51195, kick_final=8.9805e-08..1.1363e-07, excursion=0.017904..0.67059, error_after=0.017337..0.67059, t_last=0.00019706..0.0021123, pg_before=1.4007..1.4019, pg_after=1.4007..1.4019, pg_top=1.3999..1.6897, pg_bottom=1.0884..1.4028, vg_before=1.5213..1.5221, vg_after=1.5213..1.5221, vg_top=1.5205..1.9191, vg_bottom=1.0639..1.5229, vc_before=2.3502..2.852, vc_after=2.3502..2.852, vc_top=2.8222..3.2855, vc_bottom=2.2298..2.8035, dt_least=0.87536..1.0748, da_least=0.87887..1.0908, dt2_least=0.58894..0.97904, da2_least=0.74332..1.0907, recovery_us=43.839, excursion_mv=670.59, pg_track_mv=312.3, vg_track_mv=457.44, vc_track_mv=449.28
    row supply_step_recovery, missed on the schematic: 43.8394 us (at most 25) at ff_hot_low_supply
    row supply_step_excursion, missed on the schematic: 670.59 mV (at most 50) at ff_hot_low_supply
    supplystep: step 1, 3.3 to 2.5 V in 1 us: recovery 37.0618 us, excursion 661.298 mV, tracking PG 312.295 mV, VG 457.445 mV, VC 120.457 mV, least DT 0.875714 V, DA 0.878871 V, DT2 0.590385 V, DA2 0.743323 V; final VREF 1.19965 V, node A 0.511949 V, start-up gate 8.99371E-08 V, drift 0 V, running 1
    supplystep: step 2, 2.5 to 3.3 V in 1 us: recovery 43.8394 us, excursion 664.867 mV, tracking PG 287.736 mV, VG 396.995 mV, VC 187.054 mV, least DT 0.954308 V, DA 1.09008 V, DT2 0.63298 V, DA2 1.08996 V; final VREF 1.19972 V, node A 0.51195 V, start-up gate 9.83362E-08 V, drift 0 V, running 1
    supplystep: step 3, 3.3 to 3.2 V in 10 us: recovery 19.0224 us, excursion 26.2426 mV, tracking PG 7.033 mV, VG 10.73 mV, VC 0 mV, least DT 1.07431 V, DA 1.08004 V, DT2 0.978356 V, DA2 1.07647 V; final VREF 1.1997 V, node A 0.51195 V, start-up gate 9.70312E-08 V, drift 0 V, running 1
    supplystep: step 4, 3.2 to 4 V in 1 us: recovery 43.6826 us, excursion 670.59 mV, tracking PG 287.77 mV, VG 396.711 mV, VC 433.459 mV, least DT 0.9544 V, DA 1.0908 V, DT2 0.631426 V, DA2 1.0907 V; final VREF 1.19981 V, node A 0.511953 V, start-up gate 1.13392E-07 V, drift 0 V, running 1
    supplystep: step 5, 4 to 3.2 V in 1 us: recovery 37.0316 us, excursion 659.446 mV, tracking PG 311.446 mV, VG 457.133 mV, VC 449.279 mV, least DT 0.875361 V, DA 0.880299 V, DT2 0.588938 V, DA2 0.74492 V; final VREF 1.1997 V, node A 0.51195 V, start-up gate 9.71808E-08 V, drift 0 V, running 1
    supplystep: step 6, 3.2 to 3.3 V in 10 us: recovery 19.0997 us, excursion 25.8339 mV, tracking PG 6.935 mV, VG 10.481 mV, VC 1.772 mV, least DT 1.06963 V, DA 1.09065 V, DT2 0.972096 V, DA2 1.09055 V; final VREF 1.19972 V, node A 0.51195 V, start-up gate 9.86547E-08 V, drift 0 V, running 1
    supplystep: step 7, 3.3 to 2.5 V in 100 us: recovery 18.366 us, excursion 18.2004 mV, tracking PG 5.17 mV, VG 8.561 mV, VC 0 mV, least DT 1.07477 V, DA 1.08223 V, DT2 0.97904 V, DA2 1.07936 V; final VREF 1.19965 V, node A 0.511949 V, start-up gate 8.98049E-08 V, drift 0 V, running 1
    supplystep: step 8, 2.5 to 3.3 V in 100 us: recovery 18.419 us, excursion 18.0267 mV, tracking PG 5.123 mV, VG 8.389 mV, VC 0 mV, least DT 1.07193 V, DA 1.08992 V, DT2 0.974639 V, DA2 1.08981 V; final VREF 1.19972 V, node A 0.51195 V, start-up gate 9.86612E-08 V, drift 0 V, running 1
    supplystep: step 9, 3.3 to 3.2 V in 10 us: recovery 19.022 us, excursion 26.2426 mV, tracking PG 7.033 mV, VG 10.73 mV, VC 0 mV, least DT 1.07431 V, DA 1.08004 V, DT2 0.978356 V, DA2 1.07647 V; final VREF 1.1997 V, node A 0.51195 V, start-up gate 9.70311E-08 V, drift 0 V, running 1
    supplystep: step 10, 3.2 to 4 V in 100 us: recovery 18.35 us, excursion 17.9042 mV, tracking PG 5.121 mV, VG 8.383 mV, VC 0.687 mV, least DT 1.07178 V, DA 1.09065 V, DT2 0.97437 V, DA2 1.09055 V; final VREF 1.19981 V, node A 0.511953 V, start-up gate 1.13627E-07 V, drift 0 V, running 1
    supplystep: step 11, 4 to 3.2 V in 100 us: recovery 18.341 us, excursion 18.0476 mV, tracking PG 5.147 mV, VG 8.531 mV, VC 0 mV, least DT 1.07459 V, DA 1.08368 V, DT2 0.978757 V, DA2 1.08082 V; final VREF 1.1997 V, node A 0.51195 V, start-up gate 9.70047E-08 V, drift 0 V, running 1
    supplystep: 11 of 11 steps, 0 not running at the end of their hold, 0 measures without their event

## ss_hot

`signoff sim benches/crossings/konref_crossings.toml dc --corner ss_hot` (core and mirrors), ran, signoff exit 0 in 17 s:

    dc ss_hot: vref_late=1.2021, vref_end=1.2021, a_end=0.51308, vref_v=1.2021
    row function_typical, met on the schematic: 1.20206 V (at least 1.18, at most 1.22) at ss_hot
    row function_corners, met on the schematic: 1.20206 V (at least 1.16, at most 1.24) at ss_hot

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=0` (A1 and A2), ran, signoff exit 0 in 200 s:

    loop ss_hot sel=0.0 temp=-40 vdd=2.5: f_core=59054, phase_core=-124.93, f_vbe=1.1752e+05, phase_vbe=-111.4, pm_core_deg=55.071, pm_vbe_deg=68.598
    loop ss_hot sel=0.0 temp=-40 vdd=4.0: f_core=57544, phase_core=-124.31, f_vbe=1.2078e+05, phase_vbe=-111.23, pm_core_deg=55.693, pm_vbe_deg=68.771
    loop ss_hot sel=0.0 temp=125 vdd=2.5: f_core=49487, phase_core=-127.83, f_vbe=74203, phase_vbe=-121.3, pm_core_deg=52.166, pm_vbe_deg=58.697
    loop ss_hot sel=0.0 temp=125 vdd=4.0: f_core=49708, phase_core=-127.57, f_vbe=74870, phase_vbe=-121.47, pm_core_deg=52.429, pm_vbe_deg=58.532
    row loop_core_margin, met on the schematic: 52.1664 deg (at least 45) at ss_hot sel=0.0 temp=125 vdd=2.5; 4 values from 52.166 to 55.693
    row loop_vbe_margin, met on the schematic: 58.5318 deg (at least 45) at ss_hot sel=0.0 temp=125 vdd=4.0; 4 values from 58.532 to 68.771

`signoff sim benches/crossings/konref_crossings.toml loop --corner ss_hot --at sel=2` (A1 and A2), ran, signoff exit 0 in 113 s:

    loop ss_hot sel=2.0 temp=-40 vdd=2.5: f_core=58936, phase_core=-124.86, f_vbe=72969, phase_vbe=-115.32, pm_core_deg=55.142, pm_vbe_deg=64.681
    loop ss_hot sel=2.0 temp=-40 vdd=4.0: f_core=59374, phase_core=-124.33, f_vbe=71631, phase_vbe=-117.01, pm_core_deg=55.673, pm_vbe_deg=62.99
    loop ss_hot sel=2.0 temp=125 vdd=2.5: f_core=49362, phase_core=-127.72, f_vbe=47168, phase_vbe=-123.57, pm_core_deg=52.278, pm_vbe_deg=56.427
    loop ss_hot sel=2.0 temp=125 vdd=4.0: f_core=49569, phase_core=-127.45, f_vbe=46317, phase_vbe=-125.2, pm_core_deg=52.547, pm_vbe_deg=54.795
    row loop_core_margin, met on the schematic: 52.2783 deg (at least 45) at ss_hot sel=2.0 temp=125 vdd=2.5; 4 values from 52.278 to 55.673
    row loop_vbe_margin, met on the schematic: 54.7952 deg (at least 45) at ss_hot sel=2.0 temp=125 vdd=4.0; 4 values from 54.795 to 64.681

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ss_hot` (A1 and A2), ran, signoff exit 0 in 142 s:

    psrr ss_hot temp=-40 vdd=2.5: psrr_db=68.346
    psrr ss_hot temp=-40 vdd=3.3: psrr_db=70.775
    psrr ss_hot temp=-40 vdd=4.0: psrr_db=70.54
    psrr ss_hot temp=27 vdd=2.5: psrr_db=68.948
    psrr ss_hot temp=27 vdd=3.3: psrr_db=69.332
    psrr ss_hot temp=27 vdd=4.0: psrr_db=69.438
    psrr ss_hot temp=125 vdd=2.5: psrr_db=65.326
    psrr ss_hot temp=125 vdd=3.3: psrr_db=65.702
    psrr ss_hot temp=125 vdd=4.0: psrr_db=66.162
    row psrr_1khz, met on the schematic: 65.3255 dB (at least 50) at ss_hot temp=125 vdd=2.5; 9 values from 65.326 to 70.775

`signoff sim benches/crossings/konref_crossings.toml startup --corner ss_hot` (start-up), ran, signoff exit 1 in 119 s:

    startup ss_hot temp=-40 vdd=2.5: vref_before=1.2488e-07, kick_final=4.1952e-05..0.00071432, vref_final=1.2012..1.2012, vref_late=1.2012..1.2012, a_final=0.81179, leak=1.1886e-08, t_enable=3.6623e-05, t_ramp=4.9528e-05, enable_us=31.623, leak_na=11.886, ramp_us=49.528
    startup ss_hot temp=-40 vdd=3.3: vref_before=1.2499e-07, kick_final=-4.7822e-06..0.0050323, vref_final=1.2013, vref_late=1.2013, a_final=0.81179..0.81179, leak=2.7411e-08, t_enable=4.2687e-05, t_ramp=3.355e-05, enable_us=37.688, leak_na=27.411, ramp_us=33.55
    startup ss_hot temp=-40 vdd=4.0: vref_before=1.3091e-07, kick_final=7.1826e-06..0.0013806, vref_final=1.2013, vref_late=1.2013, a_final=0.81179..0.81179, leak=4.5127e-08, t_enable=4.9408e-05, t_ramp=5.0665e-05, enable_us=44.408, leak_na=45.127, ramp_us=50.665
    startup ss_hot temp=27 vdd=2.5: vref_before=1.6707e-07, kick_final=-0.00079208..-3.2505e-05, vref_final=1.2016, vref_late=1.2016, a_final=0.69516..0.69516, leak=9.9453e-09, t_enable=4.4476e-05, t_ramp=5.2281e-05, enable_us=39.476, leak_na=9.9453, ramp_us=52.281
    startup ss_hot temp=27 vdd=3.3: vref_before=1.67e-07, kick_final=-0.0032046..4.9793e-06, vref_final=1.2016, vref_late=1.2016, a_final=0.69516..0.69516, leak=2.1818e-08, t_enable=4.9032e-05, t_ramp=4.1379e-05, enable_us=44.032, leak_na=21.818, ramp_us=41.379
    startup ss_hot temp=27 vdd=4.0: vref_before=1.7321e-07, kick_final=-0.00052143..3.2952e-05, vref_final=1.2017, vref_late=1.2017, a_final=0.69516..0.69516, leak=3.527e-08, t_enable=4.8542e-05, t_ramp=4.6263e-05, enable_us=43.542, leak_na=35.27, ramp_us=46.263
    startup ss_hot temp=125 vdd=2.5: vref_before=3.9349e-07, kick_final=1.2224e-05..0.00042295, vref_final=1.2019, vref_late=1.2019, a_final=0.51308..0.51308, leak=8.7882e-09, t_enable=5.4541e-05, t_ramp=6.1301e-05, enable_us=49.541, leak_na=8.7882, ramp_us=61.301
    startup ss_hot temp=125 vdd=3.3: vref_before=3.5916e-07, kick_final=-0.00086329..4.631e-06, vref_final=1.2019, vref_late=1.2019, a_final=0.51308..0.51308, leak=1.7984e-08, t_enable=4.9097e-05, t_ramp=4.7995e-05, enable_us=44.097, leak_na=17.984, ramp_us=47.995
    startup ss_hot temp=125 vdd=4.0: vref_before=3.4869e-07, kick_final=-0.004334..4.8974e-06, vref_final=1.2019, vref_late=1.2019, a_final=0.51308..0.51308, leak=2.8366e-08, t_enable=5.0214e-05, t_ramp=5.1321e-05, enable_us=45.214, leak_na=28.366, ramp_us=51.321
    row startup_enable, met on the schematic: 49.541 us (at most 50) at ss_hot temp=125 vdd=2.5; 9 values from 31.623 to 49.541
    row startup_ramp, missed on the schematic: 61.3011 us (at most 50) at ss_hot temp=125 vdd=2.5; 9 values from 33.55 to 61.301, 4 outside
    row startup_release, met on the schematic: 45.1268 nA (at most 100) at ss_hot temp=-40 vdd=4.0; 9 values from 8.7882 to 45.127
    startup: enable run, VREF 3.48687E-07 V before the enable and 1.20193 V at the end, drift 0 V, node A 0.513076 V, start-up gate -0.00433396 V
    startup: ramp run, VREF 1.20193 V at the end, drift 0 V, node A 0.513077 V, start-up gate 4.89743E-06 V
    startup: enable run, VREF 1.30912E-07 V before the enable and 1.20132 V at the end, drift 0 V, node A 0.811788 V, start-up gate 0.00138056 V
    startup: ramp run, VREF 1.20132 V at the end, drift 0 V, node A 0.811788 V, start-up gate 7.18264E-06 V
    startup: enable run, VREF 3.93491E-07 V before the enable and 1.20186 V at the end, drift 0 V, node A 0.513077 V, start-up gate 0.000422952 V
    startup: ramp run, VREF 1.20186 V at the end, drift 0 V, node A 0.513076 V, start-up gate 1.22241E-05 V
    startup: enable run, VREF 1.67074E-07 V before the enable and 1.20158 V at the end, drift 0 V, node A 0.695163 V, start-up gate -0.000792084 V
    startup: ramp run, VREF 1.20158 V at the end, drift 0 V, node A 0.695163 V, start-up gate -3.25048E-05 V
    startup: enable run, VREF 1.67004E-07 V before the enable and 1.20161 V at the end, drift 0 V, node A 0.695164 V, start-up gate -0.00320462 V
    startup: ramp run, VREF 1.20161 V at the end, drift 0 V, node A 0.695164 V, start-up gate 4.97932E-06 V
    startup: enable run, VREF 1.24985E-07 V before the enable and 1.20128 V at the end, drift 0 V, node A 0.811788 V, start-up gate 0.00503225 V
    startup: ramp run, VREF 1.20128 V at the end, drift 0 V, node A 0.811787 V, start-up gate -4.78221E-06 V
    startup: enable run, VREF 1.24882E-07 V before the enable and 1.20119 V at the end, drift 0 V, node A 0.811787 V, start-up gate 0.000714324 V
    startup: ramp run, VREF 1.20119 V at the end, drift 0 V, node A 0.811787 V, start-up gate 4.19522E-05 V
    startup: enable run, VREF 3.59163E-07 V before the enable and 1.20186 V at the end, drift 0 V, node A 0.513077 V, start-up gate -0.000863288 V
    startup: ramp run, VREF 1.20186 V at the end, drift 0 V, node A 0.513076 V, start-up gate 4.63104E-06 V
    startup: enable run, VREF 1.73209E-07 V before the enable and 1.20165 V at the end, drift 0 V, node A 0.695163 V, start-up gate -0.000521426 V
    startup: ramp run, VREF 1.20165 V at the end, drift 0 V, node A 0.695164 V, start-up gate 3.29516E-05 V

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=1` (test multiplexer), ran, signoff exit 0 in 63 s:

    testmode ss_hot sel=1.0 temp=-40 vdd=2.5: vref_off=1.2012, vref_from_off=1.2012, vref_from_first=1.2012, vref_from_second=1.2012, a_least=0.80637, shift_mv=0.008
    testmode ss_hot sel=1.0 temp=-40 vdd=4.0: vref_off=1.2013, vref_from_off=1.2013, vref_from_first=1.2013, vref_from_second=1.2013, a_least=0.80454, shift_mv=0.005
    testmode ss_hot sel=1.0 temp=125 vdd=2.5: vref_off=1.2019, vref_from_off=1.2018, vref_from_first=1.2018, vref_from_second=1.2019, a_least=0.50867, shift_mv=0.026
    testmode ss_hot sel=1.0 temp=125 vdd=4.0: vref_off=1.2021, vref_from_off=1.202, vref_from_first=1.202, vref_from_second=1.202, a_least=0.50607, shift_mv=0.022
    row test_mode_shift, met on the schematic: 0.026 mV (at most 0.5) at ss_hot sel=1.0 temp=125 vdd=2.5; 4 values from 0.005 to 0.026

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=2` (test multiplexer), ran, signoff exit 0 in 45 s:

    testmode ss_hot sel=2.0 temp=-40 vdd=2.5: vref_off=1.2012, vref_from_off=1.2012, vref_from_first=1.2012, vref_from_second=1.2012, a_least=0.63282, shift_mv=0.001
    testmode ss_hot sel=2.0 temp=-40 vdd=4.0: vref_off=1.2013, vref_from_off=1.2013, vref_from_first=1.2013, vref_from_second=1.2013, a_least=0.63298, shift_mv=0.002
    testmode ss_hot sel=2.0 temp=125 vdd=2.5: vref_off=1.2019, vref_from_off=1.2019, vref_from_first=1.2019, vref_from_second=1.2019, a_least=0.46047, shift_mv=0.004
    testmode ss_hot sel=2.0 temp=125 vdd=4.0: vref_off=1.2021, vref_from_off=1.2021, vref_from_first=1.2021, vref_from_second=1.2021, a_least=0.45802, shift_mv=0.004
    row test_mode_shift, met on the schematic: 0.004 mV (at most 0.5) at ss_hot sel=2.0 temp=125 vdd=2.5; 4 values from 0.001 to 0.004

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ss_hot --at sel=3` (test multiplexer), ran, signoff exit 0 in 55 s:

    testmode ss_hot sel=3.0 temp=-40 vdd=2.5: vref_off=1.2012, vref_from_off=1.2012, vref_from_first=1.2012, vref_from_second=1.2012, a_least=0.76577, shift_mv=0.001
    testmode ss_hot sel=3.0 temp=-40 vdd=4.0: vref_off=1.2013, vref_from_off=1.2013, vref_from_first=1.2013, vref_from_second=1.2013, a_least=0.76367, shift_mv=0.001
    testmode ss_hot sel=3.0 temp=125 vdd=2.5: vref_off=1.2019, vref_from_off=1.2019, vref_from_first=1.2019, vref_from_second=1.2019, a_least=0.50924, shift_mv=0.004
    testmode ss_hot sel=3.0 temp=125 vdd=4.0: vref_off=1.2021, vref_from_off=1.2021, vref_from_first=1.2021, vref_from_second=1.2021, a_least=0.50886, shift_mv=0.004
    row test_mode_shift, met on the schematic: 0.004 mV (at most 0.5) at ss_hot sel=3.0 temp=125 vdd=2.5; 4 values from 0.001 to 0.004

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ss_hot` (trim tree and logic), ran, signoff exit 0 in 101 s:

    trimrange ss_hot temp=27: vref_end=1.1562..1.2439, vref_early=1.1562..1.2439, a_end=0.69318..0.6969, kick_end=-2.1644e-08..2.9495e-08, low_mv=45.5, high_mv=42.266, step_max_mv=2.862
    row trim_span_low, met on the schematic: 45.5 mV (at least 40) at ss_hot temp=27
    row trim_span_high, met on the schematic: 42.266 mV (at least 40) at ss_hot temp=27
    row trim_step, met on the schematic: 2.862 mV (at most 3) at ss_hot temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ss_hot` (power-down), ran, signoff exit 0 in 31 s:

    powerdown ss_hot temp=125 vdd=2.5: vref_on=1.2019, a_on=0.51308, vref_off=6.0022e-07, a_off=4.9465e-07, idd=-3.5175e-09, ipd_na=3.5175, rails_mv=0.11135, idd_ua=0.0035175
    powerdown ss_hot temp=125 vdd=3.3: vref_on=1.2019, a_on=0.51308, vref_off=4.8874e-07, a_off=2.5253e-07, idd=-3.173e-09, ipd_na=3.173, rails_mv=0.020646, idd_ua=0.003173
    powerdown ss_hot temp=125 vdd=4.0: vref_on=1.202, a_on=0.51308, vref_off=5.3876e-07, a_off=6.1173e-07, idd=-7.7475e-09, ipd_na=7.7475, rails_mv=0.17488, idd_ua=0.0077475
    row powerdown_hot, met on the schematic: 7.74746 nA (at most 100) at ss_hot temp=125 vdd=4.0; 3 values from 3.173 to 7.7475

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_hot` (whole reference), ran, signoff exit 0 in 18 s:

    ramp_1ms ss_hot: vref_final=1.2019, vref_late=1.2019, a_final=0.51308, kick_final=4.5742e-08, t_settle=0.0010171, supply_settle=3.9997, settle_us=1017.1, late_us=17.116, vref_v=1.2019

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_hot` (whole reference), ran, signoff exit 0 in 25 s:

    ramp_10ms ss_hot: vref_final=1.2019, vref_late=1.2019, a_final=0.51308, kick_final=4.7724e-08, t_settle=0.0051726, supply_settle=2.0687, settle_us=5172.6, late_us=0, vref_v=1.2019

`signoff sim benches/crossings/konref_crossings.toml dip --corner ss_hot` (whole reference), ran, signoff exit 0 in 20 s:

    dip ss_hot: vref_before=1.2021, vref_early=1.2021, a_before=0.51308, vref_least=0.00018169, vref_final=1.2021, vref_late=1.2021, a_final=0.51308, kick_final=3.9504e-06, t_back=0.00020753, recovery_us=56.527, shift_mv=0.001, vref_v=1.2021

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_hot` (whole reference), ran, signoff exit 0 in 15 s:

    toggle ss_hot: vref_before=1.2021, vref_early=1.2021, a_before=0.51308, vref_least=-0.00028417, vref_final=1.2021, vref_late=1.2021, a_final=0.51308, kick_final=0.00056937, t_back=0.00014862, enable_us=43.616, shift_mv=0.001, vref_v=1.2021

`signoff sim benches/crossings/konref_crossings.toml supplystep --corner ss_hot` (whole reference), ran, signoff exit 1 in 76 s:

    supplystep ss_hot: vref_final=1.2019..1.2019, vref_early=1.2019..1.2019, a_final=0.51308..0.51308, kick_final=1.2326e-08..4.5734e-08, excursion=0.01796..0.66675, error_after=0.017501..0.66675, t_last=0.0002038..0.0021124, pg_before=1.4962..1.4979, pg_after=1.4962..1.4979, pg_top=1.4956..1.7909, pg_bottom=1.182..1.4988, vg_before=1.6192..1.6203, vg_after=1.6192..1.6203, vg_top=1.6185..2.0195, vg_bottom=1.1604..1.6211, vc_before=2.3761..3.0377, vc_after=2.3761..3.0377, vc_top=2.9495..3.4371, vc_bottom=2.2936..2.9054, dt_least=0.9163..1.117, da_least=0.91678..1.1307, dt2_least=0.58233..1.0244, da2_least=0.7845..1.1306, recovery_us=44.44, excursion_mv=666.75, pg_track_mv=314.35, vg_track_mv=458.92, vc_track_mv=399.33
    row supply_step_recovery, missed on the schematic: 44.4398 us (at most 25) at ss_hot
    row supply_step_excursion, missed on the schematic: 666.745 mV (at most 50) at ss_hot
    supplystep: step 1, 3.3 to 2.5 V in 1 us: recovery 43.7974 us, excursion 655.428 mV, tracking PG 314.346 mV, VG 458.924 mV, VC 82.469 mV, least DT 0.917001 V, DA 0.916776 V, DT2 0.638796 V, DA2 0.784499 V; final VREF 1.20186 V, node A 0.513076 V, start-up gate 1.23263E-08 V, drift 0 V, running 1
    supplystep: step 2, 2.5 to 3.3 V in 1 us: recovery 44.4398 us, excursion 662.156 mV, tracking PG 292.939 mV, VG 399.167 mV, VC 109.097 mV, least DT 0.981104 V, DA 1.13012 V, DT2 0.584128 V, DA2 1.12999 V; final VREF 1.20186 V, node A 0.513076 V, start-up gate 4.19963E-08 V, drift 0 V, running 1
    supplystep: step 3, 3.3 to 3.2 V in 10 us: recovery 19.0387 us, excursion 26.8192 mV, tracking PG 7.33 mV, VG 11.055 mV, VC 0 mV, least DT 1.11653 V, DA 1.11974 V, DT2 1.02371 V, DA2 1.11624 V; final VREF 1.20186 V, node A 0.513076 V, start-up gate 4.20288E-08 V, drift 0 V, running 1
    supplystep: step 4, 3.2 to 4 V in 1 us: recovery 44.2681 us, excursion 666.745 mV, tracking PG 292.696 mV, VG 398.781 mV, VC 399.332 mV, least DT 0.980761 V, DA 1.1307 V, DT2 0.582329 V, DA2 1.1306 V; final VREF 1.20193 V, node A 0.513077 V, start-up gate 4.54833E-08 V, drift 0 V, running 1
    supplystep: step 5, 4 to 3.2 V in 1 us: recovery 44.1481 us, excursion 653.677 mV, tracking PG 313.435 mV, VG 458.737 mV, VC 367.203 mV, least DT 0.916296 V, DA 0.917973 V, DT2 0.636994 V, DA2 0.786028 V; final VREF 1.20186 V, node A 0.513076 V, start-up gate 4.15969E-08 V, drift 0 V, running 1
    supplystep: step 6, 3.2 to 3.3 V in 10 us: recovery 19.1248 us, excursion 26.3865 mV, tracking PG 7.225 mV, VG 10.792 mV, VC 0 mV, least DT 1.11164 V, DA 1.13055 V, DT2 1.01723 V, DA2 1.13045 V; final VREF 1.20186 V, node A 0.513076 V, start-up gate 4.23147E-08 V, drift 0 V, running 1
    supplystep: step 7, 3.3 to 2.5 V in 100 us: recovery 18.357 us, excursion 18.2812 mV, tracking PG 5.269 mV, VG 8.719 mV, VC 0 mV, least DT 1.11699 V, DA 1.12195 V, DT2 1.02439 V, DA2 1.11914 V; final VREF 1.20186 V, node A 0.513076 V, start-up gate 4.16837E-08 V, drift 0 V, running 1
    supplystep: step 8, 2.5 to 3.3 V in 100 us: recovery 18.498 us, excursion 18.1233 mV, tracking PG 5.232 mV, VG 8.56 mV, VC 0 mV, least DT 1.11408 V, DA 1.12996 V, DT2 1.01989 V, DA2 1.12984 V; final VREF 1.20186 V, node A 0.513076 V, start-up gate 4.23294E-08 V, drift 0 V, running 1
    supplystep: step 9, 3.3 to 3.2 V in 10 us: recovery 19.039 us, excursion 26.8192 mV, tracking PG 7.33 mV, VG 11.055 mV, VC 0 mV, least DT 1.11653 V, DA 1.11974 V, DT2 1.02371 V, DA2 1.11624 V; final VREF 1.20186 V, node A 0.513076 V, start-up gate 4.20285E-08 V, drift 0 V, running 1
    supplystep: step 10, 3.2 to 4 V in 100 us: recovery 18.411 us, excursion 17.9601 mV, tracking PG 5.216 mV, VG 8.538 mV, VC 0.461 mV, least DT 1.11388 V, DA 1.13055 V, DT2 1.0196 V, DA2 1.13045 V; final VREF 1.20193 V, node A 0.513077 V, start-up gate 4.57339E-08 V, drift 0 V, running 1
    supplystep: step 11, 4 to 3.2 V in 100 us: recovery 18.412 us, excursion 18.1055 mV, tracking PG 5.248 mV, VG 8.694 mV, VC 0 mV, least DT 1.11676 V, DA 1.12328 V, DT2 1.02407 V, DA2 1.12048 V; final VREF 1.20186 V, node A 0.513076 V, start-up gate 4.19658E-08 V, drift 0 V, running 1
    supplystep: 11 of 11 steps, 0 not running at the end of their hold, 0 measures without their event

## ff_cold_high_rc

`signoff sim benches/crossings/konref_crossings.toml dc --corner ff_cold_high_rc` (core and mirrors), ran, signoff exit 0 in 15 s:

    dc ff_cold_high_rc: vref_late=1.1997, vref_end=1.1997, a_end=0.81093, vref_v=1.1997
    row function_typical, met on the schematic: 1.19974 V (at least 1.18, at most 1.22) at ff_cold_high_rc
    row function_corners, met on the schematic: 1.19974 V (at least 1.16, at most 1.24) at ff_cold_high_rc

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=0` (A1 and A2), ran, signoff exit 0 in 133 s:

    loop ff_cold_high_rc sel=0.0 temp=-40 vdd=2.5: f_core=52803, phase_core=-119.69, f_vbe=1.0668e+05, phase_vbe=-106.92, pm_core_deg=60.306, pm_vbe_deg=73.077
    loop ff_cold_high_rc sel=0.0 temp=-40 vdd=4.0: f_core=54182, phase_core=-119.22, f_vbe=1.0941e+05, phase_vbe=-106.8, pm_core_deg=60.778, pm_vbe_deg=73.2
    loop ff_cold_high_rc sel=0.0 temp=125 vdd=2.5: f_core=44444, phase_core=-122.37, f_vbe=65978, phase_vbe=-117.89, pm_core_deg=57.628, pm_vbe_deg=62.109
    loop ff_cold_high_rc sel=0.0 temp=125 vdd=4.0: f_core=44939, phase_core=-122.1, f_vbe=66674, phase_vbe=-118.03, pm_core_deg=57.901, pm_vbe_deg=61.97
    row loop_core_margin, met on the schematic: 57.6277 deg (at least 45) at ff_cold_high_rc sel=0.0 temp=125 vdd=2.5; 4 values from 57.628 to 60.778
    row loop_vbe_margin, met on the schematic: 61.9697 deg (at least 45) at ff_cold_high_rc sel=0.0 temp=125 vdd=4.0; 4 values from 61.97 to 73.2

`signoff sim benches/crossings/konref_crossings.toml loop --corner ff_cold_high_rc --at sel=2` (A1 and A2), ran, signoff exit 0 in 86 s:

    loop ff_cold_high_rc sel=2.0 temp=-40 vdd=2.5: f_core=53207, phase_core=-119.66, f_vbe=64007, phase_vbe=-112.82, pm_core_deg=60.344, pm_vbe_deg=67.181
    loop ff_cold_high_rc sel=2.0 temp=-40 vdd=4.0: f_core=54060, phase_core=-119.13, f_vbe=63286, phase_vbe=-114.12, pm_core_deg=60.872, pm_vbe_deg=65.879
    loop ff_cold_high_rc sel=2.0 temp=125 vdd=2.5: f_core=44329, phase_core=-122.24, f_vbe=41103, phase_vbe=-121.79, pm_core_deg=57.76, pm_vbe_deg=58.206
    loop ff_cold_high_rc sel=2.0 temp=125 vdd=4.0: f_core=44774, phase_core=-121.96, f_vbe=40625, phase_vbe=-123.12, pm_core_deg=58.043, pm_vbe_deg=56.876
    row loop_core_margin, met on the schematic: 57.7596 deg (at least 45) at ff_cold_high_rc sel=2.0 temp=125 vdd=2.5; 4 values from 57.76 to 60.872
    row loop_vbe_margin, met on the schematic: 56.876 deg (at least 45) at ff_cold_high_rc sel=2.0 temp=125 vdd=4.0; 4 values from 56.876 to 67.181

`signoff sim benches/crossings/konref_crossings.toml psrr --corner ff_cold_high_rc` (A1 and A2), ran, signoff exit 0 in 105 s:

    psrr ff_cold_high_rc temp=-40 vdd=2.5: psrr_db=67.875
    psrr ff_cold_high_rc temp=-40 vdd=3.3: psrr_db=67.412
    psrr ff_cold_high_rc temp=-40 vdd=4.0: psrr_db=67.222
    psrr ff_cold_high_rc temp=27 vdd=2.5: psrr_db=65.734
    psrr ff_cold_high_rc temp=27 vdd=3.3: psrr_db=66.284
    psrr ff_cold_high_rc temp=27 vdd=4.0: psrr_db=66.231
    psrr ff_cold_high_rc temp=125 vdd=2.5: psrr_db=62.814
    psrr ff_cold_high_rc temp=125 vdd=3.3: psrr_db=63.023
    psrr ff_cold_high_rc temp=125 vdd=4.0: psrr_db=63.004
    row psrr_1khz, met on the schematic: 62.8137 dB (at least 50) at ff_cold_high_rc temp=125 vdd=2.5; 9 values from 62.814 to 67.875

`signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc` (start-up), ran, signoff exit 1 in 115 s:

    startup ff_cold_high_rc temp=-40 vdd=2.5: vref_before=1.0073e-07, kick_final=-0.00094072..-4.8174e-05, vref_final=1.1996, vref_late=1.1996, a_final=0.81093..0.81093, leak=1.5628e-08, t_enable=4.1622e-05, t_ramp=4.6764e-05, enable_us=36.622, leak_na=15.628, ramp_us=46.764
    startup ff_cold_high_rc temp=-40 vdd=3.3: vref_before=1.0327e-07, kick_final=-0.0019756..3.8735e-06, vref_final=1.1997, vref_late=1.1997, a_final=0.81093..0.81093, leak=3.4867e-08, t_enable=4.9245e-05, t_ramp=4.4071e-05, enable_us=44.245, leak_na=34.867, ramp_us=44.072
    startup ff_cold_high_rc temp=-40 vdd=4.0: vref_before=1.0958e-07, kick_final=1.0135e-05..0.0023094, vref_final=1.1997, vref_late=1.1997, a_final=0.81093..0.81093, leak=5.6534e-08, t_enable=4.7458e-05, t_ramp=5.7989e-05, enable_us=42.458, leak_na=56.534, ramp_us=57.989
    startup ff_cold_high_rc temp=27 vdd=2.5: vref_before=1.3436e-07, kick_final=-0.00086049..8.7571e-06, vref_final=1.1997, vref_late=1.1997, a_final=0.69443..0.69443, leak=1.3008e-08, t_enable=4.1694e-05, t_ramp=4.2229e-05, enable_us=36.694, leak_na=13.008, ramp_us=42.229
    startup ff_cold_high_rc temp=27 vdd=3.3: vref_before=1.3693e-07, kick_final=7.8886e-06..0.0014319, vref_final=1.1998, vref_late=1.1998, a_final=0.69443..0.69443, leak=2.7683e-08, t_enable=4.63e-05, t_ramp=4.0173e-05, enable_us=41.3, leak_na=27.683, ramp_us=40.173
    startup ff_cold_high_rc temp=27 vdd=4.0: vref_before=1.4365e-07, kick_final=-7.454e-06..0.0067932, vref_final=1.1998, vref_late=1.1998, a_final=0.69443..0.69443, leak=4.4117e-08, t_enable=4.8826e-05, t_ramp=4.7103e-05, enable_us=43.826, leak_na=44.117, ramp_us=47.103
    startup ff_cold_high_rc temp=125 vdd=2.5: vref_before=3.3089e-07, kick_final=-0.00049062..2.6804e-06, vref_final=1.1997, vref_late=1.1997, a_final=0.51248..0.51248, leak=1.24e-08, t_enable=5.3216e-05, t_ramp=5.8202e-05, enable_us=48.216, leak_na=12.4, ramp_us=58.202
    startup ff_cold_high_rc temp=125 vdd=3.3: vref_before=3.0471e-07, kick_final=-6.4613e-06..0.0014413, vref_final=1.1997, vref_late=1.1997, a_final=0.51247..0.51248, leak=2.4187e-08, t_enable=4.4863e-05, t_ramp=4.6031e-05, enable_us=39.863, leak_na=24.187, ramp_us=46.031
    startup ff_cold_high_rc temp=125 vdd=4.0: vref_before=2.9763e-07, kick_final=1.1815e-07..0.0019093, vref_final=1.1998, vref_late=1.1998, a_final=0.51248..0.51248, leak=3.7522e-08, t_enable=4.3614e-05, t_ramp=6.2352e-05, enable_us=38.614, leak_na=37.522, ramp_us=62.352
    row startup_enable, met on the schematic: 48.2164 us (at most 50) at ff_cold_high_rc temp=125 vdd=2.5; 9 values from 36.622 to 48.216
    row startup_ramp, missed on the schematic: 62.3524 us (at most 50) at ff_cold_high_rc temp=125 vdd=4.0; 9 values from 40.173 to 62.352, 3 outside
    row startup_release, met on the schematic: 56.5339 nA (at most 100) at ff_cold_high_rc temp=-40 vdd=4.0; 9 values from 12.4 to 56.534
    startup: enable run, VREF 1.03274E-07 V before the enable and 1.1997 V at the end, drift 0 V, node A 0.810925 V, start-up gate -0.00197561 V
    startup: ramp run, VREF 1.1997 V at the end, drift 0 V, node A 0.810927 V, start-up gate 3.87346E-06 V
    startup: enable run, VREF 1.09581E-07 V before the enable and 1.19974 V at the end, drift 0 V, node A 0.810927 V, start-up gate 0.00230945 V
    startup: ramp run, VREF 1.19974 V at the end, drift 0 V, node A 0.810928 V, start-up gate 1.01351E-05 V
    startup: enable run, VREF 3.04714E-07 V before the enable and 1.19971 V at the end, drift 0 V, node A 0.512474 V, start-up gate 0.00144126 V
    startup: ramp run, VREF 1.19971 V at the end, drift 0 V, node A 0.512476 V, start-up gate -6.46132E-06 V
    startup: enable run, VREF 2.97631E-07 V before the enable and 1.19978 V at the end, drift 0 V, node A 0.512478 V, start-up gate 0.00190934 V
    startup: ramp run, VREF 1.19978 V at the end, drift 0 V, node A 0.512478 V, start-up gate 1.18145E-07 V
    startup: enable run, VREF 1.34356E-07 V before the enable and 1.19971 V at the end, drift 0 V, node A 0.694432 V, start-up gate -0.00086049 V
    startup: ramp run, VREF 1.19971 V at the end, drift 0 V, node A 0.694433 V, start-up gate 8.75711E-06 V
    startup: enable run, VREF 1.00727E-07 V before the enable and 1.19963 V at the end, drift 0 V, node A 0.810927 V, start-up gate -0.000940725 V
    startup: ramp run, VREF 1.19963 V at the end, drift 0 V, node A 0.810927 V, start-up gate -4.81744E-05 V
    startup: enable run, VREF 3.30891E-07 V before the enable and 1.19966 V at the end, drift 0 V, node A 0.512475 V, start-up gate -0.000490622 V
    startup: ramp run, VREF 1.19966 V at the end, drift 0 V, node A 0.512476 V, start-up gate 2.6804E-06 V
    startup: enable run, VREF 1.43646E-07 V before the enable and 1.19979 V at the end, drift 0 V, node A 0.694435 V, start-up gate 0.00679322 V
    startup: ramp run, VREF 1.19979 V at the end, drift 0 V, node A 0.694433 V, start-up gate -7.454E-06 V
    startup: enable run, VREF 1.36926E-07 V before the enable and 1.19976 V at the end, drift 0 V, node A 0.694431 V, start-up gate 0.0014319 V
    startup: ramp run, VREF 1.19976 V at the end, drift 0 V, node A 0.694433 V, start-up gate 7.88863E-06 V

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=1` (test multiplexer), ran, signoff exit 0 in 71 s:

    testmode ff_cold_high_rc sel=1.0 temp=-40 vdd=2.5: vref_off=1.1996, vref_from_off=1.1996, vref_from_first=1.1996, vref_from_second=1.1996, a_least=0.80472, shift_mv=0.036
    testmode ff_cold_high_rc sel=1.0 temp=-40 vdd=4.0: vref_off=1.1997, vref_from_off=1.1997, vref_from_first=1.1997, vref_from_second=1.1997, a_least=0.80312, shift_mv=0.03
    testmode ff_cold_high_rc sel=1.0 temp=125 vdd=2.5: vref_off=1.1997, vref_from_off=1.1995, vref_from_first=1.1996, vref_from_second=1.1996, a_least=0.50665, shift_mv=0.107
    testmode ff_cold_high_rc sel=1.0 temp=125 vdd=4.0: vref_off=1.1998, vref_from_off=1.1997, vref_from_first=1.1997, vref_from_second=1.1997, a_least=0.50499, shift_mv=0.09
    row test_mode_shift, met on the schematic: 0.107 mV (at most 0.5) at ff_cold_high_rc sel=1.0 temp=125 vdd=2.5; 4 values from 0.03 to 0.107

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=2` (test multiplexer), ran, signoff exit 0 in 64 s:

    testmode ff_cold_high_rc sel=2.0 temp=-40 vdd=2.5: vref_off=1.1996, vref_from_off=1.1996, vref_from_first=1.1996, vref_from_second=1.1996, a_least=0.63246, shift_mv=0.001
    testmode ff_cold_high_rc sel=2.0 temp=-40 vdd=4.0: vref_off=1.1997, vref_from_off=1.1997, vref_from_first=1.1997, vref_from_second=1.1997, a_least=0.62999, shift_mv=0.003
    testmode ff_cold_high_rc sel=2.0 temp=125 vdd=2.5: vref_off=1.1997, vref_from_off=1.1997, vref_from_first=1.1997, vref_from_second=1.1997, a_least=0.45916, shift_mv=0.003
    testmode ff_cold_high_rc sel=2.0 temp=125 vdd=4.0: vref_off=1.1998, vref_from_off=1.1998, vref_from_first=1.1998, vref_from_second=1.1998, a_least=0.45773, shift_mv=0.002
    row test_mode_shift, met on the schematic: 0.003 mV (at most 0.5) at ff_cold_high_rc sel=2.0 temp=-40 vdd=4.0; 4 values from 0.001 to 0.003

`signoff sim benches/crossings/konref_crossings.toml testmode --corner ff_cold_high_rc --at sel=3` (test multiplexer), ran, signoff exit 0 in 59 s:

    testmode ff_cold_high_rc sel=3.0 temp=-40 vdd=2.5: vref_off=1.1996, vref_from_off=1.1996, vref_from_first=1.1996, vref_from_second=1.1996, a_least=0.76345, shift_mv=0.003
    testmode ff_cold_high_rc sel=3.0 temp=-40 vdd=4.0: vref_off=1.1997, vref_from_off=1.1997, vref_from_first=1.1997, vref_from_second=1.1997, a_least=0.76131, shift_mv=0.002
    testmode ff_cold_high_rc sel=3.0 temp=125 vdd=2.5: vref_off=1.1997, vref_from_off=1.1996, vref_from_first=1.1997, vref_from_second=1.1996, a_least=0.50854, shift_mv=0.011
    testmode ff_cold_high_rc sel=3.0 temp=125 vdd=4.0: vref_off=1.1998, vref_from_off=1.1998, vref_from_first=1.1998, vref_from_second=1.1998, a_least=0.50816, shift_mv=0.01
    row test_mode_shift, met on the schematic: 0.011 mV (at most 0.5) at ff_cold_high_rc sel=3.0 temp=125 vdd=2.5; 4 values from 0.002 to 0.011

`signoff sim benches/crossings/konref_crossings.toml trimrange --corner ff_cold_high_rc` (trim tree and logic), ran, signoff exit 0 in 96 s:

    trimrange ff_cold_high_rc temp=27: vref_end=1.1546..1.2418, vref_early=1.1546..1.2418, a_end=0.69246..0.69616, kick_end=-1.8178e-08..5.2053e-08, low_mv=45.231, high_mv=41.973, step_max_mv=2.846
    row trim_span_low, met on the schematic: 45.231 mV (at least 40) at ff_cold_high_rc temp=27
    row trim_span_high, met on the schematic: 41.973 mV (at least 40) at ff_cold_high_rc temp=27
    row trim_step, met on the schematic: 2.846 mV (at most 3) at ff_cold_high_rc temp=27

`signoff sim benches/crossings/konref_crossings.toml powerdown --corner ff_cold_high_rc` (power-down), ran, signoff exit 0 in 40 s:

    powerdown ff_cold_high_rc temp=125 vdd=2.5: vref_on=1.1997, a_on=0.51248, vref_off=7.1061e-07, a_off=5.7669e-07, idd=-4.1553e-09, ipd_na=4.1553, rails_mv=0.043574, idd_ua=0.0041553
    powerdown ff_cold_high_rc temp=125 vdd=3.3: vref_on=1.1999, a_on=0.51248, vref_off=6.1617e-07, a_off=4.6125e-07, idd=-7.8674e-09, ipd_na=7.8674, rails_mv=0.055181, idd_ua=0.0078674
    powerdown ff_cold_high_rc temp=125 vdd=4.0: vref_on=1.1998, a_on=0.51248, vref_off=5.5593e-07, a_off=2.8475e-07, idd=-4.0327e-09, ipd_na=4.0327, rails_mv=0.12235, idd_ua=0.0040327
    row powerdown_hot, met on the schematic: 7.86739 nA (at most 100) at ff_cold_high_rc temp=125 vdd=3.3; 3 values from 4.0327 to 7.8674

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 14 s:

    ramp_1ms ff_cold_high_rc: vref_final=1.1997, vref_late=1.1997, a_final=0.81093, kick_final=7.8921e-07, t_settle=0.0010151, supply_settle=3.9997, settle_us=1015.1, late_us=15.141, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 38 s:

    ramp_10ms ff_cold_high_rc: vref_final=1.1997, vref_late=1.1997, a_final=0.81093, kick_final=-1.4973e-07, t_settle=0.0050379, supply_settle=2.0149, settle_us=5037.9, late_us=0, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml dip --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 19 s:

    dip ff_cold_high_rc: vref_before=1.1997, vref_early=1.1997, a_before=0.81093, vref_least=3.0693e-05, vref_final=1.1997, vref_late=1.1997, a_final=0.81093, kick_final=-0.0001097, t_back=0.00020508, recovery_us=54.083, shift_mv=0, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_cold_high_rc` (whole reference), ran, signoff exit 0 in 16 s:

    toggle ff_cold_high_rc: vref_before=1.1997, vref_early=1.1997, a_before=0.81093, vref_least=-0.000239, vref_final=1.1997, vref_late=1.1997, a_final=0.81093, kick_final=-0.0041828, t_back=0.00015091, enable_us=45.911, shift_mv=0, vref_v=1.1997

`signoff sim benches/crossings/konref_crossings.toml supplystep --corner ff_cold_high_rc` (whole reference), ran, signoff exit 1 in 83 s:

    supplystep ff_cold_high_rc: vref_final=1.1996..1.1997, vref_early=1.1996..1.1997, a_final=0.81093..0.81093, kick_final=-0.00017721..3.0281e-05, excursion=0.018152..0.87304, error_after=0.017958..0.87304, t_last=0.00018729..0.0021115, pg_before=1.4224..1.4225, pg_after=1.4224..1.4225, pg_top=1.4216..1.7032, pg_bottom=1.0958..1.4179, vg_before=1.7604..1.7606, vg_after=1.7604..1.7606, vg_top=1.7597..2.0626, vg_bottom=1.279..1.755, vc_before=2.1401..2.1649, vc_after=2.1401..2.1649, vc_top=2.1567..2.5898, vc_bottom=1.7503..2.1559, dt_least=0.7343..1.0771, da_least=0.89024..1.0891, dt2_least=0.58785..1.1447, da2_least=0.68348..1.089, recovery_us=51.268, excursion_mv=873.04, pg_track_mv=326.66, vg_track_mv=481.42, vc_track_mv=424.88
    row supply_step_recovery, missed on the schematic: 51.2677 us (at most 25) at ff_cold_high_rc
    row supply_step_excursion, missed on the schematic: 873.04 mV (at most 50) at ff_cold_high_rc
    supplystep: step 1, 3.3 to 2.5 V in 1 us: recovery 27.2917 us, excursion 851.759 mV, tracking PG 326.603 mV, VG 481.42 mV, VC 389.819 mV, least DT 0.734304 V, DA 0.890239 V, DT2 0.806711 V, DA2 0.683479 V; final VREF 1.19963 V, node A 0.810927 V, start-up gate 1.68735E-05 V, drift 0 V, running 1
    supplystep: step 2, 2.5 to 3.3 V in 1 us: recovery 51.2677 us, excursion 873.04 mV, tracking PG 280.706 mV, VG 302.029 mV, VC 422.465 mV, least DT 0.888157 V, DA 1.0877 V, DT2 0.589508 V, DA2 1.0876 V; final VREF 1.1997 V, node A 0.810927 V, start-up gate 5.19221E-09 V, drift 0 V, running 1
    supplystep: step 3, 3.3 to 3.2 V in 10 us: recovery 18.4026 us, excursion 26.001 mV, tracking PG 6.65 mV, VG 7.645 mV, VC 14.137 mV, least DT 1.07674 V, DA 1.07951 V, DT2 1.14432 V, DA2 1.07651 V; final VREF 1.1997 V, node A 0.810927 V, start-up gate 5.11754E-09 V, drift 0 V, running 1
    supplystep: step 4, 3.2 to 4 V in 1 us: recovery 33.6363 us, excursion 863.148 mV, tracking PG 279.49 mV, VG 299.566 mV, VC 424.876 mV, least DT 0.887078 V, DA 1.08912 V, DT2 0.587847 V, DA2 1.08905 V; final VREF 1.19974 V, node A 0.810928 V, start-up gate -0.00017721 V, drift 0 V, running 1
    supplystep: step 5, 4 to 3.2 V in 1 us: recovery 33.6633 us, excursion 819.728 mV, tracking PG 326.659 mV, VG 481.165 mV, VC 384.013 mV, least DT 0.73879 V, DA 0.892516 V, DT2 0.80737 V, DA2 0.684908 V; final VREF 1.1997 V, node A 0.810927 V, start-up gate 3.02809E-05 V, drift 0 V, running 1
    supplystep: step 6, 3.2 to 3.3 V in 10 us: recovery 18.5404 us, excursion 25.3284 mV, tracking PG 6.451 mV, VG 7.43 mV, VC 13.609 mV, least DT 1.07264 V, DA 1.08898 V, DT2 1.14095 V, DA2 1.08891 V; final VREF 1.1997 V, node A 0.810927 V, start-up gate 5.04088E-09 V, drift 0 V, running 1
    supplystep: step 7, 3.3 to 2.5 V in 100 us: recovery 17.571 us, excursion 18.8001 mV, tracking PG 4.81 mV, VG 5.758 mV, VC 0 mV, least DT 1.07714 V, DA 1.08148 V, DT2 1.14474 V, DA2 1.07909 V; final VREF 1.19963 V, node A 0.810927 V, start-up gate 4.51895E-09 V, drift 0 V, running 1
    supplystep: step 8, 2.5 to 3.3 V in 100 us: recovery 17.674 us, excursion 18.4224 mV, tracking PG 4.777 mV, VG 5.605 mV, VC 0.3 mV, least DT 1.07441 V, DA 1.08756 V, DT2 1.14225 V, DA2 1.08747 V; final VREF 1.1997 V, node A 0.810927 V, start-up gate 1.27615E-08 V, drift 0 V, running 1
    supplystep: step 9, 3.3 to 3.2 V in 10 us: recovery 18.403 us, excursion 26.001 mV, tracking PG 6.65 mV, VG 7.645 mV, VC 14.137 mV, least DT 1.07674 V, DA 1.07951 V, DT2 1.14432 V, DA2 1.07651 V; final VREF 1.1997 V, node A 0.810927 V, start-up gate 1.24938E-08 V, drift 0 V, running 1
    supplystep: step 10, 3.2 to 4 V in 100 us: recovery 17.534 us, excursion 18.152 mV, tracking PG 4.72 mV, VG 5.534 mV, VC 2.666 mV, least DT 1.0743 V, DA 1.08898 V, DT2 1.14199 V, DA2 1.08891 V; final VREF 1.19974 V, node A 0.810927 V, start-up gate 1.43851E-08 V, drift 0 V, running 1
    supplystep: step 11, 4 to 3.2 V in 100 us: recovery 17.519 us, excursion 18.6188 mV, tracking PG 4.773 mV, VG 5.706 mV, VC 2.902 mV, least DT 1.07703 V, DA 1.08283 V, DT2 1.14447 V, DA2 1.08047 V; final VREF 1.1997 V, node A 0.810927 V, start-up gate 1.20026E-08 V, drift 0 V, running 1
    supplystep: 11 of 11 steps, 0 not running at the end of their hold, 0 measures without their event

## tt

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner tt` (whole reference), ran, signoff exit 0 in 16 s:

    ramp_1ms tt: vref_final=1.2005, vref_late=1.2005, a_final=0.69461, kick_final=1.7627e-06, t_settle=0.0010141, supply_settle=3.2997, settle_us=1014.1, late_us=14.134, vref_v=1.2005

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner tt` (whole reference), ran, signoff exit 0 in 24 s:

    ramp_10ms tt: vref_final=1.2005, vref_late=1.2005, a_final=0.69461, kick_final=-1.6701e-08, t_settle=0.0062169, supply_settle=2.0513, settle_us=6216.9, late_us=0, vref_v=1.2005

`signoff sim benches/crossings/konref_crossings.toml dip --corner tt` (whole reference), ran, signoff exit 0 in 21 s:

    dip tt: vref_before=1.2005, vref_early=1.2005, a_before=0.69461, vref_least=0.00071752, vref_final=1.2005, vref_late=1.2005, a_final=0.69461, kick_final=-1.9496e-06, t_back=0.00021102, recovery_us=60.02, shift_mv=0, vref_v=1.2005

`signoff sim benches/crossings/konref_crossings.toml toggle --corner tt` (whole reference), ran, signoff exit 0 in 15 s:

    toggle tt: vref_before=1.2005, vref_early=1.2005, a_before=0.69461, vref_least=-0.00018676, vref_final=1.2005, vref_late=1.2005, a_final=0.69461, kick_final=-0.001384, t_back=0.00014047, enable_us=35.471, shift_mv=0, vref_v=1.2005

## ss_cold

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ss_cold` (whole reference), ran, signoff exit 0 in 21 s:

    ramp_1ms ss_cold: vref_final=1.2017, vref_late=1.2017, a_final=0.8121, kick_final=4.6789e-06, t_settle=0.0010089, supply_settle=2.4997, settle_us=1008.9, late_us=8.899, vref_v=1.2017

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ss_cold` (whole reference), ran, signoff exit 0 in 52 s:

    ramp_10ms ss_cold: vref_final=1.2017, vref_late=1.2017, a_final=0.8121, kick_final=5.3721e-07, t_settle=0.008617, supply_settle=2.154, settle_us=8617, late_us=0, vref_v=1.2017

`signoff sim benches/crossings/konref_crossings.toml dip --corner ss_cold` (whole reference), ran, signoff exit 0 in 19 s:

    dip ss_cold: vref_before=1.2017, vref_early=1.2017, a_before=0.8121, vref_least=6.3267e-06, vref_final=1.2017, vref_late=1.2017, a_final=0.8121, kick_final=3.012e-08, t_back=0.0002049, recovery_us=53.905, shift_mv=0, vref_v=1.2017

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ss_cold` (whole reference), ran, signoff exit 0 in 17 s:

    toggle ss_cold: vref_before=1.2017, vref_early=1.2017, a_before=0.8121, vref_least=-8.4306e-05, vref_final=1.2017, vref_late=1.2017, a_final=0.8121, kick_final=-0.00024432, t_back=0.00014236, enable_us=37.356, shift_mv=0, vref_v=1.2017

## ff_hot

`signoff sim benches/crossings/konref_crossings.toml ramp_1ms --corner ff_hot` (whole reference), ran, signoff exit 0 in 23 s:

    ramp_1ms ff_hot: vref_final=1.2006, vref_late=1.2006, a_final=0.51162, kick_final=1.1363e-07, t_settle=0.0010146, supply_settle=3.9996, settle_us=1014.6, late_us=14.628, vref_v=1.2006

`signoff sim benches/crossings/konref_crossings.toml ramp_10ms --corner ff_hot` (whole reference), ran, signoff exit 0 in 38 s:

    ramp_10ms ff_hot: vref_final=1.2006, vref_late=1.2006, a_final=0.51162, kick_final=1.1759e-07, t_settle=0.0053395, supply_settle=2.1354, settle_us=5339.4, late_us=0, vref_v=1.2006

`signoff sim benches/crossings/konref_crossings.toml dip --corner ff_hot` (whole reference), ran, signoff exit 0 in 15 s:

    dip ff_hot: vref_before=1.2007, vref_early=1.2007, a_before=0.51163, vref_least=0.001553, vref_final=1.2007, vref_late=1.2007, a_final=0.51163, kick_final=7.0195e-06, t_back=0.00020265, recovery_us=51.651, shift_mv=0, vref_v=1.2007

`signoff sim benches/crossings/konref_crossings.toml toggle --corner ff_hot` (whole reference), ran, signoff exit 0 in 21 s:

    toggle ff_hot: vref_before=1.2007, vref_early=1.2007, a_before=0.51163, vref_least=-0.00029215, vref_final=1.2007, vref_late=1.2007, a_final=0.51163, kick_final=0.0029396, t_back=0.00014249, enable_us=37.49, shift_mv=0, vref_v=1.2007

## Misses

- signoff sim benches/crossings/konref_crossings.toml startup --corner ss_cold_low_rc: row startup_ramp, missed on the schematic: 58.7191 us (at most 50) at ss_cold_low_rc temp=125 vdd=2.5; 9 values from 36.148 to 58.719, 2 outside
- signoff sim benches/crossings/konref_crossings.toml startup --corner ff_hot_low_supply: row startup_ramp, missed on the schematic: 63.5505 us (at most 50) at ff_hot_low_supply temp=-40 vdd=4.0; 9 values from 37.966 to 63.55, 3 outside
- signoff sim benches/crossings/konref_crossings.toml startup --corner ss_hot: row startup_ramp, missed on the schematic: 61.3011 us (at most 50) at ss_hot temp=125 vdd=2.5; 9 values from 33.55 to 61.301, 4 outside
- signoff sim benches/crossings/konref_crossings.toml startup --corner ff_cold_high_rc: row startup_ramp, missed on the schematic: 62.3524 us (at most 50) at ff_cold_high_rc temp=125 vdd=4.0; 9 values from 40.173 to 62.352, 3 outside
- signoff sim benches/crossings/konref_crossings.toml supplystep --corner ss_cold_low_rc: row supply_step_recovery, missed on the schematic: 34.8183 us (at most 25) at ss_cold_low_rc
- signoff sim benches/crossings/konref_crossings.toml supplystep --corner ss_cold_low_rc: row supply_step_excursion, missed on the schematic: 787.53 mV (at most 50) at ss_cold_low_rc
- signoff sim benches/crossings/konref_crossings.toml supplystep --corner ff_hot_low_supply: row supply_step_recovery, missed on the schematic: 43.8394 us (at most 25) at ff_hot_low_supply
- signoff sim benches/crossings/konref_crossings.toml supplystep --corner ff_hot_low_supply: row supply_step_excursion, missed on the schematic: 670.59 mV (at most 50) at ff_hot_low_supply
- signoff sim benches/crossings/konref_crossings.toml supplystep --corner ss_hot: row supply_step_recovery, missed on the schematic: 44.4398 us (at most 25) at ss_hot
- signoff sim benches/crossings/konref_crossings.toml supplystep --corner ss_hot: row supply_step_excursion, missed on the schematic: 666.745 mV (at most 50) at ss_hot
- signoff sim benches/crossings/konref_crossings.toml supplystep --corner ff_cold_high_rc: row supply_step_recovery, missed on the schematic: 51.2677 us (at most 25) at ff_cold_high_rc
- signoff sim benches/crossings/konref_crossings.toml supplystep --corner ff_cold_high_rc: row supply_step_excursion, missed on the schematic: 873.04 mV (at most 50) at ff_cold_high_rc

## Run time

The 72 runs took 20.5 minutes, 4 benches side by side.
