"""Konref model tests."""

import math
import os

import numpy as np
import pytest

from konref import blocks, design, model

TEMPERATURES = np.array([-40.0, 27.0, 125.0])
CURRENTS = np.linspace(0.8e-6, 3.6e-6, 29)
Q3_CURRENTS = np.linspace(2.0e-6, 7.0e-6, 21)

# R4 that takes the curvature branch out, in ohm
R4_OFF = 1e12
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# Ideal pnp: VBE = VG0 - (VG0 - VBE0) T/T0 - eta VT ln(T/T0) + VT ln(I/I0)
BANDGAP = 1.17
VBE_AT_27C = 0.693
ETA = 3.0
CURRENT_AT_27C = 2e-6
KELVIN_27C = 27.0 + 273.15


def ideal_vbe(temperature, current, units=1):
    """VBE of units parallel ideal pnps at a total current."""
    kelvin = temperature + 273.15
    thermal = model.thermal_voltage(temperature)
    return (BANDGAP - (BANDGAP - VBE_AT_27C) * kelvin / KELVIN_27C - ETA * thermal * np.log(kelvin / KELVIN_27C)
            + thermal * np.log(current / (units * CURRENT_AT_27C)))


def ideal_parameters(temperatures=TEMPERATURES, r2=280e3, r3=136e3, rt=31.4e3, fraction=0.9, vos1=0.0, vos2=0.0,
                     r4=R4_OFF, kfv=1.0):
    """Parameters of the ideal reference: constant resistors, exact mirrors, Q3 a unit like Q1."""
    count, points = len(temperatures), len(CURRENTS)
    grid_t = np.asarray(temperatures)[:, None]
    curves = {
        "vbe1": ideal_vbe(grid_t, CURRENTS[None, :]),
        "vbe2": ideal_vbe(grid_t, CURRENTS[None, :], units=8),
        "vbe3": ideal_vbe(grid_t, Q3_CURRENTS[None, :]),
        "rt": np.full((count, points), rt),
        "r2": np.full((count, points), r2),
        "r4": np.full((count, points), r4),
        "r3": np.full((count, points), r3),
        "rp": np.full((count, points), 2 * r3),
    }
    fractions = np.full((count, points, design.CODES), fraction)
    for code in range(design.CODES):
        fractions[:, :, code] = fraction * design.tap_fraction(code) / design.tap_fraction(design.MID_CODE)
    gains = {"kp": np.full(count, 2.0), "kv": np.full(count, 2.0), "kfp": np.ones(count), "kfv": np.full(count, kfv),
             "kpp": np.ones(count), "rab": np.ones(count), "vos1": np.full(count, vos1), "vos2": np.full(count, vos2)}

    # Feed node V so that R2's share of it spans the forced currents
    ports = {"a": 1.0, "d": 1.0, "v": (r2 + r4) / r4, "vref": 4.5, "vptat": 1.0}
    return model.Parameters(temperatures, CURRENTS, ports, curves, fractions, gains, Q3_CURRENTS)


def test_dvbe_is_vt_ln8_at_equal_currents():
    p = ideal_parameters()
    for t, temperature in enumerate(TEMPERATURES):
        state = model.solve(p, t, design.MID_CODE)
        assert state["dvbe"][0] == pytest.approx(model.thermal_voltage(temperature) * math.log(8), rel=1e-6)


def test_iptat_is_dvbe_over_f_rt():
    p = ideal_parameters()
    for t, temperature in enumerate(TEMPERATURES):
        expected = model.thermal_voltage(temperature) * math.log(8) / (0.9 * 31.4e3)
        assert model.solve_iptat(p, t, design.MID_CODE)[0] == pytest.approx(expected, rel=1e-6)


def test_ipv_is_vbe1_over_r2_without_r4_and_vref_adds_both():
    p = ideal_parameters()
    state = model.solve(p, 1, design.MID_CODE)
    assert abs(state["i4"][0]) < 1e-12
    assert state["ipv"][0] == pytest.approx(state["vbe1"][0] / 280e3, rel=1e-6)
    assert state["vref"][0] == pytest.approx(136e3 * (2 * state["iptat"][0] + 2 * state["ipv"][0]), rel=1e-6)
    assert state["vptat"][0] == pytest.approx(2 * 136e3 * state["iptat"][0], rel=1e-6)


