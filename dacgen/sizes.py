# ------------------------------------------------------------------------------
# sizes.py  reads the device sizes that the cell generators use
# ------------------------------------------------------------------------------

import json
from dataclasses import dataclass

KITS = ("sky130A",)

ROLES = ("unit", "cascode", "switch", "driver_pullup", "driver_input",
         "driver_delay", "latch_n", "latch_p", "latch_inverter_n", "latch_inverter_p")
LOW_ORDER_ROLES = tuple(f"{cell}_{part}" for cell in ("unary", "binary2", "binary1")
                        for part in ("cascode", "switch", "driver_pullup", "driver_delay", "driver_input"))
BIAS_ROLES = ("bias_mirror", "bias_diode", "bias_divider", "bias_decap")
DEVICE_ROLES = ROLES + LOW_ORDER_ROLES + ("reference_unit", "reference_cascode") + BIAS_ROLES
SECTIONS = ("kit", "source", "sigma_i_pct", "equations", "driver", "low_order_drivers", "headroom",
            "reference_units", "ngspice_seconds")
FIELDS = {"w_um", "l_um", "fingers", "rule"}
STACK = "stack"
LENGTH_TOLERANCE = 1e-6


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float          # finger width, um
    l: float          # length of one device of the stack, um
    fingers: int
    series: int = 1   # devices in series along the channel, one gate each

    @property
    def total_l(self):
        return round(self.l * self.series, 6)


def load(path):
    """Sizes by role from the sizer's sizes.json; any fault names the key and raises."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise SizeError(f"{path}: cannot read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SizeError(f"{path}: not JSON: {error}") from None
    return parse(data, path)


def parse(data, source="sizes"):
    """Every device entry is checked; the cells need ROLES."""
    if not isinstance(data, dict):
        raise SizeError(f"{source}: expected a mapping of roles to sizes")
    kit = data.get("kit")
    if kit is None:
        raise SizeError(f"{source}: key 'kit' is missing")
    if kit not in KITS:
        raise SizeError(f"{source}: key 'kit' names {kit!r}; only {', '.join(KITS)} is on this machine")
    sizes = {}
    for role in ROLES:
        if role not in data:
            raise SizeError(f"{source}: key '{role}' is missing")
    for role, entry in data.items():
        if role in SECTIONS:
            continue
        if role not in DEVICE_ROLES:
            raise SizeError(f"{source}: unknown key '{role}'")
        if not isinstance(entry, dict) or not FIELDS <= set(entry) <= FIELDS | {STACK}:
            raise SizeError(f"{source}: key '{role}' needs exactly w_um, l_um, fingers and rule, "
                            f"and may add {STACK}")
        w, l, fingers = entry["w_um"], entry["l_um"], entry["fingers"]
        for name, value in (("w_um", w), ("l_um", l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SizeError(f"{source}: key '{role}.{name}' must be a positive number of um, not {value!r}")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizeError(f"{source}: key '{role}.fingers' must be a whole number of 1 or more, not {fingers!r}")
        if not isinstance(entry["rule"], str) or not entry["rule"].strip():
            raise SizeError(f"{source}: key '{role}.rule' must name the rule that set the size")
        sizes[role] = Size(float(w), float(l), fingers)
        if STACK in entry:
            sizes[role] = stacked(entry[STACK], sizes[role], f"{source}: key '{role}.{STACK}'")
    return sizes


def stacked(devices, whole, where):
    """The size of a series stack, listed drain side first, whose devices the layout draws equal."""
    if not isinstance(devices, list) or len(devices) < 2:
        raise SizeError(f"{where} must list two or more devices, drain side first")
    lengths = []
    for index, device in enumerate(devices):
        if not isinstance(device, dict) or set(device) != {"w_um", "l_um"}:
            raise SizeError(f"{where}[{index}] needs exactly w_um and l_um")
        w, l = device["w_um"], device["l_um"]
        for name, value in (("w_um", w), ("l_um", l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SizeError(f"{where}[{index}].{name} must be a positive number of um, not {value!r}")
        if w != whole.w:
            raise SizeError(f"{where}[{index}].w_um is {w:g} um, not the unit's {whole.w:g} um")
        lengths.append(float(l))
    if len(set(lengths)) != 1:
        raise SizeError(f"{where}: lengths {', '.join(f'{l:g}' for l in lengths)} um differ; "
                        "the layout draws equal devices")
    if abs(sum(lengths) - whole.l) > LENGTH_TOLERANCE:
        raise SizeError(f"{where}: lengths add up to {sum(lengths):g} um, not the l_um of {whole.l:g} um")
    return Size(whole.w, lengths[0], whole.fingers, len(lengths))
