import math

import numpy as np
import pytest

from mayvane.bias import density_at, jitter, loop_error, settling_time
from mayvane.waveform import MeasurementError

FREQUENCY = np.logspace(2, 9, 141)


def white(level):
    return np.full(FREQUENCY.shape, level)


# jitter

def test_white_noise_open_loop_known_answer():
    level, current, sensitivity = 100e-12, 1e-3, 0.5
    expected = sensitivity * level / current / (2 * math.pi) * math.sqrt(1 / 1e4 - 1 / 1e8)
    result = jitter(FREQUENCY, white(level), current, sensitivity, shaped=False)
    assert result == pytest.approx(expected, rel=0.01)


def test_flicker_open_loop_known_answer():
    # density^2 = a / f, so the phase integral is a / 2 (1 / f1^2 - 1 / f2^2)
    a = (2e-9) ** 2 * 1e3
    density = np.sqrt(a / FREQUENCY)
    current, sensitivity = 2e-3, 0.39
    expected = sensitivity / current / (2 * math.pi) * math.sqrt(a / 2 * (1 / 1e4 ** 2 - 1 / 1e8 ** 2))
    result = jitter(FREQUENCY, density, current, sensitivity, shaped=False)
    assert result == pytest.approx(expected, rel=0.01)


def test_jitter_scales_with_noise_over_current():
    base = jitter(FREQUENCY, white(50e-12), 1e-3, 0.39)
    assert jitter(FREQUENCY, white(100e-12), 1e-3, 0.39) == pytest.approx(2 * base, rel=1e-9)
    assert jitter(FREQUENCY, white(50e-12), 2e-3, 0.39) == pytest.approx(base / 2, rel=1e-9)
    assert jitter(FREQUENCY, white(50e-12), 1e-3, 0.78) == pytest.approx(2 * base, rel=1e-9)


def test_loop_removes_low_frequency_noise():
    density = np.sqrt((3e-9) ** 2 * 1e3 / FREQUENCY)
    shaped = jitter(FREQUENCY, density, 1.7e-3, 0.39)
    open_loop = jitter(FREQUENCY, density, 1.7e-3, 0.39, shaped=False)
    assert shaped < open_loop / 20


def test_loop_error_is_a_high_pass_near_three_megahertz():
    assert loop_error(1e4) < 1e-4
    assert loop_error(3e5) < 0.03
    assert loop_error(1e8) == pytest.approx(1, abs=0.1)
    points = np.logspace(4, 8, 2001)
    assert 1.0 < loop_error(points).max() < 1.6
    # the error transfer reaches one half between the crossover and the closed-loop bandwidth
    half = points[np.argmax(loop_error(points) >= 0.5)]
    assert 1.5e6 < half < 6e6


@pytest.mark.parametrize("frequency, density, message", [
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1e-10), "NaN"),
    (FREQUENCY[::-1], white(1e-10), "monotonic|increasing"),
    (FREQUENCY, -white(1e-10), "negative"),
    (FREQUENCY[FREQUENCY >= 1e5], white(1e-10)[FREQUENCY >= 1e5], "cover"),
    (FREQUENCY[:5], white(1e-10)[:6], "equal"),
])
def test_garbled_spectrum_fails(frequency, density, message):
    with pytest.raises(MeasurementError, match=message):
        jitter(frequency, density, 1e-3, 0.39)


@pytest.mark.parametrize("current, sensitivity", [(0, 0.39), (-1e-3, 0.39), (float("nan"), 0.39), (1e-3, 0)])
def test_bad_current_or_sensitivity_fails(current, sensitivity):
    with pytest.raises(MeasurementError):
        jitter(FREQUENCY, white(1e-10), current, sensitivity)


# density_at

def test_density_at_interpolates_on_log_scales():
    density = np.sqrt(4e-15 / FREQUENCY)
    assert density_at(FREQUENCY, density, 1e3) == pytest.approx(2e-9, rel=1e-6)
    assert density_at(FREQUENCY, density, 2.5e3) == pytest.approx(math.sqrt(4e-15 / 2.5e3), rel=1e-6)


def test_density_outside_sweep_fails():
    with pytest.raises(MeasurementError, match="outside"):
        density_at(FREQUENCY, white(1e-10), 10.0)


# settling_time

def rise(tau, start, stop=100e-9, low=0.0, high=1e-3):
    time = np.linspace(0, stop, 20001)
    value = np.where(time < start, low, high + (low - high) * np.exp(-(time - start) / tau))
    return time, value


def test_first_order_rise_settles_in_tau_ln100():
    time, value = rise(4e-9, 5e-9)
    assert settling_time(time, value, 5e-9) == pytest.approx(4e-9 * math.log(100), rel=0.01)


def test_fall_settles_like_rise():
    time, value = rise(2e-9, 5e-9, low=2e-3, high=1e-3)
    # a step from twice the final value takes ln(100) time constants as well
    assert settling_time(time, value, 5e-9) == pytest.approx(2e-9 * math.log(100), rel=0.01)


def test_time_counts_from_start():
    time, value = rise(3e-9, 10e-9)
    assert settling_time(time, value, 10e-9) == pytest.approx(3e-9 * math.log(100), rel=0.01)
    assert settling_time(time, value, 2e-9) == pytest.approx(8e-9 + 3e-9 * math.log(100), rel=0.01)


def test_last_exit_is_taken_from_ringing():
    time = np.linspace(0, 100e-9, 20001)
    value = 1e-3 * (1 + np.where(time < 20e-9, 0.5, 0.0) + np.where((time > 40e-9) & (time < 45e-9), -0.05, 0.0))
    assert settling_time(time, value, 0.0) == pytest.approx(45e-9, abs=0.02e-9)
    value = 1e-3 * (1 + np.where(time < 45e-9, 0.5, 0.0) + np.where((time > 20e-9) & (time < 25e-9), -1.0, 0.0))
    assert settling_time(time, value, 0.0) == pytest.approx(45e-9, abs=0.02e-9)


def test_unsettled_record_fails():
    time, value = rise(30e-9, 5e-9)
    with pytest.raises(MeasurementError, match="still moves"):
        settling_time(time, value, 5e-9)


@pytest.mark.parametrize("start", [-1e-9, 200e-9])
def test_start_outside_record_fails(start):
    time, value = rise(2e-9, 5e-9)
    with pytest.raises(MeasurementError, match="outside"):
        settling_time(time, value, start)


def test_garbled_waveform_fails():
    time, value = rise(2e-9, 5e-9)
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        settling_time(time, value, 5e-9)
    with pytest.raises(MeasurementError):
        settling_time(time[:-1], value, 5e-9)
