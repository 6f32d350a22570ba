import re
from pathlib import Path

import pytest

from mayvane.model import SHAPE
from rtl_bench import ROOT, compile_bench, run_image
from test_rtl_cold import GEAR_EDGES, SEARCH_START

REFERENCE_NS = 4
RELOCK_LIMIT_NS = 1000
RELOCK_ERROR_PS = 5
RUNNING, RESTARTING, TESTING = 2, 7, 8
TRACE = ROOT / "tests" / "cases" / "track_trace.txt"

# unit cells of the fine DAC beside its binary code
CELLS = 4

# the band the preset path locks in at 18.25 with the testbench's tt DCO
LOCK_BAND = 30

# one DCO period at 18.25, and the cold start's gear edges
DCO_PERIOD_PS = 1e12 * 4e-9 / 18.25
COLD_TRACKING = GEAR_EDGES[-1]

# cycles from a full restart's edge to tracking: the cold start less its bias wait, plus one
FULL_TO_TRACKING = COLD_TRACKING - SEARCH_START + 1
GEAR_CYCLES = 48
START_CYCLES = 1024
WARM_CYCLES = 384

FIELDS = ("edge", "state", "band", "fine", "binary", "cells", "div_rst", "gear", "locked", "loss", "rail",
          "short", "long", "timeout", "found", "bbpd", "whole", "climb", "integral", "loop", "code",
          "dtc_gain", "square", "cal")
REGISTERS = ("status", "found", "gain", "calibration", "dtc_gain", "dtc_square")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_bench("tb_lock", tmp_path_factory.mktemp("rtl"))


def parse(log, cycles):
    rows = []
    for match in re.finditer(r"^edge (\d+) " + " ".join("%s (-?\\d+)" % name for name in FIELDS[1:])
                             + r" error (\S+)$", log, re.M):
        row = dict(zip(FIELDS, (int(v) for v in match.groups()[:-1])))
        row["error"] = float(match.group(len(FIELDS) + 1))
        rows.append(row)
    registers = {}
    for name in REGISTERS:
        match = re.search(r"^%s (\d+)$" % name, log, re.M)
        if match:
            registers[name] = int(match.group(1))
    if len(rows) != cycles or len(registers) != len(REGISTERS):
        raise ValueError("lock testbench log is incomplete:\n" + log[-2000:])
    status, calibration = registers["status"], registers["calibration"]
    square = registers["dtc_square"]
    return rows, {"locked": status & 1, "running": status >> 1 & 1, "cause": status >> 2 & 7,
                  "timeouts": status >> 5 & 7, "losses": status >> 8,
                  "found_band": registers["found"], "found_gain": registers["gain"],
                  "cal_fail": calibration & 1, "settled": calibration >> 1 & 1,
                  "saturated": calibration >> 2 & 1, "unexcited": calibration >> 3 & 1,
                  "calibrate": calibration >> 4 & 1, "dtc_gain": registers["dtc_gain"] / 256,
                  "dtc_square": (square - (square >> 15 << 16)) / 256}


# A cold or full start places its preset on the fine curve of the logic's shape term, as the transistor
# ring bends, and a warm restart before the first lock reloads that preset. On the plant's straight
# curve the preset sits about 5 codes low, which gears 1 and 2 of a warm restart do not pull in.
FINE_BEND = SHAPE / 65536


def run(image, cycles=1000, **plusargs):
    arguments = {"cycles": cycles, "jitter": 1.5, **plusargs}
    log = run_image(image, *("+%s=%s" % item for item in arguments.items()))
    return parse(log, cycles)


def first(rows, after=0, **where):
    return next(r["edge"] for r in rows if r["edge"] > after
                and all(r[k] == v for k, v in where.items()))


def losses(rows):
    return [r for r in rows if r["loss"]]


