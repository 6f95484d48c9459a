# ------------------------------------------------------------------------------
# driver.py  deglitch driver fall delay and its device sizes
# ------------------------------------------------------------------------------
"""A falling switch gate (GP) is discharged through the delay device M3 over
the input device M5, and M3 conducts only once the opposite gate (GN) has
been pulled up by M2.  The fall delay is the solution of the two gate-node
equations, started from the gates as the input edge leaves them, with every
figure measured on the kit.  Equation (4) of the 10-bit 210 MHz WLAN DAC
paper (section II.3), applied to the pair as one device, is kept as the step
model for comparison."""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .layout.devices import BINS
from .mismatch import MismatchError, library, read_table, run_decks, sqrt_fit
from .spec import KITS


class DriverError(MismatchError):
    pass


class OutsideBins(DriverError):
    """The target fall delay needs an input device outside the kit's bins."""


KIT      = "sky130A"
PREFIX   = KITS[KIT].prefix
NMOS     = "nfet_01v8"
NMOS_LVT = "nfet_01v8_lvt"
PMOS     = "pfet_01v8"

LENGTH_UM = 0.15
NARROWEST_UM, WIDEST_UM = BINS[NMOS]["w"]
GRID_UM   = 0.01

SWEEP_STEP_V      = 0.01
LEAST_POINTS      = 3
LOAD_POINTS       = 9
EDGE_POINTS       = 17
RISE_POINTS       = 9
LOAD_FREQUENCY_HZ = 1e6
OUTPUT_DROP_V     = 0.5       # switch drains at the supply less this

# Gates are held this far off the rails in the edge and rise decks.  With a
# device conducting at exactly zero V_ds the kit's charge model returns
# erratic capacitances (GP's total jumps between 2.5 fF and 4.1 fF).
RAIL_OFFSET_V = 0.001

# gate-node integration and width search
STEPS_PER_TAU    = 40
MAX_STEPS        = 100000
WIDTH_ITERATIONS = 60

# The model's fall delay at tt with M3/M4 at 0.42/0.15 and M5/M6 at 0.5/0.15,
# the sizes the cell bench was run with, from the figures design() measures
# (52.82 ps).  One ps moves M5/M6 by about 0.03 um, so the target is kept to
# 0.1 ps, which holds the solved width within 0.005 um of 0.50.
TARGET_FALL_PS = 52.8

DELAY_RULE = "narrowest bin, so the falling gate waits for the rising one"
INPUT_RULE = ("series pair with a rising upper gate, lifted start and coupled gates, "
              "solved for the target fall delay at tt")


@dataclass(frozen=True)
class Network:
    """The two switch gates as a capacitance network, with the edge's steps.

    c_fall is GP's capacitance (F) as it falls, c_rise GN's as it rises and
    c_mutual the part of each that is to the other gate.  lift and dip are the
    steps of GP up and GN down at the input edge, as fractions of the supply.
    """
    c_fall: float
    c_rise: float
    c_mutual: float
    lift: float
    dip: float


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def device_lines(name, kind, size, d, g, s, b):
    """One instance per finger, never an m= multiplier."""
    fingers = size["fingers"]
    for finger in range(fingers):
        label = name if fingers == 1 else f"{name}_{finger}"
        yield f"{label} {d} {g} {s} {b} {PREFIX}{kind} w={size['w_um']:g} l={size['l_um']:g}"


def control(analysis, table, columns):
    return [".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            *analysis,
            f"wrdata {table} {columns}",
            "quit 0",
            ".endc",
            ".end"]


def sweep_points(corner):
    return int(round(corner.vdd / SWEEP_STEP_V)) + 1


