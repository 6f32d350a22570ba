import numpy as np

from mayvane import spice, tuning
from mayvane.waveform import crossings, frequency

TARGET = 5.0e9
RATIO = 20
DTC_CODE = 128
REFERENCE_PERIOD = 4e-9
RELEASE = 3e-9
SETTLE = 8e-9
CYCLES = 8
STEP = "2p"
MAX_STEP = "3p"


def tie(net, level):
    cell = "TIEHIx1_ASAP7_75t_R" if level else "TIELOx1_ASAP7_75t_R"
    return "xtie_%s 0 logic %s %s" % (net, net, cell)


def deck(band, fine, stop):
    bits = {}
    for name, width, code in (("band", 6, band), ("fine", 8, fine), ("p", 4, RATIO - 16), ("code", 8, DTC_CODE)):
        for bit in range(width):
            bits["%s%d" % (name, bit)] = (code >> bit) & 1

    def bus(name, width):
        return " ".join("%s%d" % (name, bit) for bit in range(width - 1, -1, -1))

    lines = [
        "* analog power at 5.0 GHz",
        spice.header(levels=["dco", "divider", "pll_analog"]).rstrip(),
        "",
        "* analog supply, measured; kit drivers and loads on their own",
        "vsup vdd 0 pwl(0 0 200p {vdd})",
        "vlogic logic 0 pwl(0 0 200p {vdd})",
        "",
        "* reference and reset through kit buffers",
        "vref ref_drive 0 pulse(0 {vdd} 1n 20p 20p %gp %gp)" % (REFERENCE_PERIOD / 2 * 1e12 - 20, REFERENCE_PERIOD * 1e12),
        "xref 0 logic ref_drive ref BUFx2_ASAP7_75t_R",
        "vrst rst_drive 0 pwl(0 {vdd} %gp {vdd} %gp 0)" % (RELEASE * 1e12, RELEASE * 1e12 + 20),
        "xrst 0 logic rst_drive div_rst BUFx2_ASAP7_75t_R",
        "",
        "* static codes",
        "xen 0 logic en TIEHIx1_ASAP7_75t_R",
    ]
    lines += [tie(net, level) for net, level in sorted(bits.items())]
    lines += [
        "",
        "xpll ref en %s %s %s div_rst %s clk_out bbpd bbpd_b %s ref_rt vdd 0 pll_analog"
        % (bus("band", 6), bus("fine", 8), bus("p", 4), bus("code", 8), bus("count", 6)),
        "",
        "* converter clock load, logic inputs",
        "cout clk_out 0 {50f*cap_scale}",
    ]
    for net in ["bbpd", "bbpd_b", "ref_rt"] + ["count%d" % bit for bit in range(6)]:
        lines.append("xload_%s 0 logic %s load_%s BUFx2_ASAP7_75t_R" % (net, net, net))
    lines += [
        "",
        "* dynamic TSPC nodes have no operating point, so the run starts from zero with the ring kicked",
        ".ic v(xpll.xdco.xring.n1)=0 v(xpll.xdco.xring.n2)={vdd}",
        ".option cshunt=1e-17",
        ".tran %s %dp 0 %s uic" % (STEP, round(stop * 1e12), MAX_STEP),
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
    vectors = spice.run(deck(codes.band, codes.fine, stop), folder, "power", stop=stop)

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
