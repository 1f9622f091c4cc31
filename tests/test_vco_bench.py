import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402


def test_period_of_a_sine():
    time = numpy.arange(0, 3e-9, 0.7e-12)
    signal = 0.3 * numpy.sin(2 * numpy.pi * 4.1e9 * time + 0.4)
    assert vco.rising_period(time, signal, 1e-9) == pytest.approx(1 / 4.1e9, rel=1e-5)


def test_period_ignores_the_settling_part():
    time = numpy.arange(0, 3e-9, 0.5e-12)
    frequency = numpy.where(time < 1e-9, 2e9, 4e9)
    signal = numpy.sin(2 * numpy.pi * numpy.cumsum(frequency) * 0.5e-12)
    assert vco.rising_period(time, signal, 1.2e-9) == pytest.approx(0.25e-9, rel=1e-3)


def test_period_counts_rising_edges_only():
    time = numpy.arange(0, 3e-9, 0.5e-12)
    signal = numpy.sign(numpy.sin(2 * numpy.pi * 4e9 * time)) + 0.2
    assert vco.rising_period(time, -signal, 0.5e-9) == pytest.approx(0.25e-9, rel=1e-3)


def test_a_stopped_ring_fails():
    time = numpy.arange(0, 3e-9, 1e-12)
    with pytest.raises(ValueError):
        vco.rising_period(time, 0.1 * numpy.exp(-time / 1e-10), 1e-9)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        vco.rising_period([0.0, 1e-12], [0.1], 0)


def test_no_hole_when_bands_overlap():
    assert vco.widest_hole([(3.5e9, 3.8e9), (4.1e9, 3.75e9), (4.0e9, 4.5e9)]) == 0


def test_hole_between_bands_in_either_order():
    bands = [(3.5e9, 3.9e9), (4.0e9, 4.5e9)]
    assert vco.widest_hole(bands) == pytest.approx(0.1e9)
    assert vco.widest_hole(bands[::-1]) == pytest.approx(0.1e9)


def test_holes_at_the_ends():
    assert vco.widest_hole([(3.7e9, 4.35e9)]) == pytest.approx(0.1e9)
    assert vco.widest_hole([(3.55e9, 4.2e9)]) == pytest.approx(0.2e9)
    assert vco.widest_hole([]) == pytest.approx(0.8e9)


def test_widest_of_several_holes():
    assert vco.widest_hole([(3.5e9, 3.7e9), (3.75e9, 4.0e9), (4.3e9, 4.5e9)]) == pytest.approx(0.3e9)


def test_nearest_band_and_tie_to_the_lower():
    assert vco.nearest_band([3.8e9, 3.95e9, 4.1e9]) == 1
    assert vco.nearest_band([3.8e9, 3.98e9, 4.02e9, 4.2e9]) == 1
    assert vco.nearest_band([3.8e9, 4.03e9, 3.99e9]) == 2
    with pytest.raises(ValueError):
        vco.nearest_band([])


def test_period_within_a_window():
    time = numpy.arange(0, 4e-9, 1e-12)
    frequency = numpy.where(time < 2e-9, 3.5e9, 4.5e9)
    signal = numpy.sin(2 * numpy.pi * numpy.cumsum(frequency) * 1e-12)
    assert vco.rising_period(time, signal, 0.2e-9, 1.9e-9) == pytest.approx(1 / 3.5e9, rel=1e-3)
    assert vco.rising_period(time, signal, 2.2e-9, 4e-9) == pytest.approx(1 / 4.5e9, rel=1e-3)


def test_windows_follow_each_other():
    found = vco.windows(3)
    assert found[0] == pytest.approx((0, vco.START, vco.START + vco.MEASURE))
    for before, after in zip(found, found[1:]):
        assert after[0] == pytest.approx(before[2])
        assert after[1] - after[0] == pytest.approx(vco.SETTLE)


def test_stepped_source_has_edges_only_where_the_level_changes():
    text = vco.stepped(["0", "0", "{vdd}"], [0, 1e-9, 2e-9])
    points = text.removeprefix("pwl(").removesuffix(")").split()
    assert points[0::2] == ["0", "2e-09", "2.01e-09", "3e-09"]
    assert points[1::2] == ["0", "0", "{vdd}", "{vdd}"]


def test_band_steps_in_percent():
    assert vco.band_steps([4.0e9, 4.04e9, 4.0804e9]) == pytest.approx([1.0, 1.0])


def test_ring_state_follows_the_supply():
    low, high = vco.ring_state(0.665), vco.ring_state(0.735)
    assert set(low) == {"ph4p", "ph4n", "ph2p", "ph2n", "ip", "in", "qp", "qn"}
    assert all(high[node] - low[node] == pytest.approx(0.07) for node in low)
    assert low["ph4n"] > low["ph4p"] and low["ph2n"] > low["ph2p"] and low["qn"] > low["qp"]


def test_ring_nodes_put_the_ports_in_the_parent():
    nodes = vco.ring_nodes("xlane.xvco", 0.7)
    assert nodes["xlane.xvco.ph4p"] == pytest.approx(0.35)
    assert nodes["xlane.ip"] == pytest.approx(0.495)
    assert "xlane.xvco.ip" not in nodes
    assert set(vco.ring_nodes("xvco", 0.7)) >= {"xvco.ph2n", "qn"}
