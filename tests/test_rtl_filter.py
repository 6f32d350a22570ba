import re

import pytest

from rtl_bench import compile_bench, run_image

FRACTION = 17
SCALE = 1 << FRACTION
TOP = (256 << FRACTION) - 1
PRESET_CYCLES = 16
SETTLE_CYCLES = 2
CELLS = 8
MID = 4
WINDOW = 2 * SCALE


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_bench("tb_filter", tmp_path_factory.mktemp("rtl"))


def trace(image, **plusargs):
    arguments = ["+%s=%d" % item for item in plusargs.items()]
    log = run_image(image, *arguments)
    rows = re.findall(r"edge (\d+) bbpd (\d) gear (\d) fine (\d+) unary ([01]{8}) div_rst (\d)", log)
    assert rows, log
    return [row_of(*row) for row in rows]


def row_of(edge, bbpd, gear, fine, unary, div_rst):
    """A testbench line as (edge, bbpd, gear, code, div_rst, binary, cells), the code being the
    binary code plus the cells on past MID; the cells must be a thermometer."""
    cells = unary.count("1")
    if unary != "0" * (CELLS - cells) + "1" * cells:
        raise AssertionError("edge %s: unary cells %s are not a thermometer code" % (edge, unary))
    return (int(edge), int(bbpd), int(gear), int(fine) + cells - MID, int(div_rst), int(fine), cells)


def split(code, coarse, integral):
    """Binary code and cells for a dithered code: the binary code held at coarse until the
    integrator leaves it by more than WINDOW, then moved to the integrator's nearest code, and
    the cells taking the code's offset from it within 0 to CELLS."""
    residue = integral - coarse * SCALE
    if residue > WINDOW or residue < -WINDOW:
        coarse = min((integral >> FRACTION) + (integral >> (FRACTION - 1) & 1), 255)
    cells = min(max(code - coarse + MID, 0), CELLS)
    return coarse, code + MID - cells, cells


