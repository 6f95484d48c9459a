# ------------------------------------------------------------------------------
# test_rows_bench.py  cell finder and figures of the switch-rows bench
# ------------------------------------------------------------------------------

import os
import re

import numpy as np
import pytest

from dacgen.measure import rows
from dacgen.measure.cell import BenchError, read_cell

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
SWITCH = os.path.join(HERE, "cases", "rows_switch.spice")
THREE = os.path.join(HERE, "cases", "rows_three.spice")
THREE_MATRIX = os.path.join(HERE, "cases", "rows_three_matrix.spice")
SIZES = os.path.join(ROOT, "build", "dac10", "sizes.json")
CORNERS = os.path.join(ROOT, "signoff", "dac10.limits.toml")
LVT = "sky130_fd_pr__nfet_01v8_lvt"


# ------------------------------------------------------------------------------
# Hand-made switch rows
# ------------------------------------------------------------------------------

# cascode W (one finger), switch W and L of the low-order cells
LOW_ORDER = {"U0": (2.0, 0.42, 0.18), "U1": (2.0, 0.42, 0.18), "U2": (2.0, 0.42, 0.18),
             "B1": (1.0, 0.42, 0.18), "B0": (0.5, 0.42, 0.18)}
SWITCH_PORTS = ("NS", "VCAS", "D", "CLK", "IOUTP", "IOUTN", "DVDD", "VSS")
TREE = """\
X xtree_clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X xtree_clkb CLK DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X xtree_clk xtree_clkb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X xtree_clk xtree_clkb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
C xtree_clkb VSS 2.1e-15
C xtree_clk VSS 8.4e-15
C xtree_clk DVDD 1.9e-15
"""
CLOCK_LOAD = """\
X xl_clkb xtree_clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X xl_clkb xtree_clk DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X xl_a xtree_clk DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X xl_a xtree_clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X xl_a xl_clkb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X xl_a xl_clkb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
C xl_clkb VSS 1.4e-15
"""


def resized(params, w, l=None):
    """Device parameters at a new width (and length).

    Areas scale with the width, and perimeters with the width plus the
    0.29 um diffusion length of a contacted row.
    """
    old = float(re.search(r"\bw=([\d.]+)", params)[1])
    area = lambda match: f"{match[1]}={float(match[2]) * w / old:.4g}"
    perimeter = lambda match: f"{match[1]}={float(match[2]) * (w + 0.29) / (old + 0.29):.4g}"
    params = re.sub(r"\b(ad|as)=([\d.]+)", area, params)
    params = re.sub(r"\b(pd|ps)=([\d.]+)", perimeter, params)
    params = re.sub(r"\bw=[\d.]+", f"w={w:g}", params)
    return re.sub(r"\bl=[\d.]+", f"l={l:g}", params) if l else params


def switch_cell(site, clock):
    """Device and capacitor lines of one extracted dac_switch placed at a site."""
    text = open(SWITCH).read()
    ports = dict(zip(SWITCH_PORTS, (f"NS_{site}", "VCAS", f"D_{site}", clock, "IOUTP", "IOUTN", "DVDD", "VSS")))
    rename = lambda net: ports.get(net, f"xs{site.lower()}_{net}")
    lines, cascodes = [], 0
    for line in re.search(r"(?s)\.subckt dac_switch [^\n]*\n(.*?)\.ends", text)[1].strip().split("\n"):
        words = line.split()
        if words[0].startswith("C"):
            lines.append(f"C {rename(words[1])} {rename(words[2])} {words[3]}")
            continue
        nets, model, params = words[1:5], words[5], " ".join(words[6:])
        if site in LOW_ORDER and model == LVT:
            cascode_w, switch_w, switch_l = LOW_ORDER[site]
            if nets[1] == "VCAS":
                cascodes += 1
                if cascodes > 1:
                    continue
                params = resized(params, cascode_w)
            else:
                params = resized(params, switch_w, switch_l)
        lines.append(f"X {' '.join(map(rename, nets))} {model} {params}")
    return lines


