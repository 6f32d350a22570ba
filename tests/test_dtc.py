import numpy as np
import pytest

from mayvane.dtc import edge_jitter, extra_edges, linearity, pair_delays, settling
from mayvane.waveform import MeasurementError, transitions


def trapezoid(time, edges, high=0.7, slope=20e-12):
    """Logic waveform from (rise, fall) pairs with linear edges."""
    value = np.zeros_like(time)
    for rise, fall in edges:
        up = np.clip((time - rise) / slope + 0.5, 0, 1)
        down = np.clip((time - fall) / slope + 0.5, 0, 1)
        value += high * (up - down)
    return value


@pytest.fixture
def time():
    return np.linspace(0, 20e-9, 200001)


# transitions

def test_transitions_clean(time):
    value = trapezoid(time, [(2e-9, 4e-9), (6e-9, 8e-9)])
    rises, falls, runts = transitions(time, value, 0.07, 0.63)
    assert rises == pytest.approx([2e-9, 6e-9], abs=0.2e-12)
    assert falls == pytest.approx([4e-9, 8e-9], abs=0.2e-12)
    assert runts == 0


def test_transitions_rise_and_fall_not_swapped(time):
    value = trapezoid(time, [(3e-9, 9e-9)])
    rises, falls, _ = transitions(time, value, 0.07, 0.63)
    assert rises == pytest.approx([3e-9], abs=0.2e-12)
    assert falls == pytest.approx([9e-9], abs=0.2e-12)


def test_transitions_runt_high_and_low(time):
    value = trapezoid(time, [(2e-9, 6e-9)])
    value += 0.3 * ((time > 10e-9) & (time < 10.1e-9))
    value -= 0.3 * ((time > 4e-9) & (time < 4.1e-9))
    rises, falls, runts = transitions(time, value, 0.07, 0.63)
    assert runts == 2
    assert rises.size == 1 and falls.size == 1


def test_transitions_small_ripple_is_no_runt(time):
    value = trapezoid(time, [(2e-9, 6e-9)]) + 0.05 * ((time > 10e-9) & (time < 10.1e-9))
    assert transitions(time, value, 0.07, 0.63)[2] == 0


def test_transitions_extra_pulse_is_an_edge(time):
    value = trapezoid(time, [(2e-9, 6e-9), (6.5e-9, 6.7e-9)])
    rises, falls, runts = transitions(time, value, 0.07, 0.63)
    assert rises.size == 2 and falls.size == 2 and runts == 0


def test_transitions_rejects_bad_input(time):
    with pytest.raises(MeasurementError):
        transitions(time, np.full_like(time, 0.35), 0.07, 0.63)
    with pytest.raises(MeasurementError):
        transitions(time, trapezoid(time, [(2e-9, 4e-9)]), 0.63, 0.07)
    with pytest.raises(MeasurementError):
        transitions(time[:-1], trapezoid(time, [(2e-9, 4e-9)]), 0.07, 0.63)
    broken = trapezoid(time, [(2e-9, 4e-9)])
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        transitions(time, broken, 0.07, 0.63)


# extra_edges

def test_extra_edges_counts_both_ways():
    starts = [0.0, 4.0, 8.0]
    assert extra_edges([1.0, 5.0, 9.0], starts, 4.0) == 0
    assert extra_edges([1.0, 2.0, 5.0, 9.0], starts, 4.0) == 1
    assert extra_edges([1.0, 9.0], starts, 4.0) == 1
    assert extra_edges([1.0, 1.5, 2.0, 9.0], starts, 4.0) == 3


def test_extra_edges_rejects_empty():
    with pytest.raises(MeasurementError):
        extra_edges([1.0], [], 4.0)


# pair_delays

def test_pair_delays_known():
    delays = pair_delays([0.0, 4.0, 8.0], [0.5, 3.0, 4.25, 8.75], 1.0)
    assert delays == pytest.approx([0.5, 0.25, 0.75])


def test_pair_delays_takes_edge_after_start():
    # an end edge just before the start belongs to the previous cycle
    assert pair_delays([4.0], [3.9, 4.3], 1.0) == pytest.approx([0.3])


def test_pair_delays_missing_edge_fails():
    with pytest.raises(MeasurementError):
        pair_delays([0.0, 4.0], [0.5], 1.0)
    with pytest.raises(MeasurementError):
        pair_delays([0.0], [2.0], 1.0)
    with pytest.raises(MeasurementError):
        pair_delays([], [2.0], 1.0)


# settling

def test_settling_known_decay():
    starts = 4e-9 * np.arange(12)
    delays = 500e-12 + 100e-12 * 0.5 ** np.arange(12)
    # 100 ps halves each cycle, so cycle 7 (0.78 ps off) is the first within 1 ps
    assert settling(delays, starts, 1e-12) == pytest.approx(starts[7])


