"""Plots the drawn divide-by-4 from its GDS: python3 layout/plot_div4.py [GDS] [PNG]"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# bottom to top, with the colours of the usual layer tables
LAYERS = [
    ("NWell", (31, 0), "#c8c8c8", 0.5),
    ("Activ", (1, 0), "#2e8b57", 0.7),
    ("rppd", (128, 0), "#8b4513", 0.9),
    ("GatPoly", (5, 0), "#d62728", 0.8),
    ("Metal1", (8, 0), "#1f77b4", 0.45),
    ("Metal2", (10, 0), "#9467bd", 0.45),
    ("Metal3", (30, 0), "#e377c2", 0.55),
    ("Metal4", (50, 0), "#ff7f0e", 0.45),
    ("MIM", (36, 0), "#17becf", 0.35),
    ("TopMetal1", (126, 0), "#7f7f7f", 0.25),
]


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    shapes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        shapes.append([(point.x, point.y) for point in polygon.to_dtype(layout.dbu).each_point_hull()])
    return shapes


def main(gds="build/layout/div4.gds", png="doc/div4_layout.png"):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    if cell is None or cell.bbox().empty():
        sys.exit(f"{gds} holds no drawing")
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(10, 10 * box.height() / box.width() + 1.2), dpi=110)
    handles = []
    for name, layer, colour, alpha in LAYERS:
        shapes = polygons(layout, cell, layer)
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))

    # port labels
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                axes.annotate(text.string, (text.x, text.y), fontsize=7, ha="center", va="bottom",
                              bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="none", alpha=0.8))

    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"div4 as drawn by layout/div4.py, {box.width():.1f} x {box.height():.1f} um")
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.15), ncol=10, fontsize=8, frameon=False)
    figure.savefig(png, bbox_inches="tight")


if __name__ == "__main__":
    main(*sys.argv[1:3])
