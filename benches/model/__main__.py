import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.model import blocks, fine_step
from mayvane import driver, model, spice, tuning
from mayvane.bias import settling_time
from mayvane.model_deck import (FIRST_EDGE, RECOVERY_CONFIRM, RECOVERY_WINDOW, REFERENCE_PERIOD, built, dtc_gain,
                                events, model_deck, recovery, released_compares, split_code, word_registers)
from mayvane.oscillator import pick_band
from mayvane.waveform import MeasurementError, crossings

HERE = spice.ROOT / "benches" / "model"

TARGETS = (4.0e9, 4.5e9, 5.0e9)

# fine codes each side of the lock code for the local gain
LOCAL_SPAN = 8

# detector timing noise at both ends of the window the loop is designed for
SIGMAS = (1.6e-12, 2.9e-12)
BANDWIDTH_LIMITS = (3.5e6, 6.5e6)

# closed-loop run at 4.5625 GHz, started in tracking from its preset code
WORD = 18.25
TRACKING_GEAR = 3
PRESET_CYCLES = 2
START_ERROR = -10e-12
COMPARES = 200
LAST_COMPARES = 32

# settled once the error stays within the bang-bang limit cycle and a DTC LSB of residue
SETTLED_ERROR = 2e-12

# Upsets in lock on the tracking run's deck, on a reference edge counted from the release of reset:
# band flips on UPSET_EDGE, where lock has been declared (near edge 133 at tt), with the divider
# released again at each of RELEASE_PHASES, and phase hits of the DCO either way on that edge and on
# SETTLED_EDGE. A phase ladder climb within 256 cycles of the last one's return, with its sign, is
# taken as a frequency error, and the start's own climbs end near edge 40, so only the later hits
# meet a ladder with no recent climb. Each run follows the upset for UPSET_SPAN and the compares that
# confirm the settled mean.
UPSET_EDGE = 200
SETTLED_EDGE = 400
UPSET_SPAN = 1200e-9
FLIPS = (("msb", 32), ("bit0", 1))
PHASE_HIT = 200e-12
HIT_RELEASE = 0.0

# cold start at each word, released at both ends and the middle of the DCO period that
# the blocks bench allows (release_error_cycles), with the DCO's cycles at three places
# against the counter's sampling (count steps are two cycles)
COLD_WORDS = (16.0, 18.25, 20.0)
RELEASE_PHASES = (-0.5, 0.0, 0.5)
COUNT_PHASES = (0.0, 2 / 3, 4 / 3)
RESET_RELEASE = 2.01e-9

# Each cold run first stops once a lock near the sequence's own time has its 64 confirming compares, and
# only a run that has not locked by then runs again to COLD_STOP, where a lock up to about 240 ns past
# the row's 3 us still has them.
COLD_FIRST_STOP = 2.9e-6
COLD_STOP = 3.5e-6

# bias from power-up, settled to 1% within the sequencer's wait of 64 reference cycles
BIAS_STOP = 100e-9
BIAS_WAIT = 64 * 4e-9
BIAS_OPTIONS = ("abstol=1e-10 reltol=1e-4 method=gear", "abstol=1e-10 reltol=1e-4 method=gear cshunt=1e-17")


