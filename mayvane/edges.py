import numpy as np

from mayvane.waveform import MeasurementError, _check, crossings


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
