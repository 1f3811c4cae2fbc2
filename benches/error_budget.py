"""Konref constant-error budget."""

import argparse
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from konref import readout  # noqa: E402

WORK = ROOT / "build" / "error_budget"
MODELS = ROOT / "build" / "models" / "tt.spice"
BLOCKS = ["konref_logic", "konref_core", "konref_divider", "konref_trim", "konref_ea", "konref_vi",
          "konref_mirror", "konref_startup", "konref_testmux"]
TOP = "konref"

SEEDS = 30
WORKERS = 2
SUPPLY = 3.3
CODE = 16

# Sweep temperatures in C; 27 C is one of them, so that each deviation is also read at the trim
TEMPERATURES = [-40.0, -25.0, -10.0, 5.0, 15.0, 27.0, 40.0, 55.0, 70.0, 85.0, 105.0, 125.0]
TRIM_TEMPERATURE = 27.0
KELVIN = 273.15
T0 = 300.15

# Path of the continued sweep: 5 C steps and 27 C, recording only the temperatures above
# A 15 C step left VREF moving by 23 uV over the last 5 us of a 40 us continuation.
PATH = sorted({-40.0 + 5.0 * step for step in range(34)} | {TRIM_TEMPERATURE})

# Continued points settle for 60 us, twice the tc bench's 30 us
# Each uic start rings VREF at about 50 kHz; at -35 C it still moved by 39 uV over 25 to 30 us
# and by under 1 uV after 45 us.
CONTINUE_STOP_US = 60.0
CONTINUE_CHECK_US = 50.0

# Box coefficient that a constant error of 1 mV leaves after the PTAT trim at 27 C, in ppm/C
# E (1 - T/T0) spans 0.5497 E from -40 to 125 C; divided by 1.2 V and 165 C
PPM_PER_MV = (125.0 - -40.0) / T0 / 1.2 / 165.0 * 1e3

MOS = "msky130_fd_pr__pfet_g5v0d10v5"
MIRROR = ["xmq1_1", "xmq2_1", "xmv_1", "xma", "xmb", "xmr1", "xmr2", "xmp", "xmf", "xmfv_1"]

# Perturbations: block file, pattern, replacement (None widens w), devices changed, extra line, step
CASES = {
    "a1_offset": ("konref_core", r"^(XPT\d+ \S+ )TAP( )", r"\1TAP_OFFSET\2", 16,
                  "VOFFSET TAP_OFFSET TAP 1m", 1.0),
    "a2_offset": ("konref_vi", r"^(XPV\d+ \S+ )V( )", r"\1V_OFFSET\2", 8,
                  "VOFFSET V_OFFSET V 1m", 1.0),
    "vbe_copy": ("konref_mirror", r"^(XMV_\d\s+(?:\S+\s+){5}w=)([0-9.]+)", None, 2, "", 0.5),
    "branch": ("konref_mirror", r"^(XMA\s+(?:\S+\s+){5}w=)([0-9.]+)", None, 1, "", 0.5),
    "if_copy": ("konref_mirror", r"^(XMF(?:V_\d)?\s+(?:\S+\s+){5}w=)([0-9.]+)", None, 3, "", 0.5),
    "ptat_copy": ("konref_mirror", r"^(XMR\d\s+(?:\S+\s+){5}w=)([0-9.]+)", None, 2, "", 0.5),
}

# Sources: case, the probe that measures the seed's deviation, unit, label
SOURCES = [
    ("a1_offset", "a1_mv", "mV", "A1 offset, V(A) - V(TAP)"),
    ("a2_offset", "a2_mv", "mV", "A2 offset, V(V) - V(A)"),
    ("vbe_copy", "copy_pct", "%", "VBE copies, into VREF against into R2"),
    ("branch", "branch_pct", "%", "PTAT branches, A against B"),
    ("if_copy", "if_pct", "%", "IF copies against half the output leg"),
    ("ptat_copy", "ptat_pct", "%", "PTAT copies into VREF against branch B"),
]


class BudgetError(RuntimeError):
    """A run, a reading or a fit that the budget cannot use."""


def device(name):
    """ngspice vector of a mirror device's drain current."""
    return f"@m.xdut.xmirror.{name}.{MOS}[id]"


