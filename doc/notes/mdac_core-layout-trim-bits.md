# MDAC layout: trim bit weights

## What was seen

On the extracted core the trim bench read bit weights far from binary, and the steps at codes 8, 16 and 24 shrank or reversed. The schematic core gives 1 : 1.98 : 3.93 : 7.80 : 15.34.

| Drawing | Bit weights at tt | Largest step | Step at code 16 |
|---|---|---|---|
| bit trunks beside T, shared switch rows | 1 : 2.0 : 3.6 : 6.75 : 12.9 | 0.28% | -0.04% |
| bit trunks apart from the summing nodes | 1 : 1.77 : 3.09 : 5.68 : 10.68 | 0.34% | -0.20% |
| trim switches beside the array | 1 : 1.95 : 3.68 : 7.17 : 14.11 | 0.27% | +0.09% |

## Cause

Three parasitics, found one after the other.

- The T trunk ran 1 um beside the TB3 and TB4 trunks, and the T and TB4 channel tracks sat 0.34 um apart, which made bits 3 and 4 about 12% heavy. A clear halo around the T trunk and bit-aware track order fixed it.
- Capacitance from a TB net straight to a summing node bypasses the attenuation of node T (Ca of 4 units out of about 246), so 0.1 fF there weighs as much as 0.64 of a trim unit. The bit exits crossed the summing-node trunks. The TB trunks now sit on the far side of the array and every TB-TOP pair extracts at 0.000 fF.
- Each TB net carried 80 to 115 fF of wiring, because the trim switches sat below the array. A set bit hangs that wire on the output, which costs gain through settling by the same amount for every bit, whatever its size. With the switches beside the array the wiring fell to 25 to 54 fF a net and the steps no longer reverse. The extra weight follows the loop speed: 0.15 of a unit at tt, 0.31 at ss_cold and 0.06 at ff_hot in the sign-off run named in the README.

## Still open

The remaining wiring on each TB net comes from tracks that run the whole switch row and from metal2 exits under the dummy plates. Shorter tracks, switches ordered so that each bit's devices sit next to its trunk, and shared trunk positions for the two sides would cut it further.

## Runs

    make layout
    signoff extract signoff/mdac_core.toml mdac_core
    signoff sim signoff/reunite.toml trim --corner CORNER --samples 0 -j 1
    signoff sim signoff/reunite.toml trim --corner tt --samples 0 --schematic -j 1
