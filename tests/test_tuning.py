import numpy as np
import pytest

from mayvane import dac, driver, spice, tuning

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
    # band-0 and band-63 periods at code 255 of each corner, and each half's step
    for corner, fastest, slowest, fast_step, slow_step in (("fast", 70e-12, 238e-12, "1.4p", "2.0p"),
                                                            ("tt", 104e-12, 416e-12, "2.1p", "3.0p"),
                                                            ("slow", 156e-12, 699e-12, "3.0p", "3.0p")):
        estimate = tuning.Estimate(fastest=fastest, slowest=slowest)
        assert {tuning.band_step(band, estimate, corner) for band in fast} == {fast_step}
        assert {tuning.band_step(band, estimate, corner) for band in slow} == {slow_step}


def test_band_step_reads_the_corner(corner, monkeypatch):
    estimate = tuning.Estimate(fastest=150e-12, slowest=600e-12)
    assert tuning.band_step(40, estimate) == "3.0p"
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    assert tuning.band_step(40, estimate) == "2.0p"


def test_tap_loads_next_stage_gates():
    loads = {}
    for line in tuning.TAP_LOADS.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("cg_"):
            loads[fields[1]] = float(fields[3].rstrip("f"))
    # fins of the gates after each next stage, at 0.058 fF a fin
    for net, fins in (("div_next", 27), ("cnt_next", 17), ("buf_next", 36)):
        assert loads[net] == pytest.approx(fins * 0.058, abs=0.005)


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


def test_schedule_lead_known_answer():
    # band 8 at 150 ps + 550 ps x 8 / 63 = 219.8 ps, after bit 3's 0.3 ns at the slow corner's speed
    estimate = tuning.Estimate(fastest=150e-12, slowest=700e-12, spread=0.0)
    settings = [(0, 255), (8, 255), (8, 0)]
    for lead in (0.0, 0.5, 1.0):
        windows = tuning.schedule(settings, estimate, lead=lead)
        period = 150e-12 + 550e-12 * 8 / 63
        assert windows[1][1] - windows[1][0] == pytest.approx(0.3e-9 + lead * period)
        assert windows[1][2] - windows[1][1] == pytest.approx(1.8 * period)
        # a fine step waits FINE_SETTLE, whatever the lead
        assert windows[2][1] - windows[2][0] == pytest.approx(tuning.FINE_SETTLE + lead * period)
        assert windows[0][1] == pytest.approx(tuning.START_SETTLE + 150e-12)
    assert tuning.schedule(settings, estimate) == tuning.schedule(settings, estimate, lead=tuning.LEAD)


@pytest.mark.parametrize("name", ["tt", "fast"])
def test_attempts_never_coarser_than_asked_below_the_standard_step(corner, monkeypatch, tmp_path, name):
    tried = []

    def run(text, folder, name, stop=None):
        options = text.split(".option ")[1].split("\n")[0] if ".option " in text else ""
        tried.append((options, text.split(".tran ")[1].split()[0]))
        raise spice.SimulationError("timestep too small")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setenv("SIGNOFF_CORNER", name)
    sets = list(tuning.OPTIONS)
    for step, expected in ((tuning.STEP, [(options, tuning.STEP) for options in sets]),
                           ("1.4p", [(options, "1.4p") for options in sets]),
                           ("3.0p", [("", "3.0p")] + [(options, tuning.STEP) for options in sets])):
        tried.clear()
        with pytest.raises(spice.SimulationError):
            tuning.measure([(0, 255)], tmp_path, "probe", step=step)
        assert tried == expected + [("", tuning.FALLBACK_STEP)]


def fine_curve(f_low, f_high, bend):
    """A band whose frequency lies `bend` of its span above the straight line through the middle codes."""
    def frequency(fine):
        x = fine / 255
        return f_low + (f_high - f_low) * (x + bend * min(1.0, 8 * x, 8 * (1 - x)))
    return frequency


