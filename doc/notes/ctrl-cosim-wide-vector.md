# ctrl: d_cosim output vector wider than 32 bits

## What was seen

With `ctrl_cosim` built by the stock `vlnggen`, C_SMP_I and C_TOP_I never left 0 while the outputs numbered 13 and above followed the phase counter. The run was a digital-only deck that clocked the model out of reset and turned the outputs back into voltages through a dac_bridge.

## Cause

The logic has 40 outputs, so Verilator holds the output vector in a 64-bit word. The shim that `vlnggen` compiles next to the model tests each output bit with `topp->name & (1 << i)`. That shift is done in a 32-bit `int`, so for bits 32 to 39 it is undefined, and on x86 it reads bits 0 to 7 instead. The first eight outputs (C_SMP_I, C_TOP_I, C_EN and C_UP4 to C_UP0) therefore copied the low DOUT bits and DRDY, which are 0 after reset. The input side has the same expression but only six bits, so it was not affected.

## Fix

The `cosim` target in the Makefile copies ngspice's `scripts/src` folder into `build/cosim/src`, widens the shift to `UINT64_C(1) << i` with `sed`, and points `vlnggen` at the copy through `sourcepath` in a local `.spiceinit`. The target fails if the stock pattern is missing after the edit or the widened one is not found, so a changed ngspice release stops the build instead of building an unpatched model. A single output vector is kept, because Verilator sorts ports by width and several vectors would come out in an order that the netlist cannot rely on.

## Run

The same deck with the rebuilt `build/cosim/ctrl_cosim.so` showed C_SMP_I and C_TOP_I high in cycles 0 and 1 and every other line unchanged.
