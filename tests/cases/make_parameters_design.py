"""A synthetic Parameters file from the design values, written by tests/conftest.py to
build/tests/parameters_design.json at the start of every test session, or to a path given here.

Nothing in it is simulated: the tests of the model and the training read it as a known, plausible corner.
"""

import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from model import parameters  # noqa: E402

UI = 125e-12
STEP = 1e-12
LENGTH = 32 * UI
MAIN_DELAY = 600e-12
NEXT_DELAY = 225e-12
CROSSTALK = 0.02
FILTER = {"r_ohm": 2.6e3 / 3, "c1_f": 270e-12, "c2_f": 9e-12, "buffer_gain": 1.0, "buffer_pole_hz": 25e6}
VCTRL = [0.25, 0.35, 0.45]
BAND_RANGE = (3.3e9, 4.8e9)
TUNING = 0.06
PUMP_UNIT = 4e-6
PUMP_STEP = 1.5e-6


def cursors(code):
    """Cursors from -2 to +4 UI: the main cursor stays at 0.2 V and more peaking trades post-cursor for pre-cursor."""
    return {-2: 0.004, -1: 0.012 + 0.002 * code, 0: 0.2, 1: 0.06 - 0.006 * code, 2: 0.02 - 0.002 * code, 3: 0.006, 4: 0.002}


def shape(time, delay, taps):
    """Raised-cosine interpolation of the cursors: smooth, exact at delay + k UI and flat on every cursor."""
    values = numpy.zeros_like(time)
    for k, level in taps.items():
        x = (time - delay - k * UI) / UI
        values += level * numpy.where(abs(x) < 1, 0.5 * (1 + numpy.cos(numpy.pi * x)), 0.0)
    return values


def design():
    time = numpy.arange(round(LENGTH / STEP)) * STEP
    codes = []
    for code in range(parameters.CODES):
        taps = cursors(code)
        codes.append({"code": code,
                      "victim": numpy.round(shape(time, MAIN_DELAY, taps), 7),
                      "next": numpy.round(CROSSTALK * shape(time, NEXT_DELAY, taps), 8),
                      "fext": numpy.round(CROSSTALK * shape(time, MAIN_DELAY, taps), 8)})

    # bands in equal ratio at the window's middle, each tuning +-6 % over the window
    middle = BAND_RANGE[0] * (BAND_RANGE[1] / BAND_RANGE[0]) ** (numpy.arange(parameters.BANDS) / (parameters.BANDS - 1))
    bands = [[f * (1 - TUNING), f, f * (1 + TUNING)] for f in middle]

    current = PUMP_UNIT + PUMP_STEP * numpy.arange(parameters.CODES)
    frequency = numpy.logspace(4, 9, 101)
    impedance = parameters.transimpedance(frequency, **FILTER)
    alone = parameters.transimpedance(frequency, FILTER["r_ohm"], FILTER["c1_f"], FILTER["c2_f"], 1.0, numpy.inf)
    return parameters.Parameters(
        corner={"name": "design", "vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0, "wire": 1.0},
        ui_s=UI,
        pulses={"step_s": STEP, "start_s": 0.0, "codes": codes},
        vco={"vctrl_v": VCTRL, "frequency_hz": bands},
        hold_v={"low": 0.38 * 0.7, "middle": 0.35, "high": 0.61 * 0.7},
        pump={"codes": list(range(parameters.CODES)), "current_a": current, "kpd_a_per_rad": current / numpy.pi},
        filter={**FILTER, "ac": {"frequency_hz": frequency, "re_ohm": impedance.real, "im_ohm": impedance.imag,
                                 "filter_re_ohm": alone.real, "filter_im_ohm": alone.imag}})


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "tests" / "parameters_design.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    design().save(target)
