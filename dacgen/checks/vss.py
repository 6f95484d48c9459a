# ------------------------------------------------------------------------------
# vss.py  VSS reached on metal, contacts and vias alone
# ------------------------------------------------------------------------------
"""Run as python3 -m dacgen.checks.vss GDS [--top CELL].

LVS cannot see a ground that reaches a device only through the substrate,
because extraction joins every tap on the substrate net.  This check follows
VSS from its pin through metal, vias, li1 and contacts only, and never
through diffusion to the substrate or a well.  The pin must reach every tap
(the guard ring among them) and the outer source of every unit and dummy.

A unit's devices are the gates inside one diffusion strip that are joined
through diffusion that carries no contact.  That inner diffusion is left
bare by design, so it is not asked for.  At least one end of every such
stack must be on VSS.  An end without a contact floats, and counts as off
VSS.
"""

import sys

import klayout.db as kdb

from .gds import CheckError, Drawing, command
from ..layout.tech import (DIFF, LI1, LICON, MCON, MET1, MET2, MET3, MET4, NWELL, POLY, TAP, VIA1, VIA2,
                           VIA3)

UNIT_CELLS = ("dac_site", "dac_lowsite", "dac_dummy", "dac_dummy_unit", "dac_refsite", "dac_copy")
JOINS = ((MET4, VIA3), (VIA3, MET3), (MET3, VIA2), (VIA2, MET2), (MET2, VIA1), (VIA1, MET1),
         (MET1, MCON), (MCON, LI1), (LI1, LICON), (LICON, "sd"), (LICON, TAP), (LICON, POLY))
LAYER_NAMES = {MET4: "met4", VIA3: "via3", MET3: "met3", VIA2: "via2", MET2: "met2", VIA1: "via1",
               MET1: "met1", MCON: "mcon",
               LI1: "li1", LICON: "licon", TAP: "tap", POLY: "poly", "sd": "source and drain"}
MOST_PASSES = 1000


def conductors(drawing):
    """Every conducting layer, with source and drain diffusion cut apart by the gates."""
    layers = {layer: drawing.region(layer, required=layer in (TAP, LICON, LI1))
              for layer in (MET4, VIA3, MET3, VIA2, MET2, VIA1, MET1, MCON, LI1, LICON, TAP, POLY)}
    layers["sd"] = (drawing.region(DIFF, required=False) - layers[POLY]).merged()
    return layers


def follow(layers, seed_layer, seed):
    """The VSS net on every layer, grown from seed through JOINS until it stops growing.

    Each pass looks only from the pieces that the pass before added.
    """
    net = {layer: kdb.Region() for layer in layers}
    net[seed_layer] = seed.dup()
    frontier = {seed_layer: seed}
    for _ in range(MOST_PASSES):
        added = {}
        for first, second in JOINS:
            for source, target in ((first, second), (second, first)):
                if source not in frontier:
                    continue
                new = layers[target].overlapping(frontier[source]).not_overlapping(net[target])
                if not new.is_empty():
                    net[target].insert(new)
                    added[target] = added[target] | new if target in added else new
        if not added:
            return net
        frontier = added
    raise CheckError(f"the VSS net still grew after {MOST_PASSES} passes")


def pin_seed(drawing, layers):
    """The metal under the VSS label."""
    seeds = []
    for metal, point in drawing.label("VSS"):
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        under = layers[metal].interacting(probe)
        if under.is_empty():
            raise CheckError(f"the VSS label at {drawing.um(probe.bbox())} has no {LAYER_NAMES[metal]} under it")
        seeds.append((metal, under))
    return seeds


def key(polygon):
    return polygon.to_s()


def keys(region):
    return {key(polygon) for polygon in region.each()}


