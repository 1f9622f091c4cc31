import copy
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "channel"))
import generate  # noqa: E402
import transmitter  # noqa: E402
from channel import reach  # noqa: E402
from sim import measure  # noqa: E402
from sim import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
RECEIVER = """
Rrxp rxp rx_tap 50
Rrxn rxn rx_tap 50
Crx_tap rx_tap 0 20p
Crxp rxp 0 150f
Crxn rxn 0 150f
"""


@pytest.fixture(scope="module")
def lines():
    return generate.description()


def test_prbs7_known_start_and_period():
    bits = transmitter.prbs7(300)
    assert bits[:14] == [1] * 7 + [0] * 6 + [1]
    assert bits[127:254] == bits[:127]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


def test_prbs7_seeds_give_shifted_patterns():
    victim = transmitter.prbs7(254)
    near, far = transmitter.aggressors(127)
    shifts = [[shift for shift in range(127) if victim[shift:shift + 127] == pattern] for pattern in (near, far)]
    assert shifts == [[42], [85]]
    with pytest.raises(ValueError):
        transmitter.prbs7(10, seed=0)


def test_waveform_edges_sit_on_bit_boundaries():
    ui, start, edge = 125e-12, 200e-12, 25e-12
    points = transmitter.waveform([1, 1, 0, 1], ui, start, edge, low=0.275, high=0.725)
    assert points[0] == (0.0, 0.275)
    times = [time for time, _ in points[1:]]
    expected = [start - edge / 2, start + edge / 2, start + 2 * ui - edge / 2, start + 2 * ui + edge / 2,
                start + 3 * ui - edge / 2, start + 3 * ui + edge / 2]
    assert times == pytest.approx(expected, abs=1e-18)
    assert [value for _, value in points[1:]] == [0.275, 0.725, 0.725, 0.275, 0.275, 0.725]
    with pytest.raises(ValueError):
        transmitter.waveform([1, 2], ui, start, edge)
    with pytest.raises(ValueError):
        transmitter.waveform([1, 0], ui, start, edge=ui)


def test_deck_drives_and_terminates_every_pair():
    text = transmitter.deck([1, 0], [0, 1], [1, 1])
    assert f'.include "{transmitter.CHANNEL}"' in text
    assert "Xchannel tx_padp tx_padn rxp rxn " in text
    assert text.count(" 50\n") == 10
    assert text.count(" 1.5e-13\n") == 10
    assert "Vnextp next_srcp 0 PWL" in text and "Rnext_txp next_txpadp next_tx_tap 50" in text
    with pytest.raises(FileNotFoundError):
        transmitter.deck([1, 0], channel=CASES / "no_such_channel.sp")


@pytest.mark.parametrize("level, plus, minus", [(-1, 0.275, 0.725), (0, 0.5, 0.5), (0.5, 0.6125, 0.3875), (1, 0.725, 0.275)])
def test_a_quiet_victim_holds_its_level(level, plus, minus):
    text = transmitter.deck(None, victim_level=level)
    legs = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("Vtx")}
    assert legs["Vtxp"][1:] == ["tx_srcp", "0", f"{plus:g}"] and legs["Vtxn"][1:] == ["tx_srcn", "0", f"{minus:g}"]
    assert "Vnextp next_srcp 0 PWL(0.000000e+00 0.275)" in text


def test_a_victim_level_on_a_node_follows_it():
    text = transmitter.deck(None, victim_level="sweep")
    assert "Etxp tx_srcp tx_common sweep 0 0.225" in text and "Etxn tx_srcn tx_common sweep 0 -0.225" in text
    assert "Vtx_common tx_common 0 0.5" in text and "Vtxp" not in text


@pytest.mark.parametrize("bits, level", [([1, 0], 0.5), (None, 1.5), (None, float("nan")), (None, [0.5])])
def test_a_level_beside_bits_or_out_of_range_fails(bits, level):
    with pytest.raises(ValueError):
        transmitter.deck(bits, victim_level=level)


def test_loss_at_4ghz(lines):
    loss = generate.loss_db(lines)[0]
    assert loss == pytest.approx(generate.LOSS_TARGET, abs=0.3)


def test_mixed_mode_agrees_with_scikit_rf(lines):
    frequency = numpy.array([1e9, 4e9, 8e9])
    network = generate.network(lines, frequency)
    own = network.s.copy()
    network.se2gmm(p=6)
    assert isinstance(network, skrf.Network)

    # differential ports: victim tx, victim rx, next tx, next rx, fext tx, fext rx
    for drive, pair, port in ((generate.VICTIM_TX, generate.VICTIM_RX, 0), (generate.NEXT_RX, generate.VICTIM_RX, 3),
                              (generate.FEXT_TX, generate.VICTIM_RX, 4)):
        assert network.s[:, 1, port] == pytest.approx(generate.differential(own, pair, drive), rel=1e-9)
    assert numpy.all(numpy.abs(network.s[:, 1, 3]) < 0.1 * numpy.abs(network.s[:, 1, 0]))


