"""Noise estimate tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from konref import models, noise

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LISTING = (CASES / "noise_listing.txt").read_text()

TRIM_SWITCH = "m.xdut.xtrim.xn_1.msky130_fd_pr__nfet_g5v0d10v5"
LOGIC_SWITCH = "m.xdut.xlogic.xn_2.msky130_fd_pr__nfet_g5v0d10v5"
FOUR_KT = 4 * 1.380649e-23 * 300.15

# A small ASCII rawfile of .noise, typed for these tests: three points, a switch of the trim tree,
# a logic NMOS whose channel noise reads nan, and one poly resistor
SPECTRA_TEXT = """Title: Konref noise case
Date: typed by hand
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 12
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
\t3\tonoise.m.xdut.xtrim.xn_1.msky130_fd_pr__nfet_g5v0d10v5\tvoltage-density
\t4\tonoise.m.xdut.xtrim.xn_1.msky130_fd_pr__nfet_g5v0d10v5.1overf\tvoltage-density
\t5\tonoise.m.xdut.xtrim.xn_1.msky130_fd_pr__nfet_g5v0d10v5.id\tvoltage-density
\t6\tonoise.m.xdut.xlogic.xn_2.msky130_fd_pr__nfet_g5v0d10v5\tvoltage-density
\t7\tonoise.m.xdut.xlogic.xn_2.msky130_fd_pr__nfet_g5v0d10v5.1overf\tvoltage-density
\t8\tonoise.m.xdut.xlogic.xn_2.msky130_fd_pr__nfet_g5v0d10v5.id\tvoltage-density
\t9\tonoise_r.xdut.xcore.x0.x0.rbody\tvoltage-density
\t10\tonoise_r.xdut.xcore.x0.x0.rbody_1overf\tvoltage-density
\t11\tonoise_r.xdut.xcore.x0.x0.rbody_thermal\tvoltage-density
Values:
 0\t1.0000000000000001e-01
\t1.0000000000000000e+00
\t2.0002497344081815e-06
\t2.0000249998437520e-06
\t1.9999999999999999e-06
\t1.0000000000000000e-08
\tnan
\t0.0000000000000000e+00
\tnan
\t2.9999999999999997e-08
\t0.0000000000000000e+00
\t2.9999999999999997e-08
 1\t1.0000000000000000e+01
\t1.0000000000000000e+00
\t2.0248209797411720e-07
\t2.0024984394500787e-07
\t1.9999999999999999e-07
\t1.0000000000000000e-08
\tnan
\t0.0000000000000000e+00
\tnan
\t2.9999999999999997e-08
\t0.0000000000000000e+00
\t2.9999999999999997e-08
 2\t1.0000000000000000e+03
