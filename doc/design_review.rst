Design review
=============

The plan was reviewed by reading before any circuit was drawn. A second revision followed the first simulations,
which showed what transistor-level logic costs in ngspice, and took in three cases from a second reading of the plan
(R1 to R3). A third revision followed the first runs at the three corners (M1 to M5), and a fresh reading of it
added findings 19 to 22. A review of the corners and the drawn core added M6 to M13. Each row gives the failing case, its severity, what the design does about it and the bench or run that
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
     - ott_gate_sync is its own module. Its kit flops as transistors stopped the system bench (M6), so there it runs
       under Icarus and a current stand-in on vcore draws what its cells draw with osc running (2.73 uA, 3.57 uA
       while gating, measured on its transistors). The supply bench keeps it as transistors.
     - ``system.vcore_dip_v`` and ``system.ref_drift_pct``; ``supply.rail_ua`` with the transistor synchroniser.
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
       so vcore can overshoot well above the design's 1.32 V limit.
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
   * - M1
     - The first cut's ring changes its f/I shape between corners (0.947, 0.996 and 0.923 from 25 to 85 degC), so one
       shared k leaves 17.4 degC at slow and -20 degC.
     - high
     - Linear cap_cmim node loads with sense buffers, so each node swings rail to rail at the starving current, about
       60 MHz. k is fitted over the three corners at -10, 40 and 100 degC (``make curvature``).
     - ``trim.error_c`` at every corner; ``core_tc.f_ratio_85_25``.
   * - M2
     - The R1 trim pins at both ends over the corners, since its range moves f85/f25 far less than the corner spread.
     - medium
     - R1 covers the typical part and its mismatch. The corners that pin a code are shown to meet the error row.
     - Trim bench codes at every corner and sample.
   * - M3
     - The ring's frequency moved 0.9 % between a 0.25 ns and a 0.05 ns largest step, about 2 degC.
     - high
     - The trim bench runs at trtol 1, where halving the 0.25 ns step moves f by 0.03 %.
     - Step study in ``doc/failures.rst``.
   * - M4
     - The running-ring margin is taken with the counter static, while the row names the oscillator and counter as the
       load.
     - medium
     - The first ripple stages as transistors counting, the rest as their clock pin load.
     - ``ldo_loop`` (still with the counter static, pending).
   * - M5
     - The supply-good inverters and the level shifter's hv devices see up to 3.6 V on their gates against 3.3 V.
     - medium
     - The comparator's output is a clamped current copy and the level shifter's sense node is clamped under
       2.5 V, its nand and inverters on vcore; the regulator's slew hold-off has its gate on nbias. Every hv NMOS
       is at least 0.6 um and every hv PMOS at least 0.5 um long (M11). The largest hv gate voltage is 2.87 V.
     - ``hv_gate_stress`` (supply_good bench) and ``hv_gate_stress_startup`` at every corner and a 3.6 V rail.
   * - 19
     - Linear loads alone leave both trip points in a plain stage's period, and they move 1 to 2.5 mV/K.
     - high
     - Sense buffers drive each stage's switches, so the rising and falling ramps add up to C vcore / I. The plain
       stage was tried first and read 16 degC off (``doc/failures.rst``).
     - ``core_tc.f_ratio_85_25`` at every corner and crossing; ``trim.error_c``.
   * - 20
     - Widening R1 to bring the fast corner onto the typical ratio needs a 3.7:1 current range, beyond the mirror trim,
       and slows the slow corner under the slope floor.
     - high
     - R1 is kept to the typical part and its mismatch.
     - Trim bench codes and error at every corner and sample; crossings. M1's inversion coefficient at every code is
       not checked yet (pending).
   * - 21
     - The CPU table was under-added and missed the runs without the ring, the model fault and the drawn checks.
     - medium
     - Runs without the ring priced by clk cycles, the drawn core and the faults priced.
     - CPU times in ``doc/runs.rst``.
   * - 22
     - With only the leaves drawn, the nets between them are in no layout, LVS or extraction.
     - medium
     - ott_core is drawn whole with its leaves as subcells and is the drawn cell of both configurations.
     - LVS and extraction of ott_core in ``signoff/core.toml``.
   * - M6
     - Benches stop on a NaN from nodes held only by leakage: the system bench at slow and fast, the regulator-loop
       operating point at typical and slow, start-up at one crossing.
     - high
     - Every node of the stopped ring parked to a rail by a minimum device. The loop bench's heavy-load reference
       diode is hinted, since a 60 uA step into it threw the first Newton step to NaN. The system bench's stops
       with the ring running came with the synchroniser's kit flops as transistors, whose stack nodes can't be
       parked, so it runs that module under Icarus (``doc/failures.rst``). The loop bench's operating points at slow
       still converge only through ngspice's fallback (pending).
     - function, fast_done, phase_margin, vcore_peak_system, single_release and reference_drift at every corner.
   * - M7
     - The drawn ring runs at half its schematic's frequency, because the sense-buffer nodes carry 9 to 35 fF of
       wire whose delay does not follow the current.
     - high
     - Plain starved stages were drawn as columns and ran within 3 % of their schematic with wire loads, but missed
       the error row with one shared k by up to 4.7 degC (``doc/failures.rst``). The sense-buffered ring is drawn
       with each stage as a column and its sense buffer at the head of the column it drives: it runs within 3 % of
       its schematic with the wire loads of ``cells/ott_oscillator.wires`` and at 0.77 of it without them.
     - ``core_freq`` in ``signoff/core.toml``; error_extracted (pending).
   * - M8
     - The layout script holds a row placer and channel router that send each ring node through four channels.
     - medium
     - Devices placed and nets drawn from coordinates in ``layout/ott_core.tcl``.
     - Read at review.
   * - M9
     - The reference mirror is interleaved without end dummies, M1 sits two rows away and the trim diode 100 um
       from its units.
     - medium
     - M3, M4 and M5 common-centroid in two rows with end dummies, M1 in the row under the mirror, the trim array
       flipped onto the mirror in one guard ring.
     - error_mismatch on the extracted core.
   * - M10
     - core_freq_max cannot fail on a slow drawn ring.
     - medium
     - core_freq_min, at least 55 MHz at 25 degC and the typical codes. The drawn ring gives 47.2, 43.3 and 50.5
       MHz, so the loads must shrink with the next trim refit (pending).
     - ``signoff/core.toml`` at three corners.
   * - M11
     - hv NMOS at 0.5 um and hv gates swinging the whole 3.6 V rail, against the process specification's 3.3 V for
       gates of at least 0.6 um (HV-NMOS) and 0.5 um (HV-PMOS).
     - medium
     - See M5.
     - hv_gate_stress.
   * - M12
     - Rows that were met went back to the pending list when their benches stopped.
     - high
     - A row once met stays gated, and a bench that stops is a fault to find.
     - The sign-off run.
   * - M13
     - The system bench drove rtrim 4 and itrim 4 while the typical record reads rtrim 4 and itrim 6, so
       ``make convert`` read 56 degC at 25 degC.
     - high
     - ``make curvature`` writes ``benches/typical_trim.sp`` from the record, and the system, loop and start-up
       benches include it.
     - ``tests/test_trim_include.py``; ``make convert`` at typical.
