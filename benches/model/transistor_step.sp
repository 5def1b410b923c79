transistor wake-up load step, 0.1 to 10 mA in 100 ns
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bitreg.spice

* the run starts with a 10 us power-on, because the operating-point search
* can land res_xhigh_po and the latches in false states
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap 0.3
cout cap 0 100n
vset setting 0 pwl(0 0.1m 400u 0.1m 400.1u 10m)
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

* breakpoints every 25 ns for the first 30 us after the edge
vmark mark 0 pulse(0 1 400u 10n 10n 15n 50n 600)
rmark mark 0 1meg

.control
set num_threads=1
save v(vout) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
tran 20n 440u 0 100n
meas tran vout_early avg v(vout) from=360u to=380u
meas tran vout_settled avg v(vout) from=390u to=400u
meas tran vref_settled avg v(xdut.xcore.vref) from=390u to=400u
meas tran clamp_settled avg v(xdut.xcore.xpon.clamp_on) from=390u to=400u
meas tran vout_low min v(vout) from=400u to=430u
echo "transistor $&vout_settled $&vout_low $&vout_early $&vref_settled $&clamp_settled" > transistor_step.txt
.endc
.end
