#------------------------------------------------------------------------------
# test_layout_rules.py  known-answer tests of the layout rule script
#------------------------------------------------------------------------------
import contextlib
import io
import os
import re
import runpy
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import checks
from checks import check

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")
FOLDER = tempfile.mkdtemp(prefix="layout_rules_")

ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
IND       = (27, 0)
NWELL     = (31, 0)
NBULAY    = (32, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
def tie(x, y):
    # contacted P+ Activ of 1 x 1 um with its lower left corner at x, y
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# A transistor-sized N+ area with its tie and a narrow strap, well away from
# the metal cases, so that both checks have something to measure
BASE = [(ACTIV, -100, 0, -99, 1), *tie(-97, 0), (METAL1, -97, 0.2, -96, 0.36)]


def draw(name, boxes, child=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for target, items in ((top, boxes), (layout.create_cell("leaf"), child)):
        for layer, x1, y1, x2, y2 in items:
            index = layout.layer(*layer)
            target.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    if child:
        top.insert(db.DCellInstArray(layout.cell("leaf").cell_index(), db.DTrans()))
    path = os.path.join(FOLDER, name + ".gds")
    layout.write(path)
    return path


def pair(layer, width, space, run, neighbour=0.2):
    # a line of the given width and, beside it, a narrow one over the same run
    return BASE + [(layer, 0, 0, width, run),
                   (layer, width + space, 0, width + space + neighbour, run)]


#------------------------------------------------------------------------------
# Running the script
#------------------------------------------------------------------------------
def run(path, cell="block"):
    output = io.StringIO()
    code = 0
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        try:
            runpy.run_path(SCRIPT, init_globals={"gds": path, "cell": cell})
        except SystemExit as stop:
            code = stop.code
    text = output.getvalue()
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    violations = [line for line in text.splitlines() if line.startswith("violation ")]
    return code, figures, violations


def expect_clean(name, boxes, child=()):
    code, figures, violations = run(draw(name, boxes, child))
    check(name, code == 0 and not violations, f"exit {code} {violations}")
    return figures


def expect_violation(name, boxes, rule, count=1):
    code, figures, violations = run(draw(name, boxes))
    named = [line for line in violations if f" {rule} " in line]
    check(name, code == 1 and len(violations) == count and len(named) == count,
          f"exit {code} {violations}")
    return figures, violations


def expect_not_run(name, path, cell="block"):
    code, figures, _ = run(path, cell)
    check(name, code == 2 and not figures, f"exit {code} {figures}")


#------------------------------------------------------------------------------
# LU.b: N+ from x = 0 to 3, a tie whose near edge is 19 or 21 um from x = 0
#------------------------------------------------------------------------------
nplus = (ACTIV, 0, 0, 3, 1)
strap = (METAL1, 0, 0.2, 3, 0.36)

figures = expect_clean("lu_b_tie_19um", [nplus, strap, *tie(19, 0)])
check("lu_b_tie_19um_distance",
      abs(figures.get("lu_b_worst_distance_um", -1) - 19.0) <= 0.002, figures)

# only the far end of the area is out of reach, which a per-shape check misses
figures, violations = expect_violation("lu_b_tie_21um", [nplus, strap, *tie(21, 0)], "LU.b")
check("lu_b_tie_21um_distance",
      abs(figures.get("lu_b_worst_distance_um", -1) - 21.0) <= 0.002, figures)
check("lu_b_tie_21um_place", violations and "(0.000, 0.000) to (1.000, 1.000)" in violations[0],
      violations)

# the worst of two areas, in both orders
for name, left, right in (("lu_b_worst_right", (ACTIV, 0, 0, 1, 1), (ACTIV, 33, 0, 34, 1)),
                          ("lu_b_worst_left", (ACTIV, -3, 0, -2, 1), (ACTIV, 30, 0, 31, 1))):
    figures = expect_clean(name, [left, right, strap, *tie(15, 0)])
    check(name + "_distance",
          abs(figures.get("lu_b_worst_distance_um", -1) - 18.0) <= 0.002, figures)

# diagonal reach is a circle: 14 um in x and y is 19.80 um, 14.5 um is 20.51 um
expect_clean("lu_b_diagonal_19p8um", [(ACTIV, -1, -1, 0, 0), strap, *tie(13, 13)])
expect_violation("lu_b_diagonal_20p5um", [(ACTIV, -1, -1, 0, 0), strap, *tie(13.5, 13.5)], "LU.b")

# at 22.5 degrees, where an octagon reaches 8 % too far: 19.5 um and 20.5 um
expect_clean("lu_b_octagon_19p5um", [(ACTIV, -1, -1, 0, 0), strap, *tie(17.02, 6.46)])
expect_violation("lu_b_octagon_20p5um", [(ACTIV, -1, -1, 0, 0), strap, *tie(17.94, 6.85)], "LU.b")

# a tie ring keeps its hole: the middle of a 50 um ring is 24 um from it
sides = [(0, 0, 50, 1), (0, 49, 50, 50), (0, 1, 1, 49), (49, 1, 50, 49)]
ring = [(ACTIV, *side) for side in sides] + [(CONT, 0.42, 0.42, 0.58, 0.58)]
ring += [(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2) for x1, y1, x2, y2 in sides]
figures, _ = expect_violation("lu_b_ring", ring + [(ACTIV, 24, 24, 26, 26), strap], "LU.b")
check("lu_b_ring_distance",
      abs(figures.get("lu_b_worst_distance_um", -1) - 24.0) <= 0.002, figures)

# a P+ area in NWell or without a contact is no tie
expect_violation("lu_b_tie_in_nwell",
                 [nplus, strap, *tie(10, 0), (NWELL, 9, -1, 12, 2)], "LU.b")
expect_violation("lu_b_tie_uncontacted",
                 [nplus, strap, *tie(10, 0)[:2]], "LU.b")

# N+ in NWell needs no substrate tie
expect_clean("lu_b_ntap_in_nwell", BASE + [(ACTIV, 60, 0, 61, 1), (NWELL, 59, -1, 62, 2)])

# an isolated p-well over nBuLay counts as PWell, as in the kit's deck
expect_clean("lu_b_isolated_pwell",
             BASE + [(NWELL, 0, 0, 30, 5), (NWELL, 0, 25, 30, 30), (NWELL, 0, 5, 5, 25),
                     (NWELL, 25, 5, 30, 25), (NBULAY, 0, 0, 30, 30),
                     (ACTIV, 8, 8, 10, 10), *tie(14, 8)])

# shapes in a subcell are seen through the hierarchy
code, _, violations = run(draw("lu_b_hierarchy", [strap, *tie(21, 0)], child=[nplus]))
check("lu_b_hierarchy", code == 1 and len(violations) == 1, f"exit {code} {violations}")

#------------------------------------------------------------------------------
# Wide-metal spacing
#------------------------------------------------------------------------------
expect_clean("m1e_space_0p22", pair(METAL1, 0.5, 0.22, 5))
expect_violation("m1e_space_0p21", pair(METAL1, 0.5, 0.21, 5), "M1.e")
expect_clean("m1e_width_0p30", pair(METAL1, 0.30, 0.19, 5))
expect_violation("m1e_width_0p31", pair(METAL1, 0.31, 0.19, 5), "M1.e")
expect_clean("m1e_run_0p9", pair(METAL1, 0.5, 0.2, 0.9))
expect_clean("m1e_run_1p0", pair(METAL1, 0.5, 0.2, 1.0))
expect_violation("m1e_run_1p1", pair(METAL1, 0.5, 0.2, 1.1), "M1.e")

# lines offset along their length run side by side for 0.95 um only
expect_clean("m1e_offset_run_0p95", BASE + [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 4.05, 0.9, 9.05)])
expect_violation("m1e_offset_run_1p05",
                 BASE + [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 3.95, 0.9, 8.95)], "M1.e")

