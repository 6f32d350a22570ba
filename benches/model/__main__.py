import re
import resource

import numpy as np

from benches.model import blocks
from mayvane import model, spice, tuning
from mayvane.waveform import MeasurementError

DECK = spice.ROOT / "benches" / "model" / "loop.sp"

REFERENCE_PERIOD = 4e-9
FIRST_EDGE = 1e-9
TARGETS = (4.0e9, 4.5e9, 5.0e9)

# fine codes each side of the lock code for the local gain
LOCAL_SPAN = 8

# gain normalisation in the logic: two 32-cycle counts at fine codes 32 and 224,
# read by the counter in steps of two DCO cycles
COUNT_FINE = (32, 224)
COUNT_CODES = COUNT_FINE[1] - COUNT_FINE[0]
COUNT_CYCLES = 32
COUNT_STEP = 2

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


def built(product, sources):
    path = spice.ROOT / product
    if not path.exists():
        raise spice.SimulationError("%s is missing: run make rtl model" % product)
    if path.stat().st_mtime < max(source.stat().st_mtime for source in sources):
        raise spice.SimulationError("%s is older than its sources: run make rtl model" % product)
    return path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def single(folder, estimate, band, fine, label):
    _, results = tuning.measure([(band, fine)], folder, label, estimate)
    return results[0][0]


def dco_line(target, folder, estimate):
    """Lock codes of target, the frequency there, and the band, local and chord gains in Hz a code.

    The band gain comes from the neighbouring bands' frequencies at codes 0
    and 255, taken linear in period to the lock code. The chord is the
    slope between the codes at which the logic takes its two counts.
    """
    near = tuning.search_band(target, folder, estimate)
    candidates = [band for band in (near - 1, near, near + 1) if 0 <= band < tuning.BANDS]
    table = {}
    for fine in (tuning.CODES - 1, 0):
        settings = [(band, fine) for band in candidates]
        _, results = tuning.measure(settings, folder, "candidates_%.0fmhz_%d" % (target / 1e6, fine), estimate)
        table.update({setting: result[0] for setting, result in zip(settings, results)})
    codes = tuning.find_codes(target, folder, table={key: (value, 0.0) for key, value in table.items()},
                              estimate=estimate)

    low = max(codes.fine - LOCAL_SPAN, 0)
    high = min(codes.fine + LOCAL_SPAN, tuning.CODES - 1)
    label = "local_%.0fmhz" % (target / 1e6)
    local = (single(folder, estimate, codes.band, high, "%s_%d" % (label, high))
             - single(folder, estimate, codes.band, low, "%s_%d" % (label, low))) / (high - low)
    if local <= 0:
        raise spice.SimulationError("%s: frequency does not rise with the fine code" % label)

    top = tuning.CODES - 1
    periods = {band: 1 / table[(band, 0)] + (1 / table[(band, top)] - 1 / table[(band, 0)]) * codes.fine / top
               for band in candidates}
    bands = sorted(periods)
    band_gain = np.polyfit(bands, [1 / periods[band] for band in bands], 1)[0]
    ends = [single(folder, estimate, codes.band, code, "chord_%.0fmhz_%d" % (target / 1e6, code))
            for code in COUNT_FINE]
    chord = (ends[1] - ends[0]) / (COUNT_FINE[1] - COUNT_FINE[0])
    print("dco %.1f GHz: band %d, fine %d at %.4f GHz, local gain %.4g Hz (%.4f %%) a code, chord %.4g Hz, "
          "band gain %.4g Hz (%.3f %%) a band"
          % (target / 1e9, codes.band, codes.fine, codes.frequency / 1e9, local, local / codes.frequency * 100,
             chord, band_gain, band_gain / codes.frequency * 100))
    return {"band": codes.band, "fine": codes.fine, "frequency": codes.frequency, "local": local,
            "chord": chord, "band_gain": band_gain}


