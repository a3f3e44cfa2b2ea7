# Trim reach: spread between corners

## What was seen

Every capacitor that sets the trim is the same MIM unit, so the reach should not move with the corner, yet the first cut read 3.11% at ss_cold and 2.97 to 3.05% elsewhere. After the OTA headroom change, with 16 opposite-output and 195 VCM units, the trim bench read 3.18%, 3.29% and 3.15% (tt, ss_cold, ff_hot), against 3.15% from the unit counts alone.

## Cause

Two parts. At the default reltol of 1e-3 the gain at code 31 moved by 0.12% at ss_cold between runs that differ only in tolerance, enough to move the reach by 0.05%. The rest is settling. At ss_cold the loop crosses over near 7 MHz, so the 50 ns level-shift phase is only about two time constants, and what it leaves depends on the feedback factor and the output load, which both move with the trim code. With the level-shift phase stretched to 200 ns in a plain run of the same chain, the reach at ss_cold fell from 3.24% to 3.14%, the value that the unit counts give. Transmission gates of twice the width on the trim bits moved it by 0.01%, so their on-resistance plays no part.

## Fix

The trim bench now runs at reltol 1e-4. The settling part stays. It widens the reach at ss_cold and leaves the other corners near the value that the counts give, so the counts are set for the corner with the least reach, and the reach row keeps its margin there.

## Runs

    signoff sim signoff/reunite.toml trim --corner CORNER --samples 0 -j 1

and the same chain with the level-shift phase stretched, run from a copy of `reunite/mdac.py` with `PERIOD` and `READ` moved out by 150 ns (not kept).
