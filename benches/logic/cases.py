import math
import tomllib
from dataclasses import dataclass, field

import numpy as np

from mayvane import model, registers, spice
from mayvane.dac import UNARY_CELLS, dco_code
from mayvane.model_deck import (FIRST_EDGE, RECOVERY_CONFIRM, RECOVERY_WINDOW, REFERENCE_PERIOD, dtc_gain,
                                every_compare, recovery, released_compares, split_code, word_registers)
from mayvane.waveform import MeasurementError

PARAMETERS = spice.ROOT / "tests" / "cases" / "model_tt.toml"
DECK_PARAMETERS = ("period_base", "band_weight5", "band_weight4", "band_weight3", "band_weight2", "band_weight1",
                   "band_weight0", "band_bend2", "band_bend3", "band_bend4", "fine_slope", "fine_curve", "fine_cube",
                   "dtc_delay", "dtc_lsb", "detector_offset")

# limits of the specification's rows and the project's phase-hit row
COLD_LIMIT = 3000e-9
RELOCK_LIMIT = 1000e-9
PHASE_HIT_LIMIT = 1000e-9
PEAK_LIMIT = 10e-12

# The cold start releases the divider on the falling edge after edge 512, so a preset that the gears
# of a cold start must pull in meets the cold-lock row only if it locks within what is left of 3 us.
COLD_RELEASE = FIRST_EDGE + 512.5 * REFERENCE_PERIOD
RESET_RELEASE = 2.01e-9
COLD_STOP = 3.3e-6

WORD = 18.25
FIRST_GEAR = 0
GEAR_LENGTH = 48
TRACKING_GEAR = 3
PRESET_CYCLES = 2
PRESET_OFFSET = 8

# in-lock upsets on a preset start: flips after its lock, a phase hit with no ladder climb in the
# 256 cycles before it, and an MSB flip one 8-cycle count before the first lock that the phase-hit
# run's start declares
FLIP_EDGE = 300
HIT_EDGE = 400
HIT = 200e-12
FIRST_LOCK_LEAD = 8
MSB, BIT0, BIT1 = 32, 1, 2

# band MSB flips on a cold start at 18.25: gear 1 runs over edges 562 to 609 and gear 2 over 610 to 657
GEAR_FLIPS = ((1, 580, -0.5), (2, 630, 0.5))

# A preset band whose top code is 0.1% short of the word: no count check trips (0.6 of a 64-cycle
# count against 2), the decisions never balance, and only the start watchdog restarts it.
WATCHDOG_SHORT = 1e-3
WATCHDOG_CYCLES = 1024
WATCHDOG_STOP_EDGE = 1064
SEARCH_BAND = 32

# the search's first step holds band 32 for 18 cycles, so its band is read a few edges into it
SEARCH_DELAY = 4

# a ring that slows by 0.6% over 1 us from edge 200, so that the integrator reaches code 255 about
# 100 edges in, with the preset at code 249
RAIL_CODE = 249
RAIL_DRIFT = -6e-3
RAIL_SPAN = 1000e-9
RAIL_FROM = 200
RAIL_LOSS_BY = 400

# N.f written in lock, integer so that the DTC's code and gain do not matter there
WRITE_EDGE = 150
WRITTEN_WORD = 16.0

# the DTC gain calibration from a DTC 10% off the port's gain, and a DTC of 204 ps at full code
CALIBRATION_WORDS = ((18 + 1 / 64, -0.1, "64"), (18.25, 0.1, "4"))
CALIBRATION_CYCLES = 1024
CALIBRATION_STOP_EDGE = 1040
GAIN_LIMIT = 0.007
SHORT_LSB = 0.8e-12
SHORT_GAIN = 255
SHORT_STOP_EDGE = 640

REPORT = 32


