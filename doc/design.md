# reunite-sar design

## Signal path

The input is sampled on the bottom plates of the coarse CDAC, 16-8-4-2-1-1 coarse units a side, each coarse unit four MIM units u of 2 x 2 um (Cs = 128 u, about 1.18 pF a side). The coarse SAR resolves five bits by switching the caps of weight 16 to 1 to VREFP or VREFN, the two sides in opposite directions, so the top-plate common mode stays at VCM. The dummy unit stays on VCM, which shifts the residue by half a coarse LSB into the middle of the fine range.

The top plates are also the summing nodes of the MDAC. Cf = 8 u runs from each summing node to its own side's output, so the closed-loop gain is Cs/Cf = 16 whatever the parasitic capacitance on the summing node. With coarse code C (0 to 31) the differential output is

    VOUT = 16 (VIN - (C - 15.5) x 31.25 mV)

and an ideal residue uses fine codes 16 to 47. The fine SAR samples VOUT on its own bottom plates (32-16-8-4-2 u switched, two 1 u on VCM) and resolves six bits. The logic adds the two codes with one bit of overlap:

    D = 32 C + F - 16, clipped to 0..1023

where C is the coarse code of the conversion whose residue gave F.

## Correlated level shifting

The OTA is a plain telescopic cascode. Its loop gain at low frequency is 28 to 31 dB in the estimate phase and 16 to 21 dB in the level-shift phase over the three corners (extracted MDAC core, stability bench of the sign-off run named in the README). In the estimate phase it drives the output and the CLS capacitor (65 u a side) is charged between the output and VCM. In the level-shift phase the CLS capacitor is put in series between the OTA output and the output node, so the OTA output returns to near VCM and its finite-gain error is taken a second time. The static error falls roughly as the square of the loop gain, as the reference on a compact pipeline-SAR ADC with CLS explains in its section on correlated level shifting.

## Gain trim

The trim network hangs on node T, which joins each summing node through Ca = 4 u. Trim caps of 1-2-4-8-16 u go from T to the output when their bit is set and to VCM when it is clear, so the gain falls as the trim code rises. 36 shunt units go to the opposite side's output, which makes the trim bipolar and centres the range on the extracted core, and 175 more go to VCM, so that node T holds 246 units and one trim unit moves the gain by about 0.2%. Every capacitor that sets the gain or the trim step is the same drawn unit u, so that the ratios hold when the MIM edge term moves between cap corners. The unit counts live in `cells/mdac_units.tsv`, from which `scripts/mdac_caps.py` writes the schematic's units and `layout/mdac_core.tcl` draws them.

The code is found once at 27 C. On transistors the search does not read output codes. It applies two DC levels 25 mV apart inside coarse code 16, reads the change of the MDAC output between them, and takes its sign against the ideal gain of 16. A first guess is drawn from the gains at code 16 and one more code, since the inverse gain is close to linear in the code, and the search then steps one code at a time until the error changes sign and keeps the nearer of the two codes. Wherever the error changes sign once, this is the code that five decisions from the MSB down and a neighbour check would keep, in one to three runs at the search tolerance instead of three to five. The gain is taken from a known input change rather than from the step across a coarse transition, because such a step carries the mismatch of up to 31 CDAC units and would be trimmed into the gain. The tester's own search reads the corrected output code across every coarse transition and needs many conversions per level, so it runs on the real-number model (`doc/model.md`). *reunite-sar datasheet*, section Production trim, describes it.

## Conversion timing

A conversion takes ten CLK cycles of 25 ns, counted 0 to 9 by the logic from CLK. Bit cycling inside each window is asynchronous: the comparator enable is EN = window and not RDY, each decision is taken at the rising edge of RDY, and the comparator's own delay after EN rises gives the DAC its settling time. The comparator holds its decision in a latch through the reset phase until the next decision changes it, and raises RDY only once its held output agrees with the decision and a fixed delay of gates has passed (0.33 ns at ff_hot, 0.56 ns at ss_cold). COUT and FOUT are therefore stable at the bit registers, which are clocked by RDY gated with the window, whatever the routed delays of the logic. The latch's state at power-up is unknown until the first decision. The flow bench holds the routed logic to the comparator's loop at each corner (`flow/sar_ctrl.sdc`).

