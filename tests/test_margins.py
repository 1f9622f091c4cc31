import csv
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import margins  # noqa: E402
import vco  # noqa: E402

STEP = 0.25e-12
PERIOD = 250e-12


def clock(rises, falls, bottom=0.3, top=0.7, cycles=8, start=0.0):
    """A trapezoid clock whose k-th rise and fall take rises[k] and falls[k] (cycling) from bottom to top."""
    time = numpy.arange(0, start + cycles * PERIOD, STEP)
    corners_t, corners_v = [0.0], [bottom]
    for k in range(cycles):
        rise, fall = rises[k % len(rises)], falls[k % len(falls)]
        base = start + k * PERIOD
        corners_t += [base + 20e-12, base + 20e-12 + rise, base + PERIOD / 2 + 20e-12, base + PERIOD / 2 + 20e-12 + fall]
        corners_v += [bottom, top, top, bottom]
    return time, numpy.interp(time, corners_t, corners_v)


# clock edges at the latch pins

def test_edge_times_of_a_known_ramp():
    time, signal = clock([20e-12], [30e-12])
    rise, fall = vco.edge_times(time, signal, 0.0)
    assert rise == pytest.approx(12e-12, rel=1e-3)
    assert fall == pytest.approx(18e-12, rel=1e-3)


def test_edge_times_keep_rise_and_fall_apart():
    time, signal = clock([30e-12], [20e-12])
    rise, fall = vco.edge_times(time, signal, 0.0)
    assert rise == pytest.approx(18e-12, rel=1e-3)
    assert fall == pytest.approx(12e-12, rel=1e-3)


def test_edge_times_hold_for_any_levels():
    time, signal = clock([20e-12], [30e-12], bottom=-0.2, top=0.05)
    assert vco.edge_times(time, signal, 0.0) == pytest.approx((12e-12, 18e-12), rel=1e-3)


@pytest.mark.parametrize("rises", [[20e-12, 40e-12], [40e-12, 20e-12]])
def test_edge_times_take_the_slowest_edge_in_either_order(rises):
    time, signal = clock(rises, [10e-12, 50e-12])
    rise, fall = vco.edge_times(time, signal, 0.0)
    assert rise == pytest.approx(24e-12, rel=1e-3)
    assert fall == pytest.approx(30e-12, rel=1e-3)


def test_edge_times_leave_out_the_edges_before_start():
    time, signal = clock([60e-12] + [20e-12] * 7, [30e-12])
    assert vco.edge_times(time, signal, 0.0)[0] == pytest.approx(36e-12, rel=1e-3)
    assert vco.edge_times(time, signal, PERIOD)[0] == pytest.approx(12e-12, rel=1e-3)


def test_edge_times_fail_on_a_dead_or_garbled_clock():
    time, signal = clock([20e-12], [30e-12])
    with pytest.raises(ValueError):
        vco.edge_times(time, numpy.full_like(time, 0.5), 0.0)
    garbled = signal.copy()
    garbled[100] = numpy.nan
    with pytest.raises(ValueError):
        vco.edge_times(time, garbled, 0.0)
    with pytest.raises(ValueError):
        vco.edge_times(time[:-1], signal, 0.0)
    with pytest.raises(ValueError):
        vco.edge_times(time, signal, time[-1] - PERIOD / 2)
    with pytest.raises(ValueError):
        vco.edge_times(time, signal, 2 * time[-1])


def test_crossing_slopes_of_a_known_clock():
    # 0.8 V differential in 20 ps up and 40 ps down: 40 and 20 mV/ps
    time, signal = clock([20e-12], [40e-12], bottom=-0.4, top=0.4)
    rising, falling = vco.crossing_slopes(time, signal, 0.0)
    assert rising == pytest.approx(4e10, rel=1e-6)
    assert falling == pytest.approx(2e10, rel=1e-6)


