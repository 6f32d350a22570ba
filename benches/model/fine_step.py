from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mayvane import model, spice, stimulus
from mayvane.waveform import MeasurementError, crossings

HERE = Path(__file__).resolve().parent
DECK = HERE / "loop_delay.sp"

REFERENCE_PERIOD = 4e-9
FIRST_EDGE = 1e-9

# The fine bus leaves the co-simulated logic 61 ps after the reference's mid-swing crossing: 1 ps in
# the input bridge, 20 ps of d_cosim delay and 40 ps in pll_cosim's outputs.
LOGIC_DELAY = 61e-12

# The code steps up on the third reference edge and back 6 ns later. The bias and the ring settle
# from zero supply for 8 ns, and the shift of every edge against the same run with the code held
# cancels what is still settling at slow.
STEP_TIMES = (9e-9, 15e-9)
STOP = 21e-9

# the shifts lie on a line again about 1 ns after a step, and the window opens well after that
WINDOW_OPENS = 2.5e-9

# The ends of the fine range are held from zero supply and read once the bias has settled. A ring's
# frequency moves by about 0.1 % between a 3 ps and a 2 ps step cap and by about 0.3 % under gear
# integration, so these runs and the step pair always share one option set.
SETTLED_STOP = 14e-9
SETTLED_WINDOW = 10.5e-9

# step caps and option sets tried in turn, both runs of a pair always under the same one
ATTEMPTS = (("", "3p"), ("method=gear", "3p"), ("", "2p"), ("method=gear", "1p"))
FIRST_ATTEMPT = {"fast": 2}


def edges():
    return list(STEP_TIMES)


def run_deck(band, low, high, kit, options, step, stop=STOP, moved=True):
    """The code stepping from low to high and back, or held at low when high is None or moved is false.

    A held run drives the bits that its pair moves from the same sources as the stepped run, held at
    their level, so that both runs start alike: a bit tied to the logic supply starts with it from
    zero, and at slow 5 GHz that alone put the pair's edges 1.1 ps apart before the first step.
    """
    lines = ["* model bench, fine step for the loop delay and the local gain", spice.header().rstrip(),
             ".include %s" % DECK]
    lines += [kit.series("band%d" % bit, "logic" if level else "0")
              for bit, level in enumerate(stimulus.bits(band, 6))]
    stepped = stimulus.bits(low if high is None else high, 8)
    for bit, (level, other) in enumerate(zip(stimulus.bits(low, 8), stepped)):
        if level != other:
            changes = [(edge + LOGIC_DELAY, other if index % 2 == 0 else level)
                       for index, edge in enumerate(edges())] if moved else []
            lines.append(kit.ramp("fine%d" % bit, changes, level, ground="0"))
        else:
            lines.append(kit.series("fine%d" % bit, "logic" if level else "0"))
    lines += [".option " + options] if options else []
    lines += [".tran 2p %dp 0 %s uic" % (round(stop * 1e12), step), ".save v(tap)", ".end", ""]
    return "\n".join(lines)


def run_logged(deck, folder, name, stop):
    """spice.run, with a stop on too small a time step named in the error, since ngspice can then exit
    with status 1 and leave the cause in its log alone."""
    try:
        return spice.run(deck, folder, name, stop=stop)
    except spice.SimulationError as error:
        log = Path(folder) / (name + ".log")
        if log.exists() and "timestep too small" in log.read_text(errors="replace").lower():
            raise spice.SimulationError("%s (timestep too small)" % error) from None
        raise


def first_attempt():
    return FIRST_ATTEMPT.get(spice.corner()["corner"], 0)


def attempted(runs, first):
    """Results of runs(options, step) under the first option set from ATTEMPTS[first] on that completes,
    and the index of that set."""
    for index in range(first, len(ATTEMPTS)):
        options, step = ATTEMPTS[index]
        try:
            return runs(options, step), index
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or index == len(ATTEMPTS) - 1:
                raise
            print("fine step: %s, rerun under the next option set" % str(error).split(": ", 1)[-1])


def held_frequency(run, vdd, start, label):
    edges = crossings(run["time"], run["v(tap)"], vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < model.WINDOW_EDGES:
        raise spice.SimulationError("%s: %d edges in the held window" % (label, edges.size))
    return (edges.size - 1) / (edges[-1] - edges[0])


def settled(folder, label, band, codes, kit, vdd, first):
    """Frequency of the ring held at each code from zero supply, as the logic's windows count it once the
    bias has settled, and the index of the option set that ran them."""
    def runs(options, step):
        def run(code):
            name = "settled_%s_%d" % (label, code)
            deck = run_deck(band, code, None, kit, options, step, SETTLED_STOP)
            return held_frequency(run_logged(deck, folder, name, SETTLED_STOP), vdd, SETTLED_WINDOW, name)

        with ThreadPoolExecutor(max_workers=2) as pool:
            return dict(zip(codes, pool.map(run, codes)))

    return attempted(runs, first)


def measure(folder, label, band, low, high, kit, vdd, first):
    """The step from low to high and back at band against the code held at low.

    Returns the held run's frequency over its last window, the relative frequency change of each step,
    the time of each ideal step after the reference edge on which the code moved, and the index of the
    option set that ran the pair.
    """
    if not 0 <= low < high <= 255:
        raise spice.SimulationError("fine step: codes %d to %d" % (low, high))

    def runs(options, step):
        def run(moved):
            name = "%s_%s" % ("step" if moved else "held", label)
            return run_logged(run_deck(band, low, high, kit, options, step, moved=moved), folder, name, STOP)

        with ThreadPoolExecutor(max_workers=2) as pool:
            return list(pool.map(run, (False, True)))

    (held, stepped), index = attempted(runs, first)
    try:
        found = [crossings(run["time"], run["v(tap)"], vdd / 2, "rise") for run in (held, stepped)]
        times, shifts = model.edge_shifts(*found, first_step=edges()[0])
        bounds = edges()[1:] + [STOP]
        windows = [(edge + WINDOW_OPENS, bound) for edge, bound in zip(edges(), bounds)]
        step_times, changes = model.step_times(times, shifts, windows)
    except MeasurementError as error:
        raise spice.SimulationError("fine step %s: %s" % (label, error))
    frequency = held_frequency(held, vdd, windows[-1][0], "fine step %s" % label)
    offsets = [when - edge for when, edge in zip(step_times, edges())]
    codes = (low, high, low)
    for number, (offset, change) in enumerate(zip(offsets, changes)):
        print("fine step %s at band %d, code %d to %d: frequency %+.4f %%, ideal step %.1f ps after the "
              "reference edge" % (label, band, codes[number], codes[number + 1], change * 100, offset * 1e12))
    return frequency, changes, offsets, index


def local_gain(frequency, changes, codes):
    """Hz a code from a step up by `codes` codes and back, the code held at `frequency` before them."""
    up, down = changes
    if not up > 0 > down or codes <= 0:
        raise MeasurementError("the frequency does not rise with the code and fall back (%+.4g, %+.4g)" % (up, down))
    return frequency * (up - (1 + up) * down) / (2 * codes)


def loop_delays(offsets, compare_delay):
    """D of each step, its code moved on edges() and its compare compare_delay after its own edge."""
    return [model.loop_delay(edge + offset, edge, compare_delay, REFERENCE_PERIOD)
            for edge, offset in zip(edges(), offsets)]
