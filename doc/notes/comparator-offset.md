# Comparator offset from the latch pfets

## What was seen

The first cut of the comparator, with a 16 x 1 um input pair, 2 x 0.5 um hold nfets and a 2 x 0.15 um latch pfet pair, gave an offset sigma of 2.5 mV over 20 mismatch samples at tt. The input pair alone accounts for about 1.5 mV.

## Cause

A 40 mV step placed in series with one gate at a time showed how much of each device's mismatch reaches the input. The hold nfet pair (XHP, XHN) is referred through the preamplifier gain of about 10. The latch pfet pair (XLPP, XLPN) was referred through only 5, because its current into LP and LN competes directly with the difference that the hold nfets pass on. Its own pair sigma is 11 to 14 mV, so it added about 2.2 mV. The latch nfets had no measurable effect, since they conduct only after the decision is made.

## Fix

The latch pfets went to 1 um wide, the hold nfets to 6 x 0.5 um and the input pair to 20 x 1 um (tail 2.5 um). The pfet pair is then referred through about 18 and adds about 0.7 mV. The comparator bench at tt with 30 samples gave a sigma of 2.08 mV and a mean of -0.37 mV, so mean plus and minus 3 sigma lies from -6.6 to 5.9 mV. That meets the locked row but is 5% over the 2.0 mV budget (rms of mean and sigma 2.11 mV).

## Runs

Dev decks under build/h2/dev (sens.sh, mc.sh), then `signoff sim signoff/reunite.toml comparator --corner tt --samples 30`.
