import math

import numpy as np
import pytest

from benches.model import spur as bench
from mayvane import model
from mayvane.spur import (CODES, DtcLaw, calibrated, combined, dbc, dtc_codes, fit_law, line_offsets, pattern_period,
                          pattern_tones, phase_tones, register_values, residue_errors, residues, worst)
from mayvane.waveform import MeasurementError

PERIOD = 4e-9
WORD = 19 + 1 / 64
CARRIER = WORD / PERIOD
OFFSET = 250e6 / 64


def sideband_of_clock(amplitude, offset, cycles=256, samples=48):
    """Sideband over carrier of a clock whose phase (DCO cycles) moves as amplitude sin(2 pi offset t),
    from the spectrum of the clock itself."""
    time = np.arange(cycles * samples) * PERIOD / samples
    clock = np.cos(2 * np.pi * (CARRIER * time + amplitude * np.sin(2 * np.pi * offset * time)))
    spectrum = np.abs(np.fft.rfft(clock))
    bin_width = 1 / (cycles * PERIOD)
    carrier = int(round(CARRIER / bin_width))
    side = int(round(offset / bin_width))
    return 20 * np.log10(spectrum[carrier + side] / spectrum[carrier]), \
        20 * np.log10(spectrum[carrier - side] / spectrum[carrier])


def drifting_phase(amplitude, offset, cycles=512, start=1e-6):
    time = start + np.arange(cycles * 40 + 1) * PERIOD / 40
    drift = 0.3 + 2e-3 * (time - start) / PERIOD + 1e-7 * ((time - start) / PERIOD) ** 2
    return time, drift + amplitude * np.sin(2 * np.pi * offset * (time - start) + 0.7)


# spur arithmetic: a sinusoidal phase of known amplitude against the clock's own spectrum

def test_sideband_of_a_known_phase_modulation():
    amplitude = 1.13e-12 * CARRIER
    upper, lower = sideband_of_clock(amplitude, OFFSET)
    beta = 2 * np.pi * amplitude
    assert dbc(1.13e-12, CARRIER) == pytest.approx(20 * math.log10(beta / 2), abs=1e-9)
    assert dbc(1.13e-12, CARRIER) == pytest.approx(upper, abs=0.02)
    assert dbc(1.13e-12, CARRIER) == pytest.approx(lower, abs=0.02)

    # the plan's figure: 1.13 ps of residue fundamental at 5 GHz is -35 dBc
    assert dbc(1.13e-12, 5e9) == pytest.approx(-35.0, abs=0.05)


def test_phase_tones_read_the_amplitude_through_a_drift():
    amplitude = 1.13e-12 * CARRIER
    time, phase = drifting_phase(amplitude, OFFSET)
    offsets = line_offsets(WORD, PERIOD)
    tones = phase_tones(time, phase, 1e-6, 512, PERIOD, offsets)
    assert tones[0] == pytest.approx(amplitude, rel=1e-3)
    assert np.max(tones[1:]) < 1e-3 * amplitude
    assert dbc(tones[0] / CARRIER, CARRIER) == pytest.approx(sideband_of_clock(amplitude, OFFSET)[0], abs=0.02)

    # twice the amplitude reads 6 dB more, and a line at the third harmonic lands on its own offset
    time, phase = drifting_phase(2 * amplitude, OFFSET)
    doubled = phase_tones(time, phase, 1e-6, 512, PERIOD, offsets)
    assert dbc(doubled[0] / CARRIER, CARRIER) - dbc(tones[0] / CARRIER, CARRIER) == pytest.approx(6.02, abs=0.01)
    time, phase = drifting_phase(amplitude, 3 * OFFSET)
    third = phase_tones(time, phase, 1e-6, 512, PERIOD, offsets)
    assert int(np.argmax(third)) == 2 and third[2] == pytest.approx(amplitude, rel=1e-3)


