"""Adds the metal and via resistance of each port's net to an abstract-view netlist."""
import argparse
import os
import re
import sys

# one thread, as every run of the flow
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
import klayout.db as db

import gds as gds_file

# KIT LAYERS
# GDS layer, Magic's extraction name and, for a via, the metals it joins and
# its cut size in um
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "metal6": (126, 0),
    "metal7": (134, 0),
}
VIAS = {
    "via1": ((19, 0), "metal1", "metal2", 0.19),
    "via2": ((29, 0), "metal2", "metal3", 0.19),
    "via3": ((49, 0), "metal3", "metal4", 0.19),
    "via4": ((66, 0), "metal4", "metal5", 0.19),
    "via5": ((125, 0), "metal5", "metal6", 0.42),
    "via6": ((133, 0), "metal6", "metal7", 0.9),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
CONTACT = (6, 0)
POLY = (5, 0)
RESISTORS = ("rppd", "rhigh", "rsil")


class PathError(Exception):
    pass


# EXTRACTION RULES
# The typical variant of Magic's rules for the kit: sheet resistance in
# mohm per square and contact resistance in mohm per cut.
def read_rules(path):
    if not os.path.isfile(path):
        raise PathError(f"cannot read extraction rules '{path}'")
    sheet, cut = {}, {}
    active = False
    with open(path) as rules:
        for line in rules:
            words = line.split()
            if not words:
                continue
            if words[0] == "variants":
                active = "()" in words[1].split(",")
                continue
            if not active:
                continue
            if words[0] == "resist" and len(words) >= 3:
                match = re.fullmatch(r"\(all(m\d)\)/metal\d", words[1])
                if match:
                    sheet["metal" + match.group(1)[1:]] = float(words[2]) / 1000.0
            elif words[0] == "contact" and len(words) >= 3 and words[1] in VIAS:
                cut[words[1]] = float(words[2]) / 1000.0
    missing = [name for name in METALS if name not in sheet] + [name for name in VIAS if name not in cut]
    if missing:
        raise PathError(f"no typical resistance for {', '.join(missing)} in '{path}'")
    return sheet, cut


# KIT DEVICE PINS
def read_pins(path):
    if not os.path.isfile(path):
        raise PathError(f"cannot read pin table '{path}'")
    pins = {}
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            try:
                device, terminal, metal = words[:3]
                box = [float(value) for value in words[3:]]
            except ValueError:
                box = []
            if len(words) != 7 or len(box) != 4 or metal not in METALS:
                raise PathError(f"{path}:{number}: unparsed pin line '{line.strip()}'")
            pins.setdefault(device, []).append((terminal.lower(), metal, db.DBox(*box)))
    return pins


# NETLIST
def read_netlist(path, cell):
    if not os.path.isfile(path):
        raise PathError(f"cannot read netlist '{path}'")
    with open(path) as netlist:
        lines = netlist.read().split("\n")
    ports = None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
    if ports is None:
        raise PathError(f"no .subckt {cell} in '{path}'")
    if any(line.startswith("+") for line in lines):
        raise PathError(f"'{path}' has continuation lines, which this script does not read")
    return lines, ports


def instances(lines):
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            found.append((index, words[0], plain[-1], plain[:-1]))
    return found


# NETS
# Connectivity of the cell's own shapes and of the kit devices' terminal
# metal, which may join two pieces of the cell's wiring. A terminal's metal
# is one node, because its resistance belongs to the device model.
def own_nets(layout, cell, terminals):
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    used = {}
    for name, (layer, datatype) in list(METALS.items()) + [(via, spec[0]) for via, spec in VIAS.items()]:
        index = layout.find_layer(layer, datatype)
        if index is None or cell.shapes(index).is_empty():
            continue
        target = flat.layer(layer, datatype)
        top.shapes(target).insert(cell.shapes(index))
        used[name] = target
    for _, _, metal, region in terminals:
        if metal not in used:
            used[metal] = flat.layer(*METALS[metal])
        top.shapes(used[metal]).insert(region)
    for name, (layer, datatype) in METALS.items():
        index = layout.find_layer(layer, TEXT_DATATYPE)
        if index is not None and name in used:
            target = flat.layer(layer, TEXT_DATATYPE)
            top.shapes(target).insert(cell.shapes(index))
            used[name + ".text"] = target

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    regions = {name: extractor.make_layer(index, name) for name, index in used.items()
               if not name.endswith(".text")}
    for name, region in regions.items():
        extractor.connect(region)
    for via, (_, lower, upper, _) in VIAS.items():
        if via in regions:
            for metal in (lower, upper):
                if metal in regions:
                    extractor.connect(regions[via], regions[metal])
    for name in METALS:
        if name + ".text" in used:
            text = extractor.make_text_layer(used[name + ".text"], name + ".text")
            extractor.connect(regions[name], text)
    extractor.extract_netlist()
    return extractor, regions, flat


def net_shapes(extractor, regions, net):
    shapes = {}
    for name, region in regions.items():
        found = extractor.shapes_of_net(net, region, True)
        if not found.is_empty():
            shapes[name] = found
    return shapes


def port_boxes(layout, cell, ports):
    boxes = {}
    for name, (layer, _) in METALS.items():
        pin_index = layout.find_layer(layer, PIN_DATATYPE)
        text_index = layout.find_layer(layer, TEXT_DATATYPE)
        if pin_index is None or text_index is None:
            continue
        texts = [(shape.text_string, shape.text.trans.disp) for shape in cell.shapes(text_index).each()
                 if shape.is_text()]
        for shape in cell.shapes(pin_index).each():
            box = shape.bbox()
            for text, point in texts:
                if text in ports and box.contains(db.Point(point.x, point.y)):
                    boxes.setdefault(text, []).append((name, box))
    return boxes


# RASTER
class Grid:
    def __init__(self, bbox, pitch, dbu):
        self.pitch = int(round(pitch / dbu))
        self.x0 = bbox.left - bbox.left % self.pitch
        self.y0 = bbox.bottom - bbox.bottom % self.pitch
        self.nx = (bbox.right - self.x0 + self.pitch - 1) // self.pitch
        self.ny = (bbox.top - self.y0 + self.pitch - 1) // self.pitch
        self.dbu = dbu

    def cover(self, region):
        area = region.rasterize(db.Point(self.x0, self.y0), db.Vector(self.pitch, self.pitch),
                                db.Vector(self.pitch, self.pitch), self.nx, self.ny)
        return np.array(area, dtype=float).reshape(self.ny, self.nx) / float(self.pitch) ** 2


# NETWORK
# Each raster cell with metal is a node. Neighbours on one layer are joined
# by the sheet resistance scaled by the smaller covered fraction, and layers
# by the via cuts that fall in the cell.
def network(shapes, grid, sheet, cut):
    cover = {name: grid.cover(region) for name, region in shapes.items() if name in METALS}
    index = {}
    count = 0
    for name in cover:
        ids = np.full(cover[name].shape, -1, dtype=np.int64)
        mask = cover[name] > 1e-9
        ids[mask] = np.arange(count, count + mask.sum())
        count += int(mask.sum())
        index[name] = ids
    first, second, conductance = [], [], []
    for name, fraction in cover.items():
        ids = index[name]
        for (a, b, fa, fb) in ((ids[:, :-1], ids[:, 1:], fraction[:, :-1], fraction[:, 1:]),
                               (ids[:-1, :], ids[1:, :], fraction[:-1, :], fraction[1:, :])):
            joined = (a >= 0) & (b >= 0)
            first.append(a[joined])
            second.append(b[joined])
            conductance.append(np.minimum(fa[joined], fb[joined]) / sheet[name])
    cut_area_dbu = {}
    for via, (_, lower, upper, size) in VIAS.items():
        if via not in shapes:
            continue
        if lower not in index or upper not in index:
            raise PathError(f"{via} cuts with no {lower} or {upper} on their net")
        cuts = grid.cover(shapes[via]) * (grid.pitch * grid.dbu) ** 2 / size ** 2
        a, b = index[lower], index[upper]
        joined = (cuts > 1e-9) & (a >= 0) & (b >= 0)
        if (cuts[(cuts > 1e-9) & ~((a >= 0) & (b >= 0))] > 1e-6).any():
            raise PathError(f"{via} cuts outside their metals")
        first.append(a[joined])
        second.append(b[joined])
        conductance.append(cuts[joined] / cut[via])
        cut_area_dbu[via] = float(cuts.sum())
    return count, index, np.concatenate(first), np.concatenate(second), np.concatenate(conductance), cut_area_dbu


# REDUCTION
# The terminals' cells are merged into one node each and every other node is
# eliminated, which leaves the exact conductance matrix between terminals.
def reduce(count, first, second, conductance, terminals, tolerance=1e-10, limit=200000):
    node = np.full(count, -1, dtype=np.int64)
    for number, cells in enumerate(terminals):
        if np.any(node[cells] >= 0):
            raise PathError("two terminals share a raster cell; the grid is too coarse")
        node[cells] = number
    size = len(terminals)
    inner = np.flatnonzero(node < 0)
    node[inner] = size + np.arange(len(inner))
    a, b = node[first], node[second]
    keep = a != b
    a, b, g = a[keep], b[keep], conductance[keep]
    total = size + len(inner)

    # floating pieces carry no current and would leave the matrix singular
    reach = np.zeros(total, dtype=bool)
    reach[:size] = True
    order = np.argsort(np.concatenate([a, b]), kind="stable")
    ends = np.concatenate([b, a])[order]
    starts = np.searchsorted(np.concatenate([a, b])[order], np.arange(total + 1))
    frontier = list(range(size))
    while frontier:
        nxt = []
        for item in frontier:
            for other in ends[starts[item]:starts[item + 1]]:
                if not reach[other]:
                    reach[other] = True
                    nxt.append(other)
        frontier = nxt
    live = reach[a] & reach[b]
    a, b, g = a[live], b[live], g[live]

    diagonal = np.bincount(a, g, total) + np.bincount(b, g, total)
    inside = np.arange(size, total)
    inside = inside[reach[size:]]
    position = np.full(total, -1, dtype=np.int64)
    position[inside] = np.arange(len(inside))
    both = (a >= size) & (b >= size)
    ia, ib, ig = position[a[both]], position[b[both]], g[both]
    d = diagonal[inside]

    def apply(x):
        y = d * x
        y -= np.bincount(ia, ig * x[ib], len(inside))
        y -= np.bincount(ib, ig * x[ia], len(inside))
        return y

    matrix = np.zeros((size, size))
    for k in range(size):
        # right-hand side: currents pushed into the inner nodes by terminal k at 1 V
        rhs = np.zeros(len(inside))
        to_k = (a == k) & (b >= size)
        rhs += np.bincount(position[b[to_k]], g[to_k], len(inside))
        from_k = (b == k) & (a >= size)
        rhs += np.bincount(position[a[from_k]], g[from_k], len(inside))
        x = conjugate_gradient(apply, rhs, d, tolerance, limit)
        full = np.zeros(total)
        full[k] = 1.0
        full[inside] = x
        current = np.bincount(a, g * (full[a] - full[b]), total) - np.bincount(b, g * (full[a] - full[b]), total)
        matrix[:, k] = current[:size]
    matrix = (matrix + matrix.T) / 2.0
    return matrix


def conjugate_gradient(apply, rhs, diagonal, tolerance, limit):
    x = np.zeros_like(rhs)
    if not len(rhs):
        return x
    residual = rhs - apply(x)
    z = residual / diagonal
    direction = z.copy()
    rz = residual @ z
    norm = np.linalg.norm(rhs)
    for step in range(limit):
        if np.linalg.norm(residual) <= tolerance * norm:
            return x
        product = apply(direction)
        alpha = rz / (direction @ product)
        x += alpha * direction
        residual -= alpha * product
        z = residual / diagonal
        rz_next = residual @ z
        direction = z + (rz_next / rz) * direction
        rz = rz_next
    raise PathError(f"the network did not converge in {limit} steps")


def effective(matrix, one, other):
    vector = np.zeros(len(matrix))
    vector[one], vector[other] = 1.0, -1.0
    return float(vector @ np.linalg.pinv(matrix) @ vector)


# TERMINALS
def device_terminals(layout, cell, pins):
    found = []
    for inst in cell.each_inst():
        name = inst.cell.name
        if name not in pins:
            raise PathError(f"{cell.name} holds {name}, which has no pin table entry")
        label = None
        if inst.prop_id:
            for key, value in layout.properties(inst.prop_id):
                if key == 61:
                    label = "x" + str(value).lower()
        if label is None:
            raise PathError(f"an instance of {name} in {cell.name} has no name")
        for terminal, metal, box in pins[name]:
            index = layout.find_layer(*METALS[metal])
            if index is None:
                raise PathError(f"{name} has no {metal}")
            own = db.Region(inst.cell.begin_shapes_rec(index)).merged()
            pin = db.Region(db.Box(box.to_itype(layout.dbu)))
            region = own.interacting(pin).transformed(inst.cplx_trans)
            if region.is_empty():
                raise PathError(f"{name} has no {metal} under its {terminal} pin")
            found.append((label, terminal, metal, region))
    return found


def resistor_heads(layout, cell):
    contact = layout.find_layer(*CONTACT)
    poly = layout.find_layer(*POLY)
    if contact is None or poly is None:
        return db.Region()
    cuts = db.Region(cell.shapes(contact)) & db.Region(cell.shapes(poly))
    return cuts.sized(int(round(0.3 / layout.dbu))).merged()


# MAIN
def paths(gds, cell_name, pins_path, rules_path, netlist_path, out_path, pitch, nets):
    sheet, cut = read_rules(rules_path)
    pins = read_pins(pins_path)
    lines, ports = read_netlist(netlist_path, cell_name)
    try:
        layout = gds_file.read(gds)
        cell = gds_file.cell(layout, gds, cell_name)
    except ValueError as error:
        raise PathError(str(error)) from None
    terminals = device_terminals(layout, cell, pins)
    extractor, regions, _ = own_nets(layout, cell, terminals)
    boxes = port_boxes(layout, cell, ports)
    heads = resistor_heads(layout, cell)
    kit_lines = instances(lines)
    report = []
    added = []
    renamed = {}
    serial = 0

    for net_name in nets or ports:
        if net_name not in ports:
            raise PathError(f"{net_name} is not a port of {cell_name}")
        if net_name not in boxes:
            raise PathError(f"port {net_name} has no pin shape with its label")
        metal, box = boxes[net_name][0]
        net = extractor.probe_net(regions[metal], db.Point(box.center().x, box.center().y))
        if net is None:
            raise PathError(f"no wiring under the {net_name} pin")
        shapes = net_shapes(extractor, regions, net)
        bbox = db.Box()
        for region in shapes.values():
            bbox += region.bbox()
        grid = Grid(bbox, pitch, layout.dbu)
        count, index, first, second, conductance, cuts = network(shapes, grid, sheet, cut)

        names = [net_name]
        cells = []
        port = np.zeros((grid.ny, grid.nx))
        for pin_metal, pin_box in boxes[net_name]:
            port = grid.cover(db.Region(pin_box))
            chosen = index[pin_metal][(port >= 0.5) & (index[pin_metal] >= 0)]
            cells.append(chosen)
        cells = [np.unique(np.concatenate(cells))]
        if not len(cells[0]):
            raise PathError(f"the {net_name} pin covers no wiring on the grid")

        # kit devices: each terminal on this net, by its own pin metal
        wanted = {}
        for position, name, model, nets_of in kit_lines:
            if model in pins:
                order = [terminal for terminal, _, _ in pins[model]]
                for slot, token in enumerate(nets_of):
                    if token == net_name:
                        wanted[(name.lower(), order[slot])] = (position, slot)
            elif model in RESISTORS:
                for slot, token in enumerate(nets_of[:2]):
                    if token == net_name:
                        wanted[(name.lower(), f"end{slot + 1}")] = (position, slot)
            else:
                raise PathError(f"{name} is a {model}, whose terminals this script cannot place")
        taken = np.zeros(count, dtype=bool)
        taken[cells[0]] = True

        # a terminal's node: the grid cells under it that no node holds yet
        def take(label, terminal, metal_name, overlap):
            chosen = index[metal_name][overlap]
            chosen = chosen[~taken[chosen]]
            if not len(chosen):
                raise PathError(f"{label} {terminal} meets none of the {net_name} wiring on {metal_name}")
            taken[chosen] = True
            names.append(f"{label}.{terminal}")
            cells.append(chosen)
            wanted[(label, terminal)] = wanted[(label, terminal)] + (len(names) - 1,)

        for label, terminal, metal_name, region in terminals:
            if (label, terminal) not in wanted:
                continue
            if metal_name not in index:
                raise PathError(f"{label} {terminal} meets none of the {net_name} wiring on {metal_name}")
            take(label, terminal, metal_name, (grid.cover(region) >= 0.5) & (index[metal_name] >= 0))

        # flattened resistors: each contacted head on this net's Metal1, in x
        # then y order when both ends of one resistor share the net
        resistor_keys = sorted(key for key in wanted if key[1].startswith("end"))
        if resistor_keys:
            if len({label for label, _ in resistor_keys}) > 1:
                raise PathError(f"{net_name} meets more than one resistor, which this script cannot tell apart")
            if "metal1" not in index:
                raise PathError(f"{net_name} has no Metal1 on a resistor head")
            on_net = heads.interacting(shapes["metal1"])
            if on_net.count() != len(resistor_keys):
                raise PathError(f"{net_name} meets {on_net.count()} resistor heads, not {len(resistor_keys)}")
            ordered = sorted(on_net.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
            for key, polygon in zip(resistor_keys, ordered):
                overlap = (grid.cover(db.Region(polygon) & shapes["metal1"]) > 1e-9) & (index["metal1"] >= 0)
                take(*key, "metal1", overlap)

        unplaced = [f"{label} {terminal}" for (label, terminal), value in wanted.items() if len(value) < 3]
        if unplaced:
            raise PathError(f"no terminal found in the layout for {', '.join(sorted(unplaced))} on {net_name}")

        matrix = reduce(count, first, second, conductance, cells)
        nodes = [net_name] + [f"{net_name}_{name.split('.')[0]}_{name.split('.')[1]}" for name in names[1:]]
        for (label, terminal), (position, slot, number) in wanted.items():
            renamed[(position, slot)] = nodes[number]
        for one in range(len(nodes)):
            for other in range(one + 1, len(nodes)):
                g = -matrix[one, other]
                if g <= 1e-9 * np.abs(matrix).max():
                    continue
                serial += 1
                added.append(f"Rpath{serial} {nodes[one]} {nodes[other]} {1.0 / g:.6g}")
        shorted = np.zeros(len(nodes))
        report.append(f"{net_name}: {count} raster cells of {pitch} um on "
                      f"{', '.join(sorted(name for name in shapes if name in METALS))}, "
                      f"{len(nodes) - 1} terminals, "
                      + ", ".join(f"{cuts[via]:.0f} {via} cuts" for via in sorted(cuts)))
        for number in range(1, len(nodes)):
            report.append(f"  {names[number]:<16} {effective(matrix, 0, number) * 1000:9.2f} mohm from the pin")
        if len(nodes) > 2:
            merged = np.array([[matrix[0, 0], matrix[0, 1:].sum()], [matrix[1:, 0].sum(), matrix[1:, 1:].sum()]])
            report.append(f"  every terminal together {effective(merged, 0, 1) * 1000:9.2f} mohm from the pin")

    # REWRITE
    out = []
    for position, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "Xx":
            plain = [i for i, word in enumerate(words[1:], 1) if "=" not in word][:-1]
            for slot, where in enumerate(plain):
                if (position, slot) in renamed:
                    words[where] = renamed[(position, slot)]
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            out.extend(added)
        out.append(line)
    with open(out_path, "w") as handle:
        handle.write("\n".join(out))
    return report, len(added)


def main(argv):
    parser = argparse.ArgumentParser(prog="pulse_paths")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--pins", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--report")
    parser.add_argument("--rules")
    parser.add_argument("--pitch", type=float, default=0.25)
    parser.add_argument("--nets", nargs="*")
    args = parser.parse_args(argv)
    rules = args.rules
    if rules is None:
        if "PDK_ROOT" not in os.environ:
            print("pulse_paths: PDK_ROOT is not set", file=sys.stderr)
            return 1
        rules = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
    try:
        report, resistors = paths(args.gds, args.cell, args.pins, rules, args.netlist, args.out, args.pitch, args.nets)
    except PathError as error:
        print(f"pulse_paths: {error}", file=sys.stderr)
        return 1
    text = "\n".join(report) + "\n"
    if args.report:
        with open(args.report, "w") as handle:
            handle.write(text)
    sys.stdout.write(text)
    print(f"pulse_paths: {args.cell}, {resistors} resistors written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
