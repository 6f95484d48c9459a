# ------------------------------------------------------------------------------
# sigma.py  Monte Carlo sigma(I)/I of the unit and the MSB cell
# ------------------------------------------------------------------------------
"""Run as python3 -m dacgen.measure.sigma --sizes FILE --mismatch FILE --out DIR.

It exits non-zero on any fault, and when the measured sigma(I)/I of a group
lies outside TOLERANCE of the sizer's prediction.  Each unit is drawn as the
sizer's stack, one instance per device.
"""

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import mismatch, sizes
from ..mismatch import MismatchError
from ..spec import KITS, Geometry

# Deck k takes SEED + k, kept clear of the extractor's seeds (2213 and up,
# one per geometry), so no deck repeats a geometry's draw.
SEED = 4091
UNITS = 200
CELLS = 200
DECKS = 4             # one deck of all 6,800 stacked devices took 60 s, four on two jobs 20 s
JOBS = 2
CELL_UNITS = 16
TEMP_C = 27
TOLERANCE = 0.20
DECK = "sigma"


class SigmaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    w_um: float
    l_um: float           # of each device of the stack
    series: int = 1

    def geometry(self):
        return Geometry(self.w_um, self.l_um, self.series)


@dataclass(frozen=True)
class Bias:
    kit: str
    device: str
    vgs_v: float
    vds_v: float
    lsb_ua: float
    plan_seeds: tuple


