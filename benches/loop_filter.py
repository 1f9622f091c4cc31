"""Buffer relation and held state of the loop filter, the filter state that gives a wanted vctrl, and the filter's
AC runs."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import spice  # noqa: E402

COMMON_MODE = 0.545
SPAN = 0.16
POINTS = 65
AC_RANGE_HZ = (1e4, 1e9)
AC_POINTS_A_DECADE = 20
BIAS_HENRY = "1meg"
LOOP_RANGE_HZ = (1e3, 1e10)

# the ring's varactors on vctrl are device capacitance, so this load does not follow cscale; the wire is as in the lane
VCO_LOAD = "Cvco vctrl 0 180f\nCwire vctrl 0 {0.2f*40*wire*cscale}\n"


def own_cell():
    return spice.netlist() if "SIGNOFF_NETLIST" in os.environ else f'.include "{spice.ROOT / "circuits" / "loop_filter.sp"}"\n'


def default_folder(corner=None, wire=None):
    """$SIGNOFF_DIR under signoff, else a folder under build/ named by corner and wire."""
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]) / "loop_filter"
    wire = spice.parameters(corner)["wire"] if wire is None else wire
    return spice.ROOT / "build" / "loop_filter" / f"{corner or spice.corner_name()}_wire{wire:g}"


def common_mode(vdd):
    """Filter common mode that the pump's common-mode feedback holds."""
    return vdd * COMMON_MODE


def relation(corner=None, wire=None, folder=None):
    """vctrl against outp - outn at the filter's common mode, from a DC sweep."""
    vdd = spice.parameters(corner)["vdd"]
    body = (spice.header(corner, **({"wire": wire} if wire else {})) + own_cell() +
            "Vsupply vdd 0 {vdd}\nIbias vdd bias 20u\nVhold0 hold0 0 0\nVhold1 hold1 0 0\n"
            f"Vcommon common 0 {common_mode(vdd):.5f}\nVdifference difference 0 0\n"
            "Eplus outp common difference 0 0.5\nEminus outn common difference 0 -0.5\n"
            "xlf outp outn hold0 hold1 bias vctrl vdd 0 loop_filter\n" + VCO_LOAD +
            ".control\n"
            f"dc vdifference {-SPAN:.4f} {SPAN:.4f} {2 * SPAN / (POINTS - 1):.6f}\n"
            "wrdata relation.txt v(vctrl)\n"
            f"echo {spice.DONE}\n.endc\n")
    folder = Path(folder or default_folder(corner, wire))
    spice.run(body, folder, "relation")
    difference, columns = spice.read_table(folder / "relation.txt")
    return difference, columns[:, 0]


def filter_state(vctrl, corner=None, wire=None, folder=None, instance="xlf", ports=("outp", "outn")):
    """.ic voltages of a loop_filter instance for a wanted vctrl: its C1 nodes by their names inside the instance,
    and its outp and outn by the names of the nets (ports) that they connect to in the instance's parent."""
    difference, control = relation(corner, wire, folder)
    if not numpy.all(numpy.diff(control) > 0):
        raise spice.SimulationError("vctrl is not monotonic in the filter's differential voltage")
    if not control[0] <= vctrl <= control[-1]:
        raise ValueError(f"vctrl {vctrl} V is outside {control[0]:.3f} to {control[-1]:.3f} V")
    wanted = float(numpy.interp(vctrl, control, difference))
    common = common_mode(spice.parameters(corner)["vdd"])
    plus, minus = common + wanted / 2, common - wanted / 2
    parent = instance.rpartition(".")[0]
    outside = [f"{parent}.{net}" if parent else net for net in ports]
    return {f"{instance}.integral_p": plus, f"{instance}.integral_n": minus, outside[0]: plus, outside[1]: minus}


HOLD_CODES = {"low": 1, "middle": 2, "high": 3}


def held(corner=None, folder=None):
    """vctrl at the operating point with the filter held at hold codes 1, 2 and 3."""
    steps = "".join(f"alter vhold0 dc={'{vdd}' if code & 1 else 0}\nalter vhold1 dc={'{vdd}' if code & 2 else 0}\n"
                    f"op\nlet hold{code} = v(vctrl)\nprint hold{code}\n" for code in (1, 2, 3))
    vdd = spice.parameters(corner)["vdd"]
    body = (spice.header(corner) + own_cell() +
            "Vsupply vdd 0 {vdd}\nIbias vdd bias 20u\nVhold0 hold0 0 0\nVhold1 hold1 0 0\n"
            "xlf outp outn hold0 hold1 bias vctrl vdd 0 loop_filter\n" + VCO_LOAD +
            ".control\n" + steps.replace("{vdd}", f"{vdd}") + f"echo {spice.DONE}\n.endc\n")
    log = spice.run(body, folder or default_folder(corner), "held")
    found = spice.values(log)
    if any(f"hold{code}" not in found for code in (1, 2, 3)):
        raise spice.SimulationError("held vctrl not measured")
    return found


