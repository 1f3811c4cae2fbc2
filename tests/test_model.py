"""Konref model tests."""

import math
import os

import numpy as np
import pytest

from konref import blocks, design, model

TEMPERATURES = np.array([-40.0, 27.0, 125.0])
CURRENTS = np.linspace(0.8e-6, 3.6e-6, 29)
GAINS = {"a": 1.0, "d": 1.0, "v": 1.25, "vref": 4.5, "vptat": 1.0}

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


def ideal_parameters(temperatures=TEMPERATURES, r2=280e3, r3=136e3, rt=31.4e3, fraction=0.9, vos1=0.0, vos2=0.0):
    """Parameters of the ideal reference: constant resistors, exact mirrors."""
    count, points = len(temperatures), len(CURRENTS)
    grid_t = np.asarray(temperatures)[:, None]
    curves = {
        "vbe1": ideal_vbe(grid_t, CURRENTS[None, :]),
        "vbe2": ideal_vbe(grid_t, CURRENTS[None, :], units=8),
        "rt": np.full((count, points), rt),
        "r2": np.full((count, points), r2),
        "r3": np.full((count, points), r3),
        "rp": np.full((count, points), 2 * r3),
    }
    fractions = np.full((count, points, design.CODES), fraction)
    for code in range(design.CODES):
        fractions[:, :, code] = fraction * design.tap_fraction(code) / design.tap_fraction(design.MID_CODE)
    gains = {"kp": np.full(count, 2.0), "kv": np.full(count, 2.0), "kpp": np.ones(count), "rab": np.ones(count),
             "vos1": np.full(count, vos1), "vos2": np.full(count, vos2)}
    return model.Parameters(temperatures, CURRENTS, GAINS, curves, fractions, gains)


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


def test_ivbe_is_vbe1_over_r2_and_vref_adds_both():
    p = ideal_parameters()
    state = model.solve(p, 1, design.MID_CODE)
    assert state["ivbe"][0] == pytest.approx(state["vbe1"][0] / 280e3, rel=1e-6)
    assert state["vref"][0] == pytest.approx(136e3 * (2 * state["iptat"][0] + 2 * state["ivbe"][0]), rel=1e-6)
    assert state["vptat"][0] == pytest.approx(2 * 136e3 * state["iptat"][0], rel=1e-6)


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
        model.Parameters(TEMPERATURES, CURRENTS, GAINS, curves, p.fractions, p.gains)


@pytest.mark.parametrize("name", model.GAINS)
def test_missing_gain_fails(name):
    p = ideal_parameters()
    gains = {key: value for key, value in p.gains.items() if key != name}
    with pytest.raises(model.ModelError, match=name):
        model.Parameters(TEMPERATURES, CURRENTS, GAINS, p.curves, p.fractions, gains)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_garbled_curve_fails(value):
    p = ideal_parameters()
    curves = dict(p.curves)
    curves["r3"] = curves["r3"].copy()
    curves["r3"][1, 4] = value
    with pytest.raises(model.ModelError, match="r3"):
        model.Parameters(TEMPERATURES, CURRENTS, GAINS, curves, p.fractions, p.gains)


def test_short_curve_fails():
    p = ideal_parameters()
    curves = dict(p.curves)
    curves["vbe1"] = curves["vbe1"][:, :-1]
    with pytest.raises(model.ModelError, match="vbe1"):
        model.Parameters(TEMPERATURES, CURRENTS, GAINS, curves, p.fractions, p.gains)


def test_fraction_outside_the_divider_fails():
    p = ideal_parameters()
    fractions = p.fractions.copy()
    fractions[0, 0, 3] = 1.2
    with pytest.raises(model.ModelError, match="fraction"):
        model.Parameters(TEMPERATURES, CURRENTS, GAINS, p.curves, fractions, p.gains)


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
    p = ideal_parameters(temperatures)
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
        p.resistor("r3", "vref", 1, 50e-6)
    with pytest.raises(model.ModelError, match="outside the block run's range"):
        p.port_current("r2", "v", 1, 2.0)
