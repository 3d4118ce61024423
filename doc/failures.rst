Design failures
===============

Each failure met while designing the macro, with its cause and the fix. Attempts at a row that stays unmet are
recorded here too, one entry each.

Regulator and rail side
-----------------------

vcore overshoot on the rail ramp
   On a 10 us ramp to 3.6 V vcore reached 1.387 V, above the design's 1.32 V limit for vcore. The amplifier's
   tail could not slew the Miller capacitor as fast as the rail rose, so the pass gate fell behind the rail.
   Fixed with a rail-slew pull-up: a 2.2 pF capacitor to ground senses the rail's rise and its charging current is
   mirrored 1:3 onto the pass gate. The peak is now 1.23 to 1.25 V on the start-up bench.

Line shift from the slew mirror
   The first version of that mirror left its input node free at DC, so it settled anywhere and the pull-up leaked
   into the pass gate. vcore moved 1 mV from 2.7 to 3.6 V. A single long PMOS now holds the node at the rail, and
   the shift is 0.08 mV.

Stacked long PMOS devices
   The bias start-up chain of four long PMOS in series drove an inner node to -4 V in the transient and stalled the
   time step. The level shifter's 100 um device did the same. Each stack is now one device.

Long single resistors in the supply-good divider
   Three very long rppd resistors were a second cause of time-step stalls. The divider is now 99 equal units.

Supply-good glitch at a low rail
   While the bias was still off, the comparator output followed the rail at about a third of vdda, which the first
   inverter read as low, so good rose to the rail at 0.9 to 1.2 V. The output now sits on the vref side of the
   pair and rests low while the bias is off.

Level shifter release below 0.9 V
   A threshold-voltage detector released sgood at 0.67 to 0.89 V over the corners, because its trip moves with the
   thresholds. The shifter now compares vcore with vref on an hv pair whose vref side carries ten bias-resistor
   units, so it releases about 0.13 V below vref (0.99 to 1.10 V over corners and samples), with about 0.12 V of
   hysteresis.

Start-up bench stalls
   About one start-up run in six stopped with 'timestep too small' at the supply-good trip near the end of the
   ramp, after the step had grown to 0.1 to 0.5 us. A 25 ns largest step and wire loads on good and the shifter's
   internal node cleared all 36 runs. The cause at device level is not known.

Sensing core and trim
---------------------

Trim ratio taken without the regulator
   The design ratio f(85 degC)/f(25 degC) was first taken from the core on an ideal 1.2 V source (0.709). With the
   regulator the typical part gives 0.730, so the search pushed typical to rtrim 0. The design ratio is now 0.730.

Rail step inside one trim deck
   A 0.6 V rail step in 0.1 us in a running deck took vcore to 1.59 V, because the regulator does not follow a
   6 V/us step. Each rail voltage now has its own deck. The specified ramp is 0.36 V/us, which the regulator follows.

Shared curvature over the corners (error row, first attempt)
   One shared second-order curve fitted at typical leaves 17.4 degC at slow, -20 degC and 4.4 degC at fast. The
   fitted k runs from -0.06 (fast) to -0.31 (slow), so the curve changes shape over the corners, and the rtrim range
   moves f(85)/f(25) of the reference by only 0.02 to 0.03 against a corner spread of 0.69 to 0.82. The ring adds
   its own curvature (83.40, 83.05, 80.32 and 78.44 MHz at -20, 25, 85 and 110 degC on a fixed 2.2 uA), and the
   voltage across R1 steepens from -0.76 to -1.36 mV/degC from cold to hot. A curvature redesign is the next step.

Plain stages with linear loads (error row, second attempt)
   The first cut's ring loaded each node with the next gate and a few fF of wire, so its f/I changed shape
   between the corners. Three plain starved stages with 37.5 fF cap_cmim nodes and 1:4 bias mirrors still left
   f/I (85 over 25 degC, fixed 10 uA a stage) at 1.044, 1.070 and 1.014 at typical, slow and fast, and the core
   on a 1.2 V source read up to 16 degC off at typical with one k fitted over the corners. A plain stage releases
   at the next device's on-voltage on each edge, so the thresholds stay in the period. The stages now drive the
   next switches through a two-inverter sense buffer, so each node swings from rail to rail at the starving
   current and the rising and falling times add up to C vcore / I whatever the trip point is.

Weak-inversion bias mirrors in the ring (error row, third attempt)
   With sense buffers the reading still missed the row by 0.5 degC (3.5 degC at slow and -20 degC, -3.4 degC at
   110 degC) because f/I rose 2.9 % from 25 to 85 degC at a fixed current, which the second-order curve cannot
   follow. The 1:4 bias mirrors of the ring ran in weak inversion at L = 1 um with unequal drain voltages, and
   their ratio grew 3 % (NMOS) and 5 % (PMOS) from 25 to 110 degC. The bias diodes now run in strong inversion
   (0.5/2 um NMOS, 1.5/2 um PMOS), the PMOS diode is fed by a copy of the NMOS diode at the same drain voltage,
   and f/I rises 2.5 %. The core on a 1.2 V source then reads within 2.4 degC at the three corners with one k.
   All three figures are from analysis decks of the core alone at rtrim 0, 4 and 7 (not committed, 2026-12-23).

Starver kickback on the bias
   Starvers of L = 4 um without decoupling ran the ring at 190 MHz instead of 70 MHz, because each switch edge
   couples the starver's drain swing into its gate. Both bias nodes now carry 600 fF of cap_cmim.

Mirror-trim switches out of headroom
   The strong-inversion bias diode sits at 0.6 to 0.75 V, so the NMOS series switches of the trim units and the
   ring's enable switch, with their gates at 1.2 V, no longer conducted at slow and -20 degC. The frequency at
   rtrim 7 rose from -20 to 40 degC and then fell. The unit gates are now switched between pbias and vcore, so
   no switch sits in the current path, and the enable switch is gone (MNOFF holds the bias off when stopped).

Drawn ring at half the frequency
   The first drawn core runs at 46 MHz at typical and the top codes, against 98 MHz on the schematic
   (``signoff sim signoff/core.toml core_freq``, extracted and with ``--schematic``, 2026-12-23). Each ring and
   sense node carries 20 to 35 fF of extracted wiring, mostly coupling between long neighbouring tracks, because
   the three stages span about 110 um and sense3 runs back to stage 1. Not fixed yet: the ring needs a compact
   stage-by-stage floorplan, and ott.toml keeps the schematic core until then.

