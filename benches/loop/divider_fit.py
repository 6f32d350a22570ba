from pathlib import Path

import numpy as np

from mayvane import loop, spice, stimulus
from mayvane.waveform import MeasurementError, crossings

HERE = Path(__file__).resolve().parent

REFERENCE = 4e-9
WORD = 18.25
RELEASE = 2.5e-9
TAP_DELAY = 0.2e-9
# the loop's two ratios at 18.25, p moved once an interval and back in the next
LOW_P, HIGH_P = 2, 3
TRIALS = 32
# step caps tried in turn after a step failure, as the blocks bench does
STEPS = ("3p", "2p", "1.5p")
# at fast both runs of the loop bench's fit stopped under 3 ps and ran under 2 ps
# (readfit2_fast and readfit_loop_fast), so there they start at 2 ps
CORNER_STEPS = {"fast": ("2p", "1.5p")}
STANDIN_READ = 2
# The loop bench's read run moves p once in each of READ_TRIALS intervals,
# at offsets READ_STEP periods apart from READ_FIRST periods about the
# stand-in's read at count 0: the directions take turns, so together they
# place the read point within half a period, and the sweep reaches a period
# and a half past that read (the transistor divider read 0.1 to 0.3 periods
# past it in the hand fits at each corner).
READ_TRIALS = 10
READ_STEP = 0.5
READ_FIRST = -2.5
# offsets up to this many periods past the read at count 0 are planned as taken
READ_PLANNED = 0.5


def schedule(period, trials):
    """Times at which p alternates between LOW_P and HIGH_P.

    Their spacing is the mean of the two intervals plus a thirtieth of one,
    so over the trials each change slides once through a whole interval.
    """
    mean = (32 + LOW_P + HIGH_P) / 2 * period
    first = RELEASE + 2 * REFERENCE
    return [first + k * mean * (1 + 1 / 30) for k in range(trials)]


def deck(standin, period, changes, read=STANDIN_READ, stop=None, values=None, delay=0.0, wiring=None):
    """Divider deck with p moved to each of values (HIGH_P and LOW_P in turn if not given) at changes.

    wiring is the deck's fixed part, divider_fit.sp (kit drivers and the
    detector, with the corner's header) unless another is given; the
    stand-in is given read and delay.
    """
    if stop is None:
        stop = changes[-1] + 2 * (16 + HIGH_P) * period
    stop = float("%.5e" % stop)
    if values is None:
        values = [HIGH_P if k % 2 == 0 else LOW_P for k in range(len(changes))]
    values = list(zip(changes, values))
    sources = ["vtap tap_src 0 %s" % stimulus.clock(period, TAP_DELAY, 15e-12),
               "vrel rel_src 0 %s" % stimulus.clock(REFERENCE, 1e-9),
               "vdiv_rst div_rst_src 0 %s" % stimulus.logic([(RELEASE, 0)], 1)]
    for bit in (2, 1, 0):
        sources.append("vp%d p%d_src 0 %s" % (bit, bit, stimulus.logic([(t, (p >> bit) & 1) for t, p in values],
                                                                        (LOW_P >> bit) & 1)))
    if standin:
        dut = (".include %s\nxdut tap p3 p2 p1 p0 rel div_rst out out_b vdd vss divider_model read=%d edge_delay=%.4g"
               % (spice.ROOT / "model" / "standins.sp", read, delay))
        saved = "v(tap) v(out) v(p0)"
    else:
        dut = "xdut tap p3 p2 p1 p0 rel div_rst out out_b vdd vss divider"
        saved = "v(tap) v(out) v(p0) v(xdut.fo0)"
    levels = [] if standin else ["divider"]
    head = [spice.header(levels).rstrip()] if wiring is None else []
    return "\n".join(["* loop divider read point"] + head + sources + [
        ".include %s" % (wiring or HERE / "divider_fit.sp"), dut,
        ".save " + saved, ".tran 2p %.6e 0 {step} uic" % stop, ".end", ""]), stop


