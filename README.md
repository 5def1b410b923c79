# bitreg

bitreg is a linear regulator hard IP for a SKY130 microcontroller. It makes
the 1.8 V core supply from the 3.0 to 3.6 V pin supply over -40 to 85 °C,
into an off-chip capacitor of 100 nF to 1 µF. An op-amp-forced bandgap sets
the reference, a symmetrical OTA with a pole-zero network drives a PMOS
source follower, and the follower drives a 7,000 µm PMOS pass array. The
output is trimmed over ±4% by four static pins, and a small state machine
in the core domain searches for the trim code from an external comparison.
The figure the design is built around is the undershoot when the core wakes
and its load steps from 0.1 to 10 mA in 100 ns. A VIN monitor holds the
loop through power-on, and lets it go only once VIN has been good for about
10 µs, the reference has settled and the error amplifier has headroom. A
short dip of VIN below the detector's threshold can release the loop before
the Rz-Cc node is restored. The error amplifier, the gate buffer and the pass
array are drawn in Magic and simulated inside the regulator from the
project's own extracted netlists. A Verilog-A model, fitted at each corner
from block simulations, follows the transistors' undershoot within 3.9% and
their line step within 7.6% in the CI run, and carries the records that are
too long for transistor runs. The datasheet is `doc/datasheet.rst`.

```
 VIN ─────┬────────────────┬─────────────────┬───────────────────┐
          │                │ Cc, Rz          │                   │
   ┌──────┴─────┐      ┌───┴──────────┐ ea ┌─┴───────────┐  pg ┌─┴──────────┐
   │ reference  │      │ error_amp    ├───►│ gate_buffer ├────►│ pass_array │
   │ bandgap,   │      └─▲────▲────▲──┘    └─────────────┘     └─┬──────────┘
   │ start-up,  │      fb│  ss│  rc│                               │
   │ settling   │      ┌─┴────┴────┴──┐                            ├──► VOUT
   └──┬───┬─────┘ vref,│ power_on     │ soft start, replica,       │
      │   └───────────►│              │ clamp                      │
      │ ┌──────────┐   └──────▲───────┘                            │
      └►│ brownout ├─► hold   │ fb    ┌──────────────┐             │
                              └───────┤ trim_divider ├◄────────────┘
                       TRIM3:0 ──────►└──────────────┘
```

## Results

