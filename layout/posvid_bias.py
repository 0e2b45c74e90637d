#!/usr/bin/env python3
"""Draws posvid_bias with klayout.db: $PYTHON_EXE layout/posvid_bias.py OUT.gds"""

import sys
from collections import defaultdict
from itertools import groupby

from drawing import (CUT, CUT_PITCH, DRAIN_X, GATE_CONTACT, PITCH_Y, STRIP_TAP_X, TRACK_Y, VBC_X, VBP_ROW, Drawing, origin,
                     track_y)

if len(sys.argv) != 2:
    sys.exit("usage: posvid_bias.py OUT.gds")

# master grid of 80 units and the hold unit, at the array's unit and pitch
GRID = 9
HOLD = (0, 0)

# cascode strip, left of the ring
TRACK_END = -9.7
STRIP_SLOTS = (14, 35)

# VBP and VBC risers on met3
VBP_BUS_X = -22.2
VBP_SPINE_X = -3.1
VBP_JOIN_Y = 76.1
VBC_RISER_X = -4.8
VBC_JOIN_Y = 29.6
LEFT_EDGE = -22.6

# NMOS mirror and its cascodes, fingers of L = 2 in pairs around their drain
FINGER_L = 2.0
INNER_SD = 0.43
END_SD = 0.29
DIFF_SPACE = 0.27
# drain and source of each kind of pair: S a sink, D the diode, V the VBC branch, C an output
# cascode, I the input cascode
PAIR_NETS = {
    "S": ("sink_mid", "VSS"), "D": ("diode_mid", "VSS"), "V": ("VBC", "VSS"),
    "C": ("VBP", "sink_mid"), "I": ("IREF", "diode_mid"),
}
TAP_LEFT = -21.2

# mirror, two rows of W=5 either side of the p-tap row. The second row swaps D and V, so the three
# groups share one centroid in both directions.
MIRROR_X = -4.0
MIRROR_TAP_Y = -13.625
MIRROR_ROWS = [
    (MIRROR_X, -19.25, -14.25, -1, "SSSSDVSSSS", {"VBC": -18.5, "diode_mid": -16.75, "sink_mid": -15.0}),
    (MIRROR_X, -13.0, -8.0, 1, "SSSSVDSSSS", {"diode_mid": -11.1, "sink_mid": -10.0, "VBC": -8.8}),
]
IREF_LINE_Y = -12.2

# cascodes below, two rows of W=10 either side of a second p-tap row, the input pair in the middle
CASCODE_X = -2.0
CASCODE_TAP_Y = -31.725
CASCODE_ROWS = [
    (CASCODE_X, -31.1, -21.1, 1, "CCCCICCCC", {"VBP": -22.6, "IREF": -24.6, "sink_mid": -26.6, "diode_mid": -28.6}),
    (CASCODE_X, -42.35, -32.35, -1, "CCCCICCCC", {"diode_mid": -34.85, "sink_mid": -36.85, "IREF": -38.85, "VBP": -40.85}),
]

# met3 risers between the rows and out to the rest of the block
IREF_X = 21.4
RISER_X = {
    "VBP": VBP_SPINE_X, "VBC": VBC_RISER_X, "IREF": IREF_X, "sink_mid": 18.6, "diode_mid": 24.2,
    "VCN": -21.4,
}
VSS_LINK_X = -22.3

# small devices beside the mirror and under the strip
VHOLD_X = -11.5
PMOS_TAP_X = -16.5
PD_Y = -9.5

drawing = Drawing("posvid_bias")
box, square, label = drawing.box, drawing.square, drawing.label
cut_row, cut_column, via1, via2 = drawing.cut_row, drawing.cut_column, drawing.via1, drawing.via2


def via12(x, y):
    """via1 and via2 side by side on one met2 pad, via2 to the left."""
    via1(x + 0.4, y)
    box("met2", x - 0.25, y - 0.2, x + 0.55, y + 0.2)
    via2(x, y)


