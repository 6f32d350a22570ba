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
    return interpolate(time, value, change, level)


def interpolate(time, value, index, level):
    """Time at which value passes level between points index and index + 1, linearly."""
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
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


def clock_positions(clock, times):
    """Position of each time on the clock's edges, in clock cycles: 3.25 is a quarter period after edge 3."""
    clock = np.asarray(clock, dtype=float)
    times = np.asarray(times, dtype=float)
    if clock.ndim != 1 or clock.size < 2:
        raise MeasurementError("fewer than two clock edges")
    if not np.all(np.isfinite(clock)) or not np.all(np.isfinite(times)):
        raise MeasurementError("edge times hold NaN or infinity")
    if np.any(np.diff(clock) <= 0):
        raise MeasurementError("clock edges are not strictly increasing")
    if times.size and (times.min() < clock[0] or times.max() >= clock[-1]):
        raise MeasurementError("a time lies outside the clock edges")
    index = np.searchsorted(clock, times, side="right") - 1
    return index + (times - clock[index]) / (clock[index + 1] - clock[index])


def cycle_counts(clock, markers, spread=0.25):
    """Clock edges between consecutive marker edges.

    Every marker is taken as launched by one clock edge through the same
    delay, so each marker is moved back by the common fraction of a cycle
    before counting. A marker that lands near a clock edge then still counts
    exactly. Markers whose phases differ by more than spread cycles have no
    common delay, and raise.
    """
    markers = np.asarray(markers, dtype=float)
    if markers.size < 2:
        raise MeasurementError("fewer than two marker edges")
    if np.any(np.diff(markers) <= 0):
        raise MeasurementError("marker edges are not strictly increasing")
    position = clock_positions(clock, markers)
    angle = 2 * np.pi * position
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
    offset = np.mod(position - phase + 0.5, 1.0) - 0.5
    if np.max(np.abs(offset)) > spread:
        raise MeasurementError("markers have no common delay from the clock")
    launch = np.round(position - phase).astype(int)
    return np.diff(launch)


def pulse_widths(time, value, level):
    """High and low durations of a logic waveform between its crossings of level."""
    time, value = _check(time, value)
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    if rise.size < 1 or fall.size < 1 or rise.size + fall.size < 3:
        raise MeasurementError("fewer than three crossings")
    high = [f - r for r in rise for f in fall[fall > r][:1]]
    low = [r - f for f in fall for r in rise[rise > f][:1]]
    return np.array(high), np.array(low)


def duty_cycle(time, value, level):
    """Mean share of each whole period spent above level, from rising edge to rising edge."""
    time, value = _check(time, value)
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    if rise.size < 2:
        raise MeasurementError("fewer than two rising edges")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1:
        raise MeasurementError("rising and falling edges do not alternate")
    return float(np.sum(fall - rise[:-1]) / (rise[-1] - rise[0]))


def transition_times(time, value, low, high, edge="rise"):
    """Time from crossing low to crossing high on each rising edge, or high to low on each falling one."""
    if not low < high:
        raise MeasurementError("low must be below high")
    time, value = _check(time, value)
    if edge == "rise":
        start, stop = crossings(time, value, low, "rise"), crossings(time, value, high, "rise")
    elif edge == "fall":
        start, stop = crossings(time, value, high, "fall"), crossings(time, value, low, "fall")
    else:
        raise MeasurementError("edge must be rise or fall")
    following = np.append(start[1:], np.inf)
    widths = [s - t for t, after in zip(start, following) for s in stop[(stop > t) & (stop < after)][:1]]
    if not widths:
        raise MeasurementError("no complete %s edge" % edge)
    return np.array(widths)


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
        times = crossings(time[segment], value[segment], middle, edge)
        (rises if edge == "rise" else falls).append(times[-1])
    return np.array(rises), np.array(falls), runts
