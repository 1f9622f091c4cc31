"""Characterisation and training at the corner, where the model bench and the lane bench both start."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import spice  # noqa: E402
from model import characterise  # noqa: E402
from training import host  # noqa: E402

TARGET_HZ = 4.0e9


def announce(text):
    """A step's start on stderr, so that the figures on stdout, which signoff reads, stay as they are."""
    print(text, file=sys.stderr, flush=True)


def prepare(folder, jobs=None, must_lock=True):
    """The corner's parameters and the training's result on them."""
    jobs = jobs or spice.pool_size()
    announce(f"characterisation at {spice.corner_name()}: pulses, bands, pump, filter and hold, {jobs} workers, "
             f"in {folder / 'characterise'}")
    parameters = characterise.run(folder / "characterise", jobs)
    announce(f"training on the model, in {folder / 'training'}")
    trained = host.train(parameters, folder / "training", target_hz=TARGET_HZ)
    if must_lock and (trained["cal_fail"] or not trained["locked"]):
        raise spice.SimulationError(f"training did not lock on the model: reason {trained['reason']}")
    return parameters, trained


def chosen(trained):
    """The training's choice as one line."""
    return f"band {trained['band']}, CTLE code {trained['code']}, icp {trained['icp']}"
