# ------------------------------------------------------------------------------
# decoder.py  decode check and delays of the thermometer decoder
# ------------------------------------------------------------------------------
"""Run as the command of the decoder bench: python3 -m dacgen.measure.decoder.

A wrong output is a figure (errors), never a failed run, so that a fault in
the decoder is judged by its row.  The script exits non-zero only when
ngspice fails or what it wrote cannot be read.  The delays need a working
decoder: when the operating points already count errors and the transient
then misses a crossing, the delays are left out and the count stands.

A glitch (an output that crosses DVDD/2 and back while its value holds)
counts in both delays, because the latch would see it as a change."""

import re
import sys
from pathlib import Path

import numpy as np

from .. import decoder
from .cell import NUMBER, BenchError, environment, fill
from .spice import merged_subcircuit, read_table, simulate

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "decoder.sp"
BLOCK = decoder.NAME

# ------------------------------------------------------------------------------
# Codes and timing
# ------------------------------------------------------------------------------

# every value of D[9:4], and with it every value of D[3:0]
CODES = tuple(16 * value + value % 16 for value in range(64))

# full scale both ways, the row carry both ways, and a column step inside row 4
SEQUENCE = (0, 1023, 0, 511, 512, 624, 512, 511)
FIRST = 1e-9                 # start of the first D edge
PERIOD = 4e-9                # one code
EDGE = 50e-12
STEP = 5e-12
# A step of at most 20 ps moved the delays at tt by under 1 ps against 5 ps,
# and one of 50 ps by 2 ps.
MAX_STEP = 20e-12
BAND = 0.1                   # of DVDD, around each rail
MARKER = "decoder_code"


class WrongOutput(BenchError):
    """An output of the transient that does not reach its value."""


def stop_time(sequence=SEQUENCE):
    return FIRST + (len(sequence) - 1) * PERIOD


def bit(code, index):
    return (code >> index) & 1


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def port_nodes(ports):
    """Deck nodes of the block's ports, which must be those of the description."""
    if [p.upper() for p in ports] != [p.upper() for p in decoder.PORTS]:
        raise BenchError(f"{BLOCK} has ports {' '.join(ports[:3])} ... {' '.join(ports[-3:])} "
                         f"({len(ports)}), not {' '.join(decoder.PORTS[:3])} ... "
                         f"{' '.join(decoder.PORTS[-3:])} ({len(decoder.PORTS)})")
    nodes = {"DVDD": "dvdd", "VSS": "0"}
    return [nodes.get(p.upper(), p.lower()) for p in ports]


def read_ports(text):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{BLOCK}\s+([^\n]*)$", text)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {BLOCK}")
    return [w for w in match[1].split() if "=" not in w]


def pwl(index, vdd, sequence=SEQUENCE):
    """PWL points of pin D<index> through the code sequence."""
    level = bit(sequence[0], index) * vdd
    points = [(0.0, level)]
    for n, code in enumerate(sequence[1:]):
        new = bit(code, index) * vdd
        if new != level:
            start = FIRST + n * PERIOD
            points += [(start, level), (start + EDGE, new)]
            level = new
    points.append((stop_time(sequence), level))
    return " ".join(f"{t:.6g} {v:g}" for t, v in points)


def source_lines(vdd, sequence=SEQUENCE):
    return "\n".join(f"vd{b} d{b} 0 dc 0 pwl({pwl(b, vdd, sequence)})" for b in decoder.BITS)


def load_lines():
    return "\n".join(f"cl_{out.lower()} {out.lower()} 0 {{cload}}" for out in decoder.OUTPUTS)


def alter_lines(code, vdd):
    return [f"alter vd{b} dc = {bit(code, b) * vdd:g}" for b in decoder.BITS]


def operating_point_lines(vdd, codes=CODES, sequence=SEQUENCE):
    probes = " ".join(f"v({out.lower()})" for out in decoder.OUTPUTS)
    lines = []
    for code in codes:
        lines += alter_lines(code, vdd) + ["op", f"echo {MARKER} {code}", f"print v(dvdd) {probes}"]
    # ngspice starts the transient from the sources' DC values, not from the
    # first PWL point, so they return to the sequence's first code
    return "\n".join(lines + alter_lines(sequence[0], vdd))


