import numpy as np

from mayvane.waveform import MeasurementError

MAJOR_CARRIES = (32, 64, 96, 128, 160, 192, 224)


def carry_dnl(codes, values, carries=MAJOR_CARRIES):
    """DNL in LSB of the step from code c - 1 to c for each carry c.

    The LSB is the mean step from the lowest to the highest code given, so
    values (a DAC current or a DCO frequency) must rise with the code.
    """
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or codes.size < 2:
        raise MeasurementError("codes and values must be two equal 1-D arrays of two or more points")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes.astype(float))) or np.any(codes != np.round(codes)):
            raise MeasurementError("codes must be whole numbers")
        codes = codes.astype(int)
    if np.unique(codes).size != codes.size:
        raise MeasurementError("a code appears more than once")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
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
