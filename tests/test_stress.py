# ---------------------------------------------------------------------------
# test_stress.py    stress arithmetic, mission files and model cards
# ---------------------------------------------------------------------------

import math
import warnings
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from ucpathage import stress
from ucpathage.stress import (Mission, StressError, calibrate, channel_voltage, cycle_stress, drain_source,
                              integrand, load_mission, mean_free_path, mission_stress, model_parameters,
                              parse_model_parameters, pinch_off_length, shift, static_stress,
                              transition_span, waveform_stress)

DEFAULT_MISSION = Path(__file__).parents[1] / "configs" / "mission.toml"
HARSH_MISSION = CASES / "harsh_mission.toml"

# toxe and xj of nfet_01v8 at W = 0.42 um, which test_model_card_of_nfet reads from ngspice
TOXE = 4.148e-9           # m
XJ = 1.5e-7               # m
LENGTH = math.sqrt(3 * TOXE * XJ)

WIDTH = 0.42e-6           # m

DEFAULT = Mission(years=10.0, toggle_rate=32768.0, input_slew=2.0e-9, stress_load="fo4", samples=100,
                  seed=20261219)
HARSH = Mission(years=10.0, toggle_rate=100e6, input_slew=1.5e-9, stress_load="fo4", samples=100,
                seed=20261219)


def pull_down_edge(points=401):
    """A pull-down NMOS discharging its output, as X1 VGND A Y VNB writes it."""
    times = np.linspace(0.0, 600e-12, points)
    gate = 1.8 * np.clip(times / 200e-12, 0.0, 1.0)
    output = 1.8 / (1 + np.exp((times - 250e-12) / 40e-12))
    current = 120e-6 * np.sin(np.pi * times / times[-1]) ** 2
    vdsat = 0.05 + 0.35 * gate / 1.8
    return times, current, np.zeros_like(times), output, vdsat


# ---------------------------------------------------------------------------
# Integrand
# ---------------------------------------------------------------------------

def test_integrand_by_hand_at_25_C():
    length = math.sqrt(3 * 4.148e-9 * 1.5e-7)
    assert length == pytest.approx(43.204e-9, rel=1e-4, abs=0)

    field = (1.8 - 0.4) / length
    assert field == pytest.approx(3.2404e7, rel=1e-4, abs=0)

    exponent = 3.1 / (12e-9 * field)
    assert exponent == pytest.approx(7.9722, rel=1e-4, abs=0)

    density = 100e-6 / 0.42e-6
    expected = density * math.exp(-exponent)
    assert expected == pytest.approx(0.082124, rel=1e-4, abs=0)

    assert integrand(100e-6, 0.42e-6, 1.8, 0.4, 25.0, length) == pytest.approx(expected, rel=1e-6, abs=0)


def test_integrand_by_hand_at_minus_40_C():
    ratio = math.tanh(0.063 / (2 * 8.617333e-5 * 233.15)) / math.tanh(0.063 / (2 * 8.617333e-5 * 298.15))
    assert ratio == pytest.approx(1.0894, rel=1e-4, abs=0)

    exponent = 3.1 / (12e-9 * ratio * (1.8 - 0.4) / LENGTH)
    expected = 100e-6 / 0.42e-6 * math.exp(-exponent)
    assert expected == pytest.approx(0.15802, rel=1e-4, abs=0)

    assert integrand(100e-6, 0.42e-6, 1.8, 0.4, -40.0, LENGTH) == pytest.approx(expected, rel=1e-6, abs=0)


def test_integrand_takes_current_magnitude():
    forward = integrand(100e-6, WIDTH, 1.8, 0.4, 25.0, LENGTH)
    assert integrand(-100e-6, WIDTH, 1.8, 0.4, 25.0, LENGTH) == forward
    assert forward > 0


def test_integrand_is_per_width():
    narrow = integrand(100e-6, WIDTH, 1.8, 0.4, 25.0, LENGTH)
    wide = integrand(200e-6, 2 * WIDTH, 1.8, 0.4, 25.0, LENGTH)
    assert wide == pytest.approx(narrow, rel=1e-12, abs=0)


