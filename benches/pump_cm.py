"""Common mode of the pump and filter: its level over transition density and the control window, the pump's
compliance against it, and its settling and drift after the legs are handed the filter.

The detector's pulses are stood in for by CML pulse trains slowed eightfold (a 1 ns bit, an error pulse of 0.5 ns
and a reference pulse of 1 ns per transition), so that the pump sees the same average currents as at 8 Gb/s. Their
levels and source resistance are the XOR's own at the corner, from a DC run of hogge_xor on the bias block driven
by a transparent hogge_latch with a probe current into its output, and they reach the pump through the lane's
route (XOR_ROUTE_UM). clk runs at 500 MHz, so rotation and swapping are real. The pump runs icp code ICP_CODE, and
common-mode source a carries a 5 mV threshold shift, about 10 % of its current.

The level is found without waiting for the loop. Each density and window point is one run with the filter nodes
held at the filter's common mode (loop_filter.COMMON_MODE of vdd) and the differential of that point, over whole
pattern and rotation periods, which gives the pump's net common-mode current there. A DC sweep of the same point
with the legs dumping gives the common-mode sources' current against the common mode, and the level is where that
current equals the one the legs sink. The compliance of each side comes from a slow differential ramp with the
legs held in one role and clk stopped.

The settling and the drift come from one run of the pump on the filter in the acquisition's order. The filter is
held at the middle code with enable low, so the legs are off and the feedback has nothing to balance. Its nodes
start from .ic at the filter's common mode, which leaves cm_gate near its balance rather than at its legs-off top.
The hold is released at 20 ns, the frequency pump gives two one-sided fup and two fdn pulses of 4 ns, and enable
rises at 60 ns, when the legs start to sink their 2 units at density 1 and the common mode steps down. Settling is
timed from that hand-off to the final level, and the drift is the slope over the last 60 ns of the 400 ns run.

Two more closed runs start at the window's ends, where the feedback tails' gain changes sign. Each starts from the
operating point with enable low and the filter held at the low or the high code, releases the hold, gives one
200 ns frequency pulse outward (fdn from the low hold, fup from the high one), as the training's pump does when it
starts from a hold, and hands off. Each gives its settling from hand-off and the least margin of either side to
the compliance after hand-off, with the feedback's offset on the side that it eats.

CMFB_OFFSET_3SIGMA is the common-mode feedback's offset that benches/pdcp.py applies for the spread of the
closed-loop common mode. It counts the input pairs, the load mirror and the tails, each by its area. The headroom
adds it to the side that rises and takes it from the side that falls at every density and window point, because a
part whose offset has either sign must keep both sides within compliance.
"""

import argparse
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
from sim import spice  # noqa: E402
import vco  # noqa: E402

BIT = 1e-9
EDGE = 40e-12
FIRST_PULSE = 2e-9
SWAPS = 4e-9
WINDOW_START = 3e-9
STEP = 1e-12
MAX_STEP = 5e-12
DENSITIES = {"eighth": 8, "quarter": 4, "half": 2, "full": 1}
POINTS = {"low": 0.25, "middle": 0.35, "high": 0.45}
SOURCE_SHIFT = 0.005
# the XOR to the pump, 10 um inside hogge_pd and 20 um beyond it in the lane and pdcp
XOR_ROUTE_UM = 30
DETECTOR_ROUTE_UM = 10
ROUTE = f"{{0.2f*{XOR_ROUTE_UM}*wire*cscale}}"
# the largest code that the training chooses at any of the CI's lane points
ICP_CODE = 5
COMMON_SPAN = 0.16
COMMON_POINTS = 321

# the XOR's levels, with a probe current of up to PROBE into yp, and bias outputs as the lane wires them
PROBE = 10e-6
PROBE_POINTS = 21
LATCH_DRIVE = 0.3
XOR_BIAS_PINS = {3: "bias_driver", 7: "bias_equal", 8: "bias_unequal"}
OHMS_RATIO = 2.0

# the loss of one side's current that sets its compliance, worth 0.01 UI of static phase at the window's ends
COMPLIANCE_LOSS = 0.02
RAMP = 0.3
RAMP_TIME = 300e-9

# closed-loop run in the acquisition's order: the hold released at the middle code with the legs off, one-sided
# frequency pulses, then the legs on at hand-off, from which settling is timed
RELEASE = 0.02e-6
ACQUISITION = (("fup", 24e-9, 28e-9), ("fdn", 30e-9, 34e-9), ("fup", 36e-9, 40e-9), ("fdn", 42e-9, 46e-9))
HANDOFF = 0.06e-6
STOP = 0.4e-6
CLOSED_DENSITY = "full"
TOLERANCE = 0.002
DRIFT_SPAN = 0.06e-6

