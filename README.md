# bitreg

bitreg is a linear regulator hard IP for a SKY130 microcontroller. It makes
the 1.8 V core supply from the 3.0 to 3.6 V pin supply over -40 to 85 °C,
into an off-chip capacitor of 100 nF to 1 µF. An op-amp-forced bandgap sets
the reference, a symmetrical OTA with a pole-zero network drives a PMOS
source follower, and the follower drives a 7,000 µm PMOS pass array. The
output is trimmed over ±4% by four static pins. The figure the design is
built around is the undershoot when the core wakes and its load steps from
0.1 to 10 mA in 100 ns. The error amplifier, the gate buffer and the pass
array are drawn in Magic and simulated extracted inside the regulator.

```
 VIN ─────┬────────────────┬─────────────────┬───────────────────┐
          │                │ Cc, Rz          │                   │
   ┌──────┴─────┐      ┌───┴──────────┐ ea ┌─┴───────────┐  pg ┌─┴──────────┐
   │ reference  │      │ error_amp    ├───►│ gate_buffer ├────►│ pass_array │
   │ bandgap,   │      └─▲────▲────▲──┘    └─────────────┘     └─┬──────────┘
   │ start-up,  │      fb│  ss│  rc│                               │
   │ hold       │      ┌─┴────┴────┴──┐                            ├──► VOUT
   └──────┬─────┘ vref,│ power_on     │ soft start, replica,       │
          └───────────►│              │ clamp                      │
               hold,   └──────▲───────┘                            │
               bias           │ fb    ┌──────────────┐             │
                              └───────┤ trim_divider ├◄────────────┘
                       TRIM3:0 ──────►└──────────────┘
```

## Results

The table is the `spec/table.md` of the CI run of 2026-12-25 (`signoff run
signoff/bitreg.toml` in a clean clone), on the schematic at the tt, ss_cold
and ff_hot corners. The rows of the model and the trim-search logic are not
built yet and read not measured. The open items, with their reasons, are in
`signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest VOUT at the mid trim code over 0.1 to 10 mA, untrimmed, no mismatch | at least 1.755 | 1.7901 | V | ff_hot temp=-40 | 1.7901 | 1.7947 | met on the schematic |
| highest VOUT at the mid trim code over 0.1 to 10 mA, untrimmed, no mismatch | at most 1.845 | 1.795 | V | ss_cold temp=27 | 1.7901 | 1.795 | met on the schematic |
| VOUT at the lowest code, below the mid code | at least 4 | 4.9122 | % | ss_cold | 4.9122 | 4.915 | met on the schematic |
| VOUT at the highest code, above the mid code | at least 4 | 4.2855 | % | ss_cold | 4.2855 | 4.293 | met on the schematic |
| smallest step between adjacent codes, signed in code order | at least 0.3 | 0.61103 | % | ss_cold | 0.61103 | 0.61217 | met on the schematic |
| largest step between adjacent codes | at most 0.8 | 0.61528 | % | tt | 0.61437 | 0.61528 | met on the schematic |
| 1 when every step raises VOUT | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| VOUT settled at 0.1 mA minus its minimum after the step, 100 nF | at most 50 | 22.981 | mV | ff_hot esr=0 | 19.148 | 22.981 | met on the schematic |
| VOUT at 10 mA, 500 us after the wake-up step (five tail time constants) | at least 1.755, at most 1.845 | 1.7942 | V | tt | 1.7942 | 1.7942 | met on the schematic |
| VOUT at 10 mA, 500 us after the wake-up step (five tail time constants) | at least 1.755, at most 1.845 | 1.7903 | V | ff_hot | 1.7903 | 1.7942 | met on the schematic |
| regulator loop, broken where every feedback path passes | at least 50 | 53.488 | deg | ss_cold cout=100n esr=0 iload=10m | 53.488 | 113.5 | met on the schematic |
| magnitude of the VOUT change over VIN from 3.0 to 3.6 V at 10 mA | at most 5 | 0.83333 | mV/V | ss_cold temp=85 | 0.066667 | 0.83333 | met on the schematic |
| time from the start of the ramp after which VOUT stays within 1% of the deck's own operating point at the final supply and load | at most 100 | 97.401 | us | ss_cold cout=1u iload=10m | 41.885 | 97.401 | met on the schematic |
| highest VOUT during power-on | at most 2 | 1.8065 | V | ff_hot cout=100n iload=0.1m | 1.7889 | 1.8065 | met on the schematic |
| VIN current at no load, from a settled transient | at most 120 | 99.385 | uA | tt | 99.385 | 99.385 | met on the schematic |
| bandgap op-amp loop with the core as its load | at least 45 | 58.132 | deg | ff_hot | 58.132 | 63.774 | met on the schematic |
| time from the start of a 10 us VIN ramp until VREF stays within 1% of its final value | at most 50 | 28.756 | us | ss_cold | 13.526 | 28.756 | met on the schematic |
| supply rejection at 10 kHz and 10 mA | at least 40 | 40.299 | dB | ss_cold cout=1u | 40.299 | 43.52 | met on the schematic (stretch) |
| untrimmed VOUT error from 1.800 V, mean and 3 sigma of the fixed-seed mismatch run | at least -3, at most 3 | -2.7031 | % | tt, 3sigma of 30 samples | -2.7031 | 1.4486 | met on the schematic (stretch) |
| magnitude of the model's undershoot error against the transistors at the same corner | at most 20 |  | % |  |  |  | not measured |
| self-checking mixed-signal bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| detailed-route violations of the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack at the fast Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the fast Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| highest hold level after VIN steps from 3.6 to 3.0 V in 1 us at 10 mA, well under the threshold of the switches it drives | at least -0.1, at most 0.4 | 1.8992e-07 | V | ss_cold | 1.8992e-07 | 3.193e-07 | met on the schematic |
| clamp latch output at the end of power-on, 0 V once released | at least -0.1, at most 0.4 | -6.1998e-05 | V | ss_cold cout=100n iload=10m | -6.1998e-05 | 5.9677e-05 | met on the schematic |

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

Times are from the same CI run on 8 cores. Each run is one single-threaded
ngspice process, and its wall time, taken from the file times of its run
folder, bounds its CPU time. The whole spec check took 130 s of wall time,
and the whole of `.ci/run` 133 s of wall time and 16 min 27 s of user CPU
time.

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| mismatch | 30 | 177 | 7.2 |
| trim | 3 | 153 | 57.9 |
| load | 9 | 148 | 17.2 |
| step | 9 | 146 | 17.5 |
| startup | 12 | 128 | 11.7 |
| line | 9 | 126 | 17.0 |
| loop | 36 | 78 | 3.5 |
| line_step | 3 | 17 | 5.6 |
| psrr | 6 | 11 | 2.5 |
| reference_start | 3 | 6 | 2.2 |
| reference_loop | 3 | 6 | 2.0 |
| iq | 1 | 5 | 5.1 |

A startup run takes at most 11.7 s, against a planned 4 minutes a run.

## Contents

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics; `trim_divider.sch` is typed out by `trim_divider.tcl` |
| `spice/` | the two upper levels, `reference` and `bitreg`, in hand-written SPICE |
| `benches/` | ngspice testbenches and the Python that computes their figures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | porting note of the reference, design review, design notes |
