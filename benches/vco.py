import argparse
import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop_filter  # noqa: E402
from sim import measure  # noqa: E402
from sim import spice  # noqa: E402
from training import host  # noqa: E402

BANDS = 32
WINDOW = (0.25, 0.45)
MIDDLE = 0.35
# the pump's compliance either side of the filter's reference
HALF_SPAN = 0.1
TARGET_HZ = 4.0e9
COVER_HZ = (3.6e9, 4.4e9)
BANDS_A_RUN = 8
STEP = 2e-12
START = 0.3e-9
SETTLE = 0.25e-9
MEASURE = 1.2e-9
EDGE = 10e-12
TUNE_STEP = 0.5e-12
TUNE_MEASURE = 1.5e-9
KVCO_HZ_PER_V = 2.7e9
SOURCE_OHMS = 1000
CHANGES = {}

# ring state at a rising crossing of I, volts below vdd, from a running ring at tt (band 16, 0.35 V)
RING_BELOW_VDD = {"ph4p": 0.350, "ph4n": 0.080, "ph2p": 0.353, "ph2n": 0.058,
                  "ip": 0.205, "in": 0.205, "qp": 0.396, "qn": 0.031}
RING_PORTS = ("ip", "in", "qp", "qn")


def base_folder():
    """$SIGNOFF_DIR under signoff, else a folder under build/ named by corner and wire."""
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    wire = CHANGES.get("wire", spice.parameters()["wire"])
    return spice.ROOT / "build" / "vco" / f"{spice.corner_name()}_wire{float(wire):g}"


def ring_state(vdd=None):
    """Voltages of the ring's nodes, named inside the vco, that start it oscillating at t = 0 from .ic lines.

    ip, in, qp and qn are the vco's ports. Fewer nodes (the four internal ones alone) also start the ring, but
    then the operating point failed for a few bands and corners.
    """
    if vdd is None:
        vdd = spice.parameters()["vdd"]
    return {node: round(vdd - below, 4) for node, below in RING_BELOW_VDD.items()}


def ring_nodes(instance, vdd=None):
    """ring_state() under the flattened names of a vco instance (for example xlane.xvco), whose ports connect to
    nets of the same names in its parent."""
    parent = instance.rpartition(".")[0]
    return {(f"{parent}.{node}" if parent else node) if node in RING_PORTS else f"{instance}.{node}": volts
            for node, volts in ring_state(vdd).items()}


def rising_period(time, signal, settle, stop=numpy.inf, least=3):
    """Mean period between the rising zero crossings from settle to stop, interpolated between samples; fewer than
    least crossings fail."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("no waveform")
    rising = numpy.nonzero((signal[:-1] < 0) & (signal[1:] >= 0) & (time[:-1] >= settle) & (time[1:] <= stop))[0]
    if rising.size < max(least, 2):
        raise ValueError(f"{rising.size} rising crossings from {settle:g} s to {stop:g} s, the ring is not oscillating")
    fraction = -signal[rising] / (signal[rising + 1] - signal[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    return (crossings[-1] - crossings[0]) / (crossings.size - 1)


def widest_hole(ranges, low=COVER_HZ[0], high=COVER_HZ[1]):
    """Widest span of [low, high] that none of the (f1, f2) ranges reaches."""
    spans = sorted((min(pair), max(pair)) for pair in ranges)
    widest, reached = 0.0, low
    for start, stop in spans:
        if start > reached:
            widest = max(widest, min(start, high) - reached)
        reached = max(reached, stop)
        if reached >= high:
            break
    return max(widest, high - reached, 0.0)


def band_steps(frequencies):
    """Percent steps between neighbouring bands."""
    return [100 * (upper / lower - 1) for lower, upper in zip(frequencies, frequencies[1:])]


def nearest_band(frequencies, target_hz=TARGET_HZ):
    """Band whose frequency is nearest the target, the lower band on a tie."""
    if len(frequencies) == 0:
        raise ValueError("no band frequencies")
    errors = [abs(frequency - target_hz) for frequency in frequencies]
    return errors.index(min(errors))


def windows(count, measure=MEASURE, settle_each=SETTLE):
    """(start, measured from, stop) of each case of a run that steps through count cases."""
    found, start = [], 0.0
    for index in range(count):
        settle = START if index == 0 else settle_each
        found.append((start, start + settle, start + settle + measure))
        start += settle + measure
    return found


def stepped(levels, times):
    """PWL text of a source that holds each level from its start time, with real edges."""
    points = [f"0 {levels[0]}"]
    for level, previous, start in zip(levels[1:], levels, times[1:]):
        if level != previous:
            points.append(f"{start:.6g} {previous} {start + EDGE:.6g} {level}")
    points.append(f"{times[-1] + 1e-9:.6g} {levels[-1]}")
    return "pwl(" + " ".join(points) + ")"


# bias block outputs as the lane wires them: latches L1 to L4, the ring, the clock buffer and the converter
LANE_BIAS = {3: "b5", 4: "b6", 5: "b7", 6: "b8", 11: "b0", 12: "b1", 13: "b2", 14: "b3", 15: "b4", 16: "b9"}


def copy(cases, measure=MEASURE, full_divider=False, supplies=False, settle=SETTLE, vdd=None):
    """One loaded ring that steps through the (band, vctrl) cases: I into the clock buffer and four latches, Q into
    the CMOS converter and a divider. The ring starts from ring_state() and needs no kick.

    The sweep loads the converter with the divider's input inverter alone, which is the whole of the divider's
    load on that net, because the divider's own switching would double the sweep's run time.
    """
    starts = [start for start, _, _ in windows(len(cases), measure, settle)]

    # ammeters from vdd, because a separate supply source for each block left the operating point singular
    if supplies:
        rails = {"ring": "vdd_ring", "buffer": "vdd_buffer", "converter": "vdd_converter"}
        text = "".join(f"v{net} vdd {net} 0\n" for net in rails.values())
    else:
        rails = {"ring": "vdd", "buffer": "vdd", "converter": "vdd"}
        text = ""
    if full_divider:
        text += "xdivider qclk 0 c2 c2b vdd 0 divider\n"
    else:
        text += ("Ndivider_p dck qclk vdd vdd pmos_lvt nfin=2\nNdivider_n dck qclk 0 0 nmos_lvt nfin=2\n"
                 "cdivider dck 0 {0.6f*wire*cscale}\n")

    # controls and bias
    text += f"vctrl drive 0 {stepped([vctrl for _, vctrl in cases], starts)}\nrctrl drive vctrl {SOURCE_OHMS}\n"
    for bit in range(5):
        levels = ["{vdd}" if band >> bit & 1 else "0" for band, _ in cases]
        text += f"vband{bit} drive{bit} 0 {stepped(levels, starts)}\nrband{bit} drive{bit} band{bit} {SOURCE_OHMS}\n"
    text += spice.bias_block(LANE_BIAS)

    # ring and its loads
    text += f"""cctrl vctrl 0 {{0.2f*40*wire*cscale}}
