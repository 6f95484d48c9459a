# ------------------------------------------------------------------------------
# gates.py  layout of the static CMOS gates on one row
# ------------------------------------------------------------------------------
"""Every gate stands on one row of ROW_HEIGHT.  Bottom to top it holds a
substrate tap under the VSS rail, the NMOS diffusion, the gate contact row,
the PMOS diffusion in the n-well, and a well tap under the DVDD rail.  The
gate fingers run along y through both diffusions, so a stronger gate is
wider, not taller.

Along x a gate is a run of slots and fingers.  A slot holds a contact column
on the NMOS side, the PMOS side or both, or stays bare at the poly spacing
as the inner node of a series stack.  Both diffusions share the slots, so
every finger is one straight poly line from the NMOS to the PMOS.

Taps, rails, implants, the n-well and the NPC of the contact row run over
the full width.  Everything else keeps half its spacing from the sides, so
a gate abuts any other, either way round.  The n-well alone passes the
sides by WELL_OVERHANG, to enclose the PMOS and the well tap of a gate that
stands alone; neighbours' wells overlap there.  Inputs and outputs are met2
boxes with no other met2 or met3 near them, for a parent's via2.
"""

from dataclasses import dataclass

import klayout.db as kdb

from ..cells import NMOS, PMOS
from .canvas import Box, Canvas, LayoutError
from .devices import INNER_GAP, STRIP, TAP_HEIGHT, check_size, contact_strip, tap
from .tech import (BOUNDARY, DIFF, LI1, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL,
                   POLY, PSDM, RULES, snap)

SUPPLY = "DVDD"
GROUND = "VSS"
KINDS = (NMOS, PMOS)

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

ROW_HEIGHT    = 4.0     # every gate of the library, both taps inside
RAIL_WIDTH    = 0.5     # met1 rail over the tap's mcons
GATE_ROW_Y    = 1.81    # centre of the gate contact row
SLOT          = 0.29    # contacted slot, licon with 0.06 to each gate
SIDE_INSET    = round(RULES.diff_space / 2, 3)
TAP_INSET     = RULES.nwell_ntap_enc
WELL_OVERHANG = round(RULES.nwell_pdiff_enc - SIDE_INSET, 3)

PIN_WIDTH     = 0.4
PIN_HEIGHT    = 0.8
PIN_CLEARANCE = 0.3     # other met2 or met3 of the cell to a pin
PIN_GAP       = 0.34    # input pin to output pin

# bands of the row, from the rule values
TAP_TOP          = round(TAP_INSET + TAP_HEIGHT, 3)
NDIFF_BOTTOM     = round(TAP_TOP + max(RULES.diff_space, RULES.poly_endcap + RULES.poly_tap_space), 3)
PDIFF_TOP        = round(ROW_HEIGHT - NDIFF_BOTTOM, 3)
PAD_HALF         = RULES.via1 / 2 + RULES.m1_via1_enc
NDIFF_TOP_MAX    = round(GATE_ROW_Y - max(PAD_HALF + RULES.m1_space,
                                          RULES.licon / 2 + RULES.poly_licon_diff), 3)
PSDM_BOTTOM      = round(GATE_ROW_Y + RULES.licon / 2 + RULES.poly_licon_psdm, 3)
PDIFF_BOTTOM_MIN = round(PSDM_BOTTOM + RULES.implant_diff_enc, 3)
NWELL_BOTTOM     = snap((NDIFF_TOP_MAX + RULES.nwell_ndiff_space
                         + PDIFF_BOTTOM_MIN - RULES.nwell_pdiff_enc) / 2)
TAP_SPLIT        = round((TAP_TOP + NDIFF_BOTTOM) / 2, 3)
NPC_HALF         = RULES.licon / 2 + RULES.npc_licon_enc
OUTPUT_PIN_Y     = round(GATE_ROW_Y + PIN_HEIGHT + PIN_GAP, 3)

NMOS_WIDTH_MAX = round(NDIFF_TOP_MAX - NDIFF_BOTTOM, 3)
PMOS_WIDTH_MAX = round(PDIFF_TOP - PDIFF_BOTTOM_MIN, 3)


