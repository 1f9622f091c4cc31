import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump_cm  # noqa: E402
from sim import spice  # noqa: E402

XOR = (0.697, 0.297, 440.0)


def test_offset_spread_is_three_sigma_of_pairs_load_and_tails():
    # at the first sizes 7.07 mV from the two pairs, 8.7 from the load and 5.7 from the tails, in quadrature
    assert pump_cm.offset_3sigma(pump_cm.FIRST_FINS) == pytest.approx(0.0377, abs=2e-4)
    assert pump_cm.offset_3sigma(pump_cm.FIRST_FINS) > 3 * pump_cm.PAIR_SIGMA
    # twice the fins everywhere take a factor of the square root of two, the pairs alone take less
    assert pump_cm.offset_3sigma({"pairs": 4, "load": 8, "tails": 4}) == pytest.approx(0.0377 / np.sqrt(2), abs=2e-4)
    assert pump_cm.offset_3sigma({"pairs": 4, "load": 4, "tails": 2}) == pytest.approx(
        0.03 * np.sqrt(0.25 + 0.87 ** 2 + 0.57 ** 2), rel=1e-9)
    assert pump_cm.CMFB_OFFSET_3SIGMA == pytest.approx(pump_cm.offset_3sigma(pump_cm.CMFB_FINS))


@pytest.mark.parametrize("fins", [{"pairs": 4, "load": 8}, {"pairs": 0, "load": 8, "tails": 4}])
def test_offset_of_garbled_fins_fails(fins):
    with pytest.raises(ValueError):
        pump_cm.offset_3sigma(fins)


def test_offset_follows_the_drawn_feedback():
    text = (Path(__file__).resolve().parent.parent / "circuits" / "charge_pump.sp").read_text()
    for group, device in pump_cm.CMFB_DEVICES.items():
        line = next(line for line in text.splitlines() if line.split()[:1] == [device])
        assert f"nfin={pump_cm.CMFB_FINS[group]} " in line + " ", (group, line)


def icp_levels(text):
    return {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("Vicp")}


@pytest.mark.parametrize("start", ["middle", "low", "high"])
def test_closed_deck_loads_vctrl_with_the_ring_and_runs_the_bench_code(start):
    text = pump_cm.closed_deck({"xlf.outp": 0.45, "xlf.outn": 0.36}, "tt", 1, XOR, start=start)
    assert "Cvco vctrl 0 180f" in text
    assert icp_levels(text) == {f"Vicp{bit}": "{vdd}" if pump_cm.ICP_CODE >> bit & 1 else "0" for bit in range(3)}
    assert "delvtrand=0.005" in text
    assert "Ibias_filter" in text


@pytest.mark.parametrize("code, levels", [(5, ("{vdd}", "0", "{vdd}")), (2, ("0", "{vdd}", "0")), (6, ("0", "{vdd}", "{vdd}"))])
def test_icp_bits_of_known_codes(code, levels):
    assert icp_levels(pump_cm.controls(0.7, code=code)) == dict(zip(("Vicp0", "Vicp1", "Vicp2"), levels))


def test_xor_route_is_the_lanes():
    # the lane carries the XOR outputs through hogge_pd's own route and its own beyond it
    root = Path(__file__).resolve().parent.parent / "circuits"
    lane = next(line for line in (root / "lane.sp").read_text().splitlines() if line.startswith("cerrp "))
    inside = next(line for line in (root / "hogge_pd.sp").read_text().splitlines() if line.startswith("Croute_errp "))
    beyond, own = (int(re.search(r"0\.2f\*(\d+)\*wire", line)[1]) for line in (lane, inside))
    assert own == pump_cm.DETECTOR_ROUTE_UM
    assert beyond + own == pump_cm.XOR_ROUTE_UM == 30
    assert pump_cm.ROUTE == "{0.2f*30*wire*cscale}"
    assert "Cerr_p errp 0 {0.2f*30*wire*cscale}" in pump_cm.detector(XOR, 8, 12e-9)
    route = pump_cm.detector_route()
    assert route.count("\n") == 4 and "Crefn refn 0 {0.2f*20*wire*cscale}\n" in route


