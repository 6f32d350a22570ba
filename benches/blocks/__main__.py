from pathlib import Path

import numpy as np

from mayvane import spice, stimulus
from mayvane.waveform import MeasurementError, crossings, cycle_counts, duty_cycle, pulse_widths, transition_times

HERE = Path(__file__).resolve().parent

REFERENCE = 4e-9
NOMINAL = 5e9
TOP = {"tt": 8.4e9, "slow": 6.5e9, "fast": 10e9}
RAMP = 20e-12
TAP_EDGE = 15e-12
TAP_DELAY = 0.2e-9
SEED = 23

# rel phase at the release against the tap edges, in tap periods, for the 5 GHz and top runs
RELEASE_PHASES = (0.15, 0.65)
RELEASE_P = 4
RANDOM_RATIOS = 2
COUNTER_EDGES = 3
# step caps tried in turn (fast corner runs have never completed above 3 ps)
STEPS = {"fast": ("3p", "2p")}
DEFAULT_STEPS = ("5p", "4p", "3p")


def deck(title, circuit, sources, stop, saved):
    """The corner's header and the bench's sources, then a circuit deck of this folder ({step} is left open)."""
    # decks start from a cold supply: the operating point of the dynamic nodes often fails to converge
    return "\n".join([title, spice.header().rstrip()] + sources + [
        ".include %s" % (HERE / circuit),
        ".tran {step} %.5e uic" % stop,
        ".save " + " ".join(saved),
        ".end",
        "",
    ])


def tap(period):
    return "vtap tap_src 0 %s" % stimulus.clock(period, TAP_DELAY, TAP_EDGE)


def driven(name, changes, start):
    return "v%s %s_src 0 %s" % (name, name, stimulus.logic(changes, start, RAMP))


def power_mw(vectors, block, start, stop, vdd):
    time, current = vectors["time"], vectors["i(v%s)" % block]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points to average the supply current")
    time, current = time[inside], current[inside]
    charge = np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2)
    return -charge / (time[-1] - time[0]) * vdd * 1e3


def nearest(edges, at, name):
    if edges.size == 0:
        raise MeasurementError("no %s edge" % name)
    return edges[np.argmin(np.abs(edges - at))]


def last_before(edges, at, name):
    earlier = edges[edges < at]
    if earlier.size == 0:
        raise MeasurementError("no %s edge before %.4g s" % (name, at))
    return earlier[-1]


def ratio_sweep():
    rng = np.random.default_rng(SEED)
    return [0, 1, 2, 3, 4, 5] + [int(p) for p in rng.integers(0, 6, RANDOM_RATIOS)]


# divider

def divider_deck(frequency, phase, sweep):
    period = 1 / frequency
    release = (round((1e-9 - TAP_DELAY) / period) + phase) * period + TAP_DELAY

    # the first compare edge after the release is on frequency, the rest follow the reference
    compare = release + (16 + RELEASE_P) * period
    rel_rise = [release, compare]

    # p steps half a division interval after each out edge, where the falling reference edge sits in lock
    out_edge = compare
    steps = []
    for p in sweep:
        steps.append((out_edge + (16 + p) * period / 2, p))
        out_edge += (16 + p) * period
    stop = float("%.5e" % (out_edge + 0.6e-9))
    while rel_rise[-1] + REFERENCE < stop:
        rel_rise.append(rel_rise[-1] + REFERENCE)
    rel = [(t, 1) for t in rel_rise] + [(t + min(REFERENCE, compare - release) / 2, 0) for t in rel_rise]

    sources = [tap(period)]
    for bit in (2, 1, 0):
        sources.append(driven("p%d" % bit, [(t, (p >> bit) & 1) for t, p in steps], (RELEASE_P >> bit) & 1))
    sources += [driven("rel", rel, 0), driven("div_rst", [(release - 0.6e-9, 0)], 1)]
    text = deck("* divider at %.2f GHz" % (frequency / 1e9), "divider.sp", sources, stop,
                ["v(in)", "v(rel)", "v(out)", "v(out_b)", "v(xdut.fo0)", "i(vdiv)"])
    return text, stop, release, compare