def test_the_other_side_of_the_reference_is_not_the_spur():
    # 63/64 off an integer is 1/64 from the next one, so its lines start at f_ref / 64, not 63 f_ref / 64
    assert line_offsets(19 + 63 / 64, PERIOD)[0] == pytest.approx(OFFSET)
    amplitude = 1e-3
    offsets = line_offsets(WORD, PERIOD)
    time, image = drifting_phase(2 * amplitude, 250e6 - OFFSET)
    assert phase_tones(time, image, 1e-6, 512, PERIOD, offsets)[0] < 1e-3 * amplitude
    time, phase = drifting_phase(amplitude, OFFSET)
    both = phase_tones(time, phase + image - drifting_phase(0, OFFSET)[1], 1e-6, 512, PERIOD, offsets)
    assert both[0] == pytest.approx(amplitude, rel=1e-3)


def test_phase_tones_reject_garbled_input():
    time, phase = drifting_phase(1e-3, OFFSET)
    offsets = line_offsets(WORD, PERIOD)
    bad = phase.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        phase_tones(time, bad, 1e-6, 512, PERIOD, offsets)
    with pytest.raises(MeasurementError):
        phase_tones(time[::-1], phase, 1e-6, 512, PERIOD, offsets)
    with pytest.raises(MeasurementError):
        phase_tones(time, phase[:-1], 1e-6, 512, PERIOD, offsets)
    with pytest.raises(MeasurementError, match="whole number"):
        phase_tones(time, phase, 1e-6, 100, PERIOD, offsets)
    with pytest.raises(MeasurementError, match="outside"):
        phase_tones(time, phase, 1e-6, 1024, PERIOD, offsets)
    with pytest.raises(MeasurementError, match="points"):
        phase_tones(time, phase, 1e-6, 512, PERIOD, [OFFSET, 500e6], points=2)
    with pytest.raises(MeasurementError):
        phase_tones(time, phase, 1e-6, 512, PERIOD, [])
    for amplitude in (0.0, -1e-12, float("nan")):
        with pytest.raises(MeasurementError):
            dbc(amplitude, CARRIER)


# modulator and DTC codes as the RTL forms them

def test_codes_of_the_design_review_case():
    steps = residues(16.25, 4)
    assert steps.tolist() == [16384, 32768, 49152, 0]
    assert dtc_codes(steps, 164 * 256, 0).tolist() == [123, 82, 41, 164]

    # the square term lifts the middle codes when positive and lowers them when negative
    assert dtc_codes(steps, 164 * 256, 4 * 256).tolist() == [124, 83, 42, 164]
    assert dtc_codes(steps, 164 * 256, -4 * 256).tolist() == [122, 81, 40, 164]


def test_words_and_their_lines():
    assert pattern_period(WORD) == 64
    assert pattern_period(18 + 2 / 64) == 32
    assert pattern_period(16.25) == 4
    assert line_offsets(16.25, PERIOD) == pytest.approx([62.5e6, 125e6])
    assert line_offsets(WORD, PERIOD) == pytest.approx(OFFSET * np.arange(1, 33))
    for word in (18.0, 18 + 1e-7):
        with pytest.raises(MeasurementError):
            pattern_period(word)
    with pytest.raises(MeasurementError):
        residues(17.0, 4)
    with pytest.raises(MeasurementError):
        dtc_codes([70000], 164 * 256, 0)
    with pytest.raises(MeasurementError):
        dtc_codes([0], 1 << 16, 0)


# the DTC's law from a dozen codes

def law():
    return DtcLaw(140e-12, 1.56e-12, (0.01e-12, 0.02e-12, -0.01e-12, 0.0, -0.03e-12, 0.02e-12, -0.05e-12, 0.04e-12),
                  -1.5e-12, -1.2e-12, 0.3e-12)


def test_law_from_the_bench_codes_gives_every_code():
    codes = np.array(bench.TABLE_CODES)
    truth = law()
    fitted = fit_law(codes, truth.table(codes))
    assert np.max(np.abs(fitted.table() - truth.table())) < 1e-18
    assert fitted.table()[0] == pytest.approx(140.3e-12, abs=1e-18)
    parameters = fitted.parameters()
    assert set(parameters) == {"dtc_delay", "dtc_lsb", "dtc_square", "dtc_cube", "dtc_knee"} | \
        {"dtc_bit%d" % bit for bit in range(8)}

    # a slip of bit 6 shows in its own weight
    slipped = truth.table(codes) - 6.6e-12 * (codes >> 6 & 1)
    moved = np.array(fit_law(codes, slipped).table()) - truth.table()
    assert moved[64] == pytest.approx(-6.6e-12, abs=1e-15) and moved[63] == pytest.approx(0, abs=1e-15)


