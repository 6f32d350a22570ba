from pathlib import Path

import numpy as np
import pytest

from benches.loop import divider_fit
from benches.loop.balance import FINE_POINTS, code_balances, fine_brackets, loop_codes
from benches.loop.divider_fit import edge_delay, read_window
from mayvane.waveform import MeasurementError

PERIOD = 1 / 4.5625e9


def test_loop_codes_follow_the_modulator():
    assert loop_codes(18.25, 133) == [100, 67, 33, 133]
    assert loop_codes(18.25, 140) == [105, 70, 35, 140]
    assert loop_codes(18.5, 100) == [50, 100]
    assert len(loop_codes(16 + 1 / 64, 128)) == 64


@pytest.mark.parametrize("word, gain", [(18.0, 133), (15.5, 133), (18.25, 0), (18.25, 256), (18.25, 13.3),
                                        ("18.25", 133)])
def test_loop_codes_refuse_bad_settings(word, gain):
    with pytest.raises((MeasurementError, TypeError)):
        loop_codes(word, gain)


def record(balances, lags, flipped=()):
    """A decision record with a known balance for each code: +1 below it, -1 above."""
    codes, all_lags, verdicts, resolution = [], [], [], []
    for code, balance in balances.items():
        for index, lag in enumerate(lags):
            verdict = 1 if lag < balance else -1
            if (code, index) in flipped:
                verdict = -verdict
            codes.append(code)
            all_lags.append(lag)
            verdicts.append(verdict)
            resolution.append(10e-12 + 1e-24 / (abs(lag - balance) + 1e-13))
    return codes, all_lags, verdicts, resolution


def test_code_balances_known_record():
    lags = np.linspace(-6e-12, 6e-12, 25)
    found = code_balances(*record({100: -1.25e-12, 67: 0.25e-12, 133: 2.75e-12}, lags))
    assert found[100] == pytest.approx(-1.25e-12, abs=0.26e-12)
    assert found[67] == pytest.approx(0.25e-12, abs=0.26e-12)
    assert found[133] == pytest.approx(2.75e-12, abs=0.26e-12)
    # swapped balances swap the answers
    found = code_balances(*record({100: 2.75e-12, 133: -1.25e-12}, lags))
    assert found[100] > 2e-12 and found[133] < -1e-12


def test_code_balances_one_sign_fails():
    lags = np.linspace(-6e-12, 6e-12, 13)
    codes, lags, verdicts, resolution = record({100: 0.0, 33: 0.0}, lags)
    verdicts = [1 if code == 33 else verdict for code, verdict in zip(codes, verdicts)]
    with pytest.raises(MeasurementError):
        code_balances(codes, lags, verdicts, resolution)


def test_code_balances_garbled_fails():
    codes, lags, verdicts, resolution = record({100: 0.0}, np.linspace(-6e-12, 6e-12, 13))
    with pytest.raises(MeasurementError):
        code_balances(codes[:-1], lags, verdicts, resolution)
    with pytest.raises(MeasurementError):
        code_balances([], [], [], [])
    with pytest.raises(MeasurementError):
        code_balances(codes, lags[:-1] + [np.nan], verdicts, resolution)
    with pytest.raises(MeasurementError):
        code_balances(codes, lags, verdicts[:-1] + [2], resolution)
    # decisions that do not follow the lag
    scrambled = [verdict * (-1) ** k for k, verdict in enumerate(verdicts)]
    with pytest.raises(MeasurementError):
        code_balances(codes, lags, scrambled, resolution)


def divider(read_after, ratios_before, changes, olds, news, delay=0.0):
    """Edges of an ideal divider that takes p if it changes within read_after of the interval's start."""
    tap = 0.1e-9 + PERIOD * np.arange(2000)
    index, out = 10, []
    while index < tap.size - 40:
        out.append(tap[index] + delay)
        before = [new for time, new in zip(changes, news) if time <= tap[index] + delay + read_after]
        index += 16 + (before[-1] if before else ratios_before - 16)
    return np.array(out), tap


def schedule(first, count, step):
    changes = first + np.arange(count) * (18.5 * PERIOD * (1 + step))
    olds = [2 if k % 2 == 0 else 3 for k in range(count)]
    news = [3 if k % 2 == 0 else 2 for k in range(count)]
    return changes, olds, news


