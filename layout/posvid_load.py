#!/usr/bin/env python3
"""Draws posvid_load with klayout.db: $PYTHON_EXE layout/posvid_load.py OUT.gds"""

import sys

from drawing import CUT, CUT_PITCH, Drawing

if len(sys.argv) != 2:
    sys.exit("usage: posvid_load.py OUT.gds")

EXTENSION = 0.29

# resistor strips, vertical, from the left: dummy, IOUT, IOUTB, dummy
STRIP_W = 1.41
STRIP_GAP = 0.5
STRIP_X = 5.7
BODY_L = 9.0
# Magic reads the head as the poly beyond poly.res, so l and w come straight from poly.res.
HEAD_L = 2.1
STRIP_Y = 1.2
BODY_Y = (STRIP_Y + HEAD_L, STRIP_Y + HEAD_L + BODY_L)
STRIP_TOP = BODY_Y[1] + HEAD_L

WIDTH = 13.14
HEIGHT = 14.9
RAIL_TOP = 0.6
SPINE_X = (5.2, 5.6)

# shunt nfet, three horizontal gates over one diffusion, rows from the bottom: VSS, IOUT, VSS, IOUT
SHUNT_X = (0.9, 4.9)
SHUNT_Y = 12.52
SHUNT_FINGERS = 3  # odd, so that the top row is a drain and clears the spine
ROW_PITCH = EXTENSION + 0.15
DRAIN_STRAP_X = (0.3, 0.6)

# READY inverter, one vertical gate, drains on the left in the READYB column
READYB_X = 0.45
NFET_Y = (8.6, 9.02)
PFET_Y = (10.6, 11.44)
READY_Y = 9.8
TAP_X = (1.7, 2.1)

drawing = Drawing("posvid_load")
box, square, label = drawing.box, drawing.square, drawing.label
cut_row, cut_column = drawing.cut_row, drawing.cut_column


def spread(start, end):
    """Centres of cuts of CUT spread evenly with their edges inside start..end."""
    count = int((end - start - CUT) / CUT_PITCH) + 1
    first = (start + end) / 2 - (count - 1) * CUT_PITCH / 2
    return [first + i * CUT_PITCH for i in range(count)]


def poly_contact(x, y, metal=True):
    square("licon", x, y, CUT)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    if metal:
        square("mcon", x, y, CUT)


def strip_x(position):
    return STRIP_X + position * (STRIP_W + STRIP_GAP)


# resistors and dummies

def resistor(position):
    """res_high_po_1p41 with l=BODY_L; heads of poly, li and met1 the full strip width."""
    x0 = strip_x(position)
    x1 = x0 + STRIP_W
    box("poly", x0, STRIP_Y, x1, STRIP_TOP)
    box("polyres", x0, BODY_Y[0], x1, BODY_Y[1])

    # head contacts are slots of 0.19 by 2.0 along the strip
    centre = (x0 + x1) / 2
    heads = ((STRIP_Y, BODY_Y[0]), (BODY_Y[1], STRIP_TOP))
    slots = ((STRIP_Y + 0.08, BODY_Y[0] - 0.02), (BODY_Y[1] + 0.02, STRIP_TOP - 0.08))
    for (head_y0, head_y1), (slot_y0, slot_y1) in zip(heads, slots):
        box("li", x0, head_y0, x1, head_y1)
        for offset in (-0.355, 0.355):
            box("licon", centre + offset - 0.095, slot_y0, centre + offset + 0.095, slot_y1)
        for y in spread(head_y0 + 0.1, head_y1 - 0.1):
            for x in spread(x0 + 0.2, x1 - 0.2):
                square("mcon", x, y, CUT)


def dummy(position):
    """Plain poly of the resistors' width and length, without implant or marker, tied to VSS."""
    x0 = strip_x(position)
    centre = x0 + STRIP_W / 2
    box("poly", x0, STRIP_Y, x0 + STRIP_W, STRIP_TOP)
    tie_y = STRIP_Y + 0.3
    poly_contact(centre, tie_y)
    box("li", centre - 0.175, tie_y - 0.115, centre + 0.175, tie_y + 0.115)
    box("met1", centre - 0.2, 0, centre + 0.2, tie_y + 0.155)


dummy(0)
resistor(1)
resistor(2)
dummy(3)

pair_x = (strip_x(1), strip_x(2) + STRIP_W)
box("rpm", pair_x[0] - 0.2, STRIP_Y - 0.2, pair_x[1] + 0.2, STRIP_TOP + 0.2)
box("psdm", pair_x[0] - 0.11, STRIP_Y - 0.11, pair_x[1] + 0.11, STRIP_TOP + 0.11)
box("npc", pair_x[0] - 0.095, STRIP_Y - 0.095, pair_x[1] + 0.095, STRIP_TOP + 0.095)

# VSS heads down to the rail, output heads up to the top edge
for position in (1, 2):
    x0 = strip_x(position)
    box("met1", x0, 0, x0 + STRIP_W, BODY_Y[0])
    box("met1", x0, BODY_Y[1], x0 + STRIP_W, HEIGHT)
label("met1", strip_x(1) + STRIP_W / 2, HEIGHT - 0.2, "IOUT")
label("met1", strip_x(2) + STRIP_W / 2, HEIGHT - 0.2, "IOUTB")


# VSS rail on a p-tap strip, and the spine up to the shunt's upper source row

