import numpy as np
import pytest

from benches.logic import cases
from benches.logic.__main__ import Tally
from mayvane import registers
from mayvane.model_deck import FIRST_EDGE, REFERENCE_PERIOD, every_compare, logged, recovery
from mayvane.spice import SimulationError
from mayvane.waveform import MeasurementError

CASE = cases.PARAMETERS


def test_status_and_calibration_fields_known_answers():
    # 3 losses, 1 time-out, cause 4 (watchdog), running, not locked
    assert registers.status(3 << 8 | 1 << 5 | 4 << 2 | 2) == {"locked": 0, "running": 1, "cause": 4, "timeouts": 1,
                                                               "losses": 3}
    # cause 2 against 1 tells a rail loss from a count loss
    assert registers.status(2 << 2 | 1)["cause"] == 2 and registers.status(1 << 2)["cause"] == 1
    assert registers.calibration(0b10101) == {"cal_fail": 1, "settled": 0, "saturated": 1, "unexcited": 0,
                                              "calibrate": 1}
    assert registers.calibration(0b00010)["settled"] == 1
    for bad in (-1, 1 << 16, 2.0, None, True):
        with pytest.raises(MeasurementError):
            registers.status(bad)


def test_register_history_and_last_read_in_either_order():
    reads = [(70, registers.STATUS, 5), (38, registers.STATUS, 1), (39, registers.FOUND, 23), (71, registers.FOUND, 22)]
    assert registers.history(reads, registers.STATUS) == [(38, 1), (70, 5)]
    assert registers.last(reads, registers.STATUS) == 5
    assert registers.last(list(reversed(reads)), registers.FOUND) == 22
    assert registers.last(reads, registers.STATUS, after=38) == 5
    with pytest.raises(MeasurementError):
        registers.last(reads, registers.STATUS, after=70)
    with pytest.raises(MeasurementError):
        registers.history(reads, 3)


def test_logged_events_and_reads(tmp_path):
    (tmp_path / "run.log").write_text(" Reference value :  5.2e-07pll_cosim: edge 133   lock\n"
                                      "pll_cosim: edge 160 read 6 4097\npll_cosim: edge 161 read 7 23\n"
                                      "pll_cosim: edge 1026 timeout\n")
    events, reads = logged(tmp_path, "run")
    assert events == [(133, "lock"), (1026, "timeout")]
    assert reads == [(160, 6, 4097), (161, 7, 23)]

    (tmp_path / "cut.log").write_text("pll_cosim: edge 160 read 6 4097\npll_cosim: edge 161 read 7\n")
    with pytest.raises(SimulationError):
        logged(tmp_path, "cut")
    with pytest.raises(SimulationError):
        logged(tmp_path, "missing")


def vectors_of(edges, lag, hold, extra=None):
    """Vectors with lag (ps) and hold stepping at each reference edge, for `edges` edges."""
    time = np.arange(0, FIRST_EDGE + (edges + 1) * REFERENCE_PERIOD, 50e-12)
    cycle = np.clip(np.floor((time - FIRST_EDGE) / REFERENCE_PERIOD).astype(int), 0, edges)
    vectors = {"time": time, "v(lag)": np.asarray(lag, dtype=float)[cycle],
               "v(hold)": np.asarray(hold, dtype=float)[cycle]}
    for name, values in (extra or {}).items():
        vectors[name] = np.asarray(values, dtype=float)[cycle]
    return vectors


def test_every_compare_samples_each_edge():
    lag = np.arange(101) * 0.5
    hold = (np.arange(101) < 4).astype(float)
    edges, errors, held = every_compare(vectors_of(100, lag, hold), FIRST_EDGE + 100 * REFERENCE_PERIOD)
    assert edges[0] == pytest.approx(FIRST_EDGE + REFERENCE_PERIOD + 5e-12)
    assert errors[9] == pytest.approx(5e-12) and errors.size == 99
    assert list(held[:4]) == [True, True, True, False]


def test_recovery_with_a_peak_limit():
    edges = FIRST_EDGE + 5e-12 + REFERENCE_PERIOD * np.arange(1, 300)
    errors = np.zeros(299)
    errors[100] = 12e-12
    held = np.zeros(299, dtype=bool)
    upset = edges[40]
    # the mean passes over one 12 ps error, a 10 ps peak limit does not
    assert recovery(edges, errors, held, upset) == pytest.approx(edges[60] - upset)
    assert recovery(edges, errors, held, upset, peak_limit=10e-12) == pytest.approx(edges[101] - upset)


def test_settle_and_first_release_of_a_run():
    lag = np.concatenate((np.full(10, 300.0), np.linspace(40, 0, 30), np.zeros(161)))
    hold = (np.arange(201) < 8).astype(float)
    run = cases.Run(vectors_of(200, lag, hold), FIRST_EDGE + 200 * REFERENCE_PERIOD, [], [])
    release = cases.first_release(run)
    assert release == pytest.approx(cases.edge_time(8) + 5e-12)

    # compares from edge 8 are off by 300 ps up to edge 9, then 40 ps falling to 0 at edge 39
    back = cases.settle(run, release)
    assert 10 * REFERENCE_PERIOD < back < 40 * REFERENCE_PERIOD
    assert cases.settle(run, release, scale=1.0) == back
    assert cases.settle(run, release, until=cases.edge_time(100)) is None

    never = cases.Run(vectors_of(200, lag, np.zeros(201)), run.stop, [], [])
    with pytest.raises(MeasurementError):
        cases.first_release(never)


