# ------------------------------------------------------------------------------
# test_sizing.py  equations (1) to (3), bin limits, margins, sizes.json
# ------------------------------------------------------------------------------

import json
import math
import shutil
from pathlib import Path
from statistics import NormalDist

import pytest

from dacgen import driver, sizing, spec, sizes
from dacgen.mismatch import Corner
from dacgen.spec import Bins

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
RESULT = ROOT / "build" / "dac10" / "sizes.json"
BINS = Bins(l_um=(0.15, 20.2), w_um=(0.42, 100.0))


# ------------------------------------------------------------------------------
# Equation (1)
# ------------------------------------------------------------------------------

def test_equation_one_by_hand():
    # C = inv_norm(0.5 + 0.995 / 2) = inv_norm(0.9975) = 2.807
    # sigma = 1 / (2 x 2.807 x sqrt(1024)) = 1 / 179.65 = 0.557 %
    sigma, c = sizing.required_sigma(0.995, 10)
    assert c == pytest.approx(2.807, abs=1e-3)
    assert 100 * sigma == pytest.approx(0.557, abs=5e-4)
    assert sigma == pytest.approx(1 / (2 * NormalDist().inv_cdf(0.9975) * 32))


def test_equation_one_moves_the_right_way():
    low, _ = sizing.required_sigma(0.994, 10)
    mid, _ = sizing.required_sigma(0.995, 10)
    high, _ = sizing.required_sigma(0.996, 10)
    assert low > mid > high
    assert sizing.required_sigma(0.995, 8)[0] == pytest.approx(2 * mid)


@pytest.mark.parametrize("value", [1.0, 0.0, -0.5])
def test_equation_one_refuses_a_yield_outside_zero_to_one(value):
    with pytest.raises(sizing.SizingError, match="yield"):
        sizing.required_sigma(value, 10)


# ------------------------------------------------------------------------------
# Equations (2) and (3)
# ------------------------------------------------------------------------------

LSB = 1e-3 / 1023


def test_unit_length_against_the_hand_calculation():
    # L = A_VT,device sqrt(2 K' / I) / sigma = 5.459e-3 x sqrt(2 x 226 / 0.9775) / 0.00557 = 21.1 um
    sigma, _ = sizing.required_sigma(0.995, 10)
    length = sizing.unit_length(7.72e-3, 0.0, 226e-6, LSB, sigma, 0.2)
    assert length == pytest.approx(21.1, abs=0.05)
    series, each = sizing.split_length(length, BINS)
    assert series == 2 and each == pytest.approx(10.55, abs=0.006) and each * 2 >= length
    achieved = sizing.unit_sigma(sizing.unit_width(LSB, 2 * each, 226e-6, 0.2), 2 * each, 7.72e-3, 0.0, 0.2)
    assert 100 * achieved == pytest.approx(0.557, abs=0.001)
    assert achieved <= sigma


def test_achieved_sigma_does_not_depend_on_width_at_fixed_length():
    first = sizing.unit_sigma(sizing.unit_width(LSB, 20.0, 226e-6, 0.2), 20.0, 7.72e-3, 0.0, 0.2)
    second = sizing.unit_sigma(sizing.unit_width(LSB, 20.0, 226e-6, 0.15), 20.0, 7.72e-3, 0.0, 0.15)
    assert first == pytest.approx(second)


def test_beta_term_adds_in_quadrature():
    # A_beta = 0.5 % um alone at W L = 100 um2: sigma = 0.005 / sqrt(200) = 0.0354 %
    assert sizing.unit_sigma(10.0, 10.0, 0.0, 0.005, 0.2) == pytest.approx(0.005 / math.sqrt(200))


