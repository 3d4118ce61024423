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
                                   │ resistor and mirror trims, ring├──► ott_counter ◄─ gate, clear ─ ott_control
                                   └────────────────────────────────┘   count[14:0]        clk, rst_n, start,
                                                                                             range ► done, ready
```

## Results

No row is met yet. The leaf cells are not all built, so no bench has produced a figure, and every row stands in
`signoff/pending` with its reason. The first-cut targets from the plan are shown for reference; they are targets, not
results.

| Figure | Plan target | Limit | Result |
|---|---|---|---|
| Oscillator frequency at 25 degC | about 100 MHz | below 200 MHz | not measured yet |
| Done after start, fast range | 7.3 us | 8 us | not measured yet |
| Supply current, 3.3 V, typical, 25 degC | about 40 uA | 100 uA (stretch 40 uA) | not measured yet |
| Count error, typical | under 2 counts | 2 counts | not measured yet |

## Running it

One fast conversion at the typical corner, printing the count and the temperature that it reads:

    make convert

The tests (the trim package's tests, then the whole sign-off run):

    make test

`make test` needs the sign-off tool `signoff` on the PATH, besides ngspice, xschem and Yosys. Only a run whose last
line is `SIGNOFF PASS` is signed off. Items that are not met yet are listed in `signoff/pending`, and a run that
fails only on those ends `SIGNOFF OPEN`.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics, and the hand-written SPICE levels ott_core and ott_top |
| rtl/ | ott_counter and ott_control in SystemVerilog |
| flow/ | Yosys synthesis onto the kit's standard cells |
| benches/ | ngspice decks, and the trim search as one Python command bench |
| ott_thermometer/ | trim choice and count-to-temperature conversion, tested in tests/ |
| signoff/ | sign-off configuration, the locked limits copy and the open items |
| doc/ | design review table, design failures, bench run records |
