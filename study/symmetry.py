#!/usr/bin/env python3
"""Mirror departures of a region of a layout about a vertical axis, layer by layer."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb


def load_cell(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LookupError(f"{path} has no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def departures(layout, cell, layer, axis_um, half_width_um):
    """Polygons (in um) where the window about the axis differs from its mirror image."""
    if half_width_um <= 0:
        raise ValueError("the window must have a width")
    box = kdb.DBox(axis_um - half_width_um, -1e3, axis_um + half_width_um, 1e3)
    shapes = region(layout, cell, layer) & kdb.Region(box.to_itype(layout.dbu))
    mirror = kdb.DCplxTrans(1.0, 0, False, kdb.DVector(2 * axis_um, 0)) * kdb.DCplxTrans(kdb.DTrans.M90)
    mirrored = shapes.transformed(kdb.ICplxTrans(mirror, layout.dbu))
    return [polygon.to_dtype(layout.dbu) for polygon in (shapes ^ mirrored).merged().each()]


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("axis", type=float, help="x of the axis, um")
    parser.add_argument("half_width", type=float, help="half width of the window, um")
    parser.add_argument("layers", nargs="+", help="LAYER/DATATYPE")
    args = parser.parse_args()
    layout, cell = load_cell(args.gds, args.cell)
    for text in args.layers:
        number, datatype = (int(part) for part in text.split("/"))
        found = departures(layout, cell, (number, datatype), args.axis, args.half_width)
        print(f"{text:>6} departure {area(found):.4f} um2 in {len(found)} pieces")
        for polygon in found:
            print(f"         {polygon}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
