import numpy as np

from mayvane.waveform import MeasurementError, crossings


def gray(index):
    return index ^ (index >> 1)


def stage_cycle(time, stage_in, stage_out, level, start, stop):
    """Period and delay share of an inverting stage over the last whole period of its input in the window.

    The period may start on either input edge. The share is the stage's mean
    50% delay (input rise to output fall, input fall to output rise) over half
    the period, that is both delays over one period.
    """
    edges = {kind: crossings(time, stage_in, level, kind) for kind in ("rise", "fall")}
    replies = {"rise": crossings(time, stage_out, level, "fall"), "fall": crossings(time, stage_out, level, "rise")}
    marks = sorted((edge, kind) for kind in edges for edge in edges[kind] if start <= edge <= stop)
    for (first, kind), (middle, other), (last, again) in zip(marks[-3::-1], marks[-2:0:-1], marks[:1:-1]):
        if kind == other or kind != again:
            raise MeasurementError("input edges do not alternate")
        first_reply = replies[kind][replies[kind] > first]
        middle_reply = replies[other][replies[other] > middle]
        if first_reply.size == 0 or middle_reply.size == 0 or middle_reply[0] > stop:
            continue
        if first_reply[0] > middle:
            raise MeasurementError("stage output does not follow its input within the period")
        period = last - first
        return period, ((first_reply[0] - first) + (middle_reply[0] - middle)) / period
    raise MeasurementError("no whole period with both stage edges between %.4g s and %.4g s" % (start, stop))


def overlap_pct(low, high, lower, upper):
    """Worst overlap of adjacent bands whose ranges reach into [lower, upper], in % of the narrower span."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasurementError("band ranges must be two equal 1-D arrays of two or more bands")
    if not np.all(np.isfinite(low)) or not np.all(np.isfinite(high)) or np.any(high <= low):
        raise MeasurementError("every band needs a finite range with high above low")
    reaches = (high >= lower) & (low <= upper)
    worst = None
    for band in range(low.size - 1):
        if not (reaches[band] or reaches[band + 1]):
            continue
        common = min(high[band], high[band + 1]) - max(low[band], low[band + 1])
        narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
        value = 100.0 * common / narrower
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise MeasurementError("no band reaches into %.4g to %.4g" % (lower, upper))
    return worst


def pick_band(low, high, target):
    """Band whose range holds target nearest its middle."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size == 0:
        raise MeasurementError("band ranges must be two equal 1-D arrays")
    holds = np.flatnonzero((low <= target) & (high >= target) & (high > low))
    if holds.size == 0:
        raise MeasurementError("no band holds %.6g" % target)
    place = np.abs((target - low[holds]) / (high[holds] - low[holds]) - 0.5)
    return int(holds[np.argmin(place)])
