# reunite-sar real-number model

The model in `model/` is a SystemVerilog model of the converter in real numbers, built around the project's own conversion control `rtl/sar_ctrl.sv`, which it uses unchanged. Every analog block is one short module that computes its output from its inputs at the edges of the control's phases, so the codes come out of the same decision order, window timing, missing-bit fill and overlap-and-add as on transistors. It runs in Icarus Verilog.

| Module | File | Block | What it computes |
|---|---|---|---|
| `reunite_model` | `reunite_model.sv` | converter top | pins of `cells/reunite_adc.spice` (CLK, RST_N, TRIM[4:0], DOUT[9:0], DRDY) with a real differential input VIN |
| `sampler` | `sampler.sv` | input sampler | holds VIN with second- and third-order terms and kT/C noise when C_TOP_I falls |
| `coarse_cdac` | `coarse_cdac.sv` | coarse CDAC | DAC level from C_UP and C_DN and five weights, and the comparator input, attenuated by the top-plate parasitic |
| `comparator` | `comparator.sv` | both comparators | decision with offset and Gaussian noise a fixed time after EN rises, held through reset, ready low a reset time after EN falls |
| `mdac` | `mdac.sv` | residue amplifier | G(trim) x (held input - coarse DAC level), with the estimate and level-shift errors, a cubic term, the OTA's noise and fine kT/C |
| `fine_cdac` | `fine_cdac.sv` | fine CDAC | holds the residue when F_SMP_I falls, DAC level from F_UP and F_DN and five weights |
| `model_parameters` | `parameters.sv` | package | parameters, their file reader and the noise seeds |

## Operation

The coarse DAC level is REFERENCE x (sum of w s) / W, where REFERENCE is the 0.5 V differential reference, s is +1 for a cap on VREFP, -1 on VREFN and 0 on VCM, and W is the sum of the five weights and the dummy. The dummy samples the input and then stays on VCM, which gives the half-LSB shift of the residue. The coarse comparator sees (held - level) x W / (W + parasitic). The fine stage works the same way with its own weights, except that it has no attenuation, and its sixth decision is taken against the level set by the first five.

The gain at a trim code follows from 1/G = 1/mdac_gain plus mdac_trimK for every set bit K, which is the form that `reunite/trim_bench.py` fits to the transistor runs. The residue is formed when M_EST_I falls: the estimate phase leaves a relative error e1, and the level-shift phase takes back all but e2 of what is left, so the residue is (1 - e1 e2) times G (x - level) less its cubic term, plus the OTA's output noise and the fine kT/C noise. The fine SAR takes it when F_SMP_I falls, 50 ns later.

A comparator holds its last decision through reset, and its output is unknown until the first one. Ready rises 0.01 ns (READY_GATE_NS) after the output and falls without delay. On transistors that delay is 0.33 ns or more, but the logic in the model has no delay of its own, so any delay keeps the order. The decision time is counted from EN rising to ready rising. If the decisions outlast the window, the logic fills the missing bits as on transistors, and the fine range takes the error only for inputs within half a coarse step of the missing decision's threshold.

With every parameter at its default the model is the ideal converter, and its transfer is

    D = 32 C + F - 16 = floor(1024 (VIN + 0.5)), clipped to 0..1023

because C = floor(32 (VIN + 0.5)), clipped to 0..31, and F = floor(64 r + 32), clipped to 0..63, with the residue r = 16 (VIN - (C - 15.5) / 32).

## Parameters

The parameters are read from a file of `name value` lines, given as `+params=FILE`. Blank lines are skipped. An unknown name, a line that is not a name and one number, or a value that the equations cannot take (a gain or a weight that is not positive, a negative noise or time) stops the run with a non-zero exit. Noise is drawn from one generator a source, seeded from `+seed=N` (default 1) and the source's own number.

