Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures are from the simulations named in each entry, on the schematic unless
an entry says extracted.

Trim divider
------------

Feed-forward capacitor lifted fb at power-on
   With 1.16 pF across the upper leg (flat response at tt), fb rose 5.2 mV
   above its ratio of VOUT during a 10 us ramp of VOUT at ss_cold. The
   capacitance is high there and the tap switches conduct only above about
   1.5 V, so the capacitive ratio won over the resistive one while the 2 MOhm
   pull to the mid tap was too slow to correct it. The capacitor was reduced
   to 1.03 pF, so the capacitive ratio stays under the mid-tap ratio at the
   high-capacitance corner. The excess is now at most 23 uV (divider alone,
   direct ngspice runs at the three process corners).

Pull to the mid tap narrows the span
   The 2 MOhm pull that holds fb at the mid tap while the decoder is
   unpowered loads the selected tap through the switch tree and the string,
   so the end codes move toward the mid code by up to 0.13%. The pull was
   kept at 2 MOhm, which leaves the upward span at 4.21% or more at ss_cold
   with VOUT at 1.71 V (divider alone).

Stale values after a failed analysis in the trim walk
   A failed operating point inside the control loop left the previous code's
   plot in place, so its VOUT would have been written again. Every analysis
   now starts after ``destroy all``, and the end time of the check transient
   is written with each code so that the post script rejects a short one.

Error amplifier, gate buffer and pass array
-------------------------------------------

The first entries of this section come from direct ngspice runs of the three
cells in a closed loop with an ideal 1.228 V reference behind 10 kOhm, ideal
bias sinks and a res_high_po divider, at typical passives in every process
corner. The later ones name their runs.

BSIM parameter check stopped a long NMOS
   nfet_g5v0d10v5 with 2 um fingers at L = 8 um fell in a model bin with a
   negative Pclm, and ngspice stopped. The fingers were widened to 4 um.

Phase margin 49.5 degrees at tt, 10 mA, 100 nF
   The follower's gate-drain overlap loaded ea and the L = 8 um NMOS mirror
   added a low pole. The follower was cut from 150 to 70 um and the
   source-side mirror shortened to L = 4 um. ss_cold was then at 49.4 degrees,
   so Rz was lowered from 0.30 to 0.27 MOhm, which gives 55.7 degrees there
   and raises the ff_hot undershoot to 33.5 mV.

VOUT 11 mV high at ss_cold
   The cascoded PMOS source mirror needed 2.9 V with the cascodes' n-well on
   VIN, so one mirror device ran in triode and the amplifier showed 7 mV of
   offset. The cascodes were moved to their own wells and the mirror
   widened.

Cascode headroom at ff_hot with no load
   The output cascode had 0.16 to 0.28 V across it with ea near 2.3 V. The
   cascode's diode was made four times wider than the output cascode, which
   lifts the source node and leaves 0.36 V, 0.25 V above saturation.

Replica preset could not follow the supply ramp
   A triode NMOS switched by ``clamp_on`` drew 394 uA at 3.3 V but could not
   sink the 82 uA of Cc current at low VIN, so ``rc`` sat at 1.8 V instead of
   0.6 V when hold released. It was replaced by a resistor-biased mirror
   sink with an extra sink enabled only during hold, and the replica stays
   connected until the clamp releases.

res_xhigh_po ran away behind an open switch
   A switched 97% tap of vref in res_xhigh_po, left floating when its MOS
   switch opened, reached -114 kV in the operating point at ff_hot and
   pulled vref to 16 V. The tap was removed and the clamp comparator takes
   its 97% threshold from a 2:1 input pair instead, so the clamp releases on
   fb against vref rather than against the soft-start node.

Timer released the clamp before the comparator
   With 0.1 uA into 5 pF the timer released at 47 us, ahead of the
   comparator. The timer current was halved, so the comparator releases at
   49 to 54 us and the timer, the backstop for an overload, at about 78 us.
   A 3:1 comparator pair released at 95% because of body effect, so 2:1 is
   used, which releases at about 97%.

Reference
---------

Figures in this section come from ``signoff sim`` runs of the
``reference_loop`` and ``reference_start`` benches on the schematic, and from
direct ngspice runs of the reference alone under the same ngspice
compatibility mode.

Core stuck low at power-on
   With the start-up kick into na and an op-amp tail copied only from the
   core current, the amplifier had no bias while the core was off. VREF sat
   near 0.6 V until VIN reached 3.2 V and then overshot to 2.5 V. Half of the
   tail now comes from VREF through a resistor, and the kick goes into VREF.

Kick never released
   With the kick current close to the core's own current at ss and -40 C,
   the amplifier balanced with its output device off and sense at zero. The
   kick is now limited by a 1.5 MOhm resistor to well under the cold core
   current.

Slow start-up
   With the input pair's n-well on the tail node, that node's capacitance
   charged from a sub-microampere bias. The well was moved to VIN, and the
   VREF-derived bias diode was widened from 8 to 32 um, which brought the
   ss_cold settling from 36.6 to 28.8 us.

Phase margin 43 to 47 degrees
   The eight Q2 units slow the negative path through nb. A 0.5 pF capacitor
   across R2 gives 58 to 64 degrees. A series zero resistor was tried first,
   but it left a node without a DC path and gave false operating points.

Line sensitivity 0.95 mV/V at ff_hot
   Channel-length modulation in the L = 2 um output mirror moved the
   second-stage output against the first. L = 4 um gives 0.32 mV/V. A
   cascode on the second-stage device did not help and cost phase margin.

Systematic offset of 6 mV at VREF
   The second-stage device ran at a current density unlike the load it
   mirrors. Its width was set to 5.6 um to match.

False operating points of res_xhigh_po
   A direct operating point gave VREF = -748 V, and a DC sweep jumped to
   nb = 1,336 V. The kit's body resistance grows with the voltage across it,
   so a solution with a huge voltage and little current exists numerically.
   The reference benches set nodesets on the core nodes, measure line
   sensitivity from a transient that holds VIN at 3.0 V and then 3.6 V, print
   loop figures only when VREF is within 1.1 to 1.35 V, and reject a final
   VREF outside that window.