@dataclass
class Slot:
    nmos: str = None      # net contacted on the NMOS diffusion, None for bare
    pmos: str = None

    @property
    def bare(self):
        return self.nmos is None and self.pmos is None


@dataclass
class Plan:
    slots: list           # one more than gates
    gates: list           # input net of each finger, left to right
    nmos: object          # sizes.Size
    pmos: object
    inputs: list
    output: str


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def _inverter(name, nmos, pmos, ports):
    """Fingers side by side, sources on the even slots and the output on the odd ones."""
    if (nmos.g, nmos.d) != (pmos.g, pmos.d):
        raise LayoutError(f"{name}: an inverter's NMOS and PMOS share gate and drain")
    if (nmos.s, nmos.b) != (GROUND, GROUND) or (pmos.s, pmos.b) != (SUPPLY, SUPPLY):
        raise LayoutError(f"{name}: the NMOS needs source and body on {GROUND}, "
                          f"the PMOS on {SUPPLY}")
    missing = [net for net in (nmos.g, nmos.d) if net not in ports]
    if missing:
        raise LayoutError(f"{name}: nets {missing} are not ports")
    shape = (nmos.size.fingers, nmos.size.series)
    if shape != (pmos.size.fingers, pmos.size.series):
        raise LayoutError(f"{name}: NMOS and PMOS need equal fingers and stacks to share slots")

    fingers, series = shape
    slots, gates = [Slot(GROUND, SUPPLY)], []
    for finger in range(fingers):
        for device in range(series):
            gates.append(nmos.g)
            if device < series - 1:
                slots.append(Slot())
        slots.append(Slot(nmos.d, nmos.d) if finger % 2 == 0 else Slot(GROUND, SUPPLY))
    return Plan(slots, gates, nmos.size, pmos.size, [nmos.g], nmos.d)


def plan(description):
    """Check a description and choose how to draw it; any fault raises LayoutError."""
    name = description.name
    if description.instances:
        raise LayoutError(f"{name}: a gate holds devices only")
    for device in description.devices:
        if device.kind not in KINDS:
            raise LayoutError(f"{name}: device {device.name} is a {device.kind!r}, "
                              f"which the gate writer does not draw")
        check_size(device.kind, device.size.w, device.size.l, device.size.series)
    for port in (SUPPLY, GROUND):
        if port not in description.ports:
            raise LayoutError(f"{name}: port {port} is missing; every gate has both rails")

    nmos = [d for d in description.devices if d.kind == NMOS]
    pmos = [d for d in description.devices if d.kind == PMOS]
    if len(nmos) == 1 and len(pmos) == 1:
        layout_plan = _inverter(name, nmos[0], pmos[0], description.ports)
    else:
        raise LayoutError(f"{name}: no gate layout for {len(nmos)} NMOS and {len(pmos)} PMOS")

    if layout_plan.nmos.l != layout_plan.pmos.l:
        raise LayoutError(f"{name}: NMOS and PMOS fingers share one poly line and need one length")
    if layout_plan.nmos.w > NMOS_WIDTH_MAX or layout_plan.pmos.w > PMOS_WIDTH_MAX:
        raise LayoutError(f"{name}: the row holds NMOS fingers up to {NMOS_WIDTH_MAX} um "
                          f"and PMOS fingers up to {PMOS_WIDTH_MAX} um")
    if layout_plan.slots[0].bare or layout_plan.slots[-1].bare:
        raise LayoutError(f"{name}: both end slots need a contact")
    return layout_plan


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def positions(layout_plan):
    """Centre x of every slot, left x of every finger, and the cell width."""
    length = layout_plan.nmos.l
    slot_x, gate_x, x = [], [], SIDE_INSET
    for k, slot in enumerate(layout_plan.slots):
        width = INNER_GAP if slot.bare else SLOT
        slot_x.append(round(x + width / 2, 3))
        x = round(x + width, 3)
        if k < len(layout_plan.gates):
            gate_x.append(x)
            x = round(x + length, 3)
    return slot_x, gate_x, round(x + SIDE_INSET, 3)


