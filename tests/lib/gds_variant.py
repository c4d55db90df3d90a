"""Writes a damaged copy of a built layout for the extraction tests."""
import sys

import klayout.db as db


def main(kind, source, target, cell_name):
    if kind == "empty":
        layout = db.Layout()
        layout.create_cell(cell_name)
    elif kind.startswith("hollow:"):
        layout = db.Layout()
        layout.read(source)
        device = layout.cell(kind.split(":", 1)[1])
        if device is None:
            sys.exit(f"gds_variant: no cell {kind} in '{source}'")
        device.clear_shapes()
    elif kind.startswith("strip:"):
        layout = db.Layout()
        layout.read(source)
        layer, datatype = (int(part) for part in kind.split(":", 1)[1].split("/"))
        index = layout.find_layer(layer, datatype)
        if index is not None:
            layout.clear_layer(index)
    else:
        sys.exit(f"gds_variant: unknown kind '{kind}'")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: gds_variant.py empty|hollow:CELL|strip:LAYER/DATATYPE SOURCE TARGET CELL")
    main(*sys.argv[1:])
