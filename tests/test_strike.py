import math
from pathlib import Path

import numpy as np
import pytest

from mayvane import spice, strike
from mayvane.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def ring(periods):
    """Rising zero crossings exactly at the whole-picosecond edges that the periods (in ps) give."""
    edges = np.concatenate([[0], np.cumsum(periods)])
    samples = np.arange(edges[-1] + 1)
    phase = np.interp(samples, edges, np.arange(edges.size))
    return samples * PS, np.mod(phase + 0.5, 1.0) - 0.5, edges


def struck(fortieth, after=222, later=333):
    """Nine cycles of 200 ps and one of 201 ps before the onset, 50 ps into the next cycle; 40 cycles of
    250 ps from the last edge before it, then the cycle in progress 10 ns after the onset and the next."""
    periods = [200] * 9 + [201] + [250] * 39 + [fortieth, after, later, 200]
    time, value, edges = ring(periods)
    return time, value, (edges[10] + 50) * PS


# period change

def test_period_change_known_answer():
    time, value, onset = struck(250)
    change = strike.period_change(time, value, 0.0, onset)
    assert change.prior == pytest.approx(201 * PS, abs=1e-16)
    assert change.period == pytest.approx(222 * PS, abs=1e-16)
    assert change.pct == pytest.approx(100 * (222 / 201 - 1), abs=1e-9)
    assert change.phase == pytest.approx(50 / 201, abs=1e-9)


def test_means_over_cycles():
    time, value, onset = struck(250)
    change = strike.period_change(time, value, 0.0, onset, cycles=3)
    assert change.prior == pytest.approx(601 / 3 * PS, abs=1e-16)
    assert change.period == pytest.approx(755 / 3 * PS, abs=1e-16)
    assert change.phase == pytest.approx(50 / 201, abs=1e-9)
    with pytest.raises(MeasurementError):
        strike.period_change(time, value, 0.0, onset, cycles=4)
    with pytest.raises(MeasurementError):
        strike.period_change(time, value, 0.0, onset, cycles=0)


def test_faster_period_is_negative():
    time, value, onset = struck(250, after=180)
    assert strike.period_change(time, value, 0.0, onset).pct == pytest.approx(100 * (180 / 201 - 1), abs=1e-9)


def test_delay_picks_the_cycle_in_progress():
    time, value, onset = struck(250)
    earlier = strike.period_change(time, value, 0.0, onset, delay=10e-9 - 60 * PS)
    assert earlier.period == pytest.approx(250 * PS, abs=1e-16)


def test_stopped_oscillator_raises():
    time, value, onset = struck(250)
    value = np.where(time > onset + 2e-9, -0.3, value)
    with pytest.raises(MeasurementError, match="stopped"):
        strike.period_change(time, value, 0.0, onset)


def test_short_record_raises():
    time, value, onset = struck(250)
    keep = time < onset + 9e-9
    with pytest.raises(MeasurementError):
        strike.period_change(time[keep], value[keep], 0.0, onset)


def test_onset_before_two_edges_raises():
    time, value, _ = struck(250)
    with pytest.raises(MeasurementError):
        strike.period_change(time, value, 0.0, 150 * PS)


@pytest.mark.parametrize("damage", ["nan", "reversed", "short"])
def test_garbled_waveform_raises(damage):
    time, value, onset = struck(250)
    if damage == "nan":
        value = value.copy()
        value[100] = np.nan
    elif damage == "reversed":
        time = time[::-1]
    else:
        value = value[:-1]
    with pytest.raises(MeasurementError):
        strike.period_change(time, value, 0.0, onset)


def test_delay_must_be_positive():
    time, value, onset = struck(250)
    with pytest.raises(MeasurementError):
        strike.period_change(time, value, 0.0, onset, delay=0)


# recovery

def relaxing(after, before=(200,) * 10, tail=20):
    """A clock struck 50 ps into the cycle after `before`: the periods `after`, then `tail` cycles of 200 ps."""
    time, value, edges = ring(list(before) + list(after) + [200] * tail)
    return time, value, (edges[len(before)] + 50) * PS


# +50, +25, +7.5, +3, -2.5, +1.5, +0.5 and -0.5 % on 200 ps
RELAXING = (300, 250, 215, 206, 195, 203, 201, 199)


@pytest.mark.parametrize("bound, expected", [
    (2.0, 1116), (1.0, 1319), (4.0, 715), (0.4, 1719),
])
def test_recovery_known_answer(bound, expected):
    time, value, onset = relaxing(RELAXING)
    assert strike.recovery(time, value, 0.0, onset, bound) == pytest.approx(expected * PS, abs=1e-16)