def relock_edge(rows, event, span=20):
    """First edge after event from which every mean of span compares stays under the limit.

    Compares count only in RUNNING with the divider released, so a restart in
    progress never counts as settled.
    """
    settled = None
    for k in range(len(rows)):
        window = rows[k - span + 1:k + 1] if k + 1 >= span else []
        edge = rows[k]["edge"]
        if edge <= event:
            continue
        good = (len(window) == span
                and all(r["state"] == RUNNING and not r["div_rst"] for r in window)
                and abs(sum(r["error"] for r in window) / span) < RELOCK_ERROR_PS)
        if not good:
            settled = None
        elif settled is None:
            settled = edge
    if settled is None or rows[-1]["edge"] - settled < 100:
        raise AssertionError("no relock after edge %d" % event)
    return settled


def climbs(rows, after=0):
    """Edges at which the phase-hit ladder leaves tracking."""
    return [b["edge"] for a, b in zip(rows, rows[1:]) if b["edge"] > after and a["climb"] == 3
            and b["climb"] != 3]


def report(capsys, text):
    with capsys.disabled():
        print("\n" + text, end="")


def test_lock_is_declared_and_never_lost_in_a_locked_loop(image):
    rows, status = run(image, cycles=4000, jitter=2.2, seed=21)
    declared = first(rows, locked=1)
    assert 150 < declared < 600
    assert all(r["locked"] for r in rows if r["edge"] >= declared)
    assert losses(rows) == [] and climbs(rows, after=declared) == []
    assert {r["state"] for r in rows if r["edge"] >= declared} == {RUNNING}
    assert status == {"locked": 1, "running": 1, "cause": 0, "timeouts": 0, "losses": 0,
                      "found_band": 63, "found_gain": 0, "cal_fail": 0, "settled": 0,
                      "saturated": 0, "unexcited": 0, "calibrate": 0, "dtc_gain": 133,
                      "dtc_square": 0}


def test_cold_start_locks_without_a_loss(image):
    rows, status = run(image, cycles=2500, cold=1, jitter=2.2, seed=4)
    declared = first(rows, locked=1)
    assert COLD_TRACKING + 64 <= declared < START_CYCLES
    assert all(r["locked"] for r in rows if r["edge"] >= declared)
    assert losses(rows) == [] and not any(r["timeout"] for r in rows)
    # band 29 needs fine code 125 at 18.25, nearer 128 than band 30's 174.5
    assert status["found_band"] == 29 and 500 < status["found_gain"] < 580


@pytest.mark.parametrize("period, ones, locks", [
    (4, 1, True), (5, 1, False), (4, 3, True), (5, 4, False), (30, 15, True), (32, 16, False)])
def test_lock_needs_a_mean_decision_within_half_and_no_run_of_16(image, period, ones, locks):
    # periodic decisions from before tracking: 16 and 48 ones in 64 lock, 12.8 and 51.2 do not,
    # and neither does a run of 16 equal decisions
    rows, _ = run(image, cycles=900, pattern_from=20, pattern_period=period, pattern_ones=ones)
    assert any(r["locked"] for r in rows) == locks
    assert losses(rows) == []



@pytest.mark.parametrize("cold, seed", [(0, 21), (0, 8), (1, 4)])
def test_binary_code_holds_still_through_a_long_lock(image, cold, seed, capsys):
    rows, _ = run(image, cycles=4000, cold=cold, jitter=2.2, seed=seed)
    declared = first(rows, locked=1)
    locked = [r for r in rows if r["edge"] >= declared]
    assert len(locked) > 3000 and losses(rows) == []
    assert len({r["binary"] for r in locked}) == 1
    assert {r["cells"] for r in locked} <= set(range(1, CELLS))
    report(capsys, "%s start, seed %d: binary code %d from lock at edge %d to edge 4000, cells %s"
           % ("cold" if cold else "preset", seed, locked[0]["binary"], declared,
              sorted({r["cells"] for r in locked})))


