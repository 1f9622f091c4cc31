"""Block figures of the model at one corner, from ngspice runs through the corner's header and netlist.

run(folder, jobs) writes folder/parameters.json and returns the Parameters. Under signoff the corner is the one in
$SIGNOFF_HEADER and $SIGNOFF_NETLIST; by hand SIGNOFF_CORNER names a locked corner.
"""

import argparse
import json
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import frontend  # noqa: E402
import loop_filter  # noqa: E402
from sim import spice  # noqa: E402
import vco  # noqa: E402
from channel import reach  # noqa: E402
from channel import transmitter  # noqa: E402
from model import eye  # noqa: E402
from model import parameters  # noqa: E402

UI = transmitter.UI
VCTRL = (0.25, 0.35, 0.45)
# Band runs: 0.75 ns measured after 0.15 ns of settling, two rising crossings or more (one period of a ring down to
# 2.67 GHz). On the band runs of the CI run of d196242 at tt, ss, ff and ss with doubled wire loads, these windows
# gave every case within 0.008 % of the vco bench's 1 ns after 0.25 ns, for 0.9 ns a case in place of 1.25.
VCO_TIMING = {"measure": 0.75e-9, "settle": 0.15e-9, "least": 2}

# pulse runs: the aggressors' pulses first and the victim's last, one record apart, because the crosstalk pulses
# are small beside the victim's tail
ORDER = ("next", "fext", "victim")
LEAD = 4
RECORD_START = -1 * UI
# Records end this far past the time at which the channel's slowest pulse settles within 0.5 % of the victim's peak
# at the channel's end, for the front end's delay and its own tail. The 6 dB channel's pulses settle 15.96 UI after
# their launch, which gives records of 20 UI.
RECORD_MARGIN = 2.5 * UI
GRID = 1e-12
# at tt a 2 ps maximum step moved the victim pulses of codes 0 and 7 by up to 2 % of their peaks from 1 ps runs,
# and 1.5 ps by up to 0.9 %
# The latch loads' bias nodes start with no path to ground, and the singular first matrix sent some codes' operating
# points through source stepping, each step a fresh factorisation of the channel ladder: code 0 at tt took 133 s in
# place of 31. 1 Tohm from every node to ground (rshunt) lets the first step factor, gave 43 s, and moved the pulse
# by at most 22 uV of its 460 mV.
SHUNT = "rshunt=1e12"
# the code whose ctle loads the termination in the pulse run, in the middle so that the copies' errors stay small
PULSE_CODES = (3, 0, 1, 2, 4, 5, 6, 7)
# The victim's pulse runs apart from the crosstalk pulses, every code in both runs, so that the two go side by side
# in the pool. The channel and termination, which every run carries, cost most of a run, so a split by codes would
# multiply the CPU time. The fext pulse stays behind the next pulse, because on its own it moved by up to 2.2 % of
# its peak at tt from the one run's, whose fext record carries the next pulse's tail.
PULSE_PARTS = (("next", "fext"), ("victim",))
PULSE_STEP = 1e-12
PULSE_MAX_STEP = 1e-12
# The aggressors' pulses are taken with the victim held at the worst-case pattern's rails, because the CTLE's pair is
# steered two thirds of the way at the victim's idle level and passes less of them there: at tt the aggressors moved
# the decisions of that pattern 1.3 to 1.4 times as far as their pulses from the idle level gave.
HELD = ("next", "fext")
# dc sweep of the victim driver's level (start, stop, step): up to half as far again as the high level, because a code
# of little dc gain can need more than that to bring its output to its decision level, and from the low level, whose
# operating point every pulse run solves. At ff a sweep that started at -1.5 found no operating point.
LEVEL_SWEEP = (-1.0, 1.5, 0.025)


# pulses
class Plan(NamedTuple):
    """Pulse runs sized for one channel: the bits before the first pulse, and each record's length in UIs from
    RECORD_START, which is also the spacing of the pulses in a run."""
    lead: int
    record: int
    channel: Path


