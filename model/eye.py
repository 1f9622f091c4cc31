"""Peak-distortion eye at the CTLE output, its bathtub estimate, and the eye of exact bits by superposition."""

from typing import NamedTuple

import numpy
from scipy import special

from sim import measure
from channel import transmitter

# 3 sigma of the offset of the CTLE, both LA stages and the latch, referred to the CTLE output
OFFSET_BUDGET_V = 37.5e-3

# Assumed random jitter of the sampling clock. ngspice's transient devices are silent, so it is not simulated,
# and 1 ps rms is a usual figure for a ring of four stages inside a loop of a few MHz.
RANDOM_JITTER_S = 1e-12

# Assumed random noise at the CTLE output, differential. The thermal noise of the termination and CTLE is a
# few hundred uV rms over their bandwidth, and the rest leaves room for supply and substrate noise.
NOISE_V = 2e-3

TARGET_RATE = 1e-12
RESOLUTION = 0.1e-12

# the jitter kernel reaches 9 sigma, so that tails down to 1e-19 are kept
JITTER_REACH = 9


class PeakEye(NamedTuple):
    height_mv: float
    width_ui: float
    width_offset_ui: float
    phase_s: float
    crosstalk_mv: tuple
    times_s: numpy.ndarray
    opening_mv: numpy.ndarray


class Bathtub(NamedTuple):
    phases_ui: numpy.ndarray
    error_rate: numpy.ndarray
    width_estimate_ui: float
    rate: float
    jitter_s: float
    noise_v: float


class SuperposedEye(NamedTuple):
    height_mv: float
    width_ui: float
    profile: measure.EyeProfile
    time_s: numpy.ndarray
    volts: numpy.ndarray
    begin_s: float


# pulse checks

def _ui(ui):
    if not (numpy.isscalar(ui) and numpy.isfinite(ui) and ui > 0):
        raise ValueError(f"ui must be a positive finite time, not {ui!r}")
    return float(ui)


def _pulse(time, values, name="pulse"):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError(f"{name} needs a time axis of at least two samples")
    if values.shape != time.shape:
        raise ValueError(f"{name} has {values.size} samples against {time.size} times")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise ValueError(f"{name} holds NaN or infinity")
    step = numpy.diff(time)
    if step[0] <= 0 or not numpy.allclose(step, step[0], rtol=1e-6, atol=0):
        raise ValueError(f"{name} is not on a uniform rising time grid")
    return time, values


def _sample(time, values, at):
    """Pulse at the given times, linear between samples and zero outside the record."""
    return numpy.interp(at, time, values, left=0.0, right=0.0)


def _offsets(time, ui, at):
    """Whole-UI offsets k for which at + k*ui falls on the record of any of the given times."""
    low = int(numpy.floor((time[0] - numpy.max(at)) / ui)) - 1
    high = int(numpy.ceil((time[-1] - numpy.min(at)) / ui)) + 1
    return numpy.arange(low, high + 1)


# peak distortion

def cursor_sum_v(time, values, ui, at):
    """Sum of |p(t + k*ui)| over every k, at each time t of at."""
    time, values = _pulse(time, values)
    at = numpy.atleast_1d(numpy.asarray(at, dtype=float))
    k = _offsets(time, _ui(ui), at)
    return numpy.abs(_sample(time, values, at[:, None] + k[None, :] * ui)).sum(axis=1)


def worst_crosstalk_v(time, values, ui, resolution=RESOLUTION):
    """Largest sum of |crosstalk samples| over every alignment within one UI, and its phase from the first sample.

    The shift covers every phase of the aggressor against the victim's sampling instant, so the worst sum does
    not depend on the victim's phase.
    """
    ui = _ui(ui)
    steps = max(int(numpy.ceil(ui / resolution - 1e-9)), 8)
    shifts = ui * numpy.arange(steps) / steps
    sums = cursor_sum_v(time, values, ui, time[0] + shifts)
    worst = int(numpy.argmax(sums))
    return float(sums[worst]), float(shifts[worst])


