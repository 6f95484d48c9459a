# ------------------------------------------------------------------------------
# rows.py  clock path and output capacitance of the switch rows
# ------------------------------------------------------------------------------
"""Runs under signoff as a command bench on dac_switchrows and dac_matrix,
or by hand as python3 -m dacgen.measure.rows --netlist ROWS --matrix MATRIX
--corner NAME --out DIR.

It reads the flat extracted dac_switchrows, finds the 68 switch cells by
their nets, fills benches/rows.sp, runs ngspice and prints every figure as
"name = value".  Any fault stops it with a message and a non-zero exit, and
no figure is printed.

The matrix is not simulated.  Every site is replaced by an ideal sink of its
cell's current (16 LSB for an MSB site, 4 for U0 to U2, 2 for B1 and 1 for
B0) and a capacitor of the extracted wiring on its NS net in dac_matrix
(every capacitor with a terminal on the net, scaled like the rest of the
wiring).  The units' drain junctions are not in that figure.  VCAS is the
sizer's value for the corner,
headroom.corners.<corner>.vcas_v of sizes.json.  The sizer sets it by the
balanced-margin rule of dacgen/headroom.py, which is the rule that the cell
bench applies on its own deck (1.071 V there at tt against the sizer's
1.0707 V).  Extracted capacitors are scaled by the kit's field-oxide factor
of the corner's cap setting, with the cell bench's own code.

C_out of IOUTP is taken with every D high, so that every IOUTP switch is on,
and C_out of IOUTN with every D low, in both cases with CLK low and both
outputs held at AVDD - 0.5 V.  Its wiring part is the scaled extracted
capacitance on the net, and the drain part is the rest.  The drain part is
therefore not additive: an on switch lets its tail follow the output in
part, which lowers the effect of the output-to-tail wiring.
"""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import mismatch
from .cell import (NUMBER, BenchError, falling_crossing, need, read_cell, read_printed,
                   scaled_wiring, settled, sign_change, wiring_scale)
from . import cell as cell_bench
from .spice import read_table, simulate

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "rows.sp"
BLOCK = "dac_switchrows"
MATRIX = "dac_matrix"
KIT = "sky130A"

# ------------------------------------------------------------------------------
# Sites and ports
# ------------------------------------------------------------------------------

MSB_SITES = tuple(f"{row}_{column}" for row in range(8) for column in range(8) if (row, column) != (3, 3))
LOW_ORDER_SITES = (("U0", 4), ("U1", 4), ("U2", 4), ("B1", 2), ("B0", 1))
UNITS = {**dict.fromkeys(MSB_SITES, 16), **dict(LOW_ORDER_SITES)}
SITES = tuple(UNITS)
CELLS = len(SITES)
SHARED_PORTS = ("CLK", "IOUTP", "IOUTN", "VCAS", "DVDD", "VSS")
DECK_NETS = {"CLK": "clk", "IOUTP": "ioutp", "IOUTN": "ioutn", "VCAS": "vcas", "DVDD": "dvdd", "VSS": "0"}

# ------------------------------------------------------------------------------
# Timing and loads
# ------------------------------------------------------------------------------

# One pair of transitions from the operating point, which is taken with CLK
# low and D low, so the transparent latch starts in a known state.
PERIOD = 10e-9
FALLING_EDGES = (0.75 * PERIOD, 1.75 * PERIOD)   # D rising, then D falling
DIRECTIONS = ("D rising", "D falling")
SEARCH = 4e-9                                    # CLK edge to the latest allowed crossing
STOP = FALLING_EDGES[-1] + SEARCH + 0.5e-9
STEP = 10e-12
# A step of at most 50 ps moved the crossings of the three-cell case by less
# than 5 ps against a 2 ps step, at a quarter of the run time.
MAX_STEP = 50e-12
FREQUENCY = 1e6
LOAD_OHMS = 500.0
LOAD_FARADS = 1e-12
TIME_CONSTANTS = 7.62                       # full-scale step to +-0.5 LSB, ln(2046)
PROBE = re.compile(r"[A-Za-z_][\w.]*")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    site: str
    units: int
    ns: str
    tail: str
    gp: str
    gn: str
    cascode: tuple

    @property
    def wave(self):
        return f"cross_{self.site.lower()}"


