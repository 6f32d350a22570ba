import re

import numpy as np

from mayvane import model, spice
from mayvane.dac import MID_COUNT, UNARY_CELLS

DECK = spice.ROOT / "benches" / "model" / "loop.sp"

REFERENCE_PERIOD = 4e-9
FIRST_EDGE = 1e-9

# a recovery is a mean of RECOVERY_WINDOW compares back within 5 ps, held for RECOVERY_CONFIRM more
RECOVERY_WINDOW = 20
RECOVERY_CONFIRM = 64

# the logic's own log lines in a run: lock, loss, restart and register reads, each on its edge
EVENT = re.compile(r"pll_cosim: edge (\d+) +(lock|unlock|loss|timeout)\b")
READ = re.compile(r"pll_cosim: edge (\d+) +read (\d+) (\d+)\b")


def built(product, sources):
    path = spice.ROOT / product
    if not path.exists():
        raise spice.SimulationError("%s is missing: run make rtl model" % product)
    if path.stat().st_mtime < max(source.stat().st_mtime for source in sources):
        raise spice.SimulationError("%s is older than its sources: run make rtl model" % product)
    return path


def model_deck(parameters, registers, vvp, osdi, stop, name="model_loop", saved=None):
    """The loop deck with this corner's parameters, registers, paths and stop time, saving only the
    vectors in saved where it is given."""
    text = DECK.read_text()
    for parameter, value in parameters.items():
        text, count = re.subn(r"(?m)(^\.param .*\b%s=)\S+" % parameter, r"\g<1>%.10g" % value, text)
        if count != 1:
            raise spice.SimulationError("loop deck: parameter %s found %d times" % (parameter, count))
    arguments = " ".join('"+%s=%d"' % item for item in registers.items())
    replacements = [
        (r'sim_args=\[.*\]', 'sim_args=["%s" %s]' % (vvp, arguments)),
        (r"(?m)^pre_osdi .*$", "pre_osdi %s" % osdi),
        (r"(?m)^write .*$", "write %s.raw" % name),
        (r"(?m)^\.tran .*$", ".tran 5p %.6g 0 20p" % stop),
    ]
    if saved is not None:
        replacements.append((r"(?m)^\.save .*(\n\+.*)*", ".save %s" % saved))
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, lambda match: replacement, text)
        if count != 1:
            raise spice.SimulationError("loop deck: %r found %d times" % (pattern, count))
    return text


def split_code(code):
    whole = int(np.floor(code))
    fraction = int(round((code - whole) * 64))
    return (whole + 1, 0) if fraction == 64 else (whole, fraction)


def dtc_gain(fc, lsb):
    gain = int(round(1 / (fc * lsb)))
    if not 0 < gain < 256:
        raise spice.SimulationError("DTC gain %d does not fit 8 bits" % gain)
    return gain


def word_registers(word):
    return {"nint": int(word), "nfrac": int(round((word - int(word)) * 65536))}


def released_compares(vectors, stop, label, least=64):
    """Compare times from the divider's release to stop, errors there, fine codes and gears."""
    time = vectors["time"]
    edges = FIRST_EDGE + 5e-12 + REFERENCE_PERIOD * np.arange(int((stop - FIRST_EDGE) / REFERENCE_PERIOD))
    held = np.interp(edges, time, vectors["v(hold)"]) > 0.5
    if not np.any(held):
        raise spice.SimulationError("%s: the divider was never held for its release" % label)
    first = np.flatnonzero(held)[-1] + 1
    edges = edges[first:]
    if edges.size < least:
        raise spice.SimulationError("%s: %d compares after the release" % (label, edges.size))
    errors = np.interp(edges, time, vectors["v(lag)"]) * 1e-12
    codes = sum(np.interp(edges + REFERENCE_PERIOD / 4, time, vectors["v(fine%d)" % bit]) * 2 ** bit
                for bit in range(8))
    codes += sum(np.interp(edges + REFERENCE_PERIOD / 4, time, vectors["v(unary%d)" % cell])
                 for cell in range(UNARY_CELLS)) - MID_COUNT
    gears = 2 * np.interp(edges, time, vectors["v(gear1)"]) + np.interp(edges, time, vectors["v(gear0)"])
    return edges, errors, codes, gears


def every_compare(vectors, stop):
    """Times of the compares on every reference edge from the first after reset to stop, their errors
    and whether the divider was held there."""
    time = vectors["time"]
    edges = FIRST_EDGE + 5e-12 + REFERENCE_PERIOD * np.arange(1, int((stop - FIRST_EDGE) / REFERENCE_PERIOD))
    held = np.interp(edges, time, vectors["v(hold)"]) > 0.5
    errors = np.interp(edges, time, vectors["v(lag)"]) * 1e-12
    return edges, errors, held


def recovery(edges, errors, held, upset, peak_limit=None):
    """Time from upset to the first compare after it from which every mean of RECOVERY_WINDOW compares
    stays within 5 ps, and every error within peak_limit where one is given, with no compare in a window
    taken while the divider was held."""
    after = edges > upset
    index = model.lock_index(errors[after], peak_limit=peak_limit, window=RECOVERY_WINDOW, confirm=RECOVERY_CONFIRM,
                             held=held[after])
    return edges[after][index] - upset


def logged(folder, label):
    """The logic's events [(edge, event)] and register reads [(edge, address, value)] in a run's log.

    Every line the logic wrote must be one of the two, so a garbled or cut line fails."""
    log = folder / (label + ".log")
    if not log.exists():
        raise spice.SimulationError("%s: no log" % label)
    text = log.read_text(errors="replace")
    found = [(int(edge), event) for edge, event in EVENT.findall(text)]
    reads = [(int(edge), int(address), int(value)) for edge, address, value in READ.findall(text)]
    if len(found) + len(reads) != text.count("pll_cosim:"):
        raise spice.SimulationError("%s: %d of the logic's %d log lines read"
                                    % (label, len(found) + len(reads), text.count("pll_cosim:")))
    return found, reads


def events(folder, label):
    """(edge, event) of each lock, unlock, loss and watchdog time-out that the logic logged in a run."""
    return logged(folder, label)[0]
