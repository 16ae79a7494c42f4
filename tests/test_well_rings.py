#------------------------------------------------------------------------------
# test_well_rings.py  known-answer tests of the isolated-well ring check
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
SCRIPT = os.path.join(ROOT, "scripts", "well_rings.py")
FOLDER = tempfile.mkdtemp(prefix="well_rings_")

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
NWELL   = (31, 0)
NBULAY  = (32, 0)
POLYRES = (128, 0)
TEXT1   = (8, 25)
TEXT2   = (10, 25)


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
def contact(x, y):
    return [(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08),
            (METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)]


def wire_to(x, y, x_end, net):
    # Metal1 from (x, y) along y to 0.5 um past x_end, labelled at x_end
    step = 0.5 if x_end > x else -0.5
    return [(METAL1, min(x, x_end + step), y - 0.2, max(x, x_end + step), y + 0.2),
            ("label", net, x_end, y)]


def well(x, y, body, ring, width=20.0, closed=True, ring_tap=True):
    # nBuLay of width x 20 um at (x, y), its NWell ring 0.8 um outside and
    # 2 um inside its edge, an N+ tap on the ring's left side wired left to
    # the ring net, and a P+ tap inside wired right to the body net
    height = 20.0
    items = [(NBULAY, x, y, x + width, y + height)]
    outer, inner = -0.8, 2.0
    sides = [(x + outer, y + outer, x + width - outer, y + inner),
             (x + outer, y + height - inner, x + width - outer, y + height - outer),
             (x + outer, y + inner, x + inner, y + height - inner)]
    if closed:
        sides.append((x + width - inner, y + inner, x + width - outer, y + height - inner))
    items += [(NWELL, *side) for side in sides]
    yc = y + height / 2
    if ring_tap:
        items += [(ACTIV, x - 0.4, yc - 1, x + 1.6, yc + 1), *contact(x + 0.6, yc)]
        if ring is not None:
            items += wire_to(x + 0.6, yc, x - 10, ring)
    items += [(ACTIV, x + 8, yc - 0.5, x + 9, yc + 0.5),
              (PSD, x + 7.8, yc - 0.7, x + 9.2, yc + 0.7), *contact(x + 8.5, yc)]
    if body is not None:
        items += wire_to(x + 8.5, yc, x + width + 10, body)
    return items


