import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from mayvane import spice
from mayvane.dac import MID_COUNT, thermometer
from mayvane.oscillator import pick_band, stage_cycle
from mayvane.waveform import MeasurementError, crossings

BANDS = 64
CODES = 256
STEP = "2p"
# 4 ps and longer steps have failed with "timestep too small", and at fast 3 ps stopped a table half
# 2 ns into its start from zero supply, where 2 ps ran
STEP_CAP = 3e-12
CORNER_STEP_CAPS = {"fast": 2e-12}

# time for one BUFx2 to swing each band bit's switch gates at the slow corner, bit 0 first,
# and the band-0 period there; faster corners scale the times by their own band-0 period
BAND_SETTLE = (0.08e-9, 0.12e-9, 0.2e-9, 0.3e-9, 0.55e-9, 1.05e-9)
# Band bits 0 to 3 step through the kit driver, which needs these times at the slow corner. Bits 4
# and 5 keep their BUFx2: held low through the driver's resistance, the bands with them low ran up
# to 0.1% slower than with the buffer, and they step only three times a table.
KIT_BAND_SETTLE = (0.15e-9, 0.25e-9, 0.45e-9, 0.75e-9)
KIT_BITS = range(len(KIT_BAND_SETTLE))
SLOW_FASTEST = 150e-12
FINE_SETTLE = 1.8e-9
# periods of a new setting before its window, on top of its bits' settling
LEAD = 0.5

# Every run starts from zero supply with uic, because the OSDI operating point of the DCO with its
# stacked gates fails under every option set tried. From zero the period is within 0.005% of its
# final value 6 ns into the run at tt, the first window's settling.
START_SETTLE = 6.0e-9
SUPPLY_RAMP = 200e-12

# A transient can stop at random with "timestep too small"; gear integration ran through the one
# that stopped under trapezoidal steps, and cshunt under neither, so both come after the default.
OPTIONS = ("", "method=gear", "method=gear cshunt=1e-17")
# the last attempt: at fast, before the tap loads' next stages carried their gates, the start-up deck
# stopped near 1 ns under all three sets at the standard step and ran through at 1 ps
FALLBACK_STEP = "1p"

# Through its middle codes the fine curve lies above the straight line in frequency from code 0 to
# code 255, by 0.02 (fast) to 0.09 (slow) of that span, so a code is first predicted this far below
# the line.
BEND = 0.04


@dataclass
class Codes:
    band: int
    fine: int
    frequency: float
    step: float
    power: float = float("nan")
    bend: float = float("nan")


@dataclass
class Estimate:
    """Period model: linear in band, or measured per band at code 255, with the code-0 period
    at most `spread` above code 255."""
    fastest: float
    slowest: float
    spread: float = 0.15
    measured: dict = None

    def period(self, band, fine):
        if self.measured and band in self.measured:
            period = self.measured[band]
        else:
            period = self.fastest + (self.slowest - self.fastest) * band / (BANDS - 1)
        return period * (1 + self.spread * (CODES - 1 - fine) / (CODES - 1))

    def speed(self):
        """Band-bit settling scale, 1 at the slow corner's band-0 period and less at faster corners."""
        return min(1.0, self.fastest / SLOW_FASTEST)


# bounds that hold at every corner and wire scale, for a run with no estimate yet
UNKNOWN = Estimate(fastest=0.2e-9, slowest=1.0e-9, spread=0.0)


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def pwl(times, levels, edge=20e-12):
    points = ["0 {vdd*%d}" % levels[0]]
    for time, (before, after) in zip(times[1:], zip(levels, levels[1:])):
        if before != after:
            points.append("%.1fp {vdd*%d} %.1fp {vdd*%d}" % (time * 1e12, before, (time + edge) * 1e12, after))
    return " ".join(points)


def schedule(settings, estimate, first_settle=START_SETTLE, periods=1.8, settle_times=BAND_SETTLE, lead=LEAD):
    """Start and measurement windows (start, settled, stop) of each (band, fine) setting."""
    windows = []
    time = 0.0
    previous = None
    for band, fine in settings:
        period = estimate.period(band, fine)
        if previous is None:
            settle = first_settle + period
        else:
            changed = previous[0] ^ band
            settle = max([settle_times[bit] for bit in range(6) if changed >> bit & 1] + [0.0]) * estimate.speed()
            if fine != previous[1]:
                settle = max(settle, FINE_SETTLE)
            settle += lead * period
        windows.append((time, time + settle, time + settle + periods * period))
        time = windows[-1][2]
        previous = (band, fine)
    return windows


