"""Prints the front-end bars that sg13g2_Filler1000 carries across its side edges, as rows of the spec's table."""
import os
import sys

import klayout.db as db

import gds

FRONT_END = {(1, 0): "Activ", (5, 0): "GatPoly", (6, 0): "Cont", (7, 0): "nSD",
             (8, 0): "Metal1", (14, 0): "pSD", (31, 0): "NWell", (44, 0): "ThickGateOx"}


def gds_path(kit):
    if kit != "ihp-sg13g2":
        raise ValueError(f"unknown kit '{kit}': the slices are drawn for ihp-sg13g2 only")
    if "PDK_ROOT" not in os.environ:
        raise ValueError("PDK_ROOT is not set")
    return os.path.join(os.environ["PDK_ROOT"], kit, "libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")


def rows(kit, path=None, cell_name="sg13g2_Filler1000"):
    path = path or gds_path(kit)
    layout = gds.read(path)
    cell = gds.cell(layout, path, cell_name)

    # the cell's outline is its boundary layer, not the bbox, which includes the overhangs
    outline = db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
    if outline.empty():
        raise ValueError(f"cell {cell_name} has no prBoundary (189/4)")

    result = []
    for (layer, datatype), name in FRONT_END.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each():
            box = polygon.bbox()
            if box.left > outline.left or box.right < outline.right:
                continue
            overhang = (outline.left - box.left) * layout.dbu
            result.append(f"| {name} | y {box.bottom * layout.dbu:.3f} to {box.top * layout.dbu:.3f} "
                          f"| {overhang:.3f} um |")
    if not result:
        raise ValueError(f"cell {cell_name} has no front-end bar across its edges")
    return result


if __name__ == "__main__":
    kit = "ihp-sg13g2"
    path = None
    arguments = sys.argv[1:]
    while arguments:
        option = arguments.pop(0)
        if option == "--kit" and arguments:
            kit = arguments.pop(0)
        elif option == "--gds" and arguments:
            path = arguments.pop(0)
        else:
            sys.exit("usage: edge_bars.py [--kit NAME] [--gds PATH]")
    try:
        print("\n".join(rows(kit, path)))
    except ValueError as error:
        sys.exit(f"edge_bars: {error}")
