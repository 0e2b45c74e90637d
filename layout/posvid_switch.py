#!/usr/bin/env python3
"""Draws posvid_switch with klayout.db: $PYTHON_EXE layout/posvid_switch.py OUT.gds"""

import sys

from drawing import CUT, CUT_PITCH, Drawing

if len(sys.argv) != 2:
    sys.exit("usage: posvid_switch.py OUT.gds")

WIDTH = 8.4

SD = 0.29

# inverter pfet, and above it the switch pair in the same n-well on VDDA, with the output straps
# and the switch gates' contacts between them
INVP_Y = 4.2
SWITCH_Y = INVP_Y + 2.5
HEIGHT = SWITCH_Y + 3.3

# straps, (bottom, top), edge to edge on met2
VSS = (0.2, 0.7)
VHOLD = (1.1, 1.42)
VDDA = (INVP_Y + 0.2, INVP_Y + 0.64)
IOUTB = (INVP_Y + 1.1, INVP_Y + 1.4)
IOUT = (INVP_Y + 1.55, INVP_Y + 1.85)

# internal met2 lines between the inverter and the buffers
D_RIGHT_Y = 2.6
DB_LEFT_Y = 3.155
GATE_LINE_Y = 3.835

# NMOS band, left half; the right half is its mirror image
NMOS_Y = 1.55
HOLD_X = 0.5
PULLUP_X = 1.0
PULLUP_Y = 2.45
PULLDOWN_X = 2.35
GATE_SPINE_X = 1.935

# inverter, drawn once near the centre
CENTRE = WIDTH / 2
INVN_X = CENTRE - 0.795
INVP_X = CENTRE - 0.445
D_X = CENTRE - 0.4
DB_X = CENTRE + 0.14
VDDA_TAP_X = (CENTRE + 0.63, CENTRE + 1.04)

# switch pair: CS | A1 | IOUT | A2 | CS | B1 | IOUTB | B2 | CS, mirrored about the centre
SWITCH_L = 0.35
SWITCH_W = 2.0
SWITCH_LEFT = CENTRE - (5 * SD + 4 * SWITCH_L) / 2
SWITCH_BAR_Y = (SWITCH_Y + 2.4, SWITCH_Y + 2.81)
SWITCH_CONTACT_X = SWITCH_LEFT - 0.025

drawing = Drawing("posvid_switch")
box, square, label, cut_row = drawing.box, drawing.square, drawing.label, drawing.cut_row


def via1(x, y):
    square("via1", x, y, 0.15)
    box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    box("met2", x - 0.17, y - 0.13, x + 0.17, y + 0.13)


class Side:
    """Draws into the left half as given, or into the right half mirrored about the centre."""

    def __init__(self, mirrored):
        self.mirrored = mirrored

    def x(self, x):
        return WIDTH - x if self.mirrored else x

    def box(self, layer, x0, y0, x1, y1):
        box(layer, self.x(x0), y0, self.x(x1), y1)

    def square(self, layer, x, y, size):
        square(layer, self.x(x), y, size)

    def via1(self, x, y):
        via1(self.x(x), y)


def contact_strip(side, x, y0, y1, metal, ends=None):
    """li over a source or drain column from y0 to y1, with licons, and met1 if asked: over
    every cut, or over the two lowest or highest ('low', 'high')."""
    count = int((y1 - y0 - 0.12 - CUT) / CUT_PITCH) + 1
    start = (y0 + y1) / 2 - (count - 1) * CUT_PITCH / 2
    cuts = [start + i * CUT_PITCH for i in range(count)]
    for y in cuts:
        side.square("licon", x, y, CUT)
    side.box("li", x - CUT / 2, min(y0, cuts[0] - CUT / 2 - 0.08), x + CUT / 2,
             max(y1, cuts[-1] + CUT / 2 + 0.08))
    if metal:
        covered = {"low": cuts[:2], "high": cuts[-2:]}.get(ends, cuts)
        for y in covered:
            side.square("mcon", x, y, CUT)
        side.box("met1", x - 0.115, covered[0] - CUT / 2 - 0.06, x + 0.115, covered[-1] + CUT / 2 + 0.06)


