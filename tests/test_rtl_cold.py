import math
import re

import pytest

from mayvane.model import CHORD_CODES
from mayvane.model import FINE_GAIN_WINDOW as WINDOW
from mayvane.model import bend_term
from mayvane.model import logic_gain as rtl_gain
from mayvane.model import shape_term as shape
from rtl_bench import compile_bench, run_image

REFERENCE = 4e-9
TARGET_GAIN = 5e-5

# f0, band_step and fine_step of model/dco.va, fitted to the dco bench's ranges
# (tt about 2.6 to 10.6 GHz, slow 1.3 to 6.4, fast 3.9 to 14.3)
CORNERS = {
    "tt": (9.6e9, 0.0417, 4.0e-4),
    "slow": (5.81e9, 0.0550, 4.0e-4),
    "fast": (12.98e9, 0.0369, 4.0e-4),
}

# edges from the release of reset: bias 64, search 7 x 18, counts 2 x 146, divisions 29,
# integrator load 1, divider release 2, then three gears of 48
SEARCH_START = 64
GEAR_CYCLES = 48
DIVISION_CYCLES = 29
RELEASE_EDGE = 64 + 126 + 2 * (WINDOW + 2) + DIVISION_CYCLES + 1 + 1
GEAR_EDGES = tuple(RELEASE_EDGE + 1 + GEAR_CYCLES * k for k in (1, 2, 3))


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_bench("tb_cold", tmp_path_factory.mktemp("rtl"))


def frequency(corner, band, fine):
    f0, band_step, fine_step = corner
    return f0 * (1 + fine_step * fine) / (1 + band_step * band)


def ratio_word(n_int, n_frac):
    return max(n_int, 16) * 65536 + n_frac


def parse(log):
    steps = [tuple(int(v) for v in row)
             for row in re.findall(r"^step (\d+) band (\d+) total (\d+)$", log, re.M)]
    edges = [dict(zip(("edge", "state", "band", "fine", "binary", "cells", "div_rst", "gear", "hold", "bbpd",
                       "loss"), (int(v) for v in row[:11])), integral=int(row[11]), error=float(row[12]))
             for row in re.findall(r"^edge (\d+) state (\d+) band (\d+) fine (\d+) binary (\d+) cells (\d) "
                                   r"div_rst (\d) gear (\d) hold (\d) bbpd (\d) loss (\d) integral (\d+) "
                                   r"error (\S+)$", log, re.M)]
    found = re.search(r"^found band (\d+) gain (\d+)$", log, re.M)
    if not edges or found is None or len(steps) not in (0, 7):
        raise ValueError("cold-start log is incomplete:\n" + log[-2000:])
    result = {"steps": steps, "edges": edges, "found": int(found.group(1)),
              "gain": int(found.group(2))}
    for name in ("low", "high"):
        match = re.search(r"^%s (\d+)$" % name, log, re.M)
        result[name] = int(match.group(1)) if match else None
    preset = re.search(r"^preset fine (\d+) fraction (\d+) gain (\d+)$", log, re.M)
    result["preset"] = int(preset.group(1)) * 64 + int(preset.group(2)) if preset else None
    return result


def run(image, corner="tt", n_int=18, n_frac=16384, cycles=900, **plusargs):
    f0, band_step, fine_step = CORNERS[corner] if isinstance(corner, str) else corner
    arguments = {"f0": f0, "band_step": band_step, "fine_step": fine_step, "nint": n_int,
                 "nfrac": n_frac, "cycles": cycles, **plusargs}
    options = ["+%s=%s" % (key, value) for key, value in arguments.items()]
    return parse(run_image(image, *options))


def search_from_totals(steps, word):
    """The band search as specified, from the window totals the RTL printed."""
    trial, kept = 32, None
    for step, (index, band, total) in enumerate(steps):
        assert (index, band) == (step, trial), "step %d measured band %d, expected %d" % (
            index, band, trial)
        error = abs(total * 8192 - word)
        fast = total * 8192 > word
        if step < 5:
            trial = (trial if fast else trial & ~(32 >> step)) | (16 >> step)
        elif step == 5:
            kept = (trial, error)
            trial = (62 if trial == 63 else trial + 1) if fast else trial - 1
        else:
            return trial if error < kept[1] else kept[0]


