# ------------------------------------------------------------------------------
# devices.py  MOSFET and tap drawing on SKY130
# ------------------------------------------------------------------------------
"""Devices are drawn with the gate fingers running along x.

Diffusion spans x from 0 to the finger width.  Source and drain rows
alternate up the device, starting with a source row at y = 0.  The fingers
join in a poly bar right of the diffusion, whose contact sits below the
device, so every terminal leaves to the right on its own met1 strip.

A series stack draws each finger as several equal gates between the same
two contacted rows.  The diffusion between two gates of a stack is left
bare, without licon, li1 or metal, so it is the stack's inner node.
"""

from dataclasses import dataclass, field

from .canvas import Box, LayoutError
from .tech import (DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LVTN, LI1,
                   MCON, MET1, RULES, GRID, snap)

# ------------------------------------------------------------------------------
# Device kinds
# ------------------------------------------------------------------------------

KINDS = {
    "nfet_01v8_lvt": {"implant": NSDM, "lvt": True,  "well": False},
    "nfet_01v8":     {"implant": NSDM, "lvt": False, "well": False},
    "pfet_01v8":     {"implant": PSDM, "lvt": False, "well": True},
    "pfet_01v8_lvt": {"implant": PSDM, "lvt": True,  "well": True},
}

# Kit bins this project draws within (W per finger, L), in um
BINS = {
    "nfet_01v8_lvt": {"w": (0.42, 100.0), "l": (0.15, 20.2)},
    "nfet_01v8":     {"w": (0.42, 100.0), "l": (0.15, 100.0)},
    "pfet_01v8":     {"w": (0.42, 100.0), "l": (0.15, 100.0)},
    "pfet_01v8_lvt": {"w": (0.42, 100.0), "l": (0.35, 100.0)},
}

# ------------------------------------------------------------------------------
# Geometry constants
# ------------------------------------------------------------------------------

SD_ROW     = 0.29    # contact row between fingers, licon with 0.06 to each gate
CUT_SPACE  = 0.19    # licon and mcon share one pitch so mcons stack on licons
STRIP      = 0.26    # met1 strip height, room for a via1 with its enclosure
BAR_GAP    = 0.15    # diffusion to poly bar, above poly.4 and poly.8
BAR_WIDTH  = 0.27    # poly bar, licon with poly.8 enclosure
GATE_CUT_Y = -0.38   # bottom of the gate licon, below the first contact row
TAP_HEIGHT = 0.41    # tap strip, licon with 0.12 enclosure
MARGIN_BELOW = 0.48  # npc of the gate contact below y = 0
MARGIN_ABOVE = 0.18  # LVT layer above the top row
INNER_GAP  = 0.21    # bare diffusion between stacked gates, poly.2


@dataclass
class Drawn:
    """Where a drawn device's terminals and outline lie, in the canvas's own coordinates."""
    outline: Box
    terminals: list = field(default_factory=list)   # (role, met1 strip)
    diffusion: Box = None


def check_size(kind, width, length, series=1):
    if kind not in KINDS:
        raise LayoutError(f"unknown device kind {kind!r}")
    low, high = BINS[kind]["w"]
    if not low <= width <= high:
        raise LayoutError(f"{kind} finger width {width} um is outside {low} to {high} um")
    low, high = BINS[kind]["l"]
    if not low <= length <= high:
        raise LayoutError(f"{kind} length {length} um is outside {low} to {high} um")
    if isinstance(series, bool) or not isinstance(series, int) or series < 1:
        raise LayoutError(f"a stack needs a whole number of devices, not {series!r}")


def finger_span(length, series=1):
    """One finger along the channel axis: its gates and the bare gaps between them."""
    return round(series * length + (series - 1) * INNER_GAP, 3)


def device_height(length, fingers, series=1):
    return round((fingers + 1) * SD_ROW + fingers * finger_span(length, series), 3)


def device_extent(width, length, fingers, series=1):
    """Outline of a device in its own coordinates, implants and contacts included."""
    height = device_height(length, fingers, series)
    return Box(-RULES.lvtn_gate_enc, -MARGIN_BELOW,
               width + BAR_GAP + BAR_WIDTH + 0.05, height + MARGIN_ABOVE)


# ------------------------------------------------------------------------------
# MOSFET
# ------------------------------------------------------------------------------

