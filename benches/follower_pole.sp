gate_buffer follower pole into the pass array's gate at 10 mA
.param vdd=3.3

vsupply vin 0 {vdd}
xdut vin 0 ea pg ibias hold gate_buffer

* load: the pass array with VOUT held at 1.8 V behind the bond wire, and the gate bus
xpass vin pg vout 0 pass_array
cbus pg 0 300f
lbond vout pad 1n
vout pad 0 1.8

* ea through the rz of the error amplifier, ideal 5 uA bias sink, hold low
vea easrc 0 dc 1.5 ac 1
rea easrc ea 300k
ibias ibias 0 5u
rhold hold 0 10k

.control
set num_threads=1
save v(easrc) v(ea) v(pg) i(vout) v(xdut.sink)

* ea level for 10 mA through the pass array
dc vea 0.3 3.0 2m
let pass_current = i(vout)
let ea_op = 0
meas dc ea_op find v(easrc) when pass_current=10m
alter vea dc = ea_op

* operating point: 10 mA, follower on, switch closed
op
let pass_ma = 1000 * i(vout)
let sf_vsg = v(pg) - v(ea)
let sink_v = v(xdut.sink)
print pass_ma sf_vsg sink_v
set op_ok = 0
if (pass_ma > 9.9) & (pass_ma < 10.1) & (sf_vsg > 0.4) & (sink_v < 0.3)
  set op_ok = 1
end

* ea to pg response, taken at the ea pin so that the source resistance drops out
ac dec 50 100 1g
let gain_db = db(v(pg) / v(ea))
let gain_low = gain_db[0]
let pole_hz = 0
meas ac pole_hz when gain_db=gain_low-3 fall=1
let pole_mhz = pole_hz / 1e6
if ($op_ok = 1) & (pole_hz > 0)
  echo "pole_mhz = $&pole_mhz"
else
  echo "error: no valid operating point or no -3 dB point"
end
.endc
.end
