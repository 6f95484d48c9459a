# ------------------------------------------------------------------------------
# test_array_bench.py  cell finder, deck and figures of the array bench
# ------------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from dacgen.measure import array, rows
from dacgen.measure.cell import BenchError, read_cell
from test_rows_bench import VDD, clock, gates, switch_cell

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
THREE = os.path.join(HERE, "cases", "array_three.spice")
GARBLED_WAVES = os.path.join(HERE, "cases", "array_waves_garbled.txt")
SIZES = os.path.join(ROOT, "build", "dac10", "sizes.json")
CORNERS = os.path.join(ROOT, "signoff", "dac10.limits.toml")
THREE_SITES = ("0_0", "0_1", "U0")
THREE_UNITS = {16: 2, 4: 1}
LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


# ------------------------------------------------------------------------------
# Hand-made dac_array
# ------------------------------------------------------------------------------

# unit and dummy stacks as Magic extracts them from dac_array
UNIT_TOP    = "ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58"
UNIT_BOTTOM = "ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58"
DUMMY_TOP   = "ad=1.4268 pd=10.42 as=0.5166 ps=5.13 w=4.92 l=10.58"
LOGIC_N     = "ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15"
LOGIC_P     = "ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"
DUMMIES     = 3
DECODER     = 4           # inverters from a D pin to a latch input


def clock_net(site):
    """One clock line per matrix column; the low-order cells sit on column 3."""
    return f"xtree_c{site[2] if site[0].isdigit() else 3}"


def inverter(output, gate):
    return [f"X {output} {gate} VSS VSS {NFET} {LOGIC_N}", f"X {output} {gate} DVDD DVDD {PFET} {LOGIC_P}"]


def matrix_lines(sites, units):
    lines = []
    for site in sites:
        ns, prefix = f"NS_{site}", f"xm{site.lower()}_"
        for k in range(units[site]):
            lines += [f"X {ns} VB {prefix}u{k} VSS {LVT} {UNIT_TOP}",
                      f"X {prefix}u{k} VB VSS VSS {LVT} {UNIT_BOTTOM}"]
        lines += [f"C {ns} VSS 2.1e-15", f"C {ns} {prefix}u0 4e-16", f"C {prefix}u0 VSS 3e-16"]
    for k in range(DUMMIES):
        lines += [f"X VSS VSS xmdummy{k} VSS {LVT} {DUMMY_TOP}", f"X xmdummy{k} VSS VSS VSS {LVT} {UNIT_BOTTOM}"]

    # a spare stack on NS_B0, as in the extracted block
    if "B0" in sites:
        lines += [f"X xmspare VSS NS_B0 VSS {LVT} {UNIT_BOTTOM}", f"X VSS VSS xmspare VSS {LVT} {DUMMY_TOP}"]
    lines += ["C VB VSS 5e-15", "C xmdummy0 xmdummy1 2e-16", "C IOUTP xmdummy1 3e-16"]
    return lines


def flat_array(sites, units=None):
    """A flat dac_array of the given sites in the extracted form, devices numbered.

    Every site has its unit stacks (units overrides the count of a site) and
    its switch cell, whose latch input is fed from one D pin through DECODER
    inverters.
    """
    units = {**rows.UNITS, **(units or {})}
    lines = matrix_lines(sites, units)
    for site in sites:
        lines += switch_cell(site, clock_net(site))
    lines += inverter("xtree_clkb", "CLK")
    for net in sorted({clock_net(site) for site in sites}):
        lines += inverter(net, "xtree_clkb")
    for k, site in enumerate(sites):
        stages = [f"D{9 - k % 10}"] + [f"xdec{site.lower()}_{j}" for j in range(DECODER - 1)] + [f"D_{site}"]
        for gate, output in zip(stages, stages[1:]):
            lines += inverter(output, gate)
        lines.append(f"C D_{site} VSS 1.5e-15")

    numbered, counts = [], {"X": 0, "C": 0}
    for line in lines:
        kind = line[0]
        numbered.append(f"X{counts[kind]}{line[1:]}" if kind == "X" else f"Cw{counts[kind]}{line[1:]}")
        counts[kind] += 1
    return (".subckt dac_array " + " ".join(array.PORTS) + "\n" + "\n".join(numbered) + "\n.ends dac_array\n")


def parsed(text):
    ports, devices = read_cell(text, array.BLOCK)
    net = array.check_ports(ports)
    matrix, rest = array.split_matrix(devices, net)
    return net, matrix, rest


def expected_cells(sites):
    return sorted((f"NS_{s}", rows.UNITS[s], f"xs{s.lower()}_gp", f"xs{s.lower()}_gn", f"D_{s}", clock_net(s))
                  for s in sites)


