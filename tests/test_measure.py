import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure  # noqa: E402
from channel import transmitter  # noqa: E402

UI = 125e-12
VDD = 0.7


def prbs7(count):
    return np.array(transmitter.prbs7(count))


def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.4, int(stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def nrz(bits, start, amplitude, edge, jitter=0.0, cursors=(), stop=None):
    """Linear-edged NRZ with edges displaced alternately by +-jitter and with trailing cursors."""
    signs = 2 * np.asarray(bits) - 1.0
    scale = np.broadcast_to(np.asarray(amplitude, dtype=float), signs.shape)
    levels = scale * signs
    for delay, weight in enumerate(cursors, start=1):
        levels[delay:] += weight * scale[delay:] * signs[:-delay]

    corners_t, corners_v = [start - UI], [levels[0]]
    for n in range(1, len(bits)):
        middle = start + n * UI + (jitter if n % 2 else -jitter)
        corners_t += [middle - edge / 2, middle + edge / 2]
        corners_v += [levels[n - 1], levels[n]]
    corners_t.append(start + (len(bits) + 1) * UI)
    corners_v.append(levels[-1])
    time = uneven_time(stop or corners_t[-1], 0.7e-12)
    return time, np.interp(time, corners_t, corners_v)


# crossings and frequency

def sine(frequency, stop, start_phase=0.0):
    time = uneven_time(stop, 0.5e-12)
    return time, VDD / 2 + VDD / 2 * np.sin(2 * np.pi * frequency * time + start_phase)


def test_crossings_of_sine():
    time, value = sine(4e9, 5e-9)
    rising = measure.crossings(time, value, VDD / 2, "rising")
    falling = measure.crossings(time, value, VDD / 2, "falling")
    both = measure.crossings(time, value, VDD / 2, "both")

    assert np.allclose(rising, np.arange(1, rising.size + 1) / 4e9, atol=0.02e-12)
    assert np.allclose(falling, (np.arange(falling.size) + 0.5) / 4e9, atol=0.02e-12)
    assert np.array_equal(both, np.sort(np.concatenate((rising, falling))))
    assert np.min(np.abs(rising[:, None] - falling[None, :])) > 60e-12


def test_frequency_after_start():
    time = uneven_time(6e-9, 0.5e-12)
    phase = np.where(time < 2e-9, 3e9 * time, 3e9 * 2e-9 + 4e9 * (time - 2e-9))
    value = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * phase)

    assert measure.frequency(time, value, VDD / 2, 2e-9) == pytest.approx(4e9, rel=1e-6)
    assert measure.frequency(time, value, VDD / 2, 0.0) < 3.9e9


@pytest.mark.parametrize("case", ["empty", "nan", "backwards", "shape", "direction"])
def test_crossings_reject_bad_traces(case):
    time, value = sine(4e9, 1e-9)
    if case == "empty":
        time, value = [], []
    elif case == "nan":
        value[100] = np.nan
    elif case == "backwards":
        time[50], time[51] = time[51], time[50]
    elif case == "shape":
        value = value[:-1]
    with pytest.raises(ValueError):
        measure.crossings(time, value, VDD / 2, "sideways" if case == "direction" else "rising")


def test_frequency_needs_cycles():
    time, value = sine(1e9, 1.5e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, value, VDD / 2, 0.0)


# word capture

def cmos(times, levels, edge=20e-12):
    corners_t, corners_v = [0.0], [levels[0] * VDD]
    for moment, before, after in zip(times, levels[:-1], levels[1:]):
        corners_t += [moment - edge / 2, moment + edge / 2]
        corners_v += [before * VDD, after * VDD]
    return corners_t, corners_v


def word_bench(words, clock_delay, clock_high_first=False):
    count = len(words)
    time = uneven_time((count + 1) * 1e-9, 2e-12)
    din = np.empty((time.size, 8))
    for bit in range(8):
        levels = np.concatenate((words[:, bit], [words[-1, bit]]))
        corners_t, corners_v = cmos(1e-9 * np.arange(1, count + 1), levels)
        din[:, bit] = np.interp(time, corners_t, corners_v)
    clock_levels = (np.arange(count + 1) + (1 if clock_high_first else 0)) % 2
    corners_t, corners_v = cmos(clock_delay + 1e-9 * np.arange(count), clock_levels)
    return time, din, np.interp(time, corners_t, corners_v)


