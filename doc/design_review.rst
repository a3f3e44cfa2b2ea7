Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete
cases through it by hand. Each finding below is a case that fails, with the fix taken and the bench or
test that shows it. No limit was eased for any of them. Findings R1 to R7 came from the first review,
findings C1 to C5 from a second one.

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
     - After five decisions the neighbouring code is measured and the nearer one kept.
     - ``tests/test_trim.py``, trim_gain_error
   * - R7
     - About 1,200 BSIM4 devices make a staircase take 10 to 20 minutes, and CI would overrun a
       2-core machine.
     - erodes the CI margin
     - One warm-up conversion, only measured nodes saved, searches run in one ngspice session so
       that the circuit is parsed once.
     - CI wall time in the README
   * - C1
     - A redundancy bench that puts the input at the ideal coarse threshold sees a residue of
       15.6 mV whatever the comparator offset is, so it cannot catch an offset that pushes the
       residue out of the fine range.
     - bench blind to its fault
     - The bench finds the comparator's own trip point by bisection in each sample and reports the
       larger residue just below and above it.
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
     - not built yet
     - The model bench must average codes over DC levels spaced by a fraction of an LSB across whole
       LSBs on each side of every transition, run that search before SNDR, and hold its gain to
       0.15%.
     - pending: the model bench
   * - C5
     - Registers clocked by the comparators' ready are unconstrained when only CLK is a clock, and
       a routed skew between the bit outputs and the strobe eats the DAC settling time.
     - not built yet
     - The flow must define both ready inputs as clocks, bound the bit-output delay against the
       strobe, fail on unconstrained endpoints, and the routed skew goes into the comparator's
       settling delay and the d_cosim bridge delays.
     - pending: the flow bench
