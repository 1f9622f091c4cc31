"""The lane bench: the model bench's characterisation and training, then the transistor lane on the training's codes.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; by hand, --corner names a
locked corner. Only figures are printed on stdout.

Steps: block simulations at the corner and the training code on the model (benches/corner_model.py), which choose
the CTLE code, the band and icp; the control voltage that sets the loaded VCO bench to 4 GHz within 200 ppm at that
band (vco); the filter state that gives that control voltage (loop_filter); the channel's delay and pulse length
from the characterisation, which size the isolated pulse run and the bits around the checked ones; a pilot run of
the lane with the transmitter idle to find the latch clock edges; and the lane run itself with the transmitter's
start placed so that those edges sample the middle of the bits at the latch inputs. The model's eye of the same
bits, built by superposition of the characterised pulses, is compared with the transistor eye at the CTLE output.
Each step's start and, at the end, the training's choice go to stderr.

--segments N splits the lane run into N runs side by side. Each sends the PRBS7 sequence from its own preamble
through its share of the 127 checked bits and its own tail, from the same start, state and operating point, and the
figures are taken over the union of the checked bits. `make lane` runs six segments, so that the bench alone keeps
more of an idle machine busy. signoff runs one, because it already runs benches side by side and every segment
repeats the pilot's span, the preamble, the tail, the clearance and the operating point (about 55 % more with six
segments, 47.6 against 30.8 CPU minutes at tt), which the CI's 60 minutes do not leave at its five lane points.
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import compare  # noqa: E402
import corner_model  # noqa: E402
import loop_filter  # noqa: E402
from sim import measure  # noqa: E402
from sim import spice  # noqa: E402
import vco  # noqa: E402
from channel import reach  # noqa: E402
from channel import transmitter  # noqa: E402
from model import eye as model_eye  # noqa: E402
from model import loop  # noqa: E402

UI = transmitter.UI
# at least this many bits before the checked ones, and more where the channel's pulses last longer
PREAMBLE = 32
CHECKED = 127
# Bits after the checked ones, beyond the channel's delay in whole bits. With CLEARANCE the run goes on at least
# 2.5 ns after the last checked bit reaches the channel's end, 1 ns more than the shortest run that still held every
# checked bit on the 6 dB channel.
TAIL = 7
# the isolated pulse: bits before it, and bits past the peak's arrival at the channel's end for both crossings
PULSE_LEAD = 12
PULSE_AFTER = 4
PILOT = 1.5e-9
SETTLED = 0.5e-9
CLEARANCE = 1.5e-9
RESET_RELEASE = 0.6e-9
STEP = "1p"
FEEDBACK_BITS = 160
# the filter's capacitors are three times those of the first loop, so a rotation's charge moves it a third as far,
# and the offset is 0.3 UI to keep the move well above the loop-sign rows' 0.25 mV
SHIFT = 0.3
SETTLE = 1.0e-9
ROTATION = 6.0e-9
SAVES = [f"v(din{i})" for i in range(8)] + ["v(clk_word)", "v(xlane.cp)", "v(xlane.cn)", "v(xlane.ckp)",
                                            "v(xlane.ckn)", "v(xlane.vctrl)", "v(xlane.fp)", "v(xlane.fn)", "i(vdd)"]


def controls(code, band, icp, hold=0, enable=1):
    """Static control pins as the logic holds them. They are DC levels, so ideal sources serve."""
    bits = {f"code{i}": code >> i & 1 for i in range(3)} | {f"band{i}": band >> i & 1 for i in range(5)}
    bits |= {f"icp{i}": icp >> i & 1 for i in range(3)} | {f"hold{i}": hold >> i & 1 for i in range(2)}
    bits |= {"fup": 0, "fdn": 0, "enable": enable}
    return "".join(f"v{name} {name} 0 {{{'vdd' if level else 0}}}\n" for name, level in bits.items())


def front_end_deck(code, bits, behavioural):
    """Transmitter, channel and front end, the limiting amplifier loaded by hogge_pd on a 4 GHz bench clock."""
    stop = transmitter.START + len(bits) * UI
    return (spice.header() + spice.netlist(behavioural) + transmitter.deck(bits) + controls(code, 0, 0) +
            "vdd vdd 0 {vdd}\n" + spice.bias_block({i: f"b{i}" for i in range(9)}) +
            "xterm rxp rxn tp tn vdd 0 rx_term\n"
            "xctle tp tn code0 code1 code2 b0 cp cn vdd 0 ctle\n"
            "xla cp cn b1 b2 lp ln vdd 0 la\n"
            "vckp clock_source_p 0 pulse({vdd-0.3} {vdd} 0 20p 20p 105p 250p)\n"
            "vckn clock_source_n 0 pulse({vdd} {vdd-0.3} 0 20p 20p 105p 250p)\n"
            "rckp clock_source_p ckp 50\nrckn clock_source_n ckn 50\n"
            "xpd lp ln ckp ckn b3 b4 b5 b6 b7 b8 errp errn refp refn d3p d3n d4p d4n vdd 0 hogge_pd\n"
            ".options klu\n"
            f".control\nsave v(cp) v(cn) v(lp) v(ln)\ntran {STEP} {stop} 0 {STEP}\n"
            "wrdata pulse.txt v(cp)-v(cn) v(lp)-v(ln)\n"
            f"echo {spice.DONE}\n.endc\n")


def pulse_centre(code, folder, behavioural, reached):
    """Time from a pulse's launch to the middle of its bit at the latch inputs: the mean of the two crossings."""
    after = int(numpy.ceil(reached.delay / UI + PULSE_AFTER - 1e-9))
    bits = [0] * PULSE_LEAD + [1] + [0] * (after - 1)
    spice.run(front_end_deck(code, bits, behavioural), folder, "pulse")
    time, columns = spice.read_table(folder / "pulse.txt")
    launch = transmitter.START + PULSE_LEAD * UI
    edges = measure.crossings(time, columns[:, 1], 0.0, "both")
    edges = edges[edges > launch]
    if len(edges) < 2:
        raise spice.SimulationError(f"{folder}: the isolated pulse did not cross twice at the limiting amplifier's "
                                    f"output in the run's {1e9 * (time[-1] - launch):.3f} ns after its launch, on a "
                                    f"channel of {1e9 * reached.delay:.3f} ns delay")
    return 0.5 * (edges[0] + edges[1]) - launch, float(numpy.ptp(columns[:, 1]))


