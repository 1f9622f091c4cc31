"""Benches of the Hogge detector blocks: latch, XOR, the detector and the CML-to-CMOS converter."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import measure  # noqa: E402
from sim import spice  # noqa: E402
from channel.transmitter import BLOCK_SEED, prbs7  # noqa: E402

FOLDER = spice.ROOT / "build" / "hogge"
UI = 125e-12
PERIOD = 2 * UI
FIRST_RISE = 100e-12
EDGE = 25e-12
SOURCE_OHMS = 50
SWING = 0.3
CHANGES = {}
OUT = {}


def own_cells(*names):
    return "".join(f'.include "{spice.ROOT / "circuits" / (name + ".sp")}"\n' for name in names)


def pwl_bits(name, plus, minus, edges, high, low, stop):
    """Differential PWL pair from (crossing time, new level) edges, ramps of EDGE centred on each crossing."""
    points = [(0.0, 0)]
    level = 0
    for when, new in edges:
        if new == level:
            continue
        points.append((when - EDGE / 2, level))
        points.append((when + EDGE / 2, new))
        level = new
    points.append((stop, level))

    def text(invert):
        values = []
        for when, bit in points:
            bit = 1 - bit if invert else bit
            values.append(f"{when * 1e12:.3f}p {high if bit else low:.4f}")
        return " ".join(values)

    return (f"V{name}_p {name}_source_p 0 pwl({text(False)})\nR{name}_source_p {name}_source_p {plus} {SOURCE_OHMS}\n"
            f"V{name}_n {name}_source_n 0 pwl({text(True)})\nR{name}_source_n {name}_source_n {minus} {SOURCE_OHMS}\n")


def clock(plus, minus, high, low, shape="pulse", edge=EDGE):
    """4 GHz CML clock through 50 ohm, ckp rising across ckn at FIRST_RISE plus whole periods."""
    if shape == "sine":
        middle, amplitude = (high + low) / 2, (high - low) / 2
        phase = -360 * FIRST_RISE / PERIOD
        return (f"Vclock_p clock_source_p 0 sin({middle:.4f} {amplitude:.4f} 4g 0 0 {phase % 360:.3f})\n"
                f"Vclock_n clock_source_n 0 sin({middle:.4f} {amplitude:.4f} 4g 0 0 {(phase + 180) % 360:.3f})\n"
                f"Rclock_source_p clock_source_p {plus} {SOURCE_OHMS}\nRclock_source_n clock_source_n {minus} {SOURCE_OHMS}\n")
    start = FIRST_RISE - edge / 2
    width = PERIOD / 2 - edge
    return (f"Vclock_p clock_source_p 0 pulse({low:.4f} {high:.4f} {start * 1e12:.3f}p {edge * 1e12:.1f}p {edge * 1e12:.1f}p "
            f"{width * 1e12:.3f}p {PERIOD * 1e12:.1f}p)\n"
            f"Vclock_n clock_source_n 0 pulse({high:.4f} {low:.4f} {start * 1e12:.3f}p {edge * 1e12:.1f}p {edge * 1e12:.1f}p "
            f"{width * 1e12:.3f}p {PERIOD * 1e12:.1f}p)\n"
            f"Rclock_source_p clock_source_p {plus} {SOURCE_OHMS}\nRclock_source_n clock_source_n {minus} {SOURCE_OHMS}\n")


def supply_and_bias(biases):
    """Supply and the bias block, biases mapping its outputs to the bench's bias nets as the lane wires them
    (3 to 6 the latches, 7 and 8 the XORs, 17 and 18 the converters)."""
    return own_cells("bias") + "Vsupply vdd 0 {vdd}\n" + spice.bias_block(biases)


def run_folder(corner):
    """$SIGNOFF_DIR under signoff, else the folder of --out, else a folder under build/hogge named by corner and wire."""
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    if "folder" in OUT:
        return Path(OUT["folder"])
    wire = CHANGES.get("wire", spice.parameters(corner)["wire"])
    passives = "".join(f"_{key}{CHANGES[key]:g}" for key in ("rscale", "cscale") if key in CHANGES)
    return FOLDER / f"{corner}_wire{float(wire):g}{passives}"


def simulate(corner, circuit, columns, stop, name, step=0.5e-12):
    body = (spice.header(corner, **CHANGES) + circuit + ".control\n"
            f"tran {step * 1e12:.2f}p {stop * 1e12:.1f}p 0 {step * 1e12:.2f}p\n"
            f"wrdata {name}.txt {' '.join(columns)}\n"
            "meas tran supply_current avg i(vsupply_dut)\n"
            f"echo {spice.DONE}\n.endc\n")
    folder = run_folder(corner)
    log = spice.run(body, folder, name)
    time, table = spice.read_table(folder / f"{name}.txt")
    return time, table, spice.values(log)


def latch(corner, shape="pulse", edge=EDGE):
    """CK-to-Q with data settled half a UI before the opening edge and D-to-Q half a UI after it."""
    vdd = spice.parameters(corner)["vdd"]
    high, low = vdd, vdd - SWING
    rise = [FIRST_RISE + k * PERIOD for k in range(12)]
    edges = [(rise[2] + UI / 2, 1), (rise[3] + UI / 2, 0), (rise[5] - UI / 2, 1), (rise[6] - UI / 2, 0),
             (rise[7] + UI / 2, 1), (rise[8] + UI / 2, 0), (rise[9] - UI / 2, 1), (rise[10] - UI / 2, 0)]
    stop = rise[11]
    circuit = (own_cells("hogge_latch", "hogge_xor") + supply_and_bias({3: "bias", 4: "bias_load", 7: "bias_xor"}) +
               pwl_bits("data", "dp", "dn", edges, high, low, stop) + clock("ckp", "ckn", high, low, shape, edge) +
               "Vsupply_dut vdd_dut 0 {vdd}\nXlatch dp dn ckp ckn bias qp qn vdd_dut 0 hogge_latch\n"
               "Xnext qp qn ckn ckp bias_load next_p next_n vdd 0 hogge_latch\n"
               "Xxor qp qn next_p next_n bias_xor xor_p xor_n vdd 0 hogge_xor\n"
               "Cxor_p xor_p 0 2f\nCxor_n xor_n 0 2f\n"
               "Croute_p qp 0 {2f*wire*cscale}\nCroute_n qn 0 {2f*wire*cscale}\n")
    time, table, found = simulate(corner, circuit, ["v(dp)-v(dn)", "v(ckp)-v(ckn)", "v(qp)-v(qn)", "v(qp)", "v(qn)"],
                                  stop, f"latch_{shape}_{round(edge * 1e12)}")
    result = latch_timing(time, table[:, 0], table[:, 1], table[:, 2], [when for when, _ in edges], f"latch {corner}")
    settled = time > rise[2]
    swing = float(numpy.max(table[settled, 3]) - numpy.min(table[settled, 3]))
    result.update({"swing_v": swing, "supply_ma": -1e3 * found["supply_current"]})
    return result


def latch_timing(time, data, clocked, output, launches, name="latch"):
    """D-to-Q of the data edges that reach an open latch and CK-to-Q of those that wait for it to open.

    The latch is open while clocked is positive. launches are the nominal data edge times, each of which must
    have a measured data edge within half a UI.
    """
    clock_rise = measure.crossings(time, clocked, 0.0, "rising")
    out = measure.crossings(time, output, 0.0, "both")
    data_edges = measure.crossings(time, data, 0.0, "both")

    def nearest(moments, when, what):
        """The edge nearest to when, which may lead it when the clock edge is slow."""
        near = moments[abs(moments - when) < UI / 2]
        if near.size == 0:
            raise spice.SimulationError(f"{name}: no {what} edge near {when * 1e12:.1f} ps")
        return near[numpy.argmin(abs(near - when))]

    d_to_q, ck_to_q = [], []
    for when in launches:
        measured = nearest(data_edges, when, "data")
        if numpy.interp(measured, time, clocked) > 0:
            d_to_q.append(nearest(out, measured, "output") - measured)
        else:
            opening = clock_rise[clock_rise > measured]
            if opening.size == 0:
                raise spice.SimulationError(f"{name}: the latch never opens after {measured * 1e12:.1f} ps")
            ck_to_q.append(nearest(out, opening[0], "output") - opening[0])
    if not d_to_q or not ck_to_q:
        raise spice.SimulationError(f"{name}: {len(d_to_q)} D-to-Q and {len(ck_to_q)} CK-to-Q edges, both are needed")
    return {"d_to_q_ps": 1e12 * numpy.mean(d_to_q), "ck_to_q_ps": 1e12 * numpy.mean(ck_to_q),
            "d_to_q_spread_ps": 1e12 * numpy.ptp(d_to_q), "ck_to_q_spread_ps": 1e12 * numpy.ptp(ck_to_q),
            "latch_skew_ps": 1e12 * (numpy.mean(ck_to_q) - numpy.mean(d_to_q))}


def transparent_driver(name, source_plus, source_minus, plus, minus, high, low):
    """A hogge_latch held transparent, so that a block sees a CML edge of its own family. Its bias net is
    bias_{name}, which the deck's bias block must feed."""
    return (f"Vhold_{name}_p hold_{name}_p 0 {high:.4f}\nVhold_{name}_n hold_{name}_n 0 {low:.4f}\n"
            f"Xdriver_{name} {source_plus} {source_minus} hold_{name}_p hold_{name}_n bias_{name} {plus} {minus} vdd 0 hogge_latch\n"
            f"Croute_{name}_p {plus} 0 {{2f*wire*cscale}}\nCroute_{name}_n {minus} 0 {{2f*wire*cscale}}\n")


