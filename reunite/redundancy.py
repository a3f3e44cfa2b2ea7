"""Redundancy bench: residue at the coarse comparator's own trip point"""

import math

from . import mdac, spice

SEARCH = 0.012
STEPS = 7
ASIDE = 0.2e-3

# Latch difference per volt of input at tt, which steers only the first guess
LATCH_GAIN = 5.0


def trip_point(decide, low=-SEARCH, high=SEARCH, steps=STEPS, gain=LATCH_GAIN, log=print):
    """Input at which the decision turns from 0 to 1, as the middle of one cell of a bisection's grid.

    decide(vin) gives the decision and the latch's early difference, which rises through zero near
    the trip point. The grid splits low..high into 2**steps cells, and the search keeps the
    highest grid point that decided 0 and the lowest that decided 1. It starts at mid range, and
    takes the next grid point from a line through the differences measured nearest zero, or from a
    typical gain while it has only one, held inside the bracket. The latch's mismatch can put the
    zero of the difference a few cells from the trip point, and the bracket then closes one cell
    at a time.

    Wherever the decision turns once over the grid, this is the input that a bisection of the same
    steps inside low..high returns, from decisions at the same inputs. A poor guess costs more
    decisions and never moves the result. A trip point in a cell at either end of the range
    raises, as the bisection's would.
    """
    count = 2 ** steps
    width = (high - low) / count
    seen = {}
    bracket = [0, count]

    def grid(index):
        # Halve as the bisection does, so that every input and the result are its own to the last bit
        lower, upper, start, end = low, high, 0, count
        while start != index and end != index:
            middle = (lower + upper) / 2
            if index < (start + end) // 2:
                upper, end = middle, (start + end) // 2
            else:
                lower, start = middle, (start + end) // 2
        return lower if start == index else upper

    def probe(index):
        vin = grid(index)
        value, level = decide(vin)
        if value not in (0, 1):
            raise ValueError(f"the decision at {vin * 1e3:+.4f} mV is {value}, not 0 or 1")
        if not math.isfinite(level):
            raise ValueError(f"the latch difference at {vin * 1e3:+.4f} mV is not a number")
        seen[index] = level
        bracket[value] = index
        log(f"input {vin * 1e3:+.4f} mV: decision {value}, latch {level * 1e3:+.3f} mV")

    # Close the bracket from guesses on the latch difference
    probe(count // 2)
    while bracket[1] - bracket[0] > 1:
        nearest = sorted(seen, key=lambda index: abs(seen[index]))
        if len(nearest) == 1:
            guess = nearest[0] - seen[nearest[0]] / (gain * width)
        else:
            first, second = nearest[:2]
            guess = first
            if seen[first] != seen[second]:
                guess = first + (second - first) * seen[first] / (seen[first] - seen[second])
        probe(min(max(math.floor(guess + 0.5), bracket[0] + 1), bracket[1] - 1))

    cell = bracket[0]
    if cell in (0, count - 1):
        raise ValueError(f"the decision does not turn from 0 to 1 between {low * 1e3:+.1f} and {high * 1e3:+.1f} mV")
    return (grid(cell) + grid(cell + 1)) / 2


def latch_level(stage):
    """Latch difference LP - LN of the coarse comparator as its common mode rises through 0.1 V after the strobe."""
    strobe = mdac.START + mdac.TRACK + 5e-9
    stage.session.command("let common = v(xccmp.lp) + v(xccmp.ln)")
    stage.session.command("let spread = v(xccmp.lp) - v(xccmp.ln)")
    found = spice.values(stage.session.command(f"meas tran level find spread when common=0.2 rise=1 td={strobe:.6g}"))
    if "level" not in found:
        raise spice.SimulationError(f"{stage.session.name}: the latch's common mode never rose")
    return found["level"]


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
            return stage.decision(0), latch_level(stage)

        trip = trip_point(decide, log=lambda line: print(line, flush=True))

    # Residue just below the trip point with code 15, then just above it with code 16, in one run
    # The residues need only the usual tolerance, so it is relaxed for this run.
    conversions = [(trip - ASIDE, 15), (trip + ASIDE, 16)]
    with mdac.Stage(setup, conversions, "redundancy_residue", comparator=True, code_set=settle) as stage:
        stage.set_tolerance(1e-3)
        below, above = stage.residues(16)
    print(f"residues {below:+.4f} V (code 15) and {above:+.4f} V (code 16)", flush=True)
    print(f"trip_mv = {trip * 1e3:.4f}")
    print(f"residue_peak_v = {residue_peak(below, above):.4f}")


if __name__ == "__main__":
    spice.bench_entry(main, "redundancy")
