# ------------------------------------------------------------------------------
# test_mismatch.py  pair statistics, the fit, the parser and the kit figures
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dacgen import mismatch, spec
from dacgen.spec import Geometry

HERE = Path(__file__).parent
CASES = HERE / "cases"
ROOT = HERE.parent
RESULT = ROOT / "build" / "dac10" / "mismatch.json"
NAMES = mismatch.current_names(4)


# ------------------------------------------------------------------------------
# Fit on synthetic pairs
# ------------------------------------------------------------------------------

A_VT = 7.7          # mV um, pair difference
A_BETA = 0.5        # % um, pair difference
SYNTHETIC = [Geometry(1.0, 1.0), Geometry(2.0, 2.0), Geometry(3.0, 3.0),
             Geometry(1.5, 8.0), Geometry(4.3, 20.0)]


def synthetic_devices(geometry, pairs, generator):
    """V_th and beta of 2 x pairs devices whose pair differences follow A_VT and A_beta."""
    scale = 1 / math.sqrt(2 * geometry.area_um2)
    vth = 0.45 + generator.normal(0, A_VT * 1e-3 * scale, 2 * pairs)
    beta = 5e-5 * (1 + generator.normal(0, A_BETA * 1e-2 * scale, 2 * pairs))
    return vth, beta


def fit_synthetic(seed):
    generator = np.random.default_rng(seed)
    statistics = [mismatch.pair_statistics(*synthetic_devices(geometry, 300, generator))
                  for geometry in SYNTHETIC]
    areas = [geometry.area_um2 for geometry in SYNTHETIC]
    vt = mismatch.fit_through_origin(areas, [s.sigma_dvth_mv for s in statistics],
                                     [s.se_dvth_mv for s in statistics])
    beta = mismatch.fit_through_origin(areas, [s.sigma_dbeta_pct for s in statistics],
                                       [s.se_dbeta_pct for s in statistics])
    return vt, beta


def test_fit_recovers_known_coefficients():
    vt, beta = fit_synthetic(seed=7)
    assert vt.coefficient == pytest.approx(A_VT, rel=0.10)
    assert beta.coefficient == pytest.approx(A_BETA, rel=0.10)
    assert abs(vt.coefficient - A_VT) < 3 * vt.standard_error
    assert abs(beta.coefficient - A_BETA) < 3 * beta.standard_error


def test_fit_by_hand():
    # x = 1, 0.5; A = (1 * 8 + 0.5 * 3) / (1 + 0.25) = 7.6
    fit = mismatch.fit_through_origin([1.0, 4.0], [8.0, 3.0], [1.0, 1.0])
    assert fit.coefficient == pytest.approx(7.6)
    assert fit.residuals == pytest.approx((0.4, -0.8))
    # weight 4 on the second: A = (8 + 4 * 0.5 * 3) / (1 + 4 * 0.25) = 7.0
    assert mismatch.fit_through_origin([1.0, 4.0], [8.0, 3.0], [1.0, 0.5]).coefficient == pytest.approx(7.0)


def test_standard_error_grows_with_scatter():
    tight = mismatch.fit_through_origin([1.0, 4.0], [8.0, 4.0], [0.4, 0.2])
    loose = mismatch.fit_through_origin([1.0, 4.0], [8.0, 3.0], [0.4, 0.2])
    assert tight.standard_error == pytest.approx(1 / math.sqrt(1 / 0.16 + 0.25 / 0.04))
    assert loose.standard_error > tight.standard_error


def test_one_geometry_is_refused():
    with pytest.raises(mismatch.MismatchError, match="two or more geometries"):
        mismatch.fit_through_origin([4.0], [4.0], [0.2])


def test_pair_statistics_by_hand():
    # pair differences of V_th: +2 mV and -2 mV; of beta: -2 % and +2 %
    vth = [0.401, 0.399, 0.399, 0.401]
    beta = [0.99, 1.01, 1.01, 0.99]
    stats = mismatch.pair_statistics(vth, beta)
    assert stats.sigma_dvth_mv == pytest.approx(2 * math.sqrt(2))
    assert stats.sigma_dbeta_pct == pytest.approx(2 * math.sqrt(2))
    assert stats.correlation == pytest.approx(-1)
    assert stats.se_dvth_mv == pytest.approx(stats.sigma_dvth_mv / math.sqrt(2))


def test_pairs_without_spread_are_refused():
    with pytest.raises(mismatch.MismatchError, match="no spread"):
        mismatch.pair_statistics([0.4] * 4, [1e-4] * 4)