def site_ports(ports, count=CELLS):
    """The sites named by the ports, checked against the block's port order.

    The ports must be NS_<site> for count sites in the order of SITES, then
    D_<site> in the same order, then the shared ports.
    """
    upper = [p.upper() for p in ports]
    if len(upper) != 2 * count + len(SHARED_PORTS) or tuple(upper[2 * count:]) != SHARED_PORTS:
        raise BenchError(f"{BLOCK} has ports {' '.join(ports[:4])} ... {' '.join(ports[-6:])} "
                         f"({len(ports)}), not the NS and D ports of {count} cells and then "
                         f"{' '.join(SHARED_PORTS)}")
    sites = []
    for port in upper[:count]:
        site = port[3:] if port.startswith("NS_") else None
        if site not in UNITS:
            raise BenchError(f"{BLOCK}: port {port} names no switch cell")
        if site in sites:
            raise BenchError(f"{BLOCK}: port {port} is listed twice")
        sites.append(site)
    order = [SITES.index(site) for site in sites]
    if order != sorted(order):
        raise BenchError(f"{BLOCK}: the NS ports are not in the order of the sites, row by row, "
                         "then U0 U1 U2 B1 B0")
    data = [f"D_{site}" for site in sites]
    if upper[count:2 * count] != data:
        raise BenchError(f"{BLOCK}: the D ports are not D_<site> in the order of the NS ports")
    return sites


def find_cells(ports, devices, count=CELLS):
    """Every switch cell of the block, found by its nets, in the order of the sites.

    A cell is a switch pair, one device from IOUTP and one from IOUTN to a
    tail net that no other output device touches, and the devices with their
    gate on VCAS that join that tail to an NS port, which names the cell.
    """
    sites = site_ports(ports, count)
    net = {p.upper(): p for p in ports}
    ns_ports = {net[f"NS_{site}"]: site for site in sites}
    port_nets = set(ports)

    # switch pairs
    tails = {}
    for side in ("IOUTP", "IOUTN"):
        for device in devices:
            if device.touches(net[side]) and device.d != device.s:
                other = device.other(net[side])
                if other not in port_nets:
                    tails.setdefault(other, {"IOUTP": [], "IOUTN": []})[side].append(device)
    pairs = {tail: sides for tail, sides in tails.items()
             if len(sides["IOUTP"]) == 1 and len(sides["IOUTN"]) == 1}

    # cascodes name the cells
    found = {}
    for tail, sides in pairs.items():
        cascode = [d for d in devices if d.g == net["VCAS"] and d.touches(tail)]
        sources = {d.other(tail) for d in cascode}
        if not cascode or len(sources) != 1 or next(iter(sources)) not in ns_ports:
            reached = ", ".join(sorted(sources)) or "nothing"
            raise BenchError(f"the switch pair on tail {tail} has no cascode from VCAS to one NS port "
                             f"(it reaches {reached})")
        site = ns_ports[sources.pop()]
        if site in found:
            raise BenchError(f"NS_{site} feeds two switch pairs, on tails {found[site].tail} and {tail}")
        switch_p, switch_n = sides["IOUTP"][0], sides["IOUTN"][0]
        if switch_p.g == switch_n.g:
            raise BenchError(f"both switches of NS_{site} have their gate on {switch_p.g}")
        found[site] = Cell(site, UNITS[site], net[f"NS_{site}"], tail, switch_p.g, switch_n.g,
                           tuple(d.name for d in cascode))

    missing = [f"NS_{site}" for site in sites if site not in found]
    if missing:
        raise BenchError(f"{BLOCK} holds {len(found)} switch cells, not {count}; "
                         f"no cell on {', '.join(missing)}")
    return [found[site] for site in sites]