def _frame(canvas, width):
    """Taps and rails, implant bands, n-well, the contact row's NPC and the boundary."""
    for kind, net, y in (("p", GROUND, TAP_INSET), ("n", SUPPLY, ROW_HEIGHT - TAP_TOP)):
        _, cuts = tap(canvas, kind, Box(SIDE_INSET, y, width - SIDE_INSET, y + TAP_HEIGHT))
        for cut in cuts:
            canvas.box(MCON, cut)
    for net, y in ((GROUND, 0.0), (SUPPLY, ROW_HEIGHT - RAIL_WIDTH)):
        rail = canvas.box(MET1, Box(0, y, width, y + RAIL_WIDTH))
        canvas.port(MET1, net, rail)

    bands = ((PSDM, 0.0, TAP_SPLIT), (NSDM, TAP_SPLIT, PSDM_BOTTOM),
             (PSDM, PSDM_BOTTOM, ROW_HEIGHT - TAP_SPLIT), (NSDM, ROW_HEIGHT - TAP_SPLIT, ROW_HEIGHT))
    for layer, bottom, top in bands:
        canvas.box(layer, Box(0, bottom, width, top))
    canvas.box(NWELL, Box(-WELL_OVERHANG, NWELL_BOTTOM, width + WELL_OVERHANG, ROW_HEIGHT))
    canvas.box(NPC, Box(0, GATE_ROW_Y - NPC_HALF, width, GATE_ROW_Y + NPC_HALF))
    canvas.box(BOUNDARY, Box(0, 0, width, ROW_HEIGHT))


def _diffusions(canvas, layout_plan, slot_x, width):
    """Both diffusions and a contact column in every contacted slot.

    Returns {(side, slot index): met1 strip}.  The columns are drawn by the
    devices' contact strip through a canvas that swaps x and y.
    """
    rows = {"nmos": Box(SIDE_INSET, NDIFF_BOTTOM, width - SIDE_INSET, NDIFF_BOTTOM + layout_plan.nmos.w),
            "pmos": Box(SIDE_INSET, PDIFF_TOP - layout_plan.pmos.w, width - SIDE_INSET, PDIFF_TOP)}
    swapped = canvas.moved(kdb.DTrans(kdb.DTrans.M45))
    half = RULES.licon / 2
    strips = {}
    for side, row in rows.items():
        canvas.box(DIFF, row)
        for k, slot in enumerate(layout_plan.slots):
            if getattr(slot, side) is None:
                continue
            x = slot_x[k]
            region = Box(row.y1 + RULES.diff_licon_enc_end, x - half,
                         row.y2 - RULES.diff_licon_enc_end, x + half)
            strip = contact_strip(swapped, region)
            strips[side, k] = Box(strip.y1, strip.x1, strip.y2, strip.x2)
    return strips


def _fingers(canvas, gate_x, length):
    for x in gate_x:
        canvas.box(POLY, Box(x, NDIFF_BOTTOM - RULES.poly_endcap, x + length, PDIFF_TOP + RULES.poly_endcap))


def _gate_contacts(canvas, xs):
    """A poly bar along the contact row over xs, with a licon at each x and li1 along them."""
    half = RULES.licon / 2
    y = GATE_ROW_Y
    canvas.box(POLY, Box(xs[0] - half - RULES.poly_licon_enc_end, y - half - RULES.poly_licon_enc,
                         xs[-1] + half + RULES.poly_licon_enc_end, y + half + RULES.poly_licon_enc))
    for x in xs:
        canvas.box(LICON, Box(x - half, y - half, x + half, y + half))
    return canvas.box(LI1, Box(xs[0] - half - RULES.li_licon_enc_end, y - half,
                               xs[-1] + half + RULES.li_licon_enc_end, y + half))


def _pin(canvas, name, x, y):
    """A met2 pin of PIN_WIDTH by PIN_HEIGHT centred on a via1 at (x, y)."""
    canvas.via1(x, y)
    box = Box(x - PIN_WIDTH / 2, y - PIN_HEIGHT / 2, x + PIN_WIDTH / 2, y + PIN_HEIGHT / 2)
    canvas.box(MET2, box)
    canvas.port(MET2, name, box)
    return box


