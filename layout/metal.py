"""Konref series metal."""

import math

# Sheet resistance in ohm a square and cut resistance in ohm a cut, from the extract section of
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (given there in milliohm)
SHEET_RESISTANCE = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047}
CUT_RESISTANCE = {"mcon": 9.3, "via1": 4.5, "via2": 3.41}

# First-order temperature coefficients in 1/K, from
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
# (tc1sky130_fd_pr__res_generic_m1 to _m3, and tc1sky130_fd_pr__res_generic_pobody for res_high_po's body)
METAL_TEMPERATURE_COEFFICIENT = {"met1": 3.179e-3, "met2": 3.161e-3, "met3": 3.424e-3}
POLY_TEMPERATURE_COEFFICIENT = 0.514e-3

# Nominal res_high_po, from sky130_fd_pr__res_high_po in the same file and
# sw_sky130_fd_pr__res_high_po_rs in parameters_res_nom.spice beside it
POLY_SHEET_RESISTANCE = 325.0
HEAD_SHEET_RESISTANCE = 345.8312
WIDTH_BIAS = -0.001
HEAD_WIDTH_EXTRA = 0.1558
LENGTH_EXTRA = 0.247

# Largest ratio error that series metal may make, in percent
RATIO_LIMIT = 0.05


def poly_resistance(length, width):
    """Nominal res_high_po segment in ohm, head included, sizes in um."""
    if length <= 0 or width <= 0:
        raise ValueError(f"res_high_po of l = {length}, w = {width} um")
    effective = width + WIDTH_BIAS - 0.0672 * max(0.69 - width, 0.0)
    head = HEAD_SHEET_RESISTANCE / (effective + HEAD_WIDTH_EXTRA)
    return head + POLY_SHEET_RESISTANCE * (length + LENGTH_EXTRA) / effective


def wire_resistance(layer, length, width):
    """Resistance of a straight wire in ohm, sizes in um."""
    if length < 0 or width <= 0:
        raise ValueError(f"{layer} wire of length {length} and width {width} um")
    return SHEET_RESISTANCE[layer] * length / width


def cut_resistance(cut, count):
    """Resistance of count cuts in parallel, in ohm."""
    if count < 1:
        raise ValueError(f"{cut} array without a cut")
    return CUT_RESISTANCE[cut] / count


def relative(metal, resistance):
    """Metal as a fraction of the resistor it is in series with."""
    if not resistance > 0 or not math.isfinite(metal) or metal < 0:
        raise ValueError(f"metal {metal} ohm against {resistance} ohm")
    return metal / resistance


def divider_error(metal, nominal):
    """Relative error of f RT', the divider's tap fraction times RT in parallel with the divider.

    metal and nominal hold "RT", "below" (the divider from node B to the sensed tap) and
    "above" (from the tap to node D); metal also holds "emitters", the metal in series with
    Q2's emitter less that in series with Q1's, which adds to f RT' itself.
    """
    rt, below, above = nominal["RT"], nominal["below"], nominal["above"]
    divider = below + above
    value = below / divider * rt * divider / (rt + divider)
    error = (relative(metal["below"], below) + relative(metal["RT"], rt)
             - (metal["RT"] + metal["below"] + metal["above"]) / (rt + divider))
    return error + metal["emitters"] / value, value


def ratio_errors(fractions):
    """Ratio errors in percent of R3 against each resistor that sets VREF, and of R3's halves.

    fractions maps "R3", "R3 upper half", "R3 lower half", "R2", "R4", "RT'" and "Rp" to the
    relative metal in series with each.
    """
    needed = ["R3", "R3 upper half", "R3 lower half", "R2", "R4", "RT'", "Rp"]
    missing = [name for name in needed if name not in fractions]
    if missing:
        raise ValueError(f"no metal for {', '.join(missing)}")
    for name, value in fractions.items():
        if not math.isfinite(value):
            raise ValueError(f"metal of {name} is {value}")
    errors = {f"R3 against {name}": 100.0 * (fractions["R3"] - fractions[name]) for name in ("R2", "R4", "RT'", "Rp")}
    errors["R3 upper half against lower half"] = 100.0 * (fractions["R3 upper half"] - fractions["R3 lower half"])
    return errors


def worst(errors):
    """Name and value of the largest ratio error by magnitude."""
    if not errors:
        raise ValueError("no ratio errors")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def relative_temperature_coefficient(layer):
    """Temperature coefficient of a metal against res_high_po's body, in 1/K."""
    return METAL_TEMPERATURE_COEFFICIENT[layer] - POLY_TEMPERATURE_COEFFICIENT
