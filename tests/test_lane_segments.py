import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import lane  # noqa: E402
from channel import reach  # noqa: E402
from channel import transmitter  # noqa: E402
from sim import measure  # noqa: E402
from sim import spice  # noqa: E402

UI = lane.UI
VDD = 0.7
START = 1.5e-9
CENTRE = 1.0e-9
PREAMBLE = 32
TAIL = 16
EDGE = 10e-12
# the demultiplexer's words in the synthetic runs: one at every clk_word edge, from bit WORD_OFFSET of the sent bits
WORD_PERIOD = 8 * UI
WORD_OFFSET = -4


def ramps(times, levels, edge=EDGE):
    """Breakpoints of a signal that steps to levels[k] at times[k], each step a linear ramp over edge."""
    points, values = [0.0], [levels[0]]
    for moment, before, after in zip(times[1:], levels[:-1], levels[1:]):
        points += [moment - edge / 2, moment + edge / 2]
        values += [before, after]
    return np.array(points), np.array(values)


def synthetic_run(bits, start, stop, ones=0.2, zeros=-0.2, current=1e-3, flips=(), word_offset=WORD_OFFSET):
    """(time, wave) of an ideal lane run: the CTLE output holds ones or zeros volts through each bit of bits, sent
    from start and delayed by CENTRE - UI/2, and the words carry bits with the sent indices in flips inverted."""
    time = np.arange(0.0, stop, 1e-12)
    delay = CENTRE - UI / 2
    boundaries = start + delay + UI * np.arange(len(bits) + 1)
    levels = [zeros] + [ones if bit else zeros for bit in bits]
    ctle = np.interp(time, *ramps(np.concatenate(([0.0], boundaries[:-1])), levels))

    received = [bit ^ (index in flips) for index, bit in enumerate(bits)]
    edges = WORD_PERIOD / 2 + WORD_PERIOD * np.arange(int(stop / WORD_PERIOD))
    changes = np.concatenate(([0.0], edges[:-1] + WORD_PERIOD / 2))
    wave = {}
    for bit in range(8):
        picked = [word_offset + 8 * word + bit for word in range(edges.size)]
        levels = [VDD * received[index] if 0 <= index < len(received) else 0.0 for index in picked]
        wave[f"v(din{bit})"] = np.interp(time, *ramps(changes, levels))
    clock = [VDD * (word % 2) for word in range(edges.size + 1)]
    wave["v(clk_word)"] = np.interp(time, *ramps(np.concatenate(([0.0], edges)), clock))
    wave["v(xlane.cp)"] = 0.35 + ctle / 2
    wave["v(xlane.cn)"] = 0.35 - ctle / 2
    for name in ("v(xlane.ckp)", "v(xlane.ckn)", "v(xlane.fp)", "v(xlane.fn)"):
        wave[name] = np.full_like(time, 0.35)
    wave["v(xlane.vctrl)"] = np.full_like(time, 0.34)
    wave["i(vdd)"] = np.full_like(time, -current)
    return time, wave


def sequence():
    sent = transmitter.prbs7(PREAMBLE + lane.CHECKED + TAIL)
    return sent, transmitter.aggressors(len(sent))


def segment_runs(parts, levels, currents=None, flips=None):
    """Synthetic runs of the segments, with each segment's CTLE levels, current and flipped checked bits."""
    runs = []
    for index, part in enumerate(parts):
        stop = START + len(part.sent) * UI + lane.CLEARANCE
        wrong = [PREAMBLE + bit - part.first for bit in (flips or {}).get(index, ())]
        runs.append(synthetic_run(part.sent, START, stop, *levels[index],
                                  current=(currents or [1e-3] * len(parts))[index], flips=wrong))
    return runs


# shares

@pytest.mark.parametrize("segments", [1, 2, 3, 4])
def test_shares_cover_every_checked_bit_once(segments):
    found = lane.shares(lane.CHECKED, segments)
    covered = [bit for first, count in found for bit in range(first, first + count)]
    assert covered == list(range(127))
    sizes = [count for _, count in found]
    assert max(sizes) - min(sizes) <= 1
    assert sizes == sorted(sizes, reverse=True)