def test_odd_device_count_is_refused():
    with pytest.raises(mismatch.MismatchError, match="pairs"):
        mismatch.pair_statistics([0.40, 0.41, 0.42, 0.43, 0.44], [1.0] * 5)


# ------------------------------------------------------------------------------
# Extraction methods by hand
# ------------------------------------------------------------------------------

def test_two_point_recovers_a_linear_device():
    vds = 0.05
    vgs = np.array([0.8, 1.2])
    vth = np.array([0.40, 0.45])
    beta = np.array([1e-4, 2e-4])
    currents = beta * (vgs[:, None] - vth - vds / 2) * vds
    found_vth, found_beta = mismatch.two_point(vgs, currents, vds)
    assert found_vth == pytest.approx(vth)
    assert found_beta == pytest.approx(beta)


def test_two_point_refuses_a_falling_current():
    with pytest.raises(mismatch.MismatchError, match="does not rise"):
        mismatch.two_point(np.array([0.8, 1.2]), np.array([[2e-6], [1e-6]]), 0.05)


def square_law_sweep(k_prime, vth, geometry):
    vgs = np.arange(0, 1.6001, 0.005)
    current = k_prime / 2 * geometry.w_um / geometry.l_um * np.clip(vgs - vth, 0, None) ** 2
    return vgs, current


def test_square_law_recovers_k_prime_and_threshold():
    unit = Geometry(4.3, 20.0)
    vgs, current = square_law_sweep(220e-6, 0.42, unit)
    k_prime, vth, vgs_lsb = mismatch.square_law(vgs, current, unit, 1e-6, (0.5, 2.0))
    assert k_prime == pytest.approx(220e-6, rel=1e-6)
    assert vth == pytest.approx(0.42, abs=1e-6)
    assert vgs_lsb == pytest.approx(0.42 + math.sqrt(2e-6 * 20.0 / (220e-6 * 4.3)), abs=2e-4)


def test_square_law_reads_length_over_width():
    # the same curve read as a 20 x 4.3 device gives K' smaller by (20 / 4.3)^2
    vgs, current = square_law_sweep(220e-6, 0.42, Geometry(4.3, 20.0))
    swapped, _, _ = mismatch.square_law(vgs, current, Geometry(20.0, 4.3), 1e-6, (0.5, 2.0))
    assert swapped == pytest.approx(220e-6 * (4.3 / 20.0) ** 2, rel=1e-6)


def test_square_law_reads_a_stack_as_one_device_of_its_total_length():
    # two 4.92 x 10.58 um in series follow the square law of one 4.92 x 21.16 um device
    whole = Geometry(4.92, 21.16)
    vgs, current = square_law_sweep(210e-6, 0.41, whole)
    k_prime, vth, _ = mismatch.square_law(vgs, current, Geometry(4.92, 10.58, 2), 1e-6, (0.5, 2.0))
    assert k_prime == pytest.approx(210e-6, rel=1e-6)
    assert vth == pytest.approx(0.41, abs=1e-6)
    halved, _, _ = mismatch.square_law(vgs, current, Geometry(4.92, 10.58), 1e-6, (0.5, 2.0))
    assert halved == pytest.approx(105e-6, rel=1e-6)


def test_stacked_pair_deck_chains_each_device():
    table = spec.load(ROOT / "specs" / "dac10.yaml")
    small = dataclasses.replace(table, mismatch=dataclasses.replace(table.mismatch, pairs=2))
    deck = mismatch.pair_deck(small, 6, Geometry(4.92, 10.58, 2), "/kit/lib")
    lines = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(lines) == 8
    assert "xm3_s0 d3 g m3_n1 0 sky130_fd_pr__nfet_01v8_lvt w=4.92 l=10.58" in lines
    assert "xm3_s1 m3_n1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.92 l=10.58" in lines
    assert "2 x 4.92 x 10.58 um in series" in deck.splitlines()[0]
    assert not re.search(r"(?i)\bm\s*=", deck)


def test_square_law_needs_points_in_its_window():
    vgs, current = square_law_sweep(220e-6, 0.42, Geometry(4.3, 20.0))
    with pytest.raises(mismatch.MismatchError, match="three or more"):
        mismatch.square_law(vgs, current, Geometry(4.3, 20.0), 1e-6, (1.0, 1.001))


# ------------------------------------------------------------------------------
# Parser and runs
# ------------------------------------------------------------------------------

def test_good_table_is_read():
    vgs, currents = mismatch.read_table(CASES / "mismatch_good.txt", NAMES, 2)
    assert vgs == pytest.approx([0.8, 1.2])
    assert currents.shape == (2, 4)


