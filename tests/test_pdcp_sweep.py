import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pdcp_sweep  # noqa: E402

GOOD = """phase_error_ui = 0.06135
phase_error_3sigma_ui = 0.07500
phase_error_middle_ui = 0.04478
phase_error_ends_ui = 0.06135
icp_code = 2
common_mode_v = 0.4168
common_spread_mv = 20.48
cpu_minutes = 36.34
"""


def test_parse_reads_the_figures():
    found = pdcp_sweep.parse("some ngspice chatter\n" + GOOD)
    assert found["phase_error_ui"] == pytest.approx(0.06135)
    assert found["phase_error_3sigma_ui"] == pytest.approx(0.075)


@pytest.mark.parametrize("text", ["", GOOD.replace("phase_error_3sigma_ui = 0.07500\n", ""),
                                  GOOD.replace("0.06135\nphase_error_3", "x\nphase_error_3")])
def test_parse_fails_on_missing_or_garbled(text):
    with pytest.raises(ValueError):
        pdcp_sweep.parse(text)


def test_table_marks_misses_and_failures():
    good = pdcp_sweep.parse(GOOD)
    over = dict(good, phase_error_3sigma_ui=0.11)
    text = pdcp_sweep.table({("tt", 1.0): (good, ""), ("ss", 2.0): (over, ""), ("ff", 1.0): (None, "timestep too small")},
                            16, "a test")
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ss") or line.startswith("| ff")]
    assert rows[0].endswith("| met |")
    assert rows[1].endswith("| missed |")
    assert "failed: timestep too small" in rows[2]
