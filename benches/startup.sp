bitreg power-on, 10 us ramp of VIN to the corner supply
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n iload=10m

* dc value for the final operating point, ramp for the transient
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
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
set wr_vecnames
set wr_singlescale
save v(vout) v(xdut.xea.rc) v(xdut.hold) v(xdut.xea.clamp_on) v(xdut.ea) v(xdut.vref)
op
let vout_final = v(vout)
let rc_final = v(xdut.xea.rc)
echo "vout_op = $&vout_final"
echo "rc_op = $&rc_final"
print vout_final rc_final > startup_op.txt

tran 20n 200u 0 200n
wrdata startup.txt v(vout) v(xdut.xea.rc) v(xdut.hold) v(xdut.xea.clamp_on) v(xdut.ea) v(xdut.vref)
.endc
.end
