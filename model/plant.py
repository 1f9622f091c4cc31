"""The lane around the logic: the analog side and the data (Lane), the clocks' instants (Schedule) and the bus of
the training code (Plant), which drives the logic's cycle model edge by edge."""

import math

import numpy

from channel import transmitter
from model import acquisition
from model import parameters as parameters_module
from model.logic import (  # noqa: F401
    BAND, CAL_FAIL, CONTROL, CONTROL_STORED, CTLE, DEFAULTS, DIV_RESET, ENABLE, FD_BUSY, FD_COUNT, FD_DONE, FD_START,
    FDN, FUP, HOLD_MASK, HOLD_SHIFT, HOLD_SPAN, ICP, LENGTH_MASK, LENGTH_SHIFT, LOCK_BUSY, LOCK_CHECK, LOCKED, MANUAL,
    NAMES, NO_REFERENCE, PRBS_ERRORS, PRBS_SYNC, REASON_MASK, REASON_SHIFT, REFUSED, SOFT_RESET, START, STATE_MASK,
    STATUS, STATUS_WRITABLE, TARGET, TIMEOUT_REASON, TIMEOUTS)

REFERENCE_HZ = 156.25e6
DIVISION = 8
WORD_BITS = 16

# states and reasons
IDLE, RESET, BAND_SEARCH, KVCO, FREQUENCY_PUMP, PULL_IN, LOCK_CHECKING, SWEEP, DONE, FAILED = range(10)
STATES = ("idle", "reset", "band search", "kvco", "frequency pump", "pull-in", "lock check", "ctle sweep", "done",
          "failed")
REASONS = {0: "none", 1: "target above the top band", 2: "target below the bottom band",
           3: "target outside the band's tuning", 4: "kvco not positive", 5: "frequency pump without an exact reading",
           NO_REFERENCE: "no window landed within the word-clock limit"}
REASONS.update({TIMEOUT_REASON + state: f"time-out in {STATES[state]}" for state in range(RESET, SWEEP + 1)})

# frequency detector windows in reference cycles, by the length field
WINDOWS = {0: 180, 1: 45, 2: 360, 3: 180}

SAMPLING_LIMIT_UI = 0.3

# schedule, in femtoseconds
FS = 1e-15
REFERENCE_PERIOD_FS = 6_400_000
RESET_RELEASE_FS = 20_000_000
PROGRAM_START_FS = 40_000_000
MAX_STEP_FS = 1_250_000
MERGE_FS = 2_000
HALF_CYCLES = DIVISION // 2

LOG_INTERVAL_FS = 4_000_000
PINS = ("code", "band", "icp", "hold", "enable", "fup", "fdn", "div_reset")
LANE_KEYS = ("corner", "ui_s", "vco", "hold_v", "pump", "filter")
DATA_SEED = 0x7F


def target_count(target_hz, length=0):
    """Count that a window of the given length field reads at target_hz, rounded to the nearest."""
    return round(target_hz / DIVISION * WINDOWS[length] / REFERENCE_HZ)


def residual_bounds_hz(target_hz):
    """(lowest, highest) frequency error that the frequency pump's end leaves against target_hz.

    A window counts the whole clk_word cycles that it spans, one more or one less by their phase, so a double window
    that reads exactly twice the normal target count lies within one count of it either way. An end between two double
    readings of opposite sign lies within the same bounds.
    """
    double = 2 * target_count(target_hz)
    hz_per_count = DIVISION * REFERENCE_HZ / WINDOWS[2]
    return (double - 1) * hz_per_count - target_hz, (double + 1) * hz_per_count - target_hz


def worst_residual_hz(target_hz):
    """The larger bound of residual_bounds_hz in magnitude."""
    return max(abs(bound) for bound in residual_bounds_hz(target_hz))


def bit_error_probability(height_v, offset_v):
    """Bit error probability of the data at a CTLE code whose eye (with aggressors) is height_v high.

    An eye above the offset budget is taken as error-free. Below it the rate rises as the eye shuts, from 1/256
    to a quarter, so that the sweep can rank erroring codes.
    """
    if height_v >= offset_v:
        return 0.0
    return 0.25 * min(1.0, max(1 / 64, (offset_v - height_v) / offset_v))


def lane_parameters(data):
    """Parameters from a characterisation, or from a corner file that leaves out the pulses.

    Without pulses the eye cannot be computed, so such a file carries the eye heights by code instead, and a
    placeholder pulse section only lets the rest go through the usual checks.
    """
    if isinstance(data, parameters_module.Parameters):
        data = parameters_module._plain(data.to_dict())
    if not isinstance(data, dict):
        raise ValueError("parameters must be a JSON object")
    if data.get("pulses") is not None:
        return parameters_module.Parameters.from_dict(data)
    placeholder = {"step_s": 1.0, "start_s": 0.0,
                   "codes": [{"code": code, **{which: [0.0, 0.0] for which in parameters_module.PULSES}}
                             for code in range(parameters_module.CODES)]}
    checked = parameters_module.validate(parameters_module._plain({**data, "pulses": placeholder}))
    return parameters_module.Parameters(pulses=None, **{key: checked[key] for key in LANE_KEYS})


