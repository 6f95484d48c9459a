# ------------------------------------------------------------------------------
# test_row_pitch.py  sweep, report reading and windows of the row-pitch study
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from dacgen import sizes
from dacgen.layout import site

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("row_pitch", ROOT / "studies" / "row_pitch.py")
row_pitch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(row_pitch)

CATEGORY = """  <category>
   <name>{name}</name>
   <description>{name} : test case</description>
   <categories>
   </categories>
  </category>
"""
ITEM = """  <item>
   <tags/>
   <category>'{name}'</category>
   <cell>row_pitch</cell>
   <values>
    <value>edge-pair: (0,0;1,0)|(1,0.1;0,0.1)</value>
   </values>
  </item>
"""


def report(tmp_path, broken=(), declared=("poly.1a", "m5.1", "m1_OFFGRID", "li.3", "difftap.3"),
           top="row_pitch", items=True):
    text = ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            f" <top-cell>{top}</top-cell>\n <categories>\n"
            + "".join(CATEGORY.format(name=name) for name in declared)
            + " </categories>\n")
    if items:
        text += " <items>\n" + "".join(ITEM.format(name=name) for name in broken) + " </items>\n"
    text += "</report-database>\n"
    path = tmp_path / "case.lyrdb"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def test_sweep_is_counted_end_to_end():
    rises = row_pitch.sweep(0.60, 1.00, 0.01)
    assert len(rises) == 41
    assert rises[0] == 0.60 and rises[-1] == 1.00 and rises[20] == 0.80


@pytest.mark.parametrize("start, stop, step", [(0.6, 1.0, 0.0), (0.6, 1.0, -0.01), (1.0, 0.6, 0.01)])
def test_empty_sweep_is_refused(start, stop, step):
    with pytest.raises(row_pitch.StudyError, match="no sweep"):
        row_pitch.sweep(start, stop, step)


def test_rise_off_the_grid_is_refused():
    with pytest.raises(row_pitch.StudyError, match="off the"):
        row_pitch.sweep(0.602, 0.622, 0.01)


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def test_report_gives_the_broken_rules(tmp_path):
    assert row_pitch.read_report(report(tmp_path, ["li.3", "li.3", "difftap.3"])) == {"li.3", "difftap.3"}


def test_clean_report_gives_no_rule(tmp_path):
    assert row_pitch.read_report(report(tmp_path)) == set()


def test_missing_report_fails(tmp_path):
    with pytest.raises(row_pitch.StudyError, match="no report"):
        row_pitch.read_report(tmp_path / "absent.lyrdb")


def test_garbled_report_fails(tmp_path):
    path = report(tmp_path, ["li.3"])
    path.write_text(path.read_text()[:-40])
    with pytest.raises(row_pitch.StudyError, match="unreadable"):
        row_pitch.read_report(path)


def test_report_on_another_cell_fails(tmp_path):
    with pytest.raises(row_pitch.StudyError, match="not a report on"):
        row_pitch.read_report(report(tmp_path, top="dac_site"))


def test_report_without_items_fails(tmp_path):
    with pytest.raises(row_pitch.StudyError, match="no items"):
        row_pitch.read_report(report(tmp_path, items=False))


def test_report_of_a_deck_without_its_back_end_rules_fails(tmp_path):
    with pytest.raises(row_pitch.StudyError, match="did not run m5.1"):
        row_pitch.read_report(report(tmp_path, declared=("poly.1a", "m1_OFFGRID", "li.3")))


def test_item_of_an_undeclared_rule_fails(tmp_path):
    with pytest.raises(row_pitch.StudyError, match="undeclared"):
        row_pitch.read_report(report(tmp_path, ["lvtn.2"]))


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.setattr(row_pitch.shutil, "which", lambda name: "/bin/true")
    with pytest.raises(row_pitch.StudyError, match="PDK_ROOT"):
        row_pitch.find_tools(None)


def test_missing_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(row_pitch.shutil, "which", lambda name: "/bin/true")
    with pytest.raises(row_pitch.StudyError, match="no DRC deck"):
        row_pitch.find_tools(str(tmp_path))


