# ------------------------------------------------------------------------------
# test_decoder_layout.py  dac_decoder placement, output order and wiring
# ------------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from dacgen import build, decoder, netlist, sizes
from dacgen.place import decoder as decoder_layout
from dacgen.cells import Cell
from dacgen.layout.canvas import Box, new_layout
from dacgen.layout.tech import MET1, MET2, MET3, VIA1, VIA2
from dacgen.placement import Placement, PlacementError, Wire, via
from dacgen.sequence import SequenceError
from test_decoder import LOW_CODES, MSB_CODES, misses

ROOT = Path(__file__).parent.parent
SIZES = ROOT / "build" / "dac10" / "sizes.json"
CASES = Path(__file__).parent / "cases"
COMMITTED = ROOT / "dacgen" / "sequence.txt"
LOW_ORDER = {"U1": "D_U0", "U2": "D_U1", "U3": "D_U2", "B1": "D_B1", "B0": "D_B0"}


@pytest.fixture(scope="module")
def made():
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing; run make first")
    table = sizes.load(SIZES)
    layout = new_layout()
    block, drawn = build.decoder_placement(table, layout)
    shapes = {name: decoder_layout.gate_shape(layout, cell) for name, cell in drawn.items()}
    matrix, _ = build.matrix_placement(table)
    rows, _ = build.rows_placement(table)
    return block, shapes, matrix, rows


def text_of(block):
    """The placement's subcircuit followed by those of its gates."""
    return netlist.placement_subckt(block) + "".join(netlist.subckt(m) for m in block.masters())


def changed(block, wires=None, instances=None):
    return Placement(block.name, list(block.ports), list(instances or block.instances),
                     list(block.wires if wires is None else wires), list(block.pins), list(block.rings))


def expected_order(path, rows):
    """Outputs left to right, read from a sequence file and the rows' D pins without the placement code."""
    target = dict(LOW_ORDER)
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, _, pin = line.split()
            target[name] = "D_" + pin[3:]
    xs = {pin.name: (pin.box.x1 + pin.box.x2) / 2 for pin in rows.pins}
    return sorted(target, key=lambda out: xs[target[out]])


def pin_order(block):
    pins = [pin for pin in block.pins if pin.name in decoder.OUTPUTS]
    return [pin.name for pin in sorted(pins, key=lambda pin: pin.box.x1)]


# ------------------------------------------------------------------------------
# Instances and logic
# ------------------------------------------------------------------------------

def test_placement_holds_exactly_the_decoder_instances(made):
    block = made[0]
    cell = decoder.dac_decoder()
    assert block.ports == cell.ports
    placed = {p.name: (p.master.name, p.nets) for p in block.instances}
    described = {i.name: (i.master.name, i.nets) for i in cell.instances}
    assert len(block.instances) == len(placed) == 165
    assert placed == described


def test_placement_netlist_gives_the_truth_table(made):
    text = text_of(made[0])
    assert misses(text, MSB_CODES) == []
    assert misses(text, LOW_CODES) == []


def test_a_net_moved_in_the_placement_shows_in_its_netlist(made):
    block = made[0]
    moved = [dataclasses.replace(p, nets={**p.nets, "A2": "C2"}) if p.name == "XAOI_T17" else p
             for p in block.instances]
    assert misses(text_of(changed(block, instances=moved)), MSB_CODES) == [(MSB_CODES[17], "T17")]


# ------------------------------------------------------------------------------
# Output pins
# ------------------------------------------------------------------------------

def test_output_pins_stand_on_the_top_edge_at_one_pitch(made):
    block = made[0]
    top = block.bbox().y2
    pins = sorted((pin for pin in block.pins if pin.name in decoder.OUTPUTS), key=lambda pin: pin.box.x1)
    assert len(pins) == len(decoder.OUTPUTS) == 68
    assert {pin.layer for pin in pins} == {MET2}
    assert {(pin.box.y1, pin.box.y2, pin.box.width) for pin in pins} == {(top - 0.5, top, 0.4)}
    steps = {round(b.box.x1 - a.box.x1, 3) for a, b in zip(pins, pins[1:])}
    assert steps == {decoder_layout.PITCH}


