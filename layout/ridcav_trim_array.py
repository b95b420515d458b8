"""Ridcav trim array: the CR grid with its dummy ring, and the per-bit gates."""

from ridcav_layout import MIM_SURROUND, Sheet, build, generate, mim, snap, terminals

# MIM sites, north row first: a digit is a unit of that CR bit, h the half unit, d a
# dummy tied to VR1. Bits 1 to 5 are point-symmetric about the grid's centre.
SITES = (
    "dddddddddddddddddd",
    "d5455455335545545d",
    "d4554532012354554d",
    "d45545321h2354554d",
    "d5455455335545545d",
    "dddddddddddddddddd",
)

# MIM sides (um), equal to the schematic's xc units and xch
UNIT = 2.3
HALF = 1.58
PLATE = UNIT + 2 * MIM_SURROUND

# Magic wants 1.34 um from a bottom plate's metal3 to any other unit's CAPM, so
# plates stand 1.2 um apart (1.4 um to the next CAPM), and 1.6 um across the
# channels that take the 0.365 um plate tabs.
COLUMN_GAP = 1.2
SNS_GAP = 1.2
TAB_GAP = 1.6
ROW_GAPS = (TAB_GAP, SNS_GAP, TAB_GAP, SNS_GAP, TAB_GAP)
PITCH = PLATE + COLUMN_GAP
SNS_WIDTH = 0.8

# bottom-plate tabs and their metal2 tracks, one slot a row off the column centre
SLOTS = (-0.9, -0.3, 0.3, 0.9)
TAB = 0.365
TAB_VIA = 0.2
TRACK_WIDTH = 0.2

# gates, sizes as in the schematic, gate contacts toward the channel
DEVICES = {
    "n042": ("nfet_01v8", {"w": 0.42, "l": 0.15, "nf": 1, "guard": 0, "botc": 0}),
    "n05": ("nfet_01v8", {"w": 0.5, "l": 0.15, "nf": 1, "guard": 0, "botc": 0}),
    "n1": ("nfet_01v8", {"w": 1, "l": 0.15, "nf": 1, "guard": 0, "botc": 0}),
    "p05": ("pfet_01v8", {"w": 0.5, "l": 0.15, "nf": 1, "guard": 0, "topc": 0}),
    "p1": ("pfet_01v8", {"w": 1, "l": 0.15, "nf": 1, "guard": 0, "topc": 0}),
    "p2": ("pfet_01v8", {"w": 2, "l": 0.15, "nf": 1, "guard": 0, "topc": 0}),
}

# per group: code pin, switch NMOS, switch PMOS finger, PMOS in two fingers
# The two-finger PMOS of bits 4 and 5 is drawn as two single-finger devices in
# the two switch columns, which LVS merges into the schematic's one.
GROUPS = [
    ("0", "CODE0", "n042", "p05", False), ("1", "CODE1", "n042", "p05", False),
    ("2", "CODE2", "n042", "p1", False), ("3", "CODE3", "n042", "p1", False),
    ("4", "CODE4", "n05", "p1", True), ("5", "CODE5", "n1", "p2", True),
    ("h", "TRIM", "n042", "p05", False),
]
GROUP_COLUMNS = 9

# channel tracks, south to north
# A group's own nets share five tracks, each net on a stretch of its own.
TRACKS = ["VR1", "hops", "up", "down", "code_b", "up_phase", "down_phase", "up_n", "VR2"]
OWN_TRACK = {"_n": "hops", "_up_m": "hops", "_dn_m": "hops", "_bot": "hops", "": "up",
             "_up": "up", "_dn": "down", "_b": "code_b", "_up_n": "up_n"}
PHASE_TRACK = {"PH2": "up_phase", "PH1": "up_phase", "PH1B": "down_phase", "PH2B": "down_phase"}
GATE_PITCH = 1.45
RISER = 0.48      # strip riser off the column centre
RISE = 0.23       # metal1 riser width
TRACK = 0.6       # channel track pitch
BUS = 0.8         # bottom-plate bus pitch
BUS_ORDER = ["5", "4", "3", "2", "1", "0", "h"]