def flat_rows(sites, tree=True, clock_loads=1, drive=1):
    """A flat dac_switchrows of the given sites in the extracted form, devices numbered.

    drive widens the last clock inverter, and the first by a third of it.
    """
    clock = "xtree_clk" if tree else "CLK"
    lines = [line for site in sites for line in switch_cell(site, clock)]
    if tree:
        for line in TREE.strip().split("\n"):
            words = line.split()
            if words[0] == "X" and drive != 1:
                factor = drive if words[1] == "xtree_clk" else max(1, drive / 3)
                width = float(re.search(r"\bw=([\d.]+)", line)[1]) * factor
                line = " ".join(words[:6] + [resized(" ".join(words[6:]), width)])
            lines.append(line)
        for k in range(clock_loads):
            lines += CLOCK_LOAD.replace("xl_", f"xl{k}_").strip().split("\n")
    numbered, counts = [], {"X": 0, "C": 0}
    for line in lines:
        kind = line[0]
        numbered.append(f"{kind}{counts[kind]}{line[1:]}" if kind == "X" else f"Cw{counts[kind]}{line[1:]}")
        counts[kind] += 1
    ports = [f"NS_{s}" for s in sites] + [f"D_{s}" for s in sites] + list(rows.SHARED_PORTS)
    return (f"* dac_switchrows, hand-made from the extracted dac_switch\n"
            f".subckt dac_switchrows {' '.join(ports)}\n" + "\n".join(numbered) + "\n.ends dac_switchrows\n")


def cells_of(text, count):
    return rows.find_cells(*read_cell(text, rows.BLOCK), count)


def test_three_cell_case_is_the_generated_one():
    assert open(THREE).read().split("\n", 3)[3] == flat_rows(["0_0", "0_1", "U0"]).split("\n", 1)[1]


# ------------------------------------------------------------------------------
# Cells found by their nets
# ------------------------------------------------------------------------------

def test_three_cells_found_by_nets():
    cells = cells_of(open(THREE).read(), 3)
    assert [c.site for c in cells] == ["0_0", "0_1", "U0"]
    assert [c.units for c in cells] == [16, 16, 4]
    assert [(c.ns, c.tail, c.gp, c.gn) for c in cells] == [
        (f"NS_{s}", f"xs{s.lower()}_tail", f"xs{s.lower()}_gp", f"xs{s.lower()}_gn") for s in ("0_0", "0_1", "U0")]
    assert [len(c.cascode) for c in cells] == [2, 2, 1]


def test_all_68_cells_found_in_the_block_order():
    cells = cells_of(flat_rows(rows.SITES, clock_loads=4), 68)
    assert [c.site for c in cells] == list(rows.SITES)
    assert len(rows.MSB_SITES) == 63 and "3_3" not in rows.SITES
    assert sum(c.units for c in cells) == 1023


def test_swapped_terminals_and_renumbered_devices_are_found():
    text = flat_rows(["0_0", "0_1"], tree=False)
    text = re.sub(r"(?m)^(X\d+) IOUTP (\S+) (\S+)", r"\1 \3 \2 IOUTP", text)
    text = re.sub(r"(?m)^X(\d+) ", lambda m: f"X{1000 - int(m[1])} ", text)
    cells = cells_of(text, 2)
    assert [c.tail for c in cells] == ["xs0_0_tail", "xs0_1_tail"]


def without_cell(text, site):
    """The text with the switch pair of one site taken out."""
    prefix = f"xs{site.lower()}_"
    return re.sub(rf"(?m)^X\d+ IOUT[PN] {prefix}g[pn] {prefix}tail .*\n", "", text)


def test_67_cells_of_68_ports_stop():
    text = without_cell(flat_rows(rows.SITES, tree=False), "5_5")
    with pytest.raises(BenchError, match="holds 67 switch cells, not 68; no cell on NS_5_5"):
        cells_of(text, 68)


def test_67_ports_stop():
    sites = [s for s in rows.SITES if s != "5_5"]
    with pytest.raises(BenchError, match="ports .*not the NS and D ports of 68 cells"):
        cells_of(flat_rows(sites, tree=False), 68)


def test_duplicated_ns_port_stops():
    text = flat_rows(["0_0", "0_1", "U0"], tree=False)
    text = text.replace("NS_0_0 NS_0_1 NS_U0", "NS_0_0 NS_0_0 NS_U0", 1)
    with pytest.raises(BenchError, match="NS_0_0 is listed twice"):
        cells_of(text, 3)


