import itertools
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


# Settled start of the switched-capacitor reference. Its slow nodes are the integrator (amp), the
# diode node that the tail mirrors and the held sense node, sampled just before each rising
# reference edge. A preset is their initial conditions at t = 0. Share takes the sense preset less
# SHARE_BELOW, since share and sense trade charge through the dump switch until the first edge, and
# a share that the supply ramp carries above the supply is clamped by its charge switch.
SLOW_NODES = ("amp", "diode", "sense")
SHARE_BELOW = 0.1

# The slow nodes are sampled START_SAMPLE before each reference edge begins, and a deck whose first
# START_CYCLES states stray from the settled one by more than START_TOLERANCE (amp, diode, sense)
# fails. 50 uV on amp is about 0.1 LSB at code 255 at slow and -40 C, and a start from the
# capacitors' own preset misses by millivolts.
START_SAMPLE = 50e-12
START_CYCLES = 4
START_TOLERANCE = np.array([50e-6, 50e-6, 150e-6])
PROBE_STEP = 2e-3
PRESET_MOVE = 50e-3
PRESET_TOLERANCE = np.array([5e-6, 5e-6, 2e-5])
PRESET_PROBES = 14
HOLD_HIGH = "{vdd}"


def preset_lines(instance, diode, preset, code=None, bits=8):
    """.ic lines that start a DTC's reference at preset (amp, diode, sense) and, given a code,
    its capture latches holding that code, so that the first edge already uses it."""
    preset = np.asarray(preset, dtype=float)
    if preset.shape != (3,) or not np.all(np.isfinite(preset)):
        raise MeasurementError("a reference preset is three finite voltages, not %r" % (preset,))
    amp, level, sense = preset
    values = ["v(%s.amp)=%.7g" % (instance, amp), "v(%s)=%.7g" % (diode, level),
              "v(%s.sense)=%.7g" % (instance, sense), "v(%s.share)=%.7g" % (instance, sense - SHARE_BELOW)]
    if code is not None:
        if not 0 <= code < 1 << bits:
            raise MeasurementError("code %r does not fit in %d bits" % (code, bits))
        values += ["v(%s.hold%d)=%s" % (instance, bit, HOLD_HIGH if code >> bit & 1 else "0") for bit in range(bits)]
    return ".ic " + " ".join(values)


def slow_states(time, waves, samples):
    """The slow nodes (one wave each, in SLOW_NODES order) at each sample time, one row a sample."""
    time = np.asarray(time, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if len(waves) != len(SLOW_NODES):
        raise MeasurementError("%d waves for the %d slow nodes" % (len(waves), len(SLOW_NODES)))
    if time.size < 2 or samples.size == 0 or samples.min() < time[0] or samples.max() > time[-1]:
        raise MeasurementError("sample times outside the run")
    rows = np.column_stack([np.interp(samples, time, np.asarray(wave, dtype=float)) for wave in waves])
    if not np.all(np.isfinite(rows)):
        raise MeasurementError("slow node states hold NaN or infinity")
    return rows


def fixed_point(states):
    """Settled state of a sequence of cycle states, from a shared second-order recurrence.

    Two modes are kept because the reference rings at the fast corners and settles on one slow
    pole at slow. A fit that lands implausibly far from the last state falls back to one mode.
    """
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[0] < 3 or not np.all(np.isfinite(states)):
        raise MeasurementError("a fixed point needs three or more finite cycle states")
    last = states[-1]
    moves = np.abs(np.diff(states, axis=0))
    if np.all(moves[-1] < 1e-7):
        return last
    reach = 50 * moves[-2:].max(axis=0) + 1e-7
    for order in (2, 1):
        count = states.shape[0] - order
        if count * states.shape[1] < order + states.shape[1] + 1:
            continue
        rows, targets = [], []
        for k in range(count):
            for node in range(states.shape[1]):
                rows.append([states[k + j, node] for j in range(order)] + list(np.eye(states.shape[1])[node]))
                targets.append(states[k + order, node])
        solution = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)[0]
        gain = 1 - solution[:order].sum()
        poles = np.roots(np.concatenate([[1.0], -solution[:order][::-1]]))
        if abs(gain) < 1e-3 or np.any(np.abs(poles) >= 1):
            continue
        point = solution[order:] / gain
        if np.all(np.isfinite(point)) and np.all(np.abs(point - last) <= reach):
            return point
    raise MeasurementError("the reference states do not converge (last moves %s V)" % np.array2string(moves[-1]))


