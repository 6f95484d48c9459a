# ------------------------------------------------------------------------------
# site.py  layout of the source sites dac_site and dac_lowsite
# ------------------------------------------------------------------------------
"""Eight gate pairs side by side, each pair two units along the channel
axis that share the drain row between them (the architecture's 8 rows of 2,
with rows running along y).  A unit drawn as a series stack has its gates
one after another between its source and drain rows, with bare diffusion
between them.  A pair of two-device stacks therefore reads up the channel
axis as source row (VSS), source-side gate, inner gap, drain-side gate,
drain row (NS), drain-side gate, inner gap, source-side gate and source row
(VSS).  A p+ tap column on VSS stands between neighbouring pairs and at both
ends.  Met1 buses run across the site: VB under the gate contacts, VSS on
the two outer source rows, and the drain bus on the middle row.  A met2
strap over each tap column joins both VSS buses and the tap.

Sites tile on their end tap columns.  The right column of one site lies
on the left column of the next, so the x pitch is the pair pitch times the
number of pairs.  The VB and VSS buses run the full width and join across
that seam.  The drain bus is cut into one segment for each run of pairs on
the same drain net, and every segment stops inside the end tap columns to
keep the drains of abutting sites apart.  Each segment carries its pin at
its left end.

With the 4.92 um unit of two 10.58 um devices in series, rows of sites stack
DRC-clean in the kit's KLayout deck at y pitches from 44.42 to 44.46 um,
the diffusion height of 43.61 um plus 0.81 to 0.85 um, and a row of dummy
units above or below a row of sites only at rises from 0.84 to 0.85 um
(studies/row_pitch.py, in steps of 0.01 um).  Over that range the tap columns of the two rows
overlap or abut and join.  Below it the li1 at the ends of the two tap
columns comes closer than li.3 allows, and LVTN spacing (lvtn.2) fails
under 0.74 um.  Above it tap spacing (difftap.3) fails.  Another unit
length moves the tap contacts, so the study must be run again.

The upper unit of a pair may have its gate on the source net (the
low-order site's spare).  Its part of the poly bar, which holds every gate
of its stack, is then cut off from the lower unit's and tied in li1 to the
tap column on its right.
"""

import klayout.db as kdb

from ..cells import NMOS_LVT
from .canvas import Box, Canvas, LayoutError
from .devices import (BAR_GAP, BAR_WIDTH, SD_ROW, STRIP, TAP_HEIGHT, device_height, finger_span,
                      mosfet, tap)
from .tech import BOUNDARY, LI1, LICON, MCON, MET1, MET2, NPC, POLY, RULES, snap

TAP_GAP = 0.37       # tap column to diffusion, above difftap.3 with the implants apart
TAP_WIDTH = TAP_HEIGHT  # tap column across, the devices' tap strip
PAIR_GAP = 1.5       # diffusion to the next pair's diffusion, room for bar, npc and tap
GATE_Y = -0.295      # centre of the gate contact row below the diffusion
PIN_LENGTH = 0.5


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def geometry(unit, fingers=2):
    """Pitch and height of the site for a unit device size.

    fingers=1 gives the height of a single unit, as the dummy row draws it.
    """
    pitch = snap(unit.w + PAIR_GAP)
    height = device_height(unit.l, fingers, unit.series)
    return pitch, height


def unit_span(unit):
    """One unit along the channel axis between its source and drain rows."""
    return finger_span(unit.l, unit.series)


def bus_rows(unit):
    """Centre y of each met1 bus."""
    span = unit_span(unit)
    return {"vss_low":  SD_ROW / 2,
            "ns":       SD_ROW + span + SD_ROW / 2,
            "vss_high": 2 * (SD_ROW + span) + SD_ROW / 2,
            "vb":       GATE_Y}


def source_rows(unit, fingers=2):
    """Centre y of every source row, each of which carries a VSS bus."""
    span = unit_span(unit)
    return [round(k * (SD_ROW + span) + SD_ROW / 2, 3) for k in range(0, fingers + 1, 2)]