def opening_v(time, victim, ui, at, crosstalk_v=0.0):
    """Inner eye opening, peak to peak, when bit 0 is decided at time at (from its launch).

    2 (h0 - sum of |hk| over k != 0) less twice the worst crosstalk sum, because the aggressors push both the
    lowest one and the highest zero towards the threshold.
    """
    at = numpy.atleast_1d(numpy.asarray(at, dtype=float))
    main = _sample(*_pulse(time, victim, "victim"), at)
    others = cursor_sum_v(time, victim, ui, at) - numpy.abs(main)
    return 2.0 * (main - others - crosstalk_v)


def _span(times, opening, best, threshold):
    """Contiguous span of times around best where opening exceeds threshold, edges interpolated."""
    if opening[best] <= threshold:
        return 0.0
    ends = []
    for sign in (1, -1):
        index = best
        while 0 <= index + sign < opening.size and opening[index + sign] > threshold:
            index += sign
        edge = times[index]
        if 0 <= index + sign < opening.size:
            inside, outside = opening[index], opening[index + sign]
            edge += sign * (times[1] - times[0]) * (inside - threshold) / (inside - outside)
        ends.append(edge)
    return ends[0] - ends[1]


def pulse_eye(time, victim, ui, crosstalk=(), resolution=RESOLUTION, offset_v=OFFSET_BUDGET_V):
    """Peak-distortion eye of a victim pulse with aggressor crosstalk pulses at their worst alignment.

    The sampling instant is scanned over one UI centred on the pulse's peak. The height is the largest
    opening, and the widths are the spans around that phase where the opening exceeds zero and offset_v,
    each at most one UI.
    """
    time, victim = _pulse(time, victim, "victim")
    ui = _ui(ui)
    if not numpy.isfinite(resolution) or not 0 < resolution <= ui / 8:
        raise ValueError(f"resolution must be positive and at most ui/8, not {resolution!r}")
    crosstalk_v = [worst_crosstalk_v(*_pulse(time, values, "crosstalk"), ui, resolution)[0] for values in crosstalk]

    # one UI around the peak, and half a UI more either side for the widths
    peak = time[int(numpy.argmax(victim))]
    steps = int(numpy.ceil(ui / resolution - 1e-9))
    offsets = numpy.arange(-(3 * steps) // 2, (3 * steps) // 2 + 1) * (ui / steps)
    times = peak + offsets
    opening = opening_v(time, victim, ui, times, sum(crosstalk_v))

    middle = numpy.flatnonzero(numpy.abs(offsets) <= ui / 2 + 1e-18)
    best = int(middle[numpy.argmax(opening[middle])])
    width = min(_span(times, opening, best, 0.0) / ui, 1.0)
    width_offset = min(_span(times, opening, best, offset_v) / ui, 1.0)
    return PeakEye(1e3 * float(opening[best]), width, width_offset, float(times[best]),
                   tuple(1e3 * value for value in crosstalk_v), times[middle], 1e3 * opening[middle])


def decision_level_v(time, victim, ui, resolution=RESOLUTION):
    """Distance of the worst-case pattern's rails from the output's middle at its decisions, half the victim's
    peak-distortion height without aggressors. The aggressors' worst sums lower the opening equally at every
    phase, so this is the level at the decisions of the eye with them too."""
    height = pulse_eye(time, victim, ui, (), resolution).height_mv
    if not height > 0:
        raise ValueError(f"the victim's eye is shut ({height:.1f} mV), so its rails have no level")
    return 0.5e-3 * height


# eye of a code

def _pulses(parameters, code):
    codes = len(parameters.pulses["codes"])
    if not isinstance(code, (int, numpy.integer)) or not 0 <= code < codes:
        raise ValueError(f"code must be an integer from 0 to {codes - 1}, not {code!r}")
    time, victim = _pulse(*parameters.pulse(code, "victim"), "victim")
    _, near = _pulse(*parameters.pulse(code, "next"), "next")
    _, far = _pulse(*parameters.pulse(code, "fext"), "fext")
    if not (victim.size == near.size == far.size):
        raise ValueError(f"code {code}: victim, next and fext pulses differ in length")
    return time, victim, near, far


def peak_distortion(parameters, code, aggressors=True, resolution=RESOLUTION):
    """Peak-distortion eye at the CTLE output for one CTLE code, with both aggressors worst-aligned or without."""
    time, victim, near, far = _pulses(parameters, code)
    return pulse_eye(time, victim, _ui(parameters.ui_s), (near, far) if aggressors else (), resolution)


def crosstalk_loss_pct(parameters, code, resolution=RESOLUTION):
    """Eye height lost to the worst-aligned aggressors, in percent of the height without them."""
    alone = peak_distortion(parameters, code, False, resolution).height_mv
    if alone <= 0:
        raise ValueError(f"code {code}: the eye is shut even without aggressors ({alone:.1f} mV)")
    return 100.0 * (alone - peak_distortion(parameters, code, True, resolution).height_mv) / alone


def best_code(parameters, resolution=RESOLUTION):
    """CTLE code of the highest eye with aggressors, ties to the lower code."""
    best, height = None, -numpy.inf
    for code in range(len(parameters.pulses["codes"])):
        found = peak_distortion(parameters, code, True, resolution).height_mv
        if found > height:
            best, height = code, found
    return best


# error-rate estimates

def error_rate_estimate(opening, jitter_samples, noise_v):
    """Estimated error rate at each phase of an opening (volts, peak to peak, on a uniform phase grid).

    The worst-case pattern is assumed at every decision, so it is an upper estimate: Gaussian noise of
    noise_v rms against half the opening, averaged over a Gaussian sampling jitter of jitter_samples grid
    steps rms. It saturates at 0.5 where the worst-case eye is shut.
    """
    opening = numpy.asarray(opening, dtype=float)
    if not noise_v > 0:
        raise ValueError(f"noise must be positive, not {noise_v!r}")
    if not jitter_samples >= 0:
        raise ValueError(f"jitter must not be negative, not {jitter_samples!r}")
    rate = numpy.minimum(special.ndtr(-opening / (2.0 * noise_v)), 0.5)
    if jitter_samples == 0:
        return rate
    reach = int(numpy.ceil(JITTER_REACH * jitter_samples))
    kernel = numpy.exp(-0.5 * (numpy.arange(-reach, reach + 1) / jitter_samples) ** 2)
    padded = numpy.pad(rate, reach, constant_values=0.5)
    return numpy.convolve(padded, kernel / kernel.sum(), mode="valid")


def bathtub(parameters, code, jitter_s=RANDOM_JITTER_S, noise_v=NOISE_V, rate=TARGET_RATE, resolution=RESOLUTION):
    """Bathtub estimate over one UI around the best phase, with both aggressors worst-aligned.

    The width estimate is the span of phases around the lowest rate where the estimated rate stays below rate.
    """
    time, victim, near, far = _pulses(parameters, code)
    ui = _ui(parameters.ui_s)
    if not 0 < rate < 0.5:
        raise ValueError(f"rate must lie between 0 and 0.5, not {rate!r}")
    eye = pulse_eye(time, victim, ui, (near, far), resolution)

    # phases over one UI, padded by the jitter kernel's reach
    step = ui / int(numpy.ceil(ui / resolution - 1e-9))
    reach = int(numpy.ceil(JITTER_REACH * jitter_s / step))
    count = int(round(ui / step))
    index = numpy.arange(-count // 2 - reach, count // 2 + reach + 1)
    opening = opening_v(time, victim, ui, eye.phase_s + index * step, sum(eye.crosstalk_mv) / 1e3)
    error = error_rate_estimate(opening, jitter_s / step, noise_v)[reach:index.size - reach]
    phases = index[reach:index.size - reach] * step / ui

    # span below the rate, interpolated on the log of the rate
    logs = numpy.log10(numpy.maximum(error, 1e-300))
    best = int(numpy.argmin(logs))
    width = _span(phases, -logs, best, -numpy.log10(rate))
    return Bathtub(phases, error, min(width, 1.0), rate, jitter_s, noise_v)


# superposition of exact bits

def _symbols(bits, name):
    values = numpy.asarray(bits)
    if values.ndim != 1 or values.size == 0 or not numpy.all((values == 0) | (values == 1)):
        raise ValueError(f"{name} must be a non-empty list of 0 and 1")
    return 2.0 * values.astype(float) - 1.0


def _response(time, pulse, symbols, ui, delay, grid):
    """Sum of a_k p(t - delay - k*ui) for the sent symbols, idle low before them and the last held after."""
    first = int(numpy.floor((grid[0] - delay - time[-1]) / ui)) - 1
    last = int(numpy.ceil((grid[-1] - delay - time[0]) / ui)) + 1
    total = numpy.zeros_like(grid)
    for k in range(min(first, 0), max(last, symbols.size) + 1):
        level = -1.0 if k < 0 else symbols[min(k, symbols.size - 1)]
        total += level * _sample(time, pulse, grid - delay - k * ui)
    return total


def superposition(parameters, code, bits, next_bits=None, fext_bits=None, ui=None, next_offset_s=0.0,
                  fext_offset_s=0.0, start_s=0.0):
    """CTLE-output waveform of exact bit sequences, built from the pulses of one code.

    The victim's bit 0 is launched at start_s. The aggressors send the transmitter's patterns unless others are
    given, launched at the same time plus their offsets. Every transmitter idles low before its first bit and
    holds its last, as the bench transmitter does. Returns (time, volts) on the pulses' time step.
    """
    time, victim, near, far = _pulses(parameters, code)
    ui = _ui(parameters.ui_s if ui is None else ui)
    if abs(ui / parameters.ui_s - 1) > 1e-3:
        raise ValueError(f"ui {ui:g} s differs from the UI {parameters.ui_s:g} s of the pulses")
    symbols = _symbols(bits, "bits")
    default_next, default_fext = transmitter.aggressors(symbols.size)
    patterns = [_symbols(default_next if next_bits is None else next_bits, "next_bits"),
                _symbols(default_fext if fext_bits is None else fext_bits, "fext_bits")]
    if any(pattern.size != symbols.size for pattern in patterns):
        raise ValueError("aggressor patterns must be as long as the victim's bits")
    if not (numpy.isfinite(next_offset_s) and numpy.isfinite(fext_offset_s) and numpy.isfinite(start_s)):
        raise ValueError("offsets and start must be finite")

    step = time[1] - time[0]
    grid = start_s + step * numpy.arange(int(numpy.ceil((symbols.size * ui + time[-1]) / step)) + 1)
    volts = _response(time, victim, symbols, ui, start_s, grid)
    volts += _response(time, near, patterns[0], ui, start_s + next_offset_s, grid)
    volts += _response(time, far, patterns[1], ui, start_s + fext_offset_s, grid)
    return grid, volts


def superposition_eye(parameters, code, bits, next_bits=None, fext_bits=None, ui=None, next_offset_s=0.0,
                      fext_offset_s=0.0, first_bit=0, bit_count=None, start_s=0.0, resolution=1e-12):
    """Eye of the superposed waveform over bits first_bit to first_bit + bit_count - 1, by measure.eye_profile.

    The window starts half a UI before the best phase of the victim's own eye, as the lane's window does from
    the pulse centre. The waveform and the window's start are returned with the eye, for plots against the
    transistor run.
    """
    time, volts = superposition(parameters, code, bits, next_bits, fext_bits, ui, next_offset_s, fext_offset_s,
                                start_s)
    ui = _ui(parameters.ui_s if ui is None else ui)
    count = len(bits) - first_bit if bit_count is None else bit_count
    if first_bit < 0 or count < 2 or first_bit + count > len(bits):
        raise ValueError(f"bits {first_bit} to {first_bit + count - 1} are not within the {len(bits)} sent")
    centre = peak_distortion(parameters, code, False).phase_s
    begin = start_s + centre - ui / 2 + first_bit * ui
    profile = measure.eye_profile(time, volts, ui, begin, begin + count * ui, bits=list(bits), resolution=resolution)
    return SuperposedEye(profile.height_mv, profile.width_ui, profile, time, volts, begin)


# plots

def bathtub_plot(path, tub, caption):
    """Bathtub estimate as a small PNG, log10 of the rate against the phase from the eye's best phase."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(4, 3), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.plot(tub.phases_ui, numpy.log10(numpy.maximum(tub.error_rate, 1e-30)), color="tab:blue")
    axes.axhline(numpy.log10(tub.rate), color="tab:red", linewidth=0.8)
    axes.set_ylim(-20, 0)
    axes.set_xlabel("sampling phase from the best phase (UI)")
    axes.set_ylabel("log10 error rate, estimate")
    axes.set_title(f"{caption}\n{1e12 * tub.jitter_s:g} ps rms jitter, {1e3 * tub.noise_v:g} mV rms noise, "
                   f"{tub.width_estimate_ui:.2f} UI at {tub.rate:g}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