@pytest.mark.parametrize("falls", [[20e-12, 40e-12], [40e-12, 20e-12]])
def test_crossing_slopes_take_the_least_in_either_order(falls):
    time, signal = clock([20e-12], falls, bottom=-0.4, top=0.4)
    assert vco.crossing_slopes(time, signal, 0.0)[1] == pytest.approx(2e10, rel=1e-6)


def test_crossing_slopes_fail_without_crossings_or_on_garbled_input():
    time, signal = clock([20e-12], [40e-12], bottom=-0.4, top=0.4)
    with pytest.raises(ValueError):
        vco.crossing_slopes(time, signal + 1.0, 0.0)
    with pytest.raises(ValueError):
        vco.crossing_slopes(time, numpy.where(time > 1e-9, numpy.nan, signal), 0.0)
    with pytest.raises(ValueError):
        vco.crossing_slopes(time, signal[:-5], 0.0)


# limits and margins

@pytest.mark.parametrize("value, limit, expected", [
    (25.0, ("max", 30), 5.0), (35.0, ("max", 30), -5.0), (0.35, ("min", 0.3), 0.05), (0.25, ("min", 0.3), -0.05),
    (-2.0, ("within", 3), 1.0), (2.0, ("within", 3), 1.0), (-4.0, ("within", 3), -1.0),
    (1.0004, ("range", 0.999, 1.001), 0.0006), (0.9985, ("range", 0.999, 1.001), -0.0005)])
def test_margin_against_each_kind_of_limit(value, limit, expected):
    assert margins.margin(value, limit) == pytest.approx(expected)


def test_unknown_limit_fails():
    with pytest.raises(ValueError):
        margins.margin(1.0, ("below", 2))


# bench output

SWEEP = """phase_ps = -34.6 error_ps = 27.2 reference_ps = 125 net_ps = -70.6 transitions = 64 supply_ma = 4.9
phase_ps = 5.42 error_ps = 55.8 reference_ps = 125 net_ps = -13.4 transitions = 64 supply_ma = 4.9
phase_ps = -6.58 error_ps = 49.1 reference_ps = 125 net_ps = -26.8 transitions = 64 supply_ma = 4.9
phase_ps = 45.4 error_ps = 95.0 reference_ps = 125 net_ps = 65.0 transitions = 64 supply_ma = 4.9
zero_charge_phase_ps = 11.5
"""


def test_sweep_interpolates_to_the_eye_centre():
    found = margins.sweep_figures(SWEEP)
    share = 6.58 / (6.58 + 5.42)
    assert found["error_ps"] == pytest.approx(49.1 + share * (55.8 - 49.1))
    assert found["net_ps"] == pytest.approx(-26.8 + share * (-13.4 + 26.8))
    assert found["reference_ps"] == pytest.approx(125.0)
    assert found["zero_charge_phase_ps"] == 11.5
    reordered = "\n".join(SWEEP.splitlines()[::-1])
    assert margins.sweep_figures(reordered) == found


@pytest.mark.parametrize("text", ["", SWEEP.replace("zero_charge_phase_ps = 11.5\n", ""),
                                  SWEEP.replace("error_ps = 55.8", "error_ps = nan"),
                                  SWEEP.replace("error_ps = 55.8", "error_ps = x"),
                                  SWEEP.replace("error_ps = 55.8 ", ""),
                                  SWEEP.replace("phase_ps = -6.58", "phase_ps = 6.58").replace("phase_ps = -34.6", "phase_ps = 34.6")])
def test_sweep_fails_on_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        margins.sweep_figures(text)


def test_frontend_line_is_read():
    found = margins.pairs_figures("code=3.000 bits=60.000 la_swing_p_v=0.378 la_swing_n_v=0.372 la_ma=3.045\n")
    assert found["la_swing_n_v"] == 0.372 and found["la_ma"] == 3.045
    with pytest.raises(ValueError):
        margins.pairs_figures("la_swing_p_v=0.3x8\n")