def nets_of(cells):
    return [(c.ns, c.units, c.gp, c.gn, c.d, c.clk) for c in cells]


def found_cells(text, sites):
    net, _, rest = parsed(text)
    return nets_of(array.find_cells(rest, {f"NS_{s}": rows.UNITS[s] for s in sites}, net))


@pytest.fixture(scope="module")
def full():
    return flat_array(rows.SITES)


def test_three_cell_case_is_the_generated_one():
    assert open(THREE).read().split("\n", 3)[3] == flat_array(THREE_SITES)


# ------------------------------------------------------------------------------
# Matrix, sites and cells
# ------------------------------------------------------------------------------

def test_matrix_split_from_the_three_cells():
    # matrix 2 x (16 + 16 + 4) units and 2 x 3 dummies, then 20 + 20 + 19 cell
    # devices, 2 + 3 x 2 in the clock tree and 3 x 4 x 2 in the decoder
    net, matrix, rest = parsed(flat_array(THREE_SITES))
    assert len(matrix) == 78 and len(rest) == 59 + 8 + 24
    assert all(d.g == "VB" for d in matrix[:72]) and all(d.g == "VSS" for d in matrix[72:])
    assert not any(d.g == "VB" for d in rest)


def test_all_68_sites_and_cells_found(full):
    net, matrix, rest = parsed(full)
    assert len(matrix) == 2 * 1023 + 2 * DUMMIES + 1
    ns_units = array.site_nets(matrix, rest, net)
    assert ns_units == {f"NS_{s}": rows.UNITS[s] for s in rows.SITES}
    cells = array.find_cells(rest, ns_units, net)
    assert nets_of(cells) == expected_cells(rows.SITES)
    assert sum(c.units for c in cells) == 1023


def test_spare_device_on_an_ns_net_stays_and_its_partner_goes(full):
    _, matrix, rest = parsed(full)
    assert [(d.d, d.s) for d in rest if d.g == "VSS" and d.model == LVT] == [("xmspare", "NS_B0")]
    assert ("VSS", "xmspare") in [(d.d, d.s) for d in matrix]


def test_swapped_terminals_and_renumbered_devices_are_found(full):
    text = re.sub(r"(?m)^X(\d+) (\S+) (\S+) (\S+) ", lambda m: f"X{9000 - int(m[1])} {m[4]} {m[3]} {m[2]} ", full)
    net, matrix, rest = parsed(text)
    ns_units = array.site_nets(matrix, rest, net)
    cells = array.find_cells(rest, ns_units, net)
    assert nets_of(cells) == expected_cells(rows.SITES)


def test_lower_case_ports_are_read():
    assert array.check_ports([p.lower() for p in array.PORTS])["VB"] == "vb"


@pytest.mark.parametrize("ports", [
    array.PORTS[9::-1] + array.SHARED_PORTS,
    array.PORTS[:-1],
    array.PORTS + ("VDD",),
    array.BITS + ("CLK", "IOUTN", "IOUTP", "VCAS", "DVDD", "VSS", "VB"),
])
def test_wrong_port_list_stops(ports):
    with pytest.raises(BenchError, match="dac_array has ports .*, not D9 D8 .* VSS VB"):
        array.check_ports(ports)


@pytest.mark.parametrize("sites, units, message", [
    ([s for s in rows.SITES if s != "5_5"], {}, "on 67 nets \\(62 of 16 units, 3 of 4 units, 1 of 2 units, 1 of 1"),
    (list(rows.SITES) + ["3_3"], {"3_3": 16}, "on 69 nets \\(64 of 16 units, 3 of 4 units"),
    (rows.SITES, {"5_5": 15}, "on 68 nets \\(62 of 16 units, 3 of 4 units, 1 of 2 units, 1 of 1"),
    (rows.SITES, {"5_5": 17}, "on 68 nets \\(62 of 16 units"),
    (rows.SITES, {"B0": 2}, "on 68 nets \\(63 of 16 units, 3 of 4 units, 2 of 2 units, 0 of 1"),
    (rows.SITES, {"U1": 3}, "on 68 nets \\(63 of 16 units, 2 of 4 units"),
])
def test_wrong_sites_stop(sites, units, message):
    net, matrix, rest = parsed(flat_array(sites, units))
    with pytest.raises(BenchError, match="dac_array: the matrix meets the switch cells " + message):
        array.site_nets(matrix, rest, net)


