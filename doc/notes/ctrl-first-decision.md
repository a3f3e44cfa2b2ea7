# ctrl: first decision before the sampling switch opens

## What was seen

In the ngspice bench with behavioural comparators (1.5 ns decision delay), the first coarse ready came 1.7 ns after the cycle-2 edge, while `phase_gen` took C_SMP low only 1.9 ns after it. The fine SAR showed the same order against F_SMP at the cycle-0 edge.

## Cause

C_EN and F_EN rose on the same clock edge that opens the top plates, and the comparator's own settling delay (about 2 ns) was all that separated the first decision from the end of sampling. `phase_gen` holds SMP about 1.2 ns after TOP at tt, and longer at ss_cold, so the margin depended on two unrelated delays tracking each other.

## Fix

Both SAR windows now open on the falling clock edge, half a cycle after their sampling edge (coarse from the middle of cycle 2, fine from the middle of cycle 0). Each window still closes on the cycle-5 rising edge. The coarse SAR keeps 62.5 ns for five decisions and the fine SAR 112.5 ns for six.

## Run

The same bench then showed C_SMP falling 1.9 ns after the cycle-2 edge and the first C_EN rising 13.1 ns after it, with five coarse decisions done 24.2 ns after the edge. The fine SAR's six decisions ended 26.7 ns after the cycle-0 edge.
