# ------------------------------------------------------------------------------
# cells.py  one description per leaf cell, read by the netlist and layout writers
# ------------------------------------------------------------------------------
"""Each leaf cell is a list of devices with kind, size and nets, and its ports.

The SPICE writer and the layout writers read the same description, so a
change of size or connection reaches both views together.
"""

from dataclasses import dataclass, field

from .sizes import SizeError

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
    stack: int = 0        # layout column of a folded cell

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Instance:
    """A placed copy of another cell, its ports joined to nets of the parent."""
    name: str
    master: "Cell"
    nets: dict            # port of the master -> net of the parent

    def net_list(self):
        return [self.nets[port] for port in self.master.ports]


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def add(self, name, kind, size, d, g, s, b, stack=0):
        self.devices.append(Device(name, kind, size, d, g, s, b, stack))

    def place(self, name, master, **nets):
        if set(nets) != set(master.ports):
            raise ValueError(f"{self.name}.{name}: ports {sorted(nets)} are not those of {master.name}")
        self.instances.append(Instance(name, master, nets))

    def nets(self):
        seen = []
        for nets in [d.nets for d in self.devices] + [i.net_list() for i in self.instances]:
            for net in nets:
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
# Low-order site and dummies (architecture section 4.4)
# ------------------------------------------------------------------------------

LOW_ORDER_CELLS = (("NS_U0", 4), ("NS_U1", 4), ("NS_U2", 4), ("NS_B1", 2), ("NS_B0", 1))


def dac_lowsite(sizes):
    """The site of the unary and binary cells: 15 units on five NS nets and one spare.

    The units fill the pairs in order, so NS_U0, NS_U1 and NS_U2 take pairs
    0-1, 2-3 and 4-5, NS_B1 pair 6 and NS_B0 the lower unit of pair 7.  The
    spare MSPARE is the upper unit of pair 7.  It shares that pair's drain
    row, so it cannot be tied off whole: its gate, source and body are on
    VSS and its drain stays on NS_B0, where it only adds its junction and
    its off-state leakage.
    """
    cell = Cell("dac_lowsite", [net for net, _ in LOW_ORDER_CELLS] + ["VB", "VSS"])
    k = 0
    for net, units in LOW_ORDER_CELLS:
        for _ in range(units):
            cell.add(f"MU{k}", NMOS_LVT, sizes["unit"], net, "VB", "VSS", "VSS")
            k += 1
    cell.add("MSPARE", NMOS_LVT, sizes["unit"], "NS_B0", "VSS", "VSS", "VSS")
    return cell


def dac_dummy(sizes):
    """One gate pair of unit devices for the dummy ring, every outer terminal on VSS."""
    cell = Cell("dac_dummy", ["VSS"])
    for k in range(2):
        cell.add(f"MD{k}", NMOS_LVT, sizes["unit"], "VSS", "VSS", "VSS", "VSS")
    return cell


def dac_dummy_unit(sizes):
    """One unit device for the dummy rows above and below the sites, every outer terminal on VSS."""
    cell = Cell("dac_dummy_unit", ["VSS"])
    cell.add("MD0", NMOS_LVT, sizes["unit"], "VSS", "VSS", "VSS", "VSS")
    return cell


# ------------------------------------------------------------------------------
# Switch cell (architecture section 4.2)
# ------------------------------------------------------------------------------

SWITCH_PORTS = ["NS", "VCAS", "D", "CLK", "IOUTP", "IOUTN", "DVDD", "VSS"]
SWITCH_ROLES = ("cascode", "switch", "driver_pullup", "driver_delay", "driver_input")
LATCH_ROLES = ("latch_n", "latch_p", "latch_inverter_n", "latch_inverter_p")