Hold stuck at -40 C
   The hold threshold sat at 99% of the cold nominal core current, so hold
   did not release at tt and -40 C. The sense divider was lengthened from
   L = 190 to 214 um.

Op-amp unbiased during the kick at -40 C
   At ss_cold, VREF stalled near 0.9 V from 10 to 27 us and settled at
   30.7 us (``reference_start``, schematic). The kick held vref at a level
   where the vref-over-resistor bias of the op-amp's tail had no headroom
   over the NMOS threshold, and the tail's other half is a copy of the core
   current, which had not started. A second kick switch now drives about
   1.5 uA into the op-amp's bias diode while the kick lasts. VREF settles in
   13.7 us at ss_cold and 10.6 us at tt, and hold falls about 16 us earlier
   at ss_cold.

Hold released on a level that cannot follow the core current
   The hold comparator compared a tap of the sense copy's voltage with an
   NMOS threshold. The core current is PTAT while the threshold and the
   divider are not, so the release level sat near the nominal current at
   ss_cold (runs with the level alone released during the start-up
   overshoot, at up to 102% of the final current). The sense copy also ran
   with 0.16 V across it at tt, below its saturation voltage. Hold now
   releases on settling. A comparator on the core nodes, with a 14 to 12 um
   pair that reads balanced up to na - nb of about 5 mV (the core current
   within about 10% of nominal, since na - nb = V_T ln 8 (1 - I/I_nom)),
   must agree with a lowered level floor, which sits at 36% (ff_hot), 45%
   (tt) and 62% (ss_cold) of the nominal current and keeps zero against zero
   from reading as balanced. The sense divider was shortened to 300 um, so
   the copy keeps 0.58 to 1.0 V across it. Hold releases with the core
   current at 87 to 92% of its final value (``reference_start``, schematic),
   and in every sample of the 20-sample power-on mismatch run.

Whole regulator
---------------

Pass array fully on when hold released
   In the first power-on of the whole regulator at tt with 100 nF, VOUT
   jumped to 2.4 V within 2 us of hold's release and then drained slowly.
   The reference releases hold on its core current, while its ibias_buf
   output, a vref-over-resistor current from a local loop, was still near
   zero, so the gate buffer's 55 uA pull-up had no bias. Once its follower
   was enabled it pulled the pass gate down to 1.6 V and the pass array
   delivered 190 mA. The block benches had used ideal bias sinks and could
   not show it. The hold inverter of the gate buffer is now fed by a copy of
   its own bias diode, so the follower is enabled only once its bias flows
   (step bench at tt, which now starts with a power-on).

Ideal load current drove VOUT negative
   A current source as the load held its 1 mA or 10 mA whatever VOUT was,
   so with the pass array off the operating point put VOUT at -1.58 V (trim
   bench, code +1, tt, schematic), a state the core cannot reach because it
   draws nothing without a supply. The load in every bench is now a
   behavioural current set by a real-edged source and scaled by
   tanh(VOUT / 0.1 V), which is the full current above about 0.3 V.

Operating points in false states
   In the first runs of the load, line, loop, trim and mismatch benches at
   tt through signoff (schematic), the operating-point search of the whole
   regulator and its DC sweeps landed in false states in about one point in
   twenty: VREF of -716 V from
   res_xhigh_po, a reference latched near VIN, VOUT at 0 or 0.6 V with a
   latch left set, or an ngspice error from the resistor model's power
   function, which voids the run. Nodesets on the reference, retries and a
   transient operating point each removed some cases and added others. The
   transient and DC benches (step, load, line, trim, iq, mismatch, line_step)
   therefore start from a 10 us power-on and read settled plateaus, which is
   also how the part starts on silicon. A power-on with a 2 us largest step
   once ended with VREF at 5.0 V and VOUT at VIN (trim bench at ff_hot), a
   state above the supply that only the resistor model allows, so those
   benches hold the step to 100 ns and check VREF and the clamp before any
   figure is printed. The AC benches (loop, psrr) and the startup bench's
   own operating point keep a checked operating point (VREF, VOUT, hold and
   clamp_on in their working ranges) with nodesets on the reference and the
   latches, retried with gmin stepping and then a larger gmin, and print no
   figures when no working state is found. In the CI run every one of them
   was accepted at the first try.

Power-on at ss_cold settled late
   With the first cut, VOUT at ss_cold entered its 1% band only 113 to 132 us
   after the start of the ramp (startup bench, four load and capacitor
   cases). The reference stalled with VREF near 0.83 V from 10 to 38 us,
   because during hold the soft-start resistor, whose far end is held at
   0 V, loads vref with about 0.9 uA against the 1.5 uA start-up kick, so
   hold released only at 41.7 us. Three attempts followed, each run with the
   startup bench at tt, ss_cold and ff_hot.

   #. A switch now opens the soft-start resistor from vref during hold. Hold
      released at 26.9 us, but before the reference's ibias_buf flowed, so
      the gate buffer's follower was enabled 1 us after the error amplifier
      had wound ea down, and VOUT peaked at 2.26 V (100 nF, 10 mA).
   #. The hold comparator's capacitor was raised from 0.5 to 5 pF, which
      delays the release by a few microseconds until the bias outputs flow.
      The overshoot was gone (peak 1.80 V) and the settling took 99.6 to
      118.6 us.
   #. The soft start was shortened from 12 to 8 us. ss_cold then settled in
      74 to 86 us, but at tt with 1 uF and 0.1 mA the faster finish left VOUT
      0.5 mV above its band, where it drains only through the load, and
      settled at 108 us. A 10 us soft start was kept, which settles at tt in
      60 to 72 us and at ss_cold in 87 to 102 us, two of the four cases just
      over the limit.

   The remaining error is the replica preset, which sits 0.15 V above the
   Rz-Cc node's operating point at ss_cold and 10 mA (0.73 against 0.585 V)
   and 0.18 to 0.24 V below it at 0.1 mA, so each end of the load range is
   left with a tail that decays with Rz and Cc, and ss_cold keeps only a few
   microseconds of margin.

