# ------------------------------------------------------------------------------
# mismatch.py  pair Monte Carlo of the unit device and the A_VT, A_beta fit
# ------------------------------------------------------------------------------
"""Run as python -m dacgen extract --spec FILE --out DIR.

One ngspice deck per geometry holds every pair of that geometry, each device
its own instance.  V_th and beta of each device come from two gate voltages
in the linear region, sigma of the pair differences from each geometry, and
A_VT and A_beta from a weighted fit of sigma against 1/sqrt(W L) through the
origin.  K' and V_th of the unit come from a DC sweep at each sign-off corner.
"""

import json
import math
import os
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spec import KITS


class MismatchError(Exception):
    pass


MISMATCH_SECTION = "tt_mm"
HSA_MISSING = "No compatibility mode selected"


def method_name(plan):
    two = plan.two_point
    return (f"two-point linear extrapolation: I_d at V_gs {two.vgs_v[0]:g} V and {two.vgs_v[1]:g} V, "
            f"V_ds {two.vds_v:g} V, {two.temp_c:g} C, kit section {MISMATCH_SECTION}; "
            f"beta = dI/(dV_gs V_ds), V_th = V_gs1 - V_ds/2 - I_1/(beta V_ds)")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def library(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set; it must name the folder that holds the kits")
    path = Path(root) / kit / KITS[kit].library
    if not path.is_file():
        raise MismatchError(f"{path}: the kit's model library is missing")
    return path


def current_names(devices):
    return [f"i(vm{index})" for index in range(devices)]


def stack_names(name, stack):
    """Instance names of one device or of a stack's devices, drain side first."""
    return [f"x{name}"] if stack == 1 else [f"x{name}_s{k}" for k in range(stack)]


def chain(name, drain, gate, model, geometry):
    """One device, or a series stack drain side first, from drain to ground."""
    nets = [drain] + [f"{name}_n{k}" for k in range(1, geometry.stack)] + ["0"]
    size = f"w={geometry.w_um:g} l={geometry.l_um:g}"
    return [f"{device} {nets[k]} {gate} {nets[k + 1]} 0 {model} {size}"
            for k, device in enumerate(stack_names(name, geometry.stack))]


def pair_deck(spec, index, geometry, models):
    """Every pair of one geometry: 2 x pairs devices on one gate and drain."""
    plan = spec.mismatch
    two = plan.two_point
    model = KITS[spec.kit].prefix + plan.device
    devices = 2 * plan.pairs
    lines = [f"* mismatch pairs {index}: {plan.pairs} pairs of {plan.device}, {geometry.describe()}",
             f".option seed={plan.seed + index}",
             f".lib {models} {MISMATCH_SECTION}",
             f".temp {two.temp_c:g}",
             f"vg g 0 {two.vgs_v[0]:g}",
             f"vd d 0 {two.vds_v:g}"]
    for device in range(devices):
        lines.append(f"vm{device} d d{device} 0")
        lines += chain(f"m{device}", f"d{device}", "g", model, geometry)
    step = two.vgs_v[1] - two.vgs_v[0]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vg {two.vgs_v[0]:g} {two.vgs_v[1]:g} {step:g}",
              f"wrdata pairs{index}.txt {' '.join(current_names(devices))}",
              "quit 0",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def corner_deck(spec, corner, models):
    """The unit alone, V_gs swept from 0 to the corner's supply."""
    plan = spec.mismatch
    sweep = plan.corner_sweep
    unit = plan.unit
    model = KITS[spec.kit].prefix + plan.device
    lines = [f"* unit sweep at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"{unit.describe()}",
             f".lib {models} {corner.process}",
             f".temp {corner.temp:g}",
             f"vg g 0 0",
             f"vd d 0 {sweep.vds_v:g}",
             f"vm0 d d0 0",
             *chain("m0", "d0", "g", model, unit),
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"dc vg 0 {corner.vdd:g} {sweep.step_v:g}",
             f"wrdata corner_{corner.name}.txt i(vm0)",
             "quit 0",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise MismatchError("ngspice is not on PATH")
    return path


def run_deck(program, folder, name, text):
    """Run one deck in folder with the hsa compatibility mode; returns its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run([program, "-D", "ngbehavior=hsa", "-b", deck.name],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MismatchError(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    for line in output.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise MismatchError(f"{deck}: ngspice reported '{line.strip()}'; see {log}")
    if HSA_MISSING in output:
        raise MismatchError(f"{deck}: the hsa compatibility mode was not in effect; see {log}")
    return output


def run_decks(folder, decks, jobs):
    """Run (name, text) decks, at most jobs at a time, one ngspice each."""
    program = ngspice()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = [pool.submit(run_deck, program, folder, name, text) for name, text in decks]
        return [run.result() for run in runs]


def read_table(path, names, points):
    """The sweep and one column per name from a wrdata file, as arrays."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"{path}: cannot read: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MismatchError(f"{path}: empty")
    header = rows[0]
    if header[1:] != list(names):
        missing = [name for name in names if name not in header[1:]]
        extra = [name for name in header[1:] if name not in names]
        raise MismatchError(f"{path}: columns do not match the devices "
                            f"(missing {', '.join(missing) or 'none'}, "
                            f"unexpected {', '.join(extra) or 'none'}), "
                            f"{len(header) - 1} values for {len(names)} devices")
    if len(rows) - 1 != points:
        raise MismatchError(f"{path}: {len(rows) - 1} sweep points, expected {points}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MismatchError(f"{path}: line {number} holds {len(row)} values, expected {len(header)}")
        try:
            values.append([float(item) for item in row])
        except ValueError:
            raise MismatchError(f"{path}: line {number} cannot be parsed: {' '.join(row)[:80]}") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise MismatchError(f"{path}: line {row + 2} holds {table[row, column]} for {header[column]}")
    return table[:, 0], table[:, 1:]


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def two_point(vgs, currents, vds):
    """V_th (V) and beta (A/V2) of each column from two linear-region points."""
    (v1, v2), (i1, i2) = vgs, currents
    beta = (i2 - i1) / ((v2 - v1) * vds)
    if not np.all(beta > 0):
        raise MismatchError("a device's current does not rise with its gate voltage")
    vth = v1 - vds / 2 - i1 / (beta * vds)
    return vth, beta


@dataclass(frozen=True)
class PairStatistics:
    pairs: int
    sigma_dvth_mv: float
    se_dvth_mv: float
    sigma_dbeta_pct: float
    se_dbeta_pct: float
    correlation: float


def pair_statistics(vth, beta):
    """Sigma of pair differences; devices 2k and 2k+1 form pair k."""
    vth, beta = np.asarray(vth, float), np.asarray(beta, float)
    if vth.size != beta.size or vth.size % 2 or vth.size < 4:
        raise MismatchError(f"{vth.size} V_th and {beta.size} beta values do not make two or more pairs")
    pairs = vth.size // 2
    dvth = (vth[0::2] - vth[1::2]) * 1e3
    dbeta = 200 * (beta[0::2] - beta[1::2]) / (beta[0::2] + beta[1::2])
    sigma_v, sigma_b = dvth.std(ddof=1), dbeta.std(ddof=1)
    if not (sigma_v > 0 and sigma_b > 0):
        raise MismatchError("the pairs show no spread; the kit's mismatch section is not in effect")
    correlation = float(np.corrcoef(dvth, dbeta)[0, 1])
    error = 1 / math.sqrt(2 * (pairs - 1))
    return PairStatistics(pairs, float(sigma_v), float(sigma_v * error),
                          float(sigma_b), float(sigma_b * error), correlation)


@dataclass(frozen=True)
class Fit:
    coefficient: float
    standard_error: float
    residuals: tuple
    reduced_chi2: float


def fit_through_origin(areas, sigmas, errors):
    """sigma = A / sqrt(area), weighted by 1/error^2.

    The standard error is raised by the root of the reduced chi-square when
    the geometries scatter more than their own errors allow.
    """
    areas, sigmas, errors = (np.asarray(values, float) for values in (areas, sigmas, errors))
    if not areas.size == sigmas.size == errors.size:
        raise MismatchError("areas, sigmas and errors differ in length")
    if areas.size < 2:
        raise MismatchError(f"a fit needs two or more geometries, not {areas.size}")
    if not (np.all(areas > 0) and np.all(errors > 0) and np.all(np.isfinite(sigmas))):
        raise MismatchError("a geometry has no area, no error or no sigma")
    x = 1 / np.sqrt(areas)
    weight = 1 / errors ** 2
    total = np.sum(weight * x * x)
    coefficient = np.sum(weight * x * sigmas) / total
    residuals = sigmas - coefficient * x
    chi2 = float(np.sum(weight * residuals ** 2) / (areas.size - 1))
    error = math.sqrt(1 / total) * max(1.0, math.sqrt(chi2))
    return Fit(float(coefficient), error, tuple(float(value) for value in residuals), chi2)


def sqrt_fit(vgs, current, w_um, l_um):
    """k' (A/V2) and V_T (V) of a line through sqrt(I_d) against V_gs.

    I_d = k'/2 (W/L) (V_gs - V_T)^2 is taken as the saturation current.
    """
    if not np.all(current > 0):
        raise MismatchError("the drain current is not positive over the fitted points")
    slope, intercept = np.polyfit(vgs, np.sqrt(current), 1)
    if not slope > 0:
        raise MismatchError("the drain current does not rise with the gate voltage")
    return float(2 * slope ** 2 * l_um / w_um), float(-intercept / slope)


def square_law(vgs, current, geometry, lsb, window):
    """K' (A/V2) and V_th (V) from sqrt(I_d) against V_gs inside the window.

    The window is in multiples of one LSB; the gate voltage at one LSB is
    read off the sweep itself.  A series stack counts as one device of its
    total length.
    """
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    inside = (current >= window[0] * lsb) & (current <= window[1] * lsb)
    if np.count_nonzero(inside) < 3:
        raise MismatchError(f"the sweep holds {np.count_nonzero(inside)} points between "
                            f"{window[0]:g} and {window[1]:g} LSB; three or more are needed")
    k_prime, vth = sqrt_fit(vgs[inside], current[inside], geometry.w_um, geometry.total_l_um)
    above = np.nonzero(current >= lsb)[0]
    if above.size == 0 or above[0] == 0:
        raise MismatchError("the sweep does not cross one LSB")
    index = above[0]
    vgs_lsb = float(np.interp(lsb, current[index - 1:index + 1], vgs[index - 1:index + 1]))
    return float(k_prime), float(vth), vgs_lsb


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"


def read_corners(path):
    """The [[corner]] tables of a sign-off limits file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise MismatchError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MismatchError(f"{path}: not TOML: {error}") from None
    corners = []
    for index, table in enumerate(data.get("corner", [])):
        try:
            corners.append(Corner(str(table["name"]), str(table["process"]),
                                  float(table["vdd"]), float(table["temp"]), str(table.get("cap", "typ"))))
        except (KeyError, TypeError, ValueError) as error:
            raise MismatchError(f"{path}: corner {index + 1}: bad or missing {error}") from None
    if not corners:
        raise MismatchError(f"{path}: no [[corner]] tables")
    return corners


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def extract(spec, corners, out, jobs):
    """Run every deck, fit, and write out/mismatch.json; nothing on a fault."""
    out = Path(out)
    result_path = out / "mismatch.json"
    if result_path.exists():
        result_path.unlink()
    plan = spec.mismatch
    models = library(spec.kit)
    folder = out / "mismatch"
    folder.mkdir(parents=True, exist_ok=True)

    decks = [(f"pairs{index}", pair_deck(spec, index, geometry, models))
             for index, geometry in enumerate(plan.geometries)]
    decks += [(f"corner_{corner.name}", corner_deck(spec, corner, models)) for corner in corners]
    start = time.monotonic()
    run_decks(folder, decks, jobs)
    seconds = time.monotonic() - start

    names = current_names(2 * plan.pairs)
    geometries = []
    for index, geometry in enumerate(plan.geometries):
        vgs, currents = read_table(folder / f"pairs{index}.txt", names, 2)
        vth, beta = two_point(vgs, currents, plan.two_point.vds_v)
        geometries.append((geometry, pair_statistics(vth, beta)))

    areas = [geometry.area_um2 for geometry, _ in geometries]
    vt_fit = fit_through_origin(areas, [stats.sigma_dvth_mv for _, stats in geometries],
                                [stats.se_dvth_mv for _, stats in geometries])
    beta_fit = fit_through_origin(areas, [stats.sigma_dbeta_pct for _, stats in geometries],
                                  [stats.se_dbeta_pct for _, stats in geometries])

    corner_figures = {}
    for corner in corners:
        vgs, current = read_table(folder / f"corner_{corner.name}.txt", ["i(vm0)"],
                                  int(round(corner.vdd / plan.corner_sweep.step_v)) + 1)
        k_prime, vth, vgs_lsb = square_law(vgs, current[:, 0], plan.unit, spec.lsb_a,
                                           plan.corner_sweep.window)
        corner_figures[corner.name] = {
            "process": corner.process, "vdd_v": corner.vdd, "temp_c": corner.temp,
            "k_prime_ua_per_v2": round(k_prime * 1e6, 3), "vth_v": round(vth, 5),
            "vgs_lsb_v": round(vgs_lsb, 5)}

    result = {
        "kit": spec.kit,
        "device": plan.device,
        "method": method_name(plan),
        "seed": plan.seed,
        "a_vt_mv_um": round(vt_fit.coefficient, 4),
        "a_vt_se_mv_um": round(vt_fit.standard_error, 4),
        "a_vt_reduced_chi2": round(vt_fit.reduced_chi2, 3),
        "a_beta_pct_um": round(beta_fit.coefficient, 5),
        "a_beta_se_pct_um": round(beta_fit.standard_error, 5),
        "a_beta_reduced_chi2": round(beta_fit.reduced_chi2, 3),
        "unit": {"w_um": plan.unit.w_um, "l_um": plan.unit.l_um, "stack": plan.unit.stack},
        "lsb_ua": round(spec.lsb_a * 1e6, 6),
        "sweep_vds_v": plan.corner_sweep.vds_v,
        "geometries": [
            {"w_um": geometry.w_um, "l_um": geometry.l_um, "stack": geometry.stack,
             "seed": plan.seed + index,
             "pairs": stats.pairs,
             "sigma_dvth_mv": round(stats.sigma_dvth_mv, 4), "se_dvth_mv": round(stats.se_dvth_mv, 4),
             "sigma_dbeta_pct": round(stats.sigma_dbeta_pct, 5), "se_dbeta_pct": round(stats.se_dbeta_pct, 5),
             "correlation": round(stats.correlation, 5),
             "residual_dvth_mv": round(vt_fit.residuals[index], 4),
             "residual_dbeta_pct": round(beta_fit.residuals[index], 5)}
            for index, (geometry, stats) in enumerate(geometries)],
        "corners": corner_figures,
        "ngspice_seconds": round(seconds, 1),
        "source": spec.source,
    }
    staging = out / "mismatch.json.partial"
    staging.write_text(json.dumps(result, indent=2) + "\n")
    staging.replace(result_path)
    return result


def report(result):
    lines = [f"A_VT   {result['a_vt_mv_um']:.3f} +- {result['a_vt_se_mv_um']:.3f} mV um (pair difference)",
             f"A_beta {result['a_beta_pct_um']:.4f} +- {result['a_beta_se_pct_um']:.4f} % um",
             f"{'W um':>6} {'L um':>6} {'stack':>5} {'pairs':>5} {'dVth mV':>14} {'dbeta %':>16} {'corr':>7}"]
    for entry in result["geometries"]:
        lines.append(f"{entry['w_um']:6g} {entry['l_um']:6g} {entry['stack']:5d} {entry['pairs']:5d} "
                     f"{entry['sigma_dvth_mv']:7.3f} +- {entry['se_dvth_mv']:.3f} "
                     f"{entry['sigma_dbeta_pct']:8.4f} +- {entry['se_dbeta_pct']:.4f} "
                     f"{entry['correlation']:7.3f}")
    for name, corner in result["corners"].items():
        lines.append(f"{name:8} K' {corner['k_prime_ua_per_v2']:7.2f} uA/V2  V_th {corner['vth_v']:.4f} V  "
                     f"V_gs at 1 LSB {corner['vgs_lsb_v']:.4f} V")
    return "\n".join(lines)
