#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# comparator.py    placement and wiring of the comparator
# ---------------------------------------------------------------------------
import math

import gdstk

import kit
from kit import LI, MCON, MET1, MET2, VIA1, VIA2

DEVICES = kit.BUILD / "comparator_devices"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Load array columns from the left: x a dummy, p or n a fixed unit of that
# load, 8p and 421p the trim segments of group 8 and of groups 4, 2 and 1.
ARRAY = "x n p p n n p p n n p 8p 8n 421n 421p p n n p p n n p p n x".split()
PITCH = 2.12
CENTRE = 12.5 * PITCH

# fixed units of each load in chain order, from group0 to pre
LOAD = {"p": [15, 18, 19, 22, 23, 2, 3, 6, 7, 10],
        "n": [9, 8, 5, 4, 1, 24, 21, 20, 17, 16]}
DUMMIES = [0, 25]

# Taps inside the array rise to the trim channel on met3. Each is a column,
# a head or the junction below segment k of a 421 column (segment 0 at the
# group0 end), and a sideways shift in pitches that clears the other risers.
DEEP_RISERS = {"group3_p": (11, "bottom", -0.5), "group3_n": (12, "bottom", 0.5),
               "group1_p": (14, 0, 0.0),         "group1_n": (13, 0, 0.0),
               "group2_p": (14, 2, 0.5),         "group2_n": (13, 2, 0.5)}
TRIM_ORDER = ["p0", "p1", "p2", "p3", "n3", "n2", "n1", "n0"]
BOUNDARY_NETS = ["group1_p", "group2_p", "group3_p", "vdd", "group3_n", "group2_n", "group1_n"]

# centre of each row above the one below
ROW_STEP = {"pair": 14.12, "latch": 10.53, "cross": 4.78, "top": 4.16, "clock": 3.76, "kit": 2.33}
TRACK = 0.7

# The pull-up rings abut at two heights, so they carry no side contacts,
# which would sit too close to the neighbour's.
DEVICE_LIST = {
    "unit":    ("res_high_po_0p35", "l 299.7 guard 0"),
    "segment": ("res_high_po_0p35", "l 29.1 guard 0"),
    "pair":    ("nfet_01v8",        "w 12.5 l 2 nf 1 topc 0 viagb 100"),
    "tail":    ("nfet_01v8",        "w 2 l 4 nf 1 topc 0 viagb 100"),
    "trim":    ("pfet_01v8",        "w 6 l 0.15 nf 1 botc 0 viagt 100"),
    "latch":   ("nfet_01v8",        "w 4 l 1 nf 1 topc 0 viagb 100"),
    "cross_n": ("nfet_01v8",        "w 1 l 0.5 nf 1 botc 0 viagb 100"),
    "cross_p": ("pfet_01v8",        "w 1 l 0.5 nf 1 topc 0 viagt 100 glc 0 grc 0"),
    "reset":   ("pfet_01v8",        "w 0.5 l 0.15 nf 1 topc 0 viagt 100 glc 0 grc 0"),
    "clock":   ("nfet_01v8",        "w 2 l 0.15 nf 1 topc 0 viagt 100"),
    "cap":     ("cap_mim_m3_1",     "w 8.85 l 8.85"),
}

# set-reset row from the left, as kit cell, width and mirrored
KIT_ROW = [("tapvpwrvgnd_1", 0.46, False), ("inv_1", 1.38, False), ("nor2_1", 1.38, False),
           ("nor2_1",        1.38, True),  ("inv_1", 1.38, True),  ("tapvpwrvgnd_1", 0.46, False)]
# pin contacts from the first inverter's left edge and the ground rail
KIT_PINS = {"latch_a": [(0.485, 1.195)],           "latch_b": [(5.035, 1.195)],
            "set":     [(0.885, 2.0), (2.5, 1.2)], "out":     [(1.64, 1.2), (3.46, 0.6)],
            "out_b":   [(2.06, 0.6), (3.88, 1.2)], "reset":   [(3.02, 1.2), (4.635, 2.0)]}


def column_x(column):
    return column * PITCH


