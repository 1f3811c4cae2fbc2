"""Konref block runs for the model."""

import os
import re

import numpy as np

from konref import design, readout

# Temperatures of every block run: the box sweep's and the trim's
TEMPERATURES = np.array(sorted(set(readout.sweep_temperatures()) | {design.TRIM_TEMPERATURE}))

# Forced current of the core run, in A
# It spans IPTAT at every corner and temperature (about 1.2 to 3.2 uA).
CURRENTS = np.round(np.arange(0.8e-6, 3.6001e-6, 0.1e-6), 12)

# Current into each core port, in units of the forced current
# VREF takes about 4.5 IPTAT. Node V feeds R2 and R4 in parallel with F held at 0 V, so it takes
# six times the forced current, which puts about 0.25 to 1.1 V on node V and 0.9 to 4 uA into R2 at
# tt; five times left node V short of its level at ff_hot and -40 C.
PORT_GAINS = {"a": 1.0, "d": 1.0, "v": 6.0, "vref": 4.5, "vptat": 1.0}

# Forced current of Q3's run, in A
# It spans I3 = IF + I4 at every corner and temperature (about 2.5 to 6 uA).
Q3_CURRENTS = np.round(np.arange(2.0e-6, 7.0001e-6, 0.25e-6), 12)

# Copies into F over their masters' branches, one PTAT and one VBE unit
KFP = 1.0
KFV = 1.0

# Servos of A1's run: the PG master's sink on branch B's miss, and the tap on A1's, in ohm
# The sink's gain of 1000 leaves branch B a few hundredths of a nanoampere off its target, though
# the branch copies the master only to about 5 %. A voltage servo on PG, with a gain that high,
# started Newton at PG near -1400 V and its operating points ended in NaN.
# The tap's servo meets A1's 3 mA/V from input to output current at a loop gain near 30. Stiffer
# ones, 1e5 and 1e6 ohm, left operating points that were not found without the transient fallback.
PG_SERVO_GAIN = 1000
SERVO_RESISTANCE = 1e4
SERVO_TOLERANCE = 2e-9

# Second shift of the tap in A1's run, and the most the third point may be corrected by, in V
# The servo divides the shift by its loop gain, so the first two points lie about 3 uV apart.
# The third point's correction along their line must stay well within that span.
TAP_STEP = 100e-6
TAP_CORRECTION = 1e-6

# Solver tolerances of the block runs
# At ngspice's default reltol of 1e-3 the mirrors' ratios jitter by 0.1 % from one temperature to
# the next, which is 1 mV at VREF. At 1e-6 some operating points of the mirror and of A1's servo
# run are not found at all; at 1e-5 every one is, and A1's offset reads the same to 0.01 uV.
CORE_OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"
ACTIVE_OPTIONS = ".options reltol=1e-5 vntol=1e-8 abstol=1e-14"

# Mismatch seeds of the model's spread, and their temperatures
SEEDS = 24
SEED_TEMPERATURES = np.array([-40.0, 27.0, 125.0])

# Operating-point search of a self-biased run: straight to gmin stepping, then source stepping
# The transient fallback that optran also sets (300 us, long enough for the start-up to release)
# is never taken as a result: readout.run_batch fails a run whose log shows it.
OP_SEARCH = "optran 1 1 1 100n 300u 0"

# A resistor that is as good as open, in ohm
OPEN_RESISTANCE = 1e15
TAPS = " ".join(f"tap{code}" for code in range(design.CODES))
NUMBER = readout.NUMBER


class BlockError(RuntimeError):
    """A block run that failed or printed no usable value."""


def mismatch_header(text, seed):
    """Model lines with the kit's mismatch on and a fixed seed."""
    if text.count(".param MC_MM_SWITCH=0") != 1:
        raise BlockError("the model header has no single MC_MM_SWITCH=0 line to turn on")
    lines = [line for line in text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1").splitlines()
             if not line.strip().lower().startswith(".option seed")]
    return "\n".join(lines) + f"\n.option seed={int(seed)}\n"


