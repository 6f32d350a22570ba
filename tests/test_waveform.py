import math

import numpy as np
import pytest

from mayvane.waveform import MeasurementError, crossings, edge_pairs, frequency, interpolate, periods, spectrum

F = 1e9
PHASE = math.pi / 3


def sine(cycles=5, points=2000):
    time = np.linspace(0, cycles / F, cycles * points + 1)
    return time, np.sin(2 * math.pi * F * time - PHASE)


def square(period, high, stop, step=1e-12, delay=0.0):
    index = np.arange(round(stop / step))
    phase = np.mod(index - round(delay / step), round(period / step))
    return index * step, np.where(phase < round(high / step), 0.7, 0.0)


# crossings

def test_crossings_rise_of_sine():
    time, value = sine()
    expected = (PHASE / (2 * math.pi) + np.arange(5)) / F
    assert crossings(time, value, 0.0, "rise") == pytest.approx(expected, abs=1e-16)


def test_crossings_fall_of_sine():
    time, value = sine()
    expected = (PHASE / (2 * math.pi) + 0.5 + np.arange(5)) / F
    assert crossings(time, value, 0.0, "fall") == pytest.approx(expected, abs=1e-16)


def test_crossings_default_is_rise():
    time, value = sine()
    assert crossings(time, value, 0.0) == pytest.approx(crossings(time, value, 0.0, "rise"))


def test_crossings_both_in_order():
    time, value = sine()
    both = crossings(time, value, 0.0, "both")
    assert both.size == 10
    assert np.all(np.diff(both) == pytest.approx(0.5 / F, rel=1e-6))
    assert both[0] == pytest.approx(PHASE / (2 * math.pi) / F, abs=1e-16)


def test_crossings_level_above_zero():
    time, value = sine()
    offset = math.asin(0.5) / (2 * math.pi)
    rise = crossings(time, value, 0.5, "rise")
    fall = crossings(time, value, 0.5, "fall")
    assert rise[0] == pytest.approx((PHASE / (2 * math.pi) + offset) / F, abs=1e-15)
    assert fall[0] == pytest.approx((PHASE / (2 * math.pi) + 0.5 - offset) / F, abs=1e-15)


def test_crossings_interpolated_between_samples():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.4, 1.0], 0.7) == pytest.approx([1.5])
    assert crossings([0.0, 1.0, 2.0], [1.0, 0.4, 0.0], 0.1, "fall") == pytest.approx([1.75])
    assert crossings([0.0, 1.0, 2.0], [1.0, 0.4, 0.0], 0.1, "rise").size == 0


def test_crossings_bad_edge():
    time, value = sine()
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.0, "rising")


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.inf, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
])
def test_crossings_bad_waveform(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5)


def test_crossings_bad_level():
    time, value = sine()
    with pytest.raises(MeasurementError):
        crossings(time, value, np.nan)


# periods and frequency

def test_periods_known():
    assert periods([1.0, 3.0, 4.5]) == pytest.approx([2.0, 1.5])


@pytest.mark.parametrize("edges", [[], [1.0], [1.0, 3.0, 2.0], [1.0, 1.0, 2.0], [1.0, np.nan, 3.0]])
def test_periods_bad_edges(edges):
    with pytest.raises(MeasurementError):
        periods(edges)


def test_frequency_of_square():
    time, value = square(period=250e-12, high=100e-12, stop=5e-9, delay=30e-12)
    assert frequency(time, value, 0.35) == pytest.approx(4e9, rel=1e-9)


def test_frequency_of_sine():
    time, value = sine(cycles=8)
    assert frequency(time, value, 0.0) == pytest.approx(F, rel=1e-9)


def test_frequency_window():
    slow_time, slow = square(period=1e-9, high=0.5e-9, stop=10e-9)
    fast_time, fast = square(period=0.5e-9, high=0.25e-9, stop=10e-9)
    time = np.concatenate([slow_time, fast_time + 10e-9])
    value = np.concatenate([slow, fast])
    assert frequency(time, value, 0.35, stop=9.5e-9) == pytest.approx(1e9, rel=1e-9)
    assert frequency(time, value, 0.35, start=10.1e-9) == pytest.approx(2e9, rel=1e-9)


