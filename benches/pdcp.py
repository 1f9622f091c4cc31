"""Static phase error of the Hogge detector and rotating charge pump, over mismatch seeds and the control window.

Each run holds the filter nodes at one window point and integrates the pump's net charge over three clk_word cycles
(6 ns, one whole rotation) after a 0.6 ns start, with a 1 ps step, an 8 ps maximum step, Gear integration and a
relative tolerance of 3e-3. A run that stalls with a time step too small is run again with a 4 ps maximum step, and so are the runs after it.
Every seed gets one run at each window point with the data at the eye centre. The charge is linear in the data phase
over a few ps and its slope changes by under 1 % across the window, so the slope is taken once, from the drawn
circuit at the window's middle at -4 and +4 ps, and each seed's zero-charge phase is its charge over that slope.
That is 16 x 3 + 2 = 50 runs a corner, about 6 CPU seconds each at an 8 ps step and 8 at 4 ps.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_filter  # noqa: E402
import spice  # noqa: E402

FOLDER = spice.ROOT / "build" / "pdcp"
UI = 125e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 16 * UI
EDGE = 25e-12
SOURCE_OHMS = 50
SWING = 0.3
SEEDS = 16
DEVICE_SIGMA = 0.010 / numpy.sqrt(2)
RUNS = [1, 2, 3, 1, 2, 3, 2, 2]
WINDOW = {"low": 0.25, "middle": 0.35, "high": 0.45}
ENDS = ("low", "high")
PROBE_PS = (-4.0, 4.0)
CLOCK_RISE = 100e-12
WORD_RISE = 0.5e-9
ROTATION_WORDS = 3
START = WORD_RISE + 0.1e-9
STOP = START + ROTATION_WORDS * WORD_PERIOD
STEP = 1e-12
MAX_STEP = 8e-12
RETRY_STEP = 4e-12
stalled = []


def pattern():
    """16 bits with eight transitions around the loop (transition density 1/2) and runs of one to three."""
    bits, level = [], 0
    for run in RUNS:
        bits += [level] * run
        level = 1 - level
    if len(bits) != 16 or sum(bits[k] != bits[k - 1] for k in range(16)) != 8:
        raise ValueError("pattern must be 16 bits with eight transitions")
    return bits


def subcircuits(text):
    """{name: text} of every .subckt block in a netlist text."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match.group(1).lower()] = match.group(0)
    return found


def cells():
    """Subcircuit texts of the cells that the include lines of spice.netlist() name."""
    found = {}
    for path in re.findall(r'^\.include\s+"?([^"\n]+)"?', spice.netlist(), re.M):
        if Path(path).exists():
            found.update(subcircuits(Path(path).read_text()))
    for name in ("hogge_pd", "hogge_latch", "hogge_xor", "charge_pump"):
        if name not in found:
            raise spice.SimulationError(f"cell {name} is not in the netlist")
    return found


def mismatched(text, name, generator):
    """Copy of a subcircuit renamed to name, with a drawn delvtrand on every device line."""
    lines = text.split("\n")
    lines[0] = re.sub(r"(?i)^(\.subckt\s+)\S+", lambda match: match.group(1) + name, lines[0])
    for index, line in enumerate(lines):
        if re.match(r"(?i)^N\S*\s", line):
            device, _, comment = line.partition("$")
            shift = generator.normal(0.0, DEVICE_SIGMA)
            lines[index] = f"{device.rstrip()} delvtrand={shift:.6f}" + (f" ${comment}" if comment else "")
    return "\n".join(lines)


def circuit(seed):
    """The detector and the pump with seed's mismatch; seed None keeps the devices as drawn."""
    found = cells()
    generator = numpy.random.default_rng(seed) if seed is not None else None

    def copy(cell, name):
        return mismatched(found[cell], name, generator) if generator else re.sub(
            r"(?i)^(\.subckt\s+)\S+", lambda match: match.group(1) + name, found[cell], count=1)

    parent = found["hogge_pd"]
    parts = []
    for instance, cell in re.findall(r"(?im)^X(\S+)\s.*\s(hogge_latch|hogge_xor)\s*$", parent):
        parts.append(copy(cell, f"{cell}_{instance}"))
        parent = re.sub(rf"(?im)^(X{instance}\s.*\s){cell}\s*$", lambda match: match.group(1) + f"{cell}_{instance}", parent)
    parent = re.sub(r"(?i)^(\.subckt\s+)hogge_pd", r"\1hogge_pd_drawn", parent, count=1)
    if len(parts) != 6:
        raise spice.SimulationError("hogge_pd should hold four latches and two XORs")
    parts.append(parent)
    parts.append(copy("charge_pump", "charge_pump_drawn"))
    return "\n".join(parts) + "\n"


