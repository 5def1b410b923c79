* reference: op-amp-forced bandgap with its start-up
.subckt reference vin vss vref ibias_ea ibias_buf hold
xcore vref na nb vss bandgap_core
xamp vin vss na nb vref ibias_ea ibias_buf sense bandgap_opamp
xstart vin vss sense vref hold bandgap_startup
.ends reference
