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

Every figure below is from the schematic netlists (xschem leaves, the Yosys SPICE of the logic) in ngspice, from
the sign-off run of `.ci/run` on a clean clone and the single-bench runs named in `doc/runs.rst`. No part is drawn yet, so no figure is from an extracted layout. The items that
are not met yet stand in `signoff/pending` with their reasons.

| Figure | Plan target | Limit | Result, typical | Run |
|---|---|---|---|---|
| Count error, fast range | under 2 counts | 2 counts | 0.05 counts (count 633) | system, typical |
| Done after start, fast range | 7.3 us | 8 us | 7.0 us | system, typical |
| Oscillator frequency at 25 degC, trimmed | about 100 MHz | below 200 MHz | 98.9 MHz | system, typical |
| Supply current, 3.3 V, 25 degC | about 40 uA | 100 uA (stretch 40 uA) | 51.1 uA | supply, typical |
| Error after trim, -20 to 110 degC | 1.5 degC | 3 degC | 2.8 degC (17.4 at slow) | trim, typical and slow |
| Regulator phase margin | 55 degrees | 50 degrees | 58.7 degrees | ldo_loop, typical |
| Peak vcore on a 10 us ramp | 1.25 V | 1.32 V | 1.248 V | startup, typical |

The first cut sits near the plan in frequency and conversion time. Two figures are off the plan. The error after
trim meets 3 degC at typical only, because one shared second-order curve cannot follow how the frequency curve
changes shape between the corners (17.4 degC at slow and -20 degC, 4.4 degC at fast). The supply current is
51.1 uA against the plan's 40 uA and the 40 uA stretch: the analog macro with the gate synchroniser draws 35.3 uA
with the ring running (plan 27 uA; the ring alone 12 uA against 6, from the analysis copy in `doc/failures.rst`), the transistor counter 9.8 uA at 99 MHz
(plan 7 uA) and the control logic 6.0 uA through the gate (plan 6 uA), from the supply bench in `doc/runs.rst`. The logic runs on a stiff 1.2 V source with its own solver settings, since ngspice
stops on the kit's flops otherwise; `doc/failures.rst` has both cases.

## Running it

One fast conversion at the typical corner, printing the count and the temperature that it reads:

    make convert

At 25 degC it prints count 633 and 26.13 degC (schematic, `signoff sim signoff/ott.toml system --corner typical`,
2026-12-23). The 1.1 degC is mostly the system bench's free
time step against the trim bench's fixed one: the ring's simulated frequency is not yet converged in the step
(`doc/failures.rst`, step_convergence in `signoff/pending`).

The tests (the trim package's tests, then the whole sign-off run):

    make test

`make test` needs the sign-off tool `signoff` on the PATH, besides ngspice, xschem and Yosys. Only a run whose last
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
| doc/ | design review table, design failures, bench run records |
