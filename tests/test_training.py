import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import plant  # noqa: E402
from training import host  # noqa: E402

DESIGN = ROOT / "build" / "tests" / "parameters_design.json"
TT = ROOT / "tests" / "cases" / "logic_tt.json"
SS = ROOT / "tests" / "cases" / "logic_ss.json"
FF = ROOT / "tests" / "cases" / "logic_ff.json"
# tb/make_corners.py on the characterisation at ss with rscale = cscale = 0.8, where the pump's true rate is about
# 1.7 times the training's design estimate and the training used to time out in the frequency pump (reason 12)
SMALL_PASSIVES = ROOT / "tests" / "cases" / "parameters_ss_small_passives.json"
HZ_PER_COUNT = plant.DIVISION * plant.REFERENCE_HZ / plant.WINDOWS[0]


@pytest.fixture(scope="module")
def data():
    return json.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def build_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("library")


@pytest.fixture(scope="module")
def design_run(tmp_path_factory, build_folder):
    return host.train(DESIGN, tmp_path_factory.mktemp("design"), build_folder=build_folder)


def test_locks_within_the_limit(design_run):
    result = design_run
    assert result["locked"] and not result["cal_fail"] and result["reason"] == 0 and result["returned"] == 0
    assert result["band"] == 16
    assert abs(result["frequency_hz"] - 4e9) < 100e3
    steps = result["steps_us"]
    print("lock budget (us):", {state: round(steps[state], 2) for state in
                                ("reset", "band search", "kvco", "frequency pump", "pull-in")},
          f"lock check {result['lock_us'] - sum(steps[s] for s in ('reset', 'band search', 'kvco', 'frequency pump', 'pull-in')):.2f}",
          f"lock {result['lock_us']:.2f}, sweep {result['sweep_us']:.2f}")
    assert result["sweep_us"] > 8 * host.SWEEP_WORDS * 2e-3


def test_design_point_locks_within_the_limit(design_run):
    assert design_run["lock_us"] < 20.0


def test_slow_corner_with_small_passives_locks(tmp_path, build_folder):
    result = host.train(SMALL_PASSIVES, tmp_path, build_folder=build_folder, sweep_words=64)
    assert result["locked"] and not result["cal_fail"] and result["reason"] == result["returned"] == 0
    assert result["lock_us"] < 20.0


def scaled_bands(path, factor):
    """A corner file with every band's frequency scaled by factor."""
    data = json.loads(Path(path).read_text())
    data["vco"]["frequency_hz"] = [[factor * frequency for frequency in band] for band in data["vco"]["frequency_hz"]]
    return data


def step_readings(result, state):
    """(band, window length, count) of every window that the training read in state."""
    trace = plant.read_trace(result["trace"])
    now = length = None
    band = plant.DEFAULTS[plant.BAND]
    readings = []
    for operation, address, value in trace:
        if operation == "write" and address == plant.STATUS:
            now = value & plant.STATE_MASK
        elif operation == "write" and address == plant.BAND:
            band = value
        elif operation == "write" and address == plant.CONTROL and value & plant.FD_START:
            length = (value & plant.LENGTH_MASK) >> plant.LENGTH_SHIFT
        elif operation == "read" and address == plant.FD_COUNT and now == state:
            readings.append((band, length, value))
    return readings


def pump_readings(result):
    """Double-window readings of the frequency pump, against twice the target."""
    return [count - 2 * result["target_count"] for _, length, count in step_readings(result, plant.FREQUENCY_PUMP)
            if length == 2]


def pump_ended(readings):
    """Whether the pump's double readings end in an exact one or in the first pair of opposite sign."""
    if not readings or not 1 <= len(readings) <= 3:
        return False
    if readings[-1] == 0:
        return all(reading != 0 for reading in readings[:-1])
    return readings[-1] * readings[-2] < 0 if len(readings) > 1 else False


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_pump_takes_its_rate_from_its_readings(tmp_path, build_folder, scale):
    data = json.loads(TT.read_text())
    data["pump"]["current_a"] = [scale * current for current in data["pump"]["current_a"]]
    result = host.train(data, tmp_path, build_folder=build_folder, sweep_words=64)
    assert result["locked"] and not result["cal_fail"] and result["reason"] == result["returned"] == 0
    assert pump_ended(pump_readings(result)), pump_readings(result)


@pytest.mark.parametrize("readings, ended", [([0], True), ([3, 0], True), ([2, -1], True), ([-2, 1], True),
                                             ([-4, -1, 0], True), ([2, 1, -1], True), ([2, 1], False),
                                             ([0, 1], False), ([1, 1, 1, -1], False), ([], False)])
def test_pump_end_known_answers(readings, ended):
    assert pump_ended(readings) is ended