xvco vctrl band0 band1 band2 band3 band4 b0 b1 b2 b3 ip in qp qn {rails['ring']} 0 vco
xckb ip in b4 ckp ckn {rails['buffer']} 0 clock_buffer
xl1 dp dn ckp ckn b5 l1p l1n vdd 0 hogge_latch
xl2 dp dn ckn ckp b6 l2p l2n vdd 0 hogge_latch
xl3 dp dn ckn ckp b7 l3p l3n vdd 0 hogge_latch
xl4 dp dn ckp ckn b8 l4p l4n vdd 0 hogge_latch
xqc qp qn b9 qclk {rails['converter']} 0 clock_to_cmos
cip ip 0 {{0.2f*20*wire*cscale}}
cin in 0 {{0.2f*20*wire*cscale}}
cqp qp 0 {{0.2f*20*wire*cscale}}
cqn qn 0 {{0.2f*20*wire*cscale}}
cckp ckp 0 {{0.2f*40*wire*cscale}}
cckn ckn 0 {{0.2f*40*wire*cscale}}
cqclk qclk 0 {{0.2f*10*wire*cscale}}
"""

    vdd = vdd or CHANGES.get("vdd", spice.parameters()["vdd"])
    text += "".join(f".ic v({node})={volts}\n" for node, volts in ring_nodes("xvco", vdd).items())
    return text


def corner_header(changes=None):
    """The corner's header with the entries of CHANGES, and then of changes, put in place of its own."""
    text = spice.header()
    for key, value in (CHANGES | (changes or {})).items():
        line = f".temp {value}" if key == "temp" else f".param {key}={value}"
        pattern = r"(?m)^\.temp .*$" if key == "temp" else rf"(?m)^\.param {key}=.*$"
        text, count = re.subn(pattern, line, text)
        if count == 0:
            text += line + "\n"
    return text


def deck(cases, step=STEP, measure=MEASURE, full_divider=False, supplies=False, saves=("v(ip)-v(in)",),
         behavioural=(), settle=SETTLE, changes=None):
    """Deck of one loaded ring stepping through the cases, writing the saved vectors."""
    stop = windows(len(cases), measure, settle)[-1][2]
    body = corner_header(changes) + spice.netlist(behavioural)
    body += "vdd vdd 0 {vdd}\nvdp dp 0 {vdd}\nvdn dn 0 {vdd-0.3}\n"
    body += copy(cases, measure, full_divider, supplies, settle, (changes or {}).get("vdd"))
    return body + f".control\ntran {step:g} {stop:g}\nwrdata rings.txt {' '.join(saves)}\necho {spice.DONE}\n.endc"


def simulate(cases, place, step=STEP, measure=MEASURE, full_divider=False, behavioural=(), settle=SETTLE, least=3,
             changes=None):
    """Frequencies in Hz of the cases, stepped through by one ring in one run, each from at least least rising
    crossings. changes ({"vdd", "temp"}) moves this run's supply and temperature from the corner's."""
    place = Path(place)
    spice.run(deck(cases, step, measure, full_divider, behavioural=behavioural, settle=settle, changes=changes),
              place, place.name)
    time, columns = spice.read_table(place / "rings.txt")
    found = []
    for index, (_, start, stop) in enumerate(windows(len(cases), measure, settle)):
        try:
            found.append(1.0 / rising_period(time, columns[:, 0], start, stop, least))
        except ValueError as problem:
            raise spice.SimulationError(f"{place}: case {index} {cases[index]}: {problem}") from None
    return found


