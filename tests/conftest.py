# ------------------------------------------------------------------------------
# conftest.py  shared fixtures for the unit tests
# ------------------------------------------------------------------------------

import os

import json

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")


@pytest.fixture
def good_sizes():
    with open(os.path.join(CASES, "sizes_good.json")) as handle:
        return json.load(handle)


@pytest.fixture
def write_sizes(tmp_path):
    """Write a sizes mapping to a JSON file and return its path."""
    def write(data):
        path = tmp_path / "sizes.json"
        path.write_text(json.dumps(data))
        return str(path)
    return write
