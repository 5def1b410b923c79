transistor line step, VIN 3.6 to 3.0 V in 1 us at 10 mA
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bitreg.spice

vsupply supply 0 pwl(0 3.6 20u 3.6 21u 3.0)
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
resr pad cap 0.1
cout cap 0 100n
bload vout 0 i = 10m * tanh(max(v(vout), 0) / 0.1)

.include $ROOT/benches/op_check.inc

.control
set num_threads=1
save v(vout)
tran 10n 140u 0 100n
meas tran vout_early avg v(vout) from=0 to=10u
meas tran vout_before avg v(vout) from=10u to=20u
meas tran vout_low min v(vout) from=20u to=140u
meas tran vout_high max v(vout) from=20u to=140u
if $op_ok
  echo "transistor $&vout_before $&vout_low $&vout_high $&vout_early" > transistor_line.txt
end
.endc
.end
