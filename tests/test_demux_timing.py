import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import demux_timing  # noqa: E402

VDD = 0.7
PERIOD = demux_timing.PERIOD
BITS = demux_timing.prbs7(88, demux_timing.BLOCK_SEED)

# clock delays and data phases of the synthetic chain, in ps
CLOCK_DELAY = 20
DIVIDER_DELAY = 40
PHASES = {"d4": 55, "d3": 180, "xdm4.even": 300, "xdm4.odd": 50, "xdm3.even": 320, "xdm3.odd": 70,
          **{f"din{bit}": 650 if bit % 2 == 0 else 720 for bit in range(8)}}
SPANS = {"d4": 250, "d3": 250, "xdm4.even": 500, "xdm4.odd": 500, "xdm3.even": 500, "xdm3.odd": 500,
         **{f"din{bit}": 1000 for bit in range(8)}}
# latch clock crossings at 17.5 ps (mod UI), data crossings 62.5 ps later unless shifted
LATCH_CLOCK = 17.5
# figures that follow: qclk rises at 82.5 ps, c2 moves at 122.5, c1 at 162.5 and clk_word at 202.5 (mod their periods)
EXPECTED = {"l3_clock_shift_ps": 0, "data_offset_ps": 0, "alignment": 27, "l4_first_setup_ps": 67.5, "l4_first_hold_ps": 182.5, "l3_first_setup_ps": 192.5, "l3_first_hold_ps": 57.5,
            "l4_second_setup_ps": 112.5, "l4_second_hold_ps": 137.5, "l3_second_setup_ps": 92.5,
            "l3_second_hold_ps": 157.5, "word_setup_ps": 482.5, "word_hold_ps": 447.5, "word_centre_error_ps": 17.5,
            "din_earliest_ps": 447.5, "din_latest_ps": 517.5,
            "c2c_delay_ps": 20, "divider_delay_ps": 40, "chain_current_ma": 1.2, "demux_current_ma": 0.45}


def cmos(time, moments, levels):
    """levels[0] before moments[0] and levels[k + 1] after moments[k], with ramps of EDGE where the level changes."""
    corners_t, corners_v = [0.0], [levels[0] * VDD]
    for when, before, after in zip(moments, levels[:-1], levels[1:]):
        if after != before:
            corners_t += [when - demux_timing.EDGE / 2, when + demux_timing.EDGE / 2]
            corners_v += [before * VDD, after * VDD]
    corners_t.append(time[-1])
    corners_v.append(levels[-1] * VDD)
    return np.interp(time, corners_t, corners_v)


def divide(time, moments):
    """A divider output that toggles at each of the moments."""
    return cmos(time, moments, np.arange(len(moments) + 1) % 2)


def waves(phases=PHASES, alignment=3, flips=(), step=1e-12, l3_shift=None, data_shift=0, l4_delay=None):
    """Columns of waves.txt for a chain with the delays above, din carrying BITS from alignment on.

    l3_shift (ps) gives the L3 first stage the inverse of c2 delayed by that much, in place of c2 itself, and
    l4_delay (ps) gives the L4 first stage c2 delayed by that much."""
    time = np.arange(0, demux_timing.STOP + step / 2, step)
    count = int(demux_timing.STOP / PERIOD) + 1
    rising_q = 1e-12 * (62.5 + CLOCK_DELAY) + PERIOD * np.arange(count)
    delay = 1e-12 * DIVIDER_DELAY
    c2_moves = rising_q + delay
    c1_moves = c2_moves[0::2] + delay
    word_moves = c1_moves[0::2] + delay
    wave = {"qclk": divide(time, np.sort(np.concatenate((rising_q, rising_q + PERIOD / 2)))),
            "c2": divide(time, c2_moves), "c1": divide(time, c1_moves), "clk_word": divide(time, word_moves)}
    wave["c2_l3"] = wave["c2_l4"] = wave["c2"]
    if l4_delay is not None:
        wave["c2_l4"] = divide(time, c2_moves + 1e-12 * l4_delay)
    if l3_shift is not None:
        wave["c2_l3"] = cmos(time, c2_moves + 1e-12 * l3_shift, (np.arange(count + 1) + 1) % 2)

    # latch clock and data at the latches, differential about 0.5 V
    crossing = 1e-12 * LATCH_CLOCK + demux_timing.UI * np.arange(2 * count)
    clock = divide(time, crossing) / VDD - 0.5
    wave["ckp"], wave["ckn"] = 0.5 + 0.2 * clock, 0.5 - 0.2 * clock
    moments = crossing + demux_timing.UI / 2 + 1e-12 * data_shift
    data = cmos(time, moments, BITS[:moments.size + 1]) / VDD - 0.5
    wave["lp"], wave["ln"] = 0.5 + 0.15 * data, 0.5 - 0.15 * data

    serial = {"d4": BITS[0::2], "d3": BITS[1::2], "xdm4.even": BITS[0::4], "xdm4.odd": BITS[2::4],
              "xdm3.even": BITS[1::4], "xdm3.odd": BITS[3::4]}
    for node, bits in serial.items():
        span = 1e-12 * SPANS[node]
        wave[node] = cmos(time, 1e-12 * phases[node] + span * np.arange(len(bits) - 1), bits)
    words = int(demux_timing.STOP / 1e-9)
    for bit in range(8):
        levels = [0] + [BITS[alignment + 8 * word + bit] ^ ((word, bit) in flips) for word in range(words)]
        wave[f"din{bit}"] = cmos(time, 1e-12 * phases[f"din{bit}"] + 1e-9 * np.arange(words), levels)

    chain = -1.2e-3 + 0.3e-3 * np.sin(2 * np.pi * time / 1e-9)
    demux = np.full(time.size, -0.45e-3)
    return np.column_stack([time] + [wave[node] for node in demux_timing.NODES] + [chain, demux])