def test_sample_words_in_order():
    words = np.random.default_rng(3).integers(0, 2, (20, 8))
    time, din, clock = word_bench(words, 0.5e-9)
    capture = measure.sample_words(time, din, clock, VDD / 2)
    edges, rising = measure.clock_edges(time, clock, VDD / 2)

    assert np.array_equal(capture.words, words)
    assert capture.marginal == []
    assert np.allclose(edges, 0.5e-9 + 1e-9 * np.arange(20), atol=0.1e-12)
    assert np.array_equal(rising, np.arange(20) % 2 == 0)


def test_sample_words_inverted_clock():
    words = np.random.default_rng(4).integers(0, 2, (10, 8))
    time, din, clock = word_bench(words, 0.5e-9, clock_high_first=True)
    _, rising = measure.clock_edges(time, clock, VDD / 2)

    assert np.array_equal(measure.sample_words(time, din, clock, VDD / 2).words, words)
    assert np.array_equal(rising, np.arange(10) % 2 == 1)


def test_sample_words_flags_marginal_bits():
    words = np.random.default_rng(5).integers(0, 2, (12, 8))
    time, din, clock = word_bench(words, 0.99e-9)
    capture = measure.sample_words(time, din, clock, VDD / 2, guard=20e-12)

    changes = list(zip(*np.nonzero(words[1:] != words[:-1])))
    assert [(entry.word, entry.bit) for entry in capture.marginal] == changes
    assert all(entry.margin == pytest.approx(10e-12, abs=0.2e-12) for entry in capture.marginal)
    assert all(entry.time == pytest.approx((entry.word + 0.99) * 1e-9, abs=0.1e-12) for entry in capture.marginal)
    assert measure.sample_words(time, din, clock, VDD / 2, guard=5e-12).marginal == []


def test_sample_words_rejects_bad_din():
    words = np.random.default_rng(6).integers(0, 2, (4, 8))
    time, din, clock = word_bench(words, 0.5e-9)
    with pytest.raises(ValueError):
        measure.sample_words(time, din[:, :7], clock, VDD / 2)
    din[10, 3] = np.nan
    with pytest.raises(ValueError):
        measure.sample_words(time, din, clock, VDD / 2)
    with pytest.raises(ValueError):
        measure.sample_words(time, din, np.zeros_like(clock), VDD / 2)


# bit comparison

PREAMBLE = np.tile([1, 0], 16)
SENT = np.concatenate((PREAMBLE, prbs7(168)))


def received(offset, count, sent=SENT):
    index = offset + np.arange(8 * count)
    bits = np.where((index >= 0) & (index < sent.size), sent[np.clip(index, 0, sent.size - 1)], 0)
    return bits.reshape(count, 8)


def test_compare_aligned_words():
    assert measure.compare_bits(SENT, received(29, 21), 32, 127) == (0, 127, 29)


def test_compare_one_edge_late():
    words = received(21, 22)[1:]
    assert measure.compare_bits(SENT, words, 32, 127) == (0, 127, 29)


def test_compare_swapped_din_bits():
    words = received(29, 21)
    swapped = words[:, [0, 1, 5, 3, 4, 2, 6, 7]]
    differing = np.count_nonzero((swapped != words).reshape(-1)[32 - 29:32 - 29 + 127])
    assert differing > 0
    assert measure.compare_bits(SENT, swapped, 32, 127) == (differing, 127, 29)


def test_compare_rising_edge_words_shifted():
    words = received(29, 23)
    shifted = words.copy()
    shifted[0:-2:2] = words[2::2]
    result = measure.compare_bits(SENT, shifted[:21], 32, 127)
    assert result.bit_errors > 10


