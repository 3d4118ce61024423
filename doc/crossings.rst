Process crossings
=================

The three locked corners pair the slow process with high passives, the low rail and -20 degC, and the fast process
with low passives, the high rail and 110 degC. The specification's ranges also allow the six crossings below, and
each block's shortest bench and the trim bench were run there once, outside CI. ``benches/crossings.toml`` includes
``signoff/ott.toml`` and adds the six corners, so it is not a configuration in ``signoff/`` and CI does not run it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Rail
     - Temperature
     - res, cap, hbt
   * - slow_low_passives
     - ss
     - 2.7 V
     - -20 degC
     - bcs
   * - fast_high_passives
     - ff
     - 3.6 V
     - 110 degC
     - wcs
   * - slow_fast
     - sf
     - 3.3 V
     - 25 degC
     - typical
   * - fast_slow
     - fs
     - 3.3 V
     - 25 degC
     - typical
   * - fast_low_rail
     - ff
     - 2.7 V
     - 110 degC
     - bcs
   * - slow_high_rail
     - ss
     - 3.6 V
     - -20 degC
     - wcs

Every crossing has vref at 1.2 V, as the locked corners do.

Runs
----

``make crossings`` ran once on 2026-12-23, starting at 10:04:58 UTC. At each crossing it runs, one after
another::

    signoff sim benches/crossings.toml BENCH --corner NAME --samples 0

for the benches startup, supply_good, core_tc and trim, and keeps each run's printed summary, spec/table.md and
spec/values.csv in ``build/crossings/NAME/``. A failed run is listed at the end and the others go on.

Every figure is from the schematic netlists (the xschem leaves in ``build/cells``), never from a layout, without
mismatch samples. The sources were those of commit 77c392c with the working tree's uncommitted changes to
``benches/trim.py`` (trtol 1 in each reading) and to ``cells/ott_reference.sch`` and ``cells/ott_resistor_trim.sch``
(their wire-load capacitors removed). The trim bench reads with the committed shared curvature k = -0.170224 from
``ott_thermometer/curvature.py``, which was fitted on the three locked corners and not on the crossings.

The start-up bench runs at -20 and 110 degC at every crossing, since its rows list both temperatures, with the
crossing's process, passives and rail. The supply-good bench runs at the crossing's rail and temperature. core_tc
and the trim bench set their own temperatures and supplies, so only the crossing's process and passives reach them,
and fast_high_passives and fast_low_rail differ there only in their passives, as do slow_low_passives and
slow_high_rail.

The system, supply and ldo_loop benches and the mismatch samples were not run at the crossings, since the
specification asks there for each block's shortest bench only.

The whole target took 88.3 CPU-minutes (user and system time) in 51 minutes, with at most two ngspice at
once in the trim bench. The trim bench alone took 11.8 to 14.4 CPU-minutes a crossing, in 12 readings.

Figures
-------