def stub_runs(monkeypatch, curves):
    runs = []

    def measure(settings, folder, name, estimate=tuning.UNKNOWN, step=tuning.STEP, kit=None, **ignored):
        (band, fine), = settings
        runs.append((band, fine, step))
        return {}, [(curves[band](fine), 0.42, (0.0, 1e-9, 2e-9))]

    monkeypatch.setattr(tuning, "measure", measure)
    return runs


def table_of(curves):
    return {(band, fine): (curve(fine), 0.42) for band, curve in curves.items() for fine in (0, 255)}


ESTIMATE = tuning.Estimate(fastest=104e-12, slowest=416e-12)


def test_codes_on_the_predicted_bend_take_one_run(corner, monkeypatch):
    curves = {17: fine_curve(4.95e9, 5.45e9, 0.04), 18: fine_curve(4.80e9, 5.28e9, 0.04),
              19: fine_curve(4.66e9, 5.12e9, 0.04)}
    runs = stub_runs(monkeypatch, curves)
    codes = tuning.find_codes(5.0e9, ".", table=table_of(curves), estimate=ESTIMATE, bend=0.04)
    # 5.0 GHz is 0.417 of band 18's span, so 0.377 on the line: code 96
    assert runs == [(18, 96, tuning.band_step(18, ESTIMATE))]
    assert (codes.band, codes.fine) == (18, 96)
    assert codes.frequency == pytest.approx(5.0e9, rel=2e-4)
    assert codes.step == pytest.approx(0.48e9 / 255 / codes.frequency)
    assert codes.bend == pytest.approx(0.04, abs=0.002)


def test_codes_off_the_bend_are_moved_once(corner, monkeypatch):
    curves = {band: fine_curve(4.80e9 - 0.14e9 * (band - 18), 5.28e9 - 0.16e9 * (band - 18), 0.075)
              for band in (17, 18, 19)}
    runs = stub_runs(monkeypatch, curves)
    codes = tuning.find_codes(5.0e9, ".", table=table_of(curves), estimate=ESTIMATE, bend=0.04)
    # the first run, 0.035 of the span high, lies about nine steps over the target
    assert [fine for _, fine, _ in runs] == [96, 87]
    assert codes.fine == 87
    assert abs(codes.frequency - 5.0e9) < 0.48e9 / 255
    assert codes.bend == pytest.approx(0.075, abs=0.003)


def test_codes_still_off_after_two_runs_fail(corner, monkeypatch):
    # a band whose frequency rises at twice its mean step near the target
    def steep(fine):
        return 5.0e9 + 2 * 0.48e9 / 255 * (fine - 100)

    curves = {18: steep, 17: fine_curve(4.95e9, 5.45e9, 0.04), 19: fine_curve(4.66e9, 5.12e9, 0.04)}
    table = table_of(curves)
    table[(18, 0)], table[(18, 255)] = (4.80e9, 0.42), (5.28e9, 0.42)
    runs = stub_runs(monkeypatch, curves)
    with pytest.raises(spice.SimulationError, match="after 2 runs"):
        tuning.find_codes(5.0e9 + 7 * 0.48e9 / 255, ".", table=table, estimate=ESTIMATE, bend=0.5)
    assert len(runs) == 2


def test_codes_need_a_band_that_holds_the_target(corner, monkeypatch):
    curves = {18: fine_curve(4.80e9, 5.28e9, 0.04)}
    stub_runs(monkeypatch, curves)
    with pytest.raises(Exception, match="no band holds"):
        tuning.find_codes(6.0e9, ".", table=table_of(curves), estimate=ESTIMATE)


