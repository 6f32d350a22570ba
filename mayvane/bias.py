import numpy as np

from mayvane.model import INTEGRAL_RATIO, LOOP_DELAY, NORMALISED_GAIN, Loop, detector_gain
from mayvane.waveform import MeasurementError, _check, spectrum

# linearised loop at the detector's budgeted timing noise, Kp K_DCO / f carried whole
REFERENCE_PERIOD = 4e-9
DETECTOR_SIGMA = 2.2e-12
LOOP = Loop(detector_gain(DETECTOR_SIGMA), NORMALISED_GAIN, NORMALISED_GAIN * INTEGRAL_RATIO, 1.0,
            REFERENCE_PERIOD, LOOP_DELAY)

BAND = (1e4, 1e8)


def density_at(frequency, density, point):
    """Density at point, interpolated on log scales; point must lie inside the sweep."""
    frequency, density = spectrum(frequency, density)
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasurementError("%.3g Hz lies outside the sweep (%.3g to %.3g Hz)" % (point, frequency[0], frequency[-1]))
    if np.any(density == 0):
        return float(np.interp(point, frequency, density))
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))


def loop_error(frequency):
    """|1 / (1 + L)|^2 of the linearised loop, the high-pass that the loop puts on DCO phase."""
    return LOOP.error_transfer(frequency)


def jitter(frequency, density, current, sensitivity, shaped=True, band=BAND, points=4001):
    """Rms jitter in seconds over band from a bias current's noise density (A/rtHz).

    The fractional frequency noise is sensitivity^2 S_i / I^2 and the phase noise is that over
    f^2, so the result does not depend on the carrier. With shaped, the loop's error transfer
    is applied first.
    """
    frequency, density = spectrum(frequency, density)
    if not current > 0 or not np.isfinite(current):
        raise MeasurementError("bias current must be positive")
    if not sensitivity > 0 or not np.isfinite(sensitivity):
        raise MeasurementError("sensitivity must be positive")
    if band[0] < frequency[0] or band[1] > frequency[-1]:
        raise MeasurementError("the sweep (%.3g to %.3g Hz) does not cover %.3g to %.3g Hz"
                               % (frequency[0], frequency[-1], band[0], band[1]))
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    power = np.array([density_at(frequency, density, point) for point in grid]) ** 2
    phase = sensitivity ** 2 * power / current ** 2 / grid ** 2
    if shaped:
        phase = phase * loop_error(grid)
    return float(np.sqrt(np.trapezoid(phase, grid)) / (2 * np.pi))


def settling_time(time, value, start, tolerance=0.01, final_span=0.1):
    """Time from start until value last leaves tolerance of its final value.

    The final value is the mean over the last final_span of the record, which must be flat to a
    fifth of the tolerance, or the record is too short to show settling.
    """
    time, value = _check(time, value)
    if not time[0] <= start < time[-1]:
        raise MeasurementError("start %.4g s lies outside the record" % start)
    tail = time >= time[-1] - final_span * (time[-1] - start)
    final = float(np.mean(value[tail]))
    if final == 0:
        raise MeasurementError("final value is zero")
    band = tolerance * abs(final)
    if np.ptp(value[tail]) > 0.2 * band:
        raise MeasurementError("value still moves at the end of the record")
    after = time >= start
    outside = np.flatnonzero(np.abs(value[after] - final) > band)
    if outside.size == 0:
        return 0.0
    index = np.flatnonzero(after)[outside[-1]]
    if index + 1 >= time.size:
        raise MeasurementError("value never settles inside the record")
    # interpolate the last exit from the tolerance band
    v0, v1 = value[index], value[index + 1]
    edge = final + np.sign(v0 - final) * band
    t0, t1 = time[index], time[index + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - start)
