# ------------------------------------------------------------------------------
# canvas.py  boxes, cut arrays, via stacks and pins in um
# ------------------------------------------------------------------------------

import klayout.db as kdb

from .tech import DBU, LABEL, PIN, RULES, LI1, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4


class LayoutError(Exception):
    pass


class Box:
    """An axis-parallel rectangle in um."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((round(x1, 3), round(x2, 3)))
        self.y1, self.y2 = sorted((round(y1, 3), round(y2, 3)))

    @property
    def width(self):
        return round(self.x2 - self.x1, 3)

    @property
    def height(self):
        return round(self.y2 - self.y1, 3)

    @property
    def centre(self):
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def joined(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def __repr__(self):
        return f"Box({self.x1}, {self.y1}, {self.x2}, {self.y2})"


class Canvas:
    """Draws into one klayout cell through an optional placement transform."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or kdb.DTrans()
        self._layers = {}

    def moved(self, trans):
        """A canvas on the same cell whose shapes pass through trans first."""
        return Canvas(self.layout, self.cell, self.trans * trans)

    def index(self, layer):
        if layer not in self._layers:
            self._layers[layer] = self.layout.layer(*layer)
        return self._layers[layer]

    def place(self, box):
        """The box in cell coordinates."""
        placed = self.trans * kdb.DBox(box.x1, box.y1, box.x2, box.y2)
        return Box(placed.left, placed.bottom, placed.right, placed.top)

    # ------------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------------

    def box(self, layer, box):
        placed = self.place(box)
        grid = round(1 / DBU)
        for value in (placed.x1, placed.y1, placed.x2, placed.y2):
            if abs(value * grid / 5 - round(value * grid / 5)) > 1e-6:
                raise LayoutError(f"{box} on layer {layer} is off the 5 nm grid")
        if placed.width <= 0 or placed.height <= 0:
            raise LayoutError(f"empty box {box} on layer {layer}")
        self.cell.shapes(self.index(layer)).insert(
            kdb.DBox(placed.x1, placed.y1, placed.x2, placed.y2))
        return placed

    def port(self, layer, name, box):
        """A pin shape with its text, on metal of the top cell."""
        placed = self.box(PIN[layer], box)
        x, y = placed.centre
        text = kdb.DText(name, kdb.DTrans(kdb.DVector(_half_grid(x), _half_grid(y))))
        self.cell.shapes(self.index(LABEL[layer])).insert(text)
        self.cell.shapes(self.index(PIN[layer])).insert(text)
        return placed

    # ------------------------------------------------------------------------------
    # Vias
    # ------------------------------------------------------------------------------

    def via1(self, x, y):
        """One via1 at (x, y); met1 lands along x and met2 along y, as they run."""
        half = RULES.via1 / 2
        self.box(VIA1, Box(x - half, y - half, x + half, y + half))
        along, across = half + RULES.m1_via1_enc_end, half + RULES.m1_via1_enc
        self.box(MET1, Box(x - along, y - across, x + along, y + across))
        along, across = half + RULES.m2_via1_enc_end, half + RULES.m2_via1_enc
        self.box(MET2, Box(x - across, y - along, x + across, y + along))

    def via2(self, x, y):
        """One via2 at (x, y); met2 lands along y and met3 on a square."""
        half = RULES.via2 / 2
        self.box(VIA2, Box(x - half, y - half, x + half, y + half))
        along, across = half + RULES.m2_via2_enc_end, half + RULES.m2_via2_enc
        self.box(MET2, Box(x - across, y - along, x + across, y + along))
        land = max(half + RULES.m3_via2_enc, RULES.m3_width / 2)
        self.box(MET3, Box(x - land, y - land, x + land, y + land))

    def via3(self, x, y):
        """One via3 at (x, y) with square landings on met3 and met4."""
        half = RULES.via3 / 2
        self.box(VIA3, Box(x - half, y - half, x + half, y + half))
        land = half + RULES.m3_via3_enc_end
        self.box(MET3, Box(x - land, y - land, x + land, y + land))
        land = max(half + RULES.m4_via3_enc, RULES.m4_width / 2)
        self.box(MET4, Box(x - land, y - land, x + land, y + land))

    def mcon(self, x, y):
        """One mcon at (x, y) with square landings on li1 and met1."""
        half = RULES.mcon / 2
        self.box(MCON, Box(x - half, y - half, x + half, y + half))
        self.box(LI1, Box(x - half - 0.08, y - half - 0.08, x + half + 0.08, y + half + 0.08))
        land = half + RULES.m1_mcon_enc_end
        self.box(MET1, Box(x - land, y - land, x + land, y + land))

    def stack(self, x, y, bottom, top):
        """Contacts and vias from one conductor up to another at (x, y)."""
        order = [LI1, MET1, MET2, MET3, MET4]
        if bottom not in order or top not in order or order.index(bottom) >= order.index(top):
            raise LayoutError(f"no via stack from {bottom} to {top}")
        steps = {LI1: self.mcon, MET1: self.via1, MET2: self.via2, MET3: self.via3}
        for layer in order[order.index(bottom):order.index(top)]:
            steps[layer](x, y)


def _half_grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout

