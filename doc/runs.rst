Bench runs
==========

Every figure here is from the schematic netlists (xschem leaves, the Yosys SPICE of the logic), never from a layout.
Each bench was run alone with ``signoff sim signoff/ott.toml BENCH --corner CORNER`` on 2026-12-22, one thread a
simulation, on the sources as committed with this file. CPU time is the user time of that run on one core.

Third revision
--------------

The ring is now three sense-buffered stages on 37.5 fF cap_cmim loads, trimmed to about 60 MHz, and k is fitted
over the three corners. The trim figures below are from ``make curvature`` on 2026-12-23 (``signoff sim
signoff/ott.toml trim --samples 0 --at fit=1``, schematic, trtol 7), read with the k that it wrote
(-0.170224). The sign-off run of ``.ci/run`` repeats them at trtol 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - rtrim, itrim
     - 4, 6
     - 0, 11
     - 7, 2
   * - f25, f85 (MHz)
     - 61.47, 49.23
     - 60.31, 50.94
     - 60.62, 44.76
   * - error at -20, 0, 55, 110 degC
     - 0.42, -0.02, 0.12, -1.62
     - 0.45, -0.36, 0.29, -1.96
     - 2.16, 0.78, -0.14, -0.73
   * - slope at 110 degC (kHz/degC, plan floor 200)
     - 275
     - 206
     - 376
   * - fast step at 110 degC (max 1 degC)
     - 0.57
     - 0.76
     - 0.42
   * - CPU minutes
     - 7.8
     - 9.2
     - 9.5

The ring alone at a fixed 2.5 uA bias (``signoff sim signoff/ott.toml core_tc --corner typical``) gives 62.0,
63.2, 64.8 and 65.5 MHz at -20, 25, 85 and 110 degC, f/I from 25 to 85 degC of 1.025, in 70 s of CPU. The
crossings are in ``doc/crossings.rst`` and the drawn core's own run in ``signoff/core.toml``
(``signoff run signoff/core.toml -j 2``: DRC clean, LVS match, the layout fault caught, 12.3 CPU-minutes and
8.2 minutes on 2 cores). Its ring frequencies come from the extraction and stand in ``doc/failures.rst``.

The supply bench at typical (``signoff sim signoff/ott.toml supply --corner typical``, 15 CPU-minutes) reads
48.5 uA from the rail: 37.5 uA for the analog macro with ott_gate_sync and the ring running, 5.0 uA for the
transistor counter at 61 MHz (32 gated edges counted, no count error) and 6.0 uA for ott_control through the
gate. The regulator loop at typical, from a copy of the sign-off deck with the 0.25 ns step cap (7.9
CPU-minutes) built before the core leaves lost their wire loads, had 63.5 degrees with the ring stopped at 0.46 MHz and 82.7 degrees with it running at 0.50 MHz,
and vcore moves 0.079 mV from 2.7 to 3.6 V.

The system bench at typical (``signoff sim signoff/ott.toml system --corner typical``, 1 ns step cap, 17.9
CPU-minutes) counts 356 against 355.9 expected (0.08 counts), raises done 7.0 us after start, and runs the ring
at 55.6 MHz. Supply-good rises at 9.18 us, ring_en and ready 255.5 and 319.5 clk cycles later, vcore peaks at
1.238 V and dips 58 mV when the ring starts, and the reference drifts 0.0008 % from ready to the end of the
conversion. At slow and fast the same bench stops with 'timestep too small' at 38.9 and 35.6 us.

The sign-off run of ``.ci/run`` on a clean clone (2026-12-23, trim at trtol 1) took 197 CPU-minutes and 27.5
minutes on the 8-core machine, and ended SIGNOFF OPEN for ``signoff/ott.toml`` and SIGNOFF PASS for
``signoff/core.toml``. Its trim bench picked rtrim 3, 0 and 7 and itrim 6, 11 and 2 at typical, slow and fast,
read f25 of 58.8, 60.0 and 60.3 MHz, and erred by at most 1.53, 1.84 and 2.32 degC, 13 to 14 CPU-minutes a
corner. The ten mismatch samples at typical read 1.46 to 2.19 degC, so the 1.5 degC stretch row is missed in nine
of them. The regulator-loop bench's operating point failed at typical and slow; fast read 57.2 degrees with the
ring stopped and 75.5 with it running. The system bench stopped at slow (44.1 us) and fast after the ring started
and counted within 0.09 counts at typical.

