"""Mismatch record readouts."""

import importlib.util
import shutil
from pathlib import Path

import pytest

from konref import readout

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tc_mismatch = load("tc_mismatch")
error_budget = load("error_budget")


# tc record

def test_run_read_from_its_log(tmp_path):
    shutil.copy(CASES / "tc_command_log.txt", tmp_path / "command.log")
    run = tc_mismatch.read_run(tmp_path)
    assert run == {"code": 12, "vref": 1.209906, "vbe": 0.695177, "vptat": 0.527276, "box": 54.3555}


def test_missing_log_fails(tmp_path):
    with pytest.raises(tc_mismatch.RecordError, match="missing"):
        tc_mismatch.read_run(tmp_path)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("box_ppm = 54.3555", "box_ppm = 5x.3"),
    lambda text: text + "box_ppm = 12.0\n",
    lambda text: text.replace("tc: code 12,", "tc: code twelve,"),
])
def test_garbled_log_fails(tmp_path, change):
    (tmp_path / "command.log").write_text(change((CASES / "tc_command_log.txt").read_text()))
    with pytest.raises(tc_mismatch.RecordError):
        tc_mismatch.read_run(tmp_path)


@pytest.mark.parametrize("boxes, misses", [([70.0, 20.0], [1]), ([20.0, 70.0], [2])])
def test_misses_found_in_either_order(tmp_path, boxes, misses):
    runs = [{"code": 16, "vref": 1.2, "vbe": 0.7, "vptat": 0.5, "box": 25.0}]
    runs += [{"code": 16, "vref": 1.2, "vbe": 0.7, "vptat": 0.5, "box": box} for box in boxes]
    record = tmp_path / "record.md"
    assert tc_mismatch.write_record(record, "Test", "command", runs, 1.0) == misses
    assert "from 20.0 to 70.0 ppm/C" in record.read_text()


# Error budget

# A small ngspice ASCII rawfile of one budget point, typed in
POINT = """\
Title: konref error budget point case
Date: Fri Dec 25 23:00:00  2026
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 15
No. Points: 2
Variables:
	0	time	time
	1	v(vref)	voltage
	2	v(xdut.a)	voltage
	3	v(xdut.tap)	voltage
	4	v(xdut.v)	voltage
	5	i(@m.xdut.xmirror.xma.msky130_fd_pr__pfet_g5v0d10v5[id])	current
	6	i(@m.xdut.xmirror.xmb.msky130_fd_pr__pfet_g5v0d10v5[id])	current
	7	i(@m.xdut.xmirror.xmf.msky130_fd_pr__pfet_g5v0d10v5[id])	current
	8	i(@m.xdut.xmirror.xmfv_1.msky130_fd_pr__pfet_g5v0d10v5[id])	current
	9	i(@m.xdut.xmirror.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])	current
	10	i(@m.xdut.xmirror.xmq1_1.msky130_fd_pr__pfet_g5v0d10v5[id])	current
	11	i(@m.xdut.xmirror.xmq2_1.msky130_fd_pr__pfet_g5v0d10v5[id])	current
	12	i(@m.xdut.xmirror.xmr1.msky130_fd_pr__pfet_g5v0d10v5[id])	current
	13	i(@m.xdut.xmirror.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id])	current
	14	i(@m.xdut.xmirror.xmv_1.msky130_fd_pr__pfet_g5v0d10v5[id])	current
Values:
 0	5.000000000000000e-05
	1.199900000000000e+00
	7.000000000000000e-01
	7.000000000000000e-01
	6.995000000000000e-01
	-2.000000000000000e-06
	-2.000000000000000e-06
	-2.000000000000000e-06
	-2.055150000000000e-06
	-1.990000000000000e-06
	-2.000000000000000e-06
	-2.000000000000000e-06
	-2.000000000000000e-06
	-2.010000000000000e-06
	-2.000000000000000e-06
 1	6.000000000000000e-05
	1.200000000000000e+00
	7.005000000000000e-01
	7.000000000000000e-01
	6.995000000000000e-01
	-1.980000000000000e-06
	-2.000000000000000e-06
	-2.000000000000000e-06
	-2.055150000000000e-06
	-1.990000000000000e-06
	-2.020000000000000e-06
	-2.000000000000000e-06
	-2.000000000000000e-06
	-2.010000000000000e-06
	-2.000000000000000e-06
"""
SPAN = [-40.0, 27.0, 125.0]


