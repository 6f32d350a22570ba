import numpy as np
import pytest

from benches.blocks.__main__ import last_before, nearest
from mayvane.waveform import MeasurementError

EDGES = np.array([1e-9, 2e-9, 3e-9])


def test_nearest_from_either_side():
    assert nearest(EDGES, 2.4e-9, "rel") == 2e-9
    assert nearest(EDGES, 2.6e-9, "rel") == 3e-9
    assert nearest(EDGES[::-1], 1.2e-9, "rel") == 1e-9


def test_last_before_is_strictly_earlier():
    assert last_before(EDGES, 2.5e-9, "tap") == 2e-9
    assert last_before(EDGES, 2e-9, "tap") == 1e-9


def test_missing_edges_fail():
    with pytest.raises(MeasurementError, match="no rel edge"):
        nearest(np.array([]), 1e-9, "rel")
    with pytest.raises(MeasurementError, match="no tap edge before"):
        last_before(EDGES, 1e-9, "tap")
