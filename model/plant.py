"""The lane at its registers, as the training code sees it: logic of the receiver around the acquisition model."""

import math

import numpy

from model import acquisition

REFERENCE_HZ = 156.25e6
DIVISION = 8
WORD_BITS = 16

# registers
CONTROL, CTLE, BAND, ICP, STATUS, FD_COUNT, PRBS_ERRORS, TIMEOUTS = range(8)
NAMES = ("control", "ctle", "band", "icp", "status", "fd_count", "prbs_errors", "timeouts")
DEFAULTS = {CONTROL: 0x0000, CTLE: 3, BAND: 16, ICP: 4, STATUS: 0, FD_COUNT: 0, PRBS_ERRORS: 0, TIMEOUTS: 8}

# control fields
SOFT_RESET = 1 << 0
DIV_RESET = 1 << 1
START = 1 << 2
MANUAL = 1 << 3
HOLD_SHIFT, HOLD_MASK = 4, 0x3 << 4
ENABLE = 1 << 6
FUP = 1 << 7
FDN = 1 << 8
FD_START = 1 << 9
LENGTH_SHIFT, LENGTH_MASK = 10, 0x3 << 10
LOCK_CHECK = 1 << 12
CONTROL_STORED = MANUAL | HOLD_MASK | ENABLE | FUP | FDN | LENGTH_MASK

# status fields
STATE_MASK = 0xF
LOCKED = 1 << 4
CAL_FAIL = 1 << 5
REASON_SHIFT, REASON_MASK = 6, 0xF << 6
FD_BUSY = 1 << 10
FD_DONE = 1 << 11
PRBS_SYNC = 1 << 12
LOCK_BUSY = 1 << 13
STATUS_WRITABLE = STATE_MASK | CAL_FAIL | REASON_MASK

# states and reasons
IDLE, RESET, BAND_SEARCH, KVCO, FREQUENCY_PUMP, PULL_IN, LOCK_CHECKING, SWEEP, DONE, FAILED = range(10)
STATES = ("idle", "reset", "band search", "kvco", "frequency pump", "pull-in", "lock check", "ctle sweep", "done",
          "failed")
REASONS = {0: "none", 1: "target above the top band", 2: "target below the bottom band",
           3: "target outside the band's tuning", 4: "kvco not positive", 5: "frequency pump without an exact reading"}
REASONS.update({8 + state: f"time-out in {STATES[state]}" for state in range(RESET, SWEEP + 1)})

# frequency detector windows in reference cycles, by the length field
WINDOWS = {0: 176, 1: 44, 2: 352, 3: 176}
SYNCHRONISER_CYCLES = 2
DIV_RESET_CYCLES = 4

# step time-outs in units of 64 reference cycles (409.6 ns), scaled by timeouts / 8
TIMEOUT_UNIT_CYCLES = 64
TIMEOUT_BASE = {RESET: 2, BAND_SEARCH: 16, KVCO: 8, FREQUENCY_PUMP: 32, PULL_IN: 4, LOCK_CHECKING: 12, SWEEP: 256}

# lock detector and checker
LOCK_COUNTS = 2
LOCK_WORDS = 512
SYNC_LOSS_ERRORS = 4
SAMPLING_LIMIT_UI = 0.3

# one count of a double window at the VCO, the residual that an exact double reading still allows
WORST_RESIDUAL_HZ = DIVISION * REFERENCE_HZ / WINDOWS[2]

LOG_INTERVAL_S = 4e-9


def target_count(target_hz, length=0):
    """Count that a window of the given length field reads at target_hz, rounded to the nearest."""
    return round(target_hz / DIVISION * WINDOWS[length] / REFERENCE_HZ)


def bit_error_probability(height_v, offset_v):
    """Bit error probability of the checker at a CTLE code whose eye (with aggressors) is height_v high.

    An eye above the offset budget is taken as error-free. Below it the rate rises as the eye shuts, from 1/256
    to a quarter, so that the sweep can rank erroring codes.
    """
    if height_v >= offset_v:
        return 0.0
    return 0.25 * min(1.0, max(1 / 64, (offset_v - height_v) / offset_v))


