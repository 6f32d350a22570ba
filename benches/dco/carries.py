from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mayvane.tuning import bits, pwl
from mayvane import spice
from mayvane.dac import MAJOR_CARRIES, MID_COUNT, UNARY_CELLS, carry_dnl, thermometer, unary_figures, unary_steps, worst_carry
from mayvane.waveform import MeasurementError

HERE = Path(__file__).resolve().parent

# a carry settles over a few ns, so each code is held for 8 ns, and a code whose last two
# averages differ by more than SETTLED LSB fails the run
HOLD = 8e-9
AVERAGE = 1e-9
SETTLED = 0.02
# No edge is timed here, so the time step follows the truncation error, capped at 100 ps to keep ten
# points in each average. Caps of 10 ps and 4 ps gave the same DNL to 1e-4 LSB at seven to seventeen
# times the CPU time.
STEPS = ("100p", "10p", "4p")

# binary code held while the unary cells step, where the loop's codes sit on average
UNARY_BINARY = 128


@dataclass
class Steps:
    dnl: dict
    worst: tuple
    unary: dict
    ratio: float
    unary_worst: tuple
    unary_dnl: tuple
    values: dict


def sweep_codes(carries=MAJOR_CARRIES):
    """(binary, unary count) pairs: the binary codes beside each carry with the cells at mid count,
    then every count at UNARY_BINARY."""
    binary = [0] + [code for carry in carries for code in (carry - 1, carry)] + [255]
    codes = [(code, MID_COUNT) for code in binary]
    return codes + [(UNARY_BINARY, count) for count in range(UNARY_CELLS + 1) if (UNARY_BINARY, count) not in codes]


def deck(codes, currents):
    """Run deck of the carries circuit stepping through codes, each held for HOLD ({step} left open)."""
    times = [index * HOLD for index in range(len(codes))]
    stop = len(codes) * HOLD
    lines = [
        "* fine dac carries and unary cells",
        spice.header().rstrip(),
        ".param fine_bias=%.6g unit_bias=%.6g" % (currents["fine"], currents["unit"]),
    ]
    binary = [bits(code, 8) for code, _ in codes]
    unary = [thermometer(count) for _, count in codes]
    for name, levels in (("fine", binary), ("unary", unary)):
        for bit in range(len(levels[0])):
            lines.append("v%s%d %s%d 0 pwl(%s)" % (name, bit, name, bit, pwl(times, [level[bit] for level in levels])))
    lines += [
        ".include %s" % (HERE / "carries.sp"),
        ".tran 10p %dp 0 {step}" % round(stop * 1e12),
        ".save i(vdac) v(i_fine)",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


def measure(folder, currents, carries=MAJOR_CARRIES):
    """DNL of each carry and step of each unary cell, from the DAC current at the codes beside them."""
    codes = sweep_codes(carries)
    text, stop = deck(codes, currents)
    vectors = spice.run_stepped(text, folder, "carries", stop, STEPS)
    time = vectors["time"]
    current = vectors["i(vdac)"]

    # time-weighted, since the steps are uneven
    def mean(start, stop):
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < 2:
            raise spice.SimulationError("carries: fewer than two points from %.4g s to %.4g s" % (start, stop))
        points = np.concatenate(([start], time[inside], [stop]))
        return np.trapezoid(np.interp(points, time, current), points) / (stop - start)

    values, earlier = [], []
    for index in range(len(codes)):
        end = (index + 1) * HOLD
        values.append(mean(end - AVERAGE, end))
        earlier.append(mean(end - 2 * AVERAGE, end - AVERAGE))
    value = dict(zip(codes, values))
    binary = [code for code, count in codes if count == MID_COUNT]
    counts = [count for code, count in codes if code == UNARY_BINARY]
    try:
        dnl = carry_dnl(binary, [value[(code, MID_COUNT)] for code in binary], carries)
        worst = worst_carry(dnl)
        lsb = (value[(binary[-1], MID_COUNT)] - value[(binary[0], MID_COUNT)]) / (binary[-1] - binary[0])
        unary = unary_steps(counts, [value[(UNARY_BINARY, count)] for count in counts], lsb)
        ratio, unary_worst, unary_dnl = unary_figures(unary)
    except MeasurementError as error:
        raise spice.SimulationError("carries: %s" % error)

    for code, late, early in zip(codes, values, earlier):
        if abs(late - early) > SETTLED * lsb:
            raise spice.SimulationError("carries: code %d with %d cells still moves %.3g LSB in its last %.3g s"
                                        % (code[0], code[1], (late - early) / lsb, AVERAGE))
    return Steps(dnl, worst, unary, ratio, unary_worst, unary_dnl, value)
