Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete
cases through it by hand. Each finding below is a case that fails, with the fix taken and the bench or
test that shows it. No limit was eased for any of them. Findings R1 to R7 came from the first review,
findings C1 to C5 from a second one, and findings F1 to F7 and T1 to T3 from a review of the first
cut, which read its netlists, benches and tests and reran its benches at tt and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim that can only add feedback capacitance, with Cf exactly Cs/16, has its highest gain at
       code 0. The finite-gain error of the OTA leaves every code below 16, so the search stops at
       code 0 and misses the gain row.
     - breaks trim_gain_error
     - Bipolar trim. 19 shunt units on node T go to the opposite output, so mid code sits above 16
       by about the finite-gain error.
     - trim bench (gain at codes 0, 16 and 31, ``trim_code``), trim_gain_error over 20 samples
   * - R2
     - Trim step and reach taken from the ratio of two MIM sizes move by about 4% between cap
       corners, because the MIM edge term does not scale with area. Wiring on node T also moves
       the reach.
     - breaks trim_range
     - Every ratio-setting capacitor (Cs, Cf, Ca, trim and shunt) is the one 2 x 2 um unit. Node T
       holds about 250 units, so its wiring stays under 1%.
     - trim bench ``span_pct`` and ``step_pct`` at every corner
   * - R3
     - A NAND of the latch outputs as ready never toggles, because the latch rests with both
       outputs low.
     - breaks the circuit
     - Ready is the OR of two outputs that reset low.
     - comparator bench (``decision_ns``, ``ready_in_reset``), staircase
   * - R4
     - The redundancy budget was summed at the comparator instead of the input and left out the OTA
       offset, so the residue could leave the fine range at 3 sigma.
     - breaks the circuit at 3 sigma
     - Budget written at the input, comparator 6 mV at its input, OTA offset sigma 1.5 mV, MDAC
       output within 0.47 V.
     - redundancy bench, 20 samples, project row redundancy_peak
   * - R5
     - A stability bench on mdac_core alone has a feedback factor of 0.37 instead of 0.048 and
       judges the phase margin on the wrong loop.
     - rows measured on the wrong circuit
     - The stability deck holds the coarse CDAC on the references, mdac_core at mid trim and the
       fine CDAC tracking, in each amplify phase.
     - stability bench
   * - R6
     - A binary search on the sign of the gain error stops on one side of 16 and leaves up to a
       whole trim step of error.
     - breaks trim_gain_error
     - The search keeps the nearer of the two codes on either side of 16: five decisions and the
       neighbour in the tester's search on the model, a first guess and a walk to the sign change
       on transistors, which keeps the same code from the same measurements.
     - ``tests/test_trim.py``, trim_gain_error
   * - R7
     - About 1,200 BSIM4 devices make a staircase take 10 to 20 minutes, and CI would overrun a
       2-core machine.
     - erodes the CI margin
     - The staircase converts its ten levels from reset with no warm-up conversion and xtrtol=2,
       only measured nodes are saved, searches run in one ngspice session so that the circuit is
       parsed once and take their first guess from two codes, and ramp runs stop once their
       figure is taken.
     - CI profile by bench in ``doc/notes/ci-time.md`` (``scripts/ci_profile.py``)
   * - C1
     - A redundancy bench that puts the input at the ideal coarse threshold sees a residue of
       15.6 mV whatever the comparator offset is, so it cannot catch an offset that pushes the
       residue out of the fine range.
     - bench blind to its fault
     - The bench finds the comparator's own trip point on a bisection's grid in each sample and
       reports the larger residue just below and above it.
     - redundancy bench (``trip_mv``, ``residue_peak_v``)
   * - C2
     - A start-up figure taken against the final current passes when the bias never starts, since
       zero current is settled at once. A single 10 us ramp also hides a weak start-up that only
       works on fast ramps.
     - bench blind to its fault
     - Settling is measured against the conducting current found from a forced operating point, a
       bias that never gets there fails its measure, and a 10 ms ramp from zero current is added.
     - startup bench (``settle_us``, ``slow_settle_us``), project row bias_startup_slow
   * - C3
     - Gain taken from the residue step across one coarse transition is the gain times that DAC
       step. A sample whose MSB step is 0.3% large is trimmed 0.3% low and still reads within the
       row.
     - row blind to its fault
     - The gain is measured from a known input change at one coarse code, for both the search on
       transistors and the reported figure. Averaging the steps of a few transitions was rejected:
       a step carries the mismatch of up to 31 units, and no short subset brings its 3-sigma error
       under 0.15%.
     - trim bench ``gain_error_pct``
   * - C4
     - The tester's search on output codes is never run, and with too little noise to dither the
       quantiser the mean code at one DC level is biased by up to 0.23 LSB, so a step taken from one
       level each side of a transition can be off by seven trim codes.
     - trim code off by up to seven codes
     - The tester's search (``reunite/tester.py``) converts DC levels an eighth of an LSB apart across
       whole LSBs on each side of every coarse transition, finds each transition first from codes 0
       and 31, fits each coarse code's mean codes, and searches the trim pins on the step across the
       transitions. The model bench runs it before the SNDR run and prints the model's gain error at
       the chosen code.
     - model bench (``gain_error_pct``, project row model_trim_gain_error at 0.15%) at every corner;
       ``tests/test_tester.py``
   * - C5
     - Registers clocked by the comparators' ready are unconstrained when only CLK is a clock, and
       a routed skew between the bit outputs and the strobe eats the DAC settling time.
     - unconstrained logic
     - ``flow/sar_ctrl.sdc`` makes both ready inputs clocks with the comparator's own loop figures
       at each corner, holds every bit output ahead of the next EN and every EN edge behind its
       ready, and the flow bench fails on any port or endpoint that check_setup reports. Because
       the bits reach the CDAC before EN rises again, the comparator keeps its whole settling
       delay whatever the routed delays, which the d_cosim bridges do not copy.
     - flow_setup_slack, flow_hold_slack
   * - F1
     - The residue bench swept its inputs upwards, so residue memory became gain and offset and the
       best-fit line removed it. The fine bits were cleared on the edge that reset the fine top
       plates, so the reset current kicked OUTP at the start of the estimate phase: 0.29% memory
       and a 0.126% line error at ss_cold once the inputs alternate.
     - hides an error in residue_linearity
     - The fine window closes and the fine bits clear at mid-cycle 4, F_TOP rises about 1 ns later
       and F_SMP joins at cycle 5. The residue bench takes its inputs so that every step is 0.45 V
       of residue or more, and prints the memory.
     - residue bench (``line_error_pct``, ``memory_pct``) at every corner
   * - F2
     - The p-cascode bias took its drop from a current through a resistor, so at ss_cold the loads
       sat at Vdsat and the input pair 55 mV inside saturation.
     - weakens residue_linearity
     - p-cascode bias from a dense lvt diode, n-cascode bias from a regular-Vt diode over the lvt
       cascodes, wider cascodes and fixed loads, controlled loads 16 x 1 um, load replica at 1/5.4.
     - headroom bench (``margin_mv``), project row ota_headroom at ss_cold; ota_gain row
   * - F3
     - The trim step at ss_cold read 0.2008 to 0.2144% partly from the search's reltol of 1e-3.
     - makes the step figure wrong
     - The trim bench measures codes 0 and 31 and each bit alone at reltol 1e-4, and prints every
       step from the bit weights, with the prediction at code 31 against its measurement. Its search
       decides at 1e-3, which moved the gain errors at tt by 0.003 to 0.004%, and measures the chosen
       code again at 1e-4 for the printed gain error.
     - trim bench (``step_max_pct``) at every corner
   * - F4
     - Trim reach 3.0008% at ff_hot, range off centre.
     - thin margin on trim_range
     - Range recentred on 16 and widened: 36 opposite-output units and 175 VCM units, set on the
       extracted core, whose routing adds about 3.5% to Cf. On the schematic alone 16 units
       centred the range, because the OTA change cut the finite-gain error. The spread of reach between corners comes from the level-shift phase settling at
       ss_cold (``doc/notes/trim-reach-spread.md``).
     - trim bench (``gain_low``, ``gain_high``, ``span_pct``) at every corner
   * - F5
     - The ten staircase levels sit at fixed places in their coarse steps, so the staircase rows
       pass with a gain error of several percent.
     - rows blind to a gain fault
     - None on the staircase, whose form the specification sets. The datasheet says what the
       figure can and cannot show.
     - trim_gain_error; model_agreement when the model is built
   * - F6
     - The bit registers are clocked by ready through d_cosim bridges with fixed delays, an ideal
       setup time that the logic may not have at ss_cold.
     - optimistic logic timing
     - The routed logic missed that setup time by up to 0.9 ns at ss_n40C_1v60. The comparator now
       holds its decision through reset and raises ready a fixed delay after the held output, 0.31
       to 0.69 ns at the flow's corners, and the bit registers are clocked by ready gated with the
       window. The routed COUT and FOUT keep 1.00 and 0.51 ns of setup time, and EN follows ready by
       at most 1.59 ns at ss_n40C_1v60 (``doc/notes/ctrl-ready-timing.md``).
     - flow_setup_slack, flow_hold_slack, comparator_decision
   * - F7
     - The residue, trim and stability benches left the coarse comparator off the summing nodes,
       stability also the output routing, and phase_gen's drivers had no junction areas.
     - loads missing
     - Every MDAC chain and the stability deck carry the coarse comparator held in reset, the
       stability deck the 20 fF output routing, and every MOS its junction areas.
     - the benches' decks
   * - T1
     - The staircase figure was computed inline, so a dropped abs or a counted warm-up code passed.
     - figure untested
     - The figure comes from the tested code-error function through a tested bench function.
     - ``tests/test_linearity.py``
   * - T2
     - Worst picks were tested in one order only, and the trip-point search and decode tests
       passed with an end of the bracket or the bits at the DRDY edge.
     - tests miss real errors
     - Tests with unequal values in both orders and both signs, half-bracket tolerance, bits that
       settle after DRDY rises. Each listed mutation was applied to a scratch copy and failed a
       test.
     - ``tests/``
   * - T3
     - The search on transistors reads the MDAC output between two DC levels inside one coarse
       code, while documents called it the tester's search.
     - a departure written as if it were not
     - README and datasheet say that the search on transistors reads the MDAC output, and that the
       tester's search on output codes runs on the model.
     - README, datasheet
