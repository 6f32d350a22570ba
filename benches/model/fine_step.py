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

# bit 3 steps up on the third reference edge and down on the fifth, 8 codes each way; the bias and
# the ring settle from zero supply for 8 ns, and the shift of every edge against the same run without
# the steps cancels what is still settling at slow
STEP_BIT = 3
STEP_EDGES = (2, 4)
STOP = FIRST_EDGE + 6 * REFERENCE_PERIOD

# the shifts lie on a line again about 1 ns after a step, and the window opens well after that
WINDOW_OPENS = 2.5e-9

# step caps and option sets tried in turn, both runs of a pair always under the same one
ATTEMPTS = (("", "3p"), ("method=gear", "3p"), ("", "2p"), ("method=gear", "1p"))
FIRST_ATTEMPT = {"fast": 2}


def edges():
    return [FIRST_EDGE + index * REFERENCE_PERIOD for index in STEP_EDGES]


def run_deck(band, fine, stepped, kit, options, step):
    """The step run, or with stepped False the same run with the code held."""
    lines = ["* model bench, fine step for the loop delay", spice.header().rstrip(), ".include %s" % DECK]
    lines += [kit.series("band%d" % bit, "logic" if level else "0")
              for bit, level in enumerate(stimulus.bits(band, 6))]
    for bit, level in enumerate(stimulus.bits(fine, 8)):
        if bit == STEP_BIT and stepped:
            changes = [(edge + LOGIC_DELAY, 1 - index % 2) for index, edge in enumerate(edges())]
            lines.append(kit.ramp("fine%d" % bit, changes, level, ground="0"))
        else:
            lines.append(kit.series("fine%d" % bit, "logic" if level else "0"))
    lines += [".option " + options] if options else []
    lines += [".tran 2p %dp 0 %s uic" % (round(STOP * 1e12), step), ".save v(tap)", ".end", ""]
    return "\n".join(lines)


def loop_delay(folder, band, fine, kit, compare_delay, vdd):
    """D from a fine step of 8 codes up and back at band and the code below fine with bit 3 clear."""
    low = fine & ~(1 << STEP_BIT)
    corner = spice.corner()["corner"]
    for attempt, (options, step) in enumerate(ATTEMPTS[FIRST_ATTEMPT.get(corner, 0):]):
        def run(stepped):
            name = "fine_step" if stepped else "fine_held"
            return spice.run(run_deck(band, low, stepped, kit, options, step), folder, name, stop=STOP)

        try:
            with ThreadPoolExecutor(max_workers=2) as pool:
                held, stepped = pool.map(run, (False, True))
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or (options, step) == ATTEMPTS[-1]:
                raise
            print("fine step: %s, rerun under the next option set" % str(error).split(": ", 1)[-1])

    try:
        found = [crossings(run["time"], run["v(tap)"], vdd / 2, "rise") for run in (held, stepped)]
        times, shifts = model.edge_shifts(*found, first_step=edges()[0])
        bounds = edges()[1:] + [STOP]
        windows = [(edge + WINDOW_OPENS, bound) for edge, bound in zip(edges(), bounds)]
        step_times, changes = model.step_times(times, shifts, windows)
        delays = [model.loop_delay(when, edge, compare_delay, REFERENCE_PERIOD)
                  for when, edge in zip(step_times, edges())]
    except MeasurementError as error:
        raise spice.SimulationError("fine step: %s" % error)
    codes = (low, low | 1 << STEP_BIT, low)
    for index, (when, edge, change, delay) in enumerate(zip(step_times, edges(), changes, delays)):
        print("fine step at band %d, code %d to %d: frequency %+.3f %%, ideal step %.1f ps after the "
              "reference edge, D %.3f with the compare %.1f ps after its edge"
              % (band, codes[index], codes[index + 1], change * 100, (when - edge) * 1e12, delay,
                 compare_delay * 1e12))
    return sum(delays) / len(delays), delays
