import math

import numpy as np
import pytest

from mayvane.model import (DcoFit, Loop, detector_gain, fit_dco, fit_error, lock_index, lowest,
                           nearest_limit, settled_from, tracking_gain, tracking_loop)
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
    loop = tracking_loop(2.2e-12, 512, 5e-5 / (512 / 4096), PERIOD)
    assert loop.proportional == pytest.approx(0.125)
    assert loop.integral == pytest.approx(0.125 / 32)
    assert 2.9e6 < loop.crossover() < 3.4e6
    assert 4.2e6 < loop.bandwidth() < 5.0e6
    assert 55 < loop.phase_margin() < 65

    # a wider detector jitter lowers the gain and the bandwidth with it
    assert tracking_loop(2.9e-12, 512, 5e-5 / (512 / 4096), PERIOD).bandwidth() < loop.bandwidth()


def test_error_transfer_is_a_high_pass():
    loop = tracking_loop(2.2e-12, 512, 5e-5 / (512 / 4096), PERIOD)
    assert loop.error_transfer(1e4) < 1e-4
    assert loop.error_transfer(1e8) == pytest.approx(1, abs=0.2)


def test_tracking_gain_rounds_to_the_register():
    assert tracking_gain(5e-5 / (576 / 4096)) == 576
    # steps of 2^-12 code: 602.4 and 409.6 round to 602 and 410
    assert tracking_gain(3.4e-4) == 602
    assert tracking_gain(5e-4) == 410
    for bad in (0, -1e-4, float("nan"), 1e-9, 1.0):
        with pytest.raises(MeasurementError):
            tracking_gain(bad)


def test_tracking_loop_rejects_a_register_out_of_range():
    for bad in (0, 4096, 8.5, True, "8"):
        with pytest.raises(MeasurementError):
            tracking_loop(2.2e-12, bad, 3e-4, PERIOD)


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


KNOWN = DcoFit(base=100e-12, weights=(5.1e-12, 10.3e-12, 20.2e-12, 41e-12, 82e-12, 165e-12),
               bends=(-6e-12, 4e-12, -1e-12), slope=-0.046, curve=0.004, cube=-0.001)


def known_periods(fit=KNOWN, codes=(0, 32, 120, 136, 224, 255), bands=(19, 23, 29)):
    at_mid = {band: fit.period(band, 128) for band in range(64)}
    runs = {(band, fine): fit.period(band, fine) for band in bands for fine in codes}
    return at_mid, runs


def test_dco_fit_recovers_a_known_dco():
    fit = fit_dco(*known_periods())
    assert fit.base == pytest.approx(KNOWN.base, rel=1e-9)
    assert fit.weights == pytest.approx(KNOWN.weights, rel=1e-9)
    assert fit.bends == pytest.approx(KNOWN.bends, rel=1e-6)
    assert (fit.slope, fit.curve, fit.cube) == pytest.approx((KNOWN.slope, KNOWN.curve, KNOWN.cube), rel=1e-6)

    # band 23 at 128: 100 + 5.1 + 10.3 + 20.2 + 82 = 217.6 ps and the bend at x = 23/63; code 255
    # is u = 127/128 faster
    x = 23 / 63
    at_mid = 217.6e-12 - 6e-12 * x ** 2 + 4e-12 * x ** 3 - 1e-12 * x ** 4
    assert KNOWN.period(23, 128) == pytest.approx(at_mid)
    assert KNOWN.period(63, 128) == pytest.approx(100e-12 + 323.6e-12 - 3e-12)
    u = 127 / 128
    assert KNOWN.period(23, 255) == pytest.approx(at_mid * (1 - 0.046 * u + 0.004 * u ** 2 - 0.001 * u ** 3))
    assert KNOWN.frequency(0, 128) > KNOWN.frequency(63, 128)
    assert fit_error(fit, {(23, 255): KNOWN.frequency(23, 255)})[0] == pytest.approx(0, abs=1e-9)


def test_dco_fit_error_names_the_worst_point_in_both_orders():
    measured = {(23, 128): KNOWN.frequency(23, 128) * 1.01, (19, 0): KNOWN.frequency(19, 0) * 0.98}
    error, key = fit_error(KNOWN, measured)
    assert key == (19, 0) and error == pytest.approx(1 / 0.98 - 1)
    error, key = fit_error(KNOWN, dict(reversed(list(measured.items()))))
    assert key == (19, 0)


