# ------------------------------------------------------------------------------
# test_setup_hold.py  searches, criteria and figures of the timing studies
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dacgen.measure import timing
from dacgen.measure.cell import BenchError

ROOT = Path(__file__).parent.parent
STUDIES = ROOT / "studies"


def load(name):
    spec = importlib.util.spec_from_file_location(name, STUDIES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


latch_timing = load("latch_timing")
setup_hold = load("setup_hold")


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

class Judge:
    """A pass/fail function with its edge at a known value, counting its calls."""

    def __init__(self, edge, passes_below=True):
        self.edge, self.passes_below, self.calls, self.values = edge, passes_below, 0, []

    def __call__(self, values):
        self.calls += 1
        self.values += values
        return [(v <= self.edge) == self.passes_below for v in values]


@pytest.mark.parametrize("points", [1, 3])
def test_search_brackets_the_edge(points):
    judge = Judge(0.37)
    count = timing.rounds(1.0, 0.01, points)
    good, bad, trials = timing.search(judge, 0.0, 1.0, count, points)
    assert good <= 0.37 < bad
    assert bad - good <= 0.01
    assert trials == 2 + count * points == len(judge.values)
    assert judge.calls == count + 1


def test_search_with_the_good_end_above():
    judge = Judge(-0.2, passes_below=False)
    good, bad, _ = timing.search(judge, 1.0, -1.0, timing.rounds(2.0, 0.005))
    assert bad < -0.2 <= good
    assert good - bad <= 0.005


def test_search_counts_rounds_not_resolution():
    judge = Judge(0.37)
    good, bad, trials = timing.search(judge, 0.0, 1.0, 2)
    assert (good, bad, trials) == (0.25, 0.5, 4)


@pytest.mark.parametrize("edge", [2.0, -1.0])
def test_search_fails_when_both_ends_agree(edge):
    with pytest.raises(timing.TimingError, match="passing and a failing end"):
        timing.search(Judge(edge), 0.0, 1.0, 3)


def test_search_fails_on_a_pass_beyond_a_fail():
    def judge(values):
        return [v in (0.0, 0.75) for v in values]
    with pytest.raises(timing.TimingError, match="undecided"):
        timing.search(judge, 0.0, 1.0, 1, points=3)


@pytest.mark.parametrize("answer", [[True], [True, None], [1, 0], "yes", None])
def test_search_fails_on_a_garbled_judge(answer):
    with pytest.raises(timing.TimingError):
        timing.search(lambda values: answer, 0.0, 1.0, 1)


def test_search_fails_on_equal_ends():
    with pytest.raises(timing.TimingError, match="both ends"):
        timing.search(Judge(0.5), 1.0, 1.0, 1)


@pytest.mark.parametrize("span, resolution, points, count", [
    (1.0, 0.25, 1, 2), (1.0, 0.2499, 1, 3), (1.0, 1 / 16, 3, 2), (1.0, 0.0624, 3, 3), (1.0, 2.0, 1, 0)])
def test_rounds_just_at_and_past_the_resolution(span, resolution, points, count):
    assert timing.rounds(span, resolution, points) == count


@pytest.mark.parametrize("span, resolution, points", [
    (0.0, 0.1, 1), (1.0, 0.0, 1), (-1.0, 0.1, 1), (math.nan, 0.1, 1), (1.0, 0.1, 0), (1.0, 0.1, 1.5)])
def test_rounds_fails_on_a_garbled_span(span, resolution, points):
    with pytest.raises(timing.TimingError):
        timing.rounds(span, resolution, points)


# ------------------------------------------------------------------------------
# Criteria
# ------------------------------------------------------------------------------

def test_pushout_just_past_ten_percent_fails_and_just_under_passes():
    assert timing.pushed_out(1.1e-9 * (1 + 1e-6), 1e-9)
    assert not timing.pushed_out(1.1e-9 * (1 - 1e-6), 1e-9)
    assert not timing.pushed_out(0.5e-9, 1e-9)


@pytest.mark.parametrize("delay, reference", [
    (None, 1e-9), (math.nan, 1e-9), ("1e-9", 1e-9), (True, 1e-9), (1e-9, 0.0), (1e-9, -1e-9), (1e-9, None)])
def test_pushout_fails_on_a_garbled_delay(delay, reference):
    with pytest.raises(timing.TimingError):
        timing.pushed_out(delay, reference)


def bump(height, vdd=1.8, base=-1.8):
    """GP - GN settled at base, with a triangle of height at 5 ns."""
    time = np.linspace(0.0, 10e-9, 1001)
    wave = base + height * np.clip(1 - abs(time - 5e-9) / 0.2e-9, 0.0, None)
    return time, wave


@pytest.mark.parametrize("sign", [1, -1])
def test_moved_just_past_ten_percent_of_vdd_fails_and_just_under_passes(sign):
    time, wave = bump(sign * 0.18 * (1 + 1e-3))
    assert timing.moved(time, wave, 2e-9, 8e-9, 1.8)
    time, wave = bump(sign * 0.18 * (1 - 1e-3))
    assert not timing.moved(time, wave, 2e-9, 8e-9, 1.8)


def test_moved_looks_only_inside_the_window():
    time, wave = bump(1.0)
    assert not timing.moved(time, wave, 6e-9, 9e-9, 1.8)


@pytest.mark.parametrize("start, stop", [(2e-9, 11e-9), (0.2e-9, 8e-9), (6e-9, 5e-9)])
def test_moved_fails_outside_the_run(start, stop):
    time, wave = bump(0.0)
    with pytest.raises(BenchError):
        timing.moved(time, wave, start, stop, 1.8)


def test_moved_fails_on_a_value_that_is_not_a_number():
    time, wave = bump(0.0)
    wave[500] = math.nan
    with pytest.raises(timing.TimingError):
        timing.moved(time, wave, 2e-9, 8e-9, 1.8)


@pytest.mark.parametrize("vdd", [0.0, -1.8, math.nan, None])
def test_moved_fails_on_a_garbled_supply(vdd):
    time, wave = bump(0.0)
    with pytest.raises(timing.TimingError):
        timing.moved(time, wave, 2e-9, 8e-9, vdd)


# ------------------------------------------------------------------------------
# Hand sums
# ------------------------------------------------------------------------------

def test_hand_sums_against_hand_arithmetic():
    # ss_cold: 2.644 ns + (-0.131 ns) - 0.383 ns
    assert timing.setup_hand(2.644, -0.131, 0.383) == pytest.approx(2.130)
    # ff_cold: 0.145 ns + (-0.055 ns) - 0.227 ns
    assert timing.hold_hand(0.145, -0.055, 0.227) == pytest.approx(-0.137)


def test_ratio_and_agreement_just_past_each_end():
    assert timing.ratio(2.0, 2.5) == pytest.approx(0.8)
    assert timing.agrees(0.75, 1.0) and timing.agrees(1.33, 1.0)
    assert not timing.agrees(0.7499, 1.0)
    assert not timing.agrees(1.3301, 1.0)


@pytest.mark.parametrize("measured, hand", [(1.0, 0.0), (math.nan, 1.0), (1.0, None), (None, 1.0)])
def test_ratio_fails_on_a_garbled_sum(measured, hand):
    with pytest.raises(timing.TimingError):
        timing.ratio(measured, hand)


def test_worst_picks_the_greatest_in_either_order():
    assert timing.worst({"rising": 0.1, "falling": 0.3}) == ("falling", 0.3)
    assert timing.worst({"falling": 0.3, "rising": 0.1}) == ("falling", 0.3)
    assert timing.worst({"rising": -0.1, "falling": -0.3}) == ("rising", -0.1)
    assert timing.worst({"falling": -0.3, "rising": -0.1}) == ("rising", -0.1)


def test_worst_picks_the_least_in_either_order():
    assert timing.worst({"a": 1.0, "b": 2.0}, latest=False) == ("a", 1.0)
    assert timing.worst({"b": 2.0, "a": 1.0}, latest=False) == ("a", 1.0)


@pytest.mark.parametrize("values", [{}, {"a": math.nan}, {"a": 1.0, "b": None}])
def test_worst_fails_on_nothing_or_garbage(values):
    with pytest.raises(timing.TimingError):
        timing.worst(values)


# ------------------------------------------------------------------------------
# Figure files
# ------------------------------------------------------------------------------

def test_figures_round_trip(tmp_path):
    path = tmp_path / "figures.txt"
    timing.write_figures(path, "python3 studies/x.py", {"setup_ns": 2.1, "hold_ns": -0.05})
    assert path.read_text().startswith("# written by python3 studies/x.py\n")
    assert timing.read_figures(path, ["hold_ns", "setup_ns"]) == {"hold_ns": -0.05, "setup_ns": 2.1}


@pytest.mark.parametrize("text, message", [
    ("setup_ns = 2.1\n", "first line"),
    ("# written by x\nsetup_ns = 2.1\nhold_ns = about zero\n", "cannot read"),
    ("# written by x\nsetup_ns = 2.1\nsetup_ns = 2.2\n", "twice"),
    ("# written by x\nhold_ns = 0.1\n", "gives no setup_ns"),
    ("", "first line"),
])
def test_figures_fail_on_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(timing.TimingError, match=message):
        timing.read_figures(path, ["setup_ns"])


def test_figures_fail_on_a_missing_file(tmp_path):
    with pytest.raises(timing.TimingError, match="cannot read"):
        timing.read_figures(tmp_path / "none.txt", ["setup_ns"])


def test_study_stops_without_the_latch_figures(tmp_path, capsys):
    assert setup_hold.main([str(tmp_path), "--latch", str(tmp_path / "none.txt"),
                            "--figures", str(tmp_path / "out.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.txt").exists()


# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------

def test_latch_edges_sit_on_the_grid():
    words = latch_timing.pwl(1.4, 0, 27.56255e-9).split()
    assert float(words[-4]) == pytest.approx(27.513e-9, abs=1e-18)
    assert words[-3:] == ["0", f"{float(words[-4]) + 100e-12:.6g}", "1.4"]


def test_latch_edge_before_the_priming_edges_fails():
    with pytest.raises(timing.TimingError, match="priming"):
        latch_timing.pwl(1.4, 0, 13.6e-9)


@pytest.mark.parametrize("launch, ok", [(2.56e-9, True), (-1.28e-9, True), (2.565e-9, False), (25e-12, False)])
def test_launches_off_the_grid_fail(launch, ok):
    if ok:
        assert setup_hold.on_grid(launch) == pytest.approx(launch)
    else:
        with pytest.raises(timing.TimingError, match="grid"):
            setup_hold.on_grid(launch)


def test_every_trial_of_both_searches_is_on_the_grid():
    for span, resolution in ((setup_hold.SETUP_SPAN, setup_hold.SETUP_RESOLUTION),
                             (setup_hold.HOLD_SPAN, setup_hold.HOLD_RESOLUTION)):
        count = timing.rounds(abs(span[1] - span[0]), resolution, setup_hold.POINTS)
        for edge in np.linspace(min(span), max(span), 7)[1:-1]:
            judge = Judge(float(edge), passes_below=span[0] < span[1])
            timing.search(judge, *span, count, setup_hold.POINTS)
            for value in judge.values:
                setup_hold.on_grid(value)


def fake_run(heights):
    time = np.linspace(0.0, 22e-9, 2201)
    cross = {}
    for name, height in heights.items():
        wave = np.full_like(time, -1.8)
        wave += height * np.clip(1 - abs(time - 5e-9) / 0.2e-9, 0.0, None)
        cross[name] = wave
    return SimpleNamespace(time=time, cross=cross)


@pytest.mark.parametrize("order", [("ns_0", "ns_1"), ("ns_1", "ns_0")])
def test_early_movement_names_the_cell_that_moved_most(order):
    heights = {"ns_0": 0.1, "ns_1": 0.5}
    run = fake_run({name: heights[name] for name in order})
    cell, value, moving = setup_hold.early_movement(run, 0.0, 1.8)
    assert (cell, moving) == ("ns_1", ("ns_1",))
    assert value == pytest.approx(0.5)
    trial = SimpleNamespace(moved=moving)
    assert not setup_hold.hold_passes(trial)
    assert setup_hold.hold_passes(SimpleNamespace(moved=()))


def test_setup_passes_only_within_the_pushout():
    assert setup_hold.setup_passes(SimpleNamespace(clk_path=1.1e-9 * (1 - 1e-6)), 1e-9)
    assert not setup_hold.setup_passes(SimpleNamespace(clk_path=1.1e-9 * (1 + 1e-6)), 1e-9)
    assert not setup_hold.setup_passes(SimpleNamespace(clk_path=None), 1e-9)


# ------------------------------------------------------------------------------
# Measured figures
# ------------------------------------------------------------------------------

def test_latch_figures_are_readable():
    figures = timing.read_figures(STUDIES / "latch_timing.txt", setup_hold.LATCH_FIGURES)
    assert all(abs(value) < 1.0 for value in figures.values())


def test_array_setup_agrees_with_the_hand_sum():
    names = ["setup_ss_cold_ns", "setup_hand_ss_cold_ns", "setup_ratio"]
    figures = timing.read_figures(STUDIES / "setup_hold.txt", names)
    measured, hand = figures["setup_ss_cold_ns"], figures["setup_hand_ss_cold_ns"]
    assert timing.ratio(measured, hand) == pytest.approx(figures["setup_ratio"], rel=1e-4)
    assert timing.agrees(measured, hand)