def outline(unit, pairs, fingers=2):
    """The site's boundary: tap implants left and right, gate contacts below."""
    pitch, height = geometry(unit, fingers)
    enc = RULES.implant_diff_enc
    return Box(-TAP_GAP - TAP_WIDTH - enc, -0.6 - enc,
               pairs * pitch - TAP_GAP + enc, height + 0.25 + enc)


# ------------------------------------------------------------------------------
# Pairs, taps and ground
# ------------------------------------------------------------------------------

def frame(canvas, kind, unit, pairs, fingers=2):
    """Gate pairs, tap columns, the VSS buses and the met2 straps.

    With fingers=1 each pair is a single unit, source row below and drain
    row above, and only the lower source row carries a VSS bus.  Returns
    the x centres of the tap columns, left to right.
    """
    pitch, height = geometry(unit, fingers)
    sources = source_rows(unit, fingers)

    # gate pairs and the tap column left of each, and one after the last
    tap_x = []
    for k in range(pairs + 1):
        x0 = round(k * pitch, 3)
        if k < pairs:
            mosfet(canvas.moved(kdb.DTrans(kdb.DVector(x0, 0))), kind, unit.w, unit.l, fingers,
                   unit.series)
        column = Box(x0 - TAP_GAP - TAP_WIDTH, -0.6, x0 - TAP_GAP, height + 0.25)
        tap(canvas, "p", column)
        tap_x.append(round(x0 - TAP_GAP - TAP_WIDTH / 2, 3))

    # VSS buses, full width
    left = tap_x[0] - TAP_WIDTH / 2
    right = tap_x[-1] + TAP_WIDTH / 2
    for y in sources:
        canvas.box(MET1, Box(left, y - STRIP / 2, right, y + STRIP / 2))

    # tap columns reach every source bus through mcon, and a met2 strap
    half = RULES.mcon / 2
    land = RULES.via1 / 2 + RULES.m2_via1_enc_end
    for x in tap_x:
        for y in sources:
            canvas.box(MCON, Box(x - half, y - half, x + half, y + half))
            canvas.via1(x, y)
        canvas.box(MET2, Box(x - STRIP / 2, sources[0] - land, x + STRIP / 2, sources[-1] + land))
    return tap_x


def tie_upper_gate(canvas, unit, pair, tap_right):
    """Cut the upper unit's gates of one pair off the poly bar and tie them to a tap column.

    Every gate of a stacked upper unit stays on the bar above the drain row.
    tap_right is the x centre of the tap column right of the pair.
    """
    pitch, _ = geometry(unit)
    span = unit_span(unit)
    bar_left = round(pair * pitch + unit.w + BAR_GAP, 3)
    bar_right = round(bar_left + BAR_WIDTH, 3)

    # cut the bar where it crosses the drain row
    gap = canvas.place(Box(bar_left, SD_ROW + span, bar_right, 2 * SD_ROW + span))
    dbu = canvas.layout.dbu
    cut = kdb.DBox(gap.x1, gap.y1, gap.x2, gap.y2).to_itype(dbu)
    shapes = canvas.cell.shapes(canvas.index(POLY))
    hit = list(shapes.each_overlapping(cut))
    if len(hit) != 1:
        raise LayoutError(f"pair {pair}: expected one poly bar across the drain row, found {len(hit)}")
    pieces = kdb.Region(hit[0].polygon) - kdb.Region(cut)
    shapes.erase(hit[0])
    shapes.insert(pieces)

    # poly contact halfway along the upper unit, li1 across to the tap
    x = bar_left + RULES.poly_licon_enc
    y = snap(2 * SD_ROW + 1.5 * span - RULES.licon / 2)
    contact = Box(x, y, x + RULES.licon, y + RULES.licon)
    canvas.box(LICON, contact)
    canvas.box(NPC, contact.grown(RULES.npc_licon_enc))
    enc = RULES.li_licon_enc_end
    canvas.box(LI1, Box(contact.x1 - enc, contact.y1 - enc, tap_right + RULES.licon / 2, contact.y2 + enc))


