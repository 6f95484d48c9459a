# ------------------------------------------------------------------------------
# test_switchrows.py  switch rows, clock tree and dac_array placements
# ------------------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import pytest

from dacgen import build, cells, sizes
from dacgen.place import switchrows
from dacgen.layout.canvas import Box, LayoutError, new_layout
from dacgen.layout.tech import MET3, MET4
from dacgen.place.switchrows import Shape, fit, pair

ROOT = Path(__file__).parent.parent
SIZES = ROOT / "build" / "dac10" / "sizes.json"
LOW_UNITS = {"U0": 4, "U1": 4, "U2": 4, "B1": 2, "B0": 1}


@pytest.fixture(scope="module")
def made():
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing; run make first")
    table = sizes.load(SIZES)
    block, drawn = build.array_placement(table, new_layout())
    matrix = next(p.master for p in block.instances if p.name == "XMATRIX")
    rows = next(p.master for p in block.instances if p.name == "XROWS")
    return table, block, matrix, rows


# ------------------------------------------------------------------------------
# Fitting one cell and a pair
# ------------------------------------------------------------------------------

def cell_shape(width=18.0):
    strips = {"NS": Box(0, 1.6, 5.0, 2.0), "D": Box(0, 5.6, width, 6.0)}
    return Shape("cell", Box(0, 0, width, 26), strips)


LOAD = Shape("load", Box(0, 0, 6.0, 12), {})


def test_fit_lands_the_lane_on_the_ns_strip_in_both_orientations():
    found = fit(cell_shape(), {"NS": 30.0}, (0, 100))
    low, high = found["R0"]
    assert low == pytest.approx(30.0 - 5.0 + switchrows.LAND)
    assert high == pytest.approx(30.0 - switchrows.LAND)
    low, high = found["MY"]
    assert low == pytest.approx(30.0 + switchrows.LAND)
    assert high == pytest.approx(30.0 + 5.0 - switchrows.LAND)


def test_fit_refuses_a_lane_that_the_column_bounds_keep_off_the_strip():
    # the strip reaches 5 um into the cell; a lane 4.9 um past the bound fits, 0.1 um does not
    assert "R0" in fit(cell_shape(), {"NS": 4.9}, (0, 100))
    assert fit(cell_shape(), {"NS": 0.1}, (0, 100)) == {}


def test_pair_needs_the_cell_gap():
    # two 18 um cells in a 40 um place: the left one at 0, the right one at 22 at most
    left = (cell_shape(), {"NS": 2.0})
    roomy = pair(left, (cell_shape(), {"NS": 24.0}), LOAD, (0.0, 40.0))
    assert roomy is not None and roomy[2] == pytest.approx(40.0 - 36.0 - switchrows.CELL_GAP)
    crowded = pair(left, (cell_shape(), {"NS": 24.0}), LOAD, (0.0, 36.0 + switchrows.CELL_GAP - 0.01))
    assert crowded is None


def test_pair_fills_an_empty_place_with_the_load_cell_on_either_side():
    left = pair(None, (cell_shape(), {"NS": 40.0}), LOAD, (0.0, 50.0))
    right = pair((cell_shape(), {"NS": 3.0}), None, LOAD, (0.0, 50.0))
    assert left[0] == ("R0", 0.0) and right[1] == ("R0", 44.0)


# ------------------------------------------------------------------------------
# Switch rows read from the placement
# ------------------------------------------------------------------------------

def switches(rows):
    return {p.nets["NS"][3:]: p for p in rows.instances if "NS" in p.nets}


def test_every_ns_pin_of_the_matrix_has_one_switch_cell_under_its_column(made):
    table, block, matrix, rows = made
    lefts, pitch = switchrows.column_bounds(table["unit"])
    cells_by_site = switches(rows)
    matrix_pins = {pin.name[3:]: pin.box for pin in matrix.pins if pin.name.startswith("NS_")}
    assert set(cells_by_site) == set(matrix_pins) and len(matrix_pins) == 68
    for site, placed in cells_by_site.items():
        x = (matrix_pins[site].x1 + matrix_pins[site].x2) / 2
        column = next(c for c, lo in enumerate(lefts) if lo <= x < lo + pitch)
        box = placed.box()
        assert lefts[column] <= box.x1 and box.x2 <= lefts[column] + pitch, site
        assert placed.nets["NS"] == f"NS_{site}" and placed.nets["D"] == f"D_{site}"


def test_every_column_has_twelve_places(made):
    table, _, _, rows = made
    lefts, pitch = switchrows.column_bounds(table["unit"])
    per_column = Counter()
    for placed in rows.instances:
        if "CLK" in placed.nets:
            per_column[placed.nets["CLK"]] += 1
    assert sorted(per_column.values()) == [12] * 8


