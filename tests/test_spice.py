import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mayvane import spice
from mayvane.spice import SimulationError
from mayvane.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

def deck(name):
    return (CASES / (name + ".sp")).read_text()


def write_raw(path, names, rows, flags="real", points=None):
    rows = np.asarray(rows, dtype=complex if flags == "complex" else float)
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: %s" % flags,
             "No. Variables: %d" % len(names), "No. Points: %d" % (len(rows) if points is None else points),
             "Variables:"]
    lines += ["\t%d\t%s\tvoltage" % (k, name) for k, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + rows.tobytes())
    return path


@pytest.fixture
def divider_raw(tmp_path):
    spice.run(deck("rc_divider"), tmp_path, "divider", stop=5e-9)
    return tmp_path / "divider.raw"


# read_raw

def test_read_raw_known_values(tmp_path):
    rows = [[0.0, 0.1, -2.0], [1e-12, 0.2, -3.0], [2e-12, 0.4, -5.0]]
    path = write_raw(tmp_path / "known.raw", ["time", "V(XDUT.TAP)", "I(VDD)"], rows)
    vectors = spice.read_raw(path)
    assert list(vectors) == ["time", "v(xdut.tap)", "i(vdd)"]
    assert vectors["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert vectors["v(xdut.tap)"].tolist() == [0.1, 0.2, 0.4]
    assert vectors["i(vdd)"].tolist() == [-2.0, -3.0, -5.0]


def test_read_raw_missing_vector_names_the_file(tmp_path):
    path = write_raw(tmp_path / "known.raw", ["time", "v(out)"], [[0.0, 0.1], [1e-12, 0.2]])
    vectors = spice.read_raw(path)
    with pytest.raises(SimulationError, match=r"known\.raw: no vector v\(out_b\) among time v\(out\)"):
        vectors["v(out_b)"]
    assert vectors.get("v(out_b)") is None


def test_read_raw_complex(tmp_path):
    rows = [[1e6, 1 - 1j], [2e6, 0.5 + 2j]]
    vectors = spice.read_raw(write_raw(tmp_path / "ac.raw", ["frequency", "v(out)"], rows, "complex"))
    assert vectors["v(out)"].tolist() == [1 - 1j, 0.5 + 2j]


def test_read_raw_two_plots_from_ngspice(tmp_path):
    # run with -r, the deck's .op and .tran land in one raw file as two plots
    with pytest.raises(SimulationError, match=r"two_plots\.raw: 2 plots in one raw file "
                                              r"\(Operating Point, Transient Analysis\)"):
        spice.run(deck("rc_two_plots"), tmp_path, "two_plots", stop=2e-9)
    assert (tmp_path / "two_plots.raw").exists()


def test_read_raw_second_plot_unreadable(tmp_path):
    path = write_raw(tmp_path / "two.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]])
    path.write_bytes(path.read_bytes() + b"Title: second\nBinary:\n" + np.zeros(4).tobytes())
    with pytest.raises(SimulationError, match=r"two\.raw: 2 plots in one raw file \(Transient Analysis, unreadable\)"):
        spice.read_raw(path)


def test_read_raw_bytes_after_the_plot(tmp_path):
    path = write_raw(tmp_path / "tail.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]])
    path.write_bytes(path.read_bytes() + np.zeros(2).tobytes())
    with pytest.raises(SimulationError, match="16 bytes follow the 2 points"):
        spice.read_raw(path)


def test_read_raw_truncated_body(divider_raw):
    data = divider_raw.read_bytes()
    divider_raw.write_bytes(data[:len(data) // 2])
    with pytest.raises(SimulationError, match="values present"):
        spice.read_raw(divider_raw)


def test_read_raw_cut_mid_value(divider_raw):
    data = divider_raw.read_bytes()
    divider_raw.write_bytes(data[:-3])
    with pytest.raises(SimulationError):
        spice.read_raw(divider_raw)


def test_read_raw_points_beyond_data(tmp_path):
    path = write_raw(tmp_path / "short.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]], points=3)
    with pytest.raises(SimulationError):
        spice.read_raw(path)


def test_read_raw_without_binary_section(divider_raw):
    divider_raw.write_bytes(divider_raw.read_bytes().replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(SimulationError, match="no binary section"):
        spice.read_raw(divider_raw)


def test_read_raw_header_missing_count(divider_raw):
    divider_raw.write_bytes(divider_raw.read_bytes().replace(b"No. Variables:", b"No. Vectors:"))
    with pytest.raises(SimulationError):
        spice.read_raw(divider_raw)


def test_read_raw_garbled_variable_list(divider_raw):
    divider_raw.write_bytes(divider_raw.read_bytes().replace(b"\t1\tv(in)", b"v(in)"))
    with pytest.raises(SimulationError):
        spice.read_raw(divider_raw)


def test_read_raw_fewer_names_than_count(tmp_path):
    path = write_raw(tmp_path / "names.raw", ["time", "v(a)"], [[0.0, 1.0, 2.0]])
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(SimulationError):
        spice.read_raw(path)


def test_read_raw_empty_or_missing(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(SimulationError):
        spice.read_raw(tmp_path / "empty.raw")
    with pytest.raises(OSError):
        spice.read_raw(tmp_path / "absent.raw")


# run

def test_run_divider_step(tmp_path):
    vectors = spice.run(deck("rc_divider"), tmp_path, "divider", stop=5e-9)
    time, out = vectors["time"], vectors["v(out)"]
    assert time[-1] == pytest.approx(5e-9, rel=1e-9)
    assert out[-1] == pytest.approx(0.5 * (1 - math.exp(-10)), abs=1e-4)

    # thevenin 500 ohm into 1 pF, so one time constant is 0.5 ns
    expected = 0.5 * (1 - math.exp(-(0.5e-9 - 0.5e-12) / 0.5e-9))
    assert np.interp(0.5e-9, time, out) == pytest.approx(expected, abs=1e-3)
    assert (tmp_path / "divider.log").exists()


def test_run_ac_corner_frequency(tmp_path):
    vectors = spice.run(deck("rc_lowpass_ac"), tmp_path, "lowpass")
    out = vectors["v(out)"]
    assert out.size == 1
    assert abs(out[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert np.angle(out[0], deg=True) == pytest.approx(-45.0, abs=1e-4)


def test_run_control_deck_with_measure(tmp_path):
    vectors = spice.run(deck("rc_measure"), tmp_path, "rc_measure", stop=5e-9)
    assert vectors["time"][-1] == pytest.approx(5e-9, rel=1e-9)
    found = spice.measures((tmp_path / "rc_measure.log").read_text())
    assert found["settle_error"] == pytest.approx(np.interp(0.5e-9, vectors["time"], vectors["v(out)"]), abs=1e-5)


def test_run_failed_measure(tmp_path):
    with pytest.raises(SimulationError, match="measure"):
        spice.run(deck("rc_failed_measure"), tmp_path, "rc_failed_measure", stop=5e-9)


def test_run_stops_short(tmp_path):
    with pytest.raises(SimulationError, match="stopped at 2e-09"):
        spice.run(deck("rc_short"), tmp_path, "short", stop=5e-9)


def test_run_short_deck_without_stop(tmp_path):
    vectors = spice.run(deck("rc_short"), tmp_path, "short")
    assert vectors["time"][-1] == pytest.approx(2e-9, rel=1e-9)


def test_run_unknown_subcircuit(tmp_path):
    with pytest.raises(SimulationError):
        spice.run(deck("unknown_subckt"), tmp_path, "unknown", stop=1e-9)
    assert not (tmp_path / "unknown.raw").exists()


def test_run_removes_stale_raw(tmp_path):
    spice.run(deck("rc_divider"), tmp_path, "stale", stop=5e-9)
    with pytest.raises(SimulationError):
        spice.run(deck("unknown_subckt"), tmp_path, "stale")
    assert not (tmp_path / "stale.raw").exists()


def test_run_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="ngspice"):
        spice.run(deck("rc_divider"), tmp_path / "run", "divider", stop=5e-9)


def test_run_timeout(tmp_path):
    slow = deck("rc_divider").replace(".tran 1p 5n 0 5p", ".tran 1f 1u 0 1f")
    with pytest.raises(SimulationError, match="timed out"):
        spice.run(slow, tmp_path, "slow", stop=1e-6, timeout=0.5)


# bench_main

@pytest.mark.parametrize("failure", [SimulationError("deck.sp: ngspice exit 1, see deck.log"),
                                     MeasurementError("fewer than two rising edges")])
def test_bench_main_failure_is_one_line(failure, capsys):
    def main():
        print("band = 3")
        raise failure
    with pytest.raises(SystemExit) as stopped:
        spice.bench_main("dtc", main)
    assert stopped.value.code == 1
    assert capsys.readouterr().err == "dtc bench failed: %s\n" % failure


def test_bench_main_success_and_status():
    with pytest.raises(SystemExit) as stopped:
        spice.bench_main("power", lambda: None)
    assert stopped.value.code is None
    with pytest.raises(SystemExit) as stopped:
        spice.bench_main("dtc", lambda: 0)
    assert stopped.value.code == 0


def test_bench_main_other_errors_propagate():
    def main():
        raise KeyError("v(out)")
    with pytest.raises(KeyError):
        spice.bench_main("blocks", main)


# measures

def test_measures_values_and_failures():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "tdelay              =  1.234500e-11 targ=  2.1e-09 trig=  2.0e-09",
        "period_error        = -3.5e-13",
        "count               =  42",
        "late                =  failed",
        "gain                =  -nan",
        " meas tran late find v(out) at=40n failed!",
        "i(vdd) = -1.0e-03",
    ])
    found = spice.measures(log)
    assert found == {"tdelay": 1.2345e-11, "period_error": -3.5e-13, "count": 42.0}


def test_measures_empty_log():
    assert spice.measures("") == {}


# corner and header

SIGNOFF = {"CORNER": "slow", "PROCESS": "ss", "VDD": "0.665", "TEMP": "125", "CAP_SCALE": "1.2",
           "RES_SCALE": "1.2", "WIRE_SCALE": "2", "HEADER": "/tmp/header.sp",
           "NETLIST": "/tmp/netlist.sp", "DIR": "/tmp/run"}


def test_corner_without_signoff(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv("SIGNOFF_" + name, raising=False)
    with pytest.raises(SimulationError, match="not run by signoff"):
        spice.corner()
    with pytest.raises(SimulationError):
        spice.header()


def test_corner_with_one_missing(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        spice.corner()


def test_corner_values(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
    env = spice.corner()
    assert env["corner"] == "slow" and env["process"] == "ss"
    assert (env["vdd"], env["temp"], env["cap_scale"], env["res_scale"], env["wire_scale"]) == \
        (0.665, 125.0, 1.2, 1.2, 2.0)
    assert env["dir"] == Path("/tmp/run")


def test_corner_garbled_number(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7V")
    with pytest.raises(ValueError):
        spice.corner()


def test_header_order(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
    lines = spice.header(levels=["dco", "divider"]).splitlines()
    assert lines[:2] == [".include /tmp/header.sp", ".include /tmp/netlist.sp"]
    assert lines[2].endswith("/spice/dco.sp") and lines[3].endswith("/spice/divider.sp")
    assert len(lines) == 4


# run_stepped

def stepping(tmp_path, monkeypatch, passes, message="doAnalyses: TRAN:  Timestep too small"):
    """spice.run stood in by one that passes only with a cap in passes, logging message otherwise."""
    tried = []

    def run(deck, folder, name, stop=None, timeout=None):
        step = deck.split()[1]
        tried.append(step)
        if step in passes:
            return {"step": step}
        (tmp_path / (name + ".log")).write_text(message + "\n")
        raise SimulationError("%s failed" % name)

    monkeypatch.setattr(spice, "run", run)
    return tried


def test_run_stepped_takes_the_first_cap_that_completes(tmp_path, monkeypatch, capsys):
    tried = stepping(tmp_path, monkeypatch, {"2p"})
    assert spice.run_stepped(".tran {step} 1n", tmp_path, "deck", 1e-9, ("3p", "2p", "1p")) == {"step": "2p"}
    assert tried == ["3p", "2p"]
    assert "under the 3p cap, rerun under 2p" in capsys.readouterr().out


def test_run_stepped_last_cap_failing_raises(tmp_path, monkeypatch):
    tried = stepping(tmp_path, monkeypatch, set())
    with pytest.raises(SimulationError):
        spice.run_stepped(".tran {step} 1n", tmp_path, "deck", 1e-9, ("3p", "2p"))
    assert tried == ["3p", "2p"]


def test_run_stepped_other_failure_is_not_retried(tmp_path, monkeypatch):
    tried = stepping(tmp_path, monkeypatch, {"2p"}, message="Error: unknown subckt")
    with pytest.raises(SimulationError):
        spice.run_stepped(".tran {step} 1n", tmp_path, "deck", 1e-9, ("3p", "2p"))
    assert tried == ["3p"]


def test_run_stepped_without_caps_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.run_stepped(".tran {step} 1n", tmp_path, "deck", 1e-9, ())


def test_bench_main_prints_child_cpu(capsys):
    def main():
        # a child that spins for 1.0 s of CPU; the bounds catch a factor of 2
        # either way and leave room for the print's 0.1 s rounding and for
        # children of earlier tests reaped while this one runs
        subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 1.0\n"
                        "while time.process_time() < end: pass"], check=True)
        return 0
    before = spice.cpu_seconds()
    with pytest.raises(SystemExit):
        spice.bench_main("dtc", main)
    line = capsys.readouterr().out.strip().splitlines()[-1]
    seconds = float(line.split()[1])
    assert line == "cpu %.1f s in ngspice" % seconds
    assert 0.9 <= seconds - before <= 1.6