def test_hand_off_starts_at_the_worst_residual(design_run):
    offsets = [values for time, name, *values in design_run["plant"].events if name == "hand-off"]
    assert len(offsets) == 1
    before, after = offsets[0]
    worst = plant.worst_residual_hz(4e9)
    assert abs(before) < worst
    assert abs(after) == pytest.approx(worst, rel=1e-6)


# the ff corner file with every band 0.78% low ended in cal_fail with reason 12 after 13.3 us of frequency pump
def test_fast_corner_with_bands_low_locks(tmp_path, build_folder):
    result = host.train(scaled_bands(FF, 0.9922), tmp_path, build_folder=build_folder, sweep_words=64)
    assert result["locked"] and not result["cal_fail"] and result["reason"] == result["returned"] == 0
    assert result["lock_us"] < 20.0
    assert pump_ended(pump_readings(result))


def test_icp_takes_the_characterised_hold_span(tmp_path, build_folder):
    result = host.train(SS, tmp_path, build_folder=build_folder, sweep_words=64)
    parameters, _, _ = host.lane_inputs(SS)
    span_mv = round(1e3 * (parameters.hold_v["high"] - parameters.hold_v["low"]))
    assert result["hold_span_mv"] == span_mv == 135
    assert ("write", plant.HOLD_SPAN, span_mv) in plant.read_trace(result["trace"])[:5]

    # the code nearest the nominal product from the kvco step's own readings over the characterised span
    (_, _, low), (_, _, high) = step_readings(result, plant.KVCO)
    kvco = (high - low) * HZ_PER_COUNT / (1e-3 * span_mv)
    distances = [abs(current * kvco - host.NOMINAL_PRODUCT) for current in result["icp_currents_a"]]
    assert result["icp"] == distances.index(min(distances))
    old = [abs(current * kvco * span_mv / 161 - host.NOMINAL_PRODUCT) for current in result["icp_currents_a"]]
    assert old.index(min(old)) != result["icp"]


# a quarter window at band 4 reads 129 (516 of 516) and keeps it, but its normal window reads 519, while band 3
# reads 514 (the ss corner file with every band 1.2 % high)
def test_band_kept_by_a_quarter_window_is_checked_against_the_band_below(tmp_path, build_folder):
    target_hz = 516 / 576 * 4e9
    result = host.train(scaled_bands(SS, 1.012), tmp_path, target_hz=target_hz, build_folder=build_folder,
                        sweep_words=64)
    assert result["target_count"] == 516
    readings = step_readings(result, plant.BAND_SEARCH)
    assert (4, 1, 129) in readings
    full = {band: count for band, length, count in readings if length == 0}
    assert full[4] == 519 and full[3] == 514
    assert [band for band, _, _ in readings][-1] == 3
    assert result["band"] == 3 and result["locked"]


def test_trace_has_one_line_a_register_call(tmp_path, build_folder, monkeypatch):
    calls = []
    for name in ("read", "write", "wait"):
        original = getattr(plant.Plant, name)

        def counted(self, *arguments, original=original, name=name):
            calls.append(name)
            return original(self, *arguments)
        monkeypatch.setattr(plant.Plant, name, counted)
    result = host.train(DESIGN, tmp_path, build_folder=build_folder, sweep_words=64)
    lines = result["trace"].read_text().splitlines()
    assert len(lines) == len(calls) > 100
    for line, name in zip(lines, calls):
        time_us, operation, address, value = line.split()
        assert operation == name and 0 <= int(address) <= plant.HOLD_SPAN and 0 <= int(value) <= 0xFFFFFFFF
        assert math.isfinite(float(time_us))
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times)


def test_reset_step_writes_the_target_and_the_replay_inputs(design_run):
    trace = plant.read_trace(design_run["trace"])
    assert ("write", plant.TARGET, 576) in trace[:4]
    replay = json.loads((design_run["trace"].parent / "replay.json").read_text())
    assert Path(replay["parameters"]) == DESIGN.resolve()
    assert replay["seed"] == 1 and replay["target_count"] == 576 and replay["handoff"] == "worst"
    assert replay["hold_span_mv"] == 161
    assert len(replay["eye_height_v"]) == 8
    assert replay["words"] == sum(value if operation == "wait" else 1 for operation, _, value in trace)


def test_corner_file_without_pulses_trains_the_same(data, design_run, tmp_path, build_folder):
    heights = plant.eye_heights(host.lane_inputs(DESIGN)[0])
    corner = {key: data[key] for key in plant.LANE_KEYS} | {"eye_height_v": heights}
    result = host.train(corner, tmp_path, build_folder=build_folder)
    assert result["trace"].read_text() == design_run["trace"].read_text()
    del corner["eye_height_v"]
    with pytest.raises(ValueError):
        host.train(corner, tmp_path / "no_heights", build_folder=build_folder)


