"""Konref model bench: block runs, model, agreement and yield."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

# Import the project's package when run as a script from the root
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from konref import blocks, design, model, readout, trim  # noqa: E402

# Yield run
INSTANCES = 2000
YIELD_SEED = 20261225
SEED_WORKERS = 6

# Box limit of the stretch yield, printed beside the judged one, in ppm/C
STRETCH_BOX_LIMIT = 30.0

# Report of the drawn core that `make layout` writes, with its series metal
LAYOUT_REPORT = os.path.join(ROOT, "build", "layout", "konref_core.txt")
DRAWN_FROM = [os.path.join(ROOT, "circuit", name) for name in ("konref_core.spice", "konref_divider.spice")]

# Error sources of the breakdown, by deviation field
SOURCES = {
    "A1 offset": ["dvos1"],
    "A2 offset": ["dvos2"],
    "VBE copies (kv)": ["dkv"],
    "PTAT copies (kp, kpp)": ["dkp", "dkpp"],
    "IF copies (kfp, kfv)": ["dkfp", "dkfv"],
    "PTAT branches A and B": ["drab"],
    "pnps Q1 and Q2": ["dvbe1", "dvbe2"],
    "Q3": ["dvbe3"],
    "R4": ["dr4"],
    "resistors and divider": ["drt", "dr2", "dr3", "drp", "dfractions"],
}


def say(text):
    """Print a progress line at once."""
    print(text, flush=True)


def reference_sweep(header, netlist, supply, folder):
    """VREF of the whole reference at code 16 over the box temperatures, each point continued.

    Each temperature starts from the last one's end state, as in the tc bench. Settled each from
    its own operating point, the sweep at tt needed ngspice's transient fallback at -10 C.
    """
    inputs = ("Konref reference over temperature", header, netlist, "circuit/konref.spice", supply)
    deck = readout.write_deck(os.path.join(folder, "reference.sp"), *inputs)
    with readout.Simulator(deck, folder, os.path.join(folder, "reference.log")) as simulator:
        temperatures, vrefs = readout.read_sweep_continued(
            simulator, design.MID_CODE, supply, os.path.join(folder, "reference_nodes.sp"),
            os.path.join(folder, "reference_state.sp"), inputs)
    return np.array(temperatures), np.array(vrefs)


def describe(p):
    """Print the model's parameters at three temperatures."""
    t27 = p.index(design.TRIM_TEMPERATURE)
    state = {t: model.solve(p, p.index(t), design.MID_CODE) for t in (-40.0, 27.0, 125.0)}
    for temperature, values in state.items():
        t = p.index(temperature)
        say(f"model: {temperature:+5.0f} C  IPTAT {values['iptat'][0] * 1e6:.4f} uA  IPV {values['ipv'][0] * 1e6:.4f} uA"
            f"  I4 {values['i4'][0] * 1e6:+.4f} uA  IF {values['iflat'][0] * 1e6:.4f} uA  I3 {values['i3'][0] * 1e6:.4f} uA"
            f"  VBE1 {values['vbe1'][0]:.5f} V  VBE3 {values['vbe3'][0]:.5f} V  dVBE {values['dvbe'][0] * 1e3:.4f} mV"
            f" (VT ln 8 {model.thermal_voltage(temperature) * np.log(8) * 1e3:.4f})")
        say(f"model: {temperature:+5.0f} C  kp {p.gains['kp'][t]:.5f}  kv {p.gains['kv'][t]:.5f}"
            f"  kfp {p.gains['kfp'][t]:.5f}  kfv {p.gains['kfv'][t]:.5f}  kpp {p.gains['kpp'][t]:.5f}"
            f"  rab {p.gains['rab'][t]:.5f}  Vos1 {p.gains['vos1'][t] * 1e3:+.4f} mV  Vos2 {p.gains['vos2'][t] * 1e3:+.4f} mV")

    # Fit each resistor's value and temperature coefficients at its operating current
    for name, current in (("rt", "iptat"), ("r2", "i2"), ("r4", None), ("r3", "output"), ("rp", "ptat")):
        values = []
        for t in range(len(p.temperatures)):
            if name == "r4":
                values.append(float(p.r4[t]))
            else:
                values.append(float(p.resistor(name, t, model.solve(p, t, design.MID_CODE)[current])[0]))
        tc2, tc1, value = np.polyfit(p.temperatures - 27.0, np.array(values) / values[t27], 2)
        label = {"rt": "RT || Rdiv", "r2": "R2", "r4": "R4", "r3": "R3", "rp": "Rp"}[name]
        say(f"model: {label} {values[t27] / 1e3:.3f} kohm at 27 C, tc1 {tc1 * 1e6:.1f} ppm/C,"
            f" tc2 {tc2 * 1e6:.3f} ppm/C2")


