"""Konref core layout."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
OUTPUT = ROOT / "build" / "gds" / "konref_core.gds"
CORE_NETLIST = ROOT / "circuit" / "konref_core.spice"
DIVIDER_NETLIST = ROOT / "circuit" / "konref_divider.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_GDS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# A1 input pair: units a side and unit size in um; keep equal to circuit/konref_core.spice
PAIR_UNITS = 8
PAIR_WIDTH = 20.0
PAIR_LENGTH = 15.0

# Power-down NMOS size in um
PULLDOWN_WIDTH = 0.42
PULLDOWN_LENGTH = 1.0

# GDS layers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "rpm": (86, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

GRID = 0.005

# Wire widths and pitches
WIRE = 0.32
TRACK_PITCH = 0.7

# Resistor array pitch: 1.41 um strips with the generator's 0.48 um poly gap
STRIP_PITCH = 1.89
STRIP_WIDTH = 1.41
ARRAY_DUMMIES = 2


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """Top cell with helpers for rectangles, contacts and labels, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.label_index = {name: layout.layer(*pair) for name, pair in LABELS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        """Draw a rectangle given two corners."""
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        """Draw a square centred on a point."""
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def wire(self, layer, x1, y1, x2, y2, width=WIRE):
        """Draw a straight horizontal or vertical wire between two centre points."""
        half = width / 2
        if abs(y1 - y2) < 1e-6:
            self.rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif abs(x1 - x2) < 1e-6:
            self.rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError(f"wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")

    def via1(self, x, y):
        """Place a met1 to met2 via with its pads."""
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, WIRE)
        self.square("met2", x, y, WIRE)

    def via2(self, x, y):
        """Place a met2 to met3 via with its pads."""
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.4)
        self.square("met3", x, y, 0.4)

    def mcon(self, x, y):
        """Place an li to met1 contact with its pads."""
        self.square("mcon", x, y, 0.17)
        self.square("li", x, y, 0.33)
        self.square("met1", x, y, 0.35)

    def label(self, layer, x, y, text):
        """Put a port label on metal."""
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def place(self, child, x, y):
        """Place a child cell with its origin at x, y."""
        trans = db.DTrans(db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))


def boxes(layout, cell, layer):
    """Merged boxes of one layer of a cell, in um, sorted by y then x."""
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.bottom, box.left))


# Read the resistor segments from the schematics


