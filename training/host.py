"""ctypes host that runs the C training code on the logic's cycle model and the lane around it."""

import ctypes
import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import parameters as parameters_module  # noqa: E402
from model import plant as plant_module  # noqa: E402

SOURCES = [ROOT / "training" / "training.c", ROOT / "training" / "training.h"]
LIBRARY = "libtraining.so"
COMMAND = ["gcc", "-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", "-shared", "-fPIC"]
# TRAINING_SANITIZERS=1 builds libtraining_sanitized.so instead, which Python loads only with libasan in LD_PRELOAD
SANITIZED_LIBRARY = "libtraining_sanitized.so"
SANITIZERS = ["-fsanitize=address,undefined", "-fno-sanitize-recover=all", "-fno-omit-frame-pointer", "-g"]
DEFAULT_BUILD = ROOT / "build" / "training"
NOMINAL_PRODUCT = 15.0e3
CODES = 8
TIMEOUT_SCALE = 8
SWEEP_WORDS = 2048

READ = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_uint8)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_uint8, ctypes.c_uint16)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait", WAIT)]


def sanitized():
    return os.environ.get("TRAINING_SANITIZERS", "") not in ("", "0")


def build(folder=DEFAULT_BUILD):
    """Path of the library in folder, compiled when it is missing or older than its sources."""
    folder = Path(folder)
    library = folder / (SANITIZED_LIBRARY if sanitized() else LIBRARY)
    if not library.exists() or library.stat().st_mtime < max(source.stat().st_mtime for source in SOURCES):
        folder.mkdir(parents=True, exist_ok=True)
        flags = SANITIZERS if sanitized() else []
        command = COMMAND + flags + ["-o", str(library), str(SOURCES[0]), "-lm"]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"{' '.join(command)} failed:\n{done.stderr}")
    return library


def load(folder=DEFAULT_BUILD):
    library = ctypes.CDLL(str(build(folder)))
    library.training_run.argtypes = [ctypes.POINTER(Bus), ctypes.c_uint16, ctypes.c_uint16, ctypes.c_uint16,
                                     ctypes.c_uint32]
    library.training_run.restype = ctypes.c_int
    library.training_icp_code.argtypes = [ctypes.c_double]
    library.training_icp_code.restype = ctypes.c_int
    return library


def icp_currents(library=None):
    """The C code's table of unit currents, in amperes, by icp code."""
    library = library or load()
    return list((ctypes.c_double * 8).in_dll(library, "training_icp_current_a"))


def icp_code(kvco_hz_per_v, library=None):
    """The training's icp code for a KVCO, from the C code's own rule."""
    if not (isinstance(kvco_hz_per_v, (int, float)) and math.isfinite(kvco_hz_per_v) and kvco_hz_per_v > 0):
        raise ValueError(f"KVCO must be a positive number, not {kvco_hz_per_v!r}")
    return int((library or load()).training_icp_code(float(kvco_hz_per_v)))


