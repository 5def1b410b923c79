model fit: soft-start node against the supply, with vref held
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the power-on block released and the ota on ss; vref and fb from sources,
* so that only the supply moves ss
vsupply vin 0 dc {vdd}
vvref vref 0 $VREF
vfb fb 0 $VREF
vhold hold 0 0
xea vin 0 ss fb ea ibias_ea rc error_amp
xpon vin 0 vref fb ss rc ibias_ea hold power_on
isink_ea ibias_ea 0 $SINK_EA
rea ea 0 1meg
cw_vref vref 0 20f
cw_fb fb 0 30f
cw_hold hold 0 40f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alter vsupply ac = 1
ac dec 20 1e3 1e7
let sr = real(v(ss))
let si = imag(v(ss))
wrdata ss_supply.txt sr si
.endc
.end