def enable_lines(supply, code=design.MID_CODE):
    """Sources of the enable, trim and selection lines, running, code set, test off."""
    lines = ["Vena ena 0 {:.6g}".format(supply), "Venb enb 0 0"]
    for bit in range(4, -1, -1):
        high = (code >> bit) & 1
        lines.append(f"Vt{bit} t{bit} 0 {supply if high else 0:.6g}")
        lines.append(f"Vt{bit}b t{bit}b 0 {0 if high else supply:.6g}")
    for select in (1, 2, 3):
        lines.append(f"Vs{select} s{select} 0 0")
        lines.append(f"Vs{select}b s{select}b 0 {supply:.6g}")
    lines.append(f"Vsoff soff 0 {supply:.6g}")
    return lines


def testmux_lines():
    """The test multiplexer, off, with the tester on its pin."""
    return [
        "Xmux vdd 0 vref v vptat vtest s1 s1b s2 s2b s3 s3b soff konref_testmux",
        "Rtester vtest tester 1k",
        "Ctester tester 0 100p",
    ]


def loaded_lines(d="d", tail="tail1"):
    """The mirrors, the start-up and the test multiplexer around an amplifier's run."""
    return [
        f"Xmirror vdd 0 ena enb pg vg vc nbias a {d} vref vptat v f konref_mirror",
        f"Xstartup vdd 0 ena enb pg vc nbias kick kicka {tail} konref_startup",
        *testmux_lines(),
    ]


def core_line(d="d", tap="tap", tail="tail1", drains="da dt"):
    """The core's instance, with its port nodes."""
    return (f"Xcore vdd 0 enb a {d} {tap} {tail} {drains} v f vref mid vptat\n+ {TAPS} konref_core")


def deck(title, header, netlist, options, supply, body, commands):
    """A block run's deck: models, cells, the supply, the body, the enable lines and its commands."""
    return "\n".join([
        title,
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        options,
        f"Vdd vdd 0 {supply:.6g}",
        *body,
        *enable_lines(supply),
        ".control",
        "set num_threads=1",
        *commands,
        ".endc",
        ".end",
    ]) + "\n"


def core_deck(header, netlist, supply, temperatures=TEMPERATURES):
    """Core, selector and test multiplexer, each port fed a current, over temperature.

    The pnps, the resistors and the divider are read where they are drawn: V(A) is Q1's VBE,
    V(b) is Q2's, and with no current in the taps (A1's gates) (V(D) - V(b)) / I is RT || Rdiv
    and each tap's share of it is the divider's fraction. F is held at 0 V, so Q3 carries nothing
    and R4 carries V(V) / R4 into the holding source, which splits node V's current into R2's
    and R4's.
    """
    gains = "\n".join(f"F{port} 0 {port} Vforce {gain:g}" for port, gain in PORT_GAINS.items())
    temperatures = "\n".join(
        f"option temp={temperature:g}\n"
        f"dc iforce {CURRENTS[0]:.4g} {CURRENTS[-1]:.4g} {CURRENTS[1] - CURRENTS[0]:.4g}\n"
        f"wrdata core_{index}.txt v(a) v(d) v(xcore.b) v(tap) v(v) v(vref) v(vptat) i(vhold) {' '.join(f'v(tap{c})' for c in range(design.CODES))}\n"
        "destroy all"
        for index, temperature in enumerate(temperatures)
    )
    body = [
        core_line(tail="0", drains="0 0"),
        "* F held at 0 V: R4's current, none in Q3",
        "Vhold f 0 0",
        f"Xtrim vdd 0 t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b tap\n+ {TAPS} konref_trim",
        *testmux_lines(),
        "* one forced current, copied into every port",
        "Iforce 0 force 1u",
        "Vforce force 0 0",
        gains,
    ]
    return deck("Konref core block run", header, netlist, CORE_OPTIONS, supply, body,
                ["set wr_singlescale", "set wr_vecnames", temperatures])


def q3_deck(header, netlist, supply, temperatures=TEMPERATURES):
    """Core with a forced current into F and node V held at V(F), over temperature.

    With no voltage across R4, the whole forced current flows in Q3, and V(F) is its VBE.
    """
    temperatures = "\n".join(
        f"option temp={temperature:g}\n"
        f"dc iq3 {Q3_CURRENTS[0]:.4g} {Q3_CURRENTS[-1]:.4g} {Q3_CURRENTS[1] - Q3_CURRENTS[0]:.4g}\n"
        f"wrdata q3_{index}.txt v(f) v(v)\n"
        "destroy all"
        for index, temperature in enumerate(temperatures)
    )
    body = [
        core_line(tap="0", tail="0", drains="0 0"),
        "* Q3 fed alone: node V follows F, so R4 carries nothing",
        "Iq3 0 f 3u",
        "Ev v 0 f 0 1",
    ]
    return deck("Konref Q3 block run", header, netlist, CORE_OPTIONS, supply, body,
                ["set wr_singlescale", "set wr_vecnames", temperatures])


