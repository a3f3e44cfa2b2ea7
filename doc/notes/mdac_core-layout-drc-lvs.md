# MDAC layout: DRC and LVS on the way

## Folded resistors

The kit's folded resistor generator extracted shorter than its total length (39.8 um for 45 um), over the 1% that LVS allows. Each resistor is drawn as straight segments of at most 20 um in series, and LVS merges them to the exact length.

## Contacts and vias

The first drawings failed KLayout's ct.2, via.5a, m2.5 and via2.5 and Magic's via overlap and via2.4a. The resistor generator already draws its own mcon and metal1, so the extra contacts were removed; metal2 stubs are 0.4 um tall and run 0.06 um past each via, which gives the two-edge enclosure that via2.5 checks.

## Device cells made after the top cell

With the trim switches beside the array, the first build wrote a GDS whose top cell was a pfet, and every check failed with no cell mdac_core. Generating a device cell loads that cell in Magic, so devices generated after `load mdac_core` took the drawing into the wrong cell. The script now builds every device tile before it starts the top cell.

## Trim bit tracks and shield ends

Trim bit tracks in the channels above the switch rows first crossed other bits' metal3 exit pads, which merged TB nets in LVS, and shield tracks ended 0.35 um short of a rail trunk that lay to their right, which left a bare via3 (m3.2, m3.6). The n switch row now sits below the bit rows and the p row above them, and a shield ends past its trunk on whichever side the trunk lies.

## Inner subcircuits

Once mdac_core was simulated from its extraction, the stability bench stopped with an unknown subcircuit mdac_tg: the flat extracted netlist no longer defines the core's transmission gate. The bench defines its own probe gate of the same sizes.

## Runs

    make layout
    signoff run signoff/mdac_core.toml --only drc,lvs,pex
    signoff sim signoff/reunite.toml stability --corner tt -j 1
