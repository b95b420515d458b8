"""Ridcav macro: the five drawn blocks, their wiring, the supply ring and the pins."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ridcav_layout import LABEL, PIN, Sheet, snap

# outline and ring (um)
# VSS runs on metal4 and VDD on metal5 over it, so both rings meet the outline and
# every signal pin passes under them on metal2 or metal3.
WIDTH = 287.0
HEIGHT = 157.0
RING = 3.0

# block origins (um) and orientation; the op-amp is mirrored so that its inputs and
# output face the channel beside SNS
BLOCKS = {
    "ridcav_bias": (21.75, 60.81, False),
    "ridcav_comparator": (83.2, 14.0, False),
    "ridcav_opamp": (176.0, 12.0, True),
    "ridcav_switches": (15.25, 105.9, False),
    "ridcav_trim_array": (188.05, 100.0, False),
}

# supply stacks: VSS under its ring, VDD just inside it
VSS_STACK = 1.5
VDD_STACK = 4.0

# channel between the switch block and the trim array, west to east
# SNS runs beside the op-amp, so that VOUT lies between it and EXC; EXC beside SNS
# coupled 1.2 fF into it, which adds to the sensor.
X_SNS = 177.3
X_VOUT = 179.2
X_EXC = 181.0
X_VR1 = 183.0
X_VR2 = 184.2

# west margin
X_CLK = 5.4
X_TRIM = 6.6

# gap between the comparator and the op-amp
X_GAP_VR1 = 108.0
X_GAP_VOUT = 109.5
X_GAP_VBN = 108.5
X_GAP_VBP = 110.0
X_AMP_VDD = 110.5

# tracks: south gap, above the comparator, north channel (metal2 unless noted)
Y_SOUTH_VR1 = 6.5
Y_SOUTH_VOUT = 8.5          # metal3
Y_SNS_DROP = 4.5
Y_VBP = 85.0
Y_VBN = 86.5
NORTH_TRACKS = ["VR2", "VR1", "PH2", "PH1B", "PH1", "PH2B", "TRIM"]
Y_NORTH = 147.3
NORTH_PITCH = 0.9

SIGNAL = 0.4
VOUT_WIDTH = 1.0
SNS_WIDTH = 1.0
STRAP = 0.4
STRAP5 = 1.6
MET3_PAD = 0.5


class Block:
    """A block's GDS copied under the top cell and placed; its labels in top units."""

    def __init__(self, sheet, name, gds, x, y, mirrored):
        source = db.Layout()
        source.read(str(gds))
        top = source.cell(name)
        if top is None:
            raise RuntimeError(f"{gds} has no cell {name}")

        # child cells take the block's name, since every block has its own generated devices
        for cell in source.each_cell():
            if cell.cell_index() != top.cell_index():
                cell.name = f"{name}__{cell.name}"
        cell = sheet.layout.create_cell(name)
        cell.copy_tree(top)
        self.trans = db.DTrans(2 if mirrored else 0, mirrored, x, y)
        sheet.cell.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = cell.dbbox().transformed(self.trans)

        self.pins = {}
        for layer, (number, datatype) in LABEL.items():
            index = source.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    point = self.trans * db.DPoint(shape.text.x * source.dbu, shape.text.y * source.dbu)
                    self.pins[shape.text.string] = (snap(point.x), snap(point.y), layer)

    def pin(self, name):
        if name not in self.pins:
            raise RuntimeError(f"block has no label {name}")
        return self.pins[name]


