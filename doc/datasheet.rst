OttTileThermometer datasheet
============================

OttTileThermometer is an on-die temperature sensor macro for one compute tile on IHP SG13G2. A threshold-referenced
current source starves a ring oscillator of three stages, so the ring's frequency falls as the die warms, from
about 66 MHz at -20 degC to about 41 MHz at 110 degC on the typical part. The macro counts the ring's edges over 64
(fast range) or 1024 (precise range) cycles of the 10 MHz tile clock and raises done. Firmware turns the count into
degrees with the part's own trim record and one curvature that every part shares. The macro runs from a 2.7 to
3.6 V analog rail and makes its own 1.2 V core supply from the 1.2 V reference vref.

Inside the macro a low-dropout regulator (ott_ldo) makes vcore, a hysteretic comparator (ott_supply_good) watches
the rail, and a level shifter carries its output into the vcore domain as sgood. The sensing core (ott_core) holds
the reference with its start-up, the resistor trim (rtrim), the mirror trim (itrim) and the ring. The conversion
logic (ott_gate_sync, ott_counter, ott_control) is mapped onto the kit's standard cells.

.. figure:: ott_core.png
   :width: 100%

   The drawn sensing core (``make layout``). It is DRC clean and matches its schematic in LVS. Its ring runs at
   0.77 of the schematic's frequency, so the figures below are taken on the core's schematic.

Where the figures come from
---------------------------

Every figure in this datasheet comes from ngspice on the schematic netlists (xschem leaves and the Yosys SPICE of
the logic), from the real-number model, or from the drawn core's extraction, and each table says which. The
runs are these:

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Record
   * - S
     - ``.ci/run`` on a clean clone, which runs ``signoff run signoff/ott.toml`` and ``signoff run
       signoff/core.toml`` (2026-12-23, SIGNOFF OPEN for the macro, SIGNOFF PASS for the drawn core)
     - README, Results; ``doc/runs.rst``, Third revision
   * - T
     - ``signoff sim signoff/ott.toml trim --samples 0 --corner typical,slow,fast -j 1 --out
       build/signoff/sheet`` (2026-12-23)
     - this datasheet
   * - U
     - ``signoff sim signoff/ott.toml startup --corner typical,slow,fast -j 2 --out build/signoff/sheet-startup``
       (2026-12-23)
     - this datasheet
   * - R
     - ``signoff sim signoff/ott.toml reset --out build/signoff/sheet-reset`` (2026-12-23)
     - this datasheet
   * - C
     - ``signoff sim signoff/core.toml core_freq --corner typical,slow,fast -j 2 --out build/signoff/sheet-core``
       (2026-12-23)
     - this datasheet
   * - D
     - ``signoff sim signoff/core.toml core_freq --corner typical,slow,fast -j 2`` on the redrawn core, extracted and
       with ``--schematic`` (2026-12-23)
     - ``doc/failures.rst``, section Drawn core
   * - Y
     - ``signoff sim signoff/ott.toml system --corner CORNER -j 1`` at typical, slow and fast, ott_gate_sync with the
       counter and the control logic under Icarus and its current stand-in on vcore (2026-12-24)
     - ``doc/runs.rst``, System bench with the synchroniser in Icarus
   * - B
     - single-bench runs, ``signoff sim signoff/ott.toml BENCH --corner CORNER`` (2026-12-22 to 2026-12-24)
     - ``doc/runs.rst`` by bench, and ``doc/failures.rst`` for the regulator loop at typical
   * - X
     - ``make crossings`` (2026-12-23), outside CI
     - ``doc/crossings.rst``

The corners are those of the specification: typical (tt, 3.3 V, 25 degC), slow (ss, 2.7 V, -20 degC, high
passives) and fast (ff, 3.6 V, 110 degC, low passives). The trim bench sets its own temperatures and rails, so
only the corner's process and passives reach it.

Ports
-----

