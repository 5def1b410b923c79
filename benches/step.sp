bitreg wake-up load step, 0.1 to 10 mA in 100 ns
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

* the run starts with a 10 us power-on, because the operating-point search
* can land res_xhigh_po and the latches in false states
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg

* code 0000 from the core logic
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* output network
lbond vout pad 1n
resr pad cap {max(esr, 1u)}
cout cap 0 {cout}

* load current in amps on vset; it falls away below about 0.2 V, as the core's does
vset setting 0 pwl(0 0.1m 400u 0.1m 400.1u 10m)
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

* breakpoints every 25 ns for the first 30 us after the edge, forty times
* finer than the 1 us largest step over the slow tail
vmark mark 0 pulse(0 1 400u 10n 10n 15n 50n 600)
rmark mark 0 1meg

.control
set num_threads=1
save v(vout) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
* gear at a 1 us largest step gives the figures of 100 ns trapezoidal
* steps; trapezoidal steps of 1 us ring at light load, and 2 us let
* power-on land res_xhigh_po in a false state of several volts at ff_hot
option method=gear
tran 20n 900u 0 1u
meas tran vout_early avg v(vout) from=360u to=380u
meas tran vout_settled avg v(vout) from=390u to=400u
meas tran vref_settled avg v(xdut.xcore.vref) from=390u to=400u
meas tran clamp_settled avg v(xdut.xcore.xpon.clamp_on) from=390u to=400u
meas tran vout_low min v(vout) from=400u to=430u
meas tran vout_at_20us find v(vout) at=420u
meas tran vout_at_100us find v(vout) at=500u
meas tran vout_at_500us find v(vout) at=900u
let undershoot_mv = 1000 * (vout_settled - vout_low)
let drift_mv = 1000 * (vout_settled - vout_early)

* the figures stand only when power-on reached the working state
if (vref_settled > 1.1) & (vref_settled < 1.35) & (clamp_settled < 0.4) & (abs(drift_mv) < 0.5)
  echo "undershoot_mv = $&undershoot_mv"
  echo "vout_loaded = $&vout_at_500us"
  echo "vout_20us = $&vout_at_20us"
  echo "vout_100us = $&vout_at_100us"
  echo "vout_before_step = $&vout_settled"
  echo "drift_before_step_mv = $&drift_mv"
else
  echo "error: not settled in the working state before the step (vref $&vref_settled, drift $&drift_mv mV)"
end
.endc
.end
