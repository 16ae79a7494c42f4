#------------------------------------------------------------------------------
# gds_fixup.py  add the layers that Magic leaves out of IHP GDS
#------------------------------------------------------------------------------
# klayout -b -r scripts/gds_fixup.py -rd source=IN.gds -rd target=OUT.gds
#
# Magic writes rppd without EXTBlock (111/0). The kit's deck wants EXTBlock
# over each resistor's whole poly, 0.18 um beyond it (Rppd.d), and no notch
# under 0.31 um (EXTB.b), so the grown shapes are closed before they are
# written. The layer is added to the top cell, flattened.
import sys

import pya

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)

ENCLOSURE = 0.18
NOTCH     = 0.31


def fail(message):
    print(f"gds_fixup: {message}", file=sys.stderr)
    sys.exit(1)


try:
    source_path, target_path = source, target  # noqa: F821 (set by -rd)
except NameError:
    fail("give -rd source=IN.gds -rd target=OUT.gds")

layout = pya.Layout()
try:
    layout.read(source_path)
except RuntimeError as error:
    fail(f"cannot read {source_path}: {error}")
if len(layout.top_cells()) != 1:
    fail(f"{source_path} has {len(layout.top_cells())} top cells, not one")
top = layout.top_cell()
dbu = layout.dbu


def region(pair):
    index = layout.find_layer(*pair)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


# resistor poly, grown and closed
resistor_poly = (region(GATPOLY).interacting(region(POLYRES)) + region(POLYRES)).merged()
grow = int(round(ENCLOSURE / dbu))
close = int(round(NOTCH / dbu / 2))
block = (resistor_poly.sized(grow) + region(EXTBLOCK)).merged()
block = block.sized(close).sized(-close)

top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(target_path)
print(f"gds_fixup: {resistor_poly.count()} resistor poly shapes, "
      f"{block.count()} EXTBlock shapes")
