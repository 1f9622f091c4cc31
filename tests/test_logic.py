import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel.transmitter import prbs7  # noqa: E402
from model import logic  # noqa: E402
from model.logic import Logic  # noqa: E402

REFERENCE_PS = 6400


class Bench:
    """The model between a clk_word of a fixed period and clk_ref at 6.4 ns, fed with a PRBS7 line."""

    def __init__(self, word_ps=2000, first_word_ps=1000):
        self.model = Logic()
        self.word_ps = word_ps
        self.next_word = first_word_ps
        self.next_reference = REFERENCE_PS
        self.bits = itertools.cycle(prbs7(127, seed=0x35))
        self.flips = set()
        self.position = 0
        self.constant = None
        self.gates = []
        self.model.edge(False, False, False)

    def reference_edges_until(self, time):
        while self.next_reference < time:
            self.model.edge(False, True, True)
            self.gates.append(self.model.frequency_reference.gate)
            self.next_reference += REFERENCE_PS

    def windows(self):
        """Lengths of the reference side's windows so far, in clk_ref cycles."""
        return [len(run) for run in "".join(map(str, self.gates)).split("0") if run]

    def byte(self):
        if self.constant is not None:
            return self.constant
        value = 0
        for index in range(8):
            bit = next(self.bits) ^ (self.position in self.flips)
            value |= bit << index
            self.position += 1
        return value

    def word(self, request=None):
        self.reference_edges_until(self.next_word)
        coincident = self.next_word == self.next_reference
        if coincident:
            self.next_reference += REFERENCE_PS
        read = self.model.edge(True, coincident, True, self.byte(), self.byte(), request)
        if coincident:
            self.gates.append(self.model.frequency_reference.gate)
        self.next_word += self.word_ps
        return read

    def words(self, count):
        for _ in range(count):
            self.word()

    def read(self, address):
        return self.word(("read", address))

    def write(self, address, value):
        self.word(("write", address, value))

    def until(self, condition, limit=20000):
        for edges in range(limit):
            if condition():
                return edges
            self.word()
        raise AssertionError("condition not reached")


@pytest.fixture
def bench():
    bench = Bench()
    bench.words(4)
    return bench


# prbs7
def test_generator_matches_transmitter():
    model = Logic()
    bits = prbs7(16 * 6)
    expected = [sum(bit << index for index, bit in enumerate(bits[16 * k:16 * k + 16])) for k in range(6)]
    assert expected[0] == model.outputs()["prbs_word"] == 0x207F
    words = []
    for _ in range(7):
        model.edge(True, False, True, 0, 0)
        words.append(model.outputs()["prbs_word"])
    assert words == expected[:1] * 2 + expected[1:]


def clean_stream(bench):
    bench.words(10)
    bench.write(logic.PRBS_ERRORS, 0)


def test_clean_stream_gives_sync_and_no_errors(bench):
    clean_stream(bench)
    bench.words(50)
    assert bench.read(logic.PRBS_ERRORS) == 0
    assert bench.read(logic.STATUS) & logic.PRBS_SYNC


@pytest.mark.parametrize("offset", [0, 5, 9, 15])
def test_single_flip_gives_three_errors(bench, offset):
    clean_stream(bench)
    bench.flips = {bench.position + 16 * 20 + offset}
    bench.words(40)
    assert bench.read(logic.PRBS_ERRORS) == 3
    assert bench.model.checker.sync == 1


def test_four_errors_in_a_word_lose_sync(bench):
    clean_stream(bench)
    start = bench.position + 16 * 20
    bench.flips = {start, start + 1}
    bench.words(22)
    assert bench.model.checker.sync == 0
    assert bench.read(logic.PRBS_ERRORS) == 4
    assert bench.model.checker.sync == 1


def test_error_count_saturates_and_clears(bench):
    bench.constant = 0xFF
    bench.words(4200)
    assert bench.read(logic.PRBS_ERRORS) == 0xFFFF
    bench.write(logic.PRBS_ERRORS, 0x1234)
    assert bench.read(logic.PRBS_ERRORS) == 0
    assert bench.read(logic.PRBS_ERRORS) == 16


