bitreg datasheet
================

bitreg is a low-dropout linear regulator that makes the 1.8 V core supply of
a SKY130 microcontroller from its 3.0 to 3.6 V pin supply. An op-amp-forced
bandgap sets a 1.224 V reference. A symmetrical OTA compares it with a tap of
a 16-tap feedback divider and drives, through an Rz-Cc network returned to
VIN, a PMOS source follower, which drives the gate of a 7,000 µm PMOS pass
array. The pass array only sources current. A VIN monitor (the brownout
cell) holds the loop through power-on: a detector of VIN sets a latch, which
clears only once VIN has been above its threshold for about 10 µs, the
reference's core current has settled and a replica of the OTA's input has
headroom. A short dip of VIN below the detector's threshold can release the
loop before the Rz-Cc node is restored. While held, a power-on block presets
the reference input of the OTA to the feedback level and the Rz-Cc node to a
replica of its operating point, and once released it soft-starts the
reference input. Four static
pins select the divider tap, and a small state machine in the core domain can
search for the trim code from an external comparison.

The design is built around the undershoot when the core wakes and its load
steps from 0.1 to 10 mA in 100 ns on 100 nF. The loop is fast enough in the
mid band (gm_ea·Rz of about 17 from fb to ea, from the ``model`` bench's fit
at tt) that this undershoot stays under 27 mV at every corner (extracted,
``step`` bench of the CI run).

::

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
rst_n          input      reset, active low, asserted at once and released
                          on the second clock edge after it rises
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
resistance and capacitance). The figures are from ``signoff run
signoff/bitreg.toml`` in the CI run of this landing (``.ci/run`` in a clean
clone on 2026-12-25), with error_amp, gate_buffer and pass_array simulated
from their own extracted netlists (capacitance only, pass fingers merged)
and the other cells as schematics. The reference's own rows and the
detector's thresholds simulate those cells alone. The logic's rows come from
Icarus and the OpenROAD flow.

