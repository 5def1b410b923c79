* reference: op-amp-forced bandgap with its start-up
.subckt reference vin vss vref ibias_ea ibias_buf hold
xcore vref na nb vss bandgap_core                                   $ 8:1 pnp array in 3x3, r1 r2 r3
xamp vin vss na nb vref ibias_ea ibias_buf sense nb1 bandgap_opamp  $ forces na = nb, bias sinks, sense copy
xstart vin vss sense vref hold nb1 bandgap_startup                  $ kick into vref and the op-amp bias, hold
.ends reference
