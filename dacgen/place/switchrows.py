# ------------------------------------------------------------------------------
# switchrows.py  placement of the switch rows and their clock tree
# ------------------------------------------------------------------------------
"""The 68 switch cells sit in six rows under the matrix, two places per row
in every column, so every column has 12 places.  A cell stands under the
column of its site and its NS lane drops straight from the matrix's NS pin
onto the cell's NS strip, so the matrix fixes each cell's x to within the
length of that strip.  Row k holds the MSB sites of matrix rows k and k + 4,
left and right.  The low-order site's column has five free places, which
take its five cells, and the other columns leave four places empty.  Every
empty place holds a clock-load cell, which loads CLK as a latch does.

NS lanes, D lanes, the clock spines and the supply and output trunks are
vertical met4, each at its own x.  The cells' met3 strips form the row
rails (IOUTP, IOUTN, VCAS, DVDD, VSS), and each column has a CLK rail of
its own in every row, fed by one spine.  Below the rows, one inverter per
column drives the spine, and an H-tree of met3 from one root inverter feeds
those inverters over equal lengths.
"""

import itertools

from ..cells import Cell, dac_switch
from ..layout import site
from ..layout.canvas import Box, LayoutError
from ..layout.switch import STRIP_WIDTH, strip_y
from ..layout.tech import MET1, MET2, MET3, MET4, RULES, VIA1, VIA2, VIA3, snap
from ..placement import Placement, via

ROWS = 6
COLUMNS = 8
EDGE = 0.65             # cell to the column's bound
CELL_GAP = 1.3          # between the two cells of a row in one column, above nwell.2a
ROW_GAP = 1.5
LANE = 0.3              # met4 lanes, spines and trunks
D_OFFSET = 0.8          # D lane right of its cell's NS lane
LAND = RULES.via3 / 2 + RULES.m3_via3_enc_end
SLOT = 6.645            # first free met4 slot from a column's bound, then every pair pitch
TRUNKS = {"VSS": 0, "DVDD": 1}
LOW_TRUNKS = {"IOUTP": 4, "IOUTN": 5, "VCAS": 6}
SPINE = 3
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.4
BAND_GAP = 1.5
PIN_LENGTH = 0.5
ROW_RAILS = ("VSS", "IOUTP", "VCAS", "IOUTN", "DVDD")
LOW_MASTERS = {"U0": "dac_switch_unary", "U1": "dac_switch_unary", "U2": "dac_switch_unary",
               "B1": "dac_switch_bin2", "B0": "dac_switch_bin1"}
LOAD = "dac_clkload"
COLUMN_BUFFER = "dac_inv_16"
ROOT_BUFFER = "dac_inv_32"


# ------------------------------------------------------------------------------
# Clock load of an empty place
# ------------------------------------------------------------------------------

CLOCK_NETS = ("CLK", "CLKB")


def dac_clkload(sizes):
    """The latch's clock devices alone, so an empty place loads CLK as a full one.

    They are taken from the MSB switch cell's description.  The clock
    inverter keeps its nets and drives the gates that CLKB drives in the
    latch; the other devices become gate capacitors with drain and source
    on their body's rail.
    """
    cell = Cell(LOAD, ["CLK", "DVDD", "VSS"])
    for device in dac_switch(sizes).devices:
        if device.g not in CLOCK_NETS:
            continue
        if device.d in CLOCK_NETS:
            cell.add(device.name, device.kind, device.size, device.d, device.g, device.s, device.b)
        else:
            cell.add(device.name, device.kind, device.size, device.b, device.g, device.b, device.b)
    return cell


# ------------------------------------------------------------------------------
# Sites and ports
# ------------------------------------------------------------------------------

def sites(matrix):
    """(site, NS pin x) of every cell, read from the matrix's NS pins."""
    found = []
    for pin in matrix.pins:
        if pin.name.startswith("NS_"):
            found.append((pin.name[3:], round((pin.box.x1 + pin.box.x2) / 2, 3)))
    if len(found) != 68 or len({name for name, _ in found}) != 68:
        raise LayoutError(f"the matrix has {len(found)} NS pins, not 68 distinct ones")
    return found