@pytest.mark.parametrize("read_after", [2.9e-9, 3.3e-9])
def test_read_window_known_point(read_after):
    changes, olds, news = schedule(3e-9, 40, 1 / 30)
    out, tap = divider(read_after, 18, changes, olds, news)
    window = read_window(out, tap, changes, olds, news, PERIOD)
    for taken, late in window.values():
        assert taken <= read_after < late
        assert late - taken < 0.55e-9


def test_read_window_without_a_crossing_fails():
    changes, olds, news = schedule(3e-9, 12, 0.0)
    out, tap = divider(10e-9, 18, changes, olds, news)
    with pytest.raises(MeasurementError):
        read_window(out, tap, changes, olds, news, PERIOD)


def test_read_window_garbled_fails():
    changes, olds, news = schedule(3e-9, 40, 1 / 30)
    out, tap = divider(3e-9, 18, changes, olds, news)
    with pytest.raises(MeasurementError):
        read_window(out, tap, changes[:-1], olds, news, PERIOD)
    with pytest.raises(MeasurementError):
        read_window(out, tap, [], [], [], PERIOD)
    with pytest.raises(MeasurementError):
        read_window(out[::-1], tap, changes, olds, news, PERIOD)
    # counts that neither value gives
    with pytest.raises(MeasurementError):
        read_window(out, tap, changes, [5] * len(olds), [7] * len(news), PERIOD)


def test_edge_delay_known_and_ordered():
    tap = 0.1e-9 + PERIOD * np.arange(100)
    assert edge_delay(tap[[20, 38, 56]] + 91e-12, tap) == pytest.approx(91e-12)
    assert edge_delay(tap[[20, 38]] + 30e-12, tap) < edge_delay(tap[[20, 38]] + 60e-12, tap)
    # through the first cell, a delay beyond a tap period
    cell = tap[[20, 38]] + 40e-12
    assert edge_delay(cell + 250e-12, tap, cell) == pytest.approx(290e-12)
    with pytest.raises(MeasurementError):
        edge_delay([0.05e-9], tap)


def pulses(time, rises, width=50e-12, vdd=0.7):
    high = np.zeros_like(time)
    for rise in rises:
        high[(time >= rise) & (time < rise + width)] = vdd
    return high


def levels(time, changes, values, start, bit=0, vdd=0.7):
    """Bit `bit` of a value that starts at start and steps to each value at its change."""
    level = np.full_like(time, vdd * ((start >> bit) & 1))
    for change, value in zip(changes, values):
        level[time >= change] = vdd * ((value >> bit) & 1)
    return level


def fit_run(monkeypatch, delay, read_point, first_index=40, drop_change=False, corner="tt", caps=None):
    """Loop fit on made-up waveforms: an ideal divider released at tap edge first_index whose output
    edge follows its launching tap edge by delay (its first cell 20 ps after each tap edge), and
    that takes p changed up to read_point after its output edge."""
    time = np.arange(0, 60e-9, 1e-12)
    tap = divider_fit.TAP_DELAY + np.arange(300) * PERIOD
    asked = []

    def deck(standin, period, changes, stop=None, values=None, **keywords):
        asked.append((list(changes), list(values or [])))
        return "", min(stop, time[-1])

    def run(text, folder, name, stop, steps):
        if caps is not None:
            caps.append(steps)
        changes, values = asked[-1]
        index, out = first_index, []
        while index < tap.size - 30:
            out.append(tap[index] + delay)
            before = [value for change, value in zip(changes, values) if change <= out[-1] + read_point]
            index += 16 + (before[-1] if before else divider_fit.LOW_P)
        seen = changes[:-1] if drop_change else changes
        keep = time <= stop
        return {"time": time[keep], "v(tap)": pulses(time, tap, PERIOD / 2)[keep],
                "v(out)": pulses(time, np.array(out))[keep], "v(xdut.fo0)": pulses(time, tap + 20e-12)[keep],
                "v(p0)": levels(time, seen, values[:len(seen)], divider_fit.LOW_P)[keep]}

    monkeypatch.setattr(divider_fit, "deck", deck)
    monkeypatch.setattr(divider_fit.spice, "run_stepped", run)
    return divider_fit.loop_fit(Path("."), 0.7, 1 / PERIOD, corner)


@pytest.mark.parametrize("delay", [89e-12, 125e-12])
@pytest.mark.parametrize("read, past", [(0, 0.25), (0, -0.3), (1, 0.1)])
def test_loop_fit_known_read_and_delay(monkeypatch, delay, read, past):
    # a divider that takes p up to `past` periods after the stand-in's read at `read`
    found = fit_run(monkeypatch, delay, divider_fit.standin_read_offset(read, PERIOD, delay) + past * PERIOD)
    assert found["delay"] == pytest.approx(delay, abs=1e-12)
    assert found["read"] == read
    assert abs(found["residual"] + past * PERIOD) <= 0.3 * PERIOD


