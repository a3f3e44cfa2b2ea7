# CI time

CI must stay within 200 core minutes and 30 minutes of wall time on 8 cores, every bench's longest run within
half its time-out (the bench's `minutes` key, 30 when absent), and a run held to two cores within 100 of its 120
minutes. `scripts/ci_profile.py` records a run's process tree every 0.25 s and adds up the CPU (user and system
time) of every process by bench and run folder:

    python3 scripts/ci_profile.py record build/ci-profile.jsonl -- bash .ci/run
    python3 scripts/ci_profile.py table build/ci-profile.jsonl

A process outside a run folder is counted with its bench's Python process (SIGNOFF_DIR), so the model bench's
Icarus runs count with the model bench. Its last line compares the sampled CPU with the exact total of the
whole tree from wait4. A process that lives shorter than one sample is missed.

## Profile of 68e41da

A clean clone of 68e41da, run as `bash .ci/run` with CI=true and an empty HOME on this 8-core machine, ended in
SIGNOFF FAIL after 82.7 minutes and 450.7 core minutes: the staircase at ss_cold had not finished after its 40
minutes, so staircase_corners and model_agreement had no value there. The staircase at tt took 39.5 minutes.
For its last 25 minutes (the planted faults and the drawn core's configuration) the machine also ran single
bench runs, so the fault rows carry some extra load. This recording was made by an earlier form of the sampler
that read every process on the machine, and the processes outside the CI run's tree were dropped before the
table was made.

| Bench | Runs | Core minutes | Longest run (min) | Time-out (min) |
|---|---|---|---|---|
| reunite: staircase | 3 | 113.7 | 40.0 (ss_cold) | 40 |
| reunite: trim | 23 | 109.3 | 12.7 (ss_cold) | 30 |
| reunite: redundancy | 20 | 74.4 | 4.1 (tt_sample_15) | 20 |
| reunite: model | 3 | 40.9 | 14.6 (ss_cold) | 20 |
| reunite: model under fault sampler_pfet_minimum | 3 | 39.4 | 15.4 (ff_hot) | 20 |
| reunite: comparator | 33 | 33.9 | 1.4 (tt_sample_28) | 30 |
| reunite: power | 1 | 14.1 | 14.4 (tt) | 30 |
| reunite: residue | 3 | 10.4 | 3.9 (ss_cold) | 20 |
| outside sign-off | 26 | 8.3 | 82.7 (time) |  |
| reunite: headroom | 1 | 1.7 | 1.7 (ss_cold) | 10 |
| reunite: stability | 3 | 1.2 | 0.5 (ss_cold) | 30 |
| reunite: startup | 3 | 1.1 | 0.4 (ss_cold) | 30 |
| reunite: startup under fault bias_startup_gate | 3 | 1.0 | 0.4 (tt) | 30 |
| mdac_core: ota_gain | 3 | 0.1 | 0.1 (tt) | 30 |

Sampled 449.4 core minutes of the 450.7 that the whole run used, in 82.7 minutes of wall time (exit 1).

The row outside sign-off holds the build, the tests, signoff itself, and the flow and logic benches, whose
processes that earlier recording could not place.

The staircase, trim and redundancy benches took 66% of the CPU. One converter run of the staircase held 25,491
time points for 2.95 us (11 conversions) and took 33 minutes under the load of eight runs, 31.5 alone. In a
three-conversion run at tt, 63% of the CPU went to device evaluation, 21% to factoring and 8% to solving, with
49,788 Newton iterations for 8,428 accepted and 3,267 rejected time points. Most of the points fall in the
first four clock cycles of each conversion, where both SARs cycle, 390 to 450 a cycle against 50 to 110 in the
amplify phases, where the 1 ns largest step sets them.

## Cuts

Each cut keeps every sample, corner, row and planted fault. Figures are compared at the corner where the row
has the least margin, and none may move by more than 5% of that margin. The CPU times are user plus system time
of runs made with `-j 1` while two to six other runs shared the machine, so each carries the load of its moment.

### Comparator bench

Each of the deck's two ramp runs now ends once OUTP turns high after the first decision (`stop when`), because
the trip point and the bracket around it lie before that instant. The hold run that gives decision_ns and
ready_in_reset still runs whole. The simulation up to the stop is the same, so every figure is the same to the
last digit: offset -0.087188 mV, decision 1.40163 ns and ready in reset 1.0553e-4 at tt, -0.070407 mV, 1.77931
ns and 1.4656e-4 at ss_cold, and the offsets of samples 1 and 2 (-0.58166 and -0.32211 mV). One run at tt took 39
s of CPU, against 87 s before. The model bench's and the staircase's offset runs take the same deck.

### Trim and redundancy searches

The trim search takes its first guess through two codes on either side of zero, because the inverse of the gain
is close to linear in the trim code, and then walks one code at a time to the sign change, keeping the nearer
code (`trim.interpolated_search`). At a corner the two codes are the known ones nearest zero (0, 1, 2, 4, 8, 16
and 31 are measured for the reach and steps), in a mismatch sample code 16 and the code that its error and a
typical step of 0.23% point to. Wherever the gain error changes sign once over the codes, this is the code that
the five decisions and the neighbour check keep from the same measurements, and the tests compare the two on
known and on 300 random falling curves. The decisions stay at reltol 1e-3 and the chosen code is measured again
at 1e-4.

The redundancy bench reads the coarse latch's difference LP - LN in each decision run as the latch's common mode
rises through 0.1 V, and decides only at the grid points of the former seven-step bisection, next where a line
through the two differences nearest zero points. Wherever the decision turns once over the grid, the trip point
is the bisection's to the last bit. Its two residue runs became one, whose input steps from 0.2 mV below to 0.2
mV above the trip point between the two reads.

| Figure | Before | After |
|---|---|---|
| trim_gain_error, 20 samples | worst 0.1098% (sample 20), every code and error as listed in the runs | the same code and error in every sample |
| trim_range (ff_hot), step_max_pct, gain_error_pct at the corners | 3.2629%, 0.2317 / 0.3341 / 0.2687%, 0.0423 / 0.0446 / 0.0089% | the same |
| staircase's trim code at 27 C (tt, ss_cold, ff_hot) | 16, 15, 12 | 16, 15, 12, same gain errors |
| redundancy trip_mv, 20 samples | | same grid cell, at most 0.0001 mV apart |
| redundancy residue_peak_v, 20 samples | worst 0.3615 V | worst 0.3615 V, at most 0.1 mV apart (5% of the margin is 7 mV) |

Codes measured at 1e-3 in a mismatch sample fell from 5 to 2 (3 in samples 2, 11 and 20), and in the staircase's
search from 5 to 2 or 3. Decisions of the redundancy bench fell from 140 to 81 over its 20 samples.

| Run | CPU before (s) | CPU after (s) |
|---|---|---|
| trim, one mismatch sample | 238 and 187 (samples 1 and 2) | 110 to 150, mean 128 |
| trim, tt and 20 samples in one command | about 4800 | 3066 |
| trim, tt corner | 557 | 513 |
| staircase's trim search at 27 C, tt | 148 | 58 |
| redundancy, one mismatch sample | 201 and 208 | 89 to 187, mean 123 |
| redundancy, 20 samples in one command | about 4200 | 2468 |

### Staircase and power benches

The staircase converts its ten levels from the first conversion after reset, without the warm-up conversion,
and the converter run ends once its last code is read. The converter deck sets `xtrtol=2` (see Solver
settings). The model keeps its own warm-up conversion, which costs nothing and keeps its noise draws in order.
Without the warm-up, with the default tolerance, the codes were the ten of 68e41da at tt and ss_cold (51, 154,
256, 358, 461, 563, 666, 768, 870, 973 at tt and 51, 153, 256, 358, 461, 563, 665, 767, 870, 973 at ss_cold),
so code_error_lsb (0.40 and 0.685 LSB) and agreement_lsb are unchanged there. With `xtrtol=2` the converter
run gave the same ten codes at ss_cold in 17,328 time points and 1,426 s of CPU (23,526 points before) and at tt
in 17,284 points and 1,289 s (23,261 before), and the power bench's analog power at tt read 0.7658 mW against
0.7653 mW, with DRDY edges up to 0.15 ns apart. No staircase at ff_hot had been run with `xtrtol=2` when it was
committed (a4a00bb).

The power bench converts two levels and averages the supply over the second conversion, which it ends on, in
place of four levels and two conversions. It gave 0.8643 mW (0.7653 analog, 0.0990 logic) in place of 0.8656 mW,
in 381 s of CPU.

Commit 906d4ef also split the staircase's ten levels into three runs at once, each from reset, so that the bench
would take the time of its longest run. In its clean-clone CI run the three staircases held nine simulations
beside five other jobs, and with two single runs outside CI the machine carried a load of about 16 on 8 cores.
Every run then went at about half speed: the staircase at ss_cold passed its 40 minutes in its model terms
(its ten codes were those of 68e41da, and those of tt and ff_hot as well), and the trim bench at ss_cold passed
its 30 minutes in its search, where it took 12.7 minutes in the run of 68e41da. A bench that runs more
simulations than the one core that signoff gives each job slows every other job, so commit 38e0a7a goes back to
one converter run.

### Model bench

The CDAC weights come from one array with each bit set in turn, in place of five copies of the array. The
comparator offset runs end once the deck prints its trip point. The sampler's sine is taken over nine
conversions of four cycles in place of sixteen of seven, which keeps the third harmonic on a bin of its own
(shared only with the sixth) and puts the fifth and seventh, which the input switches also make, elsewhere. The
model's CDACs take each bottom plate's side from a macro in place of a function call, on which Icarus spent a
quarter of each conversion.

| Figure | Corner | Before | After |
|---|---|---|---|
| sndr_model, sndr_model_stretch | ff_hot | 60.484 dB | 60.488 dB |
| sndr_model | tt, ss_cold | 60.626, 60.615 dB | 60.620, 60.628 dB |
| model_trim_gain_error | ss_cold | 0.1208%, code 13 | 0.1208%, code 13 |
| model_trim_gain_error | tt, ff_hot | 0.0549% (15), 0.0050% (10) | the same |
| planted sampler fault, sndr_db | ss_cold | 34.97 dB | 35.50 dB, still below 56 |

Every model parameter but the sampler's a2 and a3 printed the same digits at all three corners. Run side by
side with the bench of 68e41da, one model bench took 606 s of CPU in place of 772 s at ss_cold and 532 s in
place of 656 s at tt. The six chain transients of the MDAC's terms (about 40% of the bench) and the tester's four
repeats stay: with fewer repeats the search at ss_cold kept code 14, whose gain error of 0.161% is over the row.


## Solver settings

Solver settings were tried on the converter first, because its cost is device evaluation at many time points.
Each was run on three conversions at tt (codes 512, 51 and 563 as the reference, 574 s of CPU and 8,428 time
points), and the two that changed most were taken to the whole staircase.

| Setting | Time points | CPU (s) | Codes | Kept |
|---|---|---|---|---|
| as built | 8,428 | 574 | 512, 51, 563 | |
| `bypass=1` | 8,439 | 403 | 512, 51, 564 | no |
| largest step 5 ns | 8,033 | 564 | 512, 51, 563 | no, 2% |
| `method=gear` | 11,868 | 696 | 512, 51, 563 | no |
| `xtrtol=3` | 5,123 | 382 | 512, 51, 563 | no, codes moved at ss_cold |
| `xtrtol=7` | 3,604 | 289 | 495, 54, 564 | no |
| `itl4=40` | 8,428 | 533 | 512, 51, 563, the same iterations | no |

ngspice lowers trtol from 7 to 1 in a deck that holds XSPICE devices unless xtrtol is set. With xtrtol=3 the
whole staircase at tt gave the same ten codes in 22 minutes, but at ss_cold six of the ten codes moved by one
(153, 461, 563, 665, 767 and 870 became 154, 460, 564, 666, 768 and 871), and code_error_lsb went from 0.685 to
0.873 LSB, more than the 0.116 LSB that 5% of staircase_corners' margin allows. With `bypass=1` the staircase's
trim search at 27 C read a gain error of +1.25% at code 16 where the circuit gives +0.0006%, and errors that did
not fall with the code (20: -0.52%, 18: -0.44%, 17: +0.49%), because a device whose terminals move less than
the tolerance is not evaluated again, and the MDAC's accuracy lies in such small moves. Neither setting is
used.

`xtrtol=2` was run on the converter at ss_cold, the corner whose codes `xtrtol=3` moved, and at tt, and kept all
ten codes at both with about 26% fewer time points, so the converter deck sets it. Note that the staircase's
converter runs at the default reltol of 1e-3, while the comparator bench needs 1e-4 for its trip point
(`doc/notes/comparator-reltol.md`). The codes' sensitivity to these settings is a reason to review that choice.

## After the cuts

A clean clone of 906d4ef (the cuts above with the staircase in three runs at once, without `xtrtol=2`), run
as `python3 scripts/ci_profile.py record ... -- bash .ci/run` with CI=true and an empty HOME on this 8-core
machine, ended in SIGNOFF FAIL (the mdac_core configuration SIGNOFF PASS) after 78.7 minutes and 368.0 core minutes. For its first 55 minutes
one to three single runs outside CI shared the machine.

| Bench | Runs | Core minutes | Longest run (min) | Time-out (min) |
|---|---|---|---|---|
| reunite: staircase | 3 | 132.2 | 40.0 (ss_cold) | 40 |
| reunite: trim | 23 | 90.5 | 30.0 (ss_cold) | 30 |
| reunite: redundancy | 20 | 46.2 | 3.7 (tt_sample_3) | 20 |
| reunite: model | 3 | 29.1 | 11.9 (ss_cold) | 20 |
| reunite: model under fault sampler_pfet_minimum | 3 | 27.7 | 9.9 (ss_cold) | 20 |
| reunite: comparator | 33 | 24.4 | 1.3 (tt_sample_23) | 30 |
| reunite: residue | 3 | 10.6 | 7.4 (ss_cold) | 20 |
| reunite: power | 1 | 6.1 | 7.8 (tt) | 30 |
| reunite: flow | 1 | 4.8 | 6.5 (tt) | 15 |
| outside sign-off | 18 | 2.9 | 78.7 (bash) |  |
| reunite: headroom | 1 | 1.7 | 1.8 (ss_cold) | 10 |
| reunite: startup | 3 | 1.2 | 0.6 (ff_hot) | 30 |
| reunite: stability | 3 | 1.2 | 0.6 (tt) | 30 |
| reunite: startup under fault bias_startup_gate | 3 | 1.0 | 0.3 (ff_hot) | 30 |
| mdac_core: ota_gain | 3 | 0.1 | 0.0 (ff_hot) | 30 |
| reunite: logic under fault logic_overlap_offset | 1 | 0.0 | 0.0 (tt) | 30 |
| reunite: logic | 1 | 0.0 | 0.0 (tt) | 30 |

Sampled 379.8 core minutes of the 368.0 that the whole run used, in 78.7 minutes of wall time (exit 1).

The sampled CPU exceeds the wait4 total, which leaves out processes whose parents did not wait for them, as
in the runs that timed out. The trim bench at ss_cold and the staircase at ss_cold show their time-outs as
their longest runs.

The staircase and the trim bench at ss_cold passed their time-outs (see Staircase and power benches), so
staircase_corners, model_agreement and trim_range had no value in that run. Commit 38e0a7a returns the
staircase to one converter run and keeps `xtrtol=2`. When this section was written it had not been run whole.
From the runs above, one converter run at `xtrtol=2` took about 24 minutes of CPU at ss_cold under a load of
about ten runs, from which the staircase was expected to stay over half its 40-minute time-out in a CI of
eight jobs; the runs of c2b6bce below, with the machine to themselves, kept it under half. The bench's cost is
device evaluation at the time points of the two SARs' decisions, which the settings tried here do not cut
further without moving codes.

Runs:

    python3 scripts/ci_profile.py record build/ci-profile.jsonl -- bash .ci/run    # in a clean clone
    python3 scripts/ci_profile.py table build/ci-profile.jsonl
    signoff sim signoff/reunite.toml staircase --corner ss_cold --samples 0 -j 1
    signoff sim signoff/reunite.toml comparator --corner tt --samples 4 -j 2
    signoff sim signoff/reunite.toml trim --corner tt --samples 20 -j 1
    signoff sim signoff/reunite.toml redundancy --corner tt --samples 20 -j 1
    signoff sim signoff/reunite.toml model --corner ss_cold --samples 0 -j 1
    signoff sim signoff/reunite.toml power --corner tt --samples 0 -j 1

The solver settings were tried on copies of the staircase's converter deck, cut to three conversions, run in
plain ngspice with the run folder's start-up file (SPICE_USERINIT_DIR) and `rusage all`.

## Runs of c2b6bce

The circuits, bench decks and searches of c2b6bce are those of 38e0a7a; the commits between change how the
converter and `project_file` write a run folder's files, and documents. Two clean clones of c2b6bce were run
with CI=true and an empty HOME, one after the other, each with the machine to itself: first on all 8 cores,
then held to two cores, where signoff takes its job count from the process's CPU set and so ran two jobs:

    python3 scripts/ci_profile.py record build/ci8.jsonl -- bash .ci/run                   # in a clean clone
    taskset -c 0,1 python3 scripts/ci_profile.py record build/ci2.jsonl -- bash .ci/run    # in another
    python3 scripts/ci_profile.py table build/ci8.jsonl

Both exited 0 with SIGNOFF PASS for both configurations, and their `values.csv` give the same row, place, value
and unit on every line.

| Bench | Core minutes, 8 cores | Longest run (min), 8 cores | Core minutes, 2 cores | Longest run (min), 2 cores | Time-out (min) |
|---|---|---|---|---|---|
| reunite: trim | 51.7 | 7.5 (ff_hot) | 47.0 | 6.8 (ss_cold) | 30 |
| reunite: staircase | 50.6 | 17.3 (tt) | 43.1 | 15.7 (ff_hot) | 40 |
| reunite: redundancy | 25.4 | 1.8 (tt_sample_3) | 23.5 | 1.8 (tt_sample_11) | 20 |
| reunite: model | 17.1 | 6.0 (ss_cold) | 16.1 | 5.8 (ss_cold) | 20 |
| reunite: model under fault sampler_pfet_minimum | 13.1 | 4.6 (ss_cold) | 14.2 | 5.1 (ss_cold) | 20 |
| reunite: comparator | 12.7 | 0.5 (tt_sample_10) | 12.7 | 0.5 (tt_sample_10) | 30 |
| reunite: residue | 5.2 | 1.9 (ff_hot) | 5.6 | 2.2 (tt) | 20 |
| reunite: flow | 2.9 | 3.3 (tt) | 2.4 | 2.7 (tt) | 15 |
| reunite: power | 2.7 | 2.7 (tt) | 2.9 | 2.9 (tt) | 30 |
| outside sign-off | 1.5 | | 1.4 | | |
| reunite: headroom | 0.8 | 0.8 (ss_cold) | 1.0 | 1.0 (ss_cold) | 10 |
| reunite: stability | 0.6 | 0.2 (ff_hot) | 0.6 | 0.2 (ss_cold) | 30 |
| reunite: startup | 0.6 | 0.2 (tt) | 0.5 | 0.2 (ff_hot) | 30 |
| reunite: startup under fault bias_startup_gate | 0.5 | 0.2 (tt) | 0.6 | 0.2 (ff_hot) | 30 |
| mdac_core: ota_gain | 0.1 | 0.0 (tt) | 0.0 | 0.0 (tt) | 30 |
| reunite: logic, and under fault logic_overlap_offset | 0.0 | 0.0 (tt) | 0.0 | 0.0 (tt) | 30 |

| Run | Wall time (min) | Core minutes (wait4) | reunite spec, faults (s) |
|---|---|---|---|
| 8 cores | 31.7 | 186.9 | 1334, 523 |
| 2 cores | 95.8 | 173.1 | 4830, 876 |

In both runs every bench's longest run is under half its time-out, and the core minutes are under 200; the
two-core run is inside its 100 minutes with 4.2 to spare. The wall time on 8 cores is 1.7 minutes over the 30
minutes, so ci_time stays in `signoff/pending`. On 8 cores the spec checks take about their CPU over eight
(about 172 core minutes in 22.2 minutes), and the planted faults then run for 8.7 minutes, in which the model
bench under the sampler fault has the longest run, 4.6 minutes. An earlier clean-clone run of c2b6bce, not
profiled, took about 50 minutes on 8 cores, so the wall time depends on what the machine is doing besides;
these two runs are the best case, and a loaded machine was not measured.

## Earlier cuts


### What was seen

Two clean-clone CI runs with the extracted MDAC core took 42 min and 321 core minutes, and 31 min and 239 core
minutes, against a budget of 200 core minutes. `signoff run signoff/reunite.toml` alone, on a quiet machine, took
32 min of wall time and 240 core minutes. From the times of its run folders, with eight runs at once:

| Bench | Runs | Wall time of one run |
|---|---|---|
| staircase | 3 corners | 19 to 21 min (about 5 min of trim search, the rest the converter) |
| trim | 3 corners, 20 mismatch samples | 8 to 9 min a corner, 3.4 to 4.6 min a sample |
| redundancy | 20 mismatch samples | 1 to 3 min |
| residue | 3 corners | about 3 min |
| comparator | 3 corners, 30 mismatch samples | about 20 s |
| power | tt | 5.5 min |

### Cause

- The chain benches (trim, residue, redundancy, headroom) drove every control and bit through a kit buffer, 28
  buffers and 168 FETs of about 860, and spent a quarter of each run on them.
- Every chain run took at most 1 ns a step in its quiet phases, and the converter at most 0.2 ns, while the
  step was set by the switching events.
- Each trim code is two conversions of the whole chain, and the trim bench ran every code at reltol 1e-4,
  the search in each of the 20 mismatch samples too.
- This machine slows each run as more run at once. One trim code took 21 s of CPU alone, about 22 s each with
  two at once, 28 s with four and 42 s with eight, so a CI run at eight jobs reads about twice the CPU that a
  2-core machine would spend.

### Fix

- The chain benches drive their controls and bits from sources through 2 kohm, about a kit buffer's output
  resistance, with the same 0.1 ns edges. One trim code went from 29.7 to 22.0 s, and its two residues moved by
  under 10 uV.
- Chain runs take steps of up to 5 ns, the converter up to 1 ns, and comparator decisions in the chain up to
  1 ns. The staircase codes at tt were the same, and the redundancy trip point and residue peak at tt were the
  same to the last printed digit.
- The trim search decides at reltol 1e-3, and the chosen code is measured again at 1e-4 for the printed gain
  error. At tt, codes 0, 8, 16, 24 and 31 read 0.003 to 0.004% higher at 1e-3, far inside a trim step. The
  reach, the bit weights and the steps stay at 1e-4. One mismatch sample of the trim bench went from 3.4 to
  4.6 min (eight at once) to 68 to 75 s (three at once).

### Runs

    signoff run signoff/reunite.toml                                  # the timing above, from build/signoff/reunite/spec
    signoff sim signoff/reunite.toml trim --corner tt --samples 2     # a corner and two samples
    signoff sim signoff/reunite.toml redundancy --corner tt --samples 0
    signoff sim signoff/reunite.toml staircase --corner tt --samples 0

The single-code timings come from the trim bench's own deck (`build/signoff/.../spec/trim/tt/trim.sp`) run in
plain ngspice with `rusage all`, once alone and then two, four and eight copies at once.

### Over the budget again

The clean-clone CI run of commit a0ef4ec took 49 min 29 s of wall time and 284 core minutes, against 160 to 178
core minutes for the runs of 1fc1bea and cc4e690. From the times of its run folders, with eight runs at once:

| Bench | Runs | Wall time of one run |
|---|---|---|
| staircase | 3 corners | 24 to 26 min |
| trim | 3 corners, 20 mismatch samples | 7 to 8 min a corner |
| model | 3 corners | 7 to 8 min, and again at each corner for the planted sampler fault |
| comparator | 3 corners, 30 mismatch samples | about 38 s |
| power | tt | 8.4 min |

Between the two runs the comparator gained its holding latch and ready delay, the coarse CDAC's input switches
and their drivers grew threefold, and the model bench took four more block runs (CDAC weights, comparator
offsets, comparator noise and OTA noise, about 1 min a corner). One trim code of the chain at tt, run alone in
plain ngspice at reltol 1e-3 with four copies at once, took 29.4 s of CPU with both changes, 25.9 s with the
first comparator and 28.0 s with the first CDAC, so the circuits explain part of the rise and not all of it. The comparator bench's deck at tt, three copies at once, took 24 s of wall time and 43 to 46 s of CPU with the present cells, with the first comparator put back and with the first CDAC put back alike, against about 38 s a run in CI.
A second clean-clone run, of fc032f8, took 44 min 5 s and 267 core minutes with the same figures. The cause is not yet found, and the row stays in `signoff/pending` as ci_time.

    signoff run signoff/reunite.toml
    printf 'option reltol=0.001\nalter vtrim4 dc=1.8\ntran 1n 5.22e-07 0 5e-09\nquit\n' | /usr/bin/time ngspice -p trim.sp

The second command runs in the trim bench's tt run folder (`build/signoff/reunite/spec/trim/tt`), on its deck
as written and on copies with the earlier comparator or CDAC subcircuits put back.
