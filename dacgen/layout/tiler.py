# ------------------------------------------------------------------------------
# tiler.py  GDS of a block from its placement
# ------------------------------------------------------------------------------

import klayout.db as kdb

from .canvas import Box, Canvas, LayoutError
from .devices import tap
from .tech import BOUNDARY, LI1, MCON, MET1, RULES, snap

TRANSFORMS = {"R0": kdb.DTrans.R0, "MX": kdb.DTrans.M0, "MY": kdb.DTrans.M90, "R180": kdb.DTrans.R180}


def draw(placement, layout, writers, drawn=None):
    """Draw every master once with its writer, then place, wire, ring and pin the block.

    drawn maps master names to cells already in the layout; each master's
    own bounding box must equal the footprint the placement was made with.
    """
    drawn = {} if drawn is None else drawn
    for master in placement.masters():
        if master.name not in drawn:
            if master.name not in writers:
                raise LayoutError(f"{placement.name}: no layout writer for {master.name}")
            drawn[master.name] = writers[master.name](master, layout)

    top = layout.create_cell(placement.name)
    canvas = Canvas(layout, top)
    for placed in placement.instances:
        cell = drawn[placed.master.name]
        box = cell.dbbox()
        footprint = Box(box.left, box.bottom, box.right, box.top)
        if (footprint.x1, footprint.y1, footprint.x2, footprint.y2) != \
                (placed.footprint.x1, placed.footprint.y1, placed.footprint.x2, placed.footprint.y2):
            raise LayoutError(f"{placement.name}: {placed.name}: {placed.master.name} measures "
                              f"{footprint}, the placement assumed {placed.footprint}")
        trans = kdb.DTrans(TRANSFORMS[placed.orientation], kdb.DVector(*placed.origin))
        top.insert(kdb.DCellInstArray(cell.cell_index(), trans))

    for wire in placement.wires:
        canvas.box(wire.layer, wire.box)
    for ring in placement.rings:
        draw_ring(canvas, ring)
    for pin in placement.pins:
        canvas.box(pin.layer, pin.box)
        canvas.port(pin.layer, pin.name, pin.box)

    bound = top.dbbox()
    canvas.box(BOUNDARY, Box(bound.left, bound.bottom, bound.right, bound.top))
    return top


def draw_ring(canvas, ring):
    """A tap ring of four sides, li1 along its length and met1 over it, stitched by mcon."""
    for side in ring.sides():
        tap(canvas, ring.kind, side)
        canvas.box(LI1, side)
        canvas.box(MET1, side)
        along_x = side.width >= side.height
        length = side.width if along_x else side.height
        pitch = RULES.mcon + RULES.mcon_space
        count = int((length - 2 * RULES.mcon) / pitch)
        start = snap((length - (count - 1) * pitch) / 2)
        middle = snap((side.y1 + side.y2) / 2) if along_x else snap((side.x1 + side.x2) / 2)
        half = RULES.mcon / 2
        for k in range(count):
            a = snap(start + k * pitch)
            x, y = (side.x1 + a, middle) if along_x else (middle, side.y1 + a)
            canvas.box(MCON, Box(x - half, y - half, x + half, y + half))
