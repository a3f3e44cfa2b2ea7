"""Tester's gain trim"""

import math

BITS = 5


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