Settling times depended on the time step
   With a 200 ns largest step the startup bench gave 102 us at ss_cold and
   46 us at ff_hot with 1 uF and 0.1 mA. With 50 and 20 ns steps the ss_cold
   cases converged to 85 to 97 us, while the ff_hot case gave 112 to 114 us
   with the trapezoidal rule and 46 us with Gear integration at 50 ns. The
   bench now runs with a 20 ns largest step.

Clamp released as hold fell at ff_hot
   In the slow ff_hot case above, clamp_on fell at 14 us, together with
   hold, instead of near 45 us. The clamp comparator's output node sat low
   while its tail bias was still starting, which reads as fb having reached
   97% of vref, so the latch was reset at once and the Rz-Cc node was left
   free through the soft start. VOUT then overshot to 1.8106 V and drained
   through the 0.1 mA load. A PMOS switch now holds the comparator output at
   the not-reached level through hold, so the latch can only be reset by an
   active comparator or by the timer. A weak always-on pull-up was tried
   first, but its current shifted the comparator's threshold and moved the
   ss_cold settling to 101 us. With the switch, power-on settles in 60 to
   69 us at tt, 85 to 97 us at ss_cold and 42 to 50 us at ff_hot (startup
   bench, schematic).

Soft start shortened after the faster reference start
   Once hold fell 16 us earlier at ss_cold, power-on settled in 80.2 us at
   ss_cold with 1 uF and 10 mA, still inside the specification's 100 us but
   not the plan's 80 us. The soft start was cut from 10 to 8 us (R2 from 792
   to 634 um). ss_cold settles in 69.7 us and tt in 52.6 us, and the tt case
   with 1 uF and 0.1 mA, which limited the previous attempt, peaks at
   1.810 V and settles in 47.7 us (``startup``, extracted).

Clamp release read before hold
   In one sample of the power-on mismatch run the startup post script
   reported the clamp as released by the timer at 2.8 us. The latch had
   flipped while VIN was still too low for hold to set it, and the script
   took the first fall of clamp_on. Only a fall after the release of hold
   counts now, and a test keeps that case. The sample's clamp was released by
   the comparator at 40 us.

Operating points voided by the resistor model
   With the drawn cells extracted, two loop runs at ss_cold stopped with an
   overflow in the resistor model's power function. ngspice's direct
   iteration had wandered into a false state of res_xhigh_po before gmin
   stepping found the right one, and any ngspice error voids a run. The
   kick resistors end on switches that are off, so their far ends were given
   nodesets, and the shared operating-point check skips the direct iteration
   (``option noopiter``). Both runs then converged at the first try.

Phase margin at a crossing
   With the drawn core extracted, the loop at fast devices with high
   resistors and capacitors (3.6 V, 85 C, 10 mA, 100 nF, zero ESR) has 46.8
   degrees (``make crossings``). The high resistor corner raises Rz and so
   the mid-band gain, while the high capacitance corner lowers the ea and
   mirror poles. Lowering Rz to 0.215 MOhm gives 52.0 degrees there but 49.4
   degrees at slow devices with low passives, 0.1 mA and 1 uF, where the zero
   then sits too close to the crossover. Mending both takes a Cc about 20%
   larger, which was not done. The case is open in ``signoff/pending``.

   A third attempt was run on the schematic (``signoff sim
   studies/crossings.toml loop --schematic`` at both crossings, in copies of
   the tree). There the design as drawn has 57.8 degrees at the fast, high
   passive crossing and 51.9 at the slow, low passive one, so the extracted
   wiring at ea and in the OTA mirrors costs about 11 degrees at the first.
   Rz at 0.215 MOhm alone gives 62.3 and 48.4 degrees, and Rz at 0.215 MOhm
   with Cc raised from 99 to 119 units gives 62.3 and 52.1 degrees. Carried
   over to the extracted core the last would leave about 51 degrees at the
   fast crossing, but it adds about 20,000 um2 to the error amplifier, which
   is already over its area budget, so the layout was not changed.

Trim settling check that could not fail
   The trim deck wrote the plateau's hold time where the post script expected
   the end of the check transient, so the check passed whatever the run did.
   The deck now writes the transient's end time, and the script rejects any
   code whose plateau ends after it, which a transient stopped at 2 ms shows
   in the tests.

Layout
------

The drawn cells are built by ``layout/core.tcl`` from the kit's device
generators. Failures met while drawing them, each found by Magic's DRC,
netgen's LVS or the block's row in ``signoff run`` of the cell's own
configuration:

Reused generator instance names
   ``magic::gencell`` with an existing instance name edits that instance, so
   placement was corrupted until every unit got its own name.

Width per finger
   The generators take the width of one finger. Passing the total width drew
   M10 of the error amplifier 16 times too wide.

Well and tip-implant spacing between units
   Separate rings left n-well and thick-oxide gaps under the minimum between
   groups of row 1 of the error amplifier (nwell.2a, hvi.5), and shared NMOS
   rings left the tip implant 0.68 um apart (hvntm.2). The PMOS taps were
   placed 0.3 um apart so their areas merge, and each NMOS unit got a ring of
   its own.

Via on a gate contact bar
   A 0.26 um via1 on the 0.23 um gate-contact metal 1 bar of the gate buffer
   left no end overlap (via.5a). Every gate via now sits on a 0.32 by 0.26 um
   metal 1 pad.

Stacked capacitor halves shorted
   Both halves of a Cc unit have their end contact on the same side, so the
   vin contact of the lower half landed in the rc plate of the upper one and
   LVS saw C1 shorted. The upper array is turned a quarter, with its end
   spacing raised to 1.6 um so the metal 4 contact clears the upper plate
   (cap2m.11).

