"""Code error against a best-fit line"""

import math

import numpy as np

import pytest

from reunite import staircase
from reunite.linearity import agreement, code_error, fit_errors

LEVELS = [-0.45 + 0.1 * k for k in range(10)]


def ideal(level):
    return 512 + 1024 * level


def residuals_by_hand(levels, codes):
    count = len(levels)
    mean_level = sum(levels) / count
    mean_code = sum(codes) / count
    spread = sum((level - mean_level) ** 2 for level in levels)
    slope = sum((level - mean_level) * (code - mean_code) for level, code in zip(levels, codes)) / spread
    return [code - mean_code - slope * (level - mean_level) for level, code in zip(levels, codes)]


def test_straight_line_has_no_error():
    codes = [ideal(level) + 3.0 for level in LEVELS]
    assert code_error(LEVELS, codes) == pytest.approx(0, abs=1e-9)


def test_one_code_off_by_one_lsb():
    # The fit takes up the leverage share, 1/10 + 20.25/82.5 of the first point
    codes = [ideal(level) for level in LEVELS]
    codes[0] += 1
    expected = 1 - (0.1 + 20.25 / 82.5)
    assert code_error(LEVELS, codes) == pytest.approx(expected, rel=1e-6)
    codes[0] += 1
    assert code_error(LEVELS, codes) == pytest.approx(2 * expected, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.0, -1.5), (-1.5, 1.0)])
def test_worst_of_two_unequal_errors_in_both_orders(first, second):
    codes = [ideal(level) for level in LEVELS]
    codes[2] += first
    codes[7] += second
    by_hand = residuals_by_hand(LEVELS, codes)
    assert code_error(LEVELS, codes) == pytest.approx(max(map(abs, by_hand)), rel=1e-6)
    assert list(fit_errors(LEVELS, codes)) == pytest.approx(by_hand, abs=1e-9)


def test_gain_and_offset_are_removed():
    codes = [100 + 900 * level for level in LEVELS]
    codes[5] -= 1.2
    assert code_error(LEVELS, codes) == pytest.approx(max(map(abs, residuals_by_hand(LEVELS, codes))), rel=1e-6)


def test_falling_codes_are_refused():
    with pytest.raises(ValueError, match="fall"):
        code_error(LEVELS, [ideal(-level) for level in LEVELS])


@pytest.mark.parametrize("levels, codes", [
    (LEVELS, [ideal(level) for level in LEVELS[:-1]]),
    (LEVELS[:2], [0, 1]),
    (LEVELS, [math.nan] + [ideal(level) for level in LEVELS[1:]]),
    ([0.1] * 10, list(range(10))),
])
def test_missing_or_garbled_input_fails(levels, codes):
    with pytest.raises(ValueError):
        code_error(levels, codes)


def test_agreement_compares_worst_errors():
    model = [ideal(level) for level in LEVELS]
    circuit = list(model)
    model[3] += 1
    circuit[6] -= 2
    expected = abs(code_error(LEVELS, model) - code_error(LEVELS, circuit))
    assert agreement(LEVELS, model, circuit) == pytest.approx(expected)
    assert agreement(LEVELS, circuit, model) == pytest.approx(expected)
    assert expected > 0.5


def staircase_codes(offsets):
    """1000 LSB/V through the staircase levels plus the given offsets by level."""
    codes = [50 + 100 * k for k in range(len(staircase.LEVELS))]
    for index, offset in offsets.items():
        codes[index] += offset
    return codes


# Share of a lone error at the fifth level (0.05 V below the mean) that the fit leaves
FIFTH_LEVEL_SHARE = 1 - 1 / 10 - 0.05 ** 2 / 0.825


@pytest.mark.parametrize("offset", [-2, 2])
def test_staircase_figure_is_the_size_of_the_worst_error_of_either_sign(offset):
    codes = staircase_codes({4: offset})
    errors = fit_errors(staircase.LEVELS, codes)
    assert errors[4] == pytest.approx(offset * FIFTH_LEVEL_SHARE, rel=1e-6)
    assert staircase.code_error_lsb(codes) == pytest.approx(2 * FIFTH_LEVEL_SHARE, rel=1e-6)


def test_staircase_figure_picks_a_negative_worst_over_a_smaller_positive_error():
    # The fifth level's -2 LSB outweighs the eighth level's +1.5 LSB after the fit
    codes = staircase_codes({4: -2, 7: 1.5})
    errors = fit_errors(staircase.LEVELS, codes)
    assert errors[4] < 0 < errors[7] < -errors[4]
    assert staircase.code_error_lsb(codes) == pytest.approx(-errors[4], rel=1e-9)
    assert staircase.code_error_lsb(staircase_codes({4: 2, 7: -1.5})) == pytest.approx(-errors[4], rel=1e-9)


@pytest.mark.parametrize("codes", [
    staircase_codes({})[1:],
    [512] + staircase_codes({}),
    staircase_codes({3: math.nan}),
    staircase_codes({9: math.inf}),
    staircase_codes({})[:5] + [None] + staircase_codes({})[6:],
])
def test_staircase_figure_refuses_a_missing_or_garbled_code(codes):
    with pytest.raises(ValueError):
        staircase.code_error_lsb(codes)


@pytest.mark.parametrize("warm_up", [0, 1023, -4000])
def test_model_codes_leave_out_the_warm_up_code(warm_up):
    codes = staircase_codes({4: -2})
    assert staircase.without_warm_up([warm_up] + codes) == codes
    assert staircase.code_error_lsb(staircase.without_warm_up([warm_up] + codes)) == pytest.approx(
        2 * FIFTH_LEVEL_SHARE, rel=1e-6)


@pytest.mark.parametrize("codes", [staircase_codes({}), [512] + staircase_codes({}) + [950], []])
def test_model_codes_refuse_a_missing_or_extra_code(codes):
    with pytest.raises(ValueError):
        staircase.without_warm_up(codes)


def test_largest_difference_by_level():
    from reunite.linearity import largest_difference
    model = [ideal(level) for level in LEVELS]
    circuit = list(model)
    model[2] += 1
    circuit[2] += 1
    assert largest_difference(LEVELS, model, circuit) == pytest.approx(0, abs=1e-9)
    circuit[7] -= 2
    by_hand = np.max(np.abs(fit_errors(LEVELS, model) - fit_errors(LEVELS, circuit)))
    assert largest_difference(LEVELS, model, circuit) == pytest.approx(by_hand)
    assert largest_difference(LEVELS, circuit, model) == pytest.approx(by_hand)
    assert by_hand > 1.5


def test_largest_difference_sees_errors_that_agree_by_chance():
    from reunite.linearity import largest_difference
    model = [ideal(level) for level in LEVELS]
    circuit = list(model)
    model[1] += 1
    circuit[8] += 1
    assert agreement(LEVELS, model, circuit) == pytest.approx(0, abs=1e-9)
    assert largest_difference(LEVELS, model, circuit) > 0.5


def test_largest_difference_refuses_garbled_codes():
    from reunite.linearity import largest_difference
    model = [ideal(level) for level in LEVELS]
    with pytest.raises(ValueError):
        largest_difference(LEVELS, model[:-1], model)
    with pytest.raises(ValueError):
        largest_difference(LEVELS, model, model[:-1] + [float("nan")])

