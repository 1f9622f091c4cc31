"""cocotb tests of rtl/sequencer.sv against the acquisition model, with the frequency detector, lock detector and
watchdog of cdr_logic played in Python at the word clock.

SEQUENCER_CASES names a JSON list of cases, each with a name, a kind (lock, edge_failure, pump_timeout or
no_reference), a
parameter file, the options of Plant and the file that receives the case's result. The cases run in one simulator,
because starting one costs more than a case.
"""

import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import acquisition, parameters  # noqa: E402
from training import host  # noqa: E402

REFERENCE_S = 6.4e-9
DIVISION = 8
WINDOWS = {0: 180, 1: 45, 2: 360, 3: 180}
SYNCHRONISER_CYCLES = 2
TICK_S = 64 * REFERENCE_S
TIMEOUT_BASE = {1: 2, 2: 20, 3: 8, 4: 56, 5: 4, 6: 12, 7: 256}
LOCK_COUNTS = 2
LOCK_WORDS = 512
SAMPLING_LIMIT_UI = 0.3
FAILED = 9

HZ_PER_COUNT = DIVISION / REFERENCE_S / WINDOWS[0]


def c_icp(low, high, hold_span_mv):
    """The icp that the C code would pick from the same readings."""
    return host.icp_code((high - low) * HZ_PER_COUNT / (1e-3 * hold_span_mv))


def nearest_band(parameters_, target_hz):
    loop = acquisition.Acquisition(parameters_, target_hz)
    errors = []
    for band in range(32):
        loop.band = band
        errors.append(abs(loop.frequency(loop.middle_v) - target_hz))
    return min(range(32), key=errors.__getitem__)


