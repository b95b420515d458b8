"""Ridcav trim comparator: preamplifier, StrongARM latch and SR latch."""

import klayout.db as db

from ridcav_layout import LAYER, MIM_SURROUND, Sheet, build, generate, mim, snap, tap_ring, terminals

PAIR_CONTACTS = {"diffcov": 20, "viasrc": 20, "viadrn": 20}

DEVICES = {
    # xm1 and xm2 in one row, two fingers at a time. The sources and drains are contacted
    # over the middle fifth of each finger only: full-width strips put 12 fF between OA and
    # INP, and the latch's reset kick through it reached SNS as 0.2 LSB in a trim.
    "pair_row": ("pfet_01v8_lvt", {"w": 20, "l": 1.5, "nf": 16, "guard": 0, **PAIR_CONTACTS}),
    "pair_dummy": ("pfet_01v8_lvt", {"w": 20, "l": 1.5, "nf": 1, "guard": 0, **PAIR_CONTACTS}),
    "xmt": ("pfet_01v8", {"w": 2, "l": 0.5, "nf": 3, "botc": 0}),
    "xme": ("pfet_01v8", {"w": 4, "l": 0.18, "nf": 1, "botc": 0}),
    # xr1 and xr2: nine legs that Magic reads as 166 um in all
    "load": ("res_high_po_0p69", {"l": 18.5, "nx": 9, "snake": 1, "guard": 0}),
    # xml0 as two 8 um fingers at the ends of the latch, so CKB reaches it from outside
    "xml0": ("pfet_01v8", {"w": 8, "l": 0.18, "nf": 1, "topc": 0}),
    "xml1": ("pfet_01v8_lvt", {"w": 8, "l": 0.5, "nf": 4, "botc": 0}),
    "xml3": ("pfet_01v8_lvt", {"w": 4, "l": 0.35, "nf": 1, "topc": 0}),
    "reset": ("nfet_01v8", {"w": 0.5, "l": 0.18, "nf": 1, "topc": 0}),
    # small devices, gates toward the channel
    "p1": ("pfet_01v8", {"w": 1, "l": 0.18, "nf": 1, "topc": 0}),
    "p2": ("pfet_01v8", {"w": 2, "l": 0.18, "nf": 1, "topc": 0}),
    "p4": ("pfet_01v8", {"w": 4, "l": 0.18, "nf": 1, "topc": 0}),
    "n0p5": ("nfet_01v8", {"w": 0.5, "l": 0.18, "nf": 1, "botc": 0}),
    "n1": ("nfet_01v8", {"w": 1, "l": 0.18, "nf": 1, "botc": 0}),
    "n1p5": ("nfet_01v8", {"w": 1.5, "l": 0.18, "nf": 1, "botc": 0}),
    "n2": ("nfet_01v8", {"w": 2, "l": 0.18, "nf": 1, "botc": 0}),
}

# logic columns west to east, (NMOS, PMOS), each (cell, left strip, gate, right strip)
LOGIC = [
    (("n0p5", "VSS", "EN", "ENB"), ("p1", "VDD", "EN", "ENB")),      # xmen2, xmen1
    (("n1", "CKN", "CLK", "NA"), ("p1", "VDD", "CLK", "CKN")),       # xmna3, xmna1
    (("n1", "NA", "EN", "VSS"), ("p1", "VDD", "EN", "CKN")),         # xmna4, xmna2
    (("n1", "VSS", "CKN", "CK"), ("p2", "VDD", "CKN", "CK")),        # xmck2, xmck1
    (("n2", "VSS", "CK", "CKB"), ("p4", "VDD", "CK", "CKB")),        # xmck4, xmck3
    (("n1", "VSS", "QB", "OUT"), ("p2", "VDD", "QB", "OUT")),        # xmo2, xmo1
    (("n1p5", "VSS", "EN", "B2"), ("p1", "VDD", "EN", "QB")),        # xmb6, xmb3
    (("n1p5", "B2", "Q", "B1"), ("p1", "VDD", "Q", "QB")),           # xmb5, xmb2
    (("n1p5", "B1", "RN", "QB"), ("p1", "VDD", "RN", "QB")),         # xmb4, xmb1
    (("n1", "VSS", "QB", "Q1"), ("p1", "VDD", "QB", "Q")),           # xmq4, xmq2
    (("n1", "Q1", "SN", "Q"), ("p1", "VDD", "SN", "Q")),             # xmq3, xmq1
]