def seed_run(header_text, netlist, supply, bias, folder, seed):
    """One mismatch seed of every block at the seed temperatures."""
    header = os.path.join(folder, "header.spice")
    os.makedirs(folder, exist_ok=True)
    with open(header, "w") as handle:
        handle.write(blocks.mismatch_header(header_text, seed))
    temperatures = blocks.SEED_TEMPERATURES
    core = blocks.run_core(header, netlist, supply, os.path.join(folder, "core"), temperatures)
    gains = blocks.run_mirror(header, netlist, supply, bias, os.path.join(folder, "mirror"), temperatures)
    gains["vos1"] = blocks.run_a1(header, netlist, supply, bias, os.path.join(folder, "a1"), temperatures)
    gains["vos2"] = blocks.run_a2(header, netlist, supply, bias, os.path.join(folder, "a2"), temperatures)
    return model.Parameters(temperatures, blocks.CURRENTS, blocks.PORT_GAINS, core, core["fractions"], gains,
                            blocks.Q3_CURRENTS)


def seed_deviations(nominal, sample):
    """A seed's deviations from the nominal at its operating point, on the nominal's temperatures.

    Each is read at the seed temperatures and carried over the sweep by the parabola through them.
    """
    fields = {name: [] for name in model.Deviations.FIELDS + ["dfractions"]}
    for temperature in blocks.SEED_TEMPERATURES:
        n, s = nominal.index(temperature), sample.index(temperature)
        point = model.solve(nominal, n, design.MID_CODE)
        iptat, i3 = point["iptat"], point["i3"]
        ia = nominal.gains["rab"][n] * iptat
        fields["dvbe1"].append(sample.vbe("vbe1", s, ia) - nominal.vbe("vbe1", n, ia))
        fields["dvbe2"].append(sample.vbe("vbe2", s, iptat) - nominal.vbe("vbe2", n, iptat))
        fields["dvbe3"].append(sample.vbe("vbe3", s, i3) - nominal.vbe("vbe3", n, i3))
        for name, level in (("rt", iptat), ("r2", point["i2"]), ("r3", point["output"]), ("rp", point["ptat"])):
            fields["d" + name].append(sample.resistor(name, s, level) / nominal.resistor(name, n, level) - 1)
        fields["dr4"].append(np.array([sample.r4[s] / nominal.r4[n] - 1]))
        fields["dfractions"].append(np.array([sample.fraction(s, code, iptat) / nominal.fraction(n, code, iptat) - 1
                                              for code in range(design.CODES)])[:, 0])
        for name in ("kp", "kv", "kfp", "kfv", "kpp", "rab"):
            fields["d" + name].append(np.array([sample.gains[name][s] / nominal.gains[name][n] - 1]))
        for name in ("vos1", "vos2"):
            fields["d" + name].append(np.array([sample.gains[name][s] - nominal.gains[name][n]]))

    # Carry each over the sweep temperatures
    carried = {}
    for name, values in fields.items():
        values = np.array([np.atleast_1d(value) for value in values])
        coefficients = np.polyfit(blocks.SEED_TEMPERATURES, values.reshape(len(blocks.SEED_TEMPERATURES), -1), 2)
        curve = np.array([np.polyval(coefficients[:, column], nominal.temperatures)
                          for column in range(coefficients.shape[1])])
        carried[name] = curve.T if name == "dfractions" else curve[0]
    return carried


def yield_run(trim_set, supply_sets, deviations, count, fields=None):
    """Trim count instances and return (yield %, codes, error, worst box) for some fields or all."""
    generator = np.random.default_rng(YIELD_SEED)
    drawn = {}
    for block, values in deviations.items():
        drawn.update(model.resample(values, count, generator))
    if fields is not None:
        drawn = {name: value for name, value in drawn.items() if name in fields}
    dev = model.Deviations(count, len(trim_set.temperatures), **drawn)
    codes, error, boxes = model.trimmed(trim_set, supply_sets, dev)
    worst = np.max(np.array(list(boxes.values())), axis=0)
    good = (codes >= 0) & (error <= model.TRIMMED_ERROR_LIMIT) & (worst <= model.BOX_LIMIT)
    if fields is None:
        untrimmed = model.readings(trim_set, dev)[0]
        at_trim = boxes[readout.TRIM_SUPPLY]
        say(f"model: untrimmed VREF at code 16: mean {np.mean(untrimmed):.5f} V, sigma {np.std(untrimmed) * 1e3:.2f} mV;"
            f" codes {codes[codes >= 0].min()} to {codes.max()}")
        say(f"model: box at {readout.TRIM_SUPPLY:g} V alone: mean {np.mean(at_trim):.2f}, sigma {np.std(at_trim):.2f},"
            f" largest {np.max(at_trim):.2f} ppm/C, {100 * np.mean(at_trim > model.BOX_LIMIT):.2f} % over {model.BOX_LIMIT:g}")
    return 100.0 * np.mean(good), codes, error, worst


