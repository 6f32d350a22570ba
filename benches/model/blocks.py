import sys

import numpy as np

from mayvane import spice, stimulus
from mayvane.detector import balance, decisions
from mayvane.dtc import check_start, pair_delays, preset_lines, settled_start, slow_waves
from mayvane.waveform import crossings

PERIOD = 4e-9
START = 2e-9
BITS = 8
WARMUP = 1
SUPPLY = stimulus.stepped_ramp(200e-12, 2e-12, 300e-12)
SLOW_WAVES = slow_waves("xdtc", "i_dtc")

# codes that the words 18.25 and 4.0 to 5.0 GHz ask for lie between G/4 and G, G being 100 to 170
DTC_CODES = (0, 32, 64, 96, 128, 160)

# detector sweep at code 0: a coarse pass, then a fine one across the balance point
COARSE_LAGS = np.linspace(-30e-12, 30e-12, 13)
FINE_POINTS = 11
FAR_LAG = 10e-12
SLOW_MARGIN = 10e-12

# the options and step of the dtc bench, whose decks these are cut down from
OPTIONS = ("abstol=1e-10 chgtol=1e-17 trtol=1", "abstol=1e-10 chgtol=1e-18 trtol=1")
MAX_STEP = 50e-12


def common(codes, preset):
    """Reference, code bits, bias and DTC with the release cell on its output, the DTC's reference
    started at preset."""
    reference = [(0, "0")]
    for n in range(len(codes)):
        reference += (stimulus.edge(START + n * PERIOD, "0", "{vdd}")
                      + stimulus.edge(START + (n + 0.5) * PERIOD, "{vdd}", "0"))
    lines = ["* model bench, dtc and detector", spice.header()]
    lines += [
        "vsupply vdd 0 %s" % SUPPLY,
        "vdtc vdd_dtc 0 %s" % SUPPLY,
        "vref ref_in 0 %s" % stimulus.pwl(reference),
        "xref 0 vdd ref_in ref BUFx2_ASAP7_75t_R",
    ]
    lines += stimulus.code_sources(codes, START, PERIOD, BITS)

    lines += [
        ".include %s" % (spice.ROOT / "benches" / "dtc" / "bias.sp"),
        "xdtc ref code7 code6 code5 code4 code3 code2 code1 code0 i_dtc out vdd_dtc 0 dtc",
        "xlow 0 vdd low TIELOx1_ASAP7_75t_R",
        "xrelease out low low release_rst release_out release_out_b vdd 0 div_release",
        preset_lines("xdtc", "i_dtc", preset, codes[0]),
    ]
    return lines, reference


def detector_lines(data, inverse):
    return [
        "vdata d_in 0 %s" % stimulus.pwl(data),
        "vdata_b d_b_in 0 %s" % stimulus.pwl(inverse),
        "xdata 0 vdd d_in d BUFx2_ASAP7_75t_R",
        "xdata_b 0 vdd d_b_in d_b BUFx2_ASAP7_75t_R",
        "xsaff out d d_b q q_b vdd 0 saff",
    ]


def transient(options, saved, stop):
    return [".options %s" % options, ".save %s" % saved, ".tran 1p %g 0 %g uic" % (stop, MAX_STEP), ".end"]


def dtc_deck(codes, stop, options, preset):
    """DTC stepping through codes with the detector as its load, data leading every clock edge."""
    lines, reference = common(codes, preset)
    inverse = [(t, "{vdd}" if v == "0" else "0") for t, v in reference]
    lines += detector_lines(reference, inverse) + transient(options, " ".join(["v(ref) v(out)"] + SLOW_WAVES), stop)
    return "\n".join(lines) + "\n"


def detector_deck(lags, clock_delay, stop, options, preset):
    """Code 0 throughout, with the data edge of cycle n placed lags[n] after the expected clock edge."""
    lines, _ = common([0] * (len(lags) + WARMUP), preset)
    data, inverse = [(0, "0")], [(0, "{vdd}")]
    for n, lag in enumerate(lags, start=WARMUP):
        rise = START + n * PERIOD + clock_delay + lag
        data += stimulus.edge(rise, "0", "{vdd}") + stimulus.edge(rise + PERIOD / 2, "{vdd}", "0")
        inverse += stimulus.edge(rise, "{vdd}", "0") + stimulus.edge(rise + PERIOD / 2, "0", "{vdd}")
    lines += detector_lines(data, inverse)
    lines += transient(options, " ".join(["v(out) v(d) v(xsaff.set_b) v(xsaff.reset_b)"] + SLOW_WAVES), stop)
    return "\n".join(lines) + "\n"


