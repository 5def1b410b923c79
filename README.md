# bitreg

bitreg is a linear regulator hard IP for a SKY130 microcontroller. It makes
the 1.8 V core supply from the 3.0 to 3.6 V pin supply over -40 to 85 °C,
into an off-chip capacitor of 100 nF to 1 µF. An op-amp-forced bandgap sets
the reference, a symmetrical OTA with a pole-zero network drives a PMOS
source follower, and the follower drives a 7,000 µm PMOS pass array. The
output is trimmed over ±4% by four static pins, and a small state machine
in the core domain searches for the trim code from an external comparison.
The figure the design is built around is the undershoot when the core wakes
and its load steps from 0.1 to 10 mA in 100 ns. The error amplifier, the
gate buffer and the pass array are drawn in Magic and simulated extracted
inside the regulator. A Verilog-A model, fitted at each corner from block
simulations, follows the transistors' undershoot within 5% and carries the
records that are too long for transistor runs. The datasheet is
`doc/datasheet.rst`.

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

The extracted column is the worst value of each row in the `spec/table.md`
of `signoff run signoff/bitreg.toml` in the CI run of 2026-12-25 (`.ci/run`
in a clean clone with an empty HOME). In it the error amplifier, the gate
buffer and the pass array are extracted from their layouts (capacitance
only) and the other cells are schematics. The schematic column is from
`make schematic-column` on the same cell netlists, with every cell as a
schematic (the model's two rows from a later run of the `model` bench alone
with `--schematic`). The model column is `make model-column`, the Verilog-A model
with its parameters fitted at each corner on the extracted cells, for the
rows that the model describes (it has no hold, clamp or replica preset and no
bias currents, and the study runs no line, loop or rejection rows). Each value is the worst
over the tt, ss_cold and ff_hot corners and the row's own sweeps. The
reference's own rows simulate the reference alone, which has no drawn cell,
so they have one column, and the logic's rows have no schematic. The
project's open items, with their reasons, are in `signoff/pending`; the
datasheet, `doc/datasheet.rst`, gives the same table with the conditions.

