"""The model bench: block simulations at the corner, then the model and the training code on them.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; by hand, --corner names a
locked corner. Only figures are printed on stdout, and each step's start and the training's choice on stderr.
"""

import argparse
import concurrent.futures
import json
import math
import multiprocessing
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import corner_model  # noqa: E402
import pdcp  # noqa: E402
import peak_run  # noqa: E402
from sim import spice  # noqa: E402
from model import eye, loop  # noqa: E402
from model import parameters as parameters_module  # noqa: E402
from model import plant  # noqa: E402
from training import host  # noqa: E402

TARGET_HZ = corner_model.TARGET_HZ
JITTER_HZ = 10e6
DESIGN_R_OHM = 2.6e3 / 3

# lock over every band's frequency scaled by the same factor, 41 points over +-1%
OFFSETS = 41
OFFSET_SPAN = 0.01


def icp_product_error(parameters, trained):
    """Distance of the chosen code's Icp*R*KVCO, which sets the loop gain, from its nominal value, in percent.

    The unit current is a voltage across a resistor of R's kind, so Icp*R holds over rscale while Icp alone moves
    by 20%. R is the fitted filter resistor of the corner, and the nominal product was set at R = 867 ohm.
    """
    kvco = parameters.kvco_hz_per_v(trained["band"], trained["vctrl_v"])
    current = parameters.pump["current_a"][trained["icp"]]
    resistance = parameters.filter["r_ohm"] / DESIGN_R_OHM
    return 100.0 * abs(current * resistance * kvco / host.NOMINAL_PRODUCT - 1.0)


def offsets(count=OFFSETS, span=OFFSET_SPAN):
    """Factors on every band's frequency, evenly from 1 - span to 1 + span."""
    if count < 2 or not (math.isfinite(span) and 0 < span < 1):
        raise ValueError(f"a sweep needs at least 2 points and a span between 0 and 1, not {count} and {span!r}")
    return [1.0 - span + 2.0 * span * index / (count - 1) for index in range(count)]


def scaled_bands(parameters, factor):
    """The lane's inputs with every band's frequency scaled by factor."""
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor > 0):
        raise ValueError(f"band scale {factor!r} is not a positive number")
    data = parameters_module._plain(parameters.to_dict())
    data["vco"]["frequency_hz"] = [[factor * frequency for frequency in band] for band in data["vco"]["frequency_hz"]]
    return data


def train_offset(data, folder, heights, build_folder):
    """One point of the lock sweep: factor, locked, reason, lock_us and sweep_us."""
    trained = host.train(data, folder, target_hz=TARGET_HZ, eye_height=lambda _, code: heights[code],
                         build_folder=build_folder)
    return {"locked": bool(trained["locked"] and not trained["cal_fail"]), "reason": int(trained["reason"]),
            "lock_us": trained["lock_us"], "sweep_us": trained["sweep_us"]}


def sweep_workers(busy=spice.busy_cores):
    """Training processes for the lock sweep: the bench's own share, or the cores idle at the sweep's start where
    the bench borrows idle cores and they are more."""
    return max(1, spice.idle_workers(spice.own_share(), busy))


def lock_sweep(parameters, folder, factors=None, workers=None, beside=None):
    """The training at every factor of offsets() on the corner's parameters, in a pool of sweep_workers()
    processes. beside(), where given, is called once the processes have started, for work in threads of this one.
    An error of the training code or the model ends the bench, because a point that did not run can count neither
    as locked nor as failed."""
    factors = offsets() if factors is None else list(factors)
    heights = plant.eye_heights(parameters)
    build_folder = folder / "build"
    host.build(build_folder)
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers or sweep_workers(), mp_context=context) as pool:
        jobs = [pool.submit(train_offset, scaled_bands(parameters, factor), folder / f"offset_{index:02d}", heights,
                            build_folder) for index, factor in enumerate(factors)]
        if beside is not None:
            beside()
        results = [{"factor": factor} | job.result() for factor, job in zip(factors, jobs)]
    (folder / "lock_sweep.json").write_text(json.dumps(results, indent=1) + "\n")
    return results


def sweep_figures(results, least=OFFSETS):
    """lock_failures, the offsets that did not lock, and lock_us and sweep_us as the worst over the offsets.

    A sweep with any failure gives no lock or sweep time, so those rows go without a figure and fail beside the
    count's. A sweep shorter than least, or a point without its result, raises ValueError.
    """
    if len(results) < least:
        raise ValueError(f"the lock sweep has {len(results)} points, not at least {least}")
    failures, locks, sweeps = 0, [], []
    for result in results:
        locked = result.get("locked")
        if not isinstance(locked, bool):
            raise ValueError(f"lock sweep point without a locked flag: {result!r}")
        if not locked:
            failures += 1
            continue
        times = [result.get("lock_us"), result.get("sweep_us")]
        if not all(isinstance(time, (int, float)) and math.isfinite(time) and time > 0 for time in times):
            raise ValueError(f"locked sweep point without its lock and sweep times: {result!r}")
        locks.append(times[0])
        sweeps.append(times[1])
    found = {"lock_failures": failures}
    if not failures:
        found |= {"lock_us": max(locks), "sweep_us": max(sweeps)}
    return found


