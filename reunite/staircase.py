"""Staircase bench: trim at 27 C, then the whole converter on ten DC levels"""

import numpy as np

from . import converter, linearity, mdac, model, model_bench, spice, trim_bench

LEVELS = [float(level) for level in np.linspace(-0.45, 0.45, 10) + 0.0004]
WARM_UP = 0.0


def code_error_lsb(codes):
    """Worst code error of the staircase, in LSB."""
    if len(codes) != len(LEVELS):
        raise ValueError(f"{len(codes)} codes where {len(LEVELS)} levels are due")
    return linearity.code_error(LEVELS, codes)


def without_warm_up(codes):
    """The model's codes of the ten levels, leaving out its warm-up conversion."""
    if len(codes) != len(LEVELS) + 1:
        raise ValueError(f"{len(codes)} model codes where the warm-up and {len(LEVELS)} levels are due")
    return list(codes[1:])


def main():
    setup = spice.Setup()
    print(f"staircase bench at {setup.corner}", flush=True)

    # Find the trim code on the MDAC alone at 27 C and 1.8 V
    with mdac.Stage(setup, trim_bench.conversions(), "staircase_trim", temp=27, vdd=1.8) as stage:
        code, error, _ = trim_bench.tester_search(stage, log=lambda line: print(line, flush=True))
    print(f"trim code {code} at 27 C, gain error {100 * error:+.4f} %", flush=True)

    # Convert the staircase with that code, the first level straight after reset
    codes, _ = converter.convert(setup, LEVELS, code, "staircase")
    for level, output in zip(LEVELS, codes):
        print(f"input {level:+.4f} V: code {output}", flush=True)

    # Convert the same levels on the model, with terms from the MDAC at this corner and code
    # The model keeps its warm-up conversion, which costs nothing and keeps its noise draws in order.
    params = model_bench.dc_parameters(setup, code)
    folder = setup.folder / "model"
    model.build(folder)
    model_codes = without_warm_up(model.convert(params, [WARM_UP] + LEVELS, code, folder, seed=int(setup.seed or 1)))
    for level, output, expected in zip(LEVELS, model_codes, codes):
        print(f"input {level:+.4f} V: model code {output}, transistors {expected}", flush=True)
    print(f"model code error {code_error_lsb(model_codes):.4f} LSB", flush=True)
    print(f"trim_code = {code}")
    print(f"code_error_lsb = {code_error_lsb(codes):.4f}")
    print(f"level_difference_lsb = {linearity.largest_difference(LEVELS, model_codes, codes):.4f}")
    print(f"agreement_lsb = {linearity.agreement(LEVELS, model_codes, codes):.4f}")


if __name__ == "__main__":
    spice.bench_entry(main, "staircase")
