# ------------------------------------------------------------------------------
# switch.py  layout of the switch cell dac_switch
# ------------------------------------------------------------------------------
"""The cell is folded into stacks that stand side by side, as the
description numbers them.  In each stack the devices sit bottom to top in
the description's order, left aligned, with substrate taps between NMOS
devices and every PMOS in one n-well with its well tap.

Every terminal leaves its device to the right on a met1 strip, which runs
to a vertical met2 column of its net right of the stack and lands there on
a via1.  A net used in several stacks has a column in each, joined by a
met3 jumper above the stacks.
"""

import klayout.db as kdb

from ..cells import PMOS, Cell
from .canvas import Box, Canvas, LayoutError
from .devices import STRIP, TAP_HEIGHT, device_extent, mosfet, tap
from .tech import BOUNDARY, MCON, MET1, MET2, MET3, NWELL, RULES

COLUMN_PITCH = 0.45     # met2 column pitch: room for a via2 landing beside a column
COLUMN_WIDTH = 0.26
GAP = 0.6               # outline to outline between stacked elements
TAP_LENGTH = 1.5        # tap element along x, four contacts
TAPS_EVERY = 4          # NMOS devices between substrate taps
WELL_MARGIN = 0.2       # n-well beyond the outlines of its elements
STACK_GAP = 1.5         # last column of one stack to the next stack's devices
JUMPER_PITCH = 0.7      # met3 jumpers above the stacks
VIA_LAND = RULES.via1 / 2 + RULES.m1_via1_enc_end
VIA2_LAND = RULES.via2 / 2 + RULES.m2_via2_enc_end

# Row strips.  The output strips run in a channel of their own below the
# devices, 3 um apart, because they become the output buses.  Across the
# devices they picked up 0.14 pF to 0.2 pF from the cells' own nets.
STRIP_Y = {"IOUTN": -4.2, "IOUTP": -1.2, "VSS": 1.0, "NS": 1.8, "VCAS": 2.6, "DVDD": 3.4,
           "D": 4.2, "CLK": 5.0}
STRIPS = tuple(STRIP_Y)
STRIP_WIDTH = 0.4
SHORT_STRIPS = ("NS",)


def strip_y(port):
    """Centre of a port's row strip above the cell's first element."""
    return STRIP_Y[port]


def left_edge():
    return -RULES.lvtn_gate_enc - WELL_MARGIN


def _nets(devices):
    return Cell("", [], list(devices)).nets()


def _elements(devices):
    """Taps and devices of one stack, bottom to top."""
    elements, since_tap = [], TAPS_EVERY
    for device in devices:
        if device.kind != PMOS and since_tap == TAPS_EVERY:
            elements.append(("ptap", None))
            since_tap = 0
        if device.kind == PMOS and elements and elements[-1][0] != "pmos":
            elements.append(("ntap", None))
        elements.append(("pmos" if device.kind == PMOS else "nmos", device))
        if device.kind != PMOS:
            since_tap += 1
    return elements


def _stack(canvas, devices, x0, nbody, pbody):
    """Draw one stack from x0; returns its nets' column x, landings, top and right edge."""
    width = max(max(device_extent(d.size.w, d.size.l, d.size.fingers, d.size.series).x2 for d in devices),
                TAP_LENGTH)
    x_first = round(x0 + width + 0.3 + COLUMN_WIDTH / 2, 3)
    column_x = {net: round(x_first + k * COLUMN_PITCH, 3) for k, net in enumerate(_nets(devices))}
    landings = {net: [] for net in column_x}
    here = canvas.moved(kdb.DTrans(kdb.DVector(x0, 0)))

    def to_column(net, strip, y_offset):
        x = column_x[net] - x0
        y = round((strip.y1 + strip.y2) / 2 + y_offset, 3)
        here.box(MET1, Box(strip.x2 - 0.01, y - STRIP / 2, x + VIA_LAND, y + STRIP / 2))
        here.via1(x, y)
        landings[net].append(y)

    y = 0.0
    well_bottom = well_top = None
    for role, device in _elements(devices):
        if device is None:
            net = nbody if role == "ptap" else pbody
            enc = RULES.implant_diff_enc
            base = y + enc
            li, cuts = tap(here, "p" if role == "ptap" else "n", Box(0, base, TAP_LENGTH, base + TAP_HEIGHT))
            for cut in cuts:
                here.box(MCON, cut)
            centre = (cuts[0].y1 + cuts[0].y2) / 2
            strip = here.box(MET1, Box(cuts[0].x1 - RULES.m1_mcon_enc_end, centre - STRIP / 2,
                                       cuts[-1].x2 + RULES.m1_mcon_enc_end, centre + STRIP / 2))
            to_column(net, Box(strip.x1 - x0, strip.y1, strip.x2 - x0, strip.y2), 0)
            y_next = round(base + TAP_HEIGHT + enc + GAP, 3)
            if role == "ntap":
                well_bottom = y - WELL_MARGIN
        else:
            size = device.size
            outline = device_extent(size.w, size.l, size.fingers, size.series)
            origin = round(y - outline.y1, 3)
            drawn = mosfet(here.moved(kdb.DTrans(kdb.DVector(0, origin))),
                           device.kind, size.w, size.l, size.fingers, size.series)
            for role_name, strip in drawn.terminals:
                net = {"source": device.s, "drain": device.d, "gate": device.g}[role_name]
                to_column(net, strip, origin)
            y_next = round(origin + outline.y2 + GAP, 3)
        if role in ("ntap", "pmos"):
            well_top = y_next - GAP + WELL_MARGIN
        y = y_next

    if well_bottom is not None:
        here.box(NWELL, Box(-RULES.lvtn_gate_enc - WELL_MARGIN, well_bottom, width + WELL_MARGIN, well_top))
    right = x_first + (len(column_x) - 1) * COLUMN_PITCH + COLUMN_WIDTH / 2
    return column_x, landings, y - GAP, right


