# ------------------------------------------------------------------------------
# spec.py  loads and checks the YAML specification of a DAC
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import yaml

from .layout.devices import BINS
from .netlist import KIT_PREFIX


class SpecError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kits on this machine
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bins:
    l_um: tuple        # least and greatest drawn length
    w_um: tuple        # least and greatest finger width


@dataclass(frozen=True)
class Kit:
    library: str       # under $PDK_ROOT/<kit>
    prefix: str        # of every device subcircuit
    devices: dict      # device name to its bins


KITS = {
    "sky130A": Kit(library="libs.tech/combined/sky130.lib.spice",
                   prefix=KIT_PREFIX,
                   devices={"nfet_01v8_lvt": Bins(l_um=BINS["nfet_01v8_lvt"]["l"],
                                                  w_um=BINS["nfet_01v8_lvt"]["w"])}),
}


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Geometry:
    w_um: float
    l_um: float           # of each device of the stack
    stack: int = 1        # devices in series

    @property
    def total_l_um(self):
        return round(self.l_um * self.stack, 6)

    @property
    def area_um2(self):
        return self.w_um * self.l_um * self.stack

    def describe(self):
        size = f"{self.w_um:g} x {self.l_um:g} um"
        return size if self.stack == 1 else f"{self.stack} x {size} in series"


@dataclass(frozen=True)
class TwoPoint:
    vds_v: float
    vgs_v: tuple
    temp_c: float


@dataclass(frozen=True)
class CornerSweep:
    vds_v: float
    step_v: float
    window: tuple


@dataclass(frozen=True)
class Plan:
    device: str
    pairs: int
    seed: int
    unit: Geometry
    geometries: tuple
    two_point: TwoPoint
    corner_sweep: CornerSweep


@dataclass(frozen=True)
class Spec:
    source: str
    kit: str
    resolution: int
    full_scale_ma: float
    inl_yield: float
    thermometer_bits: int
    unary_bits: int
    binary_bits: int
    load_ohm: float
    load_pf: float
    supply_v: tuple
    temperature_c: tuple
    matrix: tuple
    mismatch: Plan

    @property
    def lsb_a(self):
        return self.full_scale_ma * 1e-3 / (2 ** self.resolution - 1)

    @property
    def bins(self):
        return KITS[self.kit].devices[self.mismatch.device]


# ------------------------------------------------------------------------------
# Readers of one key
# ------------------------------------------------------------------------------

class Reader:
    """Reads keys of one file; every fault names the key by its dotted path."""

    def __init__(self, source):
        self.source = source

    def fail(self, path, text):
        raise SpecError(f"{self.source}: {path}: {text}")

    def mapping(self, data, path, keys, optional=()):
        where = path or "top level"
        if not isinstance(data, dict):
            self.fail(where, f"expected a mapping, not {type(data).__name__}")
        for key in data:
            if key not in keys and key not in optional:
                self.fail(join(path, key), "unknown key")
        for key in keys:
            if key not in data:
                self.fail(join(path, key), "missing key")
        return data

    def number(self, data, path, low=-math.inf, high=math.inf, above=None):
        value = data
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(path, f"expected a number, not {value!r}")
        if above is not None and not value > above:
            self.fail(path, f"{value!r} must be greater than {above:g}")
        if not low <= value <= high:
            self.fail(path, f"{value!r} is outside {low:g} to {high:g}")
        return float(value)

    def integer(self, data, path, low, high=math.inf):
        if isinstance(data, bool) or not isinstance(data, int):
            self.fail(path, f"expected a whole number, not {data!r}")
        if not low <= data <= high:
            self.fail(path, f"{data!r} is outside {low:g} to {high:g}")
        return data

    def pair(self, data, path, **limits):
        if not isinstance(data, (list, tuple)) or len(data) != 2:
            self.fail(path, f"expected a list of two numbers, not {data!r}")
        first = self.number(data[0], f"{path}[0]", **limits)
        second = self.number(data[1], f"{path}[1]", **limits)
        if not first < second:
            self.fail(path, f"{first:g} must be less than {second:g}")
        return first, second

    def range(self, data, path, **limits):
        self.mapping(data, path, ("min", "max"))
        low = self.number(data["min"], f"{path}.min", **limits)
        high = self.number(data["max"], f"{path}.max", **limits)
        if low > high:
            self.fail(f"{path}.min", f"{low:g} is above {path}.max {high:g}")
        return low, high

    def geometry(self, data, path, bins, device):
        self.mapping(data, path, ("w_um", "l_um"), optional=("stack",))
        w = self.number(data["w_um"], f"{path}.w_um")
        l = self.number(data["l_um"], f"{path}.l_um")
        stack = self.integer(data.get("stack", 1), f"{path}.stack", 1, MOST_STACKED)
        for name, value, (low, high) in (("l_um", l, bins.l_um), ("w_um", w, bins.w_um)):
            if not low <= value <= high:
                self.fail(f"{path}.{name}", f"{value:g} um is outside the {device} bins "
                                            f"({low:g} um to {high:g} um)")
        return Geometry(w, l, stack)


def join(path, key):
    return f"{path}.{key}" if path else str(key)


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

TOP = ("kit", "resolution", "full_scale_ma", "inl_yield", "segmentation", "load",
       "supply_v", "temperature_c", "matrix", "mismatch")