# closed runs from the hold ends. The operating point at enable low gives the held state, so the hold is released
# early, and the one pulse ends shortly before hand-off
END_HOLDS = {"low": 1, "high": 3}
END_PULSES = {"low": "fdn", "high": "fup"}
END_RELEASE = 4e-9
END_PULSE = (8e-9, 208e-9)
END_HANDOFF = 0.22e-6
END_STOP = 0.56e-6
# with gear these runs stall on the first clk edge from 8 ps at ff and from 15 ps at ss. Trapezoidal integration
# at 10 ps gives the settling and headroom of gear at 5 ps within 0.01 ns and 0.002 mV in 60 % of the CPU time
END_MAX_STEP = 10e-12
END_METHOD = "trap"

# 10 mV sigma a pair at the feedback's first sizes, falling as the square root of the fins. The two input pairs
# average, and the load mirror and the tails reach the level through 0.87 and 0.57 of their threshold difference
# (held runs at tt, the tails' at the window's high end)
PAIR_SIGMA = 0.010
FIRST_FINS = {"pairs": 2, "load": 4, "tails": 2}
CMFB_FINS = {"pairs": 2, "load": 4, "tails": 4}
CMFB_DEVICES = {"pairs": "Ncmfb_sense_p", "load": "Ncmfb_diode", "tails": "Ncmfb_tail_p"}
LOAD_GAIN = 0.87
TAIL_GAIN = 0.57


def offset_3sigma(fins=CMFB_FINS):
    """The feedback's 3 sigma offset at the level, for the fins of a device of its pairs, load and tails."""
    if set(fins) != set(FIRST_FINS) or min(fins.values()) <= 0:
        raise ValueError(f"fins {fins} of the feedback's pairs, load and tails")
    sigma = {group: PAIR_SIGMA * math.sqrt(FIRST_FINS[group] / fins[group]) for group in FIRST_FINS}
    return 3 * math.sqrt(sigma["pairs"] ** 2 / 2 + (LOAD_GAIN * sigma["load"]) ** 2 + (TAIL_GAIN * sigma["tails"]) ** 2)


CMFB_OFFSET_3SIGMA = offset_3sigma()

# the ring's varactors are device capacitance and do not follow cscale, the route to the ring does
VCO_LOAD = "Cvco vctrl 0 180f\nCroute_vctrl vctrl 0 {0.2f*40*wire*cscale}\n"
SUPPLIES = "Vsupply vdd 0 {vdd}\nIbias_pump vdd bias_pump 20u\n"
# a current source into a node that nothing else touches stops ngspice with a segmentation fault
FILTER_BIAS = "Ibias_filter vdd bias_filter 20u\n"
PUMP = "xcp errp errn refp refn fup fdn enable icp0 icp1 icp2 clk bias_pump outp outn vdd 0 charge_pump_shifted\n"


def pump_cell():
    """The pump cell flattened and renamed, with common-mode source a shifted."""
    if "SIGNOFF_NETLIST" in os.environ:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        text = (spice.ROOT / "circuits" / "charge_pump.sp").read_text()
    cells = spice.subcircuits(text)
    if "charge_pump" not in cells:
        raise spice.SimulationError("the pump is not in the netlist")
    text = spice.flatten(cells, "charge_pump")
    text = re.sub(r"(?i)^\.subckt\s+charge_pump\s", ".subckt charge_pump_shifted ", text, count=1)
    lines = []
    for line in text.split("\n"):
        if line.startswith("Ncm_source_a "):
            device, _, comment = line.partition("$")
            line = f"{device.rstrip()} delvtrand={SOURCE_SHIFT} ${comment}"
        lines.append(line)
    if not any("delvtrand" in line for line in lines):
        raise spice.SimulationError("common-mode source a not found in the pump")
    return "\n".join(lines) + "\n"


def filter_cell(path=None):
    if "SIGNOFF_NETLIST" in os.environ:
        return spice.netlist()
    return f'.include "{Path(path).resolve() if path else spice.ROOT / "circuits" / "loop_filter.sp"}"\n'


def sequence(start="middle"):
    """(hold code, release, frequency pulses, hand-off, end) of the closed run that starts at the middle or at the
    low or high hold."""
    if start == "middle":
        return 2, RELEASE, ACQUISITION, HANDOFF, STOP
    if start not in END_HOLDS:
        raise ValueError(f"a closed run starts at the middle, low or high hold, not {start!r}")
    return END_HOLDS[start], END_RELEASE, ((END_PULSES[start], *END_PULSE),), END_HANDOFF, END_STOP


