"""Konref output noise."""

import argparse
import bisect
import math
import os
import re
import sys
import time

import numpy as np
from scipy import constants

from konref import readout

# Noise sweep, in Hz
SWEEP_LOW = 0.1
SWEEP_HIGH = 1e6
POINTS_PER_DECADE = 20

# Figures, in Hz
SPOT_LOW = 10.0
SPOT_HIGH = 1e3
BAND_LOW = 0.1
BAND_HIGH = 10.0

# A conducting MOS with less drain-source voltage than this is a switch or a logic output at its rail
SWITCH_VDS = 1e-3
SWITCH_GDS = 1e-9

# Agreements the run must show
STATE_TOLERANCE = 1e-9
RESISTOR_RATIO = (0.95, 1.05)
INTEGRAL_AGREEMENT = 0.02

# Resistor check: one kit unit segment fed from a current source
CHECK_RESISTOR = "sky130_fd_pr__res_high_po w=1.41 l=35.65"
CHECK_CURRENT = 1e-6

# Longest run of one noise deck, in s
# The noise deck, with a transfer run for each of about 80 switches, takes about 7 minutes alone
# on one core; the limit only stops a run that hangs.
RUN_LIMIT = 1800

# Bench resistor that checks the injection method against ngspice's own noise
METHOD_RESISTOR = "rsupply"

SUBSOURCE_SEPARATORS = (".", "_")
STATE_PARAMETERS = ("vds", "vgs")

# Breakdown by device group: its frequencies in Hz, and how closely the groups must add up
BREAKDOWN_FREQUENCIES = (1.0, 1e3)
BREAKDOWN_TOLERANCE = 1e-3
LARGEST_DEVICES = 5

# Groups in print order; a device that no rule names falls into "others"
GROUPS = [
    "Q1 and Q2 pnps", "Q3", "A1 pair", "A1 load", "A1 tail, output stage and filter", "A2 pair", "A2 load",
    "A2 tail and output stage", "PTAT branches A and B", "PTAT copies into VREF and Rp", "VBE copies", "IF copies",
    "PG and VG masters", "cascodes and bias", "R2", "R3", "R4", "RT", "divider", "Rp", "tap selector", "start-up",
    "others", "bench sources",
]

# Schematic devices of the blocks that are not drawn, by cell instance and device name
# Each pattern is matched against the device name inside the cell, in order.
NAMED = {
    "xea": [(r"xl[at]\d+", "A1 load"), (r".*", "A1 tail, output stage and filter")],
    "xvi": [(r"xp[av]\d+", "A2 pair"), (r"xl[at]\d+", "A2 load"), (r".*", "A2 tail and output stage")],
    "xmirror": [
        (r"xm[ab]", "PTAT branches A and B"),
        (r"xmr\d+|xmp", "PTAT copies into VREF and Rp"),
        (r"xmv_\d+|xmq\d+_\d+", "VBE copies"),
        (r"xmf|xmfv_\d+", "IF copies"),
        (r"xmpg|xmvg|xmvgs", "PG and VG masters"),
        (r"xm\w*c|xmn|xnd\d+|xns\d+|xcb", "cascodes and bias"),
    ],
    "xtrim": [(r".*", "tap selector")],
    "xstartup": [(r".*", "start-up")],
}

# Core nets, as the listing names them: inside the top's instance, and VREF as the bench's pin node
CORE = "xcore"
GROUND = "0"
CORE_NETS = {name: f"xdut.{name}" for name in ("a", "tap", "tail1", "d", "v", "f", "mid", "vptat")} | {"vref": "vref"}
TAP_NET = re.compile(r"^xdut\.tap\d+$")


class NoiseError(RuntimeError):
    """A noise run that failed or printed no usable value."""


def boltzmann_4kt(temperature):
    """4kT in J at a temperature in C."""
    return 4.0 * constants.Boltzmann * (temperature + constants.zero_Celsius)