Every logic pin is at the 1.2 V vcore level, and the trim pins are static.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 58

   * - Port
     - Direction
     - Level
     - Function
   * - vdda, vssa
     - supply
     - 2.7 to 3.6 V
     - Analog rail and ground
   * - vref
     - input
     - 1.2 V
     - Reference of the regulator, the supply-good comparator and the level shifter. Must be valid before vdda
       passes 2.0 V
   * - clk
     - input
     - 1.2 V
     - Conversion clock, 10 MHz
   * - rst_n
     - input
     - 1.2 V
     - Asynchronous reset, active low. It acts together with sgood, so the power-up count starts when the later
       of the two is released
   * - start
     - input
     - 1.2 V
     - A rising edge starts a conversion while ready is high and no conversion runs
   * - range
     - input
     - 1.2 V
     - 0 selects the fast range (64 clk cycles), 1 the precise range (1024), sampled when start is accepted
   * - rtrim[2:0]
     - input
     - 1.2 V
     - Resistor trim code from the trim record
   * - itrim[3:0]
     - input
     - 1.2 V
     - Mirror trim code from the trim record
   * - count[14:0]
     - output
     - 1.2 V
     - Ring edges counted in the last gate, valid while done is high. Saturates at 32767
   * - done
     - output
     - 1.2 V
     - High when count holds a finished conversion
   * - ready
     - output
     - 1.2 V
     - High once the macro accepts a start

Timing
~~~~~~

The logic figures are from the logic's own bench in Icarus (RTL and mapped gates, run B) and from the system bench
(schematic analog with the mapped logic in Icarus, run Y). The cycle counts are those of the RTL.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Note
   * - clk frequency
     - 10 MHz
     - The gates are counted in clk cycles, so the reading scales with the clock's error
   * - ring_en after sgood
     - 256 clk cycles
     - 255.1 to 255.6 cycles on the system bench
   * - ready after sgood
     - 320 clk cycles (32 us)
     - 319.1 to 319.6 cycles on the system bench
   * - start high and low
     - at least 2 clk cycles each
     - start passes through a synchroniser on the falling clk edge
   * - done falls after start rises
     - at most 3 clk cycles
     - on the clk edge that accepts start (163 ns in the logic bench)
   * - done after start, fast range
     - 7.3 us at most
     - 73 clk cycles in the worst phase; 7.00 us on the system bench at every corner, 6.96 us in the logic bench
   * - done after start, precise range
     - 103.3 us at most
     - 1033 clk cycles in the worst phase, from the RTL; not measured on transistors
   * - done after the gate closes
     - 3 clk cycles
     - the ripple counter settles in that time
   * - count, fast range at 60 MHz
     - 384
     - one count is 156.25 kHz
   * - count, precise range at 60 MHz
     - 6144
     - one count is 9.77 kHz

Firmware raises start, waits four clk cycles, and then polls done. By then done has fallen for the new conversion,
so a done that is still high from the last one is never read as the end of this one. The ring runs from ring_en
until sgood falls, whether or not a conversion is in progress.

Power-up
--------

On the tested 10 us ramp the regulator follows the rail until vcore reaches vref. On a slower ramp vcore follows
the rail above vref until the rail passes about 1.5 V: below that the amplifier has no headroom and holds the pass
gate low, and the pass gate's slew pull-up, which carries the fast ramp, passes almost no current on a slow one.
vcore then settles at vref (Rail slew in Limits of use). The reference starts on vcore with the ring held stopped.
Once the rail passes the rising trip of the supply-good comparator (about 2.48 V) and vcore is above about 1.07 V,
sgood rises in the vcore domain and releases the logic's reset through two flops. 256 clk cycles later ott_control
starts the ring, and 64 cycles after that, when the regulator has recovered from the ring's load step, it raises
ready. The first conversion can start 32 us after sgood.

vref must be valid before vdda passes 2.0 V. The regulator follows vref in unity feedback and the comparator sets
its trip by comparing a divider of the rail with vref, so neither vcore nor the trip is defined without it. The
start-up bench holds vref at 1.2 V from the start and ramps the rail from 0 V to the corner's rail in 10 us
(0.36 V/us at 3.6 V). clk may run from the start, and rst_n may be held low for as long as firmware needs.

