"""Residue bench: MDAC output across one coarse code and its redundancy"""

import numpy as np

from . import linearity, mdac, spice

CODE = 16
SPAN = 0.028
POINTS = 9


def inputs():
    centre = (CODE - 15.5) * mdac.COARSE_LSB
    return [float(level) for level in centre + np.linspace(-SPAN, SPAN, POINTS)]


def line_error_pct(levels, outputs):
    """Largest distance of the residue from its best-fit line, in percent of the fine full scale."""
    return 100 * float(np.max(np.abs(linearity.fit_errors(levels, outputs)))) / mdac.FINE_FULL_SCALE


def main():
    setup = spice.Setup()
    print(f"residue bench at {setup.corner}", flush=True)
    levels = inputs()
    with mdac.Stage(setup, [(level, CODE) for level in levels], "residue") as stage:
        outputs = stage.residues(16)
    for level, output in zip(levels, outputs):
        print(f"input {level * 1e3:+8.3f} mV: residue {output:+.5f} V", flush=True)
    gain = float(np.polyfit(levels, outputs, 1)[0])
    print(f"gain = {gain:.5f}")
    print(f"line_error_pct = {line_error_pct(levels, outputs):.4f}")


if __name__ == "__main__":
    spice.bench_entry(main, "residue")
