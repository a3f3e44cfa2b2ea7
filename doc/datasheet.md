# reunite-sar datasheet

reunite-sar is a 10-bit, 4 MS/s pipelined-SAR ADC hard macro for the analog front end of a SKY130 microcontroller. You give it a 1 V differential input at 0.9 V common mode, a 40 MHz clock, two references and a common-mode voltage, and it returns an offset-binary word every ten clock cycles. It runs from a single 1.71 to 1.89 V supply over -40 to 85 C.

A 5-bit coarse SAR samples the input on the bottom plates of its CDAC, and the same CDAC is the input capacitor of a gain-of-16 residue amplifier (MDAC). The MDAC's telescopic-cascode OTA uses correlated level shifting (CLS) to reach the interstage accuracy of a gain-boosted amplifier. A 6-bit fine SAR with one bit of redundancy converts the amplified residue while the coarse SAR takes the next sample. A 5-bit gain trim, set on pins, matches the interstage gain to the digital weight of the coarse bits. The reasons for these choices are given in *reunite-sar design*, sections Signal path and Correlated level shifting.

```
 VINP/VINN -->[ cdac_coarse ]==top plates==+==>[ comparator (coarse) ]--rdy/out--+
 VREFP/VREFN/VCM -->      ^                |                                     |
                          |                +==>[ mdac_core: OTA, SC-CMFB, Cf,    |
                          |                     trim array, CLS network ]==OUTP/OUTN
                          |                                           |          |
                          |                     [ cdac_fine ]<========+          |
                          |                          ||==>[ comparator (fine) ]--+
 TRIM[4:0] --> mdac_core  |                                                      v
 CLK, RST_N ------------> [ phase_gen ]<== phases, bit switches ==[ sar_ctrl (SystemVerilog) ]
                          [ bias ] --> OTA, CMFB                       --> DOUT[9:0], DRDY
```

## Pins

The ports are those of the subcircuit `reunite_adc`, in its order. The analog blocks and the logic share VDD and VSS, and the digital pins are CMOS levels between them.

| Pin | Direction | Level or domain | Function |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | single supply of the analog blocks and the logic |
| VSS | ground | 0 V | ground of the blocks and of the decoupling |
| VINP, VINN | analog input | 0.65 to 1.15 V each, 0.9 V common mode | differential input, VINP - VINN from -0.5 to +0.5 V at full scale |
| VREFP | analog input | 1.15 V | positive reference of both CDACs, decoupled on the macro by 20.6 pF |
| VREFN | analog input | 0.65 V | negative reference of both CDACs, decoupled by 20.6 pF |
| VCM | analog input | 0.9 V | common mode of the CDACs, the MDAC and its CMFB, decoupled by 20.6 pF |
| CLK | digital input | VDD domain | conversion clock, 40 MHz, both edges used |
| RST_N | digital input | VDD domain, active low | asynchronous reset of the control logic |
| TRIM4 to TRIM0 | digital input | VDD domain, static | interstage gain trim code, TRIM4 the MSB |
| DOUT9 to DOUT0 | digital output | VDD domain | output word in offset binary, DOUT9 the MSB, 0 at -0.5 V and 1023 at +0.5 V |
| DRDY | digital output | VDD domain | high for one CLK period after DOUT takes a new word |

Each trim pin switches a group of MIM units (u, 2 x 2 um) on node T, which joins each MDAC summing node through an attenuation capacitor. A set bit connects its units from node T to the MDAC output, and a clear bit connects them to VCM, so the gain falls as the trim code rises.

| Pin | Units a side | Set (1) | Clear (0) |
|---|---|---|---|
| TRIM4 | 16 | to the output, gain down | to VCM |
| TRIM3 | 8 | to the output, gain down | to VCM |
| TRIM2 | 4 | to the output, gain down | to VCM |
| TRIM1 | 2 | to the output, gain down | to VCM |
| TRIM0 | 1 | to the output, gain down | to VCM |

## Operation

### Conversion