@pytest.mark.parametrize("level", [0x00, 0xFF])
def test_stuck_line_gives_sixteen_errors_a_word(bench, level):
    bench.constant = level
    bench.words(4)
    bench.write(logic.PRBS_ERRORS, 0)
    bench.words(20)
    assert bench.read(logic.PRBS_ERRORS) == 16 * 20
    assert not bench.read(logic.STATUS) & logic.PRBS_SYNC
    assert bench.model.checker.clean_words == 0


def test_seven_zeros_in_a_clean_stream(bench):
    clean_stream(bench)
    bits = prbs7(127, seed=0x35)
    one = next(index for index in range(127) if bits[index - 6:index] == [0] * 6)
    position = bench.position + 16 * 10
    bench.flips = {position + (one - position) % 127}
    bench.words(30)

    # the flipped one and the five zeros after it each end seven zeros, and the recurrence misses 6 and 7 later
    assert bench.read(logic.PRBS_ERRORS) == 8


def test_clean_words_saturate(bench):
    clean_stream(bench)
    bench.words(1100)
    assert bench.model.checker.clean_words == logic.CLEAN_LIMIT


# frequency detector
@pytest.mark.parametrize("word_ps", [2000, 1610, 2600])
@pytest.mark.parametrize("length", [0, 1, 2, 3])
def test_window_count(word_ps, length):
    bench = Bench(word_ps)
    bench.words(4)
    bench.write(logic.CONTROL, logic.FD_START | length << logic.LENGTH_SHIFT)
    assert bench.model.frequency_word.busy
    bench.until(lambda: bench.model.frequency_word.done)
    cycles = {0: 180, 1: 45, 2: 360, 3: 180}[length]
    count = bench.read(logic.FD_COUNT)
    assert abs(count - cycles * REFERENCE_PS / word_ps) <= 1
    status = bench.read(logic.STATUS)
    assert status & logic.FD_DONE and not status & logic.FD_BUSY


def test_window_count_saturates():
    bench = Bench(word_ps=32)
    bench.words(4)
    bench.write(logic.CONTROL, logic.FD_START | 2 << logic.LENGTH_SHIFT)
    bench.until(lambda: bench.model.frequency_word.done, limit=100000)
    assert bench.read(logic.FD_COUNT) == 0xFFFF


def test_soft_reset_drops_a_running_window(bench):
    bench.write(logic.CONTROL, logic.FD_START | 1 << logic.LENGTH_SHIFT)
    bench.words(20)
    assert bench.model.frequency_reference.gate
    bench.write(logic.CONTROL, logic.SOFT_RESET)
    bench.until(lambda: not bench.model.frequency_reference.gate)
    bench.words(10)
    assert bench.read(logic.FD_COUNT) == 0
    assert not bench.read(logic.STATUS) & (logic.FD_DONE | logic.FD_BUSY)


def fd_start(length):
    return logic.FD_START | length << logic.LENGTH_SHIFT


def run_to_idle(bench, limit=20000):
    """Word edges until the detector is idle and the reference side quiet; returns the landings seen."""
    landings = []
    for _ in range(limit):
        bench.word()
        frequency = bench.model.frequency_word
        if frequency.landed:
            landings.append(frequency.fd_count)
        if not frequency.busy and not bench.model.frequency_reference.gate and frequency.acknowledged():
            bench.words(20)
            return landings
    raise AssertionError("the frequency detector stayed busy")


def expected_count(length, word_ps=2000):
    return logic.WINDOWS[length] * REFERENCE_PS / word_ps


@pytest.mark.parametrize("first, second", [(1, 1), (3, 1), (1, 2)])
@pytest.mark.parametrize("gap", [0, 1, 4])
def test_back_to_back_requests_land_once(bench, first, second, gap):
    bench.write(logic.CONTROL, fd_start(first))
    bench.words(gap)
    bench.write(logic.CONTROL, fd_start(second))
    landings = run_to_idle(bench)
    assert bench.windows()[-1] == logic.WINDOWS[second]
    assert len(landings) == 1
    assert abs(landings[0] - expected_count(second)) <= 1
    status = bench.read(logic.STATUS)
    assert status & logic.FD_DONE and not status & logic.FD_BUSY


