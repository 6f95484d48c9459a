# ------------------------------------------------------------------------------
# matrix.py  placement of the 8 x 8 MSB source matrix
# ------------------------------------------------------------------------------
"""Sites abut along x on a shared tap column, so the VB and VSS buses run
unbroken across a row, and rows stack on overlapping tap columns.  One
column of dummy pairs on each side and one row of single dummy units above
and below surround the sites on the same tap columns, and a p+ guard ring on
VSS surrounds the dummies.  Every NS line is a met2 lane that runs straight
down its own column, over the sites below it, to a pin at the bottom edge.
The lanes lie over the gate pairs, clear of the met2 straps over the tap
columns, so a column has room for 13 lanes and uses at most 12.

Every row, the dummy rows included, stands ROW_RISE above the diffusion of
the row below it.  With the 4.92 um unit of two 10.58 um devices in series,
studies/row_pitch.py finds that rise DRC-clean in the kit's KLayout deck
from 0.81 to 0.85 um for two rows of sites, and only from 0.84 to 0.85 um
for a row of sites against a row of dummy units, above or below.  Another
unit length needs the study run again."""

from .. import cells
from ..layout import site
from ..layout.canvas import Box
from ..layout.tech import MET1, MET2, MET3, VIA1, VIA2, snap
from ..placement import Placement, via

ROWS = 8
COLUMNS = 8
LOW_SITE = (3, 3)                  # one of the four centre positions
ROW_RISE = 0.84                    # row over the diffusion of the row below, tap columns overlap
RING_GAP = 1.0                     # dummies to the guard ring
RING_WIDTH = 0.6
LANE_OFFSET = 1.0                  # MSB lanes left of the pair's centre, low-order right
LINE = 0.3                         # met2 width of the lanes, straps and spine
STRAP_M3 = 1.0                     # met3 strap width
PIN_LENGTH = 1.0


def low_pairs():
    """The first gate pair of each low-order cell, as the low-order site fills them."""
    first, units = {}, 0
    for net, count in cells.LOW_ORDER_CELLS:
        first[net] = units // 2
        units += count
    return first


LOW_PAIRS = low_pairs()


def net_name(row, column):
    return f"NS_{row}_{column}"


def ports():
    names = [net_name(row, column) for row in range(ROWS) for column in range(COLUMNS)
             if (row, column) != LOW_SITE]
    return names + list(LOW_PAIRS) + ["VB", "VSS"]


def place(sizes, footprints):
    """The dac_matrix placement; footprints maps master names to their boxes."""
    site_master = cells.dac_site(sizes)
    low_master = cells.dac_lowsite(sizes)
    unit = sizes["unit"]
    pitch, height = site.geometry(unit)
    rows = site.bus_rows(unit)
    site_box = footprints["dac_site"]
    pitch_x = snap(8 * pitch)
    pitch_y = snap(height + ROW_RISE)
    block = Placement("dac_matrix", ports())

    # sites, row 0 at the top
    def row_y(row):
        return snap((ROWS - 1 - row) * pitch_y)

    for row in range(ROWS):
        for column in range(COLUMNS):
            origin = (snap(column * pitch_x), row_y(row))
            if (row, column) == LOW_SITE:
                block.place("XLOW", low_master, footprints["dac_lowsite"], origin,
                            VB="VB", VSS="VSS", **{name: name for name in LOW_PAIRS})
            else:
                block.place(f"XS{row}_{column}", site_master, site_box, origin,
                            NS=net_name(row, column), VB="VB", VSS="VSS")

    outer = frame(block, sizes, footprints, [row_y(row) for row in range(ROWS)], COLUMNS * 8)

    # NS lanes down to the bottom edge
    bottom = snap(outer.y1 - PIN_LENGTH)
    centre = unit.w / 2
    for row in range(ROWS):
        y = snap(row_y(row) + rows["ns"])
        for column in range(COLUMNS):
            x0 = column * pitch_x
            if (row, column) == LOW_SITE:
                lanes = {name: snap(x0 + pair * pitch + centre + LANE_OFFSET)
                         for name, pair in LOW_PAIRS.items()}
            else:
                lanes = {net_name(row, column): snap(x0 + row * pitch + centre - LANE_OFFSET)}
            for name, x in lanes.items():
                block.wire(MET2, Box(x - LINE / 2, bottom, x + LINE / 2, y + LINE / 2), name)
                via(block, VIA1, x, y, name)
                block.pin(name, MET2, Box(x - LINE / 2, bottom, x + LINE / 2, bottom + 0.5))

    block.pin("VSS", MET1, Box(outer.x1, outer.y1, outer.x1 + RING_WIDTH, outer.y1 + RING_WIDTH))
    block.check()
    return block