def simulate(make, folder, name, stop):
    for attempt, options in enumerate(OPTIONS):
        try:
            return spice.run(make(options), folder, name if attempt == 0 else name + "_tight", stop=stop)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(OPTIONS) - 1:
                raise
            print("model: %s stopped short, repeated with %s" % (name, OPTIONS[attempt + 1]), file=sys.stderr)


def reference_start(folder):
    """Preset and settled state of the DTC's reference at code 0, from settle runs of the dtc deck."""
    def run(preset, stop, name):
        codes = [0] * (round((stop - START) / PERIOD) + 1)
        return simulate(lambda options: dtc_deck(codes, stop, options, preset), folder, name, stop)

    preset, target, runs = settled_start(run, SLOW_WAVES, START, PERIOD)
    print("model: dtc settled start after %d settle runs" % runs)
    return preset, target


def dtc_line(folder, vdd, start):
    """Delay at each of DTC_CODES, the delay at code 0 and the LSB of a straight line through them."""
    preset, target = start
    codes = [DTC_CODES[0]] * WARMUP + list(DTC_CODES)
    stop = START + len(codes) * PERIOD
    vectors = simulate(lambda options: dtc_deck(codes, stop, options, preset), folder, "dtc_codes", stop)
    check_start(vectors, SLOW_WAVES, target, START, PERIOD, "dtc_codes")
    time = vectors["time"]
    starts = START + np.arange(WARMUP, len(codes)) * PERIOD
    reference = crossings(time, vectors["v(ref)"], vdd / 2, "rise")
    reference = reference[reference >= starts[0] - PERIOD / 4]
    if reference.size != len(DTC_CODES):
        raise spice.SimulationError("dtc run: %d reference edges for %d codes" % (reference.size, len(DTC_CODES)))
    delays = pair_delays(reference, crossings(time, vectors["v(out)"], vdd / 2, "rise"), PERIOD / 2)
    lsb, _ = np.polyfit(np.array(DTC_CODES, dtype=float), delays, 1)
    if not lsb > 0:
        raise spice.SimulationError("dtc run: delay does not grow with the code")
    return delays, delays[0], lsb


def detector_pass(requested, clock_delay, folder, name, vdd, start):
    preset, target = start
    stop = START + (len(requested) + WARMUP) * PERIOD
    vectors = simulate(lambda options: detector_deck(requested, clock_delay, stop, options, preset), folder, name,
                       stop)
    check_start(vectors, SLOW_WAVES, target, START, PERIOD, name)
    time = vectors["time"]
    starts = START + np.arange(WARMUP, len(requested) + WARMUP) * PERIOD
    clocks = pair_delays(starts, crossings(time, vectors["v(out)"], vdd / 2, "rise"), PERIOD / 2) + starts
    data = pair_delays(starts - PERIOD / 4, crossings(time, vectors["v(d)"], vdd / 2, "rise"), PERIOD / 2)
    data += starts - PERIOD / 4
    verdicts, resolution = decisions(time, vectors["v(xsaff.set_b)"], vectors["v(xsaff.reset_b)"], clocks, vdd,
                                     PERIOD / 4)
    return data - clocks, verdicts, resolution


def detector(clock_delay, folder, vdd, start):
    """Offset and metastable window of the detector clocked by the DTC at code 0."""
    lags, verdicts, resolution = detector_pass(COARSE_LAGS, clock_delay, folder, "detector_coarse", vdd, start)
    shift = np.mean(lags - COARSE_LAGS)
    low = np.max(lags[verdicts == 1], initial=-np.inf)
    high = np.min(lags[verdicts == -1], initial=np.inf)
    if not np.isfinite(low) or not np.isfinite(high):
        raise spice.SimulationError("the coarse detector sweep never crosses balance")
    low, high = min(low, high), max(low, high)
    found = detector_pass(np.linspace(low, high, FINE_POINTS) - shift, clock_delay, folder, "detector_fine", vdd,
                          start)
    lags, verdicts, resolution = (np.concatenate(pair) for pair in zip((lags, verdicts, resolution), found))

    offset, _ = balance(lags, verdicts, resolution, np.max(resolution[np.isfinite(resolution)]) / 2)
    far = np.abs(lags - offset) >= FAR_LAG
    if np.count_nonzero(far) < 4:
        raise spice.SimulationError("detector sweep has too few points %.0f ps from balance" % (FAR_LAG * 1e12))
    typical = np.median(resolution[far])
    return balance(lags, verdicts, resolution, typical + SLOW_MARGIN)
