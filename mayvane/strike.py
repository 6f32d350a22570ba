from dataclasses import dataclass

import numpy as np

from mayvane.waveform import MeasurementError, crossings

CHARGE = 1e-12
RISE = 5e-12
FALL = 50e-12
DELAY = 10e-9
HOLD = 2e-9
JUNCTION = "strike_junction"

# an NMOS drain (n+ in the p body) collects electrons and pulls its net down, a PMOS drain
# (p+ in the n-well) collects holes and pushes it up
POLARITY = {"nmos": "down", "pmos": "up"}


def source(name, net, polarity, onset, charge=CHARGE, rise=RISE, fall=FALL, ground="0", supply="vdd"):
    """A double-exponential strike current, Q / (fall - rise) (exp(-t / fall) - exp(-t / rise)) from onset.

    ngspice's exp source with both delays at onset gives exactly this shape: its rise term
    starts at the peak value and its fall term takes the same value off again.
    """
    if polarity not in ("down", "up"):
        raise MeasurementError("a strike pulls its net down or pushes it up, not %r" % (polarity,))
    if not (0 < rise < fall) or not charge > 0 or not onset >= 0:
        raise MeasurementError("a strike needs 0 < rise < fall, a positive charge and an onset at or after zero")
    nodes = (net, ground) if polarity == "down" else (supply, net)
    return "istrike_%s %s %s exp(0 %.6g %.6g %.6g %.6g %.6g)" % (
        name, nodes[0], nodes[1], charge / (fall - rise), onset, rise, onset, fall)


def junction(name, net, polarity, fins, ground="0", supply="vdd"):
    """The struck drains' junction diode, its area in fins.

    It is marked off for the operating point, which otherwise fails now and then with a reverse
    diode on a bias line.
    """
    if polarity not in ("down", "up"):
        raise MeasurementError("a junction clamps a net pulled down or pushed up, not %r" % (polarity,))
    if not fins > 0:
        raise MeasurementError("a junction needs at least one fin")
    anode, cathode = (ground, net) if polarity == "down" else (net, supply)
    return "djunction_%s %s %s %s area=%g off" % (name, anode, cathode, JUNCTION, fins)


# netlist reading