def read_raw(path):
    """Vector names and values of an ASCII rawfile of real vectors."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NoiseError(f"rawfile {path} is missing: {error}") from None

    # Read the header
    count = points = None
    names = []
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        if key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Flags" and value.strip() != "real":
            raise NoiseError(f"rawfile {path} holds {value.strip()} vectors, not real ones")
        index += 1
    if count is None or points is None or index == len(lines):
        raise NoiseError(f"rawfile {path} has no complete header")
    for line in lines[index + 1 : index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise NoiseError(f"rawfile {path} has a garbled variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or not lines[index].startswith("Values:"):
        raise NoiseError(f"rawfile {path} lists {len(names)} of {count} variables and no values")

    # Read each point: its index, then one value a vector
    words = " ".join(lines[index + 1 :]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"rawfile {path} holds {len(words)} words, not {points} points of {count} vectors")
    try:
        table = np.array([float(word) for word in words]).reshape(points, count + 1)
    except ValueError as error:
        raise NoiseError(f"rawfile {path} holds a value that is not a number: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"rawfile {path} has its points out of order")
    return names, table[:, 1:]


def contribution_tree(names):
    """Split the output-noise vectors into leaves (single sources) and parents (their sums)."""
    vectors = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    position = {name: index for index, name in enumerate(vectors)}
    ordered = sorted(vectors)

    # Find each vector's children by its prefix in the sorted names, kept in the rawfile's order
    parents = {}
    for name in vectors:
        children = []
        for separator in SUBSOURCE_SEPARATORS:
            prefix = name + separator
            index = bisect.bisect_left(ordered, prefix)
            while index < len(ordered) and ordered[index].startswith(prefix):
                children.append(ordered[index])
                index += 1
        if children:
            parents[name] = sorted(children, key=position.get)
    leaves = [name for name in vectors if name not in parents]
    return leaves, parents


def check_tree(names, values, parents):
    """Check that each finite device density squared is the sum of its sources' squares."""
    column = {name: index for index, name in enumerate(names)}
    for parent, children in parents.items():
        total = values[:, column[parent]]
        if not np.all(np.isfinite(total)):
            continue
        parts = np.sum([values[:, column[child]] ** 2 for child in children], axis=0)
        if not np.allclose(total**2, parts, rtol=1e-6, atol=1e-40):
            raise NoiseError(f"{parent} squared is not the sum of its sources' squares; the rawfile is not read right")


def grid_index(frequencies, frequency):
    """Index of a frequency on the sweep's grid, or raise NoiseError."""
    matches = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
    if len(matches) != 1:
        raise NoiseError(f"the sweep has no single point at {frequency:g} Hz")
    return int(matches[0])


def band_rms(frequencies, power, low, high):
    """RMS over a band from a power density (V^2/Hz) on a logarithmic grid, trapezoids in ln f."""
    start = grid_index(frequencies, low)
    stop = grid_index(frequencies, high)
    if stop <= start:
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    band = np.asarray(power[start : stop + 1], dtype=float)
    if not np.all(np.isfinite(band)) or np.any(band < 0):
        raise NoiseError(f"power density over {low:g} to {high:g} Hz is negative or not finite")

    # Integrate S f over ln f, exact for a 1/f density
    logs = np.log(frequencies[start : stop + 1])
    weighted = band * frequencies[start : stop + 1]
    return math.sqrt(float(np.sum((weighted[1:] + weighted[:-1]) * np.diff(logs)) / 2.0))


def thermal_power(gds, transfer, temperature):
    """Output power density of a channel at zero drain voltage: 4kT gds |H|^2, with H in V/A."""
    if not (math.isfinite(gds) and gds >= 0):
        raise NoiseError(f"switch conductance {gds!r} is not a conductance")
    return boltzmann_4kt(temperature) * gds * np.abs(np.asarray(transfer, dtype=float)) ** 2