def test_missing_klayout_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(row_pitch.shutil, "which", lambda name: None)
    with pytest.raises(row_pitch.StudyError, match="klayout is not on PATH"):
        row_pitch.find_tools(str(tmp_path))


def fake_tool(tmp_path, text):
    tool = tmp_path / "klayout"
    tool.write_text(f"#!/bin/sh\nprintf '%b\\n' '{text}'\n")
    tool.chmod(0o755)
    return str(tool)


def test_deck_that_stops_early_fails(tmp_path):
    gds = tmp_path / "case.gds"
    with pytest.raises(row_pitch.StudyError, match="stopped early"):
        row_pitch.run_deck(fake_tool(tmp_path, "START: poly"), tmp_path / "deck.drc", gds)


def test_deck_that_leaves_no_report_fails(tmp_path):
    gds = tmp_path / "case.gds"
    with pytest.raises(row_pitch.StudyError, match="no report"):
        row_pitch.run_deck(fake_tool(tmp_path, "\nrelease 2024.2.11_01.09"), tmp_path / "deck.drc", gds)


def test_study_without_pdk_root_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert row_pitch.main(["--sizes", "absent.json"]) == 1
    assert "row_pitch:" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def results(clean, broken="li.3"):
    rises = row_pitch.sweep(0.80, 0.88, 0.01)
    return {rise: set() if rise in clean else {broken} for rise in rises}


def test_window_is_the_run_of_clean_rises():
    assert row_pitch.windows(results({0.83, 0.84, 0.85})) == [(0.83, 0.85)]


def test_split_clean_rises_give_two_windows():
    assert row_pitch.windows(results({0.81, 0.82, 0.85})) == [(0.81, 0.82), (0.85, 0.85)]


def test_no_clean_rise_is_no_window():
    lines, clean = row_pitch.summary("site on site", results(set()))
    assert not clean and "no clean rise" in lines[0]


def test_window_at_the_end_of_the_sweep_says_so():
    lines, clean = row_pitch.summary("site on site", results({0.86, 0.87, 0.88}))
    assert clean
    assert "from 0.86 to 0.88 um" in lines[0] and "not checked beyond" in lines[0]


def test_window_inside_the_sweep_names_the_rules_either_side():
    found = results({0.84, 0.85})
    for rise in (0.86, 0.87, 0.88):
        found[rise] = {"difftap.3"}
    lines, clean = row_pitch.summary("site on dummy", found)
    assert clean and lines == ["site on dummy: clean from 0.84 to 0.85 um",
                               "site on dummy: below the window li.3; above it difftap.3"]


def test_site_on_dummy_needs_both_sides_clean():
    below, above = results({0.83, 0.84, 0.85}), results({0.84, 0.85, 0.86})
    assert row_pitch.windows(row_pitch.merged(below, above)) == [(0.84, 0.85)]


# ------------------------------------------------------------------------------
# Test layouts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arrangement", row_pitch.ARRANGEMENTS)
def test_rows_stand_the_rise_above_the_diffusion_below(good_sizes, tmp_path, arrangement):
    table = sizes.parse(good_sizes)
    gds = tmp_path / "rows.gds"
    row_pitch.write_layout(table, arrangement, 0.84, gds)
    layout = kdb.Layout()
    layout.read(str(gds))
    origins = sorted({round(inst.dcplx_trans.disp.y, 3) for inst in layout.cell(row_pitch.TOP).each_inst()})
    assert len(origins) == 2
    _, height = site.geometry(table["unit"])
    _, unit_height = site.geometry(table["unit"], 1)
    lower = unit_height if arrangement == "dummy row below" else height
    assert origins[1] == round(lower + 0.84, 3)


def test_unknown_arrangement_is_refused(good_sizes, tmp_path):
    with pytest.raises(row_pitch.StudyError, match="unknown arrangement"):
        row_pitch.write_layout(sizes.parse(good_sizes), "side by side", 0.84, tmp_path / "rows.gds")
