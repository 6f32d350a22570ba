import re

import pytest

from rtl_bench import compile_bench, run_image

FRACTION = 17
SCALE = 1 << FRACTION
TOP = (256 << FRACTION) - 1
PRESET_CYCLES = 16
SETTLE_CYCLES = 2


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_bench("tb_filter", tmp_path_factory.mktemp("rtl"))


def trace(image, **plusargs):
    arguments = ["+%s=%d" % item for item in plusargs.items()]
    log = run_image(image, *arguments)
    rows = re.findall(r"edge (\d+) bbpd (\d) gear (\d) fine (\d+) div_rst (\d)", log)
    assert rows, log
    return [tuple(int(v) for v in row) for row in rows]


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
        outputs.append((gear, fine))
    return outputs


def compare(image, **plusargs):
    rows = trace(image, **plusargs)
    decisions = [row[1] for row in rows]
    options = {key: plusargs[key] for key in ("fine", "kp", "length", "gear") if key in plusargs}
    expected = reference(decisions, **options)
    for row, (gear, fine) in zip(rows, expected):
        assert (row[2], row[3]) == (gear, fine), "edge %d: rtl gear %d fine %d, model %d %d" % (
            row[0], row[2], row[3], gear, fine)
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