def test_sigma_of_a_stack_by_hand_at_its_total_area():
    # two 4.92/10.58 um in series, W L = 4.92 x 21.16 = 104.11 um2, A_VT 8.026 mV um,
    # A_beta 0.1547 % um, V_ov 0.2 V:
    # 4 A_VT^2 / V_ov^2 = 4 x 64.42e-6 / 0.04 = 6.442e-3 um2, A_beta^2 = 2.39e-6 um2
    # sigma = sqrt(6.4443e-3 / (2 x 104.11)) = sqrt(30.95e-6) = 0.5563 %
    achieved = sizing.unit_sigma(4.92, 2 * 10.58, 8.026e-3, 0.1547e-2, 0.2)
    assert 100 * achieved == pytest.approx(0.5563, abs=2e-4)
    one_device = sizing.unit_sigma(4.92, 10.58, 8.026e-3, 0.1547e-2, 0.2)
    assert one_device == pytest.approx(achieved * math.sqrt(2))


def test_unit_width_by_hand():
    # W = 2 I L / (K' V_ov^2) = 2 x 0.9775 uA x 20 / (226 uA/V2 x 0.04) = 4.325 um
    assert sizing.unit_width(LSB, 20.0, 226e-6, 0.2) == pytest.approx(4.325, abs=1e-3)


def test_length_inside_the_top_bin_stays_one_device():
    assert sizing.split_length(20.2, BINS) == (1, 20.2)
    assert sizing.split_length(19.991, BINS) == (1, 20.0)
    assert sizing.split_length(0.15, BINS) == (1, 0.15)


def test_length_just_past_the_top_bin_becomes_a_stack():
    series, each = sizing.split_length(20.21, BINS)
    assert (series, each) == (2, 10.11)
    low, high = BINS.l_um
    assert low <= each <= high and series * each >= 20.21
    assert sizing.split_length(40.4, BINS) == (2, 20.2)
    assert sizing.split_length(40.41, BINS) == (3, 13.47)


def test_stack_rounding_keeps_every_device_in_its_bin():
    # 20.2 um split two ways is exactly the top bin; rounding up must not step past it
    bins = Bins(l_um=(0.15, 10.1), w_um=(0.42, 100.0))
    series, each = sizing.split_length(20.2, bins)
    assert (series, each) == (2, 10.1)
    series, each = sizing.split_length(20.201, bins)
    assert series == 3 and each <= 10.1


def test_length_below_the_bottom_bin_is_refused():
    with pytest.raises(sizing.SizingError, match="below"):
        sizing.split_length(0.14, BINS)


@pytest.mark.parametrize("limits", [None, (0.15,), (0.15, None), (0.15, "20.2"), (0.15, math.nan),
                                    (20.2, 0.15), (0.15, -1.0), (0.15, True)])
def test_missing_or_garbled_top_bin_fails(limits):
    with pytest.raises(sizing.SizingError, match="L bins"):
        sizing.split_length(21.0, Bins(l_um=limits, w_um=(0.42, 100.0)))


def test_bins_without_lengths_fail():
    with pytest.raises(sizing.SizingError, match="L bins"):
        sizing.split_length(21.0, object())


def test_width_just_past_the_bin_is_refused():
    assert sizing.check_width(0.42, BINS, "unit") == 0.42
    with pytest.raises(sizing.SizingError, match="unit: W of 0.410 um is outside"):
        sizing.check_width(0.41, BINS, "unit")


def test_unit_measured_at_another_width_is_refused():
    sizing.check_measured_unit({"w_um": 4.58, "l_um": 20.0, "stack": 1}, 4.60, 20.0)
    with pytest.raises(sizing.SizingError, match="set mismatch.unit"):
        sizing.check_measured_unit({"w_um": 4.3, "l_um": 20.0, "stack": 1}, 4.58, 20.0)


def test_unit_measured_as_another_stack_is_refused():
    sizing.check_measured_unit({"w_um": 4.92, "l_um": 10.58, "stack": 2}, 4.92, 10.58, 2)
    with pytest.raises(sizing.SizingError, match="stack: 2"):
        sizing.check_measured_unit({"w_um": 4.92, "l_um": 10.58, "stack": 1}, 4.92, 10.58, 2)
    with pytest.raises(sizing.SizingError, match="set mismatch.unit"):
        sizing.check_measured_unit({"w_um": 4.92, "l_um": 10.58, "stack": 2}, 4.92, 10.59, 2)


