import json
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402
from sim import spice  # noqa: E402
from channel import transmitter  # noqa: E402
from model import acquisition, plant  # noqa: E402
from training import host  # noqa: E402

DESIGN = ROOT / "build" / "tests" / "parameters_design.json"
LOCK_BANDS = {"tt": 16, "ss": 22, "ff": 15}
DONE_STATUS = plant.DONE | plant.LOCKED | plant.FD_DONE | plant.PRBS_SYNC
FAILED_STATUS = plant.FAILED | plant.CAL_FAIL | plant.NO_REFERENCE << plant.REASON_SHIFT
PASSING = {
    **{case: {"state": 8, "locked": 1, "cal_fail": 0, "band": LOCK_BANDS[corner] + round(100 * (1 - scale)),
              "unknown_bits": 0} for case, (corner, scale) in logic_bench.LOCKS.items()},
    "cal_fail": {"state": 9, "locked": 0, "cal_fail": 1, "reason": 1, "unknown_bits": 0},
    "no_reference": {"state": 9, "locked": 0, "cal_fail": 1, "reason": 6, "unknown_bits": 0, "end_words": 8262,
                     "states": [[17, 1], [34, 2], [51, 2], [8245, 2], [8262, 9]]},
    "reference_stops": {"state": 9, "locked": 0, "cal_fail": 1, "reason": 6, "unknown_bits": 0, "stop_words": 1000,
                        "end_words": 9017, "states": [[986, 2], [1003, 2], [1020, 2], [9000, 2], [9017, 9]]},
    "lock_check_at_start": {"state": 8, "locked": 1, "cal_fail": 0, "unknown_bits": 0, "band_search_us": 4.2,
                            "status_before_start": plant.LOCK_BUSY | plant.FD_BUSY, "status_after_start": plant.FD_BUSY},
    **{case: {"state": 8, "locked": 1, "cal_fail": 0, "band": 9, "end_words": 7123,
              "status": DONE_STATUS | plant.REFUSED, "status_before_write": state | plant.FD_BUSY,
              "status_after_write": state | plant.FD_BUSY | plant.REFUSED, "unknown_bits": 0}
       for case, (_, state, _) in logic_bench.REFUSED_WRITES.items()},
    "reference_stops_in_lock_check": {"state": 9, "locked": 0, "cal_fail": 1, "reason": 6, "unknown_bits": 0,
                                      "stop_words": 5950, "end_words": 14144,
                                      "states": [[5933, 5], [5950, 6], [14127, 6], [14144, 9]],
                                      "status_after_return": FAILED_STATUS | plant.FD_DONE | plant.PRBS_SYNC},
    "div_reset_at_start": {"start_fs": 41_723_788, "div_reset_changes": [[57_601_000, 1], [83_201_000, 0]],
                           "polls": [[98_962_942, 1], [130_486_827, 1], [162_010_711, 2]], "unknown_bits": 0},
    "reset": {"unknown_bits": 0},
    "replay": {"completed": True, "reads": 900, "trace_reads": 900, "mismatches": 0, "unknown_bits": 0},
}


def steps(nearest):
    """Band counts 6 apart with the given band on the target (576)."""
    return [576.0 + 6.0 * (band - nearest) for band in range(32)]


EXPECTED = {**{case: {"band_counts": steps(PASSING[case]["band"])} for case in logic_bench.LOCKS},
            **{case: {"band": 9, "end_words": 7123, "status": DONE_STATUS} for case in logic_bench.REFUSED_WRITES},
            "replay": {"locked": True}, "lock_check_at_start": {"band_search_us": 3.6}}
CASES = len(logic_bench.CASES)


def judged(outcomes):
    return {case: logic_bench.judge(case, outcomes.get(case), EXPECTED.get(case)) for case in logic_bench.CASES}


@pytest.fixture
def lane():
    parameters, heights, _ = host.lane_inputs(DESIGN)
    return plant.Lane(parameters, 4e9, 1, heights)


