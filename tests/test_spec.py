# ------------------------------------------------------------------------------
# test_spec.py  the YAML specification: every fault names its key
# ------------------------------------------------------------------------------

import copy
import os

import pytest
import yaml

from dacgen import spec
from dacgen.__main__ import main

HERE = os.path.dirname(__file__)
SPEC = os.path.join(HERE, "..", "specs", "dac10.yaml")


@pytest.fixture
def good():
    with open(SPEC) as handle:
        return yaml.safe_load(handle)


def write(tmp_path, data):
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    return str(path)


def refused(tmp_path, capsys, data, key):
    """Run the extract command on data; it must fail naming key and write nothing."""
    out = tmp_path / "out"
    assert main(["extract", "--spec", write(tmp_path, data), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert f": {key}: " in message, message
    assert not out.exists()
    return message


def test_project_spec_loads():
    table = spec.load(SPEC)
    assert table.kit == "sky130A"
    assert (table.thermometer_bits, table.unary_bits, table.binary_bits) == (6, 2, 2)
    assert table.lsb_a == pytest.approx(1e-3 / 1023)
    assert table.mismatch.unit in table.mismatch.geometries
    assert len(table.mismatch.geometries) >= 5
    assert table.mismatch.pairs >= 200


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(tmp_path / "absent.yaml")


def test_garbled_yaml_fails(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text("kit: [sky130A\n")
    with pytest.raises(spec.SpecError, match="not YAML"):
        spec.load(path)


def edit(data, key, value):
    """Set a dotted key (list indices in brackets) to value, or delete it."""
    data = copy.deepcopy(data)
    parts = key.replace("[", ".").replace("]", "").split(".")
    node = data
    for part in parts[:-1]:
        node = node[int(part)] if part.isdigit() else node[part]
    last = int(parts[-1]) if parts[-1].isdigit() else parts[-1]
    if value is DELETE:
        del node[last]
    else:
        node[last] = value
    return data


DELETE = object()


@pytest.mark.parametrize("key, value, named", [
    ("kit", "nokit", "kit"),
    ("resolution", DELETE, "resolution"),
    ("mismatch.seed", DELETE, "mismatch.seed"),
    ("load.capacitance_pf", DELETE, "load.capacitance_pf"),
    ("resolution", "ten", "resolution"),
    ("resolution", 10.0, "resolution"),
    ("full_scale_ma", "1 mA", "full_scale_ma"),
    ("mismatch.pairs", 300.5, "mismatch.pairs"),
    ("matrix", [8, 8], "matrix"),
    ("resolution", 0, "resolution"),
    ("full_scale_ma", -1.0, "full_scale_ma"),
    ("full_scale_ma", 0, "full_scale_ma"),
    ("inl_yield", 1, "inl_yield"),
    ("inl_yield", 1.2, "inl_yield"),
    ("inl_yield", 0, "inl_yield"),
    ("supply_v.min", 1.81, "supply_v.min"),
    ("temperature_c.min", 126, "temperature_c.min"),
    ("segmentation.unary_bits", 3, "segmentation"),
    ("segmentation.binary_bits", 1, "segmentation"),
    ("matrix.rows", 4, "matrix"),
    ("mismatch.pairs", 199, "mismatch.pairs"),
    ("mismatch.device", "nfet_01v8", "mismatch.device"),
    ("mismatch.geometries[1].l_um", 20.21, "mismatch.geometries[1].l_um"),
    ("mismatch.geometries[1].l_um", 0.14, "mismatch.geometries[1].l_um"),
    ("mismatch.geometries[0].w_um", 0.41, "mismatch.geometries[0].w_um"),
    ("mismatch.geometries[0].w_um", 100.01, "mismatch.geometries[0].w_um"),
    ("mismatch.unit.l_um", 20.21, "mismatch.unit.l_um"),
    ("mismatch.unit.w_um", 4.4, "mismatch.unit"),
    ("mismatch.geometries", [{"w_um": 1.0, "l_um": 1.0}], "mismatch.geometries"),
    ("mismatch.unit.stack", 1, "mismatch.unit"),
    ("mismatch.unit.stack", 0, "mismatch.unit.stack"),
    ("mismatch.unit.stack", 2.0, "mismatch.unit.stack"),
    ("mismatch.unit.stack", "two", "mismatch.unit.stack"),
    ("mismatch.geometries[6].stack", 9, "mismatch.geometries[6].stack"),
    ("mismatch.geometries[6].series", 2, "mismatch.geometries[6].series"),
    ("mismatch.two_point.vgs_v", [1.2, 0.8], "mismatch.two_point.vgs_v"),
    ("mismatch.two_point.vds_v", 0.21, "mismatch.two_point.vds_v"),
    ("mismatch.corner_sweep.window", [0.5], "mismatch.corner_sweep.window"),
    ("mismatch.corner_sweep.step_v", 0, "mismatch.corner_sweep.step_v"),
])
def test_bad_value_names_its_key_and_writes_nothing(tmp_path, capsys, good, key, value, named):
    refused(tmp_path, capsys, edit(good, key, value), named)


def test_project_unit_is_a_stack_among_the_geometries():
    plan = spec.load(SPEC).mismatch
    assert plan.unit.stack == 2
    assert plan.unit.total_l_um == pytest.approx(2 * plan.unit.l_um)
    assert plan.unit.area_um2 == pytest.approx(plan.unit.w_um * plan.unit.total_l_um)
    assert plan.geometries[6] == plan.unit


def test_stack_at_its_limit_is_accepted_and_past_it_refused(tmp_path, capsys, good):
    good["mismatch"]["unit"]["stack"] = 8
    good["mismatch"]["geometries"][6]["stack"] = 8
    assert spec.load(write(tmp_path, good)).mismatch.unit.stack == 8
    good["mismatch"]["unit"]["stack"] = 9
    good["mismatch"]["geometries"][6]["stack"] = 9
    refused(tmp_path, capsys, good, "mismatch.unit.stack")


def test_unknown_key_is_named(tmp_path, capsys, good):
    good["mismatch"]["a_vt_mv_um"] = 7.7
    refused(tmp_path, capsys, good, "mismatch.a_vt_mv_um")


def test_top_level_unknown_key_is_named(tmp_path, capsys, good):
    good["k_prime"] = 226
    refused(tmp_path, capsys, good, "k_prime")


def test_geometry_listed_twice_is_refused(tmp_path, capsys, good):
    good["mismatch"]["geometries"][1] = dict(good["mismatch"]["geometries"][0])
    refused(tmp_path, capsys, good, "mismatch.geometries")


def test_plan_without_a_long_device_is_refused(tmp_path, capsys, good):
    good["mismatch"]["geometries"] = [{"w_um": 1.0, "l_um": 1.0}, {"w_um": 2.0, "l_um": 2.0},
                                      {"w_um": 3.0, "l_um": 3.0}, {"w_um": 4.0, "l_um": 4.0},
                                      {"w_um": 7.0, "l_um": 7.9}]
    good["mismatch"]["unit"] = {"w_um": 7.0, "l_um": 7.9}
    refused(tmp_path, capsys, good, "mismatch.geometries")


@pytest.mark.parametrize("key, value", [
    ("mismatch.geometries[1].l_um", 20.2),
    ("mismatch.geometries[1].l_um", 0.15),
    ("mismatch.geometries[0].w_um", 0.42),
    ("mismatch.pairs", 200),
    ("inl_yield", 0.9999),
    ("supply_v.min", 1.8),
])
def test_value_at_its_limit_is_accepted(good, tmp_path, key, value):
    spec.load(write(tmp_path, edit(good, key, value)))
