import sys
from pathlib import Path

import control
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop, parameters  # noqa: E402

R, C1, C2 = 2.6e3, 90e-12, 3e-12
KPD = 10e-6 / np.pi
KVCO = 0.5e9


def design():
    return parameters.load(ROOT / "build" / "tests" / "parameters_design.json")


def budget(c1=C1, sides=1, pole=np.inf):
    """The loop budget's filter: one side of R, C1 and C2 with no buffer pole."""
    return loop.Loop.from_values(KPD, KVCO, loop.filter_impedance(R, c1, C2, 1.0, pole, sides))


def first_order(sides, kpd=KPD, kvco=KVCO):
    return loop.Loop.from_values(kpd, kvco, loop.filter_impedance(R, np.inf, 0.0, 1.0, 1e13, sides))


# known loops

@pytest.mark.parametrize("kpd, kvco", [(KPD, KVCO), (2e-6, 0.9e9)])
def test_first_order_bandwidth(kpd, kvco):
    found = first_order(1, kpd, kvco)
    assert found.bandwidth_hz() == pytest.approx(kpd * R * kvco, rel=0.01)
    assert found.peaking_db() == 0.0
    assert found.phase_margin_deg() == pytest.approx(90, abs=0.5)


def test_both_sides_double_the_gain():
    assert first_order(2).bandwidth_hz() == pytest.approx(2 * KPD * R * KVCO, rel=0.01)


def test_budget_loop():
    found = budget()
    assert found.bandwidth_hz() == pytest.approx(5.6e6, rel=0.02)
    assert found.peaking_db() == pytest.approx(1.05, abs=0.1)
    assert found.crossover_hz() == pytest.approx(4.0e6, rel=0.02)
    assert found.phase_margin_deg() == pytest.approx(69.6, abs=0.5)


def test_phase_margin_agrees_with_control():
    for found in (budget(), budget(sides=2, pole=25e6), budget(c1=C1 / 10)):
        _, margin, _, _ = control.margin(found.open_loop)
        assert found.phase_margin_deg() == pytest.approx(margin, abs=0.05)


def test_small_c1_raises_peaking():
    nominal, small = budget().peaking_db(), budget(c1=C1 / 10).peaking_db()
    assert small > nominal
    assert small > 2.0


def test_buffer_pole_costs_phase():
    assert budget(pole=25e6).phase_margin_deg() < budget().phase_margin_deg() - 5


def test_transfers_add_to_one():
    found = budget(sides=2, pole=25e6)
    grid = np.geomspace(1e4, 1e9, 50)
    assert np.allclose(found.transfer(grid) + found.error_transfer(grid), 1.0)


def test_jitter_tolerance_of_a_first_order_loop():
    # |1 - H| = f / sqrt(f^2 + fb^2), so at f = fb the phase error is the jitter over sqrt(2)
    found = first_order(1)
    corner = KPD * R * KVCO
    assert found.jitter_tolerance_uipp(corner, 0.25) == pytest.approx(2 * 0.25 * np.sqrt(2), rel=1e-6)
    assert found.jitter_tolerance_uipp(100 * corner, 0.25) == pytest.approx(0.5, rel=1e-3)


# loops of a corner

def test_design_case_measured_agrees_with_fitted():
    fitted = loop.Loop(design(), 4, 16, 0.35)
    measured = loop.Loop(design(), 4, 16, 0.35, measured=True)
    assert measured.bandwidth_hz() == pytest.approx(fitted.bandwidth_hz(), rel=0.01)
    assert measured.peaking_db() == pytest.approx(fitted.peaking_db(), abs=0.05)
    assert measured.phase_margin_deg() == pytest.approx(fitted.phase_margin_deg(), abs=0.5)


def test_design_case_uses_code_band_and_kvco():
    corner = design()
    found = loop.Loop(corner, 4, 16, 0.35)
    assert found.kpd_a_per_rad == pytest.approx(corner.pump["kpd_a_per_rad"][4])
    assert found.kvco_hz_per_v == pytest.approx(corner.kvco_hz_per_v(16, 0.35))
    assert loop.Loop(corner, 2, 16, 0.35).bandwidth_hz() < found.bandwidth_hz()


def test_transfer_plot(tmp_path):
    loop.transfer_plot(tmp_path / "transfer.png", loop.Loop(design(), 4, 16, 0.35), "design case, model")
    assert (tmp_path / "transfer.png").stat().st_size > 1000


# filter move

def test_filter_step_move_against_simulation():
    corner = design()
    values = corner.filter_values()
    r, c1, c2 = values["r_ohm"], values["c1_f"], values["c2_f"]
    side = control.tf([r * c1, 1.0], [r * c1 * c2, c1 + c2, 0.0])
    time = np.linspace(0, 20e-9, 20001)
    _, volts = control.forced_response(side, time, np.full(time.size, 2e-6))
    window = (time >= 4e-9) & (time <= 16e-9)
    expected = 2 * np.trapezoid(volts[window], time[window]) / 12e-9
    assert loop.filter_step_move(corner, 2e-6, (4e-9, 16e-9)) == pytest.approx(expected, rel=1e-4)


def test_filter_step_move_long_window_is_the_ramp():
    # long after tau the side stands at I (t / (C1 + C2) + R (C1 / (C1 + C2))^2)
    corner = design()
    values = corner.filter_values()
    r, c1, total = values["r_ohm"], values["c1_f"], values["c1_f"] + values["c2_f"]
    expected = 2 * 1e-6 * (150e-9 / total + r * (c1 / total) ** 2)
    assert loop.filter_step_move(corner, 1e-6, (100e-9, 200e-9)) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("offset", [0.15, -0.15])
