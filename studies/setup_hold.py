#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# setup_hold.py  setup and hold of dac_array at its D pins
# ------------------------------------------------------------------------------
"""Run from the project's root as python3 studies/setup_hold.py [OUT].

It needs build/extracted/dac_array.spice (signoff extract signoff/dac10.toml
dac_array), build/dac10/sizes.json and the latch figures of
studies/latch_timing.txt.  Every run is the array bench's own deck with the
D edge moved by its launch, and the figures go to studies/setup_hold.txt.
"""

import argparse
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dacgen.measure import array                                        # noqa: E402
from dacgen.measure.cell import BenchError                              # noqa: E402
from dacgen.measure.rows import DIRECTIONS, FALLING_EDGES, PERIOD, clock_figures, crossings_after  # noqa: E402
from dacgen.measure.timing import (TimingError, excursion, hold_hand, moved, pushed_out, ratio,  # noqa: E402
                                   read_figures, rounds, search, setup_hand, worst, write_figures)

# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

SETUP_CORNER = "ss_cold"
HOLD_CORNER = "ff_cold"
EDGE = 100e-12
RISING = tuple(edge - PERIOD / 2 + EDGE / 2 for edge in FALLING_EDGES)   # 50 % points at the pin
FALLING = tuple(edge + EDGE / 2 for edge in FALLING_EDGES)
SETUP_WINDOW = FALLING[0] - RISING[0]

# launch, good end first
SETUP_SPAN = (0.0, 5.12e-9)
HOLD_SPAN = (1.28e-9, -1.28e-9)
POINTS = 3
WORKERS = 3
SETUP_RESOLUTION = 20e-12
HOLD_RESOLUTION = 10e-12

# Every launch is kept on a 10 ps grid, away from the odd multiples of 25 ps
# (half the deck's 50 ps step limit).  On the latch deck a D edge halfway
# between two step limits stopped ngspice with a timestep too small.  The
# spans above keep every trial on the grid.
GRID = 10e-12

LATCH_FIGURES = (f"setup_{SETUP_CORNER}_ns", f"hold_{HOLD_CORNER}_ns")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Trial:
    corner: str
    launch: float
    vdd: float
    clk_path: float           # None when a cell missed its new state
    excursion: float          # largest GP - GN movement before a falling edge
    moving: str               # the cell that moved most
    moved: tuple              # the cells that moved more than the limit
    figures: dict             # decoder and insertion delays, launch 0 only
    seconds: float


def on_grid(launch):
    steps = launch / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise TimingError(f"the launch {launch * 1e12:.4g} ps is off the {GRID * 1e12:g} ps grid")
    return round(steps) * GRID


def clock_path(run, vdd):
    """The latest CLK-to-crossing delay of both directions, or None when a cell misses its new state."""
    try:
        directions = {direction: crossings_after(run.time, run.clk, run.cross, vdd, edge, sense)
                      for direction, edge, sense in zip(DIRECTIONS, FALLING_EDGES, (1, -1))}
    except BenchError:
        return None
    return clock_figures(directions)[0]


def early_movement(run, launch, vdd):
    """(cell that moved most, its excursion, every cell that moved) from each D edge to the next falling edge."""
    largest, moving = {}, set()
    for rise, fall in zip(RISING, FALLING):
        start = min(rise, rise + launch) - EDGE
        for name, wave in run.cross.items():
            largest[name] = max(largest.get(name, 0.0), excursion(run.time, wave, start, fall))
            if moved(run.time, wave, start, fall, vdd):
                moving.add(name)
    cell, value = worst(largest)
    return cell, value, tuple(sorted(moving))


class Runner:
    """Array bench runs by corner and launch, each once, at most WORKERS at a time."""

    def __init__(self, netlist, out, sizes, corners):
        self.netlist, self.out, self.sizes, self.corners = netlist, Path(out), sizes, corners
        self.trials = {}
        self.pool = ThreadPoolExecutor(WORKERS)

    def one(self, corner, launch):
        folder = (self.out / corner / f"launch_{launch * 1e12:+.0f}ps").resolve()
        deck, cells, found, _ = array.prepare(self.netlist, corner, folder, self.sizes, self.corners, launch)
        started = clock.monotonic()
        run = array.transient(deck, cells)
        seconds = clock.monotonic() - started
        cell, largest, moving = early_movement(run, launch, found.vdd)
        figures = None
        if launch == 0:
            figures, _ = array.hold_figures(run.time, run.clk, run.data_pin, run.data, run.clock, found.vdd)
        return Trial(corner, launch, found.vdd, clock_path(run, found.vdd), largest, cell, moving, figures,
                     seconds)

    def many(self, cases):
        """The trials of (corner, launch) cases, in their order."""
        cases = [(corner, on_grid(launch)) for corner, launch in cases]
        jobs = {case: self.pool.submit(self.one, *case) for case in dict.fromkeys(cases)
                if case not in self.trials}
        for case, job in jobs.items():
            self.trials[case] = job.result()
            show(self.trials[case])
        return [self.trials[case] for case in cases]

    def close(self):
        self.pool.shutdown(cancel_futures=True)