def test_integrand_is_exactly_zero_without_field():
    vds = np.array([0.0, 0.2, 0.4, 0.5])
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        values = integrand(100e-6, WIDTH, vds, 0.4, 25.0, LENGTH)
        tiny = integrand(100e-6, WIDTH, 0.4 + 1e-300, 0.4, 25.0, LENGTH)

    assert list(values[:3]) == [0.0, 0.0, 0.0]
    assert values[3] > 0
    assert not np.any(np.isnan(values))
    assert tiny == 0.0


def test_integrand_is_vectorised():
    vds = np.array([1.0, 1.4, 1.8])
    values = integrand(100e-6, WIDTH, vds, 0.4, 25.0, LENGTH)
    singles = [integrand(100e-6, WIDTH, v, 0.4, 25.0, LENGTH) for v in vds]
    assert values.shape == (3,)
    assert list(values) == singles
    assert values[0] < values[1] < values[2]


@pytest.mark.parametrize("keywords", [
    {"width": 0.0},
    {"width": -WIDTH},
    {"length": 0.0},
    {"length": float("nan")},
    {"current": float("nan")},
    {"vds": float("inf")},
    {"vdsat": float("nan")},
    {"temperature": -273.15},
    {"temperature": float("nan")},
], ids=["zero_width", "negative_width", "zero_length", "nan_length", "nan_current", "infinite_vds",
        "nan_vdsat", "absolute_zero", "nan_temperature"])
def test_garbled_integrand_input_fails(keywords):
    arguments = {"current": 100e-6, "width": WIDTH, "vds": 1.8, "vdsat": 0.4, "temperature": 25.0,
                 "length": LENGTH} | keywords
    with pytest.raises(StressError):
        integrand(**arguments)


def test_static_stress_is_the_integrand():
    value = static_stress(100e-6, WIDTH, 1.8, 0.4, 25.0, LENGTH)
    assert isinstance(value, float)
    assert value == integrand(100e-6, WIDTH, 1.8, 0.4, 25.0, LENGTH)


# ---------------------------------------------------------------------------
# Mean free path and pinch-off length
# ---------------------------------------------------------------------------

def test_mean_free_path_at_25_C_is_12_nm():
    assert mean_free_path(25.0) == pytest.approx(12e-9, rel=1e-12, abs=0)


def test_mean_free_path_grows_at_cold():
    assert mean_free_path(-40.0) > mean_free_path(25.0) > mean_free_path(125.0)
    assert mean_free_path(-40.0) == pytest.approx(13.073e-9, rel=1e-4, abs=0)


def test_stress_grows_at_cold():
    times, current, grounded, output, vdsat = pull_down_edge()
    stresses = {temperature: waveform_stress(times, current, WIDTH, grounded, output, vdsat, temperature, LENGTH)
                for temperature in (-40.0, 25.0, 125.0)}
    assert stresses[-40.0] > stresses[25.0] > stresses[125.0] > 0


def test_mean_free_path_below_absolute_zero_fails():
    with pytest.raises(StressError):
        mean_free_path(-274.0)


def test_pinch_off_length_by_hand():
    assert pinch_off_length(4.148e-9, 1.5e-7) == pytest.approx(43.204e-9, rel=1e-4, abs=0)


@pytest.mark.parametrize("tox, xj", [(0.0, XJ), (TOXE, -XJ), (float("nan"), XJ)],
                         ids=["zero_tox", "negative_xj", "nan_tox"])
def test_garbled_pinch_off_input_fails(tox, xj):
    with pytest.raises(StressError):
        pinch_off_length(tox, xj)


# ---------------------------------------------------------------------------
# Drain choice
# ---------------------------------------------------------------------------

def test_drain_is_the_higher_terminal_in_both_orders():
    first = np.array([0.0, 0.5, 1.8, 1.0])
    second = np.array([1.8, 0.4, 0.0, 1.0])

    drain, source = drain_source(first, second)
    assert list(drain) == [1.8, 0.5, 1.8, 1.0]
    assert list(source) == [0.0, 0.4, 0.0, 1.0]

    drain, source = drain_source(second, first)
    assert list(drain) == [1.8, 0.5, 1.8, 1.0]
    assert list(source) == [0.0, 0.4, 0.0, 1.0]

    assert list(channel_voltage(first, second)) == list(channel_voltage(second, first)) == list(drain - source)


