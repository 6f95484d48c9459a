# ------------------------------------------------------------------------------
# array.py  clock path, settling and hold margin of dac_array
# ------------------------------------------------------------------------------
"""Runs under signoff as a command bench on dac_array, or by hand as
python3 -m dacgen.measure.array --netlist ARRAY --corner NAME --out DIR.

It reads the flat extracted dac_array, leaves out the matrix's devices,
finds the 68 switch cells and their latches by their nets, fills
benches/array.sp, runs ngspice and prints every figure as "name = value".
Any fault stops it with a message and a non-zero exit, and no figure is
printed.

Every site becomes an ideal sink of its cell's current on its NS net.  The
extracted wiring of the whole block stays in, the NS lines' wiring in the
matrix included.  A capacitor to a net that only matrix devices touched is
moved onto VSS, and one between two such nets is dropped.  The units' drain
junctions are therefore not in the NS capacitance.  VB is held at the
sizer's value and carries only wiring capacitance.  VCAS is the sizer's
value for the corner, as in the switch rows bench.

The decoder is driven from the D pins.  All ten bits move together, from
code 0 to 1023 at the first rising CLK edge and back at the second, so
every thermometer, unary and binary line moves once each way.  Each D edge
is launched at the rising CLK edge itself, which is the hold case.
"""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cell import NUMBER, BenchError, fill, need, read_cell, read_printed, scaled_wiring, wiring_scale
from .rows import (DIRECTIONS, FALLING_EDGES, FREQUENCY, MAX_STEP, PERIOD, PROBE, STEP, STOP, capacitors,
                   clock_figures, crossings_after, environment, header, read_corner, read_text, read_vcas,
                   settle_estimate, subcircuit, wiring)
from .spice import merge_parallel, read_table, simulate

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "array.sp"
BLOCK = "dac_array"
BITS = tuple(f"D{bit}" for bit in range(9, -1, -1))
SHARED_PORTS = ("CLK", "IOUTP", "IOUTN", "VCAS", "DVDD", "VSS", "VB")
PORTS = BITS + SHARED_PORTS
DECK_NETS = {"CLK": "clk", "IOUTP": "ioutp", "IOUTN": "ioutn", "VCAS": "vcas", "DVDD": "dvdd", "VSS": "0",
             "VB": "vb", **{bit: "d" for bit in BITS}}
CELL_UNITS = {16: 63, 4: 3, 2: 1, 1: 1}
RISING_EDGES = tuple(edge - PERIOD / 2 for edge in FALLING_EDGES)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    ns: str
    units: int
    gp: str
    gn: str
    d: str                # latch input, driven by the channel
    clk: str              # latch clock, from the clock tree

    @property
    def name(self):
        return self.ns.lower()