def read_json(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SigmaError(f"{path} is missing; run make first") from None
    except OSError as error:
        raise SigmaError(f"{path}: cannot read: {error.strerror}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise SigmaError(f"{path}: not JSON: {error}") from None


def lookup(data, path, keys):
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise SigmaError(f"{path}: no {'.'.join(keys)}")
        value = value[key]
    return value


def number(data, path, keys, low=0.0):
    value = lookup(data, path, keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or not value > low:
        raise SigmaError(f"{path}: {'.'.join(keys)} = {value!r} is not a number above {low:g}")
    return float(value)


def read_sizes(path):
    """The sized unit and the predicted sigma(I)/I (%) of a unit and an MSB cell."""
    data = read_json(path)
    fingers = lookup(data, path, ("unit", "fingers"))
    if fingers != 1:
        raise SigmaError(f"{path}: unit.fingers is {fingers!r}; the deck draws single-finger units")
    whole = sizes.Size(number(data, path, ("unit", "w_um")), number(data, path, ("unit", "l_um")), 1)
    if sizes.STACK in data["unit"]:
        try:
            whole = sizes.stacked(data["unit"][sizes.STACK], whole, f"{path}: unit.{sizes.STACK}")
        except sizes.SizeError as error:
            raise SigmaError(str(error)) from None
    unit = Unit(whole.w, whole.l, whole.series)
    required = number(data, path, ("sigma_i_pct", "required"))
    predicted = {"unit": number(data, path, ("sigma_i_pct", "unit")),
                 "msb_cell": number(data, path, ("sigma_i_pct", "msb_cell")),
                 "required": {"unit": required, "msb_cell": required / math.sqrt(CELL_UNITS)}}
    return unit, predicted


def read_bias(path):
    """Gate and drain voltage of the unit at one LSB at tt, from the extraction."""
    data = read_json(path)
    kit, device = lookup(data, path, ("kit",)), lookup(data, path, ("device",))
    if kit not in KITS or device not in KITS[kit].devices:
        raise SigmaError(f"{path}: device {device!r} of kit {kit!r} is unknown")
    seeds = tuple(int(entry["seed"]) for entry in lookup(data, path, ("geometries",)))
    return Bias(kit, device,
                number(data, path, ("corners", "tt", "vgs_lsb_v")),
                number(data, path, ("sweep_vds_v",)),
                number(data, path, ("lsb_ua",)),
                (int(lookup(data, path, ("seed",))),) + seeds)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def unit_names(units=UNITS):
    return [f"i(vu{index})" for index in range(units)]


def cell_names(cells=CELLS):
    return [f"i(vc{index})" for index in range(cells)]


def deck(unit, bias, models, seed=SEED, units=UNITS, cells=CELLS, name=DECK):
    """Single units and cells of CELL_UNITS units, each on its own drain source."""
    model = KITS[bias.kit].prefix + bias.device
    geometry = unit.geometry()
    lines = [f"* sigma(I)/I: {units} units and {cells} cells of {CELL_UNITS} units, "
             f"{bias.device} {geometry.describe()}",
             f".option seed={seed}",
             f".lib {models} {mismatch.MISMATCH_SECTION}",
             f".temp {TEMP_C:g}",
             f"vg g 0 {bias.vgs_v:g}",
             f"vd d 0 {bias.vds_v:g}"]

    # single units
    for index in range(units):
        lines.append(f"vu{index} d du{index} 0")
        lines += mismatch.chain(f"u{index}", f"du{index}", "g", model, geometry)

    # MSB cells
    for index in range(cells):
        lines.append(f"vc{index} d dc{index} 0")
        for part in range(CELL_UNITS):
            lines += mismatch.chain(f"c{index}_{part}", f"dc{index}", "g", model, geometry)

    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              f"wrdata {name}.txt {' '.join(unit_names(units) + cell_names(cells))}",
              "quit 0",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_currents(path, names):
    """One operating-point current per name, in A."""
    _, table = mismatch.read_table(path, names, 1)
    currents = table[0]
    if not np.all(currents > 0):
        index = int(np.argmin(currents > 0))
        raise SigmaError(f"{path}: {names[index]} is {currents[index]:g} A; every current must be positive")
    return currents


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma_pct: float
    se_pct: float


def spread(currents):
    """Sample sigma over mean (%), with its standard error sigma / sqrt(2 (n - 1))."""
    currents = np.asarray(currents, float)
    if currents.size < 2 or not np.all(np.isfinite(currents)):
        raise SigmaError(f"{currents.size} currents do not give a spread")
    mean = float(currents.mean())
    if not mean > 0:
        raise SigmaError(f"the mean current is {mean:g} A")
    sigma = 100 * float(currents.std(ddof=1)) / mean
    return Spread(currents.size, mean, sigma, sigma / math.sqrt(2 * (currents.size - 1)))


def ratio(measured_pct, predicted_pct):
    return measured_pct / predicted_pct


def inside(measured_pct, predicted_pct, tolerance=TOLERANCE):
    return abs(ratio(measured_pct, predicted_pct) - 1) <= tolerance


def meets(spread, required_pct):
    """Whether a measured sigma(I)/I lies at or below a required figure plus two standard errors."""
    return spread.sigma_pct <= required_pct + 2 * spread.se_pct


@dataclass(frozen=True)
class Group:
    name: str
    devices: int
    spread: Spread
    mean_lsb: float
    predicted_pct: float
    required_pct: float

    @property
    def meets_required(self):
        return meets(self.spread, self.required_pct)

    @property
    def ratio(self):
        return ratio(self.spread.sigma_pct, self.predicted_pct)

    @property
    def inside(self):
        return inside(self.spread.sigma_pct, self.predicted_pct)


@dataclass(frozen=True)
class Figures:
    unit: Unit
    bias: Bias
    seed: int
    devices: int
    seconds: float
    groups: tuple
    decks: int = 1


def faults(figures, required=False):
    """Groups outside the tolerance of the prediction and, if asked, above the required figure."""
    found = [f"{group.name}: sigma(I)/I {group.spread.sigma_pct:.4f} % is {group.ratio:.3f} times "
             f"the predicted {group.predicted_pct:.4f} %, outside {TOLERANCE:.0%}"
             for group in figures.groups if not group.inside]
    if required:
        found += [f"{group.name}: sigma(I)/I {group.spread.sigma_pct:.4f} % +- {group.spread.se_pct:.4f} % "
                  f"lies above the required {group.required_pct:.4f} % plus two standard errors"
                  for group in figures.groups if not group.meets_required]
    return found


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def shares(count, decks):
    """count split as evenly as it goes over decks, the larger shares first."""
    return [count // decks + (1 if index < count % decks else 0) for index in range(decks)]


def run(sizes_path, mismatch_path, folder, seed=SEED, units=UNITS, cells=CELLS, decks=DECKS, jobs=JOBS):
    """The Monte Carlo in decks of their own seed (seed, seed + 1, ...), at most jobs at a time."""
    unit, predicted = read_sizes(sizes_path)
    bias = read_bias(mismatch_path)
    if decks < 1 or units < 2 * decks or cells < 2 * decks:
        raise SigmaError(f"{units} units and {cells} cells in {decks} decks do not give a spread; "
                         "two or more of each per deck are needed")
    seeds = list(range(seed, seed + decks))
    repeated = sorted(set(seeds) & set(bias.plan_seeds))
    if repeated:
        raise SigmaError(f"seed {repeated[0]} is one of the extraction's seeds and would repeat its draw")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = [DECK] if decks == 1 else [f"{DECK}{index}" for index in range(decks)]
    for name in names:
        (folder / f"{name}.txt").unlink(missing_ok=True)

    models = mismatch.library(bias.kit)
    plan = list(zip(names, seeds, shares(units, decks), shares(cells, decks)))
    texts = [(name, deck(unit, bias, models, value, count, cell_count, name))
             for name, value, count, cell_count in plan]
    start = time.monotonic()
    mismatch.run_decks(folder, texts, jobs)
    seconds = time.monotonic() - start

    unit_currents, cell_currents = [], []
    for name, _, count, cell_count in plan:
        currents = read_currents(folder / f"{name}.txt", unit_names(count) + cell_names(cell_count))
        unit_currents += list(currents[:count])
        cell_currents += list(currents[count:])
    lsb = bias.lsb_ua * 1e-6
    groups = []
    for name, devices, values in (("unit", 1, unit_currents), ("msb_cell", CELL_UNITS, cell_currents)):
        found = spread(values)
        groups.append(Group(name, devices, found, found.mean / lsb, predicted[name],
                            predicted["required"][name]))
    count = (units + cells * CELL_UNITS) * unit.series
    return Figures(unit, bias, seed, count, seconds, tuple(groups), decks)


def seeds(figures):
    if figures.decks == 1:
        return f"seed {figures.seed}"
    return f"{figures.decks} decks, seeds {figures.seed} to {figures.seed + figures.decks - 1}"


def table(figures):
    unit, bias = figures.unit, figures.bias
    lines = [f"{figures.devices} devices, {bias.device} {unit.geometry().describe()}, "
             f"V_gs {bias.vgs_v:g} V, V_ds {bias.vds_v:g} V, {TEMP_C} C, {seeds(figures)}, "
             f"ngspice {figures.seconds:.1f} s",
             f"{'group':10} {'units':>5} {'count':>5} {'mean (LSB)':>10} "
             f"{'sigma(I)/I (%)':>18} {'predicted (%)':>13} {'ratio':>6} {'required (%)':>12} "
             f"{'met':>4}"]
    for group in figures.groups:
        found = group.spread
        lines.append(f"{group.name:10} {group.devices:5d} {found.count:5d} {group.mean_lsb:10.4f} "
                     f"{found.sigma_pct:8.4f} +- {found.se_pct:6.4f} {group.predicted_pct:13.4f} "
                     f"{group.ratio:6.3f} {group.required_pct:12.4f} "
                     f"{'yes' if group.meets_required else 'no':>4}")
    lines.append("met: sigma(I)/I at or below the required figure plus two standard errors")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacgen.measure.sigma")
    parser.add_argument("--sizes", default="build/dac10/sizes.json")
    parser.add_argument("--mismatch", default="build/dac10/mismatch.json")
    parser.add_argument("--out", default="build/dac10/sigma")
    parser.add_argument("--units", type=int, default=UNITS)
    parser.add_argument("--cells", type=int, default=CELLS)
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the first deck; deck k takes seed + k")
    parser.add_argument("--decks", type=int, default=DECKS)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    parser.add_argument("--required", action="store_true",
                        help="also fail when a group lies above the required sigma(I)/I plus two standard errors")
    args = parser.parse_args(argv)
    try:
        figures = run(args.sizes, args.mismatch, args.out, args.seed, args.units, args.cells,
                      args.decks, args.jobs)
    except (SigmaError, MismatchError) as error:
        print(f"sigma: {error}", file=sys.stderr)
        return 1
    print(table(figures))
    problems = faults(figures, args.required)
    for problem in problems:
        print(f"sigma: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
