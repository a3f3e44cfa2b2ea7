"""Trim bench: reach of the gain trim and the tester's search"""

from . import mdac, spice, trim

SWING = 0.0125
CODE = 16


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
    """Run the search, and return the code, its gain error and every error measured."""
    return trim.search(gain_meter(stage), log=log)


def main():
    setup = spice.Setup()
    print(f"trim bench at {setup.corner}, sample {setup.seed or 'nominal'}", flush=True)
    with mdac.Stage(setup, conversions(), "trim") as stage:
        measure = gain_meter(stage)

        # Take the reach at the corners; a mismatch sample only serves the search
        known, reach = {}, None
        if not setup.seed:
            known = {code: measure(code) for code in (0, 31)}
            for code, error in known.items():
                print(f"trim code {code:2d}: gain {mdac.GAIN * (1 + error):.4f}", flush=True)
            reach = trim.span(mdac.GAIN * (1 + known[0]), mdac.GAIN * (1 + known[31]))

        code, error, seen = trim.search(measure, log=lambda line: print(line, flush=True), known=known)
    neighbours = [other for other in (code - 1, code + 1) if other in seen]
    step = max(abs(seen[code] - seen[other]) for other in neighbours) if neighbours else float("nan")
    print(f"trim_code = {code}")
    print(f"gain_mid = {mdac.GAIN * (1 + seen[16]):.6g}")
    if reach is not None:
        print(f"span_pct = {100 * reach:.4f}")
    print(f"step_pct = {100 * step:.4f}")
    print(f"gain_error_pct = {100 * abs(error):.4f}")


if __name__ == "__main__":
    spice.bench_entry(main, "trim")
