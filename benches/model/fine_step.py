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

# step caps and option sets tried in turn, both runs of a pair always under the same one
ATTEMPTS = (("", "3p"), ("method=gear", "3p"), ("", "2p"), ("method=gear", "1p"))
FIRST_ATTEMPT = {"fast": 2}


def edges():
    return list(STEP_TIMES)


def run_deck(band, low, high, kit, options, step):
    """The code stepping from low to high and back, or held at low when high is None."""
    lines = ["* model bench, fine step for the loop delay and the local gain", spice.header().rstrip(),
             ".include %s" % DECK]
    lines += [kit.series("band%d" % bit, "logic" if level else "0")
              for bit, level in enumerate(stimulus.bits(band, 6))]
    stepped = stimulus.bits(low if high is None else high, 8)
    for bit, (level, moved) in enumerate(zip(stimulus.bits(low, 8), stepped)):
        if level != moved:
            changes = [(edge + LOGIC_DELAY, moved if index % 2 == 0 else level) for index, edge in enumerate(edges())]
            lines.append(kit.ramp("fine%d" % bit, changes, level, ground="0"))
        else:
            lines.append(kit.series("fine%d" % bit, "logic" if level else "0"))
    lines += [".option " + options] if options else []
    lines += [".tran 2p %dp 0 %s uic" % (round(STOP * 1e12), step), ".save v(tap)", ".end", ""]
    return "\n".join(lines)


def measure(folder, label, band, low, high, kit, vdd):
    """The step from low to high and back at band against the code held at low.

    Returns the held run's frequency over its last window, the relative frequency change of each step
    and the time of each ideal step after the reference edge on which the code moved.
    """
    if not 0 <= low < high <= 255:
        raise spice.SimulationError("fine step: codes %d to %d" % (low, high))
    corner = spice.corner()["corner"]
    for options, step in ATTEMPTS[FIRST_ATTEMPT.get(corner, 0):]:
        def run(moved):
            name = "%s_%s" % ("step" if moved else "held", label)
            return spice.run(run_deck(band, low, high if moved else None, kit, options, step), folder, name,
                             stop=STOP)

        try:
            with ThreadPoolExecutor(max_workers=2) as pool:
                held, stepped = pool.map(run, (False, True))
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or (options, step) == ATTEMPTS[-1]:
                raise
            print("fine step %s: %s, rerun under the next option set" % (label, str(error).split(": ", 1)[-1]))

    try:
        found = [crossings(run["time"], run["v(tap)"], vdd / 2, "rise") for run in (held, stepped)]
        times, shifts = model.edge_shifts(*found, first_step=edges()[0])
        bounds = edges()[1:] + [STOP]
        windows = [(edge + WINDOW_OPENS, bound) for edge, bound in zip(edges(), bounds)]
        step_times, changes = model.step_times(times, shifts, windows)
        last = found[0][found[0] >= windows[-1][0]]
        if last.size < model.WINDOW_EDGES:
            raise MeasurementError("the held run has %d edges in its last window" % last.size)
        frequency = (last.size - 1) / (last[-1] - last[0])
    except MeasurementError as error:
        raise spice.SimulationError("fine step %s: %s" % (label, error))
    offsets = [when - edge for when, edge in zip(step_times, edges())]
    codes = (low, high, low)
    for index, (offset, change) in enumerate(zip(offsets, changes)):
        print("fine step %s at band %d, code %d to %d: frequency %+.4f %%, ideal step %.1f ps after the "
              "reference edge" % (label, band, codes[index], codes[index + 1], change * 100, offset * 1e12))
    return frequency, changes, offsets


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
