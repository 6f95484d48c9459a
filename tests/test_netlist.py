# ------------------------------------------------------------------------------
# test_netlist.py  the SPICE writer against the cell descriptions
# ------------------------------------------------------------------------------

import re

import pytest

from dacgen import cells, netlist, sizes


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_no_multiplier_and_every_device_once(table, name):
    description = cells.CELLS[name](table)
    text = netlist.subckt(description)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    lines = instance_lines(text)
    expected = sum(d.size.fingers * d.size.series for d in description.devices) + len(description.instances)
    assert len(lines) == expected
    for device in description.devices:
        mine = [l for l in lines if re.match(rf"X{device.name}(_\d+)?(_S\d+)? ", l)]
        assert len(mine) == device.size.fingers * device.size.series, device.name
        for line in mine:
            fields = line.split()
            assert fields[2] == device.g and fields[4] == device.b
            assert fields[5] == f"sky130_fd_pr__{device.kind}"
            assert f"w={device.size.w:g}" in fields and f"l={device.size.l:g}" in fields
        drains = [l.split()[1] for l in mine if not re.search(r"_S[1-9]\d* ", l)]
        sources = [l.split()[3] for l in mine if "_S" not in l.split()[0]
                   or l.split()[0].endswith(f"_S{device.size.series - 1}")]
        assert drains == [device.d] * device.size.fingers
        assert sources == [device.s] * device.size.fingers


def test_site_holds_sixteen_units(table):
    text = netlist.subckt(cells.dac_site(table))
    assert text.splitlines()[1] == ".subckt dac_site NS VB VSS"
    lines = instance_lines(text)
    assert len(lines) == 16
    assert all(l.endswith("sky130_fd_pr__nfet_01v8_lvt w=4.3 l=20") for l in lines)


def test_stacked_site_holds_every_device_of_every_unit_once(stacked_sizes):
    text = netlist.subckt(cells.dac_site(sizes.parse(stacked_sizes)))
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    lines = instance_lines(text)
    assert len(lines) == 32 and len({line.split()[0] for line in lines}) == 32
    assert all(line.endswith("sky130_fd_pr__nfet_01v8_lvt w=4.92 l=10.58") for line in lines)
    for unit in range(16):
        assert f"XMU{unit}_S0 NS VB MU{unit}_N1 VSS sky130_fd_pr__nfet_01v8_lvt w=4.92 l=10.58" in lines
        assert f"XMU{unit}_S1 MU{unit}_N1 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.92 l=10.58" in lines


def test_stack_of_three_with_fingers_is_chained_per_finger(good_sizes):
    size = sizes.Size(1.0, 2.0, 2, 3)
    device = cells.Device("MX", "nfet_01v8_lvt", size, "D", "G", "S", "B")
    lines = list(netlist.device_lines(device))
    assert lines[:3] == ["XMX_0_S0 D G MX_0_N1 B sky130_fd_pr__nfet_01v8_lvt w=1 l=2",
                         "XMX_0_S1 MX_0_N1 G MX_0_N2 B sky130_fd_pr__nfet_01v8_lvt w=1 l=2",
                         "XMX_0_S2 MX_0_N2 G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=2"]
    assert len(lines) == 6 and lines[3].startswith("XMX_1_S0 D G MX_1_N1 B ")


def test_switch_ports_and_cascode(table):
    text = netlist.subckt(cells.dac_switch(table))
    assert text.splitlines()[1] == ".subckt dac_switch NS VCAS D CLK IOUTP IOUTN DVDD VSS"
    cascode = [l for l in instance_lines(text) if l.startswith("XMC_")]
    assert cascode == ["XMC_0 NS VCAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5",
                       "XMC_1 NS VCAS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5"]


def test_cell_joins_site_and_switch_on_ns(table):
    text = netlist.subckt(cells.dac_cell(table))
    assert text.splitlines()[1] == ".subckt dac_cell IOUTP IOUTN D CLK VB VCAS DVDD VSS"
    assert instance_lines(text) == ["Xsite NS VB VSS dac_site",
                                    "Xswitch NS VCAS D CLK IOUTP IOUTN DVDD VSS dac_switch"]


def test_instance_with_wrong_ports_is_refused(table):
    cell = cells.Cell("broken", ["A"])
    with pytest.raises(ValueError, match="not those of dac_site"):
        cell.place("Xsite", cells.dac_site(table), NS="A", VB="A")
