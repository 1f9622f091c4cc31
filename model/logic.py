"""Cycle model of the receiver's logic in rtl/, flop for flop, on the rising edges of clk_word and clk_ref."""

import operator

from channel.transmitter import prbs7

# registers
CONTROL, CTLE, BAND, ICP, STATUS, FD_COUNT, PRBS_ERRORS, TIMEOUTS, TARGET, HOLD_SPAN = range(10)
NAMES = ("control", "ctle", "band", "icp", "status", "fd_count", "prbs_errors", "timeouts", "target", "hold_span")
DEFAULTS = {CONTROL: 0x0000, CTLE: 3, BAND: 16, ICP: 4, STATUS: 0, FD_COUNT: 0, PRBS_ERRORS: 0, TIMEOUTS: 8,
            TARGET: 576, HOLD_SPAN: 161}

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
# set by fd_start or lock_check while the sequencer runs, which this model does not have, so it reads 0 here
REFUSED = 1 << 14
STATUS_WRITABLE = STATE_MASK | CAL_FAIL | REASON_MASK
FAILED = 9

# cal_fail reasons of the sequencer and the training code; a time-out in a state gives TIMEOUT_REASON + state
ABOVE_TOP_BAND, BELOW_BOTTOM_BAND, OUTSIDE_TUNING, KVCO_NOT_POSITIVE, PUMP_NOT_EXACT, NO_REFERENCE = range(1, 7)
TIMEOUT_REASON = 8

# frequency detector windows in reference cycles, by the length field
WINDOWS = (180, 45, 360, 180)

# watchdog: ticks of 64 reference cycles, bases by state
TICK_CYCLES = 64
TIMEOUT_BASE = {1: 2, 2: 20, 3: 8, 4: 56, 5: 4, 6: 12, 7: 256}

DIV_RESET_CYCLES = 4
LOCK_TOLERANCE = 2
LOCK_WORDS = 512
CLEAN_LIMIT = 1023
SYNC_LOSS_ERRORS = 4

# idle pins of the sequencer
IDLE_PINS = {"hold": 2, "enable": 0, "fup": 0, "fdn": 0}


def _pack(bits):
    return sum(bit << index for index, bit in enumerate(bits))


def _next_prbs(tail):
    """Next 16 bits of the PRBS7 after the seven bits in tail (oldest in bit 0)."""
    stream = tail
    for index in range(16):
        stream |= (((stream >> index) ^ (stream >> (index + 1))) & 1) << (index + 7)
    return stream >> 7


FIRST_WORD = _pack(prbs7(16))
NEXT_WORD = tuple(_next_prbs(tail) for tail in range(128))


class ResetSynchroniser:
    def __init__(self):
        self.stages = 0

    @property
    def released(self):
        return self.stages >> 1

    def clock(self):
        self.stages = ((self.stages << 1) | 1) & 3


class Synchroniser:
    def __init__(self):
        self.first = 0
        self.q = 0

    def clock(self, d):
        self.q, self.first = self.first, d


class Deserialiser:
    def __init__(self):
        self.word = 0

    def clock(self, din_fall, din_rise):
        self.word = (din_rise << 8) | din_fall


class Generator:
    def __init__(self):
        self.word = FIRST_WORD

    def clock(self):
        self.word = NEXT_WORD[self.word >> 9]


class Checker:
    """Self-synchronising PRBS7 checker; tail holds the last seven bits received, oldest in bit 0."""

    def __init__(self):
        self.tail = 0
        self.sync = 0
        self.clean_words = 0
        self.errors = 0

    def count(self, word):
        """Error bits in word: a failed prediction, or a bit that ends seven zeros, which PRBS7 never has."""
        stream = (word << 7) | self.tail
        ones = 0
        for shift in range(1, 8):
            ones |= stream >> shift
        return (((word ^ stream ^ (stream >> 1)) | ~ones) & 0xFFFF).bit_count()

    def sync_next(self, count):
        if count == 0:
            return 1
        return 0 if count >= SYNC_LOSS_ERRORS else self.sync

    def clean_next(self, count):
        return 0 if count else min(self.clean_words + 1, CLEAN_LIMIT)

    def clock(self, word, count, soft_reset, clear_errors):
        if soft_reset:
            self.__init__()
            return
        self.sync = self.sync_next(count)
        self.clean_words = self.clean_next(count)
        self.errors = 0 if clear_errors else min(0xFFFF, self.errors + count)
        self.tail = word >> 9


