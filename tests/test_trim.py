import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import MeasureError  # noqa: E402
from trim import bisect  # noqa: E402


def comparator(threshold, offset=0.0):
    # resets below the threshold, and reports pd shifted by a fixed offset from the forced level
    return lambda level: (level < threshold, level + offset)


def test_bisection_finds_the_trip():
    assert bisect(comparator(0.6123), 0.3, 0.9) == pytest.approx(0.6123, abs=0.5e-3)


def test_bisection_reports_pd_not_the_forced_level():
    assert bisect(comparator(0.6, offset=0.02), 0.3, 0.9) == pytest.approx(0.62, abs=0.5e-3)


def test_bisection_works_at_either_end():
    assert bisect(comparator(0.31), 0.3, 0.9) == pytest.approx(0.31, abs=0.5e-3)
    assert bisect(comparator(0.89), 0.3, 0.9) == pytest.approx(0.89, abs=0.5e-3)


def test_trip_outside_the_window_fails():
    with pytest.raises(MeasureError):
        bisect(comparator(0.95), 0.3, 0.9)
    with pytest.raises(MeasureError):
        bisect(comparator(0.2), 0.3, 0.9)


def test_inverted_comparator_fails():
    with pytest.raises(MeasureError):
        bisect(lambda level: (level > 0.6, level), 0.3, 0.9)
