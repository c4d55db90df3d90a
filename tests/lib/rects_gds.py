"""Writes a GDS of one cell from a list of named layers and rectangles in um."""
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "metal1": (8, 0)}


def main(listing, target, cell_name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    with open(listing) as source:
        for number, line in enumerate(source, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            try:
                x0, y0, x1, y1 = (float(word) for word in words[1:])
                layer = layout.layer(*LAYERS[words[0]])
            except (KeyError, ValueError):
                sys.exit(f"rects_gds: {listing}:{number}: unparsed line '{line.rstrip()}'")
            cell.shapes(layer).insert(db.DBox(x0, y0, x1, y1))
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: rects_gds.py LISTING GDS CELL")
    main(*sys.argv[1:])