def current(name):
    """Rawfile name of a mirror device's drain current."""
    return f"i({device(name)})"


def save_line():
    """Save every node, as the continued points need, and the mirror devices' currents."""
    return ".save all " + " ".join(device(name) for name in MIRROR) + "\n"


def point_values(names, row):
    """The probes of one sweep point from a rawfile row, or raise BudgetError."""
    if len(names) != len(row):
        raise BudgetError(f"point has {len(row)} values for {len(names)} vectors")
    column = dict(zip(names, row))
    needed = ["v(vref)", "v(xdut.a)", "v(xdut.tap)", "v(xdut.v)"] + [current(name) for name in MIRROR]
    missing = [name for name in needed if name not in column]
    if missing:
        raise BudgetError(f"point lacks {', '.join(missing)}")
    for name in needed:
        value = column[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"point holds {value!r} for {name}")
    i = {name: column[current(name)] for name in MIRROR}
    for name, value in i.items():
        if value == 0.0:
            raise BudgetError(f"point has no current in {name}")

    # Form each source's deviation
    leg = i["xmr1"] + i["xmr2"] + i["xmq1_1"] + i["xmq2_1"]
    return {
        "vref": column["v(vref)"],
        "a1_mv": (column["v(xdut.a)"] - column["v(xdut.tap)"]) * 1e3,
        "a2_mv": (column["v(xdut.v)"] - column["v(xdut.a)"]) * 1e3,
        "copy_pct": ((i["xmq1_1"] + i["xmq2_1"]) / (2 * i["xmv_1"]) - 1) * 100,
        "branch_pct": (i["xma"] / i["xmb"] - 1) * 100,
        "if_pct": ((i["xmf"] + i["xmfv_1"]) / (leg / 2) - 1) * 100,
        "ptat_pct": ((i["xmr1"] + i["xmr2"]) / (2 * i["xmb"]) - 1) * 100,
        "kp_pct": ((i["xmr1"] + i["xmr2"]) / (2 * i["xmp"]) - 1) * 100,
    }


def fit(temperatures, values):
    """Constant E and PTAT term P of values(T) = E + P T/T0, T in kelvin, and the largest residual."""
    if len(temperatures) != len(values) or len(values) < 3:
        raise BudgetError(f"fit needs matching sweeps of three points or more, got {len(temperatures)} and {len(values)}")
    for value in list(temperatures) + list(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"fit sweep holds {value!r}")
    if len(set(temperatures)) < 2:
        raise BudgetError("fit needs two temperatures or more")
    ratio = (numpy.array(temperatures, dtype=float) + KELVIN) / T0
    matrix = numpy.column_stack([numpy.ones_like(ratio), ratio])
    (constant, slope), *_ = numpy.linalg.lstsq(matrix, numpy.array(values, dtype=float), rcond=None)
    residual = numpy.array(values) - matrix @ numpy.array([constant, slope])
    return float(constant), float(slope), float(numpy.max(numpy.abs(residual)))


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise BudgetError(f"sigma needs two values or more, got {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def largest(values):
    """Index and value of the largest magnitude."""
    if not values:
        raise BudgetError("no values to pick from")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def sensitivity(nominal, perturbed, probe):
    """VREF change per unit of the probe's change, at each temperature."""
    gains = []
    for base, point, temperature in zip(nominal, perturbed, TEMPERATURES):
        step = point[probe] - base[probe]
        if abs(step) < 1e-6:
            raise BudgetError(f"the {probe} perturbation moved its probe by {step:g} at {temperature:g} C")
        gains.append((point["vref"] - base["vref"]) * 1e3 / step)
    return gains


def error_part(gains, nominal, seed, probe):
    """A seed's constant error from one source, in mV: its deviation times the sensitivity, fitted."""
    product = [gain * (point[probe] - base[probe]) for gain, base, point in zip(gains, nominal, seed)]
    return fit(TEMPERATURES, product)[0]


def header(seed, text=None):
    """Model lines at tt, with mismatch for a seed, or without for None."""
    text = MODELS.read_text() if text is None else text
    if seed is None:
        return text
    if text.count(".param MC_MM_SWITCH=0") != 1:
        raise SystemExit("error-budget: the model header has no single MC_MM_SWITCH line to turn on")
    return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1") + f".option seed={seed}\n"


def prepare(case, source, work):
    """Copy the circuit into the case's folder and apply its perturbation."""
    folder = work / case
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source, folder / "circuit")
    if case == "base":
        return folder
    block, pattern, replacement, devices, extra, step = CASES[case]
    path = folder / "circuit" / f"{block}.spice"
    text = path.read_text()
    if replacement is None:
        # Widen each device by the step, in percent
        def widen(match):
            return f"{match.group(1)}{float(match.group(2)) * (1 + step / 100):.6g}"
        text, count = re.subn(pattern, widen, text, flags=re.MULTILINE)
    else:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != devices:
        raise SystemExit(f"error-budget: case {case} changed {count} devices in {block}, not {devices}")
    if extra:
        if text.count(f".ends {block}") != 1:
            raise SystemExit(f"error-budget: case {case} found no single .ends in {block}")
        text = text.replace(f".ends {block}", f"{extra}\n.ends {block}")
    path.write_text(text)
    return folder


