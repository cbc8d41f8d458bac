#!/usr/bin/env python3
"""Writes the layouts that the structure tests read, each a built cell with one
change: python3 tests/cases/structure_cases.py BUILD_FOLDER CASE_FOLDER"""

import os
import sys

import klayout.db as db

TAP = (65, 44)
POLY = (66, 20)
DIFF = (65, 20)
BIPOLAR = (82, 44)
PPLUS = (94, 20)
NPLUS = (93, 44)
CONTACT = (66, 44)
LOCAL = (67, 20)
LOCAL_VIA = (67, 44)
METAL1 = (68, 20)
METAL1_LABEL = (68, 5)
VIA1 = (68, 44)
METAL2 = (69, 20)
METAL2_LABEL = (69, 5)

SEGMENTS = 4  # series gates in one drawn finger


def load(path, cellname):
    layout = db.Layout()
    layout.read(path)
    return layout, layout.cell(cellname)


def save(layout, folder, name):
    layout.write(os.path.join(folder, name))


def flat(path, cellname):
    layout, cell = load(path, cellname)
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def devices(layout, cell):
    """Instances of the bipolar array by column and row."""
    placed = sorted(cell.each_inst(), key=lambda inst: (inst.bbox().left, inst.bbox().bottom))
    columns = sorted({inst.bbox().left for inst in placed})
    rows = sorted({inst.bbox().bottom for inst in placed})
    return {(columns.index(inst.bbox().left), rows.index(inst.bbox().bottom)): inst for inst in placed}


def cut(layout, cell, layer, box):
    index = layout.layer(*layer)
    region = db.Region(cell.shapes(index)) - db.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def gate_figures(path, cellname):
    """Gate length, finger width and gate pitch of a built row, in um."""
    layout, cell = flat(path, cellname)
    gates = db.Region(cell.shapes(layout.layer(*POLY))) & db.Region(cell.shapes(layout.layer(*DIFF)))
    boxes = sorted((gate.bbox() for gate in gates.merged().each()), key=lambda box: (box.bottom, box.left))
    row = [box for box in boxes if box.bottom == boxes[0].bottom]
    pitch = row[1].left - row[0].left
    return row[0].width() * layout.dbu, row[0].height() * layout.dbu, pitch * layout.dbu


def draw_row(figures, order, buses=("A", "B", "VREF"), wider=None):
    """One row of drain-sharing pairs of fingers in the given drain order, with
    a dummy gate at each end, a VDD rail on an n-tap and a labelled metal 2 bus
    for each drain net."""
    length, width, pitch = figures
    strip = pitch - length
    gates = 2 * SEGMENTS * len(order) + 2
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mirror")

    def rect(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))

    def cut(layer, x, y, half=0.085):
        rect(layer, x - half, y - half, x + half, y + half)

    # Strip nets
    nets = ["VDD"] * (gates + 1)
    for unit, drain in enumerate(order):
        base = 1 + 2 * SEGMENTS * unit
        for offset in range(1, 2 * SEGMENTS):
            nets[base + offset] = "inner"
        nets[base + SEGMENTS] = drain

    # Device
    right = gates * pitch + strip
    if wider:
        # One unit's diffusion taller by a few nm, from the middle of its first
        # strip to the middle of its last, so only its gates grow.
        unit, extra = wider
        start = (1 + 2 * SEGMENTS * unit) * pitch + strip / 2
        end = start + 2 * SEGMENTS * pitch
        outline = [(0, 0), (right, 0), (right, width), (end, width), (end, width + extra),
                   (start, width + extra), (start, width), (0, width)]
        cell.shapes(layout.layer(*DIFF)).insert(db.DPolygon([db.DPoint(x, y) for x, y in outline]))
    else:
        rect(DIFF, 0, 0, right, width)
    rect(PPLUS, -0.2, -0.2, right + 0.2, width + 0.2)
    for k in range(gates):
        x0 = k * pitch + strip
        centre = x0 + length / 2
        rect(POLY, x0, -0.2, x0 + length, width + 0.8)
        cut(CONTACT, centre, width + 0.5)
        rect(LOCAL, centre - 0.3, width + 0.3, centre + 0.3, width + 0.7)
        cut(LOCAL_VIA, centre, width + 0.5)
    first = strip + length / 2
    last = (gates - 2) * pitch + strip + length / 2
    rect(METAL1, first + pitch - 0.3, width + 0.3, last + 0.3, width + 0.7)
    label(METAL1_LABEL, "G", first + pitch, width + 0.5)

    # Buses, rail and tap
    level = {bus: -1.0 - index for index, bus in enumerate(buses)}
    for bus in buses:
        rect(METAL2, -1.0, level[bus] - 0.5, right + 1.0, level[bus])
        label(METAL2_LABEL, bus, 0, level[bus] - 0.25)
    rail = -1.0 - len(buses) - 0.5
    rect(METAL1, -1.0, rail - 0.6, right + 1.0, rail)
    rect(TAP, -1.0, rail - 0.6, right + 1.0, rail)
    rect(NPLUS, -1.2, rail - 0.8, right + 1.2, rail + 0.2)
    rect(LOCAL, -1.0, rail - 0.6, right + 1.0, rail)
    for x in range(int(right) + 1):
        cut(CONTACT, x, rail - 0.3)
        cut(LOCAL_VIA, x, rail - 0.3)
    label(METAL1_LABEL, "VDD", -0.5, rail - 0.3)

    # Strips
    for k, net in enumerate(nets):
        x0 = k * pitch
        centre = x0 + strip / 2
        if net == "inner":
            continue
        cut(CONTACT, centre, width / 2)
        rect(LOCAL, x0, 0.1, x0 + strip, width - 0.1)
        cut(LOCAL_VIA, centre, width / 2)
        if net == "VDD":
            rect(METAL1, x0, rail - 0.3, x0 + strip, width - 0.1)
        else:
            rect(METAL1, x0, level[net] - 0.5, x0 + strip, width - 0.1)
            cut(VIA1, centre, level[net] - 0.25, 0.1)

    # A dummy's gate joins its outer strip, which is on VDD.
    for outer, gate in ((0, 0), (gates, gates - 1)):
        centre = gate * pitch + strip + length / 2
        x = outer * pitch
        rect(METAL1, min(x, centre - 0.3), width + 0.3, max(x + strip, centre + 0.3), width + 0.7)
        rect(METAL1, x, width - 0.1, x + strip, width + 0.7)
    return layout


