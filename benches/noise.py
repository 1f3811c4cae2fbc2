"""Konref output noise record."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import time

import numpy as np

# Import the project's package when run as a script from the root
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from konref import design, models, noise, readout  # noqa: E402

CONFIG = "signoff/konref.toml"
CORNER = "tt"
FOLDER = os.path.join(ROOT, "build", "noise")
TOP = os.path.join(ROOT, "circuit", "konref.spice")
CELLS = os.path.join(ROOT, "build", "signoff", "konref.sim.dc", "spec", "dc", CORNER, "cells.spice")
EXTRACTED = "konref_core, extracted by Magic"


class RecordError(RuntimeError):
    """A run that gave no netlist or no record."""


def say(text):
    print(f"noise: {text}", flush=True)


def netlist():
    """Header and cells netlist of the extracted core at tt, from one signoff run of the dc bench."""
    command = ["signoff", "sim", CONFIG, "dc", "--corner", CORNER]
    say("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"signoff sim dc failed:\n{result.stdout}{result.stderr}")
    if not re.search(r"vref_v\s*=", result.stdout):
        raise RecordError(f"signoff sim dc printed no vref_v:\n{result.stdout}")
    if not os.path.isfile(CELLS):
        raise RecordError(f"signoff sim dc left no {CELLS}")
    with open(CELLS) as handle:
        if EXTRACTED not in handle.read(2000):
            raise RecordError(f"{CELLS} does not hold the extracted core; run make layout first")

    # Write the model header that signoff gives command benches at tt
    header = os.path.join(FOLDER, "header.spice")
    with open(header, "w") as handle:
        handle.write(models.header(CORNER) + f".temp {design.TRIM_TEMPERATURE:g}\n.param vdd={readout.TRIM_SUPPLY:g}\n")
    return header, CELLS


def record(path, result, command, minutes):
    """Write the estimate and its breakdown as a Markdown record."""
    frequencies = noise.BREAKDOWN_FREQUENCIES
    lines = [
        "# Output noise record",
        "",
        f"Written by `make noise` (`{command}`) on {datetime.date.today().isoformat()} in {minutes:.1f} minutes,"
        f" at {CORNER}, {readout.TRIM_SUPPLY:g} V and {design.TRIM_TEMPERATURE:g} C, code 16 with the test pin off,"
        " on the extracted core with the other blocks as schematics. The cells netlist comes from"
        f" `signoff sim {CONFIG} dc --corner {CORNER}`.",
        "",
        "The figures are an estimate from ngspice's `.noise`, with each switch's channel noise, which the kit gives as"
        " negative for a fully-on 5 V NMOS, taken as 4kT gds |H|^2 instead.",
        "",
        "| Figure | Estimate |",
        "|---|---|",
        f"| density at 10 Hz | {result['density_10hz'] * 1e9:.1f} nV/sqrt(Hz) |",
        f"| density at 1 kHz | {result['density_1khz'] * 1e9:.2f} nV/sqrt(Hz) |",
        f"| 0.1 to 10 Hz | {result['rms_0p1_10hz'] * 1e6:.2f} uV rms |",
        f"| switches replaced | {result['switches']} |",
        "",
        "## Breakdown by device group",
        "",
        "Each group's part of the output noise density (its own sources alone, in nV/sqrt(Hz)) and its share of the"
        f" output noise power. The shares add up to the estimate's total within {100 * noise.BREAKDOWN_TOLERANCE:g} %.",
        "",
        "| Group | " + " | ".join(f"{frequency:g} Hz (nV/sqrt(Hz)) | share (%)" for frequency in frequencies) + " |",
        "|---|" + "---|---|" * len(frequencies),
    ]
    lines += noise.share_rows(result)
    lines.append("| total | " + " | ".join(f"{np.sqrt(result['breakdown_total'][frequency]) * 1e9:.1f} | 100.0"
                                            for frequency in frequencies) + " |")
    lines += ["", "Largest single devices:", ""]
    for frequency in frequencies:
        for device, power in result["largest"][frequency]:
            lines.append(f"- {frequency:g} Hz: `{device}`, {100 * power / result['breakdown_total'][frequency]:.1f} %")
    lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/noise.py", description="Estimate Konref's VREF noise and its breakdown at tt.")
    parser.add_argument("record", help="Markdown record to write")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    os.makedirs(FOLDER, exist_ok=True)

    # Take the extracted core's netlist, then estimate the noise at code 16, 3.3 V and 27 C
    header, cells = netlist()
    say(f"output noise, .noise of the whole reference at code 16, {readout.TRIM_SUPPLY:g} V and {design.TRIM_TEMPERATURE:g} C")
    result = noise.measure(header, cells, os.path.join(FOLDER, "run"), readout.TRIM_SUPPLY, design.TRIM_TEMPERATURE,
                           top=TOP, report=lambda text: print(text, flush=True))
    minutes = (time.monotonic() - started) / 60
    record(arguments.record, result, " ".join(["python3", "benches/noise.py"] + sys.argv[1:]), minutes)
    say(f"wrote {arguments.record}; done in {minutes:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, noise.NoiseError, readout.ReadoutError, OSError, ValueError) as error:
        print(f"noise: failed, {error}", file=sys.stderr)
        sys.exit(1)