def wave_names():
    return [f"d{b}" for b in decoder.BITS] + [out.lower() for out in decoder.OUTPUTS]


def write_deck(ports, header, netlist, waves, vdd, codes=CODES, sequence=SEQUENCE):
    return fill(TEMPLATE.read_text(), {
        "HEADER": header, "NETLIST": netlist, "WAVES": waves,
        "SOURCES": source_lines(vdd, sequence), "PORTS": " ".join(port_nodes(ports)),
        "LOADS": load_lines(), "OPERATING_POINTS": operating_point_lines(vdd, codes, sequence),
        "STEP": f"{STEP:g}", "STOP": f"{stop_time(sequence):g}", "MAX_STEP": f"{MAX_STEP:g}",
        "WAVE_NAMES": " ".join(f"v({name})" for name in wave_names()),
    })


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def read_points(log, codes=CODES):
    """{code: {"dvdd" or output: volts}} from the printout of every operating point."""
    blocks = re.split(rf"(?m)^{MARKER}\s+(\S+)\s*$", log)
    found = blocks[1::2]
    if found != [str(code) for code in codes]:
        shown = " ".join(found[:6]) or "none"
        raise BenchError(f"ngspice printed the operating points of codes {shown} "
                         f"({len(found)}), not the {len(codes)} codes of the deck")
    names = ["dvdd"] + [out.lower() for out in decoder.OUTPUTS]
    points = {}
    for code, text in zip(codes, blocks[2::2]):
        printed = {}
        for line in text.split("\n"):
            match = re.fullmatch(r"\s*v\((\w+)\)\s*=\s*(\S+)\s*", line)
            if match:
                if not re.fullmatch(NUMBER, match[2]):
                    raise BenchError(f"code {code}: v({match[1]}) = {match[2]} is not a number")
                printed[match[1].lower()] = float(match[2])
        missing = [n for n in names if n not in printed]
        if missing:
            raise BenchError(f"code {code}: ngspice printed no v({'), v('.join(missing[:4])})"
                             + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
        points[code] = {n: printed[n] for n in names}
    return points


def wrong_outputs(points, vdd):
    """(code, output, volts) of every output outside BAND of DVDD from its right rail."""
    wrong = []
    for code, values in points.items():
        supply = values["dvdd"]
        if abs(supply - vdd) > 1e-3 * vdd:
            raise BenchError(f"code {code}: DVDD is {supply:g} V in the run, not the corner's {vdd:g} V")
        for out, level in decoder.expected(code).items():
            volts = values[out.lower()]
            if (level and volts < (1 - BAND) * supply) or (not level and volts > BAND * supply):
                wrong.append((code, out, volts))
    return wrong


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def read_waves(path):
    """Time and {name: wave} from a wrdata file with one time column and a header."""
    names = wave_names()
    data = read_table(path, ["time"] + [f"v({name})" for name in names])
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}

def crossings(time, wave, level, start, stop):
    """Every time in [start, stop) at which wave passes level, either way."""
    inside = (time[:-1] >= start) & (time[1:] < stop)
    above = wave > level
    index = np.nonzero(inside & (above[:-1] != above[1:]))[0]
    return [float(time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k]))
            for k in index]


def value_at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def edge_reference(time, waves, vdd, before, after, start):
    """The D pins' 50 % crossing of the edge that starts at start."""
    moved = [f"d{b}" for b in decoder.BITS if bit(before, b) != bit(after, b)]
    if not moved:
        raise BenchError(f"the sequence holds code {before} twice in a row")
    found = []
    for name in moved:
        times = crossings(time, waves[name], vdd / 2, start - EDGE, start + 2 * EDGE)
        if len(times) != 1:
            raise BenchError(f"{name.upper()} crosses DVDD/2 {len(times)} times at the edge "
                             f"from {before} to {after} at {start * 1e9:.4g} ns, not once")
        found.append(times[0])
    return min(found)


