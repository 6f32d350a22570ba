import os
import resource
import sys

import numpy as np

from benches.loop import deck
from mayvane import loop as measure
from mayvane import spice, waveform

# Each block is a behavioural stand-in from model/standins.sp or its
# transistor cell; a transistor block's leaves must be in the bench's cell
# list. MAYVANE_LOOP_BLOCKS="dco=transistor,dtc=transistor" overrides this.
BLOCKS = {
    "dco": "standin",
    "divider": "standin",
    "dtc": "standin",
    "saff": "standin",
    "dco_counter": "standin",
}

STANDIN_DCO = {"f0": 7.7e9, "band_step": 0.0417, "fine_step": 4e-4}
STANDIN_DTC = {"d0": 20e-12, "lsb": 1.65e-12}

# the figures come from WORD; MAYVANE_LOOP_CHECK="18" adds check runs at other words
WORD = 18.25
PHASE_ERROR = -30e-12
TRACK_GAIN = 8
FIRST_GEAR = 1
GEAR_LENGTH = 32
STOP = 1000e-9
STEP = 4e-12
LAST_CYCLES = 20

# sequencer timing, in reference edges after reset release
PRESET_CYCLES = 16
RELEASE_EDGE = PRESET_CYCLES
FIRST_COMPARE = PRESET_CYCLES + 1


def selection():
    blocks = dict(BLOCKS)
    for item in filter(None, os.environ.get("MAYVANE_LOOP_BLOCKS", "").split(",")):
        name, _, choice = item.partition("=")
        if name not in blocks or choice not in ("standin", "transistor"):
            raise spice.SimulationError("MAYVANE_LOOP_BLOCKS: cannot read %r" % item)
        blocks[name] = choice
    return blocks


def built(product, sources):
    """A build product that exists and is newer than its sources."""
    path = spice.ROOT / product
    if not path.exists():
        raise spice.SimulationError("%s is missing: run make rtl model" % product)
    newest = max(source.stat().st_mtime for source in sources)
    if path.stat().st_mtime < newest:
        raise spice.SimulationError("%s is older than its sources: run make rtl model" % product)
    return path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def dtc_table(blocks, osdi, folder, vdd):
    """Delay at code 0 and the LSB, from the DTC as chosen."""
    codes = [0, 255, 0, 255, 128]
    vectors = spice.run(deck.dtc_sweep("dtc_table", blocks, osdi, codes, dtc_parameters(), STEP),
                        folder, "dtc_table", stop=deck.REFERENCE_DELAY + 6 * deck.REFERENCE_PERIOD)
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


def dco_table(blocks, osdi, folder, vdd, target):
    """Frequency of the DCO as chosen at fine 64 and 192 in every band."""
    dwell = 3e-9
    codes = [(band, fine) for band in range(64) for fine in (64, 192)]
    vectors = spice.run(deck.dco_sweep("dco_table", blocks, osdi, codes, dwell, dco_parameters(0.0, target), STEP),
                        folder, "dco_table", stop=len(codes) * dwell)
    time = vectors["time"]
    return np.array([
        waveform.frequency(time, vectors["v(tap)"], vdd / 2, start=(k + 1 / 3) * dwell,
                           stop=(k + 1) * dwell) for k in range(len(codes))]).reshape(64, 2)


def dco_preset(table, target):
    """Band whose fine code for the target is nearest mid-range, and that code."""
    slope = (table[:, 1] - table[:, 0]) / 128
    fine = 64 + (target - table[:, 0]) / slope
    band = int(np.argmin(np.abs(fine - 128)))
    if not 0 <= fine[band] <= 255:
        raise spice.SimulationError("DCO table: %.4g Hz is out of range" % target)
    print("dco preset band %d fine %.1f, %.4f to %.4f GHz over fine 64 to 192"
          % (band, fine[band], table[band, 0] / 1e9, table[band, 1] / 1e9))
    return band, int(round(fine[band]))


def dco_parameters(phase, target):
    values = dict(STANDIN_DCO, fc=target, phase0=phase)
    return " ".join("%s=%.10g" % item for item in values.items())


def dtc_parameters():
    return " ".join("%s=%.10g" % item for item in STANDIN_DTC.items())


def reference_edge(index):
    """Reference crossing at vdd/2 of the given edge after reset release."""
    release = deck.RESET_RELEASE + deck.EDGE / 2
    first = int(np.ceil((release - deck.REFERENCE_DELAY) / deck.REFERENCE_PERIOD))
    return deck.REFERENCE_DELAY + deck.EDGE / 2 + (first + index) * deck.REFERENCE_PERIOD


def initial_phase(blocks, osdi, vvp, folder, vdd, word, preset, gain, dtc_low, dtc_lsb):
    """Phase of the stand-in DCO at time 0 that puts the first divider edge PHASE_ERROR off.

    A start run up to the first compare, with the phase at zero, gives the
    DCO's edges at the preset; the codes do not depend on its phase until
    the loop closes, so the whole start shifts with it.
    """
    fraction = word - int(word)
    first_code = int(np.floor(gain * (1 - fraction) + 0.5)) if fraction else 0
    target = reference_edge(FIRST_COMPARE) + dtc_low + first_code * dtc_lsb + PHASE_ERROR
    stop = reference_edge(FIRST_COMPARE) - deck.REFERENCE_PERIOD / 4
    vectors = run_logic(blocks, osdi, vvp, folder, word, preset, gain, 0.0, stop, "loop_start")
    time = vectors["time"]
    edges = waveform.crossings(time, vectors["v(tap)"], vdd / 2, "rise")
    edges = edges[edges > reference_edge(RELEASE_EDGE - 8)]
    if edges.size < 100:
        raise spice.SimulationError("start run: too few DCO edges after the preset")
    period, start = np.polyfit(np.arange(edges.size), edges, 1)
    phase = (target - start) / period
    release = reference_edge(RELEASE_EDGE) + dtc_low + (gain if fraction else 0) * dtc_lsb
    lead = (target - (int(word) - 1) * period) - release
    if not 0 < lead < period:
        raise spice.SimulationError("start run: the first DCO edge after the release is not the one counted")
    print("start run: DCO period %.3f ps at the preset, first edge %.1f ps after the release"
          % (period * 1e12, lead * 1e12))
    return -(phase % 1.0)


