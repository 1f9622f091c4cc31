"""cocotb cases of the logic bench, each described by the JSON file that LOGIC_JOB names, with the lane in the loop.

A case writes what it found to the job's result file, and the bench judges it there.
"""

import json
import os
import sys
import time
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harness  # noqa: E402
from harness import plant  # noqa: E402
from training import host  # noqa: E402

POLL_WORDS = 16
POLLS = 1200
IDLE_POLLS = 30
# two of the lock detector's windows and part of a third at band 0
LOCK_CHECK_WORDS = 1300
RESET_RUN_FS = 1_500_000_000
# the reset step lasts 32 words and div_reset's four reference cycles, about three polls
DIVIDER_POLLS = 20

# control writes that the sequencer must refuse while it runs
WRITES = {"lock_check": plant.LOCK_CHECK, "quarter_window": plant.FD_START | 1 << plant.LENGTH_SHIFT,
          "double_window": plant.FD_START | 2 << plant.LENGTH_SHIFT}


class RefusedWrite:
    """One control write while the sequencer measures in state: in the band search during the window of its probe-th
    band (the first is 0), in the frequency pump during its first double window.

    A read of band takes the first free word of every poll in the state until the window is found running. The write
    takes the first free word after the next poll, so that it falls inside the window, and every request replaces an
    idle word, so that the polls come at the same words as without it.
    """

    def __init__(self, outcome, value, state, probe=None):
        self.outcome = outcome
        self.value = value
        self.state = state
        self.probe = probe
        self.bands = []
        self.found = False
        self.queue = []

    def request(self):
        return self.queue.pop(0) if self.queue else None

    def answer(self, request, reply):
        if request == ("read", plant.BAND) and (not self.bands or self.bands[-1] != reply):
            self.bands.append(reply)

    def polled(self, status, words):
        outcome = self.outcome
        if "write_words" in outcome:
            outcome.setdefault("status_after_write", status)
        elif self.found:
            self.queue.append(("write", plant.CONTROL, self.value))
            outcome.update(write_words=words + 1, status_before_write=status, bands_before_write=list(self.bands))
        elif status & plant.STATE_MASK == self.state:
            probed = self.probe is None or len(self.bands) == self.probe + 1
            self.found = probed and bool(status & plant.FD_BUSY)
            if not self.found and self.probe is not None:
                self.queue.append(("read", plant.BAND))


class ReferenceStop:
    """Stops clk_ref at the first poll that finds state."""

    def __init__(self, outcome, schedule, clock, state):
        self.outcome = outcome
        self.schedule = schedule
        self.clock = clock
        self.state = state

    def request(self):
        return None

    def answer(self, request, reply):
        pass

    def polled(self, status, words):
        if "stop_words" not in self.outcome and status & plant.STATE_MASK == self.state:
            self.schedule.reference_stop_fs = self.clock()
            self.outcome["stop_words"] = words


def sequencer_program(outcome, clock, target=None, hold_span=None, reference_stop_fs=None, read_after_start=False,
                      aside=None):
    """Starts the sequencer (manual clear) and polls status until it ends in done or failed.

    clock() gives the time of the edge that took the last request. Each poll's state goes in outcome["states"] with
    the words since the start's edge, and the words at the first edge from reference_stop_fs on in "stop_words".
    read_after_start reads status at the edge after the start's, which returns it as the start's edge left it.
    aside (a RefusedWrite or a ReferenceStop) sees every poll and may take the idle words between polls.
    """
    if target is not None:
        yield ("write", plant.TARGET, target)
    if hold_span is not None:
        yield ("write", plant.HOLD_SPAN, hold_span)
    yield ("write", plant.CONTROL, plant.START)
    start_fs = clock()
    words = 0
    outcome.update(polls=0, states=[])
    if read_after_start:
        outcome["status_after_start"] = yield ("read", plant.STATUS)
        words += 1
    for _ in range(POLLS):
        for _ in range(POLL_WORDS):
            request = aside.request() if aside else None
            reply = yield request
            if request is not None:
                aside.answer(request, reply)
            words += 1
            if reference_stop_fs is not None and "stop_words" not in outcome and clock() >= reference_stop_fs:
                outcome["stop_words"] = words
        status = yield ("read", plant.STATUS)
        words += 1
        outcome["polls"] += 1
        state = status & plant.STATE_MASK
        outcome["states"].append([words, state])
        if aside:
            aside.polled(status, words)
        if state > plant.BAND_SEARCH and "band_search_us" not in outcome:
            outcome["band_search_us"] = (clock() - start_fs) * 1e-9
        if state in (plant.DONE, plant.FAILED):
            outcome["end_words"] = words
            break
        # a sequencer that never left idle will not
        if state == plant.IDLE and outcome["polls"] >= IDLE_POLLS:
            break
    outcome["band"] = yield ("read", plant.BAND)
    outcome["status"] = yield ("read", plant.STATUS)


def lock_check_program(outcome, clock):
    """A lock check that cannot pass, on band 0 far under the target, running when start is written."""
    manual = plant.MANUAL | (2 << plant.HOLD_SHIFT)
    yield ("write", plant.BAND, 0)
    yield ("write", plant.CONTROL, manual | plant.LOCK_CHECK)
    for _ in range(LOCK_CHECK_WORDS):
        yield None
    outcome["status_before_start"] = yield ("read", plant.STATUS)
    yield from sequencer_program(outcome, clock, read_after_start=True)