def test_fine_code_for_a_frequency():
    target = KNOWN.frequency(23, 151.25)
    assert KNOWN.fine_for(23, target) == pytest.approx(151.25, abs=1e-6)
    with pytest.raises(MeasurementError):
        KNOWN.fine_for(23, KNOWN.frequency(23, 255) * 1.01)
    with pytest.raises(MeasurementError):
        DcoFit(100e-12, KNOWN.weights, KNOWN.bends, 0.046, 0, 0).fine_for(23, target)


def test_dco_fit_parameters_name_every_deck_value():
    values = KNOWN.parameters()
    assert values["period_base"] == 100e-12 and values["band_weight5"] == 165e-12
    assert values["band_weight0"] == 5.1e-12 and values["fine_slope"] == -0.046
    assert values["band_bend2"] == -6e-12 and values["band_bend4"] == -1e-12
    assert len(values) == 13


def test_garbled_dco_data_fails():
    at_mid, runs = known_periods()
    with pytest.raises(MeasurementError):
        fit_dco({band: at_mid[band] for band in (1, 2, 4, 8, 16, 32, 33, 35, 39, 47)}, runs)
    with pytest.raises(MeasurementError):
        # every band even, so bit 0 is never set
        fit_dco({band: at_mid[band] for band in range(0, 64, 2)}, runs)
    with pytest.raises(MeasurementError):
        fit_dco(at_mid, {key: value for key, value in runs.items() if key[1] in (0, 32, 224)})
    with pytest.raises(MeasurementError):
        fit_dco({**at_mid, 5: float("nan")}, runs)
    with pytest.raises(MeasurementError):
        fit_dco(at_mid, {**runs, (23, 128): -1e-12})
    with pytest.raises(MeasurementError):
        # a band table read backwards slows the DCO toward band 0
        fit_dco({band: at_mid[63 - band] for band in range(64)}, runs)
    with pytest.raises(MeasurementError):
        fit_error(KNOWN, {})
    with pytest.raises(MeasurementError):
        KNOWN.period(64, 128)


def settling_trace(start, decay, compares=300):
    """Errors that fall from start by decay a compare, with a +/-1 ps limit cycle on top."""
    index = np.arange(compares)
    return (start * np.exp(-index / decay) + 1e-12 * (-1) ** index)


def test_lock_index_of_a_known_trace():
    # 60 ps decaying with a time constant of 20 compares: every error is within 10 ps once
    # 60 exp(-k/20) + 1 <= 10 at even k, from k = 37; the mean of the 20 compares up to k is
    # 38.9 exp(-(k - 19)/20) ps, within 5 ps from k = 61
    errors = settling_trace(60e-12, 20)
    peak = int(np.flatnonzero(np.abs(errors) > 10e-12)[-1]) + 1
    means = np.convolve(errors, np.ones(20) / 20, mode="valid")
    mean = int(np.flatnonzero(np.abs(means) > 5e-12)[-1]) + 20
    assert (peak, mean) == (37, 61)
    assert lock_index(errors) == 61
    assert lock_index(-errors) == 61
    assert lock_index(errors, mean_limit=50e-12) == 37

    # a wide swing with a zero mean is not lock
    swinging = 40e-12 * (-1) ** np.arange(200)
    with pytest.raises(MeasurementError):
        lock_index(swinging)


def test_lock_is_taken_after_the_last_excursion():
    errors = settling_trace(60e-12, 20)
    errors[150] = 12e-12
    assert lock_index(errors) == 151
    errors[150] = -12e-12
    assert lock_index(errors) == 151


def test_lock_needs_the_confirming_compares():
    errors = settling_trace(60e-12, 20, compares=61 + 65)
    assert lock_index(errors) == 61
    with pytest.raises(MeasurementError):
        lock_index(errors[:-1])


def test_garbled_error_traces_fail():
    for bad in ([], [1e-12, float("nan")] * 60, [[1e-12] * 90]):
        with pytest.raises(MeasurementError):
            lock_index(bad)
    with pytest.raises(MeasurementError):
        lock_index(np.zeros(100), mean_limit=0)


