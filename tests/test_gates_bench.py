# ------------------------------------------------------------------------------
# test_gates_bench.py  chains, waves and delays of the gate bench
# ------------------------------------------------------------------------------

import os
import re
import stat

import numpy as np
import pytest

from dacgen import gates, netlist
from dacgen.measure import gates as bench
from dacgen.measure.cell import BenchError

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
CORNERS = os.path.join(ROOT, "signoff", "dac10.limits.toml")
VDD = 1.6


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("dac_inv_1", [("A", {})]),
    ("dac_nand2_1", [("A", {"B": True}), ("B", {"A": True})]),
    ("dac_nor3_2", [("A", {"B": False, "C": False}), ("B", {"A": False, "C": False}),
                    ("C", {"A": False, "B": False})]),
    ("dac_aoi21_1", [("A1", {"A2": True, "B": False}), ("A2", {"A1": True, "B": False}),
                     ("B", {"A1": False, "A2": False}), ("B", {"A1": False, "A2": True}),
                     ("B", {"A1": True, "A2": False})]),
    ("dac_oai21_2", [("A1", {"A2": False, "B": True}), ("A2", {"A1": False, "B": True}),
                     ("B", {"A1": False, "A2": True}), ("B", {"A1": True, "A2": False}),
                     ("B", {"A1": True, "A2": True})]),
])
def test_every_sensitizing_vector_gets_a_chain(name, expected):
    ports = gates.GATES[name](None).ports
    inputs = [port for port in ports if port not in ("Y", "DVDD", "VSS")]
    assert bench.sensitizing(name, inputs) == expected


def test_a_chain_loads_the_gate_with_four_copies_and_its_driver_with_three():
    ports = gates.GATES["dac_nand2_1"](None).ports
    lines = bench.chain_lines("dac_nand2_1", ports, 3, "B", {"A": True})
    assert lines[1:3] == ["xdrive3 high in a3 dvdd 0 dac_nand2_1", "xtest3 high a3 y3 dvdd 0 dac_nand2_1"]
    sides = [line for line in lines if line.startswith("xside3_")]
    loads = [line for line in lines if line.startswith("xload3_")]
    assert len(sides) == 3 and all(line.split()[1:3] == ["high", "a3"] for line in sides)
    assert len(loads) == 4 and all(line.split()[1:3] == ["high", "y3"] for line in loads)


def test_a_port_joined_to_nothing_fails():
    with pytest.raises(BenchError, match="port C is joined to nothing"):
        bench.instance("dac_nand3_1", ["A", "B", "C", "Y", "DVDD", "VSS"], "x", {"A": "in", "B": "high", "Y": "y"})


def test_the_deck_is_filled_whole():
    ports = gates.GATES["dac_nor2_1"](None).ports
    vectors = bench.sensitizing("dac_nor2_1", ["A", "B"])
    deck = bench.write_deck("dac_nor2_1", ports, vectors, "h.spice", "n.spice", "w.txt")
    assert not re.search(r"@[A-Z_]+@", deck)
    assert "wrdata w.txt v(a0) v(a1) v(y0) v(y1)" in deck
    assert deck.count("dac_nor2_1\n") == 2 * 9


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

TIME = np.linspace(0, bench.STOP, 5001)


def step(at, length):
    """0 before at, VDD after at + length, a straight ramp between."""
    return VDD * np.clip((TIME - at) / length, 0.0, 1.0)


def inverter_waves(delay_rise=60e-12, delay_fall=40e-12, length=50e-12):
    """The gate's input falls in the first window and rises in the second; its output goes the other way."""
    first, second = bench.WINDOWS[0][0] + 0.1e-9, bench.WINDOWS[1][0] + 0.1e-9
    gate_in = VDD - step(first, length) + step(second, length)
    gate_out = step(first + delay_rise, length) - step(second + delay_fall, length)
    return gate_in, gate_out


def test_delays_of_both_edges():
    gate_in, gate_out = inverter_waves()
    delays = bench.chain_delays(TIME, gate_in, gate_out, VDD)
    assert delays["rise"] == pytest.approx(60e-12, abs=1e-13)
    assert delays["fall"] == pytest.approx(40e-12, abs=1e-13)


def test_an_output_that_never_crosses_fails():
    gate_in, _ = inverter_waves()
    stuck = np.full_like(TIME, 0.3 * VDD)
    with pytest.raises(BenchError, match="never switches"):
        bench.chain_delays(TIME, gate_in, stuck, VDD)


def test_an_input_that_never_crosses_fails():
    _, gate_out = inverter_waves()
    with pytest.raises(BenchError, match="never switches"):
        bench.chain_delays(TIME, np.full_like(TIME, VDD), gate_out, VDD)


def test_an_output_that_follows_its_input_fails():
    gate_in, _ = inverter_waves()
    with pytest.raises(BenchError, match="follows the input"):
        bench.chain_delays(TIME, gate_in, np.roll(gate_in, 10), VDD)


