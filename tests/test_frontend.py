import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import frontend  # noqa: E402


def single_pole(corner, gain_db=6.0):
    frequency = numpy.logspace(6, 11, 400)
    return frequency, gain_db - 10 * numpy.log10(1 + (frequency / corner) ** 2)


def test_bandwidth_of_a_single_pole():
    frequency, gain = single_pole(8e9)
    assert frontend.bandwidth(frequency, gain) == pytest.approx(8e9, rel=0.01)
    frequency, gain = single_pole(20e9, gain_db=-4.0)
    assert frontend.bandwidth(frequency, gain) == pytest.approx(20e9, rel=0.01)


def test_peaked_response_reads_the_first_fall():
    frequency = numpy.logspace(6, 11, 400)
    gain = 20 * numpy.log10(numpy.abs((1 + 1j * frequency / 1e9) / ((1 + 1j * frequency / 2e9) * (1 + 1j * frequency / 5e9))))
    found = frontend.bandwidth(frequency, gain)
    assert found > frequency[numpy.argmax(gain)]
    assert numpy.interp(numpy.log10(found), numpy.log10(frequency), gain) == pytest.approx(gain[0] - 3, abs=0.05)


def test_bandwidth_beyond_the_sweep_and_bad_input():
    frequency, gain = single_pole(1e12)
    assert frontend.bandwidth(frequency, gain) == float("inf")
    with pytest.raises(ValueError):
        frontend.bandwidth(frequency, gain[:-1])
    with pytest.raises(ValueError):
        frontend.bandwidth(frequency, numpy.full_like(gain, numpy.nan))