def mirror_deck(header, netlist, supply, bias, temperatures=TEMPERATURES):
    """Mirrors, gate lines sunk and outputs held at their voltages, over temperature.

    The start-up is left out: released, it only loads PG, VC and NBIAS with gates, and with it
    the operating points of a few seeds landed on a second released state whose PG current
    differed by 0.5 %, which moved kv by 0.6 %.
    VREF and F each take a PTAT and a VBE copy together. A second point with VG tied to VDD, so
    that the VBE copies are off, splits each one's current into its two parts without naming a
    device.
    """
    points = []
    for index, temperature in enumerate(temperatures):
        points += [
            f"option temp={temperature:g}",
            f"alter ipg dc = {bias['pg'][index]:.6g}",
            f"alter ivg dc = {bias['vg'][index]:.6g}",
            f"alter va dc = {bias['a'][index]:.6g}",
            f"alter vd dc = {bias['d'][index]:.6g}",
            f"alter vr dc = {bias['vref'][index]:.6g}",
            f"alter vp dc = {bias['vptat'][index]:.6g}",
            f"alter vv dc = {bias['v'][index]:.6g}",
            f"alter vf dc = {bias['f'][index]:.6g}",
            f"alter rvgoff = {OPEN_RESISTANCE:g}",
            "op",
            "let ia = i(va)",
            "let ib = i(vd)",
            "let iv = i(vv)",
            "let ir = i(vr)",
            "let ip = i(vp)",
            "let iflat = i(vf)",
            f'echo "mirror_point {index} $&ia $&ib $&iv $&ir $&ip $&iflat"',
            "alter rvgoff = 1",
            "op",
            "let irp = i(vr)",
            "let ibp = i(vd)",
            "let iflatp = i(vf)",
            f'echo "mirror_ptat {index} $&irp $&ibp $&iflatp"',
            "destroy all",
        ]
    body = [
        "Xmirror vdd 0 ena enb pg vg vc nbias a d vref vptat v f konref_mirror",
        "* amplifier outputs as ideal sinks, outputs held",
        "Ipg pg 0 2u",
        "Ivg vg 0 2u",
        "Va a 0 0.7",
        "Vd d 0 0.75",
        "Vr vref 0 1.2",
        "Vp vptat 0 0.5",
        "Vv v 0 0.7",
        "Vf f 0 0.72",
        "* VG to VDD for the PTAT part alone",
        f"Rvgoff vg vdd {OPEN_RESISTANCE:g}",
        f".nodeset v(pg)={supply - 1.5:.6g} v(vg)={supply - 1.5:.6g} v(vc)={0.4 * supply - 0.8:.6g}",
    ]
    return deck("Konref mirror block run", header, netlist, ACTIVE_OPTIONS, supply, body, points)


