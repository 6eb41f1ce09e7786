# ---------------------------------------------------------------------------
# layout_png.py    picture of a GDS cell for the datasheet
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype, colour, opacity, name; drawn in this order
LAYERS = [
    (1, 0, "#2e8b57", 0.35, "Activ"),
    (5, 0, "#d62728", 0.45, "GatPoly"),
    (128, 0, "#ff9896", 0.35, "PolyRes"),
    (24, 0, "#ff9896", 0.35, None),
    (8, 0, "#1f77b4", 0.35, "Metal1"),
    (10, 0, "#9467bd", 0.35, "Metal2"),
    (30, 0, "#17becf", 0.35, "Metal3"),
    (50, 0, "#bcbd22", 0.40, "Metal4"),
    (67, 0, "#8c564b", 0.30, "Metal5"),
    (36, 0, "#e377c2", 0.35, "MIM"),
    (126, 0, "#7f7f7f", 0.30, "TopMetal1"),
]
TEXT_LAYERS = {8, 10, 30, 50, 67, 126}


def draw(gds, cell_name, output, dpi):
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise SystemExit(f"layout_png: no cell {cell_name} in {gds}")
    cell = cells[cell_name].copy(cell_name + "_flat").flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axes = plt.subplots(figsize=(7.5, 7.5 * (y1 - y0) / (x1 - x0) + 0.6), dpi=dpi)
    for layer, datatype, colour, alpha, name in LAYERS:
        points = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        if points:
            axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    for text in cell.get_labels(depth=0):
        if text.layer in TEXT_LAYERS and text.texttype == 25:
            axes.text(*text.origin, text.text, fontsize=6, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=dpi, bbox_inches="tight")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell as a PNG.")
    parser.add_argument("gds", type=Path, nargs="?", default=Path("build/gds/tia_core.gds"))
    parser.add_argument("--cell", default="tia_core")
    parser.add_argument("--out", type=Path, default=Path("doc/img/tia_core_layout.png"))
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args()
    draw(args.gds, args.cell, args.out, args.dpi)


if __name__ == "__main__":
    main()
