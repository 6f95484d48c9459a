# ------------------------------------------------------------------------------
# sizing.py  device sizes of the current cells from the measured kit
# ------------------------------------------------------------------------------
"""Run as python -m dacgen size --spec FILE --mismatch FILE --out DIR.

The unit follows from equations (1) to (3) of the 10-bit 210 MHz DAC paper
(section II.2) with the kit's own A_VT, A_beta and K'.  A unit whose L
passes the top bin is drawn as equal devices in series, as few as fit.  Cascode and switch
start from seed sizes and are widened until every device of the MSB cell
keeps 50 mV of V_ds - V_dsat at every corner.  Each unary and binary switch
takes the length whose tail comes nearest the MSB tail while its cell keeps
that margin at every corner.  Each low-order driver takes the MSB pull-up
scaled by the rise load of its own switch gate and the MSB's fall delay.
"""

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

import numpy as np

from . import driver, headroom
from .layout.devices import BINS
from .measure.cell import read_printed
from .mismatch import chain, library, run_decks, stack_names
from .spec import KITS, Geometry


class SizingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Design targets
# ------------------------------------------------------------------------------

PAPER_SIGMA_PCT = 0.26        # printed beside equation (1) in the paper
UNIT_OVERDRIVE_V = 0.2        # source V_dsat target at tt
UNIT_MATCH = 0.01             # measured unit against the drawn one, W
LEAST_MARGIN_MV = 50.0
GRID_UM = 0.01
SITE_UNITS = 16
LOW_ORDER = {"unary": 4, "binary2": 2, "binary1": 1}
VCAS_PASSES = 8
WIDENING_PASSES = 12
CASCODE_MAX_FINGERS = 4
SWITCH_STEP_UM = 0.1
LOW_ORDER_CANDIDATES = 16
LOW_ORDER_SHORT_UM = 0.3
LOW_ORDER_REACH = 4.0         # longest candidate L over the W/L-scaled guess
LVT = "nfet_01v8_lvt"
INNER = "msky130_fd_pr__nfet_01v8_lvt"
PULLUP_NARROWEST_UM = BINS[driver.PMOS]["w"][0]


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float           # of each device of the stack
    fingers: int
    rule: str
    series: int = 1

    @property
    def total_l_um(self):
        return round(self.l_um * self.series, 4)

    def entry(self):
        entry = {"w_um": self.w_um, "l_um": self.total_l_um, "fingers": self.fingers, "rule": self.rule}
        if self.series > 1:
            entry["stack"] = [{"w_um": self.w_um, "l_um": self.l_um} for _ in range(self.series)]
        return entry

    def size(self):
        return f"w={self.w_um:g} l={self.l_um:g}"


CASCODE_SEED = Device(4.0, 0.5, 2, "seed 8/0.5 in two fingers, L 0.5 um for output resistance "
                                   "(architecture, section 5.1)")
SWITCH_SEED = Device(0.9, 0.15, 1, "seed 0.9/0.15, shortest L, width from the switch study of the "
                                   "extracted cell (current-cell datasheet, section 5.4)")
FIXED = {
    "driver_pullup": Device(3.0, 0.15, 1, "chosen with the cell bench on the extracted cell: the rising "
                                          "gate reaches DVDD before the other turns the switch off"),
    "latch_n": Device(1.0, 0.15, 1, "chosen with the cell bench: drives the wiring of two stacks; "
                                    "the same latch in every switch cell, so every cell loads CLK equally"),
    "latch_p": Device(1.5, 0.15, 1, "1.5 times the latch NMOS for equal edges; the same latch in every "
                                    "switch cell"),
    "latch_inverter_n": Device(1.0, 0.15, 4, "four fingers of the latch NMOS: the latch's inverters drive "
                                             "the driver's pull-ups, and one finger took 0.3 ns a stage "
                                             "at ss_cold (cell datasheet, clock path attempts)"),
    "latch_inverter_p": Device(1.5, 0.15, 4, "four fingers of the latch PMOS, as its NMOS"),
    "bias_mirror":      Device(2.0, 2.0, 1, "PMOS mirror 1:1 of the 2 LSB copy into the offset diode"),
    "bias_diode":       Device(4.0, 1.0, 1, "offset diode under the VCAS divider; with the divider it keeps "
                                            "VCAS within 13.9 mV of the rule at the corners and crossings "
                                            "(studies/vcas_divider.py)"),
    "bias_divider":     Device(1.0, 0.5, 1, "pfet_01v8_lvt diodes of the VCAS divider, each in its own well, "
                                            "chosen by studies/vcas_divider.py"),
    "bias_decap":       Device(5.0, 5.0, 4, "nfet_01v8 gate capacitance on VCAS, about 0.85 pF"),
}


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