def test_output_pins_follow_their_d_pins_in_the_rows(made):
    block, _, _, rows = made
    assert pin_order(block) == expected_order(COMMITTED, rows)


def test_output_span_sits_over_the_d_pins(made):
    block, _, _, rows = made
    xs = sorted(decoder_layout.d_pins(rows).values())
    pins = [(pin.box.x1 + pin.box.x2) / 2 for pin in block.pins if pin.name in decoder.OUTPUTS]
    assert abs((min(pins) + max(pins)) / 2 - (xs[0] + xs[-1]) / 2) < 0.005


def test_a_swapped_pair_in_the_sequence_swaps_the_outputs(made):
    _, _, matrix, rows = made
    plain = decoder_layout.output_order(rows, decoder_layout.read_destinations(matrix))
    path = CASES / "sequence_swapped.txt"
    swapped = decoder_layout.output_order(rows, decoder_layout.read_destinations(matrix, path))
    assert swapped == expected_order(path, rows)
    assert [out for out, other in zip(plain, swapped) if out != other] == sorted(["T1", "T2"], key=plain.index)


def test_a_garbled_sequence_is_refused(made):
    with pytest.raises(SequenceError, match="line 3"):
        decoder_layout.read_destinations(made[2], CASES / "sequence_garbled.txt")


def test_destinations_that_miss_an_output_are_refused(made):
    rows = made[3]
    targets = decoder_layout.read_destinations(made[2])
    del targets["B0"]
    with pytest.raises(PlacementError, match="67 outputs"):
        decoder_layout.output_order(rows, targets)


def test_two_outputs_on_one_d_pin_are_refused(made):
    rows = made[3]
    targets = decoder_layout.read_destinations(made[2])
    targets["T2"] = targets["T1"]
    with pytest.raises(PlacementError, match="one x"):
        decoder_layout.output_order(rows, targets)


def test_a_d_pin_the_rows_lack_is_refused(made):
    rows = made[3]
    targets = {**decoder_layout.read_destinations(made[2]), "U3": "D_U9"}
    with pytest.raises(PlacementError, match="no pin D_U9 for output U3"):
        decoder_layout.output_order(rows, targets)


def test_positions_that_miss_an_output_are_refused(made):
    _, shapes, matrix, rows = made
    positions = decoder_layout.output_positions(rows, decoder_layout.read_destinations(matrix))
    for wrong in (positions[:-1], positions[:-1] + positions[:1]):
        with pytest.raises(PlacementError, match="every output once"):
            decoder_layout.place(decoder.dac_decoder(), shapes, wrong)


def test_gate_shapes_give_their_metal_to_the_right_ports(made):
    shape = made[1]["dac_inv_2"]
    owners = {layer: {port for on, _, port in shape.shapes if on == layer} for layer in (MET1, MET2, VIA1)}
    assert owners == {MET1: {"VSS", "DVDD", None}, MET2: {"A", "Y"}, VIA1: {"A", "Y"}}


# ------------------------------------------------------------------------------
# Wiring of the block
# ------------------------------------------------------------------------------

def test_no_two_nets_touch_or_come_within_spacing(made):
    block, shapes, _, _ = made
    assert decoder_layout.spacing_faults(block, shapes) == []


def test_every_pin_of_every_gate_is_reached_by_its_net(made):
    block, shapes, _, _ = made
    assert decoder_layout.connection_faults(block, shapes) == []


def test_every_via_has_both_landings_and_a_place_of_its_own(made):
    assert decoder_layout.via_faults(made[0]) == []


