"""Small PNG of a GDS cell, drawn with matplotlib from its polygons."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom to top: (layer, datatype), colour, opacity
STYLE = [
    ((64, 20), "#d9c27a", 0.35),   # nwell
    ((75, 20), "#c9a0dc", 0.35),   # hvi
    ((65, 20), "#3c9b3c", 0.8),    # diff
    ((65, 44), "#6fbf6f", 0.8),    # tap
    ((66, 20), "#d23c3c", 0.8),    # poly
    ((67, 20), "#8a5a2b", 0.45),   # li
    ((68, 20), "#3c64c8", 0.35),   # met1
    ((69, 20), "#c83cc8", 0.35),   # met2
    ((70, 20), "#2ab0b0", 0.45),   # met3
    ((89, 44), "#404040", 0.5),    # capm
    ((71, 20), "#e08a2a", 0.35),   # met4
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="dvcccta_core")
    parser.add_argument("--width", type=float, default=5.0, help="inches at 100 dpi")
    args = parser.parse_args()

    cell = next(c for c in gdstk.read_gds(args.gds).cells if c.name == args.cell)
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = args.width * (y1 - y0) / (x1 - x0)
    figure = plt.figure(figsize=(args.width, height), dpi=100)
    axes = figure.add_axes([0, 0, 1, 1])
    for key, colour, alpha in STYLE:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
