# ------------------------------------------------------------------------------
# array.py  placement of dac_array: matrix, switch rows, channel, decoder
# ------------------------------------------------------------------------------
"""The matrix, the switch rows and the decoder share x, so every NS pin of
the matrix stands right above the NS pin of its switch cell, and every
decoder output stands near the D pin that it drives.  Each NS line leaves
the matrix on its met2 lane, steps up to met4 through one via2 and one via3
in the gap, and drops straight to the rows.  The rows' VSS trunks rise into
the matrix and land on its lowest met3 ground strap, so both share one
ground.

Below the rows, the permutation channel joins every decoder output to its
D pin.  The rows' pins for the outputs, VCAS, CLK and the supplies carry on
down over the decoder on met4, which the decoder leaves free, to the bottom
edge, where the decoder's D pins are too.
"""

from .channel import Route, Tap, draw as draw_channel, height as channel_height
from ..layout.canvas import Box, LayoutError
from ..layout.tech import MET2, MET3, MET4, VIA2, VIA3, snap
from ..placement import Placement, via
from .switchrows import LANE

GAP = 3.0               # matrix's lowest shape to the rows' top edge
STEP = 1.5              # via stack below the matrix's pins
DOWN = {"VSS": 2.0, "DVDD": 2.0, "IOUTP": 1.0, "IOUTN": 1.0, "VCAS": LANE, "CLK": 0.4}
CLEAR = 0.8             # CLK's drop to the nearest met4 in the channel
PIN_LENGTH = 0.5


def ports(decoder, rows, matrix):
    """The decoder's inputs, the rows' shared nets and the matrix's bias; NS and D lines stay inside."""
    inside = {port for port in rows.ports if port.startswith(("NS_", "D_"))}
    found = [port for port in decoder.ports if port.startswith("D") and port[1:].isdigit()]
    found += [port for port in rows.ports if port not in inside]
    return found + [port for port in matrix.ports if port not in inside and port not in found]


def centre(box):
    return round((box.x1 + box.x2) / 2, 3)


def free_x(near, taken, low, high):
    """The x nearest to near, within low to high, at least CLEAR from every x in taken."""
    step = 0.005
    for k in range(int((high - low) / step) + 1):
        for x in (near + k * step, near - k * step):
            if low <= x <= high and all(abs(x - other) >= CLEAR for other in taken):
                return snap(x)
    raise LayoutError(f"no met4 room for CLK near x = {near}")


