# ------------------------------------------------------------------------------
# ns_lines.py  length of every NS line of dac_array
# ------------------------------------------------------------------------------
"""Run as python3 studies/ns_lines.py [SIZES].

Builds the dac_array placement from the sizes and prints, for every NS
line, its length from the site's NS row in the matrix to the cell's NS
strip in the switch rows, then the longest MSB line, the longest
low-order line and the shortest line.
"""

import sys
from pathlib import Path

from dacgen import build, sizes
from dacgen.layout.canvas import new_layout
from dacgen.place.switchrows import LOW_MASTERS

ROOT = Path(__file__).resolve().parents[1]


def lengths(block):
    parts = {p.name: p for p in block.instances}
    matrix, rows = parts["XMATRIX"].master, parts["XROWS"]
    found = {}
    for pin in matrix.pins:
        if pin.name.startswith("NS_"):
            top = max(w.box.y2 for w in matrix.wires if w.net == pin.name)
            low = min(w.box.y1 for w in rows.master.wires if w.net == pin.name) + rows.origin[1]
            found[pin.name[3:]] = round(top - low, 2)
    return found


def main(path):
    block, _ = build.array_placement(sizes.load(path), new_layout())
    found = lengths(block)
    for site, length in sorted(found.items(), key=lambda item: item[1]):
        print(f"NS_{site} {length:.2f} um")
    msb = {site: length for site, length in found.items() if site not in LOW_MASTERS}
    low = {site: length for site, length in found.items() if site in LOW_MASTERS}
    for label, group, pick in (("longest MSB", msb, max), ("longest low-order", low, max),
                               ("shortest", found, min)):
        site = pick(group, key=group.get)
        print(f"{label}: NS_{site} {group[site]:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "dac10" / "sizes.json"))
