import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import special

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import transmitter  # noqa: E402
from model import eye, parameters  # noqa: E402

UI = 125e-12
STEP = 1e-12
TIME = STEP * np.arange(4000)
DELAY = 500e-12
MAIN, POST = 0.2, 0.05


def triangles(peaks, half_base=UI):
    """Sum of triangles (centre time, height), each of the given half base."""
    values = np.zeros_like(TIME)
    for centre, height in peaks:
        values += height * np.clip(1 - np.abs(TIME - centre) / half_base, 0, None)
    return values


def victim():
    """Cursors 0.2 and 0.05 V, linear between the cursor instants."""
    return triangles([(DELAY, MAIN), (DELAY + UI, POST)])


def crosstalk(first, second):
    """Narrow bumps 60 ps apart, so that no alignment catches both."""
    return triangles([(300e-12, first), (360e-12, second)], UI / 4)


def design():
    return parameters.load(ROOT / "build" / "tests" / "parameters_design.json")


def with_pulses(codes, ui=UI):
    found = design()
    found.pulses = {"step_s": STEP, "start_s": 0.0,
                    "codes": [{"code": n, "victim": list(v), "next": list(a), "fext": list(b)}
                              for n, (v, a, b) in enumerate(codes)]}
    found.ui_s = ui
    return found


def quiet():
    return np.zeros_like(TIME)


# peak distortion

def test_known_cursors_give_known_eye():
    found = eye.pulse_eye(TIME, victim(), UI)
    assert found.height_mv == pytest.approx(2e3 * (MAIN - POST), rel=1e-6)
    assert found.phase_s == pytest.approx(DELAY, abs=0.2e-12)

    # opening 2 (A - B)(1 - 2a) after the cursor and 2 (A (1 + 2a) - B) before it
    assert found.width_ui == pytest.approx(0.5 + (1 - POST / MAIN) / 2, abs=1e-6)
    left = (1 - (eye.OFFSET_BUDGET_V / 2 + POST) / MAIN) / 2
    right = (1 - eye.OFFSET_BUDGET_V / (2 * (MAIN - POST))) / 2
    assert found.width_offset_ui == pytest.approx(left + right, abs=1e-6)


def test_cursor_sum_counts_negative_cursors():
    pulse = triangles([(DELAY, MAIN), (DELAY + UI, -POST), (DELAY - 2 * UI, 0.01)])
    assert eye.cursor_sum_v(TIME, pulse, UI, DELAY)[0] == pytest.approx(MAIN + POST + 0.01)
    assert eye.pulse_eye(TIME, pulse, UI).height_mv == pytest.approx(2e3 * (MAIN - POST - 0.01), rel=1e-6)


@pytest.mark.parametrize("post", [POST, -POST])
def test_decision_level_is_the_main_cursor_less_the_others(post):
    pulse = triangles([(DELAY, MAIN), (DELAY + UI, post), (DELAY - 2 * UI, -0.01)])
    assert eye.decision_level_v(TIME, pulse, UI) == pytest.approx(MAIN - POST - 0.01, rel=1e-6)
    assert eye.decision_level_v(TIME, 0.5 * pulse, UI) == pytest.approx((MAIN - POST - 0.01) / 2, rel=1e-6)


def test_decision_level_of_a_shut_or_garbled_pulse_fails():
    with pytest.raises(ValueError):
        eye.decision_level_v(TIME, triangles([(DELAY, MAIN), (DELAY + UI, 0.12), (DELAY + 2 * UI, -0.1)]), UI)
    with pytest.raises(ValueError):
        eye.decision_level_v(TIME, -victim(), UI)
    with pytest.raises(ValueError):
        eye.decision_level_v(TIME, victim()[:-1], UI)
    with pytest.raises(ValueError):
        eye.decision_level_v(TIME, np.where(TIME > DELAY, np.nan, victim()), UI)


@pytest.mark.parametrize("first, second", [(0.012, -0.02), (0.02, -0.012)])
def test_worst_alignment_takes_the_larger_bump(first, second):
    worst, shift = eye.worst_crosstalk_v(TIME, crosstalk(first, second), UI)
    assert worst == pytest.approx(0.02, rel=1e-6)
    expected = np.mod(360e-12 if abs(second) > abs(first) else 300e-12, UI)
    assert shift == pytest.approx(expected, abs=0.2e-12)


