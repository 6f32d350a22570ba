import math

import numpy as np
import pytest

from mayvane import driver
from mayvane.waveform import MeasurementError

VDD = 0.7


def ramp_pulse(time, start, stop, width):
    rise = np.clip((time - start) / width, 0, 1)
    fall = np.clip((time - stop) / width, 0, 1)
    return VDD * (rise - fall)


def rc_pulse(time, start, stop, tau):
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0)
    level = rise[np.searchsorted(time, stop)]
    fall = np.where(time > stop, level * (1 - np.exp(-(time - stop) / tau)), 0)
    return VDD * (rise - fall)


TIME = np.linspace(0, 3e-9, 30001)


def test_edge_of_a_linear_ramp():
    wave = ramp_pulse(TIME, 1e-9, 2e-9, 30e-12)
    assert driver.edge_time(TIME, wave, VDD) == pytest.approx(30e-12, rel=1e-3)


def test_edge_averages_rise_and_fall():
    wave = np.interp(TIME, [0, 1e-9, 1.02e-9, 2e-9, 2.04e-9, 3e-9], [0, 0, VDD, VDD, 0, 0])
    assert driver.edge_time(TIME, wave, VDD) == pytest.approx(30e-12, rel=1e-3)


def test_resistance_from_two_loads():
    resistance, light, added = 4e3, 1e-15, 2e-15
    waves = [rc_pulse(TIME, 1e-9, 2e-9, resistance * load) for load in (light, light + added)]
    assert driver.drive_resistance(TIME, *waves, VDD, added) == pytest.approx(resistance, rel=1e-2)


def test_resistance_refuses_swapped_loads():
    waves = [rc_pulse(TIME, 1e-9, 2e-9, 4e3 * load) for load in (3e-15, 1e-15)]
    with pytest.raises(MeasurementError):
        driver.drive_resistance(TIME, *waves, VDD, 2e-15)


def test_resistance_refuses_a_flat_output():
    flat = np.zeros_like(TIME)
    wave = rc_pulse(TIME, 1e-9, 2e-9, 4e-12)
    with pytest.raises(MeasurementError):
        driver.drive_resistance(TIME, wave, flat, VDD, 2e-15)


def test_edge_refuses_a_garbled_wave():
    wave = ramp_pulse(TIME, 1e-9, 2e-9, 30e-12)
    wave[100] = math.nan
    with pytest.raises(MeasurementError):
        driver.edge_time(TIME, wave, VDD)


def test_ramp_lines():
    kit = driver.Driver(edge=8e-12, resistance=4000.0)
    lines = kit.ramp("fine0", [(800.123456e-9, 1), (900e-9, 1), (1e-6, 0)], 0).splitlines()
    assert lines[0] == ("vdrive_fine0 fine0_drive vss pwl(0 0 8.00123456e-07 0 8.00131456e-07 {vdd} "
                        "1e-06 {vdd} 1.000008e-06 0)")
    assert lines[1] == "rdrive_fine0 fine0_drive fine0 4000.0"


def test_ramp_refuses_a_level_that_is_not_a_bit():
    kit = driver.Driver(edge=8e-12, resistance=4000.0)
    with pytest.raises(MeasurementError):
        kit.ramp("fine0", [(1e-9, 2)], 0)
