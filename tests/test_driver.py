# ------------------------------------------------------------------------------
# test_driver.py  deglitch driver models, sizing and transient check
# ------------------------------------------------------------------------------

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from dacgen import driver, mismatch, spec

HERE = Path(__file__).parent
CASES = HERE / "cases"
ROOT = HERE.parent
TT = mismatch.Corner("tt", "tt", 1.6, 27)
DELAY = {"w_um": 0.42, "l_um": 0.15, "fingers": 1}

# sizes the cell bench was run with (current-cell datasheet, section 3)
PRESENT = {"switch":        {"w_um": 0.9,  "l_um": 0.15, "fingers": 1},
           "driver_pullup": {"w_um": 3.0,  "l_um": 0.15, "fingers": 1},
           "driver_delay":  {"w_um": 0.42, "l_um": 0.15, "fingers": 1},
           "driver_input":  {"w_um": 0.5,  "l_um": 0.15, "fingers": 1}}


PULLUP = PRESENT["driver_pullup"]
TAIL_CURRENT = 16 * spec.load(ROOT / "specs" / "dac10.yaml").lsb_a


def size(w_um, l_um=0.15, fingers=1):
    return {"w_um": w_um, "l_um": l_um, "fingers": fingers}


# ------------------------------------------------------------------------------
# Step model by hand
# ------------------------------------------------------------------------------

def test_step_fall_delay_by_hand():
    # C 2 fF, k' 100 uA/V2, W/L 2, V_Tn 0.4 V, supply 1.6 V: k = 200 uA/V2,
    # C / (k 1.2) = 8.333 ps, bracket 0.8 / 1.2 + ln(4 x 1.2 / 1.6 - 1) = 0.6667 + 0.6931
    assert driver.step_fall_delay(2e-15, 100e-6, 2.0, 0.4, 1.6) == pytest.approx(11.332e-12, rel=1e-4)


def test_step_fall_delay_saturated_to_half_supply():
    # V_Tn 0.9 V above 0.8 V: C V_DD / (k (V_DD - V_Tn)^2) = 3.2e-15 / (200e-6 x 0.49) = 32.65 ps
    assert driver.step_fall_delay(2e-15, 100e-6, 2.0, 0.9, 1.6) == pytest.approx(32.653e-12, rel=1e-4)
    below, above = (driver.step_fall_delay(2e-15, 100e-6, 2.0, vtn, 1.6) for vtn in (0.8 - 1e-9, 0.8 + 1e-9))
    assert below == pytest.approx(above, rel=1e-6)


def test_series_ratio():
    # 1 / (0.15 / 0.42 + 0.15 / 0.5) = 1.5217; two equal devices give half of one, equation (6)
    assert driver.series_ratio(DELAY, size(0.5)) == pytest.approx(1.5217, rel=1e-4)
    assert driver.series_ratio(size(1.0), size(1.0)) == pytest.approx(1.0 / 0.15 / 2)


@pytest.mark.parametrize("vtn", [0.0, 1.6, float("nan")])
def test_step_fall_delay_refuses_a_bad_threshold(vtn):
    with pytest.raises(mismatch.MismatchError, match="V_Tn"):
        driver.step_fall_delay(2e-15, 100e-6, 2.0, vtn, 1.6)


# ------------------------------------------------------------------------------
# Gate-node model by hand
# ------------------------------------------------------------------------------

FOUR = size(0.6)                            # W/L 4
NO_REVERSE = ([0.0, 1.6], [0.0, 0.0])


def test_pair_current_with_both_gates_high_is_one_device():
    # k 400 uA/V2 each, series 200 uA/V2, overdrive 1.2 V: saturated 200e-6 x 1.44 / 2,
    # linear at 0.5 V 200e-6 x (1.2 x 0.5 - 0.5^2 / 2)
    assert driver.pair_current(1.6, 1.6, 1.6, 400e-6, 400e-6, 0.4) == pytest.approx(144e-6, rel=1e-9)
    assert driver.pair_current(0.5, 1.6, 1.6, 400e-6, 400e-6, 0.4) == pytest.approx(95e-6, rel=1e-9)


def test_pair_current_with_the_upper_gate_rising():
    # upper gate 1.0 V, both k 200 uA/V2: 200 m^2 - 360 m + 36 = 0 (uA), m = 0.10627 V,
    # I = 200e-6 (1.2 m - m^2 / 2) = 200e-6 (0.6 - m)^2 / 2
    assert driver.pair_current(1.6, 1.0, 1.6, 200e-6, 200e-6, 0.4) == pytest.approx(24.376e-6, rel=1e-4)
    assert driver.pair_current(1.6, 0.4, 1.6, 200e-6, 200e-6, 0.4) == 0.0


