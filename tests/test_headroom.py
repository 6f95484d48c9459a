# ------------------------------------------------------------------------------
# test_headroom.py  unit stacks found by nets, margin and VCAS rule
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import pytest

from dacgen import headroom


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    s: str


def site(order="drain first", swap=False):
    """Two stacked units from ns to vss, each drain-side device first or last in the list."""
    found = []
    for unit in range(2):
        upper = Device(f"u{unit}a", "ns", f"mid{unit}")
        lower = Device(f"u{unit}b", f"mid{unit}", "vss")
        if swap:
            lower = Device(lower.name, lower.s, lower.d)
        found += [upper, lower] if order == "drain first" else [lower, upper]
    return found


# ------------------------------------------------------------------------------
# Stacks by nets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["drain first", "source first"])
@pytest.mark.parametrize("swap", [False, True])
def test_drain_side_device_is_found_in_either_order(order, swap):
    stacks = headroom.stacks(site(order, swap), "ns", "vss")
    assert [stack.drain_side.name for stack in stacks] == ["u0a", "u1a"]
    assert [[device.name for device in stack.devices] for stack in stacks] == [["u0a", "u0b"], ["u1a", "u1b"]]
    assert [stack.inner for stack in stacks] == [("mid0",), ("mid1",)]


def test_single_devices_are_stacks_of_one():
    devices = [Device("x1", "vss", "ns"), Device("x0", "ns", "vss")]
    stacks = headroom.stacks(devices, "ns", "vss")
    assert [stack.devices[0].name for stack in stacks] == ["x1", "x0"]
    assert all(stack.inner == () for stack in stacks)


def test_stack_of_three_is_followed_to_ground():
    devices = [Device("c", "m2", "vss"), Device("a", "ns", "m1"), Device("b", "m2", "m1")]
    (stack,) = headroom.stacks(devices, "ns", "vss")
    assert [device.name for device in stack.devices] == ["a", "b", "c"]
    assert stack.inner == ("m1", "m2")


def test_missing_drain_side_device_fails():
    devices = [device for device in site() if device.name != "u1a"]
    with pytest.raises(headroom.StackError, match="u1b lie on no chain"):
        headroom.stacks(devices, "ns", "vss")


def test_inner_net_with_a_third_device_fails():
    devices = site() + [Device("stray", "mid0", "out")]
    with pytest.raises(headroom.StackError, match="inner net mid0"):
        headroom.stacks(devices, "ns", "vss")


def test_stack_that_never_reaches_ground_fails():
    devices = [Device("a", "ns", "m1"), Device("b", "m1", "m2")]
    with pytest.raises(headroom.StackError, match="inner net m2"):
        headroom.stacks(devices, "ns", "vss")


def test_no_device_on_the_top_net_fails():
    with pytest.raises(headroom.StackError):
        headroom.stacks([Device("a", "x", "vss")], "ns", "vss")
    with pytest.raises(headroom.StackError, match="no unit devices"):
        headroom.stacks([], "ns", "vss")


# ------------------------------------------------------------------------------
# Margin and VCAS rule
# ------------------------------------------------------------------------------

def test_unit_margin_is_the_drain_side_device():
    drain, source = "@m.xu0_s0.m", "@m.xu0_s1.m"
    assert headroom.unit_margin([drain, source]) == f"abs({drain}[vds]) - {drain}[vdsat]"
    assert headroom.unit_margin([source, drain]) == f"abs({source}[vds]) - {source}[vdsat]"
    with pytest.raises(headroom.StackError):
        headroom.unit_margin([])


def evaluate(expression, values):
    """The value of a margin expression for {probe: (vds, vdsat)}."""
    for probe, (vds, vdsat) in values.items():
        expression = expression.replace(f"{probe}[vds]", repr(vds)).replace(f"{probe}[vdsat]", repr(vdsat))
    return eval(expression, {"abs": abs})


def test_drain_side_margin_differs_from_the_triode_device():
    # drain side: 0.33 V across, 0.17 V V_dsat, 160 mV; source side in triode: 0.06 - 0.17 = -110 mV
    values = {"A": (0.33, 0.17), "B": (-0.06, 0.17)}
    assert evaluate(headroom.unit_margin(["A", "B"]), values) == pytest.approx(0.16)
    assert evaluate(headroom.margin("B"), values) == pytest.approx(-0.11)


def test_vcas_rule_moves_ns_by_half_the_margin_difference():
    lines = headroom.vcas_rule("m_unit", "m_cascode", "v(ns)", "vvcas", 5)
    assert lines[0] == "repeat 5" and lines[-1] == "end"
    text = "\n".join(lines)
    assert "let ns_target = v(ns) + (margin_cascode_now - margin_unit_now) / 2" in text
    assert "alter vvcas dc = vcas_next" in text
    assert "let vcas_next = v(vcas) + ns_target - v(ns)" in text
    other = "\n".join(headroom.vcas_rule("m_unit", "m_cascode", "v(ns)", "vbias", 5, "v(bias)"))
    assert "let vcas_next = v(bias) + ns_target - v(ns)" in other and "alter vbias dc" in other
    # unit margin 100 mV, cascode 160 mV: NS rises by 30 mV, and so does VCAS
    ns, vcas = 0.40, 1.00
    target = ns + (0.160 - 0.100) / 2
    assert vcas + target - ns == pytest.approx(1.03)