def test_law_rejects_codes_that_cannot_set_it():
    codes = np.array(bench.TABLE_CODES)
    delays = law().table(codes)
    with pytest.raises(MeasurementError):
        fit_law(codes[:10], delays[:10])
    with pytest.raises(MeasurementError):
        fit_law(np.append(codes, 0), np.append(delays, delays[0]))
    with pytest.raises(MeasurementError):
        fit_law(np.append(codes[:-1], 256), delays)
    even = np.arange(0, 256, 8)
    with pytest.raises(MeasurementError, match="every term"):
        fit_law(even, law().table(even))
    garbled = delays.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        fit_law(codes, garbled)


# residue pattern and the calibration's rest point

def test_an_exact_dtc_leaves_no_residue_error():
    lsb = PERIOD / 16.25 / 164
    table = 100e-12 + lsb * np.arange(CODES)
    assert np.max(np.abs(residue_errors(table, 16.25, PERIOD, 164 * 256, 0))) < 1e-20

    # a gain 1% high leaves a sawtooth of 1% of each code's delay
    errors = residue_errors(table * 1.01 - 1e-12, 16.25, PERIOD, 164 * 256, 0)
    expected = 0.01 * lsb * np.array([123, 82, 41, 164])
    assert errors == pytest.approx(expected - expected.mean(), abs=1e-18)


def test_pattern_tones_of_a_known_sequence():
    steps = np.arange(64)
    sequence = 0.3 * np.cos(2 * np.pi * steps / 64 + 1) + 0.1 * np.cos(2 * np.pi * 5 * steps / 64) \
        + 0.05 * np.cos(np.pi * steps)
    tones = pattern_tones(sequence)
    assert tones.size == 32
    assert tones[0] == pytest.approx(0.3) and tones[4] == pytest.approx(0.1) and tones[31] == pytest.approx(0.05)
    with pytest.raises(MeasurementError):
        pattern_tones([1.0])


def test_rest_point_of_a_linear_and_a_bowed_dtc():
    word = 17 + 1 / 64
    period = PERIOD / word
    lsb = period / 150.3
    codes = np.arange(CODES)
    assert calibrated(100e-12 + lsb * codes, word, PERIOD, lambda f: 1) == pytest.approx((150.3, 0), abs=1e-4)

    # a delay that grows faster at high codes needs the middle codes raised: H of about q G^2 / lsb
    bow = 2.0 / 150.3 ** 2 * lsb
    gain, square = calibrated(100e-12 + lsb * codes + bow * codes ** 2, word, PERIOD, lambda f: 1)
    assert square == pytest.approx(2.0, rel=0.15) and gain == pytest.approx(150.3 - square, abs=0.3)

    # the rest point does not depend on the size of the loop's error transfer
    assert calibrated(100e-12 + lsb * codes + bow * codes ** 2, word, PERIOD, lambda f: 0.5) == \
        pytest.approx((gain, square), abs=1e-4)

    # a DTC too short for the period drives G to its rail
    assert calibrated(100e-12 + 0.5 * period / 255 * codes, word, PERIOD, lambda f: 1)[0] == pytest.approx(255)


@pytest.mark.parametrize("word", [16 + 9 / 128, 19 + 63 / 64])
def test_rest_point_of_a_dtc_with_a_slipped_bank(word):
    # bit 6 four LSB short: G rises above the true 150.3 by less than the slip, and H runs to its rail
    period = PERIOD / word
    lsb = period / 150.3
    codes = np.arange(CODES)
    gain, square = calibrated(100e-12 + lsb * codes - 4 * lsb * (codes >> 6 & 1), word, PERIOD, lambda f: 1)
    assert 150.3 < gain < 154.3 and square == pytest.approx(16)


