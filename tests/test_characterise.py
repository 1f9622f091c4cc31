import json
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import characterise, parameters  # noqa: E402

from channel import reach  # noqa: E402
from sim import measure  # noqa: E402
from sim import spice  # noqa: E402

UI = characterise.UI


def channel_of(settled_ui, delay_ui=8.13):
    """A channel reach whose victim peaks and settles the given UIs after the launch."""
    victim = measure.Reach(delay_ui * UI, (delay_ui - 1) * UI, settled_ui * UI, 0.32)
    return reach.combined({"victim": victim, "next": measure.Reach(0.25 * UI, 0.0, 3.6 * UI, -0.009)})


# the 6 dB channel's reach from runs of the ladder alone, and the plan it gives
SIGNED_OFF = characterise.plan(channel_of(15.96))
DESIGN = {"r_ohm": 2.6e3, "c1_f": 90e-12, "c2_f": 3e-12, "buffer_gain": 1.0, "buffer_pole_hz": 25e6}


def synthetic(values, frequency=numpy.logspace(4, 9, 101)):
    both = parameters.transimpedance(frequency, **values)
    alone = parameters.transimpedance(frequency, values["r_ohm"], values["c1_f"], values["c2_f"], 1.0, numpy.inf)
    return frequency, both, alone


@pytest.mark.parametrize("values", [DESIGN,
                                    {"r_ohm": 4.1e3, "c1_f": 60e-12, "c2_f": 2.2e-12, "buffer_gain": 0.93, "buffer_pole_hz": 40e6},
                                    {"r_ohm": 1.9e3, "c1_f": 120e-12, "c2_f": 5e-12, "buffer_gain": 1.5, "buffer_pole_hz": 18e6}])
def test_fit_returns_known_filter(values):
    found = characterise.fit_filter(*synthetic(values))
    for key, value in values.items():
        assert found[key] == pytest.approx(value, rel=0.02), key
    assert found["filter_rms_log_error"] < 1e-6
    assert found["buffer_rms_log_error"] < 1e-6


def test_fit_follows_c1_at_a_tenth():
    found = characterise.fit_filter(*synthetic({**DESIGN, "c1_f": 9e-12}))
    assert found["c1_f"] == pytest.approx(9e-12, rel=0.02)
    assert found["c2_f"] == pytest.approx(3e-12, rel=0.02)
    assert found["r_ohm"] == pytest.approx(2.6e3, rel=0.02)


def test_fit_tells_gain_from_capacitor_scale():
    # the same vctrl from a filter twice as large behind a buffer of twice the gain
    frequency, both, _ = synthetic(DESIGN)
    _, other, alone = synthetic({"r_ohm": 1.3e3, "c1_f": 180e-12, "c2_f": 6e-12, "buffer_gain": 2.0, "buffer_pole_hz": 25e6})
    assert numpy.allclose(both, other)
    found = characterise.fit_filter(frequency, other, alone)
    assert found["buffer_gain"] == pytest.approx(2.0, rel=0.02)
    assert found["c1_f"] == pytest.approx(180e-12, rel=0.02)


def test_fit_with_an_inverting_buffer_keeps_the_sign():
    frequency, both, alone = synthetic(DESIGN)
    assert characterise.fit_filter(frequency, -both, alone)["buffer_gain"] == pytest.approx(-1.0, rel=0.02)


def test_fit_of_bad_input_fails():
    frequency, both, alone = synthetic(DESIGN)
    with pytest.raises(ValueError):
        characterise.fit_filter(frequency, both[:-1], alone)
    with pytest.raises(ValueError):
        characterise.fit_filter(frequency, numpy.where(frequency > 1e6, numpy.nan, both), alone)
    with pytest.raises(ValueError):
        characterise.fit_filter(frequency[frequency > 2e8], both[frequency > 2e8], alone[frequency > 2e8])