# latch, west half from the axis out as (cell, left strip, gate, right strip);
# the east half is its mirror image with the nets of MIRROR
LATCH_P = [
    ("xml3", "PA", "XB", "XA"),       # xml3
    ("xml1", None, "OA", None),       # xml1, strips SL PA SL PA SL
    ("p1", "SN", "XA", "VDD"),        # xmia1
    ("xml0", "VDD", "CKB", "SL"),     # one finger of xml0
]
LATCH_N = [
    ("n2", "VSS", "XB", "XA"),        # xml5
    ("reset", "VSS", "CKB", "XA"),    # xmr3
    ("reset", "PA", "CKB", "VSS"),    # xmr1
    ("n0p5", "SN", "XA", "VSS"),      # xmia2
]
MIRROR = {"XA": "XB", "XB": "XA", "PA": "PB", "PB": "PA", "SN": "RN", "OA": "OB"}

# channel rows, counted up from the NMOS row. XA and XB run between two VSS shields,
# and every XA and XB riser spans both of their rows, so each crosses the other as
# often and on the same layers.
ROW = {"CLK": 0, "NA": 0, "B2": 0, "Q1": 0,
       "ENB": 1, "CKN": 1, "OUT": 1, "B1": 1, "RN": 1, "XB": 1,
       "EN": 2, "Q": 2, "XA": 2,
       "CK": 3, "QB": 3,
       "CKB": 4, "SN": 4, "PA": 4, "PB": 4}
CROSS = (1, 2)
# RN leaves the latch on the row that SN takes
LATCH_ROW = {"RN": 4}

GAP = 0.5           # between neighbouring devices' implant outlines
PITCH = 0.6         # channel rows
TRACK = 0.32        # channel track width
RISER = 0.23        # metal1 riser width
JOG = 0.52          # strip risers stand this far from their device's gate
RAIL = 0.4
STRAP = 0.6         # metal3 runs
COLUMN = 2.6        # logic column pitch
LOGIC_EAST = -16.0  # the logic column next to the latch
WEST = -44.5
RING = 0.5          # drawn tap rings
DUMMY_GAP = 0.3     # diffusion break before a pair dummy
PAIR_HALF = 11.5    # pair row centre to its ring, room for the gate buses
CKB_X = 13.8        # CKB runs up both sides of the latch
RN_X = 12.9         # RN leaves the latch here for the SR latch
VSS_X = 21.5        # VSS strap up the east side to the load resistors
KICK_CAP = 9.8      # side of xc1 and xc2, equal to the schematic's
EAST = 22.5

# input pair finger pairs west to east, A = xm1 (INP, OA), B = xm2 (INN, OB). The
# order is common centroid and turns into its own complement under the mirror.
PAIR_PATTERN = "ABBABAAB"


def bars(sheet, inst):
    """Bottom and top bars of a generated guard ring."""
    flat = [box for box in sheet.shapes(inst, "tap") if box.width > box.height]
    return min(flat, key=lambda box: box.y), max(flat, key=lambda box: box.y)


def cell_bars(layout, cell):
    index = layout.layer(*LAYER["tap"])
    flat = [shape.bbox() for shape in cell.shapes(index).each()]
    ys = [box.center().y * layout.dbu for box in flat if box.width() > box.height()]
    return min(ys), max(ys)


def put(sheet, cell, x, bar_y, edge, mirror=False):
    """Places a device with the given bar of its guard ring on bar_y, mirrored
    west to east if asked."""
    low, high = cell_bars(sheet.layout, cell)
    y = bar_y - (low if edge == "bottom" else high)
    return sheet.place(cell, x, y, 180 if mirror else 0, mirror)


def tie(sheet, bar, rail_y):
    """Contacts a guard ring bar on metal1 and straps it to the rail at rail_y."""
    sheet.box("met1", bar.left, bar.y - 0.145, bar.right, bar.y + 0.145)
    sheet.box("met1", bar.left, min(bar.y, rail_y), bar.right, max(bar.y, rail_y))
    count = int((bar.width - 0.4) / 0.36) + 1
    start = bar.x - (count - 1) * 0.36 / 2
    for k in range(count):
        x = snap(start + k * 0.36)
        sheet.box("mcon", x - 0.085, bar.y - 0.085, x + 0.085, bar.y + 0.085)


