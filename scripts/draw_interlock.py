#!/usr/bin/env python3
# =============================================================================
# draw_interlock.py    interlock layout and replica row check
# =============================================================================
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_kit import LAYER, Sheet, output_folder, snap, union  # noqa: E402

# -----------------------------------------------------------------------------
# Circuit sizes
# -----------------------------------------------------------------------------
GATE_L = 0.5             # the kit's shortest g5v0d10v5 gate
REPLICA_W = 0.35         # replica resistor width, as in the schematic
CAP = (10.0, 10.0, 2)    # finger width, length, fingers: w=20 l=10
DIODE_W = 2.0            # diode-connected nfet, 2 by 0.5 um as in the schematic

# Each replica: control port, replica net, resistor length, and the strip that
# the diode's gate is tied to. A gate on the control strip charges the replica
# fast when the control rises, and a gate on the replica strip discharges it
# fast when the control falls.
REPLICAS = [
    ("gtx", "VGTX", "dgtx", 140.0, "control"),
    ("grx", "VGRX", "dgrx", 100.0, "control"),
    ("brx", "VBRX", "dbrx", 100.0, "replica"),
]

# Logic columns, left to right, nfet below and pfet above: (width, length,
# strip 0, gate, strip 1) of each device, sized as in ip/interlock.spice.
COLUMNS = [
    ((2.0, 0.5, "VSS", "dgtx", "gtx_off"), (0.42, 2.0, "VDD33", "dgtx", "gtx_off")),
    ((2.0, 0.5, "VSS", "dgrx", "grx_off"), (0.42, 2.0, "VDD33", "dgrx", "grx_off")),
    ((0.42, 2.0, "VSS", "dbrx", "brx_off"), (4.0, 0.5, "VDD33", "dbrx", "brx_off")),
    ((1.0, 0.5, "VSS", "brx_off", "brx_on"), (2.0, 0.5, "VDD33", "brx_off", "brx_on")),
    ((2.0, 0.5, "VSS", "gtx_off", "rx_s2"), (1.0, 0.5, "VDD33", "gtx_off", "RX_ON_N")),
    ((2.0, 0.5, "rx_s2", "TX_N", "rx_s1"), (1.0, 0.5, "VDD33", "TX_N", "RX_ON_N")),
    ((2.0, 0.5, "rx_s1", "RX", "RX_ON_N"), (1.0, 0.5, "VDD33", "RX", "RX_ON_N")),
    ((1.0, 0.5, "VSS", "RX_ON_N", "RX_ON"), (2.0, 0.5, "VDD33", "RX_ON_N", "RX_ON")),
    ((2.0, 0.5, "VSS", "brx_on", "tx_s2"), (1.0, 0.5, "VDD33", "brx_on", "tx_on_n")),
    ((2.0, 0.5, "tx_s2", "grx_off", "tx_s1"), (1.0, 0.5, "VDD33", "grx_off", "tx_on_n")),
    ((2.0, 0.5, "tx_s1", "TX", "tx_on_n"), (1.0, 0.5, "VDD33", "TX", "tx_on_n")),
    ((1.0, 0.5, "VSS", "tx_on_n", "TX_ON"), (2.0, 0.5, "VDD33", "tx_on_n", "TX_ON")),
]

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Channel tracks, bottom up. The replica nets come up from below, so they take
# the lowest tracks and cross no other.
TRACKS = ["dgtx", "dgrx", "dbrx", "gtx_off", "grx_off", "brx_off", "brx_on", "TX_N", "RX", "TX",
          "RX_ON_N", "tx_on_n", "RX_ON", "TX_ON"]
LEFT_PORTS = ["TX_N", "RX", "TX"]
RIGHT_PORTS = ["RX_ON_N", "RX_ON", "TX_ON"]
STRAPPED = {"rx_s1", "rx_s2", "tx_s1", "tx_s2"}   # series nodes, met1 between neighbours