def carries_vectors(values, settle=0.3e-9, hold=8e-9):
    """DAC current holding each value for `hold`, settling with `settle` after each step, on a grid
    that is dense for the first ns of each code and sparse after."""
    from benches.dco import carries

    times, current = [], []
    for index, value in enumerate(values):
        start = index * hold
        before = values[index - 1] if index else value
        for offset in np.concatenate((np.linspace(0, 1e-9, 200, endpoint=False), np.arange(1e-9, hold, 0.37e-9))):
            times.append(start + offset)
            current.append(value + (before - value) * np.exp(-offset / settle))
    times.append(len(values) * hold)
    current.append(values[-1])
    assert carries.HOLD == hold
    return {"time": np.array(times), "i(vdac)": np.array(current)}


def dac_current(codes, lsb=1.8e-6, short=0.0, cells=None):
    """DAC current at each (binary, unary count) pair: codes from 128 up `short` LSB short, and
    each cell one LSB unless cells gives its step."""
    cells = cells or {}
    steps = [cells.get(count, 1.0) for count in range(1, dac.UNARY_CELLS + 1)]
    return [lsb * (code - short * (code >= 128) + sum(steps[:count]) - sum(steps[:dac.MID_COUNT]))
            for code, count in codes]


def test_carries_sweep_steps_every_cell_at_one_binary_code():
    from benches.dco import carries

    codes = carries.sweep_codes()
    assert len(codes) == len(set(codes)) == 16 + dac.UNARY_CELLS
    assert [code for code, count in codes if count == dac.MID_COUNT] == [
        0, 31, 32, 63, 64, 95, 96, 127, 128, 159, 160, 191, 192, 223, 224, 255]
    assert sorted(count for code, count in codes if code == carries.UNARY_BINARY) == list(range(dac.UNARY_CELLS + 1))


def test_carries_known_dnl_on_uneven_steps(corner, monkeypatch, tmp_path):
    from benches.dco import carries

    codes = carries.sweep_codes()
    # codes from 128 up run 0.05 LSB short, so 127 to 128 carries -0.05 LSB
    values = dac_current(codes, short=0.05)
    monkeypatch.setattr(spice, "run_stepped", lambda text, folder, name, stop, steps: carries_vectors(values))
    steps = carries.measure(tmp_path, {"fine": 1.7e-3, "unit": 0.8e-3})
    worst, value = steps.worst
    assert worst == 128
    assert value == pytest.approx(-0.05, abs=2e-3)
    assert all(abs(steps.dnl[carry]) < 2e-3 for carry in steps.dnl if carry != 128)
    # the LSB from codes 0 to 255 is 254.95 / 255 of a cell
    assert steps.ratio == pytest.approx(255 / 254.95, abs=2e-4)


@pytest.mark.parametrize("cells, farthest, largest", [({3: 1.05, 2: 0.98}, 3, 3), ({2: 0.95, 4: 1.02}, 2, 2)])
def test_carries_known_unary_steps(corner, monkeypatch, tmp_path, cells, farthest, largest):
    from benches.dco import carries

    codes = carries.sweep_codes()
    values = dac_current(codes, cells=cells)
    monkeypatch.setattr(spice, "run_stepped", lambda text, folder, name, stop, steps: carries_vectors(values))
    steps = carries.measure(tmp_path, {"fine": 1.7e-3, "unit": 0.8e-3})
    mean = (dac.UNARY_CELLS + sum(step - 1 for step in cells.values())) / dac.UNARY_CELLS
    assert steps.ratio == pytest.approx(mean, abs=2e-4)
    assert steps.unary_worst[0] == farthest
    assert steps.unary_worst[1] == pytest.approx(cells[farthest], abs=2e-4)
    assert steps.unary_dnl[0] == largest
    assert steps.unary_dnl[1] == pytest.approx(cells[largest] / mean - 1, abs=2e-4)
    assert steps.unary[1] == pytest.approx(1.0, abs=2e-4)


