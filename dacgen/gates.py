# ------------------------------------------------------------------------------
# gates.py  descriptions of the static CMOS gate library
# ------------------------------------------------------------------------------
"""The gates are fixed sizes, not sizer roles, so each description takes the
sizes table only to match the cell descriptions and leaves it unread."""

from .cells import NMOS, PMOS, Cell
from .sizes import Size

GATE_PORTS = ["A", "Y", "DVDD", "VSS"]

# finger of each device, um
NMOS_FINGER = Size(w=0.65, l=0.15, fingers=1)
PMOS_FINGER = Size(w=1.0, l=0.15, fingers=1)

INVERTER_DRIVES = (1, 2, 4, 8, 16, 32)


def inverter(drive):
    """The description of dac_inv_DRIVE: DRIVE fingers of each device."""
    cell = Cell(f"dac_inv_{drive}", list(GATE_PORTS))
    cell.add("MN", NMOS, Size(NMOS_FINGER.w, NMOS_FINGER.l, drive), "Y", "A", "VSS", "VSS")
    cell.add("MP", PMOS, Size(PMOS_FINGER.w, PMOS_FINGER.l, drive), "Y", "A", "DVDD", "DVDD")
    return cell


def _describer(drive):
    def describe(sizes=None):
        return inverter(drive)
    describe.__name__ = f"dac_inv_{drive}"
    return describe


GATES = {f"dac_inv_{drive}": _describer(drive) for drive in INVERTER_DRIVES}
