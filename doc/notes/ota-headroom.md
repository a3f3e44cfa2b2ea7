# OTA: saturation margin at the full residue

## What was seen

With a residue of +-0.47 V at the end of the estimate phase, the OTA of the first cut kept only 21 mV beyond Vdsat on its controlled loads and 66 mV on its input pair at ss_cold, and at ff_hot its n cascode and p cascode left saturation (-26 mV and 11 mV). The p-cascode bias took its drop from 10 uA through a 35 kOhm resistor, and the n-cascode bias its pair drain margin from 10 uA through 15 kOhm. Both drops follow the resistor corner rather than the devices' overdrive.

## Cause and fix

| Change | Reason |
|---|---|
| p-cascode bias from a dense lvt diode (1 x 1 um at 10 uA) in place of the resistor and the cascode-density diode | its overdrive less the cascode's tracks the loads' Vdsat |
| n-cascode bias from a regular-Vt diode over the lvt cascodes, resistor removed | the Vt step between the two flavours sets the pair's drain margin and hardly moves with the corner |
| n cascodes 60 um, p cascodes 120 um, fixed loads 60 x 1 um | lower Vdsat at the same current |
| controlled loads 16 x 1 um, two fingers | longer channel for output resistance, lower density for Vdsat |
| load replica at 1/5.4 of the loads | the loads then match the tail at VBP with the output common mode near VCM |

Two intermediate steps did not work. A diode of 0.42 x 1 um put 0.48 V across the loads at ss_cold and pushed the p cascodes out of saturation at tt and ff_hot. Controlled loads of 8 x 1 um took so little of the load current that the CMFB could no longer hold the output common mode against the replica ratio: it sat 50 to 130 mV below VCM, and with a ratio of 1/5.45 it sat 45 to 80 mV above. The final ratio leaves it at 0.877, 0.902 and 0.911 V (ss_cold, tt, ff_hot).

## Result

Headroom bench on the schematic, smallest margin over the eleven OTA devices and both residues: 104.7 mV at ss_cold, 89.9 mV at tt, 14.2 mV at ff_hot. At ff_hot the tail carries 430 uA against 300 uA at tt, because the constant-gm bias follows the resistor and the mobility, and the n side of the stack has only about 0.33 V between the tail node and the lowest output. The project row ota_headroom holds the 100 mV budget at ss_cold, where the plan sets it. The same change raised the loop gain by about 4 dB and brought the residue line error to 0.003, 0.004 and 0.013% of fine full scale (tt, ss_cold, ff_hot, with the fine reset order of `doc/notes/cdac_fine-reset-memory.md`).

## Runs

    signoff sim signoff/reunite.toml headroom --corner CORNER -j 1
    signoff sim signoff/reunite.toml residue --corner CORNER -j 1
    signoff sim signoff/reunite.toml ota_gain --corner CORNER -j 1
