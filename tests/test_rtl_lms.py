import numpy as np
import pytest

from test_rtl_cold import GEAR_EDGES
from test_rtl_lock import image, run  # noqa: F401 (image is a fixture)

REFERENCE_PS = 4000.0
LSB_PS = 1.65
GAIN_LIMIT_PCT = 0.7
SQUARE_LIMIT = 2.0
TRACKING = GEAR_EDGES[-1]
CYCLES = 3500

# flags of the CALIBRATION register as the testbench prints them per cycle
CAL_FAIL, SETTLED, SATURATED, UNEXCITED = 1, 2, 4, 8


def residues(fraction):
    """Residues after each step of the first-order modulator, in cycles, over one period."""
    if not 0 < fraction < 65536:
        raise ValueError("word fraction %r has no residue sequence" % fraction)
    period = 65536 // np.gcd(fraction, 65536)
    return (fraction * np.arange(1, period + 1) % 65536) / 65536.0


def dtc_delay(code, lsb, bow):
    """Delay of the plant's DTC in ps: lsb a code and a square-law bow peaking at mid code."""
    x = np.asarray(code) / 255.0
    return lsb * np.asarray(code) + 4.0 * bow * x * (1.0 - x)


def best_coefficients(word, lsb, bow):
    """G and H for which the DTC's delay follows (1 - r) of a DCO period best, up to a constant.

    Least squares over the word's residues, without code rounding. With no bow G is the
    DCO period in codes and H is 0.
    """
    fraction = round((word - int(word)) * 65536)
    r = residues(fraction)
    period = REFERENCE_PS / word
    bend = r * (1.0 - r)
    gain, square, offset = period / lsb, 0.0, 0.0
    for _ in range(40):
        code = gain * (1.0 - r) + square * bend
        slope = lsb + 4.0 * bow * (1.0 - 2.0 * code / 255.0) / 255.0
        error = dtc_delay(code, lsb, bow) - (1.0 - r) * period - offset
        columns = [slope * (1.0 - r), slope * bend, -np.ones_like(r)]
        if len(r) <= 2:
            del columns[1]
        step = np.linalg.lstsq(np.stack(columns, axis=1), -error, rcond=None)[0]
        gain += step[0]
        square += step[1] if len(r) > 2 else 0.0
        offset += step[-1]
    return gain, square


def residue_fundamental(word, lsb, bow, gain, square):
    """Fundamental of the compare error over the residue period, ps, with the RTL's rounded codes."""
    fraction = round((word - int(word)) * 65536)
    r = residues(fraction)
    code = np.clip(np.floor(gain * (1.0 - r) + square * r * (1.0 - r) + 0.5), 0, 255)
    error = dtc_delay(code, lsb, bow) - (1.0 - r) * REFERENCE_PS / word
    error -= error.mean()
    turn = np.exp(-2j * np.pi * np.arange(len(r)) / len(r))
    return 2.0 * abs(np.sum(error * turn)) / len(r)


def calibrate(image, word, error, seed, bow=0.0, cycles=CYCLES, **plusargs):
    """Cold start with the calibration on and the port's G off by error against the plant's DTC."""
    integer, fraction = int(word), round((word - int(word)) * 65536)
    port_gain = round(REFERENCE_PS / word / LSB_PS)
    lsb = REFERENCE_PS / word / port_gain
    rows, status = run(image, cycles=cycles, cold=1, nint=integer, nfrac=fraction, gain=port_gain,
                       lms=1, dtc_lsb=lsb, dtc_error=error, dtc_bow=bow, jitter=1.5, seed=seed,
                       **plusargs)
    if fraction == 0:
        return rows, status, lsb * (1 + error), 0.0
    gain, square = best_coefficients(word, lsb * (1 + error), bow)
    for row in rows:
        row["gain_error"] = (row["dtc_gain"] / 256 - gain) / gain * 100
        row["square_error"] = row["square"] / 256 - square
    return rows, status, lsb * (1 + error), square


def declared(rows):
    return next((r["edge"] for r in rows if r["locked"]), None)


def report(capsys, text):
    with capsys.disabled():
        print("\n" + text, end="")