def analyse(folder, columns):
    header = "time " + " ".join(f"v({node})" for node in demux_timing.NODES) + " i(vchain) i(vdemux)"
    np.savetxt(folder / "waves.txt", columns, header=header, comments="")
    return demux_timing.analyse(folder, BITS, VDD)


# margins

@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_latest_data_and_earliest_clock(order):
    cycles = np.arange(20)
    clock = (1e-12 * np.where(cycles % 2, 104, 100) + PERIOD * cycles)[::order]
    data = (1e-12 * np.where(cycles % 3, 30, 20) + PERIOD * cycles)[::order]
    setup, hold = demux_timing.margins(clock, data, PERIOD)
    assert 1e12 * setup == pytest.approx(70, abs=0.01)
    assert 1e12 * hold == pytest.approx(166, abs=0.01)


def test_margins_of_data_edges_around_the_period_boundary():
    cycles = np.arange(20)
    data = 1e-12 * np.where(cycles % 2, 248, 253) + PERIOD * cycles
    setup, hold = demux_timing.margins(1e-12 * 100 + PERIOD * cycles, data, PERIOD)
    assert 1e12 * setup == pytest.approx(97, abs=0.01)
    assert 1e12 * hold == pytest.approx(148, abs=0.01)


def test_margins_need_edges():
    with pytest.raises(ValueError):
        demux_timing.margins(np.array([1e-9]), np.array([]), PERIOD)
    with pytest.raises(ValueError):
        demux_timing.margins(np.array([]), np.array([1e-9]), PERIOD)


# whole analysis

def close(name, value):
    return pytest.approx(value, abs=0.1 if name.endswith("_ps") else 0.002)


def test_figures_of_a_known_chain(tmp_path):
    figures, rows = analyse(tmp_path, waves())
    for name, value in EXPECTED.items():
        assert figures[name] == close(name, value), name
    assert (figures["bit_errors"], figures["bits_checked"]) == (0, 40)
    assert rows[0] == ("l4_first", "c2_l4", pytest.approx(67.5, abs=0.1), pytest.approx(182.5, abs=0.1))


@pytest.mark.parametrize("swap", ["xdm4", "xdm3", "din"])
def test_worst_input_in_either_order(tmp_path, swap):
    phases = dict(PHASES)
    if swap == "din":
        for bit in range(0, 8, 2):
            phases[f"din{bit}"], phases[f"din{bit + 1}"] = phases[f"din{bit + 1}"], phases[f"din{bit}"]
    else:
        phases[f"{swap}.even"], phases[f"{swap}.odd"] = phases[f"{swap}.odd"], phases[f"{swap}.even"]
    figures, _ = analyse(tmp_path, waves(phases))
    for name, value in EXPECTED.items():
        assert figures[name] == close(name, value), name


