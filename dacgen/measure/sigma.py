# ------------------------------------------------------------------------------
# sigma.py  Monte Carlo sigma(I)/I of the unit and the MSB cell
# ------------------------------------------------------------------------------
"""Run as python3 -m dacgen.measure.sigma --sizes FILE --mismatch FILE --out DIR.

It exits non-zero on any fault, and when the measured sigma(I)/I of a group
lies outside TOLERANCE of the sizer's prediction.
"""

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import mismatch
from ..mismatch import MismatchError
from ..spec import KITS

# Kept clear of the extractor's seeds (2213 and up, one per geometry), so the
# deck never repeats a geometry's draw.
SEED = 4091
UNITS = 200
CELLS = 200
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
    l_um: float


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
    unit = Unit(number(data, path, ("unit", "w_um")), number(data, path, ("unit", "l_um")))
    predicted = {"unit": number(data, path, ("sigma_i_pct", "unit")),
                 "msb_cell": number(data, path, ("sigma_i_pct", "msb_cell"))}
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

def unit_names():
    return [f"i(vu{index})" for index in range(UNITS)]


def cell_names():
    return [f"i(vc{index})" for index in range(CELLS)]


def deck(unit, bias, models, seed=SEED):
    """UNITS single units and CELLS cells of CELL_UNITS units, each on its own drain source."""
    model = KITS[bias.kit].prefix + bias.device
    size = f"w={unit.w_um:g} l={unit.l_um:g}"
    lines = [f"* sigma(I)/I: {UNITS} units and {CELLS} cells of {CELL_UNITS} units, "
             f"{bias.device} W {unit.w_um:g} um L {unit.l_um:g} um",
             f".option seed={seed}",
             f".lib {models} {mismatch.MISMATCH_SECTION}",
             f".temp {TEMP_C:g}",
             f"vg g 0 {bias.vgs_v:g}",
             f"vd d 0 {bias.vds_v:g}"]

    # single units
    for index in range(UNITS):
        lines.append(f"vu{index} d du{index} 0")
        lines.append(f"xu{index} du{index} g 0 0 {model} {size}")

    # MSB cells
    for index in range(CELLS):
        lines.append(f"vc{index} d dc{index} 0")
        for part in range(CELL_UNITS):
            lines.append(f"xc{index}_{part} dc{index} g 0 0 {model} {size}")

    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              f"wrdata {DECK}.txt {' '.join(unit_names() + cell_names())}",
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


@dataclass(frozen=True)
class Group:
    name: str
    devices: int
    spread: Spread
    mean_lsb: float
    predicted_pct: float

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


def faults(figures):
    return [f"{group.name}: sigma(I)/I {group.spread.sigma_pct:.4f} % is {group.ratio:.3f} times "
            f"the predicted {group.predicted_pct:.4f} %, outside {TOLERANCE:.0%}"
            for group in figures.groups if not group.inside]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(sizes_path, mismatch_path, folder, seed=SEED):
    unit, predicted = read_sizes(sizes_path)
    bias = read_bias(mismatch_path)
    if seed in bias.plan_seeds:
        raise SigmaError(f"seed {seed} is one of the extraction's seeds and would repeat its draw")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{DECK}.txt"
    result.unlink(missing_ok=True)

    text = deck(unit, bias, mismatch.library(bias.kit), seed)
    start = time.monotonic()
    mismatch.run_decks(folder, [(DECK, text)], 1)
    seconds = time.monotonic() - start

    currents = read_currents(result, unit_names() + cell_names())
    lsb = bias.lsb_ua * 1e-6
    groups = []
    for name, devices, values in (("unit", 1, currents[:UNITS]),
                                  ("msb_cell", CELL_UNITS, currents[UNITS:])):
        found = spread(values)
        groups.append(Group(name, devices, found, found.mean / lsb, predicted[name]))
    return Figures(unit, bias, seed, UNITS + CELLS * CELL_UNITS, seconds, tuple(groups))


def table(figures):
    unit, bias = figures.unit, figures.bias
    lines = [f"{figures.devices} devices, {bias.device} W {unit.w_um:g} um L {unit.l_um:g} um, "
             f"V_gs {bias.vgs_v:g} V, V_ds {bias.vds_v:g} V, {TEMP_C} C, seed {figures.seed}, "
             f"ngspice {figures.seconds:.1f} s",
             f"{'group':10} {'units':>5} {'count':>5} {'mean (LSB)':>10} "
             f"{'sigma(I)/I (%)':>18} {'predicted (%)':>13} {'ratio':>6}"]
    for group in figures.groups:
        found = group.spread
        lines.append(f"{group.name:10} {group.devices:5d} {found.count:5d} {group.mean_lsb:10.4f} "
                     f"{found.sigma_pct:8.4f} +- {found.se_pct:6.4f} {group.predicted_pct:13.4f} "
                     f"{group.ratio:6.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacgen.measure.sigma")
    parser.add_argument("--sizes", default="build/dac10/sizes.json")
    parser.add_argument("--mismatch", default="build/dac10/mismatch.json")
    parser.add_argument("--out", default="build/dac10/sigma")
    args = parser.parse_args(argv)
    try:
        figures = run(args.sizes, args.mismatch, args.out)
    except (SigmaError, MismatchError) as error:
        print(f"sigma: {error}", file=sys.stderr)
        return 1
    print(table(figures))
    problems = faults(figures)
    for problem in problems:
        print(f"sigma: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
