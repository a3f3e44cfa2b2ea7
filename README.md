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

The datasheet ([`doc/datasheet.md`](doc/datasheet.md)) tells you how to connect, clock, reset and trim the macro, and
gives its characteristics with the source of each figure.

## Results

The MDAC core (OTA, CMFB, CLS network, feedback, attenuation, trim and shunt capacitors) is drawn in Magic,
and every bench that holds it simulates its extracted netlist (capacitance only). The other blocks are
schematics with the kit's junction areas and estimated wire loads. The real-number model (`doc/model.md`)
takes its parameters from short block runs of the same circuit at each corner and gives the SNDR. Each row
names its locked or project row in `signoff/`. The figures are from the CI run of commit a0ef4ec (`.ci/run` on
a clean clone with an empty HOME, 2026-12-20): the whole `signoff run` of both configurations at the three
corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.71 V, -40 C; ff_hot: ff, 1.89 V, 85 C), with fixed-seed mismatch
samples at tt.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Mismatch at tt | Source |
|---|---|---|---|---|---|---|---|
| staircase_typical | code error after trim (LSB) | 1.5 max | 0.40 | | | | extracted MDAC core |
| staircase_corners | code error, trim code from 27 C (LSB) | 3 max | 0.40 | 0.68 | 0.40 | | extracted MDAC core |
| residue_linearity | residue line error (% fine FS) | 0.1 max | 0.0069 | 0.053 | 0.024 | | extracted MDAC core |
| trim_range | trim reach (%) | 3 min | 3.49 | 3.84 | 3.26 | | extracted MDAC core |
| trim_gain_error | gain error after the search (%) | 0.15 max | 0.0089 | 0.045 | 0.042 | 0.110 worst of 20 | extracted MDAC core |
| comparator_offset | coarse comparator offset (mV) | +-10 | | | | -5.46 to +5.02 (mean +- 3 sigma, 30) | schematic |
| power | supply power with logic (mW) | 2.4 max | 0.87 | | | | extracted MDAC core; logic part from OpenSTA |
| sndr_model | SNDR at 1.950 MHz, -0.5 dBFS (dB) | 56 min | 60.63 | 60.62 | 60.48 | | model, parameters from the extracted MDAC core |
| sndr_model_stretch | the same (dB) | 59 min, stretch | 60.63 | 60.62 | 60.48 | | model |
| model_trim_gain_error (project) | model gain error after the tester's trim (%) | 0.15 max | 0.055 | 0.121 | 0.0050 | | model |
| model_agreement | worst staircase code error, model against transistors (LSB) | 1 max | 0.049 | 0.236 | 0.049 | | model and extracted MDAC core |
| ota_phase_margin | differential loop phase margin (deg) | 60 min | 91.8 | 92.7 | 92.3 | | extracted MDAC core |
| cmfb_phase_margin | common-mode loop phase margin (deg) | 45 min | 97.8 | 97.9 | 98.4 | | extracted MDAC core |
| bias_startup | bias settling after a 10 us ramp (us) | 5 max | 0.39 | 0.50 | 0.40 | | schematic |
| bias_startup_slow (project) | bias settling on a 10 ms ramp (us) | 1000 max | 423 | 546 | 423 | | schematic |
| redundancy_peak (project) | MDAC output at the shifted coarse trip point (V) | 0.5 max | | | | 0.361 worst of 20 | extracted MDAC core |
| comparator_decision (project) | strobe to ready at 1 mV (ns) | 3 max | 1.40 | 1.78 | 1.18 | | schematic |
| comparator_ready_reset (project) | ready during reset (share of vdd) | 0.1 max | 1.1e-4 | 1.5e-4 | 6e-5 | | schematic |
| ota_headroom (project) | smallest OTA saturation margin at +-0.47 V residue (mV) | 100 min at ss_cold | | 104.5 | | | extracted MDAC core |
| ota_gain (mdac_core) | OTA open-loop DC gain (dB) | 50 min | 62.4 | 63.8 | 60.3 | | extracted MDAC core |
| mdac_core DRC, LVS | KLayout and Magic DRC errors, LVS | 0, match | 0, match | | | | layout |
| logic_bench, logic_reset | logic bench failures, unknown outputs after reset | 0 max | 0, 0 | | | | RTL and model |
| flow_routing, flow_setup_slack, flow_hold_slack | routing violations, worst setup and hold slack of the routed logic (ns) | 0 max, 0 min | 0, 0.092, 0.019 | | | | stock flow at ss_n40C_1v60 and ff_n40C_1v95 |

