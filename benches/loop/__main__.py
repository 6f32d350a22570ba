
import numpy as np

from benches.loop import balance, deck, divider_fit
from mayvane import loop as measure
from mayvane import driver, spice, waveform
from mayvane.dac import UNARY_CELLS, dco_code

# The loop is shown in two runs. The settling run has the DCO, divider and
# counter as stand-ins fitted to this corner's transistors, and the DTC,
# detector and bias as transistors. The transistor run has every analog
# block as transistors for ten reference cycles, started in lock from the
# settling run's codes.
SETTLING = {"dco": "standin", "divider": "standin", "dtc": "transistor", "saff": "transistor",
            "dco_counter": "standin"}
TRANSISTOR = {block: "transistor" for block in SETTLING}

WORD = 18.25
PHASE_ERROR = -30e-12
# The transistor run's first compare, and a phase step after its fifth. From -3 ps alone the fast
# loop held seven of its ten compares within 1 ps, and from -6 ps alone it had not crossed zero
# after ten, so it steps the other way halfway and must correct both ways.
LOCK_PHASE_ERROR = -6e-12
PHASE_STEP = 10e-12
PHASE_STEP_AFTER = 5
TRACK_GAIN = 512
SETTLING_GEAR = 1
TRACKING_GEAR = 3
# the cold start's gear length, so that gear 2 has settled when its mean is handed to tracking
GEAR_LENGTH = 64
PRESET_CYCLES = 2
LAST_CYCLES = 20
LEAST_JUDGED = 6
SETTLED_CYCLES = 64
TRANSISTOR_CYCLES = 10
START_RUNS = 4
# A second start run is replaced by moving the first one's ring edges by
# the fitted step when the new code lies within MOVED_CODES of its code and
# no ring edge passes within COUNT_WINDOW periods of the release, in place or
# moved with the reference, where the divider's first counted edge could
# change. The preset code reaches the ring one nanosecond after reference
# edge 0.
MOVED_CODES = 16
COUNT_WINDOW = (-0.1, 0.1)
PRESET_SETTLED = 1e-9
# cycles after the first compare over which a start run measures the ring with the code dithering
DITHER_CYCLES = 3

# the DCO is fitted FIT_SPAN either side of mid code; the band is chosen to
# put the lock code inside FINE_WINDOW and clear of the major carry, where a
# fine step can stall a transient
FIT_SPAN = 16
FINE_WINDOW = (40, 216)
CARRY_CLEARANCE = 16
DCO_STOP = 6e-9
DCO_SETTLED = 4e-9

# At fast the settling run stops under every cap without an added charge
# tolerance, at 9 to 250 ns, so it starts with the looser one at the 7 ps
# cap and a truncation tolerance of 2, and falls back to the plain
# truncation tolerance at 5 ps and then to 3 ps. The transistor run has
# stopped under the 2 ps cap and ran through at 1.75 ps, where it and its
# start runs start. A retry at 1.5 ps leaves it off the ring frequency that
# its start runs measured, because the ring's frequency moves with the step
# cap, so the start runs always take the transistor run's set. The settling
# start run only places the first compare, and takes the settling run's set
# except at slow. There the settling run with the fitted stand-in divider
# stops now and then just after a compare that the detector resolves near its
# balance, at a point that moves with the start run's phase: from the phase
# of a start run under the fourth set it ran through with the charge
# tolerance at a tenth of its default (1e-15 C) in 1.6% more points than the
# first set takes, and stopped under the first set (note: Slow settling run
# stopping under the first solver set). Each entry lists the sets in the
# order tried.
RUN_SOLVER = {("fast", "settling"): (6, 5, 3, 4), ("fast", "settling_start"): (6, 5, 3, 4),
              ("fast", "transistor"): (7, 2, 3, 4),
              ("slow", "settling"): (8, 0, 1, 2, 3, 4), ("slow", "settling_start"): (3, 0, 1, 2, 4)}