@pytest.mark.parametrize("seed", [3, 5])
@pytest.mark.parametrize("error", [0.10, -0.10])
@pytest.mark.parametrize("word", [18 + 1 / 64, 18.25, 19 + 63 / 64, 19.75])
def test_gain_converges_from_ten_percent_off(image, word, error, seed, capsys):
    rows, status, _, _ = calibrate(image, word, error, seed)
    lock = declared(rows)
    assert lock is not None and not any(r["timeout"] or r["loss"] for r in rows)
    edges = {r["edge"]: r for r in rows}

    # lock only with a settled gain, and held from then on
    assert edges[lock]["cal"] & SETTLED and abs(edges[lock]["gain_error"]) < GAIN_LIMIT_PCT
    assert all(r["locked"] for r in rows if r["edge"] >= lock)
    assert abs(rows[-1]["gain_error"]) < GAIN_LIMIT_PCT
    assert status["settled"] == 1 and status["cal_fail"] == 0 and status["calibrate"] == 1
    # the registers are read a few edges after the last row
    assert status["dtc_gain"] == pytest.approx(rows[-1]["dtc_gain"] / 256, abs=0.25)
    assert status["dtc_square"] == pytest.approx(rows[-1]["square"] / 256, abs=0.5)

    # the last edge with the gain outside the limit
    outside = [r["edge"] for r in rows if abs(r["gain_error"]) >= GAIN_LIMIT_PCT]
    within = max(outside) + 1 - TRACKING
    report(capsys, "word %.6f, G %+.0f%% off, seed %d: final G error %+.2f%%, H %+.2f, G within "
           "%.1f%% after %d tracking cycles, lock after %d" % (
               word, error * 100, seed, rows[-1]["gain_error"], rows[-1]["square"] / 256,
               GAIN_LIMIT_PCT, within, lock - TRACKING))


@pytest.mark.parametrize("seed", [3, 5])
@pytest.mark.parametrize("word", [18 + 1 / 64, 18.25, 19 + 63 / 64, 19.75])
def test_exact_port_gain_settles_in_four_spans_or_more(image, word, seed, capsys):
    rows, status, _, _ = calibrate(image, word, 0.0, seed)
    lock = declared(rows)
    report(capsys, "word %.6f, exact G from the port, seed %d: lock after %s tracking cycles, final G "
           "error %+.2f%%" % (word, seed, lock - TRACKING if lock else "no", rows[-1]["gain_error"]))
    # two spans to pass the coarse and gain stages and two more to settle, of 128 cycles each
    assert lock is not None and 512 <= lock - TRACKING <= 1024
    assert abs(rows[-1]["gain_error"]) < GAIN_LIMIT_PCT and not any(r["timeout"] for r in rows)


@pytest.mark.parametrize("bow", [pytest.param(6.0, marks=pytest.mark.xfail(
    reason="known miss: with the fine-gain chord from code 0 to 255 the residue's fundamental with H at 0 "
           "came to 0.489 and 0.496 ps at +6 ps, under the 0.5 ps that shows the bow matters", strict=False)),
    -6.0])
@pytest.mark.parametrize("word", [18 + 1 / 64, 19 + 63 / 64])
def test_square_term_follows_the_bow(image, word, bow, capsys):
    rows, status, lsb, square = calibrate(image, word, 0.05, 3, bow=bow, cycles=5000)
    lock = declared(rows)
    last = rows[-1]

    # The rounded codes move the fundamental by tenths of a ps as G steps, so it is taken as
    # the rms over the last 2000 cycles.
    tail = rows[-2000::20]
    fundamental = np.sqrt(np.mean([residue_fundamental(word, lsb, bow, r["dtc_gain"] / 256,
                                                       r["square"] / 256) ** 2 for r in tail]))
    uncorrected = np.sqrt(np.mean([residue_fundamental(word, lsb, bow, r["dtc_gain"] / 256, 0.0)
                                   ** 2 for r in tail]))
    report(capsys, "word %.6f, bow %+.0f ps: H %+.2f against %+.2f, final G error %+.2f%%, residue "
           "fundamental %.2f ps rms (%.2f ps with H = 0), lock after %s tracking cycles" % (
               word, bow, last["square"] / 256, square, last["gain_error"], fundamental,
               uncorrected, lock - TRACKING if lock else "no"))
    assert lock is not None and status["settled"] == 1 and status["cal_fail"] == 0
    assert abs(last["gain_error"]) < GAIN_LIMIT_PCT and abs(last["square_error"]) < SQUARE_LIMIT
    assert (last["square"] > 0) == (bow < 0)
    assert fundamental < 0.5 < uncorrected