Supply-good, level shifter and hv gate stress
---------------------------------------------

The redesigned supply-good comparator and level shifter, from ``signoff sim signoff/ott.toml supply_good --corner
CORNER`` and ``startup`` on 2026-12-23 (schematic, default seeds, ten mismatch samples at each corner). Supply
currents are read at the hold of the supply_good bench, with good and sgood high. The hv gate voltage is the
largest gate-to-source, gate-to-drain or gate-to-bulk voltage of any sg13_hv device of the macro over the whole
run, at a 3.6 V rail at every corner (``--at vdd=3.6``).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - rising trip of the rail (V)
     - 2.479
     - 2.479
     - 2.470
   * - rising trip over the samples (V)
     - 2.462 to 2.498
     - 2.454 to 2.492
     - 2.457 to 2.497
   * - falling trip of the rail (V)
     - 2.169
     - 2.175
     - 2.174
   * - level shifter release and reset, vcore (V)
     - 1.071, 0.956
     - 1.084, 0.972
     - 1.044, 0.916
   * - comparator and level shifter current (uA)
     - 1.98
     - 1.53
     - 2.70
   * - bias, comparator and level shifter current (uA)
     - 4.30
     - 3.24
     - 5.87
   * - hv gate voltage, supply_good bench (V)
     - 2.818
     - 2.768
     - 2.875
   * - hv gate voltage, start-up bench (V)
     - 2.809
     - 2.758
     - 2.866
   * - start-up vcore peak at -20 and 110 degC (V)
     - 1.222, 1.213
     - 1.201, 1.210
     - 1.230, 1.215

The worst hv gates are the bias start pull-up MS1 and the regulator's slew hold-off MR (gate to source, both
with their gates on nbias), and the level shifter's pair device MNA (gate to drain). Two typical samples release
at a vcore of 0.50 V on the bench's 0.5 V vcore dip (``sgood_low_vcore`` in ``signoff/pending``). A
supply_good run takes about 10 s of CPU (its 0.1 us step cap) and a start-up run about 8 s.

The planted fault ``supply_good_clamp_on_rail``, applied to a copy and rebuilt with ``make cells``, reads 3.594,
3.595 and 3.592 V on the start-up bench's hv gate voltage at typical, slow and fast (``signoff sim
signoff/ott.toml startup --samples 0 --at vdd=3.6``), against 3.3 V. The whole ``signoff run --only faults`` was
not run, because it first repeats every row on a clean copy, the system bench included.

First cut
---------

The sections below are the first cut's runs (five plain stages at about 100 MHz) and no longer describe the ring.

CPU time, first cut
~~~~~~~~~~~~~~~~~~~

The plan holds the whole sign-off run near 200 CPU-minutes, so that CI finishes on a 2-core machine. The system and
trim benches are over their budgets, and the run as a whole is over its aim (see the last paragraph).

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run
     - Measured at typical
     - Note
   * - system
     - 10 min
     - 29.5 min (16.3 min at fast, where the ring runs at 41 MHz; 33.3 min at slow, at 118 MHz)
     - the ring runs about 14 us (6.4 us to ready, then the conversion) on about 210 MOS
   * - supply
     - 15 min
     - 28 min (11 min wall)
     - three transistor runs side by side, typical only
   * - trim
     - 8 min
     - 11 min (10 readings), 14 min at slow and 15.5 min at fast (12 readings)
     - each reading waits 1.35 us for the regulator's recovery from the ring's start
   * - ldo_loop
     - 12 min
     - 10 min
     - the counter is left out of the tone runs, which keeps it in budget
   * - startup
     - 1 min
     - 10 s
     -
   * - supply_good
     - 0.5 min
     - 2.5 s
     -
   * - core_tc
     - none
     - 54 s
     - the core alone on a 1.2 V source
   * - logic_pins
     - none
     - 24 s
     -