def test_gates_of_a_row_abut_or_keep_the_well_gap(made):
    block, shapes, _, _ = made
    assert decoder_layout.row_faults(block, shapes) == []
    rows = {}
    for placed in block.instances:
        rows.setdefault(placed.origin[1], []).append(placed.name)
    assert sorted(len(names) for names in rows.values()) == [10, 19, 68, 68]


def test_every_channel_net_is_one_met3_track(made):
    block = made[0]
    nets = [w.net for w in block.wires if w.layer == MET3 and w.box.height == decoder_layout.TRACK_WIDTH]
    expected = [f"{line}{level}" for line in "RC" for level in range(1, 8)]
    expected += ["V1", "V2", "V3", "E1", "E0", "DVDD", "VSS"] + [f"D{bit}_B" for bit in range(10)]
    assert sorted(nets) == sorted(expected)


def test_a_track_just_inside_the_met3_spacing_is_caught(made):
    block, shapes, _, _ = made
    top = max((w.box for w in block.wires if w.layer == MET3 and w.box.height == decoder_layout.TRACK_WIDTH),
              key=lambda b: b.y2)
    for distance, faults in ((0.3, 0), (0.295, 1)):
        probe = Box(top.x1 + 5, top.y2 + distance, top.x1 + 9, top.y2 + distance + 0.3)
        wires = block.wires + [Wire(MET3, probe, "PROBE")]
        found = decoder_layout.spacing_faults(changed(block, wires), shapes)
        assert len(found) == faults, found


def test_a_removed_via_leaves_its_input_unreached(made):
    block, shapes, _, _ = made
    pin = next(p for p in block.instances if p.name == "XAOI_T40")
    x, _ = shapes["dac_aoi21_1"].centre("A1")
    x = round(pin.origin[0] + x, 3)
    cut = [w for w in block.wires if w.layer == VIA2 and w.net == pin.nets["A1"]
           and abs(w.box.centre[0] - x) < 1e-6 and w.box.y2 < pin.origin[1]]
    assert len(cut) == 1
    found = decoder_layout.connection_faults(changed(block, [w for w in block.wires if w is not cut[0]]), shapes)
    assert len(found) == 1 and "XAOI_T40.A1" in found[0]


def test_a_duplicate_or_unlanded_via_is_caught(made):
    block = made[0]
    cut = next(w for w in block.wires if w.layer == VIA2 and w.net == "R3")
    twice = decoder_layout.via_faults(changed(block, block.wires + [cut]))
    assert len(twice) == 1 and twice[0].startswith("two via2 cuts")
    bare = changed(block, block.wires + [Wire(VIA2, Box(-5.1, -5.1, -4.9, -4.9), "R3")])
    assert [f.split(" at ")[0] for f in decoder_layout.via_faults(bare)] == \
        ["via2 of R3", "via2 of R3"]


# ------------------------------------------------------------------------------
# The checks on a small block
# ------------------------------------------------------------------------------

GATE = Cell("probe_gate", ["A", "Y"])
SHAPE = decoder_layout.GateShape(
    "probe_gate", Box(0, 0, 2, 4), 2.0,
    {"A": (MET2, Box(0.2, 1.4, 0.6, 2.2)), "Y": (MET2, Box(1.2, 2.6, 1.6, 3.4))},
    [(MET2, Box(0.2, 1.4, 0.6, 2.2), "A"), (MET2, Box(1.2, 2.6, 1.6, 3.4), "Y"),
     (MET1, Box(0.8, 0.8, 1.0, 3.0), None)])


def small(wires, origins=((0, 0),), nets=({"A": "IN", "Y": "OUT"},)):
    block = Placement("probe", ["IN", "OUT"])
    for k, (origin, pins) in enumerate(zip(origins, nets)):
        block.place(f"X{k}", GATE, SHAPE.box, origin, **pins)
    for layer, box, net in wires:
        block.wire(layer, box, net)
    return block, {"probe_gate": SHAPE}