Logic
-----

Jumper sources in the logic netlists
   Yosys' write_spice wrote zero-volt sources between aliased nets (reset_n and a synchroniser flop, part of the
   hold-off bus). Those are ideal sources between cells. Nets are now split and purged before the netlist is written,
   and the make rule refuses a netlist with any voltage source.

Logic outputs unknown under d_cosim
   With adc_bridge thresholds of 0.55 and 0.65 V, a time point that landed inside the band passed an unknown clk
   into the kit's flop models, and every logic output went to the bridge's mid level. Both thresholds are now 0.6 V.

Supply current over the plan
   The supply bench reads 51.1 uA at typical, 3.3 V and 25 degC (schematic, ``signoff sim signoff/ott.toml supply
   --corner typical``, 2026-12-23), against the plan's 40 uA and the 40 uA stretch row
   (the 100 uA limit is met). Against the plan's budget (architecture, supply current row): the analog macro with
   ott_gate_sync draws 35.3 uA with the ring running against 27 uA, the ripple counter 9.8 uA at 99 MHz against
   7 uA, and ott_control 6.0 uA through the gate (1.3 uA idle) against 6 uA. A copy of the supply bench's analog
   run with a 0 V source in each block's supply (an analysis deck, not committed; 2026-12-23) splits the 35.3 uA
   as: ring 12.0 (plan 6), ott_gate_sync 6.1 (6), reference with the trim mirror 5.6 (4), regulator with its bleed
   7.2 (7), bias 2.6 (2), supply-good 1.6 (2), level shifter 0.25. The ring is the block over its budget: 12 uA at
   99 MHz and 1.2 V is about 100 fF switched a cycle, its stages and the output buffer with the osc wire and the
   synchroniser's clock pins. Not fixed in this cut.

Benches
-------

Transistor logic stalls behind a supply impedance
   ott_counter and ott_control as kit-cell transistors stop with 'timestep too small' within a few hundred
   nanoseconds whenever their supply has any series impedance (1 or 10 ohm, with or without 30 pF), and in some
   runs even on a stiff source while vcore ramps. A single toggle flop runs clean, so does the counter on a stiff
   1.2 V source. Options tried without success: trap integration, maxord 1, reltol 1e-3, itl4 100, gmin, rshunt,
   cshunt, vntol and abstol, slower clock edges, and a clock from a sine through kit inverters. The supply bench
   therefore runs the counter and the control logic on a stiff 1.2 V vcore and adds their current to the rail
   current of the analog run, as the regulator passes it.

Transistor logic stalls on a stiff supply
   Even on a stiff 1.2 V source both supply-bench runs stopped with 'timestep too small', the trouble node being
   an input driven through its source resistance (clk, clear, ring_en) or a clock-gate net, at a time that moved
   with every change of option: the counter after 15 to 76 gated edges, the control logic after 1 to 70 clk
   cycles. Wire loads on clear and gate, the Sparse or the KLU solver, reltol 5e-3 alone, and a 0.25 ns or 0.5 ns
   largest step each failed. The counter ran 100 edges clean with reltol 5e-3, vntol 50 uV, abstol 10 pA, a
   100 Gohm shunt and a 50 ps largest step; the control logic ran 83 cycles clean with KLU and trapezoidal steps at
   the sign-off reltol of 1e-4. The cause at device level is not known. The control run also starts four cycles
   before ready from an .ic preset of its flops, since 320 hold-off cycles cost over an hour of CPU.

Stalls after the sense-buffered ring starts
   With the new ring the system, supply and regulator-loop benches stopped with 'timestep too small' 0.2 to
   0.3 us after ring_en (trouble node vdda), while the trim bench with its flop held in reset ran clean. The
   regulator-loop tone runs run clean with a 0.25 ns step cap (10 ns stalled), and the system bench got past the
   ring's start with a 1 ns cap or with trtol 1 (copies of the sign-off decks, 2026-12-23). The cause at device
   level is not known. The benches now cap the step: 0.25 ns in the tone runs and the supply bench's analog run,
   1 ns in the system bench. The system bench still stops at slow (38.9 us) and fast (35.6 us) with the 1 ns cap
(``signoff sim signoff/ott.toml system --corner slow`` and ``fast``, 2026-12-23), so its rows stand open there.
   The regulator-loop bench at typical and slow now fails already at its operating point in the sign-off run, with
   the ring stopped, where the first cut passed. Each mirror-trim unit gate is passed from pbias by an NMOS with its gate at 1.2 V, which is
   barely on at ss and -20 degC, so that node is suspected; it is not shown yet.

Measure windows from expressions
   ngspice does not evaluate ``from=$&t-1u`` in a control-block measure, so the system bench's first run lost
   every figure that used such a window. Window edges are now computed with ``let`` first.

System bench over its time-out
   The first system bench with a fixed start at 43 us ran past 20 minutes of CPU at typical. The ring runs from
   ring_en to the end of the conversion, about 15 us of ring at 110 MHz on about 210 MOS. The start now follows
   ready by 300 ns, as firmware does, and the run ends right after done.

XSPICE bridges tighten the step control
   With the d_cosim logic and its bridges in the system deck, ngspice lowers trtol from 7 to 1 for the whole
   circuit, so the system bench took 52 minutes of CPU at typical and 65 at slow. ``set xtrtol=7`` keeps the
   default that every other bench uses: 29.5 and 33.3 minutes (schematic, ``signoff sim signoff/ott.toml system``
   at each corner, 2026-12-23). The ring's frequency in that bench moved from 99.6
   to 98.9 MHz at typical, toward the trim bench's 99.35 MHz at the same codes, and the count error stays under
   0.25 counts at every corner.

Ring frequency not converged in the time step
   The first cut's trim reading at 25 degC moved 0.9 % between a 0.25 ns and a 0.05 ns largest step. The
   sense-buffered ring at 61.5 MHz (typical, rtrim 4, itrim 6, reltol 1e-4, gear) still moved 0.37 % and then
   0.20 % at each halving from 0.25 ns, with hardly more CPU, so the local truncation tolerance and not the
   step cap set the error. At trtol 1 the same reading gives 61.089 and 61.105 MHz at 0.25 and 0.125 ns (0.03 %),
   for 35 % more CPU, so the trim bench runs at trtol 1 (decks copied from the trim bench, 2026-12-23).
   The system bench keeps trtol 7 under its XSPICE devices, so its ring runs about 0.6 % fast against the
   trim bench. Its count error compares the count with the same run's frequency and is not affected.

