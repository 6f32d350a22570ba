import numpy as np

from mayvane import spice
from mayvane.edges import cycle_counts, duty_cycle, pulse_widths, transition_times
from mayvane.waveform import MeasurementError, crossings

REFERENCE = 4e-9
NOMINAL = 5e9
TOP = {"tt": 8.4e9, "slow": 6.5e9, "fast": 10e9}
RAMP = 20e-12
TAP_EDGE = 15e-12
TAP_DELAY = 0.2e-9
SEED = 23
WIRE = "{0.15f*cap_scale*wire_scale}"

# rel phase at the release against the tap edges, in tap periods, for the 5 GHz and top runs
RELEASE_PHASES = (0.15, 0.65)
RELEASE_P = 4
RANDOM_RATIOS = 2
COUNTER_EDGES = 3
CLOCK_LOAD = 50e-15
# step caps tried in turn (fast corner runs have never completed above 3 ps)
STEPS = {"fast": ("3p", "2p")}
DEFAULT_STEPS = ("5p", "4p", "3p")


def options():
    return ".options klu abstol=1e-10 cshunt=1e-17\n"


def transient(stop):
    # decks start from a cold supply: the operating point of the dynamic nodes often fails to converge
    return ".tran {step} %.5e uic\n" % stop


def simulate(deck, folder, name, stop, steps):
    """Run a deck with the first cap on the step that completes.

    Runs of these TSPC circuits through the OSDI models can die with "timestep too small" at a point
    that moves with every change to the circuit, most often within the first nanoseconds. Each such
    run is repeated with a tighter cap, and the bench fails if the last one dies too.
    """
    for step in steps:
        try:
            return spice.run(deck.replace("{step}", step), folder, name, stop=stop)
        except spice.SimulationError:
            log = (folder / (name + ".log")).read_text(errors="replace")
            if "timestep too small" not in log.lower() or step == steps[-1]:
                raise
            print("%s: rerun after a step-size failure with the step capped at %s" % (name, step))


def pwl(changes, start):
    """A logic level that starts at start (0 or 1) and steps at the given times."""
    points, level = ["0 %s" % ("{vdd}" if start else "0")], start
    for time, new in sorted(changes):
        if new != level:
            points += ["%.5e %s" % (time, "{vdd}" if level else "0"),
                       "%.5e %s" % (time + RAMP, "{vdd}" if new else "0")]
            level = new
    return "pwl(%s)" % " ".join(points)


def driven(name, changes, start):
    return ("v%s %s_src 0 %s\nx%s vss vddb %s_src %s BUFx2_ASAP7_75t_R\ncw_%s %s vss %s\n"
            % (name, name, pwl(changes, start), name, name, name, name, name, WIRE))


def tap(period):
    high = period / 2 - TAP_EDGE
    return ("vtap tap_src 0 pulse(0 {vdd} %.5e %.5e %.5e %.5e %.5e)\n"
            "xtap vss vddb tap_src in BUFx2_ASAP7_75t_R\ncw_in in vss %s\n"
            % (TAP_DELAY, TAP_EDGE, TAP_EDGE, high, period, WIRE))


def gate_load(node, fins, count):
    return "".join("nload_%s%d vss %s vss vss nmos_lvt l=20n nfin=%d\n" % (node, k, node, fins)
                   for k in range(count))


def logic_load(node):
    return ("nloadn_%s vss %s vss vss nmos_lvt l=20n nfin=2\n"
            "nloadp_%s vddb %s vddb vddb pmos_lvt l=20n nfin=2\n" % (node, node, node, node))


def supplies(block, ramp=True):
    level = "pwl(0 0 0.1n {vdd})" if ramp else "{vdd}"
    return "vss vss 0 0\nvddb vddb 0 %s\nv%s vdd_%s 0 %s\n" % (level, block, block, level)


def power_mw(vectors, block, start, stop, vdd):
    time, current = vectors["time"], vectors["i(v%s)" % block]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points to average the supply current")
    time, current = time[inside], current[inside]
    charge = np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2)
    return -charge / (time[-1] - time[0]) * vdd * 1e3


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

    deck = "divider at %.2f GHz\n" % (frequency / 1e9)
    deck += spice.header(levels=["divider"]) + options() + supplies("div") + tap(period)
    deck += "xp3 vss vddb p3 TIELOx1_ASAP7_75t_R\ncw_p3 p3 vss %s\n" % WIRE
    for bit in (2, 1, 0):
        deck += driven("p%d" % bit, [(t, (p >> bit) & 1) for t, p in steps], (RELEASE_P >> bit) & 1)
    deck += driven("rel", rel, 0) + driven("div_rst", [(release - 0.6e-9, 0)], 1)
    deck += "xdut in p3 p2 p1 p0 rel div_rst out out_b vdd_div vss divider\n"
    # two input devices of the detector on each output
    deck += gate_load("out", 4, 2) + gate_load("out_b", 4, 2)
    deck += transient(stop) + ".save v(in) v(rel) v(out) v(out_b) v(xdut.fo0) i(vdiv)\n.end\n"
    return deck, stop, release, compare