def capacitors(text, block=BLOCK):
    """(net, net, farads) of every capacitor of the block."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{block}\s[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {block}")
    found = []
    for line in match[1].split("\n"):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4 or not re.fullmatch(NUMBER, words[3]):
            raise BenchError(f"unreadable capacitor: {line.strip()[:80]}")
        found.append((words[1], words[2], float(words[3])))
    return found


def subcircuit(text, name):
    """The text of one subcircuit, from its .subckt line to its .ends line."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n?", text)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    return match[0]


def ns_capacitance(text, cells, scale):
    """{site: farads} of every cell's NS net in the extracted matrix."""
    ports, _ = read_cell(text, MATRIX)
    caps = capacitors(text, MATRIX)
    names = {p.upper(): p for p in ports}
    found = {}
    for c in cells:
        net = names.get(f"NS_{c.site}")
        if net is None:
            raise BenchError(f"{MATRIX} has no port NS_{c.site}")
        found[c.site] = wiring(caps, net, scale)
        if not found[c.site] > 0:
            raise BenchError(f"{MATRIX} holds no capacitance on NS_{c.site}")
    return found


def wiring(caps, net, scale):
    """The extracted capacitance on one net, scaled: every capacitor with a terminal on it."""
    net = net.lower()
    return scale * sum(value for a, b, value in caps if net in (a.lower(), b.lower()))


# ------------------------------------------------------------------------------
# Corner and bias
# ------------------------------------------------------------------------------

def read_corner(path, name):
    """One corner of the sign-off limits file, read as the extractor reads them."""
    try:
        corners = mismatch.read_corners(path)
    except mismatch.MismatchError as error:
        raise BenchError(str(error)) from None
    found = [corner for corner in corners if corner.name == name]
    if len(found) != 1:
        raise BenchError(f"{path} holds {len(found)} corners named {name!r}, not one")
    return found[0]


def read_vcas(path, corner, vdd):
    """The sizer's VCAS at a corner, from sizes.json."""
    try:
        with open(path) as handle:
            data = json.load(handle)
        value = data["headroom"]["corners"][corner]["vcas_v"]
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not JSON: {error}") from None
    except (KeyError, TypeError):
        raise BenchError(f"{path} gives no headroom.corners.{corner}.vcas_v") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < vdd:
        raise BenchError(f"{path}: headroom.corners.{corner}.vcas_v is {value!r}, not a voltage "
                         f"between 0 and {vdd:g} V")
    return float(value)