| Name | Default | Unit | Meaning |
|---|---|---|---|
| sampler_a2, sampler_a3 | 0 | 1/V, 1/V^2 | held = v + a2 v^2 + a3 v^3; a sine of amplitude A gives HD2 = a2 A / 2 and HD3 = a3 A^2 / 4 |
| sampler_ktc_v | 0 | V rms | kT/C noise of the coarse top plate, differential, referred to the input |
| coarse_weight4 to coarse_weight0 | 16, 8, 4, 2, 1 | coarse units | bit capacitors, MSB first |
| coarse_dummy | 1 | coarse units | dummy, sampled on the input and then held on VCM |
| coarse_parasitic | 0 | coarse units | top-plate capacitance outside the array (Cf, Ca, comparator and OTA inputs, wiring) |
| coarse_offset_v, coarse_noise_v | 0 | V, V rms | at the comparator input; a positive offset raises the codes |
| coarse_decision_ns, coarse_reset_ns | 3, 0.5 | ns | EN rising to ready rising, EN falling to ready falling |
| mdac_gain | 16 | | gain at trim code 0 |
| mdac_trim4 to mdac_trim0 | 0 | | change of 1/G when the bit is set |
| mdac_estimate_error, mdac_shift_error | 0 | | relative error left by the estimate phase, and share of it left by the level-shift phase |
| mdac_cubic | 0 | 1/V^2 | residue = r - k r^3, with r the residue at the output |
| mdac_noise_v | 0 | V rms | OTA noise, differential, at the MDAC output |
| fine_ktc_v | 0 | V rms | fine kT/C noise, differential, at the MDAC output |
| fine_weight4 to fine_weight0 | 32, 16, 8, 4, 2 | u | bit capacitors, MSB first |
| fine_dummy | 2 | u | caps held on VCM |
| fine_offset_v, fine_noise_v | 0 | V, V rms | at the fine comparator input |
| fine_decision_ns, fine_reset_ns | 3, 0.5 | ns | as for the coarse comparator |

## Running it

You run the model from Python with `reunite/model.py`. `build(folder)` compiles the model and its file-driven bench (`model/run.sv`) once, and `convert(params, inputs, trim_code, folder, seed=1)` converts a list of inputs, one a conversion, and returns their codes in order. It raises if the compile or the run fails, or if the codes are not exactly one a conversion in 0..1023.

    from reunite import model
    model.build("build/model")
    codes = model.convert({"mdac_gain": 16.2}, [0.1, -0.2], 16, "build/model")

`make model` compiles the same bench into `build/model/reunite_run.vvp`, which takes `+input=FILE` (one differential input in volts a line), `+output=FILE` (one code a line), `+trim=N`, `+params=FILE` and `+seed=N`. Each input is presented from the start of its conversion, so it is held through the coarse tracking. A sine file therefore holds the value at each sampling instant. The bench stops with an error if a code is still missing four conversions after the last input.

A run of 10^5 conversions took 24 to 27 s on this machine, with and without noise, while the CDACs called a function for the side of each bottom plate. They now take it from a macro (`SIDE` in `parameters.sv`), and a run of 32768 conversions gives the same codes in 17.3 s of CPU against 22.5 s, the two run side by side. Each run also calls `$dist_normal` for every comparator decision, which costs about a sixth of it.

## Model bench

The `model` bench (`python3 -m reunite.model_bench`, in `signoff/reunite.toml`) takes the model's parameters from short block runs of the transistor circuit at the corner, trims the model as the tester does, and then converts a coherent sine near Nyquist. Every block run includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the MDAC core is the extracted one.

