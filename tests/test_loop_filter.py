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


def two_poles(frequency, gain=1000.0, first=28e3, second=40e6, sign=1.0):
    s = 1j * frequency
    return sign * gain / ((1 + s / first) * (1 + s / second))


def known_margin(gain, first, second):
    """Unity frequency and phase margin of two_poles, solved apart from phase_margin."""
    from scipy.optimize import brentq
    unity = brentq(lambda f: abs(two_poles(numpy.array(f), gain, first, second)) - 1, first, 1e12)
    return unity, 180 - numpy.degrees(numpy.arctan(unity / first) + numpy.arctan(unity / second))


@pytest.mark.parametrize("second", [10e6, 20e6, 40e6, 170e6])
def test_phase_margin_of_two_known_poles(second):
    frequency = numpy.logspace(3, 10, 141)
    unity, margin = loop_filter.phase_margin(frequency, two_poles(frequency, second=second))
    expected_unity, expected_margin = known_margin(1000.0, 28e3, second)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_phase_margin_tells_a_pole_twice_as_near():
    frequency = numpy.logspace(3, 10, 141)
    _, far = loop_filter.phase_margin(frequency, two_poles(frequency, second=40e6))
    _, near = loop_filter.phase_margin(frequency, two_poles(frequency, second=20e6))
    assert far - near > 10


def test_phase_margin_below_zero_past_minus_180():
    # a third pole and a delay take the phase past -180 degrees before the gain falls through one
    from scipy.optimize import brentq

    def loop_at(frequency):
        s = 1j * frequency
        return two_poles(frequency, second=10e6) / (1 + s / 10e6) * numpy.exp(-2j * numpy.pi * frequency * 5e-9)

    unity = brentq(lambda f: abs(loop_at(numpy.array(f))) - 1, 1e5, 1e10)
    expected = 180 - numpy.degrees(numpy.arctan(unity / 28e3) + 2 * numpy.arctan(unity / 10e6)) - 360 * unity * 5e-9
    frequency = numpy.logspace(3, 10, 141)
    found_unity, margin = loop_filter.phase_margin(frequency, loop_at(frequency))
    assert expected < -20
    assert found_unity == pytest.approx(unity, rel=0.01)
    assert margin == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("garble", ["positive", "no_crossing", "below_one", "nan", "unequal", "falling", "short"])
def test_phase_margin_of_garbled_loop_fails(garble):
    frequency = numpy.logspace(3, 10, 141)
    loop = two_poles(frequency)
    if garble == "positive":
        loop = -loop
    elif garble == "no_crossing":
        frequency = frequency[:60]
        loop = loop[:60]
    elif garble == "below_one":
        loop = loop / 1e4
    elif garble == "nan":
        loop[70] = numpy.nan
    elif garble == "unequal":
        loop = loop[:-1]
    elif garble == "falling":
        frequency = frequency[::-1]
    else:
        frequency, loop = frequency[:2], loop[:2]
    with pytest.raises(ValueError):
        loop_filter.phase_margin(frequency, loop)


def loop_file(path, frequency, loop):
    rows = [f"{f:.10e} {z.real:.10e} {f:.10e} {z.imag:.10e}" for f, z in zip(frequency, loop)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_loop_gives_the_complex_loop_gain(tmp_path):
    frequency = numpy.logspace(3, 10, 141)
    loop = two_poles(frequency)
    found, gain = loop_filter.read_loop(loop_file(tmp_path / "loop.txt", frequency, loop), 141)
    assert found == pytest.approx(frequency)
    assert gain == pytest.approx(loop, rel=1e-9)


def test_read_loop_of_missing_short_or_garbled_file_fails(tmp_path):
    frequency = numpy.logspace(3, 10, 141)
    with pytest.raises(spice.SimulationError):
        loop_filter.read_loop(tmp_path / "none.txt")
    path = loop_file(tmp_path / "loop.txt", frequency, two_poles(frequency))
    with pytest.raises(spice.SimulationError):
        loop_filter.read_loop(path, 101)
    path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    with pytest.raises(spice.SimulationError):
        loop_filter.read_loop(path)
    loop_file(path, frequency[::-1], two_poles(frequency))
    with pytest.raises(spice.SimulationError):
        loop_filter.read_loop(path)


def test_opened_cell_breaks_only_the_feedback_gate():
    text = loop_filter.opened_cell()
    assert text.startswith(".subckt loop_filter_opened outp outn hold0 hold1 bias vctrl vdd vss\n")
    assert "Xpair_feedback stage1 load_diode middle feedback_gate bias vss loop_filter_pair" in text
    assert "Xpair_filter stage1 load_diode outp outn bias vss loop_filter_pair" in text
    assert "Vloop_inject feedback_gate vctrl dc 0 ac 1\n.ends" in text
    assert "Noutput_source vctrl stage1 vdd vdd" in text


def test_opened_cell_of_a_netlist_without_the_feedback_pair_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt loop_filter outp outn hold0 hold1 bias vctrl vdd vss\n"
                       "Xpair_feedback stage1 load_diode vctrl middle bias vss loop_filter_pair\n.ends\n"
                       ".subckt loop_filter_pair drain_plus drain_minus gate_plus gate_minus bias vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SimulationError):
        loop_filter.opened_cell()


def test_loop_deck_loads_vctrl_with_the_ring_and_holds_both_sides():
    body, points = loop_filter.loop_deck("tt")
    assert points == 141
    assert "Cvco vctrl 0 180f" in body
    assert "xlf outp outn hold0 hold1 bias vctrl vdd 0 loop_filter_opened" in body
    assert "Vcommon outp 0 0.38150" in body and "Vequal outn outp 0" in body
    assert "let loop = -v(vctrl) / v(xlf.feedback_gate)" in body