# ------------------------------------------------------------------------------
# Source sites
# ------------------------------------------------------------------------------

def _plan(cell_description):
    """Bias and ground nets, and for each pair its drain net and whether its upper gate is tied off."""
    units = cell_description.devices
    name = cell_description.name
    if not units or len(units) % 2:
        raise LayoutError(f"{name} needs an even number of units")
    first = units[0]
    for unit in units:
        if (unit.kind, unit.size) != (first.kind, first.size):
            raise LayoutError(f"unit {unit.name} differs from {first.name}; the site draws equal units")
    if first.kind != NMOS_LVT or first.size.fingers != 1:
        raise LayoutError("the site draws single-finger nfet_01v8_lvt units")
    bias, ground = first.g, first.s
    if bias == ground:
        raise LayoutError(f"{name}: the first unit must have its gate on the bias net")
    for unit in units:
        if unit.s != ground or unit.b != ground:
            raise LayoutError(f"unit {unit.name} must have source and body on {ground}")

    pairs = []
    for k in range(0, len(units), 2):
        lower, upper = units[k], units[k + 1]
        if lower.d != upper.d:
            raise LayoutError(f"units {lower.name} and {upper.name} share a drain row but not a net")
        if lower.d in (bias, ground):
            raise LayoutError(f"units {lower.name} and {upper.name} must drain onto their own net")
        if lower.g != bias or upper.g not in (bias, ground):
            raise LayoutError(f"units {lower.name} and {upper.name}: lower gate on {bias}, "
                              f"upper gate on {bias} or {ground}")
        pairs.append((lower.d, upper.g == ground))

    seen = []
    for net, _ in pairs:
        if net in seen and seen[-1] != net:
            raise LayoutError(f"{name}: the pairs on {net} must stand side by side")
        seen.append(net)
    return bias, ground, pairs


def segments(pairs):
    """Runs of pairs on one drain net, as (net, first pair, last pair)."""
    runs = []
    for k, (net, _) in enumerate(pairs):
        if runs and runs[-1][0] == net:
            runs[-1] = (net, runs[-1][1], k)
        else:
            runs.append((net, k, k))
    return runs


def draw(cell_description, layout):
    bias, ground, pairs = _plan(cell_description)
    first = cell_description.devices[0]
    unit = first.size

    top = layout.create_cell(cell_description.name)
    canvas = Canvas(layout, top)
    pitch, height = geometry(unit)
    rows = bus_rows(unit)
    tap_x = frame(canvas, first.kind, unit, len(pairs))
    left = tap_x[0] - TAP_WIDTH / 2
    right = tap_x[-1] + TAP_WIDTH / 2

    # VB bus, full width
    y = rows["vb"]
    canvas.box(MET1, Box(left, y - STRIP / 2, right, y + STRIP / 2))
    canvas.port(MET1, bias, Box(left, y - STRIP / 2, left + PIN_LENGTH, y + STRIP / 2))

    # drain bus segments, each inside the tap columns at its ends
    y = rows["ns"]
    for net, start, end in segments(pairs):
        x1, x2 = round(start * pitch, 3), round(end * pitch + unit.w, 3)
        canvas.box(MET1, Box(x1, y - STRIP / 2, x2, y + STRIP / 2))
        canvas.port(MET1, net, Box(x1, y - STRIP / 2, x1 + PIN_LENGTH, y + STRIP / 2))

    # spare units, gate to ground
    for k, (_, tied) in enumerate(pairs):
        if tied:
            tie_upper_gate(canvas, unit, k, tap_x[k + 1])

    mid = rows["ns"]
    canvas.port(MET2, ground, Box(tap_x[0] - STRIP / 2, mid + 1.0, tap_x[0] + STRIP / 2, mid + 1.5))
    canvas.box(BOUNDARY, outline(unit, len(pairs)))
    return top
