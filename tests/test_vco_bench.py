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


# band search, tuning and drift against a stand-in for the simulator

TARGET = vco.TARGET_HZ


class Ring:
    """Stands in for vco.simulate: frequency(band, vctrl) for every case, and the cases in the order run."""

    def __init__(self, frequency):
        self.frequency = frequency
        self.cases = []

    def __call__(self, cases, place, *options, **named):
        self.cases += list(cases)
        return [self.frequency(band, vctrl) for band, vctrl in cases]


@pytest.fixture
def ring(monkeypatch, tmp_path):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))

    def install(frequency):
        stand_in = Ring(frequency)
        monkeypatch.setattr(vco, "simulate", stand_in)
        return stand_in

    return install


def ladder(band_0_hz, step_hz=25e6, kvco=0.95e9):
    return lambda band, vctrl: band_0_hz + step_hz * band + kvco * (vctrl - vco.MIDDLE)


@pytest.mark.parametrize("band_0_hz, expected", [(3.62e9, 15), (3.605e9, 16)])
def test_middle_band_takes_the_nearer_neighbour(ring, tmp_path, band_0_hz, expected):
    stand_in = ring(ladder(band_0_hz))
    assert vco.middle_band(folder=tmp_path) == expected
    assert [band for band, _ in stand_in.cases] == [16, 8, 12, 14, 15]
    assert {vctrl for _, vctrl in stand_in.cases} == {vco.MIDDLE}


def test_middle_band_tie_goes_to_the_lower(ring, tmp_path):
    ring(ladder(3.6125e9))
    assert vco.middle_band(folder=tmp_path) == 15


@pytest.mark.parametrize("band_0_hz, expected, probes", [(4.1e9, 0, [16, 8, 4, 2, 1, 0]),
                                                         (3.0e9, 31, [16, 24, 28, 30, 31])])
def test_middle_band_outside_the_bands(ring, tmp_path, band_0_hz, expected, probes):
    stand_in = ring(ladder(band_0_hz))
    assert vco.middle_band(folder=tmp_path) == expected
    assert [band for band, _ in stand_in.cases] == probes


def test_middle_band_fails_with_the_simulation(ring, tmp_path):
    def frequency(band, vctrl):
        if band == 24:
            raise vco.spice.SimulationError("ring stopped")
        return 3.6e9 + 25e6 * band

    ring(frequency)
    with pytest.raises(vco.spice.SimulationError):
        vco.middle_band(folder=tmp_path)


def line(middle_hz, kvco, curvature=0.0):
    return lambda band, vctrl: middle_hz + kvco * (vctrl - vco.MIDDLE) + curvature * (vctrl - vco.MIDDLE) ** 2


@pytest.mark.parametrize("kvco, runs", [(2.7e9, 2), (5.4e9, 3), (1.35e9, 3)])
def test_tune_reaches_the_root(ring, tmp_path, kvco, runs):
    stand_in = ring(line(3.97e9, kvco))
    vctrl = vco.tune(16, folder=tmp_path)
    assert vctrl == pytest.approx(vco.MIDDLE + 0.03e9 / kvco, abs=2e-6)
    assert len(stand_in.cases) == runs
    assert stand_in.cases[1][1] == pytest.approx(vco.MIDDLE + 0.03e9 / vco.KVCO_HZ_PER_V, abs=1e-6)
    assert f"vctrl {vctrl:.6f}" in (tmp_path / "tune.txt").read_text()


@pytest.mark.parametrize("middle_hz, curvature, root", [(3.9e9, -4e9, 0.406351), (4.1e9, 4e9, 0.293649)])
def test_tune_of_a_curved_band(ring, tmp_path, middle_hz, curvature, root):
    frequency = line(middle_hz, 2e9, curvature)
    ring(frequency)
    vctrl = vco.tune(16, folder=tmp_path)
    assert abs(frequency(16, vctrl) / TARGET - 1) <= 200e-6
    assert vctrl == pytest.approx(root, abs=0.4e-3)


@pytest.mark.parametrize("error_ppm, runs", [(150, 1), (-150, 1), (250, 2), (-250, 2)])
def test_tune_tolerance_is_200_ppm(ring, tmp_path, error_ppm, runs):
    stand_in = ring(line(TARGET * (1 + 1e-6 * error_ppm), vco.KVCO_HZ_PER_V))
    vco.tune(16, folder=tmp_path)
    assert len(stand_in.cases) == runs


