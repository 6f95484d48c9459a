# ------------------------------------------------------------------------------
# test_spice_merge.py  parallel fingers joined for the bench decks
# ------------------------------------------------------------------------------

import pytest

from dacgen.measure.cell import BenchError
from dacgen.measure.spice import merge_parallel, merged_subcircuit, spice_number

NFET = "sky130_fd_pr__nfet_01v8"


def finger(name, d, s, ad, as_, pd, ps, g="A", w="1", l="0.15"):
    return f"{name} {d} {g} {s} VSS {NFET} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"


def test_two_fingers_either_way_round_become_one_instance_with_the_same_totals():
    lines = [finger("X1", "Y", "VSS", 0.29, 0.15, 2.58, 1.3), finger("X2", "VSS", "Y", 0.15, 0.29, 1.3, 2.58)]
    for given in (lines, lines[::-1]):
        merged = merge_parallel(given)
        assert len(merged) == 1
        words = merged[0].split()
        params = dict(word.split("=") for word in words[6:])
        assert params["m"] == "2" and params["w"] == "1" and params["l"] == "0.15"
        drain_area = float(params["ad"]) * 2 if words[1] == "Y" else float(params["as"]) * 2
        source_area = float(params["as"]) * 2 if words[1] == "Y" else float(params["ad"]) * 2
        assert drain_area == pytest.approx(0.29 + 0.29) and source_area == pytest.approx(0.15 + 0.15)


@pytest.mark.parametrize("other", [
    finger("X2", "Y", "VSS", 0.29, 0.29, 2.58, 2.58, g="B"),
    finger("X2", "Y", "VSS", 0.29, 0.29, 2.58, 2.58, w="2"),
    finger("X2", "Y", "VSS", 0.29, 0.29, 2.58, 2.58, l="0.18"),
    finger("X2", "Z", "VSS", 0.29, 0.29, 2.58, 2.58),
    finger("X2", "Y", "VSS", 0.29, 0.29, 2.58, 2.58).replace(NFET, "sky130_fd_pr__pfet_01v8"),
])
def test_devices_that_differ_in_one_thing_stay_apart(other):
    first = finger("X1", "Y", "VSS", 0.29, 0.29, 2.58, 2.58)
    assert len(merge_parallel([first, other])) == 2


def test_a_line_with_other_parameters_is_kept_as_it_is():
    odd = finger("X2", "Y", "VSS", 0.29, 0.29, 2.58, 2.58) + " nf=2"
    assert odd in merge_parallel([finger("X1", "Y", "VSS", 0.29, 0.29, 2.58, 2.58), odd])


def test_suffixes_are_read_and_garbage_stops():
    assert spice_number("3.32194k") == pytest.approx(3321.94)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("2f") == pytest.approx(2e-15)
    with pytest.raises(BenchError, match="unreadable"):
        merge_parallel([finger("X1", "Y", "VSS", "0.29x", 0.29, 2.58, 2.58)])


def test_only_the_named_subcircuit_is_merged():
    inner = "\n".join(finger(name, "Y", "VSS", 0.29, 0.29, 2.58, 2.58) for name in ("X1", "X2"))
    text = f".subckt other A Y VSS\n{inner}\n.ends other\n.subckt top A Y VSS\n{inner}\nC1 Y VSS 1f\n.ends top\n"
    merged = merged_subcircuit(text, "top")
    other, top = merged.split(".ends other")
    assert other.count(NFET) == 2 and top.count(NFET) == 1 and " m=2" in top and "C1 Y VSS 1f" in top
    with pytest.raises(BenchError, match="no subcircuit"):
        merged_subcircuit(text, "missing")
