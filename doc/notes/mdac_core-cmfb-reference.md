# MDAC common-mode level after reset

## What was seen

In the first working MDAC (tt, ideal bias currents, ideal CDAC stand-ins), the OTA output common mode settled 50 mV below VCM in both amplify phases (0.850 V, then 0.840 V once the bias diodes were cascoded). At the 0.24 V per-side swing this leaves the negative output at 0.61 V, outside the saturated range.

## Cause

The switched-capacitor CMFB stores VCM minus the load bias while the outputs are reset, so the common mode lands on VCM only if the OTA's loads carry exactly half the tail current with their gates at that bias. The bias diode for the controlled load was a single 2 um finger while the OTA used one 10 um finger, and the fixed-load diode was 8 um against 10 um fingers. The narrow-width shift in threshold made the controlled loads carry 47 uA instead of 55 uA at the reference voltage, and the CMFB had to pull its gate 22 mV lower, which at a divider of about 0.45 moved the outputs by 50 mV.

## Fix

Every OTA bias device is now built from fingers of its replica's width (loads 5 x 8 um and 5 x 2 um, p cascodes 5 x 8 um, tail 13 x 6 um). The tail and load diodes are also cascoded like the OTA (an input-pair replica under the tail diode, a p-cascode replica under the load diodes), so that their drain voltages match. The common mode then settles at 0.9004 V in the estimate phase and 0.9004 V in the level-shift phase.

## Run

Plain ngspice, tt, `build/h1/mdac_dev.cir` (measures `ocm_est` and `ocm_ls` at the end of each phase).
