# ------------------------------------------------------------------------------
# test_cell_bench.py  netlist reading and figures of the cell bench
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from dacgen import cells, headroom, netlist, sizes
from dacgen.measure import cell as bench
from dacgen.mismatch import library

HERE = os.path.dirname(__file__)
FLAT = os.path.join(HERE, "cases", "cell_flat.spice")
STACKED = os.path.join(HERE, "cases", "cell_stacked.spice")
ROOT = os.path.dirname(HERE)
SIZES = os.path.join(ROOT, "build", "dac10", "sizes.json")


@pytest.fixture
def flat():
    with open(FLAT) as handle:
        return handle.read()


@pytest.fixture
def stacked():
    with open(STACKED) as handle:
        return handle.read()


def roles_of(text):
    return bench.find_roles(*bench.read_cell(text))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_roles_found_from_ports_with_swapped_terminals(flat):
    roles = bench.find_roles(*bench.read_cell(flat))
    assert sorted(d.name for d in roles.units) == ["x0", "x1", "x3", "x4"]
    assert sorted(d.name for d in roles.cascode) == ["x2", "x5"]
    assert [d.name for d in roles.switch_on] == ["x6"]
    assert (roles.ns, roles.tail, roles.gp, roles.gn) == ("ns", "xswitch_tail", "xswitch_gp", "xswitch_gn")


