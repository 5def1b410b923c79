bitreg regulator loop gain, broken at the pass gate
.include $ROOT/spice/reference.spice
.param esr=0.1 cout=100n iload=10m

vsupply supply 0 {vdd}
rsupply supply vin 0.1

* bitreg with the pg net opened for injection, as in spice/bitreg.spice
xref vin 0 vref ibias_ea ibias_buf hold reference
xea vin 0 vref fb ea ibias_ea hold error_amp
xbuf vin 0 ea pg_drive ibias_buf hold gate_buffer
xpass vin pg_load vout pass_array
xdiv vout 0 fb trim0 trim1 trim2 trim3 trim_divider
cw_vref vref 0 20f
cw_ea ea 0 15f
cw_pg pg_load 0 300f
cw_fb fb 0 30f
cw_hold hold 0 40f
* res_xhigh_po can give a false operating point of hundreds of volts, so
* every operating point starts from the working state
.nodeset v(vref)=1.22 v(vout)=1.8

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
save v(vout) v(pg_drive) v(pg_load) i(vinject)
op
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
wrdata loop.txt tv_re tv_im ti_re ti_im
.endc
.end
