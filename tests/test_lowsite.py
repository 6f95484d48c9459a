# ------------------------------------------------------------------------------
# test_lowsite.py  low-order site, dummies and tileable site
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from dacgen import build, cells, netlist, sizes
from dacgen.layout.devices import STRIP
from dacgen.layout.site import bus_rows
from dacgen.layout.tech import LABEL, MET1, TAP

LOW_ORDER_NETS = {"NS_U0": 4, "NS_U1": 4, "NS_U2": 4, "NS_B1": 2, "NS_B0": 1}


@pytest.fixture
def table(good_sizes):
    return sizes.parse(good_sizes)


def devices(text):
    """(name, drain, gate, source, body) of every instance line."""
    return [tuple(line.split()[:5]) for line in text.splitlines() if line.startswith("X")]


@pytest.fixture
def views(write_sizes, good_sizes, tmp_path):
    """The site views written by the build and read back from GDS."""
    names = ["dac_site", "dac_lowsite", "dac_dummy", "dac_dummy_unit"]
    build.build(write_sizes(good_sizes), str(tmp_path), names)

    def read(name):
        layout = kdb.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        return layout, layout.cell(name)
    return read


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

def test_lowsite_cells_drain_onto_their_own_nets(table):
    text = netlist.subckt(cells.dac_lowsite(table))
    assert text.splitlines()[1] == ".subckt dac_lowsite NS_U0 NS_U1 NS_U2 NS_B1 NS_B0 VB VSS"
    found = devices(text)
    assert len(found) == 16
    for net, count in LOW_ORDER_NETS.items():
        assert sum(1 for _, d, g, _, _ in found if d == net and g == "VB") == count, net


def test_lowsite_spare_is_off(table):
    found = devices(netlist.subckt(cells.dac_lowsite(table)))
    spares = [device for device in found if device[2] != "VB"]
    assert len(spares) == 1
    _, drain, gate, source, body = spares[0]
    assert (gate, source, body) == ("VSS", "VSS", "VSS")
    assert drain == "NS_B0"


def test_dummy_has_every_terminal_on_vss(table):
    text = netlist.subckt(cells.dac_dummy(table))
    assert text.splitlines()[1] == ".subckt dac_dummy VSS"
    found = devices(text)
    assert len(found) == 2
    assert all(device[1:] == ("VSS",) * 4 for device in found)


def test_dummy_unit_has_every_terminal_on_vss(table):
    text = netlist.subckt(cells.dac_dummy_unit(table))
    assert text.splitlines()[1] == ".subckt dac_dummy_unit VSS"
    found = devices(text)
    assert len(found) == 1
    assert found[0][1:] == ("VSS",) * 4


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
