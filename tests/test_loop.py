import numpy as np
import pytest

from mayvane import loop
from mayvane.waveform import MeasurementError

PERIOD = 4e-9
DCO = 1 / 4.5625e9


def reference(count):
    return 1e-9 + PERIOD * np.arange(count)


def test_detector_errors_sign_and_size():
    clock = reference(6)
    offsets = np.array([-30e-12, -12e-12, 3e-12, 0.0, 7e-12, -1e-12])
    errors = loop.detector_errors(clock, clock + offsets, PERIOD / 2)
    assert np.allclose(errors, offsets, atol=1e-16)


def test_detector_errors_picks_the_nearer_divider_edge():
    clock = reference(3)
    divider = np.sort(np.concatenate([clock + 5e-12, clock + 3e-9]))
    assert np.allclose(loop.detector_errors(clock, divider, PERIOD / 2), 5e-12)


def test_detector_errors_missing_divider_edge_fails():
    clock = reference(4)
    divider = np.delete(clock + 2e-12, 2)
    with pytest.raises(MeasurementError):
        loop.detector_errors(clock, divider, 1e-9)


def test_detector_errors_garbled_input_fails():
    with pytest.raises(MeasurementError):
        loop.detector_errors(reference(3), [2e-9, np.nan, 9e-9], 1e-9)
    with pytest.raises(MeasurementError):
        loop.detector_errors(reference(3), [], 1e-9)
    with pytest.raises(MeasurementError):
        loop.detector_errors(reference(3)[::-1], reference(3), 1e-9)


def test_lock_error_is_the_mean_of_the_last_cycles():
    errors = np.concatenate([np.full(50, 40e-12), np.tile([3e-12, -1e-12], 10)])
    assert loop.lock_error(errors, 20) == pytest.approx(1e-12)
    assert loop.lock_error(errors, 21) == pytest.approx((20e-12 + 40e-12) / 21)


def test_lock_error_short_or_missing_fails():
    with pytest.raises(MeasurementError):
        loop.lock_error(np.zeros(19), 20)
    with pytest.raises(MeasurementError):
        loop.lock_error(np.r_[np.zeros(30), np.nan], 20)


def test_max_error_picks_the_worst_magnitude_in_the_tail():
    early = np.full(10, 90e-12)
    for tail in ([-7e-12, 2e-12, 3e-12, -1e-12], [2e-12, 3e-12, -1e-12, -7e-12]):
        assert loop.max_error(np.r_[early, tail], 4) == pytest.approx(7e-12)
    for tail in ([7e-12, -2e-12, -3e-12, 1e-12], [-2e-12, -3e-12, 1e-12, 7e-12]):
        assert loop.max_error(np.r_[early, tail], 4) == pytest.approx(7e-12)
    assert loop.max_error(np.r_[early, np.zeros(63), -5e-12]) == pytest.approx(5e-12)


def test_max_error_short_or_missing_fails():
    with pytest.raises(MeasurementError):
        loop.max_error(np.zeros(63))
    with pytest.raises(MeasurementError):
        loop.max_error(np.zeros(3), 4)
    with pytest.raises(MeasurementError):
        loop.max_error(np.r_[np.zeros(10), np.nan, 1e-12], 4)
    with pytest.raises(MeasurementError):
        loop.max_error(np.zeros(10), 0)
    assert loop.max_error(np.r_[np.nan, np.full(4, -2e-12)], 4) == pytest.approx(2e-12)


def dco_and_divider(ratios, delay=0.0):
    dco = 0.3e-9 + DCO * np.arange(sum(ratios) + 40)
    starts = np.concatenate([[0], np.cumsum(ratios)]) + 5
    return dco[starts] + delay, dco


@pytest.mark.parametrize("delay", [0.0, 0.4 * DCO, -0.2 * DCO, 1.3 * DCO])
def test_divider_counts_known_ratios(delay):
    ratios = [18, 18, 18, 19, 18, 18, 18, 19, 21, 16]
    divider, dco = dco_and_divider(ratios, delay)
    assert list(loop.divider_counts(divider, dco, DCO)) == ratios


