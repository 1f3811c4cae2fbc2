"""Trim and temperature readout tests."""

from pathlib import Path

import pytest

from konref import readout

CASES = Path(__file__).resolve().parent / "cases"
PRINTED = (CASES / "readout_print.txt").read_text()
NAMES = ["konref_vref", "konref_vtest", "konref_node_a"]


# Pin levels

def test_code_16_sets_only_trim4():
    levels = readout.pin_levels(3.3)
    print(f"code 16 levels {levels}")
    assert levels == {"en": 3.3, "trim4": 3.3, "trim3": 0.0, "trim2": 0.0, "trim1": 0.0, "trim0": 0.0, "sel1": 0.0, "sel0": 0.0}


@pytest.mark.parametrize(
    "code, high",
    [(0, set()), (1, {"trim0"}), (2, {"trim1"}), (22, {"trim4", "trim2", "trim1"}), (31, set(readout.TRIM_PINS))],
)
def test_code_bits(code, high):
    levels = readout.pin_levels(2.5, code=code)
    assert {pin for pin in readout.TRIM_PINS if levels[pin] == 2.5} == high
    assert {pin for pin in readout.TRIM_PINS if levels[pin] == 0.0} == set(readout.TRIM_PINS) - high


@pytest.mark.parametrize("name, sel1, sel0", [("vref", 0.0, 4.0), ("vbe", 4.0, 0.0), ("vptat", 4.0, 4.0)])
def test_select_bits(name, sel1, sel0):
    levels = readout.pin_levels(4.0, select=readout.SELECTS[name])
    assert (levels["sel1"], levels["sel0"]) == (sel1, sel0)


def test_disabled_pins():
    assert readout.pin_levels(3.3, enable=False)["en"] == 0.0


@pytest.mark.parametrize("code", [-1, 32, 16.0, True, "16"])
def test_bad_code_raises(code):
    with pytest.raises(ValueError):
        readout.pin_levels(3.3, code=code)


@pytest.mark.parametrize("select", [4, -1, None])
def test_bad_select_raises(select):
    with pytest.raises(readout.ReadoutError):
        readout.pin_levels(3.3, select=select)


@pytest.mark.parametrize("supply", [0.0, 6.0, None, "3.3", True, float("nan")])
def test_bad_supply_raises(supply):
    with pytest.raises(readout.ReadoutError):
        readout.pin_levels(supply)


def test_alter_lines_set_supply_and_pins():
    lines = readout.alter_lines(readout.pin_levels(2.5, code=1, select=3), 2.5)
    print("\n".join(lines))
    assert lines[0] == "alter vsupply dc = 2.5"
    assert "alter vtrim0 dc = 2.5" in lines
    assert "alter vtrim4 dc = 0" in lines
    assert "alter vsel1 dc = 2.5" in lines and "alter vsel0 dc = 2.5" in lines


def test_bench_circuit_loads_and_drives():
    text = readout.bench_circuit(3.3)
    for line in ["Rsupply supply vdd 10", "Ren en_drive en 1000", "Cload vref 0 10p", "Rtester vtest tester 1k", "Ctester tester 0 100p"]:
        assert line in text
    assert "v(xdut.pg)=1.8" in text


# Printed values

def test_parse_known_output():
    values = readout.parse_values(PRINTED, NAMES)
    print(values)
    assert values == {"konref_vref": 1.198638127636, "konref_vtest": 0.6964203623233, "konref_node_a": 0.6966688538796}


def test_parse_ignores_other_names():
    assert readout.parse_values(PRINTED + "other = 5\n", ["konref_vtest"]) == {"konref_vtest": 0.6964203623233}


def test_missing_value_raises():
    with pytest.raises(readout.ReadoutError, match="konref_node_a"):
        readout.parse_values(PRINTED.replace("konref_node_a = 6.966688538796e-01\n", ""), NAMES)


