#!/usr/bin/env python3
"""Draws posvid_array with klayout.db: $PYTHON_EXE layout/posvid_array.py OUT.gds"""

import sys

from drawing import CUT, DRAIN_X, GATE_CONTACT, PITCH_Y, VBP_ROW, Drawing, origin, track_y

if len(sys.argv) != 2:
    sys.exit("usage: posvid_array.py OUT.gds")

GRID = 16
CELLS = 8
LSB_CELL = 63

# cascode strip, left of the ring; a cascode's diffusion ends at CASCODE_RIGHT
CASCODE_RIGHT = -7.6
CASCODE_L = 1.0
STRIP_TAP_X = -7.0
VBC_X = -20.3
PIN_X = -21.6
TRACK_END = -9.7
VBP_SPINE_X = 107.3

drawing = Drawing("posvid_array")
box, square, label = drawing.box, drawing.square, drawing.label
cut_row, cut_column, via1, via2 = drawing.cut_row, drawing.cut_column, drawing.via1, drawing.via2


# Grid rows count upward and columns rightward from the lower left unit, as xu_ROW_COL names
# them in spice/posvid_array.spice; the ring is row and column -1 and 16. The eight tracks of a
# cell row land on the eight cascodes of its strip slots.
unit = drawing.unit


def spare(row, col):
    return (row, col) == (15, 14)


for row in range(-1, GRID + 1):
    for col in range(-1, GRID + 1):
        inside = 0 <= row < GRID and 0 <= col < GRID
        unit(row, col, inside and not spare(row, col))


# cascode strip

def cascode(slot, width, output):
    """An lvt cascode whose source row lies on track slot 'slot'. output None draws a dummy, every
    terminal on VDDA through the strip's tap strap."""
    bottom = track_y(slot) - 0.1
    left = CASCODE_RIGHT - width
    box("diff", left, bottom, CASCODE_RIGHT, bottom + 0.29 + CASCODE_L + 0.29)
    gate = (bottom + 0.29, bottom + 0.29 + CASCODE_L)
    box("poly", VBC_X - 0.2, gate[0], CASCODE_RIGHT + 0.13, gate[1])

    # source row, drain row
    for row_y in (bottom + 0.145, gate[1] + 0.145):
        box("li", left + 0.04, row_y - CUT / 2, CASCODE_RIGHT - 0.04, row_y + CUT / 2)
        cut_row(["licon", "mcon"], left + 0.04, CASCODE_RIGHT - 0.04, row_y)
    box("met1", left, bottom - 0.06, CASCODE_RIGHT, bottom + 0.26)
    drain_left = PIN_X if output else left
    box("met1", drain_left, gate[1] + 0.03, CASCODE_RIGHT, gate[1] + 0.35)

    # gate contact, VBC
    gy = (gate[0] + gate[1]) / 2
    square("licon", VBC_X - 0.035, gy, CUT)
    square("mcon", VBC_X - 0.035, gy, CUT)
    box("npc", VBC_X - 0.22, gy - 0.185, VBC_X + 0.15, gy + 0.185)
    box("li", VBC_X - 0.2, gy - 0.115, VBC_X + 0.13, gy + 0.115)
    box("met1", VBC_X - 0.25, gy - 0.19, VBC_X + 0.25, gy + 0.19)
    if output:
        via1(VBC_X, gy)
        label("met1", PIN_X + 0.15, gate[1] + 0.19, output)
    else:
        box("met1", VBC_X - 0.25, bottom - 0.06, STRIP_TAP_X + 0.15, gate[1] + 0.35)


# Slots 0 to 62 take the unary cells in order; LSB1 sits in the LSB cell's own slot and LSB0
# just above the grid's last row, with a dummy below slot 0 and above LSB0.
STRIP = [(-1, 12.0, None)]
STRIP += [(p, 12.0, f"CS{p}") for p in range(LSB_CELL)]
STRIP += [(63, 6.0, "CL1"), (64, 3.0, "CL0"), (65, 12.0, None)]
for slot, width, output in STRIP:
    cascode(slot, width, output)