Running-ring tone with the counter counting
   With the transistor counter counting, the tone runs of the regulator loop stopped with 'timestep too small' a few
   ring edges after the counter started, and a tone pair over one crossover period would cost about 80 minutes of
   CPU. The counter is static in the tone runs and the gate is closed, which is the idle state between
   conversions. Counting adds 9.8 uA of load (supply bench, ``doc/runs.rst``), which raises the margin on the AC curve, but that is not measured.

System bench ends before done at slow
   The system bench ends at 49.7 us. At slow the 2.7 V rail brings supply-good at 11.0 us and ready at 42.9 us, so
   the conversion that starts 300 ns later has not raised done when the run stops, and every conversion figure is
   missing at slow. The run now ends at 51 us; done rises at 50.2 us at slow.

Plain ring on the corners and on its extraction
   The design review's repair for the drawn ring's loss (M7) was three plain starved stages on 42 fF cap_cmim
   loads, unless the drawn sense-buffered ring read better. On the schematic, ``make curvature`` (trim bench,
   2026-12-23) fitted k of -0.236, -0.210 and -0.177 at typical, slow and fast, against one shared k for the
   sense-buffered ring, and the shared k of -0.218 left 4.5, -2.6 and -4.4 degC at typical, slow and fast (at -20 or
   110 degC) against the 3 degC row. The threshold terms of finding 19 are back in the period, and their
   temperature slope differs by corner. Drawn with its stages as columns and extracted, the same ring ran 13 %
   below its schematic at the typical codes (about 10 fF of wiring a node), pinned itrim at 15 at slow with 52.8 MHz
   and a slope of 141 kHz/degC, so the fast step there was 1.11 degC, and the shared k left 4.4, -4.7 and -3.5 degC.
   The ring stays sense-buffered on the schematic, and the extracted core waits for a compact drawing of that ring
   (error_extracted).

Trim readings on the extracted core
   On the extracted core the regulator recovers more slowly from the ring's start: at the window's 1.35 us vcore was
   still 4.7 mV low, and the reading moved 0.3 % from one temperature to the next. Moving the window to 2.2 us
   settles vcore within 0.1 mV but a reading still moved 0.15 % when the largest step went from 0.25 to 0.1 ns, and
   0.2 % with the window at 2.95 us (typical, -10 degC, 2026-12-23), so readings of the extracted core need both a
   later window and a finer step, about twice the CPU of a schematic reading. The trim bench keeps its schematic
   window until the extracted core is in.

Gate stress on the hv devices
-----------------------------

Comparator and level shifter outputs at the rail
   The supply-good comparator's output inverters and the level shifter's nand swung the whole rail on sg13_hv
   gates, up to 3.6 V against the 3.3 V that the SG13G2 process specification (sections 2.4 and 2.5) allows, and
   four hv NMOS in the level shifter and one in the comparator were 0.5 um long, below the 0.6 um that the rating
   needs. The comparator now drives good from a cascoded current copy, clamped one threshold above a divider
   node (0.32 vdda before good, 0.39 vdda after), so good stays under 2.7 V at a 3.6 V rail. The level shifter
   senses through a cascode on vref with a clamp that keeps its sense node under 2.5 V, and its nand and
   inverters run on vcore. Every hv NMOS is now at least 0.6 um and every hv PMOS at least 0.5 um long.

Slew-mirror hold-off with its gate on ground
   The regulator's MR, the long PMOS that holds the slew mirror off at rest, had its gate on vssa, so it saw the
   whole rail from gate to source (3.60 V at a 3.6 V rail, the only device over the limit once the comparator and
   level shifter were redesigned). Its gate now sits on nbias, and the largest hv gate voltage of the macro is
   2.87 V (supply_good bench at fast and 3.6 V). The start-up peak of vcore stays at 1.21 to 1.23 V.

Level shifter stalls as it switches
   With the redesigned level shifter, some supply_good and start-up runs stopped with 'timestep too small'
   (every node NaN, trouble node vdda or itrim0) as ready and the nand switched: at the vcore dip, on the falling
   rail and at the release at slow. Any change to the netlist, even a capacitor on an unrelated node, moved a
   given stop, so single runs prove nothing and the rate was counted over seeds. The nand's stack node sat between
   two off devices while good and ready were both low, as the stopped ring's nodes did, and is now parked at
   ground by a 20 nA long NMOS (MK). With MK and a 0.1 us largest step, 1 of 108 supply_good runs (three seeds at
   three corners) still stopped; without MK, 4 of 24 stopped at a 0.5 us step. A 10 ns step in the start-up
   bench did not help (3 of 39 slow runs stopped with MK parked to vcore). The cause at device level is not known.

