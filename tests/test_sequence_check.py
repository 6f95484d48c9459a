# ------------------------------------------------------------------------------
# test_sequence_check.py  switching order read back from the array layout
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from dacgen import sequence as model
from dacgen.checks import sequence
from dacgen.checks.gds import CheckError, Drawing
from dacgen.layout.canvas import Box, Canvas, new_layout
from dacgen.layout.tech import BOUNDARY, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3
from dacgen.place.matrix import LOW_SITE

ROOT = Path(__file__).parent.parent
ARRAY = ROOT / "build" / "dac10" / "dac_array.gds"
COMMITTED = ROOT / "dacgen" / "sequence.txt"
LOW_PINS = ["NS_U0", "NS_U1", "NS_U2", "NS_B1", "NS_B0"]
LOW_MASTERS = ["dac_switch_unary"] * 3 + ["dac_switch_bin2", "dac_switch_bin1"]


# ------------------------------------------------------------------------------
# A small array
# ------------------------------------------------------------------------------

SITE_PITCH = 20.0
CELL_PITCH = 6.0
ROWS_Y = -100.0
DECODER_Y = -300.0


def cut(canvas, layer, x, y, half=0.1):
    canvas.box(layer, Box(x - half, y - half, x + half, y + half))


def site_cells(layout):
    site = layout.create_cell("dac_site")
    canvas = Canvas(layout, site)
    canvas.box(BOUNDARY, Box(0, 0, 8, 8))
    canvas.box(MET1, Box(0, 3, 4, 5))
    canvas.port(MET1, "NS", Box(1.8, 3.8, 2.2, 4.2))
    low = layout.create_cell("dac_lowsite")
    canvas = Canvas(layout, low)
    canvas.box(BOUNDARY, Box(0, 0, 8, 8))
    for index, name in enumerate(LOW_PINS):
        x = 4.6 + 0.7 * index
        canvas.box(MET1, Box(x, 3, x + 0.3, 5))
        canvas.port(MET1, name, Box(x, 3.8, x + 0.3, 4.2))
    return site, low


def switch_cell(layout, name):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    canvas.box(BOUNDARY, Box(0, 0, 4, 4))
    canvas.box(MET2, Box(0.5, 0.5, 1.5, 1.5))
    canvas.box(MET3, Box(0.5, 0.5, 1.5, 1.5))
    cut(canvas, VIA2, 1.0, 1.0)
    canvas.port(MET2, "D", Box(0.8, 0.8, 1.2, 1.2))
    canvas.port(MET3, "D", Box(0.8, 0.8, 1.2, 1.2))
    canvas.box(MET3, Box(2.5, 0.5, 3.5, 1.5))
    canvas.port(MET3, "NS", Box(2.8, 0.8, 3.2, 1.2))
    return cell


def place(parent, cell, x, y):
    parent.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DVector(x, y))))


def site_pins():
    """{site pin: (x, y) where its lane leaves it}, MSB sites row by row, then the low-order pins."""
    found = {}
    for row in range(8):
        for column in range(8):
            x0, y0 = column * SITE_PITCH, (7 - row) * SITE_PITCH
            if (row, column) == LOW_SITE:
                for index, name in enumerate(LOW_PINS):
                    found[name] = (round(x0 + 4.75 + 0.7 * index, 3), y0 + 4)
            else:
                found[f"NS_{row}_{column}"] = (round(x0 + 0.2 + 0.45 * row, 3), y0 + 4)
    return {name: found[name] for name in sorted(found, key=lambda pin: (pin in LOW_PINS, pin))}


