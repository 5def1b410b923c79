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
ss_hot_high         ss       3.6 V   85      typical             0.9215
ff_cold_low         ff       3.0 V   −40     typical             1.1070
ff_hot_low          ff       3.0 V   85      typical             0.9215
ff_passive_high     ff       3.6 V   85      high                0.9125
ss_passive_low      ss       3.0 V   −40     low                 1.0972
==================  =======  ======  ======  ==================  =======

Command: ``make crossings`` (its first ``signoff sim`` for the benches below,
then the load and line rows). Every block's shortest bench ran at each
crossing: the reference (``reference_start``, ``reference_loop``,
``bias_loop``), the divider (``trim``) and the regulator's own benches, which
carry the error amplifier, the gate buffer and the pass array (``step``,
``startup``, ``loop``). The drawn cells' own block benches were not run at
the crossings. Worst value of each row at each crossing:

=========================  ===========  ===========  ==========  ===============  ==============  ===========
Row (limit)                ss_hot_high  ff_cold_low  ff_hot_low  ff_passive_high  ss_passive_low  Result
=========================  ===========  ===========  ==========  ===============  ==============  ===========
undershoot (≤ 50 mV)       25.5         23.7         24.2        22.6             26.7            met
function (V)               1.801        1.793        1.800       1.801            1.794           met
phase_margin (≥ 50°)       57.9         57.5         55.0        **46.8**         52.9            missed once
startup_settle (≤ 100 µs)  50.4         56.1         55.8        64.4             44.4            met
startup_peak (≤ 2.0 V)     1.812        1.801        1.808       1.811            1.803           met
trim_span_down (≥ 4%)      4.88         4.94         4.89        4.88             4.93            met
trim_span_up (≥ 4%)        4.26         4.33         4.27        4.26             4.31            met
trim_step_min (≥ 0.3%)     0.606        0.615        0.609       0.604            0.614           met
trim_step_max (≤ 0.8%)     0.610        0.619        0.612       0.611            0.617           met
trim_monotonic             1            1            1           1                1               met
reference_phase_margin     62.8         57.2         61.8        65.7             55.4            met
reference_startup (µs)     10.6         11.8         10.6        10.7             11.6            met
bias loop margin (°)       87.9         87.8         87.9        88.1             87.6            met
bias loop start-up (µs)    18.1         21.6         16.7        18.1             22.4            met
=========================  ===========  ===========  ==========  ===============  ==============  ===========

The one miss is the loop at ff_passive_high with 10 mA, 100 nF and zero ESR:
46.8 degrees. There the fast pass array raises the crossover, while the high
resistor corner raises Rz and so the mid-band gain, and the high capacitance
corner lowers the ea and mirror poles. Rz sets the balance between this case
and the light-load case of the opposite crossing. In the same runs with Rz
changed in the extracted netlist, 0.215 MOhm gives 52.0 degrees at
ff_passive_high but 49.4 degrees at ss_passive_low with 0.1 mA and 1 µF, and
0.200 MOhm gives 55.9 and 46.5 degrees. Meeting both needs a larger Cc, which
keeps the zero below the light-load crossover while Rz falls. The case is
listed in ``signoff/pending`` and Rz is left at 0.235 MOhm, which holds every
signed-off corner at 55.9 degrees or more.

The load and line rows sweep temperature inside each signed-off corner with
that corner's factor. They were run again at each crossing and at each
signed-off corner's other temperatures, each with the factor of its own
temperature (``signoff sim studies/crossings.toml load line --at temp=T``):

==================  =====  ==========  ==========  ==================
Corner              T      vout_min    vout_max    line (mV/V)
==================  =====  ==========  ==========  ==================
ss_hot_high         85     1.8013      1.8014      0.12
ff_hot_low          85     1.8001      1.8002      0.20
ff_passive_high     85     1.8003      1.8007      0.38
tt_hot              85     1.8006      1.8008      0.07
ss_cold_at_85       85     1.8016      1.8019      0.38
ff_cold_low         −40    1.7931      1.7932      0.08
ss_passive_low      −40    1.7945      1.7947      0.10
tt_cold             −40    1.7937      1.7938      0.03
ff_hot_at_m40       −40    1.7931      1.7931      0.03
ss_cold_at_27       27     1.8010      1.8013      0.27
ff_hot_at_27        27     1.7996      1.7997      0.03
==================  =====  ==========  ==========  ==================

All of them meet the specification's 1.755 to 1.845 V and 5 mV/V.
