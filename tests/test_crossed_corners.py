import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossed_corners  # noqa: E402


# met or missed

@pytest.mark.parametrize("value, minimum, maximum, expected", [
    (3.5, None, 3.6, "met"), (3.7, None, 3.6, "missed"),
    (4.5, 4.4, None, "met"), (4.3, 4.4, None, "missed"),
    (1.0, 0.999, 1.001, "met"), (0.998, 0.999, 1.001, "missed"), (1.002, 0.999, 1.001, "missed"),
    (0, None, 0, "met"), (1, None, 0, "missed"), (0.6, 0.6, None, "met"),
    (-5.0, None, None, "no limit"),
])
def test_judge(value, minimum, maximum, expected):
    assert crossed_corners.judge(value, minimum, maximum) == expected


def test_missing_figure_is_a_miss_with_or_without_a_limit():
    assert crossed_corners.judge(None, None, 0.1) == "missed"
    assert crossed_corners.judge(None, 4.4) == "missed"
    assert crossed_corners.judge(None) == "missed"


@pytest.mark.parametrize("value", ["0.05", math.nan, math.inf, True, [0.05]])
def test_garbled_figure_fails(value):
    with pytest.raises(ValueError):
        crossed_corners.judge(value, None, 0.1)


# bench output

def test_parse_figures_reads_name_value_lines_only():
    text = "band 16 at 0.35 V\nf_low_ghz = 3.2460\nhole_mhz = 0.00\nstate_25 = outp=0.41 outn=0.30\ncpu_minutes = 1.5\n"
    found = crossed_corners.parse_figures(text)
    assert found == {"f_low_ghz": 3.246, "hole_mhz": 0.0, "cpu_minutes": 1.5}


@pytest.mark.parametrize("line", ["phase_error_ui = 0.0.5", "phase_error_ui = nan", "phase_error_ui = 12ps"])
def test_parse_figures_fails_on_a_garbled_figure(line):
    with pytest.raises(ValueError, match="garbled"):
        crossed_corners.parse_figures(f"icp_code = 2\n{line}\n")


def test_parse_sim_reads_the_bench_line_and_leaves_out_ranges():
    text = ("divider ss temp=0.0: div1_ratio=1, level1=3.2e-05..0.665, swing_min_v=0.67397\n"
            "row divider_swing, met on the schematic: 0.67 V (at least 0.6) at ss temp=0.0\n")
    assert crossed_corners.parse_sim(text, "divider") == {"div1_ratio": 1.0, "swing_min_v": 0.67397}
    assert crossed_corners.parse_sim(text, "divider_reset") == {}


# limits and rows

def test_limit_rows_at_a_crossing():
    names = {row["name"] for row in crossed_corners.limit_rows("ss_cold")}
    assert {"vco_low", "vco_high", "vco_hole", "phase_error", "divider_toggle_first", "divider_reset_order"} <= names
    assert "vco_low_wire2" not in names
    assert "jitter_tolerance" not in names
    assert "loop_sign_early" not in names
    assert "energy" not in names


def test_rows_judge_each_figure_and_miss_the_absent_ones():
    rows = crossed_corners.rows_of("ff_hot_low_supply", "vco", {"f_low_ghz": 3.7, "f_high_ghz": 4.5, "tuning_min_pct": 3.0})
    status = {row["figure"]: row["status"] for row in rows}
    assert status == {"f_low_ghz": "missed", "f_high_ghz": "met", "tuning_min_pct": "no limit", "hole_mhz": "missed",
                      "drift_margin_temperature_pct": "not judged", "drift_margin_supply_pct": "not judged",
                      "drift_margin_pct": "not judged", "icp_spare_codes": "not judged"}
    hole = next(row for row in rows if row["figure"] == "hole_mhz")
    assert hole["value"] is None and hole["row"] == "vco_hole"


def test_a_failed_bench_is_a_miss_with_its_reason():
    rows = crossed_corners.rows_of("ss_cold", "pdcp", {}, "exit 1, band 31: the ring does not speed up with vctrl")
    assert [row["status"] for row in rows] == ["missed", "not judged", "missed"]
    assert rows[-1]["reason"].startswith("exit 1")
    assert crossed_corners.rows_of("ss_cold", "hogge_xor", {}, "exit 1, no output")[0]["status"] == "missed"