def sweep_deck(corner, pullup_size, models):
    """The delay device and the pull-up in saturation, and M1 driven backwards.

    The sweep source sets V_gs of the NMOS, V_sg of the PMOS and, for the
    third device, how far its drain sits above the supply with its gate at
    the supply, as GP does after the input edge.
    """
    pullup = f"w={pullup_size['w_um']:g} l={pullup_size['l_um']:g}"
    lines = [f"* driver kit figures at {corner.name}: {NMOS} {NARROWEST_UM:g}/{LENGTH_UM:g}, "
             f"{PMOS} {pullup_size['w_um']:g}/{pullup_size['l_um']:g}, {corner.process}, "
             f"{corner.vdd:g} V, {corner.temp:g} C",
             f".lib {models} {corner.process}",
             f".temp {corner.temp:g}",
             "vg g 0 0",
             f"vd d 0 {corner.vdd:g}",
             "vm0 d d0 0",
             f"xm0 d0 g 0 0 {PREFIX}{NMOS} w={NARROWEST_UM:g} l={LENGTH_UM:g}",
             "ep pg 0 d g 1",
             "vm1 d s1 0",
             f"xm1 0 pg s1 d {PREFIX}{PMOS} {pullup}",
             "er r d g 0 1",
             "vm2 r r0 0",
             f"xm2 r0 d d d {PREFIX}{PMOS} {pullup}"]
    lines += control([f"dc vg 0 {corner.vdd:g} {SWEEP_STEP_V:g}"],
                     f"driver_sweep_{corner.name}.txt", "i(vm0) i(vm1) i(vm2)")
    return "\n".join(lines) + "\n"


def cell_lines(corner, switch, pullup, tail_current, models, title):
    """Header, supply, switch bias and M1 to M6 with both switches.

    M5, M6 set only the inner nodes, so they are drawn at the narrowest bin.
    """
    narrow = {"w_um": NARROWEST_UM, "l_um": LENGTH_UM, "fingers": 1}
    vdd = corner.vdd
    lines = [f"* driver {title} at {corner.name}: switch {switch['w_um']:g}/{switch['l_um']:g} "
             f"x {switch['fingers']}, {corner.process}, {vdd:g} V, {corner.temp:g} C",
             f".lib {models} {corner.process}",
             f".temp {corner.temp:g}",
             f"vdvdd dvdd 0 {vdd:g}",
             f"vioutp ioutp 0 {vdd - OUTPUT_DROP_V:g}",
             f"vioutn ioutn 0 {vdd - OUTPUT_DROP_V:g}",
             f"itail tail 0 {tail_current:.6g}"]
    for name, kind, size, d, g, s, b in (
            ("xmsp", NMOS_LVT, switch, "ioutp", "gp", "tail", "0"),
            ("xmsn", NMOS_LVT, switch, "ioutn", "gn", "tail", "0"),
            ("xm1", PMOS, pullup, "gp", "qb", "dvdd", "dvdd"),
            ("xm2", PMOS, pullup, "gn", "q", "dvdd", "dvdd"),
            ("xm3", NMOS, narrow, "gp", "gn", "mp", "0"),
            ("xm4", NMOS, narrow, "gn", "gp", "mn", "0"),
            ("xm5", NMOS, narrow, "mp", "qb", "0", "0"),
            ("xm6", NMOS, narrow, "mn", "q", "0", "0")):
        lines.extend(device_lines(name, kind, size, d, g, s, b))
    return lines


def capacitance(source, sign="-"):
    return f"{sign}imag(i({source})) / (2 * pi * {LOAD_FREQUENCY_HZ:g})"


def ac_run():
    return f"  ac lin 1 {LOAD_FREQUENCY_HZ:g} {LOAD_FREQUENCY_HZ:g}"


def load_deck(corner, switch, pullup, tail_current, models):
    """GP held by a source with QB high and Q low, its capacitance read by AC."""
    vdd = corner.vdd
    lines = cell_lines(corner, switch, pullup, tail_current, models, "switch-gate load")
    lines += [f"vqb qb 0 {vdd:g}",
              "vq q 0 0",
              f"vgp gp 0 dc {vdd:g} ac 1"]

    # the loop keeps its results in the constants plot; a new plot then
    # takes the gate voltage as its scale for wrdata
    step = vdd / 2 / (LOAD_POINTS - 1)
    analysis = [f"let points = {LOAD_POINTS}",
                "let bias = vector(points)",
                "let cap = vector(points)",
                "let k = 0",
                "while k < points",
                f"  let v = {vdd:g} - {step:g} * k",
                "  alter vgp dc = v",
                ac_run(),
                "  let bias[k] = v",
                f"  let cap[k] = {capacitance('vgp')}",
                "  let k = k + 1",
                "end",
                "setplot new",
                "let gate = bias",
                "let load = cap"]
    lines += control(analysis, "driver_load.txt", "load")
    return "\n".join(lines) + "\n"


