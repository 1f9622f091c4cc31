"""Setup and hold of every demultiplexer stage on both half-rate branches, on the lane's own cells at 4 GHz.

A quadrature clock at the ring's levels drives the clock buffer and clock_to_cmos, a CML stage of the limiting
amplifier drives hogge_pd with PRBS7, and L3 and L4 reach the demultiplexers through cml_to_cmos, with the bias
block, the divider chain and the route loads of lane.sp.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import measure  # noqa: E402
from sim import spice  # noqa: E402
from channel.transmitter import BLOCK_SEED, prbs7  # noqa: E402

FOLDER = spice.ROOT / "build" / "demux"
PERIOD = 250e-12
UI = PERIOD / 2
QUARTER = PERIOD / 4
EDGE = 20e-12
DATA_EDGE = 30e-12
START = 0.4e-9
RELEASE = 0.38e-9
STOP = 9e-9
CHECK_FROM = 3.8e-9
WIRE = 2
SETTINGS = ("vdd", "temp", "rscale", "cscale")

# ring outputs: top 30 mV under vdd, swing 0.52 vdd from the replica loop, about 450 ohm of symmetric load
RING_TOP = 0.03
RING_SWING = 0.52
RING_OHMS = 450

# limiting amplifier's first stage as the source of the driving stage, 0.375 V a side
DRIVE_SWING = 0.375
DRIVE_OHMS = 250

# latch clock crossing after the I crossing, less the driving stage's delay, so that bits centre on the latch clock
DATA_SHIFT = 10e-12
OFFSET_LIMIT = UI / 5

# bias block outputs as lane.sp wires them
BIAS_PINS = {2: "b2", 3: "b3", 4: "b4", 5: "b5", 6: "b6", 7: "b7", 8: "b8", 15: "b15", 16: "b16", 17: "b17", 18: "b18"}

CELLS = ["bias", "clock_buffer", "clock_to_cmos", "la_stage", "hogge_latch", "hogge_xor", "cml_to_cmos", "divider",
         "demux_1to2", "clock_retimer", "clock_delay"]
NODES = ["qclk", "c2", "c2_l3", "c2_l4", "c1", "clk_word", "d3", "d4", "xdm3.even", "xdm3.odd", "xdm4.even", "xdm4.odd",
         *[f"din{bit}" for bit in range(8)], "ckp", "ckn", "lp", "ln"]


def cells():
    """The configuration's cells (signoff's copy under signoff) and parents, and the bench's cells it does not list."""
    listed = set(spice.leaf_cells())
    return spice.netlist() + "".join(f'.include "{spice.ROOT / "circuits" / (name + ".sp")}"\n'
                                     for name in CELLS if name not in listed)


def header(corner, wire, settings):
    """The corner's header (signoff's under signoff), with the wire factor and the settings put in place of its own."""
    text = spice.header(None if "SIGNOFF_HEADER" in os.environ else corner)
    for key, value in {"wire": wire, **settings}.items():
        line, pattern = (f".temp {value:g}", r"(?m)^\.temp .*$") if key == "temp" else \
            (f".param {key}={value:g}", rf"(?m)^\.param {key}\s*=.*$")
        text, count = re.subn(pattern, line, text)
        if count == 0:
            text += line + "\n"
    return text


def drive(bits, shift, stop, high, low):
    """PWL text of one side of the data, high for a 1, whose serial bit n is centred at n * UI + shift."""
    points, level = [f"0 {high if bits[0] else low}"], bits[0]
    for index, bit in enumerate(bits[1:], 1):
        when = index * UI - UI / 2 + shift
        if when + DATA_EDGE / 2 >= stop:
            break
        if bit != level:
            points += [f"{(when - DATA_EDGE / 2) * 1e12:.2f}p {high if level else low}",
                       f"{(when + DATA_EDGE / 2) * 1e12:.2f}p {high if bit else low}"]
            level = bit
    points.append(f"{stop * 1e12:.0f}p {high if level else low}")
    return "pwl(" + " ".join(points) + ")"