@pytest.mark.parametrize("offset, found", [(-2e-12, True), (2e-12, False)])
def test_crossing_limit_at_the_window_end(offset, found):
    stop = bench.WINDOWS[0][1]
    wave = VDD * (TIME >= stop + offset)
    if found:
        at, sense = bench.crossing(TIME, wave, VDD / 2, bench.WINDOWS[0][0], stop)
        assert sense == 1 and at < stop
    else:
        with pytest.raises(BenchError, match="no crossing"):
            bench.crossing(TIME, wave, VDD / 2, bench.WINDOWS[0][0], stop)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_the_worst_edge_is_taken_from_either_chain(order):
    values = {"A": {"rise": 70e-12, "fall": 30e-12}, "B": {"rise": 50e-12, "fall": 45e-12}}
    result = bench.worst({name: values[name] for name in order})
    assert result == {"rise": (70e-12, "A"), "fall": (45e-12, "B")}


def test_no_chain_fails():
    with pytest.raises(BenchError, match="no chain"):
        bench.worst({})


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def waves_file(tmp_path, header="time v(a0) v(y0)", rows=20, value="1.0"):
    path = tmp_path / "waves.txt"
    lines = [header] + [f"{k * 1e-12:.6e} {value} 0.5" for k in range(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waves_are_read(tmp_path):
    time, gate_in, gate_out = bench.read_waves(waves_file(tmp_path), 1)
    assert time.shape == (20,) and gate_in.shape == (20, 1) and gate_out[0, 0] == 0.5


@pytest.mark.parametrize("kind, says", [
    ("missing", "cannot read the waveforms"),
    ("columns", "has the columns"),
    ("short", "not 3 columns of a transient"),
    ("nan", "not a number"),
    ("garbled", "cannot read the waveforms"),
])
def test_bad_waves_fail(tmp_path, kind, says):
    if kind == "missing":
        path = tmp_path / "none.txt"
    elif kind == "columns":
        path = waves_file(tmp_path, header="time v(y0) v(a0)")
    elif kind == "short":
        path = waves_file(tmp_path, rows=5)
    elif kind == "nan":
        path = waves_file(tmp_path, value="nan")
    else:
        path = waves_file(tmp_path, value="1.0.0")
    with pytest.raises(BenchError, match=says):
        bench.read_waves(path, 1)


def fake_ngspice(tmp_path, monkeypatch, text, code=0):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(tool.parent))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="cannot start ngspice"):
        bench.simulate(tmp_path, tmp_path / "gates.sp", "gates.log")


@pytest.mark.parametrize("text, code", [("Error: unknown subckt", 0), ("fine", 1),
                                        ("doAnalyses: TRAN:  Timestep too small", 0)])
def test_ngspice_failure_fails(tmp_path, monkeypatch, text, code):
    fake_ngspice(tmp_path, monkeypatch, text, code)
    with pytest.raises(BenchError, match="ngspice failed"):
        bench.simulate(tmp_path, tmp_path / "gates.sp", "gates.log")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_a_cell_outside_the_library_fails(tmp_path):
    with pytest.raises(BenchError, match="not a gate of the library"):
        bench.run("dac_switch", "tt", tmp_path, tmp_path / "n.spice", CORNERS, "")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        bench.run("dac_inv_1", "tt", tmp_path, tmp_path / "none.spice", CORNERS, "")


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="0 corners named 'hot'"):
        bench.run("dac_inv_1", "hot", tmp_path, tmp_path / "none.spice", CORNERS, "")


def test_ports_out_of_order_fail(tmp_path):
    path = tmp_path / "dac_nand2_1.spice"
    text = netlist.subckt(gates.GATES["dac_nand2_1"](None))
    path.write_text(text.replace(".subckt dac_nand2_1 A B Y", ".subckt dac_nand2_1 B A Y"))
    with pytest.raises(BenchError, match="has ports B A Y DVDD VSS, not A B Y DVDD VSS"):
        bench.run("dac_nand2_1", "tt", tmp_path, path, CORNERS, "")


def test_an_inverter_netlist_runs_through_ngspice(tmp_path):
    path = tmp_path / "dac_inv_1.spice"
    path.write_text(netlist.subckt(gates.GATES["dac_inv_1"](None)))
    result, chains = bench.run("dac_inv_1", "tt", tmp_path / "run", path, CORNERS, os.environ.get("PDK_ROOT", ""))
    assert chains == {"rise": "A", "fall": "A"}
    # without wiring the schematic inverter is quicker than the extracted one, well inside these bounds
    assert 30 < result["fo4_rise_ps"] < 200 and 30 < result["fo4_fall_ps"] < 200
    assert result["chains"] == 1 and result["wire_cap_scale"] == 1.0