def check_search(result, corner, n_int, n_frac):
    """The search keeps the band whose count at fine code 128 is nearest the target.

    Every window total must be the model's 16-cycle count to within one count, the
    steps must follow the SAR and nearest pick from those totals, and the band kept
    must be the nearest of all 64 bands unless its error is within the two counts that
    two windows can differ by, in which case it is the neighbour of the nearest.
    """
    corner = CORNERS[corner] if isinstance(corner, str) else corner
    word = ratio_word(n_int, n_frac)
    target = word / 65536 / REFERENCE
    assert len(result["steps"]) == 7
    for _, band, total in result["steps"]:
        exact = 16 * frequency(corner, band, 128) * REFERENCE / 2
        assert abs(total - exact) < 1, "band %d: total %d against %.2f" % (band, total, exact)

    found = result["found"]
    assert found == search_from_totals(result["steps"], word)

    def miss(band):
        return abs(16 * (frequency(corner, band, 128) - target) * REFERENCE / 2)

    best = min(range(64), key=miss)
    if found != best:
        assert abs(found - best) == 1 and miss(found) - miss(best) < 2, (
            "found band %d misses by %.2f counts, band %d by %.2f" % (
                found, miss(found), best, miss(best)))
    assert frequency(corner, found, 0) < target < frequency(corner, found, 255)
    return found


def window_count(corner, band, fine):
    return WINDOW * frequency(corner, band, fine) * REFERENCE / 2


def count_bound(corner, band):
    """Worst relative error of the span between the two windows, each a count off."""
    return 2 / (window_count(corner, band, CHORD_CODES[1]) - window_count(corner, band, CHORD_CODES[0]))


def check_gain(result, corner, n_int, n_frac):
    """Preset and gain against the RTL's arithmetic and against the plant within the count bound.

    The plant's fine law is linear in frequency, so its local gain is the chord, the logic's preset
    is the chord's code moved by the bend, and its gain is the plant's exact one divided by the shape
    term at the preset.
    """
    corner = CORNERS[corner] if isinstance(corner, str) else corner
    f0, band_step, fine_step = corner
    band, low, high = result["found"], result["low"], result["high"]
    word = ratio_word(n_int, n_frac)
    exact_low, exact_high = (window_count(corner, band, code) for code in CHORD_CODES)
    assert abs(low - exact_low) < 1 and abs(high - exact_high) < 1, (low, exact_low, high,
                                                                    exact_high)
    assert (result["preset"], result["gain"]) == rtl_gain(word, low, high)

    target_fine = ((word / 65536 / REFERENCE / f0) * (1 + band_step * band) - 1) / fine_step
    exact_gain = 4096 * TARGET_GAIN * (1 + target_fine * fine_step) / fine_step
    low_code, high_code = CHORD_CODES
    fines = [low_code + (high_code - low_code) * (word / 65536 * WINDOW / 2 - low_count) / (high_count - low_count)
             for low_count in (exact_low - 1, exact_low + 1)
             for high_count in (exact_high - 1, exact_high + 1)]
    assert min(fines) < target_fine < max(fines)
    bend = bend_term(round(target_fine * 64)) / 64
    assert -5.3 <= bend <= 0
    assert min(fines) + bend - 2 / 64 <= result["preset"] / 64 <= max(fines) + bend + 2 / 64

    error = result["gain"] * shape(result["preset"]) / 65536 / exact_gain - 1
    bound = count_bound(corner, band)
    assert abs(error) <= bound + 0.5 / result["gain"] + 0.002, (error, bound)
    return target_fine, exact_gain, error, bound


def first_edge(edges, **where):
    return next(e["edge"] for e in edges if all(e[k] == v for k, v in where.items()))


@pytest.mark.parametrize("n_int, n_frac", [(16, 0), (18, 16384), (20, 0)])
def test_search_gain_and_lock_at_tt(image, n_int, n_frac):
    result = run(image, "tt", n_int, n_frac, phase=0.37)
    check_search(result, "tt", n_int, n_frac)
    target_fine, _, _, _ = check_gain(result, "tt", n_int, n_frac)

    # the behavioural loop settles on the model's code
    tracking = [e for e in result["edges"] if e["gear"] == 3][-128:]
    assert len(tracking) == 128
    assert max(abs(e["error"]) for e in tracking) < 5
    assert abs(sum(e["fine"] for e in tracking) / 128 - target_fine) < 1.5