# units and dummies, drawn exactly as the array's
unit = drawing.unit


for row in range(-1, GRID + 1):
    for col in range(-1, GRID + 1):
        unit(row, col, 0 <= row < GRID and 0 <= col < GRID)


# cascode strip

def track(slot):
    """master_mid track on met2 from a cascode's source row to every master drain strap."""
    y = track_y(slot)
    right = origin(0, GRID - 1)[0] + DRAIN_X + 0.16
    box("met2", TRACK_END, y - 0.15, right, y + 0.15)
    for i in range(4):
        via1(TRACK_END + 0.16 + i * 0.5, y)
    for col in range(GRID):
        via1(origin(0, col)[0] + DRAIN_X, y)


def cascode(slot, active):
    """A 12 um cascode of the strip, drain to the VBP bus; active False draws a dummy."""
    drain_y = drawing.cascode(slot, 12.0, VBP_BUS_X - 0.3 if active else None)
    if active:
        via12(VBP_BUS_X, drain_y)
        track(slot)


first_slot, last_slot = STRIP_SLOTS
for slot in range(first_slot, last_slot + 1):
    cascode(slot, first_slot < slot < last_slot)

strip_bottom = track_y(first_slot) - 0.1
strip_top = track_y(last_slot) - 0.1 + 1.58
drawing.cascode_strip(strip_bottom, strip_top)


# master drains, one strap a column, the hold unit on a strap of its own

def drain_strap(row, col, rows):
    x, y = origin(row, col)
    box("met1", x + DRAIN_X - 0.15, y + 0.2, x + DRAIN_X + 0.15, y + rows * PITCH_Y - 0.2)


for col in range(GRID):
    if col == HOLD[1]:
        drain_strap(HOLD[0], col, 1)
        drain_strap(HOLD[0] + 1, col, GRID - 1 - HOLD[0])
    else:
        drain_strap(0, col, GRID)


# supplies and gate bias

array_bottom, array_right, array_top = drawing.unit_supplies(GRID, STRIP_TAP_X)

for row in range(GRID):
    y = origin(row, 0)[1] + sum(VBP_ROW) / 2
    box("met2", VBP_SPINE_X - 0.4, y - 0.15, origin(0, GRID - 1)[0] + GATE_CONTACT[0] + 0.2, y + 0.15)
    via2(VBP_SPINE_X, y)

# one n-well over the grid, the ring, the strip and the small PMOS column
box("nwell", -21.0, array_bottom + 1.0, array_right - 0.05, array_top - 3.1)

# hold unit's track to VHOLD
hold_x, hold_y = origin(*HOLD)
box("met2", VHOLD_X - 0.15, hold_y + TRACK_Y - 0.15, hold_x + DRAIN_X + 0.16, hold_y + TRACK_Y + 0.15)
via1(hold_x + DRAIN_X, hold_y + TRACK_Y)


# device helpers

def diffusion(kind, x0, y0, x1, y1):
    box("diff", x0, y0, x1, y1)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def finger_row(kind, x, y, width, length, count):
    """count gates sharing one diffusion from (x, y), W vertical. Returns the strip centres and the
    gates' left edges. The caller draws the poly."""
    total = 2 * END_SD + count * length + (count - 1) * INNER_SD
    diffusion(kind, x, y, x + total, y + width)
    gates = [x + END_SD + k * (length + INNER_SD) for k in range(count)]
    strips = [x + END_SD / 2] + [g - INNER_SD / 2 for g in gates[1:]] + [x + total - END_SD / 2]
    return strips, gates


def sd_column(x, y0, y1):
    """Contacts up a source or drain strip over diffusion y0..y1, with li and met1 on them.
    Returns the span of the cuts."""
    count = int((y1 - y0 - 0.12 - CUT) / CUT_PITCH) + 1
    start = (y0 + y1) / 2 - (count - 1) * CUT_PITCH / 2
    for i in range(count):
        square("licon", x, start + i * CUT_PITCH, CUT)
        square("mcon", x, start + i * CUT_PITCH, CUT)
    low, high = start - CUT / 2, start + (count - 1) * CUT_PITCH + CUT / 2
    box("li", x - CUT / 2, low - 0.1, x + CUT / 2, high + 0.1)
    box("met1", x - 0.16, low - 0.06, x + 0.16, high + 0.06)
    return low, high


