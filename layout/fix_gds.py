"""Adds EXTBlock (111/0) over every rppd of a GDS that Magic wrote.

Magic's IHP SG13G2 output draws an rppd's SalBlock (28/0) but no EXTBlock, and the kit's LVS
reads no resistor without it (kit-traps.md, rppd). SalBlock is drawn only on resistor bodies
here, so EXTBlock becomes a copy of it, cell by cell, which keeps the hierarchy.

Usage: $PYTHON_EXE layout/fix_gds.py build/gds/driver_slice.gds
"""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    source = layout.find_layer(*SALBLOCK)
    if source is None:
        return 0
    target = layout.layer(*EXTBLOCK)
    copied = 0
    for cell in layout.each_cell():
        shapes = cell.shapes(source)
        if shapes.is_empty():
            continue
        cell.shapes(target).clear()
        cell.shapes(target).insert(shapes)
        copied += shapes.size()
    layout.write(path)
    return copied


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    copied = add_extblock(argv[1])
    print(f"fix_gds: {copied} SalBlock shapes copied to EXTBlock in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