def eye_heights(parameters):
    """Eye height in volts of each CTLE code, peak distortion with both aggressors."""
    from model import eye
    return [1e-3 * eye.peak_distortion(parameters, code).height_mv for code in range(parameters_module.CODES)]


class Analog(acquisition.Acquisition):
    """The acquisition model with the filter stepped through its modes, since the steps between the clocks'
    instants have no common length and a matrix exponential for each would dominate the run."""

    def _discrete(self, dt):
        key = round(dt / FS)
        found = self._steps.get(key)
        if found is not None:
            return found
        if "modes" not in self.__dict__:
            a, b = self._matrices()
            values, vectors = numpy.linalg.eig(a)
            inverse = numpy.linalg.inv(vectors)
            projections = [numpy.real(numpy.outer(vectors[:, k], inverse[k])) for k in range(3)]
            self.modes = [(float(numpy.real(values[k])), projections[k].ravel().tolist(), (projections[k] @ b).tolist())
                          for k in range(3)]
        (value0, projection0, forced0), (value1, projection1, forced1), (value2, projection2, forced2) = self.modes
        decay0, decay1, decay2 = math.exp(value0 * dt), math.exp(value1 * dt), math.exp(value2 * dt)
        integral0, integral1, integral2 = (dt if abs(value * dt) < 1e-12 else math.expm1(value * dt) / value
                                           for value in (value0, value1, value2))
        flat = [decay0 * projection0[k] + decay1 * projection1[k] + decay2 * projection2[k] for k in range(9)]
        found = ([flat[0:3], flat[3:6], flat[6:9]],
                 [integral0 * forced0[k] + integral1 * forced1[k] + integral2 * forced2[k] for k in range(3)])
        if len(self._steps) > 4096:
            self._steps.clear()
        self._steps[key] = found
        return found


class Event:
    """One instant of the schedule: a rise or a fall of clk_word and/or a rise of clk_ref.

    byte is the demultiplexer's output at a clk_word edge (bit 0 the earliest), None otherwise.
    """

    __slots__ = ("time_fs", "rise", "fall", "reference", "rst_n", "byte")

    def __init__(self, time_fs, rise, fall, reference, byte):
        self.time_fs = time_fs
        self.rise = rise
        self.fall = fall
        self.reference = reference
        self.rst_n = time_fs >= RESET_RELEASE_FS
        self.byte = byte

    def __repr__(self):
        kinds = [name for name in ("rise", "fall", "reference") if getattr(self, name)]
        return f"Event({self.time_fs} fs, {'+'.join(kinds)}, byte={self.byte})"


