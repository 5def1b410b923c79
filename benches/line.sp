bitreg line regulation, 3.0 to 3.6 V at 10 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

* power-on to the corner supply, then a staircase from 3.0 to 3.6 V held
* 300 us a step; a dc sweep can land res_xhigh_po and the latches in false
* states
vsupply supply 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 3.0 400u 3.0 401u 3.15 700u 3.15 701u 3.3
+ 1000u 3.3 1001u 3.45 1300u 3.45 1301u 3.6)
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg

rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap {max(esr, 1u)}
cout cap 0 {cout}

* load current in amps on vset; it falls away below about 0.2 V, as the core's does
vset setting 0 dc 10m
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
* gear at a 1 us largest step gives the figures of 100 ns trapezoidal
* steps; trapezoidal steps of 1 us ring at light load, and 2 us let
* power-on land res_xhigh_po in a false state of several volts at ff_hot
option method=gear
tran 100n 1600u 0 1u

* each plateau is read over its last 20 us
meas tran vout_1 avg v(vout) from=380u to=400u
meas tran vout_2 avg v(vout) from=680u to=700u
meas tran vout_3 avg v(vout) from=980u to=1000u
meas tran vout_4 avg v(vout) from=1280u to=1300u
meas tran vout_5 avg v(vout) from=1580u to=1600u
meas tran early_5 avg v(vout) from=1540u to=1560u
meas tran vref_1 avg v(xdut.xcore.vref) from=380u to=400u
meas tran vref_5 avg v(xdut.xcore.vref) from=1580u to=1600u
meas tran clamp_1 avg v(xdut.xcore.xpon.clamp_on) from=380u to=400u
compose plateaus values $&vout_1 $&vout_2 $&vout_3 $&vout_4 $&vout_5
let reg = 1000 * (vecmax(plateaus) - vecmin(plateaus)) / 0.6
let reg_ref = 1000 * abs(vref_5 - vref_1) / 0.6
let drift_mv = 1000 * abs(vout_5 - early_5)
echo "plateaus: $&vout_1 $&vout_2 $&vout_3 $&vout_4 $&vout_5"
if (vref_1 > 1.1) & (vref_1 < 1.35) & (clamp_1 < 0.4) & (drift_mv < 0.5)
  echo "reg_mv_per_v = $&reg"
  echo "vref_reg_mv_per_v = $&reg_ref"
else
  echo "error: the supply staircase did not settle in the working state (drift $&drift_mv mV)"
end
.endc
.end
