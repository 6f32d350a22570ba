import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from mayvane.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


class Vectors(dict):
    """Vectors of one raw file by name, where a name the file lacks raises SimulationError."""

    def __init__(self, vectors, path):
        super().__init__(vectors)
        self.path = path

    def __missing__(self, name):
        raise SimulationError("%s: no vector %s among %s" % (self.path, name, " ".join(sorted(self))))


def corner():
    """Corner settings passed in by signoff; a bench run outside it fails here."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "CAP_SCALE", "RES_SCALE", "WIRE_SCALE",
             "HEADER", "NETLIST", "DIR")
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_%s unset" % ", SIGNOFF_".join(missing))
    env = {n.lower(): os.environ["SIGNOFF_" + n] for n in names}
    for n in ("vdd", "temp", "cap_scale", "res_scale", "wire_scale"):
        env[n] = float(env[n])
    env["dir"] = Path(env["dir"])
    return env


def cpu_seconds():
    """User and system time of the bench's finished child processes, ngspice and the tools it starts."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_main(name, main):
    """Run a bench's main, print its ngspice CPU time and exit with its status.

    A failed simulation or measurement ends the bench with one line on
    stderr and exit status 1, which signoff reads as a failed run.
    """
    try:
        status = main()
    except (SimulationError, MeasurementError) as error:
        print("%s bench failed: %s" % (name, error), file=sys.stderr)
        print("cpu %.1f s in ngspice" % cpu_seconds())
        sys.exit(1)
    print("cpu %.1f s in ngspice" % cpu_seconds())
    sys.exit(status)


def header(levels=()):
    """Models, corner parameters and leaf cells from signoff, then the project's own levels."""
    env = corner()
    lines = [".include %s" % env["header"], ".include %s" % env["netlist"]]
    lines += [".include %s" % (ROOT / "spice" / (name + ".sp")) for name in levels]
    return "\n".join(lines) + "\n"


def _plot(data, start, path):
    """The plot whose header begins at byte start: its name, variable names, point count,
    value type and the byte at which its values begin."""
    marker = data.find(b"Binary:\n", start)
    if marker < 0:
        raise SimulationError("%s: no binary section" % path)
    text = data[start:marker].decode("latin-1")
    fields = {}
    for key in ("No. Variables", "No. Points", "Flags"):
        found = re.search(r"(?m)^%s:[ \t]*(.*)$" % re.escape(key), text)
        if found is None:
            raise SimulationError("%s: header has no %s line" % (path, key))
        fields[key] = found.group(1).strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise SimulationError("%s: unreadable variable or point count" % path) from None
    block = re.split(r"(?m)^Variables:", text)
    if len(block) != 2 or count < 1:
        raise SimulationError("%s: no variable list" % path)
    names = []
    for line in block[1].strip().splitlines()[:count]:
        columns = line.split()
        if len(columns) < 3 or columns[0] != str(len(names)):
            raise SimulationError("%s: garbled variable line %r" % (path, line))
        names.append(columns[1].lower())
    if len(names) != count:
        raise SimulationError("%s: %d of %d variable names present" % (path, len(names), count))
    plotname = re.search(r"(?m)^Plotname:[ \t]*(.*)$", text)
    dtype = np.dtype(np.complex128 if "complex" in fields["Flags"] else np.float64)
    return plotname.group(1).strip() if plotname else "unnamed", names, points, dtype, marker + 8