def synthetic_run(release, compares=80, error=-3.0):
    """Vectors of a model run whose divider is held up to compare `release`, lag in ps."""
    from benches.model.__main__ import FIRST_EDGE, REFERENCE_PERIOD

    time = np.arange(0, FIRST_EDGE + (compares + 1) * REFERENCE_PERIOD, 50e-12)
    cycle = np.floor((time - FIRST_EDGE) / REFERENCE_PERIOD)
    vectors = {"time": time, "v(hold)": (cycle < release).astype(float),
               "v(lag)": np.where(cycle < release, 500.0, error + 0.1 * (cycle - release)),
               "v(gear1)": np.ones_like(time), "v(gear0)": (cycle >= release + 10).astype(float)}
    for bit in range(8):
        vectors["v(fine%d)" % bit] = np.full_like(time, float(150 >> bit & 1))
    # every unit cell on, two past their mid count
    for cell in range(4):
        vectors["v(unary%d)" % cell] = np.full_like(time, 1.0)
    return vectors, FIRST_EDGE + compares * REFERENCE_PERIOD


def test_compares_start_at_the_release():
    from benches.model.__main__ import REFERENCE_PERIOD, released_compares

    vectors, stop = synthetic_run(release=12)
    edges, errors, codes, gears = released_compares(vectors, stop, "synthetic")
    assert edges[0] == pytest.approx(1e-9 + 5e-12 + 12 * REFERENCE_PERIOD)
    assert errors[0] == pytest.approx(-3e-12) and errors[5] == pytest.approx(-2.5e-12)
    assert errors.size == 80 - 12
    assert set(np.round(codes)) == {152}
    assert gears[0] == pytest.approx(2) and gears[-1] == pytest.approx(3)


def test_compares_of_a_run_never_held_or_too_short_fail():
    from benches.model.__main__ import released_compares
    from mayvane.spice import SimulationError

    vectors, stop = synthetic_run(release=12)
    vectors["v(hold)"] = np.zeros_like(vectors["time"])
    with pytest.raises(SimulationError):
        released_compares(vectors, stop, "never held")
    vectors, stop = synthetic_run(release=30, compares=80)
    with pytest.raises(SimulationError):
        released_compares(vectors, stop, "short")


def settling_edges(frequency, steps, stop, grid=0.05e-12):
    """Rising edges of a clock at frequency whose frequency steps by (time, change, settling) each, the
    change settling exponentially with that time constant."""
    time = np.arange(0, stop, grid)
    phase = frequency * time
    for start, change, settling in steps:
        late = np.clip(time - start, 0, None)
        phase += change * frequency * (late - settling * (1 - np.exp(-late / settling)))
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def test_step_times_of_known_settling_in_both_directions():
    from mayvane.model import edge_shifts, step_times

    # 0.3 % up at 9.06 ns settling in 400 ps and back at 17.06 ns settling in 250 ps: the ideal
    # steps fall one time constant after each start
    steps = [(9.06e-9, 3e-3, 400e-12), (17.06e-9, -3e-3 / 1.003, 250e-12)]
    base = settling_edges(4.4e9, [], 25e-9)
    stepped = settling_edges(4.4e9, steps, 25e-9)
    times, shifts = edge_shifts(base, stepped, first_step=9e-9)
    found, changes = step_times(times, shifts, [(11.5e-9, 17e-9), (19.5e-9, 25e-9)])
    assert found[0] == pytest.approx(9.46e-9, abs=3e-12)
    assert found[1] == pytest.approx(17.31e-9, abs=3e-12)
    assert changes[0] == pytest.approx(3e-3, rel=0.01)
    assert changes[1] == pytest.approx(-3e-3, rel=0.01)

    # the same steps downward first give the same times with the signs swapped
    steps = [(9.06e-9, -3e-3, 400e-12), (17.06e-9, 3e-3 / 0.997, 250e-12)]
    stepped = settling_edges(4.4e9, steps, 25e-9)
    times, shifts = edge_shifts(base, stepped, first_step=9e-9)
    found, changes = step_times(times, shifts, [(11.5e-9, 17e-9), (19.5e-9, 25e-9)])
    assert found == pytest.approx([9.46e-9, 17.31e-9], abs=3e-12)
    assert changes[0] < 0 < changes[1]


