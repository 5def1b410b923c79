transistor load-step train, 0.1 to 10 mA in 100 ns at 10 kHz, 100 nF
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
vset setting 0 pulse(0.1m 10m $DELAY 100n 100n $WIDTH $PERIOD)
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(setting) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
tran 20n $STOP 0 100n
meas tran vref_settled avg v(xdut.xcore.vref) from=$SETTLE_FROM to=$DELAY
meas tran clamp_settled avg v(xdut.xcore.xpon.clamp_on) from=$SETTLE_FROM to=$DELAY
echo "transistor $&vref_settled $&clamp_settled" > $NAME_state.txt
wrdata $NAME.txt v(vout) v(setting)
.endc
.end
