"""Konref crossing runs."""

import os
import re
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings/konref_crossings.toml"
RECORD = ROOT / "doc" / "crossings.md"
LOGS = ROOT / "build" / "crossings"

CROSSING_CORNERS = ["ss_cold_low_rc", "ff_hot_low_supply", "ss_hot", "ff_cold_high_rc"]
LOCKED_CORNERS = ["tt", "ss_cold", "ff_hot"]

# Block, bench and the conditions given with --at
BLOCK_RUNS = [
    ("core and mirrors", "dc", {}),
    ("A1 and A2", "loop", {"sel": 0}),
    ("A1 and A2", "loop", {"sel": 2}),
    ("A1 and A2", "psrr", {}),
    ("start-up", "startup", {}),
    ("test multiplexer", "testmode", {"sel": 1}),
    ("test multiplexer", "testmode", {"sel": 2}),
    ("test multiplexer", "testmode", {"sel": 3}),
    ("trim tree and logic", "trimrange", {}),
    ("power-down", "powerdown", {}),
]
SUPPLY_RUNS = [
    ("whole reference", "ramp_1ms", {}),
    ("whole reference", "ramp_10ms", {}),
    ("whole reference", "dip", {}),
    ("whole reference", "toggle", {}),
]
# The supply steps run in CI at the locked corners, so here at the crossings alone
STEP_RUNS = [
    ("whole reference", "supplystep", {}),
]

# Benches run side by side, each bench's runs one after another in its own run folder
WORKERS = 4
RUN_MINUTES = 15

SIGNOFF_MISS = re.compile(r"^row \S+, (missed|not measured)")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


def command(bench, corner, at):
    """Argument list of one signoff sim run."""
    arguments = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for key, value in at.items():
        arguments += ["--at", f"{key}={value}"]
    return arguments


def plan():
    """Every run: the block and supply benches at the crossing corners, the supply benches at the locked ones."""
    runs = []
    for corner in CROSSING_CORNERS:
        runs += [(corner, *run) for run in BLOCK_RUNS + SUPPLY_RUNS + STEP_RUNS]
    for corner in LOCKED_CORNERS:
        runs += [(corner, *run) for run in SUPPLY_RUNS]
    return runs


def run_one(corner, block, bench, at):
    """Run one bench at one corner and keep what signoff printed."""
    arguments = command(bench, corner, at)
    start = time.monotonic()
    process = subprocess.Popen(arguments, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=RUN_MINUTES * 60)
        status = f"ran, signoff exit {process.returncode}"
    except subprocess.TimeoutExpired:
        # Stop the run's own process group, ngspice included
        os.killpg(process.pid, signal.SIGTERM)
        output, _ = process.communicate()
        status = f"timed out after {RUN_MINUTES} min"

    # Keep signoff's output and the bench's own lines
    tag = "_".join([corner, bench] + [f"{key}{value}" for key, value in at.items()])
    LOGS.mkdir(parents=True, exist_ok=True)
    (LOGS / f"{tag}.out").write_text(output)
    own = []
    for log in (ROOT / "build" / "signoff").glob(f"konref_crossings.sim.{bench}/spec/{bench}/*/run.log"):
        text = log.read_text(errors="replace")
        (LOGS / f"{tag}.run.log").write_text(text)
        own += [line.strip() for line in text.splitlines() if line.startswith(f"{bench}:")]

    # Take signoff's figure and row lines as printed
    printed = [line.strip() for line in output.splitlines()
               if line.startswith(f"{bench} {corner}") or line.startswith("row ") or ERROR.search(line)]
    if not any(line.startswith(f"{bench} {corner}") and "=" in line for line in printed):
        status = f"no figure line ({status})"
    return {
        "block": block, "bench": bench, "corner": corner, "at": at, "status": status,
        "command": " ".join(arguments), "seconds": time.monotonic() - start,
        "printed": printed, "own": own,
    }


def run_bench(runs):
    """Run one bench's runs in order, reporting each."""
    records = []
    for corner, block, bench, at in runs:
        record = run_one(corner, block, bench, at)
        print(f"crossings: {record['command']}: {record['status']} in {record['seconds']:.0f} s", flush=True)
        for line in record["printed"]:
            print(f"crossings:     {line}", flush=True)
        records.append(record)
    return records


