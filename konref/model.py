"""Konref error model.

The model solves the reference's equations at each temperature of the block runs:

    f RT' IPTAT = VBE1(rab IPTAT) - VBE2(IPTAT) - Vos1        PTAT loop, A1 holds node A on the tap
    V(V)  = VBE1 + Vos2                                       VBE loop, A2 holds node V on node A
    IPV   = V(V) / R2 + I4                                    VBE leg into node V
    I4    = (V(V) - VBE3(I3)) / R4,   I3 = IF + I4            curvature branch through R4 and Q3
    IF    = kfp IPTAT + kfv IPV                               flat current into F
    VREF  = R3 (kp IPTAT + kv IPV)                            output
    VPTAT = Rp kpp IPTAT                                      PTAT test leg

VBE1 is Q1's VBE at branch A's current, VBE2 the VBE of Q2's eight units at branch B's, so that
dVBE = VBE1 - VBE2 is VT ln 8 plus what the pnps add, and VBE3 is Q3's VBE at its own current.
Each resistor is the ratio V / I read at its own port over temperature, which carries its value,
its temperature coefficients and the leakage at its node. kp, kv, kfp, kfv, kpp and rab are the
mirrors' current ratios, Vos1 and Vos2 the amplifiers' offsets, each from its block run at the
same corner (konref.blocks). The series metal of the drawing is a term of its own, off unless a
parameter set is given it (Parameters.with_metal).
"""

import math
import os
import re

import numpy as np
from scipy import constants

from konref import design, trim

# Fields of a parameter set: curves over (temperature, current), then over temperature
CURVES = ["vbe1", "vbe2", "vbe3", "rt", "r2", "r4", "r3", "rp"]
GAINS = ["kp", "kv", "kfp", "kfv", "kpp", "rab", "vos1", "vos2"]

# Port of each resistor that the core run feeds
PORTS = {"rt": "d", "r2": "v", "r3": "vref", "rp": "vptat"}

# Resistors that carry series metal: f RT' (RT with the divider), R2, R4, R3 and Rp
METAL_RESISTORS = ["rt", "r2", "r4", "r3", "rp"]

# Largest spread of R4 over the core run, relative
# The model takes R4 at one value a temperature, since the kit's res_high_po has no voltage
# coefficient and R4 carries about -0.3 uA in the reference, outside any forced current.
R4_SPREAD = 1e-4

# Trimmed rows that the yield counts
TRIMMED_ERROR_LIMIT = 4.0
BOX_LIMIT = 60.0
BOX_SUPPLIES = (2.5, 3.3, 4.0)

BISECTION_STEPS = 60


class ModelError(ValueError):
    """Parameters that the model cannot use, or a state that it cannot solve."""


def thermal_voltage(temperature):
    """kT/q at a temperature in C, in V."""
    kelvin = np.asarray(temperature, dtype=float) + constants.zero_Celsius
    return constants.k * kelvin / constants.e