def test_site_without_its_switch_cell_stops(full):
    text = re.sub(r"(?m)^X\d+ .*\bxs5_5_.*\n", "", full)
    net, matrix, rest = parsed(text)
    with pytest.raises(BenchError, match="on 67 nets"):
        array.site_nets(matrix, rest, net)


def remove(pattern):
    return lambda text: re.sub(rf"(?m)^{pattern}.*\n", "", text)


@pytest.mark.parametrize("change, message", [
    (lambda t: re.sub(r"(?m)^(X\d+ (?:NS_0_1|xs0_1_tail)) VCAS ", r"\1 DVDD ", t),
     "NS_0_1: the tail under the cascode: found 0 \\(none\\), not one"),
    (lambda t: t.replace("D_0_1", "D_0_0"), "two switch cells share one D net"),
    (remove(rf"X\d+ xs0_1_a xtree_c1 D_0_1 DVDD {PFET} "),
     "NS_0_1: the gate of the latch input's PMOS: found 0 \\(none\\), not one"),
    (lambda t: t.replace(f"xs0_1_a xtree_c1 D_0_1 DVDD {PFET}", f"xs0_1_a xtree_c1 D_0_1 VSS {NFET}"),
     "NS_0_1: the gate of the latch input's PMOS: found 0"),
    (lambda t: t.replace(".ends", f"X999 xs0_1_a xtree_c0 D_0_1 DVDD {PFET} {LOGIC_P}\n.ends"),
     "NS_0_1: the gate of the latch input's PMOS: found 2 \\(xtree_c0, xtree_c1\\)"),
    (lambda t: t.replace("IOUTN xsu0_gn xsu0_tail", "IOUTN xsu0_gp xsu0_tail"),
     "NS_U0: both switches have their gate on xsu0_gp"),
    (remove(r"X\d+ IOUTN xsu0_gn xsu0_tail "), "NS_U0: the switch gate to IOUTN: found 0"),
    (remove(rf"X\d+ xs0_0_gp xs0_0_qb DVDD DVDD {PFET} "),
     "NS_0_0: the gate of the switch gate's pull-up: found 0"),
    (remove(rf"X\d+ xs0_0_qb xs0_0_a DVDD DVDD {PFET} "),
     "NS_0_0: the input of the inverter that drives QB: found 0"),
    (remove(rf"X\d+ xs0_0_q xs0_0_qb DVDD DVDD {PFET} "),
     "NS_0_0: the latch input: found 2 \\(D_0_0, xs0_0_q\\)"),
])
def test_broken_cell_stops(change, message):
    with pytest.raises(BenchError, match=message):
        found_cells(change(flat_array(THREE_SITES)), THREE_SITES)


# ------------------------------------------------------------------------------
# Bench subcircuit
# ------------------------------------------------------------------------------

def capacitor_lines(text):
    return {words[0]: words[1:] for words in map(str.split, text.split("\n")) if words and words[0][0] == "C"}


def test_bench_subcircuit_leaves_out_the_matrix_and_scales_the_wiring():
    text = flat_array(THREE_SITES)
    net, matrix, rest = parsed(text)
    ns = ["NS_0_0", "NS_0_1", "NS_U0"]
    body = array.bench_subcircuit(text, matrix, rest, ns[::-1], net, 1.19)
    lines = body.split("\n")
    assert lines[0] == ".subckt dac_array " + " ".join(array.PORTS + tuple(ns))
    assert lines[-2:] == [".ends dac_array", ""]

    # devices
    devices = [line for line in lines if line.startswith("X")]
    assert {line.split()[0].lower() for line in devices} <= {d.name for d in rest}
    assert sum(int(line.split(" m=")[1]) if " m=" in line else 1 for line in devices) == len(rest)
    assert not re.search(r"\bxm", body)

    # wiring
    before, after = capacitor_lines(text), capacitor_lines(body)
    moved = {name for name, (a, b, _) in before.items() if "xm" in a + b}
    dropped = {name for name, (a, b, _) in before.items() if re.match("xm|VSS", a) and re.match("xm|VSS", b)}
    assert len(moved) == 3 * 2 + 2 and len(dropped) == 3 + 1
    assert set(after) == set(before) - dropped
    named = {tuple(nets): name for name, (*nets, _) in before.items()}
    assert f"{named['IOUTP', 'xmdummy1']} IOUTP VSS 3.57e-16" in lines
    assert named["xmdummy0", "xmdummy1"] in dropped
    for name, (a, b, value) in after.items():
        assert float(value) == pytest.approx(1.19 * float(before[name][2]), rel=1e-5)
        assert [a, b] == ["VSS" if n.startswith("xm") else n for n in before[name][:2]]


