# ------------------------------------------------------------------------------
# sequence.py  switching sequence of the MSB sites
# ------------------------------------------------------------------------------
"""Run as python -m dacgen sequence --spec FILE --out DIR.

Each MSB site carries an error under the gradient-plus-random model of the
architecture (section 4.4), with x and y the site centres of the matrix's
own placement scaled to +-1.  For an order of the sites, the INL under one
gradient term is the running sum of the site errors less its endpoint line.
An order cancels the gradients when, for every term alone at 1 % peak to
peak across the MSB sites, its worst INL is at most BOUND times the largest
deviation of one site from the mean under that term.

The low-order site keeps the place the matrix gives it.  Its cells switch
with D[3:0], below every MSB step, so it takes no place in the MSB order.
Its gradient error is reported beside the order as a gain error of the
15-LSB low-order part against the MSB mean.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sizes
from .build import matrix_placement
from .place.matrix import LOW_SITE

BOUND = 1.25
PEAK_TO_PEAK = 0.01         # relative error across the MSB sites
CELL_LSB = 16
LOW_ORDER_LSB = 15
SEED = 103
ITERATIONS = 120000
START_TEMPERATURE = 0.3
END_TEMPERATURE = 0.0005
RANDOM_DRAWS = 1000
RANDOM_SEED = 7919
HEADER = "#"

TERMS = {
    "linear_x":      lambda x, y: x,
    "linear_y":      lambda x, y: y,
    "diagonal_up":   lambda x, y: x + y,
    "diagonal_down": lambda x, y: x - y,
    "radial":        lambda x, y: x * x + y * y,
    "saddle_xy":     lambda x, y: x * y,
    "saddle_x2_y2":  lambda x, y: x * x - y * y,
}


class SequenceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sites of the placement
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Site:
    row: int
    column: int
    pin: str
    x: float              # centre scaled to +-1
    y: float


def scaled(values):
    low, high = min(values), max(values)
    if not high > low:
        raise SequenceError("the site centres do not span the matrix")
    middle, half = (low + high) / 2, (high - low) / 2
    return [(value - middle) / half for value in values]


def sites(block):
    """The MSB sites and the low-order site of a matrix placement, centres scaled to +-1."""
    found = []
    for placed in block.instances:
        if placed.master.name not in ("dac_site", "dac_lowsite"):
            continue
        box = placed.box()
        found.append((placed, (box.x1 + box.x2) / 2, (box.y1 + box.y2) / 2))
    if not found:
        raise SequenceError(f"{block.name} places no site")
    xs = scaled([x for _, x, _ in found])
    ys = scaled([y for _, _, y in found])
    columns = sorted({round(x, 6) for x in xs})
    rows = sorted({round(y, 6) for y in ys}, reverse=True)
    msb, low = [], None
    for (placed, _, _), x, y in zip(found, xs, ys):
        row, column = rows.index(round(y, 6)), columns.index(round(x, 6))
        if placed.master.name == "dac_lowsite":
            if low is not None:
                raise SequenceError(f"{block.name} places two low-order sites")
            low = Site(row, column, "", x, y)
        else:
            msb.append(Site(row, column, placed.nets["NS"], x, y))
    if low is None:
        raise SequenceError(f"{block.name} places no low-order site")
    msb.sort(key=lambda site: (site.row, site.column))
    return msb, low


# ------------------------------------------------------------------------------
# Gradient model
# ------------------------------------------------------------------------------

def gradient_errors(msb, low=None, terms=None):
    """Relative errors (terms x sites) of every term alone at PEAK_TO_PEAK across the MSB sites.

    With low given, also each term's error at the low-order site on the same scale.
    """
    terms = TERMS if terms is None else {name: TERMS[name] for name in terms}
    x = np.array([site.x for site in msb])
    y = np.array([site.y for site in msb])
    errors, at_low = [], []
    for name, term in terms.items():
        values = term(x, y)
        span = values.max() - values.min()
        if not span > 0:
            raise SequenceError(f"term {name} is flat across the MSB sites")
        errors.append(PEAK_TO_PEAK * values / span)
        if low is not None:
            at_low.append(PEAK_TO_PEAK * term(low.x, low.y) / span)
    return (np.array(errors), np.array(at_low)) if low is not None else np.array(errors)


def inl(order, errors):
    """Worst |INL| (LSB) of each term for a site order, endpoint fit.

    errors holds one row per term and one column per site, as relative
    errors of one MSB cell of CELL_LSB.
    """
    errors = np.atleast_2d(np.asarray(errors, float))
    order = list(order)
    if sorted(order) != list(range(errors.shape[1])):
        raise SequenceError(f"an order must name each of the {errors.shape[1]} sites once")
    steps = errors[:, order] * CELL_LSB
    running = np.concatenate([np.zeros((steps.shape[0], 1)), np.cumsum(steps, axis=1)], axis=1)
    line = np.outer(running[:, -1], np.arange(steps.shape[1] + 1) / steps.shape[1])
    return np.abs(running - line).max(axis=1)


def deviation(errors):
    """Largest deviation (LSB) of one site from the mean, per term."""
    errors = np.atleast_2d(np.asarray(errors, float))
    return np.abs(errors - errors.mean(axis=1, keepdims=True)).max(axis=1) * CELL_LSB


def ratios(order, errors):
    return inl(order, errors) / deviation(errors)


def meets(order, errors, bound=BOUND):
    return bool(np.all(ratios(order, errors) <= bound))


def row_by_row(msb):
    return sorted(range(len(msb)), key=lambda index: (msb[index].row, msb[index].column))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def cost(order, errors, scale):
    """The worst term's ratio, with a little of the mean to break ties."""
    found = inl(order, errors) / scale
    return found.max() + 0.01 * found.mean()


