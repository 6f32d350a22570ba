import numpy as np

from mayvane.tuning import bits, pwl
from mayvane import spice
from mayvane.dac import MAJOR_CARRIES, carry_dnl, worst_carry
from mayvane.waveform import MeasurementError

# a carry settles over a few ns, so each code is held for 8 ns, and a code whose last two
# averages differ by more than SETTLED LSB fails the run
HOLD = 8e-9
AVERAGE = 1e-9
SETTLED = 0.02
# No edge is timed here, so the time step follows the truncation error, capped at 100 ps to keep ten
# points in each average. Caps of 10 ps and 4 ps gave the same DNL to 1e-4 LSB at seven to seventeen
# times the CPU time.
STEPS = ("100p", "10p", "4p")


def sweep_codes(carries=MAJOR_CARRIES):
    return [0] + [code for carry in carries for code in (carry - 1, carry)] + [255]


def deck(codes, currents):
    """Ring and fine DAC stepping through codes, the DAC's output current metered into i_fine.

    A DC sweep of this deck fails to converge at some codes, with or without the bias cell,
    so the codes are held in turn in a transient. The bias is replaced by its measured i_fine
    and i_unit as ideal sources, and the ring's supply is held at 0 V so that nothing
    oscillates. The diode that loads i_fine sits on vss and keeps its own characteristic.
    """
    times = [index * HOLD for index in range(len(codes))]
    stop = len(codes) * HOLD
    lines = [
        "* fine dac carries into the ring's fine bias",
        spice.header().rstrip(),
        "",
        "vsup vdd 0 {vdd}",
        "vlow low 0 0",
    ]

    levels = [bits(code, 8) for code in codes]
    for bit in range(8):
        lines.append("vfine%d fine%d 0 pwl(%s)" % (bit, bit, pwl(times, [level[bit] for level in levels])))

    fine_ports = " ".join("fine%d" % bit for bit in range(7, -1, -1))
    lines += [
        "ibias_fine vdd i_fine %.6g" % currents["fine"],
        "ibias_unit i_unit 0 %.6g" % currents["unit"],
        "xring low low low low low low i_fine tap low 0 ring",
        "xdac %s i_unit dac_out vdd 0 fine_dac" % fine_ports,
        "vdac dac_out i_fine 0",
        "",
        # trapezoidal steps leave the metered current ringing from point to point, so gear is used
        ".option noopiter method=gear",
        ".tran 10p %dp 0 {step}" % round(stop * 1e12),
        ".save i(vdac) v(i_fine)",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


def measure(folder, currents, carries=MAJOR_CARRIES):
    """DNL of each carry from the DAC current at the codes beside it, and the worst as (carry, dnl)."""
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
    try:
        dnl = carry_dnl(codes, values, carries)
        worst = worst_carry(dnl)
    except MeasurementError as error:
        raise spice.SimulationError("carries: %s" % error)

    lsb = (values[-1] - values[0]) / (codes[-1] - codes[0])
    for code, late, early in zip(codes, values, earlier):
        if abs(late - early) > SETTLED * lsb:
            raise spice.SimulationError("carries: code %d still moves %.3g LSB in its last %.3g s"
                                        % (code, (late - early) / lsb, AVERAGE))
    return dnl, worst, dict(zip(codes, values))
