bitreg VOUT around the wake-up load step, 0.1 to 10 mA in 100 ns
.include $ROOT/spice/bitreg.spice
.param esr=0.3 cout=100n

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

lbond vout pad 1n
resr pad cap {max(esr, 1u)}
cout cap 0 {cout}

* load current in amps on vset; it falls away below about 0.2 V, as the core's does
vset setting 0 pwl(0 0.1m 400u 0.1m 400.1u 10m)
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

* breakpoints every 25 ns for the first 30 us after the edge
vmark mark 0 pulse(0 1 400u 10n 10n 15n 50n 600)
rmark mark 0 1meg

* with the trapezoidal method VOUT alternates by about 2 mV from one step to
* the next at light load, which is numerical, so gear is used for the plot
.option method=gear

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(setting) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
* a 2 us largest step let power-on land res_xhigh_po in a false state of
* several volts at ff_hot, so the step is held to 100 ns
tran 20n 470u 0 100n
meas tran vout_early avg v(vout) from=360u to=380u
meas tran vout_settled avg v(vout) from=390u to=400u
meas tran vref_settled avg v(xdut.xcore.vref) from=390u to=400u
meas tran clamp_settled avg v(xdut.xcore.xpon.clamp_on) from=390u to=400u
let drift_mv = 1000 * (vout_settled - vout_early)

* the waveform is written only when power-on reached the working state
if (vref_settled > 1.1) & (vref_settled < 1.35) & (clamp_settled < 0.4) & (abs(drift_mv) < 0.5)
  wrdata wakeup_step.txt v(vout) v(setting)
else
  echo "error: not settled in the working state before the step (vref $&vref_settled, drift $&drift_mv mV)"
end
.endc
.end
