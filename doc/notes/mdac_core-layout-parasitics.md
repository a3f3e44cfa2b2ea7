# MDAC layout: gain and trim moved by routing capacitance

## What was seen

The first drawing of mdac_core passed DRC and LVS, but its extracted netlist gave an interstage gain of 14.32 at tt, against 15.94 on the schematic with estimated loads, and the trim reach on the second drawing read 5.7% against about 3.1%. Extracted loads against the old estimates were TOPP 113 fF (35), OUTP 358 fF (55), LSP 280 fF (83) and TP 745 fF (12).

## Cause

Three couplings act on ratios that the unit counts are meant to set alone.

| Coupling | Acts as | Effect |
|---|---|---|
| TOPP-OUTP beside the feedback units, 7.8 fF in the first drawing | more Cf | gain 11% low |
| TP-TOPP, 13.7 fF where the two trunks ran 1 um apart for 200 um | more Ca | reach 5.7% |
| TB1P-TOPP, 2.3 to 2.9 fF where the one-unit trim row lay beside the attenuation row | a trim bit acting on the summing node directly | a 3.2% step at code 2 |

About 0.43 fF a unit of the TOPP-OUTP figure is the drawn unit's own top-to-bottom fringe, which every unit carries. The schematic CDACs did not have it, so they now carry it as an estimated load (`CF` in their unit subcircuits).

## Fix

The units are drawn in rows of one group and one side, in bands of one top-plate net, with the two sides mirrored about a dummy seam row. Grounded shields beside T, TOP and OUT nets were removed, because they only added capacitance to ground. Trunks run outward from VCM in an order that keeps T and the summing node 8.5 um from every other trunk, beyond the extraction's coupling halo, and the trim rows sit next to the centre row with the attenuation rows beside a shunt row. The remaining TOPP-OUTP coupling, about 2.6 fF beyond the units' own fringe, makes Cf about 3.5% larger, so the range is centred with 32 opposite-output units in place of 16 and 179 VCM units in place of 195, which keeps 246 units on node T.

Two attempts did not help and were not kept. Windows cut in the metal3 plate under the row straps break Magic's capm.11 rule (MIM spacing to unrelated metal3), and metal5 exits raised TOPP-OUTP to 4.4 fF because each via pad sat over the plate links.

## Runs

    make layout
    signoff run signoff/mdac_core.toml --only drc,lvs,pex
    signoff extract signoff/mdac_core.toml mdac_core
    signoff sim signoff/reunite.toml residue --corner tt -j 1
    signoff sim signoff/reunite.toml trim --corner tt --samples 0 -j 1

The pair figures were summed from `build/extracted/mdac_core.spice` by a short script in `build/` that was not kept.
