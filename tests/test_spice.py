import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


@pytest.mark.parametrize("cores, load, expected", [(8, 14.0, 2), (8, 7.0, 2), (8, 5.0, 3), (8, 0.3, 4), (2, 0.0, 1),
                                                   (1, 3.0, 1), (16, 1.0, 8), (16, 20.0, 4)])
def test_share_of_the_cores(cores, load, expected):
    assert spice.share(cores, load) == expected


def test_jobs_from_the_environment(monkeypatch):
    monkeypatch.setenv("CAHRINGCDR_JOBS", "3")
    assert spice.pool_size() == 3
    monkeypatch.setenv("CAHRINGCDR_JOBS", "0")
    with pytest.raises(ValueError):
        spice.pool_size()
