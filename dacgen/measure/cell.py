# ------------------------------------------------------------------------------
# cell.py  figures of one current cell from its extracted netlist
# ------------------------------------------------------------------------------
"""Run as the command of the cell bench: python3 -m dacgen.measure.cell.

It reads the extracted dac_cell from $SIGNOFF_NETLIST, finds the source
units, the cascode and the switches by their nets (extraction renumbers
devices and may swap source and drain), fills benches/cell.sp, runs ngspice
in $SIGNOFF_DIR, and prints every figure as "name = value".  Any fault stops
it with a message and a non-zero exit, and no figure is printed.  A source
unit may be a series stack, and counts by its drain-side device.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import headroom

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "cell.sp"
BIAS_CELLS = ("dac_biasgen", "dac_site", "dac_copy")
IREF_A = 16 * 1.0e-3 / 1023
CELL = "dac_cell"
PORTS = ("IOUTP", "IOUTN", "D", "CLK", "VB", "VCAS", "DVDD", "VSS")
LVT = "sky130_fd_pr__nfet_01v8_lvt"
INNER = "msky130_fd_pr__nfet_01v8_lvt"

# transient timing, filled into benches/cell.sp
PERIOD = 20e-9
STOP = 4.5 * PERIOD
# The first two transitions only set the driver's inner nodes as normal
# operation leaves them; the last two are measured.
FALLING_EDGES = (2.75 * PERIOD, 3.75 * PERIOD)
WINDOW = PERIOD / 2          # falling edge to the next rising edge
SETTLED = 0.5e-9             # averaged just before each falling edge
WAVES = ("clk", "tail", "ns", "gp", "gn", "ip", "in")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: str

    def touches(self, net):
        return net in (self.d, self.s)

    def other(self, net):
        return self.s if self.d == net else self.d


def read_cell(text, cell=CELL):
    """Ports and devices of one flat subcircuit of a SPICE text."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    ports = match[1].split()
    devices = []
    for line in match[2].split("\n"):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "c":
            continue
        if kind != "x" or len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
            raise BenchError(f"{cell} must be flat, of kit devices and capacitors: {line.strip()[:80]}")
        devices.append(Device(words[0].lower(), *words[1:6], " ".join(words[6:])))
    return ports, devices


@dataclass
class Roles:
    units: list           # every device of every stack
    stacks: list          # headroom.Stack, drain side first
    cascode: list
    switch_on: list
    ns: str
    tail: str
    gp: str
    gn: str
    vss: str


def find_ns(units, cascode):
    """The one net that every cascode finger shares with the source units."""
    unit_nets = {net for d in units for net in (d.d, d.s)}
    shared = {net for d in cascode for net in (d.d, d.s) if net in unit_nets}
    if len(shared) != 1 or not all(d.touches(next(iter(shared))) for d in cascode):
        found = ", ".join(sorted(shared)) or "none"
        raise BenchError(f"the cascode of {CELL} shares no single node NS with the source units "
                         f"(shared: {found})")
    return shared.pop()


def find_stacks(units, devices, ns, vss):
    """The source units as stacks from NS to VSS, each checked against the whole cell."""
    try:
        stacks = headroom.stacks(units, ns, vss)
    except headroom.StackError as error:
        raise BenchError(f"the source units of {CELL} do not form stacks from one drain node "
                         f"{ns} to {vss}: {error}") from None

    placed = sorted(d.name for stack in stacks for d in stack.devices)
    if placed != sorted(d.name for d in units):
        raise BenchError(f"the source units of {CELL} do not lie on exactly one stack each")

    # inner nets against devices that are no units
    for stack in stacks:
        members = {d.name for d in stack.devices}
        for net in stack.inner:
            strangers = [d.name for d in devices
                         if d.name not in members and net in (d.d, d.g, d.s, d.b)]
            if strangers:
                raise BenchError(f"inner net {net} of the unit from {stack.drain_side.name} "
                                 f"also touches {', '.join(strangers)}")

    lengths = sorted({len(stack.devices) for stack in stacks})
    if len(lengths) != 1:
        raise BenchError(f"the source units of {CELL} are stacks of unequal length "
                         f"({', '.join(map(str, lengths))} devices)")
    return stacks


