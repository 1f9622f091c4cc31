"""Static phase error and gain of the Hogge detector and rotating charge pump, clocked by the ring and clock buffer.

The ring (vco with its stages, fed by the bias block as in the lane) runs at the band that the training's search
keeps at the filter's middle hold, with vctrl held at the window point, and the pump at the icp code that the
training's rule gives for its KVCO estimate (the frequency between the hold levels over their span in whole mV).
The clock buffer drives the four latches. The data reach the latches through the limiting amplifier, biased from
the bias block as in the lane and driven at the ctle's output level and swing. A pilot run with the data idle gives
the latch clock edges, and every run after it places the centre of each bit on one of those edges, less the
amplifier's delay from a short run of its own, so the data stay synchronous with the ring. The filter nodes are
held by ideal sources at the window point and the closed-loop common mode, and the pump's charge into them is
integrated over three clk_word cycles (48 ring UIs, one whole rotation), with a 1 ps step, a 4 ps maximum step,
Gear integration, a relative tolerance of 3e-3 and 1e12 ohm from every node to ground. A run that stalls with a
time step too small is run again with a 3 ps maximum step.

The ring and the detector carry the lane's loads, with its wiring and route capacitance. The ring's Q outputs drive
the clock converter (clock_to_cmos), whose qclk clocks the first divider and the L3 retimer, and L3 and L4 drive the
converters (cml_to_cmos) that end the reference pulses, on the bias block's outputs 17 and 18. The dividers are held
in reset, because a toggling divider stalls the 4 ps maximum step. Their clock inputs and buffers still switch with
qclk, but the chain past the first divider would stand still and is left out, as are the demultiplexers, which load
only the chain's and the converters' outputs.

The ring's simulated period depends on the time steps (127.2 ps at an 8 ps maximum step, 125.4 ps at 2 ps, tt), and
the data's switching changes the steps, so the pilot places the data only to within some ps. Each run measures
the offset of its own data crossings from the middle of its own latch clock edges, and the phase error is taken
against that offset.

The common mode is the one at which the pump's common-mode charge vanishes, as the closed loop settles, found from
two held levels 2 mV apart. The feedback's gain is high, so its 3 sigma offset (pairs, load and tails) moves the
common mode by that offset, and every held level runs with its pairs at the offset that balances them there: a
level held away from that balance saturates the feedback, which the closed loop never does. At each end of the
window the seeds run on the side of that spread that the drawn circuit finds worse. A seed's own mismatch in the
feedback's pairs, tails and load would leave it saturated at the held level, so those devices stay drawn and the
pairs take the whole offset.

The charge is linear in the data phase over a few ps and its slope changes by under 1 % across the window, so the
slope is taken once, from the drawn circuit at the window's middle at -4 and +4 ps, and each seed's zero-charge
phase is its charge over that slope. The charge balanced includes the loop filter's own leakage with its hold
released, from a DC run of the filter at each run's held levels, integrated over the same window.

The seeds draw mismatch in the latches, the XORs, the pump and the clock buffer's pairs. Transition density 1/2
runs at every window point. Density 1/8 (runs of seven and nine, one transition on each half-rate sampler) runs
at its own closed-loop common mode, on the side of the spread that the drawn circuit finds worse there, with
every seed at the window's end where the drawn circuit's error is larger. It runs at the corner's own wire load
only, because it enlarges the pump's and the filter's own terms and the route loads leave those alone.

The sign-off run is the short fixed-seed mismatch run: SEEDS seeds at each window point, judged on the worst seed
and on the mean plus three standard deviations of the seeds at each point. The longer sweep (make pdcp-seeds,
benches/pdcp_sweep.py) runs 16 seeds at the six corners and wire loads and keeps its results in doc/pdcp_seeds.md.
"""

import argparse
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
import pump_cm  # noqa: E402
from sim import spice  # noqa: E402
from training import host  # noqa: E402
import vco  # noqa: E402

UI = 125e-12
CLOCK_PERIOD = 2 * UI
WORD_BITS = 16
ROTATION_WORDS = 3
EDGE = 25e-12
SOURCE_OHMS = 50
SWING = 0.3
# the limiting amplifier's input at the ctle's output, 1 mA into 175 ohm a side and a 0.38 Vppd eye (tt)
CTLE_DROP = 0.175
CTLE_SWING = 0.19
SEEDS = 8
DEVICE_SIGMA = 0.010 / numpy.sqrt(2)
BUFFER_DRAWN = ("Nbias", "Ntail_first", "Ntail")
PATTERNS = {"half": [1, 2, 3, 1, 2, 3, 2, 2], "eighth": [7, 9]}
DENSITY = {"half": 1 / 2, "eighth": 1 / 8}
ENDS = ("low", "high")
EIGHTH = ("end", "both", "none")
WINDOW = {"low": 0.25, "middle": 0.35, "high": 0.45}
PROBE_PS = (-4.0, 4.0)
DATA_START = 0.5e-9
START = 1.2e-9
# the window's ends move the ring by up to 12% from 4 GHz, so the pilot runs long enough for a ring 20% slow
PILOT_STOP = START + (ROTATION_WORDS * WORD_BITS + 8) * UI * 1.25
STEP = 1e-12
MAX_STEP = 4e-12
RETRY_STEP = 3e-12
VCTRL_OHMS = 1000
CM_PROBE = 0.002

CODES = range(8)

# lane bias outputs: the limiting amplifier's two stages, latches L1 to L4, the XORs, the pump, the ring's four
# stages, the clock buffer, the clock's converter and the converters after L3 and L4
BIAS_PINS = {1: "bias_la0", 2: "bias_la1", 3: "bias0", 4: "bias1", 5: "bias2", 6: "bias3", 7: "bias4", 8: "bias5",
             9: "bias_pump", 11: "bias_ring0", 12: "bias_ring1", 13: "bias_ring2", 14: "bias_ring3", 15: "bias_buffer",
             16: "bias_converter", 17: "bias_d3", 18: "bias_d4"}


def chosen_code(kvco_hz_per_v):
    """icp code that the training picks for the ring's KVCO."""
    return host.icp_code(kvco_hz_per_v)


