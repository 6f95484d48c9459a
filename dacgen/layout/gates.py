# ------------------------------------------------------------------------------
# gates.py  layout of the static CMOS gates on one row
# ------------------------------------------------------------------------------
"""Every gate stands on one row of ROW_HEIGHT.  Bottom to top it holds a
substrate tap under the VSS rail, the NMOS diffusion, the gate contact row,
the PMOS diffusion in the n-well, and a well tap under the DVDD rail.  The
gate fingers run along y through both diffusions, so a stronger gate is
wider, not taller.

Along x a gate is a run of slots and fingers.  A slot holds a contact column
on the NMOS side, the PMOS side or both, or stays bare at the poly spacing
as the inner node of a series stack.  Both diffusions share the slots, so
every finger is one straight poly line from the NMOS to the PMOS.

Taps, rails, implants, the n-well and the NPC of the contact row run over
the full width.  Everything else keeps half its spacing from the sides, so
a gate abuts any other, either way round.  The n-well alone passes the
sides by WELL_OVERHANG, to enclose the PMOS and the well tap of a gate that
stands alone; neighbours' wells overlap there.

An inverter carries every contact column up to met1: sources to the rails,
drains joined along the contact row.  A logic gate takes its finger order
from its devices, an order in which the NMOS and the PMOS each run as one
diffusion, and keeps its contact columns on li1.  Rail columns reach the
tap's li1.  Every other net is joined on met1 tracks, two over the NMOS,
one along the contact row and three over the PMOS, with met1 risers where a
net changes sides and li1 across the contact row where a slot holds one net
on both sides.  The router tries the orders, then wider contacted slots,
and keeps the first layout in which every shape keeps its spacing.

Pins.  Every input and output is a met2 box of at least PIN_WIDTH x
PIN_HEIGHT on a via1, with no other met2 or met3 of the cell within
PIN_CLEARANCE.  The column below an input pin down to the bottom edge
(y = 0), and the column above the output pin up to the top edge
(ROW_HEIGHT), each widened by the met2 spacing on both sides, hold no other
met2 or met3 of the cell.  No input column overlaps another input column or
the output column in x.  A parent can therefore run met2 straight down from
every input and straight up from the output.  Logic gates centre their
input pins on the contact row and their output pin on a via above the top
PMOS track.
"""

from dataclasses import dataclass
from itertools import product

import klayout.db as kdb

from ..cells import NMOS, PMOS
from .canvas import Box, Canvas, LayoutError
from .devices import (INNER_GAP, STRIP, TAP_HEIGHT, check_size, contact_strip, cut_row, tap,
                      tap_contacts)
from .tech import (BOUNDARY, DIFF, LI1, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL,
                   POLY, PSDM, RULES, VIA1, snap)

SUPPLY = "DVDD"
GROUND = "VSS"
KINDS = (NMOS, PMOS)

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

ROW_HEIGHT    = 4.0     # every gate of the library, both taps inside
RAIL_WIDTH    = 0.5     # met1 rail over the tap's mcons
GATE_ROW_Y    = 1.81    # centre of the gate contact row
SLOT          = 0.29    # contacted slot, licon with 0.06 to each gate
SIDE_INSET    = round(RULES.diff_space / 2, 3)
TAP_INSET     = RULES.nwell_ntap_enc
WELL_OVERHANG = round(RULES.nwell_pdiff_enc - SIDE_INSET, 3)

PIN_WIDTH     = 0.4
PIN_HEIGHT    = 0.8
PIN_CLEARANCE = 0.3     # other met2 or met3 of the cell to a pin
PIN_GAP       = 0.34    # input pin to output pin

# bands of the row, from the rule values
TAP_TOP          = round(TAP_INSET + TAP_HEIGHT, 3)
NDIFF_BOTTOM     = round(TAP_TOP + max(RULES.diff_space, RULES.poly_endcap + RULES.poly_tap_space), 3)
PDIFF_TOP        = round(ROW_HEIGHT - NDIFF_BOTTOM, 3)
PAD_HALF         = RULES.via1 / 2 + RULES.m1_via1_enc
NDIFF_TOP_MAX    = round(GATE_ROW_Y - max(PAD_HALF + RULES.m1_space,
                                          RULES.licon / 2 + RULES.poly_licon_diff), 3)
PSDM_BOTTOM      = round(GATE_ROW_Y + RULES.licon / 2 + RULES.poly_licon_psdm, 3)
PDIFF_BOTTOM_MIN = round(PSDM_BOTTOM + RULES.implant_diff_enc, 3)
NWELL_BOTTOM     = snap((NDIFF_TOP_MAX + RULES.nwell_ndiff_space
                         + PDIFF_BOTTOM_MIN - RULES.nwell_pdiff_enc) / 2)
TAP_SPLIT        = round((TAP_TOP + NDIFF_BOTTOM) / 2, 3)
NPC_HALF         = RULES.licon / 2 + RULES.npc_licon_enc
OUTPUT_PIN_Y     = round(GATE_ROW_Y + PIN_HEIGHT + PIN_GAP, 3)

NMOS_WIDTH_MAX = round(NDIFF_TOP_MAX - NDIFF_BOTTOM, 3)
PMOS_WIDTH_MAX = round(PDIFF_TOP - PDIFF_BOTTOM_MIN, 3)

# ------------------------------------------------------------------------------
# Logic gates: tracks, contacts and router limits
# ------------------------------------------------------------------------------

TRACK       = round(RULES.via1 + 2 * RULES.m1_via1_enc, 3)       # met1 track and riser width
TRACK_PITCH = round(TRACK + RULES.m1_space, 3)
PAD         = round(RULES.via1 + 2 * RULES.m1_via1_enc_end, 3)   # met1 pad length along a track
CUT_HALF    = RULES.licon / 2
LI_END      = RULES.li_licon_enc_end
LI_PAD      = round(CUT_HALF + LI_END, 3)
POLY_SIDE   = round(CUT_HALF + RULES.poly_licon_enc, 3)
POLY_END    = round(CUT_HALF + RULES.poly_licon_enc_end, 3)

