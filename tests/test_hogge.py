import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import hogge  # noqa: E402
from sim import spice  # noqa: E402

BIT = 250e-12
UI = hogge.UI
RISE = [hogge.FIRST_RISE + k * hogge.PERIOD for k in range(12)]
# open at rise + UI/2 (D-to-Q), shut at rise - UI/2 (CK-to-Q), as latch() drives them
LAUNCHES = [RISE[2] + UI / 2, RISE[3] + UI / 2, RISE[5] - UI / 2, RISE[6] - UI / 2,
            RISE[7] + UI / 2, RISE[8] + UI / 2, RISE[9] - UI / 2, RISE[10] - UI / 2]


def square(high, low, cycles, step=0.5e-12):
    time = np.arange(0, cycles * (high + low), step)
    phase = np.mod(time, high + low)
    return time, np.where(phase < high, 0.7, 0.0) + 1e-6 * time / time[-1]


def toggles(time, moments, edge, swing=0.3):
    """A differential level that starts at -swing and toggles with a linear edge centred on each moment."""
    corners_t, corners_v, level = [0.0], [-swing], -swing
    for when in sorted(moments):
        corners_t += [when - edge / 2, when + edge / 2]
        corners_v += [level, -level]
        level = -level
    corners_t.append(time[-1])
    corners_v.append(level)
    return np.interp(time, corners_t, corners_v)


def latch_waves(d_to_q, ck_to_q, launches=LAUNCHES, step=0.5e-12):
    """Data, clock and output of a latch that is open while the clock is positive, with the given delays (one
    a launch, or one for all)."""
    time = np.arange(0, RISE[11], step)
    clock_edges = [hogge.FIRST_RISE + k * hogge.PERIOD / 2 for k in range(22)]
    clocked = toggles(time, clock_edges, 20e-12)
    d_to_q = np.broadcast_to(d_to_q, len(launches))
    ck_to_q = np.broadcast_to(ck_to_q, len(launches))
    output_edges = []
    for index, when in enumerate(launches):
        if np.interp(when, time, clocked) > 0:
            output_edges.append(when + d_to_q[index])
        else:
            opening = min(rise for rise in RISE if rise > when)
            output_edges.append(opening + ck_to_q[index])
    return time, toggles(time, launches, 25e-12), clocked, toggles(time, output_edges, 10e-12)


XOR_START, XOR_STEP = 300e-12, 200e-12
XOR_ORDER = ["a", "a", "b", "a", "a", "b", "a", "b", "b", "a"]


def xor_waves(delays, step=0.5e-12):
    """Inputs a and b toggling in XOR_ORDER and their XOR, delayed by delays[input_direction]."""
    time = np.arange(0, XOR_START + len(XOR_ORDER) * XOR_STEP, step)
    edges = {"a": [], "b": []}
    level = {"a": 0, "b": 0}
    output_edges = []
    for index, name in enumerate(XOR_ORDER):
        when = XOR_START + index * XOR_STEP
        level[name] ^= 1
        edges[name].append(when)
        direction = "rise" if level["a"] ^ level["b"] else "fall"
        output_edges.append(when + delays[f"{name}_{direction}"])
    return (time, toggles(time, edges["a"], 25e-12), toggles(time, edges["b"], 25e-12),
            toggles(time, output_edges, 10e-12))


# shared generator

def test_detector_stream_starts_after_the_ones():
    circuit, _ = hogge.detector_deck("tt", 0.0)
    assert hogge.prbs7(14, hogge.BLOCK_SEED) == [0] * 6 + [1] + [0] * 5 + [1, 1]
    assert "pwl(" in circuit


# latch

@pytest.mark.parametrize("d_to_q, ck_to_q", [(18e-12, 31e-12), (31e-12, 18e-12)])
def test_latch_delays_and_skew(d_to_q, ck_to_q):
    time, data, clocked, output = latch_waves(d_to_q, ck_to_q)
    found = hogge.latch_timing(time, data, clocked, output, LAUNCHES)
    assert found["d_to_q_ps"] == pytest.approx(1e12 * d_to_q, abs=0.1)
    assert found["ck_to_q_ps"] == pytest.approx(1e12 * ck_to_q, abs=0.1)
    assert found["latch_skew_ps"] == pytest.approx(1e12 * (ck_to_q - d_to_q), abs=0.1)
    assert found["d_to_q_spread_ps"] == pytest.approx(0, abs=0.1)