def poly_contact(x, y, metal=True):
    square("licon", x, y, CUT)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li", x - 0.175, y - 0.115, x + 0.175, y + 0.115)
    if metal:
        square("mcon", x, y, CUT)
        box("met1", x - 0.2, y - 0.155, x + 0.2, y + 0.155)


def to_tap(x, y, tap_y=MIRROR_TAP_Y):
    """Strap a source strip, whose cuts end at y, to the p-tap row at tap_y in li and met1."""
    box("li", x - CUT / 2, y, x + CUT / 2, tap_y)
    box("met1", x - 0.16, y, x + 0.16, tap_y)


def diode_link(drain, pad, y):
    """li up a drain strip from y, and over to its own gate pad."""
    box("li", min(drain, pad[0]) - CUT / 2, pad[1] - 0.115, max(drain, pad[0]) + CUT / 2, pad[1] + 0.115)
    box("li", drain - CUT / 2, y, drain + CUT / 2, pad[1])


# met3 risers, drawn at the end through every via2 that joins them
stops = defaultdict(list)


def to_riser(net, x, y):
    """via1 at (x, y), and met2 from it to the net's riser."""
    riser = RISER_X[net]
    via1(x, y)
    box("met2", min(x, riser) - 0.25, y - 0.2, max(x, riser) + 0.25, y + 0.2)
    via2(riser, y)
    stops[net].append(y)


def substrate_tap(right, y):
    """p-tap row centred on y from TAP_LEFT, with its VSS rail on met1 from the left edge."""
    box("tap", TAP_LEFT, y - 0.225, right, y + 0.225)
    box("psdm", TAP_LEFT - 0.125, y - 0.35, right + 0.125, y + 0.35)
    box("li", TAP_LEFT + 0.02, y - 0.115, right - 0.02, y + 0.115)
    cut_row(["licon", "mcon"], TAP_LEFT + 0.1, right - 0.1, y)
    box("met1", LEFT_EDGE, y - 0.425, right, y + 0.425)


def pair_row(x, y0, y1, outward, pairs, buses):
    """Fingers in pairs around their drain over diffusion y0..y1 from x, with a dummy at each end
    and the gate bar above (outward 1) or below (-1). VSS strips go to the p-tap row on the other
    side, every other strip to its net's bus in buses, and each bus runs to its riser. Returns the
    bar's centre, the gates' left edges and the right end of the diffusion."""
    # The diffusion breaks where the source net changes, and a dummy takes its row's outer source net.
    islands = [list(group) for _, group in groupby(pairs, lambda kind: PAIR_NETS[kind][1])]
    left, strips, gates = x, [], []
    for index, island in enumerate(islands):
        first, last = index == 0, index == len(islands) - 1
        island_strips, island_gates = finger_row("n", x, y0, y1 - y0, FINGER_L, 2 * len(island) + first + last)
        source = PAIR_NETS[island[0]][1]
        nets = [source] * first
        for kind in island:
            nets += [source, PAIR_NETS[kind][0]]
        strips += zip(island_strips, nets + [source] * (1 + last))
        gates += island_gates
        x = island_strips[-1] + END_SD / 2 + DIFF_SPACE
    right = x - DIFF_SPACE
    # The gaps are narrower than the nsdm spacing, so one nsdm covers the row.
    box("nsdm", left - 0.125, y0 - 0.125, right + 0.125, y1 + 0.125)

    bar_y = (y1 if outward > 0 else y0) + outward * 0.575
    inner_end = (y0 if outward > 0 else y1) - outward * 0.13
    for g in gates:
        box("poly", g, inner_end, g + FINGER_L, bar_y + outward * 0.225)
    box("poly", gates[1], bar_y - 0.225, gates[-2] + FINGER_L, bar_y + 0.225)

    for x, net in strips:
        low, high = sd_column(x, y0, y1)
        inner, outer = (low, high) if outward > 0 else (high, low)
        if net == "VSS":
            to_tap(x, inner)
        else:
            via1(x, buses[net])

    # end dummies, gate to the outer strip
    for gate, (x, _) in ((gates[0], strips[0]), (gates[-1], strips[-1])):
        centre = gate + FINGER_L / 2
        poly_contact(centre, bar_y, metal=False)
        box("li", min(x, centre) - CUT / 2, bar_y - 0.115, max(x, centre) + CUT / 2, bar_y + 0.115)
        box("li", x - CUT / 2, bar_y, x + CUT / 2, outer)

    for net, y in buses.items():
        ends = [x for x, strip_net in strips if strip_net == net] + [RISER_X[net]]
        box("met2", min(ends) - 0.2, y - 0.2, max(ends) + 0.2, y + 0.2)
        via2(RISER_X[net], y)
        stops[net].append(y)
    return bar_y, gates, right