Cc array split round the amplifier
   Splitting the 99 Cc units into a 9 by 10 block under the amplifier and two
   short rows beside it cut the cell from 138,390 to 96,690 um2. The first
   try left the bottom plate of one short-row unit unconnected, so LVS saw
   two vin nets and the gain bench found no operating point. A metal 3 strip
   along each short row's top now joins its vin plates.

Row judged on a schematic load
   signoff refuses a row whose bench loads the drawn block with a cell that
   has no layout. The gate buffer's and the error amplifier's configurations
   therefore list their load cells with their own layouts, which those runs
   check and extract as well.

Model
-----

Figures in this section come from ``signoff sim`` runs of the ``model``
bench and the studies beside it, with the drawn cells extracted.

False reference state in the fitting decks
   The first fitting deck put the reference in the opened core with the
   nodesets of the regulator benches. Under signoff's HSPICE compatibility
   mode the operating point landed at vref = 4.73 V with a res_xhigh_po body
   node at -1.8e9 V, while the same deck without the mode found 1.2243 V.
   The operating point is now searched with gmin at 1e-10 S (1e-9 S on a
   second try), which moves vref by about 40 uV.

Ten minutes a corner for the DC sweeps
   With the reference in the deck every point of a DC sweep fell back to gmin
   stepping, so one fit took 7 minutes at tt and about 10 at ss_cold. The
   reference now runs once, for its operating point with the core as its
   load, and the sweeps bias the core from sources at the measured vref and
   bias currents. The fit takes about 25 s at tt with the same results
   (gm_ea 71.9 uS, Rz 234.8 kOhm, Cc 261.7 pF).

Model operating point lost at the pass gate
   The follower's bias source was a saturated tanh of VIN - pg with no
   output conductance, so with the follower off the pass gate node had no DC
   path and the operating point was singular. At ff_hot with a 10 mA load
   every code failed. The bias source now has the output conductance fitted
   from the same sweep (1.9 uS at ff_hot), and the study decks load VOUT
   with the benches' load law instead of an ideal current source.

Fit stopped by the planted bias fault
   With the error amplifier on a quarter of its bias, the saturated sink
   current held up to the end of the output sweep, and the fit stopped with
   no swing limit, which a fault run counts as no catch. Where the current
   holds to the end of the sweep, the swing limit is now that end.

Trim-search logic
-----------------

Held start ran a second search
   The first state machine started a search whenever the synchronised start
   was high and it was idle, so a start held high past done started again,
   dropped done after one cycle and put the mid code back on the pins. A
   search now starts on the rising edge of the synchronised start, and the
   reset test holds start high through a whole search.

Wait too short at ss_cold
   The first wait of 1,536 cycles (1.536 ms) came from the model at tt. The
   model's -8 step at 0.1 mA and 1 uF settles within a quarter step in
   1.30 ms at tt and 1.48 ms at ss_cold (transistors 1.27 and 1.45 ms,
   extracted, ``make trim-settle``), so a
   move back to the mid code at the start of a repeated search would leave
   50 us of margin. The wait is now 2,048 cycles.

No reset edge at time zero
   The reset test first counted 5 unknown outputs, because a declaration
   that sets rst_n to 0 makes no falling edge and the asynchronous reset
   never fired before the first clock. The testbench now drives rst_n from x
   to 0 after time zero.

Slacks read as zero
   The flow script printed every slack as 0, because the timer's worst-slack
   call returns seconds. The script now converts to the timer's units and
   fails on a slack of a whole period or more, which means no path was
   timed.

Mixed-signal run cut short
   The first trim_logic runs stopped with the run ending before its end
   time, because ngspice's linearize stops at a whole step and the end time
   was not a whole number of clock periods. The end time is now rounded up
   to a whole clock period.

Slow corner chosen by temperature
   On the routed design of the first state machine (``trim_flow`` bench,
   routed and extracted by the flow) ss_n40C_1v60 gave 797.289 ns of setup slack against
   797.419 ns at ss_100C_1v60, so at 1.60 V the cold file is the slower one.
   The flow times ss_n40C_1v60 and ff_n40C_1v95, which bound the core's
   1.755 to 1.845 V over -40 to 85 C.

Datasheet curves
----------------

DC sweeps left the working state
   A DC load sweep of the whole regulator left the working state, and at
   ss_cold, 3.0 V and 10 mA a point searched from zero overflowed the body
   source of a res_xhigh_po, an error that voids the run. The load and trim
   curves use one checked operating point a point, and the line curve a
   transient staircase.

Tap rings, OTA wiring and the Cc tile
-------------------------------------

The pass array has a p+ ring on its own vss port outside its n-well, with
metal 1 all round. The devices' n-well ring is widened outward on all four
sides into a contacted band under a metal 1 ring, which the vin straps and
stripes reach on every side, so the outer sides no longer reach VIN through
the li1 of the ring alone. In the schematic the vss pin is tied to nothing
but the substrate, which xschem accepts without a warning and which LVS
matches against the extracted substrate net.

In the error amplifier every NMOS unit has a drop from its ring to the vss
bus, and Rz's ring has one through metal 1 on its left bar. Row 1 now holds
the source mirror, the input pair and the bias mirror from left to right, the
cascodes stand under the source mirror, and row 3 puts the da mirror under
the input pair's left half and the db mirror under its right. A net that
has drops in more than one channel is joined by a metal 4 trunk placed in the
overlap of its buses' spans, so no bus runs to the end of the block. The pa
and pc wells are named on their buses for probing and for the tap test.

Cc is one stacked tile of 69 units of 30 by 30 um plates at the 0.84 um
spacing rule, 63 in a block under the amplifier and 6 beside it. Metal 3 and
metal 5 are continuous plates on vin and metal 4 one plate on rc. Each lower
plate has its via3 strip along its left edge, and the upper plates stand
0.56 um to the right, so that the strip falls in the gap between two upper
plates (cap2m.8). Rz's rc end drops straight onto the metal 4 plate.

The figures below are from ``signoff extract`` and ``signoff run`` of the
three configurations, before (the tree as it stood before these changes) and
after. Wiring capacitance is the sum of Magic's extracted capacitances on the
node, from ``build/extracted/error_amp.spice``.