| Row | Limit | Extracted core | Schematic | Model | Unit | Where (extracted) | Status |
|---|---|---|---|---|---|---|---|
| lowest VOUT at the mid trim code over 0.1 to 10 mA, untrimmed, no mismatch | at least 1.755 | 1.7918 | 1.7919 | 1.7930 | V | ss_cold temp=85 | met |
| highest VOUT at the mid trim code over 0.1 to 10 mA, untrimmed, no mismatch | at most 1.845 | 1.8024 | 1.8025 | 1.8033 | V | ff_hot temp=27 | met |
| VOUT at the lowest code, below the mid code | at least 4 | 4.8897 | 4.9094 | 4.905 | % | ss_cold | met |
| VOUT at the highest code, above the mid code | at least 4 | 4.2846 | 4.2848 | 4.292 | % | ss_cold | met |
| smallest step between adjacent codes, signed in code order | at least 0.3 | 0.59283 | 0.61068 | 0.6129 | % | ss_cold | met |
| largest step between adjacent codes | at most 0.8 | 0.61504 | 0.61502 | 0.6144 | % | ff_hot | met |
| 1 when every step raises VOUT | at least 1 | 1 | 1 | 1 |  | tt | met |
| VOUT settled at 0.1 mA minus its minimum after the step, 100 nF | at most 50 | 26.662 | 26.485 | 27.80 | mV | ss_cold esr=0 | met |
| VOUT at 10 mA, 500 us after the wake-up step (five tail time constants) | at least 1.755, at most 1.845 | 1.8003 | 1.8003 | 1.8032 | V | tt | met |
| VOUT at 10 mA, 500 us after the wake-up step (five tail time constants) | at least 1.755, at most 1.845 | 1.7946 | 1.7946 | 1.7930 | V | ss_cold | met |
| regulator loop, broken where every feedback path passes | at least 50 | 55.944 | 54.967 | – | deg | ff_hot cout=1u esr=0 iload=0.1m | met |
| magnitude of the VOUT change over VIN from 3.0 to 3.6 V at 10 mA | at most 5 | 0.4 | 0.35 | – | mV/V | ss_cold temp=85 | met |
| time from the start of the ramp after which VOUT stays within 1% of the deck's own operating point at the final supply and load | at most 100 | 69.667 | 69.362 | – | us | ss_cold cout=1u iload=10m | met |
| highest VOUT during power-on | at most 2 | 1.8106 | 1.8105 | – | V | ff_hot cout=1u iload=0.1m | met |
| VIN current at no load, from a settled transient | at most 120 | 101.99 | 101.97 | – | uA | tt | met |
| bandgap op-amp loop with the core as its load | at least 45 |  | 58.245 | – | deg | ff_hot | met, reference alone |
| time from the start of a 10 us VIN ramp until VREF stays within 1% of its final value | at most 50 |  | 13.7 | – | us | ss_cold | met, reference alone |
| supply rejection at 10 kHz and 10 mA | at least 40 | 37.125 | 37.009 | – | dB | ss_cold cout=1u | missed (stretch) |
| untrimmed VOUT error from 1.800 V, mean and 3 sigma of the fixed-seed mismatch run | at least -3, at most 3 | -2.847 | -2.5964 | – | % | tt, 3sigma of 30 samples | met (stretch) |
| magnitude of the model's undershoot error against the transistors at the same corner | at most 20 | 4.73 | 5.5 | – | % | ff_hot | met, model against extracted |
| self-checking mixed-signal bench around the model | at most 0 |  | – | 0 |  | tt | met, around the model fitted at tt |
| outputs that are unknown after reset in Icarus | at most 0 | 0 | – | – |  | tt | met, logic |
| detailed-route violations of the stock OpenROAD flow | at most 0 | 0 | – | – |  | tt | met, logic |
| worst setup slack at the slow Liberty corner with a 5% derate | at least 0 | 797.32 | – | – | ns | tt | met, logic |
| worst hold slack at the slow Liberty corner with a 5% derate | at least 0 | 0.1859 | – | – | ns | tt | met, logic |
| worst setup slack at the fast Liberty corner with a 5% derate | at least 0 | 799.15 | – | – | ns | tt | met, logic |
| worst hold slack at the fast Liberty corner with a 5% derate | at least 0 | 0.1678 | – | – | ns | tt | met, logic |
| highest hold level after VIN steps from 3.6 to 3.0 V in 1 us at 10 mA, well under the threshold of the switches it drives | at least -0.1, at most 0.4 | 2.0794e-07 | 1.7312e-07 | – | V | ss_cold | met |
| clamp latch output at the end of power-on, 0 V once released | at least -0.1, at most 0.4 | -0.0001514 | -1.0359e-05 | – | V | ss_cold cout=1u iload=10m | met |
| 1 when the clamp comparator, not the backstop timer, releases the Rz-Cc clamp at power-on | at least 1 | 1 | 1 | – |  | tt cout=100n iload=0.1m | met |
| regulator loop at 0 mA (divider current only), 1 uF, zero ESR | at least 50 | 21.004 | 20.542 | – | deg | ff_hot cout=1u esr=0 iload=0 | missed (stretch) |
| bias loop of the reference (vref over R4 into ibias_buf), broken at its output device's gate | at least 45 |  | 87.412 | – | deg | ff_hot | met, reference alone |
| time from the start of a 10 us VIN ramp until ibias_buf stays within 1% of its final value | at most 50 |  | 32.612 | – | us | ss_cold | met, reference alone |
| 1 when the clamp comparator releases the clamp, in every sample of the fixed-seed mismatch run | at least 1 | 1 | 1 | – |  | tt cout=1u iload=10m sample 1 | met |
| hold at the end of power-on, in every sample of the fixed-seed mismatch run | at least -0.1, at most 0.4 | -4.7932e-06 | -1.1253e-06 | – | V | tt cout=1u iload=10m sample 5 | met |
| power-on settling time, in every sample of the fixed-seed mismatch run | at most 100 | 53.657 | 54.806 | – | us | tt cout=1u iload=10m sample 2 | met |
| undershoot of the Verilog-A model on the wake-up step (100 nF, ESR 0.3 ohm), with parameters fitted at the corner | at most 50 |  | 25.09 | 26.98 | mV | ss_cold | met, model fitted on extracted cells |
| model's largest VOUT excursion, sign included, against the transistors' when VIN steps from 3.6 to 3.0 V in 1 us at 10 mA (100 nF, ESR 0.1 ohm) | at most 20 |  |  | 7.28 | % | ff_hot | met, model against extracted (`model` bench at each corner, bitreg datasheet, Model) |
| known outputs after reset in Icarus that are not trim 0000 with done low | at most 0 | 0 | – | – |  | tt | met, logic |

