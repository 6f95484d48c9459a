# ------------------------------------------------------------------------------
# test_irdrop.py  ground IR drop of the MSB matrix
# ------------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from dacgen.layout.canvas import Box, Canvas, new_layout
from dacgen.layout.tech import DBU, LI1, LICON, MCON, MET1, MET2, MET3, TAP, VIA1, VIA2
from dacgen.measure import irdrop
from dacgen.measure.irdrop import IrDropError, Source

ROOT = Path(__file__).parent.parent
SIZES = ROOT / "build" / "dac10" / "sizes.json"
ARRAY = ROOT / "build" / "dac10" / "dac_array.gds"
AMPS = 1e-3


def dbu(um):
    return round(um / DBU)


def strap(x1, x2, width, y=0.0):
    """A horizontal strap from x1 to x2 (um), width um across, centred on y."""
    return kdb.Region(kdb.Box(dbu(x1), dbu(y - width / 2), dbu(x2), dbu(y + width / 2)))


def source(x, amps, layer, name="far", y=0.0):
    return Source(name, "", layer, (dbu(x), dbu(y)), amps)


def ground(layer, x=0.0):
    return [(layer, (dbu(x), 0))]


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

def test_strap_with_its_current_at_the_far_end():
    # 1 mA through 200 um of 1 um met3 at 0.047 ohm/sq: 1 mA * 9.4 ohm = 9.4 mV
    solution = irdrop.solve({MET3: strap(0, 200, 1.0)}, {}, [source(200, AMPS, MET3)], ground(MET3))
    assert solution.volts[0] == pytest.approx(AMPS * 0.047 * 200 / 1.0, rel=0.05)
    assert solution.landing_amps == [pytest.approx(AMPS)]


def test_strap_loaded_evenly_and_fed_from_one_end():
    # 1 mA in 50 equal sinks at the middles of 2 um steps along 100 um of
    # 0.3 um met2 at 0.125 ohm/sq: 1 mA * 0.125 * 100 / (2 * 0.3) = 20.8 mV
    count, pitch = 50, 2.0
    sources = [source((k + 0.5) * pitch, AMPS / count, MET2, f"sink {k}") for k in range(count)]
    solution = irdrop.solve({MET2: strap(0, 100, 0.3)}, {}, sources, ground(MET2))
    name, worst = irdrop.largest([(item.name, value) for item, value in zip(sources, solution.volts)])
    assert worst == pytest.approx(AMPS * 0.125 * 100 / (2 * 0.3), rel=0.05)
    assert name == f"sink {count - 1}"


def test_strap_of_two_widths_drawn_as_one_shape():
    # 50 um at 1 um, then 50 um at 0.5 um of met2: 1 mA * 0.125 * (50 + 100) = 18.75 mV
    shape = strap(0, 50, 1.0) + strap(50, 100, 0.5)
    solution = irdrop.solve({MET2: shape}, {}, [source(100, AMPS, MET2)], ground(MET2))
    assert solution.volts[0] == pytest.approx(AMPS * 0.125 * (50 / 1.0 + 50 / 0.5), rel=0.05)


def test_met2_strap_up_one_via2_to_a_met3_strap():
    # 49.8 um of 0.3 um met2, one via2 cut of 3.41 ohm, 100.2 um of 1 um met3:
    # 1 mA * (0.125 * 49.8 / 0.3 + 3.41 + 0.047 * 100.2 / 1.0) = 29.87 mV
    cut = kdb.Region(kdb.Box(dbu(49.7), dbu(-0.1), dbu(49.9), dbu(0.1)))
    metals = {MET2: strap(0, 50, 0.3), MET3: strap(49.5, 150, 1.0)}
    solution = irdrop.solve(metals, {VIA2: cut}, [source(150, AMPS, MET3)], ground(MET2))
    expected = AMPS * (0.125 * 49.8 / 0.3 + 3.41 + 0.047 * 100.2 / 1.0)
    assert solution.volts[0] == pytest.approx(expected, rel=0.05)


def test_kit_values_are_those_of_the_magic_tech_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / irdrop.TECH_FILE
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    text = path.read_text()
    start = re.search(r"(?m)^\s*variants \(\),\(orig\),\(si\)\s*$", text)
    end = re.compile(r"(?m)^\s*variants ").search(text, start.end()) if start else None
    if not start or not end:
        pytest.fail(f"{path} has no nominal variants section")
    nominal = text[start.end():end.start()]
    found = {(kind, name): float(value) / 1000
             for kind, name, value in re.findall(r"(?m)^\s*(resist|contact)\s+(\S+)\s+(\d+)", nominal)}
    expected = {("resist", "(allm1)/metal1"): irdrop.SHEET_OHMS[MET1],
                ("resist", "(allm2)/metal2"): irdrop.SHEET_OHMS[MET2],
                ("resist", "(allm3)/metal3"): irdrop.SHEET_OHMS[MET3],
                ("contact", "ndic,ndilvtc,nndic"): irdrop.CUT_OHMS[LICON],
                ("contact", "mcon"): irdrop.CUT_OHMS[MCON],
                ("contact", "m2c"): irdrop.CUT_OHMS[VIA1],
                ("contact", "m3c"): irdrop.CUT_OHMS[VIA2],
                ("contact", "via3"): irdrop.CUT_OHMS[irdrop.VIA3]}
    for key, value in expected.items():
        assert found.get(key) == pytest.approx(value), key


