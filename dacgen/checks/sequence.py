# ------------------------------------------------------------------------------
# sequence.py  switching order read back from the array layout
# ------------------------------------------------------------------------------
"""Run as python3 -m dacgen.checks.sequence GDS [--top CELL] [--sequence FILE].

Every output of the decoder is followed over li1, metal and their cuts
alone, never through a contact to poly or diffusion, so a net ends at a gate
or a drain.  Each output must reach the D pin of exactly one switch cell,
and the NS pin of that cell must reach exactly one NS pin of a site.  Row
and column of a site are ranked from the centres of the placed sites, row 0
at the top.  The order read back must be the one of the sequence file, and
it must meet the gradient criterion of the sequence search again, on the
drawn site centres.
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..sequence import BOUND, TERMS, SequenceError, Site, gradient_errors, ratios, read, scaled
from ..layout.tech import LABEL, LI1, MCON, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3
from .gds import CheckError, Drawing, command

VIA4        = (71, 44)
MET5        = (72, 20)
METALS      = (LI1, MET1, MET2, MET3, MET4, MET5)
CUTS        = {MCON: (LI1, MET1), VIA1: (MET1, MET2), VIA2: (MET2, MET3), VIA3: (MET3, MET4),
               VIA4: (MET4, MET5)}
OPTIONAL    = (LI1, MCON, VIA4, MET5)
LAYER_NAMES = {LI1: "li1", MCON: "mcon", MET1: "met1", VIA1: "via", MET2: "met2", VIA2: "via2",
               MET3: "met3", VIA3: "via3", MET4: "met4", VIA4: "via4", MET5: "met5"}

DECODER     = "dac_decoder"
SITE        = "dac_site"
LOW_SITE    = "dac_lowsite"
SWITCHES    = ("dac_switch", "dac_switch_unary", "dac_switch_bin2", "dac_switch_bin1")
LOW_OUTPUTS = {"U1": "NS_U0", "U2": "NS_U1", "U3": "NS_U2", "B1": "NS_B1", "B0": "NS_B0"}
SEQUENCE    = Path(__file__).resolve().parent.parent / "sequence.txt"
NAMED       = 5         # differences named in one fault


# ------------------------------------------------------------------------------
# Placed cells and their pins
# ------------------------------------------------------------------------------

@dataclass
class Placed:
    master: str
    trans: kdb.ICplxTrans
    box: kdb.Box
    pins: dict = field(default_factory=dict)    # label -> set of net ids

    @property
    def key(self):
        return (self.master, self.trans.to_s())

    def centre(self):
        return ((self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2)


def where(drawing, point):
    dbu = drawing.layout.dbu
    return f"({point[0] * dbu:.3f}, {point[1] * dbu:.3f}) um"


def placements(drawing, masters):
    """Every instance of the named cells at any depth under the top cell."""
    layout = drawing.layout
    targets = [layout.cell(name).cell_index() for name in masters if layout.has_cell(name)]
    found = {}
    if not targets:
        return found
    iterator = kdb.RecursiveInstanceIterator(layout, drawing.top)
    iterator.targets = targets
    for item in iterator.each():
        cell = item.inst_cell()
        trans = item.trans() * item.inst_trans()
        placed = Placed(cell.name, trans, cell.bbox().transformed(trans))
        found[placed.key] = placed
    return found


def attach_pins(drawing, nets, placed, names):
    """Each label of names drawn in the placed cells themselves, as the nets under it."""
    layout = drawing.layout
    masters = {item.master for item in placed.values()}
    for metal, label_layer in LABEL.items():
        index = layout.find_layer(*label_layer)
        if index is None:
            continue
        iterator = drawing.top.begin_shapes_rec(index)
        iterator.shape_flags = kdb.Shapes.STexts
        while not iterator.at_end():
            cell = iterator.cell()
            text = iterator.shape().text
            if cell.name in masters and text.string in names:
                trans = iterator.trans()
                item = placed.get((cell.name, trans.to_s()))
                if item is not None:
                    point = trans * kdb.Point(text.x, text.y)
                    net = nets.at(metal, point, f"the {text.string} label of {cell.name}")
                    item.pins.setdefault(text.string, set()).add(net)
            iterator.next()


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

class Nets:
    """Flat connectivity of li1, metal and their cuts, by the netlist extractor of klayout."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.regions = {}
        self.extractor = kdb.LayoutToNetlist(drawing.top.name, drawing.layout.dbu)
        for layer in METALS + tuple(CUTS):
            region = drawing.region(layer, required=layer not in OPTIONAL)
            self.regions[layer] = region
            self.extractor.register(region, LAYER_NAMES[layer])
            self.extractor.connect(region)
        for cut, (below, above) in CUTS.items():
            self.extractor.connect(self.regions[cut], self.regions[below])
            self.extractor.connect(self.regions[cut], self.regions[above])
        self.extractor.extract_netlist()
        self.count = sum(1 for _ in self.extractor.netlist().top_circuit().each_net())

    def at(self, metal, point, what):
        # Look the metal up first, because probe_net also answers from a cut that touches the point.
        spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        bare = self.regions[metal].interacting(spot).is_empty()
        net = None if bare else self.extractor.probe_net(self.regions[metal], point)
        if net is None:
            raise CheckError(f"{what} at {where(self.drawing, (point.x, point.y))} "
                             f"has no {LAYER_NAMES[metal]} under it")
        return net.cluster_id