def spread(header, netlist, nominal, folder):
    """Mismatch deviations of each block over the fixed seeds, grouped by block."""
    t_index = [nominal.index(t) for t in blocks.SEED_TEMPERATURES]
    bias = blocks.first_bias({name: value[t_index] for name, value in nominal.curves.items()} | {
        "fractions": nominal.fractions[t_index]}, blocks.SEED_TEMPERATURES)
    with open(header) as handle:
        header_text = handle.read()
    say(f"model: {blocks.SEEDS} mismatch seeds of every block at {readout.TRIM_SUPPLY:g} V,"
        f" {', '.join(f'{t:g}' for t in blocks.SEED_TEMPERATURES)} C")

    def one(seed):
        sample = seed_run(header_text, netlist, readout.TRIM_SUPPLY, bias, os.path.join(folder, f"seed{seed}"), seed)
        say(f"model: seed {seed} done")
        return seed_deviations(nominal, sample)

    with ThreadPoolExecutor(SEED_WORKERS) as pool:
        samples = list(pool.map(one, range(1, blocks.SEEDS + 1)))
    groups = {
        "core": ["dvbe1", "dvbe2", "dvbe3", "drt", "dr2", "dr4", "dr3", "drp", "dfractions"],
        "mirror": ["dkp", "dkv", "dkfp", "dkfv", "dkpp", "drab"],
        "a1": ["dvos1"],
        "a2": ["dvos2"],
    }
    t27 = nominal.index(design.TRIM_TEMPERATURE)
    for name in model.Deviations.FIELDS:
        values = np.array([sample[name][t27] for sample in samples])
        scale, unit = (1e3, "mV") if name in ("dvbe1", "dvbe2", "dvbe3", "dvos1", "dvos2") else (1e2, "%")
        say(f"model: sigma of {name[1:]} at 27 C over {len(samples)} seeds {model.sigma(values) * scale:.4f} {unit}")
    return {block: {name: np.array([sample[name] for sample in samples]) for name in names}
            for block, names in groups.items()}


def metal_effect(nominal, metal):
    """Print what the series metal moves VREF at code 16 and the box by, and return the set with it."""
    fractions, coefficient = metal
    drawn = nominal.with_metal(fractions, coefficient)
    say("model: series metal from the drawing, " + ", ".join(
        f"{name} {100 * fractions[name]:.4f} %" for name in model.METAL_RESISTORS)
        + f" at 27 C, drifting {coefficient * 1e6:.0f} ppm/K against res_high_po")
    bare, metal_curve = model.vref_curve(nominal, design.MID_CODE), model.vref_curve(drawn, design.MID_CODE)
    moved = (metal_curve - bare) * 1e3
    t27 = nominal.index(design.TRIM_TEMPERATURE)
    box = float(model.box_ppm(nominal.temperatures, metal_curve)[0] - model.box_ppm(nominal.temperatures, bare)[0])
    say(f"model: series metal moves VREF at code 16 by {moved[t27]:+.4f} mV at 27 C ({moved.min():+.4f} to"
        f" {moved.max():+.4f} mV over {nominal.temperatures[0]:g} to {nominal.temperatures[-1]:g} C) and its box by"
        f" {box:+.3f} ppm/C; the extracted reference has no metal resistance, so the agreement is taken without it")
    return drawn


