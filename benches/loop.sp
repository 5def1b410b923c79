bitreg regulator loop gain, broken at the pass gate
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n iload=10m

vsupply supply 0 {vdd}
rsupply supply vin 0.1

* the regulator with its pass gate opened between follower and array
xdut vin vout 0 trim0 trim1 trim2 trim3 pg_drive pg_load bitreg_core
* res_xhigh_po can give a false operating point of hundreds of volts, so
* every operating point starts from the working state
.nodeset v(xdut.vref)=1.22 v(vout)=1.8 v(xdut.hold)=0 v(xdut.xpon.clamp_on)=0
+ v(xdut.xref.na)=0.7 v(xdut.xref.nb)=0.7 v(xdut.xref.xcore.e2)=0.64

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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(pg_drive) v(pg_load) i(vinject) v(xdut.vref) v(xdut.hold) v(xdut.xpon.clamp_on)
* res_xhigh_po and the latches can put the operating point in a false
* state, so it is checked and retried from gmin stepping, then with a larger
* gmin; a run that finds no working state prints no figures
set op_tries = 0
set op_ok = 0
repeat 3
  let tries = $op_tries + 1
  set op_tries = "$&tries"
  if $op_tries = 2
    option noopiter
  end
  if $op_tries = 3
    option gmin=1e-10
  end
  op
  let vref_check = v(xdut.vref)
  let vout_check = v(vout)
  let hold_check = v(xdut.hold)
  let clamp_check = v(xdut.xpon.clamp_on)
  if (vref_check > 1.1) & (vref_check < 1.35) & (vout_check > 1.5) & (vout_check < 2.1) & (hold_check < 0.4) & (clamp_check < 0.4)
    set op_ok = 1
    break
  end
end
echo "op_tries = $op_tries"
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
