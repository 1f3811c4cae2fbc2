"""Konref crossing runs."""

import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings/konref_crossings.toml"
LIMITS = ROOT / "signoff" / "konref.limits.toml"
RECORD = ROOT / "doc" / "crossings.md"
LOGS = ROOT / "build" / "crossings"

CROSSING_CORNERS = ["ss_cold_low_rc", "ff_hot_low_supply", "ss_hot", "ff_cold_high_rc"]
LOCKED_CORNERS = ["tt", "ss_cold", "ff_hot"]

# Block, bench, conditions given with --at, and the figures the bench must print
BLOCK_RUNS = [
    ("core and mirrors", "dc", {}, ["vref_v"]),
    ("A1 and A2", "loop", {"sel": 0}, ["pm_core_deg", "pm_vbe_deg"]),
    ("A1 and A2", "loop", {"sel": 2}, ["pm_core_deg", "pm_vbe_deg"]),
    ("A1 and A2", "psrr", {}, ["psrr_db"]),
    ("start-up", "startup", {}, ["enable_us", "ramp_us", "leak_na"]),
    ("test multiplexer", "testmode", {"sel": 1}, ["shift_mv"]),
    ("test multiplexer", "testmode", {"sel": 2}, ["shift_mv"]),
    ("test multiplexer", "testmode", {"sel": 3}, ["shift_mv"]),
    ("trim tree and logic", "trimrange", {}, ["low_mv", "high_mv", "step_max_mv"]),
    ("trim tree and logic", "trimrange", {"temp": 27}, ["low_mv", "high_mv", "step_max_mv"]),
    ("power-down", "powerdown", {}, ["ipd_na"]),
]
SUPPLY_RUNS = [
    ("whole reference", "ramp_1ms", {}, ["settle_us", "late_us", "vref_v"]),
    ("whole reference", "ramp_10ms", {}, ["settle_us", "late_us", "vref_v"]),
    ("whole reference", "dip", {}, ["recovery_us", "shift_mv", "vref_v"]),
    ("whole reference", "toggle", {}, ["enable_us", "shift_mv", "vref_v"]),
]

# Supply bench figures held to a locked row's figure; False marks the nearest row, not its own
ALIASES = {
    "ramp_1ms.vref_v": ("dc.vref_v", True),
    "ramp_10ms.vref_v": ("dc.vref_v", True),
    "dip.vref_v": ("dc.vref_v", True),
    "toggle.vref_v": ("dc.vref_v", True),
    "toggle.enable_us": ("startup.enable_us", True),
    "ramp_1ms.late_us": ("startup.ramp_us", False),
    "ramp_10ms.late_us": ("startup.ramp_us", False),
    "dip.recovery_us": ("startup.ramp_us", False),
}

RUN_MINUTES = 15
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def command(bench, corner, at):
    """Argument list of one signoff sim run."""
    arguments = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for key, value in at.items():
        arguments += ["--at", f"{key}={value}"]
    return arguments


def parse_figures(output, bench, corner):
    """Values named on signoff's summary line of one run, as strings."""
    values = {}
    for line in output.splitlines():
        if not line.startswith(f"{bench} {corner}") or ":" not in line:
            continue
        for name, value in re.findall(r"(\w+)=([^,\s]+)", line.split(":", 1)[1]):
            values[name] = value
    return values


def figure_value(values, name):
    """One figure as a float, or None when missing or garbled."""
    text = values.get(name)
    if text is None or not NUMBER.fullmatch(text):
        return None
    return float(text)


def rows_for(limits, bench, figure, corner):
    """Locked rows that judge a figure at a corner, each with whether it is the figure's own."""
    key = f"{bench}.{figure}"
    own = True
    if key in ALIASES:
        key, own = ALIASES[key]
    rows = []
    for row in limits.get("spec", []):
        if row.get("figure") != key:
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        rows.append((row, own))
    return rows


def limit_text(row):
    """Limit of a row as a short phrase."""
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    if "max" in row:
        return f"at most {row['max']:g} {unit}"
    return "none"


def meets(row, value):
    """Whether a value meets a row's bounds."""
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def off_conditions(row, conditions):
    """Row conditions that the run did not meet, as text, or an empty string."""
    missed = []
    for key, wanted in row.get("at", {}).items():
        allowed = wanted if isinstance(wanted, list) else [wanted]
        if key in conditions and float(conditions[key]) not in [float(a) for a in allowed]:
            missed.append(f"{key} {', '.join(f'{a:g}' for a in allowed)}")
    return "; ".join(missed)


def judge(limits, bench, figure, corner, conditions, value):
    """Table cells of one figure: row, limit and result, one set a row."""
    rows = rows_for(limits, bench, figure, corner)
    if not rows:
        return [("none", "", "no row" if value is not None else "no figure")]
    cells = []
    for row, own in rows:
        name = row["name"] + ("" if own else " (nearest)")
        if row.get("stretch"):
            name += " (stretch)"
        if value is None:
            result = "no figure"
        else:
            result = "pass" if meets(row, value) else "miss"
        off = off_conditions(row, conditions)
        if off and value is not None:
            result += f", row held at {off}"
        cells.append((name, limit_text(row), result))
    return cells