=======================================  ============  ============
Figure                                   before        after
=======================================  ============  ============
da wiring (fF)                           74.1          41.6
db wiring (fF)                           63.6          44.2
dc wiring (fF)                           77.7          45.2
pa wiring (fF)                           93.3          74.1
pc wiring (fF)                           36.7          27.6
ea wiring (fF)                           19.8          19.3
error_amp.wiring_fF                      12,720        11,299
of it rc to vin in the Cc plates (fF)    10,894        10,001
error_amp area (um2)                     96,690        73,283
pass_array area (um2)                    6,737         8,053
Cc, 2.0 fF/um2 plates (pF)               247.5         248.4
Cc with the kit's perimeter term (pF)    251.3         251.6
Cc density, plates only (fF/um2)         2.84          3.78
Cc density with perimeter (fF/um2)       2.88          3.83
=======================================  ============  ============

Every tap region of the three cells is checked by ``tests/test_layout_taps.py``
(``make unit``), which walks from each p+ and n+ tap through contacts and
metal, never through a well or a MIM plate's own contact, to a label of its
rail. On the tree before these changes it finds the 12 NMOS rings and Rz's
ring of the error amplifier with no metal path to vss, and no substrate tap
in the pass array.

The density before is per unit pitch (28.9 by 30.5 um). After, it is over
the tile's footprint of 65,675 um2, edges included. Most of what remains on
pa is the cascode diode's own well (29 fF to vss) and its gate over that well
(24 fF to dc), which the routing does not set.

The regulator was run with the three cells extracted (``signoff sim
signoff/bitreg.toml loop --corner ff_hot`` and ``step --corner tt``), on the
tree before these changes and after. The other leaves are schematics in both.

======================================================  ========  ========
Run                                                     before    after
======================================================  ========  ========
loop, ff_hot, 10 mA, 100 nF, ESR 0 (deg)                57.6      59.4
loop, ff_hot, 10 mA, 100 nF, ESR 0.3 Ohm (deg)          80.1      82.1
loop, ff_hot, least of the 12 rows (deg)                57.07     57.04
loop, ff_hot, 0 mA, 1 uF (deg)                          21.6      21.6
step, tt, undershoot, ESR 0 (mV)                        24.286    24.281
======================================================  ========  ========

The least margin is at 0.1 mA and 1 uF, where the crossover (4.9 kHz) is far
below the mirror poles, so the wiring does not move it.

Cc density short of 3.8 fF/um2 with plates alone
   At the 0.84 um spacing rule a square plate of side a covers
   (a / (a + 0.84))^2 of its pitch, so 25 um units reach 3.74 fF/um2 and the
   kit's largest 30 um units 3.78 fF/um2 from the plates' 2.0 fF/um2 alone.
   With the kit's perimeter term the 30 um tile reaches 3.83 fF/um2, and
   25 um units would give 3.80 before the tile's edges. The 30 um unit was
   chosen. 69 units keep the total within 0.1% of the 99 units of 25 um with
   the perimeter term (0.4% more on plates alone), and the schematic's C1 and
   C2 now read 30 by 30 um with MF=69.

Via4 drawn at the cut size
   The vin stack from the metal 3 plate to metal 5 first had a 0.8 um via4,
   which is the cut, not Magic's contact. Magic wrote no cut, so metal 5 was
   a net of its own and LVS found one cap_mim_m3_2 top plate off vin. The
   contact is now drawn at 1.18 um.

Narrow metal 5 at the vin stack
   The metal 5 tab from the stack to the plate overhung the plate's edge by
   0.7 um (m5.1). The tile's left edge now lines up with the tab.

Plate spacing judged across an inner corner
   Where the units beside the amplifier meet the block below, the metal 3
   plates of two units touched only at a corner. KLayout's capm.2b then
   judged the 1.2 um spacing of bottom plates across the gap outside metal 3.
   The inner corner is filled with metal 3.

Ring contacts at the corners of the pass array
   The contact lines of both new rings ended flush with their 0.17 um li1 at
   the corners, which left no li1 overlap of licon in either direction
   (li.5). The li1 over the contact lines is now 0.33 um wide.

Cascode wells with no label
   The first run of the tap test found the wells of M10 and M12 on no named
   net, although they are tied by metal to pa and pc. Those two nets are now
   labelled, without ports, on their buses.

Own extraction and CI time
--------------------------

The drawn cells are simulated from netlists that ``make extracted`` writes
into ``build/pex/``. ``layout/extract.tcl`` reads the cell's GDS into Magic,
flattens it and extracts capacitance only. ``layout/extracted_netlist.py``
then writes the netlist with the schematic's ports and port order, joins the
wiring capacitors of each net pair, writes Magic's untied substrate as node 0
and merges parallel devices of the models that the Makefile lists for the
cell. Devices are merged only where they share all four nets, length and
width per finger, with w, nf, ad, as, pd and ps summed (drain and source
areas exchanged for a device turned round). Only the pass array's fingers
are listed, because every unit of the error amplifier's pairs and mirrors
and of the follower keeps its own mismatch draw. The pass array becomes one
device of w = 7000, l = 0.5 and nf = 350. signoff takes the netlists through
the ``extracted`` key of each ``[[cell]]`` and checks them in its pex check.
Failures met on the way:

Ports missing from Magic's netlist
   A GDS read back into Magic carries its port names as plain labels, so the
   flat netlist has a ``.subckt`` line without ports. The script takes the
   ports and their order from the cell's schematic netlist, and fails when a
   port has no net of that name.

Raw extractions deleted by make
   make removed Magic's raw netlists as intermediate files, so each build
   extracted the cells again. They are now marked secondary.

