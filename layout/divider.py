#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py    placement and wiring of the cell divider
# ---------------------------------------------------------------------------
import math

import gdstk

import kit
from kit import LI, MET1, MET2

DEVICES = kit.BUILD / "divider_devices"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
UNITS_ABOVE       = 2
UNITS_BELOW       = 3
SEGMENTS_PER_UNIT = 4
SEGMENT_LENGTH    = 318.25
ABOVE             = UNITS_ABOVE * SEGMENTS_PER_UNIT
BELOW             = UNITS_BELOW * SEGMENTS_PER_UNIT
COLUMNS           = ABOVE + BELOW + 2

DECAPS     = 4
DECAP_STEP = 32.5
DECAP_GAP  = 1.5
TRACK      = 0.7
RAIL       = 0.5
RING_TIES  = 24.0

# The generator draws the whole row in one call, columns side by side in one
# guard ring that taps the substrate, with their ends left apart for the straps.
DEVICE_LIST = {
    "row":   ("res_high_po_0p69", f"l {SEGMENT_LENGTH} nx {COLUMNS} guard 1"),
    "decap": ("nfet_01v8",        "w 30 l 5 nf 1"),
}


def row_order():
    """Column kinds from the left: x a dummy, a above the tap, b below it. The
    left half spreads its share of a evenly and the right half mirrors it, so
    both chains have their centroid at the middle of the row."""
    half = (ABOVE + BELOW) // 2
    share = ABOVE // 2
    picks = {math.floor((k + 0.5) * half / share) for k in range(share)}
    left = ["a" if index in picks else "b" for index in range(half)]
    return ["x"] + left + left[::-1] + ["x"]


# Each chain starts beside the middle, runs out to one edge, jumps to the far
# edge and runs back in. Both ends of every chain are then near the middle and
# the dummies' neighbours are segments within a chain.
ORDER   = row_order()
MIDDLE  = (COLUMNS - 1) / 2
DUMMIES = [0, COLUMNS - 1]


def columns_of(kind):
    return [column for column, each in enumerate(ORDER) if each == kind]


