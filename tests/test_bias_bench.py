# ------------------------------------------------------------------------------
# test_bias_bench.py  judging and decks of the bias bench
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from dacgen import cells, netlist, sizes
from dacgen.layout.devices import BINS
from dacgen.measure import bias
from dacgen.measure.cell import BenchError

SIZES = Path(__file__).resolve().parents[1] / "build" / "dac10" / "sizes.json"

HEADER = ".lib /kit/sky130.lib.spice tt\n.temp 27\n.param vdd=1.6\n"


def run(name, error_mv, margin_mv=100.0):
    return bias.Run(name, 1.0 + error_mv / 1e3, 1.0, margin_mv, "msb cascode")


# ------------------------------------------------------------------------------
# Window and worst picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error, inside", [(39.0, True), (-39.0, True), (41.0, False), (-41.0, False)])
def test_window_one_millivolt_either_side_of_the_limit(error, inside):
    assert bias.within(error) is inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_in_either_order(order):
    runs = [run("a", 5.0, 80.0), run("b", -30.0, 120.0), run("c", 12.0, 60.0)][::order]
    error, margin = bias.worst(runs)
    assert (error.name, margin.name) == ("b", "c")


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no bias run"):
        bias.worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    figures = {"tt": {"vcas_error_mv": -1.0, "margin_mv": 140.0},
               "ss_hot": {"vcas_error_mv": 10.0, "margin_mv": 88.0},
               "ff_cold": {"vcas_error_mv": -12.0, "margin_mv": 190.0}}
    corners = list(figures)[::order]
    assert bias.worst_corner(figures, corners) == ("ff_cold", "ss_hot")


def test_missing_corner_fails():
    figures = {"tt": {"vcas_error_mv": -1.0, "margin_mv": 140.0}}
    with pytest.raises(BenchError, match="no figures for ss_cold"):
        bias.worst_corner(figures, ["tt", "ss_cold"])
    with pytest.raises(BenchError, match="has no margin_mv"):
        bias.worst_corner({"tt": {"vcas_error_mv": 1.0}}, ["tt"])


# ------------------------------------------------------------------------------
# Decks and printout
# ------------------------------------------------------------------------------

def test_mismatch_header_switches_the_continuous_models_mismatch_on():
    header = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include parameters_fet_tt.spice\n"
    text = bias.mismatch_header(header, 5102)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text
    assert text.startswith(".option seed=5102")


def test_mismatch_header_takes_the_mismatch_section():
    text = bias.mismatch_header(HEADER, 5101)
    assert ".option seed=5101" in text and "sky130.lib.spice tt_mm" in text
    with pytest.raises(BenchError, match="no typical library section"):
        bias.mismatch_header(HEADER.replace(" tt\n", " ss\n"), 5101)


def test_deck_biases_the_chains_from_the_bias_and_moves_only_the_link():
    chains = bias.read_table(SIZES)
    text, devices = bias.deck(HEADER, ["a.spice"], chains, 1.6, 0.02)
    assert set(devices) == {"msb", "unary", "binary2", "binary1"}
    cascodes = [line for line in text.split("\n") if line.startswith("xmsb_c")]
    assert cascodes and all(" vcg " in line and " vcas " not in line for line in cascodes)
    assert "alter vlink dc = link_next" in text and "alter vvcas" not in text
    assert f"icopy pg 0 {0.02 * bias.COPY:.6e}" in text


def test_printout_with_a_missing_margin_fails():
    chains = bias.read_table(SIZES)
    _, devices = bias.deck(HEADER, ["a.spice"], chains, 1.6)
    log = "v(vcas) = 1.0\nrule_vcas = 1.01\n"
    with pytest.raises(BenchError, match="printed no margin_"):
        bias.read_run("x", log, devices)
    with pytest.raises(BenchError, match="printed no rule_vcas"):
        bias.read_run("x", "v(vcas) = 1.0\n", devices)


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text("{")
    with pytest.raises(BenchError, match="not JSON"):
        bias.read_table(path)
    with pytest.raises(BenchError, match="cannot read"):
        bias.read_table(tmp_path / "none.json")


# ------------------------------------------------------------------------------
# Bias netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("make", [cells.dac_biasgen, cells.dac_copy, cells.dac_refsite])
def test_bias_devices_lie_in_the_kit_bins(make):
    table = sizes.load(SIZES)
    for device in make(table).devices:
        low, high = BINS[device.kind]["w"]
        assert low <= device.size.w <= high, device.name
        low, high = BINS[device.kind]["l"]
        assert low <= device.size.l <= high, device.name


def test_bias_netlist_holds_only_kit_devices():
    table = sizes.load(SIZES)
    for make in (cells.dac_biasgen, cells.dac_copy, cells.dac_refsite):
        for line in netlist.subckt(make(table)).split("\n"):
            if line and line[0] not in "*.":
                assert line[0] in "xX" and "sky130_fd_pr__" in line, line
