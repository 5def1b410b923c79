bitreg power-on, 10 us ramp of VIN to the corner supply
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n iload=10m

* dc value for the final operating point, ramp for the transient
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg

rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap {max(esr, 1u)}
cout cap 0 {cout}
iload vout 0 dc {iload}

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