def check_ports(ports):
    upper = tuple(p.upper() for p in ports)
    if upper != PORTS:
        raise BenchError(f"{BLOCK} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return {p.upper(): p for p in ports}


def split_matrix(devices, net):
    """(matrix devices, the rest).

    The matrix's devices are the units, gated by VB, and the dummies, gated
    by VSS with every drain and source on VSS or on a net that only such
    devices touch (the middle of a dummy stack).
    """
    vb, vss = net["VB"], net["VSS"]
    users = {}
    for device in devices:
        for terminal in (device.d, device.s):
            users.setdefault(terminal, []).append(device)
    def dummy(device):
        return device.g == vss and all(terminal == vss or all(user.g == vss for user in users[terminal])
                                       for terminal in (device.d, device.s))
    matrix = [d for d in devices if d.g == vb or dummy(d)]
    rest = [d for d in devices if not (d.g == vb or dummy(d))]
    return matrix, rest


def site_nets(matrix, rest, net):
    """{NS net: units} of every site: the nets where VB-gated devices meet the switch cells."""
    kept = {n for d in rest for n in (d.d, d.g, d.s)}
    found = {}
    for device in matrix:
        if device.g != net["VB"]:
            continue
        for terminal in (device.d, device.s):
            if terminal in kept and terminal != net["VSS"]:
                found[terminal] = found.get(terminal, 0) + 1
    counts = {units: sum(1 for n in found.values() if n == units) for units in CELL_UNITS}
    if counts != CELL_UNITS or len(found) != sum(CELL_UNITS.values()):
        seen = ", ".join(f"{n} of {u} units" for u, n in sorted(counts.items(), reverse=True))
        raise BenchError(f"{BLOCK}: the matrix meets the switch cells on {len(found)} nets ({seen}), "
                         f"not 63 of 16, 3 of 4, 1 of 2 and 1 of 1")
    return found


def only(devices, what):
    nets = set(devices)
    if len(nets) != 1:
        raise BenchError(f"{what}: found {len(nets)} ({', '.join(sorted(nets)) or 'none'}), not one")
    return nets.pop()


def latch(devices, gp, net, where):
    """(D, CLK) of the latch behind a switch gate.

    GP is pulled up by a PMOS gated by QB, QB is the output of the inverter
    on A, and A meets D through the transmission gate whose PMOS is gated by
    the cell's CLK (open while CLK is low).  The other gate joins A to Q,
    which an inverter on QB drives.
    """
    dvdd = net["DVDD"]
    pmos = [d for d in devices if "pfet" in d.model]
    qb = only([d.g for d in pmos if d.touches(gp) and d.other(gp) == dvdd],
              f"{where}: the gate of the switch gate's pull-up")
    a = only([d.g for d in pmos if d.touches(qb) and d.other(qb) == dvdd],
             f"{where}: the input of the inverter that drives QB")
    q = {d.other(dvdd) for d in pmos if d.g == qb and d.touches(dvdd)} - {gp}
    passes = [d for d in devices if d.touches(a) and d.other(a) not in q]
    d_net = only([d.other(a) for d in passes], f"{where}: the latch input")
    clk = only([d.g for d in passes if "pfet" in d.model], f"{where}: the gate of the latch input's PMOS")
    return d_net, clk


def find_cells(devices, ns_units, net):
    """Every switch cell, found from its NS net through cascode, switch pair and latch."""
    cells = []
    for ns, units in sorted(ns_units.items()):
        cascode = [d for d in devices if d.g == net["VCAS"] and d.touches(ns)]
        tail = only([d.other(ns) for d in cascode], f"{ns}: the tail under the cascode")
        sides = {}
        for side in ("IOUTP", "IOUTN"):
            sides[side] = only([d.g for d in devices if d.touches(tail) and d.other(tail) == net[side]],
                               f"{ns}: the switch gate to {side}")
        if sides["IOUTP"] == sides["IOUTN"]:
            raise BenchError(f"{ns}: both switches have their gate on {sides['IOUTP']}")
        d_net, clk = latch(devices, sides["IOUTP"], net, ns)
        cells.append(Cell(ns, units, sides["IOUTP"], sides["IOUTN"], d_net, clk))
    for what in ("d", "ns"):
        values = [getattr(c, what) for c in cells]
        if len(set(values)) != len(values):
            raise BenchError(f"two switch cells share one {what.upper()} net")
    return cells


def bench_subcircuit(text, matrix, rest, ns_units, net, scale):
    """dac_array without the matrix's devices, its NS nets brought out as ports, wiring scaled."""
    body = subcircuit(text, BLOCK)
    kept = {n for d in rest for n in (d.d, d.g, d.s, d.b)} | set(net.values())
    dropped = {d.name for d in matrix}
    lines = []
    for line in re.sub(r"\n\+", " ", body).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith(".subckt"):
            lines.append(line.rstrip() + " " + " ".join(sorted(ns_units)))
        elif words[0].lower() in dropped:
            continue
        elif words[0][0] in "cC":
            if len(words) != 4 or not re.fullmatch(NUMBER, words[3]):
                raise BenchError(f"unreadable capacitor: {line.strip()[:80]}")
            a, b = (n if n in kept else net["VSS"] for n in words[1:3])
            if a != b:
                lines.append(f"{words[0]} {a} {b} {words[3]}")
        else:
            lines.append(line)
    body = [line for line in lines[1:] if not line.lower().startswith(".ends")]
    devices = merge_parallel([line for line in body if line.split()[0][0] in "xX"])
    others = [line for line in body if line.split()[0][0] not in "xX"]
    lines = lines[:1] + devices + others + [f".ends {BLOCK}"]
    return scaled_wiring("\n".join(lines) + "\n", scale)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def sink_lines(cells):
    return "\n".join(f"ins{k} ns{k} 0 {{{c.units}*lsb}}" for k, c in enumerate(cells))


def probe_lines(cells):
    lines = []
    for k, c in enumerate(cells):
        for node in (c.gp, c.gn, c.d, c.clk):
            if not PROBE.fullmatch(node):
                raise BenchError(f"the net {node} of {c.ns} cannot be probed in ngspice")
        lines.append(f"let cross{k} = v(xarray.{c.gp.lower()}) - v(xarray.{c.gn.lower()})")
        lines.append(f"let data{k} = v(xarray.{c.d.lower()})")
        lines.append(f"let clock{k} = v(xarray.{c.clk.lower()})")
    return "\n".join(lines)


def save_list(cells):
    """The transient's saved vectors: the pins and every probed node once.

    Saving only these keeps ngspice near 0.2 GB, against about 3 GB with every
    node of the block kept.
    """
    nodes = ["clk", "d"]
    for c in cells:
        for node in (c.gp, c.gn, c.d, c.clk):
            name = f"xarray.{node.lower()}"
            if name not in nodes:
                nodes.append(name)
    return " ".join(f"v({node})" for node in nodes)


def wave_names(cells):
    return [f"{kind}{k}" for k in range(len(cells)) for kind in ("cross", "data", "clock")]


def write_deck(ports, cells, header_path, netlist, waves, vcas, vb, vdd, launch):
    ns = " ".join(f"ns{k}" for k in range(len(cells)))
    return fill(TEMPLATE.read_text(), {
        "HEADER": header_path, "NETLIST": netlist, "WAVES": waves,
        "PERIOD": f"{PERIOD:g}", "LAUNCH": f"{launch:g}", "STEP": f"{STEP:g}", "STOP": f"{STOP:g}",
        "MAX_STEP": f"{MAX_STEP:g}", "FREQUENCY": f"{FREQUENCY:g}", "VCAS": f"{vcas:g}", "VB": f"{vb:g}",
        "VDD": f"{vdd:g}", "SINKS": sink_lines(cells),
        "PORTS": " ".join(DECK_NETS[p.upper()] for p in ports) + " " + ns,
        "PROBES": probe_lines(cells), "WAVE_NAMES": " ".join(wave_names(cells)), "SAVES": save_list(cells),
    })


def read_vb(path, corner, vdd):
    """The sizer's VB at a corner, from sizes.json."""
    try:
        value = json.loads(Path(path).read_text())["headroom"]["corners"][corner]["vb_v"]
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror}") from None
    except ValueError as error:
        raise BenchError(f"{path}: not JSON: {error}") from None
    except (KeyError, TypeError):
        raise BenchError(f"{path} gives no headroom.corners.{corner}.vb_v") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < vdd:
        raise BenchError(f"{path}: headroom.corners.{corner}.vb_v is {value!r}, not a voltage "
                         f"between 0 and {vdd:g} V")
    return float(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

SEARCH = 4e-9             # edge at a pin to the latest crossing looked for


def crossing(time, wave, level, after, before, rising):
    """First time between after and before at which wave passes level the given way."""
    sense = 1 if rising else -1
    above = sense * (wave - level) > 0
    index = np.nonzero((time[:-1] >= after) & (time[1:] <= before) & ~above[:-1] & above[1:])[0]
    if not len(index):
        way = "rising" if rising else "falling"
        raise BenchError(f"no {way} crossing of {level:g} V between {after * 1e9:.4g} and {before * 1e9:.4g} ns")
    k = index[0]
    return float(time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k]))


