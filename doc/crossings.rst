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

The start-up and supply-good columns were run again on 2026-12-24 from commit 51dc7d8, which has the
sense-buffered ring with its parks and the redesigned supply-good comparator and level shifter. At each crossing
we ran::

    signoff sim benches/crossings.toml startup --corner NAME --samples 0 -j 2 --out build/signoff/cross
    signoff sim benches/crossings.toml supply_good --corner NAME --samples 0 -j 2 --out build/signoff/cross

Both benches also run at a 3.6 V rail for their hv gate rows. A start-up call (three runs) took 23 to 28
CPU-seconds and a supply-good call (two runs) 17 to 20, so the twelve calls took 4.6 CPU-minutes. The core_tc
and trim rows below are still those of 2026-12-23.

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
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - startup.settle_us at 110 degC (max 20, plan 10)
     - 0.00
     - 4.58
     - 0.00
     - 0.64
     - 0.90
     - 0.0018 (not judged)
   * - startup.vcore_peak_v at -20 degC (max 1.32, plan 1.25)
     - 1.203
     - 1.235
     - 1.223
     - 1.222
     - 1.212
     - 1.231
   * - startup.vcore_peak_v at 110 degC (max 1.32, plan 1.25)
     - 1.209
     - 1.221
     - 1.211
     - 1.215
     - 1.213
     - 1.215
   * - startup.releases at -20 degC (exactly 1)
     - 1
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
   * - startup.hv_gate_max_v at a 3.6 V rail (max 3.3)
     - 2.723
     - 2.912
     - 2.783
     - 2.836
     - 2.866
     - 2.758
   * - supply_good.rise_v (max 2.6, plan 2.40 to 2.55)
     - 2.472
     - 2.477
     - 2.479
     - 2.479
     - 2.464
     - 2.488
   * - supply_good.fall_v (plan 2.10 to 2.30)
     - 2.183
     - 2.166
     - 2.169
     - 2.169
     - 2.183
     - 2.166
   * - supply_good.idd_good_ua (plan under 2)
     - 2.018
     - 2.045
     - 1.997
     - 1.966
     - 2.493
     - 1.697
   * - supply_good.hv_gate_max_v at a 3.6 V rail (max 3.3)
     - 2.731
     - 2.924
     - 2.792
     - 2.845
     - 2.875
     - 2.768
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

No measured figure misses a limit of the specification, and every start-up and supply-good run at the crossings
finished. These figures are unmet or not judged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run or figure
     - Result
     - Limit or plan
   * - slow_high_rail
     - startup.settle_us at 110 degC
     - 0.0018 us, measured, but ``signoff sim`` does not judge the startup row and exits 1, because it reads a
       figure this far under its limit as one that lacks its unit's prefix. The startup bench in
       ``signoff/ott.toml`` now has ``as_printed = ["settle_us"]``; this crossing was not rerun with it.
     - max 20 us
   * - slow_low_passives
     - trim.slope_110_khz_per_c
     - 195 kHz/degC, from the ring of 2026-12-23, to be rerun once the ring is settled
     - plan at least 200
   * - all six
     - trim.error_c
     - 1.75 to 2.45 degC
     - plan 1.5 (limit 3 met)
   * - fast_high_passives
     - trim.supply_shift_c
     - 0.513 degC, at -20 degC
     - plan 0.4 (limit 1 met)
   * - fast_low_rail, fast_high_passives, slow_low_passives
     - supply_good.idd_good_ua
     - 2.493, 2.045 and 2.018 uA
     - plan under 2

The peaks of vcore that stood above the plan's 1.25 V on 2026-12-23 (1.256 V at fast_high_passives and 1.260 V
at slow_high_rail, both at -20 degC) are now 1.235 and 1.231 V. The supply-good cell's own current rose by 0.1 to
0.3 uA with the redesigned comparator, which puts three crossings just over the plan. The slope miss at
slow_low_passives puts the fast step at 0.80 degC, still under its 1 degC limit.

Start-up at slow_low_passives over samples and time steps
---------------------------------------------------------

The start-up run at slow_low_passives and -20 degC stopped on 2026-12-23 with the ring's stack nodes unparked.
With the parks it finishes, and we ran it again with mismatch and with other largest time steps to see how close
it is to a stop. The ten samples come from::

    signoff sim benches/crossings.toml startup --corner slow_low_passives --samples 10 -j 2 --out build/signoff/cross
    signoff sim benches/crossings.toml supply_good --corner slow_low_passives --samples 10 -j 2 --out build/signoff/cross

Every one of the 13 start-up runs (-20 degC, 110 degC, a 3.6 V rail and ten samples) settles at 0 us with one
release and a vcore peak of 1.200 to 1.225 V, and the 12 supply-good runs give a rising rail of 2.446 to
2.484 V and a falling rail of 2.172 to 2.207 V. ``debug/step_sweep.sh`` then reruns each of these runs with the
deck's largest step changed, right after the ``signoff sim`` call of its bench::

    debug/step_sweep.sh build/signoff/cross build/cross/sweep_startup 5n 10n 25n 50n 100n 250n
    debug/step_sweep.sh build/signoff/cross build/cross/sweep_supply_good 25n 50n 0.1u 0.25u 0.5u

.. list-table::
   :header-rows: 1

   * - Largest step
     - Start-up runs finished
     - Supply-good runs finished
   * - 5 ns
     - 13 of 13
     -
   * - 10 ns
     - 13 of 13
     -
   * - 25 ns (start-up bench)
     - 13 of 13
     - 12 of 12
   * - 50 ns
     - 13 of 13
     - 12 of 12
   * - 100 ns (supply-good bench)
     - 12 of 13
     - 12 of 12
   * - 250 ns
     - 9 of 13
     - 12 of 12
   * - 500 ns
     -
     - 12 of 12

Every run that finished meets its rows with the figures above. The five start-up runs that stopped did so
with "Timestep too small" during the ramp, at 4.81 to 9.66 us. In each of them a Newton iteration diverged
within one long step across a fast start-up transition, and no fault of the circuit was found behind them.
Design failures, section Stops located with the OSDI probe, records each run's iterates and the first device
that returned a non-finite value. The 78 start-up runs took 15 CPU-minutes and
the 60 supply-good runs 11 CPU-minutes.