def bench_lines(bench):
    """The bench's own report lines from its last run log."""
    lines = []
    for log in sorted((ROOT / "build" / "signoff").glob(f"konref_crossings.sim.{bench}/spec/{bench}/*/run.log")):
        lines += [line.strip() for line in log.read_text(errors="replace").splitlines() if line.startswith(f"{bench}:")]
    return lines


def keep_logs(bench, corner, at, output):
    """Copy signoff's output and the run log into build/crossings."""
    tag = "_".join([corner, bench] + [f"{key}{value}" for key, value in at.items()])
    LOGS.mkdir(parents=True, exist_ok=True)
    (LOGS / f"{tag}.out").write_text(output)
    for log in (ROOT / "build" / "signoff").glob(f"konref_crossings.sim.{bench}/spec/{bench}/*/run.log"):
        shutil.copyfile(log, LOGS / f"{tag}.run.log")


def run_one(corner_table, block, bench, corner, at, figures):
    """Run one bench at one corner and return its record."""
    arguments = command(bench, corner, at)
    conditions = {"temp": corner_table[corner]["temp"], "vdd": corner_table[corner]["vdd"], **at}
    start = time.monotonic()
    process = subprocess.Popen(arguments, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=RUN_MINUTES * 60)
        status = "ran" if process.returncode == 0 and "ERROR" not in output else f"crashed (exit {process.returncode})"
    except subprocess.TimeoutExpired:
        # Stop the run's own process group, ngspice included
        os.killpg(process.pid, signal.SIGTERM)
        output, _ = process.communicate()
        status = f"timed out after {RUN_MINUTES} min"
    seconds = time.monotonic() - start
    keep_logs(bench, corner, at, output)
    values = parse_figures(output, bench, corner)
    return {
        "block": block,
        "bench": bench,
        "corner": corner,
        "at": at,
        "conditions": conditions,
        "command": " ".join(arguments),
        "status": status,
        "seconds": seconds,
        "figures": {name: figure_value(values, name) for name in figures},
        "notes": bench_lines(bench) if status == "ran" else [line.strip() for line in output.splitlines() if "error" in line.lower()][:3],
    }


def plan():
    """Every run in order: the crossing corners first, then the locked corners' supply runs."""
    runs = []
    for corner in CROSSING_CORNERS:
        runs += [(corner, *run) for run in BLOCK_RUNS + SUPPLY_RUNS]
    for corner in LOCKED_CORNERS:
        runs += [(corner, *run) for run in SUPPLY_RUNS]
    return runs