def test_i4_is_vt_ln_of_the_currents_over_r4():
    # Q3 is a unit like Q1, so V(V) - VBE3 = VT ln(IPTAT / I3): negative, since I3 is above IPTAT
    for t, temperature in enumerate(TEMPERATURES):
        state = model.solve(ideal_parameters(r4=63.4e3), t, design.MID_CODE)
        iptat, i3, i4 = state["iptat"][0], state["i3"][0], state["i4"][0]
        assert i4 < 0
        assert i4 == pytest.approx(model.thermal_voltage(temperature) * math.log(iptat / i3) / 63.4e3, rel=1e-6)
        assert state["iflat"][0] == pytest.approx(iptat + state["ipv"][0], rel=1e-9)
        assert i3 == pytest.approx(state["iflat"][0] + i4, rel=1e-9)
        assert state["ipv"][0] == pytest.approx(state["v"][0] / 280e3 + i4, rel=1e-9)


def test_r4_term_adds_kv_r3_i4_to_vref():
    with_r4 = model.solve(ideal_parameters(r4=63.4e3), 1, design.MID_CODE)
    without = model.solve(ideal_parameters(), 1, design.MID_CODE)
    assert with_r4["vref"][0] - without["vref"][0] == pytest.approx(2 * 136e3 * with_r4["i4"][0], rel=1e-6)


@pytest.mark.parametrize("low,high", [(50e3, 80e3), (80e3, 50e3)])
def test_larger_r4_carries_less_current(low, high):
    first = model.solve(ideal_parameters(r4=low), 1, design.MID_CODE)["i4"][0]
    second = model.solve(ideal_parameters(r4=high), 1, design.MID_CODE)["i4"][0]
    assert (abs(first) > abs(second)) == (low < high)


def test_kfv_feeds_q3():
    # A larger VBE copy into F raises I3 and so lowers V(V) - VBE3
    base = model.solve(ideal_parameters(r4=63.4e3), 1, design.MID_CODE)
    more = model.solve(ideal_parameters(r4=63.4e3, kfv=1.5), 1, design.MID_CODE)
    assert more["i3"][0] > base["i3"][0]
    assert more["i4"][0] < base["i4"][0]


def test_q3_outside_its_run_fails():
    # With no VBE copy into F, I3 falls to about IPTAT, below Q3's run
    with pytest.raises(model.ModelError, match="no Q3 current"):
        model.solve(ideal_parameters(r4=63.4e3, kfv=0.0), 1, design.MID_CODE)


def test_r4_that_moves_over_the_run_fails():
    p = ideal_parameters(r4=63.4e3)
    curves = dict(p.curves)
    curves["r4"] = curves["r4"] * np.linspace(1.0, 1.01, len(CURRENTS))[None, :]
    with pytest.raises(model.ModelError, match="r4 moves"):
        model.Parameters(TEMPERATURES, CURRENTS, p.port_gains, curves, p.fractions, p.gains, Q3_CURRENTS)


def test_q3_deviation_moves_vref_through_r4():
    # One more millivolt on VBE3 takes dI4 = -1 mV / (R4 + 2 VT / I3) from VREF through kv R3
    p = ideal_parameters(r4=63.4e3)
    base = model.solve(p, 1, design.MID_CODE)
    dev = model.Deviations(1, len(TEMPERATURES), dvbe3=np.full((1, len(TEMPERATURES)), 1e-3))
    moved = model.solve(p, 1, design.MID_CODE, dev)
    slope = 2 * model.thermal_voltage(27.0) / base["i3"][0]
    expected = -2 * 136e3 * 1e-3 / (63.4e3 + slope)
    assert moved["vref"][0] - base["vref"][0] == pytest.approx(expected, rel=0.01)


