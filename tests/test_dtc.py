import numpy as np
import pytest

from mayvane.dtc import (edge_jitter, extra_edges, fixed_point, linearity, pair_delays, preset_lines, settle_reference,
                         slow_states, solve_preset, start_error)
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


# settled start

class Reference:
    """A linear stand-in for the reference: a cycle map toward SETTLED with the given eigenvalues, and a
    start map from a preset through a supply ramp, with offsets and cross terms as the real one has."""

    SETTLED = np.array([0.3375, 0.3097, 0.3886])
    RAMP = np.array([[1.0, 0.0, 0.0], [-0.47, 0.136, 0.0], [1.02, -1.10, 0.61]])
    OFFSET = np.array([0.316, 0.318, 0.388])

    def __init__(self, poles=(0.7, -0.3, 0.1), curve=0.0):
        basis = np.array([[1.0, 0.3, 0.1], [-0.4, 1.0, 0.2], [0.5, -0.2, 1.0]])
        self.cycle = basis @ np.diag(poles) @ np.linalg.inv(basis)
        self.curve = curve
        self.runs = []

    def first(self, preset):
        return self.OFFSET + self.RAMP @ np.asarray(preset)

    def run(self, preset, cycles):
        self.runs.append(cycles)
        states = [self.first(preset)]
        for _ in range(cycles):
            error = states[-1] - self.SETTLED
            states.append(self.SETTLED + self.cycle @ error + self.curve * error ** 2)
        return np.array(states)


@pytest.mark.parametrize("poles", [(0.7, -0.3, 0.0), (0.8, 0.05, 0.0), (-0.5, 0.45, 0.0)])
def test_fixed_point_of_two_mode_maps(poles):
    # the third mode, at zero, is gone after the first state
    states = Reference(poles).run(np.zeros(3), 6)
    assert fixed_point(states[1:]) == pytest.approx(Reference.SETTLED, abs=1e-9)


def test_fixed_point_of_a_third_fast_mode_after_two_cycles():
    # the first states are 20 to 70 mV off; a third mode at 0.1 leaves well under 0.1 mV
    states = Reference((0.7, -0.3, 0.1)).run(np.zeros(3), 8)
    assert fixed_point(states[2:]) == pytest.approx(Reference.SETTLED, abs=2e-5)
    assert np.max(np.abs(states[-1] - Reference.SETTLED)) > 1e-4


def test_fixed_point_of_a_ringing_pair():
    # a complex pair, as the reference has at the fast corner
    reference = Reference()
    rotation = 0.6 * np.array([[np.cos(2.0), -np.sin(2.0), 0.0], [np.sin(2.0), np.cos(2.0), 0.0], [0.0, 0.0, 0.0]])
    reference.cycle = rotation
    states = reference.run(np.zeros(3), 8)
    assert fixed_point(states[1:]) == pytest.approx(Reference.SETTLED, abs=1e-9)


def test_fixed_point_of_settled_states_is_the_last():
    states = np.tile(Reference.SETTLED, (5, 1))
    assert fixed_point(states) == pytest.approx(Reference.SETTLED)


def test_fixed_point_rejects_bad_input():
    with pytest.raises(MeasurementError):
        fixed_point(np.zeros((2, 3)))
    with pytest.raises(MeasurementError):
        fixed_point([[0.1, 0.2, np.nan]] * 4)
    with pytest.raises(MeasurementError):
        # a growing sequence has no fixed point near it
        fixed_point(np.outer(1.5 ** np.arange(6), [1e-3, 2e-3, -1e-3]))


def test_solve_preset_lands_on_target_through_the_ramp():
    reference = Reference()
    target = Reference.SETTLED
    preset, _ = solve_preset(lambda trial: reference.first(trial), target, target - reference.first(np.zeros(3)))
    assert reference.first(preset) == pytest.approx(target, abs=1e-7)
    assert preset == pytest.approx(np.linalg.solve(Reference.RAMP, target - Reference.OFFSET), abs=1e-6)