def resistor_lengths(path, pattern):
    """Map instance name to length for res_high_po lines whose name matches pattern."""
    lengths = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\S+) (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po w=(\S+) l=(\S+)", line)
        if match and re.match(pattern, match.group(1), re.IGNORECASE):
            if abs(float(match.group(5)) - STRIP_WIDTH) > 1e-6:
                raise ValueError(f"{match.group(1)} is not {STRIP_WIDTH} um wide")
            lengths[match.group(1)] = float(match.group(6))
    return lengths


def segments():
    """Segment lengths of each resistor kind of the unit row, the divider's steps and the unit, from the schematics.

    The kinds are RT, R2, R3 and RP from the core and DB and DT, the divider's parts below tap 31
    and above tap 0. Segments that differ from the unit go to the middle of their kind's list.
    """
    core = resistor_lengths(CORE_NETLIST, r"X(RT|R2|R3|RP)_")
    divider = resistor_lengths(DIVIDER_NETLIST, r"x(bottom|step|top)")
    kinds = {}
    for name, length in core.items():
        kinds.setdefault(name.split("_")[0].upper()[1:], []).append(length)
    kinds["DB"] = [length for name, length in divider.items() if name.startswith("xbottom")]
    kinds["DT"] = [length for name, length in divider.items() if name.startswith("xtop")]

    # Take the unit as the commonest length, which the divider's bottom parts must share
    every = [length for lengths in kinds.values() for length in lengths]
    unit = max(set(every), key=every.count)
    if set(kinds["DB"]) != {unit}:
        raise ValueError("the divider's bottom parts must be unit segments")
    for kind, lengths in kinds.items():
        whole = [length for length in lengths if length == unit]
        other = [length for length in lengths if length != unit]
        kinds[kind] = whole[: len(whole) // 2] + other + whole[len(whole) // 2:]
    steps = [divider[f"xstep{code}"] for code in range(31)]
    return kinds, steps, unit


# Make the device cells with Magic


def device_script(requests):
    """Tcl that generates each requested device and writes it to its own GDS file."""
    lines = []
    for name, generator, parameters in requests:
        lines += [
            f"load {name}_raw -silent",
            "box 0 0 0 0",
            f"magic::gencell sky130::{generator} device {parameters}",
            "select top cell",
            f"flatten {name}",
            f"load {name}",
            f"gds write {BUILD / (name + '.gds')}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def make_devices(requests):
    """Run Magic once over all requests; return the GDS paths."""
    BUILD.mkdir(parents=True, exist_ok=True)
    script = BUILD / "devices.tcl"
    script.write_text(device_script(requests))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]
    print("making", len(requests), "device cells with Magic")
    result = subprocess.run(command, cwd=BUILD, capture_output=True, text=True)
    (BUILD / "devices.log").write_text(result.stdout + result.stderr)
    paths = [BUILD / f"{name}.gds" for name, _, _ in requests]
    missing = [str(path) for path in paths if not path.is_file()]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"Magic failed (see {BUILD / 'devices.log'}); missing {missing}")
    return paths


def resistor_name(length):
    """Cell name of a res_high_po strip of one length."""
    return f"konref_res_{round(length * 100)}"


# Blocks


class Strip:
    """One placed res_high_po strip: centre x and the m1 boxes of its heads."""

    def __init__(self, x, bottom_head, top_head):
        self.x = x
        self.bottom_head = bottom_head
        self.top_head = top_head


def place_strip(drawing, cell, x, y):
    """Place a resistor strip with its poly's lower left at x, y."""
    heads = boxes(drawing.layout, cell, "met1")
    poly = boxes(drawing.layout, cell, "poly")[0]
    drawing.place(cell, x - poly.left, y - poly.bottom)
    shift = db.DVector(x - poly.left, y - poly.bottom)
    return Strip(x + STRIP_WIDTH / 2, heads[0].moved(shift), heads[-1].moved(shift))


def cover(drawing, layer, boxes_list, margin):
    """Cover a group of boxes with one rectangle of a layer, grown by margin."""
    left = min(box.left for box in boxes_list) - margin
    right = max(box.right for box in boxes_list) + margin
    bottom = min(box.bottom for box in boxes_list) - margin
    top = max(box.top for box in boxes_list) + margin
    drawing.rect(layer, left, bottom, right, top)


def interleave(counts, order):
    """Spread each kind's units evenly along one row; return the kinds in row order."""
    total = sum(counts.values())
    keyed = []
    for rank, kind in enumerate(order):
        for unit in range(counts[kind]):
            keyed.append(((unit + 0.5) / counts[kind] * total, rank, kind))
    return [kind for _, _, kind in sorted(keyed)]


def tap_ring(drawing, left, bottom, right, top, kind, width=0.5):
    """Draw a tap ring (kind "n" or "p") whose outer edge is the given box; return its li boxes."""
    implant = "nsdm" if kind == "n" else "psdm"
    sides = [
        (left, bottom, right, bottom + width),
        (left, top - width, right, top),
        (left, bottom, left + width, top),
        (right - width, bottom, right, top),
    ]
    for x1, y1, x2, y2 in sides:
        drawing.rect("tap", x1, y1, x2, y2)
        drawing.rect("li", x1, y1, x2, y2)
        drawing.rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)

    # Contact the ring every 0.6 um, clear of the corners
    middle = width / 2
    for y in (bottom + middle, top - middle):
        x = left + 0.6
        while x < right - 0.6:
            drawing.square("licon", x, y, 0.17)
            x += 0.6
    for x in (left + middle, right - middle):
        y = bottom + 0.6
        while y < top - 0.6:
            drawing.square("licon", x, y, 0.17)
            y += 0.6
    return sides


def tap_strip(drawing, left, right, y, kind, width=0.5):
    """Draw a contacted tap strip (kind "n" or "p") centred on height y between two x."""
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.rect("tap", left, y - width / 2, right, y + width / 2)
    drawing.rect("li", left, y - width / 2, right, y + width / 2)
    drawing.rect(implant, left - 0.125, y - width / 2 - 0.125, right + 0.125, y + width / 2 + 0.125)

    # Contact the strip every 0.6 um
    x = left + 0.6
    while x < right - 0.6:
        drawing.square("licon", x, y, 0.17)
        x += 0.6