@pytest.mark.parametrize("case, message", [
    ("mismatch_truncated.txt", "line 3 holds 4 values, expected 5"),
    ("mismatch_nan.txt", "line 3 holds nan for i\\(vm2\\)"),
    ("mismatch_missing.txt", "missing i\\(vm3\\).*3 values for 4 devices"),
    ("absent.txt", "cannot read"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_table(CASES / case, NAMES, 2)


def test_table_with_a_word_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text((CASES / "mismatch_good.txt").read_text().replace("7.946718826545512e-06", "7.9e-06x"))
    with pytest.raises(mismatch.MismatchError, match="cannot be parsed"):
        mismatch.read_table(path, NAMES, 2)


def test_table_short_of_sweep_points_fails():
    with pytest.raises(mismatch.MismatchError, match="2 sweep points, expected 3"):
        mismatch.read_table(CASES / "mismatch_good.txt", NAMES, 3)


def test_nonzero_ngspice_exit_fails(tmp_path):
    deck = (CASES / "mismatch_exit.sp").read_text()
    with pytest.raises(mismatch.MismatchError, match="ngspice exited with 1"):
        mismatch.run_decks(tmp_path, [("exit", deck)], 1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="ngspice is not on PATH"):
        mismatch.run_decks(tmp_path, [("exit", "* empty\n.end\n")], 1)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mismatch.MismatchError, match="PDK_ROOT is not set"):
        mismatch.library("sky130A")


def test_kit_without_its_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="model library is missing"):
        mismatch.library("sky130A")


def test_failed_extraction_leaves_no_stale_result(tmp_path, monkeypatch):
    (tmp_path / "mismatch.json").write_text("{}")
    table = spec.load(ROOT / "specs" / "dac10.yaml")

    def broken(folder, decks, jobs):
        raise mismatch.MismatchError("ngspice exited with 1")
    monkeypatch.setattr(mismatch, "run_decks", broken)
    with pytest.raises(mismatch.MismatchError):
        mismatch.extract(table, [mismatch.Corner("tt", "tt", 1.6, 27)], tmp_path, 1)
    assert not (tmp_path / "mismatch.json").exists()


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n", "bad or missing 'vdd'"),
    ("[[corner]\nname = 'tt'\n", "not TOML"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
])
def test_bad_corner_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_corners(path)


def test_project_corners_are_read():
    names = [corner.name for corner in mismatch.read_corners(ROOT / "signoff" / "dac10.limits.toml")]
    assert names == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_runs_use_the_compatibility_mode(tmp_path):
    table = spec.load(ROOT / "specs" / "dac10.yaml")
    small = dataclasses.replace(table, mismatch=dataclasses.replace(table.mismatch, pairs=2))
    deck = mismatch.pair_deck(small, 0, Geometry(1.0, 1.0), mismatch.library(table.kit))
    log = mismatch.run_decks(tmp_path, [("small", deck)], 1)[0]
    assert mismatch.HSA_MISSING not in log
    assert "Compatibility modes selected: hs a" in log
    vgs, currents = mismatch.read_table(tmp_path / "pairs0.txt", mismatch.current_names(4), 2)
    assert np.all(currents > 0)


def test_a_run_without_the_mode_is_caught(tmp_path, monkeypatch):
    # ngspice started without -D ngbehavior=hsa prints the note that run_deck refuses
    table = spec.load(ROOT / "specs" / "dac10.yaml")
    small = dataclasses.replace(table, mismatch=dataclasses.replace(table.mismatch, pairs=2))
    deck = mismatch.pair_deck(small, 0, Geometry(1.0, 1.0), mismatch.library(table.kit))
    real = subprocess.run

    def without_mode(command, **options):
        return real([part for part in command if part not in ("-D", "ngbehavior=hsa")], **options)
    monkeypatch.setattr(mismatch.subprocess, "run", without_mode)
    with pytest.raises(mismatch.MismatchError, match="hsa compatibility mode was not in effect"):
        mismatch.run_decks(tmp_path, [("small", deck)], 1)


# ------------------------------------------------------------------------------
# Figures of the kit, from the extraction that make wrote
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def result():
    if not RESULT.is_file():
        pytest.fail(f"{RESULT} is missing; run make first")
    return json.loads(RESULT.read_text())


def card_value(name):
    """A parameter of the kit's global model file; only these tests read the card."""
    path = mismatch.library("sky130A").parent / "continuous" / "models_global.spice"
    found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", path.read_text())
    assert found, f"{name} is not in {path}"
    return float(found.group(1))