def parallel(jobs):
    """Results of the zero-argument jobs, two ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: job(), jobs))


def dco_line(target, folder, estimate, middle, kit):
    """Band and lock code of target, the frequency there, local and chord gains in Hz a code, band gain,
    the runs as {(band, fine): frequency} and the ideal step times of the fine step.

    The band is picked as the dco bench picks it, from codes 0 and 255 of the slowest band still at
    or above the target at code 128 and its neighbours. That band is then held at each end of the fine
    range until its bias has settled, as the logic counts it, and the lock code is where the logic
    places its preset from those two frequencies. The local gain comes from a step of the code from 8
    below the lock code to 8 above and back, against the code held, under the option set of the held
    ends, and the band gain takes the neighbours linear in period to the lock code.
    """
    top = tuning.CODES - 1
    vdd = spice.corner()["vdd"]
    tag = "%.0fmhz" % (target / 1e6)
    fast = [band for band, frequency in middle.items() if frequency >= target]
    near = max(fast) if fast else 0
    candidates = [band for band in (near - 1, near, near + 1) if 0 <= band < tuning.BANDS]

    # a transient holds one fine code, because the time step can stall after a fine step
    def ends(fine):
        settings = [(band, fine) for band in candidates]
        results = tuning.measure(settings, folder, "candidates_%s_%d" % (tag, fine), estimate, kit=kit)[1]
        return {setting: result[0] for setting, result in zip(settings, results)}

    table = {}
    for found in parallel([lambda fine=fine: ends(fine) for fine in (top, 0)]):
        table.update(found)
    try:
        band = candidates[pick_band([table[(band, 0)] for band in candidates],
                                    [table[(band, top)] for band in candidates], target)]
    except MeasurementError as error:
        raise spice.SimulationError("dco %.1f GHz: %s" % (target / 1e9, error))

    # the single runs read a ring about 1 ns after its band has stepped, so they serve the band's pick alone
    first = fine_step.first_attempt()
    held_ends, first = fine_step.settled(folder, tag, band, model.CHORD_CODES, kit, vdd, first)
    word = int(round(target * REFERENCE_PERIOD * 65536))
    counts = [model.window_count(held_ends[code], REFERENCE_PERIOD) for code in model.CHORD_CODES]
    lock = int(np.clip(round(model.placed_code(word, *counts) / 64), LOCAL_SPAN, top - LOCAL_SPAN))
    low, high = lock - LOCAL_SPAN, lock + LOCAL_SPAN
    held, changes, offsets, attempt = fine_step.measure(folder, tag, band, low, high, kit, vdd, first)
    if attempt != first:
        held_ends, _ = fine_step.settled(folder, tag, band, model.CHORD_CODES, kit, vdd, attempt)
    try:
        local = fine_step.local_gain(held, changes, high - low)
    except MeasurementError as error:
        raise spice.SimulationError("dco %.1f GHz: %s" % (target / 1e9, error))

    periods = {candidate: 1 / table[(candidate, 0)] + (1 / table[(candidate, top)] - 1 / table[(candidate, 0)])
               * lock / top for candidate in candidates}
    band_gain = np.polyfit(candidates, [1 / periods[candidate] for candidate in candidates], 1)[0]
    runs = dict(table)
    runs.update({(band, code): frequency for code, frequency in held_ends.items()})
    runs.update({(band, low): held, (band, high): held * (1 + changes[0])})
    chord = (held_ends[top] - held_ends[0]) / top
    frequency = held + (runs[(band, high)] - held) * (lock - low) / (high - low)
    crossing = low + (target - held) / (runs[(band, high)] - held) * (high - low)
    print("dco %.1f GHz: band %d, fine %d at %.4f GHz (target at code %.2f), local gain %.4g Hz (%.4f %%) a code, "
          "chord %.4g Hz, band gain %.4g Hz (%.3f %%) a band"
          % (target / 1e9, band, lock, frequency / 1e9, crossing, local, local / frequency * 100,
             chord, band_gain, band_gain / frequency * 100))
    return {"band": band, "fine": lock, "frequency": frequency, "local": local, "chord": chord,
            "band_gain": band_gain, "runs": runs, "step_codes": (low, high), "step_offsets": offsets}


def dco_fit(middle, lines):
    """The Verilog-A DCO's fit: bit weights from every band at code 128, the fine shape from the lock bands."""
    fine_periods = {}
    measured = {(band, model.MID_CODE): frequency for band, frequency in middle.items()}
    for line in lines.values():
        measured.update(line["runs"])
        fine_periods.update({key: 1 / frequency for key, frequency in line["runs"].items() if key[0] == line["band"]})
    fit = model.fit_dco({band: 1 / frequency for band, frequency in middle.items()}, fine_periods)
    error, (band, fine) = model.fit_error(fit, measured)
    print("dco fit: period at code 128 %.2f ps + bit weights %s ps + bend %s ps, fine shape %.5f u %+.5f u^2 "
          "%+.5f u^3; largest error against %d transistor runs %+.3f %% at band %d fine %d"
          % (fit.base * 1e12, ", ".join("%.2f" % (weight * 1e12) for weight in fit.weights),
             ", ".join("%.2f" % (bend * 1e12) for bend in fit.bends), fit.slope, fit.curve, fit.cube, len(measured),
             error * 100, band, fine))
    return fit, error