@pytest.mark.parametrize("corner", ["slow", "fast"])
@pytest.mark.parametrize("n_int, n_frac", [(16, 0), (18, 16384), (20, 0)])
def test_search_and_gain_at_the_extreme_corners(image, corner, n_int, n_frac):
    result = run(image, corner, n_int, n_frac, phase=1.81)
    check_search(result, corner, n_int, n_frac)
    check_gain(result, corner, n_int, n_frac)
    tracking = [e for e in result["edges"] if e["gear"] == 3][-64:]
    assert max(abs(e["error"]) for e in tracking) < 5


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_search_against_every_band_over_the_words(image, corner):
    kept = set()
    for step in range(33):
        n_int, n_frac = 16 + step // 8, (step % 8) * 8192
        for phase in (0.0, 1.3):
            result = run(image, corner, n_int, n_frac, cycles=200, phase=phase)
            check_search(result, corner, n_int, n_frac)
            sixth, seventh = result["steps"][5][1], result["steps"][6][1]
            kept.add((result["found"] == seventh, seventh > sixth))

    # the nearer pick keeps either band, with the seventh above and below the sixth
    assert {found for found, _ in kept} == {False, True}
    assert {above for _, above in kept} == {False, True}


def test_window_drops_the_two_cycles_after_a_change(image):
    # each code reaches the ring 4.5 ns late, which lands in the dropped cycles
    result = run(image, "tt", 18, 16384, lag=4500, phase=0.9)
    check_search(result, "tt", 18, 16384)
    check_gain(result, "tt", 18, 16384)


@pytest.mark.parametrize("fine_step", [2.5e-4, 6.0e-4])
def test_gain_follows_the_fine_step(image, fine_step):
    corner = (9.6e9, 0.0417, fine_step)
    result = run(image, corner, 18, 16384, phase=0.2)
    check_search(result, corner, 18, 16384)
    _, _, error, bound = check_gain(result, corner, 18, 16384)
    assert abs(error) < bound + 0.01


def test_cold_start_reaches_tracking_in_the_budget(image):
    result = run(image, "tt", 19, 32768, phase=0.5)
    edges = result["edges"]
    bands = [e["band"] for e in edges]
    assert set(bands[:SEARCH_START - 1]) == {63}
    assert bands[SEARCH_START - 1] == 32
    assert first_edge(edges, div_rst=0) == RELEASE_EDGE
    assert all(e["div_rst"] == 1 for e in edges[:RELEASE_EDGE - 1])
    assert [first_edge(edges, gear=g) for g in (1, 2, 3)] == list(GEAR_EDGES)
    # cold lock limit 3000 ns with the budget's 240 ns of tracking settle
    assert GEAR_EDGES[-1] * REFERENCE + 240e-9 <= 3000e-9


def test_integrator_held_until_the_first_sign_change(image):
    # the release leaves the DCO 10 cycles behind, so the first decisions all say slow
    result = run(image, "tt", 18, 16384, offset=-10.0, phase=0.6)
    edges = {e["edge"]: e for e in result["edges"]}
    start = RELEASE_EDGE + 2
    first = edges[start]["bbpd"]
    change = next(k for k in range(start, GEAR_EDGES[0]) if edges[k]["bbpd"] != first)
    assert change - start > 8
    held = {edges[k]["integral"] for k in range(RELEASE_EDGE - 1, change)}
    assert held == {result["preset"] << 11}
    assert edges[change]["integral"] != edges[change - 1]["integral"]
    assert all(edges[k]["fine"] != result["preset"] >> 6 for k in range(start, change))


