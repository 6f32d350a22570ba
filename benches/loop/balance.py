from pathlib import Path

import numpy as np

from mayvane import spice, stimulus
from mayvane.detector import balance, decisions
from mayvane.dtc import check_start, pair_delays, preset_lines, settled_start, slow_waves
from mayvane.loop import dtc_code, word_parts
from mayvane.waveform import MeasurementError, crossings

HERE = Path(__file__).resolve().parent

PERIOD = 4e-9
START = 2e-9
WARMUP = 1
MAX_STEP = 50e-12
SEED = 7
DTC_WAVES = slow_waves("xdtc", "i_dtc")
# the reference's source edge is centred on START, so its rise begins half an edge before
FIRST_EDGE = START - stimulus.EDGE / 2

# data lags asked for about each code's clock edge: a coarse pass, then a fine one across its split
COARSE_LAGS = np.linspace(-4e-12, 4e-12, 5)
FINE_POINTS = 7
CALIBRATION_LAG = 200e-12


def loop_codes(word, gain):
    """DTC codes of one modulator cycle at word N.f, as rtl/modulator.sv forms them."""
    if not isinstance(word, (int, float, np.floating)) or not np.isfinite(word):
        raise MeasurementError("word %r is not a number" % (word,))
    fraction = word_parts(word)[1]
    if not 0 < fraction < 65536:
        raise MeasurementError("word %r has no fraction for the DTC to cancel" % (word,))
    if not isinstance(gain, (int, np.integer)) or not 0 < gain < 256:
        raise MeasurementError("gain %r is not an 8-bit code" % (gain,))
    cycle = 65536 // np.gcd(fraction, 65536)
    return [dtc_code(word, gain, step) for step in range(1, cycle + 1)]


def code_drive(codes, kit):
    """Code bits behind the kit driver, code n's bits changing on the reference's fall 1.5 periods before edge n."""
    if not codes:
        raise MeasurementError("no codes to drive")
    words = [stimulus.bits(code, 8) for code in codes]
    lines = []
    for bit in range(7, -1, -1):
        changes = [(START + (n - 1.5) * PERIOD, word[bit]) for n, word in enumerate(words[1:], start=1)]
        lines.append(kit.ramp("code%d" % bit, changes, words[0][bit]))
    return lines


def deck(codes, lags, clock_delays, data_delay, stop, kit, preset=None):
    """Code n in force at reference edge n, with the data edge lags[n] after that edge's expected clock,
    and the DTC's reference started at preset where one is given."""
    reference, data = [(0, "0")], [(0, "0")]
    for n, (lag, delay) in enumerate(zip(lags, clock_delays)):
        rise = START + n * PERIOD
        reference += stimulus.edge(rise, "0", "{vdd}") + stimulus.edge(rise + PERIOD / 2, "{vdd}", "0")
        at = rise + delay + lag - data_delay
        data += stimulus.edge(at, "0", "{vdd}") + stimulus.edge(at + PERIOD / 2, "{vdd}", "0")
    return "\n".join(
        ["* loop detector balance", spice.header().rstrip(),
         "vref ref_src 0 %s" % stimulus.pwl(reference),
         "vfo fo_src 0 %s" % stimulus.pwl(data)]
        + code_drive(codes, kit)
        + [".include %s" % (HERE / "balance.sp")]
        + ([preset_lines("xdtc", "i_dtc", preset, codes[0])] if preset is not None else [])
        + [".save v(ref) v(dtc_out) v(div_out) v(xsaff.set_b) v(xsaff.reset_b) %s" % " ".join(DTC_WAVES),
           ".tran 1p %g 0 %g uic" % (stop, MAX_STEP), ".end", ""])


def settle(folder, kit, code):
    """Preset and settled state of the DTC's reference in this deck, at a code held from the start."""
    def run(preset, stop, name):
        count = int(np.ceil((stop - START) / PERIOD)) + 1
        text = deck([code] * count, [CALIBRATION_LAG] * count, [0.0] * count, 0.0, stop, kit, preset)
        return spice.run(text, folder, name, stop=stop)

    spent = spice.cpu_seconds()
    preset, target, runs = settled_start(run, DTC_WAVES, FIRST_EDGE, PERIOD)
    print("balance settled start at code %d: %d settle runs, %.1f CPU-s" % (code, runs, spice.cpu_seconds() - spent))
    return preset, target