def test_compare_single_flipped_bit():
    words = received(29, 21)
    words[10, 3] ^= 1
    assert measure.compare_bits(SENT, words, 32, 127) == (1, 127, 29)

    words = received(29, 21)
    words[0, 0] ^= 1
    assert measure.compare_bits(SENT, words, 32, 127) == (0, 127, 29)


def test_compare_inverted_words():
    assert measure.compare_bits(SENT, 1 - received(29, 21), 32, 127).bit_errors > 40


def test_compare_too_few_words():
    assert measure.compare_bits(SENT, received(29, 10), 32, 127) == (0, 77, 29)
    assert measure.compare_bits(SENT, received(-6, 21), 32, 127) == (0, 127, -6)


@pytest.mark.parametrize("words", [np.zeros((4, 7)), np.full((4, 8), 2), np.full((4, 8), np.nan),
                                   np.zeros((0, 8)), np.zeros(8)])
def test_compare_rejects_garbled_words(words):
    with pytest.raises(ValueError):
        measure.compare_bits(SENT, words, 32, 127)


def test_compare_rejects_bad_sent():
    with pytest.raises(ValueError):
        measure.compare_bits([], received(29, 21), 0, 127)
    with pytest.raises(ValueError):
        measure.compare_bits(SENT[:100], received(29, 21), 32, 127)


# eye

BITS = np.concatenate((PREAMBLE, prbs7(140)))
BITS_START = 1.037e-9


def eye_window(offset=40, count=120):
    start = BITS_START + offset * UI + 13e-12
    return start, start + count * UI


def test_eye_of_clean_nrz():
    time, value = nrz(BITS, BITS_START, 0.1, 30e-12, jitter=10e-12)
    start, stop = eye_window()
    known = measure.eye_profile(time, value, UI, start, stop, bits=BITS)
    decided = measure.eye_profile(time, value, UI, start, stop)

    for result in (known, decided):
        assert result.height_mv == pytest.approx(200, rel=0.02)
        assert result.width_ui == pytest.approx(1 - 2 * 10e-12 / UI, abs=0.02)
        assert np.mod(result.phase - BITS_START, UI) == pytest.approx(UI / 2, abs=20e-12)
    assert abs(known.latency - BITS_START) <= 10e-12 + 1e-12


def test_eye_given_latency():
    time, value = nrz(BITS, BITS_START, 0.1, 30e-12, jitter=10e-12)
    start, stop = eye_window()
    height, width = measure.eye(time, value, UI, start, stop, bits=BITS, latency=BITS_START)
    assert height == pytest.approx(200, rel=0.02)
    assert width == pytest.approx(0.84, abs=0.02)

    late = measure.eye(time, value, UI, start, stop, bits=BITS, latency=BITS_START + UI)
    assert late.height_mv < 0


def test_eye_inner_opening_with_isi():
    time, value = nrz(BITS, BITS_START, 0.1, 30e-12, cursors=(0.25,))
    start, stop = eye_window()
    assert measure.eye(time, value, UI, start, stop, bits=BITS).height_mv == pytest.approx(150, rel=0.02)


def test_eye_closed_with_known_bits():
    time, value = nrz(BITS, BITS_START, 0.1, 30e-12, cursors=(0.6, 0.6))
    start, stop = eye_window()
    for latency in (None, BITS_START):
        result = measure.eye(time, value, UI, start, stop, bits=BITS, latency=latency)
        assert result.height_mv == pytest.approx(-40, rel=0.02)
        assert result.width_ui == 0

    # sign decisions cannot read a closed eye
    assert measure.eye(time, value, UI, start, stop).height_mv > 0


def test_eye_inverted_data():
    time, value = nrz(BITS, BITS_START, 0.1, 30e-12, jitter=10e-12)
    start, stop = eye_window()
    inverted = measure.eye(time, -value, UI, start, stop, bits=BITS)
    assert inverted.height_mv < 0
    assert inverted.width_ui == 0

    # sign decisions are blind to inversion
    assert measure.eye(time, -value, UI, start, stop).height_mv == pytest.approx(200, rel=0.02)