def test_dead_fine_gain_falls_back_and_the_handover_ends_the_hold(image):
    corner = (9.6e9, 0.0417, 0.0)
    # stopped before the first count of gear 1, whose DCO cannot follow the code
    result = run(image, corner, 18, 16384, kp=13, phase=0.3, cycles=550)
    assert abs(result["low"] - result["high"]) <= 2
    assert result["gain"] == 13
    assert result["preset"] == 128 * 64
    # both divisions saturate at once, so the release comes earlier than usual
    release = first_edge(result["edges"], div_rst=0)
    handover = first_edge(result["edges"], gear=1)
    assert handover == release + 1 + GEAR_CYCLES
    edges = {e["edge"]: e for e in result["edges"]}
    # the ring sits off the target, so the detector never changes sign
    assert len({edges[k]["bbpd"] for k in range(release + 2, handover + 1)}) == 1
    assert {edges[k]["integral"] for k in range(release, handover)} == {128 << 17}
    # the handover loads the mean of the whole output, gear 0's Kp of 48 included
    sign = -1 if edges[handover]["bbpd"] else 1
    assert edges[handover]["integral"] == (128 + sign * 48) << 17


def test_preset_path_runs_from_its_ports_until_a_count_fails(image):
    # band 20 is about 10 % off at 18.25, so the first 8-cycle count of gear 1 fails
    result = run(image, "tt", 18, 16384, cold=0, cycles=200)
    edges = result["edges"]
    assert first_edge(edges, div_rst=0) == 17
    loss = first_edge(edges, loss=1)
    assert loss == 17 + 1 + 8
    assert all(e["band"] == 20 and e["hold"] == 0 for e in edges if e["edge"] <= loss)

    # the warm test of preset_band fails and the search runs
    assert first_edge(edges, state=8) == loss
    assert first_edge(edges, state=7) == loss + 18
    assert result["found"] != 20


def test_truncated_log_fails():
    with pytest.raises(ValueError):
        parse("step 0 band 32 total 139\n")


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("n_int, n_frac", [(16, 0), (18, 16384), (20, 0)])
def test_gain_within_the_count_bound(image, corner, n_int, n_frac, capsys):
    result = run(image, corner, n_int, n_frac, cycles=520, phase=0.8)
    check_search(result, corner, n_int, n_frac)
    _, exact, error, bound = check_gain(result, corner, n_int, n_frac)
    assert bound < 0.026
    with capsys.disabled():
        print("\n%s N.f %g: found_gain %d against %.1f with the shape, error %+.2f %%, count bound %.2f %%"
              % (corner, n_int + n_frac / 65536, result["gain"], exact * 65536 / shape(result["preset"]),
                 error * 100, bound * 100))


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("n_int, n_frac", [(16, 0), (18, 16384), (20, 0)])
def test_pull_in_never_trips_the_count_check(image, corner, n_int, n_frac):
    # releases at both ends and the middle of a DCO period, with detector jitter
    for offset, seed in ((-0.5, 1), (0.0, 2), (0.5, 3)):
        result = run(image, corner, n_int, n_frac, cycles=900, phase=0.37, offset=offset,
                     jitter=2.0, seed=seed)
        edges = result["edges"]
        assert [first_edge(edges, gear=g) for g in (1, 2, 3)] == list(GEAR_EDGES)
        assert not any(e["loss"] for e in edges), "loss at %s" % [e["edge"] for e in edges if e["loss"]]
        tracking = [e for e in edges if e["edge"] >= GEAR_EDGES[-1] + 64]
        assert max(abs(e["error"]) for e in tracking) < 10


def test_shape_term_known_answers():
    # the local gain over the chord at codes 63.75, 127.5 and 191.25: 1.0413, 1 and 0.9587
    assert shape(4080) == 65536 + 2709
    assert shape(8160) == 65536
    assert shape(12240) == 65536 - 2710
    # the line meets the target 5.27 codes above the curve at the chord's middle, none at its ends
    assert bend_term(8160) == -338
    assert bend_term(0) == 0 and bend_term(16320) == 0
    assert bend_term(4080) == bend_term(12240) == -254
    # 5e-5 at code 127.5 with a chord of 0.04 % a code is track_gain 512
    word = 18 * 65536
    low = round(WINDOW * 9 * (1 - 127.5 * 4e-4))
    high = round(WINDOW * 9 * (1 + 127.5 * 4e-4))
    preset, gain = rtl_gain(word, low, high)
    assert abs(preset - 8160 + 338) < 64 and abs(gain - 512) <= 2
