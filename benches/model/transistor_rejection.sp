transistor supply rejection at 10 mA
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bitreg.spice

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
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
ac dec 1 100 1meg
let rejection = -db(v(vout) / v(vin))
meas ac low find rejection at=100
meas ac mid find rejection at=10k
meas ac high find rejection at=1meg
if $op_ok
  echo "transistor $&low $&mid $&high" > transistor_rejection.txt
end
.endc
.end
