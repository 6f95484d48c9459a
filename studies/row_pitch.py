#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# row_pitch.py  DRC window of the matrix row rise
# ------------------------------------------------------------------------------
"""Run from the project's root as

    python3 studies/row_pitch.py [--sizes FILE] [--start UM] [--stop UM] [--step UM] [--jobs N]

The test layouts, the deck's logs and its reports are kept in
build/studies/row_pitch.
"""

import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

# project root ahead of any installed copy
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dacgen import build, cells, sizes                          # noqa: E402
from dacgen.place import matrix                                # noqa: E402
from dacgen.layout import site                                  # noqa: E402
from dacgen.layout.canvas import Box, Canvas, new_layout        # noqa: E402
from dacgen.layout.tech import GRID, MET2, snap                 # noqa: E402

DECK = Path("sky130A/libs.tech/klayout/drc/sky130A_mr.drc")
SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1", "thr": "1"}
DECLARED = {"poly.1a", "m5.1", "m1_OFFGRID"}     # one rule of each group switched on
FINISHED = "\nrelease 20"                        # the deck's last log line
TOP = "row_pitch"
SITES_PER_ROW = 2
MINUTES = 10
ARRANGEMENTS = ("site on site", "dummy row below", "dummy row above")


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def sweep(start, stop, step):
    """Rises from start to stop in steps, counted, each on the 5 nm grid."""
    if step <= 0 or stop < start:
        raise StudyError(f"no sweep from {start} to {stop} um in steps of {step} um")
    count = round((stop - start) / step) + 1
    rises = [round(start + k * step, 3) for k in range(count)]
    for rise in rises:
        if abs(rise / GRID - round(rise / GRID)) > 1e-6:
            raise StudyError(f"rise {rise} um is off the {GRID} um grid")
    return rises


# ------------------------------------------------------------------------------
# Test layouts
# ------------------------------------------------------------------------------

def write_layout(table, arrangement, rise, path):
    """Write the GDS of one arrangement at one rise, with the matrix's masters and tap straps."""
    layout = new_layout()
    masters = {name: build.WRITERS[name](cells.CELLS[name](table), layout)
               for name in build.MATRIX_MASTERS}
    unit = table["unit"]
    pitch, height = site.geometry(unit)
    _, unit_height = site.geometry(unit, 1)
    top = layout.create_cell(TOP)
    last = SITES_PER_ROW * 8

    def place(name, x, y):
        top.insert(kdb.DCellInstArray(masters[name].cell_index(),
                                      kdb.DTrans(kdb.DVector(snap(x), snap(y)))))

    def site_row(y, low=False):
        place("dac_dummy", -pitch, y)
        for k in range(SITES_PER_ROW):
            name = "dac_lowsite" if low and k == SITES_PER_ROW - 1 else "dac_site"
            place(name, k * 8 * pitch, y)
        place("dac_dummy", last * pitch, y)

    def unit_row(y):
        for k in range(-1, last + 1):
            place("dac_dummy_unit", k * pitch, y)

    # rows, the lower one at y = 0
    if arrangement == "site on site":
        site_row(0, low=True)
        site_row(height + rise)
    elif arrangement == "dummy row below":
        unit_row(0)
        site_row(unit_height + rise)
    elif arrangement == "dummy row above":
        site_row(0)
        unit_row(height + rise)
    else:
        raise StudyError(f"unknown arrangement {arrangement!r}")

    # met2 straps over the tap columns, as the matrix draws them
    bound = top.dbbox()
    canvas = Canvas(layout, top)
    offset = -(site.TAP_GAP + site.TAP_WIDTH / 2)
    for k in range(-1, last + 2):
        x = snap(k * pitch + offset)
        canvas.box(MET2, Box(x - matrix.LINE / 2, bound.bottom, x + matrix.LINE / 2, bound.top))
    layout.write(str(path))


# ------------------------------------------------------------------------------
# KLayout deck
# ------------------------------------------------------------------------------

def find_tools(pdk_root):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise StudyError("klayout is not on PATH")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    deck = Path(pdk_root) / DECK
    if not deck.is_file():
        raise StudyError(f"no DRC deck at {deck}")
    return klayout, deck