MCON_SHIFTS   = (0.0, -0.15, 0.15, -0.3, 0.3, -0.45, 0.45)   # mcon along li1 from its licon
LICON_CHOICES = 10       # licon places tried on one finger group
LICON_STEP    = 0.05     # between licon places beyond a group's fingers
ORDERS_TRIED  = 8        # finger orders tried at each widening
ORDERS_MAX    = 20000    # finger orders enumerated before giving up
WIDENING_STEP = 0.02     # added to every contacted slot per step
WIDENING_MAX  = 0.6
ROUTER_TRIES  = 4000     # choices tried per finger order and widening
EPSILON       = 1e-6

SPACING = {POLY: RULES.poly_space, LICON: RULES.licon_space, LI1: RULES.li_space,
           MCON: RULES.mcon_space, MET1: RULES.m1_space, VIA1: RULES.via1_space,
           MET2: RULES.m2_space}


@dataclass(frozen=True)
class Track:
    name: str
    side: str             # "nmos", "pmos" or "gate"
    y: float


TRACKS = (Track("n1", "nmos", round(NDIFF_BOTTOM + TRACK / 2, 3)),
          Track("n2", "nmos", round(NDIFF_BOTTOM + TRACK / 2 + TRACK_PITCH, 3)),
          Track("gate", "gate", GATE_ROW_Y),
          Track("p1", "pmos", round(GATE_ROW_Y + TRACK_PITCH, 3)),
          Track("p2", "pmos", round(GATE_ROW_Y + 2 * TRACK_PITCH, 3)),
          Track("p3", "pmos", round(GATE_ROW_Y + 3 * TRACK_PITCH, 3)))
TRACK_BY_NAME = {track.name: track for track in TRACKS}
# The tracks beside the contact row are left to the inputs' joins as long as possible.
PREFERENCE = ("n1", "p2", "n2", "p1", "p3", "gate")
NEAR = {"nmos": TRACK_BY_NAME["n2"], "pmos": TRACK_BY_NAME["p1"]}
GATE_TRACK = TRACK_BY_NAME["gate"]
OUTPUT_TRACK = TRACK_BY_NAME["p3"]

# y ranges of the logic gates' pins: inputs centred on the contact row, the output above its via
INPUT_PIN_SPAN  = (round(GATE_ROW_Y - PIN_HEIGHT / 2, 3), round(GATE_ROW_Y + PIN_HEIGHT / 2, 3))
OUTPUT_PIN_SPAN = (round(OUTPUT_TRACK.y - PAD / 2, 3), round(OUTPUT_TRACK.y - PAD / 2 + PIN_HEIGHT, 3))


@dataclass
class Slot:
    nmos: str = None      # net contacted on the NMOS diffusion, None for bare
    pmos: str = None
    extra: float = 0.0    # added width of a contacted slot

    @property
    def bare(self):
        return self.nmos is None and self.pmos is None


@dataclass
class Plan:
    slots: list           # one more than gates
    gates: list           # input net of each finger, left to right
    nmos: object          # sizes.Size
    pmos: object
    inputs: list
    output: str
    shapes: list = None   # logic gates: (layer, net, Box) of everything routed
    pins: dict = None     # logic gates: port -> met2 box


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def _inverter(name, nmos, pmos, ports):
    """Fingers side by side, sources on the even slots and the output on the odd ones."""
    if (nmos.g, nmos.d) != (pmos.g, pmos.d):
        raise LayoutError(f"{name}: an inverter's NMOS and PMOS share gate and drain")
    if (nmos.s, nmos.b) != (GROUND, GROUND) or (pmos.s, pmos.b) != (SUPPLY, SUPPLY):
        raise LayoutError(f"{name}: the NMOS needs source and body on {GROUND}, "
                          f"the PMOS on {SUPPLY}")
    missing = [net for net in (nmos.g, nmos.d) if net not in ports]
    if missing:
        raise LayoutError(f"{name}: nets {missing} are not ports")
    shape = (nmos.size.fingers, nmos.size.series)
    if shape != (pmos.size.fingers, pmos.size.series):
        raise LayoutError(f"{name}: NMOS and PMOS need equal fingers and stacks to share slots")

    fingers, series = shape
    slots, gates = [Slot(GROUND, SUPPLY)], []
    for finger in range(fingers):
        for device in range(series):
            gates.append(nmos.g)
            if device < series - 1:
                slots.append(Slot())
        slots.append(Slot(nmos.d, nmos.d) if finger % 2 == 0 else Slot(GROUND, SUPPLY))
    return Plan(slots, gates, nmos.size, pmos.size, [nmos.g], nmos.d)


def plan(description):
    """Check a description and choose how to draw it; any fault raises LayoutError."""
    name = description.name
    if description.instances:
        raise LayoutError(f"{name}: a gate holds devices only")
    for device in description.devices:
        if device.kind not in KINDS:
            raise LayoutError(f"{name}: device {device.name} is a {device.kind!r}, "
                              f"which the gate writer does not draw")
        check_size(device.kind, device.size.w, device.size.l, device.size.series)
    for port in (SUPPLY, GROUND):
        if port not in description.ports:
            raise LayoutError(f"{name}: port {port} is missing; every gate has both rails")

    nmos = [d for d in description.devices if d.kind == NMOS]
    pmos = [d for d in description.devices if d.kind == PMOS]
    if len({d.size.l for d in nmos + pmos}) > 1:
        raise LayoutError(f"{name}: NMOS and PMOS fingers share one poly line and need one length")
    if any(d.size.w > NMOS_WIDTH_MAX for d in nmos) or any(d.size.w > PMOS_WIDTH_MAX for d in pmos):
        raise LayoutError(f"{name}: the row holds NMOS fingers up to {NMOS_WIDTH_MAX} um "
                          f"and PMOS fingers up to {PMOS_WIDTH_MAX} um")
    if len(nmos) == 1 and len(pmos) == 1:
        layout_plan = _inverter(name, nmos[0], pmos[0], description.ports)
    else:
        layout_plan = _logic(name, nmos, pmos, description.ports)
    if layout_plan.slots[0].bare or layout_plan.slots[-1].bare:
        raise LayoutError(f"{name}: both end slots need a contact")
    return layout_plan


