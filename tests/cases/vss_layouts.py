"""Small layouts for the VSS continuity check, written as OUT/CASE.gds."""

import sys
from pathlib import Path

import klayout.db as db

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "psdm": (94, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16)}
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))


def cut(cell, layer, x, y):
    half = CUT[layer] / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, metal, text, x, y):
    cell.shapes(cell.layout().layer(*PIN[metal])).insert(db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
    cell.shapes(cell.layout().layer(*LABEL[metal])).insert(db.DText(text, x, y))


def block(layout, name):
    """A met1 VSS rail over a substrate tap it is contacted to."""
    cell = layout.create_cell(name)
    for layer in ("tap", "li", "met1"):
        box(cell, layer, 0, 0, 10, 1)
    box(cell, "psdm", -0.2, -0.2, 10.2, 1.2)
    cut(cell, "licon", 5, 0.5)
    cut(cell, "mcon", 5, 0.5)
    label(cell, "met1", "VSS", 1, 0.5)
    return cell


def strap(top, x, via=True):
    """Met2 strap from the ring bar down to a block rail at x."""
    box(top, "met2", x - 0.5, 0, x + 0.5, 5)
    if via:
        cut(top, "via1", x, 0.5)


def draw(case):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ridcav")
    left = block(layout, "left_block")
    right = left if case == "repeated_apart" else block(layout, "right_block")
    top.insert(db.DCellInstArray(left.cell_index(), db.DTrans(db.DVector(0, 0))))
    top.insert(db.DCellInstArray(right.cell_index(), db.DTrans(db.DVector(20, 0))))

    # tap and diffusion bar under both rails, and the top's label on the left rail
    if case == "tap_only":
        box(top, "tap", 0, 0.2, 30, 0.8)
        box(top, "diff", 0, 0.2, 30, 0.8)
        label(top, "met1", "VSS", 2, 0.5)
        return layout

    box(top, "met2", 0, 4, 30, 6)
    if case == "bare_top_label":
        label(top, "met2", "VSS", 15, 8)
    elif case != "no_top_label":
        label(top, "met2", "VSS", 15, 5)
    strap(top, 4.5)

    if case in ("through_mim", "through_via3"):
        # the right rail reaches the bar only by a plate under capm and a lead on met4
        cut(top, "via1", 24.5, 0.5)
        box(top, "met2", 24, 0, 25, 1)
        cut(top, "via2", 24.5, 0.5)
        box(top, "met3", 23, 0, 27, 3.6)
        if case == "through_mim":
            box(top, "capm", 23.5, 1.2, 26.5, 3.4)
        cut(top, "via3", 25, 2.3)
        box(top, "met4", 24.5, 1.8, 25.5, 6)
        cut(top, "via3", 25, 5.5)
        box(top, "met3", 24.5, 5, 25.5, 6)
        cut(top, "via2", 25, 5.5)
    elif case not in ("strap_missing", "repeated_apart"):
        strap(top, 24.5, via=case != "via_missing")
    return layout


CASES = ["joined", "via_missing", "strap_missing", "tap_only", "no_top_label",
         "bare_top_label", "through_mim", "through_via3", "repeated_apart"]

if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        draw(name).write(str(out / f"{name}.gds"))