@pytest.mark.parametrize("x2, faults", [(0.66, 0), (0.665, 1)])
def test_a_wire_near_a_gate_shape_is_caught(x2, faults):
    # the inner met1 of the gate starts at x = 0.8; met1 keeps 0.14
    block, shapes = small([(MET1, Box(0.0, 1.0, x2, 1.2), "IN")])
    assert len(decoder_layout.spacing_faults(block, shapes)) == faults


def test_a_wire_over_a_pin_of_another_net_is_caught():
    block, shapes = small([(MET2, Box(1.3, 2.0, 1.5, 3.0), "IN")])
    found = decoder_layout.spacing_faults(block, shapes)
    assert len(found) == 1 and "IN (wire) and OUT (X0)" in found[0]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_lone_pin_of_a_split_net_is_named_in_either_order(order):
    # three gates read IN; the wire joins two of them, the third stands apart
    origins = [(0, 0), (3, 0), (9, 0)]
    block, shapes = small([(MET2, Box(0.4, 1.6, 3.4, 2.0), "IN")],
                          [origins[k] for k in order],
                          [{"A": "IN", "Y": f"N{k}"} for k in order])
    found = decoder_layout.connection_faults(block, shapes)
    lone = f"X{order.index(2)}.A"
    assert found == [f"IN: {lone} not joined to X{order.index(0)}.A"] or \
        found == [f"IN: {lone} not joined to X{order.index(1)}.A"]


def test_a_wire_that_reaches_no_pin_is_caught():
    block, shapes = small([(MET3, Box(5, 5, 8, 5.4), "STRAY")])
    assert decoder_layout.connection_faults(block, shapes) == ["wires of STRAY reach no pin"]


def test_a_pin_missing_from_the_gate_is_caught():
    block, shapes = small([])
    lacking = dataclasses.replace(SHAPE, pins={"A": SHAPE.pins["A"]})
    found = decoder_layout.connection_faults(block, {"probe_gate": lacking})
    assert found == ["X0.Y (OUT) has no pin in probe_gate"]


def test_a_via_joins_only_its_own_metals():
    wires = [(MET2, Box(0.2, 0.0, 0.6, 1.6), "IN"), (MET3, Box(0.0, 0.0, 5.0, 0.4), "IN"),
             (MET2, Box(3.2, 0.0, 3.6, 1.6), "IN")]
    block, shapes = small(wires, [(0, 0), (3, 0)], [{"A": "IN", "Y": "A0"}, {"A": "IN", "Y": "A1"}])
    assert len(decoder_layout.connection_faults(block, shapes)) == 1
    for x in (0.4, 3.4):
        via(block, VIA2, x, 0.2, "IN")
    assert decoder_layout.connection_faults(block, shapes) == []


@pytest.mark.parametrize("enclosure, faults", [(0.065, 0), (0.06, 1)])
def test_a_via_landing_short_of_its_enclosure_is_caught(enclosure, faults):
    # via2 in met3 needs 0.065 on every side
    cut = Box(0.3, 0.3, 0.5, 0.5)
    block, _ = small([(VIA2, cut, "IN"), (MET2, cut.grown(0.1), "IN"), (MET3, cut.grown(enclosure), "IN")])
    found = decoder_layout.via_faults(block)
    assert len(found) == faults and all("no met3 landing" in fault for fault in found)


@pytest.mark.parametrize("x, faults", [(3.36, 0), (3.355, 1), (2.0, 0), (1.9, 1)])
def test_gates_must_abut_or_keep_the_well_gap(x, faults):
    block, shapes = small([], [(0, 0), (x, 0)], [{"A": "I0", "Y": "O0"}, {"A": "I1", "Y": "O1"}])
    assert len(decoder_layout.row_faults(block, shapes)) == faults


def test_a_gate_drawn_without_a_boundary_is_refused():
    layout = new_layout()
    cell = layout.create_cell("bare")
    with pytest.raises(PlacementError, match="bare has 0 boundary shapes"):
        decoder_layout.gate_shape(layout, cell)