# ------------------------------------------------------------------------------
# The built matrix
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    for path in (SIZES, ARRAY):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    return irdrop.measure(SIZES, ARRAY)


def test_built_matrix_against_a_hand_estimate(built):
    # The current of every site goes down the met2 straps over the 67 tap
    # columns (0.3 um, 0.125 ohm/sq) to the met3 strap of the lower dummy row,
    # where the trunks land.  The met3 straps only share it out across.
    # Per um of height, the 67 straps in parallel give
    #   r = 0.125 / (0.3 * 67) = 6.219 mohm/um.
    # Each of the 8 site rows sinks 1.0 mA / 8 = 125 uA at its middle, which
    # stands h = 33.62 + 44.45 * k um above that strap (k = 0 at the bottom,
    # row pitch 44.45 um, bottom row middle at 21.805 um, strap at -11.815 um).
    # The top row lies above every other row, so
    #   V_top = r * 125 uA * sum(h) = 6.219e-3 * 125e-6 * 1513.6 = 1.177 mV,
    # and the bottom row lies below every other row, so
    #   V_bottom = r * 1.0 mA * 33.62 = 0.209 mV.
    # One via2 cut (3.41 ohm) on each strap into the lowest met3 strap adds
    # 1.0 mA / 67 * 3.41 = 0.051 mV to both.
    # Largest drop about 1.177 + 0.051 = 1.228 mV, top to bottom 0.968 mV.
    per_um = 0.125 / (0.3 * 67)
    heights = [33.62 + 44.45 * k for k in range(8)]
    via2 = 1.0e-3 / 67 * 3.41
    top = per_um * 125e-6 * sum(heights) + via2
    bottom = per_um * 1.0e-3 * heights[0] + via2
    assert top == pytest.approx(1.228e-3, abs=0.001e-3)
    assert top - bottom == pytest.approx(0.968e-3, abs=0.001e-3)

    name, worst = built.worst
    high, low, spread = built.spread
    assert 0.75 < worst / top < 1.33
    assert 0.75 < spread / (top - bottom) < 1.33
    assert name.startswith("XS0_") and high.startswith("XS0_") and low.startswith("XS7_")


def test_built_matrix_currents_add_up(built):
    assert built.units == 63 * 16 + 15
    assert len(built.landing_amps) == 8
    assert sum(built.landing_amps) == pytest.approx(built.units * built.unit_amps, rel=1e-6)
    assert built.landing_volts == [pytest.approx(amps * 3.41) for amps in built.landing_amps]


def test_command_prints_the_figures_and_fails_above_the_budget(capsys):
    for path in (SIZES, ARRAY):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    status = irdrop.main(["--sizes", str(SIZES)])
    out, err = capsys.readouterr()
    assert re.search(r"(?m)^largest drop, landing to source +=  ?\d+\.\d{4} mV, (over|within) 0\.1 mV", out)
    assert re.search(r"(?m)^largest difference of MSB site means +=  ?\d+\.\d{4} mV", out)
    over = "above the budget of 0.1 mV" in err
    assert status == (1 if over else 0)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_unit_on_a_piece_cut_off_from_the_landing_fails():
    pieces = strap(0, 50, 1.0) + strap(60, 100, 1.0)
    sources = [source(40, AMPS, MET3, "near"), source(100, AMPS, MET3, "XS0_0 source")]
    with pytest.raises(IrDropError, match="XS0_0 source is not joined to any landing"):
        irdrop.solve({MET3: pieces}, {}, sources, ground(MET3))


def test_unit_off_the_metal_fails():
    with pytest.raises(IrDropError, match=r"far at \(120\.000, 0\.000\) um has no met3"):
        irdrop.solve({MET3: strap(0, 100, 1.0)}, {}, [source(120, AMPS, MET3)], ground(MET3))


def test_singular_solve_fails(monkeypatch):
    def refuse(*_):
        raise np.linalg.LinAlgError("Singular matrix")
    monkeypatch.setattr(irdrop.np.linalg, "solve", refuse)
    with pytest.raises(IrDropError, match="singular"):
        irdrop.solve({MET3: strap(0, 100, 1.0)}, {}, [source(100, AMPS, MET3)], ground(MET3))


