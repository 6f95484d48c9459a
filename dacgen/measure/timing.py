# ------------------------------------------------------------------------------
# timing.py  setup and hold searches over transistor-level runs
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from .cell import NUMBER, BenchError, settled

PUSHOUT = 0.10            # of the clock-to-crossing delay with D early
MOVE = 0.10               # of VDD, away from the settled GP - GN
AGREEMENT = (0.75, 1.33)  # measured over hand sum


class TimingError(BenchError):
    pass


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def rounds(span, resolution, points=1):
    """Rounds of points trials each that narrow span to at most resolution."""
    if not (span > 0 and resolution > 0 and math.isfinite(span) and math.isfinite(resolution)):
        raise TimingError(f"cannot search {span!r} s to a resolution of {resolution!r} s")
    if not (isinstance(points, int) and points >= 1):
        raise TimingError(f"{points!r} trials per round")
    return max(0, math.ceil(math.log(span / resolution) / math.log(points + 1) - 1e-9))


def verdicts(judge, trials):
    found = judge(list(trials))
    if not isinstance(found, (list, tuple)) or len(found) != len(trials):
        raise TimingError(f"the judge gave {found!r} for {len(trials)} trials")
    if not all(isinstance(v, bool) for v in found):
        raise TimingError(f"the judge gave {found!r}, not a pass or a fail for every trial")
    return list(found)


def search(judge, good, bad, count, points=1):
    """(good, bad, trials) around the edge between passing and failing values.

    judge takes a list of values and returns True (pass) or False (fail)
    for each.  Both ends are judged first, then count rounds of points
    values evenly spaced between the ends.  good may lie on either side of
    bad.
    """
    if good == bad:
        raise TimingError(f"both ends of the search are {good!r}")
    ends = verdicts(judge, [good, bad])
    if ends != [True, False]:
        said = ", ".join(f"{value:.4g} {'passes' if ok else 'fails'}" for value, ok in zip((good, bad), ends))
        raise TimingError(f"the search needs a passing and a failing end: {said}")
    trials = 2
    for _ in range(count):
        values = [good + (bad - good) * k / (points + 1) for k in range(1, points + 1)]
        found = verdicts(judge, values)
        trials += len(values)
        if any(not first and second for first, second in zip(found, found[1:])):
            said = ", ".join(f"{value:.4g} {'passes' if ok else 'fails'}" for value, ok in zip(values, found))
            raise TimingError(f"undecided: a pass beyond a fail ({said})")
        passed = [value for value, ok in zip(values, found) if ok]
        failed = [value for value, ok in zip(values, found) if not ok]
        if passed:
            good = passed[-1]
        if failed:
            bad = failed[0]
    return good, bad, trials


# ------------------------------------------------------------------------------
# Criteria
# ------------------------------------------------------------------------------

def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TimingError(f"{what} is {value!r}, not a number")
    return float(value)


def pushed_out(delay, reference, limit=PUSHOUT):
    """True when a clock-to-crossing delay exceeds the reference by more than limit of it."""
    delay = finite(delay, "the delay")
    if not finite(reference, "the reference delay") > 0:
        raise TimingError(f"the reference delay is {reference!r}, not positive")
    return delay > (1 + limit) * reference


def excursion(time, wave, start, stop):
    """Largest distance of wave from its value settled before start, from start to stop."""
    if not np.all(np.isfinite(wave)):
        raise TimingError("the wave holds a value that is not a number")
    if not stop > start:
        raise TimingError(f"the window from {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns is empty")
    base = settled(time, wave, start)
    inside = (time >= start) & (time <= stop)
    if time[-1] < stop or inside.sum() < 2:
        raise TimingError(f"the run does not cover {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns")
    return float(np.max(np.abs(wave[inside] - base)))


def moved(time, wave, start, stop, vdd, limit=MOVE):
    """True when GP - GN leaves its settled value by more than limit of vdd between start and stop."""
    if not finite(vdd, "VDD") > 0:
        raise TimingError(f"VDD is {vdd!r}")
    return excursion(time, wave, start, stop) > limit * vdd


def setup_hand(decoder_max, latch_setup, insertion):
    return decoder_max + latch_setup - insertion


def hold_hand(insertion, latch_hold, decoder_min):
    return insertion + latch_hold - decoder_min


def ratio(measured, hand):
    measured, hand = finite(measured, "the measured figure"), finite(hand, "the hand sum")
    if hand == 0:
        raise TimingError("the hand sum is zero, so no ratio")
    return measured / hand


def agrees(measured, hand, band=AGREEMENT):
    """True when measured over hand lies within band, ends included."""
    low, high = band
    return low <= ratio(measured, hand) <= high


def worst(values, latest=True):
    """(key, value) of the greatest value, or of the least with latest False."""
    if not values:
        raise TimingError("nothing to pick the worst from")
    pick = max if latest else min
    key = pick(values, key=lambda k: finite(values[k], k))
    return key, values[key]


# ------------------------------------------------------------------------------
# Figure files
# ------------------------------------------------------------------------------

def write_figures(path, command, figures):
    lines = [f"# written by {command}"]
    width = max(len(name) for name in figures)
    lines += [f"{name:<{width}} = {finite(value, name):.6g}" for name, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_figures(path, names):
    """{name: value} of a figure file; every name must be there, once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimingError(f"{path}: cannot read: {error.strerror}") from None
    lines = text.split("\n")
    if not lines[0].startswith("# written by "):
        raise TimingError(f"{path}: the first line does not name the command that wrote the file")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise TimingError(f"{path}, line {number}: cannot read {line.strip()[:60]!r}")
        if match[1] in found:
            raise TimingError(f"{path}: {match[1]} is given twice")
        found[match[1]] = finite(float(match[2]), match[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise TimingError(f"{path} gives no {', '.join(missing)}")
    return {name: found[name] for name in names}