def test_grounded_terminal_first_gives_the_same_stress():
    times, current, grounded, output, vdsat = pull_down_edge()

    # ngspice's id changes sign with the terminal order
    kit_order = waveform_stress(times, -current, WIDTH, grounded, output, vdsat, 25.0, LENGTH)
    drain_first = waveform_stress(times, current, WIDTH, output, grounded, vdsat, 25.0, LENGTH)

    assert kit_order > 0
    assert kit_order == pytest.approx(drain_first, rel=1e-12, abs=0)


def test_drain_choice_matters():
    times, current, grounded, output, vdsat = pull_down_edge()
    right = waveform_stress(times, current, WIDTH, grounded, output, vdsat, 25.0, LENGTH)

    drain, source = drain_source(grounded, output)
    swapped = integrand(current, WIDTH, source - drain, vdsat, 25.0, LENGTH)
    simulator_vds = integrand(current, WIDTH, grounded - output, vdsat, 25.0, LENGTH)

    assert right > 0
    assert np.all(swapped == 0.0)
    assert np.all(simulator_vds == 0.0)


# ---------------------------------------------------------------------------
# Waveform stress
# ---------------------------------------------------------------------------

def test_waveform_stress_is_trapezoidal():
    times = np.array([0.0, 1e-9, 3e-9])
    vds = np.array([1.8, 1.4, 1.0])
    values = integrand(100e-6, WIDTH, vds, 0.4, 25.0, LENGTH)
    expected = 1e-9 * (values[0] + values[1]) / 2 + 2e-9 * (values[1] + values[2]) / 2

    result = waveform_stress(times, np.full(3, 100e-6), WIDTH, np.zeros(3), vds, 0.4, 25.0, LENGTH)
    assert result == pytest.approx(expected, rel=1e-12, abs=0)


def test_static_waveform_matches_static_stress():
    times = np.linspace(0.0, 1e-6, 11)
    flat = np.ones(11)
    result = waveform_stress(times, 100e-6 * flat, WIDTH, 0 * flat, 1.8 * flat, 0.4, 25.0, LENGTH)
    assert result == pytest.approx(static_stress(100e-6, WIDTH, 1.8, 0.4, 25.0, LENGTH) * 1e-6, rel=1e-12, abs=0)


def garble(case):
    times, current, grounded, output, vdsat = pull_down_edge(points=5)
    if case == "short_current":
        current = current[:-1]
    elif case == "short_vdsat":
        vdsat = vdsat[:-1]
    elif case == "short_times":
        times = times[:-1]
    elif case == "nan_voltage":
        output = output.copy()
        output[2] = np.nan
    elif case == "infinite_current":
        current = current.copy()
        current[1] = np.inf
    elif case == "repeated_time":
        times = times.copy()
        times[2] = times[1]
    elif case == "time_backwards":
        times = times[::-1].copy()
    elif case == "single_point":
        times, current, grounded, output, vdsat = times[:1], current[:1], grounded[:1], output[:1], vdsat[:1]
    return times, current, WIDTH, grounded, output, vdsat, 25.0, LENGTH


@pytest.mark.parametrize("case", ["short_current", "short_vdsat", "short_times", "nan_voltage",
                                  "infinite_current", "repeated_time", "time_backwards", "single_point"])
def test_garbled_waveform_fails(case):
    with pytest.raises(StressError):
        waveform_stress(*garble(case))


def test_two_points_are_enough():
    times, current, grounded, output, vdsat = pull_down_edge(points=2)
    assert waveform_stress(times, current, WIDTH, grounded, output, vdsat, 25.0, LENGTH) >= 0


# ---------------------------------------------------------------------------
# Mission stress and dwell times
# ---------------------------------------------------------------------------

def test_mission_stress_by_hand():
    periods = 10 * 3.156e7 * 32768 / 2
    assert periods == pytest.approx(5.1708e12, rel=1e-4, abs=0)

    per_period = 2e-12 + 3e-12 + 1e-6 * 25e-6 + 4e-6 * 20e-6
    assert per_period == pytest.approx(1.10e-10, rel=1e-12, abs=0)

    result = mission_stress(2e-12, 3e-12, 1e-6, 4e-6, 25e-6, 20e-6, DEFAULT)
    assert result == pytest.approx(periods * per_period, rel=1e-12, abs=0)
    assert result == pytest.approx(568.79, rel=1e-4, abs=0)