def plan(found, channel=transmitter.CHANNEL, lead=LEAD):
    """Pulse runs for a channel of the given reach.ChannelReach."""
    if not (numpy.isfinite(found.settled) and found.settled > 0):
        raise ValueError(f"the channel's pulses settle {found.settled!r} s after their launch")
    record = int(numpy.ceil((found.settled + RECORD_MARGIN - RECORD_START) / UI - 1e-9))
    return Plan(lead, record, Path(channel))


def sized(folder, channel=transmitter.CHANNEL, pool=None):
    """The plan of the pulse runs from runs of the channel alone, in folder."""
    found = reach.run(folder, channel, pool=pool)
    return plan(found, channel), found


def launches(sizes, order=ORDER):
    """Launch time of each pulse in the run: the start of its one-UI bit at the transmitter."""
    return {which: transmitter.START + (sizes.lead + index * sizes.record) * UI for index, which in enumerate(order)}


def pulse_bits(sizes, order=ORDER):
    """Bit patterns of the transmitters that send in the run, a single one on each at its own place."""
    if not order or len(set(order)) != len(order) or not set(order) <= set(ORDER):
        raise ValueError(f"a pulse run sends some of {ORDER}, each once, not {order!r}")
    count = sizes.lead + len(order) * sizes.record
    patterns = {}
    for index, which in enumerate(order):
        bits = [0] * count
        bits[sizes.lead + index * sizes.record] = 1
        patterns[which] = bits
    return patterns


def pulse_deck(codes, sizes, step=PULSE_STEP, max_step=PULSE_MAX_STEP, order=ORDER, victim_level=None, offsets=None,
               solver="klu"):
    """One run through the channel for the codes, with the pulses of order: the first code's front end loads the
    termination as in the lane, and every other code's ctle, la and latch load hangs on ideal copies of the
    termination's outputs. At tt the copies' pulses stayed within 0.12 % of the victim's peak and 0.5 % of the
    crosstalk pulses' peaks from runs of each code on its own, with code 3 loading the termination. Transmitters
    outside order stay quiet, the victim at victim_level (transmitter.source) where one is given, and offsets
    ({code: V}) shift the copies' inputs."""
    bits = pulse_bits(sizes, order)
    codes = list(codes)
    offsets = offsets or {}
    if set(offsets) - set(codes[1:]):
        raise ValueError(f"offsets {sorted(offsets)} name codes that are not copies in {codes}")

    # a run that ended on a bit boundary stalled with a time step too small at its last point
    stop = launches(sizes, order)[order[-1]] + RECORD_START + (sizes.record + 0.5) * UI
    source = transmitter.deck(bits.get("victim"), bits.get("next"), bits.get("fext"), channel=sizes.channel.resolve(),
                              victim_level=victim_level)
    return front_end_deck(codes, source, [], f"tran {step * 1e12:g}p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p",
                          "pulses.txt", offsets, solver)


def front_end_deck(codes, source, first_outputs, analysis, table, offsets=None, solver="klu"):
    """The first code's front end on the termination, the other codes' on ideal copies of its outputs (with offsets
    {code: V} on their inputs), run by analysis, writing the differential outputs of first_outputs and of every
    code's CTLE to table."""
    offsets = offsets or {}
    outputs = first_outputs + [("cp", "cn")] + [(f"cp_code{code}", f"cn_code{code}") for code in codes[1:]]
    return (spice.header() + frontend.front_end(codes[0], source) +
            "".join(frontend.front_end_copy(code, f"_code{code}", offsets.get(code, 0.0)) for code in codes[1:]) +
            f".options {'klu ' if solver == 'klu' else ''}{SHUNT}\n" +
            ".control\nsave " + " ".join(f"v({p}) v({n})" for p, n in outputs) + "\n" +
            f"{analysis}\n" +
            f"wrdata {table} " + " ".join(f"v({p})-v({n})" for p, n in outputs) + "\n"
            f"echo {spice.DONE}\n.endc\n")