def controls(vdd, code=ICP_CODE, acquisition=None):
    """Enable, frequency pulses and icp: enable high throughout, or the pulses and hand-off of the closed run that
    starts at acquisition (see sequence)."""
    if acquisition is None:
        steps = "Venable enable 0 {vdd}\nVfup fup 0 0\nVfdn fdn 0 0\n"
    else:
        _, _, frequency_pulses, handoff, stop = sequence(acquisition)
        steps = f"Venable enable 0 pwl({ramp_points([(handoff, stop)], vdd, stop)})\n"
        for name in ("fup", "fdn"):
            pulses_of = [(start, end) for pulse, start, end in frequency_pulses if pulse == name]
            steps += f"V{name} {name} 0 " + (f"pwl({ramp_points(pulses_of, vdd, stop)})\n" if pulses_of else "0\n")
    return steps + "".join(f"Vicp{bit} icp{bit} 0 {'{vdd}' if code >> bit & 1 else 0}\n" for bit in range(3))


def ramp_points(intervals, vdd, end=STOP):
    """PWL points of a logic signal high over each (start, stop), with 0.2 ns edges, in a run that ends at end."""
    points = [(0.0, 0.0)]
    for start, stop in intervals:
        points += [(start, 0.0), (start + 0.2e-9, vdd)]
        if stop < end:
            points += [(stop, vdd), (stop + 0.2e-9, 0.0)]
    return " ".join(f"{when * 1e9:.3f}n {value:.4f}" for when, value in points)


def hold_sources(code, release, vdd):
    """hold0 and hold1 at code until release, then both low."""
    text = ""
    for bit in range(2):
        if code >> bit & 1:
            text += (f"Vhold{bit} hold{bit}_source 0 pwl(0 {vdd} {release * 1e9:.3f}n {vdd} {release * 1e9 + 1:.3f}n 0)\n"
                     f"Rhold{bit} hold{bit}_source hold{bit} 100\n")
        else:
            text += f"Vhold{bit} hold{bit} 0 0\n"
    return text


def detector_route(nets=("errp", "errn", "refp", "refn")):
    """Route capacitance of the XORs' outputs beyond hogge_pd's own, for a bench that draws the detector."""
    return "".join(f"C{net} {net} 0 {{0.2f*{XOR_ROUTE_UM - DETECTOR_ROUTE_UM}*wire*cscale}}\n" for net in nets)


def ring_state(vdd):
    return {"xcp.role0": vdd, "xcp.role1": 0, "xcp.role2": 0, "xcp.role_bar0": 0, "xcp.role_bar1": vdd,
            "xcp.role_bar2": vdd, "xcp.ring0_s1": 0, "xcp.ring1_s1": vdd, "xcp.ring2_s1": vdd}


def initial(levels):
    return ".ic " + " ".join(f"v({node})={volts:.5f}" for node, volts in levels.items()) + "\n"


def pulses(every, stop):
    """Error and reference intervals for one transition every `every` bits."""
    error, reference = [], []
    start = FIRST_PULSE
    while start < stop:
        error.append((start, start + BIT / 2))
        reference.append((start + BIT / 2, start + 1.5 * BIT))
        start += every * BIT
    merged = []
    for begin, end in reference:
        if merged and begin <= merged[-1][1] + 2 * EDGE:
            merged[-1] = (merged[-1][0], end)
        else:
            merged.append((begin, end))
    return error, merged


def pwl(intervals, high, low, stop):
    points = [(0.0, low)]
    for begin, end in intervals:
        points += [(begin, low), (begin + EDGE, high), (end, high), (end + EDGE, low)]
    points.append((stop, low))
    return " ".join(f"{when * 1e9:.4f}n {value:.4f}" for when, value in points)


def detector(xor, every, stop):
    """errp, errn, refp and refn at the XOR's levels and through its resistance, one transition every `every` bits."""
    high, low, ohms = xor
    error, reference = pulses(every, stop)
    text = ""
    for name, intervals in (("err", error), ("ref", reference)):
        for side, first, second in (("p", high, low), ("n", low, high)):
            text += (f"V{name}_{side} {name}_source_{side} 0 pwl({pwl(intervals, first, second, stop)})\n"
                     f"R{name}_{side} {name}_source_{side} {name}{side} {ohms:.1f}\nC{name}_{side} {name}{side} 0 {ROUTE}\n")
    return text


def static_detector(xor, role):
    """The detector's outputs held, so that every leg dumps, or the error legs sink from outn."""
    high, low, ohms = xor
    error = role == "error"
    return "".join(f"V{name} {name}_source 0 {level:.4f}\nR{name} {name}_source {name} {ohms:.1f}\n" for name, level in
                   (("errp", high if error else low), ("errn", low if error else high), ("refp", low), ("refn", high)))


# the XOR's own levels

