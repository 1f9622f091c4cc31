"""The lane bench: block benches at the corner, then the whole transistor lane with PRBS7 through the channel.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; by hand, --corner names a
locked corner. Only figures are printed on stdout.

Steps: the CTLE code from transistor pulse responses (ctle_search), the band nearest 4 GHz at the window's middle
and the control voltage that sets the loaded VCO bench to 4 GHz within 200 ppm (vco), the filter state that gives
that control voltage (loop_filter), a pilot run of the lane with the transmitter idle to find the latch clock
edges, and the lane run itself with the transmitter's start placed so that those edges sample the middle of the
bits at the latch inputs.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402
from channel import transmitter  # noqa: E402

UI = transmitter.UI
PREAMBLE = 32
CHECKED = 127
TAIL = 48
PILOT = 3.0e-9
RESET_RELEASE = 0.6e-9
STEP = "1p"
DEFAULT_CODE = 3
FEEDBACK_BITS = 160
SHIFT = 0.15
SETTLE = 1.0e-9
ROTATION = 6.0e-9
SAVES = [f"v(din{i})" for i in range(8)] + ["v(clk_word)", "v(xlane.cp)", "v(xlane.cn)", "v(xlane.ckp)",
                                            "v(xlane.ckn)", "v(xlane.vctrl)", "v(xlane.fp)", "v(xlane.fn)", "i(vdd)"]


def controls(code, band, icp=4, hold=0, enable=1):
    """Static control pins as the logic holds them. They are DC levels, so ideal sources serve."""
    bits = {f"code{i}": code >> i & 1 for i in range(3)} | {f"band{i}": band >> i & 1 for i in range(5)}
    bits |= {f"icp{i}": icp >> i & 1 for i in range(3)} | {f"hold{i}": hold >> i & 1 for i in range(2)}
    bits |= {"fup": 0, "fdn": 0, "enable": enable}
    return "".join(f"v{name} {name} 0 {{{'vdd' if level else 0}}}\n" for name, level in bits.items())


def front_end_deck(code, bits, behavioural):
    """Transmitter, channel and front end, the limiting amplifier loaded by hogge_pd on a 4 GHz bench clock."""
    stop = transmitter.START + len(bits) * UI
    return (spice.header() + spice.netlist(behavioural) + transmitter.deck(bits) + controls(code, 0) +
            "vdd vdd 0 {vdd}\n" + "".join(f"ib{i} vdd b{i} 20u\n" for i in range(9)) +
            "xterm rxp rxn tp tn vdd 0 rx_term\n"
            "xctle tp tn code0 code1 code2 b0 cp cn vdd 0 ctle\n"
            "xla cp cn b1 b2 lp ln vdd 0 la\n"
            "vckp clock_source_p 0 pulse({vdd-0.3} {vdd} 0 20p 20p 105p 250p)\n"
            "vckn clock_source_n 0 pulse({vdd} {vdd-0.3} 0 20p 20p 105p 250p)\n"
            "rckp clock_source_p ckp 50\nrckn clock_source_n ckn 50\n"
            "xpd lp ln ckp ckn b3 b4 b5 b6 b7 b8 errp errn refp refn d3p d3n d4p d4n vdd 0 hogge_pd\n"
            f".control\nsave v(cp) v(cn) v(lp) v(ln)\ntran {STEP} {stop} 0 {STEP}\n"
            "wrdata pulse.txt v(cp)-v(cn) v(lp)-v(ln)\n"
            f"echo {spice.DONE}\n.endc\n")


def pulse_centre(code, folder, behavioural):
    """Time from a pulse's launch to the middle of its bit at the latch inputs: the mean of the two crossings."""
    lead = 12
    bits = [0] * lead + [1] + [0] * 12
    spice.run(front_end_deck(code, bits, behavioural), folder, "pulse")
    time, columns = spice.read_table(folder / "pulse.txt")
    launch = transmitter.START + lead * UI
    edges = measure.crossings(time, columns[:, 1], 0.0, "both")
    edges = edges[edges > launch]
    if len(edges) < 2:
        raise spice.SimulationError(f"{folder}: the isolated pulse never crossed at the limiting amplifier's output")
    return 0.5 * (edges[0] + edges[1]) - launch, float(numpy.ptp(columns[:, 1]))


def lane_deck(code, band, state, bits, neighbours, start, stop, behavioural):
    return (spice.header() + spice.netlist(behavioural) +
            transmitter.deck(bits, neighbours[0], neighbours[1], UI, start) +
            "vdd vdd 0 {vdd}\nvreference reference 0 {vdd}\niref reference iref 20u\n" + controls(code, band) +
            f"vreset reset_source 0 pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + 20e-12} 0)\n"
            "rreset reset_source div_reset 1k\n"
            "xlane rxp rxn iref code0 code1 code2 band0 band1 band2 band3 band4 icp0 icp1 icp2 hold0 hold1 "
            "fup fdn enable div_reset din0 din1 din2 din3 din4 din5 din6 din7 clk_word vdd 0 lane\n" +
            "".join(f"cload{i} din{i} 0 1f\n" for i in range(8)) + "cload_word clk_word 0 2f\n" +
            "".join(f".ic v({node})={volts:.6f}\n" for node, volts in state.items()) +
            f".control\nsave {' '.join(SAVES)}\ntran {STEP} {stop} 0 {STEP}\nwrdata lane.txt {' '.join(SAVES)}\n"
            f"echo {spice.DONE}\n.endc\n")


def run_lane(folder, *arguments):
    spice.run(lane_deck(*arguments), folder, "lane", minutes=60)
    time, columns = spice.read_table(folder / "lane.txt")
    return time, {name: columns[:, i] for i, name in enumerate(SAVES)}


def initial_state(vctrl, behavioural):
    """Filter and ring initial conditions, with node names inside the lane instance."""
    if "loop_filter" in behavioural:
        half = (vctrl - 0.35) / 2
        state = {"xlane.fp": 0.35 + half, "xlane.fn": 0.35 - half, "xlane.xlf.zerop": 0.35 + half,
                 "xlane.xlf.zeron": 0.35 - half, "xlane.xlf.common": 0.35}
    else:
        import loop_filter
        ports = {"xlf.outp": "fp", "xlf.outn": "fn"}
        state = {f"xlane.{ports.get(node, node)}": volts for node, volts in loop_filter.filter_state(vctrl).items()}
    if "vco" in behavioural:
        state["xlane.xvco.phase"] = 0.0
    else:
        import vco
        state |= vco.ring_nodes("xlane.xvco")
    return state


def choose(arguments, folder, behavioural):
    """CTLE code, band and control voltage, searched on block benches unless given."""
    code, band, vctrl = arguments.code, arguments.band, arguments.vctrl
    if code is None:
        import ctle_search
        code, _ = ctle_search.best_code(None, folder=folder / "ctle")
    if band is None or vctrl is None:
        import vco
        band = vco.middle_band(folder=folder / "band") if band is None else band
        vctrl = vco.tune(band, 4e9, 200, folder=folder / "tune") if vctrl is None else vctrl
    return code, band, vctrl


def aligned_start(folder, code, band, state, count, centre, behavioural):
    """Transmitter start that puts the middle of every bit at the latch inputs on a latch clock edge.

    A pilot run of the lane with the transmitter idle gives the clock edges, and the lane run is the same deck up
    to the pilot's end, because the transmitter starts only after it.
    """
    next_bits, fext_bits = transmitter.aggressors(count)
    time, wave = run_lane(folder / "pilot", code, band, state, [0] * count, (next_bits, fext_bits), PILOT + 1e-9, PILOT, behavioural)
    edges = measure.crossings(time, wave["v(xlane.ckp)"] - wave["v(xlane.ckn)"], 0.0, "both")
    edges = edges[edges > PILOT - 1.2e-9]
    if len(edges) < 6:
        raise spice.SimulationError("the latch clock did not run in the pilot")
    half, first = numpy.polyfit(numpy.arange(len(edges)), edges, 1)
    steps = int(numpy.ceil((PILOT + centre - first) / half))
    return first + steps * half - centre, half