def pump_load(plus, minus):
    """Steering pair of the charge pump as the XOR's load."""
    return (f"Npump_{plus} vdd {plus} pump_tail_{plus} 0 nmos_lvt nfin=4\nNpump_{minus} vdd {minus} pump_tail_{plus} 0 nmos_lvt nfin=4\n"
            f"Ipump_{plus} pump_tail_{plus} 0 20u\nCpump_{plus} {plus} 0 2f\nCpump_{minus} {minus} 0 2f\n")


def xor(corner):
    """Delays from each input to the output, both output directions, the other input held at each level."""
    vdd = spice.parameters(corner)["vdd"]
    high, low = vdd, vdd - SWING
    start, step = 300e-12, 200e-12
    order = ["a", "a", "b", "a", "a", "b", "a", "b", "b", "a"]
    level = {"a": 0, "b": 0}
    edges = {"a": [], "b": []}
    for index, name in enumerate(order):
        level[name] = 1 - level[name]
        edges[name].append((start + index * step, level[name]))
    stop = start + len(order) * step
    circuit = (own_cells("hogge_latch", "hogge_xor") + supply_and_bias({7: "bias", 3: "bias_a", 4: "bias_b"}) +
               pwl_bits("a", "a_in_p", "a_in_n", edges["a"], high, low, stop) +
               pwl_bits("b", "b_in_p", "b_in_n", edges["b"], high, low, stop) +
               transparent_driver("a", "a_in_p", "a_in_n", "ap", "an", high, low) +
               transparent_driver("b", "b_in_p", "b_in_n", "bp", "bn", high, low) +
               "Vsupply_dut vdd_dut 0 {vdd}\nXxor ap an bp bn bias yp yn vdd_dut 0 hogge_xor\n" +
               "Croute_yp yp 0 {2f*wire*cscale}\nCroute_yn yn 0 {2f*wire*cscale}\n" + pump_load("yp", "yn"))
    time, table, found = simulate(corner, circuit, ["v(ap)-v(an)", "v(bp)-v(bn)", "v(yp)-v(yn)", "v(yp)"], stop, "xor")
    result = xor_timing(time, table[:, 0], table[:, 1], table[:, 2], step / 2, f"xor {corner}")
    settled = time > start
    result.update({"swing_v": float(numpy.ptp(table[settled, 3])), "supply_ma": -1e3 * found["supply_current"]})
    return result


