"""Series metal and netlist reading tests."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import konref_core  # noqa: E402
import metal  # noqa: E402

FRACTIONS = {"R3": 7e-4, "R3 upper half": 7e-4, "R3 lower half": 7e-4, "R2": 7e-4, "R4": 7e-4, "RT'": 7e-4, "Rp": 7e-4}


def test_wire_and_cut_known_answers():
    # 100 um of met2 at 0.5 um is 200 squares of 0.125 ohm
    assert metal.wire_resistance("met2", 100.0, 0.5) == pytest.approx(25.0)
    assert metal.wire_resistance("met3", 47.0, 1.0) == pytest.approx(2.209)
    assert metal.cut_resistance("via1", 4) == pytest.approx(1.125)


def test_unit_segment_is_the_design_unit():
    assert metal.poly_resistance(35.65, 1.41) == pytest.approx(8501.0, abs=1.0)


def test_uniform_metal_leaves_f_rt_unchanged_in_ratio():
    nominal = {"RT": 42.5e3, "below": 150e3, "above": 20e3}
    share = 7e-4
    found = {name: share * value for name, value in nominal.items()}
    error, value = metal.divider_error({**found, "emitters": 0.0}, nominal)
    assert error == pytest.approx(share)
    assert value == pytest.approx(150e3 * 42.5e3 / 212.5e3)


def test_metal_in_rt_and_emitters_has_its_sign():
    nominal = {"RT": 40e3, "below": 100e3, "above": 60e3}
    error, _ = metal.divider_error({"RT": 10.0, "below": 0.0, "above": 0.0, "emitters": 0.0}, nominal)
    assert error == pytest.approx(10.0 / 40e3 - 10.0 / 200e3)
    error, value = metal.divider_error({"RT": 0.0, "below": 0.0, "above": 0.0, "emitters": -3.0}, nominal)
    assert error == pytest.approx(-3.0 / value)


def test_ratio_error_sign_and_halves():
    errors = metal.ratio_errors({**FRACTIONS, "R3": 9e-4, "R3 upper half": 6e-4})
    assert errors["R3 against R2"] == pytest.approx(0.02)
    assert errors["R3 upper half against lower half"] == pytest.approx(-0.01)


def test_worst_in_both_orders():
    assert metal.worst({"a": 0.01, "b": -0.03}) == ("b", -0.03)
    assert metal.worst({"b": -0.03, "a": 0.01}) == ("b", -0.03)
    assert metal.worst({"a": 0.03, "b": -0.01}) == ("a", 0.03)


def test_missing_or_garbled_metal_fails():
    partial = dict(FRACTIONS)
    del partial["R4"]
    with pytest.raises(ValueError):
        metal.ratio_errors(partial)
    with pytest.raises(ValueError):
        metal.ratio_errors({**FRACTIONS, "R2": math.nan})
    with pytest.raises(ValueError):
        metal.relative(-1.0, 1e3)
    with pytest.raises(ValueError):
        metal.relative(1.0, 0.0)
    with pytest.raises(ValueError):
        metal.worst({})
    with pytest.raises(ValueError):
        metal.cut_resistance("via1", 0)


def core_lines(r3_middle="MID", pair_t=2):
    """A small core netlist in the schematic's form."""
    lines = [
        "XRT_1 D rt_1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65",
        "XRT_2 rt_1 B VSS sky130_fd_pr__res_high_po w=1.41 l=35.65",
        "XR2_1 V r2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=35.65",
        "XR2_2 r2_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.40",
        f"XR3_1 VREF {r3_middle} VSS sky130_fd_pr__res_high_po w=1.41 l=35.65",
        "XR3_2 MID VSS VSS sky130_fd_pr__res_high_po w=1.41 l=35.65",
        "XR4_1 V F VSS sky130_fd_pr__res_high_po w=1.41 l=15.84",
        "XRP_1 VPTAT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=35.65",
        "XPA1 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "XPA2 DA A TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58",
    ]
    lines += [f"XPT{index} DT TAP TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58"
              for index in range(1, pair_t + 1)]
    return "\n".join(lines) + "\n"


def divider_lines():
    """A divider of two bottom units, 31 steps and a top part."""
    lines = ["xbottom1 BOTTOM bottom1 SUB sky130_fd_pr__res_high_po w=1.41 l=35.65",
             "xbottom2 bottom1 TAP31 SUB sky130_fd_pr__res_high_po w=1.41 l=35.65"]
    lines += [f"xstep{code} TAP{code + 1} TAP{code} SUB sky130_fd_pr__res_high_po w=1.41 l=1.50" for code in range(31)]
    lines.append("xtop1 TAP0 TOP SUB sky130_fd_pr__res_high_po w=1.41 l=18.15")
    return "\n".join(lines) + "\n"


@pytest.fixture
def netlists(tmp_path, monkeypatch):
    """Point the layout script at typed netlists in a temporary folder."""
    core, divider = tmp_path / "core.spice", tmp_path / "divider.spice"
    divider.write_text(divider_lines())
    monkeypatch.setattr(konref_core, "CORE_NETLIST", core)
    monkeypatch.setattr(konref_core, "DIVIDER_NETLIST", divider)
    return core


def test_segments_split_r3_at_mid(netlists):
    netlists.write_text(core_lines())
    kinds, steps, unit = konref_core.segments()
    assert unit == 35.65
    assert kinds["R3_upper"] == [35.65] and kinds["R3_lower"] == [35.65]
    assert sorted(kinds["R2"]) == [4.4, 35.65]
    assert kinds["R4"] == [15.84] and len(steps) == 31
    assert konref_core.pair_units() == (2, 20.0, 15.0)


def test_broken_chain_and_unequal_pair_fail(netlists):
    netlists.write_text(core_lines(r3_middle="r3_9"))
    with pytest.raises(ValueError):
        konref_core.segments()
    netlists.write_text(core_lines(pair_t=3))
    with pytest.raises(ValueError):
        konref_core.pair_units()