def own_cells(*names):
    """Definitions of the named cells, from signoff's netlist under signoff, else from circuits/."""
    if "SIGNOFF_NETLIST" not in os.environ:
        return "".join(f'.include "{spice.ROOT / "circuits" / (name + ".sp")}"\n' for name in names)
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    missing = [name for name in names if f".subckt {name} " not in text]
    if missing:
        raise spice.SimulationError(f"signoff's netlist has no {', '.join(missing)}")
    return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'


def xor_deck(corner):
    """Two XORs on the bias block, one with equal inputs and one with unequal, a probe current into each one's yp."""
    vdd = spice.parameters(corner)["vdd"]
    outputs = ("yp_equal", "yn_equal", "yp_unequal", "yn_unequal")
    return (spice.header(corner) + own_cells("bias", "hogge_latch", "hogge_xor") +
            "Vsupply vdd 0 {vdd}\n" + spice.bias_block(XOR_BIAS_PINS) +
            f"Vdrive_p drive_p 0 {vdd:.4f}\nVdrive_n drive_n 0 {vdd - LATCH_DRIVE:.4f}\n"
            f"Vclock_p clock_p 0 {vdd:.4f}\nVclock_n clock_n 0 {vdd - LATCH_DRIVE:.4f}\n"
            "Xdriver drive_p drive_n clock_p clock_n bias_driver qp qn vdd 0 hogge_latch\n"
            "Xequal qp qn qp qn bias_equal yp_equal yn_equal vdd 0 hogge_xor\n"
            "Xunequal qp qn qn qp bias_unequal yp_unequal yn_unequal vdd 0 hogge_xor\n"
            "Vprobe probe 0 0\n" + "".join(f"Gprobe_{node} 0 {node} probe 0 1\n" for node in outputs[::2]) +
            ".control\n"
            f"dc vprobe {-PROBE:.3g} {PROBE:.3g} {2 * PROBE / (PROBE_POINTS - 1):.3g}\n"
            f"wrdata xor.txt {' '.join(f'v({node})' for node in outputs)}\n"
            f"echo {spice.DONE}\n.endc\n")


def xor_levels(current, columns):
    """(high, low, ohms) of an XOR output from the probe sweep, the levels at no probe current and the mean of
    the two yp slopes.

    The columns are yp and yn of the XOR with equal inputs, then of the one with unequal inputs, so the high
    level is that of yn of the first and yp of the second, and the low level that of yp of the first and yn of
    the second. The probe feeds yp of both, low in the first and high in the second.
    """
    current, columns = numpy.asarray(current, float), numpy.asarray(columns, float)
    if columns.ndim != 2 or columns.shape[1] != 4 or current.size < 3 or columns.shape[0] != current.size:
        raise spice.SimulationError("XOR run: four output columns over the probe sweep expected")
    if not numpy.all(numpy.isfinite(columns)) or not numpy.all(numpy.diff(current) > 0) or not current[0] < 0 < current[-1]:
        raise spice.SimulationError("XOR run: probe sweep not finite, not rising or not through zero")
    at_zero = [float(numpy.interp(0.0, current, column)) for column in columns.T]
    high, low = (at_zero[1] + at_zero[2]) / 2, (at_zero[0] + at_zero[3]) / 2
    slopes = numpy.array([numpy.polyfit(current, column, 1)[0] for column in columns.T[::2]])
    ohms = float(numpy.mean(slopes))
    if not high > low or not numpy.all(slopes > 0) or slopes.max() > OHMS_RATIO * slopes.min():
        raise spice.SimulationError(f"XOR run: levels {high:.3f} and {low:.3f} V, resistances "
                                    f"{', '.join(f'{value:.0f}' for value in slopes)} ohm")
    return high, low, ohms


def xor_source(corner, folder):
    """The XOR's (high, low, ohms) at the corner."""
    spice.run(xor_deck(corner), folder, "xor")
    current, columns = spice.read_table(Path(folder) / "xor.txt")
    return xor_levels(current, columns)


def window(every):
    """Length of the held run's average: whole pattern periods and two whole clk periods, so that each
    common-mode source spends the same time on either side."""
    pattern, swaps = round(every * BIT * 1e12), round(SWAPS * 1e12)
    return pattern * swaps // math.gcd(pattern, swaps) * 1e-12


# held runs