def sweep(cases, folder, workers=None, pool=None, timing=None):
    """Frequencies of many cases, BANDS_A_RUN cases a run, each run in its own subfolder of folder.

    The runs go to pool (an executor shared with other benches) if one is given, else to a pool of workers threads.
    timing ({"measure", "settle", "least"}) replaces the cases' measured window, their settling time after the
    first and the rising crossings that a period needs, which are MEASURE, SETTLE and 3 unless given.
    """
    os.environ["SPICE_USERINIT_DIR"] = spice.spiceinit()
    folder = Path(folder)
    batches = [cases[start:start + BANDS_A_RUN] for start in range(0, len(cases), BANDS_A_RUN)]
    places = [folder / f"run{index}" for index in range(len(batches))]
    timing = timing or {}

    def one(batch, place):
        return simulate(batch, place, measure=timing.get("measure", MEASURE), settle=timing.get("settle", SETTLE),
                        least=timing.get("least", 3))

    if pool is not None:
        futures = [pool.submit(one, batch, place) for batch, place in zip(batches, places)]
        return [frequency for future in futures for frequency in future.result()]
    workers = workers or spice.pool_size()
    if workers == 1:
        return [frequency for batch, place in zip(batches, places) for frequency in one(batch, place)]
    with ThreadPoolExecutor(max_workers=workers) as own:
        return [frequency for found in own.map(one, batches, places) for frequency in found]


def window_deck(changes=None):
    """Operating point of the drawn loop filter, released, with outp and outn both at its common mode and its bias
    from the bias block's fixed output, as in the lane."""
    vdd = float((CHANGES | (changes or {})).get("vdd", spice.parameters()["vdd"]))
    return (corner_header(changes) + spice.netlist() +
            f"vsupply vdd 0 {{vdd}}\nvhold0 hold0 0 0\nvhold1 hold1 0 0\n"
            f"vcommon outp 0 {loop_filter.common_mode(vdd):.5f}\nvequal outn outp 0\n" +
            spice.bias_block({10: "bias"}) +
            "xlf outp outn hold0 hold1 bias vctrl vdd 0 loop_filter\n" + loop_filter.VCO_LOAD +
            f".control\nop\nlet vctrl_middle = v(vctrl)\nprint vctrl_middle\necho {spice.DONE}\n.endc")


def window_from_log(text, half_span=HALF_SPAN):
    """(low, middle, high) of the control window from the operating point's vctrl: the middle and half_span either
    side, in volts rounded to 0.1 mV."""
    found = spice.values(text)
    if "vctrl_middle" not in found:
        raise spice.SimulationError("the filter's vctrl was not printed")
    middle = found["vctrl_middle"]
    if not 0 < middle < 1:
        raise ValueError(f"the filter's vctrl of {middle:g} V is not a control level")
    return tuple(round(level, 4) for level in (middle - half_span, middle, middle + half_span))


def filter_window(changes=None, folder=None):
    """Control window at the corner, or at its supply and temperature moved by changes ({"vdd", "temp"}), where the
    drawn filter's buffer puts it."""
    changes = changes or {}
    name = "window" + "".join(f"_{key[0]}{value:g}" for key, value in sorted(changes.items()))
    place = Path(folder or base_folder() / "window") / name
    os.environ["SPICE_USERINIT_DIR"] = spice.spiceinit()
    return window_from_log(spice.run(window_deck(changes), place, name))


def hold_deck(changes=None):
    """Operating points of the drawn loop filter at hold low and hold high, its outputs left to the hold switches,
    with its bias from the bias block as in the lane."""
    vdd = float((CHANGES | (changes or {})).get("vdd", spice.parameters()["vdd"]))
    return (corner_header(changes) + spice.netlist() +
            f"vsupply vdd 0 {{vdd}}\nvhold0 hold0 0 {vdd}\nvhold1 hold1 0 0\n" +
            spice.bias_block({10: "bias"}) +
            "xlf outp outn hold0 hold1 bias vctrl vdd 0 loop_filter\n" + loop_filter.VCO_LOAD +
            ".control\nop\nlet vctrl_hold_low = v(vctrl)\nprint vctrl_hold_low\n"
            f"alter vhold1 dc={vdd}\nop\nlet vctrl_hold_high = v(vctrl)\nprint vctrl_hold_high\n"
            f"echo {spice.DONE}\n.endc")


def holds_from_log(text):
    """(low, high) vctrl of the hold levels from the hold deck's log, in volts rounded to 0.1 mV."""
    found = spice.values(text)
    if "vctrl_hold_low" not in found or "vctrl_hold_high" not in found:
        raise spice.SimulationError("the filter's hold levels were not printed")
    low, high = found["vctrl_hold_low"], found["vctrl_hold_high"]
    if not 0 < low < high < 1:
        raise ValueError(f"hold levels {low:g} and {high:g} V do not rise inside the supply")
    return round(low, 4), round(high, 4)


def filter_holds(changes=None, folder=None):
    """vctrl at hold low and hold high, at the corner or at its supply and temperature moved by changes."""
    changes = changes or {}
    name = "holds" + "".join(f"_{key[0]}{value:g}" for key, value in sorted(changes.items()))
    place = Path(folder or base_folder() / "window") / name
    os.environ["SPICE_USERINIT_DIR"] = spice.spiceinit()
    return holds_from_log(spice.run(hold_deck(changes), place, name))


def band_frequencies(levels=None, folder=None, workers=None, pool=None, timing=None):
    """Each band's frequency at every control voltage of levels, the ends of the corner's own window unless given,
    as one tuple a band.

    A run holds vctrl and steps through neighbouring bands, so that only the low band bits switch between cases.
    """
    if levels is None:
        low, _, high = filter_window(folder=Path(folder or base_folder() / "bands").parent / "window")
        levels = (low, high)
    cases = [(band, vctrl) for vctrl in levels for band in range(BANDS)]
    found = dict(zip(cases, sweep(cases, Path(folder or base_folder() / "bands"), workers, pool, timing)))
    return [tuple(found[band, vctrl] for vctrl in levels) for band in range(BANDS)]