def array_case(path, wanted, swap=None, open_output=None, bridge=None, short=None, open_site=None,
               joined=False):
    """A dac_array of matrix, switch rows and decoder in which each output reaches its wanted site pin.

    Switch cell j drives the j-th site pin, and the outputs stand left to
    right in reverse order.  swap exchanges the site pins of two outputs,
    open_output leaves out the last via of one output, bridge joins the met2
    of an output to its right neighbour, and short joins the D and NS of the
    cell that an output drives.  open_site leaves out the via on one site
    pin, and joined ties the NS pins of the first two sites of row 0 on met1.
    """
    layout = new_layout()
    site, low = site_cells(layout)
    matrix = layout.create_cell("dac_matrix")
    for row in range(8):
        for column in range(8):
            cell = low if (row, column) == LOW_SITE else site
            place(matrix, cell, column * SITE_PITCH, (7 - row) * SITE_PITCH)

    pins = site_pins()
    names = list(pins)
    rows = layout.create_cell("dac_switchrows")
    masters = {name: switch_cell(layout, name) for name in sorted(set(["dac_switch"] + LOW_MASTERS))}
    for j, name in enumerate(names):
        master = LOW_MASTERS[LOW_PINS.index(name)] if name in LOW_PINS else "dac_switch"
        place(rows, masters[master], j * CELL_PITCH, 0)
    load = layout.create_cell("dac_clkload")
    Canvas(layout, load).box(MET3, Box(0.5, 0.5, 3.5, 1.5))
    place(rows, load, len(names) * CELL_PITCH, 0)

    decoder = layout.create_cell("dac_decoder")
    outputs = list(reversed(list(wanted)))
    for k, output in enumerate(outputs):
        x = k * CELL_PITCH + 1
        Canvas(layout, decoder).box(MET2, Box(x - 0.2, 0, x + 0.2, 2))
        Canvas(layout, decoder).port(MET2, output, Box(x - 0.2, 1.5, x + 0.2, 2))

    top = layout.create_cell("dac_array")
    place(top, matrix, 0, 0)
    place(top, rows, 0, ROWS_Y)
    place(top, decoder, 0, DECODER_Y)
    canvas = Canvas(layout, top)

    # NS lines down to the cells
    for j, name in enumerate(names):
        x, y = pins[name]
        track = -10 - 0.8 * j
        ns = j * CELL_PITCH + 3
        if name != open_site:
            cut(canvas, VIA1, x, y)
        canvas.box(MET2, Box(x - 0.1, track - 0.2, x + 0.1, y + 0.1))
        cut(canvas, VIA2, x, track)
        canvas.box(MET3, Box(min(x, ns) - 0.2, track - 0.2, max(x, ns) + 0.2, track + 0.2))
        cut(canvas, VIA3, ns, track)
        canvas.box(MET4, Box(ns - 0.15, ROWS_Y + 0.8, ns + 0.15, track + 0.2))
        cut(canvas, VIA3, ns, ROWS_Y + 1)

    if joined:
        canvas.box(MET1, Box(3.5, 7 * SITE_PITCH + 3.8, SITE_PITCH + 0.5, 7 * SITE_PITCH + 4.2))

    # outputs up to the D pins
    target = dict(wanted)
    if swap:
        first, second = swap
        target[first], target[second] = target[second], target[first]
    for k, output in enumerate(outputs):
        x = k * CELL_PITCH + 1
        d = names.index(target[output]) * CELL_PITCH + 1
        track = -150 - 0.8 * k
        canvas.box(MET2, Box(x - 0.1, DECODER_Y + 1, x + 0.1, track + 0.2))
        cut(canvas, VIA2, x, track)
        canvas.box(MET3, Box(min(x, d) - 0.2, track - 0.2, max(x, d) + 0.2, track + 0.2))
        cut(canvas, VIA3, d, track)
        canvas.box(MET4, Box(d - 0.15, track - 0.2, d + 0.15, ROWS_Y + 1.2))
        if output != open_output:
            cut(canvas, VIA3, d, ROWS_Y + 1)
        if output == short:
            canvas.box(MET4, Box(d - 0.15, ROWS_Y + 0.85, d + 2.15, ROWS_Y + 1.15))
        if output == bridge:
            canvas.box(MET2, Box(x - 0.1, DECODER_Y + 20, x + CELL_PITCH + 0.1, DECODER_Y + 20.3))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def grid():
    """The MSB sites of the small array, row by row, as the check ranks them."""
    msb = []
    for row in range(8):
        for column in range(8):
            if (row, column) != LOW_SITE:
                x, y = (column - 3.5) / 3.5, (3.5 - row) / 3.5
                msb.append(model.Site(row, column, f"NS_{row}_{column}", x, y))
    return msb


@pytest.fixture(scope="module")
def committed(grid):
    return model.read(COMMITTED, grid)


def run(path, sequence_file=COMMITTED):
    return list(sequence.check(path, "dac_array", sequence_file))


# ------------------------------------------------------------------------------
# Small arrays
# ------------------------------------------------------------------------------

def test_small_array_in_the_committed_order_passes(tmp_path, grid, committed):
    found = run(array_case(tmp_path / "array.gds", sequence.expected(grid, committed)))
    assert "decoder outputs: 68, each through one switch cell to one site NS pin" in found
    assert "low-order outputs: U1 NS_U0, U2 NS_U1, U3 NS_U2, B1 NS_B1, B0 NS_B0" in found
    assert found[-1].startswith("worst term: ")
    first = grid[committed[0]]
    row = next(line for line in found if line.startswith(f"  r{first.row} "))
    assert row.split()[1 + first.column] == "T1"


