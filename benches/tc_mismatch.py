"""Konref trimmed box over mismatch seeds."""

import argparse
import os
import re
import subprocess
import sys
import time

SAMPLES = 30
SUPPLY = 3.3
LIMIT_PPM = 60.0
CONFIG = "signoff/konref.toml"
RUNS = "build/signoff/konref.sim.tc/spec/tc"

CODE = re.compile(r"^tc: code (\d+),", re.MULTILINE)
READINGS = re.compile(r"^tc: readings VREF ([0-9.]+) V, VBE ([0-9.]+) V, VPTAT ([0-9.]+) V$", re.MULTILINE)
BOX = re.compile(r"^box_ppm = ([0-9.eE+-]+)$", re.MULTILINE)


class RecordError(Exception):
    pass


def read_run(folder):
    """Return code, readings and box of one run, or raise RecordError."""
    path = os.path.join(folder, "command.log")
    if not os.path.exists(path):
        raise RecordError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    code, readings, box = CODE.findall(text), READINGS.findall(text), BOX.findall(text)
    if len(code) != 1 or len(readings) != 1 or len(box) != 1:
        raise RecordError(f"{path} does not hold exactly one code, one set of readings and one box")
    vref, vbe, vptat = (float(value) for value in readings[0])
    return {"code": int(code[0]), "vref": vref, "vbe": vbe, "vptat": vptat, "box": float(box[0])}


def write_record(path, title, command, runs, minutes):
    """Write the seeds' table, the spread and the misses to a Markdown record."""
    boxes = [run["box"] for run in runs[1:]]
    misses = [index for index, run in enumerate(runs) if index and run["box"] > LIMIT_PPM]
    mean = sum(boxes) / len(boxes)
    sigma = (sum((box - mean) ** 2 for box in boxes) / (len(boxes) - 1)) ** 0.5
    lines = [
        f"# {title}",
        "",
        f"Made by `make tc-mismatch` ({os.path.basename(__file__)}), which ran `{command}` ({minutes:.1f} minutes)"
        " on the netlists that signoff/konref.toml names.",
        f"Each seed is trimmed at 27 C and {SUPPLY:g} V by the product's trim procedure from its own test-pin readings,",
        f"then swept from -40 to 125 C at {SUPPLY:g} V. The limit is {LIMIT_PPM:g} ppm/C.",
        "",
        f"Over the {len(boxes)} seeds the box runs from {min(boxes):.1f} to {max(boxes):.1f} ppm/C,"
        f" mean {mean:.1f} and sigma {sigma:.1f} ppm/C.",
        "Seeds over the limit: " + (", ".join(str(index) for index in misses) if misses else "none") + ".",
        "",
        "| Seed | Code | VREF at code 16 (V) | VBE (V) | VPTAT (V) | Box (ppm/C) |",
        "|---|---|---|---|---|---|",
    ]
    for index, run in enumerate(runs):
        name = str(index) if index else "nominal"
        flag = " (miss)" if index in misses else ""
        lines.append(
            f"| {name} | {run['code']} | {run['vref']:.4f} | {run['vbe']:.4f} | {run['vptat']:.4f}"
            f" | {run['box']:.1f}{flag} |"
        )
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="Markdown file to write")
    parser.add_argument("--title", default="Trimmed box over mismatch seeds")
    arguments = parser.parse_args()

    # Run the tc bench over the fixed seeds
    command = f"signoff sim {CONFIG} tc --corner tt --samples {SAMPLES} --at vdd={SUPPLY:g}"
    print(f"tc-mismatch: running {command}", flush=True)
    start = time.time()
    result = subprocess.run(command.split(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    minutes = (time.time() - start) / 60
    print(result.stdout, end="", flush=True)

    # Read each seed's code and box; a missing seed fails the record
    folders = [os.path.join(RUNS, f"tt_vdd_{SUPPLY:g}")]
    folders += [os.path.join(RUNS, f"tt_vdd_{SUPPLY:g}_sample_{index}") for index in range(1, SAMPLES + 1)]
    try:
        runs = [read_run(folder) for folder in folders]
    except RecordError as error:
        print(f"tc-mismatch: failed, {error}", file=sys.stderr)
        return 1

    misses = write_record(arguments.record, arguments.title, command, runs, minutes)
    print(f"tc-mismatch: wrote {arguments.record}, {len(misses)} seeds over {LIMIT_PPM:g} ppm/C", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
