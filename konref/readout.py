"""Konref trim and temperature readouts."""

import math
import numbers
import os
import re
import subprocess

from konref import design, trim

# Test-pin selections
SELECT_OFF = 0
SELECTS = {"vref": 1, "vbe": 2, "vptat": 3}

# Trim conditions
TRIM_SUPPLY = 3.3
TRIM_TEMPERATURE = design.TRIM_TEMPERATURE

# Temperature sweep of the box coefficient, in C
SWEEP_LOW = -40.0
SWEEP_HIGH = 125.0
SWEEP_STEP = 5.0

# Running state: VREF window, node A conducting, start-up gate under the injectors' threshold, in V
RUNNING_VREF_LOW = 1.1
RUNNING_VREF_HIGH = 1.3
RUNNING_NODE_A = 0.3
RELEASED_KICK = 0.3

# Transient settle where an operating point is not trusted
SETTLE_STOP_US = 100.0
SETTLE_CHECK_US = 80.0
SETTLE_DRIFT = 20e-6

# Power-up of a continued reading from 0 V, long enough for the slowest start-up to settle
POWER_UP_STOP_US = 500.0
POWER_UP_CHECK_US = 480.0

# Settle of each later continued reading
# At ss_cold one seed's VPTAT reading still sat 9.8 mV off after 100 us at the sweep's drift limit,
# and within 0.15 mV of its operating point after 1 ms.
READING_STOP_US = 1000.0
READING_CHECK_US = 980.0

# Continued sweep: each temperature starts from the last one's node voltages
CONTINUE_STOP_US = 30.0
CONTINUE_CHECK_US = 25.0

# First continued point, which has no earlier step to extrapolate
CONTINUE_FIRST_STOP_US = 60.0
CONTINUE_FIRST_CHECK_US = 55.0
CONTINUE_MAX_STEP_US = 1.0
STATE_FILE = "tc_state.raw"
STATE_PARAMETER = "konref_state"

# Bench source resistances, in ohm
SUPPLY_RESISTANCE = 10
PIN_RESISTANCE = 1000

