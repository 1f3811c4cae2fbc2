"""Trim procedure tests."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from konref import design, trim

ROOT = Path(__file__).resolve().parents[1]
KNOWN = json.loads((ROOT / "tests" / "cases" / "trim_known.json").read_text())["cases"]

# Consistent readings that trim to code 20
GOOD = {"vref": 1.190, "vbe": 0.700, "vptat": 0.5238}


@pytest.mark.parametrize("case", KNOWN, ids=[case["name"] for case in KNOWN])
def test_known_code(case):
    print(f"trimming {case['name']}: expecting code {case['code']}")
    assert trim.trim_code(case["vref"], case["vbe"], case["vptat"]) == case["code"]


@pytest.mark.parametrize("case", KNOWN, ids=[case["name"] for case in KNOWN])
def test_known_prediction(case):
    predicted = trim.predicted_vref(case["vref"], case["vbe"], case["vptat"], case["code"])
    print(f"predicting {case['name']}: {predicted:.6f} V")
    assert predicted == pytest.approx(case["predicted"], abs=2e-6)


def test_known_cases_reach_both_ends():
    codes = {case["code"] for case in KNOWN}
    assert {0, design.MID_CODE, design.CODES - 1} <= codes


def test_prediction_is_monotonic():
    # Check that a higher code always raises VREF
    values = [trim.predicted_vref(**GOOD, code=code) for code in range(design.CODES)]
    steps = numpy.diff(values) * 1e3
    print(f"steps {steps.min():.3f} to {steps.max():.3f} mV")
    assert numpy.all(steps > 2.5)
    assert numpy.all(steps < 3.0)


def test_prediction_at_code_16_is_the_reading():
    assert trim.predicted_vref(**GOOD, code=16) == GOOD["vref"]


def test_numpy_readings_are_accepted():
    readings = {name: numpy.float64(value) for name, value in GOOD.items()}
    assert trim.trim_code(**readings) == 20


def test_windows_of_vbe_and_vptat_are_apart():
    assert trim.WINDOWS["vptat"][1] < trim.WINDOWS["vbe"][0]


@pytest.mark.parametrize(
    "readings",
    [
        {"vref": 1.190, "vbe": 0.520, "vptat": 0.700},
        {"vref": 0.700, "vbe": 1.190, "vptat": 0.520},
        {"vref": 0.520, "vbe": 0.700, "vptat": 1.190},
    ],
    ids=["vbe with vptat", "vref with vbe", "vref with vptat"],
)
def test_swapped_readings_raise(readings):
    with pytest.raises(trim.TrimError):
        trim.trim_code(**readings)


# Swap VBE and VPTAT near the windows' inner edges
def test_swap_near_window_edges_raises():
    with pytest.raises(trim.TrimError, match="vbe"):
        trim.trim_code(1.200, 0.600, 0.625)


GARBLED = [
    ("vref", None, "missing"),
    ("vbe", None, "missing"),
    ("vptat", None, "missing"),
    ("vref", math.nan, "not finite"),
    ("vbe", math.inf, "not finite"),
    ("vptat", -math.inf, "not finite"),
    ("vref", "1.19", "number"),
    ("vbe", True, "number"),
    ("vptat", numpy.bool_(True), "number"),
    ("vref", [1.19], "number"),
    ("vbe", -0.700, "outside"),
    ("vptat", -0.520, "outside"),
    ("vref", 1.350, "outside"),
    ("vbe", 0.800, "outside"),
    ("vptat", 0.430, "outside"),
    ("vref", 0.0, "outside"),
]


@pytest.mark.parametrize("name, value, message", GARBLED, ids=[f"{n}={v!r}" for n, v, _ in GARBLED])
def test_garbled_reading_raises(name, value, message):
    readings = dict(GOOD, **{name: value})
    with pytest.raises(trim.TrimError, match=f"{name} reading.*{message}|{name} reading is {message}"):
        trim.trim_code(**readings)
    with pytest.raises(trim.TrimError):
        trim.predicted_vref(**readings, code=16)


@pytest.mark.parametrize("vref", [1.2051, 1.1749], ids=["high by 15.1 mV", "low by 15.1 mV"])
def test_inconsistent_readings_raise(vref):
    # a VBE + VPTAT + the R4 term is 1.189961 V here
    with pytest.raises(trim.TrimError, match="disagrees"):
        trim.trim_code(vref, 0.700, 0.5238)


@pytest.mark.parametrize("vref", [1.2049, 1.1751])
def test_nearly_inconsistent_readings_pass(vref):
    assert 0 <= trim.trim_code(vref, 0.700, 0.5238) < design.CODES


def test_r4_term_moves_the_end_codes():
    # Leaving the R4 term's change out would move code 0 by about 4 mV
    low = trim.predicted_vref(**GOOD, code=0)
    plain = GOOD["vref"] + GOOD["vptat"] * (design.current_ratio(0) - 1) + design.A * design.THERMAL_VOLTAGE * math.log(design.current_ratio(0))
    print(f"code 0: {low:.6f} V with the R4 term, {plain:.6f} V without")
    assert 3.5e-3 < plain - low < 4.5e-3


def test_trim_error_is_a_value_error():
    assert issubclass(trim.TrimError, ValueError)


@pytest.mark.parametrize("code", [-1, 32, 16.0, True, "16", None])
def test_prediction_rejects_bad_code(code):
    with pytest.raises(ValueError):
        trim.predicted_vref(**GOOD, code=code)


def run_command(*arguments):
    command = [sys.executable, "-m", "konref.trim", *arguments]
    print("running", " ".join(command[1:]))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_command_prints_code():
    result = run_command("--vref", "1.19", "--vbe", "0.70", "--vptat", "0.5238")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "code = 20"
    assert lines[1] == "predicted vref = 1.2009 V"


@pytest.mark.parametrize(
    "arguments, name",
    [
        (["--vref", "1.19", "--vbe", "0.52", "--vptat", "0.70"], "vbe"),
        (["--vref", "abc", "--vbe", "0.70", "--vptat", "0.52"], "vref"),
        (["--vref", "1.19", "--vbe", "0.70", "--vptat", "nan"], "vptat"),
        (["--vref", "1.25", "--vbe", "0.70", "--vptat", "0.52"], "vref"),
    ],
    ids=["swapped", "text", "nan", "inconsistent"],
)
def test_command_rejects_bad_reading(arguments, name):
    result = run_command(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"{name} reading" in result.stderr


def test_command_rejects_missing_reading():
    result = run_command("--vref", "1.19", "--vbe", "0.70")
    assert result.returncode == 2
    assert "--vptat" in result.stderr
