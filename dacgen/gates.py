# ------------------------------------------------------------------------------
# gates.py  descriptions of the static CMOS gate library
# ------------------------------------------------------------------------------
"""The gates are fixed sizes, not sizer roles, so each description takes the
sizes table only to match the cell descriptions and leaves it unread.

A gate of drive N has N fingers on every device.  Devices in series are
separate devices joined by an inner net (N1, N2), drawn as one stack of
fingers across one diffusion."""

from .cells import NMOS, PMOS, Cell
from .sizes import Size

SUPPLY = "DVDD"
GROUND = "VSS"
GATE_PORTS = ["A", "Y", SUPPLY, GROUND]

# finger of each device, um
NMOS_FINGER = Size(w=0.65, l=0.15, fingers=1)
PMOS_FINGER = Size(w=1.0, l=0.15, fingers=1)

INVERTER_DRIVES = (1, 2, 4, 8, 16, 32)
LOGIC_DRIVES = (1, 2)


def _size(finger, drive):
    return Size(finger.w, finger.l, drive)


def _series(cell, prefix, kind, inputs, top, bottom, drive):
    """Devices from top to bottom in series, one per input, inner nets N1, N2, ..."""
    finger = NMOS_FINGER if kind == NMOS else PMOS_FINGER
    body = GROUND if kind == NMOS else SUPPLY
    nets = [top] + [f"{prefix}{k}" for k in range(1, len(inputs))] + [bottom]
    for k, net in enumerate(inputs):
        cell.add(f"M{prefix}{net}", kind, _size(finger, drive), nets[k], net, nets[k + 1], body)


def _parallel(cell, kind, inputs, top, bottom, drive):
    finger = NMOS_FINGER if kind == NMOS else PMOS_FINGER
    body = GROUND if kind == NMOS else SUPPLY
    letter = "N" if kind == NMOS else "P"
    for net in inputs:
        cell.add(f"M{letter}{net}", kind, _size(finger, drive), top, net, bottom, body)


def inverter(drive):
    """The description of dac_inv_DRIVE: DRIVE fingers of each device."""
    cell = Cell(f"dac_inv_{drive}", list(GATE_PORTS))
    cell.add("MN", NMOS, _size(NMOS_FINGER, drive), "Y", "A", GROUND, GROUND)
    cell.add("MP", PMOS, _size(PMOS_FINGER, drive), "Y", "A", SUPPLY, SUPPLY)
    return cell


def nand(inputs, drive):
    """Y = !(A B ...): NMOS in series from Y to VSS, PMOS in parallel."""
    cell = Cell(f"dac_nand{len(inputs)}_{drive}", list(inputs) + ["Y", SUPPLY, GROUND])
    _series(cell, "N", NMOS, inputs, "Y", GROUND, drive)
    _parallel(cell, PMOS, inputs, "Y", SUPPLY, drive)
    return cell


def nor(inputs, drive):
    """Y = !(A + B + ...): PMOS in series from DVDD to Y, NMOS in parallel."""
    cell = Cell(f"dac_nor{len(inputs)}_{drive}", list(inputs) + ["Y", SUPPLY, GROUND])
    _series(cell, "P", PMOS, list(reversed(inputs)), SUPPLY, "Y", drive)
    _parallel(cell, NMOS, inputs, "Y", GROUND, drive)
    return cell


def aoi21(drive):
    """Y = !(A1 A2 + B)."""
    cell = Cell(f"dac_aoi21_{drive}", ["A1", "A2", "B", "Y", SUPPLY, GROUND])
    size_n, size_p = _size(NMOS_FINGER, drive), _size(PMOS_FINGER, drive)
    cell.add("MNA1", NMOS, size_n, "Y", "A1", "N1", GROUND)
    cell.add("MNA2", NMOS, size_n, "N1", "A2", GROUND, GROUND)
    cell.add("MNB", NMOS, size_n, "Y", "B", GROUND, GROUND)
    cell.add("MPA1", PMOS, size_p, "P1", "A1", SUPPLY, SUPPLY)
    cell.add("MPA2", PMOS, size_p, "P1", "A2", SUPPLY, SUPPLY)
    cell.add("MPB", PMOS, size_p, "Y", "B", "P1", SUPPLY)
    return cell


def oai21(drive):
    """Y = !((A1 + A2) B)."""
    cell = Cell(f"dac_oai21_{drive}", ["A1", "A2", "B", "Y", SUPPLY, GROUND])
    size_n, size_p = _size(NMOS_FINGER, drive), _size(PMOS_FINGER, drive)
    cell.add("MNA1", NMOS, size_n, "N1", "A1", GROUND, GROUND)
    cell.add("MNA2", NMOS, size_n, "N1", "A2", GROUND, GROUND)
    cell.add("MNB", NMOS, size_n, "Y", "B", "N1", GROUND)
    cell.add("MPA1", PMOS, size_p, "Y", "A1", "P1", SUPPLY)
    cell.add("MPA2", PMOS, size_p, "P1", "A2", SUPPLY, SUPPLY)
    cell.add("MPB", PMOS, size_p, "Y", "B", SUPPLY, SUPPLY)
    return cell


def _describer(name, make, *args):
    def describe(sizes=None):
        return make(*args)
    describe.__name__ = name
    return describe


GATES = {f"dac_inv_{drive}": _describer(f"dac_inv_{drive}", inverter, drive)
         for drive in INVERTER_DRIVES}
for _drive in LOGIC_DRIVES:
    for _name, _make, _args in ((f"dac_nand2_{_drive}", nand, (["A", "B"], _drive)),
                                (f"dac_nand3_{_drive}", nand, (["A", "B", "C"], _drive)),
                                (f"dac_nor2_{_drive}", nor, (["A", "B"], _drive)),
                                (f"dac_nor3_{_drive}", nor, (["A", "B", "C"], _drive)),
                                (f"dac_aoi21_{_drive}", aoi21, (_drive,)),
                                (f"dac_oai21_{_drive}", oai21, (_drive,))):
        GATES[_name] = _describer(_name, _make, *_args)

# logic of every gate, for the switch-level tests and the decoder's own model
LOGIC = {"inv":   lambda p: not p["A"],
         "nand2": lambda p: not (p["A"] and p["B"]),
         "nand3": lambda p: not (p["A"] and p["B"] and p["C"]),
         "nor2":  lambda p: not (p["A"] or p["B"]),
         "nor3":  lambda p: not (p["A"] or p["B"] or p["C"]),
         "aoi21": lambda p: not ((p["A1"] and p["A2"]) or p["B"]),
         "oai21": lambda p: not ((p["A1"] or p["A2"]) and p["B"])}


def function(name):
    """The logic of gate NAME (dac_KIND_DRIVE) as a function of its input values."""
    kind = name.split("_")[1]
    return LOGIC[kind]