def _statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def parse(text):
    """Subcircuits by name, each (ports, statements), and the statements at the top level."""
    cells, top, current = {}, [], None
    for line in _statements(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None or len(fields) < 2:
                raise MeasurementError("unreadable or nested subcircuit: %r" % line)
            ports = [field for field in fields[2:] if "=" not in field]
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends outside a subcircuit")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(fields)
        else:
            top.append(fields)
    if current is not None:
        raise MeasurementError("subcircuit %s has no .ends" % current[0])
    return cells, top


def _fins(fields):
    values = dict(field.split("=", 1) for field in fields if "=" in field)
    try:
        return float(values["nfin"]) * float(values.get("m", 1))
    except KeyError:
        raise MeasurementError("transistor %s has no nfin" % fields[0]) from None
    except ValueError:
        raise MeasurementError("transistor %s: unreadable nfin or m" % fields[0]) from None


def diffusions(text, net):
    """Transistors with a drain or source on net, by the polarity a strike there gives.

    net is named as ngspice flattens it (i_unit, xbias.ref). Returns {"down": [(device, fins)],
    "up": [...]}, each device counted once even when both its diffusions sit on net.
    """
    cells, top = parse(text)
    net = net.lower()
    found = {"down": [], "up": []}

    def walk(statements, prefix, nets, depth):
        if depth > 20:
            raise MeasurementError("subcircuits nest more than 20 deep")
        for fields in statements:
            kind = fields[0][0]
            if kind == "x":
                nodes = [field for field in fields[1:] if "=" not in field]
                if not nodes:
                    raise MeasurementError("instance %s names no subcircuit" % fields[0])
                cell = nodes.pop()
                if cell not in cells:
                    raise MeasurementError("instance %s: no subcircuit %s" % (prefix + fields[0], cell))
                ports, body = cells[cell]
                if len(nodes) != len(ports):
                    raise MeasurementError("instance %s has %d nodes, %s has %d ports"
                                           % (prefix + fields[0], len(nodes), cell, len(ports)))
                inner = {port: nets.get(node, prefix + node if node != "0" else node)
                         for port, node in zip(ports, nodes)}
                walk(body, prefix + fields[0] + ".", inner, depth + 1)
            elif kind in "mn" and len(fields) > 5 and fields[5][:4] in POLARITY:
                drain, source = (nets.get(node, prefix + node if node != "0" else node) for node in fields[1:4:2])
                if net in (drain, source):
                    found[POLARITY[fields[5][:4]]].append((prefix + fields[0], _fins(fields)))

    walk(top, "", {}, 0)
    return found


# measurement

@dataclass
class Change:
    prior: float
    period: float
    phase: float

    @property
    def pct(self):
        return 100.0 * (self.period / self.prior - 1)


def onset_at(edges, after, phase):
    """The time phase periods past the first edge after `after`, the period being the one before that edge."""
    edges = np.asarray(edges, dtype=float)
    if not 0 <= phase < 1:
        raise MeasurementError("a phase lies in [0, 1), not %r" % (phase,))
    index = np.flatnonzero(edges > after)
    if index.size == 0 or index[0] == 0:
        raise MeasurementError("no whole period before an edge after %.4g s" % after)
    k = index[0]
    return edges[k] + phase * (edges[k] - edges[k - 1])


def _prior(edges, onset, cycles):
    """Mean of the `cycles` whole periods that end at or before onset."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError("a period is a mean over one or more whole cycles, not %r" % (cycles,))
    before = edges[edges <= onset]
    if before.size < cycles + 1:
        raise MeasurementError("fewer than %d rising edges before the onset at %.4g s" % (cycles + 1, onset))
    return (before[-1] - before[-1 - cycles]) / cycles


def period_change(time, value, level, onset, delay=DELAY, cycles=1):
    """Mean period from the one in progress at onset + delay against the mean period just before onset.

    Periods run from rising crossing to rising crossing, and each mean is over `cycles` of them.
    The phase is the onset's place in the cycle that it strikes, in units of the period before it.
    """
    if not delay > 0:
        raise MeasurementError("the delay after onset must be positive")
    edges = crossings(time, value, level, "rise")
    prior = _prior(edges, onset, cycles)
    before = edges[edges <= onset]
    at = onset + delay
    later = int(np.searchsorted(edges, at, side="right")) - 1
    if edges[later] <= onset:
        raise MeasurementError("no rising edge between the onset at %.4g s and %.4g s: the oscillator stopped"
                               % (onset, at))
    if later + cycles >= edges.size:
        raise MeasurementError("fewer than %d rising edges after %.4g s: the oscillator stopped or the record ends"
                               % (cycles, at))
    return Change(prior, (edges[later + cycles] - edges[later]) / cycles,
                  (onset - before[-1]) / (before[-1] - before[-2]))


def _deviations(time, value, level, onset, cycles):
    """Each single period that ends after onset, as its end and its fraction off the mean before onset.

    Also returns the record's end and the part of a cycle still open there.
    """
    edges = crossings(time, value, level, "rise")
    prior = _prior(edges, onset, cycles)
    index = np.flatnonzero(edges > onset)
    if index.size == 0:
        raise MeasurementError("no rising edge after the onset at %.4g s: the oscillator stopped" % onset)
    ends = edges[index]
    deviation = (ends - edges[index - 1]) / prior - 1
    end = float(np.asarray(time, dtype=float)[-1])
    return ends, deviation, end, (end - edges[-1]) / prior


def recovery(time, value, level, onset, bound_pct, hold=HOLD, cycles=1):
    """Time from onset after which every single period stays within bound_pct of the mean period before onset.

    This is the end of the last period out of bound, and zero when none is. The period in progress at
    onset counts. It is judged only when the record runs `hold` past that time and the cycle still open
    at the record's end has not yet left the bound, so a stopped oscillator or a short record raises.
    """
    if not bound_pct > 0 or not np.isfinite(bound_pct):
        raise MeasurementError("a recovery bound must be a positive percentage, not %r" % (bound_pct,))
    if not hold > 0:
        raise MeasurementError("the record must run a positive time past the recovery")
    ends, deviation, end, open_cycle = _deviations(time, value, level, onset, cycles)
    bound = bound_pct / 100
    if open_cycle > 1 + bound:
        raise MeasurementError("the record ends in a cycle already %.3g %% longer than before the onset"
                               % (100 * (open_cycle - 1)))
    outside = ends[np.abs(deviation) > bound]
    recovered = outside[-1] - onset if outside.size else 0.0
    if end - onset - recovered < hold:
        raise MeasurementError("the record ends %.3g ns after the recovery to %g %%, %.3g ns are needed to judge it"
                               % ((end - onset - recovered) * 1e9, bound_pct, hold * 1e9))
    return float(recovered)


def spread(time, value, level, onset, stop, cycles=1):
    """Largest single-period change, in percent of the mean period before onset, over periods ending by stop."""
    ends, deviation, end, _ = _deviations(time, value, level, onset, cycles)
    if end < stop:
        raise MeasurementError("the record ends at %.4g s, before %.4g s" % (end, stop))
    kept = deviation[ends <= stop]
    if kept.size == 0:
        raise MeasurementError("no whole period between the onset at %.4g s and %.4g s" % (onset, stop))
    return float(100 * np.max(np.abs(kept)))


def worst(figures):
    """Name and value of the largest figure by magnitude."""
    if not figures:
        raise MeasurementError("no figures to compare")
    values = {name: float(value) for name, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("a figure is NaN or infinite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]

