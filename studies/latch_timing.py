#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# latch_timing.py  setup and hold of the current cell's latch
# ------------------------------------------------------------------------------
"""Run from the project's root as python3 studies/latch_timing.py [OUT].

It needs build/extracted/dac_cell.spice (signoff extract signoff/dac10.toml
dac_cell) and build/dac10/sizes.json.  VB and VCAS are held at the sizer's
values for the corner, as in the array bench.  Every edge time is the
source's 50 % point, and the figures go to studies/latch_timing.txt.
"""

import argparse
import itertools
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dacgen.measure.array import crossing, read_vb                      # noqa: E402
from dacgen.measure.cell import (BenchError, falling_crossing, fill, find_roles, read_cell,  # noqa: E402
                                 scaled_wiring, wiring_scale)
from dacgen.measure.rows import header, read_corner, read_text, read_vcas   # noqa: E402
from dacgen.measure.spice import read_table, simulate                   # noqa: E402
from dacgen.measure.timing import (TimingError, moved, pushed_out, rounds, search, worst,  # noqa: E402
                                   write_figures)

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

PERIOD = 10e-9
EDGE = 100e-12
RISE = 2.5e-9 + EDGE / 2              # 50 % of the first rising CLK edge
PRIMING = (3.5e-9, 13.5e-9)           # D toggles that set the driver's inner nodes
SETUP_EDGE = RISE + 2.5 * PERIOD      # falling CLK edge of the setup case, 27.55 ns
HOLD_EDGE = RISE + 2 * PERIOD         # rising CLK edge of the hold case, 22.55 ns
STOP = 32.4e-9                        # before the next rising edge

# D edges are placed on a 1 ps grid.  An edge halfway between two 5 ps steps
# stopped ngspice with a timestep too small.
GRID = 1e-12

# D against its CLK edge, good end first
SETUP_SPAN = (-4e-9, 1e-9)
HOLD_SPAN = (1e-9, -1e-9)
RESOLUTION = 5e-12
WORKERS = 3

SETUP_CORNER = "ss_cold"
HOLD_CORNER = "ff_cold"
DIRECTIONS = {"rising": 0, "falling": 1}

DECK = """\
* latch.sp  D edge against the CLK edges of one extracted current cell
.include "@HEADER@"
.include "cell_wiring.spice"

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvcas vcas 0 @VCAS@
vvb vb 0 @VB@

vclk clk 0 dc 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
vd d 0 dc @D0@ pwl(@PWL@)

vip pl ioutp 0
vin nl ioutn 0
rp avdd pl 500
cp avdd pl 1p
rn avdd nl 500
cn avdd nl 1p
xtr ioutp ioutn d clk vb vcas dvdd 0 dac_cell

.control
* The thread count is set again here, because ngspice ran the transient on
* two threads with -D num_threads=1 alone.
set num_threads=1
* Steps of at most 1 ps moved the delay by less than 0.2 ps.
tran 2p @STOP@ 0 5p
let cross = v(xtr.@GP@) - v(xtr.@GN@)
set wr_singlescale
set wr_vecnames
wrdata latch_waves.txt v(clk) v(d) cross
.endc
.end
"""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(vdd, first, moment):
    """D from level first, toggled at both priming times and with its last edge's 50 % point at moment."""
    levels = [first * vdd, (1 - first) * vdd]
    starts = list(PRIMING) + [round((moment - EDGE / 2) / GRID) * GRID]
    if not starts[-1] > PRIMING[-1] + EDGE:
        raise TimingError(f"the D edge at {moment * 1e9:.4g} ns comes before the priming edges end")
    points = [(0.0, levels[0])]
    for k, start in enumerate(starts):
        points += [(start, levels[k % 2]), (start + EDGE, levels[(k + 1) % 2])]
    return " ".join(f"{t:.6g} {v:g}" for t, v in points)


class Cell:
    """The extracted cell at one corner, ready for runs in folders of its own."""

    def __init__(self, netlist, corner_name, out, sizes, corners):
        self.corner = read_corner(corners, corner_name)
        vdd = self.corner.vdd
        self.vcas = read_vcas(sizes, corner_name, vdd)
        self.vb = read_vb(sizes, corner_name, vdd)
        text = read_text(netlist)
        roles = find_roles(*read_cell(text))
        self.gp, self.gn = roles.gp, roles.gn
        self.wiring = scaled_wiring(text, wiring_scale(self.corner.cap, os.environ.get("PDK_ROOT", "")))
        self.out = Path(out) / corner_name
        self.out.mkdir(parents=True, exist_ok=True)
        self.header = self.out / "latch_header.spice"
        self.header.write_text(header(self.corner))
        self.seconds = []

    def run(self, name, first, moment):
        """time, CLK, D and GP - GN of one run."""
        folder = self.out / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cell_wiring.spice").write_text(self.wiring)
        deck = folder / "latch.sp"
        deck.write_text(fill(DECK, {
            "HEADER": self.header.resolve(), "VCAS": f"{self.vcas:g}", "VB": f"{self.vb:g}",
            "D0": f"{first * self.corner.vdd:g}", "PWL": pwl(self.corner.vdd, first, moment),
            "STOP": f"{STOP:g}", "GP": self.gp.lower(), "GN": self.gn.lower()}))
        waves = folder / "latch_waves.txt"
        waves.unlink(missing_ok=True)
        started = clock.monotonic()
        simulate(folder, deck, "latch.log")
        self.seconds.append(clock.monotonic() - started)
        data = read_table(waves, ["time", "v(clk)", "v(d)", "cross"])
        return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def clock_to_cross(cell, name, first, offset):
    """CLK falling through VDD/2 to the GP/GN crossing, or None when the gates do not cross before STOP."""
    time, clk, _, cross = cell.run(name, first, SETUP_EDGE + offset)
    start = falling_crossing(time, clk, cell.corner.vdd / 2, SETUP_EDGE - PERIOD / 8)
    try:
        return crossing(time, cross, 0.0, start, STOP, rising=(first == 0)) - start
    except BenchError:
        return None


