import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_table  # noqa: E402


def log(folder, bench, point, text):
    path = folder / bench / point / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_minutes_by_bench_and_point(tmp_path):
    log(tmp_path, "lane", "tt", "bit_errors = 0\ncpu_minutes = 17.50\n")
    log(tmp_path, "lane", "ss", "cpu_minutes = 21.25\n")
    log(tmp_path, "pdcp", "tt", "phase_error_ui = 0.06\ncpu_minutes = 33.00\n")
    found = cpu_table.minutes(tmp_path)
    assert found == {"lane": {"tt": 17.5, "ss": 21.25}, "pdcp": {"tt": 33.0}}
    text = cpu_table.table(found, 61.0, "a test")
    assert "| lane | 21.2 |" in text or "| lane | 21.3 |" in text
    assert "| pdcp |  | 33.0 | 33.0 |" in text
    assert "72 CPU minutes" in text and "61 minutes" in text


def test_a_log_without_the_figure_fails(tmp_path):
    log(tmp_path, "lane", "tt", "bit_errors = 0\n")
    with pytest.raises(ValueError):
        cpu_table.minutes(tmp_path)


def test_a_log_with_two_figures_fails(tmp_path):
    log(tmp_path, "lane", "tt", "cpu_minutes = 1.0\ncpu_minutes = 2.0\n")
    with pytest.raises(ValueError):
        cpu_table.minutes(tmp_path)


def test_no_logs_fail(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.minutes(tmp_path)
