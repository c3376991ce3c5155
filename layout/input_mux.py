#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# input_mux.py    placement and wiring of the input mux
# ---------------------------------------------------------------------------
import math

import gdstk

import kit
from kit import MCON, MET1, MET2, MET3, VIA1, VIA2

DEVICES = kit.BUILD / "input_mux_devices"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Channel 0 stands left of x = 0 and channel 1 right of it, each a pfet above
# an nfet in one column. The two rings of each row share their inner side on
# the centre line, and the select inverter sits upside down above the pfets
# so that its well joins theirs.
COLUMN_X   = 0.79
NFET_Y     = 0.0
PFET_Y     = 2.8
VSS_TOP_Y  = 7.1

# The inverter's vpwr edge is placed where its psdm just clears the pfet
# rings' nsdm while its well still overlaps theirs.
INVERTER_Y = VSS_TOP_Y - 2.72

# The inverter is placed so that its input and output contacts stand
# symmetric about the centre line.
INVERTER_X = -0.71
INPUT_X    = INVERTER_X + 0.485
OUTPUT_X   = INVERTER_X + 0.935
PIN_Y      = VSS_TOP_Y - 1.195

SPINE_X    = 1.95
STUB_X     = 0.9
FEED_Y     = -1.13
LOW_Y      = 6.45
HIGH_Y     = 7.15