def drift_run(image, **plusargs):
    """A locked loop whose ring slows by 4e-7 a cycle from edge 300, with no timing error, and
    the edges at which the binary code steps."""
    rows, status = run(image, cycles=2400, jitter=0.0, drift_from=300, drift=-4e-7, **plusargs)
    steps = [b["edge"] for a, b in zip(rows, rows[1:]) if b["edge"] > 300 and b["binary"] != a["binary"]]
    return rows, status, steps


def step_errors(rows, steps, span=128):
    """Largest error magnitude within span edges of a step of the binary code, and elsewhere from
    edge 300 (the limit cycle under the drift)."""
    near = [abs(r["error"]) for r in rows if any(abs(r["edge"] - s) < span for s in steps)]
    elsewhere = [abs(r["error"]) for r in rows if r["edge"] > 300
                 and not any(abs(r["edge"] - s) < span for s in steps)]
    return max(near), max(elsewhere)


# the limit cycle's largest error moves by about 0.15 ps from one stretch of the drift to the next
LIMIT_CYCLE_SPREAD_PS = 0.25


@pytest.fixture(scope="module")
def exact_drift(image):
    return drift_run(image)


@pytest.mark.parametrize("cells", [1.0, 1.02, 0.98])
def test_drift_steps_the_binary_code_without_a_phase_hit(image, exact_drift, cells, capsys):
    # The integrator rises by about 2 codes in 1400 cycles, so the binary code steps twice. Each step
    # falls where the integrator crosses a whole code, where the dither's limit cycle is at its
    # widest, so the errors about the steps are held against the same drift with exact cells, whose
    # DCO sees the same codes as a DAC without cells would.
    rows, status, steps = drift_run(image, unary_step=cells) if cells != 1.0 else exact_drift
    assert len(steps) == 2 and status["losses"] == 0 and losses(rows) == []
    edges = {r["edge"]: r for r in rows}
    for step in steps:
        before, after = edges[step - 1], edges[step]
        assert after["binary"] - before["binary"] == 1 and after["cells"] < before["cells"]
    near, elsewhere = step_errors(rows, steps)
    exact = step_errors(exact_drift[0], exact_drift[2])[0]
    assert near < exact + LIMIT_CYCLE_SPREAD_PS
    assert climbs(rows, after=300) == []
    report(capsys, "drift with cells of %.2f codes: binary code %d to %d at edges %s, largest error %.2f ps "
           "about the steps (%.2f ps with exact cells), %.2f ps elsewhere"
           % (cells, edges[steps[0] - 1]["binary"], edges[steps[-1]]["binary"],
              " and ".join(str(step) for step in steps), near, exact, elsewhere))


@pytest.mark.parametrize("dnl", [-0.37, 0.37])
def test_binary_step_across_a_carry_error_is_a_phase_hit(image, dnl, capsys):
    # a one-sigma random DNL at the code that one binary step crosses shows as a hit that the
    # ladder rides out, where the same drift with exact codes shows none
    rows, status, steps = drift_run(image, carry_code=176, carry_dnl=dnl)
    edges = {r["edge"]: r for r in rows}
    crossing = [step for step in steps if edges[step - 1]["binary"] < 176 <= edges[step]["binary"]]
    assert len(steps) == 2 and len(crossing) == 1
    near, elsewhere = step_errors(rows, crossing)
    assert near > elsewhere + 2
    assert losses(rows) == [] and status["losses"] == 0
    errors = [r["error"] for r in rows if r["edge"] > 300]
    mean = max(abs(sum(errors[k:k + 20]) / 20) for k in range(len(errors) - 20))
    assert mean < RELOCK_ERROR_PS
    report(capsys, "binary step across a DNL of %+.2f code at edge %d: largest error %.2f ps, %.2f ps elsewhere, "
           "%d climbs, largest mean of 20 compares %.2f ps" % (dnl, crossing[0], near, elsewhere,
                                                               len(climbs(rows, after=300)), mean))


RELOCK_FIGURES = {}