@pytest.mark.parametrize("middle_hz, end", [(3.7e9, 0.45), (4.3e9, 0.25)])
def test_tune_fails_when_the_window_misses_the_target(ring, tmp_path, middle_hz, end):
    stand_in = ring(line(middle_hz, 0.95e9))
    with pytest.raises(ValueError, match="does not reach"):
        vco.tune(16, folder=tmp_path)
    assert stand_in.cases[-1][1] == end
    assert not (tmp_path / "tune.txt").exists()


def test_tune_gives_up_after_its_limit(ring, tmp_path):
    ring(line(3.9e9, 0.5e9, -4e9))
    with pytest.raises(ValueError, match="no control voltage"):
        vco.tune(16, folder=tmp_path, limit=1)


def test_tune_of_a_band_that_vctrl_does_not_move(ring, tmp_path):
    ring(line(3.9e9, 0.0))
    with pytest.raises(ValueError, match="does not reach"):
        vco.tune(16, folder=tmp_path)


def supply_ring(kvco=1.0e9):
    """3.95 GHz at 0.35 V, 0.5 GHz/V of supply and -0.4 MHz/degree, read from vco.CHANGES as simulate would."""
    def frequency(band, vctrl):
        vdd, temp = vco.CHANGES["vdd"], vco.CHANGES["temp"]
        return 3.95e9 + kvco * (vctrl - vco.MIDDLE) + 0.5e9 * (vdd - 0.7) - 0.4e6 * (temp - 25)
    return frequency


def test_drift_rows(ring, tmp_path):
    frequency = supply_ring()
    stand_in = ring(frequency)
    rows = vco.drift(16, 0.40, folder=tmp_path)
    assert [(row["vdd"], row["temp"]) for row in rows] == list(vco.DRIFT)
    assert len(stand_in.cases) == 3 * len(vco.DRIFT)
    for row in rows:
        shift = 0.5e9 * (row["vdd"] - 0.7) - 0.4e6 * (row["temp"] - 25)
        assert row["vctrl_needed"] == pytest.approx(0.40 - shift / 1e9, abs=1e-9)
        assert row["f_locked_ghz"] == pytest.approx((4e9 + shift) / 1e9, abs=1e-9)
        assert row["f_low_ghz"] == pytest.approx((3.85e9 + shift) / 1e9, abs=1e-9)
        assert row["f_high_ghz"] == pytest.approx((4.05e9 + shift) / 1e9, abs=1e-9)
    assert rows[1]["vctrl_needed"] > 0.40 > rows[2]["vctrl_needed"]
    assert vco.CHANGES == {}


def test_drift_interpolates_between_the_three_points(ring, tmp_path):
    # 0.25 V: 3.8 GHz, 0.30 V: 4.1 GHz, 0.45 V: 4.2 GHz, at every supply and temperature
    ring(lambda band, vctrl: float(numpy.interp(vctrl, [0.25, 0.30, 0.45], [3.8e9, 4.1e9, 4.2e9])))
    rows = vco.drift(16, 0.30, folder=tmp_path)
    assert rows[0]["vctrl_needed"] == pytest.approx(0.25 + 0.05 * 2 / 3, abs=1e-9)
    rows = vco.drift(16, 0.30, target_hz=4.15e9, folder=tmp_path)
    assert rows[0]["vctrl_needed"] == pytest.approx(0.375, abs=1e-9)


@pytest.mark.parametrize("target_hz", [3.7e9, 4.2e9])
def test_drift_marks_a_target_outside_the_window(ring, tmp_path, target_hz):
    ring(supply_ring())
    rows = vco.drift(16, 0.40, target_hz=target_hz, folder=tmp_path)
    assert all(numpy.isnan(row["vctrl_needed"]) for row in rows)


def test_drift_restores_the_corner_after_a_failure(ring, tmp_path):
    def frequency(band, vctrl):
        if vco.CHANGES["temp"] == 100:
            raise vco.spice.SimulationError("ring stopped")
        return 4e9 + 1e9 * (vctrl - vco.MIDDLE)

    ring(frequency)
    with pytest.raises(vco.spice.SimulationError):
        vco.drift(16, 0.40, folder=tmp_path)
    assert vco.CHANGES == {}


def test_drift_rejects_a_falling_band(ring, tmp_path):
    ring(supply_ring(kvco=-1.0e9))
    with pytest.raises(ValueError):
        vco.drift(16, 0.30, folder=tmp_path)