def poly_contact(side, x, y):
    """licon on poly with its npc and li; the caller draws the poly pad and any mcon."""
    side.square("licon", x, y, CUT)
    side.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    side.box("li", x - 0.175, y - 0.085, x + 0.175, y + 0.085)


def mos(side, x, y, width, length, pad, contacts=(True, True)):
    """Gate vertical between a source column on the left and a drain column on the right, W
    along y. pad 'top' or 'bottom' puts a poly contact at that end of the gate. Returns the
    source, gate and drain centres."""
    gate = (x + SD, x + SD + length)
    side.box("diff", x, y, gate[1] + SD, y + width)
    source, drain = x + SD / 2, gate[1] + SD / 2
    centre = (gate[0] + gate[1]) / 2
    pad_width = max(length, 0.33)

    if pad is None:
        side.box("poly", gate[0], y - 0.13, gate[1], y + width + 0.13)
    else:
        if pad == "top":
            contact_y = y + width + 0.2 + CUT / 2
            poly_y = (y - 0.13, contact_y + CUT / 2 + 0.08)
            pad_y = (y + width + 0.12, poly_y[1])
        else:
            contact_y = y - 0.2 - CUT / 2
            poly_y = (contact_y - CUT / 2 - 0.08, y + width + 0.13)
            pad_y = (poly_y[0], y - 0.12)
        side.box("poly", gate[0], poly_y[0], gate[1], poly_y[1])
        side.box("poly", centre - pad_width / 2, pad_y[0], centre + pad_width / 2, pad_y[1])
        poly_contact(side, centre, contact_y)

    for column, metal in zip((source, drain), contacts):
        contact_strip(side, column, y, y + width, metal)
    return source, (centre, contact_y if pad else None), drain


# substrate tap and VSS strap

# psdm runs to both edges, so abutted cells merge it instead of spacing it.
box("tap", 0.3, 0.3, WIDTH - 0.3, 0.71)
box("psdm", 0.0, 0.175, WIDTH, 0.835)
box("li", 0.3, 0.36, WIDTH - 0.3, 0.65)
cut_row(["licon"], 0.34, WIDTH - 0.34, 0.505)
for x0, x1 in ((0.45, D_X - 0.3), (D_X + 0.3, WIDTH - 0.45)):
    box("met1", x0, 0.3, x1, 0.71)
    cut_row(["mcon"], x0 + 0.03, x1 - 0.03, 0.505)
    for i in range(int((x1 - x0 - 0.4) / 0.5) + 1):
        via1(x0 + 0.2 + i * 0.5, 0.505)

for name, (y0, y1) in (("VSS", VSS), ("VHOLD", VHOLD), ("VDDA", VDDA), ("IOUTB", IOUTB), ("IOUT", IOUT)):
    box("met2", 0.0, y0, WIDTH, y1)
    label("met2", 0.3, (y0 + y1) / 2, name)


# one buffer with its switch, drawn per side