def test_request_while_counting_lands_the_later_window(bench):
    bench.write(logic.CONTROL, fd_start(2))
    bench.until(lambda: bench.model.frequency_word.state == logic.FrequencyWord.COUNTING)
    bench.words(100)
    bench.write(logic.CONTROL, fd_start(1))
    assert bench.model.frequency_word.state == logic.FrequencyWord.PENDING
    landings = run_to_idle(bench)
    assert len(landings) == 1 and abs(landings[0] - expected_count(1)) <= 1


def test_length_change_does_not_alter_a_running_window(bench):
    bench.write(logic.CONTROL, fd_start(2))
    bench.until(lambda: bench.model.frequency_word.state == logic.FrequencyWord.COUNTING)
    bench.write(logic.CONTROL, fd_start(1))
    assert bench.model.frequency_word.length == 1 and bench.model.frequency_reference.gate
    landings = run_to_idle(bench)
    assert bench.windows() == [360, 45]
    assert len(landings) == 1 and abs(landings[0] - expected_count(1)) <= 1


def test_request_after_soft_reset_lands_a_full_window(bench):
    bench.write(logic.CONTROL, fd_start(2))
    bench.until(lambda: bench.model.frequency_word.state == logic.FrequencyWord.COUNTING)
    bench.words(200)
    bench.write(logic.CONTROL, logic.SOFT_RESET)
    assert bench.model.frequency_reference.gate and not bench.model.frequency_word.busy
    bench.write(logic.CONTROL, fd_start(1))
    landings = run_to_idle(bench)
    assert len(landings) == 1 and abs(landings[0] - expected_count(1)) <= 1


@pytest.mark.parametrize("running", [False, True])
def test_requests_between_soft_resets_do_not_cancel(bench, running):
    bench.write(logic.CONTROL, fd_start(3))
    if running:
        bench.until(lambda: bench.model.frequency_word.state == logic.FrequencyWord.COUNTING)
    for request in (logic.SOFT_RESET, fd_start(1), logic.SOFT_RESET, fd_start(1)):
        bench.write(logic.CONTROL, request)
    landings = run_to_idle(bench)
    assert bench.windows()[-1] == 45
    assert len(landings) == 1 and abs(landings[0] - expected_count(1)) <= 1
    assert not bench.read(logic.STATUS) & logic.FD_BUSY


def test_soft_reset_before_the_window_drops_it(bench):
    bench.write(logic.CONTROL, fd_start(1))
    bench.write(logic.CONTROL, logic.SOFT_RESET)
    assert not bench.model.frequency_reference.gate
    assert run_to_idle(bench) == []
    assert bench.windows() == [45]
    assert bench.read(logic.FD_COUNT) == 0
    assert not bench.read(logic.STATUS) & (logic.FD_DONE | logic.FD_BUSY)


# watchdog
@pytest.mark.parametrize("state, timeouts, ticks", [(1, 8, 3), (1, 0, 2), (5, 8, 5), (3, 3, 4), (6, 1, 2)])
def test_watchdog_fires_at_the_expected_tick(state, timeouts, ticks):
    bench = Bench()
    bench.words(4)
    bench.write(logic.TIMEOUTS, timeouts)
    bench.write(logic.STATUS, state)
    fired = None
    for tick in range(1, ticks + 1):
        bench.until(lambda: bench.model.watchdog.ticked())
        assert not bench.model.registers.cal_fail, f"fired before tick {tick}"
        bench.word()
        if bench.model.registers.cal_fail:
            fired = tick
            break
    assert fired == ticks
    status = bench.read(logic.STATUS)
    assert status & logic.STATE_MASK == logic.FAILED
    assert (status & logic.REASON_MASK) >> logic.REASON_SHIFT == 8 + state
    assert bench.model.outputs()["cal_fail"] == 1


def test_status_write_restarts_the_watchdog(bench):
    bench.write(logic.STATUS, 1)
    for _ in range(6):
        bench.until(lambda: bench.model.watchdog.ticked())
        bench.write(logic.STATUS, 1)
    assert not bench.model.registers.cal_fail


# lock detector
def test_lock_detector_locks_and_loses_lock(bench):
    clean_stream(bench)
    bench.write(logic.CONTROL, logic.LOCK_CHECK)
    assert bench.model.lock.running
    edges = bench.until(lambda: not bench.model.lock.running)
    assert 2 * 576 < edges < 3 * 576 + 20
    assert bench.read(logic.STATUS) & logic.LOCKED
    start = bench.position + 16 * 5
    bench.flips = {start, start + 1}
    bench.words(8)
    assert not bench.model.lock.locked