def draw(name, items, child=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for target, entries in ((top, items), (layout.create_cell("leaf"), child)):
        for item in entries:
            if item[0] == "label":
                _, text, x, y = item
                target.shapes(layout.layer(*TEXT1)).insert(db.DText(text, x, y))
            elif item[0] == "label2":
                _, text, x, y = item
                target.shapes(layout.layer(*TEXT2)).insert(db.DText(text, x, y))
            else:
                layer, x1, y1, x2, y2 = item
                target.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    if child:
        top.insert(db.DCellInstArray(layout.cell("leaf").cell_index(), db.DTrans()))
    path = os.path.join(FOLDER, name + ".gds")
    layout.write(path)
    return path


def table(name, entries, text=None):
    path = os.path.join(FOLDER, name + ".tcl")
    if text is None:
        rows = "".join(f"    {a} {b} {c}\n" for a, b, c in entries)
        text = f"drawing::start block\n\nset isolated_wells {{\n{rows}}}\n\ndrawing::finish block\n"
    with open(path, "w") as stream:
        stream.write(text)
    return path


#------------------------------------------------------------------------------
# Running the script
#------------------------------------------------------------------------------
def run(gds, table_path, cell="block"):
    output = io.StringIO()
    code = 0
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        try:
            runpy.run_path(SCRIPT, init_globals={"gds": gds, "cell": cell, "table": table_path})
        except SystemExit as stop:
            code = stop.code
    text = output.getvalue()
    wells = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "well":
            values = dict(zip(words[1::2], words[2::2]))
            wells[values.get("name")] = values
    violations = [line for line in text.splitlines() if line.startswith("violation ")]
    return code, wells, violations


MC = [("mc", "vout", "vin")]


def expect_clean(name, items, entries=MC, child=()):
    code, wells, violations = run(draw(name, items, child), table(name, entries))
    check(name, code == 0 and not violations and len(wells) == len(entries),
          f"exit {code} {wells} {violations}")
    return wells


def expect_violation(name, items, entries, expected):
    # each list of words in expected names exactly one violation, and there
    # are no others
    code, wells, violations = run(draw(name, items), table(name, entries))
    matched = all(sum(all(word in line for word in words) for line in violations) == 1
                  for words in expected)
    check(name, code == 1 and len(violations) == len(expected) and matched,
          f"exit {code} {violations}")
    return wells


def expect_not_run(name, gds, table_path, cell="block"):
    code, wells, violations = run(gds, table_path, cell)
    check(name, code == 2 and not wells and not violations, f"exit {code} {wells}")


#------------------------------------------------------------------------------
# A correct well, and its geometry
#------------------------------------------------------------------------------
# The n region is 21.6 um square, the p-well inside the ring 16 um square.
wells = expect_clean("good", well(0, 0, "vout", "vin"))
mc = wells.get("mc", {})
check("good_nets", mc.get("body") == "vout" and mc.get("ring") == "vin", mc)
for key, value in (("w", 21.6), ("l", 21.6), ("aw", 256.0), ("pw", 64.0),
                   ("ab", 466.56), ("pb", 86.4)):
    check(f"good_{key}", abs(float(mc.get(key, -1)) - value) < 1e-3, mc)

# a long well, so that w and l and the areas cannot be swapped unseen
wells = expect_clean("long", well(0, 0, "vout", "vin", width=40.0))
mc = wells.get("mc", {})
for key, value in (("w", 41.6), ("l", 21.6), ("aw", 36.0 * 16.0), ("pw", 104.0),
                   ("ab", 41.6 * 21.6), ("pb", 126.4)):
    check(f"long_{key}", abs(float(mc.get(key, -1)) - value) < 1e-3, mc)

# two wells, the table in both orders
two = well(0, 0, "vout", "vin") + well(60, 0, "nc", "vin")
expect_clean("two_wells", two, [("mc", "vout", "vin"), ("cascode", "nc", "vin")])
expect_clean("two_wells_reversed", two, [("cascode", "nc", "vin"), ("mc", "vout", "vin")])

# the ring's net through Metal2, and the tap drawn in a subcell
via_ring = well(0, 0, "vout", None) + [
    (VIA1, 0.5, 9.9, 0.7, 10.1), (METAL2, -10.5, 9.7, 0.8, 10.3), ("label2", "vin", -10, 10)]
expect_clean("ring_on_metal2", via_ring)
tap = [item for item in well(0, 0, "vout", "vin") if item[0] in (ACTIV, CONT)]
rest = [item for item in well(0, 0, "vout", "vin") if item[0] not in (ACTIV, CONT)]
expect_clean("tap_in_subcell", rest, child=tap)

# A transistor's gate splits its drain from its source, and a poly resistor
# body is no wire: both sit between the ring's wire and VSS.
mos = [(ACTIV, -9, 4, -3, 6), (GATPOLY, -6.25, 3.5, -5.75, 6.5), *contact(-8, 5), *contact(-4, 5),
       (METAL1, -8.2, 5, -7.8, 10), ("label", "vss", -4, 5)]
expect_clean("gate_splits", well(0, 0, "vout", "vin") + mos)
resistor = [(GATPOLY, -9, 13, -1, 14), (POLYRES, -7, 12.5, -3, 14.5), *contact(-8.5, 13.5),
            *contact(-1.5, 13.5), (METAL1, -8.7, 10, -8.3, 13.5), ("label", "vss", -1.5, 13.5)]
expect_clean("resistor_body", well(0, 0, "vout", "vin") + resistor)

#------------------------------------------------------------------------------
# Wells that must fail
#------------------------------------------------------------------------------
expect_violation("ring_wrong_net", well(0, 0, "vout", "vss"), MC, [["mc", "ring on vss", "has vin"]])
expect_violation("body_wrong_net", well(0, 0, "nk", "vin"), MC,
                 [["unlisted", "body nk"], ["table entry mc", "no well"]])

no_ring = [item for item in well(0, 0, "vout", "vin") if item[0] != NWELL]
expect_violation("no_ring", no_ring, MC,
                 [["unlisted", "no NWell ring"], ["unlisted", "no closed NWell ring"],
                  ["table entry mc", "no well"]])
expect_violation("open_ring", well(0, 0, "vout", "vin", closed=False), MC,
                 [["unlisted", "no closed NWell ring"], ["table entry mc", "no well"]])
expect_violation("floating_ring", well(0, 0, "vout", None), MC, [["mc", "ring on no labelled net"]])
expect_violation("untapped_ring", well(0, 0, "vout", "vin", ring_tap=False), MC,
                 [["mc", "ring on no labelled net"]])
expect_violation("two_holes", well(0, 0, "vout", "vin") + [(NWELL, 1, 14, 19, 15)], MC,
                 [["mc", "more than one p-well"]])
expect_violation("ring_shorted", well(0, 0, "vout", "vin") + [("label", "vcasc", -5, 10)], MC,
                 [["mc", "ring net carries vcasc, vin"]])

# a subcell's label names no net
leaf_label = [item for item in well(0, 0, "vout", "vin") if item[0] != "label" or item[1] != "vin"]
code, wells, violations = run(draw("subcell_label", leaf_label, child=[("label", "vin", -10, 10)]),
                              table("subcell_label", MC))
check("subcell_label", code == 1 and any("ring on no labelled net" in v for v in violations),
      f"exit {code} {violations}")

expect_violation("well_not_in_table", two, MC, [["unlisted", "body nc"]])
expect_violation("entry_without_well", well(0, 0, "vout", "vin"),
                 MC + [("cascode", "nc", "vin")], [["table entry cascode", "no well"]])

#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------
good_gds = draw("inputs", well(0, 0, "vout", "vin"))
good_table = table("inputs", MC)
expect_not_run("missing_gds", os.path.join(FOLDER, "absent.gds"), good_table)

empty = os.path.join(FOLDER, "empty.gds")
open(empty, "wb").close()
expect_not_run("empty_gds", empty, good_table)

garbled = os.path.join(FOLDER, "garbled.gds")
with open(garbled, "wb") as stream:
    stream.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
expect_not_run("garbled_gds", garbled, good_table)

truncated = os.path.join(FOLDER, "truncated.gds")
with open(good_gds, "rb") as stream:
    whole = stream.read()
with open(truncated, "wb") as stream:
    stream.write(whole[:len(whole) // 2])
expect_not_run("truncated_gds", truncated, good_table)

expect_not_run("missing_cell", good_gds, good_table, cell="ea")
expect_not_run("no_labels", draw("no_labels", [i for i in well(0, 0, "vout", "vin") if i[0] != "label"]),
               good_table)
expect_not_run("missing_table", good_gds, os.path.join(FOLDER, "absent.tcl"))
expect_not_run("no_table", good_gds, table("no_table", [], text="drawing::start block\n"))
expect_not_run("two_tables", good_gds,
               table("two_tables", [], text="set isolated_wells {mc vout vin}\nset isolated_wells {mc vout vin}\n"))
expect_not_run("table_pair", good_gds, table("table_pair", [], text="set isolated_wells {\n    mc vout\n}\n"))
expect_not_run("table_empty", good_gds, table("table_empty", [], text="set isolated_wells {\n}\n"))
expect_not_run("table_twice", good_gds, table("table_twice", MC + MC))
expect_not_run("table_word", good_gds, table("table_word", [("mc", "vout", "$vin")]))

# the command line as make runs it
command = ["klayout", "-b", "-r", SCRIPT, "-rd", "gds=" + draw("command", well(0, 0, "vout", "vss")),
           "-rd", "cell=block", "-rd", "table=" + good_table]
result = subprocess.run(command, capture_output=True, text=True)
check("command_line", result.returncode == 1 and "ring_violations = 1" in result.stdout,
      f"exit {result.returncode} {result.stdout} {result.stderr}")

shutil.rmtree(FOLDER)
checks.summary()
