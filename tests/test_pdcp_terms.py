import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pdcp  # noqa: E402
from sim import spice  # noqa: E402

HALF = 125e-12
RATE = -0.25e-15 / 1e-12
WINDOW = 6e-9
MEASURED = 2e-12
LEAKAGE = -20e-9


# patterns

def test_eighth_pattern_is_one_word_with_a_transition_at_each_sampler():
    bits = pdcp.pattern("eighth")
    into = [k for k in range(16) if bits[k] != bits[k - 1]]
    assert len(bits) == 16 and len(into) == 2
    assert sorted(k % 2 for k in into) == [0, 1]
    assert pdcp.transitions("eighth") == 6 and pdcp.transitions("half") == 24


@pytest.mark.parametrize("runs", [[8, 8], [5, 11], [7, 8], [1, 2, 3, 1, 2, 3, 2, 1, 1]])
def test_pattern_that_loses_the_samplers_the_window_or_the_word_fails(monkeypatch, runs):
    # [8, 8] puts both transitions on one sampler, [5, 11] switches where the window opens, [7, 8] is 15 bits,
    # and the last has nine runs, so it wraps onto its own first level
    monkeypatch.setitem(pdcp.PATTERNS, "eighth", runs)
    with pytest.raises(ValueError):
        pdcp.pattern("eighth")


def source_points(text):
    values = text.split("\n")[0].split("pwl(")[1].split(")")[0].split()
    return [(float(when.rstrip("p")) * 1e-12, float(level)) for when, level in zip(values[::2], values[1::2])]


@pytest.mark.parametrize("density", ["half", "eighth"])
def test_source_sits_at_the_ctle_output_and_feeds_the_amplifier(density):
    edges = 3e-12 + np.arange(80) * 127e-12
    text = pdcp.data_source(0.7, edges, 0.0, density)
    levels = {round(level, 4) for _, level in source_points(text)}
    assert levels == {round(0.7 - 0.175 + 0.095, 4), round(0.7 - 0.175 - 0.095, 4)}
    assert "Rdata_p data_source_p cp 50" in text and "Rdata_n data_source_n cn 50" in text
    level, found = pdcp.switching(edges, 0.0, density)
    start = int(np.searchsorted(edges, pdcp.START))
    bits = pdcp.pattern(density)
    for when, bit in found:
        index = int(np.searchsorted(edges, when))
        assert bit == bits[(index - start) % 16]
    assert len(found) == pytest.approx(len(edges) * pdcp.DENSITY[density], abs=3)


def test_deck_leads_the_source_by_the_amplifier_and_measures_at_the_latch_pins(monkeypatch):
    monkeypatch.setattr(pdcp, "circuit", lambda seed, offset=0.0: "")
    monkeypatch.setattr(spice, "netlist", lambda: "")
    monkeypatch.setattr(spice, "bias_block", lambda pins: "")
    edges = 3e-12 + np.arange(80) * 127e-12
    setup = {"band": 14, "wire": None, "window": {"middle": (2e-9, 8e-9)}, "lead": 10e-12,
             "levels": {"low": 0.2325, "middle": 0.3325, "high": 0.4325}}
    text = pdcp.deck(setup, None, "middle", 0.0, (0.4, 0.4), edges, 8e-9, 4)
    placed = source_points(text.split("Vdata_p ")[1])
    _, found = pdcp.switching(edges, 0.0)
    assert placed[1][0] == pytest.approx(found[0][0] - 10e-12 - pdcp.EDGE / 2, abs=2e-15)
    assert "xla cp cn bias_la0 bias_la1 dp dn vdd 0 la" in text
    assert "xpd dp dn ckp ckn" in text and "wrdata align.txt v(ckp)-v(ckn) v(dp)-v(dn)" in text
    assert "clock_buffer_drawn" in text
    assert "Vcontrol control_source 0 0.3325\n" in text


LANE_LOADS = ("clock_to_cmos", "divider", "clock_retimer", "cml_to_cmos")
ON_QCLK = {"xqc", "xdiv1", "xrt3", "xc3", "xc4"}


