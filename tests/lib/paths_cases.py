"""Writes the small layouts that tests/pulse_paths.test runs tools/pulse_paths.py on."""
import sys

import klayout.db as db


def strip(path, via_cuts):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("diodevdd_2kv")
    top = layout.create_cell("strip")
    metal1 = layout.layer(8, 0)
    metal2 = layout.layer(10, 0)
    via1 = layout.layer(19, 0)
    pin2 = layout.layer(10, 2)
    text2 = layout.layer(10, 25)
    pin1 = layout.layer(8, 2)
    text1 = layout.layer(8, 25)
    um = lambda *values: db.DBox(*values)

    # the device's pins, one per terminal
    device.shapes(metal2).insert(um(0, 0, 2, 1))
    device.shapes(metal2).insert(um(0, 3, 2, 4))
    device.shapes(metal1).insert(um(0, 6, 2, 7))
    instance = db.CellInstArray(device.cell_index(), db.Trans(db.Point(50000, 0)))
    properties = layout.properties_id([[61, "D1"]])
    top.insert(instance, properties)

    # pad: 1 um wide, from the pin (x 0 to 2) to the device (x 50)
    if via_cuts:
        top.shapes(metal1).insert(um(0, 0, 26, 1))
        top.shapes(metal2).insert(um(24, 0, 52, 1))
        for number in range(via_cuts):
            x = 24.1 + 0.41 * (number % 4)
            y = 0.1 + 0.41 * (number // 4)
            top.shapes(via1).insert(um(x, y, x + 0.19, y + 0.19))
        top.shapes(pin1).insert(um(0, 0, 2, 1))
        top.shapes(text1).insert(db.DText("pad", db.DTrans(db.DVector(1, 0.5))))
    else:
        top.shapes(metal2).insert(um(0, 0, 52, 1))
        top.shapes(pin2).insert(um(0, 0, 2, 1))
        top.shapes(text2).insert(db.DText("pad", db.DTrans(db.DVector(1, 0.5))))
    layout.write(path)


if __name__ == "__main__":
    kind, path = sys.argv[1], sys.argv[2]
    if kind == "strip":
        strip(path, 0)
    elif kind == "via":
        strip(path, 8)
    else:
        sys.exit(f"paths_cases: unknown case '{kind}'")
