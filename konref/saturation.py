"""Konref saturation margin."""

import math
import os
import re

from konref import readout

NUMBER = readout.NUMBER

# Top instance of each cell that holds a current source
CELLS = {"xcore": "konref_core", "xea": "konref_ea", "xvi": "konref_vi", "xmirror": "konref_mirror"}

# Current sources by schematic name, as (top instance, device, role)
# A series stack of equal units is one device, judged at its drain-side unit: the units below it
# (XMVGS, XMV_2, XMQ1_2, XMQ2_2, XMFV_2, XLA2 to XLA4, XLT2 to XLT4, XO1B, XO2B) run in triode by
# design. A pair is judged at its first unit a side, since every unit shares its nodes.
SOURCES = [
    ("xmirror", "xma", "branch A copy"),
    ("xmirror", "xmac", "branch A cascode"),
    ("xmirror", "xmb", "branch B copy"),
    ("xmirror", "xmbc", "branch B cascode"),
    ("xmirror", "xmr1", "PTAT copy into VREF"),
    ("xmirror", "xmr1c", "PTAT cascode into VREF"),
    ("xmirror", "xmr2", "PTAT copy into VREF"),
    ("xmirror", "xmr2c", "PTAT cascode into VREF"),
    ("xmirror", "xmp", "PTAT copy into Rp"),
    ("xmirror", "xmpc", "PTAT cascode into Rp"),
    ("xmirror", "xmv_1", "VBE copy into R2"),
    ("xmirror", "xmvc", "VBE cascode into R2"),
    ("xmirror", "xmq1_1", "VBE copy into VREF"),
    ("xmirror", "xmq1c", "VBE cascode into VREF"),
    ("xmirror", "xmq2_1", "VBE copy into VREF"),
    ("xmirror", "xmq2c", "VBE cascode into VREF"),
    ("xmirror", "xmf", "PTAT copy into F"),
    ("xmirror", "xmfc", "PTAT cascode into F"),
    ("xmirror", "xmfv_1", "VBE copy into F"),
    ("xmirror", "xmfvc", "VBE cascode into F"),
    ("xmirror", "xmn", "cascode bias copy, uncascoded"),
    ("xmirror", "xnd1", "cascode bias NMOS diode"),
    ("xmirror", "xnd2", "cascode bias NMOS diode"),
    ("xmirror", "xns1", "cascode bias sink"),
    ("xmirror", "xns2", "cascode bias sink"),
    ("xmirror", "xcb", "cascode bias PMOS diode"),
    ("xea", "xtail", "A1 tail"),
    ("xea", "xla1", "A1 load, diode side"),
    ("xea", "xlt1", "A1 load, output side"),
    ("xea", "xo1a", "A1 output device"),
    ("xea", "xo2a", "A1 output device"),
    ("xvi", "xtail", "A2 tail"),
    ("xvi", "xpa1", "A2 pair, node A side"),
    ("xvi", "xpv1", "A2 pair, node V side"),
    ("xvi", "xla1", "A2 load, diode side"),
    ("xvi", "xlt1", "A2 load, output side"),
    ("xvi", "xo1", "A2 output device"),
    ("xvi", "xo2", "A2 output device"),
]

# Diode-connected masters, printed but not judged
# A master's current is whatever its amplifier sinks and its own drain voltage sets no ratio, so
# it is no current source. Its cascode sits between the main's drain and the gate line, and at
# ff_hot, where VC leaves every main 1.56 V of drain voltage, it has only about 0.1 V: the masters
# then match their copies less well, which the loops absorb.
MASTERS = [
    ("xmirror", "xmpg", "PG master"),
    ("xmirror", "xmpgc", "PG master's cascode"),
    ("xmirror", "xmvg", "VG master"),
    ("xmirror", "xmvgc", "VG master's cascode"),
]

# A1's pair sits in konref_core, whose extraction renumbers its devices, so it is found by its nets
CORE_PAIR_GATES = {"a": "A1 pair, node A side", "tap": "A1 pair, tap side"}
CORE_PAIR_TAIL = "tail1"

# Device models of the 5 V MOS
MODELS = ("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5")


class SaturationError(RuntimeError):
    """A netlist, run or printed value that gives no margin."""


def subcircuits(text):
    """Each subcircuit's MOS instances, as {cell: {instance: (drain, gate, source, body, model)}}."""
    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            if current in cells:
                raise SaturationError(f"subcircuit {current} is defined twice")
            cells[current] = {}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x") and len(words) > 5 and words[5].lower() in MODELS:
            name = keyword
            if name in cells[current]:
                raise SaturationError(f"{current} holds {name} twice")
            cells[current][name] = tuple(word.lower() for word in words[1:6])
    return cells


