"""Konref core layout."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import metal  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
OUTPUT = ROOT / "build" / "gds" / "konref_core.gds"
CORE_NETLIST = ROOT / "circuit" / "konref_core.spice"
DIVIDER_NETLIST = ROOT / "circuit" / "konref_divider.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_GDS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# A1 input pair: rows of units; the units a side and their size come from the netlist
PAIR_ROWS = 4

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

# Cut arrays: cut size, spacing and the metal's enclosure on every side
CUTS = {"via1": (0.15, 0.17, 0.085), "via2": (0.2, 0.2, 0.085)}

# Resistor array pitch: 1.41 um strips with the generator's 0.48 um poly gap
STRIP_PITCH = 1.89
STRIP_WIDTH = 1.41
ARRAY_DUMMIES = 2

# Resistor wiring: stubs as wide as the heads, wide exit columns, tracks apart by more than met2.2
STUB_WIDTH = 1.31
COLUMN_WIDTH = 1.5
COLUMN_PITCH = 2.3
TRACK_GAP = 0.3

# Widest track; the divider's top part sits at the row's centre, so both its exits cross half the row
TRACK_LIMIT = 2.5
TOP_PART_TRACK = 2.0

# Kinds of the resistor row in track order (nearest the heads on top), with the nets at the row's
# left and right ends and the side on which the right end leaves
KINDS = ["RT", "R3_upper", "R3_lower", "R4", "R2", "RP", "divider_bottom", "divider_top"]
ENDS = {
    "RT": ("B", "D", "top"),
    "R3_upper": ("VREF", "MID", "top"),
    "R3_lower": ("VSS", "MID", "top"),
    "R4": ("F", "V", "bottom"),
    "R2": ("VSS", "V", "bottom"),
    "RP": ("VSS", "VPTAT", "bottom"),
    "divider_bottom": ("B", "TAP31", "top"),
    "divider_top": ("TAP0", "D", "top"),
}
# Kinds whose odd strip goes into the row's centre, in pairs of partners after the first
CENTRE_ORDER = ["divider_top", "RT", "divider_bottom", "R3_upper", "R3_lower", "R4", "R2", "RP"]
LEFT_COLUMNS = ["VSS", "B", "VREF", "TAP0", "F"]
RIGHT_COLUMNS = ["VSS", "TAP31", "D", "MID", "V", "VPTAT"]

# Sensed tap at which the series metal is reported
MID_CODE = 16


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """Top cell with helpers for rectangles, contacts and labels, in um.

    Wires and cut arrays given a path add their resistance to self.metal[path].
    """

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.label_index = {name: layout.layer(*pair) for name, pair in LABELS.items()}
        self.metal = {}

    def account(self, path, ohms):
        """Add series metal to a path."""
        if path:
            self.metal[path] = self.metal.get(path, 0.0) + ohms

    def rect(self, layer, x1, y1, x2, y2):
        """Draw a rectangle given two corners."""
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        """Draw a square centred on a point."""
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def wire(self, layer, x1, y1, x2, y2, width=WIRE, path=None):
        """Draw a straight horizontal or vertical wire between two centre points."""
        half = width / 2
        if abs(y1 - y2) < 1e-6:
            self.rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif abs(x1 - x2) < 1e-6:
            self.rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError(f"wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        self.account(path, metal.wire_resistance(layer, abs(x2 - x1) + abs(y2 - y1), width))

    def cuts(self, cut, x, y, width, height, path=None):
        """Fill a box centred on a point with an array of cuts and cover it with both metals."""
        size, space, enclosure = CUTS[cut]
        pitch = size + space
        across = int((width - 2 * enclosure + space) / pitch + 1e-6)
        up = int((height - 2 * enclosure + space) / pitch + 1e-6)
        if across < 1 or up < 1:
            raise ValueError(f"{cut} box of {width} x {height} um holds no cut")
        lower, upper = {"via1": ("met1", "met2"), "via2": ("met2", "met3")}[cut]
        self.rect(lower, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.rect(upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for column in range(across):
            for row in range(up):
                self.square(cut, x + (column - (across - 1) / 2) * pitch, y + (row - (up - 1) / 2) * pitch, size)
        self.account(path, metal.cut_resistance(cut, across * up))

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


# Read the devices from the schematics


def resistors(path):
    """Instance name, end nodes and length of each res_high_po line of a netlist."""
    found = []
    for line in path.read_text().splitlines():
        match = re.match(r"^(\S+) (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po w=(\S+) l=(\S+)", line)
        if match:
            if abs(float(match.group(5)) - STRIP_WIDTH) > 1e-6:
                raise ValueError(f"{match.group(1)} is not {STRIP_WIDTH} um wide")
            found.append((match.group(1), match.group(2).upper(), match.group(3).upper(), float(match.group(6))))
    return found


def chain(segments_found, start, stop):
    """Lengths of a series chain of segments from node start to node stop, in order."""
    remaining = list(segments_found)
    node, lengths = start, []
    while node != stop:
        step = [segment for segment in remaining if node in segment[1:3]]
        if len(step) != 1:
            raise ValueError(f"no single segment leaves node {node} towards {stop}")
        name, first, second, length = step[0]
        remaining.remove(step[0])
        node = second if first == node else first
        lengths.append(length)
    return lengths, remaining


def segments():
    """Segment lengths of each kind of the resistor row, the divider's steps and the unit, from the schematics.

    R3 is split at MID into its upper half (VREF to MID) and its lower half (MID to VSS).
    Segments that differ from the unit go to the middle of their kind's list.
    """
    core = resistors(CORE_NETLIST)
    divider = resistors(DIVIDER_NETLIST)

    # Follow each chain between its end nodes
    groups = {}
    for segment in core:
        match = re.match(r"X(RT|R2|R3|R4|RP)_", segment[0], re.IGNORECASE)
        if not match:
            raise ValueError(f"{segment[0]} belongs to no resistor of the row")
        groups.setdefault(match.group(1).upper(), []).append(segment)
    kinds = {}
    for name, group, start, stop in [("RT", "RT", "B", "D"), ("R2", "R2", "V", "VSS"), ("R4", "R4", "V", "F"),
                                     ("RP", "RP", "VPTAT", "VSS")]:
        kinds[name], left = chain(groups[group], start, stop)
        if left:
            raise ValueError(f"{group} has segments off its chain from {start} to {stop}")
    kinds["R3_upper"], left = chain(groups["R3"], "VREF", "MID")
    kinds["R3_lower"], left = chain(left, "MID", "VSS")
    if left:
        raise ValueError("R3 has segments off its chain from VREF through MID to VSS")
    bottom = [segment for segment in divider if segment[0].startswith("xbottom")]
    top = [segment for segment in divider if segment[0].startswith("xtop")]
    kinds["divider_bottom"], left = chain(bottom, "BOTTOM", "TAP31")
    kinds["divider_top"], left = chain(top, "TAP0", "TOP")
    lengths = {segment[0]: segment[3] for segment in divider}
    steps = [lengths[f"xstep{code}"] for code in range(31)]

    # Take the unit as the commonest length, which the divider's bottom parts must share
    every = [length for lengths in kinds.values() for length in lengths]
    unit = max(set(every), key=every.count)
    if set(kinds["divider_bottom"]) != {unit}:
        raise ValueError("the divider's bottom parts must be unit segments")
    for kind, lengths in kinds.items():
        whole = [length for length in lengths if length == unit]
        other = [length for length in lengths if length != unit]
        kinds[kind] = whole[: len(whole) // 2] + other + whole[len(whole) // 2:]
    return kinds, steps, unit


def pair_units():
    """Units a side of A1's pair and their width and length in um, from the core's netlist."""
    sides = {"A": [], "T": []}
    for line in CORE_NETLIST.read_text().splitlines():
        match = re.match(r"^XP([AT])\d+ \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_g5v0d10v5 w=(\S+) l=(\S+)", line, re.IGNORECASE)
        if match:
            sides[match.group(1).upper()].append((float(match.group(2)), float(match.group(3))))
    sizes = set(sides["A"]) | set(sides["T"])
    if not sides["A"] or len(sides["A"]) != len(sides["T"]) or len(sizes) != 1:
        raise ValueError(f"A1's pair needs equal units on both sides, found {len(sides['A'])} and {len(sides['T'])} of {sizes}")
    width, length = sizes.pop()
    return len(sides["A"]), width, length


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


def symmetric_row(counts):
    """Row order in which each kind's strips mirror about the row's centre.

    Each kind's pairs of strips are interleaved over the left half and mirrored into the right.
    A kind with an odd count keeps one strip for a block at the centre, filled from the middle
    outwards in CENTRE_ORDER, so that partners sit on either side of it.
    """
    odd = [kind for kind in CENTRE_ORDER if counts[kind] % 2]
    total = sum(counts.values())
    start = (total - len(odd)) // 2
    middle = (total - 1) / 2
    block = sorted(range(start, start + len(odd)), key=lambda index: (abs(index - middle), index))
    centre = dict(zip(block, odd))
    half = interleave({kind: counts[kind] // 2 for kind in KINDS}, KINDS)
    return half + [centre[index] for index in range(start, start + len(odd))] + list(reversed(half))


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


PNP_PITCH = 6.44
PNP_SIZE = 6.7
Q3_PLACE = (4, 1)


def draw_pnp_array(drawing, pnp, x0, y0):
    """Draw the 5x5 pnp array; return the centres of the pads of Q1, a Q2 unit, Q3 and a corner dummy.

    Q1 sits at the centre, Q2's eight units around it and Q3 in the outer ring at column 4, row 1;
    the other fifteen outer places are dummies.
    """
    pitch = PNP_PITCH
    size = PNP_SIZE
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

    # Tie the dummies' emitters to the collectors with a met1 frame, open at Q3
    for low, high in [((0, 0), (4, 0)), ((0, 4), (4, 4)), ((0, 0), (0, 4)), ((4, 2), (4, 4))]:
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
        for column, offset in ((0, 0.0), (4, 4 * pitch)):
            # Along the left and right columns, where the frame runs
            if column == 4 and step < Q3_PLACE[1] + 1:
                continue
            contact_grid(x0 + offset + centre - pad / 2 + 0.25, x0 + offset + centre + pad / 2 - 0.2,
                         y0 + step * pitch + gap_low, y0 + step * pitch + gap_high)
        for offset in (0.0, 4 * pitch):
            # Along the bottom and top rows
            contact_grid(x0 + step * pitch + gap_low, x0 + step * pitch + gap_high,
                         y0 + offset + centre - pad / 2 + 0.25, y0 + offset + centre + pad / 2 - 0.2)
    return pad_centre(2, 2), pad_centre(3, 2), pad_centre(*Q3_PLACE), pad_centre(0, 0)


def start_side(count, right_side):
    """Side of a chain's first free head so that its last free head is on right_side."""
    other = "bottom" if right_side == "top" else "top"
    return right_side if count % 2 == 0 else other


