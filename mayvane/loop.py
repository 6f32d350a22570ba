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
    whole, fraction = word_parts(word)
    if not isinstance(steps, (int, np.integer)) or steps < 1:
        raise MeasurementError("steps must be a whole number of one or more")
    carries = np.diff(np.arange(steps + 1, dtype=np.int64) * fraction // 65536)
    return whole + carries


def count_errors(counts, ratios):
    """Cycles whose divider count differs from the modulator's ratio."""
    counts = np.asarray(counts)
    ratios = np.asarray(ratios)
    if counts.shape != ratios.shape or counts.size == 0:
        raise MeasurementError("counts and ratios must be equal and not empty")
    return int(np.count_nonzero(counts != ratios))


def _balanced(errors, balance):
    """Errors less the detector's balance, a number or one value for each compare."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise MeasurementError("no compares")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("detector error missing")
    try:
        balance = np.asarray(balance, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("balance %r is not a number" % (balance,)) from None
    if balance.ndim > 1 or (balance.ndim == 1 and balance.shape != errors.shape):
        raise MeasurementError("balance must be one number or one for each compare")
    if not np.all(np.isfinite(balance)):
        raise MeasurementError("balance missing")
    return errors - balance


def sign_errors(errors, decisions, balance, threshold=1e-12):
    """Cycles whose decision opposes an error beyond threshold from the detector's balance.

    decisions are the detector outputs, 1 when the divider edge came first
    (error below the balance).
    """
    errors = _balanced(errors, balance)
    decisions = np.asarray(decisions)
    if errors.shape != decisions.shape:
        raise MeasurementError("errors and decisions must be equal and not empty")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    wrong = ((errors < -threshold) & (decisions == 0)) | ((errors > threshold) & (decisions == 1))
    return int(np.count_nonzero(wrong))


def judged_compares(errors, balance, threshold=1e-12):
    """Compares whose error lies beyond threshold from the detector's balance."""
    errors = _balanced(errors, balance)
    if not threshold >= 0:
        raise MeasurementError("threshold must be zero or more")
    return int(np.count_nonzero(np.abs(errors) > threshold))


def interval_periods(dco_edges, starts, stops):
    """Mean DCO period between each start and stop, from the edges inside."""
    dco_edges = _edges(dco_edges, "DCO")
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if starts.shape != stops.shape or starts.size == 0 or np.any(stops <= starts):
        raise MeasurementError("intervals must be equal in number, not empty and forward")
    periods = []
    for start, stop in zip(starts, stops):
        inside = dco_edges[(dco_edges >= start) & (dco_edges <= stop)]
        if inside.size < 3:
            raise MeasurementError("fewer than three DCO edges in an interval")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


def correction_errors(decisions, words, codes, periods):
    """Compares whose correction goes the wrong way along the chain.

    For compare k (from the second on), words[k] is the loop filter's word
    after it and codes[k] the fine code, and periods[k] the DCO period over
    the interval that follows. A decision of 1 (DCO fast) must lower the word
    and 0 raise it, and a change of decision must move it. Where the code
    changes, the period must move the other way.
    """
    decisions = np.asarray(decisions)
    words = np.asarray(words)
    codes = np.asarray(codes)
    periods = np.asarray(periods, dtype=float)
    if not decisions.shape == words.shape == codes.shape == periods.shape or decisions.size < 2:
        raise MeasurementError("decisions, words, codes and periods must be equal, two or more")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    if not np.all(np.isfinite(periods)):
        raise MeasurementError("DCO period missing")

    direction = np.where(decisions[1:] == 1, -1, 1)
    word_step = np.sign(np.diff(words))
    flipped = decisions[1:] != decisions[:-1]
    word_wrong = (word_step == -direction) | ((word_step == 0) & flipped)
    code_step = np.sign(np.diff(codes))
    period_step = np.sign(np.diff(periods))
    period_wrong = (code_step != 0) & (period_step != -code_step)
    return int(np.count_nonzero(word_wrong | period_wrong))


def ring_difference(gain_edges, zero_edges, at):
    """Lag of one run's ring behind another's at the given times, from edges counted alike in both.

    Both runs start from the same state, so the n-th ring edge of each is
    the same cycle, and the lag between them is taken at the zero-gain
    run's times. It is positive where the first run's ring is behind, as
    its divider edge and detector error are.
    """
    gain_edges = _edges(gain_edges, "gain run's ring")
    zero_edges = _edges(zero_edges, "zero-gain run's ring")
    at = np.asarray(at, dtype=float)
    count = min(gain_edges.size, zero_edges.size)
    if at.ndim != 1 or at.size == 0 or not np.all(np.isfinite(at)):
        raise MeasurementError("no times to read the rings at")
    if at.min() < zero_edges[0] or at.max() > zero_edges[count - 1]:
        raise MeasurementError("the rings' edges do not cover the times")
    lag = gain_edges[:count] - zero_edges[:count]
    if np.any(np.abs(np.diff(lag)) > 0.25 * np.median(np.diff(zero_edges[:count]))):
        raise MeasurementError("the rings' edges do not pair up")
    return np.interp(at, zero_edges[:count], lag)


def settled_moves(gain_edges, zero_edges, reference_edges, settle, period):
    """Lag the gain run's ring gains on the zero-gain run's in each interval between reference edges, from settle
    after its first edge to its second, scaled to one period: the move of the code that holds over it, once settled."""
    reference_edges = _edges(reference_edges, "reference")
    if reference_edges.size < 2:
        raise MeasurementError("fewer than two reference edges")
    if not (np.isfinite(settle) and np.isfinite(period) and period > 0 and 0 <= settle):
        raise MeasurementError("settle and period must be finite, the period above zero")
    starts, stops = reference_edges[:-1] + settle, reference_edges[1:]
    if np.any(stops <= starts):
        raise MeasurementError("settle must be shorter than each interval")
    lag = ring_difference(gain_edges, zero_edges, np.concatenate([starts, stops]))
    return (lag[starts.size:] - lag[:starts.size]) * period / (stops - starts)


def unmoved_corrections(moves, decisions, least_move, delay=1):
    """Decisions whose step does not move the gain run against the zero-gain run, and how many were judged.

    moves[j] is the gain run's lag gained on the zero-gain run over
    interval j, and decision k sets the code of interval k + delay. A
    decision of 1 (DCO fast) lowers the code, so the gain run must fall
    behind by least_move or more; a decision of 0 must bring it ahead as
    much. Decisions whose interval lies past the run are not judged.
    """
    moves = np.asarray(moves, dtype=float)
    decisions = np.asarray(decisions)
    if moves.ndim != 1 or decisions.ndim != 1 or moves.size == 0:
        raise MeasurementError("moves and decisions must be sequences")
    if not np.all(np.isfinite(moves)):
        raise MeasurementError("move missing")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    if not (np.isfinite(least_move) and least_move > 0):
        raise MeasurementError("least move must be above zero")
    if not isinstance(delay, (int, np.integer)) or delay < 0:
        raise MeasurementError("delay must be a whole number of zero or more")
    judged = min(decisions.size, moves.size - delay)
    if judged < 1:
        raise MeasurementError("%d moves leave no decision to judge" % moves.size)
    asked = np.where(decisions[:judged] == 1, 1.0, -1.0)
    return int(np.count_nonzero(moves[delay:delay + judged] * asked < least_move)), judged


def ring_frequency(edges, start, stop):
    """Ring frequency from a least-squares line through its rising edges between start and stop.

    The solver's interpolation moves single edges by up to half a
    picosecond, about 0.1 of a fine code over 16 ns when the first and last
    edges alone are taken.
    """
    edges = _edges(edges, "ring")
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasurementError("the window must be finite and forward")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasurementError("fewer than three ring edges in the window")
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return float(1 / slope)


def preset_error(frequency, target, fine_step):
    """Ring's frequency error at the preset in fine codes, above zero when it runs fast."""
    values = (frequency, target, fine_step)
    if not (np.all(np.isfinite(values)) and target > 0 and fine_step > 0 and frequency > 0):
        raise MeasurementError("frequency, target and fine step must be finite and above zero")
    return float((frequency / target - 1) / fine_step)


def word_parts(word):
    """Whole part of word N.f and its fraction in the modulator's 16 bits."""
    try:
        word = float(word)
    except (TypeError, ValueError):
        raise MeasurementError("word %r is not a number" % (word,)) from None
    if not 16.0 <= word <= 20.0:
        raise MeasurementError("word %r is not within 16 to 20" % word)
    return divmod(int(round(word * 65536)), 65536)


def dtc_code(word, gain, step):
    """DTC code round(G (1 - r)) that the modulator issues at a step after the release, r the residue then."""
    if not isinstance(gain, (int, np.integer)) or not 0 <= gain < 256:
        raise MeasurementError("gain must be a whole number from 0 to 255")
    if not isinstance(step, (int, np.integer)) or step < 1:
        raise MeasurementError("step must be a whole number of one or more")
    residue = (step * word_parts(word)[1]) % 65536
    return int(((gain * (65536 - residue) + 32768) >> 16) & 0xff)


def sign_failures(opposed, wrong_corrections, decisions, judged, least=6):
    """The sign figure: decisions against their error, wrong corrections,
    one for each judged compare short of least, and one when every decision
    has the same sign."""
    decisions = np.asarray(decisions)
    if decisions.size == 0 or not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1 and not empty")
    for value in (opposed, wrong_corrections, judged):
        if not isinstance(value, (int, np.integer)) or value < 0:
            raise MeasurementError("counts must be whole numbers of zero or more")
    one_sign = int(np.all(decisions == decisions[0]))
    return int(opposed + wrong_corrections + max(0, least - judged) + one_sign)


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


def start_shift(edges, release, divider, target, edge_delay, period):
    """DCO advance that moves a stand-in divider edge onto target.

    The divider counts the DCO edges after the release, and its edge must
    follow one of them by edge_delay. Advancing the DCO moves every edge
    earlier and keeps the count after the first edge past the release, so
    the reachable divider edges span one period.
    """
    edges = np.asarray(edges, dtype=float)
    values = [release, divider, target, edge_delay, period]
    if edges.size == 0 or not np.all(np.isfinite(edges)) or not np.all(np.isfinite(values)) or not period > 0:
        raise MeasurementError("edges, release, divider, target, delay and period must be finite")
    after = edges[edges > release]
    if after.size == 0:
        raise MeasurementError("no DCO edge after the release")
    late = after + edge_delay
    count = int(np.argmin(np.abs(late - divider)))
    if abs(late[count] - divider) > 0.1 * period:
        raise MeasurementError("the divider edge is not a DCO edge %.1f ps late" % (edge_delay * 1e12))
    first_gap = after[0] - release
    shift = late[count] - target
    if first_gap - period < shift < 0:
        shift += period
    if not 0 <= shift < period:
        raise MeasurementError("%.1f ps of DCO advance cannot be reached from the release" % (shift * 1e12))
    return shift
