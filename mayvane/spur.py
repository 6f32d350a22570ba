import math
from dataclasses import dataclass

import numpy as np

from mayvane.model import lowest
from mayvane.waveform import MeasurementError

BITS = 8
CODES = 1 << BITS

# the bow's knee over the first codes, as the model deck takes it
KNEE_CODES = 12

# rtl/modulator.sv and rtl/dtc_lms.sv: residue in 2^-16, G in 2^-8 code, H in signed 2^-8 code
FRACTION_BITS = 16
GAIN_UNIT = 256


def bit_matrix(codes):
    codes = np.asarray(codes)
    return (codes[:, None] >> np.arange(BITS) & 1).astype(float)


@dataclass
class DtcLaw:
    """DTC delay against its code: a straight line, each bit's weight beyond its share of that line,
    and a bow of square, cube and knee terms in code / 255, all in seconds."""
    delay: float
    lsb: float
    bits: tuple
    square: float
    cube: float
    knee: float

    def table(self, codes=None):
        codes = np.arange(CODES) if codes is None else np.asarray(codes)
        x = codes / (CODES - 1)
        return (self.delay + self.lsb * codes + bit_matrix(codes) @ np.array(self.bits)
                + self.square * x ** 2 + self.cube * x ** 3 + self.knee * np.exp(-codes / KNEE_CODES))

    def parameters(self):
        """Values of the model deck's DTC parameters."""
        values = {"dtc_delay": self.delay, "dtc_lsb": self.lsb, "dtc_square": self.square, "dtc_cube": self.cube,
                  "dtc_knee": self.knee}
        values.update({"dtc_bit%d" % bit: weight for bit, weight in enumerate(self.bits)})
        return values


def _basis(codes):
    codes = np.asarray(codes)
    x = codes / (CODES - 1)
    return np.column_stack([np.ones(codes.size), bit_matrix(codes), x ** 2, x ** 3, np.exp(-codes / KNEE_CODES)])


def fit_law(codes, delays):
    """DtcLaw by least squares through measured delays at distinct codes.

    Every bit must be set in some code and clear in others, and the codes must outnumber the law's
    twelve terms. The line is the one through the fitted codes 0 and 255, and each bit's excess is its
    weight less its binary share of that line.
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise MeasurementError("codes and delays must be finite 1-D arrays of one length")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= CODES:
        raise MeasurementError("codes must be integers from 0 to %d" % (CODES - 1))
    if np.unique(codes).size != codes.size:
        raise MeasurementError("each code may be given once")
    basis = _basis(codes)
    if codes.size <= basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasurementError("codes %s do not set every term of the DTC law" % codes.tolist())
    terms = np.linalg.lstsq(basis, delays, rcond=None)[0]
    offset, weights, square, cube, knee = terms[0], terms[1:1 + BITS], terms[9], terms[10], terms[11]
    lsb = weights.sum() / (CODES - 1)
    return DtcLaw(float(offset), float(lsb), tuple(float(w) for w in weights - lsb * 2.0 ** np.arange(BITS)),
                  float(square), float(cube), float(knee))


def residues(word, cycles):
    """Residue after each of `cycles` modulator steps from a release at 0, in 2^-16, as rtl/modulator.sv
    accumulates the word's fraction."""
    fraction = word_fraction(word)
    return (fraction * np.arange(1, cycles + 1, dtype=np.int64)) % (1 << FRACTION_BITS)


def word_fraction(word):
    """The word's fraction in 2^-16, which must be exact and not zero."""
    scaled = float(word) * (1 << FRACTION_BITS)
    if not math.isfinite(scaled) or abs(scaled - round(scaled)) > 1e-6:
        raise MeasurementError("word %r is not a whole number of 2^-16" % (word,))
    fraction = int(round(scaled)) % (1 << FRACTION_BITS)
    if fraction == 0:
        raise MeasurementError("word %r has no fraction" % (word,))
    return fraction


def dtc_codes(residue, gain, square):
    """Codes round(G (1 - r) + H r (1 - r)) as rtl/modulator.sv forms them, residue in 2^-16, G and H
    in 2^-8 code as the DTC_GAIN and DTC_SQUARE registers read."""
    residue = np.asarray(residue, dtype=np.int64)
    if np.any(residue < 0) or np.any(residue >= 1 << FRACTION_BITS):
        raise MeasurementError("residues are 16-bit words")
    if not 0 <= gain < 1 << 16 or not -(1 << 13) <= square < 1 << 13:
        raise MeasurementError("G %r or H %r does not fit its register" % (gain, square))
    span = (1 << FRACTION_BITS) - residue
    bow = (residue * span) >> 16
    total = int(gain) * span + int(square) * bow + (1 << 23)
    return (total >> 24) & (CODES - 1)


def pattern_period(word):
    """Reference cycles after which the residue of the word's fraction repeats."""
    fraction = word_fraction(word)
    return (1 << FRACTION_BITS) // math.gcd(fraction, 1 << FRACTION_BITS)