def bench_of(text):
    net, matrix, rest = parsed(text)
    return array.bench_subcircuit(text, matrix, rest, ["NS_0_0", "NS_0_1", "NS_U0"], net, 1.0)


def test_continued_lines_are_joined():
    text = flat_array(THREE_SITES)
    continued = re.sub(r"(?m)^(X0 NS_0_0 VB) ", r"\1\n+ ", re.sub(r"(?m)^(Cw0 NS_0_0 VSS) ", r"\1\n+ ", text))
    assert continued.count("\n+ ") == 2
    assert bench_of(continued) == bench_of(text)


@pytest.mark.parametrize("change", [
    lambda t: re.sub(r"(?m)^(Cw\d+ NS_0_1 VSS) 2.1e-15$", r"\1", t),
    lambda t: re.sub(r"(?m)^(Cw\d+ NS_0_1) VSS 2.1e-15$", r"\1", t),
    lambda t: re.sub(r"(?m)^(Cw\d+ NS_0_1 VSS) 2.1e-15$", r"\1 2.1f", t),
    lambda t: re.sub(r"(?m)^(Cw\d+ NS_0_1 VSS) 2.1e-15$", r"\1 2.1e-15 m=2", t),
    lambda t: re.sub(r"(?m)^(Cw\d+ xm0_1_u0 VSS) 3e-16$", r"\1 3f", t),
])
def test_garbled_capacitor_stops(change):
    with pytest.raises(BenchError, match="unreadable capacitor: Cw\\d+ (NS_|xm)0_1"):
        bench_of(change(flat_array(THREE_SITES)))


# ------------------------------------------------------------------------------
# Hold figures
# ------------------------------------------------------------------------------

TIME = np.linspace(0, 22e-9, 22001)
RISING = (2.5e-9, 12.5e-9)


def edges(crossings):
    """A 0 to VDD wave through VDD/2 at each of the times, rising first, with 100 ps ramps."""
    wave = np.zeros_like(TIME)
    for k, at in enumerate(crossings):
        wave += (-1) ** k * VDD * np.clip((TIME - at) / 100e-12 + 0.5, 0, 1)
    return wave


def latch_data(delays):
    return edges((RISING[0] + delays[0], RISING[1] + delays[1]))


def latch_clock(delays):
    return edges((RISING[0] + delays[0], RISING[0] + 5e-9 + delays[0],
                  RISING[1] + delays[1], RISING[1] + 5e-9 + delays[1]))


def hold(cells, launch=0.0):
    """hold_figures over {cell: (data delays, clock delays)}, in ns, one pair per rising CLK edge."""
    data = {name: latch_data(np.array(d) * 1e-9) for name, (d, c) in cells.items()}
    clocks = {name: latch_clock(np.array(c) * 1e-9) for name, (d, c) in cells.items()}
    pin = edges((RISING[0] + launch, RISING[1] + launch))
    return array.hold_figures(TIME, clock(TIME), pin, data, clocks, VDD, launch)


def test_rising_edges_are_those_of_the_deck():
    assert array.RISING_EDGES == pytest.approx(RISING)
    assert edges(RISING)[2500] == pytest.approx(VDD / 2) and clock(TIME)[2500] == pytest.approx(VDD / 2)


@pytest.mark.parametrize("data, margin, direction", [
    ((0.50, 0.35), 0.15, "D falling"),
    ((0.35, 0.50), 0.15, "D rising"),
])
def test_least_margin_of_the_two_edges(data, margin, direction):
    result, found = hold({"ns_0_0": (data, (0.20, 0.20))})
    assert result["hold_margin_ns"] == pytest.approx(margin, abs=1e-6)
    assert found == direction


@pytest.mark.parametrize("order", [1, -1])
def test_latest_clock_and_earliest_data_in_either_order(order):
    # margins of 0.45 - 0.40 = 0.05 ns with D rising and 0.45 - 0.38 = 0.07 ns with D falling
    cells = dict(list({"ns_0_0": ((0.60, 0.70), (0.40, 0.38)),
                       "ns_u0": ((0.45, 0.45), (0.30, 0.25))}.items())[::order])
    result, direction = hold(cells)
    assert result == pytest.approx({"hold_margin_ns": 0.05, "decoder_min_ns": 0.45, "decoder_max_ns": 0.70,
                                    "insertion_ns": 0.40, "insertion_min_ns": 0.25}, abs=1e-6)
    assert direction == "D rising"


