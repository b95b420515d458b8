"""Ridcav bias: constant-gm mirror with its start-up circuit."""

from ridcav_layout import Sheet, build, generate, snap, tap_ring, terminals

# A generated cell is placed several times. The xm1 cell also serves as xm5 and
# as the NMOS dummies, the xm2 cell holds two of the four xm2 fingers, and xm34
# holds both PMOS mirror devices in one diffusion (VBN, VDD, mirror, VDD, VBN).
DEVICES = {
    "xm1": ("nfet_01v8", {"w": 4, "l": 2, "nf": 1, "guard": 0, "botc": 0}),
    "xm2": ("nfet_01v8", {"w": 4, "l": 2, "nf": 2, "guard": 0, "botc": 0}),
    "xm34": ("pfet_01v8", {"w": 8, "l": 2, "nf": 4, "guard": 0, "topc": 0}),
    "pdummy": ("pfet_01v8", {"w": 8, "l": 2, "nf": 1, "guard": 0, "topc": 0}),
    "xm6": ("pfet_01v8", {"w": 2, "l": 0.5, "nf": 2, "guard": 0, "topc": 0}),
    "xm7": ("nfet_01v8_lvt", {"w": 1, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
    "xm8": ("nfet_01v8", {"w": 0.42, "l": 8, "nf": 1}),
    "xm9": ("pfet_01v8_lvt", {"w": 0.42, "l": 1, "nf": 1, "guard": 0, "topc": 0}),
    "xr1": ("res_generic_nd", {"w": 0.5, "l": 22}),
}

# half widths of the generated diffusions
N1 = 1.29      # nfet 4/2, one finger
N2 = 2.435     # nfet 4/2, two fingers
P1 = 1.29      # pfet 8/2, one finger
P4 = 4.725     # pfet 8/2, four fingers
N7 = 0.79      # xm7
P6 = 0.935     # xm6
P9 = 0.79      # xm9
M8 = 4.925     # xm8 with its guard ring, half length
M8_TOP = 1.08  # xm8 centre to the top of its guard ring
R1 = 0.985     # xr1 halves across their guard ring and implant, half height
R1_PAD = 11.27 # xr1 centre to each end contact
R1_SHIFT = 2.5 # xr1b sits this far east of xr1a, so no two end contacts share a column

GAP = 0.4         # diffusion gap between islands of a row
MARGIN = 0.6      # diffusion to inner edge of a guard ring
RING = 0.41       # guard ring width
RING_PITCH = 0.4  # contact pitch along a guard ring
TRACK = 0.3       # met2 and met3 wire width


def draw_bias(layout, scratch):
    dev = generate(layout, DEVICES, scratch)
    s = Sheet(layout, "ridcav_bias")

    # NMOS row: xm7 | D B B A B B A5 D, xm1 (A) at x = 0
    # xm2 (B) sits on both sides of xm1 so a gradient cancels to first order.
    x_bbl = -(N1 + GAP + N2)
    x_bbr = -x_bbl
    x_a5 = x_bbr + N2 + GAP + N1
    x_dr = x_a5 + 2 * N1 + GAP
    x_dl = x_bbl - N2 - GAP - N1
    x_m7 = x_dl - N1 - MARGIN - N7
    m1 = s.place(dev["xm1"], 0, 0)
    bbl = s.place(dev["xm2"], x_bbl, 0)
    bbr = s.place(dev["xm2"], x_bbr, 0)
    m5 = s.place(dev["xm1"], x_a5, 0)
    dl = s.place(dev["xm1"], x_dl, 0)
    dr = s.place(dev["xm1"], x_dr, 0)
    m7 = s.place(dev["xm7"], x_m7, 0)

    n_bottom, n_top = -2.155, 1.845          # diffusion of the 4 um fingers

    # one nsdm over the row, so the gaps between islands leave no narrow slots
    s.box("nsdm", x_m7 - N7 - 0.125, n_bottom - 0.125, x_dr + N1 + 0.125, n_top + 0.125)
    # ring clear of the poly ends below and the gate contacts above
    n_ring = (x_m7 - N7 - MARGIN, n_bottom - 0.545,
              x_dr + N1 + MARGIN, n_top + 0.955)
    tap_ring(s, n_ring, RING, "psdm", pitch=RING_PITCH, end=0.2, side=0.3)
    vss_y = n_ring[1] - RING / 2

    # PMOS row: xm9 | D A B B A D | xm6 in one n-well, xm3 and xm4 above xm1
    p_floor = n_ring[3] + 2 * RING + 0.9     # p-tap to n-well 0.6, well over n-tap 0.3
    y_p = p_floor + 4.83
    x_pdl = -(P4 + 0.5 + P1)
    x_pdr = -x_pdl
    x_m9 = x_pdl - P1 - 0.8 - P9
    x_m6 = x_a5 + 1.145                       # over the xm5 drain
    m34 = s.place(dev["xm34"], 0, y_p)
    pdl = s.place(dev["pdummy"], x_pdl, y_p)
    pdr = s.place(dev["pdummy"], x_pdr, y_p)
    m6 = s.place(dev["xm6"], x_m6, y_p - 3.0)
    m9 = s.place(dev["xm9"], x_m9, y_p - 1.65)

    s.box("psdm", x_m9 - P9 - 0.125, y_p - 3.945, x_m6 + P6 + 0.125, y_p + 4.305)
    p_ring = (x_m9 - P9 - MARGIN, p_floor,
              x_m6 + P6 + MARGIN, y_p + 4.18 + MARGIN)
    tap_ring(s, p_ring, RING, "nsdm", pitch=RING_PITCH, end=0.2, side=0.3)
    s.box("nwell", p_ring[0] - RING - 0.3, p_ring[1] - RING - 0.3,
          p_ring[2] + RING + 0.3, p_ring[3] + RING + 0.3)
    vdd_y = p_ring[3] + RING / 2

    # resistor halves and xm8 below the NMOS ring
    # The implants of the rows stand 0.45 um apart, so no narrow slot is left between them.
    y_ra = n_ring[1] - RING - 0.125 - 0.45 - R1
    y_rb = y_ra - 2 * R1 - 0.45
    x_ra = -1.0
    x_rb = x_ra + R1_SHIFT
    ra = s.place(dev["xr1"], x_ra, y_ra, 90)
    rb = s.place(dev["xr1"], x_rb, y_rb, 90)
    x_m8 = -8.18
    y_m8 = y_rb - R1 - 0.45 - M8_TOP
    m8 = s.place(dev["xm8"], x_m8, y_m8)
    s.box("psdm", x_m8 - M8, y_m8 + M8_TOP, x_m8 + M8, y_rb - R1)

    # NMOS gates: one VBN bar over the active fingers
    gy = terminals(s, m1)[1][0].y
    s.wire("met1", [(terminals(s, bbl)[1][0].left + 0.115, gy),
                    (terminals(s, m5)[1][0].right - 0.115, gy)], 0.23)
    s.label("met1", "VBN", -3.0, gy, 0.2)

    # xm1 diode and sources
    strips = terminals(s, m1)[0]
    s.box("met1", strips[1].x - 0.115, n_top - 0.1, strips[1].x + 0.115, gy)
    s.box("met1", strips[0].x - 0.115, vss_y, strips[0].x + 0.115, n_top)

    # xm5 source to VSS, drain up to xm6
    strips = terminals(s, m5)[0]
    s.box("met1", strips[0].x - 0.115, vss_y, strips[0].x + 0.115, n_top)
    s.cut("via1", strips[1].x, 1.0)
    vbp_x = strips[1].x

    # NMOS dummies: gate, source and drain on VSS
    for dummy in (dl, dr):
        strips, gates, _ = terminals(s, dummy)
        s.box("met1", strips[0].x - 0.115, n_top - 0.15, strips[1].x + 0.115, gy + 0.115)
        for strip in strips:
            s.box("met1", strip.x - 0.115, vss_y, strip.x + 0.115, n_top)

    # xm2 sources on the degeneration track, drains on the mirror track
    deg_y, mirror_y = -1.2, 0.0
    for pair in (bbl, bbr):
        strips = terminals(s, pair)[0]
        s.cut("via1", strips[0].x, deg_y)
        s.cut("via1", strips[2].x, deg_y)
        s.cut("via1", strips[1].x, mirror_y)
    deg_left = terminals(s, bbl)[0][0].x
    deg_right = terminals(s, bbr)[0][2].x
    s.wire("met2", [(deg_left, deg_y), (deg_right, deg_y)], TRACK)

    # xm7: source to VSS, drain on the mirror track, gate to start
    strips, gates, _ = terminals(s, m7)
    s.box("met1", strips[0].x - 0.115, vss_y, strips[0].x + 0.115, strips[0].bottom + 0.2)
    s.cut("via1", strips[1].x, mirror_y)
    s.wire("met2", [(strips[1].x, mirror_y), (terminals(s, bbr)[0][1].x, mirror_y)], TRACK)
    start_gate = (gates[0].x, gates[0].y)
    s.via(*start_gate, "met1", "met3")

    # resistor: degeneration to the west end of xr1a, fold on the east ends, xr1b's west end to VSS
    deg_x = terminals(s, bbl)[0][2].x
    s.wire("met2", [(deg_x, deg_y), (deg_x, y_ra), (x_ra - R1_PAD, y_ra)], TRACK)
    s.cut("via1", x_ra - R1_PAD, y_ra)
    s.wire("met1", [(x_ra + R1_PAD, y_ra), (x_ra + R1_PAD, y_rb), (x_rb + R1_PAD, y_rb)], 0.3)
    vss_r = x_rb - R1_PAD
    s.wire("met1", [(vss_r, y_rb), (vss_r, vss_y)], 0.3)
    for y in (y_ra + 0.775, y_ra - 0.775, y_rb + 0.775):   # ties the resistor guard rings
        s.cut("mcon", vss_r, y)

    # xm8: source to VSS, gate to VBN, drain to start
    strips, gates, _ = terminals(s, m8)
    source_x = strips[1].x
    s.box("met1", source_x - 0.115, y_m8 - 0.21, source_x + 0.35, y_m8 + 0.21)
    s.box("met1", source_x + 0.12, y_m8 - 0.21, source_x + 0.35, vss_y)
    s.cut("mcon", source_x + 0.235, y_m8 + 0.995)   # ties the xm8 guard ring
    vbn_x = x_bbl - 1.145                     # mid-gate, clear of the xm2 strips
    top_gate = max(gates, key=lambda gate: gate.y)
    s.via(vbn_x, top_gate.y, "met1", "met3")
    s.via(vbn_x, gy, "met1", "met3")
    s.wire("met3", [(vbn_x, top_gate.y), (vbn_x, gy)], TRACK)
    start_x8 = strips[0].x
    s.via(start_x8, y_m8, "met1", "met3")

    # PMOS: xm3 on the outer strips (VBN), xm4 drain in the middle (mirror)
    strips, gates, _ = terminals(s, m34)
    pgy = gates[0].y
    s.wire("met1", [(gates[0].left + 0.115, pgy), (gates[-1].right - 0.115, pgy)], 0.23)
    p_bottom, p_top = strips[0].bottom, strips[0].top
    s.box("met1", strips[2].x - 0.115, pgy, strips[2].x + 0.115, p_bottom + 0.1)
    for strip in (strips[1], strips[3]):
        s.box("met1", strip.x - 0.115, p_top - 0.1, strip.x + 0.115, vdd_y)
    vbn_track = y_p - 2.0
    s.cut("via1", strips[0].x, vbn_track)
    s.cut("via1", strips[4].x, vbn_track)

    # VBN down to the NMOS gate bar, mirror up from the NMOS mirror track
    # The mirror riser runs over the field between xm1 and xm2, not over the xm1 gate.
    mirror_x = N1 + GAP / 2
    s.wire("met2", [(strips[4].x, vbn_track), (strips[4].x, gy)], TRACK)
    s.cut("via1", strips[4].x, gy)
    s.cut("via1", mirror_x, pgy)
    s.wire("met2", [(mirror_x, mirror_y), (mirror_x, pgy)], TRACK)

    # PMOS dummies on VDD
    for dummy in (pdl, pdr):
        strips, gates, _ = terminals(s, dummy)
        s.box("met1", strips[0].x - 0.115, pgy - 0.115, strips[1].x + 0.115, p_bottom + 0.15)
        for strip in strips:
            s.box("met1", strip.x - 0.115, p_top - 0.1, strip.x + 0.115, vdd_y)

    # xm9: gate on the VBN track, source to mirror, drain to start
    strips, gates, _ = terminals(s, m9)
    s.cut("via1", gates[0].x, gates[0].y)
    s.wire("met2", [(gates[0].x, vbn_track), (terminals(s, m34)[0][4].x, vbn_track)], TRACK)
    strip_y = strips[0].y
    s.cut("via1", strips[0].x, strip_y)
    s.wire("met2", [(strips[0].x, strip_y), (strips[0].x, pgy), (mirror_x, pgy)], TRACK)
    s.via(strips[1].x, strip_y, "met1", "met3")
    s.wire("met3", [(start_x8, y_m8), (start_x8, start_gate[1]), start_gate,
                    (start_gate[0], strip_y), (strips[1].x, strip_y)], TRACK)

    # xm6: diode on VBP, sources to VDD
    strips, gates, _ = terminals(s, m6)
    bar_y = gates[0].y
    s.wire("met1", [(gates[0].left + 0.115, bar_y), (gates[1].right - 0.115, bar_y)], 0.23)
    s.box("met1", strips[1].x - 0.115, bar_y, strips[1].x + 0.115, strips[1].bottom + 0.1)
    for strip in (strips[0], strips[2]):
        s.box("met1", strip.x - 0.115, strip.top - 0.1, strip.x + 0.115, vdd_y)
    s.cut("via1", vbp_x, bar_y)
    s.wire("met2", [(vbp_x, 1.0), (vbp_x, bar_y)], TRACK)
    s.label("met1", "VBP", strips[1].x, bar_y, 0.2)

    # rails
    s.label("met1", "VSS", 0, vss_y, 0.3)
    s.label("met1", "VDD", 0, vdd_y, 0.3)
    return s


if __name__ == "__main__":
    build(draw_bias)