def stacked_rows(figures, order, trim):
    """Two rows of the given drain order, one above the other at a row pitch
    that clears the lower row's buses, with the top of A's diffusion in the
    upper row cut away by the fraction trim of the finger width, so that only
    A's gates there grow shorter. Returns the layout and the row pitch."""
    length, width, pitch = figures
    row_pitch = round(width + 7.0, 3)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mirror")
    for number in (0, 1):
        row = draw_row(figures, order)
        cell = row.cell("mirror")
        if number == 1 and trim > 0:
            for unit, drain in enumerate(order):
                if drain != "A":
                    continue
                start = (1 + 2 * SEGMENTS * unit) * pitch
                end = start + 2 * SEGMENTS * pitch
                cut(row, cell, DIFF, db.DBox(start, width * (1 - trim), end, width + 0.1).to_itype(row.dbu))
        for layer in row.layer_indexes():
            info = row.get_info(layer)
            target = layout.layer(info.layer, info.datatype)
            shift = db.DTrans(0, number * row_pitch)
            for shape in cell.shapes(layer).each():
                top.shapes(target).insert(shape.dpolygon.transformed(shift) if not shape.is_text()
                                          else shape.dtext.transformed(shift))
    return layout, row_pitch


def stacked_offset(figures, order, trim):
    """A's centroid in y from the centre of the gate frame, in row pitches as
    the structure check measures them, for the rows of stacked_rows."""
    length, width, pitch = figures
    row_pitch = width + 7.0
    gates = []
    for number in (0, 1):
        bottom = number * row_pitch
        gates.append(("dummy", number, bottom, width))
        for drain in order:
            height = width * (1 - trim) if number == 1 and drain == "A" else width
            gates += [(drain, number, bottom, height)] * (2 * SEGMENTS)
        gates.append(("dummy", number, bottom, width))
    low = min(bottom for _, _, bottom, _ in gates)
    high = max(bottom + height for _, _, bottom, height in gates)
    centre = (low + high) / 2
    area = sum(height for drain, _, _, height in gates if drain == "A")
    moment = sum(height * (bottom + height / 2) for drain, _, bottom, height in gates if drain == "A")
    levels = [sum(bottom + height / 2 for _, n, bottom, height in gates if n == number)
              / sum(1 for _, n, _, _ in gates if n == number) for number in (0, 1)]
    return (moment / area - centre) / (levels[1] - levels[0])


def trim_for(figures, order, offset):
    """The trim that moves A's centroid by offset row pitches (downward)."""
    low, high = 0.0, 0.9
    for _ in range(60):
        middle = (low + high) / 2
        if -stacked_offset(figures, order, middle) < offset:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 4)


