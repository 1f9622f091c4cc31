"""Setup and hold of every demultiplexer stage on both half-rate branches, from the real divider chain at 4 GHz."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402
from channel.transmitter import BLOCK_SEED, prbs7  # noqa: E402

FOLDER = spice.ROOT / "build" / "demux"
PERIOD = 250e-12
QUARTER = PERIOD / 4
LATCH_DELAY = 25e-12
EDGE = 20e-12
START = 0.4e-9
RELEASE = 0.38e-9
STOP = 9e-9
CHECK_FROM = 3.8e-9
WIRE = 2
CELLS = ["divider", "demux_1to2"]
NODES = ["qclk", "c2", "c1", "clk_word", "d3", "d4", "xdm3.even", "xdm3.odd", "xdm4.even", "xdm4.odd",
         *[f"din{bit}" for bit in range(8)]]


def pwl(times, levels, stop):
    """PWL text of a CMOS level that steps to each level at each time, with ramps of EDGE centred on the times."""
    points, level = ["0 {%g*vdd}" % levels[0]], levels[0]
    for when, new in zip(times, levels):
        if new != level:
            points += [f"{(when - EDGE / 2) * 1e12:.2f}p {{{level}*vdd}}", f"{(when + EDGE / 2) * 1e12:.2f}p {{{new}*vdd}}"]
            level = new
    points.append(f"{stop * 1e12:.0f}p {{{level}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def stand_in(name, source, out):
    """Two inverters standing in for the output stage of clock_to_cmos or cml_to_cmos, with a real source impedance."""
    return (f"r{name} {source} {name}_in 50\n"
            f"N{name}_p1 {name}_mid {name}_in vdd vdd pmos_lvt nfin=2\nN{name}_n1 {name}_mid {name}_in 0 0 nmos_lvt nfin=2\n"
            f"N{name}_p2 {out} {name}_mid vdd vdd pmos_lvt nfin=4\nN{name}_n2 {out} {name}_mid 0 0 nmos_lvt nfin=4\n"
            f"c{name}_mid {name}_mid 0 {{0.15f*wire*cscale}}\n")


def cells():
    if "SIGNOFF_NETLIST" in os.environ or set(CELLS) <= set(spice.leaf_cells() if spice.CONFIG.exists() else []):
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT / "circuits" / (name + ".sp")}"\n' for name in [*CELLS, "demux_1to4"])


def deck(bits):
    """The I clock rises at n * PERIOD. L4 takes the even serial bits at I rising, L3 the odd ones at I falling."""
    count = int(STOP / PERIOD) + 1
    rising = [n * PERIOD for n in range(count)]
    even, odd = bits[0::2][:count], bits[1::2][:count]
    lines = [spice.header(None if "SIGNOFF_HEADER" in os.environ else corner_name, wire=WIRE), cells(),
             "vsupply vdd 0 {vdd}", "vchain vdd_chain 0 {vdd}", "vdemux vdd_demux 0 {vdd}",
             f"vclock q_source 0 pulse(0 {{vdd}} {QUARTER - EDGE / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             stand_in("qconv", "q_source", "qclk"),
             f"vdata4 l4_source 0 {pwl([t + LATCH_DELAY for t in rising], even, STOP)}",
             f"vdata3 l3_source 0 {pwl([t + PERIOD / 2 + LATCH_DELAY for t in rising], odd, STOP)}",
             stand_in("conv4", "l4_source", "d4"), stand_in("conv3", "l3_source", "d3"),
             f"vreset reset_source 0 pwl(0 {{vdd}} {RELEASE * 1e12:.0f}p {{vdd}} {RELEASE * 1e12 + 20:.0f}p 0)",
             "rreset reset_source div_reset 50",
             "xdiv1 qclk div_reset c2 c2b vdd_chain 0 divider", "xdiv2 c2 div_reset c1 c1b vdd_chain 0 divider",
             "xdiv3 c1 div_reset clk_word cwb vdd_chain 0 divider",
             "xdm3 d3 c2 c1 din0 din2 din4 din6 vdd_demux 0 demux_1to4",
             "xdm4 d4 c2 c1 din1 din3 din5 din7 vdd_demux 0 demux_1to4",
             "cqclk qclk 0 {0.2f*10*wire*cscale}", "cc2 c2 0 {0.2f*30*wire*cscale}", "cc1 c1 0 {0.2f*30*wire*cscale}",
             "cword clk_word 0 {0.2f*50*wire*cscale}", "cd3 d3 0 {0.2f*20*wire*cscale}", "cd4 d4 0 {0.2f*20*wire*cscale}",
             *[f"cdin{bit} din{bit} 0 {{0.2f*50*wire*cscale}}" for bit in range(8)],
             "Nlogic_p logic_clock clk_word vdd vdd pmos_lvt nfin=2", "Nlogic_n logic_clock clk_word 0 0 nmos_lvt nfin=2",
             "clogic logic_clock 0 {0.2f*5*wire*cscale}",
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {STOP * 1e12:.0f}p",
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


def analyse(folder, bits, vdd):
    data = numpy.loadtxt(folder / "waves.txt", skiprows=1, ndmin=2)
    if data.shape[1] != len(NODES) + 3:
        raise ValueError(f"{folder / 'waves.txt'}: {data.shape[1]} columns, {len(NODES) + 3} expected")
    time = data[:, 0]
    wave = {node: data[:, column + 1] for column, node in enumerate(NODES)}
    window = time >= CHECK_FROM
    edges = {node: measure.clock_edges(time[window], wave[node][window], vdd / 2) for node in NODES}
    figures, rows = {}, []

    def stage(label, clock, inputs, span):
        setup, hold = zip(*(margins(edges[clock][0], edges[node][0], span) for node in inputs))
        figures[f"{label}_setup_ps"], figures[f"{label}_hold_ps"] = 1e12 * min(setup), 1e12 * min(hold)
        rows.append((label, clock, 1e12 * min(setup), 1e12 * min(hold)))

    stage("l4_first", "c2", ["d4"], PERIOD)
    stage("l3_first", "c2", ["d3"], PERIOD)
    stage("l4_second", "c1", ["xdm4.even", "xdm4.odd"], 2 * PERIOD)
    stage("l3_second", "c1", ["xdm3.even", "xdm3.odd"], 2 * PERIOD)
    stage("word", "clk_word", [f"din{bit}" for bit in range(8)], 4 * PERIOD)
    figures["word_centre_error_ps"] = (figures["word_setup_ps"] - figures["word_hold_ps"]) / 2

    # bits at each word clock edge against the serial stream
    rising_q = edges["qclk"][0][edges["qclk"][1]]
    figures["c2c_delay_ps"] = 1e12 * numpy.median(numpy.mod(rising_q - QUARTER, PERIOD))
    figures["divider_delay_ps"] = 1e12 * numpy.median(numpy.mod(edges["c2"][0] - rising_q[0], PERIOD))
    words = []
    for when in edges["clk_word"][0][edges["clk_word"][0] < time[-1] - 0.3e-9]:
        sample = numpy.searchsorted(time, when + 0.1e-9)
        words.append([int(wave[f"din{bit}"][sample] > vdd / 2) for bit in range(8)])
    errors, checked, _ = measure.compare_bits(bits, words, 0, len(bits))
    figures["bit_errors"], figures["bits_checked"] = errors, checked

    # supply current over whole word clock periods
    word_rise = edges["clk_word"][0][edges["clk_word"][1]]
    span = (time >= word_rise[0]) & (time <= word_rise[-1])
    for name, column in (("chain_current_ma", -2), ("demux_current_ma", -1)):
        figures[name] = -1e3 * numpy.trapezoid(data[span, column], time[span]) / (word_rise[-1] - word_rise[0])
    return figures, rows


def run_folder(corner):
    """$SIGNOFF_DIR under signoff, else a folder under build/demux named by corner and the bench's wire factor."""
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return FOLDER / f"{corner}_wire{WIRE:g}"


def run(corner):
    global corner_name
    corner_name = corner
    folder = run_folder(corner)
    bits = prbs7(int(2 * STOP / PERIOD) + 16, BLOCK_SEED)
    spice.run(deck(bits), folder, "demux_timing", minutes=10)
    vdd = spice.parameters(corner)["vdd"]
    return analyse(folder, bits, vdd)


corner_name = spice.corner_name()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner name, repeatable; signoff's corner when omitted")
    arguments = parser.parse_args()
    for corner in arguments.corner or [spice.corner_name()]:
        figures, rows = run(corner)
        table = ["| Stage | Clock | Setup (ps) | Hold (ps) |", "|---|---|---|---|"]
        table += [f"| {label} | {clock} | {setup:.1f} | {hold:.1f} |" for label, clock, setup, hold in rows]
        (run_folder(corner) / "timing.md").write_text("\n".join(table) + "\n")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