def bias_settling(folder, vdd):
    """Settling of i_fine, i_unit and i_dtc to 1% from the supply's midpoint at power-up, transistors."""
    for attempt, options in enumerate(BIAS_OPTIONS):
        deck = "\n".join(["* model bench, bias from power-up", spice.header().rstrip(),
                          ".include %s" % (HERE / "bias_startup.sp"), ".option " + options,
                          ".tran 2p %dp 0 20p" % round(BIAS_STOP * 1e12), ".end", ""])
        try:
            run = spice.run(deck, folder, "bias_startup", stop=BIAS_STOP)
            break
        except spice.SimulationError:
            if attempt == len(BIAS_OPTIONS) - 1:
                raise
    time = run["time"]
    supply = crossings(time, run["v(vdd)"], vdd / 2, "rise")
    if supply.size != 1:
        raise spice.SimulationError("bias start-up: the supply crossed its midpoint %d times" % supply.size)
    settle = {name: settling_time(time, sign * run["i(v%s)" % name], supply[0])
              for name, sign in (("fine", 1), ("unit", -1), ("dtc", 1))}
    print("bias from power-up: i_fine %.3f ns, i_unit %.3f ns, i_dtc %.3f ns to 1%%"
          % tuple(settle[name] * 1e9 for name in ("fine", "unit", "dtc")))
    slowest = max(settle.values())
    if slowest > BIAS_WAIT:
        raise spice.SimulationError("the bias settles in %.1f ns, after the sequencer's %.0f ns wait, so the "
                                    "model's band search would count an unsettled DCO"
                                    % (slowest * 1e9, BIAS_WAIT * 1e9))
    return slowest


def fine_gains(lines):
    """The logic's found_gain at each line with its counts read low and high, and the fine shape.

    Each window count is the DCO's count over the window, taken as the whole count below or above it,
    so the span between the codes is read lowest with the low count above and the high count below.
    The shape is fitted at each line from where the frequencies of its fine step lie against the chord.
    """
    cases = {}
    shapes = []
    for target, line in lines.items():
        word = int(round(target * REFERENCE_PERIOD * 65536))
        band = line["band"]
        exact = [model.window_count(line["runs"][(band, code)], REFERENCE_PERIOD) for code in model.CHORD_CODES]
        line.update(span=exact[1] - exact[0], preset=model.placed_code(word, *exact) / 64)
        for sign in (-1, 1):
            low, high = (math.ceil(exact[0]), math.floor(exact[1])) if sign < 0 else \
                (math.floor(exact[0]), math.ceil(exact[1]))
            cases[(target, sign)] = model.logic_gain(word, low, high) + ((high - low) / line["span"] - 1,)
        ends = [line["runs"][(band, code)] for code in model.CHORD_CODES]
        shapes.append(model.curve_shape(*ends, line["step_codes"],
                                        [line["runs"][(band, code)] for code in line["step_codes"]]))

    shape = float(np.mean(shapes))
    for (target, line), fitted in zip(lines.items(), shapes):
        ratio = line["local"] / line["chord"]
        line["shape"] = fitted
        line["fit_error"] = (1 + shape * (line["fine"] - model.CHORD_CENTRE / 64) / 128) / ratio - 1
        line["shape_error"] = model.shape_term(round(line["preset"] * 64)) / 65536 / ratio - 1
        print("fine shape at %.1f GHz: lock code %d, local over chord %.4f, s %.4f, corrected by the corner's s "
              "%+.2f %%, by the logic's s at its preset %.2f %+.2f %%; span %.2f counts"
              % (target / 1e9, line["fine"], ratio, fitted, line["fit_error"] * 100, line["preset"],
                 line["shape_error"] * 100, line["span"]))
    print("fine shape: s %.4f fitted, %.4f in the logic" % (shape, model.SHAPE / 65536))
    return cases, shape


