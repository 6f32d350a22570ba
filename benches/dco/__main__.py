import csv

import numpy as np

from benches.dco import carries
from mayvane import driver, spice, tuning
from mayvane.dac import MID_COUNT, UNARY_CELLS
from mayvane.oscillator import overlap_pct

TOP = tuning.CODES - 1
TARGETS = (4.0e9, 4.5e9, 5.0e9)
# Each band's period is the last whole one in its window of 1.8 periods, which already follows
# its bits' settling by most of a period, so the table adds no lead. Against the lead of half a
# period the bands moved by 6e-5 (median) and at most 0.1%, for 8 to 16% less time in a half.
TABLE_LEAD = 0.0


def startup(folder, kit):
    """Bias and DCO from zero supply, then the slowest and fastest bands at fine code 255."""
    settings = [(tuning.BANDS - 1, TOP), (0, TOP)]
    vectors, results = tuning.measure(settings, folder, "startup", meters=True, kit=kit, fine_kit=True)
    time = vectors["time"]
    currents = {}
    for name, sign in (("fine", 1), ("unit", -1), ("dtc", 1)):
        wave = sign * vectors["i(v%s)" % name]
        early = np.interp(results[0][2][2], time, wave)
        late = wave[-1]
        if not late > 0 or abs(early - late) > 0.01 * late:
            raise spice.SimulationError("startup: i_%s at %.4g A after %.3g ns, %.4g A at the end"
                                        % (name, early, results[0][2][2] * 1e9, late))
        currents[name] = late
    estimate = tuning.Estimate(fastest=1 / results[1][0], slowest=1 / results[0][0])
    return estimate, currents


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_fine0_ghz", "f_fine255_ghz", "share_fine0_pct", "share_fine255_pct"])
        for band in range(tuning.BANDS):
            low, high = table[(band, 0)], table[(band, TOP)]
            writer.writerow([band, "%.5f" % (low[0] / 1e9), "%.5f" % (high[0] / 1e9),
                             "%.2f" % (low[1] * 100), "%.2f" % (high[1] * 100)])


def plot(path, table, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bands = np.arange(tuning.BANDS)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    for fine, style in ((0, "C0"), (TOP, "C1")):
        upper.plot(bands, [table[(band, fine)][0] / 1e9 for band in bands], style, label="fine %d" % fine)
        lower.plot(bands, [table[(band, fine)][1] * 100 for band in bands], style)
    upper.axhspan(4.0, 5.0, color="0.9")
    upper.set_ylabel("frequency (GHz)")
    upper.legend()
    lower.axhline(36, color="0.5", linestyle="--")
    lower.set_ylabel("fine share (%)")
    lower.set_xlabel("band")
    upper.set_title("DCO tuning, schematic, %s, wire scale %g" % (corner["corner"], corner["wire_scale"]))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    corner = spice.corner()
    folder = corner["dir"]

    # doubled wires are judged on the band table alone
    full = corner["wire_scale"] == 1
    kit = driver.measure(folder)
    estimate, currents = startup(folder, kit)
    if full:
        steps = carries.measure(folder, currents)
    table = tuning.band_table(folder, estimate, kit=kit, lead=TABLE_LEAD, chained=True)

    # the band sweep must agree with the start-up run at the same setting
    fastest = table[(0, TOP)][0]
    if abs(fastest * estimate.fastest - 1) > 0.01:
        raise spice.SimulationError("band 0 at fine 255: %.5g Hz in the sweep, %.5g Hz after start-up"
                                    % (fastest, 1 / estimate.fastest))
    for band in range(tuning.BANDS):
        if not table[(band, 0)][0] < table[(band, TOP)][0]:
            raise spice.SimulationError("band %d: fine code 255 is not faster than code 0" % band)

    write_table(folder / "dco_bands.csv", table)
    plot(folder / "dco_tuning.png", table, corner)

    low = np.array([table[(band, 0)][0] for band in range(tuning.BANDS)])
    high = np.array([table[(band, TOP)][0] for band in range(tuning.BANDS)])
    shares = [share for _, share in table.values()]

    print("f_low_ghz = %.4f" % (low.min() / 1e9))
    print("f_high_ghz = %.4f" % (high.max() / 1e9))
    print("overlap_pct = %.2f" % overlap_pct(low, high, 4.0e9, 5.0e9))
    print("fine_share_pct = %.2f" % (min(shares) * 100))
    if full:
        print_codes(folder, table, estimate, kit, steps)
    print("bias after start-up from zero: i_fine %.4f mA, i_unit %.2f uA, i_dtc %.2f uA"
          % (currents["fine"] * 1e3, currents["unit"] * 1e6, currents["dtc"] * 1e6))


def print_codes(folder, table, estimate, kit, steps):
    """Codes, fine steps and power at the targets, the carries' DNL and the unary cells' steps."""
    found = tuning.chained_codes(TARGETS, folder, table, estimate, kit, power_hz=TARGETS[-1])
    for target, tag in ((4.0e9, "4g0"), (5.0e9, "5g0")):
        codes = found[target]
        print("band_%s = %d" % (tag, codes.band))
        print("fine_%s = %d" % (tag, codes.fine))
        print("kdco_%s_pct = %.4f" % (tag, codes.step * 100))
    print("dco_power_mw = %.3f" % (found[TARGETS[-1]].power * 1e3))
    for carry in sorted(steps.dnl):
        print("carry_dnl_%d_lsb = %.4f" % (carry - 1, steps.dnl[carry]))
    print("carry_dnl_worst_lsb = %.4f" % steps.worst[1])
    print("unary_step_lsb = %.4f" % steps.unary_worst[1])
    print("unary_ratio = %.5f" % steps.ratio)
    print("unary_dnl_worst = %.5f" % steps.unary_dnl[1])

    for target in TARGETS:
        codes = found[target]
        print("codes for %.1f GHz: band %d, fine %d, measured %.4f GHz, band's mean step %.4f %% per LSB, bend %.4f"
              % (target / 1e9, codes.band, codes.fine, codes.frequency / 1e9, codes.step * 100, codes.bend))
    print("worst carry %d to %d, the LSB taken from codes 0 to 255 of the dac current into i_fine, with %d unary cells on"
          % (steps.worst[0] - 1, steps.worst[0], MID_COUNT))
    print("unary cell steps at binary code %d, counts 0 to %d: %s LSB; farthest from one LSB the step to %d, "
          "largest own dnl the step to %d" % (carries.UNARY_BINARY, UNARY_CELLS,
                                              " ".join("%.5f" % steps.unary[count] for count in sorted(steps.unary)),
                                              steps.unary_worst[0], steps.unary_dnl[0]))


if __name__ == "__main__":
    spice.bench_main("dco", main)
