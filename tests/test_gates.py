# ------------------------------------------------------------------------------
# test_gates.py  gate descriptions, their layout and their pins
# ------------------------------------------------------------------------------

import importlib.util
import json
import math
import os
import re

import klayout.db as kdb
import pytest

from dacgen import build, gates, netlist
from dacgen.cells import NMOS, PMOS, Cell
from dacgen.layout import gates as gate_layout
from dacgen.layout.canvas import Box, Canvas, LayoutError, new_layout
from dacgen.layout.cell import pins
from dacgen.layout.devices import INNER_GAP
from dacgen.layout.tech import BOUNDARY, DIFF, MET1, MET2, MET3, POLY
from dacgen.sizes import Size

CASES = os.path.join(os.path.dirname(__file__), "cases")
DRIVES = {f"dac_inv_{n}": n for n in (1, 2, 4, 8, 16, 32)}
KINDS = {"nand2": ["A", "B"], "nand3": ["A", "B", "C"], "nor2": ["A", "B"], "nor3": ["A", "B", "C"],
         "aoi21": ["A1", "A2", "B"], "oai21": ["A1", "A2", "B"]}
LOGIC_GATES = [f"dac_{kind}_{drive}" for kind in KINDS for drive in (1, 2)]


def drawn(name):
    layout = new_layout()
    top = gate_layout.draw(gates.GATES[name](None), layout)
    return layout, top


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    for item in cell.begin_shapes_rec(index).each():
        box = item.shape().dbbox().transformed(item.dtrans())
        found.append(Box(box.left, box.bottom, box.right, box.top))
    return found


def boundary(layout, cell):
    boxes = shapes(layout, cell, BOUNDARY)
    assert len(boxes) == 1
    return boxes[0]


def distance(a, b):
    dx = max(0.0, a.x1 - b.x2, b.x1 - a.x2)
    dy = max(0.0, a.y1 - b.y2, b.y1 - a.y2)
    return math.hypot(dx, dy)


def inside(inner, outer):
    return (inner.x1 >= outer.x1 and inner.x2 <= outer.x2
            and inner.y1 >= outer.y1 and inner.y2 <= outer.y2)


# ------------------------------------------------------------------------------
# Descriptions
# ------------------------------------------------------------------------------

def test_the_library_holds_five_inverters_and_two_drives_of_each_logic_gate():
    logic = {f"dac_{kind}_{drive}" for kind in KINDS for drive in (1, 2)}
    assert set(gates.GATES) == set(DRIVES) | logic
    assert set(gates.LOGIC) == {"inv"} | set(KINDS)


@pytest.mark.parametrize("name", DRIVES)
def test_inverter_devices_and_nets(name):
    drive = DRIVES[name]
    cell = gates.GATES[name]({"unit": None})
    assert cell.name == name
    assert cell.ports == ["A", "Y", "DVDD", "VSS"]
    assert not cell.instances
    assert [(d.kind, d.nets) for d in cell.devices] == [
        (NMOS, ("Y", "A", "VSS", "VSS")), (PMOS, ("Y", "A", "DVDD", "DVDD"))]
    assert [d.size for d in cell.devices] == [Size(0.65, 0.15, drive), Size(1.0, 0.15, drive)]
    assert set(cell.nets()) == {"Y", "A", "VSS", "DVDD"}


@pytest.mark.parametrize("name", DRIVES)
def test_inverter_netlists_one_instance_per_finger(name):
    drive = DRIVES[name]
    text = netlist.subckt(gates.GATES[name](None))
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 2 * drive
    nmos = [line for line in lines if line[5] == "sky130_fd_pr__nfet_01v8"]
    pmos = [line for line in lines if line[5] == "sky130_fd_pr__pfet_01v8"]
    assert len(nmos) == len(pmos) == drive
    assert all(line[1:5] == ["Y", "A", "VSS", "VSS"] and line[6:] == ["w=0.65", "l=0.15"] for line in nmos)
    assert all(line[1:5] == ["Y", "A", "DVDD", "DVDD"] and line[6:] == ["w=1", "l=0.15"] for line in pmos)