def held_at(lane, frequency_hz):
    lane.loop.frequency = lambda vctrl=None: frequency_hz
    return lane


# figures
def test_passing_cases_give_no_failures():
    outcomes = {case: dict(found) for case, found in PASSING.items()}
    assert logic_bench.figures(judged(outcomes), outcomes) == {"failures": 0, "cases": CASES, "unknown_outputs": 0,
                                                               "trace_mismatches": 0}


def test_every_failed_check_counts():
    outcomes = {case: dict(found) for case, found in PASSING.items()}
    outcomes["lock_ss"]["band"] = 21
    outcomes["cal_fail"].update(reason=9, state=9)
    outcomes["replay"].update(mismatches=7)
    outcomes["reset"]["unknown_bits"] = 3
    found = logic_bench.figures(judged(outcomes), outcomes)
    assert found == {"failures": 4, "cases": CASES, "unknown_outputs": 3, "trace_mismatches": 7}


def test_a_case_that_did_not_run_fails_and_leaves_its_figure_out():
    outcomes = {case: dict(found) for case, found in PASSING.items()}
    outcomes["reset"] = None
    del outcomes["replay"]
    found = logic_bench.figures(judged(outcomes), outcomes)
    assert found == {"failures": 2, "cases": CASES - 2}


def test_a_crashed_case_counts_as_no_case_and_fails_the_bench(tmp_path, monkeypatch):
    outcomes = {case: dict(found) for case, found in PASSING.items()}
    outcomes["lock_ss_low"] = None
    found = logic_bench.figures(judged(outcomes), outcomes)
    assert found == {"failures": 1, "cases": CASES - 1, "unknown_outputs": 0, "trace_mismatches": 0}
    assert logic_bench.without_result(outcomes) == ["lock_ss_low"]
    monkeypatch.setattr(sys, "argv", ["logic_bench.py", "--out", str(tmp_path)])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic_bench, "check_inputs", lambda: None)
    monkeypatch.setattr(logic_bench, "run", lambda folder, workers: (judged(outcomes), outcomes))
    with pytest.raises(spice.SimulationError, match="lock_ss_low"):
        logic_bench.main()
    outcomes["lock_ss_low"] = dict(PASSING["lock_ss_low"])
    assert logic_bench.main()["cases"] == CASES


def test_a_worker_that_leaves_by_sys_exit_is_logged_as_no_result():
    log = []
    assert logic_bench._attempt(log, sys.exit, 3) is None
    assert len(log) == 1 and "SystemExit" in log[0]


RESULTS = """<testsuites name="results"><testsuite name="all" package="all" tests="1">
<testcase name="logic_case" classname="test_logic" time="1.0">{inside}</testcase></testsuite></testsuites>
"""


@pytest.mark.parametrize("inside, counted", [("<properties/>", True), ('<failure message="x"/>', False),
                                             ('<error message="x"/>', False), ('<skipped message="x"/>', False)])
def test_a_case_counts_only_where_cocotb_reports_it_passed(tmp_path, inside, counted):
    (tmp_path / "result.json").write_text(json.dumps({"case": "reset", "unknown_bits": 0}))
    (tmp_path / "results.xml").write_text(RESULTS.format(inside=inside))
    if counted:
        assert logic_bench.case_outcome(tmp_path) == {"case": "reset", "unknown_bits": 0}
    else:
        with pytest.raises(spice.SimulationError):
            logic_bench.case_outcome(tmp_path)


def test_a_case_without_its_result_or_results_file_fails(tmp_path):
    (tmp_path / "results.xml").write_text(RESULTS.format(inside="<properties/>"))
    with pytest.raises(spice.SimulationError):
        logic_bench.case_outcome(tmp_path)
    (tmp_path / "result.json").write_text(json.dumps({"case": "reset", "unknown_bits": 0}))
    for garbled in ("", "<testsuites>"):
        (tmp_path / "results.xml").write_text(garbled)
        with pytest.raises(spice.SimulationError):
            logic_bench.case_outcome(tmp_path)
    (tmp_path / "results.xml").unlink()
    with pytest.raises(spice.SimulationError):
        logic_bench.case_outcome(tmp_path)


