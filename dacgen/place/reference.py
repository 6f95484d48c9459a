# ------------------------------------------------------------------------------
# reference.py  placement of the reference and copy units
# ------------------------------------------------------------------------------
"""The 16 reference units stand in two rows of four gate pairs, and the two
copy units in one pair of a third row, filled out with dummy pairs.  The
rows are drawn by the matrix's own site writer and surrounded by the
matrix's frame (dummy pairs, dummy units, guard ring, VSS straps and VB
spine), so the reference units keep the orientation and the surroundings of
the cell sources.  NSR and PG leave on met2 lanes to the bottom edge, beside
VB, which runs through to both edges."""

from .. import cells
from ..layout import site
from ..layout.canvas import Box
from ..layout.tech import MET1, MET2, VIA1, snap
from ..placement import Placement, via
from .matrix import LANE_OFFSET, LINE, PIN_LENGTH, RING_WIDTH, ROW_RISE, frame

NAME = "dac_reference"
PORTS = ["NSR", "PG", "VB", "VSS"]
PAIRS = cells.SITE_UNITS // cells.REFERENCE_ROWS // 2
MASTERS = ("dac_refsite", "dac_copy", "dac_dummy", "dac_dummy_unit")


def place(sizes, footprints):
    """The dac_reference placement; footprints maps master names to their boxes."""
    unit = sizes["unit"]
    pitch, height = site.geometry(unit)
    rows = site.bus_rows(unit)
    pitch_y = snap(height + ROW_RISE)
    block = Placement(NAME, PORTS)
    count = cells.REFERENCE_ROWS + 1
    row_ys = [snap((count - 1 - row) * pitch_y) for row in range(count)]

    # reference rows, then the copy pair and its dummy pairs
    half = cells.dac_refsite(sizes)
    for row in range(cells.REFERENCE_ROWS):
        block.place(f"XREF{row}", half, footprints["dac_refsite"], (0, row_ys[row]),
                    NS="NSR", VB="VB", VSS="VSS")
    block.place("XCOPY", cells.dac_copy(sizes), footprints["dac_copy"], (0, row_ys[-1]),
                NS="PG", VB="VB", VSS="VSS")
    for pair in range(1, PAIRS):
        block.place(f"XF{pair}", cells.dac_dummy(sizes), footprints["dac_dummy"],
                    (snap(pair * pitch), row_ys[-1]), VSS="VSS")

    outer = frame(block, sizes, footprints, row_ys, PAIRS)

    # NSR and PG lanes, and VB through to the bottom edge
    bottom = snap(outer.y1 - PIN_LENGTH)
    centre = unit.w / 2
    lanes = {"NSR": (snap(centre - LANE_OFFSET), row_ys[:cells.REFERENCE_ROWS]),
             "PG": (snap(centre + LANE_OFFSET), row_ys[-1:])}
    for net, (x, ys) in lanes.items():
        top = max(ys)
        block.wire(MET2, Box(x - LINE / 2, bottom, x + LINE / 2, snap(top + rows["ns"]) + LINE / 2), net)
        for y in ys:
            via(block, VIA1, x, snap(y + rows["ns"]), net)
        block.pin(net, MET2, Box(x - LINE / 2, bottom, x + LINE / 2, bottom + 0.5))
    spine = snap(centre)
    block.wire(MET2, Box(spine - LINE / 2, bottom, spine + LINE / 2, snap(min(row_ys) + rows["vb"])), "VB")

    block.pin("VSS", MET1, Box(outer.x1, outer.y1, outer.x1 + RING_WIDTH, outer.y1 + RING_WIDTH))
    block.check()
    return block