def held_deck(every, common, difference, corner, xor):
    vdd = spice.parameters(corner)["vdd"]
    stop = WINDOW_START + window(every)
    return (spice.header(corner) + pump_cell() + detector(xor, every, stop + 1e-9) + SUPPLIES +
            "Vclk clk_source 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)\nRclk clk_source clk 200\n" + controls(vdd) +
            f"Vheld_p outp 0 {common + difference / 2:.5f}\nVheld_n outn 0 {common - difference / 2:.5f}\n" + PUMP +
            initial(ring_state(vdd)) + ".option method=gear\n.control\n"
            f"tran {STEP * 1e12:.0f}p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p\n"
            f"meas tran charge_p integ i(vheld_p) from={WINDOW_START * 1e9:.3f}n to={stop * 1e9:.3f}n\n"
            f"meas tran charge_n integ i(vheld_n) from={WINDOW_START * 1e9:.3f}n to={stop * 1e9:.3f}n\n"
            f"echo {spice.DONE}\n.endc\n")


def net_current(log, every):
    """Average current the pump drives into outp and outn together, from a held run's log."""
    found = spice.values(log)
    if "charge_p" not in found or "charge_n" not in found:
        raise spice.SimulationError("held run: charge not measured")
    return (found["charge_p"] + found["charge_n"]) / window(every)


def source_deck(difference, corner, xor):
    vdd = spice.parameters(corner)["vdd"]
    common = loop_filter.common_mode(vdd)
    low = common - COMMON_SPAN / 2
    return (spice.header(corner) + pump_cell() + static_detector(xor, "dump") + SUPPLIES + "Vclk clk 0 0\n" +
            controls(vdd) + f"Vcommon common 0 {common:.5f}\n"
            f"Eplus plus 0 common 0 1\nVheld_p plus outp {difference / 2:.5f}\n"
            f"Eminus minus 0 common 0 1\nVheld_n minus outn {-difference / 2:.5f}\n" + PUMP +
            ".control\n"
            f"dc vcommon {low:.5f} {low + COMMON_SPAN:.5f} {COMMON_SPAN / (COMMON_POINTS - 1):.6f}\n"
            "wrdata sources.txt i(vheld_p) i(vheld_n)\n"
            f"echo {spice.DONE}\n.endc\n")


def sources(difference, corner, xor, folder):
    """Common mode and the sources' current into both sides, from a DC sweep with every leg dumping."""
    spice.run(source_deck(difference, corner, xor), folder, "sources")
    common, columns = spice.read_table(Path(folder) / "sources.txt")
    return common, -(columns[:, 0] + columns[:, 1])


def balance(common, current, sink):
    """Common mode at which the sources' current (falling with the common mode) equals the legs' sink."""
    if numpy.any(numpy.diff(current) > 1e-9) or not current[0] > current[-1]:
        raise spice.SimulationError("common-mode source current does not fall as the common mode rises")
    if not current[-1] <= sink <= current[0]:
        raise spice.SimulationError(f"legs sink {sink * 1e6:.2f} uA, outside the sources' {current[-1] * 1e6:.2f} "
                                    f"to {current[0] * 1e6:.2f} uA")
    return float(numpy.interp(sink, current[::-1], common[::-1]))


# compliance

def ramp_deck(role, corner, xor):
    vdd = spice.parameters(corner)["vdd"]
    common = loop_filter.common_mode(vdd)
    start = 20e-9
    return (spice.header(corner) + pump_cell() + static_detector(xor, role) + SUPPLIES + "Vclk clk 0 0\n" +
            controls(vdd) +
            f"Vdifference difference 0 pwl(0 0 {start * 1e9:.1f}n 0 {(start + RAMP_TIME) * 1e9:.1f}n {RAMP})\n"
            f"Eplus plus 0 difference 0 0.5\nVheld_p outp plus {common:.5f}\n"
            f"Eminus minus 0 difference 0 -0.5\nVheld_n outn minus {common:.5f}\n" + PUMP +
            initial(ring_state(vdd)) + ".control\n"
            f"tran 0.1n {(start + RAMP_TIME) * 1e9:.1f}n 0 1n\n"
            "wrdata ramp.txt v(difference) i(vheld_p) i(vheld_n)\n"
            f"echo {spice.DONE}\n.endc\n")


def ramp(role, corner, xor, folder):
    """Differential voltage and the pump's current out of outp and out of outn, with outp rising."""
    spice.run(ramp_deck(role, corner, xor), folder, "ramp")
    time, columns = spice.read_table(Path(folder) / "ramp.txt")
    keep = time > 19e-9
    return columns[keep, 0], columns[keep, 1], columns[keep, 2]