def test_build_writes_an_inverter(tmp_path):
    written = build.build(os.path.join(CASES, "sizes_good.json"), str(tmp_path), ["dac_inv_2"])
    assert written == ["dac_inv_2"]
    assert (tmp_path / "dac_inv_2.gds").stat().st_size > 0
    assert ".subckt dac_inv_2 A Y DVDD VSS" in (tmp_path / "dac_inv_2.spice").read_text()


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", DRIVES)
def test_gate_area_matches_the_fingers(name):
    layout, top = drawn(name)
    gate = kdb.Region(top.begin_shapes_rec(layout.layer(*POLY))) & \
        kdb.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    # N fingers of 0.65 and 1.0 um, each 0.15 um long
    assert gate.area() * layout.dbu ** 2 == pytest.approx(DRIVES[name] * 1.65 * 0.15, abs=1e-6)
    assert gate.count() == 2 * DRIVES[name]


def test_every_gate_has_the_row_height_and_grows_in_width():
    widths = []
    for name in DRIVES:
        layout, top = drawn(name)
        bound = boundary(layout, top)
        assert (bound.x1, bound.y1, bound.height) == (0, 0, gate_layout.ROW_HEIGHT)
        widths.append(bound.width)
    assert widths == sorted(widths) and len(set(widths)) == len(widths)
    # 0.27 um of side insets, then 0.44 um per finger and one more slot
    assert widths == [pytest.approx(0.56 + 0.44 * n) for n in DRIVES.values()]


@pytest.mark.parametrize("name", DRIVES)
def test_rails_span_the_boundary_on_met1(name):
    layout, top = drawn(name)
    bound = boundary(layout, top)
    found = pins(layout, top)
    (vss_metal, vss), = found["VSS"]
    (dvdd_metal, dvdd), = found["DVDD"]
    assert vss_metal == dvdd_metal == MET1
    assert (vss.x1, vss.x2, vss.y1) == (bound.x1, bound.x2, bound.y1)
    assert (dvdd.x1, dvdd.x2, dvdd.y2) == (bound.x1, bound.x2, bound.y2)
    assert all(inside(box, bound) for box in shapes(layout, top, MET1))


@pytest.mark.parametrize("name", DRIVES)
def test_input_and_output_pins_are_clear_met2_boxes(name):
    layout, top = drawn(name)
    bound = boundary(layout, top)
    found = pins(layout, top)
    assert set(found) == {"A", "Y", "DVDD", "VSS"}
    metal = shapes(layout, top, MET2) + shapes(layout, top, MET3)
    for port in ("A", "Y"):
        (layer, pin), = found[port]
        assert layer == MET2
        assert min(pin.width, pin.height) >= 0.4 and max(pin.width, pin.height) >= 0.8
        assert inside(pin, bound)
        for box in metal:
            if not inside(box, pin):
                assert distance(box, pin) >= 0.3, (port, box)


# ------------------------------------------------------------------------------
# Pin check
# ------------------------------------------------------------------------------

def pin_layout(pin, others=(), layer=MET2):
    layout = new_layout()
    top = layout.create_cell("pin_case")
    canvas = Canvas(layout, top)
    canvas.box(MET2, pin)
    for box in others:
        canvas.box(layer, box)
    return layout, top


PIN = Box(0, 0, 0.4, 0.8)


@pytest.mark.parametrize("layer", [MET2, MET3])
@pytest.mark.parametrize("other, faulty", [
    (Box(0.695, 0, 0.9, 0.8), True),       # 0.295 um beside
    (Box(0.7, 0, 0.9, 0.8), False),        # 0.3 um beside
    (Box(0, -0.5, 0.4, -0.295), True),     # 0.295 um below
    (Box(0, -0.5, 0.4, -0.3), False),
    (Box(0.6, 1.0, 0.8, 1.2), True),       # 0.283 um across the corner
    (Box(0.615, 1.015, 0.8, 1.2), False),  # 0.304 um across the corner
])
def test_pin_clearance_limit(layer, other, faulty):
    layout, top = pin_layout(PIN, [other], layer)
    faults = gate_layout.pin_faults(layout, top, {"A": PIN})
    assert bool(faults) == faulty, faults


def test_metal_touching_a_pin_is_a_fault():
    layout, top = pin_layout(PIN, [Box(0.4, 0.3, 0.6, 0.5)])
    assert any("touches other metal" in fault for fault in gate_layout.pin_faults(layout, top, {"A": PIN}))


@pytest.mark.parametrize("pin, faulty", [
    (Box(0, 0, 0.4, 0.8), False),
    (Box(0, 0, 0.8, 0.4), False),
    (Box(0, 0, 0.395, 0.8), True),
    (Box(0, 0, 0.8, 0.395), True),
    (Box(0, 0, 0.4, 0.795), True),
    (Box(0, 0, 0.795, 0.4), True),
])
def test_pin_size_limit_either_way_round(pin, faulty):
    layout, top = pin_layout(pin)
    faults = gate_layout.pin_faults(layout, top, {"A": pin})
    assert bool(faults) == faulty, faults


