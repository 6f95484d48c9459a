# ------------------------------------------------------------------------------
# test_lowsite.py  low-order site, dummies and tileable site
# ------------------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from dacgen import build, cells, netlist, sizes
from dacgen.layout.devices import INNER_GAP, STRIP
from dacgen.layout.site import bus_rows
from dacgen.layout.tech import DIFF, LABEL, LI1, LICON, MCON, MET1, MET2, POLY, TAP

from conftest import STACKED_UNIT

LOW_ORDER_NETS = {"NS_U0": 4, "NS_U1": 4, "NS_U2": 4, "NS_B1": 2, "NS_B0": 1}
MASTERS = ["dac_site", "dac_lowsite", "dac_dummy", "dac_dummy_unit"]


@pytest.fixture(params=["single", "stacked"])
def either(request, good_sizes):
    """The unit as one device and as a stack of two."""
    if request.param == "stacked":
        good_sizes["unit"] = dict(STACKED_UNIT)
    return sizes.parse(good_sizes)


def devices(text):
    """(name, drain, gate, source, body) of every instance line."""
    return [tuple(line.split()[:5]) for line in text.splitlines() if line.startswith("X")]


def stacks(found):
    """Instance lines grouped by device, each stack listed drain side first."""
    grouped = {}
    for line in found:
        match = re.fullmatch(r"X(\w+?)(_S(\d+))?", line[0])
        grouped.setdefault(match[1], []).append((int(match[3] or 0), line))
    return {name: [line for _, line in sorted(lines)] for name, lines in grouped.items()}


def inner_nets(found, outer):
    """{net: devices on it} for every net that is not one of the cell's ports."""
    touched = {}
    for name, *nets in found:
        for net in set(nets) - set(outer):
            touched.setdefault(net, []).append(name)
    return touched


def read_views(folder):
    def read(name):
        layout = kdb.Layout()
        layout.read(str(folder / f"{name}.gds"))
        return layout, layout.cell(name)
    return read


@pytest.fixture
def views(write_sizes, good_sizes, tmp_path):
    """The site views written by the build and read back from GDS."""
    build.build(write_sizes(good_sizes), str(tmp_path), MASTERS)
    return read_views(tmp_path)


@pytest.fixture
def stacked_views(write_sizes, stacked_sizes, tmp_path):
    build.build(write_sizes(stacked_sizes), str(tmp_path), MASTERS)
    return read_views(tmp_path)


def labelled_met1(layout, top):
    """{label: bounding box of the merged met1 piece under it}."""
    metal = kdb.Region(top.shapes(layout.find_layer(*MET1))).merged()
    found = {}
    for shape in top.shapes(layout.find_layer(*LABEL[MET1])).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        pieces = [p for p in metal.each() if p.inside(kdb.Point(point.x, point.y))]
        assert len(pieces) == 1, shape.text_string
        found[shape.text_string] = pieces[0].bbox()
    return found


def end_columns(layout, top):
    columns = sorted(kdb.Region(top.shapes(layout.find_layer(*TAP))).merged().each(),
                     key=lambda polygon: polygon.bbox().left)
    return columns[0].bbox(), columns[-1].bbox()


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_lowsite_cells_drain_onto_their_own_nets(either):
    text = netlist.subckt(cells.dac_lowsite(either))
    assert text.splitlines()[1] == ".subckt dac_lowsite NS_U0 NS_U1 NS_U2 NS_B1 NS_B0 VB VSS"
    found = devices(text)
    assert len(found) == 16 * either["unit"].series
    for net, count in LOW_ORDER_NETS.items():
        assert sum(1 for _, d, g, _, _ in found if d == net and g == "VB") == count, net


def test_lowsite_spare_is_off(either):
    found = devices(netlist.subckt(cells.dac_lowsite(either)))
    spare = stacks(found)["MSPARE"]
    assert len(spare) == either["unit"].series
    assert all(gate == "VSS" and body == "VSS" for _, _, gate, _, body in spare)
    assert spare[0][1] == "NS_B0" and spare[-1][3] == "VSS"
    assert [device for device in found if device[2] != "VB"] == spare


def test_site_netlist_holds_every_stacked_device_once(stacked):
    text = netlist.subckt(cells.dac_site(stacked))
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    found = devices(text)
    assert len(found) == 32
    assert len({name for name, *_ in found}) == 32
    units = stacks(found)
    assert sorted(units) == sorted(f"MU{k}" for k in range(16))
    for name, (drain_side, source_side) in units.items():
        assert drain_side == (f"XMU{name[2:]}_S0", "NS", "VB", f"{name}_N1", "VSS")
        assert source_side == (f"XMU{name[2:]}_S1", f"{name}_N1", "VB", "VSS", "VSS")
    touched = inner_nets(found, ["NS", "VB", "VSS"])
    assert len(touched) == 16
    assert all(len(names) == 2 for names in touched.values())