def linearised(lines, cases):
    """Bandwidth and margin of the tracking loop at each frequency, sigma_t and count error sign, each
    frequency at its own loop delay."""
    delay = max(line["delay"] for line in lines.values())
    for sigma in SIGMAS:
        exact = model.Loop(model.detector_gain(sigma), model.NORMALISED_GAIN,
                           model.NORMALISED_GAIN * model.INTEGRAL_RATIO, 1.0, REFERENCE_PERIOD, delay)
        print("L(z) at sigma_t %.1f ps, D %.3f, with Kp K_DCO / f exactly %.3g: bandwidth %.3f MHz, margin %.2f deg"
              % (sigma * 1e12, delay, model.NORMALISED_GAIN, exact.bandwidth() / 1e6, exact.phase_margin()))

    results = {}
    for (target, sign), (preset, gain, error) in cases.items():
        dco_gain = lines[target]["local"] / lines[target]["frequency"]
        for sigma in SIGMAS:
            loop = model.tracking_loop(sigma, gain, dco_gain, REFERENCE_PERIOD, lines[target]["delay"])
            key = (target, sigma, sign)
            results[key] = (loop.bandwidth(), loop.phase_margin(), loop.crossover(), gain)
            print("L(z) at %.1f GHz, sigma_t %.1f ps, span counted %+.2f %%: preset %.2f, found_gain %d, "
                  "Kp K_DCO / f %.4g, crossover %.3f MHz, bandwidth %.3f MHz, margin %.2f deg"
                  % (target / 1e9, sigma * 1e12, error * 100, preset / 64, gain,
                     gain * model.TRACK_GAIN_UNIT * dco_gain, results[key][2] / 1e6, results[key][0] / 1e6,
                     results[key][1]))
    return results


def describe(key):
    target, sigma, sign = key
    return "%.1f GHz, sigma_t %.1f ps, span counted %s" % (target / 1e9, sigma * 1e12, "high" if sign > 0 else "low")


def tracking_setup(fit, line, dtc_delay, lsb, offset):
    """Parameters and registers of the deck started in tracking at WORD from its preset code."""
    fc = WORD / REFERENCE_PERIOD
    code = fit.fine_for(line["band"], fc)
    if not 0 <= code < tuning.CODES - 1:
        raise spice.SimulationError("model run: preset fine %.2f is out of range" % code)
    fine, fraction = split_code(code)
    track_gain = model.tracking_gain(line["local"] / line["frequency"])
    parameters = dict(fit.parameters(), fc=fc, nword=WORD, dtc_delay=dtc_delay, dtc_lsb=lsb,
                      detector_offset=offset, start_error=START_ERROR, count_phase=0.0)
    registers = dict(word_registers(WORD), gain=dtc_gain(fc, lsb), band=line["band"], fine=fine, fraction=fraction,
                     kp=track_gain, gear=TRACKING_GEAR, length=32, preset=PRESET_CYCLES, cold=0)
    return parameters, registers


