bitreg line regulation, 3.0 to 3.6 V at 10 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

vsupply supply 0 {vdd}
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
vset setting 0 dc 10m
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(xdut.vref) v(xdut.hold)

* each supply is its own operating point, as in the load bench
set vout_low = 100
set vout_high = -100
set vref_low = 100
set vref_high = -100
foreach supply 3.0 3.15 3.3 3.45 3.6
  reset
  alter vsupply dc=$supply
  op
  let vout_here = v(vout)
  let vref_here = v(xdut.vref)
  echo "point $supply V: vout $&vout_here vref $&vref_here"
  if vout_here < $vout_low
    set vout_low = "$&vout_here"
  end
  if vout_here > $vout_high
    set vout_high = "$&vout_here"
  end
  if vref_here < $vref_low
    set vref_low = "$&vref_here"
  end
  if vref_here > $vref_high
    set vref_high = "$&vref_here"
  end
end
let reg = 1000 * ($vout_high - $vout_low) / 0.6
let reg_ref = 1000 * ($vref_high - $vref_low) / 0.6
echo "reg_mv_per_v = $&reg"
echo "vref_reg_mv_per_v = $&reg_ref"
.endc
.end
