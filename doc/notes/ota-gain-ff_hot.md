# OTA: open-loop gain below 50 dB at ff_hot

## What was seen

The OTA gain bench (`benches/ota_gain.sp`, mdac_core alone with the bias block's nominal currents of 20, 10, 26 and 10 uA, estimate switch closed, summing nodes on VCM) gave the following differential DC gain from the summing nodes to the OTA output.

| Corner | a0_db |
|---|---|
| tt | 56.4 |
| ss_cold | 61.4 |
| ff_hot | 49.8 |

The gain at ff_hot is under the 50 dB expected of this OTA at every corner.

## Cause

An operating point of the same deck with the OTA's devices printed shows two devices near the edge of saturation at ff_hot, both at the balanced output.

| Device | ff_hot | tt |
|---|---|---|
| input pair, Vds against Vdsat | 119 mV, 87 mV (gds 240 uS) | 138 mV, 73 mV (gds 157 uS) |
| controlled loads, Vds against Vdsat | 292 mV, 318 mV (gds 63 uS) | 320 mV, 295 mV (gds 34 uS) |

The n-cascode bias leaves the input pair only 32 mV beyond Vdsat at ff_hot, because the 15 kOhm replica resistor follows the low resistor corner, and the controlled loads are in the triode region, which halves the cascode gain on the p side. The output resistance falls to about 110 kOhm against about 190 kOhm at tt.

## Fix

The OTA headroom change (`doc/notes/ota-headroom.md`) fixed both causes. The n-cascode bias now takes the pair's drain margin from a regular-Vt diode over the lvt cascode, so it no longer follows the resistor corner, and the controlled loads are 16 x 1 um with about 150 mV beyond Vdsat at tt. The same bench then gave 62.4, 63.7 and 60.6 dB at tt, ss_cold and ff_hot on the schematic.

## Runs

    signoff sim signoff/reunite.toml ota_gain --corner CORNER --out build/signoff/circuit -j 1

at tt, ss_cold and ff_hot. The device table comes from the run's own deck (`run.sp` in the run folder) with its `cells.spice` and an `op` that prints `@m.xmdac.xota.xmN.msky130_fd_pr__MODEL[gm, gds, vds, vdsat, id]` for each device.
