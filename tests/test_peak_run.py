import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import peak_run  # noqa: E402
from sim import spice  # noqa: E402
from channel import transmitter  # noqa: E402
from model import eye, parameters  # noqa: E402

UI = 125e-12
STEP = 1e-12
TIME = STEP * np.arange(4000)
DELAY = 500e-12
# precursor, main and two postcursors of the victim
CURSORS = {-1: -0.03, 0: 0.2, 1: 0.05, 2: -0.02}


def triangles(peaks, half_base=UI):
    values = np.zeros_like(TIME)
    for centre, height in peaks:
        values += height * np.clip(1 - np.abs(TIME - centre) / half_base, 0, None)
    return values


def victim():
    return triangles([(DELAY + offset * UI, height) for offset, height in CURSORS.items()])


def crosstalk(first, second):
    """Narrow bumps at 300 and 360 ps, so that no alignment catches both."""
    return triangles([(300e-12, first), (360e-12, second)], UI / 4)


def with_pulses(victim_pulse, near, far):
    found = parameters.load(ROOT / "build" / "tests" / "parameters_design.json")
    found.pulses = {"step_s": STEP, "start_s": 0.0,
                    "codes": [{"code": code, "victim": list(victim_pulse), "next": list(near), "fext": list(far)}
                              for code in range(8)]}
    found.ui_s = UI
    return found


# pattern

def test_victim_signs_and_opening_are_exact():
    quiet = np.zeros_like(TIME)
    pattern = peak_run.worst_pattern(TIME, victim(), {"next": quiet, "fext": quiet}, UI, DELAY)
    one, zero = pattern.decisions
    bits = pattern.bits["victim"]

    # bit n - k carries cursor k
    assert [bits[one - offset] for offset in (-1, 0, 1, 2)] == [1, 1, 0, 1]
    assert [bits[zero - offset] for offset in (-1, 0, 1, 2)] == [0, 0, 1, 0]
    assert pattern.rails_v == pytest.approx((0.1, -0.1), abs=1e-12)
    assert peak_run.opening_mv(pattern.rails_v) == pytest.approx(200.0, abs=1e-9)
    assert peak_run.opening_mv(pattern.rails_v) == pytest.approx(1e3 * eye.opening_v(TIME, victim(), UI, DELAY)[0],
                                                                 abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.012, -0.02), (0.02, -0.012)])
def test_aggressor_phase_takes_the_larger_bump(first, second):
    # the larger bump must land on the victim's decision instant, 500 ps after the victim's launch
    offset, _, _ = peak_run.aggressor_phase(TIME, crosstalk(first, second), UI, DELAY)
    bump = 360e-12 if abs(second) > abs(first) else 300e-12
    assert offset == pytest.approx((DELAY - bump) % UI, abs=0.2e-12)
    assert 0 <= offset < UI


@pytest.mark.parametrize("near, far", [((0.012, -0.02), (0.004, 0.0)), ((0.02, -0.012), (0.0, -0.006))])
def test_pattern_meets_the_peak_distortion_by_superposition(near, far):
    # the model's own superposition of the bits at the offsets gives both rails, so the opening is the height
    pulses = {"next": crosstalk(*near), "fext": crosstalk(*far)}
    worst = max(abs(value) for value in near) + max(abs(value) for value in far)
    at_cursors = peak_run.worst_pattern(TIME, victim(), pulses, UI, DELAY)
    assert peak_run.opening_mv(at_cursors.rails_v) == pytest.approx(2e3 * (0.2 - 0.1 - worst), abs=1e-9)

    # at the best phase, which lies between the cursor instants of this pulse
    best = eye.pulse_eye(TIME, victim(), UI, tuple(pulses.values()))
    pattern = peak_run.worst_pattern(TIME, victim(), pulses, UI, best.phase_s)
    assert peak_run.opening_mv(pattern.rails_v) == pytest.approx(best.height_mv, abs=1e-6)

    # the decisions at the cursor instants fall on the superposition's time grid
    found = with_pulses(victim(), *pulses.values())
    time, volts = eye.superposition(found, 3, *(at_cursors.bits[name] for name in ("victim", "next", "fext")),
                                    next_offset_s=at_cursors.offsets_s["next"],
                                    fext_offset_s=at_cursors.offsets_s["fext"], start_s=transmitter.START)
    rails = np.interp(peak_run.instants(at_cursors), time, volts)
    assert rails == pytest.approx(at_cursors.rails_v, abs=1e-9)