def draw(layout, gds):
    sheet = Sheet(layout, "ridcav")

    def stack(x, y, lower, upper):
        """Via stack whose metal3 landing, when it only passes through, meets the
        metal3 minimum area."""
        sheet.via(x, y, lower, upper)
        levels = ["met1", "met2", "met3", "met4", "met5"]
        if levels.index(lower) < 2 < levels.index(upper):
            sheet.box("met3", x - MET3_PAD / 2, y - MET3_PAD / 2, x + MET3_PAD / 2, y + MET3_PAD / 2)

    blocks = {name: Block(sheet, name, gds / f"{name}.gds", *place) for name, place in BLOCKS.items()}
    bias, comparator, opamp, switches, trim = (blocks[name] for name in BLOCKS)
    nets = {}

    def wire(layer, points, width=SIGNAL, net=None):
        sheet.wire(layer, points, width)
        if net and net not in nets:
            nets[net] = (layer, *points[0])

    def pin(net, layer, x, y, side, width=SIGNAL):
        """Boundary pin: the wire's last micron at the outline."""
        half = width / 2
        if side in ("south", "north"):
            y0 = 0.0 if side == "south" else HEIGHT - 1.0
            box = (x - half, y0, x + half, y0 + 1.0)
        else:
            x0 = 0.0 if side == "west" else WIDTH - 1.0
            box = (x0, y - half, x0 + 1.0, y + half)
        sheet.cell.shapes(layout.layer(*PIN[layer])).insert(db.DBox(*box))
        sheet.cell.shapes(layout.layer(*LABEL[layer])).insert(
            db.DText(net, db.DTrans((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)))

    # supply ring
    for layer, net in (("met4", "VSS"), ("met5", "VDD")):
        sides = [(0, 0, WIDTH, RING), (0, HEIGHT - RING, WIDTH, HEIGHT),
                 (0, 0, RING, HEIGHT), (WIDTH - RING, 0, WIDTH, HEIGHT)]
        # a label on each side, so that the abstract's pin is the whole ring
        for box in sides:
            sheet.box(layer, *box)
            sheet.cell.shapes(layout.layer(*PIN[layer])).insert(db.DBox(*box))
            middle = db.DBox(*box).center()
            sheet.cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(net, db.DTrans(middle.x, middle.y)))
        nets[net] = (layer, RING / 2, HEIGHT / 2)

    def vss_strap(points):
        """VSS from under its ring along metal1 to a block's rail."""
        x, y = points[0]
        stack(x, y, "met1", "met4")
        wire("met1", points, STRAP)

    def vdd_strap(points, ring_side="west"):
        """VDD from its ring on metal5 to a stack just inside it, then metal1 to a rail."""
        x, y = points[0]
        half = STRAP5 / 2
        edge = {"west": (half, y), "east": (WIDTH - half, y), "south": (x, half)}[ring_side]
        wire("met5", [edge, (x, y)], STRAP5)
        stack(x, y, "met1", "met5")
        wire("met1", points, STRAP)

    # switch block
    x, y, _ = switches.pin("VSS")
    vss_strap([(VSS_STACK, y - 10.0), (x + 1.0, y - 10.0)])
    x, y, _ = switches.pin("VDD")
    vdd_strap([(VDD_STACK, y), (x + 0.5, y)])

    # comparator
    x, y, _ = comparator.pin("VSS")
    vss_strap([(VSS_STACK, y), (x + 0.5, y)])
    x, y, _ = comparator.pin("VDD")
    vdd_strap([(VDD_STACK, y), (x + 0.5, y)])

    # bias, on the west sides of its two guard rings
    left = bias.box.left
    vss_strap([(VSS_STACK, bias.box.bottom + 9.8), (left + 0.8, bias.box.bottom + 9.8)])
    vdd_strap([(VDD_STACK, bias.box.bottom + 20.0), (left + 2.3, bias.box.bottom + 20.0)])

    # trim array, from the east ring
    rail_end = trim.box.right - 1.05
    y = trim.pin("VSS")[1]
    vss_strap([(WIDTH - VSS_STACK, y), (rail_end, y)])
    y = trim.pin("VDD")[1]
    vdd_strap([(WIDTH - VDD_STACK, y), (rail_end, y)], "east")

    # op-amp: VSS from the south ring, VDD through the gap beside the comparator
    x_amp = (opamp.box.left + opamp.box.right) / 2
    vss_strap([(x_amp, VSS_STACK), (x_amp, opamp.box.bottom + 0.8)])
    top = opamp.box.top
    wire("met5", [(X_AMP_VDD, STRAP5 / 2), (X_AMP_VDD, top + 2.0), (opamp.box.left + 2.0, top + 2.0)], STRAP5)
    stack(opamp.box.left + 2.0, top + 2.0, "met1", "met5")
    wire("met1", [(opamp.box.left + 2.0, top + 2.0), (opamp.box.left + 2.0, top - 0.6)], STRAP)

    # SNS: a short bridge from the switch block to the array's spine, down the channel
    # to the op-amp's inverting input and on to its pin
    x_sns, y_sns, _ = switches.pin("SNS")
    wire("met4", [(x_sns - 0.5, y_sns), (trim.box.left + 0.5, y_sns)], SNS_WIDTH, "SNS")
    wire("met4", [(X_SNS, y_sns), (X_SNS, Y_SNS_DROP)], SNS_WIDTH)
    x, y, _ = opamp.pin("INN")
    stack(X_SNS, y, "met2", "met4")
    wire("met2", [(X_SNS, y), (x - 0.1, y)])
    stack(X_SNS, Y_SNS_DROP, "met3", "met4")
    wire("met3", [(X_SNS, Y_SNS_DROP), (X_SNS, SIGNAL / 2)])
    pin("SNS", "met3", X_SNS, 0.0, "south")

    # VOUT: down the channel to the op-amp output, along the south gap to the
    # comparator's input
    x, y_vout, _ = switches.pin("VOUT")
    wire("met2", [(x - 0.5, y_vout), (X_VOUT, y_vout)], 0.32, "VOUT")
    stack(X_VOUT, y_vout, "met2", "met3")
    wire("met3", [(X_VOUT, y_vout), (X_VOUT, VOUT_WIDTH / 2)], VOUT_WIDTH)
    x, y, _ = opamp.pin("OUT")
    wire("met3", [(X_VOUT, y), (x - 0.5, y)], VOUT_WIDTH)
    wire("met3", [(X_VOUT, Y_SOUTH_VOUT), (X_GAP_VOUT, Y_SOUTH_VOUT)], VOUT_WIDTH)
    x, y, _ = comparator.pin("INP")
    wire("met3", [(X_GAP_VOUT, Y_SOUTH_VOUT), (X_GAP_VOUT, y)], VOUT_WIDTH)
    stack(X_GAP_VOUT, y, "met2", "met3")
    wire("met2", [(X_GAP_VOUT, y), (x - 0.3, y)])
    pin("VOUT", "met3", X_VOUT, 0.0, "south", VOUT_WIDTH)

    # EXC straight down the channel
    x, y, _ = switches.pin("EXC")
    wire("met2", [(x - 0.5, y), (X_EXC, y)], 0.32, "EXC")
    stack(X_EXC, y, "met2", "met3")
    wire("met3", [(X_EXC, y), (X_EXC, SIGNAL / 2)])
    pin("EXC", "met3", X_EXC, 0.0, "south")

    # north channel tracks
    y_track = {net: Y_NORTH + index * NORTH_PITCH for index, net in enumerate(NORTH_TRACKS)}

    def track(net, x, y_from):
        """A metal3 riser from a block's pin at (x, y_from) up to the net's track."""
        wire("met3", [(x, y_from), (x, y_track[net])], net=net)
        stack(x, y_track[net], "met2", "met3")

    # VR1 and VR2: risers from inside the switch block, the channel, the array's
    # west side and the pins north of the channel
    x, y, _ = switches.pin("VR2")
    track("VR2", x + 0.08, y + 35.0)
    x, y, _ = switches.pin("VR1")
    stack(x + 0.78, y, "met2", "met3")
    track("VR1", x + 0.78, y)
    for net, x_channel, x_switch in (("VR2", X_VR2, switches.pin("VR2")[0] + 0.08),
                                     ("VR1", X_VR1, switches.pin("VR1")[0] + 0.78)):
        wire("met2", [(x_switch, y_track[net]), (x_channel, y_track[net])])
        stack(x_channel, y_track[net], "met2", "met3")
        x, y, _ = trim.pin(net)
        bottom = y if net == "VR2" else Y_SOUTH_VR1
        wire("met3", [(x_channel, HEIGHT - SIGNAL / 2), (x_channel, bottom)])
        stack(x_channel, y, "met2", "met3")
        wire("met2", [(x_channel, y), (x + 0.6, y)], 0.32)
        pin(net, "met3", x_channel, HEIGHT, "north")

    # VR1 to the op-amp's and comparator's other inputs
    x, y, _ = opamp.pin("INP")
    stack(X_VR1, y, "met2", "met3")
    wire("met2", [(X_VR1, y), (x - 0.1, y)])
    stack(X_VR1, Y_SOUTH_VR1, "met2", "met3")
    wire("met2", [(X_VR1, Y_SOUTH_VR1), (X_GAP_VR1, Y_SOUTH_VR1)])
    stack(X_GAP_VR1, Y_SOUTH_VR1, "met2", "met3")
    x, y, _ = comparator.pin("INN")
    wire("met3", [(X_GAP_VR1, Y_SOUTH_VR1), (X_GAP_VR1, y)])
    stack(X_GAP_VR1, y, "met2", "met3")
    wire("met2", [(X_GAP_VR1, y), (x - 0.3, y)])

    # phases from the switch block's north edge to the array's
    for net in ("PH1", "PH1B", "PH2", "PH2B"):
        x_from, y_from, _ = switches.pin(net)
        x_to, y_to, _ = trim.pin(net)
        track(net, x_from, y_from)
        track(net, x_to, y_to)
        wire("met2", [(x_from, y_track[net]), (x_to, y_track[net])])

    # trim code and enable, north pins straight above the array
    for net in ("CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "CODE5", "TRIM"):
        x, y, _ = trim.pin(net)
        wire("met3", [(x, y), (x, HEIGHT - SIGNAL / 2)], net=net)
        pin(net, "met3", x, HEIGHT, "north")

    # TRIM along the north channel and the west margin to the comparator's enable
    x, _, _ = trim.pin("TRIM")
    stack(x, y_track["TRIM"], "met2", "met3")
    wire("met2", [(x, y_track["TRIM"]), (X_TRIM, y_track["TRIM"])])
    stack(X_TRIM, y_track["TRIM"], "met2", "met3")
    x, y, _ = comparator.pin("EN")
    wire("met3", [(X_TRIM, y_track["TRIM"]), (X_TRIM, y)])
    stack(X_TRIM, y, "met2", "met3")
    wire("met2", [(X_TRIM, y), (x + 0.3, y)])

    # CLK from the west pin to the switch block and down to the comparator
    x, y_clk, _ = switches.pin("CLK")
    wire("met2", [(0.16, y_clk), (x + 0.5, y_clk)], 0.32, "CLK")
    stack(X_CLK, y_clk, "met2", "met3")
    x, y, _ = comparator.pin("CLK")
    wire("met3", [(X_CLK, y_clk), (X_CLK, y)])
    stack(X_CLK, y, "met2", "met3")
    wire("met2", [(X_CLK, y), (x + 0.3, y)], 0.32)
    pin("CLK", "met2", 0.0, y_clk, "west", 0.32)

    # CMP straight down from the comparator's output
    x, y, _ = comparator.pin("OUT")
    stack(x, y, "met2", "met3")
    wire("met3", [(x, y), (x, SIGNAL / 2)], net="CMP")
    pin("CMP", "met3", x, 0.0, "south")

    # bias lines: risers from inside the bias, the comparator's tail gate on the
    # way, then above the comparator to the op-amp's west side
    x, y, _ = bias.pin("VBP")
    x_vbp, y_vbp = x + 0.0, y + 1.8
    stack(x_vbp, y_vbp, "met1", "met3")
    x, y, _ = comparator.pin("VBP")
    wire("met3", [(x_vbp, y), (x_vbp, Y_VBP)], net="VBP")
    stack(x_vbp, y, "met2", "met3")
    wire("met2", [(x_vbp, y), (x + 0.9, y)])
    stack(x_vbp, Y_VBP, "met2", "met3")
    wire("met2", [(x_vbp, Y_VBP), (X_GAP_VBP, Y_VBP)])
    stack(X_GAP_VBP, Y_VBP, "met2", "met3")
    x, y, _ = opamp.pin("VBP")
    wire("met3", [(X_GAP_VBP, Y_VBP), (X_GAP_VBP, y)])
    stack(X_GAP_VBP, y, "met2", "met3")
    wire("met2", [(X_GAP_VBP, y), (x + 0.3, y)])

    x, y, _ = bias.pin("VBN")
    x_vbn, y_vbn = x + 11.0, y
    stack(x_vbn, y_vbn, "met1", "met3")
    wire("met3", [(x_vbn, y_vbn), (x_vbn, Y_VBN)], net="VBN")
    stack(x_vbn, Y_VBN, "met2", "met3")
    wire("met2", [(x_vbn, Y_VBN), (X_GAP_VBN, Y_VBN)])
    stack(X_GAP_VBN, Y_VBN, "met2", "met3")
    x, y, _ = opamp.pin("VBN")
    wire("met3", [(X_GAP_VBN, Y_VBN), (X_GAP_VBN, y)])
    stack(X_GAP_VBN, y, "met2", "met3")
    wire("met2", [(X_GAP_VBN, y), (x + 0.3, y)])

    return sheet, nets


def wiring_view(layout, sheet, nets):
    """The top cell's own shapes without the blocks, each net labelled on one of its
    wires, for the extraction of the wiring between the blocks."""
    view = db.Layout()
    view.dbu = layout.dbu
    cell = view.create_cell("ridcav_wiring")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16):
            continue
        target = view.layer(info)
        for shape in sheet.cell.shapes(index).each():
            cell.shapes(target).insert(shape)
    for net, (layer, x, y) in nets.items():
        cell.shapes(view.layer(*LABEL[layer])).insert(db.DText(net, db.DTrans(x, y)))
    return view


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out)
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        sheet, nets = draw(layout, out)
    except (RuntimeError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        sys.exit(1)
    path = out / "ridcav.gds"
    layout.write(str(path))
    wiring_view(layout, sheet, nets).write(str(out / "ridcav_wiring.gds"))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