Plate overlap removal refused
   With the metal overlap inside the MIM footprints taken off (next
   subsection), the error amplifier's netlist holds 3,293 fF of wiring
   against the 12,720 fF that Magic finds. signoff's pex check refuses a
   netlist under half of Magic's capacitance, and with the cell refused it
   gives no value for any row that simulates it. The overlap is therefore
   kept in the simulated netlist, as in signoff's own extraction, and the
   script's removal (``--plate-overlap``) is exercised by its tests only. The
   open item stands in ``signoff/pending`` as ``cc_plate_overlap``.

Limits of the drawn cells out of date
   The lock check failed in the three configurations of the drawn cells,
   because their limits files still carried the source card's ``xhigh``
   factors. They were copied again from the lock.

No pytest for python3
   The python3 first on PATH here had no pytest, and the distribution's own
   python3 refuses pip (PEP 668). ``.ci/run`` now makes a virtual environment
   in ``build/venv`` after ``make clean``, installs ``requirements.txt`` into
   it, puts its bin folder first on PATH, so that the post scripts and
   command benches that signoff starts as ``python3`` get its packages, and
   passes its interpreter to make as ``PYTHON``. The set-up steps alone, then
   ``make unit``, passed in a clean clone with an empty HOME and
   ``/usr/bin`` first on PATH (184 tests). A command bench that imports
   matplotlib passed under ``signoff sim`` with the virtual environment first
   on PATH and failed with the distribution's python3 first.

Trapezoidal ringing at a 1 us step
   With the largest step of the load deck raised from 100 ns to 1 us, the
   no-load plateau read 1.79347 V against 1.79667 V at tt. It is the
   trapezoidal ringing at light load. Gear at 1 us gives 1.79667 V, and every
   other figure of the deck within 0.01%.

