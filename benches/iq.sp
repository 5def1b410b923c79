bitreg quiescent current at no load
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

.control
set num_threads=1
save v(vout) i(vsupply)
op
let vout_op = v(vout)
echo "vout_op = $&vout_op"

* the operating point alone can leave the hold latch undecided, so the
* current is read from a transient started there
tran 100n 60u
meas tran vout_start find v(vout) at=1u
meas tran vout_end avg v(vout) from=50u to=60u
meas tran supply_current avg i(vsupply) from=40u to=60u
let iq = -1e6 * supply_current
let drift_mv = 1000 * (vout_end - vout_start)
echo "iq_ua = $&iq"
echo "vout_drift_mv = $&drift_mv"
.endc
.end
