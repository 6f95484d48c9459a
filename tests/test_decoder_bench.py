# ------------------------------------------------------------------------------
# test_decoder_bench.py  decode count and delays of the decoder bench
# ------------------------------------------------------------------------------

import os
import re

import numpy as np
import pytest

from dacgen import decoder
from dacgen.measure import decoder as bench
from dacgen.measure.cell import BenchError
from dacgen.mismatch import library

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
CASE_CODES = (0, 512, 1023)
VDD = 1.6
GRID = 2e-12
DELAY = 0.5e-9
SLOPE = 50e-12


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def set_value(text, code, output, volts):
    """The printout with one output of one code's block changed."""
    head, marker, rest = text.partition(f"{bench.MARKER} {code}\n")
    assert marker
    rest, count = re.subn(rf"(?m)^v\({output.lower()}\) = \S+$", f"v({output.lower()}) = {volts:.10e}", rest, count=1)
    assert count == 1
    return head + marker + rest


# ------------------------------------------------------------------------------
# Synthetic transients
# ------------------------------------------------------------------------------

def ramps(time, start_level, steps, width):
    """A wave from start_level through (centre, level) steps of the given width."""
    xs, ys = [0.0], [start_level]
    level = start_level
    for centre, new in steps:
        xs += [centre - width / 2, centre + width / 2]
        ys += [level, new]
        level = new
    return np.interp(time, xs, ys)


def synthetic(sequence=bench.SEQUENCE, delay=None, stuck=(), pulses=()):
    """Time and waves of an ideal decoder with a delay per (transition, output)."""
    delay = delay or {}
    stop = bench.stop_time(sequence)
    time = np.arange(0.0, stop + GRID / 2, GRID)
    waves = {}
    starts = [bench.FIRST + n * bench.PERIOD for n in range(len(sequence) - 1)]
    for b in decoder.BITS:
        steps = [(s + bench.EDGE / 2, bench.bit(code, b) * VDD) for s, code in zip(starts, sequence[1:])]
        waves[f"d{b}"] = ramps(time, bench.bit(sequence[0], b) * VDD, steps, bench.EDGE)
    for out in decoder.OUTPUTS:
        levels = [decoder.expected(code)[out] * VDD for code in sequence]
        steps = [(s + bench.EDGE / 2 + delay.get((n, out), DELAY), levels[n + 1])
                 for n, s in enumerate(starts) if levels[n + 1] != levels[n] and out not in stuck]
        waves[out.lower()] = ramps(time, levels[0], steps, SLOPE)
    for n, out, after, width in pulses:
        centre = starts[n] + bench.EDGE / 2 + after + width / 2
        wave = waves[out.lower()]
        inside = np.abs(time - centre) < width / 2
        wave[inside] = VDD - wave[inside]
    return time, waves


def write_waves(path, time, waves, header=None):
    names = bench.wave_names()
    header = header or " ".join(["time"] + [f"v({n})" for n in names])
    np.savetxt(path, np.column_stack([time] + [waves[n] for n in names]), header=header, comments=" ")


# ------------------------------------------------------------------------------
# Codes and deck
# ------------------------------------------------------------------------------

def test_codes_cover_every_field_value():
    assert len(bench.CODES) == 64
    assert {c >> 4 for c in bench.CODES} == set(range(64))
    assert {(c >> 2) & 3 for c in bench.CODES} == set(range(4))
    assert {c & 3 for c in bench.CODES} == set(range(4))


def test_sequence_makes_every_output_rise_and_fall():
    rises, falls = set(), set()
    for before, after in zip(bench.SEQUENCE, bench.SEQUENCE[1:]):
        old, new = decoder.expected(before), decoder.expected(after)
        rises |= {o for o in decoder.OUTPUTS if new[o] > old[o]}
        falls |= {o for o in decoder.OUTPUTS if new[o] < old[o]}
    assert rises == falls == set(decoder.OUTPUTS)
    assert {(511, 512), (512, 511), (0, 1023), (1023, 0)} <= set(zip(bench.SEQUENCE, bench.SEQUENCE[1:]))


def test_deck_is_filled_completely():
    deck = bench.write_deck(decoder.PORTS, "header.spice", "cells.spice", "waves.txt", VDD)
    assert not re.search(r"@[A-Z_]+@", deck)
    assert len(re.findall(r"(?m)^op$", deck)) == 64
    assert len(re.findall(r"(?m)^vd\d d\d 0 dc 0 pwl\(", deck)) == 10
    assert len(re.findall(r"(?m)^cl_\w+ \w+ 0 \{cload\}$", deck)) == 68
    assert ".param cload = 20f" in deck
    assert re.search(r"(?m)^xdec d9 d8 .* t63 u1 u2 u3 b1 b0 dvdd 0 dac_decoder$", deck)
    assert re.search(r"(?m)^tran 5e-12 2\.9e-08 0 2e-11$", deck)
    # the transient starts from code 0 after the last operating point
    tail = deck[deck.rindex("echo decoder_code 1023"):deck.index("tran ")]
    assert all(f"alter vd{b} dc = 0" in tail for b in range(10))