def sweep(circuit, folder, seed):
    """Probes at every temperature of one circuit and seed, each point continued from the last."""
    folder.mkdir(parents=True, exist_ok=True)
    circuit, folder = circuit.resolve(), folder.resolve()
    model = folder / "header.spice"
    model.write_text(header(seed))
    blocks = folder / "blocks.spice"
    blocks.write_text("".join(f".include {circuit / block}.spice\n" for block in BLOCKS))
    top = circuit / f"{TOP}.spice"
    title = "Konref error budget sweep"
    deck = readout.write_deck(str(folder / "sweep.sp"), title, str(model), str(blocks), str(top), SUPPLY,
                              save=False, extra=save_line())
    levels = readout.alter_lines(readout.pin_levels(SUPPLY, code=CODE), SUPPLY)
    points = []
    with readout.Simulator(deck, str(folder), str(folder / "sweep.log")) as simulator:
        simulator.run(["set filetype=ascii"])

        # Settle the first temperature from its operating point
        where = f"after a {readout.SETTLE_STOP_US:g} us settle at {TEMPERATURES[0]:g} C"
        simulator.run(levels + [
            f"option temp={TEMPERATURES[0]:.6g}",
            f"tran 200n {readout.SETTLE_STOP_US:.6g}u {readout.SETTLE_CHECK_US - 1:.6g}u 200n",
        ])
        names, rows, state = readout.read_state(simulator, None, readout.SETTLE_STOP_US, readout.SETTLE_CHECK_US, where)
        points.append(point_values(names, rows[-1]))
        nodes = list(state)

        # Continue each later temperature from the last one's node voltages
        continued = readout.write_deck(str(folder / "state.sp"), title, str(model), str(blocks), str(top), SUPPLY,
                                       save=False, extra=save_line() + readout.state_lines(nodes))
        simulator.run([f"source {continued}"])
        for temperature in PATH[1:]:
            where = f"after a {CONTINUE_STOP_US:g} us continuation at {temperature:g} C"
            simulator.run(
                [f"alterparam {readout.STATE_PARAMETER}{index}={state[node]:.12g}" for index, node in enumerate(nodes)]
                + ["reset"]
                + levels
                + [
                    f"option temp={temperature:.6g}",
                    f"tran {readout.CONTINUE_MAX_STEP_US:.6g}u {CONTINUE_STOP_US:.6g}u"
                    f" {CONTINUE_CHECK_US - readout.CONTINUE_MAX_STEP_US:.6g}u {readout.CONTINUE_MAX_STEP_US:.6g}u uic",
                ]
            )
            names, rows, state = readout.read_state(simulator, nodes, CONTINUE_STOP_US, CONTINUE_CHECK_US, where)
            if temperature in TEMPERATURES:
                points.append(point_values(names, rows[-1]))
    if len(points) != len(TEMPERATURES):
        raise BudgetError(f"sweep recorded {len(points)} points, not {len(TEMPERATURES)}")
    return points