def closed_loop(folder, fit, line, dtc_delay, lsb, offset, vvp, osdi):
    """Short tracking run of the model at WORD from START_ERROR; returns compare times, errors and fine codes."""
    parameters, registers = tracking_setup(fit, line, dtc_delay, lsb, offset)
    stop = FIRST_EDGE + (COMPARES + 0.5) * REFERENCE_PERIOD
    vectors = spice.run(model_deck(parameters, registers, vvp, osdi, stop), folder, "model_loop", stop=stop)
    print("model run: N.f %g, band %d, preset fine %d + %d/64, DTC gain %d, track_gain %d"
          % (WORD, line["band"], registers["fine"], registers["fraction"], registers["gain"], registers["kp"]))
    edges, errors, codes, gears = released_compares(vectors, stop, "model run")
    if np.any(np.abs(gears - TRACKING_GEAR) > 0.1):
        raise spice.SimulationError("model run: the logic left the tracking gear")
    return edges, errors, codes


def upset_run(folder, setup, label, vvp, osdi, release=0.0, flip_mask=0, hit=0.0, edge=UPSET_EDGE):
    """Time back to a settled mean after an upset in lock, and the losses declared from the upset on.

    A band flip XORs flip_mask into the logic's band register just after reference edge `edge`, and a
    hit steps the DCO's phase by hit seconds (positive is early) 100 ps after that edge. The divider's
    releases after the upset are release DCO periods off. None stands for a run that does not settle.
    """
    parameters, registers = setup
    fc = parameters["fc"]
    upset = FIRST_EDGE + edge * REFERENCE_PERIOD + 100e-12
    parameters = dict(parameters, upset_time=upset, restart_error=release / fc, hit_cycles=hit * fc)
    registers = dict(registers, events=1)
    if flip_mask:
        registers.update(flip_at=edge, flip_mask=flip_mask)
    stop = upset + UPSET_SPAN + (RECOVERY_WINDOW + RECOVERY_CONFIRM) * REFERENCE_PERIOD
    vectors = spice.run(model_deck(parameters, registers, vvp, osdi, stop, label), folder, label, stop=stop)

    logged = events(folder, label)
    if not any(event == "lock" and when < edge for when, event in logged):
        raise spice.SimulationError("%s: lock was not declared before the upset at edge %d" % (label, edge))
    losses = sum(1 for when, event in logged if event == "loss" and when >= edge)

    time = vectors["time"]
    compares = FIRST_EDGE + 5e-12 + REFERENCE_PERIOD * np.arange(1, int((stop - FIRST_EDGE) / REFERENCE_PERIOD))
    held = np.interp(compares, time, vectors["v(hold)"]) > 0.5
    errors = np.interp(compares, time, vectors["v(lag)"]) * 1e-12
    try:
        settled = recovery(compares, errors, held, upset)
    except MeasurementError as error:
        print("%s: not settled within %.0f ns of the upset (%s), %d losses" % (label, UPSET_SPAN * 1e9, error, losses))
        return None, losses
    print("%s: mean within 5 ps %.1f ns after the upset, %d losses, events %s"
          % (label, settled * 1e9, losses, ", ".join("%s at edge %d" % (event, when) for when, event in logged)))
    return settled, losses


def phase_tag(release):
    return ("m%03d" if release < 0 else "%03d") % round(abs(release) * 100)