def middle_band(target_hz=TARGET_HZ, folder=None, behavioural=(), level=MIDDLE):
    """Band nearest the target at vctrl level (the window's middle unless given), found by a binary search as the
    sequencer makes it."""
    place = Path(folder or base_folder() / "band")
    os.environ["SPICE_USERINIT_DIR"] = spice.spiceinit()
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = simulate([(band, level)], place / f"band{band}", behavioural=behavioural)[0]
        return measured[band]

    low, high = 0, BANDS - 1
    while low < high:
        middle = (low + high + 1) // 2
        if frequency(middle) <= target_hz:
            low = middle
        else:
            high = middle - 1
    candidates = [band for band in (low, low + 1) if band < BANDS]
    return min(candidates, key=lambda band: (abs(frequency(band) - target_hz), band))


def tune(band, target_hz=TARGET_HZ, tolerance_ppm=200, folder=None, behavioural=(), limit=6):
    """Control voltage that sets the loaded ring, with its whole divider, to the target at a band.

    Each run holds one vctrl from the operating point on, so that vctrl has no step to settle from. The runs use the lane's 0.5 ps step, because the ring runs about 0.03 % faster at 0.5 ps than at 2 ps.
    The second run follows the nominal KVCO and the later ones the secant of the two nearest points.
    """
    place = Path(folder or base_folder() / f"tune{band}")
    os.environ["SPICE_USERINIT_DIR"] = spice.spiceinit()
    points = []

    def measure(vctrl):
        frequency = simulate([(band, vctrl)], place / f"run{len(points)}", TUNE_STEP, TUNE_MEASURE, True, behavioural)[0]
        points.append((vctrl, frequency))
        return abs(frequency / target_hz - 1) * 1e6 <= tolerance_ppm

    done = measure(MIDDLE)
    while not done and len(points) <= limit:
        ranked = sorted(points, key=lambda point: abs(point[1] - target_hz))
        if len(points) == 1:
            vctrl = MIDDLE + (target_hz - points[0][1]) / KVCO_HZ_PER_V
        else:
            (v1, f1), (v2, f2) = ranked[:2]
            if f2 == f1:
                raise ValueError(f"band {band} does not move with vctrl ({f1 / 1e9:.4f} GHz at {v1:.4f} and {v2:.4f} V), "
                                 f"so it does not reach {target_hz / 1e9:g} GHz")
            vctrl = v1 + (target_hz - f1) * (v2 - v1) / (f2 - f1)
        vctrl = round(min(max(vctrl, WINDOW[0]), WINDOW[1]), 6)
        if any(abs(vctrl - tried) < 1e-6 for tried, _ in points):
            raise ValueError(f"band {band} does not reach {target_hz / 1e9:g} GHz inside the window, "
                             f"nearest {ranked[0][1] / 1e9:.4f} GHz at {ranked[0][0]:.4f} V")
        done = measure(vctrl)
    if not done:
        raise ValueError(f"band {band}: no control voltage within {tolerance_ppm} ppm after {len(points)} runs")
    vctrl, frequency = points[-1]
    (place / "tune.txt").write_text(f"band {band}\nvctrl {vctrl:.6f}\nfrequency_hz {frequency:.6e}\n"
                                    f"runs {len(points)}\n")
    return vctrl


DRIFT = ((0.70, 25), (0.665, 25), (0.735, 25), (0.70, 0), (0.70, 100), (0.665, 100), (0.735, 0))


def drift(band, vctrl, target_hz=TARGET_HZ, folder=None):
    """A locked band against supply and temperature: the frequency at the locked vctrl, and the vctrl that the
    loop needs for the target, from the window's ends and the locked point."""
    place = Path(folder or base_folder() / f"drift{band}")
    os.environ["SPICE_USERINIT_DIR"] = spice.spiceinit()
    rows = []
    for vdd, temp in DRIFT:
        CHANGES.update(vdd=vdd, temp=temp)
        try:
            points = sorted((level, simulate([(band, level)], place / f"v{vdd}_t{temp}_{level}")[0])
                            for level in sorted({WINDOW[0], vctrl, WINDOW[1]}))
        finally:
            CHANGES.pop("vdd")
            CHANGES.pop("temp")
        levels, frequencies = zip(*points)
        if not numpy.all(numpy.diff(frequencies) > 0):
            raise ValueError(f"band {band} at {vdd} V and {temp} C: frequency does not rise with vctrl")
        needed = float(numpy.interp(target_hz, frequencies, levels, left=numpy.nan, right=numpy.nan))
        rows.append({"vdd": vdd, "temp": temp, "f_locked_ghz": dict(points)[vctrl] / 1e9,
                     "f_low_ghz": frequencies[0] / 1e9, "f_high_ghz": frequencies[-1] / 1e9, "vctrl_needed": needed})
    return rows


# supply and temperature box of the drift margins, each end at the corner's own process
BOX = ((0.665, 0), (0.665, 100), (0.735, 0), (0.735, 100))
BOX_REACH = 5
BOX_TIMING = {"measure": 0.75e-9, "settle": 0.15e-9, "least": 2}
# the training keeps the top or bottom band for a target up to 35 counts of 576 beyond it, and its kvco step
# fails a target that the band cannot reach at the window's end
EDGE_FRACTION = 35 / 576