def divider_figures(vectors, frequency, release, compare, sweep, vdd):
    period = 1 / frequency
    time, half = vectors["time"], vdd / 2
    tap_edges = crossings(time, vectors["v(in)"], half, "rise")
    rel_edges = crossings(time, vectors["v(rel)"], half, "rise")
    out_rise = crossings(time, vectors["v(out)"], half, "rise")
    figures = {}

    # first out edge after the release, against the following compare edge
    first = rel_edges[np.argmin(np.abs(rel_edges - release))]
    following = rel_edges[np.argmin(np.abs(rel_edges - compare))]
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
    skew = [out_b_fall[np.argmin(np.abs(out_b_fall - t))] - t for t in edges]
    figures["skew_ps"] = max(skew, key=abs) * 1e12

    # delay from the launching tap edge, since tap to cell 0 and cell 0 to out each take under a tap period
    first_cell = crossings(time, vectors["v(xdut.fo0)"], half, "rise")
    delays = []
    for t in edges:
        cell = first_cell[first_cell < t][-1]
        delays.append(t - tap_edges[tap_edges < cell][-1])
    figures["delay_ps"] = float(np.mean(delays)) * 1e12
    figures["power_mw"] = power_mw(vectors, "div", edges[0], edges[-1], vdd)
    return figures


# counter

def counter_deck(frequency, edges, vdd):
    period = 1 / frequency
    offset = 0.3e-9 + 0.3 * period
    stop = float("%.5e" % (offset + edges * REFERENCE - 0.05e-9))
    bits = ["count%d" % k for k in range(5, -1, -1)]
    deck = "dco counter at %.2f GHz\n" % (frequency / 1e9)
    deck += spice.header() + options() + supplies("cnt", ramp=False) + tap(period)
    # the counter has no reset, so its stages start from count zero with their clocks low, because
    # a node left at mid-rail by a supply ramp makes the next stage ring until its clock arrives
    deck += ".ic %s\n" % " ".join("v(xdut.s%d)=0 v(xdut.x%d)=%g v(xdut.y%d)=%g" % (k, k, vdd, k, vdd)
                                   for k in range(1, 8))
    deck += ("vref ref_src 0 pulse(0 {vdd} %.5e %.5e %.5e %.5e %.5e)\n"
             "xref vss vddb ref_src ref BUFx2_ASAP7_75t_R\ncw_ref ref vss %s\n"
             % (offset, RAMP, RAMP, REFERENCE / 2 - RAMP, REFERENCE, WIRE))
    deck += "xdut in ref ref_rt %s vdd_cnt vss dco_counter\n" % " ".join(bits)
    for node in ["ref_rt"] + bits:
        deck += logic_load(node)
    deck += transient(stop) + ".save v(in) v(ref) v(ref_rt) %s i(vcnt)\n.end\n" % " ".join(
        "v(%s)" % b for b in bits)
    return deck, stop, offset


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
    deck = "clock buffer at %.2f GHz\n" % (frequency / 1e9)
    deck += spice.header() + options() + supplies("buf") + tap(period)
    deck += "xdut in out vdd_buf vss clk_buffer\n"
    deck += "cload out vss {%g*cap_scale}\n" % CLOCK_LOAD
    deck += transient(stop) + ".save v(in) v(out) i(vbuf)\n.end\n"
    return deck, stop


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
        vectors = simulate(deck, folder, name, stop, steps)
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
        deck, stop, offset = counter_deck(frequency, COUNTER_EDGES, vdd)
        vectors = simulate(deck, folder, name, stop, steps)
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
    result = buffer_figures(simulate(deck, folder, "buffer_5g", stop, steps), NOMINAL, vdd)
    printed["buffer_duty_pct"] = result["duty_pct"]
    printed["buffer_edge_ps"] = result["edge_ps"]
    printed["buffer_power_mw"] = result["power_mw"]

    for name, value in printed.items():
        print("%s = %.4g" % (name, value))


if __name__ == "__main__":
    spice.bench_main("blocks", main)
