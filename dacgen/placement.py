# ------------------------------------------------------------------------------
# placement.py  placed instances, nets, pins, wires and rings of a block
# ------------------------------------------------------------------------------
"""A placement is plain data.  The netlister and the tiler both read it and
nothing else about the block, so the SPICE subcircuit and the GDS cannot
disagree on which master sits where or which net joins which port."""

from dataclasses import dataclass, field

from .layout.canvas import Box
from .layout.tech import MET1, MET2, MET3, MET4, RULES, VIA1, VIA2, VIA3, snap

ORIENTATIONS = ("R0", "MX", "MY", "R180")


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Placed:
    name: str
    master: object        # a cell description with .name and .ports
    footprint: Box        # the master's bounding box, in its own coordinates
    origin: tuple         # um
    orientation: str
    nets: dict            # master port to net

    def box(self):
        """The footprint in the block's coordinates."""
        x, y = self.origin
        f = self.footprint
        xs = (f.x1, f.x2) if self.orientation in ("R0", "MX") else (-f.x2, -f.x1)
        ys = (f.y1, f.y2) if self.orientation in ("R0", "MY") else (-f.y2, -f.y1)
        return Box(x + xs[0], y + ys[0], x + xs[1], y + ys[1])

    def net_list(self):
        return [self.nets[port] for port in self.master.ports]


@dataclass(frozen=True)
class Wire:
    layer: tuple          # a drawing layer of layout.tech
    box: Box
    net: str


@dataclass(frozen=True)
class Pin:
    name: str
    layer: tuple
    box: Box


@dataclass(frozen=True)
class Ring:
    """A closed tap ring: outer box, width, tap kind and net."""
    outer: Box
    width: float
    kind: str
    net: str

    def extent(self):
        """The drawn ring, its tap implant included."""
        return self.outer.grown(RULES.implant_diff_enc)

    def sides(self):
        o, w = self.outer, self.width
        return [Box(o.x1, o.y1, o.x2, o.y1 + w), Box(o.x1, o.y2 - w, o.x2, o.y2),
                Box(o.x1, o.y1 + w, o.x1 + w, o.y2 - w), Box(o.x2 - w, o.y1 + w, o.x2, o.y2 - w)]


@dataclass
class Placement:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    rings: list = field(default_factory=list)

    def place(self, name, master, footprint, origin, orientation="R0", **nets):
        if any(placed.name == name for placed in self.instances):
            raise PlacementError(f"{self.name}: two instances are named {name}")
        if orientation not in ORIENTATIONS:
            raise PlacementError(f"{self.name}: {name}: orientation {orientation!r} is not one of "
                                 f"{', '.join(ORIENTATIONS)}")
        unknown = sorted(set(nets) - set(master.ports))
        if unknown:
            raise PlacementError(f"{self.name}: {name}: {master.name} has no port {unknown[0]}")
        missing = [port for port in master.ports if port not in nets]
        if missing:
            raise PlacementError(f"{self.name}: {name}: port {missing[0]} of {master.name} is not connected")
        placed = Placed(name, master, footprint, (round(origin[0], 3), round(origin[1], 3)),
                        orientation, dict(nets))
        self.instances.append(placed)
        return placed

    def wire(self, layer, box, net):
        self.wires.append(Wire(layer, box, net))

    def pin(self, name, layer, box):
        if name not in self.ports:
            raise PlacementError(f"{self.name}: pin {name} is not a port")
        self.pins.append(Pin(name, layer, box))

    def ring(self, outer, width, kind, net):
        self.rings.append(Ring(outer, width, kind, net))

    def masters(self):
        """Each master once, in the order first placed."""
        seen = {}
        for placed in self.instances:
            seen.setdefault(placed.master.name, placed.master)
        return list(seen.values())

    def bbox(self):
        boxes = [placed.box() for placed in self.instances]
        boxes += [wire.box for wire in self.wires] + [pin.box for pin in self.pins]
        boxes += [ring.extent() for ring in self.rings]
        if not boxes:
            raise PlacementError(f"{self.name}: nothing is placed")
        total = boxes[0]
        for box in boxes[1:]:
            total = total.joined(box)
        return total

    def check(self):
        """Every port has a pin and every port is a net of some instance."""
        nets = {net for placed in self.instances for net in placed.nets.values()}
        for port in self.ports:
            if port not in nets:
                raise PlacementError(f"{self.name}: port {port} joins no instance")
            if not any(pin.name == port for pin in self.pins):
                raise PlacementError(f"{self.name}: port {port} has no pin")


def via(block, layer, x, y, net, alone=False):
    """One cut with square landings on the metals below and above, as wires.

    Landings of a stack that meets no other wire on a layer (alone) are
    grown to that layer's least area.
    """
    sizes = {VIA1: (RULES.via1, (MET1, RULES.m1_via1_enc_end), (MET2, RULES.m2_via1_enc_end)),
             VIA2: (RULES.via2, (MET2, RULES.m2_via2_enc_end), (MET3, RULES.m3_via2_enc)),
             VIA3: (RULES.via3, (MET3, RULES.m3_via3_enc_end), (MET4, RULES.m4_via3_enc))}
    cut, below, above = sizes[layer]
    half = cut / 2
    block.wire(layer, Box(x - half, y - half, x + half, y + half), net)
    for metal, enclosure in (below, above):
        land = max(half + enclosure, {MET3: RULES.m3_width, MET4: RULES.m4_width}.get(metal, 0) / 2)
        if alone:
            area = {MET1: RULES.m1_area, MET2: RULES.m2_area, MET3: RULES.m3_area}.get(metal, 0)
            land = max(land, snap(area ** 0.5 / 2))
        block.wire(metal, Box(x - land, y - land, x + land, y + land), net)
