bitreg supply rejection at 10 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n iload=10m

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
* res_xhigh_po can give a false operating point of hundreds of volts, so
* every operating point starts from the working state
* the kick resistors end on switches that are off, so their far ends float too
.nodeset v(xdut.xcore.xmon.state)=0 v(xdut.xcore.vref)=1.22 v(vout)=1.8 v(xdut.xcore.hold)=0 v(xdut.xcore.xpon.clamp_on)=0
+ v(xdut.xcore.xref.na)=0.7 v(xdut.xcore.xref.nb)=0.7 v(xdut.xcore.xref.xcore.e2)=0.64
+ v(xdut.xcore.xref.xstart.nkr)=1.22 v(xdut.xcore.xref.xstart.nkr2)=0.75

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

.include $ROOT/benches/op_check.inc

.control
set num_threads=1
save v(vout) v(vin) v(xdut.xcore.vref) v(xdut.xcore.ss) v(xdut.xcore.hold) v(xdut.xcore.xpon.clamp_on)
let vout_start = v(vout)
echo "vout_op = $&vout_start"
ac dec 20 10 100meg
let rejection = -db(v(vout) / v(vin))
meas ac psrr_10k find rejection at=10k
meas ac psrr_100 find rejection at=100
meas ac psrr_1meg find rejection at=1meg
meas ac psrr_worst min rejection from=10 to=100meg
let vref_rejection = -db(v(xdut.xcore.vref) / v(vin))
meas ac vref_psrr_10k find vref_rejection at=10k
let ss_rejection = -db(v(xdut.xcore.ss) / v(vin))
meas ac ss_psrr_10k find ss_rejection at=10k
if $op_ok
  echo "psrr_db = $&psrr_10k"
  echo "psrr_100hz_db = $&psrr_100"
  echo "psrr_1mhz_db = $&psrr_1meg"
  echo "psrr_worst_db = $&psrr_worst"
  echo "vref_psrr_db = $&vref_psrr_10k"
  echo "ss_psrr_db = $&ss_psrr_10k"
else
  echo "error: no valid operating point"
end
.endc
.end