class Plant:
    """Registers 0x0 to 0x7 on clk_word, driven by read, write and wait, each recorded with the model time."""

    def __init__(self, parameters, target_hz=4e9, seed=1, eye_height=None, handoff="worst", lock_target=None):
        if handoff not in ("worst", "pumped"):
            raise ValueError(f"handoff must be 'worst' or 'pumped', not {handoff!r}")
        self.parameters = parameters
        self.target_hz = float(target_hz)
        self.handoff = handoff
        self.lock_target = target_count(self.target_hz) if lock_target is None else int(lock_target)
        self.random = numpy.random.default_rng(seed)

        if eye_height is None:
            from model import eye
            offset_v = eye.OFFSET_BUDGET_V
            heights = [1e-3 * eye.peak_distortion(parameters, code).height_mv for code in range(8)]
        else:
            from model.eye import OFFSET_BUDGET_V as offset_v
            heights = [float(eye_height(parameters, code)) for code in range(8)]
        if not all(math.isfinite(height) for height in heights):
            raise ValueError(f"eye heights must be finite, not {heights}")
        self.eye_heights_v = heights
        self.error_probability = [bit_error_probability(height, offset_v) for height in heights]

        self.loop = acquisition.Acquisition(parameters, self.target_hz)
        self.loop.phase = float(self.random.uniform(-math.pi / 2, math.pi / 2))
        self.loop.cycles = float(self.random.uniform(0, DIVISION))
        self.trace = []
        self.log = []
        self.events = []
        self._last_log = -math.inf
        self._reset()

    # reset
    def _reset(self):
        self.registers = dict(DEFAULTS)
        self.word_origin = self.loop.cycles
        self.clock_stopped_until = None
        self.window = None
        self.window_done_at = None
        self.window_count = 0
        self.lock_running = False
        self.lock_passes = []
        self.sync = False
        self.clean_words = 0
        self.words_seen = self._words()
        self.state_since = self.loop.time
        self._apply_lane()

    # clk_word
    def _words(self):
        """clk_word rising edges since the divider chain was last released."""
        if self.clock_stopped_until is not None:
            return 0
        return max(0, math.floor((self.loop.cycles - self.word_origin) / DIVISION))

    def word_period(self):
        return DIVISION / self.loop.frequency()

    # lane pins from the registers
    def _apply_lane(self):
        control = self.registers[CONTROL]
        self.loop.band = self.registers[BAND] & 0x1F
        self.loop.icp = self.registers[ICP] & 0x7
        if control & MANUAL:
            hold, enable, fup, fdn = (control & HOLD_MASK) >> HOLD_SHIFT, bool(control & ENABLE), \
                bool(control & FUP), bool(control & FDN)
        else:
            hold, enable, fup, fdn = 2, False, False, False
        if enable and not self.loop.enable:
            self._hand_off(hold)
        self.loop.hold, self.loop.enable, self.loop.fup, self.loop.fdn = hold, enable, fup, fdn

    def _hand_off(self, hold):
        """Start of the Hogge loop, moved to the worst residual that an exact double reading allows."""
        offset = self.loop.frequency_offset()
        if self.handoff == "worst" and hold == 0:
            self.loop.set_frequency(self.target_hz + math.copysign(WORST_RESIDUAL_HZ, offset if offset else 1.0))
        self.events.append((self.loop.time, "hand-off", offset, self.loop.frequency_offset()))

    # time
    def _next_reference_edge(self, time):
        return math.ceil(time * REFERENCE_HZ - 1e-6) / REFERENCE_HZ

    def _advance(self, duration):
        end = self.loop.time + duration
        while end - self.loop.time > 1e-16:
            step = min(acquisition.TIME_STEP_S, end - self.loop.time)
            for moment in self._pending():
                if moment > self.loop.time + 1e-16:
                    step = min(step, moment - self.loop.time)
            self.loop.step(step)
            self._events()

    def _pending(self):
        moments = []
        if self.window is not None:
            moments += [self.window[0], self.window[1]]
        if self.window_done_at is not None:
            moments.append(self.window_done_at)
        if self.clock_stopped_until is not None:
            moments.append(self.clock_stopped_until)
        return moments

    def _events(self):
        now = self.loop.time + 1e-15

        # divider release
        if self.clock_stopped_until is not None and now >= self.clock_stopped_until:
            self.clock_stopped_until = None
            self.word_origin = self.loop.cycles
            self.words_seen = 0

        # frequency detector window
        if self.window is not None:
            start, end, start_words = self.window
            if start_words is None and now >= start:
                self.window = (start, end, self._words())
            elif start_words is not None and now >= end:
                self.window_count = min(0xFFFF, self._words() - start_words)
                self.window = None
                self.window_done_at = end + SYNCHRONISER_CYCLES / REFERENCE_HZ
        if self.window_done_at is not None and now >= self.window_done_at:
            self.window_done_at = None
            self.registers[FD_COUNT] = self.window_count
            self.registers[STATUS] |= FD_DONE
            if self.lock_running:
                self._lock_window(self.window_count)

        self._checker()
        self._watchdog()
        if self.loop.time - self._last_log >= LOG_INTERVAL_S - 1e-15:
            self._record()

    def _checker(self):
        words = self._words()
        for _ in range(max(0, words - self.words_seen)):
            phase_ui = abs(acquisition.wrap(self.loop.phase)) / math.pi
            probability = 0.5 if phase_ui > SAMPLING_LIMIT_UI else self.error_probability[self.registers[CTLE] & 7]
            errors = int(self.random.binomial(WORD_BITS, probability)) if probability > 0 else 0
            self.registers[PRBS_ERRORS] = min(0xFFFF, self.registers[PRBS_ERRORS] + errors)
            if errors == 0:
                self.sync = True
                self.clean_words += 1
            else:
                self.clean_words = 0
                if errors >= SYNC_LOSS_ERRORS:
                    self.sync = False
            if not self.sync:
                self.registers[STATUS] &= ~LOCKED
        self.words_seen = words

    def _lock_window(self, count):
        self.lock_passes = (self.lock_passes + [abs(count - self.lock_target) <= LOCK_COUNTS])[-2:]
        if self.lock_passes == [True, True] and self.sync and self.clean_words >= LOCK_WORDS:
            self.registers[STATUS] |= LOCKED
            self.registers[STATUS] &= ~LOCK_BUSY
            self.lock_running = False
            self.events.append((self.loop.time, "locked", self.registers[CTLE], count))
        else:
            self._start_window(0)

    def _watchdog(self):
        status = self.registers[STATUS]
        state = status & STATE_MASK
        if state not in TIMEOUT_BASE or status & CAL_FAIL:
            return
        scale = max(1, self.registers[TIMEOUTS]) / 8
        limit = TIMEOUT_BASE[state] * TIMEOUT_UNIT_CYCLES / REFERENCE_HZ * scale
        if self.loop.time - self.state_since > limit:
            self.registers[STATUS] = (status & ~(STATE_MASK | REASON_MASK)) | FAILED | CAL_FAIL \
                | ((8 + state) << REASON_SHIFT)
            self.lock_running = False
            self.registers[STATUS] &= ~LOCK_BUSY
            self.events.append((self.loop.time, "time-out", STATES[state], limit))

    def _start_window(self, length):
        start = self._next_reference_edge(self.loop.time)
        self.window = (start, start + WINDOWS[length] / REFERENCE_HZ, None)
        self.window_done_at = None
        self.registers[STATUS] = (self.registers[STATUS] & ~FD_DONE) | FD_BUSY

    def _record(self):
        self._last_log = self.loop.time
        status = self.registers[STATUS]
        self.log.append((1e6 * self.loop.time, self.loop.band, self.registers[FD_COUNT], self.loop.vctrl,
                         status & STATE_MASK, int(bool(status & LOCKED)), self.loop.frequency()))

    def _wait_words(self, count):
        """Advance by count clk_word cycles, or by the divider's stop if the chain is held."""
        if self.clock_stopped_until is not None:
            self._advance(max(0.0, self.clock_stopped_until - self.loop.time))
        goal = self._words() + count
        while self._words() < goal:
            remaining = (self.word_origin + DIVISION * goal - self.loop.cycles) / self.loop.frequency()
            self._advance(max(1e-13, min(acquisition.TIME_STEP_S, remaining + 1e-13)))

    # bus
    def _status(self):
        status = self.registers[STATUS] & ~(FD_BUSY | PRBS_SYNC | LOCK_BUSY)
        if self.window is not None or self.window_done_at is not None:
            status |= FD_BUSY
        if self.sync:
            status |= PRBS_SYNC
        if self.lock_running:
            status |= LOCK_BUSY
        return status

    def read(self, address):
        time_us = 1e6 * self.loop.time
        self._wait_words(1)
        if address == STATUS:
            value = self._status()
        elif 0 <= address < 8:
            value = self.registers[address]
        else:
            value = 0
        self.trace.append((time_us, "read", address, value))
        return value

    def write(self, address, value):
        time_us = 1e6 * self.loop.time
        value &= 0xFFFF
        self.trace.append((time_us, "write", address, value))
        self._wait_words(1)
        if address == CONTROL:
            self._write_control(value)
        elif address == CTLE:
            self.registers[CTLE] = value & 0x7
        elif address == BAND:
            self.registers[BAND] = value & 0x1F
        elif address == ICP:
            self.registers[ICP] = value & 0x7
        elif address == STATUS:
            kept = self.registers[STATUS] & ~STATUS_WRITABLE
            self.registers[STATUS] = kept | (value & STATUS_WRITABLE)
            self.state_since = self.loop.time
            self.events.append((self.loop.time, "state", STATES[value & STATE_MASK] if (value & STATE_MASK) < 10
                                else value & STATE_MASK, value))
        elif address == PRBS_ERRORS:
            self.registers[PRBS_ERRORS] = 0
        elif address == TIMEOUTS:
            self.registers[TIMEOUTS] = value
        self._apply_lane()

    def _write_control(self, value):
        if value & SOFT_RESET:
            self._reset()
            self.events.append((self.loop.time, "soft reset", 0, 0))
            return
        if value & START:
            raise NotImplementedError("the plant has no autonomous sequencer: the training code runs each step")
        self.registers[CONTROL] = value & CONTROL_STORED
        if value & DIV_RESET:
            self.clock_stopped_until = self._next_reference_edge(self.loop.time) + DIV_RESET_CYCLES / REFERENCE_HZ
            self.window = None
            self.window_done_at = None
        if value & FD_START:
            self._start_window((value & LENGTH_MASK) >> LENGTH_SHIFT)
        if value & LOCK_CHECK:
            self.lock_running = True
            self.lock_passes = []
            self.registers[STATUS] &= ~LOCKED
            self._start_window(0)

    def wait(self, word_cycles):
        time_us = 1e6 * self.loop.time
        self.trace.append((time_us, "wait", 0, int(word_cycles)))
        self._wait_words(int(word_cycles))

    def write_log(self, path):
        with open(path, "w") as handle:
            handle.write("time_us band fd_count vctrl_v state locked frequency_hz\n")
            for time_us, band, count, vctrl, state, locked, frequency in self.log:
                handle.write(f"{time_us:.4f} {band} {count} {vctrl:.5f} {state} {locked} {frequency:.0f}\n")

    def write_trace(self, path):
        with open(path, "w") as handle:
            for time_us, operation, address, value in self.trace:
                handle.write(f"{time_us:.4f} {operation} {address} {value}\n")