def draw(cell_description, layout):
    devices = cell_description.devices
    numbers = sorted({d.stack for d in devices})
    stacks = [[d for d in devices if d.stack == k] for k in numbers]
    for stack in stacks:
        kinds = [device.kind == PMOS for device in stack]
        if kinds != sorted(kinds):
            raise LayoutError("dac_switch stacks every NMOS below every PMOS; list them so")
    nbody = {d.b for d in devices if d.kind != PMOS}
    pbody = {d.b for d in devices if d.kind == PMOS}
    if len(nbody) != 1 or len(pbody) > 1:
        raise LayoutError("one body net for the NMOS and one for the PMOS")
    nbody, pbody = nbody.pop(), (pbody.pop() if pbody else None)

    top = layout.create_cell(cell_description.name)
    canvas = Canvas(layout, top)

    # stacks left to right
    columns, x0, height, right = [], 0.0, 0.0, 0.0
    for stack in stacks:
        column_x, landings, stack_top, right = _stack(canvas, stack, x0, nbody, pbody)
        columns.append((column_x, landings))
        height = max(height, stack_top)
        x0 = round(right + STACK_GAP + RULES.lvtn_gate_enc + WELL_MARGIN, 3)

    # nets of several stacks: met3 jumpers above every stack
    spans = {}
    shared = [net for net in _nets(devices) if sum(net in c for c, _ in columns) > 1]
    for k, net in enumerate(shared):
        y = round(height + 0.6 + k * JUMPER_PITCH, 3)
        xs = [c[net] for c, _ in columns if net in c]
        for x in xs:
            canvas.via2(x, y)
        half = RULES.m3_width / 2
        canvas.box(MET3, Box(min(xs) - half, y - half, max(xs) + half, y + half))
        for c, landings in columns:
            if net in c:
                landings[net].append(y)
    top_edge = height + 0.6 + max(len(shared) - 1, 0) * JUMPER_PITCH + VIA2_LAND

    # each port's first column reaches its row strip
    strips = {}
    for port in cell_description.ports:
        if port not in STRIPS:
            raise LayoutError(f"{cell_description.name}: port {port} has no row strip")
        column_x, landings = next(((c, l) for c, l in columns if port in c), (None, None))
        if column_x is None:
            raise LayoutError(f"ports ['{port}'] reach no device")
        landings[port].append(strip_y(port))
        strips[port] = column_x[port]

    # met2 columns, and each port's pin on its first column
    pinned = set()
    for column_x, landings in columns:
        for net, ys in landings.items():
            if not ys:
                continue
            x = column_x[net]
            column = Box(x - COLUMN_WIDTH / 2, min(ys) - VIA_LAND, x + COLUMN_WIDTH / 2, max(ys) + VIA_LAND)
            canvas.box(MET2, column)
            if net in cell_description.ports and net not in pinned:
                canvas.port(MET2, net, column)
                pinned.add(net)
    missing = [p for p in cell_description.ports if p not in pinned]
    if missing:
        raise LayoutError(f"ports {missing} reach no device")

    # row strips on met3
    edge = round(right + 0.1, 3)
    for port, x in strips.items():
        y = strip_y(port)
        canvas.via2(x, y)
        end = x + RULES.via2 / 2 + RULES.m3_via2_enc if port in SHORT_STRIPS else edge
        strip = Box(left_edge(), y - STRIP_WIDTH / 2, end, y + STRIP_WIDTH / 2)
        canvas.box(MET3, strip)
        canvas.port(MET3, port, strip)

    ys = [strip_y(port) for port in strips]
    strip_top = max(ys) + STRIP_WIDTH / 2 + RULES.m3_space / 2
    strip_bottom = min(ys) - STRIP_WIDTH / 2 - RULES.m3_space / 2
    canvas.box(BOUNDARY, Box(left_edge(), min(-WELL_MARGIN, strip_bottom),
                             edge, max(top_edge, height + WELL_MARGIN, strip_top)))
    return top