| Parameter | Block run | How it is read |
|---|---|---|
| mdac_gain, mdac_cubic | coarse CDAC, MDAC and fine CDAC, four conversions at coarse code 16 with residues of -0.45, -0.2, +0.2 and +0.45 V, trim code 0 | residue at the end of the level-shift phase fitted as o + G x + b x^3, with k = -b / G^3 |
| mdac_trim4 to mdac_trim0 | the same chain, the two middle conversions at each trim bit alone | 1/G at the bit less 1/G at code 0 |
| mdac_estimate_error | the same run as the gain | 1 less the gain at the end of the estimate phase over the final gain |
| mdac_shift_error | none | zero, because what the level-shift phase leaves is inside the measured gain |
| coarse_parasitic | the same run, the summing nodes before the estimate phase | 32 (1/a - 1), with a the slope of the comparator input against the input |
| sampler_a2, sampler_a3 | the chain on a 1.78 MHz sine at -0.5 dBFS, 9 coherent conversions of 4 cycles at their ideal coarse codes, trim code 0 | held input rebuilt from each residue, its second and third harmonics projected on a memoryless term |
| sampler_ktc_v | coarse CDAC tracking, `.noise` on the top plates | integrated differential noise, 1 kHz to 100 GHz |
| fine_ktc_v | fine CDAC tracking, `.noise` on the top plates | as for the coarse CDAC |
| coarse_weight4 to coarse_dummy, fine_weight4 to fine_dummy | each CDAC from the netlist, one array with each bit set alone on the references in turn, top plates open | differential top-plate swing for each bit for a reference swing at 1 MHz, scaled so that the bits and the dummy sum to 32 (coarse) or 64 (fine); the dummy is drawn as the LSB cap and is taken equal to it |
| coarse_offset_v, fine_offset_v | the comparator bench's deck (`benches/comparator.sp`) on the coarse CDAC, and the same deck with the fine CDAC in its place, each ending once it prints its trip point | the trip point that the deck prints, negated |
| coarse_noise_v, fine_noise_v | the comparator's tail and input pair taken from the netlist, `.noise` with both drains held at two thirds of the supply; a transient of one decision for the window | input-referred density integrated through an integrator of the window T, sinc^2(f T), from 1 kHz to 100 GHz, where T runs from the strobe to the preamplifier outputs falling to a third of the supply. Both comparators are the one cell and take the same figure |
| mdac_noise_v | the stability deck's circuit (`benches/stability.sp`) with its loop probes open and its operating-point resistors silent, `.noise` on the output in each amplify phase | integrated differential output noise of the level-shift phase, 1 kHz to 100 GHz; the estimate phase's figure is printed beside it |

The sampler run takes nine conversions, the fewest near this frequency that keep the third harmonic clear of the second, fourth, fifth and seventh. With four cycles in nine samples the third harmonic falls on bin 3, which it shares only with the sixth, the second and seventh fall on bin 1 and the fourth and fifth on bin 2. The input switches' lag also makes a fifth harmonic, 40 uV at ss_cold against 74 uV of third in a sixteen-sample record, so a record that folds the fifth onto the third (eight samples of three cycles, for one) must not be used.

The chain runs at reltol 1e-3, as the trim search on transistors does. ngspice's devices are silent in transient, so every noise term is an estimate from `.noise`, not sampled noise. The comparator's estimate leaves out the latch and the reset kT/C of the preamplifier outputs, which reach the input divided by the preamplifier's gain. The OTA's noise is taken from the level-shift phase alone, because that phase corrects the estimate phase's output, noise included, as it corrects its settling error (12-bit compact multiple-columns-shared-parallel pipeline-SAR ADC for high speed CIS, section 2.3).

The bench runs at the corners only, where the header draws no mismatch, so the CDAC weights and the comparator offsets it takes are the nominal ones. The same bench run as a mismatch sample would take both from that sample's draw, but CI does not run it so.

The tester's search (`reunite/tester.py`) then runs on the model with four repeats of every level, and the bench prints the code that it chose, the tester's estimate of the gain error there and the model's own gain error at that code, `gain_error_pct`, which the project row model_trim_gain_error holds to 0.15%. The four repeats are needed at ss_cold. With two or one the tester's estimates there moved by up to 0.04%, and the search kept code 14, where the model's gain error is 0.161%, in place of code 13 (0.121%). Last, a 4096-point coherent sine of 1997 cycles (1.950 MHz) at -0.5 dBFS is converted at that code, and `reunite/spectrum.py` gives `sndr_db`, `sfdr_db` and `enob`.

The staircase bench converts its ten levels on the transistors from the first conversion after reset. It also converts them on the model, after the model's own warm-up conversion, at the trim code of its own search, with the MDAC's terms measured at that code and the two kT/C terms from its own short runs (`dc_parameters`). It prints the model's codes beside the transistors', `agreement_lsb` (the difference of the two worst code errors, the row model_agreement) and `level_difference_lsb`, the largest difference between the two code errors at any one level, so that an agreement by chance is seen.

### Results of the model bench

