import math
from dataclasses import dataclass

import numpy as np

from mayvane.waveform import MeasurementError

# gain normalisation target for the tracking gear, Kp K_DCO / f
NORMALISED_GAIN = 5e-5

# tracking gains of rtl/loop_filter.sv in fine LSB: Kp = track_gain / 4096, Ki = Kp / 32
TRACK_GAIN_UNIT = 1 / 4096
TRACK_GAIN_TOP = 4095
INTEGRAL_RATIO = 1 / 32

# a decision moves the fine code on the next reference edge, which then acts over the whole interval
# up to the compare after; the model bench replaces it with the delay that it measures on transistors
LOOP_DELAY = 2

GRID_POINTS = 4001


def detector_gain(sigma):
    """Gain of a +/-1 detector linearised at Gaussian timing noise sigma (s), in 1/s."""
    sigma = float(sigma)
    if not math.isfinite(sigma) or sigma <= 0:
        raise MeasurementError("detector timing noise must be a positive number of seconds")
    return math.sqrt(2 / math.pi) / sigma


@dataclass
class Loop:
    """Constants of the linearised loop.

    detector: decision per second of phase error (1/s)
    proportional, integral: fine LSB per decision
    dco_gain: K_DCO / f, relative frequency per fine LSB
    period: reference period (s)
    delay: reference cycles between a compare and the interval its correction acts over
    """
    detector: float
    proportional: float
    integral: float
    dco_gain: float
    period: float
    delay: float = LOOP_DELAY

    def __post_init__(self):
        for name in ("detector", "proportional", "dco_gain", "period"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise MeasurementError("loop constant %s must be positive, got %r" % (name, value))
        for name in ("integral", "delay"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise MeasurementError("loop constant %s must be zero or positive, got %r" % (name, value))

    def open_loop(self, frequency):
        """L(z) = Kbb (Kp + Ki / (1 - 1/z)) (K_DCO T / f) z^-D / (1 - 1/z) on the unit circle."""
        frequency = np.asarray(frequency, dtype=float)
        if np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
            raise MeasurementError("loop frequencies must be positive")
        z = np.exp(2j * np.pi * frequency * self.period)
        accumulate = 1 / (1 - 1 / z)
        filter_gain = self.proportional + self.integral * accumulate
        return self.detector * filter_gain * self.dco_gain * self.period * z ** -self.delay * accumulate

    def closed_loop(self, frequency):
        loop = self.open_loop(frequency)
        return loop / (1 + loop)

    def error_transfer(self, frequency):
        """|1 / (1 + L)|^2, the high-pass that the loop puts on DCO phase."""
        return np.abs(1 / (1 + self.open_loop(frequency))) ** 2

    def _grid(self):
        nyquist = 0.5 / self.period
        return np.logspace(math.log10(nyquist) - 6, math.log10(nyquist * (1 - 1e-9)), GRID_POINTS)

    def _refine(self, function, low, high):
        """Root of function between low and high by bisection on a log scale."""
        for _ in range(80):
            middle = math.sqrt(low * high)
            if (function(middle) > 0) == (function(low) > 0):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def crossover(self):
        """Lowest frequency at which |L| falls to 1."""
        grid = self._grid()
        magnitude = np.abs(self.open_loop(grid))
        if magnitude[0] <= 1:
            raise MeasurementError("loop gain is below 1 at the bottom of the grid")
        below = np.flatnonzero(magnitude <= 1)
        if below.size == 0:
            raise MeasurementError("loop gain stays above 1 up to half the reference frequency")
        index = below[0]
        return self._refine(lambda f: abs(self.open_loop(f)) - 1, grid[index - 1], grid[index])

    def phase_margin(self):
        """180 degrees plus the phase of L at crossover, in degrees, the phase unwrapped from low frequency."""
        crossing = self.crossover()
        grid = self._grid()
        grid = np.append(grid[grid < crossing], crossing)
        phase = np.unwrap(np.angle(self.open_loop(grid)))
        return 180 + math.degrees(phase[-1])

    def bandwidth(self):
        """Lowest frequency at which the closed loop falls 3 dB below its low-frequency gain."""
        grid = self._grid()
        magnitude = np.abs(self.closed_loop(grid))
        level = magnitude[0] / math.sqrt(2)
        below = np.flatnonzero(magnitude < level)
        if below.size == 0:
            raise MeasurementError("closed loop stays within 3 dB up to half the reference frequency")
        index = below[0]
        if index == 0:
            raise MeasurementError("closed loop is 3 dB down at the bottom of the grid")
        return self._refine(lambda f: abs(self.closed_loop(f)) - level, grid[index - 1], grid[index])


def tracking_gain(dco_gain, normalised=NORMALISED_GAIN):
    """track_gain register that brings Kp K_DCO / f nearest to normalised, for a measured K_DCO / f."""
    dco_gain = float(dco_gain)
    if not math.isfinite(dco_gain) or dco_gain <= 0:
        raise MeasurementError("fine gain must be positive")
    value = int(round(normalised / (dco_gain * TRACK_GAIN_UNIT)))
    if not 1 <= value <= TRACK_GAIN_TOP:
        raise MeasurementError("track_gain %d does not fit 1 to %d" % (value, TRACK_GAIN_TOP))
    return value


def tracking_loop(sigma, track_gain, dco_gain, period, delay=LOOP_DELAY):
    """Linearised tracking loop of the logic at one track_gain setting."""
    if (isinstance(track_gain, bool) or not isinstance(track_gain, (int, np.integer))
            or not 1 <= track_gain <= TRACK_GAIN_TOP):
        raise MeasurementError("track_gain must be an integer from 1 to %d, got %r" % (TRACK_GAIN_TOP, track_gain))
    proportional = int(track_gain) * TRACK_GAIN_UNIT
    return Loop(detector_gain(sigma), proportional, proportional * INTEGRAL_RATIO, float(dco_gain), period, delay)


# rtl/fine_gain.sv: counts over FINE_GAIN_WINDOW reference cycles at the ends of the fine range, the
# local gain over the chord as 1 + SHAPE (c - 127.5) / 128 in 2^-16, and 4096 x 5e-5 x 127.5
# FINE_GAIN_WINDOW in 2^-4
FINE_GAIN_WINDOW = 144
CHORD_CODES = (0, 255)
CHORD_CENTRE = 8160
SHAPE = -5440
GAIN_SCALE = 60162


def shape_term(preset):
    """Local over chord gain at a preset in 1/64 LSB, in 2^-16, as rtl/fine_gain.sv takes it."""
    return 65536 + ((SHAPE * (preset - CHORD_CENTRE)) >> 13)


def bend_term(line):
    """1/64 LSB from the chord's line to where the fine curve of SHAPE meets the target, at a code on the line
    in 1/64 LSB."""
    away = line - CHORD_CENTRE
    if not -CHORD_CENTRE < away < CHORD_CENTRE:
        return 0
    return (SHAPE * (CHORD_CENTRE * CHORD_CENTRE - away * away)) >> 30


def logic_gain(word, low, high):
    """Fine preset (1/64 LSB) and found_gain (2^-12 LSB) as rtl/fine_gain.sv computes them from its two
    window counts and the ratio word (N.f in 2^-16)."""
    values = (word, low, high)
    if any(isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0 for value in values):
        raise MeasurementError("the ratio word and the counts are whole numbers, not %r" % (values,))
    span = high - low
    if span <= 2:
        raise MeasurementError("counts %d and %d leave the logic no gain, so it falls back to track_gain"
                               % (low, high))
    distance = word * (FINE_GAIN_WINDOW // 2) - low * 65536
    offset = min(255 * abs(distance) // (span * 1024), 16383)
    line = offset if distance >= 0 else -offset
    preset = min(max(line + bend_term(line), 0), 16383)
    scaled = span * 16 * shape_term(preset)
    gain = min((word * GAIN_SCALE + scaled // 2) // scaled, TRACK_GAIN_TOP)
    return preset, max(gain, 1)


def window_count(frequency, period, cycles=FINE_GAIN_WINDOW, step=2):
    """Counts of a window of `cycles` reference periods, the DCO read in steps of `step` cycles; the logic
    reads the whole count below or above it, as the window falls against the DCO's cycles."""
    count = frequency * cycles * period / step
    if not math.isfinite(count) or count <= 0:
        raise MeasurementError("a window count needs a positive frequency and period")
    return count


def placed_code(word, low, high):
    """Preset in 1/64 LSB that the logic places from window counts, which may be fractional: the chord's
    line to the target count, moved by the bend and held within the fine range."""
    if not high > low:
        raise MeasurementError("the count at code %d must exceed the one at code %d" % CHORD_CODES[::-1])
    start, stop = CHORD_CODES
    line = 64 * (start + (stop - start) * (word / 65536 * FINE_GAIN_WINDOW / 2 - low) / (high - low))
    return min(max(line + bend_term(int(round(line))), 0), 16383)


def curve_shape(low_end, high_end, codes, frequencies):
    """s of a fine curve whose gain is 1 + s (c - m) / 128 times the chord's, from its frequencies at the
    chord's two codes and at codes between them, by least squares.

    Such a curve lies s ((c - m)^2 - h^2) / 256 chord steps off the chord, m being the chord's middle code
    and h its half span.
    """
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.concatenate(([low_end, high_end], frequencies))
    if codes.ndim != 1 or codes.shape != frequencies.shape or not np.all(np.isfinite(codes)) \
            or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("codes and positive frequencies must be finite 1-D arrays of one length")
    start, stop = CHORD_CODES
    step = (high_end - low_end) / (stop - start)
    if not step > 0:
        raise MeasurementError("the frequency does not rise over the chord")
    middle, half = (start + stop) / 2, (stop - start) / 2
    basis = step * ((codes - middle) ** 2 - half ** 2) / 256
    if np.sum(basis * basis) < (0.1 * step * half ** 2 / 256) ** 2:
        raise MeasurementError("codes %s lie too near the chord's ends to fit a shape" % codes)
    away = frequencies - low_end - step * (codes - start)
    return float(np.sum(basis * away) / np.sum(basis * basis))


def nearest_limit(values, low, high):
    """Key of the value nearest either limit (or farthest past one) in a dict of figures."""
    if not values:
        raise MeasurementError("no figures to choose from")
    if not low < high:
        raise MeasurementError("low limit must lie below the high limit")
    room = {}
    for key, value in values.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasurementError("figure %r is not finite" % (key,))
        room[key] = min(value - low, high - value)
    return min(room, key=room.get)


def lowest(values):
    """Key of the lowest figure in a dict of figures."""
    if not values:
        raise MeasurementError("no figures to choose from")
    for key, value in values.items():
        if not math.isfinite(float(value)):
            raise MeasurementError("figure %r is not finite" % (key,))
    return min(values, key=lambda key: float(values[key]))


def settled_from(errors, limit):
    """Index of the first compare from which every error stays within limit, None when the last is outside."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("errors must be a finite 1-D array of one or more compares")
    if not math.isfinite(limit) or limit <= 0:
        raise MeasurementError("the settling limit must be positive")
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1)


# the code at which the band search counts, and the fine code's span from it
MID_CODE = 128
BAND_BITS = 6


def _finite_positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("%s must be positive and finite" % what)
    return values


@dataclass
class DcoFit:
    """DCO period as the Verilog-A model takes it.

    At fine code 128 the period is base, plus the weight of each band bit that
    is set, plus a bend of bends[0] y^2 + bends[1] y^3 + bends[2] y^4 over
    y = band / 63. 1 + slope u + curve u^2 + cube u^3, with
    u = (fine - 128) / 128, scales it at the other codes.
    """
    base: float
    weights: tuple
    bends: tuple
    slope: float
    curve: float
    cube: float

    def period(self, band, fine):
        band = int(band)
        if not 0 <= band < 2 ** BAND_BITS:
            raise MeasurementError("band %d is out of range" % band)
        y = band / (2 ** BAND_BITS - 1)
        at_mid = self.base + sum(weight for bit, weight in enumerate(self.weights) if band >> bit & 1)
        at_mid += sum(bend * y ** (power + 2) for power, bend in enumerate(self.bends))
        u = (float(fine) - MID_CODE) / MID_CODE
        return at_mid * (1 + u * (self.slope + u * (self.curve + u * self.cube)))

    def frequency(self, band, fine):
        return 1 / self.period(band, fine)

    def fine_for(self, band, frequency, top=255):
        """Real fine code at which band runs at frequency, by bisection."""
        low, high = 0.0, float(top)
        if not self.frequency(band, low) < self.frequency(band, high):
            raise MeasurementError("band %d: the fit does not rise with the fine code" % band)
        if not self.frequency(band, low) <= frequency <= self.frequency(band, high):
            raise MeasurementError("band %d does not reach %.6g Hz between codes 0 and %d" % (band, frequency, top))
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def parameters(self):
        """Values for the deck's .param lines."""
        values = {"period_base": self.base, "fine_slope": self.slope, "fine_curve": self.curve,
                  "fine_cube": self.cube}
        values.update({"band_weight%d" % bit: weight for bit, weight in enumerate(self.weights)})
        values.update({"band_bend%d" % (power + 2): bend for power, bend in enumerate(self.bends)})
        return values


BENDS = 3


def fit_dco(band_periods, fine_periods):
    """DcoFit from periods at code 128 over bands and from runs over fine codes at a few bands.

    band_periods maps band to its period at code 128; a least-squares fit gives the
    base, one weight for each band bit and the bend. fine_periods maps (band, fine)
    to a period; a cubic in u is fitted at each band with four or more codes, scaled
    to 1 at code 128, and the bands' coefficients are averaged.
    """
    bands = sorted(band_periods)
    unknowns = 1 + BAND_BITS + BENDS
    if len(bands) <= unknowns:
        raise MeasurementError("%d bands cannot fit %d bit weights, a bend and a base" % (len(bands), BAND_BITS))
    if any(not isinstance(band, (int, np.integer)) or not 0 <= band < 2 ** BAND_BITS for band in bands):
        raise MeasurementError("bands must be integers from 0 to %d" % (2 ** BAND_BITS - 1))
    periods = _finite_positive([band_periods[band] for band in bands], "band periods")
    design = np.array([[1.0] + [float(band >> bit & 1) for bit in range(BAND_BITS)]
                       + [(band / (2 ** BAND_BITS - 1)) ** (power + 2) for power in range(BENDS)] for band in bands])
    if np.linalg.matrix_rank(design) < unknowns:
        raise MeasurementError("the bands given do not set every bit weight")
    solution, *_ = np.linalg.lstsq(design, periods, rcond=None)

    shapes = []
    for band in sorted({band for band, _ in fine_periods}):
        codes = sorted(fine for key_band, fine in fine_periods if key_band == band)
        if len(codes) < 4:
            continue
        values = _finite_positive([fine_periods[(band, fine)] for fine in codes], "fine periods")
        u = (np.array(codes, dtype=float) - MID_CODE) / MID_CODE
        if np.ptp(u) < 0.5:
            raise MeasurementError("band %d: fine codes %s span too little of the range" % (band, codes))
        cube, curve, slope, at_mid = np.polyfit(u, values, 3)
        shapes.append((slope / at_mid, curve / at_mid, cube / at_mid))
    if not shapes:
        raise MeasurementError("no band has four or more fine codes to fit the fine shape")
    slope, curve, cube = np.mean(shapes, axis=0)
    fit = DcoFit(float(solution[0]), tuple(float(value) for value in solution[1:1 + BAND_BITS]),
                 tuple(float(value) for value in solution[1 + BAND_BITS:]), float(slope), float(curve), float(cube))
    top = 2 ** BAND_BITS - 1
    if not (fit.frequency(0, MID_CODE) > fit.frequency(top, MID_CODE)
            and all(fit.frequency(band, 0) < fit.frequency(band, 255) for band in (0, top))):
        raise MeasurementError("fitted DCO does not slow with the band and speed up with the fine code")
    return fit


def fit_error(fit, frequencies):
    """Largest relative error of the fit over measured {(band, fine): frequency}, and its key."""
    if not frequencies:
        raise MeasurementError("no measured frequencies to check the fit against")
    errors = {}
    for key, measured in frequencies.items():
        measured = float(_finite_positive([measured], "measured frequency")[0])
        errors[key] = fit.frequency(*key) / measured - 1
    worst = max(errors, key=lambda key: abs(errors[key]))
    return errors[worst], worst


def lock_index(errors, mean_limit=5e-12, peak_limit=10e-12, window=20, confirm=64, held=None):
    """First compare from which every mean over `window` compares ending there or later is within
    mean_limit and every error is within peak_limit (None for no such bound), with at least `confirm`
    compares after it. A compare taken while held[k] is set, with the divider in reset, spoils every
    window that holds it.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("errors must be a finite 1-D array of one or more compares")
    limits = (("mean_limit", mean_limit),) + ((("peak_limit", peak_limit),) if peak_limit is not None else ())
    for name, value in limits:
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError("%s must be positive" % name)
    if window < 1 or confirm < 0 or errors.size < window + confirm:
        raise MeasurementError("%d compares are too few for a window of %d and %d more"
                               % (errors.size, window, confirm))
    means = np.convolve(errors, np.ones(window) / window, mode="valid")
    good = np.abs(means) <= mean_limit
    if peak_limit is not None:
        good &= np.abs(errors[window - 1:]) <= peak_limit
    if held is not None:
        held = np.asarray(held, dtype=bool)
        if held.shape != errors.shape:
            raise MeasurementError("held must mark each of the %d compares" % errors.size)
        good &= np.convolve(held, np.ones(window), mode="valid") == 0
    bad = np.flatnonzero(~good)
    first = window - 1 if bad.size == 0 else window + int(bad[-1])
    if errors.size - 1 - first < confirm:
        raise MeasurementError("not locked %d compares before the end of the run" % confirm)
    return first


# a window of edge shifts needs enough edges for its line, and each step a slope of its own
WINDOW_EDGES = 8
SLOPE_CHANGE = 1e-5


def edge_shifts(base, stepped, first_step, agree=1e-12):
    """Times of the stepped run's rising edges and their shifts against the run without the steps.

    Edges are paired by their count from the start, so both runs must hold the same edges up to the
    first step, within agree.
    """
    base = np.asarray(base, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    for edges in (base, stepped):
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError("edge times must be a rising, finite 1-D array")
    count = min(base.size, stepped.size)
    if abs(base.size - stepped.size) > max(2, count // 20):
        raise MeasurementError("the runs hold %d and %d edges, too many apart to pair" % (base.size, stepped.size))
    base, stepped = base[:count], stepped[:count]
    before = base < first_step
    if np.count_nonzero(before) < WINDOW_EDGES:
        raise MeasurementError("fewer than %d edges before the first step" % WINDOW_EDGES)
    if np.max(np.abs(stepped[before] - base[before])) > agree:
        raise MeasurementError("the runs part before the first step, so their edges cannot be paired")
    return stepped, stepped - base


def step_times(times, shifts, windows):
    """Times of ideal frequency steps that leave a run's edges where its steps left them.

    shifts are the edges' shifts against the same run without the steps, at times. Each window
    (start, stop) follows one step, once its shifts lie on a line again, and the line before the first
    window is zero. A window's step time is where its line meets the line before it. Returns the step
    times and the relative frequency change of each step.
    """
    times = np.asarray(times, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if times.ndim != 1 or times.shape != shifts.shape or not np.all(np.isfinite(times)) \
            or not np.all(np.isfinite(shifts)):
        raise MeasurementError("edge times and shifts must be finite 1-D arrays of one length")
    if not windows:
        raise MeasurementError("no windows to fit")
    lines = [(0.0, 0.0)]
    found, changes = [], []
    for start, stop in windows:
        inside = (times >= start) & (times <= stop)
        if np.count_nonzero(inside) < WINDOW_EDGES:
            raise MeasurementError("window %.4g to %.4g s holds fewer than %d edges" % (start, stop, WINDOW_EDGES))
        slope, offset = np.polyfit(times[inside], shifts[inside], 1)
        previous_slope, previous_offset = lines[-1]
        if abs(slope - previous_slope) < SLOPE_CHANGE:
            raise MeasurementError("no frequency step before the window from %.4g s" % start)
        when = (previous_offset - offset) / (slope - previous_slope)
        if found and when <= found[-1] or when > start:
            raise MeasurementError("a step time of %.4g s falls outside its own interval" % when)
        found.append(when)

        # a shift that grows by s a second is a period longer by a factor 1 + s
        changes.append((1 + previous_slope) / (1 + slope) - 1)
        lines.append((slope, offset))
    return found, changes


def loop_delay(step_time, edge, compare_delay, period):
    """D of L(z), in reference periods, from an ideal step time.

    A decision moves the code on the reference edge `edge`, a period after the reference edge of its
    own compare, which lies compare_delay after that edge. D is one plus the periods from that compare
    to the step time, because a step at a compare first moves the phase at the next one.
    """
    values = (step_time, edge, compare_delay, period)
    if any(not math.isfinite(float(value)) for value in values) or not period > 0:
        raise MeasurementError("loop delay needs finite times and a positive period")
    compare = edge - period + compare_delay
    if step_time < compare:
        raise MeasurementError("the step at %.4g s comes before the compare at %.4g s that decided it"
                               % (step_time, compare))
    return 1 + (step_time - compare) / period
