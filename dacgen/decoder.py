# ------------------------------------------------------------------------------
# decoder.py  thermometer decoder of D[9:0], four gates per output
# ------------------------------------------------------------------------------
"""T_k with k = 8i + j is R_(i+1) + R_i C_j, where R_a = (D[9:7] >= a) and
C_a = (D[6:4] >= a), with R_0 and C_0 on DVDD and R_8 on VSS.  The unary and
binary lines pass an AOI21 with A2 on DVDD and B on VSS, so that every
output passes the same four gate stages."""

from . import netlist
from .cells import Cell
from .gates import GATES, GROUND, SUPPLY

NAME = "dac_decoder"
BITS = tuple(range(9, -1, -1))
INPUTS = [f"D{bit}" for bit in BITS]
THERMOMETER = [f"T{k}" for k in range(1, 64)]
UNARY = ["U1", "U2", "U3"]
BINARY = ["B1", "B0"]
OUTPUTS = THERMOMETER + UNARY + BINARY
PORTS = INPUTS + OUTPUTS + [SUPPLY, GROUND]

ROW_BITS = (9, 8, 7)
COLUMN_BITS = (6, 5, 4)

# ------------------------------------------------------------------------------
# Gate choice
# ------------------------------------------------------------------------------

# every R line takes 16 gate inputs and every C line 8
LINE_DRIVE = 2
OUTPUT_DRIVE = 8
AND_OR = "dac_aoi21_1"


def thermometer_gates(b2, b1, b0):
    """Level a -> (gate, pins) of (b2 b1 b0 >= a) from the complemented bits."""
    return {
        1: ("nand3", {"A": b2, "B": b1, "C": b0}),
        2: ("nand2", {"A": b2, "B": b1}),
        3: ("oai21", {"A1": b1, "A2": b0, "B": b2}),
        4: ("inv",   {"A": b2}),
        5: ("aoi21", {"A1": b1, "A2": b0, "B": b2}),
        6: ("nor2",  {"A": b2, "B": b1}),
        7: ("nor3",  {"A": b2, "B": b1, "C": b0}),
    }


def complement(bit):
    return f"D{bit}_B"


# ------------------------------------------------------------------------------
# Description
# ------------------------------------------------------------------------------

def dac_decoder(sizes=None):
    """The decoder as one instance per gate, masters from the gate library."""
    cell = Cell(NAME, list(PORTS))
    masters = {}

    def place(name, master, **pins):
        if master not in masters:
            masters[master] = GATES[master](sizes)
        cell.place(name, masters[master], **pins, DVDD=SUPPLY, VSS=GROUND)

    # input inverters
    for bit in BITS:
        place(f"XIN_D{bit}", f"dac_inv_{LINE_DRIVE}", A=f"D{bit}", Y=complement(bit))

    # row and column thermometer lines
    for prefix, line, bits in (("XROW", "R", ROW_BITS), ("XCOL", "C", COLUMN_BITS)):
        for level, (kind, pins) in thermometer_gates(*map(complement, bits)).items():
            place(f"{prefix}_{line}{level}", f"dac_{kind}_{LINE_DRIVE}", Y=f"{line}{level}", **pins)

    # unary and binary lines
    high, low = map(complement, (3, 2))
    place("XUNARY_V1", f"dac_nand2_{LINE_DRIVE}", A=high, B=low, Y="V1")
    place("XUNARY_V2", f"dac_inv_{LINE_DRIVE}", A=high, Y="V2")
    place("XUNARY_V3", f"dac_nor2_{LINE_DRIVE}", A=high, B=low, Y="V3")
    for bit in (1, 0):
        place(f"XBIN_E{bit}", f"dac_inv_{LINE_DRIVE}", A=complement(bit), Y=f"E{bit}")

    # one AND-OR gate per output
    for k in range(1, 64):
        row, column = divmod(k, 8)
        place(f"XAOI_T{k}", AND_OR, A1=row_line(row), A2=column_line(column),
              B=row_line(row + 1), Y=f"NT{k}")
    for level in (1, 2, 3):
        place(f"XAOI_U{level}", AND_OR, A1=f"V{level}", A2=SUPPLY, B=GROUND, Y=f"NU{level}")
    for bit in (1, 0):
        place(f"XAOI_B{bit}", AND_OR, A1=f"E{bit}", A2=SUPPLY, B=GROUND, Y=f"NB{bit}")

    # output inverters
    for output in OUTPUTS:
        place(f"XOUT_{output}", f"dac_inv_{OUTPUT_DRIVE}", A=f"N{output}", Y=output)
    return cell


def row_line(level):
    return SUPPLY if level == 0 else GROUND if level == 8 else f"R{level}"


def column_line(level):
    return SUPPLY if level == 0 else f"C{level}"


def masters(cell):
    """The distinct masters of a cell's instances, in order of first use."""
    found = {}
    for instance in cell.instances:
        found.setdefault(instance.master.name, instance.master)
    return list(found.values())


def schematic(sizes=None, source="dacgen.decoder"):
    """The decoder's subcircuit followed by those of its gates, for ngspice."""
    cell = dac_decoder(sizes)
    return "".join([netlist.subckt(cell, source)] + [netlist.subckt(m, source) for m in masters(cell)])


# ------------------------------------------------------------------------------
# Truth table
# ------------------------------------------------------------------------------

def expected(code):
    """{output: 0 or 1} of every output for a 10-bit code."""
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < 1024:
        raise ValueError(f"{code!r} is not a 10-bit code")
    msb, unary, binary = code >> 4, (code >> 2) & 3, code & 3
    values = {f"T{k}": int(msb >= k) for k in range(1, 64)}
    values.update({f"U{a}": int(unary >= a) for a in (1, 2, 3)})
    values.update({"B1": binary >> 1, "B0": binary & 1})
    return values
