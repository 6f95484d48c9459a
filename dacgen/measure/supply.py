# ------------------------------------------------------------------------------
# supply.py  supply currents of dac10_core at codes 0 and 1023
# ------------------------------------------------------------------------------
"""Run by hand: python3 -m dacgen.measure.supply NETLIST --corner NAME --out DIR.

NETLIST holds the subcircuit dac10_core and every subcircuit under it.  The
parallel fingers of every subcircuit are joined before the run, as in the
array bench.  The AVDD current is the larger of the two codes' and counts
the outputs through their loads, the reference current and the bias mirror.
Any fault stops the script with a message and a non-zero exit, and no figure
is printed.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from .cell import NUMBER, BenchError, fill
from .rows import header, read_corner, read_text
from .spice import merged_subcircuit, simulate

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "supply.sp"
CORNERS = ROOT / "signoff" / "dac10.limits.toml"
BLOCK = "dac10_core"
BITS = tuple(range(9, -1, -1))
DECK_NETS = {**{f"D{bit}": f"d{bit}" for bit in BITS}, "CLK": "clk", "IOUTP": "ioutp", "IOUTN": "ioutn",
             "IREF": "iref", "AVDD": "avdd", "DVDD": "dvdd", "VSS": "0"}
CODES = (0, 1023)
IREF = 15.64e-6
RLOAD = 500.0
PLAN_MA = 1.11
MARKER = "supply_code"

# vectors printed at each code
PRINTED = {
    "i_avdd":  "-i(vavdd)",
    "i_dvdd":  "-i(vdvdd)",
    "i_ref":   "i(viref)",
    "i_outp":  "i(vip)",
    "i_outn":  "i(vin)",
    "v_iref":  "v(iref)",
}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_ports(text):
    """Ports of dac10_core in the order of its .subckt line."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{BLOCK}\s+([^\n]*)$", text)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {BLOCK}")
    return [word for word in match[1].split() if "=" not in word]


def port_nodes(ports):
    """Deck nodes of the ports, in their order; every port of DECK_NETS exactly once."""
    upper = [port.upper() for port in ports]
    missing = [name for name in DECK_NETS if name not in upper]
    unknown = [port for port in ports if port.upper() not in DECK_NETS]
    doubled = sorted({name for name in upper if upper.count(name) > 1})
    if missing:
        raise BenchError(f"{BLOCK} has no port {', '.join(missing)}")
    if unknown:
        raise BenchError(f"{BLOCK} has the port {', '.join(unknown)}, which the bench cannot drive")
    if doubled:
        raise BenchError(f"{BLOCK} lists the port {', '.join(doubled)} more than once")
    return [DECK_NETS[name] for name in upper]


def subcircuit_names(text):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


def merged_netlist(text):
    """The netlist with the parallel fingers of every subcircuit joined."""
    for name in subcircuit_names(text):
        text = merged_subcircuit(text, re.escape(name))
    return text


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bit(code, index):
    return (code >> index) & 1


def source_lines():
    return "\n".join(f"vd{b} d{b} 0 dc 0" for b in BITS)


def operating_point_lines(vdd, codes=CODES):
    lines = []
    for code in codes:
        lines.append("")
        lines.append(f"* code {code}")
        lines += [f"alter vd{b} dc = {bit(code, b) * vdd:g}" for b in BITS]
        lines.append("op")
        lines += [f"let {name} = {expression}" for name, expression in PRINTED.items()]
        lines.append(f"echo {MARKER} {code}")
        lines.append(f"print {' '.join(PRINTED)}")
    return "\n".join(lines)