def test_held_deck_holds_both_sides_and_measures_whole_periods():
    text = pump_cm.held_deck(8, 0.406, 0.1, "tt", XOR)
    assert "Vheld_p outp 0 0.45600" in text and "Vheld_n outn 0 0.35600" in text
    assert "from=3.000n to=11.000n" in text
    assert "Ibias_filter" not in text


def test_window_holds_whole_patterns_and_clk_periods():
    assert pump_cm.window(8) == pytest.approx(8e-9)
    assert pump_cm.window(1) == pytest.approx(4e-9)
    assert pump_cm.window(3) == pytest.approx(12e-9)


def test_pulses_give_one_error_and_reference_per_transition():
    error, reference = pump_cm.pulses(8, 19e-9)
    assert len(error) == 3 and len(reference) == 3
    assert error[0] == pytest.approx((2e-9, 2.5e-9))
    assert reference[0] == pytest.approx((2.5e-9, 3.5e-9))
    _, merged = pump_cm.pulses(1, 6e-9)
    assert len(merged) == 1


def exponential(tau, amplitude=0.02, final=0.41):
    """A step at hand-off that decays to final, after an acquisition that wanders by 10 mV."""
    time = np.linspace(0, pump_cm.STOP, 4001)
    elapsed = np.clip(time - pump_cm.HANDOFF, 0, None)
    common = final + amplitude * np.exp(-elapsed / tau)
    before = time < pump_cm.HANDOFF
    common[before] = final - 0.01 * np.sin(2 * np.pi * time[before] / 10e-9)
    return time, common


@pytest.mark.parametrize("tau", [6e-9, 12e-9])
@pytest.mark.parametrize("amplitude", [0.02, -0.02])
def test_settling_of_a_known_exponential(tau, amplitude):
    final, settle, slope = pump_cm.settling(*exponential(tau, amplitude))
    assert settle == pytest.approx(tau * np.log(abs(amplitude) / pump_cm.TOLERANCE), rel=0.03)
    assert final == pytest.approx(0.41, abs=1e-5)
    assert abs(slope) < 1e3


@pytest.mark.parametrize("rate", [2e3, -2e3, 5e3])
def test_drift_of_a_known_ramp(rate):
    time = np.linspace(0, pump_cm.STOP, 4001)
    final, settle, slope = pump_cm.settling(time, 0.40 + rate * time)
    assert slope == pytest.approx(rate, rel=1e-6)
    assert settle == 0.0
    assert final == pytest.approx(0.40 + rate * (pump_cm.STOP - pump_cm.DRIFT_SPAN / 2), abs=1e-6)


def test_a_slow_tail_counts_in_the_settling_time():
    # a line fitted over the last 60 ns follows this tail, so settling is timed against the final level
    tau, size = 150e-9, 0.006
    time = np.linspace(0, pump_cm.STOP, 8001)
    elapsed = np.clip(time - pump_cm.HANDOFF, 0, None)
    common = 0.40 - size * np.exp(-elapsed / tau)
    final, settle, _ = pump_cm.settling(time, common)
    tail = np.mean(np.exp(-elapsed[time >= pump_cm.STOP - pump_cm.DRIFT_SPAN] / tau))
    assert final == pytest.approx(0.40 - size * tail, abs=1e-6)
    assert settle == pytest.approx(-tau * np.log(tail + pump_cm.TOLERANCE / size), rel=0.01)
    assert settle > 0.05e-6


def test_settling_that_never_ends_fails():
    time = np.linspace(0, pump_cm.STOP, 4001)
    ringing = 0.41 + 0.01 * np.sin(2 * np.pi * time / 20e-9)
    with pytest.raises(spice.SimulationError):
        pump_cm.settling(time, ringing)


def test_settling_is_timed_from_the_start_given():
    time, common = exponential(10e-9)
    _, from_handoff, _ = pump_cm.settling(time, common)
    _, from_release, _ = pump_cm.settling(time, common, start=pump_cm.RELEASE)
    assert from_handoff == pytest.approx(10e-9 * np.log(0.02 / pump_cm.TOLERANCE), rel=0.03)
    assert from_release == pytest.approx(from_handoff + pump_cm.HANDOFF - pump_cm.RELEASE, rel=1e-6)


def test_acquisition_alone_does_not_settle_late():
    # a common mode that wanders only before hand-off has settled at hand-off
    time, common = exponential(10e-9, amplitude=0.0)
    assert pump_cm.settling(time, common)[1] == 0.0