def transition_delays(time, waves, vdd, before, after, start, stop):
    """[(first, last, output, changes)] of every output that crosses DVDD/2 in one transition."""
    reference = edge_reference(time, waves, vdd, before, after, start)
    old, new = decoder.expected(before), decoder.expected(after)
    label = f"{before} -> {after}"
    found = []
    for out in decoder.OUTPUTS:
        wave = waves[out.lower()]
        side = value_at(time, wave, reference) > vdd / 2
        if side != bool(old[out]):
            raise WrongOutput(f"{out} stands {'high' if side else 'low'} before the edge {label} "
                              f"at {reference * 1e9:.4g} ns")
        times = crossings(time, wave, vdd / 2, reference, stop)
        end = value_at(time, wave, stop) > vdd / 2
        if old[out] != new[out] and not times:
            raise WrongOutput(f"{out} should {'rise' if new[out] else 'fall'} after the edge {label} "
                              f"at {reference * 1e9:.4g} ns and never crosses DVDD/2")
        if end != bool(new[out]):
            raise WrongOutput(f"{out} ends {'high' if end else 'low'} after the edge {label}")
        if times:
            found.append((times[0] - reference, times[-1] - reference, out, old[out] != new[out]))
    return found


def delays(time, waves, vdd, sequence=SEQUENCE):
    """Shortest and longest D edge to output delay over the sequence, and where each falls.

    The first crossing of an output counts for the shortest delay and its
    last for the longest.
    """
    if len(sequence) < 2:
        raise BenchError("the sequence holds no transition")
    stop = stop_time(sequence)
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run stops at {time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    shortest = longest = None
    glitches = 0
    for n, (before, after) in enumerate(zip(sequence, sequence[1:])):
        start = FIRST + n * PERIOD
        end = min(start + PERIOD, stop)
        for first, last, out, changes in transition_delays(time, waves, vdd, before, after, start, end):
            glitches += not changes
            where = f"{out}, {before} -> {after}"
            if shortest is None or first < shortest[0]:
                shortest = (first, where)
            if longest is None or last > longest[0]:
                longest = (last, where)
    if shortest is None:
        raise BenchError("no output crosses DVDD/2 in the whole sequence")
    return {"delay_min_ns": shortest[0] * 1e9, "delay_max_ns": longest[0] * 1e9,
            "glitches": glitches}, shortest[1], longest[1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(log, time, waves, vdd, codes=CODES, sequence=SEQUENCE):
    """The figures, with notes on where the delays fall or why they are missing."""
    wrong = wrong_outputs(read_points(log, codes), vdd)
    result = {"errors": len(wrong)}
    notes = [f"wrong: {out} at code {code}, {volts:.4g} V" for code, out, volts in wrong[:8]]
    try:
        found, shortest, longest = delays(time, waves, vdd, sequence)
    except WrongOutput as error:
        if not wrong:
            raise
        return result, notes + [f"delays not measured: {error}"]
    result.update(found)
    return result, notes + [f"shortest delay on {shortest}", f"longest delay on {longest}"]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(folder, netlist, header, vdd, codes=CODES, sequence=SEQUENCE):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot read: {error.strerror}") from None
    ports = read_ports(text)
    folder = Path(folder)
    merged = folder / "decoder_merged.spice"
    merged.write_text(merged_subcircuit(text, "dac_decoder"))
    waves = folder / "decoder_waves.txt"
    waves.unlink(missing_ok=True)
    deck = folder / "decoder.sp"
    deck.write_text(write_deck(ports, header, merged.name, waves.name, vdd, codes, sequence))
    log = simulate(folder, deck, "decoder.log")
    time, wave = read_waves(waves)
    return figures(log, time, wave, vdd, codes, sequence)


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        result, notes = run(folder, environment("SIGNOFF_NETLIST"), environment("SIGNOFF_HEADER"), vdd)
    except (BenchError, ValueError) as error:
        print(f"decoder bench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
