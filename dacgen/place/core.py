# ------------------------------------------------------------------------------
# core.py  placement of dac10_core: the array and the bias
# ------------------------------------------------------------------------------
"""The reference units stand to the left of the matrix, level with its top
rows and in its orientation, and the bias generator stands under them.  VB
leaves the reference through its top pin and joins the matrix's VB pin over
a met3 line along the top edge, which carries the IREF pin.  NSR, PG and VB
drop from the reference to the generator's top pins through three met3
jogs.

The generator's VCAS, DVDD and VSS run down the left side on met2 and turn
right on met3 under the array: VCAS to the rows' VCAS line, DVDD and VSS
to the array's own pins, which carry on down to the bottom edge.  The
reference's guard ring joins the VSS line on met4.  The analog and digital
grounds of the array meet on the channel's VSS bus, and the bias ground
joins them on the VSS pin's stub under the array.
"""

from ..layout.canvas import Box, LayoutError
from ..layout.tech import MET2, MET3, MET4, VIA1, VIA2, VIA3, snap
from ..placement import Placement, via
from .array import DOWN

NAME = "dac10_core"
BITS = [f"D{bit}" for bit in range(9, -1, -1)]
PORTS = BITS + ["CLK", "IOUTP", "IOUTN", "IREF", "AVDD", "DVDD", "VSS"]
GAP = 3.0                # reference and generator to the array
JOG = 1.5                # between the jogs under the reference
LINE = 0.3               # met2 and met3 signal lines
RAIL = 1.0               # met3 supply lines under the array
TOP_LINE = 1.0           # VB and IREF along the top edge
BELOW = {"VCAS": 2.0, "DVDD": 3.5, "VSS": 5.0}   # met3 lines under the array's bottom edge
EDGE = 7.0               # array's bottom edge to the core's
PIN_LENGTH = 0.5


def centre(box):
    return round((box.x1 + box.x2) / 2, 3)