def channel_reach(parameters, folder):
    """The channel's delay and pulse length: the characterisation's, or from runs of the channel alone without one."""
    if parameters is not None:
        return reach.ChannelReach.from_dict(parameters.pulses.get("channel"))
    return reach.run(folder / "channel")


def bit_counts(reached):
    """Bits before the checked ones and after them, for the channel's reach."""
    preamble = max(PREAMBLE, int(numpy.ceil(reached.settled / UI - 1e-9)))
    return preamble, int(numpy.ceil(reached.delay / UI - 1e-9)) + TAIL


def lane_deck(settings, state, bits, neighbours, start, stop, behavioural):
    return (spice.header() + spice.netlist(behavioural) +
            transmitter.deck(bits, neighbours[0], neighbours[1], UI, start) +
            "vdd vdd 0 {vdd}\nvreference reference 0 {vdd}\niref reference iref 20u\n" +
            controls(settings.code, settings.band, settings.icp) +
            f"vreset reset_source 0 pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + 20e-12} 0)\n"
            "rreset reset_source div_reset 1k\n"
            "xlane rxp rxn iref code0 code1 code2 band0 band1 band2 band3 band4 icp0 icp1 icp2 hold0 hold1 "
            "fup fdn enable div_reset din0 din1 din2 din3 din4 din5 din6 din7 clk_word vdd 0 lane\n" +
            "".join(f"cload{i} din{i} 0 1f\n" for i in range(8)) + "cload_word clk_word 0 2f\n" +
            "".join(f".ic v({node})={volts:.6f}\n" for node, volts in state.items()) +
            ".options klu\n"
            f".control\nsave {' '.join(SAVES)}\ntran {STEP} {stop} 0 {STEP}\nwrdata lane.txt {' '.join(SAVES)}\n"
            f"echo {spice.DONE}\n.endc\n")