def test_two_cells_on_one_ns_port_stop():
    text = flat_rows(["0_0", "0_1", "U0"], tree=False)
    text = re.sub(r"(?m)^(X\d+ )NS_0_1( VCAS)", r"\1NS_0_0\2", text)
    text = re.sub(r"(?m)^(X\d+ xs0_1_tail VCAS )NS_0_1", r"\1NS_0_0", text)
    with pytest.raises(BenchError, match="NS_0_0 feeds two switch pairs"):
        cells_of(text, 3)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("D_0_0 D_0_1 D_U0", "D_0_1 D_0_0 D_U0", 1), "D ports are not"),
    (lambda t: t.replace("NS_0_0 NS_0_1 NS_U0", "NS_0_1 NS_0_0 NS_U0", 1), "not in the order"),
    (lambda t: t.replace("NS_U0 D_0_0", "NS_X9 D_0_0", 1), "NS_X9 names no switch cell"),
    (lambda t: t.replace("CLK IOUTP IOUTN VCAS", "CLK IOUTN IOUTP VCAS", 1), "not the NS and D ports"),
    (lambda t: t.replace(".subckt dac_switchrows", ".subckt dac_rows"), "no subcircuit dac_switchrows"),
    (lambda t: re.sub(r"(?m)^(X\d+ xs0_1_tail) VCAS", r"\1 DVDD", re.sub(r"(?m)^(X\d+ NS_0_1) VCAS", r"\1 DVDD", t)),
     "tail xs0_1_tail has no cascode"),
    (lambda t: without_cell(t, "U0"), "holds 2 switch cells, not 3; no cell on NS_U0"),
])
def test_garbled_block_stops(change, message):
    with pytest.raises(BenchError, match=message):
        cells_of(change(flat_rows(["0_0", "0_1", "U0"], tree=False)), 3)


# ------------------------------------------------------------------------------
# Capacitance on the outputs
# ------------------------------------------------------------------------------

def test_wiring_sums_every_capacitor_on_the_net_scaled():
    text = (".subckt dac_switchrows NS_0_0 D_0_0 CLK IOUTP IOUTN VCAS DVDD VSS\n"
            "X0 IOUTP g t VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
            "C0 IOUTP VSS 1e-15\nC1 ioutn IOUTP 2e-15\nC2 a VSS 8e-15\nC3 t ioutp\n+ 4e-15\n.ends\n")
    caps = rows.capacitors(text)
    assert rows.wiring(caps, "IOUTP", 1.19) == pytest.approx(1.19 * 7e-15)
    assert rows.wiring(caps, "IOUTN", 1.0) == pytest.approx(2e-15)
    with pytest.raises(BenchError, match="unreadable capacitor"):
        rows.capacitors(text.replace("2e-15", "2f"))


# ------------------------------------------------------------------------------
# Corner and bias
# ------------------------------------------------------------------------------

def test_corner_and_vcas_read():
    corner = rows.read_corner(CORNERS, "ss_cold")
    assert (corner.process, corner.vdd, corner.temp, corner.cap) == ("ss", 1.4, -40, "high")
    assert rows.read_corner(CORNERS, "tt").cap == "typ"
    assert rows.read_vcas(SIZES, "ss_cold", 1.4) == pytest.approx(0.9721, abs=0.05)


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("{", "not JSON"),
    ('{"headroom": {"corners": {}}}', "no headroom.corners.tt.vcas_v"),
    ('{"headroom": {"corners": {"tt": {"vcas_v": 1.7}}}}', "not a voltage"),
    ('{"headroom": {"corners": {"tt": {"vcas_v": "1.0"}}}}', "not a voltage"),
])
def test_bad_vcas_stops(tmp_path, content, message):
    path = tmp_path / "sizes.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(BenchError, match=message):
        rows.read_vcas(path, "tt", 1.6)


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("[[corner]\n", "not TOML"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n', "bad or missing 'vdd'"),
    ('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.4\ntemp = 0\n', "0 corners named 'tt'"),
])
def test_bad_corner_stops(tmp_path, content, message):
    path = tmp_path / "limits.toml"
    if content is not None:
        path.write_text(content)
    with pytest.raises(BenchError, match=message):
        rows.read_corner(path, "tt")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_is_filled_completely():
    text = open(THREE).read()
    ports, devices = read_cell(text, rows.BLOCK)
    cells = rows.find_cells(ports, devices, 3)
    deck = rows.write_deck(ports, cells, {"0_0": 1e-14, "0_1": 1e-14, "U0": 1e-14}, "header.spice",
                           "rows.spice", "waves.txt", 0.9721, 1.4)
    assert not re.search(r"@[A-Z_]+@", deck)
    assert "xrows ns_0_0 ns_0_1 ns_u0 d d d clk ioutp ioutn vcas dvdd 0 dac_switchrows" in deck
    assert "ins_0_0 ns_0_0 0 {16*lsb}" in deck and "ins_u0 ns_u0 0 {4*lsb}" in deck
    assert "vvcas vcas 0 0.9721" in deck and "alter vd dc = 1.4" in deck
    assert "let cross_u0 = v(xrows.xsu0_gp) - v(xrows.xsu0_gn)" in deck
    assert "wrdata waves.txt v(clk) cross_0_0 cross_0_1 cross_u0" in deck
    assert re.search(r"(?m)^set num_threads=1$", deck)


