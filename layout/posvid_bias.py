#!/usr/bin/env python3
"""Draws posvid_bias with klayout.db: $PYTHON_EXE layout/posvid_bias.py OUT.gds"""

import sys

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

# NMOS mirror, two rows of W=5 fingers either side of one p-tap row
MIRROR_X = -4.0
MIRROR_W = 5.0
MIRROR_L = 2.0
INNER_SD = 0.43
END_SD = 0.29
ROW_DIFF = {0: (-19.25, -14.25), 1: (-13.0, -8.0)}
SUB_TAP = (-21.2, -13.85, 49.9, -13.40)
VSS_RAIL = (-14.05, -13.2)
# pair order, S a sink, D the diode, V the VBC branch. The second row swaps D and V, so the
# three groups share one centroid in both directions.
PAIRS = {0: "SSSSDVSSSS", 1: "SSSSVDSSSS"}
PAIR_NET = {"S": "VBP", "D": "IREF", "V": "VBC"}
BUS_Y = {
    0: {"VBC": -18.5, "IREF": -16.75, "VBP": -15.0},
    1: {"IREF": -12.2, "VBP": -10.5, "VBC": -8.8},
}
IREF_X = 21.4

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


def to_tap(x, y):
    """Strap a source strip, whose cuts end at y, to the p-tap row in li and met1."""
    box("li", x - CUT / 2, y, x + CUT / 2, TAP_Y)
    box("met1", x - 0.16, y, x + 0.16, TAP_Y)


# p-tap row, the one substrate tie
TAP_Y = (SUB_TAP[1] + SUB_TAP[3]) / 2
box("tap", *SUB_TAP)
box("psdm", SUB_TAP[0] - 0.125, SUB_TAP[1] - 0.125, SUB_TAP[2] + 0.125, SUB_TAP[3] + 0.125)
box("li", SUB_TAP[0] + 0.02, TAP_Y - 0.115, SUB_TAP[2] - 0.02, TAP_Y + 0.115)
cut_row(["licon", "mcon"], SUB_TAP[0] + 0.1, SUB_TAP[2] - 0.1, TAP_Y)
box("met1", LEFT_EDGE, VSS_RAIL[0], SUB_TAP[2], VSS_RAIL[1])
label("met1", LEFT_EDGE + 0.2, TAP_Y, "VSS")


# NMOS mirror