class Parameters:
    """One corner's block results at one supply, with any instance's deviations.

    temperatures: (T,) in C; currents: (I,) in A, the grid of the core run; q3_currents: (Q,)
        in A, the grid of Q3's run
    vbe1, vbe2, rt, r2, r4, r3, rp: (T, I); the resistors against the current of their port,
        which is gains[port] x currents, except R2's, which is node V's less R4's
    vbe3: (T, Q)
    fractions: (T, I, 32), each code's tap fraction against branch B's current
    kp, kv, kfp, kfv, kpp, rab, vos1, vos2: (T,)
    """

    def __init__(self, temperatures, currents, port_gains, curves, fractions, gains, q3_currents):
        self.temperatures = np.asarray(temperatures, dtype=float)
        self.currents = np.asarray(currents, dtype=float)
        self.q3_currents = np.asarray(q3_currents, dtype=float)
        self.port_gains = dict(port_gains)
        count, points = len(self.temperatures), len(self.currents)
        if count < 2 or points < 2 or len(self.q3_currents) < 2:
            raise ModelError("the block runs need two temperatures and two currents or more")
        for grid in (self.currents, self.q3_currents):
            if np.any(np.diff(grid) <= 0) or grid[0] <= 0:
                raise ModelError("the core run's currents must rise from above zero")
        self.curves = {}
        for name in CURVES:
            if name not in curves:
                raise ModelError(f"block result {name} is missing")
            value = np.asarray(curves[name], dtype=float)
            shape = (count, len(self.q3_currents)) if name == "vbe3" else (count, points)
            if value.shape != shape or not np.all(np.isfinite(value)):
                raise ModelError(f"block result {name} is not a finite {shape} table")
            self.curves[name] = value
        for name in ("rt", "r2", "r4", "r3", "rp"):
            if np.any(self.curves[name] <= 0):
                raise ModelError(f"resistor {name} is not positive")

        # Take R4 at one value a temperature, once it holds still over the run
        r4 = self.curves["r4"]
        spread = (r4.max(axis=1) - r4.min(axis=1)) / r4.mean(axis=1)
        if np.any(spread > R4_SPREAD):
            raise ModelError(f"resistor r4 moves by {spread.max() * 100:.3f} % over the core run"
                             f" (limit {R4_SPREAD * 100:g} %), so it has no single value")
        self.r4 = r4.mean(axis=1)

        # Current of each resistor in the core run; node V's current splits into R2 and R4
        self.grids = {name: np.outer(np.ones(count), self.port_gains[port] * self.currents)
                      for name, port in PORTS.items()}
        self.grids["r2"] = self.grids["r2"] * r4 / (self.curves["r2"] + r4)
        if np.any(np.diff(self.grids["r2"], axis=1) <= 0):
            raise ModelError("R2's current does not rise with the forced current")
        self.metal = {}
        self.fractions = np.asarray(fractions, dtype=float)
        if self.fractions.shape != (count, points, design.CODES) or not np.all(np.isfinite(self.fractions)):
            raise ModelError("block result fractions is not a finite table of every code")
        if np.any(self.fractions <= 0) or np.any(self.fractions >= 1):
            raise ModelError("a tap fraction is outside 0 to 1")
        self.gains = {}
        for name in GAINS:
            if name not in gains:
                raise ModelError(f"block result {name} is missing")
            value = np.asarray(gains[name], dtype=float)
            if value.shape != (count,) or not np.all(np.isfinite(value)):
                raise ModelError(f"block result {name} is not finite at every temperature")
            self.gains[name] = value
        for name in ("kp", "kv", "kpp", "rab"):
            if np.any(self.gains[name] <= 0):
                raise ModelError(f"mirror gain {name} is not positive")

    def with_metal(self, fractions, coefficient):
        """A copy with series metal: fractions {resistor: metal over it at 27 C}, coefficient in 1/K
        of the metal against res_high_po."""
        missing = [name for name in METAL_RESISTORS if name not in fractions]
        if missing:
            raise ModelError(f"no series metal for {', '.join(missing)}")
        values = [fractions[name] for name in METAL_RESISTORS] + [coefficient]
        if not all(np.isfinite(value) for value in values) or any(fractions[name] < 0 for name in METAL_RESISTORS):
            raise ModelError("series metal is not a finite, non-negative fraction")
        copy = Parameters.__new__(Parameters)
        copy.__dict__.update(self.__dict__)
        drift = 1 + coefficient * (self.temperatures - design.TRIM_TEMPERATURE)
        copy.metal = {name: fractions[name] * drift for name in METAL_RESISTORS}
        return copy

    def series(self, name, t):
        """1 plus the series metal of a resistor at temperature index t."""
        return 1.0 + (self.metal[name][t] if name in self.metal else 0.0)

    def index(self, temperature):
        """Index of a block-run temperature."""
        found = np.flatnonzero(np.isclose(self.temperatures, temperature, atol=1e-6))
        if len(found) != 1:
            raise ModelError(f"{temperature} C is not a temperature of the block runs")
        return int(found[0])

    # Device laws at one temperature, vectorised over currents
    # np.interp would hold the end value beyond the run's range, so a point outside it fails.

    def within(self, values, grid, what):
        """Check that values lie on the run's grid."""
        values = np.asarray(values)
        low, high = grid[0] * (1 - 1e-9), grid[-1] * (1 + 1e-9)
        if np.any(values < low) or np.any(values > high):
            raise ModelError(f"{what} at {self.temperatures.size} temperatures runs outside the block run's range"
                             f" {grid[0]:.4g} to {grid[-1]:.4g}")
        return values

    def vbe(self, name, t, current):
        """VBE of Q1 (vbe1), Q2 (vbe2) or Q3 (vbe3) at a current, log-interpolated."""
        grid = self.q3_currents if name == "vbe3" else self.currents
        current = self.within(current, grid, f"the current of {name}")
        return np.interp(np.log(current), np.log(grid), self.curves[name][t])

    def resistor(self, name, t, current):
        """A resistor's V / I at its own current."""
        grid = self.grids[name][t]
        return np.interp(self.within(current, grid, f"the current of {name}"), grid, self.curves[name][t])

    def port_current(self, name, t, voltage):
        """The current that gives a voltage across a resistor, inverting V = R(I) I."""
        grid = self.grids[name][t]
        volts = self.curves[name][t] * grid
        return np.interp(self.within(voltage, volts, f"the voltage across {name}"), volts, grid)

    def fraction(self, t, code, current):
        """Tap fraction f of a code at branch B's current."""
        current = self.within(current, self.currents, "branch B's current")
        return np.interp(current, self.currents, self.fractions[t, :, code])


