#------------------------------------------------------------------------------
# well_rings.py  nets and geometry of the isolated p-wells
#------------------------------------------------------------------------------
# Conductors are joined as in the kit's LVS deck and named by the top
# cell's labels alone, since the generators' D, S and G labels sit in
# subcells. Each well prints one line that Tcl reads as a dict after its
# first word, lengths in um and areas in um2:
#   well name NAME body NET ring NET w W l L aw AW pw PW ab AB pb PB
# w and l span the ring and nBuLay together, aw and pw are the isolated
# p-well inside the ring, and ab and pb the whole n region, as the kit's
# isolbox takes them.
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_input
from gds_input import NOT_RUN, VIOLATION, um, where

#------------------------------------------------------------------------------
# Kit layers
#------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
RES       = (24, 0)
NWELL     = (31, 0)
NBULAY    = (32, 0)
POLYRES   = (128, 0)

# conductor, its resistor marker, the cut above it
METALS = [
    ("Metal1",    (8, 0),   (8, 29),   (19, 0)),
    ("Metal2",    (10, 0),  (10, 29),  (29, 0)),
    ("Metal3",    (30, 0),  (30, 29),  (49, 0)),
    ("Metal4",    (50, 0),  (50, 29),  (66, 0)),
    ("Metal5",    (67, 0),  (67, 29),  (125, 0)),
    ("TopMetal1", (126, 0), (126, 29), (133, 0)),
    ("TopMetal2", (134, 0), (134, 29), None),
]
LABEL_DATATYPES = (25, 2)


def fail(message):
    gds_input.fail("well_rings", message)


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------
def load(path, cell_name):
    return gds_input.load("well_rings", path, cell_name, cell_needed=True)