# NMOS mirror, gate bars to the IREF riser
for row in MIRROR_ROWS:
    bar_y, _, right = pair_row(*row)
    poly_contact(IREF_X + 0.4, bar_y)
    to_riser("IREF", IREF_X + 0.4, bar_y)
substrate_tap(right + END_SD, MIRROR_TAP_Y)
label("met1", LEFT_EDGE + 0.2, MIRROR_TAP_Y, "VSS")


# cascodes, gate bars to the VCN riser, tap rail to the mirror's on met2
for row in CASCODE_ROWS:
    bar_y, gates, right = pair_row(*row)
    poly_contact(gates[1] + FINGER_L / 2, bar_y)
    to_riser("VCN", gates[1] + FINGER_L / 2, bar_y)
substrate_tap(right + END_SD, CASCODE_TAP_Y)
lower_edge = bar_y - 0.225

for y in (MIRROR_TAP_Y, CASCODE_TAP_Y):
    via1(VSS_LINK_X, y)
box("met2", VSS_LINK_X - 0.15, CASCODE_TAP_Y - 0.2, VSS_LINK_X + 0.15, MIRROR_TAP_Y + 0.2)


# clamps and inverter on PD, above the tap row

def single_nfet(x, y, width, length, tap_y=MIRROR_TAP_Y):
    """Single nfet from (x, y), source strip on the left to the tap row at tap_y, gate pad above.
    Returns the drain strip and the pad."""
    strips, gates = finger_row("n", x, y, width, length, 1)
    low, _ = sd_column(strips[0], y, y + width)
    to_tap(strips[0], low, tap_y)
    sd_column(strips[1], y, y + width)
    pad = (gates[0] + length / 2, y + width + 0.385)
    box("poly", gates[0], y - 0.13, gates[0] + length, pad[1] + 0.165)
    poly_contact(*pad)
    return strips[1], pad


SMALL_Y = -13.0
inv_drain, inv_pad = single_nfet(-20.5, SMALL_Y, 0.42, 2.0)
vhold_clamp_drain, vhold_clamp_pad = single_nfet(-15.5, SMALL_Y, 0.42, 1.0)
iref_clamp_drain, iref_clamp_pad = single_nfet(-9.5, SMALL_Y, 2.0, 0.5)

small_drain_y = SMALL_Y + 0.21
via1(inv_drain, small_drain_y)
via1(vhold_clamp_drain, small_drain_y)
box("met2", vhold_clamp_drain - 0.2, small_drain_y - 0.2, VHOLD_X + 0.15, small_drain_y + 0.2)
to_riser("IREF", iref_clamp_drain, IREF_LINE_Y)

# XN_VCN, diode above the cascodes' tap row
vcn_y = CASCODE_TAP_Y + 0.625
vcn_drain, vcn_pad = single_nfet(-20.5, vcn_y, 1.5, 1.0, CASCODE_TAP_Y)
diode_link(vcn_drain, vcn_pad, vcn_y + 0.75)
to_riser("VCN", vcn_drain, vcn_y + 0.75)


