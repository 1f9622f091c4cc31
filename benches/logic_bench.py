"""The logic bench: the RTL under cocotb on Icarus with the lane's model in the loop.

It works in $SIGNOFF_DIR, or in --out by hand, and prints failures, cases, unknown_outputs and trace_mismatches.
A case that crashes or is skipped counts as a failed check, and the bench then exits non-zero.
"""

import argparse
import concurrent.futures
import importlib.util
import json
import multiprocessing
import os
import shutil
import sys
import traceback
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
for path in (ROOT / "benches", ROOT, TB):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))
from sim import spice  # noqa: E402
from model import plant  # noqa: E402
from training import host  # noqa: E402

CORNERS = ("tt", "ss", "ff")
# the sequencer's lock at each corner's own point and with every band's frequency 1% low and 1% high
LOCKS = {f"lock_{corner}{suffix}": (corner, scale) for corner in CORNERS
         for suffix, scale in (("", 1.0), ("_low", 0.99), ("_high", 1.01))}
# clk_ref held low from reset, clk_ref stopping in the band search, and a lock check running at start
REFERENCE_CASES = ("no_reference", "reference_stops", "lock_check_at_start")
# A write of lock_check or fd_start while the sequencer measures, at tt: in the band search during the window of its
# probe-th band (the first is 0), or in the frequency pump during its first double window. Probe 3 is the search's
# first normal window and probe 4 its last. Each case must end as lock_tt does.
REFUSED_WRITES = {
    "lock_check_in_band_search": ("lock_check", plant.BAND_SEARCH, 3),
    "quarter_window_in_band_search": ("quarter_window", plant.BAND_SEARCH, 3),
    "double_window_in_band_search": ("double_window", plant.BAND_SEARCH, 4),
    "lock_check_in_pump": ("lock_check", plant.FREQUENCY_PUMP, None),
    "quarter_window_in_pump": ("quarter_window", plant.FREQUENCY_PUMP, None),
    "double_window_in_pump": ("double_window", plant.FREQUENCY_PUMP, None),
}
# clk_ref stopping in the lock check and returning after the failure, and the divider's reset after a start
SEQUENCER_CASES = ("reference_stops_in_lock_check", "div_reset_at_start")
CASES = (*LOCKS, "cal_fail", *REFERENCE_CASES, *REFUSED_WRITES, *SEQUENCER_CASES, "reset", "replay")
TOP = "logic_top"
TOOLS = ("iverilog", "vvp")
MAX_WORKERS = 2
TARGET_HZ = 4e9

# the unreachable target: 3 % above the top band's highest tuning point, in counts of a normal window
ABOVE_TOP = 1.03

# The sequencer gives up with reason 6 after 8192 words without a landing. Without clk_ref from reset its first
# window is asked for about 50 words after start, and a poll sees the failure up to 17 words late. Where clk_ref
# stops, the count began at the last landing or window request before, at most one normal window and its
# crossings earlier (about 820 words at the top band).
SILENT_WORDS = 8192
NO_REFERENCE_WORDS = (SILENT_WORDS, SILENT_WORDS + 100)
STOPPED_WORDS = (SILENT_WORDS - 1024, SILENT_WORDS + 32)
# from the program's start, within the tt sequencer's band search
REFERENCE_STOP_US = 2.0
# a lock check running at start delays the band search by at most its window (1.152 us), that window's crossings
# (four reference cycles) and two polls
LOCK_CHECK_DELAY_US = 1.25
# The sequencer counts silent words from its wait for the lock, which begins up to a poll and the few edges of its
# lock request before the poll that stops clk_ref, and a poll sees the failure up to 17 words late.
LOCK_STOP_WORDS = (SILENT_WORDS - 24, SILENT_WORDS + 24)
DIV_RESET_FS = 4 * plant.REFERENCE_PERIOD_FS


def corner_file(corner):
    return ROOT / "tests" / "cases" / f"logic_{corner}.json"


def sources():
    return [TB / "logic_top.sv"] + sorted((ROOT / "rtl").glob("*.sv"))


