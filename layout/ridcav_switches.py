"""Ridcav switch network with its phase generator and CF."""

from ridcav_layout import MIM_SURROUND, Sheet, build, generate, mim, snap, terminals

# logic gates, one column per NMOS and PMOS pair: (nmos, pmos) and pins (left strip, gate, right strip)
COLUMNS = [
    ("xdl1n", "xdl1p"), ("xdl2n", "xdl2p"), ("xin1n", "xin1p"), ("xin2n", "xin2p"),
    ("xg1na", "xg1pa"), ("xg1nb", "xg1pb"), ("xg2na", "xg2pa"), ("xg2nb", "xg2pb"),
    ("xe1n", "xe1p"), ("xe2n", "xe2p"), ("xe3n", "xe3p"), ("xe4n", "xe4p"),
    ("xd1n", "xd1p"), ("xd2n", "xd2p"), ("xg3na", "xg3pa"), ("xg3nb", "xg3pb"),
    ("xs1n", "xs1p"), ("xo1n", "xo1p"), ("xo2n", "xo2p"), ("xo3n", "xo3p"),
    ("xs2n", "xs2p"), ("xs3n", "xs3p"), ("xo4n", "xo4p"), ("xo5n", "xo5p"), ("xo6n", "xo6p"),
    ("xf1n", "xf1p"), ("xf2n", "xf2p"),
]
INVERTERS = {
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
PINS = {}
for _name, (_gate, _out, _wn, _wp) in INVERTERS.items():
    PINS[_name + "n"] = ("VSS", _gate, _out)
    PINS[_name + "p"] = ("VDD", _gate, _out)
# NOR gates: the series PMOS pair shares the middle node
for _g, _a, _b, _out, _mid in [("xg1", "clkb", "fb2", "ph1c", "ph1c_m"),
                               ("xg2", "clki", "fb1", "ph2c", "ph2c_m"),
                               ("xg3", "ph1c", "ph1d", "ph1s_n", "ph1s_m")]:
    PINS[_g + "na"] = (_out, _a, "VSS")
    PINS[_g + "pa"] = ("VDD", _a, _mid)
    PINS[_g + "nb"] = ("VSS", _b, _out)
    PINS[_g + "pb"] = (_mid, _b, _out)

# switches: (even strips net, odd strips net, gate net, even strips on the upper strap)
SWITCHES = {
    "xex2n": ("VR2", "EXC", "PH1", False), "xex1": ("VR1", "EXC", "PH2", False),
    "xcr1": ("VR1", "CFR", "PH1", False), "xcrn": ("VOUT", "CFR", "PH2", False),
    "xrst": ("SNS", "VOUT", "PH1E", True),
    "xex2p": ("VR2", "EXC", "PH1B", False), "xcrp": ("VOUT", "CFR", "PH2B", False),
}

DEVICES = {}
for _name, (_gate, _out, _wn, _wp) in INVERTERS.items():
    DEVICES[_name + "n"] = ("nfet_01v8", {"w": _wn, "l": 0.5 if _wn == 0.42 else 0.15,
                                                   "nf": 1, "botc": 0})
    DEVICES[_name + "p"] = ("pfet_01v8", {"w": _wp, "l": 0.15, "nf": 1, "topc": 0})
for _g in ("xg1", "xg2", "xg3"):
    for _s in ("a", "b"):
        DEVICES[_g + "n" + _s] = ("nfet_01v8", {"w": 1, "l": 0.15, "nf": 1, "botc": 0})
        DEVICES[_g + "p" + _s] = ("pfet_01v8", {"w": 4, "l": 0.15, "nf": 1, "topc": 0})
DEVICES.update({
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
})

# MIM sides (um), equal to the schematic's xcf1 to xcf10 and xcd0 to xcd3
CF_UNIT = 7.45
DELAY_CAPS = {"xcd0": 8, "xcd1": 5, "xcd2": 6, "xcd3": 6}

TRACKS = [
    "CLK", "clkd_n", "clkd_r", "clkd", "clkb", "clki", "fb2", "fb1", "ph1c_m", "ph1c", "ph2c_m",
    "ph2c", "ph1e_a", "ph1e_b", "ph1e_n", "lead_a", "lead_r", "ph1d", "ph1s_m", "ph1s_n",
    "ph1s", "ph1m", "ph2s_n", "ph2s", "ph2m", "fb1_r", "fb2_r",
    "PH1E", "PH1", "PH1B", "PH2", "PH2B",
]
COLUMN = 2.6    # logic column pitch
TRACK = 0.6     # channel track pitch
RISER = 0.23    # met1 riser width


def draw_switches(layout, scratch):
    sheet = Sheet(layout, "ridcav_switches")
    cells = generate(layout, DEVICES, scratch)
    rise = RISER

    def boxes(cell, layer):
        dbu = layout.dbu
        return [(s.bbox().left * dbu, s.bbox().bottom * dbu, s.bbox().right * dbu, s.bbox().top * dbu)
                for s in cell.shapes(sheet.layer(layer)).each()]

    def mos_parts(inst):
        strips, pads, _ = terminals(sheet, inst)
        return strips, pads, sheet.shapes(inst, "tap")

    # rows: NMOS ring bottom bars on y = 0, PMOS ring top bars on y_vdd
    def place_n(name, x):
        cell = cells[name]
        bar = min(boxes(cell, "tap"), key=lambda b: b[1])
        return sheet.place(cell, x, -(bar[1] + bar[3]) / 2)

    n_insts, p_insts = {}, {}
    column_x = {}
    for index, (nmos, pmos) in enumerate(COLUMNS):
        column_x[nmos] = column_x[pmos] = index * COLUMN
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
    track_y = {net: channel + TRACK * i for i, net in enumerate(TRACKS)}
    p_bottom = channel + TRACK * len(TRACKS) + 0.4

    heights = {}
    for name in [p for _, p in COLUMNS] + ["xex2p", "xcrp"]:
        b = cells[name].dbbox()
        heights[name] = b.top - b.bottom
    vdd_y = p_bottom + max(heights.values()) - 0.265

    def place_p(name, x):
        cell = cells[name]
        bar = max(boxes(cell, "tap"), key=lambda b: b[3])
        return sheet.place(cell, x, vdd_y - (bar[1] + bar[3]) / 2)

    for nmos, pmos in COLUMNS:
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
    for name, (left, gate, right) in PINS.items():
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
    for name, (even, odd, gate, even_up) in SWITCHES.items():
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
        x, y = (snap(v) for v in point)
        sheet.via(x, y, "met1", "met3")
        low = y
        if cap:
            size = DELAY_CAPS[cap]
            _, plate, lead = mim(sheet, size, size, x, cap_top - size / 2 - MIM_SURROUND)
            low = cap_top + 1.4
            sheet.cut("via3", x, low)
            sheet.box("met4", lead.left, lead.top, lead.right, low)
            cap_ends.append((x, plate.bottom))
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
    for net, x in (("PH1B", 17 * COLUMN + 1.3), ("PH1", 19 * COLUMN + 1.3),
                   ("PH2B", 22 * COLUMN + 1.3), ("PH2", 24 * COLUMN + 1.3)):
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
    half_w = half_h = CF_UNIT / 2 + MIM_SURROUND
    # Separate bottom plates need 1.2 um, so every unit stands off its neighbours by that much.
    plate_gap = 1.2
    pitch = 2 * half_w + plate_gap
    cols = [array_x + half_w + c * pitch for c in range(7)]
    rows = [mid - 5.4 - pitch, mid - 5.4, mid + 5.4, mid + 5.4 + pitch]
    east = cols[6] + half_w + 1.0

    # CF units: top plates straight into the SNS bus
    for c in range(1, 6):
        _, _, lead = mim(sheet, CF_UNIT, CF_UNIT, cols[c], rows[1], "top")
        sheet.box("met4", lead.left, lead.top, lead.right, mid)
        _, _, lead = mim(sheet, CF_UNIT, CF_UNIT, cols[c], rows[2], "bottom")
        sheet.box("met4", lead.left, mid, lead.right, lead.bottom)
    sheet.box("met3", cols[1] - half_w, rows[1] - half_h, cols[5] + half_w, rows[2] + half_h)

    # dummies: bottom plates merged into a ring open to the west at the bus, each
    # top plate tied to the ring by a via3 in the gap next to it
    ring = [(c, r) for c in range(7) for r in (0, 3)] + [(c, r) for c in (0, 6) for r in (1, 2)]
    for c, r in ring:
        if r in (0, 3):
            side = "left" if c == 6 else "right"
        else:
            side = "bottom" if r == 1 else "top"
        _, _, lead = mim(sheet, CF_UNIT, CF_UNIT, cols[c], rows[r], side)
        dx, dy = {"right": (1, 0), "left": (-1, 0), "top": (0, 1), "bottom": (0, -1)}[side]
        tie = (cols[c] + dx * pitch / 2, rows[r] + dy * pitch / 2)
        sheet.box("met4", min(lead.left, tie[0]), min(lead.bottom, tie[1]),
                  max(lead.right, tie[0]), max(lead.top, tie[1]))
        sheet.cut("via3", *tie)
    for r in (0, 3):
        sheet.box("met3", cols[0] - half_w, rows[r] - half_h, cols[6] + half_w, rows[r] + half_h)
    for c in (0, 6):
        sheet.box("met3", cols[c] - half_w, rows[0] - half_h, cols[c] + half_w, rows[1] + half_h)
        sheet.box("met3", cols[c] - half_w, rows[2] - half_h, cols[c] + half_w, rows[3] + half_h)
    sheet.box("met3", cols[6] - half_w, rows[1], cols[6] + half_w, rows[2])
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


if __name__ == "__main__":
    build(draw_switches)
