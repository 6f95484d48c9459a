# ------------------------------------------------------------------------------
# test_sigma_invariant.py  Monte Carlo sigma(I)/I against the sizer's prediction
# ------------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import pytest

from dacgen import spec
from dacgen.measure import sigma
from dacgen.mismatch import MismatchError

HERE = Path(__file__).parent
ROOT = HERE.parent
SIZES = ROOT / "build" / "dac10" / "sizes.json"
MISMATCH = ROOT / "build" / "dac10" / "mismatch.json"
NAMES = ["i(vu0)", "i(vu1)", "i(vu2)"]

BIAS = sigma.Bias("sky130A", "nfet_01v8_lvt", 0.61721, 0.4, 0.977517, (2213,))
UNIT = sigma.Unit(4.55, 20.0)
STACK = sigma.Unit(4.92, 10.58, 2)


# ------------------------------------------------------------------------------
# Statistics by hand
# ------------------------------------------------------------------------------

def test_spread_by_hand():
    # mean 2 uA, sample sigma 1 uA
    found = sigma.spread([1e-6, 2e-6, 3e-6])
    assert found.count == 3
    assert found.mean == pytest.approx(2e-6)
    assert found.sigma_pct == pytest.approx(50.0)
    assert found.se_pct == pytest.approx(50.0 / 2)


def test_spread_uses_the_sample_sigma():
    found = sigma.spread([0.99, 1.01, 0.99, 1.01])
    assert found.sigma_pct == pytest.approx(100 * 0.01 * math.sqrt(4 / 3))


def test_one_current_gives_no_spread():
    with pytest.raises(sigma.SigmaError, match="do not give a spread"):
        sigma.spread([1e-6])


# ------------------------------------------------------------------------------
# Tolerance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("measured, expected", [
    (1.2001, False), (1.1999, True), (0.8001, True), (0.7999, False), (1.0, True)])
def test_tolerance_edges(measured, expected):
    assert sigma.inside(measured, 1.0) is expected


def test_group_outside_is_a_fault():
    spread = sigma.Spread(200, 1e-6, 0.72006, 0.036)
    groups = (sigma.Group("unit", 1, spread, 1.0, 0.6, 0.8),
              sigma.Group("msb_cell", 16, sigma.Spread(200, 16e-6, 0.15, 0.0075), 16.0, 0.15, 0.2))
    figures = sigma.Figures(UNIT, BIAS, sigma.SEED, 3400, 20.0, groups)
    problems = sigma.faults(figures)
    assert len(problems) == 1 and problems[0].startswith("unit: ")
    assert groups[0].ratio == pytest.approx(1.2001)
    assert sigma.faults(figures, required=True) == problems


@pytest.mark.parametrize("measured, met", [(0.5789, True), (0.5791, False)])
def test_required_figure_with_two_standard_errors(measured, met):
    # required 0.5566 %, standard error 0.0112 %: the bound is 0.5566 + 0.0224 = 0.5790 %
    assert sigma.meets(sigma.Spread(1000, 1e-6, measured, 0.0112), 0.5566) is met


def test_group_above_the_required_figure_fails_only_when_asked():
    high = sigma.Spread(1000, 1e-6, 0.60, 0.0134)
    low = sigma.Spread(1000, 16e-6, 0.14, 0.0031)
    for first, second in ((high, low), (low, high)):
        groups = (sigma.Group("unit", 1, first, 1.0, 0.6, 0.5566),
                  sigma.Group("msb_cell", 16, second, 16.0, 0.6, 0.5566))
        figures = sigma.Figures(STACK, BIAS, 6007, 34000, 1.0, groups)
        assert [group.meets_required for group in groups] == [first is low, second is low]
        problems = sigma.faults(figures, required=True)
        assert len(problems) == 2 and "above the required 0.5566 %" in "".join(problems)
        assert len(sigma.faults(figures)) == 1


# ------------------------------------------------------------------------------
# Inputs and result file
# ------------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_good_result_is_read(tmp_path):
    path = write(tmp_path / "sigma.txt", " g i(vu0) i(vu1) i(vu2)\n"
                 " 6.17e-01 1.03e-06 1.04e-06 1.02e-06\n")
    assert sigma.read_currents(path, NAMES) == pytest.approx([1.03e-6, 1.04e-6, 1.02e-6])