# ------------------------------------------------------------------------------
# Logic-gate plans
# ------------------------------------------------------------------------------

def _pairs(name, nmos, pmos, ports):
    """{input: (NMOS, PMOS)} of a logic gate, with its output; every fault raises."""
    by_gate = {}
    for device in nmos + pmos:
        by_gate.setdefault(device.g, {NMOS: [], PMOS: []})[device.kind].append(device)
    if not by_gate or any(len(found[NMOS]) != 1 or len(found[PMOS]) != 1 for found in by_gate.values()):
        raise LayoutError(f"{name}: no gate layout for {len(nmos)} NMOS and {len(pmos)} PMOS; "
                          f"every input drives exactly one NMOS and one PMOS")
    pairs = {net: (found[NMOS][0], found[PMOS][0]) for net, found in by_gate.items()}

    for kinds, rail, other in ((nmos, GROUND, SUPPLY), (pmos, SUPPLY, GROUND)):
        for device in kinds:
            if device.b != rail or other in (device.d, device.s):
                raise LayoutError(f"{name}: {device.name} needs its body on {rail} "
                                  f"and no terminal on {other}")
    for kinds, label in ((nmos, "NMOS"), (pmos, "PMOS")):
        if len({device.size.w for device in kinds}) != 1:
            raise LayoutError(f"{name}: every {label} finger of a row has one width")
    for net, (n, p) in pairs.items():
        if n.size.series != 1 or p.size.series != 1:
            raise LayoutError(f"{name}: a logic gate draws series devices as devices of their own, "
                              f"not as stacks")
        if n.size.fingers != p.size.fingers:
            raise LayoutError(f"{name}: {n.name} and {p.name} need equal fingers to share slots")

    diffusion = {net for device in nmos + pmos for net in (device.d, device.s)}
    missing = [net for net in pairs if net not in ports]
    if missing:
        raise LayoutError(f"{name}: nets {missing} are not ports")
    inputs = [port for port in ports if port in pairs]
    fed = [net for net in pairs if net in diffusion]
    if fed:
        raise LayoutError(f"{name}: inputs {fed} also sit on a diffusion")
    outputs = [port for port in ports if port in diffusion and port not in (SUPPLY, GROUND)]
    if len(outputs) != 1:
        raise LayoutError(f"{name}: a logic gate has exactly one output port on the diffusions, "
                          f"not {outputs}")
    return pairs, inputs, outputs[0]


def _steps(device, at):
    """(from, to) ways through one finger of device, starting at net at (None: either way)."""
    ends = (device.d, device.s)
    if at is None:
        return sorted({ends, ends[::-1]})
    if at not in ends:
        return []
    return [(at, ends[1] if ends[0] == at else ends[0])]


def orders(pairs):
    """Every finger order with unbroken NMOS and PMOS diffusions, a mirror image once.

    An order is (input of each finger, NMOS net of each slot, PMOS net of
    each slot).
    """
    left = {net: n.size.fingers for net, (n, p) in pairs.items()}
    found = []

    def walk(sequence, n_nets, p_nets):
        if len(found) > ORDERS_MAX:
            return
        if not any(left.values()):
            order = (tuple(sequence), tuple(n_nets), tuple(p_nets))
            mirror = tuple(part[::-1] for part in order)
            if order <= mirror:
                found.append(order)
            return
        for net in sorted(left):
            if not left[net]:
                continue
            n_device, p_device = pairs[net]
            for n_from, n_to in _steps(n_device, n_nets[-1] if n_nets else None):
                for p_from, p_to in _steps(p_device, p_nets[-1] if p_nets else None):
                    left[net] -= 1
                    start = [] if n_nets else [(n_from, p_from)]
                    walk(sequence + [net],
                         n_nets + [n for n, _ in start] + [n_to],
                         p_nets + [p for _, p in start] + [p_to])
                    left[net] += 1

    walk([], [], [])
    if len(found) > ORDERS_MAX:
        raise LayoutError(f"more than {ORDERS_MAX} finger orders; the gate is too large for the row")
    return found


def _slots(order, output):
    """Slots of one order: an inner net seen once, between two fingers, stays bare."""
    sequence, n_nets, p_nets = order
    slots = []
    for k, (n_net, p_net) in enumerate(zip(n_nets, p_nets)):
        sides = []
        for net, nets, rail in ((n_net, n_nets, GROUND), (p_net, p_nets, SUPPLY)):
            inner = net not in (rail, output)
            alone = nets.count(net) == 1 and 0 < k < len(sequence)
            sides.append(None if inner and alone else net)
        slots.append(Slot(*sides))
    return slots


def _cost(order, output):
    """Extra finger groups of an input first, then contacts to join, less shared columns."""
    sequence = order[0]
    groups = 1 + sum(1 for a, b in zip(sequence, sequence[1:]) if a != b)
    slots = _slots(order, output)
    joined = 0
    for slot in slots:
        for net, rail in ((slot.nmos, GROUND), (slot.pmos, SUPPLY)):
            joined += net is not None and net != rail
        joined -= slot.nmos == slot.pmos == output
    return (groups - len(set(sequence)), joined, order)


def _logic(name, nmos, pmos, ports):
    """The narrowest routed layout over the finger orders and slot widenings."""
    pairs, inputs, output = _pairs(name, nmos, pmos, ports)
    candidates = sorted(orders(pairs), key=lambda order: _cost(order, output))[:ORDERS_TRIED]
    if not candidates:
        raise LayoutError(f"{name}: no finger order runs the NMOS and the PMOS as one diffusion each")
    n_size, p_size = nmos[0].size, pmos[0].size
    steps = round(WIDENING_MAX / WIDENING_STEP)
    for step in range(steps + 1):
        extra = round(step * WIDENING_STEP, 3)
        for order in candidates:
            slots = _slots(order, output)
            for slot in slots:
                slot.extra = 0.0 if slot.bare else extra
            layout_plan = Plan(slots, list(order[0]), n_size, p_size, inputs, output)
            if _too_narrow(layout_plan):
                continue
            router = Router(layout_plan, ROUTER_TRIES)
            if router.run():
                layout_plan.shapes = router.board.routed()
                layout_plan.pins = {net: box for net, (box, _) in router.pins.items()}
                return layout_plan
    raise LayoutError(f"{name}: no route found in {len(candidates)} finger orders with slots "
                      f"widened up to {WIDENING_MAX} um")


