"""Tester's gain trim"""

import math

import pytest

from reunite.trim import gain_error, largest_step, search, span, step_error


def linear_curve(zero_at, slope=0.002):
    return lambda code: slope * (zero_at - code)


@pytest.mark.parametrize("zero_at, expected", [(7.75, 8), (7.25, 7), (0.2, 0), (30.9, 31), (16.5001, 17), (16.4999, 16)])
def test_search_keeps_the_nearer_code(zero_at, expected):
    code, error, seen = search(linear_curve(zero_at), log=lambda _: None)
    assert code == expected
    assert error == pytest.approx(0.002 * (zero_at - expected))
    assert abs(error) <= 0.001 + 1e-12


def test_search_measures_at_most_seven_codes():
    calls = []

    def measure(code):
        calls.append(code)
        return 0.002 * (12.4 - code)

    code, _, _ = search(measure, log=lambda _: None)
    assert code == 12
    assert len(calls) == len(set(calls)) <= 7
    assert calls[0] == 16


def test_search_follows_a_bent_curve():
    # Gain error falls faster at high codes, as a series trim network does
    code, error, _ = search(lambda code: 0.0155 - 0.0019 * code - 0.00002 * code * code, log=lambda _: None)
    best = min(range(32), key=lambda trial: abs(0.0155 - 0.0019 * trial - 0.00002 * trial * trial))
    assert code == best


def test_search_stops_on_a_broken_measurement():
    with pytest.raises(ValueError, match="not a number"):
        search(lambda code: math.nan, log=lambda _: None)


def test_step_error_known_answers():
    assert step_error([0.26], [-0.24], 0.5) == pytest.approx(0)
    assert step_error([0.27, 0.25], [-0.25, -0.25], 0.5) == pytest.approx(0.02)
    assert step_error([0.25], [-0.25], 0.25) == pytest.approx(1.0)


@pytest.mark.parametrize("high, low", [([-0.24], [0.26]), ([0.26, 0.25], [-0.24]), ([], []), ([math.nan], [-0.25])])
def test_step_error_refuses_swapped_or_missing_outputs(high, low):
    with pytest.raises(ValueError):
        step_error(high, low, 0.5)


def test_gain_error_from_known_input_change():
    assert gain_error(-0.1608, 0.1608, -0.01, 0.01, 16) == pytest.approx(0.005)
    assert gain_error(-0.16, 0.16, -0.02, 0.02, 16) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        gain_error(-0.16, 0.16, 0.01, -0.01, 16)
    with pytest.raises(ValueError):
        gain_error(math.nan, 0.16, -0.01, 0.01, 16)


def test_span_known_answer_and_order():
    assert span(16.4, 15.6) == pytest.approx(0.025)
    with pytest.raises(ValueError):
        span(15.6, 16.4)


def test_search_does_not_measure_known_codes_again():
    calls = []

    def measure(code):
        calls.append(code)
        return 0.002 * (7.75 - code)

    code, _, seen = search(measure, log=lambda _: None, known={0: 0.0155, 31: -0.04650})
    assert code == 8
    assert 0 not in calls and 31 not in calls
    assert seen[0] == 0.0155


def trim_errors(steps):
    """Gain errors by code that fall from +3% by the given steps, 0.19% where none is given."""
    errors, value = {0: 0.03}, 0.03
    for code in range(1, 32):
        value -= steps.get(code, 0.0019)
        errors[code] = value
    return errors


@pytest.mark.parametrize("steps, expected", [
    ({1: 0.0023, 31: 0.0021}, 0.0023),
    ({1: 0.0021, 31: 0.0023}, 0.0023),
    ({16: -0.0026, 31: 0.0021}, 0.0026),
])
def test_largest_step_at_either_end_or_rising(steps, expected):
    assert largest_step(trim_errors(steps)) == pytest.approx(expected)


def test_largest_step_over_part_of_the_range():
    errors = trim_errors({16: 0.0022})
    assert largest_step({code: errors[code] for code in (15, 16, 17)}) == pytest.approx(0.0022)
    assert largest_step({code: errors[code] for code in (16, 17)}) == pytest.approx(0.0019)


@pytest.mark.parametrize("errors", [
    {16: 0.001},
    {},
    {15: 0.002, 17: -0.002},
    {code: value for code, value in trim_errors({}).items() if code != 30},
    {31: -0.03, 32: -0.032},
    {**trim_errors({}), 7: math.nan},
    {**trim_errors({}), 0: math.inf},
])
def test_largest_step_refuses_a_gap_or_a_broken_error(errors):
    with pytest.raises(ValueError):
        largest_step(errors)
