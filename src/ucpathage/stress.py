# ---------------------------------------------------------------------------
# stress.py    lucky-electron stress, mission profile and threshold shift
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .project import UserError, check_keys, read_text


class StressError(RuntimeError):
    pass


class MissionError(StressError, UserError):
    pass


# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

# Barrier and mean free path from Hot-carrier injection, section Underlying Physics, Injection
# Mechanisms. The exponent is the n of Hot-Carrier-Induced Current Degradation, section 2.
BARRIER           = 3.1              # eV, electrons
MEAN_FREE_PATH_25 = 12e-9            # m at 25 C
PHONON_ENERGY     = 0.063            # eV, the stated parameter
EXPONENT          = 0.3
SECONDS_PER_YEAR  = 3.156e7

BOLTZMANN         = 8.617333262e-5   # eV/K
ZERO_CELSIUS      = 273.15           # K

# The 25 C point is built from ZERO_CELSIUS as mean_free_path builds any other, so that
# lambda(25 C) comes out as MEAN_FREE_PATH_25 to the last bit.
MEAN_FREE_PATH_KELVIN = ZERO_CELSIUS + 25.0

# reference DC stress
REFERENCE_MODEL       = "sky130_fd_pr__nfet_01v8"
REFERENCE_WIDTH       = 1e-6         # m
REFERENCE_LENGTH      = 0.15e-6      # m
REFERENCE_VDS         = 1.8          # V
REFERENCE_VGS         = 0.9          # V, VDS / 2
REFERENCE_TEMPERATURE = 25.0         # C
REFERENCE_YEARS       = 10.0
REFERENCE_SHIFT       = 0.1          # V


# ---------------------------------------------------------------------------
# Mission profile
# ---------------------------------------------------------------------------

MISSION_KEYS = ("years", "toggle_rate", "input_slew", "stress_load", "samples", "seed")
STRESS_LOADS = ("fo4",)
SAMPLES      = (50, 200)
NANOSECONDS  = 1e9                   # per second


@dataclass(frozen=True)
class Mission:
    years: float
    toggle_rate: float               # Hz
    input_slew: float                # s
    stress_load: str
    samples: int
    seed: int


def load_mission(path):
    path = Path(path)
    try:
        entries = tomllib.loads(read_text(path, MissionError, "mission"))
    except tomllib.TOMLDecodeError as error:
        raise MissionError(f"mission {path}: not TOML: {error}") from error

    check_keys(entries, MISSION_KEYS, MISSION_KEYS, f"mission {path}", MissionError)

    stress_load = entries["stress_load"]
    if stress_load not in STRESS_LOADS:
        raise MissionError(f"mission {path}: stress_load is {stress_load!r}, only {', '.join(STRESS_LOADS)} is built")

    samples = _integer(entries, "samples", path)
    if not SAMPLES[0] <= samples <= SAMPLES[1]:
        raise MissionError(f"mission {path}: samples is {samples}, outside {SAMPLES[0]} to {SAMPLES[1]}")

    seed = _integer(entries, "seed", path)
    if seed < 0:
        raise MissionError(f"mission {path}: seed is {seed}, negative")

    return Mission(years=_positive(entries, "years", path),
                   toggle_rate=_positive(entries, "toggle_rate", path),
                   input_slew=_positive(entries, "input_slew", path) / NANOSECONDS,
                   stress_load=stress_load, samples=samples, seed=seed)