def test_empty_output_raises():
    with pytest.raises(readout.ReadoutError):
        readout.parse_values("", NAMES)


@pytest.mark.parametrize("word", ["nan", "inf", "1.2.3", "1.19e", "--1", "volts"])
def test_garbled_value_raises(word):
    garbled = PRINTED.replace("konref_vtest = 6.964203623233e-01", f"konref_vtest = {word}")
    with pytest.raises(readout.ReadoutError):
        readout.parse_values(garbled, NAMES)


def test_twice_printed_value_raises():
    with pytest.raises(readout.ReadoutError, match="twice"):
        readout.parse_values(PRINTED + "konref_vref = 1.1e+00\n", NAMES)


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(xdut.a)",
        "Warning from checkvalid: vector nonexistent is not available or has zero length.",
        "doAnalyses: TRAN:  Timestep too small",
        "run simulation(s) aborted",
    ],
)
def test_reported_error_raises(line):
    with pytest.raises(readout.ReadoutError):
        readout.check_errors(PRINTED + line + "\n")


def test_clean_output_passes():
    readout.check_errors(PRINTED)


# Figures

def test_trim_error_known_answers():
    # 2 mV above, 3 mV below and right on 1.200 V
    assert readout.trim_error_mv(1.202) == pytest.approx(2.0, abs=1e-9)
    assert readout.trim_error_mv(1.197) == pytest.approx(3.0, abs=1e-9)
    assert readout.trim_error_mv(1.2) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("vref", [None, float("nan"), float("inf"), "1.2", True])
def test_bad_trimmed_vref_raises(vref):
    with pytest.raises(readout.ReadoutError):
        readout.trim_error_mv(vref)


def test_sweep_temperatures():
    temperatures = readout.sweep_temperatures()
    assert len(temperatures) == 34
    assert temperatures[0] == -40.0 and temperatures[-1] == 125.0
    assert all(later - earlier == 5.0 for earlier, later in zip(temperatures, temperatures[1:]))


def test_box_known_answer():
    # 2.4 mV of spread about 1.2 V over 165 C is 12.1212 ppm/C
    temperatures = readout.sweep_temperatures()
    vrefs = [1.2] * len(temperatures)
    vrefs[3], vrefs[20] = 1.2012, 1.1988
    assert readout.box_ppm(temperatures, vrefs) == pytest.approx(2.4e-3 / (1.2 * 165) * 1e6, rel=1e-9)
    assert readout.box_ppm(temperatures, vrefs) == pytest.approx(12.1212, abs=1e-3)


def test_box_worst_in_both_orders():
    # A bow with unequal ends, then the same sweep reversed
    temperatures = readout.sweep_temperatures()
    bow = [1.2 + 1e-4 * ((temperature - 40.0) / 10.0) ** 2 for temperature in temperatures]
    expected = (max(bow) - min(bow)) / (sum(bow) / len(bow) * 165.0) * 1e6
    print(f"bow box {expected:.4f} ppm/C")
    assert bow[0] != bow[-1]
    assert readout.box_ppm(temperatures, bow) == pytest.approx(expected, rel=1e-12)
    assert readout.box_ppm(temperatures[::-1], bow[::-1]) == pytest.approx(expected, rel=1e-12)


def test_box_uses_the_span():
    # Half the span doubles the coefficient
    vrefs = [1.2, 1.2012, 1.1988]
    assert readout.box_ppm([0.0, 40.0, 82.5], vrefs) == pytest.approx(2 * readout.box_ppm([0.0, 80.0, 165.0], vrefs))


@pytest.mark.parametrize(
    "temperatures, vrefs",
    [([27.0], [1.2]), ([0.0, 10.0], [1.2]), ([0.0, 10.0], [1.2, float("nan")]), ([5.0, 5.0], [1.2, 1.21]), ([0.0, 10.0], [0.0, 0.0])],
)
def test_bad_box_raises(temperatures, vrefs):
    with pytest.raises(readout.ReadoutError):
        readout.box_ppm(temperatures, vrefs)