Park of the nand stack against a low vcore
   MK pulls the stack to ground, and while good is high and ready is low it draws its 20 nA from block through
   MA3. Once vcore falls under about 0.55 V, MA2 can no longer hold block against it, so sgood follows vcore up
   (2 of 10 supply_good mismatch samples at typical read a release at 0.50 V on the bench's 0.5 V vcore dip). A
   PMOS park to vcore removes this, but with it 2 of 13 start-up runs at slow stopped on the NaN above, so the
   NMOS park stays until the stall is understood. The regulator holds vcore far above 0.55 V while the rail is
   good, so this only matters if the regulator fails.

Benches that stopped on a NaN
-----------------------------

Regulator-loop operating point
   At slow the heavy-load operating point failed gmin and source stepping and fell back to ngspice's transient
   operating point, every node NaN after the first Newton iteration. The bench's own 60 uA load reference drives an
   unbiased diode from the all-zero guess, and a nodeset on that diode lets every operating point of the bench
   converge with the plain ring stopped. With the sense-buffered ring stopped the heavy-load point at slow still
   fails, and typical now reads 63.9 and 91.6 degrees (``signoff sim signoff/ott.toml ldo_loop``, 2026-12-23).

System bench with the sense-buffered ring
   With every stack node parked the sense-buffered ring still stops the system bench 2 to 7 us after it starts, at
   40.8 us at fast and 44.5 us at slow, with every node NaN. ``set ngdebug`` names only vdda, the first unknown of
   the matrix, and a copy with 1 pA/V shunts on every node stopped earlier, at 36.3 us. The plain ring ran the same
   deck to the end at all three corners, so the stop is tied to the sense buffers running, and the device that
   gives the first NaN is still to be found.

Leakage-held nodes inside kit flops
   With clear high at the loop bench's operating point every counter and synchroniser flop is in reset, and some
   stack nodes inside sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 are held only by a subthreshold device and an off one
   (net10 and net9 at 0.90 V, net3 at 1.19 V at slow). They cannot be parked inside the kit's cells. They stopped no
   bench, and clear, gate and osc, which set them, are held at defined levels while the counter is idle.

Mirror-trim unit gates
   A weakly driven unit gate was suspected behind the loop bench's failed operating point. At itrim 6 the gates of
   units 1 and 2 equal pbias within 0.4 uV at typical and slow with the ring stopped. At fast and 110 degC they sit
   54 uV above pbias because the off PMOS switch leaks, which moves the ring by about 0.03 %, so the suspicion is
   withdrawn.

Drawn core
----------

What the first drawn ring lost
   The first drawn core ran at 46.1, 44.9 and 25.8 MHz at the top codes against 98.4, 97.3 and 51.5 MHz on its
   schematic. Its layout script placed rows and assigned channel tracks by rule, so every ring node went through
   four channels (62 to 104 um of Metal3 and a Metal4 spine) and sense3 through 213 um. The sense-buffer nodes
   carried 9 to 35 fF of wire against 3 fF of devices, and a buffer's delay is set by its first inverter on a
   slow ramp, which does not scale with C vcore / I. Every device and wire is now drawn from coordinates in the
   script. Each stage is a column of starver PMOS, switches and starver NMOS with its load beside the output
   node, and each sense buffer stands at the head of the column that it drives. Its first inverter takes the ring
   node from the riser that already joins the drains and the load, and its output reaches the next switches over
   about 5 um. Stage 3's buffer stands ahead of stage 1, so ring3 rather than sense3 makes the return (40 um of
   Metal5 below the p-tap).

Floating starver fingers and an open r1top
   The first LVS of the redrawn core found two extra PMOS and r1top split in two. The pbias bus stopped short of
   the last two gate contacts of MPS3, so those fingers floated, and the r1top riser in the core level was drawn
   in the resistor trim's own coordinates and missed its pin. Both wires now reach their pins.

Trim array far from an n-tap
   KLayout's LU.a rule flagged 34 PMOS in the lower rows of the trim array and its gate switches, more than 20 um
   from the only n-tap at the top of the well. A second n-tap row runs between the array and the switches.

Trim diode away from its units
   M3 is the diode of the trim mirror too, but it sat in the reference about 20 um from the trim units, with the
   gate switches between them. The trim cell is now placed flipped onto the reference, so its bottom dummy row
   lies 3.6 um above the mirror's first row on the same 5.6 um column pitch, and both share the n-tap between
   them. M7 moved to the right of the trim array, and the guard ring and a second p-tap row now take in both
   arrays (the p-tap keeps M1, M2 and M8 within 20 um of a substrate tie, LU.b).

Ring read before the bias settles
   core_freq first read the ring from 3 us, 0.5 us after it starts. On the plain ring's drawing the slow corner
   then read 45.80 MHz on one floorplan and 44.73 MHz on the next, with the same devices and within 2 % of the
   same capacitance on every net. A longer run showed that both wander between 44.5 and 45.8 MHz for about 3 us
   after the start and agree from 6 us, and at typical the reading fell by 2 % by 6 us and then held within
   0.02 %. The window now opens at 6 us, which costs about three times the CPU of the bench.

Kit gate contact on the first sense inverter
   The first drawing of the sense-buffered ring failed M2.b twelve times. The kit's gate contact on the 0.6/0.5 um
   PMOS of each first sense inverter comes within 0.15 um of that device's drain and source Metal2. Those devices
   now get the script's own raised gate contact, as the short devices already did.

Sense riser beside the ring riser
   In the first sense-buffered drawing the senseb riser ran 0.6 um from the ring node's riser over 6 um, and the
   extraction put 1.8 fF between ring1 and senseb1, which swing in opposite directions. The senseb riser now
   stands 2 um away, behind the second inverter, and the coupling is 0.67 fF.

