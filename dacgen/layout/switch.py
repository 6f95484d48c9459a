# ------------------------------------------------------------------------------
# switch.py  layout of the switch cell dac_switch
# ------------------------------------------------------------------------------
"""Devices stacked bottom to top in the description's order, left aligned.

Every terminal leaves its device to the right on a met1 strip, which runs to
a vertical met2 column of its net and lands there on a via1.  The columns
stand side by side right of the widest device, one per net, in the order
the nets first appear, so the tail column sits next to the tail devices.
Substrate taps on the NMOS body net stand between NMOS devices; every PMOS
shares one n-well with a well tap on the PMOS body net.
"""

import klayout.db as kdb

from ..cells import PMOS
from .canvas import Box, Canvas, LayoutError
from .devices import STRIP, TAP_HEIGHT, device_extent, mosfet, tap
from .tech import BOUNDARY, MCON, MET1, MET2, NWELL, RULES

COLUMN_PITCH = 0.40     # met2 column pitch: 0.26 wide, m2.2 space 0.14
COLUMN_WIDTH = 0.26
GAP = 0.6               # outline to outline between stacked elements
TAP_LENGTH = 1.5        # tap element along x, four contacts
TAPS_EVERY = 4          # NMOS devices between substrate taps
WELL_MARGIN = 0.2       # n-well beyond the outlines of its elements
VIA_LAND = RULES.via1 / 2 + RULES.m1_via1_enc_end


def draw(cell_description, layout):
    devices = cell_description.devices
    kinds = [device.kind == PMOS for device in devices]
    if kinds != sorted(kinds):
        raise LayoutError("dac_switch stacks every NMOS below every PMOS; list them so")
    nbody = {d.b for d in devices if d.kind != PMOS}
    pbody = {d.b for d in devices if d.kind == PMOS}
    if len(nbody) > 1 or len(pbody) > 1:
        raise LayoutError("one body net for the NMOS and one for the PMOS")

    top = layout.create_cell(cell_description.name)
    canvas = Canvas(layout, top)
    width = max(device_extent(d.size.w, d.size.l, d.size.fingers).x2 for d in devices)
    width = max(width, TAP_LENGTH)
    x_first = round(width + 0.3 + COLUMN_WIDTH / 2, 3)

    nets = cell_description.nets()
    column_x = {net: round(x_first + k * COLUMN_PITCH, 3) for k, net in enumerate(nets)}
    landings = {net: [] for net in nets}

    def to_column(net, strip, y_offset):
        """Extend a local met1 strip to its net's column and land it there."""
        x = column_x[net]
        y = round((strip.y1 + strip.y2) / 2 + y_offset, 3)
        canvas.box(MET1, Box(strip.x2 - 0.01, y - STRIP / 2, x + VIA_LAND, y + STRIP / 2))
        canvas.via1(x, y)
        landings[net].append(y)

    # stack: a substrate tap first and after every few NMOS, the PMOS in one well
    y = 0.0
    well_bottom = well_top = None
    nmos_since_tap = TAPS_EVERY
    elements = []
    for device in devices:
        if device.kind != PMOS and nmos_since_tap == TAPS_EVERY:
            elements.append(("ptap", None))
            nmos_since_tap = 0
        if device.kind == PMOS and elements and elements[-1][0] != "pmos":
            elements.append(("ntap", None))
        elements.append(("pmos" if device.kind == PMOS else "nmos", device))
        if device.kind != PMOS:
            nmos_since_tap += 1

    for role, device in elements:
        if device is None:
            net = next(iter(nbody)) if role == "ptap" else next(iter(pbody))
            enc = RULES.implant_diff_enc
            base = y + enc
            box = Box(0, base, TAP_LENGTH, base + TAP_HEIGHT)
            li, cuts = tap(canvas, "p" if role == "ptap" else "n", box)
            for cut in cuts:
                canvas.box(MCON, cut)
            centre = (cuts[0].y1 + cuts[0].y2) / 2
            strip = canvas.box(MET1, Box(cuts[0].x1 - RULES.m1_mcon_enc_end, centre - STRIP / 2,
                                         cuts[-1].x2 + RULES.m1_mcon_enc_end, centre + STRIP / 2))
            to_column(net, strip, 0)
            bottom, y_next = y, round(base + TAP_HEIGHT + enc + GAP, 3)
            if role == "ntap":
                well_bottom = bottom - WELL_MARGIN
        else:
            size = device.size
            outline = device_extent(size.w, size.l, size.fingers)
            origin = round(y - outline.y1, 3)
            drawn = mosfet(canvas.moved(kdb.DTrans(kdb.DVector(0, origin))),
                           device.kind, size.w, size.l, size.fingers)
            for role_name, strip in drawn.terminals:
                net = {"source": device.s, "drain": device.d, "gate": device.g}[role_name]
                to_column(net, strip, origin)
            bottom, y_next = y, round(origin + outline.y2 + GAP, 3)
        if role in ("ntap", "pmos"):
            well_top = y_next - GAP + WELL_MARGIN
        y = y_next

    # n-well over the PMOS group and its tap
    if well_bottom is not None:
        canvas.box(NWELL, Box(-RULES.lvtn_gate_enc - WELL_MARGIN, well_bottom,
                              width + WELL_MARGIN, well_top))

    # met2 columns and port pins on them
    for net, ys in landings.items():
        if not ys:
            continue
        x = column_x[net]
        column = Box(x - COLUMN_WIDTH / 2, min(ys) - VIA_LAND, x + COLUMN_WIDTH / 2, max(ys) + VIA_LAND)
        canvas.box(MET2, column)
        if net in cell_description.ports:
            canvas.port(MET2, net, column)
    missing = [p for p in cell_description.ports if not landings.get(p)]
    if missing:
        raise LayoutError(f"ports {missing} reach no device")

    right = x_first + (len(nets) - 1) * COLUMN_PITCH + COLUMN_WIDTH / 2
    canvas.box(BOUNDARY, Box(-RULES.lvtn_gate_enc - WELL_MARGIN, -WELL_MARGIN,
                             right + 0.1, y - GAP + WELL_MARGIN))
    return top