# Simulator session

def test_session_reads_a_known_divider(tmp_path):
    log = tmp_path / "session.log"
    with readout.Simulator(CASES / "readout_divider.sp", tmp_path, log) as simulator:
        text = simulator.run(["op", "let konref_mid = v(mid)", "print konref_mid"])
        first = readout.parse_values(text, ["konref_mid"])["konref_mid"]
        text = simulator.run(["alter vsupply dc = 6", "op", "let konref_mid = v(mid)", "print konref_mid"])
        second = readout.parse_values(text, ["konref_mid"])["konref_mid"]
    print(f"divider reads {first} V, then {second} V")
    assert first == pytest.approx(2.0, rel=1e-9)
    assert second == pytest.approx(4.0, rel=1e-9)
    assert "konref_mid" in log.read_text()


def test_session_error_raises(tmp_path):
    with pytest.raises(readout.ReadoutError):
        with readout.Simulator(CASES / "readout_divider.sp", tmp_path, tmp_path / "session.log") as simulator:
            simulator.run(["op", "print v(nonexistent)"])


def test_missing_deck_input_raises(tmp_path):
    with pytest.raises(readout.ReadoutError, match="missing"):
        readout.write_deck(tmp_path / "deck.sp", "title", str(tmp_path / "nokit.spice"), str(CASES / "readout_divider.sp"), str(CASES / "readout_divider.sp"), 3.3)


# Settling by transient

class FakeSession:
    """Answers settle commands with a VREF that depends on the temperature."""

    def __init__(self, drift=0.0, kick=0.01, node_a=0.7, broken_at=None):
        self.drift = drift
        self.kick = kick
        self.node_a = node_a
        self.broken_at = broken_at
        self.temperature = None
        self.runs = 0

    def run(self, commands):
        self.runs += 1
        for command in commands:
            if command.startswith("option temp="):
                self.temperature = float(command.split("=")[1])
        if not any(command.startswith("tran ") for command in commands):
            return ""
        vref = 1.2 + 1e-5 * self.temperature
        kick = 0.4 if self.temperature == self.broken_at else self.kick
        return (
            f"konref_vref = {vref:.12e}\n"
            f"konref_vref_check = {vref - self.drift:.12e}\n"
            f"konref_vtest = {0.0:.12e}\n"
            f"konref_node_a = {self.node_a:.12e}\n"
            f"konref_kick = {kick:.12e}\n"
        )


@pytest.mark.parametrize(
    "vref, node_a, kick, running",
    [
        (1.2, 0.7, 0.01, True),
        (1.2, 0.7, 0.135, True),
        (1.2, 0.7, 0.3, False),
        (0.93, 0.58, 0.29, False),
        (1.35, 0.7, 0.01, False),
        (0.0, 0.0, 0.0, False),
        (1.2, 0.1, 0.0, False),
    ],
)
def test_running_state(vref, node_a, kick, running):
    assert readout.is_running(vref, node_a, kick) is running


def test_settle_known_answer():
    vref, vtest, node_a = readout.settle(FakeSession(), 90.0)
    assert vref == pytest.approx(1.2009, abs=1e-12)
    assert node_a == pytest.approx(0.7)


@pytest.mark.parametrize("drift", [3e-5, -3e-5])
def test_settle_still_moving_raises(drift):
    with pytest.raises(readout.ReadoutError, match="moving"):
        readout.settle(FakeSession(drift=drift), 90.0)


@pytest.mark.parametrize("session", [FakeSession(kick=0.4), FakeSession(node_a=0.0)])
def test_settle_not_running_raises(session):
    with pytest.raises(readout.ReadoutError, match="not running"):
        readout.settle(session, 27.0)


