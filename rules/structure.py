#!/usr/bin/env python3
"""Structure check of the matched cells: the bipolar array's dummy ring, active
cells and guard ring, and the end dummies and common centroid of a mirror."""

import argparse
import math
import os
import re
import sys

import klayout.db as db

KITS = {
    "sky130A": {
        "layermap": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
        "layers": {
            "diff": "diff.drawing",
            "tap": "tap.drawing",
            "pplus": "psdm.drawing",
            "nplus": "nsdm.drawing",
            "poly": "poly.drawing",
            "contact": "licon1.drawing",
            "local": "li1.drawing",
            "local_via": "mcon.drawing",
            "metal1": "met1.drawing",
            "via1": "via.drawing",
            "metal2": "met2.drawing",
            "via2": "via2.drawing",
            "metal3": "met3.drawing",
            "bipolar": "pnp.drawing",
        },
        "labels": {"local": "li1.label", "metal1": "met1.label", "metal2": "met2.label",
                   "metal3": "met3.label"},
    },
}

CONDUCTORS = ["source_drain", "tap", "poly", "contact", "local", "local_via",
              "metal1", "via1", "metal2", "via2", "metal3"]
VIAS = [("source_drain", "contact"), ("tap", "contact"), ("poly", "contact"),
        ("contact", "local"), ("local", "local_via"), ("local_via", "metal1"),
        ("metal1", "via1"), ("via1", "metal2"), ("metal2", "via2"), ("via2", "metal3")]


class CheckError(Exception):
    pass


def read_layermap(path):
    if not os.path.isfile(path):
        raise CheckError(f"layer map {path} not found")
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    names = {}
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s+-\s+(\d+)/(\d+)\s*</name>", text):
        names[name] = (int(layer), int(datatype))
    if not names:
        raise CheckError(f"layer map {path} holds no layer names")
    return names


def read_layout(path, cellname):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    if not layout.has_cell(cellname):
        raise CheckError(f"{path}: cell {cellname} not found")
    return layout, layout.cell(cellname)


