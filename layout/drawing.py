"""Layers, drawing primitives and the array's unit source, shared by the block scripts in layout/."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "rpm": (86, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

CUT = 0.17
CUT_PITCH = 0.36

# Array unit source (pfet_01v8, w=2.5 vertical, l=5 horizontal), from its lower left corner. The
# bias master reuses it, so that both are drawn alike.
PITCH_X = 6.25
PITCH_Y = 8.12
DIFF = (0.35, 2.30, 5.93, 4.80)
GATE_X = (0.64, 5.64)
GATE_TOP = 5.745
GATE_CONTACT = (3.14, 5.575)
SOURCE_X = 0.495
DRAIN_X = 5.785
TAP = (0.295, 1.25, 0.695, 1.75)
VDDA_ROW = (1.115, 1.915)
VBP_ROW = (5.425, 5.725)

# Four track slots to a unit row, so that a cascode strip beside the grid stacks its drain tracks at
# the grid's own pitch and every track runs straight.
SLOT = PITCH_Y / 4
TRACK_Y = 0.5


# Cascode strip left of a unit grid: lvt cascodes of L = 1 whose diffusion ends at CASCODE_RIGHT,
# their gates contacted on the VBC line at VBC_X, and an n-tap strap at STRIP_TAP_X.
CASCODE_RIGHT = -7.6
CASCODE_L = 1.0
STRIP_TAP_X = -7.0
VBC_X = -20.3


def origin(row, col):
    """Lower left corner of the unit at grid row 'row' and column 'col'; the dummy ring is row and column -1
    and the grid's size."""
    return col * PITCH_X, row * PITCH_Y


def track_y(slot):
    return TRACK_Y + slot * SLOT