def delays(time, source, waves, level, after, rising):
    """{name: delay} from source passing level to each wave passing it the same way."""
    start = crossing(time, source, level, after, after + SEARCH, rising)
    found = {}
    for name, wave in waves.items():
        try:
            found[name] = crossing(time, wave, level, start, start + SEARCH, rising) - start
        except BenchError:
            raise BenchError(f"{name} never follows its pin within {SEARCH * 1e9:g} ns of "
                             f"{start * 1e9:.4g} ns") from None
    return found


def least(values):
    """(key, value) of the least value."""
    if not values:
        raise BenchError("nothing to pick the least from")
    key = min(values, key=values.get)
    return key, values[key]


def hold_figures(time, clk, data_pin, data, clocks, vdd, launch=0.0):
    """Decoder delays, clock insertion and hold margin over both rising CLK edges.

    The margin of an edge is the shortest D pin to latch input delay less
    the latest CLK pin to latch clock delay.
    """
    margins, shortest, longest, insertion, early = {}, {}, {}, {}, {}
    for edge, rising, direction in zip(RISING_EDGES, (True, False), DIRECTIONS):
        clock = delays(time, clk, clocks, vdd / 2, edge - PERIOD / 8, True)
        decoder = delays(time, data_pin, data, vdd / 2, edge + launch - PERIOD / 8, rising)
        _, shortest[direction] = least(decoder)
        longest[direction] = max(decoder.values())
        _, early[direction] = least(clock)
        insertion[direction] = max(clock.values())
        margins[direction] = shortest[direction] - insertion[direction]
    direction, margin = least(margins)
    return {
        "hold_margin_ns": margin * 1e9,
        "decoder_min_ns": min(shortest.values()) * 1e9,
        "decoder_max_ns": max(longest.values()) * 1e9,
        "insertion_ns": max(insertion.values()) * 1e9,
        "insertion_min_ns": min(early.values()) * 1e9,
    }, direction


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@dataclass
class Transient:
    time: object
    clk: object
    data_pin: object
    cross: dict
    data: dict
    clock: dict
    printed: dict