def line_offsets(word, period):
    """Offsets from the carrier of the word's fractional lines up to half the reference frequency:
    every multiple of the reference over the residue's period."""
    if not period > 0:
        raise MeasurementError("the reference period must be positive")
    cycles = pattern_period(word)
    return np.arange(1, cycles // 2 + 1) / (cycles * period)


def dbc(amplitude, carrier):
    """Level of each sideband of a carrier whose edges a sinusoid of this peak amplitude (s) moves."""
    amplitude = np.asarray(amplitude, dtype=float)
    if not math.isfinite(carrier) or carrier <= 0 or np.any(~np.isfinite(amplitude)) or np.any(amplitude <= 0):
        raise MeasurementError("a sideband needs a positive amplitude and carrier")
    return 20 * np.log10(np.pi * carrier * amplitude)


def phase_tones(time, phase, start, cycles, period, offsets, points=8):
    """Peak amplitude of the phase at each offset over the window of `cycles` reference periods from
    start, in the phase's own unit.

    The phase is sampled `points` times a period, and a parabola and a sinusoid at every offset are
    fitted together, so that a drift over the window leaves the lines' amplitudes alone. Every offset
    must put a whole number of its periods in the window.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time must rise and match the phase, point for point")
    if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(time)):
        raise MeasurementError("the phase holds NaN or infinity")
    if offsets.ndim != 1 or offsets.size == 0 or np.any(offsets <= 0) or not np.all(np.isfinite(offsets)):
        raise MeasurementError("offsets must be positive frequencies")
    if cycles < 1 or points < 2 or not period > 0:
        raise MeasurementError("a window needs whole cycles, two or more points a cycle and a positive period")
    span = cycles * period
    if start < time[0] or start + span > time[-1] * (1 + 1e-12):
        raise MeasurementError("the window from %.6g s for %.6g s lies outside the run" % (start, span))
    turns = offsets * span
    if np.any(np.abs(turns - np.round(turns)) > 1e-6):
        raise MeasurementError("the window of %d cycles holds no whole number of periods of every line" % cycles)
    if offsets.max() >= points / (2 * period):
        raise MeasurementError("lines up to %.4g Hz need more than %d points a cycle" % (offsets.max(), points))
    samples = start + np.arange(cycles * points) * (period / points)
    values = np.interp(samples, time, phase)
    angle = 2 * np.pi * np.outer(samples - start, offsets)
    drift = (samples - start) / span - 0.5
    basis = np.column_stack([np.ones(samples.size), drift, drift ** 2, np.cos(angle), np.sin(angle)])
    terms = np.linalg.lstsq(basis, values, rcond=None)[0]
    return np.hypot(terms[3:3 + offsets.size], terms[3 + offsets.size:])


def residue_errors(table, word, period, gain, square):
    """Error of the DTC against (1 - r) T_v at each step of one residue period, codes as the
    modulator issues them from G and H (2^-8 code), mean removed."""
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise MeasurementError("a DTC table holds one finite delay for each of the %d codes" % CODES)
    steps = residues(word, pattern_period(word))
    errors = table[dtc_codes(steps, gain, square)] - (1 - steps / (1 << FRACTION_BITS)) * period / word
    return errors - errors.mean()


def pattern_tones(errors):
    """Peak amplitude of a periodic per-cycle sequence at each line up to half the reference frequency."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasurementError("a pattern holds two or more finite values")
    amplitudes = 2 * np.abs(np.fft.fft(errors)[1:errors.size // 2 + 1]) / errors.size
    if errors.size % 2 == 0:
        amplitudes[-1] /= 2
    return amplitudes


def calibrated(table, word, period, error_transfer, rounds=100):
    """G and H (codes) at which the sign LMS of rtl/dtc_lms.sv comes to rest in a linear loop.

    The detector sees the DTC's error through the loop's error transfer 1 / (1 + L), and the
    calibration rests where that error no longer correlates with (1/2 - r) or r (1 - r) - 1/6. The
    codes are taken unrounded on the table's straight segments, and G and H are held to the LMS's
    ranges.
    """
    table = np.asarray(table, dtype=float)
    cycles = pattern_period(word)
    r = residues(word, cycles) / (1 << FRACTION_BITS)
    regressors = np.column_stack([0.5 - r, r * (1 - r) - 1 / 6])
    frequencies = np.fft.fftfreq(cycles, period)
    transfer = np.array([0 if f == 0 else error_transfer(abs(f)) for f in frequencies], dtype=complex)
    transfer = np.where(frequencies < 0, np.conj(transfer), transfer)
    codes = np.arange(CODES)

    def correlation(point):
        errors = np.interp(point[0] * (1 - r) + point[1] * r * (1 - r), codes, table) - (1 - r) * period / word
        return regressors.T @ np.real(np.fft.ifft(np.fft.fft(errors) * transfer))

    lower, upper = np.array([32.0, -16.0]), np.array([255.0, 16.0])
    point = np.clip(np.array([period / word * (CODES - 1) / (table[-1] - table[0]), 0.0]), lower, upper)
    for _ in range(rounds):
        value = correlation(point)
        slope = np.column_stack([(correlation(point + step) - value) / 1e-3 for step in np.eye(2) * 1e-3])
        try:
            move = np.linalg.solve(slope, -value)
        except np.linalg.LinAlgError:
            raise MeasurementError("the calibration's rest point at word %.6f is singular" % word)

        # a term pushed against its rail stays there, as the LMS holds it, and the other is solved alone
        free = ~(((point <= lower) & (move < 0)) | ((point >= upper) & (move > 0)))
        if not free.any():
            return tuple(point)
        if not free.all():
            move = np.zeros(2)
            move[free] = -value[free] / slope[free, free]

        # a slipped bank weight bends the table, and full steps can then cycle about the bend, so a step
        # is halved until it lowers the free terms' correlation
        scale = 1.0
        moved = np.clip(point + move, lower, upper)
        while (np.linalg.norm(correlation(moved)[free]) >= np.linalg.norm(value[free]) and scale > 1 / 1024
               and np.max(np.abs(moved - point)) >= 1e-6):
            scale /= 2
            moved = np.clip(point + scale * move, lower, upper)
        if np.max(np.abs(moved - point)) < 1e-6:
            return tuple(moved)
        point = moved
    return sign_walk(correlation, point, lower, upper, word)


def sign_walk(correlation, point, lower, upper, word, step=4.0, least=1e-4, rounds=2000):
    """Rest point found as the sign LMS finds it: each term walks against the sign of its own
    correlation, and its step halves at each reversal and grows by half again while it keeps its
    direction (up to the first step).

    Serves where the damped steps still cycle about the bend of a slipped bank weight.
    """
    value = correlation(point)
    signs = np.sign([(correlation(point + delta)[index] - value[index])
                     for index, delta in enumerate(np.eye(2) * 1e-3)])
    if not np.all(signs):
        raise MeasurementError("the calibration's rest point at word %.6f is singular" % word)
    steps = np.full(2, step)
    last = np.zeros(2)
    for _ in range(rounds):
        direction = -np.sign(correlation(point)) * signs
        steps[(direction != last) & (last != 0)] /= 2
        steps[direction == last] = np.minimum(steps[direction == last] * 1.5, step)
        last = direction
        railed = ((point <= lower) & (direction < 0)) | ((point >= upper) & (direction > 0))
        if np.all(railed | (steps < least)):
            return tuple(point)
        point = np.clip(point + steps * direction, lower, upper)
    raise MeasurementError("the calibration's rest point at word %.6f did not converge" % word)


def register_values(gain, square):
    """DTC_GAIN and DTC_SQUARE (2^-8 code) for G and H in codes, held to the LMS's ranges."""
    return (int(round(min(max(gain, 32), 255) * GAIN_UNIT)),
            int(round(min(max(square, -16), 16 - 1 / GAIN_UNIT) * GAIN_UNIT)))


def worst(figures):
    """Key of the largest figure."""
    return lowest({key: -float(value) for key, value in figures.items()})


def output_tones(table, word, period, gain, square, closed_loop):
    """Offsets of the word's lines and their peak amplitudes at the output (s), the residue pattern from
    G and H (2^-8 code) carried there by the closed loop's transfer closed_loop(offsets)."""
    offsets = line_offsets(word, period)
    return offsets, pattern_tones(residue_errors(table, word, period, gain, square)) * np.abs(closed_loop(offsets))


def combined(predicted, runs, period):
    """Figure of each word (dBc) and the excess (s) that the predictions carry.

    predicted maps each word to its lines' amplitudes at the output, runs maps the words run to the
    same lines' amplitudes in the run. The excess is the most by which a run exceeds its prediction at
    the line predicted worst, never below zero, and it is added to the worst line of every prediction.
    A word that was run takes the larger of that and the run's own worst line.
    """
    if not predicted or not runs:
        raise MeasurementError("the spur needs predictions and runs")
    predicted = {word: np.asarray(tones, dtype=float) for word, tones in predicted.items()}
    for word, tones in predicted.items():
        if tones.ndim != 1 or tones.size == 0 or not np.all(np.isfinite(tones)) or np.any(tones < 0):
            raise MeasurementError("the prediction at word %r is not a set of amplitudes" % (word,))
    excess = 0.0
    for word, tones in runs.items():
        if word not in predicted:
            raise MeasurementError("word %r was run but not predicted" % (word,))
        tones = np.asarray(tones, dtype=float)
        if tones.shape != predicted[word].shape or not np.all(np.isfinite(tones)) or np.any(tones < 0):
            raise MeasurementError("the run at word %r gives %s lines for %s predicted"
                                   % (word, tones.shape, predicted[word].shape))
        line = int(np.argmax(predicted[word]))
        excess = max(excess, float(tones[line] - predicted[word][line]))
    figures = {}
    for word, tones in predicted.items():
        figures[word] = float(dbc(tones.max() + excess, word / period))
        if word in runs:
            figures[word] = max(figures[word], float(dbc(max(np.max(runs[word]), 1e-18), word / period)))
    return figures, excess