def group_columns(code, up_phase, down_phase, switch_n, switch_p, split):
    """(NMOS, PMOS) of each column of one group, each as (device, left strip, gate,
    right strip). The plate goes to VR2 while up_phase is high and the code set, and
    to VR1 while down_phase is low or the code clear."""
    code_n, code_b, up_n, up_m, up, down, down_m, plate = (
        f"{code}_n", f"{code}_b", f"{code}_up_n", f"{code}_up_m", f"{code}_up",
        f"{code}_dn", f"{code}_dn_m", f"{code}_bot")
    return [
        (("n05", "VSS", code, code_n), ("p1", "VDD", code, code_n)),
        (("n05", "VSS", code_n, code_b), ("p1", "VDD", code_n, code_b)),
        (("n1", up_m, up_phase, up_n), ("p1", "VDD", up_phase, up_n)),
        (("n1", "VSS", code_b, up_m), ("p1", up_n, code_b, "VDD")),
        (("n05", "VSS", up_n, up), ("p1", "VDD", up_n, up)),
        (("n1", down_m, down_phase, down), ("p1", "VDD", down_phase, down)),
        (("n1", "VSS", code_b, down_m), ("p1", down, code_b, "VDD")),
        ((switch_n, "VR2", up, plate), (switch_p, "VR2", up_n, plate)),
        ((switch_n, "VR1", down, plate), (switch_p, "VR2", up_n, plate) if split else None),
    ]


def track_of(net):
    if net in ("VR1", "VR2"):
        return net
    if net in PHASE_TRACK:
        return PHASE_TRACK[net]
    pin = net.partition("_")[0]
    return OWN_TRACK[net[len(pin):]]