def test_shares_of_four():
    assert lane.shares(127, 4) == [(0, 32), (32, 32), (64, 32), (96, 31)]


@pytest.mark.parametrize("segments", [0, -1, 128, 2.0, True, "4"])
def test_shares_refuse_a_count_outside_one_to_the_checked_bits(segments):
    with pytest.raises(ValueError, match="segments"):
        lane.shares(lane.CHECKED, segments)


def test_one_segment_is_the_whole_run():
    sent, neighbours = sequence()
    (part,) = lane.split(sent, neighbours, PREAMBLE, TAIL, 1)
    assert (part.first, part.count) == (0, 127)
    assert part.sent == sent
    assert part.neighbours == neighbours


@pytest.mark.parametrize("segments", [2, 3, 4])
def test_every_checked_bit_keeps_its_history(segments):
    sent, neighbours = sequence()
    parts = lane.split(sent, neighbours, PREAMBLE, TAIL, segments)
    checked = []
    for part in parts:
        assert len(part.sent) == PREAMBLE + part.count + TAIL
        for offset in range(part.count):
            index = PREAMBLE + offset
            whole = PREAMBLE + part.first + offset
            assert part.sent[index - PREAMBLE:index + 1] == sent[whole - PREAMBLE:whole + 1]
            for own, full in zip(part.neighbours, neighbours):
                assert own[index - PREAMBLE:index + 1] == full[whole - PREAMBLE:whole + 1]
        checked += part.sent[PREAMBLE:PREAMBLE + part.count]
    assert checked == sent[PREAMBLE:PREAMBLE + 127]


def test_split_refuses_bits_of_another_length():
    sent, neighbours = sequence()
    with pytest.raises(ValueError):
        lane.split(sent[:-1], neighbours, PREAMBLE, TAIL, 2)
    with pytest.raises(ValueError):
        lane.split(sent, (neighbours[0], neighbours[1][:-1]), PREAMBLE, TAIL, 2)


# figures over the union

@pytest.mark.parametrize("levels", [[(0.2, -0.25), (0.3, -0.1)], [(0.3, -0.1), (0.2, -0.25)]])
def test_union_takes_the_worst_one_and_the_worst_zero_of_unequal_segments(levels):
    # alone the segments open 450 and 400 mV, together the lowest one and the highest zero leave 300 mV
    sent, neighbours = sequence()
    parts = lane.split(sent, neighbours, PREAMBLE, TAIL, 2)
    assert [part.count for part in parts] == [64, 63]
    found = lane.union_figures(parts, segment_runs(parts, levels), START, CENTRE, PREAMBLE, VDD)
    assert found.eye.height_mv == pytest.approx(300.0, abs=1e-6)
    assert 0.9 < found.eye.width_ui < 1.0
    assert (found.bit_errors, found.bits_checked) == (0, 127)


def test_union_of_one_segment_is_the_single_run_eye():
    sent, neighbours = sequence()
    parts = lane.split(sent, neighbours, PREAMBLE, TAIL, 1)
    runs = segment_runs(parts, [(0.2, -0.25)])
    found = lane.union_figures(parts, runs, START, CENTRE, PREAMBLE, VDD)
    time, wave = runs[0]
    ctle = wave["v(xlane.cp)"] - wave["v(xlane.cn)"]
    window = (START + CENTRE - UI / 2 + PREAMBLE * UI, START + CENTRE - UI / 2 + (PREAMBLE + 127) * UI)
    alone = measure.eye_profile(time, ctle, UI, *window, bits=sent)
    assert found.eye.height_mv == alone.height_mv == pytest.approx(450.0, abs=1e-6)
    assert found.eye.width_ui == alone.width_ui
    assert found.eye.phase == alone.phase


