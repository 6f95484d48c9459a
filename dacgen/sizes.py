# ------------------------------------------------------------------------------
# sizes.py  reads the device sizes that the cell generators use
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import yaml

KITS = ("sky130A",)

ROLES = ("unit", "cascode", "switch", "driver_pullup", "driver_input",
         "driver_delay", "latch_n", "latch_p")


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float          # finger width, um
    l: float          # length, um
    fingers: int


def load(path):
    """Sizes by role from a YAML file; any fault names the key and raises."""
    try:
        with open(path) as handle:
            data = yaml.safe_load(handle)
    except OSError as error:
        raise SizeError(f"{path}: cannot read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise SizeError(f"{path}: not YAML: {error}") from None
    return parse(data, path)


def parse(data, source="sizes"):
    if not isinstance(data, dict):
        raise SizeError(f"{source}: expected a mapping of roles to sizes")
    kit = data.get("kit")
    if kit is None:
        raise SizeError(f"{source}: key 'kit' is missing")
    if kit not in KITS:
        raise SizeError(f"{source}: key 'kit' names {kit!r}; only {', '.join(KITS)} is on this machine")
    unknown = sorted(set(data) - set(ROLES) - {"kit"})
    if unknown:
        raise SizeError(f"{source}: unknown key '{unknown[0]}'")
    sizes = {}
    for role in ROLES:
        entry = data.get(role)
        if entry is None:
            raise SizeError(f"{source}: key '{role}' is missing")
        if not isinstance(entry, dict) or set(entry) != {"w", "l", "fingers"}:
            raise SizeError(f"{source}: key '{role}' needs exactly w, l and fingers")
        w, l, fingers = entry["w"], entry["l"], entry["fingers"]
        for name, value in (("w", w), ("l", l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SizeError(f"{source}: key '{role}.{name}' must be a positive number of um, not {value!r}")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizeError(f"{source}: key '{role}.fingers' must be a whole number of 1 or more, not {fingers!r}")
        sizes[role] = Size(float(w), float(l), fingers)
    return sizes
