"""Drawing calls shared by the Ridcav block layouts."""

import argparse
import os
import subprocess
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

import klayout.db as db

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"

# GDS layer and datatype
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut size, lower and upper metal pads (square, um)
CUT = {
    "mcon": ("li", "met1", 0.17, 0.17, 0.29),
    "via1": ("met1", "met2", 0.15, 0.32, 0.32),
    "via2": ("met2", "met3", 0.20, 0.37, 0.37),
    "via3": ("met3", "met4", 0.20, 0.38, 0.38),
    "via4": ("met4", "met5", 0.80, 1.18, 1.60),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

# magic places a generated device at box X Y, in hundredths of a micron
DEVICE_PITCH = 1000.0

GRID = 0.005


class Box(namedtuple("Box", "left bottom right top")):
    """A rectangle in um."""

    @property
    def x(self):
        return (self.left + self.right) / 2

    @property
    def y(self):
        return (self.bottom + self.top) / 2

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom


def um(value):
    return int(round(value * 1000))


def snap(value, grid=GRID):
    """Nearest point of a grid, by default the 5 nm manufacturing grid."""
    return round(value / grid) * grid


def generate(layout, devices, workdir):
    """Runs the kit's Magic device generators, one instance of each entry in devices
    ({name: (generator, {parameter: value})}), and returns {name: device cell}."""
    names = list(devices)
    workdir.mkdir(parents=True, exist_ok=True)
    lines = ["load gen_devices -force"]
    for index, name in enumerate(names):
        generator, params = devices[name]
        x = int(index * DEVICE_PITCH * 100)
        args = " ".join(f"{key} {value}" for key, value in params.items())
        lines.append(f"box {x} 0 {x} 0")
        lines.append(f"magic::gencell sky130::sky130_fd_pr__{generator} {name} {args}")
    lines += ["gds write gen_devices.gds", "quit -noprompt"]
    (workdir / "gen.tcl").write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "gen.tcl"],
        cwd=workdir, capture_output=True, text=True)
    (workdir / "gen.log").write_text(result.stdout + result.stderr)
    gds = workdir / "gen_devices.gds"
    if result.returncode != 0 or not gds.exists():
        raise RuntimeError(f"magic failed, see {workdir / 'gen.log'}")

    layout.read(str(gds))
    top = layout.cell("gen_devices")
    found = {}
    for inst in top.each_inst():
        index = int(round(inst.trans.disp.x * layout.dbu / DEVICE_PITCH))
        if not 0 <= index < len(names) or names[index] in found:
            raise RuntimeError(f"device at {inst.trans.disp} matches no entry")
        found[names[index]] = layout.cell(inst.cell_index)
    if len(found) != len(names):
        missing = sorted(set(names) - set(found))
        raise RuntimeError(f"magic made no device for {missing}")
    layout.delete_cell(top.cell_index())
    return found