def read_waves(path, count):
    """(time, values) of a wrdata file of count vectors, values one column a vector; a missing, garbled or short
    file, or one with another count of vectors or with time columns that disagree, is a SimulationError."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise spice.SimulationError(f"{path}: no waveform written")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: garbled waveform ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count or not numpy.all(numpy.isfinite(data)):
        raise spice.SimulationError(f"{path}: waveform of shape {data.shape} is not {count} finite vectors")
    if numpy.any(data[:, 2::2] != data[:, :1]):
        raise spice.SimulationError(f"{path}: the vectors' time columns disagree")
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise spice.SimulationError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1::2]


def extract(time, values, launch, length, start=RECORD_START, step=GRID):
    """The pulse of a 0-1-0 bit launched at launch, for a +-1 symbol, on a uniform grid from launch + start.

    The baseline is the mean over the UI before the record starts; the pulse is half the move from it.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    count = int(round(length / step))
    opens, closes = launch + start - UI, launch + start + count * step
    if time.ndim != 1 or time.shape != values.shape or time[0] > opens or time[-1] < closes:
        raise ValueError(f"the waveform from {time[0]:g} to {time[-1]:g} s does not hold {opens:g} to {closes:g} s")
    before = numpy.linspace(opens, launch + start, 126)
    baseline = numpy.mean(numpy.interp(before, time, values))
    grid = launch + start + step * numpy.arange(count)
    return (numpy.interp(grid, time, values) - baseline) / 2


OPERATING_POINT_FAILED = "Transient op failed"


def pulse_sets(codes, folder, sizes, step=PULSE_STEP, max_step=PULSE_MAX_STEP, order=ORDER, victim_level=None,
               offsets=None):
    """{code: {pulse: samples}} at the CTLE output for the pulses of order, every code from one run."""
    folder = Path(folder)
    codes = list(codes)
    try:
        spice.run(pulse_deck(codes, sizes, step, max_step, order, victim_level, offsets), folder, "pulses")
    except spice.SimulationError:
        # KLU's operating point failed at ff with doubled wire loads and the victim held low, where every gmin and
        # source step ended singular; the sparse solver finds it, in about twice the time
        log = folder / "pulses.log"
        if not (log.is_file() and OPERATING_POINT_FAILED in log.read_text(errors="replace")):
            raise
        folder = folder / "sparse"
        spice.run(pulse_deck(codes, sizes, step, max_step, order, victim_level, offsets, solver="sparse"), folder,
                  "pulses")
    time, columns = read_waves(folder / "pulses.txt", len(codes))
    return {code: {which: extract(time, columns[:, index], launch, sizes.record * UI)
                   for which, launch in launches(sizes, order).items()}
            for index, code in enumerate(codes)}


# victim's level
def level_deck(codes, sizes, sweep=LEVEL_SWEEP):
    """A dc sweep of the quiet victim driver's level over sweep (start, stop, step) through the channel and the codes'
    front ends as pulse_deck wires them, writing the termination's output and each code's CTLE output."""
    codes = list(codes)
    source = (transmitter.deck(None, channel=sizes.channel.resolve(), victim_level="victim_level") +
              "vvictim_level victim_level 0 0\n")
    return front_end_deck(codes, source, [("tp", "tn")], f"dc vvictim_level {sweep[0]:g} {sweep[1]:g} {sweep[2]:g}",
                          "levels.txt")


def level_transfer(codes, folder, sizes, sweep=LEVEL_SWEEP):
    """(levels, inputs, {code: outputs}) of level_deck: the driver's levels, the termination's differential output
    and each code's differential CTLE output at them."""
    folder = Path(folder)
    codes = list(codes)
    spice.run(level_deck(codes, sizes, sweep), folder, "levels")
    levels, columns = read_waves(folder / "levels.txt", len(codes) + 1)
    return levels, columns[:, 0], {code: columns[:, index + 1] for index, code in enumerate(codes)}


