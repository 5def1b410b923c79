bitreg supply step from 3.6 to 3.0 V in 1 us at 10 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n iload=10m

* power-on to the corner supply, then 3.6 V, then the step, at every corner
vsupply supply 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 3.6 400u 3.6 401u 3.0)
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
vset setting 0 dc {iload}
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(xdut.xcore.hold) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
* a 1 us largest step can land power-on in a false state, so it is held
* to 100 ns
tran 10n 520u 0 100n
meas tran vref_before avg v(xdut.xcore.vref) from=380u to=400u
meas tran clamp_before avg v(xdut.xcore.xpon.clamp_on) from=380u to=400u
meas tran hold_before max v(xdut.xcore.hold) from=380u to=400u
meas tran hold_after max v(xdut.xcore.hold) from=400u to=520u
meas tran vout_before avg v(vout) from=390u to=400u
meas tran vout_low min v(vout) from=400u to=520u
meas tran vout_high max v(vout) from=400u to=520u
meas tran vout_end avg v(vout) from=510u to=520u
let dip_mv = 1000 * (vout_before - vout_low)
let rise_mv = 1000 * (vout_high - vout_before)
let shift_mv = 1000 * (vout_end - vout_before)
if (vref_before > 1.1) & (vref_before < 1.35) & (clamp_before < 0.4)
  echo "hold_before_v = $&hold_before"
  echo "hold_peak_v = $&hold_after"
  echo "vout_dip_mv = $&dip_mv"
  echo "vout_rise_mv = $&rise_mv"
  echo "vout_shift_mv = $&shift_mv"
else
  echo "error: power-on did not reach the working state before the step"
end
.endc
.end