def switch_cell(name, prefix, sizes):
    """Cascode, switch pair, deglitch driver and static latch of one current cell.

    The cascode, switches and driver take the sizes of roles named with the
    prefix ("unary_" and so on, none for the MSB cell).  Every cell has the
    MSB latch, so every cell loads CLK equally.

    The layout folds the cell into two stacks, each listed bottom to top:
    the tail devices and the driver in stack 0, so the tail node and the
    switch gates stay short, and the latch in stack 1.  In each stack every
    NMOS comes before every PMOS.
    """
    roles = {role: prefix + role for role in SWITCH_ROLES}
    roles.update({role: role for role in LATCH_ROLES})
    missing = [key for key in roles.values() if key not in sizes]
    if missing:
        raise SizeError(f"{name}: the sizes have no {', '.join(missing)}")
    size = {role: sizes[key] for role, key in roles.items()}

    cell = Cell(name, list(SWITCH_PORTS))
    add = cell.add

    # cascode and switches on the local tail; the cascode's drain and source
    # are given swapped so that its fingers put NS on the inner rows and TAIL
    # on the outer ones, which keeps NS away from the switch-gate strips
    add("MC",  NMOS_LVT, size["cascode"], "NS", "VCAS", "TAIL", "VSS")
    add("MSP", NMOS_LVT, size["switch"], "IOUTP", "GP", "TAIL", "VSS")
    add("MSN", NMOS_LVT, size["switch"], "IOUTN", "GN", "TAIL", "VSS")

    # deglitch driver: delay device M3/M4 over input device M5/M6, pull-ups M1/M2
    add("M3", NMOS, size["driver_delay"], "GP", "GN", "MP", "VSS")
    add("M4", NMOS, size["driver_delay"], "GN", "GP", "MN", "VSS")
    add("M5", NMOS, size["driver_input"], "MP", "QB", "VSS", "VSS")
    add("M6", NMOS, size["driver_input"], "MN", "Q", "VSS", "VSS")
    add("M1", PMOS, size["driver_pullup"], "GP", "QB", "DVDD", "DVDD")
    add("M2", PMOS, size["driver_pullup"], "GN", "Q", "DVDD", "DVDD")

    # latch NMOS: clock inverter, input gate, feedback gate, two inverters
    latch = 1
    add("MCKN", NMOS, size["latch_n"], "CLKB", "CLK", "VSS", "VSS", latch)
    add("MTIN", NMOS, size["latch_n"], "A", "CLKB", "D", "VSS", latch)
    add("MTFN", NMOS, size["latch_n"], "A", "CLK", "Q", "VSS", latch)
    add("MIAN", NMOS, size["latch_inverter_n"], "QB", "A", "VSS", "VSS", latch)
    add("MIBN", NMOS, size["latch_inverter_n"], "Q", "QB", "VSS", "VSS", latch)

    # latch PMOS in the same order, one n-well on DVDD
    add("MCKP", PMOS, size["latch_p"], "CLKB", "CLK", "DVDD", "DVDD", latch)
    add("MTIP", PMOS, size["latch_p"], "A", "CLK", "D", "DVDD", latch)
    add("MTFP", PMOS, size["latch_p"], "A", "CLKB", "Q", "DVDD", latch)
    add("MIAP", PMOS, size["latch_inverter_p"], "QB", "A", "DVDD", "DVDD", latch)
    add("MIBP", PMOS, size["latch_inverter_p"], "Q", "QB", "DVDD", "DVDD", latch)
    return cell


def dac_switch(sizes):
    """The MSB cell's switch cell, 16 LSB."""
    return switch_cell("dac_switch", "", sizes)


def dac_switch_unary(sizes):
    """A unary cell's switch cell, 4 LSB."""
    return switch_cell("dac_switch_unary", "unary_", sizes)


def dac_switch_bin2(sizes):
    """The 2-LSB binary cell's switch cell."""
    return switch_cell("dac_switch_bin2", "binary2_", sizes)


def dac_switch_bin1(sizes):
    """The 1-LSB binary cell's switch cell."""
    return switch_cell("dac_switch_bin1", "binary1_", sizes)


# ------------------------------------------------------------------------------
# Current cell: site and switch joined by the NS line
# ------------------------------------------------------------------------------

