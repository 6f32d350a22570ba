import numpy as np

from mayvane.waveform import MeasurementError, _check, interpolate


def decisions(time, set_b, reset_b, clock_edges, swing, window):
    """Decision and resolution time of a strongarm latch at each clock edge.

    Both outputs of the latch are precharged high. After a clock edge the
    decision is taken once they differ by half the swing: +1 when set_b is
    the one pulled low, -1 when reset_b is. The resolution time runs from
    the clock edge to that moment. An edge left undecided for `window` gets
    decision 0 and an infinite resolution time. Returns (decision, resolution).
    """
    time, set_b = _check(time, set_b)
    _, reset_b = _check(time, reset_b)
    edges = np.asarray(clock_edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasurementError("no clock edges")
    if not swing > 0 or not window > 0:
        raise MeasurementError("swing and window must be positive")
    if edges[0] < time[0] or edges[-1] + window > time[-1]:
        raise MeasurementError("a clock edge's window lies outside the waveform")

    difference = reset_b - set_b
    decided = np.abs(difference) >= swing / 2
    verdicts, resolution = [], []
    for edge in edges:
        start = np.searchsorted(time, edge, side="right")
        stop = np.searchsorted(time, edge + window, side="right")
        hits = np.flatnonzero(decided[start:stop])
        if hits.size == 0:
            verdicts.append(0)
            resolution.append(np.inf)
            continue
        index = start + hits[0]
        sign = 1 if difference[index] > 0 else -1

        # interpolate the crossing of half the swing from the point before
        if index > start and abs(difference[index - 1]) < swing / 2:
            moment = interpolate(time, difference, index - 1, sign * swing / 2)
        else:
            moment = time[index]
        verdicts.append(sign)
        resolution.append(max(moment - edge, 0.0))
    return np.array(verdicts), np.array(resolution)


def balance(lags, verdicts, resolution, bound):
    """Offset and metastable window of a detector from a sweep of data lag.

    lag is the data edge time minus the clock edge time, so data that comes
    first has a negative lag and should give +1. The offset is the lag at
    which the decision is +1 and -1 equally often: the sweep is split where
    the fewest decisions fall on the wrong side, and the offset is taken
    midway between the two points at the split. Near balance a latch with
    hysteresis can decide both ways, which the split tolerates, but a sweep
    with more than a quarter of its decisions on the wrong side fails. The
    window is the span of lag over which the resolution time exceeds bound,
    with its ends interpolated linearly between the last point above the
    bound and the next one out. Returns (offset, window).
    """
    leads = -np.asarray(lags, dtype=float)
    verdicts = np.asarray(verdicts)
    resolution = np.asarray(resolution, dtype=float)
    if leads.ndim != 1 or leads.shape != verdicts.shape or leads.shape != resolution.shape:
        raise MeasurementError("lags, decisions and resolution times must be equal 1-D arrays")
    if not np.all(np.isfinite(leads)) or np.any(np.isnan(resolution)):
        raise MeasurementError("lag or resolution time holds NaN")
    if not np.all(np.isin(verdicts, (-1, 0, 1))):
        raise MeasurementError("a decision is not -1, 0 or +1")
    if not np.isfinite(bound) or bound <= 0:
        raise MeasurementError("the resolution bound must be positive")

    order = np.argsort(leads, kind="stable")
    leads, verdicts, resolution = leads[order], verdicts[order], resolution[order]
    decided = np.flatnonzero(verdicts != 0)
    signs = verdicts[decided]
    if not np.any(signs == -1) or not np.any(signs == 1):
        raise MeasurementError("the sweep never crosses balance (decisions of one sign only)")

    # wrong decisions for a split before each decided point: +1 below it and -1 from it on
    plus_below = np.cumsum(signs == 1)[:-1]
    minus_above = np.cumsum((signs == -1)[::-1])[::-1][1:]
    wrong = plus_below + minus_above
    best = np.flatnonzero(wrong == wrong.min()) + 1
    if wrong.min() > signs.size / 4:
        raise MeasurementError("decisions do not follow the lag (%d of %d on the wrong side)"
                               % (wrong.min(), signs.size))
    split = best[(best.size - 1) // 2]
    offset = -(leads[decided[split - 1]] + leads[decided[split]]) / 2

    slow = np.flatnonzero(resolution > bound)
    if slow.size == 0:
        raise MeasurementError("no decision slower than the bound; the sweep is too coarse near balance")
    return offset, _edge(leads, resolution, bound, slow[-1], 1) - _edge(leads, resolution, bound, slow[0], -1)


def mixed_span(lags, verdicts):
    """Span of lag over which the sweep holds both decisions, 0 when they never overlap."""
    lags = np.asarray(lags, dtype=float)
    verdicts = np.asarray(verdicts)
    if lags.ndim != 1 or lags.shape != verdicts.shape or not np.all(np.isfinite(lags)):
        raise MeasurementError("lags and decisions must be equal finite 1-D arrays")
    if not np.any(verdicts == 1) or not np.any(verdicts == -1):
        raise MeasurementError("the sweep never crosses balance (decisions of one sign only)")
    return max(np.max(lags[verdicts == 1]) - np.min(lags[verdicts == -1]), 0.0)


def _edge(leads, resolution, bound, index, step):
    """Lead at which the resolution time falls to bound, outward from index."""
    outer = index + step
    if outer < 0 or outer >= leads.size:
        return leads[index]
    inner_value, outer_value = resolution[index], resolution[outer]
    if not np.isfinite(inner_value):
        return leads[index]
    fraction = (inner_value - bound) / (inner_value - outer_value)
    return leads[index] + fraction * (leads[outer] - leads[index])
