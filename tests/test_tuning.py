import pytest

from mayvane import driver, spice, tuning

CORNER = {"CORNER": "tt", "PROCESS": "tt", "VDD": "0.7", "TEMP": "25", "CAP_SCALE": "1",
          "RES_SCALE": "1", "WIRE_SCALE": "1", "HEADER": "header.spice", "NETLIST": "cells.spice",
          "DIR": "."}


@pytest.fixture
def corner(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)


def test_tap_loads_on_the_logic_supply():
    include, instance = tuning.tap_loads()
    assert include == ".include %s" % tuning.TAP_LOADS
    assert tuning.TAP_LOADS.is_file()
    assert instance.split()[1:] == ["tap", "logic", "0", "tap_loads"]


def test_tap_loads_deck_sizes():
    fins = {}
    for line in tuning.TAP_LOADS.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("n"):
            fins[fields[0]] = int(fields[-1].split("=")[1])
    # clock gates of tspc_div23, the counter's first stage and the buffer's first inverter
    assert (fins["ndivp"], fins["ndivn"]) == (9, 9)
    assert (fins["ncntp"], fins["ncntn"]) == (4, 5)
    assert (fins["nbufp"], fins["nbufn"]) == (2, 2)


def test_band_step_shared_by_a_half():
    fast, slow = tuning.halves()
    assert sorted(fast + slow) == list(range(tuning.BANDS))
    assert max(fast) == 31
    for fastest, step in ((70e-12, "2.0p"), (104e-12, "2.1p"), (156e-12, "3.0p")):
        estimate = tuning.Estimate(fastest=fastest, slowest=450e-12)
        assert {tuning.band_step(band, estimate) for band in fast} == {step}
        assert {tuning.band_step(band, estimate) for band in slow} == {tuning.STEP}


def test_deck_carries_the_tap_loads(corner):
    windows = tuning.schedule([(0, 255)], tuning.UNKNOWN)
    text = tuning.deck([(0, 255)], windows)
    assert "BUFx2" not in text
    assert "xtap_loads tap logic 0 tap_loads" in text
    assert "uic" in text
    assert "pwl(0 0 200p {vdd})" in text


def test_only_stepping_bits_have_drivers(corner):
    settings = [(63, 255), (18, 255), (18, 90)]
    windows = tuning.schedule(settings, tuning.UNKNOWN)
    lines = tuning.deck(settings, windows).splitlines()
    # 63 to 18 changes band bits 0, 2, 3 and 5, and 255 to 90 fine bits 0, 2, 5 and 7
    for net in ("band0", "band2", "band3", "band5", "fine0", "fine2", "fine5", "fine7"):
        assert "x%s 0 logic drive_%s %s BUFx2_ASAP7_75t_R" % (net, net, net) in lines
    for net in ("band1", "band4", "fine1", "fine3", "fine6"):
        assert not any(line.startswith("x%s " % net) for line in lines)
    xdco = next(line for line in lines if line.startswith("xdco"))
    assert xdco.split()[1:7] == ["band5", "high", "band3", "band2", "high", "band0"]


def test_kit_settling_for_the_low_band_bits():
    times = tuning.settle_times(driver.Driver(edge=8e-12, resistance=4266.0))
    assert times[:4] == tuning.KIT_BAND_SETTLE
    assert times[4:] == tuning.BAND_SETTLE[4:]
    assert tuning.settle_times(None) == tuning.BAND_SETTLE
    # a bit 3 step waits longer behind the driver's resistance than behind a BUFx2
    assert times[3] > tuning.BAND_SETTLE[3]


def test_kit_driver_on_band_bits_0_to_3(corner):
    kit = driver.Driver(edge=8.17e-12, resistance=4266.0)
    settings = [(63, 255), (0, 255)]
    windows = tuning.schedule(settings, tuning.UNKNOWN, settle_times=tuning.settle_times(kit))
    lines = tuning.deck(settings, windows, kit=kit).splitlines()
    for bit in range(4):
        assert "rdrive_band%d band%d_drive band%d 4266.0" % (bit, bit, bit) in lines
        assert not any(line.startswith("xband%d " % bit) for line in lines)
    for bit in (4, 5):
        assert "xband%d 0 logic drive_band%d band%d BUFx2_ASAP7_75t_R" % (bit, bit, bit) in lines
    ramp = next(line for line in lines if line.startswith("vdrive_band0 "))
    # the ramp falls at the start of the band 0 window, over the kit's edge
    start = windows[1][0]
    assert "%.12g {vdd}" % start in ramp and "%.12g 0" % (start + kit.edge) in ramp
    assert ramp.split()[2] == "0"


def test_kit_schedule_waits_longer_on_bit_3(corner):
    kit = driver.Driver(edge=8e-12, resistance=4266.0)
    estimate = tuning.Estimate(fastest=150e-12, slowest=700e-12)
    settings = [(8, 255), (0, 255)]
    plain = tuning.schedule(settings, estimate)
    driven = tuning.schedule(settings, estimate, settle_times=tuning.settle_times(kit))
    assert driven[1][1] - driven[1][0] == pytest.approx(plain[1][1] - plain[1][0]
                                                        + tuning.KIT_BAND_SETTLE[3] - tuning.BAND_SETTLE[3])


def test_carries_start_at_fast_from_the_cap_that_ran():
    from benches.dco import carries

    assert carries.STEPS["fast"][0] == "4p"
    assert carries.STEPS[None][0] == "10p"
    assert all(float(cap[:-1]) <= 4 for cap in carries.STEPS["fast"])


def test_fast_tries_the_finer_step_first(corner, monkeypatch, tmp_path):
    tried = []

    def run(text, folder, name, stop=None):
        tried.append(text.split(".tran ")[1].split()[0])
        raise spice.SimulationError("timestep too small")

    monkeypatch.setattr(spice, "run", run)
    for name, first, last in (("fast", tuning.FALLBACK_STEP, tuning.STEP), ("tt", tuning.STEP, tuning.FALLBACK_STEP)):
        monkeypatch.setenv("SIGNOFF_CORNER", name)
        tried.clear()
        with pytest.raises(spice.SimulationError):
            tuning.measure([(0, 255)], tmp_path, "probe")
        assert (tried[0], tried[-1]) == (first, last)
        assert len(tried) == len(tuning.OPTIONS) + 1