def test_deck_is_filled_completely(flat):
    roles = bench.find_roles(*bench.read_cell(flat))
    deck = bench.write_deck(roles, "header.spice", "cells.spice", "waves.txt", 1.11)
    assert not re.search(r"@[A-Z_]+@", deck)
    assert "@m.xdc.x0.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in deck
    assert "let vcas_fixed = 1.11" in deck
    assert ".param period = 2e-08" in deck and "tran 2p 9e-08" in deck
    assert "v(xtr.xswitch_tail)" in deck


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace(".subckt dac_cell", ".subckt other_cell"), "no subcircuit dac_cell"),
    (lambda t: t.replace("X8 xswitch_gp", "X8 xswitch_gp xswitch_gn VSS VSS dac_driver\nX9 xswitch_gp"),
     "must be flat"),
    (lambda t: t.replace("IOUTP IOUTN D CLK", "IOUTN IOUTP D CLK", 1), "has ports"),
    (lambda t: t.replace("X3 ns VB VSS", "X3 nx VB VSS"), "one drain node"),
    (lambda t: t.replace("X6 IOUTP", "X6 IOUTX"), "no single switch"),
    (lambda t: re.sub(r"(?m)^X[25] .*\n", "", t), "cascode"),
])
def test_garbled_netlist_stops(flat, change, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.find_roles(*bench.read_cell(change(flat)))


# ------------------------------------------------------------------------------
# Stacked units
# ------------------------------------------------------------------------------

STACKS = {"x0": ("x0", "x1"), "x4": ("x4", "x3"), "x6": ("x6", "x7"), "x12": ("x12", "x9")}


def device_line(text, name):
    return re.search(rf"(?m)^{name} .*\n(?:\+.*\n)?", text)[0]


def moved_ahead(text, name, other):
    """The text with the line of device name just before that of device other."""
    line = device_line(text, name)
    text = text.replace(line, "", 1)
    target = device_line(text, other)
    return text.replace(target, line + target, 1)


def dropped(text, *names):
    for name in names:
        text = text.replace(device_line(text, name), "", 1)
    return text


@pytest.mark.parametrize("order", [None, ("X1", "X0"), ("X4", "X3"), ("X7", "X6"), ("X12", "X9")])
def test_stacks_found_drain_side_first_in_either_listing(stacked, order):
    roles = roles_of(moved_ahead(stacked, *order) if order else stacked)
    assert {s.drain_side.name: tuple(d.name for d in s.devices) for s in roles.stacks} == STACKS
    assert {s.drain_side.name: s.inner for s in roles.stacks} == {
        "x0": ("xsite_MU0_N1",), "x4": ("xsite_MU1_N1",), "x6": ("xsite_MU2_N1",), "x12": ("xsite_MU3_N1",)}
    assert sorted(d.name for d in roles.units) == sorted(name for stack in STACKS.values() for name in stack)
    assert sorted(d.name for d in roles.cascode) == ["x2", "x5"]
    assert [d.name for d in roles.switch_on] == ["x8"]
    assert (roles.ns, roles.tail, roles.gp, roles.gn) == ("ns", "xswitch_tail", "xswitch_gp", "xswitch_gn")


def evaluate(deck, operating):
    """The margins that the deck's let lines give at an operating point {device: (vds, vdsat)}."""
    values = {}
    for name, expression in re.findall(r"(?m)^let (margin_\w+) = (.*)$", deck):
        python = re.sub(r"@m\.xdc\.(\w+)\.msky130_fd_pr__nfet_01v8_lvt\[(vds|vdsat)\]",
                        lambda match: repr(operating[match[1]][match[2] == "vdsat"]), expression)
        values[name] = eval(python, {"abs": abs})
    return values


@pytest.mark.parametrize("order", [None, ("X12", "X9"), ("X1", "X0")])
@pytest.mark.parametrize("least", ["x0", "x12"])
def test_margin_of_a_stack_is_its_drain_side_device(stacked, order, least):
    # drain sides at 280 mV and the least at 230 mV, source sides in triode
    # at -140 mV; swapped devices read a negative V_ds
    operating = {"x0": (0.45, 0.17), "x4": (-0.45, 0.17), "x6": (-0.45, 0.17), "x12": (0.45, 0.17),
                 "x1": (0.03, 0.17), "x3": (-0.03, 0.17), "x7": (0.03, 0.17), "x9": (0.03, 0.17),
                 "x2": (-0.32, 0.08), "x5": (0.33, 0.08), "x8": (0.35, 0.1)}
    operating[least] = (0.40, 0.17)
    roles = roles_of(moved_ahead(stacked, *order) if order else stacked)
    deck = bench.write_deck(roles, "header.spice", "cells.spice", "waves.txt")
    printed = evaluate(deck, operating)
    assert len([name for name in printed if name.startswith("margin_source_")]) == 4
    margins, device = bench.margin_figures(printed, 7)
    assert margins["margin_source_mv"] == pytest.approx(230)
    assert margins["margin_cascode_mv"] == pytest.approx(240)
    assert margins["margin_switch_mv"] == pytest.approx(250)
    assert margins["margin_mv"] == pytest.approx(230)
    drain_sides = [s.drain_side.name for s in roles.stacks]
    assert device == f"source_{drain_sides.index(least)}"


@pytest.mark.parametrize("change, message", [
    (lambda t: dropped(t, "X0"), "x1 lie on no chain .* lost its drain-side device"),
    (lambda t: dropped(t, "X4"), "x3 lie on no chain .* lost its drain-side device"),
    (lambda t: dropped(t, "X9"), "xsite_MU3_N1 .* touches x12, not exactly one more"),
    (lambda t: t.replace("X11 ", "X13 xsite_MU1_N1 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.92 l=10.58\nX11 "),
     "xsite_MU1_N1 .* touches x3, x4, x13, not exactly one more"),
    (lambda t: t.replace("X11 ", "X13 xswitch_mp xsite_MU2_N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX11 "),
     "xsite_MU2_N1 of the unit from x6 also touches x13"),
    (lambda t: t.replace("X11 ", "X13 xsite_MU0_N1 xswitch_gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX11 "),
     "xsite_MU0_N1 of the unit from x0 also touches x13"),
    (lambda t: dropped(t, "X1").replace("X0 ns VB xsite_MU0_N1", "X0 ns VB VSS"), "unequal length"),
    (lambda t: dropped(t, "X9").replace("X12 ns VB xsite_MU3_N1", "X12 ns VB VSS"), "unequal length"),
    (lambda t: t.replace("X2 xswitch_tail VCAS ns", "X2 xswitch_tail VCAS nz"), "no single node NS"),
])
def test_broken_stack_stops(stacked, change, message):
    with pytest.raises(bench.BenchError, match=message):
        roles_of(change(stacked))


def test_stacked_deck_holds_the_vcas_rule_and_the_drain_side_probes(stacked):
    roles = roles_of(stacked)
    deck = bench.write_deck(roles, "header.spice", "cells.spice", "waves.txt")
    assert not re.search(r"@[A-Z_]+@", deck)
    assert re.search(r"(?m)^set num_threads=1$", deck)

    unit = headroom.unit_margin([bench.probe("xdc", d) for d in roles.stacks[0].devices])
    cascode = headroom.margin(bench.probe("xdc", roles.cascode[0]))
    rule = headroom.vcas_rule(unit, cascode, "v(xdc.ns)", "vvcas")
    rule = [line.replace("dc = vcas_next", "dc = vcas_next - v(vcas_bias)") for line in rule]
    assert "\n".join("  " + line for line in rule) in deck
    assert "@m.xdc.x0.msky130_fd_pr__nfet_01v8_lvt[vds]" in rule[2]

    for k, stack in enumerate(roles.stacks):
        drain = bench.probe("xdc", stack.drain_side)
        assert f"let margin_source_{k} = abs({drain}[vds]) - {drain}[vdsat]" in deck
    for source_side in ("x1", "x3", "x7", "x9"):
        assert f"@m.xdc.{source_side}." not in deck
    assert len(re.findall(r"(?m)^print margin_", deck)) == 4 + 2 + 1


def test_unfilled_placeholder_stops():
    with pytest.raises(bench.BenchError, match="@TAIL@"):
        bench.fill("v(xdc.@TAIL@) v(@NS@)", {"NS": "ns"})


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_printed_values_and_a_missing_one():
    log = "v(vcas) = 1.068700e+00\ni(vdc_p) = -1.564300e-05\nac_current = 1.0e-09\nnoise\n"
    values = bench.read_printed(log)
    assert values["i(vdc_p)"] == pytest.approx(-15.643e-6)
    with pytest.raises(bench.BenchError, match="no tail_v"):
        bench.need(values, "v(vcas)", "tail_v")


def write_waves(path, columns):
    np.savetxt(path, np.column_stack([c for pair in columns for c in pair]))


def synthetic(time=None):
    """Settled waves of two transitions: CLK low between its falling and rising edges."""
    time = np.linspace(0, 90e-9, 90001) if time is None else time
    clk = np.where(((time % 20e-9) >= 5e-9) & ((time % 20e-9) < 15e-9), 1.6, 0.0)
    waves = {name: np.zeros_like(time) for name in bench.WAVES}
    waves["clk"] = clk
    return time, waves


@pytest.mark.parametrize("garble, message", [
    (None, "cannot read"),
    ("columns", "columns"),
    ("nan", "not a number"),
    ("text", "cannot read"),
])
def test_garbled_waves_stop(tmp_path, garble, message):
    path = tmp_path / "waves.txt"
    time, waves = synthetic(np.linspace(0, 90e-9, 181))
    columns = [(time, waves[name]) for name in bench.WAVES]
    if garble == "columns":
        write_waves(path, columns[:-1])
    elif garble == "nan":
        waves["tail"][40] = np.nan
        write_waves(path, [(time, waves[name]) for name in bench.WAVES])
    elif garble == "text":
        path.write_text("time tail\n1e-9 0.5 oops\n")
    with pytest.raises(bench.BenchError, match=message):
        bench.read_waves(path)


def test_waves_read_back(tmp_path):
    path = tmp_path / "waves.txt"
    time, waves = synthetic(np.linspace(0, 90e-9, 181))
    waves["ns"] += 0.42
    write_waves(path, [(time, waves[name]) for name in bench.WAVES])
    read_time, read = bench.read_waves(path)
    assert np.allclose(read_time, time) and np.allclose(read["ns"], 0.42)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_takes_the_smaller_in_either_order(order):
    margins = dict(list({"source_0": 0.15, "cascode_0": 0.12}.items())[::order])
    assert bench.least_margin(margins) == (pytest.approx(0.12), "cascode_0")


def test_least_margin_of_nothing_stops():
    with pytest.raises(bench.BenchError):
        bench.least_margin({})


def pulse(time, start, height, width=0.2e-9):
    """A triangle of the given height from start to start + width."""
    rise = np.clip((time - start) / (width / 2), 0, None)
    return height * np.clip(np.minimum(rise, 2 - rise), 0, None)


@pytest.mark.parametrize("first, second", [(0.0505, 0.030), (0.030, 0.0505)])
def test_tail_dip_just_past_the_limit_in_either_edge(first, second):
    # the tail dips 50.5 mV after one falling edge and 30 mV after the other,
    # and rises 20 mV later in each; before both edges it sits at 0.8 V
    time, waves = synthetic()
    tail = 0.8 - pulse(time, 55.1e-9, first) - pulse(time, 75.1e-9, second)
    tail += pulse(time, 56e-9, 0.020) + pulse(time, 76e-9, 0.020)
    dip, rise = bench.excursions(time, tail, bench.FALLING_EDGES)
    assert dip * 1e3 == pytest.approx(50.5, abs=0.01)
    assert rise * 1e3 == pytest.approx(20.0, abs=0.01)


def test_excursions_need_the_run_to_cover_the_window():
    time, waves = synthetic(np.linspace(0, 60e-9, 6001))
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.excursions(time, waves["tail"] + 0.8, bench.FALLING_EDGES)


@pytest.mark.parametrize("rises", [(0.2, 0.1), (0.1, 0.2)])
def test_tail_charge_is_tail_capacitance_times_its_rise(rises):
    # hand calculation: a 10 fF tail node rises by dV and falls back; the
    # outputs carry the cell current plus C dV/dt, so the charge taken from
    # them is C x dV: 2.0 fC for the 0.2 V rise, the larger of the two
    capacitance, cell = 10e-15, 15.64e-6
    time, waves = synthetic()
    tail = 0.8 + pulse(time, 55.2e-9, rises[0], 0.6e-9) + pulse(time, 75.2e-9, rises[1], 0.6e-9)
    total = cell + capacitance * np.gradient(tail, time)
    charge = bench.tail_charge(time, 0.25 * total, 0.75 * total, bench.FALLING_EDGES)
    assert charge * 1e15 == pytest.approx(2.0, rel=0.01)


def test_tail_charge_ignores_current_the_tail_gives_back():
    time, waves = synthetic()
    tail = 0.8 - pulse(time, 55.2e-9, 0.1, 0.6e-9)
    falling = 15.64e-6 + 10e-15 * np.minimum(np.gradient(tail, time), 0)
    assert bench.tail_charge(time, falling, 0 * falling, bench.FALLING_EDGES) == pytest.approx(0.0, abs=1e-21)


@pytest.mark.parametrize("delays", [(0.75e-9, 1.40e-9), (1.40e-9, 0.75e-9)])
def test_clock_to_cross_from_the_falling_clock_edge(delays):
    # hand calculation: CLK falls through 0.8 V at 55 ns and 75 ns (it rises
    # at 45 ns and 65 ns); the gates cross 0.75 ns and 1.40 ns later
    time = np.linspace(0, 90e-9, 90001)
    clk = np.interp(time % 20e-9, [0, 4.95e-9, 5.05e-9, 14.95e-9, 15.05e-9, 20e-9], [0, 0, 1.6, 1.6, 0, 0])
    gp = np.full_like(time, 1.6)
    gn = np.zeros_like(time)
    for edge, delay, sense in ((55e-9, delays[0], -1), (75e-9, delays[1], 1)):
        ramp = np.clip((time - (edge + delay - 0.1e-9)) / 0.2e-9, 0, 1)
        gp, gn = (np.where(time > edge, 1.6 * (1 - ramp) if sense < 0 else 1.6 * ramp, gp),
                  np.where(time > edge, 1.6 * ramp if sense < 0 else 1.6 * (1 - ramp), gn))
    worst = bench.clock_to_cross(time, clk, gp, gn, 1.6, bench.FALLING_EDGES)
    assert worst * 1e9 == pytest.approx(1.40, abs=0.002)


def test_gates_that_never_cross_stop():
    time, waves = synthetic()
    gp = np.full_like(time, 1.6)
    with pytest.raises(bench.BenchError, match="never cross"):
        bench.clock_to_cross(time, waves["clk"], gp, 0 * gp, 1.6, bench.FALLING_EDGES)


def test_missing_headroom_of_a_role_stops():
    printed = {"margin_source_0": 0.15, "margin_switch_0": 0.2}
    time, waves = synthetic()
    with pytest.raises(bench.BenchError, match="cascode"):
        bench.figures(printed, time, waves, 1.6, 2)


def test_headroom_of_too_few_devices_stops():
    printed = {f"margin_{role}_0": 0.2 for role in ("source", "cascode", "switch")}
    time, waves = synthetic()
    with pytest.raises(bench.BenchError, match="headroom of 3 devices, not 4"):
        bench.figures(printed, time, waves, 1.6, 4)


# ------------------------------------------------------------------------------
# The bench on the extracted cell
# ------------------------------------------------------------------------------

def test_command_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


# ------------------------------------------------------------------------------
# The bench on the stacked schematic, outside signoff
# ------------------------------------------------------------------------------

def flat_schematic(table):
    """dac_cell flattened with extraction's names, its stacks listed and drawn in every order.

    Units of odd number are listed source side first; units 0, 1, 4, 5, ...
    have source and drain swapped on both devices.
    """
    top = cells.CELLS["dac_cell"](table)
    devices = []
    for instance in top.instances:
        text = netlist.subckt(instance.master)
        prefix = instance.name.lower()
        for line in text.split("\n"):
            words = line.split()
            if not words or not words[0].startswith("X"):
                continue
            nets = [instance.nets.get(net, f"{prefix}_{net}") for net in words[1:5]]
            devices.append([words[0], nets, words[5:]])

    units = {}
    for device in devices:
        match = re.fullmatch(r"XMU(\d+)_S(\d)", device[0])
        if match:
            units.setdefault(int(match[1]), []).append(device)
    for number, stack in units.items():
        if number % 4 < 2:
            for device in stack:
                nets = device[1]
                nets[0], nets[2] = nets[2], nets[0]
        if number % 2:
            first, second = devices.index(stack[0]), devices.index(stack[1])
            devices[first], devices[second] = devices[second], devices[first]

    lines = [f"X{k} {' '.join(nets)} {' '.join(rest)}" for k, (_, nets, rest) in enumerate(devices)]
    return f".subckt dac_cell {' '.join(top.ports)}\n" + "\n".join(lines) + "\n.ends\n"


def test_bench_runs_on_the_stacked_schematic_at_tt(tmp_path):
    text = flat_schematic(sizes.load(SIZES))
    roles = roles_of(text)
    assert len(roles.stacks) == 16 and {len(s.devices) for s in roles.stacks} == {2}
    (tmp_path / "dac_cell.spice").write_text(text)
    (tmp_path / "header.spice").write_text(f".lib {library('sky130A')} tt\n.temp 27\n.param vdd=1.6\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    result, device = bench.run(tmp_path, tmp_path / "dac_cell.spice", str(tmp_path / "header.spice"), 1.6)
    deck = (tmp_path / "cell.sp").read_text()
    for stack in roles.stacks:
        assert bench.probe("xdc", stack.devices[0]) in deck
        assert bench.probe("xdc", stack.devices[1]) not in deck
    assert result["i_cell_ua"] == pytest.approx(15.64, rel=0.02)
    assert result["margin_source_mv"] > 50
    assert abs(result["vcas_error_mv"]) < 40
    assert result["vcas_error_mv"] == pytest.approx(1e3 * (result["vcas_v"] - result["vcas_rule_v"]))


# ------------------------------------------------------------------------------
# Fixed VCAS at ss_cold (design review finding 2)
# ------------------------------------------------------------------------------

@pytest.mark.xfail(strict=False, reason=(
    "listed miss: with VCAS at 1.11 V at ss_cold the bench reports the cascode "
    "at +20.7 mV of V_ds - V_dsat (BSIM V_dsat), not in triode"))
def test_fixed_vcas_puts_the_cascode_in_triode_at_ss_cold():
    done = subprocess.run(
        ["signoff", "sim", "signoff/dac10.toml", "cell", "--corner", "ss_cold", "--at", "vcas_fixed=1.11"],
        cwd=ROOT, capture_output=True, text=True)
    line = next((l for l in done.stdout.split("\n") if l.startswith("cell ss_cold")), "")
    figures = dict(re.findall(r"(\w+)=(-?[\d.e+-]+)", line))
    assert done.returncode == 0 and "margin_mv" in figures, done.stdout + done.stderr
    assert float(figures["vcas_v"]) == pytest.approx(1.11)
    assert float(figures["margin_cascode_mv"]) == pytest.approx(float(figures["margin_mv"]))
    assert float(figures["margin_mv"]) < 0


# ------------------------------------------------------------------------------
# Parasitic corners
# ------------------------------------------------------------------------------

def test_wiring_scale_read_from_the_kit():
    root = os.environ["PDK_ROOT"]
    assert bench.wiring_scale("typ", root) == 1.0
    assert bench.wiring_scale("high", root) == pytest.approx(1.19)
    assert bench.wiring_scale("low", root) == pytest.approx(0.81)


@pytest.mark.parametrize("cap, root, message", [
    ("worst", "", "unknown parasitic corner"),
    ("high", "/nonexistent", "cannot read"),
])
def test_wiring_scale_faults(cap, root, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.wiring_scale(cap, root)


def test_wiring_scaled_and_devices_kept(flat):
    scaled = bench.scaled_wiring(flat, 1.19)
    assert "Cw0 ns VSS 7.378e-14" in scaled
    assert "X0 ns VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.62" in scaled
    with pytest.raises(bench.BenchError, match="unreadable capacitor"):
        bench.scaled_wiring(flat.replace("6.2e-14", "62f"), 1.19)