def test_divider_counts_without_cover_fails():
    divider, dco = dco_and_divider([18, 18])
    with pytest.raises(MeasurementError):
        loop.divider_counts(divider, dco[:30], DCO)
    with pytest.raises(MeasurementError):
        loop.divider_counts(divider[:1], dco, DCO)


def test_ratio_sequence_known_words():
    assert list(loop.ratio_sequence(18.25, 12)) == [18, 18, 18, 19] * 3
    assert list(loop.ratio_sequence(19.75, 4)) == [19, 20, 20, 20]
    ratios = loop.ratio_sequence(16 + 1 / 64, 64)
    assert ratios.dtype.kind == "i"
    assert list(np.flatnonzero(ratios != 16)) == [63]
    assert ratios[63] == 17
    assert list(loop.ratio_sequence(18.0, 100)) == [18] * 100
    assert list(loop.ratio_sequence(16.0, 3)) == [16] * 3
    assert list(loop.ratio_sequence(20.0, 3)) == [20] * 3
    assert np.mean(loop.ratio_sequence(19.75, 4096)) == pytest.approx(19.75, abs=1e-3)


@pytest.mark.parametrize("word", [np.nan, np.inf, "18.25x", None, 15.99, 20.01])
def test_ratio_sequence_garbled_word_fails(word):
    with pytest.raises(MeasurementError):
        loop.ratio_sequence(word, 8)


@pytest.mark.parametrize("steps", [0, -4, 4.5])
def test_ratio_sequence_bad_steps_fails(steps):
    with pytest.raises(MeasurementError):
        loop.ratio_sequence(18.25, steps)


def test_count_errors_both_orders():
    assert loop.count_errors([18, 19, 18], [18, 19, 18]) == 0
    assert loop.count_errors([18, 19, 18], [18, 18, 18]) == 1
    assert loop.count_errors([18, 18, 18], [18, 19, 18]) == 1
    assert loop.count_errors([17, 19, 18, 20], [18, 18, 18, 18]) == 3


def test_count_errors_unequal_fails():
    with pytest.raises(MeasurementError):
        loop.count_errors([18, 18], [18])
    with pytest.raises(MeasurementError):
        loop.count_errors([], [])


def test_sign_errors_convention():
    errors = np.array([-5e-12, 5e-12, -0.5e-12, 0.5e-12, -2e-12, 3e-12])
    right = np.array([1, 0, 0, 1, 1, 0])
    assert loop.sign_errors(errors, right, 0.0) == 0
    assert loop.sign_errors(errors, 1 - right, 0.0) == 4
    assert loop.sign_errors(errors[:2], [0, 1], 0.0) == 2
    assert loop.sign_errors(errors[:2], [1, 1], 0.0) == 1


def test_sign_errors_about_the_balance():
    # a loop settled about -1.3 ps, deciding each way about it
    errors = np.array([-3.0, -2.6, -1.8, -0.9, 0.0, 0.6, -1.3, -2.5]) * 1e-12
    decisions = np.array([1, 1, 0, 0, 0, 0, 1, 1])
    assert loop.sign_errors(errors, decisions, 0.0) == 1
    assert loop.sign_errors(errors, decisions, -1.3e-12) == 0
    # a balance of the wrong sign counts more, not fewer
    assert loop.sign_errors(errors, decisions, 1.3e-12) == 3
    # a balance for each compare
    assert loop.sign_errors(errors, decisions, np.full(8, -1.3e-12)) == 0
    assert loop.sign_errors(errors, decisions, np.r_[np.full(4, -1.3e-12), np.full(4, 1.3e-12)]) == 1
    assert loop.sign_errors(errors, decisions, np.r_[np.full(4, 1.3e-12), np.full(4, -1.3e-12)]) == 2