def test_loop_fit_step_caps_by_corner(monkeypatch):
    for corner, expected in (("fast", ("2p", "1.5p")), ("slow", divider_fit.STEPS)):
        caps = []
        fit_run(monkeypatch, 89e-12, divider_fit.standin_read_offset(0, PERIOD, 89e-12), corner=corner, caps=caps)
        assert caps == [expected, expected]


def test_loop_fit_later_than_the_standin_fails(monkeypatch):
    with pytest.raises(MeasurementError):
        fit_run(monkeypatch, 89e-12, divider_fit.standin_read_offset(0, PERIOD, 89e-12) + 0.9 * PERIOD)


def test_loop_fit_missing_change_or_edge_fails(monkeypatch):
    with pytest.raises(MeasurementError):
        fit_run(monkeypatch, 89e-12, 3.5e-9, drop_change=True)
    # no output edge before the release run stops
    with pytest.raises(MeasurementError):
        fit_run(monkeypatch, 89e-12, 3.5e-9, first_index=200)


def test_read_plan_offsets_about_the_read_at_zero():
    changes, olds, news = divider_fit.read_plan(9e-9, PERIOD, 89e-12)
    assert len(changes) == divider_fit.READ_TRIALS
    assert olds[0] == divider_fit.LOW_P and news[0] == divider_fit.HIGH_P and olds[1] == divider_fit.HIGH_P
    first = changes[0] - 9e-9 - divider_fit.standin_read_offset(0, PERIOD, 89e-12)
    assert first == pytest.approx(divider_fit.READ_FIRST * PERIOD)
    # the second interval starts 16 + HIGH_P periods later (an early change is planned as taken)
    second = changes[1] - 9e-9 - (16 + divider_fit.HIGH_P) * PERIOD - divider_fit.standin_read_offset(0, PERIOD, 89e-12)
    assert second == pytest.approx((divider_fit.READ_FIRST + divider_fit.READ_STEP) * PERIOD)


def test_fitted_read_known_both_orders_and_garbled():
    point = divider_fit.standin_read_offset(0, PERIOD, 89e-12) + 0.2 * PERIOD
    windows = [(2, 3), (point - 0.3 * PERIOD, point + 0.3 * PERIOD)], [(3, 2), (point - 0.1 * PERIOD, point + 0.5 * PERIOD)]
    for order in (windows, windows[::-1]):
        read, residual = divider_fit.fitted_read(dict(order), PERIOD, 89e-12)
        assert read == 0
        # the common span is point - 0.1 to point + 0.3 periods: its middle is 0.1 period past point
        assert residual == pytest.approx(-0.3 * PERIOD)
    with pytest.raises(MeasurementError):
        divider_fit.fitted_read({}, PERIOD, 89e-12)
    # directions that leave no common point
    with pytest.raises(MeasurementError):
        divider_fit.fitted_read({(2, 3): (1e-9, 2e-9), (3, 2): (2.5e-9, 3e-9)}, PERIOD, 89e-12)


WIRING = Path(__file__).resolve().parent / "cases" / "divider_standin_ideal.sp"


def standin_run(tmp_path, name, changes, values, read, delay, stop):
    text, stop = divider_fit.deck(True, PERIOD, changes, read=read, delay=delay, wiring=WIRING, values=values,
                                  stop=stop)
    return divider_fit.spice.run_stepped(text, tmp_path, name, stop, divider_fit.STEPS)


@pytest.mark.parametrize("read, delay", [(0, 89e-12), (2, 0.0)])
def test_standin_takes_p_before_its_read_edge(tmp_path, read, delay):
    """The stand-in at each read count, measured as the loop bench measures the transistor divider,
    fits that read count."""
    out, _, _ = divider_fit.output_edges(standin_run(tmp_path, "held", [], [], read, delay, 13.5e-9), 0.7)
    changes, olds, news = divider_fit.read_plan(out[0], PERIOD, delay)
    vectors = standin_run(tmp_path, "read", changes, news, read, delay, changes[-1] + 24 * PERIOD)
    out, tap, first = divider_fit.output_edges(vectors, 0.7)
    assert first is None
    window = read_window(out, tap, divider_fit.p_changes(vectors, 0.7, len(changes)), olds, news, PERIOD)
    assert edge_delay(out[1:], tap) == pytest.approx(delay, abs=5e-12)
    assert divider_fit.fitted_read(window, PERIOD, delay)[0] == read


