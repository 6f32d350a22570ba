from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import numpy as np

from mayvane import driver, model, registers, spice, spur
from mayvane.dtc import pair_delays
from mayvane.model_deck import FIRST_EDGE, REFERENCE_PERIOD, logged, model_deck, split_code, word_registers
from mayvane.waveform import MeasurementError, crossings

HERE = Path(__file__).resolve().parent
DECK = HERE / "spur_dtc.sp"

# DTC codes of the table: zero, every single bit, every bit but one and full scale, which set each bit's
# weight at both ends of the range, with the first codes closer for the knee
TABLE_CODES = (0, 1, 2, 4, 8, 16, 32, 63, 64, 127, 128, 191, 223, 239, 247, 251, 253, 254, 255)

# Cycles at code 255 from power-up while the switched-capacitor reference settles; the last
# SETTLED_CYCLES of them must agree within SETTLED_SPREAD. At slow it removes about a quarter of its
# error a cycle, and after 16 cycles the delay still moved 0.05 ps a cycle.
WARMUP = 24
WARMUP_CODE = 255
SETTLED_CYCLES = 3
SETTLED_SPREAD = 0.05e-12
START = 2e-9
EDGE = 20e-12
DTC_STEP = 50e-12

# words from 1/64 to 1/4 off each integer from 16 to 20, in steps of 1/128 for the linear sweep
LOW, HIGH = 16, 20
STEPS = 128
RUN_WORDS = (19 + 1 / 64, 19 + 63 / 64)

# model runs in tracking with the calibration from the port's gain: CALIBRATION_CYCLES for it to
# settle, then the window, at least two of the word's residue periods and WINDOW_CYCLES, so that a
# drift over it stands apart from the lowest line
CALIBRATION_CYCLES = 1024
WINDOW_CYCLES = 256
PRESET_CYCLES = 2
TRACKING_GEAR = 3
REPORT = 64
SAVED = "v(phase) v(hold) v(lag)"

# sigma_t at both ends of the window the loop is designed for, as the bandwidth row takes it
SIGMAS = (1.6e-12, 2.9e-12)


def code_lines(codes, kit):
    """Code n is used at reference edge n, so its bits change on the falling edge 1.5 cycles before,
    through the kit buffer's measured edge and resistance."""
    lines = []
    for bit in range(spur.BITS - 1, -1, -1):
        changes = [(START + (n - 1.5) * REFERENCE_PERIOD - kit.edge / 2, codes[n] >> bit & 1)
                   for n in range(1, len(codes))]
        lines.append(kit.ramp("code%d" % bit, changes, codes[0] >> bit & 1, ground="0"))
    return lines


def dtc_deck(codes, stop, kit):
    reference = [(0, "0")]
    for n in range(len(codes)):
        start = START + n * REFERENCE_PERIOD
        reference += [(start - EDGE / 2, "0"), (start + EDGE / 2, "{vdd}"),
                      (start + REFERENCE_PERIOD / 2 - EDGE / 2, "{vdd}"), (start + REFERENCE_PERIOD / 2 + EDGE / 2, "0")]
    lines = ["* model bench, dtc codes of the spur's table", spice.header().rstrip(), ".include %s" % DECK,
             "vref ref_in 0 pwl(%s)" % " ".join("%.6g %s" % point for point in reference)]
    lines += code_lines(codes, kit)

    # the detector's data leads every clock edge, so that every decision is made
    drive = driver.Driver(edge=EDGE, resistance=kit.resistance)
    rises = [START + n * REFERENCE_PERIOD - EDGE / 2 for n in range(len(codes))]
    data = [(t, 1) for t in rises] + [(t + REFERENCE_PERIOD / 2, 0) for t in rises]
    lines += [drive.ramp("d", data, 0, ground="0"), drive.ramp("d_b", [(t, 1 - bit) for t, bit in data], 1, ground="0")]
    lines += [".tran 1p %g 0 %g uic" % (stop, DTC_STEP), ".end", ""]
    return "\n".join(lines)