def run(circuit, folder, seed, name):
    """One sweep, with its failure named."""
    start = time.time()
    try:
        points = sweep(circuit, folder, seed)
    except (readout.ReadoutError, BudgetError) as error:
        raise SystemExit(f"error-budget: {name} failed ({error}), see {folder / 'sweep.log'}")
    print(f"error-budget: {name} swept in {time.time() - start:.0f} s, VREF {min(p['vref'] for p in points):.6f}"
          f" to {max(p['vref'] for p in points):.6f} V", flush=True)
    return points


def budget(nominal, cases, seeds):
    """Each source's gain, deviations and constant-error parts, and each seed's fitted E, in mV."""
    trim = TEMPERATURES.index(TRIM_TEMPERATURE)
    fitted = [fit(TEMPERATURES, [(point["vref"] - base["vref"]) * 1e3 for base, point in zip(nominal, seed)])
              for seed in seeds]
    sources = {}
    for case, probe, _, _ in SOURCES:
        gains = sensitivity(nominal, cases[case], probe)
        sources[case] = {
            "gain": fit(TEMPERATURES, gains)[0],
            "gain_trim": gains[trim],
            "deviations": [seed[trim][probe] - nominal[trim][probe] for seed in seeds],
            "parts": [error_part(gains, nominal, seed, probe) for seed in seeds],
        }
    return fitted, sources