def failed_checks(case, **changes):
    outcome = {**PASSING[case], **changes}
    return [name for name, passed in logic_bench.judge(case, outcome, EXPECTED.get(case)) if not passed]


# the first window is asked for about 50 words after start, so the failure comes 8192 to 8292 words after it
@pytest.mark.parametrize("end_words, passed", [(8262, True), (8192, True), (8292, True), (8191, False),
                                               (8293, False), (4146, False), (16434, False), (None, False)])
def test_no_reference_fails_within_the_limit(end_words, passed):
    states = [[17, 1], [34, 2], [end_words or 51, 9]]
    failed = failed_checks("no_reference", end_words=end_words, states=states)
    assert failed == ([] if passed else ["cal_fail within the limit of words"])


# 8192 words after the stop, less up to 1024 words counted before it, and a poll late
@pytest.mark.parametrize("end_words, passed", [(9017, True), (1000 + 7168, True), (1000 + 8224, True),
                                               (1000 + 7167, False), (1000 + 8225, False), (1000 + 4096, False),
                                               (1000 + 16384, False)])
def test_reference_stop_fails_within_the_limit(end_words, passed):
    states = [[986, 2], [1003, 2], [end_words, 9]]
    failed = failed_checks("reference_stops", end_words=end_words, states=states)
    assert failed == ([] if passed else ["cal_fail within the limit of words"])


def test_reference_stop_case_without_its_stop_fails():
    assert "cal_fail within the limit of words" in failed_checks("reference_stops", stop_words=None)


@pytest.mark.parametrize("case", ["no_reference", "reference_stops"])
def test_reference_cases_need_reason_6_in_the_band_search(case):
    assert failed_checks(case, reason=10) == ["reason no reference"]
    assert failed_checks(case, reason=5) == ["reason no reference"]
    assert failed_checks(case, state=2, cal_fail=0, reason=0) == ["state failed", "cal_fail", "reason no reference"]
    states = [[17, 1], [1003, 2], [5000, 3], [8245, 3], [PASSING[case]["end_words"], 9]]
    assert failed_checks(case, states=states) == ["in band search until the failure"]
    assert failed_checks(case, states=[]) == ["in band search until the failure"]


def test_reference_stop_must_come_in_the_band_search():
    states = [[986, 1], [1020, 2], [9000, 2], [9017, 9]]
    assert failed_checks("reference_stops", states=states) == ["in band search until the failure"]


@pytest.mark.parametrize("band_search_us, passed", [(3.6, True), (2.0, True), (4.85, True), (4.86, False),
                                                    (13.0, False), (None, False)])
def test_lock_check_at_start_leaves_the_band_search_in_time(band_search_us, passed):
    failed = failed_checks("lock_check_at_start", band_search_us=band_search_us)
    assert failed == ([] if passed else ["band search as quick as without the lock check"])


def test_lock_check_at_start_needs_the_figure_without_it():
    outcome = PASSING["lock_check_at_start"]
    checks = dict(logic_bench.judge("lock_check_at_start", outcome, {"band_search_us": None}))
    assert not checks["band search as quick as without the lock check"]


def test_lock_check_at_start_must_run_before_and_stop_at_start():
    assert failed_checks("lock_check_at_start", status_before_start=plant.FD_BUSY) == ["lock check running at start"]
    assert failed_checks("lock_check_at_start", status_after_start=plant.LOCK_BUSY) == ["lock check stopped by start"]
    assert failed_checks("lock_check_at_start", status_after_start=None) == ["lock check stopped by start"]
    assert failed_checks("lock_check_at_start", state=9, locked=0, cal_fail=1, reason=10) == \
        ["state done", "locked", "no cal_fail"]


