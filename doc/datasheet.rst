bitreg datasheet
================

bitreg is a low-dropout linear regulator that makes the 1.8 V core supply of
a SKY130 microcontroller from its 3.0 to 3.6 V pin supply. An op-amp-forced
bandgap sets a 1.224 V reference. A symmetrical OTA compares it with a tap of
a 16-tap feedback divider and drives, through an Rz-Cc network returned to
VIN, a PMOS source follower, which drives the gate of a 7,000 µm PMOS pass
array. The pass array only sources current. A power-on block holds the loop
until the reference has settled, soft-starts the reference input of the OTA
and presets the Rz-Cc node to a replica of its operating point. Four static
pins select the divider tap, and a small state machine in the core domain can
search for the trim code from an external comparison.

The design is built around the undershoot when the core wakes and its load
steps from 0.1 to 10 mA in 100 ns on 100 nF. The loop is fast enough in the
mid band (about 20 times gain from fb to the pass gate) that this undershoot
stays under 27 mV at every corner.

::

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

Pins
----

=============  =========  =====================================================
Pin            Direction  Function
=============  =========  =====================================================
VIN            supply     3.0 to 3.6 V pin supply
VOUT           output     1.8 V core supply, to the pad and the off-chip capacitor
VSS            ground
TRIM0..TRIM3   input      trim code, two's complement, 0000 is the mid code;
                          driven from the core supply, no DC current
=============  =========  =====================================================

The trim search (``rtl/trim_search.sv``) is synthesised with the core logic
and runs from VOUT.

=============  =========  =====================================================
Port           Direction  Function
=============  =========  =====================================================
clk            input      core clock, 1 MHz
rst_n          input      asynchronous reset, active low
start          input      a rising edge starts a search (synchronised)
above          input      1 when VOUT is above the comparison threshold
                          (asynchronous, synchronised by two flip-flops)
trim[3:0]      output     to TRIM3..TRIM0
done           output     high when a search has finished, until reset or
                          the next start
=============  =========  =====================================================

Operating conditions
--------------------

=================================  =========================================
Condition                          Range
=================================  =========================================
VIN                                3.0 to 3.6 V
junction temperature               -40 to 85 °C
output capacitor                   100 nF to 1 µF, ESR 0 to 0.3 Ω
bond wire to the capacitor         1 nH
load current                       0.1 to 10 mA for the limits below
TRIM high level                    VOUT (read as 1 above half of it)
=================================  =========================================

Electrical characteristics
--------------------------

Each figure is the worst over the tt, ss_cold and ff_hot corners of the
sign-off limits and the row's own conditions. The corners are tt (3.3 V,
27 °C, typical devices and passives), ss_cold (3.0 V, -40 °C, slow devices,
high resistance and capacitance) and ff_hot (3.6 V, 85 °C, fast devices, low
resistance and capacitance). The columns come from these runs:

- Extracted: ``signoff run signoff/bitreg.toml`` in the CI run of the
  landing (``.ci/run`` in a clean clone), with error_amp, gate_buffer and
  pass_array extracted from their layouts (capacitance only) and the other
  cells as schematics.
- Schematic: ``make schematic-column``, every cell as a schematic.
- Model: ``make model-column``, the Verilog-A model with its parameters
  fitted at each corner from block simulations of the extracted cells
  (``studies/model_column.py``). The model has no power-on sequence, no
  supply dependence of its reference and no bias currents, so it gives no
  figure for those rows. It is fitted at the corner's own temperature, so
  the VOUT rows that sweep temperature have a model figure at that
  temperature only.

RESULTS_TABLE

Quiescent current, margins and drive
------------------------------------

The regulator draws 102 µA from VIN at no load at tt (extracted, the ``iq``
bench of the CI run), of which 10 µA flow in the divider and about 55 µA in
the follower.