def run_lane(folder, *arguments, beside=True):
    spice.run(lane_deck(*arguments), folder, "lane", minutes=60, beside=beside)
    table = folder / "lane.txt"
    if not table.is_file():
        raise spice.SimulationError(f"{table}: ngspice wrote no waveforms")
    try:
        time, columns = spice.read_table(table)
    except ValueError as error:
        raise spice.SimulationError(f"{table}: {error}") from None
    if columns.shape[1] != len(SAVES):
        raise spice.SimulationError(f"{table}: {columns.shape[1]} waveforms where the deck saves {len(SAVES)}")
    return time, {name: columns[:, i] for i, name in enumerate(SAVES)}


def initial_state(vctrl, folder, behavioural):
    """Filter and ring initial conditions, with node names inside the lane instance."""
    if "loop_filter" in behavioural:
        half = (vctrl - 0.35) / 2
        state = {"xlane.fp": 0.35 + half, "xlane.fn": 0.35 - half, "xlane.xlf.zerop": 0.35 + half,
                 "xlane.xlf.zeron": 0.35 - half, "xlane.xlf.common": 0.35}
    else:
        state = loop_filter.filter_state(vctrl, folder=folder / "filter", instance="xlane.xlf", ports=("fp", "fn"))
    if "vco" in behavioural:
        state["xlane.xvco.phase"] = 0.0
    else:
        state |= vco.ring_nodes("xlane.xvco")
    return state


class Settings(NamedTuple):
    code: int
    band: int
    icp: int
    vctrl: float


def choose(arguments, folder, ahead=None):
    """CTLE code, band and icp from the training on the model, and the control voltage from the VCO bench.

    By hand, --code, --band, --icp and --vctrl skip the characterisation and training (bring-up only); then no
    model is built and no agreement figure is printed. ahead(code, parameters), where given, is called before the
    tuning, for runs that need only the code.
    """
    given = (arguments.code, arguments.band, arguments.icp)
    parameters, trained = None, None
    if None in given:
        parameters, trained = corner_model.prepare(folder)
        code, band, icp = trained["code"], trained["band"], trained["icp"]
        corner_model.announce(f"training chose {corner_model.chosen(trained)}")
    else:
        code, band, icp = given
    if ahead is not None:
        ahead(code, parameters)
    if arguments.vctrl is None:
        corner_model.announce(f"vco tuning to 4 GHz at band {band}, in {folder / 'tune'}")
        vctrl = vco.tune(band, corner_model.TARGET_HZ, 200, folder=folder / "tune")
    else:
        vctrl = arguments.vctrl
    return Settings(code, band, icp, vctrl), parameters, trained


def aligned_start(folder, settings, state, count, centre, behavioural):
    """Transmitter start that puts the middle of every bit at the latch inputs on a latch clock edge.

    A pilot run of the lane with the transmitter idle gives the clock edges, and the lane run is the same deck up
    to the pilot's end, because the transmitter starts only after it.
    """
    next_bits, fext_bits = transmitter.aggressors(count)
    corner_model.announce(f"pilot of the lane with the transmitter idle, in {folder / 'pilot'}")
    time, wave = run_lane(folder / "pilot", settings, state, [0] * count, (next_bits, fext_bits), PILOT + 1e-9, PILOT,
                          behavioural)
    edges = measure.crossings(time, wave["v(xlane.ckp)"] - wave["v(xlane.ckn)"], 0.0, "both")
    edges = edges[edges > SETTLED]
    if len(edges) < 6:
        raise spice.SimulationError("the latch clock did not run in the pilot")
    half, first = numpy.polyfit(numpy.arange(len(edges)), edges, 1)
    steps = int(numpy.ceil((PILOT + centre - first) / half))
    return first + steps * half - centre, half