def run_logic(blocks, osdi, vvp, folder, word, preset, gain, phase, stop, name):
    registers = {
        "nint": int(word), "nfrac": int(round((word - int(word)) * 65536)), "gain": gain,
        "band": preset[0], "fine": preset[1], "kp": TRACK_GAIN, "gear": FIRST_GEAR,
        "length": GEAR_LENGTH,
    }
    target = word / deck.REFERENCE_PERIOD
    text = deck.loop(name, blocks, osdi, vvp, registers, dco_parameters(phase, target),
                     dtc_parameters(), stop, STEP)
    return spice.run(text, folder, name, stop=stop)


def closed_loop(blocks, osdi, vvp, folder, vdd, word, preset, gain, phase):
    name = "loop_%s" % ("%.4f" % word).replace(".", "_")
    vectors = run_logic(blocks, osdi, vvp, folder, word, preset, gain, phase, STOP, name)
    return analyse(vectors, vdd, word / deck.REFERENCE_PERIOD)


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
    fine = measure.bus(time, [vectors["v(fine%d)" % k] for k in range(7, -1, -1)], clock + 1e-9, vdd)
    gear = measure.bus(time, [vectors["v(gear1)"], vectors["v(gear0)"]], clock + 1e-9, vdd)
    starts = divider[divider < time[-1] - 1e-9]
    ratios = 16 + measure.bus(time, [vectors["v(p%d)" % k] for k in range(3, -1, -1)], starts[:-1], vdd)
    counts = measure.divider_counts(starts, dco, 1 / target)
    return {
        "time": clock, "errors": errors, "decisions": decisions, "fine": fine, "gear": gear,
        "counts": counts, "ratios": ratios,
    }


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    for word, result in results.items():
        style = {"linewidth": 1.0} if word == WORD else {"linewidth": 0.8, "alpha": 0.6}
        label = "N.f = %g" % word
        top.plot(result["time"] * 1e9, result["errors"] * 1e12, label=label, **style)
        bottom.step(result["time"] * 1e9, result["fine"], where="post", label=label, **style)
    top.set_ylabel("detector error (ps)")
    top.axhline(0, color="grey", linewidth=0.5)
    top.legend(loc="upper right")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    env = spice.corner()
    folder = env["dir"]
    vdd = env["vdd"]
    blocks = selection()
    print("blocks: " + ", ".join("%s %s" % item for item in blocks.items()))
    vvp = built("build/rtl/pll_cosim.vvp",
                list((spice.ROOT / "rtl").glob("*.sv")) + [spice.ROOT / "rtl" / "sim" / "pll_cosim.sv"])
    osdi = built("build/model/dco.osdi", [spice.ROOT / "model" / "dco.va"])

    dtc_low, dtc_lsb = dtc_table(blocks, osdi, folder, vdd)
    words = [WORD] + [float(w) for w in filter(None, os.environ.get("MAYVANE_LOOP_CHECK", "").split(","))]
    table = dco_table(blocks, osdi, folder, vdd, WORD / deck.REFERENCE_PERIOD)
    results = {}
    for word in words:
        target = word / deck.REFERENCE_PERIOD
        gain = int(round(1 / (target * dtc_lsb)))
        if gain > 255:
            raise spice.SimulationError("DTC gain %d does not fit 8 bits" % gain)
        preset = dco_preset(table, target)
        phase = 0.0
        if blocks["dco"] == "standin":
            phase = initial_phase(blocks, osdi, vvp, folder, vdd, word, preset, gain, dtc_low, dtc_lsb)
        result = closed_loop(blocks, osdi, vvp, folder, vdd, word, preset, gain, phase)
        results[word] = result
        errors = result["errors"]
        try:
            settled = "%.0f ns" % (measure.settle_time(result["time"], errors, 5e-12) * 1e9)
        except waveform.MeasurementError as error:
            settled = "never (%s)" % error
        print("word %g: gain %d, first detector error %.2f ps, settled within 5 ps from %s, "
              "last gear %d" % (word, gain, errors[0] * 1e12, settled, result["gear"][-1]))
        print("word %g: lock error %.3f ps, count errors %d, sign errors %d over %d cycles" % (
            word, measure.lock_error(errors, LAST_CYCLES) * 1e12,
            measure.count_errors(result["counts"], result["ratios"]),
            measure.sign_errors(errors, result["decisions"]), errors.size))
    np.savez(folder / "loop.npz", **{"%s_%g" % (key, word): value
                                     for word, result in results.items() for key, value in result.items()})
    plot(results, folder / "lock_transient.png")
    print("cpu %.0f s in ngspice" % cpu_seconds())

    # the loop rows judge transistors, so a run with any stand-in prints its figures under other names
    prefix = "" if set(blocks.values()) == {"transistor"} else "standin_"
    result = results[WORD]
    print("%slock_error_ps = %.3f" % (prefix, measure.lock_error(result["errors"], LAST_CYCLES) * 1e12))
    print("%scount_errors = %d" % (prefix, measure.count_errors(result["counts"], result["ratios"])))
    print("%ssign_errors = %d" % (prefix, measure.sign_errors(result["errors"], result["decisions"])))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
