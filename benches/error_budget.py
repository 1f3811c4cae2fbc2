"""Konref constant-error budget."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "error_budget"
MODELS = ROOT / "build" / "models" / "tt.spice"
BLOCKS = ["konref_logic", "konref_core", "konref_divider", "konref_trim", "konref_ea", "konref_vi",
          "konref_mirror", "konref_startup", "konref_testmux", "konref"]

SEEDS = 30
WORKERS = 4

# Box coefficient that a constant error of 1 mV at 27 C leaves after the PTAT trim, in ppm/C
# E (1 - T/T0) spans 0.5497 E from -40 to 125 C; divided by 1.2 V and 165 C
PPM_PER_MV = 0.5497e-3 / 1.2 / 165 * 1e6

MOS = "msky130_fd_pr__pfet_g5v0d10v5"
NMOS = "msky130_fd_pr__nfet_g5v0d10v5"

# Perturbations: block file, pattern, replacement, extra line, size of the step, unit
CASES = {
    "a1_offset": ("konref_core", r"^(XPT\d \S+ )TAP( )", r"\1TAP_OFFSET\2",
                  "VOFFSET TAP_OFFSET TAP 1m", 1.0, "mV"),
    "a2_offset": ("konref_vi", r"^(XPV \S+ )V( )", r"\1V_OFFSET\2",
                  "VOFFSET V_OFFSET V 1m", 1.0, "mV"),
    "vbe_copy": ("konref_mirror", r"^(XMVS?\s+(?:\S+\s+){5}w=)([0-9.]+)", None, "", 0.5, "%"),
    "branch": ("konref_mirror", r"^(XMAS?\s+(?:\S+\s+){5}w=)([0-9.]+)", None, "", 0.5, "%"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^budget: (\w+) = ({NUMBER})$", re.MULTILINE)
NAMES = ["a1_mv", "a2_mv", "copy_pct", "branch_pct", "kp_pct", "vref", "kick"]


def bench(header, folder):
    """Operating-point deck of the whole reference at code 16, with the measured ratios."""
    includes = "\n".join(f".include {folder}/circuit/{block}.spice" for block in BLOCKS)
    probes = {
        "a1_mv": "(v(xdut.a) - v(xdut.tap))*1000",
        "a2_mv": "(v(xdut.v) - v(xdut.a))*1000",
        "copy_pct": f"((@m.xdut.xmirror.xmq1.{MOS}[id] + @m.xdut.xmirror.xmq2.{MOS}[id])"
                    f" / (2*@m.xdut.xmirror.xmv.{MOS}[id]) - 1)*100",
        "branch_pct": f"(@m.xdut.xmirror.xma.{MOS}[id] / @m.xdut.xmirror.xmb.{MOS}[id] - 1)*100",
        "kp_pct": f"((@m.xdut.xmirror.xmr1.{MOS}[id] + @m.xdut.xmirror.xmr2.{MOS}[id])"
                  f" / (2*@m.xdut.xmirror.xmp.{MOS}[id]) - 1)*100",
        "vref": "v(vref)",
        "kick": "v(xdut.kick)",
    }
    saves = " ".join(f"@m.xdut.xmirror.{name}.{MOS}[id]" for name in ("xmq1", "xmq2", "xmv", "xma", "xmb", "xmr1", "xmr2", "xmp"))
    lets = "\n".join(f"let {name} = {expression}\necho \"budget: {name} = $&{name}\"" for name, expression in probes.items())
    return f"""Konref error budget point
{header}
{includes}
Vsupply supply 0 3.3
Rsupply supply vdd 10
Ven en 0 3.3
Vtrim4 trim4 0 3.3
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Cload vref 0 10p
Rtester vtest tester 1k
Ctester tester 0 100p
xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 sel1 sel0 vref vtest konref
.nodeset v(xdut.a)=0.7 v(xdut.v)=0.7 v(xdut.pg)=1.8 v(xdut.vg)=1.8 v(vref)=1.2
.control
set num_threads=1
save v(vref) v(xdut.a) v(xdut.tap) v(xdut.v) v(xdut.kick) {saves}
op
{lets}
.endc
.end
"""


def prepare(case, source, work):
    """Copy the circuit into the case's folder and apply its perturbation."""
    folder = work / case
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source, folder / "circuit")
    if case == "base":
        return folder
    block, pattern, replacement, extra, step, unit = CASES[case]
    path = folder / "circuit" / f"{block}.spice"
    text = path.read_text()
    if replacement is None:
        # Widen one device by the step, in percent
        def widen(match):
            return f"{match.group(1)}{float(match.group(2)) * (1 + step / 100):.6g}"
        text, count = re.subn(pattern, widen, text, flags=re.MULTILINE)
    else:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count == 0:
        raise SystemExit(f"error-budget: case {case} found nothing to change in {block}")
    if extra:
        text = text.replace(f".ends {block}", f"{extra}\n.ends {block}")
    path.write_text(text)
    return folder