RAIL_H = 1.2             # supply rail height, as in hv_driver
DIODE_GAP = 1.5          # replica gate to its diode
RESISTOR_GAP = 1.5       # resistor head to the ring's implant, as in the core
CONTROL_GAP = 0.8        # control track to the ring
ROW_GAP = 1.0            # ring to the next row's control track
RISER_PITCH = 1.0        # replica risers right of the rings
LOGIC_GAP = 2.5          # top replica ring to the logic ring
COLUMN_GAP = 1.2         # keeps a link landing 0.14 um off the drain landing beside it
TRACK_PITCH = 0.8        # 0.5 um via landings with met3 spacing between
LINK_X = -0.55           # gate link centre from a column's left edge
EDGE = 0.5               # resistor and rails to the boundary
WELL_EDGE = 1.0          # n-well to boundary
TAP_EDGE = 0.5           # tap ring or diffusion to boundary
MARKER_EDGE = 0.4        # hvi inside the boundary, as in the other blocks

drawing = Sheet("interlock")
rect, cuts, wire, via_stack, label, name = (drawing.rect, drawing.cuts, drawing.wire,
                                            drawing.via_stack, drawing.label, drawing.name)
rows = []                # per replica: origin and check window


def ring_side_contacts(side, along_x=True):
    """mcon row on one side of a tap ring and met1 over it; a vertical side stops
    short of the corners, whose contacts belong to the horizontal sides."""
    if along_x:
        cuts("mcon", side[0] + 0.06, side[1] + 0.06, side[2] - 0.06, side[3] - 0.06)
    else:
        cuts("mcon", side[0] + 0.06, side[1] + 0.5, side[2] - 0.06, side[3] - 0.5)
    return rect("met1", *side)


# -----------------------------------------------------------------------------
# Replica rows
# -----------------------------------------------------------------------------
def replica_row(y_control, control, replica, length, diode_gate):
    """Resistor left of its gate capacitor and diode, as Rg sits beside its array."""
    finger_w, finger_l, fingers = CAP
    y = y_control + 0.25 + CONTROL_GAP + 0.29 + 0.9 + 0.13   # track, gap, ring, ring gap, end cap
    cap = drawing.mos(0.0, y, "n", finger_w, finger_l, fingers, gate_side="top")
    x_diode = cap["diff"][2] + DIODE_GAP
    diode = drawing.mos(x_diode, y, "n", DIODE_W, GATE_L, 1, gate_side="top")
    well = drawing.well(union(cap["outline"], diode["outline"]), "n")
    ring = well["ring"]

    # capacitor strips to the ring's lower side, which carries VSS
    bottom = ring_side_contacts((ring[0], ring[1], ring[2], ring[1] + 0.29))
    for x in cap["strips"]:
        rect("met1", x - 0.13, bottom[3] - 0.2, x + 0.13, y + 0.1)
    ring_side_contacts((ring[2] - 0.29, ring[1], ring[2], ring[3]), along_x=False)

    # resistor, right head 1.5 um from the ring's implant, at the capacitor's mid-height
    y_res = y + finger_w / 2
    r = drawing.resistor(well["outline"][0] - RESISTOR_GAP, y_res, length, width=REPLICA_W)
    link = snap(cap["diff"][0] + LINK_X)
    wire(r["right"][0], link + 0.15, y_res)
    gate = cap["gate"]
    rect("met1", link - 0.15, y_res - 0.2, link + 0.15, gate[3])
    rect("met1", link - 0.15, gate[1], gate[0], gate[3])
    name(replica, "met1", link, y_res)

    # replica net over to the diode's left strip, and out to the right in met2
    left, right = diode["strips"]
    bar_y = snap((gate[1] + gate[3]) / 2)
    rect("met1", gate[2], gate[1], left + 0.2, gate[3])
    drawing.via1(left, bar_y, half=0.13)
    drawing.via1(left, y + 1.0, half=0.13)
    rect("met2", left - 0.15, y + 0.8, left + 0.15, bar_y + 0.2)

    # diode gate tied to one strip
    dgate = diode["gate"]
    if diode_gate == "control":
        rect("met1", dgate[0], dgate[1], right + 0.13, dgate[3])
        rect("met1", right - 0.13, y + 1.7, right + 0.13, dgate[3])
    else:
        rect("met1", left - 0.13, dgate[1], dgate[2], dgate[3])
        rect("met1", left - 0.13, y + 1.7, left + 0.13, dgate[3])

    # control track below the ring: diode's right strip and the resistor's left head
    drawing.via1(right, y + 0.45, half=0.13)
    rect("met2", right - 0.15, y_control - 0.25, right + 0.15, y + 0.65)
    head = r["left"]
    head_x = snap((head[0] + head[2]) / 2)
    rect("via1", head_x - 0.075, y_res - 0.075, head_x + 0.075, y_res + 0.075)
    rect("met2", head_x - 0.15, y_control - 0.25, head_x + 0.15, y_res + 0.2)
    rect("met2", head_x - 0.15, y_control - 0.25, ring[2] + 0.5, y_control + 0.25)

    # surroundings to compare between rows: the common length of resistor and all of the ring
    window = (r["box"][2] - 2.08 - min(item[3] for item in REPLICAS) + 2.0,
              y_control - 0.6, well["outline"][2] + 0.5, ring[3] + 0.5)
    rows.append({"origin": (0.0, y), "window": window, "diode": diode, "replica": replica})
    return {"ring": ring, "exit": (left, bar_y), "res": r, "control_y": y_control,
            "control": control}


# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------
def column_width(column):
    return max(2 * 0.39 + device[1] for device in column)


def logic(x_left, y_base):
    """nfet row, channel of met3 tracks, pfet row; gates joined by met1 links."""
    n_top = y_base + 0.29 + 0.9 + 0.13 + max(c[0][0] for c in COLUMNS)   # nfet tops aligned
    track_y = {net: n_top + 1.4 + i * TRACK_PITCH for i, net in enumerate(TRACKS)}
    p_bottom = track_y[TRACKS[-1]] + 0.25 + 0.6 + 0.53                   # pfet bottoms aligned

    x = x_left
    nfets, pfets, links = [], [], []
    for n_spec, p_spec in COLUMNS:
        w, l = n_spec[0], n_spec[1]
        nfets.append((drawing.mos(x, n_top - w, "n", w, l, 1, gate_side="top"), n_spec))
        w, l = p_spec[0], p_spec[1]
        pfets.append((drawing.mos(x, p_bottom, "p", w, l, 1, gate_side="bottom"), p_spec))
        assert n_spec[3] == p_spec[3]
        links.append((snap(x + LINK_X), n_spec[3]))
        x += column_width((n_spec, p_spec)) + COLUMN_GAP

    n_well = drawing.well(union(*(device["outline"] for device, _ in nfets)), "n")
    p_well = drawing.well(union(*(device["outline"] for device, _ in pfets)), "p")
    ring = n_well["ring"]
    vss = ring_side_contacts((ring[0], ring[1], ring[2], ring[1] + 0.29))
    ring = p_well["ring"]
    cuts("mcon", ring[0] + 0.06, ring[3] - 0.29 + 0.06, ring[2] - 0.06, ring[3] - 0.06)
    vdd = (ring[0], ring[3] - 0.29, ring[2], ring[3] + RAIL_H)
    drawing.plate(("met1", "met2"), *vdd)

    attach = {net: [] for net in TRACKS}
    strapped = {}

    # gate links through the channel
    for (n_device, _), (p_device, _), (link, net) in zip(nfets, pfets, links):
        n_gate, p_gate = n_device["gate"], p_device["gate"]
        rect("met1", link - 0.15, n_gate[1], n_gate[0], n_gate[3])
        rect("met1", link - 0.15, p_gate[1], p_gate[0], p_gate[3])
        rect("met1", link - 0.15, n_gate[1], link + 0.15, p_gate[3])
        via_stack(link, track_y[net], ("via1", "via2"))
        attach[net].append(link)

    # sources to the rails, drains to their tracks
    for devices in (nfets, pfets):
        for device, spec in devices:
            mid = snap((device["y"] + device["top"]) / 2)
            for x, net in zip(device["strips"], (spec[2], spec[4])):
                if net == "VSS":
                    rect("met1", x - 0.13, vss[3] - 0.2, x + 0.13, device["y"] + 0.1)
                elif net == "VDD33":
                    rect("met1", x - 0.13, device["top"] - 0.1, x + 0.13, vdd[1] + 0.2)
                elif net in STRAPPED:
                    strapped.setdefault(net, []).append((x, mid))
                else:
                    drawing.via1(x, mid, half=0.13)
                    y_track = track_y[net]
                    low, high = sorted((mid, y_track))
                    rect("met2", x - 0.15, low - 0.2, x + 0.15, high + 0.2)
                    via_stack(x, y_track, ("via2",))
                    attach[net].append(x)

    for net, ends in strapped.items():
        (x0, y0), (x1, _) = sorted(ends)
        rect("met1", x0 - 0.13, y0 - 0.2, x1 + 0.13, y0 + 0.2)
        name(net, "met1", (x0 + x1) / 2, y0)

    outline = union(n_well["outline"], p_well["outline"])
    return {"track_y": track_y, "attach": attach, "vss": vss, "vdd": vdd, "outline": outline}