def read_raw(path):
    """Vectors of an ngspice binary raw file of one plot, by lower-case name.

    ngspice writes a plot for each analysis into one raw file (an operating
    point before a transient, or two transients), and a file of more than one
    plot raises SimulationError rather than being read as its first plot.
    """
    data = Path(path).read_bytes()
    plotname, names, points, dtype, begin = _plot(data, 0, path)
    count = len(names)

    # a file cut mid-value would make frombuffer fail, so drop the partial value first
    end = begin + count * points * dtype.itemsize
    body = data[begin:end]
    body = np.frombuffer(body[:len(body) - len(body) % dtype.itemsize], dtype=dtype)
    if body.size < count * points:
        raise SimulationError("%s: %d of %d values present" % (path, body.size, count * points))

    plots = [plotname]
    while end < len(data):
        if not data.startswith(b"Title:", end):
            if len(plots) > 1:
                break
            # ngspice stopped before it wrote the point count leaves its values behind a count of 0
            raise SimulationError("%s: %d bytes follow the %d points that plot %r counts, and start no plot"
                                  % (path, len(data) - end, points, plotname))
        try:
            later_name, later, later_points, later_type, later_begin = _plot(data, end, path)
        except SimulationError:
            plots.append("unreadable")
            break
        plots.append(later_name)
        end = later_begin + len(later) * later_points * later_type.itemsize
    if len(plots) > 1:
        raise SimulationError("%s: %d plots in one raw file (%s), one expected; write one analysis a file"
                              % (path, len(plots), ", ".join(plots)))

    table = body.reshape(points, count)
    return Vectors({name: table[:, k].copy() for k, name in enumerate(names)}, path)


_FATAL = re.compile(r"(?im)^.*(\berror\b|timestep too small|aborted|singular matrix|"
                    r"could not find|unknown subckt|unable to find).*$")
_CONTROL = re.compile(r"(?im)^\s*\.control\b")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run(deck, folder, name, stop=None, timeout=None):
    """Run one ngspice deck in batch mode and return its vectors.

    A deck with a .control block must write name.raw itself; without one,
    -r writes every saved vector. A run that prints an error (a failed
    .meas among them), writes no raw file or stops short of `stop` raises
    SimulationError, since ASAP7 runs can abort with exit code 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / (name + ".sp")
    raw_path = folder / (name + ".raw")
    log_path = folder / (name + ".log")
    deck_path.write_text(deck)
    if raw_path.exists():
        raw_path.unlink()

    # no -r for a control deck: batch mode would run it again after the block and delete its raw file
    command = ["ngspice", "-b", deck_path.name]
    if not _CONTROL.search(deck):
        command[2:2] = ["-r", raw_path.name]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        raise SimulationError("%s: timed out after %s s" % (deck_path, expired.timeout))
    except OSError as failure:
        raise SimulationError("%s: ngspice could not be started (%s)" % (deck_path, failure))
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        raise SimulationError("%s: ngspice exit %d, see %s" % (deck_path, done.returncode, log_path))
    fatal = [m.group(0).strip() for m in _FATAL.finditer(log)
             if "warning" not in m.group(0).lower()]
    if fatal:
        raise SimulationError("%s: %s (see %s)" % (deck_path, fatal[0], log_path))
    if not raw_path.exists():
        raise SimulationError("%s: no raw file written" % deck_path)
    vectors = read_raw(raw_path)
    if stop is not None:
        time = vectors.get("time")
        if time is None or time.size == 0 or time[-1] < stop * (1 - 1e-6):
            reached = float(time[-1]) if time is not None and time.size else 0.0
            raise SimulationError("%s: stopped at %.4g s of %.4g s" % (deck_path, reached, stop))
    return vectors


def run_stepped(deck, folder, name, stop, steps):
    """Run a deck whose {step} is filled with the first cap on the time step that completes.

    Transistor runs through the OSDI models can die with "timestep too small" at a point that moves
    with any change to the deck, even a reordering of the same elements. Each such run is repeated
    with the next cap, and any other failure, or one with the last cap, raises.
    """
    if not steps:
        raise SimulationError("%s: no step caps to try" % name)
    for step, following in zip(steps, list(steps[1:]) + [None]):
        try:
            return run(deck.replace("{step}", step), folder, name, stop=stop)
        except SimulationError:
            log = Path(folder) / (name + ".log")
            text = log.read_text(errors="replace") if log.exists() else ""
            if "timestep too small" not in text.lower() or following is None:
                raise
            print("%s: time step too small under the %s cap, rerun under %s" % (name, step, following))


def measures(log_text):
    """Values of .meas lines from an ngspice log; a failed measure is absent."""
    found = {}
    for m in re.finditer(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*(%s)(?=\s|$)" % _NUMBER, log_text):
        found[m.group(1).lower()] = float(m.group(2))
    return found
