#!/usr/bin/env python3
"""Draws posvid_array with klayout.db: $PYTHON_EXE layout/posvid_array.py OUT.gds"""

import sys

from drawing import CASCODE_RIGHT, DRAIN_X, GATE_CONTACT, PITCH_Y, STRIP_TAP_X, VBC_X, VBP_ROW, Drawing, origin, track_y

if len(sys.argv) != 2:
    sys.exit("usage: posvid_array.py OUT.gds")

GRID = 16
CELLS = 8
LSB_CELL = 63

# cascode strip, left of the ring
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
    """A cascode of the strip; output None draws a dummy."""
    drain_y = drawing.cascode(slot, width, PIN_X if output else None)
    if output:
        label("met1", PIN_X + 0.15, drain_y, output)


# Slots 0 to 62 take the unary cells in order; LSB1 sits in the LSB cell's own slot and LSB0
# just above the grid's last row, with a dummy below slot 0 and above LSB0.
STRIP = [(-1, 12.0, None)]
STRIP += [(p, 12.0, f"CS{p}") for p in range(LSB_CELL)]
STRIP += [(63, 6.0, "CL1"), (64, 3.0, "CL0"), (65, 12.0, None)]
for slot, width, output in STRIP:
    cascode(slot, width, output)

drawing.cascode_strip(track_y(-1) - 0.1, track_y(65) - 0.1 + 1.58)
box("met2", VBC_X - 0.3, track_y(0) + 0.3, VBC_X + 0.3, track_y(64) + 1.1)
label("met2", VBC_X, track_y(32) + 0.69, "VBC")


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
