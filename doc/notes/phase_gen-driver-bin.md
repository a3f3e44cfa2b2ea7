# phase_gen: driver transistor rejected by the ss models

## What was seen

The first `phase_gen` with hand-drawn phase line drivers simulated at tt and ff_hot but stopped at ss_cold before the transient began. ngspice reported `Fatal: Pclm = -0.0686356 is not positive` and `Fatal: Drout = -0.10919 is negative` during BSIM4 parameter checking for `nshort_model.24`, the driver's `nfet_01v8` of W = 4 um, L = 0.15 um, drawn as nf = 4.

## Cause

The kit's models select a bin by the total width, not by the finger width, so nf = 4 did not move the device out of the bin for W = 3 um to 5 um at L = 0.15 um. The ss section gives negative parameters for that bin. This is the same kind of failure as the rejected `dlygate4sd3_1` (see `phase_gen-delay-cell.md`).

## Fix

Each driver device keeps the finger width of the kit's own cells (nfet 0.65 um, `pfet_01v8_hvt` 1 um) and is scaled with `m` (6 and 12). The bins of those widths pass at every corner, because the standard cells use them.

## Run

`build/h4/pg/run.sh`, a plain ngspice run of `phase_gen` alone at tt, ss_cold and ff_hot with 0.3 pF on each MDAC phase line and 20 fF on each sampling line. With the scaled devices the ss_cold run completed and gave 10-90 % edges of 0.59 ns rising and 0.39 ns falling on HOLD.
