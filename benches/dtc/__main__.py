import csv
import sys
from pathlib import Path

import numpy as np

from mayvane import driver, spice
from mayvane.detector import balance, decisions, mixed_span
from mayvane.dtc import (check_start, extra_edges, linearity, moved_settings, own_corner, pair_delays, preset_lines,
                         settled_start, slow_waves, transitions)
from mayvane.waveform import crossings

HERE = Path(__file__).resolve().parent

PERIOD = 4e-9
EDGE = 20e-12
START = 2e-9
BITS = 8

SWEEP = list(range(256))
JUMPS = [123, 82, 41, 164] * 3 + [0, 255] * 4 + [127, 128] * 2

# the reference starts settled at code 0, the first code of every deck
SLOW_WAVES = slow_waves("xdtc", "i_dtc")

# code bits move only once the supply is up, so the first change is held until then
FIRST_CHANGE = 0.5e-9

# The kit cells and BSIM-CMG lose Newton convergence on fast edges taken in
# large steps, and the wire loads are too small for the default charge
# tolerance to shorten the step there. A tight charge tolerance lets the
# truncation error set the step at every edge, and abstol keeps stacked off
# devices from stalling the iteration. A run that still stops short is
# repeated once with a tenfold tighter charge tolerance. KLU gives the same
# delays as Sparse within 0.01 ps in about 10% less time.
SOLVERS = [
    ("klu abstol=1e-10 chgtol=1e-17 trtol=1", 50e-12),
    ("klu abstol=1e-10 chgtol=1e-18 trtol=1", 50e-12),
]

# detector sweep: a coarse pass, then a fine one across the balance point
COARSE_LAGS = np.linspace(-30e-12, 30e-12, 25)
FINE_POINTS = 21
FAR_LAG = 10e-12
SLOW_MARGIN = 10e-12


def pwl(points):
    return "pwl(%s)" % " ".join("%.6g %s" % point for point in points)


def edge(at, before, after):
    return [(at - EDGE / 2, before), (at + EDGE / 2, after)]


def code_sources(codes, kit):
    """Code n of the list is used at reference edge n, so its bits change on the falling edge 1.5 cycles before.

    The bits are the kit buffer's measured edge behind its output resistance rather than kit cells, since
    none of their edges is timed and the register takes them half a cycle after they settle.
    """
    lines = []
    for bit in range(BITS - 1, -1, -1):
        changes = [(max(START + (n - 1.5) * PERIOD - kit.edge / 2, FIRST_CHANGE), codes[n] >> bit & 1)
                   for n in range(1, len(codes))]
        lines.append(kit.ramp("code%d" % bit, changes, codes[0] >> bit & 1, ground="0"))
    return lines


def common(codes, kit):
    """Header, the bench deck, the reference and the code bits, for one code a cycle."""
    reference = [(0, "0")]
    for n in range(len(codes)):
        reference += edge(START + n * PERIOD, "0", "{vdd}") + edge(START + (n + 0.5) * PERIOD, "{vdd}", "0")
    lines = ["* dtc bench", spice.header(), ".include %s" % (HERE / "bench.sp"),
             "vref ref_in 0 %s" % pwl(reference)]
    lines += code_sources(codes, kit)
    return lines, reference


def deck(codes, stop, solver, kit, preset, saved="v(ref) v(out) v(q) i(vdtc)"):
    lines, _ = common(codes, kit)

    # the detector's data moves with the reference so that every decision is made
    lines += data_sources(len(codes), kit)

    lines += [preset_lines("xdtc", "i_dtc", preset, codes[0])]
    lines += transient(solver, " ".join([saved] + SLOW_WAVES), stop)
    return "\n".join(lines) + "\n"


def data_sources(cycles, kit):
    """Data and complement behind the kit buffer's resistance in place of kit cells, since no edge of
    theirs is timed in this deck.

    They ramp over the reference's own edge rather than the kit buffer's, so that their corners are
    the reference's breakpoints. Ramps of the kit edge added about 4% to the time points.
    """
    drive = driver.Driver(edge=EDGE, resistance=kit.resistance)
    rises = [START + n * PERIOD - EDGE / 2 for n in range(cycles)]
    data = [(t, 1) for t in rises] + [(t + PERIOD / 2, 0) for t in rises]
    inverse = [(t, 1 - bit) for t, bit in data]
    return [drive.ramp("d", data, 0, ground="0"), drive.ramp("d_b", inverse, 1, ground="0")]


def detector_lines(data, inverse):
    """The detector's data and complement, buffered from their pwl sources."""
    return [
        "vdata d_in 0 %s" % pwl(data),
        "vdata_b d_b_in 0 %s" % pwl(inverse),
        "xdata 0 vdd d_in d BUFx2_ASAP7_75t_R",
        "xdata_b 0 vdd d_b_in d_b BUFx2_ASAP7_75t_R",
    ]


