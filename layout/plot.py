import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Drawing order, bottom first
LAYERS = [
    ((64, 20), "nwell", "#d8d8d8"),
    ((65, 20), "diff", "#3cb043"),
    ((65, 44), "tap", "#9acd32"),
    ((66, 20), "poly", "#d62728"),
    ((68, 20), "met1", "#1f77b4"),
    ((69, 20), "met2", "#ff7f0e"),
    ((70, 20), "met3", "#9467bd"),
    ((71, 20), "met4", "#17becf"),
    ((72, 20), "met5", "#e377c2"),
    ((89, 44), "capm", "#8c564b"),
]


def draw(axis, cell, window=None):
    by_layer = {}
    for polygon in cell.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    for layer, name, colour in LAYERS:
        shapes = by_layer.get(layer, [])
        if window:
            (x0, y0), (x1, y1) = window
            shapes = [p for p in shapes if p[:, 0].max() > x0 and p[:, 0].min() < x1]
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    (x0, y0), (x1, y1) = window or cell.bounding_box()
    axis.set_xlim(x0, x1)
    axis.set_ylim(y0, y1)
    axis.set_aspect("equal")
    axis.tick_params(labelsize=7)


def main():
    cell = gdstk.read_gds(str(ROOT / "build/gds/core.gds")).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    centre = (x0 + x1) / 2
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(9, 7.5), gridspec_kw={"height_ratios": [1, 1.6]})
    draw(whole, cell)
    whole.set_title("core: two rows of segments about the load band, dummies at the row ends, top row mirrored", fontsize=8)
    draw(detail, cell, ((centre - 90, y0), (centre + 90, y1)))
    detail.set_title("centre: centre-tap capacitor under the vss and input risers, xp and xn risers over the gain resistor's ends", fontsize=8)
    detail.set_xlabel("um", fontsize=7)
    detail.legend(loc="upper center", bbox_to_anchor=(0.5, -0.09), fontsize=6, ncol=10, framealpha=0.8)
    figure.tight_layout()
    out = ROOT / "doc/core_layout.png"
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main()
