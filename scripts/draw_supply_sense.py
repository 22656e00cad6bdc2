#!/usr/bin/env python3
# =============================================================================
# draw_supply_sense.py    supply_sense layout
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_kit import (END_STRIP, GATE_EXTENSION, NWELL_ENCLOSURE, RING_GAP, STRIP,  # noqa: E402
                        Sheet, grow, output_folder, union)

# -----------------------------------------------------------------------------
# Circuit sizes
# -----------------------------------------------------------------------------
# width of a finger, length, fingers
P_DIODE = (1.0, 1.0, 1)      # schematic sizes, one finger
P_SENSE = (0.42, 4.0, 1)
N_SENSE = (1.0, 0.5, 1)
N_PRESENT = (4.0, 0.5, 1)
N_ABSENT = (4.0, 0.5, 2)     # 8 um in two fingers, as tall as xn_present
P_CLEAR = (0.42, 4.0, 1)     # xp_clr and xp_clr_n alike
TAP_W = 0.29                 # tap ring width in layout_kit

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
WELL_SPACE = 2.0         # high-voltage n-well to n-well, any nets (nwell.8)
WELL_EDGE = 1.0          # n-well to boundary, half of WELL_SPACE; keeps hvi 0.4 inside
TAP_EDGE = 0.5           # tap ring or diffusion to boundary
ROW_GAP = 1.6            # p+ ring to n-well
DIODE_GAP = 1.0          # xp_diode to xp_clr
PAIR_GAP = 1.6           # between the mirrored latch pfets, room for two trunks
RAIL_H = 1.2
HOOK = 0.51              # drain hook above a pfet diffusion
STUB = 1.68              # latch gate stub from the pair's axis

# channel tracks between the rows, met1
Y_VDD18 = 5.0
Y_ABSENT = 5.8
Y_CLR = 6.8
Y_CLR_N = 7.8

drawing = Sheet("supply_sense")
rect, cuts, wire, label, name = (drawing.rect, drawing.cuts, drawing.wire, drawing.label,
                                 drawing.name)


def hook(device, strip):
    """Pfet strip carried up in met1 to a via1 above the diffusion; returns the via's y."""
    x = device["strips"][strip]
    y = device["top"] + HOOK
    rect("met1", x - 0.13, device["top"] - 0.1, x + 0.13, y + 0.2)
    drawing.via1(x, y)
    return y


# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------
def draw():
    # nfet row, gate bars on top
    n_sense = drawing.mos(1.0, 0.0, "n", N_SENSE[0], N_SENSE[1], N_SENSE[2], gate_side="top")
    p_sense_x = 0.0
    well_reach = RING_GAP + TAP_W + NWELL_ENCLOSURE
    p_diode_x = p_sense_x + 2 * END_STRIP + P_SENSE[1] + well_reach + WELL_SPACE + well_reach
    p_clear_x = p_diode_x + 2 * END_STRIP + P_DIODE[1] + DIODE_GAP
    p_clear_w = 2 * END_STRIP + P_CLEAR[1]
    p_clear_n_x = p_clear_x + p_clear_w + PAIR_GAP
    axis = (p_clear_x + p_clear_w + p_clear_n_x) / 2
    clr_x = p_clear_x + p_clear_w - END_STRIP / 2
    clr_n_x = p_clear_n_x + END_STRIP / 2

    # drains of xn_present and xn_absent straight under the latch pfets' drains
    n_present = drawing.mos(clr_x - 1.5 * END_STRIP - N_PRESENT[1], 0.0, "n", N_PRESENT[0],
                            N_PRESENT[1], N_PRESENT[2], gate_side="top")
    n_absent = drawing.mos(clr_n_x - END_STRIP - N_ABSENT[1] - STRIP / 2, 0.0, "n", N_ABSENT[0],
                           N_ABSENT[1], N_ABSENT[2], gate_side="top")
    n_well = drawing.well(union(n_sense["outline"], n_present["outline"], n_absent["outline"]),
                          "n")

    # The latch nfets sit closer than the implant spacing, so one nsdm and one
    # hvntm cover both.
    pair = union(n_present["diff"], n_absent["diff"])
    rect("nsdm", *grow(pair, 0.125))
    rect("hvntm", *grow(pair, 0.185))

    # pfet row, gate bars on the bottom; both wells share one height
    p_y = n_well["ring"][3] + ROW_GAP + well_reach + GATE_EXTENSION
    p_sense = drawing.mos(p_sense_x, p_y, "p", P_SENSE[0], P_SENSE[1], P_SENSE[2],
                          gate_side="bottom")
    p_diode = drawing.mos(p_diode_x, p_y, "p", P_DIODE[0], P_DIODE[1], P_DIODE[2],
                          gate_side="bottom")
    p_clear = drawing.mos(p_clear_x, p_y, "p", P_CLEAR[0], P_CLEAR[1], P_CLEAR[2],
                          gate_side="bottom")
    p_clear_n = drawing.mos(p_clear_n_x, p_y, "p", P_CLEAR[0], P_CLEAR[1], P_CLEAR[2],
                            gate_side="bottom")
    pfets = (p_sense, p_diode, p_clear, p_clear_n)
    row_y0 = min(device["outline"][1] for device in pfets)
    row_y1 = max(device["outline"][3] for device in pfets)
    local_well = drawing.well((p_sense["outline"][0], row_y0, p_sense["outline"][2], row_y1), "p")
    vdd_box = union(p_diode["outline"], p_clear["outline"], p_clear_n["outline"])
    vdd_well = drawing.well((vdd_box[0], row_y0, vdd_box[2], row_y1), "p")

    # supply rails on the outer ring sides
    ring = n_well["ring"]
    vss = drawing.rail(ring, -1, height=RAIL_H)
    ring = vdd_well["ring"]
    vdd = drawing.rail(ring, 1, height=RAIL_H)

    # outline: wells 1 um and rings 0.5 um inside, rails level with the n-well margin
    left = local_well["outline"][0] - WELL_EDGE
    right = max(vdd_well["outline"][2] + WELL_EDGE, n_well["ring"][2] + TAP_EDGE)
    top = vdd_well["outline"][3] + WELL_EDGE
    bottom = vss[1] - (top - vdd[3])
    bbox = (left, bottom, right, top)

    # VSS and VDD33 carried across the whole cell in met2
    rect("met2", left, vss[1], right, vss[3])
    rect("met2", left, vdd[1], right, vdd[3])
    label("VSS", "met2", left + 0.4, (vss[1] + vss[3]) / 2)
    label("VDD33", "met2", left + 0.4, (vdd[1] + vdd[3]) / 2)

    # -------------------------------------------------------------------------
    # Supplies to the sources
    # -------------------------------------------------------------------------
    sources_n = ((n_sense, 0), (n_present, 0), (n_absent, 0), (n_absent, 2))
    for device, strip in sources_n:
        x = device["strips"][strip]
        rect("met1", x - 0.13, vss[3] - 0.2, x + 0.13, device["y"] + 0.1)
    for device, strip in ((p_diode, 1), (p_clear, 0), (p_clear_n, 1)):
        x = device["strips"][strip]
        rect("met1", x - 0.13, device["top"] - 0.1, x + 0.13, vdd[1] + 0.2)

    # -------------------------------------------------------------------------
    # local: xp_sense source, its n-well and the diode
    # -------------------------------------------------------------------------
    # xp_sense is drawn with its source on the right, toward the diode
    y_local = (row_y1 + local_well["inner"][3]) / 2 + 0.1
    x_sense = p_sense["strips"][1]
    x_diode = p_diode["strips"][0]
    rect("met1", x_sense - 0.13, p_sense["top"] - 0.1, x_sense + 0.13, y_local + 0.2)
    wire(x_sense - 0.13, x_diode + 0.13, y_local)
    rect("met1", x_diode - 0.13, p_diode["top"] - 0.1, x_diode + 0.13, y_local + 0.2)
    side_x = (local_well["ring"][2] + local_well["inner"][2]) / 2
    rect("mcon", side_x - 0.085, y_local - 0.085, side_x + 0.085, y_local + 0.085)
    gate = p_diode["gate"]
    rect("met1", x_diode - 0.13, gate[1], gate[0] + 0.2, p_diode["y"] + 0.3)
    name("local", "met1", (x_sense + x_diode) / 2, y_local)

    # -------------------------------------------------------------------------
    # VDD18: the three gates it drives, port on the left edge
    # -------------------------------------------------------------------------
    gate = n_present["gate"]
    wire(left + 0.2, gate[2], Y_VDD18)
    for device in (n_sense, n_present):
        gate = device["gate"]
        centre = (gate[0] + gate[2]) / 2
        rect("met1", centre - 0.15, gate[1], centre + 0.15, Y_VDD18)
    x_vdd18 = p_sense["gate"][0] + 2.6
    drawing.via1(x_vdd18, Y_VDD18)
    drawing.via1(x_vdd18, (p_sense["gate"][1] + p_sense["gate"][3]) / 2)
    drawing.riser(x_vdd18, Y_VDD18, p_sense["gate"][1] + 0.1)
    drawing.via1(left + 0.45, Y_VDD18)
    rect("met2", left, Y_VDD18 - 0.2, left + 0.6, Y_VDD18 + 0.2)
    label("VDD18", "met2", left + 0.3, Y_VDD18)

    # -------------------------------------------------------------------------
    # ABSENT: detector drains to xn_absent's gate
    # -------------------------------------------------------------------------
    x_top = p_sense["strips"][0]
    y_hook = hook(p_sense, 0)
    drawing.riser(x_top, y_hook, Y_ABSENT)
    drawing.via1(x_top, Y_ABSENT)
    x_bottom = n_sense["strips"][1]
    y_mid = n_sense["y"] + N_SENSE[0] / 2
    drawing.via1(x_bottom, y_mid)
    drawing.riser(x_bottom, y_mid, Y_ABSENT)
    drawing.via1(x_bottom, Y_ABSENT)
    gate = n_absent["gate"]
    stub_x = gate[0] + 0.25
    wire(x_top - 0.15, stub_x + 0.15, Y_ABSENT)
    rect("met1", stub_x - 0.15, gate[1], stub_x + 0.15, Y_ABSENT)
    name("ABSENT", "met1", (x_bottom + x_vdd18) / 2, Y_ABSENT)

    # -------------------------------------------------------------------------
    # Latch: drain trunks and the crossed gates, mirrored about the pair's axis
    # -------------------------------------------------------------------------
    y_mid = n_present["y"] + N_PRESENT[0] / 2
    for device, strip, x in ((p_clear, 1, clr_x), (p_clear_n, 0, clr_n_x)):
        y_hook = hook(device, strip)
        drawing.riser(x, y_hook, y_mid)
        drawing.via1(x, y_mid)

    # CLR_N to xp_clr's gate
    stub_left = axis - STUB
    gate = p_clear["gate"]
    rect("met1", stub_left - 0.15, Y_CLR_N - 0.2, stub_left + 0.15, gate[3])
    wire(stub_left - 0.15, clr_n_x + 0.15, Y_CLR_N)
    drawing.via1(clr_n_x, Y_CLR_N)
    name("CLR_N", "met1", (stub_left + clr_x) / 2, Y_CLR_N)

    # CLR to xp_clr_n's gate and out on the right edge
    stub_right = axis + STUB
    gate = p_clear_n["gate"]
    rect("met1", stub_right - 0.15, Y_CLR - 0.2, stub_right + 0.15, gate[3])
    wire(clr_x - 0.15, right - 0.2, Y_CLR)
    drawing.via1(clr_x, Y_CLR)
    drawing.via1(right - 0.45, Y_CLR)
    rect("met2", right - 0.6, Y_CLR - 0.2, right, Y_CLR + 0.2)
    label("CLR", "met2", right - 0.3, Y_CLR)

    drawing.marker(local_well["outline"], vdd_well["outline"], n_well["outline"])
    rect("boundary", *bbox)
    return bbox, {"local": local_well, "vdd33": vdd_well, "vss": n_well}, pfets + (
        n_sense, n_present, n_absent)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def check(bbox, wells, devices):
    local, vdd = wells["local"]["outline"], wells["vdd33"]["outline"]
    faults = []
    if vdd[0] - local[2] < WELL_SPACE - 1e-6:
        faults.append(f"n-wells {vdd[0] - local[2]:.3f} um apart")
    for well in (local, vdd):
        if min(well[0] - bbox[0], well[1] - bbox[1], bbox[2] - well[2], bbox[3] - well[3]) \
                < WELL_EDGE - 1e-6:
            faults.append(f"n-well {well} within {WELL_EDGE} um of the boundary")
    boxes = [w["ring"] for w in wells.values()] + [d["diff"] for d in devices]
    for box in boxes:
        if min(box[0] - bbox[0], box[1] - bbox[1], bbox[2] - box[2], bbox[3] - box[3]) \
                < TAP_EDGE - 1e-6:
            faults.append(f"{box} within {TAP_EDGE} um of the boundary")
    if faults:
        raise SystemExit("supply_sense: " + "; ".join(faults))


def main():
    out = output_folder(sys.argv)
    bbox, wells, devices = draw()
    check(bbox, wells, devices)
    colours = [("nwell", "#9f86c8"), ("diff", "#58b058"), ("poly", "#d04040"),
               ("met1", "#c0c0c0"), ("met2", "#6080e0")]
    drawing.finish(out, bbox, colours=colours)


if __name__ == "__main__":
    main()