def test_command_prints_pass_or_fail(tmp_path, grid, committed, capsys):
    path = str(array_case(tmp_path / "array.gds", sequence.expected(grid, committed)))
    assert sequence.main([path, "--sequence", str(COMMITTED)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "sequence: pass"
    assert sequence.main([path, "--sequence", str(tmp_path / "absent.txt")]) == 1
    assert capsys.readouterr().err.startswith("sequence: FAIL: ")


def test_two_swapped_sites_fail(tmp_path, grid, committed):
    path = array_case(tmp_path / "array.gds", sequence.expected(grid, committed), swap=("T5", "T9"))
    with pytest.raises(CheckError, match="differs from .* in 2 outputs: T5 reaches NS_"):
        run(path)


def test_swapped_low_order_outputs_fail(tmp_path, grid, committed):
    path = array_case(tmp_path / "array.gds", sequence.expected(grid, committed), swap=("U1", "B0"))
    with pytest.raises(CheckError, match="U1 reaches NS_B0, not NS_U0"):
        run(path)


def test_output_that_reaches_no_cell_fails(tmp_path, grid, committed):
    path = array_case(tmp_path / "array.gds", sequence.expected(grid, committed), open_output="T17")
    with pytest.raises(CheckError, match="decoder output T17 reaches no D pin"):
        run(path)


def test_output_that_reaches_two_cells_fails(tmp_path, grid, committed):
    # outputs stand in reverse order, so T17's right neighbour is T16
    path = array_case(tmp_path / "array.gds", sequence.expected(grid, committed), bridge="T17")
    with pytest.raises(CheckError, match="decoder output T16 reaches the D pins of 2 switch cells"):
        run(path)


def test_cell_that_reaches_no_site_fails(tmp_path, grid, committed):
    path = array_case(tmp_path / "array.gds", sequence.expected(grid, committed), open_site="NS_2_5")
    with pytest.raises(CheckError, match=r"the NS of the dac_switch at \(.*\) um reaches no site NS pin"):
        run(path)


def test_cell_that_reaches_two_sites_fails(tmp_path, grid, committed):
    path = array_case(tmp_path / "array.gds", sequence.expected(grid, committed), joined=True)
    with pytest.raises(CheckError, match="reaches 2 site NS pins: NS_0_0, NS_0_1"):
        run(path)


def test_output_shorted_to_its_site_fails(tmp_path, grid, committed):
    path = array_case(tmp_path / "array.gds", sequence.expected(grid, committed), short="B1")
    with pytest.raises(CheckError, match="decoder output B1 reaches site pin NS_B1 without a switch cell"):
        run(path)


def test_missing_and_garbled_sequence_fail(tmp_path, grid, committed):
    path = array_case(tmp_path / "array.gds", sequence.expected(grid, committed))
    with pytest.raises(CheckError, match="cannot read"):
        run(path, tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(COMMITTED.read_text().replace("T12 ", "T12x", 1))
    with pytest.raises(CheckError, match="is not 'T12 row column pin'"):
        run(path, garbled)


def test_row_by_row_order_fails_the_gradient_criterion(tmp_path, grid):
    order = model.row_by_row(grid)
    path = array_case(tmp_path / "array.gds", sequence.expected(grid, order))
    written = tmp_path / "rows.txt"
    written.write_text(model.lines(grid, order))
    with pytest.raises(CheckError, match=r"term \w+ leaves INL at .* above 1.25"):
        run(path, written)


def test_missing_decoder_output_fails(tmp_path, grid, committed):
    layout = kdb.Layout()
    layout.read(str(array_case(tmp_path / "array.gds", sequence.expected(grid, committed))))
    labels = layout.cell("dac_decoder").shapes(layout.find_layer(69, 5))
    labels.erase(next(shape for shape in labels.each() if shape.text_string == "T40"))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(CheckError, match="no output pin T40"):
        run(tmp_path / "bare.gds")


def test_missing_site_fails(tmp_path, grid, committed):
    layout = kdb.Layout()
    layout.read(str(array_case(tmp_path / "array.gds", sequence.expected(grid, committed))))
    matrix = layout.cell("dac_matrix")
    matrix.erase(next(inst for inst in matrix.each_inst() if inst.cell.name == "dac_site"))
    layout.write(str(tmp_path / "short.gds"))
    with pytest.raises(CheckError, match="the 63 sites do not fill a grid"):
        run(tmp_path / "short.gds")


def test_array_without_decoder_fails(tmp_path, grid, committed):
    layout = kdb.Layout()
    layout.read(str(array_case(tmp_path / "array.gds", sequence.expected(grid, committed))))
    top = layout.cell("dac_array")
    top.erase(next(inst for inst in top.each_inst() if inst.cell.name == "dac_decoder"))
    layout.write(str(tmp_path / "alone.gds"))
    with pytest.raises(CheckError, match="places 0 dac_decoder, not one"):
        run(tmp_path / "alone.gds")


def test_label_without_metal_fails(tmp_path, grid, committed):
    layout = kdb.Layout()
    layout.read(str(array_case(tmp_path / "array.gds", sequence.expected(grid, committed))))
    layout.cell("dac_lowsite").shapes(layout.find_layer(*MET1)).clear()
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(CheckError, match=r"the NS_\w+ label of dac_lowsite at .* has no met1 under it"):
        run(tmp_path / "bare.gds")


def test_missing_and_garbled_layout_fail(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        run(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(CheckError, match="cannot read"):
        run(garbled)


# ------------------------------------------------------------------------------
# Order and criterion without a layout
# ------------------------------------------------------------------------------

def test_differences_name_each_output_that_differs():
    wanted = {"T1": "NS_0_0", "T2": "NS_0_1", "U1": "NS_U0"}
    assert sequence.differences(wanted, dict(wanted)) == []
    found = {"T1": "NS_0_1", "T2": "NS_0_0"}
    assert sequence.differences(wanted, found) == [("T1", "NS_0_0", "NS_0_1"), ("T2", "NS_0_1", "NS_0_0"),
                                                   ("U1", "NS_U0", None)]


@pytest.mark.parametrize("ratios", [{"linear_x": 1.10, "radial": 1.20}, {"radial": 1.20, "linear_x": 1.10}])
def test_worst_term_in_either_order(ratios):
    assert sequence.worst(ratios) == ("radial", 1.20)


@pytest.mark.parametrize("ratios", [{"saddle_xy": 1.30, "linear_y": 1.27}, {"linear_y": 1.27, "saddle_xy": 1.30}])
def test_criterion_names_the_worst_of_two_terms_past_the_bound(ratios):
    with pytest.raises(CheckError, match="term saddle_xy leaves INL at 1.3000"):
        sequence.criterion(ratios)


def test_criterion_just_below_and_just_past_the_bound():
    ratios = dict.fromkeys(model.TERMS, 0.8)
    ratios["diagonal_up"] = 1.2499
    assert sequence.criterion(ratios) == ("diagonal_up", 1.2499)
    ratios["diagonal_up"] = 1.2501
    with pytest.raises(CheckError, match="term diagonal_up leaves INL at 1.2501 .* above 1.25"):
        sequence.criterion(ratios)


def test_criterion_on_no_ratio_or_not_a_number_fails():
    with pytest.raises(CheckError, match="no gradient term"):
        sequence.criterion({})
    with pytest.raises(CheckError, match="radial is not a number"):
        sequence.criterion({"linear_x": 0.5, "radial": float("nan")})


def test_gradient_of_the_committed_order_on_a_uniform_grid(grid, committed):
    ratios = sequence.gradient(grid, committed)
    assert list(ratios) == list(model.TERMS)
    assert max(ratios.values()) <= model.BOUND
    assert max(sequence.gradient(grid, model.row_by_row(grid)).values()) > model.BOUND


def test_grid_ranks_rows_from_the_top_in_either_order():
    centres = [(0, 0), (10, 0), (0, 10), (10, 10)]
    assert sequence.grid(centres) == [(1, 0), (1, 1), (0, 0), (0, 1)]
    assert sequence.grid(centres[::-1]) == [(0, 1), (0, 0), (1, 1), (1, 0)]


def test_sites_off_a_full_grid_are_refused():
    assert sequence.grid([(0, 0), (10, 0), (0, 10), (5, 10)]) is None
    assert sequence.grid([(0, 0), (10, 0), (0, 10), (0, 10)]) is None


# ------------------------------------------------------------------------------
# The built array
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def array():
    if not ARRAY.is_file():
        pytest.fail(f"{ARRAY} is missing; run make first")
    return ARRAY


def test_built_array_passes(array):
    found = run(array)
    assert "decoder outputs: 68, each through one switch cell to one site NS pin" in found
    assert found[-1].startswith("worst term: ")


def test_every_switch_cell_of_the_built_array_reaches_its_own_site(array):
    drawing = Drawing(array, "dac_array")
    nets = sequence.Nets(drawing)
    msb, low, pins = sequence.site_grid(drawing, nets)
    switches = sequence.switch_cells(drawing, nets)
    reached = [sequence.site_of(drawing, switch, pins) for switch in switches]
    assert (low.row, low.column) == LOW_SITE
    assert sorted(reached) == sorted([site.pin for site in msb] + LOW_PINS)
    masters = {pin: switch.master for pin, switch in zip(reached, switches)}
    assert [masters[pin] for pin in LOW_PINS] == LOW_MASTERS
