Porting the bandgap reference
=============================

The reference is the op-amp-forced bandgap of *Design and Simulation of
Building Blocks of a Low-Dropout Voltage Regulator*, section 4.1 (Improved
Bandgap Reference Voltage). The amplifier forces I1·R1 = I2·R2 across a pnp
pair of unequal emitter area, so that

    V_REF = V_EB1 + (R2/R3)·V_T·ln(8·R2/R1)

with R1 = R2, which makes the two branch currents equal and proportional to
absolute temperature. This page records what was changed for SKY130 and why.

Cells
-----

=================  ===================================================  ============================================
Cell               Ports                                                Contents
=================  ===================================================  ============================================
reference          vin vss vref ibias_ea ibias_buf hold                 the three cells below (``spice/reference.spice``)
bandgap_core       vref na nb vss                                       Q1, Q2 (8 units), R1, R2, R3, feed-forward CF
bandgap_opamp      vin vss inp inn vref ibias_ea ibias_buf sense        two-stage amplifier, output stage, bias copies
bandgap_startup    vin vss sense kick hold                              kick into vref, hold comparator with hysteresis
=================  ===================================================  ============================================

In ``reference`` the amplifier's inp is na and inn is nb, sense runs from the
amplifier to the start-up, and kick is tied to vref.

Changes from the paper
----------------------

Transistor pair
   The paper's 10:1 pair is replaced by an 8:1 pair of the kit's
   pnp_05v5_W3p40L3p40, because an 8:1 ratio fills a 3×3 array with Q1 at the
   centre and the eight Q2 units around it (common centroid). Every unit is its
   own instance, since copies made with m share one mismatch draw. The grid
   position is written beside each unit in the schematic.

Resistor ratio
   The paper's R2/R3 = 10.2 belongs to its 10:1 pair and an assumed V_BE of
   0.65 V. With 8:1 and the kit's pnp at 2 µA per branch (V_EB1 = 0.70 V at 27
   °C), the zero-TC point was found in simulation from −40 to 85 °C at R2/R3 =
   9.7. R1 and R2 are res_xhigh_po strips of W = 2.85 µm and L = 385 µm (about
   276 kΩ). R3 is two strips of the same width and L = 79.4 µm in parallel
   (about 28 kΩ, 450 µm²), so the ratio is set by length alone and holds over
   the resistor's process corners.

Supply devices
   Every device with a terminal on vin is a g5v0d10v5 transistor, because vin
   reaches 3.6 V. The paper's amplifier is ideal. Here it is a two-stage
   amplifier with a PMOS input pair (1,200 µm² per device, because its offset
   reaches V_REF multiplied by 1 + R2/R3 ≈ 11), an NMOS second stage and a PMOS
   mirror on vin whose output device feeds the core. The output gate is
   referred to vin, which gives the line rejection.

Start-up and hold
   The paper's circuit has no start-up. The amplifier takes half of its tail
   current from vref through a 0.5 MΩ resistor into a wide NMOS diode, so it
   runs as soon as vref is lifted. The other half is a copy of the core
   current. The start-up drives about 1.5 µA into vref through a 1.5 MΩ
   resistor until the sensed core current passes about 30% of nominal, then
   turns its switch off with the gate at vin. The kick current must stay well
   under the core's own current, or the amplifier balances with its output
   stage off and the kick never releases. This was seen with 0.75 MΩ at ss, 3.6
   V and −40 °C, in a schematic run of the reference alone. Hold is high while
   the sensed current is low. A second comparator on the full sense voltage
   keeps hold released down to half the release current, and 5 pF from the
   comparator node to vin delays a re-assertion and holds the release back a
   few µs, until the bias outputs flow.

Compensation
   A dominant pole of 1 pF sits on the first-stage output. A 0.5 pF capacitor
   across R2 speeds up the negative feedback path through nb, which carries the
   capacitance of the eight Q2 units. Without it the phase margin was 45°
   (reference_loop run directly in ngspice, schematic). A series zero resistor
   was tried and dropped, because the capacitor's node had no DC path and
   ngspice found false operating points in the resistor.

Bias outputs
   ibias_ea is a copy of the core current (PTAT), sunk from the error
   amplifier's diode. ibias_buf is vref/R4 from a local loop (an NMOS-input
   amplifier driving a source follower over R4 = 245 kΩ), sunk from the gate
   buffer's diode. It is flat in simulation, where a copy of the core current
   would fall by 22% from 27 to −40 °C.