def dac_cell(sizes):
    """One MSB current cell as the matrix builds it: source site, long NS line, switch cell.

    The NS line is drawn in layout only; its capacitance reaches the
    simulation through extraction.
    """
    cell = Cell("dac_cell", ["IOUTP", "IOUTN", "D", "CLK", "VB", "VCAS", "DVDD", "VSS"])
    cell.place("Xsite", dac_site(sizes), NS="NS", VB="VB", VSS="VSS")
    cell.place("Xswitch", dac_switch(sizes), NS="NS", VCAS="VCAS", D="D", CLK="CLK",
               IOUTP="IOUTP", IOUTN="IOUTN", DVDD="DVDD", VSS="VSS")
    return cell


# ------------------------------------------------------------------------------
# Reference and cascode bias (architecture section 4.3)
# ------------------------------------------------------------------------------

COPY_UNITS = 2
PMOS_LVT = "pfet_01v8_lvt"
NMOS_CAP = NMOS
BIAS_PORTS = ["VB", "VCAS", "NSR", "PG", "AVDD", "DVDD", "VSS"]


REFERENCE_ROWS = 2


def dac_refsite(sizes):
    """Half of the 16 reference units, four gate pairs on NS; two rows of them sink IREF."""
    cell = Cell("dac_refsite", ["NS", "VB", "VSS"])
    for k in range(SITE_UNITS // REFERENCE_ROWS):
        cell.add(f"MU{k}", NMOS_LVT, sizes["unit"], "NS", "VB", "VSS", "VSS")
    return cell


def dac_copy(sizes):
    """Two units on VB whose drains copy 2 LSB into the PMOS mirror, drawn as one gate pair of a site."""
    cell = Cell("dac_copy", ["NS", "VB", "VSS"])
    for k in range(COPY_UNITS):
        cell.add(f"MU{k}", NMOS_LVT, sizes["unit"], "NS", "VB", "VSS", "VSS")
    return cell


def dac_biasgen(sizes):
    """Reference cascode, PMOS mirror, offset diode, VCAS divider and VCAS decoupling.

    The 16 reference units (a dac_site on NSR) sink IREF through the
    cascode, whose drain is VB, so the units see the cells' NS.  The copy
    units (dac_copy on PG) feed the diode MPD, and MPC mirrors that current
    into the offset diode MNB.  VCAS is the midpoint of two equal
    pfet_01v8_lvt diodes from DVDD to the offset node VOFF, each in its own
    n-well tied to its source, so VCAS = (DVDD + VOFF) / 2 with no current
    source in that branch.
    """
    cell = Cell("dac_biasgen", BIAS_PORTS)
    cell.add("MC", NMOS_LVT, sizes["reference_cascode"], "VB", "VCAS", "NSR", "VSS")
    cell.add("MPD", PMOS, sizes["bias_mirror"], "PG", "PG", "AVDD", "AVDD")
    cell.add("MPC", PMOS, sizes["bias_mirror"], "VOFF", "PG", "AVDD", "AVDD")
    cell.add("MNB", NMOS_LVT, sizes["bias_diode"], "VOFF", "VOFF", "VSS", "VSS")
    cell.add("MPH", PMOS_LVT, sizes["bias_divider"], "VCAS", "VCAS", "DVDD", "DVDD")
    cell.add("MPL", PMOS_LVT, sizes["bias_divider"], "VOFF", "VOFF", "VCAS", "VCAS")
    cell.add("MCAP", NMOS_CAP, sizes["bias_decap"], "VSS", "VCAS", "VSS", "VSS")
    return cell


CELLS = {"dac_site": dac_site, "dac_lowsite": dac_lowsite, "dac_dummy": dac_dummy,
         "dac_dummy_unit": dac_dummy_unit, "dac_switch": dac_switch, "dac_switch_unary": dac_switch_unary,
         "dac_switch_bin2": dac_switch_bin2, "dac_switch_bin1": dac_switch_bin1, "dac_cell": dac_cell,
         "dac_refsite": dac_refsite, "dac_copy": dac_copy, "dac_biasgen": dac_biasgen}
