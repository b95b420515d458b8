"""Ridcav op-amp: two-stage Miller with a PMOS input pair."""

import klayout.db as db

from ridcav_layout import MIM_SURROUND, Sheet, build, generate, mim, snap, tap_ring, terminals

# generated guard ring, contacted by guard_metal
GUARD = {"guard": 1}

DEVICES = {
    # one row of the input pair: 24 fingers, shared by xm1 and xm2 finger by finger
    "pair_row": ("pfet_01v8_lvt", {"w": 5, "l": 1.5, "nf": 24, "guard": 0, "topc": 0, "botc": 1}),
    "pair_dummy": ("pfet_01v8_lvt", {"w": 5, "l": 1.5, "nf": 1, "guard": 0, "topc": 0, "botc": 1}),
    # xm3 and xm4 on one diffusion
    "mirror_row": ("nfet_01v8_lvt", {"w": 4, "l": 2, "nf": 8, "guard": 0, "topc": 1, "botc": 0}),
    "mirror_dummy": ("nfet_01v8_lvt", {"w": 4, "l": 2, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
    "xm5": ("pfet_01v8", {"w": 2, "l": 0.5, "nf": 40, "topc": 1, "botc": 0, **GUARD}),
    "xm6": ("nfet_01v8_lvt", {"w": 6, "l": 0.75, "nf": 24, "topc": 1, "botc": 0, **GUARD}),
    "xm7": ("pfet_01v8", {"w": 2, "l": 0.5, "nf": 68, "topc": 0, "botc": 1, **GUARD}),
    "xr1": ("res_high_po_1p41", {"l": 5, **GUARD}),
}

# finger pairs of the input rows, A = xm1 (INN, mirror), B = xm2 (INP, first)
PAIR_ROWS = ("ABBAABBAABBA", "BAABBAABBAAB")
# mirror strips left to right: A = xm3 drain (mirror), B = xm4 drain (first), S = VSS
MIRROR_STRIPS = "ASBSASBSA"

WIDTH = 64.0
RAIL = 1.4
RING = 0.5          # drawn tap ring width
RING_GAP = 0.4      # device outline to drawn ring
DUMMY_GAP = 0.3     # diffusion break before a dummy finger
CHANNEL = 3.0       # between the gate pads of the two pair rows, keeps INN off INP
STRAP = 0.8         # metal3 straps
CC_UNIT = 17.5      # side of each Cc unit, equal to the schematic's xc1 to xc3
CC_SPAN = (2.0, 62.48)  # the OUT plate under the op-amp, out to the xm7 drain strap


def midpoint(box):
    """Centre of a box, on the 10 nm grid so that cuts stay on grid."""
    return snap((box[0] + box[2]) / 2, 0.01), snap((box[1] + box[3]) / 2, 0.01)


def guard_metal(sheet, inst):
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
            along = snap(start + k * 0.36)
            x, y = (along, across) if horizontal else (across, along)
            sheet.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def cover(sheet, insts, layer):
    """One implant box over a row and its dummies, to close the gaps between them."""
    index = sheet.layout.layer(*layer)
    boxes = [inst.cell.bbox_per_layer(index).transformed(inst.trans) for inst in insts]
    boxes = [box for box in boxes if not box.empty()]
    sheet.cell.shapes(index).insert(db.Box(min(b.left for b in boxes), min(b.bottom for b in boxes),
                                           max(b.right for b in boxes), max(b.top for b in boxes)))


def extent(insts):
    dbu = insts[0].cell.layout().dbu
    boxes = [inst.bbox() for inst in insts]
    return (min(b.left for b in boxes) * dbu, min(b.bottom for b in boxes) * dbu,
            max(b.right for b in boxes) * dbu, max(b.top for b in boxes) * dbu)


def put(sheet, device, left, bottom, mirror=False):
    """Places a device with its outline's lower left corner at (left, bottom)."""
    box = device.dbbox()
    low = -box.top if mirror else box.bottom
    return sheet.place(device, left - box.left, bottom - low, 0, mirror)


def ring(sheet, outline, implant):
    """Tap ring inside the outline (x1, y1, x2, y2), contacted up to metal1."""
    x1, y1, x2, y2 = outline
    tap_ring(sheet, (x1 + RING, y1 + RING, x2 - RING, y2 - RING), RING, implant)


def place_row(sheet, row, dummy, x, y, mirror=False):
    """Active row centred at (x, y) and one dummy finger on its own diffusion at each end."""
    main = sheet.place(row, x, y, 0, mirror)
    diff = sheet.shapes(main, "diff")[0]
    half = (dummy.bbox_per_layer(sheet.layer("diff")).width() * sheet.layout.dbu) / 2
    offset = (diff[2] - diff[0]) / 2 + DUMMY_GAP + half
    ends = [sheet.place(dummy, x - offset, y, 0, mirror), sheet.place(dummy, x + offset, y, 0, mirror)]
    return main, ends


def tie_dummy(sheet, dummy, ring_x):
    """Gate, source and drain of a dummy finger joined on metal1 and run to the ring."""
    strips, pads, _ = terminals(sheet, dummy)
    pad = pads[0]
    sheet.box("met1", strips[0][0], pad[1], strips[-1][2], pad[3])
    for strip in strips:
        sheet.box("met1", strip[0], min(strip[1], pad[1]), strip[2], max(strip[3], pad[3]))
    outer = strips[0] if ring_x < strips[0][0] else strips[-1]
    sheet.box("met1", min(outer[0], ring_x), outer[1], max(outer[2], ring_x), outer[3])


def bus(sheet, strips, nets, net, y, width):
    """Metal2 bus across a row at y, with a via1 on every strip of net."""
    chosen = [midpoint(strip)[0] for strip, name in zip(strips, nets) if name == net]
    sheet.wire("met2", [(min(chosen) - 0.2, y), (max(chosen) + 0.2, y)], width)
    for x in chosen:
        sheet.cut("via1", x, y)


def rail_bus(sheet, strips, sides, nets, net, y, width):
    """Metal2 bus from one side of a guard ring to the other at y, with a via1 on the
    ring's sides and on every strip of net."""
    ends = [midpoint(sides[0])[0], midpoint(sides[-1])[0]]
    sheet.wire("met2", [(ends[0], y), (ends[1], y)], width)
    for x in [midpoint(strip)[0] for strip, name in zip(strips, nets) if name == net] + ends:
        sheet.cut("via1", x, y)


def array(sheet, inst, rail, net, inset, width):
    """A finger array with rail on its even strips and net on its odd ones: a bus for
    net along the bottom of the strips, one for rail along their top tied to the
    guard ring, and the gate pads joined on metal1."""
    strips, pads, sides = terminals(sheet, inst)
    nets = [rail if k % 2 == 0 else net for k in range(len(strips))]
    net_y, rail_y = strips[0][1] + inset, strips[0][3] - inset
    bus(sheet, strips, nets, net, net_y, width)
    rail_bus(sheet, strips, sides, nets, rail, rail_y, width)
    sheet.box("met1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    return strips, pads, net_y, rail_y


def draw_opamp(layout, scratch):
    sheet = Sheet(layout, "ridcav_opamp")
    dev = generate(layout, DEVICES, scratch)
    width = WIDTH

    # rails
    sheet.box("met1", 0, 0, width, RAIL)
    sheet.box("met2", 0, 0, width, RAIL)
    for k in range(int(width / 2)):
        sheet.cut("via1", 1 + 2 * k, RAIL / 2)

    # compensation capacitors, bottom plates (OUT) merged on metal3
    plate = CC_UNIT + 2 * MIM_SURROUND
    cap_box = (CC_SPAN[0], 2.0, CC_SPAN[1], 2.0 + plate)
    center = (cap_box[0] + cap_box[2]) / 2
    cap_y = (cap_box[1] + cap_box[3]) / 2
    pitch = (cap_box[2] - cap_box[0] - plate) / 2
    leads = [mim(sheet, CC_UNIT, CC_UNIT, cap_box[0] + plate / 2 + k * pitch, cap_y, "top")[2]
             for k in range(3)]
    sheet.box("met3", *cap_box)

    # top plates (miller) joined by a metal4 bar above the array
    bar_y = cap_box[3] + 1.3
    for lead in leads:
        sheet.box("met4", lead.left, lead.top, lead.right, bar_y)

    # NMOS row: mirror block, xm6 and the zero resistor
    row_bottom = bar_y + 1.2
    mirror_box = dev["mirror_row"].dbbox()
    dummy_half = dev["mirror_dummy"].dbbox().width() / 2
    diff_half = dev["mirror_row"].bbox_per_layer(sheet.layer("diff")).width() * layout.dbu / 2
    dummy_diff = dev["mirror_dummy"].bbox_per_layer(sheet.layer("diff")).width() * layout.dbu / 2
    half = diff_half + DUMMY_GAP + dummy_diff + dummy_half + RING_GAP + RING
    mirror_x = 2.0 + half
    mirror_y = row_bottom + RING + RING_GAP - min(mirror_box.bottom, dev["mirror_dummy"].dbbox().bottom)
    mirror, mirror_ends = place_row(sheet, dev["mirror_row"], dev["mirror_dummy"], mirror_x, mirror_y)
    outline = extent([mirror] + mirror_ends)
    mirror_ring = (outline[0] - RING_GAP - RING, outline[1] - RING_GAP - RING,
                   outline[2] + RING_GAP + RING, outline[3] + RING_GAP + RING)
    ring(sheet, mirror_ring, "psdm")
    tie_dummy(sheet, mirror_ends[0], mirror_ring[0] + RING / 2)
    tie_dummy(sheet, mirror_ends[1], mirror_ring[2] - RING / 2)

    xm6 = put(sheet, dev["xm6"], mirror_ring[2] + 0.8, row_bottom)
    xm6_box = extent([xm6])
    xr1 = put(sheet, dev["xr1"], xm6_box[2] + 0.8, row_bottom)
    xr1_box = extent([xr1])
    row_top = max(mirror_ring[3], xm6_box[3], xr1_box[3])
    for inst in (xm6, xr1):
        guard_metal(sheet, inst)
    for layer in ((93, 44), (125, 44)):
        cover(sheet, [mirror] + mirror_ends, layer)

    # mirror: strips A S B S A S B S A, all gates on mirror
    strips, pads, _ = terminals(sheet, mirror)
    nets = ["mirror" if c == "A" else "first" if c == "B" else "VSS" for c in MIRROR_STRIPS]
    strip_top = strips[0][3]
    mirror_bus = {"first": strip_top - 0.5, "mirror": strip_top - 1.75, "VSS": strip_top - 3.0}
    for net, y in mirror_bus.items():
        if net != "VSS":
            bus(sheet, strips, nets, net, y, 0.7)
    sheet.wire("met2", [(mirror_ring[0] + 0.25, mirror_bus["VSS"]), (mirror_ring[2] - 0.25, mirror_bus["VSS"])], 0.7)
    for x in [midpoint(s)[0] for s, n in zip(strips, nets) if n == "VSS"] + [mirror_ring[0] + 0.25, mirror_ring[2] - 0.25]:
        sheet.cut("via1", x, mirror_bus["VSS"])
    sheet.box("met1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    gate_y = midpoint(pads[0])[1]
    mirror_x = midpoint(pads[6])[0]
    first_drop_x = midpoint(pads[4])[0]

    # xm6: sources on VSS, drains on OUT
    strips, pads, xm6_out_y, _ = array(sheet, xm6, "VSS", "OUT", 1.25, 1.5)
    xm6_gates = [midpoint(pads[k])[0] for k in (2, 11, 21)]
    xm6_gate_y = midpoint(pads[0])[1]
    # OUT straight down into the capacitor bottom plate
    for k in (5, 17):
        x = midpoint(strips[k])[0]
        sheet.via(x, xm6_out_y, "met2", "met3")
        sheet.wire("met3", [(x, xm6_out_y), (x, cap_box[3] - 1.0)], STRAP)

    # resistor: top end on first, bottom end on miller
    ends = sorted((box for box in sheet.shapes(xr1, "met1") if 0.5 < box[2] - box[0] < 2 and box[3] - box[1] > 1), key=lambda box: box[1])
    res_x, res_low = midpoint(ends[0])
    res_high = midpoint(ends[-1])[1]
    sheet.via(res_x, res_low, "met1", "met4")
    sheet.box("met3", res_x - 0.3, res_low - 0.3, res_x + 0.3, res_low + 0.3)
    sheet.wire("met4", [(res_x, res_low), (res_x, bar_y - 0.4)], 0.8)
    sheet.wire("met4", [(leads[0].left, bar_y - 0.4), (res_x + 0.4, bar_y - 0.4)], 0.8)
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
    y2 = ring_bottom + RING + RING_GAP + row_box.top  # mirrored row, outline bottom = -top
    lower, lower_ends = place_row(sheet, dev["pair_row"], dev["pair_dummy"], center, y2, mirror=True)
    lower_strips, lower_pads, _ = terminals(sheet, lower)
    pad_reach = lower_pads[0][3] - y2
    y1 = y2 + 2 * pad_reach + CHANNEL
    upper, upper_ends = place_row(sheet, dev["pair_row"], dev["pair_dummy"], center, y1)
    upper_strips, upper_pads, _ = terminals(sheet, upper)
    outline = extent([upper, lower] + upper_ends + lower_ends)
    pair_ring = (outline[0] - RING_GAP - RING, ring_bottom,
                 outline[2] + RING_GAP + RING, outline[3] + RING_GAP + RING)
    ring(sheet, pair_ring, "nsdm")
    for layer in ((94, 20), (125, 44)):
        cover(sheet, [upper] + upper_ends, layer)
        cover(sheet, [lower] + lower_ends, layer)
    for end in (upper_ends[0], lower_ends[0]):
        tie_dummy(sheet, end, pair_ring[0] + RING / 2)
    for end in (upper_ends[1], lower_ends[1]):
        tie_dummy(sheet, end, pair_ring[2] - RING / 2)

    # gate buses between the rows, INP next to the upper row
    inp_y = upper_pads[0][1] - 0.55
    inn_y = lower_pads[0][3] + 0.55
    gate_net = {"A": inn_y, "B": inp_y}
    stub_ends = {inn_y: [], inp_y: []}
    for pattern, pads, shift in ((PAIR_ROWS[0], upper_pads, -0.6), (PAIR_ROWS[1], lower_pads, 0.6)):
        for k, device in enumerate(pattern):
            left, right = pads[2 * k], pads[2 * k + 1]
            sheet.box("met1", left[0], left[1], right[2], left[3])
            x = (left[0] + right[2]) / 2 + shift
            y = gate_net[device]
            sheet.wire("met1", [(x, midpoint(left)[1]), (x, y)], 0.3)
            sheet.cut("via1", x, y)
            stub_ends[y].append(x)
    for y, name in ((inn_y, "INN"), (inp_y, "INP")):
        sheet.wire("met2", [(0.2, y), (max(stub_ends[y]), y)], 0.4)
        sheet.label("met2", name, 0.3, y)

    # drain and tail buses over each row
    pair_bus = {}
    for pattern, strips, sign in ((PAIR_ROWS[0], upper_strips, 1), (PAIR_ROWS[1], lower_strips, -1)):
        nets = ["tail" if i % 2 == 0 else ("mirror" if pattern[(i - 1) // 2] == "A" else "first")
                for i in range(len(strips))]
        edge = strips[0][3] if sign > 0 else strips[0][1]
        for step, net in enumerate(("tail", "first", "mirror")):
            y = edge - sign * (0.55 + 1.5 * step)
            bus(sheet, strips, nets, net, y, 0.9)
            pair_bus.setdefault(net, []).append(y)

    # pair drains down to the mirror and to first
    sheet.wire("met3", [(mirror_x, max(pair_bus["mirror"])), (mirror_x, mirror_bus["mirror"])], STRAP)
    for y in pair_bus["mirror"] + [mirror_bus["mirror"]]:
        sheet.cut("via2", mirror_x, y)
    sheet.via(mirror_x, gate_y, "met1", "met3")
    first_x = mirror_x + 4.0
    sheet.wire("met3", [(first_x, max(pair_bus["first"])), (first_x, first_y)], STRAP)
    for y in pair_bus["first"] + [first_y]:
        sheet.cut("via2", first_x, y)

    # xm5 tail source just above the pair
    xm5_bottom = pair_ring[3] + 0.9
    xm5 = put(sheet, dev["xm5"], center - dev["xm5"].dbbox().width() / 2, xm5_bottom)
    xm5_box = extent([xm5])
    guard_metal(sheet, xm5)
    strips, pads, xm5_tail_y, _ = array(sheet, xm5, "VDD", "tail", 0.45, 0.6)
    xm5_gates = [midpoint(pads[k])[0] for k in (3, 12, 21)]
    xm5_gate_y = midpoint(pads[0])[1]
    # tail straps symmetric about the pair's centre line
    for x in (center - 3.0, center + 3.0):
        sheet.wire("met3", [(x, xm5_tail_y), (x, min(pair_bus["tail"]))], STRAP)
        for y in pair_bus["tail"] + [xm5_tail_y]:
            sheet.cut("via2", x, y)

    # VBP between xm5 and xm7
    vbp_y = xm5_box[3] + 0.6
    xm7 = put(sheet, dev["xm7"], center - dev["xm7"].dbbox().width() / 2, vbp_y + 0.6)
    xm7_box = extent([xm7])
    guard_metal(sheet, xm7)
    strips, pads, xm7_out_y, xm7_vdd_y = array(sheet, xm7, "VDD", "OUT", 0.45, 0.6)
    xm7_gates = [midpoint(pads[k])[0] for k in (5, 22, 45, 62)]
    xm7_gate_y = midpoint(pads[0])[1]
    sheet.wire("met2", [(min(xm7_gates), vbp_y), (width - 0.25, vbp_y)], 0.5)
    sheet.label("met2", "VBP", width - 0.3, vbp_y)
    for x, y in [(x, xm5_gate_y) for x in xm5_gates] + [(x, xm7_gate_y) for x in xm7_gates]:
        sheet.cut("via1", x, y)
        sheet.wire("met2", [(x, y), (x, vbp_y)], 0.4)

    # xm7 drains to the right edge and down to the capacitor plate
    out_x = width - 2.0
    sheet.wire("met2", [(midpoint(strips[-2])[0], xm7_out_y), (out_x + 0.4, xm7_out_y)], 0.6)
    sheet.via(out_x, xm7_out_y, "met2", "met3")
    sheet.wire("met3", [(out_x, xm7_out_y), (out_x, cap_box[3] - 1.0)], STRAP)

    # VDD rail, xm7 sources straight up into it
    top_rail = xm7_box[3] + 0.6
    height = top_rail + RAIL
    sheet.box("met1", 0, top_rail, width, height)
    sheet.box("met2", 0, top_rail, width, height)
    for k in range(int(width / 2)):
        sheet.cut("via1", 1 + 2 * k, top_rail + RAIL / 2)
    for k in range(0, len(strips), 8):
        x = midpoint(strips[k])[0]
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
    sheet.label("met1", "VDD", 1.0, top_rail + RAIL / 2)
    sheet.label("met1", "VSS", 1.0, RAIL / 2)
    sheet.label("met3", "OUT", cap_box[0] + 0.5, cap_y)
    vbn_y = (xm5_box[1] + xm5_box[3]) / 2
    sheet.box("met2", width - 1.0, vbn_y - 0.3, width, vbn_y + 0.3)
    sheet.label("met2", "VBN", width - 0.5, vbn_y)
    return sheet


if __name__ == "__main__":
    build(draw_opamp)
