# phase_gen: delay cell rejected by the ss models

## What was seen

The first `phase_gen`, built on chains of `sky130_fd_sc_hd__dlygate4sd3_1`, simulated at tt and ff but stopped at ss (1.71 V, -40 C and also 27 C) before the transient began. ngspice reported `Fatal: Dsub = -0.139631 is negative` and `Fatal: Pclm = -0.186547 is not positive` during BSIM4 parameter checking for the cell's `pfet_01v8_hvt` of W = 0.42 um, L = 0.5 um.

## Cause

The ss section of the kit's model library gives negative parameters for the model bin that holds that device size. Every cell with that transistor is unusable at ss_cold.

## Fix

The chains use `sky130_fd_sc_hd__clkdlybuf4s50_1`, whose long-channel devices fall in other bins. It gives a step of 0.35 ns at tt, 0.47 ns at ss_cold and 0.28 ns at ff_hot, against 0.39 ns for the rejected cell at tt, and the chains were lengthened to keep about 1 ns between the phase edges.

The chains were later replaced by single delay stages, each a `sky130_fd_sc_hd__inv_1` loading a MIM cap and squared up by a second `inv_1`, because the 26 delay cells made up most of the block's transistors and slowed every converter run. The stage spreads more across corners than the delay cell (about 1.8 times the tt delay at ss_cold), and its pull-up edge is slower than its pull-down edge. The edges that set the order at cycle 0 all come from pull-up edges, so they scale together across corners.

## Run

A plain ngspice run of `phase_gen` alone, driven by one conversion's logic levels with 0.3 pF on each MDAC phase line and 20 fF on each sampling line, at tt, ss_cold and ff_hot. Every edge order held at all three corners. TOP to SMP at cycle 2 was 1.30 ns at tt, 1.74 ns at ss_cold and 1.08 ns at ff_hot. With the MIM-loaded stages the same run (`build/h4/pg/run.sh`) gave 1.75 ns at tt, 3.22 ns at ss_cold and 1.33 ns at ff_hot.
