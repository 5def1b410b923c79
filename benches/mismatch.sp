bitreg untrimmed output with device mismatch, 1 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

* power-on first, so that every sample starts as silicon does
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

* load current in amps on vset; it falls away below about 0.2 V, as the core's does
vset setting 0 dc 1m
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
* gear at a 1 us largest step gives the figures of 100 ns trapezoidal
* steps; trapezoidal steps of 1 us ring at light load, and 2 us let
* power-on land res_xhigh_po in a false state of several volts at ff_hot
option method=gear
* VIN starts at 0 V, so every node starts at 0 V; the operating point at
* time zero is skipped because some samples overflowed res_xhigh_po's power
* function in it
tran 100n 400u 0 1u uic
meas tran vout_mid avg v(vout) from=340u to=350u
meas tran vout_end avg v(vout) from=390u to=400u
meas tran vref_end avg v(xdut.xcore.vref) from=390u to=400u
meas tran clamp_end avg v(xdut.xcore.xpon.clamp_on) from=390u to=400u
let error_pct = 100 * (vout_end - 1.8) / 1.8
let drift_mv = 1000 * (vout_end - vout_mid)
if (vref_end > 1.1) & (vref_end < 1.35) & (clamp_end < 0.4) & (abs(drift_mv) < 0.5)
  echo "vout_error_pct = $&error_pct"
  echo "vref_v = $&vref_end"
else
  echo "error: power-on did not reach a settled working state (drift $&drift_mv mV)"
end
.endc
.end
