# ------------------------------------------------------------------------------
# test_channel.py  permutation channel and the grown dac_array
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from dacgen import build, decoder, sizes
from dacgen.place import array, channel
from dacgen.place.channel import Route, Tap, pack
from dacgen.layout.canvas import LayoutError, new_layout
from dacgen.layout.tech import MET2, MET3, MET4, RULES
from dacgen.placement import Placement
from dacgen.sequence import read, sites

ROOT = Path(__file__).parent.parent
SIZES = ROOT / "build" / "dac10" / "sizes.json"
SPACING = {MET2: RULES.m2_space, MET3: RULES.m3_space, MET4: RULES.m4_space}


@pytest.fixture(scope="module")
def made():
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing; run make first")
    block, _ = build.array_placement(sizes.load(SIZES), new_layout())
    return block, {placed.name: placed for placed in block.instances}


def centre(box):
    return round((box.x1 + box.x2) / 2, 3)


# ------------------------------------------------------------------------------
# Track packing
# ------------------------------------------------------------------------------

def test_overlapping_routes_take_two_tracks():
    found = pack([Route("A", 0.0, 10.0), Route("B", 5.0, 20.0)])
    assert found["A"] != found["B"]


def test_routes_one_space_apart_share_a_track_and_closer_ones_do_not():
    # spans reach LANDING past each end, so the gap between the ends is 2 * LANDING + space
    reach = 2 * channel.LANDING + channel.TRACK_SPACE
    assert len(set(pack([Route("A", 0.0, 10.0), Route("B", 10.0 + reach, 20.0)]).values())) == 1
    assert len(set(pack([Route("A", 0.0, 10.0), Route("B", 10.0 + reach - 0.005, 20.0)]).values())) == 2


def test_packing_does_not_depend_on_the_order_given():
    routes = [Route("A", 0.0, 10.0), Route("B", 5.0, 20.0), Route("C", 12.0, 30.0)]
    assert pack(routes) == pack(routes[::-1])


def test_a_short_route_keeps_the_least_met3_area():
    left, right = Route("A", 1.0, 1.2).span()
    assert (right - left - 2 * channel.LANDING) * channel.TRACK_WIDTH >= RULES.m3_area - 1e-9


def test_a_channel_lower_than_its_tracks_is_refused():
    routes = [Route("A", 0.0, 10.0), Route("B", 5.0, 20.0)]
    taps = [Tap("VSS", 0.0, 0.5, True), Tap("DVDD", 1.0, 0.5, True)]
    block = Placement("test", ["A", "B"])
    need = channel.height(routes)
    channel.draw(block, routes, taps, 0.0, need)
    with pytest.raises(LayoutError, match="high"):
        channel.draw(Placement("test", ["A", "B"]), routes, taps, 0.0, need - 0.005)


def test_a_bus_without_taps_is_refused():
    with pytest.raises(LayoutError, match="DVDD"):
        channel.draw(Placement("test", ["A"]), [Route("A", 0.0, 1.0)], [Tap("VSS", 0.0, 0.5, True)], 0.0, 20.0)


def test_clk_takes_the_nearest_clear_x_on_either_side():
    assert array.free_x(10.0, [10.0, 9.5], 0, 20) == pytest.approx(10.8)
    assert array.free_x(10.0, [10.0, 10.5], 0, 20) == pytest.approx(9.2)
    with pytest.raises(LayoutError, match="CLK"):
        array.free_x(10.0, [9.5, 10.0, 10.5], 9.6, 10.4)


# ------------------------------------------------------------------------------
# Channel of the built array
# ------------------------------------------------------------------------------

def test_every_output_reaches_the_d_pin_of_its_sequence_site(made):
    block, parts = made
    matrix = parts["XMATRIX"].master
    msb, _ = sites(matrix)
    order = read(ROOT / "dacgen" / "sequence.txt", msb)
    expected = {f"T{k}": "D_" + msb[index].pin[len("NS_"):] for k, index in enumerate(order, start=1)}
    expected.update({"U1": "D_U0", "U2": "D_U1", "U3": "D_U2", "B1": "D_B1", "B0": "D_B0"})
    nets = parts["XDECODER"].nets
    assert {out: nets[out] for out in decoder.OUTPUTS} == expected

    # geometry: the met2 riser stands on the output pin, the met4 drop on the D pin
    decoder_pins = {pin.name: pin.box for pin in parts["XDECODER"].master.pins}
    rows_pins = {pin.name: pin.box for pin in parts["XROWS"].master.pins}
    y_decoder, y_rows = parts["XDECODER"].origin[1], parts["XROWS"].origin[1]
    for out, target in expected.items():
        wires = [w for w in block.wires if w.net == target]
        riser = [w.box for w in wires if w.layer == MET2 and w.box.height > 1]
        drop = [w.box for w in wires if w.layer == MET4 and w.box.y2 == pytest.approx(rows_pins[target].y1 + y_rows)]
        assert len(riser) == 1 and len(drop) == 1, out
        assert centre(riser[0]) == centre(decoder_pins[out])
        assert riser[0].y1 == pytest.approx(decoder_pins[out].y2 + y_decoder)
        assert centre(drop[0]) == centre(rows_pins[target])


def test_no_two_nets_meet_on_one_layer_in_the_channel(made):
    block, parts = made
    low = parts["XDECODER"].box().y2
    high = parts["XROWS"].box().y1
    wires = [w for w in block.wires if w.layer in SPACING and w.box.y2 > low and w.box.y1 < high]
    assert len(wires) > 200
    faults = []
    for i, first in enumerate(wires):
        for second in wires[i + 1:]:
            if first.layer != second.layer or first.net == second.net:
                continue
            a, b = first.box, second.box
            dx = max(a.x1 - b.x2, b.x1 - a.x2, 0)
            dy = max(a.y1 - b.y2, b.y1 - a.y2, 0)
            if (dx * dx + dy * dy) ** 0.5 < SPACING[first.layer] - 1e-9:
                faults.append((first.net, second.net, first.layer))
    assert faults == []


def test_the_array_pins_stand_on_its_bottom_edge(made):
    block, _ = made
    bottom = block.bbox().y1
    names = {pin.name for pin in block.pins if pin.box.y1 == pytest.approx(bottom)}
    assert names == {f"D{bit}" for bit in range(10)} | {"VSS", "DVDD", "IOUTP", "IOUTN", "VCAS", "CLK"}
    assert {pin.name for pin in block.pins} == set(block.ports)
