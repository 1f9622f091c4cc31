import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "sequencer"
# the runner hands this process's path to the simulator's Python
sys.path[:0] = [str(ROOT), str(BENCH)]

from cocotb_tools.runner import get_results, get_runner  # noqa: E402

SOURCE = ROOT / "rtl" / "sequencer.sv"
DESIGN = ROOT / "build" / "tests" / "parameters_design.json"
PUMP_TIMEOUT_US = 56 * 64 * 6.4e-3

# more parameter files for the lock case (separated by os.pathsep) and other seeds, by hand
EXTRA = [Path(path).resolve() for path in os.environ.get("SEQUENCER_PARAMETER_FILES", "").split(os.pathsep) if path]
SEEDS = [int(seed) for seed in os.environ.get("SEQUENCER_SEEDS", "1,2,3").split(",")]

LOCKS = [(f"lock_design_{seed}", DESIGN, seed) for seed in SEEDS] \
    + [(f"lock_{path.parent.parent.name or path.stem}_{index}_{seed}", path, seed)
       for index, path in enumerate(EXTRA) for seed in SEEDS]
EDGES = [("above_top_band", 780, 1), ("below_bottom_band", 440, 2)]
# targets at the outermost bands past their hold high and low readings (723.1 and 451.3 counts on the design
# parameters) and inside the search's edge tolerance and the kvco step's reach: 725 and 447 counts
PAST_HOLDS = [("past_hold_high", 5.034e9, 31, 3), ("past_hold_low", 3.1046e9, 0, 1)]
# failures after the band search, on changed copies of the design parameters (see step_failures)
STEP_FAILURES = [("outside_tuning", 3, [1, 2, 3, 9]), ("kvco_not_positive", 4, [1, 2, 3, 9]),
                 ("pump_not_exact", 5, [1, 2, 3, 4, 9])]
TIMEOUTS = [("watchdog_in_pump", {"bases": {"4": 2}}), ("timeout_mid_pulse", {"forced_timeout_words": 20})]
# a lock window still running at start lands this many word edges after the sequencer's first request
FOREIGN = [("foreign_window_1", 1), ("foreign_window_4", 4)]
# clk_ref stopping as the sequencer writes a state, or some time after, and the states that the run goes through
NO_REFERENCE = [("reference_stops_at_reset", {"reference_stop_state": 1}, [1, 2, 9]),
                ("reference_stops_in_kvco", {"reference_stop_state": 3, "reference_stop_delay_s": 0.5e-6},
                 [1, 2, 3, 9]),
                ("reference_stops_in_pump", {"reference_stop_state": 4, "reference_stop_delay_s": 1e-6},
                 [1, 2, 3, 4, 9]),
                ("reference_stops_in_lock_check", {"reference_stop_state": 6}, [1, 2, 3, 4, 5, 6, 9])]
# words from the last landing or request to the failure: the sequencer's 8192, and the few edges from the request to
# its wait and from its end to the status write
SILENT_WORDS = (8192, 8200)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def step_failures(folder):
    """(name, parameter file, options) of each case of STEP_FAILURES: bands that tune 0.3% either way with the
    target between bands 16 and 17, hold high and low swapped, and a pump of a thousandth of its current with the
    target 0.3% under band 16's middle, so that no double reading is exact."""
    design = json.loads(DESIGN.read_text())
    bands = design["vco"]["frequency_hz"]
    narrow = json.loads(DESIGN.read_text())
    narrow["vco"]["frequency_hz"] = [[0.997 * middle, middle, 1.003 * middle] for _, middle, _ in bands]
    swapped = json.loads(DESIGN.read_text())
    swapped["hold_v"]["low"], swapped["hold_v"]["high"] = design["hold_v"]["high"], design["hold_v"]["low"]
    weak = json.loads(DESIGN.read_text())
    weak["pump"]["current_a"] = [1e-3 * current for current in design["pump"]["current_a"]]
    cases = [("outside_tuning", narrow, {"target_hz": 0.5 * (bands[16][1] + bands[17][1])}),
             ("kvco_not_positive", swapped, {"hold_span_mv": 161}),
             ("pump_not_exact", weak, {"target_hz": 0.997 * bands[16][1]})]
    found = []
    for name, data, options in cases:
        path = folder / f"{name}.json"
        path.write_text(json.dumps(data))
        found.append((name, path, options))
    return found