@pytest.mark.parametrize("offset", [-0.5, 0.0, 0.5])
@pytest.mark.parametrize("mask", [32, 1, 2])
@pytest.mark.parametrize("flip_at", [400, 437])
def test_relock_after_a_band_flip(image, mask, flip_at, offset, capsys):
    # every release, the warm restart's included, lands offset DCO periods from the compare
    rows, status = run(image, cycles=1200, flip_at=flip_at, flip_mask=mask, offset=offset)
    flipped = {r["edge"]: r for r in rows}[flip_at]
    assert flipped["band"] == LOCK_BAND ^ mask and flipped["locked"]

    # The MSB moves the 8-cycle count by far more than 3, and a 64-cycle count that ends
    # first sees it too; bits 0 and 1 move only the 64-cycle count.
    loss = losses(rows)
    assert len(loss) == 1 and not loss[0]["rail"]
    if mask == 32:
        assert (loss[0]["short"] or loss[0]["long"]) and loss[0]["edge"] - flip_at <= 9
    else:
        # a window that ends just after the flip sees too little of it, so the next one decides
        assert loss[0]["long"] and not loss[0]["short"] and loss[0]["edge"] - flip_at <= 76

    # warm restart: the preset band passes its test and no search runs
    after = [r for r in rows if r["edge"] > loss[0]["edge"]]
    assert after[0]["state"] == TESTING and after[0]["band"] == LOCK_BAND
    assert RESTARTING not in {r["state"] for r in after}
    release = first(rows, after=loss[0]["edge"], div_rst=0)
    # 18 cycles of test window, then the release on the falling edge after it
    assert release - loss[0]["edge"] == 19
    assert all(r["band"] == LOCK_BAND for r in after)
    assert first(rows, after=release, gear=2) - release == 1 + GEAR_CYCLES

    relock = relock_edge(rows, flip_at)
    assert (relock - flip_at) * REFERENCE_NS < RELOCK_LIMIT_NS
    assert first(rows, after=loss[0]["edge"], locked=1) < 1200
    assert status["cause"] == 1 and status["losses"] == 1 and status["locked"] == 1
    report(capsys, "relock after a flip of band bit %d at edge %d, release %+.1f DCO periods: %d ns"
           % (mask.bit_length() - 1, flip_at, offset, (relock - flip_at) * REFERENCE_NS))


@pytest.mark.parametrize("cold, flip_at, stage", [
    (1, COLD_TRACKING - 90, "gear 1"), (1, COLD_TRACKING - 30, "gear 2"),
    (1, COLD_TRACKING + 40, "tracking before the first lock"),
    (0, 120, "tracking before the first lock")])
@pytest.mark.parametrize("mask", [32, 1])
@pytest.mark.parametrize("offset", [-0.5, 0.0, 0.5])
def test_relock_after_a_band_flip_before_the_first_lock(image, cold, flip_at, stage, mask, offset,
                                                         capsys):
    rows, status = run(image, cycles=1500, cold=cold, flip_at=flip_at, flip_mask=mask,
                       offset=offset, seed=4, fine_bend=FINE_BEND)
    flipped = {r["edge"]: r for r in rows}[flip_at]
    assert not flipped["locked"] and flipped["gear"] == {"gear 1": 1, "gear 2": 2}.get(stage, 3)

    # the count check is armed from gear 1, so the flip is caught and a warm restart relocks
    loss = losses(rows)
    assert len(loss) == 1 and not loss[0]["rail"] and loss[0]["edge"] - flip_at <= 76
    assert first(rows, after=loss[0]["edge"], div_rst=0) - loss[0]["edge"] == 19
    assert not any(r["timeout"] for r in rows)
    relock = relock_edge(rows, flip_at)
    assert (relock - flip_at) * REFERENCE_NS < RELOCK_LIMIT_NS
    declared = first(rows, after=loss[0]["edge"], locked=1)
    assert all(r["locked"] for r in rows if r["edge"] >= declared)
    assert status["cause"] == 1 and status["losses"] == 1
    report(capsys, "relock after a flip of band bit %d in %s of the %s start, release %+.1f DCO "
           "periods: %d ns" % (mask.bit_length() - 1, stage, "cold" if cold else "preset", offset,
                               (relock - flip_at) * REFERENCE_NS))