def test_stacked_unit_writes_each_device():
    unit = sizing.Device(4.92, 10.58, 1, "test case", 2)
    entry = unit.entry()
    assert entry["l_um"] == 21.16
    assert entry["stack"] == [{"w_um": 4.92, "l_um": 10.58}] * 2
    assert sizes.parse({"kit": "sky130A", **{role: entry for role in sizes.ROLES}})["unit"] == \
        sizes.Size(4.92, 10.58, 1, 2)
    assert "stack" not in sizing.Device(4.92, 20.0, 1, "test case").entry()


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("margins", [
    {"source": 120.0, "cascode": 80.0, "switch": 95.0},
    {"switch": 95.0, "cascode": 80.0, "source": 120.0},
    {"cascode": 80.0, "source": 120.0, "switch": 95.0},
])
def test_least_margin_names_its_device_in_any_order(margins):
    assert sizing.least_margin(margins) == (80.0, "cascode")


def test_no_margin_fails():
    with pytest.raises(sizing.SizingError):
        sizing.least_margin({})


def headroom_log(vcas=1.0, drop=None, garble=None):
    names = ["v(vcas)", "v(vb)", "v(msb_ns)", "v(msb_tail)"]
    lines = [f"{name} = 0.5" for name in names]
    lines[0] = f"v(vcas) = {vcas}"
    for device, margin in (("xmsb_u0_s0", 0.20), ("xmsb_u1_s0", 0.19), ("xmsb_c0", 0.23), ("xmsb_sp", 0.10)):
        lines.append(f"margin_{device} = {margin}")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if garble:
        lines = [line.replace("= 0.1", "= nan") if line.startswith(garble) else line for line in lines]
    return "\n".join(lines) + "\n"


DEVICES = {"msb": {"source": [["xmsb_u0_s0", "xmsb_u0_s1"], ["xmsb_u1_s0", "xmsb_u1_s1"]],
                   "cascode": [["xmsb_c0"]], "switch": [["xmsb_sp"]]}}
PLAN = {"msb": None}


def test_headroom_log_is_read():
    figures = sizing.read_headroom(headroom_log(), PLAN, DEVICES)
    cell = figures["cells"]["msb"]
    assert cell["margins_mv"] == pytest.approx({"source": 190.0, "cascode": 230.0, "switch": 100.0})
    assert (cell["least_mv"], cell["least_device"]) == (pytest.approx(100.0), "switch")


def test_headroom_log_missing_a_value_fails():
    with pytest.raises(sizing.SizingError, match="margin_xmsb_c0"):
        sizing.read_headroom(headroom_log(drop="margin_xmsb_c0"), PLAN, DEVICES)


def test_headroom_log_with_a_garbled_value_fails():
    with pytest.raises(sizing.SizingError, match="margin_xmsb_sp"):
        sizing.read_headroom(headroom_log(garble="margin_xmsb_sp"), PLAN, DEVICES)


def test_headroom_deck_takes_each_stack_by_its_drain_side_device():
    unit = sizing.Device(4.92, 10.58, 1, "test case", 2)
    cascode = sizing.Device(4.0, 0.5, 2, "test case")
    switch = sizing.Device(0.9, 0.15, 1, "test case")
    corner = Corner("tt", "tt", 1.6, 27)
    text, devices = sizing.headroom_deck(corner, {"msb": (16, unit, cascode, switch)}, LSB, "/kit/lib")
    assert devices["msb"]["source"][3] == ["xmsb_u3_s0", "xmsb_u3_s1"]
    assert "xmsb_u3_s0 msb_ns vb msb_u3_n1 0 " in text and "xmsb_u3_s1 msb_u3_n1 vb 0 0 " in text
    assert "xref_u15_s1 ref_u15_n1 vb 0 0 " in text
    drain = "@m.xmsb_u3_s0.msky130_fd_pr__nfet_01v8_lvt"
    assert f"let margin_xmsb_u3_s0 = abs({drain}[vds]) - {drain}[vdsat]" in text
    assert "margin_xmsb_u3_s1" not in text
    rule = "let margin_unit_now = abs(@m.xmsb_u0_s0.msky130_fd_pr__nfet_01v8_lvt[vds])"
    assert rule in text
    assert "m=" not in text