def test_carries_garbled_current_fails(corner, monkeypatch, tmp_path):
    from benches.dco import carries

    codes = carries.sweep_codes()
    values = dac_current(codes)
    vectors = carries_vectors(values)
    hold = codes.index((carries.UNARY_BINARY, 3))
    vectors["i(vdac)"][(vectors["time"] > (hold + 0.5) * carries.HOLD) & (vectors["time"] < (hold + 1) * carries.HOLD)] = np.nan
    monkeypatch.setattr(spice, "run_stepped", lambda text, folder, name, stop, steps: vectors)
    with pytest.raises(spice.SimulationError, match="not finite"):
        carries.measure(tmp_path, {"fine": 1.7e-3, "unit": 0.8e-3})


def test_carries_unsettled_code_fails(corner, monkeypatch, tmp_path):
    from benches.dco import carries

    values = dac_current(carries.sweep_codes())
    monkeypatch.setattr(spice, "run_stepped",
                        lambda text, folder, name, stop, steps: carries_vectors(values, settle=2e-9))
    with pytest.raises(spice.SimulationError, match="still moves"):
        carries.measure(tmp_path, {"fine": 1.7e-3, "unit": 0.8e-3})


def test_carries_deck_caps_the_step_loosely(corner):
    from benches.dco import carries

    text, stop = carries.deck(carries.sweep_codes(), {"fine": 1.7e-3, "unit": 0.8e-3})
    assert ".tran 10p %dp 0 {step}" % round(stop * 1e12) in text
    assert "method=gear" in (carries.HERE / "carries.sp").read_text()
    assert ".include %s" % (carries.HERE / "carries.sp") in text
    assert carries.STEPS[0] == "100p"
    assert [float(cap[:-1]) for cap in carries.STEPS] == sorted((float(cap[:-1]) for cap in carries.STEPS), reverse=True)


def test_carries_deck_drives_the_unary_cells_as_a_thermometer(corner):
    from benches.dco import carries

    text, _ = carries.deck([(0, 2), (128, 0), (128, 4)], {"fine": 1.7e-3, "unit": 0.8e-3})
    assert "vunary1 unary1 0 pwl(0 {vdd*1} 8000.0p {vdd*1} 8020.0p {vdd*0} 16000.0p {vdd*0} 16020.0p {vdd*1})" in text
    assert "vunary2 unary2 0 pwl(0 {vdd*0} 16000.0p {vdd*0} 16020.0p {vdd*1})" in text
    assert "vunary4" not in text
    assert "vfine7 fine7 0 pwl(0 {vdd*0} 8000.0p {vdd*0} 8020.0p {vdd*1})" in text


def test_deck_holds_the_unary_cells_at_mid_count(corner):
    windows = tuning.schedule([(0, 255)], tuning.UNKNOWN)
    instance = next(line for line in tuning.deck([(0, 255)], windows).splitlines() if line.startswith("xdco "))
    fields = instance.split()
    # band5..band0, fine7..fine0, then unary3..unary0
    assert fields[15:19] == ["low"] * 2 + ["high"] * 2
    assert fields[19:] == ["i_fine", "i_unit", "tap", "vdd", "0", "dco"]


def ring_vectors(period=200e-12, stop=2e-9):
    """n4 as a square wave of the period, and a supply current of -1 mA with a 0.5 mA swing at twice
    its frequency, so a mean over whole periods is exactly 1 mA."""
    time = np.linspace(0, stop, 200001)
    cycle = (time / period) % 1.0
    return {"time": time, "v(xdco.xring.n4)": 0.7 * (cycle < 0.5),
            "i(vsup)": -1e-3 - 0.5e-3 * np.sin(4 * np.pi * time / period)}


@pytest.mark.parametrize("start, rising", [(0.61e-9, 1), (0.59e-9, 2)])
def test_supply_power_over_whole_periods(corner, start, rising):
    from mayvane.waveform import crossings

    vectors = ring_vectors()
    edges = crossings(vectors["time"], vectors["v(xdco.xring.n4)"], 0.35, "rise")
    assert np.count_nonzero((edges >= start) & (edges <= start + 1.8 * 200e-12)) == rising
    power = tuning.supply_power(vectors, start, start + 1.8 * 200e-12)
    assert power == pytest.approx(0.7e-3, rel=2e-3)
    # a supply at twice the current reads twice the power
    vectors["i(vsup)"] = 2 * vectors["i(vsup)"]
    assert tuning.supply_power(vectors, start, start + 1.8 * 200e-12) == pytest.approx(1.4e-3, rel=2e-3)