def deck(bits, corner, wire=WIRE, settings=None, shared=False):
    """The I clock rises at n * PERIOD. Serial bit 2m is centred on the latch clock after I rises and goes to L4,
    bit 2m + 1 after I falls and goes to L3. shared clocks both first stages on c2, as before the retiming."""
    ring_middle = f"{{vdd*(1-{RING_SWING / 2})-{RING_TOP}}}"
    ring_amplitude = f"{{vdd*{RING_SWING / 2}}}"
    top, bottom = "{vdd}", f"{{vdd-{DRIVE_SWING}}}"
    lines = [header(corner, wire, settings or {}), cells(),
             "vsupply vdd 0 {vdd}", "vchain vdd_chain 0 {vdd}", "vdemux vdd_demux 0 {vdd}",

             # bias
             spice.bias_block(BIAS_PINS).rstrip("\n"), "ciref iref 0 10f",

             # ring outputs, Q a quarter period after I
             *[f"v{name} {name}_source 0 sin({ring_middle} {ring_amplitude} {1 / PERIOD:g} 0 0 {phase})\n"
               f"r{name} {name}_source {name} {RING_OHMS}"
               for name, phase in (("ip", 0), ("in", 180), ("qp", -90), ("qn", 90))],
             "xckb ip in b15 ckp ckn vdd 0 clock_buffer",
             "xqc qp qn b16 qclk vdd 0 clock_to_cmos",

             # data through a limiting amplifier stage
             f"vdrive_p source_p 0 {drive(bits, DATA_SHIFT, STOP, top, bottom)}",
             f"vdrive_n source_n 0 {drive(bits, DATA_SHIFT, STOP, bottom, top)}",
             f"rdrive_p source_p middlep {{{DRIVE_OHMS}*rscale}}", f"rdrive_n source_n middlen {{{DRIVE_OHMS}*rscale}}",
             "xla middlep middlen b2 lp ln vdd 0 la_stage",
             "xpd lp ln ckp ckn b3 b4 b5 b6 b7 b8 errp errn refp refn d3p d3n d4p d4n vdd 0 hogge_pd",
             "xc3 d3p d3n b17 d3 vdd 0 cml_to_cmos", "xc4 d4p d4n b18 d4 vdd 0 cml_to_cmos",

             # word clock and demultiplexers
             f"vreset reset_source 0 pwl(0 {{vdd}} {RELEASE * 1e12:.0f}p {{vdd}} {RELEASE * 1e12 + 20:.0f}p 0)",
             "rreset reset_source div_reset 50",
             "xdiv1 qclk div_reset c2 c2b vdd_chain 0 divider", "xdiv2 c2 div_reset c1 c1b vdd_chain 0 divider",
             "xdiv3 c1 div_reset clk_word cwb vdd_chain 0 divider",
             *(["vshared3 c2 c2_l3 0", "vshared4 c2 c2_l4 0"] if shared else
               ["xrt3 qclk c2 c2_l3 vdd_chain 0 clock_retimer", "xdl4 c2 c2_l4 vdd_chain 0 clock_delay"]),
             "xdm3 d3 c2_l3 c1 din0 din2 din4 din6 vdd_demux 0 demux_1to4",
             "xdm4 d4 c2_l4 c1 din1 din3 din5 din7 vdd_demux 0 demux_1to4",

             # route capacitance of lane.sp
             *[f"c{node} {node} 0 {{0.2f*{um}*wire*cscale}}" for node, um in
               (("middlep", 10), ("middlen", 10), ("lp", 30), ("ln", 30), ("ckp", 40), ("ckn", 40), ("ip", 20),
                ("in", 20), ("qp", 20), ("qn", 20), ("errp", 20), ("errn", 20), ("refp", 20), ("refn", 20),
                ("d3p", 20), ("d3n", 20), ("d4p", 20), ("d4n", 20), ("d3", 20), ("d4", 20), ("qclk", 10),
                ("c2", 10), ("c1", 30), ("clk_word", 50), *[(f"din{bit}", 50) for bit in range(8)])],
             *([] if shared else ["cc2_l3 c2_l3 0 {0.2f*30*wire*cscale}", "cc2_l4 c2_l4 0 {0.2f*30*wire*cscale}"]),
             "Nlogic_p logic_clock clk_word vdd vdd pmos_lvt nfin=2", "Nlogic_n logic_clock clk_word 0 0 nmos_lvt nfin=2",
             "clogic logic_clock 0 {0.2f*5*wire*cscale}",

             # the reference node stalled the time step at ff without the 10 fF, gear and the 1 ps step
             ".option method=gear",
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {STOP * 1e12:.0f}p 0 1p",
             "wrdata waves.txt " + " ".join(f"v({node})" for node in NODES) + " i(vchain) i(vdemux)",
             f"echo {spice.DONE}", ".endc"]
    return "\n".join(lines)