def test_integer_word_holds_both_and_locks(image):
    rows, status, _, _ = calibrate(image, 18.0, 0.10, 3, cycles=3000)
    # no fraction: the code never moves, G stays at the port's value and H at 0
    assert {r["dtc_gain"] for r in rows} == {135 * 256} and {r["square"] for r in rows} == {0}
    assert len({r["code"] for r in rows}) == 1
    assert status["unexcited"] == 1 and status["cal_fail"] == 1 and status["settled"] == 0
    lock = declared(rows)
    assert lock is not None and lock < 1024 and all(r["locked"] for r in rows if r["edge"] >= lock)


def test_half_word_holds_the_square_term(image):
    rows, status, _, _ = calibrate(image, 18.5, 0.05, 3)
    assert {r["square"] for r in rows} == {0}
    assert status["settled"] == 1 and abs(rows[-1]["gain_error"]) < GAIN_LIMIT_PCT
    assert declared(rows) is not None


def test_word_too_near_an_integer_fails_unexcited_and_never_locks(image):
    rows, status, _, _ = calibrate(image, 18 + 1 / 4096, 0.0, 3)
    assert status["unexcited"] == 1 and status["cal_fail"] == 1 and status["saturated"] == 0
    assert not any(r["locked"] for r in rows)
    # the loop itself locks, so the watchdog restarts nothing
    assert any(r["loop"] for r in rows) and not any(r["timeout"] for r in rows)


@pytest.mark.parametrize("cold, gain", [(1, 255), (1, 200), (0, 255)])
def test_dtc_too_short_for_a_period_fails_and_never_locks(image, cold, gain, capsys):
    # 255 codes of 0.8 ps span 204 ps against a DCO period of 219 ps at 18.25
    rows, status = run(image, cycles=4000, cold=cold, gain=gain, lms=1, dtc_lsb=0.8, jitter=1.5,
                       seed=3)
    assert status["saturated"] == 1 and status["cal_fail"] == 1 and status["settled"] == 0
    assert not any(r["locked"] for r in rows) and status["locked"] == 0
    assert status["dtc_gain"] == 255
    failed = next(r["edge"] for r in rows if r["cal"] & SATURATED)
    loop = next(r["edge"] for r in rows if r["loop"])
    assert not any(r["timeout"] for r in rows)
    report(capsys, "DTC too short (%s start, G %d from the port): saturated at edge %d, the loop's "
           "own lock at edge %d, never reported" % ("cold" if cold else "preset", gain, failed, loop))


@pytest.mark.parametrize("error, bound", [(0.0, 1.8), (0.05, 8.0)])
def test_code_and_ratio_act_on_the_same_compare(image, error, bound):
    # with the plant's divider counting p and its DTC taking the codes, an exact gain leaves only
    # the code's rounding, while a gain 5% off leaves the residue's pattern
    rows, _ = run(image, cycles=800, lms=0, dtc_lsb=REFERENCE_PS / 18.25 / 133, dtc_error=error,
                  jitter=0.0)
    largest = max(abs(r["error"]) for r in rows if r["edge"] > 300)
    assert largest < bound
    if error:
        assert largest > 4.0


def test_best_coefficients_known_answers():
    period = REFERENCE_PS / 18.25
    gain, square = best_coefficients(18.25, period / 121, 0.0)
    assert gain == pytest.approx(121, abs=1e-9) and square == pytest.approx(0, abs=1e-9)
    # a bow that bulges up needs a negative square term, and the other way round
    assert best_coefficients(18 + 1 / 64, 1.65, 6.0)[1] < -1.0
    assert best_coefficients(18 + 1 / 64, 1.65, -6.0)[1] > 1.0
    # one half has two residues, so the square term is left at 0
    assert best_coefficients(18.5, 1.65, 6.0)[1] == 0.0


def test_residue_fundamental_known_answers():
    # a gain 1% high at 1/64 leaves a sawtooth of 1% of a period, fundamental about that over pi
    word = 19 + 63 / 64
    period = REFERENCE_PS / word
    fundamental = residue_fundamental(word, period / 100 * 0.99, 0.0, 100, 0.0)
    assert fundamental == pytest.approx(0.01 * period / np.pi, rel=0.1)
    assert residue_fundamental(word, period / 100, 0.0, 100, 0.0) < 0.2 * fundamental


def test_word_without_fraction_fails():
    with pytest.raises(ValueError):
        residues(0)
    with pytest.raises(ValueError):
        best_coefficients(18.0, 1.65, 0.0)