def quarter_window_case(folder):
    """The ss corner file with every band 1.39% high, with the design's pulses, which the sequencer does not use. With
    seed 3 and a target of 516 counts band 4 reads 129 in its quarter window and is kept, then 519 in full, while
    band 3 reads 514."""
    data = json.loads((ROOT / "tests" / "cases" / "logic_ss.json").read_text())
    data = {key: data[key] for key in ("corner", "ui_s", "vco", "hold_v", "pump", "filter")}
    data["pulses"] = json.loads(DESIGN.read_text())["pulses"]
    data["vco"]["frequency_hz"] = [[1.0139 * frequency for frequency in band] for band in data["vco"]["frequency_hz"]]
    path = folder / "quarter_window.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture(scope="module")
def regression(tmp_path_factory):
    """Every case in one simulator run: name -> (passed, result)."""
    tool("iverilog")
    folder = tmp_path_factory.mktemp("sequencer")
    cases = [{"name": name, "kind": "lock", "parameters": str(path), "options": {"seed": seed}}
             for name, path, seed in LOCKS]
    cases += [{"name": name, "kind": "edge_failure", "parameters": str(DESIGN),
               "options": {"target": target, "expected_reason": reason}} for name, target, reason in EDGES]
    cases += [{"name": name, "kind": "pump_timeout", "parameters": str(DESIGN), "options": options}
              for name, options in TIMEOUTS]
    cases += [{"name": name, "kind": "lock", "parameters": str(DESIGN),
               "options": {"seed": 1, "foreign_landing_words": words}} for name, words in FOREIGN]
    cases += [{"name": name, "kind": "lock", "parameters": str(DESIGN), "options": {"seed": 1, "target_hz": hz}}
              for name, hz, _, _ in PAST_HOLDS]
    cases += [{"name": name, "kind": "no_reference", "parameters": str(DESIGN),
               "options": options | {"expected_states": states}} for name, options, states in NO_REFERENCE]
    cases.append({"name": "quarter_window_kept", "kind": "lock", "parameters": str(quarter_window_case(folder)),
                  "options": {"seed": 3, "target_hz": 516 / 576 * 4e9}})
    reasons = {name: (reason, states) for name, reason, states in STEP_FAILURES}
    cases += [{"name": name, "kind": "edge_failure", "parameters": str(path),
               "options": options | {"expected_reason": reasons[name][0], "expected_states": reasons[name][1]}}
              for name, path, options in step_failures(folder)]
    for case in cases:
        case["result"] = str(folder / f"{case['name']}.json")
    (folder / "cases.json").write_text(json.dumps(cases, indent=1))

    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel="sequencer", build_dir=folder / "build", timescale=("1ps", "1ps"))
    xml = folder / "results.xml"
    # under pytest the runner exits when a case fails, and each case's test below reports its own
    try:
        runner.test(test_module="sequencer_tb", hdl_toplevel="sequencer", build_dir=folder / "build", test_dir=folder,
                    results_xml=str(xml), extra_env={"SEQUENCER_CASES": str(folder / "cases.json")})
    except SystemExit:
        pass
    assert get_results(xml)[0] == len(cases)

    outcome = {}
    for element in ElementTree.parse(xml).getroot().iter("testcase"):
        name = element.get("name").rsplit("/", 1)[-1]
        passed = element.find("failure") is None and element.find("error") is None
        outcome[name] = passed
    results = {}
    for case in cases:
        matches = [passed for name, passed in outcome.items() if name.endswith(case["name"])]
        assert len(matches) == 1, (case["name"], sorted(outcome))
        path = Path(case["result"])
        results[case["name"]] = (matches[0], json.loads(path.read_text()) if path.exists() else None)
    return results


def outcome(regression, name):
    passed, result = regression[name]
    assert result is not None, f"{name} wrote no result"
    return passed, result


@pytest.mark.parametrize("name", [name for name, _, _ in LOCKS])
def test_locks_on_the_nearest_band(regression, name):
    passed, result = outcome(regression, name)
    print(f"{name}: band {result['band']} (nearest {result['expected_band']}), icp {result['icp']}, "
          f"lock {result['end_us']:.2f} us, steps (us) {result['steps_us']}")
    assert passed
    assert result["state"] == 8 and not result["cal_fail"] and result["locked"]
    assert result["band"] == result["expected_band"] and result["icp"] == result["expected_icp"]
    assert result["divider_requests"] == [1]
    assert result["steps_us"]["4"] < 0.8 * PUMP_TIMEOUT_US
    assert abs(result["frequency_hz"] - 4e9) < 1e6
    assert result["pump_holds"][:2] == [2, 0], result["pump_holds"]