def chains():
    left_a = [c for c in columns_of("a") if c < MIDDLE]
    right_a = [c for c in columns_of("a") if c > MIDDLE]
    left_b = [c for c in columns_of("b") if c < MIDDLE]
    right_b = [c for c in columns_of("b") if c > MIDDLE]
    return {"above": left_a[::-1] + right_a[::-1], "below": right_b + left_b}


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def boxes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def straps():
    """Nets at each end of the row as {end: {net: [columns]}}. The joins of a
    chain alternate between the ends, starting at the top with vcell."""
    nets = {"top": {}, "bottom": {}}
    end = "top"
    nets[end]["vcell"] = [chains()["above"][0]]
    for name, chain in chains().items():
        for index, (a, b) in enumerate(zip(chain, chain[1:])):
            end = "bottom" if end == "top" else "top"
            nets[end][f"{name}_{index + 1}"] = [a, b]
        end = "bottom" if end == "top" else "top"
        outlet = "tap" if name == "above" else "vss"
        nets[end].setdefault(outlet, []).append(chain[-1])
        if name == "above":
            nets[end]["tap"].append(chains()["below"][0])
    return nets


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def build():
    library = gdstk.Library("divider")
    devices = kit.load(library, DEVICES, DEVICE_LIST)
    draw = kit.SquareDrawing(library.new_cell("divider"))

    # ---------------------------------------------------------------- resistor row
    row = devices["row"]
    draw.place(row, 0, 0)
    heads = sorted(boxes(row, MET1), key=lambda b: (b[0][0], b[0][1]))
    column_x = [round((b[0][0] + b[1][0]) / 2, 3) for b in heads[0::2]]
    head_y = {"bottom": round((heads[0][0][1] + heads[0][1][1]) / 2, 2),
              "top": round((heads[1][0][1] + heads[1][1][1]) / 2, 2)}
    ring = boxes(row, LI)
    ring_left = min(b[0][0] for b in ring) + 0.085
    ring_right = max(b[1][0] for b in ring) - 0.085
    ring_top = max(b[1][1] for b in ring)
    (edge_left, _), (edge_right, _) = row.bounding_box()

    # vss rails over the ring sides, tied to the ring along its length
    rails = {"left": ring_left, "right": ring_right}
    ties = int(2 * ring_top // RING_TIES)
    for x in rails.values():
        for k in range(ties + 1):
            draw.stack(x, round(-ring_top + 1.0 + k * (2 * ring_top - 2.0) / ties, 2), 0, 1)

    # dummies to the rails at both ends
    for column in DUMMIES:
        rail = rails["left"] if column < MIDDLE else rails["right"]
        for y in head_y.values():
            draw.hwire(1, column_x[column], rail, y, 0.3)

    # ---------------------------------------------------------------- decoupling gates
    decap = devices["decap"]
    _, (half_x, high) = decap.bounding_box()
    decap_x = round(edge_right + DECAP_GAP + half_x, 2)
    decap_ys = [round(ring_top - high - k * DECAP_STEP, 2) for k in range(DECAPS)]
    gate_dy = [(b[0][1] + b[1][1]) / 2 for b in boxes(decap, MET1) if b[1][0] - b[0][0] > 1.0]
    drain_x = [(b[0][0] + b[1][0]) / 2 for b in boxes(decap, MET1) if b[1][0] - b[0][0] < 1.0]
    decap_ring = max(b[1][0] for b in boxes(decap, LI)) - 0.085
    for y in decap_ys:
        draw.place(decap, decap_x, y)

        # drain and source to the ring on li, the ring to the row's vss rail
        for x in drain_x:
            sign = 1 if x > 0 else -1
            for dy in (-12.0, -6.0, 0.0, 6.0, 12.0):
                draw.rect(LI, decap_x + x, y + dy - 0.1, decap_x + sign * (decap_ring + 0.085), y + dy + 0.1)
        for dy in (-8.0, 8.0):
            draw.stack(decap_x - decap_ring, y + dy, 0, 1)
            draw.hwire(1, rails["right"], decap_x - decap_ring, y + dy, 0.4)

    # ---------------------------------------------------------------- straps
    # Met2 tracks beyond each end of the row, reached by met1 stubs from the
    # heads. vss leaves on the left rail, tap on the spine over the decoupling
    # gates, vcell at the left edge.
    outlets = {"vss": [rails["left"]], "tap": [decap_x], "vcell": [edge_left]}
    spine_y, rail_ends = None, [-ring_top, ring_top]
    every_strap = straps()
    for end, sign in (("top", 1), ("bottom", -1)):
        nets = every_strap[end]
        points = {net: [column_x[c] for c in columns] + outlets.get(net, [])
                  for net, columns in nets.items()}
        track_of, _ = kit.allocate({net: (min(xs), max(xs)) for net, xs in points.items()})
        base = sign * (ring_top + 0.9)
        for net, xs in points.items():
            y = round(base + sign * TRACK * track_of[net], 2)
            for column in nets[net]:
                draw.vwire(1, column_x[column], head_y[end], y, 0.3)
                draw.stack(column_x[column], y, 1, 2)
            draw.hwire(2, min(xs), max(xs), y, 0.3)
            if net == "vss":
                draw.stack(rails["left"], y, 1, 2)
                rail_ends.append(y)
            elif net == "tap":
                spine_y = y
            elif net == "vcell":
                draw.label(2, "vcell", edge_left + 0.3, y)

    draw.vwire(1, rails["left"], min(rail_ends), max(rail_ends), RAIL)
    draw.vwire(1, rails["right"], -ring_top, ring_top, RAIL)
    draw.label(1, "vss", rails["left"], 0)

    # tap down the spine to both gate contacts of every decoupling gate
    gate_y = [y + dy for y in decap_ys for dy in gate_dy]
    draw.vwire(2, decap_x, min(gate_y + [spine_y]), max(gate_y + [spine_y]), 0.4)
    for y in gate_y:
        draw.stack(decap_x, y, 1, 2)
    draw.label(2, "tap", decap_x, decap_ys[0])

    kit.BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(kit.BUILD / "divider.gds"))
    return library


def main():
    kit.run("divider", DEVICE_LIST, DEVICES, build,
            [("top column ends and decoupling gates", None, 128, None, None)], size=(7, 7.5))


if __name__ == "__main__":
    main()