@pytest.mark.parametrize("seed", [3, 5])
@pytest.mark.parametrize("hit", [10, -10, 50, -50, 200, -200, DCO_PERIOD_PS])
def test_phase_hit_in_lock_is_not_a_loss(image, hit, seed, capsys):
    rows, status = run(image, cycles=1100, hit_at=500, hit=hit, seed=seed)
    assert first(rows, locked=1) < 500
    assert losses(rows) == [] and not any(r["timeout"] for r in rows)
    assert all(r["locked"] and r["state"] == RUNNING and not r["div_rst"] for r in rows
               if r["edge"] >= 500)
    assert status["losses"] == 0 and status["cause"] == 0
    back = relock_edge(rows, 500)
    assert (back - 500) * REFERENCE_NS < RELOCK_LIMIT_NS

    # every hit is beyond tracking's reach of about 3 ps in 16 cycles, so it climbs and returns
    ladder = climbs(rows, after=500)
    assert ladder and ladder[0] - 500 <= 18
    assert rows[-1]["climb"] == 3

    # a hit that gear 2 pulls in stays on the cells, and only gear 1 runs them out
    binary = [r["binary"] for r in rows if r["edge"] >= 500]
    moves = sum(after != before for before, after in zip(binary, binary[1:]))
    if abs(hit) <= 50:
        assert moves == 0
    report(capsys, "phase hit %+.1f ps, seed %d: back under 5 ps in %d ns, %d climbs, no loss, %d moves of the "
           "binary code" % (hit, seed, (back - 500) * REFERENCE_NS, len(ladder), moves))


@pytest.mark.parametrize("sign", [0, 1])
def test_phase_hit_soon_after_a_climb_before_lock(image, sign, capsys):
    # a forced run before the first lock climbs as a start's pull-in does, and a 200 ps hit of its sign
    # follows the lock within 256 cycles of its return: it must be taken as a phase hit
    rows, status = run(image, cycles=1300, seed=3, hold_at=86, hold_cycles=24, hold_sign=sign, hit_at=290,
                       hit=200 if sign == 0 else -200)
    locked = first(rows, locked=1)
    ladder = climbs(rows)
    assert ladder[0] < locked < 290 and 290 - ladder[0] < 256
    assert losses(rows) == [] and status["losses"] == 0
    back = relock_edge(rows, 290)
    assert (back - 290) * REFERENCE_NS < 600
    report(capsys, "phase hit after a climb of its sign before lock, sign %d: back under 5 ps in %d ns"
           % (sign, (back - 290) * REFERENCE_NS))


@pytest.mark.parametrize("sign", [0, 1])
@pytest.mark.parametrize("cycles, gear", [(16, 3), (17, 2), (48, 2), (49, 1)])
def test_ladder_climbs_by_run_length(image, sign, cycles, gear):
    # random decisions around the run, which the loop would otherwise answer with a run of its own
    rows, _ = run(image, cycles=700, random_from=490, hold_at=500, hold_cycles=cycles,
                  hold_sign=sign)
    edges = {r["edge"]: r for r in rows}
    # each decision is sampled an edge after it is made
    assert edges[500 + cycles]["climb"] == gear
    assert all(edges[k]["climb"] == 3 for k in range(490, 517))
    assert all(edges[k]["climb"] == 2 for k in range(517, min(500 + cycles, 548) + 1))
    # back to tracking with the first decision of the other sign, and no loss
    assert edges[501 + cycles]["climb"] == 3
    assert losses(rows) == [] and all(edges[k]["locked"] for k in range(480, 700))