def test_refused_writes_cover_both_steps_and_every_request():
    cases = logic_bench.REFUSED_WRITES
    assert sorted((write, state) for write, state, _ in cases.values()) == sorted(
        (write, state) for write in ("lock_check", "quarter_window", "double_window")
        for state in (plant.BAND_SEARCH, plant.FREQUENCY_PUMP))
    assert all((probe is None) == (state == plant.FREQUENCY_PUMP) for _, state, probe in cases.values())


REFUSED = list(logic_bench.REFUSED_WRITES)
WRITTEN = "written while the sequencer measured in its step"
FLAGGED = "refused request flagged until the end"
SAME_BAND = "band of the run without the write"
SAME_END = "done at the same poll as without the write"


@pytest.mark.parametrize("case", REFUSED)
@pytest.mark.parametrize("changes, failed", [
    ({"band": 8}, [SAME_BAND]), ({"band": 10}, [SAME_BAND]), ({"band": None}, [SAME_BAND]),
    ({"end_words": 7106}, [SAME_END]), ({"end_words": 7140}, [SAME_END]), ({"end_words": None}, [SAME_END]),
    ({"status": DONE_STATUS}, [FLAGGED]), ({"status_before_write": plant.KVCO | plant.FD_BUSY}, [WRITTEN]),
    ({"status_before_write": None}, [WRITTEN]),
    ({"state": 9, "locked": 0, "cal_fail": 1}, ["state done", "locked", "no cal_fail"]),
    ({"unknown_bits": 2}, ["known pins"])])
def test_refused_write_must_leave_the_run_as_it_was(case, changes, failed):
    assert failed_checks(case, **changes) == failed


@pytest.mark.parametrize("case", REFUSED)
def test_refused_write_in_another_step_or_without_a_window_or_flag_fails(case):
    _, state, _ = logic_bench.REFUSED_WRITES[case]
    assert failed_checks(case, status_after_write=plant.KVCO | plant.FD_BUSY | plant.REFUSED) == [WRITTEN]
    assert failed_checks(case, status_before_write=state) == [WRITTEN]
    assert failed_checks(case, status_after_write=state | plant.FD_BUSY) == [FLAGGED]
    assert failed_checks(case, status_after_write=None) == [WRITTEN, FLAGGED]


@pytest.mark.parametrize("case", REFUSED)
def test_refused_write_needs_the_run_without_it(case):
    assert failed_checks(case) == []
    checks = dict(logic_bench.judge(case, PASSING[case], {"band": 9, "end_words": 7123,
                                                          "status": DONE_STATUS | plant.REFUSED}))
    assert [name for name, passed in checks.items() if not passed] == ["no flag without the write"]
    checks = dict(logic_bench.judge(case, PASSING[case], None))
    assert [name for name, passed in checks.items() if not passed] == ["no flag without the write", SAME_BAND,
                                                                       SAME_END]


STOPPED = "lock detector stopped"
LANDED = "window landed after the return"
UNLOCKED = "cal_fail and not locked after the return"


@pytest.mark.parametrize("after, failed", [
    (FAILED_STATUS | plant.FD_DONE, []), (FAILED_STATUS | plant.FD_DONE | plant.LOCK_BUSY, [STOPPED]),
    (FAILED_STATUS | plant.FD_DONE | plant.LOCKED, [UNLOCKED]), (FAILED_STATUS | plant.FD_BUSY, [LANDED]),
    (FAILED_STATUS, [LANDED]), (plant.FAILED | plant.FD_DONE, [UNLOCKED]), (None, [LANDED, STOPPED, UNLOCKED])])
def test_lock_check_stays_stopped_when_the_reference_returns(after, failed):
    assert failed_checks("reference_stops_in_lock_check", status_after_return=after) == failed


# 8192 words from the wait for the lock, which began up to 24 words before the stop, and a poll late
@pytest.mark.parametrize("end_words, passed", [(14144, True), (5950 + 8168, True), (5950 + 8216, True),
                                               (5950 + 8167, False), (5950 + 8217, False), (5950 + 4096, False),
                                               (5950 + 16384, False), (None, False)])
