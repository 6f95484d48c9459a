# ------------------------------------------------------------------------------
# array.py  placement of dac_array: matrix over switch rows
# ------------------------------------------------------------------------------
"""The matrix and the switch rows share x, so every NS pin of the matrix
stands right above the NS pin of its switch cell.  Each NS line leaves the
matrix on its met2 lane, steps up to met4 through one via2 and one via3 in
the gap, and drops straight to the rows.  The rows' VSS trunks rise into the
matrix and land on its lowest met3 ground strap, so both share one ground."""

from .layout.canvas import Box, LayoutError
from .layout.tech import MET2, MET3, MET4, VIA2, VIA3, snap
from .placement import Placement, via
from .switchrows import LANE

GAP = 3.0               # matrix's lowest shape to the rows' top edge
STEP = 1.5              # via stack below the matrix's pins


def ports(matrix, rows):
    """D pins and the shared nets; NS lines stay inside."""
    inside = {port for port in rows.ports if port.startswith("NS_")}
    shared = [port for port in rows.ports if port not in inside]
    return shared + [port for port in matrix.ports if port not in inside and port not in shared]


def place(matrix, rows, matrix_box, rows_box):
    """dac_array from the two placements and the bounding boxes of their drawn cells."""
    block = Placement("dac_array", ports(matrix, rows))
    y_rows = snap(matrix_box.y1 - GAP - rows_box.y2)
    block.place("XMATRIX", matrix, matrix_box, (0, 0), **{port: port for port in matrix.ports})
    block.place("XROWS", rows, rows_box, (0, y_rows), **{port: port for port in rows.ports})

    # NS lines: met2 down from the matrix pin, up to met4, down to the rows' pin
    top_pins = {pin.name: pin.box for pin in rows.pins if pin.name.startswith("NS_")}
    step = snap(matrix_box.y1 - STEP)
    for pin in matrix.pins:
        if not pin.name.startswith("NS_"):
            continue
        x = round((pin.box.x1 + pin.box.x2) / 2, 3)
        below = top_pins.get(pin.name)
        if below is None:
            raise LayoutError(f"the rows have no pin {pin.name}")
        if abs((below.x1 + below.x2) / 2 - x) > 1e-6:
            raise LayoutError(f"{pin.name}: the matrix pin at x = {x} and the rows' pin are not in line")
        block.wire(MET2, Box(x - pin.box.width / 2, step, x + pin.box.width / 2, pin.box.y2), pin.name)
        via(block, VIA2, x, step, pin.name, alone=True)
        via(block, VIA3, x, step, pin.name, alone=True)
        block.wire(MET4, Box(x - LANE / 2, y_rows + below.y1, x + LANE / 2, step), pin.name)

    # the rows' VSS trunks up to the matrix's lowest ground strap
    strap = min((w.box for w in matrix.wires if w.layer == MET3 and w.net == "VSS"), key=lambda b: b.y1)
    strap_y = round((strap.y1 + strap.y2) / 2, 3)
    trunks = [w.box for w in rows.wires if w.layer == MET4 and w.net == "VSS" and w.box.height > LANE * 10]
    if not trunks:
        raise LayoutError("the rows have no VSS trunk")
    for box in trunks:
        x = round((box.x1 + box.x2) / 2, 3)
        block.wire(MET4, Box(box.x1, y_rows + box.y2, box.x2, strap_y), "VSS")
        via(block, VIA3, x, strap_y, "VSS")

    # pins of both parts, where they lie
    for part, y in ((matrix, 0), (rows, y_rows)):
        for pin in part.pins:
            if pin.name in block.ports and not any(p.name == pin.name for p in block.pins):
                box = pin.box
                block.pin(pin.name, pin.layer, Box(box.x1, box.y1 + y, box.x2, box.y2 + y))
    block.check()
    return block