.. figure:: startup.png

   vdda, vcore and sgood on the 10 us ramp to 3.3 V at typical, -20 and 110 degC, schematic (run U, ``signoff
   sim signoff/ott.toml startup --corner typical,slow,fast -j 2 --out build/signoff/sheet-startup``,
   2026-12-23, drawn by ``doc/plots.py``).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Power-up figure
     - typical
     - slow
     - fast
     - Run
   * - rising trip of the rail (V)
     - 2.479
     - 2.479
     - 2.470
     - B, supply_good
   * - rising trip over ten mismatch samples (V)
     - 2.462 to 2.498
     - 2.454 to 2.492
     - 2.457 to 2.497
     - B, supply_good
   * - falling trip of the rail (V)
     - 2.169
     - 2.175
     - 2.174
     - B, supply_good
   * - sgood release and reset on vcore (V)
     - 1.071, 0.956
     - 1.084, 0.972
     - 1.044, 0.916
     - B, supply_good
   * - sgood on the system bench's ramp to the corner's rail (us)
     - 8.91
     - 11.17
     - 8.17
     - Y
   * - vcore dip when the ring starts (mV)
     - 58
     - 56
     - 54
     - Y
   * - sgood on the start-up bench's ramp to the corner's rail, -20 and 110 degC (us)
     - 9.53, 9.50
     - 11.78, 11.28
     - 8.80, 8.78
     - U

All of these come from the schematic. The system bench's figures at slow and fast are in ``doc/runs.rst``.

Conversion
----------

A conversion starts on a rising start while ready is high and the macro is idle. range is read on the same clk
edge, done falls, the counter is cleared for one cycle, and the gate then stays open for 64 or 1024 clk cycles.
The gate crosses into the ring's domain through two flops and opens a clock gate, so the counter sees exactly the
ring's rising edges inside the synchronised window. Three clk cycles after the gate closes done rises, and count
holds the result until the next start is accepted.

The fast range is meant for throttling and the precise range for telemetry. At 110 degC one count of the fast
range is 0.42 to 0.76 degC at the three corners, and one count of the precise range 0.025 to 0.056 degC (see
Performance).

Trim
----

Every part is trimmed once, at 3.3 V, at 25 and 85 degC, and the result is stored as its trim record: the two
codes and the ring frequencies f25 and f85 that they give. The tester reads each frequency from a count, best on
the precise range, where one count is 9.77 kHz (about 0.05 degC). The procedure is in ``ott_thermometer/trim.py``:

1. Read f25 and f85 at the probe codes, rtrim 4 and itrim 6.
2. Choose rtrim. The ratio f85/f25 at every code is predicted from the measured one, 0.0033 a code
   (``predict_ratios``), and the code nearest the design ratio 0.801 is taken (``choose_rtrim``). rtrim sets the
   reference's temperature coefficient.
3. Choose itrim. f25 at the new rtrim is predicted from the reference's current table (``predict_f25``), and itrim
   is set so that f25 lands nearest 60 MHz, on a mirror of 14 fixed units plus itrim switched ones
   (``choose_itrim``).
4. If either code moved, read f25 and f85 again at the new codes. These two readings go into the record.

In Python, with f25 and f85 from the tester::

    from ott_thermometer import TrimRecord, choose_itrim, choose_rtrim, predict_f25, predict_ratios
    from ott_thermometer.trim import DESIGN_RATIO, PROBE_ITRIM, PROBE_RTRIM, TARGET_HZ

    rtrim = choose_rtrim(predict_ratios(f85 / f25, PROBE_RTRIM), DESIGN_RATIO)
    itrim = choose_itrim(predict_f25(f25, PROBE_RTRIM, rtrim), TARGET_HZ, at_code=PROBE_ITRIM)
    # read f25 and f85 again at rtrim and itrim if either code moved
    record = TrimRecord(rtrim=rtrim, itrim=itrim, f25=f25, f85=f85)