class Deviations:
    """One set of mismatch deviations or more, each field (N, T) or absent.

    dvbe1, dvbe2, dvbe3, dvos1, dvos2 in V; every other field relative, for example 0.002 for 0.2 %;
    dfractions (N, T, 32) relative.
    """

    FIELDS = ["dvbe1", "dvbe2", "dvbe3", "drt", "dr2", "dr4", "dr3", "drp", "dkp", "dkv", "dkfp", "dkfv", "dkpp",
              "drab", "dvos1", "dvos2"]

    def __init__(self, count, temperatures, **fields):
        self.count = count
        unknown = set(fields) - set(self.FIELDS) - {"dfractions"}
        if unknown:
            raise ModelError(f"unknown deviations {sorted(unknown)}")
        self.fields = {}
        for name, value in fields.items():
            value = np.asarray(value, dtype=float)
            shape = (count, temperatures, design.CODES) if name == "dfractions" else (count, temperatures)
            if value.shape != shape or not np.all(np.isfinite(value)):
                raise ModelError(f"deviation {name} is not a finite {shape} array")
            self.fields[name] = value

    def get(self, name, t):
        """Field at temperature index t, as (N,), or zero."""
        if name not in self.fields:
            return 0.0
        return self.fields[name][:, t]


def solve_iptat(p, t, code, dev=None):
    """IPTAT, branch B's current, from f RT' I = VBE1(rab I) - VBE2(I) - Vos1, by bisection."""
    count = 1 if dev is None else dev.count
    get = (lambda name: 0.0) if dev is None else (lambda name: dev.get(name, t))
    rab = p.gains["rab"][t] * (1 + get("drab"))
    vos1 = p.gains["vos1"][t] + get("dvos1")

    def excess(current):
        fraction = p.fraction(t, code, current)
        if dev is not None and "dfractions" in dev.fields:
            fraction = fraction * (1 + dev.fields["dfractions"][:, t, code])
        rt = p.resistor("rt", t, current) * (1 + get("drt")) * p.series("rt", t)
        dvbe = (p.vbe("vbe1", t, rab * current) + get("dvbe1")) - (p.vbe("vbe2", t, current) + get("dvbe2"))
        return dvbe - vos1 - fraction * rt * current

    # Bisect on the core run's current range, where the curves are known
    low = np.full(count, p.currents[0] / min(1.0, float(np.min(rab))))
    high = np.full(count, p.currents[-1] / max(1.0, float(np.max(rab))))
    if np.any(excess(low) <= 0) or np.any(excess(high) >= 0):
        raise ModelError(f"no PTAT current within the core run's range at {p.temperatures[t]:g} C, code {code}")
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        above = excess(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


def solve_i4(p, t, node_v, base, kfv, r4, dvbe3):
    """R4's current I4 from I4 R4 = V(V) - VBE3(base + (1 + kfv) I4), by bisection.

    base is the flat current's part that does not depend on I4, kfp IPTAT + kfv V(V) / R2. The
    left side less the right rises with I4, so the root is single; it is sought only where Q3's
    current lies on its run's range.
    """
    count = np.broadcast(node_v, base, kfv, r4, dvbe3).shape

    def excess(current):
        q3 = base + (1 + kfv) * current
        return current * r4 - (node_v - (p.vbe("vbe3", t, q3) + dvbe3))

    low = np.broadcast_to((p.q3_currents[0] - base) / (1 + kfv), count).copy()
    high = np.broadcast_to((p.q3_currents[-1] - base) / (1 + kfv), count).copy()
    if np.any(excess(low) > 0) or np.any(excess(high) < 0):
        raise ModelError(f"no Q3 current within Q3's run range {p.q3_currents[0]:.4g} to {p.q3_currents[-1]:.4g}"
                         f" at {p.temperatures[t]:g} C")
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        above = excess(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def solve(p, t, code, dev=None):
    """Every node of the model at temperature index t and a code, as a dict of (N,) arrays."""
    get = (lambda name: 0.0) if dev is None else (lambda name: dev.get(name, t))
    iptat = solve_iptat(p, t, code, dev)
    rab = p.gains["rab"][t] * (1 + get("drab"))
    vbe1 = p.vbe("vbe1", t, rab * iptat) + get("dvbe1")
    vbe2 = p.vbe("vbe2", t, iptat) + get("dvbe2")

    # VBE leg: A2 holds node V at VBE1 plus its offset across R2
    node_v = vbe1 + p.gains["vos2"][t] + get("dvos2")
    i2 = p.port_current("r2", t, node_v / ((1 + get("dr2")) * p.series("r2", t)))

    # Curvature branch: Q3 takes the flat current and R4's
    kfp = p.gains["kfp"][t] * (1 + get("dkfp"))
    kfv = p.gains["kfv"][t] * (1 + get("dkfv"))
    r4 = p.r4[t] * (1 + get("dr4")) * p.series("r4", t)
    dvbe3 = get("dvbe3")
    i4 = solve_i4(p, t, node_v, kfp * iptat + kfv * i2, kfv, r4, dvbe3)
    ipv = i2 + i4
    flat = kfp * iptat + kfv * ipv
    vbe3 = p.vbe("vbe3", t, flat + i4) + dvbe3

    # Output and PTAT test leg
    kp = p.gains["kp"][t] * (1 + get("dkp"))
    kv = p.gains["kv"][t] * (1 + get("dkv"))
    kpp = p.gains["kpp"][t] * (1 + get("dkpp"))
    output = kp * iptat + kv * ipv
    vref = p.resistor("r3", t, output) * (1 + get("dr3")) * p.series("r3", t) * output
    ptat = kpp * iptat
    vptat = p.resistor("rp", t, ptat) * (1 + get("drp")) * p.series("rp", t) * ptat
    return {"iptat": iptat, "ipv": ipv, "i2": i2, "i4": i4, "iflat": flat, "i3": flat + i4, "vbe1": vbe1,
            "vbe3": vbe3, "dvbe": vbe1 - vbe2, "v": node_v, "output": output, "vref": vref, "ptat": ptat,
            "vptat": vptat}


def vref_curve(p, code, dev=None):
    """VREF at every block-run temperature, (T,) or (N, T)."""
    curve = np.array([solve(p, t, code, dev)["vref"] for t in range(len(p.temperatures))]).T
    return curve[0] if dev is None else curve


def readings(p, dev=None):
    """The tester's three readings at code 16 and 27 C: VREF, V(node V) and VPTAT."""
    state = solve(p, p.index(design.TRIM_TEMPERATURE), design.MID_CODE, dev)
    return state["vref"], state["v"], state["vptat"]


def tap_table(p):
    """VREF of every code at 27 C, in V."""
    t = p.index(design.TRIM_TEMPERATURE)
    return [float(solve(p, t, code)["vref"][0]) for code in range(design.CODES)]


def box_ppm(temperatures, curves):
    """Box coefficient of each curve, (max - min) / (mean x span), in ppm/C."""
    curves = np.atleast_2d(curves)
    span = np.max(temperatures) - np.min(temperatures)
    return (curves.max(axis=1) - curves.min(axis=1)) / (curves.mean(axis=1) * span) * 1e6


def trim_codes(vref, vbe, vptat):
    """The product's trim procedure applied to each instance's readings; -1 where it refuses."""
    codes = []
    for reading in zip(np.atleast_1d(vref), np.atleast_1d(vbe), np.atleast_1d(vptat)):
        try:
            codes.append(trim.trim_code(*map(float, reading)))
        except trim.TrimError:
            codes.append(-1)
    return np.array(codes)


def trimmed(trim_set, supply_sets, dev):
    """Trim each instance at 27 C and 3.3 V, then its error and boxes at every supply.

    trim_set: Parameters at 3.3 V; supply_sets: {supply: Parameters}, each with the same
    temperatures. Returns codes (N,), error_mv (N,), boxes {supply: (N,)}.
    """
    codes = trim_codes(*readings(trim_set, dev))
    error = np.full(dev.count, np.inf)
    boxes = {supply: np.full(dev.count, np.inf) for supply in supply_sets}
    t27 = trim_set.index(design.TRIM_TEMPERATURE)
    for code in np.unique(codes[codes >= 0]):
        chosen = np.flatnonzero(codes == code)
        part = subset(dev, chosen)
        error[chosen] = np.abs(solve(trim_set, t27, int(code), part)["vref"] - trim.TARGET) * 1e3
        for supply, p in supply_sets.items():
            boxes[supply][chosen] = box_ppm(p.temperatures, vref_curve(p, int(code), part))
    return codes, error, boxes


def subset(dev, chosen):
    """The deviations of some instances."""
    fields = {name: value[chosen] for name, value in dev.fields.items()}
    temperatures = next(iter(dev.fields.values())).shape[1] if dev.fields else 0
    return Deviations(len(chosen), temperatures, **fields)


def resample(deviations, count, generator):
    """Draw count instances with the seeds' covariance: each a normal mix of the seeds' deviations.

    deviations: {field: (S, ...)} from S seeds, as offsets from the nominal. An instance is
    sum_s w_s d_s / sqrt(S) with w_s standard normal, which has the seeds' second moments and
    keeps every correlation between fields and temperatures of one block.
    """
    seeds = {value.shape[0] for value in deviations.values()}
    if len(seeds) != 1:
        raise ModelError("the fields of one block need the same seeds")
    seeds = seeds.pop()
    if seeds < 2:
        raise ModelError("a spread needs two seeds or more")
    weights = generator.standard_normal((count, seeds)) / math.sqrt(seeds)
    return {name: np.tensordot(weights, value, axes=(1, 0)) for name, value in deviations.items()}


def sigma(values):
    """Standard deviation about zero, of deviations from the nominal."""
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))