def agreement(parameters, settings, sent, neighbours, transistor, folder, preamble):
    """The model's eye of the same bits, by superposition of the characterised pulses, against the transistors."""
    corner_model.announce("comparison with the model's eye by superposition of the pulses")
    built = model_eye.superposition_eye(parameters, settings.code, sent, *neighbours, first_bit=preamble, bit_count=CHECKED)
    measure.eye_plot(folder / "eye_model.png", built.time_s, built.volts, UI, built.begin_s, built.begin_s + CHECKED * UI,
                     f"CTLE output, model by superposition, {spice.corner_name()}, {CHECKED} PRBS7 bits", built.profile)
    return compare.eye_agreement(built, transistor)


def isolated_pulse(folder, settings, parameters, behavioural, pulse=None):
    """The channel's reach and pulse_centre's (centre, swing) at the code: pulse's (reach, future), where the bench
    ran it ahead."""
    if pulse is not None:
        reached, future = pulse
        return reached, future.result()
    reached = channel_reach(parameters, folder)
    corner_model.announce(f"isolated pulse through the front end at CTLE code {settings.code}, in {folder / 'pulse'}")
    return reached, pulse_centre(settings.code, folder / "pulse", behavioural, reached)


class Segment(NamedTuple):
    first: int
    count: int
    sent: list
    neighbours: tuple


def shares(count, segments):
    """(first, count) of each segment's share of count checked bits in order, the earlier shares one bit longer
    where count does not divide evenly."""
    if isinstance(segments, bool) or not isinstance(segments, int) or not 1 <= segments <= count:
        raise ValueError(f"the {count} checked bits split into 1 to {count} segments, not {segments!r}")
    size, extra = divmod(count, segments)
    found, first = [], 0
    for index in range(segments):
        length = size + (index < extra)
        found.append((first, length))
        first += length
    return found


def split(sent, neighbours, preamble, tail, segments):
    """The lane run's bits as segments: each sends the sequence from its own preamble through its share of the
    checked bits and its own tail, with the aggressors' bits of the same span, so that every checked bit has
    the history that it has in the one run."""
    if len(sent) != preamble + CHECKED + tail or any(len(bits) != len(sent) for bits in neighbours):
        raise ValueError(f"{len(sent)} bits sent, where the preamble, the checked bits and the tail are "
                         f"{preamble + CHECKED + tail}, with aggressors of {[len(bits) for bits in neighbours]}")
    found = []
    for first, count in shares(CHECKED, segments):
        span = slice(first, first + preamble + count + tail)
        found.append(Segment(first, count, sent[span], tuple(bits[span] for bits in neighbours)))
    return found


class Union(NamedTuple):
    bit_errors: int
    bits_checked: int
    alignment: int
    marginal_samples: int
    eye: measure.EyeProfile
    energy_pj: float
    vctrl_mean: float
    plotted: list
    segments: list


