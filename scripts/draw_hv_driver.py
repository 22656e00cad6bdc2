#!/usr/bin/env python3
# =============================================================================
# draw_hv_driver.py    hv_driver layout
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_kit import Sheet, grow, output_folder, union  # noqa: E402

# -----------------------------------------------------------------------------
# Circuit sizes
# -----------------------------------------------------------------------------
GATE_L = 0.5
N_FIRST = (2.0, 1)       # width of a finger, fingers
P_FIRST = (2.5, 2)
N_OUT = (4.0, 2)
P_OUT = (5.0, 4)

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
COLUMN_GAP = 1.6         # between the first stage and the output stage
ROW_GAP = 1.6            # p+ ring to n-well
RAIL_H = 1.2
TRACK = 0.5              # met2 track width
EDGE = 0.4               # marker to boundary, so n-wells of neighbours keep 2 um

drawing = Sheet("hv_driver")
rect, cuts, wire, via_stack, label = (drawing.rect, drawing.cuts, drawing.wire,
                                      drawing.via_stack, drawing.label)


# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------
def draw():
    # nfet row, gate bars on top
    n_first = drawing.mos(0.0, 0.0, "n", N_FIRST[0], GATE_L, N_FIRST[1], gate_side="top")
    first_width = max(2 * 0.39 + N_FIRST[1] * GATE_L, 2 * 0.39 + P_FIRST[1] * GATE_L
                      + (P_FIRST[1] - 1) * 0.58)
    n_out_x = first_width + COLUMN_GAP
    n_out = drawing.mos(n_out_x, 0.0, "n", N_OUT[0], GATE_L, N_OUT[1], gate_side="top")
    n_well = drawing.well(union(n_first["outline"], n_out["outline"]), "n")

    # pfet row above, gate bars on the bottom
    p_y = n_well["ring"][3] + ROW_GAP + 0.33 + 0.29 + 0.9 + 0.53
    p_first = drawing.mos(0.0, p_y, "p", P_FIRST[0], GATE_L, P_FIRST[1], gate_side="bottom")
    p_out = drawing.mos(n_out_x, p_y, "p", P_OUT[0], GATE_L, P_OUT[1], gate_side="bottom")
    p_well = drawing.well(union(p_first["outline"], p_out["outline"]), "p")

    # supply rails on the outer ring sides
    ring = n_well["ring"]
    vss = drawing.rail(ring, -1, "VSS", RAIL_H)
    ring = p_well["ring"]
    vdd = drawing.rail(ring, 1, "VDD33", RAIL_H)

    # sources to the rails
    for device in (n_first, n_out):
        for x in device["strips"][0::2]:
            rect("met1", x - 0.13, vss[3] - 0.2, x + 0.13, device["y"] + 0.1)
    for device in (p_first, p_out):
        for x in device["strips"][0::2]:
            rect("met1", x - 0.13, device["top"] - 0.1, x + 0.13, vdd[1] + 0.2)

    # drains joined in met2 across the diffusion
    def drain_bar(device, y):
        xs = device["strips"][1::2]
        for x in xs:
            drawing.via1(x, y, half=0.13)
        rect("met2", xs[0] - 0.15, y - 0.2, xs[-1] + 0.15, y + 0.2)

    mid_y_n = n_first["y"] + N_FIRST[0] / 2
    y_n = n_out["y"] + N_OUT[0] / 2
    mid_y_p = p_first["y"] + P_FIRST[0] / 2
    y_p = p_out["y"] + P_OUT[0] / 2
    for device, y in ((n_first, mid_y_n), (n_out, y_n), (p_first, mid_y_p), (p_out, y_p)):
        drain_bar(device, y)

    # first stage drains, mid, on one met2 track
    mid_x = n_first["strips"][1]
    rect("met2", mid_x - TRACK / 2, mid_y_n - 0.2, mid_x + TRACK / 2, mid_y_p + 0.2)

    # output drains, Y, on the track right of the output stage
    y_x = n_out["diff"][2] + 1.0
    rect("met2", n_out["strips"][-2], y_n - 0.2, y_x + TRACK / 2, y_n + 0.2)
    rect("met2", p_out["strips"][-2], y_p - 0.2, y_x + TRACK / 2, y_p + 0.2)
    rect("met2", y_x - TRACK / 2, y_n - 0.2, y_x + TRACK / 2, y_p + 0.2)

    # A to the first stage gates, and mid to the output gates, in met1 between the rows
    link_y = (n_well["ring"][3] + p_well["ring"][1]) / 2
    a_x = n_first["gate"][0] - 0.6
    for device in (n_first, p_first):
        gate = device["gate"]
        rect("met1", gate[0] - 0.15, min(gate[1], link_y - 0.2), gate[0] + 0.2,
             max(gate[3], link_y + 0.2))
    wire(a_x - 0.3, n_first["gate"][0], link_y)
    via_stack(a_x, link_y, ("via1",))

    out_gate_x = n_out["gate"][0] + 0.1
    for device in (n_out, p_out):
        gate = device["gate"]
        rect("met1", gate[0], min(gate[1], link_y - 0.2), gate[0] + 0.35, max(gate[3], link_y + 0.2))
    wire(mid_x, out_gate_x, link_y)
    via_stack(mid_x, link_y, ("via1",))

    # ports and outline
    hvi = drawing.marker(n_well["outline"], p_well["outline"])
    left = hvi[0] - EDGE
    right = max(hvi[2], y_x + 1.0) + EDGE
    bbox = (left, min(hvi[1], vss[1]) - 0.5, right, max(hvi[3], vdd[3]) + 0.5)
    rect("met2", bbox[0] + 0.2, link_y - 0.25, a_x + 0.25, link_y + 0.25)
    label("A", "met2", bbox[0] + 0.4, link_y)
    rect("met2", y_x - TRACK / 2, link_y - 0.25, bbox[2] - 0.2, link_y + 0.25)
    label("Y", "met2", bbox[2] - 0.4, link_y)
    drawing.name("mid", "met2", mid_x, (mid_y_n + mid_y_p) / 2)
    rect("boundary", *bbox)
    return bbox


def main():
    drawing.finish(output_folder(sys.argv), draw())


if __name__ == "__main__":
    main()