Stacked MIM unit against the kit's model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mim-unit`` draws one Cc unit with the error amplifier's own
procedure (a 25 by 25 um cap_mim_m3_1 under a quarter-turned cap_mim_m3_2,
at the full rows' pitch), extracts it as ``make extracted`` does, and
simulates the kit's two MIM models at tt in ngspice (AC at 1 MHz). In Cc the
middle plate (metal 4) is rc and both outer plates are vin.

=========================================================  ==========
Part of one unit                                           fF
=========================================================  ==========
cap_mim_m3_1, kit model at tt                              1,266.5
cap_mim_m3_2, kit model at tt                              1,266.5
Magic, metal 4 to metal 3                                  58.67
Magic, metal 4 to metal 5                                  47.73
of which plate overlap inside the footprints               95.23
Magic, metal 3 to metal 5                                  0.45
=========================================================  ==========

Magic adds 106.4 fF between rc and vin to the 2,533 fF of the models (4.2%),
95.2 fF of it (3.76%) from the plate overlap inside the footprints (625 um2
at the tech file's 84.03 and 68.33 aF/um2). The MIM top plate lies between
the bottom plate and the metal above it and is joined to that metal, so
inside the footprint no field runs between the two metals besides the MIM's
own. The kit's model, an area and a perimeter term between the two
terminals, already holds it. Magic's sky130 tech file keeps the MIM layers
on planes of their own, which do not shield the metal 3 to 4 and 4 to 5
overlap, so the overlap is counted twice: 9.43 pF on the 99 units of Cc,
which lowers the zero by about 4%. The other 11.2 fF a unit (overlap outside
the top plate and fringe) is kept. The netlist keeps the double count for
the reason given above.

Step bench on both netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/bitreg.toml step --corner tt -j 1`` with the 100 ns
trapezoidal deck, the two runs side by side on the shared 8-core machine,
CPU time from ``/usr/bin/time`` over the three runs (ESR 0, 0.1 and 0.3 Ohm):

==============================  ========  ==================  ====================
Netlist of the drawn cells      CPU (s)   Wall per run (s)    Undershoot (mV)
==============================  ========  ==================  ====================
signoff's extraction            258.6     79 to 85            24.286, 24.275, 24.242
own extraction, fingers merged  124.7     35 to 40            24.290, 24.269, 24.241
==============================  ========  ==================  ====================

The undershoot agrees within 0.006 mV.

Time steps of the long decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The load, line, trim, mismatch and step decks held every run to a 100 ns
largest step over 0.4 to 4.9 ms, so the step limit, not the circuit, set the
number of points (19,131 on the load deck at tt against 2,196 with the new
setting). They now use gear at a 1 us largest step. The step deck keeps its
breakpoints every 25 ns for 30 us after the edge. Direct ngspice runs of the
decks that signoff generated, on the own extraction at tt:

===========  ============  ===========  ===============================================
Deck         Before (s)    After (s)    Figures before and after
===========  ============  ===========  ===============================================
load         32.2          4.7          identical to 5 digits but ea_source_headroom_v
                                        1.69493 and 1.69503 V
line         25.8          4.7          identical
trim         103.7         11.3         identical trim_codes.txt and figures
mismatch     8.7           2.4          identical (nominal sample)
step         31.1          18.7         undershoot 24.269 and 24.267 mV, rest identical
===========  ============  ===========  ===============================================

The same comparison at ff_hot and ss_cold (trim, step and line, direct
ngspice) gives identical trim figures, line regulation and step figures but
the undershoot, which reads 22.213 and 22.212 mV at ff_hot and 27.891 and
27.883 mV at ss_cold (ESR 0.1 Ohm), and the load deck at both corners agrees
within 0.01%. Every run reached the working state, which each deck checks
before it prints a figure. Through ``signoff sim`` at tt the rows of these
benches read as before: load, trim and step give the values of the earlier
runs on the own extraction, line regulation is 0.116667 mV/V in both, and
the 30-sample mismatch spread reads −2.7648% before and −2.7657% after. Line
and mismatch at tt took 380 s of CPU before and 99 s after.

Two of the regulator's planted faults were rerun on the new decks and the
own extraction (``signoff run signoff/bitreg.toml --only faults -j 2``,
stopped before trim_last_bit_kept because the check also reruns every clean
row). trim_taps_swapped reads monotonic 0 at all three corners in 44 s of
wall time, and ea_bias_sink_long puts the model's undershoot at 82.9 to
129.5 mV in 100 s.

CI estimate
~~~~~~~~~~~

No whole CI run was made with these changes. The table scales the sums of
run times of the last CI run (README, Bench times, signoff's own extraction,
trapezoidal decks) by ratios measured here at tt. The merged pass fingers
halve a transistor run (0.48 on step and on two startup runs, 86.7 against
41.8 s of CPU, settling 52.568 and 52.549 us, and 0.37 on the 13 loop runs
at tt, 95.3 against 35.2 s, worst phase margin 57.643 and 57.651 deg), and
gear at 1 us cuts the
decks above by the ratios in the previous table. Benches without a measured
ratio are marked.

==================  ==============  ================  ==========================
Bench               Before (s)      Estimate (s)      Basis
==================  ==============  ================  ==========================
startup             1,607           770               merge
step                811             230               merge, gear
mismatch            773             105               merge, gear
load                908             65                merge, gear
line                716             55                merge, gear
trim                800             50                merge, gear
loop                306             115               merge
model               267             160               not measured
trim_logic          190             150               not measured
others              217             155               merge on the regulator's
==================  ==============  ================  ==========================

That is about 31 CPU-minutes of benches against 110. The three planted
faults of the regulator rerun trim at each corner, the model bench at each
corner and trim_logic once, about 6 CPU-minutes against 21. The three
configurations of the drawn cells took 111 s of CPU together here (36, 15
and 19 s of wall time). The whole run should then need about 45 CPU-minutes.
Its wall time is then set by the longest single runs, trim_logic (190 s in
the last CI run) and the model bench (97 s), with the planted faults after
the rows.

The startup and iq decks were not changed. On copies of them, gear at a
100 ns largest step gave the startup settling times of the 20 ns trapezoidal
deck within 0.1 us (70.19 against 70.27 us at ss_cold and 40.13 against
40.15 us at ff_hot, 1 uF and 10 mA, hold and clamp release within 0.1 us) in
a third of the time, and gear at 1 us gave the quiescent current of the
100 ns deck (102.136 against 102.128 uA at tt) in a fifth of the time.

Model supply paths
------------------

Figures in this section come from ``signoff sim signoff/bitreg.toml model``
at the corner named, with the drawn cells extracted, unless another run is
named.

Line step of the wrong sign
   When VIN fell from 3.6 to 3.0 V in 1 us at 10 mA and 100 nF, the
   transistors rose 10.6 mV and then dipped 1.2 mV, while the model only
   dipped 2.8 mV. The model had no path from VIN but the pass array's and the
   follower's. In the transistors vref moves against VIN as -jw·160 ns from
   1 kHz to 100 kHz (AC run of the reference with the opened core as its
   load, tt), so the falling ramp kicks vref up by about 93 mV, and the soft
   start turns the kick into 9 mV on ss. The model now carries vref's slope
   and kick, the share of VIN that reaches ss directly and the OTA's output
   conductance and capacitance split between VIN and VSS, all fitted from
   block runs.

Capacitance at ea with the follower held
   With pg held by a source the follower's gate-source capacitance counted
   as capacitance to ground, 152 fF at 1 MHz against 88 fF with pg following
   ea (tt). The fit now drives ea, pg and VIN in turn with the other two
   held and combines the three runs so that pg follows ea as the follower
   built would make it (gain 0.977 at tt), and takes C at ea over 1 to
   3 MHz instead of at 1 GHz, where the follower no longer follows. The
   effective C at ea is 88 to 89 fF at the three corners, over its 80 fF
   budget.

Kick on a falling supply smaller than the small signal
   With the kick taken from the AC run (-247 ns at ss_cold) the model rose
   16.1 mV against 11.6 mV on the transistors (39%). A transient of the
   reference alone with VIN stepping 0.6 V down and back in 1 us shows an
   area of -191 ns on the falling edge and -271 ns on the rising one,
   because a kick of 150 mV is no longer small for the reference's op-amp.
   The model takes the kick from that transient, one value for each
   direction of the supply, and the pole from the AC run. The error at
   ss_cold fell to 8.9%.

False operating point in the reference step deck
   At ff_hot the step deck started from vref = 5.03 V with gmin at 1e-10 S,
   the value that had served the opened core. The deck now tries each gmin
   in turn until vref and hold start in the working state.

Slow dip missing after the line step
   The model dipped 0.2 to 0.4 mV after its rise where the transistors dip
   1.2 to 1.4 mV. The follower's law had been fitted with pg swept against a
   held ea, so its drain conductance counted as transconductance and the
   model's follower gain was 0.998 against 0.977, and at ss_cold ea moved
   15 mV too little against VIN after the step. The drain conductance is now read
   from the held runs (gds/gm of 0.020 at tt) and enters the law as a shift
   of the gate drive with pg, and the law is fitted again on the shifted
   drive. The dip at tt became 0.86 mV against 1.19 mV.

Bench time
   The transistor step started with a 10 us power-on ramp and waited 390 us,
   and it set breakpoints every 25 ns for 30 us after the edge. The
   breakpoints took 30 s of its 40 s and moved the undershoot by 3 uV
   (24.270 against 24.273 mV at tt, direct ngspice runs of the deck). The transistor
   runs now start from the checked operating point of the psrr bench, with
   no breakpoints. The OTA transfer sweep of 121 points took 19 s, and the
   saturated output sweeps 30 s at ff_hot, because saturated points converge
   slowly. The transfer is now swept at 5 mV steps near zero and 30 mV
   steps beyond, and the saturated output sweeps at 0.1 V steps. With the
   line step and the rejection added, the bench's command takes 44, 45 and
   49 s at tt, ss_cold and ff_hot against 84, 78 and 94 s before, both
   measured with ``signoff sim ... -j 2`` on the same machine.

Brown-out monitor and power-on
------------------------------

The brownout cell holds the regulator through a dip of VIN: a detector sets a
latch whose output is hold, and the latch clears once VIN is good, a delay of
about 10 us has run, the core current has settled (the reference's own
settling detector, now hold_core) and a replica of the amplifier's input
device on vref has headroom. Runs of ``brownout``, ``vin_detector``,
``psrr`` and ``startup`` at tt, ss_cold and ff_hot on the schematic found the
following on the way.

- The detector's thresholds could not come from a dc sweep. Under the
  simulator's hspice mode each dc point is solved afresh, so the down sweep
  found the rising threshold again (2.5507 V both ways at tt). The bench
  ramps VIN 3.6 V in 1 ms each way instead, slow against every node of the
  detector.
- Divider and load of the detector in res_xhigh_po overflowed the resistor
  model's power function in the operating point of the psrr bench at ss_cold
  and ff_hot. Both are res_high_po now (2,750 um in all), recentred for its
  coefficient: falling 1.99 to 2.23 V, rising 2.32 to 2.58 V over the
  corners, 2.60 V worst over 20 mismatch samples.
- On recovery from a dip to 1.0 V the latch lost its state at ff_hot: VIN
  rose 2.6 V/us, the set input let go at the rising threshold, and the
  weakly held state node lagged VIN until the other side flipped. Hold fell
  during the edge and VOUT went to 2.1 V. Small capacitors from state to VIN
  and from stateb to VSS keep the latch set through the edge.
- A strong latch pull-up on state (the first fix of that case) left the
  operating point without convergence at ss_cold, as did gating the delay
  node by the core and headroom conditions: every gmin and source stepping
  failed, and the check read the last iterate (VOUT 0.56 V, clamp set).
  The latch is weak and symmetric with the two capacitors, and the core and
  headroom conditions gate the clear path in series instead of the delay.
- A delay source of 0.5 um by 20 um left the delay node at 1.25 V in that
  non-converged state; the source is 1 um by 4 um at a quarter of the bias,
  with 3.2 pF of stacked MIM for about 10 us.
- With a weak pull-down on hold (to slow its fall) hold was a high-impedance
  node near the switches it drives: the tt operating point moved vref by 5 mV
  and the psrr at 100 Hz fell from 91 to 49 dB. Hold is driven strongly both
  ways.
- At release with VOUT still near its level (the dip case) the follower took
  pg from VIN down to ea plus its gate-source voltage, which turned the pass
  array on for a few hundred ns: +250 mV at tt. ss is preset some 30 mV under
  fb during hold (a 0.5 uA sink from the replica bias through the preset
  switch), so the amplifier starts with ea up, and the kick fell to a few mV.
- A pull-up of ea during hold removed the rest of the kick but made the
  reference fall into its false state (vref 5 V, above VIN) at the release
  at ff_hot in the trim and step benches; it was taken out. The brown-out
  peak is 1.849 V at ss_cold without it.
- The crossings run found the clamp released 34 ns after hold falls at
  ss_hot_high with 1 µF and 0.1 mA, with hold, the clamp latch and the trip
  node ringing from step to step after the now fast edge of hold; power-on
  there settles at 120.2 µs. It is not mended yet (``doc/crossings.rst``).
- The clamp latch of power_on came up set in some operating points once hold
  could be asserted on the way; its pull-ups M33 and M36 are four times the
  others, so with hold low it comes up released.

Attempts on the open rows
-------------------------

Phase margin at the crossing of fast devices with high passives (fourth
attempt, after the three recorded under Phase margin at a crossing). With the
redrawn OTA wiring the crossing reads 47.4 degrees (``signoff sim
studies/crossings.toml loop``, extracted core, 10 mA, 100 nF, ESR 0). A 2 um
sense finger on pg whose current, mirrored into ibias_buf, raises the
follower's bias with the load gave at least 53.2 degrees at all five
crossings, but raised the undershoot from 24.3 to 29.1 mV at tt and 27.9 to
34.3 mV at ss_cold, because the follower's gate-source voltage now moves with
the load too, and the model, which has no such bias, missed the transistors'
undershoot by 21.5% at ss_cold. A 0.8 pF filter on the sense node did not
change the undershoot. It was taken out until the model carries a
load-dependent follower bias.

Supply rejection (first attempt). 2.3 MOhm of res_xhigh_po in series with the
soft start's R2, bypassed until the backstop timer has run out, put the
filter's corner near 1 kHz in operation: psrr 59.1, 54.4 and 60.1 dB at tt,
ss_cold and ff_hot with 1 uF. The line step then no longer rose with vref's
kick (the transistors dipped 1.6 mV instead of rising 10.6 mV), and the model,
refitted with the slower filter, missed its line-step excursion by 30 to 56%,
because its other supply paths carry the smaller step less well. It was
taken out; the stretch row reads 36.6 dB at ss_cold (``psrr``, schematic of
the leaves, drawn cells extracted).

CI cost
-------

The clean-clone run of ``.ci/run`` with the merged pass fingers, the gear
decks and the brown-out benches took 9 min 7 s of wall time and 40.8 min of
CPU on 8 cores, against 23 min 56 s and 131 min before. Its first attempt
failed in two places, both mended: with the distribution's tools first on
PATH the logic bench compiled with an older iverilog whose output the vvp
runtime of ngspice's d_cosim refused (the bench now uses the iverilog
installed beside ngspice), and the settling row of the 1 ms ramp read a
negative time after the ramp, because VOUT settles before VIN reaches its
final value (the row now counts from the start of the ramp). Two of the 30
mismatch samples printed an overflow of res_xhigh_po's power function in the
operating point at time zero, which made signoff drop their figures; the
mismatch deck starts from zero with ``uic``, as VIN does.

Before that run, short runs of the merged tree found two more failures, also
mended. The load staircase missed its own settling check at ss_cold and
85 °C (VOUT still rising 0.57 mV over 40 µs on the 0.1 mA plateau, with the
brown-out monitor bypassed too, so the cause is the slow recovery from no
load with the new resistor factor); the 0.1 mA plateau is 600 µs long now.
The model fit's reference line run at ff_hot ended with an overflow of
res_xhigh_po's power function at the first gmin tried, which stopped the
fit instead of trying the next gmin; the fit now goes on to the next gmin.
