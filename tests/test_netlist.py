# ------------------------------------------------------------------------------
# test_netlist.py  the SPICE writer against the cell descriptions
# ------------------------------------------------------------------------------

import re

import pytest

from dacgen import cells, netlist, sizes


@pytest.fixture
def table(good_sizes):
    return sizes.parse(good_sizes)


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_no_multiplier_and_every_device_once(table, name):
    description = cells.CELLS[name](table)
    text = netlist.subckt(description)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    lines = instance_lines(text)
    expected = sum(d.size.fingers for d in description.devices) + len(description.instances)
    assert len(lines) == expected
    for device in description.devices:
        mine = [l for l in lines if re.match(rf"X{device.name}(_\d+)? ", l)]
        assert len(mine) == device.size.fingers, device.name
        for line in mine:
            fields = line.split()
            assert fields[1:5] == [device.d, device.g, device.s, device.b]
            assert fields[5] == f"sky130_fd_pr__{device.kind}"
            assert f"w={device.size.w:g}" in fields and f"l={device.size.l:g}" in fields


def test_site_holds_sixteen_units(table):
    text = netlist.subckt(cells.dac_site(table))
    assert text.splitlines()[1] == ".subckt dac_site NS VB VSS"
    lines = instance_lines(text)
    assert len(lines) == 16
    assert all(l.endswith("sky130_fd_pr__nfet_01v8_lvt w=4.3 l=20") for l in lines)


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