def held_inputs(inputs, outputs, targets):
    """{code: input} for {code: target}: the termination's differential output (V) at which the code's CTLE output
    lies target above its output at zero input, on a dc sweep of inputs and {code: outputs} at them.

    A sweep that does not rise through zero, an output that does not rise with the input, a target outside the
    output's swept range or a code without outputs raises ValueError.
    """
    inputs = numpy.asarray(inputs, dtype=float)
    if (inputs.ndim != 1 or inputs.size < 3 or not numpy.all(numpy.isfinite(inputs))
            or numpy.any(numpy.diff(inputs) <= 0) or not inputs[0] < 0 < inputs[-1]):
        raise ValueError("the sweep's inputs must be finite, rising and run through zero")
    found = {}
    for code, target in targets.items():
        if code not in outputs:
            raise ValueError(f"code {code} has no outputs in the sweep")
        values = numpy.asarray(outputs[code], dtype=float)
        if values.shape != inputs.shape or not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"code {code}: {values.size} outputs against {inputs.size} inputs")
        moved = values - numpy.interp(0.0, inputs, values)
        if numpy.any(numpy.diff(moved) <= 0):
            raise ValueError(f"code {code}: the CTLE output does not rise with its input over the sweep")
        if not (numpy.isfinite(target) and moved[0] <= target <= moved[-1]):
            raise ValueError(f"code {code}: a target of {1e3 * target:.1f} mV lies outside the sweep's "
                             f"{1e3 * moved[0]:.1f} to {1e3 * moved[-1]:.1f} mV")
        found[code] = float(numpy.interp(target, moved, inputs))
    return found


def held_levels(victims, transfer, folder, codes=PULSE_CODES):
    """(driver level, {code: offset}) that hold every code's CTLE output at its own decision level (eye.decision_level_v
    of its victim pulse) above the output at zero: the first code's through the driver's level, the copies' through
    offsets on their inputs. Written to folder/held.json."""
    folder = Path(folder)
    levels, inputs, outputs = transfer
    targets = {}
    for code in codes:
        values = numpy.asarray(victims[code]["victim"], dtype=float)
        time = RECORD_START + GRID * numpy.arange(values.size)
        targets[code] = eye.decision_level_v(time, values, UI)
    held = held_inputs(inputs, outputs, targets)
    first = codes[0]
    level = float(numpy.interp(held[first], inputs, levels))
    offsets = {code: held[code] - held[first] for code in codes[1:]}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "held.json").write_text(json.dumps({"driver_level": level, "targets_v": targets, "inputs_v": held,
                                                  "offsets_v": offsets}, indent=1) + "\n")
    return level, offsets


def averaged(parts, order=HELD):
    """{code: {pulse: samples}} averaged over parts of the same codes and pulses of order."""
    if len(parts) < 2:
        raise spice.SimulationError(f"{len(parts)} held runs to average, not two or more")
    codes = sorted(parts[0])
    found = {}
    for part in parts:
        if sorted(part) != codes or any(sorted(part[code]) != sorted(order) for code in codes):
            raise spice.SimulationError(f"a held run gave codes {sorted(part)}, not {codes}, or other pulses")
    for code in codes:
        found[code] = {}
        for which in order:
            samples = [numpy.asarray(part[code][which], dtype=float) for part in parts]
            if any(values.shape != samples[0].shape for values in samples):
                raise spice.SimulationError(f"code {code}: the held runs' {which} records differ in length")
            found[code][which] = numpy.mean(samples, axis=0)
    return found


def pulse_runs(folder, sizes, pool, beside=None, codes=PULSE_CODES):
    """{code: {pulse: samples}} of every pulse of every code, from runs in pool: the victim's pulse and the level
    sweep side by side, then the aggressors' runs with the victim held at either rail. beside(), where given, is
    called once the victim's and the level sweep's runs are queued, for runs of its own that fill the other
    workers while the victim's long run goes on."""
    folder = Path(folder)
    victim = pool.submit(pulse_sets, codes, part_folder(folder, ("victim",)), sizes, order=("victim",))
    transfer = pool.submit(level_transfer, codes, folder / "levels", sizes)
    if beside is not None:
        beside()
    victims = victim.result()
    level, offsets = held_levels(victims, transfer.result(), folder / "levels", codes)

    # The worst-case pattern's opening loses the aggressors' moves at both rails, each at its own level, so the
    # pulses are the mean of runs at either rail, and a part that changes sign with the victim's level cancels. At
    # ss the next pulse's worst sum was 9.4 mV at the high rail and 12.2 mV at the low one. The low rail takes the
    # high rail's levels negated, because the sweeps' outputs at tt, ss and ff and at four crossings were odd in the
    # driver's level within 0.11 mV.
    sides = [pool.submit(pulse_sets, codes, folder / f"{part_folder(folder, HELD).name}_{side}", sizes, order=HELD,
                         victim_level=sign * level, offsets={code: sign * offset for code, offset in offsets.items()})
             for side, sign in (("above", 1), ("below", -1))]
    return joined([victims, averaged([side.result() for side in sides])], codes)