def data_source(vdd, shift):
    """Repeating 16-bit pattern through 50 ohm, crossings half a UI from the clock edges plus shift."""
    high, low = vdd, vdd - SWING
    bits = pattern()
    first = CLOCK_RISE + UI / 2 + shift
    points_p, points_n = [(0.0, low if not bits[-1] else high)], [(0.0, high if not bits[-1] else low)]
    level = bits[-1]
    count = int((STOP + WORD_PERIOD) / UI)
    for index in range(count):
        bit = bits[index % 16]
        if bit != level:
            when = first + index * UI
            points_p += [(when - EDGE / 2, high if level else low), (when + EDGE / 2, high if bit else low)]
            points_n += [(when - EDGE / 2, low if level else high), (when + EDGE / 2, low if bit else high)]
            level = bit

    def text(points):
        return " ".join(f"{when * 1e12:.3f}p {value:.4f}" for when, value in points)

    return (f"Vdata_p data_source_p 0 pwl({text(points_p)})\nRdata_p data_source_p dp {SOURCE_OHMS}\n"
            f"Vdata_n data_source_n 0 pwl({text(points_n)})\nRdata_n data_source_n dn {SOURCE_OHMS}\n")


def clock_sources(vdd):
    """4 GHz CML clock and the 500 MHz CMOS word clock, both through a source resistance."""
    high, low = vdd, vdd - SWING
    start = CLOCK_RISE - EDGE / 2
    width = CLOCK_PERIOD / 2 - EDGE
    word_width = WORD_PERIOD / 2 - 20e-12
    return (f"Vclock_p clock_source_p 0 pulse({low:.4f} {high:.4f} {start * 1e12:.3f}p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p "
            f"{width * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.1f}p)\nRclock_p clock_source_p ckp {SOURCE_OHMS}\n"
            f"Vclock_n clock_source_n 0 pulse({high:.4f} {low:.4f} {start * 1e12:.3f}p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p "
            f"{width * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.1f}p)\nRclock_n clock_source_n ckn {SOURCE_OHMS}\n"
            f"Vword word_source 0 pulse(0 {vdd:.4f} {WORD_RISE * 1e12 - 10:.1f}p 20p 20p {word_width * 1e12:.1f}p "
            f"{WORD_PERIOD * 1e12:.1f}p)\nRword word_source clk 200\n")


def filter_voltages(corner=None, wire=None):
    """outp and outn for each window point, from the buffer relation of the loop filter at the corner."""
    found = {}
    for point, vctrl in WINDOW.items():
        state = loop_filter.filter_state(vctrl, corner, wire)
        found[point] = (state["xlf.outp"], state["xlf.outn"])
    return found


def deck(seed, point, shift, held, corner=None, wire=None, max_step=MAX_STEP):
    vdd = spice.parameters(corner)["vdd"]
    plus, minus = held[point]
    ic = [f"v(xcp.role0)={vdd}", "v(xcp.role1)=0", "v(xcp.role2)=0", f"v(xcp.role_bar0)=0", f"v(xcp.role_bar1)={vdd}",
          f"v(xcp.role_bar2)={vdd}", "v(xcp.ring0_s1)=0", f"v(xcp.ring1_s1)={vdd}", f"v(xcp.ring2_s1)={vdd}"]
    return (spice.header(corner, **({"wire": wire} if wire else {})) + circuit(seed) +
            "Vsupply vdd 0 {vdd}\n" + "".join(f"Ibias{k} vdd bias{k} 20u\n" for k in range(7)) +
            data_source(vdd, shift) + clock_sources(vdd) +
            f"Vhold_p outp 0 {plus:.5f}\nVhold_n outn 0 {minus:.5f}\n"
            "Venable enable 0 {vdd}\nVfup fup 0 0\nVfdn fdn 0 0\nVicp0 icp0 0 0\nVicp1 icp1 0 0\nVicp2 icp2 0 {vdd}\n"
            "xpd dp dn ckp ckn bias0 bias1 bias2 bias3 bias4 bias5 errp errn refp refn d3p d3n d4p d4n vdd 0 hogge_pd_drawn\n"
            "xcp errp errn refp refn fup fdn enable icp0 icp1 icp2 clk bias6 outp outn vdd 0 charge_pump_drawn\n"
            "Cd3p d3p 0 2f\nCd3n d3n 0 2f\nCd4p d4p 0 2f\nCd4n d4n 0 2f\n"
            ".ic " + " ".join(ic) + "\n"
            ".option method=gear reltol=3e-3\n"
            ".control\n"
            f"tran {STEP * 1e12:.2f}p {STOP * 1e12:.1f}p 0 {max_step * 1e12:.2f}p\n"
            f"meas tran charge_p integ i(vhold_p) from={START * 1e12:.1f}p to={STOP * 1e12:.1f}p\n"
            f"meas tran charge_n integ i(vhold_n) from={START * 1e12:.1f}p to={STOP * 1e12:.1f}p\n"
            f"echo {spice.DONE}\n.endc\n")