@pytest.mark.parametrize("data, margin", [(0.399, -0.001), (0.401, 0.001)])
def test_margin_just_either_side_of_zero(data, margin):
    result, _ = hold({"ns_0_0": ((data, 0.6), (0.400, 0.2))})
    assert result["hold_margin_ns"] == pytest.approx(margin, abs=1e-6)
    assert np.sign(result["hold_margin_ns"]) == np.sign(margin)


def test_launch_moves_the_data_pin():
    # the latch input follows its own pin, which moves with the launch
    result, _ = hold({"ns_0_0": ((0.3 + 0.45, 0.3 + 0.50), (0.40, 0.40))}, launch=0.3e-9)
    assert result["hold_margin_ns"] == pytest.approx(0.05, abs=1e-6)
    assert result["decoder_min_ns"] == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("delays, margin", [(((3.95, 0.5), (0.4, 0.4)), 0.1),
                                            (((0.5, 0.5), (3.95, 0.4)), 0.5 - 3.95)])
def test_delay_just_inside_the_search_is_found(delays, margin):
    result, _ = hold({"ns_0_0": delays})
    assert result["hold_margin_ns"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("delays", [((4.05, 0.5), (0.4, 0.4)), ((0.5, 4.05), (0.4, 0.4)),
                                    ((0.5, 0.5), (4.05, 0.4)), ((0.5, 0.5), (0.4, 4.05))])
def test_delay_just_past_the_search_stops(delays):
    with pytest.raises(BenchError, match="ns_0_0 never follows its pin within 4 ns"):
        hold({"ns_0_0": delays})


FLAT = np.zeros_like(TIME)


@pytest.mark.parametrize("part, message", [
    ("data", "ns_u0 never follows its pin"),
    ("clock", "ns_u0 never follows its pin"),
    ("inverted data", "ns_u0 never follows its pin"),
    ("inverted clock", "ns_u0 never follows its pin"),
    ("clk pin", "no rising crossing of 0.7 V between 1.25 and 5.25 ns"),
    ("data pin", "no rising crossing of 0.7 V between 1.25 and 5.25 ns"),
])
def test_wave_that_never_crosses_stops(part, message):
    data = {"ns_0_0": latch_data((0.5e-9, 0.5e-9)), "ns_u0": latch_data((0.5e-9, 0.5e-9))}
    clocks = {"ns_0_0": latch_clock((0.4e-9, 0.4e-9)), "ns_u0": latch_clock((0.4e-9, 0.4e-9))}
    clk, pin = clock(TIME), edges(RISING)
    if part == "data":
        data["ns_u0"] = FLAT
    elif part == "clock":
        clocks["ns_u0"] = FLAT
    elif part == "inverted data":
        data["ns_u0"] = VDD - data["ns_u0"]
    elif part == "inverted clock":
        clocks["ns_u0"] = VDD - clocks["ns_u0"]
    elif part == "clk pin":
        clk = FLAT
    else:
        pin = FLAT
    with pytest.raises(BenchError, match=message):
        array.hold_figures(TIME, clk, pin, data, clocks, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_least_in_either_order(order):
    values = dict(list({"ns_0_0": 2e-10, "ns_b0": -1e-12, "ns_u0": 1e-12}.items())[::order])
    assert array.least(values) == ("ns_b0", -1e-12)


def test_least_of_nothing_stops():
    with pytest.raises(BenchError, match="nothing to pick the least from"):
        array.least({})


@pytest.mark.parametrize("empty", ["data", "clocks"])
def test_hold_figures_of_no_cells_stop(empty):
    waves = {"data": {"ns_0_0": latch_data((0.5e-9, 0.5e-9))}, "clocks": {"ns_0_0": latch_clock((0.4e-9, 0.4e-9))}}
    waves[empty] = {}
    with pytest.raises(BenchError, match="nothing to pick the least from"):
        array.hold_figures(TIME, clock(TIME), edges(RISING), waves["data"], waves["clocks"], VDD)


# ------------------------------------------------------------------------------
# Deck and bias
# ------------------------------------------------------------------------------

def three_cells():
    net, _, rest = parsed(open(THREE).read())
    return array.find_cells(rest, {f"NS_{s}": rows.UNITS[s] for s in THREE_SITES}, net)


def three_deck(launch=0.0):
    return array.write_deck(array.PORTS, three_cells(), "array_header.spice", "array_wiring.spice",
                            "array_waves.txt", 1.0707, 0.6128, 1.6, launch)


def test_deck_is_filled_completely():
    deck = three_deck()
    assert not re.search(r"@\w*@", deck)
    assert re.findall(r"(?m)^ins.*$", deck) == ["ins0 ns0 0 {16*lsb}", "ins1 ns1 0 {16*lsb}", "ins2 ns2 0 {4*lsb}"]
    assert "xarray d d d d d d d d d d clk ioutp ioutn vcas dvdd 0 vb ns0 ns1 ns2 dac_array" in deck
    assert '.include "array_header.spice"' in deck and '.include "array_wiring.spice"' in deck
    assert "vvcas vcas 0 1.0707" in deck and "vvb vb 0 0.6128" in deck and "alter vd dc = 1.6" in deck
    assert ".param launch = 0\n" in deck and ".param period = 1e-08" in deck
    assert "let cross2 = v(xarray.xsu0_gp) - v(xarray.xsu0_gn)" in deck
    assert "let data2 = v(xarray.d_u0)" in deck and "let clock2 = v(xarray.xtree_c3)" in deck
    assert ("wrdata array_waves.txt v(clk) v(d) cross0 data0 clock0 cross1 data1 clock1 "
            "cross2 data2 clock2") in deck
    assert re.search(r"(?m)^set num_threads=1$", deck)


def test_deck_launches_the_data_late():
    assert ".param launch = 2e-10\n" in three_deck(2e-10)


def test_template_with_an_unknown_placeholder_stops(tmp_path, monkeypatch):
    template = tmp_path / "array.sp"
    template.write_text(array.TEMPLATE.read_text() + "* @EXTRA@\n")
    monkeypatch.setattr(array, "TEMPLATE", template)
    with pytest.raises(BenchError, match="unfilled @EXTRA@"):
        three_deck()


def test_net_that_cannot_be_probed_stops():
    cell = array.Cell("NS_0_0", 16, "xs0_0_gp", "xs0_0_gn", "D_0_0", "xtree/c0")
    with pytest.raises(BenchError, match="the net xtree/c0 of NS_0_0 cannot be probed"):
        array.probe_lines([cell])


def test_vb_read():
    assert array.read_vb(SIZES, "tt", 1.6) == pytest.approx(0.61, abs=0.05)


def sizes_file(folder, entry):
    path = folder / "sizes.json"
    path.write_text(json.dumps({"headroom": {"corners": {"tt": entry}}}))
    return path


@pytest.mark.parametrize("value", [1.5999, 1e-3])
def test_vb_just_inside_the_supply_is_read(tmp_path, value):
    assert array.read_vb(sizes_file(tmp_path, {"vb_v": value}), "tt", 1.6) == value


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("{", "not JSON"),
    ("[]", "gives no headroom.corners.tt.vb_v"),
    ('{"headroom": {"corners": {"tt": {"vcas_v": 1.07}}}}', "gives no headroom.corners.tt.vb_v"),
    ('{"headroom": {"corners": {"tt": {"vb_v": 1.6}}}}', "vb_v is 1.6, not a voltage between 0 and 1.6 V"),
    ('{"headroom": {"corners": {"tt": {"vb_v": 0}}}}', "vb_v is 0, not a voltage"),
    ('{"headroom": {"corners": {"tt": {"vb_v": "0.61"}}}}', "not a voltage"),
    ('{"headroom": {"corners": {"tt": {"vb_v": true}}}}', "not a voltage"),
    ('{"headroom": {"corners": {"tt": {"vb_v": null}}}}', "not a voltage"),
])
def test_bad_vb_stops(tmp_path, content, message):
    path = tmp_path / "sizes.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(BenchError, match=message):
        array.read_vb(path, "tt", 1.6)