def test_pwl_steps_with_50_ps_edges():
    points = [float(x) for x in bench.pwl(9, VDD).split()]
    times, levels = points[0::2], points[1::2]
    assert times[:3] == pytest.approx([0, 1e-9, 1.05e-9]) and levels[:3] == [0, 0, VDD]
    assert times[-1] == pytest.approx(bench.stop_time())
    assert all(b > a for a, b in zip(times, times[1:]))


@pytest.mark.parametrize("ports, message", [
    (decoder.PORTS[:-1], "not D9 D8 D7"),
    (decoder.PORTS[1:2] + decoder.PORTS[:1] + decoder.PORTS[2:], "not D9 D8 D7"),
])
def test_wrong_ports_stop(ports, message):
    with pytest.raises(BenchError, match=message):
        bench.port_nodes(ports)


def test_ports_read_across_continuation_lines():
    text = ".subckt dac_decoder " + " ".join(decoder.PORTS[:40]) + "\n+ " + " ".join(decoder.PORTS[40:]) + "\n.ends\n"
    assert bench.read_ports(text) == decoder.PORTS
    with pytest.raises(BenchError, match="no subcircuit dac_decoder"):
        bench.read_ports(text.replace("dac_decoder", "dac_other"))


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def test_good_printout_has_no_wrong_output():
    points = bench.read_points(case("decoder_op_good.txt"), CASE_CODES)
    assert sorted(points) == list(CASE_CODES)
    assert points[512]["t32"] == pytest.approx(VDD, abs=1e-6) and points[512]["t33"] < 1e-6
    assert bench.wrong_outputs(points, VDD) == []


def test_wrong_output_at_one_code_counts_one():
    text = set_value(case("decoder_op_good.txt"), 512, "T40", VDD)
    assert bench.wrong_outputs(bench.read_points(text, CASE_CODES), VDD) == [(512, "T40", VDD)]


@pytest.mark.parametrize("output, fraction, counted", [
    ("T33", 0.11, True), ("T33", 0.09, False),      # T33 low at 512
    ("T32", 0.89, True), ("T32", 0.91, False),      # T32 high at 512
])
def test_band_of_ten_percent(output, fraction, counted):
    text = set_value(case("decoder_op_good.txt"), 512, output, fraction * VDD)
    wrong = bench.wrong_outputs(bench.read_points(text, CASE_CODES), VDD)
    assert [(code, out) for code, out, _ in wrong] == ([(512, output)] if counted else [])


def test_supply_other_than_the_corner_stops():
    points = bench.read_points(case("decoder_op_good.txt"), CASE_CODES)
    with pytest.raises(BenchError, match="DVDD is 1.6 V in the run, not the corner's 1.8 V"):
        bench.wrong_outputs(points, 1.8)


@pytest.mark.parametrize("name, codes, message", [
    ("decoder_op_truncated.txt", CASE_CODES, r"code 1023: ngspice printed no v\(t41\)"),
    ("decoder_op_garbled.txt", CASE_CODES, r"code 512: v\(t40\) = -nan is not a number"),
    ("decoder_op_good.txt", (0, 512, 1022), "codes 0 512 1023 .3., not the 3 codes"),
    ("decoder_op_good.txt", (0, 512), "codes 0 512 1023 .3., not the 2 codes"),
])
def test_garbled_printout_stops(name, codes, message):
    with pytest.raises(BenchError, match=message):
        bench.read_points(case(name), codes)


def test_empty_printout_stops():
    with pytest.raises(BenchError, match="codes none"):
        bench.read_points("", CASE_CODES)


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def test_equal_delays_read_back():
    time, waves = synthetic()
    found, _, _ = bench.delays(time, waves, VDD)
    assert found["delay_min_ns"] == pytest.approx(0.5, abs=2e-3)
    assert found["delay_max_ns"] == pytest.approx(0.5, abs=2e-3)
    assert found["glitches"] == 0


@pytest.mark.parametrize("short, long", [((0, "T1"), (3, "B0")), ((3, "B0"), (0, "T1"))])
def test_shortest_and_longest_of_unequal_delays(short, long):
    time, waves = synthetic(delay={short: 0.3e-9, long: 0.9e-9})
    found, shortest, longest = bench.delays(time, waves, VDD)
    assert found["delay_min_ns"] == pytest.approx(0.3, abs=2e-3)
    assert found["delay_max_ns"] == pytest.approx(0.9, abs=2e-3)
    label = {(0, "T1"): "T1, 0 -> 1023", (3, "B0"): "B0, 511 -> 512"}
    assert (shortest, longest) == (label[short], label[long])


def test_output_that_never_crosses_stops():
    time, waves = synthetic(stuck=("T10",))
    with pytest.raises(bench.WrongOutput, match="T10 should rise after the edge 0 -> 1023"):
        bench.delays(time, waves, VDD)


