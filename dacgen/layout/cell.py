# ------------------------------------------------------------------------------
# cell.py  layout of the current cell dac_cell
# ------------------------------------------------------------------------------
"""The source site sits above the switch cell, joined by one straight met2
NS line as long as the longest column of the 8 x 8 matrix.  The switch cell
is mirrored so that its cascode and tail devices face the site and the line
never runs over the latch and driver.  A VSS line runs beside the NS line at
minimum spacing, as the neighbouring lines of a column channel would, and
joins the ground of both instances.
"""

import klayout.db as kdb

from . import site, switch
from .canvas import Box, Canvas, LayoutError
from .devices import device_height
from .tech import BOUNDARY, MET1, MET2, PIN, RULES, snap

MATRIX_ROWS = 8
SITE_GAP = 2.0          # VSS line to the site's boundary
JOG_BELOW = 1.0         # VSS jog under the site's boundary
WRITERS = {"dac_site": site.draw, "dac_switch": switch.draw}


def ns_line_length(site_height, switch_height, unit):
    """The longest NS run of the matrix, in um.

    It starts at the middle of the top site of a column, passes seven more
    sites, the dummy row (one unit device with its contacts) and the guard
    ring, and crosses the near switch row to reach the far one.
    """
    dummy_row = device_height(unit.l, 1, unit.series) + 1.0
    guard_ring = 2.0
    return snap((MATRIX_ROWS - 0.5) * site_height + dummy_row + guard_ring + switch_height)


def pins(layout, cell):
    """{port: [(metal layer, Box)]} of a drawn cell, in its own coordinates."""
    found = {}
    for metal, pin_layer in PIN.items():
        index = layout.find_layer(*pin_layer)
        if index is None:
            continue
        shapes = list(cell.shapes(index).each())
        boxes = [s.dbbox() for s in shapes if s.is_box()]
        for text in (s for s in shapes if s.is_text()):
            point = text.dtext.trans.disp
            for box in boxes:
                if box.contains(kdb.DPoint(point.x, point.y)):
                    found.setdefault(text.text_string, []).append(
                        (metal, Box(box.left, box.bottom, box.right, box.top)))
    return found


def placed_pin(layout, instance_cell, trans, port, layer=None):
    """The pin box of one port of a placed cell, in the parent's coordinates."""
    candidates = [(metal, box) for metal, box in pins(layout, instance_cell).get(port, [])
                  if layer is None or metal == layer]
    if not candidates:
        raise LayoutError(f"{instance_cell.name} has no pin {port}")
    metal, box = candidates[0]
    moved = trans * kdb.DBox(box.x1, box.y1, box.x2, box.y2)
    return metal, Box(moved.left, moved.bottom, moved.right, moved.top)


def draw(cell_description, layout):
    instances = {i.master.name: i for i in cell_description.instances}
    if set(instances) != {"dac_site", "dac_switch"} or len(cell_description.instances) != 2:
        raise LayoutError("dac_cell places exactly one dac_site and one dac_switch")
    if instances["dac_site"].nets["NS"] != instances["dac_switch"].nets["NS"]:
        raise LayoutError("the site and the switch must share the NS net")

    cells = {name: WRITERS[name](instance.master, layout) for name, instance in instances.items()}
    top = layout.create_cell(cell_description.name)
    canvas = Canvas(layout, top)

    # switch, mirrored so that its cascode faces up
    switch_box = cells["dac_switch"].dbbox()
    switch_trans = kdb.DTrans(kdb.DTrans.M0, kdb.DVector(0, switch_box.top))
    top.insert(kdb.DCellInstArray(cells["dac_switch"].cell_index(), switch_trans))
    _, ns_column = placed_pin(layout, cells["dac_switch"], switch_trans, "NS", MET2)
    _, vss_column = placed_pin(layout, cells["dac_switch"], switch_trans, "VSS", MET2)
    ns_x, vss_x = ns_column.centre[0], vss_column.centre[0]
    if vss_x <= ns_x:
        raise LayoutError("the VSS column must lie right of the NS column")

    # site above, its NS row one line length above the top of the NS column
    site_description = instances["dac_site"].master
    unit = site_description.devices[0].size
    site_box = cells["dac_site"].dbbox()
    length = ns_line_length(site_box.height(), switch_box.height(), unit)
    _, site_ns = placed_pin(layout, cells["dac_site"], kdb.DTrans(), "NS", MET1)
    site_x = snap(vss_x + SITE_GAP - site_box.left)
    site_y = snap(ns_column.y2 + length - site_ns.centre[1])
    site_trans = kdb.DTrans(kdb.DVector(site_x, site_y))
    top.insert(kdb.DCellInstArray(cells["dac_site"].cell_index(), site_trans))
    _, site_ns = placed_pin(layout, cells["dac_site"], site_trans, "NS", MET1)
    _, site_vss = placed_pin(layout, cells["dac_site"], site_trans, "VSS", MET2)

    # NS line: met2 straight up, via1 and met1 into the site's NS bus
    half = ns_column.width / 2
    ns_y = site_ns.centre[1]
    land = RULES.via1 / 2 + RULES.m2_via1_enc_end
    canvas.box(MET2, Box(ns_x - half, ns_column.y2 - 0.01, ns_x + half, ns_y + land))
    canvas.via1(ns_x, ns_y)
    canvas.box(MET1, Box(ns_x, site_ns.y1, site_ns.x1 + 0.01, site_ns.y2))

    # VSS line beside it, a jog under the site, and up the site's first strap
    jog_y = snap(site_trans.disp.y + site_box.bottom - JOG_BELOW)
    strap_x = site_vss.centre[0]
    canvas.box(MET2, Box(vss_x - half, vss_column.y2 - 0.01, vss_x + half, jog_y + half))
    canvas.box(MET2, Box(vss_x - half, jog_y - half, strap_x + half, jog_y + half))
    canvas.box(MET2, Box(strap_x - half, jog_y - half, strap_x + half, site_vss.y2))

    # ports on the instances' own pins
    for port in cell_description.ports:
        owner = "dac_site" if port == "VB" else "dac_switch"
        trans = site_trans if owner == "dac_site" else switch_trans
        net_port = next(p for p, net in instances[owner].nets.items() if net == port)
        metal, box = placed_pin(layout, cells[owner], trans, net_port)
        canvas.box(metal, box)
        canvas.port(metal, port, box)

    bound = top.dbbox()
    canvas.box(BOUNDARY, Box(bound.left, bound.bottom, bound.right, bound.top))
    return top
