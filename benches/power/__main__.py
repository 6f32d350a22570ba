from pathlib import Path

import numpy as np

from mayvane import driver, spice, stimulus, tuning
from mayvane.dac import MID_COUNT, thermometer
from mayvane.dtc import check_start, preset_lines, settled_start, slow_waves
from mayvane.oscillator import pick_band
from mayvane.waveform import MeasurementError, crossings, frequency

HERE = Path(__file__).resolve().parent

TARGET = 5.0e9
REFERENCE_PERIOD = 4e-9
REFERENCE_DELAY = 1e-9
RELEASE = 3e-9
# The window opens on the second reference edge, 5 ns from the uic start, and averages two cycles.
# The DCO runs some 0.3% below 5.0 GHz, so the divider slides 12 to 17 ps a cycle against the reference
# and the cycles do not repeat exactly. At tt single cycles were up to 0.45% apart, and two came within
# 0.2% of five.
SETTLE_CYCLES = 1
CYCLES = 2
STEP = "2p"
# 3 ps stopped the run with "timestep too small" at tt and 2 ps ran, so 2 ps comes first
STEP_CAPS = ("2p", "1.5p")
# bands run each side of the probe's estimate, which is linear in band and runs up to four bands fast at tt
SPREAD = 5

# enable, ratio 20 (16 + p) and DTC code 128
ENABLE = 1
RATIO = 20
DTC_CODE = 128

DTC_WAVES = slow_waves("xpll.xdtc", "xpll.i_dtc")

# kit input deck: edges at 1 and 2 ns, each window closing before the next edge
INPUT_EDGES = ((0.9e-9, 1.9e-9), (1.9e-9, 2.9e-9))
INPUT_STOP = 3e-9


def static_bits(band, fine):
    """(net, level) of every bit that holds still through the run."""
    words = [("band", stimulus.bits(band, 6)), ("fine", stimulus.bits(fine, 8)), ("unary", thermometer(MID_COUNT)),
             ("en", [ENABLE]),
             ("p", stimulus.bits(RATIO - 16, 4)), ("code", stimulus.bits(DTC_CODE, 8))]
    return [(name if name == "en" else "%s%d" % (name, bit), level)
            for name, levels in words for bit, level in enumerate(levels)]


def dtc_bits():
    return [(net, level) for net, level in static_bits(0, 0) if net == "en" or net.startswith("code")]


def dtc_start(folder, kit):
    """Preset and settled state of the DTC's reference at the run's code, from settle runs of its own deck."""
    def run(preset, stop, name):
        text = "\n".join([
            "* dtc settle run",
            spice.header().rstrip(),
            ".include %s" % (HERE / "dtc_settle.sp"),
            "vref ref_drive 0 %s" % stimulus.clock(REFERENCE_PERIOD, REFERENCE_DELAY),
        ] + [kit.series(net, "logic" if level else "0") for net, level in dtc_bits()] + [
            preset_lines("xdtc", "i_dtc", preset, DTC_CODE),
            ".save %s" % " ".join(slow_waves("xdtc", "i_dtc")),
            ".tran %s %.6g 0 %s uic" % (STEP, stop, STEP_CAPS[0]),
            ".end",
            "",
        ])
        return spice.run(text, folder, name, stop=stop)

    preset, target, runs = settled_start(run, slow_waves("xdtc", "i_dtc"), REFERENCE_DELAY, REFERENCE_PERIOD)
    print("DTC settled start: preset %s V, settled %s V, %d settle runs"
          % (" ".join("%.6f" % value for value in preset), " ".join("%.6f" % value for value in target), runs))
    return preset, target


def stop_time():
    return REFERENCE_DELAY + (SETTLE_CYCLES + CYCLES) * REFERENCE_PERIOD + 0.2e-9


def deck(band, fine, stop, kit, input_load, preset):
    # The circuit goes ahead of the sources and static bits. With the tie cells first the run stopped
    # at 13.2 ns under the 3 ps cap and crawled at 4 fs steps under the 2 ps cap.
    lines = [
        "* analog power at 5.0 GHz",
        spice.header().rstrip(),
        ".param input_load=%.4g" % input_load,
        ".include %s" % (HERE / "power.sp"),
        "vref ref_drive 0 %s" % stimulus.clock(REFERENCE_PERIOD, REFERENCE_DELAY),
        "vrst rst_drive 0 %s" % stimulus.logic([(RELEASE, 0)], 1),
    ]
    lines += [kit.series(net, "logic" if level else "0") for net, level in static_bits(band, fine)]
    lines += [
        preset_lines("xpll.xdtc", "xpll.i_dtc", preset, DTC_CODE),
        ".tran %s %dp 0 {step} uic" % (STEP, round(stop * 1e12)),
        ".save v(ref) v(xpll.tap) v(xpll.div_out) i(vsup) %s" % " ".join(DTC_WAVES),
        ".end",
        "",
    ]
    return "\n".join(lines)