def box_bands(ends, target_hz=TARGET_HZ, reach=BOX_REACH):
    """Bands within reach of the one nearest the target at the window's middle, from each band's frequencies at
    the window's ends.

    The middle is taken two thirds of the way up in log frequency, because the varactor flattens towards the top
    of the window (0.68 at tt on the 576-fin ring).
    """
    centre = centre_band(ends, target_hz)
    return list(range(max(centre - reach, 0), min(centre + reach, BANDS - 1) + 1))


def centre_band(ends, target_hz=TARGET_HZ):
    """Band nearest the target at the window's middle, from each band's frequencies at the window's ends, the middle
    taken two thirds of the way up in log frequency as in box_bands."""
    return nearest_band([low ** (1 / 3) * high ** (2 / 3) for low, high in ends], target_hz)


def searched(cases, target_hz=TARGET_HZ, middle=MIDDLE):
    """(band, middle frequencies below, at and above it) of the band that the search keeps among the measured
    (band, vctrl) cases, at the window's middle level middle, which needs a measured neighbour on each side, except
    beyond the top or bottom band, where the search's edge tolerance stands in for the neighbour."""
    middles = sorted((band, hz) for (band, vctrl), hz in cases.items() if vctrl == middle)
    if not middles:
        raise ValueError("no band measured at the window's middle")
    bands, hz = zip(*middles)
    if list(bands) != list(range(bands[0], bands[-1] + 1)) or not numpy.all(numpy.diff(hz) > 0):
        raise ValueError(f"middle frequencies of bands {bands[0]} to {bands[-1]} do not rise band by band")
    index = nearest_band(hz, target_hz)
    below = hz[index - 1] if index > 0 else None
    above = hz[index + 1] if index < len(bands) - 1 else None
    # past the outermost band the search keeps it for any target within its edge tolerance
    if below is None and bands[index] == 0:
        below = hz[index] * (1 - 2 * EDGE_FRACTION)
    if above is None and bands[index] == BANDS - 1:
        above = hz[index] * (1 + 2 * EDGE_FRACTION)
    if below is None or above is None:
        raise ValueError(f"band {bands[index]}, nearest {target_hz / 1e9:g} GHz, has no measured neighbour on one side")
    return bands[index], (below, hz[index], above)


def box_windows(folder=None):
    """{(vdd, temp): (low, middle, high)} of the control window at each end of the box, from the drawn filter."""
    folder = Path(folder or base_folder() / "drift_box") / "window"
    return {end: filter_window({"vdd": end[0], "temp": end[1]}, folder) for end in BOX}


def box_frequencies(bands, windows, folder=None, workers=None, pool=None, timing=BOX_TIMING, target_hz=TARGET_HZ,
                    holds=None):
    """{(vdd, temp): {(band, vctrl): Hz}} at the four ends of the box: the bands at the window's middle, and then
    the band that the search keeps at any end at both ends of the window, and at the end's hold levels where holds
    gives them as {(vdd, temp): (low, high)}. windows gives each end's own window as (low, middle, high)
    (box_windows()).

    An end whose nearest band is the outermost measured one gets up to BOX_REACH more bands beyond it, twice at
    most, because the middle of an asymmetric tuning curve is not where the window's ends put it.
    """
    if set(windows) != set(BOX):
        raise ValueError(f"windows at {sorted(windows)}, not at the box's ends {sorted(BOX)}")
    folder = Path(folder or base_folder() / "drift_box")
    os.environ["SPICE_USERINIT_DIR"] = spice.spiceinit()

    def one(end, cases, name):
        vdd, temp = end
        found = simulate(cases, folder / f"{name}_v{vdd:g}_t{temp:g}", measure=timing["measure"],
                         settle=timing["settle"], least=timing["least"], changes={"vdd": vdd, "temp": temp})
        return dict(zip(cases, found))

    def each(jobs, run=one):
        if pool is not None:
            return [future.result() for future in [pool.submit(run, *job) for job in jobs]]
        with ThreadPoolExecutor(max_workers=workers or spice.pool_size()) as own:
            return list(own.map(lambda job: run(*job), jobs))

    def one_timed(end, cases, name):
        vdd, temp = end
        found = simulate(cases, folder / f"{name}_v{vdd:g}_t{temp:g}", changes={"vdd": vdd, "temp": temp})
        return dict(zip(cases, found))

    def each_timed(jobs):
        return each(jobs, one_timed)

    middles = dict(zip(BOX, each([(end, [(band, windows[end][1]) for band in bands], "search") for end in BOX])))
    for attempt in range(2):
        jobs = []
        for end, found in middles.items():
            measured = sorted(band for band, _ in found)
            index = nearest_band([found[band, windows[end][1]] for band in measured], target_hz)
            if index == 0 and measured[0] > 0:
                more = range(max(measured[0] - BOX_REACH, 0), measured[0])
            elif index == len(measured) - 1 and measured[-1] < BANDS - 1:
                more = range(measured[-1] + 1, min(measured[-1] + BOX_REACH, BANDS - 1) + 1)
            else:
                continue
            jobs.append((end, [(band, windows[end][1]) for band in more], f"search{attempt + 1}"))
        for (end, _, _), found in zip(jobs, each(jobs)):
            middles[end].update(found)
    kept = sorted({searched(found, target_hz, windows[end][1])[0] for end, found in middles.items()})
    if holds is not None and set(holds) != set(BOX):
        raise ValueError(f"hold levels at {sorted(holds)}, not at the box's ends {sorted(BOX)}")
    ends = each([(end, [(band, level) for level in (windows[end][0], windows[end][2]) for band in kept], "lock")
                 for end in BOX])
    found = {end: {**middles[end], **tuning} for end, tuning in zip(BOX, ends)}
    if holds:
        # the training's KVCO is a difference of two frequencies a tenth apart, so these take the sweep's timing
        jobs = [(end, [(band, level) for level in holds[end] for band in kept], "kvco") for end in BOX]
        with_holds = each_timed(jobs)
        for end, tuning in zip(BOX, with_holds):
            found[end].update(tuning)
    return found