# hold diodes below the tap row, four rows of ten
# Each pair of rows has its drains on the gate bar between them, under a VHOLD line. The sources
# cross the bars in li only, up to the top row's, so the one tap row ties all four rows.

HOLD_X = -21.0
HOLD_Y = -14.67
HOLD_PAIR_PITCH = 2.3
hold_bars = [HOLD_Y - 0.575 - pair * HOLD_PAIR_PITCH for pair in range(2)]
for bar_y in hold_bars:
    for y in (bar_y + 0.575, bar_y - 0.995):
        hold_strips, hold_gates = finger_row("n", HOLD_X, y, 0.42, 1.0, 10)
        for x in hold_strips:
            low, high = sd_column(x, y, y + 0.42)
        for x in hold_strips[1::2]:
            box("li", x - CUT / 2, bar_y, x + CUT / 2, low if y > bar_y else high)
    box("poly", hold_gates[0], bar_y - 0.225, hold_gates[-1] + 1.0, bar_y + 0.225)
    for x in hold_strips[1::2]:
        poly_contact(x, bar_y)
    box("met1", LEFT_EDGE, bar_y - 0.155, hold_strips[-2] + 0.2, bar_y + 0.155)
    via1(VHOLD_X, bar_y)

hold_top, hold_bottom = HOLD_Y + 0.42, hold_bars[-1] - 0.995
for g in hold_gates:
    box("poly", g, hold_bottom - 0.13, g + 1.0, hold_top + 0.13)
for x in hold_strips[::2]:
    box("li", x - CUT / 2, hold_bottom + 0.2, x + CUT / 2, hold_top - 0.2)
    to_tap(x, hold_top - 0.2)

# The middle rows sit closer than the nsdm spacing, so one nsdm covers all four.
box("nsdm", HOLD_X - 0.125, hold_bottom - 0.125, hold_strips[-1] + END_SD / 2 + 0.125, hold_top + 0.125)

box("met2", VHOLD_X - 0.15, hold_bars[-1] - 0.2, VHOLD_X + 0.15, hold_y + TRACK_Y + 0.15)
label("met1", LEFT_EDGE + 0.2, hold_bars[0], "VHOLD")


# small PMOS in the n-well under the strip, sources to the VDDA strap on met1

def pmos(x, y, width, length):
    strips, gates = finger_row("p", x, y, width, length, 1)
    for strip in strips:
        sd_column(strip, y, y + width)
    box("met1", strips[1], y + width / 2 - 0.16, STRIP_TAP_X, y + width / 2 + 0.16)
    return strips[0], gates[0]


box("tap", PMOS_TAP_X - 0.2, -6.5, PMOS_TAP_X + 0.2, 26.0)
box("nsdm", PMOS_TAP_X - 0.325, -6.625, PMOS_TAP_X + 0.325, 26.125)
box("li", PMOS_TAP_X - CUT / 2, -6.46, PMOS_TAP_X + CUT / 2, 25.96)
cut_column(["licon", "mcon"], PMOS_TAP_X, -6.38, 25.88)
box("met1", PMOS_TAP_X - 0.16, -6.42, PMOS_TAP_X + 0.16, 25.92)

# XP_INV, gate pad below
pinv_drain, pinv_gate = pmos(-20.5, -6.5, 0.42, 2.0)
pinv_pad = (pinv_gate + 1.0, -6.835)
box("poly", pinv_gate, pinv_pad[1] - 0.165, pinv_gate + 2.0, -6.5 + 0.42 + 0.13)
poly_contact(*pinv_pad)
via1(pinv_drain, -6.29)
box("met2", pinv_drain - 0.2, -6.49, inv_drain + 0.15, -6.09)

