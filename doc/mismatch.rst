Untrimmed spread by group
=========================

The stretch row on the untrimmed VOUT error is judged from a 30-sample
fixed-seed mismatch run of the ``mismatch`` bench at tt (1 mA, code 0000), as
mean and 3 sigma. ``make mismatch-groups`` repeats that run with one group's
mismatch at a time. Every instance outside the group is netlisted with its
kit parameter ``mult`` raised to 1e12, which divides its mismatch term away
and leaves its size and current alone. The MIM capacitors carry no ``mult``
term and keep their mismatch in every run, which has no effect on a DC
figure. The group runs are on the schematic, because the group's devices are
selected in the schematic netlists.

===============================================  ========  ===========  ===========
Group (cells)                                    Mean (%)  3 sigma (%)  Plan (%)
===============================================  ========  ===========  ===========
bandgap op-amp (bandgap_opamp, bandgap_startup)  −0.30     2.11         1.4
core resistors and pnp (bandgap_core)            0.03      0.40         1.0
error amplifier (error_amp, power_on)            0.05      1.02         0.5
divider (trim_divider)                           0.01      0.14         0.5 with EA
root sum of squares                                        2.38         1.8
all groups, schematic                            −0.26     2.33         ±3
all groups, extracted core (stretch row)         −0.26     2.59         ±3
===============================================  ========  ===========  ===========

Runs: ``make mismatch-groups`` (schematic, the same 30 fixed seeds for
every group), and the ``mismatch`` bench of ``make schematic-column`` and of
the CI run of 2026-12-25 (drawn core extracted) for the last two lines. The
bandgap op-amp's pair and the error amplifier's pair each take about twice
their share of the plan's budget. The op-amp's offset reaches VOUT multiplied by about 16, and
the error amplifier's input pair is 40 µm² a device, far under the 1,200 µm²
of the op-amp's. The whole run still meets the stretch row's ±3%, with its
low end at −2.85% on the extracted core, so neither pair was enlarged.