def snap_up(value):
    return round(math.ceil(round(value / GRID_UM, 6)) * GRID_UM, 4)


# ------------------------------------------------------------------------------
# Equations (1) to (3)
# ------------------------------------------------------------------------------

def required_sigma(inl_yield, bits):
    """Equation (1): sigma(I)/I (fraction) and C for an INL yield and resolution."""
    if not 0 < inl_yield < 1:
        raise SizingError(f"INL yield {inl_yield!r} must lie between 0 and 1")
    c = NormalDist().inv_cdf(0.5 + inl_yield / 2)
    return 1 / (2 * c * math.sqrt(2 ** bits)), c


def unit_length(a_vt, a_beta, k_prime, lsb, sigma, overdrive):
    """L (um) from equations (2) and (3) with pair coefficients.

    a_vt in V um, a_beta as a fraction um, k_prime in A/V2, lsb in A.
    """
    return math.sqrt((a_beta ** 2 * overdrive ** 2 + 4 * a_vt ** 2) * k_prime
                     / (4 * sigma ** 2 * lsb))


def unit_width(lsb, length, k_prime, overdrive):
    """W (um) from equation (3): one LSB at the overdrive."""
    return 2 * lsb * length / (k_prime * overdrive ** 2)


def unit_sigma(width, length, a_vt, a_beta, overdrive):
    """sigma(I)/I (fraction) of one device from equation (2) solved for sigma."""
    return math.sqrt((a_beta ** 2 + 4 * a_vt ** 2 / overdrive ** 2) / (2 * width * length))


def length_bins(bins):
    """The least and greatest L (um) of the device's bins, checked."""
    limits = getattr(bins, "l_um", None)
    if not isinstance(limits, (tuple, list)) or len(limits) != 2:
        raise SizingError(f"the device's L bins are {limits!r}, not a least and a greatest length")
    for value in limits:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not value > 0:
            raise SizingError(f"the device's L bins hold {value!r}, not a length in um")
    low, high = limits
    if not low < high:
        raise SizingError(f"the device's L bins run from {low:g} um to {high:g} um")
    return float(low), float(high)


def split_length(length, bins):
    """(devices in series, L of each) for a unit of total length L (um).

    The least number of equal devices whose L fits the top bin, each rounded
    up to the grid so that the drawn total is at least L.
    """
    low, high = length_bins(bins)
    if length < low:
        raise SizingError(f"L of {length:.3f} um is below the device's {low:g} um bin")
    series = max(1, math.ceil(length / high - 1e-9))
    each = snap_up(length / series)
    while each > high:
        series += 1
        each = snap_up(length / series)
    if each < low:
        raise SizingError(f"L of {length:.3f} um split {series} ways is below the {low:g} um bin")
    return series, each


def check_width(width, bins, role):
    low, high = bins.w_um
    if not low <= width <= high:
        raise SizingError(f"{role}: W of {width:.3f} um is outside the device's bins "
                          f"({low:g} um to {high:g} um)")
    return width


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

def least_margin(margins):
    """(least margin, its device) over {device: margin}."""
    if not margins:
        raise SizingError("no margin to judge")
    device = min(margins, key=margins.get)
    return margins[device], device


def probe(name):
    return f"@m.{name}.{INNER}"