The loop keeps at least 55.9° of phase margin over 0.1 to 10 mA, both
capacitors and both ESR values at the three corners (extracted, ``loop``
bench). At no load, with only the divider's 10 µA in the pass array, the
margin falls to 21 to 23° on 1 µF (the ``phase_margin_no_load`` stretch row),
because the crossover moves down toward the zero of the OTA. VOUT stays
stable there, but a load step from that state undershoots more, so light
load below 0.1 mA is left to the sleep mode.

The regulator has no current limit. With its gate pulled 1.5 V below VIN the
pass array delivers 68.5 mA at ss_cold, 112.9 mA at tt and 158.8 mA at
ff_hot (extracted, ``signoff run signoff/pass_array.toml``), which is the
current a short on VOUT can draw before the follower runs out of range.

Area
----

==========================  ===========  ====================================
Block                       Area (µm²)   Source
==========================  ===========  ====================================
error_amp, with Cc (247 pF) 96,690       drawn, ``error_amp.area_um2``
gate_buffer                 1,137        drawn, ``gate_buffer.area_um2``
pass_array                  6,737        drawn, ``pass_array.area_um2``
reference                   14,000       estimated from the device areas
trim_divider                4,000        estimated
power_on                    6,000        estimated, most of it its two stacks
trim search (104 cells)     1,102        synthesised cell area, sky130hd
total                       about 130,000
==========================  ===========  ====================================

The drawn cells' areas are the ``CELL.area_um2`` figures of the CI run. The
other analog cells are not drawn, and their areas are estimates from their
devices, so the total is an estimate. It exceeds the 0.1 mm² of the plan,
and the overrun is listed as open in ``signoff/pending``.

Trim
----

The divider's 16 taps move VOUT in steps of 0.59 to 0.62% from 4.89% below
to 4.28% above the mid code, at every corner (extracted, ``trim`` bench).
The codes at tt and 10 mA, from the ``trim`` plot of
``make datasheet-plots`` (extracted):

======  =====  ========  =============
TRIM    Code   VOUT (V)  From 0000 (%)
======  =====  ========  =============
1000    -8     1.7118    -4.92
1001    -7     1.7228    -4.30
1010    -6     1.7339    -3.69
1011    -5     1.7450    -3.07
1100    -4     1.7560    -2.46
1101    -3     1.7671    -1.84
1110    -2     1.7782    -1.23
1111    -1     1.7892    -0.61
0000    0      1.8003    +0.00
0001    1      1.8114    +0.61
0010    2      1.8224    +1.23
0011    3      1.8335    +1.84
0100    4      1.8445    +2.46
0101    5      1.8555    +3.07
0110    6      1.8666    +3.68
0111    7      1.8776    +4.29
======  =====  ========  =============

Trim search
-----------

The search walks the code by successive approximation, most significant bit
first, on the offset-binary form of the code (offset binary 1000 is trim
0000). A tester sets the comparator threshold half a trim step above the
wanted VOUT and feeds its output to ``above``. The sequence is:

1. A rising edge on ``start`` is seen after two or three clock cycles. The
   first trial is the mid code 0000, and ``done`` goes low.
2. Each bit waits ``WAIT_CYCLES`` cycles (2,048, so 2.048 ms at 1 MHz) and
   then samples ``above`` through its synchroniser. When ``above`` is 1 the
   trial step is taken back. The next trial adds the next lower step (±4,
   ±2, ±1 codes from the mid code).
3. After the fourth bit the code stays on ``trim`` and ``done`` rises, about
   6.15 ms after the start edge.

The wait covers the slowest move the search makes. A move down at 0.1 mA and
1 µF is slow because the pass array only sources current and VOUT drains
through the divider and the load. A move of 8 codes down settles within a
quarter step in 1.30 ms at tt, 1.48 ms at ss_cold and 1.16 ms at ff_hot
on the model (1.27, 1.45 and 1.12 ms on the transistors, ``make
trim-settle``), so a move of 4 codes (the largest that the
search makes after its first trial) and a move back to the mid code from any
earlier result both finish within the wait.

==========================================  ==================================
Situation                                   End state
==========================================  ==================================
rst_n low                                   trim 0000, done 0 at once; the
                                            search is dropped