@pytest.mark.parametrize("near, far", [(0.02, 0.008), (0.008, 0.02)])
def test_both_aggressors_close_the_eye_by_their_worst_sums(near, far):
    alone = eye.pulse_eye(TIME, victim(), UI)
    found = eye.pulse_eye(TIME, victim(), UI, (crosstalk(0.5 * near, -near), crosstalk(far, 0.3 * far)))
    assert found.crosstalk_mv == pytest.approx((1e3 * near, 1e3 * far), rel=1e-6)
    assert alone.height_mv - found.height_mv == pytest.approx(2e3 * (near + far), rel=1e-6)


@pytest.mark.parametrize("near, far", [(0.02, 0.008), (0.008, 0.02)])
def test_crosstalk_loss(near, far):
    found = with_pulses([(victim(), crosstalk(near, 0), crosstalk(0, far))] * 8)
    expected = 100 * 2 * (near + far) / (2 * (MAIN - POST))
    assert eye.crosstalk_loss_pct(found, 3) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("scales, best", [((1, 3, 2, 3, 1, 1, 1, 1), 1), ((1, 2, 3, 1, 3, 1, 1, 1), 2),
                                          ((1, 1, 1, 1, 1, 1, 1, 1.5), 7)])
def test_best_code_ties_to_the_lower(scales, best):
    found = with_pulses([(scale * victim(), quiet(), quiet()) for scale in scales])
    assert eye.best_code(found) == best


@pytest.mark.parametrize("loud", [0, 1])
def test_best_code_counts_the_aggressors(loud):
    # the taller victim loses 2 x 60 mV to its neighbour against 2 x 2 mV
    codes = [(1.1 * victim(), crosstalk(0.002, 0), quiet())] * 8
    codes[loud] = (1.2 * victim(), crosstalk(0.06, 0), quiet())
    assert eye.best_code(with_pulses(codes)) == 1 - loud


def test_design_case_heights():
    # code 4 of the synthetic case: cursors sum to 0.08 V beside a main cursor of 0.2 V, 2 % crosstalk of each
    found = design()
    alone = eye.peak_distortion(found, 4, aggressors=False)
    assert alone.height_mv == pytest.approx(240, rel=1e-3)
    worst = eye.peak_distortion(found, 4)
    assert worst.height_mv == pytest.approx(240 - 2 * 2 * 0.02 * 280, rel=1e-3)


# error-rate estimates

def test_error_rate_of_a_known_opening():
    margin = -special.ndtri(1e-12)
    rate = eye.error_rate_estimate([2 * margin * 2e-3, 0.0, -1.0], 0, 2e-3)
    assert rate == pytest.approx([1e-12, 0.5, 0.5], rel=1e-6)


def test_bathtub_without_jitter():
    found = with_pulses([(victim(), quiet(), quiet())] * 8)
    tub = eye.bathtub(found, 0, jitter_s=0.0, noise_v=2e-3)
    opening = 2 * 2e-3 * -special.ndtri(1e-12)
    right = (1 - opening / (2 * (MAIN - POST))) / 2
    left = (1 - (opening / 2 + POST) / MAIN) / 2
    assert tub.width_estimate_ui == pytest.approx(left + right, abs=2e-4)


def test_bathtub_jitter_narrows_by_its_tails():
    # with negligible noise the rate at each side is half the jitter's tail beyond the zero crossing, because
    # a shut eye counts 0.5
    found = with_pulses([(victim(), quiet(), quiet())] * 8)
    tub = eye.bathtub(found, 0, jitter_s=1e-12, noise_v=1e-7)
    zero_width = 0.5 + (1 - POST / MAIN) / 2
    assert tub.width_estimate_ui == pytest.approx(zero_width + 2 * special.ndtri(2e-12) * 1e-12 / UI, abs=1e-3)


def test_bathtub_plot(tmp_path):
    tub = eye.bathtub(design(), 4)
    eye.bathtub_plot(tmp_path / "bathtub.png", tub, "design case, code 4, model")
    assert (tmp_path / "bathtub.png").stat().st_size > 1000


# superposition