def buffer(side, drain_strap):
    # hold sink: VSS, VHOLD, GA
    source, gate, drain = mos(side, HOLD_X, NMOS_Y, 0.42, 1.0, "bottom", (False, True))
    side.box("li", source - CUT / 2, 0.4, source + CUT / 2, NMOS_Y + 0.3)
    side.square("mcon", gate[0], gate[1], CUT)
    side.via1(gate[0], gate[1])

    # lvt follower: VDDA, DB or D, GA
    vdda, pullup_gate, ga = mos(side, PULLUP_X, PULLUP_Y, 0.42, 0.5, "top", (True, True))
    side.box("lvtn", PULLUP_X - 0.18, PULLUP_Y - 0.18, ga + SD / 2 + 0.18, PULLUP_Y + 0.42 + 0.18)
    side.square("mcon", pullup_gate[0], pullup_gate[1], CUT)
    side.box("met1", pullup_gate[0] - 0.13, pullup_gate[1] - 0.16,
             pullup_gate[0] + 0.13, pullup_gate[1] + 0.16)
    side.box("met1", vdda - 0.115, PULLUP_Y + 0.1, vdda + 0.115, sum(VDDA) / 2)
    side.via1(vdda, sum(VDDA) / 2)

    # pull-down: VSS, D or DB, GA on the left
    ga_down, down_gate, vss = mos(side, PULLDOWN_X, NMOS_Y, 2.0, 0.15, "top", (False, True))
    side.box("met1", vss - 0.115, 0.3, vss + 0.115, NMOS_Y + 1.8)
    side.square("mcon", down_gate[0], down_gate[1], CUT)
    side.via1(down_gate[0], down_gate[1])

    # The GA spine joins its three drains and climbs to the switch gates on met1, clear of
    # the drain and CS metal of the switch.
    side.box("li", GATE_SPINE_X - CUT / 2, NMOS_Y, GATE_SPINE_X + CUT / 2, PULLUP_Y + 0.42)
    side.box("li", GATE_SPINE_X - CUT / 2, NMOS_Y + 0.07, ga_down + CUT / 2, NMOS_Y + 0.35)
    contact_y = SWITCH_Y - 0.4
    side.box("met1", GATE_SPINE_X - 0.115, NMOS_Y + 0.04, GATE_SPINE_X + 0.115, contact_y + 0.145)
    side.square("mcon", GATE_SPINE_X, contact_y, CUT)

    # switch fingers around the shared drain
    gates = [SWITCH_LEFT + SD, SWITCH_LEFT + 2 * SD + SWITCH_L]
    drain = gates[0] + SWITCH_L + SD / 2
    for x in gates:
        side.box("poly", x, contact_y - 0.135, x + SWITCH_L, SWITCH_Y + SWITCH_W + 0.13)
    side.box("poly", SWITCH_CONTACT_X - 0.165, contact_y - 0.135, gates[1] + SWITCH_L, contact_y + 0.135)
    poly_contact(side, SWITCH_CONTACT_X, contact_y)
    side.box("li", GATE_SPINE_X - CUT / 2, contact_y - 0.085, SWITCH_CONTACT_X, contact_y + 0.085)

    # Metal on the switch columns stays at their far ends, to keep CS off IOUT.
    contact_strip(side, drain, SWITCH_Y, SWITCH_Y + SWITCH_W, True, "low")
    side.box("met1", drain - 0.115, sum(drain_strap) / 2, drain + 0.115, SWITCH_Y + 0.2)
    side.via1(drain, sum(drain_strap) / 2)

    source = SWITCH_LEFT + SD / 2 - 0.005
    contact_strip(side, source, SWITCH_Y, SWITCH_Y + SWITCH_W, True, "high")
    side.box("met1", source - 0.115, SWITCH_Y + 1.8, source + 0.115, SWITCH_BAR_Y[0])


left = Side(False)
right = Side(True)
buffer(left, IOUT)
buffer(right, IOUTB)

box("nsdm", HOLD_X - 0.125, NMOS_Y - 0.125, WIDTH - HOLD_X + 0.125, NMOS_Y + 2.125)


# gate lines: D to the left pull-down and the right follower, DB to the others

pullup_gate_x = PULLUP_X + SD + 0.25
down_gate_x = PULLDOWN_X + SD + 0.075

box("met2", pullup_gate_x - 0.13, DB_LEFT_Y - 0.155, DB_X + 0.13, DB_LEFT_Y + 0.155)
left.via1(pullup_gate_x, DB_LEFT_Y)
via1(DB_X, DB_LEFT_Y)

box("met2", left.x(down_gate_x) - 0.13, GATE_LINE_Y - 0.155, D_X + 0.13, GATE_LINE_Y + 0.155)
via1(D_X, GATE_LINE_Y)
box("met2", DB_X - 0.13, GATE_LINE_Y - 0.155, right.x(down_gate_x) + 0.13, GATE_LINE_Y + 0.155)
via1(DB_X, GATE_LINE_Y)

