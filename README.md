# OttTileThermometer

OttTileThermometer is an on-die temperature sensor macro for one processor compute tile on IHP SG13G2. A
threshold-referenced current source starves a ring oscillator, so the oscillator frequency falls with temperature.
Conversion logic counts the oscillator's edges over a gate of 64 (fast) or 1024 (precise) cycles of the 10 MHz tile
clock and raises done. Firmware turns the count into degrees with a two-point trim record and one shared
second-order curve (package `ott_thermometer`). The macro runs from a 2.7 to 3.6 V analog rail and makes its own
1.2 V core supply.

```
 vdda 2.7-3.6 V ─┬───────────────┬──────────────────────────────┐
 vref 1.2 V ──►  ott_ldo ──► vcore 1.2 V ──┬──────────┬──────────┬─┴────────────┐
      ott_bias   │  (Miller, cap_cmim)     │          │          │              │
                 ott_supply_good ─► ott_level_shifter ─► sgood   │              │
                                   ┌──────────────────▼──────────▼──┐           │
 rtrim[2:0], itrim[3:0] ─────────► │ ott_core: reference, start-up, │   osc     │
                                   │ resistor and mirror trims, ring├──► ott_gate_sync ◄─ gate ── ott_control
                                   └───────────────▲────────────────┘   │ gated clock         clk, rst_n, start,
                                                   │                    ▼                     range ► done, ready
                                                   │                  ott_counter ► count[14:0]     │
                                                   └──────────── ring_en ───────────────────────────┘
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda, vssa | supply | 2.7 to 3.6 V | Analog rail and ground |
| vref | input | 1.2 V | Reference of the regulator, supply-good and level shifter, valid before vdda passes 2.0 V |
| clk | input | 1.2 V | 10 MHz conversion clock |
| rst_n | input | 1.2 V | Asynchronous reset, active low |
| start | input | 1.2 V | A rising edge starts a conversion while ready is high. A start held high through reset never fires |
| range | input | 1.2 V | 0 selects the fast gate (64 clk cycles), 1 the precise gate (1024), sampled when start is accepted |
| rtrim[2:0] | input | 1.2 V | Static R1 code, shorts binary segments of R1 |
| itrim[3:0] | input | 1.2 V | Static mirror code, adds binary shunt mirror units |
| count[14:0] | output | 1.2 V | Oscillator edges in the last gate, valid while done is high, saturating at all ones |
| done | output | 1.2 V | Rises three clk cycles after the gate closes. Falls on the clk edge that accepts the next start, at most three clk cycles after start rises, so firmware waits four clk cycles after raising start before it polls done |
| ready | output | 1.2 V | Rises 320 clk cycles after supply-good, once the reference has settled and the regulator has taken the ring's start (the ring starts at 256). A start before ready is ignored |

## Results

The figures below are from the schematic netlists (xschem leaves, the Yosys SPICE of the logic) in ngspice, from
the sign-off run of `.ci/run` on a clean clone on 2026-12-24 (`doc/runs.rst`, section Fifth revision: SIGNOFF PASS
for `signoff/ott.toml`, 293 CPU-minutes, 48 minutes on 8 cores) and the
single-bench runs recorded in `doc/runs.rst`. The sensing core is drawn from coordinates (`signoff/core.toml`: DRC
clean, LVS match, 19,037 um2). Its extracted ring runs within 3 % of the schematic with the drawn wire loads, but
at 0.77 of the schematic without them. Smaller loads bring the drawn ring above 55 MHz but flatten its
temperature ratio, so that the error row is missed at slow on the extraction (4.06 degC), and the macro's benches
still simulate the core from its schematic (`doc/failures.rst`, Ring on its extraction). The items that are not met yet stand in `signoff/pending` with their
reasons.

| Figure | Plan target | Limit | Result | Run |
|---|---|---|---|---|
| Error after trim, -20 to 110 degC | 1.5 degC | 3 degC | 1.48, 1.87 and 2.37 degC at typical, slow and fast | trim, schematic core |
| Oscillator frequency at 25 degC, trimmed | about 60 MHz | below 200 MHz | about 59 MHz | trim, typical |
| Fast step at 110 degC | 0.78 degC | 1 degC | 0.42 to 0.76 degC | trim, all corners |
| Drawn ring at 25 degC, typical codes | about 60 MHz | at least 55 MHz | 47.2, 43.3 and 50.5 MHz extracted (missed) | core_freq, signoff/core.toml |
| Supply current, 3.3 V, 25 degC | 42 uA | 100 uA (stretch 40 uA) | 48.5 uA | supply, typical |
| Regulator phase margin, ring stopped | 55 degrees | 50 degrees | at least 57.4 degrees at every corner (slow through the fallback operating point) | ldo_loop, sign-off run, schematic |
| Peak vcore on a 10 us ramp | 1.25 V | 1.32 V | 1.201 to 1.230 V | startup, every corner at -20 and 110 degC |
| Supply-good rising and falling rail | below 2.6 V | 2.6 V rising | 2.47 to 2.48 V rising, 2.17 V falling | supply_good, every corner |
| Largest hv gate voltage, 3.6 V rail | 3.3 V | 3.3 V | 2.87 V | supply_good and startup, every corner |
| Count error, fast range | under 2 counts | 2 counts | 0.54, 0.16 and 0.48 counts at typical, slow and fast; done 7.0 us after start | system, single runs 2026-12-24, schematic core |
| Precise step at 110 degC | 0.05 degC | 0.15 degC | 0.038, 0.056 and 0.025 degC at typical, slow and fast (model) | model, all corners |
| Model against transistors, -20, 25 and 110 degC | none | 1 degC | 0.60, 0.51 and 0.998 degC at typical, slow and fast (1.03 degC at fast on readings settled for 3 us) | model, all corners, 232 to 275 CPU-seconds a corner |
| Logic bench misses, RTL and mapped gates | 0 | 0 | 0 of 57 checks in each view | logic, model defaults |
| Outputs unknown after reset, RTL and mapped gates | 0 | 0 | 0 | reset |
| Logic flow: routing violations, setup and hold slack | 0, positive | 0, 0 ns | 0, 4.44 ns and 0.116 ns | flow (ORFS, slow and fast Liberty, 5 % derate) |

The ring is three current-starved stages, each loading its node with 37.5 fF of cap_cmim and driving the next
stage's switches through a two-inverter sense buffer, so that its period is close to N C vcore / I at every
corner. A plain starved ring was drawn and extracted as well, but with one shared k it read up to 4.7 degC off,
against 3 degC (`doc/failures.rst`). The supply current is 48.5 uA against the 40 uA stretch: the analog macro with
the gate synchroniser draws 37.5 uA with the ring running, the transistor counter 5.0 uA at 61 MHz and the control
logic 6.0 uA through the gate. The whole-macro system bench runs the gate synchroniser, the counter and the
control logic as mapped gates under Icarus, because the synchroniser's kit flops as transistors stopped it a few
microseconds after the ring started at every corner. The regulator-loop bench reaches its operating point at slow
only through ngspice's fallback (`doc/failures.rst`).

The model bench reads the core on a regulator that starts with a stand-in for the ring's load, which steps aside as
the ring starts, so each reading can open its window 1 us after the ring's start. At fast and 110 degC the model
is 0.998 degC from the transistors against the 1 degC limit. Readings settled for 3 us put it at 1.03 degC, so
that row holds no real margin at fast (model_margin in `signoff/pending`). The datasheet is `doc/datasheet.rst`.

## Running it

One fast conversion at the typical corner, printing the count, the frequency and the temperature that it reads:

    make convert

It simulates the macro from a rail that is already up (`benches/convert.sp`, through `benches/convert.toml`) and
prints a line for each microsecond simulated and for each step of the sequence, with the minutes taken. The
control logic is brought to eight clk cycles before ready by a burst of fast clock edges in the deck's own Icarus
wrapper (`benches/convert_logic.sv`), so the ring starts at 0.72 us and the gate opens at 2.23 us. The deck
runs the analog part of ott_sensor with ott_gate_sync as mapped gates in Icarus, as the system bench does, which
keeps it to about 9 minutes on one core. The whole power-up from 0 V is the system bench's job. The trim
codes are those of `benches/typical_trim.sp`, as in the system bench. A run at typical ends like this:

    8.2 min  gate closed at 8.63 us
    8.5 min  done at 8.93 us, count 394
    8.6 min  9.0 us simulated
    simulated in 8.9 minutes
    count = 394
    frequency_mhz = 61.562
    temperature_c = 24.48

Like the system bench, the convert deck runs at trtol 7 while the trim bench runs at trtol 1, so the reading
carries the step error listed as step_convergence in `signoff/pending`.

The tests (the trim package's tests, then the whole sign-off run):

    make test

`make test` needs the sign-off tool `signoff` on the PATH, besides ngspice, xschem, Yosys, Icarus, Magic, netgen,
KLayout and the OpenROAD flow scripts (ORFS, in `$FLOW_HOME`). It runs `signoff run` on both configurations, `signoff/ott.toml` (the macro) and `signoff/core.toml`
(the drawn core). `make layout` draws the core and writes `doc/ott_core.png`; `make crossings` runs the crossings. Only a run whose last
line is `SIGNOFF PASS` is signed off. Items that are not met yet are listed in `signoff/pending`, and a run that
fails only on those ends `SIGNOFF OPEN`.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics, and the hand-written SPICE levels ott_core, ott_sensor and ott_top |
| rtl/ | ott_gate_sync, ott_counter and ott_control in SystemVerilog |
| flow/ | Yosys synthesis onto the kit's standard cells, as SPICE and as gate-level Verilog for Icarus |
| benches/ | ngspice decks, and the trim search as one Python command bench |
| ott_thermometer/ | trim choice and count-to-temperature conversion, tested in tests/ |
| signoff/ | sign-off configuration, the locked limits copy and the open items |
| layout/ | Magic Tcl script of the drawn sensing core |
| doc/ | design review table, design failures, bench run records, crossings, layout picture |
| debug/ | stand-ins for the kit's OSDI models that locate a non-finite Newton iterate, and a step sweep of a bench's runs |
