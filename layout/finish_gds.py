"""Adds the resistor layers that Magic leaves out of an SG13G2 GDS.

Magic writes rppd and rhigh with no EXTBlock and rhigh with no nSD, and the two look alike in the
GDS but for the name of the generator's cell, which is kept here to tell them apart.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def resistor_cells(layout):
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind in ("rppd", "rhigh"):
            yield kind, cell


def finish(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    count = 0

    for kind, cell in resistor_cells(layout):
        body = db.Region(cell.begin_shapes_rec(polyres))
        if body.is_empty():
            raise SystemExit(f"error: {source}: resistor cell {cell.name} has no PolyRes shape")
        heads = db.Region(cell.begin_shapes_rec(poly)).interacting(body)
        cover = (body + heads).merged().sized(grow)
        cell.shapes(extblock).insert(cover)
        if kind == "rhigh":
            cell.shapes(nsd).insert(cover)
        count += 1

    if count == 0:
        print(f"* {source}: no rppd or rhigh cell")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: finish_gds.py SOURCE.gds TARGET.gds")
    finish(sys.argv[1], sys.argv[2])
