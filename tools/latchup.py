"""The kit's latch-up rule LU.b on every part of a cell's N+Activ."""
import json
import os
import sys

import klayout.db as db

import gds

LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "nsd_block": (7, 21),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "digisub": (60, 0),
}
RULES = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
STEP_UM = 0.5
OCTAGON = 1
MOST_STEPS = 2000


def rule_um():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    path = os.path.join(root, *RULES)
    try:
        with open(path) as source:
            value = json.load(source)["drc_rules"]["LU_b"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"no LU_b rule in '{path}': {error}") from None
    if not isinstance(value, (int, float)) or value <= 0:
        raise ValueError(f"LU_b in '{path}' is '{value}', not a distance")
    return float(value)


def layer(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# DERIVED LAYERS
# As the kit's deck derives them: N+Activ and ties are Activ out of or under
# pSD, in the PWell that is the cell's extent less NWell, PWell blocks and
# the edge of a DigiSub.
def regions(layout, cell):
    activ = layer(layout, cell, "activ")
    if activ.is_empty():
        raise ValueError(f"cell {cell.name} has no Activ")
    psd = layer(layout, cell, "psd")
    digisub = layer(layout, cell, "digisub")
    pwell = (db.Region(cell.bbox()) - layer(layout, cell, "pwell_block")
             - layer(layout, cell, "nwell") - (digisub - digisub.sized(-1)))
    nactiv = activ - (psd + layer(layout, cell, "nsd_block"))
    return nactiv & pwell, activ & psd & pwell


# The kit's deck grows the ties in steps of 0.5 um with their corners cut,
# which bounds each part's distance as a circle would, and flags a shape only
# when none of it is reached. The rule bounds every part, so what the grown
# ties leave of the N+Activ is the violation here. The growth goes on past
# the limit to the reach that covers every part, the figure reported.
def judge(layout, cell, limit):
    nactiv, ties = regions(layout, cell)
    if ties.is_empty():
        return nactiv, nactiv, None
    step = int(round(STEP_UM / layout.dbu))
    grown, left, reach, far = ties, nactiv, 0.0, None
    for _ in range(MOST_STEPS):
        if far is None and reach >= limit:
            far = left.merged()
        if left.is_empty():
            return nactiv, db.Region() if far is None else far, reach
        grown = grown.sized(step, step, OCTAGON)
        reach += STEP_UM
        left = left - grown
    raise ValueError(f"cell {cell.name} has N+Activ that {reach:.1f} um of growth does not reach")


def report(path, cell_name):
    limit = rule_um()
    layout = gds.read(path)
    cell = gds.cell(layout, path, cell_name)
    nactiv, far, farthest = judge(layout, cell, limit)
    if far.is_empty():
        if nactiv.is_empty():
            return True, f"latchup: {cell_name}: LU.b holds, with no N+Activ outside NWell"
        return True, (f"latchup: {cell_name}: LU.b holds, every part of N+Activ outside NWell "
                      f"within {farthest:.1f} um of a substrate tie (rule {limit:.1f} um)")
    places = sorted((box.center().x * layout.dbu, box.center().y * layout.dbu)
                    for box in (polygon.bbox() for polygon in far.each()))
    at = ", ".join(f"({x:.2f}, {y:.2f})" for x, y in places)
    reach = "no substrate tie" if farthest is None else f"the farthest within {farthest:.1f} um"
    area = far.area() * layout.dbu ** 2
    parts = "1 part" if len(places) == 1 else f"{len(places)} parts"
    return False, (f"latchup: {cell_name}: LU.b fails, {parts} of N+Activ outside NWell "
                   f"over {limit:.1f} um from a substrate tie ({area:.2f} um2, {reach}) at {at}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: latchup.py GDS CELL")
    try:
        held, line = report(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"latchup: {error}")
    print(line)
    sys.exit(0 if held else 1)