def draw_pnp_array(drawing, pnp, x0, y0):
    """Draw the 5x5 pnp array; return the centres of Q1's pad, a Q2 pad and a dummy pad."""
    pitch = 6.44
    size = 6.7
    pad = 3.05
    centre = size / 2

    # Place the 25 units with their collector rings abutting
    for column in range(5):
        for row in range(5):
            drawing.place(pnp, x0 + column * pitch, y0 + row * pitch)

    # Short each unit's base ring to its collector ring in li (both are VSS)
    for column in range(5):
        for row in range(5):
            x = x0 + column * pitch
            y = y0 + row * pitch
            drawing.rect("li", x + 0.13, y + 0.13, x + size - 0.13, y + 1.305)
            drawing.rect("li", x + 0.13, y + size - 1.305, x + size - 0.13, y + size - 0.13)
            drawing.rect("li", x + 0.13, y + 0.13, x + 1.305, y + size - 0.13)
            drawing.rect("li", x + size - 1.305, y + 0.13, x + size - 0.13, y + size - 0.13)

    def pad_centre(column, row):
        return x0 + column * pitch + centre, y0 + row * pitch + centre

    # Join Q2's eight emitters in a met1 ring around Q1
    for low, high in [((1, 1), (3, 1)), ((1, 3), (3, 3)), ((1, 1), (1, 3)), ((3, 1), (3, 3))]:
        xa, ya = pad_centre(*low)
        xb, yb = pad_centre(*high)
        drawing.wire("met1", xa, ya, xb, yb, width=1.0)

    # Tie the dummy ring's emitters to the collectors with a met1 frame
    for low, high in [((0, 0), (4, 0)), ((0, 4), (4, 4)), ((0, 0), (0, 4)), ((4, 0), (4, 4))]:
        xa, ya = pad_centre(*low)
        xb, yb = pad_centre(*high)
        drawing.wire("met1", xa, ya, xb, yb, width=pad)

    # Contact the li rings under the frame between the dummy pads
    def contact_grid(x_start, x_stop, y_start, y_stop):
        """Place mcons on a 0.5 um grid from the starts up to the stops."""
        y = y_start
        while y < y_stop:
            x = x_start
            while x < x_stop:
                drawing.mcon(x, y)
                x += 0.5
            y += 0.5

    gap_low = size - 1.305 + 0.2
    gap_high = pitch + 1.305 - 0.2
    for step in range(4):
        for offset in (0.0, 4 * pitch):
            # Along the left and right columns
            contact_grid(x0 + offset + centre - pad / 2 + 0.25, x0 + offset + centre + pad / 2 - 0.2,
                         y0 + step * pitch + gap_low, y0 + step * pitch + gap_high)
            # Along the bottom and top rows
            contact_grid(x0 + step * pitch + gap_low, x0 + step * pitch + gap_high,
                         y0 + offset + centre - pad / 2 + 0.25, y0 + offset + centre + pad / 2 - 0.2)
    return pad_centre(2, 2), pad_centre(3, 2), pad_centre(4, 4)


