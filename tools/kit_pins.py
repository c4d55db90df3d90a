"""Prints the terminals of the kit's ESD diodes: name, metal and pin box, in the model's terminal order."""
import os
import re
import sys

import klayout.db as db

import gds

DEVICES = ("diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv")
PIN_LAYERS = {(8, 2): "metal1", (10, 2): "metal2"}
TEXT_LAYER = (63, 0)


def kit_file(kit, *parts):
    if kit != "ihp-sg13g2":
        raise ValueError(f"unknown kit '{kit}': the cells are drawn for ihp-sg13g2 only")
    if "PDK_ROOT" not in os.environ:
        raise ValueError("PDK_ROOT is not set")
    return os.path.join(os.environ["PDK_ROOT"], kit, *parts)


def model_orders(path):
    orders = {}
    with open(path) as models:
        for line in models:
            match = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
            if match and match.group(1) in DEVICES:
                orders[match.group(1)] = match.group(2).split()
    missing = [device for device in DEVICES if device not in orders]
    if missing:
        raise ValueError(f"no .subckt for {', '.join(missing)} in '{path}'")
    return orders


def rows(kit, path=None, models=None):
    path = path or kit_file(kit, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
    models = models or kit_file(kit, "libs.tech", "ngspice", "models", "sg13g2_esd.lib")
    if not os.path.isfile(models):
        raise ValueError(f"cannot read '{models}'")
    orders = model_orders(models)
    layout = gds.read(path)

    result = []
    for device in DEVICES:
        cell = gds.cell(layout, path, device)
        texts = {}
        index = layout.find_layer(*TEXT_LAYER)
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    texts[shape.text_string] = shape.dtext.trans.disp
        for terminal in orders[device]:
            if terminal not in texts:
                raise ValueError(f"{device} has no label {terminal}")
            found = None
            for (layer, datatype), metal in PIN_LAYERS.items():
                index = layout.find_layer(layer, datatype)
                if index is None:
                    continue
                for shape in cell.shapes(index).each():
                    box = shape.dbbox()
                    if box.contains(db.DPoint(texts[terminal].x, texts[terminal].y)):
                        found = (metal, box)
            if found is None:
                raise ValueError(f"{device} label {terminal} is on no pin shape")
            metal, box = found
            result.append(f"{device} {terminal} {metal} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    return result


if __name__ == "__main__":
    kit = "ihp-sg13g2"
    arguments = sys.argv[1:]
    if arguments[:1] == ["--kit"] and len(arguments) == 2:
        kit = arguments[1]
    elif arguments:
        sys.exit("usage: kit_pins.py [--kit NAME]")
    try:
        print("\n".join(rows(kit)))
    except (OSError, ValueError) as error:
        sys.exit(f"kit_pins: {error}")