def pulse_run(main=0.1, peak_after=300e-12, baseline=-0.25):
    """A 0-1-0 response on an uneven time grid: a raised-cosine bump of 2 x main on a baseline."""
    time = numpy.cumsum(numpy.tile([0.4e-12, 1.1e-12, 0.7e-12], 3000))
    launch = 1.2e-9
    x = (time - launch - peak_after) / UI
    bump = numpy.where(abs(x) < 1, 0.5 * (1 + numpy.cos(numpy.pi * x)), 0.0)
    return time, baseline + 2 * main * bump, launch


def test_extract_halves_and_removes_the_baseline():
    time, values, launch = pulse_run(main=0.1)
    found = characterise.extract(time, values, launch, 10 * UI, start=-UI)
    assert found.max() == pytest.approx(0.1, rel=1e-3)
    assert abs(found[:100]).max() < 1e-9
    assert found.size == 1250


def test_extract_keeps_the_time_origin_at_the_launch():
    for peak_after in (200e-12, 450e-12):
        time, values, launch = pulse_run(peak_after=peak_after)
        found = characterise.extract(time, values, launch, 10 * UI, start=-UI)
        assert -UI + 1e-12 * numpy.argmax(found) == pytest.approx(peak_after, abs=1e-12)
        found = characterise.extract(time, values, launch, 10 * UI, start=0.0)
        assert 1e-12 * numpy.argmax(found) == pytest.approx(peak_after, abs=1e-12)


def test_extract_of_a_short_run_fails():
    time, values, launch = pulse_run()
    with pytest.raises(ValueError):
        characterise.extract(time, values, launch, 60 * UI, start=-UI)
    with pytest.raises(ValueError):
        characterise.extract(time[:-1], values, launch, 10 * UI)


def test_plan_of_the_signed_off_channel_keeps_its_records():
    assert (SIGNED_OFF.lead, SIGNED_OFF.record) == (4, 20)
    assert SIGNED_OFF.channel == characterise.transmitter.CHANNEL


@pytest.mark.parametrize("settled_ui, record", [(15.96, 20), (23.12, 27), (30.20, 34), (16.49, 20), (16.51, 21)])
def test_plan_follows_the_slowest_pulse(settled_ui, record):
    # the record runs from a UI before the launch to 2.5 UI past the settling, in whole UIs
    assert characterise.plan(channel_of(settled_ui)).record == record


def test_plan_of_a_channel_that_does_not_settle_fails():
    for settled in (0.0, float("nan")):
        garbled = channel_of(16)._replace(settled=settled)
        with pytest.raises(ValueError):
            characterise.plan(garbled)


@pytest.mark.parametrize("sizes", [SIGNED_OFF, characterise.plan(channel_of(30.2))])
def test_launches_follow_the_bits(sizes):
    bits = characterise.pulse_bits(sizes)
    launches = characterise.launches(sizes)
    for which, launch in launches.items():
        index = bits[which].index(1)
        assert sum(bits[which]) == 1
        assert len(bits[which]) == sizes.lead + 3 * sizes.record
        assert launch == pytest.approx(characterise.transmitter.START + index * UI)
    assert launches["victim"] - launches["fext"] == pytest.approx(sizes.record * UI)
    assert launches["fext"] - launches["next"] == pytest.approx(sizes.record * UI)


def test_read_waves_of_a_good_file(tmp_path):
    path = tmp_path / "pulses.txt"
    path.write_text("".join(f" {k * 1e-12:.6e} {0.01 * k:.6e} {k * 1e-12:.6e} {-0.02 * k:.6e}\n" for k in range(20)))
    time, values = characterise.read_waves(path, 2)
    assert values[10, 0] == pytest.approx(0.1)
    assert values[10, 1] == pytest.approx(-0.2)
    assert time[19] == pytest.approx(19e-12)


