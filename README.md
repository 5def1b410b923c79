# bitreg

bitreg is a linear regulator hard IP for a SKY130 microcontroller. It makes
the 1.8 V core supply from the 3.0 to 3.6 V pin supply over -40 to 85 °C,
into an off-chip capacitor of 100 nF to 1 µF. An op-amp-forced bandgap sets
the reference, a symmetrical OTA with a pole-zero network drives a PMOS
source follower, and the follower drives a 7,000 µm PMOS pass array. The
output is trimmed over ±4% by four static pins. The figure the design is
built around is the undershoot when the core wakes and its load steps from
0.1 to 10 mA in 100 ns.

```
 VIN ─────┬────────────────┬─────────────────┬───────────────────┐
          │                │ Cc, Rz          │                   │
   ┌──────┴─────┐ vref ┌───┴──────────┐ ea ┌─┴───────────┐  pg ┌─┴──────────┐
   │ reference  ├─────►│ error_amp    ├───►│ gate_buffer ├────►│ pass_array │
   │ bandgap,   ├─────►│ soft start,  │    └─────────────┘     └─┬──────────┘
   │ start-up   │ hold │ replica,     │                           │
   └────────────┘ bias │ clamp        │                           ├──► VOUT
                       └───▲──────────┘                           │
                           │ fb   ┌──────────────┐                │
                           └──────┤ trim_divider ├◄───────────────┘
                    TRIM3:0 ─────►└──────────────┘
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 3.0 to 3.6 V pin supply |
| VOUT | output | 1.8 V core supply, to the pad and the off-chip capacitor |
| VSS | ground | |
| TRIM0 to TRIM3 | input | trim code in two's complement, 0000 is the mid code; driven from the core supply |

## Tools

The project needs GNU make, Python 3 with pytest, xschem, ngspice 45 and the
sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which runs
every bench at the corners of the locked limits and judges the figures. Only
a run whose last line reads SIGNOFF PASS is signed off. While rows of the
specification stand in `signoff/pending`, a whole run ends SIGNOFF OPEN.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | netlists the cells and runs the wake-up load step at the typical corner, printing its figures |
| `make test` | netlists the cells, runs the project's own tests, runs `signoff run` on each configuration in `signoff/` and prints the open items |

`.ci/run` installs what the tests need and calls `make test`.

## Bench times

BENCH_TIMES

## Contents

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics; `trim_divider.sch` is typed out by `trim_divider.tcl` |
| `spice/` | the two upper levels, `reference` and `bitreg`, in hand-written SPICE |
| `benches/` | ngspice testbenches and the Python that computes their figures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | porting note of the reference, design review, design notes |
