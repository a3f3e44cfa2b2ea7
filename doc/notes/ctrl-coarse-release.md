# ctrl: coarse caps released before the fine sample

## What was seen

In a plain ngspice run of `ctrl` and `phase_gen` with behavioural comparators and an ideal residue hold, DOUT came out 25 to 38 codes high for mid-scale inputs (143 for an input that should give 105, 591 for 566). The fine SAR returned 63 on almost every conversion. The held fine input read 121.6 fine LSB, which is the residue with a coarse code of 0.

## Cause

The coarse switch lines were cleared on the cycle-0 rising edge, the same edge on which F_TOP falls to take the fine sample. C_UP and C_DN reach the CDAC straight from the logic's output buffers, while F_TOP also passes `phase_gen`, so the coarse bottom plates let go about 0.15 ns before the fine top plates opened. In the converter this would move the MDAC's input during the fine sampling instant.

## Fix

Coarse tracking (C_SMP_I, C_TOP_I) and the coarse clear now start on the falling clock edge in cycle 0, 12.5 ns after the fine sample, and still end on the cycle-2 rising edge. The forced bits of a late coarse conversion are held in their own registers, cleared by the same signal, so that UP and DN never overlap through the clear.

## Run

The same bench (input steps of 3.3, 17.71, 31.9 and 0.05 coarse LSB) then gave DOUT = 105, 566, 1020 and 1, equal to floor(32 x input) and to the Icarus bench.