def divider_figures(vectors, frequency, release, compare, sweep, vdd):
    period = 1 / frequency
    time, half = vectors["time"], vdd / 2
    tap_edges = crossings(time, vectors["v(in)"], half, "rise")
    rel_edges = crossings(time, vectors["v(rel)"], half, "rise")
    out_rise = crossings(time, vectors["v(out)"], half, "rise")
    figures = {}

    # first out edge after the release, against the following compare edge
    first = nearest(rel_edges, release, "rel")
    following = nearest(rel_edges, compare, "rel")
    later = out_rise[out_rise > first]
    if later.size == 0:
        raise MeasurementError("no out edge after the release at %.4g s" % first)
    figures["release_error"] = (later[0] - following) / period

    # division ratio of every interval after the release
    edges = later
    counts = list(cycle_counts(tap_edges, edges)) if edges.size >= 2 else []
    expected = [16 + p for p in sweep]
    figures["ratio_errors"] = sum(c != e for c, e in zip(counts, expected)) + abs(len(expected) - len(counts))
    figures["counts"] = counts

    # out pulse widths, and out_b against out
    window = (time >= edges[0] - 0.1e-9) & (time <= edges[-1] + 0.1e-9)
    high, low = pulse_widths(time[window], vectors["v(out)"][window], half)
    figures["min_pulse_ns"] = min(high.min(), low.min()) * 1e9
    out_b_fall = crossings(time, vectors["v(out_b)"], half, "fall")
    skew = [nearest(out_b_fall, t, "falling out_b") - t for t in edges]
    figures["skew_ps"] = max(skew, key=abs) * 1e12

    # delay from the launching tap edge, since tap to cell 0 and cell 0 to out each take under a tap period
    first_cell = crossings(time, vectors["v(xdut.fo0)"], half, "rise")
    delays = []
    for t in edges:
        cell = last_before(first_cell, t, "fo0")
        delays.append(t - last_before(tap_edges, cell, "tap"))
    figures["delay_ps"] = float(np.mean(delays)) * 1e12
    figures["power_mw"] = power_mw(vectors, "div", edges[0], edges[-1], vdd)
    return figures


# counter

def counter_deck(frequency, edges):
    period = 1 / frequency
    offset = 0.3e-9 + 0.3 * period
    stop = float("%.5e" % (offset + edges * REFERENCE - 0.05e-9))
    bits = ["v(count%d)" % k for k in range(5, -1, -1)]
    sources = [tap(period), "vref ref_src 0 %s" % stimulus.clock(REFERENCE, offset, RAMP)]
    text = deck("* dco counter at %.2f GHz" % (frequency / 1e9), "counter.sp", sources, stop,
                ["v(in)", "v(ref)", "v(ref_rt)"] + bits + ["i(vcnt)"])
    return text, stop, offset


def counter_figures(vectors, offset, expected, vdd):
    time, half = vectors["time"], vdd / 2
    tap_edges = crossings(time, vectors["v(in)"], half, "rise")
    # the buffers settle from the cold start before the first reference edge
    ref_edges = crossings(time, vectors["v(ref)"], half, "rise")
    ref_edges = ref_edges[ref_edges > offset - 0.1e-9]
    if ref_edges.size == 0:
        raise MeasurementError("no reference edge")
    sampled = crossings(time, vectors["v(ref_rt)"], half, "rise")

    # each word is read 1 ns after its reference edge and again just before the next one
    errors, settle, words = abs(expected - ref_edges.size), 0.0, []
    for edge in ref_edges:
        late = sampled[(sampled > edge) & (sampled < edge + REFERENCE)]
        reads = []
        for at in (edge + 1e-9, edge + REFERENCE - 0.1e-9):
            word = 0
            for bit in range(6):
                level = np.interp(at, time, vectors["v(count%d)" % bit])
                if 0.2 * vdd < level < 0.8 * vdd:
                    word = None
                    break
                word |= int(level > half) << bit
            reads.append(word)
        if late.size != 1 or reads[0] is None or reads[0] != reads[1]:
            errors += 1
            words.append(None)
            continue
        settle = max(settle, late[0] - edge)
        words.append((reads[0], late[0]))

    # the word moves by half the tap edges between its sampling edges
    for before, after in zip(words, words[1:]):
        if before is None or after is None:
            continue
        edges = cycle_counts(tap_edges, [before[1], after[1]])[0]
        if edges % 2 or (after[0] - before[0]) % 64 != edges // 2:
            errors += 1
    return {"errors": errors, "settle_ns": settle * 1e9, "words": [w and w[0] for w in words],
            "span": (ref_edges[0], ref_edges[-1])}


