"""Residue bench: MDAC output across one coarse code and its redundancy"""

import math

import numpy as np

from . import linearity, mdac, spice

CODE = 16
SPAN = 0.028
POINTS = 9
# Sweep order in which every point follows one at least four points (about 0.45 V of residue) away
ORDER = [0, 5, 1, 6, 2, 7, 3, 8, 4]


def inputs():
    centre = (CODE - 15.5) * mdac.COARSE_LSB
    return [float(level) for level in centre + np.linspace(-SPAN, SPAN, POINTS)]


def memory_inputs():
    """The centre input after each end of the span: top end, centre, bottom end, centre."""
    centre = (CODE - 15.5) * mdac.COARSE_LSB
    return [centre + SPAN, centre, centre - SPAN, centre]


def conversions():
    """Memory inputs first, then the sweep, whose first point is the far end from the last centre."""
    levels = inputs()
    return [(level, CODE) for level in memory_inputs() + [levels[index] for index in ORDER]]


def line_error_pct(levels, outputs):
    """Largest distance of the residue from its best-fit line, in percent of the fine full scale."""
    return 100 * float(np.max(np.abs(linearity.fit_errors(levels, outputs)))) / mdac.FINE_FULL_SCALE


def memory_pct(previous, outputs):
    """Share of the previous residue that stays in the next one, in percent.

    previous holds two residues, and outputs the residues that one input gave after each of them.
    """
    values = [*previous, *outputs]
    if len(previous) != 2 or len(outputs) != 2:
        raise ValueError("memory needs two previous residues and two outputs")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("a residue is missing or not a number")
    if previous[0] == previous[1]:
        raise ValueError("the two previous residues are equal")
    return 100 * (outputs[0] - outputs[1]) / (previous[0] - previous[1])


def main():
    setup = spice.Setup()
    print(f"residue bench at {setup.corner}", flush=True)
    plan = conversions()
    with mdac.Stage(setup, plan, "residue") as stage:
        outputs = stage.residues(16)

    # Memory from the two centre conversions
    probes = len(memory_inputs())
    for (level, _), output in zip(plan[:probes], outputs[:probes]):
        print(f"memory input {level * 1e3:+8.3f} mV: residue {output:+.5f} V", flush=True)
    memory = memory_pct((outputs[0], outputs[2]), (outputs[1], outputs[3]))

    # Line through the sweep, in input order
    swept = sorted((level, output) for (level, _), output in zip(plan[probes:], outputs[probes:]))
    levels = [level for level, _ in swept]
    residues = [output for _, output in swept]
    for level, output in swept:
        print(f"input {level * 1e3:+8.3f} mV: residue {output:+.5f} V", flush=True)
    gain = float(np.polyfit(levels, residues, 1)[0])
    print(f"gain = {gain:.5f}")
    print(f"line_error_pct = {line_error_pct(levels, residues):.4f}")
    print(f"memory_pct = {memory:.4f}")


if __name__ == "__main__":
    spice.bench_entry(main, "residue")
