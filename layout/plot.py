# A small picture of the drawn blocks or the drawn core for the docs:
#   python3 layout/plot.py OUT.png build/gds/pair.gds [build/gds/BLOCK.gds ...]
# (it writes doc/img/blocks_layout.png and, from build/gds/core.gds alone,
# doc/img/core_layout.png: those PNGs are generated, this is their generator).
# One panel a block, its top cell named as the file; layers drawn bottom to top, each in
# one colour, partly transparent.
import math
import pathlib
import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

LAYERS = [((1, 0), "Activ", "#2e8b57"), ((5, 0), "GatPoly", "#c8102e"), ((128, 0), "PolyRes", "#ff8c00"), ((8, 0), "Metal1", "#4169e1"),
          ((10, 0), "Metal2", "#9370db"), ((30, 0), "Metal3", "#20b2aa"), ((50, 0), "Metal4", "#daa520"),
          ((67, 0), "Metal5", "#8b4513"), ((36, 0), "MIM", "#ff69b4"), ((126, 0), "TopMetal1", "#708090"),
          ((134, 0), "TopMetal2", "#2f4f4f")]


def panel(ax, gds):
    name = pathlib.Path(gds).stem
    cells = {c.name: c for c in gdstk.read_gds(gds).cells}
    if name not in cells:
        raise SystemExit(f"plot.py: no cell {name} in {gds}")
    cell = cells[name]
    for (layer, dt), text, colour in LAYERS:
        polys = [p.points for p in cell.get_polygons(layer=layer, datatype=dt)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolor=colour, edgecolor="none", alpha=0.35, label=text))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.tick_params(labelsize=6)
    ax.set_title(f"{name}: {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=8)


def main(out, files):
    cols = 2 if len(files) > 1 else 1
    rows = math.ceil(len(files) / cols)
    size = (8, 2.6 * rows) if len(files) > 1 else (6, 7.5)     # the core alone is tall
    fig, axes = plt.subplots(rows, cols, figsize=size, dpi=100, squeeze=False)
    for ax, gds in zip(axes.flat, files):
        panel(ax, gds)
    for ax in list(axes.flat)[len(files):]:
        ax.axis("off")
    handles, labels = axes.flat[0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=6 if len(files) == 1 else 10, fontsize=6)
    what = "blocks" if len(files) > 1 else pathlib.Path(files[0]).stem
    fig.suptitle(f"chunktank's drawn {what} (make layout; um)", fontsize=9)
    fig.tight_layout(rect=(0, 0.04, 1, 0.97))
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot.py OUT.png GDS [GDS ...]")
    main(sys.argv[1], sys.argv[2:])