def limits(common, difference, dumped, erring):
    """(lowest, highest) side voltage within COMPLIANCE_LOSS.

    Low side: the error legs' current out of outn, the difference of the two roles, against its value at zero
    differential. High side: the ratio of the sources' current into outp to theirs into outn at the mirrored
    voltage, against that ratio at zero differential, which holds the shift of source a.
    """
    plus_dump, minus_dump = dumped
    _, minus_error = erring
    legs = minus_dump - minus_error
    rising = difference >= 0
    difference, legs, plus_dump, minus_dump = difference[rising], legs[rising], plus_dump[rising], minus_dump[rising]
    if difference.size < 10 or difference[0] > 0.01:
        raise spice.SimulationError("compliance ramp does not start at zero differential")
    if not legs[0] > 0 or not numpy.all(minus_dump > 0):
        raise spice.SimulationError(f"error legs sink {legs[0] * 1e6:.3f} uA from outn, or outn's sources are off")
    lost = numpy.where(legs < (1 - COMPLIANCE_LOSS) * legs[0])[0]
    ratio = plus_dump / minus_dump
    faded = numpy.where(ratio < (1 - COMPLIANCE_LOSS) * ratio[0])[0]
    if not lost.size or not faded.size:
        raise spice.SimulationError(f"the ramp to {difference[-1]:.2f} V does not reach the compliance of both sides")
    return common - difference[lost[0]] / 2, common + difference[faded[0]] / 2


# closed loop

def closed_deck(state, corner, every, xor, filter_path=None, start="middle"):
    """The pump on the filter in the acquisition's order from start (see sequence). state gives the filter's .ic
    for the middle run. The runs from the hold ends take the filter's state from the operating point."""
    vdd = spice.parameters(corner)["vdd"]
    code, release, _, _, stop = sequence(start)
    ic = {**state, **ring_state(vdd)} if start == "middle" else ring_state(vdd)
    method, maximum_step = ("gear", MAX_STEP) if start == "middle" else (END_METHOD, END_MAX_STEP)
    return (spice.header(corner) + pump_cell() + filter_cell(filter_path) + detector(xor, every, stop) + SUPPLIES + FILTER_BIAS +
            "Vclk clk_source 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)\nRclk clk_source clk 200\n" +
            controls(vdd, acquisition=start) + hold_sources(code, release, vdd) + PUMP +
            "xlf outp outn hold0 hold1 bias_filter vctrl vdd 0 loop_filter\n" + VCO_LOAD +
            initial(ic) + f".option method={method}\n.control\n"
            f"tran {STEP * 1e12:.0f}p {stop * 1e6:.3f}u 0 {maximum_step * 1e12:.0f}p\n"
            "wrdata common.txt v(outp) v(outn) v(xcp.cm_gate)\n"
            f"echo {spice.DONE}\n.endc\n")


def closed_sides(folder):
    """Time, outp and outn from the closed-loop run's waveform."""
    path = Path(folder) / "common.txt"
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    time, columns = spice.read_table(path)
    if columns.ndim != 2 or columns.shape[1] < 2:
        raise spice.SimulationError(f"{path}: outp and outn expected")
    return time, columns[:, 0], columns[:, 1]


def closed_common(folder):
    """Time and common mode of outp and outn from the closed-loop run's waveform."""
    time, plus, minus = closed_sides(folder)
    return time, (plus + minus) / 2


def settling(time, common, start=HANDOFF, span=DRIFT_SPAN, tolerance=TOLERANCE):
    """(final level, settling time after start, drift) of the common mode.

    The final level is the mean over the last span and the drift its slope there, by a straight-line fit. The
    settling time is the last moment after start that the common mode lies outside the tolerance of the final
    level, which must leave that span clear. Before start the common mode may lie anywhere. A level rather than
    the fitted line, because a line through a slow tail hides the tail from the settling time.
    """
    time, common = numpy.asarray(time, float), numpy.asarray(common, float)
    if time.ndim != 1 or time.shape != common.shape or time.size < 20:
        raise spice.SimulationError("common-mode run garbled or too short")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(common)) or numpy.any(numpy.diff(time) <= 0):
        raise spice.SimulationError("common-mode run not finite or its time not rising")
    if not time[0] <= start < time[-1] - span:
        raise spice.SimulationError(f"common-mode run of {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns does not hold "
                                    f"{start * 1e9:.1f} ns and the drift span after it")
    last = time >= time[-1] - span
    if last.sum() < 10 or numpy.count_nonzero(time > start) < 20:
        raise spice.SimulationError("too few points after the start or in the drift span")
    slope, _ = numpy.polyfit(time[last], common[last], 1)
    final = float(numpy.mean(common[last]))
    after = time > start
    outside = numpy.where(numpy.abs(common[after] - final) > tolerance)[0]
    settle = float(time[after][outside[-1]] - start) if outside.size else 0.0
    if settle > time[-1] - span - start:
        raise spice.SimulationError(f"common mode still outside {tolerance * 1e3:.0f} mV in the drift span")
    return final, settle, float(slope)