def setup(cell, direction, first, count):
    """(setup, reference delay, trials): the latest passing D edge before the falling CLK edge."""
    reference = clock_to_cross(cell, f"setup_{direction}_reference", first, SETUP_SPAN[0])
    if reference is None:
        raise TimingError(f"the gates do not cross with D early ({direction})")
    trials = itertools.count()

    def judge(offsets):
        found = []
        for offset in offsets:
            delay = clock_to_cross(cell, f"setup_{direction}_{next(trials)}", first, offset)
            found.append(delay is not None and not pushed_out(delay, reference))
        return found

    good, _, runs = search(judge, *SETUP_SPAN, count)
    return -good, reference, runs + 1


def hold(cell, direction, first, count):
    """(hold, trials): the earliest D edge after the rising CLK edge that leaves the gates still."""
    trials = itertools.count()

    def judge(offsets):
        found = []
        for offset in offsets:
            moment = HOLD_EDGE + offset
            time, _, _, cross = cell.run(f"hold_{direction}_{next(trials)}", first, moment)
            start = min(moment, HOLD_EDGE) - EDGE
            found.append(not moved(time, cross, start, HOLD_EDGE + PERIOD / 2, cell.corner.vdd))
        return found

    good, _, runs = search(judge, *HOLD_SPAN, count)
    return good, runs


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/latch_timing.py",
                                     description="Setup and hold of the extracted current cell's latch")
    parser.add_argument("out", nargs="?", default=str(ROOT / "build" / "study" / "latch"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "dac_cell.spice"))
    parser.add_argument("--sizes", default=str(ROOT / "build" / "dac10" / "sizes.json"))
    parser.add_argument("--corners", default=str(ROOT / "signoff" / "dac10.limits.toml"))
    parser.add_argument("--figures", default=str(ROOT / "studies" / "latch_timing.txt"))
    args = parser.parse_args(argv)

    try:
        slow = Cell(args.netlist, SETUP_CORNER, args.out, args.sizes, args.corners)
        fast = Cell(args.netlist, HOLD_CORNER, args.out, args.sizes, args.corners)
        setup_count = rounds(abs(SETUP_SPAN[1] - SETUP_SPAN[0]), RESOLUTION)
        hold_count = rounds(abs(HOLD_SPAN[1] - HOLD_SPAN[0]), RESOLUTION)
        with ThreadPoolExecutor(WORKERS) as pool:
            setups = {d: pool.submit(setup, slow, d, first, setup_count) for d, first in DIRECTIONS.items()}
            holds = {d: pool.submit(hold, fast, d, first, hold_count) for d, first in DIRECTIONS.items()}
            setups = {d: job.result() for d, job in setups.items()}
            holds = {d: job.result() for d, job in holds.items()}
    except (BenchError, ValueError) as error:
        print(f"latch timing: {error}", file=sys.stderr)
        return 1

    # worse direction of each
    setup_direction, setup_value = worst({d: found[0] for d, found in setups.items()})
    hold_direction, hold_value = worst({d: found[0] for d, found in holds.items()})
    figures = {f"setup_{SETUP_CORNER}_ns": setup_value * 1e9}
    figures.update({f"setup_{d}_{SETUP_CORNER}_ns": found[0] * 1e9 for d, found in setups.items()})
    figures.update({f"clk_to_cross_{d}_{SETUP_CORNER}_ns": found[1] * 1e9 for d, found in setups.items()})
    figures[f"hold_{HOLD_CORNER}_ns"] = hold_value * 1e9
    figures.update({f"hold_{d}_{HOLD_CORNER}_ns": found[0] * 1e9 for d, found in holds.items()})
    figures["setup_resolution_ps"] = abs(SETUP_SPAN[1] - SETUP_SPAN[0]) / 2 ** setup_count * 1e12
    figures["hold_resolution_ps"] = abs(HOLD_SPAN[1] - HOLD_SPAN[0]) / 2 ** hold_count * 1e12
    seconds = slow.seconds + fast.seconds
    figures["runs"] = len(seconds)
    figures["run_seconds_max"] = max(seconds)
    write_figures(args.figures, "python3 studies/latch_timing.py", figures)

    print(f"setup at {SETUP_CORNER}: {setup_value * 1e9:.4f} ns, D {setup_direction} "
          f"({', '.join(f'{d} {found[0] * 1e9:.4f} ns in {found[2]} runs' for d, found in setups.items())})")
    print(f"hold at {HOLD_CORNER}: {hold_value * 1e9:.4f} ns, D {hold_direction} "
          f"({', '.join(f'{d} {found[0] * 1e9:.4f} ns in {found[1]} runs' for d, found in holds.items())})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