def corner_rows(corner_table, names):
    """Markdown table of corners."""
    lines = ["| Corner | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name in names:
        corner = corner_table[name]
        rc = f"{corner['res']} R, {corner['cap']} C" if "res" in corner else "nominal"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {rc} |")
    return lines


def at_text(at):
    """Conditions given with --at, as text."""
    return ", ".join(f"{key} {value}" for key, value in at.items())


def write_record(corner_table, limits, records, wall_seconds):
    """Write doc/crossings.md from the records."""
    lines = [
        "# Konref crossing runs",
        "",
        "The locked corners pair slow transistors with the cold end and high resistors, and fast transistors "
        "with the hot end and low resistors. The specification's ranges also allow the crossings below, where "
        "a block can stop working while every locked corner passes. Each block's shortest bench runs once at "
        "each crossing corner, and the supply benches (ramps of 1 ms and 10 ms, a dip to 0.8 V for 50 us and "
        "enable off for 5 us) run at the crossing and the locked corners. These runs are outside CI. You "
        "repeat them with",
        "",
        "    make crossings",
        "",
        "which runs `benches/crossings.py`, one `signoff sim` of `benches/crossings/konref_crossings.toml` at a "
        "time, and rewrites this file. That configuration holds the corners and bench entries only. Every "
        "figure is held to the locked row of `signoff/konref.limits.toml` that judges it in CI, and every "
        "run simulates the drawn core's extraction with the other blocks as schematics.",
        "",
        "## Corners",
        "",
        *corner_rows(corner_table, CROSSING_CORNERS),
        "",
        "The locked corners tt, ss_cold and ff_hot are in the same configuration, with the values of the "
        "locked file, for the supply benches alone.",
        "",
        "## Benches",
        "",
        "| Block | Bench | What shows it working |",
        "|---|---|---|",
        "| core and mirrors | dc | VREF at code 16 settled, and an operating point that agrees |",
        "| A1 and A2 | loop at sel 0 and 2, psrr | both loops' phase margins without and with the tester on node V, and the supply rejection at 1 kHz |",
        "| start-up | startup | start-up after enable and after a 10 us ramp, and the released cell's current |",
        "| test multiplexer | testmode at sel 1, 2 and 3 | VREF shift after each selection |",
        "| trim tree and logic | trimrange | VREF at all 32 codes, at the corner's temperature and at 27 C, where the trim rows hold |",
        "| power-down | powerdown | supply current with EN low |",
        "| whole reference | ramp_1ms, ramp_10ms, dip, toggle | start-up on slow ramps, recovery from a dip and from enable off |",
        "",
        "A result of pass or miss is against the row named beside it. \"Nearest\" marks a row that is held at "
        "another stimulus (the start-up rows are for a 10 us ramp), so its limit is a reference only. \"Row "
        "held at\" gives the row's own conditions where the run was made at others, such as the trim rows at "
        "27 C. \"No figure\" means that the bench printed none, because a check in it failed, and the bench's "
        "own line says which. \"No row\" marks a figure that no locked row judges.",
        "",
    ]

    # Tables by corner
    for corner in CROSSING_CORNERS + LOCKED_CORNERS:
        lines += [f"## {corner}", "", "| Block | Bench | Figure | Value | Row | Limit | Result | Command |", "|---|---|---|---|---|---|---|---|"]
        for record in [r for r in records if r["corner"] == corner]:
            bench = record["bench"] + (f" ({at_text(record['at'])})" if record["at"] else "")
            for figure, value in record["figures"].items():
                shown = f"{value:.5g}" if value is not None else record["status"] if record["status"] != "ran" else "missing"
                for row, limit, result in judge(limits, record["bench"], figure, corner, record["conditions"], value):
                    if record["status"] != "ran":
                        result = record["status"]
                    lines.append(f"| {record['block']} | {bench} | {figure} | {shown} | {row} | {limit} | {result} | `{record['command']}` |")
        lines.append("")
        notes = [(r, n) for r in records if r["corner"] == corner and r["tags"] for n in r["notes"]]
        if notes:
            lines += ["The benches' own lines for the runs with a miss, a missing figure or a failure:", ""]
            lines += [f"- `{r['command']}`: {n}" for r, n in notes]
            lines.append("")

    # Misses
    lines += [
        "## Misses",
        "",
        "A miss whose row is held at other conditions is not a miss of that row, but it shows how far the "
        "figure moves with them (the trim rows' reach and step scale with absolute temperature). The "
        "trimrange bench takes an operating point at each code, and above about 55 C such a point can fail "
        "to converge and end on a state that the circuit does not hold (see `benches/README.md`), so a "
        "trimrange figure at 125 C must be confirmed by a transient before it counts against the circuit.",
        "",
    ]
    misses = summary(limits, records)
    lines += [f"- {m}" for m in misses] if misses else ["None."]
    lines += ["", "## Run time", "", f"The whole run of {len(records)} simulations took {wall_seconds / 60:.1f} minutes, one at a time.", ""]
    RECORD.write_text("\n".join(lines))


def summary(limits, records):
    """One line for each miss, missing figure or failed run."""
    lines = []
    for record in records:
        tag = f"{record['corner']} {record['bench']}" + (f" ({at_text(record['at'])})" if record["at"] else "")
        if record["status"] != "ran":
            lines.append(f"{tag}: {record['status']}")
            continue
        for figure, value in record["figures"].items():
            for row, limit, result in judge(limits, record["bench"], figure, record["corner"], record["conditions"], value):
                if result.startswith("miss") or result == "no figure":
                    shown = f"{value:.5g}" if value is not None else "no value"
                    lines.append(f"{tag}: {figure} {shown} against {row}, {limit}, {result}")
    return lines


def main():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads(LIMITS.read_text())
    corner_table = {corner["name"]: corner for corner in config["corner"]}
    runs = plan()
    print(f"crossings: {len(runs)} runs, one at a time")

    # Run one simulation at a time
    records = []
    start = time.monotonic()
    for index, (corner, block, bench, at, figures) in enumerate(runs, 1):
        print(f"crossings: [{index}/{len(runs)}] {corner} {bench} {at_text(at)}".rstrip(), flush=True)
        record = run_one(corner_table, block, bench, corner, at, figures)
        shown = ", ".join(f"{name} {value:.5g}" if value is not None else f"{name} missing" for name, value in record["figures"].items())
        print(f"crossings:     {record['status']} in {record['seconds']:.1f} s: {shown}", flush=True)
        record["tags"] = summary(limits, [record])
        records.append(record)
    wall_seconds = time.monotonic() - start

    # Record and summarise
    write_record(corner_table, limits, records, wall_seconds)
    misses = summary(limits, records)
    print(f"crossings: wrote {RECORD.relative_to(ROOT)} after {wall_seconds / 60:.1f} min")
    for line in misses:
        print(f"crossings: {line}")
    print(f"crossings: {len(misses)} misses, missing figures or failed runs")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
