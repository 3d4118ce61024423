Bench runs
==========

CPU time of each bench on one core at the typical corner. No bench has run on the whole set of cells yet, so no time
is recorded. The plan's estimate is 20 minutes for system, 5 each for ldo_loop, trim and startup, and 1 for
supply_good, about 45 minutes for the whole sign-off run on eight cores against a 30-minute aim.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time, typical
     - Run
   * - system
     - not run yet
     -
   * - trim
     - not run yet
     -
   * - ldo_loop
     - not run yet
     -
   * - startup
     - not run yet
     -
   * - supply_good
     - not run yet
     -