def test_sweep_settles_every_point():
    session = FakeSession()
    temperatures, vrefs = readout.read_sweep(session, 16, 2.5)
    print(f"sweep of {len(vrefs)} points in {session.runs} runs")
    assert len(vrefs) == len(temperatures) == 34
    assert vrefs[0] == pytest.approx(1.2 - 4e-4) and vrefs[-1] == pytest.approx(1.2 + 1.25e-3)


def test_sweep_fails_on_one_bad_point():
    with pytest.raises(readout.ReadoutError, match="90 C"):
        readout.read_sweep(FakeSession(broken_at=90.0), 16, 2.5)


# Continued sweep

# A small ngspice ASCII rawfile of the state that a sweep point ends on, typed in
RAW = """\
Title: konref state case
Date: Fri Dec 25 22:33:12  2026
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: 3
Variables:
	0	time	time
	1	v(vref)	voltage
	2	v(xdut.a)	voltage
	3	v(xdut.kick)	voltage
	4	v(m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5#body)	voltage
	5	i(vsupply)	current
Values:
 0	2.400000000000000e-05
	1.199000000000000e+00
	7.000000000000000e-01
	3.000000000000000e-02
	1.000000000000000e-03
	-2.900000000000000e-05
 1	2.600000000000000e-05
	1.199004000000000e+00
	6.990000000000000e-01
	3.100000000000000e-02
	1.000000000000000e-03
	-2.900000000000000e-05
 2	3.000000000000000e-05
	1.199010000000000e+00
	6.980000000000000e-01
	3.200000000000000e-02
	1.000000000000000e-03
	-2.900000000000000e-05
"""
NODES = ["v(vref)", "v(xdut.a)", "v(xdut.kick)"]


def test_raw_known_answer():
    names, rows = readout.parse_raw(RAW)
    print(f"{len(names)} vectors, {len(rows)} points")
    assert names[0] == "time" and names[1] == "v(vref)" and len(names) == 6
    assert rows[1][0] == pytest.approx(26e-6, rel=1e-12)
    assert rows[2][1] == pytest.approx(1.19901, rel=1e-12)


@pytest.mark.parametrize(
    "old, new",
    [
        ("Values:\n", "Data:\n"),
        ("No. Points: 3", "No. Points: 4"),
        ("No. Variables: 6", "No. Variables: 5"),
        ("\t1.199004000000000e+00", "\tnan"),
        ("\t1.199004000000000e+00", "\tvolts"),
        (" 1\t2.6", " 7\t2.6"),
        ("\t6.980000000000000e-01\n", ""),
    ],
)
def test_garbled_raw_raises(old, new):
    assert old in RAW
    with pytest.raises(readout.ReadoutError):
        readout.parse_raw(RAW.replace(old, new))


def test_state_nodes_leave_out_inner_nodes_and_currents():
    names, _ = readout.parse_raw(RAW)
    assert readout.state_nodes(names) == NODES


def test_state_nodes_need_the_checked_nodes():
    with pytest.raises(readout.ReadoutError, match="xdut.kick"):
        readout.state_nodes(["time", "v(vref)", "v(xdut.a)"])


def test_state_lines_known_text():
    assert readout.state_lines(["v(vref)", "v(xdut.a)"]) == (
        ".param konref_state0=0\n.param konref_state1=0\n.ic v(vref)={konref_state0}\n.ic v(xdut.a)={konref_state1}\n"
    )


def test_end_state_known_answer():
    names, rows = readout.parse_raw(RAW)
    state = readout.end_state(names, rows, NODES, 30.0, 25.0, "in the case")
    assert state == {"v(vref)": 1.19901, "v(xdut.a)": 0.698, "v(xdut.kick)": 0.032}


@pytest.mark.parametrize("sign", [1, -1])
def test_end_state_still_moving_raises(sign):
    # VREF 25 uV away at 25 us, interpolated halfway between the first two points
    names, rows = readout.parse_raw(RAW)
    rows = [list(row) for row in rows]
    rows[0][1] = rows[1][1] = 1.19901 - sign * 25e-6
    with pytest.raises(readout.ReadoutError, match="moving"):
        readout.end_state(names, rows, NODES, 30.0, 25.0, "in the case")