class Sheet:
    """One top cell and the drawing calls on it, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYER[name])

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.cell.shapes(self.layer(layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def wire(self, layer, points, width):
        """Manhattan wire through points, ends extended by half its width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"wire segment {(x1, y1)} to {(x2, y2)} is not Manhattan")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    def cut(self, kind, x, y):
        x, y = snap(x), snap(y)
        lower, upper, size, lower_pad, upper_pad = CUT[kind]
        self.box(kind, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.box(lower, x - lower_pad / 2, y - lower_pad / 2, x + lower_pad / 2, y + lower_pad / 2)
        self.box(upper, x - upper_pad / 2, y - upper_pad / 2, x + upper_pad / 2, y + upper_pad / 2)

    def via(self, x, y, lower, upper):
        """Via stack at (x, y) from metal lower up to metal upper."""
        for level in STACK[STACK.index(lower):STACK.index(upper)]:
            self.cut(CUT_ABOVE[level], x, y)

    def label(self, layer, text, x, y, size=0.3):
        """Port: a pin shape and its text, on a metal that already runs there."""
        half = size / 2
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(
            db.Box(um(x - half), um(y - half), um(x + half), um(y + half)))
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(
            db.Text(text, db.Trans(um(x), um(y))))

    def place(self, device, x, y, rotation=0, mirror=False):
        """Device cell at (x, y), rotated by a multiple of 90 degrees."""
        trans = db.Trans(rotation // 90, mirror, um(x), um(y))
        return self.cell.insert(db.CellInstArray(device.cell_index(), trans))

    def shapes(self, inst, layer):
        """Boxes of a layer in a placed device, in this cell's coordinates."""
        dbu = self.layout.dbu
        boxes = []
        for shape in inst.cell.shapes(self.layer(layer)).each():
            box = shape.bbox().transformed(inst.trans)
            boxes.append(Box(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
        return boxes


def terminals(sheet, inst):
    """Source and drain strips, gate pads and the upright guard ring sides of a placed
    MOS, each left to right. Strips are the upright metal1 over the diffusion."""
    diff = sheet.shapes(inst, "diff")[0]
    strips, pads = [], []
    for box in sheet.shapes(inst, "met1"):
        if box.height > box.width:
            if diff.left < box.x < diff.right:
                strips.append(box)
        else:
            pads.append(box)
    sides = [box for box in sheet.shapes(inst, "tap") if box.height > box.width]
    return sorted(strips), sorted(pads), sorted(sides)


def tap_ring(sheet, inner, width, implant, pitch=0.5, end=0.17, side=0.17):
    """Tap ring of the given width around the box inner, contacted up to metal1.
    The contacts run along the centre line, from end inside the outer corners on the
    horizontal sides and from side inside the inner corners on the upright ones."""
    x1, y1, x2, y2 = inner
    w = width
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for left, bottom, right, top in sides:
        for layer in ("tap", "li", "met1"):
            sheet.box(layer, left, bottom, right, top)
        sheet.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)

    def row(start, stop):
        count = int((stop - start) / pitch) + 1
        first = snap((start + stop - (count - 1) * pitch) / 2)
        return [snap(first + index * pitch) for index in range(count)]

    points = []
    for y in (y1 - w / 2, y2 + w / 2):
        points += [(x, y) for x in row(x1 - w + end, x2 + w - end)]
    for x in (x1 - w / 2, x2 + w / 2):
        points += [(x, y) for y in row(y1 + side, y2 - side)]
    for x, y in points:
        for cut in ("licon", "mcon"):
            sheet.box(cut, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


# MIM capacitor
MIM_SURROUND = 0.2    # metal3 beyond CAPM, as the kit's generator draws it
MIM_INSET = 0.2       # CAPM edge to the contact cuts, 0.14 at least
MIM_ENCLOSURE = 0.08  # metal4 beyond the contact cuts
MIM_SIDES = ("top", "bottom", "left", "right")


def mim_cell(layout, w, l, side, cuts):
    """A cap_mim_m3_1 of w (along x) by l um centred on its origin, drawn once a
    layout. Metal4 covers only a row of via3 cuts along one edge and runs from there
    out to the edge of the bottom plate."""
    if side not in MIM_SIDES:
        raise ValueError(f"MIM contact side {side!r} is none of {MIM_SIDES}")
    name = f"mim_{w:g}x{l:g}_{side}_{cuts}".replace(".", "p")
    if layout.has_cell(name):
        return layout.cell(name)
    sheet = Sheet(layout, name)
    half_w, half_l = w / 2, l / 2
    sheet.box("capm", -half_w, -half_l, half_w, half_l)
    sheet.box("met3", -half_w - MIM_SURROUND, -half_l - MIM_SURROUND,
              half_w + MIM_SURROUND, half_l + MIM_SURROUND)

    # cut row and lead drawn for the top edge, then turned to the side asked for
    size, pitch = CUT["via3"][2], 0.4
    span = (cuts - 1) * pitch + size
    along = half_w if side in ("top", "bottom") else half_l
    across = half_l if side in ("top", "bottom") else half_w
    if span + 2 * MIM_INSET > 2 * along:
        raise ValueError(f"{cuts} via3 cuts do not fit along a {2 * along:g} um MIM edge")
    turn = {"top": 0, "left": 1, "bottom": 2, "right": 3}[side]
    rotation = db.DCplxTrans(1.0, 90.0 * turn, False, 0.0, 0.0)
    outer = across - MIM_INSET
    boxes = [("via3", -span / 2 + k * pitch, outer - size, -span / 2 + k * pitch + size, outer)
             for k in range(cuts)]
    boxes.append(("met4", -span / 2 - MIM_ENCLOSURE, outer - size - MIM_ENCLOSURE,
                  span / 2 + MIM_ENCLOSURE, across + MIM_SURROUND))
    for layer, x1, y1, x2, y2 in boxes:
        box = db.DBox(x1, y1, x2, y2).transformed(rotation)
        sheet.box(layer, box.left, box.bottom, box.right, box.top)
    return sheet.cell


def mim(sheet, w, l, x, y, side="top", cuts=2):
    """Places a cap_mim_m3_1 of w by l um centred at (x, y), its top plate contacted
    on the given side. Returns the instance, the bottom plate (metal3) and the top
    plate's lead (metal4), whose outer end lies on the bottom plate's edge."""
    cell = mim_cell(sheet.layout, w, l, side, cuts)
    inst = sheet.place(cell, x, y)
    bottom = max(sheet.shapes(inst, "met3"), key=lambda box: box.width * box.height)
    lead = sheet.shapes(inst, "met4")[0]
    return inst, bottom, lead


def build(draw):
    """Command line of a block script: draws the block and writes OUT/CELL.gds."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        with tempfile.TemporaryDirectory() as scratch:
            sheet = draw(layout, Path(scratch))
    except (RuntimeError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        sys.exit(1)
    path = out / f"{sheet.cell.name}.gds"
    layout.write(str(path))
    print(f"wrote {path}")