The verdict of both configurations in that run is SIGNOFF PASS: every locked and project row is met at every
corner, the stretch row of SNDR included. `signoff/pending` still lists four items that no gating row judges:
the OTA's saturation margin at crossings of the locked corners (`doc/crossed-corners.md`), down to -92 mV at
ff, 1.71 V and 85 C, where residue_linearity is still met, the trim step and trim coverage described below,
and the time of CI itself. All four planted faults were caught: the bias start-up gate on the wrong net fails
bias_startup, the layout's centre unit on trim bit 1's nets fails LVS, an overlap-and-add offset off by one
fails logic_bench, and a sampling-switch pfet left at minimum width drops the model's SNDR to 35.0 dB at
ss_cold (58.0 dB at tt, from the runs in `doc/notes/cdac-input-switch-linearity.md`).

The search on transistors reads the MDAC output, not output codes: it applies two DC levels 25 mV apart
inside coarse code 16 and takes the gain from the change of the residue. The tester's search on output codes
(`reunite/tester.py`) runs on the model, before its SNDR run. The staircase figure can show a code error from
the coarse decisions, the fine SAR and the logic, but not a gain error: its ten levels sit at fixed places
inside their coarse steps, so an interstage gain error e moves a code by at most 16 e LSB, and a gain error of
several percent still passes. The gain is held by the trim rows. Beside agreement_lsb, the staircase bench
prints the largest difference between the model's and the transistors' code errors at any one level, 0.75,
0.73 and 0.75 LSB, because two or three of the ten codes differ by one.

The model takes every term from short block runs at the corner: the MDAC's gain, trim, cubic and
estimate-phase terms, the sampling switches' harmonics, the CDAC weights from the netlist, the comparators'
offsets from the comparator deck, and the noise of the comparator, the OTA and both samplers from `.noise`.
Its worst corner is now ff_hot, at 60.48 dB, where the spectrum is a flat floor with one spur at 0.958 MHz,
82 dB under the signal (`doc/spectrum.png`). The coarse input switches were made three times wider, because
at ss_cold their resistance peaks at mid-rail and the tracking lag that follows the input made a third
harmonic 64 dB down (`doc/notes/cdac-input-switch-linearity.md`). `make sweep` records the model's SNDR over
input level, noise seed and ten mismatch draws of the CDAC weights and comparator offsets at ss_cold
(`doc/sweep.md`, 60.49 to 60.77 dB over the draws). The comparator holds its decision through reset and raises
ready a fixed delay after it, so the bit registers see a stable decision whatever the routed delays
(`doc/notes/ctrl-ready-timing.md`). The flow bench runs the stock OpenROAD flow on `rtl/sar_ctrl.sv` to a
routed core of 5,921 um2, and times it with its extracted parasitics.

Some targets of the plan are not met, although every row is. The trim range covers 16 (1 - 3%) to 16 (1 + 3%)
at tt and ss_cold, but at ff_hot its top end is 16.36, 2.2% above 16, because the drawn core's gain at ff_hot
sits about 1.3% below tt (`doc/trim.png`). The largest trim step is 0.27, 0.33 and 0.23% (tt, ss_cold,
ff_hot), above the 0.2% of the specification's description, and the steps at codes 8, 16 and 24 are the
smallest, because every trim bit of the drawn core carries extra weight, 0.15 of a unit at tt, 0.31 at
ss_cold and 0.06 at ff_hot (`doc/notes/mdac_core-layout-trim-bits.md`). The residue memory at ss_cold is 0.11%
on the drawn core (0.0001% at tt), against a target of 0.05%: the drawn core's loop crosses over at 5.0 MHz in
the estimate phase and 4.2 MHz in the level-shift phase at ss_cold, against 7.0 MHz on the schematic, and the
memory makes most of the 0.053% line error there.

