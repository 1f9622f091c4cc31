"""Waveform measurements of the lane bench: crossings, captured words, bit comparison, eye and energy."""

from typing import NamedTuple

import numpy as np

WORD_BITS = 8


class Marginal(NamedTuple):
    word: int
    bit: int
    time: float
    margin: float


class Capture(NamedTuple):
    words: np.ndarray
    marginal: list


class Comparison(NamedTuple):
    bit_errors: int
    bits_checked: int
    alignment: int


class Eye(NamedTuple):
    height_mv: float
    width_ui: float


class Reach(NamedTuple):
    delay: float
    onset: float
    settled: float
    peak: float


class EyeProfile(NamedTuple):
    height_mv: float
    width_ui: float
    phase: float
    latency: float
    phases: np.ndarray
    opening_mv: np.ndarray


def _trace(time, value, columns=None):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a 1-d array of at least two samples")
    expected = (time.size,) if columns is None else (time.size, columns)
    if value.shape != expected:
        raise ValueError(f"value has shape {value.shape}, expected {expected}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _window(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the trace {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return np.concatenate(([start], time[inside], [stop])), np.concatenate(([edges[0]], value[inside], [edges[1]]))


# level crossings

def crossings(time, value, level, direction="rising"):
    """Times at which value crosses level, interpolated linearly between samples."""
    time, value = _trace(time, value)
    if direction not in ("rising", "falling", "both"):
        raise ValueError(f"direction must be rising, falling or both, not {direction!r}")

    above = value >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    rising = above[index + 1]
    if direction == "rising":
        index = index[rising]
    elif direction == "falling":
        index = index[~rising]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start, minimum_cycles=2):
    """Mean frequency over the whole cycles between the first and last rising crossing after start."""
    edges = crossings(time, value, level, "rising")
    edges = edges[edges >= start]
    if edges.size < minimum_cycles + 1:
        raise ValueError(f"{edges.size} rising crossings after {start:g} s, at least {minimum_cycles + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# pulse reach

def pulse_reach(time, value, launch, fraction, hold, reference=None):
    """Delay and span of a pulse launched at launch, all times from the launch.

    The pulse is the move from the trace's first sample. delay is the time to its largest move (peak, signed).
    onset and settled are the first and last times at which the move leaves fraction of reference (the peak's
    size unless given), and settled is interpolated. Both are zero for a pulse that never leaves that band. The
    trace must stay within the band for hold after settled, or the run is too short for its channel and
    ValueError says so.
    """
    time, value = _trace(time, value)
    if not 0 < fraction < 1 or not hold >= 0:
        raise ValueError(f"fraction must lie between 0 and 1 and hold must not be negative, not {fraction!r}, {hold!r}")
    if not time[0] <= launch < time[-1]:
        raise ValueError(f"launch {launch:g} s is outside the trace {time[0]:g} to {time[-1]:g} s")
    after = time >= launch
    time, move = time[after], value[after] - value[0]
    peak = int(np.argmax(np.abs(move)))
    size = abs(move[peak]) if reference is None else reference
    if not (np.isfinite(size) and size > 0 and move[peak] != 0):
        raise ValueError(f"no pulse after the launch at {launch:g} s, or a reference of {size!r}")

    # a pulse below the band throughout, as a small crosstalk pulse may be, is settled from its launch
    outside = np.flatnonzero(np.abs(move) > fraction * size)
    delay = time[peak] - launch
    if outside.size == 0:
        return Reach(float(delay), 0.0, 0.0, float(move[peak]))
    last = outside[-1]
    if last + 1 < time.size:
        inside, beyond = abs(move[last]), abs(move[last + 1])
        settled = time[last] + (time[last + 1] - time[last]) * (inside - fraction * size) / (inside - beyond) - launch
    if last + 1 == time.size or time[-1] - launch - settled < hold:
        raise ValueError(f"the run ends {1e9 * (time[-1] - launch):.3f} ns after the launch, and the pulse, whose peak "
                         f"comes {1e9 * delay:.3f} ns after it, is not within {fraction:g} of {size:.3g} V for "
                         f"{1e9 * hold:.3f} ns by then: the run is too short for its channel")
    return Reach(float(delay), float(time[outside[0]] - launch), float(settled), float(move[peak]))


# word capture

def clock_edges(time, clock, threshold):
    """Times of both edges of a clock (or any signal) in order, and whether each is rising."""
    rising = crossings(time, clock, threshold, "rising")
    falling = crossings(time, clock, threshold, "falling")
    edges = np.concatenate((rising, falling))
    order = np.argsort(edges)
    return edges[order], (np.arange(edges.size) < rising.size)[order]


def sample_words(time, din, clock, threshold, guard=20e-12, start=None):
    """Words of din captured at every clk_word crossing of threshold, both edges, in time order.

    Every captured bit that lies within guard of a transition of its own din bit is listed in marginal.
    """
    time, din = _trace(time, din, WORD_BITS)
    _, clock = _trace(time, clock)

    edges, _ = clock_edges(time, clock, threshold)
    if start is not None:
        edges = edges[edges >= start]
    if edges.size == 0:
        raise ValueError("clk_word has no edge in the trace")

    words = np.empty((edges.size, WORD_BITS), dtype=int)
    margins = np.full((edges.size, WORD_BITS), np.inf)
    for bit in range(WORD_BITS):
        words[:, bit] = np.interp(edges, time, din[:, bit]) >= threshold
        transitions = crossings(time, din[:, bit], threshold, "both")
        if transitions.size:
            before = np.clip(np.searchsorted(transitions, edges), 1, transitions.size) - 1
            after = np.minimum(before + 1, transitions.size - 1)
            margins[:, bit] = np.minimum(np.abs(edges - transitions[before]), np.abs(edges - transitions[after]))

    marginal = [Marginal(int(word), int(bit), float(edges[word]), float(margins[word, bit]))
                for word, bit in zip(*np.nonzero(margins < guard))]
    return Capture(words, marginal)


# bit comparison

def _bits(values, name, ndim):
    array = np.asarray(values)
    if array.ndim != ndim or array.size == 0:
        raise ValueError(f"{name} must be a non-empty {ndim}-d array")
    if ndim == 2 and array.shape[1] != WORD_BITS:
        raise ValueError(f"{name} must hold {WORD_BITS} bits a word, not {array.shape[1]}")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


def compare_bits(sent, words, checked_from, checked_count=127):
    """Errors of the captured words against the sent bits under one common alignment.

    Word k carries sent bits alignment + 8k to alignment + 8k + 7, din[0] the earliest. The alignment is the
    one of greatest correlation between received and sent bits in +-1 form over all that overlaps, so a short
    overlap cannot win by chance and inverted data does not align. Only the checked bits
    (checked_from to checked_from + checked_count - 1) that the words cover are counted.
    """
    sent = _bits(sent, "sent", 1)
    received = _bits(words, "words", 2).reshape(-1)
    if checked_from < 0 or checked_count < 1 or checked_from + checked_count > sent.size:
        raise ValueError("checked bits lie outside the sent sequence")

    # correlation over every overlapping offset
    offsets = np.arange(-received.size + 1, sent.size)
    correlation = np.correlate(2 * sent - 1, 2 * received - 1, mode="full")

    # checked bits covered at each offset
    first = np.maximum(checked_from, offsets)
    last = np.minimum(checked_from + checked_count, offsets + received.size)
    covered = np.maximum(last - first, 0)

    best = np.lexsort((np.abs(offsets), -covered, -correlation))[0]
    alignment = int(offsets[best])
    if covered[best] == 0:
        return Comparison(0, 0, alignment)

    span = slice(first[best], last[best])
    errors = np.count_nonzero(sent[span] != received[span.start - alignment:span.stop - alignment])
    return Comparison(int(errors), int(covered[best]), alignment)


# eye

def _opening(pieces, shift, complete):
    """Inner opening at each phase over every piece (folded, ones), UI k of each labelled ones[k + shift], NaN where
    it is undefined. The lowest one and the highest zero are taken over all the pieces together."""
    steps = pieces[0][0].shape[1]
    high, low = np.full(steps, np.inf), np.full(steps, -np.inf)
    for folded, ones in pieces:
        count = folded.shape[0]
        index = np.arange(count) + shift
        valid = (index >= 0) & (index < ones.size)
        if complete and not valid.all():
            return np.full(steps, np.nan)
        label = np.zeros(count, dtype=bool)
        label[valid] = ones[index[valid]]
        high = np.minimum(high, np.where((valid & label)[:, None], folded, np.inf).min(axis=0))
        low = np.maximum(low, np.where((valid & ~label)[:, None], folded, -np.inf).max(axis=0))
    opening = high - low
    opening[~np.isfinite(opening)] = np.nan
    return opening


def _profile(pieces, shift, edge, complete):
    """Opening over the UI grid when the labels step from ones[k + shift - 1] to ones[k + shift] at edge."""
    after = _opening(pieces, shift, complete)
    if edge == 0:
        return after
    before = _opening(pieces, shift - 1, complete)
    return np.concatenate((before[:edge], after[edge:]))


def _span(opening, best, threshold):
    """Extent in grid steps of the contiguous open span on each side of best, wrapping over the UI, with the
    edges interpolated."""
    steps = opening.size
    if np.all(opening > threshold):
        return steps / 2, steps / 2
    extents = []
    for sign in (1, -1):
        extent, previous = 0.5, opening[best]
        for step in range(1, steps):
            value = opening[(best + sign * step) % steps]
            if value <= threshold:
                extent += (previous - threshold) / (previous - value) - 0.5
                break
            extent += 1
            previous = value
        extents.append(extent)
    return tuple(extents)


def _grade(opening, threshold):
    """Width in steps, height and eye centre in steps, or None where the opening is undefined."""
    if np.any(np.isnan(opening)):
        return None
    best = int(np.argmax(opening))
    if opening[best] <= threshold:
        return 0.0, float(opening[best]), float(best)
    right, left = _span(opening, best, threshold)
    return right + left, float(opening[best]), best + (right - left) / 2


def eye(time, vdiff, ui, bits_start, bits_stop, bits=None, latency=None, resolution=1e-12, threshold=0.0):
    """Eye height in mVppd and width in UI, as eye_profile finds them."""
    profile = eye_profile(time, vdiff, ui, bits_start, bits_stop, bits, latency, resolution, threshold)
    return Eye(profile.height_mv, profile.width_ui)


def _fold(time, vdiff, ui, bits_start, bits_stop, resolution, least=2):
    """The whole UIs from bits_start to bits_stop resampled on a uniform grid and folded, one row a UI, with the
    grid's steps a UI and its step."""
    time, vdiff = _trace(time, vdiff)
    if not ui > 0:
        raise ValueError("ui must be positive")
    steps = max(int(np.ceil(ui / resolution - 1e-9)), 8)
    step = ui / steps
    count = int(np.floor((bits_stop - bits_start) / ui + 1e-9))
    if count < least:
        raise ValueError(f"the eye window holds fewer than {'two UIs' if least == 2 else 'one UI'}")
    _window(time, vdiff, bits_start, bits_start + count * ui)
    grid = bits_start + step * np.arange(count * steps)
    return np.interp(grid, time, vdiff).reshape(count, steps), steps, step


def _choose(candidates, ui, bits_start, steps, step, threshold):
    """The widest, then highest, of the candidate labellings (pieces, shift, edge, complete, latency)."""
    choice = None
    for pieces, shift, edge, complete, start in candidates:
        opening = _profile(pieces, shift, edge, complete)
        grade = _grade(opening, threshold)
        if grade is not None and (choice is None or grade[:2] > choice[0][:2]):
            choice = (grade, opening, start)
    if choice is None:
        raise ValueError("the bits do not cover the eye window or it lacks one bit value")

    (width, height, centre), opening, found_latency = choice
    phases = np.mod(bits_start + step * np.arange(steps), ui)
    phase = float(np.mod(bits_start + step * centre, ui))
    return EyeProfile(1e3 * height, width / steps, phase, float(found_latency), phases, 1e3 * opening)


def eye_profile(time, vdiff, ui, bits_start, bits_stop, bits=None, latency=None, resolution=1e-12, threshold=0.0):
    """Inner eye of a differential waveform over the whole UIs from bits_start to bits_stop.

    The waveform is resampled on a uniform grid no coarser than resolution and folded at the UI. With bits
    given, bit n is taken to occupy the UI that starts at latency + n*ui at this node, and a latency of None is
    searched over whole bits and grid steps. Known bits read a closed eye as a negative height and inverted
    data as a closed eye. Without bits, each UI is decided by the sign of the waveform at a decision phase,
    which is searched. Such an eye cannot read closed at its decision phase and does not see inversion.

    The inner opening at a phase is the lowest one minus the highest zero, in volts differential and so peak
    to peak. The height is its largest value. The width is the fraction of the UI around that phase over which
    the opening stays above threshold, and phase (time modulo ui) is the middle of that span.
    """
    if bits is not None:
        return joint_eye_profile([(time, vdiff, bits_start, bits_stop, bits)], ui, latency, resolution, threshold)
    folded, steps, step = _fold(time, vdiff, ui, bits_start, bits_stop, resolution)

    # a sample belongs to the UI of its nearest decision
    half = steps // 2
    candidates = []
    for decision in range(steps):
        shift, edge = (1, decision + half) if decision < half else (0, decision - half)
        candidates.append(([(folded, folded[:, decision] > 0)], shift, edge, False, np.nan))
    return _choose(candidates, ui, bits_start, steps, step, threshold)


def joint_eye_profile(pieces, ui, latency=None, resolution=1e-12, threshold=0.0):
    """Inner eye of several waveforms of known bits taken as one, each piece (time, vdiff, bits_start, bits_stop,
    bits) as eye_profile takes it.

    Every piece's window must start at the same phase of the UI, and bit n of every piece lies at the same offset
    from its own bits_start, which latency gives for the first piece or the search finds. The inner opening at a
    phase is the lowest one of all the pieces minus the highest zero of all of them, so the worst one and the worst
    zero may come from different pieces. phase and latency are given for the first piece.
    """
    if not pieces:
        raise ValueError("the eye needs at least one waveform")
    folds = []
    for time, vdiff, bits_start, bits_stop, bits in pieces:
        folded, steps, step = _fold(time, vdiff, ui, bits_start, bits_stop, resolution, 2 if len(pieces) == 1 else 1)
        folds.append((folded, _bits(bits, "bits", 1).astype(bool)))
    if sum(folded.shape[0] for folded, _ in folds) < 2:
        raise ValueError("the eye windows hold fewer than two UIs")
    bits_start = pieces[0][2]
    for piece in pieces[1:]:
        if abs(np.mod(piece[2] - bits_start + ui / 2, ui) - ui / 2) > step / 2:
            raise ValueError(f"eye windows that start at {bits_start:g} and {piece[2]:g} s do not share a phase of "
                             f"the {ui:g} s UI")

    # candidate labellings as (pieces, shift, edge, complete, latency)
    if latency is not None:
        offset = int(np.round((latency - bits_start) / step))
        wholes, edges = [offset // steps], [offset % steps]
    else:
        # whole bits from the highest eye, then every edge on both sides of it
        heights = {}
        for whole in range(max(folded.shape[0] - ones.size for folded, ones in folds), 1):
            opening = _opening(folds, -whole, True)
            heights[whole] = -np.inf if np.all(np.isnan(opening)) else np.nanmax(opening)
        if not heights:
            raise ValueError("the bits are fewer than the UIs of the eye window")
        found = max(heights, key=heights.get)
        wholes, edges = [found, found - 1], range(steps)
    candidates = [(folds, -whole, edge, True, bits_start + (whole * steps + edge) * step)
                  for whole in wholes for edge in edges]
    return _choose(candidates, ui, bits_start, steps, step, threshold)


# energy

def drawn_current(branch_current):
    """Current drawn from a supply, from the ngspice branch current of its voltage source.

    ngspice gives a source's current as flowing from its positive node through the source to its negative node,
    so it is negative while the source delivers power.
    """
    return -np.asarray(branch_current, dtype=float)


def energy(time, supply_current, vdd, start, stop, bitrate):
    """Energy per bit in pJ from the mean supply power over start to stop (current drawn as positive)."""
    return joint_energy([(time, supply_current, start, stop)], vdd, bitrate)


def joint_energy(pieces, vdd, bitrate):
    """Energy per bit in pJ over the windows of several runs taken as one, each piece (time, current drawn, start,
    stop): their energy over the sum of their windows, so that each window counts by its length."""
    if not pieces:
        raise ValueError("the energy needs at least one run")
    if not bitrate > 0:
        raise ValueError("bitrate must be positive")
    total, duration = 0.0, 0.0
    for time, supply_current, start, stop in pieces:
        time, current = _trace(time, supply_current)
        voltage = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
        _, voltage = _trace(time, voltage)
        window, power = _window(time, voltage * current, start, stop)
        total += np.trapezoid(power, window)
        duration += stop - start

    mean_power = total / duration
    if mean_power <= 0:
        raise ValueError(f"mean supply power {mean_power:g} W is not positive, check the sign of the current")
    return 1e12 * mean_power / bitrate


# eye plot

def eye_plot(path, time, vdiff, ui, bits_start, bits_stop, caption, result=None, resolution=1e-12):
    """Folded eye over two UIs as a small PNG, centred on the eye of result (an EyeProfile) when one is given."""
    joint_eye_plot(path, [(time, vdiff, bits_start, bits_stop)], ui, caption, result, resolution)


def joint_eye_plot(path, pieces, ui, caption, result=None, resolution=1e-12):
    """eye_plot of several waveforms on one set of axes, each piece (time, vdiff, bits_start, bits_stop)."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    centre = result.phase if result is not None else 0.0
    steps = max(int(np.ceil(ui / resolution)), 8)
    step = ui / steps
    offsets = step * np.arange(2 * steps + 1)

    # two-UI traces around the centre
    folds = []
    for time, vdiff, bits_start, bits_stop in pieces:
        time, vdiff = _trace(time, vdiff)
        first = bits_start + np.mod(centre - ui - bits_start, ui)
        traces = int(np.floor((bits_stop - first) / ui)) - 1
        if traces < 1:
            raise ValueError("the eye window holds too few UIs to plot")
        _window(time, vdiff, first, first + (traces + 1) * ui)
        starts = first + ui * np.arange(traces)
        folds.append(np.interp(starts[:, None] + offsets[None, :], time, vdiff))
    if not folds:
        raise ValueError("the eye plot needs at least one waveform")
    folded = np.concatenate(folds)

    figure = Figure(figsize=(4, 3), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.plot(1e12 * (offsets - ui), 1e3 * folded.T, color="tab:blue", linewidth=0.5, alpha=0.3)
    if result is not None and result.height_mv > 0:
        axes.plot([0, 0], [-result.height_mv / 2, result.height_mv / 2], color="tab:red")
        axes.plot(1e12 * ui * np.array([-0.5, 0.5]) * result.width_ui, [0, 0], color="tab:red")
        caption = f"{caption}\n{result.height_mv:.0f} mVppd, {result.width_ui:.2f} UI"
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