def mirror_row(row):
    """22 fingers: a dummy at each end and ten pairs, each pair two fingers around its drain.
    Returns the right end of the diffusion."""
    y0, y1 = ROW_DIFF[row]
    strips, gates = finger_row("n", MIRROR_X, y0, MIRROR_W, MIRROR_L, 22)
    outward = -1 if row == 0 else 1
    bar_y = (y0 if row == 0 else y1) + outward * 0.575
    inner_end = (y1 if row == 0 else y0) - outward * 0.13
    for g in gates:
        box("poly", g, inner_end, g + MIRROR_L, bar_y + outward * 0.225)
    box("poly", gates[1], bar_y - 0.225, gates[-2] + MIRROR_L, bar_y + 0.225)

    for k, x in enumerate(strips):
        low, high = sd_column(x, y0, y1)
        outer = low if row == 0 else high
        if k % 2 == 1 or k in (0, len(strips) - 1):
            to_tap(x, high if row == 0 else low)
            continue
        kind = PAIRS[row][(k - 2) // 2]
        via1(x, BUS_Y[row][PAIR_NET[kind]])
        if kind == "D":
            # diode drain to the gate bar
            poly_contact(x, bar_y, metal=False)
            box("li", x - CUT / 2, bar_y, x + CUT / 2, outer)

    # end dummies, gate to the outer VSS strip
    for gate, x in ((gates[0], strips[0]), (gates[-1], strips[-1])):
        centre = gate + MIRROR_L / 2
        poly_contact(centre, bar_y, metal=False)
        box("li", min(x, centre) - CUT / 2, bar_y - 0.115, max(x, centre) + CUT / 2, bar_y + 0.115)
        box("li", x - CUT / 2, bar_y, x + CUT / 2, y0 if row == 0 else y1)
    return strips[-1] + END_SD / 2


for row in (0, 1):
    mirror_right = mirror_row(row)


# clamps and inverter on PD, above the tap row

def pd_device(x, width, length):
    """Single nfet from (x, SMALL_Y), source strip on the left to the tap row, gate pad above.
    Returns the drain strip and the pad."""
    strips, gates = finger_row("n", x, SMALL_Y, width, length, 1)
    low, _ = sd_column(strips[0], SMALL_Y, SMALL_Y + width)
    to_tap(strips[0], low)
    sd_column(strips[1], SMALL_Y, SMALL_Y + width)
    pad = (gates[0] + length / 2, SMALL_Y + width + 0.385)
    box("poly", gates[0], SMALL_Y - 0.13, gates[0] + length, pad[1] + 0.165)
    poly_contact(*pad)
    return strips[1], pad


SMALL_Y = -13.0
inv_drain, inv_pad = pd_device(-20.5, 0.42, 2.0)
vhold_clamp_drain, vhold_clamp_pad = pd_device(-15.5, 0.42, 1.0)
iref_clamp_drain, iref_clamp_pad = pd_device(-9.5, 2.0, 0.5)

small_drain_y = SMALL_Y + 0.21
via1(inv_drain, small_drain_y)
via1(vhold_clamp_drain, small_drain_y)
box("met2", vhold_clamp_drain - 0.2, small_drain_y - 0.2, VHOLD_X + 0.15, small_drain_y + 0.2)
via1(iref_clamp_drain, BUS_Y[1]["IREF"])


# hold diodes below the tap row, gates on one bar, drains on the bar and the VHOLD line

HOLD_Y = -14.67
hold_strips, hold_gates = finger_row("n", -21.0, HOLD_Y, 0.42, 1.0, 10)
hold_bar_y = HOLD_Y - 0.575
for g in hold_gates:
    box("poly", g, HOLD_Y + 0.42 + 0.13, g + 1.0, hold_bar_y)
box("poly", hold_gates[0], hold_bar_y - 0.225, hold_gates[-1] + 1.0, hold_bar_y + 0.225)
for k, x in enumerate(hold_strips):
    low, high = sd_column(x, HOLD_Y, HOLD_Y + 0.42)
    if k % 2 == 0:
        to_tap(x, high)
    else:
        poly_contact(x, hold_bar_y)
        box("li", x - CUT / 2, hold_bar_y, x + CUT / 2, low)
box("met1", LEFT_EDGE, hold_bar_y - 0.155, hold_strips[-2] + 0.2, hold_bar_y + 0.155)
via1(VHOLD_X, hold_bar_y)
box("met2", VHOLD_X - 0.15, hold_bar_y - 0.2, VHOLD_X + 0.15, hold_y + TRACK_Y + 0.15)
label("met1", LEFT_EDGE + 0.2, hold_bar_y, "VHOLD")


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
box("li", vbc_drain - CUT / 2, vbc_pad[1] - 0.115, vbc_pad[0], vbc_pad[1] + 0.115)
box("li", vbc_drain - CUT / 2, 25.5, vbc_drain + CUT / 2, vbc_pad[1])
via1(vbc_drain, 25.5)
box("lvtn", -20.8, 24.6, -18.3, 26.8)


# PD to the four gates
box("met1", LEFT_EDGE, PD_Y - 0.15, iref_clamp_pad[0] + 0.2, PD_Y + 0.15)
label("met1", LEFT_EDGE + 0.2, PD_Y, "PD")
box("met1", pinv_pad[0] - 0.15, inv_pad[1], pinv_pad[0] + 0.15, pinv_pad[1])
for x, y in (vhold_clamp_pad, iref_clamp_pad):
    box("met1", x - 0.15, y, x + 0.15, PD_Y)


# mirror buses and their joins
for row in (0, 1):
    iref_left = MIRROR_X if row == 0 else iref_clamp_drain - 0.2
    for net, left in (("VBP", MIRROR_X), ("IREF", iref_left), ("VBC", VBC_RISER_X - 0.3)):
        y = BUS_Y[row][net]
        box("met2", left, y - 0.2, mirror_right, y + 0.2)
    via2(VBP_SPINE_X, BUS_Y[row]["VBP"])
    via2(VBC_RISER_X, BUS_Y[row]["VBC"])
    via2(IREF_X, BUS_Y[row]["IREF"])

# IREF leaves at the diodes, straight down to the lower edge
box("met3", IREF_X - 0.2, -20.3, IREF_X + 0.2, BUS_Y[1]["IREF"] + 0.2)
label("met3", IREF_X, -20.1, "IREF")


# VBP bus beside the strip and spine through the comb, joined over the top ring row
box("met3", VBP_BUS_X - 0.2, 20.3, VBP_BUS_X + 0.2, VBP_JOIN_Y + 0.2)
box("met3", VBP_SPINE_X - 0.2, BUS_Y[0]["VBP"] - 0.2, VBP_SPINE_X + 0.2, VBP_JOIN_Y + 0.2)
box("met3", VBP_BUS_X - 0.2, VBP_JOIN_Y - 0.2, VBP_SPINE_X + 0.2, VBP_JOIN_Y + 0.2)
label("met3", VBP_BUS_X, 60.0, "VBP")

# VBC bus down to the clamp, riser from the mirror through the ring's left column
box("met2", VBC_X - 0.3, 22.7, VBC_X + 0.3, track_y(last_slot) + 1.1)
box("met3", VBC_RISER_X - 0.2, BUS_Y[0]["VBC"] - 0.2, VBC_RISER_X + 0.2, VBC_JOIN_Y + 0.2)
box("met3", VBC_X - 0.2, VBC_JOIN_Y - 0.2, VBC_RISER_X + 0.2, VBC_JOIN_Y + 0.2)
via2(VBC_X, VBC_JOIN_Y)
label("met2", VBC_X, 50.0, "VBC")

drawing.write(sys.argv[1])
