Design review
=============

The plan was reviewed by reading before any circuit was drawn. A second revision followed the first simulations,
which showed what transistor-level logic costs in ngspice, and took in three cases from a second reading of the plan
(R1 to R3). Each row gives the failing case, its severity, what the design does about it and the bench or run that
covers it. Measured figures are in ``doc/runs.rst`` with the run that made them.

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
     - ``ldo_loop.phase_margin_deg`` at every corner (row phase_margin).
   * - 2
     - An AC loop gain taken with the ring running linearises an odd ring at its only DC solution, a state the macro
       never reaches.
     - high
     - AC only with the ring stopped. With the ring running, a tone in series with the amplifier's feedback input is
       read from the difference of two runs.
     - ``ldo_loop`` prints both margins and takes the worse. The running case has the counter's gate closed, since
       the transistor counter counting would cost about 80 minutes of CPU a tone pair (pending).
   * - 3
     - A synchronous 17-flop counter clocked at 100 MHz draws about 50 uA, which takes the total to about 84 uA.
     - high
     - Clock gate open only during the gate, 15-bit ripple counter, ott_control clock-gated when idle.
     - ``supply.idd_ua`` at typical (rows supply_current and supply_current_stretch): 51.1 uA, of which the
       ripple counter draws 9.8 uA at 99 MHz.
   * - 4
     - The ring's start is a load step that dips vcore through the 0.9 V release and can chatter the reset.
     - high
     - Ripple counter keeps the step small. The level shifter has hysteresis below the worst dip.
     - ``system.vcore_dip_v`` and ``system.releases`` on the real power-up sequence.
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
     - ``system.count_error`` (rows function_typical and function), ``supply.counter_error`` on transistors.
   * - 8
     - Supply-good is not the same as ready. A start held through reset fires at release, and a late vref reads as
       good.
     - medium
     - ready output after a hold-off, start synchroniser resets to 1, level shifter needs vcore above 0.9 V.
     - ``startup.ref_error_release_pct``. The reset test is not built yet (pending).
   * - 9
     - The sign-off run was estimated at 60 to 120 minutes.
     - high
     - Short benches, at most 12 trim readings, circuit faults on short benches, a CPU budget for each bench.
     - Bench CPU times in ``doc/runs.rst``.
   * - 10
     - The locked slow and fast corners move V_GS/R1 by about 1 % while the process crossings move it by +21 % and
       -17 %, so the trim range is never exercised in CI.
     - medium
     - Mirror trim of 16 fixed units plus four binary units (1.94:1).
     - Crossing runs of the trim bench outside CI (not run yet, pending).
   * - 11
     - A 250 ns rail dip to 1.2 V is faster than the comparator and corrupts a count without a flag.
     - medium
     - None, since such a dip is outside the specified 2.7 to 3.6 V rail. A dip that trips supply-good drops ready
       and done. The datasheet will state it.
     - ``supply_good.fall_v``.
   * - 12
     - A whole conversion with the logic as transistors costs hours of CPU a corner.
     - high
     - ott_counter and ott_control run as mapped gates under Icarus in the system bench. The supply bench runs the
       transistor logic in short windows at typical.
     - Bench CPU times in ``doc/runs.rst``.
   * - 13
     - With the counter under Icarus, the gate synchroniser's current is missing from the ring's start step.
     - high
     - ott_gate_sync is its own module and stays transistors in the system bench.
     - ``system.vcore_dip_v`` and ``system.ref_drift_pct``.
   * - 14
     - No bench saw the reference at ready, after the ring's start has kicked vcore.
     - high
     - The system bench runs the real sequence from a full ramp.
     - ``system.ref_drift_pct``.
   * - 15
     - The ring's start rings the loop near its crossover, so a short tone read returns the start transient.
     - high
     - The tone is read from the difference of two runs, one without the tone, over whole tone periods.
     - ``ldo_loop.margin_running_deg``, with the tone's reading of the stopped loop checked against the AC curve.
   * - 16, 17, 18
     - The control logic's transistor run, the trim readings and the whole run were over their CPU budgets, and
       the whole run must also pass on a 2-core CI machine.
     - medium to high
     - Budgets per bench from the measured cost, whole run held near 200 CPU-minutes.
     - Bench CPU times in ``doc/runs.rst``.
   * - R1
     - A 10 us ramp of vdda to 3.6 V asks the amplifier to slew the Miller capacitor faster than its tail allows,
       so vcore can overshoot well above the sg13_lv rating.
     - high
     - The pass gate gets its own pull-up so that it follows the rail, and vcore must stay at or below 1.32 V.
     - ``startup.vcore_peak_v`` and ``system.vcore_peak_v``.
   * - R2
     - ready 16 clk cycles after supply-good rises within about 1 us of the end of a 10 us ramp, while the
       reference may take 20 us to settle. A conversion started at once reads hot.
     - high
     - ring_en rises 256 and ready 320 clk cycles after supply-good. The system bench starts from a full ramp and
       its firmware starts a conversion 300 ns after ready.
     - ``system.ref_drift_pct``, ``system.ring_en_cycles`` and ``system.ready_cycles``.
   * - R3
     - After a finished conversion, done stayed high for up to three clk cycles after the next start, so a poll
       right after start took the old count.
     - medium
     - done falls on the clk edge that accepts the start. Firmware waits four clk cycles after raising start before
       it polls done.
     - Logic bench with back-to-back conversions that change range (not built yet, pending). The change was run in
       Icarus on the RTL and the mapped netlist.