class FrequencyWord:
    """Word side of the frequency detector: request toggle, window state, counter and landing.

    The toggle never flips before the reference side's acceptance of the last flip has come back, so two
    requests cannot cancel, and the length changes only with a flip. A request that finds the last flip
    unaccepted is queued and flips on the acceptance. Only a window whose rise was seen while pending and
    whose acceptance matches the latest flip lands.
    """

    IDLE, PENDING, COUNTING = range(3)

    def __init__(self):
        self.gate = Synchroniser()
        self.accepted = Synchroniser()
        self.gate_last = 0
        self.request_toggle = 0
        self.length = 0
        self.state = self.IDLE
        self.queued = 0
        self.queued_length = 0
        self.counter = 0
        self.fd_count = 0
        self.done = 0
        self.landed = 0

    @property
    def busy(self):
        return int(self.state != self.IDLE)

    def acknowledged(self):
        return self.accepted.q == self.request_toggle

    def landing(self):
        fall = self.gate_last and not self.gate.q
        return bool(self.state == self.COUNTING and fall and self.acknowledged() and not self.queued)

    def clock(self, gate, accepted, soft_reset, request, length, landing):
        gate_sync, gate_last = self.gate.q, self.gate_last
        acknowledged = self.acknowledged()
        flip = (request or self.queued) and acknowledged and not soft_reset
        self.gate.clock(gate)
        self.accepted.clock(accepted)

        # crossing flops, kept through a soft reset
        self.gate_last = gate_sync
        if flip:
            self.request_toggle ^= 1
            self.length = length if request else self.queued_length

        if soft_reset:
            self.state = self.IDLE
            self.queued = self.queued_length = self.counter = self.fd_count = self.done = self.landed = 0
            return
        rise = gate_sync and not gate_last
        fall = gate_last and not gate_sync
        if landing:
            self.fd_count = self.counter
        if rise:
            self.counter = 1
        elif gate_sync and self.counter != 0xFFFF:
            self.counter += 1
        self.landed = int(bool(landing))
        if request:
            self.queued, self.queued_length = int(not acknowledged), length
        elif flip:
            self.queued = 0
        if request or flip:
            self.state = self.PENDING
        elif self.state == self.PENDING and rise:
            self.state = self.COUNTING
        elif self.state == self.COUNTING and fall:
            self.state = self.IDLE if landing else self.PENDING
        if request:
            self.done = 0
        elif landing:
            self.done = 1


class FrequencyReference:
    """Reference side: accepts a changed request toggle when no window runs and holds the gate N cycles.

    The length is read only at acceptance, so a change of it during a window does not alter the window.
    """

    def __init__(self):
        self.request = Synchroniser()
        self.accepted = 0
        self.gate = 0
        self.remaining = 0

    def clock(self, request_toggle, length):
        request_sync = self.request.q
        self.request.clock(request_toggle)
        if not self.gate and request_sync != self.accepted:
            self.accepted = request_sync
            self.gate = 1
            self.remaining = WINDOWS[length] - 1
        elif self.gate:
            if self.remaining == 0:
                self.gate = 0
            else:
                self.remaining -= 1


class LockDetector:
    def __init__(self):
        self.running = 0
        self.passed = 0
        self.locked = 0

    @staticmethod
    def passes(count, target):
        return abs(count - target) <= LOCK_TOLERANCE

    def decide(self, start, stop, landing, count, target, sync_next, clean_next, soft_reset):
        """Whether this edge locks, and whether it asks for another window."""
        settled = self.running and landing and not start and not stop
        lock = settled and self.passes(count, target) and self.passed and sync_next and clean_next >= LOCK_WORDS
        return bool(lock), bool(settled and not lock and not soft_reset)

    def clock(self, soft_reset, start, stop, landing, count, target, lock, sync_next):
        if soft_reset:
            self.__init__()
            return
        locked = (lock or (self.locked and not start)) and sync_next
        if start:
            self.running, self.passed = 1, 0
        elif stop:
            self.running = 0
        elif self.running and landing:
            self.passed = int(self.passes(count, target))
            if lock:
                self.running = 0
        self.locked = int(bool(locked))


class WatchdogTick:
    def __init__(self):
        self.cycles = 0
        self.tick = 0

    def clock(self):
        if self.cycles == TICK_CYCLES - 1:
            self.tick ^= 1
        self.cycles = (self.cycles + 1) % TICK_CYCLES


class Watchdog:
    def __init__(self):
        self.tick = Synchroniser()
        self.tick_last = 0
        self.count = 0
        self.limit = 1

    @staticmethod
    def limit_next(state, timeouts):
        """The limit register follows state and timeouts one edge late."""
        return max(1, (TIMEOUT_BASE.get(state, 0) * timeouts) >> 3)

    @staticmethod
    def active(state, cal_fail):
        return state in TIMEOUT_BASE and not cal_fail

    def ticked(self):
        return self.tick.q ^ self.tick_last

    def timeout(self, state, cal_fail, restart, soft_reset):
        return (self.active(state, cal_fail) and self.ticked() and self.count >= self.limit and not restart
                and not soft_reset)

    def clock(self, tick, soft_reset, restart, active, timeout, limit):
        ticked = self.ticked()
        self.tick_last = self.tick.q
        self.tick.clock(tick)
        self.limit = limit
        if soft_reset or restart:
            self.count = 0
        elif active and ticked and not timeout:
            self.count += 1