def _route_inverter(canvas, layout_plan, slot_x, strips):
    """Sources to the rails, drains up the slots and along the contact row, and both pins."""
    slots = layout_plan.slots
    drains = [k for k, slot in enumerate(slots) if slot.nmos == layout_plan.output]
    for (side, k), strip in strips.items():
        if side == "nmos" and slots[k].nmos == GROUND:
            canvas.box(MET1, Box(strip.x1, 0, strip.x2, strip.y2))
        elif side == "pmos" and slots[k].pmos == SUPPLY:
            canvas.box(MET1, Box(strip.x1, strip.y1, strip.x2, ROW_HEIGHT))
    for k in drains:
        low, high = strips["nmos", k], strips["pmos", k]
        canvas.box(MET1, Box(low.x1, low.y1, low.x2, max(high.y2, OUTPUT_PIN_Y)))
    if len(drains) > 1:
        canvas.box(MET1, Box(slot_x[drains[0]] - STRIP / 2, GATE_ROW_Y - STRIP / 2,
                             slot_x[drains[-1]] + STRIP / 2, GATE_ROW_Y + STRIP / 2))

    # input on the first slot, whose source columns leave the contact row free
    contacted = [slot_x[k] for k, slot in enumerate(slots) if not slot.bare]
    _gate_contacts(canvas, contacted)
    x = slot_x[0]
    half = RULES.mcon / 2
    canvas.box(MCON, Box(x - half, GATE_ROW_Y - half, x + half, GATE_ROW_Y + half))
    pins = {layout_plan.inputs[0]: _pin(canvas, layout_plan.inputs[0], x, GATE_ROW_Y)}
    pins[layout_plan.output] = _pin(canvas, layout_plan.output, slot_x[drains[0]], OUTPUT_PIN_Y)
    return pins


def pin_faults(layout, cell, pins, clearance=PIN_CLEARANCE):
    """What breaks the pins' promise: size, or other met2 or met3 within clearance."""
    faults = []
    dbu = layout.dbu
    metal = kdb.Region()
    for layer in (MET2, MET3):
        index = layout.find_layer(*layer)
        if index is not None:
            metal.insert(kdb.Region(cell.begin_shapes_rec(index)))
    metal.merge()
    for name, box in pins.items():
        if min(box.width, box.height) < PIN_WIDTH - 1e-9 or max(box.width, box.height) < PIN_HEIGHT - 1e-9:
            faults.append(f"pin {name} is {box.width} x {box.height} um")
        pin = kdb.Region(kdb.Box(round(box.x1 / dbu), round(box.y1 / dbu),
                                 round(box.x2 / dbu), round(box.y2 / dbu)))
        own = metal.interacting(pin)
        if own.is_empty():
            faults.append(f"pin {name} has no met2")
        elif not (own ^ pin).is_empty():
            faults.append(f"pin {name} touches other metal")
        others = metal.not_interacting(pin)
        if not pin.separation_check(others, round(clearance / dbu)).is_empty():
            faults.append(f"pin {name} has metal within {clearance} um")
    return faults


def draw(description, layout):
    layout_plan = plan(description)
    slot_x, gate_x, width = positions(layout_plan)

    top = layout.create_cell(description.name)
    canvas = Canvas(layout, top)
    _frame(canvas, width)
    strips = _diffusions(canvas, layout_plan, slot_x, width)
    _fingers(canvas, gate_x, layout_plan.nmos.l)
    pins = _route_inverter(canvas, layout_plan, slot_x, strips)

    unpinned = [port for port in description.ports if port not in pins and port not in (SUPPLY, GROUND)]
    if unpinned:
        raise LayoutError(f"{description.name}: ports {unpinned} reach no device")
    faults = pin_faults(layout, top, pins)
    if faults:
        raise LayoutError(f"{description.name}: {'; '.join(faults)}")
    return top