def _too_narrow(layout_plan):
    """Whether the pins cannot fit side by side: inputs at the pin clearance, the output beside."""
    count = len(layout_plan.inputs)
    needed = (count + 1) * PIN_WIDTH + (count - 1) * PIN_CLEARANCE + RULES.m2_space
    return positions(layout_plan)[2] < needed - EPSILON


# ------------------------------------------------------------------------------
# Logic-gate router
# ------------------------------------------------------------------------------

def _clash(first, second, space):
    """Whether two boxes break a spacing, or touch only at a corner."""
    a, b = first[1], second[1]
    across = min(a.x2, b.x2) - max(a.x1, b.x1)
    along = min(a.y2, b.y2) - max(a.y1, b.y1)
    if across > -EPSILON and along > -EPSILON:
        if across > EPSILON or along > EPSILON:
            return first[0] != second[0]
        return True
    dx, dy = max(0.0, -across), max(0.0, -along)
    return dx * dx + dy * dy < space * space - EPSILON


class Board:
    """Shapes by layer, each with the router step that placed it, checked as they are added."""

    def __init__(self, width):
        self.width = width
        self.layers = {layer: [] for layer in SPACING}
        self.added = []

    def fixed(self, layer, net, box):
        self.layers[layer].append((net, box, None))

    def blame(self, shapes):
        """None if the shapes fit, else the steps whose shapes they break (empty for the frame)."""
        for index, (layer, net, box) in enumerate(shapes):
            space = SPACING[layer]
            if box.x1 < space / 2 - EPSILON or box.x2 > self.width - space / 2 + EPSILON:
                return set()
            entry = (net, box)
            for other_net, other, step in self.layers[layer]:
                if _clash(entry, (other_net, other), space):
                    return set() if step is None else {step}
            if any(_clash(entry, (other_net, other), space)
                   for other_layer, other_net, other in shapes[:index] if other_layer == layer):
                return set()
        return None

    def push(self, shapes, step):
        for layer, net, box in shapes:
            self.layers[layer].append((net, box, step))
        self.added.append((step, list(shapes)))

    def pop(self):
        step, shapes = self.added.pop()
        for layer, net, box in reversed(shapes):
            self.layers[layer].remove((net, box, step))

    def routed(self):
        return [shape for _, shapes in self.added for shape in shapes]

    def owned(self, net, track, steps):
        """met1 of net centred on track, placed by the given steps."""
        return [box for step, shapes in self.added if step in steps
                for layer, owner, box in shapes
                if layer == MET1 and owner == net and abs(box.centre[1] - track.y) < EPSILON]


def _grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def mcon_pad(net, x, y):
    """An mcon on li1 with its met1 pad along the track."""
    return [(MCON, net, Box(x - CUT_HALF, y - CUT_HALF, x + CUT_HALF, y + CUT_HALF)),
            (MET1, net, Box(x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2))]


def riser(net, x, y1, y2):
    return (MET1, net, Box(x - TRACK / 2, min(y1, y2) - TRACK / 2, x + TRACK / 2, max(y1, y2) + TRACK / 2))


def trunk(net, track, xs):
    return (MET1, net, Box(min(xs) - PAD / 2, track.y - TRACK / 2, max(xs) + PAD / 2, track.y + TRACK / 2))


def pin_box(x, span):
    return Box(x - PIN_WIDTH / 2, span[0], x + PIN_WIDTH / 2, span[1])


def via_pin(net, track, x, span):
    """A via1 on a met1 pad at x along track, under a met2 pin over the y range span."""
    half = RULES.via1 / 2
    return [(MET1, net, Box(x - PAD / 2, track.y - TRACK / 2, x + PAD / 2, track.y + TRACK / 2)),
            (VIA1, net, Box(x - half, track.y - half, x + half, track.y + half)),
            (MET2, net, pin_box(x, span))]


