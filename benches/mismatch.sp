bitreg untrimmed output with device mismatch, 1 mA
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
vset setting 0 dc 1m
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(xdut.vref)
op
tran 100n 40u
meas tran vout_end avg v(vout) from=30u to=40u
meas tran vref_end avg v(xdut.vref) from=30u to=40u
let error_pct = 100 * (vout_end - 1.8) / 1.8
echo "vout_error_pct = $&error_pct"
echo "vref_v = $&vref_end"
.endc
.end