class Plant:
    """The lane and the rest of the logic around the sequencer, stepped one word cycle at a time.

    bases overrides the watchdog's base of a state, and forced_timeout_words times out the pump once a pulse has
    lasted that many words. foreign_landing_words lands a normal window of the lock detector, counted before the
    sequencer's first request, at that many word edges after the request. clk_ref stops reference_stop_delay_s after
    the sequencer writes reference_stop_state, after which no window starts or ends and the watchdog does not tick.
    """

    def __init__(self, parameters_, target_hz=4e9, target=None, seed=1, timeout_scale=8, bases=None,
                 forced_timeout_words=None, foreign_landing_words=None, hold_span_mv=None, reference_stop_state=None,
                 reference_stop_delay_s=0.0):
        self.loop = acquisition.Acquisition(parameters_, target_hz)
        self.random = random.Random(seed)
        self.loop.phase = self.random.uniform(-math.pi / 2, math.pi / 2)
        # word edges fall where cycles crosses a multiple of 8, at a random phase to the reference
        self.loop.cycles = self.random.uniform(0, DIVISION)
        self.target = round(target_hz / DIVISION * WINDOWS[0] * REFERENCE_S) if target is None else int(target)
        span = 1e3 * (float(parameters_.hold_v["high"]) - float(parameters_.hold_v["low"]))
        self.hold_span_mv = round(span) if hold_span_mv is None else int(hold_span_mv)
        self.timeout_scale = timeout_scale
        self.bases = {**TIMEOUT_BASE, **{int(state): base for state, base in (bases or {}).items()}}
        self.forced_timeout_words = forced_timeout_words
        self.foreign_landing_words = foreign_landing_words
        self.foreign = None         # (word, count)
        self.reference_stop_state = reference_stop_state
        self.reference_stop_delay_s = reference_stop_delay_s
        self.reference_stop = math.inf
        self.quiet_since = 0        # words at the last landing or request
        self.silent_at_failure = None

        self.state = 0
        self.cal_fail = False
        self.reason = 0
        self.locked = False
        self.band = 16
        self.icp = 4
        self.state_since = 0.0
        self.window = None          # [start, end, start edges, length, owner, hold, band]
        self.landing = None         # (time, count, window)
        self.fd_done = False
        self.fd_count = 0
        self.lock_running = False
        self.lock_passes = []
        self.sync = False
        self.clean_words = 0
        self.edges_seen = self._edges()
        self.pulse_words = 0

        self.words = 0
        self.states = []            # (time, state, fail, reason)
        self.windows = []           # (owner, length, hold, band, count)
        self.band_writes = []
        self.icp_writes = []
        self.divider_requests = []  # state at each request of div_reset
        self.pump_holds = []        # hold levels in the frequency pump's state, in order
        self.errors = []
        self.timeout_at = None
        self.pins_after_timeout = []
        self.timeout_pins = None
        self.last_pins = None
        self.activity_after_timeout = 0

    # word edges since the divider's release
    def _edges(self):
        return math.floor(self.loop.cycles / DIVISION)

    @property
    def time(self):
        return self.loop.time

    # pins and strobes of one word cycle, as the top's registers take them at the next edge
    def apply(self, pins):
        if pins["fup"] and pins["fdn"]:
            self.errors.append(f"fup and fdn both high at {self.time * 1e6:.3f} us")
        if (pins["fup"] or pins["fdn"]) and (pins["hold"] != 0 or pins["enable"]):
            self.errors.append(f"pump pulse with hold {pins['hold']} enable {pins['enable']} at {self.time * 1e6:.3f} us")

        self.last_pins = (pins["hold"], pins["enable"], pins["fup"], pins["fdn"], pins["busy"])
        if self.timeout_at is not None:
            self.pins_after_timeout.append((pins["hold"], pins["enable"], pins["fup"], pins["fdn"], pins["busy"]))
            if any(pins[name] for name in ("fd_request", "lock_request", "status_write", "band_write", "icp_write")):
                self.activity_after_timeout += 1

        if pins["status_write"]:
            self.state, self.cal_fail, self.reason = pins["state"], bool(pins["fail"]), pins["reason"]
            if self.state == self.reference_stop_state and self.reference_stop == math.inf:
                self.reference_stop = self.time + self.reference_stop_delay_s
            if self.state == FAILED and self.silent_at_failure is None:
                self.silent_at_failure = self.words - self.quiet_since
            self.state_since = self.time
            self.states.append((self.time, self.state, int(self.cal_fail), self.reason))
        if self.state == 4 and not self.cal_fail and (not self.pump_holds or self.pump_holds[-1] != pins["hold"]):
            self.pump_holds.append(pins["hold"])
        if pins["divider_request"]:
            self.divider_requests.append(self.state)
        if pins["band_write"]:
            self.band = pins["band_value"]
            self.band_writes.append(self.band)
        if pins["icp_write"]:
            self.icp = pins["icp_value"]
            self.icp_writes.append(self.icp)
        if pins["fd_request"] or pins["lock_request"]:
            self.quiet_since = self.words
        if pins["fd_request"]:
            if self.foreign_landing_words is not None:
                count = math.floor(WINDOWS[0] * REFERENCE_S * self.loop.frequency() / DIVISION)
                self.foreign = (self.words + self.foreign_landing_words, count)
                self.foreign_landing_words = None
            if self.window is not None or self.landing is not None:
                self.errors.append(f"window requested while one runs at {self.time * 1e6:.3f} us")
            self._start_window(pins["fd_length"], "sequencer", pins["hold"])
        if pins["lock_request"]:
            self.lock_running = True
            self.lock_passes = []
            self.locked = False
            self._start_window(0, "lock", pins["hold"])

        self.loop.band, self.loop.icp = self.band, self.icp
        self.loop.hold, self.loop.enable, self.loop.fup, self.loop.fdn = \
            pins["hold"], bool(pins["enable"]), bool(pins["fup"]), bool(pins["fdn"])
        self.pulse_words = self.pulse_words + 1 if pins["fup"] or pins["fdn"] else 0

    def _start_window(self, length, owner, hold):
        start = math.ceil((self.time / REFERENCE_S) + SYNCHRONISER_CYCLES + 1e-6) * REFERENCE_S
        self.window = [start, start + WINDOWS[length] * REFERENCE_S, None, length, owner, hold, self.band]

    # one word period of the model
    def advance(self):
        self.fd_done = False
        period = round(DIVISION / self.loop.frequency(), 13)
        end = self.time + period
        while end - self.time > 1e-16:
            step = end - self.time
            if self.window is not None:
                for moment in self.window[:2]:
                    if moment > self.time + 1e-16:
                        step = min(step, moment - self.time)
            self.loop.step(step)
            self._window()
        self.words += 1
        if self.landing is not None and self.words >= self.landing[0]:
            self._land()
        if self.foreign is not None and self.words >= self.foreign[0]:
            self.fd_done, self.fd_count = True, self.foreign[1]
            self.quiet_since = self.words
            self.windows.append(("foreign", 0, 2, self.band, self.foreign[1]))
            self.foreign = None
        self._checker()
        self._watchdog()

    def _window(self):
        if self.window is None or self.time >= self.reference_stop:
            return
        now = self.time + 1e-15
        if self.window[2] is None and now >= self.window[0]:
            self.window[2] = self._edges()
        elif self.window[2] is not None and now >= self.window[1]:
            count = min(0xFFFF, self._edges() - self.window[2])
            self.landing = (self.words + SYNCHRONISER_CYCLES + 1, count, self.window)
            self.window = None

    def _land(self):
        _, count, window = self.landing
        self.landing = None
        self.fd_done, self.fd_count = True, count
        self.quiet_since = self.words
        self.windows.append((window[4], window[3], window[5], window[6], count))
        if self.lock_running:
            self.lock_passes = (self.lock_passes + [abs(count - self.target) <= LOCK_COUNTS])[-2:]
            if self.lock_passes == [True, True] and self.sync and self.clean_words >= LOCK_WORDS:
                self.locked = True
                self.lock_running = False
            else:
                self._start_window(0, "lock", self.loop.hold)

    def _checker(self):
        edges = self._edges()
        for _ in range(edges - self.edges_seen):
            outside = abs(acquisition.wrap(self.loop.phase)) / math.pi > SAMPLING_LIMIT_UI
            errors = sum(self.random.random() < 0.5 for _ in range(16)) if outside else 0
            if errors == 0:
                self.sync = True
                self.clean_words = min(1023, self.clean_words + 1)
            else:
                self.clean_words = 0
                if errors >= 4:
                    self.sync = False
            if not self.sync:
                self.locked = False
        self.edges_seen = edges

    def _watchdog(self):
        if self.cal_fail or not 1 <= self.state <= 7:
            return
        forced = self.forced_timeout_words is not None and self.state == 4 \
            and self.pulse_words >= self.forced_timeout_words
        ticks = math.floor(min(self.time, self.reference_stop) / TICK_S) - math.floor(self.state_since / TICK_S)
        if forced or ticks > max(1, (self.bases[self.state] * self.timeout_scale) >> 3):
            self.reason = 8 + self.state
            self.state = FAILED
            self.cal_fail = True
            self.lock_running = False
            self.timeout_at = self.time
            self.timeout_pins = self.last_pins
            self.states.append((self.time, self.state, 1, self.reason))


