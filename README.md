# reunite-sar

reunite-sar is a 10-bit, 4 MS/s pipelined-SAR ADC hard macro for the analog front end of a SKY130
microcontroller. A 5-bit coarse SAR samples the 1 V differential input on its bottom-plate CDAC, and the
same CDAC is the input capacitor of a gain-of-16 residue amplifier (MDAC). The MDAC's telescopic-cascode
OTA uses correlated level shifting (CLS) to reach the interstage accuracy of a gain-boosted amplifier. A
6-bit fine SAR with one bit of redundancy converts the residue while the coarse SAR takes the next sample,
and a 5-bit gain trim, set from pins once on the production tester, matches the interstage gain to the
digital weight. The macro runs from 1.71 to 1.89 V over -40 to 85 C.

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

## Results

Every figure comes from the schematic: no block is drawn yet, and the real-number model is not built
yet. Each row names its locked or project row in `signoff/`. The figures are from the sign-off run of commit 930e960 (CI on a clean clone, 2026-12-20),
the whole `signoff run signoff/reunite.toml` on a clean clone at the three corners (tt: 1.8 V, 27 C;
ss_cold: ss, 1.71 V, -40 C; ff_hot: ff, 1.89 V, 85 C), with fixed-seed mismatch samples at tt.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Mismatch at tt |
|---|---|---|---|---|---|---|
| staircase_typical | code error after trim (LSB) | 1.5 max | 0.40 | | | |
| staircase_corners | code error, trim code from 27 C (LSB) | 3 max | 0.40 | 0.68 | 0.40 | |
| residue_linearity | residue line error (% fine FS) | 0.1 max | 0.022 | 0.080 | 0.088 | |
| trim_range | trim reach (%) | 3 min | 3.05 | 3.21 | 3.0008 | |
| trim_gain_error | gain error after the search (%) | 0.15 max | | | | 0.101 worst of 20 |
| comparator_offset | coarse comparator offset (mV) | +-10 | | | | -6.60 to +5.86 (mean +- 3 sigma, 30) |
| power | supply power with logic (mW) | 2.4 max | 0.82 | | | |
| ota_phase_margin | differential loop phase margin (deg) | 60 min | 93.4 | 95.9 | 93.9 | |
| cmfb_phase_margin | common-mode loop phase margin (deg) | 45 min | 90.0 | 99.2 | 88.2 | |
| bias_startup | bias settling after a 10 us ramp (us) | 5 max | 0.39 | 0.50 | 0.40 | |
| bias_startup_slow (project) | bias settling on a 10 ms ramp (us) | 1000 max | 423 | 546 | 423 | |
| redundancy_peak (project) | MDAC output at the shifted coarse trip point (V) | 0.5 max | | | | 0.314 worst of 20 |
| comparator_decision (project) | strobe to ready at 1 mV (ns) | 3 max | 1.00 | 1.24 | 0.85 | |
| comparator_ready_reset (project) | ready during reset (share of vdd) | 0.1 max | 6e-5 | 7e-5 | 7e-5 | |
| sndr_model, sndr_model_stretch | model SNDR (dB) | 56 min, 59 stretch | not built | | | |
| model_agreement | model against transistors (LSB) | 1 max | not built | | | |
| logic_bench, logic_reset | logic bench and reset test | 0 max | not built | | | |
| flow_routing, flow_setup_slack, flow_hold_slack | stock flow on the logic | 0 max, 0 min | not built | | | |

The power splits into 0.74 mW for the analog blocks, taken from the supply current of the transient over two
conversions, and 0.08 mW for the logic, an OpenSTA estimate on the synthesised netlist at a stated switching
activity. The verdict of that run is SIGNOFF OPEN: every row that fails is a part not built yet, and
`signoff/pending` lists each one.

That CI run (`.ci/run` with an empty HOME, build, 46 tests and the whole sign-off) took 23 min 2 s of wall
time and 173 core minutes of CPU (user and system time of every process) on this 8-core machine. Four
clean-clone runs of the same circuits gave the same figures and took 140, 172, 164 and 173 core minutes,
because the speed of this machine varied between them, so the plan's budget of 150 core minutes is met only in
the fastest run. The staircase bench takes 14 to 17 core minutes a corner, the redundancy bench about 2.2 a
sample and the trim bench about 1.8 a run. A machine with 2 cores would need about 85 minutes of wall time,
within CI's 120.

## Running it

You need the machine's EDA tools on the PATH (ngspice with XSPICE and d_cosim, Verilator, Yosys, OpenSTA
as `sta`, Icarus Verilog, Magic), the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off tool. `.ci/run` checks for each of them and installs the Python packages.

Set up and run the main bench, the whole converter on the DC staircase at the typical corner:

    make build && signoff sim signoff/reunite.toml staircase --corner tt

Run the tests:

    make test

`python3 scripts/plots.py build/signoff/reunite` redraws the datasheet plots from a sign-off run, and needs
matplotlib, which CI does not install because it does not draw them.

`make build` also draws the MDAC core: `make layout` runs `layout/mdac_core.tcl` in Magic, which reads the
schematic and `cells/mdac_units.tsv` and writes `build/layout/mdac_core.gds` in a few seconds. Its DRC, LVS
and extraction are checked by `signoff run signoff/mdac_core.toml --only drc,lvs,pex`, and
`$PYTHON_EXE scripts/layout_png.py` redraws `doc/layout.png` from it.

`make signoff` runs the whole sign-off (`signoff run signoff/reunite.toml`), which is what CI runs after the
tests. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items, `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the converter top `reunite_adc.spice` with the control wrapper `ctrl.spice` |
| `rtl/` | conversion control `sar_ctrl.sv` and its d_cosim wrapper |
| `layout/` | Magic script that draws the MDAC core from its schematic and unit table |
| `reunite/` | Python command benches, measurements and the tester's trim search |
| `benches/` | plain ngspice decks |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `scripts/` | generators and the logic power estimate |
| `doc/` | design review, design notes and failure notes |
| `tests/` | pytest tests of the measurements; `tests/cases/` holds inputs written here, `tests/fixtures/` files from elsewhere |