def test_rails_are_complements_over_the_whole_reach():
    # cursors -4 to 27 fall on the record, and an overlap of the rails would overwrite some of them
    pulses = {"next": crosstalk(0.012, -0.02), "fext": crosstalk(0.0, 0.006)}
    pattern = peak_run.worst_pattern(TIME, victim(), pulses, UI, DELAY)
    one, zero = pattern.decisions
    bits = pattern.bits["victim"]
    assert [bits[zero - offset] for offset in range(-4, 28)] == [1 - bits[one - offset] for offset in range(-4, 28)]
    assert len(bits) == len(pattern.bits["next"]) == len(pattern.bits["fext"])


def test_decision_outside_the_record_fails():
    with pytest.raises(ValueError):
        peak_run.worst_pattern(TIME, victim(), {}, UI, TIME[-1] + 2 * UI)


# deck

def test_transmitters_without_offsets_are_the_bench_transmitter():
    bits = {"victim": [0, 1, 1, 0], "next": [1, 0, 0, 1], "fext": [0, 0, 1, 1]}
    found = peak_run.transmitters(bits, {"next": 0.0, "fext": 0.0})
    assert found == transmitter.deck(bits["victim"], bits["next"], bits["fext"])


def test_transmitters_launch_the_aggressors_late():
    bits = {"victim": [0, 1], "next": [0, 1], "fext": [0, 1]}
    text = peak_run.transmitters(bits, {"next": 40e-12, "fext": 10e-12})
    edge = transmitter.START + UI - transmitter.EDGE / 2
    assert f"{edge:.6e}" in text.split("Vtxp")[1].split("\n")[0]
    assert f"{edge + 40e-12:.6e}" in text.split("Vnextp")[1].split("\n")[0]
    assert f"{edge + 10e-12:.6e}" in text.split("Vfextp")[1].split("\n")[0]


def test_run_ends_after_the_last_decision_and_edge():
    pulses = {"next": crosstalk(0.012, -0.02), "fext": crosstalk(0.0, 0.006)}
    pattern = peak_run.worst_pattern(TIME, victim(), pulses, UI, DELAY)
    stop = peak_run.stop_time(pattern)
    launches = [transmitter.START + pattern.offsets_s.get(name, 0.0) + (len(bits) - 1) * UI
                for name, bits in pattern.bits.items()]
    assert stop > max(peak_run.instants(pattern))
    assert stop >= max(launches) + transmitter.EDGE
    assert stop < max(launches + list(peak_run.instants(pattern))) + UI


# reading

def waveform(path, rails, at, stop=None):
    """A straight line through the two rails at their instants, on a 1 ps grid, as wrdata writes it."""
    time = np.arange(0, stop or max(at) + 1e-9, 1e-12)
    values = rails[0] + (time - at[0]) * (rails[1] - rails[0]) / (at[1] - at[0])
    np.savetxt(path, np.column_stack([time, values]))


def test_reader_takes_both_rails_in_order(tmp_path):
    at = (2.3456e-9, 4.5678e-9)
    waveform(tmp_path / "peak.txt", (0.181, -0.169), at)
    rails = peak_run.read_rails(tmp_path / "peak.txt", at)
    assert rails == pytest.approx((0.181, -0.169), abs=1e-9)
    assert peak_run.opening_mv(rails) == pytest.approx(350.0, abs=1e-6)
    assert peak_run.opening_mv(rails[::-1]) == pytest.approx(-350.0, abs=1e-6)


def test_reader_of_a_missing_or_garbled_waveform_fails(tmp_path):
    at = (1e-9, 2e-9)
    with pytest.raises(spice.SimulationError):
        peak_run.read_rails(tmp_path / "peak.txt", at)
    (tmp_path / "peak.txt").write_text("0 0.1\n1e-12 nonsense\n")
    with pytest.raises(spice.SimulationError):
        peak_run.read_rails(tmp_path / "peak.txt", at)
    (tmp_path / "peak.txt").write_text("0 0.1\n1e-12 nan\n")
    with pytest.raises(spice.SimulationError):
        peak_run.read_rails(tmp_path / "peak.txt", at)