def lane_instances(text, cells, instances=None):
    """{(cell, pins)} of the instances of cells (and of those instance names, if given), with the lane's bias
    outputs and ground renamed to the bench's nets."""
    names = {"vss": "0", "b16": "bias_converter", "b17": "bias_d3", "b18": "bias_d4"}
    found = set()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in cells and (instances is None or words[0] in instances):
            found.add((words[-1], tuple(names.get(word, word) for word in words[1:-1])))
    return found


def route_um(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"(?im)^c\S*\s+(\S+)\s+(?:0|vss)\s+\{0\.2f\*(\d+)\*wire\*cscale\}", text)}


def test_deck_loads_qclk_and_the_retimed_latches_as_the_lane(monkeypatch):
    monkeypatch.setattr(pdcp, "circuit", lambda seed, offset=0.0: "")
    monkeypatch.setattr(spice, "netlist", lambda: "")
    edges = 3e-12 + np.arange(80) * 127e-12
    setup = {"band": 14, "wire": None, "window": {"middle": (2e-9, 8e-9)}, "lead": 10e-12,
             "levels": {"low": 0.2325, "middle": 0.3325, "high": 0.4325}}
    text = pdcp.deck(setup, None, "middle", 0.0, (0.4, 0.4), edges, 8e-9, 4)
    lane = (spice.ROOT / "circuits" / "lane.sp").read_text()
    expected = lane_instances(lane, LANE_LOADS, ON_QCLK)
    assert len(expected) == 5
    assert lane_instances(text, LANE_LOADS) == expected
    # the bias block feeds the converters from the lane's outputs 16 to 18
    pins = re.search(r"(?m)^xbias iref (.*) vdd 0 bias$", text).group(1).split()
    assert (pins[16], pins[17], pins[18]) == ("bias_converter", "bias_d3", "bias_d4")
    lane_routes, routes = route_um(lane), route_um(text)
    for node in ("qclk", "c2", "c2_l3", "d3", "d4", "d3p", "d3n", "d4p", "d4n"):
        assert routes[node] == lane_routes[node], node
    # the dividers are held in reset, from the supply
    assert re.search(r"(?m)^Vreset reset_source 0 \{vdd\}$", text) and "Rreset reset_source div_reset 1k" in text
    assert "Ndivider" not in text
    # the retimer starts where its held input leaves it
    assert "v(xrt3.m)=0.00000 v(xrt3.mn)=0.70000 v(xrt3.s)=0.70000 v(xrt3.sn)=0.00000" in text


@pytest.mark.parametrize("change", [("bias_d3 d3 ", "bias_d4 d3 "), ("xrt3 qclk c2 ", "xrt3 c2 qclk "),
                                    ("xdiv1 qclk div_reset c2 c2b vdd 0 divider\n", "")])
def test_lane_comparison_catches_a_swapped_bias_a_swapped_clock_and_a_missing_divider(change):
    lane = lane_instances((spice.ROOT / "circuits" / "lane.sp").read_text(), LANE_LOADS, ON_QCLK)
    chain = "xqc qp qn bias_converter qclk vdd 0 clock_to_cmos\n" + pdcp.lane_loads()
    assert lane_instances(chain, LANE_LOADS) == lane
    assert change[0] in chain
    assert lane_instances(chain.replace(*change), LANE_LOADS) != lane


def test_missing_load_cell_fails(monkeypatch, tmp_path):
    listed = "".join(f".subckt {name} a vss\n.ends\n" for name in (
        "hogge_pd", "hogge_latch", "hogge_xor", "charge_pump", "vco", "vco_stage", "clock_buffer", "la", "la_stage",
        "bias", "clock_to_cmos", "cml_to_cmos", "divider"))
    (tmp_path / "cells.sp").write_text(listed)
    monkeypatch.setattr(spice, "netlist", lambda: f'.include "{tmp_path / "cells.sp"}"\n')
    with pytest.raises(spice.SimulationError, match="clock_retimer"):
        pdcp.cells()
    (tmp_path / "cells.sp").write_text(listed + ".subckt clock_retimer clk d qb vdd vss\n.ends\n")
    assert "clock_retimer" in pdcp.cells()