The logic counts clock cycles 0 to 9 from the rising edges of CLK. It also starts several phases on the falling edge, half a cycle late, so the duty cycle sets their lengths. Every figure in this datasheet is at a 50 % duty cycle.

The coarse CDAC tracks the input from the middle of cycle 0, and the input is sampled at the rising edge of cycle 2, when the top plates open. From the middle of cycle 2 the coarse SAR makes its five decisions asynchronously. The comparator is enabled while the window is open and its ready is low, each decision is taken on the rising edge of ready, and the comparator's delay gives the CDAC its settling time. The comparator holds its decision on COUT through the reset that follows, until its next decision, and raises ready a fixed delay of gates after the held output (0.33 ns or more at every corner), so the bit registers see a stable decision whatever the routed delays of the logic. The window closes at the rising edge of cycle 5.

The MDAC holds its outputs, its CLS capacitors and node T on VCM in cycles 0 to 4, and amplifies the residue in cycles 5 to 9. In the estimate phase (cycles 5 to 7) the OTA drives the output while the CLS capacitor charges between the output and VCM. In the level-shift phase (cycles 8 and 9) that capacitor is placed in series between the OTA output and the output node, so the OTA output returns to near VCM and its finite-gain error is taken a second time. The fine CDAC's bottom plates follow the MDAC output from just after the cycle-5 edge, and the residue is sampled at the rising edge of the next cycle 0. The fine SAR then makes its six decisions between the middle of cycle 0 and the middle of cycle 4, while the coarse SAR converts the next sample.

At the rising edge of cycle 5 the logic adds the fine code to the coarse code of the conversion whose residue it converted, with one bit of overlap (*reunite-sar design*, section Signal path). It puts the word on DOUT9 to DOUT0 and raises DRDY for one clock period. DOUT then holds the word for ten cycles. The ideal transfer, with VIN = VINP - VINN in volts, is

    DOUT = floor(1024 (VIN + 0.5)), clipped to 0..1023

DOUT and DRDY change on the same clock edge, so you should capture DOUT on the falling edge of DRDY or later, not on its rising edge. The benches read DOUT in the middle of the DRDY pulse.

The timing below takes the rising edge of cycle 0 as 0 ns. Cycle counts come from the RTL of the conversion control, and the delays inside a cycle from the schematic of `phase_gen` at tt.

| Phase | Cycles | Time at 40 MHz (ns) |
|---|---|---|
| Fine sample of the previous residue (fine top plates open) | rising edge of cycle 0 | 0 |
| Fine decisions, six | middle of cycle 0 to middle of cycle 4 | 12.5 to 112.5 |
| Coarse tracking | middle of cycle 0 to rising edge of cycle 2 | 12.5 to 50 |
| Coarse sample (top plates open, bottom plates about 1.8 ns later) | rising edge of cycle 2 | 50 |
| Coarse decisions, five | middle of cycle 2 to rising edge of cycle 5 | 62.5 to 125 |
| MDAC hold | cycles 0 to 4 | 0 to 125 |
| Fine bits cleared, then fine top plates reset about 1 ns later | middle of cycle 4 | 112.5 |
| MDAC estimate | cycles 5 to 7 | 125 to 200 |
| MDAC level shift | cycles 8 and 9 | 200 to 250 |
| Fine bottom plates follow the MDAC output | about 1 ns after the rising edge of cycle 5 to the next cycle 0 | 126 to 250 |
| DOUT and DRDY, word of the previous conversion's sample | rising edge of cycle 5 | 125 |
| Latency, coarse sample to the rise of DRDY | 13 cycles | 325 |

`phase_gen` keeps each phase edge about 1 ns from the next one. At cycle 0 the fine top plates open first, then the fine bottom plates, then the level-shift and amplify switches, and last the hold switches close.

If a SAR's decisions are not all in when its window closes, the logic fills the missing bits with their mid value (the first missing bit 1, the rest 0). The coarse CDAC is switched to the filled code, so the residue matches the code used in DOUT and the fine range takes up the error of a late last coarse bit.

### Reset

