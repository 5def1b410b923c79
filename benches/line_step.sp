bitreg supply step from 3.6 to 3.0 V in 1 us at 10 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n iload=10m

* the step spans the whole supply range at every corner
vsupply supply 0 dc 3.6 pwl(0 3.6 20u 3.6 21u 3.0)
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
* res_xhigh_po can give a false operating point of hundreds of volts, so
* every operating point starts from the working state
.nodeset v(xdut.vref)=1.22 v(vout)=1.8

rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap {max(esr, 1u)}
cout cap 0 {cout}
* load current in amps on vset; it falls away below about 0.2 V, as the core's does
vset setting 0 dc {iload}
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(xdut.hold)
tran 10n 120u 0 200n
meas tran hold_before max v(xdut.hold) from=10u to=20u
meas tran hold_after max v(xdut.hold) from=20u to=120u
meas tran vout_before avg v(vout) from=15u to=20u
meas tran vout_low min v(vout) from=20u to=120u
meas tran vout_high max v(vout) from=20u to=120u
meas tran vout_end avg v(vout) from=110u to=120u
let dip_mv = 1000 * (vout_before - vout_low)
let rise_mv = 1000 * (vout_high - vout_before)
let shift_mv = 1000 * (vout_end - vout_before)
echo "hold_before_v = $&hold_before"
echo "hold_peak_v = $&hold_after"
echo "vout_dip_mv = $&dip_mv"
echo "vout_rise_mv = $&rise_mv"
echo "vout_shift_mv = $&shift_mv"
.endc
.end