@pytest.mark.parametrize("position", range(6),
                         ids=["rise", "fall", "static_low", "static_high", "t_low", "t_high"])
@pytest.mark.parametrize("value", [-1e-30, float("nan"), float("inf")], ids=["negative", "nan", "infinite"])
def test_garbled_mission_stress_input_fails(position, value):
    arguments = [2e-12, 3e-12, 1e-6, 4e-6, 25e-6, 20e-6]
    arguments[position] = value
    with pytest.raises(StressError):
        mission_stress(*arguments, DEFAULT)


def test_cycle_stress_by_hand():
    # two transitions 10 and 20 us apart, 3.156e8 s of mission, one cycle every 30 us
    parts = [(2e-12, 1e-6, 4e-6, 10e-6), (3e-12, 5e-7, 0.0, 20e-6)]
    per_cycle = 2e-12 + 1e-6 * 4e-6 + 3e-12
    assert per_cycle == pytest.approx(9e-12, rel=1e-12, abs=0)
    assert cycle_stress(parts, DEFAULT) == pytest.approx(3.156e8 / 30e-6 * per_cycle, rel=1e-12, abs=0)
    assert cycle_stress(parts, DEFAULT) == pytest.approx(94.68, rel=1e-4, abs=0)


def test_cycle_of_a_combinational_period_is_the_mission_stress():
    half = 1 / 32768
    parts = [(2e-12, 4e-6, half - 5e-6, half), (3e-12, 1e-6, half - 10e-6, half)]
    assert cycle_stress(parts, DEFAULT) == pytest.approx(
        mission_stress(2e-12, 3e-12, 1e-6, 4e-6, half - 10e-6, half - 5e-6, DEFAULT), rel=1e-12, abs=0)


@pytest.mark.parametrize("position", range(4), ids=["transition", "static", "dwell", "gap"])
@pytest.mark.parametrize("value", [-1e-30, float("nan"), float("inf")], ids=["negative", "nan", "infinite"])
def test_garbled_cycle_stress_input_fails(position, value):
    part = [2e-12, 1e-6, 4e-6, 10e-6]
    part[position] = value
    with pytest.raises(StressError):
        cycle_stress([tuple(part), (3e-12, 5e-7, 0.0, 20e-6)], DEFAULT)


@pytest.mark.parametrize("parts", [[], [(2e-12, 1e-6, 0.0, 0.0)], [(2e-12, 1e-6, 4e-6)]],
                         ids=["empty", "zero_gap", "three_values"])
def test_cycle_without_time_fails(parts):
    with pytest.raises(StressError):
        cycle_stress(parts, DEFAULT)


def test_mission_stress_of_nothing_is_zero():
    assert mission_stress(0.0, 0.0, 0.0, 0.0, 1e-5, 1e-5, DEFAULT) == 0.0


def test_dwell_time_by_hand():
    span, dwell = transition_span(HARSH, 4e-9)
    assert span == 4e-9
    assert dwell == pytest.approx(6e-9, rel=1e-9, abs=0)
    assert 2 * (span + dwell) == pytest.approx(2 / HARSH.toggle_rate, rel=1e-12, abs=0)


def test_window_of_half_a_period_leaves_no_dwell():
    assert transition_span(DEFAULT, 1 / 32768) == (1 / 32768, 0.0)


def test_window_longer_than_half_a_period_stops_at_the_next_edge():
    # 30.5176 us from one edge to the next at 32768 Hz
    span, dwell = transition_span(DEFAULT, 45e-6)
    assert span == 1 / 32768
    assert dwell == 0.0


@pytest.mark.parametrize("share", [1 + 1e-9, 1 - 1e-9], ids=["just_longer", "just_shorter"])
def test_window_either_side_of_half_a_period(share):
    window = share / 32768
    span, dwell = transition_span(DEFAULT, window)
    if share > 1:
        assert (span, dwell) == (1 / 32768, 0.0)
    else:
        assert span == window
        assert dwell == pytest.approx(1e-9 / 32768, rel=1e-6, abs=0)