def test_target_above_the_top_band_fails(data, tmp_path, build_folder):
    top = data["vco"]["frequency_hz"][31][2]
    result = host.train(data, tmp_path, target_hz=1.03 * top, build_folder=build_folder)
    assert result["cal_fail"] and not result["locked"]
    assert result["reason"] == result["returned"] == 1


def test_target_below_the_bottom_band_fails(data, tmp_path, build_folder):
    bottom = data["vco"]["frequency_hz"][0][0]
    result = host.train(data, tmp_path, target_hz=0.97 * bottom, build_folder=build_folder)
    assert result["cal_fail"] and not result["locked"]
    assert result["reason"] == result["returned"] == 2


def with_middle_counts(data, counts):
    """Bands whose middle frequencies read exact counts of a normal window, with the same relative tuning."""
    changed = copy.deepcopy(data)
    for band, count in counts.items():
        low, middle, high = changed["vco"]["frequency_hz"][band]
        frequency = count * HZ_PER_COUNT
        changed["vco"]["frequency_hz"][band] = [low / middle * frequency, frequency, high / middle * frequency]
    return changed


@pytest.mark.parametrize("counts, expected", [({16: 573, 17: 579}, 16), ({16: 573, 17: 578}, 17),
                                              ({16: 574, 17: 579}, 16)])
def test_band_tie_goes_to_the_lower_band(data, tmp_path, build_folder, counts, expected):
    result = host.train(with_middle_counts(data, counts), tmp_path, build_folder=build_folder, sweep_words=64)
    assert result["target_count"] == 576
    assert result["band"] == expected


def test_target_between_narrow_bands_is_outside_the_tuning(data, tmp_path, build_folder):
    narrow = copy.deepcopy(data)
    narrow["vco"]["frequency_hz"] = [[0.997 * middle, middle, 1.003 * middle]
                                     for _, middle, _ in data["vco"]["frequency_hz"]]
    between = 0.5 * (narrow["vco"]["frequency_hz"][16][1] + narrow["vco"]["frequency_hz"][17][1])
    result = host.train(narrow, tmp_path, target_hz=between, build_folder=build_folder)
    assert result["cal_fail"] and not result["locked"]
    assert result["band"] in (16, 17)
    assert result["reason"] == result["returned"] == 3


def test_hold_high_below_hold_low_is_not_positive(data, tmp_path, build_folder):
    swapped = copy.deepcopy(data)
    swapped["hold_v"]["low"], swapped["hold_v"]["high"] = data["hold_v"]["high"], data["hold_v"]["low"]
    result = host.train(swapped, tmp_path, build_folder=build_folder, hold_span=161)
    assert result["cal_fail"] and not result["locked"]
    assert result["reason"] == result["returned"] == 4


def test_pump_without_current_fails_after_its_double_windows(data, tmp_path, build_folder):
    weak = copy.deepcopy(data)
    weak["pump"]["current_a"] = [1e-3 * current for current in data["pump"]["current_a"]]
    # 0.3% under band 16's middle, so that no reading there is exact
    target_hz = 0.997 * data["vco"]["frequency_hz"][16][1]
    result = host.train(weak, tmp_path, target_hz=target_hz, build_folder=build_folder)
    assert result["band"] == 16
    assert result["cal_fail"] and not result["locked"]
    assert result["reason"] == result["returned"] == 5
    readings = pump_readings(result)
    assert len(readings) == 3 and all(reading > 0 for reading in readings)


@pytest.mark.parametrize("span", [0, -5, 0x10000])
def test_hold_span_outside_the_register_fails(tmp_path, build_folder, span):
    with pytest.raises(ValueError):
        host.train(DESIGN, tmp_path, build_folder=build_folder, hold_span=span)


def test_time_out_ends_in_cal_fail(tmp_path, build_folder):
    result = host.train(DESIGN, tmp_path, timeout_scale=1, build_folder=build_folder)
    assert result["cal_fail"] and result["reason"] == 8 + plant.BAND_SEARCH