def test_pullup_current_by_hand():
    # k 1 mA/V2, |V_Tp| 0.5 V: saturated 1.1^2 / 2 mA, linear 1e-3 (0.605 - 0.7^2 / 2)
    assert driver.pullup_current(0.0, 1e-3, 0.5, 1.6) == pytest.approx(605e-6)
    assert driver.pullup_current(1.2, 1e-3, 0.5, 1.6) == pytest.approx(360e-6)
    assert driver.pullup_current(1.6, 1e-3, 0.5, 1.6) == pytest.approx(0.0)


def test_reverse_current_interpolates_and_stops_at_the_sweep_end():
    volts, amps = [0.0, 0.5, 1.0], [0.0, 1e-6, 11e-6]
    assert driver.reverse_current(0.75, volts, amps) == pytest.approx(6e-6)
    assert driver.reverse_current(-0.1, volts, amps) == 0.0
    with pytest.raises(mismatch.MismatchError, match="past the end of M1's reverse sweep"):
        driver.reverse_current(1.2, volts, amps)


@pytest.mark.parametrize("lift, expected", [(0.0, 11.332e-12), (0.25, 16.888e-12)])
def test_fall_delay_meets_equation_4_with_a_fast_pullup(lift, expected):
    # no coupling and a pull-up fast enough that the upper gate is a step:
    # equation (4) of the step model, plus 0.4 V of saturated discharge from
    # the lift at 144 uA, 2 fF x 0.4 V / 144 uA = 5.556 ps
    network = driver.Network(2e-15, 2e-15, 0.0, lift, 0.0)
    figures = ((100e-6, 0.4), (5e-3, 0.45), NO_REVERSE)
    assert driver.fall_delay(network, figures, FOUR, FOUR, PULLUP, 1.6) == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("change", ["slower pull-up", "dip", "mutual", "no reverse current"])
def test_each_effect_moves_the_fall_the_right_way(change):
    network = driver.Network(2e-15, 2.5e-15, 0.0, 0.3, 0.0)
    figures = ((100e-6, 0.45), (35e-6, 0.5), ([0.0, 0.5, 1.6], [0.0, 10e-6, 10e-3]))
    base = driver.fall_delay(network, figures, DELAY, size(0.5), PULLUP, 1.6)
    if change == "slower pull-up":
        figures = (figures[0], (10e-6, 0.5), figures[2])
    elif change == "dip":
        network = driver.Network(2e-15, 2.5e-15, 0.0, 0.3, 0.3)
    elif change == "mutual":
        network = driver.Network(2e-15, 2.5e-15, 0.5e-15, 0.3, 0.0)
    else:
        figures = (figures[0], figures[1], NO_REVERSE)
    assert driver.fall_delay(network, figures, DELAY, size(0.5), PULLUP, 1.6) > base


@pytest.mark.parametrize("network, figures, message", [
    (driver.Network(2e-15, 2e-15, 0.0, float("nan"), 0.0), None, "lift must be a fraction"),
    (driver.Network(2e-15, 2e-15, 2e-15, 0.3, 0.3), None, "mutual capacitance"),
    (None, ((100e-6, 0.45), (35e-6, 1.6), NO_REVERSE), "V_Tp"),
    (None, ((100e-6, 0.45), (35e-6, 0.5), ([0.1, 1.6], [0.0, 0.0])), "reverse sweep"),
])
def test_fall_delay_refuses_garbled_input(network, figures, message):
    network = network or driver.Network(2e-15, 2e-15, 0.0, 0.3, 0.3)
    figures = figures or ((100e-6, 0.45), (35e-6, 0.5), NO_REVERSE)
    with pytest.raises(mismatch.MismatchError, match=message):
        driver.fall_delay(network, figures, DELAY, size(0.5), PULLUP, 1.6)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

NETWORK = driver.Network(2e-15, 2.8e-15, 0.5e-15, 0.3, 0.3)
FIGURES = ((100e-6, 0.45), (35e-6, 0.5), ([0.0, 0.5, 1.6], [0.0, 10e-6, 10e-3]))


def target_for(width):
    return driver.fall_delay(NETWORK, FIGURES, DELAY, size(width), PULLUP, 1.6)


