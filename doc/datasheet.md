# reunite-sar datasheet

reunite-sar is a 10-bit, 4 MS/s pipelined-SAR ADC hard macro for SKY130. It converts a 1 V differential input (0.9 V common mode) to an offset-binary word every ten cycles of a 40 MHz clock, from a single 1.71 to 1.89 V supply over -40 to 85 C. A 5-bit gain trim, found once on the tester at 27 C, matches the interstage gain to the digital weight. `doc/design.md` describes the signal path, the timing and the pins.

Every figure below comes from the schematic (no block is drawn yet), with the kit's junction areas and the estimated wire loads written into each cell. The run that made them is named in the last column. Figures from the real-number model are not given, because the model is not built yet.

## Characteristics

| Parameter | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Resolution | | 10 bits | | design |
| Conversion rate | 40 MHz clock | 4 MS/s | | design |
| Latency | | 13 clock cycles from the coarse sampling instant to the rise of DRDY | | RTL and schematic |
| Code error against the best-fit line | 10-level DC staircase, trimmed at the corner | 0.40 LSB at tt | 1.5 LSB | schematic, staircase bench |
| Code error against the best-fit line | trim code found at 27 C | 0.40 / 0.68 / 0.40 LSB (tt / ss_cold / ff_hot) | 3 LSB | schematic, staircase bench |
| Interstage gain error after trim | 20 mismatch samples at tt | 0.101% worst | 0.15% | schematic, trim bench |
| Trim reach (Gmax - Gmin) / (Gmax + Gmin) | | 3.05 / 3.21 / 3.0008% | 3% minimum | schematic, trim bench |
| Trim step | near the chosen code | about 0.2% | | schematic, trim bench |
| MDAC residue line error | end of a 125 ns amplify phase | 0.022 / 0.080 / 0.088% of fine full scale | 0.1% | schematic, residue bench |
| MDAC output at the coarse trip point | 20 mismatch samples at tt | 0.314 V worst | 0.5 V | schematic, redundancy bench |
| Coarse comparator offset | 30 mismatch samples at tt | -6.60 to +5.86 mV (mean +- 3 sigma) | +-10 mV | schematic, comparator bench |
| Coarse comparator decision | 1 mV overdrive, strobe to ready | 1.00 / 1.24 / 0.85 ns | 3 ns | schematic, comparator bench |
| MDAC differential phase margin | estimate and level-shift phases, worse of the two | 93.4 / 95.9 / 93.9 deg | 60 deg | schematic, stability bench |
| MDAC common-mode phase margin | | 90.0 / 99.2 / 88.2 deg | 45 deg | schematic, stability bench |
| Bias start-up | 10 us supply ramp | 0.39 / 0.50 / 0.40 us | 5 us | schematic, startup bench |
| Bias start-up | 10 ms supply ramp from zero current | 423 / 546 / 423 us | 1000 us | schematic, startup bench |
| Supply power | tt, 4 MS/s, logic included, bench sources excluded | 0.82 mW (0.74 analog, 0.08 logic) | 2.4 mW | schematic, power bench; the logic part is an OpenSTA estimate |
| SNDR near Nyquist | model, worst corner | not available, the model is not built | 56 dB (59 dB stretch) | |

Three values in one cell are tt / ss_cold / ff_hot. All come from the sign-off run of commit 930e960 (CI on a clean clone, 2026-12-20).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Clock | 40 MHz, ten cycles a conversion |
| References | VREFP 1.15 V, VREFN 0.65 V, VCM 0.9 V, each from a source of 20 ohm or less |
| Input | 0.65 to 1.15 V on each pin, driven through 50 ohm or less |

## Corners

| Name | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.89 V | 85 C | low |

## Noise

ngspice's devices make no noise in a transient run, so no noise figure here comes from a conversion. The coarse comparator's input-referred noise is about 0.25 mV rms at tt and 0.28 mV at ff_hot, an estimate from `.noise` on its preamplifier at the integration operating point with the reset and latch kT/C terms added by hand.

## Area

The macro is not drawn. An estimate from the device count is about 0.05 mm2: 1,054 MIM units of 2 x 2 um at a 3 um pitch (about 9,500 um2), 61.8 pF of MIM decoupling on VREFP, VREFN and VCM (about 30,000 um2), 2,646 um2 of standard cells for the control logic from Yosys, and an allowance for the switches, the OTA and routing.

## Plots

![Staircase at tt](staircase.png)

![MDAC residue line error at the three corners](residue.png)

Both plots are made by `scripts/plots.py` from the sign-off run named above.