def write_bands(folder, frequencies):
    (folder / "runs").mkdir(parents=True)
    with open(folder / "runs" / "vco_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_hz_at_0.25_v", "f_hz_at_0.45_v"])
        for band, (low, high) in enumerate(frequencies):
            writer.writerow([band, f"{low:.6e}", f"{high:.6e}"])


def test_clock_band_is_the_one_nearest_4_ghz(tmp_path):
    frequencies = [(3.3e9 * 1.012 ** band, 3.7e9 * 1.012 ** band) for band in range(vco.BANDS)]
    write_bands(tmp_path, frequencies)
    middles = [low ** (1 / 3) * high ** (2 / 3) for low, high in frequencies]
    expected = int(numpy.argmin([abs(middle - 4e9) for middle in middles]))
    assert margins.clock_choice(tmp_path) == expected
    assert 0 < expected < vco.BANDS - 1


def test_clock_band_needs_every_band(tmp_path):
    write_bands(tmp_path, [(3.5e9, 3.9e9)] * 5)
    with pytest.raises(ValueError):
        margins.clock_choice(tmp_path)
    with pytest.raises(OSError):
        margins.clock_choice(tmp_path / "absent")


def test_a_bench_that_prints_too_little_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(margins, "command", lambda *arguments: [sys.executable, "-c", "print('ck_to_q_ps = 5.2')"])
    found = margins.run_bench("latch", "tt", 1.0, tmp_path)
    assert found["failure"].startswith("printed no d_to_q_ps")
    monkeypatch.setattr(margins, "command", lambda *arguments: [sys.executable, "-c", "import sys; sys.exit(3)"])
    assert margins.run_bench("latch", "tt", 1.0, tmp_path)["failure"].startswith("exit 3")


def test_lane_runs_at_the_corner_passives_alone(tmp_path):
    command = margins.command("lane", "ff", 2.0, tmp_path)
    at = [command[index + 1] for index, word in enumerate(command) if word == "--at"]
    assert command[:5] == ["signoff", "sim", "signoff/cahringcdr.toml", "lane", "--corner"]
    assert sorted(at) == ["cscale=0.8", "rscale=0.8", "wire=2"]


@pytest.mark.parametrize("wire, expected", [(1.0, []), (2.0, ["wire=2"])])
def test_divider_takes_the_wire_alone(tmp_path, wire, expected):
    command = margins.command("divider", "ss", wire, tmp_path)
    assert [command[index + 1] for index, word in enumerate(command) if word == "--at"] == expected


LANE_OUT = """lane ff cscale=0.8 rscale=0.8 wire=2.0: bit_errors=0, bits_checked=127, eye_height_mv=296.29
row prbs, met on the schematic: 0 errors (at most 0) at ff cscale=0.8 rscale=0.8 wire=2.0
row eye_height, missed on the schematic: 60 mVppd (at least 70) at ff cscale=0.8 rscale=0.8 wire=2.0
row loop_sign_early, not measured: 1 of 1 runs gave no value: at ff, no line 'early_mv = number' was printed (only: x)
"""


def test_row_judgements_of_signoff_sim_are_explained():
    assert margins.unexplained(LANE_OUT, margins.NEEDED["lane"]) == []


def test_a_figure_that_the_tables_take_is_not_explained():
    text = LANE_OUT.replace("'early_mv = number'", "'energy_pj = number'")
    assert len(margins.unexplained(text, margins.NEEDED["lane"])) == 1
    assert len(margins.unexplained(LANE_OUT + "row prbs, not measured: the command failed\n", margins.NEEDED["lane"])) == 1


# table writer