def a1_deck(header, netlist, supply, bias, temperatures=TEMPERATURES):
    """A1 with its pair in the core and the core loop opened at PG; a servo on the tap finds A1's input.

    Closed through A1, the run is self-biased (A1's tail hangs on PG, which A1 drives), and its
    operating points ended in NaN or needed ngspice's transient fallback. Here an ideal sink
    holds PG where branch B carries its target, A1's output sits at PG's level on an ideal
    source, and a servo moves the tap until A1 sinks the master's current. V(A) - V(TAP) is then
    A1's offset in the running state. The servo's loop gain is only about 30, so the tap takes
    two fixed shifts, and a third point at the zero of the line through them gives the offset
    after a correction of nanovolts. The start-up is left out with KICK low, its released
    state, and VG is sunk at the VBE master's current, as the mirror run holds it.
    """
    points = []
    for index, temperature in enumerate(temperatures):
        points += [
            f"option temp={temperature:g}",
            f"alter vtarget dc = {bias['b'][index] * 1e6:.6g}",
            f"alter ivg dc = {bias['vg'][index]:.6g}",
            "* take two points at fixed shifts of the tap",
            "alter vshift dc = 0",
            "op",
            "let x = v(tap) - v(a)",
            "let e = i(vout) - i(vsink)",
            "set x1 = $&x",
            "set e1 = $&e",
            f"alter vshift dc = {TAP_STEP:g}",
            "op",
            "* shift the tap to where the line through them crosses zero, and take a third",
            "let slope = (i(vout) - i(vsink) - $e1) / (v(tap) - v(a) - $x1)",
            "let x3 = v(tap) - v(a) - (i(vout) - i(vsink)) / slope",
            "set slope = $&slope",
            "alter vshift dc = $&x3",
            "op",
            "let slope = $slope",
            "let correction = (i(vout) - i(vsink)) / slope",
            "let vos = (v(a) - v(tap) + correction) * 1000",
            "let ib = i(vsense)",
            f'echo "a1_point {index} $&vos $&ib $&slope $&correction"',
            "destroy all",
        ]
    body = [
        core_line(d="d"),
        "Vsense dm d 0",
        "* start-up released: KICK low",
        "Xea vdd 0 ena enb 0 pg tail1 da dt out konref_ea",
        "Xmirror vdd 0 ena enb pg vg vc nbias a dm vref vptat v f konref_mirror",
        *testmux_lines(),
        "* A2's output as an ideal sink",
        "Ivg vg 0 2u",
        "* PG servo: the master's sink grows with what branch B misses its target (in uA) by",
        "Vtarget target 0 2",
        "Vsink pg sink 0",
        f"Bpg sink 0 I = 1e-6 * v(target) + {PG_SERVO_GAIN:g} * (1e-6 * v(target) - i(vsense))",
        "* A1's output held at PG's level",
        "Eout held 0 pg 0 1",
        "Vout held out 0",
        "* tap servo: the tap rises with what A1 sinks beyond the master's current",
        "Vshift shift 0 0",
        f"Btap tap 0 V = v(a) + v(shift) + {SERVO_RESISTANCE:g} * (i(vout) - i(vsink))",
        f".nodeset v(vg)={supply - 1.5:.6g} v(vc)={0.4 * supply - 0.8:.6g} v(a)=0.7",
    ]
    return deck("Konref A1 block run", header, netlist, ACTIVE_OPTIONS, supply, body, points)


def a2_deck(header, netlist, supply, bias, temperatures=TEMPERATURES):
    """A2 forcing node V onto node A through the VBE copy and R2; PG sunk at its current."""
    points = []
    for index, temperature in enumerate(temperatures):
        points += [
            f"option temp={temperature:g}",
            f"alter ipg dc = {bias['pg'][index]:.6g}",
            "op",
            "let vos = (v(v) - v(a)) * 1000",
            "let kick = v(kick)",
            "let na = v(a)",
            f'echo "a2_point {index} $&vos $&na $&kick"',
            "destroy all",
        ]
    body = [
        core_line(tap="0", tail="0", drains="0 0"),
        "Xvi vdd 0 ena enb kicka pg a v vg konref_vi",
        *loaded_lines(tail="0"),
        "* A1's output as an ideal sink",
        "Ipg pg 0 2u",
        f".nodeset v(pg)={supply - 1.5:.6g} v(vg)={supply - 1.5:.6g} v(kick)=0 v(vc)={0.4 * supply - 0.8:.6g} v(a)=0.7 v(v)=0.7",
    ]
    return deck("Konref A2 block run", header, netlist, ACTIVE_OPTIONS, supply, body, [OP_SEARCH, *points])


def run(text, folder, name):
    """Write and run one deck in folder, and return what ngspice printed on stdout."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    # Keep ngspice's notes, on stderr, out of the printed rows, on stdout
    try:
        stdout, _ = readout.run_batch(deck, folder, os.path.join(folder, f"{name}.log"))
    except readout.ReadoutError as error:
        raise BlockError(f"{name}: {error}") from None
    return stdout


def parse_points(text, label, width, count):
    """Rows 'label index value...' printed once for each of count temperatures, as an array."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        if len(words) != width + 2 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise BlockError(f"{label}: garbled line {line.strip()!r}")
        index = int(words[1])
        if index in rows:
            raise BlockError(f"{label}: temperature {index} printed twice")
        rows[index] = [float(word) for word in words[2:]]
    missing = [index for index in range(count) if index not in rows]
    if missing or len(rows) != count:
        raise BlockError(f"{label}: no values at {len(missing)} temperatures")
    values = np.array([rows[index] for index in range(count)])
    if not np.all(np.isfinite(values)):
        raise BlockError(f"{label}: a value is not finite")
    return values


