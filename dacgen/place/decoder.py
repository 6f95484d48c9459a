# ------------------------------------------------------------------------------
# decoder_layout.py  placement of the thermometer decoder dac_decoder
# ------------------------------------------------------------------------------
"""Four rows of library gates, with a met3 channel between the lower ones.

Bottom to top: the ten input inverters, whose inputs drop to the D pins on
the bottom edge; a channel of the complemented bits D9_B to D0_B; the
nineteen line gates (R, C, V and E lines); a channel of those lines and of
the two supplies that tie AOI21 inputs; the row of 68 AOI21; and the row
of their output inverters, whose outputs rise to the top edge at one pitch.
Each AOI21 stands centred under its inverter, which drives the long D line
of the channel and the switch rows and is too wide to share its row.  The
outputs stand in the order of the D pins that they drive in dac_switchrows,
and the block shares the x of the switch rows.

Inputs run down and outputs up on met2 straight out of the gates' pins,
and every channel net is one met3 track.  Pairs of supply straps on met2
stand in the gaps between slices and reach every row's rails, and the
line gates and input inverters keep clear of them.
"""

from dataclasses import dataclass
from pathlib import Path

from .. import decoder as logic
from ..layout import gates as gate_layout
from ..layout.canvas import Box
from ..layout.cell import pins as drawn_pins
from ..layout.tech import BOUNDARY, MET1, MET2, MET3, RULES, VIA1, VIA2, snap
from ..placement import Placement, PlacementError, via

SEQUENCE = Path(__file__).parent.parent / "sequence.txt"

PITCH        = 6.0      # output pins along the top edge
COLUMN       = gate_layout.PIN_WIDTH
TRACK_WIDTH  = 0.4
TRACK_PITCH  = 0.7
TRACK_MARGIN = 0.6      # row edge to the centre of the nearest track
STRAP_WIDTH  = 0.5
STRAP_SPACE  = 0.5
STRAP_EVERY  = 8        # slices from one strap pair to the next
PIN_LENGTH   = 0.5
LINK         = 1.2      # AOI21 row to the output inverter row, rails apart
ROW_HEIGHT   = gate_layout.ROW_HEIGHT
RAIL         = gate_layout.RAIL_WIDTH
GATE_GAP     = snap(RULES.nwell_space + 2 * gate_layout.WELL_OVERHANG)
SUPPLY, GROUND = logic.SUPPLY, logic.GROUND
LOW_TARGETS  = {"U1": "D_U0", "U2": "D_U1", "U3": "D_U2", "B1": "D_B1", "B0": "D_B0"}

SPACING = {MET1: RULES.m1_space, MET2: RULES.m2_space, MET3: RULES.m3_space,
           VIA1: RULES.via1_space, VIA2: RULES.via2_space}
VIA_METALS = {VIA1: ((MET1, RULES.m1_via1_enc), (MET2, RULES.m2_via1_enc)),
              VIA2: ((MET2, RULES.m2_via2_enc), (MET3, RULES.m3_via2_enc))}
LANDING = max(RULES.via2 / 2 + RULES.m3_via2_enc, RULES.m3_width / 2)   # half a via2's met3, as via() draws it
EPSILON = 1e-6


# ------------------------------------------------------------------------------
# Output order
# ------------------------------------------------------------------------------

def destinations(order, msb):
    """{output: D pin of the switch cell it drives}, from a sequence's order of the MSB sites."""
    found = {f"T{line}": "D_" + msb[index].pin[len("NS_"):] for line, index in enumerate(order, start=1)}
    found.update(LOW_TARGETS)
    return found


def read_destinations(matrix, path=SEQUENCE):
    """destinations() of the sequence file at path, for a matrix placement."""
    # imported here because sequence imports build, which imports this module
    from .. import sequence

    msb, _ = sequence.sites(matrix)
    return destinations(sequence.read(path, msb), msb)