# Gate contacts face away from the other row, so the drain and source
# strips of each column run straight through on met1.
DEVICE_LIST = {
    "pass_n": ("nfet_01v8", "w 1 l 0.15 nf 1 topc 0 viagb 100"),
    "pass_p": ("pfet_01v8", "w 1 l 0.15 nf 1 botc 0 viagt 100"),
}


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def narrow_via(draw, x, y, low=1, high=2, flat=False):
    """Contacts from level low to high with pads that fit a 0.23 um strip."""
    w, h = (0.18, 0.13) if flat else (0.13, 0.18)
    if low == 0:
        draw.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if low <= 1:
        draw.rect(MET1, x - w, y - h, x + w, y + h)
    if low <= 1 and high >= 2:
        draw.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        draw.rect(MET2, x - w, y - h, x + w, y + h)
    if high >= 3:
        draw.rect(MET2, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        draw.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        draw.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Mos:
    """A placed transistor with its strips, gate pad and ring contact."""

    def __init__(self, draw, cell, x, y):
        draw.place(cell, x, y)
        metal = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == MET1]
        tall = sorted((b for b in metal if b[1][1] - b[0][1] > b[1][0] - b[0][0]), key=lambda b: b[0][0])
        flat = [b for b in metal if b[1][1] - b[0][1] <= b[1][0] - b[0][0]]
        ring = max(flat, key=lambda b: b[1][0] - b[0][0])
        gate = min(flat, key=lambda b: b[1][0] - b[0][0])
        self.x, self.y = x, y
        self.left, self.right = (x + (b[0][0] + b[1][0]) / 2 for b in (tall[0], tall[-1]))
        self.low, self.high = y + tall[0][0][1], y + tall[0][1][1]
        self.ring = (y + ring[0][1], y + ring[1][1])
        self.gate = (x, y + (gate[0][1] + gate[1][1]) / 2)

    def inner(self):
        return self.right if self.x < 0 else self.left

    def outer(self):
        return self.left if self.x < 0 else self.right


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def build():
    library = gdstk.Library("input_mux")
    devices = kit.load(library, DEVICES, DEVICE_LIST)
    cells = kit.standard_cells(library, ["sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1"])
    draw = kit.SquareDrawing(library.new_cell("input_mux"))

    # ---------------------------------------------------------------- channels
    columns = []
    for sign in (-1, 1):
        x = sign * COLUMN_X
        columns.append((Mos(draw, devices["pass_n"], x, NFET_Y), Mos(draw, devices["pass_p"], x, PFET_Y)))

    # strips joined from row to row, the inner ones vin and the outer ones the inputs
    gap_y = round((columns[0][0].high + columns[0][1].low) / 2, 2)
    for nfet, pfet in columns:
        for strip in (nfet.inner(), nfet.outer()):
            draw.rect(MET1, strip - 0.115, nfet.high - 0.1, strip + 0.115, pfet.low + 0.1)
    left, right = columns[0][0].inner(), columns[1][0].inner()
    draw.hwire(1, left, right, gap_y, 0.3)
    draw.label(1, "vin", 0.0, gap_y)
    draw.label(1, "in0", columns[0][0].outer(), gap_y)
    draw.label(1, "in1", columns[1][0].outer(), gap_y)

    # ---------------------------------------------------------------- select inverter
    draw.place(cells["sky130_fd_sc_hd__tapvpwrvgnd_1"], INVERTER_X - 0.46, VSS_TOP_Y, x_reflection=True)
    draw.place(cells["sky130_fd_sc_hd__inv_1"], INVERTER_X, VSS_TOP_Y, x_reflection=True)

    # The input's li is too narrow for a pad, so both contacts land bare.
    for x in (INPUT_X, OUTPUT_X):
        narrow_via(draw, x, PIN_Y, low=0)

    # ---------------------------------------------------------------- gates
    # Each pfet gate meets the inverter contact on its own side, and each
    # nfet gate is fed from the spine on its own side. Sel and sel_b cross
    # above the inverter, the only place where the two halves differ.
    for (nfet, pfet), pin_x in zip(columns, (INPUT_X, OUTPUT_X)):
        gate_x, gate_y = pfet.gate
        narrow_via(draw, gate_x, gate_y, flat=True)
        draw.vwire(2, gate_x, gate_y, PIN_Y, 0.2)
        draw.hwire(2, gate_x, pin_x, PIN_Y, 0.2)

        spine = math.copysign(SPINE_X, nfet.x)
        gate_x, gate_y = nfet.gate
        narrow_via(draw, gate_x, gate_y, flat=True)
        draw.vwire(2, gate_x, gate_y, FEED_Y, 0.2)
        draw.hwire(2, gate_x, spine, FEED_Y, 0.3)
        draw.vwire(2, spine, FEED_Y, HIGH_Y, 0.3)

    # Sel crosses to the right spine on the high track and sel_b to the left
    # one on the low track. Each also carries a stub on the other track over
    # its own half, so that both nets put the same met3 above the channels.
    for pin_x, spine, cross, stub in ((INPUT_X, SPINE_X, HIGH_Y, LOW_Y), (OUTPUT_X, -SPINE_X, LOW_Y, HIGH_Y)):
        draw.vwire(2, pin_x, PIN_Y, HIGH_Y, 0.2)
        narrow_via(draw, pin_x, cross, low=2, high=3)
        draw.hwire(3, pin_x, spine, cross, 0.3)
        draw.hwire(3, spine, math.copysign(STUB_X, spine), stub, 0.3)
        for y in (cross, stub):
            narrow_via(draw, spine, y, low=2, high=3)
    draw.label(3, "sel", 1.2, HIGH_Y)
    draw.label(3, "sel_b", -1.2, LOW_Y)

    # ---------------------------------------------------------------- supplies
    # The kit cells carry no met1 rails of their own. The inverter's vpwr rail
    # is drawn as one band with the pfet ring contacts below it.
    pfet = columns[0][1]
    draw.rect(MET1, pfet.x - 0.765, pfet.ring[0], -pfet.x + 0.765, INVERTER_Y + 0.24)
    draw.label(1, "vdd", 1.4, INVERTER_Y)

    # vss along the nfet ring contacts and over the inverter, joined down both sides
    nfet = columns[0][0]
    bottom = (nfet.ring[0] - 0.05, nfet.ring[1] + 0.05)
    draw.rect(MET1, -SPINE_X - 0.2, bottom[0], SPINE_X + 0.2, bottom[1])
    draw.rect(MET1, -SPINE_X - 0.2, VSS_TOP_Y - 0.24, SPINE_X + 0.2, VSS_TOP_Y + 0.24)
    for x in (-SPINE_X, SPINE_X):
        draw.rect(MET1, x - 0.2, bottom[0], x + 0.2, VSS_TOP_Y + 0.24)
    draw.label(1, "vss", 0.0, sum(bottom) / 2)

    kit.BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(kit.BUILD / "input_mux.gds"))
    return library


def main():
    kit.run("input_mux", DEVICE_LIST, DEVICES, build,
            [("ports, and sel and sel_b crossing above the inverter", None, None, None, None)], size=(8, 7))


if __name__ == "__main__":
    main()