def mosfet(canvas, kind, width, length, fingers=1, series=1):
    """Draw a MOSFET of the given finger width, length, finger count and series stack.

    length is that of each device of the stack.
    """
    check_size(kind, width, length, series)
    if fingers < 1:
        raise LayoutError("a device needs at least one finger")
    style = KINDS[kind]
    span = finger_span(length, series)
    height = device_height(length, fingers, series)

    # diffusion and implants
    diffusion = Box(0, 0, width, height)
    canvas.box(DIFF, diffusion)
    canvas.box(style["implant"], diffusion.grown(RULES.implant_diff_enc))
    if style["lvt"]:
        canvas.box(LVTN, diffusion.grown(RULES.lvtn_gate_enc))

    drawn = Drawn(outline=device_extent(width, length, fingers, series), diffusion=diffusion)

    # source and drain rows
    for row in range(fingers + 1):
        bottom = row * (SD_ROW + span)
        role = "source" if row % 2 == 0 else "drain"
        strip = _contact_row(canvas, Box(0, bottom, width, bottom + SD_ROW))
        drawn.terminals.append((role, strip))

    # gate fingers and bar
    bar_left = width + BAR_GAP
    bar_right = bar_left + BAR_WIDTH
    top = 0.0
    for finger in range(fingers):
        for device in range(series):
            bottom = SD_ROW + finger * (SD_ROW + span) + device * (length + INNER_GAP)
            top = bottom + length
            canvas.box(POLY, Box(-RULES.poly_endcap, bottom, bar_right, top))
    canvas.box(POLY, Box(bar_left, GATE_CUT_Y - RULES.poly_licon_enc_end, bar_right, top))

    # gate contact below the device
    cut = Box(bar_left + RULES.poly_licon_enc, GATE_CUT_Y,
              bar_left + RULES.poly_licon_enc + RULES.licon, GATE_CUT_Y + RULES.licon)
    canvas.box(LICON, cut)
    canvas.box(NPC, cut.grown(RULES.npc_licon_enc))
    canvas.box(LI1, cut.grown(RULES.li_licon_enc_end))
    canvas.box(MCON, cut)
    x, y = cut.centre
    strip = Box(cut.x1 - RULES.m1_mcon_enc_end, y - STRIP / 2, cut.x2 + RULES.m1_mcon_enc_end, y + STRIP / 2)
    canvas.box(MET1, strip)
    drawn.terminals.append(("gate", strip))
    return drawn


def _contact_row(canvas, row):
    """Licons, li1, stacked mcons and a met1 strip along one diffusion row."""
    region = Box(row.x1 + RULES.diff_licon_enc_end, row.y1 + (row.height - RULES.licon) / 2,
                 row.x2 - RULES.diff_licon_enc_end, row.y1 + (row.height + RULES.licon) / 2)
    return contact_strip(canvas, region)


def contact_strip(canvas, region):
    """Licons in region, covered by li1, with an mcon on each and a met1 strip.

    Returns the met1 strip in the canvas's own coordinates, so callers can
    extend it towards their wiring.
    """
    cuts = cut_row(region)
    for cut in cuts:
        canvas.box(LICON, cut)
        canvas.box(MCON, cut)
    first, last = cuts[0], cuts[-1]
    li = Box(first.x1 - RULES.li_licon_enc_end, first.y1, last.x2 + RULES.li_licon_enc_end, first.y2)
    short = RULES.li_area / RULES.li_width - li.width
    if short > 0:
        pad = snap(short / 2)
        li = Box(li.x1 - pad, li.y1, li.x2 + pad, li.y2)
    canvas.box(LI1, li)
    y = (first.y1 + first.y2) / 2
    strip = Box(first.x1 - RULES.m1_mcon_enc_end, y - STRIP / 2,
                last.x2 + RULES.m1_mcon_enc_end, y + STRIP / 2)
    canvas.box(MET1, strip)
    return strip


def cut_row(region):
    """Square licon positions along a region one cut high, centred on the grid."""
    pitch = RULES.licon + CUT_SPACE
    count = int((region.width - RULES.licon) / pitch + 1e-9) + 1
    if region.width < RULES.licon - 1e-9:
        raise LayoutError(f"no contact fits in {region}")
    x0 = snap(region.x1 + (region.width - (count - 1) * pitch - RULES.licon) / 2 - GRID / 2)
    return [Box(x0 + k * pitch, region.y1, x0 + k * pitch + RULES.licon, region.y2)
            for k in range(count)]


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def tap(canvas, kind, box):
    """A substrate (p) or well (n) tap of diffusion box, contacted along its length.

    The tap runs along x when it is wider than tall, else along y; li1 covers
    its contacts end to end.  Returns the li1 strip and the contact boxes, in
    the canvas's own coordinates.
    """
    if kind not in ("p", "n"):
        raise LayoutError(f"tap kind must be p or n, not {kind!r}")
    canvas.box(TAP, box)
    canvas.box(PSDM if kind == "p" else NSDM, box.grown(RULES.implant_diff_enc))
    li, cuts = tap_contacts(box)
    for cut in cuts:
        canvas.box(LICON, cut)
    canvas.box(LI1, li)
    return li, cuts


def tap_contacts(box):
    """The li1 strip and the licons of a tap of diffusion box, as tap() draws them."""
    enc = RULES.tap_licon_enc
    pitch = RULES.licon + CUT_SPACE
    along_x = box.width >= box.height
    length = box.width if along_x else box.height
    across = box.height if along_x else box.width
    if across < RULES.licon + 2 * enc - 1e-9:
        raise LayoutError(f"tap {box} is too narrow for a contact")
    count = int((length - 2 * enc - RULES.licon) / pitch + 1e-9) + 1
    start = snap((length - (count - 1) * pitch - RULES.licon) / 2 - GRID / 2)
    offset = snap((across - RULES.licon) / 2 - GRID / 2)
    cuts = []
    for k in range(count):
        a = start + k * pitch
        if along_x:
            cut = Box(box.x1 + a, box.y1 + offset, box.x1 + a + RULES.licon, box.y1 + offset + RULES.licon)
        else:
            cut = Box(box.x1 + offset, box.y1 + a, box.x1 + offset + RULES.licon, box.y1 + a + RULES.licon)
        cuts.append(cut)
    ext = RULES.li_licon_enc_end
    if along_x:
        li = Box(cuts[0].x1 - ext, cuts[0].y1, cuts[-1].x2 + ext, cuts[0].y2)
    else:
        li = Box(cuts[0].x1, cuts[0].y1 - ext, cuts[0].x2, cuts[-1].y2 + ext)
    return li, cuts