def ports(site_names):
    """NS and D of the MSB sites row by row, then of the low-order cells, then the shared nets."""
    ordered = sorted((name for name in site_names if name not in LOW_MASTERS),
                     key=lambda name: tuple(int(part) for part in name.split("_")))
    ordered += [name for name in LOW_MASTERS if name in site_names]
    if len(ordered) != len(site_names):
        raise LayoutError("a site is neither an MSB site nor a low-order cell")
    return ([f"NS_{name}" for name in ordered] + [f"D_{name}" for name in ordered]
            + ["CLK", "IOUTP", "IOUTN", "VCAS", "DVDD", "VSS"])


def column_bounds(unit):
    """Left bound of every column and the column pitch, on the matrix's tap columns."""
    pitch, _ = site.geometry(unit)
    column_pitch = snap(8 * pitch)
    offset = -(site.TAP_GAP + site.TAP_WIDTH / 2)
    return [round(c * column_pitch + offset, 3) for c in range(COLUMNS)], column_pitch


# ------------------------------------------------------------------------------
# Master geometry
# ------------------------------------------------------------------------------

class Shape:
    """What the placement needs of a drawn master: its box, met3 strips and other pins."""

    def __init__(self, name, box, strips, pins=None):
        self.name = name
        self.box = box              # Box in the master's own coordinates
        self.strips = strips        # port -> Box on met3
        self.pins = pins or {}      # port -> Box of its first pin on another metal

    def window(self, port, lane, orientation):
        """Origins x at which a lane at x = lane lands on the port's strip."""
        strip = self.strips[port]
        low, high = strip.x1 + LAND, strip.x2 - LAND
        if orientation == "R0":
            return lane - high, lane - low
        return lane + low, lane + high

    def extent(self, origin, orientation):
        if orientation == "R0":
            return origin + self.box.x1, origin + self.box.x2
        return origin - self.box.x2, origin - self.box.x1

    def origin_within(self, low, high, orientation):
        """Origins x that keep the box between low and high."""
        if orientation == "R0":
            return low - self.box.x1, high - self.box.x2
        return low + self.box.x2, high + self.box.x1


def fit(shape, lanes, bounds):
    """{orientation: (least, greatest origin)} for a cell whose lanes must land on its strips."""
    found = {}
    for orientation in ("R0", "MY"):
        low, high = shape.origin_within(bounds[0], bounds[1], orientation)
        for port, lane in lanes.items():
            a, b = shape.window(port, lane, orientation)
            low, high = max(low, a), min(high, b)
        low, high = snap(low), snap_down(high)
        if low <= high:
            found[orientation] = (low, high)
    return found


def snap_down(value):
    return round(-snap(-value), 3)


def pair(left, right, load, bounds):
    """Orientation and origin of the two cells of one column in one row.

    left and right are (shape, lanes), or None for an empty place, which
    takes the load cell.  The left cell goes as far left and the right one
    as far right as their lanes allow.  Returns the two (orientation,
    origin) and the room left beyond CELL_GAP, or None if they cannot fit.
    """
    def choices(item, side):
        if item is None:
            low, high = load.origin_within(bounds[0], bounds[1], "R0")
            return [("R0", low if side == 0 else high)]
        found = fit(item[0], item[1], bounds)
        return [(orientation, origins[side]) for orientation, origins in found.items()]

    shapes = [item[0] if item else load for item in (left, right)]
    best = None
    for a, b in itertools.product(choices(left, 0), choices(right, 1)):
        room = shapes[1].extent(b[1], b[0])[0] - shapes[0].extent(a[1], a[0])[1] - CELL_GAP
        if room >= 0 and (best is None or room > best[0] + 1e-9):
            best = (room, a, b)
    if best is None:
        return None
    return best[1], best[2], round(best[0], 3)