@pytest.mark.parametrize("width", [0.42, 0.5, 2.37, 100.0])
def test_sizing_inverts_the_model(width):
    delay, driver_input = driver.size_driver(target_for(width), NETWORK, FIGURES, PULLUP, 1.6)
    assert delay["w_um"] == 0.42 and delay["l_um"] == 0.15 and "narrowest" in delay["rule"]
    assert driver_input["w_um"] == pytest.approx(width)
    assert driver_input["l_um"] == 0.15 and driver_input["fingers"] == 1


@pytest.mark.parametrize("width", [0.41, 100.01])
def test_width_past_a_bin_limit_fails(width):
    with pytest.raises(driver.OutsideBins, match="outside the nfet_01v8 bins"):
        driver.size_driver(target_for(width), NETWORK, FIGURES, PULLUP, 1.6)


# ------------------------------------------------------------------------------
# Extraction and tables
# ------------------------------------------------------------------------------

def square_law_sweep(k_prime, vtn, w_um, l_um):
    vgs = np.arange(0, 1.6001, 0.01)
    return vgs, k_prime / 2 * w_um / l_um * np.clip(vgs - vtn, 0, None) ** 2


def test_square_law_recovers_k_prime_and_threshold():
    vgs, current = square_law_sweep(100e-6, 0.45, 0.42, 0.15)
    k_prime, vtn = driver.square_law(vgs, current, 0.42, 0.15, (0.8, 1.6))
    assert k_prime == pytest.approx(100e-6, rel=1e-6)
    assert vtn == pytest.approx(0.45, abs=1e-6)


def test_square_law_reads_length_over_width():
    # the same curve read as 0.15/0.42 gives k' larger by (0.42 / 0.15)^2
    vgs, current = square_law_sweep(100e-6, 0.45, 0.42, 0.15)
    swapped, _ = driver.square_law(vgs, current, 0.15, 0.42, (0.8, 1.6))
    assert swapped == pytest.approx(100e-6 * (0.42 / 0.15) ** 2, rel=1e-6)


def test_square_law_needs_points_in_its_window():
    vgs, current = square_law_sweep(100e-6, 0.45, 0.42, 0.15)
    with pytest.raises(mismatch.MismatchError, match="2 points between"):
        driver.square_law(vgs, current, 0.42, 0.15, (1.0, 1.015))


def place(tmp_path, case, name):
    shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_kit_sweep_is_read(tmp_path):
    folder = place(tmp_path, "driver_sweep_good.txt", "driver_sweep_tt.txt")
    nmos, pmos, (volts, amps) = driver.kit_figures(folder, TT, PULLUP)
    assert nmos == pytest.approx((95.55e-6, 0.5211), rel=1e-3)
    assert pmos == pytest.approx((35.73e-6, 0.5150), rel=1e-3)
    assert volts[0] == 0 and volts[-1] == pytest.approx(1.6)
    assert np.interp(0.7, volts, amps) == pytest.approx(35.36e-6, rel=1e-3)


def test_load_is_the_charge_average(tmp_path):
    c_load = driver.load_capacitance(place(tmp_path, "driver_load_good.txt", "driver_load.txt"), TT)
    bias, cap = np.loadtxt(CASES / "driver_load_good.txt", skiprows=1).T
    assert c_load == pytest.approx((cap[0] / 2 + cap[1:-1].sum() + cap[-1] / 2) / 8)
    assert cap.min() < c_load < cap.max()


def test_rise_loads_are_charge_averages(tmp_path):
    c_rise, c_mutual = driver.rise_loads(place(tmp_path, "driver_rise_good.txt", "driver_rise.txt"), TT)
    bias, load, mutual = np.loadtxt(CASES / "driver_rise_good.txt", skiprows=1).T
    for value, column in ((c_rise, load), (c_mutual, mutual)):
        charge = np.sum((column[1:] + column[:-1]) / 2 * np.diff(bias))
        assert value == pytest.approx(charge / (bias[-1] - bias[0]))


