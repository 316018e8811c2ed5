"""Plot build/layout/cdac.gds into doc/cdac_layout.png, one colour a layer.

    python3 doc/plot_layout.py
"""

from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
LAYERS = [
    ((68, 20), "met1 (bit bars)", "#1f77b4", 0.8),
    ((69, 20), "met2 (bit lines, vss)", "#9467bd", 0.8),
    ((70, 20), "met3 (bottom plates)", "#bbbbbb", 0.6),
    ((89, 44), "capm (top plates)", "#ff7f0e", 0.6),
    ((71, 20), "met4 (straps, top and topl)", "#2ca02c", 0.9),
]


def main():
    library = gdstk.read_gds(str(ROOT / "build/layout/cdac.gds"))
    cell = library.top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(6.4, 5.6), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for text in cell.labels:
        if text.texttype == 5 and text.text in ("top", "topl"):
            axes.annotate(text.text, text.origin, xytext=(0, 6), textcoords="offset points", ha="center", fontsize=8)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 3)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title("cdac as drawn by layout/cdac.py (MSB half west, LSB half east)", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=3, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/cdac_layout.png")


if __name__ == "__main__":
    main()
