"""Trim bench: every code from the bit weights"""

import math

import pytest

from reunite import trim_bench


def gain_curve(base=0.0604, unit=1.3e-4, skew=0.0):
    """Gain errors of an ideal binary trim whose inverse gain adds a term a bit."""
    def error(code):
        inverse = base + sum((unit * (1 << bit) + (skew if bit == 4 else 0)) for bit in range(5) if code >> bit & 1)
        return 1 / (16 * inverse) - 1
    return error


def test_prediction_matches_a_binary_trim_at_every_code():
    error = gain_curve()
    predicted = trim_bench.predicted_errors({code: error(code) for code in trim_bench.BIT_CODES})
    assert sorted(predicted) == list(range(32))
    for code in range(32):
        assert predicted[code] == pytest.approx(error(code), abs=1e-12)


def test_prediction_carries_an_msb_error_into_the_mid_step():
    error = gain_curve(skew=4e-5)
    predicted = trim_bench.predicted_errors({code: error(code) for code in trim_bench.BIT_CODES})
    steps = {code: predicted[code - 1] - predicted[code] for code in range(1, 32)}
    assert max(steps, key=steps.get) == 16
    assert predicted[31] == pytest.approx(error(31), abs=1e-12)


def test_prediction_refuses_a_missing_or_broken_bit():
    error = gain_curve()
    measured = {code: error(code) for code in trim_bench.BIT_CODES}
    with pytest.raises(ValueError):
        trim_bench.predicted_errors({code: value for code, value in measured.items() if code != 4})
    with pytest.raises(ValueError):
        trim_bench.predicted_errors({**measured, 8: math.nan})