def test_lock_check_failure_comes_within_the_limit(end_words, passed):
    failed = failed_checks("reference_stops_in_lock_check", end_words=end_words)
    assert failed == ([] if passed else ["cal_fail within the limit of words"])


def test_reference_must_stop_in_the_lock_check():
    states = [[3100, 4], [3117, 4], [11300, 4], [11317, 9]]
    assert failed_checks("reference_stops_in_lock_check", states=states) == ["in the lock check until the failure"]
    assert "cal_fail within the limit of words" in failed_checks("reference_stops_in_lock_check", stop_words=None)
    assert failed_checks("reference_stops_in_lock_check", reason=14) == ["reason no reference"]


PULSE = "one pulse after start"
LONG = "four reference cycles long"
EARLY = "over before the band search"


@pytest.mark.parametrize("changes, failed", [
    ([[57_601_000, 1], [83_201_000, 0]], []), ([], [PULSE, LONG, EARLY]), (None, [PULSE, LONG, EARLY]),
    ([[57_601_000, 1], [76_801_000, 0]], [LONG]), ([[57_601_000, 1], [89_601_000, 0]], [LONG]),
    ([[32_001_000, 1], [57_601_000, 0]], [PULSE]), ([[57_601_000, 1]], [PULSE, LONG, EARLY]),
    ([[57_601_000, 1], [83_201_000, 0], [96_001_000, 1], [121_601_000, 0]], [PULSE, LONG, EARLY]),
    ([[140_801_000, 1], [166_401_000, 0]], [EARLY])])
def test_div_reset_pulses_once_in_the_reset_step(changes, failed):
    assert failed_checks("div_reset_at_start", div_reset_changes=changes) == failed


def test_div_reset_case_needs_the_band_search():
    polls = [[98_962_942, 1], [130_486_827, 1]]
    assert failed_checks("div_reset_at_start", polls=polls) == [EARLY]
    assert failed_checks("div_reset_at_start", start_fs=None) == [PULSE]


def test_reference_returns_on_its_grid(lane):
    frequency = 4e9
    schedule = plant.Schedule(held_at(lane, frequency), reference_stop_fs=10_000_000)
    events = events_until(schedule, 20_000_000)
    assert [event.time_fs for event in events if event.reference] == [6_400_000]
    schedule.reference_return_fs = 30_000_000
    events = events_until(schedule, 40_000_000)
    assert [event.time_fs for event in events if event.reference] == [32_000_000, 38_400_000]
    assert sum(event.rise for event in events) == round(20e-9 * frequency / 8)

    # moved while it runs: stopped from now, and back at a time already past, on the next edge of the grid
    schedule.reference_stop_fs, schedule.reference_return_fs = events[-1].time_fs, math.inf
    events = events_until(schedule, 60_000_000)
    assert not any(event.reference for event in events)
    schedule.reference_return_fs = 50_000_000
    events = events_until(schedule, 71_000_000)
    times = [event.time_fs for event in events]
    assert [time for time, event in zip(times, events) if event.reference] == [64_000_000, 70_400_000]
    assert times == sorted(set(times))


def test_a_lock_without_band_counts_fails():
    checks = dict(logic_bench.judge("lock_tt", PASSING["lock_tt"], None))
    assert not checks["band nearest the target within a count"] and checks["locked"]


@pytest.mark.parametrize("counts", [[567.0, 574.5, 578.0, 584.0], [584.0, 578.0, 574.5, 567.0]])
def test_band_within_a_count_of_the_nearest(counts):
    # the nearest is 1.5 counts off; the band 2 counts off on the other side is kept, one 8 or 9 off is not
    nearest = counts.index(574.5)
    other = counts.index(578.0)
    assert logic_bench.near_band(nearest, counts, target=576)
    assert logic_bench.near_band(other, counts, target=576)
    assert not logic_bench.near_band(counts.index(567.0), counts, target=576)
    assert not logic_bench.near_band(counts.index(584.0), counts, target=576)