def run_margins(time, plus, minus, start, low_limit, high_limit, offset=CMFB_OFFSET_3SIGMA):
    """{"low": margin, "high": margin}, the least of each side to its compliance in a closed run after start.

    The side above the other at each moment is taken as the rising one, so the offset is added to it and taken
    from the falling one, as margins() does for the held levels.
    """
    time, plus, minus = (numpy.asarray(values, float) for values in (time, plus, minus))
    if time.ndim != 1 or time.shape != plus.shape or time.shape != minus.shape or time.size < 2:
        raise spice.SimulationError("closed run: time, outp and outn garbled")
    if not numpy.all(numpy.isfinite(plus)) or not numpy.all(numpy.isfinite(minus)) or numpy.any(numpy.diff(time) <= 0):
        raise spice.SimulationError("closed run: sides not finite or time not rising")
    if not low_limit < high_limit or offset < 0:
        raise ValueError(f"compliance {low_limit:.3f} to {high_limit:.3f} V with an offset of {offset * 1e3:.1f} mV")
    after = time > start
    if numpy.count_nonzero(after) < 10:
        raise spice.SimulationError(f"closed run ends at {time[-1] * 1e9:.1f} ns, before {start * 1e9:.1f} ns")
    upper, lower = numpy.maximum(plus[after], minus[after]), numpy.minimum(plus[after], minus[after])
    return {"low": float(numpy.min(lower - offset) - low_limit), "high": float(high_limit - numpy.max(upper + offset))}


def end_figures(folder, start, compliance):
    """(settling time, least margin with the offset) of a closed run from a hold end."""
    _, _, _, handoff, _ = sequence(start)
    time, plus, minus = closed_sides(folder)
    _, settle, _ = settling(time, (plus + minus) / 2, start=handoff)
    return settle, min(run_margins(time, plus, minus, handoff, *compliance).values())


# bench

def run_held(case, point, difference, corner, xor, base):
    every = DENSITIES[case]
    folder = Path(base) / f"held_{case}_{point}"
    return net_current(spice.run(held_deck(every, loop_filter.common_mode(spice.parameters(corner)["vdd"]),
                                           difference, corner, xor), folder, "held"), every)


def levels(corner, base, differences, xor, pool):
    """{(case, point): common-mode level}, with the differential of each point, from runs in pool."""
    vdd = spice.parameters(corner)["vdd"]
    held_at = loop_filter.common_mode(vdd)
    keys = [(case, point) for case in DENSITIES for point in POINTS]
    curves = dict(zip(POINTS, pool.map(lambda point: sources(differences[point], corner, xor, Path(base) / f"sources_{point}"), POINTS)))
    nets = dict(zip(keys, pool.map(lambda key: run_held(*key, differences[key[1]], corner, xor, base), keys)))
    found = {}
    for (case, point), net in nets.items():
        common, current = curves[point]
        sink = float(numpy.interp(held_at, common, current)) - net
        found[case, point] = balance(common, current, sink)
    return found


def margins(found, differences, low_limit, high_limit, offset=CMFB_OFFSET_3SIGMA):
    """{"low": margin, "high": margin}, the least of each side over the densities and window points.

    At each point the rising side sits at the level plus half the differential plus the offset, and the falling
    side at the level less both.
    """
    points = {point for _, point in found}
    if not {"low", "high"} <= points or not points <= set(differences):
        raise ValueError(f"levels at {sorted(points)} against differentials at {sorted(differences)}")
    if not low_limit < high_limit or offset < 0:
        raise ValueError(f"compliance {low_limit:.3f} to {high_limit:.3f} V with an offset of {offset * 1e3:.1f} mV")
    least = {"low": math.inf, "high": math.inf}
    for (case, point), common in found.items():
        half = abs(differences[point]) / 2
        least["high"] = min(least["high"], high_limit - (common + half + offset))
        least["low"] = min(least["low"], (common - half - offset) - low_limit)
    return least


def headroom(found, differences, low_limit, high_limit, offset=CMFB_OFFSET_3SIGMA):
    """Least margin of either side to its compliance, with the feedback's offset on the side it eats."""
    return min(margins(found, differences, low_limit, high_limit, offset).values())


def window_points(folder):
    """{"low", "middle", "high"} vctrl of the window where the drawn filter puts it at the corner's supply."""
    return dict(zip(POINTS, vco.filter_window(folder=folder)))