def read_window(out_edges, tap_edges, change_times, olds, news, period):
    """Latest change of p after an interval's start that still sets that interval's ratio.

    Each change must be the only one in its interval; its interval then
    counts 16 + new (taken) or 16 + old (too late). Returns, for each kind of
    change (old, new), the latest start-to-change time taken and the
    earliest too late, which must not overlap.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    change_times = np.asarray(change_times, dtype=float)
    if change_times.size == 0 or not len(olds) == len(news) == change_times.size:
        raise MeasurementError("changes, old and new values must be equal and not empty")
    counts = loop.divider_counts(out_edges, tap_edges, period)
    starts = np.searchsorted(out_edges, change_times) - 1
    found = {}
    for time, start, old, new in zip(change_times, starts, olds, news):
        if start < 0 or start >= counts.size:
            continue
        inside = np.count_nonzero((change_times > out_edges[start]) & (change_times < out_edges[start + 1]))
        if inside != 1:
            continue
        count = counts[start]
        if count not in (16 + old, 16 + new):
            raise MeasurementError("an interval counted %d where p moved from %d to %d" % (count, old, new))
        found.setdefault((old, new), ([], []))[int(count != 16 + new)].append(time - out_edges[start])
    result = {}
    for kind, (taken, late) in found.items():
        if not taken or not late:
            raise MeasurementError("p from %d to %d: the sweep never passes the read point" % kind)
        if max(taken) >= min(late):
            raise MeasurementError("p from %d to %d: taken at %.3g s after the start, late at %.3g s"
                                   % (kind[0], kind[1], max(taken), min(late)))
        result[kind] = (max(taken), min(late))
    return result


def edge_delay(out_edges, tap_edges, first_cell=None):
    """Mean delay of the output edge from the tap edge that launched it: the last before the first
    cell's preceding edge where that is given, else the last before the output edge."""
    tap_edges = np.asarray(tap_edges, dtype=float)
    delays = []
    for edge in out_edges:
        at = edge
        if first_cell is not None:
            earlier = first_cell[first_cell < edge]
            if earlier.size == 0:
                raise MeasurementError("no first-cell edge before an output edge")
            at = earlier[-1]
        launch = tap_edges[tap_edges < at]
        if launch.size == 0:
            raise MeasurementError("no tap edge before an output edge")
        delays.append(edge - launch[-1])
    return float(np.mean(delays))


def standin_read_offset(read, period, delay):
    """Time after the stand-in divider's output edge up to which it takes p at this read count.

    It takes p before the (16 - read)-th edge of its input after the one
    that its output edge follows by delay.
    """
    return (16 - read) * period - delay


def read_plan(first_edge, period, delay, trials=READ_TRIALS):
    """Changes of the loop bench's read run: one in each interval from the one that first_edge
    starts, from LOW_P to HIGH_P and back in turn, at offsets READ_STEP periods apart from
    READ_FIRST periods about the stand-in's read at count 0.

    An interval's length is planned as the new ratio's where the offset is
    less than READ_PLANNED periods past that read and the old one's after.
    A read point outside that half period slides the later offsets by a
    period, which the read window, taken from the run's own edges, allows.
    """
    changes, olds, news = [], [], []
    start = first_edge
    for trial in range(trials):
        old, new = (LOW_P, HIGH_P) if trial % 2 == 0 else (HIGH_P, LOW_P)
        offset = READ_FIRST + trial * READ_STEP
        changes.append(start + standin_read_offset(0, period, delay) + offset * period)
        olds.append(old)
        news.append(new)
        start += (16 + (new if offset < READ_PLANNED else old)) * period
    return changes, olds, news


def fitted_read(window, period, delay):
    """Stand-in read count nearest the transistor divider's read point, and the stand-in's read
    minus the transistor's.

    The point is the middle of the span that every direction's window
    leaves: after its latest change taken and before its earliest too late.
    """
    if not window:
        raise MeasurementError("no read window to fit")
    taken = max(pair[0] for pair in window.values())
    late = min(pair[1] for pair in window.values())
    if not taken < late:
        raise MeasurementError("the directions' read windows leave no common point (%.3g s to %.3g s)"
                               % (taken, late))
    point = (taken + late) / 2
    read = int(round(16 - (point + delay) / period))
    if read < 0:
        raise MeasurementError("the divider takes p %.1f periods after its interval's first input edge, "
                               "later than the stand-in can" % ((point + delay) / period))
    return read, standin_read_offset(read, period, delay) - point


def output_edges(vectors, vdd):
    """Output edges after the release, tap edges, and the first cell's edges (None for the stand-in)."""
    time = vectors["time"]
    tap = crossings(time, vectors["v(tap)"], vdd / 2, "rise")
    out = crossings(time, vectors["v(out)"], vdd / 2, "rise")
    first = crossings(time, vectors["v(xdut.fo0)"], vdd / 2, "rise") if "v(xdut.fo0)" in vectors else None
    return out[out > RELEASE], tap, first


def p_changes(vectors, vdd, count):
    """Times at which p0 crossed half the supply after the release; there must be count of them."""
    measured = crossings(vectors["time"], vectors["v(p0)"], vdd / 2, "both")
    measured = measured[measured > RELEASE]
    if measured.size != count:
        raise MeasurementError("%d p0 changes seen for %d made" % (measured.size, count))
    return measured