def test_read_waves_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        characterise.read_waves(tmp_path / "none.txt", 1)
    path = tmp_path / "pulses.txt"
    for text in ("", "0 0.1\n", "0 0.1\n1e-12 nan\n", "0 0.1\n1e-12 ab\n", "0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n",
                 "0 0.1\n2e-12 0.2\n1e-12 0.3\n", "0 0.1\n1e-12\n"):
        path.write_text(text)
        with pytest.raises(spice.SimulationError):
            characterise.read_waves(path, 1)
    # two vectors whose time columns disagree
    path.write_text("0 0.1 0 0.2\n1e-12 0.1 2e-12 0.2\n")
    with pytest.raises(spice.SimulationError):
        characterise.read_waves(path, 2)


def test_pulse_sets_reads_each_code_from_its_own_column(monkeypatch, tmp_path):
    # each code's victim pulse is a one-UI bit of height code + 1 mV, seen in its own column
    launch = characterise.launches(SIGNED_OFF)["victim"]
    time = numpy.arange(0.0, launch + 25 * UI, 1e-12)
    codes = characterise.PULSE_CODES

    def run(deck, folder, name):
        columns = [numpy.where((time >= launch) & (time < launch + UI), 2e-3 * (code + 1), 0.0) for code in codes]
        numpy.savetxt(Path(folder) / "pulses.txt", numpy.column_stack([part for column in columns for part in (time, column)]))
        return ""

    monkeypatch.setattr(characterise.spice, "run", run)
    found = characterise.pulse_sets(codes, tmp_path, SIGNED_OFF)
    for code in codes:
        assert max(found[code]["victim"]) == pytest.approx(1e-3 * (code + 1))
        assert len(found[code]["victim"]) == 20 * round(UI / characterise.GRID)
    assert sorted(found) == list(range(8))


@pytest.mark.parametrize("failure, retried", [("Error: Transient op failed, timestep too small\n", True),
                                               ("Error: no such vector cp\n", False)])
def test_pulse_sets_retry_only_an_operating_point_that_klu_fails(monkeypatch, tmp_path, failure, retried):
    launch = characterise.launches(SIGNED_OFF)["victim"]
    time = numpy.arange(0.0, launch + 25 * UI, 1e-12)
    codes = characterise.PULSE_CODES
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if ".options klu" in deck:
            (folder / f"{name}.log").write_text(failure)
            raise spice.SimulationError("ngspice failed")
        column = numpy.where((time >= launch) & (time < launch + UI), 2e-3, 0.0)
        numpy.savetxt(folder / "pulses.txt", numpy.column_stack([part for _ in codes for part in (time, column)]))
        return ""

    monkeypatch.setattr(characterise.spice, "run", run)
    if not retried:
        with pytest.raises(spice.SimulationError):
            characterise.pulse_sets(codes, tmp_path, SIGNED_OFF)
        assert len(decks) == 1
        return
    found = characterise.pulse_sets(codes, tmp_path, SIGNED_OFF)
    assert len(decks) == 2 and ".options klu" not in decks[1] and ".options rshunt" in decks[1]
    assert max(found[0]["victim"]) == pytest.approx(1e-3)
    assert (tmp_path / "sparse" / "pulses.txt").is_file()


# bands 30 MHz apart at the middle, 4.01 GHz at band 17 and 3.98 GHz at band 16, each tuning 0.8 GHz/V
BANDS = [(3.43e9 + 30e6 * band - 80e6, 3.50e9 + 30e6 * band, 3.43e9 + 30e6 * band + 80e6) for band in range(32)]


def stand_in_pdcp(monkeypatch, currents, gains):
    module = type(sys)("pdcp")
    calls = []

    def detector_gain(folder, codes=range(8), jobs=None, setup=None):
        calls.append((Path(folder), list(codes), jobs, setup))
        return currents, gains

    module.detector_gain = detector_gain
    monkeypatch.setitem(sys.modules, "pdcp", module)
    return calls


