# ------------------------------------------------------------------------------
# test_placement.py  one placement writes both the netlist and the GDS
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from dacgen import cells, netlist, sizes
from dacgen.layout import site, tiler
from dacgen.layout.canvas import Box, new_layout
from dacgen.layout.tech import MET1, MET2
from dacgen.placement import Placement, PlacementError


@pytest.fixture
def site_master(good_sizes):
    return cells.dac_site(sizes.parse(good_sizes))


def footprint_of(master):
    layout = new_layout()
    box = site.draw(master, layout).dbbox()
    return Box(box.left, box.bottom, box.right, box.top)


def two_sites(master, second_origin=(60.0, 0.0), second_ns="NS_B", orientation="R0"):
    footprint = footprint_of(master)
    block = Placement("pair_of_sites", ["NS_A", "NS_B", "VB", "VSS"])
    block.place("XA", master, footprint, (0.0, 0.0), NS="NS_A", VB="VB", VSS="VSS")
    block.place("XB", master, footprint, second_origin, orientation, NS=second_ns, VB="VB", VSS="VSS")
    for index, name in enumerate(block.ports):
        block.pin(name, MET2, Box(index, -5.0, index + 0.5, -4.0))
    block.wire(MET1, Box(-1.0, -3.0, 110.0, -2.5), "VSS")
    return block


def views(block):
    layout = new_layout()
    top = tiler.draw(block, layout, {"dac_site": site.draw})
    stream = [(inst.cell.name, inst.dcplx_trans.to_s()) for inst in top.each_inst()]
    box = top.dbbox()
    bound = (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
    return netlist.placement_subckt(block), sorted(stream), bound


def test_a_moved_instance_changes_the_gds(site_master):
    first_spice, first_gds, _ = views(two_sites(site_master))
    moved_spice, moved_gds, _ = views(two_sites(site_master, second_origin=(60.0, 50.0)))
    assert first_gds != moved_gds
    assert first_spice == moved_spice


def test_a_changed_net_changes_the_netlist_and_a_mirror_the_gds(site_master):
    base_spice, base_gds, _ = views(two_sites(site_master))
    other = two_sites(site_master, second_ns="NS_A")
    other.ports.remove("NS_B")
    other.pins = [pin for pin in other.pins if pin.name != "NS_B"]
    spice, gds, _ = views(other)
    assert "XB NS_A VB VSS dac_site" in spice and spice != base_spice
    mirrored_spice, mirrored_gds, _ = views(two_sites(site_master, orientation="MX"))
    assert mirrored_gds != base_gds


def test_a_dropped_instance_changes_both(site_master):
    block = two_sites(site_master)
    spice, gds, _ = views(block)
    block.instances.pop()
    fewer_spice, fewer_gds, _ = views(block)
    assert "XB" not in fewer_spice and len(fewer_gds) == len(gds) - 1


def test_bounding_box_of_the_placement_equals_the_gds(site_master):
    block = two_sites(site_master, second_origin=(60.0, 50.0), orientation="MX")
    _, _, bound = views(block)
    expected = block.bbox()
    assert bound == (expected.x1, expected.y1, expected.x2, expected.y2)


def test_unknown_port_is_refused(site_master):
    block = Placement("bad", ["NS", "VB", "VSS"])
    with pytest.raises(PlacementError, match="dac_site has no port DRAIN"):
        block.place("XA", site_master, footprint_of(site_master), (0, 0), DRAIN="NS", VB="VB", VSS="VSS", NS="NS")


def test_unconnected_port_is_refused(site_master):
    block = Placement("bad", ["NS", "VB", "VSS"])
    with pytest.raises(PlacementError, match="port VSS of dac_site is not connected"):
        block.place("XA", site_master, footprint_of(site_master), (0, 0), NS="NS", VB="VB")


def test_two_instances_of_one_name_are_refused(site_master):
    block = Placement("bad", ["NS", "VB", "VSS"])
    footprint = footprint_of(site_master)
    block.place("XA", site_master, footprint, (0, 0), NS="NS", VB="VB", VSS="VSS")
    with pytest.raises(PlacementError, match="two instances are named XA"):
        block.place("XA", site_master, footprint, (60, 0), NS="NS", VB="VB", VSS="VSS")


def test_unknown_orientation_and_pin_are_refused(site_master):
    block = Placement("bad", ["NS", "VB", "VSS"])
    with pytest.raises(PlacementError, match="orientation"):
        block.place("XA", site_master, footprint_of(site_master), (0, 0), "R90", NS="NS", VB="VB", VSS="VSS")
    with pytest.raises(PlacementError, match="pin CLK is not a port"):
        block.pin("CLK", MET2, Box(0, 0, 1, 1))


def test_wrong_footprint_stops_the_tiler(site_master):
    block = Placement("bad", ["NS", "VB", "VSS"])
    block.place("XA", site_master, Box(0, 0, 10, 10), (0, 0), NS="NS", VB="VB", VSS="VSS")
    with pytest.raises(Exception, match="the placement assumed"):
        tiler.draw(block, new_layout(), {"dac_site": site.draw})


@pytest.mark.parametrize("orientation, expected", [
    ("R0", (1.0, 2.0, 4.0, 7.0)),
    ("MX", (1.0, -7.0, 4.0, -2.0)),
    ("MY", (-4.0, 2.0, -1.0, 7.0)),
    ("R180", (-4.0, -7.0, -1.0, -2.0)),
])
def test_footprint_follows_the_orientation(site_master, orientation, expected):
    # a 3 x 5 footprint at (1, 2) in the master, placed at the origin, by hand
    block = Placement("one", ["NS", "VB", "VSS"])
    placed = block.place("XA", site_master, Box(1, 2, 4, 7), (0, 0), orientation, NS="NS", VB="VB", VSS="VSS")
    box = placed.box()
    assert (box.x1, box.y1, box.x2, box.y2) == expected
    trans = kdb.DTrans(tiler.TRANSFORMS[orientation], kdb.DVector(0, 0))
    moved = trans * kdb.DBox(1, 2, 4, 7)
    assert (moved.left, moved.bottom, moved.right, moved.top) == expected
