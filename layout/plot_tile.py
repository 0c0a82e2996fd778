import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# (layer, datatype): colour and opacity, drawn bottom to top
STYLE = {
    (31, 0): ("#d8c800", 0.25),
    (44, 0): ("#ff8800", 0.08),
    (1, 0): ("#2a9d2a", 0.55),
    (14, 0): ("#d040d0", 0.10),
    (5, 0): ("#c81e1e", 0.60),
    (6, 0): ("#000000", 0.90),
    (8, 0): ("#1f4fd8", 0.35),
    (10, 0): ("#00b0b0", 0.35),
    (30, 0): ("#8a2be2", 0.30),
    (50, 0): ("#707070", 0.30),
    (67, 0): ("#8b4513", 0.12),
    (126, 0): ("#cd853f", 0.12),
}


def plot(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(5, 5))
    for key, (colour, alpha) in STYLE.items():
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour, alpha=alpha, linewidths=0.2))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect(1)
    axes.set_xlabel("um")
    axes.set_title(top.name)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
