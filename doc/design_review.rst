Design review
=============

The plan was reviewed by reading before any circuit was drawn, and a second reading of the plan added the cases
R1 to R3. Each row gives the failing case as found, its severity, what the design does about it and the run that
covers it. Figures quoted in the last column come from the runs named in ``doc/runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - A five-transistor amplifier at 1 uA a side with 50 fF on the pass gate puts the gate pole at 0.64 MHz and the
       output pole (30 pF, 22 uA) at 0.1 MHz, so an output-pole regulator has about 4 degrees of margin.
     - high
     - Miller capacitor of cap_cmim from the pass gate with an rppd nulling resistor, 5 uA bleed, margin taken at the
       lightest and heaviest load.
     - ``ldo_loop.phase_margin_deg`` at every corner (rows phase_margin).
   * - 2
     - An AC loop gain taken with the ring running linearises an odd ring at its only DC solution, a state the macro
       never reaches.
     - high
     - AC only with the ring stopped. The running case uses tones injected in series with the amplifier's feedback
       input.
     - ``ldo_loop`` prints both margins. The tone injection is not built yet and is listed as pending.
   * - 3
     - A synchronous 17-flop counter clocked at 100 MHz draws about 50 uA, which takes the total to about 84 uA.
     - high
     - Clock gate open only during the gate, 15-bit ripple counter, ott_control clock-gated when idle.
     - ``system.idd_ua`` and ``system.vcore_ua`` at typical.
   * - 4
     - The ring's start is a load step that dips vcore through the 0.9 V release and can chatter the reset.
     - high
     - Ripple counter keeps the step near 10 uA. The level shifter has hysteresis below the worst dip and ready
       follows supply-good by 16 clk cycles.
     - ``startup`` prints the minimum vcore after release and the number of releases.
   * - 5
     - A 10 mV line budget moves the ring by 0.83 % of frequency, 1.3 to 6.7 degC against the 1 degC row.
     - high
     - vcore moves under 1 mV from 2.7 to 3.6 V. Ring and reference sensitivity to vcore under 0.1 % per mV.
     - ``trim.supply_shift_c`` and ``ldo_loop.line_shift_mv``.
   * - 6
     - With the reference at or above threshold the slope at 110 degC is 145 to 210 kHz/degC and the fast step
       fails at slow.
     - high
     - Reference device in weak inversion at every rtrim code, slope floor 200 kHz/degC after trim.
     - ``trim.fast_step_c`` and ``trim.slope_110_khz_per_c``.
   * - 7
     - Clearing the counter on the clk edge that opens the gate holds it at zero for the first 8 to 20 gated edges.
     - high
     - Clear for one cycle while the clock gate is closed, then open the gate.
     - ``system.count_error`` (rows function_typical and function).
   * - 8
     - Supply-good is not the same as ready. A start held through reset fires at release, and a late vref reads as
       good.
     - medium
     - ready output 16 cycles after supply-good, start synchroniser resets to 1, level shifter needs vcore above
       0.9 V.
     - ``startup`` prints the reference error at release. The reset test is not built yet (pending).
   * - 9
     - The sign-off run was estimated at 60 to 120 minutes.
     - high
     - System bench starts at a 2.0 V rail and runs one fast conversion, startup carries only ott_counter, trim takes
       at most 12 readings, circuit faults go on short benches.
     - Bench CPU times in ``doc/runs.rst``.
   * - 10
     - The locked slow and fast corners move V_GS/R1 by about 1 % while the process crossings move it by +21 % and
       -17 %, so the trim range is never exercised in CI.
     - medium
     - Mirror trim of 16 fixed units plus four binary units (1.94:1).
     - Crossing runs of the trim bench, outside CI (not run yet, pending).
   * - 11
     - A 250 ns rail dip to 1.2 V is faster than the comparator and corrupts a count without a flag.
     - medium
     - None, since such a dip is outside the specified 2.7 to 3.6 V rail. A dip that trips supply-good drops ready
       and done. The datasheet states it.
     - ``supply_good.fall_v``.
   * - R1
     - A 10 us ramp of vdda to 3.6 V asks the amplifier to slew the Miller capacitor faster than its tail allows,
       so vcore can overshoot well above the sg13_lv rating.
     - high
     - See ``doc/failures.rst`` for the measured peak and the state of the fix.
     - ``startup.vcore_peak_v``.
   * - R2
     - ready rises 1.6 us after supply-good, within about 1 us of the end of a 10 us ramp, while the reference may
       take up to 20 us to settle. A conversion started at once reads hot.
     - high
     - Not fixed in this release. The hold-off of ready stays at 16 cycles and the case is listed as open.
     - ``startup.ref_error_release_pct`` shows the size of the error.
   * - R3
     - After a finished conversion, done stays high for up to three clk cycles after the next start, so a poll
       right after start takes the old count.
     - high
     - done falls as soon as the synchronised start is accepted, at most three clk cycles after the start edge.
       Firmware waits four clk cycles after raising start before it polls done (datasheet, Ports).
     - Logic bench with back-to-back conversions that change range (not built yet, pending).
