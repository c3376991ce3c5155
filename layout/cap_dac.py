#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cap_dac.py    placement and wiring of the cap_dac array
# ---------------------------------------------------------------------------
# Writes build/gds/cap_dac.gds, and with --png also doc/cap_dac_layout.png.
# Every device comes from Magic's own generator, and this script only places
# the instances and draws wires, vias and labels.

import math

import gdstk

import kit
from kit import MET1, MET2, MET3, MET4

DEVICES = kit.BUILD / "devices"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Rows from the top, columns 0 to 5. Digits are bits, d the MSB-side dummy,
# b the bridge, x a unit with both plates at vss, and a dot the opening that
# holds the lsb reset switches. Point pairs about the centre carry the same
# MSB bit, except the single bit 3 and dummy. The bridge's bottom plate is the
# top node, so its neighbours are vss dummies and the MSB dummy, whose weight
# never enters a code step.
FLOORPLAN = """
    7 6 x x 7 6
    6 7 x b d 7
    7 5 2 x 7 5
    4 7 0 2 6 7
    7 6 2 1 7 4
    5 7 1 2 5 7
    7 3 . . 7 6
    6 7 x x 6 7
"""
PITCH_X, PITCH_Y = 7.0, 5.6
COLUMNS, ROWS = 6, 8
LSB_BITS = "210"

# Unit geometry about its centre, unmirrored. Met4 covers capm on the left and
# the bottom-plate contact at the right edge.
UNIT_HALF_X, UNIT_HALF_Y = 2.93, 2.2
PATCH = (-2.535, -1.805, 1.075, 1.805)
CONTACT = (2.43, -2.14, 2.91, 2.14)

# Switch bank: one column per plate, rows from the bottom
BANK_COLUMNS = ["7", "6", "5", "4", "3", "2", "1", "0", "d"]
REFERENCE_WIDTHS = {"7": 8, "6": 4, "5": 2, "4": 1, "3": 1, "2": 1, "1": 2, "0": 1}
BANK_PITCH_X, BANK_PITCH_Y = 4.0, 4.8
STUB = 1.5


def port_suffix(bit):
    return "_dummy" if bit == "d" else bit


# ---------------------------------------------------------------------------
# Devices from the kit's generator
# ---------------------------------------------------------------------------
def device_list():
    devices = {"unit": ("cap_mim_m3_1", "w 4 l 4"),
               "nfet": ("nfet_01v8", "w 0.42 l 0.15 nf 1 viagt 100"),
               "pfet": ("pfet_01v8", "w 0.42 l 0.15 nf 1 viagt 100")}
    for width in sorted(set(REFERENCE_WIDTHS.values())):
        devices[f"pfet_w{width}"] = ("pfet_01v8", f"w {width} l 0.15 nf 1 viagt 100")
    return devices


def unit_centre(column, row):
    return column * PITCH_X, row * PITCH_Y


def mirrored(column):
    return column == 2


def patch_box(column, row):
    x, y = unit_centre(column, row)
    x0, y0, x1, y1 = PATCH
    if mirrored(column):
        x0, x1 = -x1, -x0
    return x + x0, y + y0, x + x1, y + y1


def place_unit(cell, unit, column, row):
    x, y = unit_centre(column, row)
    if mirrored(column):
        cell.add(gdstk.Reference(unit, (x, y), rotation=math.pi, x_reflection=True))
    else:
        cell.add(gdstk.Reference(unit, (x, y)))


# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
def floorplan():
    rows = [line.split() for line in FLOORPLAN.strip().splitlines()]
    return {(column, ROWS - 1 - index): symbol
            for index, line in enumerate(rows) for column, symbol in enumerate(line)}


