"""Add EXTBlock over the poly resistors of a GDS that Magic wrote.

Magic writes an rppd or rhigh as poly with its resistor marker (128/0) but leaves out
EXTBlock (111/0), without which the kit's DRC and LVS decks see no resistor. Each poly
resistor, its marked body with the poly heads that touch it, gets EXTBlock 0.18 um
around it in the cell that holds it, since Magic reads the GDS back one cell at a time.
"""

import argparse
import sys

import klayout.db as db

POLY = (5, 0)
MARKER = (128, 0)
EXTBLOCK = (111, 0)
# Rppd.d and Rhi.e: EXTBlock encloses the resistor's poly by 0.18 um
ENCLOSURE_UM = 0.18


def add(layout):
    """EXTBlock added in every cell that holds a resistor marker; the count of such cells."""
    count = 0
    extblock = layout.layer(*EXTBLOCK)

    def region(cell, pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(cell.shapes(index)).merged()

    for cell in layout.each_cell():
        marker = region(cell, MARKER)
        if marker.is_empty():
            continue
        resistors = (marker + region(cell, POLY).interacting(marker)).merged()
        cell.shapes(extblock).insert(resistors.sized(round(ENCLOSURE_UM / layout.dbu)).merged())
        count += 1
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="rewritten in place")
    args = parser.parse_args(argv)
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"add_extblock: {args.gds}: {error}", file=sys.stderr)
        return 1
    if not layout.cells():
        print(f"add_extblock: {args.gds}: no cell", file=sys.stderr)
        return 1
    count = add(layout)
    layout.write(args.gds)
    print(f"add_extblock: {args.gds}: EXTBlock in {count} resistor cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
