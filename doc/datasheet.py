"""Konref datasheet curves."""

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

from konref import design, models, noise, readout, trim  # noqa: E402

CONFIG = "signoff/konref.toml"
FOLDER = os.path.join(ROOT, "build", "datasheet")
DOC = os.path.join(ROOT, "doc")
TOP = os.path.join(ROOT, "circuit", "konref.spice")
CORNER = "tt"
SUPPLIES = [2.5, 3.3, 4.0]
SUPPLY_SWEEP = [round(2.5 + 0.1 * step, 1) for step in range(16)]
RECORD = os.path.join(DOC, "datasheet_record.md")


class DatasheetError(RuntimeError):
    """A run that failed or gave no usable curve."""


def say(text):
    print(f"datasheet: {text}", flush=True)


def netlist():
    """Header and cells netlist of the extracted core at tt, from one signoff run of the dc bench."""
    command = ["signoff", "sim", CONFIG, "dc", "--corner", CORNER]
    say("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"signoff sim dc failed:\n{result.stdout}{result.stderr}")
    match = re.search(r"^vref_v = (\S+)|vref_v=(\S+)", result.stdout, re.MULTILINE)
    if not match:
        raise DatasheetError(f"signoff sim dc printed no vref_v:\n{result.stdout}")
    vref = float(match.group(1) or match.group(2).rstrip(","))
    cells = os.path.join(ROOT, "build", "signoff", "konref.sim.dc", "spec", "dc", CORNER, "cells.spice")
    if "konref_core, extracted by Magic" not in open(cells).read(2000):
        raise DatasheetError(f"{cells} does not hold the extracted core; run make layout first")

    # Write the model header that signoff gives command benches at tt
    header = os.path.join(FOLDER, "header.spice")
    with open(header, "w") as handle:
        handle.write(models.header(CORNER) + ".temp 27\n.param vdd=3.3\n")
    say(f"extracted core at {CORNER}: signoff's dc bench reads VREF {vref:.4f} V at code 16")
    return header, cells, vref


def temperature_curves(header, cells):
    """Trim at 27 C and 3.3 V as a tester does, then VREF against temperature at each supply."""
    inputs = ("Konref trimmed VREF against temperature", header, cells, TOP, readout.TRIM_SUPPLY)
    deck = readout.write_deck(os.path.join(FOLDER, "temperature.sp"), *inputs)
    curves = {}
    with readout.Simulator(deck, FOLDER, os.path.join(FOLDER, "temperature.log")) as simulator:
        readings = readout.read_test_pin(simulator, inputs=inputs)
        code = trim.trim_code(readings["vref"], readings["vbe"], readings["vptat"])
        say("readings VREF {vref:.4f} V, VBE {vbe:.4f} V, VPTAT {vptat:.4f} V; trim code {code}".format(code=code, **readings))
        for supply in SUPPLIES:
            started = time.monotonic()
            temperatures, vrefs = readout.read_sweep(simulator, code, supply)
            box = readout.box_ppm(temperatures, vrefs)
            curves[supply] = (temperatures, vrefs, box)
            say(f"  {supply:.1f} V: VREF {min(vrefs):.4f} to {max(vrefs):.4f} V, box {box:.1f} ppm/C ({time.monotonic() - started:.0f} s)")
    return readings, code, curves


def supply_curve(header, cells):
    """VREF at code 16 against VDD at 27 C, each point settled by transient."""
    deck = readout.write_deck(os.path.join(FOLDER, "supply.sp"), "Konref VREF against supply", header, cells, TOP, readout.TRIM_SUPPLY)
    vrefs = []
    with readout.Simulator(deck, FOLDER, os.path.join(FOLDER, "supply.log")) as simulator:
        for supply in SUPPLY_SWEEP:
            simulator.run(readout.alter_lines(readout.pin_levels(supply), supply))
            vref, _, _ = readout.settle(simulator, 27.0)
            vrefs.append(vref)
    spread = (max(vrefs) - min(vrefs)) * 1e3
    say(f"  VREF {min(vrefs):.5f} to {max(vrefs):.5f} V from 2.5 to 4.0 V, {spread / 1.5:.3f} mV/V")
    return SUPPLY_SWEEP, vrefs


def trim_curve(header, cells):
    """VREF against trim code at 27 C and 3.3 V, test off."""
    inputs = ("Konref VREF against trim code", header, cells, TOP, readout.TRIM_SUPPLY)
    deck = readout.write_deck(os.path.join(FOLDER, "codes.sp"), *inputs)
    codes = list(range(design.CODES))
    with readout.Simulator(deck, FOLDER, os.path.join(FOLDER, "codes.log")) as simulator:
        vrefs = [readout.read_vref(simulator, code, readout.TRIM_SUPPLY, 27.0, inputs) for code in codes]
    steps = np.abs(np.diff(vrefs)) * 1e3
    say(
        f"  VREF {vrefs[0]:.4f} V at code 0, {vrefs[16]:.4f} V at 16, {vrefs[31]:.4f} V at 31, "
        f"largest step {steps.max():.2f} mV"
    )
    return codes, vrefs


def bench_deck(path, title, header, cells, body, control):
    """A batch deck of the top with its own bench and control block."""
    text = (
        f"{title}\n.include {header}\n.include {cells}\n.include {TOP}\n\n{body}\n"
        "xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 sel1 sel0 vref vtest konref\n"
        "Cload vref 0 10p\nRtester vtest tester 1k\nCtester tester 0 100p\n"
        ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"
    )
    with open(path, "w") as handle:
        handle.write(text)
    return path


def fixed_pins(supply):
    """Pin sources through 1 kohm at code 16, test off."""
    lines = []
    for pin, level in readout.pin_levels(supply).items():
        lines += [f"V{pin} {pin}_drive 0 {level:g}", f"R{pin} {pin}_drive {pin} 1k"]
    return "\n".join(lines)


def psrr_curve(header, cells):
    """Supply rejection against frequency at 3.3 V, from the running operating point."""
    body = (
        "Vsupply supply 0 dc 3.3 ac 1\nRsupply supply vdd 10\n" + fixed_pins(3.3) + "\n"
        ".nodeset v(xdut.a)=0.7 v(xdut.v)=0.7 v(xdut.pg)=1.8 v(xdut.vg)=1.8 v(vref)=1.2 v(xdut.kick)=0 v(xdut.vc)=0.52\n"
    )
    control = noise.running_commands(design.TRIM_TEMPERATURE) + [
        "ac dec 10 1 10Meg",
        "let konref_psrr = -20*log10(mag(v(vref)/v(vdd)))",
        "wrdata psrr.txt konref_psrr",
    ]
    deck = bench_deck(os.path.join(FOLDER, "psrr.sp"), "Konref supply rejection against frequency", header, cells, body, control)
    text = noise.run_deck(deck, FOLDER, os.path.join(FOLDER, "psrr.log"))
    noise.check_running(noise.parse_printed(text, ["konref_vref", "konref_node_a", "konref_kick"]), "psrr")
    table = noise.read_transfer(os.path.join(FOLDER, "psrr.txt"))
    at_1khz = float(np.interp(3.0, np.log10(table[:, 0]), table[:, 1]))
    say(f"  PSRR {at_1khz:.1f} dB at 1 kHz, {table[:, 1].min():.1f} dB at worst")
    return table[:, 0], table[:, 1]


def startup_curve(header, cells):
    """VREF and VDD after a 10 us supply ramp, enable and code 16 following the supply."""
    body = (
        "Vsupply supply 0 PWL(0 0 10u 3.3)\nRsupply supply vdd 10\n"
        "Ren supply en 1k\nRtrim4 supply trim4 1k\n"
        + "\n".join(f"V{pin} {pin}_drive 0 0\nR{pin} {pin}_drive {pin} 1k" for pin in ["trim3", "trim2", "trim1", "trim0", "sel1", "sel0"])
        + "\n"
    )
    control = ["tran 100n 120u", "wrdata startup.txt v(vref) v(vdd)"]
    deck = bench_deck(os.path.join(FOLDER, "startup.sp"), "Konref start-up after a supply ramp", header, cells, body, control)
    noise.run_deck(deck, FOLDER, os.path.join(FOLDER, "startup.log"))
    table = np.loadtxt(os.path.join(FOLDER, "startup.txt"), ndmin=2)
    times, vrefs, supplies = table[:, 0], table[:, 1], table[:, 3]
    final = vrefs[-1]
    if not readout.RUNNING_VREF_LOW < final < readout.RUNNING_VREF_HIGH:
        raise DatasheetError(f"VREF ends at {final:.4f} V after the ramp")
    outside = np.flatnonzero(np.abs(vrefs - final) > 1e-3)
    settle = times[outside[-1] + 1] if len(outside) else 0.0
    say(f"  VREF {final:.4f} V, within 1 mV from {settle * 1e6:.1f} us after the ramp's start")
    return times, vrefs, supplies, settle


STEP_CORNER = "ss_cold"
STEP_TEMPERATURE = -40
STEP_BENCH = os.path.join(ROOT, "benches", "supplystep.sp")


def supply_step_curve(cells):
    """VREF through the supply-step bench's sequence at ss_cold and -40 C."""
    # Take the bench's circuit and supply sequence, and replace its judging by a waveform dump
    bench = open(STEP_BENCH).read()
    circuit = bench.split("\n", 1)[1].split(".control", 1)[0].replace(".include circuit/konref.spice", f".include {TOP}")
    header = os.path.join(FOLDER, f"header_{STEP_CORNER}.spice")
    with open(header, "w") as handle:
        handle.write(models.header(STEP_CORNER) + f".temp {STEP_TEMPERATURE}\n")
    text = (
        f"Konref supply steps for the datasheet, {STEP_CORNER}, {STEP_TEMPERATURE} C\n.include {header}\n.include {cells}\n"
        + circuit
        + ".control\nset num_threads=1\nsave v(vdd) v(vref)\ntran 100n 2244u uic\nlinearize\nwrdata supplystep.txt v(vref) v(vdd)\n.endc\n.end\n"
    )
    deck = os.path.join(FOLDER, "supplystep.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    noise.run_deck(deck, FOLDER, os.path.join(FOLDER, "supplystep.log"))
    table = np.loadtxt(os.path.join(FOLDER, "supplystep.txt"), ndmin=2)
    times, vrefs, supplies = table[:, 0], table[:, 1], table[:, 3]
    settled = vrefs[(times > 140e-6) & (times < 160e-6)]
    if not len(settled) or not readout.RUNNING_VREF_LOW < settled.mean() < readout.RUNNING_VREF_HIGH:
        raise DatasheetError(f"VREF does not run before the first step at {STEP_CORNER}")
    late = times > 150e-6
    say(f"  VREF from {vrefs[late].min():.4f} to {vrefs[late].max():.4f} V after the first 150 us")
    return times, vrefs, supplies


def footnote(figure, stamp, corner=CORNER):
    figure.text(0.01, 0.01, f"doc/datasheet.py, {corner}, netlist: extracted core, {stamp}", fontsize=6, color="0.4")


def plot(name, stamp, draw, corner=CORNER):
    """Draw one small PNG into doc/ and check its size."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.6, 3.4), dpi=100)
    draw(axes)
    axes.grid(True, color="0.85", linewidth=0.6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, stamp, corner)
    path = os.path.join(DOC, name)
    figure.savefig(path)
    pyplot.close(figure)
    size = os.path.getsize(path)
    if size > 100_000:
        raise DatasheetError(f"{name} is {size} bytes, over 100 kB")
    say(f"wrote doc/{name} ({size // 1024} kB)")


def main():
    started = time.monotonic()
    os.makedirs(FOLDER, exist_ok=True)
    stamp = datetime.date.today().isoformat()
    header, cells, vref_dc = netlist()

    # Simulate each curve in turn
    say("trimming at 27 C and 3.3 V, then sweeping -40 to 125 C at 2.5, 3.3 and 4.0 V")
    readings, code, curves = temperature_curves(header, cells)
    say("stepping the supply from 2.5 to 4.0 V at code 16")
    supplies, supply_vrefs = supply_curve(header, cells)
    say("running the ac supply rejection")
    psrr_frequencies, psrr = psrr_curve(header, cells)
    say("ramping the supply")
    ramp_times, ramp_vrefs, ramp_supplies, settle = startup_curve(header, cells)
    say("stepping the trim code")
    codes, code_vrefs = trim_curve(header, cells)
    say(f"running the supply-step sequence at {STEP_CORNER} and {STEP_TEMPERATURE} C")
    step_times, step_vrefs, step_supplies = supply_step_curve(cells)
    say("running .noise")
    figures = noise.measure(header, cells, os.path.join(FOLDER, "noise"), top=TOP, report=say)

    # Draw the curves
    def temperature(axes):
        for supply, (temperatures, vrefs, box) in curves.items():
            axes.plot(temperatures, np.array(vrefs) * 1e3, marker=".", label=f"{supply:.1f} V, {box:.1f} ppm/C")
        axes.set(xlabel="Temperature (C)", ylabel="VREF (mV)", title=f"Trimmed VREF, code {code} set at 27 C and 3.3 V")
        axes.legend(fontsize=8)

    def supply(axes):
        axes.plot(supplies, np.array(supply_vrefs) * 1e3, marker=".")
        axes.ticklabel_format(axis="y", useOffset=False)
        axes.set(xlabel="VDD (V)", ylabel="VREF (mV)", title="VREF against supply, code 16, 27 C")

    def rejection(axes):
        axes.semilogx(psrr_frequencies, psrr)
        axes.set(xlabel="Frequency (Hz)", ylabel="PSRR (dB)", title="Supply rejection, 3.3 V, 27 C, 10 pF on VREF")

    def startup(axes):
        axes.plot(ramp_times * 1e6, ramp_supplies, label="VDD")
        axes.plot(ramp_times * 1e6, ramp_vrefs, label="VREF")
        axes.axvline(settle * 1e6, color="0.5", linestyle=":", linewidth=0.8)
        axes.set(xlabel="Time (us)", ylabel="Voltage (V)", title=f"Start-up after a 10 us ramp, within 1 mV at {settle * 1e6:.1f} us")
        axes.legend(fontsize=8)

    def supply_steps(axes):
        axes.plot(step_times * 1e6, step_supplies, label="VDD", linewidth=0.8)
        axes.plot(step_times * 1e6, step_vrefs, label="VREF", linewidth=0.8)
        axes.set(xlabel="Time (us)", ylabel="Voltage (V)", title=f"Supply steps of 0.8 V in 1 us and 100 us, {STEP_CORNER}, {STEP_TEMPERATURE} C")
        axes.legend(fontsize=8)

    def codes_plot(axes):
        axes.plot(codes, np.array(code_vrefs) * 1e3, marker=".")
        axes.set(xlabel="Trim code", ylabel="VREF (mV)", title="VREF against trim code, 3.3 V, 27 C")

    def density(axes):
        axes.loglog(figures["frequencies"], figures["density"] * 1e9, label="estimate, switches at 4kT gds")
        axes.loglog(figures["frequencies"], figures["kit_density"] * 1e9, linestyle="--", linewidth=0.8, label="kit's .noise as read")
        axes.set(xlabel="Frequency (Hz)", ylabel="VREF noise (nV/sqrt(Hz))", title="Output noise density (estimate from .noise), 3.3 V, 27 C")
        axes.legend(fontsize=8)

    plot("curve_temperature.png", stamp, temperature)
    plot("curve_supply.png", stamp, supply)
    plot("curve_psrr.png", stamp, rejection)
    plot("curve_startup.png", stamp, startup)
    plot("curve_trim.png", stamp, codes_plot)
    plot("curve_supply_steps.png", stamp, supply_steps, corner=f"{STEP_CORNER}, {STEP_TEMPERATURE} C")
    plot("curve_noise.png", stamp, density)

    # Record the figures that the curves show
    at_1khz = float(np.interp(3.0, np.log10(psrr_frequencies), psrr))
    steps = np.abs(np.diff(code_vrefs)) * 1e3
    lines = [
        "# Datasheet curves record",
        "",
        f"Written by `make datasheet` (`python3 doc/datasheet.py`) on {stamp}, at tt on the extracted core with the other blocks as schematics, "
        f"in {(time.monotonic() - started) / 60:.1f} minutes. The cells netlist comes from `signoff sim {CONFIG} dc --corner tt`, which read VREF {vref_dc:.4f} V at code 16.",
        "",
        "| Curve | Figure |",
        "|---|---|",
        "| trim readings at 27 C and 3.3 V, code 16 | VREF {vref:.4f} V, VBE {vbe:.4f} V, VPTAT {vptat:.4f} V |".format(**readings),
        f"| trim code from `konref.trim` | {code} |",
    ]
    for supply_level, (_, vrefs, box) in curves.items():
        lines.append(f"| trimmed VREF, -40 to 125 C at {supply_level:.1f} V | {min(vrefs):.4f} to {max(vrefs):.4f} V, box {box:.1f} ppm/C |")
    lines += [
        f"| VREF at code 16, 2.5 to 4.0 V, 27 C | {min(supply_vrefs):.5f} to {max(supply_vrefs):.5f} V, {(max(supply_vrefs) - min(supply_vrefs)) * 1e3 / 1.5:.3f} mV/V |",
        f"| PSRR at 1 kHz, 3.3 V | {at_1khz:.1f} dB |",
        f"| start-up after a 10 us ramp to 3.3 V, within 1 mV of final | {settle * 1e6:.1f} us |",
        f"| VREF through the supply steps at {STEP_CORNER} and {STEP_TEMPERATURE} C, after the first 150 us | {step_vrefs[step_times > 150e-6].min():.4f} to {step_vrefs[step_times > 150e-6].max():.4f} V |",
        f"| VREF at codes 0, 16 and 31, 27 C | {code_vrefs[0]:.4f}, {code_vrefs[16]:.4f} and {code_vrefs[31]:.4f} V, largest step {steps.max():.2f} mV |",
        f"| noise density at 10 Hz (estimate) | {figures['density_10hz'] * 1e9:.0f} nV/sqrt(Hz) |",
        f"| noise density at 1 kHz (estimate) | {figures['density_1khz'] * 1e9:.0f} nV/sqrt(Hz) |",
        f"| noise over 0.1 to 10 Hz (estimate) | {figures['rms_0p1_10hz'] * 1e6:.1f} uV rms |",
        "",
        "## Noise by device group",
        "",
        "Each group's part of the estimated output noise density (its own sources alone) and its share of the output noise power.",
        "",
        "| Group | " + " | ".join(f"{frequency:g} Hz (nV/sqrt(Hz)) | share (%)" for frequency in noise.BREAKDOWN_FREQUENCIES) + " |",
        "|---|" + "---|---|" * len(noise.BREAKDOWN_FREQUENCIES),
        *noise.share_rows(figures),
        "",
    ]
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines))
    say(f"wrote doc/datasheet_record.md; done in {(time.monotonic() - started) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, noise.NoiseError, readout.ReadoutError, trim.TrimError, OSError, ValueError) as error:
        print(f"datasheet: failed, {error}", file=sys.stderr)
        sys.exit(1)
