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
    return parameters.load(ROOT / "tests" / "cases" / "parameters_design.json")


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


def test_figures_carry_the_detector_gain_ratio():
    case = design()
    case.pump["kpd_a_per_rad"][3] = case.pump["current_a"][3] / (2 * np.pi)
    found = model_bench.figures(case, trained(case), _Transfer(), _Bathtub())
    assert found["kpd_ratio"] == pytest.approx(1.0)
    assert found["lock_us"] == 12.0


def test_figures_leave_out_lock_rows_after_cal_fail():
    case = design()
    failed = trained(case) | {"cal_fail": True, "locked": False, "reason": 3}
    found = model_bench.figures(case, failed, _Transfer(), _Bathtub())
    assert "lock_us" not in found and "sweep_us" not in found
    assert found["training_reason"] == 3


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
    found = model_bench.figures(case, failed, None, _Bathtub())
    assert found["kpd_ratio"] < 0
    assert not {"bandwidth_mhz", "peaking_db", "jtol_uipp", "lock_us"} & set(found)



@pytest.mark.parametrize("gain", [-9.0e-7, 9.0e-7])
def test_a_pump_without_unit_current_is_judged_on_the_design_current(gain):
    import math
    import pdcp
    found = design()
    found.pump["current_a"][3] = -3e-12
    found.pump["kpd_a_per_rad"][3] = gain
    ratio = model_bench.detector_gain_ratio(found, 3)
    assert ratio == pytest.approx(gain / (pdcp.design_current(3) / (2 * math.pi)))
    assert (ratio < 0) == (gain < 0)


def test_a_pump_with_unit_current_keeps_the_measured_ratio():
    from model import loop
    found = design()
    assert model_bench.detector_gain_ratio(found, 3) == pytest.approx(loop.detector_gain_ratio(found, 3))