# buffer

def buffer_deck(frequency):
    period = 1 / frequency
    stop = float("%.5e" % (TAP_DELAY + 12 * period))
    text = deck("* clock buffer at %.2f GHz" % (frequency / 1e9), "buffer.sp", [tap(period)], stop,
                ["v(in)", "v(out)", "i(vbuf)"])
    return text, stop


def buffer_figures(vectors, frequency, vdd):
    period = 1 / frequency
    time = vectors["time"]
    keep = time >= TAP_DELAY + 3 * period
    time, value = time[keep], vectors["v(out)"][keep]
    rise = crossings(time, value, vdd / 2, "rise")
    edge = max(transition_times(time, value, 0.2 * vdd, 0.8 * vdd, "rise").max(),
               transition_times(time, value, 0.2 * vdd, 0.8 * vdd, "fall").max())
    return {"duty_pct": duty_cycle(time, value, vdd / 2) * 100, "edge_ps": edge * 1e12,
            "power_mw": power_mw(vectors, "buf", rise[0], rise[-1], vdd)}


def main():
    env = spice.corner()
    vdd, folder = env["vdd"], env["dir"]
    top = TOP[env["corner"]]
    steps = STEPS.get(env["corner"], DEFAULT_STEPS)
    sweep = ratio_sweep()
    printed = {}

    results = {}
    for frequency, name, phase, ratios in ((NOMINAL, "divider_5g", RELEASE_PHASES[0], sweep[:6]),
                                           (top, "divider_top", RELEASE_PHASES[1], sweep)):
        deck, stop, release, compare = divider_deck(frequency, phase, ratios)
        vectors = spice.run_stepped(deck, folder, name, stop, steps)
        result = divider_figures(vectors, frequency, release, compare, ratios, vdd)
        print("divider at %.1f GHz: counts %s against %s, release %+.2f" % (
            frequency / 1e9, " ".join(map(str, result["counts"])), " ".join(str(16 + p) for p in ratios),
            result["release_error"]))
        results[name] = result
    nominal, fastest = results["divider_5g"], results["divider_top"]
    printed["divider_ratio_errors"] = nominal["ratio_errors"] + fastest["ratio_errors"]
    printed["release_error_cycles"] = max(abs(nominal["release_error"]), abs(fastest["release_error"]))
    printed["divider_min_pulse_ns"] = nominal["min_pulse_ns"]
    printed["divider_skew_ps"] = nominal["skew_ps"]
    printed["divider_delay_ps"] = nominal["delay_ps"]
    printed["divider_top_delay_ps"] = fastest["delay_ps"]
    printed["divider_power_mw"] = nominal["power_mw"]

    errors = 0
    for frequency, name in ((NOMINAL, "counter_5g"), (top, "counter_top")):
        deck, stop, offset = counter_deck(frequency, COUNTER_EDGES)
        vectors = spice.run_stepped(deck, folder, name, stop, steps)
        result = counter_figures(vectors, offset, COUNTER_EDGES, vdd)
        print("counter at %.1f GHz: words %s" % (frequency / 1e9, " ".join(str(w) for w in result["words"])))
        errors += result["errors"]
        if frequency == NOMINAL:
            # whole tap periods of one reference cycle, which holds one retiming and one sample
            start = result["span"][0]
            printed["counter_power_mw"] = power_mw(vectors, "cnt", start, start + 19 / frequency, vdd)
        else:
            printed["counter_settle_ns"] = result["settle_ns"]
    printed["counter_errors"] = errors

    deck, stop = buffer_deck(NOMINAL)
    result = buffer_figures(spice.run_stepped(deck, folder, "buffer_5g", stop, steps), NOMINAL, vdd)
    printed["buffer_duty_pct"] = result["duty_pct"]
    printed["buffer_edge_ps"] = result["edge_ps"]
    printed["buffer_power_mw"] = result["power_mw"]

    for name, value in printed.items():
        print("%s = %.4g" % (name, value))


if __name__ == "__main__":
    spice.bench_main("blocks", main)
