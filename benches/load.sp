bitreg load regulation at the mid trim code, 0.1 to 10 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

vsupply supply 0 {vdd}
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
iload vout 0 dc 0.1m

.control
set num_threads=1
save v(vout) v(vin) v(xdut.ea)
dc iload 0.1m 10m 0.1m
meas dc vout_low min v(vout)
meas dc vout_high max v(vout)
meas dc ea_low min v(xdut.ea)
meas dc ea_high max v(xdut.ea)
meas dc vin_low min v(vin)
let load_mv = 1000 * (vout_high - vout_low)
echo "vout_min = $&vout_low"
echo "vout_max = $&vout_high"
echo "load_reg_mv = $&load_mv"
echo "ea_sink_headroom_v = $&ea_low"

* no-load point, where ea sits highest
alter iload dc=0
op
let vout_none = v(vout)
let ea_none = v(xdut.ea)
let source_headroom = v(vin) - v(xdut.ea)
echo "vout_0ma = $&vout_none"
echo "ea_0ma_v = $&ea_none"
echo "ea_source_headroom_v = $&source_headroom"
.endc
.end
