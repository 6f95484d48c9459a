# ------------------------------------------------------------------------------
# test_matrix.py  the MSB matrix placement, its netlist and its GDS
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from dacgen import build, cells, netlist, sizes
from dacgen.place import matrix
from dacgen.layout.canvas import new_layout
from dacgen.layout.tech import MET2

ROOT = Path(__file__).parent.parent
SIZES = ROOT / "build" / "dac10" / "sizes.json"


@pytest.fixture(scope="module")
def made():
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing; run make first")
    table = sizes.load(SIZES)
    layout = new_layout()
    spice = build.block_views(build.matrix_placement, table, layout, "test")
    block, _ = build.matrix_placement(table)
    return table, layout, spice, block


def test_placement_box_equals_the_gds_box(made):
    _, layout, _, block = made
    top = layout.cell("dac_matrix")
    box = top.dbbox()
    expected = block.bbox()
    assert (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)) == \
        (expected.x1, expected.y1, expected.x2, expected.y2)


def test_netlist_holds_every_site_once(made):
    _, _, spice, _ = made
    lines = [line for line in spice.splitlines() if line.startswith("X")]
    sites = [line for line in lines if line.endswith(" dac_site")]
    low = [line for line in lines if line.endswith(" dac_lowsite")]
    assert len(sites) == 63 and len(low) == 1
    nets = [line.split()[1] for line in sites]
    assert len(set(nets)) == 63
    assert all(re.fullmatch(r"NS_\d_\d", net) for net in nets)


def test_low_order_column_carries_twelve_lines_and_others_eight(made):
    _, _, _, block = made
    pitch = 8 * matrix.site.geometry(made[0]["unit"])[0]
    lanes = {}
    for pin in block.pins:
        if pin.name.startswith("NS_"):
            column = int((pin.box.x1 - block.instances[0].footprint.x1) // pitch)
            lanes.setdefault(column, []).append(pin.name)
    counts = sorted(len(names) for names in lanes.values())
    assert counts == [8] * 7 + [12]


def test_every_ns_line_is_one_vertical_segment_in_its_column(made):
    _, _, _, block = made
    pitch = 8 * matrix.site.geometry(made[0]["unit"])[0]
    for wire in block.wires:
        if wire.layer == MET2 and wire.net.startswith("NS_") and wire.box.height > 5:
            assert wire.box.width == matrix.LINE
            pin = next(p for p in block.pins if p.name == wire.net)
            assert pin.box.x1 == wire.box.x1
    names = [wire.net for wire in block.wires if wire.layer == MET2 and wire.box.height > 5
             and wire.net.startswith("NS_")]
    assert len(names) == len(set(names)) == 68


def test_low_order_lines_reach_their_units_through_the_placement_netlist(made):
    table, _, spice, _ = made
    low_line = next(line for line in spice.splitlines() if line.endswith(" dac_lowsite")).split()
    master = cells.dac_lowsite(table)
    outer = dict(zip(master.ports, low_line[1:-1]))
    inner = netlist.subckt(master).splitlines()
    reached = {}
    for line in inner:
        if line.startswith("X"):
            name, drain, gate = line.split()[:3]
            if gate != "VB":
                continue
            # the source-side device of a stack drains onto the stack's inner net
            if drain not in outer:
                assert re.fullmatch(r"MU\d+_N\d+", drain) and not name.endswith("_S0"), line
                continue
            reached[outer[drain]] = reached.get(outer[drain], 0) + 1
    assert {net: reached[net] for net in matrix.LOW_PAIRS} == \
        {"NS_U0": 4, "NS_U1": 4, "NS_U2": 4, "NS_B1": 2, "NS_B0": 1}


def test_ring_encloses_every_instance(made):
    _, _, _, block = made
    ring = block.rings[0].outer.grown(-matrix.RING_WIDTH)
    for placed in block.instances:
        box = placed.box()
        assert ring.x1 < box.x1 and box.x2 < ring.x2 and ring.y1 < box.y1 and box.y2 < ring.y2
    pairs = [placed for placed in block.instances if placed.master.name == "dac_dummy"]
    units = [placed for placed in block.instances if placed.master.name == "dac_dummy_unit"]
    assert len(pairs) == 2 * 8
    assert len(units) == 2 * (8 * 8 + 2)


def test_dummy_rows_are_one_unit_tall(made):
    table, _, _, block = made
    unit = table["unit"]
    _, height = matrix.site.geometry(unit)
    _, unit_height = matrix.site.geometry(unit, 1)
    sites = [placed.origin[1] for placed in block.instances
             if placed.master.name in ("dac_site", "dac_lowsite")]
    rows = {}
    for placed in block.instances:
        if placed.master.name == "dac_dummy_unit":
            assert len(placed.master.devices) == 1
            assert placed.box().height == matrix.site.outline(unit, 1, 1).height
            rows.setdefault(placed.origin[1], []).append(placed)
    assert sorted(rows) == [round(min(sites) - unit_height - matrix.ROW_RISE, 3),
                            round(max(sites) + height + matrix.ROW_RISE, 3)]
    assert [len(row) for row in rows.values()] == [8 * 8 + 2] * 2