@pytest.mark.parametrize("workers", [1, 2])
def test_band_frequencies_keep_each_band_with_its_own(ring, tmp_path, workers, monkeypatch):
    monkeypatch.setattr(vco, "filter_window", lambda changes=None, folder=None: (0.25, 0.35, 0.45))
    stand_in = ring(lambda band, vctrl: 3.5e9 + 30e6 * band + 1e9 * vctrl)
    found = vco.band_frequencies(folder=tmp_path, workers=workers)
    assert len(found) == vco.BANDS
    for band, (low, high) in enumerate(found):
        assert (low, high) == pytest.approx((3.75e9 + 30e6 * band, 3.95e9 + 30e6 * band), abs=1)
    assert sorted(stand_in.cases) == sorted((band, vctrl) for band in range(vco.BANDS) for vctrl in vco.WINDOW)


def test_band_frequencies_take_the_filter_window_unless_given(ring, tmp_path, monkeypatch):
    monkeypatch.setattr(vco, "filter_window", lambda changes=None, folder=None: (0.32, 0.42, 0.52))
    stand_in = ring(lambda band, vctrl: 3.5e9 + 30e6 * band + 1e9 * vctrl)
    vco.band_frequencies(folder=tmp_path, workers=1)
    assert {vctrl for _, vctrl in stand_in.cases} == {0.32, 0.52}
    stand_in.cases.clear()
    vco.band_frequencies((0.25, 0.35, 0.45), folder=tmp_path, workers=1)
    assert {vctrl for _, vctrl in stand_in.cases} == {0.25, 0.35, 0.45}


def test_windows_take_their_own_settling_and_measure():
    found = vco.windows(3, 0.75e-9, 0.15e-9)
    assert found[0] == pytest.approx((0, vco.START, vco.START + 0.75e-9))
    assert found[1] == pytest.approx((vco.START + 0.75e-9, vco.START + 0.9e-9, vco.START + 1.65e-9))


def test_period_from_two_crossings_only_when_allowed():
    time = numpy.arange(0, 1e-9, 1e-12)
    signal = numpy.sin(2 * numpy.pi * 3.0e9 * time + 0.3)
    # 0.2 to 0.7 ns holds two rising crossings of a 3 GHz ring
    assert vco.rising_period(time, signal, 0.2e-9, 0.7e-9, least=2) == pytest.approx(1 / 3.0e9, rel=1e-3)
    with pytest.raises(ValueError):
        vco.rising_period(time, signal, 0.2e-9, 0.7e-9)
    with pytest.raises(ValueError):
        vco.rising_period(time, signal, 0.2e-9, 0.45e-9, least=1)


def test_sweep_hands_its_timing_to_every_run(monkeypatch, tmp_path):
    seen = []

    def simulate(cases, place, measure, settle, least):
        seen.append((len(cases), measure, settle, least))
        return [4e9] * len(cases)

    monkeypatch.setattr(vco, "simulate", simulate)
    found = vco.sweep([(band, 0.35) for band in range(10)], tmp_path, workers=1,
                      timing={"measure": 0.75e-9, "settle": 0.15e-9, "least": 2})
    assert found == [4e9] * 10
    assert seen == [(8, 0.75e-9, 0.15e-9, 2), (2, 0.75e-9, 0.15e-9, 2)]


# drift margins over the supply and temperature box

FIXED = {end: (vco.WINDOW[0], vco.MIDDLE, vco.WINDOW[1]) for end in vco.BOX}

def box_ring(shift, kvco=1.0e9, step_hz=40e6):
    """Bands 40 MHz apart, band 16 at 4.0 GHz at the window's middle at every end before shift(vdd, temp) in Hz."""
    def frequency(band, vctrl, vdd, temp):
        return 4.0e9 + step_hz * (band - 16) + kvco * (vctrl - vco.MIDDLE) + shift(vdd, temp)
    return frequency


def box_found(frequency, bands=range(13, 20)):
    cases = [(band, vctrl) for band in bands for vctrl in (vco.WINDOW[0], vco.MIDDLE, vco.WINDOW[1])]
    return {end: {case: frequency(*case, *end) for case in cases} for end in vco.BOX}