def core_pair(cells):
    """A1's pair units in konref_core, as [(instance, role)], found by their gate and tail nets."""
    if CELLS["xcore"] not in cells:
        raise SaturationError("the netlist has no konref_core")
    pair = []
    counts = dict.fromkeys(CORE_PAIR_GATES, 0)
    for name, (drain, gate, source, body, model) in cells[CELLS["xcore"]].items():
        if not model.startswith("sky130_fd_pr__pfet") or gate not in CORE_PAIR_GATES:
            continue

        # Skip dummies, whose drain and source both sit on the tail
        if CORE_PAIR_TAIL not in (drain, source) or drain == source:
            continue
        pair.append((name, CORE_PAIR_GATES[gate]))
        counts[gate] += 1
    if min(counts.values()) == 0 or len(set(counts.values())) != 1:
        raise SaturationError(f"konref_core's pair is not found whole: {counts} units a side")
    return pair


def masters(cells):
    """The diode-connected masters, printed but not judged, as [(path, model, role)]."""
    return listed(cells, MASTERS)


def listed(cells, entries):
    """Named devices as [(path, model, role)], failing on one that the netlist lacks."""
    found = []
    for top, device, role in entries:
        cell = CELLS[top]
        if cell not in cells or device not in cells[cell]:
            raise SaturationError(f"{cell} has no device {device}")
        found.append((f"{top}.{device}", cells[cell][device][4], role))
    return found


def devices(cells):
    """Every current source to judge, as [(path, model, role)], path from the top's instance."""
    found = listed(cells, SOURCES)
    for device, role in core_pair(cells):
        found.append((f"xcore.{device}", cells[CELLS["xcore"]][device][4], role))
    return found


def control_lines(found):
    """ngspice commands: the operating point, its running state, and Vds and Vdsat of each device."""
    lines = [
        "set num_threads=1",
        "set numdgt=8",
        # Seek the point by gmin, then source stepping; a point that needs the transient fallback fails
        "optran 1 1 1 100n 300u 0",
        "op",
        "let saturation_vref = v(vref)",
        "let saturation_node_a = v(xdut.a)",
        "let saturation_kick = v(xdut.kick)",
        'echo "saturation_state $&saturation_vref $&saturation_node_a $&saturation_kick"',
    ]
    for index, (path, model, _) in enumerate(found):
        vector = f"@m.xdut.{path}.m{model}"
        lines += [
            f"let saturation_vds_{index} = {vector}[vds]",
            f"let saturation_vdsat_{index} = {vector}[vdsat]",
            f'echo "saturation_device {path} $&saturation_vds_{index} $&saturation_vdsat_{index}"',
        ]
    return lines


def parse_state(text):
    """VREF, node A and KICK from the 'saturation_state' line."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["saturation_state"]]
    if len(rows) != 1:
        raise SaturationError(f"ngspice printed the running state {len(rows)} times")
    words = rows[0][1:]
    if len(words) != 3 or not all(re.fullmatch(NUMBER, word) for word in words):
        raise SaturationError(f"garbled running state {' '.join(rows[0])!r}")
    return tuple(float(word) for word in words)


def parse_devices(text, paths):
    """Vds and Vdsat magnitudes of each device path, as {path: (vds, vdsat)}."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["saturation_device"]:
            continue
        if len(words) != 4 or not all(re.fullmatch(NUMBER, word) for word in words[2:]):
            raise SaturationError(f"garbled device line {line.strip()!r}")
        path = words[1]
        if path not in paths:
            raise SaturationError(f"ngspice printed an unknown device {path}")
        if path in values:
            raise SaturationError(f"ngspice printed {path} twice")
        vds, vdsat = float(words[2]), float(words[3])
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise SaturationError(f"{path}: a value is not finite")
        values[path] = (abs(vds), abs(vdsat))
    missing = [path for path in paths if path not in values]
    if missing:
        raise SaturationError(f"ngspice printed no values for {', '.join(missing)}")
    return values


def margins_mv(values):
    """Vds minus Vdsat of each device, in mV."""
    return {path: (vds - vdsat) * 1000 for path, (vds, vdsat) in values.items()}


def worst(margins):
    """The device with the smallest margin, and that margin; the first listed wins a tie."""
    if not margins:
        raise SaturationError("no margins to judge")
    path = min(margins, key=lambda name: margins[name])
    return path, margins[path]


def write_deck(path, header, netlist, top, supply, found):
    """Write the bench deck around the top at code 16 with the test pin off."""
    for name in (header, netlist, top):
        if not os.path.isfile(name):
            raise SaturationError(f"deck input {name} is missing")
    text = (
        "Konref saturation margin\n"
        f".include {os.path.abspath(header)}\n"
        f".include {os.path.abspath(netlist)}\n"
        f".include {os.path.abspath(top)}\n\n"
        f"{readout.bench_circuit(supply)}\n"
        ".control\n" + "\n".join(control_lines(found)) + "\n.endc\n"
        ".end\n"
    )
    with open(path, "w") as deck:
        deck.write(text)
    return path


def run(deck, folder):
    """Run the deck in batch mode and return what ngspice printed on stdout."""
    try:
        stdout, _ = readout.run_batch(deck, folder, os.path.join(folder, "saturation.log"))
    except readout.ReadoutError as error:
        raise SaturationError(str(error)) from None
    return stdout