@pytest.mark.parametrize("bad", ["nan", "short", "reversed", "unequal", "start_late", "start_early", "empty"])
def test_garbled_common_mode_fails(bad):
    time, common = exponential(10e-9)
    start = pump_cm.HANDOFF
    if bad == "nan":
        common[3000] = np.nan
    elif bad == "short":
        time, common = time[:10], common[:10]
    elif bad == "reversed":
        time = time[::-1]
    elif bad == "unequal":
        common = common[:-1]
    elif bad == "start_late":
        start = pump_cm.STOP - pump_cm.DRIFT_SPAN / 2
    elif bad == "start_early":
        time, common = time[time > 0.1e-6], common[time > 0.1e-6]
    else:
        time, common = np.array([]), np.array([])
    with pytest.raises(spice.SimulationError):
        pump_cm.settling(time, common, start=start)


def test_closed_run_gives_the_mean_of_both_sides(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    rows = np.column_stack([time, 0.40 + time * 1e6, time, 0.30 - time * 1e6, time, 0.5 + 0 * time])
    np.savetxt(tmp_path / "common.txt", rows)
    found_time, common = pump_cm.closed_common(tmp_path)
    assert found_time == pytest.approx(time)
    assert common == pytest.approx(0.35 + 0 * time)


@pytest.mark.parametrize("garble", ["missing", "empty", "one side"])
def test_missing_or_garbled_closed_run_fails(tmp_path, garble):
    if garble == "empty":
        (tmp_path / "common.txt").write_text("")
    elif garble == "one side":
        np.savetxt(tmp_path / "common.txt", np.column_stack([np.arange(5.0), np.ones(5)]))
    with pytest.raises((spice.SimulationError, ValueError)):
        pump_cm.closed_common(tmp_path)


@pytest.mark.parametrize("start, code, pulse, idle", [("low", 1, "Vfdn", "Vfup"), ("high", 3, "Vfup", "Vfdn")])
def test_closed_deck_from_a_hold_end(start, code, pulse, idle):
    text = pump_cm.closed_deck({"xlf.outp": 0.45, "xlf.outn": 0.36}, "tt", 1, XOR, start=start)
    lines = {line.split()[0]: line for line in text.splitlines() if line.split()}
    # the held state comes from the operating point, so only the rotation's nets get .ic
    assert "xlf.outp" not in lines[".ic"] and "xcp.role0" in lines[".ic"]
    for bit in range(2):
        if code >> bit & 1:
            assert lines[f"Vhold{bit}"] == f"Vhold{bit} hold{bit}_source 0 pwl(0 0.7 4.000n 0.7 5.000n 0)"
        else:
            assert lines[f"Vhold{bit}"] == f"Vhold{bit} hold{bit} 0 0"
    assert lines[pulse].endswith("pwl(0.000n 0.0000 8.000n 0.0000 8.200n 0.7000 208.000n 0.7000 208.200n 0.0000)")
    assert lines[idle] == f"{idle} {idle[1:].lower()} 0 0"
    assert lines["Venable"].endswith("pwl(0.000n 0.0000 220.000n 0.0000 220.200n 0.7000)")
    assert "tran 1p 0.560u 0 10p" in text and ".option method=trap" in text


def test_hold_end_sequences():
    assert pump_cm.sequence("middle") == (2, pump_cm.RELEASE, pump_cm.ACQUISITION, pump_cm.HANDOFF, pump_cm.STOP)
    for start in ("low", "high"):
        code, release, pulses, handoff, stop = pump_cm.sequence(start)
        (name, begin, end), = pulses
        # one outward pulse of 200 ns after the release, ending before hand-off, with the drift span after it
        assert end - begin == pytest.approx(200e-9)
        assert release < begin and end < handoff < stop - 0.3e-6
        assert code == {"low": 1, "high": 3}[start] and name == {"low": "fdn", "high": "fup"}[start]
    with pytest.raises(ValueError):
        pump_cm.sequence("top")


def test_closed_deck_hands_off_after_one_sided_pulses():
    text = pump_cm.closed_deck({"xlf.outp": 0.45, "xlf.outn": 0.36}, "tt", 1, XOR)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith(("Venable", "Vfup", "Vfdn"))}
    enable = sources["Venable"]
    assert "0.000n 0.0000 60.000n 0.0000 60.200n 0.7000" in enable and enable.count(" 0.7000") == 1
    assert "24.000n 0.0000 24.200n 0.7000 28.000n 0.7000 28.200n 0.0000" in sources["Vfup"]
    assert "30.000n 0.0000 30.200n 0.7000 34.000n 0.7000 34.200n 0.0000" in sources["Vfdn"]
    # the pulses end before hand-off and never overlap
    assert all(stop < pump_cm.HANDOFF for _, _, stop in pump_cm.ACQUISITION)
    assert pump_cm.RELEASE < min(start for _, start, _ in pump_cm.ACQUISITION)


