# ------------------------------------------------------------------------------
# test_layout.py  drawn geometry of the leaf cells
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from dacgen import cells, sizes
from dacgen.layout import cell, devices, site, switch
from dacgen.layout.canvas import Canvas, LayoutError, new_layout
from dacgen.layout.tech import DIFF, POLY, LABEL, PIN, MET1, MET2

def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def gate_area_um2(layout, cell):
    gates = region(layout, cell, POLY) & region(layout, cell, DIFF)
    return gates.area() * layout.dbu ** 2


def labels(layout, cell, layer):
    found = set()
    for shape in cell.shapes(layout.layer(*layer)).each():
        if shape.is_text():
            found.add(shape.text_string)
    return found


def test_site_gate_area_is_sixteen_units(table):
    layout = new_layout()
    top = site.draw(cells.dac_site(table), layout)
    # 16 units of W = 4.3 um and L = 20 um: 16 * 4.3 * 20 = 1376 um2
    assert gate_area_um2(layout, top) == pytest.approx(1376.0, abs=1e-6)


def test_site_gate_area_follows_the_unit(good_sizes):
    good_sizes["unit"] = {"w_um": 2.0, "l_um": 10.0, "fingers": 1, "rule": "test case"}
    layout = new_layout()
    top = site.draw(cells.dac_site(sizes.parse(good_sizes)), layout)
    # 16 * 2.0 * 10.0 = 320 um2
    assert gate_area_um2(layout, top) == pytest.approx(320.0, abs=1e-6)


def test_site_gate_area_with_a_stacked_unit(stacked):
    layout = new_layout()
    top = site.draw(cells.dac_site(stacked), layout)
    # 16 units of W = 4.92 um and two 10.58 um gates each: 16 * 4.92 * 21.16 = 1665.7152 um2
    assert gate_area_um2(layout, top) == pytest.approx(1665.7152, abs=1e-6)


def test_site_height_holds_the_stack_and_its_inner_gaps(stacked):
    # three contact rows, four gates of 10.58 um, two gaps: 3 * 0.29 + 4 * 10.58 + 2 * 0.21
    _, height = site.geometry(stacked["unit"])
    assert height == pytest.approx(43.61, abs=1e-9)
    layout = new_layout()
    top = site.draw(cells.dac_site(stacked), layout)
    diffusion = region(layout, top, DIFF)
    assert all(piece.bbox().height() * layout.dbu == pytest.approx(43.61) for piece in diffusion.each())


def stacked_gates(series, fingers=1):
    layout = new_layout()
    top = layout.create_cell("stack")
    devices.mosfet(Canvas(layout, top), "nfet_01v8_lvt", 2.0, 1.0, fingers, series)
    return sorted((region(layout, top, POLY) & region(layout, top, DIFF)).each(),
                  key=lambda gate: gate.bbox().bottom)


@pytest.mark.parametrize("series, fingers", [(1, 1), (2, 1), (2, 2), (3, 1)])
def test_stack_draws_equal_gates_apart_by_the_inner_gap(series, fingers):
    gates = stacked_gates(series, fingers)
    assert len(gates) == series * fingers
    assert all(gate.bbox().height() == 1000 for gate in gates)
    gaps = [upper.bbox().bottom - lower.bbox().top for lower, upper in zip(gates, gates[1:])]
    within = [gap for k, gap in enumerate(gaps) if (k + 1) % series]
    assert all(gap == round(devices.INNER_GAP * 1000) for gap in within)


def test_single_device_keeps_its_height():
    assert devices.device_height(20.0, 2) == devices.device_height(20.0, 2, 1) == 40.87


@pytest.mark.parametrize("series", [0, -1, 1.5, True])
def test_stack_of_no_whole_count_is_refused(series):
    layout = new_layout()
    with pytest.raises(LayoutError, match="whole number"):
        devices.mosfet(Canvas(layout, layout.create_cell("bad")), "nfet_01v8_lvt", 2.0, 1.0, 1, series)


def test_stacked_device_above_the_top_bin_is_refused():
    layout = new_layout()
    with pytest.raises(LayoutError, match="outside"):
        devices.mosfet(Canvas(layout, layout.create_cell("bad")), "nfet_01v8_lvt", 2.0, 20.25, 1, 2)


def test_switch_gate_area_matches_description(table):
    layout = new_layout()
    top = switch.draw(cells.dac_switch(table), layout)
    # by hand: cascode 2 * 4 * 0.5 = 4; switches 2 * 2 * 0.15 = 0.6;
    # M3, M4 2 * 0.5 * 0.15 = 0.15; M5, M6 2 * 1 * 0.15 = 0.3;
    # latch NMOS 3 * 0.65 * 0.15 + 2 * 2 * 0.65 * 0.15 = 0.6825;
    # PMOS M1, M2 and three of the latch 5 * 1 * 0.15 = 0.75, latch inverters 2 * 2 * 1 * 0.15 = 0.6
    assert gate_area_um2(layout, top) == pytest.approx(7.0825, abs=1e-6)


@pytest.mark.parametrize("name, writer", [("dac_site", site.draw), ("dac_switch", switch.draw),
                                          ("dac_switch_unary", switch.draw), ("dac_switch_bin2", switch.draw),
                                          ("dac_switch_bin1", switch.draw), ("dac_cell", cell.draw)])
def test_every_port_is_labelled_on_metal(table, name, writer):
    description = cells.CELLS[name](table)
    layout = new_layout()
    top = writer(description, layout)
    found = set()
    for layer in (MET1, MET2):
        found |= labels(layout, top, LABEL[layer]) & labels(layout, top, PIN[layer])
    assert found == set(description.ports)


def test_cell_holds_site_and_switch_gates(table):
    layout = new_layout()
    top = cell.draw(cells.dac_cell(table), layout)
    # 1376 um2 of the site and 7.0825 um2 of the switch, as above
    assert gate_area_um2(layout, top) == pytest.approx(1376.0 + 7.0825, abs=1e-6)


def test_cell_ns_line_is_one_straight_run_of_the_column_length(table):
    layout = new_layout()
    top = cell.draw(cells.dac_cell(table), layout)
    site_box = layout.cell("dac_site").dbbox()
    switch_box = layout.cell("dac_switch").dbbox()
    length = cell.ns_line_length(site_box.height(), switch_box.height(), table["unit"])
    # the NS line is the tallest met2 box drawn in the top cell itself
    boxes = [s.dbbox() for s in top.shapes(layout.find_layer(*MET2)).each()]
    line = max(boxes, key=lambda box: box.height())
    landing = 0.15 / 2 + 0.085
    assert line.height() == pytest.approx(length + landing + 0.01, abs=1e-6)
    assert 300 < length < 420