def test_result_has_every_key(result):
    for key in ("a_vt_mv_um", "a_vt_se_mv_um", "a_beta_pct_um", "a_beta_se_pct_um",
                "method", "seed", "geometries", "corners"):
        assert key in result
    assert set(result["unit"]) == {"w_um", "l_um", "stack"}
    for entry in result["geometries"]:
        assert entry["pairs"] >= 200
    assert list(result["corners"]) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_a_vt_matches_the_card(result):
    # per-device threshold mismatch of the card, in V um; a pair difference is sqrt(2) wider
    card = card_value("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt") * 1e3 * math.sqrt(2)
    assert result["a_vt_mv_um"] == pytest.approx(card, rel=0.10)


def test_a_beta_is_threshold_mismatch_seen_through_the_method(result):
    # the card holds no active beta term; the fitted A_beta must be small
    # against the beta spread that the threshold draw would give at the unit's
    # overdrive, and follow the threshold draw in every geometry
    tt = result["corners"]["tt"]
    overdrive = tt["vgs_lsb_v"] - tt["vth_v"]
    assert result["a_beta_pct_um"] < 0.05 * 2 * result["a_vt_mv_um"] / overdrive / 10
    for entry in result["geometries"]:
        if entry["stack"] == 1:
            assert entry["correlation"] < -0.99
        else:
            # two independent threshold draws enter the stack's V_th and beta
            # with different weights, so the correlation is strong but not -1
            assert entry["correlation"] < -0.8


def test_card_has_no_beta_mismatch_term():
    models = mismatch.library("sky130A").parent / "continuous" / "models_fet.spice"
    text = models.read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8_lvt ")
    body = text[start:text.index(".ends sky130_fd_pr__nfet_01v8_lvt", start)]
    active = [line for line in body.splitlines()
              if "MC_MM_SWITCH" in line and not line.lstrip().startswith("*")]
    assert active and all(line.lstrip().startswith("+ delvto") for line in active)


def test_stacked_unit_matches_single_devices_of_its_area(result):
    # a stack's pair sigma, scaled by its total area, sits on the fit of the single devices
    stacked = [entry for entry in result["geometries"] if entry["stack"] > 1]
    assert stacked and result["unit"]["stack"] > 1
    for entry in stacked:
        area = entry["w_um"] * entry["l_um"] * entry["stack"]
        assert entry["sigma_dvth_mv"] * math.sqrt(area) == pytest.approx(result["a_vt_mv_um"], rel=0.10)


def test_k_prime_by_square_law_against_a_second_simulation(result, tmp_path):
    # the unit's current at the square law's V_gs for one LSB, from an ngspice
    # operating point that does not use the sweep; the stack counts by its total L
    tt = result["corners"]["tt"]
    unit = result["unit"]
    geometry = Geometry(unit["w_um"], unit["l_um"], unit["stack"])
    k_prime = tt["k_prime_ua_per_v2"] * 1e-6
    lsb = result["lsb_ua"] * 1e-6
    vgs = tt["vth_v"] + math.sqrt(2 * lsb * geometry.total_l_um / (k_prime * unit["w_um"]))
    models = mismatch.library("sky130A")
    deck = "\n".join([
        "* unit operating point at tt",
        f".lib {models} tt",
        ".temp 27",
        f"vg g 0 {vgs:.6f}",
        f"vd d 0 {result['sweep_vds_v']}",
        *mismatch.chain("m0", "d", "g", "sky130_fd_pr__nfet_01v8_lvt", geometry),
        ".control",
        "op",
        "print -i(vd)",
        ".endc",
        ".end", ""])
    (tmp_path / "op.sp").write_text(deck)
    run = subprocess.run([shutil.which("ngspice") or "ngspice", "-D", "ngbehavior=hsa", "-b", "op.sp"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    found = re.search(r"-i\(vd\)\s*=\s*([-+0-9.eE]+)", run.stdout)
    assert found, run.stdout[-2000:]
    assert float(found.group(1)) == pytest.approx(lsb, rel=0.10)


def test_square_root_fit_refuses_a_falling_or_negative_current():
    vgs = np.array([0.6, 0.7, 0.8])
    with pytest.raises(mismatch.MismatchError, match="does not rise"):
        mismatch.sqrt_fit(vgs, np.array([3e-6, 2e-6, 1e-6]), 4.58, 20.0)
    with pytest.raises(mismatch.MismatchError, match="not positive"):
        mismatch.sqrt_fit(vgs, np.array([-1e-9, 2e-6, 3e-6]), 4.58, 20.0)