def union_figures(segments, runs, start, centre, preamble, vdd):
    """Bit errors, the CTLE-output eye and the energy over the union of the segments' checked bits.

    runs holds each segment's (time, wave) in order. Every segment's transmitter starts at start, so the checked
    bits of all of them lie on one bit grid, the transmitter's, and the eye labels each segment by its own bits.
    """
    if len(runs) != len(segments):
        raise ValueError(f"{len(segments)} segments of the lane run gave {len(runs)} results")
    delay = centre - UI / 2
    eye_pieces, energy_pieces, plotted, vctrl, rows = [], [], [], [], []
    for index, (segment, run) in enumerate(zip(segments, runs)):
        try:
            if run is None:
                raise ValueError("the run gave no result")
            time, wave = run
            missing = [name for name in SAVES if name not in wave]
            if missing:
                raise ValueError(f"the run holds no {', '.join(missing)}")
            din = numpy.column_stack([wave[f"v(din{i})"] for i in range(8)])
            words, marginal = measure.sample_words(time, din, wave["v(clk_word)"], vdd / 2,
                                                   start=RESET_RELEASE + 2e-9)
            errors, checked, alignment = measure.compare_bits(segment.sent, words, preamble, segment.count)

            ctle = wave["v(xlane.cp)"] - wave["v(xlane.cn)"]
            if not numpy.all(numpy.isfinite(ctle)):
                raise ValueError("the CTLE output holds NaN or infinity")
            window = (start + delay + preamble * UI, start + delay + (preamble + segment.count) * UI)
            current = measure.drawn_current(wave["i(vdd)"])
            energy = measure.energy(time, current, vdd, *window, 1 / UI)
        except ValueError as error:
            raise ValueError(f"segment {index} of the lane run (checked bits {segment.first} to "
                             f"{segment.first + segment.count - 1}): {error}") from None
        eye_pieces.append((time, ctle, *window, segment.sent))
        energy_pieces.append((time, current, *window))
        # a two-UI trace needs three bits, so a shorter share is drawn with the bit either side of it
        plotted.append((time, ctle, *window) if segment.count >= 3 else (time, ctle, window[0] - UI, window[1] + UI))
        vctrl.append(wave["v(xlane.vctrl)"][time > start])
        rows.append({"first_bit": segment.first, "bits_sent": len(segment.sent), "bit_errors": errors,
                     "bits_checked": checked, "alignment": alignment, "marginal_samples": len(marginal),
                     "energy_pj": energy})

    # one lane keeps one word alignment, so a segment aligned apart has slipped
    alignments = [row["alignment"] for row in rows]
    if len(set(alignments)) > 1:
        raise ValueError(f"the segments of the lane run align their words at {alignments} bits, not at one")
    eye = measure.joint_eye_profile(eye_pieces, UI)
    energy = measure.joint_energy(energy_pieces, vdd, 1 / UI)
    return Union(sum(row["bit_errors"] for row in rows), sum(row["bits_checked"] for row in rows), alignments[0],
                 sum(row["marginal_samples"] for row in rows), eye, energy,
                 float(numpy.mean(numpy.concatenate(vctrl))), plotted, rows)


def prbs(folder, settings, parameters, behavioural, loop_gain=False, pulse=None, segments=1):
    """PRBS7 through the channel with both aggressors: bit errors, the CTLE-output eye and the energy.

    With loop_gain the same bench also measures the loop's gain (see feedback), and its run serves as the centre run,
    because the centre run's deck is this run's up to the end of the feedback window. pulse, where given, is the
    channel's reach with the future of the isolated pulse's pulse_centre, run ahead beside the tuning. segments
    above 1 split the run into that many runs side by side (see split), each started as the one run would be.
    """
    state = initial_state(settings.vctrl, folder, behavioural)
    reached, (centre, swing) = isolated_pulse(folder, settings, parameters, behavioural, pulse)
    preamble, tail = bit_counts(reached)
    sent = transmitter.prbs7(preamble + CHECKED + tail)
    neighbours = transmitter.aggressors(len(sent))
    parts = split(sent, neighbours, preamble, tail, segments)
    start, half = aligned_start(folder, settings, state, len(sent), centre, behavioural)

    names = ["run"] if segments == 1 else [f"segment{index}" for index in range(segments)]
    cases = {name: (part.sent, part.neighbours, start, start + len(part.sent) * UI + CLEARANCE)
             for name, part in zip(names, parts)}
    window = feedback_window(start, centre)
    middle = names[0]
    if loop_gain:
        # the first segment's deck is the one run's up to its last bit, which must come after the window
        if start + len(parts[0].sent) * UI < window[1]:
            middle = "centre"
            cases[middle] = (sent, neighbours, start, window[1])
        cases |= {"early": (sent, neighbours, start - SHIFT * UI, window[1]),
                  "late": (sent, neighbours, start + SHIFT * UI, window[1])}
    beside = ", with the runs started early and late beside it" if loop_gain else ""
    if segments == 1:
        corner_model.announce(f"lane, {len(sent)} PRBS7 bits with both aggressors{beside}, in {folder}")
    else:
        lengths = ", ".join(str(len(part.sent)) for part in parts)
        corner_model.announce(f"lane in {segments} segments side by side, {lengths} PRBS7 bits with both "
                              f"aggressors{beside}, in {folder}")

    # split, every run waits for the bench's share, so that CAHRINGCDR_JOBS bounds the whole pool
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        runs = dict(zip(cases, pool.map(lambda name: run_lane(folder / name, settings, state, *cases[name],
                                                                behavioural, beside=segments == 1), cases)))

    vdd = spice.parameters()["vdd"]
    found = union_figures(parts, [runs[name] for name in names], start, centre, preamble, vdd)
    eye = found.eye
    runs_named = f" in {segments} runs" if segments > 1 else ""
    measure.joint_eye_plot(folder / "eye.png", found.plotted, UI,
                           f"CTLE output, transistors, {spice.corner_name()}, {CHECKED} PRBS7 bits{runs_named}", eye)
    figures = {"bit_errors": found.bit_errors, "bits_checked": found.bits_checked, "eye_height_mv": eye.height_mv,
               "eye_width_ui": eye.width_ui, "energy_pj": found.energy_pj}
    if parameters is not None:
        figures |= agreement(parameters, settings, sent, neighbours, eye, folder, preamble)
    if loop_gain:
        figures |= gain_figures({"run": runs[middle], "early": runs["early"], "late": runs["late"]}, window,
                                settings, parameters, sent, folder)

    report = {"corner": spice.corner_name(), **settings._asdict(), "start_ns": start * 1e9,
              "half_period_ps": half * 1e12, "pulse_centre_ps": centre * 1e12, "limited_swing_v": swing,
              "channel_delay_ps": reached.delay * 1e12, "channel_settled_ps": reached.settled * 1e12,
              "preamble_bits": preamble, "tail_bits": tail,
              "alignment": int(found.alignment), "marginal_samples": found.marginal_samples,
              "eye_phase_ps": eye.phase * 1e12, "vctrl_mean": found.vctrl_mean, **figures}
    if segments > 1:
        report["segments"] = found.segments
    (folder / "lane.json").write_text(json.dumps(report, indent=1) + "\n")
    return figures