def hold_levels(found):
    """{"low", "middle", "high"} vctrl from held()'s hold1, hold2 and hold3."""
    return {level: float(found[f"hold{code}"]) for level, code in HOLD_CODES.items()}


def ac_deck(corner=None):
    """Unit AC current pushed into outp and pulled from outn, with the filter released.

    Inductors hold both sides at the common mode for the operating point, as the pump's common-mode feedback
    does, because the off hold switches leak enough to pull a side well away from it through a resistor. At the
    lowest frequency they are still 60 Gohm.
    """
    vdd = spice.parameters(corner)["vdd"]
    decades = numpy.log10(AC_RANGE_HZ[1] / AC_RANGE_HZ[0])
    return (spice.header(corner) + own_cell() +
            "Vsupply vdd 0 {vdd}\nIbias vdd bias 20u\nVhold0 hold0 0 0\nVhold1 hold1 0 0\n"
            f"Vcommon common 0 {common_mode(vdd):.5f}\n"
            f"Lbias_p common outp {BIAS_HENRY}\nLbias_n common outn {BIAS_HENRY}\n"
            "Iinject outn outp dc 0 ac 1\n"
            "xlf outp outn hold0 hold1 bias vctrl vdd 0 loop_filter\n" + VCO_LOAD +
            ".control\nop\nprint v(vctrl)\n"
            f"ac dec {AC_POINTS_A_DECADE} {AC_RANGE_HZ[0]:g} {AC_RANGE_HZ[1]:g}\n"
            "let zr = real(v(vctrl))\nlet zi = imag(v(vctrl))\n"
            "let dr = real(v(outp)-v(outn))\nlet di = imag(v(outp)-v(outn))\n"
            "wrdata ac.txt zr zi dr di\n"
            f"echo {spice.DONE}\n.endc\n"), round(decades * AC_POINTS_A_DECADE) + 1


def read_sweep(path, vectors, points, what):
    """(frequency, data) of an AC wrdata file of vectors columns, each beside its own frequency column; a missing,
    garbled or short file, another count of columns or frequencies that are not one rising sweep fail."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no {what} output")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: garbled {what} output ({error})") from None
    if data.shape[1] != 2 * vectors or data.shape[0] < 2 or (points and data.shape[0] != points) or not numpy.all(numpy.isfinite(data)):
        raise spice.SimulationError(f"{path}: {what} output of {data.shape} is not the {vectors} columns of the run")
    frequency = data[:, 0]
    if not numpy.all(numpy.diff(frequency) > 0) or numpy.any(data[:, 2::2] != frequency[:, None]):
        raise spice.SimulationError(f"{path}: {what} frequencies are not one rising sweep")
    return frequency, data


def read_ac(path, points=None):
    """(frequency, vctrl over the current, outp - outn over the current) from the AC run's wrdata file."""
    frequency, data = read_sweep(path, 4, points, "AC")
    return frequency, data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]


def transimpedance(corner=None, folder=None):
    """(frequency, vctrl over the differential current, filter voltage over it), complex, from the AC run."""
    folder = Path(folder or default_folder(corner))
    body, points = ac_deck(corner)
    spice.run(body, folder, "ac")
    return read_ac(folder / "ac.txt", points)


def opened_cell():
    """loop_filter_opened, the filter with a zero-volt AC source between vctrl and the buffer's feedback gate.

    The gate draws no current at the loop's crossover against the output's impedance into its load, so the buffer's
    loop gain is -v(vctrl) / v(feedback_gate), with the loop closed for the operating point.
    """
    text = Path(os.environ["SIGNOFF_NETLIST"] if "SIGNOFF_NETLIST" in os.environ else
                spice.ROOT / "circuits" / "loop_filter.sp").read_text()
    cells = spice.subcircuits(text)
    if "loop_filter" not in cells or "loop_filter_pair" not in cells:
        raise spice.SimulationError("the netlist has no loop_filter or loop_filter_pair")
    ports = cells["loop_filter_pair"].split("\n")[0].split()[2:]
    if "gate_minus" not in ports:
        raise spice.SimulationError("loop_filter_pair has no gate_minus port")
    gate = ports.index("gate_minus") + 1
    lines = cells["loop_filter"].split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["Xpair_feedback"]]
    if len(found) != 1 or lines[found[0]].split()[gate] != "vctrl":
        raise spice.SimulationError("the buffer's feedback pair does not take its gate_minus from vctrl")
    words = lines[found[0]].split("$")[0].split()
    words[gate] = "feedback_gate"
    lines[found[0]] = " ".join(words)
    lines[0] = lines[0].replace("loop_filter", "loop_filter_opened", 1)
    return "\n".join(lines[:-1] + ["Vloop_inject feedback_gate vctrl dc 0 ac 1", lines[-1]]) + "\n"