class Lane:
    """The analog side and the data at the logic's pins: VCO, filter, pump and Hogge loop, and the PRBS7 data
    with errors from the CTLE code's eye and the sampling phase."""

    def __init__(self, parameters, target_hz=4e9, seed=1, heights_v=None, handoff="worst"):
        if handoff not in ("worst", "pumped"):
            raise ValueError(f"handoff must be 'worst' or 'pumped', not {handoff!r}")
        from model.eye import OFFSET_BUDGET_V
        self.parameters = parameters
        self.target_hz = float(target_hz)
        self.handoff = handoff
        self.random = numpy.random.default_rng(seed)

        heights = eye_heights(parameters) if heights_v is None else [float(height) for height in heights_v]
        if len(heights) != parameters_module.CODES or not all(math.isfinite(height) for height in heights):
            raise ValueError(f"eye heights must be {parameters_module.CODES} finite values, not {heights}")
        self.eye_heights_v = heights
        self.error_probability = [bit_error_probability(height, OFFSET_BUDGET_V) for height in heights]

        self.loop = Analog(parameters, self.target_hz)
        self.loop.phase = float(self.random.uniform(-math.pi / 2, math.pi / 2))
        self.time_fs = 0
        self.code = 3
        self.pins = {"code": 3, "band": 16, "icp": 4, "hold": 2, "enable": 0, "fup": 0, "fdn": 0, "div_reset": 0}
        self.events = []

        # clk_word: half cycles of the word clock counted from the divider's release
        self.origin = 0.0
        self.boundaries = 0
        self.level = 0
        self.stopped = False

        # data: one period of PRBS7, read a byte at a time from any offset
        period = transmitter.prbs7(127, DATA_SEED)
        self.bytes = [sum(period[(start + bit) % 127] << bit for bit in range(8)) for start in range(127)]
        self.position = 0

    # pins from the logic
    def apply(self, pins):
        changed = {name: int(pins[name]) for name in PINS if int(pins[name]) != self.pins[name]}
        if not changed:
            return
        self.pins.update(changed)
        loop = self.loop
        if "enable" in changed and self.pins["enable"]:
            self._hand_off()
        loop.band, loop.icp, self.code = self.pins["band"], self.pins["icp"], self.pins["code"]
        loop.hold, loop.enable = self.pins["hold"], bool(self.pins["enable"])
        loop.fup, loop.fdn = bool(self.pins["fup"]), bool(self.pins["fdn"])
        if "div_reset" in changed:
            if self.pins["div_reset"]:
                self.stopped = True
            else:
                self.stopped = False
                self.origin = loop.cycles
                self.boundaries = 0

    def _hand_off(self):
        """Start of the Hogge loop, moved to the worst residual that the frequency pump's end allows."""
        offset = self.loop.frequency_offset()
        self.loop.band = self.pins["band"]
        if self.handoff == "worst" and self.pins["hold"] == 0:
            worst = worst_residual_hz(self.target_hz)
            self.loop.set_frequency(self.target_hz + math.copysign(worst, offset if offset else 1.0))
        self.events.append((self.time_fs * FS, "hand-off", offset, self.loop.frequency_offset()))

    # analog time
    def advance(self, time_fs):
        while self.time_fs < time_fs:
            step = min(MAX_STEP_FS, time_fs - self.time_fs)
            self.loop.step(step * FS)
            self.time_fs += step
            self.loop.time = self.time_fs * FS

    def word_edge(self):
        """(instant in fs, boundary) of the next clk_word edge on the present frequency, None while held.

        Boundaries are every four VCO cycles, a rise at every second one, and a fall only where the clock is high.
        """
        if self.stopped:
            return None
        boundary = self.boundaries + 1
        if boundary % 2 and not self.level:
            boundary += 1
        remaining = self.origin + HALF_CYCLES * boundary - self.loop.cycles
        return self.time_fs + max(1, round(remaining / self.loop.frequency() / FS)), boundary

    def clock_edge(self, boundary):
        """The clock crosses boundary at the present instant: its level and the byte on din.

        The count keeps what the step gave, a small fraction of a cycle off the boundary, so that the rounding of
        each instant to the femtosecond does not add up from edge to edge.
        """
        self.boundaries = boundary
        self.level = 1 - boundary % 2
        return self.byte()

    # data
    def byte(self):
        value = self.bytes[self.position]
        self.position = (self.position + 8) % 127
        phase_ui = abs(acquisition.wrap(self.loop.phase)) / math.pi
        probability = 0.5 if phase_ui > SAMPLING_LIMIT_UI else self.error_probability[self.code]
        if probability > 0:
            flips = self.random.random(8) < probability
            value ^= int(numpy.packbits(flips, bitorder="little")[0])
        return value


class Schedule:
    """Instants of clk_ref and clk_word in integer femtoseconds, with the lane advanced to each.

    clk_ref has no rise from reference_stop_fs on, so that it stays low as a missing reference does, until
    reference_return_fs, after which its rises come back on their old grid. Either may be moved while it runs.
    """

    def __init__(self, lane, reference_stop_fs=None, reference_return_fs=None):
        self.lane = lane
        self.references = 0
        self.reference_stop_fs = math.inf if reference_stop_fs is None else reference_stop_fs
        self.reference_return_fs = math.inf if reference_return_fs is None else reference_return_fs

    def next(self):
        lane = self.lane
        while True:
            reference_fs = (self.references + 1) * REFERENCE_PERIOD_FS
            if self.reference_stop_fs <= reference_fs < self.reference_return_fs:
                reference_fs = math.inf
                if not math.isinf(self.reference_return_fs):
                    resume_fs = max(self.reference_return_fs, lane.time_fs + 1)
                    reference_fs = math.ceil(resume_fs / REFERENCE_PERIOD_FS) * REFERENCE_PERIOD_FS
            word = lane.word_edge()
            if word is None and reference_fs == math.inf:
                raise RuntimeError(f"clk_word and clk_ref both stopped at {lane.time_fs} fs")
            time_fs = reference_fs if word is None else min(reference_fs, word[0])
            if time_fs - lane.time_fs > MAX_STEP_FS:
                lane.advance(lane.time_fs + MAX_STEP_FS)
                continue
            break

        # A word edge within 2 ps of a reference edge is moved onto it, so that a testbench can drive and sample
        # 1 ps after every instant before the next one comes.
        reference = word is None or word[0] >= reference_fs - MERGE_FS
        if word is not None and abs(word[0] - reference_fs) <= MERGE_FS:
            time_fs = reference_fs
            clock = True
        else:
            clock = word is not None and not reference
        lane.advance(time_fs)
        if reference:
            self.references = reference_fs // REFERENCE_PERIOD_FS
        byte = None
        rise = fall = False
        if clock:
            byte = lane.clock_edge(word[1])
            rise, fall = word[1] % 2 == 0, word[1] % 2 == 1
        return Event(time_fs, rise, fall, reference, byte)


