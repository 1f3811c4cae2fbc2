"""Konref output noise."""

import argparse
import math
import os
import re
import subprocess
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

# Bench resistor that checks the injection method against ngspice's own noise
METHOD_RESISTOR = "rsupply"

SUBSOURCE_SEPARATORS = (".", "_")
STATE_PARAMETERS = ("vds", "vgs")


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
    parents = {}
    for name in vectors:
        children = [
            other for other in vectors if any(other.startswith(name + separator) for separator in SUBSOURCE_SEPARATORS)
        ]
        if children:
            parents[name] = children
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
    bench = [line for line in readout.bench_circuit(supply).splitlines() if not line.startswith(".save")]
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
        "* fall back on a 300 us transient where gmin and source stepping fail",
        "* ngspice's own fallback runs only 10 us, which ends before the start-up has released.",
        "optran 1 1 1 100n 300u 0",
        "op",
        "let konref_vref = v(vref)",
        "let konref_node_a = v(xdut.a)",
        "let konref_kick = v(xdut.kick)",
        "print konref_vref konref_node_a konref_kick",
    ]


def run_deck(path, folder, log):
    """Run a deck in batch under the HSPICE mode, return what ngspice printed, raise on any error."""
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(
        ["ngspice", "-b", os.path.abspath(path)], cwd=folder, capture_output=True, text=True, timeout=600
    )
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode} on {path}; see {log}")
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
    """Switches at the checked operating point, and every MOS's nodes."""
    deck = write(
        os.path.join(folder, "listing.sp"),
        "Konref device listing\n"
        + bench
        + ".control\n"
        + "\n".join(running_commands(temperature) + ["listing expand"])
        + "\n.endc\n.end\n",
    )
    devices = parse_listing(run_deck(deck, folder, os.path.join(folder, "listing.log")))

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
    return devices, find_switches(devices, node_voltages(names, values), conductances)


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


def measure(header, netlist, folder, supply=3.3, temperature=27.0, top="circuit/konref.spice", report=print):
    """VREF noise of the whole reference at code 16, test off: densities at 10 Hz and 1 kHz, rms over 0.1 to 10 Hz."""
    started = time.monotonic()
    supply = readout.check_supply(supply)
    os.makedirs(folder, exist_ok=True)

    # Check the poly resistors' noise
    resistance, density, ratio = resistor_check(header, folder, temperature)
    report(f"noise: res_high_po {resistance:.0f} ohm gives {density * 1e9:.3f} nV/sqrt(Hz), {ratio:.3f} of 4kTR")

    # Solve and check the operating point, and find the switches
    bench = bench_text(header, netlist, top, supply)
    devices, switches = survey(bench, folder, temperature)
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
