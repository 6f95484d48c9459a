# ------------------------------------------------------------------------------
# test_gates.py  inverter descriptions and their layout
# ------------------------------------------------------------------------------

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

def test_the_library_holds_five_inverters():
    assert sorted(gates.GATES, key=lambda name: DRIVES[name]) == list(DRIVES)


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
