import numpy as np
import pytest

from mayvane.dac import carry_dnl, worst_carry
from mayvane.waveform import MeasurementError


def binary_dac(weights, unit=2e-6, offset=1.7e-3):
    """Output of an 8-bit binary DAC at every code, bit k worth weights[k] units."""
    codes = np.arange(256)
    values = offset + unit * sum(weight * ((codes >> bit) & 1) for bit, weight in enumerate(weights))
    return codes, values


def test_ideal_dac_has_no_dnl():
    codes, values = binary_dac([1, 2, 4, 8, 16, 32, 64, 128])
    dnl = carry_dnl(codes, values)
    assert sorted(dnl) == [32, 64, 96, 128, 160, 192, 224]
    assert all(abs(value) < 1e-9 for value in dnl.values())


def test_short_msb_known_answer():
    # bit 7 at 127.5 units: full scale 254.5 units, so the LSB is 254.5 / 255 units and the
    # 127 to 128 step is 0.5 units
    codes, values = binary_dac([1, 2, 4, 8, 16, 32, 64, 127.5])
    lsb = 254.5 / 255
    dnl = carry_dnl(codes, values)
    assert dnl[128] == pytest.approx(0.5 / lsb - 1, abs=1e-9)
    assert dnl[128] == pytest.approx(-0.49902, abs=1e-4)
    assert dnl[64] == pytest.approx(1 / lsb - 1, abs=1e-9)
    assert dnl[64] > 0


def test_falling_values_fail():
    codes, values = binary_dac([1, 2, 4, 8, 16, 32, 64, 128])
    with pytest.raises(MeasurementError):
        carry_dnl(codes, values[::-1])


def test_frequency_in_any_code_order():
    codes, values = binary_dac([1, 2, 4, 8, 16, 32, 64, 127.5])
    order = np.random.default_rng(1).permutation(codes.size)
    assert carry_dnl(codes[order], values[order]) == pytest.approx(carry_dnl(codes, values))


def test_only_the_needed_codes():
    codes, values = binary_dac([1, 2, 4, 8, 16, 32, 64, 127.5])
    keep = [0, 63, 64, 127, 128, 255]
    dnl = carry_dnl(codes[keep], values[keep], carries=(64, 128))
    assert dnl == pytest.approx(carry_dnl(codes, values, carries=(64, 128)))


def test_missing_carry_code_fails():
    codes, values = binary_dac([1, 2, 4, 8, 16, 32, 64, 128])
    keep = codes != 127
    with pytest.raises(MeasurementError, match="127 and 128"):
        carry_dnl(codes[keep], values[keep])


@pytest.mark.parametrize("garble", ["nan", "short", "duplicate", "fraction", "empty", "flat"])
def test_garbled_input_fails(garble):
    codes, values = binary_dac([1, 2, 4, 8, 16, 32, 64, 128])
    codes = codes.astype(float)
    if garble == "nan":
        values[100] = np.nan
    elif garble == "short":
        values = values[:-1]
    elif garble == "duplicate":
        codes[5] = 4
    elif garble == "fraction":
        codes[5] = 4.5
    elif garble == "empty":
        codes, values = codes[:0], values[:0]
    elif garble == "flat":
        values = np.full(codes.size, 1e-3)
    with pytest.raises(MeasurementError):
        carry_dnl(codes, values)


def test_worst_is_largest_magnitude_in_both_orders():
    assert worst_carry({64: -0.32, 128: 0.2}) == (64, -0.32)
    assert worst_carry({64: 0.2, 128: -0.32}) == (128, -0.32)
    assert worst_carry({64: 0.32, 128: -0.2}) == (64, 0.32)
    assert worst_carry({64: -0.2, 128: 0.32}) == (128, 0.32)


def test_worst_keeps_sign_of_known_dac():
    codes, values = binary_dac([1, 2, 4, 8, 16, 32, 64, 127.5])
    carry, value = worst_carry(carry_dnl(codes, values))
    assert carry == 128
    assert value == pytest.approx(-0.49902, abs=1e-4)


@pytest.mark.parametrize("dnl", [{}, {64: np.nan, 128: 0.1}])
def test_worst_of_garbled_fails(dnl):
    with pytest.raises(MeasurementError):
        worst_carry(dnl)
