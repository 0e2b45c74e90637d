#!/usr/bin/env python3
"""Draws posvid_array with klayout.db: $PYTHON_EXE layout/posvid_array.py OUT.gds"""

import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: posvid_array.py OUT.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

GRID = 16
CELLS = 8
LSB_CELL = 63
PITCH_X = 6.25
PITCH_Y = 8.12
# Four track slots to a unit row, so the eight tracks of a cell row land on eight cascodes
# stacked at the same pitch, and every track runs straight.
SLOT = PITCH_Y / 4
TRACK_Y = 0.5

# unit, from its lower left corner (w=2.5 vertical, l=5 horizontal)
DIFF = (0.35, 2.30, 5.93, 4.80)
GATE_X = (0.64, 5.64)
GATE_TOP = 5.745
GATE_CONTACT = (3.14, 5.575)
SOURCE_X = 0.495
DRAIN_X = 5.785
TAP = (0.295, 1.25, 0.695, 1.75)
VDDA_ROW = (1.115, 1.915)
VBP_ROW = (5.425, 5.725)

# cascode strip, left of the ring; a cascode's diffusion ends at CASCODE_RIGHT
CASCODE_RIGHT = -7.6
CASCODE_L = 1.0
STRIP_TAP_X = -7.0
VBC_X = -20.3
PIN_X = -21.6
TRACK_END = -9.7
VBP_SPINE_X = 107.3

CUT = 0.17
CUT_PITCH = 0.36

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("posvid_array")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_index = {name: layout.layer(*number) for name, number in TEXT.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, name):
    top.shapes(text_index[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def cut_row(layers, x0, x1, y):
    """Cuts of CUT on each layer, centred on y and spread evenly over x0..x1."""
    count = int((x1 - x0 - CUT) / CUT_PITCH) + 1
    start = (x0 + x1) / 2 - (count - 1) * CUT_PITCH / 2
    for i in range(count):
        for layer in layers:
            square(layer, start + i * CUT_PITCH, y, CUT)


def cut_column(layers, x, y0, y1):
    count = int((y1 - y0 - CUT) / CUT_PITCH) + 1
    start = (y0 + y1) / 2 - (count - 1) * CUT_PITCH / 2
    for i in range(count):
        for layer in layers:
            square(layer, x, start + i * CUT_PITCH, CUT)


def via1(x, y):
    square("via1", x, y, 0.15)


def via2(x, y):
    square("via2", x, y, 0.2)


# Grid rows count upward and columns rightward from the lower left unit, as xu_ROW_COL names
# them in spice/posvid_array.spice; the ring is row and column -1 and 16.
def origin(row, col):
    return col * PITCH_X, row * PITCH_Y


def track_y(slot):
    return TRACK_Y + slot * SLOT


# units and dummies

def unit(row, col, biased):
    """One unit, all units drawn alike. A dummy or the spare (biased False) ties its gate and drain
    to the source in li, so that it has exactly its schematic's terminals."""
    x, y = origin(row, col)
    dx0, dy0, dx1, dy1 = DIFF
    box("diff", x + dx0, y + dy0, x + dx1, y + dy1)
    box("psdm", x + dx0 - 0.125, y + dy0 - 0.125, x + dx1 + 0.125, y + dy1 + 0.125)
    box("poly", x + GATE_X[0], y + dy0 - 0.13, x + GATE_X[1], y + GATE_TOP)

    # source and drain columns
    for sd_x in (SOURCE_X, DRAIN_X):
        box("li", x + sd_x - CUT / 2, y + dy0 + 0.005, x + sd_x + CUT / 2, y + dy1 - 0.005)
        layers = ["licon", "mcon"] if biased or sd_x == SOURCE_X else ["licon"]
        cut_column(layers, x + sd_x, y + dy0 + 0.04, y + dy1 - 0.04)

    # gate contact
    gx, gy = x + GATE_CONTACT[0], y + GATE_CONTACT[1]
    square("licon", gx, gy, CUT)
    box("npc", gx - 0.185, gy - 0.185, gx + 0.185, gy + 0.185)
    box("li", gx - 0.175, gy - 0.115, gx + 0.175, gy + 0.115)
    if biased:
        square("mcon", gx, gy, CUT)
        box("met1", gx - 0.2, gy - 0.155, gx + 0.2, gy + 0.155)
        via1(gx, gy)
    else:
        box("li", x + SOURCE_X - CUT / 2, gy - 0.115, x + DRAIN_X + CUT / 2, gy + 0.115)
        for sd_x in (SOURCE_X, DRAIN_X):
            box("li", x + sd_x - CUT / 2, y + dy1 - 0.1, x + sd_x + CUT / 2, gy)

    # n-well tap under the source strap
    tx0, ty0, tx1, ty1 = TAP
    box("tap", x + tx0, y + ty0, x + tx1, y + ty1)
    box("nsdm", x + tx0 - 0.125, y + ty0 - 0.125, x + tx1 + 0.125, y + ty1 + 0.125)
    tap_y = y + (ty0 + ty1) / 2
    box("li", x + SOURCE_X - CUT / 2, tap_y - 0.2, x + SOURCE_X + CUT / 2, tap_y + 0.2)
    square("licon", x + SOURCE_X, tap_y, CUT)
    square("mcon", x + SOURCE_X, tap_y, CUT)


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

array_bottom = origin(-1, 0)[1]
array_right, array_top = origin(GRID + 1, GRID + 1)

for x in [STRIP_TAP_X] + [origin(0, col)[0] + SOURCE_X for col in range(-1, GRID + 1)]:
    box("met1", x - 0.15, array_bottom + 1.0, x + 0.15, array_top - 3.2)

for row in range(-1, GRID + 1):
    y = origin(row, 0)[1]
    box("met2", STRIP_TAP_X - 0.3, y + VDDA_ROW[0], array_right, y + VDDA_ROW[1])
    for col in range(-1, GRID + 1):
        via1(origin(0, col)[0] + SOURCE_X, y + sum(VDDA_ROW) / 2)
    via1(STRIP_TAP_X, y + sum(VDDA_ROW) / 2)
label("met2", array_right - 0.5, origin(GRID, 0)[1] + sum(VDDA_ROW) / 2, "VDDA")

for row in range(GRID):
    y = origin(row, 0)[1]
    box("met2", GATE_CONTACT[0] - 0.2, y + VBP_ROW[0], VBP_SPINE_X + 0.3, y + VBP_ROW[1])
    via2(VBP_SPINE_X, y + sum(VBP_ROW) / 2)
box("met3", VBP_SPINE_X - 0.3, VBP_ROW[0] - 0.1, VBP_SPINE_X + 0.3, origin(GRID - 1, 0)[1] + VBP_ROW[1] + 0.1)
label("met3", VBP_SPINE_X, origin(8, 0)[1], "VBP")

# one n-well over the grid, the ring and the strip
box("nwell", CASCODE_RIGHT - 12.4, array_bottom + 1.0, array_right - 0.05, array_top - 3.1)

options = db.SaveLayoutOptions()
options.format = "GDS2"
options.gds2_write_timestamps = False
layout.write(sys.argv[1], options)
