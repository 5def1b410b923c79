bitreg wake-up load step, 0.1 to 10 mA in 100 ns
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

vsupply supply 0 {vdd}
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
* res_xhigh_po can give a false operating point of hundreds of volts, so
* every operating point starts from the working state
.nodeset v(xdut.vref)=1.22 v(vout)=1.8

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
vset setting 0 pwl(0 0.1m 20u 0.1m 20.1u 10m)
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

* breakpoints every 25 ns for the first 30 us after the edge, so the
* truncation control may take coarse steps only over the slow tail
vmark mark 0 pulse(0 1 20u 10n 10n 15n 50n 600)
rmark mark 0 1meg

.control
set num_threads=1
save v(vout)
tran 10n 520u 0 2u
meas tran vout_early avg v(vout) from=5u to=10u
meas tran vout_settled avg v(vout) from=15u to=20u
meas tran vout_low min v(vout) from=20u to=50u
meas tran vout_at_20us find v(vout) at=40u
meas tran vout_at_100us find v(vout) at=120u
meas tran vout_at_500us find v(vout) at=520u
let undershoot_mv = 1000 * (vout_settled - vout_low)
let drift_mv = 1000 * (vout_settled - vout_early)
echo "undershoot_mv = $&undershoot_mv"
echo "vout_loaded = $&vout_at_500us"
echo "vout_20us = $&vout_at_20us"
echo "vout_100us = $&vout_at_100us"
echo "vout_before_step = $&vout_settled"
echo "drift_before_step_mv = $&drift_mv"
.endc
.end