def loop_fit(folder, vdd, frequency, corner=None):
    """Transistor divider's output edge delay and the stand-in read count that fits its read point.

    A release run with p held at LOW_P finds the first output edge after the
    release; a read run of the same deck then moves p as read_plan says.
    The delay is the mean over the read run's output edges after the first.
    """
    period = 1 / frequency
    steps = CORNER_STEPS.get(corner, STEPS)
    stop = RELEASE + 1.5 * REFERENCE + 1.25 * (16 + LOW_P) * period
    text, stop = deck(False, period, [], stop=stop)
    out, tap, first = output_edges(spice.run_stepped(text, folder, "divider_release", stop, steps), vdd)
    if out.size == 0:
        raise MeasurementError("no divider output edge after the release by %.3g s" % stop)
    guess = edge_delay(out[:1], tap, first)

    changes, olds, news = read_plan(out[0], period, guess)
    text, stop = deck(False, period, changes, values=news,
                      stop=changes[-1] + (16 + HIGH_P + 4) * period)
    vectors = spice.run_stepped(text, folder, "divider_read", stop, steps)
    out, tap, first = output_edges(vectors, vdd)
    measured = p_changes(vectors, vdd, len(changes))
    if out.size < 2:
        raise MeasurementError("%d divider output edges in the read run" % out.size)
    delay = edge_delay(out[1:], tap, first)
    window = read_window(out, tap, measured, olds, news, period)
    read, residual = fitted_read(window, period, delay)
    return {"delay": delay, "read": read, "residual": residual, "window": window}


def measure(folder, vdd, frequency, standin):
    period = 1 / frequency
    changes = schedule(period, TRIALS)
    text, stop = deck(standin, period, changes)
    name = "divider_standin" if standin else "divider_transistor"
    vectors = spice.run_stepped(text, folder, name, stop, STEPS)
    out, tap, first = output_edges(vectors, vdd)
    measured = p_changes(vectors, vdd, len(changes))
    olds = [LOW_P if k % 2 == 0 else HIGH_P for k in range(len(changes))]
    news = [HIGH_P if k % 2 == 0 else LOW_P for k in range(len(changes))]
    window = read_window(out, tap, measured, olds, news, period)
    return window, edge_delay(out[1:], tap, first)


def fit(folder, vdd, frequency):
    """Stand-in read count for this corner, from the transistor divider's read point and the stand-in's."""
    period = 1 / frequency
    transistor, delay = measure(folder, vdd, frequency, False)
    standin, standin_delay = measure(folder, vdd, frequency, True)

    # the stand-in's read moves a whole period earlier for each count added to read
    def point(window):
        return max(np.mean(pair) for pair in window.values())

    read = STANDIN_READ + int(round((point(standin) - point(transistor)) / period))
    return {"read": read, "transistor": transistor, "standin": standin, "delay": delay,
            "standin_delay": standin_delay,
            "residual": point(standin) - (read - STANDIN_READ) * period - point(transistor)}


def main():
    """The loop bench's short fit, then the whole-interval fit of both dividers to compare with it."""
    env = spice.corner()
    spent = spice.cpu_seconds()
    short = loop_fit(env["dir"], env["vdd"], WORD / REFERENCE, env["corner"])
    for (old, new), (taken, late) in sorted(short["window"].items()):
        print("loop fit: p from %d to %d taken %.1f ps after the start, late from %.1f ps"
              % (old, new, taken * 1e12, late * 1e12))
    print("loop fit: read %d, residual %.1f ps, edge delay %.2f ps, %.1f CPU-s"
          % (short["read"], short["residual"] * 1e12, short["delay"] * 1e12, spice.cpu_seconds() - spent))
    found = fit(env["dir"], env["vdd"], WORD / REFERENCE)
    for kind in ("transistor", "standin"):
        for (old, new), (taken, late) in sorted(found[kind].items()):
            print("%s: p from %d to %d taken %.1f ps after the start, late from %.1f ps"
                  % (kind, old, new, taken * 1e12, late * 1e12))
    print("read = %d" % found["read"])
    print("residual_ps = %.3f" % (found["residual"] * 1e12))
    print("delay_ps = %.3f" % (found["delay"] * 1e12))
    print("standin_delay_ps = %.3f" % (found["standin_delay"] * 1e12))
    return 0


if __name__ == "__main__":
    spice.bench_main("loop_divider_fit", main)
