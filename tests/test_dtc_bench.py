import numpy as np
import pytest

from benches.dtc.__main__ import (EDGE, FIRST_CHANGE, PERIOD, SLOW_WAVES, SOLVERS, START, code_sources, common,
                                  data_sources, simulate)
from mayvane import spice
from mayvane.driver import Driver
from mayvane.dtc import START_SAMPLE, START_TOLERANCE, check_start, moved_settings, own_corner
from mayvane.spice import ROOT, SimulationError
from mayvane.waveform import MeasurementError

CASES = ROOT / "tests" / "cases"
TABLE = CASES / "dtc_corners.toml"


def run(**changes):
    values = {"temp": -40.0, "vdd": 0.735, "cap_scale": 0.8, "res_scale": 0.8, "wire_scale": 1.0}
    values.update(changes)
    return values


# own_corner

def test_own_corner_known():
    assert own_corner("fast", TABLE) == {"temp": -40.0, "vdd": 0.735, "cap_scale": 0.8, "res_scale": 0.8,
                                         "wire_scale": 1.0}


def test_own_corner_of_the_project_table():
    corner = own_corner("slow", ROOT / "signoff" / "mayvane.limits.toml")
    assert corner["temp"] == 125 and corner["vdd"] == pytest.approx(0.665) and corner["cap_scale"] == 1.2


def test_own_corner_unknown_name_fails():
    with pytest.raises(MeasurementError):
        own_corner("slow", TABLE)


def test_own_corner_missing_supply_fails():
    with pytest.raises(MeasurementError):
        own_corner("no_supply", TABLE)


def test_own_corner_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        own_corner("fast", tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \"fast\"\nvdd = \n")
    with pytest.raises(MeasurementError):
        own_corner("fast", garbled)


# moved_settings

def test_plain_corner_moves_nothing():
    assert moved_settings(run(), own_corner("fast", TABLE)) == []


def test_hot_low_supply_crossing():
    moved = moved_settings(run(temp=125.0, vdd=0.665), own_corner("fast", TABLE))
    assert moved == [("temp", 125.0, -40.0), ("vdd", 0.665, 0.735)]


def test_passives_crossing():
    moved = moved_settings(run(cap_scale=1.2, res_scale=1.2), own_corner("fast", TABLE))
    assert [name for name, _, _ in moved] == ["cap_scale", "res_scale"]


def test_wire_scale_counts_as_moved():
    assert moved_settings(run(wire_scale=2.0), own_corner("fast", TABLE)) == [("wire_scale", 2.0, 1.0)]


def test_missing_setting_fails():
    values = run()
    del values["vdd"]
    with pytest.raises(MeasurementError):
        moved_settings(values, own_corner("fast", TABLE))


# data_sources

def levels(line):
    """Times and levels (1 for {vdd}) of a pwl source line."""
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time), 1 if level == "{vdd}" else 0) for time, level in zip(values[::2], values[1::2])]


def test_data_leads_with_the_reference():
    kit = Driver(edge=8e-12, resistance=4000.0)
    lines = "\n".join(data_sources(3, kit)).splitlines()
    data = levels(next(line for line in lines if line.startswith("vdrive_d ")))
    inverse = levels(next(line for line in lines if line.startswith("vdrive_d_b ")))
    assert data[0] == (0.0, 0) and inverse[0] == (0.0, 1)

    # data is at its high level by each reference edge's end and low again by mid-cycle
    for cycle in range(3):
        rise = START + cycle * PERIOD
        high = [level for time, level in data if time <= rise + EDGE / 2][-1]
        low = [level for time, level in data if time <= rise + PERIOD / 2 + EDGE / 2][-1]
        assert (high, low) == (1, 0)
        assert [level for time, level in inverse if time <= rise + EDGE / 2][-1] == 0
    assert data[-1][0] == pytest.approx(START + 2.5 * PERIOD + EDGE / 2)
    assert any(line.startswith("rdrive_d_b d_b_drive d_b 4000.0") for line in lines)