def transient(solver, saved, stop):
    options, step = solver
    return [
        ".options %s" % options,
        ".save %s" % saved,
        ".tran 1p %g 0 %g uic" % (stop, step),
        ".end",
    ]


def detector_deck(lags, clock_delay, stop, solver, kit, preset):
    """Code 0 throughout, with the data edge of cycle n placed lags[n] after the expected clock edge."""
    codes = [0] * len(lags)
    lines, _ = common(codes, kit)
    data, inverse = [(0, "0")], [(0, "{vdd}")]
    for n, lag in enumerate(lags):
        rise = START + n * PERIOD + clock_delay + lag
        data += edge(rise, "0", "{vdd}") + edge(rise + PERIOD / 2, "{vdd}", "0")
        inverse += edge(rise, "{vdd}", "0") + edge(rise + PERIOD / 2, "0", "{vdd}")
    lines += detector_lines(data, inverse) + [preset_lines("xdtc", "i_dtc", preset, 0)]
    lines += transient(solver, " ".join(["v(out) v(d) v(xsaff.set_b) v(xsaff.reset_b)"] + SLOW_WAVES), stop)
    return "\n".join(lines) + "\n"


def simulate(make, folder, name, stop):
    for attempt, solver in enumerate(SOLVERS):
        run_name = name if attempt == 0 else "%s_tight%d" % (name, attempt)
        try:
            return spice.run(make(solver), folder, run_name, stop=stop)
        except spice.SimulationError as error:
            # ngspice exits 1 on a step failure, so the reason is read from the log
            log = Path(folder) / (run_name + ".log")
            text = str(error) + (log.read_text(errors="replace") if log.exists() else "")
            if "timestep too small" not in text.lower() or attempt == len(SOLVERS) - 1:
                raise
            print("dtc: the transient stopped short (see %s.log), repeating it with %s and a %g s cap"
                  % (run_name, *SOLVERS[attempt + 1]), file=sys.stderr)


def reference_start(folder, kit):
    """Preset and settled state of the reference at code 0, from settle runs of the bench deck."""
    def run(preset, stop, name):
        codes = [0] * (round((stop - START) / PERIOD) + 1)
        return simulate(lambda solver: deck(codes, stop, solver, kit, preset, "v(ref)"), folder, name, stop)

    preset, target, runs = settled_start(run, SLOW_WAVES, START, PERIOD)
    print("settled start: preset %s V, settled %s V before the first edge, %d settle runs"
          % (" ".join("%.6f" % value for value in preset), " ".join("%.6f" % value for value in target), runs))
    return preset, target


def detector_pass(requested, clock_delay, folder, name, vdd, kit, start):
    """Measured lags, decisions and resolution times of one detector transient."""
    preset, target = start
    stop = START + len(requested) * PERIOD
    vectors = simulate(lambda solver: detector_deck(requested, clock_delay, stop, solver, kit, preset), folder, name,
                       stop)
    check_start(vectors, SLOW_WAVES, target, START, PERIOD, name)
    time = vectors["time"]
    starts = START + np.arange(len(requested)) * PERIOD
    clocks = crossings(time, vectors["v(out)"], vdd / 2, "rise")
    data = crossings(time, vectors["v(d)"], vdd / 2, "rise")
    clocks = pair_delays(starts, clocks, PERIOD / 2) + starts
    data = pair_delays(starts - PERIOD / 4, data, PERIOD / 2) + starts - PERIOD / 4
    verdicts, resolution = decisions(time, vectors["v(xsaff.set_b)"], vectors["v(xsaff.reset_b)"], clocks, vdd,
                                     PERIOD / 4)
    return data - clocks, verdicts, resolution