def track(net, y, xs):
    x0, x1 = min(xs), max(xs)
    rect("met3", x0 - 0.25, y - 0.2, x1 + 0.25, y + 0.2)


def port(net, x_edge, y, inward):
    """met2 stub at the cell edge, joined to the met3 track at its inner end."""
    x_via = x_edge + inward * 0.9
    via_stack(x_via, y, ("via2",))
    rect("met2", min(x_edge + inward * 0.2, x_via), y - 0.25, max(x_edge + inward * 0.2, x_via),
         y + 0.25)
    label(net, "met2", x_edge + inward * 0.4, y)
    return x_via


# -----------------------------------------------------------------------------
# Whole cell
# -----------------------------------------------------------------------------
def draw():
    # replica rows, bottom up, one pitch apart
    y_control = EDGE + RAIL_H + ROW_GAP + 0.25
    drawn = []
    for _, control, replica, length, diode_gate in REPLICAS:
        row = replica_row(y_control, control, replica, length, diode_gate)
        drawn.append(row)
        y_control = row["ring"][3] + ROW_GAP + 0.25

    # risers: each replica net leaves its ring to the right and climbs in met3
    ring_right = drawn[0]["ring"][2]
    risers = {}
    for k, row in enumerate(drawn):
        x_riser = snap(ring_right + (len(drawn) - k) * RISER_PITCH + 0.3)
        x_exit, y_exit = row["exit"]
        rect("met2", x_exit - 0.15, y_exit - 0.2, x_riser, y_exit + 0.2)
        via_stack(x_riser, y_exit, ("via2",))
        risers[REPLICAS[k][2]] = (x_riser, y_exit)

    # logic above the replica rows, right of the risers
    x_logic = max(x for x, _ in risers.values()) + 2.0
    block = logic(x_logic, drawn[-1]["ring"][3] + LOGIC_GAP)
    track_y, attach = block["track_y"], block["attach"]
    for net, (x, y) in risers.items():
        rect("met3", x - 0.2, y, x + 0.2, track_y[net])
        attach[net].append(x)

    # VSS: bottom rail, ring sides and the logic ring, joined in met1
    left = min(row["res"]["box"][0] for row in drawn) - EDGE
    right = max(block["outline"][2], ring_right + 4 * RISER_PITCH) + 1.0
    rail = (left + 0.2, EDGE, right - 0.2, EDGE + RAIL_H)
    drawing.plate(("met1", "met2"), *rail)
    label("VSS", "met2", ring_right, EDGE + RAIL_H / 2)
    vss = block["vss"]
    rect("met1", ring_right - 0.29, rail[1], ring_right + 0.31, vss[3])
    rect("met1", ring_right - 0.29, vss[1], vss[0] + 0.3, vss[3])

    # ports: controls and enables on the right, shifted inputs on the left
    bottom, top = 0.0, block["vdd"][3] + 0.2
    for row in drawn:
        y = row["control_y"]
        rect("met2", row["ring"][2], y - 0.25, right - 0.2, y + 0.25)
        label(row["control"], "met2", right - 0.4, y)
    for net in LEFT_PORTS:
        attach[net].append(port(net, left, track_y[net], 1))
    for net in RIGHT_PORTS:
        attach[net].append(port(net, right, track_y[net], -1))
    for net in TRACKS:
        track(net, track_y[net], attach[net])
    vdd = block["vdd"]
    label("VDD33", "met2", (vdd[0] + vdd[2]) / 2, (vdd[1] + vdd[3]) / 2)

    # inner net names on the tracks
    for net in ("gtx_off", "grx_off", "brx_off", "brx_on", "tx_on_n"):
        name(net, "met3", min(attach[net]), track_y[net])

    bbox = (left, bottom, right, top)
    rect("hvi", left + MARKER_EDGE, bottom + MARKER_EDGE, right - MARKER_EDGE, top - MARKER_EDGE)
    rect("boundary", *bbox)
    return bbox


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def check_rows():
    """Every replica row holds the same shapes as the first, bar the diode's gate tie."""
    layers = ("diff", "tap", "poly", "polyres", "rpm", "licon", "li", "mcon", "met1", "via1",
              "met2", "via2", "met3", "nsdm", "psdm", "hvntm")
    shapes = {layer: [p for p in drawing.cell.polygons if (p.layer, p.datatype) == LAYER[layer]]
              for layer in layers}

    def seen(row, layer):
        x0, y0, x1, y1 = row["window"]
        window = gdstk.rectangle((x0, y0), (x1, y1))
        clipped = gdstk.boolean(shapes[layer], window, "and")
        tie = row["diode"]["outline"]
        skip = gdstk.rectangle((tie[0] - 0.2, tie[1] + 1.5), (tie[2] + 0.2, tie[3] + 0.2))
        kept = gdstk.boolean(clipped, skip, "not")
        for polygon in kept:
            polygon.translate(-row["origin"][0], -row["origin"][1])
        return kept

    first = rows[0]
    for row in rows[1:]:
        for layer in layers:
            apart = gdstk.boolean(seen(first, layer), seen(row, layer), "xor")
            area = sum(p.area() for p in apart)
            if area > 1e-4:
                raise SystemExit(f"replica {row['replica']} differs from {first['replica']} "
                                 f"on {layer} by {area:.3f} um2")


def check_edges(bbox):
    """Neighbours drawn to the same rules abut without a spacing error."""
    def inside(layer):
        for polygon in drawing.cell.polygons:
            if (polygon.layer, polygon.datatype) == LAYER[layer]:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                yield min(x0 - bbox[0], y0 - bbox[1], bbox[2] - x1, bbox[3] - y1)

    for layer, edge in (("nwell", WELL_EDGE), ("tap", TAP_EDGE), ("diff", TAP_EDGE),
                        ("hvi", MARKER_EDGE), ("met1", 0.2), ("met2", 0.2), ("met3", 0.2)):
        if min(inside(layer)) < edge - 1e-6:
            raise SystemExit(f"{layer} within {edge} um of the boundary")


def main():
    out = output_folder(sys.argv)
    bbox = draw()
    check_rows()
    check_edges(bbox)
    drawing.finish(out, bbox)


if __name__ == "__main__":
    main()