VSS_X = (column_x(0) - 1.2, column_x(25) + 1.2)
VDD_X = column_x(25) + 2.5


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
class Mos:
    """A placed transistor with its strips, gate pad and ring rail."""

    def __init__(self, draw, cell, x, y):
        draw.place(cell, x, y)
        metal = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == MET1]
        ring = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LI]
        tall = sorted((b for b in metal if b[1][1] - b[0][1] > b[1][0] - b[0][0]), key=lambda b: b[0][0])
        flat = [b for b in metal if b[1][1] - b[0][1] <= b[1][0] - b[0][0]]
        rail = max(flat, key=lambda b: abs(b[0][1] + b[1][1]))
        gate = min(flat, key=lambda b: abs(b[0][1] + b[1][1]))
        self.x, self.y = x, y
        self.half_y = max(b[1][1] for b in ring) - 0.085
        self.left, self.right = (x + (b[0][0] + b[1][0]) / 2 for b in (tall[0], tall[-1]))
        self.low, self.high = y + tall[0][0][1], y + tall[0][1][1]
        self.rail = (y + rail[0][1], y + rail[1][1])
        self.gate = (x, y + (gate[0][1] + gate[1][1]) / 2)

    def side(self, sign):
        return self.left if sign < 0 else self.right


def narrow_via(draw, x, y, low=1, high=2, flat=False):
    """Via 1 with pads that fit a 0.23 um strip, then the kit's stack above."""
    w, h = (0.18, 0.13) if flat else (0.13, 0.18)
    if low == 1:
        draw.rect(MET1, x - w, y - h, x + w, y + h)
        draw.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        draw.rect(MET2, x - w, y - h, x + w, y + h)
    if high > 2:
        draw.rect(MET2, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        draw.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        draw.stack(x, y, 3, high)


def vss_rail(draw, y0, y1):
    draw.rect(MET1, VSS_X[0], y0, VSS_X[1], y1)
    for x in VSS_X:
        draw.stack(x, (y0 + y1) / 2, 1, 3)


def vdd_rail(draw, x, y0, y1):
    draw.rect(MET1, x, y0, VDD_X, y1)
    draw.stack(VDD_X, (y0 + y1) / 2, 1, 4)


# ---------------------------------------------------------------------------
# Load array
# ---------------------------------------------------------------------------
class Array:
    def __init__(self, draw, devices):
        self.draw = draw
        self.height = 2 * devices["unit"].bounding_box()[1][1]
        self.heads = {"top": self.height - 1.28, "bottom": 1.28}
        self.junctions = {}
        segment = 2 * devices["segment"].bounding_box()[1][1]
        for column, kind in enumerate(ARRAY):
            x = column_x(column)
            if len(kind) == 1:
                draw.place(devices["unit"], x, self.height / 2)
                continue
            count = sum(int(digit) for digit in kind[:-1])
            step = (self.height - segment) / (count - 1)
            centres = [round(self.height - segment / 2 - k * step, 2) for k in range(count)]
            for k, y in enumerate(centres):
                draw.place(devices["segment"], x, y)
                if k + 1 < count:
                    low, high = centres[k + 1] + segment / 2 - 2.3, y - segment / 2 + 2.3
                    draw.vwire(1, x, low, high, 0.25)
                    self.junctions[column, k] = (low + high) / 2

    def straps(self):
        """Straps as (end, column, column), and the column and end where each load leaves."""
        straps, exits = [], {}
        for side, load in LOAD.items():
            eight, groups = ARRAY.index(f"8{side}"), ARRAY.index(f"421{side}")
            straps += [("bottom", eight, groups), ("top", groups, load[0])]
            end = "top"
            for a, b in zip(load, load[1:]):
                end = "bottom" if end == "top" else "top"
                straps.append((end, a, b))
            exits[side] = (load[-1], "bottom" if end == "top" else "top")
        return straps, exits

    def draw_straps(self, straps):
        """Met2 tracks beyond each end, reached by met1 stubs from the heads."""
        edges = {}
        for end, sign, base in (("top", 1, self.height + 0.9), ("bottom", -1, -0.9)):
            spans = {index: sorted((column_x(a), column_x(b)))
                     for index, (e, a, b) in enumerate(straps) if e == end}
            track_of, count = kit.allocate(spans)
            for index, (x0, x1) in spans.items():
                y = base + sign * TRACK * track_of[index]
                for x in (x0, x1):
                    self.draw.vwire(1, x, self.heads[end], y, 0.3)
                    self.draw.stack(x, y, 1, 2)
                self.draw.hwire(2, x0, x1, y, 0.3)
            edges[end] = base + sign * TRACK * (count - 1)
        return edges

    def riser(self, column, source, shift=0.0):
        """Stack up to met3 at a head or junction, moved sideways by shift pitches."""
        x, target = column_x(column), column_x(column + shift)
        y = self.heads[source] if source in self.heads else self.junctions[column, source]
        if shift:
            self.draw.hwire(1, x, target, y, 0.3)
        self.draw.stack(target, y, 1, 3)
        return target, y


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def build():
    library = gdstk.Library("comparator")
    devices = kit.load(library, DEVICES, DEVICE_LIST)
    cells = kit.standard_cells(library, [f"sky130_fd_sc_hd__{name}" for name, _, _ in KIT_ROW])
    draw = kit.SquareDrawing(library.new_cell("comparator"))

    array = Array(draw, devices)
    straps, exits = array.straps()
    edges = array.draw_straps(straps)

    # risers into the trim channel
    risers = {name: array.riser(*spec) for name, spec in DEEP_RISERS.items()}
    for side, load in LOAD.items():
        risers[f"group0_{side}"] = array.riser(load[0], "top")
        risers[f"vdd_{side}"] = array.riser(ARRAY.index(f"8{side}"), "top")
    pre_risers = {side: array.riser(*exit) for side, exit in exits.items()}

    # dummy columns tied to the vss spines at both heads
    for column in DUMMIES:
        spine = VSS_X[column > len(ARRAY) / 2]
        for y in array.heads.values():
            draw.hwire(1, column_x(column), spine, y, 0.3)
            draw.stack(spine, y, 1, 3)

    # ---------------------------------------------------------------- trim pfets
    # Neighbours share a drain or source net, joined by a bridge low in the
    # strips, and each net drops to its own track in the channel below.
    trim_x = [CENTRE + (index - 3.5) * 1.58 for index in range(len(TRIM_ORDER))]
    drop_x = dict(zip(BOUNDARY_NETS, [(a + b) / 2 for a, b in zip(trim_x, trim_x[1:])]))
    drop_x["group0_p"], drop_x["group0_n"] = trim_x[0] - 0.22, trim_x[-1] + 0.22
    sources = {net: [x] for net, x in drop_x.items()}
    for name, (x, _) in risers.items():
        sources[name.split("_")[0] if name.startswith("vdd") else name].append(x)
    sources["vdd"].append(VDD_X)
    track_of, count = kit.allocate({net: (min(xs), max(xs)) for net, xs in sources.items()})
    channel = edges["top"] + 1.2
    track_y = {net: channel + TRACK * index for net, index in track_of.items()}

    trim_y = channel + TRACK * count + 4.6
    trims = [Mos(draw, devices["trim"], x, trim_y) for x in trim_x]
    for name, trim in zip(TRIM_ORDER, trims):
        gx, gy = trim.gate
        draw.rect(MET1, gx - 0.145, gy - 0.175, gx + 0.145, gy + 0.175)
        draw.label(1, f"trim_{name}", gx, gy)
    vdd_rail(draw, trim_x[0] - 0.765, *trims[0].rail)
    bridge_y = trims[0].low + 0.3
    for a, b in zip(trims, trims[1:]):
        draw.hwire(1, a.right, b.left, bridge_y, 0.3)

    for net, xs in sources.items():
        y = track_y[net]
        draw.hwire(2, min(xs) - 0.2, max(xs) + 0.2, y, 0.3)
        boundary = net in BOUNDARY_NETS
        draw.vwire(1, drop_x[net], y, bridge_y if boundary else trims[0].low, 0.3 if boundary else 0.23)
        draw.stack(drop_x[net], y, 1, 2)
        if net.startswith("group"):
            draw.label(2, net, (min(xs) + max(xs)) / 2, y)
    for name, (x, y) in risers.items():
        top = track_y[name.split("_")[0] if name.startswith("vdd") else name]
        draw.vwire(3, x, y, top, 0.3)
        draw.stack(x, top, 2, 3)
    draw.stack(VDD_X, track_y["vdd"], 2, 4)

    # ---------------------------------------------------------------- preamplifier
    # dummy, inp, inn, inn, inp, dummy; drains outward on the inp halves and
    # inward on the inn halves, sources shared across the rings between
    pair_y = trim_y + ROW_STEP["pair"]
    pair = [Mos(draw, devices["pair"], CENTRE + (i - 2.5) * 3.43, pair_y) for i in range(6)]
    dummy_a, inp_a, inn_a, inn_b, inp_b, dummy_b = pair
    rail_y = sum(pair[0].rail) / 2
    vss_rail(draw, *pair[0].rail)
    for dummy in (dummy_a, dummy_b):
        draw.rect(MET1, dummy.left - 0.115, pair[0].rail[0], dummy.right + 0.115, dummy.low + 0.2)

    gate_y = pair[0].gate[1]
    draw.hwire(1, inn_a.x, inn_b.x, gate_y, 0.23)
    draw.label(1, "inn", CENTRE, gate_y)
    for device in (inp_a, inp_b):
        draw.stack(device.x, gate_y, 1, 3)
    draw.hwire(3, inp_a.x, inp_b.x, gate_y, 0.3)
    draw.label(3, "inp", CENTRE - 3.43, gate_y)

    tail_y, pre_p_y, pre_n_y = pair_y - 4.5, pair_y + 1.0, pair_y + 3.0
    for a, b in ((inp_a, inn_a), (inn_b, inp_b)):
        draw.hwire(1, a.right, b.left, tail_y, 0.3)
        draw.stack((a.x + b.x) / 2, tail_y, 1, 2)
    draw.hwire(1, inn_a.right, inn_b.left, pre_p_y, 0.3)
    draw.stack(CENTRE, pre_p_y, 1, 4)
    for x in (inp_a.left, inp_b.right):
        draw.stack(x, pre_n_y, 1, 2)
    draw.hwire(2, inp_a.left, inp_b.right, pre_n_y, 0.3)

    # tails under the capacitors, their rings on the pair's rail
    nbias_y = pair_y - 7.7
    tails = []
    for sign in (-1, 1):
        tail = Mos(draw, devices["tail"], CENTRE + sign * 14.4, rail_y + 1.63)
        tails.append(tail)
        outer = tail.side(sign)
        draw.stack(tail.side(-sign), tail_y, 1, 2)
        draw.hwire(1, outer, outer + sign, tail.y, 0.3)
        draw.vwire(1, outer + sign, rail_y, tail.y + 0.15, 0.3)
        draw.stack(tail.x, tail.gate[1], 1, 2)
        draw.vwire(2, tail.x, nbias_y, tail.gate[1], 0.3)
    draw.hwire(2, tails[0].right, tails[1].left, tail_y, 0.3)
    draw.hwire(2, tails[0].x - 0.15, tails[1].x + 0.15, nbias_y, 0.3)
    draw.label(2, "nbias", CENTRE, nbias_y)

    # pre-node capacitors, top plates to the hub, bottom plates to the spines
    cap_y = pair_y + 7.09 - 4.625
    for sign, spine in zip((-1, 1), VSS_X):
        x = CENTRE + sign * 17.355
        draw.place(devices["cap"], x, cap_y, rotation=math.pi * (sign < 0), x_reflection=sign < 0)
        draw.hwire(4, x + sign * 5.095, spine, cap_y, 0.48)
        draw.stack(spine, cap_y, 3, 4)
        draw.hwire(4, CENTRE + sign * 1.215, x - sign * 4.0, pre_n_y, 0.5)

    # Pre nodes rise from the array on met3 and turn to met4 below the pair.
    # The p turn sits lower, so a p riser from anywhere passes under the n one.
    anchors = {"p": column_x(10), "n": column_x(16)}
    turns = {"p": pair_y - 9.3, "n": pair_y - 8.5}
    for side, (x, y) in pre_risers.items():
        draw.vwire(3, x, y, turns[side], 0.3)
        draw.stack(x, turns[side], 3, 4)
        draw.hwire(4, x, anchors[side], turns[side], 0.4)
        draw.vwire(4, anchors[side], turns[side], pre_n_y, 0.4)
    draw.label(4, "pre_p", CENTRE - 6.5, pre_n_y)
    draw.label(4, "pre_n", CENTRE + 6.5, pre_n_y)

    # ---------------------------------------------------------------- StrongARM latch
    latch_y = pair_y + ROW_STEP["latch"]
    latch_p = Mos(draw, devices["latch"], CENTRE - 1.215, latch_y)
    latch_n = Mos(draw, devices["latch"], CENTRE + 1.215, latch_y)
    vss_rail(draw, *latch_p.rail)
    draw.hwire(4, CENTRE - 1.215, CENTRE, pre_p_y, 0.4)
    draw.vwire(4, CENTRE - 1.215, pre_p_y, latch_p.gate[1], 0.4)
    draw.vwire(4, CENTRE + 1.215, pre_n_y, latch_n.gate[1], 0.4)
    draw.stack(CENTRE + 1.215, pre_n_y, 2, 4)
    for device in (latch_p, latch_n):
        draw.stack(device.x, device.gate[1], 1, 4)
    sa_y = latch_y + 0.2
    draw.hwire(1, latch_p.right, latch_n.left, sa_y, 0.3)
    draw.stack(CENTRE, sa_y, 1, 4)

    cross_y = latch_y + ROW_STEP["cross"]
    cross_na = Mos(draw, devices["cross_n"], CENTRE - 0.965, cross_y)
    cross_nb = Mos(draw, devices["cross_n"], CENTRE + 0.965, cross_y)
    vss_rail(draw, *cross_na.rail)

    # pull-ups, the resets' ring tops level with the cross pair's
    top_y = cross_y + ROW_STEP["top"]
    cross_pa = Mos(draw, devices["cross_p"], CENTRE - 0.965, top_y)
    cross_pb = Mos(draw, devices["cross_p"], CENTRE + 0.965, top_y)
    reset_y = top_y + cross_pa.half_y - 0.905
    reset_da, reset_a, reset_b, reset_db = (Mos(draw, devices["reset"], CENTRE + dx, reset_y)
                                            for dx in (-4.3, -2.72, 2.72, 4.3))
    vdd_rail(draw, reset_da.x - 0.765, *cross_pa.rail)
    for strip, device in ((reset_da.right, reset_da), (reset_a.right, reset_a), (cross_pa.left, cross_pa),
                          (cross_pb.right, cross_pb), (reset_b.left, reset_b), (reset_db.left, reset_db)):
        draw.vwire(1, strip, device.high - 0.1, cross_pa.rail[0] + 0.05, 0.23)

    # latch nodes, each crossing over to the far gates on met3
    row_y = top_y + 0.43
    cross_gap = cross_y + cross_na.half_y + 0.55
    for sign, n, p, reset, level in ((-1, cross_na, cross_pa, reset_a, cross_gap + 0.8),
                                     (1, cross_nb, cross_pb, reset_b, cross_gap)):
        inner, far = CENTRE + sign * 0.57, CENTRE - sign * 0.965
        for x, y in ((inner, cross_y - 0.15), (inner, row_y), (reset.side(sign), row_y)):
            narrow_via(draw, x, y)
        draw.vwire(2, inner, cross_y - 0.15, row_y, 0.14)
        draw.hwire(2, reset.side(sign), inner, row_y, 0.26)
        draw.vwire(1, n.x, n.gate[1], p.gate[1], 0.23)
        narrow_via(draw, inner, level, low=2, high=3)
        narrow_via(draw, far, level, high=3)
        draw.hwire(3, inner, far, level, 0.3)

    # drain nodes down the outside of the latch
    for sign, latch, n, reset in ((-1, latch_p, cross_na, reset_da), (1, latch_n, cross_nb, reset_db)):
        spine = CENTRE + sign * 6.2
        points = [(latch.side(sign), latch_y + 1.2), (n.side(sign), cross_y - 0.15), (reset.side(sign), row_y)]
        draw.stack(*points[0], 1, 2)
        for x, y in points[1:]:
            narrow_via(draw, x, y)
        for x, y in points:
            draw.hwire(2, x, spine, y, 0.26)
        draw.vwire(2, spine, latch_y + 1.07, row_y + 0.13, 0.3)

    # clocked tail above the pull-ups, so that the strobe stays in the top rows
    clock_y = top_y + ROW_STEP["clock"]
    clock = Mos(draw, devices["clock"], CENTRE, clock_y)
    narrow_via(draw, clock.left, clock_y + 0.6, high=4)
    draw.vwire(4, CENTRE, sa_y, clock_y + 0.6, 0.4)
    draw.vwire(1, clock.right, clock.high - 0.1, clock.rail[0] + 0.05, 0.23)
    strobe_y = reset_a.gate[1]
    for device in (reset_da, reset_a, reset_b, reset_db):
        narrow_via(draw, device.x, strobe_y, high=3, flat=True)
    narrow_via(draw, CENTRE, clock.gate[1], high=3, flat=True)
    draw.hwire(3, reset_da.x - 0.25, reset_db.x + 0.25, strobe_y, 0.3)
    draw.vwire(3, CENTRE, strobe_y, clock.gate[1], 0.3)

    # The latch nodes cross at two heights below the strobe, and the upper one
    # took 0.08 fF more from it, a 0.37 mV offset. A second strobe line as far
    # below the lower crossing keeps the two couplings alike.
    mirror_y = 2 * cross_gap + 0.8 - strobe_y
    draw.hwire(3, reset_da.x - 0.25, reset_db.x + 0.25, mirror_y, 0.3)
    for x in (reset_da.x - 0.25, reset_db.x + 0.25):
        draw.vwire(3, x, mirror_y, strobe_y, 0.3)
    draw.label(3, "strobe", CENTRE - 3.5, strobe_y)

    # ---------------------------------------------------------------- set-reset latch
    # The kit cells carry no met1 rails of their own, so the row's are drawn here.
    row = clock_y + ROW_STEP["kit"]
    draw.rect(MET1, clock.x - 0.765, clock.rail[0], clock.x + 0.765, row)
    start = CENTRE - 2.76
    x = start - KIT_ROW[0][1]
    for name, width, mirrored in KIT_ROW:
        kit_cell = cells[f"sky130_fd_sc_hd__{name}"]
        if mirrored:
            draw.place(kit_cell, x + width, row, rotation=math.pi, x_reflection=True)
        else:
            draw.place(kit_cell, x, row)
        x += width
    vss_rail(draw, row - 0.24, row + 0.24)
    vdd_rail(draw, start - KIT_ROW[0][1], row + 2.48, row + 2.96)

    for net, points in KIT_PINS.items():
        for x, y in points:
            draw.rect(MCON, start + x - 0.085, row + y - 0.085, start + x + 0.085, row + y + 0.085)
            narrow_via(draw, start + x, row + y)
    for net in ("latch_a", "latch_b"):
        x, y = KIT_PINS[net][0]
        draw.vwire(2, start + x, row_y, row + y, 0.2)
    for index, net in enumerate(["set", "out", "out_b", "reset"]):
        y = row + 3.4 + 0.8 * index
        xs = [start + x for x, _ in KIT_PINS[net]]
        for x, (_, pin_y) in zip(xs, KIT_PINS[net]):
            draw.vwire(2, x, row + pin_y, y, 0.2)
            narrow_via(draw, x, y, low=2, high=3)
        draw.hwire(3, min(xs), max(xs), y, 0.3)
        if net != "out_b":
            draw.label(3, net, (min(xs) + max(xs)) / 2, y)

    # ---------------------------------------------------------------- supplies
    top = row + 6.3
    for x in VSS_X:
        draw.vwire(3, x, array.heads["bottom"] - 0.25, top, 0.5)
    draw.vwire(4, VDD_X, track_y["vdd"] - 0.25, top, 0.5)
    draw.label(3, "vss", VSS_X[0], top - 1.0)
    draw.label(4, "vdd", VDD_X, top - 1.0)

    kit.BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(kit.BUILD / "comparator.gds"))
    return library


def main():
    kit.run("comparator", DEVICE_LIST, DEVICES, build,
            [("trim pfets, preamplifier and latches", None, 302, None, None),
             ("StrongARM and set-reset latch", CENTRE - 7, 338, CENTRE + 7, None)], size=(10, 7.5))


if __name__ == "__main__":
    main()
