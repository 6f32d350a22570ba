
import numpy as np

from benches.loop import balance, deck, divider_fit
from mayvane import loop as measure
from mayvane import driver, spice, waveform
from mayvane.dtc import START_CYCLES, check_start, settled_start
from mayvane.dac import UNARY_CELLS, dco_code

# The loop is shown in two runs. The settling run has the DCO, divider and
# counter as stand-ins fitted to this corner's transistors, and the DTC,
# detector and bias as transistors. The transistor pair has every analog
# block as transistors for ten reference cycles, started in lock at the
# settling run's code: one run in gear 2 and one with both gains at zero,
# whose difference leaves the loop's correction alone.
SETTLING = deck.SETTLING
TRANSISTOR = deck.TRANSISTOR

WORD = 18.25
PHASE_ERROR = -30e-12
# The pair's first compare, and a phase step after its fifth, so that the
# detector must decide and the loop must correct in both directions within
# the ten cycles.
LOCK_PHASE_ERROR = -6e-12
PHASE_STEP = 10e-12
PHASE_STEP_AFTER = 5
TRACK_GAIN = 512
SETTLING_GEAR = 2
TRACKING_GEAR = 3
# Gear 2's Kp of one fine code a decision moves the phase about 1.4 ps a
# cycle, clear of the DTC's rounding and the ring's drift. Its integrator's
# 1/32 code a decision reaches the code through the dither, at cycles that
# would differ between the two runs if the preset had fraction bits, so the
# preset is a whole code and the word is set to the ring's frequency there.
PAIR_GEAR = 2
PAIR_KP = 1
# Decision k sets the code on reference edge k + 1, which holds until edge
# k + 2, so it moves the phase between compares k + 1 and k + 2. Its move is
# read on the rings from FINE_SETTLE after that edge, once the fine path has
# settled within 0.04% (note: Fine steps settled slowly through the PMOS bias
# filter), to the next edge, and scaled to the whole period.
LOOP_DELAY = 1
FINE_SETTLE = 1.5e-9
# The settling run starts in gear 2, which takes the first compare's -30 ps
# in about 22 cycles and then settles its integrator, and hands tracking the
# mean of its last 32 cycles. Only the last 64 compares are read, and gear 2
# alone for 64 cycles costs 16 cycles fewer than gears 1 and 2 of 40 each
# (note: Settling run from gear 2). The pair's gain run stays in gear 2.
GEAR_LENGTH = 64
PRESET_CYCLES = 1
LAST_CYCLES = 20
LEAST_JUDGED = 6
SETTLED_CYCLES = 64
TRANSISTOR_CYCLES = 10
# the pair runs past its last compare's reference edge until that compare's
# decision and code are read, 1 ns after a DTC edge of up to about 0.6 ns,
# with 1.5 ns of margin that the analysis leaves at the end
PAIR_TAIL = 2.5e-9
PRESET_TOLERANCE = 0.1
# code cycles of the settle runs' deck, enough for the longest of them
SETTLE_CODES = 12
# The start run measures the ring over the cycles after the first compare,
# while the DTC and the divider's ratio switch, leaving out the first. At slow
# the ring slows by about 0.2 of a code over the first two cycles after the
# release, which a mean over the first three carried into the word.
RUNNING_CYCLES = 5
# the last cycle measured ends 1 ns after its reference edge
START_TAIL = 1.2e-9
SKIPPED_CYCLES = 1

# the DCO is fitted FIT_SPAN either side of mid code; the band is chosen to
# put the lock code inside FINE_WINDOW and clear of the major carry, where a
# fine step can stall a transient
FIT_SPAN = 16
FINE_WINDOW = (40, 216)
CARRY_CLEARANCE = 16
# fine step that places the first band fitted; the fit measures the band's own
NOMINAL_STEP = 3.5e-4
DCO_STOP = 6e-9
DCO_SETTLED = 4e-9

