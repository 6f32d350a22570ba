from pathlib import Path

from mayvane import spice, strike, stimulus
from mayvane.dac import MID_COUNT, thermometer
from mayvane.waveform import MeasurementError, crossings

HERE = Path(__file__).resolve().parent

# band and fine code near 5.0 GHz, from the dco bench
CODES = {"tt": (19, 130), "slow": (5, 163), "fast": (47, 124)}

# Struck nets as ngspice flattens them, with the onset phases after a rising tap edge. pgate and
# i_fine carry the ring's own cycle through the fine cell's gates, so each is struck at two phases
# a quarter period apart and the worse is kept. There the two phases differed by at most 0.01
# points at tt and slow, so the DC lines are struck at one phase.
RING_PHASES = (0.1, 0.35)
DC_PHASES = (0.1,)
NETS = (("i_unit", "i_unit", DC_PHASES), ("pgate", "xdco.xring.pgate", RING_PHASES),
        ("i_fine", "i_fine", RING_PHASES), ("en_b", "xbias.en_b", DC_PHASES),
        ("ref", "xbias.ref", DC_PHASES), ("finestack", "xbias.finestack", DC_PHASES))

# the six-cycle period ends within 0.01% of its final value 3 ns after the operating point (tt)
SETTLE = 3e-9
LIMIT_PCT = 2.0
SLOWEST_PERIOD = 0.25e-9
STEPS = ("2p", "1p", "0.5p")

# Each period is a mean over six cycles, because the 2 ps step cap beats with the period and
# moves single periods by about 0.05% in a pattern of two or three cycles.
CYCLES = 6

# recovery bounds on single periods
# Under that beat the unstruck run's single periods stayed within 0.06% of the mean before the
# onset over a strike run's span (slow, 0.04% at tt), so 0.1% is the fine bound. The bench stops
# if the reference run leaves it.
BOUNDS = (("2pct", 2.0), ("fine", 0.1))

# The operating point fails now and then whatever the step; each set is tried in turn, and a
# transient that stops short is rerun at the next step cap.
OPTIONS = ("noopiter", "", "noopiter klu")

# Each strike is its own run from the same operating point rather than one link of a chain. The
# unstruck waveform is then the reference run's up to the onset, so the onset lands at its planned
# phase, which a chain cannot do once a strike has moved the ring's phase, and no strike starts
# from the recovery of the one before. A chain would save only the 3 ns start of each run.
PHASE_TOLERANCE = 0.02


def deck(title, band, fine, stop, lines=(), saves=()):
    band_ports = " ".join("high" if bit else "low" for bit in reversed(stimulus.bits(band, 6)))
    fine_ports = " ".join("high" if bit else "low" for bit in reversed(stimulus.bits(fine, 8)))
    unary_ports = " ".join("high" if bit else "low" for bit in reversed(thermometer(MID_COUNT)))
    return "\n".join([
        "* %s" % title,
        spice.header(levels=["dco"]).rstrip(),
        ".include %s" % (HERE / "strike.sp"),
        ".include %s" % (HERE / "junction.sp"),
        "xdco %s %s %s i_fine i_unit tap vdd 0 dco" % (band_ports, fine_ports, unary_ports),
        *lines,
        "",
        "* the operating point is a metastable ring, so one node is held low to start it",
        ".ic v(xdco.xring.n1)=0 v(xdco.xring.n2)={vdd}",
        "{options}",
        ".tran {step} %dp 0 {step}" % round(stop * 1e12 + 1),
        ".save v(tap) " + " ".join("v(%s)" % net for net in saves),
        ".end",
        "",
    ])