def part_folder(folder, order):
    return Path(folder) / "_".join(order)


def joined(parts, codes=PULSE_CODES):
    """One {code: {pulse: samples}} from the parts' pulse_sets, which must give every code each of ORDER once."""
    found = {code: {} for code in codes}
    for part in parts:
        if sorted(part) != sorted(codes):
            raise spice.SimulationError(f"a pulse part gave codes {sorted(part)}, not {sorted(codes)}")
        for code, pulses in part.items():
            twice = set(pulses) & set(found[code])
            if twice:
                raise spice.SimulationError(f"code {code}: pulses {sorted(twice)} came from two parts")
            found[code] |= pulses
    for code, pulses in found.items():
        if set(pulses) != set(ORDER):
            raise spice.SimulationError(f"code {code}: the parts gave pulses {sorted(pulses)}, not {sorted(ORDER)}")
    return found


def settled(found, sizes, channel_delay, fraction=reach.FRACTION):
    """Raise unless every pulse of every code stays within fraction of the code's victim peak over its record's
    last UI, where a record cut short for its channel would still carry the pulse's tail."""
    last = int(round(UI / GRID))
    for code, pulses in found.items():
        size = numpy.max(numpy.abs(pulses["victim"]))
        for which, values in pulses.items():
            tail = numpy.max(numpy.abs(numpy.asarray(values)[-last:])) / size
            if not tail <= fraction:
                raise spice.SimulationError(
                    f"code {code}: the {which} pulse at the CTLE output is {100 * tail:.2f} % of the victim's peak "
                    f"in the last UI of its record, above {100 * fraction:g} %: a record of {sizes.record} UI is too "
                    f"short for a channel of {1e9 * channel_delay:.3f} ns delay")
    return found