def test_predicted_move_follows_the_offset(offset):
    corner = design()
    current = corner.kpd(4) * np.pi * offset
    move = loop.predicted_move_mv(corner, 4, offset, (0.0, 6e-9))
    assert move == pytest.approx(1e3 * loop.filter_step_move(corner, current, (0.0, 6e-9)), rel=1e-12)
    assert np.sign(move) == np.sign(offset)
    # kpd at code 4 is 10 uA / pi, so 0.15 UI gives 1.5 uA
    assert abs(current) == pytest.approx(1.5e-6, rel=1e-9)


# garbled inputs

def test_bad_values_fail():
    with pytest.raises(ValueError):
        loop.filter_impedance(-R, C1, C2)
    with pytest.raises(ValueError):
        loop.filter_impedance(R, C1, np.nan)
    with pytest.raises(ValueError):
        loop.filter_impedance(R, C1, C2, sides=3)
    with pytest.raises(ValueError):
        loop.Loop.from_values(-KPD, KVCO, loop.filter_impedance(R, C1, C2))
    with pytest.raises(ValueError):
        loop.Loop.from_values(KPD, np.nan, loop.filter_impedance(R, C1, C2))
    with pytest.raises(ValueError):
        budget().jitter_tolerance_uipp(10e6, -0.1)
    with pytest.raises(ValueError):
        budget().jitter_tolerance_uipp(10e6, None)


def test_bad_windows_fail():
    corner = design()
    for window in [(5e-9, 5e-9), (-1e-9, 5e-9), (0, np.nan)]:
        with pytest.raises(ValueError):
            loop.filter_step_move(corner, 1e-6, window)
    with pytest.raises(ValueError):
        loop.predicted_move_mv(corner, 4, np.nan, (0, 5e-9))


def test_measured_impedance_refuses_to_extrapolate():
    impedance = loop.measured_impedance(design())
    with pytest.raises(ValueError):
        impedance(1e3)


def test_pattern_move_of_density_one_half_is_the_mean_gain():
    parameters = design()
    bits = [0, 0, 1, 1] * 200
    window = (40e-9, 46e-9)
    steady = loop.predicted_move_mv(parameters, 3, 0.15, window)
    found = loop.pattern_move_mv(parameters, 3, 0.15, bits, 125e-12, window)
    assert found == pytest.approx(steady, rel=0.01)
    assert loop.pattern_move_mv(parameters, 3, -0.15, bits, 125e-12, window) == pytest.approx(-found)


def test_pattern_move_without_transitions_is_zero_and_a_late_start_moves_less():
    parameters = design()
    window = (1e-9, 7e-9)
    assert loop.pattern_move_mv(parameters, 3, 0.15, [0] * 80, 125e-12, window) == 0.0
    early = loop.pattern_move_mv(parameters, 3, 0.15, [0, 0, 1, 1] * 20, 125e-12, window)
    late = loop.pattern_move_mv(parameters, 3, 0.15, [0] * 16 + [0, 0, 1, 1] * 16, 125e-12, window)
    assert 0 < late < early
    # one transition in: the charge 2 kpd pi offset x UI sits on the capacitors as a ramp step, plus R's share
    single = loop.pattern_move_mv(parameters, 3, 0.15, [1] * 80, 125e-12, (60e-9, 60.001e-9))
    charge = 2 * parameters.kpd(3) * np.pi * 0.15 * 125e-12
    values = parameters.filter_values()
    assert single == pytest.approx(1e3 * 2 * charge / (values["c1_f"] + values["c2_f"]), rel=0.02)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1]]])
def test_pattern_move_of_garbled_bits_fails(bits):
    with pytest.raises(ValueError):
        loop.pattern_move_mv(design(), 3, 0.15, bits, 125e-12, (1e-9, 7e-9))


# detector gain against the ideal Hogge detector

class _Pump:
    def __init__(self, current, gain):
        self.values = (current, gain)

    def current(self, code):
        return self.values[0]

    def kpd(self, code):
        return self.values[1]


def test_detector_gain_ratio_of_an_ideal_detector_is_one():
    assert loop.detector_gain_ratio(_Pump(6e-6, 6e-6 / (2 * np.pi)), 3) == pytest.approx(1.0)
    # at density 1 the ideal gain doubles, so the same measured gain is half of it
    assert loop.detector_gain_ratio(_Pump(6e-6, 6e-6 / (2 * np.pi)), 3, density=1.0) == pytest.approx(0.5)


def test_detector_gain_ratio_catches_a_factor_of_two_and_a_sign():
    assert loop.detector_gain_ratio(_Pump(6e-6, 6e-6 / np.pi), 3) == pytest.approx(2.0)
    assert loop.detector_gain_ratio(_Pump(6e-6, -6e-6 / (2 * np.pi)), 3) == pytest.approx(-1.0)


@pytest.mark.parametrize("current, gain", [(0.0, 1e-6), (-6e-6, 1e-6), (float("nan"), 1e-6), (6e-6, float("inf"))])
def test_detector_gain_ratio_of_garbled_values_fails(current, gain):
    with pytest.raises(ValueError):
        loop.detector_gain_ratio(_Pump(current, gain), 3)


def test_detector_gain_ratio_of_the_design_case():
    case = design()
    ratio = loop.detector_gain_ratio(case, 3)
    assert ratio == pytest.approx(case.kpd(3) * 2 * np.pi / case.current(3))
