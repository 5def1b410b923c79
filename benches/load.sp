bitreg load regulation at the mid trim code, 0.1 to 10 mA
.include $ROOT/spice/bitreg.spice
.param esr=0.1 cout=100n

vsupply supply 0 {vdd}
rsupply supply vin 0.1
xdut vin vout 0 trim0 trim1 trim2 trim3 bitreg
* res_xhigh_po can give a false operating point of hundreds of volts, so
* every operating point starts from the working state
.nodeset v(xdut.vref)=1.22 v(vout)=1.8

* code 0000 from the core logic
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

lbond vout pad 1n
resr pad cap {max(esr, 1u)}
cout cap 0 {cout}
* load current in amps on vset; it falls away below about 0.2 V, as the core's does
vset setting 0 dc 0.1m
bload vout 0 i = v(setting) * tanh(max(v(vout), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(vin) v(xdut.ea) v(xdut.vref) v(xdut.hold)

* each load is its own operating point, because a dc sweep carries a
* wrong solution of the start-up from one point to the next
set vout_low = 100
set vout_high = -100
set ea_low = 100
foreach load 0.1m 0.3m 1m 3m 10m
  reset
  alter vset dc=$load
  op
  let vout_here = v(vout)
  let ea_here = v(xdut.ea)
  let vref_here = v(xdut.vref)
  echo "point $load: vout $&vout_here ea $&ea_here vref $&vref_here"
  if vout_here < $vout_low
    set vout_low = "$&vout_here"
  end
  if vout_here > $vout_high
    set vout_high = "$&vout_here"
  end
  if ea_here < $ea_low
    set ea_low = "$&ea_here"
  end
end
let load_mv = 1000 * ($vout_high - $vout_low)
echo "vout_min = $vout_low"
echo "vout_max = $vout_high"
echo "load_reg_mv = $&load_mv"
echo "ea_sink_headroom_v = $ea_low"

* no-load point, where ea sits highest
reset
alter vset dc=0
op
let vout_none = v(vout)
let source_headroom = v(vin) - v(xdut.ea)
echo "vout_0ma = $&vout_none"
echo "ea_source_headroom_v = $&source_headroom"
.endc
.end
