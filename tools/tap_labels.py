"""Adds the kit's tap labels (TEXT 63/0, sub! for ptap1 and well for ntap1) that Magic cannot write."""
import sys

import klayout.db as db

import gds

TEXT_LAYER = (63, 0)
KINDS = ("sub!", "well")


def read_taps(path):
    taps = []
    with open(path) as listing:
        for number, line in enumerate(listing, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3 or words[0] not in KINDS:
                raise ValueError(f"{path}:{number}: unparsed tap line '{line.rstrip()}'")
            try:
                taps.append((words[0], float(words[1]), float(words[2])))
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed tap line '{line.rstrip()}'") from None
    if not taps:
        raise ValueError(f"{path}: no tap listed")
    return taps


def label(path, listing, cell_name):
    taps = read_taps(listing)
    layout = gds.read(path)
    cell = gds.cell(layout, path, cell_name)
    text_layer = layout.layer(*TEXT_LAYER)
    active = layout.find_layer(1, 0)
    if active is None:
        raise ValueError(f"cell {cell_name} has no Activ")
    activ = db.Region(cell.begin_shapes_rec(active))
    for text, x, y in taps:
        point = db.DPoint(x, y)
        probe = db.Region(db.Box(point.to_itype(layout.dbu), point.to_itype(layout.dbu)).enlarged(1, 1))
        if (probe & activ).is_empty():
            raise ValueError(f"tap label {text} at ({x}, {y}) is not on Activ")
        cell.shapes(text_layer).insert(db.DText(text, db.DTrans(point)))
    layout.write(path)
    return len(taps)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: tap_labels.py GDS TAPS CELL")
    try:
        count = label(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"tap_labels: {error}")
    print(f"tap_labels: {count} labels in {sys.argv[3]}")
