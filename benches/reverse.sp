bitreg VIN falling below VOUT: 3.3 V to 0 V in 10 us with 1 uF charged
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=1u iload=0.1m

vsupply supply 0 pwl(0 0 10u {vdd} 150u {vdd} 160u 0)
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
vset setting 0 dc {iload}
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(vin) i(vsupply) v(xdut.xcore.vref)
tran 10n 300u 0 100n
meas tran vref_before avg v(xdut.xcore.vref) from=130u to=150u
meas tran vout_before avg v(vout) from=130u to=150u
* the source's current flows into its positive node, so current returned
* from VOUT through VIN into the source is positive here
meas tran reverse_peak max i(vsupply) from=150u to=300u
meas tran vout_at_end find v(vout) at=300u
let reverse_ma = 1e3 * reverse_peak
if (vref_before > 1.1) & (vref_before < 1.35) & (vout_before > 1.7)
  echo "reverse_peak_ma = $&reverse_ma"
  echo "vout_end_v = $&vout_at_end"
else
  echo "error: power-on did not reach the working state before VIN fell"
end
.endc
.end