def test_low_order_choice_keeps_every_margin():
    # candidate 1 is nearest the MSB tail but fails at one corner, so candidate 0 is taken
    def corner(tails, margins):
        cells = {"msb": {"tail_v": 0.80, "least_mv": 100.0}}
        for index, (tail, margin) in enumerate(zip(tails, margins)):
            cells[f"unary_{index}"] = {"tail_v": tail, "least_mv": margin}
        return {"cells": cells}
    figures = {"tt": corner([0.84, 0.81, 0.70], [90, 90, 90]),
               "ff_hot": corner([0.90, 0.88, 0.75], [60, 49, 55])}
    device, index = sizing.choose_low_order("unary", 4, 0.42, [0.18, 0.30, 0.60], figures)
    assert (index, device.l_um) == (0, 0.18)
    figures["ff_hot"]["cells"]["unary_0"]["least_mv"] = 20
    device, index = sizing.choose_low_order("unary", 4, 0.42, [0.18, 0.30, 0.60], figures)
    assert index == 2
    figures["ff_hot"]["cells"]["unary_2"]["least_mv"] = 20
    with pytest.raises(sizing.SizingError, match="no switch L"):
        sizing.choose_low_order("unary", 4, 0.42, [0.18, 0.30, 0.60], figures)


def test_bad_mismatch_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load_mismatch(tmp_path / "absent.json")
    path = tmp_path / "mismatch.json"
    path.write_text("{")
    with pytest.raises(sizing.SizingError, match="not JSON"):
        sizing.load_mismatch(path)
    data = {"a_vt_mv_um": 8.0, "a_beta_pct_um": 0.1, "unit": {"w_um": 4.92, "l_um": 10.58},
            "corners": {"tt": {}}}
    path.write_text(json.dumps(data))
    with pytest.raises(sizing.SizingError, match="unit.stack is missing"):
        sizing.load_mismatch(path)
    data["unit"]["stack"] = 2
    path.write_text(json.dumps(data))
    with pytest.raises(sizing.SizingError, match="corners.tt.k_prime_ua_per_v2"):
        sizing.load_mismatch(path)


# ------------------------------------------------------------------------------
# Unary and binary drivers
# ------------------------------------------------------------------------------

MSB_PULLUP = sizing.Device(3.0, 0.15, 1, "test case")
TT = Corner("tt", "tt", 1.6, 27)
RUN_TABLES = (("driver_sweep_good.txt", "driver_sweep_tt.txt"), ("driver_load_good.txt", "driver_load.txt"),
              ("driver_rise_good.txt", "driver_rise.txt"), ("driver_edge_good.txt", "driver_edge.txt"))


def test_pullup_scales_by_the_rise_loads():
    # 3.0 um x 2.449 fF / 2.816 fF = 2.609 um, rounded up to 2.61 um
    pullup = sizing.scaled_pullup(MSB_PULLUP, 2.449, 2.816)
    assert (pullup.w_um, pullup.l_um, pullup.fingers) == (2.61, 0.15, 1)
    assert "2.449 fF" in pullup.rule and "2.816 fF" in pullup.rule
    assert "narrowest" not in pullup.rule


@pytest.mark.parametrize("c_rise, width", [(2.61, 2.61), (2.6101, 2.62), (2.6199, 2.62), (2.62, 2.62)])
def test_pullup_snaps_up_just_past_each_step(c_rise, width):
    # against 3 fF on the MSB switch the width in um equals the load in fF
    assert sizing.scaled_pullup(MSB_PULLUP, c_rise, 3.0).w_um == width


@pytest.mark.parametrize("c_rise, width, held", [(0.3, 0.42, True), (0.41, 0.42, True),
                                                 (0.42, 0.42, False), (0.4201, 0.43, False)])