def beside(gates, pieces, cell=5000):
    """For each gate, the diffusion pieces that share an edge with it.

    Candidates come from a grid of the pieces' boxes, cell dbu wide, and
    each is confirmed on the polygons themselves.
    """
    grid = {}
    for index, piece in enumerate(pieces):
        box = piece.bbox()
        for column in range(box.left // cell, box.right // cell + 1):
            for row in range(box.bottom // cell, box.top // cell + 1):
                grid.setdefault((column, row), []).append(index)
    found = []
    for gate in gates:
        box = gate.bbox().enlarged(1, 1)
        near = {index for column in range(box.left // cell, box.right // cell + 1)
                for row in range(box.bottom // cell, box.top // cell + 1)
                for index in grid.get((column, row), [])}
        found.append(sorted(index for index in near
                            if pieces[index].bbox().overlaps(box) and share_edge(gate, pieces[index])))
    return found


def share_edge(gate, piece):
    """Whether two polygons that do not overlap meet along an edge of some length."""
    if gate.is_box() and piece.is_box():
        one, two = gate.bbox(), piece.bbox()
        across_x = min(one.right, two.right) - max(one.left, two.left)
        across_y = min(one.top, two.top) - max(one.bottom, two.bottom)
        return (across_x > 0 and across_y == 0) or (across_y > 0 and across_x == 0)
    return (kdb.Region(piece) & kdb.Region(gate).sized(1)).area() > 0


def stacks(gates, sd, contacts):
    """Gates joined through bare diffusion, each group with the indices of its end pieces.

    Returns the pieces and a list of (gate polygons, end piece indices); a
    bare piece beside one gate only is a floating end.
    """
    pieces = list(sd.each())
    contacted = keys(sd.interacting(contacts))
    bare = [key(piece) not in contacted for piece in pieces]
    gate_list = list(gates.each())
    sides = beside(gate_list, pieces)
    by_piece = {}
    for gate, indices in enumerate(sides):
        for index in indices:
            by_piece.setdefault(index, []).append(gate)

    parent = list(range(len(gate_list)))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for index, members in by_piece.items():
        if bare[index]:
            for gate in members[1:]:
                parent[root(gate)] = root(members[0])

    groups = {}
    for gate in range(len(gate_list)):
        groups.setdefault(root(gate), []).append(gate)
    found = []
    for members in groups.values():
        ends = sorted({index for gate in members for index in sides[gate]
                       if not bare[index] or len(by_piece[index]) == 1})
        found.append(([gate_list[gate] for gate in members], ends))
    return pieces, found


def pin_net(drawing, layers):
    """The VSS net on every layer, grown from every VSS label of the top cell."""
    net = {layer: kdb.Region() for layer in layers}
    for metal, seed in pin_seed(drawing, layers):
        grown = follow(layers, metal, seed)
        for layer in layers:
            net[layer] = (net[layer] | grown[layer]).merged()
    return net


def check(path, top="dac_matrix", cells=UNIT_CELLS):
    """Lines of what was found; raises CheckError at the first fault."""
    drawing = Drawing(path, top)
    layers = conductors(drawing)
    net = pin_net(drawing, layers)

    # p taps and the ring; n taps sit in their wells on a supply
    ptaps = layers[TAP] - drawing.region(NWELL, required=False)
    off = ptaps.not_interacting(net[TAP])
    if not off.is_empty():
        raise CheckError(f"the tap at {drawing.um(next(off.each()).bbox())} is not on VSS through metal")

    found = [f"VSS net: {net[MET1].count()} met1, {net[MET2].count()} met2, {net[MET3].count()} met3 pieces",
             f"p taps: {ptaps.count()}, every one on VSS through metal"]
    if not cells:
        return found

    # the outer source of every unit and dummy
    unit_gates = drawing.gates_of(cells)
    if unit_gates.is_empty():
        raise CheckError(f"{top} holds no device in {', '.join(cells)}")
    pieces, units = stacks(unit_gates, layers["sd"], layers[LICON])
    grounded = keys(net["sd"])
    for gates, ends in units:
        where = drawing.um(kdb.Region(gates).bbox())
        if not ends:
            raise CheckError(f"the devices at {where} have no end of diffusion")
        if not any(key(pieces[index]) in grounded for index in ends):
            raise CheckError(f"no end of the stack at {where} reaches VSS through metal")
    deepest = max(len(gates) for gates, _ in units)
    return found + [f"stacks: {len(units)} in {', '.join(cells)}, up to {deepest} gates each, "
                    "every one with an end on VSS"]


def main(argv=None):
    return command("vss", check, argv)


if __name__ == "__main__":
    sys.exit(main())
