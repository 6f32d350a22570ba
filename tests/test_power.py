import math

import numpy as np
import pytest

import benches.power.__main__ as bench
from mayvane.driver import Driver
from mayvane.waveform import MeasurementError

VDD = 0.7


def input_current(time, load, edge=20e-12):
    """Current into a capacitor of load under the kit input deck's two edges."""
    rise = np.clip((time - 1e-9) / edge, 0, 1)
    fall = np.clip((time - 2e-9) / edge, 0, 1)
    return load * np.gradient(VDD * (rise - fall), time)


TIME = np.linspace(0, 3e-9, 30001)


def test_static_bits_of_the_codes():
    levels = dict(bench.static_bits(18, 90))
    assert len(levels) == 31
    assert [net for net, level in levels.items() if level] == [
        "band1", "band4", "fine1", "fine3", "fine4", "fine6", "unary0", "unary1", "en", "p2", "code7"]


def test_deck_drives_static_bits_through_the_kit_resistance(corner):
    kit = Driver(edge=8e-12, resistance=4000.0)
    text = bench.deck(18, 90, bench.stop_time(), kit, 0.53e-15, [0.02, 0.01, 0.07])
    lines = text.splitlines()
    assert "TIE" not in text and "BUFx2" not in text
    assert sum(line.startswith("rdrive_") for line in lines) == 31
    assert "rdrive_unary1 logic unary1 4000.0" in lines and "rdrive_unary2 0 unary2 4000.0" in lines
    assert not any(line.startswith("rdrive_unary4") for line in lines)
    assert "rdrive_band1 logic band1 4000.0" in lines
    assert "rdrive_band0 0 band0 4000.0" in lines
    assert "rdrive_en logic en 4000.0" in lines
    assert ".param input_load=5.3e-16" in lines
    assert ".tran 2p 13200p 0 {step} uic" in lines
    # the circuit comes ahead of the sources
    assert lines.index(".include %s" % (bench.HERE / "power.sp")) < min(
        index for index, line in enumerate(lines) if line.startswith(("vref", "rdrive_")))


def test_circuit_keeps_kit_buffers_only_on_reference_and_reset():
    lines = (bench.HERE / "power.sp").read_text().splitlines()
    cells = [line.split()[0] for line in lines if line.split() and line.split()[-1].endswith("ASAP7_75t_R")]
    assert cells == ["xref", "xrst"]
    loads = [line.split()[1] for line in lines if line.startswith("cload_")]
    assert loads == ["bbpd", "bbpd_b", "ref_rt"] + ["count%d" % bit for bit in range(6)]
    assert all(line.endswith("{input_load}") for line in lines if line.startswith("cload_"))


def test_window_opens_after_the_release():
    opens = bench.REFERENCE_DELAY + bench.SETTLE_CYCLES * bench.REFERENCE_PERIOD
    assert opens > bench.RELEASE
    closes = opens + bench.CYCLES * bench.REFERENCE_PERIOD
    assert closes < bench.stop_time() < closes + bench.REFERENCE_PERIOD / 4


def test_input_capacitance_known_load():
    load = bench.input_capacitance(TIME, input_current(TIME, 0.53e-15), VDD)
    assert load == pytest.approx(0.53e-15, rel=1e-3)


def test_input_capacitance_refuses_a_swapped_sign():
    with pytest.raises(MeasurementError):
        bench.input_capacitance(TIME, -input_current(TIME, 0.53e-15), VDD)


def test_input_capacitance_refuses_charge_not_given_back():
    current = input_current(TIME, 0.53e-15)
    current[TIME > 1.9e-9] = 0
    with pytest.raises(MeasurementError):
        bench.input_capacitance(TIME, current, VDD)


def test_input_capacitance_refuses_a_short_run():
    short = TIME[TIME < 2.5e-9]
    with pytest.raises(MeasurementError):
        bench.input_capacitance(short, input_current(short, 0.53e-15), VDD)


def test_input_capacitance_refuses_a_garbled_current():
    current = input_current(TIME, 0.53e-15)
    current[10010] = math.nan
    with pytest.raises(MeasurementError):
        bench.input_capacitance(TIME, current, VDD)


def test_supply_power_of_a_pulsed_current():
    time = np.linspace(0, 10e-9, 10001)
    # 3 mA for the first half of each 200 ps period, 1 mA otherwise
    current = -np.where((time % 200e-12) < 100e-12, 3e-3, 1e-3)
    power = bench.supply_power(time, current, VDD, 5e-9, 9e-9)
    assert power == pytest.approx(2e-3 * VDD, rel=1e-2)


def test_supply_power_refuses_a_supply_that_takes_power():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        bench.supply_power(time, np.full_like(time, 1e-3), VDD, 5e-9, 9e-9)


def test_edge_rate_of_falling_edges():
    time = np.linspace(0, 13.2e-9, 13201)
    # low from 7 ns to 9.4 ns of each 4 ns period
    wave = np.where(((time - 7e-9) % 4e-9) < 2.4e-9, 0.0, VDD)
    wave[time < 7e-9] = VDD
    assert bench.edge_rate(time, wave, VDD / 2, 5e-9, "fall") == pytest.approx(250e6, rel=1e-3)
    with pytest.raises(MeasurementError):
        bench.edge_rate(time, wave, VDD / 2, 5e-9, "rise")


def test_deck_starts_the_dtc_settled_at_its_code(corner):
    kit = Driver(edge=8e-12, resistance=4000.0)
    lines = bench.deck(18, 90, bench.stop_time(), kit, 0.53e-15, [0.02, 0.01, 0.07]).splitlines()
    preset = next(line for line in lines if line.startswith(".ic "))
    assert "v(xpll.xdtc.amp)=0.02 " in preset and "v(xpll.i_dtc)=0.01 " in preset
    assert "v(xpll.xdtc.hold7)={vdd}" in preset and "v(xpll.xdtc.hold6)=0" in preset
    assert all(wave in next(line for line in lines if line.startswith(".save")) for wave in bench.DTC_WAVES)


def test_settle_deck_bits_are_the_enable_and_the_code():
    assert dict(bench.dtc_bits()) == dict([("en", 1), ("code7", 1)] + [("code%d" % bit, 0) for bit in range(7)])
