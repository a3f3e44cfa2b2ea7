# MDAC: output common mode of the drawn core

## What was seen

With the drawn core the OTA output common mode at the end of the estimate phase fell from 0.88 to 0.91 V on the schematic to 0.77 to 0.82 V, and at ff_hot the n cascodes left saturation (headroom margin -70 mV) and the residue line error rose to 0.28% of fine full scale.

## Cause

The switched-capacitor CMFB holds the controlled loads' gate (CMC) at the load bias VBP plus a share k of the output common-mode error, so any mismatch between the loads and their replica shows as a common-mode error divided by k. The drawn core has about 88 fF of wiring on CMC, which lowers k from about 0.35 to 0.27, and its loads carry about 4% less current at VBP than the replica predicts from the schematic.

## Fix

The load replica (XBP1, XBP2, XBPR) was narrowed from 1/5.4 to 1/5.76 of the loads. The common mode is then 0.894, 0.872 and 0.901 V at tt, ss_cold and ff_hot on the extracted core, the headroom margin 89.7, 104.7 and 28.7 mV, and the residue line error 0.005, 0.035 and 0.027%.

## Runs

    signoff sim signoff/reunite.toml headroom --corner CORNER -j 1
    signoff sim signoff/reunite.toml residue --corner CORNER -j 1