# XP_CLAMP_VBP under XP_CLAMP_VBC, one gate poly through both
vbp_clamp_drain, clamp_gate = pmos(-20.445, 20.0, 1.0, 1.0)
vbc_clamp_drain, _ = pmos(-20.445, 22.5, 1.0, 1.0)
box("poly", clamp_gate, 19.87, clamp_gate + 1.0, 23.63)
clamp_pad = (clamp_gate + 0.5, 21.75)
poly_contact(*clamp_pad)
box("met1", clamp_pad[0], clamp_pad[1] - 0.155, inv_drain + 0.165, clamp_pad[1] + 0.155)
via1(inv_drain, clamp_pad[1])
via1(vbp_clamp_drain, 20.5)
box("met2", VBP_BUS_X - 0.25, 20.3, vbp_clamp_drain + 0.2, 20.7)
via2(VBP_BUS_X, 20.5)
via1(vbc_clamp_drain, 23.0)

# pdb from XN_INV past XP_INV to the clamp gates
box("met2", inv_drain - 0.15, small_drain_y - 0.2, inv_drain + 0.15, clamp_pad[1] + 0.2)

# XP_VBC, lvt diode, gate pad above
vbc_drain, vbc_gate = pmos(-20.445, 25.0, 1.0, 1.25)
vbc_pad = (vbc_gate + 0.625, 26.385)
box("poly", vbc_gate, 24.87, vbc_gate + 1.25, vbc_pad[1] + 0.165)
poly_contact(*vbc_pad, metal=False)
diode_link(vbc_drain, vbc_pad, 25.5)
via1(vbc_drain, 25.5)

# XP_VCN above it on the same gate, drain out left of the VBC bus to the VCN riser
vcn_feed_drain, _ = pmos(-20.445, 26.9, 1.0, 1.25)
box("poly", vbc_gate, vbc_pad[1], vbc_gate + 1.25, 28.03)
box("met1", -21.25, 27.24, vcn_feed_drain, 27.56)
to_riser("VCN", -21.05, 27.4)
box("lvtn", -20.8, 24.6, -18.3, 28.1)


# PD to the four gates
box("met1", LEFT_EDGE, PD_Y - 0.15, iref_clamp_pad[0] + 0.2, PD_Y + 0.15)
label("met1", LEFT_EDGE + 0.2, PD_Y, "PD")
box("met1", pinv_pad[0] - 0.15, inv_pad[1], pinv_pad[0] + 0.15, pinv_pad[1])
for x, y in (vhold_clamp_pad, iref_clamp_pad):
    box("met1", x - 0.15, y, x + 0.15, PD_Y)


# met3 risers, each through its stops
stops["IREF"].append(lower_edge + 0.2)
stops["VBP"].append(VBP_JOIN_Y)
stops["VBC"].append(VBC_JOIN_Y)
for net, x in RISER_X.items():
    box("met3", x - 0.2, min(stops[net]) - 0.2, x + 0.2, max(stops[net]) + 0.2)

# IREF leaves at the input cascodes, straight down to the lower edge
label("met3", IREF_X, lower_edge + 0.2, "IREF")

# VBP bus beside the strip, joined over the top ring row to the spine through the comb
box("met3", VBP_BUS_X - 0.2, 20.3, VBP_BUS_X + 0.2, VBP_JOIN_Y + 0.2)
box("met3", VBP_BUS_X - 0.2, VBP_JOIN_Y - 0.2, VBP_SPINE_X + 0.2, VBP_JOIN_Y + 0.2)
label("met3", VBP_BUS_X, 60.0, "VBP")

# VBC bus down to the clamp, joined to the riser through the ring's left column
box("met2", VBC_X - 0.3, 22.7, VBC_X + 0.3, track_y(last_slot) + 1.1)
box("met3", VBC_X - 0.2, VBC_JOIN_Y - 0.2, VBC_RISER_X + 0.2, VBC_JOIN_Y + 0.2)
via2(VBC_X, VBC_JOIN_Y)
label("met2", VBC_X, 50.0, "VBC")

drawing.write(sys.argv[1])