def xor_timing(time, a, b, output, limit, name="xor"):
    """Delay from every edge of each input to the next output edge, which must follow within limit, by input
    and output direction, with the rise-fall and a-b skews."""
    inputs = {"a": measure.crossings(time, a, 0.0, "both"), "b": measure.crossings(time, b, 0.0, "both")}
    edges = measure.crossings(time, output, 0.0, "both")
    delays = {}
    for input_name in "ab":
        for when in inputs[input_name]:
            later = edges[edges > when]
            if later.size == 0 or later[0] - when > limit:
                raise spice.SimulationError(f"{name}: no output edge after input {input_name} at {when * 1e12:.1f} ps")
            direction = "rise" if numpy.interp(later[0] + 5e-12, time, output) > 0 else "fall"
            delays.setdefault(f"{input_name}_{direction}", []).append(later[0] - when)
    missing = {"a_rise", "a_fall", "b_rise", "b_fall"} - set(delays)
    if missing:
        raise spice.SimulationError(f"{name}: no {', '.join(sorted(missing))} edge")
    result = {f"delay_{key}_ps": 1e12 * numpy.mean(value) for key, value in sorted(delays.items())}
    rise = numpy.mean(delays["a_rise"] + delays["b_rise"])
    fall = numpy.mean(delays["a_fall"] + delays["b_fall"])
    from_a = numpy.mean(delays["a_rise"] + delays["a_fall"])
    from_b = numpy.mean(delays["b_rise"] + delays["b_fall"])
    result.update({"xor_skew_ps": 1e12 * (rise - fall), "input_skew_ps": 1e12 * (from_a - from_b)})
    return result