def test_sign_errors_garbled_fails():
    with pytest.raises(MeasurementError):
        loop.sign_errors([1e-12, 2e-12], [1, 2], 0.0)
    with pytest.raises(MeasurementError):
        loop.sign_errors([1e-12, np.nan], [1, 0], 0.0)
    with pytest.raises(MeasurementError):
        loop.sign_errors([1e-12], [1, 0], 0.0)
    for balance in (np.nan, None, "0.1p", [0.0, 0.0, 0.0], [[0.0, 0.0]], [0.0, np.inf]):
        with pytest.raises(MeasurementError):
            loop.sign_errors([1e-12, -1e-12], [0, 1], balance)


def test_judged_compares_counts_beyond_threshold():
    errors = [0.0, 1e-12, -1e-12, 1.001e-12, -1.001e-12, 5e-12, -0.5e-12, -2.5e-12]
    assert loop.judged_compares(errors, 0.0) == 4
    assert loop.judged_compares(errors, 0.0, 2e-12) == 2
    assert loop.judged_compares(errors, 0.0, 0.0) == 7


def test_judged_compares_about_the_balance():
    errors = np.array([-3.0, -2.6, -1.8, -0.9, 0.0, 0.6, -1.3, -2.5]) * 1e-12
    assert loop.judged_compares(errors, 0.0) == 5
    assert loop.judged_compares(errors, -1.3e-12) == 5
    assert loop.judged_compares(errors, 1.3e-12) == 7
    assert loop.judged_compares(errors, -2.6e-12) == 4
    assert loop.judged_compares(errors[::-1], -2.6e-12) == 4


def test_judged_compares_garbled_fails():
    with pytest.raises(MeasurementError):
        loop.judged_compares([], 0.0)
    with pytest.raises(MeasurementError):
        loop.judged_compares([1e-12, np.nan], 0.0)
    with pytest.raises(MeasurementError):
        loop.judged_compares([np.inf, 2e-12], 0.0)
    with pytest.raises(MeasurementError):
        loop.judged_compares([2e-12], 0.0, np.nan)
    for balance in (np.nan, None, [0.0, 0.0]):
        with pytest.raises(MeasurementError):
            loop.judged_compares([2e-12], balance)


def test_bus_reads_msb_first():
    time = np.linspace(0, 10e-9, 1001)
    high = np.full(time.size, 0.7)
    low = np.zeros(time.size)
    step = np.where(time > 5e-9, 0.7, 0.0)
    assert list(loop.bus(time, [high, low, step], [2e-9, 8e-9], 0.7)) == [4, 5]
    assert list(loop.bus(time, [step, high], [2e-9, 8e-9], 0.7)) == [1, 3]


def test_bus_between_levels_or_outside_fails():
    time = np.linspace(0, 10e-9, 1001)
    ramp = 0.7 * time / time[-1]
    with pytest.raises(MeasurementError):
        loop.bus(time, [ramp], [5e-9], 0.7)
    with pytest.raises(MeasurementError):
        loop.bus(time, [ramp], [11e-9], 0.7)
    with pytest.raises(MeasurementError):
        loop.bus(time, [], [1e-9], 0.7)


def test_settle_time():
    time = reference(100)
    errors = np.where(np.arange(100) < 40, 30e-12, 1e-12)
    # windows of 20 with three or more 30 ps errors average over 5 ps; the first clean one ends at cycle 57
    assert loop.settle_time(time, errors, 5e-12, 20) == pytest.approx(time[57])
    assert loop.settle_time(time, -errors, 5e-12, 20) == pytest.approx(time[57])
    with pytest.raises(MeasurementError):
        loop.settle_time(time, np.r_[np.zeros(99), 1e-9], 5e-12, 20)


def test_interval_periods_known_periods():
    first = 1e-9 + 200e-12 * np.arange(10)
    second = first[-1] + 210e-12 * np.arange(1, 10)
    edges = np.concatenate([first, second])
    periods = loop.interval_periods(edges, [1e-9, first[-1]], [first[-1], second[-1]])
    assert np.allclose(periods, [200e-12, 210e-12], rtol=1e-9)


def test_interval_periods_short_or_garbled_fails():
    edges = 1e-9 + 200e-12 * np.arange(10)
    with pytest.raises(MeasurementError):
        loop.interval_periods(edges, [1e-9], [1.3e-9])
    with pytest.raises(MeasurementError):
        loop.interval_periods(edges, [2e-9], [1e-9])
    with pytest.raises(MeasurementError):
        loop.interval_periods(edges, [1e-9, 2e-9], [2e-9])