def write_record(records, wall_seconds):
    """Write doc/crossings.md from signoff's printed lines."""
    lines = [
        "# Konref crossing runs",
        "",
        "The locked corners pair slow transistors with the cold end and high resistors, and fast transistors "
        "with the hot end and low resistors. The specification's ranges also allow the crossings below, where "
        "a block can stop working while every locked corner passes. Each block's shortest bench runs once at "
        "each crossing corner, and the supply benches (ramps of 1 ms and 10 ms, a dip to 0.8 V for 50 us and "
        "enable off for 5 us) run at the crossing and the locked corners, and the supply-step bench at the crossings "
        "(CI runs it at the locked ones). Every run simulates the drawn core's "
        "extraction with the other blocks as schematics. These runs are outside CI. You repeat them with",
        "",
        "    make crossings",
        "",
        "which runs `benches/crossings.py` and rewrites this file. Its configuration, "
        "`benches/crossings/konref_crossings.toml`, includes the locked limits and adds the crossing corners, so "
        "that signoff judges each row at them. `signoff sim` prints every row that a bench's figures feed, at the "
        "corner it is given, whatever corners the row names, although function_typical is held at tt alone in "
        "CI. signoff exits 1 from a run in which a row is missed. The lines below are signoff's, as it printed them. The supply benches have no row "
        "of their own; their nearest rows are startup_ramp and startup_enable (50 us) for the settling times "
        "and function_corners for the final VREF. The supply-step bench's rows, supply_step_recovery and "
        "supply_step_excursion, are the project's own and are copied into the crossings' configuration.",
        "",
        "| Corner | Process | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
        "| ss_cold_low_rc | ss | 2.5 V | -40 C | low |",
        "| ff_hot_low_supply | ff | 2.5 V | 125 C | nominal |",
        "| ss_hot | ss | 4.0 V | 125 C | nominal |",
        "| ff_cold_high_rc | ff | 4.0 V | -40 C | high |",
        "",
        "| Block | Bench |",
        "|---|---|",
        "| core and mirrors | dc |",
        "| A1 and A2 | loop at sel 0 and 2, psrr |",
        "| start-up | startup |",
        "| test multiplexer | testmode at sel 1, 2 and 3 |",
        "| trim tree and logic | trimrange, which signoff runs at 27 C, where the trim rows hold |",
        "| power-down | powerdown |",
        "| whole reference | ramp_1ms, ramp_10ms, dip, toggle, supplystep |",
        "",
    ]
    for corner in CROSSING_CORNERS + LOCKED_CORNERS:
        lines += [f"## {corner}", ""]
        for record in [r for r in records if r["corner"] == corner]:
            lines.append(f"`{record['command']}` ({record['block']}), {record['status']} in {record['seconds']:.0f} s:")
            lines.append("")
            lines += [f"    {line}" for line in record["printed"]] or ["    (nothing printed)"]
            if not record["status"].startswith("ran") or any(SIGNOFF_MISS.match(line) for line in record["printed"]):
                lines += [f"    {line}" for line in record["own"]]
            lines.append("")

    # Gather what signoff marked as missed or not measured, and every failed run
    lines += ["## Misses", ""]
    misses = [f"{r['command']}: {line}" for r in records for line in r["printed"] if SIGNOFF_MISS.match(line)]
    misses += [f"{r['command']}: {r['status']}" for r in records if not r["status"].startswith("ran")]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    lines += ["", "## Run time", "",
              f"The {len(records)} runs took {wall_seconds / 60:.1f} minutes, {WORKERS} benches side by side.", ""]
    RECORD.write_text("\n".join(lines))
    return misses


def main():
    runs = plan()
    print(f"crossings: {len(runs)} runs, {WORKERS} benches side by side", flush=True)

    # Group the runs by bench, since runs of one bench share its run folder
    by_bench = {}
    for corner, block, bench, at in runs:
        by_bench.setdefault(bench, []).append((corner, block, bench, at))
    start = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        records = [record for group in pool.map(run_bench, by_bench.values()) for record in group]
    wall_seconds = time.monotonic() - start

    # Record, then fail only on runs that gave no figure
    misses = write_record(records, wall_seconds)
    failed = [r for r in records if not r["status"].startswith("ran")]
    print(f"crossings: wrote {RECORD.relative_to(ROOT)} after {wall_seconds / 60:.1f} min,"
          f" {len(misses)} lines under Misses, {len(failed)} failed runs", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