def test_pump_takes_both_lists_from_the_detector_bench(monkeypatch, tmp_path):
    currents = [2e-6 * (code + 1) for code in range(8)]
    calls = stand_in_pdcp(monkeypatch, currents, [value / numpy.pi for value in currents])
    found = characterise.pump(tmp_path / "pump", 3, BANDS)
    assert calls == [(tmp_path / "pump", list(range(8)), 3, {"band": 17, "kvco_hz_per_v": pytest.approx(0.8e9), "wire": None})]
    assert found["current_a"][7] == pytest.approx(16e-6)
    assert found["kpd_a_per_rad"][0] == pytest.approx(2e-6 / numpy.pi)


def test_pump_with_a_missing_code_fails(monkeypatch, tmp_path):
    stand_in_pdcp(monkeypatch, [1e-6] * 7, [1e-6] * 8)
    with pytest.raises(spice.SimulationError):
        characterise.pump(tmp_path, 2, BANDS)


def test_run_writes_a_valid_file_from_the_parts(monkeypatch, tmp_path):
    design = parameters.load(ROOT / "build" / "tests" / "parameters_design.json")
    codes = design.pulses["codes"]
    parts = []

    def pulse_sets(chosen, folder, sizes, order, victim_level=None, offsets=None):
        # a held run's pulses grow with the victim's level, so that only the two rails' mean gives the design's
        parts.append((Path(folder).name, order, sizes.record, victim_level, offsets))
        scale = 1 + (victim_level or 0)
        return {code: {which: scale * numpy.array(codes[code][which]) for which in order} for code in chosen}

    def level_transfer(chosen, folder, sizes):
        levels = numpy.linspace(-1, 1, 81)
        return levels, 0.3 * levels, {code: (0.6 + 0.1 * code) * levels for code in chosen}

    def channel_runs(folder, channel, pool=None):
        assert pool is not None and Path(channel) == characterise.transmitter.CHANNEL
        return channel_of(23.12)

    monkeypatch.setattr(characterise, "pulse_sets", pulse_sets)
    monkeypatch.setattr(characterise, "level_transfer", level_transfer)
    monkeypatch.setattr(characterise.reach, "run", channel_runs)
    monkeypatch.setattr(characterise.vco, "band_frequencies", lambda levels, folder, pool=None, timing=None: design.vco["frequency_hz"])
    frequency, both, alone = synthetic(DESIGN)
    monkeypatch.setattr(characterise.loop_filter, "transimpedance", lambda corner, folder: (frequency, both, alone))
    monkeypatch.setattr(characterise.loop_filter, "held", lambda corner, folder: {"hold1": 0.26, "hold2": 0.35, "hold3": 0.44})
    stand_in_pdcp(monkeypatch, design.pump["current_a"], design.pump["kpd_a_per_rad"])
    found = characterise.run(tmp_path, 2)
    again = parameters.load(tmp_path / "parameters.json")
    assert again.hold_v == {"low": 0.26, "middle": 0.35, "high": 0.44}
    assert again.filter_values()["c1_f"] == pytest.approx(90e-12, rel=0.02)
    assert again.pulse(5, "next")[1] == pytest.approx(design.pulse(5, "next")[1])
    assert again.pulses["start_s"] == pytest.approx(-UI)
    assert found.frequency(20, 0.4) == pytest.approx(design.frequency(20, 0.4))
    assert set(json_parts(tmp_path)) == {"channel", "pulses", "bands", "filter_and_hold", "pump"}
    held = json.loads((tmp_path / "pulses" / "levels" / "held.json").read_text())
    first = str(characterise.PULSE_CODES[0])
    assert held["inputs_v"][first] == pytest.approx(0.3 * held["targets_v"][first] / (0.6 + 0.1 * int(first)))
    assert held["driver_level"] == pytest.approx(held["inputs_v"][first] / 0.3)
    assert held["offsets_v"]["0"] == pytest.approx(held["inputs_v"]["0"] - held["inputs_v"][first])
    level, offset = held["driver_level"], held["offsets_v"]["0"]
    found = {part[0]: part[1:] for part in parts}
    assert sorted(found) == ["next_fext_above", "next_fext_below", "victim"]
    assert found["victim"] == (("victim",), 27, None, None)
    for side, sign in (("above", 1), ("below", -1)):
        order, record, victim_level, offsets = found[f"next_fext_{side}"]
        assert (order, record) == (("next", "fext"), 27)
        assert victim_level == pytest.approx(sign * level) and offsets[0] == pytest.approx(sign * offset)
        assert sorted(offsets) == sorted(characterise.PULSE_CODES[1:])
    assert reach.ChannelReach.from_dict(again.pulses["channel"]).settled == pytest.approx(23.12 * UI)