def pattern(density="half"):
    """One word of the density's runs, starting low.

    The integration window holds three words, one whole rotation, so every role of the pump sees the same bits.
    The transitions must split evenly between the two half-rate samplers, and bits 3 to 5 must be one run,
    because the window opens there.
    """
    bits, level = [], 0
    for run in PATTERNS[density]:
        bits += [level] * run
        level = 1 - level
    if len(bits) != WORD_BITS:
        raise ValueError(f"{density} pattern has {len(bits)} bits, not one word of {WORD_BITS}")
    into = [k for k in range(WORD_BITS) if bits[k] != bits[k - 1]]
    if len(into) != round(WORD_BITS * DENSITY[density]):
        raise ValueError(f"{density} pattern has {len(into)} transitions a word")
    if sum(k % 2 for k in into) * 2 != len(into):
        raise ValueError(f"{density} pattern's transitions do not split evenly between the two samplers")
    if len(set(bits[3:6])) != 1:
        raise ValueError(f"{density} pattern switches where the integration window opens")
    return bits


def transitions(density):
    """Transitions in the integration window."""
    bits = pattern(density)
    return ROTATION_WORDS * sum(bits[k] != bits[k - 1] for k in range(WORD_BITS))


# arithmetic

def zero_charge_phase(charge, rate, half_period, offset=0.0):
    """Phase from the eye centre, in UI, at which the net charge would vanish, from the charge at a measured data
    offset (s, positive for late data) and its slope in C/s (negative, since a later data edge lowers vctrl)."""
    return (offset - charge / rate) / half_period


def balanced(charge, leakage, window_s):
    """Net charge that the zero-charge phase balances: the pump's over the window and the filter's differential
    leakage (A, into outp less into outn) over the same window."""
    if not (numpy.isfinite(charge) and numpy.isfinite(leakage) and window_s > 0):
        raise ValueError(f"charge {charge}, leakage {leakage} over {window_s} s")
    return charge + leakage * window_s


def delay(scheduled, found):
    """Mean delay (s) from each scheduled crossing to the one found after it and before the next scheduled one.

    Each interval must hold exactly one crossing found, and the last is closed a UI after its crossing.
    """
    scheduled = numpy.sort(numpy.asarray(scheduled, dtype=float))
    found = numpy.asarray(found, dtype=float)
    if scheduled.size < 2 or not numpy.all(numpy.isfinite(found)):
        raise spice.SimulationError(f"{scheduled.size} scheduled crossings, or garbled crossings found")
    closes = numpy.append(scheduled[1:], scheduled[-1] + UI)
    delays = []
    for opens, close in zip(scheduled, closes):
        inside = found[(found > opens) & (found <= close)]
        if inside.size != 1:
            raise spice.SimulationError(f"{inside.size} crossings between {opens * 1e12:.1f} and {close * 1e12:.1f} ps")
        delays.append(inside[0] - opens)
    return float(numpy.mean(delays))


def charge_rate(charges, shifts):
    """Change of net charge with data shift, in C/s, from two runs."""
    if shifts[1] == shifts[0]:
        raise ValueError("the two data shifts must differ")
    return (charges[1] - charges[0]) / (shifts[1] - shifts[0])


def slope(charges, shifts):
    """Change of net charge with data shift, which must be negative (a later data edge lowers vctrl)."""
    value = charge_rate(charges, shifts)
    if not value < 0:
        raise spice.SimulationError(f"net charge does not fall as the data moves later (slope {value:.3g})")
    return value


def gain_per_radian(charges, shifts, window_s, clock_period):
    """Mean differential current per radian of the clock, positive when early data raise vctrl.

    charges are the net charges (into outp less into outn) at the data offsets in shifts. The differential current of the
    filter's transimpedance is pushed into outp and pulled from outn, so it is half the net current. A detector or
    pump that drives the filter the wrong way gives a negative gain, which the model bench's detector_gain row judges.
    """
    return -charge_rate(charges, shifts) / 2 / window_s * clock_period / (2 * numpy.pi)


def worst(errors):
    """(point, seed, error) of the largest magnitude in {point: [error of each seed]}."""
    found = None
    for point, values in errors.items():
        for seed, error in enumerate(values):
            if not numpy.isfinite(error):
                raise ValueError(f"phase error of seed {seed} at {point} is not finite")
            if found is None or abs(error) > abs(found[2]):
                found = (point, seed, error)
    if found is None:
        raise ValueError("no phase errors")
    return found


def three_sigma(errors):
    """(point, |mean| + 3 standard deviations) of the point where that bound is largest, over {point: [errors]}.

    The standard deviation is the sample's (n - 1), so at least three seeds a point are needed.
    """
    found = None
    for point, values in errors.items():
        values = numpy.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 3 or not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"{point}: three sigma needs three or more finite phase errors, not {values.tolist()}")
        bound = float(abs(values.mean()) + 3 * values.std(ddof=1))
        if found is None or bound > found[1]:
            found = (point, bound)
    if found is None:
        raise ValueError("no phase errors")
    return found


def settled_common(levels, charges):
    """Common mode at which the common-mode charge (into outp plus into outn) vanishes, from two held levels."""
    rate = (charges[1] - charges[0]) / (levels[1] - levels[0])
    if not rate < 0:
        raise spice.SimulationError(f"common-mode charge does not fall as the common mode rises (slope {rate:.3g})")
    return levels[0] - charges[0] / rate, rate


def alignment(time_s, clock, data, start, stop):
    """Mean and spread (s) of the data crossings' offsets from the middle of the latch clock edges around them,
    over the crossings from start to stop, positive for late data."""
    edges = measure.crossings(time_s, clock, 0.0, "both")
    found = measure.crossings(time_s, data, 0.0, "both")
    found = found[(found > start) & (found < stop)]
    if found.size < 4 or edges.size < 2:
        raise spice.SimulationError(f"{found.size} data crossings and {edges.size} clock edges in the window")
    after = numpy.searchsorted(edges, found)
    if after.min() < 1 or after.max() >= edges.size:
        raise spice.SimulationError("data crossings outside the latch clock edges")
    offsets = found - 0.5 * (edges[after - 1] + edges[after])
    return float(numpy.mean(offsets)), float(numpy.ptp(offsets))


def charges_from(log, name):
    """(into outp, into outn) in coulombs from a run's log."""
    found = spice.values(log)
    if "charge_p" not in found or "charge_n" not in found:
        raise spice.SimulationError(f"{name}: charge not measured")
    return found["charge_p"], found["charge_n"]


# circuit

def cells():
    """Subcircuit texts of the cells that the include lines of spice.netlist() name."""
    found = {}
    for path in re.findall(r'^\.include\s+"?([^"\n]+)"?', spice.netlist(), re.M):
        if Path(path).exists():
            found.update(spice.subcircuits(Path(path).read_text()))
    for name in ("hogge_pd", "hogge_latch", "hogge_xor", "charge_pump", "vco", "vco_stage", "clock_buffer", "la",
                 "la_stage", "bias", "clock_to_cmos", "cml_to_cmos", "divider", "clock_retimer"):
        if name not in found:
            raise spice.SimulationError(f"cell {name} is not in the netlist")
    return found


