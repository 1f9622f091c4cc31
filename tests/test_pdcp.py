import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pdcp  # noqa: E402
import pump_cm  # noqa: E402
import spice  # noqa: E402


def test_pattern_has_half_density():
    bits = pdcp.pattern()
    assert len(bits) == 16
    assert sum(bits[k] != bits[k - 1] for k in range(16)) == 8


@pytest.mark.parametrize("charges, expected", [((2.0e-15, -2.0e-15), -0.5e-3), ((1.0e-15, -3.0e-15), -0.5e-3)])
def test_slope_known_line(charges, expected):
    assert pdcp.slope(charges, (-4e-12, 4e-12)) == pytest.approx(expected)


def test_slope_of_wrong_sign_fails():
    with pytest.raises(spice.SimulationError):
        pdcp.slope((-2.0e-15, 2.0e-15), (-4e-12, 4e-12))


def test_mismatch_touches_every_device_and_keeps_comments():
    cell = ".subckt cell a b vdd vss\nNone a b vss vss nmos_lvt nfin=2 $ reason\nRload a vdd {1k*rscale} $ load\n.ends"
    text = pdcp.mismatched(cell, "cell_copy", np.random.default_rng(1))
    lines = text.split("\n")
    assert lines[0].startswith(".subckt cell_copy ")
    assert "delvtrand=" in lines[1] and lines[1].endswith("$ reason")
    assert "delvtrand" not in lines[2]


def test_missing_cell_fails(monkeypatch):
    monkeypatch.setattr(spice, "netlist", lambda: "")
    with pytest.raises(spice.SimulationError):
        pdcp.cells()


@pytest.mark.parametrize("every, error_fraction, reference_fraction", [(8, 1 / 16, 1 / 8), (2, 1 / 4, 1 / 2), (1, 1 / 2, 1.0)])
def test_pump_cm_pulse_duty(every, error_fraction, reference_fraction):
    stop = 2e-6
    error, reference = pump_cm.pulses(every, stop)
    span = stop - 0.05e-6
    assert sum(end - begin for begin, end in error) / span == pytest.approx(error_fraction, rel=0.02)
    assert sum(end - begin for begin, end in reference) / span == pytest.approx(reference_fraction, rel=0.02)


def test_settling_fit_recovers_time_constant():
    time = np.linspace(0, pump_cm.STOP, 4000)
    common = 0.41 + 0.03 * np.exp(-(time - pump_cm.RELEASE) / 0.4e-6)
    final, amplitude, tau, residual = pump_cm.settling(time, common)
    assert final == pytest.approx(0.41, abs=1e-4)
    assert tau == pytest.approx(0.4e-6, rel=0.01)
    assert np.ptp(residual) < 1e-4