# reference edges after the release: the first compare follows the DTC edge
# that releases the divider
RELEASE_EDGE = PRESET_CYCLES
FIRST_COMPARE = PRESET_CYCLES + 1


def built(product, sources):
    """A build product that exists and is newer than its sources."""
    path = spice.ROOT / product
    if not path.exists():
        raise spice.SimulationError("%s is missing: run make rtl model" % product)
    newest = max(source.stat().st_mtime for source in sources)
    if path.stat().st_mtime < newest:
        raise spice.SimulationError("%s is older than its sources: run make rtl model" % product)
    return path


def simulate(make, folder, name, stop, solver=None):
    """Run the deck that make(attempt) writes, again with the next solver set after a step failure."""
    corner = spice.corner()["corner"]
    order = list(RUN_SOLVER.get((corner, solver or name), range(deck.FIRST_SOLVER.get(corner, 0), deck.FALLBACK)))
    for attempt, later in zip(order, order[1:] + [None]):
        spent = spice.cpu_seconds()
        try:
            vectors = spice.run(make(attempt), folder, name, stop=stop)
        except spice.SimulationError:
            log = (folder / (name + ".log")).read_text(errors="replace").lower()
            print("%s: %.1f CPU-s, failed" % (name, spice.cpu_seconds() - spent))
            if "timestep too small" not in log or later is None:
                raise
            print("%s: step failure, repeated with %s and a %s step cap" % (name, *deck.SOLVER[later]))
            continue
        print("%s: %.1f CPU-s" % (name, spice.cpu_seconds() - spent))
        return vectors


def reference_edge(index):
    """Reference crossing at vdd/2 of the given rising edge after reset release."""
    edges = [edge for edge in deck.reference_edges(1e-6) if edge > deck.RESET_RELEASE]
    return edges[index]


def dtc_table(folder, vdd, kit):
    """Transistor DTC's delay at code 0 and its mean LSB."""
    blocks = dict(SETTLING)
    codes = [0, 255, 0, 255, 128]
    vectors = simulate(lambda attempt: deck.dtc_sweep("dtc_table", blocks, None, codes, "", kit, attempt),
                       folder, "dtc_table", deck.REFERENCE_DELAY + 6 * deck.REFERENCE_PERIOD)
    time = vectors["time"]
    reference = waveform.crossings(time, vectors["v(ref)"], vdd / 2, "rise")
    output = waveform.crossings(time, vectors["v(dtc_out)"], vdd / 2, "rise")
    delays = waveform.edge_pairs(reference, output, deck.REFERENCE_PERIOD / 2)
    delays = delays[2:2 + len(codes)]
    if delays.size != len(codes) or not np.all(np.isfinite(delays)):
        raise spice.SimulationError("DTC table: an output edge is missing")
    low = np.mean(delays[[0, 2]])
    lsb = (np.mean(delays[[1, 3]]) - low) / 255
    if lsb <= 0:
        raise spice.SimulationError("DTC table: delay does not grow with the code")
    middle = (delays[4] - low) / lsb - 128
    print("dtc delay %.2f ps at code 0, lsb %.4f ps, code 128 off the line by %.2f lsb"
          % (low * 1e12, lsb * 1e12, middle))
    return low, lsb


def fine_codes(time, vectors, at, vdd):
    """Fine code that the DCO sees at the given times, the binary bus with its unit cells."""
    binary = measure.bus(time, [vectors["v(fine%d)" % k] for k in range(7, -1, -1)], at, vdd)
    cells = sum(measure.bus(time, [vectors["v(unary%d)" % k]], at, vdd) for k in range(UNARY_CELLS))
    return dco_code(binary, cells)


def dco_frequency(folder, vdd, kit, band, fine):
    """Transistor DCO frequency at one setting, with its real tap loads, once settled."""
    name = "dco_band%d_fine%d" % (band, fine)
    vectors = simulate(lambda attempt: deck.dco_code(name, band, fine, DCO_STOP, kit, attempt), folder, name,
                       DCO_STOP)
    frequency = waveform.frequency(vectors["time"], vectors["v(tap)"], vdd / 2, start=DCO_SETTLED)
    print("dco band %d fine %d: %.4f GHz" % (band, fine, frequency / 1e9))
    return frequency