def test_supply_power_fails_without_a_whole_period(corner):
    with pytest.raises(spice.SimulationError, match="fewer than two"):
        tuning.supply_power(ring_vectors(), 0.55e-9, 0.55e-9 + 0.9 * 200e-12)


def test_kit_driver_on_the_fine_bits_of_a_chain(corner):
    kit = driver.Driver(edge=8.17e-12, resistance=4266.0)
    settings = [(63, 255), (18, 255), (18, 90)]
    windows = tuning.schedule(settings, tuning.UNKNOWN, settle_times=tuning.settle_times(kit))
    lines = tuning.deck(settings, windows, kit=kit, fine_kit=True).splitlines()
    # 255 to 90 steps fine bits 0, 2, 5 and 7 at the start of the last window
    for bit in (0, 2, 5, 7):
        assert "rdrive_fine%d fine%d_drive fine%d 4266.0" % (bit, bit, bit) in lines
        ramp = next(line for line in lines if line.startswith("vdrive_fine%d " % bit))
        assert "%.12g {vdd}" % windows[2][0] in ramp and "%.12g 0" % (windows[2][0] + kit.edge) in ramp
    # the bits that hold their level are driven too, never by a tie cell or a BUFx2
    for bit in (1, 3, 4, 6):
        assert "vdrive_fine%d fine%d_drive 0 pwl(0 {vdd})" % (bit, bit) in lines
    assert not any(line.startswith("xfine") for line in lines)
    xdco = next(line for line in lines if line.startswith("xdco")).split()
    assert xdco[7:15] == ["fine%d" % bit for bit in range(7, -1, -1)]
    assert xdco[1:7] == ["band5", "high", "band3", "band2", "high", "band0"]
    assert "xband5 0 logic drive_band5 band5 BUFx2_ASAP7_75t_R" in lines
    # without fine_kit the fine bits keep their BUFx2
    plain = tuning.deck(settings, windows, kit=kit).splitlines()
    assert "xfine7 0 logic drive_fine7 fine7 BUFx2_ASAP7_75t_R" in plain


def stub_chains(monkeypatch, frequency):
    runs = []

    def measure(settings, folder, name, estimate=tuning.UNKNOWN, step=tuning.STEP, kit=None, fine_kit=False,
                **ignored):
        runs.append((name, list(settings), step, fine_kit))
        results = [(frequency(band, fine), 0.40 + band / 1000 + fine / 100000, (0.0, 1e-9 * index, 2e-9))
                   for index, (band, fine) in enumerate(settings)]
        return {"name": name}, results

    monkeypatch.setattr(tuning, "measure", measure)
    return runs


def test_chained_table_runs_each_half_once_with_both_codes(corner, monkeypatch):
    # code 0 runs 9% below code 255, so a swap of the codes or of a half's order shows
    runs = stub_chains(monkeypatch, lambda band, fine: (9.6e9 - 0.11e9 * band) * (1 - 0.09 * (fine == 0)))
    table = tuning.band_table(".", ESTIMATE, kit=driver.Driver(8e-12, 4266.0), lead=0.0, chained=True)
    assert sorted(name for name, _, _, _ in runs) == ["bands_from0", "bands_from48"]
    for name, settings, step, fine_kit in runs:
        half = tuning.halves()[name != "bands_from0"]
        assert settings == [(band, 255) for band in half] + [(band, 0) for band in reversed(half)]
        assert step == tuning.band_step(half[0], ESTIMATE) and fine_kit
    assert len(table) == 2 * tuning.BANDS
    for band in (0, 17, 48, 63):
        assert table[(band, 255)] == (pytest.approx(9.6e9 - 0.11e9 * band), pytest.approx(0.40 + band / 1000 + 0.00255))
        assert table[(band, 0)][0] == pytest.approx((9.6e9 - 0.11e9 * band) * 0.91)
        assert table[(band, 0)][1] == pytest.approx(0.40 + band / 1000)