def test_superposition_of_a_lone_pulse_is_the_pulse():
    near, far = crosstalk(0.01, 0.004), crosstalk(-0.006, 0.002)
    found = with_pulses([(victim(), near, far)] * 8)
    zeros = [0] * 40
    lone = zeros.copy()
    lone[10] = 1
    time, idle = eye.superposition(found, 2, zeros, zeros, zeros, start_s=200e-12)
    _, single = eye.superposition(found, 2, lone, zeros, zeros, start_s=200e-12)
    expected = 2 * np.interp(time - 200e-12 - 10 * UI, TIME, victim(), left=0, right=0)
    assert np.max(np.abs(single - idle - expected)) < 1e-12

    # an aggressor's lone pulse lands late by its offset
    _, idle = eye.superposition(found, 2, zeros, zeros, zeros, next_offset_s=30e-12, start_s=200e-12)
    _, crossed = eye.superposition(found, 2, zeros, lone, zeros, next_offset_s=30e-12, start_s=200e-12)
    expected = 2 * np.interp(time - 230e-12 - 10 * UI, TIME, near, left=0, right=0)
    assert np.max(np.abs(crossed - idle - expected)) < 1e-12


def test_superposition_holds_the_last_bit():
    found = with_pulses([(victim(), quiet(), quiet())] * 8)
    zeros = [0] * 20
    time, volts = eye.superposition(found, 0, [0] * 10 + [1] * 10, zeros, zeros)
    late = time > 20 * UI + DELAY + 2 * UI
    assert volts[late] == pytest.approx(MAIN + POST, rel=1e-9)


def test_superposition_eye_meets_the_peak_distortion():
    # PRBS7 holds every pair of bits, so the measured eye reaches the peak-distortion height at its phase
    found = with_pulses([(victim(), crosstalk(0.01, 0), quiet())] * 8)
    bits = transmitter.prbs7(200)
    zeros = [0] * len(bits)
    measured = eye.superposition_eye(found, 5, bits, zeros, zeros, first_bit=20, bit_count=160)
    assert measured.height_mv == pytest.approx(2e3 * (MAIN - POST), rel=0.01)
    assert measured.width_ui == pytest.approx(0.875, abs=0.01)
    assert measured.volts.size == measured.time_s.size


def test_superposition_eye_sees_the_aggressors():
    found = with_pulses([(victim(), crosstalk(0.01, 0), quiet())] * 8)
    bits = transmitter.prbs7(200)
    alone = eye.superposition_eye(found, 5, bits, [0] * 200, [0] * 200, first_bit=20, bit_count=160)

    # the offset puts the aggressor's bump on the victim's cursor instants
    loud = eye.superposition_eye(found, 5, bits, None, None, next_offset_s=75e-12, first_bit=20, bit_count=160)
    assert alone.height_mv - loud.height_mv == pytest.approx(2e3 * 0.01, abs=0.5)


# garbled inputs

def test_nan_pulse_fails():
    pulse = victim()
    pulse[700] = np.nan
    with pytest.raises(ValueError):
        eye.pulse_eye(TIME, pulse, UI)
    with pytest.raises(ValueError):
        eye.peak_distortion(with_pulses([(pulse, quiet(), quiet())] * 8), 0)


def test_wrong_length_fails():
    with pytest.raises(ValueError):
        eye.pulse_eye(TIME, victim()[:-1], UI)
    with pytest.raises(ValueError):
        eye.peak_distortion(with_pulses([(victim(), quiet()[:-5], quiet())] * 8), 0)


def test_negative_ui_fails():
    with pytest.raises(ValueError):
        eye.pulse_eye(TIME, victim(), -UI)
    found = with_pulses([(victim(), quiet(), quiet())] * 8)
    with pytest.raises(ValueError):
        eye.superposition(found, 0, [0, 1, 0], ui=-UI)
    with pytest.raises(ValueError):
        eye.peak_distortion(with_pulses([(victim(), quiet(), quiet())] * 8, ui=-UI), 0)


def test_garbled_bits_and_codes_fail():
    found = with_pulses([(victim(), quiet(), quiet())] * 8)
    with pytest.raises(ValueError):
        eye.superposition(found, 0, [0, 2, 1])
    with pytest.raises(ValueError):
        eye.superposition(found, 0, [0, 1, 1], [0, 1])
    with pytest.raises(ValueError):
        eye.peak_distortion(found, 8)
    with pytest.raises(ValueError):
        eye.bathtub(found, 0, noise_v=0.0)


def test_shut_eye_has_no_crosstalk_loss():
    found = with_pulses([(triangles([(DELAY, 0.1), (DELAY + UI, 0.1), (DELAY + 2 * UI, 0.1)]), quiet(), quiet())] * 8)
    with pytest.raises(ValueError):
        eye.crosstalk_loss_pct(found, 0)
