import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pulse_split  # noqa: E402

CODES = (3, 0)
PULSES = ("next", "victim")


def pulses(scale=1.0):
    # a pulse of peak 0.4 V for the victim and -0.02 V for the crosstalk, larger for code 3
    shape = numpy.sin(numpy.linspace(0, numpy.pi, 51))
    return {code: {"victim": scale * (0.4 + 0.1 * code) * shape, "next": scale * -0.02 * (1 + code) * shape}
            for code in CODES}


def errors(whole, parts):
    return pulse_split.pulse_errors(whole, parts, codes=CODES, pulses=PULSES)


def test_a_sample_off_by_a_known_share_of_its_own_peak():
    whole, parts = pulses(), pulses()
    parts[0]["next"] = parts[0]["next"].copy()
    parts[0]["next"][10] += 0.005 * 0.02
    found = errors(whole, parts)
    assert found[0]["next"] == pytest.approx(0.5)
    assert found[3]["next"] == 0.0 and found[0]["victim"] == 0.0


def test_a_doubled_or_inverted_pulse_is_far_off():
    whole = pulses()
    assert errors(whole, pulses(2.0))[3]["victim"] == pytest.approx(100.0)
    assert errors(whole, pulses(-1.0))[0]["next"] == pytest.approx(200.0)


def test_the_error_is_against_the_one_run_peak():
    # the same difference against a peak half as high is twice the error
    found = errors(pulses(), pulses(1.02))
    assert found[0]["victim"] == pytest.approx(2.0)
    assert errors(pulses(1.02), pulses())[0]["victim"] == pytest.approx(100 * 0.02 / 1.02)


def test_worst_takes_the_largest_code_in_either_order():
    assert pulse_split.worst({3: {"next": 0.2}, 0: {"next": 0.7}}) == [("next", 0, 0.7)]
    assert pulse_split.worst({0: {"next": 0.2}, 3: {"next": 0.7}}) == [("next", 3, 0.7)]
    assert pulse_split.worst({3: {"next": 0.5}, 0: {"next": 0.5}}) == [("next", 0, 0.5)]


def test_a_missing_pulse_or_code_fails():
    parts = pulses()
    del parts[3]["victim"]
    with pytest.raises(ValueError):
        errors(pulses(), parts)
    parts = pulses()
    del parts[0]
    with pytest.raises(ValueError):
        errors(pulses(), parts)


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "matrix"])
def test_a_garbled_pulse_fails(garble):
    whole, parts = pulses(), pulses()
    if garble == "nan":
        parts[3]["next"] = numpy.where(numpy.arange(51) == 7, numpy.nan, parts[3]["next"])
    elif garble == "short":
        parts[3]["next"] = parts[3]["next"][:-1]
    elif garble == "flat":
        whole[3]["next"] = numpy.zeros(51)
        parts[3]["next"] = numpy.zeros(51)
    else:
        whole[3]["next"] = numpy.zeros((5, 10)) + 1
        parts[3]["next"] = numpy.zeros((5, 10)) + 1
    with pytest.raises(ValueError):
        errors(whole, parts)
