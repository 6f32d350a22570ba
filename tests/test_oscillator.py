import numpy as np
import pytest

from mayvane.oscillator import gray, overlap_pct, pick_band, stage_cycle
from mayvane.waveform import MeasurementError


def square(time, period, delay, edge, high_first=False):
    """Trapezoid wave rising at delay + k period and falling half a period later."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    wave = rising - falling
    return 1 - wave if high_first else wave


def stage(period=200e-12, fall_delay=30e-12, rise_delay=10e-12, edge=4e-12):
    time = np.arange(0, 2e-9, 0.5e-12)
    stage_in = square(time, period, 0, edge)
    # output falls fall_delay after the input rises and rises rise_delay after the input falls
    phase = np.mod(time, period)
    low = (phase >= edge / 2 + fall_delay) & (phase < period / 2 + edge / 2 + rise_delay)
    stage_out = np.where(low, 0.0, 1.0)
    return time, stage_in, stage_out


def test_share_known():
    time, stage_in, stage_out = stage()
    period, share = stage_cycle(time, stage_in, stage_out, 0.5, 0.5e-9, 1.9e-9)
    assert period == pytest.approx(200e-12, rel=1e-3)
    assert share == pytest.approx(40e-12 / 200e-12, abs=0.003)


def test_share_edges_not_swapped():
    time, stage_in, stage_out = stage(fall_delay=50e-12, rise_delay=5e-12)
    _, share = stage_cycle(time, stage_in, stage_out, 0.5, 0.5e-9, 1.9e-9)
    assert share == pytest.approx(55e-12 / 200e-12, abs=0.003)
    time, stage_in, stage_out = stage(fall_delay=5e-12, rise_delay=50e-12)
    _, share = stage_cycle(time, stage_in, stage_out, 0.5, 0.5e-9, 1.9e-9)
    assert share == pytest.approx(55e-12 / 200e-12, abs=0.003)


def test_share_uses_last_period_in_window():
    time, stage_in, stage_out = stage()
    late = time > 1e-9
    stage_in = np.where(late, square(time, 100e-12, 0, 4e-12), stage_in)
    period, _ = stage_cycle(time, stage_in, stage_out, 0.5, 0.2e-9, 0.9e-9)
    assert period == pytest.approx(200e-12, rel=1e-3)


def test_share_period_from_falling_edge():
    time, stage_in, stage_out = stage(fall_delay=50e-12, rise_delay=5e-12)
    # input falls at 100 ps and 300 ps; only the falling-edge period fits in the window
    period, share = stage_cycle(time, stage_in, stage_out, 0.5, 1.05e-9, 1.36e-9)
    assert period == pytest.approx(200e-12, rel=1e-3)
    assert share == pytest.approx(55e-12 / 200e-12, abs=0.003)


def test_share_rejects_short_window_and_garbage():
    time, stage_in, stage_out = stage()
    with pytest.raises(MeasurementError):
        stage_cycle(time, stage_in, stage_out, 0.5, 0.5e-9, 0.6e-9)
    with pytest.raises(MeasurementError):
        stage_cycle(time, stage_in, stage_out[:-3], 0.5, 0.5e-9, 1.9e-9)
    broken = stage_in.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        stage_cycle(time, broken, stage_out, 0.5, 0.5e-9, 1.9e-9)


def test_overlap_known_and_order():
    low = [4.0, 3.9, 3.8]
    high = [4.4, 4.3, 4.05]
    # pairs: (0, 1) overlap 0.3 of 0.4, (1, 2) overlap 0.15 of 0.25
    assert overlap_pct(low, high, 3.0, 5.0) == pytest.approx(60.0)
    assert overlap_pct(low[::-1], high[::-1], 3.0, 5.0) == pytest.approx(60.0)
    assert overlap_pct(low, high, 4.35, 5.0) == pytest.approx(75.0)


def test_overlap_gap_is_negative():
    assert overlap_pct([4.0, 3.5], [4.4, 3.9], 3.0, 5.0) == pytest.approx(-25.0)


def test_overlap_rejects_garbage():
    with pytest.raises(MeasurementError):
        overlap_pct([4.0, 3.9], [4.4], 3.0, 5.0)
    with pytest.raises(MeasurementError):
        overlap_pct([4.0, np.nan], [4.4, 4.3], 3.0, 5.0)
    with pytest.raises(MeasurementError):
        overlap_pct([4.0, 3.9], [4.4, 4.3], 6.0, 7.0)
    with pytest.raises(MeasurementError):
        overlap_pct([4.0, 4.5], [4.4, 4.3], 3.0, 5.0)


def test_pick_band_nearest_middle():
    low = [4.9, 4.65, 4.3]
    high = [5.4, 5.15, 4.8]
    assert pick_band(low, high, 5.0) == 1
    assert pick_band(low[::-1], high[::-1], 5.0) == 1
    assert pick_band(low, high, 4.7) == 2


def test_pick_band_rejects_unreachable():
    with pytest.raises(MeasurementError):
        pick_band([4.9, 4.6], [5.4, 5.1], 6.0)
    with pytest.raises(MeasurementError):
        pick_band([4.9], [5.4, 5.1], 5.0)


def test_gray_steps_one_bit():
    codes = [gray(k) for k in range(64)]
    assert sorted(codes) == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))
