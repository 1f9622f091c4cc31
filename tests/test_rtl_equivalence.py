import os
import random
import subprocess
import sys
from collections import Counter
from pathlib import Path

import cocotb
import pytest
from cocotb.triggers import Timer
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import logic  # noqa: E402

SEED = 11
WORD_EDGES = 17000
REFERENCE_PS = 6400
OUTPUTS = ("code", "band", "icp", "hold", "enable", "fup", "fdn", "div_reset", "word", "prbs_word", "locked",
           "cal_fail", "bus_rdata")
MISMATCH_FILE = "first_mismatch.txt"


def rtl_sources():
    """rtl/*.sv; CAHRINGCDR_SEQUENCER names a stand-in for rtl/sequencer.sv."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    stand_in = os.environ.get("CAHRINGCDR_SEQUENCER")
    if stand_in:
        sources = [source for source in sources if source.name != "sequencer.sv"] + [Path(stand_in)]
    elif not (ROOT / "rtl" / "sequencer.sv").is_file():
        pytest.fail("rtl/sequencer.sv is missing, so cdr_logic cannot be elaborated")
    return sources


# clocks
def clock_schedule(rng, word_edges):
    """Transitions by time in ps: clk_ref at exactly 6.4 ns, clk_word at 1.9 to 2.1 ns with forced coincidences."""
    rises = [1000 + rng.randrange(2000)]
    while len(rises) < word_edges:
        candidate = rises[-1] + rng.randint(1900, 2100)
        nearest = round(candidate / REFERENCE_PS) * REFERENCE_PS
        if abs(candidate - nearest) < 200 and rng.random() < 0.3:
            candidate = nearest
        rises.append(candidate)
    falls = [(early + late) // 2 for early, late in zip(rises, rises[1:])]
    end = rises[-1] + 1

    # a clk_word edge within 3 ps of a clk_ref edge joins it, to leave room for the 1 ps steps
    def aligned(time):
        half = REFERENCE_PS // 2
        nearest = round(time / half) * half
        return nearest if abs(time - nearest) < 4 else time

    transitions = {}
    for time in range(REFERENCE_PS, end, REFERENCE_PS):
        transitions.setdefault(time, {})["clk_ref"] = 1
        transitions.setdefault(time + REFERENCE_PS // 2, {})["clk_ref"] = 0
    for time in falls:
        transitions.setdefault(aligned(time), {})["clk_word"] = 0
    for time in rises:
        transitions.setdefault(aligned(time), {})["clk_word"] = 1
    return sorted(transitions.items())


# serial data
class Line:
    """din bytes: PRBS7 in serial order with injected errors, or random bytes, or a line stuck at 0 or 1."""

    def __init__(self, rng):
        self.rng = rng
        self.state = 0x7F
        self.mode = "clean"
        self.error_rate = 0.0

    def bit(self):
        bit = (self.state >> 6) & 1
        self.state = ((self.state << 1) | (((self.state >> 6) ^ (self.state >> 5)) & 1)) & 0x7F
        return bit

    def byte(self):
        if self.mode == "random":
            return self.rng.getrandbits(8)
        if self.mode == "zero":
            return 0
        if self.mode == "one":
            return 0xFF
        value = sum(self.bit() << index for index in range(8))
        if self.rng.random() < self.error_rate:
            value ^= 1 << self.rng.randrange(8)
        return value


# bus program
def control_value(rng):
    value = rng.getrandbits(16) & logic.CONTROL_STORED
    for field, probability in ((logic.FD_START, 0.3), (logic.LOCK_CHECK, 0.1), (logic.DIV_RESET, 0.15),
                               (logic.START, 0.1), (logic.SOFT_RESET, 0.04)):
        if rng.random() < probability:
            value |= field
    if value & logic.START and not value & logic.MANUAL:
        value |= logic.MANUAL
    return value


def random_request(rng):
    kind = rng.choices(("read", "control", "register", "status", "timeouts", "target", "errors", "ignored"),
                       (30, 12, 8, 6, 4, 2, 3, 3))[0]
    if kind == "read":
        return ("read", rng.randrange(16))
    if kind == "control":
        return ("write", logic.CONTROL, control_value(rng))
    if kind == "register":
        return ("write", rng.choice((logic.CTLE, logic.BAND, logic.ICP, logic.HOLD_SPAN)), rng.getrandbits(16))
    if kind == "status":
        return ("write", logic.STATUS, rng.getrandbits(16) & ~logic.CAL_FAIL if rng.random() < 0.7
                else rng.getrandbits(16))
    if kind == "timeouts":
        return ("write", logic.TIMEOUTS, rng.choice((0, 1, 2, 8, rng.getrandbits(16))))
    if kind == "target":
        return ("write", logic.TARGET, rng.choice((576 + rng.randint(-3, 3), rng.getrandbits(16))))
    if kind == "errors":
        return ("write", logic.PRBS_ERRORS, rng.getrandbits(16))
    return ("write", rng.choice((logic.FD_COUNT, *range(10, 16))), rng.getrandbits(16))


def program(rng, model, line, chaos):
    """Requests, one for each word edge; it watches the model to wait for windows and the lock.

    chaos[0] allows reset pulses and chaos[1] asks for one now.
    """

    def idle(edges, rate=0.25):
        for _ in range(edges):
            yield ("read", rng.randrange(16)) if rng.random() < rate else None

    def wait_for(condition, limit):
        for _ in range(limit):
            if condition():
                return
            yield ("read", logic.STATUS) if rng.random() < 0.3 else None

    # disorder
    chaos[0] = True
    line.mode, line.error_rate = "clean", 0.05
    for _ in range(600):
        yield random_request(rng) if rng.random() < 0.3 else None
    chaos[0] = False

    # soft reset of every register
    for address in (logic.CTLE, logic.BAND, logic.ICP, logic.STATUS, logic.TIMEOUTS, logic.TARGET, logic.HOLD_SPAN):
        yield ("write", address, rng.getrandbits(16) & ~logic.CAL_FAIL)
    yield ("write", logic.CONTROL, logic.MANUAL | 0x1F0)
    yield ("write", logic.CONTROL, logic.SOFT_RESET | logic.FD_START | logic.DIV_RESET | logic.MANUAL)
    for address in range(16):
        yield ("read", address)

    # every window length, once the reference side has served the requests from before the soft reset
    yield from wait_for(lambda: not model.frequency_reference.gate
                        and model.frequency_reference.accepted == model.frequency_word.request_toggle, 3000)
    yield from idle(20)
    for length in (1, 3, 0, 2):
        yield ("write", logic.CONTROL, logic.MANUAL | logic.FD_START | length << logic.LENGTH_SHIFT | 0x20)
        yield from wait_for(lambda: model.frequency_word.done, 1500)
        yield ("read", logic.FD_COUNT)

    # back-to-back requests, the second at several distances from the first; only the later one lands
    def fd_start(length):
        return ("write", logic.CONTROL, logic.MANUAL | logic.FD_START | length << logic.LENGTH_SHIFT)

    for gap, (first, second) in zip((0, 2, 5), ((1, 3), (1, 1), (3, 1))):
        yield fd_start(first)
        yield from idle(gap)
        yield fd_start(second)
        yield from wait_for(lambda: model.frequency_word.done, 3000)
        yield ("read", logic.FD_COUNT)

    # a request while counting starts the window over
    yield fd_start(1)
    yield from wait_for(lambda: model.frequency_word.state == logic.FrequencyWord.COUNTING, 500)
    yield from idle(10)
    yield fd_start(1)
    yield from wait_for(lambda: model.frequency_word.done, 1500)
    yield ("read", logic.FD_COUNT)

    # requests after a soft reset: during the old window, while its flip is unaccepted, and twice over
    soft_reset = ("write", logic.CONTROL, logic.SOFT_RESET | logic.MANUAL)
    yield fd_start(1)
    yield from wait_for(lambda: model.frequency_word.state == logic.FrequencyWord.COUNTING, 500)
    yield from idle(10)
    yield soft_reset
    yield fd_start(1)
    yield from wait_for(lambda: model.frequency_word.done, 1500)
    yield ("read", logic.FD_COUNT)
    yield fd_start(1)
    yield soft_reset
    yield from wait_for(lambda: model.frequency_reference.gate, 100)
    yield from wait_for(lambda: not model.frequency_reference.gate, 500)
    yield from idle(6)
    yield ("read", logic.STATUS)
    yield ("read", logic.FD_COUNT)
    yield fd_start(3)
    yield soft_reset
    yield fd_start(1)
    yield soft_reset
    yield fd_start(1)
    yield from wait_for(lambda: model.frequency_word.done, 2500)
    yield ("read", logic.FD_COUNT)

    # a dead line, stuck at 0 and then at 1
    for mode in ("zero", "one", "clean"):
        line.mode = mode
        yield from idle(6)
        yield ("write", logic.PRBS_ERRORS, 0)
        yield from idle(20)
        yield ("read", logic.PRBS_ERRORS)
        yield ("read", logic.STATUS)

    # lock on a clean line, with one flipped bit before it
    line.mode, line.error_rate = "clean", 0.0
    yield ("write", logic.TARGET, 576)
    yield ("write", logic.TIMEOUTS, 0xFFFF)
    yield ("write", logic.STATUS, 6)
    line.error_rate = 1.0
    yield None
    line.error_rate = 0.0
    yield from idle(10)
    yield ("write", logic.PRBS_ERRORS, 0)
    yield ("write", logic.CONTROL, logic.LOCK_CHECK)
    yield from wait_for(lambda: not model.lock.running, 2000)
    yield from idle(30, rate=0.5)

    # counts at the edge of the tolerance
    yield ("write", logic.TARGET, 579)
    yield ("write", logic.CONTROL, logic.LOCK_CHECK)
    yield from wait_for(lambda: not model.lock.running, 2500)

    # a write that raises cal_fail stops a running lock check, and one while it is set does not
    failed = logic.FAILED | logic.CAL_FAIL | logic.NO_REFERENCE << logic.REASON_SHIFT
    yield ("write", logic.TARGET, 600)
    for _ in range(2):
        yield ("write", logic.CONTROL, logic.LOCK_CHECK)
        yield from idle(300)
        yield ("write", logic.STATUS, failed)
        yield from idle(20)
        yield ("read", logic.STATUS)

    # watchdog time-outs
    for state, timeouts in ((1, 1), (5, 8)):
        yield ("write", logic.TIMEOUTS, timeouts)
        yield ("write", logic.STATUS, state)
        yield from wait_for(lambda: model.registers.cal_fail, 1500)
        yield ("read", logic.STATUS)

    # a timeouts write at the edge before a tick, which the registered limit sees one edge late
    yield ("write", logic.TIMEOUTS, 8)
    yield ("write", logic.STATUS, 2)
    yield from wait_for(lambda: model.watchdog.count >= 2, 3000)
    yield from wait_for(lambda: model.watchdog.tick.first != model.watchdog.tick.q, 1000)
    yield ("write", logic.TIMEOUTS, 1)
    yield from wait_for(lambda: model.registers.cal_fail, 1000)

    # disorder again, with resets
    chaos[:] = [True, True]
    line.mode, line.error_rate = "clean", 0.02
    while True:
        if rng.random() < 0.01:
            line.mode = rng.choice(("clean", "clean", "random", "zero", "one"))
            line.error_rate = rng.choice((0.0, 0.02, 0.3))
        yield random_request(rng) if rng.random() < 0.3 else None


# cocotb side
def _drive_bus(dut, garbage, request):
    if request is None:
        dut.bus_valid.value = 0
        dut.bus_write.value = garbage.getrandbits(1)
        dut.bus_address.value = garbage.getrandbits(4)
        dut.bus_wdata.value = garbage.getrandbits(16)
        return
    dut.bus_valid.value = 1
    dut.bus_write.value = int(request[0] == "write")
    dut.bus_address.value = request[1]
    dut.bus_wdata.value = request[2] if request[0] == "write" else garbage.getrandbits(16)


def _compare(dut, model, number, time, history, read=None):
    expected = model.outputs()
    problems = []
    for name in OUTPUTS:
        value = getattr(dut, name).value
        if not value.is_resolvable:
            problems.append(f"{name} is {value} in the RTL, {expected[name]} in the model")
        elif int(value) != expected[name]:
            problems.append(f"{name} is {int(value)} in the RTL, {expected[name]} in the model")
    if read is not None and dut.bus_rdata.value.is_resolvable and int(dut.bus_rdata.value) != read:
        problems.append(f"read returned {int(dut.bus_rdata.value)} in the RTL, {read} in the model")
    if problems:
        message = f"event {number} at {time} ps: " + "; ".join(problems) + "\nlast events:\n" + "\n".join(history)
        Path(MISMATCH_FILE).write_text(message + "\n")
        raise AssertionError(message)


@cocotb.test()
async def rtl_against_model(dut):
    seed = int(os.environ.get("EQUIVALENCE_SEED", SEED))
    rng = random.Random(seed)
    garbage = random.Random(f"bus {seed}")
    word_edges = int(os.environ.get("EQUIVALENCE_WORD_EDGES", WORD_EDGES))
    schedule = clock_schedule(rng, word_edges)
    model = logic.Logic()
    line = Line(rng)
    chaos = [False, False]
    requests = program(rng, model, line, chaos)
    seen = Counter()
    history = []

    # reset with both clocks stopped
    dut.clk_word.value = 0
    dut.clk_ref.value = 0
    dut.rst_n.value = 1
    dut.din.value = 0
    _drive_bus(dut, garbage, None)
    await Timer(1, "ps")
    dut.rst_n.value = 0
    await Timer(1, "ps")
    _compare(dut, model, 0, 2, history)
    now = 2

    rst_n = 0
    reset_edges = 3
    byte_fall, byte_rise = line.byte(), line.byte()
    dut.din.value = byte_fall
    request = None
    number = 0
    for time, changes in schedule:
        await Timer(time - now, "ps")
        for name, value in changes.items():
            getattr(dut, name).value = value
        await Timer(1, "ps")
        now = time + 1
        word = changes.get("clk_word") == 1
        reference = changes.get("clk_ref") == 1
        if changes.get("clk_word") == 0:
            dut.din.value = byte_rise
        if not (word or reference):
            continue

        number += 1
        if word and request and request[:2] == ("write", logic.CONTROL) and request[2] & logic.FD_START:
            seen[f"request while {('idle', 'pending', 'counting')[model.frequency_word.state]}"] += 1
        checking = model.lock.running
        read = model.edge(word, reference, bool(rst_n), byte_fall, byte_rise, request if word else None)
        seen["lock check stopped by cal_fail"] += (word and checking and not model.lock.running and request is not None
                                                   and request[:2] == ("write", logic.STATUS)
                                                   and bool(request[2] & logic.CAL_FAIL))
        history = (history + [f"{number} {time} word={int(word)} ref={int(reference)} rst_n={rst_n} "
                              f"din={byte_fall:02x},{byte_rise:02x} request={request if word else None}"])[-12:]
        _compare(dut, model, number, time, history, read)
        seen["coincident"] += word and reference
        seen["locked"] += model.lock.locked
        seen["time-out"] += model.registers.state == logic.FAILED and model.registers.reason >= 9
        seen["div_reset"] += model.divider.div_reset
        seen["sync"] += model.checker.sync
        seen["errors"] += model.checker.errors > 0
        seen["landed"] += model.frequency_word.landed
        seen["queued"] += model.frequency_word.queued
        if word and model.frequency_word.landed:
            seen[f"window {model.frequency_word.length}"] += 1
        seen["read"] += read is not None and read != 0

        # reset pulses in the disorder phases
        if reset_edges:
            reset_edges -= 1
            rst_n = int(reset_edges == 0)
        elif chaos[0] and (chaos[1] or rng.random() < 0.003):
            chaos[1] = False
            rst_n, reset_edges = 0, rng.randint(1, 6)
            seen["reset"] += 1
        dut.rst_n.value = rst_n

        if word:
            request = next(requests)
            _drive_bus(dut, garbage, request)
            seen[f"{request[0]} {request[1]}" if request else "none"] += 1
            seen["soft reset"] += bool(request and request[:2] == ("write", logic.CONTROL)
                                       and request[2] & logic.SOFT_RESET)
            byte_fall, byte_rise = line.byte(), line.byte()
            dut.din.value = byte_fall
            seen[f"line {line.mode}"] += 1

    dut._log.info("events %d, seen %s", number, dict(seen))
    short = [name for name in ("coincident", "locked", "time-out", "div_reset", "sync", "errors", "landed",
                               "read", "reset") if seen[name] == 0]
    short += [f"read {address}" for address in range(16) if seen[f"read {address}"] == 0]
    short += [name for name in ("soft reset", *(f"window {length}" for length in range(4))) if seen[name] == 0]
    short += [name for name in ("queued", "request while pending", "request while counting", "line zero",
                                "line one", "line random", "lock check stopped by cal_fail") if seen[name] == 0]
    assert not short, f"the stimulus never reached {short}"


def test_rtl_matches_model(tmp_path):
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel="cdr_logic", build_dir=tmp_path, timescale=("1ps", "1ps"),
                 always=True)
    try:
        results = runner.test(test_module="test_rtl_equivalence", hdl_toplevel="cdr_logic", build_dir=tmp_path,
                              test_dir=tmp_path, results_xml=str(tmp_path / "results.xml"))
    except SystemExit:
        results = tmp_path / "results.xml"
    mismatch = tmp_path / MISMATCH_FILE
    assert not mismatch.exists(), mismatch.read_text()
    tests, failed = get_results(Path(results))
    assert tests == 1 and failed == 0, f"{failed} of {tests} cocotb tests failed, see the log above"


def test_lint_is_clean():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "cdr_logic",
                             *map(str, rtl_sources())], capture_output=True, text=True)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


def test_synthesis_has_no_latches(tmp_path):
    files = " ".join(map(str, rtl_sources()))
    script = f"read_slang {files}; synth -top cdr_logic; select -assert-none t:$dlatch t:$_DLATCH_*; stat"
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "$_DFF" in (tmp_path / "yosys.log").read_text()