def test_balance_of_a_known_source_curve():
    common = np.linspace(0.376, 0.436, 241)
    current = 5e-6 * np.exp(-(common - 0.406) / 0.004)
    assert pump_cm.balance(common, current, 5e-6) == pytest.approx(0.406, abs=1e-5)
    assert pump_cm.balance(common, current, 5e-6 * np.e) == pytest.approx(0.402, abs=1e-4)


def test_balance_out_of_range_or_rising_fails():
    common = np.linspace(0.376, 0.436, 241)
    current = 5e-6 * np.exp(-(common - 0.406) / 0.004)
    with pytest.raises(spice.SimulationError):
        pump_cm.balance(common, current, 1.0)
    with pytest.raises(spice.SimulationError):
        pump_cm.balance(common, current[::-1], 5e-6)


def ramps(low_knee, high_knee):
    """Synthetic compliance ramps: legs lose current once outn falls below low_knee, the sources into outp
    once it rises above high_knee, and source a runs 10 % above b."""
    difference = np.linspace(0, 0.3, 301)
    common = 0.406
    outn, outp = common - difference / 2, common + difference / 2
    legs = 10e-6 * (1 - 0.5 * np.clip(low_knee - outn, 0, None))
    plus = 3.3e-6 * (1 - 0.5 * np.clip(outp - high_knee, 0, None))
    minus = np.full_like(difference, 3.0e-6)
    return common, difference, (plus, minus), (plus, minus - legs)


def test_limits_find_known_knees_and_ignore_the_source_shift():
    common, difference, dumped, erring = ramps(0.33, 0.47)
    low, high = pump_cm.limits(common, difference, dumped, erring)
    assert low == pytest.approx(0.33 - 0.04, abs=1.5e-3)
    assert high == pytest.approx(0.47 + 0.04, abs=1.5e-3)


def test_limits_that_the_ramp_does_not_reach_fail():
    common, difference, dumped, erring = ramps(0.0, 0.47)
    with pytest.raises(spice.SimulationError):
        pump_cm.limits(common, difference, dumped, erring)