\t1.0000000000000000e+00
\t3.7403208418530091e-08
\t2.2360679774997898e-08
\t2.0000000000000000e-08
\t1.0000000000000000e-08
\tnan
\t0.0000000000000000e+00
\tnan
\t2.9999999999999997e-08
\t0.0000000000000000e+00
\t2.9999999999999997e-08
"""


@pytest.fixture(scope="module")
def spectra(tmp_path_factory):
    """The typed rawfile, written where read_raw can open it."""
    path = tmp_path_factory.mktemp("noise") / "noise_spectra.raw"
    path.write_text(SPECTRA_TEXT)
    return path


# Rawfile

def test_raw_values_and_names(spectra):
    names, values = noise.read_raw(spectra)
    print(f"raw: {len(names)} vectors, {len(values)} points")
    assert names[0] == "frequency" and len(names) == 12
    assert values[:, 0].tolist() == [0.1, 10.0, 1000.0]
    assert values[1, names.index("onoise." + TRIM_SWITCH + ".1overf")] == pytest.approx(2e-7, rel=1e-12)
    assert np.isnan(values[2, names.index("onoise." + LOGIC_SWITCH + ".id")])


@pytest.mark.parametrize(
    "edit",
    [
        lambda text: text.rsplit("\n", 3)[0] + "\n",
        lambda text: text.replace("\t2.9999999999999997e-08", "\tthirty", 1),
        lambda text: text.replace("No. Points: 3", "No. Points: 4"),
        lambda text: text.replace("Flags: real", "Flags: complex"),
        lambda text: text.replace("Values:", "Numbers:"),
        lambda text: text.replace(" 1\t1.0000000000000000e+01", " 2\t1.0000000000000000e+01"),
    ],
)
def test_garbled_raw_raises(tmp_path, spectra, edit):
    path = tmp_path / "garbled.raw"
    path.write_text(edit(spectra.read_text()))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_missing_raw_raises(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")


# Contributions

def test_tree_splits_devices_from_sources(spectra):
    names, _ = noise.read_raw(spectra)
    leaves, parents = noise.contribution_tree(names)
    assert set(parents) == {"onoise." + TRIM_SWITCH, "onoise." + LOGIC_SWITCH, "onoise_r.xdut.xcore.x0.x0.rbody"}
    assert len(leaves) == 6 and "onoise_spectrum" not in leaves
    assert "onoise_r.xdut.xcore.x0.x0.rbody_thermal" in leaves


def test_tree_check_catches_a_wrong_parent(spectra):
    names, values = noise.read_raw(spectra)
    _, parents = noise.contribution_tree(names)
    noise.check_tree(names, values, parents)
    values[1, names.index("onoise." + TRIM_SWITCH)] *= 2
    with pytest.raises(noise.NoiseError):
        noise.check_tree(names, values, parents)


def corrected(spectra, order):
    names, values = noise.read_raw(spectra)
    switches = {TRIM_SWITCH: ("xdut.tap16", "xdut.xtrim.level1_8"), LOGIC_SWITCH: ("xdut.enb", "0")}
    switches = {device: switches[device] for device in order}
    transfers = {TRIM_SWITCH: np.full(3, 3e4), LOGIC_SWITCH: np.full(3, 2e-3)}
    conductances = {TRIM_SWITCH: 4e-4, LOGIC_SWITCH: 5e-4}
    return noise.corrected_power(names, values, switches, transfers, conductances, 27.0)


@pytest.mark.parametrize("order", [[TRIM_SWITCH, LOGIC_SWITCH], [LOGIC_SWITCH, TRIM_SWITCH]])
def test_switch_noise_replaced_by_4kt_gds(spectra, order):
    total, kit, negative, estimate = corrected(spectra, order)
    expected_estimate = FOUR_KT * (4e-4 * 9e8 + 5e-4 * 4e-6)
    print(f"switch estimate {estimate[1]:.4e} V^2/Hz, expected {expected_estimate:.4e}")
    assert estimate == pytest.approx(np.full(3, expected_estimate), rel=1e-4)
    assert total == pytest.approx(np.array([4e-12, 4e-14, 4e-16]) + 9e-16 + expected_estimate, rel=1e-9)
    assert negative == pytest.approx(np.full(3, -1e-18), rel=1e-6, abs=1e-24)
    assert kit[2] == pytest.approx(4e-16 + 1e-16 + 9e-16 - 1e-18, rel=1e-9)


def test_negative_source_off_the_switch_list_raises(spectra):
    names, values = noise.read_raw(spectra)
    switches = {TRIM_SWITCH: ("xdut.tap16", "xdut.xtrim.level1_8")}
    with pytest.raises(noise.NoiseError):
        noise.corrected_power(names, values, switches, {TRIM_SWITCH: np.ones(3)}, {TRIM_SWITCH: 1e-4}, 27.0)


def test_switch_without_channel_noise_raises(spectra):
    names, values = noise.read_raw(spectra)
    device = "m.xdut.xea.xsw.msky130_fd_pr__pfet_g5v0d10v5"
    switches = {device: ("a", "b"), LOGIC_SWITCH: ("xdut.enb", "0")}
    transfers = {device: np.ones(3), LOGIC_SWITCH: np.ones(3)}
    with pytest.raises(noise.NoiseError):
        noise.corrected_power(names, values, switches, transfers, {device: 1e-4, LOGIC_SWITCH: 1e-4}, 27.0)


# Figures

def test_thermal_power_known_answer():
    assert noise.boltzmann_4kt(27.0) == pytest.approx(1.6576e-20, rel=1e-4)
    assert noise.thermal_power(1e-3, 2e3, 27.0) == pytest.approx(FOUR_KT * 1e-3 * 4e6, rel=1e-9)
    assert noise.thermal_power(1e-3, 2e3, 125.0) == pytest.approx(FOUR_KT * 398.15 / 300.15 * 4e3, rel=1e-9)


@pytest.mark.parametrize("gds", [-1e-4, float("nan")])
def test_bad_conductance_raises(gds):
    with pytest.raises(noise.NoiseError):
        noise.thermal_power(gds, 1.0, 27.0)


def grid():
    return 10 ** (np.arange(-20, 121) / 20)


def test_band_rms_of_flicker_is_exact():
    frequencies = grid()
    rms = noise.band_rms(frequencies, 1e-10 / frequencies, 0.1, 10.0)
    print(f"1/f band rms {rms:.6e} V")
    assert rms == pytest.approx(math.sqrt(1e-10 * math.log(100.0)), rel=1e-9)


def test_band_rms_of_white_noise():
    frequencies = grid()
    assert noise.band_rms(frequencies, np.full(len(frequencies), 4e-16), 0.1, 10.0) == pytest.approx(
        math.sqrt(4e-16 * 9.9), rel=1e-3
    )
    assert noise.band_rms(frequencies, np.full(len(frequencies), 4e-16), 10.0, 1000.0) == pytest.approx(
        math.sqrt(4e-16 * 990.0), rel=1e-3
    )


def test_band_rms_refuses_bad_input():
    frequencies = grid()
    power = np.full(len(frequencies), 1e-16)
    power[25] = -1e-16
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequencies, power, 0.1, 10.0)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequencies, np.full(len(frequencies), np.nan), 0.1, 10.0)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequencies, np.full(len(frequencies), 1e-16), 0.15, 10.0)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequencies, np.full(len(frequencies), 1e-16), 10.0, 0.1)


def test_grid_index():
    frequencies = grid()
    assert frequencies[noise.grid_index(frequencies, 1e3)] == pytest.approx(1e3)
    with pytest.raises(noise.NoiseError):
        noise.grid_index(frequencies, 2e3)


# Resistor check

def test_resistor_at_4ktr_passes():
    density = math.sqrt(FOUR_KT * 8500.0)
    assert noise.check_resistor(8500.0, density, 27.0) == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("density", [0.0, math.sqrt(2 * FOUR_KT * 8500.0), math.sqrt(FOUR_KT * 8500.0 / 2), float("nan")])
def test_silent_or_wrong_resistor_raises(density):
    with pytest.raises(noise.NoiseError):
        noise.check_resistor(8500.0, density, 27.0)


# Listing, switches and device state

def test_listing_nodes():
    devices = noise.parse_listing(LISTING)
    assert len(devices) == 4
    assert devices["m.xdut.xtrim.xn_1_8_0.msky130_fd_pr__nfet_g5v0d10v5"] == ("xdut.tap16", "xdut.t0b", "xdut.xtrim.level1_8", "0")
    assert devices["m.xdut.xcore.x101.msky130_fd_pr__pfet_g5v0d10v5"][2] == "xdut.tail1"


def test_listing_without_mos_raises():
    with pytest.raises(noise.NoiseError):
        noise.parse_listing("  9131 : vsupply supply 0 3.3\n")


VOLTAGES = {"xdut.enb": 1e-6, "xdut.xlogic.enable": 3.3, "xdut.dt": 1.1, "xdut.tap": 0.7, "xdut.tail1": 1.9,
            "xdut.tap16": 0.7008, "xdut.t0b": 3.3, "xdut.xtrim.level1_8": 0.7}
CONDUCTANCES = {"m.xdut.xlogic.xn_enb.msky130_fd_pr__nfet_g5v0d10v5": 5e-4, "m.xdut.xcore.x101.msky130_fd_pr__pfet_g5v0d10v5": 2e-8,
                "m.xdut.xtrim.xn_1_8_0.msky130_fd_pr__nfet_g5v0d10v5": 3.7e-4, "m.xdut.xcore.x7.msky130_fd_pr__nfet_g5v0d10v5": 1e-3}


def test_switches_are_on_at_zero_drain_voltage():
    devices = noise.parse_listing(LISTING)
    switches = noise.find_switches(devices, VOLTAGES, CONDUCTANCES)
    assert switches == {
        "m.xdut.xlogic.xn_enb.msky130_fd_pr__nfet_g5v0d10v5": ("xdut.enb", "0"),
        "m.xdut.xtrim.xn_1_8_0.msky130_fd_pr__nfet_g5v0d10v5": ("xdut.tap16", "xdut.xtrim.level1_8"),
    }


@pytest.mark.parametrize("tap", [0.702, 0.698])
def test_drain_voltage_of_2_mv_is_no_switch(tap):
    devices = noise.parse_listing(LISTING)
    switches = noise.find_switches(devices, dict(VOLTAGES, **{"xdut.tap16": tap}), CONDUCTANCES)
    assert "m.xdut.xtrim.xn_1_8_0.msky130_fd_pr__nfet_g5v0d10v5" not in switches


def test_off_device_is_no_switch():
    devices = noise.parse_listing(LISTING)
    conductances = dict(CONDUCTANCES, **{"m.xdut.xlogic.xn_enb.msky130_fd_pr__nfet_g5v0d10v5": 1e-12})
    assert "m.xdut.xlogic.xn_enb.msky130_fd_pr__nfet_g5v0d10v5" not in noise.find_switches(devices, VOLTAGES, conductances)


def test_missing_node_or_conductance_raises():
    devices = noise.parse_listing(LISTING)
    voltages = dict(VOLTAGES)
    del voltages["xdut.xtrim.level1_8"]
    with pytest.raises(noise.NoiseError):
        noise.find_switches(devices, voltages, CONDUCTANCES)
    conductances = dict(CONDUCTANCES)
    del conductances["m.xdut.xcore.x7.msky130_fd_pr__nfet_g5v0d10v5"]
    with pytest.raises(noise.NoiseError):
        noise.find_switches(devices, VOLTAGES, conductances)


STATE = "@m.a[vds] = 1.25e+00\n@m.a[vgs] = -7.0e-01\n@m.b[vds] = 3.0e-08\n"


def test_same_state_passes_and_moved_state_raises():
    before = noise.parse_state(STATE)
    assert before == {"@m.a[vds]": 1.25, "@m.a[vgs]": -0.7, "@m.b[vds]": 3e-8}
    noise.check_same_state(before, noise.parse_state(STATE), "after")
    with pytest.raises(noise.NoiseError):
        noise.check_same_state(before, noise.parse_state(STATE.replace("1.25e+00", "1.2501e+00")), "after")
    with pytest.raises(noise.NoiseError):
        noise.check_same_state(before, noise.parse_state(STATE.split("\n", 1)[1]), "after")
    with pytest.raises(noise.NoiseError):
        noise.parse_state("@m.a[vds] = nonsense\n")


@pytest.mark.parametrize(
    "vref, node_a, kick", [(0.93, 0.69, 0.6), (0.0, 0.0, 3.3), (1.2, 0.1, 0.0), (1.35, 0.7, 0.0)]
)
def test_dead_or_half_started_state_raises(vref, node_a, kick):
    with pytest.raises(noise.NoiseError):
        noise.check_running({"konref_vref": vref, "konref_node_a": node_a, "konref_kick": kick}, "case")
    noise.check_running({"konref_vref": 1.1993, "konref_node_a": 0.697, "konref_kick": 0.03}, "case")


@pytest.mark.parametrize(
    "text",
    [
        "Using KLU as Direct Linear Solver\n",
        "Using SPARSE 1.3 as Direct Linear Solver\nError: no such vector onoise_total\n",
        "Using SPARSE 1.3 as Direct Linear Solver\ndoAnalyses: not found\n",
        "No. of Data Rows : 1\n",
    ],
)
def test_ngspice_failures_raise(text):
    with pytest.raises(noise.NoiseError):
        noise.check_output(text, "case.log")


# Whole reference

def test_noise_of_the_schematic(tmp_path):
    """Runs .noise on the schematic at tt; fails where ngspice or the kit is missing."""
    assert shutil.which("ngspice"), "ngspice is missing, so the noise estimate cannot run"
    header = tmp_path / "header.spice"
    header.write_text(models.header("tt"))
    cells = ["konref_core", "konref_divider", "konref_ea", "konref_vi", "konref_mirror", "konref_trim",
             "konref_startup", "konref_testmux", "konref_logic"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "circuit" / f"{cell}.spice").read_text() for cell in cells))

    result = noise.measure(str(header), str(netlist), str(tmp_path / "run"), top=str(ROOT / "circuit" / "konref.spice"))
    print(f"schematic noise {result['density_10hz']:.4g} and {result['density_1khz']:.4g} V/sqrt(Hz), {result['rms_0p1_10hz']:.4g} V rms")
    assert 1e-8 < result["density_1khz"] < result["density_10hz"] < 1e-3
    assert 0 < result["rms_0p1_10hz"] < 1e-2
    assert result["switches"] >= 5
    assert result["switch_1khz"] > 0 and result["resistor_1khz"] > 0


# Breakdown by device group

BREAKDOWN_LISTING = (CASES / "noise_breakdown_listing.txt").read_text()
PNP = "qsky130_fd_pr__pnp_05v5_w3p40l3p40"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"
NFET = "msky130_fd_pr__nfet_g5v0d10v5"

# Each device of the typed listing, its group, and its output noise power at 1 Hz and 1 kHz, in
# units of 1e-16 V^2/Hz; the powers at 1 Hz add up to 100 units, at 1 kHz to 10
BREAKDOWN_POWERS = {
    f"q.xdut.xcore.x37.{PNP}": ("Q1 and Q2 pnps", 30.0, 1.0),
    f"q.xdut.xcore.x15.{PNP}": ("Q1 and Q2 pnps", 20.0, 1.0),
    f"q.xdut.xcore.x164.{PNP}": ("Q3", 10.0, 0.5),
    f"q.xdut.xcore.x109.{PNP}": ("others", 0.0, 0.0),
    f"m.xdut.xcore.x101.{PFET}": ("A1 pair", 12.0, 0.5),
    f"m.xdut.xcore.x102.{PFET}": ("others", 1.0, 0.0),
    "r.xdut.xcore.x1.x0.rbody": ("R2", 2.0, 1.0),
    "r.xdut.xcore.x2.x0.rhead": ("R2", 1.0, 0.5),
    "r.xdut.xcore.x3.x0.rbody": ("R4", 4.0, 1.0),
    "r.xdut.xcore.x4.x0.rbody": ("RT", 2.0, 0.5),
    "r.xdut.xcore.x5.x0.rbody": ("RT", 1.0, 0.5),
    "r.xdut.xcore.x6.x0.rbody": ("divider", 0.5, 0.25),
    "r.xdut.xcore.x8.x0.rbody": ("divider", 0.5, 0.25),
    "r.xdut.xcore.x9.x0.rbody": ("R3", 3.0, 1.0),
    "r.xdut.xcore.x10.x0.rbody": ("R3", 1.0, 0.5),
    f"m.xdut.xmirror.xmv_1.{PFET}": ("VBE copies", 5.0, 0.5),
    f"m.xdut.xmirror.xmbc.{PFET}": ("cascodes and bias", 1.0, 0.25),
    f"m.xdut.xmirror.xmr1.{PFET}": ("PTAT copies into VREF and Rp", 2.0, 0.25),
    f"m.xdut.xea.xla1.{NFET}": ("A1 load", 2.0, 0.25),
    f"m.xdut.xvi.xpa1.{PFET}": ("A2 pair", 1.0, 0.25),
    f"m.xdut.xvi.xpv1.{PFET}": ("A2 pair", 0.0, 0.0),
    "rsupply": ("bench sources", 1.0, 0.0),
}


def breakdown_case():
    """Output-noise vectors of the typed listing's devices, split into sources as ngspice names them."""
    names, columns = ["frequency", "onoise_spectrum"], [[1.0, 1e3], [0.0, 0.0]]
    total = np.zeros(2)
    for device, (_, low, high) in BREAKDOWN_POWERS.items():
        power = np.array([low, high]) * 1e-16
        total += power
        if device.startswith("m."):
            parent, parts = "onoise." + device, [".1overf", ".id"]
        else:
            parent, parts = "onoise_" + device, ["_1overf", "_thermal"]
        names.append(parent)
        columns.append(np.sqrt(power))
        for part in parts:
            names.append(parent + part)
            columns.append(np.sqrt(power / len(parts)))
    columns[1] = np.sqrt(total)
    return names, np.array(columns).T, total


