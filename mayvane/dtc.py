import numpy as np

from mayvane.waveform import MeasurementError, _check, spectrum


def transitions(time, value, low, high):
    """Full logic transitions of a waveform, and its runts.

    A rise is counted when the value leaves the band below `low` and reaches
    `high`; a fall is the reverse. Each is timed at its last crossing of the
    midpoint. A runt is an excursion that leaves one band and returns to it
    without reaching the other. Returns (rises, falls, runts).
    """
    time, value = _check(time, value)
    if not low < high:
        raise MeasurementError("low threshold must lie below high threshold")
    middle = (low + high) / 2
    level = np.where(value <= low, -1, np.where(value >= high, 1, 0))
    settled = np.flatnonzero(level)
    if settled.size == 0:
        raise MeasurementError("waveform never reaches either threshold")

    rises, falls, runts = [], [], 0
    for previous, current in zip(settled[:-1], settled[1:]):
        if level[previous] == level[current]:
            if current - previous > 1:
                runts += 1
            continue
        segment = slice(previous, current + 1)
        edge = "rise" if level[current] > 0 else "fall"
        times = _crossings(time[segment], value[segment], middle, edge)
        (rises if edge == "rise" else falls).append(times[-1])
    return np.array(rises), np.array(falls), runts


def _crossings(time, value, level, edge):
    above = value >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    change = change[above[change + 1]] if edge == "rise" else change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def extra_edges(edges, starts, period):
    """Edges beyond exactly one in each period that begins at a time in starts."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0 or period <= 0:
        raise MeasurementError("no periods to count edges in")
    counts = np.array([np.count_nonzero((edges >= s) & (edges < s + period)) for s in starts])
    return int(np.abs(counts - 1).sum())


def pair_delays(starts, ends, window):
    """Delay from each start edge to the first end edge after it, within window."""
    starts = np.asarray(starts, dtype=float)
    ends = np.sort(np.asarray(ends, dtype=float))
    if starts.size == 0:
        raise MeasurementError("no start edges")
    index = np.searchsorted(ends, starts, side="right")
    delays = []
    for k, start in enumerate(starts):
        if index[k] >= ends.size or ends[index[k]] - start > window:
            raise MeasurementError("no end edge within %.3g s of the start edge at %.6g s" % (window, start))
        delays.append(ends[index[k]] - start)
    return np.array(delays)


def linearity(delays):
    """Range, steps and end-point INL of a delay table indexed by code."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise MeasurementError("a delay table needs two or more codes")
    if not np.all(np.isfinite(delays)):
        raise MeasurementError("delay table holds NaN or infinity")
    codes = np.arange(delays.size)
    span = delays[-1] - delays[0]
    steps = np.diff(delays)
    line = delays[0] + span * codes / (delays.size - 1)
    inl = delays - line

    # the loop calibrates gain and a square term of the code, so what it leaves is the
    # residue of a least-squares fit of offset, gain and square
    if delays.size < 4:
        raise MeasurementError("a fitted INL needs four or more codes")
    fitted = delays - np.polyval(np.polyfit(codes, delays, 2), codes)
    return {
        "range": span,
        "lsb": span / (delays.size - 1),
        "steps": steps,
        "max_step": np.max(np.abs(steps)),
        "inl": inl,
        "max_inl": np.max(np.abs(inl)),
        "fit_inl": fitted,
        "max_fit_inl": np.max(np.abs(fitted)),
    }


def edge_jitter(frequency, density, current, ramp):
    """Rms time error of one ramp of length ramp discharged by current with noise density (A/rtHz).

    The error is the integral of the noise current over the ramp divided by the
    current, so the density is weighted by |sin(pi f T) / (pi f)|^2.
    """
    frequency, density = spectrum(frequency, density)
    if not current > 0 or not ramp > 0:
        raise MeasurementError("current and ramp time must be positive")
    weight = (np.sin(np.pi * frequency * ramp) / (np.pi * frequency)) ** 2
    return np.sqrt(np.trapezoid(density ** 2 * weight, frequency)) / current