def edge_deck(corner, switch, pullup, tail_current, models):
    """Both gates held just outside where the edge finds them, the input swept across it.

    At each input level three AC runs read the charge the complementary
    input couples onto each gate, and each gate's total and mutual
    capacitance.  Q carries the input's AC at 180 degrees, as it falls.
    """
    vdd = corner.vdd
    lines = cell_lines(corner, switch, pullup, tail_current, models, "input-edge coupling")
    lines += ["vqb qb 0 dc 0 ac 1",
              f"vq q 0 dc {vdd:g} ac 1 180",
              f"vgp gp 0 dc {vdd + RAIL_OFFSET_V:g} ac 0",
              f"vgn gn 0 dc {-RAIL_OFFSET_V:g} ac 0"]
    step = vdd / (EDGE_POINTS - 1)
    columns = ("coupled_gp", "coupled_gn", "total_gp", "total_gn", "mutual")
    analysis = [f"let points = {EDGE_POINTS}",
                "let bias = vector(points)",
                *(f"let {name}_k = vector(points)" for name in columns),
                "let k = 0",
                "while k < points",
                f"  let v = {step:g} * k",
                "  alter vqb dc = v",
                f"  alter vq dc = {vdd:g} - v",
                "  let bias[k] = v",

                # input edge
                "  alter vqb acmag = 1",
                "  alter vq acmag = 1",
                "  alter vgn acmag = 0",
                ac_run(),
                f"  let coupled_gp_k[k] = {capacitance('vgp', '')}",
                f"  let coupled_gn_k[k] = {capacitance('vgn')}",

                # GP alone
                "  alter vqb acmag = 0",
                "  alter vq acmag = 0",
                "  alter vgp acmag = 1",
                ac_run(),
                f"  let total_gp_k[k] = {capacitance('vgp')}",
                f"  let mutual_k[k] = {capacitance('vgn', '')}",

                # GN alone
                "  alter vgp acmag = 0",
                "  alter vgn acmag = 1",
                ac_run(),
                f"  let total_gn_k[k] = {capacitance('vgn')}",
                "  let k = k + 1",
                "end",
                "setplot new",
                "let input = bias",
                *(f"let {name} = {name}_k" for name in columns)]
    lines += control(analysis, "driver_edge.txt", " ".join(columns))
    return "\n".join(lines) + "\n"


def rise_span(corner):
    return RAIL_OFFSET_V, corner.vdd - RAIL_OFFSET_V


def rise_deck(corner, switch, pullup, tail_current, models):
    """GN swept across its rise with QB high, Q low and GP held at the supply."""
    vdd = corner.vdd
    lines = cell_lines(corner, switch, pullup, tail_current, models, "rising-gate load")
    low, high = rise_span(corner)
    lines += [f"vqb qb 0 {vdd:g}",
              "vq q 0 0",
              f"vgp gp 0 {vdd:g}",
              f"vgn gn 0 dc {low:g} ac 1"]
    step = (high - low) / (RISE_POINTS - 1)
    analysis = [f"let points = {RISE_POINTS}",
                "let bias = vector(points)",
                "let cap = vector(points)",
                "let share = vector(points)",
                "let k = 0",
                "while k < points",
                f"  let v = {low:g} + {step:g} * k",
                "  alter vgn dc = v",
                ac_run(),
                "  let bias[k] = v",
                f"  let cap[k] = {capacitance('vgn')}",
                f"  let share[k] = {capacitance('vgp', '')}",
                "  let k = k + 1",
                "end",
                "setplot new",
                "let gate = bias",
                "let load = cap",
                "let mutual = share"]
    lines += control(analysis, "driver_rise.txt", "load mutual")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------

