bitreg load regulation at the mid trim code, 0 and 0.1 to 10 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

* power-on at no load, then a staircase of loads held 300 us each, five
* tail time constants; a dc sweep or operating point can land
* res_xhigh_po and the latches in false states
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg

* code 0000 from the core logic
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap {max(esr, 1u)}
cout cap 0 {cout}

* load current in amps on vset; it falls away below about 0.2 V, as the core's does
* the 0.1 mA plateau is 600 us long, because the loop leaves no load slowly
vset setting 0 pwl(0 0 400u 0 400.1u 0.1m 1000u 0.1m 1000.1u 0.3m 1300u 0.3m 1300.1u 1m
+ 1600u 1m 1600.1u 3m 1900u 3m 1900.1u 10m)
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(vin) v(xdut.xcore.ea) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
* gear at a 1 us largest step gives the figures of 100 ns trapezoidal
* steps; trapezoidal steps of 1 us ring at light load, and 2 us let
* power-on land res_xhigh_po in a false state of several volts at ff_hot
option method=gear
tran 100n 2200u 0 1u

* each plateau is read over its last 20 us, and its drift against 20 us
* taken 40 us earlier
meas tran vout_0 avg v(vout) from=380u to=400u
meas tran vout_1 avg v(vout) from=980u to=1000u
meas tran vout_2 avg v(vout) from=1280u to=1300u
meas tran vout_3 avg v(vout) from=1580u to=1600u
meas tran vout_4 avg v(vout) from=1880u to=1900u
meas tran vout_5 avg v(vout) from=2180u to=2200u
meas tran early_1 avg v(vout) from=940u to=960u
meas tran early_5 avg v(vout) from=2140u to=2160u
meas tran ea_0 avg v(xdut.xcore.ea) from=380u to=400u
meas tran ea_5 avg v(xdut.xcore.ea) from=2180u to=2200u
meas tran vin_0 avg v(vin) from=380u to=400u
meas tran vref_0 avg v(xdut.xcore.vref) from=380u to=400u
meas tran clamp_0 avg v(xdut.xcore.xpon.clamp_on) from=380u to=400u
compose loaded values $&vout_1 $&vout_2 $&vout_3 $&vout_4 $&vout_5
let vout_low = vecmin(loaded)
let vout_high = vecmax(loaded)
let load_mv = 1000 * (vout_high - vout_low)
let source_headroom = vin_0 - ea_0
let drift_mv = 1000 * max(abs(vout_1 - early_1), abs(vout_5 - early_5))
echo "plateaus: $&vout_0 $&vout_1 $&vout_2 $&vout_3 $&vout_4 $&vout_5"
if (vref_0 > 1.1) & (vref_0 < 1.35) & (clamp_0 < 0.4) & (drift_mv < 0.5)
  echo "vout_min = $&vout_low"
  echo "vout_max = $&vout_high"
  echo "load_reg_mv = $&load_mv"
  echo "vout_0ma = $&vout_0"
  echo "ea_sink_headroom_v = $&ea_5"
  echo "ea_source_headroom_v = $&source_headroom"
else
  echo "error: the load staircase did not settle in the working state (drift $&drift_mv mV)"
end
.endc
.end