def test_search_keeps_the_nearest_band_with_its_neighbours():
    cases = {(band, vco.MIDDLE): 3.9e9 + 40e6 * band for band in range(0, 6)}
    cases[2, vco.WINDOW[0]] = 1.0e9
    assert vco.searched(cases) == (2, (3.94e9, 3.98e9, 4.02e9))
    assert vco.searched(cases, target_hz=4.07e9)[0] == 4
    with pytest.raises(ValueError, match="neighbour"):
        vco.searched(cases, target_hz=4.11e9)
    with pytest.raises(ValueError):
        vco.searched({})


@pytest.mark.parametrize("bands, target_hz, kept", [(range(0, 6), 3.8e9, 0), (range(26, 32), 4.15e9, 31)])
def test_search_past_the_outermost_band_takes_the_edge_tolerance(bands, target_hz, kept):
    cases = {(band, vco.MIDDLE): 3.9e9 + 40e6 * (band - bands[0]) for band in bands}
    found, (below, middle, above) = vco.searched(cases, target_hz=target_hz)
    assert found == kept and middle == cases[kept, vco.MIDDLE]
    # 35 counts of 576 either way past the edge, a half step on the side with a neighbour
    if kept == 0:
        assert below == pytest.approx(middle * (1 - 70 / 576)) and above == cases[1, vco.MIDDLE]
    else:
        assert above == pytest.approx(middle * (1 + 70 / 576)) and below == cases[30, vco.MIDDLE]


def test_box_bands_centre_on_the_target():
    ends = [(3.5e9 * 1.01 ** band, 3.5e9 * 1.01 ** band * 1.09) for band in range(vco.BANDS)]
    # two thirds of the way up, band 8 runs at 4.014 GHz and band 7 at 3.974 (the geometric mean would give band 9)
    assert vco.box_bands(ends) == list(range(3, 14))
    assert vco.box_bands(ends, reach=3) == list(range(5, 12))
    assert vco.box_bands(ends, target_hz=3.975e9) == list(range(2, 13))
    assert vco.box_bands(ends, target_hz=5.2e9) == list(range(26, 32))


def test_no_drift_leaves_the_tuning_less_half_a_step():
    # 1 GHz/V gives 100 MHz from the middle to each end, and half a step takes 20 MHz of it
    rows = vco.box_margins(box_found(box_ring(lambda vdd, temp: 0.0)), FIXED)
    assert len(rows) == 12
    for row in rows:
        assert row["band"] == 16
        assert row["top_pct"] == pytest.approx(100 * (4.1e9 / 4.02e9 - 1))
        assert row["bottom_pct"] == pytest.approx(100 * (1 - 3.9e9 / 3.98e9))


def test_a_known_supply_drift_gives_a_known_margin():
    # 0.5 GHz/V of supply, 35 MHz between the supply ends, so every end keeps band 16
    rows = vco.box_margins(box_found(box_ring(lambda vdd, temp: 0.5e9 * (vdd - 0.7))), FIXED)
    figures = vco.box_figures(rows)
    assert {row["band"] for row in rows} == {16}
    # locked high (4.0175 GHz) at the top of the search error, 4.0375 GHz, and 4.0825 GHz at 0.45 V at the low supply
    assert figures["drift_margin_supply_pct"] == pytest.approx(100 * (4.0825e9 / 4.0375e9 - 1), abs=1e-9)
    assert figures["drift_margin_pct"] == figures["drift_margin_supply_pct"]
    assert figures["drift_margin_temperature_pct"] == pytest.approx(100 * (4.1175e9 / 4.0375e9 - 1), abs=1e-9)


