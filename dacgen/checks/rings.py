# ------------------------------------------------------------------------------
# rings.py  guard ring and dummies around the source matrix
# ------------------------------------------------------------------------------
"""Run as python3 -m dacgen.checks.rings GDS [--top CELL].

A guard ring is a p+ tap polygon with a hole that holds unit devices.  It
must have exactly one hole, and li1 and met1 must cover the whole ring.
dac_matrix holds one ring and every device of the cell lies in it.
dac10_core holds two, the matrix's and the reference's, and every unit and
dummy device lies in one of them.  Inside each ring, dummy devices must
stand between the ring and the source sites on all four sides, over the
whole length of the sites along each side.
"""

import sys

import klayout.db as kdb

from .gds import CheckError, Drawing, command
from ..layout.tech import LI1, MET1, TAP

SOURCES = ("dac_site", "dac_lowsite", "dac_refsite", "dac_copy")
RINGS = {"dac10_core": 2}
DUMMIES = ("dac_dummy", "dac_dummy_unit")
SIDES = ("left", "right", "bottom", "top")


def hole_of(polygon, index=0):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))


def find_rings(drawing, gates, expected=1):
    """The tap polygons whose hole holds gates; exactly expected of them may."""
    rings = []
    for polygon in drawing.region(TAP).each():
        for index in range(polygon.holes()):
            if not gates.interacting(hole_of(polygon, index)).is_empty():
                rings.append(polygon)
                break
    if not rings:
        raise CheckError("no closed tap loop encloses the devices; the guard ring is open or missing")
    if len(rings) != expected:
        boxes = "; ".join(drawing.um(ring.bbox()) for ring in rings)
        raise CheckError(f"{len(rings)} closed tap loops enclose devices, not {expected}: {boxes}")
    for ring in rings:
        if ring.holes() != 1:
            raise CheckError(f"the guard ring at {drawing.um(ring.bbox())} has {ring.holes()} holes, not one")
    return rings


def covered(drawing, ring):
    """li1 and met1 over the whole ring."""
    ring_region = kdb.Region(ring)
    for layer, name in ((LI1, "li1"), (MET1, "met1")):
        bare = ring_region - drawing.region(layer)
        if not bare.is_empty():
            raise CheckError(f"{name} is missing over the guard ring at {drawing.um(bare.bbox())}")


def bands(hole, sites):
    """The strip between the ring's hole and the sites' box on each side."""
    return {"left": kdb.Box(hole.left, sites.bottom, sites.left, sites.top),
            "right": kdb.Box(sites.right, sites.bottom, hole.right, sites.top),
            "bottom": kdb.Box(sites.left, hole.bottom, sites.right, sites.bottom),
            "top": kdb.Box(sites.left, sites.top, sites.right, hole.top)}


def spans(region, axis):
    """Intervals of a region's polygons along one axis, 'x' or 'y'."""
    found = []
    for polygon in region.each():
        box = polygon.bbox()
        found.append((box.left, box.right) if axis == "x" else (box.bottom, box.top))
    return found


def dummies_around(drawing, hole_box, site_gates, dummy_gates):
    """Dummy gates on every side, beside every site gate along that side."""
    sites_box = site_gates.bbox()
    for side, band in bands(hole_box, sites_box).items():
        beside = dummy_gates.interacting(kdb.Region(band)) - site_gates
        if beside.is_empty():
            raise CheckError(f"no dummy device stands {side} of the sites, between them and the guard ring")
        axis = "y" if side in ("left", "right") else "x"
        dummy_spans = spans(beside, axis)
        for low, high in spans(site_gates, axis):
            if not any(start < high and low < stop for start, stop in dummy_spans):
                where = f"{axis} from {low * drawing.layout.dbu:.3f} to {high * drawing.layout.dbu:.3f} um"
                raise CheckError(f"no dummy device {side} of the site gate at {where}")
        yield side, beside.count()


def check(path, top="dac_matrix", sources=SOURCES, dummies=DUMMIES):
    """Lines of what was found; raises CheckError at the first fault."""
    drawing = Drawing(path, top)
    expected = RINGS.get(top, 1)
    if expected == 1:
        gates = drawing.gates()
        if gates.is_empty():
            raise CheckError(f"{path}: {top} holds no device")
        rings = find_rings(drawing, gates, expected)
    site_gates = drawing.gates_of(sources)
    dummy_gates = drawing.gates_of(dummies)
    if site_gates.is_empty():
        raise CheckError(f"{top} places no source site ({', '.join(sources)})")
    if dummy_gates.is_empty():
        raise CheckError(f"{top} places no dummy ({', '.join(dummies)})")
    if expected != 1:
        gates = (site_gates | dummy_gates).merged()
        rings = find_rings(drawing, gates, expected)
    holes = kdb.Region()
    for ring in rings:
        holes.insert(hole_of(ring))
    outside = gates - holes
    if not outside.is_empty():
        raise CheckError(f"a device at {drawing.um(outside.bbox())} lies outside the guard ring")

    found = []
    for index, ring in enumerate(rings):
        covered(drawing, ring)
        hole = hole_of(ring)
        found.append(f"guard ring: one closed tap loop at {drawing.um(ring.bbox())}, one hole, li1 and met1 over it")
        if index == 0:
            found.append(f"devices: {gates.count()} gates, every one inside "
                         f"{'the ring' if len(rings) == 1 else 'a ring'}")
        inside = site_gates & hole
        for side, count in dummies_around(drawing, hole.bbox(), inside, dummy_gates & hole):
            found.append(f"dummies {side} of the sites: {count} gates beside every site gate")
    return found


def main(argv=None):
    return command("rings", check, argv)


if __name__ == "__main__":
    sys.exit(main())