def half_width(cell):
    return cell.dbbox().width() / 2


class Channel:
    """Risers from the devices to the channel rows, and the metal2 tracks they meet."""

    def __init__(self, sheet, bottom):
        self.sheet = sheet
        self.rows = [bottom + PITCH * k for k in range(5)]
        self.tracks = {}

    def y(self, net):
        return self.rows[ROW[net]]

    def drop(self, net, x, y, row=None):
        """Metal1 from (x, y) to the net's row, with a via1 there. XA and XB risers
        run on across both crossing rows."""
        row = ROW[net] if row is None else row
        ends = [y, self.rows[row]]
        if net in ("XA", "XB"):
            ends += [self.rows[cross] for cross in CROSS]
        self.sheet.wire("met1", [(x, min(ends)), (x, max(ends))], RISER)
        self.sheet.cut("via1", x, self.rows[row])
        self.reach(net, x, row)

    def reach(self, net, x, row=None):
        row = ROW[net] if row is None else row
        self.tracks.setdefault((net, row), []).append(x)

    def strip(self, strip, center, net, below, row=None):
        """Riser from a source or drain strip, jogged clear of the gate riser."""
        side = 1 if strip.x > center else -1
        x = center + JOG * side
        end = strip.top if below else strip.bottom
        jog = end - RISER if below else end + RISER
        self.sheet.box("met1", strip.x - 0.115 * side, jog, x + 0.115 * side, end)
        self.drop(net, x, (jog + end) / 2, row)

    def draw(self):
        for (_, row), xs in self.tracks.items():
            y = self.rows[row]
            self.sheet.wire("met2", [(min(xs), y), (max(xs), y)], TRACK)


def rail_strip(sheet, strip, bar):
    """Source strip tied to a guard ring bar on li."""
    if bar.y < strip.y:
        sheet.box("li", strip.x - 0.085, bar.top, strip.x + 0.085, strip.bottom + 0.1)
    else:
        sheet.box("li", strip.x - 0.085, strip.top - 0.1, strip.x + 0.085, bar.bottom)


def small(sheet, channel, inst, pins, below, rows=None):
    """A one-finger device: rail strips to its ring, the rest and the gate to the channel.
    Returns the gate pad."""
    strips, pads, _ = terminals(sheet, inst)
    low, high = bars(sheet, inst)
    pad = pads[0]
    far = low if pad.y > strips[0].y else high
    left, gate, right = pins
    center = (strips[0].x + strips[1].x) / 2
    for strip, net in zip(strips, (left, right)):
        if net in ("VDD", "VSS"):
            rail_strip(sheet, strip, far)
        elif net is not None:
            channel.strip(strip, center, net, below, (rows or {}).get(net))
    if gate is not None:
        channel.drop(gate, pad.x, pad.y)
    return pad


def end_contact(sheet, x, y):
    """Metal1 over a resistor's li end, contacted along its length."""
    for dy in (-0.72, -0.36, 0.0, 0.36, 0.72):
        sheet.box("mcon", x - 0.085, y + dy - 0.085, x + 0.085, y + dy + 0.085)
    sheet.box("met1", x - 0.2, y - 0.9, x + 0.2, y + 0.9)


def mirrored(pins):
    left, gate, right = pins
    return tuple(MIRROR.get(net, net) if net else net for net in (right, gate, left))


