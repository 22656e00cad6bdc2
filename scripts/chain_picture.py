#!/usr/bin/env python3
# =============================================================================
# chain_picture.py    the drawn control blocks side by side
# =============================================================================
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_kit import LAYER, PNG_COLOURS, draw_layers  # noqa: E402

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

    # the largest block across the top, the others below it, each at its own scale
    cells.sort(key=lambda item: -(item[2][1][0] - item[2][0][0]))
    figure = plt.figure(figsize=(7.2, 6.0), dpi=100)
    grid = figure.add_gridspec(2, len(cells) - 1, height_ratios=(1.0, 1.3))
    places = [grid[0, :]] + [grid[1, k] for k in range(len(cells) - 1)]
    for (block, cell, ((x0, y0), (x1, y1))), place in zip(cells, places):
        axes = figure.add_subplot(place)
        draw_layers(axes, cell, COLOURS)
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, linewidth=0.8,
                                 edgecolor="black"))
        axes.set_xlim(x0 - 1, x1 + 1)
        axes.set_ylim(y0 - 1, y1 + 1)
        axes.set_aspect("equal")
        axes.set_title(f"{block}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=8)
        axes.tick_params(labelsize=6)
    figure.suptitle("control blocks, drawn by scripts/draw_*.py (um)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "chain.png"))


if __name__ == "__main__":
    main()