def feedback_window(start, centre):
    """One whole pump rotation, SETTLE after the first bit of the later of the shifted runs reaches the latches."""
    opens = start + SHIFT * UI + centre + SETTLE
    return opens, opens + ROTATION


def gain_figures(runs, window, settings, parameters, sent, folder):
    """Filter moves of the early and late runs against the centre run, and the model's prediction of them."""
    means = {name: window_mean(time, wave["v(xlane.fp)"] - wave["v(xlane.fn)"], *window)
             for name, (time, wave) in (("centre", runs["run"]), ("early", runs["early"]), ("late", runs["late"]))}
    moves = loop_moves(means, SHIFT)
    if parameters is not None:
        # the window from the start of bit 0 at the latches, with the detector's charge at the bits' transitions
        after_bit0 = SHIFT * UI + SETTLE + UI / 2
        predicted = loop.pattern_move_mv(parameters, settings.icp, SHIFT, sent, UI,
                                         (after_bit0, after_bit0 + ROTATION)) / SHIFT
        moves["model_mv_per_ui"] = predicted
        moves["move_error_pct"] = compare.error_pct(moves["move_mv_per_ui"], predicted)
    (folder / "feedback.json").write_text(json.dumps({**settings._asdict(), "shift_ui": SHIFT,
                                                      "window_ns": [w * 1e9 for w in window],
                                                      "mean_v": means, **moves}, indent=1) + "\n")
    return moves


def feedback(folder, settings, parameters, behavioural, pulse=None):
    """The loop's gain alone: runs whose data start 0.3 UI early and late against one started at the eye centre.

    Data that arrive early leave the clock sampling late, so the error pulses lengthen and the pump must raise
    the filter's differential voltage, which the buffer turns into a higher vctrl; data that arrive late must
    lower it. The differential voltage is taken at the filter, because the buffer's own pole (about 25 MHz)
    holds vctrl back for the first few nanoseconds, and the buffer's sign is checked apart, by filter_state,
    which requires vctrl to rise with it. Each run's voltage is averaged over one whole rotation cycle of the
    pump (three clk_word cycles), in the same window for all three, because the ripple of the rotation and of
    the pump's pulses is larger than the move within the first few nanoseconds. The three runs go side by side.
    """
    state = initial_state(settings.vctrl, folder, behavioural)
    _, (centre, _) = isolated_pulse(folder, settings, parameters, behavioural, pulse)
    sent = transmitter.prbs7(FEEDBACK_BITS)
    neighbours = transmitter.aggressors(len(sent))
    start, _ = aligned_start(folder, settings, state, len(sent), centre, behavioural)
    window = feedback_window(start, centre)

    cases = {"run": start, "early": start - SHIFT * UI, "late": start + SHIFT * UI}
    corner_model.announce(f"lanes started early, centred and late, side by side, in {folder}")
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        runs = dict(zip(cases, pool.map(lambda name: run_lane(folder / name, settings, state, sent, neighbours,
                                                                cases[name], window[1], behavioural), cases)))
    return gain_figures(runs, window, settings, parameters, sent, folder)