def fine_line(folder, vdd, kit, band, low, high):
    """Transistor DCO's frequency at fine code low and its step a code, at one band."""
    frequencies = [dco_frequency(folder, vdd, kit, band, fine) for fine in (low, high)]
    step = (frequencies[1] - frequencies[0]) / (high - low)
    if step <= 0:
        raise spice.SimulationError("DCO fit: frequency does not rise with the fine code at band %d" % band)
    return frequencies[0], step


def dco_fit(folder, vdd, kit, target):
    """Band for the target, its fine code and the fine line there.

    The period is close to linear in the band, so two bands at mid code
    place the target. A band step is 60 to 125 codes, so of the band found
    and its neighbour the one whose code lies in FINE_WINDOW farther from
    the major carry at 127/128 is kept. The line's offset in the whole
    transistor deck is measured again by the transistor run's start run.
    """
    middle = 128
    first, second = 16, 40
    periods = [1 / dco_frequency(folder, vdd, kit, band, middle) for band in (first, second)]
    slope = (periods[1] - periods[0]) / (second - first)
    band = min(63, max(0, int(round(first + (1 / target - periods[0]) / slope))))

    codes, lines = {}, {}
    while band not in codes:
        lines[band] = fine_line(folder, vdd, kit, band, middle - FIT_SPAN, middle + FIT_SPAN)
        low, step = lines[band]
        codes[band] = middle - FIT_SPAN + (target - low) / step
        inside = [b for b, c in codes.items() if FINE_WINDOW[0] <= c < FINE_WINDOW[1]]
        if inside and any(abs(codes[b] - middle) >= CARRY_CLEARANCE for b in inside):
            break
        # a lower band is faster
        band += -1 if codes[band] >= middle else 1
        if not 0 <= band < 64:
            break
    inside = [b for b, c in codes.items() if FINE_WINDOW[0] <= c < FINE_WINDOW[1]]
    if not inside:
        raise spice.SimulationError("DCO fit: no band puts %.4g Hz between fine codes %d and %d"
                                    % (target, *FINE_WINDOW))
    band = max(inside, key=lambda b: abs(codes[b] - middle))
    low, step = lines[band]
    code = middle - FIT_SPAN + (target - low) / step
    f0 = low - step * (middle - FIT_SPAN)
    print("dco fit: band %d, fine %.2f for %.4f GHz, step %.3g of f a code"
          % (band, code, target / 1e9, step / target))
    return band, code, f0, step / f0


def dco_parameters(f0, fine_step, phase, target):
    values = {"f0": f0, "band_step": 0.0, "fine_step": fine_step, "fc": target, "phase0": phase}
    return " ".join("%s=%.10g" % item for item in values.items())


def registers(word, band, fine, fraction, gain, gear, kp=TRACK_GAIN):
    return {
        "nint": int(word), "nfrac": int(round((word - int(word)) * 65536)), "gain": gain,
        "band": band, "fine": fine, "fraction": fraction, "kp": kp, "gear": gear,
        "length": GEAR_LENGTH, "preset": PRESET_CYCLES,
    }


def run_loop(folder, name, blocks, osdi, vvp, settings, dco, stop, kit, shifts=(), solver=None, divider=""):
    return simulate(lambda attempt: deck.loop(name, blocks, osdi, vvp, settings, dco, "", stop, kit, shifts, attempt,
                                              divider),
                    folder, name, stop, solver)


def divider_parameters(fit):
    """The stand-in divider's edge delay and read count from the transistor divider's fit."""
    return "edge_delay=%.4g read=%d" % (fit["delay"], fit["read"])