@pytest.mark.parametrize("entry, missing", [({"vcas_v": 1.0707}, "vb_v"), ({"vb_v": 0.6128}, "vcas_v")])
def test_sizes_without_a_bias_stop_before_the_deck(tmp_path, entry, missing):
    with pytest.raises(BenchError, match=f"gives no headroom.corners.tt.{missing}"):
        array.prepare(THREE, "tt", tmp_path / "out", sizes_file(tmp_path, entry), CORNERS)
    assert not (tmp_path / "out").exists()


def test_prepared_deck_and_wiring_agree_on_the_ns_ports(tmp_path, monkeypatch):
    monkeypatch.setattr(array, "CELL_UNITS", THREE_UNITS)
    deck, cells, corner, notes = array.prepare(THREE, "ss_cold", tmp_path, SIZES, CORNERS)
    wiring = (tmp_path / "array_wiring.spice").read_text()
    assert wiring.split("\n")[0].split()[-3:] == [c.ns for c in cells] == ["NS_0_0", "NS_0_1", "NS_U0"]
    assert re.findall(r"(?m)^ins\d+ ns\d+ 0 \{(\d+)\*lsb\}$", deck.read_text()) == ["16", "16", "4"]
    assert (notes["cells"], notes["devices_left"], notes["devices_left_out"]) == (3, 91, 78)

    # wiring at the high cap corner
    assert notes["wire_cap_scale"] > 1
    value = re.search(r"(?m)^Cw0 NS_0_0 VSS (\S+)$", wiring)[1]
    assert float(value) == pytest.approx(2.1e-15 * notes["wire_cap_scale"], rel=1e-5)
    assert (tmp_path / "array_header.spice").read_text().startswith(".lib ")


