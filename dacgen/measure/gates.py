# ------------------------------------------------------------------------------
# gates.py  fan-out-of-four delay of the library's gates
# ------------------------------------------------------------------------------
"""Run as python3 -m dacgen.measure.gates --cell NAME --corner NAME --out DIR.

It reads the gate's flat extracted netlist (build/extracted/NAME.spice unless
--netlist names another), fills benches/gates.sp with one chain for every
sensitizing vector of every input, runs ngspice in DIR and prints every
figure as "name = value".  Any fault stops it with a message and a non-zero
exit, and no figure is printed.

A delay runs from the input of the gate under test crossing DVDD/2 to its
output crossing DVDD/2.  The output's rise and fall are each the largest
over the chains, so every input and every vector is covered.  Extracted
capacitors are scaled by the kit's field-oxide factor of the corner's cap
setting, as in the cell bench.
"""

import argparse
import os
import sys
from itertools import product
from pathlib import Path

import numpy as np

from .. import gates
from .cell import BenchError, fill, read_cell, scaled_wiring, wiring_scale
from .rows import header, read_corner
from .spice import read_table, simulate

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "gates.sp"
RAILS = (gates.SUPPLY, gates.GROUND)
DECK_RAILS = {gates.SUPPLY: "dvdd", gates.GROUND: "0"}
OUTPUT = "Y"

# ------------------------------------------------------------------------------
# Timing and loads
# ------------------------------------------------------------------------------

PERIOD = 4e-9
EDGE = 100e-12                # of the ideal pulse, reshaped by the driver gate
STEP = 1e-12
MAX_STEP = 2e-12
STOP = 1.25 * PERIOD
WINDOWS = ((PERIOD / 4, 3 * PERIOD / 4), (3 * PERIOD / 4, STOP))   # pulse rising, then falling
FAN_OUT = 4
DRIVER_LOADS = FAN_OUT - 1    # beside the gate under test


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

def sensitizing(name, inputs):
    """(input, {other input: level}) for every vector under which the output follows input."""
    logic = gates.function(name)
    found = []
    for switching in inputs:
        others = [net for net in inputs if net != switching]
        for levels in product((False, True), repeat=len(others)):
            vector = dict(zip(others, levels))
            if logic({**vector, switching: False}) != logic({**vector, switching: True}):
                found.append((switching, vector))
    if not found:
        raise BenchError(f"{name}: no input moves the output")
    return found


def label(switching, vector):
    held = " ".join(f"{net}={int(level)}" for net, level in vector.items())
    return f"{switching} ({held})" if held else switching


def instance(cell, ports, name, nets):
    """One X line of cell, its ports joined to nets {port: net}; rails to the deck's supplies."""
    joined = [DECK_RAILS.get(port, nets.get(port)) for port in ports]
    if None in joined:
        raise BenchError(f"{cell}: port {ports[joined.index(None)]} is joined to nothing")
    return f"x{name} {' '.join(joined)} {cell}"


def chain_lines(cell, ports, number, switching, vector):
    """Driver, gate under test and loads of one chain; the gate under test's nets are a<n>, y<n>."""
    held = {net: "high" if level else "0" for net, level in vector.items()}
    inputs_at = lambda net: {**held, switching: net}
    a, y = f"a{number}", f"y{number}"
    lines = [f"* chain {number}: {label(switching, vector)}",
             instance(cell, ports, f"drive{number}", {**inputs_at("in"), OUTPUT: a}),
             instance(cell, ports, f"test{number}", {**inputs_at(a), OUTPUT: y})]
    for k in range(DRIVER_LOADS):
        lines.append(instance(cell, ports, f"side{number}_{k}", {**inputs_at(a), OUTPUT: f"s{number}_{k}"}))
    for k in range(FAN_OUT):
        lines.append(instance(cell, ports, f"load{number}_{k}", {**inputs_at(y), OUTPUT: f"l{number}_{k}"}))
    return lines


def probes(count):
    return [f"v(a{number})" for number in range(count)] + [f"v(y{number})" for number in range(count)]