def test_band_counts_reach_the_target_near_the_middle_band():
    counts = logic_bench.band_counts("tt")
    assert len(counts) == 32 and all(later > earlier for earlier, later in zip(counts, counts[1:]))
    assert counts[0] < plant.target_count(4e9) < counts[-1]


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_band_counts_follow_the_scale_of_the_bands(scale):
    # 576 counts at 4 GHz, so a band 1% off moves by 5.76 counts
    counts = logic_bench.band_counts("tt")
    assert logic_bench.band_counts("tt", scale) == pytest.approx([scale * count for count in counts])
    assert plant.target_count(4e9) == 576


def test_lock_cases_cover_every_corner_at_one_percent_either_way():
    assert sorted(logic_bench.LOCKS.values()) == sorted((corner, scale) for corner in ("tt", "ss", "ff")
                                                         for scale in (0.99, 1.0, 1.01))
    job = logic_bench.lock_job("ss", 0.99)
    parameters, _, _ = host.lane_inputs(logic_bench.corner_file("ss"))
    assert job["band_scale"] == 0.99 and job["hold_span"] == host.hold_span_mv(parameters) == 135


def test_missing_or_garbled_band_fails():
    assert not logic_bench.near_band(None, [576.0, 600.0], target=576)
    assert not logic_bench.near_band(5, [576.0, 600.0], target=576)
    assert not logic_bench.near_band(0, [], target=576)


# inputs
def test_missing_corner_input_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "corner_file", lambda corner: tmp_path / f"logic_{corner}.json")
    with pytest.raises(spice.SimulationError):
        logic_bench.check_inputs()


def test_corner_input_from_elsewhere_fails(tmp_path, monkeypatch):
    data = json.loads(logic_bench.corner_file("tt").read_text())
    del data["generator"]
    (tmp_path / "logic_tt.json").write_text(json.dumps(data))
    monkeypatch.setattr(logic_bench, "corner_file", lambda corner: tmp_path / f"logic_{corner}.json")
    with pytest.raises(spice.SimulationError):
        logic_bench.check_inputs()


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    with pytest.raises(spice.SimulationError, match="iverilog"):
        logic_bench.check_inputs()


def test_corner_inputs_carry_the_lane_and_eye_heights():
    for corner in logic_bench.CORNERS:
        data = json.loads(logic_bench.corner_file(corner).read_text())
        assert data["generator"] == "tb/make_corners.py" and data["corner"]["name"] == corner
        assert "pulses" not in data and len(data["eye_height_v"]) == 8
        assert all(0 < height < 1 for height in data["eye_height_v"])


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0.1 read 4 0\n0.2 poke 4 0\n")
    with pytest.raises(ValueError):
        plant.read_trace(path)
    path.write_text("")
    with pytest.raises(ValueError):
        plant.read_trace(path)


# schedule
def events_until(schedule, end_fs):
    """Events up to the first at or after end_fs, which is included."""
    found = [schedule.next()]
    while found[-1].time_fs < end_fs:
        found.append(schedule.next())
    return found


def test_word_edges_at_a_known_frequency(lane):
    frequency = 4.1e9
    events = events_until(plant.Schedule(held_at(lane, frequency)), 20_000_000)
    rises = [event.time_fs for event in events if event.rise]
    falls = [event.time_fs for event in events if event.fall]
    references = [event.time_fs for event in events if event.reference]
    assert rises[:4] == [round(8 * k / frequency / plant.FS) for k in range(1, 5)]
    assert falls[:3] == [round((8 * k - 4) / frequency / plant.FS) for k in range(2, 5)]
    assert references == [6_400_000, 12_800_000, 19_200_000]
    times = [event.time_fs for event in events]
    assert times == sorted(set(times))
    assert all(event.rst_n == (event.time_fs >= 20_000_000) for event in events)