RST_N resets the control logic asynchronously. While it is low, the cycle counter is parked in cycle 9, both SARs are cleared and DOUT and DRDY are low. The first rising CLK edge after RST_N rises starts cycle 0 of the first conversion. That conversion's sample is taken on the third rising edge, and its word comes with the first DRDY on the sixteenth. The words of every later conversion follow ten cycles apart. A reset during a conversion abandons it, and the converter starts again in the same way.

The logic has no reset synchroniser, so you should release RST_N away from a rising CLK edge. The converter benches hold RST_N low from 2 to 10 ns and give the first rising CLK edge at 20 ns. When you simulate the netlist with the d_cosim model of the logic, build that model with `make build` (target `cosim`), which widens the stock `vlnggen` shim for the 40-bit output vector; a model built by the stock `vlnggen` drops C_SMP_I, C_TOP_I, C_EN and C_UP4 to C_UP0, and the converter never samples (design note *ctrl: d_cosim output vector wider than 32 bits*). Pulse RST_N low after the operating point, as the benches do. The model acts on the falling edge, and it sees a level held low from time zero only because the build passes `--x-initial-edge` to Verilator (design note *ctrl: Verilator model never reset*).

### Production trim

The trim code is found once, on the production tester at 27 C, and the same code is used at all supplies and temperatures. The macro does not store it, so you must hold it on TRIM4 to TRIM0 from non-volatile storage of the microcontroller. One trim code moves the gain by about 0.2 % (the largest step is given in the results table), and the code that gives a gain nearest 16 depends on the die.

The tester's search reads only DOUT (*Design review*, row C4). It runs as follows:

1. It converts DC levels an eighth of an LSB apart across whole LSBs of every coarse code. Each coarse code's levels are shifted by a different fraction of an LSB, so that the phase of the levels against the fine quantiser averages out over the coarse codes. Each level is converted 8 times, which is 65,536 conversions (about 16 ms at 4 MS/s) a trim code.
2. It converts the levels at trim codes 0 and 31. The difference of the mean codes jumps at each coarse transition, by about 2 LSB, wherever the coarse decision falls, and the tester locates all 31 transitions from it (each within 15 LSB of its ideal input).
3. At each trim code that it tries, it fits a line to each coarse code's mean codes, 2 LSB inside its transitions, and takes the step between the two lines at every transition. The mean step across the 31 transitions gives the interstage gain error.
4. It sets the trim bits from TRIM4 down, keeping each bit if the gain with it set is still above 16, then measures the neighbouring code and keeps the one whose gain error is nearer zero.

A gain error shows in the step across a coarse transition and not in the codes at the middle of a coarse code, which is why the tester reads the transitions. The model bench runs this search on the real-number model before its SNDR run, with 4 conversions a level, and its result is the model's gain error after the tester's trim in the results table. On transistors the search does not read DOUT. It applies two DC levels 25 mV apart inside coarse code 16, reads the change of the MDAC output between them, and keeps the code that the same five decisions and neighbour check would keep, found from a first guess on the inverse gain and a walk to the sign change. The interstage gain error rows measured on transistors come from that search.

### Supply, references and common mode

The benches drive the macro as follows, so every figure in this datasheet assumes sources at least this good.

| Pin | Level | Source in the benches |
|---|---|---|
| VDD | 1.71, 1.80 and 1.89 V (corners) | ideal source with no series impedance, ramped in 10 us and in 10 ms by the start-up bench |
| VREFP, VREFN, VCM | 1.15, 0.65 and 0.9 V | each through 20 ohm, into the macro's MIM decoupling and 0.2 pF of routing |
| VINP, VINN | 0.9 V +- VIN / 2 | each through 50 ohm, level steps with 1 ns edges |
| CLK | 0 to VDD, 40 MHz, 50 % duty cycle | through 50 ohm, 0.5 ns edges |
| RST_N | 0 to VDD | through 50 ohm, low from 2 to 10 ns |
| TRIM4 to TRIM0 | 0 or VDD | ideal DC sources |
| DOUT9 to DOUT0, DRDY | | each loaded with 20 fF |