def net_charge(seed, point, shift, held, corner=None, wire=None):
    """Charge that raises vctrl (taken from outn less that taken from outp) over whole rotation cycles, in coulombs."""
    name = f"seed{'drawn' if seed is None else seed}_{point}_{shift * 1e12:+.1f}ps"
    folder = FOLDER / ((corner or spice.corner_name()) + (f"_wire{wire:g}" if wire else ""))
    try:
        if stalled:
            raise spice.SimulationError("timestep too small in an earlier run")
        log = spice.run(deck(seed, point, shift, held, corner, wire), folder, name)
    except spice.SimulationError as error:
        # gear at an 8 ps maximum step can stall on a clk edge (every run at ff), and a 4 ps step gets past it
        if "timestep too small" not in str(error).lower():
            raise
        stalled.append(name)
        log = spice.run(deck(seed, point, shift, held, corner, wire, RETRY_STEP), folder, name + "_fine")
    found = spice.values(log)
    if "charge_p" not in found or "charge_n" not in found:
        raise spice.SimulationError(f"{name}: charge not measured")
    return found["charge_p"] - found["charge_n"]


def slope(charges, shifts):
    """Change of net charge with data shift, which must be negative (a later data edge lowers vctrl)."""
    value = (charges[1] - charges[0]) / (shifts[1] - shifts[0])
    if not value < 0:
        raise spice.SimulationError(f"net charge does not fall as the data moves later (slope {value:.3g})")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corner")
    parser.add_argument("--wire", type=float)
    arguments = parser.parse_args()
    corner, wire = arguments.corner, arguments.wire
    held = filter_voltages(corner, wire)
    shifts = [shift * 1e-12 for shift in PROBE_PS]
    probes = [(None, "middle", shift) for shift in shifts]
    cases = [(seed, point, 0.0) for seed in range(arguments.seeds) for point in WINDOW]
    with ThreadPoolExecutor(max_workers=min(arguments.jobs, 4)) as pool:
        charges = list(pool.map(lambda job: net_charge(*job, held, corner, wire), probes + cases))
    rate = slope(charges[:len(probes)], shifts)
    measured = charges[len(probes):]
    rows, errors = [], {point: [] for point in WINDOW}
    for (seed, point, _), charge in zip(cases, measured):
        error = -charge / rate / UI
        errors[point].append(error)
        rows.append(f"{seed:4d} {point:>7s} {charge * 1e15:9.4f} {error:+9.5f}")
    name = (corner or spice.corner_name()) + (f"_wire{wire:g}" if wire else "")
    table = FOLDER / f"seeds_{name}.txt"
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("# seed point net charge (fC) at the eye centre, zero-charge phase from eye centre (UI)\n"
                     + f"# slope {rate * 1e3:.4f} fC/ps\n"
                     + "\n".join(rows) + "\n")
    worst = max(abs(error) for values in errors.values() for error in values)
    print(f"phase_error_ui = {worst:.5f}")
    print(f"phase_error_middle_ui = {max(abs(error) for error in errors['middle']):.5f}")
    print(f"phase_error_ends_ui = {max(abs(error) for point in ENDS for error in errors[point]):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