def check_inputs():
    """Raises SimulationError for a missing tool or input, which no case could stand in for."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise spice.SimulationError(f"not on PATH: {', '.join(missing)}")
    for corner in CORNERS:
        path = corner_file(corner)
        if not path.exists():
            raise spice.SimulationError(f"missing corner input {path}")
        data = json.loads(path.read_text())
        if data.get("generator") != "tb/make_corners.py":
            raise spice.SimulationError(f"{path} was not written by tb/make_corners.py")
        host.lane_inputs(path)
    if importlib.util.find_spec("cocotb_tools") is None:
        raise spice.SimulationError("cocotb is not installed")
    for path in (ROOT / "rtl" / "cdr_logic.sv", ROOT / "model" / "logic.py"):
        if not path.exists():
            raise spice.SimulationError(f"missing {path.relative_to(ROOT)}")


# checks
def judge(case, outcome, expected=None):
    """(check, passed) pairs of one case from what its simulation found; outcome None for a case that did not run.

    expected holds the lock cases' band, the replay's training result, for the lock check at start lock_tt's time
    from start to the end of the band search, and for a refused write lock_tt's band, words to done and status.
    """
    expected = expected or {}
    if outcome is None:
        return [("ran", False)]
    checks = [("ran", True)]
    if case in LOCKS:
        checks += [("state done", outcome.get("state") == plant.DONE), ("locked", outcome.get("locked") == 1),
                   ("no cal_fail", outcome.get("cal_fail") == 0),
                   ("band nearest the target within a count", near_band(outcome.get("band"), expected.get("band_counts"))),
                   ("known pins", outcome.get("unknown_bits", 1) == 0)]
    elif case == "cal_fail":
        checks += [("state failed", outcome.get("state") == plant.FAILED), ("cal_fail", outcome.get("cal_fail") == 1),
                   ("reason above the top band", outcome.get("reason") == 1),
                   ("not locked", outcome.get("locked") == 0),
                   ("known pins", outcome.get("unknown_bits", 1) == 0)]
    elif case in ("no_reference", "reference_stops"):
        states = outcome.get("states") or []
        stop = 0 if case == "no_reference" else outcome.get("stop_words")
        end = outcome.get("end_words")
        lowest, highest = NO_REFERENCE_WORDS if case == "no_reference" else STOPPED_WORDS
        allowed = {plant.RESET, plant.BAND_SEARCH} if case == "no_reference" else {plant.BAND_SEARCH}
        # the polls from the last one before the stop to the last one before the failure
        before = [index for index, (words, _) in enumerate(states) if stop is not None and words < stop]
        searching = [state for _, state in states[before[-1] if before else 0:-1]]
        checks += [("state failed", outcome.get("state") == plant.FAILED), ("cal_fail", outcome.get("cal_fail") == 1),
                   ("reason no reference", outcome.get("reason") == plant.NO_REFERENCE),
                   ("not locked", outcome.get("locked") == 0),
                   ("in band search until the failure", bool(searching) and searching[-1] == plant.BAND_SEARCH
                    and set(searching) <= allowed),
                   ("cal_fail within the limit of words", stop is not None and end is not None
                    and lowest <= end - stop <= highest),
                   ("known pins", outcome.get("unknown_bits", 1) == 0)]
    elif case == "lock_check_at_start":
        before, after = outcome.get("status_before_start"), outcome.get("status_after_start")
        took, alone = outcome.get("band_search_us"), expected.get("band_search_us")
        checks += [("lock check running at start", before is not None and bool(before & plant.LOCK_BUSY)),
                   ("lock check stopped by start", after is not None and not after & plant.LOCK_BUSY),
                   ("state done", outcome.get("state") == plant.DONE), ("locked", outcome.get("locked") == 1),
                   ("no cal_fail", outcome.get("cal_fail") == 0),
                   ("band search as quick as without the lock check",
                    took is not None and alone is not None and took <= alone + LOCK_CHECK_DELAY_US),
                   ("known pins", outcome.get("unknown_bits", 1) == 0)]
    elif case in REFUSED_WRITES:
        _, state, _ = REFUSED_WRITES[case]
        before, after, status = (outcome.get(name) for name in ("status_before_write", "status_after_write", "status"))
        alone = expected.get("status")
        checks += [("written while the sequencer measured in its step", before is not None and after is not None
                    and before & plant.STATE_MASK == after & plant.STATE_MASK == state
                    and bool(before & plant.FD_BUSY)),
                   ("refused request flagged until the end", after is not None and status is not None
                    and bool(after & status & plant.REFUSED)),
                   ("no flag without the write", alone is not None and not alone & plant.REFUSED),
                   ("state done", outcome.get("state") == plant.DONE), ("locked", outcome.get("locked") == 1),
                   ("no cal_fail", outcome.get("cal_fail") == 0),
                   ("band of the run without the write", outcome.get("band") is not None
                    and outcome.get("band") == expected.get("band")),
                   ("done at the same poll as without the write", outcome.get("end_words") is not None
                    and outcome.get("end_words") == expected.get("end_words")),
                   ("known pins", outcome.get("unknown_bits", 1) == 0)]
    elif case == "reference_stops_in_lock_check":
        states = [state for _, state in outcome.get("states") or []]
        stop, end, after = outcome.get("stop_words"), outcome.get("end_words"), outcome.get("status_after_return")
        lowest, highest = LOCK_STOP_WORDS
        checks += [("state failed", outcome.get("state") == plant.FAILED), ("cal_fail", outcome.get("cal_fail") == 1),
                   ("reason no reference", outcome.get("reason") == plant.NO_REFERENCE),
                   ("in the lock check until the failure", len(states) > 1 and states[-2] == plant.LOCK_CHECKING),
                   ("cal_fail within the limit of words", stop is not None and end is not None
                    and lowest <= end - stop <= highest),
                   ("window landed after the return", after is not None and bool(after & plant.FD_DONE)
                    and not after & plant.FD_BUSY),
                   ("lock detector stopped", after is not None and not after & plant.LOCK_BUSY),
                   ("cal_fail and not locked after the return", after is not None and bool(after & plant.CAL_FAIL)
                    and not after & plant.LOCKED),
                   ("known pins", outcome.get("unknown_bits", 1) == 0)]
    elif case == "div_reset_at_start":
        changes, start = outcome.get("div_reset_changes"), outcome.get("start_fs")
        searching = [time for time, state in outcome.get("polls") or [] if state == plant.BAND_SEARCH]
        pulse = changes is not None and len(changes) == 2 and [level for _, level in changes] == [1, 0]
        checks += [("one pulse after start", pulse and start is not None and changes[0][0] > start),
                   ("four reference cycles long", pulse and changes[1][0] - changes[0][0] == DIV_RESET_FS),
                   ("over before the band search", pulse and bool(searching) and changes[1][0] < searching[0]),
                   ("known pins", outcome.get("unknown_bits", 1) == 0)]
    elif case == "reset":
        checks += [("known outputs", outcome.get("unknown_bits", 1) == 0)]
    elif case == "replay":
        checks += [("training locked on the model", bool(expected.get("locked"))),
                   ("whole trace", outcome.get("completed") is True
                    and outcome.get("reads") == outcome.get("trace_reads")),
                   ("reads match", outcome.get("mismatches", 1) == 0),
                   ("known pins", outcome.get("unknown_bits", 1) == 0)]
    else:
        raise ValueError(f"unknown case {case!r}")
    return checks


def near_band(band, counts, target=None):
    """Whether band's count at the middle hold lies within one count of the nearest band's distance from the
    target. The frequency detector reads each band to within a count, so two bands about as far from the target
    either side may each be kept, and the training code and the sequencer, whose windows start at other
    moments, may keep different ones."""
    target = plant.target_count(TARGET_HZ) if target is None else target
    if band is None or not counts or not 0 <= band < len(counts):
        return False
    distances = [abs(count - target) for count in counts]
    return distances[band] <= min(distances) + 1.0


def band_counts(corner, scale=1.0):
    """Count of a normal window at the middle hold for every band of the corner's parameters, with every band's
    frequency scaled by scale."""
    parameters, _, _ = host.lane_inputs(corner_file(corner))
    middle = float(parameters.hold_v["middle"])
    return [scale * float(parameters.frequency(band, middle)) / plant.DIVISION * plant.WINDOWS[0] / plant.REFERENCE_HZ
            for band in range(len(parameters.vco["frequency_hz"]))]


def lock_job(corner, scale):
    """The lock case's job: the corner file, the scale on its bands and the hold span that software writes."""
    parameters, _, _ = host.lane_inputs(corner_file(corner))
    return {"case": "lock", "corner": str(corner_file(corner)), "band_scale": scale,
            "hold_span": host.hold_span_mv(parameters)}