def d_pins(rows):
    """{D pin: centre x} of a switch-rows placement."""
    return {pin.name: round((pin.box.x1 + pin.box.x2) / 2, 3) for pin in rows.pins
            if pin.name.startswith("D_")}


def output_order(rows, targets):
    """The decoder's outputs left to right, sorted by the x of the D pin that each drives."""
    xs = d_pins(rows)
    if sorted(targets) != sorted(logic.OUTPUTS):
        raise PlacementError(f"the destinations name {len(targets)} outputs, "
                             f"not the decoder's {len(logic.OUTPUTS)}")
    missing = sorted(out for out, pin in targets.items() if pin not in xs)
    if missing:
        raise PlacementError(f"{rows.name} has no pin {targets[missing[0]]} for output {missing[0]}")
    if len({xs[pin] for pin in targets.values()}) != len(targets):
        raise PlacementError("two outputs drive D pins at one x")
    return sorted(logic.OUTPUTS, key=lambda out: xs[targets[out]])


def output_positions(rows, targets, pitch=PITCH):
    """[(output, pin x)] left to right at one pitch, centred on the span of the D pins."""
    order = output_order(rows, targets)
    xs = [d_pins(rows)[targets[out]] for out in order]
    first = snap((xs[0] + xs[-1]) / 2 - (len(order) - 1) * pitch / 2)
    return [(out, round(first + k * pitch, 3)) for k, out in enumerate(order)]


# ------------------------------------------------------------------------------
# Gate geometry
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class GateShape:
    name: str
    box: Box              # drawn extent, the n-well's overhang included
    width: float          # boundary
    pins: dict            # port -> (layer, Box)
    shapes: list          # (layer, Box, port or None) on the metal and via layers

    def centre(self, port):
        box = self.pins[port][1]
        return (round((box.x1 + box.x2) / 2, 3), round((box.y1 + box.y2) / 2, 3))


def gate_shape(layout, cell):
    """The GateShape of a gate drawn in layout.

    A metal shape belongs to the port whose pin it overlaps on its own
    layer, a via1 to the met2 pin over it, and any other shape to no port.
    """
    found = drawn_pins(layout, cell)
    pins = {port: entries[0] for port, entries in found.items()}
    index = layout.find_layer(*BOUNDARY)
    bound = [] if index is None else [s.dbbox() for s in cell.shapes(index).each()]
    if len(bound) != 1:
        raise PlacementError(f"{cell.name} has {len(bound)} boundary shapes, not one")
    shapes = []
    for layer in SPACING:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for item in cell.shapes(index).each():
            box = item.dbbox()
            box = Box(box.left, box.bottom, box.right, box.top)
            under = MET2 if layer == VIA1 else layer
            owner = next((port for port, (pin_layer, pin) in pins.items()
                          if pin_layer == under and overlap(box, pin)), None)
            shapes.append((layer, box, owner))
    extent = cell.dbbox()
    return GateShape(cell.name, Box(extent.left, extent.bottom, extent.right, extent.top),
                     round(bound[0].width(), 3), pins, shapes)


def moved(box, origin, orientation="R0"):
    """A box of a master in the block, as Placed.box() moves the footprint."""
    x, y = origin
    xs = (box.x1, box.x2) if orientation in ("R0", "MX") else (-box.x2, -box.x1)
    ys = (box.y1, box.y2) if orientation in ("R0", "MY") else (-box.y2, -box.y1)
    return Box(x + xs[0], y + ys[0], x + xs[1], y + ys[1])


def overlap(a, b):
    return min(a.x2, b.x2) - max(a.x1, b.x1) > EPSILON and min(a.y2, b.y2) - max(a.y1, b.y1) > EPSILON


def touching(a, b):
    return min(a.x2, b.x2) - max(a.x1, b.x1) > -EPSILON and min(a.y2, b.y2) - max(a.y1, b.y1) > -EPSILON


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def place(description, shapes, positions):
    """The dac_decoder placement of a decoder description.

    shapes maps master names to GateShape, positions is output_positions().
    """
    return Floorplan(description, shapes, positions).block