def netlist(corner, band, fine):
    """The text the runs simulate, for finding each net's drains."""
    files = [Path(corner["netlist"]), spice.ROOT / "spice" / "dco.sp", spice.ROOT / "benches" / "bias_loads.sp",
             HERE / "strike.sp", spice.ROOT / "benches" / "tap_loads.sp"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise spice.SimulationError("missing netlist %s" % ", ".join(missing))
    return "\n".join([path.read_text() for path in files] + [deck("drains", band, fine, 1e-9)])


def simulate(text, folder, name, stop):
    """Run a deck at the first option set whose operating point converges and the first step cap that completes."""
    for options in OPTIONS:
        option_line = ".option " + options if options else ""
        for step in STEPS:
            try:
                return spice.run(text.replace("{options}", option_line).replace("{step}", step), folder, name,
                                 stop=stop)
            except spice.SimulationError:
                log = folder / (name + ".log")
                found = log.read_text(errors="replace").lower() if log.exists() else ""
                if "operating point could not be simulated" in found:
                    print("%s: no operating point with options %r" % (name, options))
                    break
                if "timestep too small" not in found or step == STEPS[-1]:
                    raise
                print("%s: stopped short with options %r and a %s step cap" % (name, options, step))
    raise spice.SimulationError("%s: no operating point with any option set" % name)


def main():
    corner = spice.corner()
    folder = corner["dir"]
    if corner["corner"] not in CODES:
        raise spice.SimulationError("no band and fine code for corner %s" % corner["corner"])
    band, fine = CODES[corner["corner"]]
    level = corner["vdd"] / 2

    # drains on each net
    text = netlist(corner, band, fine)
    strikes = []
    for name, net, phases in NETS:
        found = strike.diffusions(text, net)
        if not found["down"] and not found["up"]:
            raise MeasurementError("no drain on %s (%s)" % (name, net))
        for polarity in ("down", "up"):
            if found[polarity]:
                devices = ", ".join("%s (%g fins)" % device for device in found[polarity])
                print("drains on %s, %s: %s" % (name, polarity, devices))
                strikes.append((name, net, polarity, sum(fins for _, fins in found[polarity]), phases))

    # reference run, unstruck, as long as a strike run
    started = spice.cpu_seconds()
    reference_stop = SETTLE + strike.DELAY + (CYCLES + 3) * SLOWEST_PERIOD
    run = simulate(deck("bias strike reference", band, fine, reference_stop), folder, "reference", reference_stop)
    edges = crossings(run["time"], run["v(tap)"], level, "rise")
    onset = strike.onset_at(edges, SETTLE, RING_PHASES[0])
    unstruck = strike.period_change(run["time"], run["v(tap)"], level, onset, cycles=CYCLES)
    period = unstruck.prior
    rate = (spice.cpu_seconds() - started) / (reference_stop * 1e9)
    print("band %d, fine %d: %.4f GHz unstruck, %.2f CPU-s a simulated ns" % (band, fine, 1e-9 / period, rate))
    print("unstruck: period %.2f ps at %.2f ns, %.2f ps 10 ns later" % (unstruck.prior * 1e12, onset * 1e9,
                                                                       unstruck.period * 1e12))
    latest = strike.onset_at(edges, SETTLE, max(RING_PHASES)) + strike.DELAY + (CYCLES + 2) * period
    unstruck_spread = strike.spread(run["time"], run["v(tap)"], level, onset, latest, cycles=CYCLES)
    if unstruck_spread >= BOUNDS[-1][1]:
        raise MeasurementError("unstruck single periods move by %.3f %%, past the %g %% recovery bound"
                               % (unstruck_spread, BOUNDS[-1][1]))

    changes = {}
    recoveries = {bound: {} for bound, _ in BOUNDS}
    for name, net, polarity, fins, phases in strikes:
        results = {}
        times = {bound: {} for bound, _ in BOUNDS}
        for phase in phases:
            onset = strike.onset_at(edges, SETTLE, phase)
            stop = onset + strike.DELAY + (CYCLES + 2) * period
            label = "%s_%s_%02d" % (name, polarity, round(phase * 100))
            lines = ["", "* strike", strike.junction(label, net, polarity, fins),
                     strike.source(label, net, polarity, onset)]
            run = simulate(deck("strike on %s, %s" % (name, polarity), band, fine, stop, lines, [net]),
                           folder, "strike_" + label, stop)
            change = strike.period_change(run["time"], run["v(tap)"], level, onset, cycles=CYCLES)

            # the run must follow the reference up to the onset
            if abs((change.phase - phase + 0.5) % 1 - 0.5) > PHASE_TOLERANCE:
                raise MeasurementError("%s: onset at phase %.3f of the struck run, %.3f planned"
                                       % (label, change.phase, phase))
            node = run["v(%s)" % net]
            print("%s %s at phase %.2f: period %.2f ps before, %.2f ps 10 ns after (%+.3f %%), net %.3f to %.3f V"
                  % (name, polarity, phase, change.prior * 1e12, change.period * 1e12, change.pct,
                     node.min(), node.max()))
            results[phase] = change.pct
            for bound, pct in BOUNDS:
                times[bound][phase] = strike.recovery(run["time"], run["v(tap)"], level, onset, pct, cycles=CYCLES)
            print("  single periods back within %s" % ", ".join("%g %% after %.2f ns" % (pct, times[bound][phase] * 1e9)
                                                                for bound, pct in BOUNDS))
        phase, changes[(name, polarity)] = strike.worst(results)
        for bound, _ in BOUNDS:
            recoveries[bound][(name, polarity)] = strike.worst(times[bound])[1]
        if len(results) > 1:
            print("%s %s: worse at phase %.2f" % (name, polarity, phase))

    for (name, polarity), value in changes.items():
        print("period_change_%s_%s_pct = %.3f" % (name, polarity, value))
    (name, polarity), value = strike.worst(changes)
    print("period_change_worst_pct = %.3f" % value)
    print("period_change_unstruck_pct = %.3f" % unstruck.pct)
    print("worst strike: %s %s, %+.3f %% (the specification's limit is %g %%)" % (name, polarity, value, LIMIT_PCT))

    for bound, _ in BOUNDS:
        for (name, polarity), value in recoveries[bound].items():
            print("recovery_%s_%s_%s_ns = %.2f" % (bound, name, polarity, value * 1e9))
    for bound, pct in BOUNDS:
        (name, polarity), value = strike.worst(recoveries[bound])
        print("recovery_%s_worst_ns = %.2f" % (bound, value * 1e9))
        print("slowest recovery to %g %%: %s %s" % (pct, name, polarity))
    print("single_period_spread_unstruck_pct = %.3f" % unstruck_spread)


if __name__ == "__main__":
    spice.bench_main("bias_strike", main)
