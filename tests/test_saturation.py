"""Saturation margin tests."""

from pathlib import Path

import pytest

from konref import saturation

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PRINTED = (CASES / "saturation_print.txt").read_text()
PATHS = ["xvi.xtail", "xmirror.xns1", "xcore.x7"]


def schematic_cells(core):
    """The netlist text of the amplifiers and mirrors with a given core."""
    text = core
    for cell in ("konref_ea", "konref_vi", "konref_mirror"):
        text += (ROOT / "circuit" / f"{cell}.spice").read_text()
    return text


# Device list

def test_schematic_core_gives_every_source():
    text = schematic_cells((ROOT / "circuit" / "konref_core.spice").read_text())
    found = saturation.devices(saturation.subcircuits(text))
    paths = [path for path, _, _ in found]
    print(f"{len(found)} sources from the schematics")
    assert len(found) == len(saturation.SOURCES) + 32
    assert "xvi.xtail" in paths and "xea.xtail" in paths and "xcore.xpt16" in paths
    assert dict((path, model) for path, model, _ in found)["xea.xla1"] == "sky130_fd_pr__nfet_g5v0d10v5"


def test_extracted_core_pair_by_nets():
    cells = saturation.subcircuits((CASES / "saturation_core.spice").read_text())
    pair = dict(saturation.core_pair(cells))
    print(f"pair {pair}")
    assert pair == {"x7": "A1 pair, node A side", "x12": "A1 pair, node A side",
                    "x31": "A1 pair, tap side", "x40": "A1 pair, tap side"}


def test_pair_missing_a_side_fails():
    text = (CASES / "saturation_core.spice").read_text().replace(" TAP TAIL1 TAIL1 sky", " B TAIL1 TAIL1 sky")
    with pytest.raises(saturation.SaturationError, match="not found whole"):
        saturation.core_pair(saturation.subcircuits(text))


def test_missing_source_fails():
    text = schematic_cells((CASES / "saturation_core.spice").read_text()).replace("XTAIL TAIL2", "XTAILX TAIL2")
    with pytest.raises(saturation.SaturationError, match="konref_vi has no device xtail"):
        saturation.devices(saturation.subcircuits(text))


def test_vectors_name_the_wrapped_device():
    lines = saturation.control_lines([("xvi.xtail", "sky130_fd_pr__pfet_g5v0d10v5", "A2 tail")])
    assert "let saturation_vdsat_0 = @m.xdut.xvi.xtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat]" in lines


# Printed values and margins

def test_known_margins():
    values = saturation.parse_devices(PRINTED, PATHS)
    margins = saturation.margins_mv(values)
    print(f"margins {margins}")
    assert values["xvi.xtail"] == pytest.approx((0.269293, 0.299162))
    assert margins["xvi.xtail"] == pytest.approx(-29.869, abs=0.01)
    assert margins["xmirror.xns1"] == pytest.approx(12.2, abs=0.01)
    assert margins["xcore.x7"] == pytest.approx(823.2, abs=0.01)


def test_state_known():
    assert saturation.parse_state(PRINTED) == pytest.approx((1.1961, 0.813804, 0.018303))


@pytest.mark.parametrize("order", [["low", "high"], ["high", "low"]])
def test_worst_in_both_orders(order):
    levels = {"low": 12.5, "high": 40.0}
    path, margin = saturation.worst({name: levels[name] for name in order})
    assert (path, margin) == ("low", 12.5)


def test_worst_of_nothing_fails():
    with pytest.raises(saturation.SaturationError):
        saturation.worst({})


@pytest.mark.parametrize(
    "text, message",
    [
        (PRINTED.replace("saturation_device xmirror.xns1 0.1976 0.1854\n", ""), "no values for xmirror.xns1"),
        (PRINTED.replace("0.1976 0.1854", "0.1976 garbled"), "garbled"),
        (PRINTED.replace("0.1976 0.1854", "0.1976"), "garbled"),
        (PRINTED + "saturation_device xvi.xtail 0.3 0.2\n", "twice"),
        (PRINTED.replace("0.8824 0.0592", "nan 0.0592"), "garbled"),
        (PRINTED.replace("0.8824 0.0592", "1e999 0.0592"), "not finite"),
        (PRINTED + "saturation_device xvi.xother 0.3 0.2\n", "unknown device"),
    ],
)
def test_bad_device_lines_fail(text, message):
    with pytest.raises(saturation.SaturationError, match=message):
        saturation.parse_devices(text, PATHS)


@pytest.mark.parametrize(
    "text",
    [
        PRINTED.replace("saturation_state 1.1961 0.813804 0.018303\n", ""),
        PRINTED.replace("0.813804", "x"),
        PRINTED + "saturation_state 1.1961 0.813804 0.018303\n",
    ],
)
def test_bad_state_fails(text):
    with pytest.raises(saturation.SaturationError):
        saturation.parse_state(text)


def test_missing_deck_input_fails(tmp_path):
    with pytest.raises(saturation.SaturationError, match="missing"):
        saturation.write_deck(str(tmp_path / "deck.sp"), str(tmp_path / "no_header.spice"),
                              str(CASES / "saturation_core.spice"), str(ROOT / "circuit" / "konref.spice"), 3.3, [])


def test_masters_are_listed_apart():
    text = schematic_cells((ROOT / "circuit" / "konref_core.spice").read_text())
    cells = saturation.subcircuits(text)
    judged = {path for path, _, _ in saturation.devices(cells)}
    masters = {path for path, _, _ in saturation.masters(cells)}
    print(f"masters {sorted(masters)}")
    assert masters == {"xmirror.xmpg", "xmirror.xmpgc", "xmirror.xmvg", "xmirror.xmvgc"}
    assert not judged & masters


def test_missing_master_fails():
    text = schematic_cells((ROOT / "circuit" / "konref_core.spice").read_text()).replace("XMVGC VG", "XMVGX VG")
    with pytest.raises(saturation.SaturationError, match="xmvgc"):
        saturation.masters(saturation.subcircuits(text))