STROBES = ("fd_request", "lock_request", "status_write", "band_write", "icp_write", "divider_request")
PINS = ("hold", "enable", "fup", "fdn")
VALUES = {"fd_request": ("fd_length",), "status_write": ("state", "fail", "reason"), "band_write": ("band_value",),
          "icp_write": ("icp_value",)}
INPUTS = ("start", "target", "hold_span", "cal_fail", "fd_done", "fd_count", "locked")


class Ports:
    """The sequencer's ports. A value that goes with a strobe is read only with it, and an input is written only
    when it changes, because port access costs the bench more than the model does."""

    def __init__(self, dut):
        self.handles = {name: getattr(dut, name) for name in STROBES + PINS + ("busy",) + INPUTS
                        + tuple(name for names in VALUES.values() for name in names)}
        self.written = {}

    def pins(self, everything=False):
        pins = {name: int(self.handles[name].value) for name in STROBES + PINS}
        for strobe, names in VALUES.items():
            for name in names:
                pins[name] = int(self.handles[name].value) if pins[strobe] or everything else 0
        pins["busy"] = int(self.handles["busy"].value)
        return pins

    def drive(self, plant, start=False):
        values = {"start": int(start), "target": plant.target, "hold_span": plant.hold_span_mv,
                  "cal_fail": int(plant.cal_fail),
                  "fd_done": int(plant.fd_done), "fd_count": plant.fd_count, "locked": int(plant.locked)}
        for name, value in values.items():
            if self.written.get(name) != value:
                self.handles[name].value = value
                self.written[name] = value


async def run(dut, plant, limit_s=40e-6, after_end_s=2e-6):
    """Reset, start, and step the plant until state 8 or 9 (and after_end_s more), or limit_s."""
    Clock(dut.clk, 2000, unit="ps").start(start_high=False)
    ports = Ports(dut)
    dut.reset.value = 1
    ports.drive(plant)
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.reset.value = 0
    await FallingEdge(dut.clk)
    ports.drive(plant, start=True)
    start_time = plant.time
    ended = None
    while plant.time - start_time < limit_s:
        await FallingEdge(dut.clk)
        plant.apply(ports.pins())
        plant.advance()
        ports.drive(plant)
        if ended is None and (plant.state in (8, FAILED)):
            ended = plant.time
        if ended is not None and plant.time - ended >= after_end_s:
            break
    pins = ports.pins(everything=True)
    steps = {}
    for (time, state, _, _), following in zip(plant.states, plant.states[1:] + [(plant.time,)]):
        steps[state] = steps.get(state, 0.0) + 1e6 * (following[0] - time)
    return {
        "state": plant.state, "cal_fail": plant.cal_fail, "reason": plant.reason, "locked": plant.locked,
        "band": plant.band, "icp": plant.icp, "target": plant.target, "hold_span_mv": plant.hold_span_mv,
        "states": [state for _, state, _, _ in plant.states],
        "steps_us": {str(state): round(value, 4) for state, value in steps.items()},
        "end_us": None if ended is None else 1e6 * (ended - start_time),
        "windows": plant.windows, "band_writes": plant.band_writes, "icp_writes": plant.icp_writes,
        "divider_requests": plant.divider_requests,
        "pump_holds": plant.pump_holds,
        "errors": plant.errors, "frequency_hz": plant.loop.frequency(),
        "timeout_us": None if plant.timeout_at is None else 1e6 * (plant.timeout_at - start_time),
        "silent_at_failure": plant.silent_at_failure,
        "pins_after_timeout": plant.pins_after_timeout, "timeout_pins": plant.timeout_pins, "activity_after_timeout": plant.activity_after_timeout,
        "final_pins": pins,
    }


