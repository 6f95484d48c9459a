# ------------------------------------------------------------------------------
# irdrop.py  ground IR drop across the MSB matrix
# ------------------------------------------------------------------------------
"""Run as python3 -m dacgen.measure.irdrop --sizes FILE [--gds FILE].

The network is read from the drawn dac_array, by default dac_array.gds next
to the sizes.  The VSS net of dac_matrix is followed from its VSS label
through metal, vias, li1 and contacts, as the VSS check follows it, and its
met1, met2 and met3 with the via1 and via2 cuts between them make up the
network.  Every metal shape is cut into boxes.  A box conducts along its
longer side between the points that attach to it: cuts, unit sources and
the edges it shares with other boxes.  The rails and straps are hundreds of
um long and at most 1 um wide, so the spread of current across a box is
not modelled.

Every live unit sinks one LSB at the centre of the mcons on its source row.
Spreading that current along the row instead moves a source by less than
1 uV.  The licon and mcon cuts of a source row are alike in every unit, so
their drop is printed on a line of its own and not added to the mesh.  The
li1 strip of each tap column also joins the rails, but at some 180 times
the resistance of the met2 strap over it, and is left out, as is the
substrate.

The met3 side of each via3 cut where a VSS trunk of the switch rows lands
on the matrix is held at 0 V.  The cuts' own drop is printed apart, since
it moves every source by nearly the same amount.

Any fault in the inputs, a source that reaches no landing, or a failed
solve stops it with a message and a non-zero exit, and no figure is
printed.  A figure above BUDGET_MV also gives a non-zero exit.
"""

import argparse
import json
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

# OpenBLAS takes its thread count when it loads, so it is set before numpy
# is imported; the project's jobs use two cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "2")

import klayout.db as kdb
import numpy as np

from ..checks import vss
from ..checks.gds import CheckError, Drawing
from ..layout.tech import DBU, LICON, MCON, MET1, MET2, MET3, MET4, POLY, RULES, VIA1, VIA2, VIA3
from ..place import matrix

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

# Nominal extraction values of the kit's Magic tech file, section extract,
# style ngspice, variants (),(orig),(si).  It gives resist in mohm/sq and
# contact in mohm per cut; both are in ohm here.
TECH_FILE = "sky130A/libs.tech/magic/sky130A.tech"     # under $PDK_ROOT
SHEET_OHMS = {MET1: 0.125,      # resist (allm1)/metal1  125
              MET2: 0.125,      # resist (allm2)/metal2  125
              MET3: 0.047}      # resist (allm3)/metal3   47
CUT_OHMS = {LICON: 185.0,       # contact ndic,ndilvtc,nndic  185000
            MCON:  9.3,         # contact mcon                  9300
            VIA1:  4.5,         # contact m2c                   4500
            VIA2:  3.41,        # contact m3c                   3410
            VIA3:  3.41}        # contact via3                  3410

CUT_SIDE = {LICON: RULES.licon, MCON: RULES.mcon, VIA1: RULES.via1, VIA2: RULES.via2, VIA3: RULES.via3}
STACK = {VIA1: (MET1, MET2), VIA2: (MET2, MET3)}
NAMES = {MET1: "met1", MET2: "met2", MET3: "met3", VIA1: "via1", VIA2: "via2", VIA3: "via3",
         MCON: "mcon", LICON: "licon"}

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

ARRAY = "dac_array"
MATRIX = "dac_matrix"
MSB_SITE = "dac_site"
LOW_SITE = "dac_lowsite"
BUDGET_MV = 0.1                  # ground IR drop across the MSB sites
GRID = 5000                      # dbu, cell of the box finder
RESIDUAL = 1e-9                  # of the largest injected current


class IrDropError(Exception):
    """A fault in the inputs or the network; nothing was measured."""


@dataclass(frozen=True)
class Source:
    name: str
    site: str
    layer: tuple
    point: tuple          # dbu
    amps: float


def where(point):
    return f"({point[0] * DBU:.3f}, {point[1] * DBU:.3f}) um"


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

