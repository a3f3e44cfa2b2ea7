# cdac_fine: top-plate reset into the MDAC output

## What was seen

The residue bench was changed so that every point follows a residue about 0.45 V away, and so that it amplifies one input (the centre of coarse code 16) after a +0.44 V and after a -0.44 V residue. The MDAC chain in that bench also gained the coarse comparator on the summing nodes and a fine CDAC that holds the code of the residue it sampled, as the fine SAR leaves it. With the phase order of the time, the share of the previous residue left in the next one (memory) and the line error were as follows.

| Corner | Memory (%) | Line error (% fine FS) | Line error, upward sweep (% fine FS) |
|---|---|---|---|
| tt | 0.053 | 0.024 | 0.022 |
| ss_cold | 0.285 | 0.126 | 0.080 |
| ff_hot | 0.009 | 0.086 | 0.088 |

At ss_cold the line error was past its limit of 0.1%. The upward sweep had hidden that, because every point followed a residue 0.11 V below its own, so the memory showed only as gain and offset.

## Cause

The fine bits were cleared on the cycle-5 edge, the same edge on which F_TOP rose to reset the fine top plates, and F_SMP joined the fine bottom plates to OUTP about 1 ns later. When the bits clear, the top plates take the previous residue, and the reset had barely started when the bottom plates reached OUTP. The rest of the reset current flowed through the fine caps into OUTP at the start of the estimate phase, and at ss_cold the loop could not absorb it within the amplify phases.

## Fix

The logic closes the fine window at mid-cycle 4, holds the fine code for the output arithmetic, and clears the fine bits and raises F_TOP_I on the same falling edge. `phase_gen` delays the rising edge of F_TOP by about 1 ns (an inverter loading a 10 x 10 um MIM cap, ANDed with F_TOP_I, so the falling edge at the sampling instant is not delayed), so the bits are cleared before the top plates are reset. F_SMP still rises about 1 ns after the cycle-5 edge, so the reset has run for about 12 ns before the bottom plates join OUTP, while OUTP is still near VCM. The fine SAR keeps 100 ns for its six decisions. The MDAC chain of the command benches follows the same order.

| Corner | Memory (%) | Line error (% fine FS) | Gain |
|---|---|---|---|
| tt | -0.0002 | 0.0073 | 15.929 |
| ss_cold | 0.014 | 0.0067 | 15.834 |
| ff_hot | 0.0000 | 0.087 | 15.801 |

The line error at ff_hot is set by the loop gain and did not change.

A plain ngspice run of the chain at ss_cold shows the reset settling with a time constant of about 5 ns, set by the narrow VCM switches of the fine bottom plates (0.2 um of nfet and 0.4 um of pfet for each four u), so about 25 mV of a 350 mV top-plate swing is left when F_SMP rises. VCM switches four times wider gave a memory of -0.010% at ss_cold, not much smaller than 0.014%, so the switches were left as they are.

## Runs

    make build
    signoff sim signoff/reunite.toml residue --corner CORNER --out build/signoff/circuit -j 1

at tt, ss_cold and ff_hot, once with `FINE_RESET = 125e-9` in `reunite/mdac.py` and the earlier `rtl/sar_ctrl.sv` and `cells/phase_gen.spice`, and once as committed. The logic was checked first in Icarus with behavioural comparators, which gave DOUT = 105, 566, 1020, 0 and 31 for inputs of 105.3, 566.7, 1020.2, 0.4 and 31.9 LSB.
