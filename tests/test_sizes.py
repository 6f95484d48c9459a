# ------------------------------------------------------------------------------
# test_sizes.py  the sizes file: faults name their key and stop the build
# ------------------------------------------------------------------------------

import os

import pytest

from dacgen import sizes
from dacgen.build import build
from dacgen.layout.canvas import LayoutError
from dacgen.layout.devices import check_size


def test_good_file_loads(good_sizes, write_sizes):
    table = sizes.load(write_sizes(good_sizes))
    assert table["unit"] == sizes.Size(4.3, 20.0, 1)
    assert table["cascode"].w * table["cascode"].fingers == 8.0


def stacked(good_sizes, devices):
    good_sizes["unit"]["l_um"] = sum(device["l_um"] for device in devices)
    good_sizes["unit"]["stack"] = devices
    return good_sizes


def test_stacked_unit_loads(good_sizes, write_sizes):
    data = stacked(good_sizes, [{"w_um": 4.3, "l_um": 10.5}, {"w_um": 4.3, "l_um": 10.5}])
    unit = sizes.load(write_sizes(data))["unit"]
    assert unit == sizes.Size(4.3, 10.5, 1, 2)
    assert unit.total_l == 21.0


@pytest.mark.parametrize("devices, message", [
    ([{"w_um": 4.3, "l_um": 21.0}], "two or more devices"),
    ("two", "two or more devices"),
    ([{"w_um": 4.3, "l_um": 10.5}, {"w_um": 4.3}], r"stack'\[1\] needs exactly w_um and l_um"),
    ([{"w_um": 4.3, "l_um": 10.5}, {"w_um": 4.3, "l_um": "10.5"}], r"\[1\].l_um must be a positive"),
    ([{"w_um": 4.3, "l_um": 10.5}, {"w_um": 4.4, "l_um": 10.5}], r"\[1\].w_um is 4.4 um"),
    ([{"w_um": 4.3, "l_um": 10.0}, {"w_um": 4.3, "l_um": 11.0}], "lengths 10, 11 um differ"),
])
def test_garbled_stack_names_key(good_sizes, write_sizes, devices, message):
    data = stacked(good_sizes, [{"w_um": 4.3, "l_um": 10.5}, {"w_um": 4.3, "l_um": 10.5}])
    data["unit"]["stack"] = devices
    with pytest.raises(sizes.SizeError, match=message):
        sizes.load(write_sizes(data))


def test_stack_that_does_not_add_up_is_refused(good_sizes, write_sizes):
    data = stacked(good_sizes, [{"w_um": 4.3, "l_um": 10.5}, {"w_um": 4.3, "l_um": 10.5}])
    data["unit"]["l_um"] = 21.01
    with pytest.raises(sizes.SizeError, match="add up to 21 um, not the l_um of 21.01 um"):
        sizes.load(write_sizes(data))


def test_missing_entry_names_key_and_writes_nothing(good_sizes, write_sizes, tmp_path):
    del good_sizes["cascode"]
    out = tmp_path / "out"
    with pytest.raises(sizes.SizeError, match="'cascode' is missing"):
        build(write_sizes(good_sizes), str(out))
    assert not out.exists()


@pytest.mark.parametrize("role, key, value", [
    ("switch", "w_um", "two"),
    ("switch", "l_um", None),
    ("unit", "w_um", 0),
    ("unit", "l_um", -20.0),
    ("latch_n", "w_um", True),
    ("unary_switch", "l_um", 0),
])
def test_garbled_size_names_key(good_sizes, write_sizes, role, key, value):
    good_sizes[role][key] = value
    with pytest.raises(sizes.SizeError, match=f"'{role}.{key}'"):
        sizes.load(write_sizes(good_sizes))


@pytest.mark.parametrize("fingers", [0, 1.5, "2"])
def test_garbled_fingers_names_key(good_sizes, write_sizes, fingers):
    good_sizes["cascode"]["fingers"] = fingers
    with pytest.raises(sizes.SizeError, match="'cascode.fingers'"):
        sizes.load(write_sizes(good_sizes))


def test_entry_with_extra_field_is_refused(good_sizes, write_sizes):
    good_sizes["switch"]["m"] = 2
    with pytest.raises(sizes.SizeError, match="'switch' needs exactly"):
        sizes.load(write_sizes(good_sizes))


def test_unknown_role_is_refused(good_sizes, write_sizes):
    good_sizes["swtich"] = dict(good_sizes["switch"])
    with pytest.raises(sizes.SizeError, match="'swtich'"):
        sizes.load(write_sizes(good_sizes))


def test_wrong_kit_is_refused(good_sizes, write_sizes, tmp_path):
    good_sizes["kit"] = "nokit"
    out = tmp_path / "out"
    with pytest.raises(sizes.SizeError, match="'kit' names 'nokit'"):
        build(write_sizes(good_sizes), str(out))
    assert not out.exists()


def test_missing_kit_is_refused(good_sizes, write_sizes):
    del good_sizes["kit"]
    with pytest.raises(sizes.SizeError, match="'kit' is missing"):
        sizes.load(write_sizes(good_sizes))


def test_entry_without_a_rule_is_refused(good_sizes, write_sizes):
    good_sizes["switch"]["rule"] = " "
    with pytest.raises(sizes.SizeError, match="'switch.rule'"):
        sizes.load(write_sizes(good_sizes))


def test_unreadable_and_garbled_files_fail(tmp_path):
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.load(str(tmp_path / "absent.json"))
    path = tmp_path / "bad.json"
    path.write_text('{"unit": {"w_um": 4.3, "l_um": [')
    with pytest.raises(sizes.SizeError, match="not JSON"):
        sizes.load(str(path))
    path.write_text('["a list"]')
    with pytest.raises(sizes.SizeError, match="mapping"):
        sizes.load(str(path))


def test_length_just_past_the_lvt_bin_stops_the_layout(good_sizes, write_sizes, tmp_path):
    check_size("nfet_01v8_lvt", 4.3, 20.2)
    with pytest.raises(LayoutError, match="length 20.25"):
        check_size("nfet_01v8_lvt", 4.3, 20.25)
    with pytest.raises(LayoutError, match="finger width 0.415"):
        check_size("nfet_01v8_lvt", 0.415, 1.0)
    good_sizes["unit"]["l_um"] = 20.25
    out = tmp_path / "out"
    with pytest.raises(LayoutError):
        build(write_sizes(good_sizes), str(out))
    assert not out.exists()
    assert not os.path.exists(out / "dac_site.spice")