def draw_resistor_row(drawing, cells, segments_by_kind, unit, x0, y0):
    """Draw the interdigitated unit row; return the exit points of its nets.

    Each kind is a series chain that snakes through its strips: link k joins strip k to k + 1
    at the top when k is even and at the bottom when it is odd, on the kind's own met2 track.
    The first strip's bottom head leaves to the left, the last strip's free head to the right.
    """
    order = ["R2", "RP", "R3", "RT", "DB", "DT"]
    kinds = interleave({kind: len(segments_by_kind[kind]) for kind in order}, order)
    kinds = ["dummy"] * ARRAY_DUMMIES + kinds + ["dummy"] * ARRAY_DUMMIES

    # Place the strips, each kind's segments in its own order
    strips = []
    taken = {kind: 0 for kind in order}
    for index, kind in enumerate(kinds):
        if kind == "dummy":
            length = unit
        else:
            length = segments_by_kind[kind][taken[kind]]
            taken[kind] += 1
        strips.append(place_strip(drawing, cells[length], x0 + index * STRIP_PITCH, y0))
    cover(drawing, "rpm", [strip.bottom_head for strip in strips] + [strip.top_head for strip in strips], 0.3)
    cover(drawing, "psdm", [strip.bottom_head for strip in strips] + [strip.top_head for strip in strips], 0.21)
    head_top = max(strip.top_head.top for strip in strips)

    # Track heights, one a kind on each side
    bottom_track = {kind: y0 - 1.3 - rank * TRACK_PITCH for rank, kind in enumerate(order)}
    top_track = {kind: head_top + 1.3 + rank * TRACK_PITCH for rank, kind in enumerate(order)}

    def stub(strip, side, y):
        """Run a met1 stub from a head to a track height and drop a via."""
        if side == "bottom":
            drawing.wire("met1", strip.x, strip.bottom_head.bottom + 0.2, strip.x, y)
        else:
            drawing.wire("met1", strip.x, strip.top_head.top - 0.2, strip.x, y)
        drawing.via1(strip.x, y)

    # Exit columns beside the row
    left = x0 - 1.5
    right = x0 + (len(kinds) - 1) * STRIP_PITCH + STRIP_WIDTH + 1.5
    exits = {
        "left": {"VSS": left, "B": left - 1.0, "TAP0": left - 2.0},
        "right": {"VSS": right, "TAP31": right + 1.0, "D": right + 2.0, "V": right + 3.0, "VREF": right + 4.0, "VPTAT": right + 5.0},
    }
    first_net = {"R2": "VSS", "RP": "VSS", "R3": "VSS", "RT": "B", "DB": "B", "DT": "TAP0"}
    last_net = {"R2": "V", "RP": "VPTAT", "R3": "VREF", "RT": "D", "DB": "TAP31", "DT": "D"}
    reach = {}

    # Wire each kind's chain
    for kind in order:
        own = [strip for strip, name in zip(strips, kinds) if name == kind]
        for link in range(len(own) - 1):
            side = "top" if link % 2 == 0 else "bottom"
            y = top_track[kind] if side == "top" else bottom_track[kind]
            stub(own[link], side, y)
            stub(own[link + 1], side, y)
            drawing.wire("met2", own[link].x, y, own[link + 1].x, y)

        # Take the first head to the left
        y = bottom_track[kind]
        stub(own[0], "bottom", y)
        x = exits["left"][first_net[kind]]
        drawing.wire("met2", x, y, own[0].x, y)
        drawing.via1(x, y)
        reach.setdefault(("left", first_net[kind]), []).append(y)

        # Take the last free head to the right
        side = "bottom" if len(own) % 2 == 0 else "top"
        y = bottom_track[kind] if side == "bottom" else top_track[kind]
        stub(own[-1], side, y)
        x = exits["right"][last_net[kind]]
        drawing.wire("met2", own[-1].x, y, x, y)
        drawing.via1(x, y)
        reach.setdefault(("right", last_net[kind]), []).append(y)

    # Tie the dummies' heads to the VSS columns at both ends
    dummies = [strip for strip, name in zip(strips, kinds) if name == "dummy"]
    for group, x in ((dummies[:ARRAY_DUMMIES], left), (dummies[ARRAY_DUMMIES:], right)):
        for head in ("bottom_head", "top_head"):
            boxes_list = [getattr(strip, head) for strip in group]
            low = min(box.bottom for box in boxes_list)
            high = max(box.top for box in boxes_list)
            x_low = min(min(box.left for box in boxes_list), x)
            x_high = max(max(box.right for box in boxes_list), x)
            drawing.rect("met1", x_low, low, x_high, high)
        reach.setdefault(("left" if x == left else "right", "VSS"), []).extend([y0 + 1.0, head_top - 1.0])
    return exits, reach, head_top


