# ------------------------------------------------------------------------------
# decoder_drive.py  clock path against the D-line driver's strength
# ------------------------------------------------------------------------------
"""Run as python3 studies/decoder_drive.py ARRAY CORNER OUT [FACTOR[:FEEDBACK] ...].

Writes the array bench's deck (dacgen.measure.array) for the extracted
dac_array, then, for each FACTOR, widens the devices that drive the 68 D
lines (the decoder's output inverters, found as every device between a D
net and a supply) by that factor in the deck's netlist and runs it.  A
FEEDBACK of W/L also sets every device of each latch's feedback gate (the
devices on A that do not reach D) to that size.  Prints the clock path, the
skew and the hold margin of every run.  Areas and perimeters of the widened
devices scale with their width.  The layout is not changed, so the
driver's own wiring and the AOI21 that drives it stay as extracted.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dacgen.measure import array
from dacgen.measure.cell import BenchError, read_cell

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "dac10" / "sizes.json"
CORNERS = ROOT / "signoff" / "dac10.limits.toml"
WORKERS = 3


def roles(netlist):
    """(D-line drivers, latch feedback devices) by device name."""
    text = Path(netlist).read_text()
    ports, devices = read_cell(text, array.BLOCK)
    net = array.check_ports(ports)
    matrix, rest = array.split_matrix(devices, net)
    cells = array.find_cells(rest, array.site_nets(matrix, rest, net), net)
    supplies = (net["DVDD"], net["VSS"])
    drivers, feedback = set(), set()
    for cell in cells:
        found = [d for d in rest if d.touches(cell.d)]
        drivers |= {d.name for d in found if d.other(cell.d) in supplies}
        inner = {d.other(cell.d) for d in found if d.other(cell.d) not in supplies}
        if len(inner) != 1:
            raise BenchError(f"{cell.ns}: the latch input reaches {len(inner)} nets, not one node A")
        a = inner.pop()
        feedback |= {d.name for d in rest if d.touches(a) and d.other(a) != cell.d}
    if len(drivers) < len(cells):
        raise BenchError(f"{len(drivers)} driver devices for {len(cells)} D lines")
    return drivers, feedback


def resized(line, factor=None, size=None):
    words = line.split()
    params = " ".join(words[6:])
    width = float(re.search(r"\bw=([\d.]+)", params)[1])
    new_width = width * factor if factor else float(size[0])
    scale = lambda match: f"{match[1]}={float(match[2]) * new_width / width:.5g}"
    params = re.sub(r"\b(ad|as|pd|ps)=([\d.]+)", scale, params)
    params = re.sub(r"\bw=[\d.]+", f"w={new_width:.5g}", params)
    if size:
        params = re.sub(r"\bl=[\d.]+", f"l={size[1]}", params)
    return " ".join(words[:6] + [params])


def case(netlist, corner, out, factor, feedback_size, drivers, feedback):
    folder = Path(out) / (f"x{factor:g}" + (f"_fb{feedback_size[0]}_{feedback_size[1]}" if feedback_size else ""))
    deck, cells, point, _ = array.prepare(netlist, corner, folder, SIZES, CORNERS)
    wiring = folder / "array_wiring.spice"
    lines = []
    for line in wiring.read_text().split("\n"):
        name = line.split()[0].lower() if line.strip() else ""
        if name in drivers and factor != 1:
            line = resized(line, factor=factor)
        elif name in feedback and feedback_size:
            line = resized(line, size=feedback_size)
        lines.append(line)
    wiring.write_text("\n".join(lines))
    caps = array.capacitors(wiring.read_text(), array.BLOCK)
    figures, *_ = array.figures(array.transient(deck, cells), point.vdd, array.wiring(caps, "IOUTP", 1.0),
                                array.wiring(caps, "IOUTN", 1.0))
    return factor, feedback_size, figures


def main(argv):
    if len(argv) < 3:
        print(__doc__.split("\n")[0], file=sys.stderr)
        return 2
    netlist, corner, out = argv[:3]
    cases = []
    for word in argv[3:] or ["1", "2", "3", "4"]:
        factor, _, size = word.partition(":")
        cases.append((float(factor), tuple(size.split("/")) if size else None))
    drivers, feedback = roles(netlist)
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(case, netlist, corner, out, f, s, drivers, feedback) for f, s in cases]
        results = [run.result() for run in runs]
    print(f"{len(drivers)} driver devices, {len(feedback)} feedback devices, corner {corner}")
    print(f"{'factor':>6} {'feedback':>10} {'clk_path_ns':>12} {'skew_ps':>8} {'hold_margin_ns':>15}")
    for factor, size, figures in results:
        label = "/".join(size) if size else "as drawn"
        print(f"{factor:6g} {label:>10} {figures['clk_path_ns']:12.3f} {figures['clk_skew_ps']:8.1f} "
              f"{figures['hold_margin_ns']:15.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
