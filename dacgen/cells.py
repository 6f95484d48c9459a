# ------------------------------------------------------------------------------
# cells.py  one description per leaf cell, read by the netlist and layout writers
# ------------------------------------------------------------------------------
"""Each leaf cell is a list of devices with kind, size and nets, and its ports.

The SPICE writer and the layout writers read the same description, so a
change of size or connection reaches both views together.
"""

from dataclasses import dataclass, field

NMOS_LVT = "nfet_01v8_lvt"
NMOS = "nfet_01v8"
PMOS = "pfet_01v8"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    size: object          # sizes.Size
    d: str
    g: str
    s: str
    b: str

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def add(self, name, kind, size, d, g, s, b):
        self.devices.append(Device(name, kind, size, d, g, s, b))

    def nets(self):
        seen = []
        for device in self.devices:
            for net in device.nets:
                if net not in seen:
                    seen.append(net)
        return seen


# ------------------------------------------------------------------------------
# MSB source site (architecture sections 4.1, 4.2, 4.4)
# ------------------------------------------------------------------------------

SITE_UNITS = 16


def dac_site(sizes):
    """16 unit devices, gates on VB, sources on VSS, drains joined on NS.

    Units 2k and 2k+1 form one gate pair that shares its drain in layout.
    """
    cell = Cell("dac_site", ["NS", "VB", "VSS"])
    for k in range(SITE_UNITS):
        cell.add(f"MU{k}", NMOS_LVT, sizes["unit"], "NS", "VB", "VSS", "VSS")
    return cell


# ------------------------------------------------------------------------------
# Switch cell (architecture section 4.2)
# ------------------------------------------------------------------------------

def dac_switch(sizes):
    """Cascode, switch pair, deglitch driver and static latch of one current cell.

    Devices are listed bottom to top as the layout stacks them: the tail
    devices first so the tail node stays short, then the NMOS of driver and
    latch, then every PMOS under one n-well.
    """
    cell = Cell("dac_switch", ["NS", "VCAS", "D", "CLK", "IOUTP", "IOUTN", "DVDD", "VSS"])
    add = cell.add

    # cascode and switches on the local tail
    add("MC",  NMOS_LVT, sizes["cascode"], "TAIL", "VCAS", "NS", "VSS")
    add("MSP", NMOS_LVT, sizes["switch"], "IOUTP", "GP", "TAIL", "VSS")
    add("MSN", NMOS_LVT, sizes["switch"], "IOUTN", "GN", "TAIL", "VSS")

    # deglitch driver NMOS: input device M5/M6 under delay device M3/M4
    add("M3", NMOS, sizes["driver_delay"], "GP", "GN", "MP", "VSS")
    add("M5", NMOS, sizes["driver_input"], "MP", "QB", "VSS", "VSS")
    add("M4", NMOS, sizes["driver_delay"], "GN", "GP", "MN", "VSS")
    add("M6", NMOS, sizes["driver_input"], "MN", "Q", "VSS", "VSS")

    # latch NMOS: clock inverter, input gate, two inverters, feedback gate
    add("MCKN", NMOS, sizes["latch_n"], "CLKB", "CLK", "VSS", "VSS")
    add("MTIN", NMOS, sizes["latch_n"], "A", "CLKB", "D", "VSS")
    add("MIAN", NMOS, sizes["latch_n"], "QB", "A", "VSS", "VSS")
    add("MIBN", NMOS, sizes["latch_n"], "Q", "QB", "VSS", "VSS")
    add("MTFN", NMOS, sizes["latch_n"], "A", "CLK", "Q", "VSS")

    # every PMOS, in one n-well on DVDD
    add("MTFP", PMOS, sizes["latch_p"], "A", "CLKB", "Q", "DVDD")
    add("MIBP", PMOS, sizes["latch_p"], "Q", "QB", "DVDD", "DVDD")
    add("MIAP", PMOS, sizes["latch_p"], "QB", "A", "DVDD", "DVDD")
    add("MTIP", PMOS, sizes["latch_p"], "A", "CLK", "D", "DVDD")
    add("MCKP", PMOS, sizes["latch_p"], "CLKB", "CLK", "DVDD", "DVDD")
    add("M1",   PMOS, sizes["driver_pullup"], "GP", "QB", "DVDD", "DVDD")
    add("M2",   PMOS, sizes["driver_pullup"], "GN", "Q", "DVDD", "DVDD")
    return cell


CELLS = {"dac_site": dac_site, "dac_switch": dac_switch}