That CI run (build, 235 tests and both sign-offs) took 49 min 29 s and 284 core minutes on another 8-core
machine. A clean-clone run of 68e41da on this one took 82.7 minutes and 450.7 core minutes and ended in SIGNOFF
FAIL, because the staircase at ss_cold passed its 40-minute time-out. Its profile by bench and the cuts that
followed are in `doc/notes/ci-time.md`. The comparator bench's ramp runs stop once the trip point is bracketed,
the trim and redundancy searches take a first guess from their own readings and keep the codes and trip points
that the bisections keep, the model bench takes its weights, offsets and sampler from shorter runs, the power
bench measures one conversion, and the staircase drops its warm-up conversion and converts with xtrtol=2, which
keeps its ten codes at tt and ss_cold with about 26% fewer time points. Every figure that these cuts touch moved by less than
5% of its row's margin in the runs recorded in the note. A clean-clone run of 906d4ef, which converted the
staircase in three runs at once, held more simulations than cores and passed the time-outs of the staircase and
trim benches at ss_cold, so the split was taken out again (38e0a7a). Clean-clone runs of c2b6bce, which keeps
the cuts of 38e0a7a, each with the machine to itself, took 31.7 minutes and 186.9 core minutes
on 8 cores and 95.8 minutes and 173.1 core minutes held to two cores, both SIGNOFF PASS with the same figures
and every bench's longest run under half its time-out. The wall time on 8 cores is over its 30 minutes, and an
earlier run of the same code took about 50, so ci_time stays in `signoff/pending`. The earlier cuts drive
the chain benches' controls through resistors in place of kit buffers, give quiet phases longer time steps, and
run the trim search's decisions at reltol 1e-3 and its chosen code again at 1e-4.

## Running it

You need the machine's EDA tools on the PATH (ngspice with XSPICE and d_cosim, Verilator, Yosys, OpenSTA
as `sta`, Icarus Verilog, Magic, OpenROAD, KLayout), OpenROAD-flow-scripts under `$FLOW_HOME` (by default
`/opt/orfs/flow`), the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the
project's sign-off tool. `.ci/run` checks for each of them and installs the Python packages.

Set up and run the main bench, the whole converter on the DC staircase at the typical corner:

    make build && signoff sim signoff/reunite.toml staircase --corner tt

Run the tests:

    make test

Run the logic bench and the reset test on the real-number model (`doc/model.md`), which print `failures = 0` and
`unknown_outputs = 0` when they pass:

    make logic

Run the model bench at one corner: block runs of the circuit, the tester's trim on the model and the SNDR of a
sine near Nyquist (about 10 minutes at ss_cold with a few other runs on the machine):

    signoff sim signoff/reunite.toml model --corner ss_cold --samples 0

Run the stock OpenROAD flow on the conversion control and time it at both corners, in about five minutes on
one thread (its reports go to `build/flow/sta`):

    signoff sim signoff/reunite.toml flow

Two longer runs are make targets outside CI, and each writes its results, failures too, to a file in `doc/`:
`make sweep` (the model's SNDR over input level, noise seed and mismatch draw at ss_cold, `doc/sweep.md`, about 25 minutes)
and `make crossed` (the shortest benches at the crossings of the locked corners, `doc/crossed-corners.md`,
about 15 minutes on three threads).

`python3 scripts/plots.py build/signoff/reunite` redraws the datasheet plots from a sign-off run, and needs
matplotlib, which CI does not install because it does not draw them.

`make build` also draws the MDAC core: `make layout` runs `layout/mdac_core.tcl` in Magic, which reads the
schematic and `cells/mdac_units.tsv` and writes `build/layout/mdac_core.gds` in a few seconds. Its DRC, LVS
and extraction are checked by `signoff run signoff/mdac_core.toml --only drc,lvs,pex`, and
`$PYTHON_EXE scripts/layout_png.py` redraws `doc/layout.png` from it.

`make signoff` runs the whole sign-off of both configurations (`signoff run signoff/reunite.toml`, then
`signoff run signoff/mdac_core.toml`, the drawn core's DRC, LVS, extraction and its own row), which is what CI
runs after the tests. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items, `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the converter top `reunite_adc.spice` with the control wrapper `ctrl.spice` |
| `rtl/` | conversion control `sar_ctrl.sv` and its d_cosim wrapper |
| `model/` | real-number model of the converter around `sar_ctrl.sv`, its file-driven bench, the logic bench and the reset test |
| `flow/` | configuration, constraints and timing scripts of the stock OpenROAD flow on the conversion control |
| `layout/` | Magic script that draws the MDAC core from its schematic and unit table |
| `reunite/` | Python command benches, measurements and the tester's trim search |
| `benches/` | plain ngspice decks |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `scripts/` | generators and the logic power estimate |
| `doc/` | design review, design notes and failure notes |
| `tests/` | pytest tests of the measurements; `tests/cases/` holds inputs written here, `tests/fixtures/` files from elsewhere |