@pytest.mark.parametrize("name, target_hz, band, hold", PAST_HOLDS)
def test_pump_starts_from_the_hold_the_target_lies_past(regression, name, target_hz, band, hold):
    passed, result = outcome(regression, name)
    print(f"{name}: band {result['band']}, lock {result['end_us']:.2f} us, steps (us) {result['steps_us']}")
    assert passed
    assert result["pump_holds"][:2] == [hold, 0], result["pump_holds"]
    assert result["band"] == band and result["state"] == 8 and result["locked"]
    assert result["steps_us"]["4"] < 0.8 * PUMP_TIMEOUT_US
    assert abs(result["frequency_hz"] - target_hz) < 1e6


@pytest.mark.parametrize("name", [name for name, _ in FOREIGN])
def test_window_counted_before_the_request_is_not_taken(regression, name):
    passed, result = outcome(regression, name)
    assert passed
    foreign = [index for index, window in enumerate(result["windows"]) if window[0] == "foreign"]
    assert foreign == [0], result["windows"][:3]
    # the second probe follows the sequencer's own quarter window at band 16, not the foreign count
    owner, length, _, band, count = result["windows"][1]
    assert (owner, length, band) == ("sequencer", 1, 16)
    assert result["band_writes"][1] == (24 if 4 * count <= result["target"] else 8)
    assert result["states"] == [1, 2, 3, 4, 5, 6, 8]
    assert result["band"] == result["expected_band"] and result["icp"] == result["expected_icp"]


def test_band_kept_by_a_quarter_window_is_checked_against_the_band_below(regression):
    passed, result = outcome(regression, "quarter_window_kept")
    assert passed and result["target"] == 516
    search = [(band, length, count) for owner, length, hold, band, count in result["windows"]
              if owner == "sequencer" and hold == 2][:7]
    assert (4, 1, 129) in search and (4, 0, 519) in search and search[-1] == (3, 0, 514)
    assert result["band"] == result["expected_band"] == 3


@pytest.mark.parametrize("name, target, reason", EDGES)
def test_target_beyond_the_bands_fails_with_its_reason(regression, name, target, reason):
    passed, result = outcome(regression, name)
    assert passed
    assert result["target"] == target and result["reason"] == reason and result["states"] == [1, 2, 9]
    assert result["band_writes"][-1] == (31 if reason == 1 else 0)


@pytest.mark.parametrize("name, reason, states", STEP_FAILURES)
def test_failure_after_the_search_gives_its_reason(regression, name, reason, states):
    passed, result = outcome(regression, name)
    assert passed
    assert result["reason"] == reason and result["states"] == states and result["timeout_us"] is None
    if reason == 5:
        doubles = [window for window in result["windows"] if window[0] == "sequencer" and window[1] == 2]
        assert len(doubles) == 3 and all(count > 2 * result["target"] for *_, count in doubles)


@pytest.mark.parametrize("name", [name for name, _ in TIMEOUTS])
def test_pump_timeout_leaves_the_pins_idle(regression, name):
    passed, result = outcome(regression, name)
    assert passed
    assert result["reason"] == 12 and result["activity_after_timeout"] == 0
    assert result["pins_after_timeout"] and all(pins == [2, 0, 0, 0, 0] for pins in result["pins_after_timeout"])


def test_timeout_mid_pulse_cuts_the_pulse(regression):
    _, result = outcome(regression, "timeout_mid_pulse")
    assert result["timeout_pins"][2] or result["timeout_pins"][3]


@pytest.mark.parametrize("name", [name for name, _, _ in NO_REFERENCE])
def test_missing_reference_ends_the_wait_for_a_window(regression, name):
    passed, result = outcome(regression, name)
    print(f"{name}: {result['silent_at_failure']} words without a landing, states {result['states']}")
    assert passed
    assert result["reason"] == 6 and result["timeout_us"] is None
    assert SILENT_WORDS[0] <= result["silent_at_failure"] <= SILENT_WORDS[1]


def test_lint_is_clean():
    done = subprocess.run([tool("verilator"), "--lint-only", "-Wall", str(SOURCE)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_synthesis_has_no_latches(tmp_path):
    done = subprocess.run([tool("yosys"), "-p", f"read_slang {SOURCE}; synth -top sequencer; stat"],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    statistics = done.stdout.split("Printing statistics")[-1]
    assert "$_SDFF" in statistics and "LATCH" not in statistics.upper()