# "set isolated_wells { name body ring ... }" in the block's layout script
def read_table(path):
    if not path:
        fail("no table given (-rd table=layout/NAME.tcl)")
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    with open(path) as stream:
        text = stream.read()
    found = re.findall(r"^set isolated_wells \{([^{}]*)\}", text, re.M)
    if len(found) != 1:
        fail(f"{path}: {len(found)} isolated_wells tables, not one")
    words = found[0].split()
    if not words or len(words) % 3:
        fail(f"{path}: isolated_wells holds {len(words)} words, not triples of name, body, ring")
    if any(not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", word) for word in words):
        fail(f"{path}: isolated_wells holds a word that is no name")
    table = [tuple(words[i:i + 3]) for i in range(0, len(words), 3)]
    names = [name for name, _, _ in table]
    if len(set(names)) != len(names):
        fail(f"{path}: a well is named twice in isolated_wells")
    return table


#------------------------------------------------------------------------------
# Connectivity
#------------------------------------------------------------------------------
def top_labels(layout, cell):
    labels = []
    for name, layer, _, _ in METALS:
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer[0], datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    labels.append((name, shape.text_string, shape.text_pos))
    return labels


def inside_point(polygon):
    # the mean of a convex piece's corners lies inside it
    piece = polygon.decompose_convex()[0]
    corners = list(piece.each_point())
    x = sum(point.x for point in corners) // len(corners)
    y = sum(point.y for point in corners) // len(corners)
    return db.Point(x, y)


class Nets:
    def __init__(self, layout, cell):
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        l2n = self.l2n

        def layer(gds, name):
            index = layout.find_layer(*gds)
            if index is None:
                index = layout.layer(*gds)
            return l2n.make_layer(index, name)

        activ   = layer(ACTIV, "activ")
        gatpoly = layer(GATPOLY, "gatpoly")
        psd     = layer(PSD, "psd")
        nwell   = layer(NWELL, "nwell")
        nbulay  = layer(NBULAY, "nbulay")
        cont    = layer(CONT, "cont")
        resistor = layer(RES, "res") + layer(POLYRES, "polyres")

        holes    = nwell.holes() - nwell
        isolated = nbulay & holes
        pactiv   = activ & psd
        nactiv   = activ - psd - layer(NSD_BLOCK, "nsd_block")
        ntap     = (nactiv & nwell) - gatpoly
        ptap     = (pactiv - nwell) - gatpoly
        diffusion = activ - gatpoly - ntap - ptap
        poly      = gatpoly - resistor
        substrate = db.Region(cell.bbox()) - nwell - isolated

        derived = {"isolated": isolated, "ntap": ntap, "ptap": ptap,
                   "diffusion": diffusion, "poly": poly, "substrate": substrate}
        for name, region in derived.items():
            l2n.register(region, name)
        self.layers.update(derived, nwell=nwell, nbulay=nbulay)

        for region in (nwell, nbulay, isolated, substrate, ntap, ptap, diffusion, poly, cont):
            l2n.connect(region)
        l2n.connect(nwell, ntap)
        l2n.connect(nwell, nbulay)
        l2n.connect(isolated, ptap)
        l2n.connect(substrate, ptap)
        for region in (ntap, ptap, diffusion, poly):
            l2n.connect(region, cont)

        below = cont
        for name, gds, marker, cut in METALS:
            metal = layer(gds, name) - layer(marker, name + "_res")
            l2n.register(metal, name + "_conductor")
            self.layers[name] = metal
            l2n.connect(metal)
            l2n.connect(below, metal)
            if cut is not None:
                via = layer(cut, name + "_cut")
                l2n.connect(via)
                l2n.connect(metal, via)
                below = via
        l2n.extract_netlist()

    def probe(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def names(self, labels):
        # net -> set of the label names on it
        named = {}
        for metal, text, point in labels:
            net = self.probe(metal, point)
            if net is not None:
                named.setdefault(net, set()).add(text)
        return named


#------------------------------------------------------------------------------
# Wells
#------------------------------------------------------------------------------
def region_of(layout, cell, layer):
    return gds_input.merged_region(layout, cell, layer)


def wells(layout, cell, nets, named):
    nwell  = region_of(layout, cell, NWELL)
    nbulay = region_of(layout, cell, NBULAY)
    result = []
    for box in nbulay.each():
        well = {"place": where(box.bbox(), layout), "problems": []}
        buried = db.Region(box)
        ring = nwell.interacting(buried)
        isolated = buried & (ring.holes() - ring)
        outer = (buried + ring).merged()

        bbox = outer.bbox()
        dbu = layout.dbu
        well.update(w=bbox.width() * dbu, l=bbox.height() * dbu,
                    aw=isolated.area() * dbu * dbu, pw=isolated.perimeter() * dbu,
                    ab=outer.area() * dbu * dbu, pb=outer.perimeter() * dbu)

        for role, region, layer in (("ring", ring, "nwell"), ("body", isolated, "isolated")):
            well[role] = None
            if region.is_empty():
                what = "NWell ring" if role == "ring" else "closed NWell ring around a p-well"
                well["problems"].append(f"no {what}")
                continue
            net = nets.probe(layer, inside_point(next(region.each())))
            labels = sorted(named.get(net, ()))
            if len(labels) == 1:
                well[role] = labels[0]
            elif not labels:
                well["problems"].append(f"{role} on no labelled net")
            else:
                well["problems"].append(f"{role} net carries {', '.join(labels)}")
        if len(list(isolated.each())) > 1:
            well["problems"].append("ring encloses more than one p-well")
        result.append(well)
    return result


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def main():
    layout, top = load(globals().get("gds"), globals().get("cell"))
    table = read_table(globals().get("table"))

    nets = Nets(layout, top)
    named = nets.names(top_labels(layout, top))
    if not named:
        fail("no top-cell label lies on a conductor, so no net can be named")

    found = wells(layout, top, nets, named)
    violations = []
    unmatched = list(table)
    for well in found:
        name = "unlisted"
        for entry in unmatched:
            if entry[1] == well["body"]:
                name = entry[0]
                unmatched.remove(entry)
                if well["ring"] is not None and well["ring"] != entry[2]:
                    well["problems"].append(f"ring on {well['ring']}, the table has {entry[2]}")
                break
        else:
            if well["body"] is not None:
                well["problems"].append(f"body {well['body']} is in no table entry")
        for problem in well["problems"]:
            violations.append(f"violation well {name} at {well['place']}: {problem}")
        print(f"well name {name} body {well['body'] or '-'} ring {well['ring'] or '-'} "
              f"w {well['w']:.3f} l {well['l']:.3f} aw {well['aw']:.4f} pw {well['pw']:.3f} "
              f"ab {well['ab']:.4f} pb {well['pb']:.3f}")

    for name, body, ring in unmatched:
        violations.append(f"violation table entry {name} (body {body}, ring {ring}): no well")

    for line in violations:
        print(line)
    print(f"wells = {len(found)}")
    print(f"ring_violations = {len(violations)}")
    return VIOLATION if violations else 0


# A crash is a check that did not run, never a violation or a pass.
try:
    code = main()
except SystemExit:
    raise
except Exception as error:
    fail(f"stopped: {type(error).__name__}: {error}")
sys.exit(code)
