import numpy as np

from mayvane.waveform import MeasurementError


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError("no %s edges" % name)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("%s edges are not finite and increasing" % name)
    return edges


def bus(time, bits, at, vdd):
    """Codes of a bus (bit waveforms MSB first) at the given times."""
    time = np.asarray(time, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if not bits:
        raise MeasurementError("bus has no bits")
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("bus sampled outside the waveform")
    codes = np.zeros(at.size, dtype=int)
    for bit in bits:
        value = np.interp(at, time, np.asarray(bit, dtype=float))
        if np.any(np.abs(value - vdd / 2) < vdd / 4):
            raise MeasurementError("bus bit between levels at a sample")
        codes = 2 * codes + (value > vdd / 2)
    return codes


def detector_errors(clock_edges, divider_edges, window):
    """Divider edge minus detector clock edge, for each clock edge; the pair must lie within window."""
    clock_edges = _edges(clock_edges, "clock")
    divider_edges = _edges(divider_edges, "divider")
    last = divider_edges.size - 1
    index = np.searchsorted(divider_edges, clock_edges)
    lower = divider_edges[np.clip(index - 1, 0, last)] - clock_edges
    upper = divider_edges[np.clip(index, 0, last)] - clock_edges
    errors = np.where(np.abs(lower) <= np.abs(upper), lower, upper)
    if np.any(np.abs(errors) > window):
        first = int(np.flatnonzero(np.abs(errors) > window)[0])
        raise MeasurementError("clock edge %d has no divider edge within %g s" % (first, window))
    return errors


def lock_error(errors, cycles=20):
    """Mean detector error over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasurementError("%d compares, %d needed" % (errors.size, cycles))
    tail = errors[-cycles:]
    if not np.all(np.isfinite(tail)):
        raise MeasurementError("detector error missing in the last cycles")
    return float(np.mean(tail))


def max_error(errors, cycles=64):
    """Largest detector error magnitude over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if cycles < 1:
        raise MeasurementError("cycles must be one or more")
    if errors.size < cycles:
        raise MeasurementError("%d compares, %d needed" % (errors.size, cycles))
    tail = errors[-cycles:]
    if not np.all(np.isfinite(tail)):
        raise MeasurementError("detector error missing in the last cycles")
    return float(np.max(np.abs(tail)))


def divider_counts(divider_edges, dco_edges, dco_period):
    """DCO edges between consecutive divider edges.

    Each divider edge is credited to the last DCO edge a quarter period
    after it, so a divider delay that is the same every cycle cancels.
    """
    divider_edges = _edges(divider_edges, "divider")
    dco_edges = _edges(dco_edges, "DCO")
    if divider_edges.size < 2:
        raise MeasurementError("fewer than two divider edges")
    if divider_edges[0] - dco_period < dco_edges[0] or divider_edges[-1] > dco_edges[-1]:
        raise MeasurementError("DCO edges do not cover the divider edges")
    index = np.searchsorted(dco_edges, divider_edges + dco_period / 4) - 1
    return np.diff(index)


def ratio_sequence(word, steps):
    """Divider ratios a first-order accumulator gives for word N.f, steps 1 to steps."""
    try:
        word = float(word)
    except (TypeError, ValueError):
        raise MeasurementError("word %r is not a number" % (word,)) from None
    if not 16.0 <= word <= 20.0:
        raise MeasurementError("word %r is not within 16 to 20" % word)
    if not isinstance(steps, (int, np.integer)) or steps < 1:
        raise MeasurementError("steps must be a whole number of one or more")

    # 16 fraction bits, as in the modulator
    whole = int(word)
    fraction = round((word - whole) * 65536)

    carries = np.diff(np.arange(steps + 1, dtype=np.int64) * fraction // 65536)
    return whole + carries


def count_errors(counts, ratios):
    """Cycles whose divider count differs from the modulator's ratio."""
    counts = np.asarray(counts)
    ratios = np.asarray(ratios)
    if counts.shape != ratios.shape or counts.size == 0:
        raise MeasurementError("counts and ratios must be equal and not empty")
    return int(np.count_nonzero(counts != ratios))


def sign_errors(errors, decisions, threshold=1e-12):
    """Cycles whose decision opposes an error beyond threshold.

    decisions are the detector outputs, 1 when the divider edge came first
    (negative error).
    """
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.shape != decisions.shape or errors.size == 0:
        raise MeasurementError("errors and decisions must be equal and not empty")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("detector error missing")
    wrong = ((errors < -threshold) & (decisions == 0)) | ((errors > threshold) & (decisions == 1))
    return int(np.count_nonzero(wrong))


def judged_compares(errors, threshold=1e-12):
    """Compares whose error magnitude exceeds threshold."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasurementError("no compares")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("detector error missing")
    if not threshold >= 0:
        raise MeasurementError("threshold must be zero or more")
    return int(np.count_nonzero(np.abs(errors) > threshold))


def settle_time(time, errors, limit, cycles=20):
    """First time after which every later window of cycles has a mean error within limit."""
    time = np.asarray(time, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if time.shape != errors.shape or errors.size < cycles:
        raise MeasurementError("need %d or more errors with their times" % cycles)
    means = np.convolve(errors, np.ones(cycles) / cycles, mode="valid")
    outside = np.flatnonzero(np.abs(means) > limit)
    if outside.size == 0:
        return float(time[cycles - 1])
    if outside[-1] == means.size - 1:
        raise MeasurementError("not settled at the end of the run")
    return float(time[outside[-1] + cycles])
