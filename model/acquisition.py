"""Time-step model of the analog side of acquisition: filter, hold, frequency pump, Hogge loop and VCO."""

import math

import numpy
from scipy import linalg

# The fastest dynamics are the buffer pole (25 MHz, 6.4 ns) and the filter's third pole (about 7.5 ns), and the
# filter is integrated exactly over each step, so the step is set by the phase. At a 1 % offset the phase moves
# 0.25 rad a nanosecond, a sixth of the detector's range of pi rad, so every wrap is crossed over several steps.
TIME_STEP_S = 1e-9

# vctrl goes no further than this beyond the measured window, where the pump runs out of compliance
COMPLIANCE_V = 0.1

HOLD_LEVELS = {1: "low", 2: "middle", 3: "high"}


def wrap(phase):
    """Phase error as the detector sees it, in (-pi/2, pi/2]: one UI is half a period of the 4 GHz clock."""
    return phase - math.pi * math.ceil(phase / math.pi - 0.5)


class Acquisition:
    """State of the loop's analog side against data at target_hz (the 4 GHz clock's rate).

    phase is the data's phase against the clock in rad of the 4 GHz clock (positive for early data), not wrapped.
    vdiff and vintegral are the filter's differential voltages on C2 and C1, and vbuffer is the buffer's output
    above its reference, which equals the middle hold level.
    """

    def __init__(self, parameters, target_hz=4e9, band=16, icp=4):
        self.parameters = parameters
        values = parameters.filter_values()
        self.r = values["r_ohm"]
        self.c1 = values["c1_f"]
        self.c2 = values["c2_f"]
        self.gain = values["buffer_gain"]
        self.pole = 2 * math.pi * values["buffer_pole_hz"]
        self.middle_v = float(parameters.hold_v["middle"])
        window = parameters.vco["vctrl_v"]
        self.vctrl_range = (window[0] - COMPLIANCE_V, window[-1] + COMPLIANCE_V)
        self.target_hz = float(target_hz)

        self.band = band
        self.icp = icp
        self.hold = 2
        self.enable = False
        self.fup = False
        self.fdn = False

        self.vdiff = 0.0
        self.vintegral = 0.0
        self.vbuffer = 0.0
        self.phase = 0.0
        self.cycles = 0.0
        self.time = 0.0
        self._steps = {}
        self._bands = {}

    # filter equations, x = (vdiff, vintegral, vbuffer) driven by the differential current i:
    #   C2 dvdiff/dt = 2 i - (vdiff - vintegral) / R
    #   C1 dvintegral/dt = (vdiff - vintegral) / R
    #   dvbuffer/dt = wp (g vdiff - vbuffer)
    def _matrices(self):
        a = numpy.array([[-1 / (self.r * self.c2), 1 / (self.r * self.c2), 0.0],
                         [1 / (self.r * self.c1), -1 / (self.r * self.c1), 0.0],
                         [self.pole * self.gain, 0.0, -self.pole]])
        b = numpy.array([2 / self.c2, 0.0, 0.0])
        return a, b

    def _discrete(self, dt):
        """Exact step of the filter for a current held over dt (zero-order hold)."""
        key = round(dt * 1e15)
        if key not in self._steps:
            a, b = self._matrices()
            augmented = numpy.zeros((4, 4))
            augmented[:3, :3] = a * dt
            augmented[:3, 3] = b * dt
            exponential = linalg.expm(augmented)
            self._steps[key] = (exponential[:3, :3].tolist(), exponential[:3, 3].tolist())
            if len(self._steps) > 4096:
                self._steps.clear()
        return self._steps[key]

    # vco
    @property
    def vctrl(self):
        return min(max(self.middle_v + self.vbuffer, self.vctrl_range[0]), self.vctrl_range[1])

    def frequency(self, vctrl=None):
        """Band frequency at vctrl, the parameters' interpolant held as a polynomial a band for speed."""
        vctrl = self.vctrl if vctrl is None else vctrl
        if self.band not in self._bands:
            points = numpy.asarray(self.parameters.vco["vctrl_v"], dtype=float)
            ends = (float(points[0]), float(points[-1]))
            slopes = [float(self.parameters.kvco_hz_per_v(self.band, end)) for end in ends]
            levels = [float(self.parameters.frequency(self.band, end)) for end in ends]
            if len(points) == 3:
                inside = [float(value) for value in numpy.polyfit(points, self.parameters.vco["frequency_hz"][self.band], 2)]
            else:
                inside = None
            self._bands[self.band] = (ends, slopes, levels, inside)
        ends, slopes, levels, inside = self._bands[self.band]
        if vctrl <= ends[0]:
            return levels[0] + slopes[0] * (vctrl - ends[0])
        if vctrl >= ends[1]:
            return levels[1] + slopes[1] * (vctrl - ends[1])
        if inside is None:
            return self.parameters.frequency(self.band, vctrl)
        return (inside[0] * vctrl + inside[1]) * vctrl + inside[2]

    def frequency_offset(self):
        return self.frequency() - self.target_hz

    # pump
    def unit_current(self):
        return float(self.parameters.pump["current_a"][self.icp])

    def current(self):
        """Differential current into the filter (pushed into outp, pulled from outn)."""
        if self.enable:
            return float(self.parameters.pump["kpd_a_per_rad"][self.icp]) * wrap(self.phase)
        # fup sinks one unit from outn alone, which moves the differential voltage as half a unit each way
        return 0.5 * self.unit_current() * (int(self.fup) - int(self.fdn))

    def set_vctrl(self, vctrl):
        """Filter and buffer settled at vctrl, as a hold leaves them."""
        self.vdiff = self.vintegral = (vctrl - self.middle_v) / self.gain
        self.vbuffer = vctrl - self.middle_v

    def set_frequency(self, frequency_hz):
        """Filter settled at the vctrl that gives frequency_hz in the present band (bisection on the interpolant)."""
        low, high = self.vctrl_range
        if not self.frequency(low) <= frequency_hz <= self.frequency(high):
            raise ValueError(f"band {self.band} cannot reach {frequency_hz / 1e9:.4f} GHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if self.frequency(middle) < frequency_hz else (low, middle)
        self.set_vctrl(0.5 * (low + high))

    # time step
    def step(self, dt=TIME_STEP_S):
        start_hz = self.frequency()
        if self.hold in HOLD_LEVELS:
            # the hold drives both filter nodes, and the buffer follows with its own pole
            held = float(self.parameters.hold_v[HOLD_LEVELS[self.hold]])
            self.vdiff = self.vintegral = (held - self.middle_v) / self.gain
            decay = math.exp(-self.pole * dt)
            self.vbuffer = held - self.middle_v + (self.vbuffer - (held - self.middle_v)) * decay
        else:
            transition, drive = self._discrete(dt)
            state = (self.vdiff, self.vintegral, self.vbuffer)
            current = self.current()
            self.vdiff, self.vintegral, self.vbuffer = (
                sum(row[k] * state[k] for k in range(3)) + drive[j] * current for j, row in enumerate(transition))
        end_hz = self.frequency()

        # phase and clock cycles on the mean frequency of the step
        mean_hz = 0.5 * (start_hz + end_hz)
        self.phase += 2 * math.pi * (self.target_hz - mean_hz) * dt
        self.cycles += mean_hz * dt
        self.time += dt

    def run(self, duration, dt=TIME_STEP_S):
        """Advance by duration, in whole steps of dt and one last shorter step."""
        end = self.time + duration
        while end - self.time > 1e-18:
            self.step(min(dt, end - self.time))


def pull_in(parameters, band, icp, offset_hz, phase_ui=0.0, duration=5e-6, target_hz=4e9,
            phase_tolerance_ui=0.05, frequency_tolerance_hz=400e3, dt=TIME_STEP_S):
    """Hand-off of the Hogge loop from a frequency offset and a phase, both against the data.

    Returns (time to pull in, slips, trace) where the loop counts as pulled in from the last time that the
    wrapped phase error was beyond phase_tolerance_ui or the frequency beyond frequency_tolerance_hz. The time
    is None if it never pulls in within duration, and trace holds (time, wrapped phase in UI, offset in Hz).
    """
    loop = Acquisition(parameters, target_hz, band, icp)
    loop.hold = 0
    loop.set_frequency(target_hz + offset_hz)
    loop.phase = math.pi * phase_ui
    loop.enable = True

    times, phases, offsets = [], [], []
    while loop.time < duration - 1e-15:
        loop.step(dt)
        times.append(loop.time)
        phases.append(wrap(loop.phase) / math.pi)
        offsets.append(loop.frequency_offset())
    times, phases, offsets = numpy.array(times), numpy.array(phases), numpy.array(offsets)

    outside = (numpy.abs(phases) > phase_tolerance_ui) | (numpy.abs(offsets) > frequency_tolerance_hz)
    slips = int(round((loop.phase - wrap(loop.phase)) / math.pi - round(phase_ui)))
    if outside[-1]:
        return None, slips, (times, phases, offsets)
    last = numpy.nonzero(outside)[0]
    settled = float(times[last[-1] + 1]) if last.size else 0.0
    return settled, slips, (times, phases, offsets)
