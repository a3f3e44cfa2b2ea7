# ctrl: Verilator model never reset

## What was seen

With the d_cosim model and RST_N low from time 0, coarse tracking lasted one clock cycle instead of two, and the first conversion was one cycle short. Every later phase came one cycle earlier than the clock count from reset said. This showed in a digital-only deck and again in the first run of the whole converter (tt, three DC levels), where the codes were still right because the pipeline kept its own order.

## Cause

The logic's registers reset on `negedge RST_N`, an event. A Verilator model starts with every input at 0 and acts only on changes, so a reset that is low from time 0 has no falling edge and the asynchronous reset branch never runs. The phase counter kept Verilator's start value 0 instead of its reset value 9, and the first clock edge moved it to cycle 1. Inverting reset across the boundary does not help, because the model's first evaluation already sees the input as ngspice sets it and takes that as its starting value.

## Fix

Two fixes are in place, and either one alone resets the model.

- The `cosim` target passes `--x-initial-edge` to Verilator, so the first evaluation treats a signal's move from its unknown start value as an edge. A reset held low from time 0 then runs the reset branch.
- The converter benches start RST_N high and pulse it low from 2 ns to 10 ns, as a power-on reset from the microcontroller does. The logic's own reset test in Icarus must also apply a falling edge.

## Run

A digital-only deck (RST_N low until 50 ns, clock from 62.5 ns) showed F_SMP_I and M_LS_I high from time 0, as reset sets them, C_SMP_I high from 75 ns to 112.5 ns, and the next cycle 0 at 312.5 ns. Without the option the same deck gave C_SMP_I high for 12.5 ns only and a nine-cycle first conversion. The whole-converter case was run in plain ngspice at tt (`build/int/run2/conv_try.sp`), with the C_TOP and DRDY edges read from its waveform table.
