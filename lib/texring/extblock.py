"""Adds EXTBlock (111/0) over the rppd resistors of GDS files that Magic wrote.

    $PYTHON_EXE lib/texring/extblock.py build/gds/iref_r1.gds ...

Magic writes an rppd body as PolyRes, SalBlock and pSD without EXTBlock.
The kit's DRC wants EXTBlock 0.18 um around the whole poly of the
resistor, heads included (Rppd.d), and Magic reads a body back as rppd
only under EXTBlock, which is how the sign-off's LVS sees the GDS. Shapes
that would leave a gap under 0.31 um (EXTB.b) are joined. A file that
needs nothing is not rewritten.
"""

import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

ENCLOSURE = 0.18
SPACE = 0.31


class Failure(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def missing_extblock(layout, cell):
    """EXTBlock that the rppd resistors under CELL need and lack."""
    bodies = (region(layout, cell, POLYRES)
              & region(layout, cell, SALBLOCK)
              & region(layout, cell, PSD)) - region(layout, cell, NSD)
    if bodies.is_empty():
        return db.Region()
    poly = (region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)).merged()
    resistors = poly.interacting(bodies)

    # Grown by the enclosure, then closed across gaps under the space rule.
    # The closing stays one database unit short of half the space, so a
    # gap of exactly 0.31 um stays open.
    dbu = layout.dbu
    grow = round(ENCLOSURE / dbu)
    close = round(SPACE / dbu / 2) - 1
    needed = resistors.sized(grow).sized(close).sized(-close).merged()
    return needed - region(layout, cell, EXTBLOCK)


def add_extblock(path):
    """Adds the missing EXTBlock to the GDS at PATH. Returns the number of
    polygons added."""
    if not os.path.isfile(path):
        raise Failure(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {str(error).splitlines()[0]}")
    tops = list(layout.top_cells())
    if not tops:
        raise Failure(f"{path} holds no cell")

    added = 0
    target = layout.layer(*EXTBLOCK)
    for cell in tops:
        needed = missing_extblock(layout, cell)
        if not needed.is_empty():
            cell.shapes(target).insert(needed)
            added += needed.count()
    if added:
        layout.write(path)
    return added


def main(arguments):
    if not arguments:
        print("extblock: give one or more GDS files", file=sys.stderr)
        return 2
    for path in arguments:
        try:
            added = add_extblock(path)
        except Failure as failure:
            print(f"extblock: {failure}", file=sys.stderr)
            return 1
        print(f"extblock: {path}: {added} EXTBlock polygons added")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