class Plant:
    """The bus of the training code on the logic's cycle model: read, write and wait, each on clk_word's rises."""

    def __init__(self, lane, logic, reference_stop_fs=None):
        self.lane = lane
        self.logic = logic
        self.schedule = Schedule(lane, reference_stop_fs)
        self.trace = []
        self.log = []
        self.events = lane.events
        self.din_fall = 0
        self.pending = None
        self.fd_count = 0
        self.state = 0
        self.locked = 0
        self._logged_fs = -LOG_INTERVAL_FS
        self.outputs = logic.outputs()
        lane.apply(self.outputs)
        while True:
            event = self._next_rise()
            if event.time_fs > PROGRAM_START_FS:
                self.pending = event
                break
            self._process(event)

    @property
    def time_s(self):
        return self.lane.time_fs * FS

    def _next_rise(self):
        """Runs the events up to the next rise of clk_word, which is returned unprocessed."""
        while True:
            event = self.schedule.next()
            if event.rise:
                return event
            self._process(event)

    def _process(self, event, request=None):
        if event.fall:
            self.din_fall = event.byte
        data = None
        if event.rise or event.reference:
            data = self.logic.edge(event.rise, event.reference, event.rst_n, self.din_fall,
                                   event.byte if event.rise else 0, request)
            self.outputs = self.logic.outputs()
            self.lane.apply(self.outputs)
            if self.outputs["locked"] and not self.locked:
                self.events.append((event.time_fs * FS, "locked", self.lane.code))
            self.locked = int(self.outputs["locked"])
        if event.time_fs - self._logged_fs >= LOG_INTERVAL_FS:
            self._record(event.time_fs)
        return data

    def _edge(self, request=None):
        event = self.pending or self._next_rise()
        self.pending = None
        return event.time_fs, self._process(event, request)

    def _record(self, time_fs):
        self._logged_fs = time_fs
        self.log.append((time_fs * FS * 1e6, self.lane.pins["band"], self.fd_count, self.lane.loop.vctrl,
                         self.state, self.locked, self.lane.loop.frequency()))

    # bus
    def read(self, address):
        time_fs, value = self._edge(("read", int(address)))
        value = int(value) & 0xFFFF
        if address == FD_COUNT:
            self.fd_count = value
        elif address == STATUS:
            self.state = value & STATE_MASK
        self.trace.append((time_fs * FS * 1e6, "read", int(address), value))
        return value

    def write(self, address, value):
        value = int(value) & 0xFFFF
        time_fs, _ = self._edge(("write", int(address), value))
        self.trace.append((time_fs * FS * 1e6, "write", int(address), value))
        if address == CONTROL and value & SOFT_RESET:
            self.events.append((time_fs * FS, "soft reset", 0, 0))
        elif address == STATUS:
            self.state = value & STATE_MASK
            self.events.append((time_fs * FS, "state", STATES[self.state] if self.state < len(STATES) else self.state,
                                value))

    def wait(self, word_cycles):
        word_cycles = int(word_cycles)
        start_fs = (self.pending or self._peek()).time_fs
        self.trace.append((start_fs * FS * 1e6, "wait", 0, word_cycles))
        for _ in range(word_cycles):
            self._edge()

    def _peek(self):
        self.pending = self._next_rise()
        return self.pending

    def write_log(self, path):
        with open(path, "w") as handle:
            handle.write("time_us band fd_count vctrl_v state locked frequency_hz\n")
            for time_us, band, count, vctrl, state, locked, frequency in self.log:
                handle.write(f"{time_us:.4f} {band} {count} {vctrl:.5f} {state} {locked} {frequency:.0f}\n")

    def write_trace(self, path):
        with open(path, "w") as handle:
            for time_us, operation, address, value in self.trace:
                handle.write(f"{time_us:.6f} {operation} {address} {value}\n")


def read_trace(path):
    """(operation, address, value) of each line of a trace that the Plant wrote."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 4 or fields[1] not in ("read", "write", "wait"):
                raise ValueError(f"{path}:{number}: not a trace line: {line.strip()!r}")
            rows.append((fields[1], int(fields[2]), int(fields[3])))
    if not rows:
        raise ValueError(f"{path}: empty trace")
    return rows