# ------------------------------------------------------------------------------
# Waves
# ------------------------------------------------------------------------------

NAMES = ["cross_0_0", "cross_u0"]


def write_waves(path, time, columns, header=None):
    header = header or " ".join(["time", "v(clk)"] + NAMES)
    np.savetxt(path, np.column_stack([time] + columns), header=header, comments=" ")


@pytest.mark.parametrize("garble, message", [
    ("missing", "cannot read"),
    ("header", "has the columns"),
    ("columns", "columns and"),
    ("nan", "not a number"),
    ("text", "cannot read"),
    ("backwards", "does not run forwards"),
    ("short", "rows"),
])
def test_missing_or_garbled_waves_stop(tmp_path, garble, message):
    path = tmp_path / "waves.txt"
    time = np.linspace(0, 80e-9, 161)
    columns = [np.zeros_like(time) for _ in range(3)]
    if garble == "header":
        write_waves(path, time, columns, "time v(clk) cross_0_0 cross_u1")
    elif garble == "columns":
        write_waves(path, time, columns[:2])
    elif garble == "nan":
        columns[1][40] = np.nan
        write_waves(path, time, columns)
    elif garble == "text":
        write_waves(path, time, columns)
        path.write_text(path.read_text() + "8.1e-08 0.0 oops 0.0\n")
    elif garble == "backwards":
        time[50] = time[49]
        write_waves(path, time, columns)
    elif garble == "short":
        write_waves(path, time[:5], [c[:5] for c in columns])
    with pytest.raises(BenchError, match=message):
        rows.read_waves(path, NAMES)


def test_waves_read_back(tmp_path):
    path = tmp_path / "waves.txt"
    time = np.linspace(0, 80e-9, 161)
    write_waves(path, time, [np.full_like(time, 1.4), np.full_like(time, 0.3), np.full_like(time, -0.2)])
    read_time, clk, waves = rows.read_waves(path, NAMES)
    assert np.allclose(read_time, time) and np.allclose(clk, 1.4)
    assert np.allclose(waves["cross_0_0"], 0.3) and np.allclose(waves["cross_u0"], -0.2)


# ------------------------------------------------------------------------------
# Clock figures
# ------------------------------------------------------------------------------

VDD = 1.4


def clock(time):
    """CLK of the bench: rising at 2.5 ns in every 10 ns, falling at 7.5 ns, 0.1 ns edges."""
    return np.interp(time % 10e-9, [0, 2.45e-9, 2.55e-9, 7.45e-9, 7.55e-9, 10e-9], [0, 0, VDD, VDD, 0, 0])


def gates(time, delays):
    """GP - GN of a cell that crosses delays[0] after the CLK edge at 7.5 ns (D rising)
    and delays[1] after that at 17.5 ns (D falling), with 0.2 ns ramps."""
    wave = np.full_like(time, -VDD)
    for edge, delay, sense in ((7.5e-9, delays[0], 1), (17.5e-9, delays[1], -1)):
        ramp = np.clip((time - (edge + delay - 0.1e-9)) / 0.2e-9, 0, 1)
        after = -sense * VDD + 2 * sense * VDD * ramp
        wave = np.where(time > edge, after, wave)
    return wave


TIME = np.linspace(0, 22e-9, 22001)


