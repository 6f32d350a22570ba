import re

import numpy as np
import pytest

import benches.loop.__main__ as bench
from benches.loop import deck
from mayvane.driver import Driver
from mayvane.spice import SimulationError, Vectors


def rising_edges(text):
    """Times at which the reference source starts each rise, from its PWL."""
    points = re.search(r"Vref ref_source vss PWL\((.*)\)", text).group(1).split()
    pairs = list(zip(points[::2], points[1::2]))
    return [float(time) for (time, level), (_, after) in zip(pairs, pairs[1:]) if level == "0" and after == "{vdd}"]


def test_reference_shifts_add_up_after_their_starts():
    plain = rising_edges(deck.supplies(30e-9))
    moved = rising_edges(deck.supplies(30e-9, [(6e-9, 40e-12), (14e-9, -100e-12)]))
    assert len(plain) == len(moved)
    for before, after in zip(plain, moved):
        crossing = before + deck.EDGE / 2
        expected = (40e-12 if crossing > 6e-9 else 0.0) + (-100e-12 if crossing > 14e-9 else 0.0)
        assert abs(after - before - expected) < 1e-15


def test_no_shift_leaves_the_reference_on_its_grid():
    edges = rising_edges(deck.supplies(20e-9))
    assert all(abs(later - earlier - deck.REFERENCE_PERIOD) < 1e-15 for earlier, later in zip(edges, edges[1:]))


KIT = Driver(edge=25e-12, resistance=1500.0)
CODES = [("band", 6), ("fine", 8), ("unary", 4), ("p", 4), ("code", 8)]
DRIVEN = [net for name, width in CODES for net in deck.bits(name, width)] + ["div_rst"]


def transistor_deck(monkeypatch, kit=KIT):
    monkeypatch.setattr(deck.spice, "header", lambda levels=(): "* header\n")
    blocks = {block: "transistor" for block in ("dco", "divider", "dtc", "saff", "dco_counter")}
    settings = bench.registers(18.25, 20, 100, 3, 150, 3, kp=0)
    return deck.loop("start", blocks, None, "logic.vvp", settings, "", 40e-9, kit)


def test_logic_bits_into_transistor_blocks_take_the_kit_driver(monkeypatch):
    text = transistor_deck(monkeypatch)
    assert "BUFx2" not in text and "TIEHI" not in text and "TIELO" not in text
    assert len(DRIVEN) == 31
    for net in DRIVEN:
        assert "rdrive_%s %s_l %s 1500.0" % (net, net, net) in text.splitlines()
    bridge = re.search(r"\.model logic_drive dac_bridge .*t_rise=(\S+) t_fall=(\S+)", text)
    assert float(bridge.group(1)) == float(bridge.group(2)) == 25e-12
    driven = re.search(r"Adriven \[(.*?)\] \[(.*?)\] logic_drive", text)
    assert driven.group(1).split() == [net + "_d" for net in DRIVEN]
    assert driven.group(2).split() == [net + "_l" for net in DRIVEN]


def test_stand_in_blocks_keep_plain_bridge_outputs(monkeypatch):
    monkeypatch.setattr(deck.spice, "header", lambda levels=(): "* header\n")
    settings = bench.registers(18.25, 20, 100, 0, 150, 1)
    text = deck.loop("settling", bench.SETTLING, None, "logic.vvp", settings, "f0=5e9 read=0", 40e-9, KIT)
    outputs = re.search(r"Aoutputs \[(.*?)\] \[(.*?)\] logic_out", text).group(2).split()
    assert "fine0" in outputs and "p3" in outputs and "div_rst" in outputs
    assert "rdrive_code0 code0_l code0 1500.0" in text
    assert "rdrive_fine0" not in text and "rdrive_p3" not in text


def test_static_bits_hold_their_levels_msb_first():
    lines = deck.static_bits(["b2", "b1", "b0"], 0b101, KIT).splitlines()
    assert "vdrive_b2 b2_drive vss pwl(0 {vdd})" in lines
    assert "vdrive_b1 b1_drive vss pwl(0 0)" in lines
    assert "vdrive_b0 b0_drive vss pwl(0 {vdd})" in lines
    ideal = deck.static_bits(["b1", "b0"], 0b10, None).splitlines()
    assert ideal == ["Vb1 b1 vss {vdd}", "Vb0 b0 vss 0"]