def search(errors, seed=SEED, iterations=ITERATIONS):
    """Annealing over swaps of two places in the order; deterministic for a seed."""
    random = np.random.default_rng(seed)
    count = errors.shape[1]
    scale = deviation(errors)
    order = list(range(count))
    now = cost(order, errors, scale)
    best, best_cost = list(order), now
    for step in range(iterations):
        temperature = START_TEMPERATURE * (END_TEMPERATURE / START_TEMPERATURE) ** (step / iterations)
        first = int(random.integers(count))
        second = (first + 1 + int(random.integers(count - 1))) % count
        order[first], order[second] = order[second], order[first]
        trial = cost(order, errors, scale)
        if trial <= now or random.random() < math.exp((now - trial) / temperature):
            now = trial
            if now < best_cost:
                best, best_cost = list(order), now
        else:
            order[first], order[second] = order[second], order[first]
    return best


# ------------------------------------------------------------------------------
# Random part
# ------------------------------------------------------------------------------

def random_inl(order, sigma, draws=RANDOM_DRAWS, seed=RANDOM_SEED):
    """Worst |INL| (LSB) of each of draws random site errors of relative sigma."""
    random = np.random.default_rng(seed)
    return inl(order, random.normal(0.0, sigma, (draws, len(order))))


def msb_cell_sigma(path):
    """sigma(I)/I of one MSB cell (a fraction) from the sizer's sizes.json."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise SequenceError(f"{path}: cannot read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SequenceError(f"{path}: not JSON: {error}") from None
    value = data.get("sigma_i_pct", {}).get("msb_cell") if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SequenceError(f"{path}: sigma_i_pct.msb_cell is {value!r}, not a positive number")
    return value / 100


# ------------------------------------------------------------------------------
# Sequence file
# ------------------------------------------------------------------------------

COMMAND = "python -m dacgen sequence --spec specs/dac10.yaml --out build/dac10"


def lines(msb, order):
    text = [f"{HEADER} sequence.txt  switching sequence of the MSB sites of dac_matrix",
            f"{HEADER} written by dacgen/sequence.py ({COMMAND}); do not edit",
            f"{HEADER} seed {SEED}, {ITERATIONS} iterations; thermometer line, site row and column "
            f"(row 0 at the top), NS pin",
            f"{HEADER} {'line':<5} {'row':>3} {'column':>6}  pin"]
    for line, index in enumerate(order, start=1):
        site = msb[index]
        text.append(f"T{line:<6} {site.row:>3} {site.column:>6}  {site.pin}")
    return "\n".join(text) + "\n"


def read(path, msb):
    """The order of a sequence file, as indices into msb; any fault raises SequenceError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SequenceError(f"{path}: cannot read: {error.strerror}") from None
    by_place = {(site.row, site.column, site.pin): index for index, site in enumerate(msb)}
    order = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith(HEADER):
            continue
        words = line.split()
        if len(words) != 4 or words[0] != f"T{len(order) + 1}":
            raise SequenceError(f"{path}: line {number} is not 'T{len(order) + 1} row column pin': {line[:60]}")
        try:
            place = (int(words[1]), int(words[2]), words[3])
        except ValueError:
            raise SequenceError(f"{path}: line {number} has no row and column: {line[:60]}") from None
        if place not in by_place:
            raise SequenceError(f"{path}: line {number} names no MSB site of the matrix: {line[:60]}")
        order.append(by_place[place])
    if sorted(order) != list(range(len(msb))):
        raise SequenceError(f"{path}: {len(order)} lines do not name each of the {len(msb)} MSB sites once")
    return order


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    msb: list
    low: Site
    order: list
    errors: object
    at_low: object
    random_chosen: object
    random_rows: object
    sigma: float


