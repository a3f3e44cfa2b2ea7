# ctrl: reset held from time zero is not seen in d_cosim

## What was seen

In the first run of the whole converter (tt, three DC levels), the first conversion tracked for one clock cycle instead of two and every later phase came one cycle earlier than the clock count from reset said. The codes were still right, because the pipeline kept its own order.

## Cause

The bench held RST_N low from the operating point and released it at 10 ns. The logic's registers reset on `negedge RST_N`, an event, and a level that is low from time zero has no falling edge, so the model never reset. Its counter started from Verilator's initial value 0 instead of the reset value 9, and the first clock edge moved it to cycle 1.

## Fix

The converter benches start RST_N high and pulse it low from 2 ns to 10 ns, as a power-on reset from the microcontroller does. The logic's own reset test in Icarus must also apply a falling edge.

## Run

Plain ngspice, `build/int/run2/conv_try.sp`, tt; C_TOP and DRDY edges read from its waveform table.
