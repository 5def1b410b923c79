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
any                 settled level (V)           1.80052  1.79315  1.80328  1.80053
1 kHz, 100 nF       undershoot (mV)             23.36    27.02    21.37
\                   overshoot (mV)              21.19    24.56    19.22
\                   light-load end (mV)         0.01     0.02     0.00
1 kHz, 1 µF         undershoot (mV)             22.05    25.50    20.11
\                   overshoot (mV)              16.86    19.69    15.08
\                   light-load end (mV)         0.29     -0.17    0.13
10 kHz, 100 nF      undershoot (mV)             23.36    27.02    21.37    24.25
\                   overshoot (mV)              14.38    15.93    13.80    14.93
\                   light-load end 1 (mV)       6.18     7.20     5.30     6.43
\                   light-load end 5 (mV)       7.60     9.56     6.05     7.90
\                   light-load end 20 (mV)      7.60     9.57     6.05
10 kHz, 1 µF        undershoot (mV)             22.05    25.50    20.09
\                   overshoot (mV)              11.53    13.12    10.69
\                   light-load end 1 (mV)       8.65     9.03     8.54
\                   light-load end 5 (mV)       11.11    12.91    9.94
\                   light-load end 20 (mV)      11.11    12.92    9.94
==================  ==========================  =======  =======  =======  ===========

The transistor column covers 5 periods, the model's 10 kHz figures 20. The
1 kHz light-load ends are the same in every period, so one value is given.
The bench prints VOUT at the end of every light-load half period, in volts.

The worst undershoot is in the first period of every train, except the
1 kHz train on 1 µF at ff_hot, whose later periods undershoot 0.02 mV more.
Each edge is followed by a slow tail that decays with Rz·Cc, which is 50 µs
at ff_hot, 61 µs at tt and 74 µs at ss_cold in the fitted model. At 1 kHz
the 500 µs halves are long enough for VOUT to return to its settled level
before the next edge, within 0.3 mV on 1 µF. At 10 kHz the 50 µs halves are
not. The pass array only sources current, so in the light-load half VOUT
comes down only as fast as the loop turns the array off, and the tail of
each falling edge is still above the settled level when the load rises
again. VOUT climbs over the first few periods and then holds 6 to 10 mV
(100 nF) or 10 to 13 mV (1 µF) above its settled level at the end of each
light-load half. The overshoot is smaller at 10 kHz than at 1 kHz, because
at 10 kHz VOUT is still 6 to 14 mV low from the rising edge when the load
falls.

At tt the model's undershoot on the 10 kHz train with 100 nF is 0.89 mV
(3.7%) under the transistors', its overshoot 0.55 mV under, and its
light-load end after 5 periods 0.30 mV under. The two waveforms below are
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
0.1 mA, 100 nF         rise, up    0.49     0.26     0.63
\                      rise, down  5.80     7.98     4.47
\                      fall, up    7.72     9.03     6.39
\                      fall, down  0.97     0.90     1.04
0.1 mA, 1 µF           rise, up    0.17     0.00     0.34
\                      rise, down  1.31     1.87     0.95
\                      fall, up    3.00     3.70     2.26
\                      fall, down  0.96     0.88     0.93
10 mA, 100 nF          rise, up    0.84     0.82     0.88
\                      rise, down  12.11    16.60    9.81
\                      fall, up    10.20    11.36    8.94
\                      fall, down  0.86     0.88     0.89
10 mA, 1 µF            rise, up    0.84     0.81     0.89
\                      rise, down  10.65    14.74    8.43
\                      fall, up    9.21     10.36    7.93
\                      fall, down  0.88     0.90     0.92
=====================  ==========  =======  =======  =======

All figures are in millivolts. VOUT moves against the VIN edge: it dips when
VIN rises and rises when VIN falls, because the reference's output kicks
against the supply edge and the soft start passes the kick to the OTA's
input. A smaller excursion the other way follows as the loop's slow tail
settles. The rising edge gives the larger excursion, because the
reference's kick is 7 to 36% larger on a rising supply than on a falling
one (the ``model`` bench's fit).

The falling edge at 10 mA and 100 nF is the case that the ``model`` bench
runs on the transistors too, from 3.6 V with 0.1 Ω ESR instead of 0.3 Ω.
There the transistors rise 10.57, 11.60 and 9.61 mV at tt, ss_cold and
ff_hot, and the model 10.15, 11.32 and 8.91 mV (bitreg datasheet,
section Model).

Not run
-------

The trains other than 10 kHz with 100 nF have no transistor run, and the
transistor train was run at tt only. Of the line steps only the falling edge
at 10 mA and 100 nF has been compared with the transistors, in the
``model`` bench. No mismatch samples were run, and every case uses trim
code 0000 and 0.3 Ω ESR. The runs are not part of CI.