def find_roles(ports, devices):
    """The cell's devices and inner nets, found from its ports alone."""
    if [p.upper() for p in ports] != list(PORTS):
        raise BenchError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    net = {p.upper(): p for p in ports}
    lvt = [d for d in devices if d.model == LVT]
    units = [d for d in lvt if d.g == net["VB"]]
    cascode = [d for d in lvt if d.g == net["VCAS"]]
    if not units or not cascode:
        raise BenchError(f"{CELL} has {len(units)} source units and {len(cascode)} cascode devices")

    ns = find_ns(units, cascode)
    stacks = find_stacks(units, devices, ns, net["VSS"])

    tail = {d.other(ns) for d in cascode}
    if len(tail) != 1:
        raise BenchError(f"the cascode of {CELL} does not join NS to one tail node")
    tail = tail.pop()

    sides = {}
    for port in ("IOUTP", "IOUTN"):
        found = [d for d in lvt if d.touches(net[port]) and d.other(net[port]) == tail]
        gates = {d.g for d in found}
        if not found or len(gates) != 1:
            raise BenchError(f"{CELL} has no single switch from the tail to {port}")
        sides[port] = (found, gates.pop())

    ordered = [d for stack in stacks for d in stack.devices]
    return Roles(ordered, stacks, cascode, sides["IOUTP"][0], ns, tail,
                 sides["IOUTP"][1], sides["IOUTN"][1], net["VSS"])


def wiring_scale(cap, pdk_root):
    """The kit's field-oxide capacitance factor at a parasitic corner, 1 at typical.

    The extracted wiring capacitance is nominal, and signoff's res and cap
    settings only select the kit's passive device models, so the bench
    scales the wiring itself by the kit's own factor for that corner.
    """
    if cap in ("typ", "nom"):
        return 1.0
    if cap not in ("low", "high"):
        raise BenchError(f"unknown parasitic corner {cap!r}")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{cap}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"(?m)^\.param sw_fox_cap = \{{1\.0\+corner_factor\*({NUMBER})\}}", text)
    if not match:
        raise BenchError(f"{path} gives no sw_fox_cap")
    return 1.0 + float(match[1])


def scaled_wiring(text, factor):
    """The netlist with every capacitor multiplied by factor."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "cC":
            if len(words) != 4 or not re.fullmatch(NUMBER, words[3]):
                raise BenchError(f"unreadable capacitor: {line.strip()[:80]}")
            line = " ".join(words[:3] + [f"{float(words[3]) * factor:.6g}"])
        lines.append(line)
    return "\n".join(lines)


def probe(instance, device):
    return f"@m.{instance}.{device.name}.{INNER}"


def bias_lines(build=None):
    """Includes of the bias cells as the generator writes them; a missing one fails."""
    build = Path(build) if build else ROOT / "build" / "dac10"
    lines = []
    for name in BIAS_CELLS:
        path = build / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; the cell bench takes its VCAS from the bias")
        lines.append(f'.include "{path.resolve()}"')
    return "\n".join(lines)


def unit_probes(stack):
    return [probe("xdc", device) for device in stack.devices]


def margin_lines(roles):
    """A let and a print of every margin that counts: one per stack, then each finger and the on switch."""
    groups = (("source", [headroom.unit_margin(unit_probes(stack)) for stack in roles.stacks]),
              ("cascode", [headroom.margin(probe("xdc", d)) for d in roles.cascode]),
              ("switch", [headroom.margin(probe("xdc", d)) for d in roles.switch_on]))
    lines = []
    for role, expressions in groups:
        for k, expression in enumerate(expressions):
            lines += [f"let margin_{role}_{k} = {expression}", f"print margin_{role}_{k}"]
    return "\n".join(lines)


def vcas_lines(roles, indent="  "):
    source = headroom.unit_margin(unit_probes(roles.stacks[0]))
    cascode = headroom.margin(probe("xdc", roles.cascode[0]))
    rule = headroom.vcas_rule(source, cascode, f"v(xdc.{roles.ns})", "vvcas")
    rule = [line.replace("dc = vcas_next", "dc = vcas_next - v(vcas_bias)") for line in rule]
    return "\n".join(indent + line for line in rule)


def fill(template, values):
    for key, value in values.items():
        template = template.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", template)
    if left:
        raise BenchError(f"the bench template has unfilled {', '.join(sorted(set(left)))}")
    return template


def write_deck(roles, header, netlist, waves, vcas_fixed=0.0):
    return fill(TEMPLATE.read_text(), {
        "HEADER": header, "NETLIST": netlist, "WAVES": waves,
        "BIAS": bias_lines(), "PRINT_MARGINS": margin_lines(roles),
        "VCAS_FIXED": f"{vcas_fixed:g}", "PERIOD": f"{PERIOD:g}", "STOP": f"{STOP:g}",
        "VCAS_RULE": vcas_lines(roles), "NS": roles.ns, "TAIL": roles.tail, "GP": roles.gp, "GN": roles.gn,
    })


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def read_printed(log):
    """{name: value} of the lines 'name = number' that ngspice printed."""
    values = {}
    for name, value in re.findall(rf"(?m)^([\w().@\[\]-]+)\s*=\s*({NUMBER})\s*$", log):
        values[name.lower()] = float(value)
    return values


def need(values, *names):
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return [values[n] for n in names]


def read_waves(path):
    """Time and the named waves from a wrdata file of (time, value) pairs."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the waveforms {path}: {error}") from None
    if data.shape[1] != 2 * len(WAVES) or data.shape[0] < 10:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"not {2 * len(WAVES)} columns of a transient")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(WAVES)}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def least_margin(margins):
    """(least margin, its device) over {device: V_ds - V_dsat}."""
    if not margins:
        raise BenchError("no device to judge the headroom on")
    name = min(margins, key=margins.get)
    return margins[name], name


