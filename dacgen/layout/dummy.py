# ------------------------------------------------------------------------------
# dummy.py  layout of the dummies dac_dummy and dac_dummy_unit
# ------------------------------------------------------------------------------
"""A dummy is one gate pair of the source site (dac_dummy) or one unit
(dac_dummy_unit) with its tap columns and VSS buses, drawn by the site's own
frame, so its units are drawn exactly as a site's and give the sites the
same surroundings.  The gate and drain rows carry met1 bars like the site's
VB and NS buses, and a met1 strap over the poly bar ties both to the VSS
buses.  Those two bars stop short of both tap columns because a dummy abuts
source sites and other dummies on a shared tap column, where the site's VB
bus reaches the column's far edge.

Every outer terminal of a dummy unit is on VSS.  A unit drawn as a series
stack keeps the bare diffusion between its gates without any contact, as a
live unit does.  That inner node floats between two devices whose gates are
on VSS, so neither of them ever conducts.
"""

from ..cells import NMOS_LVT
from .canvas import Box, Canvas, LayoutError
from .devices import BAR_GAP, STRIP
from .site import bus_rows, frame, outline, source_rows
from .tech import BOUNDARY, MET1, MET2, RULES


def draw(cell_description, layout):
    units = cell_description.devices
    ports = cell_description.ports
    name = cell_description.name
    if len(units) not in (1, 2) or len(ports) != 1:
        raise LayoutError(f"{name}: a dummy draws one unit or one gate pair, with one port")
    ground = ports[0]
    first = units[0]
    for unit in units:
        if (unit.kind, unit.size) != (first.kind, first.size):
            raise LayoutError(f"unit {unit.name} differs from {first.name}")
        if set(unit.nets) != {ground}:
            raise LayoutError(f"unit {unit.name} must have every terminal on {ground}")
    if first.kind != NMOS_LVT or first.size.fingers != 1:
        raise LayoutError("the dummy draws single-finger nfet_01v8_lvt units")

    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    unit = first.size
    fingers = len(units)
    rows = bus_rows(unit)
    sources = source_rows(unit, fingers)
    tap_x = frame(canvas, first.kind, unit, 1, fingers)

    # gate and drain bars, out to the gate contact
    top_row = max(sources[-1], rows["ns"])
    contact_x1 = unit.w + BAR_GAP + RULES.poly_licon_enc
    strap = Box(contact_x1 - RULES.m1_mcon_enc_end, rows["vb"] - STRIP / 2,
                contact_x1 + RULES.licon + RULES.m1_mcon_enc_end, top_row + STRIP / 2)
    for key in ("vb", "ns"):
        y = rows[key]
        canvas.box(MET1, Box(0, y - STRIP / 2, strap.x2, y + STRIP / 2))

    # strap over the poly bar to the VSS buses
    canvas.box(MET1, strap)

    # port on the left column's met2, over the lower VSS via
    x, y = tap_x[0], sources[0]
    canvas.port(MET2, ground, Box(x - STRIP / 2, y - STRIP / 2, x + STRIP / 2, y + STRIP / 2))
    canvas.box(BOUNDARY, outline(unit, 1, fingers))
    return top