def test_rest_point_with_a_slipped_bank_through_the_loop():
    # delays of the table codes at tt with bit 6 given 120 fF: with H on its rail, G is solved alone,
    # where full steps of both terms cycled at 16 + 9/128
    delays = np.array([141.658, 143.206, 144.793, 147.925, 154.176, 166.694, 191.780, 240.427, 235.801, 334.359,
                       342.133, 440.270, 483.771, 508.552, 520.917, 527.084, 530.167, 531.710, 533.262]) * 1e-12
    table = fit_law(np.array(bench.TABLE_CODES), delays).table()
    loop = model.tracking_loop(2.9e-12, model.tracking_gain(3.614e-4), 3.614e-4, PERIOD, 2.092)
    word = 16 + 9 / 128
    gain, square = calibrated(table, word, PERIOD, lambda f: 1 / (1 + loop.open_loop(f)))
    assert square == pytest.approx(16) and 150 < gain < 170


def test_register_values_hold_the_lms_ranges():
    assert register_values(150.3, -1.25) == (38477, -320)
    assert register_values(300, 20) == (255 * 256, 16 * 256 - 1)
    assert register_values(10, -20) == (32 * 256, -16 * 256)


# the figure from predictions and runs

def test_runs_raise_the_predictions_by_their_excess():
    low, high = 18 + 1 / 64, 19 + 1 / 64
    predicted = {low: [0.1e-12, 0.5e-12], high: [0.3e-12, 0.2e-12]}
    figures, excess = combined(predicted, {low: [0.9e-12, 0.6e-12]}, PERIOD)
    assert excess == pytest.approx(0.1e-12)
    assert figures[high] == pytest.approx(dbc(0.4e-12, high / PERIOD))
    assert figures[low] == pytest.approx(dbc(0.9e-12, low / PERIOD))

    # a run under its prediction lowers nothing
    figures, excess = combined(predicted, {low: [0.05e-12, 0.4e-12]}, PERIOD)
    assert excess == 0
    assert figures[low] == pytest.approx(dbc(0.5e-12, low / PERIOD))
    assert figures[high] == pytest.approx(dbc(0.3e-12, high / PERIOD))


def test_combined_rejects_garbled_input():
    predicted = {WORD: [0.1e-12, 0.5e-12]}
    for runs in ({18.5: [0.1e-12, 0.1e-12]}, {WORD: [0.1e-12]}, {WORD: [0.1e-12, np.nan]}, {WORD: [-1e-12, 0]}, {}):
        with pytest.raises(MeasurementError):
            combined(predicted, runs, PERIOD)
    with pytest.raises(MeasurementError):
        combined({WORD: []}, {WORD: []}, PERIOD)


def test_worst_in_either_order():
    assert worst({18.5: -40.0, 19.5: -38.0}) == 19.5
    assert worst({19.5: -38.0, 18.5: -40.0}) == 19.5
    assert worst({19.5: -42.0, 18.5: -40.0}) == 18.5
    for figures in ({}, {18.5: float("nan")}):
        with pytest.raises(MeasurementError):
            worst(figures)


def test_sweep_words_cover_the_specification_range():
    words = bench.sweep_words()
    assert len(words) == 248
    assert words[0] == 16 + 1 / 64 and words[-1] == 20 - 1 / 64
    assert set(bench.RUN_WORDS) <= set(words)
    offsets = [min(word % 1, 1 - word % 1) for word in words]
    assert min(offsets) == pytest.approx(1 / 64) and max(offsets) == pytest.approx(1 / 4)
    assert bench.tag(19 + 63 / 64) == "19_63_64"
    assert bench.tag(17 + 111 / 128) == "17_111_128"


def test_sign_walk_finds_the_rest_point_of_a_linear_and_a_bowed_dtc():
    # with no damped steps at all the walk alone must land where they do
    word = 17 + 1 / 64
    period = PERIOD / word
    lsb = period / 150.3
    codes = np.arange(CODES)
    assert calibrated(100e-12 + lsb * codes, word, PERIOD, lambda f: 1, rounds=0) == \
        pytest.approx((150.3, 0), abs=1e-3)
    bowed = 100e-12 + lsb * codes + 2.0 / 150.3 ** 2 * lsb * codes ** 2
    assert calibrated(bowed, word, PERIOD, lambda f: 1, rounds=0) == \
        pytest.approx(calibrated(bowed, word, PERIOD, lambda f: 1), abs=1e-3)
    # a DTC too short for the period walks G to its rail
    assert calibrated(100e-12 + 0.5 * period / 255 * codes, word, PERIOD, lambda f: 1, rounds=0)[0] == \
        pytest.approx(255)
