error_amp dc gain from fb to ea at the 10 mA operating point
.param ibias_ea={vdd < 3.15 ? 1.35u : (vdd < 3.45 ? 2.0u : 2.81u)}
.param vref=1.224

vsupply vin 0 {vdd}
xdut vin 0 ss fb ea ibias_ea rc error_amp

* reference stand-ins: the core-current copy of each corner (1.35, 2.0 and
* 2.81 uA, told apart by the corner's supply) and vref through the soft start
iea ibias_ea 0 {ibias_ea}
vref ref 0 {vref}
rss ref ss 800k

* next stage: the follower with its own bias, hold low, driving the pass array
xbuf vin 0 ea pg ibias_buf 0 gate_buffer
ibuf ibias_buf 0 5u
xpass vin pg vout 0 pass_array
vsense vout 0 1.8

* slow servo from the pass current to fb sets ea at its 10 mA level; the
* inductor opens it and the capacitor feeds the test signal at ac, where the
* gain is read as ea over the input difference, so the servo drops out
bservo servo 0 v = {vref} + 100 * (i(vsense) - 10m)
lservo servo fbset 1e12
cinject fbset acin 1
vinject acin 0 dc 0 ac 1
* divider tap resistance
rfb fbset fb 40k

.control
set num_threads=1
save v(vin) v(ea) v(fb) v(ss) i(vsense)
op
let ipass_ma = 1000 * i(vsense)
let ea_v = v(ea)
let source_room_v = v(vin) - v(ea)
let offset_mv = 1000 * (v(fb) - v(ss))
set ipass_op = "$&ipass_ma"
set ea_op = "$&ea_v"
set offset_op = "$&offset_mv"
set room_op = "$&source_room_v"
echo "operating point: pass $ipass_op mA, ea $ea_op V, fb - ss $offset_op mV"

* 1 mHz is far below the pole of the output resistance with Cc; a failed
* ac leaves the operating point as the current plot, which has no frequency
ac lin 1 1m 1m
let read_hz = real(frequency)
let gain = abs(v(ea) / (v(fb) - v(ss)))
let gain_value = db(gain)
if (read_hz > 0.5m) & (read_hz < 2m) & ($ipass_op > 9.9) & ($ipass_op < 10.1) & ($ea_op > 0.1) & ($room_op > 0.2) & (abs($offset_op) < 20) & (gain > 1)
  echo "gain_db = $&gain_value"
else
  echo "error: the amplifier is not at its 10 mA operating point"
end
.endc
.end
