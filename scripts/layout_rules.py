#------------------------------------------------------------------------------
# layout_rules.py  LU.b and wide-metal spacing on a block GDS
#------------------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_input
from gds_input import NOT_RUN, VIOLATION, um, where

#------------------------------------------------------------------------------
# Kit layers and rule values
#------------------------------------------------------------------------------
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_DISTANCE = 20.0

# rule     layer        GDS        wider than  run above  space
WIDE_SPACING = [
    ("M1.e",   "Metal1",    (8, 0),     0.30,   1.0,  0.22),
    ("M1.f",   "Metal1",    (8, 0),    10.0,   10.0,  0.60),
    ("M2.e",   "Metal2",    (10, 0),    0.39,   1.0,  0.24),
    ("M2.f",   "Metal2",    (10, 0),   10.0,   10.0,  0.60),
    ("M3.e",   "Metal3",    (30, 0),    0.39,   1.0,  0.24),
    ("M3.f",   "Metal3",    (30, 0),   10.0,   10.0,  0.60),
    ("M4.e",   "Metal4",    (50, 0),    0.39,   1.0,  0.24),
    ("M4.f",   "Metal4",    (50, 0),   10.0,   10.0,  0.60),
    ("M5.e",   "Metal5",    (67, 0),    0.39,   1.0,  0.24),
    ("M5.f",   "Metal5",    (67, 0),   10.0,   10.0,  0.60),
    ("TM2.bR", "TopMetal2", (134, 0),   5.0,   50.0,  5.00),
]

# Points of the polygon that stands in for a circle. It is inscribed, so the
# reach it gives is short of the true distance by at most 0.03 %.
DISK_POINTS = 128


def fail(message):
    gds_input.fail("layout_rules", message)


#------------------------------------------------------------------------------
# Input
#------------------------------------------------------------------------------
def load(path, cell_name):
    return gds_input.load("layout_rules", path, cell_name)


def shapes(layout, cell, layer):
    return gds_input.merged_region(layout, cell, layer)


def dbu(value, layout):
    return int(round(value / layout.dbu))


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------
def disk(radius):
    step = 2 * math.pi / DISK_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)),
                                round(radius * math.sin(k * step)))
                       for k in range(DISK_POINTS)])


def reach(ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(disk(radius))


def worst_distance(nplus, ties, limit):
    # Coverage grows with the radius, so a bisection to 1 nm finds the
    # radius at which the last N+ point is reached.
    low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lu_b(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    pwell = (db.Region(cell.bbox())
             - shapes(layout, cell, PWELL_BLOCK)
             - shapes(layout, cell, NWELL))
    nplus = (activ - shapes(layout, cell, PSD) - shapes(layout, cell, NSD_BLOCK)) & pwell
    if nplus.is_empty():
        fail("no N+ Activ outside NWell, so LU.b has nothing to measure")

    # A tie counts only if it carries a contact
    pplus = activ & shapes(layout, cell, PSD) & pwell
    ties = pplus.interacting(shapes(layout, cell, CONT))

    limit = dbu(LU_B_DISTANCE, layout)
    uncovered = nplus - reach(ties, limit)
    for part in uncovered.each():
        print(f"violation LU.b N+Activ beyond {LU_B_DISTANCE:g} um of a tie "
              f"{where(part.bbox(), layout)}")
    print(f"lu_b_violations = {uncovered.count()}")

    if ties.is_empty():
        print("layout_rules: no contacted substrate tie, so no LU.b distance",
              file=sys.stderr)
        return False
    span = cell.bbox().width() + cell.bbox().height()
    distance = um(worst_distance(nplus, ties, span), layout)
    print(f"lu_b_worst_distance_um = {distance:.3f}")
    return uncovered.is_empty()


#------------------------------------------------------------------------------
# Wide-metal spacing
#------------------------------------------------------------------------------
def check_wide_spacing(layout, cell, metals):
    inductor = shapes(layout, cell, IND)

    count = 0
    for rule, name, layer, width, run, space in WIDE_SPACING:
        metal = metals[layer]
        lines = metal - inductor if rule == "TM2.bR" else metal

        # Opening by half the width keeps the lines wider than it
        half = dbu(width / 2, layout)
        wide = lines.sized(-half).sized(half)
        pairs = metal.separation_check(wide, dbu(space, layout),
                                       metrics=db.Region.Projection,
                                       min_projection=dbu(run, layout) + 1,
                                       shielded=False)

        # A pair of wide lines is found once from each side
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted([str(pair.first), str(pair.second)]))
            if key in seen:
                continue
            seen.add(key)
            print(f"violation {rule} {name} space {um(pair.distance(), layout):.3f} um "
                  f"{where(pair.bbox(), layout)}")
        count += len(seen)

    print(f"wide_spacing_violations = {count}")
    return count == 0


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
layout, top = load(globals().get("gds"), globals().get("cell"))
metals = {layer: shapes(layout, top, layer) for _, _, layer, *_ in WIDE_SPACING}
if all(metal.is_empty() for metal in metals.values()):
    fail("no Metal1 to Metal5 or TopMetal2, so wide spacing has nothing to measure")

lu_b_clean = check_lu_b(layout, top)
spacing_clean = check_wide_spacing(layout, top, metals)
sys.exit(0 if lu_b_clean and spacing_clean else VIOLATION)