@pytest.mark.parametrize("shift", [130, 170])
def test_retimed_l3_clock(tmp_path, shift):
    figures, rows = analyse(tmp_path, waves(l3_shift=shift))
    # d3 moves at 180 ps and the retimed clock at 122.5 + shift (mod 250)
    assert figures["l3_clock_shift_ps"] == close("l3_clock_shift_ps", shift)
    assert figures["l3_first_setup_ps"] == close("l3_first_setup_ps", shift - 57.5)
    assert figures["l3_first_hold_ps"] == close("l3_first_hold_ps", 307.5 - shift)
    assert rows[1][:2] == ("l3_first", "c2_l3")
    assert figures["l4_first_setup_ps"] == close("l4_first_setup_ps", 67.5)


@pytest.mark.parametrize("delay", [15, 40])
def test_delayed_l4_clock(tmp_path, delay):
    figures, rows = analyse(tmp_path, waves(l4_delay=delay))
    assert rows[0][:2] == ("l4_first", "c2_l4")
    assert figures["l4_first_setup_ps"] == close("l4_first_setup_ps", 67.5 + delay)
    assert figures["l4_first_hold_ps"] == close("l4_first_hold_ps", 182.5 - delay)
    assert figures["l3_first_setup_ps"] == close("l3_first_setup_ps", EXPECTED["l3_first_setup_ps"])


def test_clock_shift_takes_the_reference_edge_before():
    reference = PERIOD * np.arange(10)
    assert 1e12 * demux_timing.clock_shift(reference, reference + 30e-12) == pytest.approx(30)
    assert 1e12 * demux_timing.clock_shift(reference, reference + 230e-12) == pytest.approx(230)
    assert demux_timing.clock_shift(reference, reference) == 0
    with pytest.raises(ValueError):
        demux_timing.clock_shift(reference, np.array([]))


@pytest.mark.parametrize("shift", [12, -12])
def test_data_offset_from_the_latch_clock(tmp_path, shift):
    figures, _ = analyse(tmp_path, waves(data_shift=shift))
    assert figures["data_offset_ps"] == close("data_offset_ps", shift)


def test_data_off_the_latch_clock_fail(tmp_path):
    with pytest.raises(ValueError):
        analyse(tmp_path, waves(data_shift=40))


def test_data_offset_across_the_fold():
    clock = 1e-12 * 120 + demux_timing.UI * np.arange(20)
    data = clock + 1e-12 * np.where(np.arange(20) % 2, 66, 70)
    assert 1e12 * demux_timing.data_offset(clock, data) == pytest.approx(5.5, abs=0.01)
    assert 1e12 * demux_timing.data_offset(data, clock) == pytest.approx(-5.5, abs=0.01)


def test_alignment_follows_the_words(tmp_path):
    first, _ = analyse(tmp_path, waves(alignment=3))
    later, _ = analyse(tmp_path, waves(alignment=11))
    assert later["alignment"] - first["alignment"] == 8
    assert later["bit_errors"] == 0


def test_word_errors_counted(tmp_path):
    figures, _ = analyse(tmp_path, waves(flips={(5, 3)}))
    assert (figures["bit_errors"], figures["bits_checked"]) == (1, 40)
    figures, _ = analyse(tmp_path, waves(flips={(word, bit) for word in range(9) for bit in range(8)}))
    assert figures["bit_errors"] > 10


def test_garbled_or_missing_waves_fail(tmp_path):
    columns = waves()
    with pytest.raises(OSError):
        demux_timing.analyse(tmp_path, BITS, VDD)
    with pytest.raises(ValueError):
        analyse(tmp_path, columns[:, :-1])
    stuck = columns.copy()
    stuck[:, 1 + demux_timing.NODES.index("c2")] = 0.0
    with pytest.raises(ValueError):
        analyse(tmp_path, stuck)
    columns[4500, 5] = np.nan
    with pytest.raises(ValueError):
        analyse(tmp_path, columns)


# clock period

def test_period_moves_every_span_and_names_the_folder(monkeypatch):
    for name in ("PERIOD", "UI", "QUARTER", "OFFSET_LIMIT"):
        monkeypatch.setattr(demux_timing, name, getattr(demux_timing, name))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    demux_timing.set_period(167.75e-12)
    assert 1e12 * demux_timing.UI == pytest.approx(83.875)
    assert 1e12 * demux_timing.QUARTER == pytest.approx(41.9375)
    assert demux_timing.run_folder("ss", 2).name == "ss_wire2_word1342ps"


@pytest.mark.parametrize("period", [0.0, -250e-12, 1e-9])
def test_period_out_of_range_fails(period):
    with pytest.raises(ValueError):
        demux_timing.set_period(period)