With ten mismatch samples of trim, start-up and supply-good and three corners of the rest, the whole run is about
300 CPU-minutes (system 79, trim 152, ldo_loop about 30, supply 28, the rest under 10), over the 200-minute aim.
The sign-off run of ``.ci/run`` on a clean clone on 2026-12-23 took 47 minutes on the 8-core machine here and
285 CPU-minutes, and ended SIGNOFF OPEN with the figures of this page. A 2-core CI machine would need about two
and a half hours, so the trim readings are the item to shorten next.

Figures by bench, first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~

System bench (10 us ramp from 0 V, ott_counter and ott_control as mapped gates under Icarus, a fast conversion
started 300 ns after ready), from ``signoff sim signoff/ott.toml system --corner CORNER`` on 2026-12-23, sources as
committed (run ending at 51 us, trtol kept at 7):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - system.count_error (max 2)
     - 0.05
     - 0.24
     - 0.14
   * - system.count
     - 633
     - 756
     - 263
   * - system.done_us (max 8)
     - 7.00
     - 7.00
     - 7.00
   * - system.freq_mhz
     - 98.9
     - 118.2
     - 41.1
   * - system.ring_en_cycles, ready_cycles
     - 255.5, 319.5
     - 255.3, 319.3
     - 255.8, 319.8
   * - system.releases (exactly 1)
     - 1
     - 1
     - 1
   * - system.vcore_peak_v (max 1.32)
     - 1.238
     - 1.240
     - 1.227
   * - system.vcore_dip_v at the ring's start
     - 0.060
     - 0.060
     - 0.050
   * - system.ref_drift_pct (max 0.1)
     - 0.0007
     - 0.0006
     - 0.0032
   * - system.rail_ua: rail current while counting, logic under Icarus
     - 34.9
     - 34.6
     - 29.8
   * - CPU minutes
     - 29.5
     - 33.3
     - 16.3

At slow the 2.7 V rail brings supply-good at 11.0 us and ready at 42.9 us, so done rises at 50.2 us; the run
therefore ends at 51 us. The cycle counts run from supply-good in the vcore domain, and the reset synchroniser takes the first two edges.
The fast corner runs at 110 degC with the typical part's trim, so its ring runs at 41 MHz.

Regulator loop, phase margin with the ring stopped (light load) and with the ring running: 58.7 and 78.9 degrees at
typical, 62.9 and 84.4 at slow, 55.2 and 70.6 at fast, from the same sign-off run.

Supply bench at typical, 3.3 V and 25 degC, from ``signoff sim signoff/ott.toml supply --corner typical`` on
2026-12-23 (sources as committed):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
   * - supply.analog_ua: rail current of the analog macro and ott_gate_sync, ring running
     - 35.25
   * - supply.counter_ua: ott_counter counting at 99 MHz
     - 9.80
   * - supply.control_ua: ott_control through the 64-cycle gate
     - 6.01
   * - supply.idd_ua (max 100, stretch 40)
     - 51.06
   * - supply.counter_error (max 2): 60 gated edges counted
     - 0
   * - supply.control_done_us, control_gate_cycles
     - 7.03, 64