Margins: the phase margin is 55.9 degrees at the worst signed-off case
(extracted), and 46.8 degrees at one crossing outside the signed-off corners
(fast devices with high resistors and capacitors at 3.6 V and 85 °C, 10 mA,
100 nF, zero ESR), which is listed as open (`doc/crossings.rst`). The
undershoot is at most 26.7 mV, and power-on settles within 1% by 69.7 µs.
The model's undershoot is within 4.8% of the transistors' at every corner
(`model` bench of the CI run, fitted on the extracted cells).
The no-load margin of 21 to 23 degrees is printed as a stretch row of the
project's own, is not held to 50 degrees, and is listed in `signoff/pending`. The stretch row on supply
rejection reads 37.1 dB at ss_cold with 1 µF, under its 40 dB.

The drawn cells are signed off in configurations of their own, each with one
row on the block alone, loaded by its next stage (CI run, extracted):

| Cell | DRC (KLayout, Magic) | LVS | Row | ss_cold | tt | ff_hot | Area (µm²) |
|---|---|---|---|---|---|---|---|
| error_amp | clean | match | DC gain, at least 60 dB | 62.43 | 70.54 | 72.62 | 96,690 |
| gate_buffer | clean | match | pass-gate pole, at least 8.4 MHz | 14.89 | 13.03 | 11.69 | 1,137 |
| pass_array | clean | match | drive at pg = VIN − 1.5 V, at least 45 mA | 68.47 | 112.9 | 158.8 | 6,737 |