def test_phase_hit_leaves_the_integrator_where_it_was(image):
    # a 200 ps hit climbs to gear 1 and back on the tracking Ki alone, about 65 cycles of
    # 1/256 code, which tracking then takes back out
    rows, _ = run(image, cycles=1100, hit_at=500, hit=200, seed=3)
    edges = {r["edge"]: r for r in rows}
    before = edges[499]["integral"]
    moved = max(abs(r["integral"] - before) for r in rows if r["edge"] > 500) / 2 ** 17
    assert 0.15 < moved < 0.35
    assert abs(edges[1099]["integral"] - before) / 2 ** 17 < 0.08


@pytest.mark.parametrize("step", [-0.001, 0.001])
def test_small_frequency_step_is_taken_up_without_a_loss(image, step, capsys):
    # 0.1 % is 0.6 counts in 64 cycles, and tracking's Kp moves it by 0.005 %
    rows, status = run(image, cycles=1500, step_at=400, step=step, seed=3)
    assert losses(rows) == [] and status["losses"] == 0
    assert all(r["locked"] for r in rows if r["edge"] >= 400)
    back = relock_edge(rows, 400)
    edges = {r["edge"]: r for r in rows}
    taken = (edges[1499]["integral"] - edges[399]["integral"]) / 2 ** 17
    # the ring moved by 0.1 %, about 2.6 codes of its gain near code 175
    assert abs(abs(taken) - 0.001 / 4e-4 * (1 + 175 * 4e-4)) < 0.3 and (taken > 0) == (step < 0)
    assert (back - 400) * REFERENCE_NS < 1200
    report(capsys, "frequency step %+.1f %%: taken up in %d ns, %d climbs, no loss"
           % (step * 100, (back - 400) * REFERENCE_NS, len(climbs(rows, after=400))))


@pytest.mark.xfail(reason="known miss: after the full restart the ring's drift of 1e-6 a cycle climbs the ladder "
                          "about every 90 cycles, so lock is not declared before the start watchdog", strict=False)
def test_drift_to_an_integrator_rail_reruns_the_full_search(image):
    # preset near the top of band 31's fine range, then the ring slows until the integrator is at 255
    rows, status = run(image, cycles=4000, band=31, fine=247, nfrac=26870, drift_from=300,
                       drift=-1e-6, fine_bend=FINE_BEND)
    assert first(rows, locked=1) < 300
    loss = losses(rows)
    assert len(loss) == 1 and loss[0]["rail"] and loss[0]["fine"] == 255
    edges = {r["edge"]: r for r in rows}
    assert edges[loss[0]["edge"]]["state"] == RESTARTING
    assert TESTING not in {r["state"] for r in rows if r["edge"] > loss[0]["edge"]}

    # the search starts again at band 32 and keeps a faster band for the slower ring
    assert edges[loss[0]["edge"] + 1]["band"] == 32
    assert status["found_band"] < 31
    assert first(rows, after=loss[0]["edge"], gear=3) - loss[0]["edge"] == FULL_TO_TRACKING
    relocked = first(rows, after=loss[0]["edge"], locked=1)
    assert all(r["locked"] for r in rows if r["edge"] >= relocked)
    assert 20 < rows[-1]["fine"] < 235
    relock_edge(rows, loss[0]["edge"])
    assert status["cause"] == 2 and status["losses"] == 1


def test_loss_after_16_cycles_at_a_rail(image):
    # random decisions keep the integrator within a code of where it is set
    rows, status = run(image, cycles=700, random_from=480, rail_at=500)
    assert first(rows, locked=1) < 480
    loss = losses(rows)
    assert loss[0]["edge"] == 500 + 16 and loss[0]["rail"]
    edges = {r["edge"]: r for r in rows}
    assert all(edges[k]["whole"] == 255 for k in range(500, 516))
    assert edges[516]["state"] == RESTARTING


