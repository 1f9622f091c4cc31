"""Benches of the receive front end (rx_term, ctle, la) and the bias block."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import spice  # noqa: E402
from channel import transmitter  # noqa: E402

CELLS = ["rx_term", "ctle", "la_stage", "la", "bias", "hogge_latch"]
CODES = range(8)
UI = 125e-12
EDGE = 25e-12
COMMON_MODE = 0.5
PEAK_FREQUENCY = 4e9
CHANGES = {}
# bias outputs that follow the constant-swing master (ctle, la stages, latches, xors, clock buffer)
SWING_OUTPUTS = (0, 1, 2, 3, 4, 5, 6, 7, 8, 15)


def default_folder(corner=None):
    """$SIGNOFF_DIR under signoff, else a folder under build/ named by corner and wire."""
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]) / "frontend"
    wire = CHANGES.get("wire", spice.parameters(corner)["wire"])
    return spice.ROOT / "build" / "frontend" / f"{corner or spice.corner_name()}_wire{float(wire):g}"


def cells():
    """Signoff's copy of the leaf cells where it gives one, else the project's files."""
    if "SIGNOFF_NETLIST" in os.environ:
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT / "circuits" / (name + ".sp")}"\n' for name in CELLS)


def code_sources(code):
    return "".join(f"vcode{bit} code{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}\n" for bit in range(3))


def front_end(code, source):
    """Transmitter source with its pads, rx_term, ctle and la loaded by four latch inputs, each block on its own supply ammeter."""
    return (cells() + source + code_sources(code) +
            "vsupply vdd 0 {vdd}\n"
            "vctle_supply vdd vdd_ctle 0\nvla_supply vdd vdd_la 0\n" + front_end_bias("") +
            "xterm rxp rxn tp tn vdd 0 rx_term\n"
            "xctle tp tn code0 code1 code2 b0 cp cn vdd_ctle 0 ctle\n"
            "xla cp cn b1 b2 lp ln vdd_la 0 la\n"
            "ctp tp 0 {0.2f*20*wire*cscale}\nctn tn 0 {0.2f*20*wire*cscale}\n"
            "ccp cp 0 {0.2f*15*wire*cscale}\nccn cn 0 {0.2f*15*wire*cscale}\n"
            "clp lp 0 {0.2f*30*wire*cscale}\ncln ln 0 {0.2f*30*wire*cscale}\n"
            + latch_load())


def front_end_copy(code, suffix, offset=0.0):
    """Another code's ctle, la and four latch inputs, fed by ideal copies of rx_term's outputs tp and tn, so that one
    run through the channel gives every code's pulses while only front_end's ctle loads the termination. A nonzero
    offset (V) is added to the copies' differential voltage, half on each leg."""
    if offset:
        lines = [f"etp{suffix} tp{suffix}_copy 0 tp 0 1\netn{suffix} tn{suffix}_copy 0 tn 0 1\n"
                 f"vtp{suffix} tp{suffix} tp{suffix}_copy {offset / 2:.9g}\n"
                 f"vtn{suffix} tn{suffix} tn{suffix}_copy {-offset / 2:.9g}\n"]
    else:
        lines = [f"etp{suffix} tp{suffix} 0 tp 0 1\netn{suffix} tn{suffix} 0 tn 0 1\n"]
    lines += [f"vcode{bit}{suffix} code{bit}{suffix} 0 {{{'vdd' if code >> bit & 1 else 0}}}\n" for bit in range(3)]
    lines.append(front_end_bias(suffix) +
                 f"xctle{suffix} tp{suffix} tn{suffix} code0{suffix} code1{suffix} code2{suffix} b0{suffix} cp{suffix} cn{suffix} vdd 0 ctle\n"
                 f"xla{suffix} cp{suffix} cn{suffix} b1{suffix} b2{suffix} lp{suffix} ln{suffix} vdd 0 la\n"
                 f"ccp{suffix} cp{suffix} 0 {{0.2f*15*wire*cscale}}\nccn{suffix} cn{suffix} 0 {{0.2f*15*wire*cscale}}\n"
                 f"clp{suffix} lp{suffix} 0 {{0.2f*30*wire*cscale}}\ncln{suffix} ln{suffix} 0 {{0.2f*30*wire*cscale}}\n")
    return "".join(lines) + latch_inputs(suffix)


def front_end_bias(suffix):
    """A bias block for one copy of the front end: the ctle, the two la stages and the four latches, on the
    lane's outputs."""
    nets = {0: f"b0{suffix}", 1: f"b1{suffix}", 2: f"b2{suffix}"}
    return spice.bias_block(nets | {3 + index: f"latch_bias{index}{suffix}" for index in range(4)}, suffix)