def load(path=PARAMETERS):
    """The model's parameters from the case file: deck values, the lock band, tracking gain and bias settling."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError("%s: %s" % (path, error))
    deck = table.get("deck", {})
    missing = [name for name in DECK_PARAMETERS if not isinstance(deck.get(name), float)]
    for key, kind in (("run", str), ("band", int), ("track_gain", int), ("bias_settle_ns", float)):
        if not isinstance(table.get(key), kind) or isinstance(table.get(key), bool):
            missing.append(key)
    if missing:
        raise MeasurementError("%s: missing or mistyped %s" % (path, ", ".join(missing)))
    if not 0 <= table["band"] < 64 or not 1 <= table["track_gain"] < 4096 or not deck["dtc_lsb"] > 0:
        raise MeasurementError("%s: band, track_gain or dtc_lsb out of range" % path)
    return table


def dco_fit(deck):
    return model.DcoFit(deck["period_base"], tuple(deck["band_weight%d" % bit] for bit in range(6)),
                        tuple(deck["band_bend%d" % power] for power in (2, 3, 4)), deck["fine_slope"],
                        deck["fine_curve"], deck["fine_cube"])


def edge_time(edge):
    return FIRST_EDGE + edge * REFERENCE_PERIOD


def word_of(frequency):
    """Word nearest frequency in steps of 2^-16."""
    return round(frequency * REFERENCE_PERIOD * 65536) / 65536


@dataclass
class Case:
    """One model run and the checks made on it."""
    name: str
    parameters: dict
    registers: dict
    stop: float
    judge: object
    word: float = WORD
    notes: dict = field(default_factory=dict)


@dataclass
class Run:
    vectors: object
    stop: float
    events: list
    reads: list

    def compares(self):
        return every_compare(self.vectors, self.stop)

    def codes(self, prefix, bits, edge):
        """Value of a bus a quarter period after reference edge `edge`."""
        when = edge_time(edge) + REFERENCE_PERIOD / 4
        return int(round(sum(np.interp(when, self.vectors["time"], self.vectors["v(%s%d)" % (prefix, bit)]) * 2 ** bit
                             for bit in range(bits))))

    def fine(self, edge):
        """Fine code that the DCO sees a quarter period after reference edge `edge`."""
        when = edge_time(edge) + REFERENCE_PERIOD / 4
        cells = int(round(sum(np.interp(when, self.vectors["time"], self.vectors["v(unary%d)" % cell])
                              for cell in range(UNARY_CELLS))))
        return int(dco_code(self.codes("fine", 8, edge), cells))

    def gear(self, edge):
        when = edge_time(edge) + REFERENCE_PERIOD / 4
        return int(round(2 * np.interp(when, self.vectors["time"], self.vectors["v(gear1)"])
                         + np.interp(when, self.vectors["time"], self.vectors["v(gear0)"])))

    def edges_of(self, event, after=0, before=math.inf):
        return [edge for edge, kind in self.events if kind == event and after <= edge < before]


def settle(run, after, peak_limit=None, until=math.inf, scale=1.0):
    """Time from `after` until the run's compares hold a mean within 5 ps (recovery), or None.

    Compares from `until` on are left out, and errors are scaled by `scale` (the old word over the new one
    where N.f was written, since the deck's lag is in periods of its own word)."""
    edges, errors, held = run.compares()
    keep = edges < until
    try:
        return recovery(edges[keep], errors[keep] * scale, held[keep], after, peak_limit=peak_limit)
    except MeasurementError:
        return None


def first_release(run):
    """Time of the first compare with the divider released after reset."""
    edges, _, held = run.compares()
    released = np.flatnonzero(~held & np.concatenate(([False], held[:-1])))
    if released.size == 0:
        raise MeasurementError("the divider was never released")
    return edges[released[0]]


def ns(value):
    return "not settled" if value is None else "%.1f ns" % (value * 1e9)


class Cases:
    """Case list built from the model's parameters at tt."""

    def __init__(self, table):
        self.table = table
        self.deck = dict(table["deck"])
        self.fit = dco_fit(self.deck)
        self.band = table["band"]
        self.bias = table["bias_settle_ns"] * 1e-9
        self.lsb = self.deck["dtc_lsb"]
        self.first_lock = None

    def parameters(self, word, **extra):
        fc = word / REFERENCE_PERIOD
        return dict(self.deck, fc=fc, nword=word, start_error=0.0, count_phase=0.0, **extra)

    def preset(self, word, code, **extra):
        """Registers of a preset start at word from fine code `code`, in tracking unless told otherwise."""
        fine, fraction = split_code(code)
        values = dict(word_registers(word), gain=dtc_gain(word / REFERENCE_PERIOD, self.lsb), band=self.band,
                      fine=fine, fraction=fraction, kp=self.table["track_gain"], gear=TRACKING_GEAR, length=32,
                      preset=PRESET_CYCLES, cold=0, events=1, report=REPORT)
        values.update(extra)
        return values

    def cold_start(self, word, **extra):
        return dict(word_registers(word), gain=dtc_gain(word / REFERENCE_PERIOD, self.lsb), kp=self.table["track_gain"],
                    cold=1, events=1, **extra)

    def lock_code(self, word):
        code = self.fit.fine_for(self.band, word / REFERENCE_PERIOD)
        if not 0 <= code <= 255:
            raise MeasurementError("band %d cannot hold N.f %g" % (self.band, word))
        return code

    def all(self):
        """Every case in run order, the flip before the first lock as (name, maker), since its edge comes
        from the phase-hit run."""
        return (self.cold() + self.presets() + [self.phase_hit(), ("relock_first_lock", self.first_lock_flip)]
                + self.gear_flips() + [self.watchdog(), self.rail(), self.write()] + self.calibrations()
                + [self.short_dtc()])

    # cold starts

    def cold(self):
        cases = []
        for word in (16.0, 18.25, 20.0):
            registers_ = self.cold_start(word)
            tag = ("%g" % word).replace(".", "")
            cases.append(Case("cold_%s" % tag, self.parameters(word), registers_, COLD_STOP,
                              self.judge_cold, word, {"figure": "cold_%s_ns" % tag}))
        return cases

    def judge_cold(self, case, run, check):
        edges, errors, _, gears = released_compares(run.vectors, case.stop, case.name)
        try:
            lock = edges[model.lock_index(errors)] - RESET_RELEASE + self.bias
        except MeasurementError:
            lock = None
        check("lock", lock is not None and lock <= COLD_LIMIT,
              "20-compare mean within 5 ps and every error within 10 ps from %s after reset, bias settling "
              "included (at most %.0f ns)" % (ns(lock), COLD_LIMIT * 1e9))
        check("declared", bool(run.edges_of("lock")), "lock declared at edges %s" % run.edges_of("lock"))
        check("no_loss", not run.edges_of("loss"), "losses at edges %s" % run.edges_of("loss"))
        check("tracking", gears[-1] > TRACKING_GEAR - 0.1, "gear %.0f at the end" % gears[-1])
        return {case.notes["figure"]: lock}

    # presets off by -8, 0 and +8 codes, each followed by a band flip in lock

    def presets(self):
        cases = []
        code = self.lock_code(WORD)
        for offset, mask, release, flip in ((-PRESET_OFFSET, MSB, -0.5, "msb"), (0, BIT1, 0.0, "bit1"),
                                            (PRESET_OFFSET, BIT0, 0.5, "bit0")):
            upset = edge_time(FLIP_EDGE) + 100e-12
            parameters = self.parameters(WORD, upset_time=upset, restart_error=release / (WORD / REFERENCE_PERIOD))
            registers_ = self.preset(WORD, code + offset, gear=FIRST_GEAR, length=GEAR_LENGTH, flip_at=FLIP_EDGE,
                                     flip_mask=mask)
            stop = upset + RELOCK_LIMIT + (RECOVERY_WINDOW + RECOVERY_CONFIRM) * REFERENCE_PERIOD
            tag = {-PRESET_OFFSET: "minus8", 0: "0", PRESET_OFFSET: "plus8"}[offset]
            cases.append(Case("preset_%s_relock_%s" % (tag, flip), parameters, registers_, stop, self.judge_preset,
                              notes={"figure": "preset_%s_ns" % tag, "relock": "relock_%s_ns" % flip,
                                     "upset": upset}))
        return cases

    def judge_preset(self, case, run, check):
        release = first_release(run)
        upset = case.notes["upset"]
        limit = COLD_LIMIT - (COLD_RELEASE - RESET_RELEASE) - self.bias
        locked = settle(run, release, PEAK_LIMIT, until=upset)
        check("lock", locked is not None and locked <= limit,
              "settled %s after the release, 10 ps peak (at most %.0f ns, what a cold start's release "
              "leaves of 3 us)" % (ns(locked), limit * 1e9))
        declared = run.edges_of("lock", before=FLIP_EDGE)
        check("declared", bool(declared), "lock declared at edges %s before the flip" % declared)
        check("no_loss_before_flip", not run.edges_of("loss", before=FLIP_EDGE),
              "losses at edges %s" % run.edges_of("loss", before=FLIP_EDGE))
        return {case.notes["figure"]: locked, case.notes["relock"]: self.judge_relock(run, check, FLIP_EDGE, upset)}

    def judge_relock(self, run, check, edge, upset):
        back = settle(run, upset)
        check("flip_seen", bool(run.edges_of("loss", after=edge)), "losses at edges %s" % run.edges_of("loss", after=edge))
        check("relock", back is not None and back <= RELOCK_LIMIT,
              "20-compare mean within 5 ps %s after the flip (at most %.0f ns)" % (ns(back), RELOCK_LIMIT * 1e9))
        return back

    # a phase hit in lock, and a flip just before the first lock of the same start

    def phase_hit(self):
        upset = edge_time(HIT_EDGE) + 100e-12
        parameters = self.parameters(WORD, upset_time=upset, hit_cycles=HIT * WORD / REFERENCE_PERIOD)
        stop = upset + PHASE_HIT_LIMIT + (RECOVERY_WINDOW + RECOVERY_CONFIRM) * REFERENCE_PERIOD
        return Case("phase_hit", parameters, self.preset(WORD, self.lock_code(WORD)), stop, self.judge_hit,
                    notes={"figure": "phase_hit_ns", "upset": upset})

    def judge_hit(self, case, run, check):
        back = settle(run, case.notes["upset"])
        declared = run.edges_of("lock", before=HIT_EDGE)
        check("declared", bool(declared), "lock declared at edges %s before the hit" % declared)
        check("no_loss", not run.edges_of("loss"), "losses at edges %s" % run.edges_of("loss"))
        check("held", not run.edges_of("unlock"), "lock dropped at edges %s" % run.edges_of("unlock"))
        check("back", back is not None and back <= PHASE_HIT_LIMIT,
              "20-compare mean within 5 ps %s after a %+.0f ps hit (at most %.0f ns)"
              % (ns(back), HIT * 1e12, PHASE_HIT_LIMIT * 1e9))
        self.first_lock = declared[0] if declared else None
        return {case.notes["figure"]: back}

    def first_lock_flip(self):
        # the phase-hit run has the same start, so its first lock is where this one's would be
        if self.first_lock is None:
            raise MeasurementError("the phase-hit run declared no lock, so no flip can be placed before it")
        edge = self.first_lock - FIRST_LOCK_LEAD
        upset = edge_time(edge) + 100e-12
        stop = upset + RELOCK_LIMIT + (RECOVERY_WINDOW + RECOVERY_CONFIRM) * REFERENCE_PERIOD
        registers_ = self.preset(WORD, self.lock_code(WORD), flip_at=edge, flip_mask=MSB)
        return Case("relock_first_lock", self.parameters(WORD, upset_time=upset), registers_, stop,
                    self.judge_first_lock, notes={"figure": "relock_first_lock_ns", "upset": upset, "edge": edge})

    def judge_first_lock(self, case, run, check):
        edge = case.notes["edge"]
        check("before_first_lock", not run.edges_of("lock", before=edge + 1),
              "flip at edge %d, first lock of the same start at edge %d, lock at edges %s"
              % (edge, self.first_lock, run.edges_of("lock")))
        return {case.notes["figure"]: self.judge_relock(run, check, edge, case.notes["upset"])}

    # band MSB flips in gears 1 and 2 of a cold start

    def gear_flips(self):
        cases = []
        for gear, edge, release in GEAR_FLIPS:
            upset = edge_time(edge) + 100e-12
            parameters = self.parameters(WORD, upset_time=upset, restart_error=release / (WORD / REFERENCE_PERIOD))
            registers_ = self.cold_start(WORD, flip_at=edge, flip_mask=MSB)
            stop = upset + RELOCK_LIMIT + (RECOVERY_WINDOW + RECOVERY_CONFIRM) * REFERENCE_PERIOD
            cases.append(Case("relock_gear%d" % gear, parameters, registers_, stop, self.judge_gear_flip,
                              notes={"figure": "relock_gear%d_ns" % gear, "upset": upset, "gear": gear,
                                     "edge": edge}))
        return cases

    def judge_gear_flip(self, case, run, check):
        edge = case.notes["edge"]
        check("in_gear", run.gear(edge) == case.notes["gear"], "gear %d at the flip" % run.gear(edge))
        check("before_lock", not run.edges_of("lock", before=edge + 1), "lock at edges %s" % run.edges_of("lock"))
        return {case.notes["figure"]: self.judge_relock(run, check, edge, case.notes["upset"])}

    # a start that never locks

    def watchdog(self):
        word = word_of(self.fit.frequency(self.band, 255) * (1 + WATCHDOG_SHORT))
        return Case("watchdog", self.parameters(word), self.preset(word, 255), edge_time(WATCHDOG_STOP_EDGE),
                    self.judge_watchdog, word, {"figure": "watchdog_edge"})

    def judge_watchdog(self, case, run, check):
        timeouts = run.edges_of("timeout")
        first = timeouts[0] if timeouts else None
        check("timeout", first is not None and first <= WATCHDOG_CYCLES + PRESET_CYCLES + 2,
              "start watchdog at edges %s (the limit is %d cycles from the start)" % (timeouts, WATCHDOG_CYCLES))
        check("never_locked", not run.edges_of("lock"), "lock at edges %s" % run.edges_of("lock"))
        check("no_loss", not run.edges_of("loss"), "losses at edges %s" % run.edges_of("loss"))
        if first is None:
            return {case.notes["figure"]: None}
        band = run.codes("band", 6, first + SEARCH_DELAY)
        check("search", band == SEARCH_BAND, "band %d %d edges after the time-out" % (band, SEARCH_DELAY))
        fields = registers.status(registers.last(run.reads, registers.STATUS, after=first))
        check("status", fields["cause"] == 4 and fields["timeouts"] == 1 and fields["locked"] == 0,
              "STATUS after the time-out: cause %s, %d time-outs, locked %d"
              % (registers.CAUSES[fields["cause"]], fields["timeouts"], fields["locked"]))
        return {case.notes["figure"]: first}

    # drift to the top rail, and a write of N.f

    def rail(self):
        word = word_of(self.fit.frequency(self.band, RAIL_CODE))
        parameters = self.parameters(word, drift=RAIL_DRIFT, drift_start=edge_time(RAIL_FROM), drift_span=RAIL_SPAN)
        stop = edge_time(RAIL_LOSS_BY) + COLD_LIMIT + (RECOVERY_WINDOW + RECOVERY_CONFIRM) * REFERENCE_PERIOD
        return Case("rail", parameters, self.preset(word, self.lock_code(word)), stop, self.judge_rail, word,
                    {"figure": "rail_restart_ns"})

    def judge_rail(self, case, run, check):
        check("declared", bool(run.edges_of("lock", before=RAIL_FROM)),
              "lock at edges %s" % run.edges_of("lock", before=RAIL_FROM))
        losses = run.edges_of("loss")
        check("one_loss", len(losses) == 1 and losses[0] <= RAIL_LOSS_BY,
              "losses at edges %s (one expected by edge %d)" % (losses, RAIL_LOSS_BY))
        if not losses:
            return {case.notes["figure"]: None}
        loss = losses[0]
        fine = run.fine(loss - 1)
        fields = registers.status(registers.last(run.reads, registers.STATUS, after=loss))
        check("rail", fine == 255 and fields["cause"] == 2,
              "fine %d before the loss, STATUS cause %s" % (fine, registers.CAUSES[fields["cause"]]))
        band = run.codes("band", 6, loss + SEARCH_DELAY)
        found = registers.last(run.reads, registers.FOUND, after=loss)
        check("search", band == SEARCH_BAND and found < self.band, "band %d %d edges after the loss, band %d found "
              "against %d before" % (band, SEARCH_DELAY, found, self.band))
        back = settle(run, edge_time(loss))
        check("relock", back is not None and back <= COLD_LIMIT,
              "20-compare mean within 5 ps %s after the loss (at most %.0f ns)" % (ns(back), COLD_LIMIT * 1e9))
        return {case.notes["figure"]: back}

    def write(self):
        registers_ = self.preset(WORD, self.lock_code(WORD), write_at=WRITE_EDGE, write_int=int(WRITTEN_WORD),
                                 write_frac=0)
        stop = edge_time(WRITE_EDGE) + COLD_LIMIT + (RECOVERY_WINDOW + RECOVERY_CONFIRM) * REFERENCE_PERIOD
        return Case("write", self.parameters(WORD), registers_, stop, self.judge_write,
                    notes={"figure": "write_restart_ns"})

    def judge_write(self, case, run, check):
        check("declared", bool(run.edges_of("lock", before=WRITE_EDGE)),
              "lock at edges %s" % run.edges_of("lock", before=WRITE_EDGE))
        check("no_loss", not run.edges_of("loss"), "losses at edges %s" % run.edges_of("loss"))
        fields = registers.status(registers.last(run.reads, registers.STATUS, after=WRITE_EDGE))
        band = run.codes("band", 6, WRITE_EDGE + 2 + SEARCH_DELAY)
        found = registers.last(run.reads, registers.FOUND, after=WRITE_EDGE)
        check("restart", fields["cause"] == 3 and band == SEARCH_BAND and found > self.band,
              "STATUS cause %s, band %d %d edges after the write, band %d found against %d before"
              % (registers.CAUSES[fields["cause"]], band, 2 + SEARCH_DELAY, found, self.band))
        back = settle(run, edge_time(WRITE_EDGE), scale=WORD / WRITTEN_WORD)
        check("relock", back is not None and back <= COLD_LIMIT and bool(run.edges_of("lock", after=WRITE_EDGE)),
              "20-compare mean within 5 ps %s after the write (at most %.0f ns), lock at edges %s"
              % (ns(back), COLD_LIMIT * 1e9, run.edges_of("lock", after=WRITE_EDGE)))
        return {case.notes["figure"]: back}

    # DTC gain calibration

    def calibrations(self):
        cases = []
        for word, error, tag in CALIBRATION_WORDS:
            lsb = self.lsb * (1 + error)
            parameters = self.parameters(word, dtc_lsb=lsb)
            registers_ = self.preset(word, self.lock_code(word), lms=1)
            cases.append(Case("calibration_%s" % tag, parameters, registers_, edge_time(CALIBRATION_STOP_EDGE),
                              self.judge_calibration, word,
                              {"figure": "calibration_%s_gain_error_pct" % tag, "gain": 1 / (word / REFERENCE_PERIOD * lsb)}))
        return cases

    def judge_calibration(self, case, run, check):
        locks = run.edges_of("lock")
        check("lock", bool(locks) and locks[0] <= CALIBRATION_CYCLES and not run.edges_of("unlock", after=locks[0]),
              "lock reported at edges %s, dropped at %s (within %d cycles expected)"
              % (locks, run.edges_of("unlock"), CALIBRATION_CYCLES))
        fields = registers.calibration(registers.last(run.reads, registers.CALIBRATION))
        gain = registers.last(run.reads, registers.DTC_GAIN) / 256
        error = gain / case.notes["gain"] - 1
        check("settled", fields["settled"] == 1 and fields["cal_fail"] == 0 and fields["saturated"] == 0,
              "CALIBRATION settled %(settled)d, cal_fail %(cal_fail)d, saturated %(saturated)d" % fields)
        check("gain", abs(error) <= GAIN_LIMIT, "G %.3f against the DTC's %.3f, %+.2f%% (within %.1f%%)"
              % (gain, case.notes["gain"], error * 100, GAIN_LIMIT * 100))
        check("no_restart", not run.edges_of("loss") and not run.edges_of("timeout"),
              "losses at %s, time-outs at %s" % (run.edges_of("loss"), run.edges_of("timeout")))
        return {case.notes["figure"]: error * 100}

    def short_dtc(self):
        registers_ = self.preset(WORD, self.lock_code(WORD), lms=1, gain=SHORT_GAIN)
        return Case("calibration_short", self.parameters(WORD, dtc_lsb=SHORT_LSB), registers_,
                    edge_time(SHORT_STOP_EDGE), self.judge_short, notes={"figure": "calibration_short_cal_fail"})

    def judge_short(self, case, run, check):
        fields = registers.calibration(registers.last(run.reads, registers.CALIBRATION))
        gain = registers.last(run.reads, registers.DTC_GAIN) / 256
        check("flagged", fields["cal_fail"] == 1 and fields["saturated"] == 1 and fields["settled"] == 0,
              "CALIBRATION cal_fail %(cal_fail)d, saturated %(saturated)d, settled %(settled)d" % fields
              + ", G %.2f" % gain)
        locked = [edge for edge, value in registers.history(run.reads, registers.STATUS) if registers.status(value)["locked"]]
        check("never_locked", not run.edges_of("lock") and not locked,
              "lock reported at edges %s, STATUS locked at reads %s" % (run.edges_of("lock"), locked))
        check("no_restart", not run.edges_of("loss") and not run.edges_of("timeout"),
              "losses at %s, time-outs at %s" % (run.edges_of("loss"), run.edges_of("timeout")))
        return {case.notes["figure"]: fields["cal_fail"]}