def figures(parameters, trained, transfer, bathtub, sweep):
    """The model's rows at the code, band, icp and control voltage that the training chose, from its loop
    transfer and bathtub there, and the lock rows from sweep_figures of the lock sweep.

    The loop's rows are taken at the band and icp that the training had chosen, even where it ended in cal_fail.
    transfer None (a detector and pump gain that is not positive, so no loop to model) leaves out the loop's rows,
    so that they fail.
    """
    opening = eye.peak_distortion(parameters, trained["code"])
    loop_rows = {} if transfer is None else {
        "bandwidth_mhz": transfer.bandwidth_hz() / 1e6,
        "peaking_db": transfer.peaking_db(),
        "jtol_uipp": transfer.jitter_tolerance_uipp(JITTER_HZ, bathtub.width_estimate_ui / 2)}
    return {**loop_rows,
            **sweep,
            "training_reason": trained["reason"],
            "xtalk_loss_pct": eye.crosstalk_loss_pct(parameters, trained["code"]),
            "icp_product_error_pct": icp_product_error(parameters, trained),
            "kpd_ratio": detector_gain_ratio(parameters, trained["icp"]),
            "eye_height_model_mv": opening.height_mv,
            "eye_width_model_ui": opening.width_ui,
            "code": trained["code"], "band": trained["band"], "icp": trained["icp"]}


def detector_gain_ratio(parameters, icp_code):
    """loop.detector_gain_ratio, or, where the pump's measured unit current is not positive (a pump whose outputs
    do not reach the filter the right way round), the measured gain over the ideal one at the design's current."""
    current = parameters.current(icp_code)
    if current > 0:
        return loop.detector_gain_ratio(parameters, icp_code)
    gain = parameters.kpd(icp_code)
    if not math.isfinite(gain):
        raise spice.SimulationError(f"icp code {icp_code}: gain {gain!r} is not finite")
    print(f"# icp code {icp_code}: measured unit current {current:.3g} A is not positive; the ratio takes the "
          f"design's {host.icp_currents()[icp_code]:.3g} A")
    return float(gain / (host.icp_currents()[icp_code] / (2 * math.pi)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="a locked corner, when signoff does not give one")
    parser.add_argument("--out", help="run folder when signoff does not give one")
    arguments = parser.parse_args()
    if arguments.corner and "SIGNOFF_HEADER" not in os.environ:
        os.environ["SIGNOFF_CORNER"] = arguments.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out or spice.ROOT / "build" / "model" / spice.corner_name())
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    parameters, trained = corner_model.prepare(folder, must_lock=False)
    corner_model.announce(f"training chose {corner_model.chosen(trained)}; lock sweep over {OFFSETS} band offsets, "
                          f"in {folder / 'lock_sweep'}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
        peak = []

        def peak_beside():
            corner_model.announce(f"peak-distortion pattern at CTLE code {trained['code']} on the transistor front "
                                  f"end, beside the sweep, in {folder / 'peak'}")
            peak.append(side.submit(peak_run.run, parameters, trained["code"], folder / "peak"))

        sweep = sweep_figures(lock_sweep(parameters, folder / "lock_sweep", beside=peak_beside))
        found = model_figures(parameters, trained, sweep, folder)
        found |= peak[0].result()
    corner_model.announce(f"model bench at {spice.corner_name()} chose {corner_model.chosen(trained)}")
    return found


def model_figures(parameters, trained, sweep, folder):
    """figures() at the training's choice, with the bathtub and jitter transfer plots and model.json."""
    corner_model.announce("loop transfer, bathtub and the model's figures")
    transfer = None
    if parameters.kpd(trained["icp"]) > 0:
        transfer = loop.Loop(parameters, trained["icp"], trained["band"], trained["vctrl_v"])
    bathtub = eye.bathtub(parameters, trained["code"])
    found = figures(parameters, trained, transfer, bathtub, sweep)
    corner = spice.corner_name()
    eye.bathtub_plot(folder / "bathtub.png", bathtub, f"CTLE output, model on block runs, {corner}, code {trained['code']}")
    if transfer is not None:
        loop.transfer_plot(folder / "jitter_transfer.png", transfer,
                           f"jitter transfer, model on block runs, {corner}, icp {trained['icp']}, band {trained['band']}")
    (folder / "model.json").write_text(json.dumps(found | {"corner": corner}, indent=1) + "\n")
    return found


if __name__ == "__main__":
    spice.entry(main)