# At fast the settling run stops under every cap without an added charge
# tolerance, at 9 to 250 ns, so it runs with the looser one. With 40-cycle
# gears it stopped at 559 ns at the 7 ps cap with a truncation tolerance of
# 2, and ran through at 5 ps with the plain truncation tolerance, where it
# now starts, falling back to 3 ps. Its start run takes the same sets,
# because under the 7 ps set the DTC's reference drifted 276 uV from its
# settled state within four cycles (note: Fast settling start drifting off
# the DTC's settled state). The transistor run has
# stopped under the 2 ps cap and ran through at 1.75 ps, where it and its
# start run start. The ring's frequency moves with the step cap, so the start
# run takes the transistor runs' sets, each run of the pair starts under the
# set that the run before it ended with, and the zero-gain run is repeated
# where the gain run falls back further. The settling
# start run only places the first compare, and takes the settling run's set
# except at slow and fast. At slow the settling run with the fitted stand-in
# divider stops now and then just after a compare that the detector resolves
# near its balance, at a point that moves with the start run's phase: from
# the phase of a start run under the fourth set it ran through with the charge
# tolerance at a tenth of its default (1e-15 C) in 1.6% more points than the
# first set takes, and stopped under the first set (note: Slow settling run
# stopping under the first solver set). With the DTC's switched-capacitor
# reference and the fine DAC's unit cells the tt settling run stopped under
# the first sets at both wire scales and ran through under the slow
# corner's set, which its start run shares, while the slow settling run
# stopped under that set and the 3, 2 and 1.5 ps caps and ran through under
# the fourth set, where it now starts (note: Settling runs at tt and slow
# stopping with the DTC reference and the unit cells). Each entry lists the
# sets in the order tried.
RUN_SOLVER = {("tt", "settling"): (7, 3, 4), ("tt", "settling_start"): (7, 3, 4),
              ("fast", "settling"): (5, 3, 4), ("fast", "settling_start"): (5, 3, 4),
              ("fast", "transistor"): (6, 2, 3, 4),
              ("slow", "settling"): (3, 0, 1, 2, 4), ("slow", "settling_start"): (3, 0, 1, 2, 4)}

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


def simulate(make, folder, name, stop, solver=None, first=None):
    """Run the deck that make(attempt) writes, again with the next solver set after a step failure.

    first starts the order at that set, so that a pair shares its set. The
    vectors carry the set that ran as solver_set.
    """
    corner = spice.corner()["corner"]
    order = list(RUN_SOLVER.get((corner, solver or name), range(deck.FIRST_SOLVER.get(corner, 0), deck.FALLBACK)))
    if first is not None:
        order = order[order.index(first):] if first in order else [first] + order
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
        vectors.solver_set = attempt
        return vectors


def reference_edge(index):
    """Reference crossing at vdd/2 of the given rising edge after reset release."""
    edges = [edge for edge in deck.reference_edges(1e-6) if edge > deck.RESET_RELEASE]
    return edges[index]


def dtc_start(folder, kit):
    """Preset and settled state of the DTC's reference at code 0, from settle runs of the DTC table's deck.

    Every deck of the bench that holds the transistor DTC drives the
    reference as this deck does and holds code 0 up to its release, so the
    one preset serves them all, and each checks its own first cycles.
    """
    attempt = deck.FIRST_SOLVER.get(spice.corner()["corner"], 0)

    def run(preset, stop, name):
        text = deck.dtc_sweep(name, [0] * SETTLE_CODES, kit, attempt, preset=preset, stop=stop)
        return spice.run(text, folder, name, stop=stop)

    spent = spice.cpu_seconds()
    preset, target, runs = settled_start(run, deck.DTC_WAVES, deck.REFERENCE_DELAY, deck.REFERENCE_PERIOD)
    print("DTC settled start: preset %s V, settled %s V, %d settle runs: %.1f CPU-s"
          % (" ".join("%.6f" % value for value in preset), " ".join("%.6f" % value for value in target), runs,
             spice.cpu_seconds() - spent))
    return preset, target


