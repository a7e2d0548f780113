import math
from dataclasses import dataclass
from typing import Mapping

import numpy as np
from scipy.interpolate import CubicSpline

HALF_POWER = 1 / math.sqrt(2)
PERIOD_TOLERANCE = 1e-6
COVER_TOLERANCE = 1e-9
SAMPLES_PER_PERIOD = 8


@dataclass(frozen=True)
class Intermod:
    dbc: float
    f1: float
    f2: float
    tone1: float
    tone2: float
    product1: float
    product2: float


@dataclass(frozen=True)
class Passband:
    peak_frequency: float
    peak_gain: float
    f_low: float
    f_high: float
    centre: float
    bandwidth: float


# input checks

def _series(name, data, kind=float, minimum=2):
    if data is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(data)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, at least {minimum} needed")
    if kind is complex:
        array = array.astype(complex)
    else:
        if np.iscomplexobj(array):
            raise ValueError(f"{name} must be real")
        array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _pair(xname, x, yname, y, ykind=float, minimum=2):
    x = _series(xname, x, minimum=minimum)
    y = _series(yname, y, kind=ykind, minimum=minimum)
    if x.size != y.size:
        raise ValueError(f"{xname} has {x.size} points but {yname} has {y.size}")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{xname} is not strictly increasing")
    return x, y


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _decibels(name, ratio):
    if not ratio > 0:
        raise ValueError(f"{name} is zero, cannot express it in dB")
    return 20 * math.log10(ratio)


# tones

def tone_amplitudes(time, value, frequencies, start, stop):
    time, value = _pair("time", time, "value", value, minimum=4)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not stop > start:
        raise ValueError(f"window stop {stop} is not after start {start}")
    window = stop - start

    if frequencies is None or len(frequencies) == 0:
        raise ValueError("no tone frequencies given")
    frequencies = [_number("tone frequency", f) for f in frequencies]
    for frequency in frequencies:
        if frequency <= 0:
            raise ValueError(f"tone frequency {frequency} is not positive")
        periods = frequency * window
        if periods < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE * periods:
            raise ValueError(
                f"window {window:.6g} s holds {periods:.6f} periods of "
                f"{frequency:.6g} Hz, not a whole number")

    slack = COVER_TOLERANCE * window
    if time[0] > start + slack:
        raise ValueError(f"data starts at {time[0]:.6g} s, after the window start {start:.6g} s")
    if time[-1] < stop - slack:
        raise ValueError(f"data ends at {time[-1]:.6g} s, before the window stop {stop:.6g} s "
                         "(truncated run)")

    # the spline is only trusted where the native grid resolves every tone
    inside = np.count_nonzero((time >= start - slack) & (time <= stop + slack))
    needed = math.ceil(SAMPLES_PER_PERIOD * max(frequencies) * window)
    if inside < needed:
        raise ValueError(f"{inside} samples in the window, at least {needed} needed "
                         f"for {SAMPLES_PER_PERIOD} per period of the highest tone")

    # uniform resampling
    first = max(np.searchsorted(time, start, side="right") - 2, 0)
    last = min(np.searchsorted(time, stop, side="left") + 2, time.size)
    spline = CubicSpline(time[first:last], value[first:last])
    count = max(2 * inside, 4 * needed)
    grid = start + window * np.arange(count) / count
    samples = spline(grid)

    amplitudes = []
    for frequency in frequencies:
        phase = np.exp(-2j * np.pi * frequency * (grid - start))
        amplitudes.append(2 * abs(np.dot(samples, phase)) / count)
    return np.array(amplitudes)


