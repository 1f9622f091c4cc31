"""Common mode of the pump and filter after the hold is released, at low, nominal and high transition density.

The detector's pulses are stood in for by CML pulse trains through the XOR's 500 ohm load and 2 fF of route, slowed
eightfold (a 1 ns bit, an error pulse of 0.5 ns and a reference pulse of 1 ns per transition), so that a 5 ps
maximum step resolves them while the pump sees the same average currents as at 8 Gb/s. clk runs at 500 MHz, so
rotation and swapping are real. The pump runs icp code 2, the one chosen at tt, and vctrl carries the ring's
varactors. The filter is held at code 2 for 0.1 us and released, and each run lasts 1.2 us, about 19 CPU minutes.
An 8 ps step stalls on a clk edge after some tens of ns. The common mode after the release is fitted with one
exponential, which gives its time constant, final value and settling to 2 mV. Common-mode source a carries a 5 mV
threshold shift, about 10 % of its current, in every run.

CMFB_OFFSET_3SIGMA is the common-mode feedback pairs' offset that benches/pdcp.py applies for the spread of the
closed-loop common mode.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_filter  # noqa: E402
import spice  # noqa: E402

BIT = 1e-9
EDGE = 40e-12
RELEASE = 0.1e-6
STOP = 1.2e-6
STEP = 1e-12
MAX_STEP = 5e-12
TOLERANCE = 0.002
DENSITIES = {"eighth": 8, "half": 2, "full": 1}
SOURCE_SHIFT = 0.005
SWING = 0.35
SOURCE_OHMS = 500
ROUTE = "2f"
ICP_CODE = 2

# 10 mV sigma a pair, averaged over the two pairs that sense outp and outn
CMFB_OFFSET_3SIGMA = 3 * 0.010 / numpy.sqrt(2)

# the ring's varactors are device capacitance and do not follow cscale, the route to the ring does
VCO_LOAD = "Cvco vctrl 0 60f\nCroute_vctrl vctrl 0 {0.2f*40*wire*cscale}\n"


def cells():
    if "SIGNOFF_NETLIST" in os.environ:
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT / "circuits" / (cell + ".sp")}"\n' for cell in ("charge_pump", "loop_filter"))


def mismatched_pump():
    """The pump cell renamed, with common-mode source a shifted."""
    text = (spice.ROOT / "circuits" / "charge_pump.sp").read_text()
    if "SIGNOFF_NETLIST" in os.environ:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        start = text.lower().index(".subckt charge_pump")
        text = text[start:text.lower().index(".ends", start) + 5]
    text = text.replace(".subckt charge_pump ", ".subckt charge_pump_shifted ", 1)
    lines = []
    for line in text.split("\n"):
        if line.startswith("Ncm_source_a "):
            device, _, comment = line.partition("$")
            line = f"{device.rstrip()} delvtrand={SOURCE_SHIFT} ${comment}"
        lines.append(line)
    if not any("delvtrand" in line for line in lines):
        raise spice.SimulationError("common-mode source a not found in the pump")
    return "\n".join(lines) + "\n"


def pulses(every, stop):
    """Error and reference intervals for one transition every `every` bits."""
    error, reference = [], []
    start = 0.05e-6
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


def deck(case, state, corner):
    vdd = spice.parameters(corner)["vdd"]
    high, low = vdd, vdd - SWING
    error, reference = pulses(DENSITIES[case], STOP)
    sources = []
    for name, intervals in (("err", error), ("ref", reference)):
        for side, first, second in (("p", high, low), ("n", low, high)):
            sources.append(f"V{name}_{side} {name}_source_{side} 0 pwl({pwl(intervals, first, second, STOP)})\n"
                           f"R{name}_{side} {name}_source_{side} {name}{side} {SOURCE_OHMS}\nC{name}_{side} {name}{side} 0 {ROUTE}\n")
    ring = {"xcp.role0": vdd, "xcp.role1": 0, "xcp.role2": 0, "xcp.role_bar0": 0, "xcp.role_bar1": vdd, "xcp.role_bar2": vdd,
            "xcp.ring0_s1": 0, "xcp.ring1_s1": vdd, "xcp.ring2_s1": vdd}
    ic = " ".join(f"v({node})={volts:.5f}" for node, volts in {**state, **ring}.items())
    return (spice.header(corner) + cells() + mismatched_pump() + "".join(sources) +
            "Vsupply vdd 0 {vdd}\nIbias_pump vdd bias_pump 20u\nIbias_filter vdd bias_filter 20u\n"
            "Vclk clk_source 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)\nRclk clk_source clk 200\n"
            "Venable enable 0 {vdd}\nVfup fup 0 0\nVfdn fdn 0 0\n" +
            "".join(f"Vicp{bit} icp{bit} 0 {'{vdd}' if ICP_CODE >> bit & 1 else 0}\n" for bit in range(3)) +
            f"Vhold1 hold1_source 0 pwl(0 {vdd} {RELEASE * 1e6:.3f}u {vdd} {RELEASE * 1e6 + 0.001:.3f}u 0)\nRhold1 hold1_source hold1 100\n"
            "Vhold0 hold0 0 0\n"
            "xcp errp errn refp refn fup fdn enable icp0 icp1 icp2 clk bias_pump outp outn vdd 0 charge_pump_shifted\n"
            "xlf outp outn hold0 hold1 bias_filter vctrl vdd 0 loop_filter\n" + VCO_LOAD +
            f".ic {ic}\n.option method=gear\n"
            ".control\n"
            f"tran {STEP * 1e12:.0f}p {STOP * 1e6:.2f}u 0 {MAX_STEP * 1e12:.0f}p\n"
            "wrdata common.txt v(outp) v(outn) v(vctrl)\n"
            f"echo {spice.DONE}\n.endc\n")


def settling(time, common):
    """Final value, time constant and amplitude of one exponential fitted to the common mode after the release."""
    from scipy.optimize import curve_fit
    after = time > RELEASE + 10e-9
    elapsed = time[after] - RELEASE

    def model(t, final, amplitude, tau):
        return final + amplitude * numpy.exp(-t / tau)

    guess = (common[after][-1], common[after][0] - common[after][-1], 0.5e-6)
    (final, amplitude, tau), _ = curve_fit(model, elapsed, common[after], p0=guess, maxfev=20000)
    residual = common[after] - model(elapsed, final, amplitude, tau)
    return final, amplitude, tau, residual


def measure(case, state, corner, base):
    folder = Path(base) / case
    spice.run(deck(case, state, corner), folder, "common")
    time, columns = spice.read_table(folder / "common.txt")
    common = (columns[:, 0] + columns[:, 1]) / 2
    difference = columns[:, 0] - columns[:, 1]
    final, amplitude, tau, residual = settling(time, common)
    if not 0 < tau < 20e-6:
        raise spice.SimulationError(f"{case}: common mode does not settle (fitted time constant {tau:.3g} s)")
    settle = tau * numpy.log(abs(amplitude) / TOLERANCE) if abs(amplitude) > TOLERANCE else 0.0
    last = time > STOP - 0.3e-6
    slope = numpy.polyfit(time[last], common[last], 1)[0]
    return {"cm_final_v": final, "cm_tau_us": tau * 1e6, "cm_settle_us": settle * 1e6,
            "cm_drift_mv_per_us": slope * 1e-6 * 1e3, "cm_residual_mv": (residual.max() - residual.min()) * 1e3,
            "difference_drift_mv_per_us": (numpy.polyfit(time[last], difference[last], 1)[0]) * 1e-6 * 1e3}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args()
    corner = None if "SIGNOFF_HEADER" in os.environ else arguments.corner
    wire = spice.parameters(corner)["wire"]
    base = Path(os.environ.get("SIGNOFF_DIR") or
                spice.ROOT / "build" / "pump_cm" / f"{corner or spice.corner_name()}_wire{wire:g}")
    state = loop_filter.filter_state(0.35, corner, folder=base / "filter")
    with ThreadPoolExecutor(max_workers=arguments.jobs or spice.pool_size()) as pool:
        results = dict(zip(DENSITIES, pool.map(lambda case: measure(case, state, corner, base), DENSITIES)))
    for case, found in results.items():
        for name, value in found.items():
            print(f"{name}_{case} = {value:.4f}")
    held = loop_filter.common_mode(spice.parameters(corner)["vdd"])
    print(f"cm_drift_mv = {max(abs(found['cm_final_v'] - held) for found in results.values()) * 1e3:.4f}")
    print(f"cm_settle_us = {max(found['cm_settle_us'] for found in results.values()):.4f}")


if __name__ == "__main__":
    spice.entry(main)
