import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


def test_pool_takes_a_quarter_of_the_cores(monkeypatch):
    monkeypatch.delenv("CAHRINGCDR_JOBS", raising=False)
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    assert spice.pool_size() == 2
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 2)
    assert spice.pool_size() == 1


def test_jobs_from_the_environment(monkeypatch):
    monkeypatch.setenv("CAHRINGCDR_JOBS", "3")
    assert spice.pool_size() == 3
    monkeypatch.setenv("CAHRINGCDR_JOBS", "0")
    with pytest.raises(ValueError):
        spice.pool_size()
