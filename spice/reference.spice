* reference: op-amp-forced bandgap with its start-up
* vamp and oagate open the core loop and the bias loop for the loop benches;
* every other user ties vamp to vref and oagate to oa
.subckt reference vin vss vref ibias_ea ibias_buf hold vamp oa oagate
xcore vref na nb vss bandgap_core                                   $ 8:1 pnp array in 3x3, r1 r2 r3
xamp vin vss na nb vamp ibias_ea ibias_buf sense nb1 oa oagate g bandgap_opamp  $ forces na = nb, bias sinks, sense copy
xstart vin vss sense vref hold nb1 na nb g bandgap_startup         $ kicks, hold released on settling
.ends reference
