import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import acquisition, parameters, plant  # noqa: E402

DESIGN = ROOT / "build" / "tests" / "parameters_design.json"
BAND = 16
ICP = 1


@pytest.fixture(scope="module")
def design():
    return parameters.load(DESIGN)


def released(design, band=BAND, icp=ICP):
    loop = acquisition.Acquisition(design, 4e9, band, icp)
    loop.hold = 0
    return loop


@pytest.mark.parametrize("phase, expected", [(0.4, 0.4), (0.6, -0.4), (-0.6, 0.4), (1.3, 0.3), (-0.2, -0.2)])
def test_wrap_at_half_a_ui(phase, expected):
    assert acquisition.wrap(math.pi * phase) / math.pi == pytest.approx(expected)


@pytest.mark.parametrize("level", ["low", "middle", "high"])
def test_hold_sets_vctrl(design, level):
    loop = acquisition.Acquisition(design, 4e9, BAND, ICP)
    loop.hold = {"low": 1, "middle": 2, "high": 3}[level]
    loop.run(200e-9)
    assert loop.vctrl == pytest.approx(design.hold_v[level], abs=1e-6)


@pytest.mark.parametrize("pump, sign", [("fup", 1), ("fdn", -1)])
def test_frequency_pump_slope(design, pump, sign):
    values = design.filter_values()
    loop = released(design)
    setattr(loop, pump, True)
    loop.run(100e-9)
    start = loop.vctrl
    loop.run(400e-9)
    slope = (loop.vctrl - start) / 400e-9
    expected = values["buffer_gain"] * design.current(ICP) / (values["c1_f"] + values["c2_f"])
    assert slope == pytest.approx(sign * expected, rel=0.01)


def test_detector_current_into_the_filter(design):
    values = design.filter_values()
    loop = released(design)
    loop.enable = True
    loop.target_hz = loop.frequency()
    loop.phase = 0.1 * math.pi
    loop.run(1e-9)
    assert loop.current() == pytest.approx(design.kpd(ICP) * loop.phase, rel=1e-3)



def test_filter_answers_a_held_current(design):
    # the differential step of the zero, 2 g i R C1 / (C1 + C2), once C2 has shared its charge, then the ramp
    values = design.filter_values()
    current = 1e-6
    loop = released(design)
    loop.current = lambda: current
    loop.run(60e-9)
    total = values["c1_f"] + values["c2_f"]
    step = 2 * values["buffer_gain"] * current * values["r_ohm"] * values["c1_f"] / total
    ramp = 2 * values["buffer_gain"] * current * 60e-9 / total
    assert loop.vctrl - loop.middle_v == pytest.approx(step + ramp, rel=0.05)


@pytest.mark.parametrize("phase_ui", [0.1, -0.1])
def test_early_data_raises_vctrl(design, phase_ui):
    loop = released(design)
    loop.enable = True
    loop.target_hz = loop.frequency()
    loop.phase = math.pi * phase_ui
    loop.run(20e-9)
    assert math.copysign(1, loop.vctrl - loop.middle_v) == math.copysign(1, phase_ui)


@pytest.mark.parametrize("phase_ui", [0.6, -0.6])
def test_start_beyond_half_a_ui_locks_in_the_next_eye(design, phase_ui):
    settled, slips, (_, phases, offsets) = acquisition.pull_in(design, BAND, ICP, 0.0, phase_ui, duration=2e-6)
    assert settled is not None and settled < 1e-6
    assert abs(phases[-1]) < 0.01 and abs(offsets[-1]) < 100e3


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_residual_pulls_in(design, sign):
    worst = 0.0
    residual = sign * plant.worst_residual_hz(4e9)
    for phase in [k / 10 for k in range(-5, 6)]:
        settled, slips, _ = acquisition.pull_in(design, BAND, ICP, residual, phase, duration=2e-6)
        assert settled is not None
        worst = max(worst, settled)
    print(f"pull-in from {residual / 1e6:+.3f} MHz at icp {ICP}: {1e6 * worst:.3f} us worst of 11 phases")
    assert worst < 0.4e-6


def test_worst_residual_is_one_count_of_a_double_window():
    # 4 GHz reads 1152 in a double window of 360 reference cycles, one count either side
    low, high = plant.residual_bounds_hz(4e9)
    assert low == pytest.approx(-4e9 / 1152) and high == pytest.approx(4e9 / 1152)
    assert plant.worst_residual_hz(4e9) == pytest.approx(3.472e6, rel=1e-3)


@pytest.mark.parametrize("target_hz, low_mhz, high_mhz", [(4.001e9, -4.472, 2.472), (3.999e9, -2.472, 4.472)])
def test_worst_residual_takes_the_larger_bound(target_hz, low_mhz, high_mhz):
    # a target between counts moves the bounds apart, and the worst is the larger either way
    low, high = plant.residual_bounds_hz(target_hz)
    assert (low / 1e6, high / 1e6) == pytest.approx((low_mhz, high_mhz), abs=0.01)
    assert plant.worst_residual_hz(target_hz) == pytest.approx(4.472e6, abs=0.01e6)


def test_large_offset_slips_cycles(design):
    settled, slips, _ = acquisition.pull_in(design, BAND, ICP, 20e6, 0.0, duration=3e-6)
    assert settled is None
    assert slips < -10


def test_band_beyond_reach_fails(design):
    loop = released(design)
    with pytest.raises(ValueError):
        loop.set_frequency(6e9)
