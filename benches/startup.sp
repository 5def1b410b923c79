bitreg power-on, ramp of VIN to the corner supply (10 us unless the row sets ramp)
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n iload=10m ramp=10u

* dc value for the final operating point, ramp for the transient
.csparam ramp={ramp}
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
* res_xhigh_po can give a false operating point of hundreds of volts, so
* every operating point starts from the working state
* the kick resistors end on switches that are off, so their far ends float too
.nodeset v(xdut.xcore.xmon.state)=0 v(xdut.xcore.vref)=1.22 v(vout)=1.8 v(xdut.xcore.hold)=0 v(xdut.xcore.xpon.clamp_on)=0
+ v(xdut.xcore.xref.na)=0.7 v(xdut.xcore.xref.nb)=0.7 v(xdut.xcore.xref.xcore.e2)=0.64
+ v(xdut.xcore.xref.xstart.nkr)=1.22 v(xdut.xcore.xref.xstart.nkr2)=0.75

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

.include $ROOT/benches/op_check.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(xdut.xcore.rc) v(xdut.xcore.hold) v(xdut.xcore.xpon.clamp_on) v(xdut.xcore.ea) v(xdut.xcore.vref) v(xdut.xcore.xpon.trip)
let vout_final = v(vout)
let rc_final = v(xdut.xcore.rc)
echo "vout_op = $&vout_final"
echo "rc_op = $&rc_final"
let vref_final = v(xdut.xcore.vref)
if $op_ok
  print vout_final rc_final vref_final > startup_op.txt
else
  echo "error: no valid operating point at the final supply"
end

* a retry may have left a larger gmin, which the power-on must not see
option gmin=1e-12

* a 200 ns step left the ss_cold and ff_hot cases 5 to 60 us off their
* converged settling times, so the step is held to 20 ns
let stop = ramp + 190u
tran 10n $&stop 0 20n
wrdata startup.txt v(vout) v(xdut.xcore.rc) v(xdut.xcore.hold) v(xdut.xcore.xpon.clamp_on) v(xdut.xcore.ea) v(xdut.xcore.vref) v(xdut.xcore.xpon.trip)
.endc
.end