def solve_preset(probe, target, start, jacobian=None, tolerance=PRESET_TOLERANCE, probes=PRESET_PROBES):
    """Preset whose state at the first rising edge is target, by Newton steps with Broyden updates.

    probe(preset) runs the deck from power-up to just before its first rising edge and returns the
    slow nodes' state there. The supply ramp moves every preset through the split capacitors, and
    the sink drains sense until that edge, so the map is found by probing rather than computed.
    """
    target = np.asarray(target, dtype=float)
    preset = np.asarray(start, dtype=float).copy()
    reached = probe(preset)
    count = 1
    if jacobian is None:
        jacobian = np.zeros((3, 3))
        for node in range(3):
            moved = preset.copy()
            moved[node] += PROBE_STEP
            jacobian[:, node] = (probe(moved) - reached) / PROBE_STEP
        count += 3
    jacobian = np.array(jacobian, dtype=float)
    while np.any(np.abs(reached - target) > tolerance):
        if count >= probes:
            raise MeasurementError("the preset misses the settled state by %s V after %d probes"
                                   % (np.array2string(reached - target, precision=7), count))
        # a step is held within PRESET_MOVE, since the map bends far from the settled state
        step = np.linalg.solve(jacobian, target - reached)
        step *= min(1.0, PRESET_MOVE / np.max(np.abs(step)))
        preset = preset + step
        before = reached
        reached = probe(preset)
        count += 1
        jacobian += np.outer(reached - before - jacobian @ step, step) / (step @ step)
    return preset, jacobian


def settle_reference(run, first=8, second=5, passes=3):
    """Preset and settled state of the reference for one deck and code.

    run(preset, cycles) simulates the deck from power-up with the preset and returns the slow
    nodes' states before rising edges 0 to cycles. A first run from the capacitors' own start gives
    a rough fixed point, and runs from each preset closer ones, until a run stays within half of
    START_TOLERANCE of the fixed point that it gives.
    """
    states = run(np.zeros(3), first)
    target = fixed_point(states[2:])

    # amp moves one for one with its preset and the diode node nearly so, but sense saturates high
    # where the dump switch closes, so its first guess is no preset at all
    start = (target - states[0]) * [1, 1, 0]
    preset, jacobian = solve_preset(lambda trial: run(trial, 0)[0], target, start)
    for _ in range(passes):
        states = run(preset, second)
        target = fixed_point(states)
        preset, jacobian = solve_preset(lambda trial: run(trial, 0)[0], target, preset, jacobian)
        if np.all(start_error(states, target) < START_TOLERANCE / 2):
            return preset, target
    raise MeasurementError("the reference strays %s uV from its settled state after %d settle passes"
                           % (np.array2string(start_error(states, target) * 1e6, precision=1), passes))


def start_error(states, target):
    """Largest distance of each slow node from its settled value over the given cycle states."""
    states = np.asarray(states, dtype=float)
    target = np.asarray(target, dtype=float)
    if states.ndim != 2 or states.shape[1] != target.size or states.shape[0] == 0:
        raise MeasurementError("start states and settled state do not match")
    if not np.all(np.isfinite(states)) or not np.all(np.isfinite(target)):
        raise MeasurementError("start states hold NaN or infinity")
    return np.max(np.abs(states - target), axis=0)


def slow_waves(instance, diode):
    """Saved vector names of the slow nodes of a DTC instance whose i_dtc port is the net diode."""
    return ["v(%s.amp)" % instance, "v(%s)" % diode, "v(%s.sense)" % instance]


def edge_states(vectors, waves, first_edge, period, cycles):
    """Slow node states just before the first cycles reference edges of a run."""
    return slow_states(vectors["time"], [vectors[wave] for wave in waves],
                       first_edge + np.arange(cycles) * period - START_SAMPLE)


def settled_start(simulate, waves, first_edge, period):
    """Preset, settled state and run count for a deck, which simulate(preset, stop, name) runs from
    power-up with the preset and returns the vectors of, waves among them."""
    names = itertools.count(1)

    def run(preset, cycles):
        stop = first_edge + cycles * period - START_SAMPLE + 1e-12
        vectors = simulate(preset, stop, "settle%d" % next(names))
        return edge_states(vectors, waves, first_edge, period, cycles + 1)

    preset, target = settle_reference(run)
    return preset, target, next(names) - 1


def check_start(vectors, waves, target, first_edge, period, name, cycles=START_CYCLES):
    """Largest distance of each slow node from the settled state over a deck's first cycles; a stray fails."""
    error = start_error(edge_states(vectors, waves, first_edge, period, cycles), target)
    if np.any(error > START_TOLERANCE):
        raise MeasurementError("%s: the DTC reference starts %s uV from its settled state (amp, diode, sense), "
                               "more than %s" % (name, " ".join("%.1f" % (value * 1e6) for value in error),
                                                 " ".join("%.0f" % (value * 1e6) for value in START_TOLERANCE)))
    return error
