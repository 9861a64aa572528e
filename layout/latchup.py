"""Latch-up spacing, the kit's rules LU.a and LU.b, part by part.

The kit's deck flags only an N+ shape that no substrate tie reaches at all, so a 40 um channel with
a tie at one end passes it. Here every part of the active area must lie within 20 um of a tie of
its own well. Exit status 1 when a part does not, 2 when the layout cannot be read.

Usage: $PYTHON_EXE layout/latchup.py build/gds/driver_slice.gds [--cell NAME]
"""

import argparse
import math
import sys

import klayout.db as db

LIMIT_UM = 20.0
SIDES = 64

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path} cannot be read: {str(error).splitlines()[0]}") from None
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{path} has no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# A regular polygon inside the circle of the limit, one grid step in from it against rounding, so
# that every part the check passes lies within the limit
def reach_polygon(dbu):
    radius = LIMIT_UM / dbu - 1
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])


def far_parts(active, ties, within, dbu):
    reach = ties.minkowski_sum(reach_polygon(dbu)).merged() & within
    return (active & within) - reach


def measure(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise ValueError(f"cell {cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]})")
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    outside = db.Region(cell.bbox().enlarged(1)) - region(layout, cell, PWELL_BLOCK) - nwell
    n_active = activ - (psd + region(layout, cell, NSD_BLOCK))
    p_active = activ & psd

    # LU.a well by well: a tie reaches only through its own nwell
    lu_a = db.Region()
    for well in nwell.each_merged():
        well = db.Region(well)
        lu_a += far_parts(p_active, n_active & well, well, dbu)

    lu_b = far_parts(n_active, p_active & outside, outside, dbu)
    return {"LU.a": lu_a.merged(), "LU.b": lu_b.merged()}


def main(argv):
    parser = argparse.ArgumentParser(description="Latch-up spacing, LU.a and LU.b, part by part")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_cell(args.gds, args.cell)
        found = measure(layout, cell)
    except ValueError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    what = {"LU.a": "P+ in an nwell beyond 20 um of an nwell tie",
            "LU.b": "N+ outside an nwell beyond 20 um of a substrate tie"}
    status = 0
    for rule, parts in found.items():
        boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in parts.each()]
        print(f"{rule}: {len(boxes)} parts of {what[rule]} in {cell.name}")
        for box in sorted(boxes, key=lambda b: (b.center().y, b.center().x)):
            print(f"  {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
        if boxes:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
