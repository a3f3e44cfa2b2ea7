"""Trim bench: reach and steps of the gain trim, and the tester's search"""

import math

from . import mdac, spice, trim

SWING = 0.0125
CODE = 16
RELTOL = 1e-4
SEARCH_RELTOL = 1e-3
BIT_CODES = [0] + [1 << bit for bit in range(trim.BITS)]


def conversions():
    """Two inputs at one coarse code, each 12.5 mV from its centre, so that the outputs sit near +-0.2 V."""
    centre = (CODE - 15.5) * mdac.COARSE_LSB
    return [(centre - SWING, CODE), (centre + SWING, CODE)]


def gain_meter(stage):
    """Gain error at a trim code, from the known input change at a fixed coarse code."""
    (low_in, _), (high_in, _) = stage.conversions

    def measure(code):
        low_out, high_out = stage.residues(code)
        return trim.gain_error(low_out, high_out, low_in, high_in, mdac.GAIN)

    return measure


def tester_search(stage, log=print):
    """Run the search, and return the code, its gain error and every error measured.

    The decisions run at reltol 1e-3, which takes less than half the time of 1e-4. At tt it moved
    the gain errors of codes 0, 8, 16, 24 and 31 by 0.003 to 0.004 %, far inside a trim step.
    """
    stage.set_tolerance(SEARCH_RELTOL)
    return trim.interpolated_search(gain_meter(stage), log=log)


def predicted_errors(measured, gain=mdac.GAIN):
    """Gain error at every code from those at code 0 and at each bit alone.

    The trim bits add their capacitors to the feedback through node T, so the
    inverse of the gain is a sum of one term a bit.
    """
    missing = [code for code in BIT_CODES if code not in measured]
    if missing:
        raise ValueError(f"no gain error at trim code {missing[0]}")
    if not all(math.isfinite(measured[code]) and measured[code] > -1 for code in BIT_CODES):
        raise ValueError("a gain error is not a number")
    inverse = {code: 1 / (gain * (1 + measured[code])) for code in BIT_CODES}
    weights = [inverse[1 << bit] - inverse[0] for bit in range(trim.BITS)]
    result = {}
    for code in range(1 << trim.BITS):
        total = inverse[0] + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        result[code] = 1 / (gain * total) - 1
    return result


def main():
    setup = spice.Setup()
    print(f"trim bench at {setup.corner}, sample {setup.seed or 'nominal'}", flush=True)
    with mdac.Stage(setup, conversions(), "trim") as stage:
        stage.set_tolerance(RELTOL)
        measure = gain_meter(stage)

        # Reach and every step at the corners; a mismatch sample only serves the search
        known = {}
        if not setup.seed:
            for code in BIT_CODES + [31]:
                known[code] = measure(code)
                print(f"trim code {code:2d}: gain {mdac.GAIN * (1 + known[code]):.5f}", flush=True)
            predicted = predicted_errors(known)
            for code in range(1, 1 << trim.BITS):
                step = 100 * (predicted[code - 1] - predicted[code])
                print(f"trim code {code:2d}: gain {mdac.GAIN * (1 + predicted[code]):.5f} from the bit weights,"
                      f" step {step:.4f} %", flush=True)
            print(f"code 31 from the bit weights {mdac.GAIN * (1 + predicted[31]):.5f},"
                  f" measured {mdac.GAIN * (1 + known[31]):.5f}", flush=True)
            print(f"gain_low = {mdac.GAIN * (1 + known[31]):.6g}")
            print(f"gain_high = {mdac.GAIN * (1 + known[0]):.6g}")
            print(f"span_pct = {100 * trim.span(mdac.GAIN * (1 + known[0]), mdac.GAIN * (1 + known[31])):.4f}")
            print(f"step_max_pct = {100 * trim.largest_step(predicted):.4f}")

        # Search at the looser tolerance, then measure the chosen code at the figures' own
        stage.set_tolerance(SEARCH_RELTOL)
        code, error, _ = trim.interpolated_search(measure, log=lambda line: print(line, flush=True), known=known)
        if code not in known:
            stage.set_tolerance(RELTOL)
            error = measure(code)
            print(f"trim code {code:2d}: gain error {100 * error:+.4f} % at reltol {RELTOL:g}", flush=True)
    print(f"trim_code = {code}")
    print(f"gain_error_pct = {100 * abs(error):.4f}")


if __name__ == "__main__":
    spice.bench_entry(main, "trim")