def track_widths(resistance_by_kind):
    """Track width of each kind, so that its tracks' metal is the same fraction of it as R2's at WIRE.

    Every kind's links and exits run about one row's length in all, so the width goes as one
    over the kind's resistance. The divider's parts are set against the part below the sensed
    tap, except its top part, whose exits each cross half the row.
    """
    reference = resistance_by_kind["R2"]
    widths = {}
    for kind, ohms in resistance_by_kind.items():
        widths[kind] = min(TRACK_LIMIT, max(WIRE, snap(WIRE * reference / ohms)))
    widths["divider_top"] = TOP_PART_TRACK
    return widths


def track_heights(widths, start, direction):
    """Centre heights of the kinds' tracks stacked from start in direction (+1 up, -1 down)."""
    order = KINDS if direction > 0 else list(reversed(KINDS))
    heights = {}
    edge = start
    for kind in order:
        heights[kind] = snap(edge + direction * widths[kind] / 2)
        edge += direction * (widths[kind] + TRACK_GAP)
    return heights, edge


def draw_resistor_row(drawing, cells, segments_by_kind, unit, widths, x0, y0):
    """Draw the interdigitated row and wire each kind as a chain; return the row's ends.

    Each kind snakes through its strips on its own met2 tracks, one above and one below the
    row, stacked in opposite orders so that every kind's links average the same stub length.
    Its first strip's free head leaves to the left column of its first net, its last strip's
    to the right column of its last net, on the side that ENDS names. Returns the columns' x,
    the landings as (side, net) to [(kind, y)], the tracks' heights, the stacks' outer edges
    and the row's top.
    """
    counts = {kind: len(segments_by_kind[kind]) for kind in KINDS}
    kinds = symmetric_row(counts)

    # Report each chain's centroid against the row's centre
    middle = (len(kinds) - 1) / 2
    for kind in KINDS:
        places = [index for index, name in enumerate(kinds) if name == kind]
        print(f"row: {kind} {len(places)} strips, centroid {sum(places) / len(places) - middle:+.3f} strips from the centre")
    kinds = ["dummy"] * ARRAY_DUMMIES + kinds + ["dummy"] * ARRAY_DUMMIES

    # Place the strips, each kind's segments in its own order
    strips = []
    taken = {kind: 0 for kind in KINDS}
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
    head_bottom = min(strip.bottom_head.bottom for strip in strips)

    # Stack the tracks: the first kind nearest the heads on top, farthest below
    top_track, top_edge = track_heights(widths, head_top + 0.6, +1)
    bottom_track, bottom_edge = track_heights(widths, head_bottom - 0.6, -1)
    tracks = {"top": top_track, "bottom": bottom_track}

    def stub(strip, side, kind):
        """Run a met1 stub from a head to the kind's track and land it with a row of vias."""
        y = tracks[side][kind]
        if side == "bottom":
            edge = strip.bottom_head.bottom
            drawing.wire("met1", strip.x, edge + 0.2, strip.x, y, width=STUB_WIDTH)
        else:
            edge = strip.top_head.top
            drawing.wire("met1", strip.x, edge - 0.2, strip.x, y, width=STUB_WIDTH)
        drawing.account(kind, metal.wire_resistance("met1", abs(edge - y), STUB_WIDTH))
        drawing.cuts("via1", strip.x, y, STUB_WIDTH, WIRE, path=kind)
        return y

    # Place the exit columns beside the row, the VSS columns nearest
    left = x0 - 1.5
    right = x0 + (len(kinds) - 1) * STRIP_PITCH + STRIP_WIDTH + 1.5
    columns = {
        "left": {net: left - index * COLUMN_PITCH for index, net in enumerate(LEFT_COLUMNS)},
        "right": {net: right + index * COLUMN_PITCH for index, net in enumerate(RIGHT_COLUMNS)},
    }
    landings = {}

    # Wire each kind's chain
    for kind in KINDS:
        own = [strip for strip, name in zip(strips, kinds) if name == kind]
        first_net, last_net, right_side = ENDS[kind]
        first_side = start_side(len(own), right_side)
        other = "bottom" if first_side == "top" else "top"
        for link in range(len(own) - 1):
            side = other if link % 2 == 0 else first_side
            y = stub(own[link], side, kind)
            stub(own[link + 1], side, kind)
            drawing.wire("met2", own[link].x, y, own[link + 1].x, y, width=widths[kind], path=kind)

        # Take the first free head to the left and the last to the right
        for strip, side, end, net in ((own[0], first_side, "left", first_net), (own[-1], right_side, "right", last_net)):
            y = stub(strip, side, kind)
            x = columns[end][net]
            drawing.wire("met2", strip.x, y, x, y, width=widths[kind], path=kind)
            drawing.cuts("via1", x, y, COLUMN_WIDTH, widths[kind], path=kind)
            landings.setdefault((end, net), []).append((kind, y))

    # Tie the dummies' heads to the VSS columns at both ends
    dummies = [strip for strip, name in zip(strips, kinds) if name == "dummy"]
    for group, end in ((dummies[:ARRAY_DUMMIES], "left"), (dummies[ARRAY_DUMMIES:], "right")):
        x = columns[end]["VSS"]
        for head in ("bottom_head", "top_head"):
            boxes_list = [getattr(strip, head) for strip in group]
            low = min(box.bottom for box in boxes_list)
            high = max(box.top for box in boxes_list)
            x_low = min(min(box.left for box in boxes_list), x)
            x_high = max(max(box.right for box in boxes_list), x)
            drawing.rect("met1", x_low, low, x_high, high)
            landings.setdefault((end, "VSS"), []).append(("dummy", (low + high) / 2))
    return columns, landings, tracks, (bottom_edge, top_edge), head_top