right_pullup_x = right.x(pullup_gate_x)
box("met2", D_X - 0.13, D_RIGHT_Y - 0.155, right_pullup_x + 0.13, D_RIGHT_Y + 0.155)
via1(D_X, D_RIGHT_Y)
via1(right_pullup_x, D_RIGHT_Y)
box("met1", right_pullup_x - 0.13, D_RIGHT_Y, right_pullup_x + 0.13, DB_LEFT_Y)


# inverter: one poly gate from the nfet up to the pfet, contacted once for D

centre = Side(False)
invn_source = mos(centre, INVN_X, NMOS_Y, 0.42, 0.5, None, (False, True))[0]
invp_source = mos(centre, INVP_X, INVP_Y, 0.84, 0.15, None, (True, True))[0]
box("li", invn_source - CUT / 2, 0.4, invn_source + CUT / 2, NMOS_Y + 0.3)

link_x = (INVP_X + SD, INVP_X + SD + 0.15)
box("poly", link_x[0], NMOS_Y + 0.42, link_x[1], INVP_Y)
d_contact = ((link_x[0] + link_x[1]) / 2, D_RIGHT_Y)
box("poly", d_contact[0] - 0.135, d_contact[1] - 0.165, d_contact[0] + 0.135, d_contact[1] + 0.165)
poly_contact(centre, d_contact[0], d_contact[1])
box("li", D_X - CUT / 2, d_contact[1] - 0.085, d_contact[0], d_contact[1] + 0.085)
square("mcon", D_X, d_contact[1], CUT)

box("met1", D_X - 0.115, 0.0, D_X + 0.115, GATE_LINE_Y)
label("met1", D_X, 0.1, "D")
box("met1", DB_X - 0.115, NMOS_Y + 0.1, DB_X + 0.115, INVP_Y + 0.7)
box("met1", invp_source - 0.115, INVP_Y + 0.1, invp_source + 0.115, sum(VDDA) / 2)
via1(invp_source, sum(VDDA) / 2)

box("psdm", INVP_X - 0.125, INVP_Y - 0.125, CENTRE + 0.46, INVP_Y + 0.965)
box("tap", VDDA_TAP_X[0], INVP_Y, VDDA_TAP_X[1], INVP_Y + 0.84)
box("nsdm", CENTRE + 0.46, INVP_Y - 0.125, VDDA_TAP_X[1] + 0.125, INVP_Y + 0.965)
tap_x = sum(VDDA_TAP_X) / 2
contact_strip(centre, tap_x, INVP_Y, INVP_Y + 0.84, True)
via1(tap_x, sum(VDDA) / 2)


# switch pair, in the inverter's n-well, whose tap ties it to VDDA

switch_right = WIDTH - SWITCH_LEFT
box("diff", SWITCH_LEFT, SWITCH_Y, switch_right, SWITCH_Y + SWITCH_W)
box("psdm", SWITCH_LEFT - 0.125, SWITCH_Y - 0.125, switch_right + 0.125, SWITCH_Y + SWITCH_W + 0.125)
box("lvtn", SWITCH_LEFT - 0.18, SWITCH_Y - 0.18, switch_right + 0.18, SWITCH_Y + SWITCH_W + 0.18)
contact_strip(centre, CENTRE, SWITCH_Y, SWITCH_Y + SWITCH_W, True, "high")
box("met1", CENTRE - 0.115, SWITCH_Y + 1.8, CENTRE + 0.115, SWITCH_BAR_Y[0])

# the three source columns meet on a met1 bar above the pair, which runs up to the CS pin
box("met1", SWITCH_LEFT + 0.025, SWITCH_BAR_Y[0] - 0.05, switch_right - 0.025, SWITCH_BAR_Y[1] + 0.05)
box("met1", CENTRE - 0.15, SWITCH_BAR_Y[1], CENTRE + 0.15, HEIGHT)
label("met1", CENTRE, HEIGHT - 0.15, "CS")
box("nwell", SWITCH_LEFT - 0.18, INVP_Y - 0.18, switch_right + 0.18, SWITCH_Y + SWITCH_W + 0.18)

drawing.write(sys.argv[1])