def prepare(netlist, corner_name, out, sizes_path, corners_path, launch=0.0, pdk_root=None, header_path=None):
    """The deck in out and what the figures need: (deck path, cells, corner, VCAS)."""
    corner = read_corner(corners_path, corner_name)
    vcas = read_vcas(sizes_path, corner_name, corner.vdd)
    vb = read_vb(sizes_path, corner_name, corner.vdd)
    scale = wiring_scale(corner.cap, pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", ""))
    text = read_text(netlist)
    ports, devices = read_cell(text, BLOCK)
    net = check_ports(ports)
    matrix, rest = split_matrix(devices, net)
    ns_units = site_nets(matrix, rest, net)
    cells = find_cells(rest, ns_units, net)

    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "array_wiring.spice").write_text(
        bench_subcircuit(text, matrix, rest, [c.ns for c in cells], net, scale))
    if header_path is None:
        header_path = folder / "array_header.spice"
        header_path.write_text(header(corner))
    deck = folder / "array.sp"
    deck.write_text(write_deck(ports, cells, str(header_path), "array_wiring.spice", "array_waves.txt",
                               vcas, vb, corner.vdd, launch))
    return deck, cells, corner, {"cells": len(cells), "vcas_v": vcas, "vb_v": vb, "wire_cap_scale": scale,
                                 "devices_left": len(rest), "devices_left_out": len(matrix)}