def draw_step_row(drawing, cells, steps, dummy_length, x0, y0):
    """Draw the divider's graded steps in one row, code 0 at the left; return the strips.

    Neighbouring strips are joined head to head in met1; the node between step k - 1 and
    step k is TAPk, labelled on its bridge.
    """
    lengths = [dummy_length] + list(steps) + [dummy_length]
    strips = [place_strip(drawing, cells[length], x0 + index * STRIP_PITCH, y0) for index, length in enumerate(lengths)]
    cover(drawing, "rpm", [strip.bottom_head for strip in strips] + [strip.top_head for strip in strips], 0.3)
    cover(drawing, "psdm", [strip.bottom_head for strip in strips] + [strip.top_head for strip in strips], 0.21)
    active = strips[1:-1]

    # Bridge step k to step k + 1 at the top for even k, at the bottom for odd k
    for code in range(len(active) - 1):
        low, high = active[code], active[code + 1]
        if code % 2 == 0:
            left_head, right_head = low.top_head, high.top_head
        else:
            left_head, right_head = low.bottom_head, high.bottom_head
        bottom = max(left_head.bottom, right_head.bottom)
        top = min(left_head.top, right_head.top)
        drawing.rect("met1", left_head.left, bottom, right_head.right, top)
        drawing.label("met1", (left_head.right + right_head.left) / 2, (bottom + top) / 2, f"TAP{code + 1}")
    return strips


def unit_parts(layout, cell):
    """Met1 boxes of a one-finger MOS: its gate strip and its left and right source-drain strips."""
    found = boxes(layout, cell, "met1")
    gate = max(found, key=lambda box: box.width())
    left, right = sorted((box for box in found if box is not gate), key=lambda box: box.left)
    return gate, left, right


def pair_rows(units):
    """Unit order of the pair's two rows, A and T for the two gates, with a dummy D at each end."""
    first = ["A" if index % 4 in (0, 3) else "T" for index in range(units)]
    second = ["T" if name == "A" else "A" for name in first]
    return [["D"] + first + ["D"], ["D"] + second + ["D"]]


def draw_pair(drawing, cell, x0, y0):
    """Draw A1's input pair with gates on top of each row; return its outer box and net columns.

    Below each row run met2 tracks for TAIL1, DA and DT, above it tracks for A and TAP. Columns
    of met1 at the sides join the rows: A and TAIL1 on the left, TAP, DA and DT on the right.
    """
    layout = drawing.layout
    gate, source, drain = unit_parts(layout, cell)
    nwell = boxes(layout, cell, "nwell")[0]

    # Leave 0.96 um between the units' diffusions, so that the pair fits beside the step row
    pitch = nwell.width() + 0.6
    rows = pair_rows(PAIR_UNITS)
    row_pitch = nwell.height() + 5.0
    width = (len(rows[0]) - 1) * pitch + nwell.width()
    columns = {"A": x0 - 3.0, "TAIL1": x0 - 2.0, "TAP": x0 + width + 2.0, "DA": x0 + width + 3.0, "DT": x0 + width + 4.0}
    drain_net = {"A": "DA", "T": "DT", "D": "TAIL1"}
    gate_net = {"A": "A", "T": "TAP"}
    reach = {}

    for row, names in enumerate(rows):
        y = y0 - row * row_pitch
        tracks = {
            "TAIL1": y + source.bottom - 0.8,
            "DA": y + source.bottom - 0.8 - TRACK_PITCH,
            "DT": y + source.bottom - 0.8 - 2 * TRACK_PITCH,
            "A": y + gate.top + 0.8,
            "TAP": y + gate.top + 0.8 + TRACK_PITCH,
        }
        spans = {net: [columns[net]] for net in tracks}
        for index, name in enumerate(names):
            x = x0 + index * pitch
            drawing.place(cell, x - nwell.left, y - nwell.bottom)
            shift = db.DVector(x - nwell.left, y - nwell.bottom)
            unit_gate, unit_source, unit_drain = gate.moved(shift), source.moved(shift), drain.moved(shift)

            # Run the source and drain down to their tracks
            for box, net in ((unit_source, "TAIL1"), (unit_drain, drain_net[name])):
                centre = box.center().x
                drawing.wire("met1", centre, box.bottom + 0.2, centre, tracks[net])
                drawing.via1(centre, tracks[net])
                spans[net].append(centre)

            # Run the gate up to its track, or tie a dummy's gate to its source and drain
            if name == "D":
                drawing.rect("met1", unit_source.left, unit_source.top - 0.2, unit_gate.left + 0.3, unit_gate.top)
                drawing.rect("met1", unit_gate.right - 0.3, unit_drain.top - 0.2, unit_drain.right, unit_gate.top)
            else:
                net = gate_net[name]
                centre = unit_gate.center().x
                drawing.wire("met1", centre, unit_gate.top - 0.1, centre, tracks[net])
                drawing.via1(centre, tracks[net])
                spans[net].append(centre)

        # Draw the tracks out to their columns
        for net, y_track in tracks.items():
            drawing.wire("met2", min(spans[net]), y_track, max(spans[net]), y_track)
            drawing.via1(columns[net], y_track)
            reach.setdefault(net, []).append(y_track)

    # Join the rows in the side columns
    for net, heights in reach.items():
        drawing.wire("met1", columns[net], min(heights), columns[net], max(heights))

    # Box of everything drawn so far, with room for the columns
    top = y0 + gate.top + 0.8 + TRACK_PITCH + 1.0
    bottom = y0 - (len(rows) - 1) * row_pitch + source.bottom - 0.8 - 2 * TRACK_PITCH - 1.0
    left = columns["A"] - 1.0
    right = columns["DT"] + 1.0

    # Surround the pair with its n-well tap ring (TAIL1), the n-well and the substrate ring (VSS)
    ring = (left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)
    tap_ring(drawing, *ring, "n")

    # Run an n+ tap across the gap between the rows: 20 um units put the rows' middles beyond
    # the 15 um that latch-up rule LU.3 allows from p+ diffusion to the ring alone
    lower_gate_track = y0 - row_pitch + gate.top + 0.8 + TRACK_PITCH
    upper_drain_track = y0 + source.bottom - 0.8 - 2 * TRACK_PITCH
    tap_strip(drawing, ring[0], ring[2], (lower_gate_track + upper_drain_track) / 2, "n")
    well = (ring[0] - 0.6, ring[1] - 0.6, ring[2] + 0.6, ring[3] + 0.6)
    drawing.rect("nwell", *well)
    drawing.rect("hvi", *well)
    outer = (well[0] - 1.5, well[1] - 1.5, well[2] + 1.5, well[3] + 1.5)
    tap_ring(drawing, *outer, "p")

    # Tie the n-well ring to TAIL1 at the bottom
    x = columns["TAIL1"]
    drawing.wire("met1", x, min(reach["TAIL1"]), x, ring[1] + 0.25)
    drawing.mcon(x, ring[1] + 0.25)
    return outer, columns, reach