def test_reader_of_a_short_run_fails(tmp_path):
    waveform(tmp_path / "peak.txt", (0.1, -0.1), (1e-9, 2e-9), stop=6e-9)
    with pytest.raises(spice.SimulationError):
        peak_run.read_rails(tmp_path / "peak.txt", (1e-9, 7e-9))


# run

def test_run_compares_the_transistors_with_the_model(tmp_path, monkeypatch):
    near, far = crosstalk(0.012, -0.02), crosstalk(0.0, 0.006)
    found = with_pulses(victim(), near, far)
    model = eye.peak_distortion(found, 3)
    pattern = peak_run.worst_pattern(*found.pulse(3), {"next": near, "fext": far}, UI, model.phase_s)
    model_crosstalk = peak_run.opening_mv(pattern.alone_v) - model.height_mv

    # rails of 0.15 and -0.1 V with the aggressors active and 0.17 and -0.12 V with them quiet
    silent = {**pattern.bits, **{name: [0] * len(pattern.bits[name]) for name in ("next", "fext")}}

    def fake(body, folder, name):
        bits = silent if Path(folder).name == "quiet" else pattern.bits
        assert peak_run.transmitters(bits, pattern.offsets_s, channel=Path(transmitter.CHANNEL).resolve()) in body
        assert "tran 1p" in body and "wrdata peak.txt v(cp)-v(cn)" in body
        Path(folder).mkdir(parents=True, exist_ok=True)
        waveform(Path(folder) / "peak.txt", (0.17, -0.12) if Path(folder).name == "quiet" else (0.15, -0.1),
                 peak_run.instants(pattern))
    monkeypatch.setattr(peak_run.spice, "run", fake)

    figures = peak_run.run(found, 3, tmp_path)
    assert figures["pd_height_mv"] == pytest.approx(250.0, abs=1e-6)
    assert figures["pd_error_pct"] == pytest.approx(100 * abs(model.height_mv / 250.0 - 1), rel=1e-9)
    assert figures["pd_crosstalk_mv"] == pytest.approx(40.0, abs=1e-6)
    assert figures["pd_crosstalk_error_pct"] == pytest.approx(100 * abs(model_crosstalk / 40.0 - 1), rel=1e-9)
    assert (tmp_path / "peak.json").is_file()


def test_model_crosstalk_is_the_aggressors_terms():
    near, far = (0.012, -0.02), (0.0, -0.006)
    pattern = peak_run.worst_pattern(TIME, victim(), {"next": crosstalk(*near), "fext": crosstalk(*far)}, UI, DELAY)
    assert pattern.alone_v == pytest.approx((0.1, -0.1), abs=1e-12)
    assert peak_run.opening_mv(pattern.alone_v) - peak_run.opening_mv(pattern.rails_v) == pytest.approx(
        2e3 * (0.02 + 0.006), abs=1e-9)


def test_quiet_deck_keeps_the_victim_and_silences_the_aggressors():
    pattern = peak_run.worst_pattern(TIME, victim(), {"next": crosstalk(0.012, -0.02), "fext": crosstalk(0.0, 0.006)},
                                     UI, DELAY)
    quiet = peak_run.transmitters({**pattern.bits, "next": [0] * len(pattern.bits["next"]),
                                   "fext": [0] * len(pattern.bits["fext"])}, pattern.offsets_s)
    active = peak_run.transmitters(pattern.bits, pattern.offsets_s)
    assert quiet.split("Vtxp")[1].split("\n")[0] == active.split("Vtxp")[1].split("\n")[0]
    assert quiet.split("Vnextp")[1].split("\n")[0] != active.split("Vnextp")[1].split("\n")[0]


def test_run_without_a_waveform_fails(tmp_path, monkeypatch):
    found = with_pulses(victim(), crosstalk(0.012, -0.02), crosstalk(0.0, 0.006))
    monkeypatch.setattr(peak_run.spice, "run", lambda body, folder, name: None)
    with pytest.raises(spice.SimulationError):
        peak_run.run(found, 3, tmp_path)
