# ---------------------------------------------------------------------------
# conftest.py    shared fixtures of the unit tests
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ucpathage.characterise import load_cells
from ucpathage.kit import Kit

CASES = Path(__file__).parent / "cases"
PREFIX = "sky130_fd_sc_hd__"

# supplies of the corner list in configs/corners.toml
SUPPLIES = [0.60, 0.75, 0.90, 1.80]

# 50 % delay and 20 to 80 % slew, in the shape of kit.Header.thresholds()
THRESHOLDS = {
    "input_rise":      0.5,
    "input_fall":      0.5,
    "output_rise":     0.5,
    "output_fall":     0.5,
    "slew_lower_rise": 0.2,
    "slew_upper_rise": 0.8,
    "slew_lower_fall": 0.2,
    "slew_upper_fall": 0.8,
    "derate":          1.0,
}


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def thresholds():
    return dict(THRESHOLDS)


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def specs():
    return load_cells()


class InlinePool:
    """Stands in for a process pool, so that its work runs in this process."""

    def __init__(self, *arguments, **keywords):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *arguments):
        return False

    def map(self, function, items):
        return [function(item) for item in items]