def draw_array(draw, unit, plan):
    ring = [(c, r) for c in range(-1, COLUMNS + 1) for r in range(-1, ROWS + 1)
            if c in (-1, COLUMNS) or r in (-1, ROWS)]
    dummies = ring + [key for key, symbol in plan.items() if symbol == "x"]
    for key, symbol in list(plan.items()) + [(key, "x") for key in ring]:
        if symbol != ".":
            place_unit(draw.cell, unit, *key)

    # Dummies have both plates tied and are linked to their neighbours on met4,
    # because the kit keeps other met3 1.2 um from a MIM bottom plate.
    top_gap = (0, -1)
    for column, row in dummies:
        x0, y0, x1, y1 = patch_box(column, row)
        x, y = unit_centre(column, row)
        if mirrored(column):
            draw.rect(MET4, x - 2.5, y0, x0 + 0.1, y1)
        else:
            draw.rect(MET4, x1 - 0.1, y0, x + 2.5, y1)
        if (column + 1, row) in dummies and (column, row) != top_gap:
            half = 2.14 if mirrored(column + 1) else PATCH[3]
            draw.rect(MET4, x + 2.4, y - half, x + PITCH_X - 2.4, y + half)
        if (column, row + 1) in dummies and not (row == ROWS - 1 and column in (2, 3)):
            xm = (x0 + x1) / 2
            draw.vwire(4, xm, y + 1.7, y + PITCH_Y - 1.7, 1.0)

    # The top bus cuts the upper corridor off from the ring, so the corridor
    # reaches the ring from its bottom plate on met2.
    for row in (ROWS - 1, ROWS):
        x, y = unit_centre(3, row)
        yv = y + 1.6 if row < ROWS else y - 1.5
        draw.rect((69, 44), x + 1.8, yv - 0.1, x + 2.0, yv + 0.1)
    x = unit_centre(3, 0)[0] + 1.9
    draw.vwire(2, x, (ROWS - 1) * PITCH_Y + 1.35, ROWS * PITCH_Y - 1.25, 0.4)

    # vss met4 shield between the LSB-side contacts and the MSB top plates,
    # tied to the corridor dummies beside it
    shield = 3.5 * PITCH_X
    bridge_row = [key for key, symbol in plan.items() if symbol == "b"][0][1]
    bridge_y = bridge_row * PITCH_Y
    ties = [r for (c, r), symbol in plan.items() if c == 3 and symbol == "x"]
    for y0, y1 in ((-UNIT_HALF_Y, bridge_y - 0.85), (bridge_y + 0.85, (ROWS - 1) * PITCH_Y + UNIT_HALF_Y)):
        draw.vwire(4, shield, y0, y1, 0.35)
        for row in ties:
            if y0 < row * PITCH_Y < y1:
                draw.hwire(4, 3 * PITCH_X + CONTACT[0], shield + 0.175, row * PITCH_Y, 1.0)

    # top node, a strap over each MSB column and a bus above row 7
    bus_y = (ROWS - 0.5) * PITCH_Y
    strap_x = {c: patch_box(c, 0)[0] + 1.8 for c in (0, 1, 4, 5)}
    for column, x in strap_x.items():
        draw.vwire(4, x, 0, bus_y + 0.2, 1.0)
    draw.hwire(4, strap_x[0] - 0.5, strap_x[5] + 0.5, bus_y, 0.4)
    draw.label(4, "top", strap_x[5], bus_y)

    # bridge bottom plate to the top plate on its right
    bridge_x = 3 * PITCH_X
    draw.rect(MET4, bridge_x + CONTACT[0], bridge_y - 0.5, patch_box(4, bridge_row)[0] + 0.3, bridge_y + 0.5)

    # The lsb node joins the column 2 top plates by a strap and column 3 by links
    # across the middle gap, placed clear of the tracks below. A row with no room
    # for a link joins over column 3, and a path up the middle gap reaches the bridge.
    lsb_strap = patch_box(2, 0)[0] + 1.8
    middle = 2.5 * PITCH_X
    lsb_units = {(c, r) for (c, r), symbol in plan.items() if symbol in LSB_BITS}
    hole_y = [r for (c, r), symbol in plan.items() if symbol == "."][0] * PITCH_Y
    column2 = sorted(r for c, r in lsb_units if c == 2)
    column3 = sorted(r for c, r in lsb_units if c == 3)

    def link_y(row):
        tracks = len({s for (c, r), s in plan.items() if r == row and s not in "xb."})
        y = row * PITCH_Y - UNIT_HALF_Y + 0.6 + (tracks - 1) * 0.75 + 0.7
        return y if y + 0.25 < row * PITCH_Y + PATCH[3] else None

    draw.vwire(4, lsb_strap, hole_y + 1.7, link_y(column2[-1]), 1.0)
    linked = [row for row in column3 if link_y(row) is not None]
    for row in linked:
        draw.hwire(4, lsb_strap, patch_box(3, row)[0] + 0.3, link_y(row), 0.5)
    for row in column3:
        if row not in linked:
            near = min(linked, key=lambda r: abs(r - row))
            x = patch_box(3, row)[0] + 1.8
            draw.vwire(4, x, min(row, near) * PITCH_Y, max(row, near) * PITCH_Y, 1.0)
    bridge_link = bridge_y + 0.9
    draw.hwire(4, lsb_strap, middle + 0.25, link_y(column2[-1]), 0.5)
    draw.vwire(4, middle, link_y(column2[-1]) - 0.25, bridge_link + 0.25, 0.5)
    draw.hwire(4, middle - 0.25, patch_box(3, bridge_row)[0] + 0.3, bridge_link, 0.5)
    draw.label(4, "lsb", lsb_strap, column2[0] * PITCH_Y)
    return strap_x, bridge_row, lsb_strap, hole_y