def sweep(folder, name, vdd, kit, codes, lags, clock_delays, data_delay, start):
    """Clock and data edges from their sources' edges, lags (div_out minus dtc_out), decisions and
    resolution times, one for each code given, from the DTC's settled start."""
    codes = [codes[0]] * WARMUP + list(codes)
    lags = [CALIBRATION_LAG] * WARMUP + list(lags)
    clock_delays = [clock_delays[0]] * WARMUP + list(clock_delays)
    stop = START + len(codes) * PERIOD
    spent = spice.cpu_seconds()
    vectors = spice.run(deck(codes, lags, clock_delays, data_delay, stop, kit, start[0]), folder, name, stop=stop)
    error = check_start(vectors, DTC_WAVES, start[1], FIRST_EDGE, PERIOD, name)
    print("%s: %.1f CPU-s, DTC start within %s uV of settled" % (name, spice.cpu_seconds() - spent,
                                                                 " ".join("%.1f" % (value * 1e6) for value in error)))
    time = vectors["time"]
    starts = START + np.arange(len(codes)) * PERIOD
    clocks = pair_delays(starts, crossings(time, vectors["v(dtc_out)"], vdd / 2, "rise"), PERIOD / 2) + starts
    data = pair_delays(starts - PERIOD / 4, crossings(time, vectors["v(div_out)"], vdd / 2, "rise"),
                       PERIOD / 2) + starts - PERIOD / 4
    verdicts, resolution = decisions(time, vectors["v(xsaff.set_b)"], vectors["v(xsaff.reset_b)"], clocks, vdd,
                                     PERIOD / 4)
    keep = slice(WARMUP, None)
    return (clocks - starts)[keep], (data - starts)[keep], (data - clocks)[keep], verdicts[keep], resolution[keep]


def code_balances(codes, lags, verdicts, resolution):
    """Balance (error at which the detector decides each way equally) of each code, and their mean over
    the codes as the loop uses them."""
    codes = np.asarray(codes)
    lags = np.asarray(lags, dtype=float)
    verdicts = np.asarray(verdicts)
    resolution = np.asarray(resolution, dtype=float)
    if codes.ndim != 1 or not codes.shape == lags.shape == verdicts.shape == resolution.shape or codes.size == 0:
        raise MeasurementError("codes, lags, decisions and resolution times must be equal and not empty")
    found = {}
    for code in np.unique(codes):
        mine = codes == code
        finite = resolution[mine][np.isfinite(resolution[mine])]
        if finite.size == 0:
            raise MeasurementError("code %d: no decision resolved" % code)
        # only the offset is used, so any bound that some points exceed serves
        found[int(code)], _ = balance(lags[mine], verdicts[mine], resolution[mine], np.median(finite) / 2)
    return found


def fine_brackets(codes, asked, measured, verdicts):
    """Lags for the fine pass of each code, spanning the split that the coarse pass found.

    The lags are asked for, so the coarse pass's mean difference between
    measured and asked lags is taken off.
    """
    codes = np.asarray(codes)
    asked = np.asarray(asked, dtype=float)
    measured = np.asarray(measured, dtype=float)
    verdicts = np.asarray(verdicts)
    if codes.ndim != 1 or not codes.shape == asked.shape == measured.shape == verdicts.shape or codes.size == 0:
        raise MeasurementError("codes, lags and decisions must be equal and not empty")
    if not np.all(np.isfinite(measured)):
        raise MeasurementError("a coarse lag is missing")
    shift = float(np.mean(measured - asked))
    brackets = {}
    for code in sorted(set(codes.tolist())):
        mine = codes == code
        plus = measured[mine][verdicts[mine] == 1]
        minus = measured[mine][verdicts[mine] == -1]
        if plus.size == 0 or minus.size == 0:
            raise MeasurementError("code %d: the coarse sweep never crosses balance" % code)
        low, high = sorted((plus.max(), minus.min()))
        brackets[int(code)] = np.linspace(low, high, FINE_POINTS) - shift
    return brackets


def loop_balance(word, gain, folder, vdd, kit):
    """Detector balance at each DTC code that the loop uses at word, and their mean over a modulator cycle."""
    codes = loop_codes(word, gain)
    used = sorted(set(codes))

    # one settled state serves every sweep, its codes moving it by a few microvolts
    start = settle(folder / "balance_settle", kit, int(round(np.mean(codes))))

    # the clock edge of each code, and the data path's delay
    delays, data, _, _, _ = sweep(folder, "balance_calibration", vdd, kit, used, [CALIBRATION_LAG] * len(used),
                                     [0.0] * len(used), 0.0, start)
    clock = dict(zip(used, delays))
    data_delay = float(np.mean(data - CALIBRATION_LAG))

    rng = np.random.default_rng(SEED)
    record = {"codes": [], "lags": [], "verdicts": [], "resolution": []}
    bracket = {code: COARSE_LAGS for code in used}
    for name in ("balance_coarse", "balance_fine"):
        # codes in the loop's order, the lags of each shuffled so that the latch's last decision varies
        order = {code: list(rng.permutation(bracket[code])) for code in used}
        asked_codes, asked_lags = [], []
        while any(order.values()):
            for code in codes:
                if order.get(code):
                    asked_codes.append(code)
                    asked_lags.append(order[code].pop())
            order = {code: order[code] for code in used}
        _, _, measured, verdicts, resolution = sweep(folder, name, vdd, kit, asked_codes, asked_lags,
                                                     [clock[c] for c in asked_codes], data_delay, start)
        record["codes"] += asked_codes
        record["lags"] += list(measured)
        record["verdicts"] += list(verdicts)
        record["resolution"] += list(resolution)
        if name == "balance_coarse":
            bracket = fine_brackets(asked_codes, asked_lags, measured, verdicts)

    found = code_balances(record["codes"], record["lags"], record["verdicts"], record["resolution"])
    mean = float(np.mean([found[code] for code in codes]))
    return found, mean, record