No bench puts ripple or impedance on VDD, so the macro's supply rejection is not characterised.

## Electrical characteristics

The MDAC core (OTA, CMFB, CLS network, feedback, attenuation, trim and shunt capacitors) is drawn in Magic. Every bench that holds it simulates its extracted netlist (capacitance only), and its figures are marked "extracted" below. The other blocks are schematics with the kit's junction areas and estimated wire loads, and a figure of a bench that holds only those blocks is marked "schematic". The real-number SystemVerilog model takes its parameters from short block runs of the same circuit, with the extracted MDAC core, at each corner, and its figures are marked "model" (*reunite-sar real-number model*, section Model bench). Figures of the conversion control come from its RTL or from the extracted layout of its routed core.

Every figure in the table comes from the CI run of commit a0ef4ec (`.ci/run` on a clean clone, 2026-12-20), the whole sign-off of both configurations, unless its bench says otherwise. The bench column names the sign-off bench and, in parentheses, the row that holds the figure. The mismatch rows use fixed-seed samples at tt.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.89 V | 85 C | low |

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Source | Bench (row) |
|---|---|---|---|---|---|---|---|
| Code error against the best-fit line (LSB) | 10-level DC staircase, trimmed at the corner | 0.40 | | | 1.5 max | extracted | staircase (staircase_typical) |
| Code error against the best-fit line (LSB) | trim code found at 27 C | 0.40 | 0.68 | 0.40 | 3 max | extracted | staircase (staircase_corners) |
| Worst staircase code error, model against transistors (LSB) | same ten levels and trim code | 0.049 | 0.236 | 0.049 | 1 max | model and extracted | staircase (model_agreement) |
| Largest difference of the two code errors at one level (LSB) | as above, two or three of the ten codes differ by one | 0.75 | 0.73 | 0.75 | | model and extracted | staircase |
| SNDR near Nyquist (dB) | 1.950 MHz at -0.5 dBFS, 4096 points, after the tester's trim | 60.63 | 60.62 | 60.48 | 56 min, 59 min stretch | model | model (sndr_model, sndr_model_stretch) |
| SFDR near Nyquist (dB) | as above | 81.9 | 74.9 | 81.7 | | model | model |
| SNDR over noise seeds (dB) | as above, seeds 1 to 10 | | 60.59 to 60.68 | | | model | `make sweep`, outside CI |
| Interstage gain error after the tester's trim (%) | chosen trim code in parentheses | 0.055 (15) | 0.121 (13) | 0.0050 (10) | 0.15 max | model | model (model_trim_gain_error) |
| Interstage gain error after the search on transistors (%) | nominal | 0.0089 | 0.045 | 0.042 | 0.15 max | extracted | trim (trim_gain_error) |
| Interstage gain error after the search on transistors (%) | 20 mismatch samples at tt, worst | 0.110 | | | 0.15 max | extracted | trim (trim_gain_error) |
| Trim reach (Gmax - Gmin) / (Gmax + Gmin) (%) | | 3.49 | 3.84 | 3.26 | 3 min | extracted | trim (trim_range) |
| Interstage gain at trim codes 0 and 31 | | 16.59 and 15.46 | 16.59 and 15.33 | 16.36 and 15.33 | | extracted | trim |
| Largest trim step (%) | all 31 steps, from the measured bit weights | 0.27 | 0.33 | 0.23 | | extracted | trim |
| MDAC residue line error (% of fine full scale) | end of a 125 ns amplify phase | 0.0069 | 0.053 | 0.024 | 0.1 max | extracted | residue (residue_linearity) |
| MDAC residue memory (%) | same input after a residue at each end of the range | 0.0001 | 0.11 | 0.0000 | | extracted | residue |
| MDAC output at the shifted coarse trip point (V) | 20 mismatch samples at tt, worst | 0.361 | | | 0.5 max | extracted | redundancy (redundancy_peak) |
| OTA open-loop DC gain (dB) | mdac_core alone | 62.4 | 63.8 | 60.3 | 50 min | extracted | ota_gain (ota_gain) |
| OTA saturation margin (mV) | +-0.47 V residue, end of the estimate phase | | 104.5 | | 100 min at ss_cold | extracted | headroom (ota_headroom) |
| MDAC differential phase margin (deg) | worse of the estimate and level-shift phases | 91.8 | 92.7 | 92.3 | 60 min | extracted | stability (ota_phase_margin) |
| MDAC loop crossover (MHz) | estimate and level-shift phases | 6.5 and 5.0 | 5.0 and 4.2 | 8.4 and 6.1 | | extracted | stability |
| MDAC common-mode phase margin (deg) | | 97.8 | 97.9 | 98.4 | 45 min | extracted | stability (cmfb_phase_margin) |
| Coarse comparator offset (mV) | 30 mismatch samples at tt, mean +- 3 sigma | -5.46 to +5.02 | | | +-10 | schematic | comparator (comparator_offset) |
| Coarse comparator decision (ns) | 1 mV overdrive, strobe to ready | 1.40 | 1.78 | 1.18 | 3 max | schematic | comparator (comparator_decision) |
| Comparator ready during reset (share of VDD) | | 1.1e-4 | 1.5e-4 | 6e-5 | 0.1 max | schematic | comparator (comparator_ready_reset) |
| Bias start-up (us) | 10 us supply ramp | 0.39 | 0.50 | 0.40 | 5 max | schematic | startup (bias_startup) |
| Bias start-up (us) | 10 ms supply ramp from zero current | 423 | 546 | 423 | 1000 max | schematic | startup (bias_startup_slow) |
| Supply power (mW) | 4 MS/s, logic included, bench sources excluded | 0.87 (0.77 analog, 0.10 logic) | | | 2.4 max | extracted, the logic part an OpenSTA estimate | power (power) |
| Control logic, routed | stock OpenROAD flow, ss_n40C_1v60 and ff_n40C_1v95 with 5% derate | 0 violations, setup slack 0.092 ns, hold slack 0.019 ns | | | 0 max, 0 ns min, 0 ns min | extracted layout of the routed logic | flow (flow_routing, flow_setup_slack, flow_hold_slack) |
| Control logic | self-checking bench on the ideal model, reset test in Icarus | 0 failures, 0 unknown outputs | | | 0 max, 0 max | RTL | logic (logic_bench, logic_reset) |
| MDAC core layout | KLayout and Magic DRC, LVS | 0 errors, match | | | 0, match | drawn layout | mdac_core sign-off |