class Nets:
    """Flat connectivity of one cell, from diffusion to metal 3."""

    def __init__(self, layout, cell, kit, names):
        self.layout = layout
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {}
        for key, name in kit["layers"].items():
            if name not in names:
                raise CheckError(f"layer {name} is not in the layer map")
            index = layout.find_layer(*names[name])
            if index is None:
                index = layout.layer(*names[name])
            self.regions[key] = self.l2n.make_layer(index, key)
        self.regions["source_drain"] = self.regions["diff"] - self.regions["poly"]
        self.l2n.register(self.regions["source_drain"], "source_drain")
        for key in CONDUCTORS:
            self.l2n.connect(self.regions[key])
        for lower, upper in VIAS:
            self.l2n.connect(self.regions[lower], self.regions[upper])
        for key, name in kit["labels"].items():
            if name not in names:
                raise CheckError(f"layer {name} is not in the layer map")
            index = layout.find_layer(*names[name])
            if index is not None:
                self.l2n.connect(self.regions[key], self.l2n.make_text_layer(index, f"{key}_label"))
        self.l2n.extract_netlist()

    def region(self, key):
        return self.regions[key].dup()

    def net(self, key, polygon):
        point = inner_point(polygon)
        net = self.l2n.probe_net(self.regions[key], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        if net is None:
            return None
        return net.expanded_name()

    def names(self):
        """Names that labels gave to nets."""
        return {net.name for circuit in self.l2n.netlist().each_circuit()
                for net in circuit.each_net() if net.name}


def inner_point(polygon):
    """A point just inside the polygon, near its first vertex."""
    for vertex in polygon.each_point_hull():
        for dx, dy in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
            point = db.Point(vertex.x + dx, vertex.y + dy)
            if polygon.inside(point):
                return point
    raise CheckError("a shape too small to probe")


# BIPOLAR ARRAY

def check_array(nets, cellname, units):
    per_side = round(math.sqrt(units))
    if per_side * per_side != units:
        raise CheckError(f"{units} devices per cell is not a square")
    side = 3 * per_side + 2
    misses = []

    markers = list(nets.region("bipolar").merged().each())
    if not markers:
        raise CheckError(f"{cellname}: no bipolar device found")
    emitters = nets.region("diff") & nets.region("pplus")
    bases = nets.region("tap") & nets.region("nplus")
    centres = [(m.bbox().center().x, m.bbox().center().y) for m in markers]
    widths = sorted({m.bbox().width() for m in markers})
    pitch_x = min((b - a for a, b in zip(sorted({x for x, _ in centres}), sorted({x for x, _ in centres})[1:])), default=None)
    pitch_y = min((b - a for a, b in zip(sorted({y for _, y in centres}), sorted({y for _, y in centres})[1:])), default=None)
    if pitch_x is None or pitch_y is None:
        raise CheckError(f"{cellname}: devices do not form a grid")
    x0 = min(x for x, _ in centres)
    y0 = min(y for _, y in centres)

    grid = {}
    for marker, (x, y) in zip(markers, centres):
        column = round((x - x0) / pitch_x)
        row = round((y - y0) / pitch_y)
        if abs(x - x0 - column * pitch_x) > widths[0] / 4 or abs(y - y0 - row * pitch_y) > widths[0] / 4:
            misses.append(f"device at ({x * nets.dbu:.3f}, {y * nets.dbu:.3f}) is off the grid")
            continue
        inside = db.Region(marker)
        emitter = list((emitters & inside).merged().each())
        base = list((bases & inside).merged().each())
        if len(emitter) != 1 or len(base) != 1:
            misses.append(f"device at column {column} row {row} has {len(emitter)} emitters and {len(base)} bases")
            continue
        grid[(column, row)] = (nets.net("source_drain", emitter[0]), nets.net("tap", base[0]))

    columns = 1 + max((c for c, _ in grid), default=-1)
    rows = 1 + max((r for _, r in grid), default=-1)
    if columns != side or rows != side:
        misses.append(f"grid is {columns}x{rows}, expected {side}x{side}")

    # Dummy ring
    dummies = 0
    dummy_nets = set()
    for column in range(side):
        for row in range(side):
            if column not in (0, side - 1) and row not in (0, side - 1):
                continue
            device = grid.get((column, row))
            if device is None:
                misses.append(f"dummy missing at column {column} row {row}")
            elif None in device:
                misses.append(f"dummy at column {column} row {row} has an unconnected terminal")
            elif device[0] != device[1]:
                misses.append(f"dummy at column {column} row {row} has its emitter off its base net")
            else:
                dummies += 1
                dummy_nets.add(device[0])
    if len(dummy_nets) > 1:
        misses.append(f"dummies sit on {len(dummy_nets)} different nets")

    # Active cells
    cell_nets = {}
    actives = 0
    for cell_column in range(3):
        for cell_row in range(3):
            found = set()
            for column in range(1 + cell_column * per_side, 1 + (cell_column + 1) * per_side):
                for row in range(1 + cell_row * per_side, 1 + (cell_row + 1) * per_side):
                    device = grid.get((column, row))
                    if device is None:
                        misses.append(f"active device missing at column {column} row {row}")
                    elif None in device:
                        misses.append(f"device at column {column} row {row} has an unconnected terminal")
                    elif device[0] == device[1] or device[0] in dummy_nets:
                        misses.append(f"device at column {column} row {row} is not active")
                    else:
                        actives += 1
                        found.add(device[0])
            if len(found) > 1:
                misses.append(f"cell ({cell_column}, {cell_row}) splits over {len(found)} emitter nets")
            cell_nets[(cell_column, cell_row)] = found
    centre = cell_nets[(1, 1)]
    outer = set().union(*(found for key, found in cell_nets.items() if key != (1, 1)))
    if len(outer) > 1:
        misses.append(f"the eight Q2 cells sit on {len(outer)} emitter nets")
    if centre & outer:
        misses.append("Q1 shares its emitter net with Q2")

    # Guard ring
    ring = "open or missing"
    bounds = nets.region("bipolar").bbox()
    taps = nets.region("tap") & nets.region("pplus")
    for polygon in taps.merged().each():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            if inner.bbox().contains(bounds.p1) and inner.bbox().contains(bounds.p2) \
                    and (db.Region(inner) & db.Region(bounds)).area() == bounds.area():
                ring_net = nets.net("tap", polygon)
                ring = "closed" if ring_net in dummy_nets else "closed, off the dummy net"
    if ring != "closed":
        misses.append(f"guard ring {ring}")

    print(f"{cellname}: grid {columns}x{rows}, devices {len(grid)}, "
          f"active {actives} of {9 * units}, dummies {dummies} of {4 * side - 4}, guard ring {ring}")
    return misses


# MIRROR ROW

def beside(gate, side):
    """A probe of one database unit square just off the gate's left or right edge."""
    box = gate.bbox()
    y = box.center().y
    if side == "left":
        return db.Polygon(db.Box(box.left - 2, y - 1, box.left - 1, y + 1))
    return db.Polygon(db.Box(box.right + 1, y - 1, box.right + 2, y + 1))


def check_row(nets, cellname, drains):
    misses = []
    gates = list((nets.region("diff") & nets.region("poly")).merged().each())
    if not gates:
        raise CheckError(f"{cellname}: no transistor found")
    # Gates whose spans in y overlap share a row
    rows = {}
    span = None
    for gate in sorted(gates, key=lambda gate: gate.bbox().bottom):
        box = gate.bbox()
        if span is None or box.bottom >= span[1]:
            span = [box.bottom, box.top]
            rows[box.bottom] = []
        span[1] = max(span[1], box.top)
        rows[span[0]].append(gate)
    body = {nets.net("tap", polygon) for polygon in (nets.region("tap") & nets.region("nplus")).merged().each()}

    # End dummies
    ordered = []
    for number, y in enumerate(sorted(rows)):
        fingers = sorted(rows[y], key=lambda gate: gate.bbox().left)
        ordered.append(fingers)
        ends = []
        for side, gate in (("left", fingers[0]), ("right", fingers[-1])):
            terminals = {nets.net("poly", gate), nets.net("source_drain", beside(gate, "left")),
                         nets.net("source_drain", beside(gate, "right"))}
            dummy = len(terminals) == 1 and None not in terminals and terminals <= body
            ends.append(f"{side} {'dummy' if dummy else 'active'}")
            if not dummy:
                misses.append(f"row {number} has no dummy at its {side} end")
        print(f"{cellname}: row {number} of {len(fingers)} fingers, {', '.join(ends)}")

    misses += check_centroid(nets, cellname, ordered, body, drains)
    return misses


def finger_drain(left, right, index, body, drains, labelled):
    """The drain net that the gate at index reaches through the inner strips
    of its stack, "dummy" where both ends are on the body, or None. The walk
    stops at the first labelled or body net on each side."""
    ends = []
    for side, step in ((left, -1), (right, 1)):
        position = index
        net = side[position]
        while net is not None and net not in labelled:
            neighbour = position + step
            other = right if step < 0 else left
            if not 0 <= neighbour < len(side) or other[neighbour] != net:
                net = None
                break
            position = neighbour
            net = side[position]
        ends.append(net)
    if None in ends:
        return None
    found = [net for net in ends if net in drains]
    if len(found) == 1 and set(ends) - set(found) <= body:
        return found[0]
    if set(ends) <= body:
        return "dummy"
    return None


def check_centroid(nets, cellname, rows, body, drains):
    misses = []
    labelled = nets.names()
    for drain in drains:
        if drain not in labelled:
            misses.append(f"no label {drain} on any net")
    labelled |= body

    # Gate pitch and centre of the gate area, dummies included
    spacings = [b.bbox().center().x - a.bbox().center().x
                for fingers in rows for a, b in zip(fingers, fingers[1:])]
    if not spacings or min(spacings) <= 0:
        raise CheckError(f"{cellname}: no gate pitch found")
    pitch = min(spacings)
    levels = sorted({round(sum(gate.bbox().center().y for gate in fingers) / len(fingers))
                     for fingers in rows if fingers})
    row_pitch = min((b - a for a, b in zip(levels, levels[1:])), default=pitch)
    frame = db.Box()
    for fingers in rows:
        for gate in fingers:
            frame += gate.bbox()
    centre = db.DPoint((frame.left + frame.right) / 2, (frame.bottom + frame.top) / 2)

    # Fingers of each device
    sums = {drain: [0, 0.0, 0.0, 0] for drain in drains}
    for number, fingers in enumerate(rows):
        left = [nets.net("source_drain", beside(gate, "left")) for gate in fingers]
        right = [nets.net("source_drain", beside(gate, "right")) for gate in fingers]
        for index, gate in enumerate(fingers):
            box = gate.bbox()
            x = (box.left + box.right) / 2
            y = (box.bottom + box.top) / 2
            place = f"gate {index} of row {number} at ({x * nets.dbu:.3f}, {y * nets.dbu:.3f})"
            if not gate.is_box():
                misses.append(f"{place} is not a rectangle")
                continue
            drain = finger_drain(left, right, index, body, drains, labelled)
            if drain is None:
                misses.append(f"{place} leads to no one drain and the body")
            elif drain == "dummy":
                # A stack whose drain is on no labelled net reads as a dummy
                # from its strips alone, so its gate must be on the body too.
                if nets.net("poly", gate) not in body:
                    misses.append(f"{place} has its strips on the body and its gate off it")
            else:
                area = box.area()
                total = sums[drain]
                total[0] += area
                total[1] += area * (x - centre.x)
                total[2] += area * (y - centre.y)
                total[3] += 1

    # Centroids
    # A swap of two neighbouring units moves a centroid by at least a
    # quarter of a pitch at the largest fold that size picks, so the bound is
    # a tenth of the gate pitch in x and of the row pitch in y.
    limits = {"x": pitch * nets.dbu / 10, "y": row_pitch * nets.dbu / 10}
    for drain in drains:
        area, moment_x, moment_y, count = sums[drain]
        if count == 0:
            misses.append(f"{drain} has no fingers")
            print(f"{cellname}: {drain} no fingers")
            continue
        dx = moment_x / area * nets.dbu
        dy = moment_y / area * nets.dbu
        print(f"{cellname}: {drain} {count} gates, centroid {dx:+.3f} um in x and {dy:+.3f} um in y "
              f"from the centre")
        for axis, offset in (("x", dx), ("y", dy)):
            if abs(offset) > limits[axis]:
                misses.append(f"{drain} centroid {abs(offset):.3f} um from the centre in {axis}, "
                              f"more than a tenth of a pitch ({limits[axis]:.3f} um)")
    print(f"{cellname}: centre ({centre.x * nets.dbu:.3f}, {centre.y * nets.dbu:.3f}), "
          f"gate pitch {pitch * nets.dbu:.3f} um, row pitch {row_pitch * nets.dbu:.3f} um")
    return misses


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kind", choices=["array", "row"], required=True)
    parser.add_argument("--units", type=int, default=1, help="bipolar devices per array cell")
    parser.add_argument("--drains", default="A,B,VREF", help="drain nets of the matched devices of a row")
    parser.add_argument("--layermap", help="the kit's KLayout layer properties")
    options = parser.parse_args(arguments)

    try:
        if options.kit not in KITS:
            raise CheckError(f"unknown kit {options.kit}; known: {', '.join(sorted(KITS))}")
        kit = KITS[options.kit]
        layermap = options.layermap
        if layermap is None:
            if "PDK_ROOT" not in os.environ:
                raise CheckError("PDK_ROOT is not set and no --layermap is given")
            layermap = os.path.join(os.environ["PDK_ROOT"], kit["layermap"])
        names = read_layermap(layermap)
        layout, cell = read_layout(options.gds, options.cell)
        nets = Nets(layout, cell, kit, names)
        if options.kind == "array":
            misses = check_array(nets, options.cell, options.units)
        else:
            misses = check_row(nets, options.cell, options.drains.split(","))
    except CheckError as error:
        print(f"structure: FAIL {error}")
        return 2

    for miss in misses:
        print(f"{options.cell}: miss: {miss}")
    print(f"structure: {'FAIL' if misses else 'PASS'} {options.cell}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