def test_bus_and_gear_of_a_run():
    band = np.full(51, 23)
    band[20:] = 32
    extra = {"v(band%d)" % bit: (band >> bit) & 1 for bit in range(6)}
    extra.update({"v(gear1)": np.ones(51), "v(gear0)": (np.arange(51) >= 30).astype(float)})
    fine = np.full(51, 250)
    cells = np.full(51, 2)
    cells[35:] = 4
    extra.update({"v(fine%d)" % bit: (fine >> bit) & 1 for bit in range(8)})
    extra.update({"v(unary%d)" % cell: (cells > cell).astype(float) for cell in range(4)})
    run = cases.Run(vectors_of(50, np.zeros(51), np.zeros(51), extra), FIRST_EDGE + 50 * REFERENCE_PERIOD,
                    [(12, "lock"), (25, "loss"), (26, "unlock"), (40, "lock")], [])
    assert run.codes("band", 6, 19) == 23 and run.codes("band", 6, 20) == 32
    assert run.gear(29) == 2 and run.gear(30) == 3
    # two cells on is the binary code itself, four on is two codes up
    assert run.fine(34) == 250 and run.fine(35) == 252
    assert run.edges_of("lock") == [12, 40] and run.edges_of("lock", after=13) == [40]
    assert run.edges_of("lock", before=12) == []


def test_case_file_loads_and_its_fit_places_the_lock_code():
    table = cases.load()
    assert table["band"] in range(64) and 1 <= table["track_gain"] < 4096
    suite = cases.Cases(table)
    code = suite.lock_code(cases.WORD)
    assert 0 < code < 255
    assert suite.fit.frequency(table["band"], code) == pytest.approx(cases.WORD / REFERENCE_PERIOD, rel=1e-9)

    # every case has its own name and a stop past its own upsets
    names = [case[0] if isinstance(case, tuple) else case.name for case in suite.all()]
    assert len(names) == len(set(names))


def test_case_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cases.load(tmp_path / "none.toml")
    text = CASE.read_text()
    (tmp_path / "garbled.toml").write_text(text.replace("[deck]", "[deck"))
    with pytest.raises(MeasurementError):
        cases.load(tmp_path / "garbled.toml")
    (tmp_path / "short.toml").write_text("\n".join(line for line in text.splitlines()
                                                   if not line.startswith("dtc_lsb")))
    with pytest.raises(MeasurementError):
        cases.load(tmp_path / "short.toml")
    (tmp_path / "band.toml").write_text(text.replace("band = ", "band = 7", 1))
    with pytest.raises(MeasurementError):
        cases.load(tmp_path / "band.toml")


def test_word_of_rounds_to_the_fraction_step():
    assert cases.word_of(18.25 / REFERENCE_PERIOD) == 18.25
    assert cases.word_of((18 + 1 / 64 + 0.4 / 65536) / REFERENCE_PERIOD) == 18 + 1 / 64
    assert cases.word_of((18 + 1 / 64 + 0.6 / 65536) / REFERENCE_PERIOD) == 18 + 1 / 64 + 1 / 65536


def test_tally_counts_failures_but_not_known_misses(capsys):
    tally = Tally({"rail.relock": "a reason"})
    check = tally.checker("rail")
    check("relock", False, "not settled")
    check("search", True, "band 32")
    tally.checker("write")("relock", False, "not settled")
    assert tally.failures == 1 and tally.misses == ["rail.relock"]
    out = capsys.readouterr().out
    assert "check rail.relock: known miss (a reason)" in out and "check write.relock: FAIL" in out


def test_short_dtc_judge_flags_a_lock_and_a_missing_flag():
    suite = cases.Cases(cases.load())
    case = suite.short_dtc()
    failed = []

    def check(name, passed, detail):
        if not passed:
            failed.append(name)

    flagged = [(600, registers.CALIBRATION, 0b10101), (601, registers.DTC_GAIN, 255 * 256),
               (599, registers.STATUS, 2)]
    run = cases.Run(None, case.stop, [], flagged)
    assert suite.judge_short(case, run, check) == {"calibration_short_cal_fail": 1} and failed == []

    # lock reported once, or the calibration never flagged: each fails its own check
    run = cases.Run(None, case.stop, [(210, "lock")], flagged)
    suite.judge_short(case, run, check)
    assert failed == ["never_locked"]
    failed.clear()
    run = cases.Run(None, case.stop, [], [(600, registers.CALIBRATION, 0b00010), (601, registers.DTC_GAIN, 150 * 256),
                                          (599, registers.STATUS, 3)])
    suite.judge_short(case, run, check)
    assert failed == ["flagged", "never_locked"]
    with pytest.raises(MeasurementError):
        suite.judge_short(case, cases.Run(None, case.stop, [], []), check)