class Router:
    """Places the contacts and wires of one logic-gate plan on a board.

    The steps are the diffusion nets, the output pin, each finger group's
    contact, the joins of split inputs and the input pins.  Each step offers
    its choices in order of preference, and a choice that breaks a spacing
    is skipped.
    """

    def __init__(self, layout_plan, tries):
        self.plan = layout_plan
        self.slot_x, self.gate_x, self.width = positions(layout_plan)
        self.length = layout_plan.nmos.l
        self.board = Board(self.width)
        self.pins = {}
        self.notes = {}
        self.tries = tries
        self.columns = {}
        self._fixed()

    # ------------------------------------------------------------------------------
    # Fixed shapes
    # ------------------------------------------------------------------------------

    def _fixed(self):
        layout_plan = self.plan
        for x, net in zip(self.gate_x, layout_plan.gates):
            self.board.fixed(POLY, net, Box(x, NDIFF_BOTTOM - RULES.poly_endcap,
                                            x + self.length, PDIFF_TOP + RULES.poly_endcap))
        strips = tap_strips(self.width)
        for k, slot in enumerate(layout_plan.slots):
            for side in ("nmos", "pmos"):
                net = getattr(slot, side)
                if net is not None:
                    column = contact_column(layout_plan, side, self.slot_x[k], net, strips)
                    self.columns[side, k] = column
                    self.board.fixed(LI1, net, column.li)
        for net, box in strips.items():
            self.board.fixed(LI1, net, box)
        self.board.fixed(MET1, GROUND, Box(0, 0, self.width, RAIL_WIDTH))
        self.board.fixed(MET1, SUPPLY, Box(0, ROW_HEIGHT - RAIL_WIDTH, self.width, ROW_HEIGHT))

    # ------------------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------------------

    def run(self):
        """Whether every step found a place, searched with conflict-directed backjumping.

        A step that runs out of choices returns the earlier steps that its
        choices clashed with, or that made its choices, and the search jumps
        back to the latest of them rather than to the step just before.
        """
        self.steps, self.depends = [], []
        self._add_steps()
        try:
            return self._search(0) is None
        except _Exhausted:
            return False

    def _add(self, make, depends=()):
        self.steps.append(make)
        self.depends.append(set(depends))
        return len(self.steps) - 1

    def _search(self, index):
        if index == len(self.steps):
            return None
        choices, shaped = self.steps[index]()
        blame = self.depends[index] | shaped
        for shapes, pins, notes in choices:
            self.tries -= 1
            if self.tries < 0:
                raise _Exhausted
            culprits = self._pin_blame(pins)
            if culprits is None:
                culprits = self.board.blame(shapes)
            if culprits is not None:
                blame |= culprits
                continue
            self.board.push(shapes, index)
            self.pins.update({net: (box, index) for net, box in pins.items()})
            self.notes.update(notes)
            failed = self._search(index + 1)
            if failed is None:
                return None
            self.board.pop()
            for key in pins:
                del self.pins[key]
            for key in notes:
                del self.notes[key]
            if index not in failed:
                return failed
            blame |= failed - {index}
        return blame

    def _pin_blame(self, pins):
        """None if the pins fit beside those placed, else the steps that placed the ones in the way.

        Inputs keep the pin clearance from each other; no pin column
        overlaps another in x.
        """
        inputs = set(self.plan.inputs)
        for net, box in pins.items():
            for other, (placed, step) in self.pins.items():
                gap = max(box.x1 - placed.x2, placed.x1 - box.x2)
                needed = PIN_CLEARANCE if net in inputs and other in inputs else 0.0
                if gap < needed - EPSILON:
                    return {step}
        return None

    def _add_steps(self):
        """The diffusion nets, the output pin, every finger group's contact, the joins, the input pins.

        Each step returns its choices and the earlier steps that shaped them.
        """
        net_steps = {}
        for net, terminals in self._terminals():
            net_steps[net] = self._add(lambda net=net, terminals=terminals:
                                       (self._net_choices(net, terminals), set()))
        output = self.plan.output
        self._add(lambda: self._output_choices(net_steps[output]), [net_steps[output]])

        first = {net: self.plan.gates.index(net) for net in self.plan.inputs}
        nets = sorted(self.plan.inputs, key=first.get)
        contacts = {}
        for net in nets:
            contacts[net] = [self._add(lambda net=net, index=index, group=group:
                                       (self._group_choices(net, index, group), set()))
                             for index, group in enumerate(self._groups(net))]
        for net in nets:
            if len(contacts[net]) > 1:
                joined = self._add(lambda net=net, count=len(contacts[net]):
                                   (self._join_choices(net, count), set()), contacts[net])
                contacts[net].append(joined)
        for net in nets:
            owners = set(contacts[net])
            self._add(lambda net=net, owners=owners: self._input_pin_choices(net, owners), owners)

    # ------------------------------------------------------------------------------
    # Diffusion nets
    # ------------------------------------------------------------------------------

    def _terminals(self):
        """(net, {slot: sides}) of every net to join, the output first, then the longest."""
        terminals = {}
        for k, slot in enumerate(self.plan.slots):
            for side in ("nmos", "pmos"):
                net = getattr(slot, side)
                if net is not None and net not in (GROUND, SUPPLY):
                    terminals.setdefault(net, {}).setdefault(k, []).append(side)
        spans = {net: max(found) - min(found) for net, found in terminals.items()}
        nets = sorted(terminals, key=lambda net: (net != self.plan.output, -spans[net], net))
        return [(net, terminals[net]) for net in nets]

    def _net_choices(self, net, terminals):
        shared = [k for k in sorted(terminals) if len(terminals[k]) == 2]
        choices = []
        for joined in product((True, False), repeat=len(shared)):
            through = [k for k, join in zip(shared, joined) if join]
            base = [self._through(net, k) for k in through]
            nodes = []
            for k in sorted(terminals):
                if k in through:
                    nodes.append((k, ("nmos", "pmos")))
                else:
                    nodes.extend((k, (side,)) for side in terminals[k])
            if len(nodes) == 1:
                choices.append(((0, 0.0), base))
                continue
            for track in TRACKS:
                shapes, rise = list(base), 0.0
                for k, sides in nodes:
                    branch, height = self._branch(net, k, sides, track)
                    shapes += branch
                    rise += height
                shapes.append(trunk(net, track, [self.slot_x[k] for k, _ in nodes]))
                choices.append(((rise > 0, rise, PREFERENCE.index(track.name)), shapes))
        choices.sort(key=lambda choice: choice[0])
        return [(shapes, {}, {}) for _, shapes in choices]

    def _through(self, net, k):
        """li1 over both columns of slot k and across the contact row between them."""
        low, high = self.columns["nmos", k].li, self.columns["pmos", k].li
        x = self.slot_x[k]
        return (LI1, net, Box(x - CUT_HALF, low.y1, x + CUT_HALF, high.y2))

    def _branch(self, net, k, sides, track):
        """Shapes from the column of net at slot k to track, and the height of any riser."""
        x = self.slot_x[k]
        if track.side in sides:
            return mcon_pad(net, x, track.y), 0.0
        if track.side == "gate":
            near = min((NEAR[side] for side in sides), key=lambda near: abs(near.y - track.y))
        else:
            near = NEAR[sides[0]]
        return mcon_pad(net, x, near.y) + [riser(net, x, near.y, track.y)], abs(track.y - near.y)

    # ------------------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------------------

    def _groups(self, net):
        """Runs of consecutive fingers of one input, as finger index lists."""
        groups, run = [], []
        for index, gate in enumerate(self.plan.gates):
            if gate == net:
                run.append(index)
            elif run:
                groups.append(run)
                run = []
        if run:
            groups.append(run)
        return groups

    def _licon_places(self, group):
        """Licon x on a finger group, nearest its middle first."""
        length = self.length
        left, right = self.gate_x[group[0]], self.gate_x[group[-1]] + length
        places = {round(self.gate_x[index] + length / 2, 3) for index in group}
        places |= {self.slot_x[index] for index in group[1:]}
        low = (self.gate_x[group[0] - 1] + length + RULES.poly_space if group[0] > 0
               else RULES.poly_space / 2)
        high = (self.gate_x[group[-1] + 1] - RULES.poly_space if group[-1] + 1 < len(self.gate_x)
                else self.width - RULES.poly_space / 2)
        x = _grid(left + length / 2 - LICON_STEP)
        while x - POLY_SIDE >= low - EPSILON:
            places.add(x)
            x = _grid(x - LICON_STEP)
        x = _grid(right - length / 2 + LICON_STEP)
        while x + POLY_SIDE <= high + EPSILON:
            places.add(x)
            x = _grid(x + LICON_STEP)
        middle = (left + right) / 2
        return sorted(places, key=lambda x: (abs(x - middle), x))[:LICON_CHOICES]

    def _group_choices(self, net, index, group):
        span = (self.gate_x[group[0]], self.gate_x[group[-1]] + self.length)
        y = GATE_ROW_Y
        choices = []
        for licon in self._licon_places(group):
            bar = Box(min(span[0], licon - POLY_SIDE), y - POLY_END,
                      max(span[1], licon + POLY_SIDE), y + POLY_END)
            for shift in MCON_SHIFTS:
                contact = _grid(licon + shift)
                shapes = [(POLY, net, bar),
                          (LICON, net, Box(licon - CUT_HALF, y - CUT_HALF, licon + CUT_HALF, y + CUT_HALF)),
                          (LI1, net, Box(min(licon, contact) - LI_PAD, y - CUT_HALF,
                                         max(licon, contact) + LI_PAD, y + CUT_HALF))]
                shapes += mcon_pad(net, contact, y)
                choices.append((shapes, {}, {(net, index): contact}))
        return choices

    def _join_choices(self, net, count):
        xs = [self.notes[net, index] for index in range(count)]
        choices = []
        for track in TRACKS:
            shapes = [trunk(net, track, xs)]
            if track is not GATE_TRACK:
                shapes += [riser(net, x, GATE_TRACK.y, track.y) for x in xs]
            choices.append((abs(track.y - GATE_TRACK.y), shapes))
        choices.sort(key=lambda choice: choice[0])
        return [(shapes, {}, {}) for _, shapes in choices]

    def _input_pin_choices(self, net, owners):
        anchors = self.board.owned(net, GATE_TRACK, owners)
        return self._pin_choices(net, GATE_TRACK, anchors, INPUT_PIN_SPAN)

    def _pin_choices(self, net, track, anchors, span, pads=None):
        """Vias along track from each anchor, with their pins, and the steps that set the places.

        The places are the anchor's middle, the cell's edges and every place
        just clear of a pin or of met1 along the track, nearest the anchor
        first.  pads, if given, holds shapes that each anchor needs first.
        """
        edge = RULES.m2_space / 2 + PIN_WIDTH / 2
        places, shaped = {edge, self.width - edge}, set()
        for placed, step in self.pins.values():
            shaped.add(step)
            for gap in (0.0, PIN_CLEARANCE):
                places |= {placed.x2 + gap + PIN_WIDTH / 2, placed.x1 - gap - PIN_WIDTH / 2}
        band = TRACK / 2 + RULES.m1_space
        for owner, box, step in self.board.layers[MET1]:
            if owner != net and box.y2 > track.y - band and box.y1 < track.y + band:
                places |= {box.x2 + RULES.m1_space + PAD / 2, box.x1 - RULES.m1_space - PAD / 2}
                if step is not None:
                    shaped.add(step)
        choices = []
        for number, anchor in enumerate(anchors):
            middle = _grid(anchor.centre[0])
            for x in sorted({_grid(x) for x in places} | {middle}, key=lambda x: (abs(x - middle), x)):
                if not edge - EPSILON <= x <= self.width - edge + EPSILON:
                    continue
                reach = Box(min(anchor.x1, x - PAD / 2), track.y - TRACK / 2,
                            max(anchor.x2, x + PAD / 2), track.y + TRACK / 2)
                shapes = list(pads[number] if pads else []) + [(MET1, net, reach)] + via_pin(net, track, x, span)
                choices.append((shapes, {net: pin_box(x, span)}, {}))
        return choices, shaped

    # ------------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------------

    def _output_choices(self, owner):
        """The output via on its own track, from the net's met1 there or from a new pad on a column."""
        net = self.plan.output
        track = OUTPUT_TRACK
        anchors = self.board.owned(net, track, {owner})
        choices, shaped = self._pin_choices(net, track, anchors, OUTPUT_PIN_SPAN)
        pads = [mcon_pad(net, self.slot_x[k], track.y) for k, slot in enumerate(self.plan.slots)
                if slot.pmos == net]
        more, also = self._pin_choices(net, track, [pad[1][2] for pad in pads], OUTPUT_PIN_SPAN, pads)
        return choices + more, shaped | also


