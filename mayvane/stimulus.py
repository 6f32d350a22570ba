from mayvane.waveform import MeasurementError

EDGE = 20e-12
BUFFER = "BUFx2_ASAP7_75t_R"
TIE = {1: "TIEHIx1_ASAP7_75t_R", 0: "TIELOx1_ASAP7_75t_R"}


def level(bit):
    return "{vdd}" if bit else "0"


def bits(code, width):
    """Bits of code, lsb first."""
    if not 0 <= code < 1 << width:
        raise MeasurementError("code %r does not fit in %d bits" % (code, width))
    return [(code >> bit) & 1 for bit in range(width)]


def pwl(points):
    """A pwl value from (time, value) pairs, each value a number or a brace expression."""
    points = list(points)
    if not points:
        raise MeasurementError("a pwl source needs at least one point")
    times = [time for time, _ in points]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("pwl times must not fall")
    return "pwl(%s)" % " ".join("%.6g %s" % point for point in points)


def edge(at, before, after, width=EDGE):
    """Two pwl points that move from before to after across width, centred on at."""
    return [(at - width / 2, before), (at + width / 2, after)]


def logic(changes, start, edge=EDGE):
    """A logic level that starts at bit start and ramps over edge from each (time, bit) change."""
    points, now = [(0, level(start))], start
    for time, bit in sorted(changes):
        if bit != now:
            points += [(time, level(now)), (time + edge, level(bit))]
            now = bit
    return pwl(points)


def stepped_ramp(rise, segment, stop):
    """A supply that rises to vdd over rise in straight segments and holds to stop.

    Every segment end is a breakpoint, which keeps the solver's steps short through the start-up.
    """
    steps = round(rise / segment)
    if steps < 1 or stop < rise:
        raise MeasurementError("a ramp of %.3g s in %.3g s segments up to %.3g s" % (rise, segment, stop))
    return pwl([(k * segment, "{vdd*%g}" % min(1.0, k / steps)) for k in range(round(stop / segment) + 1)])


def clock(period, delay, edge=EDGE):
    """A square clock of 50 % duty at vdd/2 whose first edge starts at delay."""
    if not period > 2 * edge:
        raise MeasurementError("a period of %.3g s leaves no flat top after two %.3g s edges" % (period, edge))
    return "pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)" % (delay, edge, edge, period / 2 - edge, period)


def driver(net, source, ground="vss", supply="vdd"):
    """A kit buffer from a source net onto net."""
    return "x%s %s %s %s %s %s" % (net, ground, supply, source, net, BUFFER)


def tie(net, bit, ground="vss", supply="vdd"):
    """A kit tie cell holding net at bit."""
    if bit not in TIE:
        raise MeasurementError("a tie cell holds 0 or 1, not %r" % (bit,))
    return "xtie_%s %s %s %s %s" % (net, ground, supply, net, TIE[bit])


def code_sources(codes, start, period, width, ground="0", supply="vdd"):
    """Sources and kit buffers for code bits code<width-1> to code0, msb first.

    Code n of the list is used at reference edge n (start + n periods), so its bits change on
    the falling edge 1.5 periods before it.
    """
    words = [bits(code, width) for code in codes]
    if not words:
        raise MeasurementError("no codes to drive")
    lines = []
    for bit in range(width - 1, -1, -1):
        now = level(words[0][bit])
        points = [(0, now)]
        for n, word in enumerate(words[1:], start=1):
            new = level(word[bit])
            if new != now:
                points += edge(start + (n - 1.5) * period, now, new)
            now = new
        lines.append("vcode%d code%d_in 0 %s" % (bit, bit, pwl(points)))
        lines.append(driver("code%d" % bit, "code%d_in" % bit, ground, supply))
    return lines