def latch_load():
    """Four hogge_latch data inputs on the la output, two tracking and two holding, clocks and bias from the bench."""
    return "vclock_high clock_high 0 {vdd}\nvclock_low clock_low 0 {vdd-0.3}\n" + latch_inputs("")


def latch_inputs(suffix):
    """The four latches of latch_load on lp and ln with suffix, on its bench clocks, biased by front_end_bias."""
    lines = []
    for index in range(4):
        track = index % 2 == 0
        clocks = "clock_high clock_low" if track else "clock_low clock_high"
        lines.append(f"xlatch{index}{suffix} lp{suffix} ln{suffix} {clocks} latch_bias{index}{suffix} "
                     f"q{index}p{suffix} q{index}n{suffix} vdd 0 hogge_latch\n")
    return "".join(lines)


def ac_deck(code, common=COMMON_MODE):
    source = ("vtx_p tx_source_p 0 dc {cm} ac 0.5\nvtx_n tx_source_n 0 dc {cm} ac -0.5\n"
              "rtx_p tx_source_p rxp 50\nrtx_n tx_source_n rxn 50\n"
              "ctx_p rxp 0 150f\nctx_n rxn 0 150f\n").format(cm=common)
    return (front_end(code, source) +
            ".control\nop\n"
            "let ctle_ma = i(vctle_supply)*1e3\nlet la_ma = i(vla_supply)*1e3\n"
            "let ctle_cm = (v(cp)+v(cn))/2\nlet la_cm = (v(lp)+v(ln))/2\nlet pad_cm = (v(tp)+v(tn))/2\n"
            "let middle_cm = (v(xla.middlep)+v(xla.middlen))/2\n"
            "print ctle_ma la_ma ctle_cm la_cm pad_cm middle_cm\n"
            "ac dec 40 1e6 100e9\n"
            "let pad = vdb(tp,tn)\nlet ctle = vdb(cp,cn)\nlet middle = vdb(xla.middlep,xla.middlen)\nlet limited = vdb(lp,ln)\n"
            "wrdata ac.txt pad ctle middle limited\n"
            f"echo {spice.DONE}\n.endc\n")


def gain_at(frequency, column, data):
    return float(numpy.interp(numpy.log10(frequency), numpy.log10(data[:, 0]), column))


