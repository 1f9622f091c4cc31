"""CTLE code search from transistor pulse responses through the channel, rx_term and ctle.

best_code(corner) runs one pulse response a code and returns the code whose peak-distortion eye at the CTLE output
is largest, with every code's pulse response and cursors. The CTLE is loaded by the la and four latch inputs, as
in the front-end benches, and the aggressors stay quiet.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import frontend  # noqa: E402
from sim import spice  # noqa: E402
from channel import transmitter  # noqa: E402

UI = transmitter.UI
LEAD = 8
TAIL = 40
PRECURSORS = 2


def pulse_deck(code, channel=transmitter.CHANNEL):
    channel = Path(channel).resolve()
    bits = [0] * LEAD + [1] + [0] * TAIL
    stop = transmitter.START + len(bits) * UI
    return (frontend.front_end(code, transmitter.deck(bits, channel=channel)) +
            f".control\nsave v(cp) v(cn)\ntran 0.5p {stop * 1e12:.1f}p 0 1p\n"
            "wrdata pulse.txt v(cp)-v(cn)\n"
            f"echo {spice.DONE}\n.endc\n")


def pulse_response(code, corner=None, folder=None, channel=transmitter.CHANNEL):
    """Differential CTLE output for one 1-UI pulse on zeros, less its baseline and halved to a +-1 symbol.

    Time is taken from the launch of the pulse at the transmitter.
    """
    folder = Path(folder or frontend.default_folder(corner) / "pulse" / f"code{code}")
    spice.run(spice.header(corner) + pulse_deck(code, channel), folder, "pulse")
    time, columns = spice.read_table(folder / "pulse.txt")
    launch = transmitter.START + LEAD * UI
    baseline = numpy.interp(launch, time, columns[:, 0])
    return time - launch, (columns[:, 0] - baseline) / 2


def cursors(time, pulse, phase, precursors=PRECURSORS):
    """Samples of the pulse at phase + k UI, from -precursors to the end of the record, as {k: volts}."""
    time = numpy.asarray(time, dtype=float)
    pulse = numpy.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.shape != pulse.shape or time.size < 2:
        raise ValueError("time and pulse must be matching 1-d arrays")
    found = {}
    for k in range(-precursors, int((time[-1] - phase) / UI) + 1):
        when = phase + k * UI
        if when < time[0]:
            raise ValueError(f"the record starts after cursor {k}")
        found[k] = float(numpy.interp(when, time, pulse))
    return found


def peak_distortion(time, pulse, step=0.5e-12):
    """Best sampling phase and its eye height 2 (h0 - sum |hk|), searched within half a UI of the pulse peak."""
    time = numpy.asarray(time, dtype=float)
    pulse = numpy.asarray(pulse, dtype=float)
    if time.size < 2 or time.shape != pulse.shape or not numpy.all(numpy.isfinite(pulse)):
        raise ValueError("time and pulse must be matching finite 1-d arrays")
    peak = time[numpy.argmax(pulse)]
    best = None
    for phase in numpy.arange(peak - UI / 2, peak + UI / 2, step):
        taps = cursors(time, pulse, phase)
        height = 2 * (taps[0] - sum(abs(value) for k, value in taps.items() if k))
        if best is None or height > best["eye_mv"] / 1e3:
            best = {"phase_ps": phase * 1e12, "eye_mv": height * 1e3, "main_mv": taps[0] * 1e3,
                    "post1_mv": taps[1] * 1e3, "pre1_mv": taps[-1] * 1e3}
    return best


def best_code(corner=None, codes=frontend.CODES, channel=transmitter.CHANNEL, folder=None, jobs=None):
    """Return (code, responses): the code with the largest peak-distortion eye, lowest code on a tie.

    responses[code] holds time and pulse (arrays, seconds and volts for a +-1 symbol) and the eye figures of
    peak_distortion (phase_ps, eye_mv, main_mv, post1_mv, pre1_mv). The codes run side by side, jobs at once.
    """
    folder = Path(folder or frontend.default_folder(corner) / "pulse")

    def one(code):
        time, pulse = pulse_response(code, corner, folder / f"code{code}", channel=channel)
        return code, {"time": time, "pulse": pulse, **peak_distortion(time, pulse)}

    with ThreadPoolExecutor(max_workers=jobs or spice.pool_size()) as pool:
        responses = dict(pool.map(one, codes))
    code = max(responses, key=lambda key: (round(responses[key]["eye_mv"], 3), -key))
    return code, responses


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="a locked corner, when signoff does not give one")
    parser.add_argument("--out", help="run folder, in place of the one under build/")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once, spice.pool_size() unless given")
    options = parser.parse_args()
    code, responses = best_code(options.corner, folder=options.out, jobs=options.jobs)
    for key, row in responses.items():
        print(f"code={key} " + " ".join(f"{name}={row[name]:.1f}" for name in ("eye_mv", "main_mv", "post1_mv", "pre1_mv", "phase_ps")))
    print(f"best_code={code}")


if __name__ == "__main__":
    main()