Start-up and supply-good, at every corner with ten mismatch samples each (36 and 33 runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - startup.vcore_peak_v (max 1.32)
     - 1.248
     - 1.239
     - 1.248
   * - startup.settle_us (max 20)
     - 0
     - 0.80
     - 0
   * - startup.releases
     - 1
     - 1
     - 1
   * - supply_good.rise_v (2.40 to 2.55)
     - 2.501
     - 2.499
     - 2.498
   * - supply_good.fall_v (2.10 to 2.30)
     - 2.172
     - 2.175
     - 2.171
   * - level shifter release, vcore
     - 1.065
     - 1.084
     - 1.019
   * - level shifter hysteresis
     - 0.133
     - 0.121
     - 0.154

A settle time of 0 means that the reference was within 1 % of its final current before the ramp ended.

Trim bench, without mismatch samples:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - rtrim, itrim
     - 4, 6
     - 0, 7
     - 7, 7
   * - f25, f85 (MHz)
     - 99.35, 72.54
     - 97.88, 78.69
     - 102.20, 67.51
   * - error at -20, 0, 55, 110 degC
     - 0.72, 2.81, 1.26, -2.31
     - 17.35, 8.62, 0.72, 0.64
     - -4.40, -1.39, 1.17, -2.99
   * - trim.error_c (max 3)
     - 2.81
     - 17.35
     - 4.40
   * - trim.supply_shift_c (max 1)
     - 0.008
     - 0.072
     - 0.021
   * - trim.slope_110_khz_per_c (min 200)
     - 518
     - 441
     - 638
   * - trim.fast_step_c (max 1)
     - 0.30
     - 0.35
     - 0.24

The typical error meets the row only because the shared k was fitted at typical. ``doc/failures.rst`` has the
analysis of the slow and fast errors.

At typical the stopped loop crosses over at 0.44 MHz at the 5 uA light load and has 91.3 degrees at 60 uA, and vcore
moves 0.084 mV from 2.7 to 3.6 V (``signoff sim``). The running margin is read with the counter's gate closed,
because the transistor counter costs about 490 s of CPU per microsecond of ring even when static, so the margin
while the counter counts is not measured.

Logic flow
----------

``signoff sim signoff/ott.toml flow`` on 2026-12-23 ran the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2)
on ott_control, ott_gate_sync and ott_counter with the slow and fast Liberty and a 5 % derate: 0 routing
violations, 4.44 ns of setup slack and 0.116 ns of hold slack, in 3.5 CPU-minutes.

STA does not time the counter's ripple stages after the first, because each is clocked by the stage before it.
That loop is left out of the flow's figures; the transistor counter on the supply bench counts it at the ring's
frequency.

Logic bench
-----------

``signoff sim signoff/ott.toml logic`` on 2026-12-23 ran ``make -s logic-bench``: the three logic modules around
the real-number sensor model (``model/ott_sensor_model.sv``) in Icarus, once on the RTL and once on the Yosys
netlist with the kit's cell Verilog. Each view passed all 57 checks, so logic.failures is 0, in about 4 s of CPU.
The counts agree with the model's frequency within 0.72 counts from 168 (fast, 26 MHz) to 11398 (precise,
111 MHz), a fast conversion raises done 6.96 us after start, and done falls on the clk edge that raises clear,
163 ns after start. The bench runs the model with its defaults, which are the typical fit of the model bench
below (61.48 MHz at 25 degC at rtrim 4 and itrim 6).

The planted fault ``gate_one_short`` closes the gate one clk cycle early. Applied by hand to a copy of the project,
it made 29 of the 57 checks fail in each view (58 failures).

The start synchroniser's reset to ones is not visible at the ports. With it changed to zeros on a scratch copy,
the held start still never fired, because its edge reaches the sequencer two cycles after the release, while ready
is still low for another 318 cycles. The held-start case therefore checks the ready gating.

Model bench
-----------

``signoff sim signoff/ott.toml model --corner CORNER`` on 2026-12-23 read the core and regulator from their
schematics at the typical record's codes (rtrim 4, itrim 6) and 3.3 V, with the trim bench's reading deck. The
model's temperature terms and its effective ring capacitance are fitted on readings at -10, 40 and 100 degC, and
the model is then judged at -20, 25 and 110 degC. A frequency difference is turned into degrees with the model's
own slope at that temperature. The precise step is taken from two precise conversions of the model and the RTL
in Icarus, at 105 and 115 degC.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - VGS_TC_V (mV/K)
     - -0.880
     - -0.650
     - -1.223
   * - VGS_TC2_V (uV/K2)
     - -2.86
     - -1.97
     - -4.45
   * - RING_C_F (fF)
     - 53.15
     - 57.46
     - 49.86
   * - model.agreement_c at -20, 25, 110 degC
     - -0.73, 0.33, 0.61
     - -0.56, 0.22, 0.43
     - -0.89, 0.41, 0.93
   * - model.precise_step_c (max 0.15)
     - 0.038
     - 0.056
     - 0.025
   * - CPU, six readings
     - 614 s
     - 531 s
     - 539 s

