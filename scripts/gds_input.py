#------------------------------------------------------------------------------
# gds_input.py  block GDS reading for the own layout checks
#------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

# Exit codes
VIOLATION = 1
NOT_RUN   = 2


def fail(tool, message):
    print(f"{tool}: {message}", file=sys.stderr)
    sys.exit(NOT_RUN)


# The named cell, or the only top cell where no name is needed
def load(tool, path, cell_name, cell_needed=False):
    if not path:
        fail(tool, "no GDS given (-rd gds=FILE)")
    if not os.path.isfile(path):
        fail(tool, f"{path}: no such file")
    if os.path.getsize(path) == 0:
        fail(tool, f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(tool, f"{path}: unreadable ({error})")

    if not cell_name and cell_needed:
        fail(tool, "no cell given (-rd cell=NAME)")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(tool, f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(tool, f"{path}: {len(tops)} top cells, name one with -rd cell=NAME")
        cell = tops[0]
    return layout, cell


# A layer of the cell and its subcells, merged
def merged_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value, layout):
    return value * layout.dbu


def where(box, layout):
    return (f"({um(box.left, layout):.3f}, {um(box.bottom, layout):.3f}) to "
            f"({um(box.right, layout):.3f}, {um(box.top, layout):.3f}) um")