def write_deck(ports, header_path, netlist, vdd, codes=CODES):
    return fill(TEMPLATE.read_text(), {
        "HEADER": header_path, "NETLIST": netlist, "IREF": f"{IREF:g}", "RLOAD": f"{RLOAD:g}",
        "SOURCES": source_lines(), "PORTS": " ".join(port_nodes(ports)),
        "OPERATING_POINTS": operating_point_lines(vdd, codes),
    })


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def read_points(log, codes=CODES):
    """{code: {name: value}} of every operating point's printout."""
    blocks = re.split(rf"(?m)^{MARKER}\s+(\S+)\s*$", log)
    found = blocks[1::2]
    if found != [str(code) for code in codes]:
        raise BenchError(f"ngspice printed the operating points of codes {' '.join(found) or 'none'}, "
                         f"not {' '.join(map(str, codes))}")
    points = {}
    for code, text in zip(codes, blocks[2::2]):
        printed = {}
        for line in text.split("\n"):
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match and match[1].lower() in PRINTED:
                if not re.fullmatch(NUMBER, match[2]):
                    raise BenchError(f"code {code}: {match[1]} = {match[2]} is not a number")
                printed[match[1].lower()] = float(match[2])
        missing = [name for name in PRINTED if name not in printed]
        if missing:
            raise BenchError(f"code {code}: ngspice printed no {', '.join(missing)}")
        points[code] = printed
    return points


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def larger(values):
    """(key, value) of the larger value; the first key on a tie."""
    if not values:
        raise BenchError("no value to pick the larger from")
    key = max(values, key=values.get)
    return key, values[key]


def spec_limit(path=CORNERS):
    """The specification's bound on static.iavdd_ma, in mA."""
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: not TOML: {error}") from None
    found = [spec.get("max") for spec in specs if spec.get("figure") == "static.iavdd_ma"]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
        raise BenchError(f"{path} holds no single maximum for static.iavdd_ma")
    return float(found[0])


def figures(points, codes=CODES):
    """The figures in mA and uA, and a note on the code of the larger AVDD current."""
    avdd = {code: points[code]["i_avdd"] * 1e3 for code in codes}
    dvdd = {code: points[code]["i_dvdd"] * 1e3 for code in codes}
    avdd_code, avdd_ma = larger(avdd)
    _, dvdd_ma = larger(dvdd)
    result = {}
    for code in codes:
        result[f"iavdd_ma_code{code}"] = avdd[code]
    result["iavdd_ma"] = avdd_ma
    for code in codes:
        result[f"idvdd_ma_code{code}"] = dvdd[code]
    result["idvdd_ma"] = dvdd_ma
    for code in codes:
        point = points[code]
        result[f"iref_ua_code{code}"] = point["i_ref"] * 1e6
        result[f"ioutp_ma_code{code}"] = point["i_outp"] * 1e3
        result[f"ioutn_ma_code{code}"] = point["i_outn"] * 1e3
        result[f"viref_v_code{code}"] = point["v_iref"]
    spread = avdd_ma - min(avdd.values())
    notes = [f"larger AVDD current at code {avdd_code}, {spread * 1e3:.4g} uA above the other"]
    for code in codes:
        if points[code]["i_ref"] < 0.99 * IREF:
            notes.append(f"code {code}: the reference source gives {points[code]['i_ref'] * 1e6:.4g} uA, "
                         f"below {IREF * 1e6:g} uA, at its compliance limit")
    return result, notes


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(netlist, corner_name, out, corners_path=CORNERS, codes=CODES, header_path=None):
    corner = read_corner(corners_path, corner_name)
    text = read_text(netlist)
    ports = read_ports(text)
    port_nodes(ports)

    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    merged = folder / "supply_merged.spice"
    merged.write_text(merged_netlist(text))
    if header_path is None:
        header_path = folder / "supply_header.spice"
        header_path.write_text(header(corner))
    deck = folder / "supply.sp"
    deck.write_text(write_deck(ports, str(header_path), merged.name, corner.vdd, codes))
    return figures(read_points(simulate(folder, deck, "supply.log"), codes), codes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacgen.measure.supply",
                                     description="AVDD and DVDD currents of dac10_core at codes 0 and 1023")
    parser.add_argument("netlist", help="netlist holding dac10_core and its subcircuits")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="folder for the deck and its log")
    parser.add_argument("--corners", default=str(CORNERS))
    args = parser.parse_args(argv)
    try:
        limit = spec_limit(args.corners)
        result, notes = run(args.netlist, args.corner, Path(args.out).resolve(), args.corners)
    except (BenchError, ValueError) as error:
        print(f"supply bench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"spec_iavdd_ma = {limit:g}")
    print(f"plan_iavdd_ma = {PLAN_MA:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