The agreement at fast and 110 degC is 0.93 degC against the 1 degC limit. The fitted V_GS is a parabola in
temperature, and the transistors bend further than that outside the fit points, most at fast. Each reading takes
72 to 129 s of CPU, mostly the 1.35 us that the regulator needs to recover from the ring's start, so the bench
takes about 10 CPU-minutes a corner against the plan's 5.

Model bench with the preloaded regulator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From 2026-12-24 the model bench builds its own reading deck. The regulator starts with a stand-in load of 52 uA
less the core's current through a 12 MHz Butterworth ladder, the flop of ott_gate_sync on osc is its clock pin's
2.8 fF, and the window opens 1.0 us after the ring's start (``doc/failures.rst``, section Model bench and convert
deck). ``signoff sim signoff/ott.toml model --corner CORNER -j 1``:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - VGS_TC_V (mV/K)
     - -0.881
     - -0.656
     - -1.221
   * - VGS_TC2_V (uV/K2)
     - -2.81
     - -1.96
     - -4.36
   * - RING_C_F (fF)
     - 53.20
     - 57.55
     - 49.88
   * - model.agreement_c at -20, 25, 110 degC
     - -0.56, 0.32, 0.60
     - -0.44, 0.17, 0.51
     - -0.65, 0.45, 0.998
   * - model.precise_step_c (max 0.15)
     - 0.038
     - 0.056
     - 0.025
   * - CPU, six readings
     - 256 and 281 s
     - 232 s
     - 275 s

The typical run was repeated on the committed bench with the same figures, and its CPU moved with the machine's
load. At fast the same readings taken 3 us after the ring's start on an unloaded regulator give -0.82, 0.40 and
1.03 degC, and taken at 1.35 us, as before, -0.91, 0.39 and 0.93 degC. Two runs of one reading that differ only in
their stop time, and so in their step sequence, read up to 0.02 % apart. The earlier 0.93 degC therefore came in
part from readings taken while vcore recovered, and the row has no real margin at fast.

With the planted fault ``ring_loads_ten_times`` applied to a copy (``make all``, then the same command at typical)
the ring runs at 4.6 to 7.7 MHz, the model still agrees within 0.45 degC, and the precise step is 0.333 degC, so
precise_step fails as it should. That run took 231 CPU-seconds. ``signoff run signoff/ott.toml --only faults``
was stopped, since its clean pass ran the whole specification first, from the system bench on.

``make convert`` on 2026-12-24 (``signoff sim benches/convert.toml convert --corner typical -j 1``, ott_gate_sync
as mapped gates in Icarus) ran to done in 8.8 CPU-minutes: ready at 1.63 us, gate from 2.23 to 8.63 us, done
7.0 us after start, count 394 against 394.5 expected from the ring's 61.65 MHz over the gate, read as 24.48 degC
with the typical record.

Fourth revision
---------------

The ring stays sense-buffered with every stopped node parked, the supply-good comparator and level shifter keep
every hv gate under 3.3 V, and the core is drawn from coordinates. Single runs on 2026-12-23, one thread a
simulation:

- ``signoff sim signoff/ott.toml trim --samples 0 --corner typical,slow,fast -j 1`` (trtol 1): rtrim 3, 0 and 7,
  itrim 6, 11 and 2, error 1.48, 1.87 and 2.37 degC, fast step 0.58, 0.76 and 0.42 degC, slope at 110 degC 268,
  205 and 376 kHz/degC, 17.8 to 19.4 CPU-minutes a corner.
- ``signoff sim signoff/ott.toml ldo_loop --corner typical``: 63.9 degrees at the light load and 91.6 at the
  heavy load with the ring stopped. At slow the heavy-load operating point fails.
- ``signoff sim signoff/ott.toml system --corner slow,fast``: stops at 44.5 and 40.8 us, 25.7 CPU-minutes for both.
  ``make convert`` at typical stops at 42.3 us.
- ``signoff run signoff/core.toml -j 2`` on the redrawn core: DRC clean, LVS match, the planted drain swap caught,
  core_freq 47.2, 43.3 and 50.5 MHz at typical, slow and fast, 12.3 CPU-minutes.