def test_frequency_too_few_edges():
    time, value = square(period=1e-9, high=0.5e-9, stop=2e-9, delay=0.2e-9)
    with pytest.raises(MeasurementError):
        frequency(time, value, 0.35)
    time, value = sine(cycles=8)
    with pytest.raises(MeasurementError):
        frequency(time, value, 0.0, start=6e-9)


def test_frequency_garbled_waveform():
    time, value = sine(cycles=8)
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        frequency(time, value, 0.0)


# edge pairs

def test_edge_pairs_sign():
    reference = np.arange(5) * 4e-9
    late = edge_pairs(reference, reference + 10e-12, window=1e-9)
    early = edge_pairs(reference, reference - 10e-12, window=1e-9)
    assert late == pytest.approx(np.full(5, 10e-12), abs=1e-18)
    assert early == pytest.approx(np.full(5, -10e-12), abs=1e-18)


def test_edge_pairs_nearest_in_both_orders():
    reference = [4e-9, 8e-9]
    before_nearer = edge_pairs(reference, [4e-9 - 3e-12, 4e-9 + 5e-12, 8e-9 - 3e-12, 8e-9 + 5e-12], 1e-9)
    after_nearer = edge_pairs(reference, [4e-9 - 5e-12, 4e-9 + 3e-12, 8e-9 - 5e-12, 8e-9 + 3e-12], 1e-9)
    assert before_nearer == pytest.approx([-3e-12, -3e-12], abs=1e-18)
    assert after_nearer == pytest.approx([3e-12, 3e-12], abs=1e-18)


def test_edge_pairs_outside_window():
    pairs = edge_pairs([0.0, 4e-9, 8e-9], [4e-9 + 20e-12, 8e-9 + 0.6e-9], window=0.5e-9)
    assert np.isnan(pairs[0]) and np.isnan(pairs[2])
    assert pairs[1] == pytest.approx(20e-12, abs=1e-18)


def test_edge_pairs_from_waveforms():
    time, reference = square(period=4e-9, high=2e-9, stop=20e-9, delay=0.5e-9)
    _, feedback = square(period=4e-9, high=2e-9, stop=20e-9, delay=0.5e-9 + 37e-12)
    pairs = edge_pairs(crossings(time, reference, 0.35), crossings(time, feedback, 0.35), window=1e-9)
    assert pairs == pytest.approx(np.full(pairs.size, 37e-12), abs=1e-15)
    assert pairs.size == 5


@pytest.mark.parametrize("reference, feedback, window", [
    ([], [1.0], 1.0),
    ([1.0], [], 1.0),
    ([1.0, np.nan], [1.0], 1.0),
    ([1.0, 2.0], [2.0, 1.0], 1.0),
    ([1.0], [1.0], 0.0),
    ([1.0], [1.0], np.nan),
])
def test_edge_pairs_bad_input(reference, feedback, window):
    with pytest.raises(MeasurementError):
        edge_pairs(reference, feedback, window)


def test_spectrum_refuses_garbled_sweeps():
    frequency = np.array([1e3, 1e4, 1e5])
    density = np.array([3e-9, 2e-9, 1e-9])
    checked = spectrum(frequency, density)
    assert checked[1].tolist() == density.tolist()
    with pytest.raises(MeasurementError, match="monotonic|increasing"):
        spectrum(frequency[::-1], density)
    with pytest.raises(MeasurementError, match="increasing"):
        spectrum(np.array([0.0, 1e4, 1e5]), density)
    with pytest.raises(MeasurementError, match="negative"):
        spectrum(frequency, -density)
    with pytest.raises(MeasurementError):
        spectrum(frequency, density[:2])


def test_interpolate_on_a_rise_and_a_fall():
    time = np.array([0.0, 1e-12, 2e-12])
    value = np.array([0.0, 0.8, 0.0])
    assert interpolate(time, value, 0, 0.2) == pytest.approx(0.25e-12)
    assert interpolate(time, value, 1, 0.2) == pytest.approx(1.75e-12)
    assert interpolate(time, value, np.array([0, 1]), 0.6) == pytest.approx([0.75e-12, 1.25e-12])
