"""Size, area and MIM footprint of drawn blocks, from their GDS, as a Markdown table."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

MIM_LAYERS = ((89, 44), (97, 44))    # capm, cap2m


class SummaryError(Exception):
    pass


def summary(path):
    """Width and height of the top cell's box (um), its area (um2) and the MIM footprint (um2).

    The footprint is the union of both MIM layers, so a stacked pair counts once."""
    if not Path(path).is_file():
        raise SummaryError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SummaryError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SummaryError(f"{path}: {len(tops)} top cells")
    cell = tops[0]
    box = cell.dbbox()
    if box.empty():
        raise SummaryError(f"{path}: empty top cell")
    mim = db.Region()
    for spec in MIM_LAYERS:
        index = layout.find_layer(*spec)
        if index is not None:
            mim += db.Region(cell.begin_shapes_rec(index))
    footprint = mim.merged().area() * layout.dbu ** 2
    return {"cell": cell.name, "width_um": box.width(), "height_um": box.height(),
            "area_um2": box.width() * box.height(), "mim_um2": footprint}


def table(rows):
    lines = ["| block | size | area | MIM share |", "|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['width_um']:.1f} x {row['height_um']:.1f} um | "
                     f"{row['area_um2']:,.0f} um2 | {100 * row['mim_um2'] / row['area_um2']:.0f}% |")
    area = sum(row["area_um2"] for row in rows)
    mim = sum(row["mim_um2"] for row in rows)
    lines.append(f"| core sum | | {area:,.0f} um2 | {100 * mim / area:.0f}% |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    print(table([summary(path) for path in args.gds]))


if __name__ == "__main__":
    try:
        main()
    except SummaryError as error:
        print(f"layout_summary: {error}", file=sys.stderr)
        sys.exit(1)