def json_parts(folder):
    return json.loads((folder / "timing.json").read_text())["parts"]


def test_pulse_deck_carries_every_code_once(monkeypatch):
    monkeypatch.setattr(characterise.spice, "header", lambda **changes: "* header\n")
    text = characterise.pulse_deck(characterise.PULSE_CODES, SIGNED_OFF)
    # the first code on the termination, the others on copies of its outputs
    assert "xctle tp tn code0 code1 code2 b0 cp cn vdd_ctle 0 ctle" in text
    for code in characterise.PULSE_CODES[1:]:
        assert f"xctle_code{code} tp_code{code} tn_code{code}" in text
        assert f"etp_code{code} tp_code{code} 0 tp 0 1" in text
    first = characterise.PULSE_CODES[0]
    assert "".join(f"vcode{bit} code{bit} 0 {{{'vdd' if first >> bit & 1 else 0}}}\n" for bit in range(3)) in text
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert len(wrdata.split()) == 2 + len(characterise.PULSE_CODES)
    assert sorted(characterise.PULSE_CODES) == list(range(8))


def test_a_part_launches_its_own_pulse_only():
    bits = characterise.pulse_bits(SIGNED_OFF, order=("fext",))
    assert set(bits) == {"fext"}
    assert bits["fext"].index(1) == characterise.LEAD and sum(bits["fext"]) == 1
    assert characterise.launches(SIGNED_OFF, order=("fext",)) == {"fext": pytest.approx(characterise.transmitter.START +
                                                                                      characterise.LEAD * UI)}
    for order in ((), ("next", "next"), ("nokit",)):
        with pytest.raises(ValueError):
            characterise.pulse_bits(SIGNED_OFF, order=order)


@pytest.mark.parametrize("longer", [False, True])
def test_a_part_deck_sends_on_its_transmitter_and_ends_after_its_record(monkeypatch, tmp_path, longer):
    monkeypatch.setattr(characterise.spice, "header", lambda **changes: "* header\n")
    sizes = SIGNED_OFF
    if longer:
        (tmp_path / "longer.sp").write_text("* a longer channel\n")
        sizes = characterise.plan(channel_of(30.2), tmp_path / "longer.sp")
    text = characterise.pulse_deck(characterise.PULSE_CODES, sizes, order=("next",))
    assert f'.include "{sizes.channel.resolve()}"' in text
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("V") and "PWL" in line}
    assert sources["Vnextp"].count("e-") >= 4
    assert sources["Vtxp"].endswith("PWL(0.000000e+00 0.275)") and sources["Vfextp"].endswith("PWL(0.000000e+00 0.275)")
    stop = characterise.transmitter.START + (characterise.LEAD + sizes.record + 0.5) * UI + characterise.RECORD_START
    tran = next(line for line in text.splitlines() if line.startswith("tran")).split()
    assert float(tran[2].rstrip("p")) == pytest.approx(stop * 1e12, abs=0.1)
    whole = characterise.pulse_deck(characterise.PULSE_CODES, sizes)
    sources = {line.split()[0]: line for line in whole.splitlines() if line.startswith("V") and "PWL" in line}
    assert all(sources[name].count("e-") >= 4 for name in ("Vnextp", "Vfextp", "Vtxp"))