def write_deck(cell, ports, vectors, header_path, netlist, waves):
    chains = []
    for number, (switching, vector) in enumerate(vectors):
        chains += chain_lines(cell, ports, number, switching, vector) + [""]
    return fill(TEMPLATE.read_text(), {
        "HEADER": header_path, "NETLIST": netlist, "WAVES": waves,
        "PERIOD": f"{PERIOD:g}", "EDGE": f"{EDGE:g}", "STEP": f"{STEP:g}", "STOP": f"{STOP:g}",
        "MAX_STEP": f"{MAX_STEP:g}", "CHAINS": "\n".join(chains).rstrip(),
        "PROBES": " ".join(probes(len(vectors))),
    })


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def read_waves(path, count):
    """Time and the input and output of every gate under test, from a wrdata file with a header."""
    data = read_table(path, ["time"] + probes(count))
    return data[:, 0], data[:, 1:1 + count], data[:, 1 + count:]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def crossing(time, wave, level, start, stop):
    """(time, +1 rising or -1 falling) of the first crossing of level in [start, stop)."""
    above = wave > level
    index = np.nonzero((time[:-1] >= start) & (time[1:] < stop) & (above[:-1] != above[1:]))[0]
    if not len(index):
        raise BenchError(f"no crossing of {level:g} V between {start * 1e9:.4g} ns and {stop * 1e9:.4g} ns")
    k = index[0]
    at = time[k] + (wave[k] - level) / (wave[k] - wave[k + 1]) * (time[k + 1] - time[k])
    return float(at), 1 if wave[k + 1] > wave[k] else -1


def edge_delay(time, gate_in, gate_out, level, start, stop):
    """("rise" or "fall" of the output, delay) of the first edge through the gate in a window."""
    try:
        at_in, sense_in = crossing(time, gate_in, level, start, stop)
        at_out, sense_out = crossing(time, gate_out, level, at_in, stop)
    except BenchError as error:
        raise BenchError(f"the gate never switches: {error}") from None
    if sense_out == sense_in:
        raise BenchError(f"the output follows the input at {at_out * 1e9:.4g} ns; the gates invert")
    return ("rise" if sense_out > 0 else "fall"), at_out - at_in


def chain_delays(time, gate_in, gate_out, vdd):
    """{"rise": s, "fall": s} of one chain, one edge from each window."""
    delays = {}
    for start, stop in WINDOWS:
        edge, delay = edge_delay(time, gate_in, gate_out, vdd / 2, start, stop)
        if edge in delays:
            raise BenchError(f"the output makes two {edge}s and no {'fall' if edge == 'rise' else 'rise'}")
        delays[edge] = delay
    return delays


def worst(delays):
    """{edge: (largest delay, its chain)} over {chain: {"rise": s, "fall": s}}."""
    if not delays:
        raise BenchError("no chain to judge the gate on")
    result = {}
    for edge in ("rise", "fall"):
        chain = max(delays, key=lambda name: delays[name][edge])
        result[edge] = (delays[chain][edge], chain)
    return result


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(cell, corner_name, out, netlist, corners_path, pdk_root):
    if cell not in gates.GATES:
        raise BenchError(f"{cell} is not a gate of the library")
    ports = gates.GATES[cell](None).ports
    inputs = [port for port in ports if port not in RAILS + (OUTPUT,)]
    corner = read_corner(corners_path, corner_name)
    scale = wiring_scale(corner.cap, pdk_root)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot read: {error.strerror}") from None
    found, _ = read_cell(text, cell)
    if found != ports:
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(found)}, not {' '.join(ports)}")
    vectors = sensitizing(cell, inputs)

    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gates_netlist.spice").write_text(scaled_wiring(text, scale))
    (folder / "gates_header.spice").write_text(header(corner))
    waves = folder / "gates_waves.txt"
    waves.unlink(missing_ok=True)
    deck = folder / "gates.sp"
    deck.write_text(write_deck(cell, ports, vectors, "gates_header.spice", "gates_netlist.spice", waves.name))

    simulate(folder, deck, "gates.log")
    time, gate_in, gate_out = read_waves(waves, len(vectors))
    delays = {}
    for number, (switching, vector) in enumerate(vectors):
        try:
            delays[label(switching, vector)] = chain_delays(time, gate_in[:, number], gate_out[:, number],
                                                            corner.vdd)
        except BenchError as error:
            raise BenchError(f"chain {number}, {label(switching, vector)}: {error}") from None
    slowest = worst(delays)
    result = {"fo4_rise_ps": slowest["rise"][0] * 1e12, "fo4_fall_ps": slowest["fall"][0] * 1e12,
              "chains": len(vectors), "wire_cap_scale": scale}
    return result, {edge: chain for edge, (_, chain) in slowest.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacgen.measure.gates",
                                     description="Fan-out-of-four delay of one extracted gate")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="folder for the deck, its log and waves")
    parser.add_argument("--netlist", help="flat extracted netlist (build/extracted/CELL.spice)")
    parser.add_argument("--corners", default=str(ROOT / "signoff" / "dac10.limits.toml"))
    args = parser.parse_args(argv)
    netlist = args.netlist or str(ROOT / "build" / "extracted" / f"{args.cell}.spice")
    try:
        result, chains = run(args.cell, args.corner, args.out, netlist, args.corners,
                             os.environ.get("PDK_ROOT", ""))
    except (BenchError, ValueError) as error:
        print(f"gates bench: {error}", file=sys.stderr)
        return 1
    for edge, chain in chains.items():
        print(f"slowest {edge}: input {chain}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