def linearised(lines):
    """Bandwidth and margin of the tracking loop at each frequency, sigma_t and count error sign."""
    for sigma in SIGMAS:
        exact = model.Loop(model.detector_gain(sigma), model.NORMALISED_GAIN,
                           model.NORMALISED_GAIN * model.INTEGRAL_RATIO, 1.0, REFERENCE_PERIOD)
        print("L(z) at sigma_t %.1f ps with Kp K_DCO / f exactly %.3g: bandwidth %.3f MHz, margin %.2f deg"
              % (sigma * 1e12, model.NORMALISED_GAIN, exact.bandwidth() / 1e6, exact.phase_margin()))

    results = {}
    for target, line in lines.items():
        frequency = line["frequency"]
        error = model.count_error(line["chord"] / frequency, frequency, COUNT_CODES, COUNT_CYCLES,
                                  REFERENCE_PERIOD, COUNT_STEP)
        for sign in (-1, 1):
            gain = model.tracking_gain(line["chord"] / frequency * (1 + sign * error))
            for sigma in SIGMAS:
                loop = model.tracking_loop(sigma, gain, line["local"] / frequency, REFERENCE_PERIOD)
                key = (target, sigma, sign)
                results[key] = (loop.bandwidth(), loop.phase_margin(), loop.crossover(), gain)
                print("L(z) at %.1f GHz, sigma_t %.1f ps, count error %+.2f %%: track_gain %d, "
                      "Kp K_DCO / f %.3g, crossover %.3f MHz, bandwidth %.3f MHz, margin %.2f deg"
                      % (target / 1e9, sigma * 1e12, sign * error * 100, gain,
                         gain * model.TRACK_GAIN_UNIT * line["local"] / frequency,
                         results[key][2] / 1e6, results[key][0] / 1e6, results[key][1]))
    return results


def describe(key):
    target, sigma, sign = key
    return "%.1f GHz, sigma_t %.1f ps, count error %s" % (target / 1e9, sigma * 1e12, "high" if sign > 0 else "low")


def model_deck(parameters, registers, vvp, osdi, stop):
    """The loop deck with this corner's parameters, registers, paths and stop time."""
    text = DECK.read_text()
    for name, value in parameters.items():
        text, count = re.subn(r"(?m)(^\.param .*\b%s=)\S+" % name, r"\g<1>%.10g" % value, text)
        if count != 1:
            raise spice.SimulationError("loop deck: parameter %s found %d times" % (name, count))
    arguments = " ".join('"+%s=%d"' % item for item in registers.items())
    replacements = [
        (r'sim_args=\[.*\]', 'sim_args=["%s" %s]' % (vvp, arguments)),
        (r"(?m)^pre_osdi .*$", "pre_osdi %s" % osdi),
        (r"(?m)^write .*$", "write model_loop.raw"),
        (r"(?m)^\.tran .*$", ".tran 5p %.6g 0 20p" % stop),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, lambda match: replacement, text)
        if count != 1:
            raise spice.SimulationError("loop deck: %r found %d times" % (pattern, count))
    return text


def split_code(code):
    whole = int(np.floor(code))
    fraction = int(round((code - whole) * 64))
    return (whole + 1, 0) if fraction == 64 else (whole, fraction)


def closed_loop(folder, line, dtc_delay, lsb, offset, vvp, osdi):
    """Short tracking run of the model at WORD from START_ERROR; returns compare times, errors and fine codes."""
    fc = WORD / REFERENCE_PERIOD
    code = line["fine"] + (fc - line["frequency"]) / line["local"]
    if not 0 <= code < tuning.CODES - 1:
        raise spice.SimulationError("model run: preset fine %.2f is out of range" % code)
    fine, fraction = split_code(code)
    gain = int(round(1 / (fc * lsb)))
    if not 0 < gain < 256:
        raise spice.SimulationError("DTC gain %d does not fit 8 bits" % gain)
    track_gain = model.tracking_gain(line["local"] / line["frequency"])
    parameters = {
        "fc": fc, "nword": WORD, "f_lock": line["frequency"], "band_lock": line["band"],
        "fine_lock": line["fine"], "band_gain": line["band_gain"], "fine_gain": line["local"],
        "dtc_delay": dtc_delay, "dtc_lsb": lsb, "detector_offset": offset, "start_error": START_ERROR,
    }
    registers = {
        "nint": int(WORD), "nfrac": int(round((WORD - int(WORD)) * 65536)), "gain": gain, "band": line["band"],
        "fine": fine, "fraction": fraction, "kp": track_gain, "gear": TRACKING_GEAR, "length": 32,
        "preset": PRESET_CYCLES,
    }
    stop = FIRST_EDGE + (COMPARES + 0.5) * REFERENCE_PERIOD
    vectors = spice.run(model_deck(parameters, registers, vvp, osdi, stop), folder, "model_loop", stop=stop)
    print("model run: N.f %g, band %d, preset fine %d + %d/64, DTC gain %d, track_gain %d"
          % (WORD, line["band"], fine, fraction, gain, track_gain))

    # compares start once the divider is released
    time = vectors["time"]
    edges = FIRST_EDGE + 5e-12 + REFERENCE_PERIOD * np.arange(COMPARES)
    held = np.interp(edges, time, vectors["v(hold)"]) > 0.5
    if not np.any(held):
        raise spice.SimulationError("model run: the divider was never held for its release")
    first = np.flatnonzero(held)[-1] + 1
    edges = edges[first:]
    errors = np.interp(edges, time, vectors["v(lag)"]) * 1e-12
    codes = sum(np.interp(edges + REFERENCE_PERIOD / 4, time, vectors["v(fine%d)" % bit]) * 2 ** bit
                for bit in range(8))
    gear = 2 * np.interp(edges, time, vectors["v(gear1)"]) + np.interp(edges, time, vectors["v(gear0)"])
    if np.any(np.abs(gear - TRACKING_GEAR) > 0.1):
        raise spice.SimulationError("model run: the logic left the tracking gear")
    if errors.size < 2 * LAST_COMPARES:
        raise spice.SimulationError("model run: %d compares after the release" % errors.size)
    return edges, errors, codes