def _window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or inside.sum() < 3:
        raise BenchError(f"the run does not cover {start * 1e9:.3g} ns to {stop * 1e9:.3g} ns")
    return inside


def settled(time, wave, edge):
    return float(np.mean(wave[_window(time, edge - SETTLED, edge)]))


def excursions(time, wave, edges, window=WINDOW):
    """Largest fall below and rise above the settled value after any edge."""
    fall = rise = 0.0
    for edge in edges:
        base = settled(time, wave, edge)
        part = wave[_window(time, edge, edge + window)]
        fall = max(fall, base - float(part.min()))
        rise = max(rise, float(part.max()) - base)
    return fall, rise


def tail_charge(time, current_p, current_n, edges, window=WINDOW):
    """Largest charge the tail takes from the outputs through one transition.

    The integral of max(0, I_P + I_N - I_cell), with I_cell the summed output
    current settled before the edge.
    """
    total = current_p + current_n
    worst = 0.0
    for edge in edges:
        cell = settled(time, total, edge)
        inside = _window(time, edge, edge + window)
        excess = np.clip(total[inside] - cell, 0.0, None)
        worst = max(worst, float(np.trapezoid(excess, time[inside])))
    return worst


def falling_crossing(time, wave, level, after):
    """First time after `after` at which wave falls through level."""
    index = np.nonzero((time[:-1] >= after) & (wave[:-1] > level) & (wave[1:] <= level))[0]
    if not len(index):
        raise BenchError(f"no falling crossing of {level:g} after {after * 1e9:.3g} ns")
    k = index[0]
    return float(time[k] + (wave[k] - level) / (wave[k] - wave[k + 1]) * (time[k + 1] - time[k]))


def sign_change(time, wave, after, before):
    """First zero crossing of wave, either way, between two times."""
    index = np.nonzero((time[:-1] >= after) & (time[1:] <= before)
                       & (np.sign(wave[:-1]) != np.sign(wave[1:])) & (wave[:-1] != 0))[0]
    if not len(index):
        raise BenchError(f"the switch gates never cross between {after * 1e9:.3g} ns and {before * 1e9:.3g} ns")
    k = index[0]
    return float(time[k] + wave[k] / (wave[k] - wave[k + 1]) * (time[k + 1] - time[k]))


def clock_to_cross(time, clk, gp, gn, vdd, edges, window=WINDOW):
    """Largest delay from CLK falling through vdd/2 to the switch-gate crossing."""
    worst = 0.0
    for edge in edges:
        start = falling_crossing(time, clk, vdd / 2, edge - window / 4)
        cross = sign_change(time, gp - gn, start, start + window)
        worst = max(worst, cross - start)
    return worst


