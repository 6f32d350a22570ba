import math
import tomllib

import numpy as np

# the dtc bench still imports transitions from here
from mayvane.waveform import MeasurementError, spectrum, transitions  # noqa: F401

SETTINGS = ("temp", "vdd", "cap_scale", "res_scale", "wire_scale")


def own_corner(name, table):
    """Temperature, supply and parameters of a corner in the specification table (a TOML file)."""
    try:
        with open(table, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError("corner table %s unreadable (%s)" % (table, error)) from None
    for corner in corners:
        if corner.get("name") == name:
            values = dict(corner.get("params", {}), vdd=corner.get("vdd"), temp=corner.get("temp"))
            missing = [key for key in SETTINGS if not isinstance(values.get(key), (int, float))]
            if missing:
                raise MeasurementError("corner %s in %s has no %s" % (name, table, ", ".join(missing)))
            return {key: float(values[key]) for key in SETTINGS}
    raise MeasurementError("corner %s is not in %s" % (name, table))


def moved_settings(run, corner):
    """Settings in which a run differs from its corner's own, as (name, run value, corner value)."""
    moved = []
    for key in SETTINGS:
        if key not in run or key not in corner:
            raise MeasurementError("setting %s missing" % key)
        if not math.isclose(float(run[key]), float(corner[key]), rel_tol=1e-9, abs_tol=1e-9):
            moved.append((key, float(run[key]), float(corner[key])))
    return moved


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


def settling(delays, starts, tolerance):
    """Start time of the first cycle from which every delay stays within tolerance of the last one."""
    delays = np.asarray(delays, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or delays.shape != starts.shape:
        raise MeasurementError("settling needs two or more delays, one for each start")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(starts)):
        raise MeasurementError("settling delays or starts hold NaN or infinity")
    if not tolerance > 0:
        raise MeasurementError("the settling tolerance must be positive")
    away = np.nonzero(np.abs(delays - delays[-1]) > tolerance)[0]
    return float(starts[away[-1] + 1] if away.size else starts[0])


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