def test_settling_counts_a_late_excursion_either_way():
    starts = np.arange(6.0)
    assert settling([5.0, 3.0, 3.0, 3.5, 3.0, 3.0], starts, 0.2) == pytest.approx(4.0)
    assert settling([5.0, 3.0, 3.0, 2.5, 3.0, 3.0], starts, 0.2) == pytest.approx(4.0)
    assert settling([3.0, 3.0, 3.0, 3.0], starts[:4], 0.2) == pytest.approx(0.0)


def test_settling_rejects_bad_input():
    with pytest.raises(MeasurementError):
        settling([1.0], [0.0], 0.1)
    with pytest.raises(MeasurementError):
        settling([1.0, 2.0], [0.0], 0.1)
    with pytest.raises(MeasurementError):
        settling([1.0, np.nan], [0.0, 1.0], 0.1)
    with pytest.raises(MeasurementError):
        settling([1.0, 2.0], [0.0, 1.0], 0.0)


# linearity

def test_linearity_ideal_line():
    delays = 30.0 + 1.65 * np.arange(256)
    result = linearity(delays)
    assert result["range"] == pytest.approx(420.75)
    assert result["lsb"] == pytest.approx(1.65)
    assert result["max_step"] == pytest.approx(1.65)
    assert result["max_inl"] == pytest.approx(0, abs=1e-9)


def test_linearity_worst_step_either_order():
    delays = 1.65 * np.arange(256)
    delays[128:] += 1.0
    assert linearity(delays)["max_step"] == pytest.approx(2.65)
    delays = 1.65 * np.arange(256)
    delays[:128] -= 1.0
    delays[200:] += 2.0
    assert linearity(delays)["max_step"] == pytest.approx(3.65)
    delays = 1.65 * np.arange(256)
    delays[50:] += 3.0
    delays[200:] += 1.0
    assert linearity(delays)["max_step"] == pytest.approx(4.65)


def test_linearity_negative_step_counts():
    delays = 1.65 * np.arange(256)
    delays[100:] -= 5.0
    assert linearity(delays)["max_step"] == pytest.approx(3.35)


def test_linearity_inl_sign_and_size():
    codes = np.arange(256)
    bow = 2.0 * np.sin(np.pi * codes / 255)
    result = linearity(1.65 * codes + bow)
    assert result["max_inl"] == pytest.approx(2.0, abs=1e-3)
    assert result["inl"][128] > 0
    result = linearity(1.65 * codes - bow)
    assert result["inl"][128] < 0


def test_linearity_fit_removes_square_term():
    codes = np.arange(256)
    square = 1.65 * codes + 4e-5 * (codes - 100.0) ** 2
    result = linearity(square)
    assert result["max_inl"] > 0.5
    assert result["max_fit_inl"] == pytest.approx(0, abs=1e-9)


def test_linearity_fit_keeps_a_step():
    # a 1 ps jump at the major carry is not a square term, so about half of it stays
    codes = np.arange(256)
    delays = 1.65 * codes
    delays[128:] += 1.0
    result = linearity(delays)
    assert 0.4 < result["max_fit_inl"] < 0.6
    assert result["fit_inl"][127] < 0 < result["fit_inl"][128]


def test_linearity_rejects_bad_table():
    with pytest.raises(MeasurementError):
        linearity([1.0])
    with pytest.raises(MeasurementError):
        linearity([1.0, np.nan, 3.0])
    with pytest.raises(MeasurementError):
        linearity(np.ones((2, 2)))


# edge_jitter

def test_edge_jitter_white():
    # white noise integrated over a ramp of length T gives sqrt(S T / 2) / I
    frequency = np.geomspace(1e3, 1e14, 20001)
    density = np.full_like(frequency, 1e-10)
    ramp, current = 400e-12, 400e-6
    expected = np.sqrt(1e-20 * ramp / 2) / current
    assert edge_jitter(frequency, density, current, ramp) == pytest.approx(expected, rel=0.01)


def test_edge_jitter_slow_noise_scales_with_ramp():
    # noise far below 1/T acts as a fixed current error, so the jitter doubles with the ramp
    frequency = np.geomspace(1e3, 1e6, 2001)
    density = np.full_like(frequency, 1e-9)
    short = edge_jitter(frequency, density, 1e-4, 100e-12)
    long = edge_jitter(frequency, density, 1e-4, 200e-12)
    assert long / short == pytest.approx(2, rel=1e-3)


def test_edge_jitter_garbled():
    frequency = np.geomspace(1e3, 1e9, 100)
    density = np.full_like(frequency, 1e-10)
    with pytest.raises(MeasurementError):
        edge_jitter(frequency[::-1], density, 1e-4, 1e-10)
    with pytest.raises(MeasurementError):
        edge_jitter(frequency, density[:-1], 1e-4, 1e-10)
    broken = density.copy()
    broken[4] = np.nan
    with pytest.raises(MeasurementError):
        edge_jitter(frequency, broken, 1e-4, 1e-10)
    with pytest.raises(MeasurementError):
        edge_jitter(frequency, density, 0.0, 1e-10)