def read_metal(path, drawn_from=()):
    """Series metal of the drawing from the lines that `make layout` printed.

    drawn_from names the netlists that the drawing is read from; a report older than any of them
    fails. Returns ({resistor: metal over it}, coefficient in 1/K against res_high_po). The report names
    no layer for a resistor's metal, so the coefficient is the largest of the metals'.
    """
    if not os.path.isfile(path):
        raise ModelError(f"{path} is missing; run make layout")
    for source in drawn_from:
        if os.path.getmtime(source) > os.path.getmtime(path):
            raise ModelError(f"{path} is older than {source}; run make layout")
    names = {"RT'": "rt", "R2": "r2", "R4": "r4", "R3": "r3", "Rp": "rp"}
    fractions, coefficients = {}, None
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            found = re.fullmatch(r"metal: (\S+) ([0-9.]+) ohm, ([0-9.]+) % of ([0-9.]+) kohm", line)
            if found and found.group(1) in names:
                name = names[found.group(1)]
                if name in fractions:
                    raise ModelError(f"{path}: metal of {found.group(1)} given twice")
                fractions[name] = float(found.group(3)) / 100
                continue
            apart = re.fullmatch(r"metal: temperature coefficient .*, so (.*) ppm/K apart \(.*\)", line)
            if apart:
                pairs = re.findall(r"(met\d) ([0-9]+)", apart.group(1))
                if len(pairs) != 3:
                    raise ModelError(f"{path}: garbled coefficient line {line!r}")
                coefficients = [float(value) * 1e-6 for _, value in pairs]
            else:
                near = re.match(r"metal: (\S+) \S+ ohm, ", line)
                if near and near.group(1) in names:
                    raise ModelError(f"{path}: garbled metal line {line!r}")
    missing = [label for label, name in names.items() if name not in fractions]
    if missing or coefficients is None:
        raise ModelError(f"{path} gives no series metal for {', '.join(missing) or 'the coefficient'}")
    return fractions, max(coefficients)