# arithmetic

def window_mean(time, values, start, stop, slack=1e-15):
    """Time average of a waveform over start to stop (s), which the run must cover to within slack.

    The trapezoidal integral is divided by the span of the samples inside the window.
    """
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError(f"time and values must be matching traces, not {time.shape} and {values.shape}")
    if not stop > start:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s is empty")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2 or not numpy.all(numpy.isfinite(values[inside])):
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s holds fewer than two finite samples")
    if numpy.any(numpy.diff(time[inside]) < 0):
        raise ValueError("the run's time does not rise")
    return float(numpy.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def loop_moves(means, shift):
    """Moves of the filter's mean differential voltage in mV, for data started shift UI early and late.

    early_mv is the early run less the centre run and late_mv the centre run less the late run, so both are
    positive for a loop of the right sign. move_mv_per_ui is their mean over the shift.
    """
    if not shift > 0:
        raise ValueError(f"the shift must be positive, not {shift}")
    missing = {"centre", "early", "late"} - set(means)
    if missing or not all(numpy.isfinite(means[name]) for name in ("centre", "early", "late")):
        raise ValueError(f"the feedback runs need finite means for centre, early and late, not {means}")
    early, late = 1e3 * (means["early"] - means["centre"]), 1e3 * (means["centre"] - means["late"])
    return {"early_mv": early, "late_mv": late, "move_mv_per_ui": (early + late) / (2 * shift)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="a locked corner, when signoff does not give one")
    parser.add_argument("--out", default="build/lane/tt")
    parser.add_argument("--code", type=int)
    parser.add_argument("--band", type=int)
    parser.add_argument("--icp", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--feedback", action="store_true", help="the loop's gain alone, from runs started early and late")
    parser.add_argument("--gain-corner", help="at this corner, with wire 1 and nominal passives, the lane also measures the loop's gain")
    parser.add_argument("--behavioural", default="", help="bring-up only: blocks taken from benches/behavioural")
    parser.add_argument("--segments", type=int, default=1,
                        help="runs side by side that share the checked bits (make lane runs 6, signoff 1)")
    arguments = parser.parse_args()
    shares(CHECKED, arguments.segments)
    if arguments.feedback and arguments.segments != 1:
        raise ValueError("--segments splits the PRBS run, and --feedback runs none")
    if arguments.corner and "SIGNOFF_HEADER" not in os.environ:
        os.environ["SIGNOFF_CORNER"] = arguments.corner
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=1) as ahead:
        pulses = []

        def pulse_ahead(code, parameters):
            reached = channel_reach(parameters, folder)
            corner_model.announce(f"isolated pulse through the front end at CTLE code {code}, beside the tuning, in "
                                  f"{folder / 'pulse'}")
            pulses.append((reached, ahead.submit(pulse_centre, code, folder / "pulse", behavioural, reached)))

        settings, parameters, _ = choose(arguments, folder, pulse_ahead)
        if arguments.feedback:
            figures = feedback(folder, settings, parameters, behavioural, pulses[0])
        else:
            found = spice.parameters()
            nominal = all(found[key] == 1.0 for key in ("rscale", "cscale", "wire"))
            figures = prbs(folder, settings, parameters, behavioural,
                           nominal and spice.corner_name() == arguments.gain_corner, pulses[0], arguments.segments)
    corner_model.announce(f"lane at {spice.corner_name()} ran band {settings.band}, CTLE code {settings.code}, "
                          f"icp {settings.icp}, vctrl {settings.vctrl:.4f} V")
    return figures


if __name__ == "__main__":
    spice.entry(main)