class Network:
    """Nodes joined by resistors; a zero resistance merges its two nodes."""

    def __init__(self):
        self.parent = []
        self.resistors = []

    def node(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def resistor(self, one, two, ohms):
        if ohms > 0:
            self.resistors.append((one, two, ohms))
        else:
            self.parent[self.root(one)] = self.root(two)


class Sheet:
    """One metal of the net as boxes, each a chain of resistors along its longer side."""

    def __init__(self, layer, region, network):
        self.layer = layer
        self.name = NAMES[layer]
        self.ohms = SHEET_OHMS[layer]
        self.network = network
        self.boxes = []
        for polygon in region.merged().each():
            box = polygon.bbox()
            mode = kdb.Polygon.TD_vtrapezoids if box.height() > box.width() else kdb.Polygon.TD_htrapezoids
            for piece in kdb.Region(polygon).decompose_trapezoids_to_region(mode).each():
                if not piece.is_box():
                    centre = piece.bbox().center()
                    raise IrDropError(f"the {self.name} shape at {where((centre.x, centre.y))} is not Manhattan")
                self.boxes.append(piece.bbox())
        self.ports = [[] for _ in self.boxes]
        self.grid = {}
        for index, box in enumerate(self.boxes):
            for cell in cells(box):
                self.grid.setdefault(cell, []).append(index)
        self.stitch()

    def stitch(self):
        """Shared nodes at both ends of every edge that two boxes share.

        Two nodes rather than one let a box that lies alongside another along
        a long edge carry current in parallel with it.
        """
        for index, box in enumerate(self.boxes):
            near = {other for cell in cells(box.enlarged(1, 1)) for other in self.grid.get(cell, [])}
            for other in sorted(near):
                if other <= index:
                    continue
                neighbour = self.boxes[other]
                low_x, high_x = max(box.left, neighbour.left), min(box.right, neighbour.right)
                low_y, high_y = max(box.bottom, neighbour.bottom), min(box.top, neighbour.top)
                if high_x > low_x and high_y == low_y:
                    ends = ((low_x, low_y), (high_x, low_y))
                elif high_y > low_y and high_x == low_x:
                    ends = ((low_x, low_y), (low_x, high_y))
                else:
                    continue
                for point in ends:
                    node = self.network.node()
                    self.ports[index].append((point, node))
                    self.ports[other].append((point, node))

    def attach(self, point):
        """A new node at point on the first box that holds it, or None."""
        x, y = point
        for index in self.grid.get((int(x // GRID), int(y // GRID)), []):
            box = self.boxes[index]
            if box.left <= x <= box.right and box.bottom <= y <= box.top:
                node = self.network.node()
                self.ports[index].append((point, node))
                return node
        return None

    def chain(self):
        for box, ports in zip(self.boxes, self.ports):
            axis = 0 if box.width() >= box.height() else 1
            across = box.height() if axis == 0 else box.width()
            ordered = sorted(ports, key=lambda port: port[0][axis])
            for (first, one), (second, two) in zip(ordered, ordered[1:]):
                self.network.resistor(one, two, self.ohms * (second[axis] - first[axis]) / across)


def cells(box):
    return [(column, row) for column in range(box.left // GRID, box.right // GRID + 1)
            for row in range(box.bottom // GRID, box.top // GRID + 1)]


def cut_count(polygon, layer):
    side = CUT_SIDE[layer] / DBU
    return max(1, round(polygon.area() / side ** 2))


# ------------------------------------------------------------------------------
# Solve
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Solution:
    volts: np.ndarray        # of each source, above the landings
    landing_amps: list       # out through each ground point
    nodes: int               # free nodes of the solve
    resistors: int


def solve(metals, cuts, sources, grounds):
    """Source potentials of the network of metals {layer: Region} and cuts {via layer: Region}.

    grounds lists (layer, point) held at 0 V; points are in dbu.
    """
    if not sources:
        raise IrDropError("no current source was given")
    if not grounds:
        raise IrDropError("no ground point was given")
    network = Network()
    sheets = {layer: Sheet(layer, region, network) for layer, region in metals.items()}

    # cuts between the metals
    for layer, region in cuts.items():
        below, above = (sheets.get(metal) for metal in STACK[layer])
        if below is None or above is None:
            raise IrDropError(f"{NAMES[layer]} needs {NAMES[STACK[layer][0]]} and {NAMES[STACK[layer][1]]}")
        for polygon in region.each():
            centre = polygon.bbox().center()
            point = (centre.x, centre.y)
            one, two = below.attach(point), above.attach(point)
            for node, sheet in ((one, below), (two, above)):
                if node is None:
                    raise IrDropError(f"the {NAMES[layer]} cut at {where(point)} has no {sheet.name} of the net")
            network.resistor(one, two, CUT_OHMS[layer] / cut_count(polygon, layer))

    # sources and grounds
    def attach(layer, point, what):
        node = sheets[layer].attach(point) if layer in sheets else None
        if node is None:
            raise IrDropError(f"{what} at {where(point)} has no {NAMES[layer]} of the net")
        return node

    source_nodes = [attach(source.layer, source.point, source.name) for source in sources]
    ground_nodes = [attach(layer, point, "the landing") for layer, point in grounds]
    for sheet in sheets.values():
        sheet.chain()
    volts, amps, nodes = nodal(network, source_nodes, [source.amps for source in sources], ground_nodes,
                               [source.name for source in sources])
    return Solution(volts, amps, nodes, len(network.resistors))


def nodal(network, sources, amps, grounds, names):
    """Potentials of the source nodes and currents out through the ground nodes, from G v = i."""
    root = network.root
    held = {root(node) for node in grounds}
    fed = [root(node) for node in sources]

    # conductances between distinct nodes, parallel resistors joined
    links = {}
    for one, two, ohms in network.resistors:
        one, two = root(one), root(two)
        if one != two:
            for a, b in ((one, two), (two, one)):
                links.setdefault(a, {})
                links[a][b] = links[a].get(b, 0.0) + 1 / ohms
    reduce(links, held | set(fed))

    # nodes that reach a ground
    reached, frontier = set(held), list(held)
    while frontier:
        for other in links.get(frontier.pop(), {}):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    for name, node in zip(names, fed):
        if node not in reached:
            raise IrDropError(f"{name} is not joined to any landing")

    # G v = i over the free nodes
    free = sorted(reached - held)
    index = {node: position for position, node in enumerate(free)}
    conductance = np.zeros((len(free), len(free)))
    for node, position in index.items():
        for other, siemens in links[node].items():
            conductance[position, position] += siemens
            if other in index:
                conductance[position, index[other]] -= siemens
    current = np.zeros(len(free))
    for node, value in zip(fed, amps):
        if node in index:
            current[index[node]] += value
    volts = np.zeros(len(free))
    if free:
        try:
            volts = np.linalg.solve(conductance, current)
        except np.linalg.LinAlgError as error:
            raise IrDropError(f"the network of {len(free)} nodes is singular: {error}") from None
        residual = float(np.max(np.abs(conductance @ volts - current)))
        if not np.all(np.isfinite(volts)) or not residual <= RESIDUAL * float(np.max(np.abs(current))):
            raise IrDropError(f"the solve of {len(free)} nodes left a residual of {residual:.3g} A")

    # currents out through the grounds; grounds on one node share its current
    out = dict.fromkeys(held, 0.0)
    for node in held:
        for other, siemens in links.get(node, {}).items():
            if other in index:
                out[node] += float(volts[index[other]]) * siemens
    for node, value in zip(fed, amps):
        if node in held:
            out[node] += value
    sharing = {}
    for node in grounds:
        sharing[root(node)] = sharing.get(root(node), 0) + 1
    landing = [out[root(node)] / sharing[root(node)] for node in grounds]
    source_volts = np.array([volts[index[node]] if node in index else 0.0 for node in fed])
    return source_volts, landing, len(free)


def reduce(links, keep):
    """Drop dangling nodes and join resistors in series, at every node outside keep.

    links maps each node to {neighbour: siemens} and is changed in place.
    """
    pending = [node for node in links if node not in keep]
    while pending:
        node = pending.pop()
        if node in keep or node not in links or len(links[node]) > 2:
            continue
        neighbours = links.pop(node)
        for other in neighbours:
            del links[other][node]
        if len(neighbours) == 2:
            (one, first), (two, second) = neighbours.items()
            series = first * second / (first + second)
            links[one][two] = links[one].get(two, 0.0) + series
            links[two][one] = links[two].get(one, 0.0) + series
        pending.extend(other for other in neighbours if other not in keep)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_sizes(path):
    """The unit current in A and the number of live units at full scale."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise IrDropError(f"{path} is missing; run make first") from None
    except OSError as error:
        raise IrDropError(f"{path}: cannot read: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise IrDropError(f"{path}: not JSON: {error}") from None
    equations = data.get("equations") if isinstance(data, dict) else None
    if not isinstance(equations, dict):
        raise IrDropError(f"{path}: no equations")
    lsb, bits = equations.get("lsb_ua"), equations.get("bits")
    if isinstance(lsb, bool) or not isinstance(lsb, (int, float)) or not math.isfinite(lsb) or not lsb > 0:
        raise IrDropError(f"{path}: equations.lsb_ua = {lsb!r} is not a positive number")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise IrDropError(f"{path}: equations.bits = {bits!r} is not a whole number of bits")
    return lsb * 1e-6, 2 ** bits - 1


@dataclass(frozen=True)
class Matrix:
    metals: dict
    cuts: dict
    sources: list
    landings: list        # (met3 point, via3 cuts)
    contacts: list        # (licon, mcon) cuts on each source row
    msb_sites: list


def site_names(drawing):
    """The boxes of the sites in the matrix, named as the placement names them (row 0 at the top)."""
    found = [(instance.cell.name, instance.bbox()) for instance in drawing.top.each_inst()
             if instance.cell.name in (MSB_SITE, LOW_SITE)]
    msb = sum(1 for name, _ in found if name == MSB_SITE)
    low = len(found) - msb
    if (msb, low) != (matrix.ROWS * matrix.COLUMNS - 1, 1):
        raise IrDropError(f"{MATRIX} holds {msb} {MSB_SITE} and {low} {LOW_SITE}, "
                          f"not {matrix.ROWS * matrix.COLUMNS - 1} and 1")
    rows = sorted({box.bottom for _, box in found}, reverse=True)
    columns = sorted({box.left for _, box in found})
    if (len(rows), len(columns)) != (matrix.ROWS, matrix.COLUMNS):
        raise IrDropError(f"the sites of {MATRIX} stand in {len(rows)} rows and {len(columns)} columns")
    return [(name, "XLOW" if name == LOW_SITE else f"XS{rows.index(box.bottom)}_{columns.index(box.left)}",
             box) for name, box in found]


def centres(region):
    """Centre points of a region's polygons, by GRID cell."""
    grid = {}
    for polygon in region.each():
        centre = polygon.bbox().center()
        grid.setdefault((centre.x // GRID, centre.y // GRID), []).append((centre.x, centre.y))
    return grid


def inside(grid, box):
    return [point for cell in cells(box) for point in grid.get(cell, [])
            if box.left <= point[0] <= box.right and box.bottom <= point[1] <= box.top]


def read_matrix(path, unit_amps, units):
    """The VSS network of the matrix in dac_array, its live unit sources and the trunks' landings."""
    try:
        drawing = Drawing(path, MATRIX)
        layers = vss.conductors(drawing)
        net = vss.pin_net(drawing, layers)
    except CheckError as error:
        raise IrDropError(str(error)) from None
    layout = drawing.layout
    for layer in (MET1, VIA1, MET2, VIA2, MET3):
        if net[layer].is_empty():
            raise IrDropError(f"{path}: the VSS net of {MATRIX} holds no {NAMES[layer]}")

    # landings of the trunks, in the matrix's coordinates
    if not layout.has_cell(ARRAY):
        raise IrDropError(f"{path}: no cell {ARRAY}")
    placed = [instance for instance in layout.cell(ARRAY).each_inst() if instance.cell.name == MATRIX]
    if len(placed) != 1:
        raise IrDropError(f"{path}: {ARRAY} places {MATRIX} {len(placed)} times, not once")
    to_matrix = placed[0].cplx_trans.inverted()

    def array_region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(layout.cell(ARRAY).begin_shapes_rec(index)).transformed(to_matrix).merged()

    landing = array_region(VIA3).interacting(net[MET3])
    if landing.is_empty():
        raise IrDropError(f"{path}: no via3 of {ARRAY} lands on the VSS met3 of {MATRIX}")
    bare = landing.not_interacting(array_region(MET4))
    if not bare.is_empty():
        raise IrDropError(f"{path}: the via3 at {drawing.um(next(bare.each()).bbox())} has no met4 over it")
    landings = [((polygon.bbox().center().x, polygon.bbox().center().y), cut_count(polygon, VIA3))
                for polygon in landing.each()]

    # live units: one end on VSS, gates off VSS
    sites = site_names(drawing)
    gates = drawing.gates_of((MSB_SITE, LOW_SITE))
    pieces, stacks = vss.stacks(gates, layers["sd"], layers[LICON])
    grounded = vss.keys(net["sd"])
    tied = vss.keys(gates.interacting(net[POLY]))
    licons, mcons = centres(net[LICON]), centres(net[MCON])
    sources, contacts = [], []
    for stack, ends in stacks:
        span = kdb.Region(stack).bbox()
        on_vss = [pieces[index] for index in ends if vss.key(pieces[index]) in grounded]
        if len(on_vss) != 1:
            raise IrDropError(f"the unit at {drawing.um(span)} has {len(on_vss)} ends on VSS, not one")
        if any(vss.key(gate) in tied for gate in stack):
            continue
        row = on_vss[0].bbox()
        over, under = inside(mcons, row), inside(licons, row)
        if not over or not under:
            raise IrDropError(f"the source row at {drawing.um(row)} has no {'mcon' if under else 'licon'}")
        point = (sum(x for x, _ in over) / len(over), sum(y for _, y in over) / len(over))
        holders = [name for _, name, box in sites if box.contains(span.center())]
        if len(holders) != 1:
            raise IrDropError(f"the unit at {drawing.um(span)} lies in {len(holders)} sites")
        sources.append(Source(f"{holders[0]} source at {where(point)}", holders[0], MET1, point, unit_amps))
        contacts.append((len(under), len(over)))
    if len(sources) != units:
        raise IrDropError(f"{MATRIX} has {len(sources)} live units, not the {units} of full scale")
    metals = {layer: net[layer] for layer in (MET1, MET2, MET3)}
    cuts = {layer: net[layer] for layer in (VIA1, VIA2)}
    msb_sites = sorted(name for cell, name, _ in sites if cell == MSB_SITE)
    return Matrix(metals, cuts, sources, landings, contacts, msb_sites)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def largest(values):
    """The (name, value) of the largest value in a list of (name, value)."""
    if not values:
        raise IrDropError("no value to pick the largest of")
    return max(values, key=lambda item: item[1])


def widest(values):
    """(name of the highest, name of the lowest, difference) of a list of (name, value)."""
    if len(values) < 2:
        raise IrDropError("a difference needs two values")
    high = max(values, key=lambda item: item[1])
    low = min(values, key=lambda item: item[1])
    return high[0], low[0], high[1] - low[1]


def site_means(sources, volts, names):
    """Mean source potential of each named site."""
    sums = {}
    for source, value in zip(sources, volts):
        if source.site in names:
            total, count = sums.get(source.site, (0.0, 0))
            sums[source.site] = (total + value, count + 1)
    missing = sorted(set(names) - set(sums))
    if missing:
        raise IrDropError(f"site {missing[0]} has no live unit")
    return [(name, total / count) for name, (total, count) in sums.items()]


@dataclass(frozen=True)
class Figures:
    units: int
    unit_amps: float
    worst: tuple               # (source, V)
    spread: tuple              # (site, site, V)
    landing_amps: list
    landing_volts: list        # across each landing's via3 cuts
    contact_volts: tuple       # (least, most) across a source row's licon and mcon
    nodes: int
    resistors: int


def measure(sizes_path, gds_path):
    unit_amps, units = read_sizes(sizes_path)
    drawn = read_matrix(gds_path, unit_amps, units)
    solution = solve(drawn.metals, drawn.cuts, drawn.sources, [(MET3, point) for point, _ in drawn.landings])
    volts = solution.volts
    worst = largest([(source.name, value) for source, value in zip(drawn.sources, volts)])
    spread = widest(site_means(drawn.sources, volts, drawn.msb_sites))
    landing_volts = [amps * CUT_OHMS[VIA3] / count
                     for amps, (_, count) in zip(solution.landing_amps, drawn.landings)]
    contact = [unit_amps * (CUT_OHMS[LICON] / licon + CUT_OHMS[MCON] / mcon) for licon, mcon in drawn.contacts]
    return Figures(len(drawn.sources), unit_amps, worst, spread, solution.landing_amps, landing_volts,
                   (min(contact), max(contact)), solution.nodes, solution.resistors)


def span(low, high, scale, unit, digits):
    if f"{low * scale:.{digits}f}" == f"{high * scale:.{digits}f}":
        return f"{low * scale:.{digits}f} {unit}"
    return f"{low * scale:.{digits}f} to {high * scale:.{digits}f} {unit}"


def report(figures, gds_path, seconds):
    worst_name, worst = figures.worst
    high, low, spread = figures.spread
    mv, ua = 1e3, 1e6

    def against(volts):
        return f"{volts * mv:.4f} mV, {'over' if volts * mv > BUDGET_MV else 'within'} {BUDGET_MV} mV"

    rows = [("largest drop, landing to source", f"{against(worst)} ({worst_name})"),
            ("largest difference of MSB site means", f"{against(spread)} ({high} against {low})"),
            ("current out through a landing", span(min(figures.landing_amps), max(figures.landing_amps),
                                                   ua, "uA", 1)),
            ("via3 of a landing (not added)", span(min(figures.landing_volts), max(figures.landing_volts),
                                                   mv, "mV", 4)),
            ("licon and mcon of a source row (not added)", span(*figures.contact_volts, mv, "mV", 4))]
    width = max(len(name) for name, _ in rows)
    lines = [f"irdrop: VSS of {MATRIX} in {gds_path}, {figures.units} sources of {figures.unit_amps * ua:.4f} uA, "
             f"{len(figures.landing_amps)} landings held at 0 V",
             f"irdrop: {figures.nodes} nodes solved, {figures.resistors} resistors, {seconds:.1f} s"]
    return "\n".join(lines + [f"{name:<{width}} = {value}" for name, value in rows])


def faults(figures):
    found = []
    for name, volts in (("largest drop", figures.worst[1]), ("largest difference of site means", figures.spread[2])):
        if volts * 1e3 > BUDGET_MV:
            found.append(f"{name} of {volts * 1e3:.4f} mV is above the budget of {BUDGET_MV} mV")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacgen.measure.irdrop")
    parser.add_argument("--sizes", default="build/dac10/sizes.json")
    parser.add_argument("--gds", help=f"{ARRAY}.gds; by default the one next to the sizes")
    args = parser.parse_args(argv)
    gds_path = args.gds or str(Path(args.sizes).parent / f"{ARRAY}.gds")
    start = time.monotonic()
    try:
        figures = measure(args.sizes, gds_path)
    except IrDropError as error:
        print(f"irdrop: {error}", file=sys.stderr)
        return 1
    print(report(figures, gds_path, time.monotonic() - start))
    problems = faults(figures)
    for problem in problems:
        print(f"irdrop: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