def load_cases():
    """The cases of this run, from the JSON list named by SEQUENCER_CASES."""
    path = os.environ.get("SEQUENCER_CASES")
    if not path:
        return []
    return json.loads(Path(path).read_text())


def save(case, result, **expected):
    result = dict(result, **expected)
    Path(case["result"]).write_text(json.dumps(result, indent=1) + "\n")
    return result


async def lock(dut, case, parameters_):
    plant = Plant(parameters_, **case["options"])
    result = await run(dut, plant)
    lows = [count for owner, _, hold, _, count in result["windows"] if owner == "sequencer" and hold == 1]
    highs = [count for owner, _, hold, _, count in result["windows"] if owner == "sequencer" and hold == 3]
    assert len(lows) == 1 and len(highs) == 1, (lows, highs)
    result = save(case, result, expected_band=nearest_band(parameters_, plant.loop.target_hz),
                  expected_icp=c_icp(lows[0], highs[0], plant.hold_span_mv))
    assert not result["errors"], result["errors"]
    assert result["states"] == [1, 2, 3, 4, 5, 6, 8], result["states"]
    assert result["divider_requests"] == [1], result["divider_requests"]
    assert result["state"] == 8 and not result["cal_fail"] and result["reason"] == 0 and result["locked"]
    assert result["band"] == result["expected_band"]
    assert result["icp"] == result["expected_icp"]
    pins = result["final_pins"]
    assert (pins["hold"], pins["enable"], pins["fup"], pins["fdn"], pins["busy"]) == (0, 1, 0, 0, 0)


async def edge_failure(dut, case, parameters_):
    options = dict(case["options"])
    expected = options.pop("expected_reason")
    states = options.pop("expected_states", [1, 2, 9])
    result = save(case, await run(dut, Plant(parameters_, **options), limit_s=30e-6))
    assert not result["errors"], result["errors"]
    assert result["states"] == states, result["states"]
    assert result["divider_requests"] == [1], result["divider_requests"]
    assert result["state"] == FAILED and result["cal_fail"] and result["reason"] == expected
    assert result["timeout_us"] is None
    pins = result["final_pins"]
    assert (pins["hold"], pins["enable"], pins["fup"], pins["fdn"], pins["busy"]) == (2, 0, 0, 0, 0)


async def pump_timeout(dut, case, parameters_):
    result = save(case, await run(dut, Plant(parameters_, **case["options"]), limit_s=20e-6, after_end_s=3e-6))
    assert not result["errors"], result["errors"]
    assert result["states"][-2:] == [4, FAILED], result["states"]
    assert result["state"] == FAILED and result["cal_fail"] and result["reason"] == 12
    # cal_fail reaches the sequencer at the edge after the time-out, and its pins are idle from that edge
    idle = (2, 0, 0, 0, 0)
    assert result["pins_after_timeout"], "no word cycle after the time-out"
    assert all(tuple(pins) == idle for pins in result["pins_after_timeout"]), result["pins_after_timeout"][:8]
    assert result["activity_after_timeout"] == 0


async def no_reference(dut, case, parameters_):
    options = dict(case["options"])
    states = options.pop("expected_states")
    result = save(case, await run(dut, Plant(parameters_, **options), limit_s=40e-6))
    assert not result["errors"], result["errors"]
    assert result["states"] == states, result["states"]
    assert result["state"] == FAILED and result["cal_fail"] and result["reason"] == 6
    assert result["timeout_us"] is None
    pins = result["final_pins"]
    assert (pins["hold"], pins["enable"], pins["fup"], pins["fdn"], pins["busy"]) == (2, 0, 0, 0, 0)


KINDS = {"lock": lock, "edge_failure": edge_failure, "pump_timeout": pump_timeout, "no_reference": no_reference}


@cocotb.test()
@cocotb.parametrize(case=[cocotb.Param(value=case, name=case["name"]) for case in load_cases()])
async def sequencer_case(dut, case):
    await KINDS[case["kind"]](dut, case, parameters.load(case["parameters"]))