def stop_time(windows):
    """End of the last window, rounded up to whole picoseconds as the deck writes it."""
    return math.ceil(windows[-1][2] * 1e12) * 1e-12


TAP_LOADS = spice.ROOT / "benches" / "tap_loads.sp"


def tap_loads():
    """First gate of the divider, counter and clock buffer on the tap, each with its next stage, on the logic supply."""
    return [".include %s" % TAP_LOADS, "xtap_loads tap logic 0 tap_loads"]


def deck(settings, windows, meters=False, saves=(), options=OPTIONS[0], step=STEP, overrun=0.0, kit=None,
         fine_kit=False):
    """Bias, DCO and the tap's loads from zero supply, with band and fine codes stepping through settings,
    run for overrun past the last window. A bit that steps is driven by a BUFx2, or by the kit driver
    when one is given (band bits 0 to 3, and every fine bit with fine_kit)."""
    stop = stop_time(windows) + overrun
    times = [window[0] for window in windows]
    supply = "pwl(0 0 %.0fp {vdd})" % (SUPPLY_RAMP * 1e12)
    lines = [
        "* dco tuning run",
        spice.header(levels=["dco"]).rstrip(),
        "",
        "vsup vdd 0 %s" % supply,
        "vlogic logic 0 %s" % supply,
        "xhigh 0 logic high TIEHIx1_ASAP7_75t_R",
        "xlow 0 logic low TIELOx1_ASAP7_75t_R",
    ]

    ports = {}
    for name, width, index in (("band", 6, 0), ("fine", 8, 1)):
        levels = [bits(setting[index], width) for setting in settings]
        for bit in range(width):
            column = [level[bit] for level in levels]
            net = "%s%d" % (name, bit)
            # Fine bits held high by the tie cell slow the fastest bands for several ns after the
            # start, by 0.22% at band 0 (fast, code 255), so with fine_kit every fine bit is driven.
            kit_driven = kit is not None and (name == "band" and bit in KIT_BITS or name == "fine" and fine_kit)
            if len(set(column)) == 1 and not (name == "fine" and kit_driven):
                net = "high" if column[0] else "low"
            elif kit_driven:
                lines.append(kit.ramp(net, list(zip(times[1:], column[1:])), column[0], ground="0"))
            else:
                lines.append("v%s drive_%s 0 pwl(%s)" % (net, net, pwl(times, column)))
                lines.append("x%s 0 logic drive_%s %s BUFx2_ASAP7_75t_R" % (net, net, net))
            ports["%s%d" % (name, bit)] = net

    def meter(name, block_side, load_side):
        if meters:
            return "v%s %s %s 0" % (name, block_side, load_side)
        return None

    fine_net, unit_net, dtc_net = ("bias_fine", "bias_unit", "bias_dtc") if meters else ("i_fine", "i_unit", "i_dtc")
    band_ports = " ".join(ports["band%d" % bit] for bit in range(5, -1, -1))
    fine_ports = " ".join(ports["fine%d" % bit] for bit in range(7, -1, -1))
    unary_ports = " ".join("high" if level else "low" for level in reversed(thermometer(MID_COUNT)))
    lines += [
        "xbias high %s %s %s vdd 0 bias" % (fine_net, unit_net, dtc_net),
        "xdco %s %s %s i_fine i_unit tap vdd 0 dco" % (band_ports, fine_ports, unary_ports),
        ".include %s" % (spice.ROOT / "benches" / "bias_loads.sp"),
        "xdtc_load i_dtc 0 dtc_diode",
    ]
    lines += [line for line in (meter("fine", fine_net, "i_fine"), meter("unit", unit_net, "i_unit"),
                                meter("dtc", dtc_net, "i_dtc")) if line]
    lines += tap_loads()

    probes = ["v(xdco.xring.n4)", "v(xdco.xring.n5)", "i(vsup)"] + list(saves)
    if meters:
        probes += ["i(vfine)", "i(vunit)", "i(vdtc)"]
    lines += [""] + ([".option " + options] if options else [])
    lines.append(".tran %s %dp uic" % (step, round(stop * 1e12)))
    lines += [".save " + " ".join(probes), ".end", ""]
    return "\n".join(lines)