box("met1", 0, 0, WIDTH, RAIL_TOP)
box("tap", 0.3, 0.13, WIDTH - 0.3, 0.47)
box("psdm", 0.175, 0.005, WIDTH - 0.175, 0.595)
box("li", 0.33, 0.215, WIDTH - 0.33, 0.385)
cut_row(["licon", "mcon"], 0.41, WIDTH - 0.41, 0.3)
label("met1", WIDTH / 2, RAIL_TOP / 2, "VSS")

row_y = [SHUNT_Y + EXTENSION / 2 + i * ROW_PITCH for i in range(SHUNT_FINGERS + 1)]
gate_y = [(SHUNT_Y + EXTENSION + i * ROW_PITCH, SHUNT_Y + EXTENSION + i * ROW_PITCH + 0.15)
          for i in range(SHUNT_FINGERS)]
source_rows = row_y[0::2]
drain_rows = row_y[1::2]
box("met1", SPINE_X[0], 0, SPINE_X[1], source_rows[-1] + 0.145)


# shunt

shunt_top = row_y[-1] + EXTENSION / 2
box("diff", SHUNT_X[0], SHUNT_Y, SHUNT_X[1], shunt_top)
box("nsdm", SHUNT_X[0] - 0.125, SHUNT_Y - 0.125, SHUNT_X[1] + 0.125, shunt_top + 0.125)
for y in row_y:
    box("li", SHUNT_X[0] + 0.03, y - CUT / 2, SHUNT_X[1] - 0.03, y + CUT / 2)
    cut_row(["licon", "mcon"], SHUNT_X[0] + 0.11, SHUNT_X[1] - 0.11, y)

# sources out to the spine, drains joined by a strap on the left
for y in source_rows:
    box("met1", SHUNT_X[0], y - 0.145, SPINE_X[1], y + 0.145)
for y in drain_rows:
    box("met1", DRAIN_STRAP_X[0], y - 0.145, SHUNT_X[1], y + 0.145)
box("met1", DRAIN_STRAP_X[0], drain_rows[0] - 0.145, DRAIN_STRAP_X[1], drain_rows[-1] + 0.145)

# top drain row out to IOUT, over the end of the spine
box("met1", SHUNT_X[1], drain_rows[-1] - 0.145, strip_x(1) + 0.5, drain_rows[-1] + 0.145)

# gates joined by a poly bar on the left, contacted at the lowest gate on the READYB column
for y0, y1 in gate_y:
    box("poly", READYB_X + 0.165, y0, SHUNT_X[1] + 0.13, y1)
gate_centre = sum(gate_y[0]) / 2
box("poly", READYB_X - 0.165, gate_centre - 0.165, READYB_X + 0.165, gate_y[-1][1])
poly_contact(READYB_X, gate_centre, metal=False)
box("li", READYB_X - CUT / 2, NFET_Y[0], READYB_X + CUT / 2, gate_centre + 0.165)


# READY inverter

inverter_gate = (READYB_X + CUT / 2 + 0.06, READYB_X + CUT / 2 + 0.06 + 0.5)
source_x = inverter_gate[1] + 0.06 + CUT / 2
diff_x = (READYB_X - EXTENSION / 2, inverter_gate[1] + EXTENSION)
box("poly", inverter_gate[0], NFET_Y[0] - 0.13, inverter_gate[1], PFET_Y[1] + 0.13)

for (y0, y1), implant, tap_implant in ((NFET_Y, "nsdm", "psdm"), (PFET_Y, "psdm", "nsdm")):
    box("diff", diff_x[0], y0, diff_x[1], y1)
    box(implant, diff_x[0] - 0.125, y0 - 0.125, diff_x[1] + 0.125, y1 + 0.125)

    # the tap butts its implant against the device's and shares the source's li
    box("tap", TAP_X[0], y0, TAP_X[1], y1)
    box(tap_implant, diff_x[1] + 0.125, y0 - 0.125, TAP_X[1] + 0.125, y1 + 0.125)
    box("li", source_x - CUT / 2, y0, TAP_X[1] - 0.085, y1)
    for x in (READYB_X, source_x, (TAP_X[0] + TAP_X[1]) / 2):
        cut_column(["licon"], x, y0 + 0.04, y1 - 0.04)
    cut_column(["mcon"], source_x, y0 + 0.04, y1 - 0.04)
    box("met1", source_x - 0.15, y0 + 0.035, source_x + 0.15, y1 - 0.035)

box("nwell", diff_x[0] - 0.18, PFET_Y[0] - 0.18, TAP_X[1] + 0.18, PFET_Y[1] + 0.18)

# sources: VSS to the spine, VDDA to the left edge
nfet_centre = sum(NFET_Y) / 2
pfet_centre = sum(PFET_Y) / 2
box("met1", source_x - 0.15, nfet_centre - 0.15, SPINE_X[1], nfet_centre + 0.15)
box("met1", 0, pfet_centre - 0.15, source_x + 0.15, pfet_centre + 0.15)
label("met1", 0.2, pfet_centre, "VDDA")

# READY gate contact between the two devices
ready_x = sum(inverter_gate) / 2
poly_contact(ready_x, READY_Y)
box("li", ready_x - 0.115, READY_Y - 0.175, ready_x + 0.115, READY_Y + 0.175)
box("met1", 0, READY_Y - 0.155, ready_x + 0.2, READY_Y + 0.155)
label("met1", 0.2, READY_Y, "READY")

drawing.write(sys.argv[1])
