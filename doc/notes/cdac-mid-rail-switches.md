# CDAC: plain switches too weak at mid-rail

## What was seen

The first coarse CDAC, with nfet_01v8 and pfet_01v8 switches, settled the MSB step on its top plates with a tail of about 1 ns that first overshot and then crept back by 30 mV, so a comparator strobed 2 ns after the bit switched would have seen an error of several millivolts.

## Cause

At 1.8 V both halves of a plain transmission gate are nearly off at 0.9 V. With the body on its rail, the nfet's threshold at a 0.9 V source is 0.90 V and the pfet's 0.88 V, so the VCM switches held the other bottom plates on VCM through several kilohms. The same body effect left the pfet that passes VREFP (1.15 V) with about 0.2 V of overdrive.

## Fix

Every CDAC switch uses the low-threshold devices: nfet_01v8_lvt (0.73 V at the same bias) and pfet_01v8_lvt (0.46 V), with the pfet at twice the nfet width and its own minimum length of 0.35 um. The VREFP switch is a pfet of 0.8 um for each coarse unit of weight. The MSB step then settles monotonically to 0.6 mV within 2.4 ns at tt.

## Run

Plain ngspice, both CDACs at tt with a 200 mV differential input, MSB switched 10 ns after sampling; thresholds read from an operating point of single devices.
