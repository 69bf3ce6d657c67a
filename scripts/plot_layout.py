"""Draw the main layers of a GDS top cell as a small PNG."""

import argparse

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# SKY130 DRAWING LAYERS
LAYERS = (
    ("dnwell", (64, 18), "#b0a0d0"),
    ("nwell", (64, 20), "#c8e6c0"),
    ("diff", (65, 20), "#3a9a3a"),
    ("tap", (65, 44), "#1f5f1f"),
    ("poly", (66, 20), "#d03030"),
    ("met1", (68, 20), "#4060d0"),
    ("met2", (69, 20), "#d0a020"),
    ("met3", (70, 20), "#30b0b0"),
    ("capm", (89, 44), "#806040"),
    ("met4", (71, 20), "#a050a0"),
    ("cap2m", (97, 44), "#c08040"),
)


def layer_polygons(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.resolved_holes().each_point_hull()]
            for polygon in region.each()]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cell", help="default: the single top cell")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        raise SystemExit(f"{args.gds}: no cell {args.cell}")

    figure, axes = plt.subplots(figsize=(7, 4.5))
    legend = []
    for name, spec, colour in LAYERS:
        polygons = layer_polygons(layout, cell, spec)
        if not polygons:
            continue
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45))
        legend.append(Patch(facecolor=colour, alpha=0.45, label=name))
    box = cell.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {box.width():.1f} x {box.height():.1f} um", fontsize=9)
    axes.legend(handles=legend, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)


if __name__ == "__main__":
    main()