@pytest.mark.parametrize("text, message", [
    (" g i(vu0) i(vu1) i(vu2)\n 6.17e-01 1.03e-06 1.0x4e-06 1.02e-06\n", "line 2 cannot be parsed"),
    (" g i(vu0) i(vu1) i(vu2)\n 6.17e-01 1.03e-06 nan 1.02e-06\n", "holds nan for i\\(vu1\\)"),
    (" g i(vu0) i(vu1)\n 6.17e-01 1.03e-06 1.04e-06\n", "2 values for 3 devices"),
    (" g i(vu0) i(vu1) i(vu2)\n 6.17e-01 1.03e-06 1.04e-06\n", "line 2 holds 3 values, expected 4"),
    (" g i(vu0) i(vu1) i(vu2)\n", "0 sweep points, expected 1"),
])
def test_garbled_result_fails(tmp_path, text, message):
    with pytest.raises(MismatchError, match=message):
        sigma.read_currents(write(tmp_path / "sigma.txt", text), NAMES)


def test_missing_result_fails(tmp_path):
    with pytest.raises(MismatchError, match="cannot read"):
        sigma.read_currents(tmp_path / "sigma.txt", NAMES)


def test_reversed_current_fails(tmp_path):
    path = write(tmp_path / "sigma.txt", " g i(vu0) i(vu1) i(vu2)\n 6.17e-01 1.03e-06 -1.04e-06 1.02e-06\n")
    with pytest.raises(sigma.SigmaError, match="i\\(vu1\\) is -1.04e-06 A"):
        sigma.read_currents(path, NAMES)


def test_missing_sizes_say_run_make(tmp_path):
    with pytest.raises(sigma.SigmaError, match="missing; run make first"):
        sigma.read_sizes(tmp_path / "sizes.json")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["sigma_i_pct"].pop("msb_cell"), "no sigma_i_pct.msb_cell"),
    (lambda data: data["sigma_i_pct"].pop("required"), "no sigma_i_pct.required"),
    (lambda data: data["unit"].update(w_um="4.55"), "unit.w_um = '4.55' is not a number"),
    (lambda data: data["unit"].update(fingers=2), "unit.fingers is 2"),
    (lambda data: data["unit"].update(stack=[{"w_um": 4.55, "l_um": 20.0}]), "two or more devices"),
    (lambda data: data["unit"].update(stack=[{"w_um": 4.55, "l_um": 10.0}] * 3), "add up to 30 um"),
])
def test_bad_sizes_fail(tmp_path, change, message):
    data = {"unit": {"w_um": 4.55, "l_um": 20.0, "fingers": 1, "rule": "area"},
            "sigma_i_pct": {"required": 0.6, "unit": 0.598, "msb_cell": 0.1495}}
    change(data)
    path = write(tmp_path / "sizes.json", json.dumps(data))
    with pytest.raises(sigma.SigmaError, match=message):
        sigma.read_sizes(path)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_stacked_sizes_are_read(tmp_path):
    data = {"unit": {"w_um": 4.92, "l_um": 21.16, "fingers": 1, "rule": "area",
                     "stack": [{"w_um": 4.92, "l_um": 10.58}, {"w_um": 4.92, "l_um": 10.58}]},
            "sigma_i_pct": {"required": 0.5566, "unit": 0.5563, "msb_cell": 0.1391}}
    unit, predicted = sigma.read_sizes(write(tmp_path / "sizes.json", json.dumps(data)))
    assert unit == STACK
    assert predicted["required"] == {"unit": 0.5566, "msb_cell": pytest.approx(0.5566 / 4)}


def test_stacked_deck_holds_every_device_of_every_unit_once():
    text = sigma.deck(STACK, BIAS, Path("/kit/sky130.lib.spice"))
    instances = re.findall(r"(?m)^x\S+ .*$", text)
    assert len(instances) == 6800
    assert len(set(line.split()[0] for line in instances)) == 6800
    assert all(line.endswith("sky130_fd_pr__nfet_01v8_lvt w=4.92 l=10.58") for line in instances)
    assert not re.search(r"(?i)\bm\s*=", text)
    assert "xu5_s0 du5 g u5_n1 0 " in text and "xu5_s1 u5_n1 g 0 0 " in text
    assert len(re.findall(r"(?m)^xc7_\d+_s0 dc7 g c7_\d+_n1 0 ", text)) == 16
    assert len(re.findall(r"(?m)^xc7_\d+_s1 c7_\d+_n1 g 0 0 ", text)) == 16


