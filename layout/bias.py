#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bias.py    placement and wiring of the comparator bias
# ---------------------------------------------------------------------------

import gdstk

import kit

DEVICES = kit.BUILD / "bias_devices"
UNITS   = 21
RING_Y  = 0.21

# device centres along the row below the resistor columns
ROW_Y    = -4.0
SWITCH_X = 6.5
CLAMP_X  = 10.5
DIODE_X  = 15.5

# tap and inverter turned upside down, vss rail on top
TAP_X    = 1.0
CELL_Y   = -2.6
ENABLE_Y = -4.8


# The generator draws all the resistor columns in one call, side by side in a
# single guard ring, and leaves their ends apart for the straps.
def device_list():
    return {"reference": ("res_high_po_0p35", f"l 290.6 nx {UNITS} guard 1"),
            "switch":    ("pfet_01v8", "w 1 l 0.5"),
            "diode":     ("nfet_01v8", "w 2 l 4"),
            "clamp":     ("nfet_01v8", "w 0.5 l 0.5")}


def heads(cell, origin):
    """Met1 end contacts of the resistor columns, bottom and top, left to right."""
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == kit.MET1]
    placed = sorted((x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])
                    for (x0, y0), (x1, y1) in boxes)
    return placed[0::2], placed[1::2]


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def build():
    library = gdstk.Library("bias")
    devices = kit.load(library, DEVICES, device_list())
    cells = kit.standard_cells(library, ["sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1"])
    draw = kit.Drawing(library.new_cell("bias"))

    # resistor columns, joined at alternate ends from ref_top down to nbias
    array = devices["reference"]
    (low_x, low_y), _ = array.bounding_box()
    origin = (-low_x, -low_y)
    draw.place(array, *origin)
    bottom, top = heads(array, origin)
    for index in range(UNITS - 1):
        ends = bottom if index % 2 == 0 else top
        left, right = ends[index], ends[index + 1]
        draw.rect(kit.MET1, left[0], left[1], right[2], right[3])

    # switch: source tied to its n-well ring, drain out to the right
    draw.place(devices["switch"], SWITCH_X, ROW_Y)
    draw.rect(kit.LI, SWITCH_X - 1.05, ROW_Y - 0.15, SWITCH_X - 0.31, ROW_Y + 0.15)
    draw.rect(kit.MET1, SWITCH_X + 0.28, ROW_Y - 0.2, SWITCH_X + 1.6, ROW_Y + 0.2)
    draw.stack(SWITCH_X + 1.4, ROW_Y, 1, 2)

    # ref_top up the first column on met2
    top_x = (top[0][0] + top[0][2]) / 2
    top_y = round((top[0][1] + top[0][3]) / 2, 2)
    jog_y = -1.2
    draw.vwire(2, SWITCH_X + 1.4, ROW_Y, jog_y + 0.15, 0.3)
    draw.hwire(2, top_x - 0.15, SWITCH_X + 1.55, jog_y, 0.3)
    draw.vwire(2, top_x, jog_y - 0.15, top_y, 0.3)
    draw.stack(top_x, top_y, 1, 2)

    # clamp and diode: sources to their rings, rings to the resistor ring on li
    for device, x, source, ring_side, ring_top in ((devices["clamp"], CLAMP_X, 0.31, 1.05, 0.95),
                                                   (devices["diode"], DIODE_X, 2.06, 2.8, 1.7)):
        draw.place(device, x, ROW_Y)
        draw.rect(kit.LI, x - ring_side, ROW_Y - 0.1, x - source, ROW_Y + 0.1)
        draw.rect(kit.LI, x - 0.15, ROW_Y + ring_top, x + 0.15, RING_Y + 0.085)
    draw.rect(kit.MET1, CLAMP_X + 0.28, ROW_Y - 0.2, CLAMP_X + 1.6, ROW_Y + 0.2)
    draw.stack(CLAMP_X + 1.4, ROW_Y, 1, 2)

    # nbias: diode drain, its gate and the last column's bottom end in one met1 strip
    last = bottom[-1]
    drain_x = DIODE_X + 2.145
    draw.rect(kit.MET1, last[0], ROW_Y - 1.0, DIODE_X + 2.26, last[3])
    draw.stack(drain_x, ROW_Y, 1, 2)
    draw.hwire(2, CLAMP_X + 1.4, drain_x, ROW_Y, 0.3)
    draw.label(1, "nbias", (last[0] + last[2]) / 2, -1.5)

    # enable inverter with its tap
    inverter_x = TAP_X + 0.46
    right = inverter_x + 1.38
    draw.place(cells["sky130_fd_sc_hd__tapvpwrvgnd_1"], TAP_X, CELL_Y, x_reflection=True)
    draw.place(cells["sky130_fd_sc_hd__inv_1"], inverter_x, CELL_Y, x_reflection=True)
    vpwr_y = CELL_Y - 2.72
    draw.hwire(1, TAP_X, right, CELL_Y, 0.48)
    draw.hwire(1, TAP_X, right, vpwr_y, 0.48)

    # cmp_en to the inverter input. The input's li is too narrow for a pad,
    # so the contact lands on it bare.
    input_x, input_y = inverter_x + 0.485, CELL_Y - 1.195
    draw.rect(kit.MCON, input_x - 0.085, input_y - 0.085, input_x + 0.085, input_y + 0.085)
    draw.stack(input_x, input_y, 1, 1)
    draw.hwire(1, TAP_X - 1.0, input_x, input_y, 0.3)
    draw.label(1, "cmp_en", TAP_X - 0.7, input_y)

    # enable_b along the lower gate contacts of the switch and the clamp
    output_x = inverter_x + 0.885
    draw.stack(output_x, CELL_Y - 2.0, 0, 1)
    draw.hwire(1, output_x - 0.2, CLAMP_X + 0.23, ENABLE_Y, 0.2)
    draw.rect(kit.MET1, CLAMP_X - 0.23, ENABLE_Y - 0.1, CLAMP_X + 0.23, ROW_Y - 0.41)

    # vdd from the inverter rail to the switch ring
    draw.hwire(1, right - 0.1, SWITCH_X + 0.2, ROW_Y - 1.33, 0.4)
    draw.stack(SWITCH_X, ROW_Y - 1.33, 0, 1)
    draw.label(1, "vdd", TAP_X + 0.3, vpwr_y)

    # vss from the inverter rail to the resistor ring
    vss_x = TAP_X + 0.9
    draw.vwire(1, vss_x, CELL_Y, RING_Y, 0.4)
    draw.stack(vss_x, RING_Y, 0, 1)
    draw.label(1, "vss", vss_x, -1.5)

    library.write_gds(str(kit.BUILD / "bias.gds"))
    return library


def main():
    kit.run("bias", device_list(), DEVICES, build,
            [("devices and the column ends", None, None, None, 4.0)], size=(7, 6))


if __name__ == "__main__":
    main()