Limits are the specification's rows. Plan figures are from OttTileThermometer architecture, sections Blocks and
Budgets. A failed run's figures read failed. Each figure out of a limit or the plan is listed under the
table.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_low_passives
     - fast_high_passives
     - slow_fast
     - fast_slow
     - fast_low_rail
     - slow_high_rail
   * - startup.settle_us at -20 degC (max 20, plan 10)
     - failed
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - startup.settle_us at 110 degC (max 20, plan 10)
     - 0.00
     - 4.16
     - 0.00
     - 0.23
     - 0.61
     - 0.00
   * - startup.vcore_peak_v at -20 degC (max 1.32, plan 1.25)
     - failed
     - 1.256
     - 1.248
     - 1.248
     - 1.232
     - 1.260
   * - startup.vcore_peak_v at 110 degC (max 1.32, plan 1.25)
     - 1.222
     - 1.232
     - 1.224
     - 1.228
     - 1.224
     - 1.230
   * - startup.releases at -20 degC (exactly 1)
     - failed
     - 1
     - 1
     - 1
     - 1
     - 1
   * - startup.releases at 110 degC (exactly 1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - supply_good.rise_v (max 2.6, plan 2.40 to 2.55)
     - 2.494
     - 2.505
     - 2.501
     - 2.500
     - 2.491
     - 2.507
   * - supply_good.fall_v (plan 2.10 to 2.30)
     - 2.181
     - 2.164
     - 2.172
     - 2.172
     - 2.177
     - 2.168
   * - supply_good.idd_good_ua (plan under 2)
     - 1.89
     - 1.86
     - 1.96
     - 1.96
     - 2.23
     - 1.83
   * - core_tc.f_ratio_85_25
     - 1.0324
     - 1.0214
     - 1.0263
     - 1.0266
     - 1.0262
     - 1.0270
   * - core_tc.freq_25_mhz
     - 67.12
     - 62.69
     - 64.60
     - 65.52
     - 76.08
     - 55.91
   * - trim.rtrim, itrim (itrim inside 0 to 15)
     - 0, 3
     - 7, 10
     - 0, 7
     - 7, 5
     - 7, 2
     - 0, 11
   * - trim f25, f85 (MHz)
     - 62.35, 53.44
     - 58.30, 41.75
     - 59.93, 49.19
     - 60.70, 47.32
     - 60.32, 44.62
     - 59.97, 50.74
   * - error at -20, 0, 55, 110 degC
     - 0.89, 0.18, 0.27, -2.04
     - 2.45, 0.92, -0.20, -0.81
     - 0.66, 0.21, 0.41, -1.77
     - 1.75, 0.57, 0.01, -1.16
     - 2.32, 0.85, -0.09, -0.68
     - 0.60, -0.18, 0.32, -1.84
   * - trim.error_c (max 3, plan 1.5)
     - 2.04
     - 2.45
     - 1.77
     - 1.75
     - 2.32
     - 1.84
   * - trim.fast_step_c (max 1)
     - 0.80
     - 0.40
     - 0.65
     - 0.51
     - 0.42
     - 0.76
   * - trim.slope_110_khz_per_c (plan at least 200)
     - 195
     - 390
     - 239
     - 309
     - 374
     - 205
   * - supply shift at -20, 110 degC
     - 0.042, -0.001
     - 0.513, 0.038
     - 0.003, 0.012
     - 0.029, 0.019
     - 0.010, -0.004
     - 0.057, 0.046
   * - trim.supply_shift_c (max 1, plan 0.4)
     - 0.042
     - 0.513
     - 0.012
     - 0.029
     - 0.010
     - 0.057

The supply-good rising and falling thresholds, the releases, the settle times and every itrim code lie inside the
plan at every crossing. rtrim pins at 0 or 7 at five crossings, which the plan allows for the corners and crossings
as long as the error row holds there, and it does.

Misses and failed runs
----------------------

No measured figure misses a limit of the specification. These runs and figures are unmet.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run or figure
     - Result
     - Limit or plan
   * - slow_low_passives
     - startup at -20 degC
     - Did not finish. ngspice stopped with "Timestep too small" at 11.32 us (trouble with node vdda), so
       settle_us, vcore_peak_v and releases are not measured, and the rows startup and vcore_peak_startup are not
       judged at -20 degC there.
     - the run must finish
   * - slow_low_passives
     - trim.slope_110_khz_per_c
     - 195 kHz/degC
     - plan at least 200
   * - fast_high_passives
     - startup.vcore_peak_v at -20 degC
     - 1.256 V
     - plan 1.25 (limit 1.32 met)
   * - slow_high_rail
     - startup.vcore_peak_v at -20 degC
     - 1.260 V
     - plan 1.25 (limit 1.32 met)
   * - all six
     - trim.error_c
     - 1.75 to 2.45 degC
     - plan 1.5 (limit 3 met)
   * - fast_high_passives
     - trim.supply_shift_c
     - 0.513 degC, at -20 degC
     - plan 0.4 (limit 1 met)
   * - fast_low_rail
     - supply_good.idd_good_ua
     - 2.23 uA
     - plan under 2

The start-up run stalled 0.32 us after the ramp ends, close to where supply-good releases in the same crossing's
110 degC run (11.37 us). Design failures, entry Start-up bench stalls, records the same kind of stall at the
supply-good trip. The slope miss at slow_low_passives puts the fast step at 0.80 degC, still under its 1 degC
limit.