def test_data_corners_are_the_reference_corners(monkeypatch):
    monkeypatch.setattr(spice, "header", lambda: "")
    kit = Driver(edge=8e-12, resistance=4000.0)
    lines, _ = common([0] * 4, kit)
    reference = [time for time, _ in levels(next(line for line in lines if line.startswith("vref ")))]
    for line in "\n".join(data_sources(4, kit)).splitlines():
        if line.startswith("vdrive_"):
            assert [time for time, _ in levels(line)] == pytest.approx(reference, abs=1e-18)


# simulate

def failing_run(logs, reason):
    """A stand-in for spice.run that writes a log and fails like ngspice on a step failure."""
    def run(deck, folder, name, stop=None):
        logs.append((name, deck))
        (folder / (name + ".log")).write_text(reason)
        raise SimulationError("%s.sp: ngspice exit 1, see %s.log" % (name, name))
    return run


def test_step_failure_repeats_with_each_solver(tmp_path, monkeypatch):
    logs = []
    monkeypatch.setattr(spice, "run", failing_run(logs, "doAnalyses: TRAN:  Timestep too small; time = 5e-07"))
    with pytest.raises(SimulationError):
        simulate(lambda solver: "%s %g" % solver, tmp_path, "dtc", 1e-6)
    assert [name for name, _ in logs] == ["dtc"] + ["dtc_tight%d" % n for n in range(1, len(SOLVERS))]
    assert [deck for _, deck in logs] == ["%s %g" % solver for solver in SOLVERS]


def test_other_failure_is_not_repeated(tmp_path, monkeypatch):
    logs = []
    monkeypatch.setattr(spice, "run", failing_run(logs, "Error: unknown subckt dtc"))
    with pytest.raises(SimulationError):
        simulate(lambda solver: "deck", tmp_path, "dtc", 1e-6)
    assert len(logs) == 1


# code bits and the settled start

def test_first_code_change_waits_for_the_supply():
    kit = Driver(edge=8e-12, resistance=4000.0)
    lines = code_sources([0, 1, 0, 1], kit)
    bit0 = levels(next(line for line in lines if line.startswith("vdrive_code0 ")))
    times = [time for time, _ in bit0]
    assert times == sorted(times)
    assert times[1] == pytest.approx(FIRST_CHANGE)

    # later codes keep their falling reference edge, 1.5 cycles ahead
    assert times[3] == pytest.approx(START + 0.5 * PERIOD - kit.edge / 2)


def slow_vectors(offsets):
    """Vectors whose slow nodes step to offsets (one row a cycle) from 0.3 V just before each edge."""
    time = np.linspace(0.0, START + len(offsets) * PERIOD, 20001)
    vectors = {"time": time}
    for node, wave in enumerate(SLOW_WAVES):
        value = np.full_like(time, 0.3)
        for cycle, row in enumerate(offsets):
            value[time >= START + (cycle - 0.5) * PERIOD] = 0.3 + row[node]
        vectors[wave] = value
    return spice.Vectors(vectors, "slow.raw")


def test_settled_start_passes():
    vectors = slow_vectors([[0.0, 0.0, 0.0], [2e-6, -3e-6, 10e-6], [1e-6, 0.0, -5e-6], [0.0, 1e-6, 0.0]])
    assert check_start(vectors, SLOW_WAVES, np.full(3, 0.3), START, PERIOD, "dtc") == pytest.approx(
        [2e-6, 3e-6, 10e-6], abs=1e-9)
    assert START_SAMPLE < PERIOD / 2


@pytest.mark.parametrize("node", range(3))
@pytest.mark.parametrize("sign", (1, -1))
def test_unsettled_start_fails_on_any_node_either_way(node, sign):
    offsets = np.zeros((4, 3))
    offsets[2, node] = sign * 2 * START_TOLERANCE[node]
    with pytest.raises(MeasurementError):
        check_start(slow_vectors(offsets), SLOW_WAVES, np.full(3, 0.3), START, PERIOD, "dtc")


def test_start_check_without_its_waves_fails():
    vectors = slow_vectors(np.zeros((4, 3)))
    del vectors[SLOW_WAVES[1]]
    with pytest.raises(SimulationError):
        check_start(vectors, SLOW_WAVES, np.full(3, 0.3), START, PERIOD, "dtc")