def box_margins(found, windows, target_hz=TARGET_HZ):
    """Lock margins between every two ends of the box, as rows, in percent of the locked frequency, with each end's
    own window (low, middle, high) from windows.

    At the end where it locks, the band is the one nearest the target at the window's middle, and the target sits
    halfway to the next band's middle frequency above or below, the worst error that the search leaves. With the
    band held, the margin at another end is the frequency left between the lock and the end of that end's window
    that the drift runs towards, negative when the window no longer reaches it.
    """
    if set(found) != set(BOX):
        raise ValueError(f"box ends {sorted(found)} are not {sorted(BOX)}")
    if set(windows) != set(BOX):
        raise ValueError(f"windows at {sorted(windows)}, not at the box's ends {sorted(BOX)}")
    for end, cases in found.items():
        values = numpy.array(list(cases.values()), dtype=float)
        if values.size == 0 or not numpy.all(numpy.isfinite(values) & (values > 0)):
            raise ValueError(f"box end {end}: no frequencies, or frequencies that are not positive")
        low, middle, high = windows[end]
        if not low < middle < high:
            raise ValueError(f"box end {end}: window {windows[end]} does not rise")

    def frequency(end, band, vctrl):
        if (band, vctrl) not in found[end]:
            raise ValueError(f"box end {end}: band {band} at {vctrl} V was not measured")
        return found[end][band, vctrl]

    locks = {}
    for end, cases in found.items():
        try:
            band, (lower, middle, upper) = searched(cases, target_hz, windows[end][1])
        except ValueError as problem:
            raise ValueError(f"box end {end}: {problem}") from None
        for side in (windows[end][0], windows[end][2]):
            frequency(end, band, side)
        locks[end] = (band, 0.5 * (lower + middle), 0.5 * (middle + upper))

    rows = []
    for start, (band, below, above) in locks.items():
        for stop in BOX:
            if stop == start:
                continue
            low, high = frequency(stop, band, windows[stop][0]), frequency(stop, band, windows[stop][2])
            if high <= low:
                raise ValueError(f"box end {stop}: band {band} does not rise with vctrl")
            bottom, top = 100 * (1 - low / below), 100 * (high / above - 1)
            rows.append({"from": start, "to": stop, "band": band, "bottom_pct": bottom, "top_pct": top,
                         "margin_pct": min(bottom, top)})
    return rows


def box_figures(rows):
    """Worst margins: temperature moved at a held supply, supply moved at a held temperature, and any move."""
    groups = {"drift_margin_temperature_pct": [row for row in rows if row["from"][0] == row["to"][0]],
              "drift_margin_supply_pct": [row for row in rows if row["from"][1] == row["to"][1]],
              "drift_margin_pct": rows}
    for name, chosen, count in zip(groups, groups.values(), (4, 4, 12)):
        if len(chosen) != count:
            raise ValueError(f"{name}: {len(chosen)} moves between the box's ends, not {count}")
    return {name: min(row["margin_pct"] for row in chosen) for name, chosen in groups.items()}


def box_holds(folder=None):
    """{(vdd, temp): (low, high)} of the hold levels at each end of the box."""
    folder = Path(folder or base_folder() / "drift_box") / "window"
    return {end: filter_holds({"vdd": end[0], "temp": end[1]}, folder) for end in BOX}


def box_codes(found, windows, holds, span_v, target_hz=TARGET_HZ):
    """The icp code that the training picks at each end of the box, as rows.

    At each end the band is the one the search keeps there, and KVCO is the training's own estimate: the
    frequency between that end's hold levels over span_v, the hold span characterised at the corner, which the
    training writes to hold_span.
    """
    if not (math.isfinite(span_v) and span_v > 0):
        raise ValueError(f"hold span {span_v!r} V is not positive")
    rows = []
    for end in BOX:
        if end not in found or end not in holds or end not in windows:
            raise ValueError(f"box end {end} has no frequencies, window or hold levels")
        band, _ = searched(found[end], target_hz, windows[end][1])
        low, high = holds[end]
        if (band, low) not in found[end] or (band, high) not in found[end]:
            raise ValueError(f"box end {end}: band {band} was not measured at the hold levels")
        kvco = (found[end][band, high] - found[end][band, low]) / span_v
        if not kvco > 0:
            raise ValueError(f"box end {end}: band {band} does not rise from hold low to hold high")
        code = host.icp_code(kvco)
        rows.append({"end": end, "band": band, "kvco_hz_per_v": kvco, "icp": code,
                     "spare": min(code, host.CODES - 1 - code)})
    return rows


