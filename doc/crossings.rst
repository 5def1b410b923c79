Crossings
=========

The signed-off corners pair slow devices with cold, low supply and high
passives, and fast devices with hot, high supply and low passives. The runs
below cross those ranges the other way, once, outside CI, with
``studies/crossings.toml``, which adds the crossing corners to the sign-off
configuration and simulates the drawn core extracted and the rest on the schematic.
Each corner carries its own ``xhigh``, the res_xhigh_po card's factor at its
temperature and resistor corner (the formula is in the configuration).

==================  =======  ======  ======  ==================  =======
Corner              Devices  Supply  T (°C)  Resistors and caps  xhigh
==================  =======  ======  ======  ==================  =======
ss_hot_high         ss       3.6 V   85      typical             0.8615
ff_cold_low         ff       3.0 V   −40     typical             1.1720
ff_hot_low          ff       3.0 V   85      typical             0.8615
ff_passive_high     ff       3.6 V   85      high                0.8525
ss_passive_low      ss       3.0 V   −40     low                 1.1622
==================  =======  ======  ======  ==================  =======

Command: ``make crossings`` (its first ``signoff sim`` for the benches below,
then the load and line rows), run on the landing with the brown-out monitor,
the redrawn error amplifier and pass array simulated from the project's own
extracted netlists, and the loaded card's ``xhigh``. Every block's shortest
bench ran at each crossing: the reference (``reference_start``,
``reference_loop``, ``bias_loop``), the divider (``trim``) and the
regulator's own benches, which carry the error amplifier, the gate buffer,
the pass array, power_on and the brownout cell (``step``, ``startup``,
``loop``). The drawn cells' own block benches were not run at the crossings.
Worst value of each row at each crossing:

=========================  ===========  ===========  ==========  ===============  ==============  ============
Row (limit)                ss_hot_high  ff_cold_low  ff_hot_low  ff_passive_high  ss_passive_low  Result
=========================  ===========  ===========  ==========  ===============  ==============  ============
undershoot (≤ 50 mV)       24.1         24.7         22.8        21.3             28.0            met
phase_margin (≥ 50°)       58.5         60.4 (6 of   55.7        **47.4**         51.8            missed once,
                                        12 runs                                                   6 runs lost
                                        lost)
startup_settle (≤ 100 µs)  **120.2**    62.4         58.5        68.6             49.8            missed once
startup_peak (≤ 2.0 V)     1.825        1.800        1.811       1.816            1.802           met
1 ms ramp peak (≤ 2.0 V)   1.810        1.796        1.808       1.808            1.800           met
1 ms ramp settle (≤ 1100)  727          854          814         692              933             met
trim rows                  met          met          met         met              met             met
reference_phase_margin     67.1         63.4         66.1        70.2             61.5            met
reference_startup (µs)     at most 11.8 at every crossing                                         met
bias loop margin (°)       87.8         87.8         87.9        no value         87.6            1 run lost
=========================  ===========  ===========  ==========  ===============  ==============  ============

Findings of this run, all listed in ``signoff/pending``:

- The loop at ff_passive_high with 10 mA, 100 nF and zero ESR has 47.4
  degrees (46.8 before the OTA wiring was redrawn). The attempts on it are
  in the design notes.
- At ss_hot_high with 1 µF and 0.1 mA, power-on settles only at 120.2 µs.
  The clamp comparator releases the clamp 34 ns after hold falls, while
  hold, the clamp latch and the comparator's trip node alternate in sign
  from one time step to the next (the trapezoidal integrator ringing after
  the fast edge of hold), and the Rz-Cc node is left 112 mV off its
  operating point. The same early release shows at ff_passive_high with
  100 nF and 0.1 mA without missing the row.
- Two of the 20 mismatch samples at ff_passive_high with 1 µF and 10 mA end
  with VOUT at 3.59 V, and the bias loop at ff_passive_high finds a false
  operating point; at ff_cold_low six loop runs end without an operating
  point. These runs give no value.

The load and line rows sweep temperature inside each signed-off corner with
that corner's factor. They were run again at each crossing and at each
signed-off corner's other temperatures, each with the factor of its own
temperature (``signoff sim studies/crossings.toml load line --at temp=T``).
Every one meets the specification's 1.755 to 1.845 V and 5 mV/V: VOUT from
1.7914 to 1.8053 V, line regulation at most 0.37 mV/V.