def first_compare(vectors, vdd):
    """Divider edge minus DTC edge at the first compare after the release."""
    time = vectors["time"]
    compare = reference_edge(FIRST_COMPARE)
    clock = waveform.crossings(time, vectors["v(dtc_out)"], vdd / 2, "rise")
    divider = waveform.crossings(time, vectors["v(div_out)"], vdd / 2, "rise")
    clock = clock[(clock > compare) & (clock < compare + deck.REFERENCE_PERIOD / 2)]
    divider = divider[(divider > compare - deck.REFERENCE_PERIOD / 4)
                      & (divider < compare + deck.REFERENCE_PERIOD / 2)]
    if clock.size != 1 or divider.size != 1:
        raise spice.SimulationError("start run: %d DTC and %d divider edges at the first compare"
                                    % (clock.size, divider.size))
    return divider[0] - clock[0], clock[0], vectors


def release_edge(vectors, vdd, clock):
    """The DTC edge that releases the divider, before the first compare's clock edge."""
    release = waveform.crossings(vectors["time"], vectors["v(dtc_out)"], vdd / 2, "rise")
    release = release[(release > reference_edge(RELEASE_EDGE)) & (release < clock - deck.REFERENCE_PERIOD / 2)]
    if release.size != 1:
        raise spice.SimulationError("start run: %d release edges" % release.size)
    return release[0]


def settling_phase(folder, osdi, vvp, kit, vdd, settings, f0, fine_step, target, divider):
    """Stand-in DCO phase that puts the first compare PHASE_ERROR off.

    A start run with the phase at zero gives the DCO's edges, the release
    edge and the divider edge of the first compare. The stand-in divider's
    output edge follows a DCO edge by edge_delay. Advancing the DCO by s
    moves every edge s earlier, and the divider edge stays the same count
    after the first DCO edge past the release, so the reachable divider
    edges span one DCO period.
    """
    stop = reference_edge(FIRST_COMPARE) + deck.REFERENCE_PERIOD / 4
    dco = dco_parameters(f0, fine_step, 0.0, target)
    vectors = run_loop(folder, "settling_start", SETTLING, osdi, vvp, settings, dco, stop, kit,
                       divider=divider_parameters(divider))
    error, clock, _ = first_compare(vectors, vdd)
    edges = waveform.crossings(vectors["time"], vectors["v(tap)"], vdd / 2, "rise")
    release = release_edge(vectors, vdd, clock)
    period = np.median(np.diff(edges[edges > reference_edge(0)]))
    try:
        shift = measure.start_shift(edges, release, clock + error, clock + PHASE_ERROR, divider["delay"], period)
    except waveform.MeasurementError as failure:
        raise spice.SimulationError("start run: %s" % failure) from None
    print("settling start: first compare %.1f ps at phase 0, DCO advanced %.1f ps"
          % (error * 1e12, shift * 1e12))
    return shift / period


def split_code(code):
    """Preset fine code and its six fraction bits."""
    whole = int(np.floor(code))
    fraction = int(round((code - whole) * 64))
    return (whole + 1, 0) if fraction == 64 else (whole, fraction)


def transistor_start(folder, osdi, vvp, kit, band, preset, gain):
    """Every block as transistors, from power-up to DITHER_CYCLES after the first compare.

    The tracking gains are zero, so the code dithers about the preset as
    the transistor run's does, with the DTC and the ratio switching every
    cycle, but no decision moves it.
    """
    settings = registers(WORD, band, preset[0], preset[1], gain, TRACKING_GEAR, kp=0)
    stop = reference_edge(FIRST_COMPARE + DITHER_CYCLES) + 1.5e-9
    name = "transistor_start_fine%d_%d" % preset
    return run_loop(folder, name, TRANSISTOR, osdi, vvp, settings, "", stop, kit, solver="transistor")


def preset_frequency(vectors, vdd):
    """DCO frequency in a start run while the fine code holds its preset (no dither before the first decision)."""
    return waveform.frequency(vectors["time"], vectors["v(tap)"], vdd / 2,
                              start=reference_edge(1) + 1e-9, stop=reference_edge(FIRST_COMPARE))