def parse_listing(text):
    """Drain, gate, source and bulk nodes of each MOS in ngspice's expanded listing."""
    devices = {}
    for line in text.splitlines():
        match = re.match(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", line)
        if match:
            devices[match.group(1).lower()] = tuple(node.lower() for node in match.group(2, 3, 4, 5))
    if not devices:
        raise NoiseError("the expanded listing names no MOS")
    return devices


def node_voltage(voltages, node):
    """Operating-point voltage of a flattened node, 0 for ground."""
    if node in ("0", "gnd"):
        return 0.0
    if node not in voltages:
        raise NoiseError(f"the operating point has no voltage for node {node}")
    return voltages[node]


def find_switches(devices, voltages, conductances):
    """Conducting MOS whose drain and source are apart but at one voltage, with their nodes."""
    switches = {}
    for name, (drain, _, source, _) in devices.items():
        if name not in conductances:
            raise NoiseError(f"ngspice printed no conductance for {name}")
        if drain == source or conductances[name] <= SWITCH_GDS:
            continue
        if abs(node_voltage(voltages, drain) - node_voltage(voltages, source)) < SWITCH_VDS:
            switches[name] = (drain, source)
    return switches


def parse_state(text):
    """Values that ngspice printed as '@device[parameter] = number'."""
    state = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(@\S+\[\w+\])\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                state[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"ngspice printed {match.group(1)} as {match.group(2)!r}") from None
    return state


def check_same_state(before, after, where):
    """Raise NoiseError unless every device voltage is the checked operating point's."""
    if not before or set(before) != set(after):
        raise NoiseError(f"device voltages {where} do not cover the checked operating point's")
    for key, value in before.items():
        if abs(after[key] - value) > STATE_TOLERANCE:
            raise NoiseError(f"{key} is {after[key]:.9g} {where}, {value:.9g} at the checked operating point")


def check_running(values, where):
    """Raise NoiseError unless the operating point is the running state."""
    vref, node_a, kick = values["konref_vref"], values["konref_node_a"], values["konref_kick"]
    if not readout.is_running(vref, node_a, kick):
        raise NoiseError(
            f"{where}: not the running state (VREF {vref:.4f} V, node A {node_a:.4f} V, start-up gate {kick:.3f} V)"
        )


def check_resistor(resistance, density, temperature):
    """Ratio of a resistor's noise power to 4kTR, or raise NoiseError if it is silent or wrong."""
    if not (math.isfinite(resistance) and resistance > 0 and math.isfinite(density)):
        raise NoiseError(f"resistor check read R = {resistance!r} ohm and {density!r} V/sqrt(Hz)")
    ratio = density**2 / (boltzmann_4kt(temperature) * resistance)
    low, high = RESISTOR_RATIO
    if not low <= ratio <= high:
        raise NoiseError(f"res_high_po makes {ratio:.3f} of 4kTR in .noise; poly resistors are not modelled right")
    return ratio


def corrected_power(names, values, switches, transfers, conductances, temperature):
    """Output power density with every switch's channel noise taken as 4kT gds |H|^2.

    Returns the total, the kit's own total, the kit's negative part and the switches' estimate.
    """
    column = {name: index for index, name in enumerate(names)}
    leaves, parents = contribution_tree(names)
    check_tree(names, values, parents)
    kit = values[:, column["onoise_spectrum"]] ** 2

    # Sum the finite sources, then drop each switch's channel noise
    finite = np.zeros(len(values))
    for leaf in leaves:
        column_values = values[:, column[leaf]]
        if np.all(np.isfinite(column_values)):
            finite += column_values**2
        elif not leaf.endswith(".id"):
            raise NoiseError(f"{leaf} is not finite, and it is no channel thermal noise")
    negative = kit - finite
    estimate = np.zeros(len(values))
    for device in switches:
        channel = "onoise." + device + ".id"
        if channel not in column:
            raise NoiseError(f".noise lists no channel noise for switch {device}")
        if np.all(np.isfinite(values[:, column[channel]])):
            finite -= values[:, column[channel]] ** 2
        estimate += thermal_power(conductances[device], transfers[device], temperature)

    # Every non-finite source must be a switch's channel
    for leaf in leaves:
        if not np.all(np.isfinite(values[:, column[leaf]])) and leaf[len("onoise.") : -len(".id")] not in switches:
            raise NoiseError(f"{leaf} is negative in the kit's model but its device is no switch")
    return finite + estimate, kit, negative, estimate


def parse_elements(text):
    """Nodes of every element in ngspice's expanded listing, as {name: (node, ...)}.

    MOS and bipolar devices have four nodes, every other element its first two.
    """
    elements = {}
    for line in text.splitlines():
        match = re.match(r"^\s*\d+\s*:\s*([a-z]\S*)\s+(.*)$", line.strip().lower())
        if not match:
            continue
        name, words = match.group(1), match.group(2).split()
        count = 4 if name[0] in "mq" else 2
        if len(words) < count:
            raise NoiseError(f"listing line {line.strip()!r} has fewer than {count} nodes")
        elements[name] = tuple(words[:count])
    if not elements:
        raise NoiseError("the expanded listing names no element")
    return elements


def device_of(leaf, owners):
    """The listed element that a noise vector belongs to, given each source's device vector."""
    vector = owners.get(leaf, leaf)
    for prefix in ("onoise.", "onoise_"):
        if vector.startswith(prefix):
            return vector[len(prefix):]
    raise NoiseError(f"{leaf} is no output-noise vector")


def device_powers(names, values, switches, transfers, conductances, temperature):
    """Output power density of each element, with each switch's channel noise as 4kT gds |H|^2."""
    column = {name: index for index, name in enumerate(names)}
    leaves, parents = contribution_tree(names)
    owners = {child: parent for parent, children in parents.items() for child in children}
    powers = {}
    for leaf in leaves:
        device = device_of(leaf, owners)

        # Leave out each switch's channel noise, which the kit may give as negative
        if leaf.endswith(".id") and device in switches:
            continue
        part = values[:, column[leaf]]
        if not np.all(np.isfinite(part)):
            raise NoiseError(f"{leaf} is not finite, and it is no switch's channel noise")
        powers[device] = powers.get(device, 0.0) + part**2

    # Add each switch's channel as 4kT gds |H|^2
    for device in switches:
        powers[device] = powers.get(device, 0.0) + thermal_power(conductances[device], transfers[device], temperature)
    return powers


def resistor_chains(elements):
    """Chains of poly resistor segments in the core, as {segment instance: frozenset of end nodes}.

    A segment's instance is the kit cell around its head and body. Two segments join where a node
    touches those two alone, apart from capacitors, so a chain ends on a device or a branch.
    """
    # Take each segment's two ends, leaving out the nodes inside its own cell
    segments = {}
    for name, nodes in elements.items():
        if name.startswith(f"r.xdut.{CORE}.") and name.rsplit(".", 1)[-1] in ("rhead", "rbody"):
            instance = name.rsplit(".", 1)[0]
            ends = [node for node in nodes if not node.startswith(instance[2:] + ".")]
            segments.setdefault(instance, []).extend(ends)
    for instance, ends in segments.items():
        if len(ends) != 2:
            raise NoiseError(f"resistor {instance} has ends {ends}, not two")

    # Count what touches each node, resistor segments and other devices apart
    touches = {}
    for instance, ends in segments.items():
        for node in ends:
            touches.setdefault(node, [0, 0])[0] += 1
    for name, nodes in elements.items():
        if name[0] == "c" or (name[0] == "r" and name.rsplit(".", 1)[0] in segments):
            continue
        for node in nodes:
            if node in touches:
                touches[node][1] += 1
    passing = {node for node, (resistors, others) in touches.items() if resistors == 2 and others == 0 and node != GROUND}

    # Join segments through passing nodes
    chain = {instance: instance for instance in segments}

    def root(instance):
        while chain[instance] != instance:
            instance = chain[instance]
        return instance

    by_node = {}
    for instance, ends in segments.items():
        for node in ends:
            by_node.setdefault(node, []).append(instance)
    for node in passing:
        first, second = by_node[node]
        chain[root(first)] = root(second)
    ends = {}
    for instance, nodes in segments.items():
        ends.setdefault(root(instance), []).extend(node for node in nodes if node not in passing)
    return {instance: frozenset(ends[root(instance)]) for instance in segments}


def core_group(name, nodes, chains, q2_emitters):
    """Group of a device in the core, found by its nets, since the extraction renumbers it."""
    net = CORE_NETS
    if name[0] == "q":
        emitter = nodes[2]
        if emitter == net["f"]:
            return "Q3"
        return "Q1 and Q2 pnps" if emitter in (net["a"], *q2_emitters) else "others"
    if name[0] == "m":
        drain, gate, source, _ = nodes
        if gate in (net["a"], net["tap"]) and net["tail1"] in (drain, source) and drain != source:
            return "A1 pair"
        return "others"
    if name[0] == "r" and name.rsplit(".", 1)[0] in chains:
        ends = chains[name.rsplit(".", 1)[0]]
        if any(TAP_NET.match(node) for node in ends):
            return "divider"
        rules = {
            "R2": [{net["v"], GROUND}],
            "R3": [{net["vref"], GROUND}, {net["vref"], net["mid"]}, {net["mid"], GROUND}],
            "R4": [{net["v"], net["f"]}],
            "Rp": [{net["vptat"], GROUND}],
            "RT": [{net["d"], emitter} for emitter in q2_emitters],
        }
        for group, sets in rules.items():
            if set(ends) in sets:
                return group
    return "others"


def group_of(name, elements, chains, q2_emitters):
    """Device group of one listed element."""
    parts = name.split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        return "bench sources"
    cell = parts[2]
    if cell == CORE:
        return core_group(name, elements.get(name, ()), chains, q2_emitters)
    for pattern, group in NAMED.get(cell, []):
        if len(parts) > 3 and re.fullmatch(pattern, parts[3]):
            return group
    return "others"


def q2_emitter_nets(elements):
    """Emitter nets of the core's pnps other than Q1 (node A), Q3 (F) and the dummies (VSS)."""
    emitters = {nodes[2] for name, nodes in elements.items() if name.startswith(f"q.xdut.{CORE}.")}
    return sorted(emitters - {CORE_NETS["a"], CORE_NETS["f"], GROUND})


def breakdown(powers, elements, frequencies, total):
    """Each group's output power at the breakdown's frequencies, their total, and the largest devices.

    Raises NoiseError unless the groups add up to the total within BREAKDOWN_TOLERANCE, or when a
    device that makes noise is not in the listing.
    """
    chains = resistor_chains(elements)
    q2_emitters = q2_emitter_nets(elements)
    if len(q2_emitters) != 1:
        raise NoiseError(f"the core's pnps give {len(q2_emitters)} emitter nets for Q2, not one")
    indices = {frequency: grid_index(frequencies, frequency) for frequency in BREAKDOWN_FREQUENCIES}
    table = {group: dict.fromkeys(BREAKDOWN_FREQUENCIES, 0.0) for group in GROUPS}
    for device, power in powers.items():
        if device not in elements and device.split(".")[1:2] == ["xdut"]:
            raise NoiseError(f"{device} makes noise but is not in the listing")
        group = group_of(device, elements, chains, q2_emitters)
        for frequency, index in indices.items():
            table[group][frequency] += float(power[index])
    sums = {frequency: float(total[index]) for frequency, index in indices.items()}
    for frequency in BREAKDOWN_FREQUENCIES:
        added = sum(row[frequency] for row in table.values())
        if abs(added / sums[frequency] - 1) > BREAKDOWN_TOLERANCE:
            raise NoiseError(f"the groups add up to {added:.4g} V^2/Hz at {frequency:g} Hz, not the total {sums[frequency]:.4g}")
    largest = {frequency: sorted(((device, float(power[index])) for device, power in powers.items()),
                                 key=lambda item: -item[1])[:LARGEST_DEVICES]
               for frequency, index in indices.items()}
    return table, sums, largest


def report_breakdown(table, sums, largest, report):
    """Print each group's density and share at the breakdown's frequencies, largest at the first."""
    first = BREAKDOWN_FREQUENCIES[0]
    heads = "  ".join(f"{frequency:>8g} Hz (nV/sqrt(Hz), %)" for frequency in BREAKDOWN_FREQUENCIES)
    report(f"noise: breakdown by device group {heads}")
    for group in sorted(table, key=lambda name: -table[name][first]):
        cells = "  ".join(f"{math.sqrt(table[group][frequency]) * 1e9:14.2f} {100 * table[group][frequency] / sums[frequency]:6.1f} %"
                          for frequency in BREAKDOWN_FREQUENCIES)
        report(f"noise:   {group:34s} {cells}")
    shares = "  ".join(f"{100 * sum(row[frequency] for row in table.values()) / sums[frequency]:.2f} % at {frequency:g} Hz"
                       for frequency in BREAKDOWN_FREQUENCIES)
    report(f"noise: the groups add up to {shares} of the total (tolerance {100 * BREAKDOWN_TOLERANCE:g} %)")
    for frequency in BREAKDOWN_FREQUENCIES:
        report(f"noise: largest devices at {frequency:g} Hz: " + ", ".join(
            f"{device} {100 * power / sums[frequency]:.1f} %" for device, power in largest[frequency]))


def switch_table(names, values, switches, transfers, conductances, temperature, index):
    """Each switch's kit channel noise and its 4kT gds |H|^2 at one point, largest estimate first."""
    column = {name: position for position, name in enumerate(names)}
    rows = []
    for device in switches:
        kit = values[index, column["onoise." + device + ".id"]] ** 2
        physical = float(thermal_power(conductances[device], transfers[device][index], temperature))
        rows.append((device, conductances[device], float(kit), physical))
    return sorted(rows, key=lambda row: -row[3])


def state_commands(devices, label, parameters=STATE_PARAMETERS):
    """Commands that print parameters of every MOS under a label."""
    commands = [f"echo konref_state {label}"]
    for device in sorted(devices):
        commands.append("print " + " ".join(f"@{device}[{parameter}]" for parameter in parameters))
    commands.append(f"echo konref_state_end {label}")
    return commands


def split_state(text, label):
    """State values printed between a label's markers."""
    start = text.find(f"konref_state {label}\n")
    stop = text.find(f"konref_state_end {label}")
    if start < 0 or stop < start:
        raise NoiseError(f"ngspice printed no device voltages {label}")
    return parse_state(text[start:stop])


def bench_text(header, netlist, top, supply):
    """Includes and bench of the whole reference, every node saved."""
    for name in (header, netlist, top):
        if not os.path.isfile(name):
            raise NoiseError(f"deck input {name} is missing")

    # Drop the bench's .save line, since a restricted save makes ngspice refuse .noise
    bench = [line for line in readout.bench_circuit(supply, levels="running").splitlines() if not line.startswith(".save")]
    return (
        f".include {os.path.abspath(header)}\n"
        f".include {os.path.abspath(netlist)}\n"
        f".include {os.path.abspath(top)}\n\n" + "\n".join(bench) + "\n"
    )


def running_commands(temperature):
    """Commands that solve and print the operating point."""
    return [
        "set num_threads=1",
        "set width=1000",
        "set filetype=ascii",
        f"option temp={temperature:.6g}",
        "* seek the point by gmin, then source stepping; a point that needs the transient fallback fails",
        "optran 1 1 1 100n 300u 0",
        "op",
        "let konref_vref = v(vref)",
        "let konref_node_a = v(xdut.a)",
        "let konref_kick = v(xdut.kick)",
        "print konref_vref konref_node_a konref_kick",
    ]


def run_deck(path, folder, log):
    """Run a deck in batch under the HSPICE mode, return what ngspice printed, raise on any error."""
    try:
        stdout, stderr = readout.run_batch(path, folder, log, timeout=RUN_LIMIT)
    except readout.ReadoutError as error:
        raise NoiseError(str(error)) from None
    text = stdout + stderr
    check_output(text, log)
    return text


def check_output(text, log):
    """Raise NoiseError on an ngspice error, a failed analysis or the KLU solver."""
    try:
        readout.check_errors(text)
    except readout.ReadoutError as error:
        raise NoiseError(f"{error}; see {log}") from None
    if "Using KLU" in text:
        raise NoiseError(f"ngspice used KLU, which breaks .noise; see {log}")
    if "Using SPARSE" not in text:
        raise NoiseError(f"ngspice named no matrix solver, so no analysis ran; see {log}")


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return path


def resistor_check(header, folder, temperature):
    """Noise of one res_high_po segment against 4kTR."""
    deck = write(
        os.path.join(folder, "resistor.sp"),
        "Konref resistor noise check\n"
        f".include {os.path.abspath(header)}\n"
        f"Icheck 0 top dc {CHECK_CURRENT:g} ac 1\n"
        f"xcheck top 0 0 {CHECK_RESISTOR}\n"
        ".control\n"
        "set num_threads=1\n"
        f"option temp={temperature:.6g}\n"
        "op\n"
        f"let konref_resistance = v(top)/{CHECK_CURRENT:g}\n"
        "print konref_resistance\n"
        "noise v(top) icheck lin 1 1k 1k\n"
        "setplot noise1\n"
        "let konref_density = onoise_spectrum\n"
        "print konref_density\n"
        ".endc\n"
        ".end\n",
    )
    text = run_deck(deck, folder, os.path.join(folder, "resistor.log"))
    values = parse_printed(text, ["konref_resistance", "konref_density"])
    ratio = check_resistor(values["konref_resistance"], values["konref_density"], temperature)
    return values["konref_resistance"], values["konref_density"], ratio


def parse_printed(text, names):
    try:
        return readout.parse_values(text, names)
    except readout.ReadoutError as error:
        raise NoiseError(str(error)) from None


def survey(bench, folder, temperature):
    """Every MOS's nodes, every element's nodes, and the switches at the checked operating point."""
    deck = write(
        os.path.join(folder, "listing.sp"),
        "Konref device listing\n"
        + bench
        + ".control\n"
        + "\n".join(running_commands(temperature) + ["listing expand"])
        + "\n.endc\n.end\n",
    )
    listing = run_deck(deck, folder, os.path.join(folder, "listing.log"))
    devices, elements = parse_listing(listing), parse_elements(listing)

    # Solve the operating point, then read node voltages and conductances
    deck = write(
        os.path.join(folder, "survey.sp"),
        "Konref operating point for noise\n"
        + bench
        + ".control\n"
        + "\n".join(running_commands(temperature) + ["write survey.raw all"] + state_commands(devices, "gds", ("gds",)))
        + "\n.endc\n.end\n",
    )
    text = run_deck(deck, folder, os.path.join(folder, "survey.log"))
    check_running(parse_printed(text, ["konref_vref", "konref_node_a", "konref_kick"]), "survey")
    names, values = read_raw(os.path.join(folder, "survey.raw"))
    conductances = {key[1:-5]: value for key, value in split_state(text, "gds").items()}
    return devices, elements, find_switches(devices, node_voltages(names, values), conductances)


def node_voltages(names, values):
    """Node voltages of an operating-point rawfile, keyed by flattened node name."""
    voltages = {}
    for index, name in enumerate(names):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = float(values[0, index])
    return voltages


def noise_run(bench, folder, temperature, devices, switches):
    """The noise sweep, the band integral by ngspice, and each switch's transfer to VREF."""
    injections = sorted(switches)
    lines = [bench, "* unit current across each switch and across the supply resistor, off in the noise run"]
    for index, device in enumerate(injections):
        drain, source = switches[device]
        lines.append(f"Iswitch{index} {source} {drain} dc 0 ac 0")
    lines.append("Imethod supply vdd dc 0 ac 0")

    sweep = f"dec {POINTS_PER_DECADE} {SWEEP_LOW:g} {SWEEP_HIGH:g}"
    commands = running_commands(temperature)
    commands += [f"print @{device}[gds]" for device in injections]
    commands += state_commands(devices, "op")
    commands += [
        "* keep ngspice's default solver here, since KLU breaks .noise",
        "alter @vsupply[acmag] = 1",
        f"noise v(vref) vsupply {sweep} 1",
        "setplot noise1",
        "write noise.raw all",
    ]
    commands += state_commands(devices, "noise")
    commands += [
        f"noise v(vref) vsupply dec {POINTS_PER_DECADE} {BAND_LOW:g} {BAND_HIGH:g}",
        "let konref_band = onoise_total",
        "print konref_band",
        "alter @vsupply[acmag] = 0",
    ]
    for index, device in enumerate(injections):
        commands += [
            f"alter @iswitch{index}[acmag] = 1",
            f"ac {sweep}",
            f"wrdata switch{index}.txt mag(v(vref))",
            f"alter @iswitch{index}[acmag] = 0",
        ]
    commands += ["alter @imethod[acmag] = 1", f"ac {sweep}", "wrdata method.txt mag(v(vref))"]
    commands += state_commands(devices, "ac")

    deck = write(
        os.path.join(folder, "noise.sp"),
        "Konref output noise\n" + "\n".join(lines) + "\n.control\n" + "\n".join(commands) + "\n.endc\n.end\n",
    )
    text = run_deck(deck, folder, os.path.join(folder, "noise.log"))
    check_running(parse_printed(text, ["konref_vref", "konref_node_a", "konref_kick"]), "noise deck")

    # Check that .noise and each ac ran at the checked operating point
    # Both solve their own operating point; node voltages are gone after them, device voltages are not.
    checked = split_state(text, "op")
    check_same_state(checked, split_state(text, "noise"), "in the noise run")
    check_same_state(checked, split_state(text, "ac"), "in the transfer runs")

    state = parse_state(text)
    conductances = {device: state.get(f"@{device}[gds]") for device in injections}
    missing = [device for device, value in conductances.items() if value is None]
    if missing:
        raise NoiseError(f"ngspice printed no conductance for {', '.join(missing)}")
    transfers = {device: read_transfer(os.path.join(folder, f"switch{index}.txt")) for index, device in enumerate(injections)}
    band = parse_printed(text, ["konref_band"])["konref_band"]
    return conductances, transfers, read_transfer(os.path.join(folder, "method.txt")), band


def read_transfer(path):
    """Frequencies and magnitudes that wrdata wrote."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"transfer {path} is missing or garbled: {error}") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise NoiseError(f"transfer {path} is not two finite columns")
    return table


def on_grid(table, frequencies, name):
    """Magnitudes of a transfer on the noise sweep's frequencies."""
    if len(table) != len(frequencies) or not np.allclose(table[:, 0], frequencies, rtol=1e-6):
        raise NoiseError(f"transfer {name} is not on the noise sweep's frequencies")
    return table[:, 1]


def check_method(names, values, frequencies, method, temperature):
    """Ratio of ngspice's supply-resistor noise to 4kT/R |H|^2 from the injection, at 1 kHz."""
    column = {name: index for index, name in enumerate(names)}
    key = f"onoise_{METHOD_RESISTOR}_thermal"
    if key not in column:
        raise NoiseError(f".noise lists no {key}")
    index = grid_index(frequencies, SPOT_HIGH)
    kit = values[index, column[key]] ** 2
    estimate = thermal_power(1.0 / readout.SUPPLY_RESISTANCE, method[index], temperature)
    ratio = kit / estimate
    if not 0.98 <= ratio <= 1.02:
        raise NoiseError(f"the injection method gives {1 / ratio:.3f} of ngspice's noise of {METHOD_RESISTOR}")
    return ratio


def share_rows(result):
    """Table rows of each group's share at the breakdown's frequencies, largest at 1 Hz first."""
    table = result["breakdown"]
    first = BREAKDOWN_FREQUENCIES[0]
    rows = []
    for group in sorted(table, key=lambda name: -table[name][first]):
        cells = []
        for frequency in BREAKDOWN_FREQUENCIES:
            power = table[group][frequency]
            total = result["breakdown_total"][frequency]
            cells.append(f"{np.sqrt(power) * 1e9:.1f} | {100 * power / total:.1f}")
        rows.append(f"| {group} | " + " | ".join(cells) + " |")
    return rows


def measure(header, netlist, folder, supply=3.3, temperature=27.0, top="circuit/konref.spice", report=print):
    """VREF noise of the whole reference at code 16, test off: densities at 10 Hz and 1 kHz, rms over 0.1 to 10 Hz,
    and each device group's share at 1 Hz and 1 kHz."""
    started = time.monotonic()
    supply = readout.check_supply(supply)
    os.makedirs(folder, exist_ok=True)

    # Check the poly resistors' noise
    resistance, density, ratio = resistor_check(header, folder, temperature)
    report(f"noise: res_high_po {resistance:.0f} ohm gives {density * 1e9:.3f} nV/sqrt(Hz), {ratio:.3f} of 4kTR")

    # Solve and check the operating point, and find the switches
    bench = bench_text(header, netlist, top, supply)
    devices, elements, switches = survey(bench, folder, temperature)
    report(f"noise: running state at {supply:g} V and {temperature:g} C; {len(switches)} of {len(devices)} MOS are switches on at zero drain voltage")

    # Run the sweep and the switches' transfers
    conductances, transfers, method, band_kit = noise_run(bench, folder, temperature, devices, switches)
    names, values = read_raw(os.path.join(folder, "noise.raw"))
    if names[0] != "frequency":
        raise NoiseError("noise.raw does not begin with the frequency")
    frequencies = values[:, 0]
    transfers = {device: on_grid(table, frequencies, device) for device, table in transfers.items()}
    method_ratio = check_method(names, values, frequencies, on_grid(method, frequencies, "method"), temperature)

    # Check the poly resistors in the whole reference
    column = {name: index for index, name in enumerate(names)}
    spot = grid_index(frequencies, SPOT_HIGH)
    resistor_power = sum(
        values[spot, column[name]] ** 2 for name in names if name.startswith("onoise_r.xdut") and name.endswith("_thermal")
    )
    if not resistor_power > 0:
        raise NoiseError("the reference's poly resistors make no noise in .noise")

    # Replace the switches' channel noise and integrate
    total, kit, negative, estimate = corrected_power(names, values, switches, transfers, conductances, temperature)
    band_check = band_rms(frequencies, kit, BAND_LOW, BAND_HIGH)
    if abs(band_check / band_kit - 1) > INTEGRAL_AGREEMENT:
        raise NoiseError(f"band integral {band_check:.4g} V disagrees with ngspice's {band_kit:.4g} V")
    low, high = grid_index(frequencies, SPOT_LOW), spot

    # Split the estimate by device group
    # ngspice's own total may fall short of its listed sources by the switches' negative channel
    # noise, but must not exceed them
    for frequency in BREAKDOWN_FREQUENCIES:
        index = grid_index(frequencies, frequency)
        if negative[index] > BREAKDOWN_TOLERANCE * kit[index]:
            raise NoiseError(f"ngspice's total at {frequency:g} Hz exceeds the sources it lists by {negative[index]:.3g} V^2/Hz")
    powers = device_powers(names, values, switches, transfers, conductances, temperature)
    groups, group_total, largest = breakdown(powers, elements, frequencies, total)
    table = switch_table(names, values, switches, transfers, conductances, temperature, high)
    result = {
        "density_10hz": math.sqrt(total[low]),
        "density_1khz": math.sqrt(total[high]),
        "rms_0p1_10hz": band_rms(frequencies, total, BAND_LOW, BAND_HIGH),
        "kit_density_10hz": math.sqrt(kit[low]),
        "kit_density_1khz": math.sqrt(kit[high]),
        "kit_rms_0p1_10hz": band_kit,
        "negative_1khz": float(negative[high]),
        "switch_1khz": float(estimate[high]),
        "resistor_1khz": float(resistor_power),
        "switches": len(switches),
        "negative_sources": sum(1 for name in names if name.endswith(".id") and not np.all(np.isfinite(values[:, column[name]]))),
        "resistor_ratio": ratio,
        "method_ratio": method_ratio,
        "switch_table": table,
        "frequencies": frequencies,
        "density": np.sqrt(total),
        "kit_density": np.sqrt(np.maximum(kit, 0.0)),
        "breakdown": groups,
        "breakdown_total": group_total,
        "largest": largest,
        "seconds": time.monotonic() - started,
    }

    # Report the figures as the estimate they are
    report(
        f"noise: the kit's .noise reads {result['kit_density_10hz'] * 1e9:.1f} and {result['kit_density_1khz'] * 1e9:.2f} nV/sqrt(Hz) "
        f"at 10 Hz and 1 kHz; {result['negative_sources']} fully-on NMOS read negative thermal noise, "
        f"{result['negative_1khz']:.3g} V^2/Hz together at 1 kHz"
    )
    report(
        f"noise: the {len(switches)} switches' channel noise is taken as 4kT gds |H|^2 instead, "
        f"{result['switch_1khz']:.3g} V^2/Hz at VREF at 1 kHz (injection method {method_ratio:.3f} of ngspice's on the supply resistor)"
    )
    for device, gds, kit_power, physical in table[:5]:
        report(f"noise:   {device}: gds {gds:.3g} S, kit {kit_power:.3g} V^2/Hz, 4kT gds |H|^2 {physical:.3g} V^2/Hz at 1 kHz")
    report(
        f"noise: estimate from .noise with the switches replaced: {result['density_10hz'] * 1e9:.1f} nV/sqrt(Hz) at 10 Hz, "
        f"{result['density_1khz'] * 1e9:.2f} nV/sqrt(Hz) at 1 kHz, {result['rms_0p1_10hz'] * 1e6:.3f} uV rms over 0.1 to 10 Hz "
        f"({result['seconds']:.0f} s)"
    )
    report_breakdown(groups, group_total, largest, report)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m konref.noise", description="Estimate Konref's VREF noise from .noise.")
    parser.add_argument("header", help="model header, as signoff writes it")
    parser.add_argument("netlist", help="cells netlist, as signoff writes it")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--supply", type=float, default=3.3)
    parser.add_argument("--temperature", type=float, default=27.0)
    arguments = parser.parse_args(argv)
    try:
        result = measure(arguments.header, arguments.netlist, arguments.folder, arguments.supply, arguments.temperature)
    except (NoiseError, readout.ReadoutError) as error:
        print(f"noise: failed, {error}", file=sys.stderr)
        return 1
    print(f"density_10hz = {result['density_10hz']:.6g}")
    print(f"density_1khz = {result['density_1khz']:.6g}")
    print(f"rms_0p1_10hz = {result['rms_0p1_10hz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