class DividerReset:
    def __init__(self):
        self.request = Synchroniser()
        self.accepted = 0
        self.div_reset = 0
        self.remaining = 0

    def clock(self, request_toggle):
        request_sync = self.request.q
        self.request.clock(request_toggle)
        if request_sync != self.accepted:
            self.accepted = request_sync
            self.div_reset = 1
            self.remaining = DIV_RESET_CYCLES - 1
        elif self.div_reset:
            if self.remaining == 0:
                self.div_reset = 0
            else:
                self.remaining -= 1


class Registers:
    def __init__(self):
        self.defaults()
        self.divider_toggle = 0
        self.bus_rdata = 0

    def defaults(self):
        self.control = DEFAULTS[CONTROL]
        self.code = DEFAULTS[CTLE]
        self.band = DEFAULTS[BAND]
        self.icp = DEFAULTS[ICP]
        self.state = 0
        self.cal_fail = 0
        self.reason = 0
        self.timeouts = DEFAULTS[TIMEOUTS]
        self.target = DEFAULTS[TARGET]
        self.hold_span = DEFAULTS[HOLD_SPAN]

    def cal_fail_rise(self, status_write, value, timeout):
        """Whether cal_fail rises at this edge, from a status write or else a time-out."""
        return not self.cal_fail and bool(value & CAL_FAIL if status_write else timeout)

    def clock(self, write, address, value, soft_reset, timeout, read_data):
        if read_data is not None:
            self.bus_rdata = read_data
        if soft_reset:
            self.defaults()
            return
        if write:
            if address == CONTROL:
                self.control = value & CONTROL_STORED
                if value & DIV_RESET:
                    self.divider_toggle ^= 1
            elif address == CTLE:
                self.code = value & 0x7
            elif address == BAND:
                self.band = value & 0x1F
            elif address == ICP:
                self.icp = value & 0x7
            elif address == TIMEOUTS:
                self.timeouts = value
            elif address == TARGET:
                self.target = value
            elif address == HOLD_SPAN:
                self.hold_span = value
        if write and address == STATUS:
            self.state = value & STATE_MASK
            self.cal_fail = (value & CAL_FAIL) >> 5
            self.reason = (value & REASON_MASK) >> REASON_SHIFT
        elif timeout:
            self.state, self.cal_fail, self.reason = FAILED, 1, TIMEOUT_REASON + self.state


def _request(request):
    """(read, write, address, value) of a bus request; ValueError for anything garbled."""
    if request is None:
        return False, False, 0, 0
    try:
        operation, *arguments = request
        arguments = [operator.index(argument) for argument in arguments]
    except (TypeError, ValueError):
        raise ValueError(f"garbled bus request {request!r}") from None
    if operation == "read" and len(arguments) == 1:
        address, value = arguments[0], 0
    elif operation == "write" and len(arguments) == 2:
        address, value = arguments
    else:
        raise ValueError(f"bus request must be ('read', address) or ('write', address, value), not {request!r}")
    if not 0 <= address <= 0xF:
        raise ValueError(f"bus address {address} is outside 4 bits")
    if not 0 <= value <= 0xFFFF:
        raise ValueError(f"bus write data {value} is outside 16 bits")
    return operation == "read", operation == "write", address, value


