"""Konref error model.

The model solves the reference's equations at each temperature of the block runs:

    f RT' IPTAT = VBE1(rab IPTAT) - VBE2(IPTAT) - Vos1        PTAT loop, A1 holds node A on the tap
    V(V)  = VBE1 + Vos2,   IVBE = V(V) / R2                   VBE loop, A2 holds node V on node A
    VREF  = R3 (kp IPTAT + kv IVBE)                           output
    VPTAT = Rp kpp IPTAT                                      PTAT test leg

VBE1 is Q1's VBE at branch A's current, VBE2 the VBE of Q2's eight units at branch B's, so that
dVBE = VBE1 - VBE2 is VT ln 8 plus what the pnps add. Each resistor is the ratio V / I read at
its own port over temperature, which carries its value, its temperature coefficients and its
voltage coefficient. kp, kv, kpp and rab are the mirrors' current ratios, Vos1 and Vos2 the
amplifiers' offsets, each from its block run at the same corner (konref.blocks).
"""

import math

import numpy as np
from scipy import constants

from konref import design, trim

# Fields of a parameter set: curves over (temperature, current), then over temperature
CURVES = ["vbe1", "vbe2", "rt", "r2", "r3", "rp"]
GAINS = ["kp", "kv", "kpp", "rab", "vos1", "vos2"]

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

    temperatures: (T,) in C; currents: (I,) in A, the grid of the core run
    vbe1, vbe2, rt, r2, r3, rp: (T, I); the resistors against the current of their port,
        which is gains[port] x currents
    fractions: (T, I, 32), each code's tap fraction against branch B's current
    kp, kv, kpp, rab, vos1, vos2: (T,)
    """

    def __init__(self, temperatures, currents, port_gains, curves, fractions, gains):
        self.temperatures = np.asarray(temperatures, dtype=float)
        self.currents = np.asarray(currents, dtype=float)
        self.port_gains = dict(port_gains)
        count, points = len(self.temperatures), len(self.currents)
        if count < 2 or points < 2:
            raise ModelError("the block runs need two temperatures and two currents or more")
        if np.any(np.diff(self.currents) <= 0) or self.currents[0] <= 0:
            raise ModelError("the core run's currents must rise from above zero")
        self.curves = {}
        for name in CURVES:
            if name not in curves:
                raise ModelError(f"block result {name} is missing")
            value = np.asarray(curves[name], dtype=float)
            if value.shape != (count, points) or not np.all(np.isfinite(value)):
                raise ModelError(f"block result {name} is not a finite ({count}, {points}) table")
            self.curves[name] = value
        for name in ("rt", "r2", "r3", "rp"):
            if np.any(self.curves[name] <= 0):
                raise ModelError(f"resistor {name} is not positive")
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
        """VBE of Q1 (vbe1) or Q2 (vbe2) at a current, log-interpolated."""
        current = self.within(current, self.currents, f"the current of {name}")
        return np.interp(np.log(current), np.log(self.currents), self.curves[name][t])

    def resistor(self, name, port, t, current):
        """A resistor's V / I at the current of its port."""
        grid = self.port_gains[port] * self.currents
        return np.interp(self.within(current, grid, f"the current of {name}"), grid, self.curves[name][t])

    def port_current(self, name, port, t, voltage):
        """The current that gives a voltage across a resistor, inverting V = R(I) I."""
        grid = self.port_gains[port] * self.currents
        volts = self.curves[name][t] * grid
        return np.interp(self.within(voltage, volts, f"the voltage across {name}"), volts, grid)

    def fraction(self, t, code, current):
        """Tap fraction f of a code at branch B's current."""
        current = self.within(current, self.currents, "branch B's current")
        return np.interp(current, self.currents, self.fractions[t, :, code])


class Deviations:
    """One set of mismatch deviations or more, each field (N, T) or absent.

    dvbe1, dvbe2, dvos1, dvos2 in V; every other field relative, for example 0.002 for 0.2 %;
    dfractions (N, T, 32) relative.
    """

    FIELDS = ["dvbe1", "dvbe2", "drt", "dr2", "dr3", "drp", "dkp", "dkv", "dkpp", "drab", "dvos1", "dvos2"]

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
        rt = p.resistor("rt", "d", t, current) * (1 + get("drt"))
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


def solve(p, t, code, dev=None):
    """Every node of the model at temperature index t and a code, as a dict of (N,) arrays."""
    get = (lambda name: 0.0) if dev is None else (lambda name: dev.get(name, t))
    iptat = solve_iptat(p, t, code, dev)
    rab = p.gains["rab"][t] * (1 + get("drab"))
    vbe1 = p.vbe("vbe1", t, rab * iptat) + get("dvbe1")
    vbe2 = p.vbe("vbe2", t, iptat) + get("dvbe2")

    # VBE leg: A2 holds node V at VBE1 plus its offset across R2
    node_v = vbe1 + p.gains["vos2"][t] + get("dvos2")
    ivbe = p.port_current("r2", "v", t, node_v / (1 + get("dr2")))

    # Output and PTAT test leg
    kp = p.gains["kp"][t] * (1 + get("dkp"))
    kv = p.gains["kv"][t] * (1 + get("dkv"))
    kpp = p.gains["kpp"][t] * (1 + get("dkpp"))
    output = kp * iptat + kv * ivbe
    vref = p.resistor("r3", "vref", t, output) * (1 + get("dr3")) * output
    ptat = kpp * iptat
    vptat = p.resistor("rp", "vptat", t, ptat) * (1 + get("drp")) * ptat
    return {"iptat": iptat, "ivbe": ivbe, "vbe1": vbe1, "dvbe": vbe1 - vbe2, "v": node_v,
            "vref": vref, "vptat": vptat}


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
