"""Konref design ratios."""

import numbers

from scipy import constants

# Mirror gains
KP = 2
KV = 2

# PTAT trim
F16 = 0.9029
STEP = 0.00454
MID_CODE = 16
CODES = 32

# Unit segment of the drawn resistor array, in ohm, head included
# 8501 ohm is the nominal of the 35.65 um segment at w = 1.41, so whole units need no rounding.
UNIT = 8501.0

# Core resistors in whole units, so that R3/R2 and R3/RT are drawn ratios
RT_UNITS = 5
R3_UNITS = 18
RP_UNITS = 36

# R2 and R4 are whole units and one shorter segment each, in units of the drawn unit
R2_UNITS = 33.313
R4_UNITS = 7.499

# Divider units below the last tap
# Rdiv is set so that the part below tap 31 is whole units too; RT || Rdiv stays near 31.4 kohm.
DIVIDER_BOTTOM_UNITS = 17

# Core resistors in ohm
RT = RT_UNITS * UNIT
R3 = R3_UNITS * UNIT
R2 = R2_UNITS * UNIT
R4 = R4_UNITS * UNIT
RP = RP_UNITS * UNIT
RDIV = DIVIDER_BOTTOM_UNITS * UNIT * (1.0 + STEP * (CODES - 1 - MID_CODE)) / F16

# Unit width of every res_high_po, in um
RES_WIDTH = 1.41

# Derived ratios
A = KV * R3 / R2
B = KV * R3 / R4

# R4 term of VREF at code 16 and 27 C, VREF - (A VBE + VPTAT), in V; the mean of the 30 seeds of the
# extracted core at tt (record "Trimmed box over mismatch seeds, curvature-corrected core"), sigma 3.0 mV
R4_TERM = -0.0903

# Thermal voltage at the trim temperature
TRIM_TEMPERATURE = 27.0
THERMAL_VOLTAGE = constants.k * constants.convert_temperature(TRIM_TEMPERATURE, "Celsius", "Kelvin") / constants.e


def check_code(code):
    """Return code as an int, or raise ValueError if it is no trim code."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"trim code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"trim code must be 0 to {CODES - 1}, got {code}")
    return int(code)


def tap_fraction(code):
    """Fraction f of the divider voltage at the tap that code selects, from the bottom."""
    code = check_code(code)

    # Step 1/f linearly about code 16
    return F16 / (1.0 + STEP * (code - MID_CODE))


def current_ratio(code):
    """PTAT current at code over the PTAT current at code 16, f(16) / f(code)."""
    return tap_fraction(MID_CODE) / tap_fraction(code)