def test_control_window_takes_the_filters_levels(monkeypatch, tmp_path):
    monkeypatch.setattr(pdcp.vco, "filter_window", lambda changes=None, folder=None: (0.2325, 0.3325, 0.4325))
    assert pdcp.control_window(tmp_path) == {"low": 0.2325, "middle": 0.3325, "high": 0.4325}


@pytest.mark.parametrize("levels", [{"low": 0.25, "middle": 0.35}, {"low": 0.45, "middle": 0.35, "high": 0.25}])
def test_ring_setup_refuses_a_window_that_is_not_low_middle_high(tmp_path, levels):
    with pytest.raises(ValueError):
        pdcp.ring_setup(tmp_path, levels=levels)


def ring_stand_ins(monkeypatch, holds, frequencies):
    calls = {}
    monkeypatch.setattr(pdcp.loop_filter, "held", lambda folder=None: {"hold1": holds[0], "hold2": holds[1], "hold3": holds[2]})

    def middle_band(folder=None, level=None):
        calls["search_level"] = level
        return 13

    def simulate(cases, place):
        calls["cases"] = list(cases)
        return [frequencies[vctrl] for _, vctrl in cases]

    monkeypatch.setattr(pdcp.vco, "middle_band", middle_band)
    monkeypatch.setattr(pdcp.vco, "simulate", simulate)
    return calls


def test_ring_setup_takes_the_trainings_band_level_and_hold_span(monkeypatch, tmp_path):
    # 120.4 mV between the holds is written as 120 mV, so 0.36 GHz over it is 3.0 GHz/V
    calls = ring_stand_ins(monkeypatch, (0.3, 0.36, 0.4204), {0.3: 3.8e9, 0.4204: 4.16e9})
    found = pdcp.ring_setup(tmp_path, levels=pdcp.WINDOW)
    assert calls["search_level"] == 0.36
    assert calls["cases"] == [(13, 0.3), (13, 0.4204)]
    assert found["band"] == 13 and found["kvco_hz_per_v"] == pytest.approx(3.0e9, rel=1e-9)
    assert found["levels"] == pdcp.WINDOW


def test_ring_setup_refuses_a_ring_that_slows_between_the_holds(monkeypatch, tmp_path):
    ring_stand_ins(monkeypatch, (0.3, 0.36, 0.42), {0.3: 4.16e9, 0.42: 3.8e9})
    with pytest.raises(spice.SimulationError):
        pdcp.ring_setup(tmp_path, levels=pdcp.WINDOW)


@pytest.mark.parametrize("holds", [(0.42, 0.36, 0.3), (0.3, 0.36, 0.3002), (0.3, 0.36, float("nan"))])
def test_ring_setup_refuses_holds_that_do_not_rise(monkeypatch, tmp_path, holds):
    ring_stand_ins(monkeypatch, holds, {0.3: 3.8e9, 0.42: 4.16e9, 0.3002: 3.81e9})
    with pytest.raises(ValueError):
        pdcp.ring_setup(tmp_path, levels=pdcp.WINDOW)


# clock buffer mismatch

