"""Checks that a supply net is one piece over the metals and vias of a layout."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# GDS layer and datatype
CONDUCTOR = {
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "capm2": (97, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
         "met4": (71, 5), "met5": (72, 5)}

# Cuts that land on a MIM top plate touch the plate, not the metal under it, so we
# join via3 and via4 only to the metal outside capm and capm2, as the kit's LVS does.
JOINS = [("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
         ("met2", "via2"), ("via2", "met3"), ("met3", "met3_open"), ("met3_open", "via3"),
         ("capm", "via3"), ("via3", "met4"), ("met4", "met4_open"), ("met4_open", "via4"),
         ("capm2", "via4"), ("via4", "met5")]


def labels(layout, top, net):
    """Each label of the net under top as (metal, cell name, position in dbu)."""
    found = []
    for metal, (layer, datatype) in LABEL.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = db.RecursiveShapeIterator(layout, top, index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == net:
                found.append((metal, shapes.cell().name, shapes.trans() * db.Point(shape.text_pos)))
            shapes.next()
    return found


def pieces(layout, top, found):
    """Groups the labels by the metal net under them. A label with no metal under it
    makes a piece of its own, under a negative key."""
    regions = {}
    for name, (layer, datatype) in CONDUCTOR.items():
        regions[name] = db.Region(db.RecursiveShapeIterator(layout, top, layout.layer(layer, datatype)))
    regions["met3_open"] = regions["met3"] - regions["capm"]
    regions["met4_open"] = regions["met4"] - regions["capm2"]

    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    for name, region in regions.items():
        extractor.register(region, name)
        extractor.connect(region)
    for lower, upper in JOINS:
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()

    # probe_net also answers from a connected layer when the one asked for has no
    # shape at the point, so we look for the label's own metal first
    groups = defaultdict(list)
    for index, (metal, cell, point) in enumerate(found):
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        probed = None
        if not regions[metal].interacting(spot).is_empty():
            probed = extractor.probe_net(regions[metal], point)
        key = probed.cluster_id if probed is not None else -1 - index
        groups[key].append((metal, cell, point))
    return groups


def check(path, cell, net):
    """Prints the pieces of the net and returns the closing line and whether it passed."""
    if not Path(path).is_file():
        return f"no layout at {path}", False
    layout = db.Layout()
    layout.read(str(path))
    if cell is None:
        if len(layout.top_cells()) != 1:
            return f"{path} has {len(layout.top_cells())} top cells, name one with --cell", False
        cell = layout.top_cell().name
    if not layout.has_cell(cell):
        return f"no cell {cell} in {path}", False
    top = layout.cell(cell)

    found = labels(layout, top, net)
    groups = pieces(layout, top, found) if found else {}

    dbu = layout.dbu
    for number, (key, group) in enumerate(groups.items(), 1):
        where = ", ".join(f"{owner} {metal} ({point.x * dbu:.3f}, {point.y * dbu:.3f})"
                          for metal, owner, point in group)
        bare = ", no metal under the label" if key < 0 else ""
        print(f"{net} piece {number}: {where}{bare}")
    if not any(owner == cell for _, owner, _ in found):
        return f"{cell} has no {net} label of its own", False
    if any(key < 0 for key in groups):
        return f"a {net} label in {cell} has no metal under it", False
    if len(groups) > 1:
        return f"{net} is {len(groups)} pieces over metal in {cell}", False
    count = f"{len(found)} label" + ("s" if len(found) > 1 else "")
    return f"{net} is one net over metal in {cell}, {count}", True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--net", default="VSS")
    args = parser.parse_args()
    try:
        message, passed = check(args.gds, args.cell, args.net)
    except Exception as error:
        message, passed = f"{type(error).__name__}: {error}", False
    print(f"vss_continuity: {'pass' if passed else 'fail'}, {message}")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