def test_the_search_follows_the_end_where_it_locks():
    # 50 MHz higher when hot: the hot ends keep band 15 (3.96 + 0.05 GHz) and the cold ones band 16
    rows = vco.box_margins(box_found(box_ring(lambda vdd, temp: 0.5e6 * temp)), FIXED)
    assert {row["band"] for row in rows if row["from"][1] == 100} == {15}
    assert {row["band"] for row in rows if row["from"][1] == 0} == {16}
    hot_to_cold = [row for row in rows if row["from"] == (0.665, 100) and row["to"] == (0.665, 0)][0]
    # band 15 locked at 4.03 GHz at its top search error, 3.96 + 0.1 GHz at 0.45 V when cold
    assert hot_to_cold["top_pct"] == pytest.approx(100 * (4.06e9 / 4.03e9 - 1))


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_taken_in_either_order(order):
    # temperature moves 1.0% at the low supply and 1.5% at the high one, supply 2% at 0 C and 2.5% at 100 C
    table = {(0.665, 0): 0.0, (0.665, 100): 0.010, (0.735, 0): 0.020, (0.735, 100): 0.035}
    shift = {end: order * 4.0e9 * value for end, value in table.items()}
    rows = vco.box_margins(box_found(box_ring(lambda vdd, temp: shift[vdd, temp], kvco=1.2e9, step_hz=100e6)), FIXED)
    figures = vco.box_figures(rows)
    by_move = {(row["from"], row["to"]): row["margin_pct"] for row in rows}
    temperature = [by_move[(vdd, 0), (vdd, 100)] for vdd in (0.665, 0.735)]
    temperature += [by_move[(vdd, 100), (vdd, 0)] for vdd in (0.665, 0.735)]
    supply = [by_move[(0.665, temp), (0.735, temp)] for temp in (0, 100)]
    supply += [by_move[(0.735, temp), (0.665, temp)] for temp in (0, 100)]
    assert figures["drift_margin_temperature_pct"] == min(temperature)
    assert figures["drift_margin_supply_pct"] == min(supply)
    assert figures["drift_margin_pct"] == min(by_move.values())
    assert len(set(figures.values())) == 3
    worst = min(by_move, key=by_move.get)
    assert worst == (((0.665, 0), (0.735, 100)) if order == 1 else ((0.735, 100), (0.665, 0)))
    if order == 1:
        # band 16 locked at 3.95 GHz, the bottom of its search error, and 4.02 GHz at 0.25 V when hot and high
        assert figures["drift_margin_pct"] == pytest.approx(100 * (1 - 4.02e9 / 3.95e9))


def test_lost_lock_is_negative():
    rows = vco.box_margins(box_found(box_ring(lambda vdd, temp: 1.5e9 * (vdd - 0.7), kvco=0.5e9)), FIXED)
    assert vco.box_figures(rows)["drift_margin_supply_pct"] < -1


def test_box_with_an_end_missing_fails():
    found = box_found(box_ring(lambda vdd, temp: 0.0))
    del found[0.735, 100]
    with pytest.raises(ValueError):
        vco.box_margins(found, FIXED)


@pytest.mark.parametrize("garble", ["nan", "zero", "drop", "falling", "edge"])
def test_garbled_box_fails(garble):
    found = box_found(box_ring(lambda vdd, temp: 0.0))
    cases = found[0.665, 0]
    if garble == "nan":
        cases[16, vco.WINDOW[1]] = float("nan")
    elif garble == "zero":
        cases[15, vco.MIDDLE] = 0.0
    elif garble == "drop":
        del cases[16, vco.WINDOW[0]]
    elif garble == "falling":
        cases[17, vco.MIDDLE] = 3.9e9
    else:
        # the target nearest the outermost measured band, which has no neighbour above
        found = box_found(box_ring(lambda vdd, temp: 0.0), bands=range(10, 17))
        found[0.665, 0][16, vco.MIDDLE] = 3.999e9
        found[0.665, 0][15, vco.MIDDLE] = 3.9e9
    with pytest.raises(ValueError):
        vco.box_margins(found, FIXED)


def test_box_figures_need_every_move():
    rows = vco.box_margins(box_found(box_ring(lambda vdd, temp: 0.0)), FIXED)
    with pytest.raises(ValueError):
        vco.box_figures(rows[1:])


def test_box_frequencies_run_each_end_at_its_supply_and_temperature(monkeypatch, tmp_path):
    seen = []

    def simulate(cases, place, measure, settle, least, changes):
        seen.append((Path(place).name, changes["vdd"], changes["temp"], measure, least, list(cases)))
        # 40 MHz bands, 20 MHz more for every 0.01 V of supply: each supply end keeps its own band
        return [3.36e9 + 40e6 * band + 2e9 * (changes["vdd"] - 0.7) + 1e4 * changes["temp"] + 1e9 * (vctrl - vco.MIDDLE)
                for band, vctrl in cases]

    monkeypatch.setattr(vco, "simulate", simulate)
    found = vco.box_frequencies(list(range(10, 21)), FIXED, tmp_path, workers=2)
    assert sorted(entry[1:3] for entry in seen) == sorted(vco.BOX + vco.BOX)
    assert all(entry[3] == vco.BOX_TIMING["measure"] and entry[4] == 2 for entry in seen)
    searches = [entry for entry in seen if entry[0].startswith("search")]
    locks = [entry for entry in seen if entry[0].startswith("lock")]
    assert len(searches) == len(locks) == 4
    assert all(entry[5] == [(band, vco.MIDDLE) for band in range(10, 21)] for entry in searches)
    # 0.665 V keeps band 18 (4.01 GHz), 0.735 V band 14 (3.99 GHz)
    assert all(sorted(entry[5]) == sorted((band, level) for band in (14, 18) for level in vco.WINDOW) for entry in locks)
    assert found[0.735, 100][14, vco.WINDOW[1]] == pytest.approx(3.36e9 + 560e6 + 70e6 + 1e6 + 1e8)
    assert found[0.665, 0][20, vco.MIDDLE] == pytest.approx(3.36e9 + 800e6 - 70e6)
    assert vco.CHANGES == {}


