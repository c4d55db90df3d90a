"""Reads a GDS file for the tools, turning every failure into a ValueError."""
import os

import klayout.db as db


def read(path):
    if not os.path.isfile(path):
        raise ValueError(f"cannot read GDS '{path}'")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"unreadable GDS '{path}': {error}") from None
    return layout


def cell(layout, path, name):
    found = layout.cell(name)
    if found is None:
        raise ValueError(f"cell {name} not found in '{path}'")
    return found
