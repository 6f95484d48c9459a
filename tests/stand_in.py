# ------------------------------------------------------------------------------
# stand_in.py  schematic stand-in of dac10_core for the supply bench
# ------------------------------------------------------------------------------
"""python3 tests/stand_in.py OUT writes the stand-in to OUT from build/dac10.

The core joins dac_array to the bias cells, with VB on the IREF pin and VCAS
made by dac_biasgen.  Every subcircuit comes from its own schematic view in
build/dac10, except dac_biasgen, which the build does not write yet and which
is described here from sizes.json.  It stands in until the real dac10_core
exists and is never a product view.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacgen import cells, netlist, sizes  # noqa: E402

VIEWS = ROOT / "build" / "dac10"
PORTS = ["D9", "D8", "D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0", "CLK", "IOUTP", "IOUTN", "IREF",
         "AVDD", "DVDD", "VSS"]

# instance: (master, {master port: core net}), every port named
INSTANCES = {
    "Xarray": ("dac_array", {**{f"D{bit}": f"D{bit}" for bit in range(10)}, "CLK": "CLK", "IOUTP": "IOUTP",
                             "IOUTN": "IOUTN", "VCAS": "VCAS", "DVDD": "DVDD", "VSS": "VSS", "VB": "IREF"}),
    "Xbias":  ("dac_biasgen", {"VB": "IREF", "VCAS": "VCAS", "NSR": "NSR", "PG": "PG", "AVDD": "AVDD",
                               "DVDD": "DVDD", "VSS": "VSS"}),
    "Xref":   ("dac_site", {"NS": "NSR", "VB": "IREF", "VSS": "VSS"}),
    "Xcopy":  ("dac_copy", {"NS": "PG", "VB": "IREF", "VSS": "VSS"}),
}


def ports_of(text, name):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)$", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match[1].split()


def masters_of(text):
    """Masters of the X lines that name a subcircuit rather than a kit device."""
    found = []
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if words and words[0][0] in "xX":
            master = [word for word in words if "=" not in word][-1]
            if not master.startswith(netlist.KIT_PREFIX) and master not in found:
                found.append(master)
    return found


def subcircuits(views=VIEWS, sizes_path=None):
    """{name: text} of every subcircuit under the core."""
    table = sizes.load(sizes_path or views / "sizes.json")
    texts = {"dac_biasgen": netlist.subckt(cells.dac_biasgen(table), "tests/stand_in.py")}
    waiting = [master for master, _ in INSTANCES.values()]
    while waiting:
        name = waiting.pop()
        if name in texts:
            continue
        texts[name] = (views / f"{name}.spice").read_text()
        waiting += masters_of(texts[name])
    return texts


def core(texts):
    lines = [f".subckt dac10_core {' '.join(PORTS)}"]
    for instance, (master, nets) in INSTANCES.items():
        order = ports_of(texts[master], master)
        if sorted(order) != sorted(nets):
            raise ValueError(f"{master} has ports {' '.join(order)}, not {' '.join(nets)}")
        lines.append(f"{instance} {' '.join(nets[port] for port in order)} {master}")
    lines.append(".ends dac10_core")
    return "\n".join(lines) + "\n"


def write(path, views=VIEWS, sizes_path=None):
    texts = subcircuits(views, sizes_path)
    body = "".join(texts[name] for name in sorted(texts))
    Path(path).write_text(f"* dac10_core stand-in, schematic views of {views}\n{body}{core(texts)}")
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/stand_in.py OUT")
    write(sys.argv[1])
