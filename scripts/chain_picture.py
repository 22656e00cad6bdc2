#!/usr/bin/env python3
# =============================================================================
# chain_picture.py    the drawn control blocks side by side
# =============================================================================
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_kit import LAYER, PNG_COLOURS, draw_layers  # noqa: E402

GAP = 4.0
COLOURS = PNG_COLOURS + [("met1", "#80b0f0")]


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    folder, blocks = sys.argv[1], sys.argv[2:]
    cells = []
    for block in blocks:
        library = gdstk.read_gds(os.path.join(folder, f"{block}.gds"))
        cell = next(c for c in library.top_level() if c.name == block)
        boundary = [p for p in cell.polygons if (p.layer, p.datatype) == LAYER["boundary"]]
        if len(boundary) != 1:
            raise SystemExit(f"{block}: expected one boundary rectangle, found {len(boundary)}")
        cells.append((block, cell, boundary[0].bounding_box()))

    width = sum(box[1][0] - box[0][0] for _, _, box in cells) + GAP * (len(cells) - 1)
    height = max(box[1][1] - box[0][1] for _, _, box in cells)
    figure, axes = plt.subplots(figsize=(6.4, 6.4 * height / width + 0.8), dpi=100)
    x = 0.0
    for block, cell, ((x0, y0), (x1, y1)) in cells:
        offset = (x - x0, -y0)
        draw_layers(axes, cell, COLOURS, offset)
        axes.add_patch(Rectangle((x, 0), x1 - x0, y1 - y0, fill=False, linewidth=0.8,
                                 edgecolor="black"))
        axes.text(x + (x1 - x0) / 2, y1 - y0 + 1.0, f"{block}\n{x1 - x0:.1f} x {y1 - y0:.1f} um",
                  ha="center", va="bottom", fontsize=7)
        x += x1 - x0 + GAP
    axes.set_xlim(-1, width + 1)
    axes.set_ylim(-1, height + 6)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("control blocks, drawn by scripts/draw_*.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "chain.png"))


if __name__ == "__main__":
    main()