def test_step_times_reject_garbled_runs():
    from mayvane.model import edge_shifts, step_times

    base = settling_edges(4.4e9, [], 25e-9)
    stepped = settling_edges(4.4e9, [(9.06e-9, 3e-3, 400e-12)], 25e-9)

    # runs that part before the step, runs far apart in length, edges out of order
    with pytest.raises(MeasurementError):
        edge_shifts(base, stepped + 2e-12, first_step=9e-9)
    with pytest.raises(MeasurementError):
        edge_shifts(base, stepped[:len(stepped) // 2], first_step=9e-9)
    with pytest.raises(MeasurementError):
        edge_shifts(base[::-1], stepped, first_step=9e-9)
    with pytest.raises(MeasurementError):
        edge_shifts(base, stepped, first_step=1e-9)

    # no step inside a window, and a window with too few edges
    times, shifts = edge_shifts(base, base, first_step=9e-9)
    with pytest.raises(MeasurementError):
        step_times(times, shifts, [(11.5e-9, 17e-9)])
    times, shifts = edge_shifts(base, stepped, first_step=9e-9)
    with pytest.raises(MeasurementError):
        step_times(times, shifts, [(11.5e-9, 11.6e-9)])
    with pytest.raises(MeasurementError):
        step_times(times, shifts[:-1], [(11.5e-9, 17e-9)])
    with pytest.raises(MeasurementError):
        step_times(times, shifts, [])


def test_loop_delay_counts_from_the_deciding_compare():
    from mayvane.model import loop_delay

    # the code moves on the edge at 9 ns; its compare was 100 ps after the edge at 5 ns, so an ideal
    # step at 9.5 ns lies 4.4 ns after the compare: D = 1 + 4.4 / 4
    assert loop_delay(9.5e-9, 9e-9, 100e-12, 4e-9) == pytest.approx(2.1)

    # a step at the next compare is the plain two-cycle delay, and a later one adds its lateness
    assert loop_delay(9.1e-9, 9e-9, 100e-12, 4e-9) == pytest.approx(2.0)
    assert loop_delay(11.1e-9, 9e-9, 100e-12, 4e-9) == pytest.approx(2.5)
    for bad in ((5.0e-9, 9e-9, 100e-12, 4e-9), (9.5e-9, 9e-9, 100e-12, 0), (float("nan"), 9e-9, 100e-12, 4e-9)):
        with pytest.raises(MeasurementError):
            loop_delay(*bad)


def test_held_compares_spoil_their_windows():
    errors = settling_trace(60e-12, 20)
    held = np.zeros(errors.size, dtype=bool)
    assert lock_index(errors, held=held) == 61

    # compares 100 to 104 taken with the divider held and a zero error: no window holding them counts
    errors[100:105] = 0
    held[100:105] = True
    assert lock_index(errors, held=held) == 124
    with pytest.raises(MeasurementError):
        lock_index(errors, held=held[:-1])


def test_a_lone_excursion_needs_no_peak_bound():
    errors = settling_trace(60e-12, 20)
    errors[150] = 40e-12
    assert lock_index(errors) == 151
    assert lock_index(errors, peak_limit=None) == 61


def test_recovery_from_an_upset_counts_from_the_upset():
    from benches.model.__main__ import recovery

    # compares every 4 ns; the upset at 402 ns throws the error to 60 ps, decaying over 20
    # compares, and the mean is within 5 ps from the 61st compare after it
    edges = 1e-9 + 4e-9 * np.arange(400)
    errors = np.zeros(400) + 1e-12 * (-1) ** np.arange(400)
    errors[101:] += 60e-12 * np.exp(-np.arange(299) / 20)
    held = np.zeros(400, dtype=bool)
    assert recovery(edges, errors, held, 402e-9) == pytest.approx(edges[101 + 61] - 402e-9)

    # the divider held for compares 170 to 174, with a zero error there: settled 20 compares later
    errors[170:175] = 0
    held[170:175] = True
    assert recovery(edges, errors, held, 402e-9) == pytest.approx(edges[174 + 20] - 402e-9)

    # never back within 5 ps
    errors[300:] = 8e-12
    with pytest.raises(MeasurementError):
        recovery(edges, errors, held, 402e-9)


def test_events_of_the_logic_from_a_run_log(tmp_path):
    from benches.model.__main__ import events
    from mayvane.spice import SimulationError

    # ngspice's progress lines run on into the logic's
    (tmp_path / "run.log").write_text(" Reference value :  5.2e-07pll_cosim: edge 133   lock\n"
                                      "pll_cosim: edge 156 loss\npll_cosim: edge 157 unlock\n")
    assert events(tmp_path, "run") == [(133, "lock"), (156, "loss"), (157, "unlock")]
    with pytest.raises(SimulationError):
        events(tmp_path, "missing")
    (tmp_path / "garbled.log").write_text("pll_cosim: edge 133 lock\npll_cosim: edge 15x loss\n")
    with pytest.raises(SimulationError):
        events(tmp_path, "garbled")


def test_logic_gain_rejects_counts_that_give_no_gain():
    from mayvane.model import logic_gain

    for low, high in ((1290, 1292), (1290, 1200), (1290.5, 1390), (-1, 1390), (True, 1390)):
        with pytest.raises(MeasurementError):
            logic_gain(18 * 65536, low, high)


def test_window_count_of_a_known_dco():
    from mayvane.model import window_count

    # 4.5 GHz over 144 periods of 4 ns is 2592 cycles, 1296 steps of two
    assert window_count(4.5e9, 4e-9) == pytest.approx(1296)
    assert window_count(4.5e9, 4e-9, cycles=32, step=1) == pytest.approx(576)
    for bad in ((0, 4e-9), (4.5e9, -4e-9), (float("nan"), 4e-9)):
        with pytest.raises(MeasurementError):
            window_count(*bad)


def bent_curve(shape, target, code, step):
    """Frequency against fine code of a curve whose gain is 1 + shape (c - 127.5) / 128 times its chord's
    step over codes 0 to 255, at target at code."""
    def frequency(fine):
        return step * ((fine - 127.5) + shape * (fine - 127.5) ** 2 / 256)

    return lambda fine: target + frequency(fine) - frequency(code)


def test_curve_shape_recovers_a_known_bend_in_any_order():
    from mayvane.model import curve_shape

    for shape in (-0.083, 0.05):
        curve = bent_curve(shape, 4.5e9, 140, 1.6e6)
        assert curve_shape(curve(0), curve(255), [132, 148], [curve(132), curve(148)]) == pytest.approx(shape)
        assert curve_shape(curve(0), curve(255), [148, 132], [curve(148), curve(132)]) == pytest.approx(shape)
    curve = bent_curve(-0.083, 4.5e9, 140, 1.6e6)
    for bad in ((curve(0), curve(255), [0, 255], [curve(0), curve(255)]),
                (curve(0), curve(255), [132, 148], [curve(132)]),
                (curve(0), curve(255), [132, 148], [curve(132), float("nan")]),
                (curve(0), curve(255), [132, 148], [curve(132), -1.0]),
                (curve(255), curve(0), [132, 148], [curve(132), curve(148)])):
        with pytest.raises(MeasurementError):
            curve_shape(*bad)


def test_placed_code_follows_the_bent_curve():
    from mayvane.model import SHAPE, placed_code, window_count

    # counts of the curve that the logic assumes put the preset within the bend's own error of the
    # target's code (0.16 code at 40), and a straight line puts it 5.27 codes low at the chord's middle
    word = 18 * 65536 + 16384
    target = word / 65536 / 4e-9
    for code in (40, 127.5, 200):
        curve = bent_curve(SHAPE / 65536, target, code, 1.7e6)
        counts = [window_count(curve(end), 4e-9) for end in (0, 255)]
        assert placed_code(word, *counts) / 64 == pytest.approx(code, abs=0.2)
    line = bent_curve(0.0, target, 127.5, 1.7e6)
    counts = [window_count(line(end), 4e-9) for end in (0, 255)]
    assert placed_code(word, *counts) / 64 == pytest.approx(127.5 - 5.27, abs=0.03)
    with pytest.raises(MeasurementError):
        placed_code(word, counts[1], counts[0])


def known_line(target, band, fine, local, curve):
    """A dco_line result for fine_gains, its runs on curve at both ends of the chord and 8 codes each side
    of fine."""
    runs = {(band, code): curve(code) for code in (0, 255, fine - 8, fine + 8)}
    return {"band": band, "fine": fine, "frequency": target, "local": local,
            "chord": (curve(255) - curve(0)) / 255, "runs": runs, "step_codes": (fine - 8, fine + 8)}


def test_fine_gains_of_known_lines():
    from benches.model.__main__ import fine_gains
    from mayvane.model import SHAPE, TRACK_GAIN_UNIT

    # curves of the logic's shape, chords of 0.035 % of the target a code, each target at its line's
    # code: the shape fits, and the logic's gain holds Kp K_DCO / f within the count bound
    lines = {}
    shape = SHAPE / 65536
    for target, fine in ((4.0e9, 80), (4.5e9, 140), (5.0e9, 200)):
        step = 3.5e-4 * target
        curve = bent_curve(shape, target, fine, step)
        local = step * (1 + shape * (fine - 127.5) / 128)
        lines[target] = known_line(target, 20, fine, local, curve)
    cases, fitted = fine_gains(lines)
    assert fitted == pytest.approx(shape, rel=1e-6)
    for target, line in lines.items():
        # the bend is taken at the line's code, a few codes from the target's
        assert line["preset"] == pytest.approx(line["fine"], abs=0.2)
        assert line["fit_error"] == pytest.approx(0, abs=1e-9)
        assert line["shape_error"] == pytest.approx(0, abs=2e-4)
        # 144 cycles of 4 ns over 255 codes of 0.035 %, in steps of two DCO cycles
        assert line["span"] == pytest.approx(144 * 4e-9 * target * 255 * 3.5e-4 / 2)
        (_, low_gain, low_error), (_, high_gain, high_error) = cases[(target, -1)], cases[(target, 1)]
        assert low_error < 0 < high_error
        assert low_gain > high_gain
        for gain, error in ((low_gain, low_error), (high_gain, high_error)):
            normalised = gain * TRACK_GAIN_UNIT * line["local"] / target
            assert normalised * (1 + error) == pytest.approx(5e-5, rel=2e-3)


def test_local_gain_from_a_step_up_and_back():
    from benches.model.fine_step import local_gain

    # 4.5 GHz, up 16 codes of 1.6 MHz and back to 4.5 GHz
    up = 16 * 1.6e6 / 4.5e9
    down = 4.5e9 / (4.5e9 + 16 * 1.6e6) - 1
    assert local_gain(4.5e9, (up, down), 16) == pytest.approx(1.6e6)

    # a step back short of where it started counts half its own size
    assert local_gain(4.5e9, (up, down / 2), 16) == pytest.approx(1.2e6, rel=1e-3)
    for bad in (((-up, down), 16), ((up, -down), 16), ((up, down), 0)):
        with pytest.raises(MeasurementError):
            local_gain(4.5e9, *bad)


def test_loop_delays_of_both_steps():
    from benches.model.fine_step import edges, loop_delays

    # ideal steps 500 ps and 900 ps after the code's edges at 9 and 15 ns, compares 100 ps after theirs:
    # D = 2 + 0.4 / 4 and 2 + 0.8 / 4
    assert edges() == pytest.approx([9e-9, 15e-9])
    assert loop_delays([500e-12, 900e-12], 100e-12) == pytest.approx([2.1, 2.2])


def test_fine_step_pair_starts_alike(monkeypatch):
    from benches.model import fine_step
    from mayvane.driver import Driver

    monkeypatch.setattr(fine_step.spice, "header", lambda levels=(): "* header\n")
    kit = Driver(edge=12.6e-12, resistance=6307.5)
    held = fine_step.run_deck(10, 89, 105, kit, "", "3p", moved=False).splitlines()
    stepped = fine_step.run_deck(10, 89, 105, kit, "", "3p").splitlines()
    # 89 = 0b01011001 and 105 = 0b01101001 differ in bits 4 and 5: the held run drives them from
    # the same sources at their starting level, and the decks differ in those sources' points alone
    assert len(held) == len(stepped)
    differ = [(a, b) for a, b in zip(held, stepped) if a != b]
    assert [a.split()[0] for a, _ in differ] == ["vdrive_fine4", "vdrive_fine5"]
    assert differ[0][0].endswith("pwl(0 {vdd})") and differ[1][0].endswith("pwl(0 0)")
    assert "9.061e-09" in differ[0][1] and "1.5061e-08" in differ[0][1]
    # a run held at its code alone, as the settled runs are, ties every bit to its level
    assert not any(line.startswith("vdrive_fine") for line in fine_step.run_deck(10, 89, None, kit, "", "3p").splitlines())
