#!/usr/bin/env python3
# =============================================================================
# draw_core.py    sw_core layout, strap table and well figures
# =============================================================================
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_kit import LAYER, Sheet, grow, output_folder, snap  # noqa: E402


class Transposed:
    """The sheet with x and y exchanged, to draw a vertical resistor."""

    def __init__(self, sheet):
        self.sheet = sheet

    def rect(self, layer, x0, y0, x1, y1):
        box = self.sheet.rect(layer, y0, x0, y1, x1)
        return (box[1], box[0], box[3], box[2])


def transpose(box):
    return (box[1], box[0], box[3], box[2])

# -----------------------------------------------------------------------------
# Circuit sizes
# -----------------------------------------------------------------------------
M1_GROUPS = 20
M2_GROUPS = 22
M3_GROUPS = 8
C1_UNITS = 6
C2_UNITS = 6

M1_FINGERS, M1_WIDTH = 4, 10.0
RX_FINGERS, RX_WIDTH = 6, 5.0
GATE_L = 0.5
SHARED_STRIP = 0.58
RX_END_STRIP = 0.39
CAP_SIDE = 28.5
CBAL_GATE_SIDE = 7.9     # 130 fF, holds VBRX as well as its share of the swing
CBAL_DRAIN_SIDE = 5.55   # 65 fF, swing only
CBAL_TIE_L = 50.0        # 50 kohm from cb2 to D, 0.35 um wide
CBAL_TIE_W = 0.35

