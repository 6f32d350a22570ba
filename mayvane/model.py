import math
from dataclasses import dataclass

import numpy as np

from mayvane.waveform import MeasurementError

# gain normalisation target for the tracking gear, Kp K_DCO / f
NORMALISED_GAIN = 5e-5

# tracking gains of rtl/loop_filter.sv in fine LSB: Kp = track_gain / 64, Ki = Kp / 32
TRACK_GAIN_UNIT = 1 / 64
INTEGRAL_RATIO = 1 / 32

# the logic takes each decision on the reference edge after its compare, and the new
# fine code acts over the whole interval before the next compare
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
    if not 1 <= value <= 255:
        raise MeasurementError("track_gain %d does not fit 1 to 255" % value)
    return value


def tracking_loop(sigma, track_gain, dco_gain, period, delay=LOOP_DELAY):
    """Linearised tracking loop of the logic at one track_gain setting."""
    if isinstance(track_gain, bool) or not isinstance(track_gain, (int, np.integer)) or not 1 <= track_gain <= 255:
        raise MeasurementError("track_gain must be an integer from 1 to 255, got %r" % (track_gain,))
    proportional = int(track_gain) * TRACK_GAIN_UNIT
    return Loop(detector_gain(sigma), proportional, proportional * INTEGRAL_RATIO, float(dco_gain), period, delay)


def count_error(dco_gain, frequency, codes, cycles, period, resolution=2, worst_counts=2):
    """Worst relative error of a fine gain taken from two counts.

    Each count is the DCO's cycles over `cycles` reference periods, read in
    steps of `resolution` DCO cycles, at two fine codes `codes` apart. A
    count read as the difference of two samples is within one step of the
    truth, so the difference of two counts is within worst_counts steps.
    """
    values = (dco_gain, frequency, codes, cycles, period, resolution, worst_counts)
    if any(not math.isfinite(float(value)) or value <= 0 for value in values):
        raise MeasurementError("count error needs positive, finite arguments")
    steps = dco_gain * frequency * codes * cycles * period / resolution
    return worst_counts / steps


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