def unit_lines(name, drain, gate, unit, model):
    """One unit from drain to ground, a stack drain side first; lines and the stack's names."""
    geometry = Geometry(unit.w_um, unit.l_um, unit.series)
    return chain(name, drain, gate, model, geometry), stack_names(name, unit.series)


def chain_lines(name, units, unit, cascode, switch, model):
    """k units, the cascode and the switch pair of one cell.

    Returns the lines and, per role, the devices whose margin counts; a unit
    counts by its stack, drain side first.
    """
    ns, tail = f"{name}_ns", f"{name}_tail"
    devices = {"source": [], "cascode": [], "switch": []}
    lines = [f"* {name}: {units} units"]
    for k in range(units):
        unit_text, stack = unit_lines(f"{name}_u{k}", ns, "vb", unit, model)
        lines += unit_text
        devices["source"].append(stack)
    for f in range(cascode.fingers):
        lines.append(f"x{name}_c{f} {ns} vcas {tail} 0 {model} {cascode.size()}")
        devices["cascode"].append([f"x{name}_c{f}"])
    lines.append(f"x{name}_sp out dvdd {tail} 0 {model} {switch.size()}")
    lines.append(f"x{name}_sn avdd 0 {tail} 0 {model} {switch.size()}")
    devices["switch"].append([f"x{name}_sp"])
    return lines, devices


def margin_name(stack):
    return f"margin_{stack[0]}"