def test_pulse_deck_holds_the_victim_and_shifts_the_copies(monkeypatch):
    monkeypatch.setattr(characterise.spice, "header", lambda **changes: "* header\n")
    text = characterise.pulse_deck(characterise.PULSE_CODES, SIGNED_OFF, order=("next", "fext"), victim_level=0.8,
                                   offsets={0: 0.012, 7: -0.004})
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "VEve"}
    assert lines["Vtxp"] == "Vtxp tx_srcp 0 0.68" and lines["Vtxn"] == "Vtxn tx_srcn 0 0.32"
    assert lines["etp_code0"] == "etp_code0 tp_code0_copy 0 tp 0 1"
    assert lines["vtp_code0"] == "vtp_code0 tp_code0 tp_code0_copy 0.006"
    assert lines["vtn_code0"] == "vtn_code0 tn_code0 tn_code0_copy -0.006"
    assert lines["vtp_code7"] == "vtp_code7 tp_code7 tp_code7_copy -0.002"
    assert lines["etp_code5"] == "etp_code5 tp_code5 0 tp 0 1" and "vtp_code5" not in lines
    with pytest.raises(ValueError):
        characterise.pulse_deck(characterise.PULSE_CODES, SIGNED_OFF, order=("next",), offsets={3: 0.01})
    with pytest.raises(ValueError):
        characterise.pulse_deck(characterise.PULSE_CODES, SIGNED_OFF, victim_level=0.8)


def test_level_deck_sweeps_the_quiet_victim(monkeypatch):
    monkeypatch.setattr(characterise.spice, "header", lambda **changes: "* header\n")
    text = characterise.level_deck(characterise.PULSE_CODES, SIGNED_OFF)
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    assert lines["Etxp"] == "Etxp tx_srcp tx_common victim_level 0 0.225"
    assert lines["Etxn"] == "Etxn tx_srcn tx_common victim_level 0 -0.225"
    assert lines["dc"] == "dc vvictim_level -1 1.5 0.025"
    assert lines["Vnextp"].endswith("PWL(0.000000e+00 0.275)")
    assert len(lines["wrdata"].split()) == 3 + len(characterise.PULSE_CODES)
    assert "tran" not in lines


def sweep(gain=0.6, offset=0.0):
    """Inputs over +-0.3 V and outputs that compress towards +-gain x 0.3 V, on an output offset."""
    inputs = numpy.linspace(-0.3, 0.3, 61)
    return inputs, offset + gain * 0.3 * numpy.tanh(inputs / 0.3) / numpy.tanh(1.0)


@pytest.mark.parametrize("target", [0.15, -0.15, 0.05])
def test_held_inputs_invert_the_sweep(target):
    inputs, outputs = sweep()
    found = characterise.held_inputs(inputs, {3: outputs, 5: 2 + outputs}, {3: target, 5: target})
    expected = 0.3 * numpy.arctanh(target * numpy.tanh(1.0) / 0.18)
    assert found[3] == pytest.approx(expected, abs=2e-4)
    assert found[5] == pytest.approx(found[3], abs=1e-12)
    assert numpy.sign(found[3]) == numpy.sign(target)


def test_held_inputs_of_a_bad_sweep_fail():
    inputs, outputs = sweep()
    for garbled in ({}, {3: outputs[:-1]}, {3: -outputs}, {3: numpy.where(inputs > 0.1, numpy.nan, outputs)}):
        with pytest.raises(ValueError):
            characterise.held_inputs(inputs, garbled, {3: 0.1})
    with pytest.raises(ValueError):
        characterise.held_inputs(inputs, {3: outputs}, {3: 0.19})
    with pytest.raises(ValueError):
        characterise.held_inputs(inputs[::-1], {3: outputs[::-1]}, {3: 0.1})
    with pytest.raises(ValueError):
        characterise.held_inputs(inputs[31:], {3: outputs[31:]}, {3: 0.1})


