bitreg regulator loop gain, broken at the pass gate
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n iload=10m

vsupply supply 0 {vdd}
rsupply supply vin 0.1

* the regulator with its pass gate opened between follower and array
xdut vin vout 0 trim0 trim1 trim2 trim3 pg_drive pg_load bitreg_open
* res_xhigh_po can give a false operating point of hundreds of volts, so
* every operating point starts from the working state
* the kick resistors end on switches that are off, so their far ends float too
.nodeset v(xdut.xcore.xmon.state)=0 v(xdut.xcore.vref)=1.22 v(vout)=1.8 v(xdut.xcore.hold)=0 v(xdut.xcore.xpon.clamp_on)=0
+ v(xdut.xcore.xref.na)=0.7 v(xdut.xcore.xref.nb)=0.7 v(xdut.xcore.xref.xcore.e2)=0.64
+ v(xdut.xcore.xref.xstart.nkr)=1.22 v(xdut.xcore.xref.xstart.nkr2)=0.75

* middlebrook injection: series voltage, then shunt current
vinject pg_load pg_drive dc 0 ac 1
iinject 0 pg_drive dc 0 ac 0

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
set wr_vecnames
set wr_singlescale
save v(vout) v(pg_drive) v(pg_load) i(vinject) v(xdut.xcore.vref) v(xdut.xcore.hold) v(xdut.xcore.xpon.clamp_on)
let pg_op = v(pg_load)
let vout_op = v(vout)
echo "vout_op = $&vout_op"
echo "pg_op = $&pg_op"

ac dec 20 1 1g
let voltage_drive = v(pg_drive)
let voltage_load = v(pg_load)

alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1 1g
let current_load = -i(vinject)
let current_drive = current_load - 1

* voltage and current loop ratios
let tv = -ac1.voltage_drive / ac1.voltage_load
let ti = -current_drive / current_load
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
* the post script finds no file, and fails, after a false operating point
if $op_ok
  wrdata loop.txt tv_re tv_im ti_re ti_im
else
  echo "error: no valid operating point"
end
.endc
.end