def figures(judged, outcomes):
    """The printed figures from the checks and outcomes of every case. cases counts the cases that ran to a result,
    and a figure whose case did not run is left out, so that its row fails rather than pass on a zero."""
    found = {"failures": sum(not passed for checks in judged.values() for _, passed in checks),
             "cases": sum(outcomes.get(case) is not None for case in judged)}
    if outcomes.get("reset") is not None:
        found["unknown_outputs"] = int(outcomes["reset"]["unknown_bits"])
    if outcomes.get("replay") is not None:
        found["trace_mismatches"] = int(outcomes["replay"]["mismatches"])
    return found


def without_result(outcomes):
    return [case for case in CASES if outcomes.get(case) is None]


# one case in the simulator
def passed_alone(results_xml):
    """Whether cocotb's results file holds one test case, with no failure, error or skip."""
    try:
        cases = list(ElementTree.parse(results_xml).getroot().iter("testcase"))
    except (OSError, ElementTree.ParseError):
        return False
    return len(cases) == 1 and all(cases[0].find(tag) is None for tag in ("failure", "error", "skipped"))


def case_outcome(case_folder):
    """The outcome that a case wrote, which counts only where cocotb also reports its test passed."""
    result = case_folder / "result.json"
    if not result.exists():
        raise spice.SimulationError(f"{case_folder.name} wrote no result, see {case_folder / 'sim.log'}")
    if not passed_alone(case_folder / "results.xml"):
        raise spice.SimulationError(f"{case_folder.name}: cocotb reports no passed test, see {case_folder / 'sim.log'}")
    return json.loads(result.read_text())


