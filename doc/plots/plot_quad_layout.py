#!/usr/bin/env python3
"""Generates doc/plots/quad_layout.png: the drawn quad, layer by layer, from its GDS.

    python3 doc/plots/plot_quad_layout.py [GDS] [PNG]

GDS is what `make quad-layout` writes (build/quad/quad.gds); it is not committed.
"""
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build/quad/quad.gds"
PNG = ROOT / "doc/plots/quad_layout.png"

# bottom to top: name, GDS layer, colour, opacity
LAYERS = [
    ("Activ", (1, 0), "#2ca02c", 0.55),
    ("GatPoly", (5, 0), "#d62728", 0.7),
    ("rppd / rhigh body", (128, 0), "#8c564b", 0.8),
    ("Metal1", (8, 0), "#1f77b4", 0.35),
    ("Metal2", (10, 0), "#9467bd", 0.4),
    ("Metal3", (30, 0), "#ff7f0e", 0.45),
    ("Metal4", (50, 0), "#17becf", 0.55),
    ("Metal5 / MIM", (67, 0), "#7f7f7f", 0.35),
    ("TopMetal1", (126, 0), "#bcbd22", 0.35),
]
PORTS = {8, 10, 30, 50, 67, 126}


def polygons(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    scale = layout.dbu
    # A ring has a hole, which matplotlib fills unless it is cut open.
    return [[(point.x * scale, point.y * scale) for point in polygon.resolved_holes().each_point_hull()] for polygon in region.each()]


def main(argv):
    src = Path(argv[1]) if len(argv) > 1 else GDS
    dst = Path(argv[2]) if len(argv) > 2 else PNG
    layout = db.Layout()
    layout.read(str(src))
    cell = layout.cell("quad")
    box = cell.dbbox()

    fig, ax = plt.subplots(figsize=(6.4, 7.6), dpi=110)
    handles = []
    for name, layer, colour, alpha in LAYERS:
        shapes = polygons(layout, cell, layer)
        if shapes:
            ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, linewidths=0))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    for index in layout.layer_indexes():
        if layout.get_info(index).layer in PORTS:
            for text in cell.shapes(index).each():
                if text.is_text():
                    point = text.text_dpos
                    ax.annotate(text.text_string, (point.x, point.y), fontsize=7, weight="bold", ha="center", va="center",
                                bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "black", "lw": 0.5})

    ax.set_xlim(box.left - 1, box.right + 1)
    ax.set_ylim(box.bottom - 1, box.top + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"quad layout, {box.width():.1f} x {box.height():.1f} um", fontsize=10)
    ax.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.07), ncol=5, fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(dst, dpi=110)
    print(f"wrote {dst}")


if __name__ == "__main__":
    main(sys.argv)