TRIM_PINS = ["trim4", "trim3", "trim2", "trim1", "trim0"]
SELECT_PINS = ["sel1", "sel0"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Init of every ngspice run, which ngspice reads from the folder it starts in
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# ngspice's notes when an operating point falls back on a transient
# After gmin and source stepping have failed, ngspice-45 takes the end of a short transient as the
# operating point and says so only in these two notes on stderr (tests/cases/fallback_log.txt).
# That point need not be a DC solution: a self-biased loop can sit dead there, or the start-up
# half on.
FALLBACK_NOTES = ("Note: Transient op started", "Note: Transient op finished successfully")
FALLBACK_WORDS = "transient op"

# Lines about stepping, each stepping's start and its outcomes, as ngspice-45 prints them
# Any other line about stepping, a cut one among them, fails the log.
STEPPING = "stepp"
STEPPING_START = re.compile(r"^Note: Starting (dynamic gmin|true gmin|gmin|source) stepping$", re.IGNORECASE)
STEPPING_END = re.compile(r"^(?:Note|Warning): (dynamic gmin|true gmin|gmin|source) stepping (completed|failed)$",
                          re.IGNORECASE)
ANALYSIS_NOTE = "Doing analysis at TEMP"


class ReadoutError(RuntimeError):
    """A simulation that failed or printed no usable value."""


def check_supply(supply):
    """Return the supply in V as a float, or raise ReadoutError."""
    if isinstance(supply, bool) or not isinstance(supply, numbers.Real) or not 2.0 <= supply <= 5.0:
        raise ReadoutError(f"supply must be a number of volts from 2.0 to 5.0, got {supply!r}")
    return float(supply)


def pin_levels(supply, code=design.MID_CODE, select=SELECT_OFF, enable=True):
    """Source voltage of every control pin for a code and a test-pin selection."""
    supply = check_supply(supply)
    code = design.check_code(code)
    if select not in (SELECT_OFF, *SELECTS.values()):
        raise ReadoutError(f"selection must be 0 to 3, got {select!r}")

    # Set TRIM4..TRIM0 from the code, MSB first
    levels = {"en": supply if enable else 0.0}
    for bit, pin in zip(range(4, -1, -1), TRIM_PINS):
        levels[pin] = supply if (code >> bit) & 1 else 0.0
    levels["sel1"] = supply if select & 2 else 0.0
    levels["sel0"] = supply if select & 1 else 0.0
    return levels


def alter_lines(levels, supply):
    """ngspice commands that set the supply and every control pin."""
    lines = [f"alter vsupply dc = {check_supply(supply):.6g}"]
    for pin, level in levels.items():
        lines.append(f"alter v{pin} dc = {level:.6g}")
    return lines


def running_nodesets(supply):
    """Nodesets at the running levels at tt, 27 C: VC, VG and NBIAS as the present circuit holds them."""
    return (f".nodeset v(xdut.a)=0.7 v(xdut.v)=0.7 v(xdut.pg)={supply - 1.5:.6g} v(xdut.vg)={supply - 1.75:.6g}"
            f" v(vref)=1.2 v(xdut.kick)=0 v(xdut.vc)={supply - 2.55:.6g} v(xdut.nbias)=1.1")


def bench_circuit(supply, save=True, levels="sweep"):
    """Bench netlist around the top: supply, pins, loads and start levels.

    Without the save line every node is kept, as the continued sweep needs. The noise estimate's
    operating point takes the present running levels (levels="running"); the sweeps keep the
    former ones, from which the model bench's sweep was shown to converge without the fallback.
    """
    supply = check_supply(supply)
    lines = [
        "* supply",
        "Vsupply supply 0 {:.6g}".format(supply),
        f"Rsupply supply vdd {SUPPLY_RESISTANCE}",
        "",
        "* pins through 1 kohm",
    ]
    for pin, level in pin_levels(supply).items():
        lines.append(f"V{pin} {pin}_drive 0 {level:.6g}")
        lines.append(f"R{pin} {pin}_drive {pin} {PIN_RESISTANCE}")

    # Load VREF with its gates and VTEST with the tester
    lines += [
        "",
        "* loads",
        "Cload vref 0 10p",
        "Rtester vtest tester 1k",
        "Ctester tester 0 100p",
        "",
        "xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 sel1 sel0 vref vtest konref",
        ".save v(vref) v(vtest) v(xdut.a) v(xdut.kick)" if save else "* every node saved",
        "",
        "* start near the running state",
        running_nodesets(supply) if levels == "running" else
        f".nodeset v(xdut.a)=0.7 v(xdut.v)=0.7 v(xdut.pg)={supply - 1.5:.6g}"
        f" v(xdut.vg)={supply - 1.5:.6g} v(vref)=1.2 v(xdut.kick)=0 v(xdut.vc)={0.4 * supply - 0.8:.6g}",
    ]
    return "\n".join(lines) + "\n"


def write_deck(path, title, header, netlist, top, supply, save=True, extra=""):
    """Write a deck of the top and its bench, with no analysis, and return its path."""
    for name in (header, netlist, top):
        if not os.path.isfile(name):
            raise ReadoutError(f"deck input {name} is missing")
    text = (
        f"{title}\n"
        f".include {os.path.abspath(header)}\n"
        f".include {os.path.abspath(netlist)}\n"
        f".include {os.path.abspath(top)}\n\n"
        f"{bench_circuit(supply, save)}\n"
        f"{extra}"
        ".end\n"
    )
    with open(path, "w") as deck:
        deck.write(text)
    return path


def parse_values(text, names):
    """Values that ngspice printed as 'name = number', one for each name."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in values:
            raise ReadoutError(f"ngspice printed {name} twice")
        if not re.fullmatch(NUMBER, word):
            raise ReadoutError(f"ngspice printed {name} as {word!r}, not a number")
        value = float(word)
        if not math.isfinite(value):
            raise ReadoutError(f"ngspice printed {name} as {word}")
        values[name] = value

    # Check that nothing is missing
    missing = [name for name in names if name not in values]
    if missing:
        raise ReadoutError(f"ngspice printed no value for {', '.join(missing)}")
    return values


def check_errors(text):
    """Raise ReadoutError if ngspice reported an error or a failed analysis."""
    for line in text.splitlines():
        stripped = line.strip()
        if (
            re.match(r"^(Error|ERROR)\b", stripped)
            or stripped.startswith("Warning from checkvalid")
            or "simulation(s) aborted" in stripped
            or "doAnalyses:" in stripped
        ):
            raise ReadoutError(f"ngspice: {stripped}")


def check_operating_points(text, where="ngspice", analysed=True):
    """Raise ReadoutError if a log shows the transient fallback, or is no whole log of a run.

    Every stepping that the log starts must end there, a failed stepping must be followed by
    ngspice's next step (another stepping, an error or the fallback), and a line about stepping
    must be one that ngspice prints. With analysed, the log must show an analysis. Returns the
    number of analyses.
    """
    if not isinstance(text, str) or not text.strip():
        raise ReadoutError(f"{where}: no ngspice log to check for the transient fallback")
    opened = None
    failed = None
    for line in text.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()

        # Fail the fallback in any wording
        if FALLBACK_WORDS in lowered:
            raise ReadoutError(f"{where}: an operating point needed ngspice's transient fallback ({stripped!r})")
        if re.match(r"^(Error|ERROR)\b", stripped):
            failed = None
        if STEPPING not in lowered:
            continue

        # Pair each stepping's start with its outcome
        start, end = STEPPING_START.match(stripped), STEPPING_END.match(stripped)
        if start:
            if opened:
                raise ReadoutError(f"{where}: {stripped!r} inside {opened} stepping; the log is garbled")
            opened, failed = start.group(1).lower(), None
        elif end:
            if end.group(1).lower() != opened:
                raise ReadoutError(f"{where}: {stripped!r} ends no stepping that the log started; the log is garbled")
            opened = None
            failed = stripped if end.group(2).lower() == "failed" else None
        else:
            raise ReadoutError(f"{where}: unknown stepping line {stripped!r}")
    if opened:
        raise ReadoutError(f"{where}: the log ends inside {opened} stepping; it is cut short")
    if failed:
        raise ReadoutError(f"{where}: the log ends at {failed!r}, before ngspice's next step; it is cut short")
    analyses = sum(1 for line in text.splitlines() if line.strip().startswith(ANALYSIS_NOTE))
    if analysed and analyses == 0:
        raise ReadoutError(f"{where}: the log shows no analysis")
    return analyses


def write_init(folder):
    """Write the run's .spiceinit: one thread and the kit's HSPICE mode."""
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(SPICE_INIT)


def run_batch(deck, folder, log, timeout=None):
    """Run a deck through ngspice in batch mode in folder and return (stdout, stderr).

    Writes both streams to log. Raises ReadoutError on a non-zero exit, an error or a failed
    analysis, a time-out, and an operating point that needed the transient fallback.
    """
    write_init(folder)
    try:
        result = subprocess.run(["ngspice", "-b", os.path.abspath(deck)], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        # Keep what ngspice printed before it was stopped; the streams come back as bytes here
        parts = [part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                 for part in (expired.stdout, expired.stderr)]
        with open(log, "w") as handle:
            handle.write(parts[0] + "\n* stderr\n" + parts[1] + f"\n* stopped after {timeout:g} s\n")
        raise ReadoutError(f"ngspice ran over {timeout:g} s on {deck}, see {log}") from None
    with open(log, "w") as handle:
        handle.write(result.stdout + "\n* stderr\n" + result.stderr)
    if result.returncode != 0:
        raise ReadoutError(f"ngspice exited with {result.returncode}, see {log}")

    # Check both streams, since ngspice's notes go to stderr
    try:
        check_errors(result.stdout + "\n" + result.stderr)
        check_operating_points(result.stdout + "\n" + result.stderr, "ngspice")
    except ReadoutError as error:
        raise ReadoutError(f"{error}, see {log}") from None
    return result.stdout, result.stderr


def is_running(vref, node_a, kick):
    """True for a state the chip settles in: core conducting and start-up released."""
    return RUNNING_VREF_LOW < vref < RUNNING_VREF_HIGH and node_a > RUNNING_NODE_A and kick < RELEASED_KICK


def sweep_temperatures():
    """Temperatures of the box sweep, in C."""
    count = round((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP) + 1
    return [SWEEP_LOW + SWEEP_STEP * index for index in range(count)]


def trim_error_mv(vref):
    """Distance of the trimmed VREF from 1.200 V, in mV."""
    if isinstance(vref, bool) or not isinstance(vref, numbers.Real) or not math.isfinite(vref):
        raise ReadoutError(f"trimmed VREF is {vref!r}, not a number of volts")
    return abs(vref - trim.TARGET) * 1e3


def box_ppm(temperatures, vrefs):
    """Box temperature coefficient, (max - min) / (mean x span) in ppm/C."""
    if len(temperatures) != len(vrefs) or len(vrefs) < 2:
        raise ReadoutError(f"box needs matching sweeps of two points or more, got {len(temperatures)} and {len(vrefs)}")
    for value in list(temperatures) + list(vrefs):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ReadoutError(f"box sweep holds {value!r}")
    span = max(temperatures) - min(temperatures)
    mean = sum(vrefs) / len(vrefs)
    if span <= 0 or mean <= 0:
        raise ReadoutError(f"box needs a temperature span and a positive output, got {span} C and {mean} V")
    return (max(vrefs) - min(vrefs)) / (mean * span) * 1e6


class Simulator:
    """One interactive ngspice run on a deck, fed command by command."""

    def __init__(self, deck, folder, log):
        self.folder = folder
        self.log = open(log, "w")
        self.count = 0

        # Write the run's own init, since ngspice reads it from the folder it starts in
        write_init(folder)
        self.path = log
        self.process = subprocess.Popen(
            ["ngspice", "-p", os.path.abspath(deck)],
            cwd=folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.run(["set num_threads=1", "set numdgt=12", "set width=200"])

    def run(self, commands):
        """Send commands, return what ngspice printed, and raise on an error."""
        self.count += 1
        marker = f"konref_done_{self.count}"
        for command in list(commands) + [f"echo {marker}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()

        # Read up to the marker
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise ReadoutError(f"ngspice stopped before {marker}")
            if line.strip() == marker:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        check_errors(text)
        check_operating_points(text, f"ngspice before {marker}", analysed=False)
        return text

    def close(self):
        """Quit ngspice and raise if it did not end cleanly."""
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            self.process.stdin.close()
            self.log.write(self.process.stdout.read())
            code = self.process.wait()
        finally:
            self.log.close()
        if code != 0:
            raise ReadoutError(f"ngspice exited with {code}")

        # Check the whole log again, the notes after the last command among them
        with open(self.path) as log:
            check_operating_points(log.read(), f"ngspice log {self.path}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()
        return False


def operating_point(simulator, levels, supply, temperature):
    """VREF, V(VTEST) and node A at a temperature, settled by transient if the op is not running."""
    names = ["konref_vref", "konref_vtest", "konref_node_a", "konref_kick"]
    text = simulator.run(
        alter_lines(levels, supply)
        + [
            f"dc temp {temperature:.6g} {temperature:.6g} 1",
            "let konref_vref = v(vref)",
            "let konref_vtest = v(vtest)",
            "let konref_node_a = v(xdut.a)",
            "let konref_kick = v(xdut.kick)",
            "print " + " ".join(names),
            "destroy all",
        ]
    )
    values = parse_values(text, names)
    if is_running(values["konref_vref"], values["konref_node_a"], values["konref_kick"]):
        return values["konref_vref"], values["konref_vtest"], values["konref_node_a"]
    return settle(simulator, temperature)


def settle(simulator, temperature):
    """VREF, V(VTEST) and node A at the end of a transient at a temperature.

    Under ngspice's HSPICE mode an operating point above about 55 C can land on a state the
    circuit never holds (start-up half on, VREF near 0.93 V); a transient from there settles as
    the chip does.
    """
    names = ["konref_vref", "konref_vref_check", "konref_vtest", "konref_node_a", "konref_kick"]
    text = simulator.run(
        [
            f"option temp={temperature:.6g}",
            f"tran 200n {SETTLE_STOP_US:.6g}u",
            "let konref_last = length(v(vref)) - 1",
            "let konref_vref = v(vref)[konref_last]",
            "let konref_vtest = v(vtest)[konref_last]",
            "let konref_node_a = v(xdut.a)[konref_last]",
            "let konref_kick = v(xdut.kick)[konref_last]",
            "let konref_vref_early = 0",
            f"meas tran konref_vref_early find v(vref) at={SETTLE_CHECK_US:.6g}u",
            "let konref_vref_check = konref_vref_early",
            "print " + " ".join(names),
            "destroy all",
        ]
    )
    values = parse_values(text, names)
    vref = values["konref_vref"]
    where = f"after a {SETTLE_STOP_US:g} us settle at {temperature:g} C"
    if not is_running(vref, values["konref_node_a"], values["konref_kick"]):
        raise ReadoutError(
            f"not running {where}: VREF {vref:.4f} V, node A {values['konref_node_a']:.4f} V, "
            f"start-up gate {values['konref_kick']:.3f} V"
        )
    if abs(vref - values["konref_vref_check"]) > SETTLE_DRIFT:
        raise ReadoutError(f"VREF still moving {where}: {vref - values['konref_vref_check']:+.6f} V in the last 20 us")
    return vref, values["konref_vtest"], values["konref_node_a"]


def read_test_pin(simulator, supply=TRIM_SUPPLY, temperature=TRIM_TEMPERATURE, inputs=None):
    """The three VTEST readings at code 16, as the tester takes them.

    With the deck's inputs, each reading is continued from the last state (read_points_continued);
    without them, each comes from its own operating point.
    """
    if inputs is not None:
        states = read_points_continued(simulator, [pin_levels(supply, select=select) for select in SELECTS.values()],
                                       supply, temperature, inputs)
        return {name: state["v(vtest)"] for name, state in zip(SELECTS, states)}
    readings = {}
    for name, select in SELECTS.items():
        _, vtest, _ = operating_point(simulator, pin_levels(supply, select=select), supply, temperature)
        readings[name] = vtest
    return readings


def read_vref(simulator, code, supply, temperature, inputs=None):
    """VREF at a code with the test pin off, continued from the last state when given the deck's inputs."""
    if inputs is not None:
        return read_points_continued(simulator, [pin_levels(supply, code=code)], supply, temperature, inputs)[0]["v(vref)"]
    vref, _, _ = operating_point(simulator, pin_levels(supply, code=code), supply, temperature)
    return vref


def read_sweep(simulator, code, supply):
    """VREF at a code over the box temperatures, each point settled by transient.

    A dc sweep of temperature is not used: under ngspice's HSPICE mode each of its points
    restarts from gmin stepping, and above about 55 C some land on states that are not
    solutions at all.
    """
    temperatures = sweep_temperatures()
    simulator.run(alter_lines(pin_levels(supply, code=code), supply))
    vrefs = []
    for temperature in temperatures:
        vref, _, _ = settle(simulator, temperature)
        vrefs.append(vref)
    return temperatures, vrefs


def parse_raw(text):
    """Vector names and rows of an ASCII rawfile of one real plot."""
    if "\nValues:\n" not in text:
        raise ReadoutError("rawfile has no values")
    head, values = text.split("\nValues:\n", 1)
    counts = {}
    for key in ("No. Variables", "No. Points"):
        match = re.search(rf"^{key}:\s*(\d+)\s*$", head, re.M)
        if not match:
            raise ReadoutError(f"rawfile has no '{key}' line")
        counts[key] = int(match.group(1))
    names = re.findall(r"^\t\d+\t(\S+)\t\S+\s*$", head, re.M)
    if len(names) != counts["No. Variables"] or not names:
        raise ReadoutError(f"rawfile lists {len(names)} vectors, not {counts['No. Variables']}")

    # Split the values into points, each an index followed by one number a vector
    words = values.split()
    width = len(names) + 1
    if counts["No. Points"] < 1 or len(words) != counts["No. Points"] * width:
        raise ReadoutError(f"rawfile holds {len(words)} words, not {counts['No. Points']} points of {len(names)} vectors")
    rows = []
    for point in range(counts["No. Points"]):
        chunk = words[point * width:(point + 1) * width]
        if chunk[0] != str(point):
            raise ReadoutError(f"rawfile point {point} is numbered {chunk[0]!r}")
        row = []
        for word in chunk[1:]:
            if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
                raise ReadoutError(f"rawfile holds {word!r}, not a number")
            row.append(float(word))
        rows.append(row)
    return names, rows


def state_nodes(names):
    """Node voltages that .ic can set: v(...) vectors other than devices' inner nodes."""
    nodes = [name for name in names if name.startswith("v(") and name.endswith(")") and "#" not in name]
    for needed in ("v(vref)", "v(xdut.a)", "v(xdut.kick)"):
        if needed not in nodes:
            raise ReadoutError(f"state has no {needed}")
    return nodes


def state_lines(nodes):
    """Deck lines that hold every node at a parameter for a transient's start, one a node."""
    lines = [f".param {STATE_PARAMETER}{index}=0" for index in range(len(nodes))]
    lines += [f".ic {node}={{{STATE_PARAMETER}{index}}}" for index, node in enumerate(nodes)]
    return "\n".join(lines) + "\n"


def end_state(names, rows, nodes, stop_us, check_us, where):
    """Node voltages at the end of a saved transient tail, checked for the running state."""
    column = {name: index for index, name in enumerate(names)}
    if names[0] != "time" or any(node not in column for node in nodes):
        raise ReadoutError(f"state {where} lacks time or a node")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ReadoutError(f"state {where} has times out of order")
    if abs(times[-1] - stop_us * 1e-6) > 1e-9 or not times[0] <= check_us * 1e-6:
        raise ReadoutError(f"state {where} runs from {times[0]:.3e} to {times[-1]:.3e} s, not over {check_us:g} to {stop_us:g} us")

    # Interpolate VREF at the check time
    vref = [row[column["v(vref)"]] for row in rows]
    check = check_us * 1e-6
    for index in range(len(times) - 1):
        if times[index] <= check <= times[index + 1]:
            share = (check - times[index]) / (times[index + 1] - times[index])
            early = vref[index] + share * (vref[index + 1] - vref[index])
            break
    else:
        early = vref[0]
    last = rows[-1]
    node_a, kick = last[column["v(xdut.a)"]], last[column["v(xdut.kick)"]]
    if not is_running(vref[-1], node_a, kick):
        raise ReadoutError(f"not running {where}: VREF {vref[-1]:.4f} V, node A {node_a:.4f} V, start-up gate {kick:.3f} V")
    if abs(vref[-1] - early) > SETTLE_DRIFT:
        raise ReadoutError(f"VREF still moving {where}: {vref[-1] - early:+.6f} V after {check_us:g} us")
    return {node: last[column[node]] for node in nodes}


def read_state(simulator, nodes, stop_us, check_us, where):
    """Write the saved tail of the last transient, read it back and check it."""
    path = os.path.join(simulator.folder, STATE_FILE)
    if os.path.exists(path):
        os.remove(path)
    simulator.run([f"write {STATE_FILE}", "destroy all"])
    if not os.path.isfile(path):
        raise ReadoutError(f"ngspice wrote no state {where}")
    with open(path) as raw:
        names, rows = parse_raw(raw.read())
    return names, rows, end_state(names, rows, nodes or state_nodes(names), stop_us, check_us, where)



def extrapolated(state, previous):
    """Each node's voltage stepped on by its change over the last step, or the state itself."""
    if previous is None:
        return dict(state)
    missing = [node for node in state if node not in previous]
    if missing:
        raise ReadoutError(f"the previous state has no {', '.join(missing[:3])}")
    return {node: 2.0 * value - previous[node] for node, value in state.items()}


def read_points_continued(simulator, level_sets, supply, temperature, inputs):
    """The reference's node voltages at one temperature for each set of pin levels, in turn.

    No operating point is solved from scratch, since with some mismatch seeds gmin and source
    stepping fail and only ngspice's transient fallback finds the running state. The first set
    powers up from 0 V in a transient with uic, which the start-up must bring to the running state;
    or, when the session already holds a state, starts from it. Each later set holds every node at
    the last state by the deck's .ic lines, solves the devices' inner nodes around them and releases
    them into a 1 ms transient. Every point must end running and with VREF still. The last state
    stays on the session for the next call and for read_sweep_continued.
    """
    title, header, netlist, top, deck_supply = inputs
    folder = simulator.folder
    nodes_deck = os.path.join(folder, "readings_nodes.sp")
    state_deck = os.path.join(folder, "readings_state.sp")
    simulator.run(["set filetype=ascii"])
    state = getattr(simulator, "carried_state", None)
    states = []
    for index, levels in enumerate(level_sets):
        lines = alter_lines(levels, supply) + [f"option temp={temperature:.6g}"]
        if state is None:
            # Power up from 0 V, every node saved
            write_deck(nodes_deck, title, header, netlist, top, deck_supply, save=False)
            where = f"after a {POWER_UP_STOP_US:g} us power-up at {temperature:g} C"
            simulator.run([f"source {os.path.abspath(nodes_deck)}"] + lines + [
                f"tran 200n {POWER_UP_STOP_US:.6g}u {POWER_UP_CHECK_US - 1:.6g}u 200n uic",
            ])
            _, _, state = read_state(simulator, None, POWER_UP_STOP_US, POWER_UP_CHECK_US, where)
            write_deck(state_deck, title, header, netlist, top, deck_supply, save=False, extra=state_lines(list(state)))
            simulator.run([f"source {os.path.abspath(state_deck)}"])
        else:
            # Continue from the last state at the new levels
            nodes = list(state)
            if index == 0:
                # Load the deck whose .ic lines carry the state, once a call
                if not os.path.isfile(state_deck):
                    write_deck(state_deck, title, header, netlist, top, deck_supply, save=False, extra=state_lines(nodes))
                simulator.run([f"source {os.path.abspath(state_deck)}"])
            where = f"after a {READING_STOP_US:g} us continuation at {temperature:g} C"
            simulator.run(
                [f"alterparam {STATE_PARAMETER}{number}={state[node]:.12g}" for number, node in enumerate(nodes)]
                + ["reset"] + lines
                + [f"tran 200n {READING_STOP_US:.6g}u {READING_CHECK_US - 1:.6g}u 200n"]
            )
            _, _, state = read_state(simulator, nodes, READING_STOP_US, READING_CHECK_US, where)
        states.append(state)
    simulator.carried_state = state
    return states


def read_sweep_continued(simulator, code, supply, deck_path, state_deck_path, deck_inputs):
    """VREF at a code over the box temperatures, each point continued from the last.

    The first temperature settles by a 100 us transient from an operating point. Each later one
    holds every node at a start state by the deck's .ic lines, carried as parameters (alterparam
    and reset), solves the devices' inner nodes around them, and releases them into a transient:
    60 us from the last point's end state for the first step, then 30 us from each node's end
    voltage stepped on by its change over the last step. Every point must end running and with
    VREF still.
    """
    title, header, netlist, top, deck_supply = deck_inputs
    temperatures = sweep_temperatures()
    levels = alter_lines(pin_levels(supply, code=code), supply)
    simulator.run(["set filetype=ascii"])

    # Settle the first temperature on the deck that keeps every node
    # Each transient saves from a step before its check time, so that the check is interpolated.
    # A state that the session holds from its readings is continued to the first temperature.
    carried = getattr(simulator, "carried_state", None)
    if carried is not None:
        state = read_points_continued(simulator, [pin_levels(supply, code=code)], supply, temperatures[0], deck_inputs)[0]
    else:
        write_deck(deck_path, title, header, netlist, top, deck_supply, save=False)
        where = f"after a {SETTLE_STOP_US:g} us settle at {temperatures[0]:g} C"
        simulator.run([f"source {os.path.abspath(deck_path)}"] + levels + [
            f"option temp={temperatures[0]:.6g}",
            f"tran 200n {SETTLE_STOP_US:.6g}u {SETTLE_CHECK_US - 1:.6g}u 200n",
        ])
        _, _, state = read_state(simulator, None, SETTLE_STOP_US, SETTLE_CHECK_US, where)
    nodes = list(state)

    # Carry the state as parameters of every node's .ic
    write_deck(state_deck_path, title, header, netlist, top, deck_supply, save=False, extra=state_lines(nodes))
    simulator.run([f"source {os.path.abspath(state_deck_path)}"])
    vrefs = [state["v(vref)"]]
    previous = None
    for temperature in temperatures[1:]:
        stop, check = (CONTINUE_STOP_US, CONTINUE_CHECK_US) if previous else (CONTINUE_FIRST_STOP_US, CONTINUE_FIRST_CHECK_US)
        where = f"after a {stop:g} us continuation at {temperature:g} C"

        # Start from the last state, stepped on along the last step's change
        # The loops ring for about 40 us after a step, so a start at the last state alone needs a
        # longer run; each node's own line brings the start within microvolts of the new state.
        start = extrapolated(state, previous)
        previous = state
        simulator.run(
            [f"alterparam {STATE_PARAMETER}{index}={start[node]:.12g}" for index, node in enumerate(nodes)]
            + ["reset"]
            + levels
            + [
                f"option temp={temperature:.6g}",
                f"tran {CONTINUE_MAX_STEP_US:.6g}u {stop:.6g}u {check - CONTINUE_MAX_STEP_US:.6g}u"
                f" {CONTINUE_MAX_STEP_US:.6g}u",
            ]
        )
        _, _, state = read_state(simulator, nodes, stop, check, where)
        vrefs.append(state["v(vref)"])
    return temperatures, vrefs