@pytest.mark.parametrize("flips", [{0: [5], 1: [70, 126]}, {0: [0, 63]}, {1: [64]}])
def test_union_adds_the_errors_of_the_segments(flips):
    sent, neighbours = sequence()
    parts = lane.split(sent, neighbours, PREAMBLE, TAIL, 2)
    runs = segment_runs(parts, [(0.2, -0.2), (0.2, -0.2)], flips=flips)
    found = lane.union_figures(parts, runs, START, CENTRE, PREAMBLE, VDD)
    assert found.bit_errors == sum(len(bits) for bits in flips.values())
    assert found.bits_checked == 127
    assert [row["bit_errors"] for row in found.segments] == [len(flips.get(index, [])) for index in range(2)]


def test_union_energy_weighs_each_segment_by_its_bits():
    sent, neighbours = sequence()
    parts = lane.split(sent, neighbours, PREAMBLE, TAIL, 2)
    runs = segment_runs(parts, [(0.2, -0.2), (0.2, -0.2)], currents=[1e-3, 2e-3])
    found = lane.union_figures(parts, runs, START, CENTRE, PREAMBLE, VDD)
    assert found.energy_pj == pytest.approx(1e12 * VDD * (64 * 1e-3 + 63 * 2e-3) / 127 * UI, rel=1e-9)


def test_union_refuses_segments_aligned_apart():
    sent, neighbours = sequence()
    parts = lane.split(sent, neighbours, PREAMBLE, TAIL, 2)
    runs = segment_runs(parts, [(0.2, -0.2), (0.2, -0.2)])
    stop = START + len(parts[1].sent) * UI + lane.CLEARANCE
    runs[1] = synthetic_run(parts[1].sent, START, stop, word_offset=WORD_OFFSET + 1)
    with pytest.raises(ValueError, match="align"):
        lane.union_figures(parts, runs, START, CENTRE, PREAMBLE, VDD)


def test_a_missing_segment_result_fails():
    sent, neighbours = sequence()
    parts = lane.split(sent, neighbours, PREAMBLE, TAIL, 3)
    runs = segment_runs(parts, [(0.2, -0.2)] * 3)
    with pytest.raises(ValueError, match="3 segments of the lane run gave 2 results"):
        lane.union_figures(parts, runs[:2], START, CENTRE, PREAMBLE, VDD)
    runs[1] = None
    with pytest.raises(ValueError, match=r"segment 1 of the lane run \(checked bits 43 to 84\): the run gave no"):
        lane.union_figures(parts, runs, START, CENTRE, PREAMBLE, VDD)


@pytest.mark.parametrize("garble", ["nan", "short", "column"])
def test_a_garbled_segment_result_fails_and_names_the_segment(garble):
    sent, neighbours = sequence()
    parts = lane.split(sent, neighbours, PREAMBLE, TAIL, 2)
    runs = segment_runs(parts, [(0.2, -0.2), (0.2, -0.2)])
    time, wave = runs[1]
    if garble == "nan":
        wave["v(xlane.cp)"][len(time) // 2] = np.nan
    elif garble == "short":
        cut = time < START + 40 * UI
        runs[1] = time[cut], {name: values[cut] for name, values in wave.items()}
    else:
        del wave["i(vdd)"]
    with pytest.raises(ValueError, match=r"segment 1 of the lane run \(checked bits 64 to 126\)"):
        lane.union_figures(parts, runs, START, CENTRE, PREAMBLE, VDD)


def test_a_missing_or_garbled_waveform_file_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "lane_deck", lambda *arguments: "* deck")
    written = {}

    def run(body, folder, name, minutes=30, beside=False):
        written["beside"] = beside
        if "text" in written:
            (folder / "lane.txt").write_text(written["text"])
        return ""

    monkeypatch.setattr(lane.spice, "run", run)
    with pytest.raises(spice.SimulationError, match="wrote no waveforms"):
        lane.run_lane(tmp_path, beside=False)
    assert written["beside"] is False
    written["text"] = "0 1 0 2\n1e-12 1 1e-12 2\n"
    with pytest.raises(spice.SimulationError, match="2 waveforms where the deck saves 17"):
        lane.run_lane(tmp_path)
    written["text"] = "0 1 x\n"
    with pytest.raises(spice.SimulationError, match="lane.txt"):
        lane.run_lane(tmp_path)


