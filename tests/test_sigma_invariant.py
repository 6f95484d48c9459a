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
    groups = (sigma.Group("unit", 1, spread, 1.0, 0.6),
              sigma.Group("msb_cell", 16, sigma.Spread(200, 16e-6, 0.15, 0.0075), 16.0, 0.15))
    figures = sigma.Figures(UNIT, BIAS, sigma.SEED, 3400, 20.0, groups)
    problems = sigma.faults(figures)
    assert len(problems) == 1 and problems[0].startswith("unit: ")
    assert groups[0].ratio == pytest.approx(1.2001)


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
    (lambda data: data["unit"].update(w_um="4.55"), "unit.w_um = '4.55' is not a number"),
    (lambda data: data["unit"].update(fingers=2), "unit.fingers is 2"),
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


def test_seed_is_none_of_the_extraction_seeds():
    plan = spec.load(ROOT / "specs" / "dac10.yaml").mismatch
    assert sigma.SEED not in range(plan.seed, plan.seed + len(plan.geometries))


# ------------------------------------------------------------------------------
# Invariant on the sizes that make wrote
# ------------------------------------------------------------------------------

def test_sigma_matches_the_sizer(tmp_path):
    for path in (SIZES, MISMATCH):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    figures = sigma.run(SIZES, MISMATCH, tmp_path)
    print(sigma.table(figures))
    assert figures.devices == 3400
    assert [group.name for group in figures.groups] == ["unit", "msb_cell"]
    for group in figures.groups:
        assert group.inside, (f"{group.name}: {group.spread.sigma_pct:.4f} +- {group.spread.se_pct:.4f} % "
                              f"against {group.predicted_pct:.4f} % predicted, ratio {group.ratio:.3f}")
