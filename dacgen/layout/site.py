# ------------------------------------------------------------------------------
# site.py  layout of the MSB source site dac_site
# ------------------------------------------------------------------------------
"""Eight gate pairs side by side, each pair two unit gates in series along
the channel axis that share the drain row between them (the architecture's
8 rows of 2, with rows running along y).  A p+ tap column on VSS stands
between neighbouring pairs.  Four met1 buses run across the site: VB under
the gate contacts, VSS on the two outer source rows, and NS on the middle
drain row.  A met2 strap over each tap column joins both VSS buses and the tap.
"""

import klayout.db as kdb

from ..cells import NMOS_LVT
from .canvas import Box, Canvas, LayoutError
from .devices import SD_ROW, STRIP, TAP_HEIGHT, device_height, mosfet, tap
from .tech import BOUNDARY, MCON, MET1, MET2, RULES, snap

TAP_GAP = 0.37       # tap column to diffusion, above difftap.3 with the implants apart
TAP_WIDTH = TAP_HEIGHT  # tap column across, the devices' tap strip
PAIR_GAP = 1.5       # diffusion to the next pair's diffusion, room for bar, npc and tap
GATE_Y = -0.295      # centre of the gate contact row below the diffusion


def geometry(unit):
    """Pitch and height of the site for a unit device size."""
    pitch = snap(unit.w + PAIR_GAP)
    height = device_height(unit.l, 2)
    return pitch, height


def draw(cell_description, layout):
    units = cell_description.devices
    if len(units) % 2:
        raise LayoutError("dac_site needs an even number of units")
    first = units[0]
    for unit in units:
        if (unit.kind, unit.size, unit.nets) != (first.kind, first.size, first.nets):
            raise LayoutError(f"unit {unit.name} differs from {first.name}; the site draws equal units")
    if first.kind != NMOS_LVT or first.size.fingers != 1:
        raise LayoutError("the site draws single-finger nfet_01v8_lvt units")
    ns, vb, vss, body = first.d, first.g, first.s, first.b
    if body != vss:
        raise LayoutError("the site ties the unit body to its source net")

    top = layout.create_cell(cell_description.name)
    canvas = Canvas(layout, top)
    unit = first.size
    pitch, height = geometry(unit)
    pairs = len(units) // 2

    # gate pairs and the tap column left of each, and one after the last
    tap_x = []
    for k in range(pairs + 1):
        x0 = round(k * pitch, 3)
        if k < pairs:
            mosfet(canvas.moved(kdb.DTrans(kdb.DVector(x0, 0))), first.kind, unit.w, unit.l, 2)
        column = Box(x0 - TAP_GAP - TAP_WIDTH, -0.6, x0 - TAP_GAP, height + 0.25)
        tap(canvas, "p", column)
        tap_x.append(round(x0 - TAP_GAP - TAP_WIDTH / 2, 3))

    # buses across the site
    left = tap_x[0] - TAP_WIDTH / 2
    right = tap_x[-1] + TAP_WIDTH / 2
    rows = {"vss_low": SD_ROW / 2,
            "ns": SD_ROW + unit.l + SD_ROW / 2,
            "vss_high": 2 * (SD_ROW + unit.l) + SD_ROW / 2,
            "vb": GATE_Y}
    bus = {}
    for key, y in rows.items():
        bus[key] = canvas.box(MET1, Box(left, y - STRIP / 2, right, y + STRIP / 2))

    # VSS: tap columns reach both source buses through mcon, and a met2 strap
    for x in tap_x:
        for key in ("vss_low", "vss_high"):
            y = rows[key]
            half = RULES.mcon / 2
            canvas.box(MCON, Box(x - half, y - half, x + half, y + half))
            canvas.via1(x, y)
        land = RULES.via1 / 2 + RULES.m2_via1_enc_end
        canvas.box(MET2, Box(x - STRIP / 2, rows["vss_low"] - land, x + STRIP / 2, rows["vss_high"] + land))

    # ports on metal of the top cell
    mid = round(rows["ns"], 3)
    canvas.port(MET1, ns, Box(left, rows["ns"] - STRIP / 2, left + 0.5, rows["ns"] + STRIP / 2))
    canvas.port(MET1, vb, Box(left, GATE_Y - STRIP / 2, left + 0.5, GATE_Y + STRIP / 2))
    canvas.port(MET2, vss, Box(tap_x[0] - STRIP / 2, mid + 1.0, tap_x[0] + STRIP / 2, mid + 1.5))

    canvas.box(BOUNDARY, outline(unit, pairs))
    return top


def outline(unit, pairs):
    """The site's boundary: tap implants left and right, gate contacts below."""
    pitch, height = geometry(unit)
    enc = RULES.implant_diff_enc
    return Box(-TAP_GAP - TAP_WIDTH - enc, -0.6 - enc,
               pairs * pitch - TAP_GAP + enc, height + 0.25 + enc)