def plot(edges, errors, codes, path):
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
    top.set_title("phase-domain model, N.f = %g, tracking gear" % WORD, fontsize=9)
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
    estimate = tuning.probe(folder / "dco")
    lines = {target: dco_line(target, folder / "dco", estimate) for target in TARGETS}
    dco_cpu = cpu_seconds()
    delays, dtc_delay, lsb = blocks.dtc_line(folder, vdd)
    print("dtc delays %s ps at codes %s: %.2f ps at code 0, lsb %.4f ps"
          % (", ".join("%.2f" % (delay * 1e12) for delay in delays), ", ".join(map(str, blocks.DTC_CODES)),
             dtc_delay * 1e12, lsb * 1e12))
    offset, window = blocks.detector(dtc_delay, folder, vdd)
    print("detector offset %.3f ps, metastable window %.3f ps" % (offset * 1e12, window * 1e12))
    transistor_cpu = cpu_seconds()
    print("cpu %.0f s in transistor runs (%.0f s of them DCO)" % (transistor_cpu, dco_cpu))

    # linearised loop
    results = linearised(lines)
    bandwidths = {key: value[0] for key, value in results.items()}
    margins = {key: value[1] for key, value in results.items()}
    worst = model.nearest_limit(bandwidths, *BANDWIDTH_LIMITS)
    narrowest = min(bandwidths, key=bandwidths.get)
    widest = max(bandwidths, key=bandwidths.get)
    least = model.lowest(margins)
    print("bandwidth nearest a limit at %s; narrowest at %s, widest at %s; least margin at %s"
          % (describe(worst), describe(narrowest), describe(widest), describe(least)))

    # closed loop
    edges, errors, codes = closed_loop(folder, lines[4.5e9], dtc_delay, lsb, offset, vvp, osdi)
    np.savez(folder / "model_loop.npz", time=edges, errors=errors, fine=codes)
    plot(edges, errors, codes, folder / "model_lock.png")
    limit = SETTLED_ERROR + lsb
    settled = model.settled_from(errors, limit)
    print("model run: first compare %.2f ps, mean of the last %d %.3f ps, largest of the last %d %.3f ps, "
          "within %.2f ps from compare %s on" % (errors[0] * 1e12, LAST_COMPARES, np.mean(errors[-LAST_COMPARES:]) * 1e12,
                                                  LAST_COMPARES, np.max(np.abs(errors[-LAST_COMPARES:])) * 1e12,
                                                  limit * 1e12, settled))
    print("cpu %.0f s in ngspice" % cpu_seconds())

    for target, line in lines.items():
        tag = "%.0f" % (target / 1e8)
        print("band_%s = %d" % (tag, line["band"]))
        print("fine_%s = %d" % (tag, line["fine"]))
        print("fine_gain_%s_pct = %.5f" % (tag, line["local"] / line["frequency"] * 100))
        print("band_gain_%s_pct = %.4f" % (tag, line["band_gain"] / line["frequency"] * 100))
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
    return 0


if __name__ == "__main__":
    spice.bench_main("model", main)