def differences_at(corner, folder, points=POINTS):
    difference, control = loop_filter.relation(corner, folder=folder)
    if not numpy.all(numpy.diff(control) > 0):
        raise spice.SimulationError("vctrl is not monotonic in the filter's differential voltage")
    if set(points) != set(POINTS):
        raise ValueError(f"window points {sorted(points)} are not {sorted(POINTS)}")
    outside = [vctrl for vctrl in points.values() if not control[0] <= vctrl <= control[-1]]
    if outside:
        raise ValueError(f"vctrl {outside[0]} V is outside {control[0]:.3f} to {control[-1]:.3f} V")
    return {point: float(numpy.interp(vctrl, control, difference)) for point, vctrl in points.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--filter", help="a netlist of loop_filter in place of circuits/loop_filter.sp (not under signoff)")
    parser.add_argument("--out")
    arguments = parser.parse_args()
    corner = None if "SIGNOFF_HEADER" in os.environ else arguments.corner
    if corner:
        os.environ["SIGNOFF_CORNER"] = corner
    wire = spice.parameters(corner)["wire"]
    base = Path(os.environ.get("SIGNOFF_DIR") or arguments.out or
                spice.ROOT / "build" / "pump_cm" / f"{corner or spice.corner_name()}_wire{wire:g}")
    jobs = arguments.jobs or spice.pool_size()
    vdd = spice.parameters(corner)["vdd"]
    held_at = loop_filter.common_mode(vdd)

    xor = xor_source(corner, base / "xor")
    points = window_points(base / "window")
    differences = differences_at(corner, base / "filter", points)
    state = loop_filter.filter_state(points["middle"], corner, folder=base / "filter")
    every = DENSITIES[CLOSED_DENSITY]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        closed = pool.submit(lambda: spice.run(closed_deck(state, corner, every, xor, arguments.filter), base / "closed", "common"))
        ends = [pool.submit(lambda end=end: spice.run(closed_deck({}, corner, every, xor, arguments.filter, end),
                                                      base / f"closed_{end}", "common")) for end in END_HOLDS]
        ramps = [pool.submit(ramp, role, corner, xor, base / f"ramp_{role}") for role in ("dump", "error")]
        found = levels(corner, base, differences, xor, pool)
        closed.result()
        for run in ends:
            run.result()
        ramps = [run.result() for run in ramps]
    difference = ramps[0][0]
    low_limit, high_limit = limits(held_at, difference, ramps[0][1:], ramps[1][1:])
    final, settle, slope = settling(*closed_common(base / "closed"))
    from_ends = {end: end_figures(base / f"closed_{end}", end, (low_limit, high_limit)) for end in END_HOLDS}

    print(f"xor_high_v = {xor[0]:.4f}")
    print(f"xor_low_v = {xor[1]:.4f}")
    print(f"xor_ohms = {xor[2]:.1f}")
    print(f"window_low_v = {points['low']:.4f}")
    print(f"window_high_v = {points['high']:.4f}")
    for (case, point), common in found.items():
        print(f"cm_{case}_{point}_v = {common:.4f}")
    for point, value in differences.items():
        print(f"difference_{point}_v = {value:.4f}")
    print(f"compliance_low_v = {low_limit:.4f}")
    print(f"compliance_high_v = {high_limit:.4f}")
    print(f"cm_closed_v = {final:.4f}")
    for offset, name in ((0.0, "drawn"), (CMFB_OFFSET_3SIGMA, "offset")):
        for side, margin in margins(found, differences, low_limit, high_limit, offset).items():
            print(f"headroom_{name}_{side}_mv = {margin * 1e3:.1f}")
    for end, (end_settle, end_margin) in from_ends.items():
        print(f"settle_{end}_hold_us = {end_settle * 1e6:.4f}")
        print(f"headroom_{end}_hold_mv = {end_margin * 1e3:.1f}")
    return figures(found, differences, (low_limit, high_limit), held_at, (final, settle, slope), from_ends)


def figures(found, differences, compliance, held_at, closed, ends):
    """The bench's figures from the levels, the window's differentials, the compliance, the closed-loop run from
    the middle and the (settling, margin) of those from the hold ends."""
    final, settle, slope = closed
    if set(ends) != set(END_HOLDS):
        raise ValueError(f"closed runs from {sorted(ends)}, not from both hold ends")
    levels_found = list(found.values())
    return {"cm_spread_mv": (max(levels_found) - min(levels_found)) * 1e3,
            "cm_error_mv": max(abs(level - held_at) for level in levels_found) * 1e3,
            "closed_error_mv": abs(final - found[CLOSED_DENSITY, "middle"]) * 1e3,
            "headroom_min_mv": headroom(found, differences, *compliance) * 1e3,
            "headroom_drawn_mv": headroom(found, differences, *compliance, offset=0.0) * 1e3,
            "settle_us": settle * 1e6,
            "drift_mv_per_us": abs(slope) * 1e-3,
            "settle_ends_us": max(end_settle for end_settle, _ in ends.values()) * 1e6,
            "headroom_ends_mv": min(margin for _, margin in ends.values()) * 1e3}


if __name__ == "__main__":
    spice.entry(main)