def test_stepped_bits_ramp_at_each_dwell():
    lines = deck.stepped_bits(["b1", "b0"], [0, 2, 1, 1], 4e-9, KIT).splitlines()
    high = [line for line in lines if line.startswith("vdrive_b1")][0]
    low = [line for line in lines if line.startswith("vdrive_b0")][0]
    assert high == "vdrive_b1 b1_drive vss pwl(0 0 4e-09 0 4.025e-09 {vdd} 8e-09 {vdd} 8.025e-09 0)"
    assert low == "vdrive_b0 b0_drive vss pwl(0 0 8e-09 0 8.025e-09 {vdd})"


def test_start_and_zero_gain_runs_take_both_gains_to_zero():
    settings = bench.registers(18.25, 20, 100, 0, 150, bench.TRACKING_GEAR, kp=0)
    assert settings["kp"] == 0 and settings["gear"] == 3 and settings["fraction"] == 0
    assert bench.registers(18.25, 20, 100, 3, 150, 3)["kp"] == bench.TRACK_GAIN


def test_gain_run_stays_in_gear_2():
    settings = bench.registers(18.2875, 20, 100, 0, 150, bench.PAIR_GEAR)
    assert settings["gear"] == 2 and settings["fraction"] == 0
    assert settings["nfrac"] == 18842
    # the sequencer holds each gear below tracking for at least 16 cycles, and the pair runs 13 from the release
    assert settings["length"] >= max(16, bench.PRESET_CYCLES + bench.TRANSISTOR_CYCLES + 1)


def dithered_vectors(frequency, codes, vdd=0.7, binary=122):
    """A tap at one frequency and the fine DAC's bits stepping through codes at each reference edge plus
    100 ps, the binary code held and the unit cells taking each code's offset from it."""
    stop = bench.reference_edge(bench.FIRST_COMPARE + len(codes)) + 2e-9
    time = np.arange(0, stop, 1e-12)
    vectors = {"time": time, "v(tap)": vdd * (np.sin(2 * np.pi * frequency * time) > 0)}
    edges = [bench.reference_edge(bench.FIRST_COMPARE + k) + 100e-12 for k in range(len(codes))]
    applied = np.full(time.size, codes[0])
    for edge, code in zip(edges, codes):
        applied[time >= edge] = code
    for bit in range(8):
        vectors["v(fine%d)" % bit] = vdd * ((binary >> bit) & 1) * np.ones(time.size)
    for cell in range(4):
        vectors["v(unary%d)" % cell] = vdd * (applied - binary + 2 > cell)
    return vectors


def test_running_frequency_and_mean_code():
    vectors = dithered_vectors(4.5e9, [123, 124, 123, 124, 124])
    frequency, mean, codes = bench.running_frequency(vectors, 0.7, cycles=3, skipped=0)
    assert frequency == pytest.approx(4.5e9, rel=2e-4)
    assert list(codes) == [123, 124, 123]
    assert mean == pytest.approx(123 + 1 / 3)
    # the first cycle left out
    frequency, mean, codes = bench.running_frequency(vectors, 0.7, cycles=4, skipped=1)
    assert list(codes) == [124, 123, 124]
    assert mean == pytest.approx(123 + 2 / 3)


@pytest.mark.parametrize("missing", ["v(fine3)", "v(unary3)"])
def test_running_frequency_fails_on_a_missing_bit(missing):
    vectors = dithered_vectors(4.5e9, [123, 124, 123, 124])
    del vectors[missing]
    with pytest.raises(SimulationError):
        bench.running_frequency(Vectors(vectors, "start.raw"), 0.7, cycles=3)


def test_fast_runs_start_with_their_own_sets():
    settling = [deck.SOLVER[attempt] for attempt in bench.RUN_SOLVER[("fast", "settling")]]
    assert "chgtol=1e-16" in settling[0][0] and settling[0][1] == "5p"
    # its fallbacks are the same tolerance at 3 ps, then the tighter one
    assert "chgtol=1e-16" in settling[1][0] and settling[1][1] == "3p"
    assert "chgtol=1e-17" in settling[2][0]
    # its start run places the first compare under the run's own sets
    assert bench.RUN_SOLVER[("fast", "settling_start")] == bench.RUN_SOLVER[("fast", "settling")]
    transistor = deck.SOLVER[bench.RUN_SOLVER[("fast", "transistor")][0]]
    assert "chgtol" not in transistor[0] and transistor[1] == "1.75p"