def test_ns_lines_run_straight_from_matrix_pin_to_cell_strip(made):
    _, block, matrix, rows = made
    y_rows = next(p.origin[1] for p in block.instances if p.name == "XROWS")
    for site, placed in switches(rows).items():
        net = f"NS_{site}"
        pin = next(p.box for p in matrix.pins if p.name == net)
        x = (pin.x1 + pin.x2) / 2
        pieces = [w.box for w in block.wires + [type(w)(w.layer, Box(w.box.x1, w.box.y1 + y_rows, w.box.x2,
                                                                        w.box.y2 + y_rows), w.net)
                                                 for w in rows.wires] if w.net == net]
        lanes = [b for b in pieces if b.height > 1.0]
        assert all(abs((b.x1 + b.x2) / 2 - x) < 1e-6 for b in lanes), site


def test_no_two_vertical_lines_cross_or_touch(made):
    _, _, _, rows = made
    lines = [w for w in rows.wires if w.layer == MET4 and w.box.height > 1.0]
    lines.sort(key=lambda w: w.box.x1)
    for k, first in enumerate(lines):
        for second in lines[k + 1:]:
            if second.box.x1 - first.box.x2 >= 0.3:
                break
            overlap = min(first.box.y2, second.box.y2) - max(first.box.y1, second.box.y1)
            assert first.net == second.net or overlap < 0, (first, second)


def test_low_order_lanes_reach_cells_sized_for_their_groups(made):
    table, _, _, rows = made
    groups = {net[3:]: units for net, units in cells.LOW_ORDER_CELLS}
    assert groups == LOW_UNITS
    msb_cascode = table["cascode"].w * table["cascode"].fingers
    for site, units in groups.items():
        placed = switches(rows)[site]
        cascode = next(d for d in placed.master.devices if d.name == "MC").size
        assert cascode.w * cascode.fingers == pytest.approx(msb_cascode * units / 16, abs=0.01)


# ------------------------------------------------------------------------------
# Clock tree read from the placement
# ------------------------------------------------------------------------------

def clock_wires(rows, net, shift):
    return sorted((w.layer, round(w.box.x1 - shift, 3), round(w.box.y1, 3), round(w.box.x2 - shift, 3),
                   round(w.box.y2, 3)) for w in rows.wires if w.net == net)


def test_every_branch_has_one_buffer_and_the_same_load_and_wire(made):
    table, _, _, rows = made
    lefts, _ = switchrows.column_bounds(table["unit"])
    buffers = [p for p in rows.instances if p.nets.get("A") == "CLKT"]
    assert len(buffers) == 8 and {p.master.name for p in buffers} == {switchrows.COLUMN_BUFFER}
    roots = [p for p in rows.instances if p.nets.get("Y") == "CLKT"]
    assert len(roots) == 1 and roots[0].nets["A"] == "CLK"
    for column in range(8):
        net = f"CLK_C{column}"
        on_net = [p for p in rows.instances if p.nets.get("CLK") == net]
        assert len(on_net) == 12
        assert sum(p.nets.get("Y") == net for p in rows.instances) == 1
    reference = clock_wires(rows, "CLK_C0", lefts[0])
    for column in range(1, 8):
        assert clock_wires(rows, f"CLK_C{column}", lefts[column]) == reference


def test_tree_is_symmetric_with_equal_tracks_at_every_level(made):
    _, _, _, rows = made
    tree = [w.box for w in rows.wires if w.net == "CLKT" and w.layer == MET3]
    middle = sum((b.x1 + b.x2) / 2 for b in tree) / len(tree)
    mirrored = sorted((2 * middle - b.x2, b.y1, 2 * middle - b.x1, b.y2) for b in tree)
    drawn = sorted((b.x1, b.y1, b.x2, b.y2) for b in tree)
    assert len(mirrored) == len(drawn)
    for first, second in zip(mirrored, drawn):
        assert first == pytest.approx(second, abs=0.006)
    tracks = {}
    for b in tree:
        if b.width > 10 * b.height:
            tracks.setdefault(round(b.y1, 3), []).append(b.width)
    assert sorted(len(widths) for widths in tracks.values()) == [1, 2, 4]
    assert all(len(set(widths)) == 1 for widths in tracks.values())


def test_a_matrix_without_68_ns_pins_is_refused(made):
    _, _, matrix, _ = made
    short = type(matrix)(matrix.name, matrix.ports, matrix.instances, matrix.wires,
                         [pin for pin in matrix.pins if pin.name != "NS_0_0"], matrix.rings)
    with pytest.raises(LayoutError):
        switchrows.sites(short)