def test_series_metal_scales_each_resistor():
    p = ideal_parameters(r4=63.4e3)
    base = model.solve(p, 1, design.MID_CODE)
    zero = {name: 0.0 for name in model.METAL_RESISTORS}

    # Metal on R3 alone raises VREF by its own fraction
    drawn = model.solve(p.with_metal(zero | {"r3": 1e-3}, 2.9e-3), 1, design.MID_CODE)
    assert drawn["vref"][0] / base["vref"][0] - 1 == pytest.approx(1e-3, rel=1e-6)

    # Metal on f RT' lowers IPTAT by its fraction
    drawn = model.solve(p.with_metal(zero | {"rt": 1e-3}, 2.9e-3), 1, design.MID_CODE)
    assert base["iptat"][0] / drawn["iptat"][0] - 1 == pytest.approx(1e-3, rel=1e-6)


def test_series_metal_drifts_with_its_coefficient():
    p = ideal_parameters(r4=63.4e3)
    base = model.solve(p, 2, design.MID_CODE)
    zero = {name: 0.0 for name in model.METAL_RESISTORS}
    drawn = model.solve(p.with_metal(zero | {"r3": 1e-3}, 2.9e-3), 2, design.MID_CODE)
    assert drawn["vref"][0] / base["vref"][0] - 1 == pytest.approx(1e-3 * (1 + 2.9e-3 * 98.0), rel=1e-6)


def test_series_metal_left_out_or_negative_fails():
    p = ideal_parameters()
    with pytest.raises(model.ModelError, match="r4"):
        p.with_metal({"rt": 0.0, "r2": 0.0, "r3": 0.0, "rp": 0.0}, 2.9e-3)
    with pytest.raises(model.ModelError, match="non-negative"):
        p.with_metal({name: -1e-3 for name in model.METAL_RESISTORS}, 2.9e-3)


def test_layout_report_gives_the_series_metal():
    fractions, coefficient = model.read_metal(os.path.join(CASES, "layout_report.txt"))
    assert fractions == {"rt": pytest.approx(0.000729), "r2": pytest.approx(0.000772), "r3": pytest.approx(0.000753),
                         "r4": pytest.approx(0.000862), "rp": pytest.approx(0.000727)}
    assert coefficient == pytest.approx(2910e-6)


def test_missing_layout_report_fails(tmp_path):
    with pytest.raises(model.ModelError, match="make layout"):
        model.read_metal(str(tmp_path / "konref_core.txt"))


@pytest.mark.parametrize("old,new,message", [
    ("metal: R4 54.7 ohm, 0.0862 %", "metal: R4 54.7 ohm, 0.08x2 %", "garbled"),
    ("metal: R4 54.7 ohm, 0.0862 % of 63.4 kohm\n", "", "R4"),
    ("so met1 2665, met2 2647, met3 2910 ppm/K apart", "so met1 2665, met2 2647 ppm/K apart", "coefficient"),
])
def test_garbled_layout_report_fails(tmp_path, old, new, message):
    text = open(os.path.join(CASES, "layout_report.txt")).read()
    assert old in text
    path = tmp_path / "konref_core.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(model.ModelError, match=message):
        model.read_metal(str(path))


def test_layout_report_older_than_the_netlist_fails(tmp_path):
    path = tmp_path / "konref_core.txt"
    path.write_text(open(os.path.join(CASES, "layout_report.txt")).read())
    netlist = tmp_path / "konref_core.spice"
    netlist.write_text("* core\n")
    os.utime(path, (1000, 1000))
    with pytest.raises(model.ModelError, match="older"):
        model.read_metal(str(path), [str(netlist)])