def started(vectors, start, name, shifts=()):
    """The run's vectors, once its DTC's first cycles are found at the settled state.

    Only the cycles before the first moved reference edge are checked,
    because the states are sampled just before each edge's unmoved time.
    """
    cycles = START_CYCLES
    if shifts:
        first_move = min(begin for begin, _ in shifts)
        cycles = min(cycles, sum(edge <= first_move for edge in deck.reference_edges(first_move)))
    try:
        if cycles < 1:
            raise waveform.MeasurementError("%s: the reference moves before its first edge" % name)
        error = check_start(vectors, deck.DTC_WAVES, start[1], deck.REFERENCE_DELAY, deck.REFERENCE_PERIOD, name,
                            cycles)
    except waveform.MeasurementError as failure:
        raise spice.SimulationError(str(failure)) from None
    print("%s: DTC start within %s uV of settled (amp, diode, sense)" % (name, " ".join("%.1f" % (value * 1e6)
                                                                                   for value in error)))
    return vectors


def dtc_table(folder, vdd, kit, start):
    """Transistor DTC's delay at code 0 and its mean LSB."""
    codes = [0, 255, 0, 255, 128]
    vectors = simulate(lambda attempt: deck.dtc_sweep("dtc_table", codes, kit, attempt, preset=start[0]),
                       folder, "dtc_table", deck.REFERENCE_DELAY + 6 * deck.REFERENCE_PERIOD)
    started(vectors, start, "dtc_table")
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


def first_band(periods, bands, target):
    """Band whose code for target, predicted from the periods at two bands at mid code and NOMINAL_STEP, lies
    nearest the middle of a span between the major carry and an end of FINE_WINDOW."""
    slope = (periods[1] - periods[0]) / (bands[1] - bands[0])
    if not slope > 0:
        raise spice.SimulationError("DCO fit: the period does not grow from band %d to band %d" % bands)
    centres = ((FINE_WINDOW[0] + 128 - CARRY_CLEARANCE) / 2, (128 + CARRY_CLEARANCE + FINE_WINDOW[1]) / 2)

    def distance(band):
        code = 128 + (target * (periods[0] + slope * (band - bands[0])) - 1) / NOMINAL_STEP
        return min(abs(code - centre) for centre in centres)

    return min(range(64), key=distance)


def dco_fit(folder, vdd, kit, target):
    """Band for the target, its fine code and the fine line there.

    The period is close to linear in the band, so two bands at mid code
    place the target, and the band first fitted is the one whose code,
    at NOMINAL_STEP, falls nearest the middle of either span between the
    major carry at 127/128 and the ends of FINE_WINDOW. A band step is 60 to
    125 codes. Where the fitted code still lies outside the window or near
    the carry, the neighbour is fitted, and of the bands fitted the one whose
    code lies in FINE_WINDOW farther from the carry is kept. The line's
    offset in the whole transistor deck is measured again by the transistor
    run's start run.
    """
    middle = 128
    first, second = 16, 40
    periods = [1 / dco_frequency(folder, vdd, kit, band, middle) for band in (first, second)]
    band = first_band(periods, (first, second), target)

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
    values = {"f0": f0, "fine_step": fine_step, "fc": target, "phase0": phase}
    return " ".join("%s=%.10g" % item for item in values.items())


def registers(word, band, fine, fraction, gain, gear, kp=TRACK_GAIN):
    return {
        "nint": int(word), "nfrac": int(round((word - int(word)) * 65536)), "gain": gain,
        "band": band, "fine": fine, "fraction": fraction, "kp": kp, "gear": gear,
        "length": GEAR_LENGTH, "preset": PRESET_CYCLES,
    }


def run_loop(folder, name, blocks, osdi, vvp, settings, dco, stop, kit, start, shifts=(), solver=None, divider="",
             first=None):
    standins = " ".join(part for part in (dco, divider) if part)
    vectors = simulate(lambda attempt: deck.loop(name, blocks, osdi, vvp, settings, standins, stop, kit, shifts,
                                                 attempt, start[0]),
                       folder, name, stop, solver, first)
    return started(vectors, start, name, shifts)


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


