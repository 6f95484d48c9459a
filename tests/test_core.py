# ------------------------------------------------------------------------------
# test_core.py  dac10_core: pins, one placement, kit devices only
# ------------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from dacgen import build, netlist, sizes
from dacgen.layout import tiler
from dacgen.layout.canvas import new_layout
from dacgen.layout.cell import pins as drawn_pins
from dacgen.layout.tech import MET1, MET2, MET3, MET4
from dacgen.place import core

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "dac10" / "sizes.json"
BUILD = ROOT / "build" / "dac10"

# pins of the core as the README states them: (layer, edge)
PINS = {**{bit: (MET2, "bottom") for bit in core.BITS},
        "CLK": (MET4, "bottom"), "IOUTP": (MET4, "bottom"), "IOUTN": (MET4, "bottom"),
        "IREF": (MET3, "top"), "AVDD": (MET2, "bottom"), "DVDD": (MET4, "bottom"), "VSS": (MET4, "bottom")}


@pytest.fixture(scope="module")
def made():
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing; run make first")
    layout = new_layout()
    block, drawn = build.core_placement(sizes.load(SIZES), layout)
    return block, drawn, layout


def on_edge(box, bound, edge):
    return abs((box.y1 - bound.y1) if edge == "bottom" else (box.y2 - bound.y2)) < 1e-6


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def test_every_pin_of_the_interface_is_on_its_edge_and_layer_in_the_placement(made):
    block, _, _ = made
    assert block.ports == core.PORTS
    assert set(PINS) == set(core.PORTS)
    bound = block.bbox()
    for pin in block.pins:
        layer, edge = PINS[pin.name]
        assert pin.layer == layer, pin.name
        assert on_edge(pin.box, bound, edge), pin.name


def test_every_pin_of_the_interface_is_on_its_edge_and_layer_in_the_gds():
    path = BUILD / "dac10_core.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("dac10_core")
    found = drawn_pins(layout, top)
    box = top.dbbox()
    bound = type("Bound", (), {"y1": box.bottom, "y2": box.top})
    assert set(found) == set(PINS)
    for name, (layer, edge) in PINS.items():
        assert any(metal == layer and on_edge(pin, bound, edge) for metal, pin in found[name]), name


def test_the_array_vb_is_the_iref_net_and_the_bias_makes_vcas(made):
    block, _, _ = made
    nets = {placed.name: placed.nets for placed in block.instances}
    assert nets["XARRAY"]["VB"] == "IREF" and nets["XREF"]["VB"] == "IREF"
    assert nets["XARRAY"]["VCAS"] == nets["XBIASGEN"]["VCAS"] == "VCAS"
    assert "VCAS" not in core.PORTS


# ------------------------------------------------------------------------------
# One placement writes both views
# ------------------------------------------------------------------------------

def layer_region(layout, top, layer):
    return kdb.Region(top.begin_shapes_rec(layout.find_layer(*layer))).merged()


def test_a_moved_instance_changes_the_gds_and_a_changed_net_the_netlist(made):
    block, drawn, layout = made
    before = tiler.draw(block, layout, build.WRITERS, dict(drawn))
    moved = dataclasses.replace(block, instances=list(block.instances))
    index = next(k for k, placed in enumerate(moved.instances) if placed.name == "XBIASGEN")
    placed = moved.instances[index]
    moved.instances[index] = dataclasses.replace(placed, origin=(placed.origin[0] - 1.0, placed.origin[1]))
    after = tiler.draw(moved, layout, build.WRITERS, dict(drawn))
    assert not (layer_region(layout, before, MET1) ^ layer_region(layout, after, MET1)).is_empty()

    rewired = dataclasses.replace(block, instances=list(block.instances))
    rewired.instances[index] = dataclasses.replace(placed, nets={**placed.nets, "AVDD": "DVDD"})
    assert netlist.placement_subckt(rewired) != netlist.placement_subckt(block)


def test_the_bounding_box_of_the_placement_is_the_gds_boundary(made):
    block, drawn, layout = made
    top = tiler.draw(block, layout, build.WRITERS, dict(drawn))
    box, bound = top.dbbox(), block.bbox()
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((bound.x1, bound.y1, bound.x2, bound.y2))


# ------------------------------------------------------------------------------
# Kit devices only
# ------------------------------------------------------------------------------

def subcircuits(text):
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        found[match[1].lower()] = match[2]
    return found


def ideal_elements(name, library):
    """Lines of V, I, E, F, G or H elements anywhere under subcircuit name."""
    seen, stack, found = set(), [name.lower()], []
    while stack:
        cell = stack.pop()
        if cell in seen:
            continue
        seen.add(cell)
        if cell not in library:
            if not cell.startswith("sky130_fd_pr__"):
                raise AssertionError(f"no subcircuit {cell}")
            continue
        for line in library[cell].split("\n"):
            words = line.split()
            if not words or words[0][0] in "*+.":
                continue
            if words[0][0].lower() in "vifegh":
                found.append(line)
            elif words[0][0].lower() == "x":
                stack.append(words[-1].lower() if "=" not in words[-1] else
                             next(w for w in reversed(words) if "=" not in w).lower())
    return found


def test_the_core_netlist_holds_no_ideal_element():
    text = "".join(path.read_text() for path in sorted(BUILD.glob("*.spice")))
    library = subcircuits(text)
    assert "dac10_core" in library
    assert ideal_elements("dac10_core", library) == []


def test_an_ideal_source_anywhere_below_the_core_is_found():
    text = (".subckt top a b\nx1 a b mid\n.ends\n.subckt mid a b\nv1 a b 0\n"
            "x2 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    assert ideal_elements("top", subcircuits(text)) == ["v1 a b 0"]
    with pytest.raises(AssertionError, match="no subcircuit"):
        ideal_elements("top", subcircuits(text.replace(".subckt mid", ".subckt other")))