def main(build, folder):
    os.makedirs(folder, exist_ok=True)
    array = os.path.join(build, "bjt_array.gds")
    row = os.path.join(build, "mirror.gds")

    # Complete cells, copied as they are
    layout, _ = load(array, "bjt_array")
    save(layout, folder, "array_complete.gds")
    layout, _ = load(row, "mirror")
    save(layout, folder, "row_complete.gds")

    # Guard ring cut by one database unit through its left side
    layout, cell = flat(array, "bjt_array")
    inner = db.Region(cell.begin_shapes_rec(layout.layer(*BIPOLAR))).bbox()
    middle = inner.center().y
    cut(layout, cell, TAP, db.Box(inner.left - 10000, middle, inner.left - 100, middle + 1))
    save(layout, folder, "array_ring_gap.gds")

    # One dummy of the ring removed (15 left), one on each side in turn
    for name, position in (("array_dummy_left.gds", (0, 2)), ("array_dummy_top.gds", (2, 4))):
        layout, cell = load(array, "bjt_array")
        devices(layout, cell)[position].delete()
        save(layout, folder, name)

    # One active unit removed: a Q2 cell and the Q1 cell
    for name, position in (("array_q2_dropped.gds", (1, 1)), ("array_q1_dropped.gds", (2, 2))):
        layout, cell = load(array, "bjt_array")
        devices(layout, cell)[position].delete()
        save(layout, folder, name)

    # Mirror row with the gate of one end dummy removed, so that end is active
    for name, side in (("row_left_active.gds", "left"), ("row_right_active.gds", "right")):
        layout, cell = flat(row, "mirror")
        gates = db.Region(cell.shapes(layout.layer(*POLY))) & db.Region(cell.shapes(layout.layer(*DIFF)))
        ordered = sorted(gates.merged().each(), key=lambda gate: gate.bbox().left)
        end = ordered[0] if side == "left" else ordered[-1]
        box = end.bbox()
        cut(layout, cell, POLY, db.Box(box.left, box.bottom - 2000, box.right, box.top + 2000))
        save(layout, folder, name)

    # Rows drawn pair by pair at the built mirror's gate figures: a common
    # centroid, three devices of one pair each, and the common-centroid order
    # with two pairs swapped at its left and at its right end
    figures = gate_figures(row, "mirror")
    for name, order in (("row_centroid.gds", ["A", "B", "VREF", "VREF", "B", "A"]),
                        ("row_abc.gds", ["A", "B", "VREF"]),
                        ("row_swap_left.gds", ["B", "A", "VREF", "VREF", "B", "A"]),
                        ("row_swap_right.gds", ["A", "B", "VREF", "VREF", "A", "B"]),
                        ("row_no_fingers.gds", ["A", "B", "B", "A"])):
        save(draw_row(figures, order), folder, name)

    # A B VREF VREF B A with the left A pair's gates taller by a relative
    # growth e, which moves A's centroid left by 20 e / (2 + e) gate pitches,
    # so e = 2 o / (20 - o) for an offset of o pitches (0.095 and 0.106).
    for name, offset in (("row_wider_inside.gds", 0.095), ("row_wider_outside.gds", 0.106)):
        extra = round(figures[1] * 2 * offset / (20 - offset), 3)
        save(draw_row(figures, ["A", "B", "VREF", "VREF", "B", "A"], wider=(0, extra)), folder, name)

    # Two rows A B VREF VREF B A, with A's gates in the upper row shortened
    # from the top, so that A's centroid moves down by 0.09 and 0.11 row
    # pitches (the bound in y is a tenth of the row pitch), and untrimmed
    order = ["A", "B", "VREF", "VREF", "B", "A"]
    for name, offset in (("rows_centred.gds", 0.0), ("rows_low_inside.gds", 0.09), ("rows_low_outside.gds", 0.11)):
        trim = trim_for(figures, order, offset) if offset > 0 else 0.0
        layout, _ = stacked_rows(figures, order, trim)
        save(layout, folder, name)

    # Mirror with the label of its VREF bus removed
    layout, cell = load(row, "mirror")
    labels = cell.shapes(layout.layer(*METAL2_LABEL))
    for shape in [shape for shape in labels.each() if shape.is_text() and shape.text_string == "VREF"]:
        labels.erase(shape)
    save(layout, folder, "row_label_missing.gds")

    # A layout without the expected cell, and a file that is not GDS
    layout, cell = load(array, "bjt_array")
    cell.name = "other_cell"
    save(layout, folder, "array_renamed.gds")
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02garbled layout, not a stream\n" * 8)


if __name__ == "__main__":
    main(*sys.argv[1:3])
