"""Plot a comparator cell's GDS, one colour a layer.

    python3 doc/plot_comparator.py build/layout/latch.gds doc/latch_layout.png
"""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

LAYERS = [
    ((64, 20), "n-well", "#e6d8a8", 0.5),
    ((65, 20), "diffusion", "#2ca02c", 0.6),
    ((65, 44), "tap", "#8c564b", 0.6),
    ((66, 20), "poly", "#d62728", 0.7),
    ((67, 20), "li", "#bcbd22", 0.5),
    ((68, 20), "met1", "#1f77b4", 0.45),
    ((69, 20), "met2", "#9467bd", 0.45),
    ((70, 20), "met3", "#17becf", 0.35),
    ((89, 44), "capm", "#ff7f0e", 0.35),
    ((71, 20), "met4", "#7f7f7f", 0.35),
]
LABEL_TYPES = {(68, 5), (69, 5), (70, 5), (71, 5)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = library.top_level()[0]
    flat = top.copy(top.name + "_flat").flatten()
    polygons = flat.get_polygons()

    (x0, y0), (x1, y1) = flat.bounding_box()
    width = 9.0
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 1.2), dpi=120)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    # port names, once each
    shown = set()
    for text in flat.labels:
        if (text.layer, text.texttype) in LABEL_TYPES and text.text not in shown:
            shown.add(text.text)
            axes.annotate(text.text, text.origin, ha="center", va="center", fontsize=8, weight="bold")

    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"{top.name} as drawn ({Path(args.gds).name})", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=5, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