Ring wiring on the sense-buffered drawing
   The extracted ring nodes carry 7.9, 7.9 and 11.3 fF of wiring (ring3 with its return), the sense nodes 6.2,
   6.2 and 9.9 fF (sense3 with the output buffer's gates), the senseb nodes 3.9 to 4.2 fF and the stack nodes 4.4
   to 5.6 fF. Most of it is coupling to the supply and stack tracks beside them at minimum space. With these
   loads on the schematic as cparasitic (``cells/ott_oscillator.wires``), schematic and extraction agree within
   3 %, so the loss is the wiring itself and not the coupling between ring and sense nodes. Against the schematic
   without wire loads the drawn ring keeps 0.76 to 0.77 of the frequency (25 degC, rtrim 4, itrim 6,
   ``signoff sim signoff/core.toml core_freq --corner typical,slow,fast``, with ``--schematic -D wires=_wired``
   and with ``--schematic`` alone, 2026-12-23, 4.5 to 6 CPU-minutes a run).

   ======== ============ ===================== ======================== ======================
   Corner   Extracted    Schematic with wires  Schematic without wires  Extracted over plain
   ======== ============ ===================== ======================== ======================
   typical  47.23 MHz    47.25 MHz             61.72 MHz                0.765
   slow     43.30 MHz    42.20 MHz             57.05 MHz                0.759
   fast     50.53 MHz    52.05 MHz             65.77 MHz                0.768
   ======== ============ ===================== ======================== ======================

Ring below 55 MHz at the typical codes
   core_freq_min asks for at least 55 MHz at 25 degC with rtrim 4 and itrim 6 at every corner. The schematic
   meets it with 2 MHz to spare at slow, but the extracted ring gives 47.2, 43.3 and 50.5 MHz. The loads were
   sized for about 1 fF of wire a node, and a node now carries 8 to 11 fF beside its 37.5 fF cap_cmim and about
   5 fF of devices. By the frequency ratio, getting back to the schematic's takes CL near 25 fF or less wiring, and
   either moves the trim record and k, so the row stays open until the loads are resized for the drawing.

Drain swaps that LVS can't see
   The units of M3, M4 and M5 share gate, source and size, and so do the trim units that drive iout, so a drain swap
   between two of those units leaves every net with the same number of fingers and netgen matches it. The planted
   layout fault swaps the drains of the ring's bias diode MPD and the stage-1 starver MPS1 instead, which differ in
   width, and LVS reports both devices.

System bench stops at typical
   After the ring parks, the typical-record codes and the redesigned supply-good cells came in, the system bench
   stops at typical as well, 4 to 8 us after the ring starts (42.3 us). Copies of the deck with the earlier codes
   (rtrim 4, itrim 4), the earlier supply-good, level-shifter, regulator and bias cells, the ring parks removed, a
   0.25 ns step cap or gmin of 1e-10 stopped at 40.3, 40.7, 38.6, 41.4 and 42.3 us (2026-12-23), so no single change
   brings the stop in, and the earlier pass at typical was not robust. At the last accepted point before a stop
   every node is finite and the step had grown from 0.05 to 0.8 ns over seven steps while a ring node was moving.
   The plain ring ran the same deck to the end at all three corners.

Synchroniser transistors behind the system bench's stops
   Cut-down copies of the system deck at typical (schematic core, rail up in 2 us, ring_en, clear and gate from
   sources, 2026-12-24) located the stop. The analog macro with the transistor synchroniser stopped 1.4 to 5.9 us
   after the ring started in twelve runs, with or without the XSPICE counter, the supply-good and level-shifter
   cells, the rppd resistors (ideal resistors instead), the regulator's cap_cmim (ideal capacitors instead), the
   Sparse solver instead of KLU, trapezoidal steps or an iteration limit of 100 (the last three stopped at exactly
   the same time point). Without the synchroniser, or with an ideal regulator in place of ott_ldo, the ring ran
   10 us clean. The ring alone on a stiff vcore with the synchroniser and the Icarus counter also ran 7.7 us clean.
   With ``set ngdebug`` the failing point shows every rppd in the rail side above its vmax in the same iteration,
   so one linear solve throws every node far off before the first NaN, which is what a near-singular Jacobian does.
   The kit's sg13g2_dfrbpq_1 and sg13g2_lgcp_1 hold stack nodes between two off devices while osc runs (net4 of
   the clock gate at 0.64 V, net12 of both flops at 0.52 V), as found at the loop bench's operating point, and
   they can't be parked inside the kit's cells. The device that gives the first wild iterate is not named. The
   system bench therefore runs ott_gate_sync as mapped gates under Icarus with the counter and the control logic,
   as the plan's bench table has it, with osc loaded by the three clock pins (8.4 fF), and the count reaches the
   deck only while done is high. A current stand-in on vcore keeps the synchroniser's own draw in the ring's start
   step (2.73 uA with osc at 61.5 MHz and 3.57 uA while it gates, from its transistor cells on a 1.2 V source at
   typical). The synchroniser's transistors stay in the supply bench and in ott_sensor.

Model bench and convert deck
----------------------------

Model readings taken while the regulator recovers
   The model bench read each ring 1.35 us after the ring started on an unloaded regulator. The core's 45 to 58 uA
   pulled vcore down by about 50 mV, and vcore recovered with a 0.3 us tail, so the readings were still off when
   the window opened. Against the same ring 2.5 us after its start, the typical readings were 760 ppm low at
   110 degC and 810 ppm high at -20 degC, and at fast the reading at 110 degC was 0.27 % low. With readings taken
   3 us after the start the agreement at fast is -0.82, 0.40 and 1.03 degC at -20, 25 and 110 degC, so the
   0.93 degC that the bench printed there came partly from the recovery. The regulator now starts loaded by a
   stand-in for the core's current, which steps aside as the ring's own current rises (see the next entry).

Preload that follows the ring's ripple
   The first stand-in drew 52 uA less the core's current through a 50 ns RC low-pass. It took the dip from 50 mV
   to 7 mV, but it also cancelled part of the ring's ripple at the regulator, which moved the settled ring
   frequency at 110 degC by 240 ppm at typical, and two 15 ns poles moved it by 420 ppm at fast. A stand-in that switched from a fast to
   a slow low-pass after 0.6 us overshot by 480 ppm at 0.9 us. The stand-in now follows a fourth-order Butterworth
   ladder at 12 MHz, 40 dB down at the ring's lowest frequency. 1.0 us after the start its ring reads 0.09 %
   under its own settled frequency at typical and 110 degC (0.2 degC at that slope), 0.013 % under at typical and
   -20 degC and 0.011 % under at fast and 110 degC. At fast and 110 degC its settled frequency lies 0.03 % above
   the same ring's without the stand-in, of which about 0.02 % is the scatter between step sequences.

Model bench CPU
   Six readings at 1.35 us took 531 to 614 CPU-seconds a corner. The flop of ott_gate_sync on osc was 34 of the
   123 transistors in each reading, and it sits two buffer stages past the ring, so it is now its 2.8 fF clock pin
   beside the other two. With the preloaded regulator and the window at 1.0 us the bench takes 256 to 281, 232
   and 275 CPU-seconds at typical, slow and fast, against the plan's 300. The typical figure moves with the
   machine's load, so the margin is small.

Convert deck stops in the gate
   The convert deck (rail up at 3.3 V, logic brought to just before ready, one fast conversion) first ran
   ott_sensor whole, and it stopped with 'timestep too small' during the gate at typical, as the system bench
   does: at 4.089 us, 0.66 us after the gate opened, and with the ring started later at 3.311 us, 1.08 us after
   the gate opened. With reltol at 1e-3 it stopped at 1.555 us, before the gate. It also cost about 110
   CPU-seconds a simulated microsecond, so it could not have ended within 10 minutes. The deck now builds
   ott_sensor from its blocks and runs ott_gate_sync as its mapped gates in Icarus with the control logic and the
   counter. It runs to done at typical in 8.8 CPU-minutes, at about 62 CPU-seconds a microsecond, and counts 394
   against 394.5 expected. The synchroniser's two flops and clock gate, clocked by osc at 61 MHz on vcore, are
   therefore the first suspects for the system bench's stop.

A circuit fault that the model cannot refit
   The planted circuit fault must move a model figure, and the model refits most slips, since its ring capacitance
   and temperature terms come from the readings. With the ring's loads entered ten times too wide
   (``ring_loads_ten_times``) the fitted model still agrees with the transistors within 0.45 degC at typical, but
   the ring runs at 4.6 to 7.7 MHz, so the precise count near 110 degC falls from about 4400 to about 480 and the
   precise step grows from 0.038 to 0.333 degC, past its 0.15 degC limit. The model bench reads such a slow ring
   again over a window long enough for its ten cycles, since a crash would not count as a catch.

