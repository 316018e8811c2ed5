"""Plot the comparator's cells from their GDS, side by side, one colour a layer.

    python3 doc/plot_comparator.py doc/comparator_layout.png build/layout/preamp.gds build/layout/latch.gds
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


def draw(axes, path):
    library = gdstk.read_gds(path)
    top = library.top_level()[0]
    flat = top.copy(top.name + "_flat").flatten()
    polygons = flat.get_polygons()
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    # port names, once each
    shown = set()
    for text in flat.labels:
        if (text.layer, text.texttype) in LABEL_TYPES and text.text not in shown:
            shown.add(text.text)
            axes.annotate(text.text, text.origin, ha="center", va="center", fontsize=7, weight="bold")

    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} µm by {y1 - y0:.1f} µm", fontsize=9)
    return x1 - x0, y1 - y0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()

    # one panel a cell, all on one scale
    sizes = []
    for path in args.gds:
        bounds = gdstk.read_gds(path).top_level()[0].bounding_box()
        sizes.append((bounds[1][0] - bounds[0][0] + 1, bounds[1][1] - bounds[0][1] + 1))
    height = max(size[1] for size in sizes)
    figure, panels = plt.subplots(1, len(args.gds), figsize=(9, 9 * height / sum(size[0] for size in sizes) * 0.55 + 1),
                                  dpi=110, gridspec_kw={"width_ratios": [size[0] for size in sizes]}, squeeze=False)
    for axes, path in zip(panels[0], args.gds):
        draw(axes, path)
        bottom = axes.get_ylim()[0]
        axes.set_ylim(bottom, bottom + height)
    panels[0][0].set_ylabel("y (µm)")
    handles, labels = panels[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=5, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