def test_the_corners_first_sets_are_never_a_fallback():
    assert deck.FALLBACK == len(deck.SOLVER) - 3
    assert [cap for _, cap in deck.SOLVER[deck.FALLBACK:]] == ["5p", "1.75p", "3p"]
    for order in bench.RUN_SOLVER.values():
        assert not set(order[1:]) & {deck.FALLBACK + 1, deck.FALLBACK + 2}
    # tt's settling run under a tenth of the default charge tolerance, slow's under the fourth set
    tt = bench.RUN_SOLVER[("tt", "settling")]
    assert tt[0] == deck.FALLBACK + 2 and "chgtol=1e-15" in deck.SOLVER[tt[0]][0]
    slow = bench.RUN_SOLVER[("slow", "settling")]
    assert slow == (3, 0, 1, 2, 4) and "chgtol=1e-16" in deck.SOLVER[slow[0]][0]
    # the slow start run under the fourth set and the fast settling run under 5 ps
    assert "chgtol=1e-16" in deck.SOLVER[bench.RUN_SOLVER[("slow", "settling_start")][0]][0]
    assert bench.RUN_SOLVER[("tt", "settling_start")] == tt == (deck.FALLBACK + 2, 3, 4)
    assert bench.RUN_SOLVER[("fast", "settling")][0] == deck.FALLBACK
    assert bench.RUN_SOLVER[("fast", "transistor")][:2] == (deck.FALLBACK + 1, 2)


def settling_deck(monkeypatch, attempt):
    monkeypatch.setattr(deck.spice, "header", lambda levels=(): "* header\n")
    settings = bench.registers(18.25, 20, 100, 3, 150, 1)
    return deck.loop("settling", bench.SETTLING, "dco.osdi", "logic.vvp", settings, "", 40e-9, KIT,
                     attempt=attempt)


def test_a_step_failure_repeats_with_the_next_set(tmp_path, monkeypatch):
    tried = []

    def run(text, folder, name, stop=None):
        tried.append(text)
        (folder / (name + ".log")).write_text("doAnalyses: TRAN:  Timestep too small")
        if len(tried) < 3:
            raise SimulationError("stopped")
        return Vectors({"time": [0.0, stop]}, name)

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.spice, "corner", lambda: {"corner": "fast"})
    assert bench.simulate(lambda attempt: str(attempt), tmp_path, "settling_start", 1e-9).solver_set == 4
    assert tried == ["5", "3", "4"]
    tried.clear()
    bench.simulate(lambda attempt: str(attempt), tmp_path, "dco_band16_fine128", 1e-9)
    assert tried == ["1", "2", "3"]

    # the second run of a pair starts under the first one's set
    tried.clear()
    assert bench.simulate(lambda attempt: str(attempt), tmp_path, "transistor", 1e-9, first=2).solver_set == 4
    assert tried == ["2", "3", "4"]


def loop_result(errors, decisions):
    errors = np.asarray(errors)
    return {"errors": errors, "decisions": np.asarray(decisions), "counts": np.array([18, 18]),
            "ratios": np.array([18, 18]), "periods": np.array([219e-12, 219e-12]), "word": np.array([100, 100]),
            "fine": np.array([100, 100])}


def test_report_judges_signs_only_with_a_balance(capsys):
    result = loop_result([-3e-12, 2e-12], [1, 1])
    bench.report("settling", result, None)
    plain = capsys.readouterr().out
    assert "count errors 0" in plain and "sign errors" not in plain
    bench.report("settling", result, 0.0)
    judged = capsys.readouterr().out
    assert "sign errors 1, judged compares 2" in judged


def start_vectors(code, error=-80e-12, vdd=0.7):
    """A start run's DTC and divider edges at the release and the first compare, with code on the DTC's bus."""
    release = bench.reference_edge(bench.RELEASE_EDGE) + 100e-12
    clock = bench.reference_edge(bench.FIRST_COMPARE) + 100e-12
    time = np.arange(0, clock + 2e-9, 1e-12)
    pulses = ((time >= release) & (time < release + 1e-9)) | ((time >= clock) & (time < clock + 1e-9))
    vectors = {"time": time, "v(dtc_out)": vdd * pulses,
               "v(div_out)": vdd * ((time >= clock + error) & (time < clock + error + 1e-9))}
    # the bus takes code at the falling edge before the release, and the next one after it
    changes = release - 2.2e-9, release + 1.8e-9
    applied = np.where((time >= changes[0]) & (time < changes[1]), code, 255 - code)
    for bit in range(8):
        vectors["v(code%d)" % bit] = vdd * ((applied >> bit) & 1)
    return Vectors(vectors, "start.raw"), clock