def test_zero_tc_design_leaves_only_curvature():
    # Pick R3 and R2 so that dVREF/dT is zero at 27 C for the ideal pnp
    temperatures = np.arange(-40.0, 126.0, 5.0)
    temperatures = np.sort(np.append(temperatures, 27.0))
    thermal_slope = model.thermal_voltage(1.0) - model.thermal_voltage(0.0)
    iptat = model.thermal_voltage(27.0) * math.log(8) / (0.9 * 31.4e3)
    # VBE falls by (VG0 - VBE0)/T0 and eta k/q, and rises by k/q ln(I/I0) and k/q as IPTAT grows with T
    vbe_slope = (-(BANDGAP - VBE_AT_27C) / KELVIN_27C - ETA * thermal_slope
                 + thermal_slope * math.log(iptat / CURRENT_AT_27C) + thermal_slope)
    ptat_slope = 2 * math.log(8) * thermal_slope / (0.9 * 31.4e3)
    r3 = 136e3
    r2 = -2 * vbe_slope / ptat_slope
    p = ideal_parameters(temperatures, r2=r2, r3=r3)
    curve = model.vref_curve(p, design.MID_CODE)
    t27 = p.index(27.0)
    slope = (curve[t27 + 1] - curve[t27 - 1]) / 8.0
    assert abs(slope) < 2e-6
    box = model.box_ppm(temperatures, curve)[0]
    assert 2.0 < box < 30.0


def test_offsets_move_vref_by_their_gains():
    base = model.solve(ideal_parameters(), 1, design.MID_CODE)["vref"][0]
    a1 = model.solve(ideal_parameters(vos1=1e-3), 1, design.MID_CODE)["vref"][0]
    a2 = model.solve(ideal_parameters(vos2=1e-3), 1, design.MID_CODE)["vref"][0]

    # A1 reaches VREF through the PTAT gain, A2 through a = 2 R3 / R2
    assert (a1 - base) / 1e-3 == pytest.approx(-(2 * 136e3) / (0.9 * 31.4e3), rel=0.05)
    assert (a2 - base) / 1e-3 == pytest.approx(2 * 136e3 / 280e3, rel=1e-3)


def test_a2_offset_reaches_vref_through_r4_too():
    # dI4 (R4 + 2 rq) = dV (1 - rq / R2), rq = VT / I3, with kfp = kfv = 1
    base = model.solve(ideal_parameters(r4=63.4e3), 1, design.MID_CODE)
    moved = model.solve(ideal_parameters(r4=63.4e3, vos2=1e-3), 1, design.MID_CODE)
    rq = model.thermal_voltage(27.0) / base["i3"][0]
    gain = 2 * 136e3 * (1 / 280e3 + (1 - rq / 280e3) / (63.4e3 + 2 * rq))
    assert (moved["vref"][0] - base["vref"][0]) / 1e-3 == pytest.approx(gain, rel=0.01)


def test_codes_step_vref_by_the_tap_table():
    p = ideal_parameters()
    table = model.tap_table(p)
    assert all(high > low for low, high in zip(table, table[1:]))
    steps = np.diff(table) * 1e3
    assert 2.0 < steps.min() and steps.max() < 3.5


@pytest.mark.parametrize("first,second", [("vbe1", "vbe2"), ("vbe2", "vbe1")])
def test_swapped_pnps_have_no_ptat_current(first, second):
    p = ideal_parameters()
    p.curves[first], p.curves[second] = p.curves[second].copy(), p.curves[first].copy()
    with pytest.raises(model.ModelError, match="no PTAT current"):
        model.solve(p, 1, design.MID_CODE)


@pytest.mark.parametrize("first,second", [("r2", "r3"), ("r3", "r2")])
def test_swapped_resistors_leave_the_output_window(first, second):
    p = ideal_parameters()
    p.curves[first], p.curves[second] = p.curves[second].copy(), p.curves[first].copy()

    # Either the swap takes a port off the run's range or the output off its window
    try:
        vref = model.solve(p, 1, design.MID_CODE)["vref"][0]
    except model.ModelError as error:
        assert "outside the block run's range" in str(error)
        return
    assert not 1.1 < vref < 1.3


@pytest.mark.parametrize("first,second", [("kp", "rab"), ("rab", "kp")])
def test_swapped_mirror_gains_move_the_output(first, second):
    base = model.solve(ideal_parameters(), 1, design.MID_CODE)["vref"][0]
    p = ideal_parameters()
    p.gains[first], p.gains[second] = p.gains[second].copy(), p.gains[first].copy()
    try:
        vref = model.solve(p, 1, design.MID_CODE)["vref"][0]
    except model.ModelError:
        return
    assert abs(vref - base) > 0.05


