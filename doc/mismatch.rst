Untrimmed spread by group
===============================================  ========  ===========  ===========
Group (cells)                                    Mean (%)  3 sigma (%)  Plan (%)
===============================================  ========  ===========  ===========
bandgap op-amp (bandgap_opamp, bandgap_startup)  −0.30     2.11         1.4
core resistors and pnp (bandgap_core)            0.03      0.40         1.0
error amplifier (error_amp, power_on)            0.05      1.02         0.5
divider (trim_divider)                           0.01      0.14         0.5 with EA
root sum of squares                                        2.38         1.8
all groups together (stretch row, tt)            −0.23     2.40         ±3
===============================================  ========  ===========  ===========

Runs: ``make mismatch-groups`` (schematic, the same 30 fixed seeds for every group), and the
``mismatch`` bench of the CI run for the last line. The bandgap op-amp's pair
and the error amplifier's pair each take about twice their share of the
plan's budget. The op-amp's offset reaches VOUT multiplied by about 16, and
the error amplifier's input pair is 40 µm² a device, far under the 1,200 µm²
of the op-amp's. The whole run still meets the stretch row's ±3%, with its
low end at −2.63%, so neither pair was enlarged.