def headroom_deck(corner, plan, lsb, models):
    """One operating point of every chain in plan {name: (units, unit, cascode, switch)}.

    VB comes from a reference of 16 units and the MSB cascode fed by 16 LSB;
    VCAS is set on the MSB chain by the balanced-margin rule of
    dacgen.headroom, which the replica bias must reproduce.
    """
    model = KITS["sky130A"].prefix + LVT
    units, unit, cascode, switch = plan["msb"]
    lines = [f"* headroom at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
             f".lib {models} {corner.process}",
             f".temp {corner.temp:g}",
             f"vavdd avdd 0 {corner.vdd:g}",
             f"vdvdd dvdd 0 {corner.vdd:g}",
             f"vout out 0 {corner.vdd - 0.5:g}",
             "vvcas vcas 0 1.0",
             f"iref avdd vb {SITE_UNITS * lsb:.6e}"]
    for k in range(SITE_UNITS):
        lines += unit_lines(f"ref_u{k}", "ref_ns", "vb", unit, model)[0]
    for f in range(cascode.fingers):
        lines.append(f"xref_c{f} vb vcas ref_ns 0 {model} {cascode.size()}")
    devices = {}
    for name, (count, unit_size, cascode_size, switch_size) in plan.items():
        chain, members = chain_lines(name, count, unit_size, cascode_size, switch_size, model)
        lines += chain
        devices[name] = members

    msb = devices["msb"]
    source = headroom.unit_margin([probe(device) for device in msb["source"][0]])
    cascode_margin = headroom.margin(probe(msb["cascode"][0][0]))
    lines += [".control", "set num_threads=1"]
    lines += headroom.vcas_rule(source, cascode_margin, "v(msb_ns)", "vvcas", VCAS_PASSES)
    lines += ["op", "print v(vcas) v(vb)"]
    for name in plan:
        lines.append(f"print v({name}_ns) v({name}_tail)")
    for name, members in devices.items():
        for role, stacks in members.items():
            for stack in stacks:
                lines += [f"let {margin_name(stack)} = "
                          f"{headroom.unit_margin([probe(device) for device in stack])}",
                          f"print {margin_name(stack)}"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n", devices


def read_headroom(log, plan, devices):
    """Voltages and margins (mV) per chain and role from the printed log."""
    values = read_printed(log)

    def value(name):
        key = name.lower()
        if key not in values or not math.isfinite(values[key]):
            raise SizingError(f"ngspice printed no {name}")
        return values[key]

    figures = {"vcas_v": value("v(vcas)"), "vb_v": value("v(vb)"), "cells": {}}
    for name in plan:
        margins = {}
        for role, stacks in devices[name].items():
            role_margins = {stack[0]: 1e3 * value(margin_name(stack)) for stack in stacks}
            least, _ = least_margin(role_margins)
            margins[role] = least
        least, role = least_margin(margins)
        figures["cells"][name] = {"ns_v": value(f"v({name}_ns)"), "tail_v": value(f"v({name}_tail)"),
                                  "margins_mv": margins, "least_mv": least, "least_device": role}
    return figures


def run_headroom(corners, plan, lsb, folder, jobs):
    models = library("sky130A")
    decks, devices = [], None
    for corner in corners:
        text, devices = headroom_deck(corner, plan, lsb, models)
        decks.append((f"headroom_{corner.name}", text))
    logs = run_decks(folder, decks, jobs)
    return {corner.name: read_headroom(log, plan, devices) for corner, log in zip(corners, logs)}


# ------------------------------------------------------------------------------
# Unary and binary switches
# ------------------------------------------------------------------------------

def scaled_cascode(cascode, units, bins):
    total = cascode.w_um * cascode.fingers * units / SITE_UNITS
    width = check_width(snap(total), bins, "scaled cascode")
    return Device(width, cascode.l_um, 1,
                  f"MSB cascode scaled to {units} of {SITE_UNITS} units, one finger")


def switch_guess(switch, units, bins):
    """W at the MSB W/L scaled by the current, held at the narrowest bin."""
    width = max(bins.w_um[0], snap(switch.w_um * units / SITE_UNITS))
    length = switch.l_um * width / switch.w_um * SITE_UNITS / units
    return width, length


def candidate_lengths(switch, units, bins):
    """Every 0.01 um over the kit's short-channel region, then a geometric run."""
    width, guess = switch_guess(switch, units, bins)
    short = np.arange(bins.l_um[0], LOW_ORDER_SHORT_UM + GRID_UM / 2, GRID_UM)
    top = max(guess * LOW_ORDER_REACH, 2 * LOW_ORDER_SHORT_UM)
    longer = np.geomspace(LOW_ORDER_SHORT_UM, top, LOW_ORDER_CANDIDATES)
    return width, sorted({snap(length) for length in np.concatenate([short, longer])})


def choose_low_order(name, units, width, lengths, figures, reference="tt"):
    """The candidate whose tail is nearest the MSB tail at the reference corner,
    among those that keep every margin at every corner."""
    fit = []
    for index, length in enumerate(lengths):
        chain = f"{name}_{index}"
        least = min(corner["cells"][chain]["least_mv"] for corner in figures.values())
        if least < LEAST_MARGIN_MV:
            continue
        cells = figures[reference]["cells"]
        fit.append((abs(cells[chain]["tail_v"] - cells["msb"]["tail_v"]), index, length))
    if not fit:
        raise SizingError(f"{name}: no switch L from {lengths[0]:g} to {lengths[-1]:g} um keeps "
                          f"{LEAST_MARGIN_MV:g} mV at every corner")
    offset, index, length = min(fit)
    tail = figures[reference]["cells"]["msb"]["tail_v"]
    rule = (f"W at the narrowest bin, L the candidate whose tail is nearest the MSB tail "
            f"({1e3 * offset:.0f} mV from {tail:.3f} V at {reference}) with every margin at every corner")
    return Device(width, length, 1, rule), index


def size_cells(corners, unit, cascode, switch, lsb, bins, folder, jobs):
    """Headroom of the MSB cell and the fitted low-order cells at every corner."""
    plan = {"msb": (SITE_UNITS, unit, cascode, switch)}
    candidates = {}
    for name, units in LOW_ORDER.items():
        width, lengths = candidate_lengths(switch, units, bins)
        candidates[name] = (width, lengths)
        for index, length in enumerate(lengths):
            plan[f"{name}_{index}"] = (units, unit, scaled_cascode(cascode, units, bins),
                                       Device(width, length, 1, ""))
    figures = run_headroom(corners, plan, lsb, folder, jobs)

    msb_least = min(corner["cells"]["msb"]["least_mv"] for corner in figures.values())
    if msb_least < LEAST_MARGIN_MV:
        return None, figures, None
    chosen, table = {}, {}
    for name, (width, lengths) in candidates.items():
        chosen[name], index = choose_low_order(name, LOW_ORDER[name], width, lengths, figures)
        table[name] = index
    headroom = {}
    for corner, values in figures.items():
        cells = {"msb": values["cells"]["msb"]}
        cells.update({name: values["cells"][f"{name}_{index}"] for name, index in table.items()})
        headroom[corner] = {"vcas_v": values["vcas_v"], "vb_v": values["vb_v"], "cells": cells}
    return chosen, figures, headroom


# ------------------------------------------------------------------------------
# Unary and binary drivers
# ------------------------------------------------------------------------------

def checked_rise(value, whose):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not value > 0:
        raise SizingError(f"{whose} rise load must be a positive number of fF, not {value!r}")
    return float(value)


def scaled_pullup(pullup, c_rise_ff, msb_c_rise_ff, narrowest=PULLUP_NARROWEST_UM):
    """The MSB pull-up scaled by the ratio of the rising gates' loads, rounded up."""
    ratio = checked_rise(c_rise_ff, "the cell's") / checked_rise(msb_c_rise_ff, "the MSB cell's")
    scaled = snap_up(pullup.w_um * ratio)
    width = max(scaled, narrowest)
    rule = (f"MSB pull-up {pullup.w_um:g} um scaled by GN's rise load, {c_rise_ff:.3f} fF on this cell's "
            f"switch against {msb_c_rise_ff:.3f} fF on the MSB switch, rounded up to {GRID_UM:g} um")
    if width > scaled:
        rule += f"; held at the narrowest bin ({narrowest:g} um)"
    return Device(width, pullup.l_um, pullup.fingers, rule)


def run_driver(corners, folder, jobs, switch, pullup, tail_current):
    """driver.design, or on a refusal by the bins (None, its message)."""
    try:
        return driver.design(corners, folder, jobs, switch, pullup, tail_current), None
    except driver.OutsideBins as error:
        return None, str(error)


def narrowest_input(corners, folder, pullup, refusal):
    """M3 to M6 at the narrowest bin when the target fall needs a narrower M5/M6.

    The slowest fall the bins allow is the nearest to the target.  A target
    that needs a wider device than the bins hold is not met this way.
    """
    narrow = {"w_um": driver.NARROWEST_UM, "l_um": driver.LENGTH_UM, "fingers": 1}
    figures, network = driver.read_runs(folder, corners, pullup)
    report = driver.summary(corners, figures, network, narrow, narrow, pullup)
    fall = report["corners"]["tt"]["fall_ps"]
    if fall > driver.TARGET_FALL_PS:
        raise SizingError(f"driver in {folder}: {refusal}")
    delay = dict(narrow, rule=driver.DELAY_RULE)
    driver_input = dict(narrow, rule=f"narrowest bin, the slowest fall the bins allow ({fall:.1f} ps at tt "
                                     f"against the target {driver.TARGET_FALL_PS:g} ps); the fall-delay model "
                                     f"refuses the target, which needs M5/M6 under {driver.NARROWEST_UM:g} um")
    return {"driver_delay": delay, "driver_input": driver_input, "report": report}


def size_low_order_driver(name, units, switch, msb_pullup, msb_c_rise_ff, lsb, corners, folder, jobs):
    """Pull-up scaled to the cell's switch, then M3 to M6 for the MSB's fall delay."""
    tail_current = units * lsb

    # rise load of this switch under the MSB pull-up
    probe_folder = folder / f"driver_{name}_probe"
    probe, probe_refusal = run_driver(corners, probe_folder, jobs, switch.entry(), msb_pullup.entry(),
                                      tail_current)
    if probe is None:
        _, network = driver.read_runs(probe_folder, corners, msb_pullup.entry())
        c_rise_ff = round(network.c_rise * 1e15, 3)
    else:
        c_rise_ff = probe["report"]["c_rise_ff"]

    # scaled pull-up, then the delay and input devices
    pullup = scaled_pullup(msb_pullup, c_rise_ff, msb_c_rise_ff)
    drive_folder = folder / f"driver_{name}"
    drive, refusal = run_driver(corners, drive_folder, jobs, switch.entry(), pullup.entry(), tail_current)
    if drive is None:
        drive = narrowest_input(corners, drive_folder, pullup.entry(), refusal)
    record = {"units": units, "c_rise_ff": c_rise_ff, "msb_c_rise_ff": msb_c_rise_ff,
              "probe": probe_refusal or "solved", "design": refusal or "solved", "report": drive["report"]}
    return pullup, drive["driver_delay"], drive["driver_input"], record


# ------------------------------------------------------------------------------
# Sizer
# ------------------------------------------------------------------------------

def load_mismatch(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON: {error}") from None
    for key in ("a_vt_mv_um", "a_beta_pct_um", "corners", "unit"):
        if key not in data:
            raise SizingError(f"{path}: key '{key}' is missing")
    for key in ("w_um", "l_um", "stack"):
        if not isinstance(data["unit"], dict) or key not in data["unit"]:
            raise SizingError(f"{path}: unit.{key} is missing")
    if "tt" not in data["corners"]:
        raise SizingError(f"{path}: no figures at the tt corner")
    for key in ("k_prime_ua_per_v2", "vth_v", "vgs_lsb_v"):
        if key not in data["corners"]["tt"]:
            raise SizingError(f"{path}: corners.tt.{key} is missing")
    return data


def check_measured_unit(measured, width, length, series=1):
    """K' and V_th must come from the unit that is drawn, stack included."""
    if abs(measured["w_um"] - width) > UNIT_MATCH * width or measured["l_um"] != length \
            or measured["stack"] != series:
        found = f"{measured['stack']} x {measured['w_um']:g} x {measured['l_um']:g} um"
        drawn = f"{series} x {width:g} x {length:g} um"
        wanted = f"{{w_um: {width:g}, l_um: {length:g}" + (f", stack: {series}}}" if series > 1 else "}")
        raise SizingError(f"the extraction measured a unit of {found}, the sizer draws {drawn}; "
                          f"set mismatch.unit and its geometry to {wanted}")


def size_unit(spec, measured):
    bins = spec.bins
    sigma, c = required_sigma(spec.inl_yield, spec.resolution)
    tt = measured["corners"]["tt"]
    a_vt = measured["a_vt_mv_um"] * 1e-3
    a_beta = measured["a_beta_pct_um"] * 1e-2
    k_prime = tt["k_prime_ua_per_v2"] * 1e-6
    lsb = spec.lsb_a

    wanted = unit_length(a_vt, a_beta, k_prime, lsb, sigma, UNIT_OVERDRIVE_V)
    series, each = split_length(wanted, bins)
    length = round(series * each, 4)
    width = check_width(snap_up(unit_width(lsb, length, k_prime, UNIT_OVERDRIVE_V)), bins, "unit")
    achieved = unit_sigma(width, length, a_vt, a_beta, UNIT_OVERDRIVE_V)
    check_measured_unit(measured["unit"], width, each, series)
    top = length_bins(bins)[1]
    note = ("one device" if series == 1 else
            f"{series} equal devices of {each:g} um in series, the fewest inside the {top:g} um top bin")
    rule = (f"L {length:g} um from equations (2) and (3) for sigma(I)/I {100 * sigma:.3f} % "
            f"({wanted:.3f} um rounded up), {note}; W from equation (3) at V_ov {UNIT_OVERDRIVE_V:g} V "
            f"with the stack's K' at tt, rounded up")
    equations = {
        "inl_yield": spec.inl_yield, "bits": spec.resolution, "c": round(c, 4),
        "a_vt_mv_um": measured["a_vt_mv_um"], "a_beta_pct_um": measured["a_beta_pct_um"],
        "k_prime_ua_per_v2": tt["k_prime_ua_per_v2"], "lsb_ua": round(lsb * 1e6, 6),
        "overdrive_v": UNIT_OVERDRIVE_V, "l_equations_um": round(wanted, 3),
        "l_drawn_um": length, "series": series, "l_each_um": each,
        "w_l_equations_um2": round(unit_width(lsb, wanted, k_prime, UNIT_OVERDRIVE_V) * wanted, 2),
        "w_l_drawn_um2": round(width * length, 2),
        "measured_unit_um": measured["unit"],
    }
    sigmas = {"required": round(100 * sigma, 4), "paper": PAPER_SIGMA_PCT,
              "unit": round(100 * achieved, 4), "msb_cell": round(100 * achieved / math.sqrt(SITE_UNITS), 4)}
    return Device(width, each, 1, rule, series), sigmas, equations


def size(spec, mismatch_path, corners, out, jobs):
    """Every size of the cells; writes out/sizes.json, nothing on a fault."""
    out = Path(out)
    result_path = out / "sizes.json"
    if result_path.exists():
        result_path.unlink()
    measured = load_mismatch(mismatch_path)
    bins = spec.bins
    lsb = spec.lsb_a
    folder = out / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    unit, sigmas, equations = size_unit(spec, measured)
    if not any(corner.name == "tt" for corner in corners):
        raise SizingError("the corner list has no tt corner")

    # widen cascode, then switch, until every margin holds
    cascode, switch = CASCODE_SEED, SWITCH_SEED
    widened = []
    for attempt in range(WIDENING_PASSES):
        low_order, figures, headroom = size_cells(corners, unit, cascode, switch, lsb, bins, folder, jobs)
        if low_order is not None:
            break
        worst = min(figures, key=lambda name: figures[name]["cells"]["msb"]["least_mv"])
        cell = figures[worst]["cells"]["msb"]
        if cell["least_device"] == "switch":
            raise SizingError(f"the MSB switch keeps {cell['least_mv']:.1f} mV at {worst}; "
                              "widening cannot raise it")
        if cascode.fingers < CASCODE_MAX_FINGERS:
            cascode = Device(cascode.w_um, cascode.l_um, cascode.fingers + 1,
                             cascode.rule + f"; widened to {cascode.fingers + 1} fingers for headroom")
        else:
            wider = snap(switch.w_um + SWITCH_STEP_UM)
            switch = Device(wider, switch.l_um, 1, switch.rule + f"; widened to {wider:g} um for headroom")
        widened.append(f"pass {attempt + 1}: MSB cell {cell['least_mv']:.1f} mV at {worst}")
    else:
        raise SizingError(f"no size met {LEAST_MARGIN_MV:g} mV in {WIDENING_PASSES} passes")
    check_width(switch.w_um, bins, "switch")

    drive = driver.design(corners, folder, jobs, switch.entry(), FIXED["driver_pullup"].entry(),
                          SITE_UNITS * lsb)
    low_drivers, low_records = {}, {}
    for name, units in LOW_ORDER.items():
        pullup, delay, driver_input, record = size_low_order_driver(
            name, units, low_order[name], FIXED["driver_pullup"], drive["report"]["c_rise_ff"], lsb,
            corners, folder, jobs)
        low_drivers[f"{name}_driver_pullup"] = pullup.entry()
        low_drivers[f"{name}_driver_delay"] = delay
        low_drivers[f"{name}_driver_input"] = driver_input
        low_records[name] = record
    devices = {"unit": unit, "cascode": cascode, "switch": switch}
    for name, units in LOW_ORDER.items():
        devices[f"{name}_cascode"] = scaled_cascode(cascode, units, bins)
        devices[f"{name}_switch"] = low_order[name]
    devices["reference_unit"] = Device(unit.w_um, unit.l_um, 1,
                                       "the unit; 16 of them sink IREF (architecture, section 4.3)",
                                       unit.series)
    devices["reference_cascode"] = Device(cascode.w_um, cascode.l_um, cascode.fingers,
                                          "the MSB cascode, wide-swing arrangement (architecture, section 4.3)")
    devices.update(FIXED)

    result = {"kit": spec.kit, "source": {"spec": spec.source, "mismatch": str(mismatch_path)},
              "sigma_i_pct": sigmas, "equations": equations}
    result.update({role: device.entry() for role, device in devices.items()})
    result["driver_delay"] = drive["driver_delay"]
    result["driver_input"] = drive["driver_input"]
    result["driver"] = drive["report"]
    result.update(low_drivers)
    result["low_order_drivers"] = low_records
    result["reference_units"] = SITE_UNITS
    result["headroom"] = {
        "rule": "VCAS by the balanced-margin rule on the MSB chain; switch gate at DVDD, IOUTP at AVDD - 0.5 V",
        "least_margin_mv": LEAST_MARGIN_MV, "widening": widened or ["none needed"],
        "corners": {name: {"vcas_v": round(figures["vcas_v"], 4), "vb_v": round(figures["vb_v"], 4),
                           "cells": {cell: {"ns_v": round(values["ns_v"], 4), "tail_v": round(values["tail_v"], 4),
                                            "margins_mv": {role: round(margin, 1)
                                                           for role, margin in values["margins_mv"].items()},
                                            "least_mv": round(values["least_mv"], 1),
                                            "least_device": values["least_device"]}
                                     for cell, values in figures["cells"].items()}}
                    for name, figures in headroom.items()}}
    result["ngspice_seconds"] = round(time.monotonic() - start, 1)
    staging = out / "sizes.json.partial"
    staging.write_text(json.dumps(result, indent=2) + "\n")
    staging.replace(result_path)
    return result


def report(result):
    sigmas = result["sigma_i_pct"]
    equations = result["equations"]
    unit = result["unit"]
    stack = " + ".join(f"{device['w_um']:g}/{device['l_um']:g}" for device in unit.get("stack", [unit]))
    lines = [f"equation (1): sigma(I)/I {sigmas['required']:.3f} % at {100 * equations['inl_yield']:g} % "
             f"yield (paper prints {sigmas['paper']:g} %)",
             f"unit {unit['w_um']:g}/{unit['l_um']:g} um ({stack} um, drain side first), "
             f"W L {unit['w_um'] * unit['l_um']:.1f} um2, L from the equations "
             f"{equations['l_equations_um']:.2f} um; sigma(I)/I {sigmas['unit']:.3f} % "
             f"(MSB cell {sigmas['msb_cell']:.3f} %)"]
    roles = ["cascode", "switch", "driver_pullup", "driver_delay", "driver_input"]
    for name in LOW_ORDER:
        roles += [f"{name}_{part}" for part in ("cascode", "switch", "driver_pullup", "driver_delay",
                                                "driver_input")]
    for role in roles:
        device = result[role]
        lines.append(f"{role:21} {device['w_um']:g}/{device['l_um']:g} x {device['fingers']}")
    for name, record in result["low_order_drivers"].items():
        fall = record["report"]["corners"]["tt"]["fall_ps"]
        lines.append(f"{name} driver: c_rise {record['c_rise_ff']:.3f} fF under the MSB pull-up "
                     f"(MSB {record['msb_c_rise_ff']:.3f} fF), fall {fall:.1f} ps at tt "
                     f"(target {record['report']['target_fall_ps']:g} ps)")
        for step in ("probe", "design"):
            if record[step] != "solved":
                lines.append(f"  {step} refused: {record[step]}")
    for name, figures in result["headroom"]["corners"].items():
        cells = "  ".join(f"{cell} {values['least_mv']:.0f} ({values['least_device']}, tail "
                          f"{values['tail_v']:.3f})" for cell, values in figures["cells"].items())
        lines.append(f"{name:8} VCAS {figures['vcas_v']:.3f} V  {cells}")
    return "\n".join(lines)