normal search                               the code nearest the target,
                                            done 1, held until reset or the
                                            next start edge
target above the trim range                 0111, done 1
target below the trim range                 1000, done 1
``above`` changes during a wait             ignored; only the value
                                            synchronised at the last cycle of
                                            the wait counts, so it must be
                                            stable for two cycles before it
start held high after done                  no new search
start edge during a search                  ignored
==========================================  ==================================

The logic is checked by three sign-off benches. ``trim_logic`` runs the
search in Icarus (ngspice's d_cosim) around the Verilog-A model fitted at tt,
for untrimmed offsets of -4.0, -1.7, +0.2, +2.6 and +4.6%, both capacitors
and both load ends, and for targets 6.5% beyond each end of the range.
``trim_reset`` resets the logic at power-up, in the middle of a search and
after a search with unknown inputs, and counts unknown and wrong outputs.
``trim_flow`` takes it through the stock OpenROAD flow for sky130hd and
times it at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate.

LOGIC_TABLE

Model
-----

``model/bitreg.va`` is a Verilog-A model of the whole regulator, compiled by
OpenVAF. It has the same pins as the transistor netlist and reads the trim
pins. Its equations are:

- reference: VREF times a smooth step of VIN at ``vin_on``, through one pole
  ``tau_ref``, then the soft start ``tau_ss``;
- OTA: ``isat·tanh(gm·v/isat)`` of the input difference after one pole
  ``f_ea``, with the sink and source currents fading as ea nears ground
  (``ea_low``) or VIN (``ea_high``), an output conductance about its
  balance level, ``cea`` at ea, and Rz in series with Cc to VIN;
- follower: a bias source from VIN, and a pull-down with the interpolated
  weak-to-strong inversion law ``ispec·ln²(1 + exp((vsg - vt)/(2nφt)))``,
  with ``cpg`` at the pass gate;
- pass array: the same law from VIN to VOUT with channel-length modulation,
  sourcing only;
- divider: VOUT/fb = ``ratio·(1 + step·code)`` and a resistance ``rdiv``.

The ``model`` bench of the sign-off fits every parameter at the corner
from block simulations (``benches/model_fit.py``): the opened core with ea and
pg held by sources gives the OTA's transfer, output range, admittance
(Rz, Cc, C at ea) and transconductance pole, the follower's and the pass
array's current laws and the capacitance at the pass gate; the divider gives
its ratios; the reference's start-up gives its delay. It then runs the model
and the transistors on the wake-up step and compares the undershoots.

MODEL_TABLE

Longer records on the model (load-step trains at 1 and 10 kHz and line
steps) are in ``doc/model_records.rst``.

Curves
------

All curves are from ``make datasheet-plots`` (``doc/plot_datasheet.py``),
with error_amp, gate_buffer and pass_array extracted and the other cells as
schematics; each picture names its run.

.. image:: images/wakeup_step.png

Wake-up step at the three corners (100 nF, 0.3 Ω ESR).

.. image:: images/power_on.png

Power-on at tt with both capacitors.

.. image:: images/loop_gain.png

Loop gain and phase at tt over load.

.. image:: images/trim.png

VOUT against the trim code.

.. image:: images/regulation.png

Line and load regulation.

.. image:: images/model_train.png

A 10 kHz load-step train at tt, model against transistors.

Layout
------

error_amp, gate_buffer and pass_array are drawn by ``layout/core.tcl`` in
Magic and pass KLayout's and Magic's DRC and netgen's LVS (CI run). The OTA's
input pair is common-centroid with dummies, its NMOS mirrors are
interdigitated, and Cc is a stacked MIM array split on both sides of the
amplifier. The pass fingers share a gate bus fed from both ends.

.. image:: images/error_amp.png

error_amp (96,690 µm²).

.. image:: images/gate_buffer.png

gate_buffer (1,137 µm²).

.. image:: images/pass_array.png

pass_array (6,737 µm²).