@pytest.mark.parametrize("offset_fs, merged", [(0, True), (1_500, True), (-1_500, True), (3_000, False)])
def test_coincident_edges_are_one_event(lane, offset_fs, merged):
    # the fourth rise lands offset_fs after the first reference edge
    frequency = 32 / ((6_400_000 + offset_fs) * plant.FS)
    events = events_until(plant.Schedule(held_at(lane, frequency)), 7_500_000)
    near = [event for event in events if abs(event.time_fs - 6_400_000) <= 5_000]
    if merged:
        assert len(near) == 1 and near[0].rise and near[0].reference and near[0].time_fs == 6_400_000
    else:
        assert len(near) == 2 and near[0].reference and near[1].rise and not near[1].reference
        assert near[1].time_fs == 6_403_000


def test_no_word_edge_while_div_reset_is_high(lane):
    frequency = 4e9
    schedule = plant.Schedule(held_at(lane, frequency))
    events = events_until(schedule, 12_800_000)
    assert events[-1].reference and events[-1].time_fs == 12_800_000
    lane.apply(lane.pins | {"div_reset": 1})
    held = events_until(schedule, 38_400_000)
    assert all(event.reference and not (event.rise or event.fall) for event in held)
    assert [event.time_fs for event in held] == [19_200_000, 25_600_000, 32_000_000, 38_400_000]
    lane.apply(lane.pins | {"div_reset": 0})
    released = events_until(schedule, 45_000_000)
    words = [event for event in released if event.rise or event.fall]
    # the clock stopped high, so it falls 4 cycles after the release and rises at 8
    assert words[0].fall and words[0].time_fs == 38_400_000 + round(4 / frequency / plant.FS)
    assert words[1].rise and words[1].time_fs == 38_400_000 + round(8 / frequency / plant.FS)


def test_word_edges_follow_the_vco_cycles(lane):
    # a pumped VCO: every rise sits at a multiple of 8 cycles from the start, whatever the frequency did
    lane.apply(lane.pins | {"hold": 0, "fup": 1})
    schedule = plant.Schedule(lane)
    for event in events_until(schedule, 200_000_000):
        if event.rise:
            assert lane.loop.cycles == pytest.approx(8 * round(lane.loop.cycles / 8), abs=1e-4)
    assert lane.loop.frequency() > 4.0e9 * 1.001


# data
def test_open_eye_gives_the_prbs_continued(lane):
    lane.loop.phase = 0.0
    bits = []
    for _ in range(40):
        byte = lane.byte()
        bits += [(byte >> bit) & 1 for bit in range(8)]
    assert bits == transmitter.prbs7(320, 0x7F)


def test_sampling_beyond_the_limit_flips_bits(lane):
    lane.loop.phase = 0.45 * math.pi
    bits = []
    for _ in range(100):
        byte = lane.byte()
        bits += [(byte >> bit) & 1 for bit in range(8)]
    flipped = sum(a != b for a, b in zip(bits, transmitter.prbs7(800, 0x7F)))
    assert 300 < flipped < 500


def test_same_seed_same_words():
    parameters, heights, _ = host.lane_inputs(DESIGN)
    runs = []
    for heights in ([0.0] * 8, [0.0] * 8, [1.0] * 8):
        lane = plant.Lane(parameters, 4e9, 5, heights)
        lane.loop.phase = 0.0
        runs.append([lane.byte() for _ in range(64)])
    assert runs[0] == runs[1] != runs[2]


def test_modal_filter_step_matches_the_exponential():
    parameters, _, _ = host.lane_inputs(DESIGN)
    fast, exact = plant.Analog(parameters), acquisition.Acquisition(parameters)
    for dt in (3e-13, 1e-9, 6.4e-9):
        for fast_part, exact_part in zip(fast._discrete(dt), exact._discrete(dt)):
            scale = numpy.max(numpy.abs(exact_part))
            assert numpy.max(numpy.abs(numpy.subtract(fast_part, exact_part))) < 1e-9 * scale