def test_end_state_interpolates_the_check():
    # 30 uV at 24 us and 10 uV at 26 us below the end make 20 uV at 25 us, just inside
    names, rows = readout.parse_raw(RAW)
    rows = [list(row) for row in rows]
    rows[0][1], rows[1][1] = 1.19901 - 30e-6, 1.19901 - 10e-6 + 1e-9
    readout.end_state(names, rows, NODES, 30.0, 25.0, "in the case")
    rows[1][1] = 1.19901 - 10e-6 - 2e-9
    with pytest.raises(readout.ReadoutError, match="moving"):
        readout.end_state(names, rows, NODES, 30.0, 25.0, "in the case")


@pytest.mark.parametrize("column, value", [(3, 0.4), (2, 0.1), (1, 0.93)])
def test_end_state_not_running_raises(column, value):
    names, rows = readout.parse_raw(RAW)
    rows = [list(row) for row in rows]
    rows[-1][column] = value
    with pytest.raises(readout.ReadoutError, match="not running|moving"):
        readout.end_state(names, rows, NODES, 30.0, 25.0, "in the case")


@pytest.mark.parametrize("stop, check", [(40.0, 25.0), (30.0, 20.0)])
def test_end_state_wrong_span_raises(stop, check):
    names, rows = readout.parse_raw(RAW)
    with pytest.raises(readout.ReadoutError, match="runs from"):
        readout.end_state(names, rows, NODES, stop, check, "in the case")


class FakeContinuedSession:
    """Writes a settled tail for each transient, VREF rising 10 uV a degree."""

    def __init__(self, folder, broken_at=None):
        self.folder = str(folder)
        self.broken_at = broken_at
        self.temperature = None
        self.start = self.stop = None
        self.commands = []

    def run(self, commands):
        self.commands.extend(commands)
        for command in commands:
            if command.startswith("option temp="):
                self.temperature = float(command.split("=")[1])
            if command.startswith("tran "):
                self.stop, self.start = (float(word.rstrip("u")) for word in command.split()[2:4])
            if command.startswith("write "):
                self.write(command.split()[1])
        return ""

    def write(self, name):
        vref = 1.2 + 1e-5 * self.temperature
        kick = 0.4 if self.temperature == self.broken_at else 0.03
        times = [self.start, (self.start + self.stop) / 2, self.stop]
        lines = ["Title: fake", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 4", "No. Points: 3", "Variables:",
                 "\t0\ttime\ttime", "\t1\tv(vref)\tvoltage", "\t2\tv(xdut.a)\tvoltage", "\t3\tv(xdut.kick)\tvoltage", "Values:"]
        for index, time in enumerate(times):
            lines += [f" {index}\t{time * 1e-6:.15e}", f"\t{vref:.15e}", "\t7e-01", f"\t{kick:.15e}"]
        with open(f"{self.folder}/{name}", "w") as raw:
            raw.write("\n".join(lines) + "\n")


def continued_inputs(tmp_path):
    top = CASES / "readout_divider.sp"
    return ("fake deck", str(top), str(top), str(top), 3.3)