@pytest.mark.parametrize("name", model.CURVES)
def test_missing_curve_fails(name):
    p = ideal_parameters()
    curves = {key: value for key, value in p.curves.items() if key != name}
    with pytest.raises(model.ModelError, match=name):
        model.Parameters(TEMPERATURES, CURRENTS, p.port_gains, curves, p.fractions, p.gains, Q3_CURRENTS)


@pytest.mark.parametrize("name", model.GAINS)
def test_missing_gain_fails(name):
    p = ideal_parameters()
    gains = {key: value for key, value in p.gains.items() if key != name}
    with pytest.raises(model.ModelError, match=name):
        model.Parameters(TEMPERATURES, CURRENTS, p.port_gains, p.curves, p.fractions, gains, Q3_CURRENTS)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_garbled_curve_fails(value):
    p = ideal_parameters()
    curves = dict(p.curves)
    curves["r3"] = curves["r3"].copy()
    curves["r3"][1, 4] = value
    with pytest.raises(model.ModelError, match="r3"):
        model.Parameters(TEMPERATURES, CURRENTS, p.port_gains, curves, p.fractions, p.gains, Q3_CURRENTS)


def test_short_curve_fails():
    p = ideal_parameters()
    curves = dict(p.curves)
    curves["vbe1"] = curves["vbe1"][:, :-1]
    with pytest.raises(model.ModelError, match="vbe1"):
        model.Parameters(TEMPERATURES, CURRENTS, p.port_gains, curves, p.fractions, p.gains, Q3_CURRENTS)


def test_fraction_outside_the_divider_fails():
    p = ideal_parameters()
    fractions = p.fractions.copy()
    fractions[0, 0, 3] = 1.2
    with pytest.raises(model.ModelError, match="fraction"):
        model.Parameters(TEMPERATURES, CURRENTS, p.port_gains, p.curves, fractions, p.gains, Q3_CURRENTS)


def test_temperature_outside_the_runs_fails():
    with pytest.raises(model.ModelError, match="not a temperature"):
        ideal_parameters().index(60.0)


def test_resample_keeps_the_seeds_spread():
    generator = np.random.default_rng(1)
    seeds = np.random.default_rng(2).standard_normal((24, 3)) * 1e-3
    drawn = model.resample({"dvos1": seeds}, 20000, generator)["dvos1"]
    assert drawn.shape == (20000, 3)
    assert model.sigma(drawn[:, 1]) == pytest.approx(model.sigma(seeds[:, 1]), rel=0.03)


def test_resample_refuses_one_seed():
    with pytest.raises(model.ModelError):
        model.resample({"dvos1": np.zeros((1, 3))}, 10, np.random.default_rng(1))


def test_trimmed_instances_land_near_target():
    temperatures = np.sort(np.append(np.arange(-40.0, 126.0, 5.0), 27.0))

    # Take the design's resistors, whose R4 term the trim procedure carries, and an RT' that puts code 16 near 1.2 V
    p = ideal_parameters(temperatures, r2=design.R2, r3=design.R3, r4=design.R4, rt=34e3)
    generator = np.random.default_rng(3)
    count = 50
    dev = model.Deviations(count, len(temperatures), dvos1=np.outer(generator.standard_normal(count) * 0.5e-3,
                                                                     np.ones(len(temperatures))))
    codes, error, boxes = model.trimmed(p, {3.3: p}, dev)
    trimmed = codes >= 0
    assert np.all(error[trimmed] < 2.0)
    assert np.all(np.isfinite(boxes[3.3][trimmed]))


def test_garbled_block_line_fails():
    text = "a1_point 0 -0.003 2e-06 0.03\na1_point 1 -0.003 nan? 0.03\n"
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.parse_points(text, "a1_point", 3, 2)


def test_missing_block_temperature_fails():
    text = "a1_point 0 -0.003 2e-06 0.03\n"
    with pytest.raises(blocks.BlockError, match="no values"):
        blocks.parse_points(text, "a1_point", 3, 2)