def test_clock_buffer_takes_its_own_draws_after_the_pump(monkeypatch):
    latch = ".subckt hogge_latch d q vdd vss\nNone q d vss vss nmos_lvt nfin=2\n.ends"
    xor = ".subckt hogge_xor a b y vdd vss\nNone y a vss vss nmos_lvt nfin=2\n.ends"
    parent = (".subckt hogge_pd d y vdd vss\n" + "".join(f"Xlatch{k} d q vdd vss hogge_latch\n" for k in range(1, 5)) +
              "Xerror a b y vdd vss hogge_xor\nXreference a b y vdd vss hogge_xor\n.ends")
    pump = (".subckt charge_pump a b vdd vss\nNcmfb_sense_p a b vss vss nmos_lvt nfin=2\n" +
            "".join(f"Ncmfb_{name} a b vss vss nmos_lvt nfin=2\n" for name in ("tail_p", "tail_n", "diode", "mirror")) +
            ".ends")
    buffer = (".subckt clock_buffer a b vdd vss\nNtail t b vss vss nmos_lvt nfin=540\nNfirst_p a b t vss nmos_slvt nfin=128\n"
              "Rload a vdd 185\n.ends")
    cells = {"hogge_pd": parent, "hogge_latch": latch, "hogge_xor": xor, "charge_pump": pump, "clock_buffer": buffer}
    monkeypatch.setattr(pdcp, "cells", lambda: cells)
    text = pdcp.circuit(5)
    assert ".subckt clock_buffer_drawn " in text
    shifts = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    generator = np.random.default_rng(5)
    expected = [generator.normal(0.0, pdcp.DEVICE_SIGMA) for _ in range(13)]
    # six cells of one device, the pump's sense device set by the offset and its feedback tails and load kept
    # drawn, the buffer's tail kept drawn, its pair
    assert shifts[:6] == pytest.approx(expected[:6], abs=1e-6)
    assert shifts[6:12] == [0.0] * 6
    assert shifts[12] == pytest.approx(expected[12], abs=1e-6) and shifts[12] != 0.0
    drawn = pdcp.circuit(None)
    assert ".subckt clock_buffer_drawn " in drawn and "delvtrand" not in drawn.split("clock_buffer_drawn")[1]


def test_pump_legs_draw_mismatch_as_if_written_out(monkeypatch):
    latch = ".subckt hogge_latch d q vdd vss\nNone q d vss vss nmos_lvt nfin=2\n.ends"
    xor = ".subckt hogge_xor a b y vdd vss\nNone y a vss vss nmos_lvt nfin=2\n.ends"
    parent = (".subckt hogge_pd d y vdd vss\n" + "".join(f"Xlatch{k} d q vdd vss hogge_latch\n" for k in range(1, 5)) +
              "Xerror a b y vdd vss hogge_xor\nXreference a b y vdd vss hogge_xor\n.ends")
    feedback = "".join(f"Ncmfb_{name} a b vss vss nmos_lvt nfin=2\n" for name in ("tail_p", "tail_n", "diode", "mirror"))
    leg = ".subckt charge_pump_leg out gate vss\nNsource tail gate vss vss nmos_lvt nfin=8\nNsteer out gate tail vss nmos_rvt nfin=1\n.ends"
    flat = (".subckt charge_pump a b vdd vss\nNcmfb_sense_p a b vss vss nmos_lvt nfin=2\n" + feedback +
            "Nleg0_source leg0_tail b vss vss nmos_lvt nfin=8\nNleg0_steer a b leg0_tail vss nmos_rvt nfin=1\n"
            "Nleg1_source leg1_tail b vss vss nmos_lvt nfin=8\nNleg1_steer a b leg1_tail vss nmos_rvt nfin=1\n.ends")
    nested = (".subckt charge_pump a b vdd vss\nNcmfb_sense_p a b vss vss nmos_lvt nfin=2\n" + feedback +
              "Xleg0 a b vss charge_pump_leg\nXleg1 a b vss charge_pump_leg\n.ends")
    buffer = ".subckt clock_buffer a b vdd vss\nNtail t b vss vss nmos_lvt nfin=540\n.ends"
    texts = []
    for pump in (flat, nested):
        cells = {"hogge_pd": parent, "hogge_latch": latch, "hogge_xor": xor, "charge_pump": pump,
                 "charge_pump_leg": leg, "clock_buffer": buffer}
        monkeypatch.setattr(pdcp, "cells", lambda: cells)
        texts.append(pdcp.circuit(7))
    assert texts[0] == texts[1]
    pump = texts[1].split(".subckt charge_pump_drawn")[1].split(".ends")[0]
    assert "Xleg" not in pump
    drawn = re.findall(r"(?m)^(Nleg\d_\w+) .*delvtrand=(\S+)", pump)
    assert [name for name, _ in drawn] == ["Nleg0_source", "Nleg0_steer", "Nleg1_source", "Nleg1_steer"]
    assert all(float(value) != 0.0 for _, value in drawn)


# amplifier delay

