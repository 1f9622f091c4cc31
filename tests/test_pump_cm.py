import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump_cm  # noqa: E402
import spice  # noqa: E402


def test_offset_spread_is_three_sigma_of_two_pairs():
    assert pump_cm.CMFB_OFFSET_3SIGMA == pytest.approx(0.0212, abs=1e-4)


def test_deck_loads_vctrl_with_the_ring_and_runs_the_chosen_code():
    text = pump_cm.deck("half", {"xlf.outp": 0.45, "xlf.outn": 0.36}, "tt")
    assert "Cvco vctrl 0 60f" in text
    assert "Cvco vctrl 0 8f" not in text
    levels = {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("Vicp")}
    assert levels == {"Vicp0": "0", "Vicp1": "{vdd}", "Vicp2": "0"}
    assert "delvtrand=0.005" in text


def test_measure_writes_only_under_its_folder(monkeypatch, tmp_path):
    written = []

    def run(body, folder, name, minutes=30):
        written.append(Path(folder))
        time = np.linspace(0, pump_cm.STOP, 3000)
        common = 0.42 + 0.02 * np.exp(-np.clip(time - pump_cm.RELEASE, 0, None) / 0.3e-6)
        columns = np.column_stack([time, common + 0.01, time, common - 0.01, time, np.full_like(time, 0.35)])
        np.savetxt(Path(folder) / "common.txt", columns)
        return spice.DONE

    monkeypatch.setattr(spice, "run", lambda body, folder, name, minutes=30: (Path(folder).mkdir(parents=True, exist_ok=True), run(body, folder, name))[1])
    found = pump_cm.measure("half", {}, "tt", tmp_path / "run")
    assert all(tmp_path in folder.parents for folder in written)
    assert found["cm_final_v"] == pytest.approx(0.42, abs=1e-3)
    assert found["cm_tau_us"] == pytest.approx(0.3, rel=0.02)


def test_missing_waveform_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda body, folder, name, minutes=30: spice.DONE)
    with pytest.raises((spice.SimulationError, OSError)):
        pump_cm.measure("half", {}, "tt", tmp_path)
