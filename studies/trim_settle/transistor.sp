transistor trim step from the mid code to -8 at 0.1 mA and 1 uF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bitreg.spice

* power-on first, because the operating-point search can land
* res_xhigh_po and the latches in false states
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
vtrim3 drive3 0 pwl(0 0 500u 0 500.1u {vcore})
rtrim3 drive3 trim3 1k

lbond vout pad 1n
resr pad cap 0.3
cout cap 0 1u
vset setting 0 dc 0.1m
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout)
option method=gear
tran 50n 3.5m 0 200n
wrdata transistor_settle.txt v(vout)
.endc
.end
