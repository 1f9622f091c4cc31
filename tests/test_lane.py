import json
import sys
from pathlib import Path

import numpy
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import lane  # noqa: E402
from channel import reach  # noqa: E402
from model import loop  # noqa: E402
from sim import measure  # noqa: E402
from sim import spice  # noqa: E402


def channel_of(delay_ui, settled_ui):
    """A channel reach whose victim peaks and settles the given UIs after the launch."""
    return reach.combined({"victim": measure.Reach(delay_ui * lane.UI, (delay_ui - 1) * lane.UI, settled_ui * lane.UI, 0.3)})


def test_window_mean_of_a_constant():
    time = np.linspace(0, 10e-9, 101)
    assert lane.window_mean(time, np.full_like(time, 0.25), 2e-9, 8e-9) == pytest.approx(0.25)


def test_window_mean_of_a_ramp_is_its_middle_value():
    # uneven steps, and a window away from the run's ends, whose mean (1.4 V at 4 ns) differs from the run's
    time = np.concatenate([np.linspace(0, 5e-9, 51), np.linspace(5.5e-9, 10e-9, 10)])
    ramp = 1.0 + 0.1e9 * time
    assert lane.window_mean(time, ramp, 2e-9, 6e-9) == pytest.approx(1.4)
    assert lane.window_mean(time, -ramp, 2e-9, 6e-9) == pytest.approx(-1.4)


@pytest.mark.parametrize("window", [(2e-9, 10.5e-9), (-1e-9, 4e-9), (11e-9, 12e-9), (5e-9, 5e-9), (6e-9, 2e-9),
                                    (2.01e-9, 2.09e-9)])
def test_window_outside_the_run_or_without_samples_fails(window):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        lane.window_mean(time, np.ones_like(time), *window)