def test_delay_known_answer():
    scheduled = np.arange(1, 9) * 125e-12
    assert pdcp.delay(scheduled, scheduled + 8e-12) == pytest.approx(8e-12)
    assert pdcp.delay(scheduled, scheduled + np.where(np.arange(8) % 2, 6e-12, 10e-12)) == pytest.approx(8e-12)


@pytest.mark.parametrize("found", [np.arange(1, 8) * 125e-12 + 8e-12, np.sort(np.r_[np.arange(1, 9) * 125e-12 + 8e-12, 700e-12]),
                                   np.r_[np.arange(1, 8) * 125e-12 + 8e-12, np.nan]])
def test_delay_with_a_missing_an_extra_or_a_garbled_crossing_fails(found):
    with pytest.raises(spice.SimulationError):
        pdcp.delay(np.arange(1, 9) * 125e-12, found)


# leakage

def test_leakage_joins_the_charge_with_its_sign():
    # the filter pulls 20 nA from outp over 6 ns, 0.12 fC, which data 0.48 ps early make up at -0.25 fC/ps
    total = pdcp.balanced(0.0, LEAKAGE, WINDOW)
    assert total == pytest.approx(-0.12e-15)
    assert pdcp.zero_charge_phase(total, RATE, HALF) == pytest.approx(-0.48e-12 / HALF)
    assert pdcp.balanced(0.5e-15, -LEAKAGE, WINDOW) == pytest.approx(0.62e-15)


@pytest.mark.parametrize("charge, leakage, window", [(float("nan"), 0.0, WINDOW), (0.0, float("inf"), WINDOW), (0.0, 0.0, 0.0)])
def test_leakage_with_garbled_input_fails(charge, leakage, window):
    with pytest.raises(ValueError):
        pdcp.balanced(charge, leakage, window)


def test_leakage_read_from_the_log_and_missing_or_garbled_fails():
    log = "leak_p0 = 2.9e-07\nleak_n0 = 2.7e-07\nleak_p1 = -1.5e-09\nleak_n1 = 4.0e-10\n"
    found = pdcp.leakage_from(log, ["low", "high"])
    assert found == {"low": pytest.approx((2.9e-7, 2.7e-7)), "high": pytest.approx((-1.5e-9, 4.0e-10))}
    for bad in ("leak_p0 = 2.9e-07\n", "leak_p0 = 2.9e-07\nleak_n0 = garbled\n", ""):
        with pytest.raises(spice.SimulationError):
            pdcp.leakage_from(bad, ["low"])


# sides and ends

@pytest.mark.parametrize("up, down, expected", [(0.02, -0.03, -1), (-0.03, 0.02, 1), (0.02, 0.02, 1)])
def test_side_takes_the_larger_magnitude(up, down, expected):
    assert pdcp.side(up, down) == expected


def test_side_of_garbled_fails():
    with pytest.raises(ValueError):
        pdcp.side(0.01, float("nan"))


# the whole balance on stand-in runs

def true_phase(case):
    """Zero-charge phase (s) that a stand-in run carries, set apart by point, seed, side and density."""
    name, seed, point = case[:3]
    density = case[6] if len(case) > 6 else "half"
    base = {"middle": 0.0, "low": 1e-12, "high": -1e-12}[point]
    if name.startswith(("drawn", "eighth_drawn")):
        base += 3e-12 if name.endswith("_down") else 0.5e-12
    if seed is not None:
        base += (seed - 2) * 0.3e-12
    return base + (3e-12 if density == "eighth" else 0.0)