def margins(clock_edges, data_edges, window):
    """Worst distance from each clock edge back to the data edge before it (setup) and on to the one after it (hold).

    Data edges are folded onto their bit period, so that a bit boundary without a transition still counts."""
    if len(clock_edges) == 0 or len(data_edges) == 0:
        raise ValueError(f"{len(clock_edges)} clock and {len(data_edges)} data edges, both are needed")
    phase = numpy.mod(data_edges, window)
    centre = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * phase / window))) * window / (2 * numpy.pi)
    spread = numpy.mod(phase - centre + window / 2, window) - window / 2
    latest, earliest = centre + spread.max(), centre + spread.min()
    setup = numpy.mod(clock_edges - latest, window)
    hold = numpy.mod(earliest - clock_edges, window)
    return setup.min(), hold.min()


def circular_mean(times, window):
    """Mean phase of times folded onto window, in 0 to window."""
    if len(times) == 0:
        raise ValueError("no edges to take a phase from")
    angle = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * numpy.asarray(times) / window)))
    return numpy.mod(angle * window / (2 * numpy.pi), window)


def data_offset(clock_edges, data_edges):
    """Offset of the data's crossings from the middle between latch clock crossings, -UI/2 to UI/2, positive late."""
    offset = circular_mean(data_edges, UI) - circular_mean(clock_edges, UI) - UI / 2
    return numpy.mod(offset + UI / 2, UI) - UI / 2


def clock_shift(reference_edges, edges):
    """Median time from the latest reference edge at or before each edge to it."""
    reference_edges, edges = numpy.asarray(reference_edges), numpy.asarray(edges)
    edges = edges[edges >= reference_edges.min()] if reference_edges.size else edges
    if reference_edges.size == 0 or edges.size == 0:
        raise ValueError("no clock edges to compare")
    latest = reference_edges[numpy.searchsorted(reference_edges, edges, side="right") - 1]
    return numpy.median(edges - latest)


def analyse(folder, bits, vdd):
    data = numpy.loadtxt(folder / "waves.txt", skiprows=1, ndmin=2)
    if data.shape[1] != len(NODES) + 3:
        raise ValueError(f"{folder / 'waves.txt'}: {data.shape[1]} columns, {len(NODES) + 3} expected")
    time = data[:, 0]
    wave = {node: data[:, column + 1] for column, node in enumerate(NODES)}
    window = time >= CHECK_FROM
    edges = {node: measure.clock_edges(time[window], wave[node][window], vdd / 2) for node in NODES[:-4]}
    for name, positive, negative in (("latch_clock", "ckp", "ckn"), ("data", "lp", "ln")):
        edges[name] = measure.clock_edges(time[window], (wave[positive] - wave[negative])[window], 0.0)
    figures, rows = {}, []

    def stage(label, clock, inputs, span):
        setup, hold = zip(*(margins(edges[clock][0], edges[node][0], span) for node in inputs))
        figures[f"{label}_setup_ps"], figures[f"{label}_hold_ps"] = 1e12 * min(setup), 1e12 * min(hold)
        rows.append((label, clock, 1e12 * min(setup), 1e12 * min(hold)))

    stage("l4_first", "c2_l4", ["d4"], PERIOD)
    stage("l3_first", "c2_l3", ["d3"], PERIOD)
    stage("l4_second", "c1", ["xdm4.even", "xdm4.odd"], 2 * PERIOD)
    stage("l3_second", "c1", ["xdm3.even", "xdm3.odd"], 2 * PERIOD)
    stage("word", "clk_word", [f"din{bit}" for bit in range(8)], 4 * PERIOD)
    figures["word_centre_error_ps"] = (figures["word_setup_ps"] - figures["word_hold_ps"]) / 2

    # din's window after each clk_word edge, as the logic's constraints take it
    figures["din_earliest_ps"] = figures["word_hold_ps"]
    figures["din_latest_ps"] = 1e12 * 4 * PERIOD - figures["word_setup_ps"]

    # clock path delays and the data's place on the latch clock
    rising_q = edges["qclk"][0][edges["qclk"][1]]
    figures["c2c_delay_ps"] = 1e12 * numpy.median(numpy.mod(rising_q - QUARTER, PERIOD))
    figures["divider_delay_ps"] = 1e12 * numpy.median(numpy.mod(edges["c2"][0] - rising_q[0], PERIOD))
    figures["l3_clock_shift_ps"] = 1e12 * clock_shift(edges["c2"][0], edges["c2_l3"][0])
    figures["data_offset_ps"] = 1e12 * data_offset(edges["latch_clock"][0], edges["data"][0])
    if abs(figures["data_offset_ps"]) > 1e12 * OFFSET_LIMIT:
        raise ValueError(f"{folder}: data {figures['data_offset_ps']:.1f} ps off the middle of the latch clock")

    # bits at each word clock edge against the serial stream
    words = []
    for when in edges["clk_word"][0][edges["clk_word"][0] < time[-1] - 0.3e-9]:
        sample = numpy.searchsorted(time, when + 0.1e-9)
        words.append([int(wave[f"din{bit}"][sample] > vdd / 2) for bit in range(8)])
    errors, checked, alignment = measure.compare_bits(bits, words, 0, len(bits))
    figures["bit_errors"], figures["bits_checked"], figures["alignment"] = errors, checked, alignment

    # supply current over whole word clock periods
    word_rise = edges["clk_word"][0][edges["clk_word"][1]]
    span = (time >= word_rise[0]) & (time <= word_rise[-1])
    for name, column in (("chain_current_ma", -2), ("demux_current_ma", -1)):
        figures[name] = -1e3 * numpy.trapezoid(data[span, column], time[span]) / (word_rise[-1] - word_rise[0])
    return figures, rows