The schematic column (``make schematic-column``, every cell as a schematic)
and the model column (``make model-column``) of the previous landing were not
made again for the brown-out monitor and the redrawn core, so they are not
shown. On the schematic the phase margin reads about 9° above the extracted
one, because the schematic's estimated wire loads cover only the routes
between cells and not the wiring inside the drawn cells. The model is
compared with the transistors under Model below.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 6 18 8

   * - Row
     - Limit
     - Extracted
     - Unit
     - Where
     - Status
   * - lowest VOUT at the mid trim code over 0.1 to 10 mA, untrimmed, no mismatch
     - at least 1.755
     - 1.7894
     - V
     - ss_cold temp=85
     - met
   * - highest VOUT at the mid trim code over 0.1 to 10 mA, untrimmed, no mismatch
     - at most 1.845
     - 1.8051
     - V
     - ff_hot temp=27
     - met
   * - VOUT at the lowest code, below the mid code
     - at least 4
     - 4.8987
     - %
     - ss_cold
     - met
   * - VOUT at the highest code, above the mid code
     - at least 4
     - 4.2847
     - %
     - ss_cold
     - met
   * - smallest step between adjacent codes, signed in code order
     - at least 0.3
     - 0.6023
     - %
     - ss_cold
     - met
   * - largest step between adjacent codes
     - at most 0.8
     - 0.61502
     - %
     - ff_hot
     - met
   * - 1 when every step raises VOUT
     - at least 1
     - 1
     - 
     - tt
     - met
   * - VOUT settled at 0.1 mA minus its minimum after the step, 100 nF
     - at most 50
     - 27.886
     - mV
     - ss_cold esr=0
     - met
   * - VOUT at 10 mA, 500 us after the wake-up step (five tail time constants)
     - at least 1.755, at most 1.845
     - 1.8004
     - V
     - tt
     - met
   * - VOUT at 10 mA, 500 us after the wake-up step (five tail time constants)
     - at least 1.755, at most 1.845
     - 1.793
     - V
     - ss_cold
     - met
   * - regulator loop, broken where every feedback path passes
     - at least 50
     - 57.042
     - deg
     - ff_hot cout=1u esr=0 iload=0.1m
     - met
   * - magnitude of the VOUT change over VIN from 3.0 to 3.6 V at 10 mA
     - at most 5
     - 0.43333
     - mV/V
     - ss_cold temp=85
     - met
   * - time from the start of the ramp after which VOUT stays within 1% of the deck's own operating point at the final supply and load
     - at most 100
     - 78.748
     - us
     - ss_cold cout=1u iload=10m
     - met
   * - highest VOUT during power-on
     - at most 2
     - 1.8132
     - V
     - ff_hot cout=1u iload=0.1m
     - met
   * - VIN current at no load, from a settled transient
     - at most 120
     - 105.72
     - uA
     - tt
     - met
   * - bandgap op-amp loop with the core as its load
     - at least 45
     - 62.487
     - deg
     - ff_hot
     - met
   * - time from the start of a 10 us VIN ramp until VREF stays within 1% of its final value
     - at most 50
     - 13.67
     - us
     - ss_cold
     - met
   * - supply rejection at 10 kHz and 10 mA
     - at least 40
     - 36.553
     - dB
     - ss_cold cout=1u
     - missed (stretch)
   * - untrimmed VOUT error from 1.800 V, mean and 3 sigma of the fixed-seed mismatch run
     - at least -3, at most 3
     - -2.5042
     - %
     - tt, 3sigma of 30 samples
     - met (stretch)
   * - magnitude of the model's undershoot error against the transistors at the same corner
     - at most 20
     - 3.92
     - %
     - ff_hot
     - met
   * - self-checking mixed-signal bench around the model
     - at most 0
     - 0
     - 
     - tt
     - met
   * - outputs that are unknown after reset in Icarus
     - at most 0
     - 0
     - 
     - tt
     - met
   * - detailed-route violations of the stock OpenROAD flow
     - at most 0
     - 0
     - 
     - tt
     - met
   * - worst setup slack at the slow Liberty corner with a 5% derate
     - at least 0
     - 797.32
     - ns
     - tt
     - met
   * - worst hold slack at the slow Liberty corner with a 5% derate
     - at least 0
     - 0.1256
     - ns
     - tt
     - met
   * - worst setup slack at the fast Liberty corner with a 5% derate
     - at least 0
     - 799.15
     - ns
     - tt
     - met
   * - worst hold slack at the fast Liberty corner with a 5% derate
     - at least 0
     - 0.1025
     - ns
     - tt
     - met
   * - highest hold level after VIN steps from 3.6 to 3.0 V in 1 us at 10 mA, well under the threshold of the switches it drives
     - at least -0.1, at most 0.4
     - 1.7869e-07
     - V
     - ss_cold
     - met
   * - clamp latch output at the end of power-on, 0 V once released
     - at least -0.1, at most 0.4
     - -4.0619e-05
     - V
     - tt cout=100n iload=10m
     - met
   * - 1 when the clamp comparator, not the backstop timer, releases the Rz-Cc clamp at power-on
     - at least 1
     - 1
     - 
     - tt cout=100n iload=0.1m
     - met
   * - regulator loop at 0 mA (divider current only), 1 uF, zero ESR
     - at least 50
     - 21.573
     - deg
     - ff_hot cout=1u esr=0 iload=0
     - missed (stretch)
   * - highest VOUT during power-on with a 1 ms ramp of VIN (100 nF, 0.1 mA)
     - at most 2
     - 1.808
     - V
     - ff_hot cout=100n iload=0.1m ramp=1m
     - met
   * - time from the start of a 1 ms ramp of VIN after which VOUT stays within 1% of its operating point, so at most 100 us after the ramp ends (100 nF, 0.1 mA)
     - at most 1100
     - 782.77
     - us
     - tt cout=100n iload=0.1m ramp=1m
     - met
   * - change of VOUT across the window over which the quiescent current is averaged
     - at least -0.5, at most 0.5
     - -2.7078e-07
     - mV
     - tt
     - met
   * - bias loop of the reference (vref over R4 into ibias_buf), broken at its output device's gate
     - at least 45
     - 87.385
     - deg
     - ff_hot
     - met
   * - time from the start of a 10 us VIN ramp until ibias_buf stays within 1% of its final value
     - at most 50
     - 37.463
     - us
     - ss_cold
     - met
   * - 1 when the clamp comparator releases the clamp, in every sample of the fixed-seed mismatch run
     - at least 1
     - 1
     - 
     - tt cout=1u iload=10m sample 1
     - met
   * - hold at the end of power-on, in every sample of the fixed-seed mismatch run
     - at least -0.1, at most 0.4
     - -1.9112e-06
     - V
     - tt cout=1u iload=10m sample 17
     - met
   * - power-on settling time, in every sample of the fixed-seed mismatch run
     - at most 100
     - 58.77
     - us
     - tt cout=1u iload=10m sample 11
     - met
   * - hold over VIN in the middle of a 20 us dip of VIN to 1.0 V (100 nF, 0.1 mA), near 1 once the detector has set the latch
     - at least 0.8
     - 1
     - 
     - ff_hot
     - met
   * - highest VOUT after VIN dips to 1.0 V for 20 us with 1 us edges and comes back (100 nF, 0.1 mA)
     - at most 2
     - 1.8492
     - V
     - ss_cold
     - met
   * - VOUT 300 us after that dip against its value before the dip
     - at least -1, at most 1
     - -0.27697
     - %
     - ss_cold
     - met
   * - VIN at which the detector sets hold on a slow fall, between the line step's 3.0 V and the reference's working point
     - at least 1.8, at most 2.7
     - 1.9854
     - V
     - ff_hot
     - met
   * - VIN at which the detector lets go of hold on a slow rise, under the lowest supply with margin
     - at most 2.9
     - 2.582
     - V
     - ss_cold
     - met
   * - rising minus falling threshold of the VIN detector
     - at least 0.1
     - 0.33514
     - V
     - ff_hot
     - met
   * - falling threshold of the VIN detector in every sample of the fixed-seed mismatch run
     - at least 1.8, at most 2.7
     - 2.0897
     - V
     - tt sample 9
     - met
   * - rising threshold of the VIN detector in every sample of the fixed-seed mismatch run
     - at most 2.9
     - 2.4672
     - V
     - tt sample 5
     - met
   * - undershoot of the Verilog-A model on the wake-up step (100 nF, ESR 0.3 ohm), with parameters fitted at the corner
     - at most 50
     - 26.91
     - mV
     - ss_cold
     - met
   * - model's largest VOUT excursion, sign included, against the transistors' when VIN steps from 3.6 to 3.0 V in 1 us at 10 mA (100 nF, ESR 0.1 ohm)
     - at most 20
     - 7.58
     - %
     - ff_hot
     - met
   * - known outputs after reset in Icarus that are not trim 0000 with done low
     - at most 0
     - 0
     - 
     - tt
     - met
   * - outputs of the routed netlist that are unknown after reset in Icarus, on the kit's cell models
     - at most 0
     - 0
     - 
     - tt
     - met
   * - known outputs of the routed netlist after reset that are not trim 0000 with done low
     - at most 0
     - 0
     - 
     - tt
     - met

