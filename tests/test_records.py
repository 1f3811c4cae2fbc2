"""Mismatch record readouts."""

import importlib.util
import shutil
from pathlib import Path

import pytest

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

def test_sigma_known_answer():
    assert error_budget.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    assert error_budget.sigma([4.0, 3.0, 2.0, 1.0]) == pytest.approx(1.2909944)


def test_budget_values_read():
    values = error_budget.parse_printed((CASES / "budget_print.txt").read_text())
    assert values["a1_mv"] == -0.6448
    assert values["branch_pct"] == -1.2948
    assert values["vref"] == 1.208504


@pytest.mark.parametrize("change", [
    lambda text: text.replace("budget: kick = 0.0134\n", ""),
    lambda text: text.replace("budget: vref = 1.208504", "budget: vref = nan"),
    lambda text: text + "budget: a1_mv = 0.1\n",
])
def test_missing_or_garbled_budget_values_fail(change):
    with pytest.raises(ValueError):
        error_budget.parse_printed(change((CASES / "budget_print.txt").read_text()))


def test_mismatch_switch_must_be_found():
    assert ".param MC_MM_SWITCH=1" in error_budget.header(3, ".param MC_MM_SWITCH=0\n")
    assert ".option seed=3" in error_budget.header(3, ".param MC_MM_SWITCH=0\n")
    with pytest.raises(SystemExit):
        error_budget.header(3, ".param MC_PR_SWITCH=0\n")