class _Exhausted(Exception):
    pass


# ------------------------------------------------------------------------------
# Logic-gate contacts
# ------------------------------------------------------------------------------

@dataclass
class Column:
    cuts: list            # licon boxes
    li: Box


def contact_column(layout_plan, side, x, net, strips):
    """Licons of one slot's diffusion and their li1, which reaches every track of its side.

    A rail column runs on to its tap's li1, taken from strips {net: li1 box}.
    """
    if side == "nmos":
        bottom, top = NDIFF_BOTTOM, NDIFF_BOTTOM + layout_plan.nmos.w
    else:
        bottom, top = PDIFF_TOP - layout_plan.pmos.w, PDIFF_TOP
    tracks = [track.y for track in TRACKS if track.side == side]
    region = Box(bottom + RULES.diff_licon_enc_end, x - CUT_HALF, top - RULES.diff_licon_enc_end, x + CUT_HALF)
    cuts = [Box(cut.y1, cut.x1, cut.y2, cut.x2) for cut in cut_row(region)]
    low = min(cuts[0].y1 - LI_END, min(tracks) - CUT_HALF)
    high = max(cuts[-1].y2 + LI_END, max(tracks) + CUT_HALF)
    if net == GROUND and side == "nmos":
        low = strips[GROUND].y1
    if net == SUPPLY and side == "pmos":
        high = strips[SUPPLY].y2
    return Column(cuts, Box(x - CUT_HALF, low, x + CUT_HALF, high))


