import numpy as np


class MeasurementError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, value


def spectrum(frequency, density):
    """A noise spectrum as arrays, refused unless its frequencies rise from above zero."""
    frequency, density = _check(frequency, density)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency must be positive and increasing")
    if np.any(density < 0):
        raise MeasurementError("a noise density cannot be negative")
    return frequency, density


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError("edge must be rise, fall or both")
    if not np.isfinite(level):
        raise MeasurementError("level must be finite")
    time, value = _check(time, value)
    above = value >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times must be a 1-D array of finite values")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must increase")
    return edges


def periods(edges):
    edges = _edges(edges)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges")
    return np.diff(edges)


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from rising crossings between start and stop."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasurementError("fewer than three rising edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_pairs(reference, feedback, window):
    """Feedback minus reference edge times, for each reference edge with one feedback edge within window."""
    reference = _edges(reference)
    feedback = _edges(feedback)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges to pair")
    if not window > 0:
        raise MeasurementError("window must be positive")
    index = np.searchsorted(feedback, reference)
    errors = []
    for k, t in enumerate(reference):
        near = [feedback[j] for j in (index[k] - 1, index[k]) if 0 <= j < feedback.size]
        near = [f for f in near if abs(f - t) <= window]
        errors.append(min(near, key=lambda f: abs(f - t)) - t if near else np.nan)
    return np.array(errors)
