import re

from benches.loop import deck


def rising_edges(text):
    """Times at which the reference source starts each rise, from its PWL."""
    points = re.search(r"Vref ref_source vss PWL\((.*)\)", text).group(1).split()
    pairs = list(zip(points[::2], points[1::2]))
    return [float(time) for (time, level), (_, after) in zip(pairs, pairs[1:]) if level == "0" and after == "{vdd}"]


def test_reference_shifts_add_up_after_their_starts():
    plain = rising_edges(deck.supplies(30e-9))
    moved = rising_edges(deck.supplies(30e-9, [(6e-9, 40e-12), (14e-9, -100e-12)]))
    assert len(plain) == len(moved)
    for before, after in zip(plain, moved):
        crossing = before + deck.EDGE / 2
        expected = (40e-12 if crossing > 6e-9 else 0.0) + (-100e-12 if crossing > 14e-9 else 0.0)
        assert abs(after - before - expected) < 1e-15


def test_no_shift_leaves_the_reference_on_its_grid():
    edges = rising_edges(deck.supplies(20e-9))
    assert all(abs(later - earlier - deck.REFERENCE_PERIOD) < 1e-15 for earlier, later in zip(edges, edges[1:]))
