import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# detailed router
def test_route_violations_are_the_last_iteration():
    assert flow_bench.route_violations(case("flow_route.log")) == 3


def test_route_without_a_count_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ValueError):
        flow_bench.route_violations(log)


def test_unfinished_route_fails():
    log = case("flow_route.log").split("[INFO DRT-0198]")[0]
    with pytest.raises(ValueError):
        flow_bench.route_violations(log)


# slacks
def test_slacks_in_ps_become_ns():
    setup, hold = flow_bench.worst_slacks(case("flow_timing_ps.log"))
    assert setup == pytest.approx(-0.04125)
    assert hold == pytest.approx(0.0178)


def test_slacks_in_ns_in_either_order():
    setup, hold = flow_bench.worst_slacks(case("flow_timing_ns.log"))
    assert setup == pytest.approx(0.3)
    assert hold == pytest.approx(-0.012)


def test_missing_hold_slack_fails():
    report = case("flow_timing_ps.log").replace("worst slack min 17.80\n", "")
    with pytest.raises(ValueError):
        flow_bench.worst_slacks(report)


def test_garbled_slack_fails():
    report = case("flow_timing_ps.log").replace("-41.25", "-4x.25")
    with pytest.raises(ValueError):
        flow_bench.worst_slacks(report)


def test_unconstrained_slack_fails():
    report = case("flow_timing_ps.log").replace("-41.25", "INF")
    with pytest.raises(ValueError):
        flow_bench.worst_slacks(report)


def test_slacks_without_a_unit_fail():
    report = case("flow_timing_ps.log").replace(" time 1ps\n", "")
    with pytest.raises(ValueError):
        flow_bench.worst_slacks(report)


# derate
def test_global_derate():
    assert flow_bench.derate_pct(case("flow_applied.sdc")) == pytest.approx(5.0)


def test_derate_is_the_smallest_of_cells_and_nets():
    sdc = case("flow_applied_split.sdc")
    assert flow_bench.derate_pct(sdc) == pytest.approx(3.0)
    swapped = (sdc.replace("-cell_delay -early", "-early_cell").replace("-net_delay -early", "-cell_delay -early")
               .replace("-early_cell", "-net_delay -early"))
    assert flow_bench.derate_pct(swapped) == pytest.approx(3.0)
    late = sdc.replace("0.9700", "0.9000").replace("1.0600", "1.0400")
    assert flow_bench.derate_pct(late) == pytest.approx(4.0)


def test_one_sided_derate_counts_as_none():
    sdc = case("flow_applied.sdc").replace("set_timing_derate -early 0.9500\n", "")
    assert flow_bench.derate_pct(sdc) == 0.0


def test_derate_on_some_cells_fails():
    sdc = case("flow_applied.sdc") + "set_timing_derate -early 0.9000 [get_cells {u1}]\n"
    with pytest.raises(ValueError):
        flow_bench.derate_pct(sdc)


def test_constraints_without_a_clock_fail():
    sdc = "\n".join(line for line in case("flow_applied.sdc").splitlines() if "create_clock" not in line)
    with pytest.raises(ValueError):
        flow_bench.derate_pct(sdc)


# final report
def test_cell_count_and_area():
    assert flow_bench.final_area(case("flow_final.log")) == (376, pytest.approx(50.35))


def test_final_report_without_cells_fails():
    with pytest.raises(ValueError):
        flow_bench.final_area(case("flow_final.log").replace("Total", "Sum"))


def test_word_period_in_ps_and_ns():
    sdc = "create_clock -name clk_ref -period 6400.0000 [get_ports {clk_ref}]\n" \
          "create_clock -name clk_word -period 1342.0000 [get_ports {clk_word}]\n"
    assert flow_bench.clock_period_ns(sdc, 1e-3) == pytest.approx(1.342)
    assert flow_bench.clock_period_ns(sdc.replace("1342.0000", "1.342"), 1.0) == pytest.approx(1.342)
    assert flow_bench.clock_period_ns(sdc, 1e-3, "clk_ref") == pytest.approx(6.4)


def test_word_period_of_the_written_constraints():
    sdc = (CASES / "flow_applied.sdc").read_text()
    assert flow_bench.clock_period_ns(sdc, 1e-3) == pytest.approx(1.342)


def test_missing_or_doubled_word_clock_fails():
    with pytest.raises(ValueError):
        flow_bench.clock_period_ns("create_clock -name clk_ref -period 6400 [get_ports {clk_ref}]\n", 1e-3)
    line = "create_clock -name clk_word -period 1342 [get_ports {clk_word}]\n"
    with pytest.raises(ValueError):
        flow_bench.clock_period_ns(line + line, 1e-3)


def test_the_flow_takes_twice_a_share_among_busy_benches_and_the_idle_cores_alone(monkeypatch, tmp_path):
    monkeypatch.delenv("CAHRINGCDR_JOBS", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow_bench.os, "cpu_count", lambda: 8)
    assert flow_bench.flow_threads(busy=lambda: 20) == 4
    assert flow_bench.flow_threads(busy=lambda: 3) == 5
    assert flow_bench.flow_threads(busy=lambda: 0) == 8
    monkeypatch.setenv("CAHRINGCDR_JOBS", "1")
    assert flow_bench.flow_threads(busy=lambda: 0) == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.delenv("CAHRINGCDR_JOBS")
    assert flow_bench.flow_threads(busy=lambda: 0) == 8
