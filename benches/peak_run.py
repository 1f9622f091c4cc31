"""The peak-distortion eye's worst-case pattern on the transistor front end, against the model's height.

The victim sends the worst '1' and then the worst '0' of the pulses at one CTLE code, each bit the sign of its
cursor at the model's decision instant, and both aggressors send their worst patterns at the phase that the
model's crosstalk term assumes. One transient of the pulse runs' front end carries both rails, and a second with
the aggressors quiet gives the eye that they take away.
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic
from typing import NamedTuple

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import compare  # noqa: E402
import frontend  # noqa: E402
from sim import spice  # noqa: E402
from channel import transmitter  # noqa: E402
from model import characterise, eye, parameters  # noqa: E402

UI = transmitter.UI
AGGRESSORS = ("next", "fext")


class Pattern(NamedTuple):
    bits: dict
    offsets_s: dict
    decisions: tuple
    phase_s: float
    rails_v: tuple
    alone_v: tuple


# pattern

def cursors(time, values, ui, first):
    """Offsets k and samples p(first + k*ui) for every k whose instant falls on the pulse's record."""
    time, values = eye._pulse(time, values)
    low = int(numpy.floor((time[0] - first) / ui)) - 1
    high = int(numpy.ceil((time[-1] - first) / ui)) + 1
    offsets = numpy.arange(low, high + 1)
    instants = first + offsets * ui
    inside = (instants >= time[0]) & (instants <= time[-1])
    return offsets[inside], numpy.interp(instants[inside], time, values)


def aggressor_phase(time, values, ui, phase, resolution=eye.RESOLUTION):
    """Launch offset after the victim (0 to one UI) that puts the aggressor's worst alignment on the victim's
    decision instant phase, the first instant of that alignment from the aggressor's launch, and the whole UIs
    from that instant to the decision."""
    _, shift = eye.worst_crosstalk_v(time, values, ui, resolution)
    first = time[0] + shift
    whole = int(numpy.floor((phase - first) / ui))
    return phase - first - whole * ui, first, whole


def worst_pattern(time, victim, aggressors, ui, phase, resolution=eye.RESOLUTION):
    """Bits of the three transmitters for the worst '1' decided at bit decisions[0] and the worst '0' at
    decisions[1], phase after each bit's launch.

    Every bit within reach of a decision's cursors is the sign that pushes it towards the threshold, and the two
    rails' reaches do not overlap. The other bits are zeros. rails_v is the victim's voltage at both decisions by
    superposition of the pulses, so their difference is the peak-distortion height at phase.
    """
    ui = eye._ui(ui)
    windows, offsets = {}, {}
    offset, cursor = cursors(time, victim, ui, phase)
    if 0 not in offset:
        raise ValueError(f"the decision instant {phase:g} s lies outside the victim's record")
    windows["victim"] = (offset, cursor)
    for name, values in aggressors.items():
        offsets[name], first, whole = aggressor_phase(time, values, ui, phase, resolution)
        offset, cursor = cursors(time, values, ui, first)
        windows[name] = (offset - whole, cursor)

    # worst '1': the main cursor high and every other term low, a zero bit where a cursor is exactly zero
    symbols = {}
    for name, (offset, cursor) in windows.items():
        signs = numpy.where(cursor < 0, 1.0, -1.0)
        if name == "victim":
            signs[offset == 0] = 1.0
        symbols[name] = signs

    # one reach after the other, the first bit of the earliest reach at bit 0
    latest = max(int(offset.max()) for offset, _ in windows.values())
    earliest = min(int(offset.min()) for offset, _ in windows.values())
    reach = max(int(offset.max() - offset.min()) + 1 for offset, _ in windows.values())
    decisions = (latest, latest + reach)
    count = decisions[1] - earliest + 1
    bits, rails, alone = {}, [], []
    for name, (offset, cursor) in windows.items():
        bits[name] = [0] * count
        for decision, rail in zip(decisions, (1, -1)):
            for index, sign in zip(decision - offset, rail * symbols[name]):
                bits[name][index] = int(sign > 0)
    for rail in (1, -1):
        rails.append(float(sum(rail * numpy.dot(symbols[name], cursor) for name, (_, cursor) in windows.items())))
        alone.append(float(rail * numpy.dot(symbols["victim"], windows["victim"][1])))
    return Pattern(bits, offsets, decisions, float(phase), tuple(rails), tuple(alone))


