# ------------------------------------------------------------------------------
# conftest.py  shared fixtures for the unit tests
# ------------------------------------------------------------------------------

import json
import os

# OpenBLAS takes its thread count when numpy first loads, and the IR drop
# test solves a dense network, so two threads are set before any import.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "2")

import pytest

from dacgen import sizes

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")


@pytest.fixture
def good_sizes():
    with open(os.path.join(CASES, "sizes_good.json")) as handle:
        return json.load(handle)


STACKED_UNIT = {"w_um": 4.92, "l_um": 21.16, "fingers": 1, "rule": "test case",
                "stack": [{"w_um": 4.92, "l_um": 10.58}, {"w_um": 4.92, "l_um": 10.58}]}


@pytest.fixture
def stacked_sizes(good_sizes):
    """The good sizes with the unit as two 4.92/10.58 um devices in series."""
    good_sizes["unit"] = dict(STACKED_UNIT)
    return good_sizes


@pytest.fixture
def write_sizes(tmp_path):
    """Write a sizes mapping to a JSON file and return its path."""
    def write(data):
        path = tmp_path / "sizes.json"
        path.write_text(json.dumps(data))
        return str(path)
    return write


@pytest.fixture
def table(good_sizes):
    return sizes.parse(good_sizes)


@pytest.fixture
def stacked(stacked_sizes):
    return sizes.parse(stacked_sizes)