As an example, run T trimmed the typical part as follows. At the probe codes it read f25 = 61.371 MHz and
f85 = 49.293 MHz, a ratio of 0.8032. rtrim 3 is predicted at 0.7999, nearest 0.801, with f25 at 58.85 MHz, which
keeps itrim at 6. Read again at those codes, the part gave this record:

.. list-table::
   :header-rows: 1

   * - rtrim
     - itrim
     - f25 (Hz)
     - f85 (Hz)
   * - 3
     - 6
     - 59028741
     - 47206775

The record that ``make curvature`` committed for the same part (rtrim 4, itrim 6) was read at trtol 7, where the
probe ratio came out at 0.8009 and rtrim stayed at 4. The trim bench now reads at trtol 1, which converges the
ring's period in the time step, and the ratio moved across the point half-way between codes 3 and 4.

Reading a temperature
---------------------

Firmware turns a count into a frequency over the gate, and the frequency into degrees through the record and the
shared curvature k:

.. math::

   f = \frac{\mathrm{count} \cdot 10\ \mathrm{MHz}}{64 \text{ or } 1024}, \qquad
   x = \frac{f - f_{25}}{f_{85} - f_{25}}, \qquad
   T = 25 + 60 \left( x + k\,x\,(x - 1) \right)

k is -0.170224 for every part. It was fitted by ``make curvature`` over the three corners at -10, 40 and 100 degC,
temperatures at which the error is never judged, and it stands in ``ott_thermometer/curvature.py``. The curve
passes exactly through 25 and 85 degC, so the error elsewhere is the curvature that the trim leaves.

As an example, take the typical part's record from ``make curvature`` (rtrim 4, itrim 6, f25 = 61.471883 MHz,
f85 = 49.229315 MHz). A fast-range count of 384 is 60.000 MHz, so x = 0.1202 and T = 33.29 degC. In Python::

    from ott_thermometer import TrimRecord, frequency, reading
    from ott_thermometer import curvature

    record = TrimRecord(**curvature.TYPICAL_RECORD)
    reading(frequency(384, 0), record, curvature.K)  # 33.29

``frequency`` refuses a saturated count (32767), which the precise range reaches above about 320 MHz and the
fast range never reaches.

Performance
-----------