Rail side, second pass
----------------------

Level shifter park gated by ready
   The second attempt at the low-vcore release replaced MK with a PMOS from vcore to the nand stack, gated by ready
   (0.5/0.5 um), so the stack was held by an on device whenever ready was low and nothing pulled block down
   against MA2. Every supply_good run at the three corners reached its end, released at 1.03 to 1.13 V and kept
   sgood under 4.2 mV through the vcore dip. But the start-up bench at slow stopped with 'timestep too small' in 4
   of 13 runs (-20 degC and samples 2, 3 and 7, at 11.57 to 12.67 us), each just after good, as ready began to rise
   with sense falling at about 5 V/us. At the last accepted point every node, the PSP internal nodes included, was
   finite and inside the rails, and the step then failed from 25 ns down to 3e-20 s. The PMOS park was dropped.

Level shifter with good on the lower nand input
   The fix keeps MK and swaps the order of the nand's NMOS stack, so MA3 (gate good) now sits at the bottom with MK
   beside it and MA4 (gate ready) on top. With good high the stack rests at ground through MA3, and a low ready
   leaves block to MA2 against nothing but MA4's leakage, whatever vcore is. MK can only draw from block while good
   is low and ready high, when MA1 holds block at vcore. The stack is still parked while good and ready are both
   low. Each supply_good run now also prints the highest sgood over the deepest part of the dip (sgood_dip_v, 175
   to 225 us, where vcore is under 0.85 V with good high). Before the swap, samples 1 and 8 at typical released
   at 0.502 V. The figures below are from ``signoff sim signoff/ott.toml supply_good --corner CORNER`` (nominal, ten samples
   and 3.6 V) and ``signoff sim signoff/ott.toml startup --corner CORNER`` (-20 and 110 degC, ten samples and
   3.6 V), schematic, 2026-12-24.

   ======== ================ ================ ============= ================ ================ ==============
   Corner   Release (V)      Reset (V)        sgood in dip  hv gate, 3.6 V   hv gate, start   Start-up runs
   ======== ================ ================ ============= ================ ================ ==============
   typical  1.052 to 1.117   0.929 to 1.018   0.72 mV       2.818 V          2.809 V          13 of 13
   slow     1.064 to 1.131   0.943 to 1.035   4.2 mV        2.768 V          2.758 V          13 of 13
   fast     1.025 to 1.088   0.890 to 0.976   0.064 mV      2.875 V          2.866 V          13 of 13
   ======== ================ ================ ============= ================ ================ ==============

   The planted clamp fault (supply_good_clamp_on_rail) still reads 3.594 V on the start-up bench at typical and
   3.6 V with the swapped stack, against 3.3 V.

Regulator-loop operating point at slow, located
   An op-only copy of the slow deck (ss, 2.7 V, -20 degC) was cut down block by block. The first Newton
   iterations from the all-zero guess reach above 1e10 V (the rppd model warns at its vmax of 9.9e9 V), and every
   node is NaN after that. Dynamic gmin stepping then stalls at 4.6e-8 S and source stepping at 0.3 to 0.7 % of the
   supplies. The bias, the regulator and the bench's load converge alone, and so does the core without its ring,
   each stopped ring stage alone, or the whole ring opened at stage 1's input. With the ring closed the point
   fails unless the reference's pbias is hinted. We read this as the gmin path crossing the reference's start
   while the ring is still a live loop of nine inversions, since its parks and MNOFF hold it only once vcore and
   enb are up. Hinting pbias is not enough once the logic is in. ott_gate_sync and ott_counter each
   fail on their own, and only hints on all nodes of a block bring it in. The stopped ring parks osc high, so the
   clock gate's latch in ott_gate_sync is holding and the DC problem has two solutions, and the kit flops carry the
   leakage-held stack nodes noted above. No node of the bias, the regulator or the level shifter floats.

   The bench's own load diode did rest on leakage. In the light case it carries no current, and the fallback left
   load_bias at 63 mV against 2.6 mV in the Newton solution. A 10 Mohm bench resistor now holds it (it takes
   0.1 uA of the 60 uA heavy load), and the fallback gives 1.8 uV there.

   How far the fallback is from a true operating point was measured by hinting all 420 nodes with the fallback's
   own values. Newton then converges at both loads without gmin or source steps. The fallback is furthest off at
   the slew mirror's input (xldo.slew at 2.414 V against the rail's 2.700 V, since MR finishes charging the 2.2 pF
   of CD long after the fallback's short run ends) and at the flops' leakage-held nodes (net9 at 0.904 against
   1.010 V), while nbias is 0.32 mV high. The phase margins are 69.207 and 94.355 degrees with crossovers of 398.0
   and 470.2 kHz, against 69.205 and 94.366 degrees and 398.7 and 471.3 kHz from the fallback (schematic, analysis
   decks copied from the slow run, 2026-12-24), so the unsettled nodes move the margin by 0.011 degrees at most.
   An operating point reached on purpose from a transient, with ngspice's ``optran 0 0 0 0.1u 50u 0`` and
   with a 5 us supply ramp, stopped with 'timestep too small' in the light case, so the bench keeps ngspice's
   own sequence. The rest of the fix lies in ott_oscillator (a stopped ring that holds without vcore) and in the
   kit's cells, and the row stays open.

   With the resistor the loop bench reads 63.91, 69.21 and 57.40 degrees at typical, slow and fast (light load;
   91.59, 94.35 and 86.91 heavy, 83.94, 87.44 and 75.74 with the ring running), from ``signoff sim
   signoff/ott.toml ldo_loop --corner CORNER``, schematic, 2026-12-24, 10.6 CPU-minutes at slow. Slow takes the
   fallback in all seven of its operating points. Typical takes it once, for the line sweep's first point at
   2.7 V, with or without the resistor, and an op-only copy at typical fails at 2.7 V and converges at 3.3 V,
   while slow fails at 2.7, 3.3 and 3.6 V. Fast needs no fallback.

Ring on its extraction
----------------------

