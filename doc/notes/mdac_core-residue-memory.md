# MDAC residue memory at ss_cold

## What was seen

The residue bench at ss_cold gave a line error of 0.31% of fine full scale, against 0.021% at tt. Only the first point of the sweep was off: it sat about 4.5 mV above the line through the other eight, whose steps agreed within 0.3 mV. The same input amplified after a +0.45 V residue and after a -0.45 V residue gave outputs 19 mV apart, so the stage remembered about 2% of the previous residue. The bench sweeps upwards, so every point but the first follows a residue 0.11 V below its own, and the memory shows only as a bent first point.

## Cause

Two paths carry the previous residue into the next one.

The output reset was too slow. At ss_cold HOLD starts about 17 ns after the level-shift phase ends and the coarse top plates open about 40 ns later. The 2 x 4 um gates on OUTP and on the level-shift plates, which discharge the level-shift caps in series, cleared the output with a time constant of about 8 ns. About 1.5 mV of the previous residue was still on Cf when the top plates opened, and that charge reaches the next residue one to one.

The loop was also too slow to absorb the kick from the fine CDAC. In the bench the fine bits are held low, so its top plates keep the previous residue until they are reset at the start of the estimate phase, and the reset current flows into OUTP. With a crossover of 5.7 MHz at ss_cold (a time constant of about 28 ns) the estimate phase ended 8% short, and the level-shift phase removed only a quarter of the difference that the kick left. Note that the converter's fine SAR leaves its top plates near VCM, so there the kick is much smaller than in this bench.

## Fix

The changes below leave the transistor count and the port lists as they were.

| Change | Effect |
|---|---|
| Output reset 6 x 12 um, level-shift plate reset 6 x 12 um, node T reset 1 x 2 um | output within 50 uV of VCM when the top plates open at ss_cold |
| Tail 14 fingers, 280 uA at tt | gm up 8% |
| Input pair 112 x 0.35 um at the same 40 um2 | gm up 10% at ss_cold, offset sigma 1.44 mV over 200 samples (1.46 mV before) |
| CMFB caps 5 x 5 um | less load on the OTA output, which counts about three times over in the level-shift phase |
| n-cascode bias resistor 15 kOhm | 50 mV more swing below VCM at ff_hot, where the n cascode was the first device to leave saturation |

The crossover at ss_cold rose to 6.8 MHz in the estimate phase and 7.0 MHz in the level-shift phase, and the memory fell to about 0.2%. A shorter input pair (160 x 0.25 um) reached 7.4 MHz and a line error of 0.052% at ss_cold, but its lower gain raised the line error at ff_hot to 0.19%, so it was not kept.

## Results

Residue bench, schematic:

| Corner | Gain | Line error (% fine FS) |
|---|---|---|
| tt | 15.941 | 0.022 |
| ss_cold | 15.873 | 0.080 |
| ff_hot | 15.812 | 0.088 |

The tail takes 277 uA at tt, 191 uA at ss_cold and 402 uA at ff_hot. The margin at ss_cold and ff_hot is small. At ss_cold it is set by loop speed, at ff_hot by the loop gain (25 dB in the estimate phase, 15 dB in level shift), so a change that helps one corner costs the other.

## Runs

Plain ngspice on the residue chain with inputs in any order (`build/h5/chain.py`, `build/h5/probe.py`), the OTA offset over 200 mismatch samples (`build/h5/offset.py`), then `signoff sim signoff/reunite.toml residue --corner CORNER --out build/signoff/h5 -j 1` and the stability bench for each candidate.