def simulate(folder, name, job):
    """Runs one case and returns its outcome. A crash, a skip or a failed cocotb test raises."""
    from cocotb_tools.runner import get_runner
    case_folder = folder / name
    if case_folder.exists():
        shutil.rmtree(case_folder)
    case_folder.mkdir(parents=True)
    result = case_folder / "result.json"
    job = {**job, "result": str(result)}
    (case_folder / "job.json").write_text(json.dumps(job, indent=1) + "\n")
    runner = get_runner("icarus")
    runner.test(test_module="test_logic", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=folder / "sim_build",
                test_dir=case_folder, testcase="logic_case", seed=1,
                extra_env={"LOGIC_JOB": str(case_folder / "job.json"), "COCOTB_LOG_LEVEL": "WARNING",
                           "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"},
                results_xml=str(case_folder / "results.xml"), log_file=case_folder / "sim.log")
    return case_outcome(case_folder)


def train(folder, corner, sweep_words=None):
    arguments = {} if sweep_words is None else {"sweep_words": sweep_words}
    result = host.train(corner_file(corner), folder / f"training_{corner}", target_hz=TARGET_HZ,
                        build_folder=folder / "training_build", **arguments)
    kept = {key: result[key] for key in ("band", "icp", "locked", "cal_fail", "reason")}
    return kept | {"trace": str(result["trace"]), "band_counts": band_counts(corner)}


def _attempt(log, function, *arguments):
    # the cocotb runner leaves by sys.exit when the simulator fails
    try:
        return function(*arguments)
    except (Exception, SystemExit):  # noqa: BLE001
        log.append(traceback.format_exc())
        return None