def _positive(entries, key, path):
    value = entries[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MissionError(f"mission {path}: {key} is {value!r}, not a number")
    if not (math.isfinite(value) and value > 0):
        raise MissionError(f"mission {path}: {key} is {value!r}, not a positive finite number")
    return float(value)


def _integer(entries, key, path):
    value = entries[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise MissionError(f"mission {path}: {key} is {value!r}, not an integer")
    return value


# ---------------------------------------------------------------------------
# Lucky-electron integrand
# ---------------------------------------------------------------------------

# The tanh law of the mean free path and the pinch-off length are assumptions of this
# project. The references give only that lambda grows at cold (Hot-carrier degradation (HCI),
# section The lucky-electron model) and that the field acts over the pinch-off length
# (Lecture 13, section 13.3, Case 3).

def mean_free_path(temperature):
    kelvin = np.asarray(temperature, dtype=float) + ZERO_CELSIUS
    if not np.all(np.isfinite(kelvin)) or np.any(kelvin <= 0):
        raise StressError(f"temperature {temperature} C is not above absolute zero")

    ratio = (np.tanh(PHONON_ENERGY / (2 * BOLTZMANN * kelvin))
             / np.tanh(PHONON_ENERGY / (2 * BOLTZMANN * MEAN_FREE_PATH_KELVIN)))
    return _plain(MEAN_FREE_PATH_25 * ratio)


def pinch_off_length(tox, xj):
    for name, value in (("tox", tox), ("xj", xj)):
        if not (math.isfinite(value) and value > 0):
            raise StressError(f"{name} is {value!r} m, not a positive length")
    return math.sqrt(3 * tox * xj)


def integrand(current, width, vds, vdsat, temperature, length):
    """(|Id| / W) exp(-phi_b / (lambda E)) in A/m, exactly 0 where E is 0."""
    _check_dimension("width", width)
    _check_dimension("length", length)
    current, vds, vdsat = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (current, vds, vdsat)))
    for name, values in (("current", current), ("vds", vds), ("vdsat", vdsat)):
        if not np.all(np.isfinite(values)):
            raise StressError(f"{name} holds a value that is not finite")

    field = np.maximum(vds - vdsat, 0.0) / length
    energy = mean_free_path(temperature) * field
    energy, current = np.broadcast_arrays(energy, current)

    # BARRIER / energy overflows for a field of a few ulp, so overflow and underflow are
    # silenced and exp(-inf) gives the exact 0 of an unstressed point.
    stressed = energy > 0
    with np.errstate(over="ignore", under="ignore"):
        exponent = np.divide(BARRIER, energy, out=np.full(energy.shape, np.inf), where=stressed)
        value = np.where(stressed, np.abs(current) / width * np.exp(-exponent), 0.0)
    return _plain(value)


def static_stress(current, width, vds, vdsat, temperature, length):
    """Integrand of one static bias, per second."""
    return float(integrand(current, width, vds, vdsat, temperature, length))


def _check_dimension(name, value):
    if not (np.ndim(value) == 0 and math.isfinite(value) and value > 0):
        raise StressError(f"{name} is {value!r} m, not a positive length")


def _plain(values):
    return float(values) if np.ndim(values) == 0 else values


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def drain_source(v_first, v_second):
    """Drain and source voltages of an NMOS at each time point, the drain the higher one."""
    v_first, v_second = np.broadcast_arrays(np.asarray(v_first, dtype=float), np.asarray(v_second, dtype=float))
    return np.maximum(v_first, v_second), np.minimum(v_first, v_second)


def channel_voltage(v_first, v_second):
    return np.abs(np.asarray(v_first, dtype=float) - np.asarray(v_second, dtype=float))


