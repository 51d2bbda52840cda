# ---------------------------------------------------------------------------
# test_measure.py    crossings and slews on hand-computed ramps
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from ucpathage import measure
from ucpathage.measure import MeasureError

NS = 1e-9
VDD = 1.8

# uneven samples, none on the 20, 50 or 80 % crossings at 1.2, 1.5 and 1.8 ns
SAMPLES_NS = [0.0, 0.7, 1.0, 1.13, 1.37, 1.61, 1.74, 1.93, 2.0, 2.45, 3.0]


def ramp(rising):
    """0 to 1.8 V (or back) between 1 and 2 ns, sampled at SAMPLES_NS."""
    time = np.array(SAMPLES_NS) * NS
    fraction = np.clip((time - 1 * NS) / NS, 0.0, 1.0)
    return time, VDD * (fraction if rising else 1 - fraction)


# ---------------------------------------------------------------------------
# Crossings, delays and slews
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("level, at_ns", [(0.36, 1.2), (0.9, 1.5), (1.44, 1.8)])
def test_crossing_on_ramp(rising, level, at_ns):
    time, value = ramp(rising)

    # a falling ramp passes each level at the mirrored time
    expected = at_ns if rising else 3.0 - at_ns
    assert measure.crossing(time, value, level, rising) == pytest.approx(expected * NS, rel=1e-12, abs=0)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("output", [True, False])
def test_edge_on_ramp(thresholds, rising, output):
    time, value = ramp(rising)

    delay, slew = measure.edge(time, value, VDD, rising, thresholds, output=output)

    assert delay == pytest.approx(1.5 * NS, rel=1e-12, abs=0)
    assert slew == pytest.approx(0.6 * NS, rel=1e-12, abs=0)


def test_crossing_in_wrong_direction_fails():
    time, value = ramp(rising=True)
    with pytest.raises(MeasureError):
        measure.crossing(time, value, 0.9, rising=False)


@pytest.mark.parametrize("start, stop, found", [
    (1.5 * NS - 1e-15, None,             True),
    (1.5 * NS + 1e-15, None,             False),
    (None,             1.5 * NS + 1e-15, True),
    (None,             1.5 * NS - 1e-15, False),
])
def test_crossing_window(start, stop, found):
    time, value = ramp(rising=True)
    if found:
        assert measure.crossing(time, value, 0.9, True, start, stop) == pytest.approx(1.5 * NS, rel=1e-12, abs=0)
    else:
        with pytest.raises(MeasureError):
            measure.crossing(time, value, 0.9, True, start, stop)


def test_edge_outside_window_fails(thresholds):
    time, value = ramp(rising=True)
    with pytest.raises(MeasureError):
        measure.edge(time, value, VDD, True, thresholds, start=2.1 * NS, stop=3.0 * NS)


# ---------------------------------------------------------------------------
# Charge
# ---------------------------------------------------------------------------

def test_charge_of_constant_current():
    time = np.array([0.0, 0.3, 1.1, 1.7, 2.6, 4.0]) * NS
    current = np.full(time.shape, -2.5e-6)

    assert measure.charge(time, current, 0.5 * NS, 3.2 * NS) == pytest.approx(-2.5e-6 * 2.7 * NS, rel=1e-12, abs=0)


def test_charge_window_limits():
    time = np.linspace(0.0, 4.0, 9) * NS
    current = np.full(time.shape, 1e-6)
    slack = 1e-6 * 4.0 * NS

    assert measure.charge(time, current, 0.0, 4.0 * NS + 0.5 * slack) == pytest.approx(4e-15, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        measure.charge(time, current, 0.0, 4.0 * NS + 2 * slack)
    with pytest.raises(MeasureError):
        measure.charge(time, current, -2 * slack, 4.0 * NS)
    with pytest.raises(MeasureError):
        measure.charge(time, current, 3.0 * NS, 2.0 * NS)


# ---------------------------------------------------------------------------
# Garbled arrays
# ---------------------------------------------------------------------------

def test_crossing_with_unequal_arrays_fails():
    time, value = ramp(rising=True)
    with pytest.raises(MeasureError):
        measure.crossing(time, value[:-1], 0.9, True)


def test_charge_with_unequal_arrays_fails():
    time = np.linspace(0.0, 4.0, 9) * NS
    with pytest.raises(MeasureError):
        measure.charge(time, np.ones(8), 1.0 * NS, 2.0 * NS)


def test_crossing_of_single_point_fails():
    with pytest.raises(MeasureError):
        measure.crossing([1 * NS], [0.0], 0.9, True)