def edge_table(path, coupled, total, mutual):
    rows = [" input coupled_gp coupled_gn total_gp total_gn mutual"]
    for k in range(driver.EDGE_POINTS):
        rows.append(f" {1.6 * k / (driver.EDGE_POINTS - 1):.8e} {coupled:.8e} {coupled:.8e} "
                    f"{total:.8e} {total:.8e} {mutual:.8e}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("mutual, expected", [(0.0, 0.25), (1e-15, 0.2)])
def test_edge_steps_by_hand(tmp_path, mutual, expected):
    # 1 fF to the input and 4 fF in all on each gate: 1/4 alone; with 1 fF
    # between the gates (4 x 1 - 1 x 1) / (16 - 1) = 0.2
    edge_table(tmp_path / "driver_edge.txt", 1e-15, 4e-15, mutual)
    lift, dip = driver.edge_steps(tmp_path, TT)
    assert lift == pytest.approx(expected) and dip == pytest.approx(expected)


def test_edge_steps_of_the_kit(tmp_path):
    lift, dip = driver.edge_steps(place(tmp_path, "driver_edge_good.txt", "driver_edge.txt"), TT)
    assert lift == pytest.approx(0.3265, abs=1e-4)
    assert dip == pytest.approx(0.3114, abs=1e-4)


@pytest.mark.parametrize("case, name, message", [
    ("driver_sweep_garbled.txt", "driver_sweep_tt.txt", "line 120 cannot be parsed"),
    ("driver_load_nan.txt", "driver_load.txt", "line 5 holds nan"),
    ("driver_edge_mutual.txt", "driver_edge.txt", "mutual capacitance is not below"),
    ("driver_edge_good.txt", "driver_rise.txt", "columns do not match"),
    ("driver_sweep_good.txt", "elsewhere.txt", "cannot read"),
])
def test_bad_table_fails(tmp_path, case, name, message):
    folder = place(tmp_path, case, name)
    readers = {"driver_load.txt": driver.load_capacitance, "driver_edge.txt": driver.edge_steps,
               "driver_rise.txt": driver.rise_loads}
    with pytest.raises(mismatch.MismatchError, match=message):
        readers.get(name, lambda where, corner: driver.kit_figures(where, corner, PULLUP))(folder, TT)


RUN_TABLES = (("driver_sweep_good.txt", "driver_sweep_tt.txt"), ("driver_load_good.txt", "driver_load.txt"),
              ("driver_rise_good.txt", "driver_rise.txt"), ("driver_edge_good.txt", "driver_edge.txt"))


def test_tables_of_a_run_give_the_network_and_the_present_fall(tmp_path):
    for case, name in RUN_TABLES:
        place(tmp_path, case, name)
    figures, network = driver.read_runs(tmp_path, [TT], PULLUP)
    assert network.c_fall == pytest.approx(2.035e-15, abs=5e-19)
    assert network.c_rise == pytest.approx(2.816e-15, abs=5e-19)
    assert network.c_mutual == pytest.approx(0.531e-15, abs=5e-19)
    report = driver.summary([TT], figures, network, PRESENT["driver_delay"], PRESENT["driver_input"], PULLUP)
    assert (report["c_load_ff"], report["c_rise_ff"], report["c_mutual_ff"]) == (2.035, 2.816, 0.531)
    assert report["corners"]["tt"]["fall_ps"] == pytest.approx(driver.TARGET_FALL_PS, abs=0.05)


@pytest.mark.parametrize("left_out", [name for _, name in RUN_TABLES])
def test_tables_of_a_run_missing_one_fail(tmp_path, left_out):
    for case, name in RUN_TABLES:
        if name != left_out:
            place(tmp_path, case, name)
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        driver.read_runs(tmp_path, [TT], PULLUP)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="ngspice is not on PATH"):
        driver.design([TT], tmp_path, 1, size(0.9), PULLUP, TAIL_CURRENT)