def lane_inputs(given, eye_height=None):
    """(parameters, eye heights in volts by code, source path or None) from a path, a dict or Parameters.

    A corner file without pulses must carry eye_height_v, and eye_height(parameters, code) overrides both.
    """
    source = None
    if isinstance(given, parameters_module.Parameters):
        data = parameters_module._plain(given.to_dict())
    elif isinstance(given, dict):
        data = given
    else:
        source = Path(given).resolve()
        try:
            data = json.loads(source.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{source}: not JSON ({error})") from None
    parameters = plant_module.lane_parameters(data)
    if eye_height is not None:
        heights = [float(eye_height(parameters, code)) for code in range(parameters_module.CODES)]
    elif isinstance(data.get("eye_height_v"), list):
        heights = [float(height) for height in data["eye_height_v"]]
    elif parameters.pulses is None:
        raise ValueError("parameters without pulses must carry eye_height_v")
    else:
        heights = plant_module.eye_heights(parameters)
    return parameters, heights, source


def hold_span_mv(parameters):
    """The characterised span from hold low to hold high in whole millivolts, as the hold_span register takes it."""
    span = 1e3 * (float(parameters.hold_v["high"]) - float(parameters.hold_v["low"]))
    if not (math.isfinite(span) and 1 <= round(span) <= 0xFFFF):
        raise ValueError(f"hold span of {span!r} mV is not a positive register value")
    return round(span)


def lane_data(parameters, heights):
    """The corner-file form of a lane's inputs: everything but the pulses, and the eye height of each code."""
    data = parameters_module._plain(parameters.to_dict())
    return {key: data[key] for key in plant_module.LANE_KEYS} | {"eye_height_v": list(heights)}


def _first(events, kind, after=0.0, test=None):
    for time, name, *values in events:
        if name == kind and time >= after and (test is None or test(values)):
            return time
    return None


def train(parameters, folder, target_hz=4e9, seed=1, timeout_scale=TIMEOUT_SCALE, sweep_words=SWEEP_WORDS,
          eye_height=None, handoff="worst", build_folder=None, hold_span=None, reference_stop_us=None):
    """Runs the training code on the logic's model and the lane at a corner's parameters, and writes
    folder/trace.txt, folder/log.txt and folder/replay.json.

    lock_us runs from the soft reset to the lock detector's pass at the default CTLE code 3, and sweep_us over
    the CTLE sweep. hold_span overrides the hold span in millivolts that the parameters' holds give, and
    clk_ref stays low from reference_stop_us on. The plant is returned under "plant" for plots and checks.
    """
    parameters, heights, source = lane_inputs(parameters, eye_height)
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target_hz must be a positive frequency, not {target_hz!r}")
    from model import logic as logic_module
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = load(build_folder or folder / "build")
    lane = plant_module.Lane(parameters, target_hz, seed, heights, handoff)
    stop_fs = None if reference_stop_us is None else round(reference_stop_us * 1e9)
    plant = plant_module.Plant(lane, logic_module.Logic(), stop_fs)

    # the callbacks keep Python errors for after the run, since they cannot cross the C code
    errors = []

    def guarded(function, fallback):
        def call(*arguments):
            if errors:
                return fallback
            try:
                return function(*arguments)
            except Exception as error:  # noqa: BLE001
                errors.append(error)
                return fallback
        return call

    bus = Bus(READ(guarded(plant.read, plant_module.STATUS_WRITABLE)), WRITE(guarded(plant.write, None)),
              WAIT(guarded(plant.wait, None)))
    target = plant_module.target_count(target_hz)
    span = hold_span_mv(parameters) if hold_span is None else int(hold_span)
    if not 1 <= span <= 0xFFFF:
        raise ValueError(f"hold span of {span} mV is not a positive register value")
    reason = library.training_run(ctypes.byref(bus), target, span, timeout_scale, sweep_words)
    if not errors:
        status = guarded(plant.read, 0)(plant_module.STATUS)
    trace = folder / "trace.txt"
    plant.write_trace(trace)
    plant.write_log(folder / "log.txt")
    if errors:
        raise errors[0]

    # what a replay needs
    if source is None:
        source = folder / "lane_parameters.json"
        source.write_text(json.dumps(lane_data(parameters, heights), indent=1) + "\n")
    replay = {"parameters": str(source), "eye_height_v": heights, "seed": seed, "target_hz": target_hz,
              "target_count": target, "hold_span_mv": span, "handoff": handoff, "timeout_scale": timeout_scale,
              "sweep_words": sweep_words,
              "words": sum(value if operation == "wait" else 1 for _, operation, _, value in plant.trace)}
    (folder / "replay.json").write_text(json.dumps(replay, indent=1) + "\n")

    pins = plant.outputs
    events = plant.events
    reset = _first(events, "soft reset")
    locked = _first(events, "locked", test=lambda values: values[0] == plant_module.DEFAULTS[plant_module.CTLE])
    sweep_start = _first(events, "state", test=lambda values: values[0] == "ctle sweep")
    sweep_end = _first(events, "state", after=sweep_start or math.inf, test=lambda values: values[0] != "ctle sweep")
    steps = {}
    states = [(time, values[0]) for time, name, *values in events if name == "state"]
    for (time, state), (following, _) in zip(states, states[1:] + [(plant.time_s, None)]):
        steps[state] = steps.get(state, 0.0) + 1e6 * (following - time)
    return {
        "band": int(pins["band"]), "icp": int(pins["icp"]), "code": int(pins["code"]),
        "vctrl_v": lane.loop.vctrl, "frequency_hz": lane.loop.frequency(),
        "locked": bool(status & plant_module.LOCKED), "cal_fail": bool(status & plant_module.CAL_FAIL),
        "reason": (status & plant_module.REASON_MASK) >> plant_module.REASON_SHIFT, "returned": reason,
        "lock_us": None if locked is None else 1e6 * (locked - reset),
        "sweep_us": None if sweep_start is None or sweep_end is None else 1e6 * (sweep_end - sweep_start),
        "steps_us": steps, "target_count": target, "hold_span_mv": span, "trace": trace, "log": folder / "log.txt",
        "plant": plant,
        "icp_currents_a": icp_currents(library),
    }


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="run the training code on the model at a parameter file")
    parser.add_argument("parameters")
    parser.add_argument("--out", required=True)
    parser.add_argument("--target-hz", type=float, default=4e9)
    arguments = parser.parse_args()
    result = train(arguments.parameters, arguments.out, arguments.target_hz)
    for key, value in result.items():
        if key != "plant":
            print(f"{key} = {value}")