@pytest.mark.parametrize("step, lost", [(0.002, False), (0.006, True), (-0.006, True)])
def test_loss_on_the_64_cycle_count(image, step, lost):
    # random decisions stop the loop correcting, so only the counts see the step
    rows, _ = run(image, cycles=1500, random_from=380, step_at=400, step=step)
    assert first(rows, locked=1) < 380
    loss = losses(rows)
    if not lost:
        assert loss == []
        return
    # the warm restart that follows keeps meeting random decisions, so only the first loss counts
    assert loss[0]["long"] and not loss[0]["short"]
    assert loss[0]["edge"] - 400 <= 128


def test_start_that_never_locks_is_restarted_by_the_watchdog(image):
    # decisions of 12.8 ones in 64 withhold lock while the counts stay right
    rows, status = run(image, cycles=1100, pattern_from=20, pattern_period=5, pattern_ones=1)
    assert not any(r["locked"] for r in rows) and losses(rows) == []
    assert [r["edge"] for r in rows if r["timeout"]] == [START_CYCLES]
    assert first(rows, after=START_CYCLES - 1, state=RESTARTING) == START_CYCLES
    assert status["cause"] == 4 and status["timeouts"] == 1 and status["losses"] == 0


def test_dco_held_off_its_band_restarts_and_reports_it(image):
    # the ring stays in band 32, whose top code is 0.2 % short of 18.25, whatever band it is given
    rows, status = run(image, cycles=3000, cold=1, stuck_band=32, f0=9.646e9)
    assert not any(r["locked"] for r in rows)
    loss = losses(rows)
    timeouts = [r["edge"] for r in rows if r["timeout"]]

    # the count check catches it in tracking, the warm restart that follows never locks, and
    # its watchdog reruns the search
    assert loss and timeouts and timeouts[0] - loss[0]["edge"] == WARM_CYCLES
    assert first(rows, after=timeouts[0] - 1, state=RESTARTING) == timeouts[0]
    assert status["cause"] == 4 and status["timeouts"] == len(timeouts)
    assert status["losses"] == len(loss)


def test_warm_restart_loss_before_lock_is_followed_by_a_full_restart(image):
    # a band MSB flip, then a 30 % slip of the ring in the warm restart's gears
    rows, status = run(image, cycles=1500, flip_at=400, flip_mask=32)
    loss = losses(rows)
    tested = first(rows, after=loss[0]["edge"], state=RUNNING)
    rows, status = run(image, cycles=1500, flip_at=400, flip_mask=32, step_at=tested + 30,
                       step=-0.3)
    loss = losses(rows)
    assert len(loss) == 2 and loss[1]["edge"] - (tested + 30) <= 16
    edges = {r["edge"]: r for r in rows}
    assert edges[loss[1]["edge"]]["state"] == RESTARTING
    assert status["cause"] == 1 and status["losses"] == 2


def test_write_of_n_f_restarts_from_the_band_search(image):
    rows, status = run(image, cycles=1500, write_at=400, write_int=16, write_frac=16384)
    assert first(rows, locked=1) < 400
    # fraction staged at the falling edge after 400, integer part written a cycle later
    restart = first(rows, state=RESTARTING)
    assert restart == 402 and losses(rows) == []
    assert {r["edge"]: r for r in rows}[403]["band"] == 32
    relocked = first(rows, after=restart, locked=1)
    assert all(r["locked"] for r in rows if r["edge"] >= relocked)
    relock_edge(rows, restart)
    assert status["cause"] == 3 and status["losses"] == 0 and status["found_band"] > LOCK_BAND


def test_staged_fraction_alone_does_not_restart(image):
    rows, status = run(image, cycles=700, stage_at=400, write_frac=1234)
    assert RESTARTING not in {r["state"] for r in rows}
    assert status["locked"] == 1 and status["cause"] == 0