# ------------------------------------------------------------------------------
# Waves
# ------------------------------------------------------------------------------

COLUMNS = ["time", "v(clk)", "v(d)"] + [f"{kind}{k}" for k in range(3) for kind in ("cross", "data", "clock")]


def wave_table(count=12, columns=COLUMNS):
    """A wrdata table of count rows: time in 10 ps steps, column k at k volts plus a small ramp."""
    values = np.arange(count)[:, None] * 1e-3 + np.arange(len(columns))[None, :]
    values[:, 0] = np.arange(count) * 1e-11
    return " ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.8e}" for v in row) for row in values) + "\n"


def fake_ngspice(monkeypatch, waves):
    """ngspice stood in by a function that writes the given wave file, or none."""
    def simulate(folder, deck, log_name):
        if waves is not None:
            (folder / "array_waves.txt").write_text(waves)
        return "cout_p = 3.1e-13\ncout_n = 2.9e-13\n"
    monkeypatch.setattr(array, "simulate", simulate)


def test_waves_read_by_cell(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, wave_table())
    run = array.transient(tmp_path / "array.sp", three_cells())
    assert run.time[1] == pytest.approx(1e-11) and run.clk[0] == 1 and run.data_pin[0] == 2
    assert (run.cross["ns_0_0"][0], run.data["ns_0_1"][0], run.clock["ns_u0"][0]) == (3, 7, 11)
    assert run.printed == {"cout_p": 3.1e-13, "cout_n": 2.9e-13}


def test_garbled_wave_file_case_stops(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, open(GARBLED_WAVES).read())
    with pytest.raises(BenchError, match="cannot read the waveforms"):
        array.transient(tmp_path / "array.sp", three_cells())


@pytest.mark.parametrize("waves, message", [
    (None, "cannot read the waveforms"),
    pytest.param("", "has the columns  ..., not time", marks=pytest.mark.filterwarnings("ignore:loadtxt")),
    (wave_table().replace("clock2", ""), "has the columns"),
    (wave_table(columns=COLUMNS[:3] + ["data0", "cross0"] + COLUMNS[5:]), "has the columns"),
    (wave_table(columns=COLUMNS[:-1]), "has the columns"),
    (wave_table(count=9), "has 12 columns and 9 rows"),
    (wave_table().replace("1.00000000e+01", "nan", 1), "holds a value that is not a number"),
    (wave_table().replace("1.00000000e-11", "3.00000000e-11", 1), "time does not run forwards"),
])
def test_missing_or_garbled_waves_stop(tmp_path, monkeypatch, waves, message):
    fake_ngspice(monkeypatch, waves)
    with pytest.raises(BenchError, match=message):
        array.transient(tmp_path / "array.sp", three_cells())


def test_waves_of_an_earlier_run_are_not_read(tmp_path, monkeypatch):
    (tmp_path / "array_waves.txt").write_text(wave_table())
    fake_ngspice(monkeypatch, None)
    with pytest.raises(BenchError, match="cannot read the waveforms"):
        array.transient(tmp_path / "array.sp", three_cells())


# ------------------------------------------------------------------------------
# Figures together
# ------------------------------------------------------------------------------

def synthetic_run(printed):
    return array.Transient(
        TIME, clock(TIME), edges(RISING),
        {"ns_0_0": gates(TIME, (1.20e-9, 1.30e-9)), "ns_u0": gates(TIME, (1.45e-9, 1.10e-9))},
        {"ns_0_0": latch_data((0.60e-9, 0.70e-9)), "ns_u0": latch_data((0.45e-9, 0.45e-9))},
        {"ns_0_0": latch_clock((0.40e-9, 0.38e-9)), "ns_u0": latch_clock((0.30e-9, 0.25e-9))},
        printed)


