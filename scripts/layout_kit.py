# =============================================================================
# layout_kit.py    SKY130 layers, cut rules and drawing primitives
# =============================================================================
import datetime
import os

import gdstk

# -----------------------------------------------------------------------------
# Layers and cuts
# -----------------------------------------------------------------------------
GRID = 0.005

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "hvi": (75, 20), "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvntm": (125, 20), "boundary": (235, 4),
}
PIN_TYPE = 16
TEXT_TYPE = 5

# cut size, pitch
VIA = {
    "licon": (0.17, 0.40), "mcon": (0.17, 0.40), "via1": (0.15, 0.40),
    "via2": (0.20, 0.80), "via3": (0.20, 0.80),
}
STACK = {"via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}

# high-voltage (g5v0d10v5) device rules used by mos() and well()
GATE_L_MIN = 0.5
STRIP = 0.58             # contacted strip between two gates
END_STRIP = 0.39         # contacted strip at a diffusion end
GATE_EXTENSION = 0.53    # poly past the diffusion on the gate bar side
GATE_ENDCAP = 0.13       # poly past the diffusion on the far side
RING_GAP = 0.9           # diffusion to tap ring
NWELL_ENCLOSURE = 0.33   # around p diffusion and n tap
HVI_ENCLOSURE = 0.6


def snap(value):
    return round(value / GRID) * GRID


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


class Sheet:
    """One gdstk cell with the drawing primitives bound to it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    # -------------------------------------------------------------------------
    # Shapes and cuts
    # -------------------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
        return (x0, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1, margin=0.0, avoid=None):
        """Centred array of cuts inside a box, leaving out those that touch avoid."""
        size, pitch = VIA[layer]
        x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
        ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
        if nx < 1 or ny < 1:
            raise SystemExit(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        sx = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
        sy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * pitch, sy + j * pitch
                if avoid and any(cx < a[2] and cx + size > a[0] and cy < a[3] and cy + size > a[1]
                                 for a in avoid):
                    continue
                self.rect(layer, cx, cy, cx + size, cy + size)

    def plate(self, layers, x0, y0, x1, y1, avoid=None):
        """Stacked metal plates with via arrays between neighbours."""
        for layer in layers:
            self.rect(layer, x0, y0, x1, y1)
        for via, (lower, upper) in STACK.items():
            if lower in layers and upper in layers:
                self.cuts(via, x0, y0, x1, y1, margin=0.3, avoid=avoid)

    def label(self, text, layer, x, y):
        """Port label with its pin shape."""
        number = LAYER[layer][0]
        self.cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1),
                                      number, PIN_TYPE))
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=PIN_TYPE))

    def name(self, text, layer, x, y):
        """Text label of an inner net, so the extracted netlist keeps its name."""
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0],
                                  texttype=TEXT_TYPE))

    def ring(self, layer, box, width):
        x0, y0, x1, y1 = box
        self.rect(layer, x0 - width, y0 - width, x1 + width, y0)
        self.rect(layer, x0 - width, y1, x1 + width, y1 + width)
        self.rect(layer, x0 - width, y0, x0, y1)
        self.rect(layer, x1, y0, x1 + width, y1)

    def tap_ring(self, box, implant):
        """Contacted tap ring of 0.29 um just outside box, li on top."""
        self.ring("tap", box, 0.29)
        self.ring(implant, grow(box, -0.125), 0.29 + 0.25)
        self.ring("li", box, 0.29)
        x0, y0, x1, y1 = grow(box, 0.29)
        self.cuts("licon", x0 + 0.2, y0 + 0.06, x1 - 0.2, y0 + 0.23)
        self.cuts("licon", x0 + 0.2, y1 - 0.23, x1 - 0.2, y1 - 0.06)
        self.cuts("licon", x0 + 0.06, box[1] + 0.12, x0 + 0.23, box[3] - 0.12)
        self.cuts("licon", x1 - 0.23, box[1] + 0.12, x1 - 0.06, box[3] - 0.12)
        return grow(box, 0.29)

    def tie(self, box_side_x, y, x_to):
        """mcon on a ring side at height y and a met1 wire from there to x_to."""
        self.rect("mcon", box_side_x - 0.085, y - 0.085, box_side_x + 0.085, y + 0.085)
        self.rect("met1", min(box_side_x - 0.145, x_to), y - 0.2, max(box_side_x + 0.145, x_to),
                  y + 0.2)

    def wire(self, x0, x1, y, half=0.2, layer="met1"):
        return self.rect(layer, x0, y - half, x1, y + half)

    def via_stack(self, x, y, layers=("via1",), half=0.25):
        """Small via landing at (x, y) through the listed cuts."""
        for via in layers:
            lower, upper = STACK[via]
            self.rect(lower, x - half, y - half, x + half, y + half)
            self.rect(upper, x - half, y - half, x + half, y + half)
            size = VIA[via][0]
            self.rect(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y, half=0.15):
        """Single via1 with a met1 landing half wide and a met2 landing."""
        self.rect("met1", x - half, y - 0.2, x + half, y + 0.2)
        self.rect("met2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def riser(self, x, y0, y1):
        """Vertical met2 run between two via1 landings."""
        self.rect("met2", x - 0.15, min(y0, y1) - 0.2, x + 0.15, max(y0, y1) + 0.2)

    def rail(self, ring, outward, net=None, height=1.2):
        """Supply rail over the top (outward > 0) or bottom side of a tap ring.

        mcon reach the ring's li, and met1 and met2 run out past the ring.
        """
        if outward > 0:
            side = (ring[0], ring[3] - 0.29, ring[2], ring[3])
            box = (side[0], side[1], side[2], side[3] + height)
        else:
            side = (ring[0], ring[1], ring[2], ring[1] + 0.29)
            box = (side[0], side[1] - height, side[2], side[3])
        self.cuts("mcon", side[0] + 0.06, side[1] + 0.06, side[2] - 0.06, side[3] - 0.06)
        self.plate(("met1", "met2"), *box)
        if net:
            self.label(net, "met2", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        return box

    # -------------------------------------------------------------------------
    # Devices
    # -------------------------------------------------------------------------
    def resistor(self, x_right, y, length, width=0.69):
        """Horizontal res_high_po from x_right leftwards; returns its met1 heads."""
        head = 2.08
        half = width / 2
        implant = max(half + 0.29, 0.635)     # rpm is 1.27 um wide at least
        x1 = x_right - head
        x0 = x1 - length
        self.rect("poly", x0 - head, y - half, x_right, y + half)
        self.rect("polyres", x0, y - half, x1, y + half)
        self.rect("rpm", x0 - head - 0.2, y - implant, x_right + 0.2, y + implant)
        self.rect("psdm", x0 - head - 0.11, y - half - 0.11, x_right + 0.11, y + half + 0.11)
        self.rect("npc", x0 - head - 0.095, y - half - 0.095, x_right + 0.095, y + half + 0.095)
        rows = (-0.18, 0.18) if width >= 0.69 else (0.0,)
        heads = []
        for end, outward in ((x0, -1), (x1, 1)):
            far = end + outward * 2.0
            self.rect("licon", end, y - 0.095, far, y + 0.095)
            self.rect("li", end - outward * 0.08, y - max(half, 0.17), end + outward * 2.08,
                      y + max(half, 0.17))
            for i in range(6):
                cx = end + outward * (0.02 + 0.085 + i * 0.36)
                for cy in rows:
                    self.rect("mcon", cx - 0.085, y + cy - 0.085, cx + 0.085, y + cy + 0.085)
            heads.append(self.rect("met1", end - outward * 0.055, y - max(half - 0.05, 0.145),
                                   end + outward * 2.05, y + max(half - 0.05, 0.145)))
        return {"left": heads[0], "right": heads[1], "x0": x0 - head - 0.2,
                "box": (x0 - head - 0.2, y - implant, x_right + 0.2, y + implant)}

    def mos(self, x, y, polarity, width, length, fingers, gate_side="top"):
        """High-voltage transistor with vertical fingers and one gate bar.

        Strips alternate source and drain from the left, strip 0 a source.
        Every strip carries li and met1 over its length; the caller wires them.
        """
        if length < GATE_L_MIN:
            raise SystemExit(f"gate length {length} under {GATE_L_MIN}")
        strips = [END_STRIP] + [STRIP] * (fingers - 1) + [END_STRIP]
        total = sum(strips) + fingers * length
        top = y + width
        diff = self.rect("diff", x, y, x + total, top)
        centres = []
        gates = []
        position = x
        for i, strip in enumerate(strips):
            centre = position + strip / 2
            centres.append(snap(centre))
            self.rect("li", centre - 0.085, y + 0.04, centre + 0.085, top - 0.04)
            self.cuts("licon", centre - 0.085, y + 0.12, centre + 0.085, top - 0.12)
            self.cuts("mcon", centre - 0.085, y + 0.12, centre + 0.085, top - 0.12)
            self.rect("met1", centre - 0.13, y + 0.06, centre + 0.13, top - 0.06)
            position += strip
            if i < fingers:
                gates.append(position)
                if gate_side == "top":
                    self.rect("poly", position, y - GATE_ENDCAP, position + length,
                              top + GATE_EXTENSION)
                else:
                    self.rect("poly", position, y - GATE_EXTENSION, position + length,
                              top + GATE_ENDCAP)
                position += length

        # gate bar, contacted over every finger
        bar_y = top + 0.2 if gate_side == "top" else y - 0.53
        first, last = gates[0], gates[-1] + length
        self.rect("poly", first, bar_y, last, bar_y + 0.33)
        self.rect("npc", first - 0.03, bar_y - 0.02, last + 0.03, bar_y + 0.35)
        for gate in gates:
            centre = gate + length / 2
            self.cuts("licon", centre - 0.085, bar_y + 0.08, centre + 0.085, bar_y + 0.25)
        self.rect("li", first + 0.04, bar_y + 0.05, last - 0.04, bar_y + 0.28)
        for gate in gates:
            centre = gate + length / 2
            self.cuts("mcon", centre - 0.085, bar_y + 0.08, centre + 0.085, bar_y + 0.25)
        gate_met1 = self.rect("met1", first, bar_y + 0.02, last, bar_y + 0.31)

        implant = "nsdm" if polarity == "n" else "psdm"
        self.rect(implant, x - 0.125, y - 0.125, x + total + 0.125, top + 0.125)
        if polarity == "n":
            self.rect("hvntm", x - 0.185, y - 0.185, x + total + 0.185, top + 0.185)
        outline = (x, bar_y if gate_side == "bottom" else y - GATE_ENDCAP, x + total,
                   bar_y + 0.33 if gate_side == "top" else top + GATE_ENDCAP)
        return {"diff": diff, "strips": centres, "gate": gate_met1, "outline": outline,
                "y": y, "top": top, "width": total}

    def well(self, box, polarity):
        """Tap ring around box, p+ for nfets, n+ in an n-well for pfets.

        Returns the ring's outer edge and the outline that the HV marker must cover
        with HVI_ENCLOSURE; one marker over a whole block keeps its pieces apart
        from the 0.7 um marker spacing.
        """
        inner = grow(box, RING_GAP)
        if polarity == "n":
            ring = self.tap_ring(inner, "psdm")
            outline = grow(ring, 0.125)
        else:
            ring = self.tap_ring(inner, "nsdm")
            outline = self.rect("nwell", *grow(ring, NWELL_ENCLOSURE))
        return {"ring": ring, "inner": inner, "outline": outline}

    def marker(self, *outlines):
        """HV marker over every outline given."""
        return self.rect("hvi", *grow(union(*outlines), HVI_ENCLOSURE))

    # -------------------------------------------------------------------------
    # Output
    # -------------------------------------------------------------------------
    def write_gds(self, path):
        library = gdstk.Library(self.cell.name, unit=1e-6, precision=1e-9)
        library.add(self.cell)
        # The Unix epoch as timestamp keeps the GDS the same from one build to the next.
        library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))

    def finish(self, folder, bbox, colours=None):
        """GDS and picture of a drawn block, and its size on the terminal."""
        name = self.cell.name
        self.write_gds(os.path.join(folder, f"{name}.gds"))
        width, height = bbox[2] - bbox[0], bbox[3] - bbox[1]
        print(f"{name} {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
        self.write_png(os.path.join(folder, f"{name}.png"), bbox, colours=colours,
                       title=f"{name}, drawn by scripts/draw_{name}.py")

    def write_png(self, path, bbox, colours=None, title=None):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from matplotlib.patches import Rectangle

        colours = colours or PNG_COLOURS
        width = bbox[2] - bbox[0]
        height = bbox[3] - bbox[1]
        figure, axes = plt.subplots(figsize=(6.4, 6.4 * height / width + 0.4), dpi=100)
        draw_layers(axes, self.cell, colours)
        axes.set_xlim(bbox[0], bbox[2])
        axes.set_ylim(bbox[1], bbox[3])
        axes.set_aspect("equal")
        axes.set_xlabel("um")
        axes.set_title(title or self.cell.name, fontsize=9)
        figure.tight_layout()
        figure.savefig(path)
        plt.close(figure)


PNG_COLOURS = [("dnwell", "#c8b4e0"), ("nwell", "#9f86c8"), ("diff", "#58b058"),
               ("poly", "#d04040"), ("rpm", "#e0a040"), ("met2", "#6080e0"),
               ("met3", "#40a0a0"), ("capm", "#e070c0"), ("met4", "#a0a0a0")]


def draw_layers(axes, cell, colours, offset=(0.0, 0.0)):
    from matplotlib.patches import Rectangle

    for layer, colour in colours:
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == LAYER[layer]:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if layer in ("met2", "met4") and (x1 - x0) * (y1 - y0) < 2.0:
                    continue
                axes.add_patch(Rectangle((x0 + offset[0], y0 + offset[1]), x1 - x0, y1 - y0,
                                         color=colour, alpha=0.45, linewidth=0))


def output_folder(argv):
    out = argv[1] if len(argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    return out