def test_continued_sweep_known_answer(tmp_path):
    session = FakeContinuedSession(tmp_path)
    temperatures, vrefs = readout.read_sweep_continued(
        session, 22, 2.5, tmp_path / "nodes.sp", tmp_path / "state.sp", continued_inputs(tmp_path))
    print(f"continued sweep of {len(vrefs)} points, {len(session.commands)} commands")
    assert len(vrefs) == len(temperatures) == 34
    assert vrefs[0] == pytest.approx(1.2 - 4e-4, abs=1e-12) and vrefs[-1] == pytest.approx(1.2 + 1.25e-3, abs=1e-12)

    # Check that each later point starts from the last one's state at the code and supply
    assert session.commands.count("reset") == 33
    assert not any(command.endswith(" uic") for command in session.commands)
    assert sum(command.startswith("tran 1u 60u ") for command in session.commands) == 1
    assert sum(command.startswith("tran 1u 30u ") for command in session.commands) == 32

    # Check that the first step starts from -40 C's state and later ones along the last step
    assert "alterparam konref_state0=1.1996" in session.commands
    assert "alterparam konref_state0=1.1997" in session.commands
    assert "alterparam konref_state0=1.2012" in session.commands
    assert session.commands.count("alter vtrim2 dc = 2.5") == 34 and session.commands.count("alter vtrim0 dc = 0") == 34
    assert ".save" not in (tmp_path / "nodes.sp").read_text()
    assert ".ic v(xdut.kick)={konref_state2}" in (tmp_path / "state.sp").read_text()


def test_continued_sweep_fails_on_one_bad_point(tmp_path):
    with pytest.raises(readout.ReadoutError, match="at 90 C"):
        readout.read_sweep_continued(
            FakeContinuedSession(tmp_path, broken_at=90.0), 16, 3.3, tmp_path / "nodes.sp", tmp_path / "state.sp",
            continued_inputs(tmp_path))


def test_continued_sweep_fails_without_a_state(tmp_path):
    class Silent(FakeContinuedSession):
        def write(self, name):
            pass

    with pytest.raises(readout.ReadoutError, match="no state"):
        readout.read_sweep_continued(
            Silent(tmp_path), 16, 3.3, tmp_path / "nodes.sp", tmp_path / "state.sp", continued_inputs(tmp_path))


def test_extrapolated_state_steps_each_node_on():
    state = {"v(vref)": 1.2003, "v(xdut.a)": 0.690}
    previous = {"v(vref)": 1.2001, "v(xdut.a)": 0.699}
    start = readout.extrapolated(state, previous)
    print(f"start {start}")
    assert start["v(vref)"] == pytest.approx(1.2005, abs=1e-12)
    assert start["v(xdut.a)"] == pytest.approx(0.681, abs=1e-12)
    assert readout.extrapolated(state, None) == state


def test_extrapolated_state_needs_every_node():
    with pytest.raises(readout.ReadoutError, match="xdut.a"):
        readout.extrapolated({"v(vref)": 1.2, "v(xdut.a)": 0.69}, {"v(vref)": 1.2})


def test_continued_readings_power_up_then_continue(tmp_path):
    session = FakeContinuedSession(tmp_path)
    inputs = continued_inputs(tmp_path)

    # Check that the first reading powers up with uic and solves no operating point
    first = readout.read_vref(session, 20, 3.3, 27.0, inputs)
    print(f"first reading {first:.6f} V, {len(session.commands)} commands")
    assert first == pytest.approx(1.2 + 27e-5, abs=1e-12)
    assert sum(command.endswith(" uic") for command in session.commands) == 1
    assert "reset" not in session.commands and not any(command.startswith("dc ") for command in session.commands)

    # Check that the next one continues from the carried state without uic
    count = len(session.commands)
    second = readout.read_vref(session, 21, 3.3, 27.0, inputs)
    later = session.commands[count:]
    assert second == pytest.approx(first, abs=1e-12)
    assert "reset" in later and not any(command.endswith(" uic") for command in later)
    assert "alterparam konref_state0=1.20027" in later
    assert session.carried_state["v(vref)"] == pytest.approx(second, abs=1e-12)


def test_continued_readings_fail_when_not_running(tmp_path):
    with pytest.raises(readout.ReadoutError, match="not running after a 500 us power-up at 27 C"):
        readout.read_vref(FakeContinuedSession(tmp_path, broken_at=27.0), 16, 3.3, 27.0, continued_inputs(tmp_path))
