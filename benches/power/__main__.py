from pathlib import Path

import numpy as np

from mayvane import driver, spice, stimulus, tuning
from mayvane.oscillator import pick_band
from mayvane.waveform import crossings, frequency

HERE = Path(__file__).resolve().parent

TARGET = 5.0e9
REFERENCE_PERIOD = 4e-9
RELEASE = 3e-9
SETTLE = 8e-9
# At ratio 20 each reference cycle repeats: over eight cycles at tt the single cycles stayed within
# 0.1% of their mean and the first four within 0.03%, so four are averaged, the deck a third shorter
CYCLES = 4
STEP = "2p"
# 3 ps stopped the run with "timestep too small" at tt and 2 ps ran, so 2 ps comes first
STEP_CAPS = ("2p", "1.5p")
# bands run each side of the probe's estimate, which is linear in band and runs up to four bands fast at tt
SPREAD = 5


def deck(band, fine, stop):
    # The circuit goes ahead of the sources and ties. With the ties first the run stopped at 13.2 ns
    # under the 3 ps cap and crawled at 4 fs steps under the 2 ps cap.
    lines = [
        "* analog power at 5.0 GHz",
        spice.header().rstrip(),
        ".include %s" % (HERE / "power.sp"),
        "vref ref_drive 0 %s" % stimulus.clock(REFERENCE_PERIOD, 1e-9),
        "vrst rst_drive 0 %s" % stimulus.logic([(RELEASE, 0)], 1),
    ]
    for name, width, code in (("band", 6, band), ("fine", 8, fine)):
        lines += [stimulus.tie("%s%d" % (name, bit), level, "0", "logic")
                  for bit, level in enumerate(stimulus.bits(code, width))]
    lines += [
        ".tran %s %dp 0 {step} uic" % (STEP, round(stop * 1e12)),
        ".save v(ref) v(xpll.tap) v(xpll.div_out) i(vsup)",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tune(folder):
    """Codes for 5.0 GHz from the probe and three runs: the bands around the probe's estimate at
    codes 255 and 0, then the fine code interpolated in period and corrected once at its band."""
    top = tuning.CODES - 1
    kit = driver.measure(folder)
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
    codes = tune(folder / "tuning")
    start = SETTLE
    stop = SETTLE + (CYCLES + 1) * REFERENCE_PERIOD + 0.5e-9
    vectors = spice.run_stepped(deck(codes.band, codes.fine, stop), folder, "power", stop, STEP_CAPS)

    time = vectors["time"]
    half = corner["vdd"] / 2
    reference = crossings(time, vectors["v(ref)"], half, "rise")
    reference = reference[reference >= start][:CYCLES + 1]
    if reference.size != CYCLES + 1:
        raise spice.SimulationError("power: %d reference edges in the window, %d expected" % (reference.size, CYCLES + 1))
    tap = frequency(time, vectors["v(xpll.tap)"], half, reference[0], reference[-1])
    divided = frequency(time, vectors["v(xpll.div_out)"], half, reference[0], reference[-1])
    if abs(tap / TARGET - 1) > 0.01:
        raise spice.SimulationError("power: the DCO runs at %.4g GHz, not 5.0" % (tap / 1e9))

    inside = (time > reference[0]) & (time < reference[-1])
    points = np.concatenate(([reference[0]], time[inside], [reference[-1]]))
    current = np.interp(points, time, vectors["i(vsup)"])
    power = -np.trapezoid(current, points) / (reference[-1] - reference[0]) * corner["vdd"]

    print("band = %d" % codes.band)
    print("fine = %d" % codes.fine)
    print("tap_ghz = %.4f" % (tap / 1e9))
    print("divider_mhz = %.2f" % (divided / 1e6))
    print("total_mw = %.3f" % (power * 1e3))


if __name__ == "__main__":
    spice.bench_main("power", main)