strip_bottom = track_y(-1) - 0.1
strip_top = track_y(65) - 0.1 + 1.58
box("psdm", CASCODE_RIGHT - 12.125, strip_bottom - 0.125, CASCODE_RIGHT + 0.125, strip_top + 0.125)
box("lvtn", CASCODE_RIGHT - 12.3, strip_bottom - 0.3, CASCODE_RIGHT + 0.2, strip_top + 0.3)
box("met2", VBC_X - 0.3, track_y(0) + 0.3, VBC_X + 0.3, track_y(64) + 1.1)
label("met2", VBC_X, track_y(32) + 0.69, "VBC")

# strip tap and its strap
box("tap", STRIP_TAP_X - 0.2, strip_bottom - 0.5, STRIP_TAP_X + 0.2, strip_top + 0.5)
box("nsdm", STRIP_TAP_X - 0.325, strip_bottom - 0.625, STRIP_TAP_X + 0.325, strip_top + 0.625)
box("li", STRIP_TAP_X - CUT / 2, strip_bottom - 0.46, STRIP_TAP_X + CUT / 2, strip_top + 0.46)
cut_column(["licon", "mcon"], STRIP_TAP_X, strip_bottom - 0.38, strip_top + 0.38)


# cell drains and tracks

def drain_strap(row, col, rows=2):
    x, y = origin(row, col)
    box("met1", x + DRAIN_X - 0.15, y + 0.2, x + DRAIN_X + 0.15, y + rows * PITCH_Y - 0.2)


def track(slot, right):
    """Track on met2 from cascode slot 'slot' to x = right, with its vias on the cascode's source row."""
    y = track_y(slot)
    box("met2", TRACK_END, y - 0.15, right, y + 0.15)
    for i in range(4):
        via1(TRACK_END + 0.16 + i * 0.5, y)


def stack(x, y):
    """Via1 onto a drain strap at x, with a via2 beside it for a met3 jog."""
    via1(x, y)
    box("met2", x - 0.16, y - 0.2, x + 0.7, y + 0.2)
    via2(x + 0.5, y)


for p in range(LSB_CELL):
    r, c = divmod(p, CELLS)
    for col in (2 * c, 2 * c + 1):
        drain_strap(2 * r, col)
        via1(origin(0, col)[0] + DRAIN_X, track_y(p))
    track(p, origin(0, 2 * c + 1)[0] + DRAIN_X + 0.16)

# LSB cell: (14,14) and (15,15) on nl1, (14,15) on nl0, (15,14) the spare. The straps stop at each
# unit, and a met3 jog joins each diagonal unit to its track.
x14 = origin(0, 14)[0] + DRAIN_X
x15 = origin(0, 15)[0] + DRAIN_X
low_y = origin(14, 0)[1] + track_y(1)
drain_strap(14, 14, rows=1)
drain_strap(14, 15, rows=1)
drain_strap(15, 15, rows=1)

track(63, x15 + 0.16)
via1(x15, track_y(63))
stack(x14, low_y)
via2(x14 + 0.5, track_y(63))
box("met3", x14 + 0.3, low_y - 0.2, x14 + 0.7, track_y(63) + 0.2)

track(64, x15 + 0.7)
stack(x15, low_y)
via2(x15 + 0.5, track_y(64))
box("met3", x15 + 0.3, low_y - 0.2, x15 + 0.7, track_y(64) + 0.2)


# supplies and gate bias

array_bottom, array_right, array_top = drawing.unit_supplies(GRID, STRIP_TAP_X)

for row in range(GRID):
    y = origin(row, 0)[1]
    box("met2", GATE_CONTACT[0] - 0.2, y + VBP_ROW[0], VBP_SPINE_X + 0.3, y + VBP_ROW[1])
    via2(VBP_SPINE_X, y + sum(VBP_ROW) / 2)
box("met3", VBP_SPINE_X - 0.3, VBP_ROW[0] - 0.1, VBP_SPINE_X + 0.3, origin(GRID - 1, 0)[1] + VBP_ROW[1] + 0.1)
label("met3", VBP_SPINE_X, origin(8, 0)[1], "VBP")

# one n-well over the grid, the ring and the strip
box("nwell", CASCODE_RIGHT - 12.4, array_bottom + 1.0, array_right - 0.05, array_top - 3.1)

drawing.write(sys.argv[1])