def test_pullup_below_the_narrowest_bin_is_held_there(c_rise, width, held):
    pullup = sizing.scaled_pullup(MSB_PULLUP, c_rise, 3.0)
    assert pullup.w_um == width
    assert ("held at the narrowest bin (0.42 um)" in pullup.rule) == held


@pytest.mark.parametrize("value", [None, 0.0, -2.4, math.nan, math.inf, "2.4", True])
def test_missing_or_non_positive_rise_load_fails(value):
    with pytest.raises(sizing.SizingError, match="the cell's rise load must be a positive"):
        sizing.scaled_pullup(MSB_PULLUP, value, 2.816)
    with pytest.raises(sizing.SizingError, match="the MSB cell's rise load must be a positive"):
        sizing.scaled_pullup(MSB_PULLUP, 2.449, value)


def run_tables(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for case, name in RUN_TABLES:
        shutil.copy(CASES / case, folder / name)
    return folder


def narrowest_fall(folder, pullup):
    figures, network = driver.read_runs(folder, [TT], pullup)
    narrow = {"w_um": 0.42, "l_um": 0.15, "fingers": 1}
    return driver.summary([TT], figures, network, narrow, narrow, pullup)["corners"]["tt"]["fall_ps"]


@pytest.mark.parametrize("past_ps", [0.1, -0.1])
def test_refused_driver_takes_the_narrowest_input_only_when_that_is_nearest(tmp_path, monkeypatch, past_ps):
    # the case tables are the MSB run's; the target is set just past their
    # slowest fall, on the side where M5/M6 would have to be narrower and on the other
    pullup = MSB_PULLUP.entry()
    folder = run_tables(tmp_path)
    slowest = narrowest_fall(folder, pullup)
    monkeypatch.setattr(driver, "TARGET_FALL_PS", slowest + past_ps)
    if past_ps > 0:
        drive = sizing.narrowest_input([TT], folder, pullup, "refused by the bins")
        assert drive["driver_delay"]["w_um"] == drive["driver_input"]["w_um"] == 0.42
        assert f"({slowest:.1f} ps at tt" in drive["driver_input"]["rule"]
        assert drive["report"]["corners"]["tt"]["fall_ps"] == slowest
    else:
        with pytest.raises(sizing.SizingError, match="refused by the bins"):
            sizing.narrowest_input([TT], folder, pullup, "refused by the bins")


def test_refused_probe_reads_the_rise_load_from_its_tables(tmp_path, monkeypatch):
    def refuse(corners, folder, jobs, switch, pullup, tail_current):
        run_tables(Path(folder))
        raise driver.OutsideBins("a fall of 52.8 ps needs M5/M6 outside the nfet_01v8 bins")

    monkeypatch.setattr(driver, "design", refuse)
    monkeypatch.setattr(driver, "TARGET_FALL_PS", 200.0)
    switch = sizing.Device(0.42, 0.18, 1, "test case")
    pullup, delay, driver_input, record = sizing.size_low_order_driver(
        "unary", 4, switch, MSB_PULLUP, 3.0, LSB, [TT], tmp_path, 1)
    c_rise, _ = driver.rise_loads(tmp_path / "driver_unary_probe", TT)
    assert record["c_rise_ff"] == pytest.approx(c_rise * 1e15, abs=5e-4)
    assert pullup.w_um == sizing.snap_up(3.0 * record["c_rise_ff"] / 3.0)
    assert record["probe"].startswith("a fall of 52.8 ps") and record["design"].startswith("a fall of 52.8 ps")
    assert (delay["w_um"], driver_input["w_um"]) == (0.42, 0.42)


def test_other_driver_faults_stop_the_sizer(tmp_path, monkeypatch):
    def broken(*args):
        raise driver.DriverError("driver_rise.txt: a capacitance is not positive")

    monkeypatch.setattr(driver, "design", broken)
    with pytest.raises(driver.DriverError, match="not positive"):
        sizing.size_low_order_driver("unary", 4, sizing.Device(0.42, 0.18, 1, "test case"), MSB_PULLUP,
                                     2.816, LSB, [TT], tmp_path, 1)


# ------------------------------------------------------------------------------
# The sizer's output, from make
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def result():
    if not RESULT.is_file():
        pytest.fail(f"{RESULT} is missing; run make first")
    return json.loads(RESULT.read_text())


def test_sizes_file_is_complete(result):
    table = sizes.load(RESULT)
    for role in sizes.DEVICE_ROLES:
        assert role in table, role
        assert result[role]["rule"]
    for key in ("required", "unit", "msb_cell"):
        assert key in result["sigma_i_pct"]
    assert result["sigma_i_pct"]["msb_cell"] == pytest.approx(result["sigma_i_pct"]["unit"] / 4, rel=1e-3)


def test_every_margin_holds_at_every_corner(result):
    corners = result["headroom"]["corners"]
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    for name, figures in corners.items():
        assert set(figures["cells"]) == {"msb", "unary", "binary2", "binary1"}
        for cell, values in figures["cells"].items():
            assert values["least_mv"] >= sizing.LEAST_MARGIN_MV, (name, cell)


def test_unit_follows_the_specification(result):
    unit = spec.load(ROOT / "specs" / "dac10.yaml").mismatch.unit
    assert result["unit"]["w_um"] == unit.w_um
    assert result["unit"]["l_um"] == pytest.approx(unit.total_l_um)
    stack = result["unit"].get("stack", [{"w_um": unit.w_um, "l_um": unit.l_um}])
    assert stack == [{"w_um": unit.w_um, "l_um": unit.l_um}] * unit.stack


def test_unit_carries_the_area_of_the_equations(result):
    equations = result["equations"]
    assert equations["w_l_drawn_um2"] >= equations["w_l_equations_um2"]
    assert equations["w_l_drawn_um2"] <= 1.01 * equations["w_l_equations_um2"]
    assert result["sigma_i_pct"]["unit"] <= result["sigma_i_pct"]["required"]
    for device in result["unit"].get("stack", [result["unit"]]):
        assert BINS.l_um[0] <= device["l_um"] <= BINS.l_um[1]


@pytest.mark.xfail(strict=True, reason="listed miss: with W at the 0.42 um bin the unary and binary "
                   "switches sit 22 mV, 61 mV and 94 mV above the MSB tail at tt (build/dac10/sizes.json); "
                   "every L that brings them down leaves the switch under 50 mV at ff_hot")
def test_low_order_tails_sit_at_the_msb_tail(result):
    cells = result["headroom"]["corners"]["tt"]["cells"]
    for name in ("unary", "binary2", "binary1"):
        assert abs(cells[name]["tail_v"] - cells["msb"]["tail_v"]) <= 0.010, name


def test_low_order_drivers_are_scaled_to_their_switch(result):
    msb = result["driver"]["c_rise_ff"]
    for name in sizing.LOW_ORDER:
        record = result["low_order_drivers"][name]
        assert 0 < record["c_rise_ff"] < msb, name
        scaled = sizing.snap_up(result["driver_pullup"]["w_um"] * record["c_rise_ff"] / msb)
        assert result[f"{name}_driver_pullup"]["w_um"] == max(scaled, sizing.PULLUP_NARROWEST_UM), name
        for role in ("driver_delay", "driver_input"):
            assert result[f"{name}_{role}"]["w_um"] >= driver.NARROWEST_UM, (name, role)


@pytest.mark.xfail(strict=True, reason="listed miss: with M5/M6 at the 0.42 um bin the low-order gates fall "
                   "in 45.4 ps to 45.8 ps at tt against the MSB's 52.8 ps, and up to 13.1 ps early at ss_hot "
                   "(build/dac10/sizes.json); the target needs M5/M6 under the bin")
def test_low_order_falls_land_with_the_msb_fall(result):
    msb = result["driver"]["corners"]
    for name in sizing.LOW_ORDER:
        rows = result["low_order_drivers"][name]["report"]["corners"]
        for corner, row in rows.items():
            assert abs(row["fall_ps"] - msb[corner]["fall_ps"]) <= 1.0, (name, corner)