def test_lock_detector_keeps_trying_outside_the_tolerance(bench):
    clean_stream(bench)
    bench.write(logic.TARGET, 580)
    bench.write(logic.CONTROL, logic.LOCK_CHECK)
    bench.words(4 * 583)
    assert bench.model.lock.running and not bench.model.lock.locked
    assert bench.read(logic.STATUS) & logic.LOCK_BUSY


FAILED_WITHOUT_REFERENCE = logic.FAILED | logic.CAL_FAIL | logic.NO_REFERENCE << logic.REASON_SHIFT


def running_lock_check(bench, target=580):
    """A lock check that cannot pass, 100 words into its first window."""
    clean_stream(bench)
    bench.write(logic.TARGET, target)
    bench.write(logic.CONTROL, logic.LOCK_CHECK)
    bench.words(100)
    assert bench.model.lock.running


def test_rise_of_cal_fail_stops_a_lock_check(bench):
    running_lock_check(bench)
    bench.write(logic.STATUS, FAILED_WITHOUT_REFERENCE)
    assert not bench.model.lock.running
    landings = run_to_idle(bench)
    assert len(landings) == 1 and abs(landings[0] - 576) <= 1
    status = bench.read(logic.STATUS)
    assert status & logic.FD_DONE and not status & (logic.FD_BUSY | logic.LOCK_BUSY | logic.LOCKED)
    assert status & logic.CAL_FAIL


@pytest.mark.parametrize("value", [logic.FAILED | logic.NO_REFERENCE << logic.REASON_SHIFT, 6])
def test_status_write_without_cal_fail_leaves_a_lock_check_running(bench, value):
    running_lock_check(bench)
    bench.write(logic.STATUS, value)
    bench.words(3 * 583)
    assert bench.model.lock.running and bench.read(logic.STATUS) & logic.LOCK_BUSY


def test_lock_check_runs_while_cal_fail_stays_set(bench):
    bench.write(logic.STATUS, FAILED_WITHOUT_REFERENCE)
    running_lock_check(bench)
    bench.write(logic.STATUS, FAILED_WITHOUT_REFERENCE)
    bench.words(3 * 583)
    assert bench.model.lock.running and bench.read(logic.STATUS) & logic.LOCK_BUSY


def test_time_out_stops_a_lock_check(bench):
    running_lock_check(bench)
    bench.write(logic.TIMEOUTS, 1)
    bench.write(logic.STATUS, 6)
    bench.until(lambda: bench.model.registers.cal_fail)
    assert not bench.model.lock.running
    assert (bench.read(logic.STATUS) & logic.REASON_MASK) >> logic.REASON_SHIFT == 8 + 6


# registers
def test_defaults_and_masks(bench):
    clean_stream(bench)
    reads = [bench.read(address) for address in range(16)]
    reads[logic.STATUS] &= ~logic.PRBS_SYNC
    assert reads == [0, 3, 16, 4, 0, 0, 0, 8, 576, 161] + [0] * 6
    for address in range(16):
        bench.write(address, 0xFFFF & ~logic.SOFT_RESET if address == logic.CONTROL else 0xFFFF)
    reads = [bench.read(address) for address in range(16)]
    assert reads[:4] == [0x0DF8, 7, 31, 7]
    assert reads[4] & (logic.STATUS_WRITABLE | logic.LOCKED) == logic.STATUS_WRITABLE
    assert reads[5:] == [0, 0, 0xFFFF, 0xFFFF, 0xFFFF] + [0] * 6


def test_read_returns_the_value_before_the_edge(bench):
    model = bench.model
    assert bench.word(("read", logic.BAND)) == 16
    bench.write(logic.BAND, 9)
    assert model.outputs()["band"] == 9
    assert bench.read(logic.BAND) == 9
    assert model.outputs()["bus_rdata"] == 9
    bench.word()
    assert model.outputs()["bus_rdata"] == 9
    bench.constant = 0xFF
    bench.words(3)
    before = bench.read(logic.PRBS_ERRORS)
    assert model.checker.errors == before + 16