def chain(folder, kind):
    """One worker's share: (outcomes, expected, errors) by case."""
    errors = []
    outcomes, expected = {}, {}
    tt = {"corner": str(corner_file("tt"))}
    if kind == "replay":
        trained = _attempt(errors, train, folder, "tt")
        expected["replay"] = trained
        if trained is not None:
            replay = {"case": "replay", "replay": str(Path(trained["trace"]).parent / "replay.json")}
            outcomes["replay"] = _attempt(errors, simulate, folder, "replay", replay)
    elif kind in LOCKS:
        corner, scale = LOCKS[kind]
        expected[kind] = {"band_counts": band_counts(corner, scale)}
        job = _attempt(errors, lock_job, corner, scale)
        if job is not None:
            outcomes[kind] = _attempt(errors, simulate, folder, kind, job)
    elif kind == "cal_fail":
        top_hz = max(json.loads(corner_file("tt").read_text())["vco"]["frequency_hz"][-1])
        target = round(ABOVE_TOP * top_hz / plant.DIVISION * plant.WINDOWS[0] / plant.REFERENCE_HZ)
        job = {"case": "cal_fail", "target_register": target} | tt
        outcomes["cal_fail"] = _attempt(errors, simulate, folder, "cal_fail", job)
    elif kind == "no_reference":
        job = {"case": "no_reference", "reference_stop_us": 0.0} | tt
        outcomes[kind] = _attempt(errors, simulate, folder, kind, job)
    elif kind == "reference_stops":
        job = {"case": "reference_stops", "reference_stop_us": plant.PROGRAM_START_FS * 1e-9 + REFERENCE_STOP_US} | tt
        outcomes[kind] = _attempt(errors, simulate, folder, kind, job)
    elif kind == "lock_check_at_start":
        outcomes[kind] = _attempt(errors, simulate, folder, kind, {"case": "lock_check_at_start"} | tt)
    elif kind in REFUSED_WRITES or kind == "reference_stops_in_lock_check":
        job = _attempt(errors, lock_job, "tt", 1.0)
        if job is not None:
            if kind in REFUSED_WRITES:
                write, state, probe = REFUSED_WRITES[kind]
                job |= {"case": "refused", "write": write, "state": state, "probe": probe}
            else:
                job |= {"case": "reference_returns"}
            outcomes[kind] = _attempt(errors, simulate, folder, kind, job)
    elif kind == "div_reset_at_start":
        outcomes[kind] = _attempt(errors, simulate, folder, kind, {"case": "divider_reset"} | tt)
    elif kind == "reset":
        outcomes["reset"] = _attempt(errors, simulate, folder, "reset", {"case": "reset"} | tt)
    return outcomes, expected, errors


def build(folder):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ns", "1fs"),
                 always=True, log_file=folder / "build.log")


def run(folder, workers=MAX_WORKERS):
    """Every case in folder: (checks by case, outcomes by case)."""
    outcomes, expected, errors = {}, {}, []
    built = _attempt(errors, build, folder) is not None or (folder / "sim_build" / "sim.vvp").exists()
    if built:
        context = multiprocessing.get_context("fork")
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
            # the replay, the longest, first
            kinds = ["replay", *LOCKS, "cal_fail", *REFERENCE_CASES, *REFUSED_WRITES, *SEQUENCER_CASES, "reset"]
            for found, wanted, logged in pool.map(chain, [folder] * len(kinds), kinds):
                outcomes.update(found)
                expected.update(wanted)
                errors += logged
    alone = outcomes.get("lock_tt") or {}
    expected["lock_check_at_start"] = {"band_search_us": alone.get("band_search_us")}
    for case in REFUSED_WRITES:
        expected[case] = {name: alone.get(name) for name in ("band", "end_words", "status")}
    judged = {case: judge(case, outcomes.get(case), expected.get(case)) for case in CASES}
    (folder / "errors.log").write_text("\n".join(errors))
    summary = {case: {"checks": [[name, passed] for name, passed in judged[case]], "outcome": outcomes.get(case),
                      "expected": expected.get(case)} for case in CASES}
    (folder / "logic_bench.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    for case in CASES:
        failed = [name for name, passed in judged[case] if not passed]
        if failed:
            print(f"{case}: failed {', '.join(failed)}", file=sys.stderr)
    if errors:
        print(f"{len(errors)} errors, see {folder / 'errors.log'}", file=sys.stderr)
    return judged, outcomes


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", help="run folder when signoff does not give one")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_inputs()
    judged, outcomes = run(folder, min(MAX_WORKERS, spice.own_share()))
    missing = without_result(outcomes)
    if missing:
        raise spice.SimulationError(f"no result from {', '.join(missing)}, see {folder / 'errors.log'}")
    return figures(judged, outcomes)


if __name__ == "__main__":
    spice.entry(main)
