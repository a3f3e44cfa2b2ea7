# Comparator trip point and simulator tolerance

## What was seen

On a schematic with no mismatch, the comparator bench gave an offset of -1.2 mV. Swapping both the inputs and the outputs of the comparator gave the same -1.2 mV, so the offset did not belong to the circuit. A sweep of static inputs at the default tolerance gave decisions that were not monotonic in the input at the 0.5 mV level.

## Cause

With the default reltol of 1e-3, ngspice accepts errors of about 2 mV on the 1.8 V preamplifier outputs, and the millivolt difference that the decision rests on is lost in them.

## Fix

The bench sets `.options reltol=1e-4`. The nominal offset is then below 0.05 mV at tt, ss_cold and ff_hot, and reltol=1e-5 moves it by less than 0.01 mV. Every deck that resolves a comparator decision at the millivolt level (redundancy, staircase, the trim search) needs the same tolerance.

## Runs

build/h2/dev/b_tol.sp at reltol 1e-3, 1e-4 and 1e-5, then `signoff sim signoff/reunite.toml comparator --corner tt --samples 0`.
