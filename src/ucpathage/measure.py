# ---------------------------------------------------------------------------
# measure.py    threshold crossings, delays and slews of waveforms
# ---------------------------------------------------------------------------

import numpy as np

SETTLED_FRACTION = 0.01   # of the supply, from the rail at the end of a hold


class MeasureError(RuntimeError):
    pass


def crossing(time, value, level, rising, start=None, stop=None):
    """First time the waveform crosses level in one direction, interpolated linearly as .meas does."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    below = value < level if rising else value > level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    keep = np.ones(at.shape, dtype=bool)
    if start is not None:
        keep &= at >= start
    if stop is not None:
        keep &= at <= stop
    if not keep.any():
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:g} between {start} and {stop}")
    return float(at[keep][0])


def edge(time, value, vdd, rising, thresholds, start=None, stop=None, output=True):
    """Delay threshold and 20 to 80 % slew of one edge: (t_delay, slew)."""
    kind = "output" if output else "input"
    if rising:
        delay_level = thresholds[f"{kind}_rise"] * vdd
        lower, upper = thresholds["slew_lower_rise"] * vdd, thresholds["slew_upper_rise"] * vdd
        t_lower = crossing(time, value, lower, True, start, stop)
        t_upper = crossing(time, value, upper, True, t_lower, stop)
    else:
        delay_level = thresholds[f"{kind}_fall"] * vdd
        lower, upper = thresholds["slew_lower_fall"] * vdd, thresholds["slew_upper_fall"] * vdd
        t_upper = crossing(time, value, upper, False, start, stop)
        t_lower = crossing(time, value, lower, False, t_upper, stop)
    t_delay = crossing(time, value, delay_level, rising, start, stop)
    slew = abs(t_upper - t_lower) / thresholds["derate"]
    return t_delay, slew


def settled(time, value, target, tolerance, at):
    """Whether the waveform sits within tolerance of target at time at."""
    return abs(float(np.interp(at, time, value)) - target) <= tolerance


def charge(time, current, start, stop):
    """Integral of a current from start to stop, trapezoidal on the time points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("time or current holds a value that is not finite")

    # ngspice ends the run within rounding of the requested stop time
    slack = 1e-6 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"charge window {start}..{stop} outside the waveform")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)
