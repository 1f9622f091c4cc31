import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import compare  # noqa: E402


def test_error_pct_is_against_the_reference():
    # 90 against 100 is 10 %, where the swapped ratio would give 11.1 %
    assert compare.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert compare.error_pct(100.0, 90.0) == pytest.approx(100 / 9)
    assert compare.error_pct(-3.0, 4.0) == pytest.approx(175.0)


@pytest.mark.parametrize("reference", [0.0, None, float("nan"), float("inf")])
def test_error_pct_without_a_reference_fails(reference):
    with pytest.raises(ValueError):
        compare.error_pct(5.0, reference)


@pytest.mark.parametrize("found", [None, float("nan")])
def test_error_pct_of_a_garbled_figure_fails(found):
    with pytest.raises(ValueError):
        compare.error_pct(found, 5.0)


def test_eye_agreement_compares_the_model_with_the_transistors():
    model = SimpleNamespace(height_mv=120.0, width_ui=0.55)
    transistor = SimpleNamespace(height_mv=150.0, width_ui=0.5)
    found = compare.eye_agreement(model, transistor)
    assert found["height_error_pct"] == pytest.approx(20.0)
    assert found["width_error_pct"] == pytest.approx(10.0)
    assert (found["model_height_mv"], found["model_width_ui"]) == (120.0, 0.55)


def test_eye_agreement_with_a_closed_transistor_eye_fails():
    with pytest.raises(ValueError):
        compare.eye_agreement(SimpleNamespace(height_mv=120.0, width_ui=0.5),
                           SimpleNamespace(height_mv=-10.0, width_ui=0.0))
