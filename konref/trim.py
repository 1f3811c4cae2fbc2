"""Konref trim procedure."""

import argparse
import math
import numbers
import sys

from konref import design

TARGET = 1.200

# Reading windows at 27 C and code 16, in V
# Keep the VBE and VPTAT windows apart, because the consistency check alone misses their swap.
WINDOWS = {
    "vref": (1.10, 1.30),
    "vbe": (0.62, 0.78),
    "vptat": (0.44, 0.60),
}

# Largest disagreement with VREF = a VBE + VPTAT + the design's R4 term, in V
CONSISTENCY_LIMIT = 0.015

# Fixed-point passes of the R4 term's prediction
R4_PASSES = 20


class TrimError(ValueError):
    """A test reading that the trim cannot use."""


def check_reading(name, value):
    """Return a reading as a float, or raise TrimError naming it."""
    if value is None:
        raise TrimError(f"{name} reading is missing")
    if isinstance(value, (bool, str, bytes)) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} reading must be a number in volts, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{name} reading is not finite ({value})")

    # Hold each reading to its own window
    low, high = WINDOWS[name]
    if not low <= value <= high:
        raise TrimError(f"{name} reading {value:.4f} V is outside {low:.2f} to {high:.2f} V at 27 C")
    return value


def check_readings(vref, vbe, vptat):
    """Check the three code-16 readings and return them as floats."""
    vref = check_reading("vref", vref)
    vbe = check_reading("vbe", vbe)
    vptat = check_reading("vptat", vptat)

    # Check that the readings agree
    expected = design.A * vbe + vptat + design.R4_TERM
    residual = vref - expected
    if abs(residual) > CONSISTENCY_LIMIT:
        raise TrimError(
            f"vref reading {vref:.4f} V disagrees with a vbe + vptat + R4 term = {expected:.4f} V"
            f" by {residual * 1e3:+.1f} mV (limit {CONSISTENCY_LIMIT * 1e3:.0f} mV)"
        )
    return vref, vbe, vptat


def prediction(vref, vbe, vptat, code):
    """Predicted VREF at code from checked code-16 readings.

    VREF = 2 R3 (IPTAT + VBE1 / R2 + I4), with I4 = VT ln(IPTAT / I3) / R4 through Q3. The code
    scales IPTAT by g, VBE1 moves by VT ln g, and Q3's current I3 = VREF / 2 R3 + I4 follows the
    output, so the R4 term is solved by fixed-point passes from its code-16 value.
    """
    ratio = design.current_ratio(code)
    thermal = design.THERMAL_VOLTAGE

    # Take the R4 term at code 16 from the readings
    term16 = vref - design.A * vbe - vptat
    if vref + term16 <= 0:
        raise TrimError(f"readings leave Q3 no current (vref {vref:.4f} V, R4 term {term16 * 1e3:+.1f} mV)")

    # Solve the R4 term at the code
    term = term16
    for _ in range(R4_PASSES):
        predicted = vref + vptat * (ratio - 1.0) + design.A * thermal * math.log(ratio) + term - term16
        term = term16 + design.B * thermal * (math.log(ratio) - math.log((predicted + term) / (vref + term16)))
    return vref + vptat * (ratio - 1.0) + design.A * thermal * math.log(ratio) + term - term16


def predicted_vref(vref, vbe, vptat, code):
    """Predicted VREF in V at code, from the 27 C readings at code 16."""
    vref, vbe, vptat = check_readings(vref, vbe, vptat)
    return prediction(vref, vbe, vptat, design.check_code(code))


def trim_code(vref, vbe, vptat):
    """Code 0 to 31 whose predicted VREF is nearest 1.200 V."""
    vref, vbe, vptat = check_readings(vref, vbe, vptat)
    errors = [abs(prediction(vref, vbe, vptat, code) - TARGET) for code in range(design.CODES)]
    return min(range(design.CODES), key=errors.__getitem__)


def parse_reading(name, text):
    """Convert a command-line reading to a float, or raise TrimError naming it."""
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"{name} reading {text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m konref.trim",
        description="Pick the Konref trim code from the 27 C test readings at code 16.",
    )
    parser.add_argument("--vref", required=True, help="VREF reading in V")
    parser.add_argument("--vbe", required=True, help="VBE reading (node V) in V")
    parser.add_argument("--vptat", required=True, help="VPTAT reading in V")
    arguments = parser.parse_args(argv)

    # Pick the code
    try:
        readings = [parse_reading(name, getattr(arguments, name)) for name in ("vref", "vbe", "vptat")]
        code = trim_code(*readings)
        vref = predicted_vref(*readings, code)
    except TrimError as error:
        print(f"trim error: {error}", file=sys.stderr)
        return 2

    print(f"code = {code}")
    print(f"predicted vref = {vref:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