def test_design_needs_tt(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no tt corner"):
        driver.design([mismatch.Corner("ss_cold", "ss", 1.4, -40)], tmp_path, 1, size(0.9), PULLUP,
                      TAIL_CURRENT)


# ------------------------------------------------------------------------------
# Kit runs at tt: the sizer and a transistor-level transient
# ------------------------------------------------------------------------------

def transient_deck(corner, present):
    """The driver at the present sizes, loaded by its switch pair."""
    devices = []
    for name, kind, role, d, g, s, b in (
            ("xmsp", driver.NMOS_LVT, "switch", "ioutp", "gp", "tail", "0"),
            ("xmsn", driver.NMOS_LVT, "switch", "ioutn", "gn", "tail", "0"),
            ("xm1", driver.PMOS, "driver_pullup", "gp", "qb", "dvdd", "dvdd"),
            ("xm2", driver.PMOS, "driver_pullup", "gn", "q", "dvdd", "dvdd"),
            ("xm3", driver.NMOS, "driver_delay", "gp", "gn", "mp", "0"),
            ("xm4", driver.NMOS, "driver_delay", "gn", "gp", "mn", "0"),
            ("xm5", driver.NMOS, "driver_input", "mp", "qb", "0", "0"),
            ("xm6", driver.NMOS, "driver_input", "mn", "q", "0", "0")):
        devices.extend(driver.device_lines(name, kind, present[role], d, g, s, b))
    fills = {"LIBRARY": str(mismatch.library("sky130A")), "PROCESS": corner.process,
             "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}",
             "TAIL_CURRENT": f"{TAIL_CURRENT:.6g}", "DEVICES": "\n".join(devices)}
    text = (CASES / "driver_transient.sp").read_text()
    for key, value in fills.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        pytest.fail(f"driver_transient.sp: placeholders left unfilled: {', '.join(left)}")
    return text


def crossing(time, wave, level, after, rising):
    """Time of the first crossing of level after a given time, interpolated."""
    beyond = (wave >= level) if rising else (wave <= level)
    index = np.nonzero((time > after) & beyond)[0]
    if not index.size:
        pytest.fail(f"no crossing of {level:g} V after {after * 1e9:g} ns")
    i = index[0]
    return float(time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1]))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """design() at tt and the transient, run side by side."""
    tt = [corner for corner in mismatch.read_corners(ROOT / "signoff" / "dac10.limits.toml")
          if corner.name == "tt"][0]
    present = PRESENT
    folder = tmp_path_factory.mktemp("driver")
    deck = transient_deck(tt, present)
    with ThreadPoolExecutor(max_workers=2) as pool:
        designed = pool.submit(driver.design, [tt], folder / "design", 2, present["switch"],
                               present["driver_pullup"], TAIL_CURRENT)
        (folder / "transient").mkdir()
        simulated = pool.submit(mismatch.run_decks, folder / "transient", [("driver_transient", deck)], 1)
        result = designed.result()
        simulated.result()
    time, waves = mismatch.read_table(folder / "transient" / "driver_transient.txt",
                                      ["v(qb)", "v(gp)"], 5501)
    return tt, present, result, time, waves


def test_sizer_returns_the_present_sizes(runs):
    tt, present, result, _, _ = runs
    for role in ("driver_delay", "driver_input"):
        for key in ("w_um", "l_um", "fingers"):
            assert result[role][key] == pytest.approx(present[role][key]), f"{role}.{key}"
    report = result["report"]
    row = report["corners"]["tt"]
    assert list(row) == ["k_n_ua_per_v2", "vtn_v", "fall_ps", "k_p_ua_per_v2", "vtp_v", "fall_step_model_ps"]
    assert 0 < report["c_load_ff"] < 10 and 0 < report["c_mutual_ff"] < report["c_rise_ff"] < 10
    assert 0 < report["lift_per_v"] < 1 and 0 < report["dip_per_v"] < 1
    # the target is the model's delay at the present sizes, kept to 0.1 ps
    assert report["target_fall_ps"] == pytest.approx(row["fall_ps"], abs=0.05)
    assert row["fall_step_model_ps"] < row["fall_ps"]


def test_model_against_transient(runs):
    # both delays run from QB rising through half the supply to GP falling
    # through half the supply; the model takes its ideal edge at that point
    tt, _, result, time, waves = runs
    half = tt.vdd / 2
    start = crossing(time, waves[:, 0], half, 4.4e-9, rising=True)
    simulated_ps = (crossing(time, waves[:, 1], half, start, rising=False) - start) * 1e12
    model_ps = result["report"]["corners"]["tt"]["fall_ps"]
    if not (math.isfinite(simulated_ps) and simulated_ps > 0):
        pytest.fail(f"the transient gives a fall delay of {simulated_ps} ps")
    assert model_ps == pytest.approx(simulated_ps, rel=0.35)


@pytest.mark.parametrize("pullup, tail, message", [
    ({"w_um": 3.0, "l_um": 0.15}, TAIL_CURRENT, "pull-up needs w_um, l_um and fingers"),
    ({"w_um": 0.0, "l_um": 0.15, "fingers": 1}, TAIL_CURRENT, "pull-up's w_um must be a positive"),
    (PRESENT["driver_pullup"], 0.0, "tail current must be positive"),
    (PRESENT["driver_pullup"], float("nan"), "tail current must be positive"),
])
def test_design_refuses_a_garbled_pullup_or_tail_current(tmp_path, pullup, tail, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        driver.design([TT], tmp_path, 1, size(0.9), pullup, tail)