def show(trial):
    path = "none" if trial.clk_path is None else f"{trial.clk_path * 1e9:.4f} ns"
    print(f"{trial.corner} launch {trial.launch * 1e9:+.3f} ns: clk_path {path}, "
          f"largest early movement {trial.excursion * 1e3:.1f} mV ({trial.moving}), "
          f"{len(trial.moved)} cells moved, {trial.seconds:.0f} s", flush=True)


# ------------------------------------------------------------------------------
# Criteria
# ------------------------------------------------------------------------------

def setup_passes(trial, reference):
    return trial.clk_path is not None and not pushed_out(trial.clk_path, reference)


def hold_passes(trial):
    return not trial.moved


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def study(runner, latch_setup, latch_hold):
    """Every figure of the study, as the figure file gives it."""
    slow, _, fast = runner.many([(SETUP_CORNER, 0.0), (SETUP_CORNER, SETUP_SPAN[1]), (HOLD_CORNER, 0.0)])
    if slow.clk_path is None:
        raise TimingError(f"a cell misses its new state at {SETUP_CORNER} with launch 0")
    if fast.moved:
        raise TimingError(f"the gates of {', '.join(fast.moved)} move before the falling edge at "
                          f"{HOLD_CORNER} with launch 0")

    def setup_judge(launches):
        trials = runner.many([(SETUP_CORNER, launch) for launch in launches])
        return [setup_passes(trial, slow.clk_path) for trial in trials]

    def hold_judge(launches):
        trials = runner.many([(HOLD_CORNER, launch) for launch in launches])
        return [hold_passes(trial) for trial in trials]

    setup_count = rounds(abs(SETUP_SPAN[1] - SETUP_SPAN[0]), SETUP_RESOLUTION, POINTS)
    hold_count = rounds(abs(HOLD_SPAN[1] - HOLD_SPAN[0]), HOLD_RESOLUTION, POINTS)
    latest, _, _ = search(setup_judge, *SETUP_SPAN, setup_count, POINTS)
    earliest, _, _ = search(hold_judge, *HOLD_SPAN, hold_count, POINTS)

    figures = {
        "setup": SETUP_WINDOW - latest,
        "setup_hand": setup_hand(slow.figures["decoder_max_ns"] * 1e-9, latch_setup,
                                 slow.figures["insertion_ns"] * 1e-9),
        "hold": earliest,
        "hold_hand": hold_hand(fast.figures["insertion_ns"] * 1e-9, latch_hold,
                               fast.figures["decoder_min_ns"] * 1e-9),
    }
    result = {f"setup_{SETUP_CORNER}_ns": figures["setup"] * 1e9,
              f"setup_hand_{SETUP_CORNER}_ns": figures["setup_hand"] * 1e9,
              "setup_ratio": ratio(figures["setup"], figures["setup_hand"]),
              f"hold_{HOLD_CORNER}_ns": figures["hold"] * 1e9,
              f"hold_hand_{HOLD_CORNER}_ns": figures["hold_hand"] * 1e9,
              "hold_ratio": ratio(figures["hold"], figures["hold_hand"]),
              f"latch_setup_{SETUP_CORNER}_ns": latch_setup * 1e9,
              f"latch_hold_{HOLD_CORNER}_ns": latch_hold * 1e9}
    for trial in (slow, fast):
        for name in ("decoder_min_ns", "decoder_max_ns", "insertion_ns"):
            result[f"{name[:-3]}_{trial.corner}_ns"] = trial.figures[name]
        result[f"clk_path_{trial.corner}_ns"] = trial.clk_path * 1e9
    result["setup_resolution_ps"] = abs(SETUP_SPAN[1] - SETUP_SPAN[0]) / (POINTS + 1) ** setup_count * 1e12
    result["hold_resolution_ps"] = abs(HOLD_SPAN[1] - HOLD_SPAN[0]) / (POINTS + 1) ** hold_count * 1e12
    seconds = [trial.seconds for trial in runner.trials.values()]
    result["runs"] = len(seconds)
    result["run_seconds_min"] = min(seconds)
    result["run_seconds_max"] = max(seconds)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/setup_hold.py",
                                     description="Setup and hold of the extracted dac_array at its D pins")
    parser.add_argument("out", nargs="?", default=str(ROOT / "build" / "study" / "setup_hold"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "dac_array.spice"))
    parser.add_argument("--sizes", default=str(ROOT / "build" / "dac10" / "sizes.json"))
    parser.add_argument("--corners", default=str(ROOT / "signoff" / "dac10.limits.toml"))
    parser.add_argument("--latch", default=str(ROOT / "studies" / "latch_timing.txt"))
    parser.add_argument("--figures", default=str(ROOT / "studies" / "setup_hold.txt"))
    args = parser.parse_args(argv)

    runner = None
    try:
        latch = read_figures(args.latch, LATCH_FIGURES)
        runner = Runner(args.netlist, args.out, args.sizes, args.corners)
        result = study(runner, *(latch[name] * 1e-9 for name in LATCH_FIGURES))
    except (BenchError, ValueError) as error:
        print(f"setup and hold: {error}", file=sys.stderr)
        return 1
    finally:
        if runner is not None:
            runner.close()

    write_figures(args.figures, "python3 studies/setup_hold.py", result)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