def stand_ins(monkeypatch):
    monkeypatch.setattr(pdcp, "ring_setup", lambda folder, wire=None: {"band": 14, "kvco_hz_per_v": 2.2e9, "wire": None,
                                                                       "levels": {"low": 0.24, "middle": 0.34, "high": 0.44}})
    monkeypatch.setattr(pdcp, "differences", lambda folder, wire=None, levels=None: {"low": 0.18, "middle": 0.0, "high": -0.18})
    monkeypatch.setattr(pdcp, "la_lead", lambda folder, setup: 8e-12)

    def prepare(folder, setup, points, code, jobs):
        setup.update(window={point: (1e-9, 1e-9 + WINDOW) for point in points}, half={point: HALF for point in points},
                     stop_run={point: 8e-9 for point in points})
        return {point: [] for point in points}

    def runs(folder, setup, cases, edges, code, jobs):
        found = []
        for case in cases:
            density = case[6] if len(case) > 6 else "half"
            rate = RATE * pdcp.transitions(density) / pdcp.transitions("half")
            measured = MEASURED + case[3]
            level = (case[4][0] + case[4][1]) / 2
            # common-mode charge of -1 fC per 10 mV about 0.40 V, 2 mV higher at density 1/8
            common = -1e-15 * (level - (0.402 if density == "eighth" else 0.40)) / 0.01
            found.append((rate * (measured - true_phase(case)), common, measured))
        return found

    monkeypatch.setattr(pdcp, "prepare", prepare)
    monkeypatch.setattr(pdcp, "charge_runs", runs)
    monkeypatch.setattr(pdcp, "filter_leakage", lambda folder, levels, wire=None: {
        name: (100e-9 + LEAKAGE / 2, 100e-9 - LEAKAGE / 2) for name in levels})


def expected(phase_s, density="half"):
    rate = RATE * pdcp.transitions(density) / pdcp.transitions("half")
    return (phase_s - LEAKAGE * WINDOW / rate) / HALF


@pytest.mark.parametrize("eighth", ["end", "both", "none"])
def test_phase_error_balances_charge_offset_and_leakage(monkeypatch, tmp_path, eighth):
    # the measured offset (2 ps, 0.016 UI) and the leakage (0.004 UI at 1/2, 0.015 at 1/8) each move every figure,
    # so a dropped or flipped term, or an unscaled slope at density 1/8, misses by more than the tolerance
    stand_ins(monkeypatch)
    found = pdcp.phase_error(tmp_path, seeds=4, eighth=eighth)
    errors = found["errors"]
    assert errors["middle"] == pytest.approx([expected((seed - 2) * 0.3e-12) for seed in range(4)], abs=1e-6)
    assert errors["low"] == pytest.approx([expected(1e-12 + (seed - 2) * 0.3e-12) for seed in range(4)], abs=1e-6)
    assert errors["high"] == pytest.approx([expected(-1e-12 + (seed - 2) * 0.3e-12) for seed in range(4)], abs=1e-6)
    assert found["common"] == pytest.approx(0.40)
    # the down side holds 3 ps against 0.5, so it is the worse at both ends and both densities
    assert found["points"]["low"][1] == pytest.approx(0.40 - pdcp.pump_cm.CMFB_OFFSET_3SIGMA)
    assert found["leakage_differential"] == pytest.approx(abs(LEAKAGE))
    if eighth == "none":
        assert found["common_eighth"] is None and not [name for name in errors if name.startswith("eighth")]
        return
    assert found["common_eighth"] == pytest.approx(0.402)
    # at density 1/8 the drawn low end (1 + 3 + 3 ps less 1.92 of leakage) is worse than the high end (-1 + 6 - 1.92)
    ends = ["low"] if eighth == "end" else ["low", "high"]
    assert sorted(found["chosen"]) == sorted(ends)
    assert found["chosen"]["low"][1] == pytest.approx(0.402 - pdcp.pump_cm.CMFB_OFFSET_3SIGMA)
    for end in ends:
        base = 1e-12 if end == "low" else -1e-12
        assert errors[f"eighth_{end}"] == pytest.approx(
            [expected(base + (seed - 2) * 0.3e-12 + 3e-12, "eighth") for seed in range(4)], abs=1e-6)
    point, seed, worst = pdcp.worst(errors)
    assert (point, seed) == ("eighth_low", 3)


def test_phase_error_rejects_an_unknown_choice_of_seeds(tmp_path):
    with pytest.raises(ValueError):
        pdcp.phase_error(tmp_path, eighth="some")


# run wrappers on stand-in simulators

