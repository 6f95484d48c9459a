# ------------------------------------------------------------------------------
# bias.py  VCAS of the bias against the balanced-margin rule
# ------------------------------------------------------------------------------
"""Run as the command of the bias bench: python3 -m dacgen.measure.bias.

The extracted dac_biasgen, with the reference site and the copy pair, biases
one MSB chain and one chain of each low-order cell as the sizer draws them.
An operating point gives VCAS and every margin.  The rule then moves the
chains' own cascode gate through a source in series with VCAS until the MSB
unit and cascode keep equal margin, which leaves the bias untouched, so
both figures come from one netlist and one draw.

Each corner runs the copy current at -2 %, 0 and +2 %, and the typical
corner adds SAMPLES mismatch draws, each on a seed of its own.  The worst
of every run is the corner's figure.
"""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import headroom, mismatch, sizes
from ..sizing import Device, chain_lines, margin_name, probe
from ..spec import KITS
from .cell import BenchError, environment, read_printed

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "dac10"
LSB = 1.0e-3 / 1023
IREF = 16 * LSB
COPY = 2 * LSB
COPY_STEPS = (-0.02, 0.0, 0.02)
SAMPLES = 40
SEED = 5101                        # clear of the extractor's and the sigma run's seeds
TYPICAL = "tt"
WINDOW_MV = 40.0
LEAST_MARGIN_MV = 50.0
RULE_PASSES = 8
COMPLIANCE_V = 0.02
LOW_ORDER = {"unary": 4, "binary2": 2, "binary1": 1}
LVT = "nfet_01v8_lvt"


@dataclass(frozen=True)
class Run:
    name: str
    vcas_v: float
    rule_v: float
    margin_mv: float
    margin_at: str

    @property
    def error_mv(self):
        return 1e3 * (self.vcas_v - self.rule_v)


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def within(error_mv, window_mv=WINDOW_MV):
    return abs(error_mv) <= window_mv


def worst(runs):
    """(run with the largest VCAS error, run with the least margin) of a list of runs."""
    if not runs:
        raise BenchError("no bias run to judge")
    return max(runs, key=lambda run: abs(run.error_mv)), min(runs, key=lambda run: run.margin_mv)


def worst_corner(figures, corners):
    """The corner with the largest VCAS error and the one with the least margin.

    figures maps a corner to {"vcas_error_mv": ..., "margin_mv": ...}; a
    corner that is missing or lacks a figure fails.
    """
    missing = [name for name in corners if name not in figures]
    if missing:
        raise BenchError(f"the bias has no figures for {', '.join(missing)}")
    for name in corners:
        for key in ("vcas_error_mv", "margin_mv"):
            if key not in figures[name]:
                raise BenchError(f"{name} has no {key}")
    error = max(corners, key=lambda name: abs(figures[name]["vcas_error_mv"]))
    margin = min(corners, key=lambda name: figures[name]["margin_mv"])
    return error, margin


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def device(entry):
    if "stack" in entry:
        return Device(entry["stack"][0]["w_um"], entry["stack"][0]["l_um"], entry["fingers"], "",
                      len(entry["stack"]))
    return Device(entry["w_um"], entry["l_um"], entry["fingers"], "")


def plan(table):
    """The chains to bias: the MSB cell and each low-order cell, as in the sizer."""
    unit = device(table["unit"])
    chains = {"msb": (16, unit, device(table["cascode"]), device(table["switch"]))}
    for name, units in LOW_ORDER.items():
        chains[name] = (units, unit, device(table[f"{name}_cascode"]), device(table[f"{name}_switch"]))
    return chains