def mismatched(text, name, generator, shifts=None):
    """Copy of a subcircuit renamed to name, with a drawn delvtrand on every device line (generator) and the
    devices named in shifts set to their own shift."""
    lines = text.split("\n")
    lines[0] = re.sub(r"(?i)^(\.subckt\s+)\S+", lambda match: match.group(1) + name, lines[0])
    for index, line in enumerate(lines):
        device = re.match(r"(?i)^(N\S*)\s", line)
        if not device:
            continue
        if generator is not None:
            shift = generator.normal(0.0, DEVICE_SIGMA)
        if shifts and device.group(1) in shifts:
            shift = shifts[device.group(1)]
        elif generator is None:
            continue
        body, _, comment = line.partition("$")
        lines[index] = f"{body.rstrip()} delvtrand={shift:.6f}" + (f" ${comment}" if comment else "")
    return "\n".join(lines)


def cmfb_offset(volts):
    """Threshold shifts that give both common-mode feedback pairs the input offset that moves the settled common
    mode by volts.

    A positive delvtrand lowers an nmos threshold in these models, so a sense device shifted by +v/2 against its
    reference's -v/2 settles the common mode v lower (held pump runs at tt). The sense devices therefore take
    -volts/2.
    """
    pairs = {"Ncmfb_sense_p": -volts / 2, "Ncmfb_sense_n": -volts / 2,
             "Ncmfb_reference_p": volts / 2, "Ncmfb_reference_n": volts / 2}
    # the load and tails, with every device of their stacks, move the level too, so a seed keeps them drawn and
    # the pairs carry the whole offset
    kept = re.findall(r"(?im)^(Ncmfb_(?:tail|diode|mirror)\S*)\s", cells()["charge_pump"])
    if not {"Ncmfb_tail_p", "Ncmfb_tail_n", "Ncmfb_diode", "Ncmfb_mirror"} <= set(kept):
        raise spice.SimulationError("the pump's common-mode feedback tails and load were not found")
    return pairs | {name: 0.0 for name in kept}


def circuit(seed, offset=0.0):
    """The detector, the pump and the clock buffer with seed's mismatch, and the common-mode feedback pairs at an
    input offset of offset; seed None keeps the rest as drawn."""
    found = cells()
    # the legs and flip-flops written out in place, so that every device of the pump draws its own mismatch in the
    # order of the pump's lines
    found["charge_pump"] = spice.flatten(found, "charge_pump")
    generator = numpy.random.default_rng(seed) if seed is not None else None

    def copy(cell, name, shifts=None):
        return mismatched(found[cell], name, generator, shifts)

    parent = found["hogge_pd"]
    parts = []
    for instance, cell in re.findall(r"(?im)^X(\S+)\s.*\s(hogge_latch|hogge_xor)\s*$", parent):
        parts.append(copy(cell, f"{cell}_{instance}"))
        parent = re.sub(rf"(?im)^(X{instance}\s.*\s){cell}\s*$", lambda match: match.group(1) + f"{cell}_{instance}", parent)
    parent = re.sub(r"(?i)^(\.subckt\s+)hogge_pd", r"\1hogge_pd_drawn", parent, count=1)
    if len(parts) != 6:
        raise spice.SimulationError("hogge_pd should hold four latches and two XORs")
    parts.append(parent)
    shifts = cmfb_offset(offset) if offset or seed is not None else None
    parts.append(copy("charge_pump", "charge_pump_drawn", shifts))
    # drawn after the pump, so the latches, XORs and pump keep the draws they had before the buffer took any.
    # Only the buffer's pairs take theirs, because a mismatched tail or mirror changes the current and with it the
    # ring's load, which moved the ring's period by 0.4% from the pilot's (ss).
    kept = {name: 0.0 for name in BUFFER_DRAWN} if seed is not None else None
    parts.append(copy("clock_buffer", "clock_buffer_drawn", kept))
    return "\n".join(parts) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{when * 1e12:.3f}p {value:.4f}" for when, value in points) + ")"


def switching(edges, shift, density="half"):
    """(first bit, [(time, new bit)]) of the pattern with each bit centred on one latch clock edge, plus shift.

    The pattern starts with the first edge after START, so its words line up with the word clock.
    """
    bits = pattern(density)
    first = int(numpy.searchsorted(edges, START))
    begin = max(1, int(numpy.searchsorted(edges, DATA_START)))
    level = bits[(begin - 1 - first) % WORD_BITS]
    found, previous = [], level
    for index in range(begin, len(edges)):
        bit = bits[(index - first) % WORD_BITS]
        if bit != previous:
            found.append((0.5 * (edges[index - 1] + edges[index]) + shift, bit))
            previous = bit
    return level, found


def data_source(vdd, edges, shift, density="half"):
    """The pattern at the ctle's output level and swing through 50 ohm into cp and cn, with 25 ps edges.

    edges None holds the data idle, as the pilot needs.
    """
    middle = vdd - CTLE_DROP
    high, low = middle + CTLE_SWING / 2, middle - CTLE_SWING / 2
    if edges is None:
        levels = [(0.0, high)]
    else:
        level, found = switching(edges, shift, density)
        levels = [(0.0, high if level else low)]
        for when, bit in found:
            levels += [(when - EDGE / 2, low if bit else high), (when + EDGE / 2, high if bit else low)]
    points_p = levels
    points_n = [(when, high + low - value) for when, value in levels]
    return (f"Vdata_p data_source_p 0 {pwl(points_p)}\nRdata_p data_source_p cp {SOURCE_OHMS}\n"
            f"Vdata_n data_source_n 0 {pwl(points_n)}\nRdata_n data_source_n cn {SOURCE_OHMS}\n")