def tap_boxes(width):
    """(net, kind, diffusion box) of the substrate tap and the well tap."""
    return ((GROUND, "p", Box(SIDE_INSET, TAP_INSET, width - SIDE_INSET, TAP_INSET + TAP_HEIGHT)),
            (SUPPLY, "n", Box(SIDE_INSET, ROW_HEIGHT - TAP_TOP, width - SIDE_INSET,
                              ROW_HEIGHT - TAP_TOP + TAP_HEIGHT)))


def tap_strips(width):
    """{net: li1 box} of both taps, as the frame draws them."""
    return {net: tap_contacts(box)[0] for net, _, box in tap_boxes(width)}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def positions(layout_plan):
    """Centre x of every slot, left x of every finger, and the cell width."""
    length = layout_plan.nmos.l
    slot_x, gate_x, x = [], [], SIDE_INSET
    for k, slot in enumerate(layout_plan.slots):
        width = (INNER_GAP if slot.bare else SLOT) + slot.extra
        slot_x.append(round(x + width / 2, 3))
        x = round(x + width, 3)
        if k < len(layout_plan.gates):
            gate_x.append(x)
            x = round(x + length, 3)
    return slot_x, gate_x, round(x + SIDE_INSET, 3)


def _frame(canvas, width):
    """Taps and rails, implant bands, n-well, the contact row's NPC and the boundary."""
    for net, kind, box in tap_boxes(width):
        _, cuts = tap(canvas, kind, box)
        for cut in cuts:
            canvas.box(MCON, cut)
    for net, y in ((GROUND, 0.0), (SUPPLY, ROW_HEIGHT - RAIL_WIDTH)):
        rail = canvas.box(MET1, Box(0, y, width, y + RAIL_WIDTH))
        canvas.port(MET1, net, rail)

    bands = ((PSDM, 0.0, TAP_SPLIT), (NSDM, TAP_SPLIT, PSDM_BOTTOM),
             (PSDM, PSDM_BOTTOM, ROW_HEIGHT - TAP_SPLIT), (NSDM, ROW_HEIGHT - TAP_SPLIT, ROW_HEIGHT))
    for layer, bottom, top in bands:
        canvas.box(layer, Box(0, bottom, width, top))
    canvas.box(NWELL, Box(-WELL_OVERHANG, NWELL_BOTTOM, width + WELL_OVERHANG, ROW_HEIGHT))
    canvas.box(NPC, Box(0, GATE_ROW_Y - NPC_HALF, width, GATE_ROW_Y + NPC_HALF))
    canvas.box(BOUNDARY, Box(0, 0, width, ROW_HEIGHT))


def _diffusions(canvas, layout_plan, slot_x, width):
    """Both diffusions and a contact column in every contacted slot.

    Returns {(side, slot index): met1 strip}.  The columns are drawn by the
    devices' contact strip through a canvas that swaps x and y.
    """
    rows = {"nmos": Box(SIDE_INSET, NDIFF_BOTTOM, width - SIDE_INSET, NDIFF_BOTTOM + layout_plan.nmos.w),
            "pmos": Box(SIDE_INSET, PDIFF_TOP - layout_plan.pmos.w, width - SIDE_INSET, PDIFF_TOP)}
    swapped = canvas.moved(kdb.DTrans(kdb.DTrans.M45))
    half = RULES.licon / 2
    strips = {}
    for side, row in rows.items():
        canvas.box(DIFF, row)
        for k, slot in enumerate(layout_plan.slots):
            if getattr(slot, side) is None:
                continue
            x = slot_x[k]
            region = Box(row.y1 + RULES.diff_licon_enc_end, x - half,
                         row.y2 - RULES.diff_licon_enc_end, x + half)
            strip = contact_strip(swapped, region)
            strips[side, k] = Box(strip.y1, strip.x1, strip.y2, strip.x2)
    return strips


def _fingers(canvas, gate_x, length):
    for x in gate_x:
        canvas.box(POLY, Box(x, NDIFF_BOTTOM - RULES.poly_endcap, x + length, PDIFF_TOP + RULES.poly_endcap))


def _gate_contacts(canvas, xs):
    """A poly bar along the contact row over xs, with a licon at each x and li1 along them."""
    half = RULES.licon / 2
    y = GATE_ROW_Y
    canvas.box(POLY, Box(xs[0] - half - RULES.poly_licon_enc_end, y - half - RULES.poly_licon_enc,
                         xs[-1] + half + RULES.poly_licon_enc_end, y + half + RULES.poly_licon_enc))
    for x in xs:
        canvas.box(LICON, Box(x - half, y - half, x + half, y + half))
    return canvas.box(LI1, Box(xs[0] - half - RULES.li_licon_enc_end, y - half,
                               xs[-1] + half + RULES.li_licon_enc_end, y + half))


def _pin(canvas, name, x, y):
    """A met2 pin of PIN_WIDTH by PIN_HEIGHT centred on a via1 at (x, y)."""
    canvas.via1(x, y)
    box = Box(x - PIN_WIDTH / 2, y - PIN_HEIGHT / 2, x + PIN_WIDTH / 2, y + PIN_HEIGHT / 2)
    canvas.box(MET2, box)
    canvas.port(MET2, name, box)
    return box