def draw_tracks(draw, plan, bus_x, left_bus_x):
    """Bottom plates on met2 under each row, out to the buses at the sides."""
    low = {}
    for row in range(ROWS):
        bits = sorted({s for (c, r), s in plan.items() if r == row and s not in "xb."})
        for index, bit in enumerate(bits):
            y = row * PITCH_Y - UNIT_HALF_Y + 0.6 + index * 0.75
            units = [c for (c, r), s in plan.items() if r == row and s == bit]
            # nothing passes below the lsb opening or the lsb path to the bridge
            left = [c for c in units if (row < 2 or row > 5) and c < 2]
            right = [c for c in units if c not in left]
            for column in units:
                x = unit_centre(column, row)[0] + (-1.9 if mirrored(column) else 1.9)
                draw.rect((69, 44), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            ends = []
            if left:
                ends.append((left_bus_x[bit] - 0.2, max(unit_centre(c, row)[0] for c in left) + 2.1, left_bus_x[bit]))
            if right:
                ends.append((min(unit_centre(c, row)[0] for c in right) - 2.1, bus_x[bit] + 0.2, bus_x[bit]))
            for x0, x1, bus in ends:
                draw.hwire(2, x0, x1, y, 0.3)
                draw.rect((68, 44), bus - 0.075, y - 0.075, bus + 0.075, y + 0.075)
                low[bus] = min(low.get(bus, y), y)
    return low


# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------
def place_switch(draw, device, x, y):
    """Places a generated MOS turned a quarter, and returns its pad positions."""
    draw.cell.add(gdstk.Reference(device, (x, y), rotation=math.pi / 2))
    boxes = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == MET1]
    upper = [b for b in boxes if b[0][1] > 0]
    gate = [b for b in upper if abs(b[0][0] + 0.145) < 1e-6][0]
    body = [b for b in upper if b[0][0] < -0.5][0]
    return {"gate": (x - (gate[0][1] + gate[1][1]) / 2, y), "body": (x - (body[0][1] + body[1][1]) / 2, y)}


def switch(draw, device, x, y, upper, lower, gate_label):
    """Upper pad up to a via stack at y + STUB, lower pad down to one at y - STUB."""
    pads = place_switch(draw, device, x, y)
    gx = pads["gate"][0] - x
    for side in (gx, -gx):
        draw.rect(MET1, x + side - 0.115, y - 0.2, x + side + 0.115, y + 0.2)
    draw.vwire(1, x, y + 0.105, y + STUB, 0.3)
    draw.vwire(1, x, y - STUB, y - 0.105, 0.3)
    upper(x, y + STUB)
    lower(x, y - STUB)
    if gate_label:
        draw.label(1, gate_label, *pads["gate"])
    return pads


