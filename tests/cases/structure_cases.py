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

    # A layout without the expected cell, and a file that is not GDS
    layout, cell = load(array, "bjt_array")
    cell.name = "other_cell"
    save(layout, folder, "array_renamed.gds")
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02garbled layout, not a stream\n" * 8)


if __name__ == "__main__":
    main(*sys.argv[1:3])
