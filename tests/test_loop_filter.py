import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_filter  # noqa: E402
from sim import spice  # noqa: E402


def ac_file(path, frequency, vctrl, difference):
    rows = [f"{f:.10e} {z.real:.10e} {f:.10e} {z.imag:.10e} {f:.10e} {d.real:.10e} {f:.10e} {d.imag:.10e}"
            for f, z, d in zip(frequency, vctrl, difference)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_ac_gives_complex_columns(tmp_path):
    frequency = numpy.logspace(4, 9, 21)
    vctrl = 1e5 / (1j * frequency / 1e4)
    difference = 2 * vctrl
    found, z, d = loop_filter.read_ac(ac_file(tmp_path / "ac.txt", frequency, vctrl, difference), 21)
    assert found == pytest.approx(frequency)
    assert z[0] == pytest.approx(-1e5j)
    assert d[-1] == pytest.approx(2 * vctrl[-1])


def test_read_ac_of_missing_short_or_garbled_file_fails(tmp_path):
    frequency = numpy.logspace(4, 9, 21)
    vctrl = 1 / (1j * frequency)
    with pytest.raises(spice.SimulationError):
        loop_filter.read_ac(tmp_path / "none.txt")
    path = ac_file(tmp_path / "ac.txt", frequency, vctrl, vctrl)
    with pytest.raises(spice.SimulationError):
        loop_filter.read_ac(path, 101)
    path.write_text(path.read_text().replace("e+04", "e+0x", 1))
    with pytest.raises(spice.SimulationError):
        loop_filter.read_ac(path)
    ac_file(path, frequency[::-1], vctrl, vctrl)
    with pytest.raises(spice.SimulationError):
        loop_filter.read_ac(path)
    path.write_text("\n".join(line.rsplit(" ", 2)[0] for line in ac_file(path, frequency, vctrl, vctrl).read_text().splitlines()))
    with pytest.raises(spice.SimulationError):
        loop_filter.read_ac(path)


def test_filter_state_names_and_sides(monkeypatch):
    difference = numpy.linspace(-0.16, 0.16, 65)
    monkeypatch.setattr(loop_filter, "relation", lambda *arguments: (difference, 0.35 + 0.9 * difference))
    monkeypatch.setattr(spice, "parameters", lambda corner=None: {"vdd": 0.7})
    common = 0.7 * loop_filter.COMMON_MODE
    state = loop_filter.filter_state(0.44, folder="unused")
    assert state["xlf.integral_p"] == pytest.approx(common + 0.05)
    assert state["outn"] == pytest.approx(common - 0.05)
    state = loop_filter.filter_state(0.26, folder="unused", instance="xlane.xlf", ports=("fp", "fn"))
    assert set(state) == {"xlane.xlf.integral_p", "xlane.xlf.integral_n", "xlane.fp", "xlane.fn"}
    assert state["xlane.fp"] == pytest.approx(common - 0.05)
    with pytest.raises(ValueError):
        loop_filter.filter_state(0.6, folder="unused")


def test_filter_state_of_a_falling_buffer_fails(monkeypatch):
    difference = numpy.linspace(-0.16, 0.16, 65)
    monkeypatch.setattr(loop_filter, "relation", lambda *arguments: (difference, 0.35 - 0.9 * difference))
    with pytest.raises(spice.SimulationError):
        loop_filter.filter_state(0.35, folder="unused")


def test_ac_deck_injects_into_outp_and_loads_vctrl():
    body, points = loop_filter.ac_deck("tt")
    assert points == 101
    assert "Iinject outn outp dc 0 ac 1" in body
    assert "Cvco vctrl 0 180f" in body
    assert "ac dec 20 10000 1e+09" in body