def square_law(vgs, current, w_um, l_um, window):
    """k' (A/V2) and V_T (V) from the points with V_gs inside the window (V)."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    inside = (vgs >= window[0] - 1e-9) & (vgs <= window[1] + 1e-9)
    count = int(np.count_nonzero(inside))
    if count < LEAST_POINTS:
        raise DriverError(f"the sweep holds {count} points between {window[0]:g} V and "
                          f"{window[1]:g} V; {LEAST_POINTS} or more are needed")
    return sqrt_fit(vgs[inside], current[inside], w_um, l_um)


def kit_figures(folder, corner, pullup):
    """(k_n', V_Tn), (k_p', |V_Tp|) and M1's reverse current against GP above the supply."""
    path = Path(folder) / f"driver_sweep_{corner.name}.txt"
    vgs, current = read_table(path, ["i(vm0)", "i(vm1)", "i(vm2)"], sweep_points(corner))
    checked_bias(path, vgs, 0.0, corner.vdd)
    window = (corner.vdd / 2, corner.vdd)
    nmos = square_law(vgs, current[:, 0], NARROWEST_UM, LENGTH_UM, window)
    pmos = square_law(vgs, current[:, 1], pullup["w_um"] * pullup["fingers"], pullup["l_um"], window)
    return nmos, pmos, (vgs, current[:, 2])


def checked_bias(path, bias, start, stop):
    expected = np.linspace(start, stop, len(bias))
    if not np.allclose(bias, expected, atol=1e-6):
        raise DriverError(f"{path}: the swept voltages are not {start:g} V to {stop:g} V")


def charge_average(bias, cap):
    charge = np.sum((cap[1:] + cap[:-1]) / 2 * np.abs(np.diff(bias)))
    return float(charge / abs(bias[-1] - bias[0]))


def load_capacitance(folder, corner):
    """Charge-equivalent capacitance (F) of GP from the supply to half of it."""
    path = Path(folder) / "driver_load.txt"
    bias, cap = read_table(path, ["load"], LOAD_POINTS)
    checked_bias(path, bias, corner.vdd, corner.vdd / 2)
    if not np.all(cap > 0):
        raise DriverError(f"{path}: a capacitance is not positive")
    return charge_average(bias, cap[:, 0])


def rise_loads(folder, corner):
    """GN's capacitance and its part to GP (F), charge averages over GN's rise."""
    path = Path(folder) / "driver_rise.txt"
    bias, table = read_table(path, ["load", "mutual"], RISE_POINTS)
    checked_bias(path, bias, *rise_span(corner))
    if not np.all(table > 0):
        raise DriverError(f"{path}: a capacitance is not positive")
    return charge_average(bias, table[:, 0]), charge_average(bias, table[:, 1])


def edge_steps(folder, corner):
    """GP's lift and GN's dip at the input edge, as fractions of the supply.

    The gates float during an ideal edge, so their charge only moves between
    capacitances.  At each input level the two-gate network is solved for the
    gates' slopes against the input, and the slopes are integrated.
    """
    path = Path(folder) / "driver_edge.txt"
    names = ["coupled_gp", "coupled_gn", "total_gp", "total_gn", "mutual"]
    bias, table = read_table(path, names, EDGE_POINTS)
    checked_bias(path, bias, 0.0, corner.vdd)
    coupled_gp, coupled_gn, total_gp, total_gn, mutual = table.T
    if not (np.all(total_gp > 0) and np.all(total_gn > 0)):
        raise DriverError(f"{path}: a gate's total capacitance is not positive")
    determinant = total_gp * total_gn - mutual ** 2
    if not np.all(determinant > 0):
        raise DriverError(f"{path}: a mutual capacitance is not below both gates' totals")
    rise_gp = (total_gn * coupled_gp - mutual * coupled_gn) / determinant
    fall_gn = (total_gp * coupled_gn - mutual * coupled_gp) / determinant
    lift, dip = (float(np.sum((slope[1:] + slope[:-1]) / 2 * np.diff(bias)) / corner.vdd)
                 for slope in (rise_gp, fall_gn))
    return lift, dip


# ------------------------------------------------------------------------------
# Step model, equation (4)
# ------------------------------------------------------------------------------

def series_ratio(*sizes):
    """W/L of one device that carries the current of the series stack."""
    return 1 / sum(size["l_um"] / (size["w_um"] * size["fingers"]) for size in sizes)