def read_table(path, columns, currents=CURRENTS):
    """One wrdata file: the forced current and a column for each vector."""
    if not os.path.isfile(path):
        raise BlockError(f"core: {path} was not written")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or len(lines[0]) != columns + 1:
        raise BlockError(f"core: {path} has no header of {columns} vectors")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"core: {path} holds a value that is not a number") from None
    if table.shape != (len(currents), columns + 1) or not np.allclose(table[:, 0], currents, rtol=1e-6):
        raise BlockError(f"core: {path} does not hold the {len(currents)} forced currents")
    if not np.all(np.isfinite(table)):
        raise BlockError(f"core: {path} holds a value that is not finite")
    return table[:, 1:]


def core_curves(folder, count):
    """The core run's curves, each (temperature, current) or (temperature, current, code)."""
    columns = 8 + design.CODES
    tables = np.array([read_table(os.path.join(folder, f"core_{index}.txt"), columns)
                       for index in range(count)])
    current = CURRENTS[None, :]
    a, d, b, tap, v, vref, vptat, i4 = (tables[:, :, column] for column in range(8))
    taps = tables[:, :, 8:]
    span = d - b
    if np.any(span <= 0):
        raise BlockError("core: V(D) is not above V(b); the forced current does not reach RT")
    fractions = (taps - b[:, :, None]) / span[:, :, None]

    # Take code 16 through the selector, as A1 sees it
    fractions[:, :, design.MID_CODE] = (tap - b) / span

    # Split node V's current between R4, into the held F, and R2
    i2 = PORT_GAINS["v"] * current - i4
    if np.any(i4 <= 0) or np.any(i2 <= 0):
        raise BlockError("core: node V's current does not split into R2 and R4; F is not held below node V")
    return {
        "vbe1": a,
        "vbe2": b,
        "rt": span / current,
        "fractions": fractions,
        "r2": v / i2,
        "r4": v / i4,
        "r3": vref / (PORT_GAINS["vref"] * current),
        "rp": vptat / (PORT_GAINS["vptat"] * current),
    }


def q3_curve(folder, count):
    """Q3's VBE over temperature and Q3_CURRENTS, from V(F) with node V held on it."""
    tables = np.array([read_table(os.path.join(folder, f"q3_{index}.txt"), 2, Q3_CURRENTS)
                       for index in range(count)])
    vbe3, node_v = tables[:, :, 0], tables[:, :, 1]
    if np.any(np.abs(node_v - vbe3) > 1e-6):
        raise BlockError("q3: node V did not follow F, so R4 took part of Q3's current")
    if np.any(np.diff(vbe3, axis=1) <= 0):
        raise BlockError("q3: V(F) does not rise with the forced current; Q3 is not a diode there")
    return vbe3


def run_core(header, netlist, supply, folder, temperatures=TEMPERATURES):
    """Run the core and Q3 and return their curves."""
    run(core_deck(header, netlist, supply, temperatures), folder, "core")
    curves = core_curves(folder, len(temperatures))
    run(q3_deck(header, netlist, supply, temperatures), folder, "q3")
    curves["vbe3"] = q3_curve(folder, len(temperatures))
    return curves


def run_mirror(header, netlist, supply, bias, folder, temperatures=TEMPERATURES):
    """Mirror gains over temperature: kp and kv (into VREF), kfp and kfv (into F), kpp (into Rp)
    and branch A over B."""
    text = run(mirror_deck(header, netlist, supply, bias, temperatures), folder, "mirror")
    ia, ib, iv, ir, ip, flat = parse_points(text, "mirror_point", 6, len(temperatures)).T
    ir_ptat, ib_ptat, flat_ptat = parse_points(text, "mirror_ptat", 3, len(temperatures)).T
    if np.any(ib <= 0) or np.any(iv <= 0):
        raise BlockError("mirror: a branch carries no current")
    # Check that the PTAT side held still while the VBE copies were turned off
    if np.any(np.abs(ib_ptat / ib - 1) > 1e-4):
        raise BlockError("mirror: branch B moved when the VBE copies were turned off")
    kp = ir_ptat / ib_ptat
    kfp = flat_ptat / ib_ptat
    return {
        "kp": kp,
        "kv": (ir - kp * ib) / iv,
        "kfp": kfp,
        "kfv": (flat - kfp * ib) / iv,
        "kpp": ip / ib,
        "rab": ia / ib,
    }


