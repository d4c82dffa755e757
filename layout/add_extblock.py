#!/usr/bin/env python3
"""Resistor marker repair for Magic's GDS"""

import argparse
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic's GDS leaves EXTBlock off rppd resistors, and without it the kit's
# extraction sees no device. Cover each resistor body and its heads by 0.18 um,
# as Magic's own output rules do for rsil.
MARGIN_UM = 0.18


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"add_extblock: cannot read {args.gds}: {error}")
    dbu = layout.dbu
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    added = 0
    margin = round(MARGIN_UM / dbu)
    for cell in layout.each_cell():
        # each cell's own resistors, so that a parent does not repeat its children
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        resistors = (db.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
        markers = resistors.sized(margin).merged()
        if (markers - db.Region(cell.shapes(extblock))).is_empty():
            continue
        cell.shapes(extblock).insert(markers)
        added += markers.count()
        print(f"add_extblock: {cell.name}: {markers.count()} resistor markers added")

    layout.write(args.gds)
    print(f"add_extblock: {added} markers in {args.gds}")


if __name__ == "__main__":
    main()