def step_fall_delay(c_load, k_prime, ratio, vtn, vdd):
    """Seconds from the input step to GP through half the supply, both gates stepped."""
    values = {"C_load": c_load, "k_n'": k_prime, "W/L": ratio, "V_Tn": vtn, "supply": vdd}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise DriverError(f"the fall delay needs a positive {name}, not {value!r}")
    if not vtn < vdd:
        raise DriverError(f"V_Tn {vtn:.3f} V is not below the supply ({vdd:g} V)")
    overdrive = vdd - vtn
    k = k_prime * ratio

    # saturated down to the 50 % point when V_Tn is above half the supply
    if overdrive <= vdd / 2:
        return c_load * vdd / (k * overdrive ** 2)
    return c_load / (k * overdrive) * (2 * vtn / overdrive + math.log(4 * overdrive / vdd - 1))


# ------------------------------------------------------------------------------
# Gate-node model
# ------------------------------------------------------------------------------

def aspect(size):
    return size["w_um"] * size["fingers"] / size["l_um"]


def half_square(u):
    return u * u / 2 if u > 0 else 0.0


def pair_current(v_drain, v_upper, v_lower, k_upper, k_lower, vtn):
    """Current (A) of the upper device over the lower one, both gates given.

    With the symmetric square law the inner node solves one quadratic.  The
    lower device is linear unless the inner node passes its overdrive.
    """
    upper = v_upper - vtn
    lower = v_lower - vtn
    if upper <= 0 or lower <= 0 or v_drain <= 0:
        return 0.0
    a = (k_upper + k_lower) / 2
    b = k_upper * upper + k_lower * lower
    c = k_upper * (half_square(upper) - half_square(upper - v_drain))
    inner = 2 * c / (b + math.sqrt(max(b * b - 4 * a * c, 0.0)))
    if inner >= lower:
        return k_lower * half_square(lower)
    return k_lower * (lower * inner - inner * inner / 2)


def pullup_current(v_out, k, vtp, vdd):
    """Current (A) of a PMOS with its gate at 0 V from the supply into v_out."""
    return k * (half_square(vdd - vtp) - half_square(v_out - vtp))


def reverse_current(rise, volts, amps):
    """M1's current (A) from GP back into the supply, GP rise volts above it."""
    if rise <= 0:
        return 0.0
    index = bisect.bisect_right(volts, rise)
    if index >= len(volts):
        raise DriverError(f"GP rises {rise:.3f} V above the supply, past the end of M1's "
                          f"reverse sweep ({volts[-1]:g} V)")
    share = (rise - volts[index - 1]) / (volts[index] - volts[index - 1])
    return amps[index - 1] + share * (amps[index] - amps[index - 1])


def checked_model(network, figures, sizes, vdd):
    (kn, vtn), (kp, vtp), (volts, amps) = figures
    values = {"GP capacitance": network.c_fall, "GN capacitance": network.c_rise,
              "k_n'": kn, "k_p'": kp, "supply": vdd}
    values.update({f"{role} W/L": aspect(size) for role, size in sizes.items()})
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise DriverError(f"the fall delay needs a positive {name}, not {value!r}")
    if not (math.isfinite(network.c_mutual) and 0 <= network.c_mutual ** 2 < network.c_fall * network.c_rise):
        raise DriverError(f"the mutual capacitance {network.c_mutual!r} F is not between 0 and "
                          f"the gates' own capacitances")
    for name, value in (("lift", network.lift), ("dip", network.dip)):
        if not (math.isfinite(value) and 0 <= value < 1):
            raise DriverError(f"the {name} must be a fraction of the supply from 0 to 1, not {value!r}")
    for name, value in (("V_Tn", vtn), ("V_Tp", vtp)):
        if not (math.isfinite(value) and value < vdd):
            raise DriverError(f"{name} {value!r} V is not below the supply ({vdd:g} V)")
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if not (volts.ndim == 1 and volts.shape == amps.shape and len(volts) >= 2
            and np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))
            and volts[0] == 0 and np.all(np.diff(volts) > 0)):
        raise DriverError("M1's reverse sweep must hold finite currents at rising voltages from 0 V")
    return volts.tolist(), amps.tolist()