The drawn core covers 104,600 µm², most of it the 247 pF Cc array. The rest
is estimated at about 24,000 µm² from the plan's budget (reference 14,000,
divider 4,000, power-on parts with their 12.6 pF and 2.5 pF stacks about
6,000), so the regulator is about 0.13 mm² against the plan's 0.1 mm²
(listed in `signoff/pending`). Pictures of the three cells, made by
`doc/plot_layout.py`, are in `doc/images/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 3.0 to 3.6 V pin supply |
| VOUT | output | 1.8 V core supply, to the pad and the off-chip capacitor |
| VSS | ground | |
| TRIM0 to TRIM3 | input | trim code in two's complement, 0000 is the mid code; driven from the core supply |

## Tools

The project needs GNU make, Python 3 with pytest, NumPy and matplotlib,
xschem, ngspice 45 with its d_cosim bridge to Icarus Verilog, OpenVAF,
Icarus Verilog, Verilator, Magic, netgen, KLayout, Yosys and OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A PDK with its
sky130_fd_sc_hd cells under `$PDK_ROOT`, and the sign-off command `signoff`, which builds nothing itself: it runs every bench at the
corners of the locked limits, checks the drawn cells with KLayout's and
Magic's DRC and netgen's LVS, extracts them, and judges the figures. Only a
run whose last line reads SIGNOFF PASS is signed off. While rows of the
specification stand in `signoff/pending`, a whole run ends SIGNOFF OPEN.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | netlists the cells, draws the core and runs the wake-up load step at the typical corner, printing its figures |
| `make test` | netlists the cells, draws the core, compiles the model, lints the trim-search logic, runs the project's own tests, runs `signoff run` on each configuration in `signoff/` and prints the open items |

`.ci/run` installs what the tests need and calls `make test`. Longer runs
stay out of CI and their results are recorded:

| Command | What it does | Recorded in |
|---|---|---|
| `make schematic-column` | every bench with the drawn cells as schematics | the results table above, `doc/datasheet.rst` |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges | `doc/crossings.rst` |
| `make mismatch-groups` | the mismatch run with one group's mismatch at a time | `doc/mismatch.rst` |
| `make layout-images` | pictures of the drawn cells (with `PYTHON_EXE` set to a Python that has the klayout module) | `doc/images/` |
| `make datasheet-plots` | the datasheet's curves, from their own runs with the drawn core extracted | `doc/images/`, `doc/datasheet.rst` |
| `make model-column` | the rows that the model describes, on the model fitted at each corner | the results table above, `doc/datasheet.rst` |
| `make model-records` | load-step trains and line steps on the model at each corner, one transistor train at tt | `doc/model_records.rst` |
| `make trim-settle` | a -8 trim step at 0.1 mA and 1 µF, model against transistors at each corner | `doc/datasheet.rst`, `doc/design_review.rst` |
| `make flow` | the stock OpenROAD flow of the trim-search logic alone, into `build/flow` | |

## Bench times

Times are from the same CI run on 8 cores. Each run is one single-threaded
ngspice or Icarus process, except the flow, which runs its tools on two
threads, and its wall time is taken from the file times of its run folder. The regulator's spec
check took 864 s of wall time and its three planted faults 475 s, and the
whole of `.ci/run` 23 min 56 s of wall time and 131 min of user CPU time,
so a 2-core machine needs a little over an hour.

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| startup | 32 | 1607 | 61.0 |
| load | 9 | 908 | 111.5 |
| step | 9 | 811 | 99.1 |
| trim | 3 | 800 | 305.1 |
| mismatch | 30 | 773 | 33.2 |
| line | 9 | 716 | 89.0 |
| loop | 39 | 306 | 16.7 |
| model | 3 | 267 | 97.4 |
| trim_logic | 1 | 190 | 190.4 |
| trim_flow | 1 | 68 | 68.2 |
| line_step | 3 | 66 | 22.7 |
| psrr | 6 | 29 | 7.4 |
| iq | 1 | 27 | 26.9 |
| reference_loop | 3 | 10 | 3.5 |
| bias_loop | 3 | 9 | 3.2 |
| reference_start | 3 | 8 | 2.6 |
| trim_reset | 1 | 0 | 0.2 |

## Contents

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics; `trim_divider.sch` is typed out by `trim_divider.tcl` |
| `spice/` | the two upper levels, `reference` and `bitreg`, in hand-written SPICE |
| `layout/` | `core.tcl`, the Magic script that draws error_amp, gate_buffer and pass_array |
| `model/` | `bitreg.va`, the Verilog-A model of the regulator |
| `rtl/` | `trim_search.sv`, the trim-search state machine |
| `flow/` | `trim_flow.tcl`, the OpenROAD flow script of the trim-search logic |
| `benches/` | ngspice testbenches, the shared operating-point check, the model's fitting bench with its block decks in `benches/model/`, the trim-search benches and the Python that computes their figures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `studies/` | configurations and benches of the runs kept out of CI (crossings, mismatch by group, datasheet curves, model column, model records, trim settling) |
| `doc/` | datasheet, porting note of the reference, design review, design notes, crossings, mismatch spread, model records, pictures and their generators |