DIFFERENCES = {"low": -0.1, "middle": 0.0, "high": 0.12}


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_and_spread_take_the_worst_in_either_order(order):
    found = {("eighth", "low"): 0.420, ("eighth", "middle"): 0.418, ("eighth", "high"): 0.419,
             ("full", "low"): 0.390, ("full", "middle"): 0.392, ("full", "high"): 0.391}
    found = dict(list(found.items())[::order])
    out = pump_cm.figures(found, DIFFERENCES, (0.35, 0.48), 0.406, (0.3925, 0.1e-6, 1e3), {"low": (0, 0), "high": (0, 0)})
    # high side of (eighth, high) is 0.479, 1 mV from 0.48; low side of (full, high) is 0.331, 19 mV under 0.35
    assert out["headroom_drawn_mv"] == pytest.approx(-19.0, abs=1e-6)
    assert out["headroom_min_mv"] == pytest.approx(-19.0 - 1e3 * pump_cm.CMFB_OFFSET_3SIGMA, abs=1e-6)
    assert out["cm_spread_mv"] == pytest.approx(30.0, abs=1e-6)
    assert out["cm_error_mv"] == pytest.approx(16.0, abs=1e-6)
    assert out["closed_error_mv"] == pytest.approx(0.5, abs=1e-6)
    assert out["settle_us"] == pytest.approx(0.1)
    assert out["drift_mv_per_us"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_the_high_side_when_it_is_worse(order):
    found = {("half", "low"): 0.40, ("half", "high"): 0.43}
    found = dict(list(found.items())[::order])
    assert pump_cm.headroom(found, DIFFERENCES, 0.30, 0.48, offset=0.0) == pytest.approx(0.48 - 0.49)
    assert pump_cm.headroom(found, DIFFERENCES, 0.30, 0.48) == pytest.approx(0.48 - 0.49 - pump_cm.CMFB_OFFSET_3SIGMA)


def test_net_current_reads_both_charges_and_fails_without_them():
    log = "charge_p            =  4.0e-14 from=  3e-09 to=  1.1e-08\ncharge_n            =  -2.0e-14 from=  3e-09 to=  1.1e-08\n"
    assert pump_cm.net_current(log, 8) == pytest.approx(2.5e-6)
    with pytest.raises(spice.SimulationError):
        pump_cm.net_current(log.splitlines()[0], 8)
    with pytest.raises(spice.SimulationError):
        pump_cm.net_current("charge_p = failed\n", 8)


def test_held_run_writes_only_under_its_folder(monkeypatch, tmp_path):
    written = []

    def run(body, folder, name, minutes=30):
        written.append(Path(folder))
        return "charge_p = 1e-14 from= 3e-09 to= 1.1e-08\ncharge_n = 1e-14 from= 3e-09 to= 1.1e-08\n"

    monkeypatch.setattr(spice, "run", run)
    assert pump_cm.run_held("eighth", "low", -0.1, "tt", XOR, tmp_path / "run") == pytest.approx(2.5e-6)
    assert written and all(tmp_path in folder.parents for folder in written)


def test_missing_waveform_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda body, folder, name, minutes=30: spice.DONE)
    with pytest.raises((spice.SimulationError, OSError)):
        pump_cm.sources(0.0, "tt", XOR, tmp_path)
    with pytest.raises((spice.SimulationError, OSError)):
        pump_cm.ramp("dump", "tt", XOR, tmp_path)
    with pytest.raises((spice.SimulationError, OSError)):
        pump_cm.xor_source("tt", tmp_path)


@pytest.mark.parametrize("every, error_fraction, reference_fraction", [(8, 1 / 16, 1 / 8), (2, 1 / 4, 1 / 2), (1, 1 / 2, 1.0)])
def test_pulse_duty_over_a_held_window(every, error_fraction, reference_fraction):
    start = pump_cm.WINDOW_START
    stop = start + 4 * pump_cm.window(every)
    error, reference = pump_cm.pulses(every, stop + 2e-9)

    def inside(intervals):
        return sum(max(0.0, min(end, stop) - max(begin, start)) for begin, end in intervals) / (stop - start)

    assert inside(error) == pytest.approx(error_fraction, rel=1e-6)
    assert inside(reference) == pytest.approx(reference_fraction, rel=1e-6)


ENDS = {"low": -0.10, "middle": 0.0, "high": 0.12}


def end_levels(high_end, low_end):
    return {("eighth", "low"): 0.41, ("eighth", "high"): high_end, ("full", "low"): low_end, ("full", "high"): 0.40}