def test_crosstalk_as_documented(lines):
    figures = generate.summary(lines)

    # doc/channel.md: step crosstalk 1.9% and 1.4% of the aggressor's 0.45 V step, pulse peaks 8.5 and 6.8 mV
    assert figures["next_step_fraction"] == pytest.approx(0.019, rel=0.1)
    assert figures["fext_step_fraction"] == pytest.approx(0.014, rel=0.1)
    assert figures["next_pulse_peak_v"] == pytest.approx(8.5e-3, rel=0.05)
    assert figures["fext_pulse_peak_v"] == pytest.approx(6.8e-3, rel=0.05)
    assert figures["next_4ghz_db"] == pytest.approx(-32.4, abs=0.3)
    assert figures["fext_4ghz_db"] == pytest.approx(-38.1, abs=0.3)
    assert 90 < figures["board_zdiff_ohm"] < 110 and 90 < figures["package_zdiff_ohm"] < 110


def test_netlist_is_current(lines):
    assert generate.NETLIST.read_text() == generate.ladder(lines)
    assert generate.NETLIST.read_text().startswith("* generated by channel/generate.py")


@pytest.mark.parametrize("drive", ["victim", "next", "fext"])
def test_ladder_pulse_matches_model(lines, drive, tmp_path):
    patterns = {"victim": None, "next": None, "fext": None}
    patterns[drive] = [1, 0]
    body = transmitter.deck(patterns["victim"], patterns["next"], patterns["fext"]) + RECEIVER + f"""
.control
tran 1p 2.6n 0 1p
wrdata pulse.txt v(rxp)-v(rxn)
echo bench_run_complete
.endc
"""
    spice.run(body, tmp_path, f"pulse_{drive}")
    time, value = spice.read_table(tmp_path / "pulse.txt")
    ladder = value[:, 0] - value[0, 0]
    model_time, model = generate.response(lines, drive)
    model = numpy.interp(time, model_time, model)

    peak, model_peak = numpy.argmax(numpy.abs(ladder)), numpy.argmax(numpy.abs(model))
    size = abs(model[model_peak])
    if drive == "victim":
        assert ladder[peak] == pytest.approx(model[model_peak], rel=0.03)
        assert abs(time[peak] - time[model_peak]) < 5e-12
        assert numpy.max(numpy.abs(ladder - model)) < 0.03 * size
    else:
        assert ladder[peak] == pytest.approx(model[model_peak], rel=0.12)
        assert abs(time[peak] - time[model_peak]) < 10e-12
        assert numpy.sqrt(numpy.mean((ladder - model) ** 2)) < 0.05 * size


@pytest.mark.parametrize("key, value", [("rdc", -1.0), ("length", 0.0), ("debye_weights", numpy.array([0.01, -0.01, 0.01]))])
def test_negative_rlgc_value_raises(lines, key, value):
    garbled = copy.deepcopy(lines)
    garbled[0][key] = value
    with pytest.raises(ValueError):
        generate.ladder(garbled)
    with pytest.raises(ValueError):
        generate.loss_db(garbled)


def test_garbled_matrices_raise(lines):
    garbled = copy.deepcopy(lines)
    garbled[1]["capacitance"][2, 3] *= -1
    garbled[1]["capacitance"][3, 2] *= -1
    with pytest.raises(ValueError):
        generate.validate(garbled)
    garbled = copy.deepcopy(lines)
    del garbled[0]["inductance"]
    with pytest.raises(ValueError):
        generate.validate(garbled)
    with pytest.raises(ValueError):
        generate.validate([])


def test_garbled_or_missing_ladder_fails(tmp_path):
    tail = RECEIVER + ".control\ntran 1p 50p\necho bench_run_complete\n.endc\n"
    with pytest.raises(spice.SimulationError):
        spice.run(transmitter.deck([1, 0], channel=CASES / "channel_garbled.sp") + tail, tmp_path, "garbled")
    missing = tmp_path / "channel.sp"
    missing.write_text("* placeholder\n")
    deck = transmitter.deck([1, 0], channel=missing)
    missing.unlink()
    with pytest.raises(spice.SimulationError):
        spice.run(deck + tail, tmp_path, "missing")


# reach

UI = transmitter.UI


def reach_of(settled, delay=1e-9):
    return measure.Reach(delay, delay - 0.1e-9, settled, 0.3)


@pytest.mark.parametrize("slowest", ["victim", "next"])
def test_reach_takes_the_latest_settling_pulse_in_either_order(slowest):
    pulses = {"victim": reach_of(2e-9 if slowest == "next" else 3e-9, 1.1e-9),
              "next": reach_of(3e-9 if slowest == "next" else 2e-9, 0.03e-9), "fext": reach_of(1.5e-9)}
    for order in (list(pulses), list(reversed(pulses))):
        found = reach.combined({which: pulses[which] for which in order})
        assert found.slowest == slowest
        assert found.settled == pytest.approx(3e-9)
        assert found.delay == pytest.approx(1.1e-9)


