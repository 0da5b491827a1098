# =============================================================================
# preamp.py    drawn preamplifier core, gdstk
# =============================================================================
"""python3 layout/preamp.py PCELLS.gds OUT.gds"""
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from pcells import variant_name  # noqa: E402

# ---------------------------------------------------------------- layers
ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
NWELL, TGO, MIM, VMIM = (31, 0), (44, 0), (36, 0), (129, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
CUT_RULES = [(0.19, 0.22, 0.06)] * 4 + [(0.42, 0.42, 0.42), (0.9, 1.06, 0.5)]
TEXT = 25

GRID = 0.005
STUB = 0.34      # M2 and M4 stub width
TRACK = 0.4      # M3 track width, signals
TRACK_GAP = 0.4
WIDE_TRACKS = {"vdd": 1.6, "vss": 1.6, "tail": 0.8, "fold1": 0.8, "fold2": 0.8, "pre": 0.8, "outa": 0.6}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Fill a box with square cuts, centred, with the margin on every side."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6)
    ny = int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6)
    if nx > 3 and ny > 3 and size < 0.3:
        # V1.b1 to V4.b1: wider spacing in arrays of more than three rows and columns
        space = 0.29
        nx = int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6)
        ny = int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a {size} um cut in ({x0:.3f},{y0:.3f})-({x1:.3f},{y1:.3f})")
    left = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    bottom = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, lower, x0, y0, x1, y1, pads=True):
    """Cuts between metal lower and the one above, inside a box that both cover."""
    if pads:
        rect(cell, METALS[lower], x0, y0, x1, y1)
        rect(cell, METALS[lower + 1], x0, y0, x1, y1)
    cuts(cell, CUTS[lower], x0, y0, x1, y1, *CUT_RULES[lower])


def stack(cell, lower, upper, x, y, half=1.0):
    """Pads and cuts from metal lower up to metal upper, centred on (x, y)."""
    for level in range(lower, upper):
        via(cell, level, x - half, y - half, x + half, y + half)


def label(cell, level, text, x, y):
    layer = METALS[level]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))


def bbox_of(cell, layer):
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def shapes_of(cell, layer):
    return sorted((p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])),
                  key=lambda b: b[0][0])


# ---------------------------------------------------------------- devices
# name, kind, variant (w, l, ng), d g s b (a resistor: ends and bulk); the order along each row
TOP_ROW = [
    ("MT", "p", ("150u", "2u", 6), "tail pbias vdd vdd"),
    ("MPC1", "p", ("120u", "2u", 3), "outa pcas load1 vdd"),
    ("MP1", "p", ("80u", "2u", 2), "load1 mirror vdd vdd"),
    ("MP2", "p", ("80u", "2u", 2), "load2 mirror vdd vdd"),
    ("MPC2", "p", ("120u", "2u", 3), "mirror pcas load2 vdd"),
    ("MPB0", "p", ("10u", "2u", 1), "pbias pbias vdd vdd"),
    ("MPB1", "p", ("2.5u", "2u", 1), "ncas pbias vdd vdd"),
    ("MPC0", "p", ("2u", "2.5u", 1), "pcas pcas vdd vdd"),
    ("MRP", "p", ("2u", "0.4u", 1), "range_a range_b vdd vdd"),
    ("MHR", "n", ("0.5u", "8u", 1), "hold_mid hold comp vss"),
    ("MHS", "n", ("0.5u", "120u", 1), "vss hold hold_mid vss"),
    ("MHQ", "n", ("100u", "4u", 4), "hold hold vss vss"),
    ("MHP", "p", ("0.5u", "10u", 1), "hold pbias vdd vdd"),
]
BOTTOM_ROW = [
    ("MRN", "n", ("1u", "0.45u", 1), "range_a range_b vss vss"),
    ("MSR", "n", ("5u", "0.45u", 1), "prea range_b vref vss"),
    ("MSA", "n", ("20u", "0.45u", 2), "prea range_a pre vss"),
    ("MSC", "n", ("10u", "0.45u", 1), "comp range_a vss vss"),
    ("MN1", "n", ("90u", "4u", 4), "fold1 ibias vss vss"),
    ("MC1", "n", ("40u", "1u", 1), "outa ncas fold1 vss"),
    ("MC2", "n", ("40u", "1u", 1), "mirror ncas fold2 vss"),
    ("MN2", "n", ("90u", "4u", 4), "fold2 ibias vss vss"),
    ("MSF", "n", ("100u", "0.5u", 10), "vdd outa pre vss"),
    ("MSB", "n", ("50u", "4u", 2), "pre ibias vss vss"),
    ("MB0", "n", ("10u", "4u", 1), "ibias ibias vss vss"),
    ("MB1", "n", ("10u", "4u", 1), "pbias ibias vss vss"),
    ("MB2", "n", ("2.5u", "4u", 1), "pcas ibias vss vss"),
    ("MNC0", "n", ("1u", "6u", 1), "ncas ncas vss vss"),
    ("MFQ", "n", ("100u", "4u", 1), "ib_flt ib_flt vref vss"),
    ("MFX", "n", ("0.5u", "0.45u", 1), "vrfs settle vref vss"),
    ("RFX", "r", ("1u", "68u", 1), "vrfs vrf vss"),
    ("MFR", "n", ("0.5u", "128u", 1), "vrf ib_flt vref vss"),
]
# MIMs outside the feedback array: name, side, top net, bottom net
MIMS = [
    ("CCB", "16.3u", "outa", "vss"),
    ("CVP", "36.5u", "vref", "vss"),
    ("CFG", "25.8u", "ib_flt", "vref"),
    ("CFV1", "63.2u", "vrf", "vss"),
    ("CFV2", "63.2u", "vrf", "vss"),
]
PORTS = ["in", "pre", "prea", "vref", "settle", "range_b", "ibias", "ib_flt", "vdd", "vss"]
# internal nets that the channel's benches probe, labelled on their tracks
PROBED = ["vrf", "vrfs", "outa", "tail", "fold1", "fold2", "mirror", "pbias", "ncas", "pcas", "comp",
          "range_a"]

