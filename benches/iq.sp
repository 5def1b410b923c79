bitreg quiescent current at no load
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

* a checked operating point, then a short transient from it; the current is
* averaged only where VOUT has stopped moving
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
* res_xhigh_po can give a false operating point of hundreds of volts, so
* the operating point starts from the working state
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

.include $ROOT/benches/op_check.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) i(vsupply) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
if $op_ok
  tran 100n 200u 0 100n
  wrdata iq.txt v(vout) i(vsupply) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
else
  echo "error: no valid operating point"
end
.endc
.end