def test_reach_without_the_victim_fails():
    with pytest.raises(ValueError):
        reach.combined({"next": reach_of(2e-9), "fext": reach_of(3e-9)})
    with pytest.raises(ValueError):
        reach.ChannelReach.from_dict({"delay_s": 1e-9, "settled_s": 2e-9, "slowest": "victim"})
    with pytest.raises(ValueError):
        reach.ChannelReach.from_dict({"pulses": {"victim": {"delay": 1e-9}}})


def test_reach_goes_through_its_file_form():
    found = reach.combined({"victim": reach_of(2.5e-9), "next": reach_of(3e-9), "fext": reach_of(1e-9)})
    again = reach.ChannelReach.from_dict(json.loads(json.dumps(found.to_dict())))
    assert again == found


def decaying(peak, decay, launch=transmitter.START, delay=1e-9, stop=6e-9):
    time = numpy.arange(0.0, stop, 1e-12)
    top = launch + delay
    rise = numpy.clip((time - top + 100e-12) / 100e-12, 0.0, 1.0)
    return time, numpy.where(time <= top, peak * rise, peak * numpy.exp(-(time - top) / decay)) - 0.225


def test_reaches_measure_crosstalk_against_the_victim_peak():
    # the next pulse's 20 mV fall to 0.5 % of the victim's 0.3 V after ln(20 / 1.5) of its 1 ns decay
    traces = {"victim": decaying(0.3, 0.2e-9), "next": decaying(-0.02, 1e-9, delay=0.03e-9),
              "fext": decaying(0.007, 0.05e-9)}
    found = reach.reaches(traces)
    assert found.slowest == "next"
    assert found.delay == pytest.approx(1e-9, abs=1e-12)
    assert found.settled == pytest.approx(0.03e-9 + 1e-9 * numpy.log(20 / 1.5), abs=2e-12)
    assert found.pulses["victim"].settled == pytest.approx(1e-9 + 0.2e-9 * numpy.log(200), abs=2e-12)


def test_reaches_of_runs_too_short_for_their_channel_fail():
    traces = {"victim": decaying(0.3, 0.2e-9), "next": decaying(-0.02, 1e-9, stop=2.5e-9),
              "fext": decaying(0.007, 0.05e-9)}
    with pytest.raises(ValueError, match="too short for its channel"):
        reach.reaches(traces)
    with pytest.raises(ValueError):
        reach.reaches({"next": traces["next"]})


def test_reach_deck_sends_one_pulse_into_passive_terminations():
    text = reach.deck("fext", stop=4e-9)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    assert sources["Vfextp"].count("e-") >= 4
    assert sources["Vtxp"].endswith("PWL(0.000000e+00 0.275)") and sources["Vnextp"].endswith("PWL(0.000000e+00 0.275)")
    assert "Rrxp rxp rx_tap 50" in text and "Crx_tap rx_tap 0 2e-11" in text
    assert "tran 2p 4200.0p 0 2p" in text and "wrdata fext.txt v(rxp)-v(rxn)" in text
    with pytest.raises(ValueError):
        reach.deck("nokit")


def test_reach_of_the_signed_off_channel(lines, tmp_path):
    # the ladder's reach against the line description's own pulse by FFT, as test_ladder_pulse_matches_model
    # compares them: peak within 5 ps, and the victim's settling within 0.5 % of its peak within a fifth of a UI
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = reach.run(tmp_path, pool=pool)
    time, model = generate.response(lines, "victim")
    launch = transmitter.START
    outside = numpy.flatnonzero(numpy.abs(model) > reach.FRACTION * numpy.max(numpy.abs(model)))
    assert found.delay == pytest.approx(time[numpy.argmax(model)] - launch, abs=5e-12)
    assert found.settled == pytest.approx(time[outside[-1]] - launch, abs=0.2 * UI)
    assert found.slowest == "victim"
    assert json.loads((tmp_path / "reach.json").read_text())["delay_s"] == pytest.approx(found.delay)


def test_board_length_meets_another_loss():
    length = generate.board_length(9.0)
    assert generate.loss_db(generate.description(length))[0] == pytest.approx(9.0, abs=0.01)
    assert generate.BOARD_LENGTH * 1.4 < length < generate.BOARD_LENGTH * 1.9


@pytest.mark.parametrize("arguments", [["--loss-db", "9"], ["--loss-db", "12", "--output", "elsewhere.sp", "--plot"]])
def test_another_loss_never_overwrites_the_signed_off_channel(monkeypatch, arguments):
    monkeypatch.setattr(sys, "argv", ["generate.py", *arguments])
    monkeypatch.setattr(generate, "description", lambda *given: pytest.fail("the generator went on"))
    with pytest.raises(SystemExit, match="channel/channel.sp and doc/channel_loss.png"):
        generate.main()