def run_a1(header, netlist, supply, bias, folder, temperatures=TEMPERATURES):
    """A1's offset over temperature, V(A) - V(TAP) in mV."""
    values = parse_points(run(a1_deck(header, netlist, supply, bias, temperatures), folder, "a1"), "a1_point", 4, len(temperatures))
    vos, ib, slope, correction = values.T
    miss = np.abs(ib - bias["b"])
    if np.any(miss > SERVO_TOLERANCE):
        raise BlockError(f"a1: branch B missed its target by up to {miss.max() * 1e9:.1f} nA; the PG servo is not in its range")
    if np.any(slope >= 0):
        raise BlockError("a1: A1's output current does not fall as the tap rises; A1 is not in its range")
    if np.any(np.abs(correction) > TAP_CORRECTION):
        raise BlockError(f"a1: the third point was corrected by up to {np.abs(correction).max() * 1e6:.2f} uV;"
                         " the line through the first two is not A1's")
    return vos * 1e-3


def run_a2(header, netlist, supply, bias, folder, temperatures=TEMPERATURES):
    """A2's offset over temperature, V(V) - V(A) in mV."""
    values = parse_points(run(a2_deck(header, netlist, supply, bias, temperatures), folder, "a2"), "a2_point", 3, len(temperatures))
    vos, node_a, kick = values.T
    if np.any(kick > readout.RELEASED_KICK):
        raise BlockError(f"a2: start-up not released (KICK up to {kick.max():.3f} V)")
    if np.any(node_a < readout.RUNNING_NODE_A) or np.any(np.abs(vos) > 20):
        raise BlockError(f"a2: node V does not follow node A (offset up to {np.abs(vos).max():.1f} mV)")
    return vos * 1e-3


def first_bias(core, temperatures):
    """Node voltages and currents of the running reference, from the core run and ideal gains.

    The mirror and amplifier runs hold their outputs here; their ratios and offsets move these
    by well under a percent, which changes the ratios themselves by far less.
    """
    from konref import model

    count = len(temperatures)
    gains = {"kp": np.full(count, float(design.KP)), "kv": np.full(count, float(design.KV)),
             "kfp": np.full(count, KFP), "kfv": np.full(count, KFV),
             "kpp": np.ones(count), "rab": np.ones(count), "vos1": np.zeros(count), "vos2": np.zeros(count)}
    ideal = model.Parameters(temperatures, CURRENTS, PORT_GAINS, core, core["fractions"], gains, Q3_CURRENTS)
    states = [model.solve(ideal, t, design.MID_CODE) for t in range(count)]
    iptat = np.array([state["iptat"][0] for state in states])
    vbe2 = np.array([ideal.vbe("vbe2", t, iptat[t]) for t in range(count)])
    rt = np.array([ideal.resistor("rt", t, iptat[t]) for t in range(count)])
    return {
        "b": iptat,
        "pg": iptat,
        "vg": np.array([state["ipv"][0] for state in states]),
        "f": np.array([state["vbe3"][0] for state in states]),
        "a": np.array([state["vbe1"][0] for state in states]),
        "d": vbe2 + rt * iptat,
        "vref": np.array([state["vref"][0] for state in states]),
        "vptat": np.array([state["vptat"][0] for state in states]),
        "v": np.array([state["v"][0] for state in states]),
    }


def parameters(header, netlist, supply, folder, temperatures=TEMPERATURES, core=None, progress=print):
    """Run every block at one corner and supply and return the model's parameters.

    The core run does not depend on the supply's level, so a core run may be passed in.
    """
    from konref import model

    if core is None:
        progress(f"model: core and Q3 runs (pnps, resistors, divider) at {len(temperatures)} temperatures")
        core = run_core(header, netlist, supply, os.path.join(folder, "core"), temperatures)
    bias = first_bias(core, temperatures)
    progress(f"model: mirror, A1 and A2 runs at {supply:g} V")
    gains = run_mirror(header, netlist, supply, bias, os.path.join(folder, "mirror"), temperatures)
    gains["vos1"] = run_a1(header, netlist, supply, bias, os.path.join(folder, "a1"), temperatures)
    gains["vos2"] = run_a2(header, netlist, supply, bias, os.path.join(folder, "a2"), temperatures)
    return model.Parameters(temperatures, CURRENTS, PORT_GAINS, core, core["fractions"], gains, Q3_CURRENTS), core