A parameter with no limit is printed for information and gates nothing. The rows redundancy_peak, bias_startup_slow, comparator_decision, comparator_ready_reset, ota_headroom and model_trim_gain_error, and ota_gain of the mdac_core configuration, are the project's, and every other row is locked.

The staircase shows code errors from the coarse decisions, the fine SAR and the logic, but it cannot show an interstage gain error. Its ten levels sit at fixed places inside their coarse steps, so a gain error e moves a code by at most 16 e LSB, and a gain error of several percent still passes. The gain is held by the trim rows.

### Plots

![Model spectrum at the worst corner](spectrum.png)

The spectrum is the model's at ff_hot, its worst corner in the run named above. It is a flat floor of quantisation and noise with one spur at 0.958 MHz, 82 dB under the signal, which is no low-order harmonic of the input. Model SNDR over input level from -0.5 to -60 dBFS, noise seed and mismatch draw at ss_cold is tabulated in *Model SNDR over input level, noise seed and mismatch draw*.

![Staircase at tt](staircase.png)

![MDAC residue line error at the three corners](residue.png)

![Gain trim at the three corners](trim.png)

The trim plot shows the gain from the measured bit weights, with the seven measured codes as dots. The largest steps are at the low codes and the steps at codes 8, 16 and 24 are the smallest (0.09 to 0.15 %), because every set bit also hangs its wiring on the output (design note *MDAC layout: trim bit weights*).

![Drawn MDAC core](layout.png)