def make(spec, sizes_path, out):
    """Search the order and write out/sequence.txt; nothing on a fault."""
    table = sizes.load(sizes_path)
    block, _ = matrix_placement(table)
    msb, low = sites(block)
    rows, columns = spec.matrix
    if len(msb) != 2 ** spec.thermometer_bits - 1 or len(msb) + 1 != rows * columns:
        raise SequenceError(f"{len(msb)} MSB sites for {spec.thermometer_bits} thermometer bits "
                            f"in a {rows} x {columns} matrix")
    if (low.row, low.column) != LOW_SITE:
        raise SequenceError(f"the low-order site stands at {low.row}, {low.column}, "
                            f"not at the matrix's {LOW_SITE}")
    errors, at_low = gradient_errors(msb, low)
    order = search(errors)
    if not meets(order, errors):
        raise SequenceError(f"the search found no order within {BOUND} times the deviation: "
                            f"ratios {', '.join(f'{r:.3f}' for r in ratios(order, errors))}")
    sigma = msb_cell_sigma(sizes_path)
    result = Result(msb, low, order, errors, at_low, random_inl(order, sigma),
                    random_inl(row_by_row(msb), sigma), sigma)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    staging = out / "sequence.txt.partial"
    staging.write_text(lines(msb, order))
    staging.replace(out / "sequence.txt")
    return result


def report(result):
    errors, order = result.errors, result.order
    rows = row_by_row(result.msb)
    chosen, plain, spread = inl(order, errors), inl(rows, errors), deviation(errors)
    text = [f"gradient terms at {100 * PEAK_TO_PEAK:g} % peak to peak across the MSB sites, INL in LSB",
            f"{'term':14} {'deviation':>9} {'floor':>7} {'bound':>7} {'INL':>7} {'ratio':>6} "
            f"{'row by row':>10} {'score':>6} {'low-order':>9}"]
    mean = errors.mean(axis=1)
    for index, name in enumerate(TERMS):
        low = (result.at_low[index] - mean[index]) * LOW_ORDER_LSB
        text.append(f"{name:14} {spread[index]:9.4f} {spread[index] / 2:7.4f} {BOUND * spread[index]:7.4f} "
                    f"{chosen[index]:7.4f} {chosen[index] / spread[index]:6.3f} {plain[index]:10.4f} "
                    f"{chosen[index] / plain[index]:6.3f} {low:9.4f}")
    text.append("score: INL against the row-by-row order; low-order: gain error of the 15-LSB part "
                "against the MSB mean, LSB")
    for name, values in (("chosen", result.random_chosen), ("row by row", result.random_rows)):
        text.append(f"random part, {name}: worst INL over {len(values)} draws of sigma(I)/I "
                    f"{100 * result.sigma:.4f} % per MSB cell: mean {values.mean():.4f} LSB, "
                    f"95th percentile {np.percentile(values, 95):.4f} LSB")
    return "\n".join(text)