def gains(gear, track_gain):
    table = {0: (48 * SCALE, 3 * SCALE // 2), 1: (6 * SCALE, 3 * SCALE // 16),
             2: (SCALE, SCALE // 32)}
    return table.get(gear, (track_gain * SCALE // 4096, track_gain * SCALE // 131072))


def reference(decisions, fine=128, kp=512, length=32, gear=0):
    """The filter as specified, in integers of 2^-17 LSB.

    Each handover loads the mean of the filter's whole output over the gear's
    last 32 cycles, or 16 in a gear shorter than 32.
    """
    length = max(length, 16)
    span = 32 if length >= 32 else 16
    integral = fine * SCALE
    coarse = binary = fine
    cells = MID
    dither = 0
    cycle = 0
    window = []
    outputs = []
    for k, decision in enumerate(decisions):
        if k >= PRESET_CYCLES + SETTLE_CYCLES:
            error = -1 if decision else 1
            proportional, integral_gain = gains(gear, kp)
            integral = min(max(integral + error * integral_gain, 0), TOP)
            value = min(max(integral + error * proportional, 0), TOP)
            dither += (value >> (FRACTION - 6)) & 63
            fine = min((value >> FRACTION) + (dither >> 6), 255)
            dither &= 63
            coarse, binary, cells = split(fine, coarse, integral)
            if gear < 3:
                if cycle >= length - span:
                    window.append(value)
                if cycle == length - 1:
                    integral = sum(window) // span
                    window = []
                    gear += 1
                    cycle = 0
                else:
                    cycle += 1
        outputs.append((gear, fine, binary, cells))
    return outputs


def compare(image, **plusargs):
    rows = trace(image, **plusargs)
    decisions = [row[1] for row in rows]
    options = {key: plusargs[key] for key in ("fine", "kp", "length", "gear") if key in plusargs}
    expected = reference(decisions, **options)
    assert len(rows) == len(expected)
    for row, (gear, fine, binary, cells) in zip(rows, expected):
        assert (row[2], row[5], row[6]) == (gear, binary, cells), \
            "edge %d: rtl gear %d binary %d cells %d, model %d %d %d" % (row[0], row[2], row[5], row[6], gear, binary, cells)
        assert row[3] == fine
    return rows


def test_random_decisions_through_every_gear(image):
    rows = compare(image, pattern=0, seed=11, fine=128, kp=512, length=32, gear=0, cycles=300)
    assert [row[2] for row in rows][-1] == 3
    assert len({row[3] for row in rows}) > 10


def test_short_gears_and_other_tracking_gain(image):
    compare(image, pattern=0, seed=5, fine=90, kp=832, length=20, gear=1, cycles=200)


def test_gear_of_48_cycles_takes_the_mean_of_its_last_32(image):
    compare(image, pattern=0, seed=7, fine=140, kp=539, length=48, gear=0, cycles=250)


def test_gear_length_below_the_mean_window_is_sixteen(image):
    rows = compare(image, pattern=0, seed=3, fine=128, length=8, gear=1, cycles=80)
    changes = [row[0] for previous, row in zip(rows, rows[1:]) if row[2] != previous[2]]
    assert changes[1] - changes[0] == 16


def test_slow_dco_raises_fine_and_saturates_at_255(image):
    rows = compare(image, pattern=1, fine=220, gear=0, cycles=120)
    fine = [row[3] for row in rows]
    assert fine[PRESET_CYCLES + SETTLE_CYCLES] > 220
    assert fine[-1] == 255 and min(fine[PRESET_CYCLES:]) >= 220


def test_fast_dco_lowers_fine_and_saturates_at_0(image):
    rows = compare(image, pattern=2, fine=40, gear=0, cycles=120)
    fine = [row[3] for row in rows]
    assert fine[PRESET_CYCLES + SETTLE_CYCLES] < 40
    assert fine[-1] == 0 and max(fine[PRESET_CYCLES:]) <= 40


def test_divider_held_through_the_preset(image):
    rows = trace(image, pattern=0, cycles=30)
    assert all(row[4] == 1 for row in rows[:PRESET_CYCLES])
    assert all(row[4] == 0 for row in rows[PRESET_CYCLES:])
    assert all(row[3] == 128 for row in rows[:PRESET_CYCLES + SETTLE_CYCLES])


def test_cells_take_what_they_can_of_gear_0_and_the_binary_code_the_rest(image):
    rows = compare(image, pattern=0, seed=11, fine=128, kp=512, length=32, gear=0, cycles=300)
    early = [row for row in rows if row[2] == 0 and row[0] >= PRESET_CYCLES + SETTLE_CYCLES]
    assert {row[6] for row in early} <= {0, CELLS}
    assert len({row[5] for row in early}) > 5


def test_tracking_holds_the_binary_code_still(image):
    # random decisions walk the integrator by about a sixth of a code in 1500 cycles
    rows = compare(image, pattern=0, seed=19, fine=150, kp=512, gear=3, cycles=1500)
    tracking = rows[PRESET_CYCLES:]
    assert {row[5] for row in tracking} == {150}
    assert {row[6] for row in tracking} <= set(range(2, 7))
    assert len({row[3] for row in tracking}) >= 3


def test_drift_moves_the_binary_code_past_the_window(image):
    # three slow decisions in four raise the integrator by 1/128 code a cycle at this gain
    rows = compare(image, pattern=3, fine=100, kp=2048, gear=3, cycles=900)
    binary = [row[5] for row in rows[PRESET_CYCLES + SETTLE_CYCLES:]]
    moves = [(before, after) for before, after in zip(binary, binary[1:]) if after != before]
    assert moves and all(after - before == WINDOW // SCALE for before, after in moves)
    assert len(moves) >= 2
    # the cells take the step back, so they never run out
    assert {row[6] for row in rows[PRESET_CYCLES:]} <= set(range(1, CELLS))