def test_recovery_uses_the_mean_before_onset():
    before = (200,) * 4 + (196, 204) * 3
    time, value, onset = relaxing(RELAXING, before=before)
    assert strike.recovery(time, value, 0.0, onset, 2.0, cycles=6) == pytest.approx(1116 * PS, abs=1e-16)
    assert strike.recovery(time, value, 0.0, onset, 2.0, cycles=1) == pytest.approx(1719 * PS, abs=1e-16)


def test_recovery_counts_the_struck_cycle():
    time, value, onset = relaxing([260])
    assert strike.recovery(time, value, 0.0, onset, 2.0) == pytest.approx(210 * PS, abs=1e-16)


def test_recovery_of_an_undisturbed_clock_is_zero():
    time, value, onset = relaxing([202, 198])
    assert strike.recovery(time, value, 0.0, onset, 2.0) == 0.0


def test_recovery_needs_the_hold_after_it():
    time, value, onset = relaxing(RELAXING[:5], tail=11)
    assert strike.recovery(time, value, 0.0, onset, 2.0) == pytest.approx(1116 * PS, abs=1e-16)
    time, value, onset = relaxing(RELAXING[:5], tail=9)
    with pytest.raises(MeasurementError, match="needed"):
        strike.recovery(time, value, 0.0, onset, 2.0)


def test_recovery_of_a_stopped_clock_raises():
    time, value, onset = relaxing(RELAXING)
    value = np.where(time > time[-1] - 1e-9, -0.3, value)
    with pytest.raises(MeasurementError, match="longer"):
        strike.recovery(time, value, 0.0, onset, 2.0)
    value = np.where(time > onset + 100 * PS, -0.3, value)
    with pytest.raises(MeasurementError, match="stopped"):
        strike.recovery(time, value, 0.0, onset, 2.0)


@pytest.mark.parametrize("damage", ["nan", "reversed", "short", "empty", "missing"])
def test_recovery_of_a_garbled_waveform_raises(damage):
    time, value, onset = relaxing(RELAXING)
    if damage == "nan":
        value = value.copy()
        value[-300] = np.nan
    elif damage == "reversed":
        time = time[::-1]
    elif damage == "short":
        value = value[:-1]
    elif damage == "empty":
        time, value = time[:0], value[:0]
    else:
        value = None
    with pytest.raises(MeasurementError):
        strike.recovery(time, value, 0.0, onset, 2.0)


@pytest.mark.parametrize("settings", [
    {"bound_pct": 0}, {"bound_pct": -2.0}, {"bound_pct": float("nan")}, {"bound_pct": 2.0, "hold": 0},
    {"bound_pct": 2.0, "cycles": 0},
])
def test_recovery_rejects_bad_settings(settings):
    time, value, onset = relaxing(RELAXING)
    with pytest.raises(MeasurementError):
        strike.recovery(time, value, 0.0, onset, **settings)


def test_recovery_needs_edges_before_onset():
    time, value, _ = relaxing(RELAXING)
    with pytest.raises(MeasurementError, match="before the onset"):
        strike.recovery(time, value, 0.0, 150 * PS, 2.0)


def test_spread_known_answer():
    time, value, onset = relaxing([201, 199, 202, 197])
    assert strike.spread(time, value, 0.0, onset, onset + 600 * PS) == pytest.approx(1.0, abs=1e-9)
    assert strike.spread(time, value, 0.0, onset, onset + 1200 * PS) == pytest.approx(1.5, abs=1e-9)
    with pytest.raises(MeasurementError, match="no whole period"):
        strike.spread(time, value, 0.0, onset, onset + 100 * PS)
    with pytest.raises(MeasurementError, match="record ends"):
        strike.spread(time, value, 0.0, onset, time[-1] + 1 * PS)


# onset placement

def test_onset_at_quarter_period():
    edges = np.array([0, 200, 401, 603]) * PS
    assert strike.onset_at(edges, 250 * PS, 0.25) == pytest.approx((401 + 201 / 4) * PS, abs=1e-16)
    assert strike.onset_at(edges, 250 * PS, 0.0) == pytest.approx(401 * PS, abs=1e-16)


def test_onset_at_rejects_bad_phase_or_window():
    edges = np.array([0, 200, 401]) * PS
    with pytest.raises(MeasurementError):
        strike.onset_at(edges, 250 * PS, 1.0)
    with pytest.raises(MeasurementError):
        strike.onset_at(edges, 500 * PS, 0.0)
    with pytest.raises(MeasurementError):
        strike.onset_at(edges, -1 * PS, 0.0)


# worst

@pytest.mark.parametrize("changes, expected", [
    ({"a": 0.5, "b": -1.2}, ("b", -1.2)),
    ({"b": -1.2, "a": 0.5}, ("b", -1.2)),
    ({"a": -0.3, "b": 0.7}, ("b", 0.7)),
    ({"b": 0.7, "a": -0.3}, ("b", 0.7)),
    ({("i_unit", "up"): 1.3e-9, ("ref", "down"): 2.1e-9}, (("ref", "down"), 2.1e-9)),
    ({("ref", "down"): 2.1e-9, ("i_unit", "up"): 1.3e-9}, (("ref", "down"), 2.1e-9)),
])
def test_worst_by_magnitude_in_either_order(changes, expected):
    assert strike.worst(changes) == expected


