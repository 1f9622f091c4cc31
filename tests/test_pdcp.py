import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pdcp
from training import host  # noqa: E402
from sim import spice  # noqa: E402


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


def test_named_shifts_override_the_drawn_mismatch_and_keep_the_rest():
    cell = (".subckt cell a b vdd vss\nNfirst a b vss vss nmos_lvt nfin=2\nNsense a b vss vss nmos_lvt nfin=2\n"
            "Nlast a b vss vss nmos_lvt nfin=2\n.ends")
    plain = pdcp.mismatched(cell, "copy", np.random.default_rng(3)).split("\n")
    shifted = pdcp.mismatched(cell, "copy", np.random.default_rng(3), {"Nsense": 0.0105}).split("\n")
    assert shifted[1] == plain[1] and shifted[3] == plain[3]
    assert shifted[2].endswith("delvtrand=0.010500") and shifted[2] != plain[2]


def test_feedback_offset_splits_between_sense_and_reference():
    # a raised common mode needs the sense devices' thresholds raised, which is a negative delvtrand here
    shifts = pdcp.cmfb_offset(0.02)
    assert shifts["Ncmfb_sense_p"] == shifts["Ncmfb_sense_n"] == pytest.approx(-0.01)
    assert shifts["Ncmfb_reference_p"] == shifts["Ncmfb_reference_n"] == pytest.approx(0.01)
    lowered = pdcp.cmfb_offset(-0.02)
    assert lowered["Ncmfb_sense_p"] == pytest.approx(0.01) and lowered["Ncmfb_reference_n"] == pytest.approx(-0.01)
    for name in ("Ncmfb_tail_p", "Ncmfb_tail_n", "Ncmfb_diode", "Ncmfb_mirror"):
        assert shifts[name] == 0.0


def test_feedback_offset_keeps_every_device_of_the_stacked_tails_drawn():
    shifts = pdcp.cmfb_offset(0.02)
    for name in ("Ncmfb_tail_p_lower1", "Ncmfb_tail_p_lower3", "Ncmfb_tail_n_lower2"):
        assert shifts[name] == 0.0
    assert "Ncmfb_sense_p_lower1" not in shifts


def test_feedback_offset_fails_without_the_feedback_in_the_pump(monkeypatch):
    monkeypatch.setattr(pdcp, "cells", lambda: {"charge_pump": ".subckt charge_pump a vss\nNcmfb_sense_p a a vss vss "
                                                               "nmos_lvt nfin=2\n.ends"})
    with pytest.raises(pdcp.spice.SimulationError):
        pdcp.cmfb_offset(0.02)


def test_zero_charge_phase_in_ui_of_half_the_clock_period():
    # +1.25 fC at the centre with -0.25 fC/ps puts the zero 5 ps later, 0.04 UI of the 250 ps clock
    assert pdcp.zero_charge_phase(1.25e-15, -2.5e-4, pdcp.CLOCK_PERIOD / 2) == pytest.approx(0.04)
    assert pdcp.zero_charge_phase(-1.25e-15, -2.5e-4, pdcp.CLOCK_PERIOD / 2) == pytest.approx(-0.04)


@pytest.mark.parametrize("offset, expected", [(3e-12, 0.024), (-3e-12, -0.024)])
def test_zero_charge_phase_of_a_data_offset_alone(offset, expected):
    assert pdcp.zero_charge_phase(0.0, -2.5e-4, 125e-12, offset) == pytest.approx(expected)


@pytest.mark.parametrize("charge, offset, expected", [(1.25e-15, -2e-12, 0.024), (-1.25e-15, 2e-12, -0.024),
                                                      (1.25e-15, 2e-12, 0.056)])
def test_zero_charge_phase_adds_the_offset_to_the_charge_term(charge, offset, expected):
    # the charge term is 5 ps and the offset 2 ps, so a flipped or doubled term lands on another figure
    assert pdcp.zero_charge_phase(charge, -2.5e-4, 125e-12, offset) == pytest.approx(expected)


def test_later_data_must_lower_the_charge():
    later = (-4e-12, 4e-12)
    assert pdcp.slope((1.0e-15, -1.0e-15), later) < 0
    with pytest.raises(spice.SimulationError):
        pdcp.slope((-1.0e-15, 1.0e-15), later)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_seeds_and_points(order):
    errors = {"middle": [0.01, -0.03, 0.02][::order], "low": [0.025, -0.005][::order], "high": [0.0, 0.029][::order]}
    point, seed, error = pdcp.worst(dict(list(errors.items())[::order]))
    assert (point, error) == ("middle", -0.03)
    assert errors["middle"][seed] == -0.03


