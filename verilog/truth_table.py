"""Konref pin logic truth table."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Import the project's package from this checkout
sys.path.insert(0, str(ROOT))

from konref.readout import ReadoutError, check_errors  # noqa: E402

DECK = Path("benches") / "blocks" / "logic_table.sp"
MODELS = Path("build") / "models" / "tt.spice"
VECTORS = 256

INPUTS = ["en", "trim4", "trim3", "trim2", "trim1", "trim0", "sel1", "sel0"]
OUTPUTS = [
    "ena", "enb",
    "t4", "t3", "t2", "t1", "t0",
    "t4b", "t3b", "t2b", "t1b", "t0b",
    "s1", "s1b", "s2", "s2b", "s3", "s3b", "soff",
]
COLUMNS = INPUTS + OUTPUTS

ROW = re.compile(r"^logic_table: (\d+)((?: \S+)*)\s*$")
UNKNOWN = re.compile(r"^logic_table: unknown levels = (\S+)\s*$")


class TableError(ValueError):
    """A truth table that cannot be trusted."""


def input_bits(vector):
    """Pin levels that the deck drives in a vector: EN, TRIM4 to TRIM0, SEL1, SEL0."""
    return [(vector >> bit) & 1 for bit in range(7, -1, -1)]


def parse_table(text):
    """Rows of the deck's table as {vector: {column: 0 or 1}}, or raise TableError."""
    rows = {}
    unknown_count = None
    for line in text.splitlines():
        line = line.strip()

        # Take the deck's own count of unknown levels
        match = UNKNOWN.match(line)
        if match:
            try:
                unknown_count = float(match.group(1))
            except ValueError:
                raise TableError(f"garbled count of unknown levels: {line!r}") from None
            continue

        match = ROW.match(line)
        if not match:
            continue
        vector = int(match.group(1))
        words = match.group(2).split()
        if not 0 <= vector < VECTORS:
            raise TableError(f"vector {vector} is outside 0 to {VECTORS - 1}")
        if vector in rows:
            raise TableError(f"vector {vector} is printed twice")
        if len(words) != len(COLUMNS):
            raise TableError(f"vector {vector} has {len(words)} levels, not {len(COLUMNS)}: {line!r}")

        # Refuse unknown and garbled levels
        unknown = [name for name, word in zip(COLUMNS, words) if word == "x"]
        if unknown:
            raise TableError(f"vector {vector} has unknown levels on {', '.join(unknown)}")
        garbled = [name for name, word in zip(COLUMNS, words) if word not in ("0", "1")]
        if garbled:
            raise TableError(f"vector {vector} has garbled levels on {', '.join(garbled)}: {line!r}")
        row = {name: int(word) for name, word in zip(COLUMNS, words)}

        # Check that the pins carried the vector
        seen = [row[name] for name in INPUTS]
        if seen != input_bits(vector):
            raise TableError(f"vector {vector} has pins {seen}, not {input_bits(vector)}")
        rows[vector] = row

    # Check that nothing is missing
    missing = [vector for vector in range(VECTORS) if vector not in rows]
    if missing:
        shown = ", ".join(str(vector) for vector in missing[:8])
        raise TableError(f"{len(missing)} vectors are missing (first: {shown})")
    if unknown_count is None:
        raise TableError("the deck printed no count of unknown levels")
    if unknown_count != 0:
        raise TableError(f"the deck counted {unknown_count:g} unknown levels")
    return rows


def bits(row, names):
    """Levels of a row's columns as one binary word."""
    return "".join(str(row[name]) for name in names)


def format_table(rows):
    """Text of the table file that the Icarus bench reads."""
    lines = [
        "# Konref pin logic truth table, written by verilog/truth_table.py",
        f"# from ngspice on {DECK.as_posix()} (tt, 27 C, 3.3 V, pins through 1 kohm, 100 ns edges)",
        "# Each level settled within 10 % of a rail 1.8 us into its 2 us vector.",
        "# vector en trim[4:0] sel[1:0] ena enb t[4:0] tb[4:0] s1 s1b s2 s2b s3 s3b soff",
    ]
    for vector in range(VECTORS):
        row = rows[vector]
        fields = [
            str(vector),
            bits(row, ["en"]),
            bits(row, ["trim4", "trim3", "trim2", "trim1", "trim0"]),
            bits(row, ["sel1", "sel0"]),
            bits(row, ["ena"]),
            bits(row, ["enb"]),
            bits(row, ["t4", "t3", "t2", "t1", "t0"]),
            bits(row, ["t4b", "t3b", "t2b", "t1b", "t0b"]),
        ]
        fields += [bits(row, [name]) for name in ["s1", "s1b", "s2", "s2b", "s3", "s3b", "soff"]]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def run_deck(log=None):
    """Run the deck in ngspice and return what it printed, or raise TableError."""
    if not (ROOT / MODELS).is_file():
        raise TableError(f"{MODELS} is missing; run make models first")
    result = subprocess.run(
        ["ngspice", "-b", str(DECK)],
        cwd=ROOT,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    if log:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        Path(log).write_text(result.stdout)
    if result.returncode != 0:
        raise TableError(f"ngspice exited with {result.returncode}")
    try:
        check_errors(result.stdout)
    except ReadoutError as error:
        raise TableError(str(error)) from None
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 verilog/truth_table.py",
        description="Simulate the Konref pin logic over every EN, TRIM and SEL vector and write its truth table.",
    )
    parser.add_argument("output", help="table file to write, e.g. build/verilog/truth_table.txt")
    parser.add_argument("--log", help="file for ngspice's own output")
    arguments = parser.parse_args(argv)

    # Simulate and read the table
    print(f"truth_table: ngspice on {DECK.as_posix()}, {VECTORS} vectors", flush=True)
    try:
        text = run_deck(arguments.log)
        rows = parse_table(text)
    except TableError as error:
        print(f"truth_table error: {error}", file=sys.stderr)
        return 1

    # Write the table
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(format_table(rows))
    print(f"truth_table: {len(rows)} vectors, no unknown level, wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