# deck

def transmitters(bits, offsets, start=transmitter.START, channel=transmitter.CHANNEL):
    """transmitter.deck with the aggressors launched their offsets after the victim."""
    channel = Path(channel)
    if not channel.is_file():
        raise FileNotFoundError(f"channel netlist {channel} is missing")
    edge = transmitter.EDGE
    text = [f'.include "{channel}"']
    text += transmitter.driver("tx", bits["victim"], "tx_padp", "tx_padn", UI, start, edge)
    text += transmitter.driver("fext", bits["fext"], "fext_txpadp", "fext_txpadn", UI, start + offsets["fext"], edge)
    text += transmitter.termination("fext_rx", "fext_rxpadp", "fext_rxpadn")
    text += transmitter.driver("next", bits["next"], "next_rxpadp", "next_rxpadn", UI, start + offsets["next"], edge)
    text += transmitter.termination("next_tx", "next_txpadp", "next_txpadn")
    text.append("Xchannel tx_padp tx_padn rxp rxn next_txpadp next_txpadn next_rxpadp next_rxpadn "
                "fext_txpadp fext_txpadn fext_rxpadp fext_rxpadn channel")
    return "\n".join(text) + "\n"


def instants(pattern, start=transmitter.START):
    """Decision instants of the worst '1' and the worst '0' in the run.

    Each is the victim bit's launch plus the model's best phase, because the pulses were taken from their launch
    on this same front end and channel, and the pattern is the worst one only at that phase. A phase scan of the
    run would find more opening at phases where the pattern is no longer the worst.
    """
    return tuple(start + decision * UI + pattern.phase_s for decision in pattern.decisions)


def stop_time(pattern, start=transmitter.START):
    """Half a UI past the latest launch or decision, so that the run ends inside a bit and after every edge."""
    last = max([instants(pattern, start)[-1]] +
               [start + pattern.offsets_s.get(name, 0.0) + (len(bits) - 1) * UI for name, bits in pattern.bits.items()])
    return last + UI / 2


def deck(pattern, code, quiet=False, channel=transmitter.CHANNEL):
    """The pulse runs' front end at code, loading the termination, on the pattern's transmitters, with the
    aggressors sending zeros if quiet."""
    bits = dict(pattern.bits)
    if quiet:
        bits.update({name: [0] * len(bits[name]) for name in AGGRESSORS})
    source = transmitters(bits, pattern.offsets_s, channel=Path(channel).resolve())
    return (spice.header() + frontend.front_end(code, source) +
            f".options klu {characterise.SHUNT}\n"
            ".control\nsave v(cp) v(cn)\n"
            f"tran {characterise.PULSE_STEP * 1e12:g}p {stop_time(pattern) * 1e12:.1f}p 0 "
            f"{characterise.PULSE_MAX_STEP * 1e12:g}p\n"
            "wrdata peak.txt v(cp)-v(cn)\n"
            f"echo {spice.DONE}\n.endc\n")


# reading

def read_rails(path, at):
    """CTLE-output differential voltage at each instant of at, from a wrdata file of one vector."""
    time, columns = characterise.read_waves(path, 1)
    at = numpy.asarray(at, dtype=float)
    if numpy.any(at < time[0]) or numpy.any(at > time[-1]):
        raise spice.SimulationError(f"{path}: the run from {time[0]:g} to {time[-1]:g} s misses a decision instant")
    return numpy.interp(at, time, columns[:, 0])