def test_repeated_block_temperature_fails():
    text = "a1_point 0 -0.003 2e-06 0.03\na1_point 0 -0.003 2e-06 0.03\n"
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.parse_points(text, "a1_point", 3, 1)


def test_missing_core_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="not written"):
        blocks.read_table(os.path.join(tmp_path, "core_0.txt"), 3)


def test_garbled_core_table_fails(tmp_path):
    path = tmp_path / "core_0.txt"
    rows = ["i-sweep v(a) v(b) v(c)"] + [f"{current:.6e} 0.7 0.8 x" for current in blocks.CURRENTS]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.read_table(str(path), 3)


def test_short_core_table_fails(tmp_path):
    path = tmp_path / "core_0.txt"
    rows = ["i-sweep v(a) v(b) v(c)"] + [f"{current:.6e} 0.7 0.8 0.9" for current in blocks.CURRENTS[:-2]]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(blocks.BlockError, match="forced currents"):
        blocks.read_table(str(path), 3)


def test_mismatch_header_turns_the_switch_on():
    text = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    result = blocks.mismatch_header(text, 7)
    assert ".param MC_MM_SWITCH=1" in result
    assert ".option seed=7" in result
    assert "seed=1 " not in result


def test_mismatch_header_without_the_switch_fails():
    with pytest.raises(blocks.BlockError, match="MC_MM_SWITCH"):
        blocks.mismatch_header("* tt\n.temp 27\n", 3)


def test_point_outside_the_run_fails():
    p = ideal_parameters()
    with pytest.raises(model.ModelError, match="outside the block run's range"):
        p.resistor("r3", 1, 50e-6)
    with pytest.raises(model.ModelError, match="outside the block run's range"):
        p.port_current("r2", 1, 2.0)


def write_q3_table(path, offset=0.0):
    """A Q3 run's table: V(F) rising with the current, node V on it plus an offset."""
    rows = ["i-sweep v(f) v(v)"] + [f"{current:.6e} {0.6 + 0.02 * k:.6f} {0.6 + 0.02 * k + offset:.6f}"
                                    for k, current in enumerate(blocks.Q3_CURRENTS)]
    path.write_text("\n".join(rows) + "\n")


def test_q3_table_gives_vbe3(tmp_path):
    write_q3_table(tmp_path / "q3_0.txt")
    vbe3 = blocks.q3_curve(str(tmp_path), 1)
    assert vbe3.shape == (1, len(blocks.Q3_CURRENTS))
    assert vbe3[0, 1] - vbe3[0, 0] == pytest.approx(0.02)


def test_q3_table_with_node_v_off_f_fails(tmp_path):
    write_q3_table(tmp_path / "q3_0.txt", offset=1e-3)
    with pytest.raises(blocks.BlockError, match="did not follow"):
        blocks.q3_curve(str(tmp_path), 1)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_core_table_splits_node_v_between_r2_and_r4(tmp_path, sign):
    # R2 280 kohm and R4 63.4 kohm in parallel; a reversed R4 current must fail
    gain = blocks.PORT_GAINS["v"]
    rows = ["i-sweep " + " ".join(f"c{k}" for k in range(8 + design.CODES))]
    for current in blocks.CURRENTS:
        node_v = gain * current * (280e3 * 63.4e3 / (280e3 + 63.4e3))
        i4 = sign * node_v / 63.4e3
        values = [0.7, 0.76, 0.70, 0.755, node_v, 1.2, 0.5, i4] + [0.701 + 0.0001 * k for k in range(design.CODES)]
        rows.append(f"{current:.6e} " + " ".join(f"{value:.9e}" for value in values))
    (tmp_path / "core_0.txt").write_text("\n".join(rows) + "\n")
    if sign < 0:
        with pytest.raises(blocks.BlockError, match="does not split"):
            blocks.core_curves(str(tmp_path), 1)
        return
    curves = blocks.core_curves(str(tmp_path), 1)
    assert np.allclose(curves["r2"], 280e3, rtol=1e-6)
    assert np.allclose(curves["r4"], 63.4e3, rtol=1e-6)
