# ------------------------------------------------------------------------------
# conftest.py  shared fixtures for the unit tests
# ------------------------------------------------------------------------------

import os

import pytest
import yaml

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")


@pytest.fixture
def good_sizes():
    with open(os.path.join(CASES, "sizes_good.yaml")) as handle:
        return yaml.safe_load(handle)


@pytest.fixture
def write_sizes(tmp_path):
    """Write a sizes mapping to a YAML file and return its path."""
    def write(data):
        path = tmp_path / "sizes.yaml"
        path.write_text(yaml.safe_dump(data))
        return str(path)
    return write