# filter
def fit_filter(frequency, transimpedance, filter_voltage, upper_hz=None):
    """Fit R, C1, C2, buffer gain and buffer pole of parameters.transimpedance to an AC run.

    transimpedance is vctrl and filter_voltage is outp - outn, each over the differential current, complex. vctrl
    alone can't separate the buffer gain from the capacitors' scale (g, C1, C2 and 1/R all times k give the same
    vctrl), so R, C1 and C2 are fitted to the filter voltage and the buffer to vctrl over it, each by least squares
    on log magnitude and phase. The buffer's phase lag grows faster than one pole's beyond about 45 degrees, so its
    fit stops where the lag reaches 45 degrees unless upper_hz is given.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    measured = numpy.asarray(transimpedance, dtype=complex)
    filtered = numpy.asarray(filter_voltage, dtype=complex)
    if (frequency.ndim != 1 or measured.shape != frequency.shape or filtered.shape != frequency.shape
            or frequency.size < 8 or not numpy.all(numpy.isfinite(measured)) or not numpy.all(numpy.isfinite(filtered))
            or numpy.any(measured == 0) or numpy.any(filtered == 0) or numpy.any(frequency <= 0)
            or numpy.any(numpy.diff(frequency) <= 0)):
        raise ValueError("frequency, transimpedance and filter voltage must be matching finite nonzero 1-d arrays")

    def fitted(residual, start):
        found = optimize.least_squares(residual, numpy.log(start), method="lm", xtol=1e-12, ftol=1e-12, max_nfev=5000)
        if not found.success:
            raise ValueError(f"filter fit failed: {found.message}")
        errors = residual(found.x)
        return numpy.exp(found.x), float(numpy.sqrt(numpy.mean(errors ** 2)))

    def split(errors):
        return numpy.concatenate([errors.real, errors.imag])

    # filter, from the integrator at the bottom, C2 at the top and R on the plateau
    omega = 2 * numpy.pi * frequency
    total = 2 / (omega[0] * abs(filtered[0]))
    c2 = min(2 / (omega[-1] * abs(filtered[-1])), total / 4)
    r = numpy.min(abs(filtered)) / 2 * total / (total - c2)
    (r, c1, c2), filter_error = fitted(
        lambda logs: split(numpy.log(parameters.transimpedance(frequency, *numpy.exp(logs), 1.0, numpy.inf) / filtered)),
        [r, total - c2, c2])

    # buffer, up to 45 degrees of lag
    buffer = measured / filtered
    sign = numpy.sign(buffer[0].real)
    lagging = numpy.nonzero(abs(numpy.angle(sign * buffer)) > numpy.pi / 4)[0]
    upper = upper_hz or (frequency[lagging[0]] if lagging.size else frequency[-1])
    inside = frequency <= upper
    if inside.sum() < 4:
        raise ValueError(f"{inside.sum()} points up to {upper:g} Hz, too few to fit the buffer")
    (gain, pole), buffer_error = fitted(
        lambda logs: split(numpy.log(sign * numpy.exp(logs[0]) / (1 + 1j * frequency[inside] / numpy.exp(logs[1])) / buffer[inside])),
        [abs(buffer[0]), upper])
    zero, third = 1 / (2 * numpy.pi * r * c1), (c1 + c2) / (2 * numpy.pi * r * c1 * c2)
    for name, value in (("zero", zero), ("third pole", third), ("buffer pole", pole)):
        if not frequency[0] < value < frequency[-1]:
            raise ValueError(f"the fitted {name} at {value:.4g} Hz lies outside the run's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "buffer_gain": float(sign * gain),
            "buffer_pole_hz": float(pole), "filter_rms_log_error": filter_error, "buffer_rms_log_error": buffer_error,
            "buffer_fit_upper_hz": float(upper)}


# pump
def pump(folder, jobs, bands):
    """Unit currents and detector gains of the codes, on the ring at the band nearest 4 GHz at the window's middle."""
    import pdcp
    middle = [row[VCTRL.index(vco.MIDDLE)] for row in bands]
    band = vco.nearest_band(middle)
    low, high = bands[band][0], bands[band][-1]
    setup = {"band": band, "kvco_hz_per_v": (high - low) / (VCTRL[-1] - VCTRL[0]), "wire": None}
    current, kpd = pdcp.detector_gain(folder, codes=range(parameters.CODES), jobs=jobs, setup=setup)
    current, kpd = [float(value) for value in current], [float(value) for value in kpd]
    if len(current) != parameters.CODES or len(kpd) != parameters.CODES:
        raise spice.SimulationError("pdcp.detector_gain did not give one current and one gain a code")
    return {"codes": list(range(parameters.CODES)), "current_a": current, "kpd_a_per_rad": kpd}


class Clock:
    """Start and wall seconds of each part, and the ngspice CPU seconds of the whole characterisation from the
    process's reaped children, written to path as parts end. Parts overlap, so their CPU is not told apart."""

    def __init__(self, path, jobs):
        self.path, self.jobs, self.parts = Path(path), jobs, {}
        self.lock = threading.Lock()
        self.begun = time.monotonic()
        self.cpu = self.children_cpu()

    @staticmethod
    def children_cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def __call__(self, name, work, *arguments, **options):
        start = time.monotonic()
        try:
            return work(*arguments, **options)
        finally:
            with self.lock:
                self.parts[name] = {"start_s": round(start - self.begun, 2), "wall_s": round(time.monotonic() - start, 2)}
                self.write()

    def write(self):
        spent = {"cpu_s": round(self.children_cpu() - self.cpu, 2), "wall_s": round(time.monotonic() - self.begun, 2)}
        self.path.write_text(json.dumps({"jobs": self.jobs, "parts": self.parts, "all": spent}, indent=1) + "\n")