PLAN = ("device", "pairs", "seed", "unit", "geometries", "two_point", "corner_sweep")
LEAST_PAIRS = 200
LEAST_GEOMETRIES = 5
LONG_L_UM = 8.0
MOST_STACKED = 8


def load(path):
    """The checked specification in a file; any fault raises SpecError."""
    try:
        with open(path) as handle:
            data = yaml.safe_load(handle)
    except OSError as error:
        raise SpecError(f"{path}: cannot read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not YAML: {error}") from None
    return parse(data, str(path))


def parse(data, source="specification"):
    read = Reader(source)
    read.mapping(data, "", TOP)

    kit = data["kit"]
    if kit not in KITS:
        read.fail("kit", f"{kit!r} is not a kit on this machine (known: {', '.join(KITS)})")

    resolution = read.integer(data["resolution"], "resolution", 1, 16)
    segments = read.mapping(data["segmentation"], "segmentation",
                            ("thermometer_bits", "unary_bits", "binary_bits"))
    thermometer, unary, binary = (read.integer(segments[key], f"segmentation.{key}", 0, 16)
                                  for key in ("thermometer_bits", "unary_bits", "binary_bits"))
    if thermometer + unary + binary != resolution:
        read.fail("segmentation", f"{thermometer} + {unary} + {binary} bits do not add up "
                                  f"to the resolution of {resolution}")

    full_scale = read.number(data["full_scale_ma"], "full_scale_ma", above=0)
    inl_yield = read.number(data["inl_yield"], "inl_yield", above=0)
    if not inl_yield < 1:
        read.fail("inl_yield", f"{inl_yield:g} must be less than 1 (a fraction, 0.995 for 99.5 %)")

    load_data = read.mapping(data["load"], "load", ("resistance_ohm", "capacitance_pf"))
    load_ohm = read.number(load_data["resistance_ohm"], "load.resistance_ohm", above=0)
    load_pf = read.number(load_data["capacitance_pf"], "load.capacitance_pf", above=0)
    supply = read.range(data["supply_v"], "supply_v", above=0, high=5.0)
    temperature = read.range(data["temperature_c"], "temperature_c", low=-273.15, high=200)

    matrix = read.mapping(data["matrix"], "matrix", ("rows", "columns"))
    rows = read.integer(matrix["rows"], "matrix.rows", 1)
    columns = read.integer(matrix["columns"], "matrix.columns", 1)
    if rows * columns != 2 ** thermometer:
        read.fail("matrix", f"{rows} x {columns} sites do not hold the 2^{thermometer} "
                            f"sites of {thermometer} thermometer bits")

    plan = parse_plan(read, data["mismatch"], kit)
    return Spec(source, kit, resolution, full_scale, inl_yield, thermometer, unary, binary,
                load_ohm, load_pf, supply, temperature, (rows, columns), plan)


def parse_plan(read, data, kit):
    read.mapping(data, "mismatch", PLAN)
    device = data["device"]
    devices = KITS[kit].devices
    if device not in devices:
        read.fail("mismatch.device", f"{device!r} is not a device of {kit} that dacgen knows "
                                     f"(known: {', '.join(devices)})")
    bins = devices[device]
    pairs = read.integer(data["pairs"], "mismatch.pairs", LEAST_PAIRS)
    seed = read.integer(data["seed"], "mismatch.seed", 1, 2 ** 31 - 1)
    unit = read.geometry(data["unit"], "mismatch.unit", bins, device)

    listed = data["geometries"]
    if not isinstance(listed, list) or len(listed) < LEAST_GEOMETRIES:
        read.fail("mismatch.geometries", f"expected a list of {LEAST_GEOMETRIES} or more geometries")
    geometries = tuple(read.geometry(entry, f"mismatch.geometries[{index}]", bins, device)
                       for index, entry in enumerate(listed))
    if len(set(geometries)) != len(geometries):
        read.fail("mismatch.geometries", "a geometry is listed twice")
    if unit not in geometries:
        read.fail("mismatch.unit", f"{unit.describe()} is not among mismatch.geometries")
    if max(geometry.l_um for geometry in geometries) < LONG_L_UM:
        read.fail("mismatch.geometries", f"no geometry has L of {LONG_L_UM:g} um or more")
    if max(geometry.area_um2 for geometry in geometries) > unit.area_um2:
        read.fail("mismatch.geometries", "a geometry is larger than the unit")

    two = read.mapping(data["two_point"], "mismatch.two_point", ("vds_v", "vgs_v", "temp_c"))
    two_point = TwoPoint(read.number(two["vds_v"], "mismatch.two_point.vds_v", above=0, high=0.2),
                         read.pair(two["vgs_v"], "mismatch.two_point.vgs_v", above=0, high=5.0),
                         read.number(two["temp_c"], "mismatch.two_point.temp_c", low=-273.15, high=200))
    sweep = read.mapping(data["corner_sweep"], "mismatch.corner_sweep", ("vds_v", "step_v", "window"))
    corner_sweep = CornerSweep(read.number(sweep["vds_v"], "mismatch.corner_sweep.vds_v", above=0, high=5.0),
                               read.number(sweep["step_v"], "mismatch.corner_sweep.step_v", above=0, high=0.05),
                               read.pair(sweep["window"], "mismatch.corner_sweep.window", above=0))
    return Plan(device, pairs, seed, unit, geometries, two_point, corner_sweep)
