#!/usr/bin/env python3
# =============================================================================
# draw_level_shift.py    level_shift layout
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_kit import LAYER, Sheet, grow, output_folder, union  # noqa: E402

# -----------------------------------------------------------------------------
# Circuit sizes
# -----------------------------------------------------------------------------
# width of a finger, length, fingers
PULL = (2.0, 0.5, 2)     # 4 um with the drain strip in the middle
CLEAR = (1.0, 0.5, 1)
LOAD = (0.42, 2.0, 1)

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The latch is mirrored about y = 0: OUT in the upper half, OUT_N in the lower.
AXIS_GAP = 1.0           # axis to pull-down diffusion, room for IN, CLR, IN_N
CLEAR_GAP = 1.2          # pull-downs to clear, keeps hvntm 0.83 apart
ROW_GAP = 1.6            # p+ ring to n-well
RAIL_H = 1.2
EDGE = 0.5               # hvi to boundary; n-well lands 1.1 inside
HALF = 0.2               # half a met2 track
STUB = 0.5               # cross stub from either end of a load gate

drawing = Sheet("level_shift")
rect, cuts, label = drawing.rect, drawing.cuts, drawing.label


def track(x0, x1, y):
    rect("met2", x0, y - HALF, x1, y + HALF)


def ring_sides(ring, sides):
    """mcon and met1 along vertical ring sides, joining the rails above and below."""
    for side in sides:
        x0 = ring[0] if side == "left" else ring[2] - 0.29
        cuts("mcon", x0 + 0.06, ring[1] + 0.35, x0 + 0.23, ring[3] - 0.35)
        rect("met1", x0, ring[1], x0 + 0.29, ring[3])


# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------
def draw():
    # pull-downs, gate bars toward the axis; the upper one pulls OUT
    width, length, fingers = PULL
    pull_out = drawing.mos(0.0, AXIS_GAP, "n", width, length, fingers, gate_side="bottom")
    pull_out_n = drawing.mos(0.0, -AXIS_GAP - width, "n", width, length, fingers,
                             gate_side="top")

    # clear on the axis, beside both pull-downs alike
    clear_x = pull_out["width"] + CLEAR_GAP
    width, length, fingers = CLEAR
    clear = drawing.mos(clear_x, -width / 2, "n", width, length, fingers, gate_side="bottom")
    n_well = drawing.well(union(pull_out["outline"], pull_out_n["outline"], clear["outline"]),
                          "n")
    n_ring = n_well["ring"]

    # loads, centred on the drain tracks, gate bars toward the axis
    y_out = AXIS_GAP + PULL[0] / 2
    width, length, fingers = LOAD
    load_x = n_ring[2] + ROW_GAP + 0.33 + 0.29 + 0.9
    load_out = drawing.mos(load_x, y_out - width / 2, "p", width, length, fingers,
                           gate_side="bottom")
    load_out_n = drawing.mos(load_x, -y_out - width / 2, "p", width, length, fingers,
                             gate_side="top")

    # The n-well ring is stretched to the p+ ring's height so that the rails of
    # both columns line up.
    p_box = union(load_out["outline"], load_out_n["outline"])
    n_inner = n_well["inner"]
    p_box = (p_box[0], n_inner[1] + 0.9, p_box[2], n_inner[3] - 0.9)
    p_well = drawing.well(p_box, "p")
    p_ring = p_well["ring"]

    # -------------------------------------------------------------------------
    # Rails, each supply at both edges so that the halves stay alike
    # -------------------------------------------------------------------------
    vss_top = drawing.rail(n_ring, 1, "VSS", RAIL_H)
    vss_bottom = drawing.rail(n_ring, -1, "VSS", RAIL_H)
    vdd_top = drawing.rail(p_ring, 1, "VDD33", RAIL_H)
    vdd_bottom = drawing.rail(p_ring, -1, "VDD33", RAIL_H)
    ring_sides(n_ring, ("left", "right"))
    ring_sides(p_ring, ("left", "right"))

    # -------------------------------------------------------------------------
    # Pull-downs
    # -------------------------------------------------------------------------
    # sources out to the rail on their own side
    for device, toward in ((pull_out, n_ring[3] - 0.15), (pull_out_n, n_ring[1] + 0.15)):
        for x in device["strips"][0::2]:
            y0 = device["top"] - 0.1 if toward > 0 else device["y"] + 0.1
            rect("met1", x - 0.13, y0, x + 0.13, toward)

    # drains onto the output tracks
    drain_x = pull_out["strips"][1]
    drawing.via1(drain_x, y_out, half=0.16)
    drawing.via1(drain_x, -y_out, half=0.16)

    # gates, taken at the first finger
    gate_x = pull_out["gate"][0] + PULL[1] / 2
    y_in = (pull_out["gate"][1] + pull_out["gate"][3]) / 2
    drawing.via1(gate_x, y_in, half=0.16)
    drawing.via1(gate_x, -y_in, half=0.16)

    # -------------------------------------------------------------------------
    # Clear
    # -------------------------------------------------------------------------
    # Both strips leave upward, drain to OUT and source to the VSS rail, because
    # a strip carried down would pass the gate bar's met1 too closely.
    clear_drain, clear_source = clear["strips"]
    rect("met1", clear_drain - 0.13, clear["top"] - 0.1, clear_drain + 0.13, y_out)
    drawing.via1(clear_drain, y_out, half=0.16)
    rect("met1", clear_source - 0.13, clear["top"] - 0.1, clear_source + 0.13,
         n_ring[3] - 0.15)
    clear_gate_x = clear["gate"][0] + CLEAR[1] / 2
    clear_gate_y = (clear["gate"][1] + clear["gate"][3]) / 2
    drawing.via1(clear_gate_x, clear_gate_y, half=0.16)
    drawing.riser(clear_gate_x, clear_gate_y, 0.0)

    # -------------------------------------------------------------------------
    # Loads
    # -------------------------------------------------------------------------
    # drain strip faces the pull-downs, source strip goes out to its rail
    for device, y, toward in ((load_out, y_out, p_ring[3] - 0.15),
                              (load_out_n, -y_out, p_ring[1] + 0.15)):
        drain, source = device["strips"]
        drawing.via1(drain, y, half=0.16)
        y0 = device["top"] - 0.1 if toward > 0 else device["y"] + 0.1
        rect("met1", source - 0.13, y0, source + 0.13, toward)

    # Cross-coupling: each gate is taken at one end of its bar and carried in met2
    # straight across the axis to the other track. The two stubs sit at opposite
    # ends, so the pair is symmetric under a half turn and both nets see the
    # same length and the same crossings.
    bar = load_out["gate"]
    stub_left = bar[0] + STUB
    stub_right = bar[2] - STUB
    bar_y = (bar[1] + bar[3]) / 2
    drawing.via1(stub_left, bar_y, half=0.16)
    drawing.riser(stub_left, bar_y, -y_out)
    drawing.via1(stub_right, -bar_y, half=0.16)
    drawing.riser(stub_right, -bar_y, y_out)

    # -------------------------------------------------------------------------
    # Ports and outline
    # -------------------------------------------------------------------------
    hvi = drawing.marker(n_well["outline"], p_well["outline"])
    bbox = (hvi[0] - EDGE, min(hvi[1], vss_bottom[1], vdd_bottom[1]) - EDGE,
            hvi[2] + EDGE, max(hvi[3], vss_top[3], vdd_top[3]) + EDGE)
    left, right = bbox[0] + 0.2, bbox[2] - 0.2

    track(left, gate_x + 0.15, y_in)
    label("IN_N", "met2", bbox[0] + 0.4, y_in)
    track(left, gate_x + 0.15, -y_in)
    label("IN", "met2", bbox[0] + 0.4, -y_in)
    track(left, clear_gate_x + 0.15, 0.0)
    label("CLR", "met2", bbox[0] + 0.4, 0.0)

    track(drain_x - 0.15, right, y_out)
    label("OUT", "met2", bbox[2] - 0.4, y_out)
    track(drain_x - 0.15, right, -y_out)
    label("OUT_N", "met2", bbox[2] - 0.4, -y_out)

    rect("boundary", *bbox)
    matched = [grow(device["outline"], 0.2) for device in (pull_out, pull_out_n, load_out,
                                                           load_out_n)]
    return bbox, matched


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def check_mirror(boxes):
    """Every device shape of the latch must have its image across the axis."""
    layers = {LAYER[name] for name in ("diff", "poly", "licon", "li", "mcon", "npc", "nsdm",
                                       "psdm", "hvntm")}
    shapes = set()
    for polygon in drawing.cell.polygons:
        if (polygon.layer, polygon.datatype) not in layers:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if any(x0 >= b[0] and x1 <= b[2] and y0 >= b[1] and y1 <= b[3] for b in boxes):
            shapes.add((polygon.layer, polygon.datatype, round(x0, 3), round(y0, 3),
                        round(x1, 3), round(y1, 3)))
    lone = [s for s in shapes
            if (s[0], s[1], s[2], round(-s[5], 3), s[4], round(-s[3], 3)) not in shapes]
    if lone:
        raise SystemExit(f"{len(lone)} latch shapes have no image across the axis, "
                         f"first {sorted(lone)[0]}")
    return len(shapes)


def main():
    out = output_folder(sys.argv)
    bbox, matched = draw()
    shapes = check_mirror(matched)
    drawing.finish(out, bbox)
    print(f"latch devices mirrored about the axis, {shapes} shapes")


if __name__ == "__main__":
    main()