Resized loads and the macro on the extracted core (error on the drawn core, first attempt)
   The three ring loads were cut from 5 um to 4.2 um cap_cmim squares (about 27 fF) in the schematic and the
   drawing, so that the extracted ring at rtrim 4 and itrim 6 ran 61.04, 55.63 and 65.69 MHz at typical, slow and
   fast, meeting core_freq_min, with DRC clean and LVS matched. With every macro bench on the extraction the trim
   reading's window had to open at 3.0 us (at 2.2 us the reading was still 0.44 % low at -20 degC), so a reading
   cost 3.7 to 7.3 CPU-minutes and the trim bench's fit variant 64.5 to 65.4 CPU-minutes a corner. The refitted
   shared k of -0.191 left 1.82, 4.06 and 2.16 degC at typical, slow and fast, no shared k did better than
   3.04 degC, every corner's trim sat at an end of the rtrim range (rtrim 0, 0 and 7), and the supply shift at slow
   and -20 degC rose to 2.28 degC against 0.07 degC on the schematic (single runs on 2026-12-24, ``signoff sim
   signoff/ott.toml trim`` with the fit variant at three corners and without it at slow). The cause is the
   temperature ratio f(85 degC)/f(25 degC) at rtrim 4, which the drawn wire loads flatten (schematic copies of the
   trim bench's probe pair at typical: 0.8034 with 5 um loads, 0.8176 with their drawn wire loads, 0.8246 with
   4.2 um loads and theirs, 0.8204 extracted). The ring alone at a fixed current moves the other way, so the
   current that the bias path gives the running ring is the suspect. Since error, supply_shift and
   trim_codes_inside_typical would be missed, the resized ring and the extracted core are not in the design yet.
   The ratio must be restored first, by removing that interaction or by recentring R1, then k refitted.

Design ratio recentred on the extracted typical part (error on the drawn core, second attempt)
   The trim's design ratio was moved from 0.801 to 0.820, the extracted typical part's f(85 degC)/f(25 degC) at
   the probe codes, so that the typical part keeps rtrim 4 and itrim 6 (60.70 MHz at 25 degC) with a code to
   spare at each end. Slow and fast stay pinned at rtrim 0 and 7 (ratios 0.8633 and 0.7564 against 0.8457 and
   0.7402 on the schematic), and the shared k fitted at -10, 40 and 100 degC is -0.1845. It leaves 1.70, 3.65 and
   2.50 degC at typical, slow and fast (slow at -20 degC, missed), and no shared k does better than 3.03 degC
   (``TRIM_THREADS=1 signoff sim signoff/ott.toml trim --samples 0 --at fit=1 -j 3`` with the macro on the
   extraction, window at 3.0 us, 54 to 66 CPU-minutes a corner, 2026-12-24). The curvature that each slow reading
   asks for scatters with temperature (k of -0.125, -0.181, -0.112 and -0.218 at -20, -10, 0 and 40 degC), which
   no smooth shape does, so the slow readings still carry about 0.3 % of error, about 1 degC. Those readings start
   on a settled vcore (1.2002 to 1.2009 V in every window), so the error is in the ring or its bias. Two checks
   on copies of the slow decks: the extraction's coupling from the ring's bias node iosc to the reference gate
   line and the trim unit gates (14 fF together), moved to ground, changed the slow readings by at most 0.1 %; the
   schematic with the drawn wire loads as plain capacitors to ground asks for k = -0.163 at slow and -20 degC,
   against -0.125 extracted and -0.177 on the schematic without wire loads. The macro stays on the schematic core.

