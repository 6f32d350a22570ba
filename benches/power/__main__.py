from pathlib import Path

import numpy as np

from mayvane import spice, stimulus, tuning
from mayvane.waveform import crossings, frequency

HERE = Path(__file__).resolve().parent

TARGET = 5.0e9
REFERENCE_PERIOD = 4e-9
RELEASE = 3e-9
SETTLE = 8e-9
CYCLES = 8
STEP = "2p"
STEP_CAPS = ("3p", "2p", "1.5p")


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
    """Codes for 5.0 GHz, each candidate band and code in a run of its own.

    A single transient that steps the fine code from 255 to 0 while the band
    changes ran for over ten CPU minutes here, against a few seconds a setting.
    """
    estimate = tuning.probe(folder)
    near = tuning.search_band(TARGET, folder, estimate)
    table = {}
    for band in (near - 1, near, near + 1):
        if not 0 <= band < tuning.BANDS:
            continue
        for fine in (tuning.CODES - 1, 0):
            _, results = tuning.measure([(band, fine)], folder, "band%d_fine%d" % (band, fine), estimate)
            table[(band, fine)] = results[0][:2]
    return tuning.find_codes(TARGET, folder, table=table, estimate=estimate)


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