def fall_delay(network, figures, delay, driver_input, pullup, vdd):
    """Seconds from an ideal input edge to GP falling through half the supply.

    figures holds (k_n', V_Tn), (k_p', |V_Tp|) and M1's reverse sweep as
    returned by kit_figures.  GP starts lifted and GN dipped by the edge.  GN
    then rises through M2, while M3 over M5 and, above the supply, M1
    discharge GP, the two gates tied by their mutual capacitance.
    """
    sizes = {"M3": delay, "M5": driver_input, "M2": pullup}
    volts, amps = checked_model(network, figures, sizes, vdd)
    (kn, vtn), (kp, vtp), _ = figures
    k_upper, k_lower, k_pullup = kn * aspect(delay), kn * aspect(driver_input), kp * aspect(pullup)
    c_fall, c_rise, c_mutual = network.c_fall, network.c_rise, network.c_mutual
    determinant = c_fall * c_rise - c_mutual ** 2

    def slopes(v_gp, v_gn):
        down = (pair_current(v_gp, v_gn, vdd, k_upper, k_lower, vtn)
                + reverse_current(v_gp - vdd, volts, amps))
        up = pullup_current(v_gn, k_pullup, vtp, vdd)
        return ((c_mutual * up - c_rise * down) / determinant,
                (c_fall * up - c_mutual * down) / determinant)

    # step from the faster of the pull-up and the pair
    k_series = kn * series_ratio(delay, driver_input)
    taus = (determinant / c_fall / (k_pullup * (vdd - vtp)),
            determinant / c_rise / (k_series * (vdd - vtn)))
    step = min(taus) / STEPS_PER_TAU

    # fourth-order Runge-Kutta until GP passes half the supply
    v_gp, v_gn = vdd * (1 + network.lift), -vdd * network.dip
    half = vdd / 2
    for count in range(MAX_STEPS):
        p1, n1 = slopes(v_gp, v_gn)
        p2, n2 = slopes(v_gp + step / 2 * p1, v_gn + step / 2 * n1)
        p3, n3 = slopes(v_gp + step / 2 * p2, v_gn + step / 2 * n2)
        p4, n4 = slopes(v_gp + step * p3, v_gn + step * n3)
        v_next = v_gp + step / 6 * (p1 + 2 * p2 + 2 * p3 + p4)
        if v_next <= half:
            return (count + (v_gp - half) / (v_gp - v_next)) * step
        v_gp, v_gn = v_next, v_gn + step / 6 * (n1 + 2 * n2 + 2 * n3 + n4)
    raise DriverError(f"GP does not fall through half the supply in {MAX_STEPS} steps "
                      f"({MAX_STEPS * step * 1e12:.0f} ps)")


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def size_driver(target_s, network, figures, pullup, vdd):
    """M3/M4 and M5/M6 for a target fall delay (s) at one corner."""
    delay = {"w_um": NARROWEST_UM, "l_um": LENGTH_UM, "fingers": 1, "rule": DELAY_RULE}
    if not (math.isfinite(target_s) and target_s > 0):
        raise DriverError(f"the target fall delay must be positive, not {target_s!r}")

    def fall(width):
        return fall_delay(network, figures, delay, {"w_um": width, "l_um": LENGTH_UM, "fingers": 1}, pullup, vdd)

    # a wider input device always falls faster, so the bins bound the delay
    slowest, fastest = fall(NARROWEST_UM), fall(WIDEST_UM)
    target_ps = target_s * 1e12
    if not fastest * (1 - 1e-9) <= target_s <= slowest * (1 + 1e-9):
        raise OutsideBins(f"a fall of {target_ps:.1f} ps needs M5/M6 outside the {NMOS} bins "
                          f"({NARROWEST_UM:g} um to {WIDEST_UM:g} um give {slowest * 1e12:.1f} ps "
                          f"to {fastest * 1e12:.1f} ps)")

    # bisection on the logarithm of the width
    low, high = NARROWEST_UM, WIDEST_UM
    for _ in range(WIDTH_ITERATIONS):
        if high - low < GRID_UM / 100:
            break
        middle = math.sqrt(low * high)
        if fall(middle) > target_s:
            low = middle
        else:
            high = middle
    width = min(max(round(round((low + high) / 2 / GRID_UM) * GRID_UM, 2), NARROWEST_UM), WIDEST_UM)
    return delay, {"w_um": width, "l_um": LENGTH_UM, "fingers": 1, "rule": INPUT_RULE}


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def checked_size(size, role):
    try:
        w_um, l_um, fingers = size["w_um"], size["l_um"], size["fingers"]
    except (KeyError, TypeError):
        raise DriverError(f"the {role} needs w_um, l_um and fingers, not {size!r}") from None
    for name, value in (("w_um", w_um), ("l_um", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DriverError(f"the {role}'s {name} must be a positive number, not {value!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DriverError(f"the {role}'s fingers must be a whole number of 1 or more, not {fingers!r}")
    return {"w_um": float(w_um), "l_um": float(l_um), "fingers": fingers}


def design(corners, folder, jobs, switch, pullup, tail_current):
    """Sizes of M3/M4 and M5/M6 and both models' fall delays at every corner.

    switch and pullup are the sizes of MSP/MSN and M1/M2; tail_current (A)
    is the cell's current, which biases the switch pair.
    """
    switch = checked_size(switch, "switch")
    pullup = checked_size(pullup, "pull-up")
    if not (math.isfinite(tail_current) and tail_current > 0):
        raise DriverError(f"the tail current must be positive, not {tail_current!r}")
    tt = next((corner for corner in corners if corner.name == "tt"), None)
    if tt is None:
        raise DriverError("the corner list has no tt corner")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = library(KIT)

    # kit runs, stale tables removed first
    decks = [(f"driver_sweep_{corner.name}", sweep_deck(corner, pullup, models)) for corner in corners]
    decks += [("driver_load", load_deck(tt, switch, pullup, tail_current, models)),
              ("driver_edge", edge_deck(tt, switch, pullup, tail_current, models)),
              ("driver_rise", rise_deck(tt, switch, pullup, tail_current, models))]
    for name, _ in decks:
        (folder / f"{name}.txt").unlink(missing_ok=True)
    run_decks(folder, decks, jobs)

    # the network is measured at tt and used at every corner
    figures, network = read_runs(folder, corners, pullup)
    delay, driver_input = size_driver(TARGET_FALL_PS * 1e-12, network, figures["tt"], pullup, tt.vdd)
    return {"driver_delay": delay,
            "driver_input": driver_input,
            "report": summary(corners, figures, network, delay, driver_input, pullup)}


def read_runs(folder, corners, pullup):
    """Kit figures per corner and the gate network at tt, from the tables of a run."""
    pullup = checked_size(pullup, "pull-up")
    tt = next((corner for corner in corners if corner.name == "tt"), None)
    if tt is None:
        raise DriverError("the corner list has no tt corner")
    figures = {corner.name: kit_figures(folder, corner, pullup) for corner in corners}
    c_load = load_capacitance(folder, tt)
    c_rise, c_mutual = rise_loads(folder, tt)
    lift, dip = edge_steps(folder, tt)
    return figures, Network(c_load, c_rise, c_mutual, lift, dip)


def summary(corners, figures, network, delay, driver_input, pullup):
    """The network at tt and both models' fall delays at every corner."""
    pullup = checked_size(pullup, "pull-up")
    series = series_ratio(delay, driver_input)
    rows = {}
    for corner in corners:
        (kn, vtn), (kp, vtp), _ = figures[corner.name]
        fall = fall_delay(network, figures[corner.name], delay, driver_input, pullup, corner.vdd)
        step = step_fall_delay(network.c_fall, kn, series, vtn, corner.vdd)
        rows[corner.name] = {"k_n_ua_per_v2": round(kn * 1e6, 2),
                             "vtn_v": round(vtn, 4),
                             "fall_ps": round(fall * 1e12, 2),
                             "k_p_ua_per_v2": round(kp * 1e6, 2),
                             "vtp_v": round(vtp, 4),
                             "fall_step_model_ps": round(step * 1e12, 2)}
    return {"target_fall_ps": TARGET_FALL_PS,
            "c_load_ff": round(network.c_fall * 1e15, 3),
            "c_rise_ff": round(network.c_rise * 1e15, 3),
            "c_mutual_ff": round(network.c_mutual * 1e15, 3),
            "lift_per_v": round(network.lift, 4),
            "dip_per_v": round(network.dip, 4),
            "corners": rows}
