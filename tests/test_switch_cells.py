# ------------------------------------------------------------------------------
# test_switch_cells.py  the MSB and low-order switch cells from one builder
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from dacgen import build, cells, netlist, sizes
from dacgen.layout import switch
from dacgen.layout.canvas import new_layout
from dacgen.layout.tech import DIFF, POLY

ROOT = Path(__file__).parent.parent
BUILT = ROOT / "build" / "dac10"
PREFIXES = {"dac_switch": "", "dac_switch_unary": "unary_", "dac_switch_bin2": "binary2_",
            "dac_switch_bin1": "binary1_"}
LOW_ORDER = ("dac_switch_unary", "dac_switch_bin2", "dac_switch_bin1")
PORTS = ["NS", "VCAS", "D", "CLK", "IOUTP", "IOUTN", "DVDD", "VSS"]
ROLE = {"MC": "cascode", "MSP": "switch", "MSN": "switch", "M1": "driver_pullup", "M2": "driver_pullup",
        "M3": "driver_delay", "M4": "driver_delay", "M5": "driver_input", "M6": "driver_input"}
LATCH = {name: "latch_n" for name in ("MCKN", "MTIN", "MTFN")}
LATCH.update({name: "latch_p" for name in ("MCKP", "MTIP", "MTFP")})
LATCH.update({"MIAN": "latch_inverter_n", "MIBN": "latch_inverter_n",
              "MIAP": "latch_inverter_p", "MIBP": "latch_inverter_p"})


# ------------------------------------------------------------------------------
# Descriptions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(PREFIXES))
def test_devices_ports_and_stacks_are_those_of_dac_switch(table, name):
    reference = cells.dac_switch(table)
    cell = cells.CELLS[name](table)
    assert cell.name == name and cell.ports == PORTS
    assert len(cell.devices) == 19 and not cell.instances
    assert [(d.name, d.kind, d.nets, d.stack) for d in cell.devices] == \
           [(d.name, d.kind, d.nets, d.stack) for d in reference.devices]


def test_test_case_gives_every_cell_its_own_sizes(table):
    for role in ROLE.values():
        assert len({table[prefix + role] for prefix in PREFIXES.values()}) == len(PREFIXES), role


@pytest.mark.parametrize("name, prefix", list(PREFIXES.items()))
def test_each_device_takes_its_own_cells_size(table, name, prefix):
    for device in cells.CELLS[name](table).devices:
        role = prefix + ROLE[device.name] if device.name in ROLE else LATCH[device.name]
        assert device.size == table[role], device.name


def test_low_order_netlist_by_hand(table):
    text = netlist.subckt(cells.dac_switch_bin1(table))
    lines = text.splitlines()
    assert lines[1] == ".subckt dac_switch_bin1 NS VCAS D CLK IOUTP IOUTN DVDD VSS"
    devices = [line for line in lines if line.startswith("X")]
    # 15 devices of one finger and four latch inverters of two
    assert len(devices) == 23
    for line in ("XMC NS VCAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5",
                 "XMSP IOUTP GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22",
                 "XM1 GP QB DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15",
                 "XM4 GN GP MN VSS sky130_fd_pr__nfet_01v8 w=0.47 l=0.15",
                 "XM6 MN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.48 l=0.15",
                 "XMCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                 "XMIBP_0 Q QB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                 "XMIBP_1 Q QB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15"):
        assert line in devices, line


@pytest.mark.parametrize("role", ["binary1_cascode", "binary1_driver_input"])
def test_missing_low_order_size_names_it(good_sizes, write_sizes, tmp_path, role):
    del good_sizes[role]
    table = sizes.parse(good_sizes)
    cells.dac_switch(table)
    with pytest.raises(sizes.SizeError, match=f"dac_switch_bin1: the sizes have no {role}"):
        cells.dac_switch_bin1(table)
    out = tmp_path / "out"
    with pytest.raises(sizes.SizeError, match=role):
        build.build(write_sizes(good_sizes), str(out))
    assert not out.exists()


def test_garbled_low_order_driver_names_its_key(good_sizes, write_sizes):
    good_sizes["unary_driver_pullup"]["w_um"] = -2.61
    with pytest.raises(sizes.SizeError, match="'unary_driver_pullup.w_um'"):
        sizes.load(write_sizes(good_sizes))


def test_registered_with_the_builder_and_make():
    makefile = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    listed = re.search(r"^CELLS\s*:=(.*)$", makefile, re.MULTILINE).group(1).split()
    for name in LOW_ORDER:
        assert name in cells.CELLS and build.WRITERS[name] is switch.draw and name in listed


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def gate_area_um2(layout, top):
    def merged(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    return (merged(POLY) & merged(DIFF)).area() * layout.dbu ** 2


def test_low_order_gate_area_by_hand(table):
    layout = new_layout()
    top = switch.draw(cells.dac_switch_bin1(table), layout)
    # cascode 0.5 x 0.5 = 0.25; switches 2 x 0.42 x 0.22 = 0.1848; M3, M4 2 x 0.47 x 0.15 = 0.141;
    # M5, M6 2 x 0.48 x 0.15 = 0.144; M1, M2 2 x 0.7 x 0.15 = 0.21; latch 3 x 0.65 x 0.15
    # and 3 x 1.0 x 0.15, inverters of two fingers 4 x 0.65 x 0.15 and 4 x 1.0 x 0.15: 1.7325
    assert gate_area_um2(layout, top) == pytest.approx(2.6623, abs=1e-6)


@pytest.mark.parametrize("name", LOW_ORDER)
def test_drawn_gate_area_matches_the_description(table, name):
    description = cells.CELLS[name](table)
    layout = new_layout()
    top = switch.draw(description, layout)
    expected = sum(d.size.w * d.size.l * d.size.fingers * d.size.series for d in description.devices)
    assert gate_area_um2(layout, top) == pytest.approx(expected, abs=1e-6)


def larger_sides(box, reference):
    """The sides of box that pass those of reference, in um."""
    return [side for side, mine, theirs in (("width", box.width(), reference.width()),
                                            ("height", box.height(), reference.height()))
            if mine > theirs + 1e-6]


def built_box(path, name):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; run make first")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        pytest.fail(f"{path}: not a layout: {error}")
    top = layout.cell(name)
    if top is None:
        pytest.fail(f"{path} holds no cell {name}")
    return top.dbbox()


@pytest.mark.parametrize("box, sides", [
    (kdb.DBox(0, 0, 18.47, 26.165), []),
    (kdb.DBox(0, 0, 18.471, 26.165), ["width"]),
    (kdb.DBox(0, 0, 18.47, 26.166), ["height"]),
    (kdb.DBox(0, 0, 18.471, 26.166), ["width", "height"]),
])
def test_a_box_just_past_either_side_is_larger(box, sides):
    assert larger_sides(box, kdb.DBox(0, 0, 18.47, 26.165)) == sides


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        built_box(tmp_path / "absent.gds", "dac_switch")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(pytest.fail.Exception, match="not a layout"):
        built_box(garbled, "dac_switch")


@pytest.mark.parametrize("name", LOW_ORDER)
def test_built_cell_fits_the_place_of_dac_switch(name):
    reference = built_box(BUILT / "dac_switch.gds", "dac_switch")
    assert larger_sides(built_box(BUILT / f"{name}.gds", name), reference) == []
