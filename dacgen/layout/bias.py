# ------------------------------------------------------------------------------
# bias.py  layout of the reference and cascode bias dac_biasgen
# ------------------------------------------------------------------------------
"""The devices stand in five stacks side by side, each drawn bottom to top
with its taps.  The NMOS stacks hold p-taps on VSS below and above their
devices.  Each PMOS stack sits in its own n-well with an n-tap at its foot
on the stack's body net, so the mirror's well is on AVDD, MPH's on DVDD and
MPL's on VCAS.

As in the switch cell, every terminal leaves its device to the right on a
met1 strip and lands on a met2 column of its net right of the stack.  Nets
of several stacks are joined by met3 rows above the stacks.  The top pins
are the upper ends of their columns.  The bottom pins are the feet of the
last column of a stack, widened to the right below the stacks.
"""

import klayout.db as kdb

from ..cells import BIAS_PORTS, NMOS_CAP, NMOS_LVT, PMOS, PMOS_LVT, Cell
from .canvas import Box, Canvas, LayoutError
from .devices import STRIP, TAP_HEIGHT, check_size, device_extent, mosfet, tap
from .tech import BOUNDARY, MCON, MET1, MET2, MET3, NWELL, RULES

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

# devices bottom to top, tap kind, and the bottom pin on the stack's last column
STACKS = ((("MC", "MNB"),  "p", None),
          (("MCAP",),      "p", "VSS"),
          (("MPD", "MPC"), "n", "AVDD"),
          (("MPH",),       "n", "DVDD"),
          (("MPL",),       "n", "VCAS"))
KINDS     = {"MC": NMOS_LVT, "MNB": NMOS_LVT, "MCAP": NMOS_CAP, "MPD": PMOS, "MPC": PMOS,
             "MPH": PMOS_LVT, "MPL": PMOS_LVT}
TOP_PINS  = ("VB", "NSR", "PG")
WIDE_PINS = ("VSS", "AVDD", "DVDD")

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

COLUMN_WIDTH = 0.3      # met2 column, also the narrow pins
COLUMN_PITCH = 0.5      # room for a via2 landing beside a column
COLUMN_GAP   = 0.3      # device outline to the first column
GAP          = 0.6      # outline to outline between stacked elements
TAP_LENGTH   = 1.5      # shortest tap along x
WELL_MARGIN  = 0.4      # n-well beyond the outlines of its elements
STACK_GAP    = 1.5      # last column of one stack to the next stack's well or implant
BASE         = 1.0      # foot of every stack, above the bottom pins
PAD_HEIGHT   = 0.6      # bottom pins up from the boundary
WIDE_PIN     = 1.0
TOP_PIN      = 0.6      # top pins down from the boundary
ROW_GAP      = 0.6      # tallest stack to the first met3 row
ROW_PITCH    = 0.7
EDGE         = 0.2      # last column or pin to the right boundary
VIA_LAND     = RULES.via1 / 2 + RULES.m1_via1_enc_end
VIA2_LAND    = RULES.via2 / 2 + RULES.m2_via2_enc_end
LAND         = max(VIA_LAND, VIA2_LAND)
LEFT         = RULES.lvtn_gate_enc + WELL_MARGIN


def plan(cell_description):
    """The stacks as lists of devices; every fault of the description raises LayoutError."""
    name = cell_description.name
    if cell_description.instances:
        raise LayoutError(f"{name}: the bias cell holds devices only")
    if list(cell_description.ports) != BIAS_PORTS:
        raise LayoutError(f"{name}: ports {cell_description.ports} are not {BIAS_PORTS}")
    devices = {}
    for device in cell_description.devices:
        size = device.size
        check_size(device.kind, size.w, size.l, size.series)
        if device.name not in KINDS:
            raise LayoutError(f"{name}: no place for device {device.name}")
        if device.kind != KINDS[device.name]:
            raise LayoutError(f"{name}: device {device.name} is a {device.kind!r}, "
                              f"drawn only as a {KINDS[device.name]!r}")
        if size.series != 1:
            raise LayoutError(f"{name}: device {device.name} is a series stack, which this cell does not draw")
        devices[device.name] = device
    missing = sorted(set(KINDS) - set(devices))
    if missing or len(devices) != len(cell_description.devices):
        raise LayoutError(f"{name}: expected each of {sorted(KINDS)} once")

    stacks = []
    for names, kind, pin in STACKS:
        members = [devices[device] for device in names]
        bodies = {device.b for device in members}
        if len(bodies) != 1:
            raise LayoutError(f"{name}: {', '.join(names)} share a tap and need one body net")
        stacks.append((members, kind, bodies.pop(), pin))
    wells = [body for _, kind, body, _ in stacks if kind == "n"]
    if len(set(wells)) != len(wells):
        raise LayoutError(f"{name}: every n-well needs its own body net, not {wells}")
    return stacks


def _column_nets(devices, body, pin):
    nets = Cell("", [], list(devices)).nets()
    if body not in nets:
        nets.append(body)
    if pin is not None:
        if pin not in nets:
            raise LayoutError(f"pin {pin} reaches no device of its stack")
        nets.remove(pin)
        nets.append(pin)
    return nets


# ------------------------------------------------------------------------------
# Stacks
# ------------------------------------------------------------------------------

