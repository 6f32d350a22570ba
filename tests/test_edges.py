import numpy as np
import pytest

from mayvane.waveform import MeasurementError, clock_positions, cycle_counts, duty_cycle, pulse_widths, transition_times

CLOCK = np.arange(200) * 200e-12


def square(period, high, stop, step=1e-12, delay=0.0):
    index = np.arange(round(stop / step))
    phase = np.mod(index - round(delay / step), round(period / step))
    return index * step, np.where(phase < round(high / step), 0.7, 0.0)


def trapezoid(rise, fall, width=100e-12, step=0.1e-12):
    """One pulse: low, linear rise, flat top, linear fall, low."""
    corners = np.array([0, 50e-12, 50e-12 + rise, 50e-12 + rise + width, 50e-12 + rise + width + fall,
                        100e-12 + rise + width + fall])
    time = np.arange(0, corners[-1], step)
    return time, np.interp(time, corners, [0, 0, 1, 1, 0, 0])


# clock_positions

def test_positions_between_edges():
    times = [2.25 * 200e-12, 7.5 * 200e-12, 10 * 200e-12]
    assert clock_positions(CLOCK, times) == pytest.approx([2.25, 7.5, 10.0])


def test_positions_outside_the_clock_fail():
    with pytest.raises(MeasurementError):
        clock_positions(CLOCK, [-1e-12])
    with pytest.raises(MeasurementError):
        clock_positions(CLOCK, [CLOCK[-1] + 1e-12])


def test_positions_of_a_garbled_clock_fail():
    with pytest.raises(MeasurementError):
        clock_positions(CLOCK[::-1], [1e-9])
    with pytest.raises(MeasurementError):
        clock_positions([0.0, np.nan, 2e-10], [1e-10])
    with pytest.raises(MeasurementError):
        clock_positions([0.0], [0.0])


# cycle_counts

@pytest.mark.parametrize("delay", [0.02, 0.98, 1.02, 3.5])
def test_counts_whatever_the_delay(delay):
    launch = np.array([3, 19, 36, 54, 73, 93])
    jitter = np.array([0.03, -0.03, 0.0, 0.02, -0.02, 0.01])
    markers = (launch + delay + jitter) * 200e-12
    assert list(cycle_counts(CLOCK, markers)) == [16, 17, 18, 19, 20]


def test_counts_unequal_in_both_orders():
    markers = (np.array([2, 23, 39]) + 0.4) * 200e-12
    assert list(cycle_counts(CLOCK, markers)) == [21, 16]
    markers = (np.array([2, 18, 39]) + 0.4) * 200e-12
    assert list(cycle_counts(CLOCK, markers)) == [16, 21]


def test_counts_without_common_delay_fail():
    markers = np.array([2.1, 18.6, 35.1]) * 200e-12
    with pytest.raises(MeasurementError):
        cycle_counts(CLOCK, markers)


def test_counts_need_two_ordered_markers():
    with pytest.raises(MeasurementError):
        cycle_counts(CLOCK, [1e-9])
    with pytest.raises(MeasurementError):
        cycle_counts(CLOCK, [3e-9, 1e-9])


# pulse_widths

def test_widths_of_a_square_wave():
    time, value = square(1e-9, 0.3e-9, 10e-9, delay=0.1e-9)
    high, low = pulse_widths(time, value, 0.35)
    assert high == pytest.approx(np.full(high.size, 0.3e-9), abs=1e-12)
    assert low == pytest.approx(np.full(low.size, 0.7e-9), abs=1e-12)
    assert high.size >= 9 and low.size >= 9


def test_widths_swap_with_inversion():
    time, value = square(1e-9, 0.3e-9, 10e-9, delay=0.1e-9)
    high, low = pulse_widths(time, 0.7 - value, 0.35)
    assert high.min() == pytest.approx(0.7e-9, abs=1e-12)
    assert low.min() == pytest.approx(0.3e-9, abs=1e-12)


def test_widths_unequal_in_both_orders():
    time = np.arange(0, 12e-9, 1e-12)
    narrow_first = np.where((time > 1e-9) & (time < 2e-9) | (time > 5e-9) & (time < 8e-9), 0.7, 0.0)
    wide_first = np.where((time > 1e-9) & (time < 4e-9) | (time > 7e-9) & (time < 8e-9), 0.7, 0.0)
    for value in (narrow_first, wide_first):
        high, low = pulse_widths(time, value, 0.35)
        assert high.min() == pytest.approx(1e-9, abs=2e-12)
        assert high.max() == pytest.approx(3e-9, abs=2e-12)


def test_widths_of_a_flat_or_garbled_wave_fail():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        pulse_widths(time, np.zeros_like(time), 0.35)
    with pytest.raises(MeasurementError):
        pulse_widths(time, np.full(time.size + 1, 0.7), 0.35)
    value = np.where(time > 0.5e-9, 0.7, 0.0)
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        pulse_widths(time, value, 0.35)


# duty_cycle

def test_duty_of_a_square_wave():
    time, value = square(200e-12, 60e-12, 2e-9, step=0.1e-12, delay=30e-12)
    assert duty_cycle(time, value, 0.35) == pytest.approx(0.3, abs=1e-3)
    assert duty_cycle(time, 0.7 - value, 0.35) == pytest.approx(0.7, abs=1e-3)


def test_duty_needs_two_rising_edges():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        duty_cycle(time, np.where(time > 0.5e-9, 0.7, 0.0), 0.35)
    with pytest.raises(MeasurementError):
        duty_cycle(time, [0.0, 0.7], 0.35)


# transition_times

def test_transition_of_linear_edges():
    time, value = trapezoid(10e-12, 20e-12)
    assert transition_times(time, value, 0.2, 0.8, "rise") == pytest.approx([6e-12], abs=1e-14)
    assert transition_times(time, value, 0.2, 0.8, "fall") == pytest.approx([12e-12], abs=1e-14)


def test_transition_skips_a_runt():
    time = np.arange(0, 400e-12, 0.1e-12)
    value = np.interp(time, [0, 50e-12, 60e-12, 70e-12, 150e-12, 170e-12, 300e-12],
                      [0, 0, 0.5, 0, 0, 1, 1])
    assert transition_times(time, value, 0.2, 0.8, "rise") == pytest.approx([12e-12], abs=1e-14)


def test_transition_limits_must_be_ordered():
    time, value = trapezoid(10e-12, 20e-12)
    with pytest.raises(MeasurementError):
        transition_times(time, value, 0.8, 0.2)
    with pytest.raises(MeasurementError):
        transition_times(time, value, 0.2, 0.8, "both")
    with pytest.raises(MeasurementError):
        transition_times(time, np.zeros_like(value), 0.2, 0.8)