def test_release_code_reads_the_bus_before_the_release_edge():
    vectors, clock = start_vectors(100)
    assert bench.release_code(vectors, 0.7, clock) == 100
    vectors, clock = start_vectors(33)
    assert bench.release_code(vectors, 0.7, clock) == 33


def test_release_code_without_a_release_fails():
    vectors, clock = start_vectors(100)
    vectors["v(dtc_out)"] = np.where(vectors["time"] < clock - 1e-9, 0.0, vectors["v(dtc_out)"])
    with pytest.raises(SimulationError):
        bench.release_code(vectors, 0.7, clock)
    vectors, clock = start_vectors(100)
    del vectors["v(code4)"]
    with pytest.raises(SimulationError):
        bench.release_code(vectors, 0.7, clock)


def test_pair_word_in_sixteen_fraction_bits():
    word = bench.pair_word(4.5723e9)
    assert word * 65536 == int(word * 65536)
    assert word == pytest.approx(4.5723e9 * deck.REFERENCE_PERIOD, abs=1e-5)
    assert bench.pair_word(4.5625e9) == 18.25


def test_klu_only_where_every_block_is_transistors(monkeypatch):
    assert ".options abstol=1e-10 cshunt=1e-17 klu" in transistor_deck(monkeypatch).splitlines()
    assert " klu" not in settling_deck(monkeypatch, 0)
    assert deck.options(bench.SETTLING, 7).endswith("chgtol=1e-15")


def test_dco_fit_deck_holds_two_unit_cells_on(monkeypatch):
    monkeypatch.setattr(deck.spice, "header", lambda levels=(): "* header\n")
    lines = deck.dco_code("dco", 20, 100, 40e-9, KIT).splitlines()
    levels = {line.split()[0][len("vdrive_"):]: line.split("pwl(0 ")[1].rstrip(")") for line in lines
              if line.startswith("vdrive_unary")}
    assert levels == {"unary%d" % cell: "{vdd}" if cell < 2 else "0" for cell in range(4)}
    assert ".include %s" % (deck.HERE / "dco_code.sp") in lines


def instance(circuit, name):
    """The ports of one instance in a circuit deck of the bench, continuation lines joined."""
    text = (deck.HERE / (circuit + ".sp")).read_text().replace("\n+", "")
    line = next(line for line in text.splitlines() if line.split() and line.split()[0] == name)
    return line.split()[1:]


@pytest.mark.parametrize("circuit", ["settling", "transistor", "dco_code"])
def test_every_dco_holds_its_unit_cells(circuit):
    assert instance(circuit, "Xdco")[14:18] == deck.bits("unary", 4)


def test_loop_decks_pick_their_circuit(monkeypatch):
    text = transistor_deck(monkeypatch)
    assert ".include %s" % (deck.HERE / "transistor.sp") in text.splitlines()
    monkeypatch.setattr(deck.spice, "header", lambda levels=(): "* header\n")
    settings = bench.registers(18.25, 20, 100, 0, 150, 1)
    text = deck.loop("settling", bench.SETTLING, None, "logic.vvp", settings, "f0=5e9 read=0", 40e-9, KIT)
    assert ".include %s" % (deck.HERE / "settling.sp") in text.splitlines()
    assert ".param f0=5e9 read=0" in text.splitlines()
    mixed = dict(bench.SETTLING, divider="transistor")
    with pytest.raises(SimulationError):
        deck.loop("mixed", mixed, None, "logic.vvp", settings, "", 40e-9, KIT)


def test_settling_stand_ins_take_their_fitted_parameters():
    assert instance("settling", "Xdco")[-4:] == ["f0={f0}", "band_step=0", "fine_step={fine_step}", "fc={fc}",
                                                "phase0={phase0}"][-4:]
    assert instance("settling", "Xdivider")[-2:] == ["edge_delay={edge_delay}", "read={read}"]
    assert bench.divider_parameters({"delay": 89.18e-12, "read": 0}) == "edge_delay=8.918e-11 read=0"
    names = [item.split("=")[0] for item in bench.dco_parameters(4.5e9, 3.5e-4, 0.1, 4.5625e9).split()]
    assert names == ["f0", "fine_step", "fc", "phase0"]