def waveform_stress(times, current, width, v_first, v_second, vdsat, temperature, length):
    """Trapezoidal integral of the integrand over one simulated transition, in A s/m."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise StressError(f"a waveform needs at least two time points, not {times.size}")

    waves = {"current": current, "v_first": v_first, "v_second": v_second, "vdsat": vdsat}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if name == "vdsat" and wave.ndim == 0:
            continue
        if wave.shape != times.shape:
            raise StressError(f"{name} has {wave.size} points and times has {times.size}")
    for name, wave in {"times": times, **waves}.items():
        if not np.all(np.isfinite(wave)):
            raise StressError(f"{name} holds a value that is not finite")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise StressError(f"times do not increase strictly after {times[np.argmax(steps <= 0)]:.6g} s")

    values = integrand(current, width, channel_voltage(v_first, v_second), vdsat, temperature, length)
    return float(np.sum(steps * (values[1:] + values[:-1])) / 2)


# ---------------------------------------------------------------------------
# Mission stress
# ---------------------------------------------------------------------------

def mission_stress(rise, fall, static_low, static_high, t_low, t_high, mission):
    """Stress over the mission, one rising and one falling transition a period."""
    parts = {"rise": rise, "fall": fall, "static_low": static_low, "static_high": static_high,
             "t_low": t_low, "t_high": t_high}
    for name, value in parts.items():
        if not (math.isfinite(value) and value >= 0):
            raise StressError(f"{name} is {value!r}, not a finite value of zero or more")

    period = rise + fall + static_low * t_low + static_high * t_high
    return mission.years * SECONDS_PER_YEAR * (mission.toggle_rate / 2) * period


def cycle_stress(parts, mission):
    """Stress over the mission of a vector whose cycle holds several transitions.

    parts holds one (transition, static, dwell, gap) a transition, its stress, the integrand of the
    static state after it, that state's dwell and the time to the cycle's next edge. The cycle
    repeats over the mission, one cycle every sum of its gaps.
    """
    if not parts:
        raise StressError("a cycle needs at least one transition")
    for number, values in enumerate(parts):
        if len(values) != 4:
            raise StressError(f"transition {number} of the cycle holds {len(values)} values, not four")
        for name, value in zip(("transition", "static", "dwell", "gap"), values):
            if not (math.isfinite(value) and value >= 0):
                raise StressError(f"{name} of transition {number} is {value!r}, not a finite value of zero or more")
        if not values[3] > 0:
            raise StressError(f"gap of transition {number} is {values[3]!r}, not a positive time")
    cycle = sum(gap for _, _, _, gap in parts)
    total = sum(transition + static * dwell for transition, static, dwell, _ in parts)
    return mission.years * SECONDS_PER_YEAR * total / cycle


def transition_span(mission, transition_window):
    """Time over which one transition is integrated, and the static dwell that follows it, in s.

    Where the window is longer than the time to the next edge, as at the slowest corners below
    1.80 V, the integral stops at that edge and the dwell is zero (architecture 5.1).
    """
    half_period = 1 / mission.toggle_rate
    if not (math.isfinite(transition_window) and transition_window > 0):
        raise StressError(f"transition window {transition_window!r} s is not a positive time")
    span = min(transition_window, half_period)
    return span, half_period - span


# ---------------------------------------------------------------------------
# Calibration and shift
# ---------------------------------------------------------------------------

def calibrate(reference_rate):
    """Constant A that takes the reference DC stress to REFERENCE_SHIFT in REFERENCE_YEARS."""
    if not (math.isfinite(reference_rate) and reference_rate > 0):
        raise StressError(f"reference stress rate {reference_rate!r} is not positive and finite")
    reference_stress = reference_rate * REFERENCE_YEARS * SECONDS_PER_YEAR
    return REFERENCE_SHIFT ** (1 / EXPONENT) / reference_stress


def shift(constant, stress):
    """Threshold shift (A S)^n in V."""
    if not (math.isfinite(constant) and constant > 0):
        raise StressError(f"calibration constant {constant!r} is not positive and finite")
    if not (math.isfinite(stress) and stress >= 0):
        raise StressError(f"stress {stress!r} is not a finite value of zero or more")
    if stress == 0:
        return 0.0
    return (constant * stress) ** EXPONENT


# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

NO_MODEL = "No matching instances or models"


def parse_model_parameters(text, names=("toxe", "xj")):
    """Values of the named parameters in the log of ngspice's showmod."""
    # showmod prints a miss as a plain line and ngspice still exits 0
    if NO_MODEL in text:
        raise StressError(f"showmod found no model: {NO_MODEL.lower()}")

    wanted = {name.lower() for name in names}
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() not in wanted:
            continue
        name = words[0].lower()
        if name in values:
            raise StressError(f"showmod printed {name} twice")
        if len(words) != 2:
            raise StressError(f"showmod line of {name} is garbled: {line.strip()!r}")
        try:
            values[name] = float(words[1])
        except ValueError as error:
            raise StressError(f"showmod value of {name} is not a number: {words[1]!r}") from error
        if not math.isfinite(values[name]):
            raise StressError(f"showmod value of {name} is not finite: {words[1]!r}")

    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise StressError(f"showmod printed no {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def model_card_deck(models, model, width_um, length_um, temperature, names=("toxe", "xj")):
    lines = [f"* ucpathage model card of {model} W = {width_um:g} um L = {length_um:g} um",
             *models,
             f".temp {temperature:g}",
             "Vd d 0 0",
             f"X1 d 0 0 0 {model} w={width_um:g} l={length_um:g}",
             ".control",
             "op",
             f"showmod m.x1.m{model} : {' '.join(names)}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def model_parameters(kit, model, width_um, length_um, temperature, folder):
    """toxe and xj in m of the bin that ngspice picks for one device."""
    deck = model_card_deck(kit.model_lines("tt"), model, width_um, length_um, temperature)
    name = re.sub(r"\W", "_", f"card_{model}_{width_um:g}_{length_um:g}")
    text = ngspice.run(deck, folder, name)
    try:
        return parse_model_parameters(text)
    except StressError as error:
        raise StressError(f"{Path(folder) / name}.log: {error}") from error