# the wide line on the right of the narrow one
expect_violation("m1e_wide_right",
                 BASE + [(METAL1, 0, 0, 0.2, 5), (METAL1, 0.41, 0, 0.91, 5)], "M1.e")

# two wide lines give one violation, not one from each side
expect_violation("m1e_both_wide",
                 BASE + [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.71, 0, 1.21, 5)], "M1.e")

figures, violations = expect_violation("m1e_place", pair(METAL1, 0.5, 0.21, 5), "M1.e")
check("m1e_place_text",
      violations and "Metal1 space 0.210 um (0.500, 0.000) to (0.710, 5.000) um" in violations[0],
      violations)

for name, layer in (("m2", METAL2), ("m3", METAL3), ("m4", METAL4), ("m5", METAL5)):
    rule = f"M{name[1]}.e"
    expect_clean(f"{name}e_space_0p24", pair(layer, 0.5, 0.24, 5))
    expect_violation(f"{name}e_space_0p23", pair(layer, 0.5, 0.23, 5), rule)
    expect_clean(f"{name}e_width_0p39", pair(layer, 0.39, 0.22, 5))
    expect_violation(f"{name}e_width_0p40", pair(layer, 0.40, 0.22, 5), rule)
    expect_clean(f"{name}e_run_0p9", pair(layer, 0.5, 0.22, 0.9))