def code_figures(rows):
    """Fewest spare codes on either side of the chosen one over the box, and the range of the training's KVCO."""
    if len(rows) != len(BOX):
        raise ValueError(f"{len(rows)} box ends with an icp code, not {len(BOX)}")
    kvcos = [row["kvco_hz_per_v"] for row in rows]
    return {"icp_spare_codes": min(row["spare"] for row in rows),
            "box_kvco_low_ghz_per_v": min(kvcos) / 1e9, "box_kvco_high_ghz_per_v": max(kvcos) / 1e9}


def write_box(found, rows, windows, folder):
    with open(Path(folder) / "drift_windows.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["vdd", "temp", "vctrl_low", "vctrl_middle", "vctrl_high"])
        for end, levels in windows.items():
            writer.writerow([*end, *levels])
    with open(Path(folder) / "drift_box.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["vdd", "temp", "band", "vctrl", "f_hz"])
        for end, cases in found.items():
            for (band, vctrl), hz in sorted(cases.items()):
                writer.writerow([*end, band, vctrl, f"{hz:.6e}"])
    with open(Path(folder) / "drift_margins.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["from_vdd", "from_temp", "to_vdd", "to_temp", "band", "bottom_pct", "top_pct", "margin_pct"])
        for row in rows:
            writer.writerow([*row["from"], *row["to"], row["band"], f"{row['bottom_pct']:.4f}", f"{row['top_pct']:.4f}",
                             f"{row['margin_pct']:.4f}"])


CLOCK_SAVES = ("v(ip)", "v(in)", "v(qp)", "v(qn)", "v(ckp)", "v(ckn)", "v(qclk)", "i(vvdd_ring)", "i(vvdd_buffer)",
               "i(vvdd_converter)")


def duty(time, signal, level, start):
    """Fraction of the whole periods from the first rising crossing after start that signal spends above level."""
    rising = measure.crossings(time, signal, level, "rising")
    falling = measure.crossings(time, signal, level, "falling")
    rising = rising[rising >= start]
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    return float(numpy.sum(falling - rising[:falling.size]) / (rising[-1] - rising[0]))


def edge_times(time, signal, start, low=0.2, high=0.8):
    """Slowest rise and slowest fall (s) from low to high of the swing after start, the swing taken between the
    trace's least and greatest value there. Every edge that crosses both levels after start counts."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or not numpy.all(numpy.isfinite(signal)):
        raise ValueError("edge times need matching finite traces")
    inside = time >= start
    if numpy.count_nonzero(inside) < 2:
        raise ValueError(f"no samples after {start:g} s")
    time, signal = time[inside], signal[inside]
    bottom, top = float(signal.min()), float(signal.max())
    if top - bottom < 1e-3:
        raise ValueError(f"a swing of {1e3 * (top - bottom):.3g} mV has no edges")
    lower, upper = bottom + low * (top - bottom), bottom + high * (top - bottom)

    def slowest(starts, ends):
        spans = [end - starts[starts < end][-1] for end in ends if (starts < end).any()]
        if len(spans) < 2:
            raise ValueError(f"{len(spans)} whole edges after {start:g} s, at least 2 needed")
        return max(spans)

    rise = slowest(measure.crossings(time, signal, lower, "rising"), measure.crossings(time, signal, upper, "rising"))
    fall = slowest(measure.crossings(time, signal, upper, "falling"), measure.crossings(time, signal, lower, "falling"))
    return rise, fall


def crossing_slopes(time, signal, start):
    """Least slope (V/s, as a magnitude) of a differential signal at its rising and at its falling zero crossings
    after start, each from the two samples around the crossing."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or not numpy.all(numpy.isfinite(signal)):
        raise ValueError("crossing slopes need matching finite traces")
    index = numpy.nonzero((numpy.sign(signal[:-1]) != numpy.sign(signal[1:])) & (time[:-1] >= start))[0]
    slopes = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    rising, falling = slopes[slopes > 0], -slopes[slopes < 0]
    if rising.size < 2 or falling.size < 2:
        raise ValueError(f"{rising.size} rising and {falling.size} falling crossings after {start:g} s, 2 of each needed")
    return float(rising.min()), float(falling.min())


def clocks(band, vctrl, folder=None, behavioural=(), step=1e-12, length=2.0e-9):
    """Levels, duty and phase of the clocks around the ring, with the whole divider, at one band and vctrl."""
    place = Path(folder or base_folder() / f"clocks{band}")
    os.environ["SPICE_USERINIT_DIR"] = spice.spiceinit()
    body = deck([(band, vctrl)], step, length, True, True, CLOCK_SAVES, behavioural)
    spice.run(body, place, place.name)
    time, columns = spice.read_table(place / "rings.txt")
    wave = dict(zip(CLOCK_SAVES, columns.T))
    start = START
    inside = time >= start
    vdd = spice.parameters()["vdd"]
    clock = wave["v(ckp)"] - wave["v(ckn)"]
    rising = measure.crossings(time, clock, 0.0, "rising")
    rising = rising[rising >= start]
    period = (rising[-1] - rising[0]) / (rising.size - 1)
    i_rising = measure.crossings(time, wave["v(ip)"] - wave["v(in)"], 0.0, "rising")
    q_rising = measure.crossings(time, wave["v(qp)"] - wave["v(qn)"], 0.0, "rising")
    i_rising = i_rising[i_rising >= start]
    lags = [(q_rising[q_rising > edge][0] - edge) for edge in i_rising[:-1]]
    whole = (time >= rising[0]) & (time <= rising[-1])
    figures = {"frequency_ghz": 1e-9 / period}
    for net in ("ckp", "ckn", "qclk", "ip", "qp"):
        trace = wave[f"v({net})"][inside]
        figures[f"{net}_high_v"] = float(trace.max())
        figures[f"{net}_low_v"] = float(trace.min())
        figures[f"{net}_swing_v"] = float(trace.max() - trace.min())
    figures["ck_duty_error_pct"] = 100 * (duty(time, clock, 0.0, start) - 0.5)
    middle = 0.5 * (figures["ckp_high_v"] + figures["ckp_low_v"])
    figures["ckp_duty_error_pct"] = 100 * (duty(time, wave["v(ckp)"], middle, start) - 0.5)
    figures["qclk_duty_error_pct"] = 100 * (duty(time, wave["v(qclk)"], 0.5 * vdd, start) - 0.5)
    for net in ("ckp", "ckn"):
        rise, fall = edge_times(time, wave[f"v({net})"], start)
        figures[f"{net}_rise_ps"], figures[f"{net}_fall_ps"] = 1e12 * rise, 1e12 * fall
    slopes = crossing_slopes(time, clock, start)
    figures["ck_slope_rise_mv_per_ps"], figures["ck_slope_fall_mv_per_ps"] = (1e-9 * slope for slope in slopes)
    figures["i_to_q_lag_ps"] = 1e12 * float(numpy.mean(lags))
    figures["i_to_q_lag_period"] = float(numpy.mean(lags)) / period
    for rail in ("ring", "buffer", "converter"):
        current = wave[f"i(vvdd_{rail})"]
        figures[f"{rail}_ma"] = 1e3 * float(numpy.trapezoid(current[whole], time[whole]) / (rising[-1] - rising[0]))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--wire", type=float, default=None, help="wire-load factor in place of the corner's")
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once, spice.pool_size() unless given")
    parser.add_argument("--drift", default=None, help="band,vctrl: a locked band against supply and temperature")
    parser.add_argument("--clocks", default=None, help="band,vctrl: clock levels, duty and currents in place of the sweep")
    parser.add_argument("--box", default=None, help="first,last: the drift margins of these bands in place of the sweep")
    args = parser.parse_args()
    if args.corner and "SIGNOFF_HEADER" not in os.environ:
        os.environ["SIGNOFF_CORNER"] = args.corner
    if args.wire is not None:
        CHANGES["wire"] = args.wire
    # the pool is sized first, because --out by hand stands in for $SIGNOFF_DIR, which would take it for signoff's
    args.workers = args.workers or spice.pool_size()
    if args.out and "SIGNOFF_DIR" not in os.environ:
        os.environ["SIGNOFF_DIR"] = str(Path(args.out).resolve())
    if args.drift:
        band, vctrl = args.drift.split(",")
        print("vdd temp f_locked_ghz f_low_ghz f_high_ghz vctrl_needed")
        for row in drift(int(band), float(vctrl)):
            print(" ".join(f"{value:.4f}" for value in row.values()))
        return
    if args.clocks:
        band, vctrl = args.clocks.split(",")
        for name, value in clocks(int(band), float(vctrl)).items():
            print(f"{name} = {value:.4f}")
        return

    if args.box:
        first, last = (int(band) for band in args.box.split(","))
        windows = box_windows()
        found = box_frequencies(list(range(first, last + 1)), windows, workers=args.workers)
        rows = box_margins(found, windows)
        place = base_folder()
        place.mkdir(parents=True, exist_ok=True)
        write_box(found, rows, windows, place)
        for end, levels in windows.items():
            print(*end, "window", *levels)
        for row in rows:
            print(*row["from"], *row["to"], row["band"], f"{row['bottom_pct']:.3f} {row['top_pct']:.3f}")
        for name, value in box_figures(rows).items():
            print(f"{name} = {value:.3f}")
        return

    low, middle, high = filter_window()
    ends = band_frequencies((low, high), workers=args.workers)
    place = base_folder()
    place.mkdir(parents=True, exist_ok=True)
    with open(place / "vco_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["band", f"f_hz_at_{low}_v", f"f_hz_at_{high}_v"])
        for band, (low, high) in enumerate(ends):
            writer.writerow([band, f"{low:.6e}", f"{high:.6e}"])
    every = [frequency for pair in ends for frequency in pair]
    lows = [low for low, _ in ends]
    steps = band_steps(lows) + band_steps([high for _, high in ends])
    tuning = [100 * (high / low - 1) for low, high in ends]
    print(f"f_low_ghz = {min(every) / 1e9:.4f}")
    print(f"f_high_ghz = {max(every) / 1e9:.4f}")
    print(f"hole_mhz = {widest_hole(ends) / 1e6:.2f}")
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"band_step_min_pct = {min(steps):.3f}")
    print(f"tuning_min_pct = {min(tuning):.3f}")
    print(f"window_middle_v = {middle:.4f}")

    windows = box_windows()
    holds = box_holds()
    own_holds = filter_holds()
    found = box_frequencies(box_bands(ends), windows, workers=args.workers, holds=holds)
    rows = box_margins(found, windows)
    write_box(found, rows, windows, place)
    for name, value in box_figures(rows).items():
        print(f"{name} = {value:.3f}")
    codes = box_codes(found, windows, holds, own_holds[1] - own_holds[0])
    for row in codes:
        print(f"# {row['end'][0]:g} V {row['end'][1]:g} C: band {row['band']}, KVCO "
              f"{row['kvco_hz_per_v'] / 1e9:.3f} GHz/V, icp {row['icp']}", file=sys.stderr)
    for name, value in code_figures(codes).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    spice.entry(main)