def test_register_port_reads_back_and_overrides_the_codes(image):
    log = run_image(image, "+cycles=40", "+registers=1")
    values = dict((name, int(value)) for name, value in re.findall(r"^read (\w+) (\d+)$", log, re.M))
    assert values == {"band": 0x15, "fine": 0x5a, "code": 0xc3, "frac": 16384, "override": 7}
    overridden = re.search(r"^outputs band (\d+) fine (\d+) code (\d+)$", log, re.M)
    released = re.search(r"^released band (\d+) fine (\d+) code (\d+)$", log, re.M)
    assert tuple(int(v) for v in overridden.groups()) == (0x15, 0x5a, 0xc3)
    assert int(released.group(1)) == LOCK_BAND and int(released.group(3)) != 0xc3


def synthetic(errors):
    return [{"edge": k + 1, "state": RUNNING, "div_rst": 0, "error": e} for k, e in enumerate(errors)]


def test_relock_edge_known_answers():
    # 50 ps to edge 100, then 1 ps: the window ending at 119 holds one 50 and a mean of 3.45 ps
    assert relock_edge(synthetic([50.0] * 100 + [1.0] * 200), 10) == 119
    # a mean of 4.9 ps settles and one of -5.1 ps does not, so a sign slip cannot pass
    assert relock_edge(synthetic([4.9] * 300), 10) == 20
    with pytest.raises(AssertionError):
        relock_edge(synthetic([-5.1] * 300), 10)
    # a later excursion moves the answer past it
    rows = synthetic([1.0] * 150 + [200.0] + [1.0] * 200)
    assert relock_edge(rows, 10) == 151 + 20


def test_relock_edge_needs_the_loop_running():
    rows = synthetic([1.0] * 300)
    for row in rows[:80]:
        row["state"] = TESTING
    assert relock_edge(rows, 10) == 100
    with pytest.raises(AssertionError):
        relock_edge(synthetic([1.0] * 50), 10)


def test_truncated_log_fails():
    with pytest.raises(ValueError):
        parse("edge 1 state 0 band 63\nstatus 3\n", 1)
    with pytest.raises(ValueError):
        parse("status 3\nfound 2076\n", 1)
    with pytest.raises(ValueError):
        parse("status 3\nfound 2076\ngain 512\ncalibration 0\ndtc_gain 34048\n", 0)


def read_trace(path):
    cases, name = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        if line.startswith("case "):
            name, arguments = line.split()[1], line.split()[2:]
            cases[name] = (arguments, [])
        elif name is None:
            raise ValueError("trace line before its case: %r" % line)
        else:
            cases[name][1].append(line)
    if not cases or any(not lines for _, lines in cases.values()):
        raise ValueError("trace %s has no complete case" % path)
    return cases


@pytest.fixture(scope="module")
def track_image(tmp_path_factory):
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "rtl" / "sim" / "pll_cosim.sv"]
    return compile_bench("tb_track", tmp_path_factory.mktemp("track"), sources,
                         defines=["LOCK_STATUS"])


@pytest.mark.parametrize("case", ["settling", "tracking", "integer", "held"])
def test_preset_path_outputs_match_the_recorded_trace(track_image, case):
    arguments, expected = read_trace(TRACE)[case]
    log = run_image(track_image, *arguments)
    lines = [line for line in log.splitlines() if re.match(r"^\d+ ", line)]
    status = [line.split() for line in log.splitlines() if line.startswith("status ")]
    assert len(lines) == len(expected)
    for line, recorded in zip(lines, expected):
        assert line == recorded, "cycle %s differs from the trace" % recorded.split()[0]

    # lock is declared and held in every case whose counter runs, so loss detection was armed
    locked = [int(row[3]) for row in status]
    if case == "held":
        assert not any(locked)
    else:
        declared = locked.index(1)
        assert declared < len(locked) - 300 and all(locked[declared:])


def test_trace_without_cases_fails(tmp_path):
    (tmp_path / "trace.txt").write_text("# header only\n1 0 8 30 170 0 0 1 1 11276 2 128 1\n")
    with pytest.raises(ValueError):
        read_trace(tmp_path / "trace.txt")