Trim readings on a recovering regulator
   In the trim logs of the sign-off run on a clean clone of 28c1ae6, vcore averaged over the reading window
   (1.35 us after the ring's start) was 1.1978 to 1.1986 V at typical, 1.1916 to 1.1955 V at slow and 1.2000 to
   1.2009 V at fast, against 1.2002 to 1.2009 V in the extracted core's windows at 3.0 us. At slow the regulator
   is still recovering from the ring's start, and the 3.9 mV spread between readings is about 0.3 % of frequency,
   about 1 degC at the slow slope, so the schematic error and supply-shift figures at slow carry that much reading
   error. A window at 3.0 us costs about twice the CPU; the model bench's preload is the cheaper repair and is not
   yet in the trim bench (signoff/pending, trim_settling).

Resized ring with its drawn wire loads in the macro (schematic)
   With 4.2 um loads, the ring's drawn wire loads in every macro bench (build/cells/ott_oscillator_wired.spice),
   the design ratio at that ring's typical value (0.825) and the trim readings on the model bench's regulator
   preload, ``make curvature`` fitted k = -0.180 and left 1.66, 2.43 and 2.85 degC at typical, slow and fast, with
   the fast step at slow 0.913 degC (slope 171 kHz/degC at 110 degC) and every reading's curvature smooth in
   temperature. The preload at full strength made the operating point's source-ramp fallback fail at slow and
   -10 degC (the trim deck's transistor flop already keeps gmin and source stepping from converging), so it fades
   out below a 2.6 V rail. The model bench on the same netlists then missed model_agreement at fast (1.31 degC
   at 110 degC) and its slow reading at -20 degC failed its operating point, so this ring is not in the design
   yet (single runs on 2026-12-24, ``signoff sim signoff/ott.toml trim --samples 0 --at fit=1`` and ``signoff sim
   signoff/ott.toml model``, 17.8 CPU-minutes for the slow trim fit).

Reference loop rings after the ring's start
   The reference's loop (drain1, M2, pbias, M4, r1top, M1) has 23.5 degrees of phase margin on the schematic at
   typical and -20 degC and 16.7 at slow, broken at M2's gate with the ring stopped, because C4's pole is not
   dominant enough to keep the cold crossover (about 3 MHz) away from the r1top pole (R1 about 300 kohm). The
   drawing added 102 fF to r1top, 33.5 fF of it from a pbias track beside it along both mirror rows, and the
   extracted margin falls to 11.3 and 2.8 degrees. After the ring's 50 mV vcore dip the loop rings at about
   1.7 MHz, so the extracted ring at slow and -20 degC swung from -0.69 % to +0.40 % and was still swinging at
   8 us. This is the slow settling of the extracted readings above. A 50 kohm rppd (RZ) in series with C4 and the
   M3 drains moved onto the gate track (pbias to r1top coupling 5.1 fF) give 49.9 to 59.3 degrees on the schematic
   and 37.3 to 44.8 on the extraction when cold, and every extracted reading that was run settles within 0.02 % from 2.2 us (slow and fast at 110 degC were
   not run). With
   RZ, the start-up deck at slow and 3.6 V stops on a NaN at 10.22 us, and runs through with a 20 ns largest step
   or with an ideal RZ, so RZ is not in the design yet (hand-run decks and ``signoff sim signoff/ott.toml startup
   --corner slow``, 2026-12-24).

Model bench on the extracted core
   On the extraction the model bench's readings from 1.0 us caught the reference's ringing (0.96 % low at typical
   and -20 degC), and model_agreement read 1.99, 1.37 and 2.25 degC. Taking each reading as the constant of a fit
   (constant, damped sinusoid and decaying exponential) to the cycle frequencies from 1 to 2 us, and a cubic V_GS
   term fitted with a fourth reading at 70 degC, gave 0.23, 0.26 and 0.57 degC and a precise step of at most
   0.061 degC, at 58 CPU-minutes for the three corners. A planted slip for the drawn core, the ring's bias diode
   MND entered and drawn with four fingers like its starvers, passes DRC and LVS and reads a precise step of
   0.175 degC at slow. Both wait for the extracted core (2026-12-24, ``signoff sim signoff/ott.toml model`` with
   the core from its layout).


Stops located with the OSDI probe
---------------------------------

The kit's MOS and rppd models are OSDI libraries, and ``set ngdebug`` cannot see into them. ``make probe`` builds
stand-ins from ``debug/osdi_probe.c`` that load the real libraries and pass every result on unchanged. They report
the first device that returns a non-finite residual or Jacobian from finite terminal voltages and each device that
sees a terminal beyond 100 V. With ``PROBE_ITERATIONS`` set they also print the largest voltage of every Newton
iteration, and with ``PROBE_DUMP_FROM`` the whole iterate from that time on, which ``debug/probe_moves.py`` turns
into the largest node moves between iterations. A run under the probe stops at the same time point as without it.
A run folder of ``signoff sim`` is repeated under the probe with::

    make probe
    PROBE_ITERATIONS=1 PROBE_DUMP_FROM=4.8e-6 SPICE_USERINIT_DIR=$PWD/build/probe PDK=ihp-sg13g2 ngspice -b run.sp

Start-up stops with a long largest step
   On 2026-12-24 the start-up bench at slow_low_passives finished all 13 runs (-20 and 110 degC, a 3.6 V rail and
   ten samples) at its own 25 ns largest step and at 5, 10 and 50 ns, but 1 of 13 runs stopped at 100 ns and 4 of
   13 at 250 ns, each with 'timestep too small' and trouble node vdda during the ramp (``doc/crossings.rst``). In
   every stop one attempted step spanned a fast transition and its Newton iteration ran away.

   ============================ ======================== ======================================= ==========================================
   Run, largest step            Attempted step           What moved first                        First non-finite device
   ============================ ======================== ======================================= ==========================================
   3.6 V rail, 250 ns           4.815 to 4.981 us,       bias start-up, xbias.start 0.91 to      xcore.xosc.xmsa3n, drain at -3.7 MV,
                                vdda about 1.4 V         2.75 V (iteration 4), xldo.mirror at    iteration 9
                                                         124 V (6)
   sample 5, 250 ns             5.787 to 6.007 us,       bias start-up (pbias, start),           xcore.xosc.xmsa3p, drain at 1.2 GV,
                                about 1.3 V              xldo.mirror at 143 V (11)               iteration 14
   sample 10, 250 ns            7.442 to 7.621 us,       sense buffers and osc of the stopped    xcore.xref.xm4, gate at -14 MV,
                                about 1.7 V              ring while vcore rises from about       iteration 13
                                                         0.3 V, sgood at -5.7 kV (10)
   sample 3, 250 ns             7.758 to 7.980 us,       enb, buffer and sense nodes of the      xcore.xref.xm3, source at -7.3 MV,
                                about 1.8 V, to the      stopped ring while vcore rises from     iteration 14 of the retry to 7.786 us,
                                iteration limit          0.39 V, 1.4 MV at the limit             which began from that iterate
   sample 2, 100 ns             9.659 to 9.688 us,       level shifter (sense, ready, stack,     xshift.xmt, drain at 50 MV,
                                about 2.3 V              block), sgood_n at -38 V (9)            iteration 56
   ============================ ======================== ======================================= ==========================================

   The first non-finite device is in every case a PSP transistor evaluated at megavolts, so the model is not at
   fault. The iterate leaves the rails through the linear solves. The kit's OSDI libraries carry no limiting
   functions (no OSDI_LIM_TABLE), so ngspice does not clamp a device's voltage change between iterations as it
   does for its own MOSFET and diode models.

How a diverged step becomes a stop
   After a failed Newton iteration ngspice shortens the step by eight and starts again from the last iterate. Its
   own models restart from voltages predicted from the accepted points, but an OSDI device reads the iterate as
   it stands. In the 3.6 V run every retry from 4.836 us down to a step of 3e-19 s began with all 1227 node values
   of the PSP devices non-finite, so no shorter step could succeed, and the trouble node in ngspice's message
   (vdda) says nothing about the device. With ``PROBE_RESTART_FROM_ACCEPTED`` set, the probe puts the accepted solution back before each
   step that goes back in time. Four of the five runs then finish with the figures of their 5 ns runs (settle
   0 us, one release, vcore peaks within 0.2 mV). The 3.6 V run still stops at 4.815 us. Its first retry starts
   from the restored solution and every OSDI device returns finite values, yet the first linear solve is
   non-finite, so some state outside the solution vector, which the probe cannot reach, is left over from the
   failed attempt. That part is still open. The restart is a diagnosis and never a bench setting.

   No circuit or bench was changed. The start-up bench keeps its 25 ns largest step, at which every start-up run
   at the crossings and every sample at slow_low_passives finishes, but the cap only keeps the steps short of
   these transitions and does not remove the run-away, as the 29 ns step that diverged at the level shifter
   shows. The fix lies either in ngspice (a restart from the accepted solution for OSDI devices, or limiting in
   the models) or in the circuit, by making the bias start-up, the regulator's start and the level shifter's
   switch less abrupt at the rails where they happen. The earlier start-up and level-shifter stalls (sections
   Start-up bench stalls and Level shifter stalls as it switches) probably followed the same path. The system
   bench and the regulator-loop operating point have not been run under the probe yet.