def set_period(period):
    """Clock the bench at period (s) in place of 250 ps. The data source's shift and every edge stay as they are."""
    global PERIOD, UI, QUARTER, OFFSET_LIMIT
    if not 100e-12 <= period <= 400e-12:
        raise ValueError(f"a clock period of {period * 1e12:.1f} ps is outside 100 to 400 ps")
    PERIOD, UI, QUARTER, OFFSET_LIMIT = period, period / 2, period / 4, period / 10


def run_folder(corner, wire=WIRE, settings=None, shared=False):
    """$SIGNOFF_DIR under signoff, else a folder under build/demux named by corner, wire factor and settings."""
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    name = f"{corner}_wire{wire:g}" + "".join(f"_{key}{value:g}" for key, value in (settings or {}).items())
    if PERIOD != 250e-12:
        name += f"_word{8 * PERIOD * 1e12:.0f}ps"
    return FOLDER / (name + ("_shared" if shared else ""))


def run(corner, wire=WIRE, settings=None, shared=False):
    settings = settings or {}
    folder = run_folder(corner, wire, settings, shared)
    bits = prbs7(int(2 * STOP / PERIOD) + 16, BLOCK_SEED)
    spice.run(deck(bits, corner, wire, settings, shared), folder, "demux_timing", minutes=30)
    vdd = settings.get("vdd", spice.parameters(corner)["vdd"])
    return analyse(folder, bits, vdd)


def setting(text):
    key, _, value = text.partition("=")
    if key not in SETTINGS or not value:
        raise argparse.ArgumentTypeError(f"{text!r}: give one of {', '.join(SETTINGS)} as key=value")
    return key, float(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner name, repeatable; signoff's corner when omitted")
    parser.add_argument("--wire", type=float, default=WIRE, help=f"wire-load factor, {WIRE} unless given")
    parser.add_argument("--at", type=setting, action="append", default=[],
                        help="key=value in place of the corner's, for vdd, temp, rscale or cscale (repeatable)")
    parser.add_argument("--shared-clock", action="store_true", help="both first stages on c2, as before the retiming")
    parser.add_argument("--word-period", type=float, default=2.0,
                        help="clk_word period in ns, 2 (500 MHz) unless given; the ring runs at eight times its rate")
    arguments = parser.parse_args()
    set_period(arguments.word_period * 1e-9 / 8)
    settings = dict(arguments.at)
    for corner in arguments.corner or [spice.corner_name()]:
        before = spice.cpu_minutes()
        figures, rows = run(corner, arguments.wire, settings, arguments.shared_clock)
        table = ["| Stage | Clock | Setup (ps) | Hold (ps) |", "|---|---|---|---|"]
        table += [f"| {label} | {clock} | {setup:.1f} | {hold:.1f} |" for label, clock, setup, hold in rows]
        (run_folder(corner, arguments.wire, settings, arguments.shared_clock) / "timing.md").write_text("\n".join(table) + "\n")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        print(f"cpu_minutes = {spice.cpu_minutes() - before:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