- ``make curvature`` on the plain ring, schematic and extracted (since withdrawn, ``doc/failures.rst``): 24 and
  100 CPU-minutes for the three corners, the latter with the reading window at 2.2 us.

The sign-off run of ``.ci/run`` on a clean clone of the sources before the model bench's time-out was raised
(2026-12-23, 8 cores, 384 CPU-minutes and 58 minutes in all, against the plan's 240 CPU-minutes) met every row that is not in ``signoff/pending`` except
precise_step and model_agreement, whose model bench at typical and fast hit its 10-minute time-out on the loaded
machine. Its figures: error 1.48, 1.87 and 2.37 degC at typical, slow and fast (rtrim 3, 0 and 7, itrim 6, 11 and
2, 24 to 25 CPU-minutes a corner), supply shift 0.069 degC, fast step at most 0.764 degC, error over the ten
mismatch samples 1.44 to 2.24 degC (stretch row missed in nine), phase margin at least 57.4 degrees, 48.5 uA from
the rail, start-up settled within 1.08 us with vcore at most 1.230 V, supply-good rising at 2.479 V (2.498 V worst
sample), largest hv gate 2.875 V, logic bench and reset test 0, flow 0 violations, 4.44 ns setup and 0.116 ns hold
slack, both planted faults of ``signoff/ott.toml`` caught. The system bench stopped at every corner
(``signoff/pending``). ``signoff/core.toml`` in the same run: DRC clean, LVS match, extraction, the planted
layout fault caught, core_freq_min missed (pending).

The model bench alone afterwards (``signoff sim signoff/ott.toml model --corner typical,slow,fast -j 3``, 30-minute
time-out) met both rows: agreement 0.67, 0.53 and 0.93 degC, precise step 0.038, 0.056 and 0.025 degC at typical,
slow and fast.

System bench with the synchroniser in Icarus
--------------------------------------------

From 2026-12-24 the system bench runs ott_gate_sync as mapped gates under Icarus with the counter and the control
logic (``doc/failures.rst``, Synchroniser transistors behind the system bench's stops). Single runs on the
schematic core, ``signoff sim signoff/ott.toml system --corner CORNER -j 1``, one core each, three at once:

.. list-table::
   :header-rows: 1

   * - Corner
     - Count, expected
     - Ring (MHz)
     - Done after start (us)
     - sgood (us)
     - vcore peak (V)
     - Reference drift (%)
     - Rail during the gate (uA)
     - CPU (min)
   * - typical
     - 394, 394.57
     - 61.65
     - 7.00
     - 8.91
     - 1.218
     - 0.0017
     - 35.2
     - 17
   * - slow
     - 397, 397.16
     - 62.06
     - 7.00
     - 11.17
     - 1.201
     - 0.0007
     - 33.5
     - 13
   * - fast
     - 242, 241.52
     - 37.74
     - 7.00
     - 8.17
     - 1.215
     - 0.0052
     - 34.3
     - 10

Each corner runs the typical record's codes, so the fast ring is slow here. Supply-good rose once at every corner.

With the synchroniser's current stand-in on vcore (2.73 uA with osc running, 3.57 uA while it gates), the same
command gave at typical, slow and fast: count 394, 397 and 242 against 394.54, 397.16 and 241.52 expected, done
7.00 us after start, vcore at most 1.218, 1.203 and 1.215 V, a vcore dip of 58, 56 and 54 mV at the ring's start,
reference drift 0.0021, 0.0010 and 0.0017 %, and 38.8, 37.1 and 37.9 uA from the rail during the gate.

Fifth revision
--------------

The system bench runs ott_gate_sync under Icarus, the level shifter's nand stack has good at its foot, the model
bench reads on a preloaded regulator, and ``make convert`` runs its own deck from just before ready. The core is
still simulated from its schematic with 5 um ring loads (``doc/failures.rst``, Ring on its extraction).

The sign-off run of ``.ci/run`` on a clean clone of 28c1ae6 (2026-12-24, 8 cores, 48 minutes and 293
CPU-minutes) ended SIGNOFF PASS for ``signoff/ott.toml`` (28 of 28 rows, 3 of 3 planted faults caught) and
SIGNOFF OPEN for ``signoff/core.toml`` (core_freq_min, pending). Its figures: error 2.367 degC worst (schematic
core), supply shift 0.069 degC, fast step at most 0.764 degC, error over ten mismatch samples at most
2.245 degC (stretch row missed), phase margin at least 57.4 degrees, supply current 48.5 uA, start-up settled in
1.08 us with vcore at most 1.230 V, supply-good rising at 2.479 V (2.498 V worst sample), largest hv gate
2.875 V, count error 0.57 counts worst, done 7.00 us after start, vcore at most 1.218 V through a conversion,
reference drift at most 0.0052 %, model agreement 0.998 degC worst and precise step at most 0.056 degC, logic
bench and reset test 0, flow 0 violations with 4.44 ns setup and 0.116 ns hold slack. That run's system bench did
not yet carry the synchroniser's current stand-in.

The sign-off run of ``.ci/run`` on a clean clone of 75e00aa, with the stand-in in the system bench (2026-12-24,
8 cores, 62 minutes and 387 CPU-minutes, a ``make convert`` run beside it), ended the same way: SIGNOFF PASS for
``signoff/ott.toml`` (28 of 28 rows, 3 of 3 faults) and SIGNOFF OPEN for ``signoff/core.toml``. Its figures differ
from the run above only in the system rows: count error 0.54 counts worst, reference drift at most 0.0021 %.

Drawn ring and reference loop
-----------------------------

Single runs on 2026-12-24, one ngspice thread a simulation, none of them in the committed design
(``doc/failures.rst``, Ring on its extraction):

- Macro on the extracted core with 4.2 um ring loads and the design ratio at 0.820:
  ``TRIM_THREADS=1 signoff sim signoff/ott.toml trim --samples 0 --at fit=1 -j 3``. rtrim 4, 0 and 7, itrim 6, 12
  and 2, shared k -0.1845, error 1.70, 3.65 and 2.50 degC at typical, slow and fast, 54 to 66 CPU-minutes a
  corner, 2.5 to 5 CPU-minutes a reading with the window at 3.0 us.
- Macro on the schematic with the ring's drawn wire loads, 4.2 um loads, design ratio 0.825 and the regulator
  preload in the trim readings: the same command on the schematic netlists, k -0.180, error 1.66, 2.43 and
  2.85 degC, fast step at most 0.913 degC (slow), 17.8 CPU-minutes for the slow corner's fit (14 runs).
  ``signoff sim signoff/ott.toml model --corner fast,typical,slow -j 3`` on the same netlists: agreement 0.76 and
  1.31 degC at typical and fast, slow's -20 degC reading failed its operating point.
- Reference loop gain broken at M2's gate, AC with the ring stopped: 23.5, 16.7 and 26.3 degrees at typical,
  slow and fast, -20 degC, on the schematic, and 11.3, 2.8 and 14.3 extracted; with a 50 kohm RZ on C4, 51.8,
  49.9 and 59.3 on the schematic and 43.3, 37.3 and 44.8 extracted.
- Start-up and supply-good at the six crossings, and the step sweep at slow_low_passives: ``doc/crossings.rst``.

The sign-off run of ``.ci/run`` on a clean clone of 7032378 (2026-12-24, 8 cores, 47 minutes and 301
CPU-minutes) ended SIGNOFF PASS for ``signoff/ott.toml`` (3 of 3 planted faults caught) and SIGNOFF OPEN for
``signoff/core.toml`` (core_freq_min, pending). The design is that of the runs above; the start-up bench now
prints its settle times as they are.

The sign-off run of ``.ci/run`` on a clean clone of 789b329 with ``../shared`` beside it (2026-12-25, idle 8-core
machine, ``HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run``: 50.4 minutes wall time, 331 CPU-minutes of
user time) ended SIGNOFF PASS for ``signoff/ott.toml`` (3 of 3 planted faults caught, lock 2 of 2) and SIGNOFF
OPEN for ``signoff/core.toml`` (core_freq_min, pending). The design is that of the run above; only documents and
the two vcore_peak rows' descriptions changed.