def loop_deck(corner=None):
    """The buffer's loop gain with outp and outn held at the common mode, the window's middle, and the ring's
    load on vctrl."""
    vdd = spice.parameters(corner)["vdd"]
    decades = numpy.log10(LOOP_RANGE_HZ[1] / LOOP_RANGE_HZ[0])
    return (spice.header(corner) + own_cell() + opened_cell() +
            "Vsupply vdd 0 {vdd}\nIbias vdd bias 20u\nVhold0 hold0 0 0\nVhold1 hold1 0 0\n"
            f"Vcommon outp 0 {common_mode(vdd):.5f}\nVequal outn outp 0\n"
            "xlf outp outn hold0 hold1 bias vctrl vdd 0 loop_filter_opened\n" + VCO_LOAD +
            ".control\nop\n"
            f"ac dec {AC_POINTS_A_DECADE} {LOOP_RANGE_HZ[0]:g} {LOOP_RANGE_HZ[1]:g}\n"
            "let loop = -v(vctrl) / v(xlf.feedback_gate)\nlet loop_re = real(loop)\nlet loop_im = imag(loop)\n"
            "wrdata loop.txt loop_re loop_im\n"
            f"echo {spice.DONE}\n.endc\n"), round(decades * AC_POINTS_A_DECADE) + 1


def read_loop(path, points=None):
    """(frequency, complex loop gain) from the loop-gain run's wrdata file."""
    frequency, data = read_sweep(path, 2, points, "loop-gain")
    return frequency, data[:, 1] + 1j * data[:, 3]


def phase_margin(frequency, loop):
    """(unity-gain frequency, phase margin in degrees) of a negative-feedback loop gain.

    The crossing is the first fall of |loop| through 1, interpolated in log frequency and log magnitude, and the
    phase is unwrapped from the lowest frequency, where the loop gain must be real and positive.
    """
    frequency, loop = numpy.asarray(frequency, float), numpy.asarray(loop, complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 3:
        raise ValueError("loop gain and frequency garbled")
    if not numpy.all(numpy.isfinite(frequency)) or not numpy.all(numpy.isfinite(loop)) or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("loop gain not finite or frequency not rising")
    magnitude = numpy.abs(loop)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    if not magnitude[0] > 1 or abs(phase[0]) > 45:
        raise ValueError(f"loop gain at {frequency[0]:g} Hz is {loop[0]:.3g}, not above one with a phase near zero")
    below = numpy.where(magnitude <= 1)[0]
    if not below.size:
        raise ValueError(f"loop gain stays above one up to {frequency[-1]:g} Hz")
    after = below[0]
    span = numpy.log(frequency[after - 1:after + 1])
    fall = numpy.log(magnitude[after - 1:after + 1])
    share = fall[0] / (fall[0] - fall[1])
    unity = float(numpy.exp(span[0] + share * (span[1] - span[0])))
    return unity, float(180 + phase[after - 1] + share * (phase[after] - phase[after - 1]))


def buffer_margin(corner=None, folder=None):
    """(unity-gain frequency, phase margin) of the buffer with the ring's load on vctrl."""
    folder = Path(folder or default_folder(corner))
    body, points = loop_deck(corner)
    spice.run(body, folder, "loop")
    return phase_margin(*read_loop(folder / "loop.txt", points))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--out", help="run folder, in place of the one under build/")
    arguments = parser.parse_args()
    folder = Path(arguments.out) if arguments.out else None
    difference, control = relation(arguments.corner, folder=folder)
    gain = numpy.gradient(control, difference)
    middle = numpy.argmin(abs(difference))
    window = (control >= 0.25) & (control <= 0.45)
    print(f"vctrl_at_zero_v = {control[middle]:.4f}")
    print(f"gain_middle = {gain[middle]:.4f}")
    print(f"gain_min_window = {gain[window].min():.4f}")
    print(f"gain_max_window = {gain[window].max():.4f}")
    levels = held(arguments.corner, folder)
    for code in (1, 2, 3):
        print(f"held_{code}_v = {levels[f'hold{code}']:.4f}")
    for vctrl in (0.25, 0.35, 0.45):
        state = filter_state(vctrl, arguments.corner, folder=folder)
        print(f"state_{int(vctrl * 100)} = " + " ".join(f"{node}={volts:.4f}" for node, volts in state.items()))
    frequency, impedance, _ = transimpedance(arguments.corner, folder)
    print(f"transimpedance_1mhz_kohm = {abs(numpy.interp(1e6, frequency, impedance)) / 1e3:.3f}")
    unity, margin = buffer_margin(arguments.corner, folder)
    print(f"buffer_unity_mhz = {unity / 1e6:.2f}")
    print(f"buffer_phase_margin_deg = {margin:.1f}")


if __name__ == "__main__":
    spice.entry(main)
