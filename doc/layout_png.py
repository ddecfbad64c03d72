"""Draw the benga_ota layout as a small PNG for the datasheet.

Reads build/layout/benga_ota.gds (from make layout) with the klayout module and
paints a few layers flat: active, poly, the rppd marker and Metal1 to Metal5.
Usage: python3 doc/layout_png.py [GDS] [PNG]
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# (layer, datatype): (label, colour, alpha)
LAYERS = {
    (1, 0): ("Activ", "#2e8b57", 0.5),
    (5, 0): ("GatPoly", "#d62728", 0.5),
    (128, 0): ("rppd", "#8c564b", 0.7),
    (8, 0): ("Metal1", "#1f77b4", 0.25),
    (10, 0): ("Metal2", "#9467bd", 0.35),
    (30, 0): ("Metal3", "#ff7f0e", 0.35),
    (50, 0): ("Metal4", "#17becf", 0.45),
    (67, 0): ("Metal5", "#7f7f7f", 0.6),
}


def main(gds="build/layout/benga_ota.gds", png="doc/img/layout.png"):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu
    fig, axis = plt.subplots(figsize=(5.0, 5.6), dpi=100)
    for (layer, datatype), (label, colour, alpha) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            sys.exit(f"layout_png: {gds} has no layer {layer}/{datatype}")
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()] for poly in region.each()]
        axis.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=alpha, label=label))
    box = top.dbbox()
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"benga_ota, {box.width():.0f} x {box.height():.0f} um (make layout)", fontsize=8)
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