def bandwidth(frequency, gain):
    """Frequency where the gain in dB first falls 3 dB below its value at the lowest frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2 or not numpy.all(numpy.isfinite(gain)):
        raise ValueError("frequency and gain must be matching finite 1-d arrays")
    below = numpy.nonzero(gain < gain[0] - 3)[0]
    if below.size == 0:
        return float("inf")
    k = below[0]
    return float(numpy.interp(gain[0] - 3, [gain[k], gain[k - 1]], [frequency[k], frequency[k - 1]]))


def ac(corner=None, common=COMMON_MODE, folder=None):
    rows = []
    for code in CODES:
        place = Path(folder or default_folder(corner)) / "ac" / f"code{code}"
        text = spice.run(spice.header(corner, **CHANGES) + ac_deck(code, common), place, "ac")
        found = spice.values(text)
        data = numpy.loadtxt(place / "ac.txt")
        frequency = data[:, 0]
        pad, ctle, middle, limited = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        ctle_gain = ctle - pad
        rows.append({"code": code,
                     "ctle_dc_db": ctle_gain[0],
                     "ctle_4g_db": gain_at(PEAK_FREQUENCY, ctle_gain, data),
                     "peaking_db": gain_at(PEAK_FREQUENCY, ctle_gain, data) - ctle_gain[0],
                     "stage1_db": (middle - ctle)[0], "stage2_db": (limited - middle)[0],
                     "stage1_bw_ghz": bandwidth(frequency, middle - ctle) / 1e9,
                     "stage2_bw_ghz": bandwidth(frequency, limited - middle) / 1e9,
                     "la_bw_ghz": bandwidth(frequency, limited - ctle) / 1e9,
                     **{key: found[key] for key in ("ctle_ma", "la_ma", "ctle_cm", "la_cm", "pad_cm", "middle_cm")}})
    return rows


def transient_deck(code, bits):
    stop = transmitter.START + len(bits) * UI
    driver = "\n".join(transmitter.driver("tx", bits, "rxp", "rxn", UI, transmitter.START, EDGE)) + "\n"
    return (front_end(code, driver) +
            f".control\ntran 0.5p {stop * 1e12:.1f}p 0 1p\n"
            "let ctle_ma = mean(i(vctle_supply))*1e3\nlet la_ma = mean(i(vla_supply))*1e3\nprint ctle_ma la_ma\n"
            "wrdata tran.txt v(tp)-v(tn) v(cp)-v(cn) v(lp) v(ln)\n"
            f"echo {spice.DONE}\n.endc\n")


def transient(corner=None, code=3, count=60, folder=None):
    folder = Path(folder or default_folder(corner)) / "tran"
    bits = transmitter.prbs7(count)
    text = spice.run(spice.header(corner, **CHANGES) + transient_deck(code, bits), folder, f"tran{code}")
    found = spice.values(text)
    data = numpy.loadtxt(folder / "tran.txt")
    time, plus, minus = data[:, 0], data[:, 5], data[:, 7]
    settled = time > transmitter.START + 10 * UI
    swing_p = plus[settled].max() - plus[settled].min()
    swing_n = minus[settled].max() - minus[settled].min()
    return {"code": code, "bits": count, "la_swing_p_v": swing_p, "la_swing_n_v": swing_n,
            "la_high_v": max(plus[settled].max(), minus[settled].max()),
            "la_low_v": min(plus[settled].min(), minus[settled].min()),
            "ctle_ma": found["ctle_ma"], "la_ma": found["la_ma"]}


def bias_deck():
    outputs = " ".join(f"out{k}" for k in range(19))
    ammeters = "".join(f"vload{k} out{k} pin 0\n" for k in range(19))
    return (cells() + "vsupply vdd 0 {vdd}\niref vdd iref 20u\nvpin pin 0 0.35\n" + ammeters +
            f"xbias iref {outputs} vdd 0 bias\n"
            ".control\nop\nlet bias_ua = -i(vsupply)*1e6 - 20\nlet iref_v = v(iref)\nprint bias_ua iref_v\n"
            "dc vpin 0.25 0.45 0.01\n"
            "wrdata bias.txt " + " ".join(f"i(vload{k})" for k in range(19)) + "\n"
            f"echo {spice.DONE}\n.endc\n")


def bias(corner=None, folder=None):
    """Supply current without the bench reference, and every output's current over the bias pin window."""
    folder = Path(folder or default_folder(corner)) / "bias"
    text = spice.run(spice.header(corner, **CHANGES) + bias_deck(), folder, "bias")
    found = spice.values(text)
    data = numpy.loadtxt(folder / "bias.txt")
    pin = data[:, 0]
    current = data[:, 1::2] * 1e6
    return {"supply_ua": found["bias_ua"], "iref_v": found["iref_v"], "pin_v": pin, "current_ua": current}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ac", "tran", "bias"])
    parser.add_argument("--corner", help="a locked corner, when signoff does not give one")
    parser.add_argument("--out", help="run folder, in place of the one under build/")
    parser.add_argument("--code", type=int, default=3)
    parser.add_argument("--common-mode", type=float, default=COMMON_MODE)
    parser.add_argument("--wire", type=float, help="wire-load factor in place of the corner's")
    parser.add_argument("--rscale", type=float, help="resistor scale in place of the corner's")
    parser.add_argument("--cscale", type=float, help="capacitor scale in place of the corner's")
    options = parser.parse_args()
    for key in ("wire", "rscale", "cscale"):
        if getattr(options, key) is not None:
            CHANGES[key] = getattr(options, key)
    if options.bench == "ac":
        for row in ac(options.corner, options.common_mode, options.out):
            print(" ".join(f"{key}={value:.3f}" if isinstance(value, float) else f"{key}={value}" for key, value in row.items()))
    elif options.bench == "tran":
        print(" ".join(f"{key}={value:.3f}" for key, value in transient(options.corner, options.code, folder=options.out).items()))
    else:
        result = bias(options.corner, options.out)
        print(f"supply_ua={result['supply_ua']:.1f} iref_v={result['iref_v']:.3f}")
        fixed = [out for out in range(19) if out not in SWING_OUTPUTS]
        for volts in (0.25, 0.30, 0.35, 0.40, 0.45):
            row = result["current_ua"][numpy.argmin(abs(result["pin_v"] - volts))]
            swing, steady = row[list(SWING_OUTPUTS)], row[fixed]
            print(f"pin {volts:.2f} V: constant swing {swing.min():.2f} to {swing.max():.2f} uA, "
                  f"fixed {steady.min():.2f} to {steady.max():.2f} uA")


if __name__ == "__main__":
    main()