def transient(deck, cells):
    """Run the deck and read its waves."""
    folder = deck.parent
    waves = folder / "array_waves.txt"
    waves.unlink(missing_ok=True)
    printed = read_printed(simulate(folder, deck, "array.log"))
    names = wave_names(cells)
    table = read_table(waves, ["time", "v(clk)", "v(d)"] + names)
    column = {name: table[:, k + 3] for k, name in enumerate(names)}
    return Transient(table[:, 0], table[:, 1], table[:, 2],
                     {c.name: column[f"cross{k}"] for k, c in enumerate(cells)},
                     {c.name: column[f"data{k}"] for k, c in enumerate(cells)},
                     {c.name: column[f"clock{k}"] for k, c in enumerate(cells)}, printed)


def figures(run, vdd, wiring_p, wiring_n, launch=0.0):
    """Every figure of the bench, with the latest cell and the hold margin's direction."""
    cout_p, cout_n = need(run.printed, "cout_p", "cout_n")
    for name, value in (("IOUTP", cout_p), ("IOUTN", cout_n)):
        if not value > 0:
            raise BenchError(f"the AC run gives {value * 1e15:.4g} fF at {name}, no capacitance")
    directions = {direction: crossings_after(run.time, run.clk, run.cross, vdd, edge, sense)
                  for direction, edge, sense in zip(DIRECTIONS, FALLING_EDGES, (1, -1))}
    path, spread, site, direction = clock_figures(directions)
    result = {
        "clk_path_ns": path * 1e9,
        "clk_skew_ps": spread * 1e12,
        "cout_p_ff": cout_p * 1e15,
        "cout_n_ff": cout_n * 1e15,
        "cout_wiring_p_ff": wiring_p * 1e15,
        "cout_wiring_n_ff": wiring_n * 1e15,
        "settle_estimate_ns": settle_estimate(path, cout_p, cout_n) * 1e9,
    }
    hold, hold_direction = hold_figures(run.time, run.clk, run.data_pin, run.data, run.clock, vdd, launch)
    result.update(hold)
    return result, site, direction, hold_direction


def run(netlist, corner_name, out, sizes_path, corners_path, launch=0.0, pdk_root=None, header_path=None):
    deck, cells, corner, notes = prepare(netlist, corner_name, out, sizes_path, corners_path, launch,
                                         pdk_root, header_path)
    caps = capacitors(read_text(deck.parent / "array_wiring.spice"), BLOCK)
    result, site, direction, hold_direction = figures(transient(deck, cells), corner.vdd,
                                                      wiring(caps, "IOUTP", 1.0), wiring(caps, "IOUTN", 1.0),
                                                      launch)
    result.update(notes)
    return result, site, direction, hold_direction


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacgen.measure.array",
                                     description="Clock path, settling estimate and hold margin of the "
                                                 "extracted dac_array")
    parser.add_argument("--netlist", help="extracted dac_array")
    parser.add_argument("--corner")
    parser.add_argument("--out", help="folder for the deck, its log and waves")
    parser.add_argument("--launch", type=float, default=0.0, help="D edge after the rising CLK edge, s")
    parser.add_argument("--sizes", default=str(ROOT / "build" / "dac10" / "sizes.json"))
    parser.add_argument("--corners", default=str(ROOT / "signoff" / "dac10.limits.toml"))
    args = parser.parse_args(argv)
    try:
        if args.netlist is None:
            result, site, direction, hold = run(environment("SIGNOFF_NETLIST"), environment("SIGNOFF_CORNER"),
                                                Path(environment("SIGNOFF_DIR")), args.sizes, args.corners,
                                                header_path=environment("SIGNOFF_HEADER"))
        else:
            if not (args.corner and args.out):
                raise BenchError("--netlist needs --corner and --out")
            result, site, direction, hold = run(args.netlist, args.corner, Path(args.out).resolve(), args.sizes,
                                                args.corners, args.launch)
    except (BenchError, ValueError) as error:
        print(f"array bench: {error}", file=sys.stderr)
        return 1
    print(f"latest crossing in {site}, {direction}; least hold margin with {hold}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