def good_figures():
    setups = {f"{stage}_{kind}_ps": 80.0 for stage in ("l4_first", "l3_first", "l4_second", "l3_second", "word")
              for kind in ("setup", "hold")}
    return {
        "latch": {"ck_to_q_ps": 5.2, "d_to_q_ps": 6.1, "latch_skew_ps": -0.9, "swing_v": 0.42, "supply_ma": 0.7},
        "xor": {"delay_a_rise_ps": 3.0, "delay_a_fall_ps": 3.2, "delay_b_rise_ps": 3.4, "delay_b_fall_ps": 3.6,
                "xor_skew_ps": 0.01, "input_skew_ps": 0.02, "swing_v": 0.40, "supply_ma": 0.7},
        "sweep": {"phase_ps": 5.4, "error_ps": 55.8, "reference_ps": 125.0, "net_ps": -13.4, "zero_charge_phase_ps": 3.0},
        "frontend": {"la_swing_p_v": 0.378, "la_swing_n_v": 0.378, "la_high_v": 0.7, "la_low_v": 0.32, "la_ma": 2.9},
        "clocks": {"band": 12.0, "vctrl": 0.35, "frequency_ghz": 4.0, "ckp_swing_v": 0.44, "ckn_swing_v": 0.44,
                   "ck_duty_error_pct": 0.0, "ckp_duty_error_pct": 0.01, "ckp_rise_ps": 14.0, "ckn_rise_ps": 14.1,
                   "ckp_fall_ps": 11.7, "ckn_fall_ps": 11.8, "ck_slope_rise_mv_per_ps": 47.0,
                   "ck_slope_fall_mv_per_ps": 46.0, "buffer_ma": 3.2},
        "converter": {"duty_error_pct": 0.4, "distortion_ps": 1.0, "delay_ps": 14.0, "out_low_v": 0.0,
                      "out_high_v": 0.7, "supply_ma": 0.09},
        "divider": {"div1_ratio": 1.0, "div2_ratio": 1.0, "div3_ratio": 1.0, "div1_duty": 0.5, "word_duty": 0.5,
                    "swing_min_v": 0.7},
        "demux": {**setups, "bit_errors": 0.0, "bits_checked": 40.0, "chain_current_ma": 0.06, "demux_current_ma": 0.04},
        "vco": {"f_low_ghz": 3.3, "f_high_ghz": 5.5, "hole_mhz": 0.0, "band_step_min_pct": 0.8, "band_step_max_pct": 1.4,
                "tuning_min_pct": 13.0, "window_middle_v": 0.35, "drift_margin_temperature_pct": 1.0,
                "drift_margin_supply_pct": 1.0, "drift_margin_pct": 0.5},
        "lane": {"bit_errors": 0.0, "bits_checked": 127.0, "eye_height_mv": 380.0, "eye_width_ui": 0.94,
                 "energy_pj": 1.5, "height_error_pct": 1.0, "width_error_pct": 2.0, "code": 3.0, "band": 9.0, "icp": 3.0},
    }


def results_of(figures=None, points=margins.POINTS, lane_points=margins.LANE_POINTS):
    figures = figures or good_figures()
    found = {}
    for point in points:
        for bench, values in figures.items():
            if bench != "lane":
                found[point, bench] = {"figures": dict(values), "failure": None}
    for point in lane_points:
        found[point, "lane"] = {"figures": dict(figures["lane"]), "failure": None}
    return found


RECORD = {"source": "a test", "changes": [], "cpu_minutes": 100.0, "wall_minutes": 30.0, "jobs": 4,
          "bench_minutes": {"tt_wire1/latch": 0.2}}
LATCH = next(spec for spec in margins.TABLES if spec["title"] == "Hogge latch")


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith("| ")]


def test_table_gives_values_limits_and_least_margin():
    results = results_of()
    results[("ss", 2.0), "latch"]["figures"]["ck_to_q_ps"] = 9.0
    text, misses, failed = margins.block_table(LATCH, results, margins.POINTS)
    rows = table_rows(text)
    assert rows[1] == "| tt, wire 1 | 5.20 | 6.10 | -0.90 | 0.420 | 0.700 |"
    assert rows[-2] == "| limit | at most 30 | at most 30 | within ±3 | none given | at most 0.8 |"
    assert rows[-1].split(" | ")[1] == "+21 at ss, wire 2"
    assert rows[-1].split(" | ")[3] == "+2.1 at tt, wire 1"
    assert not misses and not failed