def test_box_frequencies_fail_with_the_simulation(monkeypatch, tmp_path):
    def simulate(cases, place, **named):
        if named["changes"]["temp"] == 100:
            raise vco.spice.SimulationError("ring stopped")
        return [4e9 + 40e6 * (band - 16) for band, _ in cases]

    monkeypatch.setattr(vco, "simulate", simulate)
    with pytest.raises(vco.spice.SimulationError):
        vco.box_frequencies([15, 16, 17], FIXED, tmp_path, workers=1)


def test_box_frequencies_reach_beyond_an_outermost_band(monkeypatch, tmp_path):
    seen = []

    def simulate(cases, place, **named):
        seen.append((Path(place).name, list(cases)))
        # 0.735 V runs 200 MHz fast, so 4 GHz lies past the measured bands 15 to 17 there
        return [4e9 + 40e6 * (band - 16) + (200e6 if named["changes"]["vdd"] == 0.735 else 0) for band, _ in cases]

    monkeypatch.setattr(vco, "simulate", simulate)
    found = vco.box_frequencies([15, 16, 17], FIXED, tmp_path, workers=1)
    extra = [cases for name, cases in seen if name.startswith("search1")]
    assert sorted(extra) == [[(band, vco.MIDDLE) for band in range(15 - vco.BOX_REACH, 15)]] * 2
    assert not [name for name, _ in seen if name.startswith("search2")]
    assert vco.searched(found[0.735, 0])[0] == 11
    assert (11, vco.WINDOW[1]) in found[0.665, 100]


# the control window from the drawn filter

def test_window_is_the_reference_and_a_tenth_either_side():
    assert vco.window_from_log("vctrl_middle = 3.604000e-01\n") == (0.2604, 0.3604, 0.4604)
    assert vco.window_from_log("vctrl_middle = 4.2e-01\n") == (0.32, 0.42, 0.52)
    assert vco.window_from_log("vctrl_middle = 0.35\n", half_span=0.05) == (0.3, 0.35, 0.4)


@pytest.mark.parametrize("log", ["", "vctrl = 0.35\n", "vctrl_middle = 3.5x-01\n", "vctrl_middle = -0.35\n",
                                 "vctrl_middle = 7.0\n", "vctrl_middle = 0\n"])
def test_missing_or_garbled_window_fails(log):
    with pytest.raises((ValueError, vco.spice.SimulationError)):
        vco.window_from_log(log)


def test_window_deck_holds_outp_and_outn_together_at_the_common_mode():
    text = vco.window_deck({"vdd": 0.735, "temp": 100})
    assert ".param vdd=0.735" in text and ".temp 100" in text
    assert "vcommon outp 0 0.40058\n" in text and "vequal outn outp 0\n" in text
    assert "xlf outp outn hold0 hold1 bias vctrl vdd 0 loop_filter" in text
    assert "vhold0 hold0 0 0" in text and "vhold1 hold1 0 0" in text
    assert "xbias iref " in text and " bias " in text.split("xbias iref ")[1].split("\n")[0]


def test_box_windows_run_each_end(monkeypatch, tmp_path):
    seen = []

    def filter_window(changes=None, folder=None):
        seen.append((changes["vdd"], changes["temp"]))
        middle = round(changes["vdd"] / 2, 4)
        return (middle - 0.1, middle, middle + 0.1)

    monkeypatch.setattr(vco, "filter_window", filter_window)
    windows = vco.box_windows(tmp_path)
    assert sorted(seen) == sorted(vco.BOX)
    assert windows[0.735, 0][1] == 0.3675 and windows[0.665, 100][0] == pytest.approx(0.2325)


def half_supply(vdd):
    middle = round(vdd / 2, 4)
    return (round(middle - 0.1, 4), middle, round(middle + 0.1, 4))