def place(matrix, rows, decoder, matrix_box, rows_box, decoder_box, targets):
    """dac_array from the three placements, the bounding boxes of their drawn cells,
    and {decoder output: D pin} of the sequence."""
    block = Placement("dac_array", ports(decoder, rows, matrix))
    y_rows = snap(matrix_box.y1 - GAP - rows_box.y2)
    block.place("XMATRIX", matrix, matrix_box, (0, 0), **{port: port for port in matrix.ports})
    block.place("XROWS", rows, rows_box, (0, y_rows), **{port: port for port in rows.ports})

    # NS lines: met2 down from the matrix pin, up to met4, down to the rows' pin
    top_pins = {pin.name: pin.box for pin in rows.pins if pin.name.startswith("NS_")}
    step = snap(matrix_box.y1 - STEP)
    for pin in matrix.pins:
        if not pin.name.startswith("NS_"):
            continue
        x = centre(pin.box)
        below = top_pins.get(pin.name)
        if below is None:
            raise LayoutError(f"the rows have no pin {pin.name}")
        if abs(centre(below) - x) > 1e-6:
            raise LayoutError(f"{pin.name}: the matrix pin at x = {x} and the rows' pin are not in line")
        block.wire(MET2, Box(x - pin.box.width / 2, step, x + pin.box.width / 2, pin.box.y2), pin.name)
        via(block, VIA2, x, step, pin.name, alone=True)
        via(block, VIA3, x, step, pin.name, alone=True)
        block.wire(MET4, Box(x - LANE / 2, y_rows + below.y1, x + LANE / 2, step), pin.name)

    # the rows' VSS trunks up to the matrix's lowest ground strap
    strap = min((w.box for w in matrix.wires if w.layer == MET3 and w.net == "VSS"), key=lambda b: b.y1)
    strap_y = round((strap.y1 + strap.y2) / 2, 3)
    trunks = [w for w in rows.wires if w.layer == MET4 and w.net in ("VSS", "DVDD") and w.box.height > LANE * 10]
    if not any(w.net == "VSS" for w in trunks):
        raise LayoutError("the rows have no VSS trunk")
    for wire in trunks:
        if wire.net == "VSS":
            x = centre(wire.box)
            block.wire(MET4, Box(wire.box.x1, y_rows + wire.box.y2, wire.box.x2, strap_y), "VSS")
            via(block, VIA3, x, strap_y, "VSS")

    # channel: routes, supply taps, and CLK moved clear of the D drops
    rows_pins = {pin.name: pin.box for pin in rows.pins}
    routes = channel_routes(rows, decoder, targets)
    taps = [Tap(w.net, centre(w.box), w.box.width, True) for w in decoder.wires
            if w.layer == MET2 and w.net in ("VSS", "DVDD") and w.box.y2 >= decoder_box.y2 - 1e-6
            and w.box.height > 10]
    taps += [Tap(w.net, centre(w.box), w.box.width, False) for w in trunks]
    drops = [route.high for route in routes] + [tap.x for tap in taps if not tap.below]
    drops += [centre(rows_pins[net]) for net in ("IOUTP", "IOUTN", "VCAS")]
    clk = centre(rows_pins["CLK"])
    clk_drop = free_x(clk, drops, clk - 20, clk + 20)
    routes.append(Route("CLK", clk, clk_drop, upward=False))
    channel_top = snap(y_rows + rows_box.y1)
    channel_bottom = snap(channel_top - channel_height(routes))
    draw_channel(block, routes, taps, channel_bottom, channel_top)
    for wire in trunks:
        if wire.box.y1 > rows_box.y1:
            block.wire(MET4, Box(wire.box.x1, channel_top, wire.box.x2, y_rows + wire.box.y1 + LANE), wire.net)

    # decoder under the channel
    y_decoder = snap(channel_bottom - decoder_box.y2)
    nets = {port: targets.get(port, port) for port in decoder.ports}
    block.place("XDECODER", decoder, decoder_box, (0, y_decoder), **nets)
    bottom = y_decoder + decoder_box.y1

    # rows' pins down over the decoder to the bottom edge
    block.wire(MET4, Box(clk_drop - DOWN["CLK"] / 2, bottom, clk_drop + DOWN["CLK"] / 2, channel_bottom), "CLK")
    for net in ("IOUTP", "IOUTN", "VCAS"):
        x = centre(rows_pins[net])
        block.wire(MET4, Box(x - LANE / 2, channel_bottom, x + LANE / 2, channel_top), net)
        block.wire(MET4, Box(x - DOWN[net] / 2, bottom, x + DOWN[net] / 2, channel_bottom), net)
    for net in ("VSS", "DVDD"):
        x = centre(rows_pins[net])
        block.wire(MET4, Box(x - LANE / 2, channel_bottom, x + LANE / 2, channel_top), net)
        block.wire(MET4, Box(x - DOWN[net] / 2, bottom, x + DOWN[net] / 2, channel_bottom), net)

    # pins: the decoder's inputs, the rows' nets at the bottom edge, the matrix's where they lie
    for pin in decoder.pins:
        if pin.name in block.ports and pin.name not in DOWN:
            box = pin.box
            block.pin(pin.name, pin.layer, Box(box.x1, box.y1 + y_decoder, box.x2, box.y2 + y_decoder))
    for net in ("VSS", "DVDD", "IOUTP", "IOUTN", "VCAS", "CLK"):
        x = clk_drop if net == "CLK" else centre(rows_pins[net])
        block.pin(net, MET4, Box(x - LANE / 2, bottom, x + LANE / 2, bottom + PIN_LENGTH))
    for pin in matrix.pins:
        if pin.name in block.ports and not any(p.name == pin.name for p in block.pins):
            block.pin(pin.name, pin.layer, pin.box)
    block.check()
    return block


def channel_routes(rows, decoder, targets):
    """One route from every decoder output pin to the D pin it drives."""
    rows_pins = {pin.name: pin.box for pin in rows.pins}
    routes = []
    for pin in decoder.pins:
        if pin.name not in targets:
            continue
        target = targets[pin.name]
        if target not in rows_pins:
            raise LayoutError(f"the rows have no pin {target} for output {pin.name}")
        routes.append(Route(target, centre(pin.box), centre(rows_pins[target])))
    missing = sorted(set(targets) - {pin.name for pin in decoder.pins})
    if missing:
        raise LayoutError(f"the decoder has no pin {missing[0]}")
    return routes
