# ------------------------------------------------------------------------------
# test_sequence.py  gradient model, criterion, search and the sequence file
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from dacgen import sequence, sizes
from dacgen.build import matrix_placement

ROOT = Path(__file__).parent.parent
SIZES = ROOT / "build" / "dac10" / "sizes.json"
BUILT = ROOT / "build" / "dac10" / "sequence.txt"
COMMITTED = ROOT / "dacgen" / "sequence.txt"


@pytest.fixture(scope="module")
def matrix():
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing; run make first")
    block, _ = matrix_placement(sizes.load(SIZES))
    msb, low = sequence.sites(block)
    errors, at_low = sequence.gradient_errors(msb, low)
    return msb, low, errors, at_low


@pytest.fixture(scope="module")
def committed(matrix):
    return sequence.read(COMMITTED, matrix[0])


# ------------------------------------------------------------------------------
# A 2 x 2 case by hand
# ------------------------------------------------------------------------------

SQUARE = [sequence.Site(0, 0, "A", -1.0, 1.0), sequence.Site(0, 1, "B", 1.0, 1.0),
          sequence.Site(1, 0, "C", -1.0, -1.0), sequence.Site(1, 1, "D", 1.0, -1.0)]


def test_linear_gradient_on_a_square_by_hand():
    # linear x at 1 % peak to peak: -0.5 % on the left sites, +0.5 % on the right;
    # one site is 16 LSB, so each step is -0.08 or +0.08 LSB
    errors = sequence.gradient_errors(SQUARE, terms=["linear_x"])
    assert errors[0] == pytest.approx([-0.005, 0.005, -0.005, 0.005])
    # A B C D: running sums 0, -0.08, 0, -0.08, 0, endpoint line 0: worst 0.08 LSB
    assert sequence.inl([0, 1, 2, 3], errors)[0] == pytest.approx(0.08)
    # A C B D: running sums 0, -0.08, -0.16, -0.08, 0: worst 0.16 LSB
    assert sequence.inl([0, 2, 1, 3], errors)[0] == pytest.approx(0.16)
    # deviation of one site from the mean: 0.005 x 16 = 0.08 LSB
    assert sequence.deviation(errors)[0] == pytest.approx(0.08)
    assert sequence.ratios([0, 2, 1, 3], errors)[0] == pytest.approx(2.0)


def test_endpoint_line_takes_out_the_mean():
    # errors of 1, 1, 1 and 1 % are a gain error only: no INL
    errors = np.full((1, 4), 0.01)
    assert sequence.inl([3, 1, 0, 2], errors)[0] == pytest.approx(0.0, abs=1e-12)


def test_order_that_misses_or_repeats_a_site_is_refused():
    errors = sequence.gradient_errors(SQUARE, terms=["linear_x", "linear_y"])
    for order in ([0, 1, 2], [0, 1, 2, 2], [0, 1, 2, 4]):
        with pytest.raises(sequence.SequenceError, match="each of the 4 sites once"):
            sequence.inl(order, errors)


def test_every_term_spans_one_percent():
    grid = [sequence.Site(row, column, f"S{row}{column}", column - 1.0, 1.0 - row)
            for row in range(3) for column in range(3)]
    errors = sequence.gradient_errors(grid)
    assert list(errors.max(axis=1) - errors.min(axis=1)) == pytest.approx([0.01] * 7)


def test_flat_term_on_a_square_is_refused():
    with pytest.raises(sequence.SequenceError, match="radial is flat"):
        sequence.gradient_errors(SQUARE)


def test_flat_term_is_refused():
    with pytest.raises(sequence.SequenceError, match="flat"):
        sequence.gradient_errors([sequence.Site(0, 0, "A", 0.0, 1.0), sequence.Site(1, 0, "B", 0.0, -1.0)])


# ------------------------------------------------------------------------------
# The criterion on the matrix
# ------------------------------------------------------------------------------

def test_sites_come_from_the_placement(matrix):
    msb, low, _, _ = matrix
    assert len(msb) == 63 and (low.row, low.column) == (3, 3)
    assert {site.pin for site in msb} == {f"NS_{site.row}_{site.column}" for site in msb}
    assert min(site.x for site in msb) == pytest.approx(-1) and max(site.x for site in msb) == pytest.approx(1)
    assert min(site.y for site in msb) == pytest.approx(-1) and max(site.y for site in msb) == pytest.approx(1)
    top_left = next(site for site in msb if (site.row, site.column) == (0, 0))
    assert (top_left.x, top_left.y) == (pytest.approx(-1), pytest.approx(1))


def test_bound_lies_above_every_floor(matrix, committed):
    _, _, errors, _ = matrix
    floor = sequence.deviation(errors) / 2
    assert np.all(sequence.BOUND * sequence.deviation(errors) > floor)
    # no order goes below the floor: each step moves the INL by one site's deviation
    random = np.random.default_rng(11)
    for order in [committed, sequence.row_by_row(matrix[0])] + [list(random.permutation(63)) for _ in range(20)]:
        assert np.all(sequence.inl(order, errors) >= floor - 1e-12)