def prbs(folder, code, band, vctrl, behavioural):
    """PRBS7 through the channel with both aggressors: bit errors, the CTLE-output eye and the energy."""
    state = initial_state(vctrl, behavioural)
    centre, swing = pulse_centre(code, folder / "pulse", behavioural)
    sent = transmitter.prbs7(PREAMBLE + CHECKED + TAIL)
    neighbours = transmitter.aggressors(len(sent))
    start, half = aligned_start(folder, code, band, state, len(sent), centre, behavioural)

    stop = start + len(sent) * UI + 1.5e-9
    time, wave = run_lane(folder / "run", code, band, state, sent, neighbours, start, stop, behavioural)

    vdd = spice.parameters()["vdd"]
    din = numpy.column_stack([wave[f"v(din{i})"] for i in range(8)])
    words, marginal = measure.sample_words(time, din, wave["v(clk_word)"], vdd / 2, start=RESET_RELEASE + 2e-9)
    errors, checked, alignment = measure.compare_bits(sent, words, PREAMBLE, CHECKED)

    ctle = wave["v(xlane.cp)"] - wave["v(xlane.cn)"]
    delay = centre - UI / 2
    window = (start + delay + PREAMBLE * UI, start + delay + (PREAMBLE + CHECKED) * UI)
    eye = measure.eye_profile(time, ctle, UI, *window, bits=sent)
    energy = measure.energy(time, measure.drawn_current(wave["i(vdd)"]), vdd, *window, 1 / UI)
    measure.eye_plot(folder / "eye.png", time, ctle, UI, *window,
                     f"CTLE output, transistors, {spice.corner_name()}, {CHECKED} PRBS7 bits", eye)

    report = {"corner": spice.corner_name(), "code": code, "band": band, "vctrl": vctrl, "start_ns": start * 1e9,
              "half_period_ps": half * 1e12, "pulse_centre_ps": centre * 1e12, "limited_swing_v": swing,
              "alignment": int(alignment), "marginal_samples": len(marginal), "bit_errors": int(errors),
              "bits_checked": int(checked), "eye_height_mv": eye.height_mv, "eye_width_ui": eye.width_ui,
              "eye_phase_ps": eye.phase * 1e12, "energy_pj": energy,
              "vctrl_mean": float(numpy.mean(wave["v(xlane.vctrl)"][time > start]))}
    (folder / "lane.json").write_text(json.dumps(report, indent=1) + "\n")
    return {"bit_errors": errors, "bits_checked": checked, "eye_height_mv": eye.height_mv,
            "eye_width_ui": eye.width_ui, "energy_pj": energy}


def feedback(folder, code, band, vctrl, behavioural):
    """The loop's sign: runs whose data start 0.15 UI early and late against one started at the eye centre.

    Data that arrive early leave the clock sampling late, so the error pulses lengthen and the pump must raise
    the filter's differential voltage, which the buffer turns into a higher vctrl; data that arrive late must
    lower it. The differential voltage is taken at the filter, because the buffer's own pole (about 25 MHz)
    holds vctrl back for the first few nanoseconds, and the buffer's sign is checked apart, by filter_state,
    which requires vctrl to rise with it. Each run's voltage is averaged over one whole rotation cycle of the
    pump (three clk_word cycles), in the same window for all three, because the ripple of the rotation and of
    the pump's pulses is larger than the move within the first few nanoseconds.
    """
    state = initial_state(vctrl, behavioural)
    centre, _ = pulse_centre(code, folder / "pulse", behavioural)
    sent = transmitter.prbs7(FEEDBACK_BITS)
    neighbours = transmitter.aggressors(len(sent))
    start, _ = aligned_start(folder, code, band, state, len(sent), centre, behavioural)
    opens = start + SHIFT * UI + centre + SETTLE
    window = (opens, opens + ROTATION)
    means = {}
    for name, shift in (("centre", 0.0), ("early", -SHIFT * UI), ("late", SHIFT * UI)):
        time, wave = run_lane(folder / name, code, band, state, sent, neighbours, start + shift, window[1], behavioural)
        inside = (time >= window[0]) & (time <= window[1])
        control = wave["v(xlane.fp)"] - wave["v(xlane.fn)"]
        means[name] = float(numpy.trapezoid(control[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    moves = {"early_mv": 1e3 * (means["early"] - means["centre"]), "late_mv": 1e3 * (means["centre"] - means["late"])}
    (folder / "feedback.json").write_text(json.dumps({"band": band, "vctrl": vctrl, "shift_ui": SHIFT, "window_ns": [w * 1e9 for w in window],
                                                      "mean_v": means, **moves}, indent=1) + "\n")
    return moves


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="a locked corner, when signoff does not give one")
    parser.add_argument("--out", default="build/lane/tt")
    parser.add_argument("--code", type=int)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--feedback", action="store_true", help="the loop's sign, from runs started early and late")
    parser.add_argument("--behavioural", default="", help="bring-up only: blocks taken from benches/behavioural")
    arguments = parser.parse_args()
    if arguments.corner and "SIGNOFF_HEADER" not in os.environ:
        os.environ["SIGNOFF_CORNER"] = arguments.corner
    if arguments.feedback and arguments.code is None:
        arguments.code = DEFAULT_CODE
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    code, band, vctrl = choose(arguments, folder, behavioural)
    figures = (feedback if arguments.feedback else prbs)(folder, code, band, vctrl, behavioural)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
