# ---------------------------------------------------------------------------
# conftest.py    shared fixtures of the unit tests
# ---------------------------------------------------------------------------

from concurrent.futures import Future
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ucpathage.characterise import load_cells
from ucpathage.kit import Kit

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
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

    def submit(self, function, *arguments):
        future = Future()
        try:
            future.set_result(function(*arguments))
        except Exception as error:
            future.set_exception(error)
        return future


def data_already_final(monkeypatch):
    """Latch runs whose D starts at its final value, so that no deck sets the latch's state."""
    from ucpathage import characterise

    parameters = characterise.sequence_parameters

    def final(sequence, load, vdd):
        values = parameters(sequence, load, vdd)
        values["dstart"] = values["dend"]
        return values

    monkeypatch.setattr(characterise, "sequence_parameters", final)


def sample_table(path, cell, related, pin, group):
    """Index grids and values of one timing table of a written Liberty file."""
    library = parse_liberty(Path(path).read_text())
    unquoted = lambda value: str(value).strip('"')
    cells = [c for c in library.get_groups("cell") if unquoted(c.args[0]) == cell]
    pins = [p for c in cells for p in c.get_groups("pin") if unquoted(p.args[0]) == pin]
    timings = [t for p in pins for t in p.get_groups("timing") if unquoted(t["related_pin"]) == related]
    tables = [table for t in timings for table in t.get_groups(group)]
    if len(tables) != 1:
        raise LookupError(f"{path}: {len(tables)} {group} tables of {cell} {related} to {pin}")
    table = tables[0]
    slews = [float(x) for x in table.get_array("index_1").flatten()]
    loads = [float(x) for x in table.get_array("index_2").flatten()]
    values = table.get_array("values").reshape(len(slews), len(loads)).astype(float).tolist()
    return slews, loads, values


def sample_edge(path, cell, pin, corner):
    """The driver edge that a written Liberty names for an input pin, or None for the header's ramp."""
    from ucpathage import edges

    library = parse_liberty(Path(path).read_text())
    unquoted = lambda value: str(value).strip('"')
    group = next(c for c in library.get_groups("cell") if unquoted(c.args[0]) == cell)
    pin_group = next(p for p in group.get_groups("pin") if unquoted(p.args[0]) == pin)

    # a pin's own names, else its cell's, as a reader of Liberty takes them
    names = [unquoted(pin_group.get(f"driver_waveform_{sense}") or group.get(f"driver_waveform_{sense}"))
             for sense in ("rise", "fall")]
    if names == ["ramp", "ramp"]:
        return None
    times = []
    for name in names:
        waveform = next(g for g in library.get_groups("normalized_driver_waveform")
                        if unquoted(g.get("driver_waveform_name")) == name)
        slews = [float(x) for x in waveform.get_array("index_1").flatten()]
        levels = tuple(float(x) for x in waveform.get_array("index_2").flatten())
        values = waveform.get_array("values").reshape(len(slews), len(levels)).astype(float)
        times.append(tuple(float(v) / (slews[-1] * THRESHOLDS["derate"]) for v in values[-1]))
    return edges.Edge(corner, names[0].rsplit("_", 1)[0], levels, times[0], times[1])
