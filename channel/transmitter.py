import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "channel.sp"

UI = 125e-12
EDGE = 25e-12
SWING = 0.9
COMMON_MODE = 0.5
SOURCE_RESISTANCE = 50.0
PAD_CAPACITANCE = 150e-15
CENTRE_TAP_CAPACITANCE = 20e-12
START = 200e-12

VICTIM_SEED = 0x7F
NEXT_SEED = 0x33
FEXT_SEED = 0x5B
# block benches: the victim's sequence from its eighth bit on, after the run of seven ones
BLOCK_SEED = 0x01


def prbs7(count, seed=VICTIM_SEED):
    """PRBS7 (x^7 + x^6 + 1) as a Fibonacci register.

    The state holds the last seven bits sent, the oldest in bit 6. Each step sends bit 6 and shifts in
    bit 6 xor bit 5 at bit 0, so the first bit of the list is the first bit on the line.
    """
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("prbs7 seed must be nonzero")
    bits = []
    for _ in range(count):
        newest = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | newest) & 0x7F
    return bits


def aggressors(count):
    """NEXT and FEXT patterns: the victim's sequence started 42 and 85 bits later, a third of the period apart."""
    return prbs7(count, NEXT_SEED), prbs7(count, FEXT_SEED)


def waveform(bits, ui=UI, start=START, edge=EDGE, low=0.0, high=1.0):
    """PWL breakpoints of an NRZ pattern. Bit k spans start + k*ui to start + (k+1)*ui; edges are 0-100% and
    centred on the bit boundaries. The line idles low before the first bit and holds the last bit after it."""
    if edge <= 0 or edge >= ui or start < edge / 2:
        raise ValueError(f"edge {edge} must be positive, shorter than the UI {ui}, and end before start {start}")
    levels = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in levels):
        raise ValueError("bits must be 0 or 1")
    points = [(0.0, low)]
    previous = 0
    for index, bit in enumerate(levels):
        if bit != previous:
            boundary = start + index * ui
            points.append((boundary - edge / 2, high if previous else low))
            points.append((boundary + edge / 2, high if bit else low))
            previous = bit
    return points


def pwl(points):
    pairs = [f"{time:.6e} {value:.6g}" for time, value in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def source(name, positive, negative, bits, ui, start, edge, level=None):
    """A differential Thevenin source: two PWL legs of 0.45 V each around the common mode, open circuit.

    A quiet source (no bits) with a level holds it: -1 is the low level, 1 the high one and 0 puts both legs at the
    common mode. A level given as a node's name follows that node's voltage, 1 V for the high level, for a dc sweep.
    """
    half = SWING / 4
    low, high = COMMON_MODE - half, COMMON_MODE + half
    if level is None:
        bits = bits or []
        return [f"V{name}p {positive} 0 {pwl(waveform(bits, ui, start, edge, low, high))}",
                f"V{name}n {negative} 0 {pwl(waveform(bits, ui, start, edge, high, low))}"]
    if bits:
        raise ValueError(f"the {name} driver holds a level only while it sends no bits")
    if isinstance(level, str):
        return [f"E{name}p {positive} {name}_common {level} 0 {half:g}",
                f"E{name}n {negative} {name}_common {level} 0 {-half:g}",
                f"V{name}_common {name}_common 0 {COMMON_MODE:g}"]
    if not (isinstance(level, (int, float)) and math.isfinite(level) and -1 <= level <= 1):
        raise ValueError(f"the {name} driver's level must lie from -1 to 1, not {level!r}")
    return [f"V{name}p {positive} 0 {COMMON_MODE + level * half:.9g}",
            f"V{name}n {negative} 0 {COMMON_MODE - level * half:.9g}"]


def driver(name, bits, pad_p, pad_n, ui, start, edge, level=None):
    lines = [f"* {name} driver"]
    lines += source(name, f"{name}_srcp", f"{name}_srcn", bits, ui, start, edge, level)
    lines += [f"R{name}p {name}_srcp {pad_p} {SOURCE_RESISTANCE:g}",
              f"R{name}n {name}_srcn {pad_n} {SOURCE_RESISTANCE:g}",
              f"C{name}p {pad_p} 0 {PAD_CAPACITANCE:g}",
              f"C{name}n {pad_n} 0 {PAD_CAPACITANCE:g}"]
    return lines


def termination(name, pad_p, pad_n):
    return [f"* {name} termination",
            f"R{name}p {pad_p} {name}_tap {SOURCE_RESISTANCE:g}",
            f"R{name}n {pad_n} {name}_tap {SOURCE_RESISTANCE:g}",
            f"C{name}_tap {name}_tap 0 {CENTRE_TAP_CAPACITANCE:g}",
            f"C{name}p {pad_p} 0 {PAD_CAPACITANCE:g}",
            f"C{name}n {pad_n} 0 {PAD_CAPACITANCE:g}"]


def deck(victim_bits, next_bits=None, fext_bits=None, ui=UI, start=START, edge=EDGE, channel=CHANNEL,
         victim_level=None):
    """SPICE text of the bench transmitter, both aggressors and the channel, ending at the victim's rxp rxn.

    A pattern of None leaves that driver quiet at its low level, or the victim at victim_level (source). The
    receiver (its termination and pads) is not included and must load rxp and rxn.
    """
    channel = Path(channel)
    if not channel.is_file():
        raise FileNotFoundError(f"channel netlist {channel} is missing")
    text = [f'.include "{channel}"']
    text += driver("tx", victim_bits, "tx_padp", "tx_padn", ui, start, edge, victim_level)
    text += driver("fext", fext_bits, "fext_txpadp", "fext_txpadn", ui, start, edge)
    text += termination("fext_rx", "fext_rxpadp", "fext_rxpadn")

    # the NEXT aggressor sends from the receiver's end
    text += driver("next", next_bits, "next_rxpadp", "next_rxpadn", ui, start, edge)
    text += termination("next_tx", "next_txpadp", "next_txpadn")

    text.append("Xchannel tx_padp tx_padn rxp rxn next_txpadp next_txpadn next_rxpadp next_rxpadn "
                "fext_txpadp fext_txpadn fext_rxpadp fext_rxpadn channel")
    return "\n".join(text) + "\n"
