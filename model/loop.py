"""Phase-locked loop of the lane in the s domain: jitter transfer, bandwidth, peaking and jitter tolerance.

Phase is in radians of the 4 GHz clock, so one UI of 8 Gb/s data is pi radians. KVCO is in Hz/V of that clock
and kpd in amperes of differential filter current per radian.
"""

import numpy
import control
from scipy import optimize

JITTER_HZ = 10e6
SPAN_HZ = (1e3, 1e10)
GRID = 4001


def _positive(value, name):
    if not (numpy.isscalar(value) and numpy.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


# filter

def filter_impedance(r_ohm, c1_f, c2_f, buffer_gain=1.0, buffer_pole_hz=numpy.inf, sides=2):
    """Transimpedance from the differential pump current to vctrl as a transfer function.

    Each side is R in series with C1, in parallel with C2. A differential current drives sides filters, so
    the differential voltage is sides times that of one side, then the buffer's gain and pole follow. C1 may be
    infinite (R alone) and C2 zero.
    """
    r_ohm = _positive(r_ohm, "R")
    if not (numpy.isscalar(c1_f) and c1_f > 0):
        raise ValueError(f"C1 must be a positive capacitance or infinite, not {c1_f!r}")
    if not (numpy.isfinite(c2_f) and c2_f >= 0):
        raise ValueError(f"C2 must be a finite capacitance of at least zero, not {c2_f!r}")
    _positive(buffer_gain, "buffer gain")
    if not buffer_pole_hz > 0:
        raise ValueError(f"buffer pole must be positive, not {buffer_pole_hz!r}")
    if sides not in (1, 2):
        raise ValueError(f"sides must be 1 or 2, not {sides!r}")

    # (s R + 1/C1) / (s^2 R C2 + s (1 + C2/C1)), written with 1/C1 so that an infinite C1 is R alone
    elastance = 1.0 / c1_f
    numerator = [r_ohm, elastance]
    denominator = [r_ohm * c2_f, 1.0 + c2_f * elastance, 0.0]
    if elastance == 0:
        numerator, denominator = numerator[:1], denominator[:2]
    if denominator[0] == 0:
        denominator = denominator[1:]
    side = control.tf(numerator, denominator)

    buffer = control.tf([sides * buffer_gain], [1.0])
    if numpy.isfinite(buffer_pole_hz):
        buffer = control.tf([sides * buffer_gain], [1.0 / (2 * numpy.pi * buffer_pole_hz), 1.0])
    return side * buffer


def fitted_impedance(parameters):
    """The plan's fitted filter of a corner (both sides, buffer gain and pole)."""
    return filter_impedance(**parameters.filter_values())


def measured_impedance(parameters):
    """The filter's AC run as a function of frequency, interpolated on log frequency, only within its span."""
    frequency, impedance = parameters.measured_transimpedance()
    if frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the filter's AC frequencies must be positive and rising")
    if not numpy.all(numpy.isfinite(impedance)):
        raise ValueError("the filter's AC run holds NaN or infinity")

    def response(at):
        at = numpy.asarray(at, dtype=float)
        if numpy.any(at < frequency[0] * (1 - 1e-9)) or numpy.any(at > frequency[-1] * (1 + 1e-9)):
            raise ValueError(f"frequency outside the AC run's {frequency[0]:g} to {frequency[-1]:g} Hz")
        points = numpy.log(frequency)
        return (numpy.interp(numpy.log(at), points, impedance.real) +
                1j * numpy.interp(numpy.log(at), points, impedance.imag))

    response.span_hz = (float(frequency[0]), float(frequency[-1]))
    return response


# loop

class Loop:
    """Open loop G(s) = kpd Z(s) 2 pi KVCO / s, jitter transfer H = G / (1 + G) and error transfer 1 - H."""

    def __init__(self, parameters, icp_code, band, vctrl_v, measured=False):
        kpd = parameters.kpd(icp_code)
        kvco = parameters.kvco_hz_per_v(band, vctrl_v)
        impedance = measured_impedance(parameters) if measured else fitted_impedance(parameters)
        self._build(kpd, kvco, impedance)

    @classmethod
    def from_values(cls, kpd_a_per_rad, kvco_hz_per_v, impedance):
        """A loop from its detector gain, KVCO and a transimpedance (transfer function or function of Hz)."""
        loop = cls.__new__(cls)
        loop._build(kpd_a_per_rad, kvco_hz_per_v, impedance)
        return loop

    def _build(self, kpd, kvco, impedance):
        self.kpd_a_per_rad = _positive(kpd, "kpd")
        self.kvco_hz_per_v = _positive(kvco, "KVCO")
        self.impedance = impedance
        if isinstance(impedance, control.TransferFunction):
            self.open_loop = kpd * impedance * control.tf([2 * numpy.pi * kvco], [1.0, 0.0])
            self.closed_loop = control.feedback(self.open_loop, 1)
            self.error = control.feedback(1, self.open_loop)
            self.span_hz = SPAN_HZ
        elif callable(impedance):
            self.open_loop = self.closed_loop = self.error = None
            self.span_hz = getattr(impedance, "span_hz", SPAN_HZ)
        else:
            raise ValueError("impedance must be a transfer function or a function of frequency")

    def gain(self, frequency):
        """G at the given frequencies in Hz, complex."""
        frequency = numpy.asarray(frequency, dtype=float)
        s = 2j * numpy.pi * frequency
        if self.open_loop is not None:
            return self.open_loop(s)
        return self.kpd_a_per_rad * self.impedance(frequency) * 2 * numpy.pi * self.kvco_hz_per_v / s

    def transfer(self, frequency):
        """Jitter transfer H."""
        gain = self.gain(frequency)
        return gain / (1 + gain)

    def error_transfer(self, frequency):
        """Error transfer 1 - H, the phase error per unit of input jitter."""
        return 1 / (1 + self.gain(frequency))

    def _grid(self):
        return numpy.geomspace(*self.span_hz, GRID)

    def bandwidth_hz(self):
        """Lowest frequency at which |H| falls to -3 dB."""
        grid = self._grid()
        excess = numpy.abs(self.transfer(grid)) - 2 ** -0.5
        below = numpy.flatnonzero(excess < 0)
        if below.size == 0 or below[0] == 0:
            raise ValueError("|H| does not cross -3 dB within the frequency span")
        index = below[0]
        crossing = optimize.brentq(lambda log: abs(self.transfer(numpy.exp(log))) - 2 ** -0.5,
                                   numpy.log(grid[index - 1]), numpy.log(grid[index]), xtol=1e-12)
        return float(numpy.exp(crossing))

    def peaking_db(self):
        """Largest |H| in dB, and 0 where |H| never exceeds 1."""
        grid = self._grid()
        magnitude = numpy.abs(self.transfer(grid))
        index = int(numpy.argmax(magnitude))
        low, high = numpy.log(grid[max(index - 1, 0)]), numpy.log(grid[min(index + 1, grid.size - 1)])
        found = optimize.minimize_scalar(lambda log: -abs(self.transfer(numpy.exp(log))), bounds=(low, high),
                                         method="bounded", options={"xatol": 1e-9})
        peak = max(magnitude[index], -found.fun)
        return max(0.0, float(20 * numpy.log10(peak)))

    def crossover_hz(self):
        """Frequency at which |G| = 1."""
        grid = self._grid()
        below = numpy.flatnonzero(numpy.abs(self.gain(grid)) < 1)
        if below.size == 0 or below[0] == 0:
            raise ValueError("|G| does not cross 1 within the frequency span")
        index = below[0]
        crossing = optimize.brentq(lambda log: numpy.log(abs(self.gain(numpy.exp(log)))),
                                   numpy.log(grid[index - 1]), numpy.log(grid[index]), xtol=1e-12)
        return float(numpy.exp(crossing))

    def phase_margin_deg(self):
        """180 degrees plus the phase of G at the crossover, the phase unwrapped from the span's low end."""
        grid = self._grid()
        crossover = self.crossover_hz()
        points = numpy.append(grid[grid < crossover], crossover)
        phase = numpy.unwrap(numpy.angle(self.gain(points)))
        phase -= 2 * numpy.pi * numpy.floor(phase[0] / (2 * numpy.pi) + 1)
        return float(180 + numpy.degrees(phase[-1]))

    def jitter_tolerance_uipp(self, frequency_hz=JITTER_HZ, margin_ui=None):
        """Sinusoidal jitter, UI peak to peak, whose phase error uses the timing margin, estimate.

        margin_ui is the one-sided margin from the sampling phase to the eye's edge (for example half the eye
        width estimate at 1e-12). The phase error's amplitude is |1 - H| times half the jitter's peak to peak.
        """
        margin_ui = _positive(margin_ui, "margin")
        _positive(frequency_hz, "frequency")
        return float(2 * margin_ui / abs(self.error_transfer(frequency_hz)))


# filter move for the feedback bench

def filter_step_move(parameters, current_a, window):
    """Mean differential filter voltage over window (start, stop in s) after a differential current starts at 0.

    Each side holds current_a through R-C1 in parallel with C2, from rest:
    v(t) = I (t / (C1 + C2) + R (C1 / (C1 + C2))^2 (1 - exp(-t / tau))), tau = R C1 C2 / (C1 + C2).
    The differential voltage is twice that. There is no buffer, because the feedback bench reads the filter.
    """
    values = parameters.filter_values()
    r, c1, c2 = values["r_ohm"], values["c1_f"], values["c2_f"]
    if not numpy.isfinite(current_a):
        raise ValueError(f"current must be finite, not {current_a!r}")
    start, stop = (float(edge) for edge in window)
    if not (numpy.isfinite(start) and numpy.isfinite(stop) and 0 <= start < stop):
        raise ValueError(f"window must run forward from time 0 or later, not {window!r}")

    total = c1 + c2
    tau = r * c1 * c2 / total
    settle = r * (c1 / total) ** 2
    ramp = (stop ** 2 - start ** 2) / (2 * total)
    lag = settle * ((stop - start) + tau * (numpy.exp(-stop / tau) - numpy.exp(-start / tau)))
    return float(2 * current_a * (ramp + lag) / (stop - start))


def detector_gain_ratio(parameters, icp_code, density=0.5):
    """Measured detector and pump gain over the Hogge detector's ideal one at the code's unit current.

    Each data transition gives an error pulse that lengthens by one second for each second of early data, while the
    reference pulse stays half a UI, so the mean differential current is Icp times the transitions per second times
    the time shift. A radian of the clock of period 2 UI shifts the data by 2 UI / (2 pi), and transitions come at
    density / UI a second, so the ideal gain is Icp * density * 2 / (2 pi): Icp / (2 pi) at density 1/2.
    """
    current = parameters.current(icp_code)
    gain = parameters.kpd(icp_code)
    if not (numpy.isfinite(current) and current > 0 and numpy.isfinite(gain)):
        raise ValueError(f"icp code {icp_code}: unit current {current!r} and gain {gain!r} must be finite, the current positive")
    if not 0 < density <= 1:
        raise ValueError(f"transition density must lie in (0, 1], not {density!r}")
    return float(gain / (current * density * 2 / (2 * numpy.pi)))


def code_sweep(parameters, kvcos, choose, nominal_product, design_r_ohm):
    """The loop at each KVCO of kvcos with the icp code that choose(kvco) picks, as rows of the code, the product
    Icp * R * KVCO over its nominal value (R over the design's, since the unit current is a voltage over a resistor
    of R's kind) and the jitter-transfer bandwidth, with the corner's pump, detector gain and filter."""
    resistance = _positive(parameters.filter["r_ohm"], "filter resistance") / _positive(design_r_ohm, "design resistance")
    impedance = fitted_impedance(parameters)
    rows = []
    for kvco in kvcos:
        code = choose(_positive(kvco, "KVCO"))
        product = parameters.current(code) * resistance * kvco / _positive(nominal_product, "nominal product")
        loop = Loop.from_values(parameters.kpd(code), kvco, impedance)
        rows.append({"kvco_hz_per_v": float(kvco), "icp": code, "product_ratio": float(product),
                     "bandwidth_hz": loop.bandwidth_hz(), "peaking_db": loop.peaking_db()})
    return rows


def predicted_move_mv(parameters, icp_code, offset_ui, window):
    """Filter move in mV that the feedback bench should see for data offset_ui early (negative for late).

    One UI is half a period of the 4 GHz clock, pi radians, so the detector gives kpd * pi * offset_ui.
    """
    if not numpy.isfinite(offset_ui):
        raise ValueError(f"offset must be finite, not {offset_ui!r}")
    current = parameters.kpd(icp_code) * numpy.pi * offset_ui
    return 1e3 * filter_step_move(parameters, current, window)


def step_voltage(parameters, current_a, time_s):
    """Differential filter voltage at times after a differential current starts at 0, and zero before it."""
    values = parameters.filter_values()
    r, c1, c2 = values["r_ohm"], values["c1_f"], values["c2_f"]
    total = c1 + c2
    tau = r * c1 * c2 / total
    elapsed = numpy.clip(numpy.asarray(time_s, dtype=float), 0.0, None)
    return 2 * current_a * (elapsed / total + r * (c1 / total) ** 2 * (1 - numpy.exp(-elapsed / tau)))


def pattern_move_mv(parameters, icp_code, offset_ui, bits, ui, window, points=4001):
    """Mean filter move in mV over window for data offset_ui early, with the detector's charge at the pattern's
    transitions.

    Bit k occupies k*ui to (k + 1)*ui at the latches, and the line idles low before bit 0. A transition into bit k
    drives 2 * kpd * pi * offset_ui for that UI, so a pattern of transition density 1/2 averages the detector gain
    kpd * pi * offset_ui that predicted_move_mv assumes from time 0. A run whose first bits are sparse in
    transitions therefore moves less early in the window.
    """
    levels = numpy.asarray(bits)
    if levels.ndim != 1 or levels.size == 0 or not numpy.all((levels == 0) | (levels == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if not (numpy.isfinite(offset_ui) and ui > 0):
        raise ValueError("offset must be finite and the UI positive")
    start, stop = (float(edge) for edge in window)
    if not (numpy.isfinite(start) and numpy.isfinite(stop) and start < stop):
        raise ValueError(f"window must run forward, not {window!r}")
    current = 2 * parameters.kpd(icp_code) * numpy.pi * offset_ui
    previous = numpy.concatenate(([0], levels[:-1]))
    grid = numpy.linspace(start, stop, points)
    volts = numpy.zeros_like(grid)
    for k in numpy.flatnonzero(levels != previous):
        volts += step_voltage(parameters, current, grid - k * ui) - step_voltage(parameters, current, grid - (k + 1) * ui)
    return 1e3 * float(numpy.mean(volts))


# plot

def transfer_plot(path, loop, caption):
    """|H| and |1 - H| in dB against frequency as a small PNG."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    grid = numpy.geomspace(max(loop.span_hz[0], 1e4), min(loop.span_hz[1], 1e9), 400)
    figure = Figure(figsize=(4, 3), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.semilogx(grid, 20 * numpy.log10(numpy.abs(loop.transfer(grid))), label="jitter transfer H")
    axes.semilogx(grid, 20 * numpy.log10(numpy.abs(loop.error_transfer(grid))), label="error transfer 1 - H")
    axes.axhline(-3, color="grey", linewidth=0.5)
    axes.set_ylim(-40, 6)
    axes.set_xlabel("jitter frequency (Hz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title(f"{caption}\n{loop.bandwidth_hz() / 1e6:.2f} MHz, {loop.peaking_db():.2f} dB peaking", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
