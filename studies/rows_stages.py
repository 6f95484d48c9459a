# ------------------------------------------------------------------------------
# rows_stages.py  clock path of the switch rows split by stage
# ------------------------------------------------------------------------------
"""Run as python3 studies/rows_stages.py ROWS MATRIX CORNER OUT [SIZES].

Runs the rows bench (dacgen.measure.rows) on the extracted dac_switchrows
and dac_matrix,
then its deck again with the root output CLKT and the eight column clocks
CLK_C0 to CLK_C7 written out, and prints each stage's delay at the two
measured falling CLK edges: the CLK pin to CLKT rising (root inverter and
H-tree), CLKT to each column clock falling (column inverter, spine and
rails), and the column clock to the latest gate crossing (latch and driver).
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from dacgen.measure import rows
from dacgen.measure.cell import falling_crossing

COLUMNS = 8
ROOT = Path(__file__).resolve().parents[1]


def rising_crossing(time, wave, level, after):
    return falling_crossing(time, -wave, -level, after)


def main(netlist, matrix, corner, out, sizes=ROOT / "build" / "dac10" / "sizes.json"):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    joined = out / "rows_and_matrix.spice"
    joined.write_text(Path(netlist).read_text() + "\n" + Path(matrix).read_text())
    result, site, direction = rows.run(joined, corner, out, sizes, ROOT / "signoff" / "dac10.limits.toml")
    deck = (out / "rows.sp").read_text()
    probes = " ".join(["v(clk)", "v(xrows.clkt)"] + [f"v(xrows.clk_c{c})" for c in range(COLUMNS)])
    deck = deck.replace(".endc", f"wrdata stages.txt {probes}\n.endc")
    (out / "stages.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "-D", "ngbehavior=hsa", "-D", "num_threads=1", "stages.sp"],
                          cwd=out, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"rows_stages: ngspice failed: {done.stderr[-400:]}")
    data = np.loadtxt(out / "stages.txt", skiprows=1, ndmin=2)
    time, clk, tree, columns = data[:, 0], data[:, 1], data[:, 2], data[:, 3:]
    vdd = rows.read_corner(ROOT / "signoff" / "dac10.limits.toml", corner).vdd
    print(f"corner {corner}: clk_path_ns {result['clk_path_ns']:.4f}, latest cell NS_{site}, {direction}")
    for edge, name in zip(rows.FALLING_EDGES, rows.DIRECTIONS):
        start = falling_crossing(time, clk, vdd / 2, edge - rows.PERIOD / 8)
        root = rising_crossing(time, tree, vdd / 2, start)
        ends = [falling_crossing(time, columns[:, c], vdd / 2, root) for c in range(COLUMNS)]
        print(f"{name}: root and H-tree {1e9 * (root - start):.4f} ns, column inverter and spine "
              f"{1e9 * (min(ends) - root):.4f} to {1e9 * (max(ends) - root):.4f} ns, "
              f"tree insertion {1e9 * (max(ends) - start):.4f} ns")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6):
        sys.exit("usage: python3 studies/rows_stages.py ROWS MATRIX CORNER OUT [SIZES]")
    sys.exit(main(*sys.argv[1:]))