def cold_lock(folder, fit, word, release, count_phase, dtc_delay, lsb, offset, track_gain, vvp, osdi):
    """Cold start of the model at word; returns the lock time from the release of reset, or None for a run
    that has not locked before its end, and the run's traces."""
    fc = word / REFERENCE_PERIOD
    # the release phase acts through start_error only while no upset is due
    parameters = dict(fit.parameters(), fc=fc, nword=word, dtc_delay=dtc_delay, dtc_lsb=lsb,
                      detector_offset=offset, start_error=release / fc, count_phase=count_phase,
                      upset_time=2 * COLD_STOP)
    registers = dict(word_registers(word), gain=dtc_gain(fc, lsb), kp=track_gain, cold=1)
    label = "cold_%d_release_%s_count_%03d" % (round(word * 100), phase_tag(release), round(count_phase * 100))
    for stop in (COLD_FIRST_STOP, COLD_STOP):
        deck = model_deck(parameters, registers, vvp, osdi, stop, label)
        vectors = spice.run(deck, folder, label, stop=stop)
        edges, errors, codes, gears = released_compares(vectors, stop, label)
        if gears[-1] < TRACKING_GEAR - 0.1:
            problem = "the logic had not reached tracking by the end of the run"
            continue
        try:
            index = model.lock_index(errors)
        except MeasurementError as error:
            problem = str(error)
            continue
        break
    else:
        print("%s: %s" % (label, problem))
        return None, (edges, errors, codes)
    band = int(round(sum(np.interp(edges[-1], vectors["time"], vectors["v(band%d)" % bit]) * 2 ** bit
                         for bit in range(6))))
    print("cold N.f %g, release %+.2f DCO periods, count phase %.2f cycles: band %d, fine %d at the release, "
          "first compare %+.1f ps, tracking from %.0f ns, lock at compare %d, %.1f ns after reset, run to %.1f us"
          % (word, release, count_phase, band, round(codes[0]), errors[0] * 1e12,
             (edges[np.argmax(gears > TRACKING_GEAR - 0.1)] - RESET_RELEASE) * 1e9, index,
             (edges[index] - RESET_RELEASE) * 1e9, stop * 1e6))
    return edges[index] - RESET_RELEASE, (edges, errors, codes)