Quiescent current, margins and drive
------------------------------------

The regulator draws 105.7 µA from VIN at no load at tt (the ``iq`` bench of
the CI run), of which 10 µA flow in the divider, about 55 µA in the follower
and about 5 µA in the VIN detector. The bench takes a checked operating point
and averages over 100 to 200 µs of a transient from it, and VOUT moves by
less than 1 µV over that window (the ``iq_settled`` row).

The loop keeps at least 57.0° of phase margin over 0.1 to 10 mA, both
capacitors and both ESR values at the three corners (``loop`` bench of the
CI run). At the crossing of fast devices with high passives (3.6 V, 85 °C,
10 mA, 100 nF, zero ESR) it has 47.4° (``signoff sim studies/crossings.toml
loop``), which is listed as open. At no load, with only the divider's 10 µA in the pass array, the
margin falls to 21 to 23° on 1 µF (the ``phase_margin_no_load`` stretch row),
because the crossover moves down toward the zero of the OTA. VOUT stays
stable there, but a load step from that state undershoots more, so light
load below 0.1 mA is left to the sleep mode.

The regulator has no current limit. With its gate pulled 1.5 V below VIN the
pass array delivers 68.7 mA at ss_cold and 158.6 mA at ff_hot (``signoff
run signoff/pass_array.toml`` in the CI run). The follower
can pull the gate lower still, so a short on VOUT draws more than these
figures.

