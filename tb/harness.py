"""The lane in the loop of the RTL: the Schedule's instants on clk_word and clk_ref, din from the Lane, and a bus
program driven on the rises of clk_word."""

import sys
from pathlib import Path

from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import plant  # noqa: E402

DRIVE_FS = 1_000
OUTPUTS = ("code", "band", "icp", "hold", "enable", "fup", "fdn", "div_reset", "word", "prbs_word", "locked",
           "cal_fail", "bus_rdata")


def sample(dut, names=OUTPUTS):
    """(values, unknown) of the named outputs: values with unknown bits read as 0, and the unknown bits by name."""
    values, unknown = {}, {}
    for name in names:
        text = str(getattr(dut, name).value)
        bad = [index for index, character in enumerate(reversed(text)) if character not in "01"]
        if bad:
            unknown[name] = bad
            text = "".join(character if character in "01" else "0" for character in text)
        values[name] = int(text, 2)
    return values, unknown


class Harness:
    """Drives the RTL through the Schedule with the Lane answering its pins.

    run(program) feeds program, a generator that is sent the read data of its last request (or None) and yields
    the request for each rise of clk_word from the first one after 40 ns: None, ("read", address) or
    ("write", address, value).
    """

    def __init__(self, dut, lane, check_unknown=None, reference_stop_fs=None):
        self.dut = dut
        self.lane = lane
        self.schedule = plant.Schedule(lane, reference_stop_fs)
        self.time_fs = 0
        self.unknown = {}
        self.check_unknown = check_unknown
        self.outputs = {}
        self.events = 0
        self.actions = [(plant.RESET_RELEASE_FS, "rst_n", 1)]
        # (time in fs, level) of every change of div_reset that a sample saw
        self.div_reset_changes = []

    def _note(self, unknown):
        for name, bits in unknown.items():
            self.unknown.setdefault(name, set()).update(bits)

    def _sample(self):
        names = OUTPUTS if self.check_unknown else plant.PINS + ("locked", "bus_rdata")
        self.outputs, unknown = sample(self.dut, names)
        self._note(unknown)
        level = self.outputs["div_reset"]
        if level != (self.div_reset_changes[-1][1] if self.div_reset_changes else 0):
            self.div_reset_changes.append((self.time_fs, level))
        self.lane.apply(self.outputs)

    async def _until(self, time_fs):
        """Advances to time_fs, with the releases of rst_n and the falls of clk_ref that come due on the way."""
        while self.actions and self.actions[0][0] <= time_fs:
            moment, name, value = self.actions.pop(0)
            if moment > self.time_fs:
                await Timer(moment - self.time_fs, "fs")
                self.time_fs = moment
            getattr(self.dut, name).value = value
        if time_fs > self.time_fs:
            await Timer(time_fs - self.time_fs, "fs")
            self.time_fs = time_fs

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_word.value = 0
        dut.clk_ref.value = 0
        dut.din.value = 0
        dut.bus_valid.value = 0
        dut.bus_write.value = 0
        dut.bus_address.value = 0
        dut.bus_wdata.value = 0
        await self._until(DRIVE_FS)
        self._sample()

    async def run(self, program, end_fs=None):
        """Runs until program ends, or until end_fs when given. Returns the number of rises that had requests."""
        dut = self.dut
        driven = 0
        reply = None
        started = False
        bus_valid = 0
        while True:
            event = self.schedule.next()
            if end_fs is not None and event.time_fs > end_fs:
                return driven
            request = None
            if event.rise and event.time_fs > plant.PROGRAM_START_FS and program is not None:
                try:
                    request = program.send(reply) if started else next(program)
                    started = True
                    driven += 1
                except StopIteration:
                    if end_fs is None:
                        return driven
                    program = None
                reply = None

            # inputs, 1 ps after the last instant
            if event.byte is not None:
                dut.din.value = event.byte
            if request is not None:
                dut.bus_valid.value = 1
                dut.bus_write.value = int(request[0] == "write")
                dut.bus_address.value = request[1]
                dut.bus_wdata.value = request[2] if request[0] == "write" else 0
                bus_valid = 1
            elif bus_valid:
                dut.bus_valid.value = 0
                bus_valid = 0

            # the instant
            await self._until(event.time_fs)
            if event.reference:
                dut.clk_ref.value = 1
                self.actions.append((event.time_fs + plant.REFERENCE_PERIOD_FS // 2, "clk_ref", 0))
                self.actions.sort()
            if event.rise:
                dut.clk_word.value = 1
            elif event.fall:
                dut.clk_word.value = 0
            self.events += 1
            await self._until(event.time_fs + DRIVE_FS)
            if event.rise or event.reference or self.check_unknown:
                self._sample()
            if request is not None and request[0] == "read":
                reply = self.outputs["bus_rdata"]