The rows below are the specification's, with the limit that each must meet at every corner. The margin is that of
the worst measured corner, and a corner that was not measured is named so, with the open item that holds it in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 9 10 10 10 9 15 15

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - Margin
     - Source
     - Run
   * - count error, fast range (counts)
     - 2
     - 0.54
     - 0.16
     - 0.48
     - 1.46
     - schematic, logic in Icarus
     - Y
   * - error after trim, -20 to 110 degC
     - 3
     - 1.48
     - 1.87
     - 2.37
     - 0.63
     - schematic core, not the extracted one (error_extracted)
     - T (1.53, 1.84 and 2.32 in S)
   * - supply shift, 2.7 to 3.6 V (degC)
     - 1
     - 0.069
     - 0.050
     - 0.015
     - 0.93
     - schematic core
     - T
   * - error, ten mismatch samples (degC, stretch)
     - 1.5
     - 1.46 to 2.19
     - not recorded
     - not recorded
     - missed in 9 of 10
     - schematic core
     - S
   * - done after start, fast range (us)
     - 8
     - 7.00
     - 7.00
     - 7.00
     - 1.0
     - schematic, logic in Icarus
     - Y
   * - fast step at 110 degC (degC)
     - 1
     - 0.58
     - 0.76
     - 0.42
     - 0.24
     - schematic core
     - T
   * - precise step at 110 degC (degC)
     - 0.15
     - 0.038
     - 0.056
     - 0.025
     - 0.094
     - model
     - B, model
   * - supply current, 3.3 V, 25 degC (uA)
     - 100
     - 48.5
     - not required
     - not required
     - 51.5
     - schematic, logic as transistors
     - B, supply
   * - supply current (uA, stretch)
     - 40
     - 48.5
     - not required
     - not required
     - missed by 8.5
     - schematic, logic as transistors
     - B, supply
   * - regulator phase margin (degrees, at least)
     - 50
     - 63.9
     - not measured
     - 57.2
     - 7.2
     - schematic
     - B, ldo_loop (typical); S (fast)
   * - reference settled after the ramp, -20 and 110 degC (us)
     - 20
     - 0, 0
     - 0.78, 1.08
     - 0, 0
     - 18.9
     - schematic
     - U
   * - reference settled, ten mismatch samples at -20 or 110 degC (us)
     - 20
     - 0 in 10 of 10
     - 0.35 to 1.01 in 9 of 10, sample 2 stopped
     - 0 to 1.35 in 10 of 10
     - 18.6, one run not measured
     - schematic
     - U
   * - supply-good rising trip (V)
     - 2.6
     - 2.479
     - 2.479
     - 2.470
     - 0.121
     - schematic
     - B, supply_good
   * - supply-good rising trip, ten mismatch samples (V)
     - 2.6
     - 2.498
     - 2.492
     - 2.497
     - 0.102
     - schematic
     - B, supply_good
   * - model against transistors, -20, 25 and 110 degC (degC)
     - 1
     - 0.60
     - 0.51
     - 0.998
     - 0.002
     - model against schematic, 1.03 at fast on readings settled for 3 us
     - B, model
   * - logic bench failures
     - 0
     - 0 of 57 in each view
     - no corner
     - no corner
     - met
     - RTL and mapped gates
     - B, logic
   * - unknown outputs after reset
     - 0
     - 0
     - no corner
     - no corner
     - met
     - RTL and mapped gates
     - R
   * - routing violations of the logic
     - 0
     - 0
     - no corner
     - no corner
     - met
     - routed logic (OpenROAD)
     - B, flow
   * - setup and hold slack, slow and fast Liberty, 5 % derate (ns, at least)
     - 0
     - 4.44, 0.116
     - in the flow's own corners
     - in the flow's own corners
     - 0.116
     - routed logic (OpenROAD)
     - B, flow

The project adds rows of its own that a user of the macro will care about. Their limits are the design's own; the
1.32 V on vcore is sg13_lv nominal plus 10 %, not the devices' rating (Rail slew in Limits of use):

.. list-table::
   :header-rows: 1
   :widths: 22 9 10 10 10 9 15 15

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - Margin
     - Source
     - Run
   * - vcore peak on the 10 us ramp, -20 and 110 degC (V)
     - 1.32
     - 1.223, 1.213
     - 1.201, 1.210
     - 1.230, 1.215
     - 0.090
     - schematic
     - U
   * - vcore peak through power-up and a conversion (V)
     - 1.32
     - 1.218
     - 1.203
     - 1.215
     - 0.102
     - schematic, logic in Icarus
     - Y
   * - sgood releases through the ring's start
     - exactly 1
     - 1
     - 1
     - 1
     -
     - schematic, logic in Icarus
     - Y
   * - reference drift, ready to the end of a fast conversion (%)
     - 0.1
     - 0.0021
     - 0.0010
     - 0.0017
     - 0.098
     - schematic, logic in Icarus
     - Y
   * - trim codes inside their ranges, typical part (codes, at least)
     - 1
     - 3
     - 0 (not required)
     - 0 (not required)
     - 2
     - schematic core
     - T
   * - transistor counter against its own edges (counts)
     - 2
     - 0 (32 edges)
     - not required
     - not required
     - 2
     - schematic, logic as transistors
     - B, supply
   * - largest hv gate voltage at 3.6 V, supply_good bench (V)
     - 3.3
     - 2.818
     - 2.768
     - 2.875
     - 0.425
     - schematic
     - B, supply_good
   * - largest hv gate voltage at 3.6 V, start-up bench (V)
     - 3.3
     - 2.809
     - 2.758
     - 2.866
     - 0.434
     - schematic
     - B, startup
   * - drawn core's ring at 25 degC, rtrim 4 and itrim 6 (MHz, at least)
     - 55
     - 47.2
     - 43.3
     - 50.5
     - -11.7
     - extracted layout
     - D

