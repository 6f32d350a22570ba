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
STANDIN_READ = 2
# output edges after the release that the loop bench's edge run spans
EDGE_INTERVALS = 3


def schedule(period, trials):
    """Times at which p alternates between LOW_P and HIGH_P.

    Their spacing is the mean of the two intervals plus a thirtieth of one,
    so over the trials each change slides once through a whole interval.
    """
    mean = (32 + LOW_P + HIGH_P) / 2 * period
    first = RELEASE + 2 * REFERENCE
    return [first + k * mean * (1 + 1 / 30) for k in range(trials)]


def deck(standin, period, changes, read=STANDIN_READ, stop=None):
    if stop is None:
        stop = changes[-1] + 2 * (16 + HIGH_P) * period
    stop = float("%.5e" % stop)
    values = [(t, HIGH_P if k % 2 == 0 else LOW_P) for k, t in enumerate(changes)]
    sources = ["vtap tap_src 0 %s" % stimulus.clock(period, TAP_DELAY, 15e-12),
               "vrel rel_src 0 %s" % stimulus.clock(REFERENCE, 1e-9),
               "vdiv_rst div_rst_src 0 %s" % stimulus.logic([(RELEASE, 0)], 1)]
    for bit in (2, 1, 0):
        sources.append("vp%d p%d_src 0 %s" % (bit, bit, stimulus.logic([(t, (p >> bit) & 1) for t, p in values],
                                                                        (LOW_P >> bit) & 1)))
    if standin:
        dut = ".include %s\nxdut tap p3 p2 p1 p0 rel div_rst out out_b vdd vss divider_model read=%d" % (
            spice.ROOT / "model" / "standins.sp", read)
        saved = "v(tap) v(out) v(p0)"
    else:
        dut = "xdut tap p3 p2 p1 p0 rel div_rst out out_b vdd vss divider"
        saved = "v(tap) v(out) v(p0) v(xdut.fo0)"
    levels = [] if standin else ["divider"]
    return "\n".join(["* loop divider read point", spice.header(levels).rstrip()] + sources + [
        ".include %s" % (HERE / "divider_fit.sp"), dut,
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


def loop_edge_delay(folder, vdd, frequency):
    """Transistor divider's output edge delay with p held at LOW_P, over EDGE_INTERVALS intervals."""
    period = 1 / frequency
    stop = RELEASE + 1.5 * REFERENCE + EDGE_INTERVALS * (16 + LOW_P) * period
    text, stop = deck(False, period, [], stop=stop)
    vectors = spice.run_stepped(text, folder, "divider_edge", stop, STEPS)
    time = vectors["time"]
    tap = crossings(time, vectors["v(tap)"], vdd / 2, "rise")
    out = crossings(time, vectors["v(out)"], vdd / 2, "rise")
    out = out[out > RELEASE]
    if out.size < EDGE_INTERVALS:
        raise MeasurementError("%d divider output edges after the release, %d needed" % (out.size, EDGE_INTERVALS))
    first = crossings(time, vectors["v(xdut.fo0)"], vdd / 2, "rise")
    return edge_delay(out[1:], tap, first)


def measure(folder, vdd, frequency, standin):
    period = 1 / frequency
    changes = schedule(period, TRIALS)
    text, stop = deck(standin, period, changes)
    name = "divider_standin" if standin else "divider_transistor"
    vectors = spice.run_stepped(text, folder, name, stop, STEPS)
    time = vectors["time"]
    tap = crossings(time, vectors["v(tap)"], vdd / 2, "rise")
    out = crossings(time, vectors["v(out)"], vdd / 2, "rise")
    out = out[out > RELEASE]
    measured = crossings(time, vectors["v(p0)"], vdd / 2, "both")
    measured = measured[measured > RELEASE]
    if measured.size != len(changes):
        raise MeasurementError("%d p0 changes seen for %d made" % (measured.size, len(changes)))
    olds = [LOW_P if k % 2 == 0 else HIGH_P for k in range(len(changes))]
    news = [HIGH_P if k % 2 == 0 else LOW_P for k in range(len(changes))]
    window = read_window(out, tap, measured, olds, news, period)
    first = None if standin else crossings(time, vectors["v(xdut.fo0)"], vdd / 2, "rise")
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
    env = spice.corner()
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
