# Simulation: netlist expansion grows with the square of the FET count

## What was seen

A staircase run of the whole converter took 39 minutes on one thread, and a deck with about 1,300 FETs spent about 60 s before its first time step, most of it before the operating point.

## Cause

ngspice expands each of the kit's MOSFET subcircuits with its mismatch parameters, and that step is quadratic in the number of FET instances. Decks of plain nfets took 8 s for 500 instances, 55 s for 1,200 and 96 s for 2,000, against about 0.5 s for 1,000 MIM instances. The cost per time step also grows with the device count. Kit delay cells and the _8 drive strengths in phase_gen and the buffers on the d_cosim bridges made up 60% of the converter's FETs.

## Fix

phase_gen went from 524 to 98 FETs (each delay one inverter on a MIM cap, the phase drivers two-transistor inverters), the control wrapper from 276 to 92 (one inverter on each bridge, the d_cosim vectors inverted), and the CDAC bit decoders from 20 to 12 FETs a cap. The converter holds 713 FETs, the power bench runs in 4 min 52 s instead of 12 min 55 s, and a staircase corner in about 14 core minutes. Searches (trim, redundancy) keep one ngspice session in pipe mode, so the circuit is parsed once for all their runs.

## Run

Plain ngspice decks of the kit's nfet in build/int/scale (500, 1,000 and 2,000 instances, parse only); the power bench at tt before and after.
