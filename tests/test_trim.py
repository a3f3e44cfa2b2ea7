"""Tester's gain trim"""

import math

import numpy as np
import pytest

from reunite.trim import gain_error, interpolated_search, largest_step, search, span, step_error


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


def binary_curve(zero_at, unit=0.0021, bit_errors=(0, 0, 0, 0, 0)):
    """Gain errors of a binary trim whose inverse gain adds a term a bit, zero near zero_at."""
    def error(code):
        inverse = 1 - unit * zero_at + sum(unit * (1 << bit) * (1 + bit_errors[bit])
                                           for bit in range(5) if code >> bit & 1)
        return 1 / inverse - 1
    return error


def counted(curve):
    calls = []

    def measure(code):
        calls.append(code)
        return curve(code)
    return measure, calls


CURVES = {
    "linear, crossing low in a step": linear_curve(7.25),
    "linear, crossing high in a step": linear_curve(7.75),
    "linear, zero on a code": linear_curve(12.0),
    "tie between two codes": linear_curve(20.5),
    "end code 0, every error negative": linear_curve(-3.0),
    "end code 0, only code 0 positive": linear_curve(0.4),
    "end code 31, every error positive": linear_curve(35.0),
    "end code 31, crossing after 30": linear_curve(30.7),
    "zero over five codes": lambda code: 0.002 * (max(9.6 - code, 0) + min(14 - code, 0)),
    "zero over five codes above the guess": lambda code: 0.002 * max(18.5 - code, 0) - 0.05 * max(code - 23, 0),
    "bent": lambda code: 0.0155 - 0.0019 * code - 0.00002 * code * code,
    "binary, crossing at 13.4": binary_curve(13.4),
    "binary, wide MSB": binary_curve(15.6, bit_errors=(0, 0, 0, 0, 0.08)),
    "binary, narrow MSB": binary_curve(16.3, bit_errors=(0, 0, 0, 0, -0.08)),
    "binary, uneven bits": binary_curve(9.5, bit_errors=(0.3, -0.2, 0.15, -0.1, 0.05)),
}


@pytest.mark.parametrize("curve", CURVES.values(), ids=CURVES.keys())
def test_interpolated_search_picks_the_bisection_code(curve):
    expected = search(curve, log=lambda _: None)
    measure, calls = counted(curve)
    found = interpolated_search(measure, log=lambda _: None)
    assert found[:2] == expected[:2]
    assert len(calls) == len(set(calls))


@pytest.mark.parametrize("curve", CURVES.values(), ids=CURVES.keys())
def test_interpolated_search_picks_the_bisection_code_from_the_corner_codes(curve):
    # The corners know codes 0, 1, 2, 4, 8, 16 and 31 at the tighter tolerance, a little off the search's own
    known = {code: curve(code) + 3e-5 for code in (0, 1, 2, 4, 8, 16, 31)}
    expected = search(curve, log=lambda _: None, known=known)
    measure, calls = counted(curve)
    found = interpolated_search(measure, log=lambda _: None, known=known)
    assert found[:2] == expected[:2]
    assert not set(calls) & set(known)


def test_interpolated_search_agrees_on_random_falling_curves():
    random = np.random.default_rng(7)
    for _ in range(300):
        steps = random.uniform(0, 0.004, 31) * (random.uniform(size=31) > 0.1)
        errors = random.uniform(-0.02, 0.08) - np.concatenate([[0], np.cumsum(steps)])
        curve = dict(enumerate(errors.tolist()))
        known = {code: curve[code] for code in (0, 1, 2, 4, 8, 16, 31)} if random.uniform() < 0.5 else None
        assert interpolated_search(curve.get, log=lambda _: None, known=known)[:2] == \
            search(curve.get, log=lambda _: None, known=known)[:2]


@pytest.mark.parametrize("zero_at, most", [(0.3, 4), (3.3, 4), (7.75, 4), (12.5001, 3), (16.2, 2), (18.9, 3), (22.49, 3),
                                           (30.8, 3)])
def test_interpolated_search_measures_few_codes_on_a_straight_inverse_gain(zero_at, most):
    curve = binary_curve(zero_at)
    measure, calls = counted(curve)
    code, _, _ = interpolated_search(measure, log=lambda _: None)
    assert code == round(zero_at)
    assert calls[0] == 16
    assert len(calls) <= most


def test_interpolated_search_from_a_known_pair_measures_the_two_codes_across_zero():
    curve = binary_curve(12.3)
    known = {code: curve(code) for code in (0, 1, 2, 4, 8, 16, 31)}
    measure, calls = counted(curve)
    code, _, _ = interpolated_search(measure, log=lambda _: None, known=known)
    assert code == 12
    assert sorted(calls) == [12, 13]


def flat_then_steep(code):
    return 0.00155 - 0.0001 * code if code < 16 else -0.02 - 0.002 * (code - 16)


def steep_then_flat(code):
    return 0.02 - 0.002 * (code - 16) if code <= 16 else -0.0001 * (code - 16)


# A straight inverse gain through code 16 and the code that the typical step points to misses
# the crossing of a curve that bends there, so the walk approaches it from below in one case
# and from above in the other
@pytest.mark.parametrize("curve, expected, walk", [
    (flat_then_steep, 15, [16, 7, 8, 9, 10, 11, 12, 13, 14, 15]),
    (steep_then_flat, 17, [16, 25, 24, 23, 22, 21, 20, 19, 18, 17]),
], ids=["walk up", "walk down"])
def test_interpolated_search_walks_from_either_side(curve, expected, walk):
    measure, calls = counted(curve)
    code, _, _ = interpolated_search(measure, log=lambda _: None)
    assert (code, calls) == (expected, walk)
    assert code == search(curve, log=lambda _: None)[0]


# Gain errors at 27 C of the staircase's search at ss_cold, where the MSB step is a sixth of the others
SMALL_MSB_STEP = {12: 0.006951, 13: 0.003754, 14: 0.001434, 15: -0.001341, 16: -0.001745, 17: -0.0042}


def test_interpolated_search_steps_by_the_typical_step_where_the_first_pair_stays_on_one_side():
    measure, calls = counted(lambda code: SMALL_MSB_STEP.get(code, 0.03 - 0.0025 * code))
    code, error, _ = interpolated_search(measure, log=lambda _: None)
    assert (code, error) == (15, -0.001341)
    assert calls == [16, 15, 14]


@pytest.mark.parametrize("garbled", [math.nan, math.inf, -math.inf, -1.0, -2.0])
def test_interpolated_search_stops_on_a_garbled_measurement(garbled):
    curve = linear_curve(11.3)
    with pytest.raises(ValueError):
        interpolated_search(lambda code: garbled if code == 16 else curve(code), log=lambda _: None)
    with pytest.raises(ValueError):
        interpolated_search(lambda code: garbled if code != 16 else curve(code), log=lambda _: None)
    with pytest.raises(ValueError):
        interpolated_search(curve, log=lambda _: None, known={4: garbled})