def settle_times(kit):
    if kit is None:
        return BAND_SETTLE
    return KIT_BAND_SETTLE + BAND_SETTLE[len(KIT_BAND_SETTLE):]


def measure(settings, folder, name, estimate=UNKNOWN, meters=False, saves=(), first_settle=START_SETTLE,
            step=STEP, kit=None, lead=LEAD, fine_kit=False):
    """Simulate the settings in one transient; returns the vectors and, per setting, (frequency, share, window)."""
    corner = spice.corner()

    # The bias settles at the slowest band before the first setting, because a ring that starts
    # from zero at band 0 crawls at femtosecond steps through its first ns (over 600 CPU-s for
    # 2.5 ns at tt, against 19 s for 5 ns started at band 63).
    settings = list(settings)
    run_settings = [(BANDS - 1, settings[0][1])] + settings
    windows = schedule(run_settings, estimate, first_settle, settle_times=settle_times(kit), lead=lead)

    # A step longer than the standard one is tried once and then the standard step takes each option
    # set, a shorter step takes them itself, and the finer step comes last. Each attempt runs 1 ps
    # longer than the one before, because a run has also stopped at its very last point.
    standard = step if picoseconds(step) < picoseconds(STEP) else STEP
    attempts = [(OPTIONS[0], step)] + [(options, standard) for options in OPTIONS] + [(OPTIONS[0], FALLBACK_STEP)]
    attempts = [attempt for index, attempt in enumerate(attempts) if attempt not in attempts[:index]]
    for attempt, (options, step) in enumerate(attempts):
        try:
            text = deck(run_settings, windows, meters, saves, options, step, overrun=attempt * 1e-12, kit=kit,
                        fine_kit=fine_kit)
            vectors = spice.run(text, folder, name, stop=stop_time(windows))
            break
        except spice.SimulationError as error:
            if attempt == len(attempts) - 1:
                raise
            print("%s: attempt %d (%s, %s) failed: %s" % (name, attempt + 1, options or "default options", step,
                                                          str(error).split(": ", 1)[-1]))
    results = []
    for (band, fine), (start, settled, stop) in zip(settings, windows[1:]):
        try:
            period, share = stage_cycle(vectors["time"], vectors["v(xdco.xring.n4)"], vectors["v(xdco.xring.n5)"],
                                        corner["vdd"] / 2, settled, stop)
        except MeasurementError as error:
            raise spice.SimulationError("%s: band %d fine %d: %s" % (name, band, fine, error))
        results.append((1 / period, share, (start, settled, stop)))
    return vectors, results


def probe(folder, fine=CODES - 1, kit=None):
    """Fastest and slowest band periods at this corner, from one short run."""
    _, results = measure([(0, fine), (BANDS - 1, fine)], folder, "probe", kit=kit)
    return Estimate(fastest=1 / results[0][0], slowest=1 / results[1][0])