def test_the_parts_cover_every_pulse_once():
    assert sorted(which for order in characterise.PULSE_PARTS for which in order) == sorted(parameters.PULSES)


def pulses_of(order, codes=characterise.PULSE_CODES, scale=1.0):
    return {code: {which: numpy.full(4, scale * (code + 1)) for which in order} for code in codes}


def test_joined_gathers_the_parts():
    found = characterise.joined([pulses_of(("next",)), pulses_of(("fext",), scale=2.0), pulses_of(("victim",), scale=3.0)])
    assert sorted(found) == list(range(8))
    assert found[4]["fext"][0] == pytest.approx(10.0) and found[4]["victim"][0] == pytest.approx(15.0)


@pytest.mark.parametrize("parts", [
    [pulses_of(("next",)), pulses_of(("fext",))],
    [pulses_of(("next", "fext")), pulses_of(("fext", "victim"))],
    [pulses_of(("next",)), pulses_of(("fext",)), pulses_of(("victim",), codes=range(7))],
    []])
def test_joined_with_a_missing_or_doubled_pulse_fails(parts):
    with pytest.raises(spice.SimulationError):
        characterise.joined(parts)


def test_averaged_takes_the_mean_of_the_held_runs():
    found = characterise.averaged([pulses_of(("next", "fext")), pulses_of(("next", "fext"), scale=3.0)])
    assert sorted(found) == list(range(8))
    assert found[4]["next"] == pytest.approx([10.0] * 4) and found[0]["fext"] == pytest.approx([2.0] * 4)


@pytest.mark.parametrize("parts", [
    [pulses_of(("next", "fext"))],
    [pulses_of(("next", "fext")), pulses_of(("next",))],
    [pulses_of(("next", "fext")), pulses_of(("next", "fext"), codes=range(7))],
    [pulses_of(("next", "fext")), {code: {"next": numpy.ones(4), "fext": numpy.ones(5)} for code in range(8)}]])
def test_averaged_of_a_missing_or_uneven_run_fails(parts):
    with pytest.raises(spice.SimulationError):
        characterise.averaged(parts)


def records(tail=0.0, which="victim", code=4, length=20):
    """Every code's pulses over a record of length UIs, with a tail of the given share of the victim's peak over
    the record's last UI of one pulse."""
    time = characterise.RECORD_START + characterise.GRID * numpy.arange(round(length * UI / characterise.GRID))
    found = {}
    for number in characterise.PULSE_CODES:
        victim = 0.2 * numpy.exp(-((time - 8 * UI) / UI) ** 2)
        pulses = {"victim": victim, "next": -0.1 * victim, "fext": 0.05 * victim}
        if number == code:
            pulses[which] = pulses[which] + tail * 0.2 * (time > (length - 2) * UI)
        found[number] = pulses
    return found


@pytest.mark.parametrize("which", ["victim", "next", "fext"])
def test_settled_records_pass_and_a_record_cut_short_fails(which):
    assert characterise.settled(records(0.004, which), SIGNED_OFF, 1e-9)
    with pytest.raises(spice.SimulationError, match="record of 20 UI is too short for a channel of 1.016 ns delay"):
        characterise.settled(records(0.006, which), SIGNED_OFF, 1.016e-9)
    with pytest.raises(spice.SimulationError):
        characterise.settled(records(-0.006, which), SIGNED_OFF, 1.016e-9)


def test_settled_records_with_a_missing_value_fail():
    found = records()
    found[2]["fext"] = numpy.where(numpy.arange(found[2]["fext"].size) > 2400, numpy.nan, found[2]["fext"])
    with pytest.raises(spice.SimulationError):
        characterise.settled(found, SIGNED_OFF, 1e-9)
