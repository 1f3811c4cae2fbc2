"""Behavioural view bench tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "verilog"
TAPS = ROOT / "verilog" / "model_lines.txt"
FAULTS = sorted((ROOT / "tests" / "faults").glob("view_*.patch"))


def require(tool):
    """Path of a tool, failing the test when it is missing."""
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is missing")
    return path


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    """Truth table of the transistor pin logic, from a fresh ngspice run."""
    path = tmp_path_factory.mktemp("table") / "truth_table.txt"
    print("running the truth table deck in ngspice")
    result = subprocess.run(
        [sys.executable, str(VIEW / "truth_table.py"), str(path)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return path


def copy_view(folder):
    """Copy the view and its bench into folder/verilog."""
    target = folder / "verilog"
    target.mkdir(parents=True)
    for name in ["konref.sv", "konref_tb.sv", "konref_taps.svh"]:
        shutil.copy(VIEW / name, target / name)
    return target


def run_bench(view, table_path, taps_path=TAPS):
    """Compile and run the bench on a view folder; return (exit code, output)."""
    iverilog = require("iverilog")
    vvp = require("vvp")
    program = view / "konref_tb.vvp"
    compiled = subprocess.run(
        [iverilog, "-g2012", "-I", str(view), "-o", str(program), str(view / "konref.sv"), str(view / "konref_tb.sv")],
        capture_output=True,
        text=True,
    )
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(
        [vvp, "-n", str(program), f"+table={table_path}", f"+taps={taps_path}"],
        capture_output=True,
        text=True,
    )
    output = result.stdout + result.stderr
    summary = [line for line in output.splitlines() if "PASS" in line or "FAIL" in line]
    print("\n".join(summary))
    return result.returncode, output


def test_view_passes(tmp_path, table):
    code, output = run_bench(copy_view(tmp_path), table)
    assert code == 0, output
    assert "konref_tb: PASS, 266 cases compared against 256 table rows and 32 taps, 0 errors" in output


def test_faults_are_there():
    assert len(FAULTS) == 3


@pytest.mark.parametrize("fault", FAULTS, ids=[fault.stem for fault in FAULTS])
def test_planted_bug_fails(tmp_path, table, fault):
    assert fault.read_text().startswith("This is a deliberate test bug:")
    view = copy_view(tmp_path)
    patched = subprocess.run(
        [require("patch"), "-p1", "-d", str(tmp_path), "-i", str(fault)],
        capture_output=True,
        text=True,
    )
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert (view / "konref.sv").read_text() != (VIEW / "konref.sv").read_text()
    code, output = run_bench(view, table)
    assert code != 0
    assert "konref_tb: FAIL" in output


def test_missing_row_fails(tmp_path, table):
    lines = table.read_text().splitlines()
    shortened = tmp_path / "truth_table.txt"
    shortened.write_text("\n".join(line for line in lines if not line.startswith("77 ")) + "\n")
    code, output = run_bench(copy_view(tmp_path), shortened)
    assert code != 0
    assert "no row for vector 77" in output


def test_unknown_row_fails(tmp_path, table):
    lines = table.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("200 "))
    lines[row] = lines[row][:-1] + "x"
    damaged = tmp_path / "truth_table.txt"
    damaged.write_text("\n".join(lines) + "\n")
    code, output = run_bench(copy_view(tmp_path), damaged)
    assert code != 0
    assert "has an unknown level" in output
    assert "no row for vector 200" in output


def test_stale_tap_table_fails(tmp_path, table):
    # Move tap 20 by 0.1 mV in the lines, not in the view
    text = TAPS.read_text()
    line = next(line for line in text.splitlines() if line.startswith("model: tap 20 = "))
    value = float(line.split("=")[1])
    changed = tmp_path / "model_taps.txt"
    changed.write_text(text.replace(line, f"model: tap 20 = {value + 1e-4:.6f}"))
    code, output = run_bench(copy_view(tmp_path), table, changed)
    assert code != 0
    assert f"VREF = {value:.9f} V, expected {value + 1e-4:.9f} V" in output