def _stack(canvas, devices, kind, body, pin, x0):
    """Draw one stack from x0; returns its column x, landings, top and right edge."""
    width = max(max(device_extent(d.size.w, d.size.l, d.size.fingers).x2 for d in devices), TAP_LENGTH)
    tap_length = max(max(d.size.w for d in devices), TAP_LENGTH)
    x_first = round(x0 + width + COLUMN_GAP + COLUMN_WIDTH / 2, 3)
    column_x = {net: round(x_first + k * COLUMN_PITCH, 3)
                for k, net in enumerate(_column_nets(devices, body, pin))}
    landings = {net: [] for net in column_x}
    here = canvas.moved(kdb.DTrans(kdb.DVector(x0, 0)))

    def to_column(net, strip, y_offset):
        x = column_x[net] - x0
        y = round((strip.y1 + strip.y2) / 2 + y_offset, 3)
        here.box(MET1, Box(strip.x2 - 0.01, y - STRIP / 2, x + VIA_LAND, y + STRIP / 2))
        here.via1(x, y)
        landings[net].append(y)

    def draw_tap(y):
        enc = RULES.implant_diff_enc
        base = y + enc
        _, cuts = tap(here, kind, Box(0, base, tap_length, base + TAP_HEIGHT))
        for cut in cuts:
            here.box(MCON, cut)
        centre = (cuts[0].y1 + cuts[0].y2) / 2
        strip = Box(cuts[0].x1 - RULES.m1_mcon_enc_end, centre - STRIP / 2,
                    cuts[-1].x2 + RULES.m1_mcon_enc_end, centre + STRIP / 2)
        here.box(MET1, strip)
        to_column(body, strip, 0)
        return round(base + TAP_HEIGHT + enc + GAP, 3)

    # tap at the foot, devices above, and an NMOS stack's second tap on top
    y = draw_tap(BASE)
    for device in devices:
        size = device.size
        outline = device_extent(size.w, size.l, size.fingers)
        origin = round(y - outline.y1, 3)
        drawn = mosfet(here.moved(kdb.DTrans(kdb.DVector(0, origin))), device.kind, size.w, size.l,
                       size.fingers)
        for role, strip in drawn.terminals:
            net = {"source": device.s, "drain": device.d, "gate": device.g}[role]
            to_column(net, strip, origin)
        y = round(origin + outline.y2 + GAP, 3)
    if kind == "p":
        y = draw_tap(y)
    top = round(y - GAP, 3)

    if kind == "n":
        here.box(NWELL, Box(-LEFT, BASE - WELL_MARGIN, width + WELL_MARGIN, top + WELL_MARGIN))
    right = round(x_first + (len(column_x) - 1) * COLUMN_PITCH + COLUMN_WIDTH / 2, 3)
    return column_x, landings, top, right


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw(cell_description, layout):
    stacks = plan(cell_description)
    top_cell = layout.create_cell(cell_description.name)
    canvas = Canvas(layout, top_cell)

    # stacks left to right
    columns, x0, height, right = [], LEFT, 0.0, 0.0
    for devices, kind, body, pin in stacks:
        column_x, landings, stack_top, right = _stack(canvas, devices, kind, body, pin, x0)
        columns.append((column_x, landings, pin))
        height = max(height, stack_top)
        x0 = round(right + STACK_GAP + LEFT, 3)

    # met3 rows above the stacks for nets of several stacks
    shared = [net for net in cell_description.nets() if sum(net in c for c, _, _ in columns) > 1]
    half = RULES.m3_width / 2
    for k, net in enumerate(shared):
        y = round(height + ROW_GAP + k * ROW_PITCH, 3)
        xs = [c[net] for c, _, _ in columns if net in c]
        for x in xs:
            canvas.via2(x, y)
        canvas.box(MET3, Box(min(xs) - half, y - half, max(xs) + half, y + half))
        for c, landings, _ in columns:
            if net in c:
                landings[net].append(y)
    top_edge = round(height + ROW_GAP + max(len(shared) - 1, 0) * ROW_PITCH + LAND + TOP_PIN, 3)
    right_edge = round(right + EDGE, 3)

    # met2 columns, top pins up to the top edge, bottom pins down to y = 0
    pins = {}
    half = COLUMN_WIDTH / 2
    for column_x, landings, pin in columns:
        for net, ys in landings.items():
            x = column_x[net]
            low, high = min(ys) - LAND, max(ys) + LAND
            if net in TOP_PINS and net not in pins:
                high = top_edge
                pins[net] = Box(x - half, top_edge - TOP_PIN, x + half, top_edge)
            if net == pin:
                low = 0.0
                width = WIDE_PIN if net in WIDE_PINS else COLUMN_WIDTH
                pins[net] = Box(x - half, 0.0, x - half + width, PAD_HEIGHT)
                right_edge = max(right_edge, round(x - half + width + EDGE, 3))
            canvas.box(MET2, Box(x - half, low, x + half, high))
    for net in BIAS_PORTS:
        if net not in pins:
            raise LayoutError(f"{cell_description.name}: port {net} has no pin")
        canvas.box(MET2, pins[net])
        canvas.port(MET2, net, pins[net])

    canvas.box(BOUNDARY, Box(0, 0, right_edge, top_edge))
    return top_cell