def test_window_mean_of_garbled_traces_fails():
    time = np.linspace(0, 10e-9, 101)
    values = np.ones_like(time)
    values[40] = np.nan
    with pytest.raises(ValueError):
        lane.window_mean(time, values, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        lane.window_mean(time, values[:50], 2e-9, 8e-9)


def test_window_mean_takes_a_run_that_ends_at_the_window():
    time = np.linspace(0, 10e-9, 101)
    assert lane.window_mean(time, np.full_like(time, 0.1), 4e-9, 10e-9 + 1e-18) == pytest.approx(0.1)


def test_moves_of_a_loop_of_the_right_sign():
    # early data raise the filter's voltage 3 mV and late data lower it 2 mV, over a 0.3 UI shift
    moves = lane.loop_moves({"centre": 0.100, "early": 0.103, "late": 0.098}, 0.3)
    assert moves["early_mv"] == pytest.approx(3.0)
    assert moves["late_mv"] == pytest.approx(2.0)
    assert moves["move_mv_per_ui"] == pytest.approx(5.0 / 0.6)


def test_moves_of_a_loop_of_the_wrong_sign_are_negative():
    moves = lane.loop_moves({"centre": 0.100, "early": 0.097, "late": 0.102}, 0.3)
    assert moves["early_mv"] == pytest.approx(-3.0)
    assert moves["late_mv"] == pytest.approx(-2.0)
    assert moves["move_mv_per_ui"] == pytest.approx(-5.0 / 0.6)


@pytest.mark.parametrize("means, shift", [({"centre": 0.1, "early": 0.103}, 0.3),
                                          ({"centre": 0.1, "early": float("nan"), "late": 0.098}, 0.3),
                                          ({"centre": 0.1, "early": 0.103, "late": 0.098}, 0.0)])
def test_moves_of_missing_or_garbled_runs_fail(means, shift):
    with pytest.raises(ValueError):
        lane.loop_moves(means, shift)


def feedback_bench(monkeypatch, tmp_path, levels, predicted_mv, stop_short=0.0):
    """The feedback bench on a filter voltage that steps to levels[shift] with the data's start."""
    monkeypatch.setattr(lane, "initial_state", lambda vctrl, folder, behavioural: {})
    monkeypatch.setattr(lane, "channel_reach", lambda parameters, folder: channel_of(8.13, 15.96))
    monkeypatch.setattr(lane, "pulse_centre", lambda code, folder, behavioural, reached: (100e-12, 0.3))
    monkeypatch.setattr(lane, "aligned_start", lambda *arguments: (2e-9, lane.UI))
    monkeypatch.setattr(loop, "pattern_move_mv", lambda *arguments: predicted_mv)

    def run_lane(folder, settings, state, bits, neighbours, start, stop, behavioural):
        time = np.append(np.arange(0, stop - stop_short, 1e-12), stop - stop_short)
        shift = round((start - 2e-9) / (lane.SHIFT * lane.UI))
        level = levels[shift]
        return time, {"v(xlane.fp)": 0.35 + level / 2 + 0 * time, "v(xlane.fn)": 0.35 - level / 2 + 0 * time}

    monkeypatch.setattr(lane, "run_lane", run_lane)
    settings = lane.Settings(code=3, band=12, icp=2, vctrl=0.4)
    return lane.feedback(tmp_path, settings, parameters={}, behavioural=[])


def test_feedback_bench_reports_the_moves_and_the_error_against_the_model(monkeypatch, tmp_path):
    moves = feedback_bench(monkeypatch, tmp_path, {-1: 0.013, 0: 0.010, 1: 0.008}, 0.3 * 10.0)
    assert moves["early_mv"] == pytest.approx(3.0)
    assert moves["late_mv"] == pytest.approx(2.0)
    assert moves["move_mv_per_ui"] == pytest.approx(5.0 / (2 * lane.SHIFT))
    assert moves["model_mv_per_ui"] == pytest.approx(10.0)
    assert moves["move_error_pct"] == pytest.approx(100 * abs(5.0 / (2 * lane.SHIFT) / 10.0 - 1))
    written = json.loads((tmp_path / "feedback.json").read_text())
    assert written["mean_v"] == pytest.approx({"centre": 0.010, "early": 0.013, "late": 0.008})


def test_feedback_bench_fails_on_a_run_short_of_its_window(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        feedback_bench(monkeypatch, tmp_path, {-1: 0.013, 0: 0.010, 1: 0.008}, 3.0, stop_short=0.5e-9)


def test_feedback_bench_fails_on_a_zero_prediction(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        feedback_bench(monkeypatch, tmp_path, {-1: 0.013, 0: 0.010, 1: 0.008}, 0.0)


def test_gain_figures_take_the_centre_from_a_longer_prbs_run(tmp_path):
    window = (2e-9, 8e-9)
    time_long = np.arange(0, 20e-9, 1e-12)
    # the centre run goes on past the window and moves there, which must not reach the mean
    centre = np.where(time_long > window[1] + 1e-12, 0.5, 0.010)
    time_short = np.arange(0, window[1] + 1e-12, 1e-12)

    def run(time, level):
        return time, {"v(xlane.fp)": 0.35 + level / 2, "v(xlane.fn)": 0.35 - level / 2}

    runs = {"run": run(time_long, centre), "early": run(time_short, 0.013 + 0 * time_short),
            "late": run(time_short, 0.008 + 0 * time_short)}
    settings = lane.Settings(code=3, band=12, icp=2, vctrl=0.4)
    moves = lane.gain_figures(runs, window, settings, None, [0, 1], tmp_path)
    assert moves["early_mv"] == pytest.approx(3.0)
    assert moves["late_mv"] == pytest.approx(2.0)
    assert "move_error_pct" not in moves


def test_feedback_window_is_one_rotation_after_the_later_run_settles():
    opens, closes = lane.feedback_window(2e-9, 100e-12)
    assert opens == pytest.approx(2e-9 + lane.SHIFT * lane.UI + 100e-12 + lane.SETTLE)
    assert closes - opens == pytest.approx(lane.ROTATION)


@pytest.mark.parametrize("delay_ui, settled_ui, preamble, tail", [(8.13, 15.96, 32, 16), (12.13, 23.12, 32, 20),
                                                                   (16.13, 30.20, 32, 24), (20.5, 40.2, 41, 28)])
def test_bits_around_the_checked_ones_follow_the_channel(delay_ui, settled_ui, preamble, tail):
    assert lane.bit_counts(channel_of(delay_ui, settled_ui)) == (preamble, tail)


def limited_pulse(time, launch, centre, width=lane.UI):
    """The limiting amplifier's differential output for an isolated one: high from centre - width/2 to + width/2."""
    return numpy.where(abs(time - launch - centre) < width / 2, 0.3, -0.3)


@pytest.mark.parametrize("delay_ui, trailing", [(8.13, 12), (16.13, 20)])
def test_pulse_centre_runs_past_the_channel_delay(monkeypatch, tmp_path, delay_ui, trailing):
    sent = []
    centre = delay_ui * lane.UI + 40e-12

    def deck(code, bits, behavioural):
        sent.append(list(bits))
        return "* deck"

    def table(path):
        time = numpy.arange(0.0, lane.transmitter.START + len(sent[-1]) * lane.UI, 1e-12)
        launch = lane.transmitter.START + lane.PULSE_LEAD * lane.UI
        return time, numpy.column_stack([numpy.zeros_like(time), limited_pulse(time, launch, centre)])

    monkeypatch.setattr(lane, "front_end_deck", deck)
    monkeypatch.setattr(lane.spice, "run", lambda *arguments: "")
    monkeypatch.setattr(lane.spice, "read_table", table)
    found, swing = lane.pulse_centre(3, tmp_path, [], channel_of(delay_ui, 2 * delay_ui))
    assert sent[0] == [0] * lane.PULSE_LEAD + [1] + [0] * trailing
    assert found == pytest.approx(centre, abs=1e-12)
    assert swing == pytest.approx(0.6)


def test_pulse_centre_on_a_channel_longer_than_its_run_fails(monkeypatch, tmp_path):
    # the pulse arrives after the run's end, as it would were the run sized for a channel of 8 UI
    launch = lane.transmitter.START + lane.PULSE_LEAD * lane.UI

    def table(path):
        time = numpy.arange(0.0, launch + 13 * lane.UI, 1e-12)
        return time, numpy.column_stack([numpy.zeros_like(time), limited_pulse(time, launch, 16.5 * lane.UI)])

    monkeypatch.setattr(lane, "front_end_deck", lambda code, bits, behavioural: "* deck")
    monkeypatch.setattr(lane.spice, "run", lambda *arguments: "")
    monkeypatch.setattr(lane.spice, "read_table", table)
    with pytest.raises(spice.SimulationError, match=r"run's 1\.62\d ns after its launch, on a channel of 2\.016 ns delay"):
        lane.pulse_centre(3, tmp_path, [], channel_of(16.13, 30.2))


def test_channel_reach_comes_from_the_characterisation_or_a_run(monkeypatch, tmp_path):
    found = channel_of(12.13, 23.12)
    characterised = type("Parameters", (), {"pulses": {"channel": found.to_dict()}})()
    assert lane.channel_reach(characterised, tmp_path) == found
    monkeypatch.setattr(lane.reach, "run", lambda folder: (folder, found))
    assert lane.channel_reach(None, tmp_path) == (tmp_path / "channel", found)
    for garbled in ({"channel": {"delay_s": 1e-9}}, {}):
        with pytest.raises(ValueError):
            lane.channel_reach(type("Parameters", (), {"pulses": garbled})(), tmp_path)