def test_breakdown_known_answer():
    names, values, total = breakdown_case()
    elements = noise.parse_elements(BREAKDOWN_LISTING)
    powers = noise.device_powers(names, values, {}, {}, {}, 27.0)
    table, sums, largest = noise.breakdown(powers, elements, values[:, 0], total)
    noise.report_breakdown(table, sums, largest, print)
    expected = {}
    for group, low, high in BREAKDOWN_POWERS.values():
        expected.setdefault(group, [0.0, 0.0])
        expected[group][0] += low * 1e-16
        expected[group][1] += high * 1e-16
    for group in noise.GROUPS:
        low, high = expected.get(group, [0.0, 0.0])
        assert table[group][1.0] == pytest.approx(low, rel=1e-9, abs=1e-30), group
        assert table[group][1e3] == pytest.approx(high, rel=1e-9, abs=1e-30), group
    assert 100 * table["Q1 and Q2 pnps"][1.0] / sums[1.0] == pytest.approx(50.0)
    assert largest[1.0][0] == (f"q.xdut.xcore.x37.{PNP}", pytest.approx(30e-16))


def test_chains_join_through_passing_nodes_only():
    chains = noise.resistor_chains(noise.parse_elements(BREAKDOWN_LISTING))
    print(chains)
    assert chains["r.xdut.xcore.x1.x0"] == chains["r.xdut.xcore.x2.x0"] == {"xdut.v", "0"}
    assert chains["r.xdut.xcore.x4.x0"] == {"xdut.d", "xdut.xcore.b"}
    assert chains["r.xdut.xcore.x9.x0"] == {"vref", "0"}
    assert chains["r.xdut.xcore.x8.x0"] == chains["r.xdut.xcore.x6.x0"] == {"xdut.xcore.b", "xdut.tap1"}