def record(path, command, fitted, sources, nominal, seeds, kp, minutes):
    """Write the budget as a Markdown record and return its lines."""
    errors = [constant for constant, _, _ in fitted]
    worst, worst_error = largest(errors)
    total = sigma(errors)
    explained = [sum(sources[case]["parts"][index] for case, _, _, _ in SOURCES) for index in range(len(seeds))]
    squares = math.sqrt(sum(sigma(sources[case]["parts"]) ** 2 for case, _, _, _ in SOURCES))
    trim = TEMPERATURES.index(TRIM_TEMPERATURE)
    lines = [
        "# Constant-error budget",
        "",
        f"Made by `{command}` on {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())} ({minutes:.1f} minutes),"
        f" on the schematic cells at tt and {SUPPLY:g} V, code {CODE}, untrimmed.",
        f"Each circuit's VREF was taken at {len(TEMPERATURES)} temperatures ({', '.join(f'{t:g}' for t in TEMPERATURES)} C)"
        f" of a continued sweep from {PATH[0]:g} to {PATH[-1]:g} C in 5 C steps and 27 C: a {readout.SETTLE_STOP_US:g} us"
        f" transient from the operating point at the first, then a {CONTINUE_STOP_US:g} us uic transient from the last"
        " point's node voltages at each later one, every point checked for the running state and a still VREF.",
        f"A seed's E is the constant of its VREF(T) minus the nominal VREF(T), fitted to E + P T/T0 with T0 = {T0:g} K.",
        "",
        "## Seeds",
        "",
        f"Over the fixed seeds 1 to {len(seeds)}, E has a sigma of {total:.2f} mV and its largest magnitude is"
        f" {worst_error:+.2f} mV (seed {worst + 1}). At {PPM_PER_MV:.2f} ppm/C a millivolt the trim turns these into"
        f" a tilt of {total * PPM_PER_MV:.1f} ppm/C at one sigma and {abs(worst_error) * PPM_PER_MV:.1f} ppm/C at the"
        " largest, on top of the nominal curvature.",
        "",
        "## By source",
        "",
        "Each source's deviation is read in the seed's own run. Its gain is the constant part of the fitted VREF change"
        " of the nominal circuit with that source perturbed alone (a 1 mV source at the amplifier's input, or"
        " the VBE copy into R2, branch A, the IF copies or the PTAT copies into VREF 0.5 % wider), per unit of the probe's own change. A seed's E part is its deviation times the"
        " sensitivity at each temperature, fitted the same way, so it follows a deviation that drifts with"
        " temperature.",
        "",
        "| Source | Deviation sigma at 27 C | Gain to E | Gain at 27 C alone | E part sigma (mV) | Box of the E part (ppm/C) |",
        "|---|---|---|---|---|---|",
    ]
    for case, _, unit, label in SOURCES:
        source = sources[case]
        part = sigma(source["parts"])
        lines.append(f"| {label} | {sigma(source['deviations']):.3f} {unit} | {source['gain']:+.2f} mV per {unit}"
                     f" | {source['gain_trim']:+.2f} mV per {unit} | {part:.2f} | {part * PPM_PER_MV:.1f} |")
    residual = sigma([error - part for error, part in zip(errors, explained)])
    lines += [
        f"| Sum of squares of the parts | | | | {squares:.2f} | {squares * PPM_PER_MV:.1f} |",
        f"| Sum of the parts, seed by seed | | | | {sigma(explained):.2f} | {sigma(explained) * PPM_PER_MV:.1f} |",
        f"| Fitted E of the seeds | | | | {total:.2f} | {total * PPM_PER_MV:.1f} |",
        f"| Fitted E less the sum of the parts | | | | {residual:.2f} | {residual * PPM_PER_MV:.1f} |",
        "",
        f"The PTAT copy into Rp against those into VREF spreads by {sigma(kp):.3f} % sigma at 27 C; it moves the VPTAT"
        " reading that the trim procedure takes, and not VREF.",
        f"The nominal VREF at code {CODE} runs from {min(p['vref'] for p in nominal):.6f} to"
        f" {max(p['vref'] for p in nominal):.6f} V, {nominal[trim]['vref']:.6f} V at 27 C, and the seeds' untrimmed"
        f" VREF at 27 C spreads by {sigma([seed[trim]['vref'] for seed in seeds]) * 1e3:.2f} mV sigma.",
        "",
        "## Each seed",
        "",
        "| Seed | E (mV) | P (mV) | Largest fit residual (mV) | Sum of the parts (mV) | "
        + " | ".join(f"{case} (mV)" for case, _, _, _ in SOURCES) + " |",
        "|---|---|---|---|---|" + "---|" * len(SOURCES),
    ]
    for index, (constant, slope, worst_residual) in enumerate(fitted):
        parts = " | ".join(f"{sources[case]['parts'][index]:+.2f}" for case, _, _, _ in SOURCES)
        lines.append(f"| {index + 1} | {constant:+.2f} | {slope:+.2f} | {worst_residual:.3f} | {explained[index]:+.2f} | {parts} |")
    text = "\n".join(lines) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="Markdown file to write")
    parser.add_argument("--circuit", default=str(ROOT / "circuit"), help="folder of the block files to budget")
    parser.add_argument("--work", default=str(WORK), help="scratch folder of the runs")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds, from 1")
    arguments = parser.parse_args()
    if not MODELS.exists():
        raise SystemExit(f"error-budget: {MODELS} is missing; run make models")
    if arguments.seeds < 2:
        raise SystemExit("error-budget: a sigma needs two seeds or more")
    command = "python3 benches/error_budget.py " + " ".join(sys.argv[1:])
    start = time.time()
    work = Path(arguments.work)

    # Sweep the nominal circuit and each perturbation
    print(f"error-budget: nominal and {len(CASES)} perturbations at tt, {SUPPLY:g} V, code {CODE},"
          f" {len(TEMPERATURES)} temperatures, {WORKERS} at a time", flush=True)
    folders = {case: prepare(case, Path(arguments.circuit), work) for case in ["base", *CASES]}
    with ThreadPoolExecutor(WORKERS) as pool:
        swept = dict(zip(folders, pool.map(
            lambda case: run(folders[case] / "circuit", folders[case] / "nominal", None, case), folders)))

    # Sweep the base circuit over the fixed seeds
    print(f"error-budget: {arguments.seeds} mismatch seeds", flush=True)
    seeds = range(1, arguments.seeds + 1)
    with ThreadPoolExecutor(WORKERS) as pool:
        samples = list(pool.map(
            lambda seed: run(folders["base"] / "circuit", work / "seeds" / f"seed{seed}", seed, f"seed {seed}"), seeds))

    # Fit and split
    nominal = swept["base"]
    try:
        fitted, sources = budget(nominal, swept, samples)
    except BudgetError as error:
        raise SystemExit(f"error-budget: {error}")
    trim = TEMPERATURES.index(TRIM_TEMPERATURE)
    kp = [sample[trim]["kp_pct"] - nominal[trim]["kp_pct"] for sample in samples]
    lines = record(arguments.record, command, fitted, sources, nominal, samples, kp, (time.time() - start) / 60)
    print("\n".join(lines), flush=True)
    print(f"error-budget: wrote {arguments.record}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