def read_report(path, top=TOP):
    """The rules broken in one report; anything unread or undeclared raises."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise StudyError(f"{path}: no report") from None
    except (OSError, ElementTree.ParseError) as error:
        raise StudyError(f"{path}: unreadable report: {error}") from None
    if root.findtext("top-cell") != top:
        raise StudyError(f"{path}: not a report on {top}")
    items = root.find("items")
    if items is None:
        raise StudyError(f"{path}: the report has no items section")
    declared = {entry.findtext("name") for entry in root.iterfind("categories/category")}
    missing = DECLARED - declared
    if missing:
        raise StudyError(f"{path}: the deck did not run {', '.join(sorted(missing))}")
    broken = set()
    for item in items.iterfind("item"):
        rule = (item.findtext("category") or "").strip("'\"")
        if rule not in declared:
            raise StudyError(f"{path}: an item of undeclared rule {rule!r}")
        broken.add(rule)
    return broken


def run_deck(klayout, deck, gds, top=TOP):
    """Run the deck on one GDS; its log and report lie beside it."""
    log, report = gds.with_suffix(".log"), gds.with_suffix(".lyrdb")
    report.unlink(missing_ok=True)
    values = {"input": gds.resolve(), "report": report.resolve(), "top_cell": top, **SWITCHES}
    argv = [klayout, "-b", "-r", str(deck)]
    for key, value in values.items():
        argv += ["-rd", f"{key}={value}"]
    try:
        done = subprocess.run(argv, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{gds.name}: the deck ran past {MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FINISHED not in done.stdout:
        raise StudyError(f"{gds.name}: the deck stopped early (exit {done.returncode}); see {log}")
    return read_report(report, top)


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def windows(results):
    """Runs of clean rises, as (first, last), from {rise: broken rules}."""
    runs, rises = [], sorted(results)
    for index, rise in enumerate(rises):
        if results[rise]:
            continue
        if runs and index > 0 and runs[-1][1] == rises[index - 1]:
            runs[-1] = (runs[-1][0], rise)
        else:
            runs.append((rise, rise))
    return runs


def summary(name, results):
    """Lines that give the clean window and the rules broken either side of it."""
    rises = sorted(results)
    runs = windows(results)
    if not runs:
        rules = sorted(set().union(*results.values()))
        return [f"{name}: no clean rise from {rises[0]:.2f} to {rises[-1]:.2f} um; broken: {', '.join(rules)}"], False
    lines = []
    for low, high in runs:
        line = f"{name}: clean from {low:.2f} to {high:.2f} um"
        if low == rises[0] or high == rises[-1]:
            line += " (the window reaches the end of the sweep and was not checked beyond it)"
        lines.append(line)
    below = sorted(set().union(*(results[r] for r in rises if r < runs[0][0])))
    above = sorted(set().union(*(results[r] for r in rises if r > runs[-1][1])))
    lines.append(f"{name}: below the window {', '.join(below) or 'none'}; "
                 f"above it {', '.join(above) or 'none'}")
    return lines, True


def merged(first, second):
    return {rise: first[rise] | second[rise] for rise in first}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="row_pitch")
    parser.add_argument("--sizes", default="build/dac10/sizes.json")
    parser.add_argument("--start", type=float, default=0.60)
    parser.add_argument("--stop", type=float, default=1.00)
    parser.add_argument("--step", type=float, default=0.01)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/studies/row_pitch")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise StudyError("--jobs must be 1 or more")
        klayout, deck = find_tools(os.environ.get("PDK_ROOT"))
        table = sizes.load(args.sizes)
        rises = sweep(args.start, args.stop, args.step)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)

        # layouts, then the deck on each
        jobs = []
        for arrangement in ARRANGEMENTS:
            for rise in rises:
                gds = out / f"{arrangement.replace(' ', '_')}_{rise:.3f}.gds"
                write_layout(table, arrangement, rise, gds)
                jobs.append((arrangement, rise, gds))
        pool = ThreadPoolExecutor(max_workers=args.jobs)
        try:
            found = list(pool.map(lambda job: run_deck(klayout, deck, job[2]), jobs))
        finally:
            pool.shutdown(cancel_futures=True)
    except (StudyError, sizes.SizeError) as error:
        print(f"row_pitch: {error}", file=sys.stderr)
        return 1

    results = {arrangement: {} for arrangement in ARRANGEMENTS}
    for (arrangement, rise, _), broken in zip(jobs, found):
        results[arrangement][rise] = broken

    # table of every rise
    unit = table["unit"]
    _, height = site.geometry(unit)
    _, unit_height = site.geometry(unit, 1)
    print(f"unit {unit.w:g}/{unit.l:g} um x {unit.series}, site diffusion {height:.2f} um, "
          f"dummy unit diffusion {unit_height:.2f} um")
    rows = {rise: [", ".join(sorted(results[name][rise])) or "clean" for name in ARRANGEMENTS]
            for rise in rises}
    width = max(len(text) for text in [*ARRANGEMENTS, *(t for row in rows.values() for t in row)])
    print(f"{'rise (um)':>9}  " + "  ".join(f"{name:<{width}}" for name in ARRANGEMENTS).rstrip())
    for rise, texts in rows.items():
        print(f"{rise:9.2f}  " + "  ".join(f"{text:<{width}}" for text in texts).rstrip())
    print()

    ok = True
    groups = (("site on site", results["site on site"]),
              ("site on dummy", merged(results["dummy row below"], results["dummy row above"])))
    for name, group in groups:
        lines, clean = summary(name, group)
        print("\n".join(lines))
        ok = ok and clean
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