def im3_dbc(time, value, f1, f2, start, stop):
    f1 = _number("f1", f1)
    f2 = _number("f2", f2)
    if f1 == f2:
        raise ValueError("the two tones have the same frequency")
    lower = 2 * f1 - f2
    upper = 2 * f2 - f1
    if lower <= 0 or upper <= 0:
        raise ValueError("a third-order product falls at or below zero frequency")

    tone1, tone2, product1, product2 = tone_amplitudes(
        time, value, [f1, f2, lower, upper], start, stop)
    ratio1 = _decibels("product 2 f1 - f2", product1 / _nonzero("tone f1", tone1))
    ratio2 = _decibels("product 2 f2 - f1", product2 / _nonzero("tone f2", tone2))
    _, dbc = largest_product({"2f1-f2": ratio1, "2f2-f1": ratio2})
    return Intermod(dbc, f1, f2, tone1, tone2, product1, product2)


def _nonzero(name, value):
    if not value > 0:
        raise ValueError(f"{name} has zero amplitude")
    return value


# ac response

def edges(frequency, magnitude):
    frequency, magnitude = _pair("frequency", frequency, "magnitude", magnitude, minimum=3)
    if frequency[0] <= 0:
        raise ValueError("frequency must be positive for a log-frequency edge")
    if np.any(magnitude <= 0):
        raise ValueError("magnitude must be positive (linear, not dB)")

    peak = int(np.argmax(magnitude))
    level = HALF_POWER * magnitude[peak]
    below = magnitude < level

    lower = np.nonzero(below[:peak])[0]
    if lower.size == 0:
        raise ValueError(f"response has not fallen 3 dB at the first point "
                         f"{frequency[0]:.6g} Hz, lower edge is outside the sweep")
    upper = np.nonzero(below[peak:])[0]
    if upper.size == 0:
        raise ValueError(f"response has not fallen 3 dB at the last point "
                         f"{frequency[-1]:.6g} Hz, upper edge is outside the sweep")

    i = lower[-1]
    f_low = _crossing(frequency[i], frequency[i + 1], magnitude[i], magnitude[i + 1], level)
    j = peak + upper[0]
    f_high = _crossing(frequency[j - 1], frequency[j], magnitude[j - 1], magnitude[j], level)
    return Passband(frequency[peak], magnitude[peak], f_low, f_high,
                    math.sqrt(f_low * f_high), f_high - f_low)


def _crossing(f_a, f_b, m_a, m_b, level):
    fraction = math.log(level / m_a) / math.log(m_b / m_a)
    return math.exp(math.log(f_a) + fraction * math.log(f_b / f_a))


# loop gain

def phase_margin(frequency, loop_gain):
    frequency, loop_gain = _pair("frequency", frequency, "loop gain", loop_gain,
                                 ykind=complex)
    if frequency[0] <= 0:
        raise ValueError("frequency must be positive for log-frequency interpolation")
    magnitude = np.abs(loop_gain)
    if not magnitude[0] > 1:
        raise ValueError(f"|L| is {magnitude[0]:.4g} at the first point "
                         f"{frequency[0]:.6g} Hz, already at or below 1")

    # a return ratio of the wrong sign would read as a margin near 360 degrees
    if not loop_gain[0].real > 0:
        raise ValueError(f"L is not near positive real at {frequency[0]:.6g} Hz "
                         f"(L = {loop_gain[0]:.4g}), check the sign of the return ratio")

    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise ValueError(f"|L| never falls through 1 inside the sweep "
                         f"(last |L| = {magnitude[-1]:.4g} at {frequency[-1]:.6g} Hz)")

    i = falls[0]
    phase = np.unwrap(np.angle(loop_gain))
    fraction = math.log(magnitude[i]) / math.log(magnitude[i] / magnitude[i + 1])
    crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
    return 180 + math.degrees(crossing_phase)


# worst picks

def _pick(values, sign):
    if not values:
        raise ValueError("nothing to pick a worst value from")
    checked = {str(name): _number(f"value {name}", value) for name, value in values.items()}
    name = min(checked, key=lambda key: (sign * checked[key], key))
    return name, checked[name]


def smallest_margin(margins: Mapping[str, float]):
    return _pick(margins, 1)


def largest_product(products: Mapping[str, float]):
    return _pick(products, -1)