def dtc_law(folder, vdd, kit):
    """The DTC's law from its delays at TABLE_CODES on transistors, after the reference has settled."""
    codes = [WARMUP_CODE] * WARMUP + list(TABLE_CODES)
    stop = START + len(codes) * REFERENCE_PERIOD
    vectors = spice.run(dtc_deck(codes, stop, kit), folder, "spur_dtc", stop=stop)
    time = vectors["time"]
    starts = START + np.arange(len(codes)) * REFERENCE_PERIOD
    reference = crossings(time, vectors["v(ref)"], vdd / 2, "rise")
    if reference.size != len(codes):
        raise spice.SimulationError("spur dtc run: %d reference edges for %d cycles" % (reference.size, len(codes)))
    if np.max(np.abs(reference - starts)) > REFERENCE_PERIOD / 4:
        raise spice.SimulationError("spur dtc run: reference edges away from their cycles")
    delays = pair_delays(reference, crossings(time, vectors["v(out)"], vdd / 2, "rise"), REFERENCE_PERIOD / 2)
    spread = np.ptp(delays[WARMUP - SETTLED_CYCLES:WARMUP])
    if spread > SETTLED_SPREAD:
        raise spice.SimulationError("spur dtc run: the reference is still settling, the last %d warm-up delays spread "
                                    "%.3f ps" % (SETTLED_CYCLES, spread * 1e12))
    measured = delays[WARMUP:]
    law = spur.fit_law(np.array(TABLE_CODES), measured)
    residual = measured - law.table(np.array(TABLE_CODES))
    print("spur dtc: warm-up at code %d settled within %.3f ps over its last %d cycles; delays %s ps at codes %s"
          % (WARMUP_CODE, spread * 1e12, SETTLED_CYCLES, ", ".join("%.3f" % (value * 1e12) for value in measured),
             ", ".join(map(str, TABLE_CODES))))
    print("spur dtc law: %.3f ps at code 0, line %.4f ps a code, bit excess %s ps, square %+.3f, cube %+.3f, knee "
          "%+.3f ps; largest residual at the measured codes %.3f ps"
          % (law.delay * 1e12, law.lsb * 1e12, ", ".join("%+.3f" % (value * 1e12) for value in law.bits),
             law.square * 1e12, law.cube * 1e12, law.knee * 1e12, np.max(np.abs(residual)) * 1e12))
    return law, np.max(np.abs(residual))