def halves():
    """Bands in Gray order, split into the fast and the slow half that each run at one time step."""
    order = [index ^ (index >> 1) for index in range(BANDS)]
    return order[:BANDS // 2], order[BANDS // 2:]


def picoseconds(step):
    return float(step.rstrip("p"))


def band_step(band, estimate, corner=None):
    """Time step of a band's runs, shared by the band table and the code runs that use it, since the
    ring's frequency moves about one fine LSB between a 2 ps and a 1.5 ps step.

    Each half takes 50 steps in its shortest period at code 255, or the corner's cap where that is
    shorter. Nearly every step of a tuning run is at its cap, so the cap sets the run's cost.
    """
    half = next(half for half in halves() if band in half)
    shortest = min(Estimate(estimate.fastest, estimate.slowest).period(other, CODES - 1) for other in half)
    cap = CORNER_STEP_CAPS.get(corner or spice.corner()["corner"], STEP_CAP)
    return "%.1fp" % (min(cap, shortest / 50) * 1e12)


def band_table(folder, estimate, fine_codes=(CODES - 1, 0), kit=None, lead=LEAD, chained=False):
    """Frequency and share of every band at each fine code, bands in Gray order, two runs per code.

    With chained, each half runs both codes in one transient: the second code follows the first after
    one fine step through the kit driver, its bands in reverse Gray order, timed with the estimate's
    spread rather than the first code's periods.
    """
    table = {}
    if chained:
        first, second = fine_codes

        def run_chain(half):
            settings = [(band, first) for band in half] + [(band, second) for band in reversed(half)]
            results = measure(settings, folder, "bands_from%d" % half[0], estimate, step=band_step(half[0], estimate),
                              kit=kit, lead=lead, fine_kit=True)[1]
            return zip(settings, results)

        with ThreadPoolExecutor(max_workers=2) as pool:
            for pairs in pool.map(run_chain, halves()):
                table.update({setting: result[:2] for setting, result in pairs})
        return table

    probed = estimate
    for fine in fine_codes:
        def run_half(half):
            return measure([(band, fine) for band in half], folder, "bands_fine%d_from%d" % (fine, half[0]),
                           estimate, step=band_step(half[0], probed), kit=kit, lead=lead)[1]

        # both halves run at once, one ngspice process each
        with ThreadPoolExecutor(max_workers=2) as pool:
            for half, results in zip(halves(), pool.map(run_half, halves())):
                for band, (frequency, share, _) in zip(half, results):
                    table[(band, fine)] = (frequency, share)
        if fine == CODES - 1:
            # later codes are timed from the periods just measured
            estimate = Estimate(estimate.fastest, estimate.slowest, spread=0.13,
                                measured={band: 1 / table[(band, fine)][0] for band in range(BANDS)})
    return table


def search_band(target, folder, estimate, kit=None):
    """Slowest band whose mid-code frequency is still at or above target, by successive approximation."""
    band = 0
    for bit in range(5, -1, -1):
        trial = band | (1 << bit)
        _, results = measure([(trial, CODES // 2)], folder, "search_band%d" % trial, estimate, kit=kit)
        if results[0][0] >= target:
            band = trial
    return band


@dataclass
class Target:
    """A target's band from the table, its codes 0 and 255 there and the runs of its codes so far."""
    hz: float
    band: int
    f_low: float
    f_high: float
    runs: dict

    @classmethod
    def from_table(cls, target_hz, table):
        bands = sorted({band for band, _ in table})
        low = [table[(band, 0)][0] for band in bands]
        high = [table[(band, CODES - 1)][0] for band in bands]
        band = bands[pick_band(low, high, target_hz)]
        return cls(target_hz, band, table[(band, 0)][0], table[(band, CODES - 1)][0], {})

    @property
    def mean_step(self):
        return (self.f_high - self.f_low) / (CODES - 1)

    @property
    def label(self):
        return "fine_%.0fmhz" % (self.hz / 1e6)

    def predicted(self, bend):
        top = CODES - 1
        return int(np.clip(round(top * ((self.hz - self.f_low) / (self.f_high - self.f_low) - bend)), 0, top))

    def frequency(self, fine):
        return self.runs[fine][1][0]

    def moved(self):
        """The code one correction away from the only run, or None when that run is within the mean step."""
        (fine, _), = self.runs.items()
        miss = self.hz - self.frequency(fine)
        if abs(miss) <= self.mean_step:
            return None
        moved = int(np.clip(round(fine + miss / self.mean_step), 0, CODES - 1))
        return None if moved == fine else moved

    def codes(self, power=False):
        """Codes of the run nearer the target, which must lie within the mean step of it."""
        fine = min(self.runs, key=lambda code: abs(self.frequency(code) - self.hz))
        frequency = self.frequency(fine)
        if abs(frequency - self.hz) > self.mean_step:
            raise spice.SimulationError("%s: %.5g Hz at band %d, code %d is more than the band's mean step of "
                                        "%.4g Hz from the target after %d runs"
                                        % (self.label, frequency, self.band, fine, self.mean_step, len(self.runs)))
        codes = Codes(band=self.band, fine=fine, frequency=frequency, step=self.mean_step / frequency,
                      bend=(frequency - self.f_low) / (self.f_high - self.f_low) - fine / (CODES - 1))
        if power:
            vectors, result = self.runs[fine]
            _, settled, stop = result[2]
            codes.power = supply_power(vectors, settled, stop)
        return codes


def candidate_table(target_hz, folder, estimate, kit=None):
    """Codes 0 and 255 of the bands about the one that a search finds for target_hz."""
    near = search_band(target_hz, folder, estimate, kit)
    candidates = [band for band in (near - 1, near, near + 1) if 0 <= band < BANDS]
    table = {}
    # one run per code, since a fine step through BUFx2 cells can stall the time step
    for fine in (CODES - 1, 0):
        settings = [(band, fine) for band in candidates]
        _, results = measure(settings, folder, "candidates_%.0fmhz_%d" % (target_hz / 1e6, fine), estimate, kit=kit)
        table.update({setting: result[:2] for setting, result in zip(settings, results)})
    return table


def find_codes(target_hz, folder, table=None, estimate=None, power=False, kit=None, bend=BEND):
    """Band and fine code for target_hz, the band chosen to put it nearest mid fine range.

    The code is predicted `bend` of the band's span below the straight line in frequency between its
    codes 0 and 255, and moved once by the band's mean step when its run misses the target by more than
    that step. Returns Codes with the frequency of the run nearer the target, the mean step (fraction
    of that frequency per LSB) and the bend measured there; with power=True also the supply power of
    bias and DCO at those codes. A code still more than a step off after its two runs raises.
    """
    estimate = estimate or probe(folder, kit=kit)
    if table is None:
        table = candidate_table(target_hz, folder, estimate, kit)
    target = Target.from_table(target_hz, table)

    # each code starts from its own operating point, so no fine step has to settle
    def run(fine):
        vectors, results = measure([(target.band, fine)], folder, "%s_%d" % (target.label, fine), estimate,
                                   step=band_step(target.band, estimate), kit=kit)
        target.runs[fine] = (vectors, results[0])

    run(target.predicted(bend))
    moved = target.moved()
    if moved is not None:
        run(moved)
    return target.codes(power)


def chained_codes(targets_hz, folder, table, estimate, kit, power_hz=None, bend=BEND):
    """Codes of every target as find_codes gives them, each predicted with the same bend, with the first
    codes of all targets in one transient and the moved codes in a second, the fine bits stepping
    through the kit driver between them. Targets whose bands run at different steps run apart."""
    targets = [Target.from_table(target_hz, table) for target_hz in targets_hz]

    def run(trials, name):
        steps = {}
        for target, fine in trials:
            steps.setdefault(band_step(target.band, estimate), []).append((target, fine))
        for step, group in steps.items():
            tag = name if len(steps) == 1 else "%s_%s" % (name, step)
            vectors, results = measure([(target.band, fine) for target, fine in group], folder, tag, estimate,
                                       step=step, kit=kit, fine_kit=True)
            for (target, fine), result in zip(group, results):
                target.runs[fine] = (vectors, result)

    run([(target, target.predicted(bend)) for target in targets], "codes_first")
    moved = [(target, target.moved()) for target in targets]
    moved = [(target, fine) for target, fine in moved if fine is not None]
    if moved:
        run(moved, "codes_moved")
    return {target.hz: target.codes(power=target.hz == power_hz) for target in targets}


def supply_power(vectors, start, stop):
    """Mean power of the vsup supply over the whole periods between start and stop.

    A window of 1.8 periods holds two rising edges or, failing that, two falling edges, so the
    periods run between rising edges where there are two and between falling edges otherwise.
    """
    corner = spice.corner()
    time = vectors["time"]
    for direction in ("rise", "fall"):
        edges = crossings(time, vectors["v(xdco.xring.n4)"], corner["vdd"] / 2, direction)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size >= 2:
            break
    else:
        raise spice.SimulationError("fewer than two rising or two falling edges for the supply power")
    inside = (time > edges[0]) & (time < edges[-1])
    points = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    current = np.interp(points, time, vectors["i(vsup)"])
    return -np.trapezoid(current, points) / (edges[-1] - edges[0]) * corner["vdd"]
