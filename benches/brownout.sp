bitreg brown-out, VIN dips for 20 us with 1 us edges and comes back
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n iload=0.1m dip=1.0 width=20u

* power-on to the corner supply, the dip at 150 us, then 300 us to recover
vsupply supply 0 pwl(0 0 10u {vdd} 150u {vdd} 151u {dip} {151u+width} {dip} {152u+width} {vdd})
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

.csparam width={width}

.control
set num_threads=1
save v(vout) v(vin) v(xdut.xcore.hold) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
* with a 100 ns largest step the reference fell into a false state of
* res_xhigh_po (vref near 5 V, above VIN) at the release of hold at ff_hot, so
* the step is held to 20 ns
let back = 152u + width
let stop = back + 300u
tran 10n $&stop 0 20n
meas tran vref_before avg v(xdut.xcore.vref) from=130u to=150u
meas tran clamp_before avg v(xdut.xcore.xpon.clamp_on) from=130u to=150u
meas tran vout_before avg v(vout) from=130u to=150u
let middle = 151u + width / 2
meas tran hold_middle find v(xdut.xcore.hold) at=$&middle
meas tran vin_middle find v(vin) at=$&middle
meas tran vout_peak max v(vout) from=150u to=$&stop
meas tran vout_low min v(vout) from=150u to=$&stop
let end_from = stop - 10u
meas tran vout_end avg v(vout) from=$&end_from to=$&stop
meas tran clamp_end avg v(xdut.xcore.xpon.clamp_on) from=$&end_from to=$&stop
let error_pct = 100 * (vout_end - vout_before) / vout_before
* hold follows VIN through the dip once the detector has set the latch
let hold_fraction = hold_middle / vin_middle
if (vref_before > 1.1) & (vref_before < 1.35) & (clamp_before < 0.4) & (vout_before > 1.7)
  echo "hold_dip_fraction = $&hold_fraction"
  echo "vout_peak_v = $&vout_peak"
  echo "vout_low_v = $&vout_low"
  echo "vout_end_error_pct = $&error_pct"
  echo "clamp_end_v = $&clamp_end"
else
  echo "error: power-on did not reach the working state before the dip"
end
.endc
.end