def draw_comparator(layout, scratch):
    sheet = Sheet(layout, "ridcav_comparator")
    dev = generate(layout, DEVICES, scratch)

    # NMOS row under the channel, PMOS row over it, each as tall as its tallest device
    low, high = cell_bars(layout, dev["n2"])
    n_top = high - low
    channel = Channel(sheet, n_top + 0.8)
    p_bottom = channel.rows[-1] + 0.8
    low, high = cell_bars(layout, dev["xml1"])
    vdd_y = p_bottom + high - low
    ckb_y, rn_y = -1.0, -1.8

    # latch columns, west half
    p_half = [half_width(dev[cell]) for cell, *_ in LATCH_P]
    n_half = [half_width(dev[cell]) for cell, *_ in LATCH_N]
    first = GAP / 2 + max(p_half[0], n_half[0])
    p_x = [first]
    for a, b in zip(p_half, p_half[1:]):
        p_x.append(p_x[-1] + a + GAP + b)
    n_x = [first]
    for a, b in zip(n_half, n_half[1:]):
        n_x.append(n_x[-1] + a + GAP + b)
    # the inverters on XA and XB share one column
    p_x[2] = n_x[3] = max(p_x[2], n_x[3])
    p_x[3] = p_x[2] + p_half[2] + GAP + p_half[3]

    # latch PMOS
    sl_y = p_bottom + 6.5
    sl_x = []
    oa_x = None
    xml0_pads = []
    for sign in (-1, 1):
        for (cell, *pins), x in zip(LATCH_P, p_x):
            inst = put(sheet, dev[cell], sign * x, p_bottom, "bottom", sign > 0)
            high = bars(sheet, inst)[1]
            tie(sheet, high, vdd_y)
            nets = tuple(pins) if sign < 0 else mirrored(pins)
            if cell == "xml1":
                strips, pads, _ = terminals(sheet, inst)
                for k, strip in enumerate(strips):
                    if k % 2:
                        channel.drop("PA" if sign < 0 else "PB", strip.x, strip.bottom + 0.1)
                    else:
                        sheet.cut("via1", strip.x, sl_y)
                        sl_x.append(strip.x)
                pad_y = pads[0].y
                sheet.box("met1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
                sheet.via(sign * x, pad_y, "met1", "met3")
                if sign < 0:
                    oa_x, oa_y = x, pad_y
            elif cell == "xml0":
                strips, pads, _ = terminals(sheet, inst)
                left, _, right = nets
                for strip, net in zip(strips, (left, right)):
                    if net == "SL":
                        sheet.cut("via1", strip.x, sl_y)
                        sl_x.append(strip.x)
                    else:
                        rail_strip(sheet, strip, high)
                xml0_pads.append(pads[0])
            else:
                small(sheet, channel, inst, nets, below=False, rows=LATCH_ROW)
    sheet.wire("met2", [(min(sl_x), sl_y), (max(sl_x), sl_y)], 0.4)

    # latch NMOS
    reset_pads = []
    for sign in (-1, 1):
        for (cell, *pins), x in zip(LATCH_N, n_x):
            inst = put(sheet, dev[cell], sign * x, n_top, "top", sign > 0)
            low, high = bars(sheet, inst)
            tie(sheet, low, 0.0)
            nets = tuple(pins) if sign < 0 else mirrored(pins)
            if cell == "reset":
                strips, pads, _ = terminals(sheet, inst)
                left, _, right = nets
                center = (strips[0].x + strips[1].x) / 2
                for strip, net in zip(strips, (left, right)):
                    if net == "VSS":
                        rail_strip(sheet, strip, high)
                    else:
                        channel.strip(strip, center, net, below=True)
                reset_pads.append(pads[0])
            else:
                small(sheet, channel, inst, nets, below=True, rows=LATCH_ROW)

    # XA and XB shields
    shield_x = p_x[3]
    for row in (0, 3):
        sheet.wire("met2", [(-shield_x, channel.rows[row]), (shield_x, channel.rows[row])], TRACK)
    for x in (-shield_x, shield_x):
        sheet.wire("met1", [(x, 0.0), (x, channel.rows[3])], RISER)
        for row in (0, 3):
            sheet.cut("via1", x, channel.rows[row])

    # logic
    column_x = [LOGIC_EAST - (len(LOGIC) - 1 - k) * COLUMN for k in range(len(LOGIC))]
    for x, (nmos, pmos) in zip(column_x, LOGIC):
        n_inst = put(sheet, dev[nmos[0]], x, n_top, "top")
        tie(sheet, bars(sheet, n_inst)[0], 0.0)
        small(sheet, channel, n_inst, nmos[1:], below=True)
        p_inst = put(sheet, dev[pmos[0]], x, p_bottom, "bottom")
        tie(sheet, bars(sheet, p_inst)[1], vdd_y)
        small(sheet, channel, p_inst, pmos[1:], below=False)
    ckb_drop = column_x[4] + JOG
    rn_rise = column_x[8]
    out_x = column_x[5] + JOG

    # CKB stays out of the latch's channel. A bus under the VSS rail feeds the resets
    # and runs up both sides to the xml0 fingers.
    sheet.via(ckb_drop, channel.y("CKB"), "met2", "met3")
    sheet.wire("met3", [(ckb_drop, channel.y("CKB")), (ckb_drop, ckb_y)], 0.3)
    sheet.cut("via2", ckb_drop, ckb_y)
    sheet.wire("met2", [(ckb_drop, ckb_y), (CKB_X, ckb_y)], 0.4)

    # The reset pads sit between the strips and the tied ring bar, so their via1
    # takes the narrow enclosure across.
    for pad in reset_pads:
        sheet.box("met1", pad.x - 0.16, pad.y - 0.13, pad.x + 0.16, pad.y + 0.13)
        sheet.box("via1", pad.x - 0.075, pad.y - 0.075, pad.x + 0.075, pad.y + 0.075)
        sheet.box("met2", pad.x - 0.15, pad.y - 0.16, pad.x + 0.15, pad.y + 0.16)
        sheet.wire("met2", [(pad.x, pad.y), (pad.x, ckb_y)], 0.3)

    for pad in xml0_pads:
        side = 1 if pad.x > 0 else -1
        sheet.cut("via2", side * CKB_X, ckb_y)
        sheet.wire("met3", [(side * CKB_X, ckb_y), (side * CKB_X, pad.y)], 0.3)
        sheet.via(side * CKB_X, pad.y, "met1", "met3")
        sheet.wire("met1", [(side * CKB_X, pad.y), (pad.x, pad.y)], 0.23)

    # RN round under the CKB bus to the SR latch
    channel.reach("RN", RN_X, 4)
    sheet.via(RN_X, channel.y("SN"), "met2", "met3")
    sheet.wire("met3", [(RN_X, channel.y("SN")), (RN_X, rn_y)], 0.3)
    sheet.cut("via2", RN_X, rn_y)
    sheet.wire("met2", [(RN_X, rn_y), (rn_rise, rn_y)], 0.4)
    sheet.cut("via2", rn_rise, rn_y)
    sheet.wire("met3", [(rn_rise, rn_y), (rn_rise, channel.y("RN"))], 0.3)
    sheet.cut("via2", rn_rise, channel.y("RN"))

    # tracks
    channel.reach("CKB", ckb_drop)
    for net in ("CLK", "EN", "ENB"):
        channel.reach(net, WEST)
    channel.draw()

    # rails
    sheet.wire("met1", [(WEST, 0.0), (VSS_X, 0.0)], RAIL)
    sheet.wire("met1", [(WEST, vdd_y), (VSS_X - 1.5, vdd_y)], RAIL)

    # input pair in its n-tap ring
    dummy_box = dev["pair_dummy"].dbbox()
    diff_half = dev["pair_row"].bbox_per_layer(sheet.layer("diff")).width() * layout.dbu / 2
    dummy_diff = dev["pair_dummy"].bbox_per_layer(sheet.layer("diff")).width() * layout.dbu / 2
    dummy_x = diff_half + DUMMY_GAP + dummy_diff
    ring_half = dummy_x + dummy_box.width() / 2 + 0.4
    ring_bottom = vdd_y + 0.8
    row_y = ring_bottom + RING + PAIR_HALF
    ring_top = row_y + PAIR_HALF + RING
    tap_ring(sheet, (-ring_half, ring_bottom + RING, ring_half, ring_top - RING), RING, "nsdm")
    sheet.box("met1", -ring_half - RING, vdd_y, ring_half + RING, ring_bottom + 0.2)
    row = sheet.place(dev["pair_row"], 0, row_y)
    dummies = [sheet.place(dev["pair_dummy"], -dummy_x, row_y),
               sheet.place(dev["pair_dummy"], dummy_x, row_y)]
    for name in ("psdm", "lvtn"):
        index = sheet.layer(name)
        boxes = [inst.cell.bbox_per_layer(index).transformed(inst.trans) for inst in [row] + dummies]
        sheet.cell.shapes(index).insert(db.Box(min(b.left for b in boxes), min(b.bottom for b in boxes),
                                               max(b.right for b in boxes), max(b.top for b in boxes)))

    # dummies: gate, source and drain on the ring
    for dummy, side in zip(dummies, (-1, 1)):
        strips, pads, _ = terminals(sheet, dummy)
        for pad in pads:
            sheet.box("met1", strips[0].left, pad.bottom, strips[-1].right, pad.top)
        for strip in strips:
            sheet.box("met1", strip.left, pads[0].y, strip.right, pads[-1].y)
        outer = strips[0] if side < 0 else strips[-1]
        sheet.box("met1", min(outer.left, side * (ring_half + RING / 2)), outer.bottom,
                  max(outer.right, side * (ring_half + RING / 2)), outer.top)

    # tail, OA and OB buses
    strips, pads, _ = terminals(sheet, row)
    pair_strips = strips
    bus_y = {"TAIL": (row_y + 1.35, row_y - 1.35), "OA": (row_y + 0.45,), "OB": (row_y - 0.45,)}
    nets = []
    for k, strip in enumerate(strips):
        nets.append("TAIL" if k % 2 == 0 else ("OA" if PAIR_PATTERN[k // 2] == "A" else "OB"))
    for net, ys in bus_y.items():
        xs = [strip.x for strip, name in zip(strips, nets) if name == net]
        for y in ys:
            sheet.wire("met2", [(min(xs) - 0.2, y), (max(xs) + 0.2, y)], 0.4)
            for x in xs:
                sheet.cut("via1", x, y)

    # INP above the row, INN below
    top_pads = sorted((pad for pad in pads if pad.y > row_y), key=lambda pad: pad.x)
    bottom_pads = sorted((pad for pad in pads if pad.y < row_y), key=lambda pad: pad.x)
    inp_y, inn_y = row_y + 10.95, row_y - 10.95
    gate_x = {"A": [], "B": []}
    for k, device in enumerate(PAIR_PATTERN):
        group = top_pads if device == "A" else bottom_pads
        left, right = group[2 * k], group[2 * k + 1]
        sheet.box("met1", left.left, left.bottom, right.right, left.top)
        x = strips[2 * k + 1].x
        y = inp_y if device == "A" else inn_y
        sheet.wire("met1", [(x, left.y), (x, y)], 0.3)
        sheet.cut("via1", x, y)
        gate_x[device].append(x)
    # both run the full width, so OA and OB cross them alike
    sheet.wire("met2", [(-EAST, inp_y), (EAST, inp_y)], 0.4)
    sheet.wire("met2", [(-EAST, inn_y), (EAST, inn_y)], 0.4)

    # tail source and enable switch
    xme_x = -ring_half - RING - 0.8 - half_width(dev["xme"])
    xmt_x = xme_x - half_width(dev["xme"]) - GAP - half_width(dev["xmt"])
    tail_y = bus_y["TAIL"][1]
    tn_y = tail_y + 1.6
    xme = sheet.place(dev["xme"], xme_x, tail_y + 0.8)
    xmt = sheet.place(dev["xmt"], xmt_x, tn_y)
    for inst in (xme, xmt):
        tie(sheet, bars(sheet, inst)[0], vdd_y)
    strips, xme_pads, _ = terminals(sheet, xme)
    sheet.cut("via1", strips[1].x, tail_y)
    sheet.wire("met2", [(strips[1].x, tail_y), (pair_strips[0].x, tail_y)], 0.4)
    sheet.cut("via1", strips[0].x, tn_y)
    tn_x = [strips[0].x]
    xmt_strips, xmt_pads, _ = terminals(sheet, xmt)
    low = bars(sheet, xmt)[0]
    for k, strip in enumerate(xmt_strips):
        if k % 2:
            sheet.cut("via1", strip.x, tn_y)
            tn_x.append(strip.x)
        else:
            rail_strip(sheet, strip, low)
    sheet.wire("met2", [(min(tn_x), tn_y), (max(tn_x), tn_y)], 0.4)

    # VBP and ENB
    vbp = xmt_pads[0]
    sheet.box("met1", xmt_pads[0].left, vbp.bottom, xmt_pads[-1].right, vbp.top)
    sheet.cut("via1", xmt_pads[0].x, vbp.y)
    sheet.wire("met2", [(xmt_pads[0].x, vbp.y), (WEST + 0.6, vbp.y)], 0.4)
    enb_y = max(vbp.y, xme_pads[0].y) + 1.5
    pad = xme_pads[0]
    sheet.cut("via1", pad.x, pad.y)
    sheet.wire("met2", [(pad.x, pad.y), (pad.x, enb_y), (WEST, enb_y)], 0.4)
    sheet.via(WEST, channel.y("ENB"), "met2", "met3")
    sheet.via(WEST, enb_y, "met2", "met3")
    sheet.wire("met3", [(WEST, channel.y("ENB")), (WEST, enb_y)], 0.3)

    # one n-well over every PMOS device
    sheet.box("nwell", WEST + 0.3, p_bottom - 0.4, ring_half + RING + 0.35, ring_top + 0.35)

    # load resistors, mirror images side by side
    load = dev["load"]
    load_box = load.dbbox()
    load_x = 0.7 + load_box.width() / 2
    load_bottom = ring_top + 1.6
    load_y = load_bottom + 1.1 - load_box.bottom
    ends = sorted((shape.dbbox() for shape in load.shapes(sheet.layer("li")).each()),
                  key=lambda box: box.center().y)
    low_end, high_end = ends[0].center(), ends[-1].center()
    inner = (-load_x - load_box.width() / 2 - 0.6, load_bottom + 0.5,
             load_x + load_box.width() / 2 + 0.6, load_y + load_box.top + 0.6)
    tap_ring(sheet, inner, RING, "psdm")
    jog_y = ring_top + 0.8
    for sign in (-1, 1):
        sheet.place(load, sign * load_x, load_y, 180 if sign < 0 else 0, sign < 0)
        # low end to OA or OB
        end_x = sign * (load_x - abs(low_end.x))
        end_y = load_y + low_end.y
        end_contact(sheet, end_x, end_y)
        sheet.via(end_x, end_y, "met1", "met3")
        x = sign * oa_x
        sheet.wire("met3", [(x, oa_y), (x, jog_y), (end_x, jog_y), (end_x, end_y)], STRAP)
        sheet.cut("via2", x, bus_y["OA" if sign < 0 else "OB"][0])

        # high end to the ring
        vss_x = sign * (load_x + abs(high_end.x))
        vss_y = load_y + high_end.y
        end_contact(sheet, vss_x, vss_y)
        sheet.box("met1", vss_x - 0.2, vss_y, vss_x + 0.2, inner[3] + 0.1)

    # xc1 and xc2 beside the resistor ring, top plates down onto the OA and OB runs
    plate = KICK_CAP / 2 + MIM_SURROUND
    cap_x = inner[2] + RING + 0.6 + plate
    cap_y = jog_y + STRAP / 2 + 1.4 + plate
    for sign in (-1, 1):
        x = sign * cap_x
        _, bottom, lead = mim(sheet, KICK_CAP, KICK_CAP, x, cap_y, "bottom")
        sheet.wire("met3", [(sign * oa_x, jog_y), (x, jog_y)], STRAP)
        sheet.box("met4", lead.left, jog_y, lead.right, lead.bottom)
        sheet.cut("via3", x, jog_y)
        ring_x = sign * (inner[2] + RING / 2)
        tab = (bottom.bottom + bottom.top) / 2
        sheet.box("met3", ring_x - sign * 0.25, tab - 0.25, x, tab + 0.25)
        sheet.via(ring_x, tab, "met1", "met3")

    # VSS strap to the resistor ring's far corner, away from the OB run
    top = inner[3] + RING / 2
    sheet.box("met1", VSS_X - 0.5, 0.0, VSS_X + 0.5, top + 0.25)
    sheet.box("met1", inner[2], top - 0.25, VSS_X, top + 0.25)

    # ports
    sheet.label("met1", "VSS", WEST + 0.3, 0.0)
    sheet.label("met1", "VDD", WEST + 0.3, vdd_y)
    sheet.label("met2", "CLK", WEST + 0.2, channel.y("CLK"))
    sheet.label("met2", "EN", WEST + 0.2, channel.y("EN"))
    sheet.label("met2", "OUT", out_x, channel.y("OUT"))
    sheet.label("met2", "INP", EAST - 0.3, inp_y)
    sheet.label("met2", "INN", EAST - 0.3, inn_y)
    sheet.label("met2", "VBP", WEST + 0.9, vbp.y)
    return sheet


if __name__ == "__main__":
    build(draw_comparator)
