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

RESULTS_TABLE

## Running it

You need the machine's EDA tools on the PATH (ngspice with XSPICE and d_cosim, Verilator, Yosys, OpenSTA
as `sta`, Icarus Verilog), the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off tool. `.ci/run` checks for each of them and installs the Python packages.

Set up and run the main bench, the whole converter on the DC staircase at the typical corner:

    make build && signoff sim signoff/reunite.toml staircase --corner tt

Run the tests:

    make test

`make signoff` runs the whole sign-off (`signoff run signoff/reunite.toml`), which is what CI runs after the
tests. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items, `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the converter top `reunite_adc.spice` with the control wrapper `ctrl.spice` |
| `rtl/` | conversion control `sar_ctrl.sv` and its d_cosim wrapper |
| `reunite/` | Python command benches, measurements and the tester's trim search |
| `benches/` | plain ngspice decks |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `scripts/` | generators and the logic power estimate |
| `doc/` | design review, design notes and failure notes |
| `tests/` | pytest tests of the measurements; `tests/cases/` holds inputs written here, `tests/fixtures/` files from elsewhere |