def tap_strip(sheet, x1, x2, y, implant):
    """Tap along a row at y, contacted up to a metal1 rail."""
    sheet.box("tap", x1, y - 0.205, x2, y + 0.205)
    sheet.box("li", x1, y - 0.205, x2, y + 0.205)
    sheet.box("met1", x1, y - 0.25, x2, y + 0.25)
    sheet.box(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    count = int((x2 - x1 - 0.4) / 0.5) + 1
    start = snap((x1 + x2 - (count - 1) * 0.5) / 2, 0.01)
    for k in range(count):
        x = start + k * 0.5
        for cut in ("licon", "mcon"):
            sheet.box(cut, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def draw_trim_array(layout, scratch):
    sheet = Sheet(layout, "ridcav_trim_array")
    cells = generate(layout, DEVICES, scratch)
    dbu = layout.dbu

    # grid: south row at y = 0
    rows, columns = len(SITES), len(SITES[0])
    row_y = [0.0] * rows
    for r in range(rows - 2, -1, -1):
        row_y[r] = row_y[r + 1] + PLATE + ROW_GAPS[r]
    column_x = [c * PITCH for c in range(columns)]
    half_plate = PLATE / 2

    def gap_y(r):
        """Centre of the gap below row r."""
        return (row_y[r] + row_y[r + 1]) / 2

    def dummy_at(c, r):
        return 0 <= r < rows and 0 <= c < columns and SITES[r][c] == "d"

    # SNS buses, joined by a spine on the west edge
    sns_gaps = [r for r in range(rows - 1) if ROW_GAPS[r] == SNS_GAP]
    spine_x = column_x[0] - half_plate - 0.8
    west = spine_x - SNS_WIDTH / 2
    for r in sns_gaps:
        sheet.wire("met4", [(spine_x, gap_y(r)), (column_x[-1] + half_plate, gap_y(r))], SNS_WIDTH)
    sheet.wire("met4", [(spine_x, gap_y(sns_gaps[0])), (spine_x, gap_y(sns_gaps[-1]))], SNS_WIDTH)
    sheet.label("met4", "SNS", west + 0.25, gap_y(sns_gaps[0]), 0.5)

    # units: top plate into the SNS gap, bottom-plate tab into the channel opposite
    tracks = []
    for r, row in enumerate(SITES):
        for c, site in enumerate(row):
            if site == "d":
                continue
            x, y = column_x[c], row_y[r]
            sns_below = ROW_GAPS[r] == SNS_GAP
            size = HALF if site == "h" else UNIT
            _, plate, lead = mim(sheet, size, size, x, y, "bottom" if sns_below else "top")
            if sns_below:
                sheet.box("met4", lead.left, gap_y(r), lead.right, lead.bottom)
            else:
                sheet.box("met4", lead.left, lead.top, lead.right, gap_y(r - 1))

            slot = x + SLOTS[r - 1]
            toward = 1 if sns_below else -1
            inner = plate.top - 0.1 if sns_below else plate.bottom + 0.1
            outer = y + toward * (half_plate + TAB)
            sheet.box("met3", slot - 0.185, min(inner, outer), slot + 0.185, max(inner, outer))
            via_y = y + toward * (half_plate + TAB_VIA)
            sheet.cut("via2", slot, via_y)
            tracks.append((slot, via_y, site))

    # dummies: plates merged with their dummy neighbours, each top plate tied by a
    # via3 in the gap toward one of them
    # The tie never sits in an SNS gap, where the bus passes over the merged plates.
    for r, row in enumerate(SITES):
        for c, site in enumerate(row):
            if site != "d":
                continue
            x, y = column_x[c], row_y[r]
            if dummy_at(c + 1, r):
                side, tie = "right", (x + PITCH / 2, y)
            elif dummy_at(c - 1, r):
                side, tie = "left", (x - PITCH / 2, y)
            elif dummy_at(c, r - 1) and ROW_GAPS[r - 1] != SNS_GAP:
                side, tie = "top", (x, gap_y(r - 1))
            else:
                side, tie = "bottom", (x, gap_y(r))
            _, _, lead = mim(sheet, UNIT, UNIT, x, y, side)
            sheet.box("met4", min(lead.left, tie[0] - 0.19), min(lead.bottom, tie[1] - 0.19),
                      max(lead.right, tie[0] + 0.19), max(lead.top, tie[1] + 0.19))
            sheet.cut("via3", *tie)
            if dummy_at(c + 1, r):
                sheet.box("met3", x, y - half_plate, x + PITCH, y + half_plate)
            if dummy_at(c, r + 1):
                sheet.box("met3", x - half_plate, row_y[r + 1], x + half_plate, y)

    # gate row: one group of columns a bit, the half unit's last
    gate_columns = []
    for bit, code, switch_n, switch_p, split in GROUPS:
        phases = ("PH1", "PH2B") if bit == "h" else ("PH2", "PH1B")
        gate_columns += group_columns(code, *phases, switch_n, switch_p, split)
    gate_x = [snap(column_x[0] + 1.6 + k * GATE_PITCH, 0.01) for k in range(len(gate_columns))]
    gate_east = gate_x[-1] + 1.0

    # heights: plate buses over the grid, jogs, VSS rail, NMOS, channel, PMOS, VDD rail
    grid_top = row_y[0] + half_plate
    bus_y = {bit: grid_top + 0.8 + k * BUS for k, bit in enumerate(BUS_ORDER)}
    jog_y = bus_y[BUS_ORDER[-1]] + 0.8
    vss_y = jog_y + 0.7
    nmos_bottom = vss_y + 0.205 + 0.4

    def diff_box(cell):
        box = cell.bbox_per_layer(sheet.layer("diff"))
        return box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu

    n_insts = []
    for (nmos, _), x in zip(gate_columns, gate_x):
        cell = cells[nmos[0]]
        n_insts.append(sheet.place(cell, x, nmos_bottom - diff_box(cell)[1]))
    pad_top = max(terminals(sheet, inst)[1][0].top for inst in n_insts)
    track_y = {name: snap(pad_top + 0.5 + k * TRACK, 0.01) for k, name in enumerate(TRACKS)}
    pad_drop = max(diff_box(cells[name])[3] - cells[name].dbbox().bottom for name in ("p05", "p1", "p2"))
    pmos_top = track_y[TRACKS[-1]] + 0.5 + pad_drop
    p_insts = []
    for (_, pmos), x in zip(gate_columns, gate_x):
        cell = cells[pmos[0]] if pmos else None
        p_insts.append(sheet.place(cell, x, pmos_top - diff_box(cell)[3]) if cell else None)
    vdd_y = pmos_top + 0.4 + 0.205

    # rails, implants and well
    tap_strip(sheet, gate_x[0] - 0.7, gate_east, vss_y, "psdm")
    tap_strip(sheet, gate_x[0] - 0.7, gate_east, vdd_y, "nsdm")
    sheet.box("met1", west, vss_y - 0.25, gate_x[0] - 0.7, vss_y + 0.25)
    sheet.box("met1", west, vdd_y - 0.25, gate_x[0] - 0.7, vdd_y + 0.25)
    for layer, insts in (("nsdm", n_insts), ("psdm", [p for p in p_insts if p])):
        index = sheet.layer(layer)
        boxes = [inst.cell.bbox_per_layer(index).transformed(inst.trans) for inst in insts]
        sheet.box(layer, min(b.left for b in boxes) * dbu, min(b.bottom for b in boxes) * dbu,
                  max(b.right for b in boxes) * dbu, max(b.top for b in boxes) * dbu)
    well_bottom = min(inst.dbbox().bottom for inst in p_insts if inst)
    sheet.box("nwell", gate_x[0] - 1.2, well_bottom, gate_east + 0.5, vdd_y + 0.6)

    # terminals: rail strips tied on li, the rest rise to their channel track
    vias = {}
    plate_drops = {}

    def to_track(net, x, y):
        track = track_of(net)
        sheet.wire("met1", [(x, y), (x, track_y[track])], RISE)
        sheet.cut("via1", x, track_y[track])
        vias.setdefault((track, net), []).append(x)

    for x, (nmos, pmos), n_inst, p_inst in zip(gate_x, gate_columns, n_insts, p_insts):
        for inst, device, is_n in ((n_inst, nmos, True), (p_inst, pmos, False)):
            if not inst:
                continue
            strips, pads, _ = terminals(sheet, inst)
            _, left, gate, right = device
            for strip, net, side in ((strips[0], left, -1), (strips[1], right, 1)):
                if net in ("VSS", "VDD"):
                    rail = vss_y + 0.205 if is_n else vdd_y - 0.205
                    sheet.box("li", strip.x - 0.085, min(rail, strip.bottom + 0.1),
                              strip.x + 0.085, max(rail, strip.top - 0.1))
                    continue
                riser = x + side * RISER
                end = strip.top if is_n else strip.bottom
                jog = end - RISE if is_n else end + RISE
                sheet.box("met1", strip.x - side * 0.115, min(jog, end), riser + side * 0.115, max(jog, end))
                to_track(net, riser, (jog + end) / 2)
                if is_n and net.endswith("_bot") and net not in plate_drops:
                    plate_drops[net] = (strip.x, strip.bottom + 0.16)
            to_track(gate, pads[0].x, pads[0].y)

    # code and phase pins on the north edge
    north = vdd_y + 1.5
    pins = [(code, gate_x[GROUP_COLUMNS * k] - RISER) for k, (_, code, *_) in enumerate(GROUPS)]
    pins += [("PH2", gate_x[2] + 0.7), ("PH1B", gate_x[5] + 0.7),
             ("PH1", gate_x[-7] + 0.7), ("PH2B", gate_x[-4] + 0.7)]
    for net, x in pins:
        y = track_y[track_of(net)]
        sheet.cut("via2", x, y)
        sheet.wire("met3", [(x, y), (x, north)], 0.4)
        sheet.label("met3", net, x, north - 0.3)
        vias.setdefault((track_of(net), net), []).append(x)

    # supplies and references on the west edge, VR1 down to the dummy ring
    ring_x = column_x[0]
    vias[("VR1", "VR1")] += [west + 0.16, ring_x]
    vias[("VR2", "VR2")] += [west + 0.16]
    sheet.box("met3", ring_x - 0.185, grid_top - 0.1, ring_x + 0.185, grid_top + TAB)
    sheet.cut("via2", ring_x, grid_top + TAB_VIA)
    sheet.wire("met2", [(ring_x, grid_top + TAB_VIA), (ring_x, track_y["VR1"])], 0.3)
    sheet.label("met2", "VR1", west + 0.2, track_y["VR1"])
    sheet.label("met2", "VR2", west + 0.2, track_y["VR2"])
    sheet.label("met1", "VSS", west + 0.25, vss_y, 0.4)
    sheet.label("met1", "VDD", west + 0.25, vdd_y, 0.4)

    # channel tracks
    for (track, net), xs in vias.items():
        sheet.wire("met2", [(min(xs), track_y[track]), (max(xs), track_y[track])], 0.32)

    # bottom plates: grid tracks up to their bus, and each group's plate net down to
    # it in a gap between grid columns, where no track runs
    on_bus = {}
    for x, y, bit in tracks:
        sheet.wire("met2", [(x, y), (x, bus_y[bit])], TRACK_WIDTH)
        sheet.cut("via1", x, bus_y[bit])
        on_bus.setdefault(bit, []).append(x)
    free = [x + PITCH / 2 for x in column_x[:-1]]
    for bit, code, *_ in GROUPS:
        x, y = plate_drops[f"{code}_bot"]
        drop = min(free, key=lambda gap: abs(gap - x)) if x < free[-1] + PITCH / 2 else x
        sheet.cut("via1", x, y)
        sheet.wire("met2", [(x, y), (x, jog_y), (drop, jog_y), (drop, bus_y[bit])], 0.3)
        sheet.cut("via1", drop, bus_y[bit])
        on_bus[bit].append(drop)
    for bit, xs in on_bus.items():
        sheet.wire("met1", [(min(xs), bus_y[bit]), (max(xs), bus_y[bit])], 0.4)
    return sheet


if __name__ == "__main__":
    build(draw_trim_array)