def test_soft_reset(bench):
    values = {logic.CTLE: 5, logic.BAND: 3, logic.ICP: 1, logic.STATUS: 0x2A3, logic.TIMEOUTS: 99, logic.TARGET: 7,
              logic.HOLD_SPAN: 140}
    for address, value in values.items():
        bench.write(address, value)
    bench.write(logic.CONTROL, logic.MANUAL | 1 << logic.HOLD_SHIFT | logic.ENABLE)
    assert bench.model.outputs()["hold"] == 1 and bench.model.outputs()["enable"] == 1
    toggles = bench.model.frequency_word.request_toggle, bench.model.registers.divider_toggle
    bench.write(logic.CONTROL, logic.SOFT_RESET | logic.FD_START | logic.DIV_RESET | logic.LOCK_CHECK)
    assert (bench.model.frequency_word.request_toggle, bench.model.registers.divider_toggle) == toggles
    assert not bench.model.lock.running
    assert bench.read(logic.PRBS_ERRORS) == 0
    assert bench.read(logic.STATUS) & ~logic.PRBS_SYNC == 0
    addresses = (logic.CONTROL, logic.CTLE, logic.BAND, logic.ICP, logic.FD_COUNT, logic.TIMEOUTS, logic.TARGET,
                 logic.HOLD_SPAN)
    assert [bench.read(address) for address in addresses] == [0, 3, 16, 4, 0, 8, 576, 161]
    outputs = bench.model.outputs()
    assert (outputs["hold"], outputs["enable"], outputs["code"], outputs["band"]) == (2, 0, 3, 16)


def test_div_reset_is_four_reference_cycles(bench):
    bench.write(logic.CONTROL, logic.DIV_RESET | logic.MANUAL)
    model = bench.model
    highs = 0
    for _ in range(12):
        model.edge(False, True, True)
        highs += model.outputs()["div_reset"]
    assert highs == 4


def test_reset_synchronisers_release_on_the_third_edge():
    model = Logic()
    model.edge(True, True, False, 0, 0)
    model.edge(True, False, True, 0, 0, ("write", logic.BAND, 1))
    model.edge(True, False, True, 0, 0, ("write", logic.BAND, 2))
    assert model.outputs()["band"] == 16
    model.edge(True, False, True, 0, 0, ("write", logic.BAND, 3))
    assert model.outputs()["band"] == 3
    model.edge(False, False, False)
    assert model.outputs()["band"] == 16


def test_coincident_edges_see_values_before_the_instant(bench):
    bench.reference_edges_until(bench.next_word)
    bench.next_word = bench.next_reference
    bench.write(logic.CONTROL, logic.FD_START)
    assert bench.model.frequency_word.request_toggle == 1
    assert bench.model.frequency_reference.request.first == 0
    bench.model.edge(False, True, True)
    assert bench.model.frequency_reference.request.first == 1


# garbled input
@pytest.mark.parametrize("garbled", [("read", 16), ("read", -1), ("write", 3, 0x10000), ("write", 3, -1),
                                     ("poke", 1), ("read",), ("write", 1), ("read", "band"), ("read", 1.5),
                                     "read"])
def test_garbled_request_raises(garbled):
    model = Logic()
    with pytest.raises(ValueError):
        model.edge(True, False, True, 0, 0, garbled)


def test_request_without_a_word_edge_raises():
    with pytest.raises(ValueError):
        Logic().edge(False, True, True, request=("read", 0))


def test_bad_din_raises():
    with pytest.raises(ValueError):
        Logic().edge(True, False, True, 256, 0)


def test_start_needs_the_sequencer():
    with pytest.raises(NotImplementedError):
        Logic().edge(True, False, True, 0, 0, ("write", logic.CONTROL, logic.START))
    Logic().edge(True, False, True, 0, 0, ("write", logic.CONTROL, logic.START | logic.MANUAL))


def test_timeouts_write_takes_effect_one_edge_late(bench):
    bench.write(logic.STATUS, 2)
    bench.until(lambda: bench.model.watchdog.count == 2)
    bench.until(lambda: bench.model.watchdog.tick.first != bench.model.watchdog.tick.q)
    bench.write(logic.TIMEOUTS, 1)
    assert bench.model.watchdog.ticked()
    bench.word()
    assert not bench.model.registers.cal_fail and bench.model.watchdog.count == 3
    bench.until(lambda: bench.model.watchdog.ticked())
    bench.word()
    assert bench.model.registers.cal_fail