def test_sigma_known_answer():
    assert error_budget.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    assert error_budget.sigma([4.0, 3.0, 2.0, 1.0]) == pytest.approx(1.2909944)


def test_sigma_needs_two_values():
    with pytest.raises(error_budget.BudgetError):
        error_budget.sigma([1.0])


def test_point_read_from_the_last_row():
    names, rows = readout.parse_raw(POINT)
    values = error_budget.point_values(names, rows[-1])
    print(f"budget point {values}")
    assert values["vref"] == pytest.approx(1.2, abs=1e-12)
    assert values["a1_mv"] == pytest.approx(0.5, abs=1e-9)
    assert values["a2_mv"] == pytest.approx(-1.0, abs=1e-9)
    assert values["copy_pct"] == pytest.approx(0.5, abs=1e-9)
    assert values["branch_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert values["if_pct"] == pytest.approx(1.0, abs=1e-9)
    assert values["ptat_pct"] == pytest.approx(0.25, abs=1e-9)
    assert values["kp_pct"] == pytest.approx((4.01 / 3.98 - 1) * 100, abs=1e-9)


@pytest.mark.parametrize("old, new", [
    ("\t3\tv(xdut.tap)\tvoltage", "\t3\tv(xdut.tp)\tvoltage"),
    ("xmfv_1.msky130", "xmfv_2.msky130"),
    ("xmirror.xmb.", "xmirror.xmbc."),
])
def test_point_missing_vector_fails(old, new):
    assert old in POINT
    names, rows = readout.parse_raw(POINT.replace(old, new))
    with pytest.raises(error_budget.BudgetError, match="lacks"):
        error_budget.point_values(names, rows[-1])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1.2"])
def test_point_garbled_value_fails(value):
    names, rows = readout.parse_raw(POINT)
    row = list(rows[-1])
    row[1] = value
    with pytest.raises(error_budget.BudgetError):
        error_budget.point_values(names, row)


def test_point_dead_mirror_fails():
    names, rows = readout.parse_raw(POINT)
    row = list(rows[-1])
    row[names.index("i(@m.xdut.xmirror.xmv_1.msky130_fd_pr__pfet_g5v0d10v5[id])")] = 0.0
    with pytest.raises(error_budget.BudgetError, match="no current"):
        error_budget.point_values(names, row)


def test_point_short_row_fails():
    names, rows = readout.parse_raw(POINT)
    with pytest.raises(error_budget.BudgetError):
        error_budget.point_values(names, rows[-1][:-1])


@pytest.mark.parametrize("constant, slope", [(3.0, -2.0), (-3.0, 2.0), (6.0, 0.0)])
def test_fit_known_answer(constant, slope):
    temperatures = error_budget.TEMPERATURES
    values = [constant + slope * (t + 273.15) / 300.15 for t in temperatures]
    fitted, ptat, residual = error_budget.fit(temperatures, values)
    print(f"fit {fitted:+.6f} {ptat:+.6f} {residual:.2e}")
    assert fitted == pytest.approx(constant, abs=1e-9)
    assert ptat == pytest.approx(slope, abs=1e-9)
    assert residual < 1e-9


def test_fit_constant_of_a_ptat_error_is_zero():
    # An error in proportion to absolute temperature leaves no constant, which a fit in C would
    fitted, ptat, _ = error_budget.fit(SPAN, [2.0 * (t + 273.15) / 300.15 for t in SPAN])
    assert fitted == pytest.approx(0.0, abs=1e-9)
    assert ptat == pytest.approx(2.0, abs=1e-9)


def test_fit_reports_the_residual():
    values = [1.0, 1.0, 1.0]
    values[1] += 0.3
    _, _, residual = error_budget.fit(SPAN, values)
    assert 0.1 < residual < 0.3


@pytest.mark.parametrize("temperatures, values", [
    ([-40.0, 125.0], [1.0, 2.0]),
    ([-40.0, 27.0, 125.0], [1.0, 2.0]),
    ([-40.0, 27.0, 125.0], [1.0, float("nan"), 2.0]),
    ([-40.0, 27.0, 125.0], [1.0, None, 2.0]),
    ([27.0, 27.0, 27.0], [1.0, 2.0, 3.0]),
])
def test_fit_refuses_bad_sweeps(temperatures, values):
    with pytest.raises(error_budget.BudgetError):
        error_budget.fit(temperatures, values)


@pytest.mark.parametrize("values, index", [([1.0, -5.0, 3.0], 1), ([3.0, -5.0, 1.0], 1), ([-1.0, 5.0, -3.0], 1),
                                           ([4.0, 2.0], 0), ([2.0, 4.0], 1)])
def test_largest_magnitude_in_either_order(values, index):
    assert error_budget.largest(values) == (index, values[index])


def test_largest_of_nothing_fails():
    with pytest.raises(error_budget.BudgetError):
        error_budget.largest([])


def sweep_of(vrefs, probe):
    return [{"vref": vref, "a1_mv": value} for vref, value in zip(vrefs, probe)]


def test_sensitivity_and_error_part_known_answer():
    # A 1 mV offset lowers VREF by 10 mV at every temperature; a seed 0.5 mV out has E -5 mV
    count = len(error_budget.TEMPERATURES)
    nominal = sweep_of([1.2] * count, [0.0] * count)
    perturbed = sweep_of([1.19] * count, [1.0] * count)
    gains = error_budget.sensitivity(nominal, perturbed, "a1_mv")
    assert gains == pytest.approx([-10.0] * count)
    seed = sweep_of([1.195] * count, [0.5] * count)
    assert error_budget.error_part(gains, nominal, seed, "a1_mv") == pytest.approx(-5.0)
    seed = sweep_of([1.205] * count, [-0.5] * count)
    assert error_budget.error_part(gains, nominal, seed, "a1_mv") == pytest.approx(5.0)


def test_error_part_of_a_ptat_deviation_is_zero():
    temperatures = error_budget.TEMPERATURES
    count = len(temperatures)
    nominal = sweep_of([1.2] * count, [0.0] * count)
    gains = [-10.0] * count
    seed = sweep_of([1.2] * count, [0.5 * (t + 273.15) / 300.15 for t in temperatures])
    assert error_budget.error_part(gains, nominal, seed, "a1_mv") == pytest.approx(0.0, abs=1e-9)


def test_unmoved_probe_fails():
    count = len(error_budget.TEMPERATURES)
    nominal = sweep_of([1.2] * count, [0.0] * count)
    with pytest.raises(error_budget.BudgetError, match="moved its probe"):
        error_budget.sensitivity(nominal, sweep_of([1.19] * count, [0.0] * count), "a1_mv")


def test_mismatch_switch_must_be_found():
    assert ".param MC_MM_SWITCH=1" in error_budget.header(3, ".param MC_MM_SWITCH=0\n")
    assert ".option seed=3" in error_budget.header(3, ".param MC_MM_SWITCH=0\n")
    with pytest.raises(SystemExit):
        error_budget.header(3, ".param MC_PR_SWITCH=0\n")


@pytest.mark.parametrize("case", list(error_budget.CASES))
def test_each_perturbation_changes_its_devices(tmp_path, case):
    folder = error_budget.prepare(case, ROOT / "circuit", tmp_path)
    block = error_budget.CASES[case][0]
    before = (ROOT / "circuit" / f"{block}.spice").read_text().splitlines()
    after = (folder / "circuit" / f"{block}.spice").read_text().splitlines()
    changed = [line for line in after if line not in before]
    print(f"{case}: {changed}")
    assert len(changed) >= error_budget.CASES[case][3]


def test_widened_copy_is_half_a_percent(tmp_path):
    folder = error_budget.prepare("vbe_copy", ROOT / "circuit", tmp_path)
    text = (folder / "circuit" / "konref_mirror.spice").read_text()
    assert text.count("XMV_1 NV VG NV1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10.05 l=20") == 1
    assert text.count("XMV_2 NV1 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10.05 l=20") == 1
    assert "XMVC V  VC NV  VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4" in text


@pytest.mark.parametrize("case, old, new", [
    ("a1_offset", "XPT16 ", "XPTX "),
    ("vbe_copy", "XMV_2 ", "XMVS "),
    ("if_copy", "XMFV_1 ", "XMFW_1 "),
    ("branch", "XMA  ", "XMAP "),
])
def test_perturbation_of_a_renamed_device_fails(tmp_path, case, old, new):
    circuit = tmp_path / "circuit"
    shutil.copytree(ROOT / "circuit", circuit)
    block = error_budget.CASES[case][0]
    path = circuit / f"{block}.spice"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(SystemExit, match="changed"):
        error_budget.prepare(case, circuit, tmp_path / "work")
