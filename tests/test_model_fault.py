"""Konref model fault test: the model's mirror gains follow the netlist."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from konref import blocks

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "build" / "models" / "tt.spice"
PATCH = ROOT / "tests" / "faults" / "vbe_copy_left_out.patch"

# Operating point at tt, 3.3 V and 27 C, from the model bench
BIAS = {"pg": 1.77e-6, "vg": 2.17e-6, "b": 1.77e-6, "a": 0.695, "d": 0.749, "vref": 1.2, "vptat": 0.539, "v": 0.695,
        "f": 0.713}


def mirror_gains(folder):
    """The mirror run's gains at 27 C on the mirror and start-up files in folder/circuit."""
    if not MODELS.is_file():
        pytest.fail(f"{MODELS} is missing; run make models")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    netlist = folder / "cells.spice"
    netlist.write_text((folder / "circuit" / "konref_mirror.spice").read_text()
                       + (folder / "circuit" / "konref_startup.spice").read_text())
    bias = {name: np.array([value]) for name, value in BIAS.items()}
    return blocks.run_mirror(str(MODELS), str(netlist), 3.3, bias, str(folder / "run"), np.array([27.0]))


def copy_circuit(folder):
    """Copy the two block files into folder/circuit."""
    (folder / "circuit").mkdir(parents=True)
    for name in ("konref_mirror.spice", "konref_startup.spice"):
        shutil.copy(ROOT / "circuit" / name, folder / "circuit" / name)


def test_product_mirror_has_kv_of_two(tmp_path):
    copy_circuit(tmp_path)
    gains = mirror_gains(tmp_path)
    print(f"model fault: product kv {gains['kv'][0]:.5f}, kp {gains['kp'][0]:.5f},"
          f" kfv {gains['kfv'][0]:.5f}, kfp {gains['kfp'][0]:.5f}")
    assert gains["kv"][0] == pytest.approx(2.0, abs=0.01)
    assert gains["kp"][0] == pytest.approx(2.0, abs=0.02)
    assert gains["kfv"][0] == pytest.approx(1.0, abs=0.005)
    assert gains["kfp"][0] == pytest.approx(1.0, abs=0.01)


def test_left_out_copy_halves_the_models_kv(tmp_path):
    copy_circuit(tmp_path)
    subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True)
    gains = mirror_gains(tmp_path)
    print(f"model fault: patched kv {gains['kv'][0]:.5f}, kp {gains['kp'][0]:.5f}, kfv {gains['kfv'][0]:.5f}")
    assert gains["kv"][0] == pytest.approx(1.0, abs=0.01)
    assert gains["kp"][0] == pytest.approx(2.0, abs=0.02)
    assert gains["kfv"][0] == pytest.approx(1.0, abs=0.005)
