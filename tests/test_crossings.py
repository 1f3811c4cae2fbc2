"""Crossing record readout."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Load the driver script as a module
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

LIMITS = {
    "spec": [
        {"name": "psrr_1khz", "figure": "psrr.psrr_db", "min": 50, "unit": "dB"},
        {"name": "function_typical", "figure": "dc.vref_v", "min": 1.18, "max": 1.22, "unit": "V", "corners": ["tt"]},
        {"name": "function_corners", "figure": "dc.vref_v", "min": 1.16, "max": 1.24, "unit": "V"},
        {"name": "trim_step", "figure": "trimrange.step_max_mv", "max": 3, "unit": "mV", "at": {"temp": 27}},
        {"name": "startup_ramp", "figure": "startup.ramp_us", "max": 50, "unit": "us"},
    ]
}
OUTPUT = (
    "psrr ss_hot: psrr_db=48.992\n"
    "trimrange ss_hot temp=27.0: low_mv=44.983, high_mv=4x.0, step_max_mv=2.9681\n"
    "Not a sign-off.\n"
)


def test_figures_read_from_the_summary_line():
    values = crossings.parse_figures(OUTPUT, "trimrange", "ss_hot")
    assert crossings.figure_value(values, "low_mv") == 44.983
    assert crossings.figure_value(values, "step_max_mv") == 2.9681
    assert crossings.parse_figures(OUTPUT, "psrr", "ss_hot") == {"psrr_db": "48.992"}


def test_missing_or_garbled_figure_is_none():
    values = crossings.parse_figures(OUTPUT, "trimrange", "ss_hot")
    assert crossings.figure_value(values, "high_mv") is None
    assert crossings.figure_value(values, "vref_v") is None
    assert crossings.parse_figures(OUTPUT, "dc", "ss_hot") == {}


def test_minimum_row_judged_on_both_sides():
    assert crossings.judge(LIMITS, "psrr", "psrr_db", "ss_hot", {}, 48.99) == [("psrr_1khz", "at least 50 dB", "miss")]
    assert crossings.judge(LIMITS, "psrr", "psrr_db", "ss_hot", {}, 50.01) == [("psrr_1khz", "at least 50 dB", "pass")]


def test_window_row_judged_at_both_ends_and_typical_row_only_at_tt():
    low = crossings.judge(LIMITS, "dc", "vref_v", "ss_hot", {}, 1.15)
    high = crossings.judge(LIMITS, "dc", "vref_v", "ss_hot", {}, 1.25)
    assert low == high == [("function_corners", "1.16 to 1.24 V", "miss")]
    at_tt = crossings.judge(LIMITS, "dc", "vref_v", "tt", {}, 1.17)
    assert [cells[2] for cells in at_tt] == ["miss", "pass"]


def test_row_conditions_reported_when_the_run_differs():
    cold = crossings.judge(LIMITS, "trimrange", "step_max_mv", "ss_hot", {"temp": -40}, 2.0)
    assert cold == [("trim_step", "at most 3 mV", "pass, row held at temp 27")]
    warm = crossings.judge(LIMITS, "trimrange", "step_max_mv", "ss_hot", {"temp": 27}, 3.5)
    assert warm == [("trim_step", "at most 3 mV", "miss")]


def test_supply_figures_take_the_nearest_row_and_missing_ones_stay():
    assert crossings.judge(LIMITS, "dip", "recovery_us", "tt", {}, 60.0) == [("startup_ramp (nearest)", "at most 50 us", "miss")]
    assert crossings.judge(LIMITS, "dip", "recovery_us", "tt", {}, None) == [("startup_ramp (nearest)", "at most 50 us", "no figure")]
    assert crossings.judge(LIMITS, "dip", "shift_mv", "tt", {}, None) == [("none", "", "no figure")]
    assert crossings.judge(LIMITS, "dip", "shift_mv", "tt", {}, 0.0) == [("none", "", "no row")]