class Drawing:
    """One top cell on the kit's layers, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.text_index = {layer: self.layout.layer(*number) for layer, number in TEXT.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, name):
        self.top.shapes(self.text_index[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def cut_row(self, layers, x0, x1, y):
        """Cuts of CUT on each layer, centred on y and spread evenly over x0..x1; returns their outer edges."""
        count = int((x1 - x0 - CUT) / CUT_PITCH) + 1
        start = (x0 + x1) / 2 - (count - 1) * CUT_PITCH / 2
        for i in range(count):
            for layer in layers:
                self.square(layer, start + i * CUT_PITCH, y, CUT)
        return start - CUT / 2, start + (count - 1) * CUT_PITCH + CUT / 2

    def cut_column(self, layers, x, y0, y1):
        count = int((y1 - y0 - CUT) / CUT_PITCH) + 1
        start = (y0 + y1) / 2 - (count - 1) * CUT_PITCH / 2
        for i in range(count):
            for layer in layers:
                self.square(layer, x, start + i * CUT_PITCH, CUT)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)

    def unit(self, row, col, biased):
        """One array unit at grid row 'row' and column 'col'. A dummy or a spare (biased False) ties its gate and drain to the
        source in li, so that it has exactly its schematic's terminals."""
        box, square = self.box, self.square
        x, y = origin(row, col)
        dx0, dy0, dx1, dy1 = DIFF
        box("diff", x + dx0, y + dy0, x + dx1, y + dy1)
        box("psdm", x + dx0 - 0.125, y + dy0 - 0.125, x + dx1 + 0.125, y + dy1 + 0.125)
        box("poly", x + GATE_X[0], y + dy0 - 0.13, x + GATE_X[1], y + GATE_TOP)

        # source and drain columns
        for sd_x in (SOURCE_X, DRAIN_X):
            box("li", x + sd_x - CUT / 2, y + dy0 + 0.005, x + sd_x + CUT / 2, y + dy1 - 0.005)
            layers = ["licon", "mcon"] if biased or sd_x == SOURCE_X else ["licon"]
            self.cut_column(layers, x + sd_x, y + dy0 + 0.04, y + dy1 - 0.04)

        # gate contact
        gx, gy = x + GATE_CONTACT[0], y + GATE_CONTACT[1]
        square("licon", gx, gy, CUT)
        box("npc", gx - 0.185, gy - 0.185, gx + 0.185, gy + 0.185)
        box("li", gx - 0.175, gy - 0.115, gx + 0.175, gy + 0.115)
        if biased:
            square("mcon", gx, gy, CUT)
            box("met1", gx - 0.2, gy - 0.155, gx + 0.2, gy + 0.155)
            self.via1(gx, gy)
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

    def cascode(self, slot, width, drain_left):
        """An lvt cascode whose source row lies on track slot 'slot' and whose drain strap reaches left to
        drain_left. drain_left None draws a dummy, every terminal on VDDA through the strip's tap strap.
        Returns the drain row's centre."""
        box, square = self.box, self.square
        bottom = track_y(slot) - 0.1
        left = CASCODE_RIGHT - width
        box("diff", left, bottom, CASCODE_RIGHT, bottom + 0.29 + CASCODE_L + 0.29)
        gate = (bottom + 0.29, bottom + 0.29 + CASCODE_L)
        box("poly", VBC_X - 0.2, gate[0], CASCODE_RIGHT + 0.13, gate[1])

        # source row, drain row
        for row_y in (bottom + 0.145, gate[1] + 0.145):
            box("li", left + 0.04, row_y - CUT / 2, CASCODE_RIGHT - 0.04, row_y + CUT / 2)
            self.cut_row(["licon", "mcon"], left + 0.04, CASCODE_RIGHT - 0.04, row_y)
        box("met1", left, bottom - 0.06, CASCODE_RIGHT, bottom + 0.26)
        box("met1", left if drain_left is None else drain_left, gate[1] + 0.03, CASCODE_RIGHT, gate[1] + 0.35)

        # gate contact, VBC
        gy = (gate[0] + gate[1]) / 2
        square("licon", VBC_X - 0.035, gy, CUT)
        square("mcon", VBC_X - 0.035, gy, CUT)
        box("npc", VBC_X - 0.22, gy - 0.185, VBC_X + 0.15, gy + 0.185)
        box("li", VBC_X - 0.2, gy - 0.115, VBC_X + 0.13, gy + 0.115)
        box("met1", VBC_X - 0.25, gy - 0.19, VBC_X + 0.25, gy + 0.19)
        if drain_left is None:
            box("met1", VBC_X - 0.25, bottom - 0.06, STRIP_TAP_X + 0.15, gate[1] + 0.35)
        else:
            self.via1(VBC_X, gy)
        return gate[1] + 0.19

    def cascode_strip(self, bottom, top):
        """Implants, lvt marker and the n-tap strap of a cascode strip from y = bottom to top."""
        box = self.box
        box("psdm", CASCODE_RIGHT - 12.125, bottom - 0.125, CASCODE_RIGHT + 0.125, top + 0.125)
        box("lvtn", CASCODE_RIGHT - 12.3, bottom - 0.3, CASCODE_RIGHT + 0.2, top + 0.3)
        box("tap", STRIP_TAP_X - 0.2, bottom - 0.5, STRIP_TAP_X + 0.2, top + 0.5)
        box("nsdm", STRIP_TAP_X - 0.325, bottom - 0.625, STRIP_TAP_X + 0.325, top + 0.625)
        box("li", STRIP_TAP_X - CUT / 2, bottom - 0.46, STRIP_TAP_X + CUT / 2, top + 0.46)
        self.cut_column(["licon", "mcon"], STRIP_TAP_X, bottom - 0.38, top + 0.38)

    def unit_supplies(self, grid, tap_x):
        """VDDA straps over a grid of units in its dummy ring: met1 down every source column and the
        strip's tap at tap_x, met2 along every unit row, a via at each crossing. Returns the ring's
        bottom, right and top edges."""
        bottom = -PITCH_Y
        right, top = (grid + 1) * PITCH_X, (grid + 1) * PITCH_Y
        for x in [tap_x] + [col * PITCH_X + SOURCE_X for col in range(-1, grid + 1)]:
            self.box("met1", x - 0.15, bottom + 1.0, x + 0.15, top - 3.2)
        for row in range(-1, grid + 1):
            y = row * PITCH_Y
            self.box("met2", tap_x - 0.3, y + VDDA_ROW[0], right, y + VDDA_ROW[1])
            for col in range(-1, grid + 1):
                self.via1(col * PITCH_X + SOURCE_X, y + sum(VDDA_ROW) / 2)
            self.via1(tap_x, y + sum(VDDA_ROW) / 2)
        self.label("met2", right - 0.5, grid * PITCH_Y + sum(VDDA_ROW) / 2, "VDDA")
        return bottom, right, top

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(path, options)