def test_la_lead_reads_the_delay_at_the_latch_pins(monkeypatch, tmp_path):
    edges = np.arange(1, 41) * pdcp.UI
    level, found = pdcp.switching(edges, 0.0)

    def run(body, folder, name):
        # dp - dn follows the source 8 ps late with 10 ps ramps
        assert "xla cp cn bias_la0 bias_la1 dp dn" in body and "wrdata la.txt v(dp)-v(dn)" in body
        time = np.arange(0, edges[-1], 0.5e-12)
        value = np.full_like(time, 1.0 if level else -1.0)
        for when, bit in found:
            ramp = np.clip((time - when - 8e-12) / 10e-12 + 0.5, 0, 1)
            value = np.where(time > when + 8e-12 - 5e-12, (2 * ramp - 1) * (1 if bit else -1), value)
        np.savetxt(Path(folder) / "la.txt", np.c_[time, value])
        return ""

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "netlist", lambda: "")
    monkeypatch.setattr(spice, "bias_block", lambda pins: "")
    assert pdcp.la_lead(tmp_path, {"wire": None}) == pytest.approx(8e-12, abs=0.05e-12)


def test_la_lead_without_data_at_the_pins_fails(monkeypatch, tmp_path):
    def run(body, folder, name):
        time = np.arange(0, 5e-9, 0.5e-12)
        np.savetxt(Path(folder) / "la.txt", np.c_[time, np.ones_like(time)])
        return ""

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "netlist", lambda: "")
    monkeypatch.setattr(spice, "bias_block", lambda pins: "")
    with pytest.raises(spice.SimulationError):
        pdcp.la_lead(tmp_path, {"wire": None})


def test_filter_leakage_holds_each_level_with_the_hold_released(monkeypatch, tmp_path):
    decks = []

    def run(body, folder, name):
        decks.append(body)
        return "leak_p0 = 3.0e-07\nleak_n0 = 2.6e-07\nleak_p1 = 2.8e-07\nleak_n1 = 2.9e-07\n"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "netlist", lambda: "")
    found = pdcp.filter_leakage(tmp_path, {"low": (0.38, 0.47), "high": (0.41, 0.29)})
    assert found == {"low": pytest.approx((3.0e-7, 2.6e-7)), "high": pytest.approx((2.8e-7, 2.9e-7))}
    assert "Vhold0 hold0 0 0\nVhold1 hold1 0 0" in decks[0]
    assert "alter vhold_p dc=0.38000\nalter vhold_n dc=0.47000\nop" in decks[0]
    assert "alter vhold_p dc=0.41000\nalter vhold_n dc=0.29000\nop" in decks[0]
    with pytest.raises(ValueError):
        pdcp.filter_leakage(tmp_path, {})


def test_charge_runs_pass_each_case_its_density_and_code(monkeypatch, tmp_path):
    seen = []

    def simulate(folder, name, setup, seed, point, shift, levels, edges, stop, code, offset, density="half"):
        seen.append((name, code, density))
        time = np.arange(0, 3e-9, 0.5e-12)
        clock = np.sin(2 * np.pi * time / 250e-12)
        data = np.cos(2 * np.pi * (time - 2e-12) / 250e-12)
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "align.txt", np.c_[time, clock, time, data])
        return "charge_p = 2.0e-15\ncharge_n = 0.5e-15\n"

    monkeypatch.setattr(pdcp, "simulate", simulate)
    setup = {"stop_run": {"middle": 3e-9}, "window": {"middle": (0.5e-9, 2.5e-9)}, "half": {"middle": 125e-12}}
    cases = [("plain", None, "middle", 0.0, (0.4, 0.4), 0.0), ("eighth", 1, "middle", 0.0, (0.4, 0.4), 0.0, "eighth"),
             ("own", None, "middle", 0.0, (0.4, 0.4), 0.0, "half", 6)]
    found = pdcp.charge_runs(tmp_path, setup, cases, {"middle": []}, 4, 1)
    assert sorted(seen) == [("eighth", 4, "eighth"), ("own", 6, "half"), ("plain", 4, "half")]
    for net, common, offset in found:
        assert (net, common) == (pytest.approx(1.5e-15), pytest.approx(2.5e-15))
        assert offset == pytest.approx(2e-12, abs=0.05e-12)