def test_a_window_that_follows_half_the_supply_adds_its_push():
    # 1 GHz/V of vctrl and a window at vdd/2 move a band by 0.5 GHz/V of supply, which is the known supply drift above
    windows = {end: half_supply(end[0]) for end in vco.BOX}
    found = box_found(box_ring(lambda vdd, temp: 0.0))
    for end in vco.BOX:
        found[end] = {(band, level): box_ring(lambda vdd, temp: 0.0)(band, level, *end)
                      for band in range(13, 20) for level in windows[end]}
    figures = vco.box_figures(vco.box_margins(found, windows))
    assert figures["drift_margin_supply_pct"] == pytest.approx(100 * (4.0825e9 / 4.0375e9 - 1), abs=1e-9)
    assert figures["drift_margin_temperature_pct"] == pytest.approx(100 * (4.1175e9 / 4.0375e9 - 1), abs=1e-9)
    # the fixed window would see no drift at all
    assert vco.box_figures(vco.box_margins(box_found(box_ring(lambda vdd, temp: 0.0)), FIXED))["drift_margin_supply_pct"] \
        == pytest.approx(100 * (4.1e9 / 4.02e9 - 1))


def test_a_window_that_follows_the_supply_cancels_an_opposite_push():
    # the ring falls 0.5 GHz/V of supply at a held vctrl and the window's rise puts it back
    ring = box_ring(lambda vdd, temp: -0.5e9 * (vdd - 0.7))
    windows = {end: half_supply(end[0]) for end in vco.BOX}
    found = {end: {(band, level): ring(band, level, *end) for band in range(13, 20) for level in windows[end]}
             for end in vco.BOX}
    rows = vco.box_margins(found, windows)
    for row in rows:
        assert row["top_pct"] == pytest.approx(100 * (4.1e9 / 4.02e9 - 1))
        assert row["bottom_pct"] == pytest.approx(100 * (1 - 3.9e9 / 3.98e9))


def test_box_with_a_window_missing_or_falling_fails():
    found = box_found(box_ring(lambda vdd, temp: 0.0))
    windows = dict(FIXED)
    del windows[0.665, 0]
    with pytest.raises(ValueError):
        vco.box_margins(found, windows)
    windows = dict(FIXED)
    windows[0.665, 0] = (vco.WINDOW[1], vco.MIDDLE, vco.WINDOW[0])
    with pytest.raises(ValueError):
        vco.box_margins(found, windows)
    with pytest.raises(ValueError):
        vco.box_frequencies([15, 16, 17], {(0.665, 0): FIXED[0.665, 0]})


def test_box_frequencies_take_each_end_at_its_own_window(monkeypatch, tmp_path):
    seen = []

    def simulate(cases, place, **named):
        seen.append((Path(place).name, named["changes"]["vdd"], list(cases)))
        return [4e9 + 40e6 * (band - 16) + 1e9 * (vctrl - named["changes"]["vdd"] / 2) for band, vctrl in cases]

    monkeypatch.setattr(vco, "simulate", simulate)
    windows = {end: half_supply(end[0]) for end in vco.BOX}
    found = vco.box_frequencies(list(range(13, 20)), windows, tmp_path, workers=1)
    for name, vdd, cases in seen:
        low, middle, high = half_supply(vdd)
        if name.startswith("search"):
            assert {vctrl for _, vctrl in cases} == {middle}
        else:
            assert sorted(cases) == [(16, low), (16, high)]
    assert found[0.735, 0][16, 0.4675] == pytest.approx(4.1e9)


# the icp code that the training picks at each end of the box

HOLDS = {end: (0.28, 0.42) for end in vco.BOX}


def hold_found(kvco_by_end):
    """Bands 40 MHz apart around 4 GHz, each end with its own KVCO, measured at the window's levels and the holds."""
    levels = (vco.WINDOW[0], vco.MIDDLE, vco.WINDOW[1], *HOLDS[vco.BOX[0]])
    return {end: {(band, vctrl): 4.0e9 + 40e6 * (band - 16) + kvco_by_end[end] * (vctrl - vco.MIDDLE)
                  for band in range(13, 20) for vctrl in levels} for end in vco.BOX}


