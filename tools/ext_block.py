"""Adds the EXTBlock (111/0) that Magic leaves off its rppd and rhigh, and an rhigh's nSD (7/0), which the kit's LVS deck needs to see the resistors.

A poly resistor body is PolyRes (128/0) on GatPoly under pSD and SalBlock.
Magic writes an rppd and an rhigh alike, so the caller names the kind, and a
cell holds one kind only. The block covers the body and its GatPoly heads
with 0.18 um to spare (Rppd.d), as the kit's PCells draw it; an rhigh's nSD
takes the shape of its pSD. A body already inside EXTBlock is left alone, so
the script may run twice.
"""
import sys

import klayout.db as db

import gds

GATPOLY = (5, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
KINDS = ("rppd", "rhigh")
ENCLOSURE_UM = 0.18


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def add(path, cell_name, kind="rppd"):
    if kind not in KINDS:
        raise ValueError(f"unknown resistor kind '{kind}'")
    layout = gds.read(path)
    cell = gds.cell(layout, path, cell_name)
    bodies = region(layout, cell, POLYRES).merged()
    psd = region(layout, cell, PSD)
    salblock = region(layout, cell, SALBLOCK)
    poly = region(layout, cell, GATPOLY)
    existing = region(layout, cell, EXTBLOCK)

    added = 0
    blocks = db.Region()
    implants = db.Region()
    for body in bodies.each():
        piece = db.Region(body)
        if not (piece - psd).is_empty() or not (piece - salblock).is_empty():
            raise ValueError(f"a PolyRes body at {body.bbox().to_dtype(layout.dbu)} is not wholly under pSD and SalBlock, so it is no {kind}")
        if (piece - existing).is_empty():
            continue
        heads = poly.interacting(piece)
        if heads.is_empty():
            raise ValueError(f"the rppd body at {body.bbox().to_dtype(layout.dbu)} has no GatPoly head")
        blocks += (piece + heads).merged().sized(int(round(ENCLOSURE_UM / layout.dbu)))
        if kind == "rhigh":
            implants += psd.interacting(piece)
        added += 1
    if added:
        cell.shapes(layout.layer(*EXTBLOCK)).insert(blocks.merged())
        if kind == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(implants.merged())
        layout.write(path)
    return added


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: ext_block.py GDS CELL [rppd|rhigh]")
    try:
        count = add(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"ext_block: {error}")
    kind = sys.argv[3] if len(sys.argv) == 4 else "rppd"
    print(f"ext_block: EXTBlock over {count} {kind} in {sys.argv[2]}")