@pytest.mark.parametrize("window", [0.0, -1e-9, float("nan"), float("inf")], ids=["zero", "negative", "nan", "infinite"])
def test_garbled_window_fails(window):
    with pytest.raises(StressError):
        transition_span(DEFAULT, window)


# ---------------------------------------------------------------------------
# Calibration and shift
# ---------------------------------------------------------------------------

def test_reference_is_stressed_at_half_its_drain_voltage():
    assert stress.REFERENCE_VGS == stress.REFERENCE_VDS / 2


@pytest.mark.parametrize("rate", [
    static_stress(200e-6, stress.REFERENCE_WIDTH, stress.REFERENCE_VDS, 0.45, stress.REFERENCE_TEMPERATURE,
                  LENGTH),
    1e-20,
    1.0,
    1e6,
], ids=["reference_bias", "small", "unit", "large"])
def test_calibration_gives_100_mV_in_ten_years(rate):
    constant = calibrate(rate)
    ten_years = rate * 10 * 3.156e7
    assert shift(constant, ten_years) == pytest.approx(0.1, rel=1e-3, abs=0)
    assert shift(constant, ten_years * 0.9) < 0.1 < shift(constant, ten_years * 1.1)


@pytest.mark.parametrize("rate", [0.0, -1e-3, float("nan"), float("inf")],
                         ids=["zero", "negative", "nan", "infinite"])
def test_garbled_reference_rate_fails(rate):
    with pytest.raises(StressError):
        calibrate(rate)


def test_doubled_stress_multiplies_shift_by_2_to_the_0_3():
    constant = calibrate(1e-2)
    single = shift(constant, 3e5)
    assert shift(constant, 6e5) / single == pytest.approx(2 ** 0.3, rel=1e-12, abs=0)
    assert shift(constant, 6e5) > single


def test_unstressed_device_has_exactly_zero_shift():
    times, current, grounded, output, _ = pull_down_edge()
    above_channel = np.full_like(times, 2.0)
    edge = waveform_stress(times, current, WIDTH, grounded, output, above_channel, 25.0, LENGTH)
    idle = static_stress(100e-6, WIDTH, 0.3, 0.4, 25.0, LENGTH)
    total = mission_stress(edge, edge, idle, idle, 1e-5, 1e-5, DEFAULT)

    assert edge == 0.0
    assert total == 0.0
    assert shift(calibrate(1e-2), total) == 0.0


def test_shift_just_above_zero_stress_is_positive():
    assert shift(calibrate(1e-2), 1e-300) > 0.0


@pytest.mark.parametrize("constant, value", [(1.0, -1e-300), (1.0, float("nan")), (0.0, 1.0), (-1.0, 1.0)],
                         ids=["negative_stress", "nan_stress", "zero_constant", "negative_constant"])
def test_garbled_shift_input_fails(constant, value):
    with pytest.raises(StressError):
        shift(constant, value)


# ---------------------------------------------------------------------------
# Mission files
# ---------------------------------------------------------------------------

GOOD_ENTRIES = {
    "years":       "10",
    "toggle_rate": "32768",
    "input_slew":  "2.0",
    "stress_load": '"fo4"',
    "samples":     "100",
    "seed":        "20261219",
}


def write_mission(folder, entries):
    path = folder / "mission.toml"
    path.write_text("".join(f"{key} = {value}\n" for key, value in entries.items()))
    return path


def test_default_mission_has_the_architecture_values():
    assert load_mission(DEFAULT_MISSION) == DEFAULT


def test_harsh_mission_loads():
    assert load_mission(HARSH_MISSION) == HARSH


def test_written_mission_loads(tmp_path):
    assert load_mission(write_mission(tmp_path, GOOD_ENTRIES)) == DEFAULT


@pytest.mark.parametrize("samples", [50, 200])
def test_samples_at_their_limits_load(tmp_path, samples):
    mission = load_mission(write_mission(tmp_path, GOOD_ENTRIES | {"samples": str(samples)}))
    assert mission.samples == samples


