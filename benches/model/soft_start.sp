model fit: soft start of the power-on block after hold is released
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* vref and the ota's bias from sources at the fitted values; fb follows ss
* as the closed loop makes it do
vsupply vin 0 {vdd}
vvref vref 0 $VREF
vhold hold 0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
xea vin 0 ss fb ea ibias_ea rc error_amp
xpon vin 0 vref fb ss rc ibias_ea hold power_on
isink_ea ibias_ea 0 $SINK_EA
vfb fb ss 0
rea ea 0 1meg
cw_vref vref 0 20f
cw_fb fb 0 30f
cw_hold hold 0 40f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ss)
tran 20n 80u 0 50n
wrdata soft_start.txt v(ss)
.endc
.end