def test_figures_from_printout_and_waves():
    result, site, direction, hold_direction = array.figures(
        synthetic_run({"cout_p": 0.31e-12, "cout_n": 0.29e-12}), VDD, 0.11e-12, 0.10e-12)
    assert result["clk_path_ns"] == pytest.approx(1.45, abs=0.002)
    assert result["clk_skew_ps"] == pytest.approx(250, abs=2)
    assert (result["cout_p_ff"], result["cout_n_ff"]) == pytest.approx((310, 290))
    assert (result["cout_wiring_p_ff"], result["cout_wiring_n_ff"]) == pytest.approx((110, 100))
    assert result["settle_estimate_ns"] == pytest.approx(1.45 + 7.62 * 500 * 1.31e-3, abs=0.002)
    assert result["hold_margin_ns"] == pytest.approx(0.05, abs=1e-6)
    assert result["insertion_ns"] == pytest.approx(0.40, abs=1e-6)
    assert (site, direction, hold_direction) == ("ns_u0", "D rising", "D rising")


@pytest.mark.parametrize("printed, message", [
    ({"cout_p": 0.3e-12}, "ngspice printed no cout_n"),
    ({"cout_p": 0.3e-12, "cout_n": -1e-15}, "-1 fF at IOUTN, no capacitance"),
    ({"cout_p": 0.0, "cout_n": 0.3e-12}, "0 fF at IOUTP, no capacitance"),
])
def test_missing_or_senseless_capacitance_stops(printed, message):
    with pytest.raises(BenchError, match=message):
        array.figures(synthetic_run(printed), VDD, 0.1e-12, 0.1e-12)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

SIGNOFF = ("SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER")


def test_command_without_netlist_or_signoff_stops():
    environment = {k: v for k, v in os.environ.items() if k not in SIGNOFF}
    environment["PYTHONPATH"] = ROOT
    done = subprocess.run([sys.executable, "-m", "dacgen.measure.array"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == "array bench: $SIGNOFF_NETLIST is not set; without arguments the bench runs under signoff\n"


def test_command_with_part_of_signoff_stops(monkeypatch, capsys):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", THREE)
    assert array.main([]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "$SIGNOFF_CORNER is not set" in err


@pytest.mark.parametrize("args, message", [
    (["--netlist", THREE], "--netlist needs --corner and --out"),
    (["--netlist", THREE, "--corner", "tt"], "--netlist needs --corner and --out"),
    (["--netlist", "/nonexistent.spice", "--corner", "tt", "--out", "{out}"], "cannot read"),
    (["--netlist", THREE, "--corner", "hot", "--out", "{out}"], "0 corners named 'hot'"),
    (["--netlist", THREE, "--corner", "tt", "--out", "{out}"], "meets the switch cells on 3 nets"),
])
def test_command_faults_print_no_figure(tmp_path, capsys, args, message):
    code = array.main([arg.format(out=tmp_path) for arg in args])
    out, err = capsys.readouterr()
    assert code == 1 and out == "" and message in err


# ------------------------------------------------------------------------------
# Three cells in ngspice
# ------------------------------------------------------------------------------

def test_bench_runs_on_three_cells_at_tt(tmp_path, monkeypatch):
    # The site counts are cut to those of the three-cell case, because the
    # bench stops on anything but the 68 sites.
    monkeypatch.setattr(array, "CELL_UNITS", THREE_UNITS)
    result, site, direction, hold_direction = array.run(THREE, "tt", tmp_path, SIZES, CORNERS)
    assert (result["cells"], result["devices_left"], result["devices_left_out"]) == (3, 91, 78)
    assert result["vcas_v"] == rows.read_vcas(SIZES, "tt", 1.6) and result["vb_v"] == array.read_vb(SIZES, "tt", 1.6)
    assert result["wire_cap_scale"] == 1.0
    assert 0.3 < result["clk_path_ns"] < 1.5 and 0 < result["clk_skew_ps"] < 100
    assert result["cout_p_ff"] > result["cout_wiring_p_ff"] > 0
    assert result["cout_n_ff"] > result["cout_wiring_n_ff"] > 0
    assert result["settle_estimate_ns"] == pytest.approx(
        result["clk_path_ns"] + 7.62 * 0.5 * (1 + max(result["cout_p_ff"], result["cout_n_ff"]) / 1000), abs=1e-3)

    # four inverters to every latch input against two to every latch clock
    assert 0 < result["insertion_min_ns"] <= result["insertion_ns"] < result["decoder_min_ns"]
    assert result["decoder_min_ns"] <= result["decoder_max_ns"] < 1
    assert (result["decoder_min_ns"] - result["insertion_ns"] <= result["hold_margin_ns"]
            <= result["decoder_max_ns"] - result["insertion_min_ns"])
    assert site in ("ns_0_0", "ns_0_1", "ns_u0") and {direction, hold_direction} <= set(rows.DIRECTIONS)
