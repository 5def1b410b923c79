transistor wake-up load step, 0.1 to 10 mA in 100 ns
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bitreg.spice

vsupply supply 0 dc {vdd}
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* the operating point is searched from the working state and checked, and
* the run starts from it rather than from a power-on ramp
.nodeset v(xdut.xcore.vref)=1.22 v(vout)=1.8 v(xdut.xcore.hold)=0 v(xdut.xcore.xpon.clamp_on)=0
+ v(xdut.xcore.xref.na)=0.7 v(xdut.xcore.xref.nb)=0.7 v(xdut.xcore.xref.xcore.e2)=0.64
+ v(xdut.xcore.xref.xstart.nkr)=1.22 v(xdut.xcore.xref.xstart.nkr2)=0.75

lbond vout pad 1n
resr pad cap 0.3
cout cap 0 100n
vset setting 0 pwl(0 0.1m 20u 0.1m 20.1u 10m)
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.include $ROOT/benches/op_check.inc

.control
set num_threads=1
save v(vout) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
tran 20n 50u 0 100n
meas tran vout_early avg v(vout) from=0 to=10u
meas tran vout_settled avg v(vout) from=10u to=20u
meas tran vref_settled avg v(xdut.xcore.vref) from=10u to=20u
meas tran clamp_settled avg v(xdut.xcore.xpon.clamp_on) from=10u to=20u
meas tran vout_low min v(vout) from=20u to=50u
if $op_ok
  echo "transistor $&vout_settled $&vout_low $&vout_early $&vref_settled $&clamp_settled" > transistor_step.txt
end
.endc
.end