The drawn core's row asks for the frequency that the fast step needs. The extracted ring runs within 3 % of its
schematic with the drawn wire loads but at 0.77 of the schematic without them (61.7, 57.1 and 65.8 MHz), so the
row is missed until the ring's loads are resized for that wiring (core_freq_min in ``signoff/pending``).

The trim codes may sit at the end of their ranges at slow and fast, where the error row holds instead. The
typical part and each mismatch sample must keep one code of margin, and the mismatch samples' margin is not
recorded in any run of the current trim bench.

.. figure:: trim_error.png

   Error after trim at the six judged temperatures, at each corner, schematic core with the regulator at 3.3 V
   (run T, ``signoff sim signoff/ott.toml trim --samples 0 --corner typical,slow,fast -j 1 --out
   build/signoff/sheet``, 2026-12-23, drawn by ``doc/plots.py``). The error is zero at 25 and 85 degC by
   construction, and the dashed lines are the 3 degC limit.

The trimmed ring at 3.3 V runs between 65.6 and 69.5 MHz at -20 degC and between 36.2 and 46.1 MHz at 110 degC
over the three corners. Its slope at 110 degC is 268, 205 and 376 kHz/degC at typical, slow and fast, which sets
the fast step of the table above.

.. figure:: trim_frequency.png

   Ring frequency against temperature of the trimmed part at each corner, at 3.3 V, schematic core with the
   regulator (run T, the same command and date as above, drawn by ``doc/plots.py``). The codes are rtrim 3 and
   itrim 6 at typical, 0 and 11 at slow, and 7 and 2 at fast.

Supply current
--------------

The supply bench reads the current from a 3.3 V rail at 25 degC while the macro converts (typical corner,
schematic, run B). The counter and the control logic run as the kit cells' transistors on a stiff 1.2 V vcore, and
their current is added to the rail's, because the regulator passes it.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Block
     - Current (uA)
     - Condition
   * - analog macro with ott_gate_sync
     - 37.5
     - ring running at 61 MHz
   * - ott_counter
     - 5.0
     - counting at 61 MHz
   * - ott_control
     - 6.0
     - through the 64-cycle gate
   * - total from the rail
     - 48.5
     - limit 100, stretch 40

Of the analog macro's 37.5 uA, the bias, the supply-good comparator and the level shifter draw 4.30 uA together
(supply_good bench at its hold, good and sgood high, typical, run B), and 3.24 uA at slow and 5.87 uA at fast.
The split of the rest between the regulator with its bleed, the reference and the ring is not measured for this
ring, nor is the whole macro's current between conversions or at slow and fast. Note that the ring keeps running
between conversions, so the analog macro's current flows from ring_en on for as long as sgood is high.

Limits of use
-------------

Rail dips
   A rail that falls below the falling trip (2.169, 2.175 and 2.174 V at typical, slow and fast) drops supply-good.
   The ring stops and the logic is reset at once, so ring_en, ready and done fall and a conversion in progress is
   abandoned. Once the rail is back above the rising trip, power-up runs again and ready returns 320 clk cycles
   after sgood. The supply_good bench takes the comparator through a dip from the corner's rail to 1.8 V for
   10 us, and the logic bench runs a brown-out in the middle of a conversion and a clean conversion after it. A dip
   that stays above the falling trip but below 2.7 V leaves the macro running, and its reading there is not
   specified.