def frame(block, sizes, footprints, row_ys, pairs):
    """Dummies, guard ring, VSS straps and the VB spine around rows of sites.

    row_ys holds the origin y of each row of sites, top row first, and pairs
    the gate pairs across a row.  Returns the outer edge of the guard ring.
    """
    pair_master = cells.dac_dummy(sizes)
    unit_master = cells.dac_dummy_unit(sizes)
    unit = sizes["unit"]
    pitch, height = site.geometry(unit)
    _, unit_height = site.geometry(unit, 1)
    rows = site.bus_rows(unit)
    tap_offset = -(site.TAP_GAP + site.TAP_WIDTH / 2)

    # dummies on the sites' own tap columns
    above = snap(row_ys[0] + height + ROW_RISE)
    below = snap(row_ys[-1] - (unit_height + ROW_RISE))
    count = 0
    for y in row_ys:
        for k in (-1, pairs):
            block.place(f"XD{count}", pair_master, footprints["dac_dummy"], (snap(k * pitch), y), VSS="VSS")
            count += 1
    for y in (above, below):
        for k in range(-1, pairs + 1):
            block.place(f"XD{count}", unit_master, footprints["dac_dummy_unit"],
                        (snap(k * pitch), y), VSS="VSS")
            count += 1

    # guard ring around the dummies
    outer = block.bbox().grown(RING_GAP + RING_WIDTH)
    block.ring(outer, RING_WIDTH, "p", "VSS")
    ring_low, ring_high = snap(outer.y1 + RING_WIDTH / 2), snap(outer.y2 - RING_WIDTH / 2)

    # VSS straps in met2 over every tap column, ring to ring
    tap_columns = [snap(k * pitch + tap_offset) for k in range(-1, pairs + 2)]
    for x in tap_columns:
        block.wire(MET2, Box(x - LINE / 2, ring_low, x + LINE / 2, ring_high), "VSS")
        for y in (ring_low, ring_high):
            via(block, VIA1, x, y, "VSS")

    # met3 straps over the middle of every row, via2 on every strap
    middles = [y + height / 2 for y in row_ys]
    middles += [y + unit_height / 2 for y in (above, below)]
    for middle in middles:
        y = snap(middle)
        block.wire(MET3, Box(outer.x1, y - STRAP_M3 / 2, outer.x2, y + STRAP_M3 / 2), "VSS")
        for x in tap_columns:
            via(block, VIA2, x, y, "VSS")

    # VB spine over the middle of the first pair, on every row's VB bus
    spine_x = snap(unit.w / 2)
    vb_rows = [snap(y + rows["vb"]) for y in row_ys]
    block.wire(MET2, Box(spine_x - LINE / 2, min(vb_rows) - 0.2, spine_x + LINE / 2,
                         outer.y2 + PIN_LENGTH), "VB")
    for y in vb_rows:
        via(block, VIA1, spine_x, y, "VB")
    block.pin("VB", MET2, Box(spine_x - LINE / 2, outer.y2 + PIN_LENGTH - 0.5,
                              spine_x + LINE / 2, outer.y2 + PIN_LENGTH))
    return outer