def test_latch_output_leading_a_slow_clock():
    time, data, clocked, output = latch_waves(20e-12, -6e-12)
    found = hogge.latch_timing(time, data, clocked, output, LAUNCHES)
    assert found["ck_to_q_ps"] == pytest.approx(-6, abs=0.1)
    assert found["latch_skew_ps"] == pytest.approx(-26, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_latch_spread_of_unequal_delays(order):
    opened = np.array([0, 1, 4, 5])
    d_to_q, ck_to_q = np.zeros(8), np.zeros(8)
    d_to_q[opened] = 1e-12 * np.array([18, 18, 21, 19])[::order]
    ck_to_q[opened + 2] = 1e-12 * np.array([30, 34, 31, 33])[::order]
    time, data, clocked, output = latch_waves(d_to_q, ck_to_q)
    found = hogge.latch_timing(time, data, clocked, output, LAUNCHES)
    assert found["d_to_q_ps"] == pytest.approx(19, abs=0.1)
    assert found["ck_to_q_ps"] == pytest.approx(32, abs=0.1)
    assert found["d_to_q_spread_ps"] == pytest.approx(3, abs=0.1)
    assert found["ck_to_q_spread_ps"] == pytest.approx(4, abs=0.1)


def test_latch_rejects_dead_or_garbled_waves():
    time, data, clocked, output = latch_waves(18e-12, 31e-12)
    with pytest.raises(spice.SimulationError):
        hogge.latch_timing(time, data, clocked, np.full_like(output, -0.3), LAUNCHES)
    with pytest.raises(spice.SimulationError):
        hogge.latch_timing(time, data, clocked, output, LAUNCHES + [RISE[11] - 10e-12])
    with pytest.raises(spice.SimulationError):
        hogge.latch_timing(time, data, np.full_like(clocked, 0.3), output, LAUNCHES)
    output[len(output) // 2] = np.nan
    with pytest.raises(ValueError):
        hogge.latch_timing(time, data, clocked, output, LAUNCHES)


# xor

@pytest.mark.parametrize("rise, fall, lead", [(20e-12, 14e-12, 3e-12), (14e-12, 20e-12, -3e-12)])
def test_xor_delays_and_skews(rise, fall, lead):
    delays = {"a_rise": rise + lead, "a_fall": fall + lead, "b_rise": rise, "b_fall": fall}
    time, a, b, output = xor_waves(delays)
    found = hogge.xor_timing(time, a, b, output, XOR_STEP / 2)
    for key, value in delays.items():
        assert found[f"delay_{key}_ps"] == pytest.approx(1e12 * value, abs=0.1)
    assert found["xor_skew_ps"] == pytest.approx(1e12 * (rise - fall), abs=0.1)
    assert found["input_skew_ps"] == pytest.approx(1e12 * lead, abs=0.1)


def test_xor_rejects_missing_or_late_edges():
    delays = {"a_rise": 20e-12, "a_fall": 14e-12, "b_rise": 20e-12, "b_fall": 14e-12}
    time, a, b, output = xor_waves(delays)
    with pytest.raises(spice.SimulationError):
        hogge.xor_timing(time, a, b, np.full_like(output, -0.3), XOR_STEP / 2)
    with pytest.raises(spice.SimulationError):
        hogge.xor_timing(time, a, b, output, 10e-12)
    with pytest.raises(spice.SimulationError):
        hogge.xor_timing(time, a, np.full_like(b, -0.3), output, XOR_STEP / 2)
    a[100] = np.nan
    with pytest.raises(ValueError):
        hogge.xor_timing(time, a, b, output, XOR_STEP / 2)


# converter and detector helpers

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