def draw_bank(draw, devices, bank_x, bank_y):
    rows = {"ground": bank_y, "input_n": bank_y + BANK_PITCH_Y,
            "input_p": bank_y + 2 * BANK_PITCH_Y, "reference": bank_y + 3 * BANK_PITCH_Y}
    top_of_strap = {}
    column_x = {bit: bank_x + i * BANK_PITCH_X for i, bit in enumerate(BANK_COLUMNS)}

    def to_rail(x, y):
        draw.stack(x, y, 1, 3)

    def to_strap(bit):
        def route(x, y):
            sx = column_x[bit] + 0.7
            draw.hwire(1, min(x, sx) - 0.15, max(x, sx) + 0.2, y, 0.4)
            draw.stack(sx, y, 1, 2)
            top_of_strap[bit] = max(top_of_strap.get(bit, y), y)
        return route

    # reference pfets abut in one n-well on vref, sharing guard-ring sides
    x = bank_x - 0.5
    previous = None
    for bit in BANK_COLUMNS:
        if bit not in REFERENCE_WIDTHS:
            continue
        device = devices[f"pfet_w{REFERENCE_WIDTHS[bit]}"]
        a = REFERENCE_WIDTHS[bit] / 2
        x = x + (previous + a + 1.66 if previous is not None else 0)
        previous = a
        pads = switch(draw, device, x, rows["reference"], to_rail, to_strap(bit), f"reference{bit}_b")
        if bit == BANK_COLUMNS[0]:
            body = pads["body"][0]
    draw.vwire(1, body, rows["reference"], rows["reference"] + STUB, 0.2)
    draw.stack(body, rows["reference"] + STUB, 1, 3)

    # input gates and ground switches, one column a plate
    for bit in BANK_COLUMNS:
        x = column_x[bit]
        suffix = port_suffix(bit)
        pads = switch(draw, devices["nfet"], x, rows["ground"], to_rail, to_strap(bit), f"ground{suffix}")
        if bit == BANK_COLUMNS[0]:
            nfet_body = pads["body"][0]
        if bit in LSB_BITS:
            continue
        switch(draw, devices["nfet"], x, rows["input_n"], to_rail, to_strap(bit), f"input{suffix}")
        pads = switch(draw, devices["pfet"], x, rows["input_p"], to_rail, to_strap(bit), f"input{suffix}_b")
        draw.stack(pads["body"][0], rows["input_p"], 1, 3)

    # rails
    left, right = bank_x - 13.5, column_x[BANK_COLUMNS[-1]] + 2.5
    for name, row in (("vss", "ground"), ("vin", "input_n"), ("vin", "input_p"), ("vref", "reference")):
        y = rows[row] + STUB
        x0 = bank_x - 6.0 if name == "vss" else column_x[BANK_COLUMNS[0]] - 6.0
        draw.hwire(3, x0, right if name == "vin" else right - 1.5, y, 0.5)
        draw.label(3, name, x0 + 0.5, y)
    draw.vwire(3, right - 0.25, rows["input_n"] + STUB, rows["input_p"] + STUB + 0.25, 0.5)
    draw.hwire(3, left, column_x[BANK_COLUMNS[-1]], rows["input_p"], 0.5)
    draw.label(3, "vdd", left + 0.5, rows["input_p"])

    # ground-switch guard ring to vss, for the substrate
    draw.vwire(1, nfet_body, rows["ground"], rows["ground"] + STUB, 0.2)
    draw.stack(nfet_body, rows["ground"] + STUB, 1, 3)
    return column_x, top_of_strap, rows, left


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def build():
    library = gdstk.Library("cap_dac")
    devices = kit.load(library, DEVICES, device_list())
    cell = library.new_cell("cap_dac")
    draw = kit.Drawing(cell)
    plan = floorplan()
    strap_x, bridge_row, lsb_strap, hole_y = draw_array(draw, devices["unit"], plan)

    # plate buses at both sides of the ring, channel above the ring
    ring_left = -PITCH_X - UNIT_HALF_X
    ring_right = COLUMNS * PITCH_X + UNIT_HALF_X
    ring_top = ROWS * PITCH_Y + UNIT_HALF_Y
    bus_x = {bit: ring_right + 1.2 + i * 0.8 for i, bit in enumerate(BANK_COLUMNS)}
    left_bus_x = {bit: ring_left - 1.2 - i * 0.8 for i, bit in enumerate("763")}
    low = draw_tracks(draw, plan, bus_x, left_bus_x)
    channel_y = {bit: ring_top + 1.5 + i * 0.9 for i, bit in enumerate(BANK_COLUMNS)}
    bank_y = channel_y[BANK_COLUMNS[-1]] + 3.0
    column_x, top_of_strap, rows, left = draw_bank(draw, devices, -2.0, bank_y)
    for bit in BANK_COLUMNS:
        y = channel_y[bit]
        buses = [b for b in (bus_x[bit], left_bus_x.get(bit)) if b in low]
        for bus in buses:
            draw.vwire(1, bus, low[bus] - 0.2, y + 0.2, 0.3)
            draw.stack(bus, y, 1, 3)
        sx = column_x[bit] + 0.7
        draw.hwire(3, min(buses + [sx - 0.25]), max(buses + [sx + 0.25]), y, 0.4)
        draw.stack(sx, y, 2, 3)
        draw.vwire(2, sx, y, top_of_strap[bit], 0.3)

    # vss from the ring up to the bank, over the channel
    vss_x = patch_box(-1, ROWS)[0] + 1.8
    draw.vwire(4, vss_x, ROWS * PITCH_Y, rows["ground"] + STUB, 1.0)
    draw.stack(vss_x, rows["ground"] + STUB, 3, 4)

    # top-plate reset switches below the ring, top reached through a ring gap
    reset_y = -PITCH_Y - UNIT_HALF_Y - 3.5
    top_x = 0.5 * PITCH_X + 0.19
    jog_y = -PITCH_Y / 2
    draw.vwire(4, strap_x[0], jog_y - 0.2, 0, 1.0)
    draw.hwire(4, strap_x[0] - 0.5, top_x + 0.2, jog_y, 0.4)
    draw.vwire(4, top_x, reset_y + STUB, jog_y, 0.4)

    def to_metal1(x, y):
        draw.stack(x, y, 1, 1)

    def to_metal2(x, y):
        draw.stack(x, y, 1, 2)

    def to_metal3(x, y):
        draw.stack(x, y, 1, 3)

    def to_metal4(x, y):
        draw.stack(x, y, 1, 4)

    def gate_via(pads, shift):
        gx, gy = pads["gate"]
        draw.rect(MET1, gx - 0.13, gy + shift - 0.2, gx + 0.13, gy + 0.2)
        draw.rect((68, 44), gx - 0.075, gy + shift - 0.075, gx + 0.075, gy + shift + 0.075)
        draw.rect(MET2, gx - 0.2, gy + shift - 0.2, gx + 0.2, gy + shift + 0.2)
        return gx, gy + shift

    vdd_y = reset_y - STUB - 0.8
    top_n = switch(draw, devices["nfet"], top_x - 2.0, reset_y, to_metal4, to_metal3, None)
    top_p = switch(draw, devices["pfet"], top_x + 2.0, reset_y, to_metal4, to_metal3, None)
    draw.hwire(4, top_x - 2.2, top_x + 2.2, reset_y + STUB, 0.4)
    n_gate = gate_via(top_n, 0)
    p_gate = gate_via(top_p, -0.6)

    # lsb reset nfet in the opening below the LSB-side group. Its other lines
    # leave under the corridor dummies and the ring. The lsb node has no reset
    # pfet, because it rests above vdd at 1.62 V.
    lsb_y = hole_y + 0.2
    lsb_tie = lsb_y + STUB
    draw.stack(lsb_strap, lsb_tie, 1, 4)
    lsb_n = switch(draw, devices["nfet"], lsb_strap + 1.3, lsb_y, to_metal1, to_metal2, None)
    draw.hwire(1, lsb_strap, lsb_strap + 1.3, lsb_tie, 0.3)
    draw.hwire(2, lsb_strap + 1.3, lsb_strap + 3.0, lsb_y - STUB, 0.3)
    vcm_x = lsb_strap + 3.0
    draw.stack(vcm_x, lsb_y - STUB, 1, 2)
    draw.vwire(1, vcm_x, reset_y - STUB, lsb_y - STUB, 0.3)
    draw.stack(vcm_x, reset_y - STUB, 1, 3)
    gx, gy = gate_via(lsb_n, 0)
    n_line = lsb_strap - 1.0
    draw.hwire(2, n_line, gx, gy, 0.3)
    draw.vwire(2, n_line, reset_y, gy, 0.3)
    body_x, body_y = top_p["body"]
    draw.vwire(1, body_x, vdd_y, body_y, 0.2)
    draw.stack(body_x, vdd_y, 1, 2)

    draw.hwire(2, n_gate[0] - 0.2, n_line, reset_y, 0.3)
    draw.hwire(2, p_gate[0] - 0.2, p_gate[0] + 0.2, reset_y - 0.6, 0.3)
    draw.label(2, "sample_top", n_gate[0], reset_y)
    draw.label(2, "sample_top_b", p_gate[0], reset_y - 0.6)
    draw.hwire(3, top_x - 2.25, vcm_x + 0.25, reset_y - STUB, 0.5)
    draw.label(3, "vcm", top_x, reset_y - STUB)

    # vdd down the left side to the reset pfets
    draw.stack(left, rows["input_p"], 2, 3)
    draw.vwire(2, left, vdd_y - 0.15, rows["input_p"], 0.4)
    draw.hwire(2, left - 0.2, body_x + 0.2, vdd_y, 0.3)

    kit.BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(kit.BUILD / "cap_dac.gds"))
    return library


def main():
    kit.run("cap_dac", device_list(), DEVICES, build)


if __name__ == "__main__":
    main()