def check_dummy(text, port_line, units, series):
    """Every outer terminal on VSS; each inner net joins exactly the two devices of one stack."""
    assert text.splitlines()[1] == port_line
    found = devices(text)
    assert len(found) == units * series
    grouped = stacks(found)
    assert len(grouped) == units
    for stack in grouped.values():
        assert len(stack) == series
        assert stack[0][1] == "VSS" and stack[-1][3] == "VSS"
        assert all(gate == "VSS" and body == "VSS" for _, _, gate, _, body in stack)
        for lower, upper in zip(stack, stack[1:]):
            assert lower[3] == upper[1] != "VSS"
    touched = inner_nets(found, ["VSS"])
    assert len(touched) == units * (series - 1)
    for net, names in touched.items():
        assert len(names) == 2
        assert len({name.rsplit("_S", 1)[0] for name in names}) == 1, net


def test_dummy_ends_on_vss_with_a_floating_inner_net_per_stack(either):
    text = netlist.subckt(cells.dac_dummy(either))
    check_dummy(text, ".subckt dac_dummy VSS", 2, either["unit"].series)


def test_dummy_unit_ends_on_vss_with_a_floating_inner_net(either):
    text = netlist.subckt(cells.dac_dummy_unit(either))
    check_dummy(text, ".subckt dac_dummy_unit VSS", 1, either["unit"].series)


# ------------------------------------------------------------------------------
# Layouts read back from GDS
# ------------------------------------------------------------------------------

def test_lowsite_has_the_site_footprint(views):
    # hold both layouts, because a cell is destroyed with its layout
    site_layout, site_top = views("dac_site")
    low_layout, low_top = views("dac_lowsite")
    assert low_top.dbbox() == site_top.dbbox()


def test_site_ns_bus_stops_inside_the_end_tap_columns(views):
    layout, top = views("dac_site")
    left, right = end_columns(layout, top)
    bus = labelled_met1(layout, top)["NS"]
    assert left.right < bus.left and bus.right < right.left


def test_site_vb_bus_runs_the_full_width(views):
    layout, top = views("dac_site")
    left, right = end_columns(layout, top)
    bus = labelled_met1(layout, top)["VB"]
    assert bus.left == left.left and bus.right == right.right


def test_lowsite_segments_are_apart_and_inside_the_end_columns(views):
    layout, top = views("dac_lowsite")
    left, right = end_columns(layout, top)
    pieces = labelled_met1(layout, top)
    segments = sorted((pieces[net] for net in LOW_ORDER_NETS), key=lambda box: box.left)
    assert len(set(segments)) == 5
    assert left.right < segments[0].left and segments[-1].right < right.left
    for one, following in zip(segments, segments[1:]):
        assert one.right < following.left


@pytest.mark.parametrize("name", ["dac_dummy", "dac_dummy_unit"])
def test_dummy_gate_and_drain_rows_stop_short_of_the_tap_columns(views, table, name):
    layout, top = views(name)
    left, right = end_columns(layout, top)
    metal = kdb.Region(top.shapes(layout.find_layer(*MET1)))
    rows = bus_rows(table["unit"])
    for key in ("vb", "ns"):
        band = kdb.DBox(left.left * layout.dbu - 1, rows[key] - STRIP / 2,
                        right.right * layout.dbu + 1, rows[key] + STRIP / 2).to_itype(layout.dbu)
        row = (metal & kdb.Region(band)).bbox()
        assert left.right < row.left and row.right < right.left, key


# ------------------------------------------------------------------------------
# Stacked units read back from GDS
# ------------------------------------------------------------------------------

def layer(layout, top, number):
    index = layout.find_layer(*number)
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def inner_diffusion(layout, top):
    """Pieces of diffusion between two gates of a stack, told apart by their height."""
    bare = layer(layout, top, DIFF) - layer(layout, top, POLY)
    gap = round(INNER_GAP / layout.dbu)
    return [piece for piece in bare.each() if piece.bbox().height() == gap]


@pytest.mark.parametrize("name, stacks_drawn", [("dac_site", 16), ("dac_lowsite", 16),
                                                ("dac_dummy", 2), ("dac_dummy_unit", 1)])
def test_inner_diffusion_carries_no_contact(stacked_views, name, stacks_drawn):
    layout, top = stacked_views(name)
    inner = inner_diffusion(layout, top)
    assert len(inner) == stacks_drawn
    region = kdb.Region()
    for piece in inner:
        region.insert(piece)
    for number in (LICON, LI1, MCON, MET1, MET2):
        assert (layer(layout, top, number) & region).is_empty(), number


def test_contact_rows_of_a_stack_are_contacted(stacked_views):
    layout, top = stacked_views("dac_site")
    bare = layer(layout, top, DIFF) - layer(layout, top, POLY)
    rows = [piece for piece in bare.each() if piece.bbox().height() != round(INNER_GAP / layout.dbu)]
    licon = layer(layout, top, LICON)
    assert len(rows) == 3 * 8
    assert all(not (licon & kdb.Region(piece)).is_empty() for piece in rows)


def test_stacked_spare_keeps_both_gates_off_the_lower_bar(stacked_views):
    layout, top = stacked_views("dac_lowsite")
    poly = layer(layout, top, POLY)
    diffusion = layer(layout, top, DIFF)
    pieces = sorted(poly.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
    assert len(pieces) == 9
    gates = [len(list((kdb.Region(piece) & diffusion).each())) for piece in pieces]
    assert gates == [4] * 7 + [2, 2]
    licon = layer(layout, top, LICON)
    upper = pieces[-1]
    assert not (kdb.Region(upper) & licon).is_empty()