# the bench end to end on synthetic runs

def bench(monkeypatch, tmp_path, segments, loop_gain=False):
    """prbs on ideal runs, with every deck's arguments kept by folder name."""
    decks = {}
    monkeypatch.setattr(lane, "initial_state", lambda vctrl, folder, behavioural: {})
    monkeypatch.setattr(lane, "channel_reach", lambda parameters, folder: reach.combined(
        {"victim": measure.Reach(8.13 * UI, 7.13 * UI, 15.96 * UI, 0.3)}))
    monkeypatch.setattr(lane, "pulse_centre", lambda code, folder, behavioural, reached: (CENTRE, 0.75))
    monkeypatch.setattr(lane, "aligned_start", lambda *arguments: (START, UI))
    monkeypatch.setattr(lane.spice, "parameters", lambda name=None: {"vdd": VDD, "rscale": 1.0, "cscale": 1.0,
                                                                     "wire": 1.0})

    def run_lane(folder, settings, state, bits, neighbours, start, stop, behavioural, beside=True):
        decks[folder.name] = (list(bits), tuple(list(part) for part in neighbours), start, stop, beside)
        return synthetic_run(bits, start, stop)

    monkeypatch.setattr(lane, "run_lane", run_lane)
    monkeypatch.setattr(lane, "gain_figures", lambda runs, *arguments: {"centre_stop": runs["run"][0][-1]})
    settings = lane.Settings(code=3, band=18, icp=4, vctrl=0.344)
    tmp_path.mkdir(parents=True, exist_ok=True)
    figures = lane.prbs(tmp_path, settings, None, [], loop_gain, segments=segments)
    return figures, decks, json.loads((tmp_path / "lane.json").read_text())


def test_one_segment_runs_the_deck_of_the_single_run(monkeypatch, tmp_path):
    figures, decks, report = bench(monkeypatch, tmp_path, 1, loop_gain=True)
    sent, neighbours = sequence()
    stop = START + len(sent) * UI + lane.CLEARANCE
    assert decks["run"] == (sent, tuple(neighbours), START, stop, True)
    assert set(decks) == {"run", "early", "late"}
    assert figures["centre_stop"] == pytest.approx(stop, abs=2e-12)
    assert "segments" not in report
    assert (figures["bit_errors"], figures["bits_checked"]) == (0, 127)


def test_four_segments_give_the_figures_of_one_run(monkeypatch, tmp_path):
    single, _, _ = bench(monkeypatch, tmp_path / "single", 1)
    figures, decks, report = bench(monkeypatch, tmp_path / "split", 4, loop_gain=True)
    assert set(decks) == {"segment0", "segment1", "segment2", "segment3", "early", "late"}
    assert all(deck[2] == START for name, deck in decks.items() if name.startswith("segment"))
    assert not any(deck[4] for name, deck in decks.items() if name.startswith("segment"))
    assert [len(decks[f"segment{index}"][0]) for index in range(4)] == [80, 80, 80, 79]
    assert [row["first_bit"] for row in report["segments"]] == [0, 32, 64, 96]
    for name in ("bit_errors", "bits_checked"):
        assert figures[name] == single[name]
    for name in ("eye_height_mv", "eye_width_ui", "energy_pj"):
        assert figures[name] == pytest.approx(single[name], rel=1e-9)
    # the first segment's bits reach past the feedback window, so it serves as the centre run
    assert figures["centre_stop"] == pytest.approx(decks["segment0"][3], abs=2e-12)


def test_segments_too_short_for_the_feedback_window_add_a_centre_run(monkeypatch, tmp_path):
    figures, decks, _ = bench(monkeypatch, tmp_path, 127, loop_gain=True)
    window = lane.feedback_window(START, CENTRE)
    sent, _ = sequence()
    assert decks["centre"][0] == sent
    assert decks["centre"][3] == window[1]
    assert figures["centre_stop"] == pytest.approx(window[1], abs=2e-12)
    assert figures["bits_checked"] == 127
