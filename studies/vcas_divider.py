# ------------------------------------------------------------------------------
# vcas_divider.py  VCAS divider and offset diode against the rule
# ------------------------------------------------------------------------------
"""Run as python3 studies/vcas_divider.py from the project root, after make.

VCAS is the midpoint of two equal pfet_01v8_lvt diodes from DVDD to an
offset node, each in its own well, so VCAS = (DVDD + V_off) / 2.  V_off is an
nfet_01v8_lvt diode fed by a copy of IREF, here an ideal 2 LSB.  Each
candidate pair of divider and diode sizes is run beside the sizer's
headroom deck at the five corners and the six crossings, and the table
gives its largest distance from the rule's VCAS.  The chosen sizes are
those of bias_divider and bias_diode in dacgen/sizing.py.  Writes
studies/vcas_divider.txt.
"""

import itertools
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacgen import mismatch                                              # noqa: E402
from dacgen.measure.bias import plan                                     # noqa: E402
from dacgen.measure.cell import read_printed                             # noqa: E402
from dacgen.sizing import headroom_deck                                  # noqa: E402

LSB = 1.0e-3 / 1023
COPY_LSB = 2
DIVIDERS = ((1.0, 0.5), (2.0, 1.0), (1.0, 0.35))
DIODES = ((3.0, 1.0), (4.0, 0.8), (4.0, 1.0), (5.0, 1.0), (8.0, 1.0))
FOLDER = ROOT / "build" / "studies" / "vcas_divider"
OUT = ROOT / "studies" / "vcas_divider.txt"


def candidate_lines(k, divider, diode):
    (pw, pl), (nw, nl) = divider, diode
    return [f"vm{k} dvdd dm{k} 0",
            f"xph{k} c{k} c{k} dm{k} dvdd sky130_fd_pr__pfet_01v8_lvt w={pw} l={pl}",
            f"xpl{k} b{k} b{k} c{k} c{k} sky130_fd_pr__pfet_01v8_lvt w={pw} l={pl}",
            f"ib{k} dvdd b{k} {COPY_LSB * LSB:.6e}",
            f"xnb{k} b{k} b{k} 0 0 sky130_fd_pr__nfet_01v8_lvt w={nw} l={nl}"]


def main():
    table = json.loads((ROOT / "build" / "dac10" / "sizes.json").read_text())
    chains = plan(table)
    corners = mismatch.read_corners(ROOT / "signoff" / "dac10.limits.toml")
    corners += mismatch.read_corners(ROOT / "signoff" / "crossings.toml")
    candidates = list(itertools.product(DIVIDERS, DIODES))
    decks = []
    for corner in corners:
        text, _ = headroom_deck(corner, chains, LSB, mismatch.library("sky130A"))
        extra = [line for k, (p, n) in enumerate(candidates) for line in candidate_lines(k, p, n)]
        prints = [f"print v(c{k}) i(vm{k})" for k in range(len(candidates))]
        text = text.replace(".control", "\n".join(extra) + "\n.control")
        text = text.replace("quit 0", "\n".join(prints) + "\nquit 0")
        decks.append((f"divider_{corner.name}", text))
    FOLDER.mkdir(parents=True, exist_ok=True)
    logs = mismatch.run_decks(FOLDER, decks, 2)

    rows = []
    for k, (divider, diode) in enumerate(candidates):
        errors, currents = [], []
        for log in logs:
            values = read_printed(log)
            errors.append(1e3 * (values[f"v(c{k})"] - values["v(vcas)"]))
            currents.append(abs(values[f"i(vm{k})"]))
        rows.append((max(abs(e) for e in errors), divider, diode, errors, min(currents), max(currents)))
    rows.sort(key=lambda row: row[0])

    names = " ".join(f"{corner.name:>8.8}" for corner in corners)
    lines = ["VCAS of the divider less the rule's, mV, copy 2 LSB ideal (studies/vcas_divider.py)",
             f"{'worst':>6} {'divider W/L':>12} {'diode W/L':>10} {names} {'I_div nA':>16}"]
    for worst, divider, diode, errors, low, high in rows:
        cells = " ".join(f"{e:8.1f}" for e in errors)
        lines.append(f"{worst:6.1f} {divider[0]:>5g}/{divider[1]:<6g} {diode[0]:>4g}/{diode[1]:<5g} {cells} "
                     f"{1e9 * low:7.3g}-{1e9 * high:<8.4g}")
    OUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:6]))


if __name__ == "__main__":
    main()