def test_output_that_crosses_back_stops():
    time, waves = synthetic(stuck=("U2",), pulses=[(0, "U2", 0.4e-9, 0.3e-9)])
    with pytest.raises(bench.WrongOutput, match="U2 ends low after the edge 0 -> 1023"):
        bench.delays(time, waves, VDD)


def test_output_that_switches_too_late_stops():
    time, waves = synthetic(delay={(4, "T33"): bench.PERIOD})
    with pytest.raises(bench.WrongOutput, match="T33 should rise after the edge 512 -> 624"):
        bench.delays(time, waves, VDD)


def test_glitch_counts_in_both_delays():
    # T25 holds high from 511 to 512 but dips through DVDD/2
    time, waves = synthetic(pulses=[(3, "T25", 0.2e-9, 0.8e-9)])
    found, shortest, longest = bench.delays(time, waves, VDD)
    assert found["glitches"] == 1
    assert found["delay_min_ns"] == pytest.approx(0.2, abs=2e-3)
    assert found["delay_max_ns"] == pytest.approx(1.0, abs=2e-3)
    assert shortest == longest == "T25, 511 -> 512"


def test_run_that_stops_early_stops():
    time, waves = synthetic()
    keep = time < bench.stop_time() - 1e-9
    with pytest.raises(BenchError, match="the run stops at 28 ns"):
        bench.delays(time[keep], {k: w[keep] for k, w in waves.items()}, VDD)


def test_waves_read_back(tmp_path):
    time, waves = synthetic(sequence=(0, 1023))
    path = tmp_path / "waves.txt"
    write_waves(path, time, waves)
    read_time, read = bench.read_waves(path)
    assert np.allclose(read_time, time) and np.allclose(read["t63"], waves["t63"])
    assert set(read) == set(bench.wave_names())


@pytest.mark.parametrize("garble, message", [
    ("missing", "cannot read the waveforms"),
    ("header", "has the columns"),
    ("short", "columns and 3 rows"),
    ("nan", "not a number"),
    ("backwards", "does not run forwards"),
])
def test_missing_or_garbled_waves_stop(tmp_path, garble, message):
    time, waves = synthetic(sequence=(0, 1023))
    path = tmp_path / "waves.txt"
    if garble == "header":
        write_waves(path, time, waves, header="time v(d9)")
    elif garble == "short":
        write_waves(path, time[:3], {k: w[:3] for k, w in waves.items()})
    elif garble == "nan":
        waves["b0"][10] = np.nan
        write_waves(path, time, waves)
    elif garble == "backwards":
        time[10] = time[9]
        write_waves(path, time, waves)
    with pytest.raises(BenchError, match=message):
        bench.read_waves(path)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_good_run():
    time, waves = synthetic(sequence=(0, 1023, 0), delay={(1, "T7"): 0.7e-9})
    result, notes = bench.figures(case("decoder_op_good.txt"), time, waves, VDD, CASE_CODES, (0, 1023, 0))
    assert result["errors"] == 0
    assert result["delay_max_ns"] == pytest.approx(0.7, abs=2e-3)
    assert notes[-1] == "longest delay on T7, 1023 -> 0"


def test_wrong_decoder_gives_its_count_without_delays():
    text = set_value(case("decoder_op_good.txt"), 0, "T5", VDD)
    time, waves = synthetic(sequence=(0, 1023, 0), stuck=("T5",))
    result, notes = bench.figures(text, time, waves, VDD, CASE_CODES, (0, 1023, 0))
    assert result == {"errors": 1}
    assert notes[-1].startswith("delays not measured: T5 should rise")


def test_missing_crossing_of_a_right_decoder_stops():
    time, waves = synthetic(sequence=(0, 1023, 0), stuck=("T5",))
    with pytest.raises(bench.WrongOutput, match="T5 should rise"):
        bench.figures(case("decoder_op_good.txt"), time, waves, VDD, CASE_CODES, (0, 1023, 0))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    out = capsys.readouterr()
    assert "$SIGNOFF_DIR is not set" in out.err and "=" not in out.out


def test_failing_ngspice_stops(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(case("decoder_bad.sp"))
    with pytest.raises(BenchError, match="ngspice failed"):
        bench.simulate(tmp_path, deck, "decoder.log")


def test_missing_netlist_stops(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        bench.run(tmp_path, tmp_path / "none.spice", "header.spice", VDD)


def test_bench_runs_on_the_schematic_at_tt(tmp_path):
    (tmp_path / "cells.spice").write_text(decoder.schematic())
    (tmp_path / "header.spice").write_text(f".lib {library('sky130A')} tt\n.temp 27\n.param vdd=1.6\n")
    result, notes = bench.run(tmp_path, tmp_path / "cells.spice", str(tmp_path / "header.spice"), VDD,
                              codes=(0, 1023, 0x20E), sequence=(0, 1023, 0))
    assert result["errors"] == 0 and result["glitches"] == 0
    assert 0.1 < result["delay_min_ns"] < result["delay_max_ns"] < 2