@pytest.mark.parametrize("changes", [{}, {"a": 0.1, "b": float("nan")}, {"a": float("inf")}])
def test_worst_rejects_empty_or_not_finite(changes):
    with pytest.raises(MeasurementError):
        strike.worst(changes)


# source and junction text

def test_source_nodes_follow_polarity():
    peak = 1e-12 / 45e-12
    down = strike.source("x", "net", "down", 1e-9).split()
    up = strike.source("x", "net", "up", 1e-9).split()
    assert down[1:3] == ["net", "0"]
    assert up[1:3] == ["vdd", "net"]
    assert float(down[3].removeprefix("exp(")) == 0
    assert float(down[4]) == pytest.approx(peak, rel=1e-5)
    assert [float(field.rstrip(")")) for field in down[5:]] == pytest.approx([1e-9, 5e-12, 1e-9, 50e-12])


def test_junction_nodes_follow_polarity():
    assert strike.junction("x", "net", "down", 20).split()[1:4] == ["0", "net", strike.JUNCTION]
    assert strike.junction("x", "net", "up", 6).split()[1:5] == ["net", "vdd", strike.JUNCTION, "area=6"]


@pytest.mark.parametrize("call", [
    lambda: strike.source("x", "net", "sideways", 1e-9),
    lambda: strike.source("x", "net", "up", 1e-9, rise=50e-12, fall=5e-12),
    lambda: strike.source("x", "net", "up", 1e-9, charge=0),
    lambda: strike.junction("x", "net", "up", 0),
    lambda: strike.junction("x", "net", "left", 4),
])
def test_bad_strike_settings_raise(call):
    with pytest.raises(MeasurementError):
        call()


@pytest.mark.parametrize("polarity, sign", [("down", -1), ("up", 1)])
def test_exp_source_gives_the_double_exponential(tmp_path, polarity, sign):
    onset, rise, fall = 50e-12, 5e-12, 50e-12
    deck = (CASES / "strike_source.sp").read_text().replace("{source}", strike.source("t", "struck", polarity, onset))
    vectors = spice.run(deck, tmp_path, "source", stop=400e-12)
    time, current = vectors["time"], sign * vectors["v(struck)"]
    since = np.clip(time - onset, 0, None)
    expected = 1e-12 / (fall - rise) * (np.exp(-since / fall) - np.exp(-since / rise))
    assert np.max(np.abs(current - expected)) < 0.005 * np.max(expected)
    charge = np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2)
    assert charge == pytest.approx(1e-12, rel=0.01)
    peak = time[np.argmax(current)] - onset
    assert peak == pytest.approx(math.log(fall / rise) * fall * rise / (fall - rise), abs=0.2e-12)


# drains on a net

def netlist(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("net, down, up", [
    ("shared", {"ntail": 11, "xtop.x1.msink": 5, "xtop.x2.msink": 5}, {"xtop.x1.mstack_2": 4, "xtop.x2.mstack_2": 4}),
    ("xtop.mid", {"xtop.x1.mdown": 2, "xtop.nkeep": 14}, {"xtop.x1.mup": 3}),
    ("xtop.x1.inner", {}, {"xtop.x1.mstack_1": 4, "xtop.x1.mstack_2": 4}),
    ("OUT", {"xtop.x2.mdown": 2}, {"xtop.x2.mup": 3}),
])
def test_diffusions_through_the_hierarchy(net, down, up):
    found = strike.diffusions(netlist("strike_netlist.sp"), net)
    assert dict(found["down"]) == down
    assert dict(found["up"]) == up


def test_diffusions_of_an_absent_net_are_empty():
    assert strike.diffusions(netlist("strike_netlist.sp"), "xtop.nowhere") == {"down": [], "up": []}


@pytest.mark.parametrize("name, match", [
    ("strike_bad_instance.sp", "nodes"),
    ("strike_no_fins.sp", "nfin"),
])
def test_garbled_netlist_raises(name, match):
    with pytest.raises(MeasurementError, match=match):
        strike.diffusions(netlist(name), "out")


@pytest.mark.parametrize("text", [
    ".subckt a x\nM1 x x 0 0 nmos_lvt nfin=1\n",
    ".ends\n",
    "+ nfin=2\n",
    "x1 a b missing\n",
    "M1 out in 0 0 nmos_lvt nfin=two\n",
])
def test_unreadable_netlists_raise(text):
    with pytest.raises(MeasurementError):
        strike.diffusions(text, "out")