Power-on and brown-out
---------------------

hold is the output of the brownout cell's latch. A detector sets the latch
whenever VIN falls below its falling threshold. The latch clears once VIN
has been above the rising threshold for about 10 µs, the reference's core
current has settled and a replica of the OTA's input device on vref has
headroom. While hold is asserted, pg is held at VIN, the soft-start node is
preset some 30 mV under fb and the Rz-Cc node is clamped to its replica
level. The clamp comparator and the backstop timer start when hold falls.
On a 10 µs ramp hold falls about 18 µs after the start of the ramp at tt.

=========================================  ===========  =====================
Figure (CI run)                            Worst        Corner
=========================================  ===========  =====================
detector falling threshold                 1.985 to     ff_hot, ss_cold
                                           2.232 V
detector rising threshold                  2.321 to     ff_hot, ss_cold
                                           2.582 V
detector hysteresis                        at least     ff_hot
                                           0.335 V
thresholds over 20 mismatch samples (tt)   2.090 to     falling, rising
                                           2.467 V
power-on settling, 10 µs ramp, within 1%   78.7 µs      ss_cold, 1 µF, 10 mA
power-on peak, 10 µs ramp                  1.813 V      ff_hot, 1 µF, 0.1 mA
power-on on a 1 ms ramp, settled           782.8 µs     tt, from the ramp's
                                                        start
power-on peak, 1 ms ramp                   1.808 V      ff_hot
VIN dip to 1.0 V for 20 µs, peak VOUT      1.849 V      ss_cold, 100 nF,
                                                        0.1 mA
VOUT 300 µs after that dip                 -0.28%       ss_cold
=========================================  ===========  =====================

The brown-out figures are of one case, not the deciding one: a dip to 1.0 V
with 1 µs edges from each corner's own supply, 100 nF and 0.1 mA at each
corner. A dip of VIN to 2.0 V for 2 µs from a 3.3 V supply at ss_cold, with
100 nF and 0.1 mA, takes VOUT above 2.0 V and leaves it more than 1% below
its level before the dip 300 µs after VIN is back. That dip is not among the
project's benches, and other depths, durations, capacitors and loads have not
been run.