def test_solve_preset_that_cannot_converge_fails():
    with pytest.raises(MeasurementError):
        solve_preset(lambda trial: np.full(3, 0.3) + 1e-3 * np.sin(trial * 1e4), np.full(3, 0.5), np.zeros(3))


def test_settle_reference_starts_settled():
    reference = Reference(curve=0.5)
    preset, target = settle_reference(reference.run)
    assert target == pytest.approx(Reference.SETTLED, abs=2e-6)
    assert reference.first(preset) == pytest.approx(Reference.SETTLED, abs=5e-6)

    # a deck from that preset stays settled from its first cycle
    states = reference.run(preset, 4)
    assert np.all(start_error(states, Reference.SETTLED) < 1e-5)


def test_settle_reference_takes_another_pass_on_a_slow_pole():
    # a slow pole and a bent map leave the first fixed point too far off for one pass
    reference = Reference(poles=(0.85, 0.2, 0.0), curve=4.0)
    preset, target = settle_reference(reference.run)
    assert reference.runs.count(5) >= 2
    assert target == pytest.approx(Reference.SETTLED, abs=2e-6)


def test_settle_reference_that_never_settles_fails():
    reference = Reference(poles=(0.85, 0.2, 0.0), curve=4.0)
    with pytest.raises(MeasurementError):
        settle_reference(reference.run, passes=1)


def test_start_error_takes_the_worst_of_each_node_either_sign():
    states = np.array([[1.0, 2.0, 3.0], [1.2, 1.7, 3.0], [0.9, 2.1, 3.05]])
    assert start_error(states, [1.0, 2.0, 3.0]) == pytest.approx([0.2, 0.3, 0.05])
    assert start_error(states[::-1], [1.0, 2.0, 3.0]) == pytest.approx([0.2, 0.3, 0.05])


def test_start_error_rejects_bad_input():
    with pytest.raises(MeasurementError):
        start_error(np.zeros((2, 3)), [0.0, 0.0])
    with pytest.raises(MeasurementError):
        start_error(np.zeros((0, 3)), [0.0, 0.0, 0.0])
    with pytest.raises(MeasurementError):
        start_error([[0.0, np.nan, 0.0]], [0.0, 0.0, 0.0])


def test_slow_states_known_ramps():
    time = np.linspace(0.0, 10.0, 101)
    waves = [time * 0.1, 1.0 - time * 0.05, np.full_like(time, 0.4)]
    rows = slow_states(time, waves, [2.0, 8.0])
    assert rows == pytest.approx(np.array([[0.2, 0.9, 0.4], [0.8, 0.6, 0.4]]))


def test_slow_states_rejects_bad_input():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasurementError):
        slow_states(time, [time, time], [0.5])
    with pytest.raises(MeasurementError):
        slow_states(time, [time, time, time], [1.5])
    with pytest.raises(MeasurementError):
        slow_states(time, [time, time, time * np.nan], [0.5])


def test_preset_lines_names_nodes_and_latches():
    line = preset_lines("xpll.xdtc", "xpll.i_dtc", [0.0213, 0.0105, -0.0157], code=0b10000001)
    assert line.startswith(".ic ")
    assert "v(xpll.xdtc.amp)=0.0213" in line
    assert "v(xpll.i_dtc)=0.0105" in line
    assert "v(xpll.xdtc.sense)=-0.0157" in line and "v(xpll.xdtc.share)=-0.1157" in line
    assert "v(xpll.xdtc.hold7)={vdd}" in line and "v(xpll.xdtc.hold0)={vdd}" in line
    assert "v(xpll.xdtc.hold1)=0 " in line + " "
    assert "hold" not in preset_lines("xdtc", "i_dtc", [0.0, 0.0, 0.0])


def test_preset_lines_rejects_bad_input():
    with pytest.raises(MeasurementError):
        preset_lines("xdtc", "i_dtc", [0.0, 0.0])
    with pytest.raises(MeasurementError):
        preset_lines("xdtc", "i_dtc", [0.0, np.inf, 0.0])
    with pytest.raises(MeasurementError):
        preset_lines("xdtc", "i_dtc", [0.0, 0.0, 0.0], code=256)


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