The spectrum, staircase, residue and trim plots are drawn from the sign-off run named above, and the layout picture from the GDS that `make layout` writes.

### Noise and matching

ngspice's devices make no noise in a transient run, so no noise figure here comes from a conversion, and each is an estimate from `.noise`.

| Noise | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Comparator, input-referred (uV rms) | 222 | 181 | 257 | schematic, `.noise` of the preamplifier's tail and pair at mid-integration, integrated through its integration window of about 0.7 ns, in the model bench (coarse_noise_v, fine_noise_v) |
| Coarse top plates while tracking, referred to the input (uV rms) | 123 | 106 | 137 | schematic CDAC in the model bench's block run, `.noise` from 1 kHz to 100 GHz (sampler_ktc_v) |
| Fine top plates while tracking, at the MDAC output (uV rms) | 201 | 167 | 224 | as above (fine_ktc_v) |
| OTA, CLS and CMFB in the level-shift phase, at the MDAC output (uV rms) | 336 | 288 | 387 | extracted MDAC core in the stability deck's circuit, `.noise` from 1 kHz to 100 GHz (mdac_noise_v) |

The model holds every term of this table. The comparator's estimate leaves out the latch and the reset kT/C of the preamplifier's outputs, which reach the input divided by the preamplifier's gain. Divided by the gain of 16, the OTA's share at the input is 18 to 24 uV rms, under the 60 uV that the plan budgets for it.

The mismatch samples of the transistor benches use the kit's combined models, in which a MIM capacitor's sigma is 0.47 % um divided by the square root of its area, with the kit's edge bias added to W and L. That is 0.22 % for the 2 x 2 um unit u. The older per-device model file of the kit states 2.8 % um. The model takes its CDAC weights from the netlist through the same combined models, so 0.22 % a unit is the figure that it uses. In CI the model bench runs at the corners, which draw no mismatch, and the weights read binary. `make sweep` draws the weights and the comparator offsets ten times at ss_cold and converts the same sine with each draw (*Model SNDR over input level, noise seed and mismatch draw*).

### Area

The drawn MDAC core measures 1.369e5 um2 (mdac_core.area_um2 of the sign-off run named above), most of it the unit array of 2 x (8 + 4 + 31 + 36 + 175 + 65) = 638 MIM units with its dummy ring, the trunks beside it and the switch and amplifier rows below it. The control logic's routed core is 5,921 um2 from the stock flow (flow bench). The rest of the macro is not drawn, and its area is an estimate from its device count of about 0.05 mm2, made up of 384 coarse and fine CDAC units of 2 x 2 um (2 x 128 and 2 x 64), 61.8 pF of MIM decoupling on VREFP, VREFN and VCM (about 30,000 um2), the logic's core and an allowance for the switches, the comparators and routing.

## Not met or not built yet

Every row of the sign-off is met, the stretch row of SNDR included. The open items below are judged by no gating row, and no release is cut while one stands.

| Item | What it means | Best figure |
|---|---|---|
| crossed_headroom | At crossings of the locked corners the OTA keeps less than the 100 mV saturation margin that the project row holds at ss_cold. The residue line error is still met at each of them. | -92 mV at ff, 1.71 V, 85 C (the p cascode at -0.44 V residue), -5 mV at ss, 1.71 V, 85 C, 36 mV at ff_hot with high passives and 98 mV at ff, 1.89 V, -40 C, extracted (`make crossed`, outside CI) |
| trim_step | The specification's trim step below 0.2 % is not met on the drawn core, because each set bit hangs its wiring on the output. | largest trim step in the results table, extracted |
| trim_coverage | Read strictly, a range of +-3 % about 16 is not covered at ff_hot, because the drawn core's gain there sits about 1.3 % below tt. The reach row is met. | interstage gain at trim code 0 at ff_hot in the results table, 2.2 % above 16, extracted |

Apart from these items, only the MDAC core is drawn, and the rest of the macro is schematic. The bootstrapped input switch and a second channel sharing the MDAC are later work.