# ------------------------------------------------------------------------------
# Sites
# ------------------------------------------------------------------------------

def grid(centres):
    """(row, column) of each centre by rank, row 0 at the greatest y; None off a full grid."""
    xs = sorted({x for x, _ in centres})
    ys = sorted({y for _, y in centres}, reverse=True)
    places = [(ys.index(y), xs.index(x)) for x, y in centres]
    if len(xs) * len(ys) != len(centres) or len(set(places)) != len(places):
        return None
    return places


def site_grid(drawing, nets):
    """MSB sites as sequence.Site row by row, the low-order site, and {net: [site pin]}."""
    placed = placements(drawing, (SITE, LOW_SITE))
    attach_pins(drawing, nets, placed, {"NS"} | set(LOW_OUTPUTS.values()))
    items = list(placed.values())
    lows = [item for item in items if item.master == LOW_SITE]
    if len(lows) != 1:
        raise CheckError(f"{drawing.top.name} places {len(lows)} {LOW_SITE}, not one")
    centres = [item.centre() for item in items]
    places = grid(centres)
    if places is None:
        columns, rows = len({x for x, _ in centres}), len({y for _, y in centres})
        raise CheckError(f"the {len(items)} sites do not fill a grid: {rows} distinct y and {columns} distinct x")
    try:
        xs = scaled([x for x, _ in centres])
        ys = scaled([y for _, y in centres])
    except SequenceError as error:
        raise CheckError(f"{len(items)} sites: {error}") from None

    msb, low, pins = [], None, {}
    for item, (row, column), x, y in zip(items, places, xs, ys):
        if item.master == LOW_SITE:
            low = Site(row, column, "", x, y)
            names = {name: name for name in LOW_OUTPUTS.values()}
        else:
            msb.append(Site(row, column, site_pin(row, column), x, y))
            names = {"NS": site_pin(row, column)}
        for label, name in names.items():
            if label not in item.pins:
                raise CheckError(f"the {item.master} at {where(drawing, item.centre())} has no {label} pin")
            for net in item.pins[label]:
                pins.setdefault(net, []).append(name)
    msb.sort(key=lambda site: (site.row, site.column))
    return msb, low, pins


def site_pin(row, column):
    return f"NS_{row}_{column}"


# ------------------------------------------------------------------------------
# Switch cells and decoder outputs
# ------------------------------------------------------------------------------

def switch_cells(drawing, nets):
    placed = placements(drawing, SWITCHES)
    if not placed:
        raise CheckError(f"{drawing.top.name} places no switch cell ({', '.join(SWITCHES)})")
    attach_pins(drawing, nets, placed, {"D", "NS"})
    for item in placed.values():
        for label in ("D", "NS"):
            if label not in item.pins:
                raise CheckError(f"the {item.master} at {where(drawing, item.centre())} has no {label} pin")
    return list(placed.values())


def decoder_outputs(drawing, nets, names):
    """{output: net} of the one placed decoder."""
    placed = placements(drawing, (DECODER,))
    if len(placed) != 1:
        raise CheckError(f"{drawing.top.name} places {len(placed)} {DECODER}, not one")
    attach_pins(drawing, nets, placed, set(names))
    found = next(iter(placed.values())).pins
    outputs = {}
    for name in names:
        if name not in found:
            raise CheckError(f"{DECODER} has no output pin {name}")
        if len(found[name]) != 1:
            raise CheckError(f"the labels of {DECODER} output {name} lie on {len(found[name])} nets")
        outputs[name] = next(iter(found[name]))
    return outputs


def output_names(msb):
    return [f"T{line}" for line in range(1, len(msb) + 1)] + list(LOW_OUTPUTS)


# ------------------------------------------------------------------------------
# Tracing
# ------------------------------------------------------------------------------

def site_of(drawing, switch, pins):
    """The one site pin that the NS of a switch cell reaches."""
    reached = sorted({name for net in switch.pins["NS"] for name in pins.get(net, [])})
    cell = f"the NS of the {switch.master} at {where(drawing, switch.centre())}"
    if not reached:
        raise CheckError(f"{cell} reaches no site NS pin")
    if len(reached) > 1:
        raise CheckError(f"{cell} reaches {len(reached)} site NS pins: {', '.join(reached)}")
    return reached[0]