@pytest.mark.parametrize("first, second", [(0.1, 0.07), (0.07, 0.1)])
def test_eye_takes_worst_window(first, second):
    amplitude = np.where(np.arange(BITS.size) < 100, first, second)
    time, value = nrz(BITS, BITS_START, amplitude, 30e-12)
    start, stop = eye_window(40, 120)
    for bits in (BITS, None):
        assert measure.eye(time, value, UI, start, stop, bits=bits).height_mv == pytest.approx(140, rel=0.02)


@pytest.mark.parametrize("case", ["nan", "empty", "outside", "one value", "short bits"])
def test_eye_rejects_bad_input(case):
    time, value = nrz(BITS, BITS_START, 0.1, 30e-12)
    start, stop = eye_window()
    bits = BITS
    if case == "nan":
        value[2000] = np.nan
    elif case == "empty":
        time, value = np.array([]), np.array([])
    elif case == "outside":
        stop = time[-1] + UI
    elif case == "one value":
        time, value = nrz(np.ones(200, dtype=int), BITS_START, 0.1, 30e-12)
        bits = np.ones(200, dtype=int)
    elif case == "short bits":
        bits = BITS[:100]
    with pytest.raises(ValueError):
        measure.eye(time, value, UI, start, stop, bits=bits)


def test_eye_plot(tmp_path):
    time, value = nrz(BITS, BITS_START, 0.1, 30e-12, jitter=10e-12)
    start, stop = eye_window()
    result = measure.eye_profile(time, value, UI, start, stop, bits=BITS)
    path = tmp_path / "eye.png"
    measure.eye_plot(path, time, value, UI, start, stop, "synthetic NRZ", result)

    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(data[16:20], "big") == 400
    with pytest.raises(ValueError):
        measure.eye_plot(tmp_path / "bad.png", time, value, UI, start, start + UI, "too short")


# energy

def supply_trace():
    corners = [0, 2e-9, 2.4e-9, 7.6e-9, 8e-9, 10e-9]
    time = np.unique(np.concatenate((uneven_time(10e-9, 50e-12), np.linspace(2.5e-9, 2.6e-9, 400), corners)))
    current = np.interp(time, corners, [0.05, 0.05, 0.01, 0.03, 0.05, 0.05])
    return time, current


def test_energy_per_bit():
    time, current = supply_trace()
    assert measure.energy(time, current, VDD, 2.4e-9, 7.6e-9, 8e9) == pytest.approx(VDD * 0.02 / 8e9 * 1e12, rel=1e-6)
    supply = np.full(time.size, VDD)
    assert measure.energy(time, current, supply, 2.4e-9, 7.6e-9, 8e9) == pytest.approx(1.75, rel=1e-6)


def test_energy_sign_convention():
    time, current = supply_trace()
    branch = -current
    with pytest.raises(ValueError):
        measure.energy(time, branch, VDD, 2.4e-9, 7.6e-9, 8e9)
    assert measure.energy(time, measure.drawn_current(branch), VDD, 2.4e-9, 7.6e-9, 8e9) == pytest.approx(1.75, rel=1e-6)


def test_energy_rejects_bad_window():
    time, current = supply_trace()
    with pytest.raises(ValueError):
        measure.energy(time, current, VDD, 7e-9, 11e-9, 8e9)
    with pytest.raises(ValueError):
        measure.energy(time, current, VDD, 3e-9, 2e-9, 8e9)
    current[5] = np.nan
    with pytest.raises(ValueError):
        measure.energy(time, current, VDD, 2.4e-9, 7.6e-9, 8e9)


# pulse reach

LAUNCH = 0.4e-9
PEAK_AFTER = 1.0e-9
DECAY = 0.2e-9


def decaying_pulse(peak=0.3, stop=4e-9, baseline=-0.25, decay=DECAY):
    """A 100 ps linear rise to peak at PEAK_AFTER from the launch, then an exponential tail, on a baseline."""
    time = uneven_time(stop, 1e-12)
    top = LAUNCH + PEAK_AFTER
    rise = np.clip((time - top + 100e-12) / 100e-12, 0.0, 1.0)
    values = np.where(time <= top, peak * rise, peak * np.exp(-(time - top) / decay))
    return time, baseline + values


