"""docs/plots/layout.png: the drawn dfe_half from its built GDS (make layout-plot).

python3 layout/plot_layout.py build/layout/dfe_half.gds docs/plots/layout.png
Reads the GDS with KLayout's Python module, flattens the top cell and draws a few layers as
filled polygons with matplotlib: the devices' active and poly, Metal1 to Metal5, and the MIM caps.
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (GDS layer, datatype, name, colour, opacity), drawn in this order
LAYERS = [
    (1, 0, "Activ", "#2e8b57", 0.5),
    (5, 0, "GatPoly", "#d62728", 0.6),
    (8, 0, "Metal1", "#1f77b4", 0.35),
    (10, 0, "Metal2", "#9467bd", 0.35),
    (30, 0, "Metal3", "#8c564b", 0.35),
    (50, 0, "Metal4", "#e377c2", 0.35),
    (67, 0, "Metal5", "#ff7f0e", 0.30),
    (36, 0, "MIM", "#17becf", 0.5),
]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    ly = db.Layout()
    ly.read(argv[1])
    tops = [c for c in ly.top_cells()]
    if len(tops) != 1:
        sys.exit(f"plot_layout.py: {argv[1]} has {len(tops)} top cells, not 1")
    top = tops[0]
    bb = top.dbbox()
    fig, ax = plt.subplots(figsize=(12, 12 * bb.height() / max(bb.width(), 1e-9) + 0.8))
    drawn = 0
    for layer, dt, name, colour, alpha in LAYERS:
        li = ly.find_layer(layer, dt)
        if li is None:
            continue
        region = db.Region(top.begin_shapes_rec(li)).merged()
        polys = []
        for p in region.each():
            pts = [(pt.x * ly.dbu, pt.y * ly.dbu) for pt in p.to_simple_polygon().each_point()]
            polys.append(pts)
        if polys:
            ax.add_collection(PolyCollection(polys, facecolor=colour, edgecolor="none", alpha=alpha,
                                             label=name))
            drawn += len(polys)
    if not drawn:
        sys.exit(f"plot_layout.py: nothing to draw in {argv[1]}")
    ax.set_xlim(bb.left, bb.right)
    ax.set_ylim(bb.bottom, bb.top)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{top.name}: {bb.width():.1f} x {bb.height():.1f} um (built from layout/dfe_half.tcl)")
    ax.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(argv[2], dpi=110)


if __name__ == "__main__":
    main(sys.argv)
