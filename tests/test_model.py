import math

import numpy as np
import pytest

from mayvane.model import (Loop, count_error, detector_gain, lowest, nearest_limit, settled_from,
                           tracking_gain, tracking_loop)
from mayvane.waveform import MeasurementError

PERIOD = 4e-9


def first_order(gain, delay):
    """L(z) = gain z^-delay / (1 - 1/z), from the loop's own constants."""
    return Loop(detector=gain / PERIOD, proportional=1.0, integral=0.0, dco_gain=1.0, period=PERIOD, delay=delay)


# L = K z^-1 / (1 - 1/z) has |L| = K / (2 sin(w/2)) and phase -(pi + w) / 2, so it
# crosses at w = 2 asin(K/2) with 90 - w/2 degrees of margin, and its closed loop
# K / (z - 1 + K) is 3 dB down where cos w = (1 + (1 - K)^2 - 2 K^2) / (2 (1 - K))
@pytest.mark.parametrize("gain", [0.05, 0.2])
def test_first_order_loop_against_closed_form(gain):
    loop = first_order(gain, 1)
    angle = 2 * math.asin(gain / 2)
    assert loop.crossover() == pytest.approx(angle / (2 * math.pi * PERIOD), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(90 - math.degrees(angle) / 2, abs=1e-4)
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    assert loop.bandwidth() == pytest.approx(math.acos(cosine) / (2 * math.pi * PERIOD), rel=1e-6)


def test_delay_takes_phase_and_an_advance_would_add_it():
    # without the z^-1 the phase is (pi - w) / 2 below zero, so the margin is 90 + w/2
    gain = 0.2
    angle = 2 * math.asin(gain / 2)
    assert first_order(gain, 0).phase_margin() == pytest.approx(90 + math.degrees(angle) / 2, abs=1e-4)
    assert first_order(gain, 3).phase_margin() == pytest.approx(90 - 5 * math.degrees(angle) / 2, abs=1e-4)


def test_detector_gain_of_a_bang_bang_detector():
    assert detector_gain(2e-12) == pytest.approx(math.sqrt(2 / math.pi) / 2e-12)
    for bad in (0, -1e-12, float("nan"), float("inf")):
        with pytest.raises(MeasurementError):
            detector_gain(bad)


def test_tracking_loop_near_the_plan():
    # Kp K_DCO / f = 5e-5 at 2.2 ps: crossover near 3 MHz, closed loop about 1.5 times that
    loop = tracking_loop(2.2e-12, 8, 5e-5 / (8 / 64), PERIOD)
    assert loop.proportional == pytest.approx(0.125)
    assert loop.integral == pytest.approx(0.125 / 32)
    assert 2.9e6 < loop.crossover() < 3.4e6
    assert 4.2e6 < loop.bandwidth() < 5.0e6
    assert 55 < loop.phase_margin() < 65

    # a wider detector jitter lowers the gain and the bandwidth with it
    assert tracking_loop(2.9e-12, 8, 5e-5 / (8 / 64), PERIOD).bandwidth() < loop.bandwidth()


def test_error_transfer_is_a_high_pass():
    loop = tracking_loop(2.2e-12, 8, 5e-5 / (8 / 64), PERIOD)
    assert loop.error_transfer(1e4) < 1e-4
    assert loop.error_transfer(1e8) == pytest.approx(1, abs=0.2)


def test_tracking_gain_rounds_to_the_register():
    assert tracking_gain(5e-5 / (9 / 64)) == 9
    assert tracking_gain(3.4e-4) == 9
    assert tracking_gain(5e-4) == 6
    for bad in (0, -1e-4, float("nan"), 1e-9, 1.0):
        with pytest.raises(MeasurementError):
            tracking_gain(bad)


def test_tracking_loop_rejects_a_register_out_of_range():
    for bad in (0, 256, 8.5, True, "8"):
        with pytest.raises(MeasurementError):
            tracking_loop(2.2e-12, bad, 3e-4, PERIOD)


def test_count_error_from_the_counter_step():
    # 0.034 % a code at 4.5 GHz, 192 codes, 32 cycles of 4 ns: 37.6 DCO cycles or 18.8 steps of 2
    error = count_error(3.4e-4, 4.5e9, 192, 32, PERIOD)
    assert error == pytest.approx(2 / 18.80, rel=1e-3)
    assert count_error(3.4e-4, 4.5e9, 192, 32, PERIOD, resolution=1) == pytest.approx(error / 2)
    with pytest.raises(MeasurementError):
        count_error(3.4e-4, 4.5e9, 0, 32, PERIOD)
    with pytest.raises(MeasurementError):
        count_error(float("nan"), 4.5e9, 192, 32, PERIOD)


def test_nearest_limit_in_both_orders():
    assert nearest_limit({"a": 4.0, "b": 6.2}, 3.5, 6.5) == "b"
    assert nearest_limit({"b": 6.2, "a": 4.0}, 3.5, 6.5) == "b"
    assert nearest_limit({"a": 3.7, "b": 6.2}, 3.5, 6.5) == "a"
    assert nearest_limit({"b": 6.2, "a": 3.7}, 3.5, 6.5) == "a"

    # a figure past a limit is the worst
    assert nearest_limit({"a": 3.6, "b": 7.0}, 3.5, 6.5) == "b"
    assert nearest_limit({"b": 7.0, "a": 3.6}, 3.5, 6.5) == "b"


def test_lowest_in_both_orders():
    assert lowest({"a": 55.0, "b": 61.0}) == "a"
    assert lowest({"b": 61.0, "a": 55.0}) == "a"


def test_garbled_figures_fail():
    with pytest.raises(MeasurementError):
        nearest_limit({}, 3.5, 6.5)
    with pytest.raises(MeasurementError):
        nearest_limit({"a": float("nan")}, 3.5, 6.5)
    with pytest.raises(MeasurementError):
        nearest_limit({"a": 4.0}, 6.5, 3.5)
    with pytest.raises(ValueError):
        lowest({"a": "garbled"})
    with pytest.raises(MeasurementError):
        lowest({})


def test_garbled_loop_constants_fail():
    with pytest.raises(MeasurementError):
        Loop(detector=1e11, proportional=-0.1, integral=0.0, dco_gain=3e-4, period=PERIOD)
    with pytest.raises(MeasurementError):
        Loop(detector=1e11, proportional=0.1, integral=0.0, dco_gain=float("nan"), period=PERIOD)
    with pytest.raises(MeasurementError):
        Loop(detector=1e11, proportional=0.1, integral=0.0, dco_gain=3e-4, period=PERIOD, delay=-1)
    with pytest.raises(MeasurementError):
        first_order(0.1, 1).open_loop([1e6, float("nan")])


def test_a_loop_that_never_crosses_fails():
    # gain below one already at the bottom of the grid
    with pytest.raises(MeasurementError):
        first_order(1e-9, 1).crossover()
    # gain above one up to half the reference frequency
    with pytest.raises(MeasurementError):
        first_order(6.0, 0).crossover()
    # the closed loop 6 / (7 - 1/z) is still 6/8 at half the reference frequency
    with pytest.raises(MeasurementError):
        first_order(6.0, 0).bandwidth()


def test_settled_from_the_last_compare_outside():
    errors = np.array([-10, -6, 3, -2.5, 1, -1, 0.5, -0.8]) * 1e-12
    assert settled_from(errors, 2e-12) == 4
    assert settled_from(-errors, 2e-12) == 4
    assert settled_from(errors, 20e-12) == 0

    # an error outside at the end has not settled
    assert settled_from(np.append(errors, 3e-12), 2e-12) is None


def test_settled_from_rejects_garbled_errors():
    for bad in ([], [1e-12, float("nan")], [[1e-12, 2e-12]]):
        with pytest.raises(MeasurementError):
            settled_from(bad, 2e-12)
    with pytest.raises(MeasurementError):
        settled_from([1e-12], 0)


def test_model_deck_takes_the_corner_values():
    from benches.model.__main__ import model_deck

    text = model_deck({"fc": 4.0e9, "dtc_lsb": 2.1e-12}, {"nint": 16, "kp": 9}, "/run/pll.vvp", "/run/dco.osdi", 1e-7)
    assert "\n.param fc=4000000000 nword=" in text
    assert " dtc_lsb=2.1e-12 " in text
    assert 'sim_args=["/run/pll.vvp" "+nint=16" "+kp=9"]' in text
    assert "\npre_osdi /run/dco.osdi\n" in text
    assert "\n.tran 5p 1e-07 0 20p\n" in text
    assert "\nwrite model_loop.raw\n" in text


def test_model_deck_rejects_an_unknown_parameter():
    from benches.model.__main__ import model_deck
    from mayvane.spice import SimulationError

    with pytest.raises(SimulationError):
        model_deck({"f_unknown": 1.0}, {"nint": 16}, "/run/pll.vvp", "/run/dco.osdi", 1e-7)