@pytest.mark.parametrize("first, second", [(-2.5, 3.5), (3.5, -2.5)])
def test_the_worst_point_is_found_in_either_order(first, second):
    results = results_of()
    results[("tt", 1.0), "latch"]["figures"]["latch_skew_ps"] = first
    results[("ff", 2.0), "latch"]["figures"]["latch_skew_ps"] = second
    text, misses, _ = margins.block_table(LATCH, results, margins.POINTS)
    worst = "ff, wire 2" if abs(second) > abs(first) else "tt, wire 1"
    assert table_rows(text)[-1].split(" | ")[3] == f"-0.5 at {worst}"
    assert misses == [(("tt", 1.0) if worst == "tt, wire 1" else ("ff", 2.0), "skew, CK-to-Q less D-to-Q (ps)",
                       "+3.50", "within ±3")]


def test_a_missing_figure_fails_rather_than_printing_a_blank():
    results = results_of()
    del results[("ss", 1.0), "latch"]["figures"]["d_to_q_ps"]
    with pytest.raises(ValueError, match="d_to_q_ps"):
        margins.block_table(LATCH, results, margins.POINTS)


def test_a_missing_result_fails():
    results = results_of()
    del results[("ff", 1.0), "latch"]
    with pytest.raises(ValueError, match="ff, wire 1"):
        margins.block_table(LATCH, results, margins.POINTS)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "5.2", True])
def test_a_garbled_figure_fails(value):
    results = results_of()
    results[("tt", 2.0), "latch"]["figures"]["ck_to_q_ps"] = value
    with pytest.raises(ValueError):
        margins.block_table(LATCH, results, margins.POINTS)


def test_a_failed_bench_is_written_as_failed():
    results = results_of()
    results[("ss", 2.0), "latch"] = {"figures": {}, "failure": "exit 1, timestep too small"}
    text, misses, failed = margins.block_table(LATCH, results, margins.POINTS)
    assert "| ss, wire 2 | failed | failed | failed | failed | failed |" in text
    assert failed == [(("ss", 2.0), "latch: exit 1, timestep too small")]


def test_document_lists_the_misses_plainly():
    figures = good_figures()
    results = results_of(figures)
    results[("ss", 2.0), "frontend"]["figures"]["la_swing_n_v"] = 0.28
    results[("tt", 2.0), "lane"] = {"figures": {}, "failure": "ended after 90 minutes"}
    text = margins.document(results, RECORD)
    assert text.startswith("# Block margins\n\nGenerated by benches/margins.py (`make margins`), a test.")
    assert "100.0 CPU minutes" in text
    assert "- Limiting amplifier at ss, wire 2: swing, ln (V) is 0.280, against at least 0.3." in text
    assert "- Lane at tt, wire 2: the bench failed (lane: ended after 90 minutes)." in text
    for spec in margins.TABLES:
        assert f"## {spec['title']}\n" in text


def test_document_without_a_miss_says_so():
    text = margins.document(results_of(), RECORD)
    assert "Every figure with a limit meets it at every point." in text
    assert "| lane |" not in text.split("## CPU minutes")[1]


DIVIDER_OUT = ("divider ss: div1_ratio=1, div2_ratio=1, div3_ratio=0.99998, div1_duty=0.4998, word_duty=0.4975, "
               "swing_min_v=0.55\nrow divider_swing, missed on the schematic: 0.55 V (at least 0.6) at ss\n")


@pytest.mark.parametrize("extra, failed", [("", False), ("row divider_swing, not measured: the run failed\n", True)])
def test_signoff_sim_exit_of_a_judged_row(tmp_path, monkeypatch, extra, failed):
    script = f"import sys; print({DIVIDER_OUT + extra!r}); sys.exit(1)"
    monkeypatch.setattr(margins, "command", lambda *arguments: [sys.executable, "-c", script])
    found = margins.run_bench("divider", "ss", 1.0, tmp_path)
    assert (found["failure"] is not None) == failed
    assert found["figures"]["swing_min_v"] == 0.55
