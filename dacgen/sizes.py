# ------------------------------------------------------------------------------
# sizes.py  reads the device sizes that the cell generators use
# ------------------------------------------------------------------------------

import json
from dataclasses import dataclass

KITS = ("sky130A",)

ROLES = ("unit", "cascode", "switch", "driver_pullup", "driver_input",
         "driver_delay", "latch_n", "latch_p")
LOW_ORDER_ROLES = tuple(f"{cell}_{part}" for cell in ("unary", "binary2", "binary1")
                        for part in ("cascode", "switch"))
DEVICE_ROLES = ROLES + LOW_ORDER_ROLES + ("reference_unit", "reference_cascode")
SECTIONS = ("kit", "source", "sigma_i_pct", "equations", "driver", "headroom",
            "reference_units", "ngspice_seconds")
FIELDS = {"w_um", "l_um", "fingers", "rule"}


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float          # finger width, um
    l: float          # length, um
    fingers: int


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
        if set(entry) != FIELDS:
            raise SizeError(f"{source}: key '{role}' needs exactly w_um, l_um, fingers and rule")
        w, l, fingers = entry["w_um"], entry["l_um"], entry["fingers"]
        for name, value in (("w_um", w), ("l_um", l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SizeError(f"{source}: key '{role}.{name}' must be a positive number of um, not {value!r}")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizeError(f"{source}: key '{role}.fingers' must be a whole number of 1 or more, not {fingers!r}")
        if not isinstance(entry["rule"], str) or not entry["rule"].strip():
            raise SizeError(f"{source}: key '{role}.rule' must name the rule that set the size")
        sizes[role] = Size(float(w), float(l), fingers)
    return sizes
