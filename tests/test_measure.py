import math

import numpy as np
import pytest

from begif import measure

LOW = 10.2e6
HIGH = 11.2e6


def ngspice_grid(stop=8e-6, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-9, 2e-9, size=int(stop / 0.3e-9) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def tones(time, parts, offset=0.0):
    value = np.full_like(time, offset)
    for amplitude, frequency, phase in parts:
        value += amplitude * np.sin(2 * np.pi * frequency * time + phase)
    return value


@pytest.fixture
def two_tone():
    time = ngspice_grid()
    return time, tones(time, [(0.3, LOW, 0.4), (0.1, HIGH, 1.3)], offset=0.02)


# tone amplitudes

def test_two_tones_on_uneven_grid(two_tone):
    time, value = two_tone
    low, high = measure.tone_amplitudes(time, value, [LOW, HIGH], 3e-6, 8e-6)
    assert low == pytest.approx(0.3, rel=1e-3)
    assert high == pytest.approx(0.1, rel=1e-3)


def test_swapped_tones_are_told_apart(two_tone):
    time, value = two_tone
    high, low = measure.tone_amplitudes(time, value, [HIGH, LOW], 3e-6, 8e-6)
    assert high == pytest.approx(0.1, rel=1e-3)
    assert low == pytest.approx(0.3, rel=1e-3)


def test_factor_of_two_is_caught(two_tone):
    time, value = two_tone
    low, high = measure.tone_amplitudes(time, value, [LOW, HIGH], 3e-6, 8e-6)
    for measured, true in ((low, 0.3), (high, 0.1)):
        assert measured != pytest.approx(true / 2, rel=1e-3)
        assert measured != pytest.approx(true * 2, rel=1e-3)

    doubled = measure.tone_amplitudes(time, 2 * value, [LOW, HIGH], 3e-6, 8e-6)
    assert doubled == pytest.approx([0.6, 0.2], rel=1e-3)


@pytest.mark.parametrize("case", ["none", "empty", "nan value", "nan time", "infinite",
                                  "truncated", "late start", "not increasing", "repeated time",
                                  "length mismatch", "too sparse"])
def test_bad_input_raises(two_tone, case):
    time, value = two_tone
    time, value = time.copy(), value.copy()
    if case == "none":
        value = None
    elif case == "empty":
        time, value = np.array([]), np.array([])
    elif case == "nan value":
        value[len(value) // 2] = np.nan
    elif case == "nan time":
        time[len(time) // 2] = np.nan
    elif case == "infinite":
        value[10] = np.inf
    elif case == "truncated":
        keep = time < 7.5e-6
        time, value = time[keep], value[keep]
    elif case == "late start":
        keep = time > 3.5e-6
        time, value = time[keep], value[keep]
    elif case == "not increasing":
        middle = len(time) // 2
        time[middle], time[middle + 1] = time[middle + 1], time[middle]
    elif case == "repeated time":
        time[100] = time[99]
    elif case == "length mismatch":
        value = value[:-1]
    elif case == "too sparse":
        keep = slice(None, None, 40)
        time, value = time[keep], value[keep]
    with pytest.raises(ValueError):
        measure.tone_amplitudes(time, value, [LOW, HIGH], 3e-6, 8e-6)


def test_window_of_partial_periods_raises(two_tone):
    time, value = two_tone
    with pytest.raises(ValueError, match="whole number"):
        measure.tone_amplitudes(time, value, [LOW, HIGH], 3e-6, 7.95e-6)
    with pytest.raises(ValueError):
        measure.tone_amplitudes(time, value, [10.7e6], 3e-6, 8e-6)


def test_missing_frequencies_raise(two_tone):
    time, value = two_tone
    for frequencies in (None, []):
        with pytest.raises(ValueError):
            measure.tone_amplitudes(time, value, frequencies, 3e-6, 8e-6)


# intermodulation

F1 = 10.6e6
F2 = 10.8e6


def intermod_signal(lower, upper):
    time = ngspice_grid(stop=9e-6, seed=2)
    parts = [(0.05, F1, 0.1), (0.04, F2, 0.7), (lower, 2 * F1 - F2, 1.9), (upper, 2 * F2 - F1, 2.5)]
    return time, tones(time, parts)


@pytest.mark.parametrize("lower, upper, expected", [
    (1e-3, 2e-4, 20 * math.log10(1e-3 / 0.05)),
    (2e-4, 1e-3, 20 * math.log10(1e-3 / 0.04)),
])
def test_larger_product_is_picked(lower, upper, expected):
    time, value = intermod_signal(lower, upper)
    forward = measure.im3_dbc(time, value, F1, F2, 4e-6, 9e-6)
    backward = measure.im3_dbc(time, value, F2, F1, 4e-6, 9e-6)
    assert forward.dbc == pytest.approx(expected, abs=0.02)
    assert backward.dbc == pytest.approx(forward.dbc, abs=1e-9)
    assert forward.tone1 == pytest.approx(0.05, rel=1e-3)
    assert forward.tone2 == pytest.approx(0.04, rel=1e-3)
    assert forward.product1 == pytest.approx(lower, rel=1e-2)
    assert forward.product2 == pytest.approx(upper, rel=1e-2)


def test_largest_product_ignores_order():
    assert measure.largest_product({"a": -40.0, "b": -35.0}) == ("b", -35.0)
    assert measure.largest_product({"b": -35.0, "a": -40.0}) == ("b", -35.0)
    with pytest.raises(ValueError):
        measure.largest_product({"a": -40.0, "b": float("nan")})


# passband edges

CENTRE = 10.7e6
Q = 8


def cascade(frequency, centre=CENTRE, gain=0.9):
    s = 1j * frequency / centre
    return gain * np.abs((s / Q) / (s * s + s / Q + 1)) ** 2


def sweep(start, stop, per_decade=200):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def test_edges_of_analytic_cascade():
    frequency = sweep(5e6, 22e6)
    band = measure.edges(frequency, cascade(frequency))
    assert band.centre == pytest.approx(CENTRE, rel=1e-3)
    assert band.bandwidth == pytest.approx(0.6436 * CENTRE / Q, rel=1e-3)
    assert band.bandwidth == pytest.approx(math.sqrt(math.sqrt(2) - 1) * CENTRE / Q, rel=1e-3)
    assert band.peak_gain == pytest.approx(0.9, rel=2e-2)
    assert band.f_low < CENTRE < band.f_high


@pytest.mark.parametrize("start, stop", [(10.5e6, 22e6), (5e6, 10.9e6), (10.5e6, 10.9e6)])
def test_edge_outside_sweep_raises(start, stop):
    frequency = sweep(start, stop)
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.edges(frequency, cascade(frequency))


def test_edges_bad_input_raises():
    frequency = sweep(5e6, 22e6)
    magnitude = cascade(frequency)
    broken = magnitude.copy()
    broken[50] = np.nan
    for f, m in ((None, magnitude), (frequency, None), ([], []), (frequency, broken),
                 (frequency[::-1], magnitude), (frequency, -magnitude)):
        with pytest.raises(ValueError):
            measure.edges(f, m)


# phase margin

def two_pole_loop(frequency, gain=1000.0, p1=1e3, p2=1e6):
    s = 1j * frequency
    return gain / ((1 + s / p1) * (1 + s / p2))


def two_pole_margin(gain=1000.0, p1=1e3, p2=1e6):
    # |L| = 1 solved as a quadratic in x = f^2
    a = 1 / (p1 * p1 * p2 * p2)
    b = 1 / (p1 * p1) + 1 / (p2 * p2)
    c = 1 - gain * gain
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))


def test_phase_margin_of_two_pole_loop():
    frequency = sweep(10, 1e9, per_decade=50)
    margin = measure.phase_margin(frequency, two_pole_loop(frequency))
    assert margin == pytest.approx(two_pole_margin(), abs=0.05)
    assert 45 < margin < 60


def test_phase_margin_after_wrap():
    frequency = sweep(10, 1e9, per_decade=50)
    s = 1j * frequency
    loop = 1e4 / ((1 + s / 1e2) * (1 + s / 1e5) * (1 + s / 2e5))
    margin = measure.phase_margin(frequency, loop)
    assert margin < 0


def test_loop_that_never_crosses_raises():
    frequency = sweep(10, 1e5)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(frequency, two_pole_loop(frequency, gain=1e6))


def test_loop_below_one_at_start_raises():
    frequency = sweep(10, 1e9)
    with pytest.raises(ValueError, match="first point"):
        measure.phase_margin(frequency, two_pole_loop(frequency, gain=0.5))


def test_loop_of_wrong_sign_raises():
    frequency = sweep(10, 1e9)
    with pytest.raises(ValueError, match="sign"):
        measure.phase_margin(frequency, -two_pole_loop(frequency))


def test_smallest_margin_ignores_order():
    frequency = sweep(10, 1e9, per_decade=50)
    loops = {
        "wide": measure.phase_margin(frequency, two_pole_loop(frequency, p2=1e7)),
        "narrow": measure.phase_margin(frequency, two_pole_loop(frequency, p2=3e5)),
    }
    forward = measure.smallest_margin(loops)
    backward = measure.smallest_margin(dict(reversed(list(loops.items()))))
    assert forward == backward
    assert forward[0] == "narrow"
    with pytest.raises(ValueError):
        measure.smallest_margin({})
    with pytest.raises(ValueError):
        measure.smallest_margin({"a": 60.0, "b": float("nan")})