def test_pin_without_metal_is_a_fault():
    layout = new_layout()
    top = layout.create_cell("empty")
    assert gate_layout.pin_faults(layout, top, {"A": PIN}) == ["pin A has no met2"]


# ------------------------------------------------------------------------------
# Limits and faults of the description
# ------------------------------------------------------------------------------

def described(ports, devices):
    cell = Cell("dac_inv_case", list(ports))
    for name, kind, w, l, fingers, d, g, s, b in devices:
        cell.add(name, kind, Size(w, l, fingers), d, g, s, b)
    return cell


def garbled_cases():
    with open(os.path.join(CASES, "gates_garbled.json")) as handle:
        cases = json.load(handle)
    assert cases and all(set(case) == {"case", "ports", "devices", "says"} for case in cases)
    return [pytest.param(case, id=case["case"]) for case in cases]


@pytest.mark.parametrize("case", garbled_cases())
def test_garbled_description_fails(case):
    description = described(case["ports"], case["devices"])
    with pytest.raises(LayoutError, match=re.escape(case["says"])):
        gate_layout.draw(description, new_layout())


def test_widest_fingers_the_row_holds_are_drawn():
    description = described(["A", "Y", "DVDD", "VSS"], [
        ["MN", NMOS, gate_layout.NMOS_WIDTH_MAX, 0.15, 3, "Y", "A", "VSS", "VSS"],
        ["MP", PMOS, gate_layout.PMOS_WIDTH_MAX, 0.15, 3, "Y", "A", "DVDD", "DVDD"]])
    layout = new_layout()
    top = gate_layout.draw(description, layout)
    assert boundary(layout, top).height == gate_layout.ROW_HEIGHT


def test_series_stack_leaves_bare_slots_between_its_gates():
    description = Cell("dac_inv_stack", ["A", "Y", "DVDD", "VSS"])
    description.add("MN", NMOS, Size(0.65, 0.15, 2, 2), "Y", "A", "VSS", "VSS")
    description.add("MP", PMOS, Size(1.0, 0.15, 2, 2), "Y", "A", "DVDD", "DVDD")
    layout_plan = gate_layout.plan(description)
    assert [slot.bare for slot in layout_plan.slots] == [False, True, False, True, False]
    layout = new_layout()
    top = gate_layout.draw(description, layout)
    # three contacted slots, two bare ones and four gates
    width = 0.27 + 3 * gate_layout.SLOT + 2 * INNER_GAP + 4 * 0.15
    assert boundary(layout, top).width == pytest.approx(width)


# ------------------------------------------------------------------------------
# Logic gates: descriptions at switch level
# ------------------------------------------------------------------------------

KIT = "sky130_fd_pr__"
RAILS = ("DVDD", "VSS")


def subckt_devices(text, cell):
    """(d, g, s, kind) of every transistor line of one subcircuit; anything else unread fails."""
    match = re.search(rf"(?ms)^\.subckt {cell} ([^\n]*)\n(.*?)^\.ends", text)
    assert match, f"no subcircuit {cell}"
    devices = []
    for line in match[2].strip().split("\n"):
        words = line.split()
        assert words[0].startswith("X") and words[5].startswith(KIT), line
        kind = words[5][len(KIT):]
        assert kind in (NMOS, PMOS), line
        devices.append((words[1], words[2], words[3], kind))
    return match[1].split(), devices


