"""The model bench: block simulations at the corner, then the model and the training code on them.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; by hand, --corner names a
locked corner. Only figures are printed on stdout.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from model import characterise, eye, loop  # noqa: E402
from training import host  # noqa: E402

TARGET_HZ = 4.0e9
JITTER_HZ = 10e6
DESIGN_R_OHM = 2.6e3 / 3


def icp_product_error(parameters, trained):
    """Distance of the chosen code's Icp*R*KVCO, which sets the loop gain, from its nominal value, in percent.

    The unit current is a voltage across a resistor of R's kind, so Icp*R holds over rscale while Icp alone moves
    by 20%. R is the fitted filter resistor of the corner, and the nominal product was set at R = 867 ohm.
    """
    kvco = parameters.kvco_hz_per_v(trained["band"], trained["vctrl_v"])
    current = parameters.pump["current_a"][trained["icp"]]
    resistance = parameters.filter["r_ohm"] / DESIGN_R_OHM
    return 100.0 * abs(current * resistance * kvco / host.NOMINAL_PRODUCT - 1.0)


def figures(parameters, trained, transfer, bathtub):
    """The model's rows at the code, band, icp and control voltage that the training chose, from its loop
    transfer and bathtub there.

    A training that ended in cal_fail gives no lock or sweep time, so those rows go without a figure and fail,
    while the loop's rows are still taken at the band and icp that it had chosen by then. transfer None (a detector
    and pump gain that is not positive, so no loop to model) leaves out the loop's rows in the same way.
    """
    opening = eye.peak_distortion(parameters, trained["code"])
    locked = trained["locked"] and not trained["cal_fail"]
    loop_rows = {} if transfer is None else {
        "bandwidth_mhz": transfer.bandwidth_hz() / 1e6,
        "peaking_db": transfer.peaking_db(),
        "jtol_uipp": transfer.jitter_tolerance_uipp(JITTER_HZ, bathtub.width_estimate_ui / 2)}
    return {**loop_rows,
            **({"lock_us": trained["lock_us"], "sweep_us": trained["sweep_us"]} if locked else {}),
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
    import pdcp
    gain = parameters.kpd(icp_code)
    if not math.isfinite(gain):
        raise spice.SimulationError(f"icp code {icp_code}: gain {gain!r} is not finite")
    print(f"# icp code {icp_code}: measured unit current {current:.3g} A is not positive; the ratio takes the "
          f"design's {pdcp.design_current(icp_code):.3g} A")
    return float(gain / (pdcp.design_current(icp_code) / (2 * math.pi)))


def prepare(folder, jobs=None, must_lock=True):
    """Characterisation and training at the corner: the parameters and the training's result."""
    parameters = characterise.run(folder / "characterise", jobs)
    trained = host.train(parameters, folder / "training", target_hz=TARGET_HZ)
    if must_lock and (trained["cal_fail"] or not trained["locked"]):
        raise spice.SimulationError(f"training did not lock on the model: reason {trained['reason']}")
    return parameters, trained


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

    parameters, trained = prepare(folder, must_lock=False)
    transfer = None
    if parameters.kpd(trained["icp"]) > 0:
        transfer = loop.Loop(parameters, trained["icp"], trained["band"], trained["vctrl_v"])
    bathtub = eye.bathtub(parameters, trained["code"])
    found = figures(parameters, trained, transfer, bathtub)
    corner = spice.corner_name()
    eye.bathtub_plot(folder / "bathtub.png", bathtub, f"CTLE output, model on block runs, {corner}, code {trained['code']}")
    if transfer is not None:
        loop.transfer_plot(folder / "jitter_transfer.png", transfer,
                           f"jitter transfer, model on block runs, {corner}, icp {trained['icp']}, band {trained['band']}")
    (folder / "model.json").write_text(json.dumps(found | {"corner": corner}, indent=1) + "\n")

    # the peak-distortion eye's worst-case pattern on the transistor front end
    import peak_run
    found |= peak_run.run(parameters, trained["code"], folder / "peak")
    return found


if __name__ == "__main__":
    spice.entry(main)