The phases of a conversion, in cycles and in ns at 40 MHz, are tabulated in *reunite-sar datasheet*, section Conversion. The reasons for their order follow.

The coarse stage starts tracking half a cycle after the fine sample, because releasing the coarse bits on the same edge as the fine sample moved the MDAC input at the sampling instant. The decision windows open half a cycle late so that the first decision never comes before the bottom plates have left the input. `phase_gen` keeps each phase edge from overlapping the next one by about 1 ns: at cycle 0, F_TOP falls, then F_SMP, then LS and AMP, then HOLD and NLS rise.

The fine stage is emptied before it joins the MDAC output. At mid-cycle 4 the fine window closes, the logic holds the fine code for D, and the fine bits are cleared, so the fine bottom plates go to VCM. F_TOP rises about 1 ns later (1.7 ns at ss_cold) and resets the top plates, and F_SMP joins the bottom plates to OUTP only after the cycle-5 edge, 12 ns into that reset and while OUTP is still near VCM. The fine caps then hold almost no charge from the previous residue. At ss_cold the narrow VCM switches of the fine bottom plates slow the reset to a time constant of about 5 ns, so about 7% of the top-plate swing is left when F_SMP rises, and 0.014% of the previous residue stays in the next one. When the bits were cleared and the top plates reset on the cycle-5 edge, the reset current flowed into OUTP during the estimate phase and 0.29% of the previous residue stayed in the next one at ss_cold. The fine SAR's six decisions take about 27 ns at tt.

If a SAR's decisions are not all in when its window closes, the logic fills the missing bits with their mid value (first missing bit 1, the rest 0). The coarse caps are switched to that filled code, so the residue matches the code used in D, and the fine range absorbs the error of a late last coarse bit.

## Pins

The pins, their levels and the reset behaviour are given in *reunite-sar datasheet*, sections Pins and Reset.

## Margins and departures from the budgets

Every row is met with the MDAC core extracted, but some block budgets of the plan are not kept. A figure that the datasheet gives is named here by its parameter in *reunite-sar datasheet*, section Electrical characteristics. The others are from the sign-off run named in the README unless a row says otherwise.

| Item | Figure | Budget or target | Note |
|---|---|---|---|
| MDAC loop crossover at ss_cold | datasheet, MDAC loop crossover | tau 15 ns, about 10 MHz | the drawn core loads the OTA output with about 200 fF of wiring and slows the loop |
| Residue memory at ss_cold | datasheet, MDAC residue memory | 0.05% | follows from the slow loop, and makes most of the line error there |
| Trim range at ff_hot | datasheet, interstage gain at trim code 0 | 16 (1 + 3%) | the drawn core's gain at ff_hot sits about 1.3% below tt |
| Largest trim step | datasheet, largest trim step | 0.2% | each set bit hangs its wiring on the output; see `doc/notes/mdac_core-layout-trim-bits.md` |
| Non-MIM capacitance on node T | about 130 fF, 5% of its total | 1% | the extracted bridges and contacts of 246 units; the counts are set on the extracted core |
| OTA tail current at ff_hot | about 430 uA | 280 uA | the constant-gm bias follows the resistor and the mobility; the power row is held at tt only |
| OTA saturation margin at tt and ff_hot | 89.7 and 28.7 mV | 100 mV at ss_cold | from headroom runs on the extracted core before the trim switches moved (`doc/notes/mdac_core-common-mode-replica.md`); the row holds ss_cold (datasheet, OTA saturation margin) |
| Coarse comparator offset sigma | about 2.1 mV | 2.0 mV | the locked row, mean plus or minus 3 sigma within 10 mV, is met (datasheet, coarse comparator offset) |
| CI time | 31.7 min and 186.9 core minutes on 8 cores, 95.8 min and 173.1 core minutes held to two cores (clean-clone runs of c2b6bce, each with the machine to itself); about 50 min in an earlier run of the same code; 49 min 29 s and 284 core minutes for a0ef4ec | 30 min, 200 core minutes, two cores within 100 min | the 30 minutes missed, listed as ci_time in `signoff/pending`; `doc/notes/ci-time.md` |