def test_correction_errors_right_chain_is_clean():
    decisions = [1, 1, 0, 0, 1]
    words = [6400, 6399, 6415, 6416, 6400]
    codes = [100, 100, 101, 101, 100]
    periods = [219.0, 219.0, 218.9, 218.9, 219.0]
    assert loop.correction_errors(decisions, words, codes, periods) == 0


def test_correction_errors_catches_each_wrong_link():
    decisions = [1, 1, 0, 0, 1]
    codes = [100, 100, 101, 101, 100]
    periods = [219.0, 219.0, 218.9, 218.9, 219.0]
    # word moved against the decision at compare 2
    assert loop.correction_errors(decisions, [6400, 6399, 6383, 6384, 6368], codes, periods) == 1
    # decision flipped with no word change at compare 4
    assert loop.correction_errors(decisions, [6400, 6399, 6415, 6416, 6416], codes, periods) == 1
    # period rising with the code at compare 2, and falling as it falls at 4
    swapped = [219.0, 219.0, 219.1, 219.1, 219.0]
    assert loop.correction_errors(decisions, [6400, 6399, 6415, 6416, 6400], codes, swapped) == 2
    # every decision inverted against the same chain
    assert loop.correction_errors([0, 0, 1, 1, 0], [6400, 6399, 6415, 6416, 6400], codes, periods) == 4


