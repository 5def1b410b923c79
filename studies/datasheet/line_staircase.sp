bitreg VOUT against VIN, a staircase from 3.0 to 3.6 V at 10 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

* power-on to the corner supply, then a staircase from 3.0 to 3.6 V held
* 300 us a step; a dc sweep can land res_xhigh_po and the latches in false
* states
vsupply supply 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 3.0 400u 3.0 401u 3.15 700u 3.15 701u 3.3
+ 1000u 3.3 1001u 3.45 1300u 3.45 1301u 3.6)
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
vset setting 0 dc 10m
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vin) v(vout) v(xdut.xcore.vref) v(xdut.xcore.xpon.clamp_on)
* a 2 us largest step let power-on land res_xhigh_po in a false state of
* several volts at ff_hot, so the step is held to 100 ns
tran 100n 1600u 0 100n
meas tran vout_5 avg v(vout) from=1580u to=1600u
meas tran early_5 avg v(vout) from=1540u to=1560u
meas tran vref_1 avg v(xdut.xcore.vref) from=380u to=400u
meas tran clamp_1 avg v(xdut.xcore.xpon.clamp_on) from=380u to=400u
let drift_mv = 1000 * abs(vout_5 - early_5)

* the waveform is written only when the staircase settled in the working state
if (vref_1 > 1.1) & (vref_1 < 1.35) & (clamp_1 < 0.4) & (drift_mv < 0.5)
  wrdata line_staircase.txt v(vin) v(vout)
else
  echo "error: the supply staircase did not settle in the working state (drift $&drift_mv mV)"
end
.endc
.end