def opening_mv(rails):
    """Worst '1' less worst '0', in mV. A shut eye or swapped rails give a negative opening."""
    one, zero = rails
    return 1e3 * float(one - zero)


# run

def run(parameters, code, folder):
    """Transistor opening of the worst-case pattern at code, with the aggressors active and quiet, against the
    model's peak-distortion height and its crosstalk term at the same phase."""
    if abs(parameters.ui_s / UI - 1) > 1e-9:
        raise ValueError(f"the pulses' UI {parameters.ui_s:g} s is not the transmitter's {UI:g} s")
    model = eye.peak_distortion(parameters, code)
    time, victim = parameters.pulse(code, "victim")
    aggressors = {name: parameters.pulse(code, name)[1] for name in AGGRESSORS}
    pattern = worst_pattern(time, victim, aggressors, UI, model.phase_s)
    built = opening_mv(pattern.rails_v)
    if abs(built / model.height_mv - 1) > 1e-6:
        raise ValueError(f"the pattern's opening {built:.3f} mV by superposition is not the model's "
                         f"{model.height_mv:.3f} mV")

    folder = Path(folder)
    # wall time only, since the model bench runs this beside its lock sweep's processes
    started = monotonic()
    cases = {"worst": False, "quiet": True}
    with ThreadPoolExecutor(max_workers=spice.pool_size()) as pool:
        runs = [pool.submit(spice.run, deck(pattern, code, quiet), folder / name, "peak") for name, quiet in cases.items()]
        for run in runs:
            run.result()
    wall = monotonic() - started
    rails = {name: read_rails(folder / name / "peak.txt", instants(pattern)) for name in cases}
    height, quiet = opening_mv(rails["worst"]), opening_mv(rails["quiet"])
    crosstalk = quiet - height
    model_crosstalk = opening_mv(pattern.alone_v) - built
    found = {"pd_height_mv": height, "pd_error_pct": compare.error_pct(model.height_mv, height),
             "pd_crosstalk_mv": crosstalk, "pd_crosstalk_error_pct": compare.error_pct(model_crosstalk, crosstalk)}

    report = {"corner": spice.corner_name(), "code": code, **found, "quiet_height_mv": quiet,
              "model_height_mv": model.height_mv, "model_crosstalk_mv": model_crosstalk,
              "model_crosstalk_terms_mv": list(model.crosstalk_mv), "phase_ps": 1e12 * pattern.phase_s,
              "rails_mv": {name: [1e3 * value for value in values] for name, values in rails.items()},
              "model_rails_mv": [1e3 * value for value in pattern.rails_v],
              "model_alone_mv": [1e3 * value for value in pattern.alone_v],
              "decisions": list(pattern.decisions), "bits_sent": len(pattern.bits["victim"]),
              "run_ui": stop_time(pattern) / UI,
              "offsets_ps": {name: 1e12 * value for name, value in pattern.offsets_s.items()},
              "wall_s": round(wall, 2),
              "bits": {name: "".join(map(str, bits)) for name, bits in pattern.bits.items()}}
    (folder / "peak.json").write_text(json.dumps(report, indent=1) + "\n")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("parameters", help="parameters.json of a characterisation at the corner")
    parser.add_argument("--code", type=int, required=True, help="CTLE code, the training's choice")
    parser.add_argument("--corner", help="a locked corner, when signoff does not give one")
    parser.add_argument("--out", help="run folder, in place of build/peak/<corner>")
    arguments = parser.parse_args()
    if arguments.corner and "SIGNOFF_HEADER" not in os.environ:
        os.environ["SIGNOFF_CORNER"] = arguments.corner
    folder = Path(arguments.out or spice.ROOT / "build" / "peak" / spice.corner_name()).resolve()
    return run(parameters.load(arguments.parameters), arguments.code, folder)


if __name__ == "__main__":
    spice.entry(main)