def header(corner):
    try:
        models = mismatch.library(KIT)
    except mismatch.MismatchError as error:
        raise BenchError(str(error)) from None
    return (f".lib {models} {corner.process}\n.option seed=1\n"
            f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_nets(ports):
    nets = []
    for port in ports:
        upper = port.upper()
        if upper in DECK_NETS:
            nets.append(DECK_NETS[upper])
        elif upper.startswith("NS_"):
            nets.append(f"ns_{upper[3:].lower()}")
        else:
            nets.append("d")
    return " ".join(nets)


def sink_lines(cells, ns_caps):
    lines = []
    for c in cells:
        site = c.site.lower()
        lines.append(f"ins_{site} ns_{site} 0 {{{c.units}*lsb}}")
        lines.append(f"cns_{site} ns_{site} 0 {ns_caps[c.site]:.5g}")
    return "\n".join(lines)


def crossing_lines(cells):
    lines = []
    for c in cells:
        for gate in (c.gp, c.gn):
            if not PROBE.fullmatch(gate):
                raise BenchError(f"the gate net {gate} of NS_{c.site} cannot be probed in ngspice")
        lines.append(f"let {c.wave} = v(xrows.{c.gp.lower()}) - v(xrows.{c.gn.lower()})")
    return "\n".join(lines)


def write_deck(ports, cells, ns_caps, header_path, netlist, waves, vcas, vdd):
    return cell_bench.fill(TEMPLATE.read_text(), {
        "HEADER": header_path, "NETLIST": netlist, "WAVES": waves,
        "PERIOD": f"{PERIOD:g}", "STEP": f"{STEP:g}", "STOP": f"{STOP:g}", "MAX_STEP": f"{MAX_STEP:g}",
        "FREQUENCY": f"{FREQUENCY:g}", "VCAS": f"{vcas:g}", "VDD": f"{vdd:g}",
        "SINKS": sink_lines(cells, ns_caps), "PORTS": deck_nets(ports),
        "CROSSINGS": crossing_lines(cells), "WAVE_NAMES": " ".join(c.wave for c in cells),
    })


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def read_waves(path, names):
    """Time, CLK and the named waves from a wrdata file with one time column and a header."""
    data = read_table(path, ["time", "v(clk)"] + [name.lower() for name in names])
    return data[:, 0], data[:, 1], {name: data[:, k + 2] for k, name in enumerate(names)}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def latest(crossings):
    """(site, delay) of the latest crossing over {site: delay}."""
    if not crossings:
        raise BenchError("no crossing to judge the clock path on")
    site = max(crossings, key=crossings.get)
    return site, crossings[site]


def skew(crossings):
    if not crossings:
        raise BenchError("no crossing to judge the skew on")
    return max(crossings.values()) - min(crossings.values())


def crossings_after(time, clk, waves, vdd, edge, sense):
    """{site: delay} from CLK falling through vdd/2 to the crossing of that cell's gates.

    Each wave is GP - GN, which must change sign from -sense to sense.
    """
    start = falling_crossing(time, clk, vdd / 2, edge - PERIOD / 8)
    stop = start + SEARCH
    if time[-1] < stop:
        raise BenchError(f"the run stops at {time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    end = np.searchsorted(time, stop, side="right") - 1
    delays = {}
    for site, wave in waves.items():
        before = settled(time, wave, start)
        if np.sign(before) != -sense:
            raise BenchError(f"the gates of NS_{site} stand at {before:+.3g} V (GP - GN) before the CLK edge "
                             f"at {start * 1e9:.4g} ns, where the latch still holds the last D")
        try:
            cross = sign_change(time, wave, start, stop)
        except BenchError:
            raise BenchError(f"the gates of NS_{site} never cross within {SEARCH * 1e9:g} ns of the "
                             f"CLK edge at {start * 1e9:.4g} ns") from None
        if np.sign(wave[end]) != sense:
            raise BenchError(f"the gates of NS_{site} end at {wave[end]:+.3g} V (GP - GN) after the CLK edge "
                             f"at {start * 1e9:.4g} ns, not the latched D's way")
        delays[site] = cross - start
    return delays


def clock_figures(directions):
    """Path, skew and the latest cell over {direction: {site: delay}}."""
    worst = None
    spread = 0.0
    for direction, delays in directions.items():
        site, delay = latest(delays)
        if worst is None or delay > worst[2]:
            worst = (direction, site, delay)
        spread = max(spread, skew(delays))
    if worst is None:
        raise BenchError("no transition to judge the clock path on")
    return worst[2], spread, worst[1], worst[0]


def settle_estimate(path_s, cout_p, cout_n):
    """CLK pin to +-0.5 LSB: the clock path and 7.62 time constants of the loaded output."""
    return path_s + TIME_CONSTANTS * LOAD_OHMS * (LOAD_FARADS + max(cout_p, cout_n))


def figures(printed, time, clk, waves, vdd, wiring_p, wiring_n):
    """Every figure of the rows bench and the latest cell with its direction."""
    cout_p, cout_n = need(printed, "cout_p", "cout_n")
    for name, value in (("IOUTP", cout_p), ("IOUTN", cout_n)):
        if not value > 0:
            raise BenchError(f"the AC run gives {value * 1e15:.4g} fF at {name}, no capacitance")
    directions = {direction: crossings_after(time, clk, waves, vdd, edge, sense)
                  for direction, edge, sense in zip(DIRECTIONS, FALLING_EDGES, (1, -1))}
    path, spread, site, direction = clock_figures(directions)
    result = {
        "clk_path_ns": path * 1e9,
        "clk_skew_ps": spread * 1e12,
        "cout_p_ff": cout_p * 1e15,
        "cout_n_ff": cout_n * 1e15,
        "cout_wiring_p_ff": wiring_p * 1e15,
        "cout_wiring_n_ff": wiring_n * 1e15,
        "cout_drains_p_ff": (cout_p - wiring_p) * 1e15,
        "cout_drains_n_ff": (cout_n - wiring_n) * 1e15,
        "settle_estimate_ns": settle_estimate(path, cout_p, cout_n) * 1e9,
    }
    return result, site, direction


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror}") from None


def run(netlist, corner_name, out, sizes_path, corners_path, count=CELLS, pdk_root=None, header_path=None):
    """Figures of the rows at one corner; netlist holds dac_switchrows and dac_matrix.

    The model header is signoff's when header_path is given, else the kit's
    library at the corner's process.
    """
    corner = read_corner(corners_path, corner_name)
    vcas = read_vcas(sizes_path, corner_name, corner.vdd)
    scale = wiring_scale(corner.cap, pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", ""))
    text = read_text(netlist)
    ports, devices = read_cell(text, BLOCK)
    cells = find_cells(ports, devices, count)
    caps = capacitors(text)
    ns_caps = ns_capacitance(text, cells, scale)
    net = {p.upper(): p for p in ports}

    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rows_wiring.spice").write_text(scaled_wiring(subcircuit(text, BLOCK), scale))
    if header_path is None:
        header_path = folder / "rows_header.spice"
        header_path.write_text(header(corner))
    waves = folder / "rows_waves.txt"
    waves.unlink(missing_ok=True)
    deck = folder / "rows.sp"
    deck.write_text(write_deck(ports, cells, ns_caps, str(header_path), "rows_wiring.spice", waves.name,
                               vcas, corner.vdd))

    printed = read_printed(simulate(folder, deck, "rows.log"))
    time, clk, wave = read_waves(waves, [c.wave for c in cells])
    by_site = {c.site: wave[c.wave] for c in cells}
    result, site, direction = figures(printed, time, clk, by_site, corner.vdd,
                                      wiring(caps, net["IOUTP"], scale), wiring(caps, net["IOUTN"], scale))
    result.update({"cells": len(cells), "vcas_v": vcas, "wire_cap_scale": scale,
                   "ns_cap_max_ff": max(ns_caps.values()) * 1e15})
    return result, site, direction


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; without arguments the bench runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacgen.measure.rows",
                                     description="Clock path, skew, C_out and settling estimate of the "
                                                 "extracted switch rows")
    parser.add_argument("--netlist", help="extracted dac_switchrows (and dac_matrix, unless --matrix)")
    parser.add_argument("--matrix", help="extracted dac_matrix, for the NS capacitance of every site")
    parser.add_argument("--corner")
    parser.add_argument("--out", help="folder for the deck, its log and waves")
    parser.add_argument("--sizes", default=str(ROOT / "build" / "dac10" / "sizes.json"))
    parser.add_argument("--corners", default=str(ROOT / "signoff" / "dac10.limits.toml"))
    args = parser.parse_args(argv)
    try:
        if args.netlist is None:
            folder = Path(environment("SIGNOFF_DIR"))
            result, site, direction = run(environment("SIGNOFF_NETLIST"), environment("SIGNOFF_CORNER"),
                                          folder, args.sizes, args.corners,
                                          header_path=environment("SIGNOFF_HEADER"))
        else:
            if not (args.corner and args.out):
                raise BenchError("--netlist needs --corner and --out")
            netlist = args.netlist
            if args.matrix:
                folder = Path(args.out)
                folder.mkdir(parents=True, exist_ok=True)
                netlist = folder / "rows_and_matrix.spice"
                netlist.write_text(read_text(args.netlist) + "\n" + read_text(args.matrix))
            result, site, direction = run(netlist, args.corner, args.out, args.sizes, args.corners)
    except (BenchError, ValueError) as error:
        print(f"rows bench: {error}", file=sys.stderr)
        return 1
    print(f"latest crossing in NS_{site}, {direction}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
