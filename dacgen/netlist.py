# ------------------------------------------------------------------------------
# netlist.py  SPICE subcircuits from cell descriptions
# ------------------------------------------------------------------------------
"""Writes one .subckt per cell.  Kit devices are X instances of the kit's
sky130_fd_pr subcircuits with w and l; a device of several fingers becomes
one instance per finger, never an m= multiplier.  A series stack becomes one
instance per device, drain side first, joined by inner nets named after the
device (MU3_N1 between XMU3_S0 and XMU3_S1).  A cell built of other
cells names them as X instances and leaves their definitions to their own
files."""

KIT_PREFIX = "sky130_fd_pr__"


def device_lines(device):
    size = device.size
    series = getattr(size, "series", 1)
    for finger in range(size.fingers):
        base = device.name if size.fingers == 1 else f"{device.name}_{finger}"
        nets = [device.d] + [f"{base}_N{k}" for k in range(1, series)] + [device.s]
        for k in range(series):
            name = f"X{base}" if series == 1 else f"X{base}_S{k}"
            yield (f"{name} {nets[k]} {device.g} {nets[k + 1]} {device.b} "
                   f"{KIT_PREFIX}{device.kind} w={size.w:g} l={size.l:g}")


def subckt(cell, source="dacgen"):
    lines = [f"* {cell.name}: written by {source}; do not edit",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.extend(device_lines(device))
    for instance in cell.instances:
        lines.append(f"{instance.name} {' '.join(instance.net_list())} {instance.master.name}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def placement_subckt(placement, source="dacgen"):
    """A block's subcircuit from its placement: one X line per placed instance."""
    lines = [f"* {placement.name}: written by {source} from its placement; do not edit",
             f".subckt {placement.name} {' '.join(placement.ports)}"]
    for placed in placement.instances:
        lines.append(f"{placed.name} {' '.join(placed.net_list())} {placed.master.name}")
    lines.append(f".ends {placement.name}")
    return "\n".join(lines) + "\n"