def test_correction_errors_garbled_fails():
    with pytest.raises(MeasurementError):
        loop.correction_errors([1, 0], [1, 2, 3], [1, 2], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        loop.correction_errors([1, 2], [1, 2], [1, 2], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        loop.correction_errors([1, 0], [1, 2], [1, 2], [1.0, np.nan])
    with pytest.raises(MeasurementError):
        loop.correction_errors([1], [1], [1], [1.0])


def test_sign_failures_counts_each_part():
    assert loop.sign_failures(0, 0, [1, 0, 1, 1, 0, 0, 1], 7) == 0
    assert loop.sign_failures(2, 1, [1, 0, 1, 1, 0, 0, 1], 7) == 3
    assert loop.sign_failures(0, 0, [1, 0, 1], 4) == 2
    assert loop.sign_failures(0, 0, [1, 1, 1, 1, 1, 1, 1], 7) == 1
    assert loop.sign_failures(0, 0, [0, 0, 0, 0, 0, 0, 0], 7) == 1
    assert loop.sign_failures(0, 0, [0, 0, 0, 0], 2) == 5


def test_sign_failures_garbled_fails():
    with pytest.raises(MeasurementError):
        loop.sign_failures(0, 0, [], 7)
    with pytest.raises(MeasurementError):
        loop.sign_failures(0, 0, [1, 2], 7)
    with pytest.raises(MeasurementError):
        loop.sign_failures(-1, 0, [1, 0], 7)
    with pytest.raises(MeasurementError):
        loop.sign_failures(0, 0.5, [1, 0], 7)


START_EDGES = np.arange(100) * DCO
START_DELAY = 89e-12


def test_start_shift_counts_late_edges():
    divider = 20 * DCO + START_DELAY
    release = 10.3 * DCO
    shift = loop.start_shift(START_EDGES, release, divider, divider - 50e-12, START_DELAY, DCO)
    assert shift == pytest.approx(50e-12, abs=1e-15)

    # a target past the divider edge is reached one period on, since the first counted edge leads the release
    shift = loop.start_shift(START_EDGES, release, divider, divider + 40e-12, START_DELAY, DCO)
    assert shift == pytest.approx(DCO - 40e-12, abs=1e-15)


@pytest.mark.parametrize("delay", [0.0, START_DELAY / 2, 2 * START_DELAY, -START_DELAY])
def test_start_shift_wrong_delay_fails(delay):
    divider = 20 * DCO + START_DELAY
    with pytest.raises(MeasurementError):
        loop.start_shift(START_EDGES, 10.3 * DCO, divider, divider - 50e-12, delay, DCO)


def test_start_shift_unreachable_fails():
    divider = 20 * DCO + START_DELAY
    # the first counted edge trails the release by 0.95 periods, so a target after the divider edge is out of reach
    release = 9.05 * DCO
    with pytest.raises(MeasurementError):
        loop.start_shift(START_EDGES, release, divider, divider + 40e-12, START_DELAY, DCO)


def test_start_shift_counts_from_the_undelayed_edge():
    divider = 20 * DCO + START_DELAY
    # an edge 10 ps before the release is not counted, though its delayed copy follows the release
    release = 11 * DCO + 10e-12
    with pytest.raises(MeasurementError):
        loop.start_shift(START_EDGES, release, divider, divider + 40e-12, START_DELAY, DCO)


@pytest.mark.parametrize("edges", [[], [0.0, np.nan, 1e-9]])
def test_start_shift_garbled_fails(edges):
    with pytest.raises(MeasurementError):
        loop.start_shift(edges, 0.1e-9, 0.5e-9, 0.4e-9, START_DELAY, DCO)


STEP = 3.4e-4
MOVE = 0.5 * STEP * PERIOD


def stepped(decisions, lag=0.1):
    """Moves of a gain run against its zero-gain pair, the code one step for each decision an interval on,
    a tenth of each step still settling into the interval after."""
    steps = np.r_[0.0, np.where(np.asarray(decisions[:-1]) == 1, 1.0, -1.0)]
    return ((1 - lag) * steps + lag * np.r_[0.0, steps[:-1]]) * STEP * PERIOD


def test_unmoved_corrections_clean_pair():
    decisions = [1, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0]
    assert loop.unmoved_corrections(stepped(decisions)[:10], decisions, MOVE) == (0, 9)
    # decisions that alternate still move the ring by 0.8 of a code each
    decisions = [1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1]
    assert loop.unmoved_corrections(stepped(decisions)[:10], decisions, MOVE) == (0, 9)


def test_unmoved_corrections_swapped_sign_counts_every_decision():
    decisions = np.array([1, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0])
    moves = stepped(decisions)[:10]
    assert loop.unmoved_corrections(moves, 1 - decisions, MOVE) == (9, 9)
    # the runs exchanged
    assert loop.unmoved_corrections(-moves, decisions, MOVE) == (9, 9)


def test_unmoved_corrections_judges_the_interval_one_on():
    decisions = [1, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0]
    moves = stepped(decisions)[:10]
    # an interval early or late, each change of decision is set against the step before or after it
    assert loop.unmoved_corrections(moves, decisions, MOVE, delay=0) == (3, 10)
    assert loop.unmoved_corrections(moves, decisions, MOVE, delay=2) == (1, 8)


def test_unmoved_corrections_move_short_of_half_a_code():
    decisions = [1, 0, 1, 0, 0]
    # moves of 0.6, -0.4, 0.4 and -0.6 of twice the least move, then the reverse
    moves = np.array([0.0, 0.6, -0.4, 0.4, -0.6]) * 2 * MOVE
    assert loop.unmoved_corrections(moves, decisions, MOVE) == (2, 4)
    moves = np.array([0.0, 0.4, -0.6, 0.6, -0.4]) * 2 * MOVE
    assert loop.unmoved_corrections(moves, decisions, MOVE) == (2, 4)
    assert loop.unmoved_corrections(moves, decisions, 2 * MOVE) == (4, 4)


def test_unmoved_corrections_garbled_fails():
    decisions = [1, 1, 1, 1, 1, 0, 0, 0]
    moves = stepped(decisions)
    with pytest.raises(MeasurementError):
        loop.unmoved_corrections(np.r_[moves[:-1], np.nan], decisions, MOVE)
    with pytest.raises(MeasurementError):
        loop.unmoved_corrections(moves, [1, 1, 1, 1, 1, 0, 0, 2], MOVE)
    for least in (0.0, -MOVE, np.nan):
        with pytest.raises(MeasurementError):
            loop.unmoved_corrections(moves, decisions, least)
    with pytest.raises(MeasurementError):
        loop.unmoved_corrections(moves[:1], decisions, MOVE)
    with pytest.raises(MeasurementError):
        loop.unmoved_corrections(moves, decisions, MOVE, delay=-1)
    with pytest.raises(MeasurementError):
        loop.unmoved_corrections([], decisions, MOVE)


def rings(lag):
    """Ring edges of a zero-gain run at 4.5625 GHz and of a run that falls behind it by lag(t)."""
    zero = 1e-9 + DCO * np.arange(400)
    return zero + lag(zero), zero


def test_ring_difference_known_lag():
    gain, zero = rings(lambda t: 3e-12 * (t - 1e-9) / 40e-9)
    at = np.array([5e-9, 21e-9, 41e-9])
    assert np.allclose(loop.ring_difference(gain, zero, at), 3e-12 * (at - 1e-9) / 40e-9, atol=1e-16)
    # a ring ahead gives the other sign
    gain, zero = rings(lambda t: -2e-12 * np.ones_like(t))
    assert np.allclose(loop.ring_difference(gain, zero, at), -2e-12)
    assert np.allclose(loop.ring_difference(zero, gain, at), 2e-12)


def test_ring_difference_short_or_garbled_fails():
    gain, zero = rings(lambda t: 1e-12 * np.ones_like(t))
    with pytest.raises(MeasurementError):
        loop.ring_difference(gain, zero, [zero[-1] + 1e-9])
    with pytest.raises(MeasurementError):
        loop.ring_difference(gain, zero, [])
    with pytest.raises(MeasurementError):
        loop.ring_difference(np.r_[gain[:10], np.nan, gain[11:]], zero, [5e-9])
    # an edge missing from one run leaves the counts a cycle apart
    with pytest.raises(MeasurementError):
        loop.ring_difference(np.delete(gain, 50), zero, [5e-9, 30e-9])


def test_settled_moves_known_steps():
    # the gain run falls behind at 1.0, 1.0, then gains at 0.5 of 1.36 ps a period, each change settling over 1 ns
    reference = 2e-9 + PERIOD * np.arange(4)
    rates = np.array([1.0, 1.0, -0.5]) * 1.36e-12 / PERIOD

    def lag(t):
        held = np.zeros_like(t)
        for edge, rate, before in zip(reference[:-1], rates, np.r_[0.0, rates[:-1]]):
            inside = (t > edge) & (t <= edge + PERIOD)
            ramp = np.clip((t - edge) / 1e-9, 0, 1)
            held[inside] = (before + (rate - before) * ramp[inside])
        return np.cumsum(held) * DCO

    gain, zero = rings(lag)
    moves = loop.settled_moves(gain, zero, reference, 1.5e-9, PERIOD)
    assert np.allclose(moves, np.array([1.0, 1.0, -0.5]) * 1.36e-12, atol=0.03e-12)
    # read from the edge itself, the settling of each change leaks into the move
    early = loop.settled_moves(gain, zero, reference, 0.0, PERIOD)
    assert abs(early[2] - (-0.5 * 1.36e-12)) > 0.1e-12
    assert np.allclose(loop.settled_moves(zero, gain, reference, 1.5e-9, PERIOD), -moves, atol=0.03e-12)


def test_settled_moves_garbled_fails():
    gain, zero = rings(lambda t: 1e-12 * np.ones_like(t))
    reference = 2e-9 + PERIOD * np.arange(4)
    for settle in (PERIOD, np.nan, -1e-9):
        with pytest.raises(MeasurementError):
            loop.settled_moves(gain, zero, reference, settle, PERIOD)
    with pytest.raises(MeasurementError):
        loop.settled_moves(gain, zero, reference[:1], 1.5e-9, PERIOD)
    with pytest.raises(MeasurementError):
        loop.settled_moves(gain, zero, reference[::-1], 1.5e-9, PERIOD)
    with pytest.raises(MeasurementError):
        loop.settled_moves(gain, zero, reference, 1.5e-9, 0.0)
    with pytest.raises(MeasurementError):
        loop.settled_moves(gain, zero, 2e-9 + PERIOD * np.arange(40), 1.5e-9, PERIOD)


def test_ring_frequency_through_alternating_edges():
    # every other edge half a picosecond early, as the solver's interpolation left them
    edges = 10e-9 + DCO * np.arange(200) - 0.45e-12 * (np.arange(200) % 2)
    window = (10e-9 + 3.2 * DCO, 10e-9 + 75.5 * DCO)
    assert loop.ring_frequency(edges, *window) == pytest.approx(1 / DCO, rel=5e-6)
    # first and last edges alone miss by about 0.1 of a code of 0.034%
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    assert abs((inside.size - 1) / (inside[-1] - inside[0]) * DCO - 1) > 2.5e-5
    slower = 10e-9 + 1.001 * DCO * np.arange(200)
    assert loop.ring_frequency(slower, *window) == pytest.approx(1 / (1.001 * DCO), rel=1e-9)


def test_ring_frequency_garbled_fails():
    edges = 10e-9 + DCO * np.arange(50)
    with pytest.raises(MeasurementError):
        loop.ring_frequency(edges, 20e-9, 10e-9)
    with pytest.raises(MeasurementError):
        loop.ring_frequency(edges, 10e-9, 10.3e-9)
    with pytest.raises(MeasurementError):
        loop.ring_frequency(np.r_[edges[:5], np.nan, edges[6:]], 10e-9, 20e-9)
    with pytest.raises(MeasurementError):
        loop.ring_frequency(edges, np.nan, 20e-9)


@pytest.mark.parametrize("excess", [0.3, -0.3, 0.05, 0.0])
def test_preset_error_in_codes(excess):
    target = 4.5625e9
    assert loop.preset_error(target * (1 + excess * STEP), target, STEP) == pytest.approx(excess, abs=1e-9)
    # a ring 0.1% fast is about three codes high, and its inverse about as low
    assert loop.preset_error(1.001 * target, target, STEP) == pytest.approx(2.94, abs=0.01)
    assert loop.preset_error(target, 1.001 * target, STEP) == pytest.approx(-2.94, abs=0.01)


@pytest.mark.parametrize("values", [(np.nan, 4.5e9, STEP), (4.5e9, 0.0, STEP), (4.5e9, 4.5e9, 0.0),
                                    (4.5e9, 4.5e9, -STEP), (-4.5e9, 4.5e9, STEP), (4.5e9, np.inf, STEP)])
def test_preset_error_garbled_fails(values):
    with pytest.raises(MeasurementError):
        loop.preset_error(*values)


def test_word_parts_sixteen_bits():
    assert loop.word_parts(18.25) == (18, 16384)
    assert loop.word_parts(16 + 1 / 64) == (16, 1024)
    assert loop.word_parts(18.2515) == (18, 16482)
    assert loop.word_parts(18.9999999) == (19, 0)
    for word in (np.nan, "18.25x", None, 15.99, 20.01):
        with pytest.raises(MeasurementError):
            loop.word_parts(word)


def test_dtc_code_follows_the_residue():
    # G (1 - r) at 18.25 with G = 133: r of 1/4, 1/2, 3/4 and 0, and again
    assert [loop.dtc_code(18.25, 133, step) for step in range(1, 9)] == [100, 67, 33, 133] * 2
    assert [loop.dtc_code(18.75, 133, step) for step in range(1, 5)] == [33, 67, 100, 133]
    # a word a little above 18.25 leaves the residue higher, so the code lower, as the steps go on
    assert loop.dtc_code(18.3, 133, 1) == 93
    assert loop.dtc_code(18.2515, 104, 1) == 78
    assert loop.dtc_code(18.0, 133, 3) == 133


def test_dtc_code_garbled_fails():
    for gain, step in ((256, 1), (-1, 1), (133.0, 1), (133, 0), (133, 1.5)):
        with pytest.raises(MeasurementError):
            loop.dtc_code(18.25, gain, step)
    with pytest.raises(MeasurementError):
        loop.dtc_code("x", 133, 1)