def sweep_words():
    """Words from 1/64 to 1/4 off each integer from LOW to HIGH, in steps of 1/STEPS."""
    words = set()
    for whole in range(LOW, HIGH + 1):
        for step in range(STEPS // 64, STEPS // 4 + 1):
            words.update(word for word in (whole + step / STEPS, whole - step / STEPS) if LOW < word < HIGH)
    return sorted(words)


def nearest_line(lines, frequency):
    return lines[min(lines, key=lambda target: abs(target - frequency))]


def loop_at(lines, word, sigma):
    """The linearised tracking loop at word, with the gain and delay of the lock line nearest it."""
    line = nearest_line(lines, word / REFERENCE_PERIOD)
    dco_gain = line["local"] / line["frequency"]
    return model.tracking_loop(sigma, model.tracking_gain(dco_gain), dco_gain, REFERENCE_PERIOD, line["delay"])


def rest_points(table, lines, word):
    """The linearised loop at each of SIGMAS with the calibration's rest point (G, H in codes) in it."""
    points = []
    for sigma in SIGMAS:
        loop = loop_at(lines, word, sigma)
        points.append((loop,) + spur.calibrated(table, word, REFERENCE_PERIOD, lambda f: 1 / (1 + loop.open_loop(f))))
    return points


def predict(table, points, word):
    """Offsets of the word's lines and the largest amplitude (s) of each at the output over the loops of
    points, each with the calibration at its rest point."""
    tones = []
    for loop, gain, square in points:
        offsets, found = spur.output_tones(table, word, REFERENCE_PERIOD, *spur.register_values(gain, square),
                                           loop.closed_loop)
        tones.append(found)
    return offsets, np.max(tones, axis=0)


def preset(fit, frequency):
    """Band whose fitted fine code for frequency lies nearest code 128, and that code."""
    codes = {}
    for band in range(64):
        try:
            codes[band] = fit.fine_for(band, frequency)
        except MeasurementError:
            continue
    if not codes:
        raise spice.SimulationError("no band of the DCO fit reaches %.4f GHz" % (frequency / 1e9))
    band = min(codes, key=lambda key: abs(codes[key] - model.MID_CODE))
    return band, codes[band]


def tag(word):
    """N.f as its whole part, numerator and denominator, 19_1_64 for 19 + 1/64."""
    whole = int(word)
    part = Fraction(round((word - whole) * (1 << spur.FRACTION_BITS)), 1 << spur.FRACTION_BITS)
    return "%d_%d_%d" % (whole, part.numerator, part.denominator)


def model_run(folder, fit, lines, law, offset, word, vvp, osdi):
    """Spur of the model's output at word with the calibration on: the worst line in dBc, its offset,
    G and H over the window, and the edge at which the calibration settled (None if it did not)."""
    fc = word / REFERENCE_PERIOD
    band, code = preset(fit, fc)
    fine, fraction = split_code(code)
    dco_gain = nearest_line(lines, fc)["local"] / nearest_line(lines, fc)["frequency"]
    table = law.table()
    parameters = dict(fit.parameters(), fc=fc, nword=word, detector_offset=offset, start_error=0.0,
                      count_phase=0.0, **law.parameters())
    port = int(round((spur.CODES - 1) / (fc * (table[-1] - table[0]))))
    values = dict(word_registers(word), gain=port, band=band, fine=fine, fraction=fraction,
                  kp=model.tracking_gain(dco_gain), gear=TRACKING_GEAR, length=32, preset=PRESET_CYCLES, cold=0,
                  lms=1, events=1, report=REPORT)
    cycles = spur.pattern_period(word)
    window = cycles * max(2, -(-WINDOW_CYCLES // cycles))
    stop = FIRST_EDGE + (PRESET_CYCLES + CALIBRATION_CYCLES + window + 0.5) * REFERENCE_PERIOD
    label = "spur_%s" % tag(word)
    vectors = spice.run(model_deck(parameters, values, vvp, osdi, stop, label, saved=SAVED), folder, label, stop=stop)

    events, reads = logged(folder, label)
    start = stop - 0.5 * REFERENCE_PERIOD - window * REFERENCE_PERIOD
    first = (start - FIRST_EDGE) / REFERENCE_PERIOD
    settled = [edge for edge, value in registers.history(reads, registers.CALIBRATION)
               if registers.calibration(value)["settled"]]
    gains = [value / spur.GAIN_UNIT for edge, value in registers.history(reads, registers.DTC_GAIN) if edge >= first]
    squares = [(value - (1 << 16 if value & 0x8000 else 0)) / spur.GAIN_UNIT
               for edge, value in registers.history(reads, registers.DTC_SQUARE) if edge >= first]
    flags = registers.calibration(registers.last(reads, registers.CALIBRATION))
    if not gains or not squares:
        raise spice.SimulationError("%s: no register reads in the window" % label)
    losses = [edge for edge, event in events if event in ("loss", "timeout")]

    offsets = spur.line_offsets(word, REFERENCE_PERIOD)
    tones = spur.phase_tones(vectors["time"], vectors["v(phase)"], start, window, REFERENCE_PERIOD, offsets) / fc
    levels = spur.dbc(np.maximum(tones, 1e-18), fc)
    index = int(np.argmax(levels))
    print("spur run at N.f %.6f: band %d, preset fine %.2f, port gain %d, track_gain %d; calibration settled at "
          "edge %s, flags %s, losses at %s; over the %d-cycle window G %.3f to %.3f, H %.3f to %.3f; worst line "
          "%.2f dBc at %.3f MHz, fundamental %.2f dBc at %.3f MHz"
          % (word, band, code, port, values["kp"], settled[0] if settled else "none",
             ", ".join("%s %d" % item for item in flags.items()), losses or "none", window, min(gains), max(gains),
             min(squares), max(squares), levels[index], offsets[index] / 1e6, levels[0], offsets[0] / 1e6))
    return {"dbc": float(levels[index]), "offset": float(offsets[index]), "tones": tones,
            "gain": float(np.mean(gains)), "square": float(np.mean(squares)),
            "range": ((min(gains), max(gains)), (min(squares), max(squares))),
            "settled": settled[0] if settled else None, "window": window}


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: job(), jobs))


def measure(folder, vdd, kit, fit, lines, offset, vvp, osdi):
    """Worst fractional spur after the calibration, printed as spur_dbc with the figures behind it.

    The DTC's law comes from its own transistor run. Each word of the sweep is predicted from its
    residue pattern, with the calibration at its rest point in the linear loop, carried to the output by
    the loop's linear response. The model runs with the calibration on at RUN_WORDS and at the word
    predicted worst, and the most by which a run exceeds its prediction at the line predicted worst is
    added to the worst line of every prediction. The worst of the runs and the predictions is the figure.
    """
    folder = Path(folder) / "spur"
    before = spice.cpu_seconds()
    law, residual = dtc_law(folder, vdd, kit)
    dtc_cpu = spice.cpu_seconds() - before
    table = law.table()

    words = sweep_words()
    predicted = {word: predict(table, rest_points(table, lines, word), word) for word in words}
    levels = {word: float(spur.dbc(np.max(tones), word / REFERENCE_PERIOD)) for word, (_, tones) in predicted.items()}
    ranked = sorted(levels, key=lambda word: -levels[word])
    for word in ranked[:5]:
        offsets, tones = predicted[word]
        print("spur predicted at N.f %.6f: %.2f dBc at %.3f MHz" % (word, levels[word], offsets[np.argmax(tones)] / 1e6))
    runs = list(RUN_WORDS) + [word for word in ranked[:1] if word not in RUN_WORDS]
    before = spice.cpu_seconds()
    results = dict(zip(runs, parallel([lambda word=word: model_run(folder, fit, lines, law, offset, word, vvp, osdi)
                                       for word in runs])))
    model_cpu = spice.cpu_seconds() - before

    figures, excess = spur.combined({word: tones for word, (_, tones) in predicted.items()},
                                    {word: result["tones"] for word, result in results.items()}, REFERENCE_PERIOD)
    for word in runs:
        offsets, tones = predicted[word]
        line = int(np.argmax(tones))
        print("spur at N.f %.6f: model run %.2f dBc at %.3f MHz; at %.3f MHz, the line predicted worst, the run "
              "gives %.2f dBc against %.2f predicted; G %.3f and H %.3f in the run"
              % (word, results[word]["dbc"], results[word]["offset"] / 1e6, offsets[line] / 1e6,
                 spur.dbc(max(results[word]["tones"][line], 1e-18), word / REFERENCE_PERIOD), levels[word],
                 results[word]["gain"], results[word]["square"]))
    worst = spur.worst(figures)
    print("spur: worst %.2f dBc at N.f %.6f over %d words, the prediction carrying %.3f ps of excess; cpu %.0f s in "
          "the dtc run and %.0f s in %d model runs"
          % (figures[worst], worst, len(words), excess * 1e12, dtc_cpu, model_cpu, len(runs)))
    for word, result in results.items():
        print("spur_%s_dbc = %.2f" % (tag(word), result["dbc"]))
        print("spur_%s_gain = %.3f" % (tag(word), result["gain"]))
        print("spur_%s_square = %.3f" % (tag(word), result["square"]))
    print("spur_excess_ps = %.4f" % (excess * 1e12))
    print("spur_table_residual_ps = %.4f" % (residual * 1e12))
    print("spur_dbc = %.2f" % figures[worst])
