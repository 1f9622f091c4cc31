"""Buffer relation and held state of the loop filter, and the filter state that gives a wanted vctrl."""

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

FOLDER = spice.ROOT / "build" / "loop_filter"
COMMON_MODE = 0.58
SPAN = 0.16
POINTS = 65
VCO_LOAD = "8f"


def own_cell():
    return spice.netlist() if "SIGNOFF_NETLIST" in __import__("os").environ else f'.include "{spice.ROOT / "circuits" / "loop_filter.sp"}"\n'


def common_mode(vdd):
    """Filter common mode that the pump's common-mode feedback holds."""
    return vdd * COMMON_MODE


def relation(corner=None, wire=None):
    """vctrl against outp - outn at the filter's common mode, from a DC sweep."""
    vdd = spice.parameters(corner)["vdd"]
    body = (spice.header(corner, **({"wire": wire} if wire else {})) + own_cell() +
            "Vsupply vdd 0 {vdd}\nIbias vdd bias 20u\nVhold0 hold0 0 0\nVhold1 hold1 0 0\n"
            f"Vcommon common 0 {common_mode(vdd):.5f}\nVdifference difference 0 0\n"
            "Eplus outp common difference 0 0.5\nEminus outn common difference 0 -0.5\n"
            f"xlf outp outn hold0 hold1 bias vctrl vdd 0 loop_filter\nCvco vctrl 0 {VCO_LOAD}\n"
            ".control\n"
            f"dc vdifference {-SPAN:.4f} {SPAN:.4f} {2 * SPAN / (POINTS - 1):.6f}\n"
            "wrdata relation.txt v(vctrl)\n"
            f"echo {spice.DONE}\n.endc\n")
    folder = FOLDER / ((corner or spice.corner_name()) + (f"_wire{wire:g}" if wire else ""))
    spice.run(body, folder, "relation")
    difference, columns = spice.read_table(folder / "relation.txt")
    return difference, columns[:, 0]


def filter_state(vctrl, corner=None, wire=None):
    """Initial voltages of the filter capacitor nodes, inside instance xlf, for a wanted vctrl."""
    difference, control = relation(corner, wire)
    if not numpy.all(numpy.diff(control) > 0):
        raise spice.SimulationError("vctrl is not monotonic in the filter's differential voltage")
    if not control[0] <= vctrl <= control[-1]:
        raise ValueError(f"vctrl {vctrl} V is outside {control[0]:.3f} to {control[-1]:.3f} V")
    wanted = float(numpy.interp(vctrl, control, difference))
    common = common_mode(spice.parameters(corner)["vdd"])
    plus, minus = common + wanted / 2, common - wanted / 2
    return {"xlf.integral_p": plus, "xlf.integral_n": minus, "xlf.outp": plus, "xlf.outn": minus}


def held(corner=None):
    """vctrl at the operating point with the filter held at hold codes 1, 2 and 3."""
    steps = "".join(f"alter vhold0 dc={'{vdd}' if code & 1 else 0}\nalter vhold1 dc={'{vdd}' if code & 2 else 0}\n"
                    f"op\nlet hold{code} = v(vctrl)\nprint hold{code}\n" for code in (1, 2, 3))
    vdd = spice.parameters(corner)["vdd"]
    body = (spice.header(corner) + own_cell() +
            "Vsupply vdd 0 {vdd}\nIbias vdd bias 20u\nVhold0 hold0 0 0\nVhold1 hold1 0 0\n"
            f"xlf outp outn hold0 hold1 bias vctrl vdd 0 loop_filter\nCvco vctrl 0 {VCO_LOAD}\n"
            ".control\n" + steps.replace("{vdd}", f"{vdd}") + f"echo {spice.DONE}\n.endc\n")
    log = spice.run(body, FOLDER / (corner or spice.corner_name()), "held")
    found = spice.values(log)
    if any(f"hold{code}" not in found for code in (1, 2, 3)):
        raise spice.SimulationError("held vctrl not measured")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    arguments = parser.parse_args()
    difference, control = relation(arguments.corner)
    gain = numpy.gradient(control, difference)
    middle = numpy.argmin(abs(difference))
    window = (control >= 0.25) & (control <= 0.45)
    print(f"vctrl_at_zero_v = {control[middle]:.4f}")
    print(f"gain_middle = {gain[middle]:.4f}")
    print(f"gain_min_window = {gain[window].min():.4f}")
    print(f"gain_max_window = {gain[window].max():.4f}")
    levels = held(arguments.corner)
    for code in (1, 2, 3):
        print(f"held_{code}_v = {levels[f'hold{code}']:.4f}")
    for vctrl in (0.25, 0.35, 0.45):
        state = filter_state(vctrl, arguments.corner)
        print(f"state_{int(vctrl * 100)} = " + " ".join(f"{node}={volts:.4f}" for node, volts in state.items()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