def _route_inverter(canvas, layout_plan, slot_x, strips):
    """Sources to the rails, drains up the slots and along the contact row, and both pins."""
    slots = layout_plan.slots
    drains = [k for k, slot in enumerate(slots) if slot.nmos == layout_plan.output]
    for (side, k), strip in strips.items():
        if side == "nmos" and slots[k].nmos == GROUND:
            canvas.box(MET1, Box(strip.x1, 0, strip.x2, strip.y2))
        elif side == "pmos" and slots[k].pmos == SUPPLY:
            canvas.box(MET1, Box(strip.x1, strip.y1, strip.x2, ROW_HEIGHT))
    for k in drains:
        low, high = strips["nmos", k], strips["pmos", k]
        canvas.box(MET1, Box(low.x1, low.y1, low.x2, max(high.y2, OUTPUT_PIN_Y)))
    if len(drains) > 1:
        canvas.box(MET1, Box(slot_x[drains[0]] - STRIP / 2, GATE_ROW_Y - STRIP / 2,
                             slot_x[drains[-1]] + STRIP / 2, GATE_ROW_Y + STRIP / 2))

    # input on the first slot, whose source columns leave the contact row free
    contacted = [slot_x[k] for k, slot in enumerate(slots) if not slot.bare]
    _gate_contacts(canvas, contacted)
    x = slot_x[0]
    half = RULES.mcon / 2
    canvas.box(MCON, Box(x - half, GATE_ROW_Y - half, x + half, GATE_ROW_Y + half))
    pins = {layout_plan.inputs[0]: _pin(canvas, layout_plan.inputs[0], x, GATE_ROW_Y)}
    pins[layout_plan.output] = _pin(canvas, layout_plan.output, slot_x[drains[0]], OUTPUT_PIN_Y)
    return pins


def _pin_metal(layout, cell):
    """The merged met2 and met3 of a cell, which its pins must keep clear of."""
    metal = kdb.Region()
    for layer in (MET2, MET3):
        index = layout.find_layer(*layer)
        if index is not None:
            metal.insert(kdb.Region(cell.begin_shapes_rec(index)))
    metal.merge()
    return metal


def pin_faults(layout, cell, pins, clearance=PIN_CLEARANCE):
    """What breaks the pins' promise: size, or other met2 or met3 within clearance."""
    faults = []
    dbu = layout.dbu
    metal = _pin_metal(layout, cell)
    for name, box in pins.items():
        if min(box.width, box.height) < PIN_WIDTH - 1e-9 or max(box.width, box.height) < PIN_HEIGHT - 1e-9:
            faults.append(f"pin {name} is {box.width} x {box.height} um")
        pin = kdb.Region(kdb.Box(round(box.x1 / dbu), round(box.y1 / dbu),
                                 round(box.x2 / dbu), round(box.y2 / dbu)))
        own = metal.interacting(pin)
        if own.is_empty():
            faults.append(f"pin {name} has no met2")
        elif not (own ^ pin).is_empty():
            faults.append(f"pin {name} touches other metal")
        others = metal.not_interacting(pin)
        if not pin.separation_check(others, round(clearance / dbu)).is_empty():
            faults.append(f"pin {name} has metal within {clearance} um")
    return faults


def column_faults(layout, cell, inputs, outputs, spacing=RULES.m2_space, height=ROW_HEIGHT):
    """What breaks the columns' promise: other met2 or met3 in a pin's column, or columns side by side.

    An input's column runs from its pin down to y = 0 and an output's from
    its pin up to height, both widened by spacing on either side.  No two
    input columns, and no input and output column, may overlap in x.
    """
    faults = []
    dbu = layout.dbu
    metal = _pin_metal(layout, cell)

    def region(box):
        return kdb.Region(kdb.Box(round(box.x1 / dbu), round(box.y1 / dbu),
                                  round(box.x2 / dbu), round(box.y2 / dbu)))

    columns = [(name, box, Box(box.x1 - spacing, 0, box.x2 + spacing, box.y2)) for name, box in inputs.items()]
    columns += [(name, box, Box(box.x1 - spacing, box.y1, box.x2 + spacing, height))
                for name, box in outputs.items()]
    for name, box, column in columns:
        others = metal.not_interacting(region(box))
        if not (others & region(column)).is_empty():
            faults.append(f"the column of pin {name} holds other metal")

    names = list(inputs) + list(outputs)
    boxes = {**inputs, **outputs}
    for first in range(len(names)):
        for second in range(first + 1, len(names)):
            a, b = boxes[names[first]], boxes[names[second]]
            if names[first] in outputs and names[second] in outputs:
                continue
            if min(a.x2, b.x2) - max(a.x1, b.x1) > 1e-9:
                faults.append(f"the columns of pins {names[first]} and {names[second]} overlap in x")
    return faults


def _draw_logic(canvas, layout_plan, slot_x, gate_x, width):
    """Diffusions, li1 contact columns, fingers and the routed shapes; returns the pins."""
    canvas.box(DIFF, Box(SIDE_INSET, NDIFF_BOTTOM, width - SIDE_INSET, NDIFF_BOTTOM + layout_plan.nmos.w))
    canvas.box(DIFF, Box(SIDE_INSET, PDIFF_TOP - layout_plan.pmos.w, width - SIDE_INSET, PDIFF_TOP))
    strips = tap_strips(width)
    for k, slot in enumerate(layout_plan.slots):
        for side in ("nmos", "pmos"):
            net = getattr(slot, side)
            if net is None:
                continue
            column = contact_column(layout_plan, side, slot_x[k], net, strips)
            for cut in column.cuts:
                canvas.box(LICON, cut)
            canvas.box(LI1, column.li)
    _fingers(canvas, gate_x, layout_plan.nmos.l)
    for layer, _, box in layout_plan.shapes:
        canvas.box(layer, box)
    for net, box in layout_plan.pins.items():
        canvas.port(MET2, net, box)
    return dict(layout_plan.pins)


def draw(description, layout):
    layout_plan = plan(description)
    slot_x, gate_x, width = positions(layout_plan)

    top = layout.create_cell(description.name)
    canvas = Canvas(layout, top)
    _frame(canvas, width)
    if layout_plan.shapes is None:
        strips = _diffusions(canvas, layout_plan, slot_x, width)
        _fingers(canvas, gate_x, layout_plan.nmos.l)
        pins = _route_inverter(canvas, layout_plan, slot_x, strips)
    else:
        pins = _draw_logic(canvas, layout_plan, slot_x, gate_x, width)

    unpinned = [port for port in description.ports if port not in pins and port not in (SUPPLY, GROUND)]
    if unpinned:
        raise LayoutError(f"{description.name}: ports {unpinned} reach no device")
    inputs = {net: pins[net] for net in layout_plan.inputs}
    faults = pin_faults(layout, top, pins)
    faults += column_faults(layout, top, inputs, {layout_plan.output: pins[layout_plan.output]})
    if faults:
        raise LayoutError(f"{description.name}: {'; '.join(faults)}")
    return top
