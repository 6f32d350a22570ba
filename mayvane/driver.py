import math
from dataclasses import dataclass

import numpy as np

from mayvane import spice, stimulus
from mayvane.waveform import MeasurementError, crossings, transition_times

DECK = spice.ROOT / "benches" / "kit_driver.sp"
ADDED_LOAD = 2e-15
STOP = 3e-9


def edge_time(time, value, vdd):
    """Full-swing linear ramp with the waveform's mean 20-80 % rise and fall time."""
    edges = [transition_times(time, value, 0.2 * vdd, 0.8 * vdd, edge)[0] for edge in ("rise", "fall")]
    return float(np.mean(edges)) / 0.6


def drive_resistance(time, light, heavy, vdd, added):
    """Resistance from the delay that an added load puts on the mid-swing crossings of both edges."""
    if not added > 0:
        raise MeasurementError("the added load must be positive")
    delays = []
    for edge in ("rise", "fall"):
        first = [crossings(time, wave, vdd / 2, edge) for wave in (light, heavy)]
        if any(times.size == 0 for times in first):
            raise MeasurementError("no %s edge at mid swing" % edge)
        delays.append(first[1][0] - first[0][0])
    if not min(delays) > 0:
        raise MeasurementError("the loaded output is not later on both edges (%s)"
                               % ", ".join("%.3g s" % delay for delay in delays))
    return float(np.mean(delays)) / (math.log(2) * added)


@dataclass
class Driver:
    edge: float
    resistance: float

    def series(self, net, source):
        return "rdrive_%s %s %s %.1f" % (net, source, net, self.resistance)

    def ramp(self, net, changes, initial, ground="vss"):
        """A level ramping over the kit edge at each (time, bit) change, behind the kit's resistance."""
        if initial not in (0, 1):
            raise MeasurementError("a logic level is 0 or 1, not %r" % (initial,))
        points, now = ["0 %s" % stimulus.level(initial)], initial
        for time, bit in sorted(changes):
            if bit not in (0, 1):
                raise MeasurementError("a logic level is 0 or 1, not %r" % (bit,))
            if bit != now:
                # picosecond times of long runs need more than six digits to keep the edge's width
                points += ["%.12g %s" % (time, stimulus.level(now)), "%.12g %s" % (time + self.edge, stimulus.level(bit))]
                now = bit
        source = net + "_drive"
        return "\n".join(["vdrive_%s %s %s pwl(%s)" % (net, source, ground, " ".join(points)),
                          self.series(net, source)])


def measure(folder):
    """The corner's kit buffer as a ramp and a resistance, from one short run."""
    corner = spice.corner()
    deck = "\n".join([
        "* kit buffer drive",
        spice.header().rstrip(),
        ".param added_load=%g" % ADDED_LOAD,
        ".include %s" % DECK,
        ".tran 0.2p %g 0 0.5p uic" % STOP,
        ".save v(light) v(heavy)",
        ".end",
        "",
    ])
    vectors = spice.run(deck, folder, "kit_driver", stop=STOP)
    time = vectors["time"]
    kit = Driver(edge=edge_time(time, vectors["v(light)"], corner["vdd"]),
                 resistance=drive_resistance(time, vectors["v(light)"], vectors["v(heavy)"], corner["vdd"],
                                             ADDED_LOAD))
    print("kit buffer at %s: edge %.2f ps, drive resistance %.0f ohm" % (corner["corner"], kit.edge * 1e12,
                                                                          kit.resistance))
    return kit