def draw_pulldowns(drawing, cell, x0, y0, drains):
    """Draw the power-down NMOS in a row, gates joined at the bottom; return drain and source points."""
    layout = drawing.layout
    gate, source, drain = unit_parts(layout, cell)
    pitch = 4.0
    points = {}
    sources = []
    for index, net in enumerate(drains):
        x = x0 + index * pitch
        drawing.place(cell, x, y0)
        shift = db.DVector(x, y0)
        points[net] = drain.moved(shift)
        sources.append(source.moved(shift))

    # Join the gates
    first = gate.moved(db.DVector(x0, y0))
    last = gate.moved(db.DVector(x0 + (len(drains) - 1) * pitch, y0))
    drawing.rect("met1", first.left - 2.0, first.bottom, last.right, first.top)
    enb = (first.left - 1.8, first.center().y)
    return points, sources, enb


def copy_cell(layout, path, name):
    """Copy one cell and its children from a GDS file into layout."""
    source = db.Layout()
    source.read(str(path))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def stack(drawing, x, y):
    """Place a met1 to met3 via stack."""
    drawing.via1(x, y)
    drawing.via2(x, y)


def main():
    segments_by_kind, steps, unit = segments()
    counts = {kind: len(lengths) for kind, lengths in segments_by_kind.items()}
    print(f"unit segment {unit} um; segments {counts}; {len(steps)} steps")

    # Make the device cells
    lengths = sorted({length for kind in segments_by_kind.values() for length in kind} | set(steps))
    requests = [
        (resistor_name(length), "sky130_fd_pr__res_high_po_1p41", f"l {length} guard 0 nx 1 m 1")
        for length in lengths
    ]
    requests.append(("konref_pair_unit", "sky130_fd_pr__pfet_g5v0d10v5",
                     f"w {PAIR_WIDTH} l {PAIR_LENGTH} nf 1 guard 0 topc 1 botc 0"))
    requests.append(("konref_pulldown", "sky130_fd_pr__nfet_g5v0d10v5",
                     f"w {PULLDOWN_WIDTH} l {PULLDOWN_LENGTH} nf 1 guard 0 topc 0 botc 1"))
    paths = make_devices(requests)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("konref_core")
    drawing = Drawing(layout, top)
    cells = {length: copy_cell(layout, path, resistor_name(length)) for length, path in zip(lengths, paths)}
    pair_cell = copy_cell(layout, paths[-2], "konref_pair_unit")
    pulldown_cell = copy_cell(layout, paths[-1], "konref_pulldown")
    pnp = copy_cell(layout, KIT_GDS, PNP_CELL)

    # Place the blocks
    print("drawing the pnp array")
    q1, q2, dummy = draw_pnp_array(drawing, pnp, 0.0, 75.0)
    print("drawing the resistor rows")
    exits, reach, head_top = draw_resistor_row(drawing, cells, segments_by_kind, unit, 41.0, 72.0)
    step_strips = draw_step_row(drawing, cells, steps, min(steps), 41.0, 50.0)
    print("drawing A1's pair")
    pair_box, pair_columns, pair_reach = draw_pair(drawing, pair_cell, 111.0, 40.65)
    print("drawing the power-down NMOS")
    pulldowns = ["D", "V", "VREF", "VPTAT", "A"]
    nmos_x = exits["right"]["VPTAT"] + 6.0
    drains, sources, enb = draw_pulldowns(drawing, pulldown_cell, nmos_x, 40.0, pulldowns)

    # Heights of the shared lines; the rail runs below the pair
    rail = 7.5
    a_line = 65.5
    tap31_line = 64.5
    nmos_vss = 42.0
    jogs = {net: 43.0 + rank * TRACK_PITCH for rank, net in enumerate(pulldowns)}

    # Join the resistor row's exits into columns
    for (side, net), heights in reach.items():
        x = exits[side][net]
        low, high = min(heights), max(heights)
        if side == "right" and net in ("D", "V", "VREF", "VPTAT"):
            low = jogs[net]
        if side == "right" and net == "VSS":
            low = nmos_vss
        if side == "right" and net == "TAP31":
            low = tap31_line
        if side == "left" and net == "TAP0":
            low = 48.5
        drawing.wire("met1", x, low, x, high)

    # Run Q2's emitters to the B column and Q1's emitter down to the A line
    x_b = exits["left"]["B"]
    drawing.via1(*q2)
    drawing.wire("met2", q2[0], q2[1], x_b, q2[1])
    drawing.via1(x_b, q2[1])
    drawing.wire("met1", x_b, min(reach[("left", "B")]), x_b, q2[1])
    for offset_x in (-0.8, 0.0, 0.8):
        for offset_y in (-0.8, 0.0, 0.8):
            drawing.via1(q1[0] + offset_x, q1[1] + offset_y)
    drawing.wire("met2", q1[0], q1[1], q1[0], a_line)
    drawing.via2(q1[0], a_line)

    # Tie the pnp frame to the left VSS column
    x_vss = exits["left"]["VSS"]
    drawing.via1(dummy[0], dummy[1])
    drawing.wire("met2", dummy[0], dummy[1], x_vss, dummy[1])
    drawing.via1(x_vss, dummy[1])

    # Feed the divider's step row: TAP0 from the left, TAP31 from the right
    first_step, last_step = step_strips[1], step_strips[-2]
    drawing.wire("met1", first_step.x, first_step.bottom_head.bottom + 0.2, first_step.x, 48.5)
    drawing.wire("met1", exits["left"]["TAP0"], 48.5, first_step.x, 48.5)
    x_tap31 = exits["right"]["TAP31"]
    stack(drawing, x_tap31, tap31_line)
    drawing.wire("met3", last_step.x, tap31_line, x_tap31, tap31_line)
    stack(drawing, last_step.x, tap31_line)
    drawing.wire("met1", last_step.x, last_step.top_head.top - 0.2, last_step.x, tap31_line)

    # Tie the step row's dummies to VSS
    x_vss_left = exits["left"]["VSS"]
    left_dummy, right_dummy = step_strips[0], step_strips[-1]
    for head in (left_dummy.bottom_head, left_dummy.top_head):
        drawing.rect("met1", x_vss_left, head.bottom, head.right, head.top)
    drawing.wire("met1", x_vss_left, left_dummy.bottom_head.center().y, x_vss_left, min(reach[("left", "VSS")]))
    x_right_dummy = right_dummy.bottom_head.right + 0.6
    for head in (right_dummy.bottom_head, right_dummy.top_head):
        drawing.rect("met1", head.left, head.bottom, x_right_dummy + 0.16, head.top)
    drawing.wire("met1", x_right_dummy, right_dummy.top_head.center().y, x_right_dummy, rail)
    drawing.via1(x_right_dummy, rail)

    # Run the A line to the pair and the A pull-down
    x_pair_a = pair_columns["A"]
    a_end = drains["A"].center().x
    drawing.wire("met3", q1[0], a_line, a_end, a_line)
    drawing.via2(x_pair_a, a_line)
    drawing.wire("met2", x_pair_a, a_line, x_pair_a, max(pair_reach["A"]))
    drawing.via2(a_end, a_line)
    drawing.wire("met2", a_end, a_line, a_end, jogs["A"])

    # Jog each pull-down drain over to its column
    for net in pulldowns:
        box = drains[net]
        x = box.center().x
        drawing.wire("met1", x, box.top - 0.1, x, jogs[net])
        drawing.via1(x, jogs[net])
        if net != "A":
            column = exits["right"][net]
            drawing.wire("met2", column, jogs[net], x, jogs[net])
            drawing.via1(column, jogs[net])

    # Tie the pull-down sources to their VSS line
    for box in sources:
        x = box.center().x
        drawing.wire("met1", x, box.top - 0.1, x, nmos_vss)
        drawing.via1(x, nmos_vss)
    x_right_vss = exits["right"]["VSS"]
    x_nmos_end = sources[-1].center().x + 3.0
    drawing.wire("met2", x_right_vss, nmos_vss, x_nmos_end, nmos_vss)
    drawing.via1(x_right_vss, nmos_vss)

    # Give the pull-downs a substrate tap strip, tied to VSS at the row's end
    tap_left, tap_right = nmos_x - 2.5, x_nmos_end + 0.5
    tap_y = 40.0 - 1.5
    drawing.rect("tap", tap_left, tap_y - 0.25, tap_right, tap_y + 0.25)
    drawing.rect("psdm", tap_left - 0.125, tap_y - 0.375, tap_right + 0.125, tap_y + 0.375)
    drawing.rect("li", tap_left, tap_y - 0.25, tap_right, tap_y + 0.25)
    x = tap_left + 0.4
    while x < tap_right - 0.3:
        drawing.square("licon", x, tap_y, 0.17)
        x += 0.6
    drawing.mcon(x_nmos_end, tap_y)
    drawing.wire("met1", x_nmos_end, tap_y, x_nmos_end, nmos_vss)
    drawing.via1(x_nmos_end, nmos_vss)
    drawing.wire("met2", x_nmos_end, nmos_vss, x_nmos_end, rail)

    # Draw the VSS rail and tie the pnp frame and the pair's substrate ring to it
    frame_x = dummy[0] - 4 * 6.44
    drawing.wire("met2", frame_x, rail, x_nmos_end, rail, width=1.0)
    drawing.wire("met1", frame_x, 75.0 + 3.35, frame_x, rail)
    drawing.via1(frame_x, rail)
    ring_x = pair_box[0] + 0.25
    ring_y = pair_box[1] + 0.25
    drawing.mcon(ring_x, ring_y)
    drawing.wire("met1", ring_x, ring_y, ring_x, rail)
    drawing.via1(ring_x, rail)

    # Label every port on metal
    print("labelling the ports")
    drawing.label("met2", frame_x + 5.0, rail, "VSS")
    drawing.label("met1", enb[0], enb[1], "ENB")
    drawing.label("met3", q1[0] + 5.0, a_line, "A")
    for net in ("D", "V", "VREF", "VPTAT", "TAP31"):
        drawing.label("met1", exits["right"][net], tap31_line + 1.0 if net != "TAP31" else tap31_line + 0.6, net)
    drawing.label("met1", exits["left"]["TAP0"], 55.0, "TAP0")
    for net in ("TAP", "TAIL1", "DA", "DT"):
        drawing.label("met1", pair_columns[net], sum(pair_reach[net]) / 2, net)
    vdd_x = exits["right"]["VPTAT"] + 3.0
    drawing.rect("met1", vdd_x - 0.5, head_top - 1.0, vdd_x + 0.5, head_top)
    drawing.label("met1", vdd_x, head_top - 0.5, "VDD")

    # Write the GDS
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    sys.exit(main())