@pytest.mark.parametrize("peak", [0.3, -0.02])
def test_reach_of_a_known_pulse(peak):
    found = measure.pulse_reach(*decaying_pulse(peak), LAUNCH, 0.005, UI)
    assert found.delay == pytest.approx(PEAK_AFTER, abs=1.5e-12)
    assert found.peak == pytest.approx(peak, rel=0.01)
    assert found.onset == pytest.approx(PEAK_AFTER - 100e-12 + 0.5e-12, abs=1.5e-12)
    assert found.settled == pytest.approx(PEAK_AFTER + DECAY * np.log(200), abs=1.5e-12)


def test_reach_of_a_tail_twice_as_long():
    found = measure.pulse_reach(*decaying_pulse(decay=2 * DECAY), LAUNCH, 0.005, UI)
    assert found.settled == pytest.approx(PEAK_AFTER + 2 * DECAY * np.log(200), abs=1.5e-12)


def test_reach_against_a_reference_peak():
    # a 20 mV pulse against a 0.4 V reference leaves 2 mV at 1 %
    found = measure.pulse_reach(*decaying_pulse(0.02), LAUNCH, 0.005, UI, reference=0.4)
    assert found.settled == pytest.approx(PEAK_AFTER + DECAY * np.log(10), abs=1.5e-12)
    small = measure.pulse_reach(*decaying_pulse(0.001), LAUNCH, 0.005, UI, reference=0.4)
    assert (small.onset, small.settled) == (0.0, 0.0)
    assert small.delay == pytest.approx(PEAK_AFTER, abs=1.5e-12)


def test_reach_counts_from_the_launch():
    time, values = decaying_pulse()
    later = measure.pulse_reach(time + 0.3e-9, values, LAUNCH + 0.3e-9, 0.005, UI)
    early = measure.pulse_reach(time, values, LAUNCH - 0.1e-9, 0.005, UI)
    assert later.delay == pytest.approx(PEAK_AFTER, abs=1.5e-12)
    assert early.delay == pytest.approx(PEAK_AFTER + 0.1e-9, abs=1.5e-12)


@pytest.mark.parametrize("stop", [1.8e-9, LAUNCH + PEAK_AFTER + DECAY * np.log(200) + 0.5 * UI])
def test_a_run_too_short_for_its_channel_fails(stop):
    # the second run ends after the pulse has settled, but less than the hold of a UI after it
    with pytest.raises(ValueError, match="too short for its channel") as failure:
        measure.pulse_reach(*decaying_pulse(stop=stop), LAUNCH, 0.005, UI)
    assert "whose peak comes 1.000 ns after it" in str(failure.value)
    ends = float(str(failure.value).split("the run ends ")[1].split(" ns")[0])
    assert ends == pytest.approx(1e9 * (stop - LAUNCH), abs=0.002)


def test_a_run_a_hold_past_the_settling_passes():
    stop = LAUNCH + PEAK_AFTER + DECAY * np.log(200) + 1.5 * UI
    assert measure.pulse_reach(*decaying_pulse(stop=stop), LAUNCH, 0.005, UI).settled > 0


@pytest.mark.parametrize("case", ["nan", "backwards", "flat", "launch", "fraction", "hold", "reference"])
def test_reach_of_a_garbled_run_fails(case):
    time, values = decaying_pulse()
    launch, fraction, hold, reference = LAUNCH, 0.005, UI, None
    if case == "nan":
        values[300] = np.nan
    elif case == "backwards":
        time[300], time[301] = time[301], time[300]
    elif case == "flat":
        values = np.full_like(values, 0.1)
    elif case == "launch":
        launch = time[-1] + 1e-9
    elif case == "fraction":
        fraction = 1.0
    elif case == "hold":
        hold = -UI
    else:
        reference = 0.0
    with pytest.raises(ValueError):
        measure.pulse_reach(time, values, launch, fraction, hold, reference)