def test_deck_takes_its_counts_and_seed():
    text = sigma.deck(STACK, BIAS, Path("/kit/sky130.lib.spice"), seed=6007, units=3, cells=2)
    assert ".option seed=6007\n" in text
    assert len(re.findall(r"(?m)^x\S+ ", text)) == (3 + 2 * 16) * 2
    assert "wrdata sigma.txt i(vu0) i(vu1) i(vu2) i(vc0) i(vc1)\n" in text


def test_too_few_samples_are_refused(tmp_path):
    for path in (SIZES, MISMATCH):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    with pytest.raises(sigma.SigmaError, match="do not give a spread"):
        sigma.run(SIZES, MISMATCH, tmp_path, units=1, cells=200)
    with pytest.raises(sigma.SigmaError, match="do not give a spread"):
        sigma.run(SIZES, MISMATCH, tmp_path, units=200, cells=5, decks=3)


def test_decks_on_an_extraction_seed_are_refused(tmp_path):
    for path in (SIZES, MISMATCH):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    first = json.loads(MISMATCH.read_text())["seed"]
    with pytest.raises(sigma.SigmaError, match=f"seed {first} is one of the extraction's seeds"):
        sigma.run(SIZES, MISMATCH, tmp_path, seed=first - 2, decks=3)


def test_deck_has_every_device_as_its_own_instance():
    text = sigma.deck(UNIT, BIAS, Path("/kit/sky130.lib.spice"))
    instances = re.findall(r"(?m)^x\S+ .*$", text)
    assert len(instances) == 3400
    assert len(set(line.split()[0] for line in instances)) == 3400
    assert all(line.endswith("sky130_fd_pr__nfet_01v8_lvt w=4.55 l=20") for line in instances)
    assert not re.search(r"(?i)\bm\s*=", text)
    sources = re.findall(r"(?m)^v[uc]\d+ d d[uc]\d+ 0$", text)
    assert len(sources) == 400
    assert len(re.findall(r"(?m)^xc7_\d+ dc7 g 0 0 ", text)) == 16


def test_deck_header():
    text = sigma.deck(UNIT, BIAS, Path("/kit/sky130.lib.spice"))
    assert f".option seed={sigma.SEED}\n" in text
    assert ".lib /kit/sky130.lib.spice tt_mm\n" in text
    assert "vg g 0 0.61721\n" in text and "vd d 0 0.4\n" in text
    assert ".temp 27\n" in text and "set num_threads=1\n" in text and "\nop\n" in text


def test_seeds_are_none_of_the_extraction_seeds():
    plan = spec.load(ROOT / "specs" / "dac10.yaml").mismatch
    study = (ROOT / "studies" / "unit_sigma_1000.sh").read_text()
    seed = int(re.search(r"(?m)^SEED=(\d+)$", study).group(1))
    decks = int(re.search(r"(?m)^DECKS=(\d+)$", study).group(1))
    extraction = set(range(plan.seed, plan.seed + len(plan.geometries)))
    invariant = set(range(sigma.SEED, sigma.SEED + sigma.DECKS))
    study = set(range(seed, seed + decks))
    assert not extraction & invariant and not extraction & study and not invariant & study


def test_samples_are_shared_over_the_decks():
    assert sigma.shares(1000, 20) == [50] * 20
    assert sigma.shares(7, 3) == [3, 2, 2]
    assert sum(sigma.shares(201, 4)) == 201


# ------------------------------------------------------------------------------
# Invariant on the sizes that make wrote
# ------------------------------------------------------------------------------

def test_sigma_matches_the_sizer(tmp_path):
    for path in (SIZES, MISMATCH):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    figures = sigma.run(SIZES, MISMATCH, tmp_path)
    print(sigma.table(figures))
    assert figures.devices == 3400 * figures.unit.series
    assert [group.name for group in figures.groups] == ["unit", "msb_cell"]
    for group in figures.groups:
        assert group.inside, (f"{group.name}: {group.spread.sigma_pct:.4f} +- {group.spread.se_pct:.4f} % "
                              f"against {group.predicted_pct:.4f} % predicted, ratio {group.ratio:.3f}")
