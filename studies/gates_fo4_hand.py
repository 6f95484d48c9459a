#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gates_fo4_hand.py  FO4 delay of dac_inv_1 by hand against the bench
# ------------------------------------------------------------------------------
"""Run from the project's root as python3 studies/gates_fo4_hand.py CORNER OUT.

It needs build/extracted/dac_inv_1.spice (signoff extract signoff/dac10.toml
dac_inv_1).  The kit's two devices of the inverter, with the extracted
junction areas, give their currents, threshold and capacitances from
ngspice operating points.  The estimate of each output edge is

    t = 0.69 R_on C_load + (1/2 - (1 - V_th/V_DD) / (1 + alpha)) t_in

with R_on the mean of V/I at V_ds = V_DD and V_DD/2 (V_gs = V_DD), and the
second term the input-ramp term of Sakurai and Newton (Alpha-power law
MOSFET model and its applications to CMOS inverter delay, IEEE JSSC 25(2),
1990, section IV).  alpha comes from the currents at V_gs = V_DD and
0.75 V_DD.  The input ramp t_in is the driver's own output edge, taken as
2.2 R_on C_load over 80 % of the swing.  C_load is four inputs and the
gate's own output: gate capacitance averaged over both input levels, drain
junctions, the extracted wiring, and every input-to-output coupling counted
twice for the Miller effect.  The bench (dacgen.measure.gates) then runs the
same extracted netlist, and both are printed.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# project root ahead of any installed copy
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dacgen.measure import gates as bench                    # noqa: E402
from dacgen.measure.cell import NUMBER, read_printed, wiring_scale   # noqa: E402
from dacgen.measure.rows import header, read_corner           # noqa: E402

CELL = "dac_inv_1"
LOADS = bench.FAN_OUT
RAMP = 2.2 / 0.8          # 10 % to 90 % of an RC edge, as a straight ramp over the whole swing
KINDS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
QUANTITIES = ("cgg", "cgdo", "capbd", "vth")


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def devices(text):
    """{"n": params, "p": params} of the extracted inverter's two devices."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        for kind, model in KINDS.items():
            if len(words) > 6 and words[5] == model:
                if kind in found:
                    raise StudyError(f"{CELL} holds more than one {model}")
                found[kind] = " ".join(words[6:])
    if set(found) != set(KINDS):
        raise StudyError(f"{CELL} holds {sorted(found)} devices, not one NMOS and one PMOS")
    return found


def wiring(text, scale):
    """(capacitance on the input, on the output, between them) of the extracted wiring, in F."""
    touching = {"A": 0.0, "Y": 0.0}
    across = 0.0
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4 or not re.fullmatch(NUMBER, words[3]):
            raise StudyError(f"unreadable capacitor: {line.strip()}")
        nets, value = {words[1], words[2]}, float(words[3]) * scale
        if nets == {"A", "Y"}:
            across += value
        else:
            for net in nets & set(touching):
                touching[net] += value
    return touching["A"], touching["Y"], across


# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------

def kit_deck(corner_header, params, vdd):
    """An ngspice deck that prints both devices' currents and, at both input levels, their capacitances."""
    probes = " ".join(f"@m.x{kind}.m{KINDS[kind]}[{q}]" for kind in KINDS for q in QUANTITIES)
    return f"""* kit figures of the inverter's devices
{corner_header}
vdd vdd 0 {vdd:g}
vdn dn 0 {vdd:g}
vgn gn 0 {vdd:g}
vdp dp 0 0
vgp gp 0 0
xin dn gn 0 0 {KINDS['n']} {params['n']}
xip dp gp vdd vdd {KINDS['p']} {params['p']}
va a 0 0
xn y a 0 0 {KINDS['n']} {params['n']}
xp y a vdd vdd {KINDS['p']} {params['p']}
.control
set num_threads=1
op
let n_full = -i(vdn)
let p_full = i(vdp)
print n_full p_full {probes}
alter vdn dc = {vdd / 2:g}
alter vdp dc = {vdd / 2:g}
op
let n_half = -i(vdn)
let p_half = i(vdp)
print n_half p_half
alter vdn dc = {vdd:g}
alter vdp dc = 0
alter vgn dc = {0.75 * vdd:g}
alter vgp dc = {0.25 * vdd:g}
alter va dc = {vdd:g}
op
let n_low = -i(vdn)
let p_low = i(vdp)
print n_low p_low {probes}
.endc
.end
"""


