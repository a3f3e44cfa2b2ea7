"""Tester's gain trim"""

import math

BITS = 5

# Gain error change a code near mid code at tt, which steers only the first guess
STEP = 0.0023


def step_error(high_code_outputs, low_code_outputs, ideal_step):
    """Relative error of the mean residue step across coarse transitions.

    At each transition the same input is amplified with the coarse code below
    (high residue) and above (low residue); the step is their difference.
    """
    if len(high_code_outputs) != len(low_code_outputs) or not high_code_outputs:
        raise ValueError("each transition needs an output with both coarse codes")
    steps = [high - low for high, low in zip(high_code_outputs, low_code_outputs)]
    if not all(math.isfinite(step) for step in steps):
        raise ValueError("a residue is not a number")
    if any(step <= 0 for step in steps):
        raise ValueError("a residue step has the wrong sign; the coarse codes are swapped")
    if ideal_step <= 0:
        raise ValueError("the ideal step must be positive")
    return sum(steps) / len(steps) / ideal_step - 1


def gain_error(output_low, output_high, input_low, input_high, gain):
    """Relative error of the gain from a known input change at one coarse code."""
    values = (output_low, output_high, input_low, input_high)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("an input or output is not a number")
    if input_high <= input_low:
        raise ValueError("the input change must be positive")
    return (output_high - output_low) / (input_high - input_low) / gain - 1


def search(measure, log=print, known=None):
    """Trim code whose gain error is nearest zero.

    measure(code) gives the signed gain error at that code, and the gain
    falls as the code rises. Five decisions on its sign, then the
    neighbouring code, keeping the nearer. Each code is measured once, and
    codes already in known are not measured again.
    """
    known = dict(known or {})

    def error_at(code):
        if code not in known:
            value = measure(code)
            if not math.isfinite(value):
                raise ValueError(f"the gain error at trim code {code} is not a number")
            known[code] = value
            log(f"trim code {code:2d}: gain error {100 * value:+.4f} %")
        return known[code]

    # Decide bits, MSB first
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if error_at(trial) > 0:
            code = trial

    # Compare with the neighbour
    neighbour = code + 1 if error_at(code) > 0 else code - 1
    if 0 <= neighbour < 1 << BITS and abs(error_at(neighbour)) < abs(error_at(code)):
        code = neighbour
    return code, known[code], dict(sorted(known.items()))


def interpolated_search(measure, log=print, known=None):
    """Trim code whose gain error is nearest zero, from a first guess and a walk to the sign change.

    measure(code) gives the signed gain error at that code, and the gain falls as the code rises.
    The trim bits add their capacitors to the feedback through node T, so the inverse of the gain
    is close to linear in the code. The first guess interpolates it between two codes on either
    side of zero: the known codes nearest zero, or else code 16 and the code that the error at 16
    and a typical step (STEP) point to. Where those two lie on one side, the guess steps from the
    nearer by the typical step instead, because the step at the MSB can be a fraction of the
    others. From the guess the search steps one code at a time until the error changes sign, and
    keeps the nearer of the two codes, the lower one where they tie. A poor guess costs more
    measurements and never changes the code.

    Wherever the error changes sign at most once, from positive, as the code rises, the result is
    the code that search() returns from the same measurements: the last code with a positive
    error, or the next code where that one is nearer zero, and code 0 where none is positive. Each
    code is measured once, and codes already in known are not measured again.
    """
    known = dict(known or {})
    last = (1 << BITS) - 1
    for code, value in known.items():
        _check_error(code, value)

    def error_at(code):
        if code not in known:
            value = measure(code)
            _check_error(code, value)
            known[code] = value
            log(f"trim code {code:2d}: gain error {100 * value:+.4f} %")
        return known[code]

    # Guess from two codes, a known pair across zero where there is one
    below = [code for code in known if known[code] > 0]
    above = [code for code in known if known[code] <= 0 and below and code > max(below)]
    if below and above:
        pair = (max(below), min(above))
    else:
        second = min(max(16 + math.floor(error_at(16) / STEP + 0.5), 0), last)
        if second == 16:
            second = 17 if error_at(16) > 0 else 15
        pair = (16, second)
    if (error_at(pair[0]) > 0) != (error_at(pair[1]) > 0):
        guess = _crossing(*pair, known[pair[0]], known[pair[1]])
    else:
        nearer = min(pair, key=lambda code: abs(known[code]))
        guess = nearer + known[nearer] / STEP
    code = min(max(math.floor(guess + 0.5), 0), last)

    # Walk to the last code with a positive error
    if error_at(code) > 0:
        while code < last and error_at(code + 1) > 0:
            code += 1
    else:
        while code > 0 and error_at(code - 1) <= 0:
            code -= 1
        if code == 0:
            return 0, known[0], dict(sorted(known.items()))
        code -= 1

    # Keep the nearer of the two codes across zero
    if code < last and abs(error_at(code + 1)) < abs(error_at(code)):
        code += 1
    return code, known[code], dict(sorted(known.items()))


def _check_error(code, value):
    if not math.isfinite(value):
        raise ValueError(f"the gain error at trim code {code} is not a number")
    if value <= -1:
        raise ValueError(f"the gain error at trim code {code} is {100 * value:.1f} %, so the gain is not positive")


def _crossing(low_code, high_code, low_error, high_error):
    """Code at which the inverse gain, taken as linear in the code, meets its ideal."""
    low_inverse, high_inverse = 1 / (1 + low_error), 1 / (1 + high_error)
    if high_inverse == low_inverse:
        return float(low_code)
    return low_code + (high_code - low_code) * (1 - low_inverse) / (high_inverse - low_inverse)


def largest_step(errors):
    """Largest change of gain error between adjacent trim codes, from a dict of gain errors by code."""
    codes = sorted(errors)
    if len(codes) < 2:
        raise ValueError("a step needs the gain errors at two adjacent trim codes")
    if not all(isinstance(code, int) and 0 <= code < 1 << BITS for code in codes):
        raise ValueError(f"a trim code is not one of 0 to {(1 << BITS) - 1}")
    missing = sorted(set(range(codes[0], codes[-1] + 1)) - set(codes))
    if missing:
        raise ValueError(f"no gain error at trim code {missing[0]}, between codes {codes[0]} and {codes[-1]}")
    if not all(math.isfinite(errors[code]) for code in codes):
        raise ValueError("a gain error is not a number")
    return max(abs(errors[code + 1] - errors[code]) for code in codes[:-1])


def span(gain_at_low_code, gain_at_high_code):
    """Trim reach (Gmax - Gmin) / (Gmax + Gmin)."""
    if not (math.isfinite(gain_at_low_code) and math.isfinite(gain_at_high_code)):
        raise ValueError("a gain is not a number")
    if gain_at_low_code <= gain_at_high_code:
        raise ValueError("the gain must fall as the trim code rises")
    return (gain_at_low_code - gain_at_high_code) / (gain_at_low_code + gain_at_high_code)