class Logic:
    """Both clock domains of cdr_logic. Call edge() once for every instant with a rising clock edge."""

    def __init__(self):
        self._reset()

    def _reset(self):
        self.word_reset = ResetSynchroniser()
        self.reference_reset = ResetSynchroniser()
        self.registers = Registers()
        self.deserialiser = Deserialiser()
        self.generator = Generator()
        self.checker = Checker()
        self.frequency_word = FrequencyWord()
        self.frequency_reference = FrequencyReference()
        self.lock = LockDetector()
        self.watchdog_tick = WatchdogTick()
        self.watchdog = Watchdog()
        self.divider = DividerReset()

    def edge(self, word, reference, rst_n, din_fall=0, din_rise=0, request=None):
        """One instant: a rising edge of clk_word (word=True) and/or of clk_ref (reference=True).

        din_fall is the byte captured at the preceding falling edge of clk_word, din_rise the byte at this rising
        edge. request is None, ("read", address) or ("write", address, value), sampled at a word edge. rst_n is
        its level since the previous instant; low resets both domains. Returns the read data for a read, else
        None. Both domains see the other's flops as they were before the instant.
        """
        read, write, address, value = _request(request)
        if request is not None and not word:
            raise ValueError("a bus request needs a clk_word edge")
        if word and not (0 <= din_fall <= 0xFF and 0 <= din_rise <= 0xFF):
            raise ValueError(f"din bytes must be 8 bits, not {din_fall!r} and {din_rise!r}")
        if write and address == CONTROL and value & START and not value & (SOFT_RESET | MANUAL):
            raise NotImplementedError("the Python model has no sequencer: control.start needs manual set")

        if not rst_n:
            self._reset()
            return 0 if read else None

        # crossing values from before the instant
        request_toggle = self.frequency_word.request_toggle
        length = self.frequency_word.length
        divider_toggle = self.registers.divider_toggle
        gate = self.frequency_reference.gate
        accepted = self.frequency_reference.accepted
        tick = self.watchdog_tick.tick

        if reference:
            if self.reference_reset.released:
                self.frequency_reference.clock(request_toggle, length)
                self.watchdog_tick.clock()
                self.divider.clock(divider_toggle)
            self.reference_reset.clock()
        if word:
            if self.word_reset.released:
                self._word_edge(din_fall, din_rise, read, write, address, value, gate, accepted, tick)
            self.word_reset.clock()
        return self.registers.bus_rdata if read else None

    def _word_edge(self, din_fall, din_rise, read, write, address, value, gate, accepted, tick):
        registers, checker, frequency, lock, watchdog = (self.registers, self.checker, self.frequency_word,
                                                         self.lock, self.watchdog)

        # bus decode
        control_write = write and address == CONTROL
        soft_reset = bool(control_write and value & SOFT_RESET)
        fd_start = bool(control_write and not soft_reset and value & FD_START)
        lock_check = bool(control_write and not soft_reset and value & LOCK_CHECK)
        start = bool(control_write and not soft_reset and value & START and not value & MANUAL)
        status_write = write and address == STATUS
        read_data = self.peek(address) if read else None

        # checker, landing, watchdog and lock detector before the edge
        count = checker.count(self.deserialiser.word)
        sync_next = checker.sync_next(count)
        clean_next = checker.clean_next(count)
        landing = frequency.landing()
        active = watchdog.active(registers.state, registers.cal_fail)
        timeout = watchdog.timeout(registers.state, registers.cal_fail, status_write, soft_reset)
        limit = watchdog.limit_next(registers.state, registers.timeouts)
        lock_start = lock_check
        lock_stop = start or registers.cal_fail_rise(status_write, value, timeout)
        lock, again = lock.decide(lock_start, lock_stop, landing, frequency.counter, registers.target, sync_next,
                                  clean_next, soft_reset)

        # window requests
        fd_request = not soft_reset and (fd_start or lock_start or again)
        length = 0 if (lock_start or again) else (value & LENGTH_MASK) >> LENGTH_SHIFT if fd_start else 0

        # edge
        registers.clock(write, address, value, soft_reset, timeout, read_data)
        self.lock.clock(soft_reset, lock_start, lock_stop, landing, frequency.counter, registers.target, lock,
                        sync_next)
        frequency.clock(gate, accepted, soft_reset, fd_request, length, landing)
        watchdog.clock(tick, soft_reset, status_write, active, timeout, limit)
        checker.clock(self.deserialiser.word, count, soft_reset, write and address == PRBS_ERRORS)
        self.deserialiser.clock(din_fall, din_rise)
        self.generator.clock()

    def status(self):
        registers, frequency = self.registers, self.frequency_word
        return (registers.state | self.lock.locked << 4 | registers.cal_fail << 5 | registers.reason << REASON_SHIFT
                | frequency.busy << 10 | frequency.done << 11 | self.checker.sync << 12 | self.lock.running << 13)

    def peek(self, address):
        """The register at address as a read at the next word edge would return it."""
        registers = self.registers
        values = {CONTROL: registers.control, CTLE: registers.code, BAND: registers.band, ICP: registers.icp,
                  FD_COUNT: self.frequency_word.fd_count, PRBS_ERRORS: self.checker.errors,
                  TIMEOUTS: registers.timeouts, TARGET: registers.target, HOLD_SPAN: registers.hold_span}
        if address == STATUS:
            return self.status()
        return values.get(address, 0)

    def outputs(self):
        registers = self.registers
        control = registers.control
        if control & MANUAL:
            pins = {"hold": (control & HOLD_MASK) >> HOLD_SHIFT, "enable": int(bool(control & ENABLE)),
                    "fup": int(bool(control & FUP)), "fdn": int(bool(control & FDN))}
        else:
            pins = dict(IDLE_PINS)
        return {"code": registers.code, "band": registers.band, "icp": registers.icp, **pins,
                "div_reset": self.divider.div_reset, "word": self.deserialiser.word,
                "prbs_word": self.generator.word, "locked": self.lock.locked, "cal_fail": registers.cal_fail,
                "bus_rdata": registers.bus_rdata}