def test_standin_counts_sixteen_at_p_zero(tmp_path):
    """At read 0 and p = 0 the stand-in ends its interval on the read edge: every interval counts 16."""
    out, _, _ = divider_fit.output_edges(standin_run(tmp_path, "zero", [3e-9], [0], 0, 89e-12, 20e-9), 0.7)
    assert out.size >= 3
    assert np.round(np.diff(out) / PERIOD, 3) == pytest.approx(16.0)


def test_fine_brackets_span_each_codes_split():
    lags = [-4e-12, -2e-12, 0.0, 2e-12, 4e-12]
    codes, measured, verdicts, _ = record({100: -1.25e-12, 67: 0.25e-12}, lags)
    # measured lags 0.1 ps later than asked: the fine lags are asked 0.1 ps earlier
    asked = [lag - 0.1e-12 for lag in measured]
    brackets = fine_brackets(codes, asked, measured, verdicts)
    assert sorted(brackets) == [67, 100]
    assert len(brackets[100]) == FINE_POINTS
    assert brackets[100][0] == pytest.approx(-2.1e-12) and brackets[100][-1] == pytest.approx(-0.1e-12)
    assert brackets[67][0] == pytest.approx(-0.1e-12) and brackets[67][-1] == pytest.approx(1.9e-12)


def test_fine_brackets_fail_without_a_crossing():
    lags = [-4e-12, -2e-12, 0.0, 2e-12, 4e-12]
    codes, measured, verdicts, _ = record({100: 5e-12, 67: 0.25e-12}, lags)
    with pytest.raises(MeasurementError, match="code 100"):
        fine_brackets(codes, measured, measured, verdicts)
    codes, measured, verdicts, _ = record({67: 0.25e-12}, lags)
    with pytest.raises(MeasurementError):
        fine_brackets(codes[:-1], measured, measured, verdicts)
    with pytest.raises(MeasurementError):
        fine_brackets(codes, measured, measured[:-1] + [np.nan], verdicts)


def test_code_drive_changes_bits_on_the_fall_before_each_code():
    from benches.loop import balance
    from mayvane.driver import Driver

    lines = "\n".join(balance.code_drive([5, 4, 4, 132], Driver(edge=8e-12, resistance=4000.0))).splitlines()
    sources = {line.split()[1]: line for line in lines if line.startswith("vdrive_")}
    assert len(sources) == 8
    # bit 0 falls for code 4 (n = 1), bit 7 rises for code 132 (n = 3), bit 2 never changes
    fall = balance.START - 0.5 * balance.PERIOD
    rise = balance.START + 1.5 * balance.PERIOD
    assert "%.12g {vdd} %.12g 0" % (fall, fall + 8e-12) in sources["code0_drive"]
    assert "%.12g 0 %.12g {vdd}" % (rise, rise + 8e-12) in sources["code7_drive"]
    assert sources["code2_drive"].endswith("pwl(0 {vdd})")
    assert "rdrive_code3 code3_drive code3 4000.0" in lines


def test_code_drive_without_codes_fails():
    from benches.loop.balance import code_drive
    from mayvane.driver import Driver

    with pytest.raises(MeasurementError):
        code_drive([], Driver(edge=8e-12, resistance=4000.0))
    with pytest.raises(MeasurementError):
        code_drive([300], Driver(edge=8e-12, resistance=4000.0))


def test_balance_deck_starts_the_reference_at_its_first_code(monkeypatch):
    from benches.loop import balance
    from mayvane.driver import Driver

    monkeypatch.setattr(balance.spice, "header", lambda: "* header\n")
    kit = Driver(edge=8e-12, resistance=4000.0)
    lines = balance.deck([5, 4], [0.0, 1e-12], [150e-12] * 2, 20e-12, 10e-9, kit, (0.02, 0.01, -0.05)).splitlines()
    preset = next(line for line in lines if line.startswith(".ic"))
    assert "v(xdtc.amp)=0.02" in preset and "v(xdtc.hold0)={vdd}" in preset and "v(xdtc.hold1)=0" in preset
    assert "v(xdtc.sense)" in next(line for line in lines if line.startswith(".save"))
    assert not any(line.startswith(".ic") for line in balance.deck([5], [0.0], [0.0], 0.0, 6e-9, kit).splitlines())
    assert balance.FIRST_EDGE == balance.START - 10e-12
