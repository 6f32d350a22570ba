import re

import numpy as np
import pytest

from mayvane import stimulus
from mayvane.waveform import MeasurementError, crossings


def points(text):
    """Times and levels (vdd = 1) of a pwl or pulse value."""
    numbers = re.sub(r"\{vdd\}", "1", re.fullmatch(r"\w+\((.*)\)", text).group(1)).split()
    return [float(n) for n in numbers]


def trace(text, stop, step=1e-13):
    """A pwl value sampled on a fine grid."""
    values = points(text)
    time = np.arange(0, stop, step)
    return time, np.interp(time, values[0::2], values[1::2])


def test_bits_lsb_first():
    assert stimulus.bits(0b100110, 6) == [0, 1, 1, 0, 0, 1]
    assert stimulus.bits(128, 8) == [0] * 7 + [1]


def test_bits_that_do_not_fit_fail():
    with pytest.raises(MeasurementError):
        stimulus.bits(64, 6)
    with pytest.raises(MeasurementError):
        stimulus.bits(-1, 6)


def test_pwl_text():
    assert stimulus.pwl([(0, "0"), (1e-10, "{vdd}")]) == "pwl(0 0 1e-10 {vdd})"


def test_pwl_garbled_fails():
    with pytest.raises(MeasurementError):
        stimulus.pwl([])
    with pytest.raises(MeasurementError):
        stimulus.pwl([(2e-9, "0"), (1e-9, "{vdd}")])


def test_logic_rises_and_falls_at_their_times():
    text = stimulus.logic([(3e-9, 0), (1e-9, 1)], 0, edge=20e-12)
    time, value = trace(text, 5e-9)
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1.01e-9], abs=1e-13)
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3.01e-9], abs=1e-13)
    assert value[0] == 0


def test_logic_skips_repeated_levels():
    text = stimulus.logic([(1e-9, 1), (2e-9, 1), (3e-9, 0)], 1)
    assert text == "pwl(0 {vdd} 3e-09 {vdd} 3.02e-09 0)"


def test_clock_duty_and_period():
    low, high, delay, rise, fall, width, period = points(stimulus.clock(2e-10, 1e-10, edge=15e-12))
    assert (low, high) == (0, 1)
    assert [delay, rise, fall, width, period] == pytest.approx([1e-10, 15e-12, 15e-12, 85e-12, 2e-10])


def test_clock_too_short_fails():
    with pytest.raises(MeasurementError):
        stimulus.clock(40e-12, 0, edge=20e-12)


def test_driver_and_tie_pins():
    assert stimulus.driver("p2", "p2_src") == "xp2 vss vdd p2_src p2 BUFx2_ASAP7_75t_R"
    assert stimulus.tie("band0", 1, "0", "logic") == "xtie_band0 0 logic band0 TIEHIx1_ASAP7_75t_R"
    assert stimulus.tie("band1", 0) == "xtie_band1 vss vdd band1 TIELOx1_ASAP7_75t_R"


def test_tie_of_no_level_fails():
    with pytest.raises(MeasurementError):
        stimulus.tie("band0", 2)


def test_edge_is_centred_on_its_time():
    assert stimulus.edge(1e-9, "0", "{vdd}") == [(pytest.approx(0.99e-9), "0"), (pytest.approx(1.01e-9), "{vdd}")]
    assert stimulus.edge(1e-9, "{vdd}", "0", width=4e-12) == [(pytest.approx(0.998e-9), "{vdd}"),
                                                              (pytest.approx(1.002e-9), "0")]


def test_stepped_ramp_segments_and_hold():
    assert stimulus.stepped_ramp(4e-12, 2e-12, 6e-12) == "pwl(0 {vdd*0} 2e-12 {vdd*0.5} 4e-12 {vdd*1} 6e-12 {vdd*1})"
    text = re.sub(r"\{vdd\*([^}]*)\}", r"\1", stimulus.stepped_ramp(200e-12, 2e-12, 300e-12))
    time, value = trace(text, 300e-12)
    assert np.interp(50e-12, time, value) == pytest.approx(0.25)
    assert value[-1] == 1


def test_stepped_ramp_garbled_fails():
    with pytest.raises(MeasurementError):
        stimulus.stepped_ramp(1e-12, 2e-12, 4e-12)
    with pytest.raises(MeasurementError):
        stimulus.stepped_ramp(4e-12, 2e-12, 2e-12)


def test_code_sources_change_each_bit_a_half_cycle_ahead():
    lines = stimulus.code_sources([5, 5, 6], 2e-9, 4e-9, 3)
    assert [line.split()[0] for line in lines] == ["vcode2", "xcode2", "vcode1", "xcode1", "vcode0", "xcode0"]
    assert lines[0] == "vcode2 code2_in 0 pwl(0 {vdd})"
    assert lines[1] == "xcode2 0 vdd code2_in code2 BUFx2_ASAP7_75t_R"

    # bit 1 rises and bit 0 falls for the third code, 1.5 periods before its edge at 10 ns
    time, value = trace(lines[2].split(None, 3)[3], 8e-9)
    assert crossings(time, value, 0.5, "rise") == pytest.approx([4e-9], abs=1e-13)
    time, value = trace(lines[4].split(None, 3)[3], 8e-9)
    assert crossings(time, value, 0.5, "fall") == pytest.approx([4e-9], abs=1e-13)
    assert value[0] == 1


def test_code_sources_garbled_fails():
    with pytest.raises(MeasurementError):
        stimulus.code_sources([], 2e-9, 4e-9, 8)
    with pytest.raises(MeasurementError):
        stimulus.code_sources([256], 2e-9, 4e-9, 8)
    # a change that would fall before time zero
    with pytest.raises(MeasurementError):
        stimulus.code_sources([0, 1], 2e-9, 4e-9, 8)