def reference_return_program(outcome, clock, schedule, hold_span=None):
    """The sequencer with clk_ref stopped from the first poll in the lock check, and back once it has failed; status
    is read two lock windows after the return."""
    stop = ReferenceStop(outcome, schedule, clock, plant.LOCK_CHECKING)
    yield from sequencer_program(outcome, clock, hold_span=hold_span, aside=stop)
    schedule.reference_return_fs = clock()
    for _ in range(LOCK_CHECK_WORDS):
        yield None
    outcome["status_after_return"] = yield ("read", plant.STATUS)


def divider_program(outcome, clock):
    """Starts the sequencer and polls status until the band search, noting the times of the start and the polls."""
    yield ("write", plant.CONTROL, plant.START)
    outcome.update(start_fs=clock(), polls=[])
    for _ in range(DIVIDER_POLLS):
        for _ in range(POLL_WORDS):
            yield None
        status = yield ("read", plant.STATUS)
        outcome["polls"].append([clock(), status & plant.STATE_MASK])
        if status & plant.STATE_MASK == plant.BAND_SEARCH:
            break


def reset_program():
    """Clocks stopped and restarted by div_reset, then a window and a lock check, so that every domain runs."""
    manual = plant.MANUAL | (2 << plant.HOLD_SHIFT)
    yield ("write", plant.CONTROL, manual | plant.DIV_RESET)
    for _ in range(64):
        yield None
    yield ("write", plant.CONTROL, manual | plant.FD_START | (1 << plant.LENGTH_SHIFT))
    for _ in range(200):
        yield None
    yield ("write", plant.CONTROL, manual | plant.LOCK_CHECK)
    for address in range(plant.TARGET + 1):
        yield ("read", address)


def replay_program(rows, outcome):
    """The training's bus calls in order, counting the reads whose data differ from the trace."""
    outcome.update(reads=0, mismatches=0, first_mismatches=[])
    for index, (operation, address, value) in enumerate(rows):
        if operation == "read":
            found = yield ("read", address)
            outcome["reads"] += 1
            if found != value:
                outcome["mismatches"] += 1
                if len(outcome["first_mismatches"]) < 10:
                    outcome["first_mismatches"].append({"line": index + 1, "address": address, "trace": value,
                                                        "rtl": found})
        elif operation == "write":
            yield ("write", address, value)
        else:
            for _ in range(value):
                yield None
    outcome["completed"] = True


def status_fields(status):
    return {"state": status & plant.STATE_MASK, "locked": int(bool(status & plant.LOCKED)),
            "cal_fail": int(bool(status & plant.CAL_FAIL)),
            "reason": (status & plant.REASON_MASK) >> plant.REASON_SHIFT}


def lane_for(job):
    if job["case"] == "replay":
        replay = json.loads(Path(job["replay"]).read_text())
        parameters, _, _ = host.lane_inputs(replay["parameters"])
        return plant.Lane(parameters, replay["target_hz"], replay["seed"], replay["eye_height_v"], replay["handoff"])
    data = json.loads(Path(job["corner"]).read_text())
    scale = float(job.get("band_scale", 1.0))
    data["vco"]["frequency_hz"] = [[scale * frequency for frequency in band] for band in data["vco"]["frequency_hz"]]
    parameters, heights, _ = host.lane_inputs(data)
    return plant.Lane(parameters, job.get("target_hz", 4e9), job.get("seed", 1), heights)


@cocotb.test()
async def logic_case(dut):
    started = time.process_time()
    job = json.loads(Path(os.environ["LOGIC_JOB"]).read_text())
    lane = lane_for(job)
    stop_fs = None if job.get("reference_stop_us") is None else round(job["reference_stop_us"] * 1e9)
    bench = harness.Harness(dut, lane, check_unknown=job["case"] == "reset", reference_stop_fs=stop_fs)
    outcome = {"case": job["case"]}
    await bench.start()

    def clock():
        return bench.time_fs

    if job["case"] in ("lock", "cal_fail", "no_reference", "reference_stops"):
        await bench.run(sequencer_program(outcome, clock, job.get("target_register"), job.get("hold_span"), stop_fs))
        outcome.update(status_fields(outcome.get("status", 0)))
    elif job["case"] == "refused":
        aside = RefusedWrite(outcome, WRITES[job["write"]], job["state"], job.get("probe"))
        await bench.run(sequencer_program(outcome, clock, hold_span=job.get("hold_span"), aside=aside))
        outcome.update(status_fields(outcome.get("status", 0)))
    elif job["case"] == "reference_returns":
        await bench.run(reference_return_program(outcome, clock, bench.schedule, job.get("hold_span")))
        outcome.update(status_fields(outcome.get("status", 0)))
    elif job["case"] == "divider_reset":
        await bench.run(divider_program(outcome, clock))
        outcome["div_reset_changes"] = bench.div_reset_changes
    elif job["case"] == "lock_check_at_start":
        await bench.run(lock_check_program(outcome, clock))
        outcome.update(status_fields(outcome.get("status", 0)))
    elif job["case"] == "reset":
        await bench.run(reset_program(), end_fs=RESET_RUN_FS)
    elif job["case"] == "replay":
        rows = plant.read_trace(Path(job["replay"]).parent / "trace.txt")
        await bench.run(replay_program(rows, outcome))
        outcome["trace_reads"] = sum(operation == "read" for operation, _, _ in rows)
    else:
        raise ValueError(f"unknown case {job['case']!r}")

    outcome["unknown"] = {name: sorted(bits) for name, bits in bench.unknown.items()}
    outcome["unknown_bits"] = sum(len(bits) for bits in bench.unknown.values())
    outcome["events"] = bench.events
    outcome["end_us"] = bench.time_fs * 1e-9
    outcome["cpu_s"] = time.process_time() - started
    Path(job["result"]).write_text(json.dumps(outcome, indent=1) + "\n")