TILE_GAP = 2.0       # between tile outlines, wells included
RING_CLEAR = 1.0     # device to its guard ring
CHANNEL_GAP = 1.0    # tile edge to the first track


class Layout:
    def __init__(self, pcells):
        self.lib = gdstk.Library("preamp_lib")
        self.top = gdstk.Cell("preamp")
        self.lib.add(self.top)
        self.pcells = {cell.name: cell for cell in gdstk.read_gds(pcells).cells}
        for cell in self.pcells.values():
            self.lib.add(cell)
        self.stubs = []      # (level, net, x, y) at the terminal; the channel end is drawn later
        self.row_boxes = {"top": [], "bottom": []}

    def pcell(self, kind, w, l, ng=1):
        return self.pcells[variant_name(kind, w, l, ng)]

    # ------------------------------------------------------------ one MOS tile
    def mos_tile(self, name, kind, variant, nets):
        """A device with its gate strap, drain and source bars and guard ring.

        Local frame: the channel lies towards -y. Returns the cell, its box and the
        terminal points (net, x, y) where an M2 stub starts.
        """
        w, l, ng = variant
        device = self.pcell({"p": "pmosHV", "n": "nmosHV"}[kind], w, l, ng)
        cell = gdstk.Cell(f"tile_{name}")
        cell.add(gdstk.Reference(device))
        drain, gate, source, body = nets.split()
        _, _, ax1, height = bbox_of(device, ACTIV)
        gates = shapes_of(device, POLY)
        columns = [((b[0][0] + b[1][0]) / 2) for b in shapes_of(device, METALS[M1])]
        sources, drains = columns[0::2], columns[1::2]
        points = []

        # gate strap below the active, contact pad on the left
        for box in gates:
            rect(cell, POLY, box[0][0], -0.8, box[1][0], 0)
        rect(cell, POLY, -1.3, -0.8, gates[-1][1][0], -0.3)
        rect(cell, CONT, -1.1, -0.63, -0.94, -0.47)
        rect(cell, METALS[M1], -1.3, -0.8, -0.6, -0.3)
        points.append((gate, -0.95, -0.55))

        # drain bar under the strap, source bar above the active
        for x in drains:
            rect(cell, METALS[M1], x - 0.08, -1.5, x + 0.08, 0)
        rect(cell, METALS[M1], min(drains) - 0.25, -1.5, max(drains) + 0.25, -1.1)
        points.append((drain, drains[-1], -1.3))
        for x in sources:
            rect(cell, METALS[M1], x - 0.08, height, x + 0.08, height + 0.9)
        rect(cell, METALS[M1], min(sources) - 0.25, height + 0.5, max(sources) + 0.25, height + 0.9)
        points.append((source, sources[0], height + 0.7))

        # guard ring: substrate tie for NMOS, well tie for PMOS
        inner = (-1.3 - RING_CLEAR, -1.5 - RING_CLEAR, ax1 + RING_CLEAR, height + 0.9 + RING_CLEAR)
        ring_net = "vss" if kind == "n" else body
        outer = self.ring(cell, inner, kind)
        points.append((ring_net, outer[2] - 0.8, outer[1] + 0.25))
        for point in points:
            via(cell, M1, point[1] - STUB / 2, point[2] - 0.2, point[1] + STUB / 2, point[2] + 0.2, pads=False)
            rect(cell, METALS[M2], point[1] - STUB / 2, point[2] - 0.2, point[1] + STUB / 2, point[2] + 0.2)
        margin = 0.8 if kind == "p" else 0.0
        box = (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
        if kind == "p":
            rect(cell, NWELL, *box)
        return cell, box, points

    # ------------------------------------------------------------ one rhigh tile
    def resistor_tile(self, name, variant, nets):
        """A rhigh turned to run along x, both heads towards the channel, in a
        substrate tie ring. Local frame and return values as for a MOS tile.
        """
        w, l, _ = variant
        cell = gdstk.Cell(f"tile_{name}")
        cell.add(gdstk.Reference(self.pcell("rhigh", w, l), rotation=-math.pi / 2))
        first, second, _ = nets.split()
        heads = shapes_of(cell, METALS[M1])
        points = []
        for net, head in zip((first, second), heads):
            hx, hy = (head[0][0] + head[1][0]) / 2, (head[0][1] + head[1][1]) / 2
            rect(cell, METALS[M1], hx - STUB / 2, hy - 0.2, hx + STUB / 2, hy + 0.2)
            points.append((net, hx, hy))
        (x0, y0), (x1, y1) = cell.bounding_box()
        outer = self.ring(cell, (x0 - RING_CLEAR, y0 - RING_CLEAR, x1 + RING_CLEAR, y1 + RING_CLEAR), "n")
        points.append(("vss", outer[2] - 0.8, outer[1] + 0.25))
        for point in points:
            via(cell, M1, point[1] - STUB / 2, point[2] - 0.2, point[1] + STUB / 2, point[2] + 0.2, pads=False)
            rect(cell, METALS[M2], point[1] - STUB / 2, point[2] - 0.2, point[1] + STUB / 2, point[2] + 0.2)
        return cell, outer, points

    def ring(self, cell, inner, kind):
        """Tie ring around the inner box: 0.5 um active, contacts every 0.6 um, M1 over it."""
        x0, y0, x1, y1 = inner
        width = 0.5
        outer = (x0 - width, y0 - width, x1 + width, y1 + width)
        sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
        for side in sides:
            rect(cell, ACTIV, *side)
            if side[1] == y0:   # the upright sides reach over the corners, so the M1 ring is one piece
                rect(cell, METALS[M1], side[0] + 0.05, outer[1] + 0.05, side[2] - 0.05, outer[3] - 0.05)
            else:
                rect(cell, METALS[M1], side[0] + 0.05, side[1] + 0.05, side[2] - 0.05, side[3] - 0.05)
            if kind == "n":
                rect(cell, PSD, side[0] - 0.2, side[1] - 0.2, side[2] + 0.2, side[3] + 0.2)
        # contacts along each side
        for sx0, sy0, sx1, sy1 in [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3])]:
            cuts(cell, CONT, sx0 + 0.1, sy0, sx1 - 0.1, sy1, 0.16, 0.44, 0.17)
        for sx0, sy0, sx1, sy1 in [(outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]:
            cuts(cell, CONT, sx0, sy0 + 0.3, sx1, sy1 - 0.3, 0.16, 0.44, 0.17)
        return outer

    # ------------------------------------------------------------ the input pair
    def pair_tile(self):
        """60 fingers of 50 um in three segments: a dummy unit at each end and 28
        units of two fingers in ABBA order between them, so both devices share one
        centroid. Well ties run between the segments, because LU.a allows no P+
        more than 20 um from a tie and the fingers are 50 um long.

        A gates (M1, on IN) are contacted above the active, B gates (M2, on vrf)
        below it. Drains and sources reach M2 bands across the active; the bands
        end on three M3 trunks on the right, which step down to M4 stubs.
        """
        device = self.pcell("pmosHV", "1000u", "0.6u", 20)
        cell = gdstk.Cell("tile_pair")
        _, _, width, ay1 = bbox_of(device, ACTIV)
        tie_gap = 1.7
        segments = 3
        gates, columns, ties = [], [], []
        for segment in range(segments):
            x = snap(segment * (width + tie_gap))
            cell.add(gdstk.Reference(device, (x, 0)))
            gates += [((b[0][0] + x, b[0][1]), (b[1][0] + x, b[1][1])) for b in shapes_of(device, POLY)]
            columns += [((b[0][0] + b[1][0]) / 2 + x) for b in shapes_of(device, METALS[M1])]
            if segment:
                ties.append(x - tie_gap / 2)
        ax0, ax1 = 0.0, snap((segments - 1) * (width + tie_gap)) + width
        per_segment = len(columns) // segments
        units = len(gates) // 2
        role = ["D"] + ["ABBA"[(k - 1) % 4] for k in range(1, units - 1)] + ["D"]
        column_net = []
        for index in range(len(columns)):
            segment, local = divmod(index, per_segment)
            unit = segment * (per_segment - 1) // 2 + local // 2
            kind = role[min(unit, units - 1)] if local % 2 else "S"
            column_net.append({"S": "tail", "D": "tail", "A": "fold1", "B": "fold2"}[kind])
        for x in ties:
            rect(cell, ACTIV, x - 0.25, 0, x + 0.25, ay1)
            rect(cell, METALS[M1], x - 0.2, 0, x + 0.2, ay1)
            cuts(cell, CONT, x - 0.25, 0.3, x + 0.25, ay1 - 0.3, 0.16, 0.44, 0.17)

        # gate contacts: A above, B and dummies below
        for index, box in enumerate(gates):
            gx0, gx1 = box[0][0], box[1][0]
            unit = role[index // 2]
            if unit == "A":
                rect(cell, POLY, gx0, ay1, gx1, ay1 + 0.7)
                rect(cell, CONT, (gx0 + gx1) / 2 - 0.08, ay1 + 0.38, (gx0 + gx1) / 2 + 0.08, ay1 + 0.54)
            else:
                rect(cell, POLY, gx0, -0.7, gx1, 0)
                rect(cell, CONT, (gx0 + gx1) / 2 - 0.08, -0.54, (gx0 + gx1) / 2 + 0.08, -0.38)
        a_gates = [gates[i] for i in range(len(gates)) if role[i // 2] == "A"]
        b_gates = [gates[i] for i in range(len(gates)) if role[i // 2] == "B"]
        rect(cell, METALS[M1], a_gates[0][0][0], ay1 + 0.28, a_gates[-1][1][0], ay1 + 0.62)
        rect(cell, METALS[M1], b_gates[0][0][0], -0.62, b_gates[-1][1][0], -0.28)
        for first, last in [(0, 2), (len(columns) - 3, len(columns) - 1)]:
            rect(cell, METALS[M1], columns[first] - 0.08, -0.62, columns[last] + 0.08, -0.28)
            for index in range(first, last + 1):
                rect(cell, METALS[M1], columns[index] - 0.08, -0.3, columns[index] + 0.08, 0)

        # M2 bands over the active, M3 trunks on the right
        order = ["tail", "fold1", "fold2"]
        trunk_x = {net: ax1 + 1.0 + 1.3 * i for i, net in enumerate(["fold1", "fold2", "tail"])}
        band_height, pitch = 2.4, (ay1 - 4.0 - 2.4) / 8
        bands = [(order[i % 3], 2.0 + i * pitch) for i in range(9)]
        ring_inner = (ax0 - RING_CLEAR, -0.62 - RING_CLEAR, trunk_x["tail"] + 0.3 + RING_CLEAR, ay1 + 3.0 + RING_CLEAR)
        for net, y in bands:
            right = trunk_x[net] + 0.3 if net != "tail" else ring_inner[2] + 0.5
            rect(cell, METALS[M2], ax0 - 0.2, y, right, y + band_height)
            via(cell, M2, trunk_x[net] - 0.3, y, trunk_x[net] + 0.3, y + band_height, pads=False)
            for x, column in zip(columns, column_net):
                if column == net:
                    rect(cell, METALS[M1], x - 0.13, y + 0.1, x + 0.13, y + band_height - 0.1)
                    cuts(cell, CUTS[M1], x - 0.13, y + 0.15, x + 0.13, y + band_height - 0.15, 0.19, 0.22, 0.035)
            if net == "tail":
                for x in ties:
                    cuts(cell, CUTS[M1], x - 0.2, y + 0.15, x + 0.2, y + band_height - 0.15, 0.19, 0.22, 0.06)
            if net == "tail":
                cuts(cell, CUTS[M1], ring_inner[2], y, ring_inner[2] + 0.5, y + band_height, 0.19, 0.22, 0.1)
        points = [("vrf", (b_gates[0][0][0] + b_gates[-1][1][0]) / 2, -0.45)]
        for net, x in trunk_x.items():
            low = min(y for n, y in bands if n == net)
            rect(cell, METALS[M3], x - 0.3, low, x + 0.3, max(y for n, y in bands if n == net) + band_height)
            via(cell, M3, x - 0.3, low, x + 0.3, low + band_height, pads=False)
        via(cell, M1, points[0][1] - STUB / 2, -0.62, points[0][1] + STUB / 2, -0.28, pads=False)
        rect(cell, METALS[M2], points[0][1] - STUB / 2, -0.65, points[0][1] + STUB / 2, -0.25)

        # IN: the bus climbs to TopMetal2 at its right end
        in_x = a_gates[-1][1][0] - 1.2
        rect(cell, METALS[M1], in_x - 1.0, ay1 + 0.28, in_x + 1.0, ay1 + 2.8)
        stack(cell, M1, TM2, in_x, ay1 + 1.8)
        outer = self.ring(cell, ring_inner, "p")
        box = tuple(v + d for v, d in zip(outer, (-0.8, -0.8, 0.8, 0.8)))
        rect(cell, NWELL, *box)
        m4 = [(net, x, min(y for n, y in bands if n == net) + band_height) for net, x in trunk_x.items()]
        return cell, box, points, m4, (in_x, ay1 + 1.8)

    # ------------------------------------------------------------ placing
    def place(self, cell, box, points, row, x, channel_y):
        """Put a tile in a row with its channel side on channel_y; returns the world box."""
        if row == "top":
            origin = (snap(x - box[0]), snap(channel_y - box[1]))
            ref = gdstk.Reference(cell, origin)
            world = [(net, px + origin[0], py + origin[1]) for net, px, py in points]
            placed = (x, channel_y, x + box[2] - box[0], channel_y + box[3] - box[1])
        else:
            origin = (snap(x - box[0]), snap(channel_y + box[1]))
            ref = gdstk.Reference(cell, origin, x_reflection=True)
            world = [(net, px + origin[0], origin[1] - py) for net, px, py in points]
            placed = (x, channel_y - (box[3] - box[1]), x + box[2] - box[0], channel_y)
        self.lib.add(cell)
        self.top.add(ref)
        self.row_boxes[row].append(placed)
        for net, px, py in world:
            self.stubs.append((M2, net, px, py))
        return placed, origin


def build(pcells, out):
    chip = Layout(pcells)
    top = chip.top

    # ---------------------------------------------------------------- feedback array
    unit = chip.pcell("cmim", "8.165u", "8.165u")
    side = 8.165
    pitch = 12.5
    cols, rows = 12, 7
    ax, ay = 0.0, 80.0
    cf_cols, cf_rows = range(1, 5), range(1, 6)
    shield_col = 5
    comp_cols = range(6, 11)
    b_units = {(2, 3), (3, 3)}
    tm1 = bbox_of(unit, METALS[TM1])

    def unit_origin(c, r):
        return ax + c * pitch, ay + r * pitch

    def gap_center(c):
        """x of the gap between columns c and c + 1 (the same in y for rows)."""
        return ax + c * pitch + side + (pitch - side) / 2

    comp_box = (unit_origin(6, 1)[0] - 0.6, unit_origin(6, 1)[1] - 0.6,
                unit_origin(10, 5)[0] + side + 0.6, unit_origin(10, 5)[1] + side + 0.6)
    for c in range(cols):
        for r in range(rows):
            if c in comp_cols and r in cf_rows:
                continue
            x, y = unit_origin(c, r)
            if c in cf_cols and r in cf_rows:
                feedback_unit(top, x, y, side, toward=gap_center(c) if c in (1, 3) else gap_center(c - 1))
            else:
                top.add(gdstk.Reference(unit, (x, y)))

    # vss strips in the gaps, and each dummy plate bridged to one
    strip = 1.2
    for c in range(cols - 1):
        gx = gap_center(c)
        for r0, r1 in ([(0, rows - 1)] if c not in (6, 7, 8, 9) else [(0, 0), (rows - 1, rows - 1)]):
            y0 = unit_origin(0, r0)[1] - 0.6
            y1 = unit_origin(0, r1)[1] + side + 0.6
            rect(top, METALS[M5], gx - strip / 2, y0, gx + strip / 2, y1)
    for r in range(rows - 1):
        gy = ay + r * pitch + side + (pitch - side) / 2
        spans = [(0, cols - 1)] if r in (0, rows - 2) else [(0, 5), (10, 11)]
        for c0, c1 in spans:
            x0 = unit_origin(c0, 0)[0] - 0.6 if c0 == 0 else gap_center(c0 - 1) - strip / 2
            x1 = unit_origin(c1, 0)[0] + side + 0.6 if c1 == cols - 1 else gap_center(c1) + strip / 2
            if c0 == 10:
                x0 = gap_center(10) - strip / 2
            if c1 == 5:
                x1 = gap_center(5) + strip / 2
            rect(top, METALS[M5], x0, gy - strip / 2, x1, gy + strip / 2)
    dummies = [(c, r) for c in range(cols) for r in range(rows)
               if not (c in cf_cols and r in cf_rows) and not (c in comp_cols and r in cf_rows)]
    for c, r in dummies:
        x, y = unit_origin(c, r)
        right = c < cols - 1 and not (c + 1 in comp_cols and r in cf_rows)
        if right:
            rect(top, METALS[M5], x + side + 0.6, y + side / 2 - 1.0, gap_center(c), y + side / 2 + 1.0)
        else:
            rect(top, METALS[M5], gap_center(c - 1), y + side / 2 - 1.0, x - 0.6, y + side / 2 + 1.0)

    # TopMetal1 frame over the dummies, tied down to the strips
    frame = [((0, 0), (cols - 1, 0)), ((0, rows - 1), (cols - 1, rows - 1)), ((0, 0), (0, rows - 1)),
             ((cols - 1, 0), (cols - 1, rows - 1)), ((shield_col, 0), (shield_col, rows - 1))]
    for (c0, r0), (c1, r1) in frame:
        x0, y0 = unit_origin(c0, r0)
        x1, y1 = unit_origin(c1, r1)
        rect(top, METALS[TM1], x0 + tm1[0], y0 + tm1[1], x1 + tm1[2], y1 + tm1[3])
    for c in range(cols - 1):
        for r in (0, rows - 1):
            y = unit_origin(0, r)[1] + side / 2
            cuts(top, CUTS[M5], gap_center(c) - 0.21, y - 0.21, gap_center(c) + 0.21, y + 0.21, 0.42, 0.42, 0)

    # feedback units: IN on two TopMetal1 straps in column gaps, joined above
    # the range B units; plates down to M4 lines
    low, high = unit_origin(0, 1)[1] + side / 2 - 0.83, unit_origin(0, 5)[1] + side / 2 + 0.83
    for c in (1, 3):
        rect(top, METALS[TM1], gap_center(c) - 0.83, low, gap_center(c) + 0.83, high)
    join_y = ay + 4 * pitch + side + (pitch - side) / 2
    rect(top, METALS[TM1], gap_center(1) - 0.83, join_y - 0.83, gap_center(3) + 0.83, join_y + 0.83)
    spine = snap(gap_center(1))
    line_x = {"prea": 2.0, "pre": side - 2.0}
    bar_y = {"prea": ay + side / 2 - 2.0, "pre": ay + side / 2 + 2.0}
    for c in cf_cols:
        x, _ = unit_origin(c, 0)
        for net in ("prea", "pre"):
            members = [r for r in cf_rows if ((c, r) in b_units) == (net == "pre")]
            if not members:
                continue
            lx = x + line_x[net]
            top_y = unit_origin(c, max(members))[1] + side - 1.0
            rect(top, METALS[M4], lx - 0.4, bar_y[net] - 0.5, lx + 0.4, top_y)
            via(top, M3, lx - 0.4, bar_y[net] - 0.5, lx + 0.4, bar_y[net] + 0.5)
            for r in members:
                y = unit_origin(c, r)[1]
                via(top, M4, lx - 0.4, y + 1.0, lx + 0.4, y + side - 1.0, pads=False)

    # compensation capacitor in its slot: outa on TopMetal2, comp down on M4
    comp = chip.pcell("cmim", "51.6u", "51.6u")
    cx = snap((comp_box[0] + comp_box[2]) / 2 - 51.6 / 2)
    cy = snap((comp_box[1] + comp_box[3]) / 2 - 51.6 / 2)
    top.add(gdstk.Reference(comp, (cx, cy)))
    m4_stubs = []   # (net, x, y_top)

    # ---------------------------------------------------------------- rows and pair
    pair, pair_box, pair_points, pair_m4, in_point = chip.pair_tile()
    top_channel = 0.0    # bottom edge of the top row; the channel lies below it
    pair_x = spine - (in_point[0] - pair_box[0])
    placed, origin = chip.place(pair, pair_box, pair_points, "top", pair_x, top_channel)
    for net, x, y in pair_m4:
        m4_stubs.append((net, x + origin[0], y + origin[1]))
    in_world = (in_point[0] + origin[0], in_point[1] + origin[1])
    x = placed[2] + TILE_GAP + 2.0
    for name, kind, variant, nets in TOP_ROW:
        cell, box, points = chip.mos_tile(name, kind, variant, nets)
        placed, _ = chip.place(cell, box, points, "top", x, top_channel)
        x = placed[2] + TILE_GAP
    if in_world[1] > ay - 10:
        raise SystemExit("preamp: the pair reaches the feedback array")

    # IN from the spine down to the pair on TopMetal2
    in_y = unit_origin(0, 1)[1] + side / 2
    via(top, TM1, spine - 1.0, in_y - 1.0, spine + 1.0, in_y + 1.0)
    rect(top, METALS[TM2], spine - 1.0, in_world[1] - 1.0, spine + 1.0, in_y + 1.0)
    label(top, TM2, "in", spine, (in_world[1] + in_y) / 2)

    # array nets down to the channel
    pair_right = chip.row_boxes["top"][0][2]
    shield_x = pair_right + 1.5
    for index, net in enumerate(("prea", "pre")):
        sx = shield_x + 2.5 + 1.2 * index
        last_line = unit_origin(4, 0)[0] + line_x[net]
        rect(top, METALS[M3], unit_origin(1, 0)[0] + 1.0, bar_y[net] - 0.5, max(sx, last_line) + 0.4, bar_y[net] + 0.5)
        via(top, M3, sx - 0.4, bar_y[net] - 0.5, sx + 0.4, bar_y[net] + 0.5)
        m4_stubs.append((net, sx, bar_y[net]))
    comp_x = cx + 8.0
    via(top, M4, comp_x - 0.4, cy - 0.5, comp_x + 0.4, cy + 2.0)
    m4_stubs.append(("comp", comp_x, cy + 1.0))
    outa_x = cx + 20.0
    cuts(top, CUTS[TM1], outa_x - 1.0, cy + 20.0, outa_x + 1.0, cy + 22.0, 0.9, 1.06, 0.5)
    outa_low = ay - 6.0
    rect(top, METALS[TM2], outa_x - 1.0, outa_low - 1.0, outa_x + 1.0, cy + 22.0)
    stack(top, M4, TM2, outa_x, outa_low)
    m4_stubs.append(("outa", outa_x, outa_low))
    vss_x = gap_center(10)
    via(top, M4, vss_x - 0.4, ay - 0.6, vss_x + 0.4, ay + side)
    m4_stubs.append(("vss", vss_x, ay + side / 2))

    # vss shield between the pair and the array nets, M4 and M5
    shield_top = ay - 2.0
    rect(top, METALS[M5], shield_x - 0.6, top_channel - 6.0, shield_x + 0.6, shield_top)
    via(top, M4, shield_x - 0.6, shield_top - 3.0, shield_x + 0.6, shield_top)
    m4_stubs.append(("vss", shield_x, shield_top - 1.5))

    # ---------------------------------------------------------------- other MIMs
    x = comp_box[2] + 0.6 + pitch + 4.0
    for name, size, top_net, bottom_net in MIMS:
        cap = chip.pcell("cmim", size, size)
        edge = float(size[:-1])
        y = ay
        top.add(gdstk.Reference(cap, (x, y)))
        bx = x + 1.5
        via(top, M4, bx - 0.4, y - 0.5, bx + 0.4, y + 1.5)
        m4_stubs.append((bottom_net, bx, y + 0.5))
        tx = x + edge - 2.5
        cap_tm1 = bbox_of(cap, METALS[TM1])
        rect(top, METALS[TM1], tx - 1.2, y - 4.0, tx + 1.2, y + cap_tm1[1] + 1.0)
        rect(top, METALS[M5], tx - 1.0, y - 3.8, tx + 1.0, y - 1.6)
        cuts(top, CUTS[M5], tx - 0.21, y - 2.91, tx + 0.21, y - 2.49, 0.42, 0.42, 0)
        via(top, M4, tx - 0.3, y - 3.6, tx + 0.3, y - 1.8, pads=False)
        m4_stubs.append((top_net, tx, y - 1.8))
        x += edge + 0.6 + 4.0

    # ---------------------------------------------------------------- bottom row
    nets_seen = sorted({net for _, net, _, _ in chip.stubs} | {net for net, _, _ in m4_stubs})
    order = ["vdd", "range_a", "range_b", "settle", "prea", "pre", "comp", "outa", "mirror", "load1", "load2",
             "pcas", "ncas", "hold", "hold_mid", "pbias", "tail", "fold1", "fold2", "ibias", "ib_flt", "vrf",
             "vrfs", "vref", "vss"]
    missing = set(nets_seen) - set(order)
    if missing:
        raise SystemExit(f"preamp: no track for {sorted(missing)}")
    tracks, y = {}, top_channel - CHANNEL_GAP
    for net in order:
        width = WIDE_TRACKS.get(net, TRACK)
        tracks[net] = (y - width, y)
        y -= width + TRACK_GAP
    bottom_channel = y + TRACK_GAP - CHANNEL_GAP
    x = min(box[0] for box in chip.row_boxes["top"]) - 40.0
    for name, kind, variant, nets in BOTTOM_ROW:
        if kind == "r":
            cell, box, points = chip.resistor_tile(name, variant, nets)
        else:
            cell, box, points = chip.mos_tile(name, kind, variant, nets)
        placed, _ = chip.place(cell, box, points, "bottom", x, bottom_channel)
        x = placed[2] + TILE_GAP

    # ---------------------------------------------------------------- channel
    spans = {}
    for level, net, px, py in chip.stubs:
        t0, t1 = tracks[net]
        rect(top, METALS[M2], px - STUB / 2, min(py, t0), px + STUB / 2, max(py, t1))
        via(top, M2, px - STUB / 2, t0, px + STUB / 2, t1, pads=False)
        spans.setdefault(net, []).append(px)
    for net, px, py in m4_stubs:
        t0, t1 = tracks[net]
        rect(top, METALS[M4], px - 0.3, t0, px + 0.3, py)
        via(top, M3, px - 0.3, t0, px + 0.3, t1, pads=False)
        spans.setdefault(net, []).append(px)
    for net, xs in spans.items():
        t0, t1 = tracks[net]
        rect(top, METALS[M3], min(xs) - 0.5, t0, max(xs) + 0.5, t1)
        if net in PORTS or net in PROBED:
            label(top, M3, net, min(xs), (t0 + t1) / 2)
    check_stubs(chip.stubs, m4_stubs, tracks)

    # ---------------------------------------------------------------- thick oxide
    for row in ("top", "bottom"):
        boxes = chip.row_boxes[row]
        rect(top, TGO, min(b[0] for b in boxes) - 0.5, min(b[1] for b in boxes) - 0.5,
             max(b[2] for b in boxes) + 0.5, max(b[3] for b in boxes) + 0.5)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    chip.lib.write_gds(out)
    print(f"preamp: {out}")


def feedback_unit(cell, x, y, side, toward):
    """0.1 pF unit with a small top contact and a neck to the IN strap.

    The kit's cell covers the whole plate with TopMetal1, whose edge Magic
    couples to the bottom plate's margin, about 1 fF a unit. A 2.5 um pad
    keeps that coupling near a tenth, and every unit is drawn the same.
    """
    rect(cell, METALS[M5], x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
    rect(cell, MIM, x, y, x + side, y + side)
    cx, cy = x + side / 2, y + side / 2
    rect(cell, METALS[TM1], cx - 1.26, cy - 1.26, cx + 1.26, cy + 1.26)
    cuts(cell, VMIM, cx - 1.26, cy - 1.26, cx + 1.26, cy + 1.26, 0.42, 0.84, 0.42)
    rect(cell, METALS[TM1], min(cx, toward), cy - 0.83, max(cx, toward), cy + 0.83)


def check_stubs(m2, m4, tracks):
    """Stubs of different nets on one metal must not touch."""
    for level, stubs in ((M2, [(net, x, y) for _, net, x, y in m2]), (M4, m4)):
        spans = []
        for net, x, y in stubs:
            t0, t1 = tracks[net]
            spans.append((net, x, min(y, t0), max(y, t1)))
        for i, (net, x, y0, y1) in enumerate(spans):
            for other, ox, oy0, oy1 in spans[i + 1:]:
                width = STUB if level == M2 else 0.6
                if net != other and abs(x - ox) < width + 0.25 and y0 < oy1 and oy0 < y1:
                    raise SystemExit(f"preamp: {net} and {other} stubs collide near x={x:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: preamp.py PCELLS.gds OUT.gds")
    build(sys.argv[1], sys.argv[2])