def word_clock(vdd, edges):
    """500 MHz CMOS word clock through 200 ohm, rising half a UI before every 16th latch clock edge from START, as
    the divider chain would; a nominal 2 ns clock for the pilot."""
    if edges is None:
        return (f"Vword word_source 0 pulse(0 {vdd:.4f} {START * 1e12 - UI * 0.5e12:.1f}p 20p 20p 980p 2000p)\n"
                "Rword word_source clk 200\n")
    first = int(numpy.searchsorted(edges, START))
    points = [(0.0, 0.0)]
    for index in range(first % WORD_BITS, len(edges) - WORD_BITS // 2, WORD_BITS):
        rise = edges[index] - UI / 2
        fall = edges[index + WORD_BITS // 2] - UI / 2
        if rise > 20e-12:
            points += [(rise - 10e-12, 0.0), (rise + 10e-12, vdd), (fall - 10e-12, vdd), (fall + 10e-12, 0.0)]
    return f"Vword word_source 0 {pwl(points)}\nRword word_source clk 200\n"


def lane_loads():
    """The first divider and the retimer on qclk, held in reset, and the converters on L3's and L4's outputs.

    A toggling divider stalled the 4 ps maximum step (timestep too small within 1.1 to 3.5 ns at 4 and 3 ps, tt).
    """
    return ("Vreset reset_source 0 {vdd}\nRreset reset_source div_reset 1k\n"
            "xdiv1 qclk div_reset c2 c2b vdd 0 divider\nxrt3 qclk c2 c2_l3 vdd 0 clock_retimer\n"
            "xc3 d3p d3n bias_d3 d3 vdd 0 cml_to_cmos\nxc4 d4p d4n bias_d4 d4 vdd 0 cml_to_cmos\n")


def header(wire=None):
    return spice.header(**({"wire": wire} if wire else {}))


def deck(setup, seed, point, shift, held, edges, stop, code, offset=0.0, max_step=MAX_STEP, pilot=False,
         density="half"):
    """One run: ring, clock buffer, limiting amplifier, detector and pump, the filter nodes held at (outp, outn).

    The source leads by the limiting amplifier's delay (setup["lead"]), so the data reach the latches near the
    middle of the clock edges.
    """
    vdd = spice.parameters()["vdd"]
    plus, minus = held
    band = setup["band"]
    role = {"xcp.role0": vdd, "xcp.role1": 0, "xcp.role2": 0, "xcp.role_bar0": 0, "xcp.role_bar1": vdd,
            "xcp.role_bar2": vdd, "xcp.ring0_s1": 0, "xcp.ring1_s1": vdd, "xcp.ring2_s1": vdd}
    # the retimer's latches hold the first divider's q, low in reset
    retimer = {"xrt3.m": 0, "xrt3.mn": vdd, "xrt3.s": vdd, "xrt3.sn": 0}
    state = {**vco.ring_nodes("xvco", vdd), **role, **retimer}
    controls = {f"band{bit}": band >> bit & 1 for bit in range(5)} | {f"icp{bit}": code >> bit & 1 for bit in range(3)}
    if pilot:
        control = f"wrdata clock.txt v(ckp)-v(ckn)\n"
    else:
        opens, closes = setup["window"][point]
        control = (f"meas tran charge_p integ i(vhold_p) from={opens * 1e12:.3f}p to={closes * 1e12:.3f}p\n"
                   f"meas tran charge_n integ i(vhold_n) from={opens * 1e12:.3f}p to={closes * 1e12:.3f}p\n"
                   "wrdata align.txt v(ckp)-v(ckn) v(dp)-v(dn)\n")
    return (header(setup["wire"]) + spice.netlist() + circuit(seed, offset) +
            "Vsupply vdd 0 {vdd}\n" + spice.bias_block(BIAS_PINS) +
            "".join(f"V{name} {name} 0 {{{'vdd' if level else 0}}}\n" for name, level in controls.items()) +
            f"Vcontrol control_source 0 {setup['levels'][point]:.4f}\nRcontrol control_source vctrl {VCTRL_OHMS}\n"
            "xvco vctrl band0 band1 band2 band3 band4 bias_ring0 bias_ring1 bias_ring2 bias_ring3 ip in qp qn vdd 0 vco\n"
            "xckb ip in bias_buffer ckp ckn vdd 0 clock_buffer_drawn\n"
            "xqc qp qn bias_converter qclk vdd 0 clock_to_cmos\n" + lane_loads() +
            data_source(vdd, None if pilot else edges, shift - setup.get("lead", 0.0), density) +
            "xla cp cn bias_la0 bias_la1 dp dn vdd 0 la\n" + word_clock(vdd, None if pilot else edges) +
            f"Vhold_p outp 0 {plus:.5f}\nVhold_n outn 0 {minus:.5f}\n"
            "Venable enable 0 {vdd}\nVfup fup 0 0\nVfdn fdn 0 0\n"
            "xpd dp dn ckp ckn bias0 bias1 bias2 bias3 bias4 bias5 errp errn refp refn d3p d3n d4p d4n vdd 0 hogge_pd_drawn\n"
            "xcp errp errn refp refn fup fdn enable icp0 icp1 icp2 clk bias_pump outp outn vdd 0 charge_pump_drawn\n"
            # route as in the lane
            "Cvctrl vctrl 0 {0.2f*40*wire*cscale}\nCip ip 0 {0.2f*20*wire*cscale}\nCin in 0 {0.2f*20*wire*cscale}\n"
            "Cqp qp 0 {0.2f*20*wire*cscale}\nCqn qn 0 {0.2f*20*wire*cscale}\nCqclk qclk 0 {0.2f*10*wire*cscale}\n"
            "Cc2 c2 0 {0.2f*10*wire*cscale}\nCc2_l3 c2_l3 0 {0.2f*30*wire*cscale}\n"
            "Cd3 d3 0 {0.2f*20*wire*cscale}\nCd4 d4 0 {0.2f*20*wire*cscale}\n"
            "Cckp ckp 0 {0.2f*40*wire*cscale}\nCckn ckn 0 {0.2f*40*wire*cscale}\n"
            "Ccp cp 0 {0.2f*15*wire*cscale}\nCcn cn 0 {0.2f*15*wire*cscale}\n"
            "Cdp dp 0 {0.2f*30*wire*cscale}\nCdn dn 0 {0.2f*30*wire*cscale}\n"
            f"{pump_cm.detector_route()}"
            "Cd3p d3p 0 {0.2f*20*wire*cscale}\nCd3n d3n 0 {0.2f*20*wire*cscale}\n"
            "Cd4p d4p 0 {0.2f*20*wire*cscale}\nCd4n d4n 0 {0.2f*20*wire*cscale}\n"
            ".ic " + " ".join(f"v({node})={volts:.5f}" for node, volts in state.items()) + "\n"
            # with the divider and retimer in, the operating point of a seed at tt with doubled wire loads failed
            # through gmin and source stepping, and the shunt lets gmin stepping through
            ".option method=gear reltol=3e-3 klu rshunt=1e12\n"
            ".control\n"
            f"tran {STEP * 1e12:.2f}p {stop * 1e12:.1f}p 0 {max_step * 1e12:.2f}p\n" + control +
            f"echo {spice.DONE}\n.endc\n")


def simulate(folder, name, *arguments, **options):
    """Run a deck, once more at a finer maximum step if gear stalls on a clk edge."""
    try:
        return spice.run(deck(*arguments, **options), folder, name)
    except spice.SimulationError as error:
        # gear can stall on a clk edge, and a finer maximum step gets past it
        if "timestep too small" not in str(error).lower():
            raise
        return spice.run(deck(*arguments, **options, max_step=RETRY_STEP), folder, name + "_fine")


# setup

def control_window(folder):
    """{"low", "middle", "high"} vctrl of the window where the drawn filter puts it at the corner's supply."""
    return dict(zip(WINDOW, vco.filter_window(folder=Path(folder) / "window")))


def ring_setup(folder, wire=None, levels=None):
    """Band and KVCO as the training finds them on the vco bench's loaded ring, with the window's levels
    (control_window() unless given) for the runs.

    The band is the search's at the filter's middle hold, and KVCO is the training's own estimate, the frequency
    between hold low and hold high over their span in whole millivolts, as the hold_span register takes it, so
    that the icp rule sees the input that the training gives it.
    """
    if wire:
        vco.CHANGES["wire"] = wire
    levels = dict(levels or control_window(folder))
    if set(levels) != set(WINDOW) or not levels["low"] < levels["middle"] < levels["high"]:
        raise ValueError(f"window levels {levels} are not a low, middle and high vctrl")
    holds = loop_filter.hold_levels(loop_filter.held(folder=Path(folder) / "hold"))
    span = round(1e3 * (holds["high"] - holds["low"])) / 1e3
    if not span > 0:
        raise ValueError(f"hold levels {holds} do not rise from low to high")
    band = vco.middle_band(folder=Path(folder) / "band", level=holds["middle"])
    low, high = vco.simulate([(band, holds["low"]), (band, holds["high"])], Path(folder) / "kvco")
    kvco = (high - low) / span
    if not kvco > 0:
        raise spice.SimulationError(f"band {band}: the ring does not speed up from hold low to hold high")
    return {"band": band, "kvco_hz_per_v": kvco, "wire": wire, "levels": levels, "holds": holds}


def differences(folder, wire=None, levels=WINDOW):
    """outp - outn that gives each window point's vctrl (levels) through the filter's buffer."""
    difference, control = loop_filter.relation(wire=wire, folder=Path(folder) / "filter")
    if not numpy.all(numpy.diff(control) > 0):
        raise spice.SimulationError("vctrl is not monotonic in the filter's differential voltage")
    found = {}
    for point, vctrl in levels.items():
        if not control[0] <= vctrl <= control[-1]:
            raise ValueError(f"vctrl {vctrl} V is outside {control[0]:.3f} to {control[-1]:.3f} V")
        found[point] = float(numpy.interp(vctrl, control, difference))
    return found


def held(common, difference):
    return common + difference / 2, common - difference / 2


def la_lead(folder, setup):
    """Delay (s) from the source's crossings to the latch inputs' (dp - dn), through the limiting amplifier into the
    drawn detector with its clock held, for the density 1/2 pattern on a 125 ps grid."""
    vdd = spice.parameters()["vdd"]
    edges = numpy.arange(1, 41) * UI
    _, found = switching(edges, 0.0)
    scheduled = [when for when, _ in found if 1e-9 < when < edges[-2]]
    pins = {out: name for out, name in BIAS_PINS.items() if out <= 8}
    body = (header(setup["wire"]) + spice.netlist() + "Vsupply vdd 0 {vdd}\n" + spice.bias_block(pins) +
            data_source(vdd, edges, 0.0) + "xla cp cn bias_la0 bias_la1 dp dn vdd 0 la\n"
            f"Vckp ckp 0 {vdd:.4f}\nVckn ckn 0 {vdd - 0.39:.4f}\n"
            "xpd dp dn ckp ckn bias0 bias1 bias2 bias3 bias4 bias5 errp errn refp refn d3p d3n d4p d4n vdd 0 hogge_pd\n"
            "Ccp cp 0 {0.2f*15*wire*cscale}\nCcn cn 0 {0.2f*15*wire*cscale}\n"
            "Cdp dp 0 {0.2f*30*wire*cscale}\nCdn dn 0 {0.2f*30*wire*cscale}\n"
            ".option method=gear reltol=1e-3\n.control\n"
            f"tran {STEP * 1e12:.2f}p {edges[-1] * 1e12:.1f}p 0 {STEP * 1e12:.2f}p\n"
            f"wrdata la.txt v(dp)-v(dn)\necho {spice.DONE}\n.endc\n")
    spice.run(body, folder, "la")
    time_s, columns = spice.read_table(Path(folder) / "la.txt")
    crossings = measure.crossings(time_s, columns[:, 0], 0.0, "both")
    return delay(scheduled, crossings[crossings > scheduled[0]])


def filter_leakage(folder, levels, wire=None):
    """{name: (into outp, into outn)} in A from the filter with its hold released, its outputs held at each
    (outp, outn) of levels, at the corner's temperature."""
    names = list(levels)
    if not names:
        raise ValueError("no held levels for the leakage")
    steps = ""
    for index, name in enumerate(names):
        plus, minus = levels[name]
        steps += (f"alter vhold_p dc={plus:.5f}\nalter vhold_n dc={minus:.5f}\nop\n"
                  f"let leak_p{index} = i(vhold_p)\nlet leak_n{index} = i(vhold_n)\nprint leak_p{index}\nprint leak_n{index}\n")
    body = (header(wire) + spice.netlist() + "Vsupply vdd 0 {vdd}\n" + spice.bias_block({10: "bias_filter"}) +
            "Vhold0 hold0 0 0\nVhold1 hold1 0 0\nVhold_p outp 0 0\nVhold_n outn 0 0\n"
            "xlf outp outn hold0 hold1 bias_filter vctrl vdd 0 loop_filter\n" + loop_filter.VCO_LOAD +
            ".control\n" + steps + f"echo {spice.DONE}\n.endc\n")
    return leakage_from(spice.run(body, folder, "leakage"), names)


def leakage_from(log, names):
    """{name: (into outp, into outn)} of a leakage run's log, in the order of names."""
    found = spice.values(log)
    currents = {}
    for index, name in enumerate(names):
        pair = (found.get(f"leak_p{index}"), found.get(f"leak_n{index}"))
        if not all(value is not None and numpy.isfinite(value) for value in pair):
            raise spice.SimulationError(f"filter leakage at {name} not measured")
        currents[name] = pair
    return currents


def latch_edges(folder, setup, point, code):
    """Latch clock edges (both directions of ckp - ckn) of a pilot run with the data idle."""
    place = Path(folder) / f"pilot_{point}"
    vdd = spice.parameters()["vdd"]
    common = loop_filter.common_mode(vdd)
    simulate(place, "pilot", setup, None, point, 0.0, (common, common), None, PILOT_STOP, code, pilot=True)
    time_s, columns = spice.read_table(place / "clock.txt")
    edges = measure.crossings(time_s, columns[:, 0], 0.0, "both")
    edges = edges[edges > DATA_START - 2 * UI]
    first = int(numpy.searchsorted(edges, START))
    if first == 0 or len(edges) < first + ROTATION_WORDS * WORD_BITS + 7:
        raise spice.SimulationError(f"{place}: the latch clock gave {len(edges)} edges, too few for a whole rotation")
    half = numpy.diff(edges[first:first + ROTATION_WORDS * WORD_BITS + 6])
    if numpy.ptp(half) > 0.2 * numpy.mean(half):
        raise spice.SimulationError(f"{place}: latch clock half periods from {half.min() * 1e12:.1f} to {half.max() * 1e12:.1f} ps")
    return edges


def timing(edges):
    """(start, stop, mean half period) of the integration over 48 latch clock edges.

    The window opens three quarters of the way from the fifth to the sixth edge after START, in the middle of the
    pattern's first run of three bits, where no error or reference pulse is on, so a clock that drifts a few ps
    from the pilot's cuts no pulse.
    """
    first = int(numpy.searchsorted(edges, START)) + 4
    last = first + ROTATION_WORDS * WORD_BITS
    half = (edges[last] - edges[first]) / (last - first)
    return float(edges[first] + 0.75 * half), float(edges[last] + 0.75 * half), float(half)


def pool(jobs):
    return ThreadPoolExecutor(max_workers=jobs or spice.pool_size())


def charge_runs(folder, setup, cases, edges, code, jobs):
    """(net charge, common charge, data offset) of (name, seed, point, shift, held, offset) cases, or of cases
    that go on with their pattern's density and then their own icp code.

    The data offset is measured in the run itself, because the ring's edges move by up to tens of ps from the
    pilot's once the data switch the latches and the time steps change.
    """
    def one(case):
        name, seed, point, shift, levels, offset, *rest = case
        density = rest[0] if rest else "half"
        place = Path(folder) / name
        plus, minus = charges_from(simulate(place, name, setup, seed, point, shift, levels, edges[point],
                                            setup["stop_run"][point], rest[1] if len(rest) > 1 else code, offset,
                                            density=density), name)
        time_s, columns = spice.read_table(place / "align.txt")
        mean, spread = alignment(time_s, columns[:, 0], columns[:, 1], *setup["window"][point])
        if spread > 0.2 * setup["half"][point]:
            raise spice.SimulationError(f"{name}: data offsets spread over {spread * 1e12:.1f} ps in the window")
        return plus - minus, plus + minus, mean

    with pool(jobs) as workers:
        return list(workers.map(one, cases))


def prepare(folder, setup, points, code, jobs):
    """Pilot edges and integration windows for the window points."""
    with pool(jobs) as workers:
        found = dict(zip(points, workers.map(lambda point: latch_edges(folder, setup, point, code), points)))
    setup["stop_run"], setup["half"], setup["window"] = {}, {}, {}
    for point, edges in found.items():
        start, stop, half = timing(edges)
        setup["stop_run"][point] = stop + 30e-12
        setup["half"][point] = half
        setup["window"][point] = (start, stop)
    return found


# detector gain, for the characterisation

def unit_currents(folder, codes=CODES, wire=None):
    """Unit current of each code: half of the current that the two error legs sink from outn once errp goes high,
    from short runs with the rotation set in its first state and the filter nodes at the common mode.

    The rotation's flip-flops leave the operating point singular, so each code gets a 100 ps run from .ic in place
    of an op.
    """
    vdd = spice.parameters()["vdd"]
    common = vdd * loop_filter.COMMON_MODE
    low = vdd - SWING
    steps = ""
    for code in codes:
        steps += "".join(f"alter vicp{bit} dc={vdd if code >> bit & 1 else 0}\n" for bit in range(3))
        steps += ("tran 1p 100p\nmeas tran idle avg i(vhold_n) from=20p to=40p\n"
                  f"meas tran active avg i(vhold_n) from=80p to=100p\nlet unit{code} = (idle - active) / 2\nprint unit{code}\n")
    role = {"xcp.role0": vdd, "xcp.role1": 0, "xcp.role2": 0, "xcp.role_bar0": 0, "xcp.role_bar1": vdd,
            "xcp.role_bar2": vdd, "xcp.ring0_s1": 0, "xcp.ring1_s1": vdd, "xcp.ring2_s1": vdd}
    # the flattened pump keeps the rotation's nets at the names that .ic sets
    flat = re.sub(r"(?i)^\.subckt\s+charge_pump\b", ".subckt charge_pump_flat", spice.flatten(cells(), "charge_pump"), count=1)
    body = (header(wire) + spice.netlist() + flat + "\nVsupply vdd 0 {vdd}\nIbias vdd bias 20u\n"
            f"Vhold_p outp 0 {common:.5f}\nVhold_n outn 0 {common:.5f}\n"
            "Venable enable 0 {vdd}\nVfup fup 0 0\nVfdn fdn 0 0\nVicp0 icp0 0 0\nVicp1 icp1 0 0\nVicp2 icp2 0 0\n"
            f"Verr errp 0 pwl(0 {low} 45p {low} 55p {vdd})\nVerrb errn 0 pwl(0 {vdd} 45p {vdd} 55p {low})\n"
            f"Vref refp 0 {low}\nVrefb refn 0 {vdd}\nVclk clk 0 0\n"
            "xcp errp errn refp refn fup fdn enable icp0 icp1 icp2 clk bias outp outn vdd 0 charge_pump_flat\n"
            ".ic " + " ".join(f"v({node})={volts}" for node, volts in role.items()) + "\n"
            ".control\n" + steps + f"echo {spice.DONE}\n.endc\n")
    found = spice.values(spice.run(body, folder, "unit_currents"))
    currents = []
    for code in codes:
        if f"unit{code}" not in found:
            raise spice.SimulationError(f"unit current of code {code} not measured")
        currents.append(found[f"unit{code}"])
    if not all(numpy.isfinite(value) for value in currents):
        raise spice.SimulationError(f"unit currents {currents} are not all finite")
    return currents


def detector_gain(folder, codes=CODES, jobs=None, reference=3, setup=None):
    """(current_a, kpd_a_per_rad) over the codes, at the window's middle on the ring's clock.

    kpd is the mean differential current into the filter (half of outp's less outn's) per radian of the clock,
    from the drawn circuit with the data shifted by PROBE_PS, positive when early data raise vctrl. It is
    measured at the reference code and carried to the others in proportion to their unit currents, because the
    detector's pulses steer every code's legs alike (at tt, each code measured on its own gave a gain over its
    unit current within 1.5% of code 3's). setup ({"band", "kvco_hz_per_v"}) skips the band search
    where the caller has the bands already.
    """
    folder = Path(folder)
    codes = list(codes)
    if reference not in codes:
        raise ValueError(f"reference code {reference} is not among the codes {codes}")
    # the characterisation's convention, the window of 0.25 to 0.45 V, which the model's other block runs share
    setup = {"levels": WINDOW} | dict(setup) if setup else ring_setup(folder, levels=WINDOW)
    common = spice.parameters()["vdd"] * loop_filter.COMMON_MODE

    # the filter's relation, the unit currents and the amplifier's lead need no clock edges, so they run beside
    # the pilot
    with ThreadPoolExecutor(max_workers=3) as beside:
        difference = beside.submit(differences, folder, levels=setup["levels"])
        currents = beside.submit(unit_currents, folder / "unit", codes)
        lead = beside.submit(la_lead, folder / "la", setup)
        edges = prepare(folder, setup, ["middle"], reference, jobs)
        difference, currents, setup["lead"] = difference.result(), currents.result(), lead.result()
    shifts = [shift * 1e-12 for shift in PROBE_PS]
    levels = held(common, difference["middle"])
    cases = [(f"gain{reference}_{shift * 1e12:+.0f}ps", None, "middle", shift, levels, 0.0, "half", reference)
             for shift in shifts]
    found = charge_runs(folder, setup, cases, edges, None, jobs)
    start, stop = setup["window"]["middle"]
    gain = gain_per_radian([net for net, _, _ in found], [offset for _, _, offset in found], stop - start,
                           2 * setup["half"]["middle"])
    unit = currents[codes.index(reference)]
    return currents, [gain * current / unit for current in currents]


# phase error

def side(up, down):
    """+1 or -1, the side of the common-mode spread whose zero-charge phase is larger in magnitude."""
    if not (numpy.isfinite(up) and numpy.isfinite(down)):
        raise ValueError(f"phase errors {up} and {down} are not both finite")
    return 1 if abs(up) >= abs(down) else -1


def phase_error(folder, seeds=SEEDS, jobs=None, wire=None, eighth="none"):
    """Worst zero-charge phase over the seeds at the window's middle and ends, at the closed-loop common mode and
    the ends also at its spread, all at density 1/2, and over the seeds at density 1/8 at the window's ends.

    Density 1/8 runs at its own closed-loop common mode, on the side of the spread that the drawn circuit finds
    worse at 1/8, at the end where the drawn circuit's error is larger (eighth "end"), at both ends ("both") or
    not at all ("none"). Its slope is the one of 1/2 scaled by the transitions in the window, because the charge a
    ps is a transition's, and its common mode comes from one run with the common-mode slope of 1/2.
    """
    if eighth not in EIGHTH:
        raise ValueError(f"eighth must be one of {EIGHTH}, not {eighth!r}")
    folder = Path(folder)
    setup = ring_setup(folder, wire)
    code = chosen_code(setup["kvco_hz_per_v"])
    difference = differences(folder, wire, setup["levels"])
    setup["lead"] = la_lead(folder / "la", setup)
    edges = prepare(folder, setup, list(setup["levels"]), code, jobs)
    vdd = spice.parameters()["vdd"]
    window = {point: stop - start for point, (start, stop) in setup["window"].items()}

    def leakages(name, cases):
        return filter_leakage(folder / name, {case[0]: case[4] for case in cases}, wire)

    def error(case, found, leakage, rate):
        charge, _, measured = found
        into_p, into_n = leakage[case[0]]
        return zero_charge_phase(balanced(charge, into_p - into_n, window[case[2]]), rate, setup["half"][case[2]], measured)

    # closed-loop common mode and its spread from the common-mode feedback pairs' offset
    reference = vdd * loop_filter.COMMON_MODE
    probes = [reference, reference + CM_PROBE]
    cases = [(f"common{index}", None, "middle", 0.0, held(level, difference["middle"]), 0.0) for index, level in enumerate(probes)]
    common_charges = [common for _, common, _ in charge_runs(folder, setup, cases, edges, code, jobs)]
    common, common_rate = settled_common(probes, common_charges)

    # the feedback's gain is high, so its pairs' offset moves the common mode by that offset; a held level is
    # run with the matching offset in the pairs, since any other leaves the feedback saturated
    offset = pump_cm.CMFB_OFFSET_3SIGMA
    spread = offset

    # slope, the drawn circuit at both sides of the spread at each end, and the common mode at density 1/8
    shifts = [shift * 1e-12 for shift in PROBE_PS]
    cases = [(f"probe{shift * 1e12:+.0f}ps", None, "middle", shift, held(common, difference["middle"]), 0.0) for shift in shifts]
    sides = [(f"drawn_{end}_{sign}", None, end, 0.0, held(common + way * spread, difference[end]), way * offset)
             for end in ENDS for sign, way in (("up", 1), ("down", -1))]
    eighth_common = [("common_eighth", None, "middle", 0.0, held(common, difference["middle"]), 0.0, "eighth")]
    found = charge_runs(folder, setup, cases + sides + (eighth_common if eighth != "none" else []), edges, code, jobs)
    rate = slope([net for net, _, _ in found[:2]], [measured for _, _, measured in found[:2]])
    rate_eighth = rate * transitions("eighth") / transitions("half")
    leakage_drawn = leakages("leakage_drawn", sides)
    drawn = {case[0]: error(case, result, leakage_drawn, rate) for case, result in zip(sides, found[2:6])}
    common_eighth = common - found[6][1] / common_rate if eighth != "none" else None
    points = {"middle": ("middle", common, 0.0)}
    for end in ENDS:
        way = side(drawn[f"drawn_{end}_up"], drawn[f"drawn_{end}_down"])
        points[end] = (end, common + way * spread, way * offset)

    # seeds at density 1/2, and the drawn circuit at density 1/8 at both sides of its spread at each end
    cases = [(f"seed{seed}_{name}", seed, point, 0.0, held(level, difference[point]), pairs)
             for seed in range(seeds) for name, (point, level, pairs) in points.items()]
    sides_eighth = [(f"eighth_drawn_{end}_{sign}", None, end, 0.0, held(common_eighth + way * spread, difference[end]),
                     way * offset, "eighth") for end in ENDS for sign, way in (("up", 1), ("down", -1))
                    if eighth != "none"]
    found_seeds = charge_runs(folder, setup, cases + sides_eighth, edges, code, jobs)
    leakage = leakages("leakage_seeds", cases + sides_eighth)
    errors, rows = {name: [] for name in points}, []
    for case, result in zip(cases, found_seeds):
        label = case[0].split("_", 1)[1]
        errors[label].append(error(case, result, leakage, rate))
        into_p, into_n = leakage[case[0]]
        rows.append(f"{case[1]:4d} {label:>6s} half   {result[0] * 1e15:9.4f} {(into_p - into_n) * 1e9:+8.2f} "
                    f"{result[2] * 1e12:+7.2f} {errors[label][-1]:+9.5f}")
    for case, result in zip(sides_eighth, found_seeds[len(cases):]):
        drawn[case[0]] = error(case, result, leakage, rate_eighth)

    # density 1/8 on its own worse side, at the worse end or at both
    chosen, size = {}, {}
    for end in ENDS if eighth != "none" else ():
        up, down = drawn[f"eighth_drawn_{end}_up"], drawn[f"eighth_drawn_{end}_down"]
        way = side(up, down)
        chosen[end] = (end, common_eighth + way * spread, way * offset)
        size[end] = max(abs(up), abs(down))
    if eighth == "end":
        end = max(size, key=size.get)
        chosen = {end: chosen[end]}
    cases = [(f"eighth_seed{seed}_{end}", seed, point, 0.0, held(level, difference[point]), pairs, "eighth")
             for end, (point, level, pairs) in chosen.items() for seed in range(seeds)]
    found_eighth = charge_runs(folder, setup, cases, edges, code, jobs)
    leakage_eighth = leakages("leakage_eighth", cases) if cases else {}
    for end in chosen:
        errors[f"eighth_{end}"] = []
    for case, result in zip(cases, found_eighth):
        end = case[2]
        errors[f"eighth_{end}"].append(error(case, result, leakage_eighth, rate_eighth))
        into_p, into_n = leakage_eighth[case[0]]
        rows.append(f"{case[1]:4d} {end:>6s} eighth {result[0] * 1e15:9.4f} {(into_p - into_n) * 1e9:+8.2f} "
                    f"{result[2] * 1e12:+7.2f} {errors[f'eighth_{end}'][-1]:+9.5f}")

    currents = [pair for table in (leakage_drawn, leakage, leakage_eighth) for pair in table.values()]
    drawn_rows = [f"# drawn {name}: {value:+.5f} UI" for name, value in drawn.items()]
    table = [f"# band {setup['band']}, KVCO {setup['kvco_hz_per_v'] / 1e9:.3f} GHz/V, icp {code}, "
             f"limiting amplifier {setup['lead'] * 1e12:.2f} ps", *drawn_rows,
             f"# common mode {common:.4f} V, spread {spread * 1e3:.1f} mV at {offset * 1e3:.1f} mV of feedback offset",
             *([f"# common mode at density 1/8 {common_eighth:.4f} V"] if common_eighth is not None else []),
             f"# half period {setup['half']['middle'] * 1e12:.2f} ps, slope {rate * 1e3:.4f} fC/ps at density 1/2",
             "# seed point density, pump's net charge (fC), filter leakage into outp less outn (nA), data offset (ps), "
             "zero-charge phase from eye centre (UI)", *rows]
    (folder / "seeds.txt").write_text("\n".join(table) + "\n")
    return {"errors": errors, "code": code, "common": common, "common_eighth": common_eighth,
            "spread": spread, "setup": setup, "points": points, "chosen": chosen,
            "leakage_differential": max(abs(plus - minus) for plus, minus in currents),
            "leakage_common": max(abs(plus + minus) for plus, minus in currents)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a locked corner, when signoff does not give one")
    parser.add_argument("--wire", type=float, help="wire-load factor in place of the corner's")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--gain", action="store_true", help="detector gain over the icp codes in place of the phase error")
    parser.add_argument("--out", help="run folder when signoff does not give one")
    parser.add_argument("--eighth", choices=EIGHTH, help="window ends that run the seeds at density 1/8; by default the "
                        "worse end at the corner's own wire load and none at other wire loads")
    arguments = parser.parse_args()
    if arguments.corner and "SIGNOFF_HEADER" not in os.environ:
        os.environ["SIGNOFF_CORNER"] = arguments.corner
    wire = arguments.wire if arguments.wire is not None else spice.parameters()["wire"]
    name = "gain" if arguments.gain else "pdcp"
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out or
                  spice.ROOT / "build" / name / f"{spice.corner_name()}_wire{wire:g}")
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.gain:
        currents, gains = detector_gain(folder, jobs=arguments.jobs)
        for code, (current, gain) in enumerate(zip(currents, gains)):
            print(f"current_{code}_ua = {current * 1e6:.4f}")
            print(f"kpd_{code}_ua_per_rad = {gain * 1e6:.4f}")
    else:
        # density 1/8 enlarges the pump's and filter's own terms, which the route loads leave alone
        eighth = arguments.eighth or ("end" if wire == 1 else "none")
        found = phase_error(folder, arguments.seeds, arguments.jobs, arguments.wire, eighth)
        errors = found["errors"]
        point, seed, error = worst(errors)
        print(f"phase_error_ui = {abs(error):.5f}")
        print(f"phase_error_3sigma_ui = {three_sigma(errors)[1]:.5f}")
        print(f"phase_error_middle_ui = {max(abs(value) for value in errors['middle']):.5f}")
        print(f"phase_error_ends_ui = {max(abs(value) for end in ENDS for value in errors[end]):.5f}")
        eighths = [abs(value) for name, values in errors.items() if name.startswith("eighth") for value in values]
        if eighths:
            print(f"phase_error_eighth_ui = {max(eighths):.5f}")
            print(f"common_mode_eighth_v = {found['common_eighth']:.4f}")
        print(f"icp_code = {found['code']}")
        print(f"common_mode_v = {found['common']:.4f}")
        print(f"common_spread_mv = {found['spread'] * 1e3:.2f}")
        print(f"leakage_differential_na = {found['leakage_differential'] * 1e9:.2f}")
        print(f"leakage_common_ua = {found['leakage_common'] * 1e6:.4f}")
        print(f"la_delay_ps = {found['setup']['lead'] * 1e12:.2f}")


if __name__ == "__main__":
    spice.entry(main)