When VIN falls below VOUT, the output capacitor discharges into VIN through
the drain junctions of the pass array, whose n-well is on VIN. With VIN
falling from the corner supply to 0 V in 10 µs, 1 µF charged and 0.1 mA of
load, the peak current returned into VIN is 43.7 mA at ss_cold, 77.5 mA at
tt and 119 mA at ff_hot (``signoff sim signoff/bitreg.toml reverse`` on the
landing's code, drawn cells extracted). VOUT is down to 0.08 to 0.67 V
140 µs later. A p+ ring on VSS around the array collects what the junctions
inject into the substrate.

Area
----

============================  =============  ====================================
Block                         Area (µm²)     Source
============================  =============  ====================================
error_amp, with Cc (251 pF)   73,283         drawn, ``error_amp.area_um2``
gate_buffer                   1,137          drawn, ``gate_buffer.area_um2``
pass_array, with its rings    8,053          drawn, ``pass_array.area_um2``
brownout                      5,000          estimated, its resistors and stack
reference                     14,000         estimated from the device areas
trim_divider                  4,000          estimated
power_on                      6,000          estimated, most of it its two stacks
trim search (103 cells)       3,700          footprint of the placed block, sky130hd flow
total                         about 115,000
============================  =============  ====================================

The drawn cells' areas are the ``CELL.area_um2`` figures of the CI run. The
other analog cells are not drawn, and their areas are estimates from their
devices, so the total is an estimate: about 0.115 mm² with the trim search
and 0.111 mm² without it, against the plan's 0.1 mm². The overrun is listed
as open in ``signoff/pending``.

Trim
----

The divider's 16 taps move VOUT in steps of 0.59 to 0.62%, and the end
codes reach at least 4.89% below and 4.28% above the mid code at every
corner (extracted, ``trim`` bench).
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
   8.2 ms after the start edge (``trim_logic`` bench of the CI run, logic
   around the model).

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
                                            search is dropped, and the logic
                                            leaves reset two clock edges
                                            after rst_n rises
normal search                               the code nearest the target,
                                            done 1, held until reset or the
                                            next start edge
target above the trim range                 0111, done 1
target below the trim range                 1000, done 1
``above`` changes during a wait             ignored; only the value
                                            synchronised at the last cycle of
                                            the wait counts, so it must be
                                            stable for two cycles before the
                                            wait ends
start held high after done                  no new search
start edge during a search                  ignored
==========================================  ==================================

The logic is checked by three sign-off benches. ``trim_logic`` runs the
search in Icarus (ngspice's d_cosim) around the Verilog-A model fitted at tt,
for untrimmed offsets of -4.0, -1.7, +0.2, +2.6 and +4.6%, both capacitors
and both load ends, and for targets 6.5% beyond each end of the range.
``trim_reset`` resets the logic at power-up, in the middle of a search and
after a search with unknown inputs, and once with the release 10 ps after a
clock edge, and counts unknown and wrong outputs. The flow bench runs the
same test on the routed netlist with the kit's cell models (unit delay),
where unknown inputs reach the state registers as they would not on the RTL;
there each phase of unknown inputs is followed by a reset with known inputs.
``trim_flow`` takes it through the stock OpenROAD flow for sky130hd and
times it at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate.

======================================  ==========  ============================
Check (CI run)                          Result      Limit
======================================  ==========  ============================
trim_logic, cases off the nearest code  0 of 22     0
trim_reset, unknown outputs             0           0
trim_reset, wrong reset outputs         0           0 (a row of the project's)
routed netlist, unknown outputs         0           0 (a row of the project's)
routed netlist, wrong reset outputs     0           0 (a row of the project's)
trim_flow, route violations             0           0
setup slack, ss_n40C_1v60, 5% derate    797.32      at least 0 ns
hold slack, ss_n40C_1v60, 5% derate     0.126       at least 0 ns
setup slack, ff_n40C_1v95, 5% derate    799.15      at least 0 ns
hold slack, ff_n40C_1v95, 5% derate     0.103       at least 0 ns
======================================  ==========  ============================

The logic synthesises to 103 sky130_fd_sc_hd cells (1,160 µm² of cells,
``trim_flow`` of the CI run) and is placed at 37% utilisation (1,364 µm² of
design area), so its footprint is a block of about 3,700 µm². It is constrained with its 1 MHz clock, so the setup slack is most of
the 1,000 ns period.

Model
-----

``model/bitreg.va`` is a Verilog-A model of the whole regulator, compiled by
OpenVAF. It has the same pins as the transistor netlist and reads the trim
pins. Its parts are:

- reference: VREF times a smooth step of VIN at ``vin_on``, through one pole
  ``tau_ref``. VREF moves with the supply by ``vref_vin``·(VIN −
  ``vin_fit``), where ``vin_fit`` is the supply of the fit, and by a kick
  τ·s/(1 + s·``tau_vref_pole``) of VIN, with τ = ``tau_vref_fall`` while
  VIN falls and ``tau_vref_rise`` while it rises (both negative, so VREF
  moves against the supply edge);
- soft start: one pole ``tau_ss`` from VREF to ss, with a share ``ss_vin``
  of a VIN step that reaches ss at once;
- OTA: ``isat·tanh(gm·v/isat)`` of the input difference after one pole
  ``f_ea``, with the sink and source currents fading as ea nears ground
  (``ea_low``) or VIN (``ea_high``). The output conductance is split into
  ``go_vss`` to VSS and ``go_vin`` to VIN, which balance at ea = ``ea_mid``
  with VIN at ``vin_fit``, and the capacitance at ea into ``cea_vss`` and
  ``cea_vin``. Rz is in series with Cc to VIN;
- follower: a bias source from VIN (``ibias_sf`` and ``go_sf``), and a
  pull-down with the interpolated weak-to-strong inversion law
  ``ispec·ln²(1 + exp((vd − vt)/(2nφt)))`` of the drive vd = V(pg) − V(ea)
  + ``sigma_sf``·(V(pg) − ``pg_fit``), where ``sigma_sf`` stands for its
  drain conductance. The pass gate has ``cpg_vin`` to VIN and ``cpg_vss`` to
  VSS;
- pass array: the same law from VIN to VOUT with channel-length modulation,
  sourcing only;
- divider: VOUT/fb = ``ratio·(1 + step·code)`` and a resistance ``rdiv``.

The VSS parts of the OTA's conductance and capacitance are negative at every
corner, because the current that the OTA sinks from ea falls by about 25 nA
for each volt that VIN, ea and pg rise together. Only their sums with the VIN parts, which
ea sees with VIN held, must be positive.

The ``model`` bench of the sign-off fits every parameter but the trim pins'
threshold at the corner from block simulations (``benches/model_fit.py``):

- The opened core, with ea, pg and VOUT held by sources, gives the OTA's
  transfer, output range and transconductance pole, and the follower's and
  the pass array's current laws. Its admittances with ea, pg and VIN driven
  in turn are combined so that pg follows ea through the follower as built.
  From them come Rz, Cc, the conductances and capacitances of ea to VIN and
  VSS, the follower's drain conductance and the capacitances at the pass
  gate. C at ea is taken between 1 and 3 MHz, around the ea pole.
- The reference, loaded by the opened core, gives VREF and the bias currents
  at the operating point, and the slope and pole of VREF against VIN from an
  AC run. The reference alone, with VIN stepping 0.6 V down and back up in
  1 µs, gives the kick on each edge as the area of VREF's excursion over the
  step. The kick is taken from this transient because at 0.6 V/µs it
  is up to 19% smaller on a falling edge than the AC run gives (at ss_cold).
- The power-on block gives the soft start after hold and, with VREF held,
  the share of VIN that reaches ss. The divider gives its ratios, and the
  reference's start-up its delay.

The bench then runs the model and the transistors on the wake-up step, on
the line step (VIN from 3.6 to 3.0 V in 1 µs at 10 mA, 100 nF, 0.1 Ω ESR)
and in an AC run of the supply rejection at 10 mA (100 nF, 0.1 Ω ESR), and
compares them. The transistor runs start from a checked operating point.

=======================================  =======  =======  =======
Parameter or figure                      tt       ss_cold  ff_hot
=======================================  =======  =======  =======
OTA transconductance (µS)                72.04    49.83    98.07
OTA saturated current (µA)               7.23     4.03     11.68
OTA transconductance pole (MHz)          8.16     6.73     9.67
Rz (kΩ)                                  234.9    251.3    214.1
Cc (pF)                                  261.7    292.6    232.4
C at ea, pg following (fF)               87.8     89.4     88.1
C from ea to VIN (fF)                    100.7    99.1     102.1
OTA conductance to VSS (nS)              -24.4    -29.6    -23.2
OTA conductance to VIN (nS)              42.7     53.8     47.3
follower bias (µA)                       54.9     38.3     74.0
follower transconductance (mS)           0.730    0.670    0.823
follower gain                            0.977    0.978    0.973
follower drain term ``sigma_sf``         0.0198   0.0186   0.0214
capacitance at the pass gate (pF)        7.50     7.30     7.69
of which to VIN (pF)                     5.55     5.39     5.69
pass array threshold (V)                 0.972    1.124    0.834
pass array slope factor                  1.79     1.80     1.79
VREF (V)                                 1.224    1.219    1.226
VREF against VIN (mV/V)                  0.273    0.251    0.327
kick, AC run (ns)                        -161     -247     -109
kick, falling VIN (ns)                   -148     -199     -108
kick, rising VIN (ns)                    -170     -270     -116
kick pole (ns)                           550      724      427
share of VIN on ss (%)                   0.189    0.184    0.200
undershoot, model (mV)                   23.33    26.98    21.36
undershoot, transistors (mV)             24.24    27.87    22.19
undershoot error (%)                     3.75     3.19     3.74
line-step rise, model (mV)               10.15    11.32    8.91
line-step rise, transistors (mV)         10.57    11.60    9.61
dip after the rise, model (mV)           0.86     0.89     0.89
dip after the rise, transistors (mV)     1.19     1.38     1.17
line-step error (%)                      3.97     2.41     7.28
rejection at 100 Hz, model (dB)          82.1     66.6     76.5
rejection at 100 Hz, transistors (dB)    91.4     75.4     76.0
rejection at 10 kHz, model (dB)          39.9     36.7     43.0
rejection at 10 kHz, transistors (dB)    40.2     36.7     43.6
rejection at 1 MHz, model (dB)           40.9     40.1     41.0
rejection at 1 MHz, transistors (dB)     33.7     33.2     34.1
=======================================  =======  =======  =======

The figures are from ``signoff sim signoff/bitreg.toml model --corner C``,
one run at each corner, fitted on the extracted drawn cells. The
undershoots are on the wake-up step with 100 nF, 0.3 Ω ESR and 1 nH. The
line-step error is that of the largest excursion, sign included, and is
held to 20% by the project's own row ``model_line_step``.

C at ea with pg following is 88 to 89 fF at every corner, over the 80 fF
budget of the design, so the ea pole 1/(2π·Rz·C) is 7.1 MHz at ss_cold. With
pg held by a source the follower's gate-source capacitance would count as
well and give about 150 fF. The model's line-step rise is within 7.3% of the
transistors' and its rejection at 10 kHz within 0.7 dB at every corner. It
does not follow the reference's resonance near 1 MHz, so its rejection there
is about 7 dB higher than the transistors'. At 100 Hz the rejection is the
difference of two terms of about 0.3 mV/V at the OTA's input (VREF's slope
and the OTA's output current against VIN), so a small error in either moves
it by up to 9 dB. After the rise the model dips 0.9 mV where the transistors
dip 1.2 to 1.4 mV.

Longer records on the model (load-step trains at 1 and 10 kHz and line
steps) are in ``doc/model_records.rst``.

Curves
------

The curves are from ``make datasheet-plots`` (``doc/plot_datasheet.py``),
with error_amp, gate_buffer and pass_array extracted and the other cells as
schematics, except the last, which is noted below it; each picture names
its run.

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

A 10 kHz load-step train at tt, the model fitted on the extracted cells
against the transistors with the drawn cells extracted (``make
model-records``, which runs ``doc/plot_datasheet.py model_train``).

Layout
------

error_amp, gate_buffer and pass_array are drawn by ``layout/core.tcl`` in
Magic and pass KLayout's and Magic's DRC and netgen's LVS (CI run). The OTA's
input pair is common-centroid with dummies, its NMOS mirrors are
interdigitated under the input pair's columns with trunks in the middle,
every tap ring is dropped to its rail in metal, and Cc is one stacked MIM
tile of 69 units of 30 µm (3.78 fF/µm² on the plates). The pass fingers
share a gate bus fed from both ends, inside an n-well ring contacted on all
sides and a p+ ring on its own vss port.

.. image:: images/error_amp.png

error_amp (73,283 µm²).

.. image:: images/gate_buffer.png

gate_buffer (1,137 µm²).

.. image:: images/pass_array.png

pass_array (8,053 µm²).