def draw_step_row(drawing, cells, steps, dummy_length, x0, y0):
    """Draw the divider's graded steps in one row, code 0 at the left; return the strips.

    Neighbouring strips are joined head to head in met1; the node between step k - 1 and
    step k is TAPk, labelled on its bridge. Each bridge's metal goes to the divider's part
    below or above the sensed tap.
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
        node = code + 1
        if node != MID_CODE:
            part = "divider_below" if node > MID_CODE else "divider_above"
            drawing.account(part, metal.wire_resistance("met1", high.x - low.x, top - bottom))
        drawing.label("met1", (left_head.right + right_head.left) / 2, (bottom + top) / 2, f"TAP{node}")
    return strips


def unit_parts(layout, cell):
    """Met1 boxes of a one-finger MOS: its gate strip and its left and right source-drain strips."""
    found = boxes(layout, cell, "met1")
    gate = max(found, key=lambda box: box.width())
    left, right = sorted((box for box in found if box is not gate), key=lambda box: box.left)
    return gate, left, right


def pair_rows(units, rows):
    """Unit order of the pair's rows, A and T for the two gates, with a dummy D at each end.

    Each row holds A T T A groups, and the outer rows are the inner rows crossed, so that each
    side's centroid is the pair's centre in x and in y.
    """
    across = 2 * units // rows
    if 2 * units % rows or across % 4:
        raise ValueError(f"{units} units a side do not fill {rows} rows of A T T A groups")
    first = ["A" if index % 4 in (0, 3) else "T" for index in range(across)]
    second = ["T" if name == "A" else "A" for name in first]
    order = [first if row % 4 in (0, 3) else second for row in range(rows)]
    return [["D"] + names + ["D"] for names in order]


def pair_headroom(layout, cell):
    """Height of the pair's outer ring above its top row's origin, as draw_pair draws it."""
    gate = unit_parts(layout, cell)[0]
    return gate.top + 0.8 + TRACK_PITCH + 1.0 + 0.5 + 0.6 + 1.5


def draw_pair(drawing, cell, units, x0, y0):
    """Draw A1's input pair with gates on top of each row; return its outer box and net columns.

    Below each row run met2 tracks for TAIL1, DA and DT, above it tracks for A and TAP. Columns
    of met1 at the sides join the rows: A and TAIL1 on the left, TAP, DA and DT on the right.
    """
    layout = drawing.layout
    gate, source, drain = unit_parts(layout, cell)
    nwell = boxes(layout, cell, "nwell")[0]

    # Leave 0.96 um between the units' diffusions
    pitch = nwell.width() + 0.6
    rows = pair_rows(units, PAIR_ROWS)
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

    # Run an n+ tap across each gap between rows: 20 um units put the rows' middles beyond
    # the 15 um that latch-up rule LU.3 allows from p+ diffusion to the ring alone
    for row in range(len(rows) - 1):
        lower_gate_track = y0 - (row + 1) * row_pitch + gate.top + 0.8 + TRACK_PITCH
        upper_drain_track = y0 - row * row_pitch + source.bottom - 0.8 - 2 * TRACK_PITCH
        # Keep the strip's centre on a 0.01 um grid, so that its 0.17 um contacts stay whole
        middle = round((lower_gate_track + upper_drain_track) / 2, 2)
        tap_strip(drawing, ring[0], ring[2], middle, "n")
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


def stack(drawing, x, y, width=0.4, height=0.4, path=None):
    """Place a met1 to met3 stack of cut arrays in a box."""
    drawing.cuts("via1", x, y, width, height, path=path)
    drawing.cuts("via2", x, y, width, height, path=path)


def report_metal(found, resistance_by_kind, below, above):
    """Print the metal in series with each matched resistor and the ratio errors it makes; return the worst."""
    def total(*paths):
        return sum(found.get(path, 0.0) for path in paths)

    r3 = resistance_by_kind["R3_upper"] + resistance_by_kind["R3_lower"]
    rows = [
        ("RT", total("RT"), resistance_by_kind["RT"]),
        ("divider below tap 16", total("divider_bottom", "divider_below"), below),
        ("divider above tap 16", total("divider_top", "divider_above"), above),
        ("R2", total("R2"), resistance_by_kind["R2"]),
        ("R3", total("R3_upper", "R3_lower"), r3),
        ("R3 upper half", total("R3_upper"), resistance_by_kind["R3_upper"]),
        ("R3 lower half", total("R3_lower"), resistance_by_kind["R3_lower"]),
        ("R4", total("R4"), resistance_by_kind["R4"]),
        ("Rp", total("RP"), resistance_by_kind["RP"]),
    ]
    for name, ohms, nominal in rows:
        print(f"metal: {name} {ohms:.1f} ohm, {100 * metal.relative(ohms, nominal):.4f} % of {nominal / 1e3:.1f} kohm")

    # Fold RT, the divider and the emitters' difference into f RT' at the sensed tap
    emitters = total("emitter_B") - total("emitter_A")
    error, value = metal.divider_error(
        {"RT": total("RT"), "below": rows[1][1], "above": rows[2][1], "emitters": emitters},
        {"RT": resistance_by_kind["RT"], "below": below, "above": above})
    print(f"metal: Q2 emitter less Q1 emitter {emitters:.1f} ohm, {100 * emitters / value:.4f} % of {value / 1e3:.1f} kohm")
    print(f"metal: RT' {error * value:.1f} ohm, {100 * error:.4f} % of {value / 1e3:.1f} kohm")

    # Compare R3 with each resistor that sets VREF, and its halves with each other
    fractions = {name: metal.relative(ohms, nominal) for name, ohms, nominal in rows}
    fractions["RT'"] = error
    errors = metal.ratio_errors(fractions)
    for name, value in errors.items():
        print(f"metal: ratio {name} {value:.4f} %")
    relative_coefficient = {layer: metal.relative_temperature_coefficient(layer) for layer in ("met1", "met2", "met3")}
    print("metal: temperature coefficient "
          + ", ".join(f"{layer} {1e6 * value:.0f}" for layer, value in metal.METAL_TEMPERATURE_COEFFICIENT.items())
          + f" ppm/K against res_high_po's {1e6 * metal.POLY_TEMPERATURE_COEFFICIENT:.0f} ppm/K, "
          + "so " + ", ".join(f"{layer} {1e6 * value:.0f}" for layer, value in relative_coefficient.items())
          + " ppm/K apart (tc1 of models_resistors.spice)")
    name, value = metal.worst(errors)
    drift = abs(value) / 100 * max(relative_coefficient.values()) * 1e6
    print(f"metal: worst ratio error {abs(value):.4f} % ({name}), limit {metal.RATIO_LIMIT} %, drifting at most {drift:.2f} ppm/K")
    return abs(value)


def main():
    segments_by_kind, steps, unit = segments()
    units, pair_width, pair_length = pair_units()
    counts = {kind: len(lengths) for kind, lengths in segments_by_kind.items()}
    print(f"unit segment {unit} um; segments {counts}; {len(steps)} steps; A1's pair {units} units of {pair_width}/{pair_length} a side")

    # Sum the nominal resistance of each kind and of the divider's parts about the sensed tap
    resistance_by_kind = {kind: sum(metal.poly_resistance(length, STRIP_WIDTH) for length in lengths)
                          for kind, lengths in segments_by_kind.items()}
    step_resistance = [metal.poly_resistance(length, STRIP_WIDTH) for length in steps]
    below = resistance_by_kind["divider_bottom"] + sum(step_resistance[MID_CODE:])
    above = sum(step_resistance[:MID_CODE]) + resistance_by_kind["divider_top"]
    widths = track_widths({**resistance_by_kind, "divider_bottom": below})
    print("track widths " + ", ".join(f"{kind} {width}" for kind, width in widths.items()))

    # Make the device cells
    lengths = sorted({length for kind in segments_by_kind.values() for length in kind} | set(steps))
    requests = [
        (resistor_name(length), "sky130_fd_pr__res_high_po_1p41", f"l {length} guard 0 nx 1 m 1")
        for length in lengths
    ]
    requests.append(("konref_pair_unit", "sky130_fd_pr__pfet_g5v0d10v5",
                     f"w {pair_width} l {pair_length} nf 1 guard 0 topc 1 botc 0"))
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

    # Draw the resistor row right of the pnp array and its columns
    print("drawing the resistor row")
    pnp_right = 4 * PNP_PITCH + PNP_SIZE
    x_row = snap(pnp_right + 2.5 + 1.5 + (len(LEFT_COLUMNS) - 1) * COLUMN_PITCH + COLUMN_WIDTH / 2)
    columns, landings, tracks, (stack_bottom, _), head_top = draw_resistor_row(
        drawing, cells, segments_by_kind, unit, widths, x_row, 0.0)
    left, right = columns["left"], columns["right"]

    def landing(end, net, kind):
        """Height at which a kind lands on a column."""
        return next(y for owner, y in landings[(end, net)] if owner == kind)

    # Put Q2's row on RT's lowest track, so that RT's exit runs straight on to Q2's emitters
    print("drawing the pnp array")
    y_rt = tracks["bottom"]["RT"]
    q1, q2, q3, corner = draw_pnp_array(drawing, pnp, 0.0, y_rt - 2 * PNP_PITCH - PNP_SIZE / 2)

    # Set the heights below the row: the met3 lines, the pull-down jogs, the pull-downs' VSS line
    tap31_line = snap(stack_bottom - 1.0 - 0.75)
    vref_line = snap(tap31_line - 1.5)
    a_line = snap(vref_line - 1.0)
    pulldowns = ["D", "V", "VPTAT", "VREF", "A"]
    jogs = {net: snap(a_line - 1.5 - rank * TRACK_PITCH) for rank, net in enumerate(pulldowns)}
    nmos_vss = snap(min(jogs.values()) - 1.0)

    # Draw the divider's steps under the lines, at the row's left
    step_height = max(boxes(layout, cells[length], "poly")[0].height() for length in steps)
    step_y = snap(a_line - 1.5 - step_height)
    step_strips = draw_step_row(drawing, cells, steps, min(steps), x_row, step_y)
    feed = snap(step_y - 1.5)

    # Draw A1's pair beside the steps, its top under the pull-downs' VSS line
    print("drawing A1's pair")
    pair_x = snap(x_row + len(step_strips) * STRIP_PITCH + 9.0)
    pair_y = snap(nmos_vss - 1.5 - pair_headroom(layout, pair_cell))
    pair_box, pair_columns, pair_reach = draw_pair(drawing, pair_cell, units, pair_x, pair_y)
    rail = snap(pair_box[1] - 1.5)

    print("drawing the power-down NMOS")
    nmos_x = snap(max(right["VPTAT"] + 6.0, pair_box[2] + 5.0))
    drains, sources, enb = draw_pulldowns(drawing, pulldown_cell, nmos_x, nmos_vss - 2.0, pulldowns)

    # Run RT's lowest track on to Q2's emitters; that stretch and Q1's stack are the emitters' metal
    drawing.wire("met2", left["B"], y_rt, q2[0], y_rt, width=widths["RT"], path="emitter_B")
    drawing.cuts("via1", q2[0], q2[1], 2.4, min(2.4, widths["RT"]), path="emitter_B")
    drawing.wire("met1", left["B"], y_rt, left["B"], landing("left", "B", "divider_bottom"), width=COLUMN_WIDTH,
                 path="divider_below")

    # Take Q1's emitter up to met3, the A line's entry, and down to the A line
    stack(drawing, q1[0], q1[1], 2.4, 2.4, path="emitter_A")
    drawing.wire("met3", q1[0], q1[1], q1[0], a_line, width=1.0)

    # Join Q3's emitter to R4 through the F column
    y_r4 = landing("left", "F", "R4")
    drawing.wire("met1", left["F"], y_r4, left["F"], q3[1], width=COLUMN_WIDTH, path="R4")
    drawing.cuts("via1", left["F"], q3[1], COLUMN_WIDTH, 1.0, path="R4")
    drawing.wire("met2", left["F"], q3[1], q3[0], q3[1], width=1.0, path="R4")
    drawing.cuts("via1", q3[0], q3[1], 2.4, 1.0, path="R4")

    # Tie the left VSS column from the top dummies down to the rail
    vss_left = [y for _, y in landings[("left", "VSS")]]
    drawing.wire("met1", left["VSS"], max(vss_left), left["VSS"], rail, width=COLUMN_WIDTH)
    drawing.cuts("via1", left["VSS"], rail, COLUMN_WIDTH, 1.0)
    y_vss = landing("left", "VSS", "R3_lower")
    for kind in ("R2", "RP"):
        drawing.account(kind, metal.wire_resistance("met1", abs(landing("left", "VSS", kind) - y_vss), COLUMN_WIDTH))

    # Take VREF down to its met3 line
    y_vref = landing("left", "VREF", "R3_upper")
    drawing.wire("met1", left["VREF"], y_vref, left["VREF"], vref_line, width=COLUMN_WIDTH)
    stack(drawing, left["VREF"], vref_line, COLUMN_WIDTH, 0.4)

    # Feed the divider's step row: TAP0 from the left, TAP31 from the right
    first_step, last_step = step_strips[1], step_strips[-2]
    y_tap0 = landing("left", "TAP0", "divider_top")
    drawing.wire("met1", left["TAP0"], y_tap0, left["TAP0"], feed, width=COLUMN_WIDTH, path="divider_above")
    drawing.cuts("via1", left["TAP0"], feed, COLUMN_WIDTH, 1.0, path="divider_above")
    drawing.wire("met2", left["TAP0"], feed, first_step.x, feed, width=1.0, path="divider_above")
    drawing.cuts("via1", first_step.x, feed, STUB_WIDTH, 1.0, path="divider_above")
    edge = first_step.bottom_head.bottom
    drawing.wire("met1", first_step.x, edge + 0.2, first_step.x, feed, width=STUB_WIDTH)
    drawing.account("divider_above", metal.wire_resistance("met1", edge - feed, STUB_WIDTH))
    if len(steps) % 2 == 0:
        raise ValueError("an even number of steps leaves the last step's free head at the bottom")
    y_tap31 = landing("right", "TAP31", "divider_bottom")
    drawing.wire("met1", right["TAP31"], y_tap31, right["TAP31"], tap31_line, width=COLUMN_WIDTH, path="divider_below")
    stack(drawing, right["TAP31"], tap31_line, COLUMN_WIDTH, 1.5, path="divider_below")
    drawing.wire("met3", right["TAP31"], tap31_line, last_step.x, tap31_line, width=1.5, path="divider_below")
    stack(drawing, last_step.x, tap31_line, STUB_WIDTH, 1.5, path="divider_below")
    edge = last_step.top_head.top
    drawing.wire("met1", last_step.x, edge - 0.2, last_step.x, tap31_line, width=STUB_WIDTH)
    drawing.account("divider_below", metal.wire_resistance("met1", tap31_line - edge, STUB_WIDTH))

    # Tie the step row's dummies to VSS
    left_dummy, right_dummy = step_strips[0], step_strips[-1]
    for head in (left_dummy.bottom_head, left_dummy.top_head):
        drawing.rect("met1", left["VSS"], head.bottom, head.right, head.top)
    x_right_dummy = right_dummy.bottom_head.right + 0.6
    for head in (right_dummy.bottom_head, right_dummy.top_head):
        drawing.rect("met1", head.left, head.bottom, x_right_dummy + 0.16, head.top)
    drawing.wire("met1", x_right_dummy, right_dummy.top_head.center().y, x_right_dummy, rail)
    drawing.via1(x_right_dummy, rail)

    # Join the right columns: D, V and VPTAT down to their jogs, MID between R3's halves
    y_d = landing("right", "D", "RT")
    y_v = landing("right", "V", "R2")
    y_mid = landing("right", "MID", "R3_upper")
    drawing.account("divider_above", metal.wire_resistance("met1", abs(landing("right", "D", "divider_top") - y_d), COLUMN_WIDTH))
    drawing.account("R4", metal.wire_resistance("met1", abs(landing("right", "V", "R4") - y_v), COLUMN_WIDTH))
    drawing.account("R3_lower", metal.wire_resistance("met1", abs(landing("right", "MID", "R3_lower") - y_mid), COLUMN_WIDTH))
    for net in ("D", "V", "VPTAT", "MID"):
        heights = [y for _, y in landings[("right", net)]] + ([jogs[net]] if net in jogs else [])
        drawing.wire("met1", right[net], min(heights), right[net], max(heights), width=COLUMN_WIDTH)
    vss_right = [y for _, y in landings[("right", "VSS")]]
    drawing.wire("met1", right["VSS"], max(vss_right), right["VSS"], nmos_vss, width=COLUMN_WIDTH)

    # Run the A line to the pair and the A pull-down, and the VREF line to its pull-down
    x_pair_a = pair_columns["A"]
    drawing.wire("met3", q1[0], a_line, drains["A"].center().x, a_line, width=0.4)
    drawing.via2(x_pair_a, a_line)
    drawing.wire("met2", x_pair_a, a_line, x_pair_a, max(pair_reach["A"]))
    drawing.wire("met3", left["VREF"], vref_line, drains["VREF"].center().x, vref_line, width=0.4)
    for net, line in (("A", a_line), ("VREF", vref_line)):
        x = drains[net].center().x
        drawing.via2(x, line)
        drawing.wire("met2", x, line, x, jogs[net])

    # Jog each pull-down drain over to its column
    for net in pulldowns:
        box = drains[net]
        x = box.center().x
        drawing.wire("met1", x, box.top - 0.1, x, jogs[net])
        drawing.via1(x, jogs[net])
        if net in right:
            drawing.wire("met2", right[net], jogs[net], x, jogs[net])
            drawing.cuts("via1", right[net], jogs[net], COLUMN_WIDTH, WIRE)

    # Tie the pull-down sources to their VSS line
    for box in sources:
        x = box.center().x
        drawing.wire("met1", x, box.top - 0.1, x, nmos_vss)
        drawing.via1(x, nmos_vss)
    x_nmos_end = sources[-1].center().x + 3.0
    drawing.wire("met2", right["VSS"], nmos_vss, x_nmos_end, nmos_vss)
    drawing.cuts("via1", right["VSS"], nmos_vss, COLUMN_WIDTH, WIRE)

    # Give the pull-downs a substrate tap strip, tied to VSS at the row's end
    tap_left, tap_right = nmos_x - 2.5, x_nmos_end + 0.5
    tap_y = nmos_vss - 2.0 - 1.5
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
    drawing.wire("met2", corner[0], rail, x_nmos_end, rail, width=1.0)
    drawing.wire("met1", corner[0], corner[1], corner[0], rail)
    drawing.via1(corner[0], rail)
    ring_x = pair_box[0] + 0.25
    ring_y = pair_box[1] + 0.25
    drawing.mcon(ring_x, ring_y)
    drawing.wire("met1", ring_x, ring_y, ring_x, rail)
    drawing.via1(ring_x, rail)

    # Label every port on metal, where the current of a matched resistor enters its net
    print("labelling the ports")
    vdd_x = right["VPTAT"] + 3.0
    drawing.rect("met1", vdd_x - 0.5, head_top - 1.0, vdd_x + 0.5, head_top)
    drawing.label("met1", vdd_x, head_top - 0.5, "VDD")
    drawing.label("met1", left["VSS"], y_vss, "VSS")
    drawing.label("met1", enb[0], enb[1], "ENB")
    drawing.label("met3", q1[0], q1[1], "A")
    drawing.label("met1", right["D"], y_d, "D")
    for net in ("TAP", "TAIL1", "DA", "DT"):
        drawing.label("met1", pair_columns[net], sum(pair_reach[net]) / len(pair_reach[net]), net)
    drawing.label("met1", right["V"], y_v, "V")
    drawing.label("met2", q3[0], q3[1], "F")
    drawing.label("met1", left["VREF"], y_vref, "VREF")
    drawing.label("met1", right["MID"], y_mid, "MID")
    drawing.label("met1", right["VPTAT"], landing("right", "VPTAT", "RP"), "VPTAT")
    drawing.label("met1", left["TAP0"], y_tap0, "TAP0")
    drawing.label("met1", right["TAP31"], y_tap31, "TAP31")

    # Report the metal in series with the matched resistors and hold its ratio errors
    worst = report_metal(drawing.metal, resistance_by_kind, below, above)
    if worst > metal.RATIO_LIMIT:
        raise SystemExit(f"series metal makes a ratio error of {worst:.4f} %, over {metal.RATIO_LIMIT} %")

    # Move the cell's lower left corner to the origin and write the GDS
    box = top.dbbox()
    top.transform(db.DTrans(db.DVector(-snap(box.left), -snap(box.bottom))))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    sys.exit(main())