for name, layer in (("m1", METAL1), ("m2", METAL2), ("m3", METAL3), ("m4", METAL4), ("m5", METAL5)):
    rule = f"M{name[1]}.f"
    expect_clean(f"{name}f_space_0p60", pair(layer, 12, 0.60, 12))
    expect_violation(f"{name}f_space_0p55", pair(layer, 12, 0.55, 12), rule)
    expect_clean(f"{name}f_width_10", pair(layer, 10, 0.55, 12))
    expect_clean(f"{name}f_run_9p9", pair(layer, 12, 0.55, 9.9))

expect_clean("tm2br_space_5p0", pair(TOPMETAL2, 6, 5.0, 60, neighbour=2))
expect_violation("tm2br_space_4p9", pair(TOPMETAL2, 6, 4.9, 60, neighbour=2), "TM2.bR")
expect_clean("tm2br_width_5", pair(TOPMETAL2, 5, 4.9, 60, neighbour=2))
expect_clean("tm2br_run_45", pair(TOPMETAL2, 6, 4.9, 45, neighbour=2))
expect_clean("tm2br_inductor",
             pair(TOPMETAL2, 6, 4.9, 60, neighbour=2) + [(IND, -1, -1, 15, 61)])

#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------
expect_not_run("missing_file", os.path.join(FOLDER, "absent.gds"))

empty = os.path.join(FOLDER, "empty.gds")
open(empty, "wb").close()
expect_not_run("empty_file", empty)

garbled = os.path.join(FOLDER, "garbled.gds")
with open(garbled, "wb") as stream:
    stream.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
expect_not_run("garbled_file", garbled)

truncated = os.path.join(FOLDER, "truncated.gds")
with open(draw("whole", pair(METAL1, 0.5, 0.22, 5)), "rb") as stream:
    whole = stream.read()
with open(truncated, "wb") as stream:
    stream.write(whole[:len(whole) // 2])
expect_not_run("truncated_file", truncated)

expect_not_run("missing_cell", draw("missing_cell", pair(METAL1, 0.5, 0.22, 5)), cell="ea")
expect_not_run("no_nplus", draw("no_nplus", [(METAL1, 0, 0, 1, 5), *tie(3, 0)]))
expect_not_run("no_metal", draw("no_metal", [nplus, *tie(5, 0)]))

# the command line as make runs it
command = ["klayout", "-b", "-r", SCRIPT,
           "-rd", "gds=" + os.path.join(FOLDER, "lu_b_tie_21um.gds"), "-rd", "cell=block"]
result = subprocess.run(command, capture_output=True, text=True)
check("command_line", result.returncode == 1 and "lu_b_violations = 1" in result.stdout,
      f"exit {result.returncode} {result.stdout} {result.stderr}")

shutil.rmtree(FOLDER)
checks.summary()