def test_bench_edges_are_those_of_the_test_clock():
    assert rows.PERIOD == 10e-9 and rows.FALLING_EDGES == pytest.approx((7.5e-9, 17.5e-9))
    assert rows.STOP >= rows.FALLING_EDGES[-1] + rows.SEARCH


@pytest.mark.parametrize("order", [1, -1])
def test_latest_crossing_picked_in_either_order(order):
    # hand figures: crossings at 1.20 ns (0_0) and 1.45 ns (U0) after D rises,
    # 1.30 ns and 1.10 ns after D falls; path 1.45 ns in U0, skew 250 ps
    cells = list({"0_0": (1.20e-9, 1.30e-9), "U0": (1.45e-9, 1.10e-9)}.items())[::order]
    waves = {site: gates(TIME, delays) for site, delays in cells}
    directions = {direction: rows.crossings_after(TIME, clock(TIME), waves, VDD, edge, sense)
                  for direction, edge, sense in zip(rows.DIRECTIONS, rows.FALLING_EDGES, (1, -1))}
    assert directions["D rising"] == pytest.approx({"0_0": 1.20e-9, "U0": 1.45e-9}, abs=2e-12)
    path, spread, site, direction = rows.clock_figures(directions)
    assert path * 1e9 == pytest.approx(1.45, abs=0.002)
    assert spread * 1e12 == pytest.approx(250, abs=2)
    assert (site, direction) == ("U0", "D rising")