def header(seed, text=None):
    """Model lines at tt, with mismatch for a seed, or without for None."""
    text = MODELS.read_text() if text is None else text
    if seed is None:
        return text
    if text.count(".param MC_MM_SWITCH=0") != 1:
        raise SystemExit("error-budget: the model header has no single MC_MM_SWITCH line to turn on")
    return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1") + f".option seed={seed}\n"


def parse_printed(text):
    """The deck's printed values, each exactly once, or raise ValueError."""
    found = PRINTED.findall(text)
    values = {key: float(value) for key, value in found}
    if sorted(values) != sorted(NAMES) or len(found) != len(NAMES):
        raise ValueError(f"expected each of {', '.join(NAMES)} once, got {[key for key, _ in found]}")
    return values


def run(folder, name, seed):
    """Run one operating point and return its printed values."""
    deck = folder / f"{name}.sp"
    deck.write_text(bench(header(seed), folder))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    try:
        if result.returncode != 0:
            raise ValueError(f"ngspice exited with {result.returncode}")
        values = parse_printed(result.stdout)
    except ValueError as error:
        (folder / f"{name}.log").write_text(result.stdout)
        raise SystemExit(f"error-budget: {deck} failed ({error}), see {folder / name}.log")
    if not 1.1 < values["vref"] < 1.3 or values["kick"] > 0.3:
        raise SystemExit(f"error-budget: {deck} is not running (VREF {values['vref']} V)")
    return values


def sigma(values):
    """Sample standard deviation."""
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="Markdown file to write")
    parser.add_argument("--circuit", default=str(ROOT / "circuit"), help="folder of the block files to budget")
    parser.add_argument("--work", default=str(WORK), help="scratch folder of the runs")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds, from 1")
    arguments = parser.parse_args()
    if not MODELS.exists():
        raise SystemExit(f"error-budget: {MODELS} is missing; run make models")

    # Run each perturbation on the nominal circuit
    print("error-budget: sensitivities at tt, 3.3 V, 27 C, code 16", flush=True)
    folders = {case: prepare(case, Path(arguments.circuit), Path(arguments.work)) for case in ["base", *CASES]}
    with ThreadPoolExecutor(WORKERS) as pool:
        points = dict(zip(folders, pool.map(lambda case: run(folders[case], "nominal", None), folders)))
    base = points["base"]["vref"]
    sensitivity = {case: (points[case]["vref"] - base) * 1000 / CASES[case][4] for case in CASES}
    for case, value in sensitivity.items():
        print(f"error-budget: {case} moves VREF by {value:+.3f} mV per {CASES[case][5]}", flush=True)

    # Measure each source's spread over the fixed seeds
    print(f"error-budget: {arguments.seeds} mismatch seeds", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        samples = list(pool.map(lambda seed: run(folders["base"], f"seed{seed}", seed), range(1, arguments.seeds + 1)))
    spread = {name: sigma([sample[name] for sample in samples])
              for name in ("a1_mv", "a2_mv", "copy_pct", "branch_pct", "kp_pct", "vref")}

    # Write the table
    rows = [
        ("A1 offset, in series with the tap input", "a1_offset", "a1_mv", "mV"),
        ("A2 offset, in series with the node V input", "a2_offset", "a2_mv", "mV"),
        ("VBE copies, into VREF against into R2", "vbe_copy", "copy_pct", "%"),
        ("PTAT branches, A against B", "branch", "branch_pct", "%"),
    ]
    lines = [
        "| Source | Sensitivity of VREF | Sigma over seeds | VREF error sigma (mV) | Box after trim (ppm/C) |",
        "|---|---|---|---|---|",
    ]
    total = 0.0
    for label, case, measured, unit in rows:
        error = abs(sensitivity[case]) * spread[measured]
        total += error ** 2
        lines.append(f"| {label} | {sensitivity[case]:+.2f} mV per {unit} | {spread[measured]:.3f} {unit}"
                     f" | {error:.2f} | {error * PPM_PER_MV:.1f} |")
    total = math.sqrt(total)
    lines.append(f"| Sum of squares | | | {total:.2f} | {total * PPM_PER_MV:.1f} |")
    lines += [
        "",
        f"The copies of PTAT current into VREF against into Rp spread by {spread['kp_pct']:.3f} % sigma;"
        " that error is PTAT and the trim removes it.",
        f"The untrimmed VREF at code 16 spreads by {spread['vref'] * 1000:.2f} mV sigma over the same seeds.",
    ]
    with open(arguments.record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    print(f"error-budget: wrote {arguments.record}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
