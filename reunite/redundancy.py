"""Redundancy bench: residue at the coarse comparator's own trip point"""

import math

from . import mdac, spice

SEARCH = 0.012
STEPS = 7
ASIDE = 0.2e-3


def trip_point(decide, low=-SEARCH, high=SEARCH, steps=STEPS):
    """Input at which decide(vin) turns from 0 to 1, by bisection inside low..high."""
    start = (low, high)
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    if low == start[0] or high == start[1]:
        raise ValueError(f"the decision does not turn from 0 to 1 between {start[0] * 1e3:+.1f} and {start[1] * 1e3:+.1f} mV")
    return (low + high) / 2


def residue_peak(below, above):
    """Larger residue magnitude of the two sides of the trip point, in V."""
    if not (math.isfinite(below) and math.isfinite(above)):
        raise ValueError("a residue beside the trip point is not a number")
    return max(abs(below), abs(above))


def main():
    setup = spice.Setup()
    print(f"redundancy bench at {setup.corner}, sample {setup.seed or 'nominal'}", flush=True)

    # Trip point of the first coarse decision, which the ideal puts at 0 V
    # The code is set after the first strobe, so conversion 0 decides on the bare sample, then amplifies
    settle = mdac.TRACK + 5e-9 + mdac.STROBE + 5e-9
    with mdac.Stage(setup, [(None, 15), (None, 16)], "redundancy", comparator=True, code_set=settle) as stage:
        def decide(vin):
            stage.set_input(vin)
            decision = stage.decision(0)
            print(f"input {vin * 1e3:+.4f} mV: decision {decision}", flush=True)
            return decision

        trip = trip_point(decide)

        # Residue just below the trip point with code 15, just above it with code 16
        # The residues need only the usual tolerance, so it is relaxed after the search.
        stage.set_tolerance(1e-3)
        stage.set_input(trip - ASIDE)
        below = stage.residues(16, count=1)[0]
        stage.set_input(trip + ASIDE)
        above = stage.residues(16, count=2)[1]
    print(f"residues {below:+.4f} V (code 15) and {above:+.4f} V (code 16)", flush=True)
    print(f"trip_mv = {trip * 1e3:.4f}")
    print(f"residue_peak_v = {residue_peak(below, above):.4f}")


if __name__ == "__main__":
    spice.bench_entry(main, "redundancy")
