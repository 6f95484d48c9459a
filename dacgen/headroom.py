# ------------------------------------------------------------------------------
# headroom.py  margin of a unit stack and the VCAS rule
# ------------------------------------------------------------------------------
"""The source-side device of a series unit runs in triode by design, so the
margin of a unit is the drain-side device's V_ds - V_dsat, and a unit of one
device is its own drain-side device.  The sizer's headroom decks and the
cell bench both take their margins and their VCAS rule from here.
"""

from dataclasses import dataclass


class StackError(Exception):
    pass


# ------------------------------------------------------------------------------
# Margins and the VCAS rule, as ngspice expressions
# ------------------------------------------------------------------------------

def margin(probe):
    """V_ds - V_dsat of one device, given its @m...[ ] probe without the field.

    V_ds is taken by its magnitude, because extraction may swap source and drain.
    """
    return f"abs({probe}[vds]) - {probe}[vdsat]"


def unit_margin(stack_probes):
    """The margin of a unit: that of its drain-side device (first of the stack)."""
    if not stack_probes:
        raise StackError("a unit needs at least one device")
    return margin(stack_probes[0])


def vcas_rule(source, cascode, ns, vcas_source, passes=8, vcas="v(vcas)"):
    """ngspice lines that move VCAS until the unit and the cascode keep equal margin.

    source and cascode are margin expressions, ns and vcas the NS and VCAS
    voltages, and vcas_source the voltage source that sets VCAS.  Raising NS by dV raises
    the unit's margin and lowers the cascode's by dV each, so NS is moved by
    half their difference through VCAS, which the cascode follows one to one.
    """
    return [f"repeat {passes}",
            "  op",
            f"  let margin_unit_now = {source}",
            f"  let margin_cascode_now = {cascode}",
            f"  let ns_target = {ns} + (margin_cascode_now - margin_unit_now) / 2",
            f"  let vcas_next = {vcas} + ns_target - {ns}",
            f"  alter {vcas_source} dc = vcas_next",
            "end"]


# ------------------------------------------------------------------------------
# Units found by their nets
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    devices: tuple        # drain side first
    inner: tuple          # nets between them, drain side first

    @property
    def drain_side(self):
        return self.devices[0]


def stacks(devices, top, bottom):
    """Every series unit from net top to net bottom among devices.

    Each device has .name, .d and .s; source and drain may be swapped.  A
    unit is a chain of devices from top to bottom whose inner nets touch
    exactly two devices of the chain.  Every device must lie on exactly one
    chain, so a stack whose drain-side device is missing leaves its other
    devices on a net that never reaches top, and fails.
    """
    if not devices:
        raise StackError("no unit devices")
    touching = {}
    for device in devices:
        if device.d == device.s:
            raise StackError(f"{device.name} has drain and source on one net {device.d}")
        for net in (device.d, device.s):
            touching.setdefault(net, []).append(device)

    found, used = [], set()
    for first in touching.get(top, []):
        chain, inner, net = [first], [], top
        while True:
            device = chain[-1]
            used.add(device.name)
            net = device.s if device.d == net else device.d
            if net == bottom:
                break
            if net == top:
                raise StackError(f"{device.name} joins {top} to itself")
            others = [d for d in touching[net] if d.name not in used]
            if len(touching[net]) != 2 or len(others) != 1:
                names = ", ".join(d.name for d in touching[net])
                raise StackError(f"inner net {net} of the unit from {first.name} touches "
                                 f"{names}, not exactly one more device")
            inner.append(net)
            chain.append(others[0])
        found.append(Stack(tuple(chain), tuple(inner)))

    left = [device.name for device in devices if device.name not in used]
    if left:
        raise StackError(f"{', '.join(sorted(left))} lie on no chain from {top} to {bottom}; "
                         "a unit has lost its drain-side device")
    if not found:
        raise StackError(f"no unit device touches {top}")
    return found
