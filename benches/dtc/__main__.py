import csv
import sys

import numpy as np

from mayvane import spice
from mayvane.dtc import extra_edges, linearity, pair_delays, transitions
from mayvane.waveform import crossings

PERIOD = 4e-9
EDGE = 20e-12
START = 2e-9
BITS = 8

SWEEP = list(range(256))
JUMPS = [123, 82, 41, 164] * 3 + [0, 255] * 4 + [127, 128] * 2

# The kit cells and BSIM-CMG lose Newton convergence on fast edges taken in
# large steps, and the wire loads are too small for the default charge
# tolerance to shorten the step there. A tight charge tolerance lets the
# truncation error set the step at every edge, and abstol keeps stacked off
# devices from stalling the iteration. A run that still stops short is
# repeated once with a tenfold tighter charge tolerance.
OPTIONS = ("abstol=1e-10 chgtol=1e-17 trtol=1", "abstol=1e-10 chgtol=1e-18 trtol=1")
MAX_STEP = 50e-12


def pwl(points):
    return "pwl(%s)" % " ".join("%.6g %s" % point for point in points)


def edge(at, before, after):
    return [(at - EDGE / 2, before), (at + EDGE / 2, after)]


def supply():
    # ramp in 2 ps segments, since each corner is a breakpoint that keeps the start-up steps short
    return pwl([(k * 2e-12, "{vdd*%g}" % min(1.0, k / 100)) for k in range(151)])


def code_sources(codes):
    """Code n of the list is used at reference edge n, so its bits change on the falling edge 1.5 cycles before."""
    lines = []
    for bit in range(BITS - 1, -1, -1):
        level = "{vdd}" if codes[0] >> bit & 1 else "0"
        points = [(0, level)]
        for n in range(1, len(codes)):
            new = "{vdd}" if codes[n] >> bit & 1 else "0"
            if new != level:
                points += edge(START + (n - 1.5) * PERIOD, level, new)
            level = new
        lines.append("vcode%d code%d_in 0 %s" % (bit, bit, pwl(points)))
        lines.append("xcode%d 0 vdd code%d_in code%d BUFx2_ASAP7_75t_R" % (bit, bit, bit))
    return lines


def deck(codes, stop, options):
    cycles = range(len(codes))
    reference = [(0, "0")]
    for n in cycles:
        reference += edge(START + n * PERIOD, "0", "{vdd}") + edge(START + (n + 0.5) * PERIOD, "{vdd}", "0")
    inverse = [(t, "{vdd}" if v == "0" else "0") for t, v in reference]

    lines = ["* dtc bench", spice.header()]
    lines += [
        "vsupply vdd 0 %s" % supply(),
        "vdtc vdd_dtc 0 %s" % supply(),
        "vref ref_in 0 %s" % pwl(reference),
        "xref 0 vdd ref_in ref BUFx2_ASAP7_75t_R",
    ]
    lines += code_sources(codes)

    # bias, with diode loads standing in for the ring and the fine dac
    lines += [
        "xtie 0 vdd en TIEHIx1_ASAP7_75t_R",
        "xbias en i_fine i_unit i_dtc vdd 0 bias",
        "nload_fine i_fine i_fine 0 0 nmos_lvt l=20n nfin=32",
        "nload_unit i_unit i_unit vdd vdd pmos_lvt l=20n nfin=8",
    ]

    lines += ["xdtc ref code7 code6 code5 code4 code3 code2 code1 code0 i_dtc out vdd_dtc 0 dtc"]

    # detector as the load; its data moves with the reference so that every decision is made
    lines += [
        "vdata d_in 0 %s" % pwl(reference),
        "vdata_b d_b_in 0 %s" % pwl(inverse),
        "xdata 0 vdd d_in d BUFx2_ASAP7_75t_R",
        "xdata_b 0 vdd d_b_in d_b BUFx2_ASAP7_75t_R",
        "xsaff out d d_b q q_b vdd 0 saff",
    ]

    lines += [
        ".options %s" % options,
        ".save v(ref) v(out) v(q) i(vdtc)",
        ".tran 1p %g 0 %g uic" % (stop, MAX_STEP),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(codes, stop, folder):
    for attempt, options in enumerate(OPTIONS):
        try:
            return spice.run(deck(codes, stop, options), folder, "dtc" if attempt == 0 else "dtc_tight", stop=stop)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(OPTIONS) - 1:
                raise
            print("dtc: the transient stopped short (see dtc.log), repeating it with %s" % OPTIONS[attempt + 1],
                  file=sys.stderr)


def main():
    env = spice.corner()
    vdd = env["vdd"]
    codes = [0] + SWEEP + JUMPS
    stop = START + len(codes) * PERIOD
    vectors = simulate(codes, stop, env["dir"])
    time = vectors["time"]

    # the first cycle runs on the power-up bank and is left out
    starts = START + np.arange(len(codes)) * PERIOD
    used = time >= starts[1] - PERIOD / 4
    t_in = crossings(time, vectors["v(ref)"], vdd / 2, "rise")
    t_in = t_in[t_in >= starts[1] - PERIOD / 4]
    if t_in.size != len(codes) - 1:
        raise SystemExit("dtc: %d reference edges for %d cycles" % (t_in.size, len(codes) - 1))
    rises, falls, runts = transitions(time[used], vectors["v(out)"][used], 0.1 * vdd, 0.9 * vdd)
    delays = pair_delays(t_in, rises, PERIOD / 2)
    runts += extra_edges(rises, starts[1:], PERIOD) + extra_edges(falls, starts[1:], PERIOD)

    # the detector's data leads every clock edge, so q must read high at the end of each cycle
    q = np.interp(starts[1:] + 0.875 * PERIOD, time, vectors["v(q)"])
    detector_errors = np.count_nonzero(q < vdd / 2)

    sweep = delays[:len(SWEEP)]
    table = linearity(sweep)
    jumps = delays[len(SWEEP):]
    jump_error = np.max(np.abs(jumps - sweep[JUMPS]))

    window = (time >= starts[1]) & (time <= starts[1 + len(SWEEP)])
    current = -np.trapezoid(vectors["i(vdtc)"][window], time[window]) / (time[window][-1] - time[window][0])

    with open(env["dir"] / "dtc_delay.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps", "step_ps", "inl_ps"])
        steps = np.concatenate([[np.nan], table["steps"]])
        for code in SWEEP:
            writer.writerow([code, "%.4f" % (sweep[code] * 1e12), "%.4f" % (steps[code] * 1e12),
                             "%.4f" % (table["inl"][code] * 1e12)])

    print("range_ps = %.3f" % (table["range"] * 1e12))
    print("max_step_ps = %.4f" % (table["max_step"] * 1e12))
    print("runts = %d" % runts)
    print("lsb_ps = %.4f" % (table["lsb"] * 1e12))
    print("delay0_ps = %.3f" % (sweep[0] * 1e12))
    print("inl_ps = %.3f" % (table["max_inl"] * 1e12))
    print("jump_error_ps = %.3f" % (jump_error * 1e12))
    print("power_uw = %.2f" % (current * vdd * 1e6))
    print("detector_errors = %d" % detector_errors)
    return 0


if __name__ == "__main__":
    spice.bench_main("dtc", main)
