import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ctle_search  # noqa: E402

UI = ctle_search.UI


def pulse(main, post, pre):
    knots = numpy.array([-4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6]) * UI
    levels = [0, 0, 0, pre, main, post, 0, 0, 0, 0, 0]
    time = numpy.arange(knots[0], knots[-1], 0.25e-12)
    return time, numpy.interp(time, knots, levels)


def test_eye_of_known_cursors():
    time, values = pulse(0.2, 0.05, 0.02)
    found = ctle_search.peak_distortion(time, values)
    assert found["eye_mv"] == pytest.approx(260, abs=0.5)
    assert found["phase_ps"] == pytest.approx(0, abs=0.6)
    assert found["post1_mv"] == pytest.approx(50, abs=0.5)
    assert found["pre1_mv"] == pytest.approx(20, abs=0.5)


def test_post_and_pre_cursors_not_swapped():
    time, values = pulse(0.2, 0.02, 0.05)
    found = ctle_search.peak_distortion(time, values)
    assert found["post1_mv"] == pytest.approx(20, abs=0.5)
    assert found["pre1_mv"] == pytest.approx(50, abs=0.5)


def test_negative_cursor_counts_against_the_eye():
    time, values = pulse(0.2, -0.05, 0.0)
    assert ctle_search.peak_distortion(time, values)["eye_mv"] == pytest.approx(300, abs=0.5)


def test_bad_input_fails():
    time, values = pulse(0.2, 0.05, 0.02)
    with pytest.raises(ValueError):
        ctle_search.peak_distortion(time, values[:-3])
    with pytest.raises(ValueError):
        ctle_search.peak_distortion(time, numpy.full_like(values, numpy.nan))
    with pytest.raises(ValueError):
        ctle_search.peak_distortion(time[1500:], values[1500:])
