bitreg line regulation, 3.0 to 3.6 V at 10 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

vsupply supply 0 {vdd}
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg

rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap {max(esr, 1u)}
cout cap 0 {cout}
iload vout 0 dc 10m

.control
set num_threads=1
save v(vout) v(xdut.vref)
dc vsupply 3.0 3.6 0.02
meas dc vout_low min v(vout)
meas dc vout_high max v(vout)
meas dc vref_low min v(xdut.vref)
meas dc vref_high max v(xdut.vref)
let reg = 1000 * (vout_high - vout_low) / 0.6
let reg_ref = 1000 * (vref_high - vref_low) / 0.6
echo "reg_mv_per_v = $&reg"
echo "vref_reg_mv_per_v = $&reg_ref"
.endc
.end
