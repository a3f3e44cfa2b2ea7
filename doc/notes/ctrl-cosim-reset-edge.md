# ctrl: Verilator model never reset

## What was seen

In the first ngspice run with the d_cosim model, with RST_N low from time 0 and the clock starting after its release, coarse tracking lasted one cycle instead of two and the first conversion was one cycle short. The phase counter had started at 0, not at its reset value 9.

## Cause

A Verilator model starts with every input at 0 and acts only on changes. RST_N was low from time 0, so the model saw no falling edge on it, and the asynchronous reset branch never ran. The registers kept Verilator's zero start values. Inverting reset across the boundary did not help either, because the model's first evaluation already sees the input as set by ngspice and takes that as its starting value.

## Fix

The `cosim` target passes `--x-initial-edge` to Verilator, so the first evaluation treats a signal's move from its unknown start value as an edge. A reset held low from time 0 then runs the reset branch.

## Run

A digital-only deck (RST_N low until 50 ns, clock from 62.5 ns) showed F_SMP_I and M_LS_I high from time 0, as reset sets them, C_SMP_I high from 75 ns to 112.5 ns, and the next cycle 0 at 312.5 ns. Without the option the same deck gave C_SMP_I high for 12.5 ns only and a nine-cycle first conversion.