def place(array, reference, biasgen, array_box, reference_box, biasgen_box, biasgen_pins):
    """dac10_core from the array and reference placements, the generator's
    description, the three bounding boxes and the generator's {pin: Box}."""
    block = Placement(NAME, PORTS)
    for name in ("VB", "NSR", "PG", "VCAS", "AVDD", "DVDD", "VSS"):
        if name not in biasgen_pins:
            raise LayoutError(f"dac_biasgen has no pin {name}")
    array_pins = {pin.name: pin for pin in array.pins}
    reference_pins = {pin.name: pin for pin in reference.pins}

    # array, reference level with the matrix's top, generator under it
    block.place("XARRAY", array, array_box, (0, 0),
                **{port: ("IREF" if port == "VB" else port) for port in array.ports})
    right = array_box.x1 - GAP
    ref_x = snap(right - reference_box.x2)
    ref_y = snap(array_pins["VB"].box.y2 - reference_pins["VB"].box.y2)
    block.place("XREF", reference, reference_box, (ref_x, ref_y), NSR="NSR", PG="PG", VB="IREF", VSS="VSS")
    jogs_top = snap(ref_y + reference_box.y1)
    gen_x = snap(right - biasgen_box.x2)
    gen_y = snap(jogs_top - 4 * JOG - biasgen_box.y2)
    nets = {"VB": "IREF"}
    block.place("XBIASGEN", biasgen, biasgen_box, (gen_x, gen_y),
                **{port: nets.get(port, port) for port in biasgen.ports})

    def moved(box, dx, dy):
        return Box(box.x1 + dx, box.y1 + dy, box.x2 + dx, box.y2 + dy)

    gen = {name: moved(box, gen_x, gen_y) for name, box in biasgen_pins.items()}

    # VB and IREF along the top edge
    top = snap(max(array_pins["VB"].box.y2, ref_y + reference_pins["VB"].box.y2) + TOP_LINE)
    ends = [centre(array_pins["VB"].box), snap(ref_x + centre(reference_pins["VB"].box))]
    for x, low in zip(ends, (array_pins["VB"].box.y1, ref_y + reference_pins["VB"].box.y1)):
        block.wire(MET2, Box(x - LINE / 2, low, x + LINE / 2, top), "IREF")
        via(block, VIA2, x, top, "IREF")
    block.wire(MET3, Box(min(ends) - TOP_LINE / 2, top - TOP_LINE / 2, max(ends) + TOP_LINE / 2,
                         top + TOP_LINE / 2), "IREF")
    block.pin("IREF", MET3, Box(min(ends) - TOP_LINE / 2, top - TOP_LINE / 2, min(ends) + TOP_LINE / 2,
                                top + TOP_LINE / 2))

    # jogs from the reference's bottom pins to the generator's top pins
    sides = [(net, snap(ref_x + centre(reference_pins[net].box)), centre(gen[net])) for net in ("VB", "NSR", "PG")]
    for net, x_from, _ in sides:
        for other, _, x_to in sides:
            if other != net and abs(x_from - x_to) < 2 * LINE + 0.3:
                raise LayoutError(f"the generator's {other} pin lies under the reference's {net} line")
    for k, net in enumerate(("VB", "NSR", "PG")):
        pin = reference_pins[net].box
        x_from = snap(ref_x + centre(pin))
        x_to = centre(gen[net])
        y = snap(jogs_top - (k + 1) * JOG)
        wire_net = nets.get(net, net)
        block.wire(MET2, Box(x_from - LINE / 2, y, x_from + LINE / 2, ref_y + pin.y2), wire_net)
        block.wire(MET2, Box(x_to - LINE / 2, gen[net].y1, x_to + LINE / 2, y), wire_net)
        via(block, VIA2, x_from, y, wire_net)
        via(block, VIA2, x_to, y, wire_net)
        block.wire(MET3, Box(min(x_from, x_to) - LINE / 2, y - LINE / 2, max(x_from, x_to) + LINE / 2,
                             y + LINE / 2), wire_net)

    # supplies and VCAS under the array
    array_bottom = array_box.y1
    bottom = snap(array_bottom - EDGE)
    for net, depth in BELOW.items():
        x = centre(gen[net])
        y = snap(array_bottom - depth)
        width = RAIL if net != "VCAS" else LINE
        target = centre(array_pins[net].box)
        block.wire(MET2, Box(x - width / 2, y, x + width / 2, gen[net].y2), net)
        via(block, VIA2, x, y, net)
        block.wire(MET3, Box(x - width / 2, y - width / 2, target + width / 2, y + width / 2), net)
        via(block, VIA3, target, y, net)
        low = y - width / 2 if net == "VCAS" else bottom
        block.wire(MET4, Box(target - DOWN[net] / 2, low, target + DOWN[net] / 2, array_pins[net].box.y2), net)

    # the reference's guard ring to the VSS line
    ring = reference_pins["VSS"].box
    x = snap(ref_x + centre(ring))
    y_ring = snap(ref_y + centre(Box(0, ring.y1, 0, ring.y2)))
    y_vss = snap(array_bottom - BELOW["VSS"])
    via(block, VIA1, x, y_ring, "VSS")
    via(block, VIA2, x, y_ring, "VSS", alone=True)
    via(block, VIA3, x, y_ring, "VSS", alone=True)
    block.wire(MET4, Box(x - RAIL / 2, y_vss - RAIL / 2, x + RAIL / 2, y_ring), "VSS")
    via(block, VIA3, x, y_vss, "VSS")
    block.wire(MET3, Box(x - RAIL / 2, y_vss - RAIL / 2, centre(gen["VSS"]), y_vss + RAIL / 2), "VSS")

    # AVDD straight down to the bottom edge
    avdd = gen["AVDD"]
    block.wire(MET2, Box(avdd.x1, bottom, avdd.x2, avdd.y2), "AVDD")
    block.pin("AVDD", MET2, Box(avdd.x1, bottom, avdd.x2, bottom + PIN_LENGTH))

    # the array's pins carried down to the bottom edge
    for name in BITS + ["CLK", "IOUTP", "IOUTN", "DVDD", "VSS"]:
        pin = array_pins[name]
        half = DOWN.get(name, pin.box.width) / 2
        x = centre(pin.box)
        if name not in BELOW:
            block.wire(pin.layer, Box(x - half, bottom, x + half, pin.box.y2), name)
        block.pin(name, pin.layer, Box(x - half, bottom, x + half, bottom + PIN_LENGTH))
    block.check()
    return block
