import numpy as np
import pytest

from mayvane.detector import balance, decisions, mixed_span
from mayvane.waveform import MeasurementError

TAU = 3e-12
FAR = 20e-12


def latch(time, edges, winners, delays, swing=0.7, fall=10e-12):
    """set_b and reset_b of a latch whose winner falls linearly delays[n] after edge n."""
    set_b = np.full_like(time, swing)
    reset_b = np.full_like(time, swing)
    for edge, winner, delay in zip(edges, winners, delays):
        ramp = np.clip((time - edge - delay) / fall, 0, 1)
        ramp[time > edge + 1e-9] = 0
        if winner > 0:
            set_b -= swing * ramp
        else:
            reset_b -= swing * ramp
    return set_b, reset_b


def test_decisions_known_times():
    time = np.linspace(0, 4e-9, 400001)
    edges = [1e-9, 2.5e-9]
    set_b, reset_b = latch(time, edges, [1, -1], [20e-12, 50e-12])
    verdicts, resolution = decisions(time, set_b, reset_b, edges, 0.7, 0.5e-9)
    assert list(verdicts) == [1, -1]
    # half the swing is reached half the fall time after the fall begins
    assert resolution == pytest.approx([25e-12, 55e-12], abs=0.05e-12)


def test_decisions_undecided():
    time = np.linspace(0, 2e-9, 2001)
    flat = np.full_like(time, 0.7)
    verdicts, resolution = decisions(time, flat, flat, [1e-9], 0.7, 0.5e-9)
    assert list(verdicts) == [0]
    assert np.isinf(resolution[0])


def test_decisions_garbled():
    time = np.linspace(0, 2e-9, 2001)
    flat = np.full_like(time, 0.7)
    with pytest.raises(MeasurementError):
        decisions(time, flat, flat[:-1], [1e-9], 0.7, 0.5e-9)
    with pytest.raises(MeasurementError):
        decisions(time, flat, flat, [1.8e-9], 0.7, 0.5e-9)
    with pytest.raises(MeasurementError):
        decisions(time, flat, flat, [], 0.7, 0.5e-9)
    broken = flat.copy()
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        decisions(time, broken, flat, [1e-9], 0.7, 0.5e-9)


def metastable(lags, offset):
    """Ideal latch: +1 for data ahead of the offset, resolution growing as -tau ln|lag - offset|."""
    distance = np.abs(lags - offset)
    verdicts = np.where(lags < offset, 1, -1)
    resolution = FAR + TAU * np.log(5e-12 / distance)
    return verdicts, resolution


def test_balance_known_offset_and_window():
    offset = 1.5e-12
    leads = offset + np.concatenate([np.linspace(-10e-12, 10e-12, 40), np.geomspace(1e-16, 1e-13, 60),
                                     -np.geomspace(1e-16, 1e-13, 60)])
    verdicts, resolution = metastable(leads, offset)
    bound = FAR + 10e-12
    measured, window = balance(leads, verdicts, resolution, bound)
    assert measured == pytest.approx(offset, abs=1e-16)
    # resolution exceeds the bound for |lead - offset| < 5 ps exp(-10/3)
    expected = 2 * 5e-12 * np.exp(-10 / 3)
    assert window == pytest.approx(expected, rel=0.05)


def test_balance_sign_of_offset():
    leads = np.linspace(-10e-12, 10e-12, 201)
    for offset in (-2.05e-12, 2.05e-12):
        verdicts, resolution = metastable(leads, offset)
        measured, _ = balance(leads, verdicts, resolution, FAR + 5e-12)
        assert measured == pytest.approx(offset, abs=0.06e-12)


def test_balance_ignores_order():
    leads = np.linspace(-10e-12, 10e-12, 201)
    verdicts, resolution = metastable(leads, 0.55e-12)
    forward = balance(leads, verdicts, resolution, FAR + 5e-12)
    backward = balance(leads[::-1], verdicts[::-1], resolution[::-1], FAR + 5e-12)
    assert forward == pytest.approx(backward, abs=1e-18)


def test_balance_undecided_point_inside():
    leads = np.array([-2, -1, 0, 1, 2]) * 1e-12
    verdicts = np.array([1, 1, 0, -1, -1])
    resolution = np.array([20, 30, np.inf, 30, 20]) * 1e-12
    offset, window = balance(leads, verdicts, resolution, 25e-12)
    assert offset == pytest.approx(0, abs=1e-18)
    assert window == pytest.approx(3e-12, abs=1e-18)


def test_balance_with_hysteresis():
    # two decisions flipped on either side of 0.5 ps leave the offset and are counted in the span
    lags = np.linspace(-2e-12, 3e-12, 51)
    verdicts, resolution = metastable(lags, 0.5e-12)
    verdicts[np.argmin(np.abs(lags - 0.3e-12))] = -1
    verdicts[np.argmin(np.abs(lags - 0.7e-12))] = 1
    offset, _ = balance(lags, verdicts, resolution, FAR + 5e-12)
    assert offset == pytest.approx(0.5e-12, abs=0.21e-12)
    assert mixed_span(lags, verdicts) == pytest.approx(0.4e-12, abs=1e-15)
    clean, _ = metastable(lags, 0.5e-12)
    assert mixed_span(lags, clean) == 0


def test_mixed_span_garbled():
    with pytest.raises(MeasurementError):
        mixed_span([0.0, 1.0], [1, 1])
    with pytest.raises(MeasurementError):
        mixed_span([0.0, np.nan], [1, -1])


def test_balance_garbled():
    leads = np.linspace(-10e-12, 10e-12, 21)
    verdicts, resolution = metastable(leads, 0.5e-12)
    with pytest.raises(MeasurementError):
        balance(leads, np.ones_like(verdicts), resolution, FAR + 5e-12)
    # alternating decisions carry no balance point
    with pytest.raises(MeasurementError):
        balance(leads, np.where(np.arange(leads.size) % 2, 1, -1), resolution, FAR + 5e-12)
    with pytest.raises(MeasurementError):
        balance(leads[:-1], verdicts, resolution, FAR + 5e-12)
    with pytest.raises(MeasurementError):
        balance(leads, verdicts * 2, resolution, FAR + 5e-12)
    broken = leads.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        balance(broken, verdicts, resolution, FAR + 5e-12)
    # every decision faster than the bound
    with pytest.raises(MeasurementError):
        balance(leads, verdicts, resolution, 1e-9)
