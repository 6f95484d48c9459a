# ------------------------------------------------------------------------------
# dummy.py  layout of the dummy pair dac_dummy
# ------------------------------------------------------------------------------
"""One gate pair of the source site with its tap columns and VSS buses,
drawn by the site's own frame.  The gate and drain rows carry met1 bars
like the site's VB and NS buses, and a met1 strap over the poly bar ties
both to the VSS buses.  Those two bars stop short of both tap columns
because a dummy abuts source sites on a shared tap column, where the
site's VB bus reaches the column's far edge.
"""

from ..cells import NMOS_LVT
from .canvas import Box, Canvas, LayoutError
from .devices import BAR_GAP, STRIP
from .site import bus_rows, frame, outline
from .tech import BOUNDARY, MET1, MET2, RULES


def draw(cell_description, layout):
    units = cell_description.devices
    ports = cell_description.ports
    if len(units) != 2 or len(ports) != 1:
        raise LayoutError("dac_dummy draws one gate pair with one port")
    ground = ports[0]
    first = units[0]
    for unit in units:
        if (unit.kind, unit.size) != (first.kind, first.size):
            raise LayoutError(f"unit {unit.name} differs from {first.name}")
        if set(unit.nets) != {ground}:
            raise LayoutError(f"unit {unit.name} must have every terminal on {ground}")
    if first.kind != NMOS_LVT or first.size.fingers != 1:
        raise LayoutError("the dummy draws single-finger nfet_01v8_lvt units")

    top = layout.create_cell(cell_description.name)
    canvas = Canvas(layout, top)
    unit = first.size
    rows = bus_rows(unit)
    tap_x = frame(canvas, first.kind, unit, 1)

    # gate and drain bars, out to the gate contact
    contact_x1 = unit.w + BAR_GAP + RULES.poly_licon_enc
    strap = Box(contact_x1 - RULES.m1_mcon_enc_end, rows["vb"] - STRIP / 2,
                contact_x1 + RULES.licon + RULES.m1_mcon_enc_end, rows["vss_high"] + STRIP / 2)
    for key in ("vb", "ns"):
        y = rows[key]
        canvas.box(MET1, Box(0, y - STRIP / 2, strap.x2, y + STRIP / 2))

    # strap over the poly bar to both VSS buses
    canvas.box(MET1, strap)

    mid = rows["ns"]
    canvas.port(MET2, ground, Box(tap_x[0] - STRIP / 2, mid + 1.0, tap_x[0] + STRIP / 2, mid + 1.5))
    canvas.box(BOUNDARY, outline(unit, 1))
    return top