These figures are from the model bench in the CI run of commit a0ef4ec (`.ci/run` on a clean clone), on the extracted MDAC core. `signoff sim signoff/reunite.toml model --corner C --samples 0` runs the same bench at one corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db | 60.63 | 60.62 | 60.48 |
| sfdr_db | 81.9 | 74.9 | 81.7 |
| trim code, model gain error after the search (%) | 15, 0.055 | 13, 0.121 | 10, 0.0050 |
| sampler_a3 (1/V^2) | -0.00032 | -0.00282 | 0.00037 |
| sampler_ktc_v (uV rms) | 123 | 106 | 137 |
| coarse_noise_v, fine_noise_v (uV rms) | 222 | 181 | 257 |
| mdac_noise_v, level-shift phase (uV rms at the output) | 336 | 288 | 387 |
| MDAC output noise, estimate phase (uV rms, printed only) | 391 | 317 | 472 |
| coarse_offset_v, fine_offset_v (uV) | 87, 104 | 70, -102 | 77, 9 |
| mdac_estimate_error | 0.068 | 0.100 | 0.060 |

The sampler run now takes nine conversions in place of sixteen. `signoff sim` of the bench at each corner then gave the figures below, with the same trim codes, the same gain errors and every other parameter the same to its printed digits.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db | 60.620 | 60.628 | 60.488 |
| sfdr_db | 82.1 | 75.1 | 81.6 |
| sampler_a2 (1/V) | -3.9e-5 | 2.2e-4 | 1.5e-5 |
| sampler_a3 (1/V^2) | -0.00042 | -0.00297 | 0.00021 |

Both CDACs' weights read binary to five digits at every corner, because the corners draw no mismatch and every bit is made of the same unit cell. `make sweep` repeats the weight and offset runs under the kit's mismatch draws (`doc/sweep.md`).

The worst corner is ff_hot. Its spectrum is a flat floor of quantisation and noise with one spur at 0.958 MHz, 82 dB under the signal, which is no low-order harmonic of the input. Its trim search tried codes 16 (-1.20 %), 8 (+0.42 %), 12 (-0.48 %), 10 (-0.07 %) and 9 (+0.15 %) and kept 10, where the model's own gain error is 0.005 %. At ss_cold the third harmonic of the sampled input was 63.6 dB under the signal with the first input switches, which held the SNDR at 58.96 dB, and it is 74.9 dB down with the wider ones (`doc/notes/cdac-input-switch-linearity.md`). At tt the search keeps code 15, because its estimates at codes 15 and 16 lie within its resolution. With the planted fault `tests/faults/sampler_pfet_minimum.patch` applied to a copy, the model bench gave sndr_db = 34.97 at ss_cold and 57.97 at tt, so the row sndr_model misses at ss_cold. With the nine-conversion sampler run the fault gave sampler_a3 = -0.286 and sndr_db = 35.50 at ss_cold.

## Logic bench and reset test

`python3 -m reunite.logic_bench` (also `make logic`) compiles and runs two testbenches, and prints `failures = N` and `unknown_outputs = N`. It exits non-zero if a compile or a run fails or a line is missing. `signoff sim signoff/reunite.toml logic` runs it as the `logic` bench, which holds the rows logic_bench and logic_reset.

| Testbench | Stimulus | Check | Figure |
|---|---|---|---|
| `model/logic_check.sv` | model with every parameter at its default: both ends of full scale and 0.01 LSB inside and outside them, far outside, either side of every coarse transition by 0.01 and 0.5 LSB, every code once, 2000 random inputs over +-0.55 V (3160 conversions) | each code against the ideal transfer above, every failure printed; a code that never comes counts as a failure | failures |
| `model/reset_check.sv` | model with the clock running, RST_N falling 2 ns after power-up and held across two clock edges, then again after the second coarse decision and after the third fine decision of later conversions | every output bit of `sar_ctrl`, on both edges of CLK, CRDY and FRDY, from the first falling edge of RST_N; after each reset the converter must decide and give a known code within 30 cycles | unknown_outputs |

The planted fault `tests/faults/logic_overlap_offset.patch` subtracts 15 instead of 16 in the overlap-and-add, and must fail the row logic_bench.

## Results

`signoff sim signoff/reunite.toml logic` gave failures = 0 and unknown_outputs = 0 in about 2 s. On a scratch copy of the project with the planted fault applied, the same command gave failures = 2955, so the row logic_bench missed, and unknown_outputs = 0. The fault was not run through `signoff run --only faults`, because that also runs the transistor fault of the bias start-up.