PRESET = (0.0216, 0.0104, -0.0469)


def test_dtc_decks_start_the_reference_at_its_preset(monkeypatch):
    monkeypatch.setattr(deck.spice, "header", lambda levels=(): "* header\n")
    settings = bench.registers(18.25, 20, 100, 0, 150, 3, kp=0)
    lines = deck.loop("start", bench.TRANSISTOR, None, "logic.vvp", settings, "", 40e-9, KIT,
                      preset=PRESET).splitlines()
    preset = next(line for line in lines if line.startswith(".ic v(xdtc.amp)"))
    assert "v(i_dtc)=0.0104" in preset and "v(xdtc.sense)=-0.0469" in preset
    # the loop decks hold code 0 in the capture latches up to the release
    assert "v(xdtc.hold7)=0" in preset and "{vdd}" not in preset
    saved = next(line for line in lines if line.startswith(".save")).split()
    assert {"v(xdtc.amp)", "v(i_dtc)", "v(xdtc.sense)"} <= set(saved)
    lines = deck.dtc_sweep("table", [255, 0, 128], KIT, preset=PRESET).splitlines()
    preset = next(line for line in lines if line.startswith(".ic v(xdtc.amp)"))
    assert all("v(xdtc.hold%d)={vdd}" % bit in preset for bit in range(8))
    assert not any(line.startswith(".ic v(xdtc") for line in deck.dtc_sweep("table", [0], KIT).splitlines())


def reference_states(errors):
    """A run whose slow nodes sit at the settled state plus errors (volts, one row a cycle) before each edge."""
    time = np.arange(0, 30e-9, 10e-12)
    settled = np.array([0.3378, 0.3096, 0.3884])
    values = np.tile(settled, (time.size, 1))
    for cycle, error in enumerate(errors):
        edge = deck.REFERENCE_DELAY + cycle * deck.REFERENCE_PERIOD
        values[(time > edge - 1e-9) & (time <= edge + 1e-9)] += error
    vectors = {"time": time}
    vectors.update({wave: values[:, k] for k, wave in enumerate(deck.DTC_WAVES)})
    return Vectors(vectors, "run.raw"), (np.zeros(3), settled)


def test_a_run_starting_off_the_settled_state_fails():
    vectors, start = reference_states([[10e-6, 0, 20e-6], [0, -30e-6, 0]])
    assert bench.started(vectors, start, "run") is vectors
    for error in ([80e-6, 0, 0], [0, -60e-6, 0], [0, 0, 200e-6]):
        vectors, start = reference_states([[0, 0, 0], [0, 0, 0], error])
        with pytest.raises(SimulationError):
            bench.started(vectors, start, "run")
    vectors, start = reference_states([])
    del vectors["v(xdtc.sense)"]
    with pytest.raises(SimulationError):
        bench.started(vectors, start, "run")


def test_first_band_fitted_lies_clear_of_the_carry():
    # the tt run's two band frequencies at mid code, the target at 4.5625 GHz
    periods = [1 / 5.3160e9, 1 / 3.1942e9]
    band = bench.first_band(periods, (16, 40), 4.5625e9)
    slope = (periods[1] - periods[0]) / 24
    code = 128 + (4.5625e9 * (periods[0] + slope * (band - 16)) - 1) / bench.NOMINAL_STEP
    assert band == 21 and abs(code - 62.4) < 0.1
    # a faster ring at both bands moves the target to slower bands
    assert bench.first_band([p * 0.9 for p in periods], (16, 40), 4.5625e9) > band
    with pytest.raises(SimulationError):
        bench.first_band(periods[::-1], (16, 40), 4.5625e9)


def test_start_check_stops_before_the_first_moved_edge():
    # the second cycle's state is off, so a check that reads it must fail
    vectors, start = reference_states([[0, 0, 0], [0, 0, 400e-6]])
    with pytest.raises(SimulationError):
        bench.started(vectors, start, "run")
    first_move = deck.REFERENCE_DELAY + deck.REFERENCE_PERIOD / 4
    assert bench.started(vectors, start, "run", [(first_move, -70e-12)]) is vectors
    with pytest.raises(SimulationError):
        bench.started(vectors, start, "run", [(first_move + deck.REFERENCE_PERIOD, -70e-12)])
    with pytest.raises(SimulationError):
        bench.started(vectors, start, "run", [(0.0, 50e-12)])
