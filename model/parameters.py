"""Block figures of one corner, as the model reads them, with their JSON form."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.interpolate import PchipInterpolator

CODES = 8
BANDS = 32
PULSES = ("victim", "next", "fext")
CORNER_KEYS = ("vdd", "temp", "rscale", "cscale", "wire")
HOLD_LEVELS = ("low", "middle", "high")
FILTER_KEYS = ("r_ohm", "c1_f", "c2_f", "buffer_gain", "buffer_pole_hz")


def transimpedance(frequency, r_ohm, c1_f, c2_f, buffer_gain, buffer_pole_hz):
    """vctrl over the differential pump current, complex, at the given frequencies in Hz.

    The factor 2 is there because the differential filter voltage is twice that of one side.
    """
    s = 2j * numpy.pi * numpy.asarray(frequency, dtype=float)
    total = c1_f + c2_f
    side = (1 + s * r_ohm * c1_f) / (s * total * (1 + s * r_ohm * c1_f * c2_f / total))
    return buffer_gain * 2 * side / (1 + s / (2 * numpy.pi * buffer_pole_hz))


def _section(data, key, kind=dict):
    if key not in data:
        raise ValueError(f"missing key '{key}'")
    if not isinstance(data[key], kind):
        raise ValueError(f"'{key}' has the wrong type ({type(data[key]).__name__})")
    return data[key]


def _number(data, key, positive=False):
    value = _section(data, key, (int, float))
    if isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"'{key}' must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"'{key}' must be positive, not {value!r}")
    return float(value)


def _vector(data, key, length=None, minimum=1):
    values = _section(data, key, list)
    if length is not None and len(values) != length:
        raise ValueError(f"'{key}' has {len(values)} entries, not {length}")
    if len(values) < minimum:
        raise ValueError(f"'{key}' has {len(values)} entries, fewer than {minimum}")
    try:
        array = numpy.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"'{key}' holds entries that are not numbers") from None
    if array.ndim != 1 or not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"'{key}' must hold finite numbers only")
    return array


def validate(data):
    """Raise ValueError unless data has the whole layout with finite values of the right lengths."""
    if not isinstance(data, dict):
        raise ValueError("parameters must be a JSON object")

    corner = _section(data, "corner")
    if not isinstance(corner.get("name"), str):
        raise ValueError("corner must have a name")
    for key in CORNER_KEYS:
        _number(corner, key)
    _number(data, "ui_s", positive=True)

    # pulses
    pulses = _section(data, "pulses")
    _number(pulses, "step_s", positive=True)
    _number(pulses, "start_s")
    codes = _section(pulses, "codes", list)
    if len(codes) != CODES:
        raise ValueError(f"pulses has {len(codes)} codes, not {CODES}")
    length = None
    for index, entry in enumerate(codes):
        if not isinstance(entry, dict) or entry.get("code") != index:
            raise ValueError(f"pulse entry {index} must carry code {index}")
        for which in PULSES:
            length = len(_vector(entry, which, length, minimum=2))

    # vco
    vco = _section(data, "vco")
    vctrl = _vector(vco, "vctrl_v", minimum=2)
    if not numpy.all(numpy.diff(vctrl) > 0):
        raise ValueError("vco vctrl_v must rise")
    bands = _section(vco, "frequency_hz", list)
    if len(bands) != BANDS:
        raise ValueError(f"vco has {len(bands)} bands, not {BANDS}")
    for band, row in enumerate(bands):
        frequency = _vector({f"band {band}": row}, f"band {band}", len(vctrl))
        if not numpy.all(frequency > 0) or not numpy.all(numpy.diff(frequency) > 0):
            raise ValueError(f"band {band} frequency must be positive and rise with vctrl")

    # hold, pump, filter
    hold = _section(data, "hold_v")
    for level in HOLD_LEVELS:
        _number(hold, level)
    pump = _section(data, "pump")
    if _section(pump, "codes", list) != list(range(CODES)):
        raise ValueError(f"pump codes must be 0 to {CODES - 1}")
    _vector(pump, "current_a", CODES)
    _vector(pump, "kpd_a_per_rad", CODES)
    loop_filter = _section(data, "filter")
    for key in FILTER_KEYS:
        _number(loop_filter, key, positive=key != "buffer_gain")
    ac = _section(loop_filter, "ac")
    points = len(_vector(ac, "frequency_hz", minimum=2))
    _vector(ac, "re_ohm", points)
    _vector(ac, "im_ohm", points)
    if "filter_re_ohm" in ac or "filter_im_ohm" in ac:
        _vector(ac, "filter_re_ohm", points)
        _vector(ac, "filter_im_ohm", points)
    return data


@dataclass
class Parameters:
    corner: dict
    ui_s: float
    pulses: dict
    vco: dict
    hold_v: dict
    pump: dict
    filter: dict

    @classmethod
    def from_dict(cls, data):
        data = validate(_plain(data))
        return cls(**{key: data[key] for key in cls.__dataclass_fields__})

    def to_dict(self):
        return {key: getattr(self, key) for key in self.__dataclass_fields__}

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        return cls.from_dict(data)

    def save(self, path):
        data = validate(_plain(self.to_dict()))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    # vco
    def _curve(self, band):
        """Monotone cubic (PCHIP) through a band's points and its slope, so that KVCO is continuous and never
        changes sign between points that rise."""
        curves = self.__dict__.setdefault("_curves", {})
        if band not in curves:
            curve = PchipInterpolator(numpy.asarray(self.vco["vctrl_v"], dtype=float),
                                      numpy.asarray(self.vco["frequency_hz"][band], dtype=float), extrapolate=False)
            curves[band] = (curve, curve.derivative())
        return curves[band]

    def frequency(self, band, vctrl):
        """Band frequency in Hz at vctrl, interpolated between the measured points and extended on the end slopes."""
        curve, slope = self._curve(band)
        points = self.vco["vctrl_v"]
        inside = numpy.clip(vctrl, points[0], points[-1])
        found = curve(inside) + (numpy.asarray(vctrl, dtype=float) - inside) * slope(inside)
        return float(found) if found.ndim == 0 else found

    def kvco_hz_per_v(self, band, vctrl):
        """Local slope of the band's frequency at vctrl, held at the end slopes outside the measured window."""
        _, slope = self._curve(band)
        points = self.vco["vctrl_v"]
        found = slope(numpy.clip(vctrl, points[0], points[-1]))
        return float(found) if found.ndim == 0 else found

    # pulses
    def pulse(self, code, which="victim"):
        """(time, volts) of a pulse for a +-1 symbol, time from the launch of the pulse."""
        if which not in PULSES:
            raise ValueError(f"pulse must be one of {PULSES}, not {which!r}")
        values = numpy.asarray(self.pulses["codes"][code][which], dtype=float)
        time = self.pulses["start_s"] + self.pulses["step_s"] * numpy.arange(values.size)
        return time, values

    # pump and filter
    def current(self, code):
        return float(self.pump["current_a"][code])

    def kpd(self, code):
        return float(self.pump["kpd_a_per_rad"][code])

    def filter_values(self):
        """Fitted filter values as a dict of r_ohm, c1_f, c2_f, buffer_gain and buffer_pole_hz."""
        return {key: float(self.filter[key]) for key in FILTER_KEYS}

    def transimpedance(self, frequency):
        return transimpedance(frequency, **self.filter_values())

    def measured_transimpedance(self):
        """(frequency, complex transimpedance) of the filter's AC run."""
        ac = self.filter["ac"]
        return numpy.asarray(ac["frequency_hz"], dtype=float), numpy.asarray(ac["re_ohm"]) + 1j * numpy.asarray(ac["im_ohm"])


def _plain(value):
    """Nested copy with numpy arrays and scalars turned into lists and floats, for JSON."""
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, numpy.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, numpy.integer):
        return int(value)
    if isinstance(value, numpy.floating):
        return float(value)
    return value


def load(path):
    return Parameters.load(path)