def run(folder, jobs=None, channel=transmitter.CHANNEL):
    """Characterise the corner into folder/parameters.json and return the Parameters.

    Every ngspice run goes to one pool of jobs workers. The runs of the channel alone come first, because they size
    the pulse runs. Then the pulse runs, the filter's runs and the band runs start together, and the pump's runs
    as soon as the bands have given the band nearest 4 GHz, so that the bands and the pump's short chain of runs
    overlap the pulse runs, which are long and few.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    jobs = jobs or spice.pool_size()
    os.environ["SPICE_USERINIT_DIR"] = spice.spiceinit()
    clock = Clock(folder / "timing.json", jobs)
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=2) as beside:
        sizes, reached = clock("channel", sized, folder / "channel", channel, pool)

        def filter_and_hold():
            ac = pool.submit(loop_filter.transimpedance, None, folder / "filter")
            held = pool.submit(loop_filter.held, None, folder / "hold")
            return ac.result(), loop_filter.hold_levels(held.result())

        def bands_and_pump():
            bands = clock("bands", vco.band_frequencies, VCTRL, folder / "vco", pool=pool, timing=VCO_TIMING)
            return bands, clock("pump", pump, folder / "pump", jobs, bands)

        started = []

        def pulses():
            found = pulse_runs(folder / "pulses", sizes, pool,
                               lambda: started.extend([beside.submit(clock, "filter_and_hold", filter_and_hold),
                                                       beside.submit(bands_and_pump)]))
            found = settled(found, sizes, reached.delay)
            return [{"code": code, **{which: found[code][which] for which in parameters.PULSES}}
                    for code in range(parameters.CODES)]

        codes = clock("pulses", pulses)
        ((frequency, transimpedance, filter_voltage), hold), (bands, pumped) = (job.result() for job in started)
    fitted = fit_filter(frequency, transimpedance, filter_voltage)
    (folder / "filter_fit.json").write_text(json.dumps(fitted, indent=1) + "\n")

    corner = spice.parameters()
    found = parameters.Parameters(
        corner={"name": spice.corner_name(), **{key: corner[key] for key in parameters.CORNER_KEYS}},
        ui_s=UI,
        pulses={"step_s": GRID, "start_s": RECORD_START, "codes": codes, "channel": reached.to_dict()},
        vco={"vctrl_v": list(VCTRL), "frequency_hz": [list(row) for row in bands]},
        hold_v=hold,
        pump=pumped,
        filter={**{key: fitted[key] for key in parameters.FILTER_KEYS},
                "ac": {"frequency_hz": frequency, "re_ohm": transimpedance.real, "im_ohm": transimpedance.imag,
                       "filter_re_ohm": filter_voltage.real, "filter_im_ohm": filter_voltage.imag}})
    found.save(folder / "parameters.json")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="a locked corner, when signoff does not give one")
    parser.add_argument("--out", help="run folder, in place of build/characterise/<corner>_wire<wire>")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once, spice.pool_size() unless given")
    parser.add_argument("--channel", default=str(transmitter.CHANNEL), help="channel netlist, channel/channel.sp unless given")
    arguments = parser.parse_args()
    if arguments.corner and "SIGNOFF_HEADER" not in os.environ:
        os.environ["SIGNOFF_CORNER"] = arguments.corner
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "characterise"
    elif arguments.out:
        folder = Path(arguments.out)
    else:
        folder = ROOT / "build" / "characterise" / f"{spice.corner_name()}_wire{spice.parameters()['wire']:g}"
    found = run(folder, arguments.jobs, Path(arguments.channel))
    print(f"parameters = {folder / 'parameters.json'}")
    print(f"band_low_ghz = {min(min(row) for row in found.vco['frequency_hz']) / 1e9:.4f}")
    print(f"band_high_ghz = {max(max(row) for row in found.vco['frequency_hz']) / 1e9:.4f}")
    for code in (0, 7):
        print(f"main_cursor_code{code}_mv = {1e3 * max(found.pulse(code)[1]):.2f}")


if __name__ == "__main__":
    spice.entry(main)