def test_worst_rejects_missing_and_garbled():
    with pytest.raises(ValueError):
        pdcp.worst({"middle": []})
    with pytest.raises(ValueError):
        pdcp.worst({"middle": [0.01, float("nan")]})


def test_three_sigma_known_numbers():
    # mean -0.02, sample standard deviation 0.01: the bound is 0.02 + 0.03
    point, bound = pdcp.three_sigma({"middle": [-0.03, -0.02, -0.01]})
    assert (point, bound) == ("middle", pytest.approx(0.05))


@pytest.mark.parametrize("order", [1, -1])
def test_three_sigma_takes_the_larger_point_in_either_order(order):
    # high: |0.01| + 3 * 0.02 = 0.07 beats middle: |-0.03| + 3 * 0.01 = 0.06, although middle's mean is larger
    errors = {"middle": [-0.04, -0.03, -0.02], "high": [-0.01, 0.01, 0.03]}
    point, bound = pdcp.three_sigma(dict(list(errors.items())[::order]))
    assert (point, bound) == ("high", pytest.approx(0.07))


def test_three_sigma_rejects_short_and_garbled():
    with pytest.raises(ValueError):
        pdcp.three_sigma({"middle": [0.01, 0.02]})
    with pytest.raises(ValueError):
        pdcp.three_sigma({"middle": [0.01, float("nan"), 0.02]})
    with pytest.raises(ValueError):
        pdcp.three_sigma({})


def test_gain_of_an_ideal_detector_is_current_over_two_pi():
    # 24 transitions over 48 UI, each error pulse 1 ps shorter per ps of later data, two legs sinking from outn
    current, transitions, window = 5e-6, 24, 48 * pdcp.UI
    shifts = (-4e-12, 4e-12)
    charges = [2 * current * transitions * (pdcp.UI / 2 - shift) - current * transitions * pdcp.UI for shift in shifts]
    gain = pdcp.gain_per_radian(charges, shifts, window, pdcp.CLOCK_PERIOD)
    assert gain == pytest.approx(current / (2 * np.pi))


def test_gain_known_numbers():
    gain = pdcp.gain_per_radian((2e-15, -2e-15), (-4e-12, 4e-12), 6e-9, 250e-12)
    assert gain == pytest.approx(5e-4 / 2 / 6e-9 * 250e-12 / (2 * np.pi))
    # charge that rises with later data, as from a crossed pump, gives the same gain with the other sign
    assert pdcp.gain_per_radian((-2e-15, 2e-15), (-4e-12, 4e-12), 6e-9, 250e-12) == pytest.approx(-gain)
    with pytest.raises(ValueError):
        pdcp.gain_per_radian((-2e-15, 2e-15), (4e-12, 4e-12), 6e-9, 250e-12)


def test_settled_common_mode():
    common, rate = pdcp.settled_common((0.40, 0.42), (3e-15, -1e-15))
    assert common == pytest.approx(0.415)
    assert rate == pytest.approx(-2e-13)
    with pytest.raises(spice.SimulationError):
        pdcp.settled_common((0.40, 0.42), (-1e-15, 3e-15))


def test_charges_read_and_garbled_output_fails():
    good = "charge_p               =  1.500000e-15 from= 1.2e-09 to= 7.4e-09\ncharge_n = -2.5e-15 from= 1e-09 to= 2e-09\n"
    assert pdcp.charges_from(good, "run") == pytest.approx((1.5e-15, -2.5e-15))
    for bad in ("", "charge_p = 1.5e-15\n", "charge_p = nan\ncharge_n = garbled\n"):
        with pytest.raises(spice.SimulationError):
            pdcp.charges_from(bad, "run")


def test_unit_currents_missing_output_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: "unit0 = 4.3e-06\nunit1 = garbled\n")
    with pytest.raises(spice.SimulationError):
        pdcp.unit_currents(tmp_path, codes=(0, 1))


