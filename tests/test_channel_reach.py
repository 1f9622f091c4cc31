import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import channel_reach  # noqa: E402

UI = channel_reach.UI
GRID = channel_reach.characterise.GRID


def bump(peak, at):
    """A raised cosine of peak at at (from the launch), two UIs wide at its foot, on the record's grid."""
    time = channel_reach.characterise.RECORD_START + GRID * numpy.arange(round(20 * UI / GRID))
    x = (time - at) / UI
    return peak * numpy.where(abs(x) < 1, 0.5 * (1 + numpy.cos(numpy.pi * x)), 0.0)


def test_eyes_of_a_pulse_without_isi_and_a_crosstalk_cursor():
    # one cursor of 0.2 V opens 400 mV, and a 10 mV crosstalk cursor takes 20 mV of it at every phase
    pulses = {3: {"victim": bump(0.2, 8 * UI), "next": bump(-0.01, 0.3 * UI), "fext": numpy.zeros(2500)}}
    found = channel_reach.eyes(pulses)[3]
    assert found["alone_mv"] == pytest.approx(400.0, abs=0.1)
    assert found["height_mv"] == pytest.approx(380.0, abs=0.1)
    assert found["main_mv"] == pytest.approx(200.0, abs=0.01)
    assert 0 < found["width_ui"] <= 1


def test_best_code_is_the_highest_eye_in_either_order():
    rows = {2: {"height_mv": 150.0}, 5: {"height_mv": 180.0}}
    assert channel_reach.best(rows) == 5
    assert channel_reach.best({5: rows[5], 2: rows[2]}) == 5
    assert channel_reach.best({5: {"height_mv": 150.0}, 2: {"height_mv": 180.0}}) == 2
    assert channel_reach.best({5: {"height_mv": 150.0}, 2: {"height_mv": 150.0}}) == 2
    with pytest.raises(ValueError):
        channel_reach.best({})


def test_the_signed_off_loss_takes_the_committed_channel(tmp_path):
    path, length = channel_reach.netlist(6.0, tmp_path)
    assert path == channel_reach.transmitter.CHANNEL and length == channel_reach.generate.BOARD_LENGTH
    assert not list(tmp_path.iterdir())


def test_document_names_its_generator_and_every_figure():
    row = {"loss_db": 9.0, "board_mm": 234.18, "delay_ns": 1.5165, "settled_ns": 2.8905, "slowest": "victim",
           "record_ui": 27, "code": 5, "main_mv": 150.26, "height_mv": 210.44, "width_ui": 0.8123, "alone_mv": 240.1,
           "cpu_minutes": 3.14}
    text = channel_reach.document([row], "tt", "run by make channel-reach at commit 0123abc")
    assert "benches/channel_reach.py (make channel-reach)" in text and "commit 0123abc" in text
    assert "| 9 | 234.2 | 1.516 | 2.890 | victim | 27 | 5 | 150.3 | 210.4 | 0.812 | 240.1 | 3.1 |" in text
    with pytest.raises(KeyError):
        channel_reach.document([{key: value for key, value in row.items() if key != "record_ui"}], "tt", "")