def trace(drawing, outputs, switches, pins):
    """{output: site pin} through exactly one switch cell for each output."""
    by_d = {}
    for switch in switches:
        for net in switch.pins["D"]:
            by_d.setdefault(net, []).append(switch)
    found, cells, taken = {}, {}, {}
    for name, net in outputs.items():
        if net in pins:
            raise CheckError(f"decoder output {name} reaches site pin {', '.join(pins[net])} "
                             "without a switch cell between")
        reached = by_d.get(net, [])
        if not reached:
            raise CheckError(f"decoder output {name} reaches no D pin of a switch cell")
        if len(reached) > 1:
            spots = ", ".join(f"{switch.master} at {where(drawing, switch.centre())}" for switch in reached)
            raise CheckError(f"decoder output {name} reaches the D pins of {len(reached)} switch cells: {spots}")
        switch = reached[0]
        if switch.key in cells:
            raise CheckError(f"decoder outputs {cells[switch.key]} and {name} reach the same switch cell")
        cells[switch.key] = name
        pin = site_of(drawing, switch, pins)
        if pin in taken:
            raise CheckError(f"decoder outputs {taken[pin]} and {name} both reach site pin {pin}")
        taken[pin] = name
        found[name] = pin
    return found


# ------------------------------------------------------------------------------
# Order and criterion
# ------------------------------------------------------------------------------

def expected(msb, order):
    """{output: site pin} that a sequence order asks for."""
    wanted = {f"T{line}": msb[index].pin for line, index in enumerate(order, start=1)}
    wanted.update(LOW_OUTPUTS)
    return wanted


def differences(wanted, found):
    """(output, wanted pin, found pin) wherever the two differ, in the order of wanted."""
    return [(name, pin, found.get(name)) for name, pin in wanted.items() if found.get(name) != pin]


def compare(wanted, found, source):
    missed = differences(wanted, found)
    if missed:
        named = "; ".join(f"{name} reaches {got or 'nothing'}, not {pin}" for name, pin, got in missed[:NAMED])
        more = f"; and {len(missed) - NAMED} more" if len(missed) > NAMED else ""
        raise CheckError(f"the order read back differs from {source} in {len(missed)} outputs: {named}{more}")


def gradient(msb, order):
    """{term: worst INL over the largest site deviation} of an order."""
    try:
        values = ratios(order, gradient_errors(msb))
    except SequenceError as error:
        raise CheckError(str(error)) from None
    return dict(zip(TERMS, (float(value) for value in values)))


def worst(by_term):
    """The term of the greatest ratio, and its ratio."""
    if not by_term:
        raise CheckError("no gradient term to judge")
    for name, ratio in by_term.items():
        if ratio != ratio:
            raise CheckError(f"the ratio of term {name} is not a number")
    name = max(by_term, key=by_term.get)
    return name, by_term[name]


def criterion(by_term, bound=BOUND):
    """The worst term and ratio; a ratio above bound fails."""
    name, ratio = worst(by_term)
    if ratio > bound:
        raise CheckError(f"term {name} leaves INL at {ratio:.4f} times the largest site deviation, "
                         f"above {bound}")
    return name, ratio


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def table(msb, low, order):
    """The thermometer line at every site, row 0 at the top."""
    line_at = {(msb[index].row, msb[index].column): f"T{line}" for line, index in enumerate(order, start=1)}
    line_at[(low.row, low.column)] = "low"
    rows = max(row for row, _ in line_at) + 1
    columns = max(column for _, column in line_at) + 1
    yield "order read back, thermometer line at each site:"
    yield "       " + "".join(f"{f'c{column}':>5}" for column in range(columns))
    for row in range(rows):
        yield f"  r{row}   " + "".join(f"{line_at.get((row, column), '-'):>5}" for column in range(columns))


def check(path, top="dac_array", sequence=SEQUENCE):
    """Lines of what was found, as they are found; raises CheckError at the first fault."""
    drawing = Drawing(path, top)
    nets = Nets(drawing)
    msb, low, pins = site_grid(drawing, nets)
    switches = switch_cells(drawing, nets)
    yield f"nets: {nets.count} on li1, metal and their cuts"
    yield (f"sites: {len(msb)} MSB and the low-order site at row {low.row}, column {low.column}, "
           f"{len(switches)} switch cells")

    outputs = decoder_outputs(drawing, nets, output_names(msb))
    found = trace(drawing, outputs, switches, pins)
    yield f"decoder outputs: {len(found)}, each through one switch cell to one site NS pin"

    by_pin = {site.pin: index for index, site in enumerate(msb)}
    lines = [name for name in found if name not in LOW_OUTPUTS]
    order = [by_pin.get(found[name]) for name in lines]
    if None not in order:
        yield from table(msb, low, order)
    yield "low-order outputs: " + ", ".join(f"{name} {found[name]}" for name in LOW_OUTPUTS)

    try:
        wanted = expected(msb, read(sequence, msb))
    except SequenceError as error:
        raise CheckError(str(error)) from None
    compare(wanted, found, sequence)
    yield f"order read back: as {sequence} gives it"

    by_term = gradient(msb, order)
    yield f"gradient terms, worst INL over the largest site deviation, bound {BOUND}:"
    for name, ratio in by_term.items():
        yield f"  {name:14} {ratio:6.3f}"
    name, ratio = criterion(by_term)
    yield f"worst term: {name} at {ratio:.3f}"


def main(argv=None):
    return command("sequence", check, argv, top="dac_array", options={"sequence": SEQUENCE})


if __name__ == "__main__":
    sys.exit(main())
