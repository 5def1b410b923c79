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
reference          vin vss vref ibias_ea ibias_buf hold vamp oa oagate  the three cells below (``spice/reference.spice``)
bandgap_core       vref na nb vss                                       Q1, Q2 (8 units), R1, R2, R3, feed-forward CF
bandgap_opamp      vin vss inp inn vref ibias_ea ibias_buf sense nb1    two-stage amplifier, output stage, bias copies,
                   oa oagate g                                          bias loop
bandgap_startup    vin vss sense kick hold bias_kick na nb g            kicks into vref and the bias diode, hold
                                                                        released on settling
=================  ===================================================  ============================================

In ``reference`` the amplifier's inp is na and inn is nb, sense runs from the
amplifier to the start-up, kick is tied to vref and bias_kick to the
amplifier's bias diode nb1. vamp and oagate open the core loop and the bias
loop for their benches, and every other user ties them to vref and oa.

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
   current from vref through a 0.5 MΩ resistor into a wide NMOS diode, and
   the other half from a copy of the core current. The start-up drives about
   1.5 µA into vref, and as much into that bias diode, each through its own
   1.5 MΩ resistor and switch, until the sensed core current passes its
   threshold, then turns both switches off with their gates at vin. The
   second kick is needed at −40 °C, where vref at its kick level leaves the
   vref-derived bias no headroom over the NMOS threshold. The kick into vref
   must stay well under the core's own current, or the amplifier balances
   with its output stage off and the kick never releases. This was seen with
   0.75 MΩ at ss, 3.6 V and −40 °C, in a schematic run of the reference alone.

   Hold is released on settling. A PMOS comparator on na and nb, with a 14 to
   12 µm pair, reads balanced while na − nb is under about 5 mV. Since
   na − nb = V_T·ln 8·(1 − I/I_nom) with R1 = R2, that is the core current
   within about 10% of its nominal value at every temperature, whatever the
   nominal value is. It must agree with a floor on the sensed current, which
   stands at 36 to 62% of nominal over the corners and keeps zero against zero
   from reading as balanced. Once released, hold returns only when the sensed
   current falls about 20% under the floor, and 5 pF from the comparator node
   to vin delays a re-assertion.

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
   amplifier driving a source follower over R4 = 245 kΩ at 27 °C), sunk from
   the gate buffer's diode. With the resistor's coefficient in place it reads
   5.05 µA at tt, 3.90 µA at ss_cold and 6.37 µA at ff_hot (``bias_loop``,
   schematic), against the core copy's fall of about 40% from tt to ss_cold.

Temperature coefficient of res_xhigh_po
---------------------------------------

The combined model card that the simulations load gives the resistor body
tc1 = −1.47·10⁻³/K − 5·10⁻⁷·r_s and tc2 = 2.7·10⁻⁶/K² (tnom 25 °C), where r_s
is the corner's sheet resistance (2000 Ω/sq at the typical resistor corner,
2300 at the high and 1700 at the low one), so tc1 is −2.47·10⁻³/K at typical.
ngspice does not apply the body coefficient. An earlier version of this note
took tc1 = −1.47·10⁻³/K from the kit's older source card, which is not the
card that is simulated, and understated the factors (1.117 at ss_cold, 0.931
at ff_hot). Every res_xhigh_po length is written as its drawn length times
``xhigh``, the loaded card's factor 1 + tc1·(T − 25) + tc2·(T − 25)² at the
corner's temperature and resistor corner, which each corner passes as a
parameter:

=========  ===========  =============  =========
Corner     T (°C)       resistor       xhigh
=========  ===========  =============  =========
tt         27           typical        0.9951
ss_cold    −40          high           1.1817
ff_hot     85           low            0.8705
=========  ===========  =============  =========

A row that sweeps temperature inside a corner (load, line) keeps its
corner's factor, because ngspice refuses ``temper`` in an instance length.
The crossing runs repeat those rows at each temperature with its own factor
(``doc/crossings.rst``). The heads (tc1 = −4.3·10⁻⁴/K) carry 0.3% of R3 and
are left out.

The ratios R2/R1 and R2/R3 cancel the coefficient, because all three strips
are the same material and width at the same temperature. The branch current
V_T·ln 8/R3 does not, so the core current, and every copy of it, is simulated
with the coefficient's effect at each corner. The drawn and power-on cells use
res_high_po, whose coefficient ngspice applies.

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
pm_deg                  60.3      61.3       58.1       ≥ 45
gm_db                   9.8       8.9        11.0
ugf_hz                  614 k     560 k      655 k
dc_gain_db              75.7      83.5       70.0
vref_v                  1.2243    1.2201     1.2242
vref_line_mv_per_v      0.27      0.25       0.33       0.7 (budget)
settle_us               10.6      13.7       10.5       ≤ 50
hold_release_us         10.1      13.5       7.8
core_at_release_pct     87.0      88.6       91.5
======================  ========  =========  =========  ========

Runs: reference_loop and reference_start at each corner, on the netlist with
the bias kick and the hold release on settling. The start-up meets its 20 µs
budget at every corner. hold_release_us comes before settle_us at ff_hot,
because vin is still ramping until 10 µs there and vref enters its 1% band
after the core current has passed 90% of its final value.