def read_kit(log):
    """Currents at each point, and each capacitance and threshold at input low and high."""
    values = {}
    printed = read_printed(log)
    for name in ("n_full", "p_full", "n_half", "p_half", "n_low", "p_low"):
        if name not in printed:
            raise StudyError(f"ngspice printed no {name}")
        values[name] = printed[name]
    for kind in KINDS:
        for quantity in QUANTITIES:
            found = re.findall(rf"(?m)^@m\.x{kind}\.m{KINDS[kind]}\[{quantity}\]\s*=\s*({NUMBER})\s*$", log)
            if len(found) != 2:
                raise StudyError(f"ngspice printed {len(found)} values of {quantity} of the {kind}fet, not 2")
            values[f"{kind}_{quantity}"] = [float(value) for value in found]
    return values


def run_kit(folder, text, corner_header, vdd):
    deck = folder / "hand.sp"
    deck.write_text(kit_deck(corner_header, devices(text), vdd))
    done = subprocess.run(["ngspice", "-b", "-D", "ngbehavior=hsa", "-D", "num_threads=1", deck.name],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "hand.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise StudyError(f"ngspice failed on the kit deck (exit {done.returncode}); see {folder / 'hand.log'}")
    return read_kit(log)


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def on_resistance(vdd, full, half):
    return (vdd / full + vdd / 2 / half) / 2


def alpha(vdd, vth, full, low):
    """The alpha-power exponent from the currents at V_gs = V_DD and 0.75 V_DD."""
    return math.log(full / low) / math.log((vdd - vth) / (0.75 * vdd - vth))


def estimate(kit, vdd, wire_in, wire_out, wire_across):
    """Every figure of the hand estimate, delays in s."""
    mean = lambda values: sum(values) / len(values)
    overlap = kit["n_cgdo"][0] + kit["p_cgdo"][0]
    c_in = mean([n + p for n, p in zip(kit["n_cgg"], kit["p_cgg"])]) + overlap + wire_in + wire_across
    c_out = mean([n + p for n, p in zip(kit["n_capbd"], kit["p_capbd"])]) + 2 * overlap + wire_out + 2 * wire_across
    c_load = LOADS * c_in + c_out
    r_n = on_resistance(vdd, kit["n_full"], kit["n_half"])
    r_p = on_resistance(vdd, kit["p_full"], kit["p_half"])
    figures = {"r_n": r_n, "r_p": r_p, "c_in": c_in, "c_out": c_out, "c_load": c_load}
    # the output rises through the PMOS while the driver's NMOS pulls the input down, and the reverse
    for edge, own, driver in (("rise", "p", r_n), ("fall", "n", r_p)):
        vth = abs(mean(kit[f"{own}_vth"]))
        power = alpha(vdd, vth, kit[f"{own}_full"], kit[f"{own}_low"])
        ramp = RAMP * driver * c_load
        step = 0.69 * (r_p if own == "p" else r_n) * c_load
        figures[f"alpha_{own}"] = power
        figures[f"vth_{own}"] = vth
        figures[f"step_{edge}"] = step
        figures[f"ramp_{edge}"] = ramp
        figures[edge] = step + (0.5 - (1 - vth / vdd) / (1 + power)) * ramp
    return figures


def main(corner_name, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    corners = ROOT / "signoff" / "dac10.limits.toml"
    pdk_root = os.environ.get("PDK_ROOT", "")
    corner = read_corner(corners, corner_name)
    scale = wiring_scale(corner.cap, pdk_root)
    text = netlist.read_text()
    kit = run_kit(out, text, header(corner), corner.vdd)
    hand = estimate(kit, corner.vdd, *wiring(text, scale))
    result, _ = bench.run(CELL, corner_name, out / "bench", netlist, corners, pdk_root)

    print(f"corner {corner_name}: R_on {hand['r_n'] / 1e3:.2f} kohm (NMOS), {hand['r_p'] / 1e3:.2f} kohm (PMOS); "
          f"alpha {hand['alpha_n']:.2f}, {hand['alpha_p']:.2f}; V_th {hand['vth_n']:.3f} V, {hand['vth_p']:.3f} V")
    print(f"C_in {hand['c_in'] * 1e15:.2f} fF, C_out {hand['c_out'] * 1e15:.2f} fF, "
          f"C_load {hand['c_load'] * 1e15:.2f} fF")
    for edge in ("rise", "fall"):
        measured = result[f"fo4_{edge}_ps"]
        print(f"{edge}: step {hand[f'step_{edge}'] * 1e12:.1f} ps, input ramp {hand[f'ramp_{edge}'] * 1e12:.1f} ps, "
              f"hand {hand[edge] * 1e12:.1f} ps, bench {measured:.1f} ps, bench / hand {measured / (hand[edge] * 1e12):.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 studies/gates_fo4_hand.py CORNER OUT")
    try:
        sys.exit(main(*sys.argv[1:]))
    except (StudyError, bench.BenchError) as error:
        sys.exit(f"gates_fo4_hand: {error}")
