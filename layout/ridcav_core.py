#!/usr/bin/env python3
"""Ridcav core layout: ridcav_bias, ridcav_opamp and ridcav_switches, each its own top cell."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"

# GDS layer and datatype
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size, lower and upper metal pads (square, um)
CUT = {
    "mcon": ("li", "met1", 0.17, 0.17, 0.29),
    "via1": ("met1", "met2", 0.15, 0.32, 0.32),
    "via2": ("met2", "met3", 0.20, 0.37, 0.37),
    "via3": ("met3", "met4", 0.20, 0.38, 0.38),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

# magic places a generated device at box X Y, in hundredths of a micron
DEVICE_PITCH = 1000.0


GRID = 0.005


def um(value):
    return int(round(value * 1000))


def snap(value):
    """Nearest point of the 5 nm manufacturing grid."""
    return round(value / GRID) * GRID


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
        """Boxes (um) of a layer in a placed device, in this cell's coordinates."""
        dbu = self.layout.dbu
        boxes = []
        for shape in inst.cell.shapes(self.layer(layer)).each():
            box = shape.bbox().transformed(inst.trans)
            boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
        return boxes


# bias

# A generated cell is placed several times. The xm1 cell also serves as xm5 and
# as the NMOS dummies, the xm2 cell holds two of the four xm2 fingers, and xm34
# holds both PMOS mirror devices in one diffusion (VBN, VDD, mirror, VDD, VBN).
DEVICES_BIAS = {
    "xm1": ("nfet_01v8", {"w": 4, "l": 2, "nf": 1, "guard": 0, "botc": 0}),
    "xm2": ("nfet_01v8", {"w": 4, "l": 2, "nf": 2, "guard": 0, "botc": 0}),
    "xm34": ("pfet_01v8", {"w": 8, "l": 2, "nf": 4, "guard": 0, "topc": 0}),
    "pdummy": ("pfet_01v8", {"w": 8, "l": 2, "nf": 1, "guard": 0, "topc": 0}),
    "xm6": ("pfet_01v8", {"w": 2, "l": 0.5, "nf": 2, "guard": 0, "topc": 0}),
    "xm7": ("nfet_01v8_lvt", {"w": 1, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
    "xm8": ("nfet_01v8", {"w": 0.42, "l": 8, "nf": 1}),
    "xm9": ("pfet_01v8_lvt", {"w": 0.42, "l": 1, "nf": 1, "guard": 0, "topc": 0}),
    "xr1": ("res_high_po_0p35", {"l": 9}),
}

# half widths of the generated diffusions
BIAS_N1 = 1.29      # nfet 4/2, one finger
BIAS_N2 = 2.435     # nfet 4/2, two fingers
BIAS_P1 = 1.29      # pfet 8/2, one finger
BIAS_P4 = 4.725     # pfet 8/2, four fingers
BIAS_N7 = 0.79      # xm7
BIAS_P6 = 0.935     # xm6
BIAS_P9 = 0.79      # xm9
BIAS_M8 = 4.925     # xm8 with its guard ring, half length
BIAS_R1 = 7.355     # xr1 with its guard ring, half length

BIAS_GAP = 0.4      # diffusion gap between islands of a row
BIAS_MARGIN = 0.6   # diffusion to inner edge of a guard ring
BIAS_RING = 0.41    # guard ring width
BIAS_CUT = 0.4      # contact pitch along a guard ring
BIAS_TRACK = 0.3    # met2 and met3 wire width


def bias_grid(value):
    # snap to the 5 nm manufacturing grid
    return round(value / 0.005) * 0.005


def bias_terminals(sheet, inst):
    """Source and drain strips (x centre, bottom, top) left to right, and gate pads
    (x centre, y centre, left, right), of a placed MOS."""
    strips, gates = [], []
    for x1, y1, x2, y2 in sheet.shapes(inst, "met1"):
        if y2 - y1 > x2 - x1:
            strips.append(((x1 + x2) / 2, y1, y2))
        else:
            gates.append(((x1 + x2) / 2, (y1 + y2) / 2, x1, x2))
    return sorted(strips), sorted(gates)


def bias_ring(sheet, x1, y1, x2, y2, implant):
    """Tap ring with its inner edge on (x1, y1, x2, y2), contacted up to met1."""
    w = BIAS_RING
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for left, bottom, right, top in sides:
        sheet.box("tap", left, bottom, right, top)
        sheet.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        sheet.box("li", left, bottom, right, top)
        sheet.box("met1", left, bottom, right, top)

    # contacts along the centre line, clear of the corners on the vertical sides
    def row(start, end):
        count = int((end - start) / BIAS_CUT) + 1
        first = bias_grid((start + end - (count - 1) * BIAS_CUT) / 2)
        return [first + index * BIAS_CUT for index in range(count)]

    points = []
    for y in (y1 - w / 2, y2 + w / 2):
        points += [(x, y) for x in row(x1 - w + 0.2, x2 + w - 0.2)]
    for x in (x1 - w / 2, x2 + w / 2):
        points += [(x, y) for y in row(y1 + 0.3, y2 - 0.3)]
    for x, y in points:
        sheet.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        sheet.cut("mcon", x, y)


def draw_bias(layout, scratch):
    dev = generate(layout, DEVICES_BIAS, scratch)
    s = Sheet(layout, "ridcav_bias")
    terminals = bias_terminals

    # NMOS row: xm7 | D B B A B B A5 D, xm1 (A) at x = 0
    # xm2 (B) sits on both sides of xm1 so a gradient cancels to first order.
    x_bbl = -(BIAS_N1 + BIAS_GAP + BIAS_N2)
    x_bbr = -x_bbl
    x_a5 = x_bbr + BIAS_N2 + BIAS_GAP + BIAS_N1
    x_dr = x_a5 + 2 * BIAS_N1 + BIAS_GAP
    x_dl = x_bbl - BIAS_N2 - BIAS_GAP - BIAS_N1
    x_m7 = x_dl - BIAS_N1 - BIAS_MARGIN - BIAS_N7
    m1 = s.place(dev["xm1"], 0, 0)
    bbl = s.place(dev["xm2"], x_bbl, 0)
    bbr = s.place(dev["xm2"], x_bbr, 0)
    m5 = s.place(dev["xm1"], x_a5, 0)
    dl = s.place(dev["xm1"], x_dl, 0)
    dr = s.place(dev["xm1"], x_dr, 0)
    m7 = s.place(dev["xm7"], x_m7, 0)

    n_bottom, n_top = -2.155, 1.845          # diffusion of the 4 um fingers

    # one nsdm over the row, so the gaps between islands leave no narrow slots
    s.box("nsdm", x_m7 - BIAS_N7 - 0.125, n_bottom - 0.125, x_dr + BIAS_N1 + 0.125, n_top + 0.125)
    # ring clear of the poly ends below and the gate contacts above
    n_ring = (x_m7 - BIAS_N7 - BIAS_MARGIN, n_bottom - 0.545,
              x_dr + BIAS_N1 + BIAS_MARGIN, n_top + 0.955)
    bias_ring(s, *n_ring, "psdm")
    vss_y = n_ring[1] - BIAS_RING / 2

    # PMOS row: xm9 | D A B B A D | xm6 in one n-well, xm3 and xm4 above xm1
    p_floor = n_ring[3] + 2 * BIAS_RING + 0.9     # p-tap to n-well 0.6, well over n-tap 0.3
    y_p = p_floor + 4.83
    x_pdl = -(BIAS_P4 + 0.5 + BIAS_P1)
    x_pdr = -x_pdl
    x_m9 = x_pdl - BIAS_P1 - 0.8 - BIAS_P9
    x_m6 = x_a5 + 1.145                       # over the xm5 drain
    m34 = s.place(dev["xm34"], 0, y_p)
    pdl = s.place(dev["pdummy"], x_pdl, y_p)
    pdr = s.place(dev["pdummy"], x_pdr, y_p)
    m6 = s.place(dev["xm6"], x_m6, y_p - 3.0)
    m9 = s.place(dev["xm9"], x_m9, y_p - 1.65)

    s.box("psdm", x_m9 - BIAS_P9 - 0.125, y_p - 3.945, x_m6 + BIAS_P6 + 0.125, y_p + 4.305)
    p_ring = (x_m9 - BIAS_P9 - BIAS_MARGIN, p_floor,
              x_m6 + BIAS_P6 + BIAS_MARGIN, y_p + 4.18 + BIAS_MARGIN)
    bias_ring(s, *p_ring, "nsdm")
    s.box("nwell", p_ring[0] - BIAS_RING - 0.3, p_ring[1] - BIAS_RING - 0.3,
          p_ring[2] + BIAS_RING + 0.3, p_ring[3] + BIAS_RING + 0.3)
    vdd_y = p_ring[3] + BIAS_RING / 2

    # resistor and xm8 below the NMOS ring
    # The degeneration end of xr1 lies under the inner source of the left xm2 pair.
    y_r = n_ring[1] - BIAS_RING - 0.45 - 0.825
    x_r = 4.5
    r1 = s.place(dev["xr1"], x_r, y_r, 90)
    x_m8 = x_r - BIAS_R1 - 0.4 - BIAS_M8
    y_m8 = n_ring[1] - BIAS_RING - 0.45 - 1.08
    m8 = s.place(dev["xm8"], x_m8, y_m8)
    s.box("psdm", x_m8 - BIAS_M8, y_m8 + 1.08, x_r + BIAS_R1, n_ring[1] - BIAS_RING)

    # NMOS gates: one VBN bar over the active fingers
    gy = terminals(s, m1)[1][0][1]
    s.wire("met1", [(terminals(s, bbl)[1][0][2] + 0.115, gy),
                    (terminals(s, m5)[1][0][3] - 0.115, gy)], 0.23)
    s.label("met1", "VBN", -3.0, gy, 0.2)

    # xm1 diode and sources
    strips = terminals(s, m1)[0]
    s.box("met1", strips[1][0] - 0.115, n_top - 0.1, strips[1][0] + 0.115, gy)
    s.box("met1", strips[0][0] - 0.115, vss_y, strips[0][0] + 0.115, n_top)

    # xm5 source to VSS, drain up to xm6
    strips = terminals(s, m5)[0]
    s.box("met1", strips[0][0] - 0.115, vss_y, strips[0][0] + 0.115, n_top)
    s.cut("via1", strips[1][0], 1.0)
    vbp_x = strips[1][0]

    # NMOS dummies: gate, source and drain on VSS
    for dummy in (dl, dr):
        strips, gates = terminals(s, dummy)
        s.box("met1", strips[0][0] - 0.115, n_top - 0.15, strips[1][0] + 0.115, gy + 0.115)
        for x, _, _ in strips:
            s.box("met1", x - 0.115, vss_y, x + 0.115, n_top)

    # xm2 sources on the degeneration track, drains on the mirror track
    deg_y, mirror_y = -1.2, 0.0
    for pair in (bbl, bbr):
        strips = terminals(s, pair)[0]
        s.cut("via1", strips[0][0], deg_y)
        s.cut("via1", strips[2][0], deg_y)
        s.cut("via1", strips[1][0], mirror_y)
    deg_left = terminals(s, bbl)[0][0][0]
    deg_right = terminals(s, bbr)[0][2][0]
    s.wire("met2", [(deg_left, deg_y), (deg_right, deg_y)], BIAS_TRACK)

    # xm7: source to VSS, drain on the mirror track, gate to start
    strips, gates = terminals(s, m7)
    s.box("met1", strips[0][0] - 0.115, vss_y, strips[0][0] + 0.115, strips[0][1] + 0.2)
    s.cut("via1", strips[1][0], mirror_y)
    s.wire("met2", [(strips[1][0], mirror_y), (terminals(s, bbr)[0][1][0], mirror_y)], BIAS_TRACK)
    start_gate = (gates[0][0], gates[0][1])
    s.via(*start_gate, "met1", "met3")

    # resistor: degeneration straight down from the inner xm2 source
    r_terms = sorted(box for box in s.shapes(r1, "met1"))
    deg_x = terminals(s, bbl)[0][2][0]
    s.cut("via1", deg_x, y_r)
    s.wire("met2", [(deg_x, deg_y), (deg_x, y_r)], BIAS_TRACK)
    vss_r = bias_grid((r_terms[1][0] + r_terms[1][2]) / 2)
    s.wire("met1", [(vss_r, y_r), (vss_r, vss_y)], 0.3)
    s.cut("mcon", vss_r, y_r + 0.74)          # ties the resistor guard ring

    # xm8: source to VSS, gate to VBN, drain to start
    strips, gates = terminals(s, m8)
    source_x = strips[1][0]
    s.box("met1", source_x - 0.115, y_m8 - 0.21, source_x + 0.35, y_m8 + 0.21)
    s.box("met1", source_x + 0.12, y_m8 - 0.21, source_x + 0.35, vss_y)
    s.cut("mcon", source_x + 0.235, y_m8 + 0.995)   # ties the xm8 guard ring
    vbn_x = x_bbl - 1.145                     # mid-gate, clear of the xm2 strips
    top_gate = max(gates, key=lambda gate: gate[1])
    s.via(vbn_x, top_gate[1], "met1", "met3")
    s.via(vbn_x, gy, "met1", "met3")
    s.wire("met3", [(vbn_x, top_gate[1]), (vbn_x, gy)], BIAS_TRACK)
    start_x8 = strips[0][0]
    s.via(start_x8, y_m8, "met1", "met3")

    # PMOS: xm3 on the outer strips (VBN), xm4 drain in the middle (mirror)
    strips, gates = terminals(s, m34)
    pgy = gates[0][1]
    s.wire("met1", [(gates[0][2] + 0.115, pgy), (gates[-1][3] - 0.115, pgy)], 0.23)
    p_bottom, p_top = strips[0][1], strips[0][2]
    s.box("met1", strips[2][0] - 0.115, pgy, strips[2][0] + 0.115, p_bottom + 0.1)
    for x, _, _ in (strips[1], strips[3]):
        s.box("met1", x - 0.115, p_top - 0.1, x + 0.115, vdd_y)
    vbn_track = y_p - 2.0
    s.cut("via1", strips[0][0], vbn_track)
    s.cut("via1", strips[4][0], vbn_track)

    # VBN down to the NMOS gate bar, mirror up from the NMOS mirror track
    # The mirror riser runs over the field between xm1 and xm2, not over the xm1 gate.
    mirror_x = BIAS_N1 + BIAS_GAP / 2
    s.wire("met2", [(strips[4][0], vbn_track), (strips[4][0], gy)], BIAS_TRACK)
    s.cut("via1", strips[4][0], gy)
    s.cut("via1", mirror_x, pgy)
    s.wire("met2", [(mirror_x, mirror_y), (mirror_x, pgy)], BIAS_TRACK)

    # PMOS dummies on VDD
    for dummy in (pdl, pdr):
        strips, gates = terminals(s, dummy)
        s.box("met1", strips[0][0] - 0.115, pgy - 0.115, strips[1][0] + 0.115, p_bottom + 0.15)
        for x, _, _ in strips:
            s.box("met1", x - 0.115, p_top - 0.1, x + 0.115, vdd_y)

    # xm9: gate on the VBN track, source to mirror, drain to start
    strips, gates = terminals(s, m9)
    s.cut("via1", gates[0][0], gates[0][1])
    s.wire("met2", [(gates[0][0], vbn_track), (terminals(s, m34)[0][4][0], vbn_track)], BIAS_TRACK)
    strip_y = (strips[0][1] + strips[0][2]) / 2
    s.cut("via1", strips[0][0], strip_y)
    s.wire("met2", [(strips[0][0], strip_y), (strips[0][0], pgy), (mirror_x, pgy)], BIAS_TRACK)
    s.via(strips[1][0], strip_y, "met1", "met3")
    s.wire("met3", [(start_x8, y_m8), (start_x8, start_gate[1]), start_gate,
                    (start_gate[0], strip_y), (strips[1][0], strip_y)], BIAS_TRACK)

    # xm6: diode on VBP, sources to VDD
    strips, gates = terminals(s, m6)
    bar_y = gates[0][1]
    s.wire("met1", [(gates[0][2] + 0.115, bar_y), (gates[1][3] - 0.115, bar_y)], 0.23)
    s.box("met1", strips[1][0] - 0.115, bar_y, strips[1][0] + 0.115, strips[1][1] + 0.1)
    for x, _, top in (strips[0], strips[2]):
        s.box("met1", x - 0.115, top - 0.1, x + 0.115, vdd_y)
    s.cut("via1", vbp_x, bar_y)
    s.wire("met2", [(vbp_x, 1.0), (vbp_x, bar_y)], BIAS_TRACK)
    s.label("met1", "VBP", strips[1][0], bar_y, 0.2)

    # rails
    s.label("met1", "VSS", 0, vss_y, 0.3)
    s.label("met1", "VDD", 0, vdd_y, 0.3)
    return s


# op-amp

# generated guard ring, contacted by opamp_guard_metal
OPAMP_GUARD = {"guard": 1}

DEVICES_OPAMP = {
    # one row of the input pair: 24 fingers, shared by xm1 and xm2 finger by finger
    "pair_row": ("pfet_01v8_lvt", {"w": 5, "l": 1.5, "nf": 24, "guard": 0, "topc": 0, "botc": 1}),
    "pair_dummy": ("pfet_01v8_lvt", {"w": 5, "l": 1.5, "nf": 1, "guard": 0, "topc": 0, "botc": 1}),
    # xm3 and xm4 on one diffusion
    "mirror_row": ("nfet_01v8_lvt", {"w": 4, "l": 2, "nf": 8, "guard": 0, "topc": 1, "botc": 0}),
    "mirror_dummy": ("nfet_01v8_lvt", {"w": 4, "l": 2, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
    "xm5": ("pfet_01v8", {"w": 2, "l": 0.5, "nf": 40, "topc": 1, "botc": 0, **OPAMP_GUARD}),
    "xm6": ("nfet_01v8_lvt", {"w": 6, "l": 0.75, "nf": 24, "topc": 1, "botc": 0, **OPAMP_GUARD}),
    "xm7": ("pfet_01v8", {"w": 2, "l": 0.5, "nf": 68, "topc": 0, "botc": 1, **OPAMP_GUARD}),
    "xr1": ("res_high_po_1p41", {"l": 5, **OPAMP_GUARD}),
    "xc": ("cap_mim_m3_1", {"w": 17.5, "l": 17.5, "nx": 3, "ny": 1}),
}

# finger pairs of the input rows, A = xm1 (INN, mirror), B = xm2 (INP, first)
OPAMP_PAIR_ROWS = ("ABBAABBAABBA", "BAABBAABBAAB")
# mirror strips left to right: A = xm3 drain (mirror), B = xm4 drain (first), S = VSS
OPAMP_MIRROR_STRIPS = "ASBSASBSA"

OPAMP_WIDTH = 64.0
OPAMP_RAIL = 1.4
OPAMP_RING = 0.5          # drawn tap ring width
OPAMP_RING_GAP = 0.4      # device outline to drawn ring
OPAMP_DUMMY_GAP = 0.3     # diffusion break before a dummy finger
OPAMP_CHANNEL = 3.0       # between the gate pads of the two pair rows, keeps INN off INP
OPAMP_STRAP = 0.8         # metal3 straps


def opamp_terminals(sheet, inst):
    """Source/drain strips and gate pads (metal1) of a placed MOS, left to right."""
    diff = sheet.shapes(inst, "diff")[0]
    strips, pads = [], []
    for box in sheet.shapes(inst, "met1"):
        width, height = box[2] - box[0], box[3] - box[1]
        if width < 0.3 and height > 1 and diff[0] < (box[0] + box[2]) / 2 < diff[2]:
            strips.append(box)
        elif height < 0.3 and width < 2.1:
            pads.append(box)
    sides = [box for box in sheet.shapes(inst, "tap") if box[3] - box[1] > box[2] - box[0]]
    return sorted(strips), sorted(pads), sorted(sides)


def opamp_snap(value, grid=0.01):
    return round(value / grid) * grid


def opamp_center(box):
    """Centre of a box, on the 10 nm grid so that cuts stay on grid."""
    return opamp_snap((box[0] + box[2]) / 2), opamp_snap((box[1] + box[3]) / 2)


def opamp_guard_metal(sheet, inst):
    """Metal1 and mcons over a generated guard ring, whose tap is on li only."""
    for x1, y1, x2, y2 in sheet.shapes(inst, "tap"):
        horizontal = x2 - x1 > y2 - y1
        if horizontal:
            sheet.box("met1", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
            low, high, across = x1 + 0.2, x2 - 0.2, (y1 + y2) / 2
        else:
            sheet.box("met1", x1 - 0.03, y1, x2 + 0.03, y2)
            low, high, across = y1 + 0.4, y2 - 0.4, (x1 + x2) / 2
        count = int((high - low) / 0.36) + 1
        start = low + (high - low - (count - 1) * 0.36) / 2
        for k in range(count):
            along = opamp_snap(start + k * 0.36, 0.005)
            x, y = (along, across) if horizontal else (across, along)
            sheet.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def opamp_cover(sheet, insts, layer):
    """One implant box over a row and its dummies, to close the gaps between them."""
    index = sheet.layout.layer(*layer)
    boxes = [inst.cell.bbox_per_layer(index).transformed(inst.trans) for inst in insts]
    boxes = [box for box in boxes if not box.empty()]
    sheet.cell.shapes(index).insert(db.Box(min(b.left for b in boxes), min(b.bottom for b in boxes),
                                           max(b.right for b in boxes), max(b.top for b in boxes)))


def opamp_outline(insts):
    dbu = insts[0].cell.layout().dbu
    boxes = [inst.bbox() for inst in insts]
    return (min(b.left for b in boxes) * dbu, min(b.bottom for b in boxes) * dbu,
            max(b.right for b in boxes) * dbu, max(b.top for b in boxes) * dbu)


def opamp_put(sheet, device, left, bottom, mirror=False):
    """Places a device with its outline's lower left corner at (left, bottom)."""
    box = device.dbbox()
    low = -box.top if mirror else box.bottom
    return sheet.place(device, left - box.left, bottom - low, 0, mirror)


def opamp_ring(sheet, x1, y1, x2, y2, implant):
    """Tap ring inside the outline (x1, y1, x2, y2), contacted up to metal1."""
    width = OPAMP_RING
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for index, (a, b, c, d) in enumerate(sides):
        for layer in ("tap", "li", "met1"):
            sheet.box(layer, a, b, c, d)
        sheet.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        horizontal = index < 2
        length = (c - a) if horizontal else (d - b)
        count = int((length - 0.34) / 0.5) + 1
        first = (length - (count - 1) * 0.5) / 2
        for k in range(count):
            along = opamp_snap((a if horizontal else b) + first + k * 0.5, 0.005)
            x, y = (along, (b + d) / 2) if horizontal else ((a + c) / 2, along)
            for cut in ("licon", "mcon"):
                sheet.box(cut, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def opamp_row(sheet, row, dummy, x, y, mirror=False):
    """Active row centred at (x, y) and one dummy finger on its own diffusion at each end."""
    main = sheet.place(row, x, y, 0, mirror)
    diff = sheet.shapes(main, "diff")[0]
    half = (dummy.bbox_per_layer(sheet.layer("diff")).width() * sheet.layout.dbu) / 2
    offset = (diff[2] - diff[0]) / 2 + OPAMP_DUMMY_GAP + half
    ends = [sheet.place(dummy, x - offset, y, 0, mirror), sheet.place(dummy, x + offset, y, 0, mirror)]
    return main, ends


def opamp_tie_dummy(sheet, dummy, ring_x):
    """Gate, source and drain of a dummy finger joined on metal1 and run to the ring."""
    strips, pads, _ = opamp_terminals(sheet, dummy)
    pad = pads[0]
    sheet.box("met1", strips[0][0], pad[1], strips[-1][2], pad[3])
    for strip in strips:
        sheet.box("met1", strip[0], min(strip[1], pad[1]), strip[2], max(strip[3], pad[3]))
    outer = strips[0] if ring_x < strips[0][0] else strips[-1]
    sheet.box("met1", min(outer[0], ring_x), outer[1], max(outer[2], ring_x), outer[3])


def opamp_bus(sheet, strips, nets, net, y, width):
    """Metal2 bus across a row at y, with a via1 on every strip of net."""
    chosen = [opamp_center(strip)[0] for strip, name in zip(strips, nets) if name == net]
    sheet.wire("met2", [(min(chosen) - 0.2, y), (max(chosen) + 0.2, y)], width)
    for x in chosen:
        sheet.cut("via1", x, y)


def opamp_rail_bus(sheet, strips, sides, nets, net, y, width):
    """Metal2 bus from one side of a guard ring to the other at y, with a via1 on the
    ring's sides and on every strip of net."""
    ends = [opamp_center(sides[0])[0], opamp_center(sides[-1])[0]]
    sheet.wire("met2", [(ends[0], y), (ends[1], y)], width)
    for x in [opamp_center(strip)[0] for strip, name in zip(strips, nets) if name == net] + ends:
        sheet.cut("via1", x, y)


def opamp_array(sheet, inst, rail, net, inset, width):
    """A finger array with rail on its even strips and net on its odd ones: a bus for
    net along the bottom of the strips, one for rail along their top tied to the
    guard ring, and the gate pads joined on metal1."""
    strips, pads, sides = opamp_terminals(sheet, inst)
    nets = [rail if k % 2 == 0 else net for k in range(len(strips))]
    net_y, rail_y = strips[0][1] + inset, strips[0][3] - inset
    opamp_bus(sheet, strips, nets, net, net_y, width)
    opamp_rail_bus(sheet, strips, sides, nets, rail, rail_y, width)
    sheet.box("met1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    return strips, pads, net_y, rail_y


def draw_opamp(layout, scratch):
    sheet = Sheet(layout, "ridcav_opamp")
    dev = generate(layout, DEVICES_OPAMP, scratch)
    width = OPAMP_WIDTH

    # rails
    sheet.box("met1", 0, 0, width, OPAMP_RAIL)
    sheet.box("met2", 0, 0, width, OPAMP_RAIL)
    for k in range(int(width / 2)):
        sheet.cut("via1", 1 + 2 * k, OPAMP_RAIL / 2)

    # compensation capacitors, bottom plates (OUT) merged on metal3
    cap = opamp_put(sheet, dev["xc"], 2.0, 2.0)
    cap_box = opamp_outline([cap])
    center = (cap_box[0] + cap_box[2]) / 2
    plates = sorted(sheet.shapes(cap, "met3"))
    for left, right in zip(plates, plates[1:]):
        sheet.box("met3", left[2], left[1], right[0], left[3])
    cap_y = (cap_box[1] + cap_box[3]) / 2
    sheet.box("met3", cap_box[0], cap_y - 1.0, cap_box[0] + 1.0, cap_y + 1.0)

    # top plates (miller) joined by a metal4 bar above the array
    bar_y = cap_box[3] + 1.3
    tops = sorted(box for box in sheet.shapes(cap, "met4") if box[2] - box[0] > 5)
    for top in tops:
        x = opamp_center(top)[0]
        sheet.box("met4", x - 1.0, top[3] - 1.0, x + 1.0, bar_y)

    # NMOS row: mirror block, xm6 and the zero resistor
    row_bottom = bar_y + 1.2
    mirror_box = dev["mirror_row"].dbbox()
    dummy_half = dev["mirror_dummy"].dbbox().width() / 2
    diff_half = dev["mirror_row"].bbox_per_layer(sheet.layer("diff")).width() * layout.dbu / 2
    dummy_diff = dev["mirror_dummy"].bbox_per_layer(sheet.layer("diff")).width() * layout.dbu / 2
    half = diff_half + OPAMP_DUMMY_GAP + dummy_diff + dummy_half + OPAMP_RING_GAP + OPAMP_RING
    mirror_x = 2.0 + half
    mirror_y = row_bottom + OPAMP_RING + OPAMP_RING_GAP - min(mirror_box.bottom, dev["mirror_dummy"].dbbox().bottom)
    mirror, mirror_ends = opamp_row(sheet, dev["mirror_row"], dev["mirror_dummy"], mirror_x, mirror_y)
    outline = opamp_outline([mirror] + mirror_ends)
    mirror_ring = (outline[0] - OPAMP_RING_GAP - OPAMP_RING, outline[1] - OPAMP_RING_GAP - OPAMP_RING,
                   outline[2] + OPAMP_RING_GAP + OPAMP_RING, outline[3] + OPAMP_RING_GAP + OPAMP_RING)
    opamp_ring(sheet, *mirror_ring, "psdm")
    opamp_tie_dummy(sheet, mirror_ends[0], mirror_ring[0] + OPAMP_RING / 2)
    opamp_tie_dummy(sheet, mirror_ends[1], mirror_ring[2] - OPAMP_RING / 2)

    xm6 = opamp_put(sheet, dev["xm6"], mirror_ring[2] + 0.8, row_bottom)
    xm6_box = opamp_outline([xm6])
    xr1 = opamp_put(sheet, dev["xr1"], xm6_box[2] + 0.8, row_bottom)
    xr1_box = opamp_outline([xr1])
    row_top = max(mirror_ring[3], xm6_box[3], xr1_box[3])
    for inst in (xm6, xr1):
        opamp_guard_metal(sheet, inst)
    for layer in ((93, 44), (125, 44)):
        opamp_cover(sheet, [mirror] + mirror_ends, layer)

    # mirror: strips A S B S A S B S A, all gates on mirror
    strips, pads, _ = opamp_terminals(sheet, mirror)
    nets = ["mirror" if c == "A" else "first" if c == "B" else "VSS" for c in OPAMP_MIRROR_STRIPS]
    strip_top = strips[0][3]
    mirror_bus = {"first": strip_top - 0.5, "mirror": strip_top - 1.75, "VSS": strip_top - 3.0}
    for net, y in mirror_bus.items():
        if net != "VSS":
            opamp_bus(sheet, strips, nets, net, y, 0.7)
    sheet.wire("met2", [(mirror_ring[0] + 0.25, mirror_bus["VSS"]), (mirror_ring[2] - 0.25, mirror_bus["VSS"])], 0.7)
    for x in [opamp_center(s)[0] for s, n in zip(strips, nets) if n == "VSS"] + [mirror_ring[0] + 0.25, mirror_ring[2] - 0.25]:
        sheet.cut("via1", x, mirror_bus["VSS"])
    sheet.box("met1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    gate_y = opamp_center(pads[0])[1]
    mirror_x = opamp_center(pads[6])[0]
    first_drop_x = opamp_center(pads[4])[0]

    # xm6: sources on VSS, drains on OUT
    strips, pads, xm6_out_y, _ = opamp_array(sheet, xm6, "VSS", "OUT", 1.25, 1.5)
    xm6_gates = [opamp_center(pads[k])[0] for k in (2, 11, 21)]
    xm6_gate_y = opamp_center(pads[0])[1]
    # OUT straight down into the capacitor bottom plate
    for k in (5, 17):
        x = opamp_center(strips[k])[0]
        sheet.via(x, xm6_out_y, "met2", "met3")
        sheet.wire("met3", [(x, xm6_out_y), (x, cap_box[3] - 1.0)], OPAMP_STRAP)

    # resistor: top end on first, bottom end on miller
    ends = sorted((box for box in sheet.shapes(xr1, "met1") if 0.5 < box[2] - box[0] < 2 and box[3] - box[1] > 1), key=lambda box: box[1])
    res_x, res_low = opamp_center(ends[0])
    res_high = opamp_center(ends[-1])[1]
    sheet.via(res_x, res_low, "met1", "met4")
    sheet.box("met3", res_x - 0.3, res_low - 0.3, res_x + 0.3, res_low + 0.3)
    sheet.wire("met4", [(res_x, res_low), (res_x, bar_y - 0.4)], 0.8)
    sheet.wire("met4", [(opamp_center(tops[0])[0] - 1.0, bar_y - 0.4), (res_x + 0.4, bar_y - 0.4)], 0.8)
    sheet.cut("via1", res_x, res_high)

    # VSS: rings bridged along the row and strapped down both sides to the rail
    bridge = row_bottom + 1.0
    rings = [mirror_ring, xm6_box, xr1_box]
    for left, right in zip(rings, rings[1:]):
        sheet.box("met1", left[2] - 0.3, bridge, right[0] + 0.3, bridge + 0.5)
    sheet.box("met1", 0, 0, 1.0, bridge + 0.5)
    sheet.box("met1", 0, bridge, mirror_ring[0] + 0.3, bridge + 0.5)
    sheet.box("met1", width - 1.0, 0, width, bridge + 0.5)
    sheet.box("met1", xr1_box[2] - 0.3, bridge, width, bridge + 0.5)

    # first: one metal2 run above the NMOS row
    first_y = row_top + 0.8
    first_drops = [first_drop_x] + xm6_gates + [res_x]
    sheet.wire("met2", [(min(first_drops), first_y), (max(first_drops), first_y)], 0.6)
    sheet.wire("met2", [(first_drop_x, first_y), (first_drop_x, mirror_bus["first"])], 0.4)
    for x in xm6_gates:
        sheet.cut("via1", x, xm6_gate_y)
        sheet.wire("met2", [(x, first_y), (x, xm6_gate_y)], 0.4)
    sheet.wire("met2", [(res_x, first_y), (res_x, res_high)], 0.4)

    # input pair: two rows in one ring, common centroid by finger pairs
    ring_bottom = first_y + 1.5
    row_box = dev["pair_row"].dbbox()
    y2 = ring_bottom + OPAMP_RING + OPAMP_RING_GAP + row_box.top  # mirrored row, outline bottom = -top
    lower, lower_ends = opamp_row(sheet, dev["pair_row"], dev["pair_dummy"], center, y2, mirror=True)
    lower_strips, lower_pads, _ = opamp_terminals(sheet, lower)
    pad_reach = lower_pads[0][3] - y2
    y1 = y2 + 2 * pad_reach + OPAMP_CHANNEL
    upper, upper_ends = opamp_row(sheet, dev["pair_row"], dev["pair_dummy"], center, y1)
    upper_strips, upper_pads, _ = opamp_terminals(sheet, upper)
    outline = opamp_outline([upper, lower] + upper_ends + lower_ends)
    pair_ring = (outline[0] - OPAMP_RING_GAP - OPAMP_RING, ring_bottom,
                 outline[2] + OPAMP_RING_GAP + OPAMP_RING, outline[3] + OPAMP_RING_GAP + OPAMP_RING)
    opamp_ring(sheet, *pair_ring, "nsdm")
    for layer in ((94, 20), (125, 44)):
        opamp_cover(sheet, [upper] + upper_ends, layer)
        opamp_cover(sheet, [lower] + lower_ends, layer)
    for end in (upper_ends[0], lower_ends[0]):
        opamp_tie_dummy(sheet, end, pair_ring[0] + OPAMP_RING / 2)
    for end in (upper_ends[1], lower_ends[1]):
        opamp_tie_dummy(sheet, end, pair_ring[2] - OPAMP_RING / 2)

    # gate buses between the rows, INP next to the upper row
    inp_y = upper_pads[0][1] - 0.55
    inn_y = lower_pads[0][3] + 0.55
    gate_net = {"A": inn_y, "B": inp_y}
    stub_ends = {inn_y: [], inp_y: []}
    for pattern, pads, shift in ((OPAMP_PAIR_ROWS[0], upper_pads, -0.6), (OPAMP_PAIR_ROWS[1], lower_pads, 0.6)):
        for k, device in enumerate(pattern):
            left, right = pads[2 * k], pads[2 * k + 1]
            sheet.box("met1", left[0], left[1], right[2], left[3])
            x = (left[0] + right[2]) / 2 + shift
            y = gate_net[device]
            sheet.wire("met1", [(x, opamp_center(left)[1]), (x, y)], 0.3)
            sheet.cut("via1", x, y)
            stub_ends[y].append(x)
    for y, name in ((inn_y, "INN"), (inp_y, "INP")):
        sheet.wire("met2", [(0.2, y), (max(stub_ends[y]), y)], 0.4)
        sheet.label("met2", name, 0.3, y)

    # drain and tail buses over each row
    pair_bus = {}
    for pattern, strips, sign in ((OPAMP_PAIR_ROWS[0], upper_strips, 1), (OPAMP_PAIR_ROWS[1], lower_strips, -1)):
        nets = ["tail" if i % 2 == 0 else ("mirror" if pattern[(i - 1) // 2] == "A" else "first")
                for i in range(len(strips))]
        edge = strips[0][3] if sign > 0 else strips[0][1]
        for step, net in enumerate(("tail", "first", "mirror")):
            y = edge - sign * (0.55 + 1.5 * step)
            opamp_bus(sheet, strips, nets, net, y, 0.9)
            pair_bus.setdefault(net, []).append(y)

    # pair drains down to the mirror and to first
    sheet.wire("met3", [(mirror_x, max(pair_bus["mirror"])), (mirror_x, mirror_bus["mirror"])], OPAMP_STRAP)
    for y in pair_bus["mirror"] + [mirror_bus["mirror"]]:
        sheet.cut("via2", mirror_x, y)
    sheet.via(mirror_x, gate_y, "met1", "met3")
    first_x = mirror_x + 4.0
    sheet.wire("met3", [(first_x, max(pair_bus["first"])), (first_x, first_y)], OPAMP_STRAP)
    for y in pair_bus["first"] + [first_y]:
        sheet.cut("via2", first_x, y)

    # xm5 tail source just above the pair
    xm5_bottom = pair_ring[3] + 0.9
    xm5 = opamp_put(sheet, dev["xm5"], center - dev["xm5"].dbbox().width() / 2, xm5_bottom)
    xm5_box = opamp_outline([xm5])
    opamp_guard_metal(sheet, xm5)
    strips, pads, xm5_tail_y, _ = opamp_array(sheet, xm5, "VDD", "tail", 0.45, 0.6)
    xm5_gates = [opamp_center(pads[k])[0] for k in (3, 12, 21)]
    xm5_gate_y = opamp_center(pads[0])[1]
    # tail straps symmetric about the pair's centre line
    for x in (center - 3.0, center + 3.0):
        sheet.wire("met3", [(x, xm5_tail_y), (x, min(pair_bus["tail"]))], OPAMP_STRAP)
        for y in pair_bus["tail"] + [xm5_tail_y]:
            sheet.cut("via2", x, y)

    # VBP between xm5 and xm7
    vbp_y = xm5_box[3] + 0.6
    xm7 = opamp_put(sheet, dev["xm7"], center - dev["xm7"].dbbox().width() / 2, vbp_y + 0.6)
    xm7_box = opamp_outline([xm7])
    opamp_guard_metal(sheet, xm7)
    strips, pads, xm7_out_y, xm7_vdd_y = opamp_array(sheet, xm7, "VDD", "OUT", 0.45, 0.6)
    xm7_gates = [opamp_center(pads[k])[0] for k in (5, 22, 45, 62)]
    xm7_gate_y = opamp_center(pads[0])[1]
    sheet.wire("met2", [(min(xm7_gates), vbp_y), (width - 0.25, vbp_y)], 0.5)
    sheet.label("met2", "VBP", width - 0.3, vbp_y)
    for x, y in [(x, xm5_gate_y) for x in xm5_gates] + [(x, xm7_gate_y) for x in xm7_gates]:
        sheet.cut("via1", x, y)
        sheet.wire("met2", [(x, y), (x, vbp_y)], 0.4)

    # xm7 drains to the right edge and down to the capacitor plate
    out_x = width - 2.0
    sheet.wire("met2", [(opamp_center(strips[-2])[0], xm7_out_y), (out_x + 0.4, xm7_out_y)], 0.6)
    sheet.via(out_x, xm7_out_y, "met2", "met3")
    sheet.wire("met3", [(out_x, xm7_out_y), (out_x, cap_box[3] - 1.0)], OPAMP_STRAP)

    # VDD rail, xm7 sources straight up into it
    top_rail = xm7_box[3] + 0.6
    height = top_rail + OPAMP_RAIL
    sheet.box("met1", 0, top_rail, width, height)
    sheet.box("met2", 0, top_rail, width, height)
    for k in range(int(width / 2)):
        sheet.cut("via1", 1 + 2 * k, top_rail + OPAMP_RAIL / 2)
    for k in range(0, len(strips), 8):
        x = opamp_center(strips[k])[0]
        sheet.wire("met2", [(x, xm7_vdd_y), (x, top_rail + 0.3)], 0.4)

    # VDD straps on both sides tie the three n-well rings to the rail
    for strap in (2.3, width - 3.3):
        sheet.box("met1", strap, pair_ring[1], strap + 1.0, height)
    for box in (pair_ring, xm5_box, xm7_box):
        y = (box[1] + box[3]) / 2
        sheet.box("met1", 2.3, y - 0.25, box[0] + 0.3, y + 0.25)
        sheet.box("met1", box[2] - 0.3, y - 0.25, width - 2.3, y + 0.25)

    # one n-well over every PMOS device
    wells = [box for inst in (upper, lower, xm5, xm7) for box in sheet.shapes(inst, "nwell")]
    sheet.box("nwell", pair_ring[0] - 0.3, pair_ring[1] - 0.3,
              max(pair_ring[2] + 0.3, max(b[2] for b in wells)), max(b[3] for b in wells))
    sheet.box("nwell", min(b[0] for b in wells), xm5_box[1], max(b[2] for b in wells), max(b[3] for b in wells))

    # ports
    sheet.label("met1", "VDD", 1.0, top_rail + OPAMP_RAIL / 2)
    sheet.label("met1", "VSS", 1.0, OPAMP_RAIL / 2)
    sheet.label("met3", "OUT", cap_box[0] + 0.5, cap_y)
    vbn_y = (xm5_box[1] + xm5_box[3]) / 2
    sheet.box("met2", width - 1.0, vbn_y - 0.3, width, vbn_y + 0.3)
    sheet.label("met2", "VBN", width - 0.5, vbn_y)
    return sheet


# switch network

# logic gates, one column per NMOS and PMOS pair: (nmos, pmos) and pins (left strip, gate, right strip)
SWITCHES_COLUMNS = [
    ("xdl1n", "xdl1p"), ("xdl2n", "xdl2p"), ("xin1n", "xin1p"), ("xin2n", "xin2p"),
    ("xg1na", "xg1pa"), ("xg1nb", "xg1pb"), ("xg2na", "xg2pa"), ("xg2nb", "xg2pb"),
    ("xe1n", "xe1p"), ("xe2n", "xe2p"), ("xe3n", "xe3p"), ("xe4n", "xe4p"),
    ("xd1n", "xd1p"), ("xd2n", "xd2p"), ("xg3na", "xg3pa"), ("xg3nb", "xg3pb"),
    ("xs1n", "xs1p"), ("xo1n", "xo1p"), ("xo2n", "xo2p"), ("xo3n", "xo3p"),
    ("xs2n", "xs2p"), ("xs3n", "xs3p"), ("xo4n", "xo4p"), ("xo5n", "xo5p"), ("xo6n", "xo6p"),
    ("xf1n", "xf1p"), ("xf2n", "xf2p"),
]
SWITCHES_INVERTERS = {
    "xdl1": ("CLK", "clkd_n", 2, 4), "xdl2": ("clkd_r", "clkd", 1, 2),
    "xin1": ("clkd", "clkb", 1, 2), "xin2": ("clkb", "clki", 1, 2),
    "xe1": ("ph1c", "ph1e_a", 1, 2), "xe2": ("ph1e_a", "ph1e_b", 1, 2),
    "xe3": ("ph1e_b", "ph1e_n", 1, 2), "xe4": ("ph1e_n", "PH1E", 2, 4),
    "xd1": ("ph1c", "lead_a", 1, 4), "xd2": ("lead_r", "ph1d", 0.42, 4),
    "xs1": ("ph1s_n", "ph1s", 1, 2.5), "xo1": ("ph1s", "PH1B", 4, 10),
    "xo2": ("ph1s", "ph1m", 1, 2.5), "xo3": ("ph1m", "PH1", 4, 10),
    "xs2": ("ph2c", "ph2s_n", 1, 2), "xs3": ("ph2s_n", "ph2s", 1, 2.5),
    "xo4": ("ph2s", "PH2B", 4, 10), "xo5": ("ph2s", "ph2m", 1, 2.5),
    "xo6": ("ph2m", "PH2", 4, 10), "xf1": ("fb1_r", "fb1", 0.42, 8), "xf2": ("fb2_r", "fb2", 0.42, 8),
}
SWITCHES_PINS = {}
for _name, (_gate, _out, _wn, _wp) in SWITCHES_INVERTERS.items():
    SWITCHES_PINS[_name + "n"] = ("VSS", _gate, _out)
    SWITCHES_PINS[_name + "p"] = ("VDD", _gate, _out)
# NOR gates: the series PMOS pair shares the middle node
for _g, _a, _b, _out, _mid in [("xg1", "clkb", "fb2", "ph1c", "ph1c_m"),
                               ("xg2", "clki", "fb1", "ph2c", "ph2c_m"),
                               ("xg3", "ph1c", "ph1d", "ph1s_n", "ph1s_m")]:
    SWITCHES_PINS[_g + "na"] = (_out, _a, "VSS")
    SWITCHES_PINS[_g + "pa"] = ("VDD", _a, _mid)
    SWITCHES_PINS[_g + "nb"] = ("VSS", _b, _out)
    SWITCHES_PINS[_g + "pb"] = (_mid, _b, _out)

# switches: (even strips net, odd strips net, gate net, even strips on the upper strap)
SWITCHES_SWITCHES = {
    "xex2n": ("VR2", "EXC", "PH1", False), "xex1": ("VR1", "EXC", "PH2", False),
    "xcr1": ("VR1", "CFR", "PH1", False), "xcrn": ("VOUT", "CFR", "PH2", False),
    "xrst": ("SNS", "VOUT", "PH1E", True),
    "xex2p": ("VR2", "EXC", "PH1B", False), "xcrp": ("VOUT", "CFR", "PH2B", False),
}

DEVICES_SWITCHES = {}
for _name, (_gate, _out, _wn, _wp) in SWITCHES_INVERTERS.items():
    DEVICES_SWITCHES[_name + "n"] = ("nfet_01v8", {"w": _wn, "l": 0.5 if _wn == 0.42 else 0.15,
                                                   "nf": 1, "botc": 0})
    DEVICES_SWITCHES[_name + "p"] = ("pfet_01v8", {"w": _wp, "l": 0.15, "nf": 1, "topc": 0})
for _g in ("xg1", "xg2", "xg3"):
    for _s in ("a", "b"):
        DEVICES_SWITCHES[_g + "n" + _s] = ("nfet_01v8", {"w": 1, "l": 0.15, "nf": 1, "botc": 0})
        DEVICES_SWITCHES[_g + "p" + _s] = ("pfet_01v8", {"w": 4, "l": 0.15, "nf": 1, "topc": 0})
DEVICES_SWITCHES.update({
    "xex2n": ("nfet_01v8", {"w": 2, "l": 0.15, "nf": 2}),
    "xex1": ("nfet_01v8", {"w": 2.5, "l": 0.15, "nf": 2}),
    "xcr1": ("nfet_01v8", {"w": 2, "l": 0.15, "nf": 2}),
    "xcrn": ("nfet_01v8_lvt", {"w": 5, "l": 0.15, "nf": 4}),
    "xrst": ("nfet_01v8", {"w": 5, "l": 0.15, "nf": 2}),
    "xex2p": ("pfet_01v8", {"w": 4, "l": 0.15, "nf": 4}),
    "xcrp": ("pfet_01v8_lvt", {"w": 5, "l": 0.35, "nf": 8, "topc": 0}),
    "xrd0": ("res_high_po_0p35", {"l": 40}),
    "xrd1": ("res_high_po_0p35", {"l": 12.5}),
    "xrd2": ("res_high_po_0p35", {"l": 32}),
    "xrd3": ("res_high_po_0p35", {"l": 32}),
    "xcd0": ("cap_mim_m3_1", {"w": 8, "l": 8}),
    "xcd1": ("cap_mim_m3_1", {"w": 5, "l": 5}),
    "xcd2": ("cap_mim_m3_1", {"w": 6, "l": 6}),
    "xcd3": ("cap_mim_m3_1", {"w": 6, "l": 6}),
    "cf_unit": ("cap_mim_m3_1", {"w": 7.25, "l": 7.25}),
})

SWITCHES_TRACKS = [
    "CLK", "clkd_n", "clkd_r", "clkd", "clkb", "clki", "fb2", "fb1", "ph1c_m", "ph1c", "ph2c_m",
    "ph2c", "ph1e_a", "ph1e_b", "ph1e_n", "lead_a", "lead_r", "ph1d", "ph1s_m", "ph1s_n",
    "ph1s", "ph1m", "ph2s_n", "ph2s", "ph2m", "fb1_r", "fb2_r",
    "PH1E", "PH1", "PH1B", "PH2", "PH2B",
]
SWITCHES_COLUMN = 2.6    # logic column pitch
SWITCHES_TRACK = 0.6     # channel track pitch
SWITCHES_RISER = 0.23    # met1 riser width


def draw_switches(layout, scratch):
    sheet = Sheet(layout, "ridcav_switches")
    cells = generate(layout, DEVICES_SWITCHES, scratch)
    rise = SWITCHES_RISER

    def boxes(cell, layer):
        dbu = layout.dbu
        return [(s.bbox().left * dbu, s.bbox().bottom * dbu, s.bbox().right * dbu, s.bbox().top * dbu)
                for s in cell.shapes(sheet.layer(layer)).each()]

    def mos_parts(inst):
        metal = sheet.shapes(inst, "met1")
        strips = sorted([b for b in metal if b[2] - b[0] < 0.24 and b[3] - b[1] > 0.4])
        patches = [b for b in metal if b not in strips]
        taps = sheet.shapes(inst, "tap")
        return strips, patches, taps

    # rows: NMOS ring bottom bars on y = 0, PMOS ring top bars on y_vdd
    def place_n(name, x):
        cell = cells[name]
        bar = min(boxes(cell, "tap"), key=lambda b: b[1])
        return sheet.place(cell, x, -(bar[1] + bar[3]) / 2)

    n_insts, p_insts = {}, {}
    column_x = {}
    for index, (nmos, pmos) in enumerate(SWITCHES_COLUMNS):
        column_x[nmos] = column_x[pmos] = index * SWITCHES_COLUMN
        n_insts[nmos] = place_n(nmos, column_x[nmos])

    # switches continue the rows east of the logic
    switch_x = {"xex2n": 72.0, "xex1": 76.0, "xcr1": 80.0, "xcrn": 84.5, "xrst": 89.0,
                "xex2p": 74.0, "xcrp": 82.3}
    for name in ("xex2n", "xex1", "xcr1", "xcrn", "xrst"):
        n_insts[name] = place_n(name, switch_x[name])

    # the L = 0.5 receivers sit closer than the implant spacing, so their rings share psdm
    left, right = n_insts["xf1n"].dbbox(), n_insts["xf2n"].dbbox()
    sheet.box("psdm", left.right, left.bottom, right.left, left.top)

    n_top = max(inst.bbox().top * layout.dbu for inst in n_insts.values())
    channel = n_top + 0.8
    track_y = {net: channel + SWITCHES_TRACK * i for i, net in enumerate(SWITCHES_TRACKS)}
    p_bottom = channel + SWITCHES_TRACK * len(SWITCHES_TRACKS) + 0.4

    heights = {}
    for name in [p for _, p in SWITCHES_COLUMNS] + ["xex2p", "xcrp"]:
        b = cells[name].dbbox()
        heights[name] = b.top - b.bottom
    vdd_y = p_bottom + max(heights.values()) - 0.265

    def place_p(name, x):
        cell = cells[name]
        bar = max(boxes(cell, "tap"), key=lambda b: b[3])
        return sheet.place(cell, x, vdd_y - (bar[1] + bar[3]) / 2)

    for nmos, pmos in SWITCHES_COLUMNS:
        p_insts[pmos] = place_p(pmos, column_x[pmos])
    for name in ("xex2p", "xcrp"):
        p_insts[name] = place_p(name, switch_x[name])

    # one nwell over the whole PMOS row
    p_boxes = [inst.bbox() for inst in p_insts.values()]
    sheet.box("nwell", min(b.left for b in p_boxes) * 0.001, min(b.bottom for b in p_boxes) * 0.001,
              max(b.right for b in p_boxes) * 0.001, max(b.top for b in p_boxes) * 0.001)

    vias = {}   # net: [x] on its track

    def to_track(net, x, y):
        sheet.wire("met1", [(x, y), (x, track_y[net])], rise)
        sheet.cut("via1", x, track_y[net])
        vias.setdefault(net, []).append(x)

    # ring ties and rails
    x_west, x_east = -6.5, 92.0
    sheet.wire("met1", [(x_west, 0), (x_east, 0)], 0.5)
    sheet.wire("met1", [(x_west, vdd_y), (switch_x["xcrp"] + 4, vdd_y)], 0.5)
    for insts, rail in ((n_insts, 0.0), (p_insts, vdd_y)):
        for inst in insts.values():
            b = inst.bbox()
            left, right = b.left * 0.001 + 0.5, b.right * 0.001 - 0.5
            count = max(2, int((right - left) / 0.6))
            for i in range(count):
                sheet.cut("mcon", left + (right - left) * i / (count - 1), rail)

    # logic devices: rail strips tied to the ring on li, the rest rise to the channel
    for name, (left, gate, right) in SWITCHES_PINS.items():
        is_n = name in n_insts
        inst = n_insts[name] if is_n else p_insts[name]
        strips, patches, taps = mos_parts(inst)
        center = column_x[name]
        for strip, net in zip(strips, (left, right)):
            sx = (strip[0] + strip[2]) / 2
            if net in ("VSS", "VDD"):
                if is_n:
                    bar = min(taps, key=lambda b: b[1])
                    sheet.box("li", sx - 0.085, bar[3], sx + 0.085, strip[1] + 0.1)
                else:
                    bar = max(taps, key=lambda b: b[3])
                    sheet.box("li", sx - 0.085, strip[3] - 0.1, sx + 0.085, bar[1])
                continue
            side = 1 if sx > center else -1
            rx = center + 0.52 * side
            end = strip[3] if is_n else strip[1]
            jog = end - rise if is_n else end + rise
            sheet.box("met1", sx - 0.115 * side, jog, rx + 0.115 * side, end)
            to_track(net, rx, (jog + end) / 2)
        patch = patches[0]
        to_track(gate, (patch[0] + patch[2]) / 2, (patch[1] + patch[3]) / 2)

    # switches: gate bars joined on the west side, sources and drains on met2 straps
    straps = {}
    strap_y = {}
    for name, (even, odd, gate, even_up) in SWITCHES_SWITCHES.items():
        is_n = name in n_insts
        inst = n_insts[name] if is_n else p_insts[name]
        strips, patches, taps = mos_parts(inst)
        mid = (strips[0][1] + strips[0][3]) / 2
        upper = [p for p in patches if p[1] > mid]
        lower = [p for p in patches if p[1] < mid]
        link_x = inst.bbox().left * 0.001 - 0.3
        for group in (upper, lower):
            if group:
                y = (group[0][1] + group[0][3]) / 2
                sheet.box("met1", link_x - rise / 2, group[0][1],
                          max(p[2] for p in group), group[0][3])
        if upper and lower:
            sheet.wire("met1", [(link_x, (lower[0][1] + lower[0][3]) / 2),
                                (link_x, (upper[0][1] + upper[0][3]) / 2)], rise)
        facing = upper if is_n else lower
        gx = (facing[0][0] + facing[0][2]) / 2
        to_track(gate, gx, (facing[0][1] + facing[0][3]) / 2)

        low_y, high_y = strips[0][1] + 0.35, strips[0][1] + 1.65
        if not is_n:
            low_y, high_y = strips[0][3] - 1.65, strips[0][3] - 0.35
        for index, strip in enumerate(strips):
            net = even if index % 2 == 0 else odd
            up = even_up if index % 2 == 0 else not even_up
            y = high_y if up else low_y
            sx = (strip[0] + strip[2]) / 2
            sheet.box("met1", sx - 0.13, y - 0.16, sx + 0.13, y + 0.16)
            sheet.box("via1", sx - 0.075, y - 0.075, sx + 0.075, y + 0.075)
            sheet.box("met2", sx - 0.13, y - 0.16, sx + 0.13, y + 0.16)
            straps.setdefault((net, y), []).append(sx)
        strap_y[name] = (low_y, high_y)
    for (net, y), xs in straps.items():
        sheet.wire("met2", [(min(xs), y), (max(xs), y)], 0.32)


    # delay resistors under the NMOS row, each delay MIM under its resistor's receiving end
    res_rows = (-1.7, -4.0, -6.3)

    def place_res(name, row, east_x):
        cell = cells[name]
        offset = max(b[3] for b in boxes(cell, "met1")) - 1.05
        inst = sheet.place(cell, east_x - offset, res_rows[row], 90)
        ends = sorted(sheet.shapes(inst, "met1"))
        return inst, [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in ends]

    _, rd0 = place_res("xrd0", 0, 38.0)
    _, rd1 = place_res("xrd1", 0, 62.6)
    # the two non-overlap delays are the same drawing, shifted by one MIM pitch
    delay_shift = 9.2
    _, rd2 = place_res("xrd2", 1, 64.0)
    _, rd3 = place_res("xrd3", 2, 64.0 + delay_shift)
    cap_top = -8.4
    cap_ends = []

    def link(net, point, cap=None):
        x, y = (round(v / 0.005) * 0.005 for v in point)
        sheet.via(x, y, "met1", "met3")
        low = y
        if cap:
            cell = cells[cap]
            b = cell.dbbox()
            inst = sheet.place(cell, x, cap_top - b.top)
            cb = inst.dbbox()
            plate = max(sheet.shapes(inst, "met4"), key=lambda r: r[2] - r[0])
            low = cap_top + 1.4
            sheet.cut("via3", x, low)
            sheet.wire("met4", [(x, low), (x, plate[3] - 0.5)], 0.5)
            cap_ends.append((x, cb.bottom))
        sheet.wire("met3", [(x, low), (x, track_y[net])], 0.3)
        sheet.cut("via2", x, track_y[net])
        vias.setdefault(net, []).append(x)

    link("clkd_n", rd0[0])
    link("clkd_r", rd0[1], "xcd0")
    link("lead_r", rd1[0], "xcd1")
    link("lead_a", rd1[1])
    link("PH1B", rd2[0])
    link("fb1_r", rd2[1], "xcd2")
    link("PH2B", rd3[0])
    link("fb2_r", rd3[1], "xcd3")

    # delay MIM bottom plates to VSS along the south edge
    south = min(y for _, y in cap_ends) - 0.8
    for x, bottom in cap_ends:
        sheet.box("met3", x - 0.5, south - 0.3, x + 0.5, bottom + 0.1)
        sheet.via(x, south, "met1", "met3")
    sheet.wire("met1", [(x_west, 0), (x_west, south), (max(x for x, _ in cap_ends), south)], 0.5)

    # phase ports on the north edge
    north = vdd_y + 1.5
    for net, x in (("PH1B", 17 * SWITCHES_COLUMN + 1.3), ("PH1", 19 * SWITCHES_COLUMN + 1.3),
                   ("PH2B", 22 * SWITCHES_COLUMN + 1.3), ("PH2", 24 * SWITCHES_COLUMN + 1.3)):
        sheet.cut("via2", x, track_y[net])
        sheet.wire("met3", [(x, track_y[net]), (x, north)], 0.4)
        sheet.label("met3", net, x, north - 0.3)
        vias[net].append(x)
    vias["CLK"].append(x_west)

    # channel tracks
    for net, xs in vias.items():
        sheet.wire("met2", [(min(xs), track_y[net]), (max(xs), track_y[net])], 0.32)

    # CF array: 5 x 2 units, dummies around, SNS bus between the two rows
    n_low = [y for (net, y) in straps if net == "VR1"][0]
    n_high = [y for (net, y) in straps if net == "SNS"][0]
    mid = n_high + 1.0
    stack_x = n_insts["xrst"].dbbox().right + 0.6
    array_x = stack_x + 1.8
    unit = cells["cf_unit"]
    half_w, half_h = unit.dbbox().right, unit.dbbox().top
    # Separate bottom plates need 1.2 um, so dummies stand off the CFR plate by that much.
    plate_gap = 1.2
    cols = [array_x + half_w]
    cols.append(cols[0] + 2 * half_w + plate_gap)
    for _ in range(4):
        cols.append(cols[-1] + 2 * half_w)
    cols.append(cols[-1] + 2 * half_w + plate_gap)
    row_pitch = 2 * half_h + plate_gap
    rows = [mid - 5.4 - row_pitch, mid - 5.4, mid + 5.4, mid + 5.4 + row_pitch]
    east = cols[6] + half_w + 1.0
    for c, cx in enumerate(cols):
        for r, cy in enumerate(rows):
            inst = sheet.place(unit, cx, cy)
            if 1 <= c <= 5 and r in (1, 2):
                plate = max(sheet.shapes(inst, "met4"), key=lambda b: b[2] - b[0])
                edge = plate[3] - 0.2 if r == 1 else plate[1] + 0.2
                sheet.box("met4", cx - 3.5, edge, cx + 2.0, mid)
            else:
                # dummy: top plate bridged to its bottom plate
                sheet.box("met4", cx + 2.5, cy - 1.0, cx + 4.4, cy + 1.0)
    sheet.box("met3", cols[1] - half_w, rows[1] + half_h, cols[5] + half_w, rows[2] - half_h)
    for a, b in ((0, 1), (5, 6)):
        for r in (0, 3):
            sheet.box("met3", cols[a] + half_w, rows[r] - half_h, cols[b] - half_w, rows[r] + half_h)
    for c in (0, 6):
        for a, b in ((0, 1), (2, 3)):
            sheet.box("met3", cols[c] - half_w, rows[a] + half_h, cols[c] + half_w, rows[b] - half_h)
    sheet.box("met3", cols[6] - half_w, rows[1] + half_h, cols[6] + half_w, rows[2] - half_h)
    sheet.wire("met4", [(stack_x, mid), (east, mid)], 1.0)
    sheet.label("met4", "SNS", east - 0.5, mid, 0.5)

    # dummy ring to VSS
    tab_x = array_x - 0.7
    sheet.box("met3", tab_x - 0.3, rows[1] - 0.5, array_x + 0.1, rows[1] + 0.5)
    sheet.via(tab_x, rows[1], "met1", "met3")
    sheet.wire("met1", [(x_east, 0), (tab_x, 0), (tab_x, rows[1])], 0.5)

    # SNS from the reset switch straight into the bus
    sheet.wire("met2", [(switch_x["xrst"], n_high), (stack_x, n_high)], 0.32)
    sheet.via(stack_x, n_high, "met2", "met4")
    sheet.box("met3", stack_x - 0.25, n_high - 0.25, stack_x + 0.25, n_high + 0.25)
    sheet.wire("met4", [(stack_x, n_high), (stack_x, mid)], 0.5)

    # CFR: plate switches up into the array
    cfr_x = 83.4
    sheet.cut("via2", cfr_x, n_high)
    sheet.cut("via2", cfr_x, strap_y["xcrp"][1])
    sheet.wire("met3", [(cfr_x, n_high), (cfr_x, strap_y["xcrp"][1])], 0.3)
    sheet.wire("met3", [(cfr_x, mid), (cols[1] - half_w, mid)], 0.4)

    # VOUT: east under the CF plates to the amplifier side
    vout_x = 82.2
    sheet.wire("met2", [(vout_x, n_low), (east, n_low)], 0.32)
    sheet.cut("via2", vout_x, n_low)
    sheet.cut("via2", vout_x, strap_y["xcrp"][0])
    sheet.wire("met3", [(vout_x, n_low), (vout_x, strap_y["xcrp"][0])], 0.3)
    sheet.label("met2", "VOUT", east - 0.3, n_low)

    # EXC: under the south dummy row to the sensor side
    # The drop runs east of the last delay MIM to stay clear of its plate.
    exc_x, drop_x, exc_y = 74.0, 78.6, rows[0]
    sheet.cut("via2", exc_x, n_high)
    sheet.cut("via2", exc_x, strap_y["xex2p"][1])
    sheet.wire("met3", [(exc_x, n_high), (exc_x, strap_y["xex2p"][1])], 0.3)
    sheet.wire("met2", [(exc_x, n_high), (drop_x, n_high)], 0.32)
    sheet.cut("via2", drop_x, n_high)
    sheet.cut("via2", drop_x, exc_y)
    sheet.wire("met3", [(drop_x, exc_y), (drop_x, n_high)], 0.3)
    sheet.wire("met2", [(drop_x, exc_y), (east, exc_y)], 0.32)
    sheet.label("met2", "EXC", east - 0.3, exc_y)

    # VR2 from the PMOS half down to the NMOS half
    vr2_x = 71.6
    sheet.wire("met2", [(vr2_x, strap_y["xex2p"][0]), (switch_x["xex2p"], strap_y["xex2p"][0])], 0.32)
    sheet.cut("via2", vr2_x, n_low)
    sheet.cut("via2", vr2_x, strap_y["xex2p"][0])
    sheet.wire("met3", [(vr2_x, n_low), (vr2_x, strap_y["xex2p"][0])], 0.3)
    sheet.label("met2", "VR2", switch_x["xex2n"] - 0.48, n_low)
    sheet.label("met2", "VR1", switch_x["xcr1"] - 0.48, n_low)

    # supplies and clock
    sheet.label("met1", "VSS", x_west, 0, 0.4)
    sheet.label("met1", "VDD", x_west, vdd_y, 0.4)
    sheet.label("met2", "CLK", x_west, track_y["CLK"])
    return sheet


def write(layout, sheet, out):
    path = out / f"{sheet.cell.name}.gds"
    layout.write(str(path))
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        with tempfile.TemporaryDirectory() as scratch:
            sheet = CELLS[name](layout, Path(scratch))
        print(f"wrote {write(layout, sheet, out)}")


CELLS = {"ridcav_bias": draw_bias, "ridcav_opamp": draw_opamp, "ridcav_switches": draw_switches}

if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        sys.exit(1)