def margin_figures(printed, devices):
    """The margin figures (mV) and the device with the least margin.

    devices is the number of margins the deck prints: one per unit stack,
    cascode finger and on switch.
    """
    margins = {}
    for name, value in printed.items():
        match = re.fullmatch(r"margin_((?:source|cascode|switch)_\d+)", name)
        if match:
            margins[match[1]] = value
    missing = [role for role in ("source", "cascode", "switch")
               if not any(k.startswith(role + "_") for k in margins)]
    if missing:
        raise BenchError(f"ngspice printed no headroom of the {', '.join(missing)}")
    if len(margins) != devices:
        raise BenchError(f"ngspice printed the headroom of {len(margins)} devices, not {devices}")
    margin, device = least_margin(margins)
    by_role = {role: least_margin({k: v for k, v in margins.items() if k.startswith(role + "_")})[0]
               for role in ("source", "cascode", "switch")}
    result = {"margin_mv": margin * 1e3}
    result.update({f"margin_{role}_mv": value * 1e3 for role, value in by_role.items()})
    return result, device


def figures(printed, time, waves, vdd, devices):
    """Every figure of the cell bench, from ngspice's printout and waveforms."""
    margins, device = margin_figures(printed, devices)
    current, ac_current, vcas, tail, rule = need(printed, "i(vdc_p)", "ac_current", "v(vcas)", "tail_v",
                                                 "rule_vcas")
    if ac_current == 0:
        raise BenchError("the output resistance is infinite: no AC current at IOUTP")
    dip, rise = excursions(time, waves["tail"], FALLING_EDGES)
    ns_fall, ns_rise = excursions(time, waves["ns"], FALLING_EDGES)
    result = {
        "i_cell_ua": abs(current) * 1e6,
        **margins,
        "rout_mohm": 1e-6 / abs(ac_current),
        "tail_dip_mv": dip * 1e3,
        "tail_rise_mv": rise * 1e3,
        "q_tail_fc": tail_charge(time, waves["ip"], waves["in"], FALLING_EDGES) * 1e15,
        "ns_move_mv": max(ns_fall, ns_rise) * 1e3,
        "clk_to_cross_ns": clock_to_cross(time, waves["clk"], waves["gp"], waves["gn"], vdd, FALLING_EDGES) * 1e9,
        "i_over_iref_pct": 100 * (abs(current) / IREF_A - 1),
        "vcas_v": vcas,
        "vcas_rule_v": rule,
        "vcas_error_mv": 1e3 * (vcas - rule),
        "tail_v": tail,
    }
    return result, device


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; the bench runs under signoff")
    return value


def run(folder, netlist, header, vdd, vcas_fixed=0.0, cap="typ", pdk_root=""):
    text = Path(netlist).read_text()
    roles = find_roles(*read_cell(text))
    folder = Path(folder)
    scale = wiring_scale(cap, pdk_root)
    netlist = folder / "cells_wiring.spice"
    netlist.write_text(scaled_wiring(text, scale))
    waves = folder / "cell_waves.txt"
    waves.unlink(missing_ok=True)
    deck = folder / "cell.sp"
    deck.write_text(write_deck(roles, header, netlist.name, waves.name, vcas_fixed))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start ngspice: {error}") from None
    log = done.stdout + done.stderr
    (folder / "cell.log").write_text(log)
    errors = [l for l in log.split("\n") if re.search(r"(?i)^\s*error|fatal|aborted|timestep too small", l)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {(errors or ['see cell.log'])[0].strip()}")
    printed = read_printed(log)
    tail_key = f"v(xdc.{roles.tail})".lower()
    printed["tail_v"] = need(printed, tail_key)[0]
    time, wave = read_waves(waves)
    counted = len(roles.stacks) + len(roles.cascode) + len(roles.switch_on)
    result, device = figures(printed, time, wave, vdd, counted)
    result["wire_cap_scale"] = scale
    return result, device


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        vcas_fixed = float(os.environ.get("SIGNOFF_VCAS_FIXED") or 0)
        result, device = run(folder, environment("SIGNOFF_NETLIST"), environment("SIGNOFF_HEADER"),
                             vdd, vcas_fixed, environment("SIGNOFF_CAP"), environment("PDK_ROOT"))
    except (BenchError, ValueError) as error:
        print(f"cell bench: {error}", file=sys.stderr)
        return 1
    print(f"least margin on {device}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