Temperature coefficient of res_xhigh_po
---------------------------------------

The kit's model gives the resistor body tc1 = −1.47·10⁻³ − 5·10⁻⁷·R_sheet
= −2.47·10⁻³/K and tc2 = 2.7·10⁻⁶/K² (tnom 25 °C, R_sheet 2000 Ω), but ngspice
does not apply them, so every simulation runs with a constant resistance. The
heads (tc1 = −4.3·10⁻⁴/K) carry 0.3% of R3 and are left out here.

The ratios R2/R1 and R2/R3 cancel the coefficient, because all three strips are
the same material and width at the same temperature. The branch current
V_T·ln 8/R3 does not. Relative to 27 °C it is multiplied by
k = R(27 °C)/R(T), and V_EB1 moves by V_T·ln k:

=========  =========  =======  ==============  ====================  ============
T (°C)     R/R(25)    k        ΔV_EB1 (mV)     core current, real    vref/R4
=========  =========  =======  ==============  ====================  ============
−40        1.172      0.849    −3.3            0.66 of 27 °C value   0.85
27         0.995      1.000    0               1                     1
85         0.862      1.155    +4.4            1.38                  1.16
=========  =========  =======  ==============  ====================  ============

On silicon the simulated curve is therefore tilted by about +0.062 mV/K, and
V_REF spans about 7.7 mV over −40 to 85 °C instead of the simulated 2.5 mV
(0.6% against 0.2%). The ratio is left at the simulated optimum, so that every
bench sees the zero-TC point. Recentring for the real coefficient would take
R2/R3 ≈ 9.35 (L of R3 ≈ 82 µm) and lower V_REF at 27 °C by about 19 mV, which
the trim covers. The same coefficient makes ibias_buf fall by about 15% at
−40 °C on silicon, which the simulations cannot show.

Results
-------

All figures are from the schematic, with ``signoff sim signoff/bitreg.toml
BENCH --corner CORNER``. The loop is broken at vref, between the output stage
and the core, by Middlebrook's double injection, which keeps the operating
point. The line figure comes from vin held at 3.0 V and then at 3.6 V in a
transient, because a DC sweep can jump to a false state of the poly resistors.

======================  ========  =========  =========  ========
Figure                  tt        ss_cold    ff_hot     Limit
======================  ========  =========  =========  ========
pm_deg                  61.2      63.8       58.1       ≥ 45
gm_db                   9.8       9.4        10.6
ugf_hz                  621 k     575 k      658 k
dc_gain_db              75.7      82.2       70.5
vref_v                  1.2241    1.2223     1.2218
vref_line_mv_per_v      0.27      0.25       0.32       0.7 (budget)
settle_us               18.2      28.8       13.5       ≤ 50
hold_release_us         18.2      29.0       13.1
======================  ========  =========  =========  ========

Runs: reference_loop and reference_start at each corner; hold_release_us is
from the CI run after the comparator capacitor was raised to 5 pF. The start-up misses
its 20 µs budget at ss_cold, while meeting the specification's 50 µs. At the
release of hold the sense voltage stands at 83% (tt), 94% (ss) and 75% (ff) of
its final value in direct ngspice runs of reference_start (schematic), so the
10% window is met at the cold corner only. At tt the sense node ends at 3.16 V
on a 3.3 V supply, so its copy device leaves saturation near the nominal
current. The reference draws 22.4 µA from vin at tt, 18.8 µA at ss_cold and
25.9 µA at ff_hot, including the 7 µA sunk from the two consumers (operating
point of reference_start, schematic).

A vin step from 3.6 to 3.0 V in 1 µs, with 10 mA drawn from vin, was run on the
reference alone at tt, ss and ff (3.6 V, 27, −40 and 85 °C) outside the
benches. Hold stayed released (peak below 3 mV), and vref moved by −16 mV and
+100 mV for a few µs, mostly through the gate-to-well capacitance of the input
pair, whose n-well is tied to vin. Tying the well to the tail node cut this to
−6 and +2.7 mV but slowed the start-up from 18 to 26 µs at tt and from 24 to
36 µs at ss, −40 °C (direct ngspice runs, schematic), so it was not adopted.