@pytest.mark.parametrize("key, value", [("seed", "0"), ("years", "1e-9"), ("toggle_rate", "1e-9"),
                                        ("input_slew", "1e-9"), ("years", "10.5")])
def test_values_just_inside_their_limits_load(tmp_path, key, value):
    load_mission(write_mission(tmp_path, GOOD_ENTRIES | {key: value}))


BAD_ENTRIES = (
    [(f"missing_{key}", key, None) for key in GOOD_ENTRIES]
    + [(f"string_{key}", key, '"10"') for key in ("years", "toggle_rate", "input_slew", "samples", "seed")]
    + [(f"bool_{key}", key, "true") for key in ("years", "toggle_rate", "input_slew", "samples", "seed")]
    + [(f"zero_{key}", key, "0") for key in ("years", "toggle_rate", "input_slew")]
    + [(f"negative_{key}", key, "-1") for key in ("years", "toggle_rate", "input_slew", "seed")]
    + [(f"infinite_{key}", key, "inf") for key in ("years", "toggle_rate", "input_slew")]
    + [
        ("nan_years",         "years",       "nan"),
        ("samples_49",        "samples",     "49"),
        ("samples_201",       "samples",     "201"),
        ("float_samples",     "samples",     "100.0"),
        ("float_seed",        "seed",        "1.5"),
        ("other_stress_load", "stress_load", '"fo3"'),
        ("number_stress_load", "stress_load", "4"),
        ("table_years",       "years",       "{ value = 10 }"),
    ]
)


@pytest.mark.parametrize("key, value", [(key, value) for _, key, value in BAD_ENTRIES],
                         ids=[name for name, _, _ in BAD_ENTRIES])
def test_bad_mission_entry_fails_naming_key_and_file(tmp_path, key, value):
    entries = dict(GOOD_ENTRIES)
    if value is None:
        del entries[key]
    else:
        entries[key] = value
    path = write_mission(tmp_path, entries)

    with pytest.raises(StressError) as caught:
        load_mission(path)
    assert key in str(caught.value)
    assert str(path) in str(caught.value)


def test_unknown_mission_key_fails(tmp_path):
    path = write_mission(tmp_path, GOOD_ENTRIES | {"supply": "1.8"})
    with pytest.raises(StressError, match="supply") as caught:
        load_mission(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("text", ["years = = 10\n", "years 10\n", "[mission\n", "\x00\x01"],
                         ids=["double_equals", "no_equals", "open_table", "binary"])
def test_mission_that_is_not_toml_fails(tmp_path, text):
    path = tmp_path / "mission.toml"
    path.write_text(text)
    with pytest.raises(StressError) as caught:
        load_mission(path)
    assert str(path) in str(caught.value)


def test_missing_mission_file_fails(tmp_path):
    with pytest.raises(StressError):
        load_mission(tmp_path / "absent.toml")


# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

SHOWMOD = """\
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model    x1:nshort_model.48

       toxe             4.148e-09
         xj               1.5e-07
"""


def test_showmod_parses():
    assert parse_model_parameters(SHOWMOD) == {"toxe": 4.148e-09, "xj": 1.5e-07}


@pytest.mark.parametrize("text", [
    SHOWMOD.replace("         xj               1.5e-07\n", ""),
    SHOWMOD + SHOWMOD,
    SHOWMOD.replace("4.148e-09", "4.148e-09x"),
    SHOWMOD.replace("4.148e-09", "4.148e-09 4.148e-09"),
    SHOWMOD.replace("1.5e-07", "nan"),
    "No matching instances or models\n",
    "",
], ids=["missing_xj", "printed_twice", "unparsable", "two_values", "nan", "no_model", "empty"])
def test_garbled_showmod_fails(text):
    with pytest.raises(StressError):
        parse_model_parameters(text)


@pytest.mark.ngspice
def test_model_card_of_nfet(kit, tmp_path):
    values = model_parameters(kit, "sky130_fd_pr__nfet_01v8", 0.42, 0.15, 25.0, tmp_path)
    assert values["toxe"] == pytest.approx(4.148e-09, rel=1e-9, abs=0)
    assert values["xj"] == pytest.approx(1.5e-07, rel=1e-9, abs=0)
