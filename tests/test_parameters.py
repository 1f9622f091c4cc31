import copy
import json
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import parameters  # noqa: E402

DESIGN = ROOT / "build" / "tests" / "parameters_design.json"


@pytest.fixture
def design():
    return json.loads(DESIGN.read_text())


def written(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return path


def test_design_file_loads_with_its_values():
    found = parameters.load(DESIGN)
    assert found.frequency(0, 0.35) == pytest.approx(3.3e9)
    assert found.frequency(31, 0.35) == pytest.approx(4.8e9)
    assert found.kpd(4) == pytest.approx(found.current(4) / math.pi)
    assert found.filter_values()["c1_f"] == pytest.approx(270e-12)
    time, values = found.pulse(3, "victim")
    assert values.max() == pytest.approx(0.2, rel=1e-3)
    assert time[1] - time[0] == pytest.approx(1e-12)


def test_save_and_load_round_trip(tmp_path):
    found = parameters.load(DESIGN)
    found.save(tmp_path / "copy.json")
    again = parameters.load(tmp_path / "copy.json")
    assert again.to_dict() == json.loads((tmp_path / "copy.json").read_text())
    assert again.frequency(7, 0.3) == pytest.approx(found.frequency(7, 0.3))


def test_save_takes_numpy_arrays(tmp_path, design):
    design["hold_v"] = {key: numpy.float64(value) for key, value in design["hold_v"].items()}
    design["pump"]["current_a"] = numpy.array(design["pump"]["current_a"])
    parameters.Parameters.from_dict(design).save(tmp_path / "saved.json")
    assert parameters.load(tmp_path / "saved.json").current(2) == pytest.approx(design["pump"]["current_a"][2])


def test_frequency_interpolates_and_kvco_is_the_local_slope():
    data = json.loads(DESIGN.read_text())
    data["vco"]["frequency_hz"][5] = [3.0e9, 3.1e9, 3.3e9]
    found = parameters.Parameters.from_dict(data)
    assert found.frequency(5, 0.25) == pytest.approx(3.0e9)
    assert found.frequency(5, 0.35) == pytest.approx(3.1e9)
    assert found.frequency(5, 0.45) == pytest.approx(3.3e9)
    assert 3.0e9 < found.frequency(5, 0.30) < 3.1e9
    # end slopes (3 s2 - s1) / 2 and the harmonic mean of 1 and 2 GHz/V in the middle
    assert found.kvco_hz_per_v(5, 0.25) == pytest.approx(0.5e9)
    assert found.kvco_hz_per_v(5, 0.35) == pytest.approx(4e9 / 3)
    assert found.kvco_hz_per_v(5, 0.45) == pytest.approx(2.5e9)
    assert found.kvco_hz_per_v(5, 0.55) == pytest.approx(2.5e9)
    assert found.frequency(5, 0.55) == pytest.approx(3.55e9)
    assert found.frequency(5, 0.15) == pytest.approx(2.95e9)
    window = numpy.linspace(0.25, 0.45, 81)
    assert numpy.allclose(numpy.gradient(found.frequency(5, window), window)[1:-1], found.kvco_hz_per_v(5, window)[1:-1], rtol=0.02)


def test_a_band_that_flattens_stays_monotonic():
    data = json.loads(DESIGN.read_text())
    data["vco"]["frequency_hz"][12] = [3.0e9, 3.5e9, 3.51e9]
    found = parameters.Parameters.from_dict(data)
    window = numpy.linspace(0.25, 0.45, 201)
    assert numpy.all(numpy.diff(found.frequency(12, window)) >= 0)
    assert numpy.all(found.kvco_hz_per_v(12, window) >= 0)


def test_design_kvco_matches_the_tuning():
    found = parameters.load(DESIGN)
    middle = found.frequency(16, 0.35)
    assert found.kvco_hz_per_v(16, 0.35) == pytest.approx(0.12 * middle / 0.2, rel=1e-6)


def test_pulses_keep_their_time_origin():
    found = parameters.load(DESIGN)
    time, victim = found.pulse(0, "victim")
    _, near = found.pulse(0, "next")
    assert time[numpy.argmax(victim)] == pytest.approx(600e-12)
    assert time[numpy.argmax(near)] == pytest.approx(225e-12)
    with pytest.raises(ValueError):
        found.pulse(0, "thru")


def test_transimpedance_asymptotes():
    low = parameters.transimpedance(1e3, 2.6e3, 90e-12, 3e-12, 1.0, 25e6)
    assert abs(low) == pytest.approx(2 / (2 * math.pi * 1e3 * 93e-12), rel=1e-3)
    assert numpy.angle(low, deg=True) == pytest.approx(-90, abs=0.2)
    plateau = parameters.transimpedance(3e6, 2.6e3, 90e-12, 3e-12, 2.0, 1e12)
    assert abs(plateau) == pytest.approx(2 * 2 * 2.6e3 * 90 / 93, rel=0.15)


@pytest.mark.parametrize("path", [("ui_s",), ("filter", "c2_f"), ("pulses", "codes", 3, "fext"), ("hold_v", "high"),
                                  ("pump", "kpd_a_per_rad"), ("corner", "wire"), ("vco", "vctrl_v")])
def test_missing_key_fails(tmp_path, design, path):
    place = design
    for key in path[:-1]:
        place = place[key]
    del place[path[-1]]
    with pytest.raises(ValueError):
        parameters.load(written(tmp_path, design))


def test_wrong_lengths_fail(tmp_path, design):
    for change in (lambda data: data["pump"]["current_a"].pop(),
                   lambda data: data["pulses"]["codes"].pop(),
                   lambda data: data["pulses"]["codes"][2]["next"].pop(),
                   lambda data: data["vco"]["frequency_hz"].pop(),
                   lambda data: data["vco"]["frequency_hz"][9].pop(),
                   lambda data: data["filter"]["ac"]["im_ohm"].pop(),
                   lambda data: data["filter"]["ac"]["filter_re_ohm"].pop()):
        broken = copy.deepcopy(design)
        change(broken)
        with pytest.raises(ValueError):
            parameters.load(written(tmp_path, broken))


def test_non_finite_numbers_fail(tmp_path, design):
    for change in (lambda data: data["filter"].__setitem__("r_ohm", float("nan")),
                   lambda data: data["pulses"]["codes"][5]["victim"].__setitem__(100, float("inf")),
                   lambda data: data["hold_v"].__setitem__("low", None),
                   lambda data: data["pump"]["kpd_a_per_rad"].__setitem__(0, "x"),
                   lambda data: data["vco"]["frequency_hz"][3].__setitem__(1, float("nan"))):
        broken = copy.deepcopy(design)
        change(broken)
        with pytest.raises(ValueError):
            parameters.load(written(tmp_path, broken))


def test_non_monotonic_band_fails_either_way(tmp_path, design):
    for row in ([4.0e9, 3.9e9, 4.1e9], [3.9e9, 4.1e9, 4.0e9], [4.1e9, 4.0e9, 3.9e9], [3.9e9, 4.0e9, 4.0e9]):
        broken = copy.deepcopy(design)
        broken["vco"]["frequency_hz"][12] = row
        with pytest.raises(ValueError):
            parameters.load(written(tmp_path, broken))


def test_wrong_code_order_and_garbled_file_fail(tmp_path, design):
    design["pulses"]["codes"][1]["code"] = 2
    with pytest.raises(ValueError):
        parameters.load(written(tmp_path, design))
    garbled = tmp_path / "garbled.json"
    garbled.write_text(DESIGN.read_text()[:5000])
    with pytest.raises(ValueError):
        parameters.load(garbled)
    with pytest.raises(FileNotFoundError):
        parameters.load(tmp_path / "missing.json")