def test_r3_split_by_a_gate_on_mid_stays_r3():
    listing = BREAKDOWN_LISTING + f"  2954 : m.xdut.xbuffer.xp1.{PFET} xdut.xbuffer.o xdut.mid xdut.xbuffer.t vdd xdut.xbuffer.xp1:phv_model\n"
    elements = noise.parse_elements(listing)
    chains = noise.resistor_chains(elements)
    assert chains["r.xdut.xcore.x9.x0"] == {"vref", "xdut.mid"}
    assert noise.group_of("r.xdut.xcore.x9.x0.rbody", elements, chains, ["xdut.xcore.b"]) == "R3"
    assert noise.group_of("r.xdut.xcore.x10.x0.rhead", elements, chains, ["xdut.xcore.b"]) == "R3"
    assert noise.group_of(f"m.xdut.xbuffer.xp1.{PFET}", elements, chains, ["xdut.xcore.b"]) == "others"


def test_switch_channel_replaced_in_the_breakdown():
    names, values, total = breakdown_case()
    device = f"m.xdut.xtrim.xn_1.{NFET}"
    names += ["onoise." + device, "onoise." + device + ".1overf", "onoise." + device + ".id"]
    values = np.column_stack([values, [np.nan, np.nan], [0.0, 0.0], [np.nan, np.nan]])
    transfer = np.array([1e3, 1e3])
    powers = noise.device_powers(names, values, {device: ("xdut.tap16", "xdut.xtrim.level1")}, {device: transfer}, {device: 1e-6}, 27.0)
    assert powers[device] == pytest.approx(FOUR_KT * 1e-6 * 1e6, rel=1e-9)
    elements = noise.parse_elements(BREAKDOWN_LISTING)
    table, _, _ = noise.breakdown(powers, elements, values[:, 0], total + powers[device])
    assert table["tap selector"][1.0] == pytest.approx(FOUR_KT, rel=1e-9)