Rail slew
   The rail must rise no faster than the tested 10 us ramp (0.36 V/us to 3.6 V). A 0.6 V rail step in 0.1 us took
   vcore to 1.59 V in an analysis deck, because the regulator does not follow a 6 V/us step. A slower ramp is
   allowed. It takes vcore above the design's 1.32 V limit (Power-up), but within the rating of the sg13_lv
   devices, V_GS at most 1.65 V at 125 degC (SG13G2 process specification, sections 2.1 and 2.2). The 1.32 V
   limit holds on the tested ramp and through a conversion; no bench of the project runs a slower ramp.

Held start
   A start that is high through reset or power-up never fires, because its synchroniser resets to ones and sees no
   rising edge. Firmware lowers start and raises it again once ready is high. A start that stays high after a
   conversion does not start another one, and a start raised while a conversion runs or before ready is ignored,
   not queued.

Low vcore with a good rail
   The level shifter holds sgood low below a vcore of 0.92 to 0.97 V, also while the rail stays good and vcore
   falls further. On the supply_good bench's dip of vcore to 0.5 V, sgood stays under 4.2 mV at every corner and
   mismatch sample.

hv gate voltage
   At a 3.6 V rail the largest gate voltage of any sg13_hv device of the macro is 2.875 V (supply_good bench at
   fast), against the 3.3 V that the SG13G2 process specification (sections 2.4 and 2.5) allows. A rail above
   3.6 V is outside every bench.

Temperature and trim
   Readings are judged from -20 to 110 degC, and outside that range the error is not measured. A record belongs
   to one part and is taken at 3.3 V. Between 2.7 and 3.6 V the reading moves by the supply shift in the
   performance table.

Open items
----------

These items of ``signoff/pending``, and one stop that run U met, bear on the figures above.

Regulator margin at slow
   The regulator-loop bench's heavy-load operating point fails at slow, so no phase margin is read there. The
   margin with the ring running is taken with the counter's gate closed, since the transistor counter counting
   costs about 80 CPU-minutes a tone pair.

Error on the drawn core
   The specification judges the error on the extracted core with its regulator. The redrawn ring carries 8 to
   11 fF of wiring on each ring node and 6 to 10 fF on each sense node against its 37.5 fF loads and runs at 0.77
   of the schematic's frequency, so every macro bench still simulates the core's schematic. The loads must be
   resized and k refitted on the extraction before the error is shown on the drawn core.

M1 inversion
   The reference's threshold device M1 runs in moderate inversion, not in the weak inversion that the design aims
   at. Over every rtrim code at -20, 25 and 110 degC its inversion coefficient is 0.23 to 0.93 at typical, 0.32 to
   1.03 at slow and 0.13 to 0.83 at fast (run T). The error and fast-step rows are met as it is.

Reading in ``make convert``
   The convert deck, like the system bench, runs at trtol 7 under its XSPICE devices, so its ring runs 0.4 to
   0.6 % away from a trim reading at the same codes, which is 1 to 2 degC in the temperature that
   ``make convert`` prints. The count error
   compares the count with the same run's frequency and is not affected.

Start-up with mismatch at slow
   In run U the start-up bench stopped with 'timestep too small' (trouble node vdda) at 11.54 us on mismatch sample
   2 at slow, close to where supply-good releases. The same sample stops at the same time with the bench as
   committed before the waveform output was added, so the settle time of that sample is not measured. The other
   29 samples and every run without mismatch finished.

Start-up at a crossing
   At ss with low passives, 2.7 V and -20 degC the start-up bench stopped on a NaN with the sense-buffered ring
   before its stack nodes were parked (run X). The plain ring with parked nodes then ran there in 36 of 36 runs,
   and the sense-buffered ring has not been rerun at that crossing. The slope at 110 degC there is 195 kHz/degC, so
   the fast step is 0.80 degC, inside its 1 degC limit.

Plots
-----

The plots are drawn by ``python3 doc/plots.py`` from the run folders of runs T and U (``build/signoff/sheet`` and
``build/signoff/sheet-startup``). It reads the trim bench's ``command.log`` at each corner and the
``startup_wave.txt`` that the start-up bench writes in each run folder. The script needs matplotlib (``python3 -m
pip install matplotlib``), and CI does not run it.