def settling_phase(folder, osdi, vvp, kit, start, vdd, settings, f0, fine_step, target, divider):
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
    vectors = run_loop(folder, "settling_start", SETTLING, osdi, vvp, settings, dco, stop, kit, start,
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


def transistor_start(folder, osdi, vvp, kit, start, band, fine, gain):
    """Every block as transistors, from power-up to RUNNING_CYCLES after the first compare, with both gains at zero.

    The code holds its preset throughout, while the DTC and the ratio
    switch every cycle from the release on as they do in the pair.
    """
    settings = registers(WORD, band, fine, 0, gain, TRACKING_GEAR, kp=0)
    stop = reference_edge(FIRST_COMPARE + RUNNING_CYCLES) + START_TAIL
    return run_loop(folder, "transistor_start_fine%d" % fine, TRANSISTOR, osdi, vvp, settings, "", stop, kit, start,
                    solver="transistor")


def running_frequency(vectors, vdd, cycles=RUNNING_CYCLES, skipped=SKIPPED_CYCLES):
    """DCO frequency over the cycles after the first compare, less the first skipped, and the mean fine code they
    applied.

    Each cycle is taken from 1 ns after its reference edge, once the code
    that the edge set has reached the ring.
    """
    starts = [reference_edge(FIRST_COMPARE + k) + 1e-9 for k in range(skipped, cycles + 1)]
    time = vectors["time"]
    codes = fine_codes(time, vectors, starts[:-1], vdd)
    frequency = measure.ring_frequency(waveform.crossings(time, vectors["v(tap)"], vdd / 2, "rise"), starts[0],
                                       starts[-1])
    return frequency, float(np.mean(codes)), codes


def pair_word(frequency):
    """The word nearest a ring frequency, in the modulator's 16 fraction bits."""
    whole, fraction = measure.word_parts(frequency * deck.REFERENCE_PERIOD)
    return whole + fraction / 65536


def release_code(vectors, vdd, clock):
    """DTC code on the bus at the release edge, which the DTC takes for the first compare."""
    release = release_edge(vectors, vdd, clock)
    return int(measure.bus(vectors["time"], [vectors["v(code%d)" % k] for k in range(7, -1, -1)],
                           release - 0.2e-9, vdd)[0])


def pair_start(folder, osdi, vvp, kit, start, vdd, band, fine, gain, dtc_lsb):
    """The pair's word, and its first compare, from one start run at the preset.

    The ring's frequency after the first compare sets the word. Up to the
    release the logic drives the same codes at any word, so the divider's
    first edge stays, and only the DTC code of the first compare moves
    with the word's first residue.
    """
    vectors = transistor_start(folder, osdi, vvp, kit, start, band, fine, gain)
    held = preset_frequency(vectors, vdd)
    frequency, _, codes = running_frequency(vectors, vdd)
    if np.any(codes != fine):
        raise spice.SimulationError("start run: the fine code left its preset (%s)" % " ".join(map(str, codes)))
    word = pair_word(frequency)
    error, clock, _ = first_compare(vectors, vdd)
    taken = release_code(vectors, vdd, clock)
    if taken != measure.dtc_code(WORD, gain, 1):
        raise spice.SimulationError("start run: DTC code %d at the release, the modulator's first step gives %d"
                                    % (taken, measure.dtc_code(WORD, gain, 1)))
    moved = error + (taken - measure.dtc_code(word, gain, 1)) * dtc_lsb
    print("transistor start at fine %d: held %.4f GHz, %.4f GHz over %d cycles from the second after the first "
          "compare; word %.6f; first compare %.1f ps, %.1f ps at that word"
          % (fine, held / 1e9, frequency / 1e9, len(codes), word, error * 1e12, moved * 1e12))
    return word, moved, vectors.solver_set


def preset_frequency(vectors, vdd):
    """DCO frequency in a start run while the fine code holds its preset, before the first compare."""
    return waveform.frequency(vectors["time"], vectors["v(tap)"], vdd / 2,
                              start=reference_edge(1) + 1e-9, stop=reference_edge(FIRST_COMPARE))


def analyse(vectors, vdd, word):
    target = word / deck.REFERENCE_PERIOD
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
    filter_word = measure.bus(time, [vectors["v(word%d)" % k] for k in range(13, -1, -1)], clock + 1e-9, vdd)

    # DCO period after each compare, once the new code has settled
    whole = clock[clock + deck.REFERENCE_PERIOD - 0.1e-9 <= time[-1]]
    periods = measure.interval_periods(dco, whole + 1e-9, whole + deck.REFERENCE_PERIOD - 0.1e-9)
    starts = divider[divider < time[-1] - 1e-9]
    counts = measure.divider_counts(starts, dco, 1 / target)

    # the first divider edge closes the interval of modulator step 1, so
    # counts[k] is the ratio of step k + 2
    ratios = measure.ratio_sequence(word, counts.size + 1)[1:]
    return {
        "time": clock, "errors": errors, "decisions": decisions, "fine": fine, "gear": gear,
        "word": filter_word, "periods": periods, "counts": counts, "ratios": ratios,
    }


def corrections(result):
    whole = result["periods"].size
    return measure.correction_errors(result["decisions"][:whole], result["word"][:whole],
                                     result["fine"][:whole], result["periods"])


def pair_moves(transistor, zero):
    """Lag the gain run's ring gains on the zero-gain run's over each interval between the compares' reference
    edges, once the code has settled; the compares' own difference carries up to 0.2 ps of solver noise at each
    DTC and divider edge, which the ring's edges do not."""
    return measure.settled_moves(transistor["ring"], zero["ring"], zero["reference"], FINE_SETTLE,
                                 deck.REFERENCE_PERIOD)


def pair_corrections(transistor, zero, least_move):
    return measure.unmoved_corrections(pair_moves(transistor, zero), transistor["decisions"], least_move, LOOP_DELAY)


def sign_figure(transistor, zero, detector_balance, least_move):
    """Decisions against their error, wrong words, decisions that do not move the pair's difference, short judgements
    and one sign; the fewer of the judged compares and the judged decisions counts against LEAST_JUDGED."""
    errors, decisions = transistor["errors"], transistor["decisions"]
    unmoved, decided = pair_corrections(transistor, zero, least_move)
    judged = min(measure.judged_compares(errors, detector_balance), decided)
    return measure.sign_failures(measure.sign_errors(errors, decisions, detector_balance),
                                 corrections(transistor) + unmoved, decisions, judged, LEAST_JUDGED)


def report(run, result, detector_balance, corrected=True):
    errors = result["errors"]
    line = ("%s run: %d compares, first %.2f ps, last %.2f ps, mean of the last %d %.3f ps, count errors %d"
            % (run, errors.size, errors[0] * 1e12, errors[-1] * 1e12, min(LAST_CYCLES, errors.size),
               np.mean(errors[-LAST_CYCLES:]) * 1e12, measure.count_errors(result["counts"], result["ratios"])))
    if corrected:
        line += ", correction errors %d" % corrections(result)
    if detector_balance is not None:
        line += ", sign errors %d, judged compares %d" % (
            measure.sign_errors(errors, result["decisions"], detector_balance),
            measure.judged_compares(errors, detector_balance))
    print(line)


def plot(settling, transistor, zero, path):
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
        time = transistor["time"] * 1e9
        bottom.plot(time, transistor["errors"] * 1e12, "o-", linewidth=1.0, label="gear 2")
        bottom.plot(time, zero["errors"] * 1e12, "s--", linewidth=1.0, label="zero gain")
        bottom.plot(time, (transistor["errors"] - zero["errors"]) * 1e12, "^-", linewidth=1.0, label="difference")
        bottom.axhline(0, color="grey", linewidth=0.5)
        bottom.set_ylabel("detector error (ps)")
        bottom.set_xlabel("time (ns)")
        bottom.legend(fontsize=8)
        bottom.set_title("transistor pair: every analog block as transistors", fontsize=9)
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
    start = dtc_start(folder / "dtc_settle", kit)
    dtc_low, dtc_lsb = dtc_table(folder, vdd, kit, start)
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
    phase = settling_phase(folder, osdi, vvp, kit, start, vdd, settings, f0, fine_step, target, divider)
    gears = (TRACKING_GEAR - SETTLING_GEAR) * GEAR_LENGTH
    stop = reference_edge(FIRST_COMPARE) + (gears + SETTLED_CYCLES + 8) * deck.REFERENCE_PERIOD
    vectors = run_loop(folder, "settling", SETTLING, osdi, vvp, settings,
                       dco_parameters(f0, fine_step, phase, target), stop, kit, start,
                       divider=divider_parameters(divider))
    settling = analyse(vectors, vdd, WORD)
    report("settling", settling, detector_balance)
    if settling["gear"][-1] != TRACKING_GEAR:
        raise spice.SimulationError("settling run ended in gear %d" % settling["gear"][-1])
    lock_code = float(np.mean(settling["fine"][-SETTLED_CYCLES:]))
    print("settling run: mean fine code over the last %d cycles %.3f" % (SETTLED_CYCLES, lock_code))

    # Only the settling run is read with the wires doubled (lock_wire2), so
    # the start run and the transistor pair are made at wire scale 1 alone.
    if env["wire_scale"] != 1:
        finish(folder, settling, None, detector_balance)
        return 0

    # transistor pair at the settling run's code, with the fine step as a share of the lock frequency
    fine = int(round(lock_code))
    local_step = fine_step * f0 / target
    word, start_error, start_set = pair_start(folder, osdi, vvp, kit, start, vdd, band, fine, gain, dtc_lsb)
    shift = start_error - LOCK_PHASE_ERROR
    print("transistor pair: reference moved %.1f ps after the release" % (shift * 1e12))

    # a later reference edge gives a more negative error, so the step moves the reference earlier
    shift_from = reference_edge(RELEASE_EDGE) + deck.REFERENCE_PERIOD / 4
    step_from = reference_edge(FIRST_COMPARE + PHASE_STEP_AFTER) - deck.REFERENCE_PERIOD / 2
    shifts = [(shift_from, shift), (step_from, -PHASE_STEP)]

    def pair(name, word, gear, kp, first):
        settings = registers(word, band, fine, 0, gain, gear, kp=kp)
        return pair_run(folder, osdi, vvp, kit, start, vdd, name, settings, shifts, word, first)

    # the zero-gain run measures the preset's residual error, and a second one follows a retrimmed word
    zero = pair("transistor_zero", word, TRACKING_GEAR, 0, start_set)
    residual = zero_residual(zero, word, fine, local_step)
    if abs(residual) > PRESET_TOLERANCE:
        word = pair_word(word / deck.REFERENCE_PERIOD * (1 + residual * local_step))
        print("transistor pair: word retrimmed to %.6f" % word)
        zero = pair("transistor_zero_retrimmed", word, TRACKING_GEAR, 0, zero["set"])
        residual = zero_residual(zero, word, fine, local_step)

    transistor = pair("transistor", word, PAIR_GEAR, TRACK_GAIN, zero["set"])
    if transistor["set"] != zero["set"]:
        print("transistor pair: zero-gain run repeated under the gain run's solver set")
        zero = pair("transistor_zero_repeated", word, TRACKING_GEAR, 0, transistor["set"])
        residual = zero_residual(zero, word, fine, local_step)
    if transistor["set"] != zero["set"]:
        raise spice.SimulationError("transistor pair: the runs ended under solver sets %d and %d"
                                    % (transistor["set"], zero["set"]))
    report("transistor", transistor, detector_balance)
    report("zero-gain", zero, detector_balance, corrected=False)
    least_move = PAIR_KP * local_step * deck.REFERENCE_PERIOD / 2
    finish(folder, settling, transistor, detector_balance, zero, residual, least_move)
    return 0


def pair_run(folder, osdi, vvp, kit, start, vdd, name, settings, shifts, word, first):
    """One run of the transistor pair, its first TRANSISTOR_CYCLES + 1 compares and the solver set it ran under."""
    stop = reference_edge(FIRST_COMPARE + TRANSISTOR_CYCLES) + PAIR_TAIL
    vectors = run_loop(folder, name, TRANSISTOR, osdi, vvp, settings, "", stop, kit, start, shifts, solver="transistor",
                       first=first)
    result = analyse(vectors, vdd, word)
    compares = TRANSISTOR_CYCLES + 1
    if result["errors"].size < compares:
        raise spice.SimulationError("%s run: %d compares, %d needed" % (name, result["errors"].size, compares))
    result = {key: value[:compares] if key in ("time", "errors", "decisions", "fine", "gear", "word", "periods")
              else value for key, value in result.items()}
    result["set"] = vectors.solver_set
    result["ring"] = waveform.crossings(vectors["time"], vectors["v(tap)"], vdd / 2, "rise")
    reference = waveform.crossings(vectors["time"], vectors["v(ref)"], vdd / 2, "rise")
    result["reference"] = reference[np.searchsorted(reference, result["time"]) - 1]
    result["frequency"] = measure.ring_frequency(result["ring"], result["time"][0] + 1e-9, result["time"][-1])
    return result


def zero_residual(zero, word, fine, step):
    """The preset's error in codes from the zero-gain run's ring, which holds the preset throughout."""
    if np.any(zero["fine"] != fine):
        raise spice.SimulationError("zero-gain run: the fine code left its preset (%s)"
                                    % " ".join(map(str, zero["fine"])))
    residual = measure.preset_error(zero["frequency"], word / deck.REFERENCE_PERIOD, step)
    print("zero-gain run: ring %.6f GHz over its compares at fine %d, %.3f codes from the word's %.6f GHz"
          % (zero["frequency"] / 1e9, fine, residual, word / deck.REFERENCE_PERIOD / 1e9))
    return residual


def sequence(values):
    return " ".join("%.2f" % (value * 1e12) for value in values)


def finish(folder, settling, transistor, detector_balance, zero=None, residual=None, least_move=None):
    """Results, plot and figures: lock error from the settling run, count and sign from the transistor pair."""
    runs = [("settling", settling)] + ([("transistor", transistor), ("zero", zero)] if transistor is not None else [])
    np.savez(folder / "loop.npz", **{"%s_%s" % (run, key): value
                                     for run, result in runs for key, value in result.items()})
    plot(settling, transistor, zero, folder / "lock_transient.png")

    print("lock_error_ps = %.3f" % (measure.lock_error(settling["errors"], LAST_CYCLES) * 1e12))
    print("max_error_ps = %.3f" % (measure.max_error(settling["errors"], SETTLED_CYCLES) * 1e12))
    if transistor is not None:
        errors, decisions = transistor["errors"], transistor["decisions"]
        unmoved, decided = pair_corrections(transistor, zero, least_move)
        print("gear-2 run errors (ps): %s" % sequence(errors))
        print("zero-gain run errors (ps): %s" % sequence(zero["errors"]))
        print("difference (ps): %s" % sequence(errors - zero["errors"]))
        print("gear-2 run's ring falling behind the zero-gain run's over each interval, settled (ps): %s"
              % sequence(pair_moves(transistor, zero)))
        print("decisions: %s" % " ".join(map(str, decisions)))
        print("fine codes, gear-2 run: %s; zero-gain run: %s"
              % (" ".join(map(str, transistor["fine"])), " ".join(map(str, zero["fine"]))))
        print("transistor_max_error_ps = %.3f" % (measure.max_error(errors, errors.size) * 1e12))
        print("count_errors = %d" % (measure.count_errors(transistor["counts"], transistor["ratios"])
                                     + measure.count_errors(zero["counts"], zero["ratios"])))
        print("sign_errors = %d" % sign_figure(transistor, zero, detector_balance, least_move))
        print("detector_sign_errors = %d" % measure.sign_errors(errors, decisions, detector_balance))
        print("correction_errors = %d" % corrections(transistor))
        print("unmoved_corrections = %d" % unmoved)
        print("judged_decisions = %d" % decided)
        print("judged_compares = %d" % measure.judged_compares(errors, detector_balance))
        print("least_move_ps = %.3f" % (least_move * 1e12))
        print("preset_error_codes = %.3f" % residual)
        print("transistor_mean_error_ps = %.3f" % (np.mean(errors) * 1e12))
    print("settling_count_errors = %d" % measure.count_errors(settling["counts"], settling["ratios"]))
    print("settling_correction_errors = %d" % corrections(settling))
    if detector_balance is not None:
        print("settling_sign_errors = %d"
              % measure.sign_errors(settling["errors"], settling["decisions"], detector_balance))
        print("detector_balance_ps = %.3f" % (detector_balance * 1e12))


if __name__ == "__main__":
    spice.bench_main("loop", main)
