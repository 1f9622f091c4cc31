import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import hogge  # noqa: E402

BIT = 250e-12


def square(high, low, cycles, step=0.5e-12):
    time = np.arange(0, cycles * (high + low), step)
    phase = np.mod(time, high + low)
    return time, np.where(phase < high, 0.7, 0.0) + 1e-6 * time / time[-1]


def test_prbs7_period_and_balance():
    bits = hogge.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


@pytest.mark.parametrize("high, low, expected", [(260e-12, 240e-12, 10e-12), (240e-12, 260e-12, -10e-12)])
def test_pulse_distortion_sign_and_size(high, low, expected):
    time, signal = square(high, low, 8)
    assert hogge.pulse_distortion(time, signal, 0.35, BIT, 0.0) == pytest.approx(expected, abs=0.2e-12)


def test_pulse_distortion_needs_edges():
    time = np.linspace(0, 1e-9, 2001)
    with pytest.raises(Exception):
        hogge.pulse_distortion(time, np.zeros_like(time), 0.35, BIT, 0.0)


def test_high_time_of_known_pulse():
    time = np.linspace(0, 1e-9, 4001)
    signal = np.where((time > 200e-12) & (time < 262.5e-12), 0.3, -0.3)
    assert hogge.high_time(time, signal, 100e-12, 900e-12) == pytest.approx(62.5e-12, abs=0.5e-12)


def test_high_time_rejects_window_outside_trace():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        hogge.high_time(time, np.zeros_like(time), 0.5e-9, 2e-9)


def test_pwl_bits_crosses_at_the_given_times():
    edges = [(200e-12, 1), (325e-12, 0), (575e-12, 1)]
    text = hogge.pwl_bits("data", "dp", "dn", edges, 0.7, 0.4, 1e-9)
    plus = text.split("\n")[0]
    values = plus[plus.index("pwl(") + 4:plus.rindex(")")].split()
    time = np.array([float(word.rstrip("p")) * 1e-12 for word in values[0::2]])
    level = np.array([float(word) for word in values[1::2]])
    found = hogge.measure.crossings(time, level, 0.55, "both")
    assert found == pytest.approx([when for when, _ in edges], abs=0.01e-12)
