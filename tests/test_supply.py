# ------------------------------------------------------------------------------
# test_supply.py  deck, log reader and hand check of the supply bench
# ------------------------------------------------------------------------------

import os
import re

import pytest

import stand_in
from dacgen.measure import supply as bench
from dacgen.measure.cell import BenchError

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
PORTS = list(stand_in.PORTS)
VDD = 1.6


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def core_text(ports, body=""):
    return f".subckt dac10_core {' '.join(ports)}\n{body}.ends dac10_core\n"


# ------------------------------------------------------------------------------
# Ports and deck
# ------------------------------------------------------------------------------

def test_deck_fills_every_placeholder():
    deck = bench.write_deck(PORTS, "header.spice", "core.spice", VDD)
    assert not re.search(r"@[A-Z_]+@", deck)
    assert ".include \"header.spice\"" in deck and ".include \"core.spice\"" in deck
    assert "xcore d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk ioutp ioutn iref avdd dvdd 0 dac10_core" in deck
    assert deck.count("\nop\n") == 2
    assert deck.index("supply_code 0") < deck.index("supply_code 1023")
    code1023 = deck[deck.index("* code 1023"):]
    assert len(re.findall(r"alter vd\d dc = 1\.6\n", code1023)) == 10


def test_ports_follow_the_subckt_line():
    ports = PORTS[::-1]
    read = bench.read_ports(core_text(ports).replace(" D0 ", "\n+ D0 "))
    assert read == ports
    assert bench.port_nodes(read)[:3] == ["0", "dvdd", "avdd"]


@pytest.mark.parametrize("ports, message", [
    ([p for p in PORTS if p != "IREF"], "has no port IREF"),
    (PORTS + ["VCAS"], "has the port VCAS"),
    (PORTS + ["clk"], "lists the port CLK more than once"),
])
def test_wrong_ports_fail(ports, message):
    with pytest.raises(BenchError, match=message):
        bench.port_nodes(bench.read_ports(core_text(ports)))


def test_netlist_without_the_core_fails():
    with pytest.raises(BenchError, match="no subcircuit dac10_core"):
        bench.read_ports(".subckt dac_array A B\n.ends dac_array\n")


def test_command_fails_on_a_missing_port(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(core_text([p for p in PORTS if p != "DVDD"], "R1 AVDD VSS 1k\n"))
    assert bench.main([str(netlist), "--corner", "tt", "--out", str(tmp_path / "run")]) == 1
    assert "dac10_core has no port DVDD" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def test_reader_takes_both_codes():
    points = bench.read_points(case("supply_good.txt"))
    assert points[0]["i_avdd"] == pytest.approx(1.0182e-3)
    assert points[1023]["i_outp"] == pytest.approx(1.0009e-3)
    assert points[1023]["v_iref"] == pytest.approx(0.613)


@pytest.mark.parametrize("name, message", [
    ("supply_garbled.txt", r"code 0: i_outn = 9\.98\.7e-04 is not a number"),
    ("supply_missing.txt", "code 1023: ngspice printed no i_dvdd"),
])
def test_reader_fails_on_a_bad_log(name, message):
    with pytest.raises(BenchError, match=message):
        bench.read_points(case(name))


def test_reader_fails_on_a_truncated_log():
    log = case("supply_good.txt")
    with pytest.raises(BenchError, match="codes 0, not 0 1023"):
        bench.read_points(log[:log.index("supply_code 1023")])


def test_figures_from_the_log():
    result, notes = bench.figures(bench.read_points(case("supply_good.txt")))
    assert result["iavdd_ma_code0"] == pytest.approx(1.0182)
    assert result["iavdd_ma_code1023"] == pytest.approx(1.0204)
    assert result["iavdd_ma"] == pytest.approx(1.0204)
    assert result["idvdd_ma"] == pytest.approx(2.1e-3)
    assert notes == ["larger AVDD current at code 1023, 2.2 uA above the other"]


@pytest.mark.parametrize("values, key", [({0: 1.0182, 1023: 1.0204}, 1023), ({0: 1.0204, 1023: 1.0182}, 0)])
def test_larger_of_two(values, key):
    assert bench.larger(values) == (key, 1.0204)


def test_spec_limit_is_read_from_the_limits_file():
    assert bench.spec_limit() == 1.25


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

# R2 and R4 conduct only while D9 and D0 are low, so code 0 draws the more.
TINY = """XM1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
R1 IOUTP VSS 2k
R2 IOUTN D9 1k
R3 AVDD VSS 8k
R4 DVDD D0 4k
"""


def test_hand_check_on_a_tiny_core(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(core_text(PORTS, TINY))
    assert bench.main([str(netlist), "--corner", "tt", "--out", str(tmp_path / "run")]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))

    # loads and R3 from AVDD, plus the reference: code 0 with R2, code 1023 without
    outp, outn, r3, iref = VDD / 2500, VDD / 1500, VDD / 8000, 15.64e-6
    code0 = (outp + outn + r3 + iref) * 1e3
    code1023 = (outp + r3 + iref) * 1e3
    assert float(printed["iavdd_ma_code0"]) == pytest.approx(code0, rel=0.02)
    assert float(printed["iavdd_ma_code1023"]) == pytest.approx(code1023, rel=0.02)
    assert float(printed["iavdd_ma"]) == pytest.approx(code0, rel=0.02)
    assert float(printed["idvdd_ma"]) == pytest.approx(VDD / 4000 * 1e3, rel=0.02)
    assert float(printed["spec_iavdd_ma"]) == 1.25
    assert float(printed["plan_iavdd_ma"]) == 1.11


def test_ngspice_error_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.6\n")
    netlist = tmp_path / "core.spice"
    netlist.write_text(core_text(PORTS, "XM1 IREF IREF VSS VSS no_such_model w=1 l=1\n"))
    with pytest.raises(BenchError, match="ngspice failed"):
        bench.run(netlist, "tt", tmp_path, header_path=header)


# ------------------------------------------------------------------------------
# Stand-in core
# ------------------------------------------------------------------------------

def test_stand_in_core_holds_every_subcircuit(tmp_path):
    text = stand_in.write(tmp_path / "core.spice").read_text()
    assert bench.read_ports(text) == PORTS
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
    assert {"dac_array", "dac_biasgen", "dac_site", "dac_copy", "dac_matrix"} <= defined
    assert set(stand_in.masters_of(text)) <= defined