RESISTORS = {            # length in um, all 0.69 um wide
    "rg1": 41.4, "rb1": 84.0, "rd1": 84.0,
    "rs1": 34.2, "rs2": 34.2, "rg2": 41.3, "rb2": 41.3, "rd2": 41.3,
    "rg3": 41.3,
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
GROUP_GAP = 0.8          # diffusion gap between groups, under the 1.1 um p-well bridge
RING_GAP_Y = 0.75        # diffusion to p+ ring, across the gate bar
RING_GAP_X = 0.9         # diffusion to p+ ring, across the gate link
CAP_GAP = 1.5
WIDE_STRIP = 0.8
STRIP_HOP = 1.0         # length of a finger strip that carries met2
TX_BUS_H = 6.0
ANT_BUS_H = 6.0
RX_BUS_H = 7.0
VSS_BUS_H = 10.0
DS_BUS_H = 7.0
RES_PITCH = 2.2

drawing = Sheet("sw_core")
cell = drawing.cell
rect, cuts, plate, label, ring = drawing.rect, drawing.cuts, drawing.plate, drawing.label, drawing.ring
tap_ring, tie, wire, via_stack, resistor = (drawing.tap_ring, drawing.tie, drawing.wire,
                                            drawing.via_stack, drawing.resistor)
body_shapes = {}         # p-well name -> tap and diffusion boxes inside its deep n-well
straps = []
wells = {}


# -----------------------------------------------------------------------------
# Finger group rows
# -----------------------------------------------------------------------------
def finger_row(name, x_left, y, groups, fingers, width, strips, roles, top_y, bottom_y,
               deep_well):
    """One row of finger groups, fingers vertical, with gate bars at both ends.

    roles(k) gives 'up' or 'down' for every strip of group k: the strip's met2
    runs into the bus whose edge is top_y or bottom_y.
    """
    group_w = sum(strips) + fingers * GATE_L
    x_right = x_left + groups * group_w + (groups - 1) * GROUP_GAP
    top = y + width
    diffs = []

    for k in range(groups):
        gx = x_left + k * (group_w + GROUP_GAP)
        diffs.append(rect("diff", gx, y, gx + group_w, top))
        x = gx
        for i, strip in enumerate(strips):
            centre = x + strip / 2
            rect("li", centre - 0.085, y + 0.04, centre + 0.085, top - 0.04)
            cuts("licon", centre - 0.085, y + 0.12, centre + 0.085, top - 0.12)
            cuts("mcon", centre - 0.085, y + 0.12, centre + 0.085, top - 0.12)
            rect("met1", centre - 0.13, y + 0.06, centre + 0.13, top - 0.06)
            # met2 only at the bus end, to keep the TX to ANT side coupling on met1 alone
            if roles(k)[i] == "up":
                cuts("via1", centre - 0.075, top - STRIP_HOP, centre + 0.075, top - 0.15)
                rect("met2", centre - 0.17, top - STRIP_HOP - 0.09, centre + 0.17, top - 0.06)
                rect("met2", centre - WIDE_STRIP / 2, top - 0.06, centre + WIDE_STRIP / 2, top_y + 1.0)
            else:
                cuts("via1", centre - 0.075, y + 0.15, centre + 0.075, y + STRIP_HOP)
                rect("met2", centre - 0.17, y + 0.06, centre + 0.17, y + STRIP_HOP + 0.09)
                rect("met2", centre - WIDE_STRIP / 2, bottom_y - 1.0, centre + WIDE_STRIP / 2, y + 0.06)
            x += strip
            if i < fingers:
                rect("poly", x, y - 0.53, x + GATE_L, top + 0.53)
                for bar_y in (top + 0.28, y - 0.45):
                    rect("licon", x + 0.165, bar_y, x + 0.335, bar_y + 0.17)
                    rect("mcon", x + 0.165, bar_y, x + 0.335, bar_y + 0.17)
                x += GATE_L

    first_gate = x_left + strips[0]
    last_gate = x_right - strips[-1]
    for bar_y in (top + 0.2, y - 0.53):
        rect("poly", first_gate, bar_y, last_gate, bar_y + 0.33)
        rect("npc", first_gate + 0.065, bar_y - 0.02, last_gate - 0.065, bar_y + 0.35)
        rect("li", first_gate + 0.085, bar_y + 0.05, last_gate - 0.085, bar_y + 0.28)
        rect("met1", x_left - 0.5, bar_y + 0.02, x_right + 0.5, bar_y + 0.31)
    rect("met1", x_left - 0.5, y - 0.51, x_left - 0.2, top + 0.51)
    rect("met1", x_right + 0.2, y - 0.51, x_right + 0.5, top + 0.51)

    rect("nsdm", x_left - 0.125, y - 0.125, x_right + 0.125, top + 0.125)
    rect("hvntm", x_left - 0.185, y - 0.185, x_right + 0.185, top + 0.185)
    inner = (x_left - RING_GAP_X, y - RING_GAP_Y, x_right + RING_GAP_X, top + RING_GAP_Y)
    ptap = tap_ring(inner, "psdm")
    outline = grow(ptap, 0.125)
    info = {"x_left": x_left, "x_right": x_right, "y": y, "top": top, "ptap": ptap,
            "inner": inner, "gate_link": (x_left - 0.35, x_right + 0.35)}

    if deep_well:
        nwell_inner = grow(ptap, 0.3)
        ring("nwell", nwell_inner, 1.6)
        dnwell = rect("dnwell", *grow(nwell_inner, 1.2))
        ntap_inner = grow(nwell_inner, 0.655)
        info["ntap"] = tap_ring(ntap_inner, "nsdm")
        outline = grow(nwell_inner, 1.6)
        body_shapes[name] = (diffs, ptap, inner)
        wells[name] = {"dnwell": dnwell, "nwell_inner": nwell_inner, "ptap": ptap}
    info["hvi"] = rect("hvi", *grow(outline, 0.6))
    info["outline"] = info["hvi"]
    return info


def ring_reach(deep_well):
    """Distance from a row's diffusion edge to the outside of its high-voltage implant."""
    return RING_GAP_Y + 0.29 + (0.3 + 1.6 if deep_well else 0.125) + 0.6


def group_width(fingers, strips):
    return sum(strips) + fingers * GATE_L


# -----------------------------------------------------------------------------
# Straps
# -----------------------------------------------------------------------------
def kit_sheet_ohms():
    """Metal sheet resistance from the kit's Magic extraction rules, ohm per square."""
    tech = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.tech")
    sheet = {}
    for line in open(tech):
        found = re.match(r"\s*resist\s+\(allm(\d)\)/metal\d\s+(\d+)", line)
        if found and f"met{found.group(1)}" not in sheet:
            sheet[f"met{found.group(1)}"] = int(found.group(2)) / 1000.0
    return sheet


def strap(name, layers, length, width, parallel=1, distributed=False):
    """A conductor of the RF path; distributed feed along its length counts one third."""
    straps.append((name, layers, length, width * parallel * (3 if distributed else 1)))


# -----------------------------------------------------------------------------
# Stack, from the ground return up
# -----------------------------------------------------------------------------
def draw():
    rx_strips = [RX_END_STRIP] + [SHARED_STRIP] * (RX_FINGERS - 1) + [RX_END_STRIP]
    m1_strips = [SHARED_STRIP] * (M1_FINGERS + 1)
    alternate = lambda k: ["up" if (i % 2 == 1) == (k % 2 == 0) else "down"
                           for i in range(RX_FINGERS + 1)]
    odd_up = lambda k: ["up" if i % 2 else "down" for i in range(RX_FINGERS + 1)]

    cap_row_w = C1_UNITS * CAP_SIDE + (C1_UNITS - 1) * CAP_GAP
    plate_x0, plate_x1 = -cap_row_w / 2 - 0.3, cap_row_w / 2 + 0.3

    def centred(groups, fingers, strips):
        w = groups * group_width(fingers, strips) + (groups - 1) * GROUP_GAP
        return -w / 2, w

    # VSS bus and M3
    y = 0.0
    m3_x, m3_w = centred(M3_GROUPS, RX_FINGERS, rx_strips)
    vss_bus = (m3_x - 3.0, y, m3_x + m3_w + 3.0, y + VSS_BUS_H)
    ring_out = ring_reach(False)
    m3_y = vss_bus[3] + 0.5 + ring_out
    rx_bus_y0 = m3_y + RX_WIDTH + ring_out + 0.5
    m3 = finger_row("m3", m3_x, m3_y, M3_GROUPS, RX_FINGERS, RX_WIDTH, rx_strips, odd_up,
                    rx_bus_y0, vss_bus[3], False)
    # body ties to the source strips on the lower ring side
    x0, y0, x1, _ = m3["ptap"]
    rect("met1", x0, y0, x1, y0 + 0.29)
    cuts("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y0 + 0.23)
    gx = m3_x
    for k in range(M3_GROUPS):
        x = gx
        for i, strip in enumerate(rx_strips):
            if i % 2 == 0:
                c = x + strip / 2
                cuts("via1", c - 0.3, y0 + 0.07, c + 0.3, y0 + 0.22)
            x += strip + GATE_L
        gx += group_width(RX_FINGERS, rx_strips) + GROUP_GAP

    # RX bus and C2
    rx_bus = (plate_x0, rx_bus_y0, plate_x1 + 3.0, rx_bus_y0 + RX_BUS_H)
    plate(("met2", "met3", "met4"), *rx_bus)
    plate(("met2", "met3", "met4"), *vss_bus)
    c2_y0 = rx_bus[3] + 1.6
    s_bus = (plate_x0, c2_y0 + CAP_SIDE + 0.5, plate_x1, c2_y0 + CAP_SIDE + 0.5 + DS_BUS_H)
    cap_row(c2_y0, C2_UNITS, rx_bus[1], "down")
    rect("met3", plate_x0, c2_y0 - 0.3, plate_x1, s_bus[3])
    rect("met2", *s_bus)
    cuts("via2", *s_bus, margin=0.3)

    # M2 between its source and drain buses
    m2_x, m2_w = centred(M2_GROUPS, RX_FINGERS, rx_strips)
    ring_out = ring_reach(True)
    m2_y = s_bus[3] + 0.5 + ring_out
    d_bus_y0 = m2_y + RX_WIDTH + ring_out + 0.5
    d_bus = (plate_x0, d_bus_y0, plate_x1, d_bus_y0 + DS_BUS_H)
    m2 = finger_row("m2", m2_x, m2_y, M2_GROUPS, RX_FINGERS, RX_WIDTH, rx_strips, alternate,
                    d_bus[1], s_bus[3], True)

    # D bus, C1 and the drain half of Cbal
    c1_y0 = d_bus[3]
    cbal_drain = rect("capm", plate_x1 - 0.5 - CBAL_DRAIN_SIDE, c1_y0 - 1.0 - CBAL_DRAIN_SIDE,
                      plate_x1 - 0.5, c1_y0 - 1.0)
    cuts("via3", *cbal_drain, margin=0.3)
    rect("met2", *d_bus)
    cuts("via2", *d_bus, margin=0.3, avoid=[grow(cbal_drain, 0.3)])
    cap_row(c1_y0, C1_UNITS, None, "up")
    rect("met3", plate_x0, d_bus[1], plate_x1, c1_y0 + CAP_SIDE + 0.3)
    ant_bus_y0 = c1_y0 + CAP_SIDE + 1.6

    # gate half of Cbal on its own g2 plate, right of the D plate
    cbal_gate = rect("capm", plate_x1 + 1.5, cbal_drain[1], plate_x1 + 1.5 + CBAL_GATE_SIDE,
                     cbal_drain[1] + CBAL_GATE_SIDE)
    cuts("via3", *cbal_gate, margin=0.3)
    gate_plate = rect("met3", cbal_gate[0] - 0.3, cbal_gate[1] - 1.6, cbal_gate[2] + 0.3,
                      cbal_gate[3] + 0.3)

    # g2 to its plate, from the right end of the M2 gate bars
    island_x = plate_x1 + 1.7
    island_y = gate_plate[1] + 0.6
    g2_y = m2_y + RX_WIDTH / 2
    wire(m2["gate_link"][1], island_x + 0.25, g2_y)
    via_stack(island_x, g2_y, ("via1",))
    rect("met2", island_x - 0.25, g2_y - 0.25, island_x + 0.25, island_y + 0.5)
    via_stack(island_x, island_y, ("via2",), half=0.5)

    # cb2 joins the top plates and ties to D through a vertical res_high_po
    rect("met4", cbal_drain[0] + 0.15, cbal_drain[1] + 0.15, cbal_gate[2] - 0.15, cbal_drain[3] - 0.15)
    rect("met4", cbal_gate[0] + 0.15, cbal_gate[1] + 0.15, cbal_gate[2] - 0.15, cbal_gate[3] - 0.15)
    tie_x = gate_plate[2] + 1.3
    tie_y = (d_bus[1] + d_bus[3]) / 2
    tie_top = tie_y + 1.0 + CBAL_TIE_L + 2.08
    tie_res = drawing.resistor.__func__(Transposed(drawing), tie_top, tie_x, CBAL_TIE_L, CBAL_TIE_W)
    bottom, top = transpose(tie_res["left"]), transpose(tie_res["right"])
    head_y, foot_y = snap((top[1] + top[3]) / 2), snap((bottom[1] + bottom[3]) / 2)
    wire(plate_x1 - 1.25, tie_x, foot_y)
    via_stack(plate_x1 - 1.0, foot_y, ("via1",))
    via_stack(tie_x, head_y, ("via1", "via2", "via3"), half=0.3)
    rect("met4", cbal_gate[2] - 2.0, cbal_gate[1] + 0.15, tie_x + 0.3, cbal_gate[3] - 0.15)
    rect("met4", tie_x - 0.3, cbal_gate[1] + 0.15, tie_x + 0.3, head_y + 0.3)
    cbal_edge = transpose(tie_res["box"])[2]

    # ANT bus, M1 and TX bus
    m1_x, m1_w = centred(M1_GROUPS, M1_FINGERS, m1_strips)
    ring_out = ring_reach(True)
    ant_bus = (plate_x0, ant_bus_y0, plate_x1 + 3.0, ant_bus_y0 + ANT_BUS_H)
    plate(("met2", "met3", "met4"), *ant_bus)
    for k in range(C1_UNITS):
        cx = -cap_row_w / 2 + k * (CAP_SIDE + CAP_GAP)
        rect("met4", cx + 0.15, c1_y0 + 0.15, cx + CAP_SIDE - 0.15, ant_bus[1] + 1.0)
    m1_y = ant_bus[3] + 0.5 + ring_out
    tx_bus_y0 = m1_y + M1_WIDTH + ring_out + 0.5
    tx_bus = (m1_x - 3.5, tx_bus_y0, m1_x + m1_w + 3.5, tx_bus_y0 + TX_BUS_H)
    m1 = finger_row("m1", m1_x, m1_y, M1_GROUPS, M1_FINGERS, M1_WIDTH, m1_strips, odd_up,
                    tx_bus[1], ant_bus[3], True)
    plate(("met2", "met3", "met4"), *tx_bus)

    # bias resistors, right ends next to their arrays
    reach = lambda array, res: array["outline"][0] - 1.5 - RESISTORS[res] - 4.36
    left_edge = min(reach(m1, "rb1"), reach(m1, "rd1"), reach(m2, "rg2"), reach(m3, "rg3")) - 9.0
    rails = {"VSS": left_edge + 8.0, "VDD33": left_edge + 5.5, "VBRX": left_edge + 3.0}

    def bias(res, array, y_res, x_target, rail=None, port=None):
        r = resistor(array["outline"][0] - 1.5, y_res, RESISTORS[res])
        wire(r["right"][0], x_target, y_res)
        end = rails[rail] - 0.25 if rail else left_edge
        wire(end, r["left"][2], y_res)
        if rail:
            via_stack(rails[rail], y_res, ("via1",))
        if port:
            label(port, "met1", left_edge + 0.5, y_res)
        return r

    def well_bias(array, number, y_mid, res_g, res_b, res_d, gate_port):
        ptap_x = array["ptap"][0] + 0.145
        ntap_x = array["ntap"][0] + 0.145
        bias(res_g, array, y_mid, array["gate_link"][0], port=gate_port)
        bias(res_b, array, y_mid - RES_PITCH, ptap_x, rail="VSS")
        tie(ptap_x, y_mid - RES_PITCH, array["outline"][0] - 1.0)
        bias(res_d, array, y_mid + RES_PITCH, ntap_x, rail="VDD33")
        tie(ntap_x, y_mid + RES_PITCH, array["outline"][0] - 1.0)
        label(f"PW{number}", "met1", array["outline"][0] - 1.2, y_mid - RES_PITCH)
        label(f"DNW{number}", "met1", array["outline"][0] - 1.2, y_mid + RES_PITCH)

    well_bias(m1, 1, m1_y + M1_WIDTH / 2, "rg1", "rb1", "rd1", "VGTX")
    well_bias(m2, 2, m2_y + RX_WIDTH / 2, "rg2", "rb2", "rd2", "VGRX")
    bias("rg3", m3, m3_y + RX_WIDTH / 2, m3["gate_link"][0], rail="VBRX")

    # Rs1 and Rs2, mirrored about the M2 centre line
    for res, bus in (("rs1", d_bus), ("rs2", s_bus)):
        y_mid = (bus[1] + bus[3]) / 2
        r = resistor(plate_x0 - 3.0, y_mid, RESISTORS[res])
        wire(r["right"][0], plate_x0 + 1.5, y_mid, half=0.4)
        cuts("via1", plate_x0 + 0.3, y_mid - 0.4, plate_x0 + 1.5, y_mid + 0.4, margin=0.09)
        wire(rails["VBRX"] - 0.25, r["left"][2], y_mid)
        via_stack(rails["VBRX"], y_mid, ("via1",))

    # rails and the ground return
    top_tie = m1_y + M1_WIDTH / 2 + RES_PITCH
    rect("met2", rails["VSS"] - 0.5, vss_bus[1], rails["VSS"] + 0.5, m1_y + M1_WIDTH / 2)
    rect("met2", rails["VSS"] - 0.5, vss_bus[1], vss_bus[0] + 0.5, vss_bus[1] + 2.0)
    rect("met2", rails["VDD33"] - 0.25, m2_y + RX_WIDTH / 2 + RES_PITCH - 0.25,
         rails["VDD33"] + 0.25, top_tie + 0.25)
    rect("met2", rails["VBRX"] - 0.25, m3_y + RX_WIDTH / 2 - 0.25,
         rails["VBRX"] + 0.25, (d_bus[1] + d_bus[3]) / 2 + 0.25)

    # ports
    label("TX", "met2", 0.0, tx_bus[3] - 1.0)
    label("ANT", "met2", ant_bus[2] - 1.0, (ant_bus[1] + ant_bus[3]) / 2)
    label("RX", "met2", rx_bus[2] - 1.0, (rx_bus[1] + rx_bus[3]) / 2)
    label("VSS", "met2", 0.0, vss_bus[1] + 1.0)
    label("VDD33", "met2", rails["VDD33"], top_tie - 1.0)
    label("VBRX", "met2", rails["VBRX"], m3_y + RX_WIDTH / 2 + 1.0)
    for net, layer, (x, yy) in (("g1", "met1", (m1["gate_link"][0], m1["top"] + 0.365)),
                                ("g2", "met1", (m2["gate_link"][0], m2["top"] + 0.365)),
                                ("g3", "met1", (m3["gate_link"][0], m3["top"] + 0.365)),
                                ("d2", "met2", (0.0, d_bus[1] + 1.0)),
                                ("cb2", "met4", ((cbal_gate[0] + cbal_gate[2]) / 2,
                                                 (cbal_gate[1] + cbal_gate[3]) / 2)),
                                ("s2", "met2", (0.0, s_bus[3] - 1.0))):
        cell.add(gdstk.Label(net, (snap(x), snap(yy)), layer=LAYER[layer][0], texttype=5))

    bbox = (left_edge, vss_bus[1], max(island_x + 1.0, cbal_edge + 1.0), tx_bus[3])
    if tie_top + 1.0 > bbox[3]:
        raise SystemExit("the Cbal tie runs past the top of the core")
    rect("boundary", *bbox)

    # strap geometry for the table
    outer_unit = cap_row_w / 2 - CAP_SIDE / 2
    strap("TX bus, port to M1 end", "met2+met3+met4", (tx_bus[2] - tx_bus[0]) / 2, TX_BUS_H,
          distributed=True)
    strap("ANT bus, M1 to C1, across", "met2+met3+met4", ANT_BUS_H, m1_w)
    strap("ANT bus, M1 end to outer C1 unit", "met2+met3+met4", outer_unit - m1_w / 2, ANT_BUS_H,
          distributed=True)
    strap("C1 top plate neck, each unit", "met4", 1.6, CAP_SIDE - 0.3)
    strap("D bus, C1 to M2 drains, across", "met2+met3", DS_BUS_H, m2_w)
    strap("S bus, M2 sources to C2, across", "met2+met3", DS_BUS_H, m2_w)
    strap("C2 top plate neck, each unit", "met4", 1.6, CAP_SIDE - 0.3)
    strap("RX bus, C2 to M3 drains, across", "met2+met3+met4", RX_BUS_H, m3_w)
    strap("RX bus, outer C2 unit to M3 end", "met2+met3+met4", outer_unit - m3_w / 2, RX_BUS_H,
          distributed=True)
    strap("VSS bus, port to M3 end", "met2+met3+met4", m3_w / 2 + 3.0, VSS_BUS_H, distributed=True)
    run_m1 = tx_bus[1] + 1.0 - m1["top"]
    run_rx = m2["y"] - s_bus[3] + 1.0
    strap("M1 TX strips over fingers, 40 in parallel", "met1", M1_WIDTH, 0.26, 40, True)
    strap("M1 TX strips to bus, 40 in parallel", "met2", run_m1, WIDE_STRIP, 40)
    strap("M1 ANT strips over fingers, 60 in parallel", "met1", M1_WIDTH, 0.26, 60, True)
    strap("M2 D or S strips over fingers, 70 in parallel", "met1", RX_WIDTH, 0.26, 70, True)
    strap("M2 D or S strips to bus, 70 in parallel", "met2", run_rx, WIDE_STRIP, 70)
    strap(f"M3 RX strips over fingers, {3 * M3_GROUPS} in parallel", "met1", RX_WIDTH, 0.26,
          3 * M3_GROUPS, True)
    strap(f"M3 VSS strips over fingers, {4 * M3_GROUPS} in parallel", "met1", RX_WIDTH, 0.26,
          4 * M3_GROUPS, True)
    return bbox


def cap_row(y0, units, bus_y, direction):
    """MIM units side by side on one bottom plate; top plates run to the bus."""
    row_w = units * CAP_SIDE + (units - 1) * CAP_GAP
    for k in range(units):
        x0 = -row_w / 2 + k * (CAP_SIDE + CAP_GAP)
        capm = rect("capm", x0, y0, x0 + CAP_SIDE, y0 + CAP_SIDE)
        cuts("via3", *capm, margin=0.3)
        if direction == "down":
            rect("met4", x0 + 0.15, bus_y + RX_BUS_H - 1.0, x0 + CAP_SIDE - 0.15, y0 + CAP_SIDE - 0.15)


# -----------------------------------------------------------------------------
# Checks and reports
# -----------------------------------------------------------------------------
def check_bodies():
    """Rebuild the p-well as Magic does (grow 0.13, close 0.42) and demand one piece per well."""
    for name, (diffs, ptap, inner) in body_shapes.items():
        box = lambda b: gdstk.rectangle(b[:2], b[2:])
        shapes = [box(b) for b in diffs] + gdstk.boolean(box(ptap), box(inner), "not")
        grown = gdstk.offset(shapes, 0.13, use_union=True)
        closed = gdstk.offset(gdstk.offset(grown, 0.42, use_union=True), -0.42, use_union=True)
        if len(closed) != 1:
            raise SystemExit(f"{name}: the p-well splits into {len(closed)} pieces")
        wells[name]["magic_pwell"] = closed


def well_figures():
    lines = []
    for name, w in wells.items():
        x0, y0, x1, y1 = w["dnwell"]
        px0, py0, px1, py1 = w["nwell_inner"]
        pwell = w["magic_pwell"]
        lines.append(f"{name} dnwell          area {(x1 - x0) * (y1 - y0):9.1f} um2  "
                     f"perim {2 * (x1 - x0 + y1 - y0):7.1f} um  ({x1 - x0:.2f} x {y1 - y0:.2f})")
        lines.append(f"{name} p-well in ring  area {(px1 - px0) * (py1 - py0):9.1f} um2  "
                     f"perim {2 * (px1 - px0 + py1 - py0):7.1f} um  ({px1 - px0:.2f} x {py1 - py0:.2f})")
        lines.append(f"{name} Magic p-well    area {sum(p.area() for p in pwell):9.1f} um2  "
                     f"perim {sum(p.perimeter() for p in pwell):7.1f} um")
    return lines


def strap_table():
    sheet = kit_sheet_ohms()
    rows = [f"{'strap':<48} {'layers':<16} {'L um':>7} {'W um':>8} {'squares':>8} {'ohm':>8}"]
    for name, layers, length, width in straps:
        parallel = 1.0 / sum(1.0 / sheet[m] for m in layers.split("+"))
        squares = length / width
        rows.append(f"{name:<48} {layers:<16} {length:7.1f} {width:8.1f} {squares:8.3f} "
                    f"{squares * parallel:8.4f}")
    rows.append("sheet resistance (ohm/sq, kit Magic rules): "
                + ", ".join(f"{m} {v:.3f}" for m, v in sorted(sheet.items())))
    return rows


def main():
    out = output_folder(sys.argv)
    bbox = draw()
    check_bodies()
    drawing.write_gds(os.path.join(out, "sw_core.gds"))
    width, height = bbox[2] - bbox[0], bbox[3] - bbox[1]
    report = [f"cell {width:.2f} x {height:.2f} um, {width * height:.0f} um2", ""]
    report += strap_table() + [""] + well_figures()
    with open(os.path.join(out, "straps.txt"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    with open(os.path.join(out, "wells.txt"), "w") as handle:
        handle.write("# array pwell_area_um2 pwell_perim_um dnwell_area_um2 dnwell_perim_um\n")
        for name, w in sorted(wells.items()):
            px0, py0, px1, py1 = w["nwell_inner"]
            x0, y0, x1, y1 = w["dnwell"]
            handle.write(f"{name} {(px1 - px0) * (py1 - py0):.2f} {2 * (px1 - px0 + py1 - py0):.2f} "
                         f"{(x1 - x0) * (y1 - y0):.2f} {2 * (x1 - x0 + y1 - y0):.2f}\n")
    print("\n".join(report))
    drawing.write_png(os.path.join(out, "sw_core.png"), bbox,
                      title="sw_core, drawn by scripts/draw_core.py")


if __name__ == "__main__":
    main()
