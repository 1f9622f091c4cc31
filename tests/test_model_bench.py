"""The model bench's own figures: the loop-gain product and the detector gain ratio, on the synthetic design case."""

import copy
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_bench  # noqa: E402
from model import parameters  # noqa: E402
from training import host  # noqa: E402


def design():
    return parameters.load(ROOT / "build" / "tests" / "parameters_design.json")


def trained(case, icp=3, band=16, vctrl=0.35):
    return {"code": 3, "band": band, "icp": icp, "vctrl_v": vctrl, "locked": True, "cal_fail": False,
            "lock_us": 12.0, "sweep_us": 3.0, "reason": 0}


def scaled_current(case, icp, factor):
    """A copy of the case whose code icp has the unit current that makes Icp R KVCO factor times the nominal."""
    found = copy.deepcopy(case)
    chosen = trained(case, icp)
    kvco = case.kvco_hz_per_v(chosen["band"], chosen["vctrl_v"])
    resistance = case.filter["r_ohm"] / model_bench.DESIGN_R_OHM
    found.pump["current_a"][icp] = factor * host.NOMINAL_PRODUCT / (resistance * kvco)
    return found


@pytest.mark.parametrize("factor, expected", [(1.0, 0.0), (2.0, 100.0), (0.5, 50.0)])
def test_icp_product_error_known_answers(factor, expected):
    case = scaled_current(design(), 3, factor)
    assert model_bench.icp_product_error(case, trained(case)) == pytest.approx(expected, abs=1e-9)


def test_icp_product_error_reads_the_chosen_code():
    case = scaled_current(design(), 5, 1.0)
    assert model_bench.icp_product_error(case, trained(case, icp=5)) == pytest.approx(0.0, abs=1e-9)
    assert model_bench.icp_product_error(case, trained(case, icp=3)) > 1.0


SWEEP = {"lock_failures": 0, "lock_us": 17.5, "sweep_us": 34.0}


def test_figures_carry_the_detector_gain_ratio():
    case = design()
    case.pump["kpd_a_per_rad"][3] = case.pump["current_a"][3] / (2 * np.pi)
    found = model_bench.figures(case, trained(case), _Transfer(), _Bathtub(), SWEEP)
    assert found["kpd_ratio"] == pytest.approx(1.0)


def test_figures_take_the_lock_rows_from_the_sweep():
    case = design()
    found = model_bench.figures(case, trained(case), _Transfer(), _Bathtub(), SWEEP)
    assert (found["lock_us"], found["sweep_us"], found["lock_failures"]) == (17.5, 34.0, 0)
    failed = trained(case) | {"cal_fail": True, "locked": False, "reason": 3}
    found = model_bench.figures(case, failed, _Transfer(), _Bathtub(), {"lock_failures": 2})
    assert "lock_us" not in found and "sweep_us" not in found
    assert found["lock_failures"] == 2 and found["training_reason"] == 3


# lock sweep
def test_offsets_span_one_percent_evenly():
    factors = model_bench.offsets()
    assert len(factors) == model_bench.OFFSETS >= 41
    assert factors[0] == pytest.approx(0.99) and factors[-1] == pytest.approx(1.01)
    assert min(abs(factor - 1.0) for factor in factors) < 1e-12
    assert np.diff(factors) == pytest.approx([0.0005] * 40)


@pytest.mark.parametrize("count, span", [(1, 0.01), (41, 0.0), (41, float("nan")), (41, 1.5)])
def test_offsets_refuse_a_garbled_sweep(count, span):
    with pytest.raises(ValueError):
        model_bench.offsets(count, span)


def test_scaled_bands_move_every_band_alone():
    case = design()
    data = model_bench.scaled_bands(case, 0.9922)
    assert np.array(data["vco"]["frequency_hz"]) == pytest.approx(0.9922 * np.array(case.vco["frequency_hz"]))
    assert data["vco"]["vctrl_v"] == pytest.approx(list(case.vco["vctrl_v"]))
    assert data["hold_v"] == pytest.approx(case.hold_v) and data["pump"]["current_a"] == pytest.approx(
        list(case.pump["current_a"]))


@pytest.mark.parametrize("factor", [0.0, -1.0, float("nan"), float("inf"), "1.0", None])
def test_scaled_bands_refuse_a_garbled_factor(factor):
    with pytest.raises(ValueError):
        model_bench.scaled_bands(design(), factor)


def point(factor, lock_us=15.0, sweep_us=34.0, locked=True, reason=0):
    return {"factor": factor, "locked": locked, "reason": reason, "lock_us": lock_us, "sweep_us": sweep_us}