def rails_reached(devices, values, net="Y"):
    """The rails that net reaches through conducting devices with the inputs at values."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for d, g, s, kind in devices:
        level = values.get(g)
        assert level is not None, f"gate net {g} is no input"
        if (kind == NMOS) == level:
            parent[root(d)] = root(s)
    return {rail for rail in RAILS if root(rail) == root(net)}


def switch_faults(text, cell, logic):
    """Every input combination at which the output reaches no rail, both rails or the wrong one."""
    ports, devices = subckt_devices(text, cell)
    inputs = [port for port in ports if port not in RAILS + ("Y",)]
    faults = []
    for levels in range(2 ** len(inputs)):
        values = {net: bool(levels >> k & 1) for k, net in enumerate(inputs)}
        reached = rails_reached(devices, values)
        expected = {"DVDD"} if logic(values) else {"VSS"}
        if reached != expected:
            faults.append((values, sorted(reached)))
    return faults


@pytest.mark.parametrize("name", LOGIC_GATES)
def test_logic_gate_ports_and_logic_at_switch_level(name):
    kind, drive = name.split("_")[1], int(name.split("_")[2])
    cell = gates.GATES[name](None)
    assert cell.ports == KINDS[kind] + ["Y", "DVDD", "VSS"]
    assert all(device.size.fingers == drive for device in cell.devices)
    text = netlist.subckt(cell)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    _, devices = subckt_devices(text, name)
    assert len(devices) == drive * 2 * len(KINDS[kind])
    assert switch_faults(text, name, gates.function(name)) == []


SWITCH_CASES = os.path.join(CASES, "gates_switch_faults.spice")


@pytest.mark.parametrize("cell, says", [
    ("nand2_floating", ({"A": True, "B": False}, [])),
    ("nand2_fighting", ({"A": False, "B": True}, ["DVDD", "VSS"])),
    ("nor2_as_nand2", ({"A": True, "B": False}, ["VSS"])),
])
def test_switch_level_finds_a_broken_gate(cell, says):
    with open(SWITCH_CASES) as handle:
        faults = switch_faults(handle.read(), cell, gates.LOGIC["nand2"])
    assert says in faults


def test_switch_level_refuses_a_gate_net_that_is_no_input():
    with pytest.raises(AssertionError, match="gate net N1 is no input"):
        rails_reached([("Y", "N1", "VSS", NMOS)], {"A": True})


# ------------------------------------------------------------------------------
# Logic gates: layout
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", LOGIC_GATES)
def test_logic_gate_gate_area_and_row(name):
    layout, top = drawn(name)
    cell = gates.GATES[name](None)
    bound = boundary(layout, top)
    assert (bound.x1, bound.y1, bound.height) == (0, 0, gate_layout.ROW_HEIGHT)
    gate = kdb.Region(top.begin_shapes_rec(layout.layer(*POLY))) & \
        kdb.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    fingers = sum(device.size.fingers for device in cell.devices)
    width = sum(device.size.w * device.size.fingers for device in cell.devices)
    assert gate.count() == fingers
    assert gate.area() * layout.dbu ** 2 == pytest.approx(width * 0.15, abs=1e-6)
    assert all(inside(box, bound) for box in shapes(layout, top, MET1))


def test_logic_gate_plans_repeat():
    first = gate_layout.plan(gates.GATES["dac_aoi21_2"](None))
    second = gate_layout.plan(gates.GATES["dac_aoi21_2"](None))
    assert repr(first.shapes) == repr(second.shapes) and repr(first.pins) == repr(second.pins)


def test_series_inner_nets_seen_once_stay_bare():
    layout_plan = gate_layout.plan(gates.GATES["dac_nand3_1"](None))
    assert [slot.nmos for slot in layout_plan.slots].count(None) == 2
    assert all(slot.pmos is not None for slot in layout_plan.slots)


def test_widest_logic_fingers_the_row_holds_are_drawn():
    cell = Cell("dac_nand2_wide", ["A", "B", "Y", "DVDD", "VSS"])
    n, p = Size(gate_layout.NMOS_WIDTH_MAX, 0.15, 1), Size(gate_layout.PMOS_WIDTH_MAX, 0.15, 1)
    cell.add("MNA", NMOS, n, "Y", "A", "N1", "VSS")
    cell.add("MNB", NMOS, n, "N1", "B", "VSS", "VSS")
    cell.add("MPA", PMOS, p, "Y", "A", "DVDD", "DVDD")
    cell.add("MPB", PMOS, p, "Y", "B", "DVDD", "DVDD")
    layout = new_layout()
    top = gate_layout.draw(cell, layout)
    assert boundary(layout, top).height == gate_layout.ROW_HEIGHT


def logic_garbled_cases():
    with open(os.path.join(CASES, "logic_garbled.json")) as handle:
        cases = json.load(handle)
    assert cases and all(set(case) == {"case", "ports", "devices", "says"} for case in cases)
    return [pytest.param(case, id=case["case"]) for case in cases]


@pytest.mark.parametrize("case", logic_garbled_cases())
def test_garbled_logic_gate_fails(case):
    description = described(case["ports"], case["devices"])
    with pytest.raises(LayoutError, match=re.escape(case["says"])):
        gate_layout.draw(description, new_layout())


def test_series_stack_in_a_logic_gate_fails():
    cell = gates.GATES["dac_nor2_1"](None)
    stacked = Cell(cell.name, list(cell.ports))
    for device in cell.devices:
        size = Size(device.size.w, device.size.l, 1, 2 if device.name == "MNA" else 1)
        stacked.add(device.name, device.kind, size, device.d, device.g, device.s, device.b)
    with pytest.raises(LayoutError, match="not as stacks"):
        gate_layout.plan(stacked)


def test_router_out_of_tries_fails(monkeypatch):
    monkeypatch.setattr(gate_layout, "ROUTER_TRIES", 3)
    monkeypatch.setattr(gate_layout, "WIDENING_MAX", 0.04)
    with pytest.raises(LayoutError, match="no route found in 2 finger orders with slots widened up to 0.04 um"):
        gate_layout.plan(gates.GATES["dac_nand2_1"](None))


def test_too_many_finger_orders_fail(monkeypatch):
    monkeypatch.setattr(gate_layout, "ORDERS_MAX", 5)
    with pytest.raises(LayoutError, match="more than 5 finger orders"):
        gate_layout.plan(gates.GATES["dac_nand3_2"](None))


@pytest.mark.parametrize("gap, clash", [(0.135, True), (0.14, False)])
def test_router_met1_spacing_limit(gap, clash):
    board = gate_layout.Board(4.0)
    board.push([(MET1, "Y", Box(1.0, 1.0, 1.3, 1.26))], 0)
    found = board.blame([(MET1, "A", Box(1.3 + gap, 1.0, 1.8, 1.26))])
    assert (found == {0}) if clash else found is None


@pytest.mark.parametrize("x1, clash", [(0.065, True), (0.07, False)])
def test_router_keeps_half_the_spacing_from_the_side(x1, clash):
    board = gate_layout.Board(4.0)
    found = board.blame([(MET1, "Y", Box(x1, 1.0, 0.5, 1.26))])
    assert (found == set()) if clash else found is None


def test_router_refuses_corners_that_touch_and_takes_overlaps_of_one_net():
    board = gate_layout.Board(4.0)
    board.fixed(MET1, "Y", Box(1.0, 1.0, 1.3, 1.3))
    assert board.blame([(MET1, "Y", Box(1.3, 1.3, 1.6, 1.6))]) == set()
    assert board.blame([(MET1, "Y", Box(1.2, 1.2, 1.6, 1.6))]) is None
    assert board.blame([(MET1, "A", Box(1.2, 1.2, 1.6, 1.6))]) == set()


# ------------------------------------------------------------------------------
# Pin contract of every gate
# ------------------------------------------------------------------------------

def contract_pins(name):
    cell = gates.GATES[name](None)
    inputs = [port for port in cell.ports if port in {device.g for device in cell.devices}]
    return cell, inputs, "Y"


@pytest.mark.parametrize("name", sorted(gates.GATES))
def test_pin_contract(name):
    layout, top = drawn(name)
    cell, inputs, output = contract_pins(name)
    found = pins(layout, top)
    assert set(found) == set(cell.ports)
    boxes = {}
    for port in inputs + [output]:
        (layer, pin), = found[port]
        assert layer == MET2
        assert min(pin.width, pin.height) >= 0.4 and max(pin.width, pin.height) >= 0.8
        assert any(inside(via, pin) for via in shapes(layout, top, gate_layout.VIA1)), port
        boxes[port] = pin
    assert gate_layout.pin_faults(layout, top, boxes) == []
    in_boxes = {port: boxes[port] for port in inputs}
    assert gate_layout.column_faults(layout, top, in_boxes, {output: boxes[output]}) == []

    # the same promise, measured here on the shapes
    metal = shapes(layout, top, MET2) + shapes(layout, top, MET3)
    height = gate_layout.ROW_HEIGHT
    for port, pin in boxes.items():
        low, high = (0.0, pin.y2) if port in inputs else (pin.y1, height)
        column = Box(pin.x1 - 0.14, low, pin.x2 + 0.14, high)
        for box in metal:
            if inside(box, pin):
                continue
            overlap = min(box.x2, column.x2) - max(box.x1, column.x1) > 0 and \
                min(box.y2, column.y2) - max(box.y1, column.y1) > 0
            assert not overlap, (port, box)
    for first in boxes:
        for second in boxes:
            if first < second and not (first == output and second == output):
                a, b = boxes[first], boxes[second]
                assert min(a.x2, b.x2) <= max(a.x1, b.x1), (first, second)


def column_case(inputs, outputs, others):
    layout = new_layout()
    top = layout.create_cell("column_case")
    canvas = Canvas(layout, top)
    for box in list(inputs.values()) + list(outputs.values()):
        canvas.box(MET2, box)
    for layer, box in others:
        canvas.box(layer, box)
    return gate_layout.column_faults(layout, top, inputs, outputs)


IN_PIN = Box(1.0, 1.4, 1.4, 2.2)
OUT_PIN = Box(2.0, 2.85, 2.4, 3.65)


@pytest.mark.parametrize("layer", [MET2, MET3])
@pytest.mark.parametrize("other, faulty", [
    (Box(1.535, 0.2, 1.8, 0.6), True),     # 0.135 um beside the input's column
    (Box(1.54, 0.2, 1.8, 0.6), False),
    (Box(0.6, 0.2, 0.865, 0.6), True),     # the other side
    (Box(0.6, 0.2, 0.86, 0.6), False),
    (Box(2.2, 3.7, 2.3, 3.9), True),       # above the output pin
    (Box(2.2, 2.0, 2.3, 2.3), False),      # below it
    (Box(1.1, 2.5, 1.3, 2.7), False),      # above the input pin
])
def test_column_limits(layer, other, faulty):
    faults = column_case({"A": IN_PIN}, {"Y": OUT_PIN}, [(layer, other)])
    assert bool(faults) == faulty, faults


@pytest.mark.parametrize("second, faulty", [
    (Box(1.395, 1.4, 1.795, 2.2), True),   # inputs overlapping by 5 nm
    (Box(1.4, 1.4, 1.8, 2.2), False),      # touching inputs
    (Box(1.395, 2.85, 1.795, 3.65), True), # an output overlapping an input
])
def test_columns_side_by_side(second, faulty):
    if second.y1 > 2.5:
        faults = column_case({"A": IN_PIN}, {"Y": second}, [])
    else:
        faults = column_case({"A": IN_PIN, "B": second}, {"Y": OUT_PIN}, [])
    assert any("overlap in x" in fault for fault in faults) == faulty, faults


def test_column_faults_name_the_pin():
    faults = column_case({"A": IN_PIN}, {"Y": OUT_PIN}, [(MET2, Box(1.1, 0.2, 1.3, 0.5))])
    assert faults == ["the column of pin A holds other metal"]


# ------------------------------------------------------------------------------
# Abutment
# ------------------------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(__file__))
ROW = [("dac_inv_1", False), ("dac_nand2_1", False), ("dac_nand3_2", True), ("dac_nor3_1", False),
       ("dac_aoi21_1", True), ("dac_oai21_2", False), ("dac_nor2_2", True), ("dac_aoi21_2", False),
       ("dac_oai21_1", True), ("dac_inv_2", False), ("dac_nand2_2", False), ("dac_nor2_1", True),
       ("dac_nand3_1", False), ("dac_nor3_2", True), ("dac_inv_16", True)]


def row_pitch_study():
    spec = importlib.util.spec_from_file_location("row_pitch", os.path.join(ROOT, "studies", "row_pitch.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gate_row(path):
    """The gates of ROW side by side on their boundaries, the flagged ones mirrored left to right."""
    layout = new_layout()
    top = layout.create_cell("gate_row")
    masters = {name: gate_layout.draw(gates.GATES[name](None), layout) for name in {n for n, _ in ROW}}
    x = 0.0
    for name, mirrored in ROW:
        width = boundary(layout, masters[name]).width
        trans = kdb.DTrans(kdb.DTrans.M90, x + width, 0) if mirrored else kdb.DTrans(x, 0)
        top.insert(kdb.DCellInstArray(masters[name].cell_index(), trans))
        x = round(x + width, 3)
    layout.write(str(path))
    return x


def test_every_logic_gate_stands_in_the_row():
    assert {name for name, _ in ROW} >= set(LOGIC_GATES)
    assert {mirrored for name, mirrored in ROW if name in LOGIC_GATES} == {True, False}


def test_gates_abut_either_way_round_drc_clean(tmp_path):
    study = row_pitch_study()
    klayout, deck = study.find_tools(os.environ.get("PDK_ROOT"))
    gds = tmp_path / "gate_row.gds"
    gate_row(gds)
    assert study.run_deck(klayout, deck, gds, top="gate_row") == set()
