import numpy as np

from mayvane.waveform import MeasurementError

MAJOR_CARRIES = (32, 64, 96, 128, 160, 192, 224)


def points(codes, values, name):
    """Codes (or counts) as whole numbers and values as floats, after the checks that both
    measurements need."""
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or codes.size < 2:
        raise MeasurementError("%ss and values must be two equal 1-D arrays of two or more points" % name)
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes.astype(float))) or np.any(codes != np.round(codes)):
            raise MeasurementError("%ss must be whole numbers" % name)
        codes = codes.astype(int)
    if np.unique(codes).size != codes.size:
        raise MeasurementError("a %s appears more than once" % name)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    return codes, values


def carry_dnl(codes, values, carries=MAJOR_CARRIES):
    """DNL in LSB of the step from code c - 1 to c for each carry c.

    The LSB is the mean step from the lowest to the highest code given, so
    values (a DAC current or a DCO frequency) must rise with the code.
    """
    codes, values = points(codes, values, "code")
    if not carries:
        raise MeasurementError("no carries to measure")

    value = dict(zip(codes.tolist(), values.tolist()))
    low, high = int(codes.min()), int(codes.max())
    lsb = (value[high] - value[low]) / (high - low)
    if not lsb > 0:
        raise MeasurementError("values do not rise from code %d to code %d" % (low, high))

    dnl = {}
    for carry in carries:
        if carry - 1 not in value or carry not in value:
            raise MeasurementError("codes %d and %d are both needed for their carry" % (carry - 1, carry))
        dnl[carry] = (value[carry] - value[carry - 1]) / lsb - 1
    return dnl


def worst_carry(dnl):
    """Carry and signed DNL of the largest magnitude; the lower carry wins a tie."""
    if not dnl:
        raise MeasurementError("no carry DNL to pick from")
    if not all(np.isfinite(value) for value in dnl.values()):
        raise MeasurementError("a carry DNL is not finite")
    carry = max(sorted(dnl), key=lambda key: abs(dnl[key]))
    return carry, dnl[carry]


# thermometer-coded unit cells beside the binary code, held at MID_COUNT wherever only the
# binary code is set, so that a fine code means the binary code with MID_COUNT cells on
UNARY_CELLS = 8
MID_COUNT = 4


def dco_code(binary, cells):
    """Fine code that the DCO sees: the binary code plus the cells on beyond MID_COUNT."""
    binary = np.asarray(binary)
    cells = np.asarray(cells)
    if binary.shape != cells.shape:
        raise MeasurementError("binary codes and cell counts must be arrays of one shape")
    if np.any((binary < 0) | (binary > 255)) or np.any((cells < 0) | (cells > UNARY_CELLS)):
        raise MeasurementError("a binary code outside 0 to 255 or a cell count outside 0 to %d" % UNARY_CELLS)
    return binary + cells - MID_COUNT


def thermometer(count, cells=UNARY_CELLS):
    """Levels of the unary cells' inputs, cell 0 first, for count cells on."""
    if not 0 <= count <= cells or count != int(count):
        raise MeasurementError("unary count %r outside 0 to %d" % (count, cells))
    return [int(cell < count) for cell in range(cells)]


def unary_steps(counts, values, lsb):
    """Step in binary LSB of each unary cell, keyed by the count that the step reaches.

    The counts must run without a gap, in any order, and values (a DAC current or a DCO
    frequency) are those at each count with the binary code held.
    """
    counts, values = points(counts, values, "count")
    order = np.argsort(counts)
    counts, values = counts[order], values[order]
    if np.any(np.diff(counts) != 1):
        raise MeasurementError("counts %s leave a gap" % counts.tolist())
    if not (np.isfinite(lsb) and lsb > 0):
        raise MeasurementError("the LSB must be a positive number, not %r" % lsb)
    return {int(count): float(step) for count, step in zip(counts[1:], np.diff(values) / lsb)}


def unary_figures(steps):
    """Mean cell step over the LSB, the cell step farthest from one LSB as (count, step), and the
    cells' own DNL against their mean step farthest from zero as (count, dnl); the lower count
    wins a tie."""
    if not steps:
        raise MeasurementError("no unary steps to pick from")
    if not all(np.isfinite(step) for step in steps.values()):
        raise MeasurementError("a unary step is not finite")
    ratio = float(np.mean(list(steps.values())))
    if not ratio > 0:
        raise MeasurementError("the unary cells do not raise the output (mean step %.4g LSB)" % ratio)
    farthest = max(sorted(steps), key=lambda count: abs(steps[count] - 1))
    dnl = {count: step / ratio - 1 for count, step in steps.items()}
    worst = max(sorted(dnl), key=lambda count: abs(dnl[count]))
    return ratio, (farthest, steps[farthest]), (worst, dnl[worst])
