import numpy as np
import pytest

from mayvane.dac import carry_dnl, dco_code, thermometer, unary_figures, unary_steps, worst_carry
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


def test_unary_steps_known_answer():
    lsb = 1.8e-6
    counts = np.arange(9)
    values = 2.3e-4 + lsb * np.array([0, 1, 2, 3.05, 4.05, 5.05, 6.05, 7.05, 8.05])
    steps = unary_steps(counts, values, lsb)
    assert sorted(steps) == list(range(1, 9))
    assert steps[3] == pytest.approx(1.05, abs=1e-9)
    assert all(steps[count] == pytest.approx(1.0, abs=1e-9) for count in steps if count != 3)

    # a cell of two LSB reads as two
    assert unary_steps([0, 1], [0.0, 2 * lsb], lsb) == {1: pytest.approx(2.0)}


def test_unary_steps_in_any_count_order():
    counts = np.arange(9)
    values = 1e-6 * np.array([0, 1, 2, 3.05, 4.05, 5.05, 6.05, 7.05, 8.05])
    order = np.random.default_rng(2).permutation(counts.size)
    assert unary_steps(counts[order], values[order], 1e-6) == pytest.approx(unary_steps(counts, values, 1e-6))


def test_unary_steps_keep_a_falling_cell():
    steps = unary_steps([0, 1, 2], [0.0, 1e-6, 0.9e-6], 1e-6)
    assert steps[2] == pytest.approx(-0.1)


@pytest.mark.parametrize("garble", ["gap", "duplicate", "fraction", "nan", "short", "single", "lsb", "lsb_nan"])
def test_unary_steps_garbled_input_fails(garble):
    counts = np.arange(9).astype(float)
    values = 1e-6 * np.arange(9)
    lsb = 1e-6
    if garble == "gap":
        counts, values = np.delete(counts, 4), np.delete(values, 4)
    elif garble == "duplicate":
        counts[5] = 4
    elif garble == "fraction":
        counts[5] = 4.5
    elif garble == "nan":
        values[3] = np.nan
    elif garble == "short":
        values = values[:-1]
    elif garble == "single":
        counts, values = counts[:1], values[:1]
    elif garble == "lsb":
        lsb = 0.0
    elif garble == "lsb_nan":
        lsb = np.nan
    with pytest.raises(MeasurementError):
        unary_steps(counts, values, lsb)


def test_unary_figures_known_answer():
    steps = {count: 1.0 for count in range(1, 9)}
    steps[3] = 1.08
    ratio, farthest, dnl = unary_figures(steps)
    assert ratio == pytest.approx(1.01)
    assert farthest == (3, pytest.approx(1.08))
    assert dnl == (3, pytest.approx(1.08 / 1.01 - 1))


def test_unary_figures_pick_the_worst_in_both_orders():
    # farthest from one LSB and largest own dnl, a high and a low cell in both places
    for high, low in ((2, 6), (6, 2)):
        steps = {count: 1.0 for count in range(1, 9)}
        steps[high], steps[low] = 1.03, 0.95
        ratio, farthest, dnl = unary_figures(steps)
        assert farthest == (low, pytest.approx(0.95))
        assert dnl == (low, pytest.approx(0.95 / ratio - 1))
        steps[high], steps[low] = 1.05, 0.97
        ratio, farthest, dnl = unary_figures(steps)
        assert farthest == (high, pytest.approx(1.05))
        assert dnl == (high, pytest.approx(1.05 / ratio - 1))


def test_unary_figures_of_a_uniform_offset():
    # every cell 2% short: a ratio of 0.98 with no own dnl
    ratio, farthest, dnl = unary_figures({count: 0.98 for count in range(1, 9)})
    assert ratio == pytest.approx(0.98)
    assert farthest == (1, pytest.approx(0.98))
    assert abs(dnl[1]) < 1e-12


@pytest.mark.parametrize("steps", [{}, {1: 1.0, 2: np.nan}, {1: -1.0, 2: 0.5}])
def test_unary_figures_of_garbled_fail(steps):
    with pytest.raises(MeasurementError):
        unary_figures(steps)


@pytest.mark.parametrize("count, levels", [(0, [0] * 8), (4, [1, 1, 1, 1, 0, 0, 0, 0]), (8, [1] * 8)])
def test_thermometer_levels(count, levels):
    assert thermometer(count) == levels


@pytest.mark.parametrize("count", [-1, 9, 2.5])
def test_thermometer_out_of_range_fails(count):
    with pytest.raises(MeasurementError):
        thermometer(count)


def test_dco_code_adds_the_cells_past_mid():
    assert dco_code(100, 4) == 100
    assert list(dco_code(np.array([100, 100, 255, 0]), np.array([6, 0, 8, 0]))) == [102, 96, 259, -4]


@pytest.mark.parametrize("binary, cells", [(256, 4), (-1, 4), (100, 9), (100, -1), ([1, 2], [4])])
def test_dco_code_out_of_range_fails(binary, cells):
    with pytest.raises(MeasurementError):
        dco_code(binary, cells)