def moved_compare(vectors, vdd, held, moved):
    """First compare of a start run with its held frequency moved, and whether the release must move with
    the reference to keep the divider's count, or None when neither keeps it.

    After the preset has reached the ring every period scales by
    held / moved, and the divider edge stays the same ring edge. The
    transistor run moves the reference by the moved compare's distance from
    LOCK_PHASE_ERROR, from the first compare on or from the release on, and
    the release is left in place where that keeps the count.
    """
    error, clock, _ = first_compare(vectors, vdd)
    edges = waveform.crossings(vectors["time"], vectors["v(tap)"], vdd / 2, "rise")
    anchor = reference_edge(0) + PRESET_SETTLED
    ratio = held / moved
    window = tuple(bound / held for bound in COUNT_WINDOW)
    moved_error = measure.moved_edges([clock + error], anchor, ratio)[0] - clock
    moved_edges = measure.moved_edges(edges, anchor, ratio)
    release = release_edge(vectors, vdd, clock)
    if measure.count_kept(edges, moved_edges, release, window):
        return moved_error, False
    if measure.count_kept(edges, moved_edges, release, window, release + moved_error - LOCK_PHASE_ERROR):
        return moved_error, True
    return None


def dithered_frequency(vectors, vdd, cycles=DITHER_CYCLES):
    """DCO frequency over the cycles after the first compare, and the mean fine code they applied.

    Each cycle is taken from 1 ns after its reference edge, once the code
    that the edge set has reached the ring.
    """
    starts = [reference_edge(FIRST_COMPARE + k) + 1e-9 for k in range(cycles + 1)]
    time = vectors["time"]
    codes = fine_codes(time, vectors, starts[:-1], vdd)
    frequency = waveform.frequency(time, vectors["v(tap)"], vdd / 2, start=starts[0], stop=starts[-1])
    return frequency, float(np.mean(codes)), codes


def analyse(vectors, vdd, target):
    time = vectors["time"]
    level = vdd / 2
    release = waveform.crossings(time, vectors["v(div_rst)"], level, "fall")
    if release.size != 1:
        raise spice.SimulationError("divider release seen %d times" % release.size)
    clock = waveform.crossings(time, vectors["v(dtc_out)"], level, "rise")
    divider = waveform.crossings(time, vectors["v(div_out)"], level, "rise")
    dco = waveform.crossings(time, vectors["v(tap)"], level, "rise")
    divider = divider[divider > release[0]]
    if divider.size < 2:
        raise spice.SimulationError("no divider edges after the release")
    clock = clock[(clock > divider[0] - deck.REFERENCE_PERIOD / 2) & (clock < time[-1] - 1.5e-9)]
    errors = measure.detector_errors(clock, divider, deck.REFERENCE_PERIOD / 2)
    decisions = measure.bus(time, [vectors["v(q)"]], clock + 1e-9, vdd)
    fine = fine_codes(time, vectors, clock + 1e-9, vdd)
    gear = measure.bus(time, [vectors["v(gear1)"], vectors["v(gear0)"]], clock + 1e-9, vdd)
    word = measure.bus(time, [vectors["v(word%d)" % k] for k in range(13, -1, -1)], clock + 1e-9, vdd)

    # DCO period after each compare, once the new code has settled
    whole = clock[clock + deck.REFERENCE_PERIOD - 0.1e-9 <= time[-1]]
    periods = measure.interval_periods(dco, whole + 1e-9, whole + deck.REFERENCE_PERIOD - 0.1e-9)
    starts = divider[divider < time[-1] - 1e-9]
    counts = measure.divider_counts(starts, dco, 1 / target)

    # the first divider edge closes the interval of modulator step 1, so
    # counts[k] is the ratio of step k + 2
    ratios = measure.ratio_sequence(WORD, counts.size + 1)[1:]
    return {
        "time": clock, "errors": errors, "decisions": decisions, "fine": fine, "gear": gear,
        "word": word, "periods": periods, "counts": counts, "ratios": ratios,
    }