def chained_curves():
    """Bands 16 to 30 with a bend of 0.04 of their span, except band 18 at 0.075."""
    return {band: fine_curve(4.80e9 - 0.14e9 * (band - 18), 5.28e9 - 0.16e9 * (band - 18),
                             0.075 if band == 18 else 0.04) for band in range(16, 31)}


def test_chained_codes_as_single_runs_give_them(corner, monkeypatch):
    curves = chained_curves()
    targets = (4.0e9, 4.5e9, 5.0e9)
    single = stub_runs(monkeypatch, curves)
    expected = {target: tuning.find_codes(target, ".", table=table_of(curves), estimate=ESTIMATE, bend=0.04)
                for target in targets}
    runs = stub_chains(monkeypatch, lambda band, fine: curves[band](fine))
    monkeypatch.setattr(tuning, "supply_power", lambda vectors, start, stop: (vectors["name"], start))
    found = tuning.chained_codes(targets, ".", table_of(curves), ESTIMATE, kit=None, power_hz=5.0e9)
    for target in targets:
        assert (found[target].band, found[target].fine) == (expected[target].band, expected[target].fine)
        assert found[target].frequency == expected[target].frequency
        assert found[target].bend == pytest.approx(expected[target].bend)
    # one transient for the first codes, one for the single move (band 18, 96 to 87, as one run each gave)
    assert [(name, len(settings)) for name, settings, _, _ in runs] == [("codes_first", 3), ("codes_moved", 1)]
    assert runs[1][1] == [(18, 87)] and [fine for _, fine, _ in single][-2:] == [96, 87]
    assert all(fine_kit for _, _, _, fine_kit in runs)
    # power only at 5.0 GHz, from the moved run's window
    assert found[5.0e9].power == ("codes_moved", 0.0)
    assert np.isnan(found[4.0e9].power) and np.isnan(found[4.5e9].power)


def test_chained_codes_split_by_the_halves_steps(corner, monkeypatch):
    curves = {band: fine_curve(7.0e9 - 0.09e9 * band, 7.7e9 - 0.099e9 * band, 0.04) for band in range(64)}
    runs = stub_chains(monkeypatch, lambda band, fine: curves[band](fine))
    found = tuning.chained_codes((5.0e9, 3.0e9), ".", table_of(curves), ESTIMATE, kit=None)
    assert found[5.0e9].band < 32 <= found[3.0e9].band
    assert sorted((name, step) for name, _, step, _ in runs) == [("codes_first_2.1p", "2.1p"),
                                                                 ("codes_first_3.0p", "3.0p")]


def test_chained_codes_still_off_fail(corner, monkeypatch):
    curves = chained_curves()

    def steep(band, fine):
        return 5.0e9 + 2 * 0.48e9 / 255 * (fine - 100) if band == 18 else curves[band](fine)

    runs = stub_chains(monkeypatch, steep)
    with pytest.raises(spice.SimulationError, match="fine_5013mhz.*after 2 runs"):
        tuning.chained_codes((5.0e9 + 7 * 0.48e9 / 255,), ".", table_of(curves), ESTIMATE, kit=None, bend=0.5)
    assert [name for name, _, _, _ in runs] == ["codes_first", "codes_moved"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_target_keeps_the_nearer_run_in_either_order(order):
    target = tuning.Target(5.0e9, 18, 4.8e9, 5.28e9, {})
    readings = [(96, 5.0012e9), (87, 4.9995e9)]
    for index in order:
        fine, frequency = readings[index]
        target.runs[fine] = ({}, (frequency, 0.42, (0.0, 1e-9, 2e-9)))
    assert target.codes().fine == 87