def write_sizes(tmp_path, equations):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"kit": "sky130A", "equations": equations}))
    return path


def small_array(tmp_path, label=True, landing=True):
    """dac_array holding a dac_matrix of one VSS stack from met1 to met3, and no site."""
    layout = new_layout()
    matrix = layout.create_cell("dac_matrix")
    canvas = Canvas(layout, matrix)
    canvas.box(TAP, Box(0, 0, 0.41, 2))
    canvas.box(LICON, Box(0.12, 0.12, 0.29, 0.29))
    canvas.box(LI1, Box(0.12, 0.04, 0.29, 0.37))
    canvas.box(MCON, Box(0.12, 0.12, 0.29, 0.29))
    canvas.box(MET1, Box(0, 0, 10, 0.5))
    canvas.box(VIA1, Box(5, 0.15, 5.15, 0.3))
    canvas.box(MET2, Box(4.8, 0, 5.4, 10))
    canvas.box(VIA2, Box(5, 9, 5.2, 9.2))
    canvas.box(MET3, Box(0, 8.5, 10, 9.5))
    if label:
        canvas.port(MET1, "VSS", Box(0, 0, 0.5, 0.5))
    array = layout.create_cell("dac_array")
    array.insert(kdb.DCellInstArray(matrix.cell_index(), kdb.DTrans()))
    if landing:
        Canvas(layout, array).via3(2, 9)
    path = tmp_path / "dac_array.gds"
    layout.write(str(path))
    return path


def test_missing_sizes_fails(tmp_path, capsys):
    assert irdrop.main(["--sizes", str(tmp_path / "sizes.json")]) == 1
    assert "sizes.json is missing; run make first" in capsys.readouterr().err


def test_missing_layout_fails(tmp_path, capsys):
    sizes = write_sizes(tmp_path, {"lsb_ua": 0.977517, "bits": 10})
    assert irdrop.main(["--sizes", str(sizes)]) == 1
    assert "dac_array.gds: no such layout" in capsys.readouterr().err


def test_sizes_without_the_lsb_fail(tmp_path):
    sizes = write_sizes(tmp_path, {"bits": 10})
    with pytest.raises(IrDropError, match="equations.lsb_ua = None"):
        irdrop.read_sizes(sizes)


def test_layout_without_a_vss_label_fails(tmp_path):
    with pytest.raises(IrDropError, match="no label VSS"):
        irdrop.read_matrix(small_array(tmp_path, label=False), 1e-6, 1023)


def test_layout_without_a_landing_fails(tmp_path):
    with pytest.raises(IrDropError, match="no via3 of dac_array lands on the VSS met3"):
        irdrop.read_matrix(small_array(tmp_path, landing=False), 1e-6, 1023)


def test_layout_without_sites_fails(tmp_path):
    with pytest.raises(IrDropError, match="holds 0 dac_site and 0 dac_lowsite"):
        irdrop.read_matrix(small_array(tmp_path), 1e-6, 1023)


# ------------------------------------------------------------------------------
# Picking the largest
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[("XS0_1", 2.0e-3), ("XS7_0", 0.5e-3)],
                                    [("XS7_0", 0.5e-3), ("XS0_1", 2.0e-3)]])
def test_largest_and_widest_in_either_order(values):
    assert irdrop.largest(values) == ("XS0_1", 2.0e-3)
    assert irdrop.widest(values) == ("XS0_1", "XS7_0", pytest.approx(1.5e-3))


@pytest.mark.parametrize("order", [(30, 90), (90, 30)])
def test_farther_source_is_the_largest_drop_in_either_order(order):
    sources = [source(x, AMPS / 2, MET3, f"at {x}") for x in order]
    solution = irdrop.solve({MET3: strap(0, 100, 1.0)}, {}, sources, ground(MET3))
    name, _ = irdrop.largest([(item.name, value) for item, value in zip(sources, solution.volts)])
    assert name == "at 90"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_site_means_in_either_order(order):
    sources = [Source(f"s{k}", site, MET1, (0, 0), 1e-6) for k, site in enumerate(("XS0_0", "XS0_0", "XS1_0"))]
    volts = [1.0e-3, 3.0e-3, 0.5e-3]
    pairs = [(sources[k], volts[k]) for k in (order[0], order[1], 2)]
    means = irdrop.site_means([item for item, _ in pairs], [value for _, value in pairs], ["XS1_0", "XS0_0"])
    assert dict(means) == {"XS0_0": pytest.approx(2.0e-3), "XS1_0": pytest.approx(0.5e-3)}
    assert irdrop.widest(means)[:2] == ("XS0_0", "XS1_0")