# ------------------------------------------------------------------------------
# Places
# ------------------------------------------------------------------------------

def assign(site_lanes, bounds, shapes):
    """{(column, row, side): site or None}, the low-order cells in the free places
    of their column that leave the most room."""
    places = {}
    low_order = []
    for name, x in site_lanes:
        column = next(c for c, (lo, hi) in enumerate(bounds) if lo <= x < hi)
        if name in LOW_MASTERS:
            low_order.append((name, column))
            continue
        row = int(name.split("_")[0])
        places[(column, row % 4, row // 4)] = name
    columns = {column for _, column in low_order}
    if len(columns) != 1:
        raise LayoutError("the low-order cells are not in one column")
    column = columns.pop()
    free = [(row, side) for row in range(ROWS) for side in (0, 1) if (column, row, side) not in places]
    names = [name for name, _ in low_order]
    if len(free) != len(names):
        raise LayoutError(f"column {column} has {len(free)} free places for {len(names)} low-order cells")
    lanes = dict(site_lanes)

    best = None
    for order in itertools.permutations(names):
        trial = dict(zip(free, order))
        rooms = []
        for row in {row for row, _ in free}:
            items = []
            for side in (0, 1):
                name = trial.get((row, side), places.get((column, row, side)))
                items.append(item(name, lanes, shapes))
            solved = pair(items[0], items[1], shapes[LOAD], inner(bounds[column]))
            if solved is None:
                break
            rooms.append(solved[2])
        else:
            if best is None or min(rooms) > best[0] + 1e-9:
                best = (min(rooms), trial)
    if best is None:
        raise LayoutError(f"the low-order cells fit no arrangement of the free places of column {column}")
    for (row, side), name in best[1].items():
        places[(column, row, side)] = name
    for c in range(COLUMNS):
        for row in range(ROWS):
            for side in (0, 1):
                places.setdefault((c, row, side), None)
    return places


def master_of(name):
    return LOW_MASTERS.get(name, "dac_switch")


def item(name, lanes, shapes):
    if name is None:
        return None
    lane = lanes[name]
    return shapes[master_of(name)], {"NS": lane, "D": round(lane + D_OFFSET, 3)}


def inner(bound):
    return (round(bound[0] + EDGE, 3), round(bound[1] - EDGE, 3))


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def place(table, matrix, shapes, masters):
    """The dac_switchrows placement, in the matrix's x and with its bottom edge at y = 0.

    shapes maps master names to their Shape, masters to their descriptions.
    """
    return Rows(table, matrix, shapes, masters).block


class Rows:
    def __init__(self, table, matrix, shapes, masters):
        self.shapes = shapes
        self.masters = masters
        site_lanes = sites(matrix)
        self.lanes = dict(site_lanes)
        self.names = [name for name, _ in site_lanes]
        lefts, pitch = column_bounds(table["unit"])
        self.bounds = [(lo, round(lo + pitch, 3)) for lo in lefts]
        self.pair_pitch = site.geometry(table["unit"])[0]
        self.places = assign(site_lanes, self.bounds, shapes)
        self.block = Placement("dac_switchrows", ports(self.names))
        self.low_column = next(c for (c, _, _), name in self.places.items() if name in LOW_MASTERS)

        # every cell of a row shares its origin's y, so the strips line up
        masters_used = {master_of(name) for name in self.names} | {LOAD}
        self.floor = min(shapes[name].box.y1 for name in masters_used)
        self.height = round(max(shapes[name].box.y2 for name in masters_used) - self.floor, 3)
        self.row_pitch = snap(self.height + ROW_GAP)
        self.band = Band(self, shapes[COLUMN_BUFFER], shapes[ROOT_BUFFER])
        self.base = snap(self.band.top + ROW_GAP)
        self.top = snap(self.bottom(0) + self.height + ROW_GAP)

        self.cells()
        self.rails()
        self.site_lanes()
        self.trunks()
        self.spines()
        self.band.draw(self.block, masters)
        self.block.check()

    def bottom(self, row):
        return snap(self.base + (ROWS - 1 - row) * self.row_pitch)

    def origin(self, row):
        return round(self.bottom(row) - self.floor, 3)

    def strip(self, row, port):
        """Centre y of a port's strip in a row."""
        return round(self.origin(row) + strip_y(port), 3)

    def slot(self, column, q):
        return round(self.bounds[column][0] + SLOT + q * self.pair_pitch, 3)

    # --------------------------------------------------------------------------
    # Cells
    # --------------------------------------------------------------------------

    def cells(self):
        self.switches = {}
        for column, bound in enumerate(self.bounds):
            for row in range(ROWS):
                here = [self.places[(column, row, side)] for side in (0, 1)]
                solved = pair(*(item(name, self.lanes, self.shapes) for name in here),
                              self.shapes[LOAD], inner(bound))
                if solved is None:
                    raise LayoutError(f"column {column}, row {row}: {here} do not fit")
                for side, name in enumerate(here):
                    orientation, x = solved[side]
                    master = master_of(name) if name else LOAD
                    y = self.origin(row)
                    clock = f"CLK_C{column}"
                    if name:
                        nets = dict(NS=f"NS_{name}", VCAS="VCAS", D=f"D_{name}", CLK=clock,
                                    IOUTP="IOUTP", IOUTN="IOUTN", DVDD="DVDD", VSS="VSS")
                        label = f"XSW_{name}"
                    else:
                        nets = dict(CLK=clock, DVDD="DVDD", VSS="VSS")
                        label = f"XLD_{column}_{row}_{side}"
                    placed = self.block.place(label, self.masters[master], self.shapes[master].box,
                                              (x, y), orientation, **nets)
                    if name:
                        self.switches[name] = (placed, row)

    def rails(self):
        """Row rails over every cell that has the net, and one CLK rail per column and row."""
        for row in range(ROWS):
            here = [p for p in self.block.instances if abs(p.origin[1] - self.origin(row)) < 1e-6]
            for net in ROW_RAILS:
                spans = [p.box() for p in here if net in p.master.ports]
                if spans:
                    rail(self.block, min(b.x1 for b in spans), max(b.x2 for b in spans),
                         self.strip(row, net), net)
            for column, bound in enumerate(self.bounds):
                lo, hi = inner(bound)
                rail(self.block, lo, hi, self.strip(row, "CLK"), f"CLK_C{column}")

    # --------------------------------------------------------------------------
    # Vertical met4
    # --------------------------------------------------------------------------

    def site_lanes(self):
        """NS lanes from the top edge onto each cell's NS strip, D lanes down to the bottom edge."""
        for name in self.names:
            _, row = self.switches[name]
            x = self.lanes[name]
            y = self.strip(row, "NS")
            lane(self.block, x, y - LAND, self.top, f"NS_{name}")
            via(self.block, VIA3, x, y, f"NS_{name}")
            self.block.pin(f"NS_{name}", MET4, Box(x - LANE / 2, self.top - PIN_LENGTH, x + LANE / 2, self.top))
            x = round(x + D_OFFSET, 3)
            y = self.strip(row, "D")
            lane(self.block, x, 0, y + LAND, f"D_{name}")
            via(self.block, VIA3, x, y, f"D_{name}")
            self.block.pin(f"D_{name}", MET4, Box(x - LANE / 2, 0, x + LANE / 2, PIN_LENGTH))

    def trunks(self):
        """Supply trunks in every column, output and VCAS trunks in the low-order column.

        Column 0's supply trunks and the other trunks run to the bottom edge
        and carry the pins; the rest stop on the band's rails.
        """
        trunks = [(net, column, q) for column in range(COLUMNS) for net, q in TRUNKS.items()]
        trunks += [(net, self.low_column, q) for net, q in LOW_TRUNKS.items()]
        for net, column, q in trunks:
            x = self.slot(column, q)
            ys = [self.strip(row, net) for row in range(ROWS) if covers(self.block, net, x, self.strip(row, net))]
            if not ys:
                raise LayoutError(f"the {net} trunk at x = {x} meets no rail")
            pinned = net in LOW_TRUNKS or column == 0
            low = 0 if pinned else self.band.pin_y(net) - LAND
            lane(self.block, x, low, max(ys) + LAND, net)
            for y in ys:
                via(self.block, VIA3, x, y, net)
            if pinned:
                self.block.pin(net, MET4, Box(x - LANE / 2, 0, x + LANE / 2, PIN_LENGTH))
            if net in TRUNKS:
                self.band.tie(self.block, x, net)

    def spines(self):
        for column in range(COLUMNS):
            x = self.slot(column, SPINE)
            net = f"CLK_C{column}"
            ys = [self.strip(row, "CLK") for row in range(ROWS)]
            foot = self.band.pin_y("Y")
            lane(self.block, x, foot - LAND, max(ys) + LAND, net)
            for y in ys:
                via(self.block, VIA3, x, y, net)


# ------------------------------------------------------------------------------
# Clock band
# ------------------------------------------------------------------------------

class Band:
    """The column inverters, the root inverter and the H-tree below the rows.

    Bottom to top: the pin edge, the H-tree tracks of levels 0, 1 and 2 on
    met3, and one row of inverters whose met1 rails run the full width.
    Each column inverter has its input at the same x from its column's
    bound, and the tree's taps halve the distance at every level, so every
    path from the root to a column inverter has the same length.
    """

    def __init__(self, rows, column_buffer, root_buffer):
        self.rows = rows
        self.column_buffer = column_buffer
        self.root_buffer = root_buffer
        self.tracks = [snap(2.0 + level * TRACK_PITCH) for level in range(3)]
        self.row_bottom = snap(self.tracks[-1] + TRACK_WIDTH / 2 + BAND_GAP)
        height = max(column_buffer.box.height, root_buffer.box.height)
        self.top = snap(self.row_bottom + height)

        # column inverters: input at a fixed x, output towards the spine
        pins = column_buffer.pins
        a, y = centre(pins["A"]), centre(pins["Y"])
        self.buffer_orientation = "R0" if y[0] > a[0] else "MY"
        spine_offset = rows.slot(0, SPINE) - rows.bounds[0][0]
        reach = abs(y[0] - a[0]) + 1.5
        self.input_offset = round(spine_offset - reach, 3)
        self.leaves = [round(lo + self.input_offset, 3) for lo, _ in rows.bounds]

    def pin_y(self, port):
        """Centre y of a column inverter's pin in the block."""
        box = self.column_buffer.pins[port]
        return round(self.row_bottom - self.column_buffer.box.y1 + (box.y1 + box.y2) / 2, 3)

    def tie(self, block, x, net):
        """A via stack from a supply trunk down onto the band's met1 rail."""
        y = self.pin_y(net)
        for layer in (VIA1, VIA2, VIA3):
            via(block, layer, x, y, net, alone=True)

    def draw(self, block, masters):
        rows = self.rows
        shape = self.column_buffer
        a = centre(shape.pins["A"])
        y_origin = snap(self.row_bottom - shape.box.y1)

        # column inverters and the jog from each output to its spine
        for column, leaf in enumerate(self.leaves):
            x = snap(leaf - a[0]) if self.buffer_orientation == "R0" else snap(leaf + a[0])
            block.place(f"XCB{column}", masters[COLUMN_BUFFER], shape.box, (x, y_origin),
                        self.buffer_orientation, A="CLKT", Y=f"CLK_C{column}", DVDD="DVDD", VSS="VSS")
            out = centre(shape.pins["Y"])
            out_x = snap(x + out[0]) if self.buffer_orientation == "R0" else snap(x - out[0])
            out_y = round(y_origin + out[1], 3)
            spine = rows.slot(column, SPINE)
            via(block, VIA2, out_x, out_y, f"CLK_C{column}")
            rail(block, out_x - LAND, spine + LAND, out_y, f"CLK_C{column}")
            via(block, VIA3, spine, out_y, f"CLK_C{column}")

            # leaf of the tree up to the input
            in_y = round(y_origin + a[1], 3)
            via(block, VIA2, leaf, in_y, "CLKT")
            block.wire(MET3, Box(leaf - TRACK_WIDTH / 2, self.tracks[2] - TRACK_WIDTH / 2,
                                 leaf + TRACK_WIDTH / 2, in_y), "CLKT")

        # H-tree, level 2 nearest the inverters
        taps = list(self.leaves)
        for level in (2, 1, 0):
            y = self.tracks[level]
            parents = []
            for k in range(0, len(taps), 2):
                left, right = taps[k], taps[k + 1]
                rail(block, left - TRACK_WIDTH / 2, right + TRACK_WIDTH / 2, y, "CLKT", TRACK_WIDTH)
                parents.append(round((left + right) / 2, 3))
            if level > 0:
                for x in parents:
                    block.wire(MET3, Box(x - TRACK_WIDTH / 2, self.tracks[level - 1] - TRACK_WIDTH / 2,
                                         x + TRACK_WIDTH / 2, y), "CLKT")
            taps = parents
        centre_x = taps[0]

        # root: output on the tree's centre, input down to the CLK pin
        root = self.root_buffer
        root_y = snap(self.row_bottom - root.box.y1)
        out = centre(root.pins["Y"])
        x = snap(centre_x - out[0])
        block.place("XROOT", masters[ROOT_BUFFER], root.box, (x, root_y), "R0",
                    A="CLK", Y="CLKT", DVDD="DVDD", VSS="VSS")
        out_y = round(root_y + out[1], 3)
        via(block, VIA2, centre_x, out_y, "CLKT")
        block.wire(MET3, Box(centre_x - TRACK_WIDTH / 2, self.tracks[0] - TRACK_WIDTH / 2,
                             centre_x + TRACK_WIDTH / 2, out_y), "CLKT")
        a = centre(root.pins["A"])
        in_x, in_y = snap(x + a[0]), round(root_y + a[1], 3)
        block.wire(MET2, Box(in_x - LANE / 2, 0, in_x + LANE / 2, in_y), "CLK")
        block.pin("CLK", MET2, Box(in_x - LANE / 2, 0, in_x + LANE / 2, PIN_LENGTH))

        # supply rails of the inverter row
        left, right = rows.bounds[0][0], rows.bounds[-1][1]
        for net in ("VSS", "DVDD"):
            box = shape.pins[net]
            y1, y2 = y_origin + box.y1, y_origin + box.y2
            block.wire(MET1, Box(left, y1, right, y2), net)


# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------

def shape(layout, cell):
    """The Shape of a cell drawn in layout, from its boundary and pin shapes."""
    from ..layout.cell import pins
    bound = cell.dbbox()
    strips, others = {}, {}
    for port, entries in pins(layout, cell).items():
        for metal, box in entries:
            if metal == MET3:
                strips[port] = box
            else:
                others.setdefault(port, box)
    return Shape(cell.name, Box(bound.left, bound.bottom, bound.right, bound.top), strips, others)


def centre(box):
    return ((box.x1 + box.x2) / 2, (box.y1 + box.y2) / 2)


def rail(block, x1, x2, y, net, width=STRIP_WIDTH):
    block.wire(MET3, Box(snap_down(x1), y - width / 2, snap(x2), y + width / 2), net)


def lane(block, x, y1, y2, net):
    block.wire(MET4, Box(x - LANE / 2, y1, x + LANE / 2, y2), net)


def covers(block, net, x, y):
    return any(w.net == net and w.layer == MET3 and w.box.x1 <= x - LAND and x + LAND <= w.box.x2
               and w.box.y1 <= y <= w.box.y2 for w in block.wires)
