"""Delay and pulse length of a channel netlist, from transient runs of the channel alone."""

import json
from pathlib import Path
from typing import NamedTuple

from channel import transmitter
from sim import measure
from sim import spice

UI = transmitter.UI
PULSES = ("victim", "next", "fext")
FRACTION = 0.005
HOLD = 4 * UI
RUN = 10e-9
STEP = 2e-12


class ChannelReach(NamedTuple):
    delay: float
    settled: float
    slowest: str
    pulses: dict

    def to_dict(self):
        return {"delay_s": self.delay, "settled_s": self.settled, "slowest": self.slowest,
                "pulses": {which: reach._asdict() for which, reach in self.pulses.items()}}

    @classmethod
    def from_dict(cls, data):
        try:
            pulses = {which: measure.Reach(**reach) for which, reach in data["pulses"].items()}
            return combined(pulses)
        except (KeyError, TypeError, AttributeError) as error:
            raise ValueError(f"a channel reach needs its pulses' delay, onset, settled and peak ({error})") from None


def deck(which, stop=RUN, channel=transmitter.CHANNEL, step=STEP):
    """One bit on one transmitter at the transmitter's start, into passive terminations at every pair end."""
    if which not in PULSES:
        raise ValueError(f"a channel pulse is one of {PULSES}, not {which!r}")
    bits = {name: [1, 0] if name == which else None for name in PULSES}
    return (transmitter.deck(bits["victim"], bits["next"], bits["fext"], channel=Path(channel).resolve()) +
            "\n".join(transmitter.termination("rx", "rxp", "rxn")) + "\n" +
            ".options klu\n"
            f".control\ntran {step * 1e12:g}p {(transmitter.START + stop) * 1e12:.1f}p 0 {step * 1e12:g}p\n"
            f"wrdata {which}.txt v(rxp)-v(rxn)\necho {spice.DONE}\n.endc\n")


def combined(pulses):
    """The channel's reach from each pulse's: the victim's delay, and the latest time at which any pulse settles."""
    if "victim" not in pulses:
        raise ValueError(f"a channel reach needs the victim's pulse, not only {sorted(pulses)}")
    slowest = max(pulses, key=lambda which: pulses[which].settled)
    return ChannelReach(pulses["victim"].delay, pulses[slowest].settled, slowest, dict(pulses))


def reaches(traces, launch=transmitter.START, fraction=FRACTION, hold=HOLD):
    """combined() of the pulses in traces ({which: (time, volts)}), each settled within fraction of the victim's
    peak."""
    if "victim" not in traces:
        raise ValueError(f"a channel reach needs the victim's pulse, not only {sorted(traces)}")
    victim = measure.pulse_reach(*traces["victim"], launch, fraction, hold)
    found = {which: measure.pulse_reach(*trace, launch, fraction, hold, reference=abs(victim.peak))
             for which, trace in traces.items()}
    return combined(found)


def run(folder, channel=transmitter.CHANNEL, stop=RUN, pool=None):
    """The reach of channel from one run a pulse, side by side in pool if given, written to folder/reach.json."""
    folder = Path(folder)

    def one(which):
        spice.run(deck(which, stop, channel), folder, which)
        time, columns = spice.read_table(folder / f"{which}.txt")
        return time, columns[:, 0]

    traces = dict(zip(PULSES, (pool.map if pool else map)(one, PULSES)))
    try:
        found = reaches(traces)
    except ValueError as error:
        raise ValueError(f"{Path(channel).name}: {error}") from None
    (folder / "reach.json").write_text(json.dumps(found.to_dict(), indent=1) + "\n")
    return found