def typical_runs(header, netlist, folder, nominal, core, metal):
    """At tt: the other supplies, the seeds, the yield and its breakdown, and the tap table.

    The tap table, the readings and the yield carry the series metal of the drawing.
    """
    fractions, coefficient = metal
    supply_sets = {readout.TRIM_SUPPLY: nominal.with_metal(fractions, coefficient)}
    for supply in model.BOX_SUPPLIES:
        if supply not in supply_sets:
            bare, _ = blocks.parameters(header, netlist, supply, os.path.join(folder, f"supply_{supply:g}"),
                                        core=core, progress=say)
            supply_sets[supply] = bare.with_metal(fractions, coefficient)
    drawn = supply_sets[readout.TRIM_SUPPLY]

    # Print the tap table at 27 C for the Verilog view
    vref, vbe, vptat = (float(value[0]) for value in model.readings(drawn))
    say(f"model: reading vbe = {vbe:.6f}")
    say(f"model: reading vptat = {vptat:.6f}")
    for code, value in enumerate(model.tap_table(drawn)):
        say(f"model: tap {code} = {value:.6f}")
    code = trim.trim_code(vref, vbe, vptat)
    say(f"model: nominal readings VREF {vref:.6f} V, code {code}")

    deviations = spread(header, netlist, nominal, os.path.join(folder, "seeds"))
    say(f"model: yield over {INSTANCES} instances with the series metal, trimmed at 27 C and 3.3 V, boxes at "
        f"{', '.join(f'{s:g}' for s in model.BOX_SUPPLIES)} V")
    percent, codes, error, worst = yield_run(drawn, supply_sets, deviations, INSTANCES)
    stretch = (codes >= 0) & (error <= model.TRIMMED_ERROR_LIMIT) & (worst <= STRETCH_BOX_LIMIT)
    say(f"model: yield {percent:.2f} % at {model.BOX_LIMIT:g} ppm/C")
    say(f"model: yield {100.0 * np.mean(stretch):.2f} % at {STRETCH_BOX_LIMIT:g} ppm/C (not judged)")
    refused = int(np.sum(codes < 0))
    say(f"model: trim refused {refused} instances; trimmed error up to {np.max(error[codes >= 0]):.3f} mV,"
        f" {np.sum(error > model.TRIMMED_ERROR_LIMIT)} over {model.TRIMMED_ERROR_LIMIT:g} mV")
    say(f"model: worst box over the supplies: median {np.median(worst):.2f}, 95 % {np.percentile(worst, 95):.2f},"
        f" 99 % {np.percentile(worst, 99):.2f}, largest {np.max(worst):.2f} ppm/C;"
        f" {np.sum(worst > model.BOX_LIMIT)} over {model.BOX_LIMIT:g}, {np.sum(worst > STRETCH_BOX_LIMIT)} over"
        f" {STRETCH_BOX_LIMIT:g}")

    # Break the box down by error source
    nominal_box = max(float(model.box_ppm(p.temperatures, model.vref_curve(p, code))[0]) for p in supply_sets.values())
    # Rank the sources by the rms of what each alone adds to the nominal box
    say(f"model: breakdown, each source alone (nominal box {nominal_box:.2f} ppm/C at code {code})")
    excess = {}
    for source, fields in SOURCES.items():
        share, _, _, alone = yield_run(drawn, supply_sets, deviations, INSTANCES, fields)
        excess[source] = float(np.sqrt(np.mean((alone - nominal_box) ** 2)))
        say(f"model:   {source:34s} box median {np.median(alone):6.2f}  95 % {np.percentile(alone, 95):6.2f}"
            f"  largest {np.max(alone):6.2f} ppm/C  rms added {excess[source]:5.2f} ppm/C  yield {share:6.2f} %")
    total = sum(value ** 2 for value in excess.values())
    largest = max(excess, key=excess.get)
    say(f"model: largest source {largest}, {100 * excess[largest] ** 2 / total:.0f} % of the summed squares")
    return percent


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    supply = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    start = time.time()

    # Read the drawing's series metal first, so that a stale drawing fails at once
    metal = model.read_metal(LAYOUT_REPORT, DRAWN_FROM)

    # Fit the model to the blocks and predict VREF at code 16
    say(f"model: block runs at {corner}, {supply:g} V")
    nominal, core = blocks.parameters(header, netlist, supply, os.path.join(folder, "blocks"), progress=say)
    describe(nominal)
    predicted = model.vref_curve(nominal, design.MID_CODE)

    # Compare with the whole reference
    say(f"model: whole reference over {blocks.TEMPERATURES[0]:g} to {blocks.TEMPERATURES[-1]:g} C at code 16 ({time.time() - start:.0f} s)")
    temperatures, simulated = reference_sweep(header, netlist, supply, folder)
    predicted = predicted[[nominal.index(temperature) for temperature in temperatures]]
    difference = (predicted - simulated) * 1e3
    for temperature, value, error in zip(temperatures[::3], simulated[::3], difference[::3]):
        say(f"model: {temperature:+5.0f} C  reference {value:.6f} V  model {value + error / 1e3:.6f} V  difference {error:+.3f} mV")
    agreement = float(np.max(np.abs(difference)))
    worst = int(np.argmax(np.abs(difference)))
    say(f"model: largest difference {difference[worst]:+.3f} mV at {temperatures[worst]:g} C")
    metal_effect(nominal, metal)

    percent = None
    if corner == "tt":
        percent = typical_runs(header, netlist, folder, nominal, core, metal)
    say(f"model: done in {time.time() - start:.0f} s")
    print(f"agreement_mv = {agreement:.4f}")
    if percent is not None:
        print(f"yield_pct = {percent:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, model.ModelError, readout.ReadoutError, trim.TrimError, KeyError, ValueError) as error:
        print(f"model: failed, {error}", file=sys.stderr)
        sys.exit(1)