def polls_until_failure(trace, start):
    """Polls of status after the write at trace[start] up to the write of failed, which only the host's read of
    status follows."""
    assert trace[-1][:2] == ("read", plant.STATUS)
    rows = trace[start + 1:-1]
    assert rows[-1][:2] == ("write", plant.STATUS) and rows[-1][2] & plant.STATE_MASK == plant.FAILED
    polls = rows[:-1]
    assert polls[0::2] == [("wait", 0, 16)] * (len(polls) // 2)
    assert [(operation, address) for operation, address, _ in polls[1::2]] == [("read", plant.STATUS)] * (len(polls) // 2)
    assert len(polls) % 2 == 0
    return len(polls) // 2


# 8192 words without a landing, as the sequencer: 482 polls of 17 words
def test_missing_reference_ends_the_band_search(tmp_path, build_folder):
    result = host.train(DESIGN, tmp_path, build_folder=build_folder, reference_stop_us=0.0)
    assert result["cal_fail"] and not result["locked"]
    assert result["reason"] == result["returned"] == plant.NO_REFERENCE
    trace = plant.read_trace(result["trace"])
    requests = [index for index, (operation, address, value) in enumerate(trace)
                if operation == "write" and address == plant.CONTROL and value & plant.FD_START]
    assert len(requests) == 1
    assert ("write", plant.STATUS, plant.BAND_SEARCH) in trace[:requests[0]]
    assert polls_until_failure(trace, requests[0]) == 482


# twice the lock check's 12 ticks and one of 64 reference cycles at 5 words a cycle: 490 polls of 17 words
def test_reference_stopping_in_the_lock_check_ends_it(design_run, tmp_path, build_folder):
    checks = [time for time, name, *values in design_run["plant"].events
              if name == "state" and values[0] == "lock check"]
    result = host.train(DESIGN, tmp_path, build_folder=build_folder, sweep_words=64,
                        reference_stop_us=1e6 * checks[0])
    assert result["cal_fail"] and not result["locked"]
    assert result["reason"] == result["returned"] == plant.NO_REFERENCE
    trace = plant.read_trace(result["trace"])
    check = trace.index(("write", plant.CONTROL, plant.MANUAL | plant.ENABLE | plant.LOCK_CHECK))
    assert polls_until_failure(trace, check) == 490

    # The failure's write of cal_fail stopped the lock check, so once clk_ref returns its waiting window lands and
    # nothing locks, although the loop still tracks. 1300 words hold two lock windows.
    bus = result["plant"]
    bus.schedule.reference_return_fs = bus.lane.time_fs
    bus.wait(1300)
    status = bus.read(plant.STATUS)
    assert status & plant.FD_DONE and status & plant.CAL_FAIL and status & plant.PRBS_SYNC
    assert not status & (plant.FD_BUSY | plant.LOCK_BUSY | plant.LOCKED)


# Band 0 reads 475 at the middle hold, so a target of 465 lies under every reading and inside band 0's tuning. The
# band search used to read the reading of band -1, below its array, whenever it ended on band 0.
def test_every_reading_above_the_target_ends_on_band_0(data, tmp_path, build_folder):
    result = host.train(data, tmp_path, target_hz=465 / 576 * 4e9, build_folder=build_folder, sweep_words=64)
    assert result["target_count"] == 465
    readings = step_readings(result, plant.BAND_SEARCH)
    assert [band for band, _, _ in readings] == [16, 8, 4, 2, 1, 0]
    assert all(count * (4 if length == 1 else 1) > 465 for _, length, count in readings)
    assert result["band"] == 0
    assert result["locked"] and not result["cal_fail"] and result["reason"] == result["returned"] == 0


def test_sweep_keeps_the_middle_of_the_widest_clean_run(tmp_path, build_folder):
    open_codes = {0, 1, 3, 4, 5, 6}
    result = host.train(DESIGN, tmp_path, build_folder=build_folder, sweep_words=512,
                        eye_height=lambda parameters, code: 0.1 if code in open_codes else 0.01)
    assert result["locked"] and result["code"] == 4


def test_error_probability_falls_as_the_eye_opens():
    budget = 37.5e-3
    rates = [plant.bit_error_probability(height, budget) for height in (-0.01, 0.0, 0.02, 0.037, 0.0375, 0.1)]
    assert rates[0] == rates[1] == 0.25
    assert rates[1] > rates[2] > rates[3] > 0
    assert rates[4] == rates[5] == 0.0


@pytest.mark.parametrize("garble", ["nan", "missing band", "missing pump"])
def test_garbled_parameters_fail(data, tmp_path, build_folder, garble):
    broken = copy.deepcopy(data)
    if garble == "nan":
        broken["vco"]["frequency_hz"][7][1] = float("nan")
    elif garble == "missing band":
        del broken["vco"]["frequency_hz"][12]
    else:
        del broken["pump"]["current_a"]
    with pytest.raises(ValueError):
        host.train(broken, tmp_path, build_folder=build_folder)
    assert not (tmp_path / "trace.txt").exists()


def test_icp_table_is_the_pump_design(build_folder):
    currents = host.icp_currents(host.load(build_folder))
    assert currents == pytest.approx([3.25e-6 * (8 + code) / 8 for code in range(8)])