def plot(edges, errors, codes, path, title="phase-domain model, N.f = %g, tracking gear" % WORD):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    top.plot(edges * 1e9, errors * 1e12, "o-", markersize=2, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("detector error (ps)")
    bottom.step(edges * 1e9, codes, where="post", linewidth=0.8)
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    env = spice.corner()
    folder = env["dir"]
    vdd = env["vdd"]
    vvp = built("build/rtl/pll_cosim.vvp",
                list((spice.ROOT / "rtl").glob("*.sv")) + [spice.ROOT / "rtl" / "sim" / "pll_cosim.sv"])
    osdi = built("build/model/dco_phase.osdi", [spice.ROOT / "model" / "dco_phase.va"])

    # blocks on transistors at this corner
    kit = driver.measure(folder / "dco")
    estimate = tuning.probe(folder / "dco", kit=kit)
    middle = {band: value[0] for (band, _), value in
              tuning.band_table(folder / "dco", estimate, fine_codes=(model.MID_CODE,), kit=kit).items()}
    lines = {target: dco_line(target, folder / "dco", estimate, middle, kit) for target in TARGETS}
    fit, fit_error = dco_fit(middle, lines)
    dco_cpu = spice.cpu_seconds()
    start = blocks.reference_start(folder)
    delays, dtc_delay, lsb = blocks.dtc_line(folder, vdd, start)
    print("dtc delays %s ps at codes %s: %.2f ps at code 0, lsb %.4f ps"
          % (", ".join("%.2f" % (delay * 1e12) for delay in delays), ", ".join(map(str, blocks.DTC_CODES)),
             dtc_delay * 1e12, lsb * 1e12))
    offset, window = blocks.detector(dtc_delay, folder, vdd, start)
    print("detector offset %.3f ps, metastable window %.3f ps" % (offset * 1e12, window * 1e12))
    bias_settle = bias_settling(folder, vdd)
    transistor_cpu = spice.cpu_seconds()
    print("cpu %.0f s in transistor runs (%.0f s of them DCO)" % (transistor_cpu, dco_cpu))
    for target, line in lines.items():
        try:
            line["delays"] = fine_step.loop_delays(line["step_offsets"], dtc_delay)
        except MeasurementError as error:
            raise spice.SimulationError("dco %.1f GHz: %s" % (target / 1e9, error))
        line["delay"] = float(np.mean(line["delays"]))
        print("loop delay at %.1f GHz: D %.3f up, %.3f down, with the compare %.1f ps after its edge"
              % ((target / 1e9,) + tuple(line["delays"]) + (dtc_delay * 1e12,)))
    delay = max(line["delay"] for line in lines.values())

    # linearised loop, with the gain that the logic finds
    cases, shape = fine_gains(lines)
    results = linearised(lines, cases)
    bandwidths = {key: value[0] for key, value in results.items()}
    margins = {key: value[1] for key, value in results.items()}
    worst = model.nearest_limit(bandwidths, *BANDWIDTH_LIMITS)
    narrowest = min(bandwidths, key=bandwidths.get)
    widest = max(bandwidths, key=bandwidths.get)
    least = model.lowest(margins)
    print("bandwidth nearest a limit at %s; narrowest at %s, widest at %s; least margin at %s"
          % (describe(worst), describe(narrowest), describe(widest), describe(least)))

    # closed loop
    edges, errors, codes = closed_loop(folder, fit, lines[4.5e9], dtc_delay, lsb, offset, vvp, osdi)
    np.savez(folder / "model_loop.npz", time=edges, errors=errors, fine=codes)
    plot(edges, errors, codes, folder / "model_lock.png")
    limit = SETTLED_ERROR + lsb
    settled = model.settled_from(errors, limit)
    print("model run: first compare %.2f ps, mean of the last %d %.3f ps, largest of the last %d %.3f ps, "
          "within %.2f ps from compare %s on" % (errors[0] * 1e12, LAST_COMPARES, np.mean(errors[-LAST_COMPARES:]) * 1e12,
                                                  LAST_COMPARES, np.max(np.abs(errors[-LAST_COMPARES:])) * 1e12,
                                                  limit * 1e12, settled))

    # upsets in lock
    setup = tracking_setup(fit, lines[4.5e9], dtc_delay, lsb, offset)
    before = spice.cpu_seconds()
    cases = [(name, release) for name, _ in FLIPS for release in RELEASE_PHASES]
    relocks = dict(zip(cases, parallel([
        lambda name=name, release=release: upset_run(folder, setup, "relock_%s_release_%s" % (name, phase_tag(release)),
                                                     vvp, osdi, release=release, flip_mask=dict(FLIPS)[name])
        for name, release in cases])))
    tags = [(direction + when, sign, edge) for when, edge in (("", SETTLED_EDGE), ("_soon", UPSET_EDGE))
            for direction, sign in (("early", 1), ("late", -1))]
    hits = dict(zip([tag for tag, _, _ in tags], parallel([
        lambda tag=tag, sign=sign, edge=edge: upset_run(folder, setup, "phase_hit_%s" % tag, vvp, osdi,
                                                        release=HIT_RELEASE, hit=sign * PHASE_HIT, edge=edge)
        for tag, sign, edge in tags])))
    print("cpu %.0f s in %d upset runs" % (spice.cpu_seconds() - before, len(relocks) + len(hits)))

    # cold start, from the release of reset with the bias's own settling added
    track_gain = model.tracking_gain(lines[4.5e9]["local"] / lines[4.5e9]["frequency"])
    before = spice.cpu_seconds()
    cases = [(word, release, count_phase) for word in COLD_WORDS for count_phase in COUNT_PHASES
             for release in RELEASE_PHASES]
    runs = parallel([lambda case=case: cold_lock(folder, fit, *case, dtc_delay, lsb, offset, track_gain, vvp, osdi)
                     for case in cases])
    locks = {case: (None if time is None else bias_settle + time, traces) for case, (time, traces) in zip(cases, runs)}
    missed = [case for case, (time, _) in locks.items() if time is None]
    latest = missed[0] if missed else max(locks, key=lambda key: locks[key][0])
    title = "cold start at N.f %g, release %+.2f DCO periods, count phase %.2f cycles" % latest
    plot(*locks[latest][1], folder / "model_cold.png", title="phase-domain model, " + title)
    for word in COLD_WORDS:
        times = [value[0] for key, value in locks.items() if key[0] == word and value[0] is not None]
        if times:
            print("cold N.f %g: lock %.1f to %.1f ns after reset in %d runs, bias settling %.2f ns included"
                  % (word, min(times) * 1e9, max(times) * 1e9, len(times), bias_settle * 1e9))
    print("cold starts: %d of %d not locked before the end of their runs; cpu %.0f s in the cold runs"
          % (len(missed), len(locks), spice.cpu_seconds() - before))

    for target, line in lines.items():
        tag = "%.0f" % (target / 1e8)
        print("band_%s = %d" % (tag, line["band"]))
        print("fine_%s = %d" % (tag, line["fine"]))
        print("fine_gain_%s_pct = %.5f" % (tag, line["local"] / line["frequency"] * 100))
        print("band_gain_%s_pct = %.4f" % (tag, line["band_gain"] / line["frequency"] * 100))
        print("fine_shape_%s = %.4f" % (tag, line["shape"]))
        print("shape_fit_error_%s_pct = %.3f" % (tag, line["fit_error"] * 100))
        print("shape_error_%s_pct = %.3f" % (tag, line["shape_error"] * 100))
        print("count_error_%s_pct = %.3f" % (tag, 2 / line["span"] * 100))
        print("loop_delay_%s_cycles = %.3f" % (tag, line["delay"]))
    print("fine_shape = %.4f" % shape)
    print("loop_delay_cycles = %.3f" % delay)
    print("dtc_lsb_ps = %.4f" % (lsb * 1e12))
    print("detector_offset_ps = %.4f" % (offset * 1e12))
    print("metastable_window_ps = %.4f" % (window * 1e12))
    print("lock_error_ps = %.3f" % (np.mean(errors[-LAST_COMPARES:]) * 1e12))
    print("lock_max_error_ps = %.3f" % (np.max(np.abs(errors[-LAST_COMPARES:])) * 1e12))
    print("settle_compares = %d" % (settled if settled is not None else -1))
    print("bandwidth_mhz = %.3f" % (bandwidths[worst] / 1e6))
    print("bandwidth_low_mhz = %.3f" % (bandwidths[narrowest] / 1e6))
    print("bandwidth_high_mhz = %.3f" % (bandwidths[widest] / 1e6))
    print("phase_margin_deg = %.2f" % margins[least])
    print("dco_fit_error_pct = %.4f" % (fit_error * 100))
    print("bias_settle_ns = %.3f" % (bias_settle * 1e9))
    # a word with a cold start that never locked prints no time, nor does the worst, so the row fails
    for word in COLD_WORDS:
        if not any(key[0] == word for key in missed):
            print("cold_lock_%s_ns = %.1f" % (("%g" % word).replace(".", ""),
                                               max(value[0] for key, value in locks.items() if key[0] == word) * 1e9))
    if not missed:
        print("cold_lock_ns = %.1f" % (locks[latest][0] * 1e9))

    # a case that never settles prints no time, so its worst figure is missing and its row fails
    for (name, release), (settled, losses) in relocks.items():
        if settled is not None:
            print("relock_%s_release_%s_ns = %.1f" % (name, phase_tag(release), settled * 1e9))
    if all(settled is not None for settled, _ in relocks.values()):
        print("relock_ns = %.1f" % (max(settled for settled, _ in relocks.values()) * 1e9))
    for tag, (settled, losses) in hits.items():
        if settled is not None:
            print("phase_hit_%s_ns = %.1f" % (tag, settled * 1e9))
        print("phase_hit_%s_losses = %d" % (tag, losses))
    if all(settled is not None for settled, _ in hits.values()):
        print("phase_hit_ns = %.1f" % (max(settled for settled, _ in hits.values()) * 1e9))
    print("phase_hit_losses = %d" % sum(losses for _, losses in hits.values()))
    return 0


if __name__ == "__main__":
    spice.bench_main("model", main)