def test_sweep_figures_known_answer():
    points = [point(0.99, 12.0, 33.9), point(1.0, 19.5, 34.1), point(1.01, 13.0, 34.0)]
    assert model_bench.sweep_figures(points, least=3) == {"lock_failures": 0, "lock_us": 19.5, "sweep_us": 34.1}


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_figures_take_the_worst_in_either_order(order):
    points = [point(0.99 + 0.0005 * index, 10.0 + index, 60.0 - index) for index in range(41)][::order]
    found = model_bench.sweep_figures(points)
    assert found == {"lock_failures": 0, "lock_us": 50.0, "sweep_us": 60.0}


@pytest.mark.parametrize("failed", [0, 20, 40])
def test_sweep_figures_count_a_failure_and_leave_out_the_times(failed):
    points = [point(0.99 + 0.0005 * index) for index in range(41)]
    points[failed] = point(points[failed]["factor"], None, None, locked=False, reason=12)
    found = model_bench.sweep_figures(points)
    assert found == {"lock_failures": 1}


@pytest.mark.parametrize("garble", ["short", "no flag", "flag text", "no lock time", "nan sweep", "negative lock"])
def test_sweep_figures_refuse_a_garbled_sweep(garble):
    points = [point(0.99 + 0.0005 * index) for index in range(41)]
    if garble == "short":
        points = points[:40]
    elif garble == "no flag":
        del points[7]["locked"]
    elif garble == "flag text":
        points[7]["locked"] = "yes"
    elif garble == "no lock time":
        points[7]["lock_us"] = None
    elif garble == "nan sweep":
        points[7]["sweep_us"] = float("nan")
    else:
        points[7]["lock_us"] = -1.0
    with pytest.raises(ValueError):
        model_bench.sweep_figures(points)


def test_lock_sweep_counts_a_point_that_fails(tmp_path):
    # bands halved put the target above the top band, so that point ends in cal_fail with reason 1
    results = model_bench.lock_sweep(design(), tmp_path, factors=[1.0, 0.5], workers=2)
    assert [result["factor"] for result in results] == [1.0, 0.5]
    assert results[0]["locked"] and results[0]["lock_us"] < 20.0
    assert not results[1]["locked"] and results[1]["reason"] == 1
    assert model_bench.sweep_figures(results, least=2) == {"lock_failures": 1}
    assert (tmp_path / "lock_sweep.json").exists()


def test_lock_sweep_fails_where_a_point_cannot_run(tmp_path, monkeypatch):
    def broken(*arguments, **keywords):
        raise RuntimeError("training library did not build")
    monkeypatch.setattr(model_bench.host, "train", broken)
    with pytest.raises(RuntimeError):
        model_bench.lock_sweep(design(), tmp_path, factors=[1.0, 1.01], workers=2)


class _Transfer:
    def bandwidth_hz(self):
        return 6.5e6

    def peaking_db(self):
        return 1.2

    def jitter_tolerance_uipp(self, frequency, margin):
        return 0.6


class _Bathtub:
    width_estimate_ui = 0.5


def test_figures_without_a_loop_keep_the_detector_gain_and_leave_out_the_loop_rows():
    # a crossed pump: the gain is negative, so there is no loop to model and the ratio fails its row
    case = design()
    case.pump["kpd_a_per_rad"] = [-value for value in case.pump["kpd_a_per_rad"]]
    failed = trained(case) | {"cal_fail": True, "locked": False, "reason": 14}
    found = model_bench.figures(case, failed, None, _Bathtub(), {"lock_failures": 1})
    assert found["kpd_ratio"] < 0
    assert not {"bandwidth_mhz", "peaking_db", "jtol_uipp", "lock_us"} & set(found)



@pytest.mark.parametrize("gain", [-9.0e-7, 9.0e-7])
def test_a_pump_without_unit_current_is_judged_on_the_design_current(gain):
    import math
    from training import host
    found = design()
    found.pump["current_a"][3] = -3e-12
    found.pump["kpd_a_per_rad"][3] = gain
    ratio = model_bench.detector_gain_ratio(found, 3)
    assert ratio == pytest.approx(gain / (host.icp_currents()[3] / (2 * math.pi)))
    assert (ratio < 0) == (gain < 0)


def test_a_pump_with_unit_current_keeps_the_measured_ratio():
    from model import loop
    found = design()
    assert model_bench.detector_gain_ratio(found, 3) == pytest.approx(loop.detector_gain_ratio(found, 3))


def test_sweep_takes_idle_cores_only_where_it_borrows(monkeypatch, tmp_path):
    monkeypatch.delenv("CAHRINGCDR_JOBS", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model_bench.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(model_bench.spice.os, "cpu_count", lambda: 8)
    assert model_bench.sweep_workers(busy=lambda: 20) == 2
    assert model_bench.sweep_workers(busy=lambda: 3) == 5
    assert model_bench.sweep_workers(busy=lambda: 0) == 8
    monkeypatch.setenv("CAHRINGCDR_JOBS", "3")
    assert model_bench.sweep_workers(busy=lambda: 0) == 3
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.delenv("CAHRINGCDR_JOBS")
    assert model_bench.sweep_workers(busy=lambda: 8) == 8