def high_time(time, signal, start, stop):
    """Time within [start, stop] for which signal is above zero."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the trace")
    inside = (time >= start) & (time <= stop)
    grid = numpy.linspace(start, stop, int(round((stop - start) / 0.05e-12)) + 1)
    return float(numpy.mean(numpy.interp(grid, time[inside], signal[inside]) > 0) * (stop - start))


def detector_deck(corner, phase, shape="pulse", lead=12):
    """hogge_pd with a PRBS7 stream whose transitions sit phase after the midpoint between clock edges."""
    vdd = spice.parameters(corner)["vdd"]
    high, low = vdd, vdd - SWING
    bits = [0, 1] * (lead // 2) + prbs7(2 * 127 + 8, BLOCK_SEED)
    first = FIRST_RISE + UI / 2 + phase
    edges = [(first + index * UI, bit) for index, bit in enumerate(bits)]
    stop = first + len(bits) * UI
    biases = {3 + index: f"bias{index}" for index in range(6)} | {17: "bias_three", 18: "bias_four", 0: "bias_data"}
    circuit = (own_cells("hogge_latch", "hogge_xor", "cml_to_cmos", "hogge_pd") + supply_and_bias(biases) +
               pwl_bits("data", "data_in_p", "data_in_n", edges, high, low, stop) +
               transparent_driver("data", "data_in_p", "data_in_n", "dp", "dn", high, low) +
               clock("ckp", "ckn", high, low, shape) +
               "Vsupply_dut vdd_dut 0 {vdd}\n"
               "Xdetector dp dn ckp ckn bias0 bias1 bias2 bias3 bias4 bias5 errp errn refp refn d3p d3n d4p d4n vdd_dut 0 hogge_pd\n" +
               pump_load("errp", "errn") + pump_load("refp", "refn") +
               "Xthree d3p d3n bias_three three vdd 0 cml_to_cmos\nXfour d4p d4n bias_four four vdd 0 cml_to_cmos\n"
               "Cthree three 0 1f\nCfour four 0 1f\n"
               "Croute_d3p d3p 0 {0.2f*15*wire*cscale}\nCroute_d3n d3n 0 {0.2f*15*wire*cscale}\n"
               "Croute_d4p d4p 0 {0.2f*15*wire*cscale}\nCroute_d4n d4n 0 {0.2f*15*wire*cscale}\n")
    return circuit, stop


def detector(corner, phase, shape="pulse"):
    circuit, stop = detector_deck(corner, phase, shape)
    name = f"detector_{shape}_{round(phase * 1e12):+d}"
    time, table, found = simulate(corner, circuit, ["v(dp)-v(dn)", "v(ckp)-v(ckn)", "v(errp)-v(errn)", "v(refp)-v(refn)",
                                                    "v(three)", "v(four)"], stop, name)
    data = measure.crossings(time, table[:, 0], 0.0, "both")
    clock_edges = measure.crossings(time, table[:, 1], 0.0, "both")
    gaps = numpy.diff(data)
    long_runs = numpy.nonzero(gaps > 6.5 * UI)[0]
    if long_runs.size < 2:
        raise spice.SimulationError(f"detector {corner}: fewer than two PRBS7 periods found")
    start = data[long_runs[0]] + 3.5 * UI
    stop_window = start + 127 * UI
    transitions = int(numpy.count_nonzero((data > start) & (data < stop_window)))
    offsets = numpy.array([(when - clock_edges[clock_edges < when][-1]) for when in data if when > clock_edges[0]])
    measured_phase = numpy.mean(offsets) - UI / 2
    error = high_time(time, table[:, 2], start, stop_window) / transitions
    reference = high_time(time, table[:, 3], start, stop_window) / transitions
    return {"phase_ps": 1e12 * measured_phase, "error_ps": 1e12 * error, "reference_ps": 1e12 * reference,
            "net_ps": 1e12 * (2 * error - reference), "transitions": transitions,
            "supply_ma": -1e3 * found["supply_current"]}


def pulse_distortion(time, signal, threshold, bit, start):
    """Mean amount by which high runs exceed whole bits; the low runs fall short by the same."""
    edges = measure.crossings(time, signal, threshold, "both")
    edges = edges[edges > start]
    if edges.size < 4:
        raise spice.SimulationError("too few edges for a duty measurement")
    rising = numpy.interp(edges + 1e-12, time, signal) > threshold
    widths = numpy.diff(edges)
    highs = widths[rising[:-1]]
    lows = widths[~rising[:-1]]
    excess_high = highs - numpy.round(highs / bit) * bit
    excess_low = lows - numpy.round(lows / bit) * bit
    return float((numpy.mean(excess_high) - numpy.mean(excess_low)) / 2)


def converter(corner):
    """A 4 Gb/s CML stream from a transparent latch, 1010 then PRBS7, into the converter and a 1 fF flop input."""
    vdd = spice.parameters(corner)["vdd"]
    high, low = vdd, vdd - SWING
    bit = 2 * UI
    bits = [0, 1] * 8 + prbs7(127, BLOCK_SEED)
    edges = [(200e-12 + index * bit, value) for index, value in enumerate(bits)]
    stop = 200e-12 + len(bits) * bit
    circuit = (own_cells("hogge_latch", "cml_to_cmos") + supply_and_bias({17: "bias", 3: "bias_data"}) +
               pwl_bits("data", "data_in_p", "data_in_n", edges, high, low, stop) +
               transparent_driver("data", "data_in_p", "data_in_n", "inp", "inn", high, low) +
               "Vsupply_dut vdd_dut 0 {vdd}\nXconverter inp inn bias out vdd_dut 0 cml_to_cmos\nCflop out 0 1f\n")
    time, table, found = simulate(corner, circuit, ["v(inp)-v(inn)", "v(out)"], stop, "converter")
    settle = 200e-12 + 4 * bit
    distortion = pulse_distortion(time, table[:, 1], vdd / 2, bit, settle)
    inputs = measure.crossings(time, table[:, 0], 0.0, "both")
    outputs = measure.crossings(time, table[:, 1], vdd / 2, "both")
    delays = [outputs[outputs > when][0] - when for when in inputs if when > settle and (outputs > when).any()]
    late = time > settle
    return {"distortion_ps": 1e12 * distortion, "duty_error_pct": 100 * distortion / (2 * bit),
            "delay_ps": 1e12 * numpy.mean(delays), "out_low_v": float(numpy.min(table[late, 1])),
            "out_high_v": float(numpy.max(table[late, 1])), "supply_ma": -1e3 * found["supply_current"]}


def sweep(corner, phases):
    """Detector at several phases and the phase of zero net charge, interpolated."""
    rows = [detector(corner, phase) for phase in phases]
    measured = numpy.array([row["phase_ps"] for row in rows])
    net = numpy.array([row["net_ps"] for row in rows])
    order = numpy.argsort(net)
    return rows, float(numpy.interp(0.0, net[order], measured[order]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["latch", "xor", "detector", "converter", "sweep"])
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--shape", default="pulse", choices=["pulse", "sine"])
    parser.add_argument("--phase", type=float, default=0.0, help="data transitions after the eye-centre position, ps")
    parser.add_argument("--clock-edge", type=float, default=EDGE * 1e12, help="clock edge of the pulse shape, ps")
    parser.add_argument("--wire", type=float, help="wire-load factor in place of the corner's")
    parser.add_argument("--rscale", type=float, help="resistor scale in place of the corner's")
    parser.add_argument("--cscale", type=float, help="capacitor scale in place of the corner's")
    parser.add_argument("--out", help="run folder, in place of the one under build/hogge")
    arguments = parser.parse_args()
    for key in ("wire", "rscale", "cscale"):
        if getattr(arguments, key) is not None:
            CHANGES[key] = getattr(arguments, key)
    if arguments.out:
        OUT["folder"] = arguments.out
    if arguments.bench == "latch":
        result = latch(arguments.corner, arguments.shape, arguments.clock_edge * 1e-12)
    elif arguments.bench == "xor":
        result = xor(arguments.corner)
    elif arguments.bench == "converter":
        result = converter(arguments.corner)
    elif arguments.bench == "sweep":
        rows, zero = sweep(arguments.corner, [phase * 1e-12 for phase in (-40, -12, 0, 12, 40)])
        for row in rows:
            print(" ".join(f"{key} = {value:.4g}" for key, value in row.items()))
        result = {"zero_charge_phase_ps": zero}
    else:
        result = detector(arguments.corner, arguments.phase * 1e-12, arguments.shape)
    for key, value in result.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