def test_chosen_code_is_the_trainings_at_every_boundary():
    # the training's own readings put ss on the boundary of codes 1 and 2 of the old table, where a second rule
    # by ratio chose the other code
    currents = host.icp_currents()
    for code in range(7):
        boundary = 2 * host.NOMINAL_PRODUCT / (currents[code] + currents[code + 1])
        assert pdcp.chosen_code(boundary * (1 + 1e-9)) == host.icp_code(boundary * (1 + 1e-9)) == code
        assert pdcp.chosen_code(boundary * (1 - 1e-9)) == host.icp_code(boundary * (1 - 1e-9)) == code + 1
    assert pdcp.chosen_code(10e9) == 0 and pdcp.chosen_code(1e9) == 7


@pytest.mark.parametrize("kvco", [0.0, -3e9, float("nan"), "3e9"])
def test_chosen_code_refuses_a_kvco_that_is_not_positive(kvco):
    with pytest.raises(ValueError):
        pdcp.chosen_code(kvco)


def crossings_of(source):
    values = source.split("pwl(")[1].split(")")[0].split()
    points = [(float(when.rstrip("p")) * 1e-12, float(level)) for when, level in zip(values[::2], values[1::2])]
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            found.append(0.5 * (t0 + t1))
    return np.array(found)


@pytest.mark.parametrize("shift", [0.0, 4e-12])
def test_data_bits_centred_on_the_clock_edges(shift):
    edges = 3e-12 + np.arange(80) * 127e-12
    text = pdcp.data_source(0.7, edges, shift)
    found = crossings_of(text.split("\n")[0])
    assert found.size > 20
    assert np.all(found > pdcp.DATA_START - 127e-12)
    nearest = np.searchsorted(edges, found)
    assert np.allclose(found - 0.5 * (edges[nearest - 1] + edges[nearest]), shift, atol=1e-15)
    start = int(np.searchsorted(edges, pdcp.START))
    # the pattern's first bit (0) sits on the first edge after START and its second (1) on the next
    assert pdcp.pattern()[:2] == [0, 1]
    assert np.any(np.isclose(found, 0.5 * (edges[start] + edges[start + 1]) + shift))


@pytest.mark.parametrize("late", [3e-12, -2e-12])
def test_alignment_of_data_against_the_clock(late):
    time = np.arange(0, 3e-9, 0.5e-12)
    clock = np.sin(2 * np.pi * time / 250e-12)
    # data crossings half way between clock edges, plus late
    data = np.cos(2 * np.pi * (time - late) / 250e-12)
    mean, spread = pdcp.alignment(time, clock, data, 0.5e-9, 2.5e-9)
    assert mean == pytest.approx(late, abs=0.05e-12)
    assert spread < 0.1e-12


def test_alignment_without_crossings_fails():
    time = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(spice.SimulationError):
        pdcp.alignment(time, np.sin(2 * np.pi * time / 250e-12), np.ones_like(time), 0.5e-9, 2.5e-9)


def test_detector_gain_carries_the_reference_code_to_the_others_by_unit_current(monkeypatch, tmp_path):
    currents = [4e-6 + 0.5e-6 * code for code in range(8)]
    monkeypatch.setattr(pdcp, "differences", lambda folder, wire=None, levels=None: {"middle": 0.0})
    monkeypatch.setattr(pdcp, "prepare", lambda folder, setup, points, code, jobs: setup.update(
        window={"middle": (1e-9, 7e-9)}, half={"middle": 125e-12}) or {"middle": []})
    monkeypatch.setattr(pdcp, "unit_currents", lambda folder, codes: currents)
    monkeypatch.setattr(pdcp, "la_lead", lambda folder, setup: 8e-12)
    monkeypatch.setattr(pdcp, "charge_runs", lambda folder, setup, cases, edges, code, jobs: [(2e-15, 0.0, -4e-12),
                                                                                              (-2e-15, 0.0, 4e-12)])
    found_currents, gains = pdcp.detector_gain(tmp_path, reference=3, setup={"band": 16, "kvco_hz_per_v": 0.9e9, "wire": None})
    reference = pdcp.gain_per_radian([2e-15, -2e-15], [-4e-12, 4e-12], 6e-9, 250e-12)
    assert found_currents == currents
    assert gains[3] == pytest.approx(reference)
    assert gains[7] == pytest.approx(reference * currents[7] / currents[3])
    assert gains[0] < gains[3] < gains[7]


def test_detector_gain_needs_its_reference_among_the_codes(tmp_path):
    with pytest.raises(ValueError):
        pdcp.detector_gain(tmp_path, codes=[0, 1, 2], reference=3, setup={"band": 16, "kvco_hz_per_v": 0.9e9})