def detector(clock_delay, folder, vdd, kit, start):
    """Offset, metastable window and far resolution time of the detector clocked by the DTC at code 0."""
    lags, verdicts, resolution = detector_pass(COARSE_LAGS, clock_delay, folder, "detector_coarse", vdd, kit, start)
    shift = np.mean(lags - COARSE_LAGS)

    # the fine pass spans the coarse bracket; targets closer than about 0.1 ps are not
    # worth asking for, since the measured lag wanders that much from the requested one
    low = np.max(lags[verdicts == 1], initial=-np.inf)
    high = np.min(lags[verdicts == -1], initial=np.inf)
    if not np.isfinite(low) or not np.isfinite(high):
        raise spice.SimulationError("the coarse detector sweep never crosses balance")
    low, high = min(low, high), max(low, high)
    found = detector_pass(np.linspace(low, high, FINE_POINTS) - shift, clock_delay, folder, "detector_fine", vdd, kit,
                          start)
    lags, verdicts, resolution = (np.concatenate(pair) for pair in zip((lags, verdicts, resolution), found))

    with open(folder / "detector_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["lag_ps", "decision", "resolution_ps"])
        for index in np.argsort(lags):
            writer.writerow(["%.6f" % (lags[index] * 1e12), verdicts[index], "%.4f" % (resolution[index] * 1e12)])

    offset, _ = balance(lags, verdicts, resolution, np.max(resolution[np.isfinite(resolution)]) / 2)
    far = np.abs(lags - offset) >= FAR_LAG
    if np.count_nonzero(far) < 4:
        raise spice.SimulationError("detector sweep has too few points %.0f ps from balance" % (FAR_LAG * 1e12))
    typical = np.median(resolution[far])
    offset, window = balance(lags, verdicts, resolution, typical + SLOW_MARGIN)
    return offset, window, typical, mixed_span(lags, verdicts)


def main():
    env = spice.corner()
    vdd = env["vdd"]

    # signoff passes a crossing as moved settings under the corner's own name. Its rows read the
    # code sweep alone, so the jumps and the detector sweep are left to the corner's own run.
    moved = moved_settings(env, own_corner(env["corner"], spice.ROOT / "signoff" / "mayvane.limits.toml"))
    if moved:
        print("crossing of %s: %s; code sweep only" % (env["corner"], ", ".join(
            "%s %g (corner %g)" % setting for setting in moved)))

    kit = driver.measure(env["dir"])
    start = reference_start(env["dir"], kit)
    codes = SWEEP + ([] if moved else JUMPS)
    stop = START + len(codes) * PERIOD
    vectors = simulate(lambda solver: deck(codes, stop, solver, kit, start[0]), env["dir"], "dtc", stop)
    start_errors = check_start(vectors, SLOW_WAVES, start[1], START, PERIOD, "dtc")
    time = vectors["time"]

    starts = START + np.arange(len(codes)) * PERIOD
    first = starts[0]
    used = time >= first - PERIOD / 4
    t_in = crossings(time, vectors["v(ref)"], vdd / 2, "rise")
    if t_in.size != len(codes):
        raise spice.SimulationError("dtc: %d reference edges for %d cycles" % (t_in.size, len(codes)))
    rises, falls, runts = transitions(time[used], vectors["v(out)"][used], 0.1 * vdd, 0.9 * vdd)
    delays = pair_delays(t_in, rises, PERIOD / 2)
    runts += extra_edges(rises, starts, PERIOD) + extra_edges(falls, starts, PERIOD)

    # the detector's data leads every clock edge, so q must read high at the end of each cycle
    q = np.interp(starts + 0.875 * PERIOD, time, vectors["v(q)"])
    detector_errors = np.count_nonzero(q < vdd / 2)

    sweep = delays[:len(SWEEP)]
    table = linearity(sweep)

    window = (time >= first) & (time <= first + len(SWEEP) * PERIOD)
    current = -np.trapezoid(vectors["i(vdtc)"][window], time[window]) / (time[window][-1] - time[window][0])

    with open(env["dir"] / "dtc_delay.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps", "step_ps", "inl_ps", "fit_inl_ps"])
        steps = np.concatenate([[np.nan], table["steps"]])
        for code in SWEEP:
            writer.writerow([code, "%.4f" % (sweep[code] * 1e12), "%.4f" % (steps[code] * 1e12),
                             "%.4f" % (table["inl"][code] * 1e12), "%.4f" % (table["fit_inl"][code] * 1e12)])

    print("range_ps = %.3f" % (table["range"] * 1e12))
    print("max_step_ps = %.4f" % (table["max_step"] * 1e12))
    print("runts = %d" % runts)
    print("lsb_ps = %.4f" % (table["lsb"] * 1e12))
    print("delay0_ps = %.3f" % (sweep[0] * 1e12))
    print("inl_ps = %.3f" % (table["max_inl"] * 1e12))
    print("fit_inl_ps = %.3f" % (table["max_fit_inl"] * 1e12))
    print("power_uw = %.2f" % (current * vdd * 1e6))
    print("detector_errors = %d" % detector_errors)
    for node, error in zip(("amp", "diode", "sense"), start_errors):
        print("start_%s_uv = %.2f" % (node, error * 1e6))
    if moved:
        return 0

    jumps = delays[len(SWEEP):]
    print("jump_error_ps = %.3f" % (np.max(np.abs(jumps - sweep[JUMPS])) * 1e12))
    offset, window, typical, mixed = detector(sweep[0], env["dir"], vdd, kit, start)
    print("detector_offset_ps = %.4f" % (offset * 1e12))
    print("metastable_window_ps = %.5f" % (window * 1e12))
    print("detector_resolution_ps = %.3f" % (typical * 1e12))
    print("detector_mixed_ps = %.4f" % (mixed * 1e12))
    return 0


if __name__ == "__main__":
    spice.bench_main("dtc", main)
