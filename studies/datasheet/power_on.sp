bitreg power-on, 10 us ramp of VIN to the corner supply
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n iload=10m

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
vset setting 0 dc {iload}
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vin) v(vout) v(xdut.xcore.vref) v(xdut.xcore.hold) v(xdut.xcore.xpon.clamp_on)
* a 200 ns step left the ss_cold and ff_hot cases 5 to 60 us off their
* converged settling times, so the step is held to 20 ns
tran 10n 150u 0 20n
meas tran vref_end avg v(xdut.xcore.vref) from=140u to=150u
meas tran hold_end max v(xdut.xcore.hold) from=140u to=150u
meas tran clamp_end max v(xdut.xcore.xpon.clamp_on) from=140u to=150u

* the waveform is written only when power-on ends in the working state
if (vref_end > 1.1) & (vref_end < 1.35) & (hold_end < 0.4) & (clamp_end < 0.4)
  wrdata power_on.txt v(vin) v(vout)
else
  echo "error: power-on did not end in the working state (vref $&vref_end, hold $&hold_end, clamp $&clamp_end)"
end
.endc
.end