@pytest.mark.parametrize("order", [1, -1])
def test_larger_direction_sets_path_and_skew_in_either_order(order):
    # the path is the falling direction's 1.51 ns; the skew the rising one's
    # 300 ps against 10 ps falling
    directions = dict(list({"D rising": {"0_0": 1.10e-9, "0_1": 1.40e-9},
                            "D falling": {"0_0": 1.51e-9, "0_1": 1.50e-9}}.items())[::order])
    path, spread, site, direction = rows.clock_figures(directions)
    assert (path, site, direction) == (pytest.approx(1.51e-9), "0_0", "D falling")
    assert spread == pytest.approx(300e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_latest_and_skew_of_unequal_crossings(order):
    crossings = dict(list({"0_0": 1.2e-9, "7_7": 1.5e-9, "B0": 1.3e-9}.items())[::order])
    assert rows.latest(crossings) == ("7_7", pytest.approx(1.5e-9))
    assert rows.skew(crossings) == pytest.approx(0.3e-9)


def test_no_crossings_stop():
    with pytest.raises(BenchError):
        rows.latest({})
    with pytest.raises(BenchError):
        rows.clock_figures({})


def test_gates_that_never_cross_stop():
    waves = {"0_0": gates(TIME, (1.2e-9, 1.3e-9)), "U0": np.full_like(TIME, -VDD)}
    with pytest.raises(BenchError, match="gates of NS_U0 never cross"):
        rows.crossings_after(TIME, clock(TIME), waves, VDD, rows.FALLING_EDGES[0], 1)


def test_gates_that_cross_too_late_stop():
    waves = {"0_0": gates(TIME, (rows.SEARCH + 0.2e-9, 1.3e-9))}
    with pytest.raises(BenchError, match="never cross within 4 ns"):
        rows.crossings_after(TIME, clock(TIME), waves, VDD, rows.FALLING_EDGES[0], 1)


def test_gates_that_switch_while_the_latch_holds_stop():
    waves = {"0_0": -gates(TIME, (1.2e-9, 1.3e-9))}
    with pytest.raises(BenchError, match="NS_0_0 stand at \\+1.4 V .* the latch still holds"):
        rows.crossings_after(TIME, clock(TIME), waves, VDD, rows.FALLING_EDGES[0], 1)


def test_gates_that_cross_back_stop():
    wave = gates(TIME, (1.2e-9, 1.3e-9))
    wave = np.where((TIME > 9.5e-9) & (TIME < 12e-9), -VDD, wave)
    with pytest.raises(BenchError, match="NS_0_0 end at -1.4 V .* not the latched D's way"):
        rows.crossings_after(TIME, clock(TIME), {"0_0": wave}, VDD, rows.FALLING_EDGES[0], 1)


def test_run_that_stops_early_stops():
    time = TIME[TIME <= 20e-9]
    with pytest.raises(BenchError, match="run stops at"):
        rows.crossings_after(time, clock(time), {"0_0": gates(time, (1e-9, 1e-9))}, VDD, rows.FALLING_EDGES[1], -1)


# ------------------------------------------------------------------------------
# Settling estimate and the figures together
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("outputs", [(0.30e-12, 0.25e-12), (0.25e-12, 0.30e-12)])
def test_settle_estimate_against_a_hand_figure(outputs):
    # 1.40 ns + 7.62 x 500 ohm x (1 pF + 0.30 pF) = 1.40 + 4.953 = 6.353 ns
    assert rows.settle_estimate(1.40e-9, *outputs) * 1e9 == pytest.approx(6.353, abs=1e-6)


def test_settle_estimate_just_past_seven_ns():
    # 2.05 ns + 7.62 x 500 x 1.3 pF = 7.003 ns, past the 7 ns of the settling row
    assert rows.settle_estimate(2.05e-9, 0.3e-12, 0.1e-12) * 1e9 == pytest.approx(7.003, abs=1e-6)


def test_figures_from_printout_and_waves():
    waves = {"0_0": gates(TIME, (1.20e-9, 1.30e-9)), "U0": gates(TIME, (1.45e-9, 1.10e-9))}
    printed = {"cout_p": 0.31e-12, "cout_n": 0.29e-12}
    result, site, direction = rows.figures(printed, TIME, clock(TIME), waves, VDD, 0.11e-12, 0.10e-12)
    assert result["clk_path_ns"] == pytest.approx(1.45, abs=0.002)
    assert result["clk_skew_ps"] == pytest.approx(250, abs=2)
    assert result["cout_drains_p_ff"] == pytest.approx(200) and result["cout_drains_n_ff"] == pytest.approx(190)
    assert result["settle_estimate_ns"] == pytest.approx(1.45 + 7.62 * 500 * 1.31e-3, abs=0.002)
    assert (site, direction) == ("U0", "D rising")


@pytest.mark.parametrize("printed, message", [
    ({"cout_p": 0.3e-12}, "no cout_n"),
    ({"cout_p": 0.3e-12, "cout_n": -1e-15}, "no capacitance"),
    ({"cout_p": 0.0, "cout_n": 0.3e-12}, "no capacitance"),
])
def test_missing_or_senseless_capacitance_stops(printed, message):
    waves = {"0_0": gates(TIME, (1.2e-9, 1.3e-9))}
    with pytest.raises(BenchError, match=message):
        rows.figures(printed, TIME, clock(TIME), waves, VDD, 0.1e-12, 0.1e-12)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_needs_68_cells(tmp_path, capsys):
    code = rows.main(["--netlist", THREE, "--corner", "tt", "--out", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 1 and " = " not in out
    assert "not the NS and D ports of 68 cells" in err


@pytest.mark.parametrize("args, message", [
    (["--netlist", "/nonexistent.spice", "--corner", "tt"], "cannot read"),
    (["--netlist", THREE, "--corner", "hot"], "0 corners named 'hot'"),
])
def test_command_faults_print_no_figure(tmp_path, capsys, args, message):
    code = rows.main(args + ["--out", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 1 and " = " not in out and message in err


def with_matrix(folder, matrix=None):
    path = folder / "rows_and_matrix.spice"
    path.write_text(open(THREE).read() + "\n" + (open(THREE_MATRIX).read() if matrix is None else matrix))
    return path


def test_command_joins_rows_and_matrix(tmp_path, capsys):
    code = rows.main(["--netlist", THREE, "--matrix", "/nonexistent.spice", "--corner", "tt",
                      "--out", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 1 and " = " not in out and "cannot read" in err


def test_command_without_signoff_or_arguments_stops(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rows.main([]) == 1
    assert "$SIGNOFF_DIR is not set" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# NS capacitance of the sites
# ------------------------------------------------------------------------------

def three_cells():
    return cells_of(open(THREE).read(), 3)


def test_ns_capacitance_sums_every_capacitor_on_the_net_scaled():
    # NS_0_0: 19.5 + 6 + 0.1 fF; NS_0_1: 18 + 0.1 fF; NS_U0: 12 fF, all times 1.19
    caps = rows.ns_capacitance(open(THREE_MATRIX).read(), three_cells(), 1.19)
    assert caps["0_0"] * 1e15 == pytest.approx(1.19 * 25.6)
    assert caps["0_1"] * 1e15 == pytest.approx(1.19 * 18.1)
    assert caps["U0"] * 1e15 == pytest.approx(1.19 * 12.0)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("dac_matrix", "dac_other"), "no subcircuit dac_matrix"),
    (lambda t: t.replace(" NS_U0 VB VSS", " VB VSS"), "no port NS_U0"),
    (lambda t: t.replace("C4 NS_U0 VB 12e-15\n", ""), "no capacitance on NS_U0"),
    (lambda t: t.replace("19.5e-15", "19.5f"), "unreadable capacitor"),
])
def test_missing_or_garbled_matrix_stops(change, message):
    with pytest.raises(BenchError, match=message):
        rows.ns_capacitance(change(open(THREE_MATRIX).read()), three_cells(), 1.0)


def test_deck_holds_a_sink_and_a_capacitor_per_site():
    text = open(THREE).read()
    ports, devices = read_cell(text, rows.BLOCK)
    cells = rows.find_cells(ports, devices, 3)
    lines = rows.sink_lines(cells, {"0_0": 25.6e-15, "0_1": 18.1e-15, "U0": 12e-15}).split("\n")
    assert lines == ["ins_0_0 ns_0_0 0 {16*lsb}", "cns_0_0 ns_0_0 0 2.56e-14",
                     "ins_0_1 ns_0_1 0 {16*lsb}", "cns_0_1 ns_0_1 0 1.81e-14",
                     "ins_u0 ns_u0 0 {4*lsb}", "cns_u0 ns_u0 0 1.2e-14"]


def test_bench_runs_on_three_cells_at_tt(tmp_path):
    result, site, direction = rows.run(with_matrix(tmp_path), "tt", tmp_path, SIZES, CORNERS, count=3)
    assert 0.3 < result["clk_path_ns"] < 1.5
    assert 0 < result["clk_skew_ps"] < 100
    assert result["cout_wiring_p_ff"] > 0 and result["cout_drains_p_ff"] > 0
    assert result["cout_drains_n_ff"] > 0
    assert result["settle_estimate_ns"] == pytest.approx(
        result["clk_path_ns"] + 7.62 * 0.5 * (1 + max(result["cout_p_ff"], result["cout_n_ff"]) / 1000), abs=1e-3)
    assert site in ("0_0", "0_1", "U0")


# ------------------------------------------------------------------------------
# C_out against a hand sum
# ------------------------------------------------------------------------------

# nfet_01v8_lvt at tt, from the kit's model card: junction area and sidewall
# capacitance per um2 and um with their grading, gate-edge sidewall, overlap
JUNCTION = {"cj": 1.2094836e-3, "mj": 0.42197, "pb": 0.7477, "cjsw": 3.230311424e-11,
            "cjswg": 1.795291232e-10, "mjswg": 0.8, "pbswg": 0.79644, "cgdo": 2.392894381e-10}


def hand_drain_ff(w_um, ad_um2, pd_um, reverse_v):
    j = JUNCTION
    area = j["cj"] * ad_um2 * 1e-12 / (1 + reverse_v / j["pb"]) ** j["mj"]
    side = j["cjsw"] * (pd_um - w_um) * 1e-6
    edge = j["cjswg"] * w_um * 1e-6 / (1 + reverse_v / j["pbswg"]) ** j["mjswg"]
    overlap = j["cgdo"] * w_um * 1e-6
    return (area + side + edge + overlap) * 1e15


def test_cout_of_ioutp_against_the_hand_sum_of_drains_and_wiring(tmp_path):
    text = open(THREE).read()
    drains = 0.0
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0].upper().startswith("X") and LVT in line and parts[1] == "IOUTP":
            values = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
            drains += hand_drain_ff(float(values["w"]), float(values["ad"]), float(values["pd"]), 1.6 - 0.5)
    wiring = 0.0
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0].upper().startswith("C") and "IOUTP" in parts[1:3]:
            wiring += float(parts[3]) * 1e15
    hand = drains + wiring
    result, _, _ = rows.run(with_matrix(tmp_path), "tt", tmp_path, SIZES, CORNERS, count=3)
    assert 3 * 0.3 < drains < 3 * 1.0
    assert 0.7 * hand < result["cout_p_ff"] < 1.4 * hand