def corrections(result):
    whole = result["periods"].size
    return measure.correction_errors(result["decisions"][:whole], result["word"][:whole],
                                     result["fine"][:whole], result["periods"])


def sign_figure(result, detector_balance):
    errors, decisions = result["errors"], result["decisions"]
    return measure.sign_failures(measure.sign_errors(errors, decisions, detector_balance), corrections(result),
                                 decisions, measure.judged_compares(errors, detector_balance), LEAST_JUDGED)


def report(run, result, detector_balance):
    errors = result["errors"]
    line = ("%s run: %d compares, first %.2f ps, last %.2f ps, mean of the last %d %.3f ps, "
            "count errors %d, correction errors %d"
            % (run, errors.size, errors[0] * 1e12, errors[-1] * 1e12, min(LAST_CYCLES, errors.size),
               np.mean(errors[-LAST_CYCLES:]) * 1e12,
               measure.count_errors(result["counts"], result["ratios"]), corrections(result)))
    if detector_balance is not None:
        line += ", sign errors %d, judged compares %d" % (
            measure.sign_errors(errors, result["decisions"], detector_balance),
            measure.judged_compares(errors, detector_balance))
    print(line)


def plot(settling, transistor, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows = 3 if transistor is not None else 2
    figure, axes = pyplot.subplots(rows, 1, figsize=(8, 7 if transistor is not None else 5), dpi=100)
    top, middle = axes[:2]
    top.plot(settling["time"] * 1e9, settling["errors"] * 1e12, linewidth=1.0)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("detector error (ps)")
    top.set_title("settling run: DCO, divider and counter fitted stand-ins", fontsize=9)
    middle.step(settling["time"] * 1e9, settling["fine"], where="post", linewidth=1.0)
    middle.set_ylabel("fine code")
    middle.set_xlabel("time (ns)")
    if transistor is not None:
        bottom = axes[2]
        bottom.plot(transistor["time"] * 1e9, transistor["errors"] * 1e12, "o-", linewidth=1.0)
        bottom.axhline(0, color="grey", linewidth=0.5)
        bottom.set_ylabel("detector error (ps)")
        bottom.set_xlabel("time (ns)")
        bottom.set_title("transistor run: every analog block as transistors", fontsize=9)
    figure.suptitle("N.f = %g" % WORD, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    env = spice.corner()
    folder = env["dir"]
    vdd = env["vdd"]
    vvp = built("build/rtl/pll_cosim.vvp",
                list((spice.ROOT / "rtl").glob("*.sv")) + [spice.ROOT / "rtl" / "sim" / "pll_cosim.sv"])
    osdi = built("build/model/dco.osdi", [spice.ROOT / "model" / "dco.va"])
    target = WORD / deck.REFERENCE_PERIOD

    # block fits on transistors at this corner
    spent = spice.cpu_seconds()
    kit = driver.measure(folder)
    print("kit_driver: %.1f CPU-s" % (spice.cpu_seconds() - spent))
    dtc_low, dtc_lsb = dtc_table(folder, vdd, kit)
    gain = int(round(1 / (target * dtc_lsb)))
    if gain > 255:
        raise spice.SimulationError("DTC gain %d does not fit 8 bits" % gain)

    # The balance judges decision signs, which no row reads with the wires
    # doubled (lock_wire2 is the settling run's mean error), so it is only
    # measured at wire scale 1.
    detector_balance = None
    if env["wire_scale"] == 1:
        balances, detector_balance, _ = balance.loop_balance(WORD, gain, folder, vdd, kit)
        print("detector balance: %s ps, mean %.3f ps"
              % (" ".join("%d:%.2f" % (code, value * 1e12) for code, value in sorted(balances.items())),
                 detector_balance * 1e12))
    band, code, f0, fine_step = dco_fit(folder / "dco", vdd, kit, target)
    spent = spice.cpu_seconds()
    divider = divider_fit.loop_fit(folder, vdd, target, env["corner"])
    for (old, new), (taken, late) in sorted(divider["window"].items()):
        print("divider read: p from %d to %d taken %.1f ps after the output edge, late from %.1f ps"
              % (old, new, taken * 1e12, late * 1e12))
    print("divider fit: edge delay %.2f ps, stand-in read %d, %.1f ps from the divider's read point: %.1f CPU-s"
          % (divider["delay"] * 1e12, divider["read"], divider["residual"] * 1e12, spice.cpu_seconds() - spent))

    # settling run
    settings = registers(WORD, band, int(round(code)), 0, gain, SETTLING_GEAR)
    phase = settling_phase(folder, osdi, vvp, kit, vdd, settings, f0, fine_step, target, divider)
    stop = reference_edge(FIRST_COMPARE) + (2 * GEAR_LENGTH + SETTLED_CYCLES + 8) * deck.REFERENCE_PERIOD
    vectors = run_loop(folder, "settling", SETTLING, osdi, vvp, settings,
                       dco_parameters(f0, fine_step, phase, target), stop, kit,
                       divider=divider_parameters(divider))
    settling = analyse(vectors, vdd, target)
    report("settling", settling, detector_balance)
    if settling["gear"][-1] != TRACKING_GEAR:
        raise spice.SimulationError("settling run ended in gear %d" % settling["gear"][-1])
    lock_code = float(np.mean(settling["fine"][-SETTLED_CYCLES:]))
    print("settling run: mean fine code over the last %d cycles %.3f" % (SETTLED_CYCLES, lock_code))

    # Only the settling run is read with the wires doubled (lock_wire2), so
    # the start runs and the transistor run are made at wire scale 1 alone.
    if env["wire_scale"] != 1:
        finish(folder, settling, None, detector_balance)
        return 0

    # Transistor run. Start runs of its deck hold the preset code until the
    # first compare and then dither it with the tracking gains at zero. The
    # ring's frequency over the dithered cycles moves the preset, by the fitted
    # step and then by the secant of the last two, until a start run holds
    # the whole code that the preset needs or the first one's edges can be
    # moved to it.
    starts, frequencies = {}, {}
    code = lock_code
    moved = None
    while split_code(code)[0] not in starts and moved is None:
        if len(starts) == START_RUNS:
            raise spice.SimulationError("transistor start: no fine code found in %d start runs" % START_RUNS)
        preset = split_code(code)
        whole = preset[0]
        starts[whole] = transistor_start(folder, osdi, vvp, kit, band, preset, gain)
        held = preset_frequency(starts[whole], vdd)
        frequency, mean_code, codes = dithered_frequency(starts[whole], vdd)
        step = fine_step * f0
        frequencies[mean_code] = frequency
        if len(frequencies) > 1:
            (low, f_low), (high, f_high) = sorted(list(frequencies.items())[-2:])
            if high > low:
                step = (f_high - f_low) / (high - low)
        if step <= 0:
            raise spice.SimulationError("transistor start: DCO frequency does not rise with the fine code")
        code = mean_code + (target - frequency) / step
        if not 0 <= code < 255:
            raise spice.SimulationError("transistor start: fine %.2f is out of range" % code)
        print("transistor start at fine %d and %d/64: held %.4f GHz (%.3f%% off its fit), dithering over %s "
              "%.4f GHz, %.2f codes below the held code's line; fine %.3f needed"
              % (whole, preset[1], held / 1e9, (held / (f0 * (1 + fine_step * whole)) - 1) * 100,
                 " ".join(str(c) for c in codes), frequency / 1e9,
                 (held + step * (mean_code - whole) - frequency) / step, code))

        # one start run, moved to the new code
        moved_to = split_code(code)[0]
        if len(starts) == 1 and moved_to != whole and abs(moved_to - whole) <= MOVED_CODES:
            moved = moved_compare(starts[whole], vdd, held, held + fine_step * f0 * (moved_to - whole))
            if moved is None:
                print("transistor start: a ring edge near the release, fine %d needs its own start run" % moved_to)
            else:
                print("transistor start: first compare %.1f ps at fine %d moved to %.1f ps at fine %d%s"
                      % (first_compare(starts[whole], vdd)[0] * 1e12, whole, moved[0] * 1e12, moved_to,
                         ", the release moved with the reference" if moved[1] else ""))
    preset = split_code(code)
    settings = registers(WORD, band, preset[0], preset[1], gain, TRACKING_GEAR)
    if preset[0] in starts:
        start_error, _, _ = first_compare(starts[preset[0]], vdd)
        release_moves = False
    else:
        start_error, release_moves = moved
    shift = start_error - LOCK_PHASE_ERROR

    # A quarter period after the release edge moves the first compare alone,
    # and a quarter period before it moves the release too.
    shift_from = reference_edge(RELEASE_EDGE) + (-1 if release_moves else 1) * deck.REFERENCE_PERIOD / 4
    print("transistor start: first compare %.1f ps, reference moved %.1f ps %s the release"
          % (start_error * 1e12, shift * 1e12, "from" if release_moves else "after"))

    # a later reference edge gives a more negative error, so the step moves the reference earlier
    step_from = reference_edge(FIRST_COMPARE + PHASE_STEP_AFTER) - deck.REFERENCE_PERIOD / 2
    shifts = [(shift_from, shift), (step_from, -PHASE_STEP)]
    stop = reference_edge(FIRST_COMPARE) + (TRANSISTOR_CYCLES + 0.5) * deck.REFERENCE_PERIOD + 1.5e-9
    vectors = run_loop(folder, "transistor", TRANSISTOR, osdi, vvp, settings, "", stop, kit, shifts)
    transistor = analyse(vectors, vdd, target)
    report("transistor", transistor, detector_balance)
    if transistor["errors"].size < TRANSISTOR_CYCLES:
        raise spice.SimulationError("transistor run: %d compares, %d needed"
                                    % (transistor["errors"].size, TRANSISTOR_CYCLES))
    finish(folder, settling, transistor, detector_balance)
    return 0


def finish(folder, settling, transistor, detector_balance):
    """Results, plot and figures: lock error from the settling run, count and sign from the transistor run."""
    runs = [("settling", settling)] + ([("transistor", transistor)] if transistor is not None else [])
    np.savez(folder / "loop.npz", **{"%s_%s" % (run, key): value
                                     for run, result in runs for key, value in result.items()})
    plot(settling, transistor, folder / "lock_transient.png")

    print("lock_error_ps = %.3f" % (measure.lock_error(settling["errors"], LAST_CYCLES) * 1e12))
    print("max_error_ps = %.3f" % (measure.max_error(settling["errors"], SETTLED_CYCLES) * 1e12))
    if transistor is not None:
        errors = transistor["errors"]
        print("transistor_max_error_ps = %.3f" % (measure.max_error(errors, errors.size) * 1e12))
        print("count_errors = %d" % measure.count_errors(transistor["counts"], transistor["ratios"]))
        print("sign_errors = %d" % sign_figure(transistor, detector_balance))
        print("detector_sign_errors = %d" % measure.sign_errors(errors, transistor["decisions"], detector_balance))
        print("correction_errors = %d" % corrections(transistor))
        print("judged_compares = %d" % measure.judged_compares(errors, detector_balance))
        print("transistor_mean_error_ps = %.3f" % (np.mean(errors) * 1e12))
    print("settling_count_errors = %d" % measure.count_errors(settling["counts"], settling["ratios"]))
    print("settling_correction_errors = %d" % corrections(settling))
    if detector_balance is not None:
        print("settling_sign_errors = %d"
              % measure.sign_errors(settling["errors"], settling["decisions"], detector_balance))
        print("detector_balance_ps = %.3f" % (detector_balance * 1e12))


if __name__ == "__main__":
    spice.bench_main("loop", main)
