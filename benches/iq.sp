bitreg quiescent current at no load
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

* power-on first, then the current of the settled circuit
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg

rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap {max(esr, 1u)}
cout cap 0 {cout}

.control
set num_threads=1
save v(vout) i(vsupply) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
* a 2 us largest step let power-on land res_xhigh_po in a false state of
* several volts at ff_hot, so the step is held to 100 ns
tran 100n 500u 0 100n
meas tran supply_current avg i(vsupply) from=400u to=500u
meas tran vout_start avg v(vout) from=400u to=410u
meas tran vout_end avg v(vout) from=490u to=500u
meas tran vref_end avg v(xdut.xcore.vref) from=400u to=500u
meas tran clamp_end avg v(xdut.xcore.xpon.clamp_on) from=400u to=500u
let iq = -1e6 * supply_current
let drift_mv = 1000 * (vout_end - vout_start)
if (vref_end > 1.1) & (vref_end < 1.35) & (clamp_end < 0.4) & (vout_end > 1.5)
  echo "iq_ua = $&iq"
  echo "vout_0ma = $&vout_end"
  echo "vout_drift_mv = $&drift_mv"
else
  echo "error: power-on did not reach the working state"
end
.endc
.end
