# ------------------------------------------------------------------------------
# test_antenna_check.py  Magic antenna check and its report parser
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from dacgen.checks import antenna
from dacgen.checks.gds import CheckError
from dacgen.layout.canvas import Box, Canvas, new_layout
from dacgen.layout.devices import mosfet
from dacgen.layout.tech import MET1

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Report parser
# ------------------------------------------------------------------------------

def test_clean_report_passes():
    found = list(antenna.verdict(case("antenna_clean.txt"), "dac_array"))
    assert found == ["gate nets: 557 of 6735 MOSFETs, every one checked by antennacheck", "violations: none"]


def test_violation_names_net_and_ratio():
    found = []
    with pytest.raises(CheckError, match="1 antenna violation on 1 net: D5"):
        for line in antenna.verdict(case("antenna_violation.txt"), "dac_array"):
            found.append(line)
    assert found[-1].startswith("violation: net D5 at plane metal2, ratio 2912.93 above limit 400, gate in dac_inv_2_13 at (218.845")


@pytest.mark.parametrize("name, message", [
    ("antenna_garbled.txt", "report line 9: unrecognised output of Magic"),
    ("antenna_unfinished.txt", "no end marker"),
    ("antenna_empty.txt", "report is empty"),
])
def test_faulty_report_fails(name, message):
    with pytest.raises(CheckError, match=message):
        list(antenna.verdict(case(name), "dac_array"))


@pytest.mark.parametrize("old, new, message", [
    ("output    500 gates analyzed.\n", "", "counted gate nets up to 400, but the flat netlist has 557"),
    ("feedback 0", "feedback 3", "3 antenna feedback entries and printed 0 violations"),
    ("output antennacheck finished.\n", "", "lacks Magic's 'antennacheck finished.'"),
    ("gate nets 557", "gate nets 0", "no MOSFET gate"),
    ("devices 6735\n", "", "gives no devices"),
    ("feedback 0\n", "error no cell dac_array in x.gds\n", "Magic stopped: no cell dac_array"),
    ("end of antenna check", "end of antenna check\nfeedback 0", "follows the end marker"),
])
def test_clean_report_with_a_fault_fails(old, new, message):
    text = case("antenna_clean.txt")
    assert old in text
    with pytest.raises(CheckError, match=message):
        list(antenna.verdict(text.replace(old, new), "dac_array"))


def test_report_of_another_cell_fails():
    with pytest.raises(CheckError, match="of cell dac_array, not dac10_core"):
        list(antenna.verdict(case("antenna_clean.txt"), "dac10_core"))


# ------------------------------------------------------------------------------
# Magic on a single gate
# ------------------------------------------------------------------------------

def gate_case(path, line_length):
    """An nfet whose gate strip carries a met1 line of line_length um, 0.14 um wide, and the label G."""
    layout = new_layout()
    top = layout.create_cell("gate")
    canvas = Canvas(layout, top)
    terminals = dict(mosfet(canvas, "nfet_01v8", 1.0, 0.15).terminals)
    strip = terminals["gate"]
    y = (strip.y1 + strip.y2) / 2
    canvas.box(MET1, Box(strip.x2 - 0.1, y - 0.07, strip.x2 + line_length, y + 0.07))
    canvas.port(MET1, "G", strip)
    layout.write(str(path))
    return path


def test_long_line_on_a_gate_fails(tmp_path):
    found = []
    with pytest.raises(CheckError, match="1 antenna violation on 1 net: G"):
        for line in antenna.check(gate_case(tmp_path / "long.gds", 2000.0), "gate"):
            found.append(line)
    assert "gate nets: 1 of 1 MOSFETs" in found[1]
    assert found[2].startswith("violation: net G at plane metal1, ratio 96")


def test_short_line_on_a_gate_passes(tmp_path):
    found = list(antenna.check(gate_case(tmp_path / "short.gds", 5.0), "gate"))
    assert found[1:] == ["gate nets: 1 of 1 MOSFETs, every one checked by antennacheck", "violations: none"]


def test_missing_gds_and_missing_cell_fail(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        list(antenna.check(tmp_path / "absent.gds", "gate"))
    with pytest.raises(CheckError, match="Magic stopped: no cell other"):
        list(antenna.check(gate_case(tmp_path / "short.gds", 5.0), "other"))


def test_magic_missing_too_slow_or_without_the_kit_fails(tmp_path, monkeypatch):
    path = gate_case(tmp_path / "short.gds", 5.0)
    with pytest.raises(CheckError, match="past its time limit of 0.01 s"):
        list(antenna.check(path, "gate", seconds=0.01))
    with monkeypatch.context() as patch:
        patch.delenv("PDK_ROOT", raising=False)
        with pytest.raises(CheckError, match="PDK_ROOT is not set"):
            list(antenna.check(path, "gate"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="magic is not on PATH"):
        list(antenna.check(path, "gate"))