Each value is the worst of its row in the `spec/table.md` of `signoff run
signoff/bitreg.toml` in the CI run of 2026-12-25 (`.ci/run` in a clean clone
with an empty HOME and the distribution's python3 first on PATH), over the
tt, ss_cold and ff_hot corners and the row's own sweeps. The error
amplifier, the gate buffer and the pass array are simulated from the
project's own extracted netlists (capacitance only, pass fingers merged), the
other cells from their schematics. The reference's rows and the detector's
thresholds simulate those cells alone. The schematic and model columns of
the previous landing were not made again for this one (`make
schematic-column`, `make model-column`); on the schematic the phase margin
reads about 9 degrees above the extracted one, because the schematic's wire
loads cover only the routes between cells. The project's open items, with
their reasons, are in `signoff/pending`, and the datasheet gives the same
table with the conditions.

| Row | Limit | Value | Unit | Where | Status |
|---|---|---|---|---|---|
| lowest VOUT at the mid trim code over 0.1 to 10 mA, untrimmed, no mismatch | at least 1.755 | 1.7894 | V | ss_cold temp=85 | met |
| highest VOUT at the mid trim code over 0.1 to 10 mA, untrimmed, no mismatch | at most 1.845 | 1.8051 | V | ff_hot temp=27 | met |
| VOUT at the lowest code, below the mid code | at least 4 | 4.8987 | % | ss_cold | met |
| VOUT at the highest code, above the mid code | at least 4 | 4.2847 | % | ss_cold | met |
| smallest step between adjacent codes, signed in code order | at least 0.3 | 0.6023 | % | ss_cold | met |
| largest step between adjacent codes | at most 0.8 | 0.61502 | % | ff_hot | met |
| 1 when every step raises VOUT | at least 1 | 1 |  | tt | met |
| VOUT settled at 0.1 mA minus its minimum after the step, 100 nF | at most 50 | 27.886 | mV | ss_cold esr=0 | met |
| VOUT at 10 mA, 500 us after the wake-up step (five tail time constants) | at least 1.755, at most 1.845 | 1.8004 | V | tt | met |
| VOUT at 10 mA, 500 us after the wake-up step (five tail time constants) | at least 1.755, at most 1.845 | 1.793 | V | ss_cold | met |
| regulator loop, broken where every feedback path passes | at least 50 | 57.042 | deg | ff_hot cout=1u esr=0 iload=0.1m | met |
| magnitude of the VOUT change over VIN from 3.0 to 3.6 V at 10 mA | at most 5 | 0.43333 | mV/V | ss_cold temp=85 | met |
| time from the start of the ramp after which VOUT stays within 1% of the deck's own operating point at the final supply and load | at most 100 | 78.748 | us | ss_cold cout=1u iload=10m | met |
| highest VOUT during power-on | at most 2 | 1.8132 | V | ff_hot cout=1u iload=0.1m | met |
| VIN current at no load, from a settled transient | at most 120 | 105.72 | uA | tt | met |
| bandgap op-amp loop with the core as its load | at least 45 | 62.487 | deg | ff_hot | met |
| time from the start of a 10 us VIN ramp until VREF stays within 1% of its final value | at most 50 | 13.67 | us | ss_cold | met |
| supply rejection at 10 kHz and 10 mA | at least 40 | 36.553 | dB | ss_cold cout=1u | missed (stretch) |
| untrimmed VOUT error from 1.800 V, mean and 3 sigma of the fixed-seed mismatch run | at least -3, at most 3 | -2.5042 | % | tt, 3sigma of 30 samples | met (stretch) |
| magnitude of the model's undershoot error against the transistors at the same corner | at most 20 | 3.92 | % | ff_hot | met |
| self-checking mixed-signal bench around the model | at most 0 | 0 |  | tt | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | met |
| detailed-route violations of the stock OpenROAD flow | at most 0 | 0 |  | tt | met |
| worst setup slack at the slow Liberty corner with a 5% derate | at least 0 | 797.32 | ns | tt | met |
| worst hold slack at the slow Liberty corner with a 5% derate | at least 0 | 0.1256 | ns | tt | met |
| worst setup slack at the fast Liberty corner with a 5% derate | at least 0 | 799.15 | ns | tt | met |
| worst hold slack at the fast Liberty corner with a 5% derate | at least 0 | 0.1025 | ns | tt | met |
| highest hold level after VIN steps from 3.6 to 3.0 V in 1 us at 10 mA, well under the threshold of the switches it drives | at least -0.1, at most 0.4 | 1.7869e-07 | V | ss_cold | met |
| clamp latch output at the end of power-on, 0 V once released | at least -0.1, at most 0.4 | -4.0619e-05 | V | tt cout=100n iload=10m | met |
| 1 when the clamp comparator, not the backstop timer, releases the Rz-Cc clamp at power-on | at least 1 | 1 |  | tt cout=100n iload=0.1m | met |
| regulator loop at 0 mA (divider current only), 1 uF, zero ESR | at least 50 | 21.573 | deg | ff_hot cout=1u esr=0 iload=0 | missed (stretch) |
| highest VOUT during power-on with a 1 ms ramp of VIN (100 nF, 0.1 mA) | at most 2 | 1.808 | V | ff_hot cout=100n iload=0.1m ramp=1m | met |
| time from the start of a 1 ms ramp of VIN after which VOUT stays within 1% of its operating point, so at most 100 us after the ramp ends (100 nF, 0.1 mA) | at most 1100 | 782.77 | us | tt cout=100n iload=0.1m ramp=1m | met |
| change of VOUT across the window over which the quiescent current is averaged | at least -0.5, at most 0.5 | -2.7078e-07 | mV | tt | met |
| bias loop of the reference (vref over R4 into ibias_buf), broken at its output device's gate | at least 45 | 87.385 | deg | ff_hot | met |
| time from the start of a 10 us VIN ramp until ibias_buf stays within 1% of its final value | at most 50 | 37.463 | us | ss_cold | met |
| 1 when the clamp comparator releases the clamp, in every sample of the fixed-seed mismatch run | at least 1 | 1 |  | tt cout=1u iload=10m sample 1 | met |
| hold at the end of power-on, in every sample of the fixed-seed mismatch run | at least -0.1, at most 0.4 | -1.9112e-06 | V | tt cout=1u iload=10m sample 17 | met |
| power-on settling time, in every sample of the fixed-seed mismatch run | at most 100 | 58.77 | us | tt cout=1u iload=10m sample 11 | met |
| hold over VIN in the middle of a 20 us dip of VIN to 1.0 V (100 nF, 0.1 mA), near 1 once the detector has set the latch | at least 0.8 | 1 |  | ff_hot | met |
| highest VOUT after VIN dips to 1.0 V for 20 us with 1 us edges and comes back (100 nF, 0.1 mA) | at most 2 | 1.8492 | V | ss_cold | met |
| VOUT 300 us after that dip against its value before the dip | at least -1, at most 1 | -0.27697 | % | ss_cold | met |
| VIN at which the detector sets hold on a slow fall, between the line step's 3.0 V and the reference's working point | at least 1.8, at most 2.7 | 1.9854 | V | ff_hot | met |
| VIN at which the detector lets go of hold on a slow rise, under the lowest supply with margin | at most 2.9 | 2.582 | V | ss_cold | met |
| rising minus falling threshold of the VIN detector | at least 0.1 | 0.33514 | V | ff_hot | met |
| falling threshold of the VIN detector in every sample of the fixed-seed mismatch run | at least 1.8, at most 2.7 | 2.0897 | V | tt sample 9 | met |
| rising threshold of the VIN detector in every sample of the fixed-seed mismatch run | at most 2.9 | 2.4672 | V | tt sample 5 | met |
| undershoot of the Verilog-A model on the wake-up step (100 nF, ESR 0.3 ohm), with parameters fitted at the corner | at most 50 | 26.91 | mV | ss_cold | met |
| model's largest VOUT excursion, sign included, against the transistors' when VIN steps from 3.6 to 3.0 V in 1 us at 10 mA (100 nF, ESR 0.1 ohm) | at most 20 | 7.58 | % | ff_hot | met |
| known outputs after reset in Icarus that are not trim 0000 with done low | at most 0 | 0 |  | tt | met |
| outputs of the routed netlist that are unknown after reset in Icarus, on the kit's cell models | at most 0 | 0 |  | tt | met |
| known outputs of the routed netlist after reset that are not trim 0000 with done low | at most 0 | 0 |  | tt | met |

Margins: the phase margin is 57.0 degrees at the worst signed-off case, and
47.4 degrees at one crossing outside the signed-off corners (fast devices
with high resistors and capacitors at 3.6 V and 85 °C, 10 mA, 100 nF, zero
ESR, `signoff sim studies/crossings.toml loop`), which is listed as open.
The undershoot is at most 27.9 mV, power-on settles within 1% by 78.7 µs,
and VOUT peaks at 1.849 V after a dip of VIN to 1.0 V. The no-load margin
(21.6 degrees) and the supply rejection (36.6 dB at ss_cold with 1 µF) are
stretch rows under their limits and are listed as open.

The drawn cells are signed off in configurations of their own, each with one
row on the block alone, loaded by its next stage (CI run, extracted):

| Cell | DRC (KLayout, Magic) | LVS | Row | Worst | Range over the corners | Area (µm²) | Wiring (fF) |
|---|---|---|---|---|---|---|---|
| error_amp | clean | match | DC gain, at least 60 dB | 62.45 at ss_cold | 62.45 to 72.62 | 73,283 | 11,299 |
| gate_buffer | clean | match | pass-gate pole, at least 8.4 MHz | 11.65 at ff_hot | 11.65 to 14.84 | 1,137 | 161 |
| pass_array | clean | match | drive at pg = VIN − 1.5 V, at least 45 mA | 68.66 at ss_cold | 68.66 to 158.57 | 8,053 | 3,120 |

The drawn core covers 82,473 µm², most of it the 251 pF Cc tile (3.78
fF/µm² on its plates). The rest is estimated at about 29,000 µm²
(reference 14,000, power-on parts 6,000, brownout 5,000, divider 4,000), so
the regulator is about 0.11 mm² against the plan's 0.1 mm², listed in
`signoff/pending`; the trim search adds a block of about 3,700 µm².
Pictures of the three cells, made by `doc/plot_layout.py`, are in
`doc/images/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 3.0 to 3.6 V pin supply |
| VOUT | output | 1.8 V core supply, to the pad and the off-chip capacitor |
| VSS | ground | |
| TRIM0 to TRIM3 | input | trim code in two's complement, 0000 is the mid code; driven from the core supply |

## Tools

The project needs GNU make, Python 3 with venv, pytest, NumPy, matplotlib and the klayout package,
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

`.ci/run` installs what the tests need, with the Python packages in a
virtual environment under `build/venv`, and calls `make test`. Longer runs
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
| `make mim-unit` | one stacked Cc unit extracted beside the kit's MIM model | `doc/design_notes.rst` |

## Bench times

Times are from the same CI run on 8 cores. Each run is one single-threaded
ngspice or Icarus process, except the flow, which runs its tools on two
threads; each time is taken from the file times of its run folder. The
regulator's spec check took 291 s of wall time and its three planted faults
188 s, and the whole of `.ci/run` 9 min 7 s of wall time and 40.8 min of CPU
time (37.8 user, 3.0 system), so a 2-core machine needs about 25 minutes.
The previous landing's run took 23 min 56 s and 131 CPU-minutes; most of the
saving comes from the merged pass fingers and from gear integration at a
1 µs largest step in the load, line, trim, mismatch and step decks (the
figures before and after are in the design notes).

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| startup | 34 | 893 | 106.4 |
| step | 9 | 220 | 26.9 |
| trim_logic | 1 | 164 | 164.4 |
| loop | 39 | 157 | 7.4 |
| brownout | 3 | 128 | 43.3 |
| mismatch | 30 | 86 | 3.3 |
| trim_flow | 1 | 71 | 71.4 |
| load | 9 | 71 | 9.1 |
| line | 9 | 60 | 8.1 |
| model | 3 | 59 | 21.1 |
| trim | 3 | 46 | 16.5 |
| line_step | 3 | 34 | 12.3 |
| psrr | 6 | 22 | 4.9 |
| vin_detector | 23 | 11 | 0.6 |
| reference_loop | 3 | 10 | 3.4 |
| reference_start | 3 | 8 | 2.8 |
| bias_loop | 3 | 7 | 2.5 |
| iq | 1 | 6 | 5.7 |
| trim_reset | 1 | 0 | 0.1 |

## Contents

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, among them `brownout`, the VIN detector and hold latch; `trim_divider.sch` is typed out by `trim_divider.tcl` |
| `spice/` | the two upper levels, `reference` and `bitreg`, in hand-written SPICE |
| `layout/` | `core.tcl`, the Magic script that draws error_amp, gate_buffer and pass_array; `extract.tcl` and `extracted_netlist.py`, which write the drawn cells' simulation netlists from Magic's extraction with the pass fingers merged |
| `model/` | `bitreg.va`, the Verilog-A model of the regulator |
| `rtl/` | `trim_search.sv`, the trim-search state machine |
| `flow/` | `trim_flow.tcl`, the OpenROAD flow script of the trim-search logic |
| `benches/` | ngspice testbenches, the shared operating-point check, the model's fitting bench with its block decks in `benches/model/`, the trim-search benches and the Python that computes their figures |
| `tests/` | tests of the measurement code and the netlist script, a test that every tap ring of the built layouts reaches its rail in metal, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `studies/` | configurations and benches of the runs kept out of CI (crossings, mismatch by group, datasheet curves, model column, model records, trim settling, one Cc unit against the kit's MIM model) |
| `doc/` | datasheet, porting note of the reference, design review, design notes, crossings, mismatch spread, model records, pictures and their generators |
