Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below is a fault shown with a failing
case, and the table records the fix in the design and the bench figure or run
that covers it. Findings R11 to R13 come from the review of the revised plan.
The cases C1 and C2 come from a later reading of the plan and were checked by
simulation. Findings L1 to L8 come from a review of the first whole-circuit
landing, read as netlists and waveforms and probed with short runs, and M1 to
M3 from the review of the plan as revised after it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - At ff_hot, 3.6 V and light load the error amplifier must drive ea to
       about 2.3 V, above the tail node of a five-transistor OTA, so the loop
       saturates and VOUT rises past 1.845 V.
     - Symmetrical OTA whose output source is a cascoded PMOS mirror on VIN,
       with the input pair's n-well on VIN.
     - ``load`` at every corner with its 0 mA point (``vout_0ma``) and the
       output stage headroom (``ea_sink_headroom_v``,
       ``ea_source_headroom_v``); ``iq``
   * - R2
     - serious
     - With the kit's pnp the zero-TC reference sits near 1.228 V, so a
       divider ratio of 2/3 puts the untrimmed VOUT 2 mV under its upper
       limit at tt.
     - The mid tap of the divider is set to the simulated vref over 1.800 V.
     - ``load`` at tt (``vout_min``, ``vout_max``); mean of ``mismatch``
   * - R3
     - serious
     - At ss_cold, 10 mA, 100 nF and zero ESR the follower's gate-drain
       overlap makes the ea node slow enough with a 0.7 MOhm Rz to leave 37
       to 46 degrees of phase margin.
     - Rz near 0.3 MOhm with Cc near 250 pF, a follower bias that does not
       fall at cold, parasitic poles kept four times above crossover.
     - ``loop`` at every corner over load, capacitor and ESR (``pm_deg``,
       ``gm_db``); ``model`` at every corner prints the capacitance at ea
       (``cea_ff``, 88 to 89 fF with pg following ea and error_amp
       extracted, against its 80 fF budget) and the
       follower's transconductance at its bias (``gm_sf_ms``), both taken
       from block simulations at the operating point before the wake-up step
   * - R4
     - serious
     - At ff_hot with 100 nF and 0.3 Ohm ESR the pass array's change in
       V_SG between 0.1 and 10 mA is larger than first budgeted, so the
       undershoot can reach 53 mV, and the doublet keeps VOUT low for tens
       of microseconds.
     - Mid-band gain set so that K is at least 13 at every corner, and the
       regulated value read after the doublet has decayed.
     - ``step`` at every corner with ESR 0 and 0.3 Ohm (``undershoot_mv``,
       ``vout_20us``, ``vout_100us``, ``vout_loaded``)
   * - R5
     - serious
     - The reference op-amp's supply error reaches VOUT multiplied by about
       16, and a ground-referenced first stage can neither bias the PMOS
       output stage nor reject VIN.
     - First stage of the bandgap op-amp referred to VIN, a line budget of
       0.7 mV/V at vref, EA gain of 60 dB or more.
     - ``line`` at every corner (``reg_mv_per_v``, ``vref_reg_mv_per_v``);
       ``reference_loop`` (``vref_line_mv_per_v``)
   * - R6
     - serious
     - A short hold leaves Cc discharged when the loop closes at power-on,
       so the pass device runs fully on and VOUT overshoots and settles late.
     - Hold until the core current is within 10% of nominal, Cc returned to
       VIN, a soft-start RC on the reference input, and a startup bench that
       compares VOUT with its own operating point.
     - ``startup`` at every corner with 100 nF and 1 uF at 0.1 and 10 mA
       (``settle_us``, ``vout_peak``, ``rc_end_error_mv``)
   * - R7
     - serious
     - The first CPU estimate counted each bench once and left out the
       faults and the drawn cells' configurations.
     - Longest benches first, only measured vectors saved, the schematic
       column made outside CI, the CPU time of each bench recorded.
     - CPU and wall time per bench of the CI run, in the README
   * - R8
     - minor
     - With 600 um^2 input devices in the bandgap op-amp and a small R3 the
       untrimmed 3-sigma spread reaches 2.1% before the other terms.
     - 1,200 um^2 per input device and at least 240 um^2 for R3.
     - ``mismatch`` (``vout_error_pct``, 30 fixed seeds); the same run with
       one group's mismatch at a time, ``make mismatch-groups``, recorded in
       ``doc/mismatch.rst``
   * - R9
     - minor
     - At tt, no load and 1 uF the crossover falls under the EA zero and the
       phase margin drops to about 25 degrees.
     - A 10 uA divider, a quiescent bench that starts from its operating
       point, and the no-load margin recorded in the datasheet.
     - ``iq`` (``iq_ua``, ``vout_drift_mv``, read after a power-on);
       ``loop`` at 0 mA, 1 uF and zero ESR (own stretch row
       ``phase_margin_no_load``, 21 to 23 degrees), recorded in the
       datasheet
   * - R10
     - minor
     - A downward trim move at 0.1 mA and 1 uF takes about 1 ms, because the
       pass array only sources current, so a successive-approximation bit
       decided sooner reads the old level.
     - The trim search waits per bit for the settling time that the model
       gives: 2,048 cycles at 1 MHz, against a -8 step that the model settles
       within a quarter step in 1.48 ms at ss_cold.
     - ``trim_logic`` (cases at 1 uF and 0.1 mA for every offset);
       ``make trim-settle`` runs the -8 step at 0.1 mA and 1 uF on the model
       and on the transistors (1,300 and 1,266 us at tt, 1,484 and 1,453 us
       at ss_cold, 1,160 and 1,121 us at ff_hot)
   * - R11
     - serious
     - A fixed sink on the Rz-Cc node that stops at 95% of the soft start
       leaves about 1 V on Cc, which keeps VOUT out of its 1% band until
       about 134 us at tt.
     - The Rz-Cc node is preset to a replica of its operating point during
       hold.
     - ``startup`` at (tt, 100 nF, 10 mA), ``rc_end_error_mv`` against the
       deck's own operating point
   * - R12
     - serious
     - At ss_cold with 1 uF and 0.1 mA the OTA winds the Rz-Cc node far
       below its operating point while the pass array is at its current
       limit, so VOUT settles high and drains slowly.
     - A clamp holds the Rz-Cc node at the replica level during the soft
       start and releases, latched.
     - ``startup`` at (ss_cold, 1 uF, 0.1 mA) and (ss_cold, 1 uF, 10 mA) with
       a 200 us run (``settle_us``, ``clamp_on_end_v``)
   * - R13
     - minor
     - At ss_cold with 100 nF the doublet tail still holds VOUT 14 to 24 mV
       low 20 us after the wake-up step.
     - The regulated value is read 500 us after the edge, with the 20 us
       value printed beside it.
     - ``step`` (``vout_20us`` beside ``vout_loaded``)
   * - C1
     - serious
     - VIN falls from 3.6 to 3.0 V in 1 us at 10 mA. A hold detector without
       hysteresis or delay can see the core current dip and re-assert hold,
       which switches the pass gate to VIN and drops the core supply.
     - The hold comparator has 2:1 hysteresis (hold returns only below half
       the release current) and a 5 pF capacitor to VIN that a falling VIN
       pushes away from the threshold.
     - ``line_step`` at every corner (``hold_peak_v``, row
       ``hold_after_line_step``, at most 0.4 V); hold stays below 1 uV in the
       CI run (schematic)
   * - C2
     - serious
     - The Rz-Cc clamp releases when fb first reaches 99% of the soft-start
       node. An offset, or a load that holds VOUT just under the level, can
       keep it from ever reaching 99%, so the clamp stays on and the loop
       runs without its integrator.
     - The clamp releases at about 97% of vref, from a comparator whose
       unequal pair sets the offset, or when a timer runs out (about 78 us at
       tt), whichever comes first. Hold sets the latch, and the comparator
       output is held at not reached through hold, so that a comparator whose
       bias is still starting cannot release the clamp as hold falls.
     - ``startup`` at every corner (``clamp_on_end_v``, row
       ``clamp_released``, at most 0.4 V)

   * - L1
     - serious
     - ngspice drops the body coefficient of res_xhigh_po, so every length
       scaled by the porting note's overstated factors gave startup_settle
       over 100 us at ss_cold and 47.6 degrees of phase margin.
     - Every res_xhigh_po length is its drawn length times the corner's
       ``xhigh`` (the card's factor); the drawn and power-on cells use
       res_high_po (Rz, soft start, clamp and hold-only bias), whose
       coefficient ngspice applies; the porting note corrected.
     - Every row at every corner in CI; the crossings, each with its own
       ``xhigh`` (``doc/crossings.rst``)
   * - L2
     - serious
     - At ss_cold, 1 uF and 10 mA the clamp held the Rz-Cc node above the
       level the load needs, VOUT stayed 2.5% low and the timer, not the
       comparator, released the clamp at 80 us.
     - Hold released earlier by the start-up's bias kick and the soft start
       cut to 8 us, so the comparator trips at 29 to 54 us in every case and
       power-on settles by 69.7 us (extracted).
     - ``startup`` at every corner (``clamp_by_comparator``, own row
       ``clamp_by_comparator``, ``clamp_release_us``, ``settle_us``)
   * - L3
     - serious
     - The halves of every stacked MIM were netlisted with the same terminal
       order, so Cc could not be drawn as a stack.
     - The second half of every stack (Cc, soft start, timer, the reference's
       three stacks) has its terminals reversed; Cc puts rc on metal 4
       between vin on metal 3 and 5.
     - LVS of error_amp; ``error_amp.area_um2``
   * - L4
     - serious
     - The mid tap came from the plan's 1.228 V, so VOUT at code 0000 was
       0.32 to 0.54% low and the mismatch mean -0.63%.
     - Mid tap from the level the loop holds at fb at tt (1.2242 V), set in
       the divider's generator.
     - ``load`` at every corner (1.7918 to 1.8024 V, extracted core);
       ``mismatch`` mean (−0.26%)
   * - L5
     - serious
     - The hold detector's sense copy ran in triode and hold released near
       half the nominal core current.
     - Sense divider shortened so the copy keeps 0.58 V or more across it;
       hold released on settling (M3).
     - ``reference_start`` at every corner (``core_at_release_pct``); own
       rows ``hold_released_mismatch`` and ``hold_after_line_step``
   * - L6
     - minor
     - At 0 mA and 1 uF the loop has 22 to 29 degrees, and a 0 to 10 mA step
       from that state undershoots 83 mV.
     - The margin is printed and recorded, not held to 50 degrees; light load
       belongs to the sleep mode.
     - ``loop`` at 0 mA, 1 uF, zero ESR (own stretch row
       ``phase_margin_no_load``, printed)
   * - L7
     - minor
     - The clamp comparator's output floated once powered down and drew up to
       0.6 uA through the inverter after it.
     - A pull-down on the comparator output, gated by the released latch.
     - ``iq``; ``startup`` (``clamp_on_end_v``)
   * - L8
     - minor
     - The trim post script's settling check could never fail, and the loop
       deck repeated the regulator's wiring by hand.
     - The deck writes the transient's end time and the script rejects a code
       whose plateau ends after it; the loop bench instantiates the regulator
       netlist with the pass gate opened by a port.
     - ``tests/test_trim_post.py`` (``trim_short_check.txt``); ``loop``
   * - M1
     - serious
     - Both bias currents from vref over res_high_po make g_m,ea fall as 1/T
       while Rz does not, so K moves by 1.29 and 0.84 over temperature.
     - ibias_ea stays a copy of the PTAT core current; only the follower's
       bias is vref over a resistor.
     - ``loop`` and ``step`` at ss_cold and ff_hot (``pm_deg``,
       ``undershoot_mv``)
   * - M2
     - serious
     - Rz in res_high_po adds up to 25 fF of its own at ea, which with the
       follower's overlap puts the ea pole near 6 MHz and the margin near 48
       degrees at ss_cold.
     - The ea end of the Rz serpentine placed beside the ota's output; with
       the extracted ota wiring Rz was lowered to 0.235 MOhm.
     - ``loop`` at every corner with the extracted error_amp (worst 55.9
       degrees)
   * - M3
     - serious
     - A hold level from vref over a resistor sits above the ss_cold core
       current or releases ff_hot at half its current.
     - Hold released on settling: a comparator on na and nb reads balanced
       within about 5 mV, with a level floor at 36 to 62% of nominal against
       zero against zero.
     - ``reference_start`` at every corner; own rows
       ``hold_released_mismatch``, ``clamp_by_comparator_mismatch`` and
       ``startup_settle_mismatch`` (20 fixed seeds at tt)

C1 and C2 held for the plan. The clamp compares fb with vref rather than
with the soft-start node, because a 97% tap of vref in res_xhigh_po, cut off
by its switch, ran away in the operating point.

Review of the second and third landings
---------------------------------------

The landings that drew the core and brought the model, the logic and the
datasheet were read as netlists, layouts, extractions and waveforms and probed
with short runs (N1 to N19). The revised plan (every leaf drawn, the macro,
the project's own extracted netlist, the modes to come) was reviewed as P1 to
P5, and the brown-out repair as B1 to B5. Figures below name their runs; CI
is the clean-clone run of ``.ci/run`` whose bench times are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - serious
     - The lock's ``xhigh`` took tc1 from the kit's source card, not from the
       combined card that is simulated.
     - The locked limits carry the loaded card's factors (0.9951, 1.1817,
       0.8705); the porting note and the crossing corners use
       tc1 = -1.47e-3 - 5e-7 rs.
     - every row at every corner in CI; ``studies/crossings.toml`` factors
   * - N2
     - serious
     - pass_array had no substrate tap and an n-well ring contacted only on
       its centre line; with VIN below VOUT the drain junctions inject.
     - A p+ ring on its own vss port and the n-well ring contacted on all
       sides; ``reverse`` bench (3.3 V to 0 V in 10 us, 1 uF, 0.1 mA).
     - LVS of pass_array with the vss port; ``reverse`` (peak current
       returned into VIN, in the datasheet)
   * - N3
     - serious
     - 12 of 14 NMOS tap rings in error_amp and Rz's ring reached vss only
       through the substrate.
     - Every tap ring dropped to its rail in metal.
     - ``tests/test_layout_taps.py`` on every built GDS, with a ring with no
       drop that must be reported
   * - N4
     - serious
     - 350 separate pass fingers made every regulator bench about three times
       slower.
     - ``layout/extracted_netlist.py`` merges devices that share all four
       nets and their size (the pass fingers only) and keeps every wiring
       capacitance; signoff simulates it through the ``extracted`` key.
     - pex check of each drawn cell; step at tt on both netlists (design
       notes); bench times in the README
   * - N5
     - serious
     - The OTA mirror nodes carried 64 to 93 fF of wiring.
     - Loads under their input columns, local straps, trunks in the middle;
       mirror nodes now 28 to 74 fF.
     - ``error_amp.wiring_fF``; ``loop`` at every corner
   * - N6
     - serious
     - 46.8 degrees at fast devices with high passives, 3.6 V, 85 C, 10 mA,
       100 nF, ESR 0.
     - Not met: after N5 the crossing reads 47.4 degrees; a load-sensed
       follower bias reaches 53 degrees at every crossing but costs 6 mV of
       undershoot and takes the model outside 20% (design notes).
     - ``make crossings``; open item ``crossing_phase_margin``
   * - N7
     - serious
     - Cc at 2.84 fF/um2 over its array.
     - One stacked tile of 69 units of 30 um: 3.78 fF/um2 on the plates
       alone, 3.83 with the kit's perimeter term; error_amp 73,283 um2.
     - ``error_amp.area_um2``; README areas
   * - N8
     - serious
     - psrr 37.1 dB at ss_cold with 1 uF.
     - Not met: a larger filter resistor switched in after the timer gave 54
       to 60 dB but moved the line step away from the model (design notes).
     - ``psrr`` (``vref_psrr_db`` and ``ss_psrr_db`` beside ``psrr_db``);
       open item ``psrr_stretch``
   * - N9
     - minor
     - The quiescent current was averaged while VOUT still drifted 3.1 mV.
     - iq from a checked operating point, averaged over 100 to 200 us, with
       the drift computed beside it.
     - own row ``iq_settled``; ``tests/test_iq_post.py`` with a drifting and
       a falling waveform
   * - N10
     - serious
     - The model fitted no path from VIN.
     - vref against VIN with its kick per edge, the OTA's conductance and
       capacitance split between VIN and VSS, the soft start against VIN.
     - own row ``model_line_step``; the model bench's 10 kHz rejections
   * - N11
     - serious
     - C at ea fitted with pg held by a source.
     - pg follows ea at the follower's gain in the fit; ``cea_ff`` printed.
     - ``model`` bench (``cea_ff``, ``cea_budget_pct``)
   * - N12
     - minor
     - The schematic column's phase margin is about 9 degrees above the
       extracted one.
     - Said beside the column in the datasheet.
     - reading
   * - N13
     - minor
     - rst_n's removal was timed on an asynchronous reset with no
       synchroniser.
     - Reset synchroniser: asserted at once, released on the second clock
       edge.
     - ``trim_flow`` slacks; ``trim_reset`` with a release 10 ps after an
       edge
   * - N14
     - minor
     - The unknown-input phases of the reset test could not fail on the RTL.
     - The flow bench runs the same test on the routed netlist with the
       kit's cell models.
     - own rows ``trim_reset_gate_unknown`` and ``trim_reset_gate_state``
   * - N15
     - minor
     - README, datasheet footprint and the row on ``above`` were wrong or
       unfinished.
     - Texts corrected.
     - reading
   * - N16
     - minor
     - Cc's plate overlap may be counted twice.
     - One extracted unit against the kit's model: it is counted twice
       (95.2 fF of 2,533 fF a unit, 9.43 pF on Cc). The removal is in the
       netlist script but signoff's pex check refuses the result.
     - ``make mim-unit``; open item ``cc_plate_overlap`` (tool)
   * - N17
     - minor
     - pip refused a distribution python3.
     - ``.ci/run`` installs into ``build/venv`` and puts it first on PATH.
     - ``.ci/run`` with /usr/bin first on PATH and an empty HOME
   * - N18
     - minor
     - The reference loop bench loaded vref with 2 MOhm and 6 pF.
     - The soft start as drawn (R2, C3 and C4) in the reference benches.
     - ``reference_loop``, ``reference_start``, ``bias_loop``
   * - N19
     - serious
     - A dip of VIN to 1.0 V for 20 us left hold released and VOUT at 2.19 V
       on recovery.
     - The brownout cell: a VIN detector (an NMOS near its zero-TC bias
       against a divider of VIN, with hysteresis) sets a latch that drives
       hold; the latch clears once VIN is good, a 10 us delay has run, the
       core current has settled and a replica of the amplifier's input has
       headroom. ss is preset to fb during hold.
     - own rows ``brownout_hold``, ``brownout_peak``,
       ``brownout_recovered``, ``vin_detector_falling``,
       ``vin_detector_rising``, ``vin_detector_hysteresis`` and their
       mismatch rows
   * - P1
     - serious
     - Rows would be read on leaf extractions with hand estimates of the
       routes.
     - Belongs to the macro, not yet drawn.
     - the macro's work; not covered yet
   * - P2
     - serious
     - DC rows cannot show a capacitance-only extraction of the remaining
       leaves.
     - Belongs to the drawing of the reference, power_on and the divider.
     - not covered yet
   * - P3
     - serious
     - A current limit of 50 to 150 mA is too low.
     - Belongs to the current limit, a mode not yet built.
     - not covered yet
   * - P4
     - serious
     - A sleep mode would re-run power-on at every wake.
     - Belongs to the sleep mode, not yet built. Only the VIN detector sets
       the hold latch now, which is the part the mode relies on.
     - not covered yet
   * - P5
     - serious
     - Area and CI estimates disagreed with the measured ones.
     - Cc redrawn as one tile (N7); CI measured per bench.
     - README areas and bench times
   * - B1
     - serious
     - A caught dip that leaves VOUT charged restarted the soft start from
       zero.
     - ss preset to fb during hold, some 30 mV under it through a small sink,
       so the soft start restarts from VOUT's level.
     - ``brownout`` (dip to 1.0 V); the dip sweep of the plan is not run
   * - B2
     - serious
     - The detector released on the recovery edge before the reference had
       restarted.
     - The latch clears only with VIN good for 10 us, the core settled and
       the amplifier's headroom replica satisfied.
     - ``brownout`` at every corner
   * - B3
     - serious
     - On a 1 ms ramp hold could release before the amplifier had headroom.
     - The same release conditions.
     - own rows ``startup_slow_ramp_peak`` and ``startup_slow_ramp_settle``
       at tt and ff_hot
   * - B4
     - serious
     - Fast VIN edges can drive the pass fully on.
     - Belongs to the overvoltage path, a mode not yet built.
     - not covered yet
   * - B5
     - serious
     - Brown-out rows at every depth, duration, capacitor and load would
       cost 135 to 230 CPU-minutes.
     - One transient per corner in CI, a dip to 1.0 V, thresholds from
       slow ramps of the detector alone.
     - bench times in the README; the sweep outside CI is not built yet
   * - B6
     - serious
     - A 2 us dip of VIN to 2.0 V from 3.3 V at ss_cold releases the loop
       before the Rz-Cc node is restored; VOUT passes 2.0 V.
     - Claim of holding through any dip withdrawn; circuit unchanged.
     - open item ``brownout_sweep``