@pytest.mark.parametrize("order", [1, -1])
def test_margins_put_the_offset_on_the_side_it_eats(order):
    found = dict(list(end_levels(0.42, 0.40).items())[::order])
    # rising side of (eighth, high) 0.42 + 0.06 + 0.02 against 0.50, falling side of (full, high) 0.40 - 0.06 - 0.02
    # against 0.30
    least = pump_cm.margins(found, ENDS, 0.30, 0.50, offset=0.02)
    assert least["high"] == pytest.approx(0.0, abs=1e-9)
    assert least["low"] == pytest.approx(0.02, abs=1e-9)
    assert pump_cm.margins(found, ENDS, 0.30, 0.50, offset=0.0)["high"] == pytest.approx(0.02, abs=1e-9)
    assert pump_cm.headroom(found, ENDS, 0.30, 0.50) == pytest.approx(0.50 - 0.48 - pump_cm.CMFB_OFFSET_3SIGMA, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_the_low_side_when_it_is_worse(order):
    found = dict(list(end_levels(0.40, 0.37).items())[::order])
    # falling side of (full, low) 0.37 - 0.05 - 0.02 sits at 0.30, 10 mV under 0.31
    assert pump_cm.headroom(found, ENDS, 0.31, 0.52, offset=0.02) == pytest.approx(-0.01, abs=1e-9)
    assert pump_cm.margins(found, ENDS, 0.31, 0.52, offset=0.02)["high"] == pytest.approx(0.04, abs=1e-9)


@pytest.mark.parametrize("found, differences, limits, offset", [
    ({("eighth", "low"): 0.41}, ENDS, (0.30, 0.50), 0.02),
    (end_levels(0.42, 0.40), {"low": -0.1}, (0.30, 0.50), 0.02),
    (end_levels(0.42, 0.40), ENDS, (0.50, 0.30), 0.02),
    (end_levels(0.42, 0.40), ENDS, (0.30, 0.50), -0.02),
])
def test_margins_of_garbled_input_fail(found, differences, limits, offset):
    with pytest.raises(ValueError):
        pump_cm.margins(found, differences, *limits, offset=offset)


def probe_sweep(high=0.697, low=0.297, low_ohms=380.0, high_ohms=500.0, points=21):
    current = np.linspace(-1e-5, 1e-5, points)
    columns = np.column_stack([low + low_ohms * current, np.full(points, high), high + high_ohms * current,
                               np.full(points, low)])
    return current, columns


def test_xor_levels_of_a_known_sweep():
    high, low, ohms = pump_cm.xor_levels(*probe_sweep())
    assert high == pytest.approx(0.697, abs=1e-9)
    assert low == pytest.approx(0.297, abs=1e-9)
    assert ohms == pytest.approx(440.0, rel=1e-6)
    assert pump_cm.xor_levels(*probe_sweep(low_ohms=760.0, high_ohms=1000.0))[2] == pytest.approx(880.0, rel=1e-6)


@pytest.mark.parametrize("garble", ["swapped", "nan", "columns", "falling", "negative", "unequal"])
def test_xor_levels_of_a_garbled_sweep_fail(garble):
    current, columns = probe_sweep()
    if garble == "swapped":
        current, columns = probe_sweep(high=0.297, low=0.697)
    elif garble == "nan":
        columns[3, 2] = np.nan
    elif garble == "columns":
        columns = columns[:, :3]
    elif garble == "falling":
        current = current[::-1]
    elif garble == "negative":
        current, columns = probe_sweep(low_ohms=-380.0)
    else:
        current, columns = probe_sweep(low_ohms=200.0, high_ohms=500.0)
    with pytest.raises(spice.SimulationError):
        pump_cm.xor_levels(current, columns)


def test_detector_runs_at_the_xor_levels_and_resistance():
    text = pump_cm.detector((0.69, 0.29, 450.0), 8, 12e-9)
    sources = [line for line in text.splitlines() if line.startswith("Verr_p")]
    assert "0.0000n 0.2900" in sources[0] and "0.6900" in sources[0]
    assert "Rerr_p err_source_p errp 450.0" in text
    held = pump_cm.static_detector((0.69, 0.29, 450.0), "error")
    assert "Verrp errp_source 0 0.6900" in held and "Verrn errn_source 0 0.2900" in held
    assert "Rrefn refn_source refn 450.0" in held


def test_xor_deck_probes_yp_of_both_xors():
    text = pump_cm.xor_deck("tt")
    assert "Xequal qp qn qp qn bias_equal" in text and "Xunequal qp qn qn qp bias_unequal" in text
    assert "Gprobe_yp_equal 0 yp_equal probe 0 1" in text and "Gprobe_yp_unequal 0 yp_unequal probe 0 1" in text
    assert "Gprobe_yn" not in text
    assert "xbias iref" in text


def test_xor_cells_missing_from_signoff_netlist_fail(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias iref out0 vdd vss\n.ends\n.subckt hogge_latch dp dn ckp ckn bias qp qn vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SimulationError):
        pump_cm.own_cells("bias", "hogge_latch", "hogge_xor")
    assert str(netlist) in pump_cm.own_cells("bias", "hogge_latch")


# control window from the drawn filter

def test_window_points_take_the_filters_levels(monkeypatch, tmp_path):
    monkeypatch.setattr(pump_cm.vco, "filter_window", lambda changes=None, folder=None: (0.2325, 0.3325, 0.4325))
    assert pump_cm.window_points(tmp_path) == {"low": 0.2325, "middle": 0.3325, "high": 0.4325}


def relation_stand_in(corner, folder=None):
    # vctrl = 0.3325 + 0.93 (outp - outn)
    difference = np.linspace(-0.15, 0.15, 31)
    return difference, 0.3325 + 0.93 * difference


def test_differences_follow_the_window_points(monkeypatch, tmp_path):
    monkeypatch.setattr(pump_cm.loop_filter, "relation", relation_stand_in)
    found = pump_cm.differences_at(None, tmp_path, {"low": 0.2325, "middle": 0.3325, "high": 0.4325})
    assert found["middle"] == pytest.approx(0.0, abs=1e-9)
    assert found["high"] == pytest.approx(0.1 / 0.93) and found["low"] == pytest.approx(-0.1 / 0.93)


@pytest.mark.parametrize("points", [{"low": 0.2325, "middle": 0.3325}, {"low": 0.10, "middle": 0.3325, "high": 0.4325}])
def test_differences_refuse_missing_or_unreachable_points(monkeypatch, tmp_path, points):
    monkeypatch.setattr(pump_cm.loop_filter, "relation", relation_stand_in)
    with pytest.raises(ValueError):
        pump_cm.differences_at(None, tmp_path, points)


def test_pump_cell_is_flat_with_source_a_shifted(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt charge_pump outp outn vdd vss\nNcm_source_a cm_a gate vdd vdd pmos_lvt nfin=4\n"
                       "Xleg0 outp vss charge_pump_leg\n.ends\n"
                       ".subckt charge_pump_leg out vss\nNsteer_n out gate_n tail vss nmos_rvt nfin=1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = pump_cm.pump_cell()
    assert text.startswith(".subckt charge_pump_shifted outp outn vdd vss\n")
    assert "Ncm_source_a cm_a gate vdd vdd pmos_lvt nfin=4 delvtrand=0.005" in text
    assert "Nleg0_steer_n outp leg0_gate_n leg0_tail vss nmos_rvt nfin=1" in text
    assert "Xleg0" not in text and "charge_pump_leg" not in text


def test_pump_cell_without_the_pump_or_its_leg_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    netlist.write_text(".subckt loop_filter a vss\nRone a vss 1k\n.ends\n")
    with pytest.raises(spice.SimulationError):
        pump_cm.pump_cell()
    netlist.write_text(".subckt charge_pump a vss\nNcm_source_a a a vss vss pmos_lvt nfin=4\nXleg0 a vss charge_pump_leg\n.ends\n")
    with pytest.raises(spice.SimulationError):
        pump_cm.pump_cell()


def test_drawn_pump_rotation_nets_keep_their_names():
    # ring_state's nets must exist in the flattened pump, or .ic would set nothing
    text = pump_cm.pump_cell()
    for node in pump_cm.ring_state(0.7):
        assert re.search(rf"\s{node.split('.', 1)[1]}\s", text), node


# closed runs from the hold ends

def sides(low_dip=0.010, high_rise=0.004, common=0.38, difference=0.10, start=pump_cm.END_HANDOFF):
    """outp on the low side and outn on the high side. After start the common mode dips by low_dip for 1 ns and
    decays in 5 ns, and one sample of outn lies high_rise above its level. Before start both sides lie far out."""
    time = np.linspace(0, pump_cm.END_STOP, 5601)
    after = time > start
    dip = np.where(after, low_dip * np.exp(-np.clip(time - start - 1e-9, 0, None) / 5e-9), 0.0)
    plus = common - difference / 2 - dip
    minus = common + difference / 2 - dip
    minus[np.argmax(after) + 100] = common + difference / 2 + high_rise
    plus[~after] -= 0.2
    minus[~after] += 0.2
    return time, plus, minus


@pytest.mark.parametrize("swap", [False, True])
def test_run_margins_of_known_sides(swap):
    time, plus, minus = sides()
    if swap:
        plus, minus = minus, plus
    # the low side's lowest point lies 10 mV under 0.33 V, the high side's highest 4 mV over 0.43 V
    found = pump_cm.run_margins(time, plus, minus, pump_cm.END_HANDOFF, 0.30, 0.46, offset=0.005)
    assert found["low"] == pytest.approx(0.33 - 0.010 - 0.005 - 0.30, abs=1e-4)
    assert found["high"] == pytest.approx(0.46 - 0.434 - 0.005, abs=1e-6)
    drawn = pump_cm.run_margins(time, plus, minus, pump_cm.END_HANDOFF, 0.30, 0.46, offset=0.0)
    assert drawn["low"] - found["low"] == pytest.approx(0.005)


def test_run_margins_ignore_the_legs_off_part():
    time, plus, minus = sides()
    found = pump_cm.run_margins(time, plus, minus, pump_cm.END_HANDOFF, 0.30, 0.46, offset=0.0)
    assert found["low"] > 0.0 and found["high"] > 0.0
    early = pump_cm.run_margins(time, plus, minus, pump_cm.END_HANDOFF / 2, 0.30, 0.46, offset=0.0)
    assert early["low"] < -0.1 and early["high"] < -0.1


@pytest.mark.parametrize("garble", ["nan", "unequal", "reversed", "late", "limits", "offset"])
def test_run_margins_of_garbled_input_fail(garble):
    time, plus, minus = sides()
    start, low, high, offset = pump_cm.END_HANDOFF, 0.30, 0.46, 0.005
    if garble == "nan":
        minus[-3] = np.nan
    elif garble == "unequal":
        plus = plus[:-1]
    elif garble == "reversed":
        time = time[::-1]
    elif garble == "late":
        start = pump_cm.END_STOP
    elif garble == "limits":
        low, high = high, low
    else:
        offset = -0.005
    with pytest.raises((spice.SimulationError, ValueError)):
        pump_cm.run_margins(time, plus, minus, start, low, high, offset)


def write_sides(folder, time, plus, minus):
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "common.txt", np.column_stack([time, plus, time, minus, time, 0 * time]))


@pytest.mark.parametrize("start", ["low", "high"])
def test_end_figures_of_a_known_run(tmp_path, start):
    time, plus, minus = sides(low_dip=0.020, high_rise=0.0)
    if start == "high":
        plus, minus = minus, plus
    write_sides(tmp_path / start, time, plus, minus)
    settle, margin = pump_cm.end_figures(tmp_path / start, start, (0.30, 0.46))
    # a 20 mV step of the common mode held 1 ns and decaying in 5 ns comes within 2 mV after 1 ns and 5 ns times ln 10
    assert settle == pytest.approx(1e-9 + 5e-9 * np.log(10), rel=0.02)
    assert margin == pytest.approx(min(0.33 - 0.020 - 0.30, 0.46 - 0.43) - pump_cm.CMFB_OFFSET_3SIGMA, abs=2e-4)


def test_end_figures_of_a_missing_run_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump_cm.end_figures(tmp_path, "low", (0.30, 0.46))
    with pytest.raises(ValueError):
        pump_cm.end_figures(tmp_path, "top", (0.30, 0.46))


FOUND = {("full", "low"): 0.39, ("full", "middle"): 0.392, ("full", "high"): 0.391}


@pytest.mark.parametrize("order", [1, -1])
def test_end_figures_take_the_worse_end_in_either_order(order):
    ends = dict(list({"low": (0.004e-6, 0.012), "high": (0.009e-6, 0.020)}.items())[::order])
    out = pump_cm.figures(FOUND, DIFFERENCES, (0.30, 0.48), 0.38, (0.392, 0.005e-6, 1e3), ends)
    assert out["settle_ends_us"] == pytest.approx(0.009)
    assert out["headroom_ends_mv"] == pytest.approx(12.0)
    ends = dict(list({"low": (0.009e-6, 0.020), "high": (0.004e-6, 0.012)}.items())[::order])
    out = pump_cm.figures(FOUND, DIFFERENCES, (0.30, 0.48), 0.38, (0.392, 0.005e-6, 1e3), ends)
    assert out["settle_ends_us"] == pytest.approx(0.009)
    assert out["headroom_ends_mv"] == pytest.approx(12.0)


def test_figures_without_both_ends_fail():
    with pytest.raises(ValueError):
        pump_cm.figures(FOUND, DIFFERENCES, (0.30, 0.48), 0.38, (0.392, 0.005e-6, 1e3), {"low": (0.004e-6, 0.012)})