def test_box_codes_take_the_trainings_kvco_over_the_characterised_span():
    kvcos = dict(zip(vco.BOX, (2.9e9, 3.3e9, 3.7e9, 4.5e9)))
    rows = vco.box_codes(hold_found(kvcos), FIXED, HOLDS, 0.14)
    assert [row["band"] for row in rows] == [16] * 4
    assert [row["kvco_hz_per_v"] for row in rows] == pytest.approx(list(kvcos.values()))
    assert [row["icp"] for row in rows] == [vco.host.icp_code(kvco) for kvco in kvcos.values()]
    # 4.5 GHz/V lies past code 0's boundary (4.34 GHz/V), so no code is left above the ring there
    assert rows[3]["icp"] == 0 and rows[3]["spare"] == 0
    # half the span doubles the training's estimate
    doubled = vco.box_codes(hold_found(kvcos), FIXED, HOLDS, 0.07)
    assert doubled[0]["kvco_hz_per_v"] == pytest.approx(5.8e9)


@pytest.mark.parametrize("order", [1, -1])
def test_code_figures_take_the_fewest_spare_codes_either_way(order):
    rows = [{"spare": spare, "kvco_hz_per_v": kvco} for spare, kvco in ((3, 3.0e9), (1, 3.9e9), (2, 3.3e9), (3, 3.1e9))]
    figures = vco.code_figures(rows[::order])
    assert figures["icp_spare_codes"] == 1
    assert figures["box_kvco_low_ghz_per_v"] == pytest.approx(3.0)
    assert figures["box_kvco_high_ghz_per_v"] == pytest.approx(3.9)
    with pytest.raises(ValueError):
        vco.code_figures(rows[1:])


def test_box_codes_refuse_missing_levels_a_falling_band_and_a_bad_span():
    found = hold_found(dict.fromkeys(vco.BOX, 3.3e9))
    with pytest.raises(ValueError):
        vco.box_codes(found, FIXED, HOLDS, 0.0)
    del found[0.665, 0][16, HOLDS[0.665, 0][1]]
    with pytest.raises(ValueError, match="hold levels"):
        vco.box_codes(found, FIXED, HOLDS, 0.14)
    with pytest.raises(ValueError):
        vco.box_codes(hold_found(dict.fromkeys(vco.BOX, -3.3e9)), FIXED, HOLDS, 0.14)
    with pytest.raises(ValueError):
        vco.box_codes(found, FIXED, {}, 0.14)


def test_holds_from_the_log():
    assert vco.holds_from_log("vctrl_hold_low = 2.7516e-01\nvctrl_hold_high = 0.42118\n") == (0.2752, 0.4212)
    with pytest.raises(vco.spice.SimulationError):
        vco.holds_from_log("vctrl_hold_low = 2.7516e-01\n")
    with pytest.raises(ValueError):
        vco.holds_from_log("vctrl_hold_low = 0.42\nvctrl_hold_high = 0.28\n")


def test_hold_deck_leaves_the_outputs_to_the_hold_switches():
    text = vco.hold_deck({"vdd": 0.735, "temp": 100})
    assert "vcommon" not in text and "vequal" not in text
    assert "vhold0 hold0 0 0.735" in text and "alter vhold1 dc=0.735" in text
    assert ".temp 100" in text


def test_box_frequencies_measure_the_kept_band_at_the_holds(monkeypatch, tmp_path):
    seen, timings = [], []

    def simulate(cases, place, **named):
        seen.append((Path(place).name, list(cases)))
        timings.append({"kvco": Path(place).name.startswith("kvco"), "measure": named.get("measure", vco.MEASURE),
                        "least": named.get("least", 3)})
        return [4e9 + 40e6 * (band - 16) + 1e9 * (vctrl - vco.MIDDLE) for band, vctrl in cases]

    monkeypatch.setattr(vco, "simulate", simulate)
    found = vco.box_frequencies([15, 16, 17], FIXED, tmp_path, workers=1, holds=HOLDS)
    locks = [cases for name, cases in seen if name.startswith("lock")]
    assert all(sorted(cases) == sorted((16, level) for level in vco.WINDOW) for cases in locks)
    kvcos = [(name, cases) for name, cases in seen if name.startswith("kvco")]
    assert len(kvcos) == 4 and all(sorted(cases) == [(16, 0.28), (16, 0.42)] for _, cases in kvcos)
    assert all(named["measure"] == vco.MEASURE and named["least"] == 3 for named in timings if named["kvco"])
    assert found[0.735, 0][16, 0.42] == pytest.approx(4.07e9)
    with pytest.raises(ValueError):
        vco.box_frequencies([15, 16, 17], FIXED, tmp_path, workers=1, holds={(0.665, 0): (0.28, 0.42)})
