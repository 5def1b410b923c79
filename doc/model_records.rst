Model records
=============

Load-step trains and line steps last milliseconds, which is too long for the
transistor benches of CI, so they are recorded on the Verilog-A model of the
regulator (``model/bitreg.va``). At each corner the model's parameters are
first fitted from block simulations of that corner, with error_amp,
gate_buffer and pass_array extracted from their layouts and the other cells
on the schematic, in the same way as the ``model`` bench of the sign-off
configuration. The fitted model then runs every case below. One transistor
run of the 10 kHz train with 100 nF, on the same netlists, is made at tt to
show how closely the model follows the transistors over several periods.

Every figure in the tables is from one run,
``signoff sim studies/model_records.toml records --corner tt,ss_cold,ff_hot``
(``make model-records``). The figures are from the model with parameters
fitted on the extracted drawn cells, except the column marked as
transistors, which is the transistor run at tt. The bench is
``studies/model_records.py`` with its decks in ``studies/records/``.

Test conditions
---------------

Every case uses the output network of the sign-off benches (1 nH of bond
wire, 0.3 Ω ESR and the output capacitor), a 0.1 Ω source resistance on VIN,
trim code 0000, and the load law of the sign-off benches. A train steps the
load between 0.1 mA and 10 mA with 100 ns edges at 50% duty. The model starts
from its operating point at 0.1 mA and the first edge is at 200 µs. The 1 kHz
train runs 4 periods and the 10 kHz train 20 periods. The transistor run
starts with a 10 µs power-on ramp, because its operating point is unreliable,
and runs 5 periods of the 10 kHz train from 400 µs. For a line step VIN
rises from 3.0 to 3.6 V in 1 µs at 200 µs, is held for 500 µs, and falls
back in 1 µs, at a fixed load. Trains run at the corner's supply and line
steps between the ends of the supply range at every corner.

The model runs use the gear method with a 200 ns largest step, because the
trapezoidal method lets VOUT alternate by about 2 mV from step to step at
light load on 1 µF. Each source edge is a breakpoint. In a shorter check at
ff_hot, with an earlier fit, a 20 ns largest step moved no train or line
figure by more than 0.05 mV. The transistor run, on 100 nF, uses the
trapezoidal method with a 100 ns largest step, as the sign-off step bench
does.

Each figure is taken against a settled level, which is the mean of VOUT
over the 20 µs that end 1 µs before the first edge of a train, or before
each VIN edge of a line step. That mean must agree within 0.5 mV with the
mean over the 20 µs before, or the bench fails.

Load-step trains
----------------

The undershoot is the worst drop below the settled light-load level while
the load is at 10 mA, and the overshoot the worst rise above it after the
falling edge, both over every period. Light-load end N is VOUT 1 µs before
the rising edge that ends period N, given in millivolts above the settled
level. The settled level is the same for every train at a corner within
0.01 mV.

==================  ==========================  =======  =======  =======  ===========
Train               Figure                      tt       ss_cold  ff_hot   tt,
                                                                           transistors
==================  ==========================  =======  =======  =======  ===========
any                 settled level (V)           1.80045  1.79479  1.80004  1.80045
1 kHz, 100 nF       undershoot (mV)             23.29    25.52    22.39
\                   overshoot (mV)              20.87    23.02    19.92
\                   light-load end (mV)         0.00     0.02     0.00
1 kHz, 1 µF         undershoot (mV)             21.70    23.85    20.83
\                   overshoot (mV)              16.62    18.55    15.58
\                   light-load end (mV)         0.26     0.02     0.20
10 kHz, 100 nF      undershoot (mV)             23.29    25.52    22.39    24.30
\                   overshoot (mV)              14.18    14.96    14.28    14.95
\                   light-load end 1 (mV)       6.06     6.68     5.50     6.44
\                   light-load end 5 (mV)       7.45     8.88     6.27     7.92
\                   light-load end 20 (mV)      7.45     8.89     6.27
10 kHz, 1 µF        undershoot (mV)             21.70    23.85    20.83
\                   overshoot (mV)              11.36    12.34    11.04
\                   light-load end 1 (mV)       8.51     8.52     8.85
\                   light-load end 5 (mV)       10.92    12.08    10.33
\                   light-load end 20 (mV)      10.92    12.08    10.33
==================  ==========================  =======  =======  =======  ===========

The transistor column covers 5 periods, the model's 10 kHz figures 20. The
1 kHz light-load ends are the same in every period, so one value is given.
The bench prints VOUT at the end of every light-load half period, in volts.

The worst undershoot is in the first period of every train. Each edge is
followed by a slow tail that decays with Rz·Cc, which is 50 µs at ff_hot,
61 µs at tt and 74 µs at ss_cold in the fitted model. At 1 kHz the 500 µs
halves are long enough for VOUT to return to its settled level before the
next edge, within 0.3 mV on 1 µF. At 10 kHz the 50 µs halves are not. The
pass array only sources current, so in the light-load half VOUT comes down
only as fast as the loop turns the array off, and the tail of each falling
edge is still above the settled level when the load rises again. VOUT
climbs over the first few periods and then holds 6 to 9 mV (100 nF) or 10
to 12 mV (1 µF) above its settled level at the end of each light-load half.
The overshoot is smaller at 10 kHz than at 1 kHz, because at 10 kHz VOUT is
still 7 to 10 mV low from the rising edge when the load falls.

At tt the model's undershoot on the 10 kHz train with 100 nF is 1.01 mV
(4.2%) under the transistors', its overshoot 0.78 mV under, and its
light-load end after 5 periods 0.47 mV under. The two waveforms below are
from a second run at tt alone, made by ``python3 doc/plot_datasheet.py
model_train`` through the same command, which printed the same figures.

.. image:: images/model_train.png
   :alt: VOUT of the transistors and of the model on the 10 kHz train at tt

Line steps
----------

For each edge of VIN the settled level is taken before the edge, and the
largest excursions of VOUT above and below it are read from the edge to the
next edge (or to the end of the run).

=====================  ==========  =======  =======  =======
Case                   Figure      tt       ss_cold  ff_hot
=====================  ==========  =======  =======  =======
0.1 mA, 100 nF         rise, up    0.76     1.01     0.75
\                      fall, down  0.76     1.00     0.74
0.1 mA, 1 µF           rise, up    0.60     0.86     0.58
\                      fall, down  0.60     0.86     0.58
10 mA, 100 nF          rise, up    2.79     3.77     2.37
\                      fall, down  2.79     3.76     2.36
10 mA, 1 µF            rise, up    2.00     2.57     1.72
\                      fall, down  1.89     2.39     1.64
=====================  ==========  =======  =======  =======

All figures are in millivolts. The model moves VOUT only in the direction of
the VIN edge. The excursion against it (down after the rising edge, up after
the falling edge) is at most 0.001 mV in every case and is left out of the
table. The bench prints all four figures for each case.

Not run
-------

The line steps and the trains other than 10 kHz with 100 nF have no
transistor run, and the transistor train was run at tt only. The model's
line response has not been compared with the transistors'. No mismatch
samples were run, and every case uses trim code 0000 and 0.3 Ω ESR. The
runs are not part of CI.