def test_committed_order_meets_the_bound_on_every_term(matrix, committed):
    _, _, errors, _ = matrix
    found = sequence.ratios(committed, errors)
    assert len(found) == 7
    assert np.all(found <= sequence.BOUND), found
    assert sequence.meets(committed, errors)


def test_row_by_row_order_fails(matrix):
    msb, _, errors, _ = matrix
    found = sequence.ratios(sequence.row_by_row(msb), errors)
    assert not sequence.meets(sequence.row_by_row(msb), errors)
    assert found.min() > 2.0 and found.max() > 10.0


def just_past(order, errors, term, random):
    """An order from swaps of the committed one whose ratio on term lies just past the bound."""
    order = list(order)
    for _ in range(20000):
        trial = list(order)
        first, second = random.choice(len(order), 2, replace=False)
        trial[first], trial[second] = trial[second], trial[first]
        ratio = sequence.ratios(trial, errors)
        if ratio[term] > sequence.BOUND and ratio[term] <= sequence.BOUND + 0.05:
            return trial, ratio
        if ratio[term] <= sequence.BOUND + 0.05:
            order = trial
    pytest.fail("no order just past the bound was found")


def test_order_just_past_the_bound_on_one_term_fails(matrix, committed):
    _, _, errors, _ = matrix
    order, ratio = just_past(committed, errors, 0, np.random.default_rng(5))
    assert sequence.BOUND < ratio[0] <= sequence.BOUND + 0.05
    assert not sequence.meets(order, errors)
    assert sequence.meets(order, errors, bound=ratio.max())


def test_search_is_deterministic_for_its_seed(matrix):
    _, _, errors, _ = matrix
    first = sequence.search(errors, seed=3, iterations=300)
    assert first == sequence.search(errors, seed=3, iterations=300)
    assert first != sequence.search(errors, seed=4, iterations=300)


# ------------------------------------------------------------------------------
# Random part
# ------------------------------------------------------------------------------

def test_random_part_scales_with_sigma():
    order = list(range(63))
    small = sequence.random_inl(order, 0.001, draws=200, seed=2)
    large = sequence.random_inl(order, 0.002, draws=200, seed=2)
    assert large == pytest.approx(2 * small)
    assert np.all(sequence.random_inl(order, 0.0, draws=5, seed=2) == 0)


def test_msb_cell_sigma_is_read_and_bad_files_fail(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"sigma_i_pct": {"msb_cell": 0.1391}}))
    assert sequence.msb_cell_sigma(path) == pytest.approx(0.001391)
    for text, message in (("{", "not JSON"), (json.dumps({"sigma_i_pct": {}}), "msb_cell is None"),
                          (json.dumps({"sigma_i_pct": {"msb_cell": "0.14"}}), "not a positive number")):
        path.write_text(text)
        with pytest.raises(sequence.SequenceError, match=message):
            sequence.msb_cell_sigma(path)
    with pytest.raises(sequence.SequenceError, match="cannot read"):
        sequence.msb_cell_sigma(tmp_path / "absent.json")


# ------------------------------------------------------------------------------
# Sequence file
# ------------------------------------------------------------------------------

def test_make_writes_the_committed_file():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make first")
    assert BUILT.read_text() == COMMITTED.read_text(), \
        "dacgen/sequence.txt differs from the one make wrote; commit the new one with its generator"


def test_file_names_every_line_and_its_generator(matrix, committed):
    text = COMMITTED.read_text().splitlines()
    assert "dacgen/sequence.py" in text[1] and sequence.COMMAND in text[1]
    lines = [line for line in text if not line.startswith("#")]
    assert [line.split()[0] for line in lines] == [f"T{k}" for k in range(1, 64)]
    msb = matrix[0]
    assert sequence.lines(msb, committed) == COMMITTED.read_text()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("T2 ", "T3 ", 1), "is not 'T2 row column pin'"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "do not name each of the 63"),
    (lambda text: text.replace("NS_", "NX_", 1), "names no MSB site"),
    (lambda text: text.replace("T1 ", "T1 x", 1), "is not 'T1 row column pin'|has no row"),
])
def test_garbled_file_fails(tmp_path, matrix, change, message):
    path = tmp_path / "sequence.txt"
    path.write_text(change(COMMITTED.read_text()))
    with pytest.raises(sequence.SequenceError, match=message):
        sequence.read(path, matrix[0])


def test_file_naming_the_low_order_site_fails(tmp_path, matrix, committed):
    msb = matrix[0]
    text = sequence.lines(msb, committed)
    first = msb[committed[0]]
    path = tmp_path / "sequence.txt"
    path.write_text(text.replace(f" {first.row:>3} {first.column:>6}  {first.pin}", "   3      3  NS_3_3", 1))
    with pytest.raises(sequence.SequenceError, match="names no MSB site"):
        sequence.read(path, msb)


def test_missing_file_fails(tmp_path, matrix):
    with pytest.raises(sequence.SequenceError, match="cannot read"):
        sequence.read(tmp_path / "absent.txt", matrix[0])