def charge(time, current, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("the run from %.3g s to %.3g s does not cover %.3g s to %.3g s"
                               % (time[0], time[-1], start, stop))
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the current is not finite between %.3g s and %.3g s" % (start, stop))
    return float(np.trapezoid(values, points))


def input_capacitance(time, current, vdd, windows=INPUT_EDGES):
    """Capacitance of an input from the charge into it over a rising and then a falling edge."""
    rise, fall = (charge(time, current, start, stop) for start, stop in windows)
    if not (rise > 0 and fall < 0):
        raise MeasurementError("the input took %.3g C on the rise and %.3g C on the fall" % (rise, fall))
    if abs(rise + fall) > 0.1 * rise:
        raise MeasurementError("the input gave back %.3g C of the %.3g C it took" % (-fall, rise))
    return (rise - fall) / 2 / vdd


def input_load(folder):
    """The corner's kit buffer input as a capacitance, from one short run."""
    corner = spice.corner()
    text = "\n".join([
        "* kit input load",
        spice.header().rstrip(),
        ".include %s" % (HERE / "kit_input.sp"),
        ".tran 0.2p %g 0 0.5p uic" % INPUT_STOP,
        ".save i(vmeter)",
        ".end",
        "",
    ])
    vectors = spice.run(text, folder, "kit_input", stop=INPUT_STOP)
    load = input_capacitance(vectors["time"], vectors["i(vmeter)"], corner["vdd"])
    print("kit input at %s: %.3f fF" % (corner["corner"], load * 1e15))
    return load


def edge_rate(time, value, level, start, edge):
    """Mean rate of one kind of edge after start, from at least two edges."""
    edges = crossings(time, value, level, edge)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasurementError("%d %s edges after %.3g s, two needed" % (edges.size, edge, start))
    return (edges.size - 1) / (edges[-1] - edges[0])


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply of vdd between start and stop."""
    power = -charge(time, current, start, stop) / (stop - start) * vdd
    if not power > 0:
        raise MeasurementError("the supply delivers %.3g W" % power)
    return power


def tune(folder, kit):
    """Codes for 5.0 GHz from the probe and three runs: the bands around the probe's estimate at
    codes 255 and 0, then the fine code interpolated in period and corrected once at its band."""
    top = tuning.CODES - 1
    estimate = tuning.probe(folder, kit=kit)
    near = min(range(tuning.BANDS), key=lambda band: abs(estimate.period(band, tuning.CODES // 2) - 1 / TARGET))
    bands = [band for band in range(near - SPREAD, near + SPREAD + 1) if 0 <= band < tuning.BANDS]
    step = tuning.band_step(near, estimate)

    table = {}
    for fine in (top, 0):
        _, results = tuning.measure([(band, fine) for band in bands], folder, "bands_fine%d" % fine, estimate,
                                    step=step, kit=kit)
        table.update({(band, fine): result[0] for band, result in zip(bands, results)})
    index = pick_band([table[(band, 0)] for band in bands], [table[(band, top)] for band in bands], TARGET)
    band = bands[index]
    if index in (0, len(bands) - 1) and band not in (0, tuning.BANDS - 1):
        raise spice.SimulationError("power: band %d for 5.0 GHz is at the edge of the bands run, %d to %d"
                                    % (band, bands[0], bands[-1]))

    # the period is close to linear in the fine code
    slow, fast = 1 / table[(band, 0)], 1 / table[(band, top)]
    per_code = (slow - fast) / top
    guess = int(np.clip(round((slow - 1 / TARGET) / per_code), 0, top))
    _, results = tuning.measure([(band, guess)], folder, "band%d_fine%d" % (band, guess), estimate, step=step,
                                kit=kit)
    fine = int(np.clip(round(guess + (1 / results[0][0] - 1 / TARGET) / per_code), 0, top))
    return tuning.Codes(band=band, fine=fine, frequency=results[0][0], step=per_code * results[0][0])


def main():
    corner = spice.corner()
    folder = corner["dir"] / "power"
    kit = driver.measure(folder / "tuning")
    load = input_load(folder)
    codes = tune(folder / "tuning", kit)
    start = dtc_start(folder / "dtc_settle", kit)
    stop = stop_time()
    vectors = spice.run_stepped(deck(codes.band, codes.fine, stop, kit, load, start[0]), folder, "power", stop,
                                STEP_CAPS)
    start_errors = check_start(vectors, DTC_WAVES, start[1], REFERENCE_DELAY, REFERENCE_PERIOD, "power",
                               SETTLE_CYCLES + CYCLES)

    time = vectors["time"]
    half = corner["vdd"] / 2
    reference = crossings(time, vectors["v(ref)"], half, "rise")
    if reference.size != SETTLE_CYCLES + CYCLES + 1 or abs(reference[0] - REFERENCE_DELAY) > REFERENCE_PERIOD / 4:
        raise spice.SimulationError("power: reference edges at %s ns, %d expected from %.0f ns"
                                    % (" ".join("%.3f" % (edge * 1e9) for edge in reference),
                                       SETTLE_CYCLES + CYCLES + 1, REFERENCE_DELAY * 1e9))
    window = reference[SETTLE_CYCLES:]
    tap = frequency(time, vectors["v(xpll.tap)"], half, window[0], window[-1])
    # the divider's first rising edge after the release comes only at 9.4 ns, so its falling edges are timed
    divided = edge_rate(time, vectors["v(xpll.div_out)"], half, window[0], "fall")
    if abs(tap / TARGET - 1) > 0.01:
        raise spice.SimulationError("power: the DCO runs at %.4g GHz, not 5.0" % (tap / 1e9))
    if abs(divided * RATIO / tap - 1) > 0.01:
        raise spice.SimulationError("power: the divider runs at %.2f MHz, not a twentieth of the DCO" % (divided / 1e6))
    power = supply_power(time, vectors["i(vsup)"], corner["vdd"], window[0], window[-1])

    print("band = %d" % codes.band)
    print("fine = %d" % codes.fine)
    print("tap_ghz = %.4f" % (tap / 1e9))
    print("divider_mhz = %.2f" % (divided / 1e6))
    print("total_mw = %.3f" % (power * 1e3))
    print("dtc_start_amp_uv = %.2f" % (start_errors[0] * 1e6))
    print("dtc_start_diode_uv = %.2f" % (start_errors[1] * 1e6))


if __name__ == "__main__":
    spice.bench_main("power", main)