def test_groups_that_miss_the_total_raise():
    names, values, total = breakdown_case()
    elements = noise.parse_elements(BREAKDOWN_LISTING)
    powers = noise.device_powers(names, values, {}, {}, {}, 27.0)
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.breakdown(powers, elements, values[:, 0], total * 1.01)


def test_unlisted_noisy_device_raises():
    names, values, total = breakdown_case()
    elements = noise.parse_elements(BREAKDOWN_LISTING.replace("xmv_1", "xmv_9", 1))
    powers = noise.device_powers(names, values, {}, {}, {}, 27.0)
    with pytest.raises(noise.NoiseError, match="not in the listing"):
        noise.breakdown(powers, elements, values[:, 0], total)


def test_second_q2_emitter_net_raises():
    names, values, total = breakdown_case()
    elements = noise.parse_elements(BREAKDOWN_LISTING.replace("0 0 0 0 xdut.xcore.x109", "0 0 xdut.xcore.b2 0 xdut.xcore.x109"))
    powers = noise.device_powers(names, values, {}, {}, {}, 27.0)
    with pytest.raises(noise.NoiseError, match="emitter nets"):
        noise.breakdown(powers, elements, values[:, 0], total)


def test_non_finite_source_off_a_switch_raises():
    names, values, total = breakdown_case()
    values[:, names.index(f"onoise_r.xdut.xcore.x1.x0.rbody_thermal")] = np.nan
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.device_powers(names, values, {}, {}, {}, 27.0)


def test_record_lists_every_group_and_the_total(tmp_path):
    import importlib.util

    spec = importlib.util.spec_from_file_location("noise_record", ROOT / "benches" / "noise.py")
    record = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(record)
    names, values, total = breakdown_case()
    powers = noise.device_powers(names, values, {}, {}, {}, 27.0)
    table, sums, largest = noise.breakdown(powers, noise.parse_elements(BREAKDOWN_LISTING), values[:, 0], total)
    result = {"density_10hz": 1e-6, "density_1khz": 1e-7, "rms_0p1_10hz": 1e-5, "switches": 0,
              "breakdown": table, "breakdown_total": sums, "largest": largest}
    path = tmp_path / "noise.md"
    record.record(path, result, "python3 benches/noise.py case.md", 1.0)
    text = path.read_text()
    print(text)
    rows = [line for line in text.splitlines() if line.startswith("| ") and line.count("|") == 6]
    shares = [float(row.split("|")[3]) for row in rows if not row.startswith("| Group") and not row.startswith("| total")]
    assert len(shares) == len(noise.GROUPS)
    assert sum(shares) == pytest.approx(100.0, abs=0.5)
    assert "| Q1 and Q2 pnps | 70.7 | 50.0 | 14.1 | 20.0 |" in text