@dataclass
class Gate:
    instance: object      # cells.Instance
    shape: GateShape
    x: float = None
    y: float = None

    def pin(self, port):
        x, y = self.shape.centre(port)
        return round(self.x + x, 3), round(self.y + y, 3)

    def span(self):
        return self.x, round(self.x + self.shape.width, 3)

    @property
    def inputs(self):
        return [port for port in self.instance.master.ports if port not in ("Y", SUPPLY, GROUND)]

    def net(self, port):
        return self.instance.nets[port]


class Floorplan:
    def __init__(self, description, shapes, positions):
        if sorted(out for out, _ in positions) != sorted(logic.OUTPUTS):
            raise PlacementError("the positions do not name every output once")
        self.block = Placement(description.name, list(description.ports))
        gates = {i.name: Gate(i, shapes[i.master.name]) for i in description.instances}
        self.slices = [(gates.pop(f"XAOI_{out}"), gates.pop(f"XOUT_{out}"), x) for out, x in positions]
        self.buffers = [gates.pop(f"XIN_D{bit}") for bit in logic.BITS]
        self.lines = list(gates.values())

        # channel nets, top to bottom
        self.upper_nets = [gate.net("Y") for gate in self.lines] + [SUPPLY, GROUND]
        self.lower_nets = [gate.net("Y") for gate in self.buffers]
        self.columns = {"upper": [], "lower": []}

        # rows and channels, bottom up
        self.buffer_y = 0.0
        self.lower_tracks = tracks(ROW_HEIGHT, len(self.lower_nets))
        self.line_y = channel_top(self.lower_tracks)
        self.upper_tracks = tracks(self.line_y + ROW_HEIGHT, len(self.upper_nets))
        self.slice_y = channel_top(self.upper_tracks)
        self.output_y = round(self.slice_y + ROW_HEIGHT + LINK, 3)
        self.top = round(self.output_y + ROW_HEIGHT, 3)

        self.output_row()
        self.straps()
        self.line_row()
        self.buffer_row()
        for gate in self.slices_gates() + self.lines + self.buffers:
            if gate.x is None:
                raise PlacementError(f"{gate.instance.name} is not placed")
        for instance in description.instances:
            gate = self.find(instance.name)
            self.block.place(instance.name, instance.master, gate.shape.box, (gate.x, gate.y),
                             **instance.nets)
        self.channel(self.upper_nets, self.upper_tracks, self.columns["upper"])
        self.channel(self.lower_nets, self.lower_tracks, self.columns["lower"])
        self.rails()
        self.block.check()
        faults = check(self.block, shapes)
        if faults:
            raise PlacementError(f"{self.block.name}: {len(faults)} faults, first: {faults[0]}")

    def slices_gates(self):
        return [gate for aoi, inverter, _ in self.slices for gate in (aoi, inverter)]

    def find(self, name):
        for gate in self.slices_gates() + self.lines + self.buffers:
            if gate.instance.name == name:
                return gate
        raise PlacementError(f"no gate {name}")

    # --------------------------------------------------------------------------
    # Output row
    # --------------------------------------------------------------------------

    def output_row(self):
        """Each slice's inverter output on its pin x, the AOI21 centred under the inverter."""
        for aoi, inverter, x in self.slices:
            inverter.x = round(x - inverter.shape.centre("Y")[0], 3)
            aoi.x = snap(inverter.x + (inverter.shape.width - aoi.shape.width) / 2)
            aoi.y = self.slice_y
            inverter.y = self.output_y
            for port in aoi.inputs:
                self.columns["upper"].append((aoi.pin(port), aoi.net(port)))

            # AOI21 output up to the inverter input on met3
            net = aoi.net("Y")
            (x1, y1), (x2, y2) = aoi.pin("Y"), inverter.pin("A")
            via(self.block, VIA2, x1, y1, net)
            via(self.block, VIA2, x2, y2, net)
            self.block.wire(MET3, Box(x1 - LANDING, min(y1, y2) - LANDING, x1 + LANDING,
                                      max(y1, y2) + LANDING), net)
            self.block.wire(MET3, Box(min(x1, x2) - LANDING, y2 - LANDING, max(x1, x2) + LANDING,
                                      y2 + LANDING), net)

            # output up to the top edge
            out = inverter.net("Y")
            x, y = inverter.pin("Y")
            self.block.wire(MET2, Box(x - COLUMN / 2, y, x + COLUMN / 2, self.top), out)
            self.block.pin(out, MET2, Box(x - COLUMN / 2, self.top - PIN_LENGTH, x + COLUMN / 2, self.top))

    def slice_metal(self, gates):
        """Leftmost and rightmost met2 of a slice's gates, in the block."""
        boxes = [moved(box, (gate.x, gate.y)) for gate in gates
                 for layer, box, _ in gate.shape.shapes if layer == MET2]
        return min(b.x1 for b in boxes), max(b.x2 for b in boxes)

    def straps(self):
        """A VSS and a DVDD strap in every STRAP_EVERY-th gap between slices, bottom to top edge."""
        self.strap_boxes = []
        count = len(self.slices)
        first = (count - 1 - STRAP_EVERY * ((count - 2) // STRAP_EVERY)) // 2
        for k in range(first, count - 1, STRAP_EVERY):
            left = self.slice_metal(self.slices[k][:2])[1] + RULES.m2_space
            right = self.slice_metal(self.slices[k + 1][:2])[0] - RULES.m2_space
            if right - left < 2 * STRAP_WIDTH + STRAP_SPACE:
                raise PlacementError(f"the gap after slice {k} holds {right - left:.3f} um of free met2, "
                                     f"too little for two straps")
            middle = snap((left + right) / 2)
            for net, side in ((GROUND, -1), (SUPPLY, 1)):
                x = round(middle + side * (STRAP_WIDTH + STRAP_SPACE) / 2, 3)
                box = Box(x - STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2, self.top)
                self.block.wire(MET2, box, net)
                self.strap_boxes.append((net, box))
        for net, box in self.strap_boxes[:2]:
            self.block.pin(net, MET2, Box(box.x1, 0, box.x2, PIN_LENGTH))

    # --------------------------------------------------------------------------
    # Line and input rows
    # --------------------------------------------------------------------------

    def line_row(self):
        """The line gates left to right, centred under the outputs, outputs clear of the AOI21 inputs."""
        blocked = [column_span(x) for (x, _), _ in self.columns["upper"]]
        centre = (self.slices[0][2] + self.slices[-1][2]) / 2
        arrange(self.lines, centre, "Y", blocked, self.keep_out())
        low, high = self.lines[0].span()[0], self.lines[-1].span()[1]
        arrange(self.lines, snap(2 * centre - (low + high) / 2), "Y", blocked, self.keep_out())
        for gate in self.lines:
            gate.y = self.line_y
            self.columns["upper"].append((gate.pin("Y"), gate.net("Y")))
            for port in gate.inputs:
                self.columns["lower"].append((gate.pin(port), gate.net(port)))

    def buffer_row(self):
        """Input inverters under the line gates that read them, outputs clear of those gates' inputs."""
        blocked = [column_span(x) for (x, _), _ in self.columns["lower"]]
        right = None
        for gate in self.buffers:
            readers = [x for (x, _), net in self.columns["lower"] if net == gate.net("Y")]
            if not readers:
                raise PlacementError(f"no line gate reads {gate.net('Y')}")
            start = snap(sum(readers) / len(readers) - gate.shape.width / 2)
            if right is not None:
                start = max(start, round(right + GATE_GAP, 3))
            arrange([gate], start, "Y", blocked, self.keep_out())
            right = gate.span()[1]
            gate.y = self.buffer_y
            self.columns["lower"].append((gate.pin("Y"), gate.net("Y")))

            # input down to the bottom edge
            x, y = gate.pin("A")
            net = gate.net("A")
            self.block.wire(MET2, Box(x - COLUMN / 2, 0, x + COLUMN / 2, y), net)
            self.block.pin(net, MET2, Box(x - COLUMN / 2, 0, x + COLUMN / 2, PIN_LENGTH))

    def keep_out(self):
        return [(box.x1, box.x2) for _, box in self.strap_boxes]

    # --------------------------------------------------------------------------
    # Channels and rails
    # --------------------------------------------------------------------------

    def channel(self, nets, ys, columns):
        """One met3 track per net, each column on met2 from its pin to its net's track."""
        track_y = dict(zip(nets, ys))
        reach = {}
        for (x, y), net in columns:
            if net not in track_y:
                raise PlacementError(f"{net} has no track in the channel")
            ty = track_y[net]
            self.block.wire(MET2, Box(x - COLUMN / 2, min(y, ty), x + COLUMN / 2, max(y, ty)), net)
            via(self.block, VIA2, x, ty, net)
            reach.setdefault(net, []).append(x)
        for net, box in self.strap_boxes:
            if net in track_y:
                x = round((box.x1 + box.x2) / 2, 3)
                via(self.block, VIA2, x, track_y[net], net)
                reach.setdefault(net, []).append(x)
        for net, ty in track_y.items():
            xs = reach.get(net, [])
            if len(xs) < 2:
                raise PlacementError(f"the track of {net} joins {len(xs)} columns")
            self.block.wire(MET3, Box(min(xs) - LANDING, ty - TRACK_WIDTH / 2, max(xs) + LANDING,
                                      ty + TRACK_WIDTH / 2), net)

    def rails(self):
        """Every row's met1 rails over its gates and the straps, with a via1 from each strap to its own rail."""
        strap_x = [(box.x1, box.x2) for _, box in self.strap_boxes]
        rows = ((self.output_y, [inverter for _, inverter, _ in self.slices]),
                (self.slice_y, [aoi for aoi, _, _ in self.slices]), (self.line_y, self.lines),
                (self.buffer_y, self.buffers))
        for y, gates in rows:
            spans = [gate.span() for gate in gates] + strap_x
            left, right = min(a for a, _ in spans), max(b for _, b in spans)
            for net, y1 in ((GROUND, y), (SUPPLY, round(y + ROW_HEIGHT - RAIL, 3))):
                self.block.wire(MET1, Box(left, y1, right, y1 + RAIL), net)
                for strap_net, box in self.strap_boxes:
                    if strap_net == net:
                        via(self.block, VIA1, round((box.x1 + box.x2) / 2, 3), round(y1 + RAIL / 2, 3), net)


def tracks(bottom, count):
    return [round(bottom + TRACK_MARGIN + (count - 1 - k) * TRACK_PITCH, 3) for k in range(count)]


def channel_top(ys):
    return snap(max(ys) + TRACK_MARGIN)


def column_span(x):
    return (round(x - COLUMN / 2, 3), round(x + COLUMN / 2, 3))


def arrange(gates, start, port, blocked, keep_out):
    """Set the origins x of gates, left to right from start, GATE_GAP apart.

    Each gate's column at port keeps the met2 spacing from every blocked
    span, and its boundary keeps it from every keep_out span.
    """
    space = RULES.m2_space
    x = start
    for gate in gates:
        width = gate.shape.width
        offset = gate.shape.centre(port)[0]
        while True:
            moved_on = False
            for a, b in keep_out:
                if x - space < b and x + width + space > a:
                    x, moved_on = round(b + space, 3), True
            for a, b in blocked:
                c = x + offset
                if c - COLUMN / 2 - space < b and c + COLUMN / 2 + space > a:
                    x, moved_on = round(b + space + COLUMN / 2 - offset, 3), True
            if not moved_on:
                break
        gate.x = snap(x)
        x = round(gate.x + width + GATE_GAP, 3)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Drawn:
    layer: tuple
    box: Box
    net: str
    owner: str            # "wire", "pin" or the instance's name


def drawn(block, shapes):
    """Every wire, block pin and gate shape on the checked layers, in the block's coordinates.

    A gate shape on no port gets a net of its own, named after its instance.
    """
    found = [Drawn(w.layer, w.box, w.net, "wire") for w in block.wires if w.layer in SPACING]
    found += [Drawn(p.layer, p.box, p.name, "pin") for p in block.pins if p.layer in SPACING]
    for placed in block.instances:
        shape = shapes[placed.master.name]
        for index, (layer, box, port) in enumerate(shape.shapes):
            net = placed.nets[port] if port else f"{placed.name}/{index}"
            found.append(Drawn(layer, moved(box, placed.origin, placed.orientation), net, placed.name))
    return found


def near_pairs(boxes, reach, bin_size=4.0):
    """Index pairs of boxes that may come within reach, found through a grid of bins."""
    bins = {}
    for index, box in enumerate(boxes):
        for i in range(int((box.x1 - reach) // bin_size), int((box.x2 + reach) // bin_size) + 1):
            for j in range(int((box.y1 - reach) // bin_size), int((box.y2 + reach) // bin_size) + 1):
                bins.setdefault((i, j), []).append(index)
    seen = set()
    for members in bins.values():
        for a in range(len(members)):
            for b in range(a + 1, len(members)):
                pair = (members[a], members[b])
                if pair not in seen:
                    seen.add(pair)
                    yield pair


def gap(a, b):
    """Distance between two boxes, zero when they touch or overlap."""
    dx = max(0.0, max(a.x1, b.x1) - min(a.x2, b.x2))
    dy = max(0.0, max(a.y1, b.y1) - min(a.y2, b.y2))
    return (dx * dx + dy * dy) ** 0.5


def spacing_faults(block, shapes):
    """Shapes of two nets on one layer that touch or come within its spacing.

    Every pair with a wire or a pin of the block is judged; pairs inside
    one gate and between gates are the gate library's own.
    """
    faults = []
    everything = drawn(block, shapes)
    for layer, space in SPACING.items():
        items = [item for item in everything if item.layer == layer]
        for first, second in near_pairs([item.box for item in items], space):
            a, b = items[first], items[second]
            if a.net == b.net or ("wire" not in (a.owner, b.owner) and "pin" not in (a.owner, b.owner)):
                continue
            distance = gap(a.box, b.box)
            if distance < space - EPSILON:
                x, y = a.box.centre
                faults.append(f"{layer_name(layer)}: {a.net} ({a.owner}) and {b.net} ({b.owner}) "
                              f"{round(distance, 3)} um apart near ({x:.3f}, {y:.3f})")
    return faults


def connection_faults(block, shapes):
    """Terminals of a net that its wires do not join to the rest of the net.

    The terminals are the gates' pins and the block's pins; a via joins the
    metals below and above it.  A wire net that reaches no terminal is a
    fault too.
    """
    items = []
    terminals = []
    for wire in block.wires:
        items.append(Drawn(wire.layer, wire.box, wire.net, "wire"))
    for pin in block.pins:
        terminals.append((len(items), f"pin {pin.name}"))
        items.append(Drawn(pin.layer, pin.box, pin.name, "pin"))
    for placed in block.instances:
        shape = shapes[placed.master.name]
        for port, net in placed.nets.items():
            if port not in shape.pins:
                terminals.append((None, f"{placed.name}.{port} ({net}) has no pin in {shape.name}"))
                continue
            layer, box = shape.pins[port]
            terminals.append((len(items), f"{placed.name}.{port}"))
            items.append(Drawn(layer, moved(box, placed.origin, placed.orientation), net, placed.name))

    parent = list(range(len(items)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a, b in near_pairs([item.box for item in items], 0.0):
        first, second = items[a], items[b]
        if first.net != second.net or not touching(first.box, second.box):
            continue
        layers = {first.layer, second.layer}
        joined = len(layers) == 1 or any(layers == {cut, metal} and overlap(first.box, second.box)
                                         for cut, metals in VIA_METALS.items() for metal, _ in metals)
        if joined:
            parent[root(a)] = root(b)

    faults = [name for index, name in terminals if index is None]
    by_net = {}
    for index, name in terminals:
        if index is not None:
            by_net.setdefault(items[index].net, []).append((root(index), name))
    for net, found in by_net.items():
        groups = {}
        for group, name in found:
            groups.setdefault(group, []).append(name)
        if len(groups) > 1:
            largest = max(groups.values(), key=len)
            apart = [name for names in groups.values() if names is not largest for name in names]
            faults.append(f"{net}: {', '.join(apart[:4])} not joined to {largest[0]}")
    reached = {items[index].net for index, _ in terminals if index is not None}
    for net in sorted({w.net for w in block.wires} - reached):
        faults.append(f"wires of {net} reach no pin")
    return faults


def via_faults(block):
    """Via cuts that lack their own net's metal below or above, or that share a place."""
    faults = []
    metals = {}
    for wire in block.wires:
        metals.setdefault((wire.layer, wire.net), []).append(wire.box)
    for pin in block.pins:
        metals.setdefault((pin.layer, pin.name), []).append(pin.box)
    for cut_layer, landings in VIA_METALS.items():
        cuts = [w for w in block.wires if w.layer == cut_layer]
        for wire in cuts:
            for metal, enclosure in landings:
                need = wire.box.grown(enclosure)
                if not any(box.x1 <= need.x1 + EPSILON and box.y1 <= need.y1 + EPSILON and
                           need.x2 <= box.x2 + EPSILON and need.y2 <= box.y2 + EPSILON
                           for box in metals.get((metal, wire.net), [])):
                    x, y = wire.box.centre
                    faults.append(f"{layer_name(cut_layer)} of {wire.net} at ({x:.3f}, {y:.3f}) "
                                  f"has no {layer_name(metal)} landing")
        for a, b in near_pairs([cut.box for cut in cuts], 0.0):
            if overlap(cuts[a].box, cuts[b].box):
                x, y = cuts[a].box.centre
                faults.append(f"two {layer_name(cut_layer)} cuts at ({x:.3f}, {y:.3f})")
    return faults


def row_faults(block, shapes):
    """Gates of one row that overlap or stand closer than GATE_GAP without abutting."""
    faults = []
    rows = {}
    for placed in block.instances:
        rows.setdefault(placed.origin[1], []).append(placed)
    for y, placed in rows.items():
        bounds = [(moved(Box(0, 0, shapes[p.master.name].width, ROW_HEIGHT), p.origin, p.orientation), p.name)
                  for p in placed]
        spans = sorted((box.x1, box.x2, name) for box, name in bounds)
        for (a1, a2, first), (b1, b2, second) in zip(spans, spans[1:]):
            space = round(b1 - a2, 3)
            if space < -EPSILON or EPSILON < space < GATE_GAP - EPSILON:
                faults.append(f"{first} and {second} at y = {y} stand {space} um apart")
    return faults


def check(block, shapes):
    """Every fault of the placement: spacing, connection, vias and row gaps."""
    return (spacing_faults(block, shapes) + connection_faults(block, shapes) + via_faults(block)
            + row_faults(block, shapes))


def layer_name(layer):
    return {MET1: "met1", MET2: "met2", MET3: "met3", VIA1: "via1", VIA2: "via2"}.get(layer, str(layer))