def read_table(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not JSON: {error}") from None
    try:
        sizes.parse(data, str(path))
        return plan(data)
    except (KeyError, sizes.SizeError) as error:
        raise BenchError(f"{path}: {error}") from None


def mismatch_header(header, seed):
    """The typical header with the kit's mismatch switched on and a seed of its own.

    The sign-off header sets the switch MC_MM_SWITCH of the kit's continuous
    models; a header written by hand names the library section instead.
    """
    text, count = re.subn(r"(?mi)^(\.param\s+mc_mm_switch\s*=\s*)0\s*$", r"\g<1>1", header)
    if count == 0:
        text, count = re.subn(r"(?m)^(\.lib\s+\S+\s+)tt\s*$", rf"\g<1>{mismatch.MISMATCH_SECTION}", header)
    if count != 1:
        raise BenchError("the header names no typical library section to draw mismatch from")
    return f".option seed={seed}\n{text}"


def deck(header, netlists, chains, vdd, copy_step=0.0):
    """One deck: the bias, the chains on its VB and VCAS, the operating point and the rule."""
    model = KITS["sky130A"].prefix + LVT
    lines = [f"* bias bench: copy current {100 * copy_step:+.0f} %", header.rstrip()]
    lines += [f'.include "{path}"' for path in netlists]
    lines += [f"vavdd avdd 0 {vdd:g}",
              f"vdvdd dvdd 0 {vdd:g}",
              f"vout out 0 {vdd - 0.5:g}",
              "* IREF with a compliance limit at AVDD",
              f"bref avdd vb i = {IREF:.6e} * tanh(max(v(avdd) - v(vb), 0) / {COMPLIANCE_V:g})",
              f"icopy pg 0 {copy_step * COPY:.6e}",
              "xbias vb vcas nsr pg avdd dvdd 0 dac_biasgen",
              "xref nsr vb 0 dac_site",
              "xcopy pg vb 0 dac_copy",
              "vlink vcg vcas 0"]
    devices = {}
    for name, (count, unit, cascode, switch) in chains.items():
        text, members = chain_lines(name, count, unit, cascode, switch, model)
        lines += [line.replace(" vcas ", " vcg ") for line in text]
        devices[name] = members

    msb = devices["msb"]
    source = headroom.unit_margin([probe(d) for d in msb["source"][0]])
    cascode = headroom.margin(probe(msb["cascode"][0][0]))
    lines += [".control", "set num_threads=1", "op", "print v(vcas) v(vb)"]
    for name, members in devices.items():
        for role, stacks in members.items():
            for stack in stacks:
                lines += [f"let {margin_name(stack)} = {headroom.unit_margin([probe(d) for d in stack])}",
                          f"print {margin_name(stack)}"]
    lines += [f"repeat {RULE_PASSES}",
              "  op",
              f"  let ns_target = v(msb_ns) + (({cascode}) - ({source})) / 2",
              "  let link_next = v(vcg) + ns_target - v(msb_ns) - v(vcas)",
              "  alter vlink dc = link_next",
              "end",
              "op",
              "let rule_vcas = v(vcg)",
              "print rule_vcas",
              "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n", devices


def read_run(name, log, devices):
    values = read_printed(log)
    for key in ("v(vcas)", "rule_vcas"):
        if key not in values:
            raise BenchError(f"{name}: ngspice printed no {key}")
    margins = {}
    for chain, members in devices.items():
        for role, stacks in members.items():
            for stack in stacks:
                key = margin_name(stack).lower()
                if key not in values:
                    raise BenchError(f"{name}: ngspice printed no {key}")
                margins[f"{chain} {role}"] = 1e3 * values[key]
    where = min(margins, key=margins.get)
    return Run(name, values["v(vcas)"], values["rule_vcas"], margins[where], where)


def simulate(folder, decks, jobs=1):
    try:
        return mismatch.run_decks(folder, decks, jobs)
    except mismatch.MismatchError as error:
        raise BenchError(str(error)) from None


def run(folder, netlist, header, vdd, corner, sizes_path, build=BUILD, samples=SAMPLES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chains = read_table(sizes_path)
    netlists = [Path(netlist).resolve()] + [(Path(build) / f"{cell}.spice").resolve()
                                            for cell in ("dac_site", "dac_copy")]
    for path in netlists:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if "dac_biasgen" not in Path(netlist).read_text().lower():
        raise BenchError(f"{netlist} holds no dac_biasgen")

    decks, names, devices = [], [], None
    for step in COPY_STEPS:
        text, devices = deck(header, netlists, chains, vdd, step)
        names.append(f"bias_copy{100 * step:+.0f}")
        decks.append((names[-1], text))
    if corner == TYPICAL:
        for k in range(samples):
            text, _ = deck(mismatch_header(header, SEED + k), netlists, chains, vdd)
            names.append(f"bias_sample{k}")
            decks.append((names[-1], text))
    logs = simulate(folder, decks)
    runs = [read_run(name, log, devices) for name, log in zip(names, logs)]
    return runs


def figures(runs):
    nominal = next(run for run in runs if run.name == "bias_copy+0")
    error, margin = worst(runs)
    return {"vcas_v": nominal.vcas_v,
            "vcas_rule_v": nominal.rule_v,
            "vcas_error_mv": nominal.error_mv,
            "vcas_worst_error_mv": abs(error.error_mv),
            "margin_mv": margin.margin_mv,
            "runs": len(runs)}, (error, margin)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m dacgen.measure.bias")
    parser.add_argument("--sizes", default=str(BUILD / "sizes.json"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()
    try:
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        runs = run(environment("SIGNOFF_DIR"), environment("SIGNOFF_NETLIST"), header,
                   float(environment("SIGNOFF_VDD")), environment("SIGNOFF_CORNER"), args.sizes,
                   samples=args.samples)
        result, (error, margin) = figures(runs)
    except (BenchError, ValueError, OSError) as error:
        print(f"bias bench: {error}", file=sys.stderr)
        return 1
    print(f"largest VCAS error in {error.name}, least margin in {margin.name} on {margin.margin_at}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