def test_run_one_records_a_crash_and_a_garbled_output(monkeypatch, tmp_path):
    (tmp_path / "ss_cold").mkdir()
    script = {"hogge_xor": "print('swing_v = 0.39'); raise SystemExit(3)", "hogge_latch": "print('swing_v = 0..4')"}
    monkeypatch.setattr(crossed_corners, "command", lambda crossing, bench, folder, unused=(): [sys.executable, "-c", script[bench]])
    figures, failure, minutes, _ = crossed_corners.run_one("ss_cold", "hogge_xor", tmp_path)
    assert figures == {"swing_v": 0.39} and failure.startswith("exit 3") and minutes >= 0
    figures, failure, _, _ = crossed_corners.run_one("ss_cold", "hogge_latch", tmp_path)
    assert figures == {} and "garbled" in failure


# commands and corner

def test_deck_command_sets_only_what_the_crossing_moves():
    line = " ".join(crossed_corners.command("ss_cold", "divider", Path("x")))
    assert "--corner ss --at temp=0 --out" in line
    line = " ".join(crossed_corners.command("ss_small_passives", "divider", Path("x")))
    assert "--at rscale=0.8 --at cscale=0.8" in line and "temp" not in line
    line = " ".join(crossed_corners.command("ss_small_passives", "divider", Path("x"), ["rscale"]))
    assert "rscale" not in line and "--at cscale=0.8" in line
    line = " ".join(crossed_corners.command("ff_hot_low_supply", "divider_reset", Path("x")))
    assert "--corner ff --at vdd=0.665 --at temp=100 --out" in line


def test_header_and_environment_of_a_crossing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "elsewhere.spice")
    text = crossed_corners.header_text("ff_large_passives")
    assert "7nm_FF.pm" in text and ".temp 0\n" in text and ".param vdd=0.735" in text and ".param rscale=1.2" in text
    found = crossed_corners.environment("ff_large_passives", "run", "header.sp")
    assert "SIGNOFF_NETLIST" not in found
    assert (found["SIGNOFF_HEADER"], found["SIGNOFF_VDD"], found["SIGNOFF_CSCALE"]) == ("header.sp", "0.735", "1.2")


# document

def test_document_lists_misses_changes_and_keeps_the_causes(tmp_path):
    rows = crossed_corners.rows_of("ss_cold", "vco", {"f_low_ghz": 3.2, "f_high_ghz": 4.3, "hole_mhz": 100.0})
    rows += crossed_corners.rows_of("ss_cold", "hogge_xor", {}, "exit 1, a|b")
    record = {"commit": "abc1234", "changes": [" M circuits/vco.sp"], "cpu_minutes": 12.5, "wall_minutes": 7.0,
              "bench_minutes": {("ss_cold", "vco"): 4.0}, "notes": {}}
    path = tmp_path / "crossed.md"
    path.write_text("old\n## Causes of the misses\n\nThe top band is short at ss_cold.\n")
    text = crossed_corners.document({"ss_cold": rows}, record, crossed_corners.kept_causes(path))
    assert "commit abc1234" in text and "`M circuits/vco.sp`" in text.replace("` M", "`M")
    assert "| vco | f_high_ghz | 4.3 | at least 4.4 GHz | vco_high | missed |" in text
    assert "| vco | f_low_ghz | 3.2 | at most 3.6 GHz | vco_low | met |" in text
    assert "- ss_cold: hogge_xor did not run, exit 1, a|b" in text
    assert "missed: exit 1, a/b |" in text
    assert "| ss_cold | 1 | 3 | 0 | 4 |" in text
    assert text.rstrip().endswith("The top band is short at ss_cold.")
    assert crossed_corners.kept_causes(tmp_path / "none.md") == ""


def test_overlaps_names_the_benches_running_when_a_file_changed():
    spans = {("ss_cold", "vco"): (100.0, 200.0), ("ff_large_passives", "pdcp"): (150.0, 400.0), ("ss_cold", "pdcp"): (0.0, 90.0)}
    found = crossed_corners.overlaps(spans, {"circuits/vco_stage.sp": 180.0, "circuits/loop_filter.sp": 300.0,
                                             "circuits/bias.sp": 500.0})
    assert found == {"circuits/vco_stage.sp": [("ff_large_passives", "pdcp"), ("ss_cold", "vco")],
                     "circuits/loop_filter.sp": [("ff_large_passives", "pdcp")], "circuits/bias.sp": []}
